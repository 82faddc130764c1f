Error budget
============

The receiver decides at the Schmitt trigger, so the four error terms are
referred there or to the input, where they meet. A burst is detected when the
overdrive r = A Vpk / (VST + abs(Vos)) exceeds one with margin, and it is
decoded when the skew between the rising and falling edges of ``wake`` stays
inside the quarter bit (62.5 us less 3 us for the decoder's clock and
synchroniser) that the decoder tolerates. Vpk is 0.5 mV for the specification's
1 mVpp.

Design figures come from the plan's hand analysis. Measured figures name
their testbench and say whether kw_amp1, kw_amp2 and kw_schmitt were
simulated from their extracted layouts or from the schematic. The runs are
``signoff sim signoff/kobwake.toml BENCH`` at the four locked corners, with
the three drawn blocks extracted wherever a layout exists, and kw_bias and
kw_detector always on the schematic with estimated wire loads. Nothing here is
from the model.

Terms
-----

.. list-table::
   :header-rows: 1
   :widths: 22 24 36 18

   * - Term
     - Design
     - Measured at tt, slow_cold, fast_hot, hot_low
     - Source
   * - Input noise, 20 kHz to 1 MHz
     - 19 uVrms at fast_hot (specification 25)
     - 17.7, 16.3, 19.5, 19.4 uVrms, extracted, in the release run on
       commit 523d5af (17.3, 16.0, 19.1, 19.0 uVrms before the sweep
       reached 1 MHz)
     - noise testbench
   * - Hysteresis VST for a 125 kHz sine, at the Schmitt pins
     - +-42 mV at tt, PTAT
     - +-49.3, 46.0, 56.9, 57.3 mV extracted; 45.2, 41.0, 53.7, 53.3 mV
       on the schematic
     - schmitt testbench
   * - Schmitt offset
     - 8 mV at 3 sigma
     - 0.4 to 1.0 mV on the schematic and up to 1.6 mV extracted, without
       mismatch; no mismatch run of the schmitt
       testbench was made for this layout
     - schmitt testbench
   * - Gain spread
     - at least 44.5 dB on the schematic at the worst corner
     - 47.2, 45.5, 48.5, 45.3 dB extracted; 47.0, 45.5, 48.2, 46.0 dB on
       the schematic (``--schematic``)
     - ac testbench
   * - Detector timing
     - hold 20 us, 13 to 29 us, assert within 5 us of hold
     - assert 20.5, 20.6, 16.4, 12.9 us; hold 18.9, 23.9, 15.6, 11.9 us,
       schematic, with the hold capacitor as two 22.23 um units (commit
       66884f5)
     - detector testbench

The overdrive at 1 mVpp, r = A Vpk / VST with the dynamic hysteresis above,
is 2.3 at tt, 2.0 at slow_cold, 2.3 at fast_hot and 1.6 at hot_low, above the
1.3 that detection needs. The skew window caps r at 8.5, which puts the top of
the decodable range near 3.7 mVpp at tt and fast_hot, 4.2 mVpp at slow_cold
and 5.3 mVpp at hot_low. ``make decode-range`` records the measured range at
each corner in ``doc/decode_range_CORNER.csv``.

At slow_cold the detector's assert delay is 3.3 us shorter than its hold, and
at the crossings with the low resistor corner at -40 C it is 14 us longer
(28.6 us against 14.4 us at ss, ff 32.7 against 18.7 us), because the
one-shot's RC there is shortest and each packet smallest. The 16-chip burst
still decodes without error at every crossing (decode testbench,
``bench/crossings.toml``), so the term stays as it is and is recorded here.

Stack at hot_low
----------------

The load drop is PTAT, so the supply is shortest against it at 125 C and
1.62 V. Each stage keeps its tail and pair at 4.5 UT (0.154 V) or more there.
The figures are from an operating point in the stage1 and stage2 testbenches,
extracted.

.. list-table::
   :header-rows: 1

   * - Stage
     - Tail
     - Pair
     - Load drop
     - Gain at 125 kHz
   * - stage 1, pmos pair, loads to vss
     - 0.175 V
     - 0.223 V
     - 1.222 V
     - 23.0 dB
   * - stage 2, nmos pair, loads to vdd
     - 0.171 V
     - 0.167 V
     - 1.282 V
     - 22.4 dB

At tt the same stack is 0.132, 0.764 and 0.904 V for stage 1 and 0.130,
0.733 and 0.937 V for stage 2. Stage 2's drawn tail, 22 separate fingers,
carries about 4 percent more than the schematic's multi-finger device, which
is why its drop at hot_low is the larger.

Wake time
---------

.. list-table::
   :header-rows: 1

   * - Item
     - Design
     - Measured, wake testbench, later of two carrier phases, extracted
   * - First assertion with carrier from enable
     - 64 us worst against 100
     - 50.2 us at tt, 64.4 us at slow_cold, 38.0 us at fast_hot, 53.9 us at
       hot_low

The wake figures are from ``signoff sim signoff/kobwake.toml wake -j 2`` on
commit 66884f5. The first assertion depends on the carrier's phase when
``settle`` falls, and it moves by several microseconds with small changes
elsewhere in the chain. The two-unit hold capacitor, which moved the hold by
0.05 us at most, moved the hot_low figure from 59.7 to 53.9 us and the
fast_hot figure from 45.8 to 38.0 us (commit 97f65ef against 66884f5). Over
eight carrier phases at hot_low the latest assertion was 63.0 us (see the
design notes).

The settle timer in kw_bias ends 23.3 us after enable at tt, 33.7 us at
slow_cold, 17.6 us at fast_hot and 14.0 us at hot_low, and each block's bias
current is 498, 347, 723 and 719 nA (``signoff sim signoff/kobwake.toml
bias`` on commit 66884f5, schematic).

Supply
------

.. list-table::
   :header-rows: 1

   * - Item
     - Design
     - Measured, power testbench, drawn blocks extracted
   * - Active power at 1.8 V, IREF included
     - 41 uW against 90
     - 63.2 uW at tt
   * - Powered-down current, 20 to 100 us after ``en`` falls
     - 20 nA at tt against 50, 1 uA at fast_hot as a stretch
     - 1.72 nA at tt, 8.03 nA at fast_hot

The power testbench enables the receiver with carrier for 300 us and lowers
``en`` at 300 us. It prints the mean supply current in three windows after
``en`` falls, and the rows read the first.

.. list-table::
   :header-rows: 1

   * - Window after ``en`` falls
     - Figure
     - tt
     - fast_hot
   * - 20 to 100 us
     - ``off_na``
     - 1.72 nA
     - 8.03 nA
   * - 300 to 400 us
     - ``off_middle_na``
     - 0.43 nA
     - 7.12 nA
   * - 900 to 1000 us
     - ``off_late_na``
     - 0.32 nA
     - 7.22 nA

The figures are from ``signoff sim signoff/kobwake.toml power --corner tt``
and ``--corner fast_hot`` on commit 8dc5e74, with kw_amp1, kw_amp2 and
kw_schmitt extracted and kw_bias and kw_detector on the schematic. In power-down kw_bias holds every block's ``ib``
line at vdd, and kw_amp2 and kw_schmitt hold ``ntd`` and ``cm`` at vss from
``off``, so no mirror conducts. What is left at tt in the first window is
kw_amp1's replica diode charging ``vcm``, the gates and the antenna pins as
its sink turns off, and at fast_hot it is leakage spread over the blocks. A
copy of the testbench's run folder from ``signoff sim signoff/kobwake.toml
power --schematic``, with each block on a supply source of its own, was run on
the circuits of commit 650a4f8. From 20 to 100 us after ``en`` fell kw_amp1
drew 0.98 of the 1.12 nA at tt, and at fast_hot kw_bias drew 1.7, kw_amp1 1.1,
kw_amp2 0.46, kw_schmitt 1.6 and kw_detector 1.1 nA of 6.3 nA.

Before the gate lines were driven the same windows gave 93.0, 9.3 and 3.2 nA
at tt and 107.2, 18.2 and 11.2 nA at fast_hot (commit 15844ef, same command,
read with the present ``bench/measure.py``), so the specification's 50 nA
held only from about 90 us after ``en`` fell.

The active power is above the plan's 41 uW because stage 2 runs 10 uA with a
2 uA replica, and the Schmitt trigger's gate level takes 3 uA so that its
couplings settle within ``settle``. Single bursts of detector current inside
the 200 to 300 us window move the figure by up to 3 uW between runs that
differ only in the split of the hold capacitor (60.3 uW on commit 97f65ef,
63.2 uW on 8dc5e74). In the per-block copy of the testbench the detector drew
2.4 uA in one 20 us span against 1.0 uA in the others.
