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
from the model, except the bit-error edge compared under Overdrive.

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
     - +-49.0, 46.2, 57.0, 57.0 mV extracted on commit 15844ef; 45.2,
       41.0, 53.7, 53.3 mV on the schematic
     - schmitt testbench
   * - Schmitt offset
     - 8 mV at 3 sigma
     - sigma 3.29, 3.46, 3.34, 3.58 mV and mean 0.66, 0.65, 0.15, 0.34 mV
       over 20 mismatch seeds, so abs(mean) + 3 sigma is 10.5, 11.0, 10.2,
       11.1 mV, extracted on commit 15844ef; 1.1, 1.4, 0.8, 1.6 mV without
       mismatch
     - schmitt testbench, ``--samples 20``
   * - Gain spread
     - at least 44.5 dB on the schematic at the worst corner
     - 47.2, 45.5, 48.5, 45.3 dB extracted; 47.0, 45.5, 48.2, 46.0 dB on
       the schematic (``--schematic``)
     - ac testbench
   * - Detector timing
     - hold 20 us, 13 to 29 us, assert within 5 us of hold
     - assert 20.4, 21.1, 16.4, 12.8 us; hold 18.9, 23.9, 15.6, 11.9 us,
       schematic, with a one-shot per edge (commit aed9ec6)
     - detector testbench

At slow_cold the detector's assert delay is 2.8 us shorter than its hold. At
the crossings with the low resistor corner at -40 C it was 14 us longer with
the earlier one-shot (28.6 us against 14.4 us at ss, ff 32.7 against 18.7 us,
commit 66884f5), because the one-shot's RC there is shortest and each packet
smallest. The 16-chip burst decoded without error at every crossing with
that one-shot (decode testbench, ``bench/crossings.toml``), so the term was
left as it is. The crossings were not run again with the one-shot per edge,
whose timers keep the capacitor and sense inverters of the old one.

Overdrive
---------

The offset enters r as abs(mean) + 3 sigma of the schmitt testbench over 20
fixed seeds, run as ``signoff sim signoff/kobwake.toml schmitt --corner CORNER
--samples 20 -j 2`` on commit 15844ef with kw_schmitt extracted (kw_bias and
kw_detector on the schematic). VST is the same testbench without mismatch on
that commit, and A is the two-stage gain of the release run on commit 523d5af
(ac testbench, extracted, without mismatch), which the ac testbench repeats
within 0.05 dB on commit 15844ef. Vpk is 0.5 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - A
     - VST
     - abs(mean) + 3 sigma
     - r, no offset
     - r, 8 mV
     - r, measured offset
   * - tt
     - 47.2 dB
     - 49.0 mV
     - 10.5 mV
     - 2.34
     - 2.01
     - 1.92
   * - slow_cold
     - 45.5 dB
     - 46.2 mV
     - 11.0 mV
     - 2.04
     - 1.74
     - 1.65
   * - fast_hot
     - 48.5 dB
     - 57.0 mV
     - 10.2 mV
     - 2.33
     - 2.05
     - 1.98
   * - hot_low
     - 45.3 dB
     - 57.0 mV
     - 11.1 mV
     - 1.62
     - 1.42
     - 1.35

The measured 3-sigma offset (9.9 to 10.7 mV) is above the 8 mV design figure
at every corner, so no CI row was added to hold the offset to it. Each pfet
load unit of 2/0.75 has a threshold sigma of 4.8 mV in the kit's matching
constants, against 1.2 mV for a 20/0.4 pair device, so the loads are expected
to set most of the offset (an estimate, not separated by simulation).
The seeds draw the same devices at every corner, and the offsets track seed by
seed, so the four sigmas are not independent. With 20 seeds a sigma is known
to within -21 and +37 percent (90 percent confidence), and at the upper end r
at hot_low would be 1.28.

At the nominal gain every corner keeps r above the 1.3 that detection needs
with the measured offset, and hot_low keeps it with 4 percent to spare. There
a 3-sigma seed needs 0.96 mVpp to reach r = 1.3. Scaled by the same threshold
(68.1 against 57.0 mV), the lowest level that the model decodes without error
at hot_low, 0.85 mVpp in ``doc/ber_hot_low.csv``, would move to about
1.0 mVpp, so such a seed would have almost no noise margin at 1 mVpp. The
model was not run with an offset. The gain itself spreads far more under
mismatch at hot_low (see Mismatch at hot_low).

Without damping the skew window caps r at 8.5, which would put the top of the
decodable range near 3.7 mVpp at tt and fast_hot, 4.2 mVpp at slow_cold and
5.3 mVpp at hot_low, without offset. kw_damp extends it to 1 Vpp (Wide
range).

Wide range
----------

After the carrier stops, the tank rings down with tau = 2 R C and the limiter
keeps toggling for tau ln(r), so the skew of ``wake`` is tau ln(r - 1) plus at
most 5 us of hold against assert delay and half a carrier period. It must stay
inside the decoder's 59.5 us. With tau = 25.5 us that caps r near 8.5, which
is 4 to 7 mVpp. kw_damp puts a shunt Rs across the tank, which divides both the
amplitude and tau by k = (Rt + Rs) / Rs, Rt being the tank's 36.9 kOhm. A step
engages when the carrier at the Schmitt trigger's pins exceeds m times the
hysteresis, so just after it engages r is m / k, and the step is useful only
if m / k stays well above the 1.3 that detection needs. Step 2 uses the same
comparator and must wait until the envelope has settled after step 1, or a
carrier whose damped level lies just under the threshold would engage it on
the way down. The dwell covers that settling (tau / k1 ln((k1 x - x) / (1 - x))
for a carrier at x times the threshold) down to the x at which step 2 would
still leave r at 1.5.

The chain saturates first at hot_low, where stage 1's outputs sit 0.4 V below
vdd and stage 2's 0.34 V above vss. There the carrier at the Schmitt trigger's
pins stops at about 330 mV (decode_mid testbench at 10 mVpp with the nodes
saved), 5.8 times the hysteresis, so the threshold must lie below it. The
threshold is I R across high_po, PTAT, while the hysteresis grows only 24
percent from -40 C to 125 C, so m is smallest at slow_cold. m = 4.6 at tt
(3.8 at slow_cold, 5.1 at hot_low, 289 mV there) with k of 2.2 and 5 at tt
keeps m / k at 1.67 or more everywhere.

The figures below are from the damp testbench (``signoff sim
signoff/kobwake.toml damp --corner CORNER`` on commit f568dd5, kw_damp and
kw_bias on the schematic, kw_amp1 and kw_schmitt extracted) and A from the ac
testbench in the clean-clone CI run of the same commit (kw_amp1, kw_amp2 and
kw_schmitt extracted, kw_damp on the schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - A
     - VST
     - m
     - Shunt, step 1 and both
     - k1, k
     - Dwell
     - r left by step 1, step 2
   * - tt
     - 47.06 dB
     - 47.5 mV
     - 4.63
     - 30.4, 8.92 kOhm
     - 2.22, 5.14
     - 34.1 us
     - 2.09, 2.00
   * - slow_cold
     - 45.54 dB
     - 44.4 mV
     - 3.78
     - 33.3, 9.77 kOhm
     - 2.11, 4.78
     - 44.0 us
     - 1.79, 1.67
   * - fast_hot
     - 48.35 dB
     - 56.6 mV
     - 5.20
     - 27.7, 8.15 kOhm
     - 2.33, 5.53
     - 25.9 us
     - 2.23, 2.19
   * - hot_low
     - 44.93 dB
     - 56.3 mV
     - 5.14
     - 27.7, 8.16 kOhm
     - 2.33, 5.52
     - 21.6 us
     - 2.21, 2.17

With r1 = A x 0.5 mV / VST the undamped overdrive at 1 mVpp, each step covers
the amplitudes and skews below. The skew is the bound tau_k ln(r - 1) + 9 us
at the top of each range, against the decoder's 59.5 us, and r is the linear
overdrive, which sets the ring-down even where the chain saturates.

.. list-table::
   :header-rows: 1

   * - Corner
     - r1
     - No step: up to, skew
     - Step 1: up to, tau, skew
     - Step 2: to 1 Vpp, tau, r, skew
   * - tt
     - 2.37
     - 1.95 mVpp, 41.8 us
     - 4.33 mVpp, 11.5 us, 23.8 us
     - 4.96 us, 462, 39.4 us
   * - slow_cold
     - 2.13
     - 1.78 mVpp, 35.1 us
     - 3.75 mVpp, 12.1 us, 21.4 us
     - 5.33 us, 446, 41.5 us
   * - fast_hot
     - 2.31
     - 2.25 mVpp, 45.6 us
     - 5.26 mVpp, 10.9 us, 24.7 us
     - 4.61 us, 418, 36.8 us
   * - hot_low
     - 1.57
     - 3.28 mVpp, 45.2 us
     - 7.64 mVpp, 10.9 us, 24.5 us
     - 4.61 us, 284, 35.0 us

The largest skew in the whole range is 46 us, at the top of the undamped
range at fast_hot and hot_low, and 1 Vpp leaves 18 us or more. At hot_low the
chain's saturation delays step 2 beyond the linear 7.6 mVpp, which costs
nothing, since the skew under step 1 stays near 25 us. The low edge of the
range is unchanged (r = 1.3 at 0.55 to 0.83 mVpp without offset). The
measured ranges are in ``doc/decode_range_CORNER.csv`` (``make
decode-range``).

Below the threshold the sense comparator loads stage 2's outputs through one
30 um MIM unit and a 9.6 MOhm bias resistor a side. It costs 0.1 dB of gain
and 1 to 11 percent of bandwidth (ac testbench in the CI run of commit
f568dd5, 47.06 dB and 976 kHz at tt against 47.17 dB and 1072 kHz in the
release run of commit 523d5af), and the noise is unchanged at 17.7 uVrms.

When ``settle`` falls with a carrier present, every coupling keeps the
carrier's value at that moment as a step. Stage 2's coupling (58 us) lifts
its output to up to about 1.8 times the steady swing, and the step reaches the
comparator's gates through their own high-pass (1.8 pF and 9.6 MOhm,
17 us). The gates are therefore released with gn a second threshold above
its rest, and gn falls back through its bias resistor at the same 17 us,
so the threshold is doubled while the step lasts. With a 1 mVpp carrier
steady in the tank at enable the gates keep 49.5 to 67.5 mV from balance
over 20 seeds and eight carrier phases at slow_cold, against a threshold of
about 146 mV there (wake testbench with ``--samples 20``, commit 2391e0d,
kw_amp1, kw_amp2 and kw_schmitt extracted).

Stack at hot_low
----------------

The load drop is PTAT, so the supply is shortest against it at 125 C and
1.62 V. Without mismatch each stage keeps its tail and pair at 4.5 UT
(0.154 V) or more there.
The figures are from an operating point in the stage1 and stage2 testbenches,
extracted (stage 1 on commit 15844ef, stage 2 with its load-drop limiter on
commit 678af50).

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
     - 0.183 V
     - 0.287 V
     - 1.150 V
     - 23.3 dB

At tt the same stack is 0.132, 0.764 and 0.904 V for stage 1 and 0.132,
0.733 and 0.935 V for stage 2. At hot_low stage 2's limiter holds the drop
at 1.150 V, where without it the drop was 1.282 V and left the pair 0.167 V
(22.4 dB). Stage 2's drawn tail, 22 separate fingers, carries about 4 percent
more than the schematic's multi-finger device.

Stage 2 over mismatch
---------------------

Stage 2's load drop follows its tail current, which reaches it through a
chain of mirrors from the host's reference, so a tail error common to both
loads moves the pair's headroom. The stage2 testbench over 20 seeds
(``signoff sim signoff/kobwake.toml stage2 --corner CORNER --samples 20``,
commit 5a0e472, kw_amp1, kw_amp2 and kw_schmitt extracted) gives the figures
below. The tail sigma is the relative sigma of the mean of the two load
drops, which the loads' own mismatch hardly moves, and the headroom is the
pair's drain-source voltage at the outputs' common mode.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tail sigma
     - Load drop, mean and sigma
     - Pair headroom, mean and sigma
     - Headroom at 4 sigma
     - Stage-2 gain over the seeds
   * - tt
     - 3.9 %
     - 0.940 V, 36.5 mV
     - 0.729 V, 40.6 mV
     - 0.567 V
     - 23.68 to 24.57 dB
   * - slow_cold
     - 5.2 %
     - 0.682 V, 35.3 mV
     - 0.839 V, 39.4 mV
     - 0.682 V
     - 22.54 to 23.73 dB
   * - fast_hot
     - 2.9 %
     - 1.300 V, 37.4 mV
     - 0.503 V, 41.6 mV
     - 0.337 V
     - 24.27 to 24.82 dB
   * - hot_low
     - 0.46 %, held by the limiter
     - 1.151 V, 5.3 mV
     - 0.287 V, 5.3 mV
     - 0.266 V
     - 23.29 to 23.40 dB

At hot_low the load-drop limiter holds the pair near 0.29 V, so the tail's
own spread (3.4 % there before the limiter, commit 15844ef) no longer
reaches the pair. Without it the nominal pair kept 0.167 V, under 4 sigma of
that spread, and the worst seed kept 65 mV.

The two-stage gain over the same 20 seeds (ac testbench, ``--samples 20``,
extracted, commit 678af50 at tt, slow_cold and fast_hot and 1ba1f06 at
hot_low, both with the circuits of 5a0e472) is held by the ``gain_seeds``
row of ``signoff/kobwake.toml``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Two-stage gain over 20 seeds
     - Before the limiter (commit 15844ef)
   * - tt
     - 46.07 to 47.86 dB
     - 46.0 to 48.1 dB
   * - slow_cold
     - 44.04 to 46.54 dB
     - 43.9 to 46.8 dB
   * - fast_hot
     - 47.72 to 48.81 dB
     - 47.7 to 49.0 dB
   * - hot_low
     - 44.53 to 46.38 dB
     - 28.6 to 46.3 dB

The chain testbench drives the pins from an ideal source, so that the
damping steps do not lower the drive, and reads the swing across stage 2's
outputs that engages step 1 on a slow ramp, then the swing at 10 mVpp and at
1 Vpp. Over 20 seeds (``signoff sim signoff/kobwake.toml chain --corner
CORNER --samples 20``, commit 5a0e472, extracted) the margin of the 1 Vpp
swing, smaller polarity, over the threshold is at least 1397, 1122, 1501 and
1192 mV at tt, slow_cold, fast_hot and hot_low, with the threshold 194 to
274, 143 to 225, 264 to 352 and 259 to 322 mV. At 10 mVpp, where the chain is
not yet saturated at hot_low, the margin is at least 715, 556, 515 and 22 mV,
so step 1 engages at 10 mVpp in every seed. The ``chain_margin`` row holds the 1 Vpp margin at
every corner without mismatch.

The 4-chip burst at 1 mVpp over the 20 seeds runs at every corner outside CI
(``make -j 4 mismatch-seeds``, ``doc/mismatch_CORNER.csv``, commit 678af50,
kw_amp1, kw_amp2 and kw_schmitt extracted). Every seed decodes at every
corner, with no ``wake`` transition in the quiet window before the burst.
``wake`` first asserts 657.5 to 666.4, 661.5 to 678.8, 654.0 to 661.5 and
661.5 to 669.8 us from enable at tt, slow_cold, fast_hot and hot_low, 29 to
54 us after the first carrier chip starts at 625 us, and the Schmitt input
swing in the burst is 101.0 to 147.6, 47.0 to 125.3, 122.3 to 168.1 and
98.5 to 130.1 mV. Before the limiter (commit ecda89b) seeds 9, 11 and 19
never asserted ``wake`` at hot_low, with 29.5 to 50.9 mV of swing. The
16-chip burst at 1 Vpp over the same seeds at hot_low
(``doc/mismatch_strong_hot_low.csv``, commit 35492f7, the same circuits)
decodes in every seed with both damping steps engaged, no extra ``wake``
edge, and ``wake`` first asserted 236.4 to 237.1 us from enable.

Wake time
---------

.. list-table::
   :header-rows: 1

   * - Item
     - Design
     - Measured, wake testbench, extracted
   * - First assertion with carrier from enable, tank at rest, later of
       two carrier phases
     - 64 us worst against 100
     - 50.2 us at tt, 64.4 us at slow_cold, 38.0 us at fast_hot, 53.9 us at
       hot_low
   * - First assertion with the carrier steady in the tank before enable,
       latest of eight carrier phases
     - the same
     - 48.3 us at tt, 61.8 us at slow_cold, 38.2 us at fast_hot, 34.6 us at
       hot_low (commit 2391e0d)

The first row is from ``signoff sim signoff/kobwake.toml wake -j 2`` on
commit 66884f5, and the second from ``signoff sim`` on commit 2391e0d. The first assertion depends on the carrier's phase when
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
     - 1.85 nA at tt, 8.86 nA at fast_hot

The power testbench enables the receiver with carrier for 300 us and lowers
``en`` at 300 us. It prints the mean supply current in three windows after
``en`` falls, and the rows read the first. Each block and the host's
reference mirror has a supply source of its own in the testbench, so the same
windows are also printed for each of them (``kw_amp1_off_na`` and so on).

.. list-table::
   :header-rows: 1

   * - Window after ``en`` falls
     - Figure
     - tt
     - fast_hot
   * - 20 to 100 us
     - ``off_na``
     - 1.85 nA
     - 8.86 nA
   * - 300 to 400 us
     - ``off_middle_na``
     - 0.48 nA
     - 7.90 nA
   * - 900 to 1000 us
     - ``off_late_na``
     - 0.37 nA
     - 8.03 nA

The figures are from ``signoff sim signoff/kobwake.toml power --corner tt``
and ``--corner fast_hot`` on commit 52ccb2a, with kw_amp1, kw_amp2 and
kw_schmitt extracted and kw_bias, kw_detector and kw_damp on the schematic.
In power-down kw_bias holds every block's ``ib`` line at vdd, and kw_amp2,
kw_schmitt and kw_damp hold ``ntd``, ``cm`` and ``cma`` at vss from ``off``,
so no mirror conducts. What is left at tt in the first window is kw_amp1's
replica diode charging ``vcm``, the gates and the antenna pins as its sink
turns off (1.66 of the 1.85 nA). At fast_hot it is leakage spread over the
blocks: kw_bias 1.69, kw_amp1 3.20, kw_amp2 0.48, kw_schmitt 1.53,
kw_detector 1.01, kw_damp 0.61 and the host's mirror 0.33 nA. With kw_damp's
gate level undriven the first window gave 11.06 nA at tt and 18.83 nA at
fast_hot (commit cc1d27f, same command), and the design notes give each
block's share before and after.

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
