Kobwake 125 kHz wake-up receiver
================================

Kobwake is a 125 kHz on-off-keyed LF wake-up receiver for a tyre-pressure
sensor chip, built in SKY130 on 1.8 V devices. It takes the differential
carrier across the antenna tank, amplifies it in two AC-coupled resistively
loaded stages, limits it in an AC-coupled Schmitt trigger, and turns carrier
activity into the chip stream ``wake`` in an integrating activity detector.
A synthesisable Manchester decoder, clocked by the host at 1 MHz, recovers
4 kbps data from ``wake``. The receiver is polled at a low duty cycle, so it
asserts ``wake`` within 100 us of enable with a 1 mVpp carrier and draws a few
nanoamperes when it is off.

.. code-block:: text

               +--------+     +--------+     +------------+     +-------------+
    inp ---||--| kw_amp1|-||--| kw_amp2|-||--| kw_schmitt |-----| kw_detector |--- wake ---> kw_manchester
    inn ---||--| 23 dB  |-||--| 24 dB  |-||--|  +-49 mV   | lim | 20 us/19 us |             clk, data, valid
     |         +--------+     +--------+  |  +------------+     +-------------+
     |                                    | a2p, a2n
     |         +--------------------------+--+
     +---------| kw_damp: threshold 4.5 x VST,|--- damp1, damp2
  shunt across | 30.4 then 8.9 kOhm           |
  inp and inn  +-----------------------------+
                   ^              ^               ^                    ^
                   +--------------+---------------+--------------------+---- kw_bias: iref, en -> currents, settle

The figures in the diagram are at tt, from the block testbenches of the
sign-off run (see Electrical characteristics).

The gain is held by the reference current. IREF comes from a constant-gm
reference on the host built on the same high_po resistor as the loads, so each
load drop I R is proportional to absolute temperature and each weak-inversion
stage keeps its gain (gm/Id) I R within about 1 dB over process and
temperature. Every stage is AC-coupled at its input, so no offset is carried
forward and none is trimmed.

The PTAT drop leaves stage 2's pair little room at 125 C and 1.62 V, where a
tail a few percent high over mismatch would put the pair in triode. Stage 2
therefore senses its outputs' common mode against its pair's source and cuts
its tail back once the pair's headroom falls to about 0.30 V (limiter
testbench at hot_low, extracted, CI run of commit bb3fc94). The stage2
testbench with the reference current swept at hot_low (schematics, commit
905254e) moved the gain of the weak-inversion pair by under 0.4 dB between
0.26 and 0.41 V of headroom, so the limiter costs no gain where it acts, and
elsewhere it only draws its reference of about 20 nA (19 nA at tt, the
circuit of commit 46517ee, probed by hand on the schematic).

The detector is the demodulator. Each edge of the limited carrier removes a
fixed charge packet from a capacitor that a mirrored current recharges, and
``wake`` is high while the capacitor is held low. The assert delay and the
hold share the capacitor and the mirror, so they track, and the ring-down skew
of the Q 10 tank stays centred on the decoder's sampling window. A lone edge
from noise removes about two fifths of the distance to the threshold and
cannot assert ``wake``.

Strong fields are handled by damping the tank. After the carrier stops, the
Q 10 tank rings down with a time constant of 25.5 us and the limiter keeps
toggling while the ring-down exceeds the hysteresis, so a strong burst
stretches every carrier chip. kw_damp compares the carrier at the Schmitt
trigger's pins with about 4.5 times its hysteresis and, on the first peak
above that level, closes a switch that puts 30.4 kOhm across the tank (step 1).
If the carrier is still above the level after a dwell of 34 us, a second
switch brings the shunt to 8.9 kOhm (step 2). A shunt Rs divides both the
tank's amplitude and its time constant by (Rt + Rs) / Rs, 2.2 and 5.1 at tt
for the two steps, so the ring-down skew stays inside the decoder's window up
to 1 Vpp. The figures are from the damp testbench at tt (see Electrical
characteristics). The steps never release while ``en`` is high and are cleared by
``settle``, and their state is the coarse field-strength code on ``damp1`` and
``damp2``.

The decoder synchronises ``wake`` in two flip-flops, starts a counter on each
mid-bit transition and samples three quarters of a bit (188 clock cycles)
later. The sample falls in the first chip of the next bit, so its inverse is
that bit. A burst starts from idle with a 1, which is used for lock and is not
delivered.

Operation
---------

When ``en`` rises, kw_bias takes IREF through its series switch and mirrors
it to each block, and ``settle`` holds every coupled input at its common-mode
level, the Schmitt latch in a known state and the detector capacitor charged.
``settle`` falls 23.3 us after enable at tt, and the chain is then at
its operating point. The first assertion of ``wake`` follows as soon as the
carrier has built up in the tank and the detector has integrated it.

When the sensor polls in a field, the carrier is already in the tank as
``en`` rises. As ``settle`` falls, each coupling keeps the carrier's value
at that moment as a step that decays over tens of microseconds, and stage
2's output swings up to about 1.8 times its steady level. kw_damp's comparator
starts with twice its threshold, which falls back to it at the same rate,
so a carrier below the threshold engages no damping step at any carrier
phase (wake testbench, eight phases, and the decode after a preamble, see
Electrical characteristics).

A carrier near 1 Vpp that is present from enable engages both damping steps
while the tank rings up and overloads stage 2. The first assertion of
``wake`` can then come later than 100 us at tt and slow_cold, and ``wake``
can drop once after it first asserts. With 1 Vpp steady in the tank before
``en`` rises, the first assertion came later than 100 us in five of eight
carrier phases at tt (up to 158 us) and in four of eight at slow_cold (up to
217 us), and ``wake`` fell once after it in one phase at tt and two at
slow_cold. With the carrier starting together with ``en`` from a tank at
rest, the first assertion depends on the carrier phase. At slow_cold it came
within 77 us in six of eight phases, but 177 and 179 us after ``en`` at 45
and 225 degrees, and ``wake`` fell once after it at 0 and
180 degrees. At fast_hot it came within 41 us in all eight phases, and
``wake`` fell once after it in one of the four phases 0, 90, 180 and 270
degrees. These are copies of the wake testbench at 1 Vpp, run by hand with
kw_amp1, kw_amp2 and kw_schmitt extracted: the carrier steady before
``en`` and the four phases from rest at fast_hot on commit 2391e0d, the
eight phases from rest at slow_cold and fast_hot on commit 0a7d01d, whose
circuits are those of 2391e0d.

A strong burst engages step 1 within one carrier period of crossing the
threshold and step 2 one dwell later, both inside the first carrier chip of
the burst. The steps stay engaged for the rest of the enable, and ``damp1``
and ``damp2`` report the strongest field seen since enable. A much weaker
burst in the same enable meets a damped tank and can be lost, so the host
drops ``en`` between wake-up polls, which clears the steps.

When ``en`` falls, the switch opens, the reference gate line is pulled to
vss and the ``iref`` pin is clamped to vdd, so the host's source stops with no
current through the chain. Every block's mirror gate line is pulled to vdd,
and stage 2's tail line and the gate levels of the Schmitt trigger and the
damping block to vss through ``off``, so no mirror conducts while its line
drifts. ``settle`` rises again, ``wake`` is held low, the damping steps are
cleared, and every node returns to a rail or to a common-mode level. ``settle`` is also asserted when the supply
comes up with ``en`` already high. The off current settles within a few tens
of microseconds (see Timing).

Every current is a mirror of IREF, which the host supplies, and every bias
level is a diode or resistor drop from that current, so there is no
zero-current state from which a start-up circuit must lift the chain. The
common mode of each stage comes from a local replica of its pair and tail,
which is open-loop. The one loop is stage 2's load-drop limiter. It can take
at most about a quarter of the tail (200 of 730 nA at 125 C, by its device
ratios on the schematic), so it cannot hold the tail off. At tt, slow_cold
and fast_hot it stays open, since the pair's headroom at rest (0.51 to
0.84 V) is above the level it holds there (0.30 to 0.50 V), both from the
limiter testbench in the CI run of commit bb3fc94, extracted. Its stability
is shown by the same testbench, which pulls the outputs' common mode down
until the loop holds at every corner (see Electrical characteristics).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Function
   * - inp, inn
     - analog in
     - antenna tank terminals, whose DC level is set inside kw_amp1
   * - en
     - in
     - enable, active high, and low holds the receiver off
   * - iref
     - analog in
     - reference current from the host, clamped to vdd while ``en`` is low
   * - wake
     - out
     - the demodulated chip stream, high while carrier is present, once the
       chain has settled after enable (see Operation)
   * - lim
     - out
     - limited carrier from the Schmitt trigger, for test
   * - damp1, damp2
     - out
     - field-strength code, the damping steps engaged since enable: both low
       below about 2.0 mVpp, ``damp1`` high above it and both high above
       about 4.4 mVpp at tt (see Decodable input range); cleared while
       ``settle`` is high
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V

The decoder kw_manchester is placed in the host's digital domain.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Function
   * - clk
     - in
     - 1 MHz host clock
   * - rst_n
     - in
     - asynchronous reset, active low, released synchronously to ``clk``
   * - wake
     - in
     - from kobwake, asynchronous to ``clk``
   * - data
     - out
     - decoded bit, held until the next one
   * - valid
     - out
     - one-cycle strobe for each delivered bit

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.62
     - 1.80
     - 1.98
     - V
   * - Junction temperature
     - -40
     - 27
     - 125
     - C
   * - IREF at 27 C, tt
     -
     - 1.000
     -
     - uA
   * - Carrier frequency (tank resonance)
     -
     - 125
     -
     - kHz
   * - Input amplitude across the tank, decoded at every corner on the
       noiseless transistors in the sign-off rows (1, 10 and 1000 mVpp)
     - 1
     -
     - 1000
     - mVpp
   * - The same, with no error in 16,000 bits in the model with noise
       (records of commit f568dd5, before stage 2's load-drop limiter)
     - 0.85
     -
     - 1000
     - mVpp
   * - Absolute maximum input across the tank, off or enabled
     -
     -
     - 1
     - Vpp
   * - Decoder clock
     -
     - 1
     -
     - MHz

At 1 Vpp across the tank both antenna pins stay at least 0.13 V inside the
supply rails at every corner, with ``en`` low (the tank undamped) and with the
steps engaged (pins testbench, see Electrical characteristics). Larger inputs
were not simulated.

IREF must come from a constant-gm reference built on the kit's high_po
resistor, so that it is proportional to absolute temperature and inverse to
that resistor's value:

.. code-block:: text

   iref = 1 uA x (T / 300.15 K) x R(tt, 27 C) / R(corner, T)

R is the value of the same high_po resistor at the process corner and
temperature. With a constant IREF the two-stage gain would move by about
10 dB between fast_hot and slow_cold. The corners below were simulated with
the values that the formula gives for a 0.35 x 179 um high_po resistor in the
kit's model.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temp
     - Resistor and capacitor
     - R
     - iref
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
     - 179.06 kOhm
     - 1.000 uA
   * - slow_cold
     - ss
     - 1.62 V
     - -40 C
     - high
     - 191.6 kOhm
     - 0.726 uA
   * - fast_hot
     - ff
     - 1.98 V
     - 125 C
     - low
     - 167.62 kOhm
     - 1.417 uA
   * - hot_low
     - ff
     - 1.62 V
     - 125 C
     - low
     - 167.62 kOhm
     - 1.417 uA

The host's source must deliver its current into the pin at 0.73 V at tt,
0.75 V at slow_cold and 0.73 V at fast_hot and hot_low, and must stop when the
pin is clamped to vdd at power-down. The testbenches use a PMOS mirror on vdd,
which does. The pin voltages are from the bias testbench, on the schematic
(see Timing for its run).

Electrical characteristics
--------------------------

The figures are from ``signoff run signoff/kobwake.toml`` in the clean-clone
run of ``.ci/run`` on commit 7b367e9 (see Verification), in which kw_amp1,
kw_amp2 and kw_schmitt are simulated from their extracted layouts and kw_bias,
kw_detector and kw_damp from their schematics with estimated wire loads. The
source is the 1 mVpp carrier across the tank of Q 10 unless a row says
otherwise. The rows from the 6-chip bursts down are the project's own, beyond
the specification. The 6-chip burst is the bits 1 1 0 (chips 01 01 10),
which must deliver 1 0.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
     - hot_low
     - Limit
   * - 16-chip burst at 1 mVpp, bit errors
     - 0
     - 0
     - 0
     - 0
     - 0
   * - 4-chip burst at 1 mVpp, bit errors, 20 mismatch seeds
     - 0 in every seed
     -
     -
     -
     - 0
   * - First assertion of ``wake``, 1 mVpp carrier from enable or steady
       before it, latest of ten runs (us)
     - 48.3
     - 61.9
     - 39.3
     - 41.9
     - at most 100
   * - Two-stage gain at 125 kHz (dB)
     - 47.05
     - 45.39
     - 48.34
     - 46.21
     - at least 43
   * - Upper -3 dB frequency (kHz)
     - 966
     - 872
     - 1091
     - 1179
     - at least 500
   * - Input-referred noise, 20 kHz to 1 MHz (uVrms)
     - 17.66
     - 16.31
     - 19.50
     - 19.44
     - at most 25
   * - ``wake`` transitions in 2 ms with no carrier
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``wake`` transitions in 0.5 ms, 20 mismatch seeds
     - 0 in every seed
     -
     -
     -
     - 0
   * - Active power at 1.8 V, IREF included (uW)
     - 63.4
     -
     -
     -
     - at most 90
   * - Powered-down current, 20 to 100 us after ``en`` falls (nA)
     - 1.88
     -
     -
     -
     - at most 50
   * - The same at fast_hot, stretch (nA)
     -
     -
     - 10.59
     -
     - at most 1000
   * - 16-chip burst at 0.5 mVpp, stretch, bit errors
     - 0
     -
     -
     -
     - 0
   * - Model gain at 125 kHz against the transistors (dB)
     - 0.020
     - 0.020
     - 0.023
     - 0.022
     - at most 1
   * - Decoder testbench failures
     - 0
     -
     -
     -
     - 0
   * - Decoder outputs unknown after reset
     - 0
     -
     -
     -
     - 0
   * - Routed decoder, worst setup slack, slow and fast (ns)
     - 48.83
     -
     -
     -
     - at least 0
   * - Routed decoder, worst hold slack, slow and fast (ns)
     - 0.21
     -
     -
     -
     - at least 0
   * - Routed decoder, violations after detailed routing
     - 0
     -
     -
     -
     - 0
   * - 6-chip burst at 1 Vpp, bit errors
     - 0
     - 0
     - 0
     - 0
     - 0
   * - 6-chip burst at 1 Vpp, extra ``wake`` edges
     - 0
     - 0
     - 0
     - 0
     - 0
   * - 6-chip burst at 10 mVpp, bit errors
     - 0
     - 0
     - 0
     - 0
     - 0
   * - 6-chip burst at 10 mVpp, extra ``wake`` edges
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Damping steps engaged by the 1 mVpp burst
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Damping steps engaged in 2 ms with no carrier
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Step threshold, multiple of the Schmitt hysteresis
     - 4.49
     - 3.80
     - 5.12
     - 5.26
     - 3 to 5.5
   * - Overdrive left when step 1 engages
     - 2.03
     - 1.80
     - 2.19
     - 2.26
     - at least 1.5
   * - Overdrive left when step 2 engages
     - 1.94
     - 1.68
     - 2.16
     - 2.22
     - at least 1.5
   * - Dwell from step 1 until step 2 may engage (us)
     - 34.1
     - 44.0
     - 25.9
     - 21.6
     - 15 to 60
   * - Steps left after ``en`` is dropped and raised
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Antenna pins below vdd, 1 Vpp across the tank (V)
     - 0.27
     - 0.39
     - 0.13
     - 0.13
     - at least 0
   * - Antenna pins above vss, 1 Vpp across the tank (V)
     - 0.45
     - 0.20
     - 0.72
     - 0.36
     - at least 0
   * - Full detector packets a ``lim`` period, 30/70 to 70/30 duty
     - 2
     - 2
     - 2
     - 2
     - at least 2
   * - Two-stage gain at 125 kHz, least of 20 mismatch seeds (dB)
     - 46.07
     - 44.04
     - 47.72
     - 44.53
     - at least 43
   * - Stage 2 pair headroom at rest (V)
     - 0.735
     - 0.845
     - 0.508
     - 0.287
     - at least 0.25
   * - Phase margin of stage 2's load-drop loop (degrees)
     - 78.6
     - 76.7
     - 83.0
     - 82.2
     - at least 45
   * - Stage 2 swing at 1 Vpp above the step-1 threshold (mV)
     - 1450
     - 1180
     - 1570
     - 1228
     - at least 100
   * - Damping steps latched by a 1 mVpp carrier steady in the tank at
       enable, eight carrier phases
     - 0
     - 0
     - 0
     - 0
     - 0
   * - 16-chip burst at 1 mVpp after a preamble on at enable, bit errors
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Damping steps latched by that preamble
     - 0
     - 0
     - 0
     - 0
     - 0


The damp, pins and detector rows come from their own testbenches (damp with
kw_amp1 and kw_schmitt extracted). ``signoff`` prints every row as met "on
the schematic", because kw_bias, kw_detector and kw_damp are not drawn.
Over 20 mismatch seeds, extracted, the two-stage gain is 46.07 to 47.86,
44.04 to 46.54, 47.72 to 48.81 and 44.53 to 46.38 dB at tt, slow_cold,
fast_hot and hot_low (ac testbench with ``--samples 20``, commits 678af50
and 1ba1f06), which the ``gain_seeds`` row holds. Outside CI the 4-chip
burst at 1 mVpp over the seeds (``make -j 4 mismatch-seeds``, commit
678af50) decodes in every seed at every corner, and the 16-chip burst at
1 Vpp over the seeds at hot_low decodes in every seed with both damping
steps engaged.

Decodable input range
---------------------

Below about 2 mVpp no damping step engages and the range is set by the
overdrive and the undamped ring-down, as before. Above it kw_damp shortens
the ring-down, and the analysis in the error budget (Wide range) bounds the
skew of ``wake`` at 46 us or less against the decoder's 59.5 us from the low
edge up to 1 Vpp at every corner. On the transistors with the decoder the
sign-off rows decode without error at 1 mVpp (16-chip burst, also after a
preamble on at enable), 10 mVpp and 1 Vpp (6-chip burst) at every corner and
at 0.5 mVpp at tt (CI run of commit 7b367e9). The model with noise decodes 16,000 bits without error over the
ranges below (``make records`` on commit f568dd5, ``doc/ber_CORNER.csv``).
Those records predate stage 2's load-drop limiter, so the hot_low range is
that of a chain 1.3 dB weaker than the one shipped (see Bit-error rate).

.. list-table::
   :header-rows: 1

   * - Corner
     - Model with noise, no error in 16,000 bits
   * - tt
     - 0.6 mVpp to 1 Vpp
   * - slow_cold
     - 0.7 mVpp to 1 Vpp
   * - fast_hot
     - 0.6 mVpp to 1 Vpp
   * - hot_low
     - 0.85 mVpp to 1 Vpp

The transistor sweep ``make decode-range`` on commit 4913b6b (8-chip burst,
0.5 mVpp to 1 Vpp at three points a decade, drawn blocks extracted, the
others from their schematics, ``doc/decode_range_CORNER.csv``) decoded every
point from 1 mVpp to 1 Vpp without a bit error and with exactly the keying
envelope's ``wake`` edges at every corner, and 0.5 mVpp at tt, slow_cold and
fast_hot. The one failure is 0.5 mVpp at hot_low, where ``valid`` never
strobes; the specification asks for 0.5 mVpp at tt only. The 0.5, 1 and
2 mVpp points, which cost the most solver time, ran alone after the others,
one a core. These runs have no mismatch. Over mismatch seeds the chain is
weaker at hot_low and slow_cold (design notes, Gain and damping over
mismatch seeds), which this sweep does not show.

The model's chain is linear, so at large inputs it does not show
the saturation of the stages, which moves the engagement of step 2 at hot_low
above the linear estimate.

Bit-error rate
--------------

.. image:: ber.png

The bit-error rate is a record of the model (``make records``,
``doc/ber_CORNER.csv``, 0.3 mVpp to 1 Vpp in 28 points). At each amplitude 1000 random bursts of a lock bit
and 16 data bits are decoded, with Gaussian noise drawn with a fixed seed from
the output noise density of the corner's ``.noise`` testbench. Each file
prints the parameters that the curve was drawn with beside it. Where no error
was seen, the plot shows the 95 % upper bound of 1.9e-4 for 16,000 bits.

These records predate stage 2's load-drop limiter, which raised the chain
gain at hot_low from 44.94 dB to 46.21 dB (CI run of commit bb3fc94). The
hot_low records are therefore of a chain 1.3 dB weaker than the one shipped.

The model's parameters below are those that the records of commit f568dd5
print at the head of each file (``make records``; the offset is the mean of
the two trips). The records of commit 523d5af, before kw_damp, put stage 2's
pole at 5.46 MHz at tt; why it fell to 3.07 MHz was not examined, and the
chain gain at 125 kHz moved by 0.07 dB.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
     - hot_low
   * - Stage 1 gain, mid-band (dB)
     - 23.07
     - 22.41
     - 23.92
     - 22.99
   * - Stage 1 high-pass corner (Hz)
     - 559
     - 465
     - 673
     - 674
   * - Stage 1 pole (MHz)
     - 1.27
     - 1.20
     - 1.38
     - 1.31
   * - Stage 2 gain, mid-band (dB)
     - 24.16
     - 23.30
     - 24.61
     - 22.10
   * - Stage 2 high-pass corner (Hz)
     - 2270
     - 1907
     - 2715
     - 2706
   * - Stage 2 pole (MHz)
     - 3.07
     - 2.56
     - 3.77
     - 4.71
   * - Chain gain at 125 kHz with the tank (dB)
     - 47.09
     - 45.57
     - 48.38
     - 44.94
   * - Input noise, 20 kHz to 1 MHz (uVrms)
     - 17.65
     - 16.30
     - 19.49
     - 19.43
   * - Schmitt upper and lower trip (mV)
     - 50.1, -48.4
     - 47.5, -44.7
     - 58.0, -55.3
     - 57.8, -55.9
   * - Schmitt offset (mV)
     - 0.86
     - 1.39
     - 1.36
     - 0.95
   * - Detector recharge and discharge (V/us)
     - 0.0461, 0.311
     - 0.0292, 0.196
     - 0.0745, 0.493
     - 0.0741, 0.495
   * - Detector pulse (us)
     - 1.32
     - 1.56
     - 1.25
     - 1.16
   * - Detector assert and release levels (V)
     - 0.471, 0.822
     - 0.475, 0.660
     - 0.438, 1.089
     - 0.370, 0.815
   * - Damping threshold at the Schmitt pins (mV)
     - 220
     - 168
     - 295
     - 289
   * - Damping dwell (us)
     - 34.1
     - 44.0
     - 25.9
     - 21.6
   * - Step 1: shunt (kOhm), k, tau (us)
     - 30.4, 2.21, 11.5
     - 33.3, 2.11, 12.1
     - 27.7, 2.33, 10.9
     - 27.7, 2.33, 10.9
   * - Step 2: shunt (kOhm), k, tau (us)
     - 8.92, 5.14, 4.96
     - 9.77, 4.78, 5.33
     - 8.15, 5.53, 4.61
     - 8.16, 5.52, 4.61

The stages are fitted to their own testbenches, extracted, within 0.36 dB
between 1 kHz and 5 MHz at every corner. The trip points come from the
schmitt testbench with a 125 kHz sine (extracted), so they hold the latch's
dynamic hysteresis, and the offset is their mean without mismatch. The
detector is fitted to its hold node in the detector testbench (schematic).

False wake
----------

With no carrier, each corner's model runs one hour of noise at the Schmitt
trigger's input, drawn from that corner's noise density
(``doc/false_wake_CORNER.csv``, ``make records`` on commit f568dd5). The
hot_low record, like the bit-error records, is of the chain before stage 2's
load-drop limiter (see Bit-error rate).

.. list-table::
   :header-rows: 1

   * - Corner
     - Record
     - Wakes
     - Rate at 95 % confidence
     - Noise at the Schmitt input
     - Rice's crossing rate
   * - tt
     - 1 h
     - 0
     - below 3 per hour
     - 4.45 mVrms
     - 8.9e-19 per hour
   * - slow_cold
     - 1 h
     - 0
     - below 3 per hour
     - 3.36 mVrms
     - 1.1e-34 per hour
   * - fast_hot
     - 1 h
     - 0
     - below 3 per hour
     - 5.88 mVrms
     - 2.5e-12 per hour
   * - hot_low
     - 1 h
     - 0
     - below 3 per hour
     - 3.94 mVrms
     - 6.2e-38 per hour

No wake was seen and noise engaged no damping step at any corner, so an hour
of record bounds the rate below 3 per hour at
95 % confidence, and a tighter bound from the record alone would take a
proportionally longer run. The record holds only the chain's own noise, and
interference near 125 kHz is not modelled. Rice's rate of upward crossings of
the Schmitt trigger's upper trip point is an upper bound on the wake rate, since a wake takes about five alternating
crossings within the assert delay. The noise at the Schmitt input is about a
tenth of the trip point, so that bound is itself far below one a year. On
the transistors, ``wake`` makes no transition in 2 ms without carrier at every
corner, nor in 0.5 ms at each of 20 mismatch seeds at tt (quiet and mismatch
testbenches).

Timing
------

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 10 20

   * - Event
     - tt
     - slow_cold
     - fast_hot
     - hot_low
     - Testbench
   * - ``settle`` falls, after ``en`` rises (us)
     - 23.3
     - 33.7
     - 17.6
     - 14.0
     - bias
   * - First assertion of ``wake``, 1 mVpp carrier from enable or steady
       before it, latest of ten runs (us)
     - 48.3
     - 61.9
     - 39.3
     - 41.9
     - wake
   * - Supply current 20 to 100 us after ``en`` falls (nA)
     - 1.88
     -
     - 10.59
     -
     - power
   * - Supply current 300 to 400 us after ``en`` falls (nA)
     - 0.49
     -
     - 9.52
     -
     - power
   * - Supply current 900 to 1000 us after ``en`` falls (nA)
     - 0.38
     -
     - 9.60
     -
     - power

The wake testbench runs one receiver at a time, the carrier and ``en``
together from a tank at rest at 0 and 90 degrees and the carrier steady in
the tank before ``en`` rises at eight phases from 0 to 315 degrees, and
reports the latest first assertion of the ten. From a tank at rest at 180
and 270 degrees, which it does not run, the first assertion came at 58.4 and
56.0 us at slow_cold, earlier than at 0 and 90 degrees (copies of the
testbench run by hand on the circuits of commit 2391e0d). The power testbench
enables the receiver with carrier for 300 us and then lowers ``en``, so the
off current includes the discharge of every node that the active period
charged. The drop across kw_bias's series switch is at most 5 mV
(slow_cold). The bias figures are from ``signoff sim
signoff/kobwake.toml bias`` at the four corners on commit 66884f5, on the
schematic, since that testbench is not a sign-off row. The others are from
the CI run of commit 7b367e9.

Gain against frequency
----------------------

.. image:: gain.png

The solid lines are the ac testbench of the sign-off run, with the tank as
the source impedance and the drawn blocks extracted. The dotted lines are the
model: one high-pass corner and one pole a stage, fitted to each stage's own
testbench between 1 kHz and 5 MHz, behind the divider of the tank and the
first stage's input. The model holds the gain at 125 kHz within 0.04 dB of
the transistors at every corner (see Model).

Burst
-----

.. image:: burst.png

The 16-chip burst at 1 mVpp and tt on the transistors with the decoder
(decode testbench of the sign-off run, drawn blocks extracted). ``wake``
rises about one assert delay after each carrier chip starts and falls about
one hold after it stops, and ``valid`` strobes the seven delivered bits
1 0 1 0 0 1 0.

Model
-----

The model in ``model/`` holds the tank and its envelope, each stage's gain and
corners, the input noise density, the Schmitt trigger's trip points and
offset, and the detector's slopes, assert delay and hold. Its command bench
(``model``) runs the block testbenches at the corner through sign-off's
header and netlist, with the drawn blocks extracted, fits the parameters, and
writes them to ``params.json``. The record kernel runs sample by sample at
4 MHz through the Schmitt trigger, the detector and a copy of the decoder's
logic at its 1 MHz clock. It advances the tank's envelope in the same loop,
so that the damping steps act on it: step 1 engages at the first sample above
the damp testbench's threshold, step 2 at the first one a dwell later, and a
shunt Rs divides the envelope's level and time constant by (Rt + Rs) / Rs.
The chain stays linear at every amplitude, so the model does not show the
stages saturating as the transistors do at large inputs.

The model is compared with the transistors in the sign-off run of the CI run
of commit 7b367e9, whose ``model`` bench prints the model's figures beside
the transistors' from the ac, noise and detector testbenches. Only the gain
is a sign-off row. The upper -3 dB frequency comes out high because one
pole a stage leaves out the higher poles. The records draw the noise up to
2 MHz through the same response, so they overstate the noise above 1 MHz
slightly, which errs towards more errors and wakes.

.. list-table::
   :header-rows: 1

   * - Figure, model against transistors
     - tt
     - slow_cold
     - fast_hot
     - hot_low
   * - Gain at 125 kHz (dB)
     - 47.06, 47.05
     - 45.41, 45.39
     - 48.36, 48.34
     - 46.23, 46.21
   * - Upper -3 dB frequency (kHz)
     - 1106, 966
     - 1012, 872
     - 1230, 1091
     - 1322, 1179
   * - Input noise, 20 kHz to 1 MHz (uVrms)
     - 17.65, 17.66
     - 16.30, 16.31
     - 19.49, 19.50
     - 19.44, 19.44
   * - Detector assert delay (us)
     - 20.76, 20.43
     - 21.38, 21.08
     - 16.68, 16.41
     - 12.98, 12.81
   * - Detector hold (us)
     - 19.13, 18.87
     - 24.18, 23.92
     - 15.87, 15.59
     - 12.17, 11.92

The model's detector replays the detector testbench's 125 kHz edges, and its
timing differs from the transistors' by at most 0.33 us.

The kernel is compiled with numba. A plain numpy version of the same chain,
event by event, is kept for comparison, and both give identical outputs.
Measured side by side in one run on 200 bursts at tt (``make records``,
``doc/record_speed.csv``), the numba kernel runs 1.81e5 bits a second and the
numpy one 1.92e3, 94 times slower. One hour of false-wake record at one corner
then takes about 14 minutes of one core, most of it in drawing the noise.

Decoder implementation
----------------------

kw_manchester goes through the stock OpenROAD flow on sky130hd (``flow``
bench, ``python3 flow/run.py``), with a 1 MHz clock at the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners and a 5 %
timing derate. The figures below are from the release run on commit 523d5af,
timed on the routed layout with the parasitics that the flow extracts.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
     - Limit
   * - Worst setup slack (ns)
     - 48.83
     - 49.60
     - at least 0
   * - Worst hold slack (ns)
     - 0.70
     - 0.21
     - at least 0
   * - Violations after detailed routing
     - 0
     -
     - 0

The block has 78 cells after synthesis (828 um2) in a 60 x 60 um die at 40 %
utilisation. The setup slack is that of ``wake``'s path into the synchroniser,
which the constraints hold to 50 ns so that the edge the bit timer counts from
stays within one clock. The host's logic is given a fifth of the period on
each side of the decoder's other ports. The flow's ``make lvs`` fails as
installed and is not used.

Its self-checking testbench (``logic`` bench) compares every delivered bit
with a reference model over random bursts with edge skew and jitter up to the
quarter-bit window, idle gaps, lone glitches on ``wake`` and resets in
mid-burst, and its Icarus reset test looks for any unknown output after
reset.

In the sign-off run the testbench decoded 300 bursts (5764 bits, 149
glitches, 19 resets in mid-burst) with no failure, and the reset test made
272,902 output checks over 44 resets with no unknown output. Both use seed 1.

Layout
------

kw_amp1, kw_amp2 and kw_schmitt are drawn in Magic from the kit's device
generators, with common-centroid input pairs between dummies, matched loads,
and MIM coupling capacitors as arrays of units of at most 30 x 30 um. Each
passes the kit's KLayout DRC and Magic's full rules with no error and matches
its schematic in Netgen (its own configuration in ``signoff/``). kw_bias,
kw_detector, kw_damp and the top level are not drawn.

.. list-table::
   :header-rows: 1

   * - kw_amp1
     - kw_amp2
     - kw_schmitt
   * - .. image:: kw_amp1_layout.png
     - .. image:: kw_amp2_layout.png
     - .. image:: kw_schmitt_layout.png

The routed decoder, as the flow draws it in the sign-off run, is below.

.. image:: kw_manchester_layout.png

Verification
------------

``.ci/run`` on a clean clone of commit 7b367e9 with an empty HOME ended with
``SIGNOFF PASS`` on all four configurations: ``signoff/kobwake.toml`` with
every locked row and the project's own rows met at the four corners and the
20 seeds (the gain over the seeds at every corner among them), and its four planted faults (a bias sink of the wrong length, a
top-level wire load typed in the wrong unit, a step-2 state of kw_damp that
settle does not clear, a decoder that samples at half a bit) each caught.
Each drawn block's own configuration (``signoff/kw_amp1.toml``,
``kw_amp2.toml``, ``kw_schmitt.toml``) checks DRC, LVS and its gain or
hysteresis on the extracted netlist, and the kw_schmitt one catches the fifth
planted fault, in the layout. The run took 15 min 2 s on 8 cores with
nothing else running. No ``--release`` run was made of that commit, and
``signoff/pending`` is empty.

The plots are generated by ``doc/plots.py`` (``make datasheet-plots``) from
the sign-off run's folder and the model records, and the layout pictures by
``make layout-png``.
