Design notes
============

Each entry is a design failure met while building the receiver, with its
cause and its fix. Figures name the testbench and corner and come from the
schematic with estimated wire loads unless an extracted layout is named.

PMOS pair gain short by 5 dB
----------------------------

The plan sized each stage for 23.5 dB from I R / (n UT) with n near 1.3, so a
load drop of 0.5 V. The kit's pfet_01v8 reaches only about 17 /V of gm/Id in
weak inversion (n near 2.2 at 27 C, the same at L = 0.5, 1, 2 and 4 um and with
the body tied to the source), and the first chain gave 29.8 dB at tt. The drop
was raised to 0.9 V, which needs the tail headroom to follow the supply (next
note). The two-stage gain in the ac testbench is 44.0 dB at tt and 42.0 dB at
slow_cold, so the gain row is still open at slow_cold.

Tail out of saturation at fast_hot
----------------------------------

With the input level set a resistor drop above vss, a 0.9 V load drop left the
stage-1 pair 0.12 V of source-drain voltage at fast_hot, and 7 percent more
bias current collapsed the gain to 37.8 dB. The replica now holds its source a
resistor drop (0.2 V at tt) below vdd, so the gates follow the supply and the
tail keeps that drop at every corner. The tail runs at low current density
(40 fingers) so that 0.2 V saturates it.

Mirror ratios off by 25 percent
-------------------------------

The first tail (w = 80) and its diode (w = 4) fell in different bins of the
kit's model and gave 14.5 times instead of 20. Every mirror now uses one finger
width, repeated with nf.

Bias sinks 20 percent high at fast_hot
--------------------------------------

Short (l = 4) NMOS sinks whose drains sit 0.5 to 0.8 V above the reference
diode's gave 0.93 uA instead of 0.78 uA at fast_hot. The reference and sinks
are now 1/8 fingers in moderate inversion, within 7 percent at every corner.

Stage 1 dead for 200 us after enable
------------------------------------

The replica level rests near 1.3 V in power-down and moves to 0.6 V at enable.
With the antenna held at vss, the 20 pF couplings had to be charged through the
replica's 0.5 uA sink, and afterwards the antenna side drifted back through
2 MOhm, which lifted the gates and cut off the pair. The wake testbench never
asserted. The antenna resistors now return to the replica level, so the
couplings hold no dc and only the pin parasitics move.

Stage 2 cut off for 40 us after enable
--------------------------------------

Stage 1's outputs rise by 0.9 V at enable and kicked the stage-2 gates above
vdd, where an NMOS settle switch no longer conducts, and the replica's 0.5 uA
could not slew 2 x 4 pF in settle. The first wake assertion came at 104 us at
slow_cold. The settle switches are now transmission gates, the couplings are
2 pF, and the stage-2 replica sinks 2 uA. The wake testbench gives 54 us at tt,
68 us at slow_cold and 38 us at fast_hot.

Schmitt bias resistors load stage 2
-----------------------------------

The Schmitt trigger's 3.2 MOhm bias resistors against a 600 kOhm stage-2 load
cost 1.3 dB. Stage 2 now runs 6 uA on 300 kOhm loads, which cuts the loss to an estimated
0.7 dB from the resistor ratio.
The resistors cannot simply grow, because the high_po body capacitance to
substrate (0.106 fF/um2) would then load the 1.2 MHz output pole.

Schmitt kickback of 23 mV
-------------------------

Each latch flip kicked the gate differential by 23 mV through the pair's
gate-drain capacitance. Half-width dummies from each gate to the opposite drain
cancel it to 0.6 mV at every corner. Smaller load units (2/0.75) also sped the
latch, whose dynamic trip had grown to 63 mV.

Detector one-shot spread
------------------------

A plain XOR and RC one-shot varied by about 20 percent over corners and pulled
the assert delay away from the hold. The one-shot is now a latch set by each
edge and cleared by an RC node sensed by an inverter near 0.4 vdd, whose drift
cancels most of the RC spread. A slow reset device (0.42/16) stopped it firing
twice at the end of a pulse.

Leakage at fast_hot
-------------------

Inverters at l = 0.15 in the Schmitt trigger and the detector drew 294 nA in
power-down at fast_hot. Static logic in those blocks is now l = 0.3.

Records refused by the reader
-----------------------------

At numdgt = 7 ngspice printed neighbouring time stamps as one number beyond
2 ms, and the waveform reader refused the file, as it must. Every testbench
now writes 12 digits.

Gain at 125 C and 1.62 V
------------------------

With the four-corner lock the first cut gave 35.2 dB at hot_low in the ac
testbench. An operating point there left the stage-1 pair 0.134 V of
source-drain voltage under a 1.22 V load drop, while the tail kept 0.27 V. The
replica resistor was cut from 400 to 260 um (0.13 V at 27 C), which moved that
headroom to the pair (0.27 V at hot_low) and gave 43.7 dB there.

Gain at slow_cold
-----------------

The two-stage gain must hold 44.5 dB on the schematic at the worst corner, so
that layout may cost 1.5 dB. The load drop is PTAT and capped by hot_low, so
the gain had to come from gm/Id and from the losses. At tt the chain lost
3.5 dB against gm/Id x drop: 0.4 dB in the stage-1 coupling divider, 0.5 dB in
stage 1's output resistance and load, 1.0 dB in the stage-2 coupling against
its gate and bias-resistor capacitance, and 1.6 dB in stage 2's output
resistance and the Schmitt trigger's bias resistors. Each attempt below is
from the ac testbench on the whole chain, schematic.

1. First cut, load drop 0.9 V: 44.0 dB at tt, 42.0 dB at slow_cold, 46.2 dB
   at fast_hot (old lock). With the replica of the previous note and the new
   lock, 43.9 dB at tt, 43.0 dB at slow_cold and 43.7 dB at hot_low.
2. Stage 2 as an nmos pair (40/1, 5 uA a side on the stage-1 load unit) with
   four 30 um coupling units a side: 46.0 dB at tt, 44.4 dB at slow_cold,
   46.5 dB at hot_low. The nfet's gm/Id is 35 percent above the pfet's, but its
   output resistance is five times lower, so the stage gained about 1.3 dB
   rather than 2.6 dB. The tail carried 9 percent less than its 20 fingers
   promised, because its drain sits 0.4 V below its diode's.
3. Tail mirror of 22 fingers at l = 4 and a replica drop of 0.13 V, with the
   IREF clamp of the next note: 46.9 dB at tt, 45.4 dB at slow_cold, 48.2 dB at
   fast_hot, 46.4 dB at hot_low. A 5 percent larger drop gave 46.1 dB at
   slow_cold but fell over the headroom edge at hot_low (44.2 dB at 4 percent
   more), so the stage-1 load unit was kept.

With kw_amp2 and kw_schmitt drawn and extracted the chain gives 46.9, 45.3,
48.2 and 45.4 dB at tt, slow_cold, fast_hot and hot_low (ac testbench,
``signoff sim`` with both layouts, kw_amp1 still schematic).

Compatibility mode in design runs
---------------------------------

Stand-alone ngspice runs made while sizing stage 2 gave 1.4 dB more gain at
slow_cold than the same deck under ``signoff sim``. The kit's models need
``set ngbehavior=hsa`` in ``.spiceinit``, which sign-off sets and a bare
ngspice run does not, and without it the nmos tail mirror copied 10 percent
more current. At fast_hot a bare run of a sign-off run folder stops in the
model's parameter check of kw_bias's series switch (u0 below zero at 125 C).
Every design run now uses the same start-up file.

IREF high at 125 C
------------------

The pin clamp in kw_bias was a minimum-length pfet. Off, it still leaked about
0.1 uA into the pin at 125 C, so the reference diode carried 1.51 uA instead of
1.417 uA at fast_hot and 3 percent too much at hot_low, which took headroom at
the corner that has least. The clamp is now 0.84/1.

Stage 2 saturated after enable
------------------------------

Stage 1's outputs rise by 1.2 V at enable at hot_low and kick 15 pF of
coupling into the stage-2 replica node. Behind a 260 kOhm source resistor the
replica could sink only about 2 uA, so the gates were still 0.2 V high when
``settle`` fell, stage 2 sat at its lower rail and decayed with the 58 us bias
time constant. The wake testbench gave 91.8 us at hot_low. The replica now
runs at 2 uA on 65 kOhm, with the same drop.

Schmitt gates pulled below vss at enable
----------------------------------------

The nmos stage 2's outputs fall from vdd by up to 1.4 V at enable and pulled
the Schmitt trigger's gates to -0.13 V through its couplings. Its 1 uA cm
source could not lift them within ``settle`` at hot_low. The cm source is now
3 uA, with three diode units so that the gate level is unchanged.

Settle shorter than the stage-1 start
-------------------------------------

At hot_low ``settle`` ended after 9.8 us, while the stage-1 tail's 10 pF gate
line needs about 10 us to charge from its 0.7 uA diode current, so the
stage-2 gates were released on a moving level. The settle capacitor went from
1.46 to 2.2 pF: 23.3 us at tt, 33.7 us at slow_cold, 13.9 us at hot_low (bias
testbench). The wake testbench gives 48.1, 61.7, 39.1 and 43.6 us at tt,
slow_cold, fast_hot and hot_low.

IREF at the crossings
---------------------

The first crossing run took the high_po value for ff with the high resistor
corner from the ss corner (209.27 kOhm) and reported 35.5 dB. The kit's
high_po moves with the transistor corner too: 223.86 kOhm at ff, res high,
125 C, and 143.46 kOhm at ss, res low, -40 C. With iref from those values the
chain gives 46.4 and 45.2 dB there. ``bench/crossings.toml`` reads each value
from the kit.

Series switch at ss and -40 C
-----------------------------

At ss, -40 C and 1.62 V with the low resistor corner, the 2 um series switch
in kw_bias had 0.85 V of gate drive above the diode and dropped 0.17 V. It is
now 6 um wide and drops 14 mV there (bias testbench).

Wire loads in the drawn schematics
----------------------------------

LVS refused the first layouts of all three amplifier blocks because their
schematics still held the estimated wire-load capacitors, which cannot be
drawn. A drawn block's schematic now carries devices only, and its wiring comes
from the extraction.

Pair dummies kept by LVS
------------------------

The first kw_amp1 layout tied its pair dummies' gates to vdd, so the
comparison saw an extra pfet. A dummy is dropped only when its gate, drain and
source share one net, so the dummies now tie every terminal to ``outn``, which
is already their drain and source.

Small metal at unused gate pads
-------------------------------

The generator gives a two-finger device at l = 0.15 one gate contact at the
top and one at the bottom. The unused pads fell below metal1's minimum area
(met1.6) in all three blocks, and in kw_schmitt the bottom pad of the settle
switch was left open, so LVS found its second finger's gate floating. Each pad
now gets a metal1 patch, and a strap joins the two pads where both fingers
must switch.

Guard-ring and via rules
------------------------

The generator's resistor guard rings with full metal coverage broke mcon
spacing and metal1 width at their corners (kw_amp2), so their coverage is
80 percent. Contact strips of hand-drawn rings met at the corners without
local-interconnect overhang (li.5, kw_schmitt) and now stop 0.3 um short.
Via landings near the MIM layer broke capm.11, a metal3 landing inside a via
stack broke met3.6, and a gate line beside a capacitor's top-plate stub broke
met4.5a. Each was moved or enlarged.

Snake resistor lengths
----------------------

Magic extracts a generator snake of nx segments of length l as
nx l - 4.16 + 0.13 (nx - 1) um, and l / 2 must lie on the 5 nm grid or the
ends round. The kw_amp1 bias resistors are therefore 64 segments of
196.81 um (12599.87 um) and the antenna resistors 10 of 200.3 um.

Stage-2 tail drawn as separate fingers
--------------------------------------

The first kw_amp2 layout lost 1 dB at hot_low in its own stage2 testbench
(22.04 against 23.04 dB on the schematic). Its tail, drawn as 22 separate
unit fingers, carries about 4 percent more than the schematic's single
22-finger device, and loads drawn in three segments came out 1 percent long,
which together took 30 mV of the pair's 0.2 V. The loads are now two
segments each and the replica resistor one, which gives 22.43 dB; the tail's
share remains and is in the error budget's stack.

Schmitt hysteresis after extraction
-----------------------------------

The extracted kw_schmitt's hysteresis is 4 mV above the schematic's, because
the latch nodes carry about 20 fF of wiring each against the 5 fF estimate.
It is 57.3 mV at hot_low against the configuration's 65 mV bound, so it was
left.

Wake latch set with its set input low
-------------------------------------

The glitch of ``wake`` seen in the first circuit's review was traced in a
rerun of the first cut's decode testbench at 3 mVpp and tt with the
detector's nodes saved. The wake latch set at 249.63 us while its assert node
was at 0.03 V (hold at 0.52 V, above the 0.47 V assert threshold), in a time
step of 14 ns across the one-shot's falling edge, 130 ns after a rising edge
of the bench clock. Nothing in the detector drives the latch there, so the
flip is numerical. With Gear integration the same deck set the latch at
252.9 us, when the assert node rose. The present circuit at 3 mVpp sets the
latch on its assert node at every burst with the default trapezoidal
integration, but with Gear integration it flipped once more with the assert
node low, at 1745.7 us, next to a d_cosim "XSPICE time is behind vtime"
message. The fault therefore lies in the mixed-signal stepping around the
decoder's bridge, not in the detector, and no circuit change was made for it.
Every decode run counts the edges of ``wake`` against those of the keying
envelope (``extra_wake_edges``), and ``make decode-range`` fails a point on
any extra edge.

Planted bias fault read as an error
-----------------------------------

The first planted circuit fault gave the stage-1 sink in kw_bias two fingers.
Stage 1 then had no headroom, and at hot_low its response had no -3 dB point
above its peak, so the ac measurement raised an error and sign-off counted
the fault as uncaught, since an error is no catch. The planted fault now draws
the stage-2 sink at l = 16, which halves stage 2's current and gives a clean
41.7 dB at tt, 40.1 dB at slow_cold and 42.0 dB at hot_low against 43 (ac
testbench, drawn blocks extracted).

Cosimulation time reversal
--------------------------

One point of the tt decode range (2 mVpp, first cut) stopped with "time
reversal in Icarus Shim VPI", at 1008.5 us, on a rising edge of the bench
clock. The Icarus bridge advances the decoder to each time point that ngspice
tries, and when ngspice rejects that step and retries an earlier one the
bridge reports any backup longer than one Verilog precision unit, which was
1 ps. That backup was 0.68 ns, and sign-off voids such a run. The same run
passed with the precision at 1 ns, and also with the transient's maximum step
cut from 100 ns to 20 ns, which cost 30 percent more CPU time. The decoder now
uses ``timescale 1ns/1ns``; its clock is 1 MHz, so nothing depends on the
lost precision.

Noise band short of 1 MHz
-------------------------

The noise testbench swept 40 points a decade from 20 kHz, and that grid has
no point at 1 MHz, so its last point was 946 kHz and the integral left out the
top 54 kHz of the band. This came to light when the model read the same
testbench's spectrum. The sweep is now linear in 2 kHz steps from 20 kHz to
1 MHz, both ends included, at the same run time. The figure rose from 17.28 to
17.66 uVrms at tt and from 19.1 to 19.5 uVrms at fast_hot (noise testbench,
drawn blocks extracted), still within 25.

False-wake record rows split by a comma
---------------------------------------

The first false-wake records wrote their estimate as "0 in 1 h, below 3 per
hour", and the comma split that field in two, so each row had one field more
than its header. The estimate is now written without a comma, the record
length already having a column of its own, and a model test reads each
record back and counts its fields. The records were run again with the same
seed and gave the same counts.

Tie cell against npc.2
----------------------

In the decoder's OpenROAD flow a tie cell placed against some neighbouring
cells breaks the npc.2 spacing rule. The flow now pads the tie cell by one
site on each side whenever the placement is legalised (``flow/padding.tcl``,
before detailed placement, clock tree synthesis and global routing).

Stale compiled kernel
---------------------

The record kernel compiles the tank envelope and the damping step rule from
their plain functions in ``model/equations.py``. With numba's disk cache on, a
trial change to the step rule (the dwell compared with > instead of >=) still
passed every model test, because numba checks only the file that defines a
cached function for changes, and the cached kernel kept the old rule. Nothing
is cached now. The kernel compiles in about 2.3 s at the start of each
process, and the same change then fails the dwell test.

PMOS comparator out of headroom
-------------------------------

The first step comparator in kw_damp was a PMOS pair on gate levels near
0.6 V with an NMOS mirror. The kit's pfet_01v8 needs about 1.05 V of
source-gate voltage at 0.5 uA in a 4/1 device, so the pair's source sat at
1.63 V at tt and 1.8 V, and the tail kept 0.17 V (damp testbench at tt). At
1.62 V it would have had none. The comparator is now an NMOS pair on a narrow
long diode level near 0.7 V with a PMOS mirror, like the Schmitt trigger's
input, and a PMOS second stage.

Step latch set by a solver step
-------------------------------

At hot_low the damp testbench engaged step 1 at 176 mV, below the 400 mV
threshold. With the latch and comparator nodes saved, the NOR latch flipped in
a single 100 ns time step next to an edge of the Schmitt trigger, while the
comparator output and its buffer never left vss. With a 10 ns maximum step the
same deck did not flip, so the fault is numerical, and it needs no decoder
bridge (compare the wake latch note above). A slow filter on the latch's set
input removed that case, but in the first CI run of the damping block the
latch still set by itself at 1784.9 us in the 1 mVpp decode testbench at
slow_cold, far below the threshold. A latch of small nodes has two solutions
at every time step, and the solver can land on the other one. Each step's
state is now a node of 0.45 pF, set by a 2/2 pfet, cleared by settle and held
by a weak inverter (0.42/8 and 0.42/16). Without a hit no device can move that
node by a volt in one step of 200 ns, so the flipped state is no solution of
the step. A 0.42/20 keeper first used there made the operating point fail at
slow_cold by every method, and 0.42/16 does not.

In the same CI run the off current at fast_hot was 1244 nA in the window 20
to 100 us after ``en`` falls, against 8 nA before the block was added. The
comparator's second stage leaves its output floating near mid-rail when the
bias lines fall, and the inverter after it conducted. Its input is now held
high and its output low while settle is high.

Shunt read at the wrong pin level
---------------------------------

The damp testbench first held the pins at 0.9 V and read the step 1 shunt as
98.9 kOhm at slow_cold against 18 kOhm at tt, because at 1.62 V and -40 C
neither device of the switch conducts at 0.9 V. The pins really sit at stage
1's input level, well below 0.9 V at slow_cold. The testbench now lets kw_amp1
hold the pins and reads the shunt with 50 mV across them, which gives
19.3 kOhm at slow_cold.

Gain of 28 dB with both steps engaged
-------------------------------------

The first model run with kw_damp in the chain gave a two-stage gain of
28.4 dB at tt against the model's 47.2 dB. The ac testbench's operating point
had both step latches set, so the tank was damped ninefold. A latch holds
either state at dc, and ngspice found the set state by direct iteration, gmin
stepping, source stepping and a transient operating point alike, with
nodesets ignored. Two changes fix it. The settle timer's capacitor in kw_bias
now hangs from vdd, so that settle is asserted when the supply comes up with
``en`` already high (a real hazard for the chip as well, since the steps would
otherwise start in any state). The ac, noise and stage2 testbenches take their
operating point from 100 us of power-up (``optran``), in which settle clears
the latches. The ac testbench then gives 46.85 dB at tt.

Step threshold above the chain's saturation
-------------------------------------------

The first steps engaged at six times the hysteresis and divided the tank by 3
and 9. At hot_low the 10 mVpp burst gave 3 bit errors with no step engaged
(decode_mid testbench, 16 chips). With the nodes saved the carrier at the
Schmitt trigger's pins stopped at 330 mV, because stage 1's outputs there
have only 0.4 V above them and stage 2's 0.34 V below, while the threshold had
grown to 400 mV with temperature. The threshold is now 4.6 times the
hysteresis at tt (5.1 at hot_low, 289 mV), and the steps divide by 2.2 and 5,
so that each still leaves r at 1.67 or more at slow_cold, where the threshold
is lowest against the hysteresis.

Stage 2 loaded below 22 dB by the sense
---------------------------------------

With the damping block's sense inputs on stage 2's outputs, kw_amp2's own
row gave 21.95 dB at hot_low against 22 (signoff/kw_amp2.toml in the CI run
of commit b31dffc). The sense gates were biased through 3.2 MOhm, which
loads the outputs through the 1.8 pF coupling as a conductance of about
0.3 uS against the 167 kOhm loads. Halving the resistor made it worse
(21.79 dB), and 9.6 MOhm gives 22.12 dB. The threshold, which the coupling
now attenuates less, was brought back with a 400 kOhm offset resistor.

Dwell timer current
-------------------

The dwell timer's PMOS copy of the 0.5 uA bias diode did not scale with its
width: 1.6/4 and 1/4 devices gave nearly the same dwell (22 and 23 us at tt),
and a 1.5/8 device sources 50 nA, about twice its width ratio, since both
copies sit in moderate inversion with narrow-width effects. The dwell was
set by the capacitor instead, two 25 um MIM units, measured at 21 to 44 us
over the corners (damp testbench).
Schmitt offset above its budget
-------------------------------

Over 20 mismatch seeds the extracted kw_schmitt has an offset sigma of 3.29 mV
at tt and 3.58 mV at hot_low, so its 3 sigma (9.9 to 10.7 mV over the four
corners) is above the 8 mV of the budget (schmitt testbench, ``--samples 20``,
commit 15844ef). By the kit's matching constants each 2/0.75 load unit has
4.8 mV of threshold sigma against 1.2 mV for a pair device, so the small load
units chosen for latch speed are the likely cause. The circuit was left as it
is, because r still exceeds 1.3 at every corner with the measured offset
(1.35 at hot_low). The error budget carries the measured figure.

Stage 2 out of headroom under mismatch at hot_low
-------------------------------------------------

The 4-chip mismatch burst over 20 seeds at hot_low failed in five seeds, whose
``wake`` never asserted (``make mismatch-hot-low``, commit 15844ef, drawn
blocks extracted). In the ac testbench over the same seeds their two-stage
gain is 28.6 to 40.8 dB. The mirror chain that sets the stage-2 tail spreads
its current by 3.4 percent (one sigma), which moves both load drops together
by 44 mV, and the pair keeps only 0.167 V there without mismatch, so in the
worst seed it kept 65 mV and left saturation. The mismatch rows run at tt
alone, where the pair keeps 0.73 V, and the gain row is judged without
mismatch, so no row showed it. No fix is made yet. To keep 4.5 UT at 3 sigma
of the drop the pair needs about 0.12 V more at hot_low, or the tail current
must mismatch less, and the burst at hot_low must then be run over the seeds
again.
Gate lines floating in power-down
---------------------------------

Judged from 20 us after ``en`` falls instead of 900 us, the receiver drew 93.0
nA at tt and 107.2 nA at fast_hot (power testbench, drawn blocks extracted,
commit 15844ef). kw_bias stopped its sinks, but nothing drove the blocks' gate
lines, so each pmos diode charged its own line through its subthreshold
current and the mirrors on it, the 40-finger stage-1 tail above all, followed
with a 1/t decay. Stage 2's 22-finger tail did the same from ``ntd``. kw_bias
now pulls the five ``ib`` lines to vdd through 0.42/1 pfets gated by ``enp``,
and kw_amp2 and kw_schmitt pull ``ntd`` and ``cm`` to vss through 0.42/1 nfets
on a new ``off`` port. The same window gives 1.72 nA at tt and 8.03 nA at
fast_hot.

Replica level still charging after power-down
---------------------------------------------

With the gate lines driven, 0.98 of the 1.12 nA left at tt from 20 to 100 us
after ``en`` fell came from kw_amp1 (copy of the power testbench with each
block on its own supply, schematic, circuits of commit 650a4f8). Its replica
sink's gate ``nsink`` decays slowly, and the sink keeps drawing current
through the replica diode. With ``nsink`` pulled to vss in the same copy
kw_amp1 drew 0.95 nA, since ``vcm``, the gates and the antenna pins tied to it
by ``settle`` then charge upward through the diode with the same decay.
Holding ``vcm`` at vdd would need an active-low power-down line in kw_amp1 and
a longer slew at enable, and it was not tried. ``nsink`` is left undriven.

Power-down current read through ringing
---------------------------------------

After ``en`` falls the supply current in the power testbench rings with the
trapezoidal rule, changing sign at every time point by 9.9 uA at 320 us and
1.5 uA at 1200 us. Interpolating the current at window edges that fall between
time points read 3.21 nA at tt, against 1.72 nA from whole steps (power
testbench, drawn blocks extracted, commit 66884f5). The window mean now
interpolates the running integral of the current, which is exact through such
ringing (``tests/test_measure.py``).

First assertion later at hot_low
--------------------------------

With the ``ib`` lines at vdd in power-down, the stage-1 tail line starts from
vdd at enable instead of the 1.31 V where it rested, and at hot_low it reaches
its level about 2 us later. Stage 1's outputs then kick the stage-2 replica
node later in ``settle``, and stage 2's gates were released 22 mV above their
level against 12 mV before. Stage 2 has least headroom at hot_low, and its
output swing was 1.6 dB lower 20 us after enable and 0.6 dB lower at 60 us. In
copies of the wake testbench at eight carrier phases (extracted, circuits of
commit 650a4f8) the latest assertion at hot_low was 63.0 us against 58.2 us at
commit 15844ef, and the mean 53.6 us against 48.9 us. A longer ``settle``
would add more at slow_cold, where the wake time is largest, so nothing was
changed. The wake row holds at every corner.

Hold capacitor beyond the generator
-----------------------------------

The detector's hold capacitor was one 31.5 um MIM plate, and the kit's Magic
generator draws at most 30 um. It is now two repeated 22.23 um units, the side
at which the kit's model, which widens each side by an edge bias before taking
the area, gives the old plate's value at tt and within 0.3 percent at the
capacitor corners. The detector testbench gives the same assert delay at every
corner and a hold within 0.05 us of the old one.

Wake latch flipped in the range sweep
-------------------------------------

The decodable-range sweep of commit f568dd5 gave two extra ``wake`` edges at
2 mVpp at slow_cold and at 50 mVpp at fast_hot. Both points were run again on
that circuit with the detector's nodes saved (decode_strong testbench, drawn
blocks extracted). At slow_cold ``wake`` fell from 1.62 V to 0.06 V in one
2 ns time step at 1008.9 us, with ``hold`` at 0.56 V, between the assert and
release levels, and rose again 0.25 us later when ``hold`` crossed the assert
level. At fast_hot ``wake`` set at 989.2 us with ``hold`` at 0.92 V, far
above the 0.43 V assert level, and released 2.5 us later when ``hold``
reached the release level. Nothing drove the latch either time, and its node
rang from step to step afterwards, so these are the numerical flips of a
latch of small nodes already seen in the damping steps (Step latch set by a
solver step) and at L5.

The cross-coupled NOR latch was replaced by the same remedy: the state sits on
a 0.45 pF MIM unit kept by a weak inverter (0.42/8 and 0.42/16), set by a
1/0.5 pfet from the buffered assert comparator and cleared by 1/0.5 nfets from
the release comparator and ``settle``. No device but those three can move the
node by a volt in one step. The detector testbench gives the same assert
delay and hold to within 0.05 us at the four corners, and both points of the
sweep then decoded with exactly the envelope's six ``wake`` edges.

CI over its half-hour
---------------------

The CI run of commit 103bb79 took 31 min 54 s on 8 cores, over the half hour
that the project allows. Most of it is the transient decodes, and in those the
decoder's 1 MHz bench clock set two breakpoints a period with its pulse
source, where the solver restarts with small steps, on top of the steps its
5 ns edges need anyway.

The clock is now a smooth source, ``0.5*vdd*(1+tanh(70*sin(2*pi*f*t)))``,
with the same 5 ns edges (10 to 90 %), the same 1 kOhm and 10 fF behind it,
and its rising edges at 0.25 us past each microsecond. It sets no
breakpoints. The decode_strong testbench at 1 Vpp and tt (drawn blocks
extracted, run beside others on a loaded machine) took 358 s with the pulse clock and 272 s
with the smooth one, with 0 bit errors, no extra ``wake`` edge and the same
two damping steps in both, and the first ``wake`` within 2.5 us. At 10 mVpp,
the costliest level, the same testbench at tt took 1002 s of CPU with the
pulse clock and 902 s with the smooth one (the two side by side beside the
range sweep, 0 bit errors, no extra edge, two steps, first ``wake`` at 241.5
and 244.5 us). The
mismatch testbench gates the same clock on at 450 us while it is low, so the
quiet window still costs no clock edges.

That was not enough. The CI run of commit 7d89e01, stopped by hand after
about an hour with the decode_strong and decode_mid testbenches still running,
had every row it had finished met, but the transient decodes ran far slower
than in the earlier runs, each beside seven others on the 8 cores. Their log
names the larger cause: with the decoder's bridge in the circuit, ngspice
cuts the truncation-error tolerance trtol from its default 7 to 1 for the
whole circuit ("Reducing trtol to 1 for xspice 'A' devices"), so every
analog node is stepped seven times more finely than in the benches without
the decoder. Setting ``xtrtol=7`` in the decode testbenches, ngspice's own
default, took a third of the CPU time at 10 mVpp and tt (decode_strong
testbench, drawn blocks extracted, by hand: 303 s against 902 s, 8795 time
points against 30274, same bits, edges and steps, first ``wake`` 8 us
earlier). The CI run of that change (commit bb74289, clean clone, empty
HOME) took about 35 minutes and failed: decode_mid at slow_cold gave two
extra ``wake`` edges, and the 16-chip decode at 1 mVpp and fast_hot, which
no row judges, gave two as well (``wake`` fell for 5.4 us at 1212.1 us, in
the middle of a two-chip carrier). With trtol 1 neither gave an extra edge:
10 mVpp at slow_cold in the range sweep of commit 4913b6b, and the 1 mVpp
decode at fast_hot in the stopped CI run of commit 7d89e01. The coarser
steps therefore change what the detector does at those points, either by a
numerical flip or because the points sit close to a packet that the
detector misses at low overdrive; it was not examined further. The
testbenches are back at ngspice's trtol of 1, and CI's half hour stays
unmet: the decode testbenches have to become cheaper in another way.

The host's 1 MHz clock then moved out of the analog circuit into the Icarus
cosimulation (bench/kw_decoder_host.sv), where its edges cost the solver no
steps, and the decode testbenches were factored with KLU. By hand, the
mismatch testbench at tt (seed 1, drawn blocks extracted) needed 74820
Newton iterations at 20409 time points against 112416 at 26337 with the
analog clock, KLU factored each iteration in about 40 % less time than the
default solver, and the run gave the same delivered bit and the same
``wake`` edges to within 0.1 us. The first try
voided every decode run at tt with "time reversal in Icarus Shim VPI".
Icarus makes ``data`` and ``valid`` on its own clock edge, inside ngspice's
last step, so the bridge cut that step back to the edge, and a retried step
that ended short of the edge is a reversal. The bridge's output delay is now
300 ns, longer than any testbench's largest step (200 ns), so the output is
posted beyond the step's end and no step is cut back. The clean-clone CI run
of that change (commit 2cc6106, empty HOME, 8 cores) passed in 36 min 22 s.
Its spec check took 1786 s for 222 minutes of simulation on the 8 cores, 72
of them the 20 mismatch seeds, 46 the 16-chip decodes and 51 the decode_mid
and decode_strong testbenches, and the planted faults took 294 s, most of it
the model's command bench.

The decode testbenches now also keep a truncation tolerance of 2 in place of
the bridge's 1. On the mismatch testbench at tt (seed 1, run by hand beside
others), 2 gave the same ``wake`` edges to within 0.1 us with 16 % fewer
iterations, 3 moved one edge by 0.8 us with 29 % fewer, and 7 moved one by
3 us. At 2 the first assertion of ``wake`` moved by about one carrier
half-period at two points, where the detector counts one packet more at the
onset (1 mVpp at fast_hot, 257.4 to 254.3 us; 1 Vpp at tt, 244.8 to
237.5 us, 6-chip burst), with the same bits and edge counts. No row judges
that time in these testbenches; the wake testbench, which does, has no
bridge and runs at ngspice's default tolerance. decode_mid and decode_strong
now run a 6-chip burst (chips 01 01 10, bits 1 0 after the first) to
0.95 ms, which costs about 70 % of the 8-chip burst, and the wake, quiet,
pins and damp testbenches are factored with KLU as well. KLU alone moved
the first assertion in the wake testbench at tt from 55.2 to 47.5 us, one
carrier period, against 100 us; the damp testbench's figures moved in the
third digit. A shorter end for
the 16-chip decodes, 2.2 ms, was tried and taken back: at fast_hot ngspice
wrote the last point twice at the same time, which the waveform reader
refuses.

The first assertion moved with every solver setting because the old
detector's trigger lasted only a few nanoseconds, so whether a packet fired
was decided inside one step (Detector packets lost on short phases of lim).
With the one-shot per edge (commit 0bbda06) the mismatch testbench at tt
(seed 1, run by hand) gave its four ``wake`` edges within 0.3 us of one
another at a truncation tolerance of 2 and 3 and a largest step of 100 and
200 ns, where 200 ns took 30 % less time (7917 time points against 13845 at
a tolerance of 2). The 1 mVpp and 0.5 mVpp testbenches (decode, decode_half
and mismatch) now step at most 200 ns, like decode_mid and decode_strong.
The damp testbench at 100 ns instead of 50 ns read the step threshold at
hot_low as 5.69 times the hysteresis against 5.12, over the row's 5.5,
since it reads the hysteresis at the steps where ``lim`` crosses, so it
keeps 50 ns.

The CI run of commit bb3fc94 took 27 min 53 s (spec check 1338 s, faults
228 s), with the gain over 20 seeds at four corners and the limiter and
chain testbenches added. Summed over the sign-off's testbench runs, each
timed from its folder under the load of the others, the gain over the seeds
costs about 21 CPU minutes (84 ac runs of at most 18 s), the limiter
testbench 6 and the chain testbench 4, of 174 in all against 135 on commit
591bf2e. The limiter's pull sweep in 100 nA steps takes about a third less
time than in 50 nA steps, with the same phase margin within 2 degrees. The
1 us operating-point step in the ac testbench, which would have saved 40 %
of its time, was taken back (Operating point with 1 us steps).

The wake testbench with the carrier steady before enable runs ten
single-receiver transients where it ran one with two receivers, and the
decode after a preamble adds a 16-chip decode at every corner, so three
settings changed to keep CI inside its half-hour. Each was run by hand or
through ``signoff sim`` on the circuits of commit 90aac54, drawn blocks
extracted:

* The wake testbench steps at most 200 ns, as the decode testbenches do,
  instead of 50 ns. It took 114 s at tt and 104 s at slow_cold against 180
  and 142 s. Of the twenty first assertions at the two corners, nineteen
  moved by 0.41 us or less, and one (tt, 45 degrees) came 2.8 us earlier,
  where the detector counted one packet more at the onset. The latest of
  the ten, which the testbench reports, was 48.30 us at tt with either
  limit and moved from 61.79 to 61.87 us at slow_cold.
* The transient operating points of the ac, noise, stage2 and limiter
  testbenches take 200 ns steps instead of 100 ns. Over 20 seeds at the four
  corners (84 runs) the ac testbench gave every gain within 0.003 dB and
  every bandwidth within 0.02 kHz of the 100 ns run, in 433 s of CPU
  against 677 s. The noise testbench gave the same figures, stage2 its gain
  within 0.001 dB, and limiter its phase margin within 0.03 degrees at every
  corner.
* The decode testbenches, which carry the decoder's bridge, keep a
  truncation tolerance of 3 instead of 2. The 16-chip decode at tt took 125 s
  against 154 s, with the same bits and every ``wake`` edge within 0.2 us
  but two rising ones, which moved by 3 us, a packet at the onset of a chip.
  At 3 the decode, decode_mid, decode_strong and decode_preamble testbenches
  at the four corners, decode_half at tt and the mismatch testbench over its
  20 seeds gave 0 bit errors, no extra ``wake`` edge, both steps at 10 mVpp
  and 1 Vpp, none at 1 mVpp, and no quiet transition in any seed.

A step limit of 1 us in the quiet testbench was tried and dropped. It took
half the time, but read the Schmitt trigger's peak input after 30 us as
4.84 mV against 1.36 mV at tt and 2.37 against 7.69 mV at slow_cold, so the
coarse steps change what the testbench sees.

The clean-clone CI run of commit 7b367e9 took 15 min 2 s (spec check 686 s,
faults 129 s), with the 38 rows met. Summed from the run folders as above,
the gain over the seeds cost 352 s of CPU (84 ac runs of at most 6 s), the
mismatch testbench 1034 s, the 16-chip decodes 690 s, the decode after a
preamble 499 s and the wake testbench 428 s. The two settings account for
about a third of each ac run and a fifth of each decode, so most of the fall
from 27 min 53 s (commit bb3fc94) lies in the machine, which was not
measured.

Gain and damping over mismatch seeds
------------------------------------

An operating-point probe of the whole chain over 20 mismatch seeds (the ac
testbench's state 100 us after the supply comes up, gain at 125 kHz, drawn
blocks extracted, commit 4913b6b, run by hand outside CI) gave 45.9 to
47.7 dB at tt but 36.4 to 46.3 dB at slow_cold. In 7 of 20 slow_cold seeds
damping step 1 was already engaged with no carrier, which costs about
6.5 dB; the other 13 gave 42.1 to 46.2 dB, one of them under 43.

A transient of one of those seeds from power-up showed the cause. At -40 C,
ss and 1.62 V the settle switches of stage 2 (0.42/0.15 nfet and 0.84/0.15
pfet as a transmission gate at vcm, 0.74 to 0.79 V) barely conduct, with
body effect on both, so they do not hold the gates at vcm while stage 1
starts: at 15 us gp and gn sat 0.21 V above vcm, and at 30 us 85 mV apart.
Stage 2 turns that into a 1 V output imbalance, which kw_damp reads as a
strong carrier, and step 1 latched as settle fell. The gates reach vcm only
after about 400 us, through the 8 Mohm bias resistors.

At hot_low the same probe gave stage 2's pair 0.08 to 0.25 V of drain
headroom over the seeds (1.20 to 1.36 V load drop), and its gain falls
steeply below about 0.14 V. The bench's host reference mirror alone spreads
the reference current by 3.9 % (one sigma) there.

Neither is mended yet. With the four gate switches of kw_amp2 changed to
the kit's low-vt devices (nfet 0.42/0.15, pfet 0.55/0.35) in a copy of the
extracted netlist, the same probe gave 43.96 to 46.59 dB at slow_cold with no
step engaged in any of the 20 seeds, but still 34.5 to 46.3 dB at hot_low,
where 11 seeds fell under 43 dB through the headroom. Drawn in a scratch
copy of kw_amp2's layout script, the low-vt switches passed kw_amp2's own
configuration (DRC, LVS and the stage2 row at the four corners), and with
that extracted kw_amp2 the probe gave 43.66 to 46.41 dB at slow_cold with no
step in any seed, and 32.5 to 46.4 dB at hot_low, 7 seeds under 43 dB. The
low-vt switches are now in the receiver (merge commit 1760748). With them and
the damping block's power-down pull-down, the ac testbench over 20 seeds at
slow_cold (``signoff sim ... ac --corner slow_cold --samples 20``, drawn
blocks extracted) gave 43.65 to 46.41 dB, none under 43 dB. The probe also showed kw_bias's 6/0.15 series switch outside the
kit's model checks at ff and 125 C (mobility negative at that temperature
in its bin), which the sign-off runs do not report because they skip the
model checks.

Off current from the damping block's gate level
-----------------------------------------------

With kw_damp in the chain the powered-down current 20 to 100 us after ``en``
falls rose from 1.72 to 11.07 nA at tt and from 8.03 to 18.9 nA at fast_hot
(power testbench, commit 8dc5e74, whose top level had no kw_damp, against
the CI run of commit f568dd5). It stayed inside the 50 nA row, but no path
was known. The power testbench now gives each block and the host's reference
mirror a 0 V supply source of its own and prints each one's mean current in
the three off windows (``kw_damp_off_na``, ``kw_damp_off_middle_na`` and so
on). It holds a copy of the top level in which only the blocks' supply nets
differ, and ``tests/test_power_deck.py`` keeps that copy equal to
``circuit/kobwake.spice``. The block currents add up to the total, and on the
circuits of commit 2cc6106 the total matched the single-source testbench to
1 pA at tt (11.0625 against 11.0635 nA).

The copy at tt and fast_hot (``signoff sim signoff/kobwake.toml power``,
commit cc1d27f, kw_amp1, kw_amp2 and kw_schmitt extracted, kw_bias,
kw_detector and kw_damp on the schematic) put the added current in kw_amp2
and kw_damp, 4.43 and 4.87 nA at tt. With the nodes of that run folder saved
by hand, kw_damp's gate level ``cma`` was driven by nothing in power-down.
``settle`` ties the sense gates ``gp`` and ``gn`` to it and to ``cmb``, and
stage 2's outputs, which rise from about 0.9 V to vdd as its tail stops,
kicked them up through the couplings as ``en`` fell (``cma`` from 0.72 to
0.83 V). The narrow long diode then drained them in weak inversion, so the
level fell only logarithmically: 0.52 V 20 us after ``en`` fell, 0.43 V at
100 us and 0.37 V at 390 us. The charge of the two 1.8 pF couplings came from
vdd through stage 2's load resistors, and the comparator's tail, a copy of
the diode on ``cma``, drew as much again through the PMOS mirror. Stage 2's
own gates were not the path. They sat at -0.13 V, pulled down through their
couplings as stage 1's outputs fell, and kw_amp2 drew 0.08 nA once ``cma``
was held.

``cma`` is now pulled to vss in power-down by a 0.42/1 nfet on ``off``, as in
kw_amp2 and kw_schmitt, and kw_damp has an ``off`` port for it. ``cmb``
follows through the 400 kOhm threshold resistor and the gates through the
settle switches. ``settle`` cannot do it, since the gates are preset to
``cma`` in settle. The mean current in each off window, before (commit
cc1d27f) and after (commit 52ccb2a), same command and views, is below in nA.

.. list-table::
   :header-rows: 1

   * - Block
     - tt, 20 to 100 us
     - tt, 300 to 400 us
     - tt, 900 to 1000 us
     - fast_hot, 20 to 100 us
     - fast_hot, 300 to 400 us
     - fast_hot, 900 to 1000 us
   * - kw_bias
     - -0.009, -0.012
     - 0.018, 0.018
     - 0.021, 0.020
     - 1.69, 1.69
     - 1.74, 1.74
     - 1.77, 1.77
   * - kw_amp1
     - 1.66, 1.66
     - 0.24, 0.24
     - 0.13, 0.13
     - 3.20, 3.20
     - 1.84, 1.84
     - 1.81, 1.81
   * - kw_amp2
     - 4.43, 0.085
     - 0.53, 0.084
     - 0.24, 0.084
     - 5.12, 0.48
     - 1.09, 0.56
     - 0.90, 0.71
   * - kw_schmitt
     - 0.049, 0.048
     - 0.047, 0.047
     - 0.047, 0.047
     - 1.54, 1.53
     - 1.75, 1.75
     - 1.75, 1.75
   * - kw_detector
     - 0.051, 0.052
     - 0.053, 0.053
     - 0.055, 0.055
     - 1.01, 1.01
     - 1.01, 1.01
     - 1.01, 1.01
   * - kw_damp
     - 4.87, 0.014
     - 0.54, 0.034
     - 0.21, 0.036
     - 5.93, 0.61
     - 1.27, 0.66
     - 0.88, 0.66
   * - host reference
     - 0.001, 0.001
     - 0.001, 0.001
     - 0.001, 0.001
     - 0.33, 0.33
     - 0.33, 0.33
     - 0.33, 0.33
   * - Total
     - 11.06, 1.85
     - 1.44, 0.48
     - 0.70, 0.37
     - 18.83, 8.86
     - 9.03, 7.90
     - 8.44, 8.03

At tt kw_amp1's replica (see Replica level still charging after power-down)
is again most of what is left, and at fast_hot the rest is leakage spread
over the blocks. kw_bias's small negative figure at tt was not traced. The
active power was 63.02 and 63.15 uW at tt, within the spread of the
detector's bursts. The damp testbench with the change (``signoff sim signoff/kobwake.toml damp``, commit
52ccb2a, schematic) gave a threshold of 4.59 and 5.12 times the hysteresis at
tt and hot_low, 2.07 and 2.20 times left after step 1, 1.98 and 2.16 after
step 2, a dwell of 34.1 and 21.6 us and no step left after reset. The same
testbench at tt on commit cc1d27f gave 4.63, 2.09, 2.00 and 34.1 us, with the
step at 220.3 mV against 220.7 mV, so the difference is in the hysteresis
that the testbench reads from single Schmitt trigger edges (47.5 against
48.0 mV). The quiet testbench on commit 52ccb2a gave no ``wake`` transition
and no damping step at tt, hot_low and slow_cold, and its peak at the Schmitt
trigger's pins after 30 us moved from 7.77 to 8.20 mV at slow_cold and from
1.45 to 1.47 mV at hot_low against commit cc1d27f. The stage2 testbench,
whose damping sense now takes ``off`` from kw_bias, gave 24.114 dB at tt on
both commits.

The wake testbench on commit 52ccb2a gave 71.4 us at slow_cold and 54.0 us
at hot_low, against 61.4 and 60.0 us on commit cc1d27f (drawn blocks
extracted in both). The later figure at slow_cold does not come from the
damping block. With the nodes of both slow_cold run folders saved by hand,
stage 2's outputs agreed to a few millivolts and the Schmitt trigger's edges
to 40 ns in both carrier phases, and ``wake1`` was late because the
detector's one-shot did not fire on the rising edge at 47.15 us, where it
had fired in the earlier run. In neither run
did the trigger output ``trigb`` leave vdd by more than 10 mV at any time
point, although the one-shot fired on most edges, so the trigger pulse is
narrower than the 20 to 50 ns steps, and whether the one-shot catches it is
decided inside one solver step. This is the detector's own hazard, like the
latch flips of Wake latch flipped in the range sweep, and it is not mended
here. The hot_low run was not probed. The wake row holds at both corners.

Stage 2 out of headroom over seeds at hot_low
---------------------------------------------

With the low-vt switches (commit d293d10) the ac testbench over 20 seeds at
hot_low (drawn blocks extracted) still gave 32.5 to 46.4 dB, 7 seeds under
43 dB. An operating-point probe of four seeds (the testbench's state at
100 us, run by hand) showed stage 2's outputs at 0.26 and 0.25 V in the two
worst seeds (9 and 11) against 0.34 to 0.37 V in two good ones, with its
source node at 0.18 V in all four, so the pair kept 0.08 V against 0.16 to
0.20 V. The load drop was 1.355 and 1.366 V against 1.28 V, and the tail
diode's gate sat 4.5 mV higher in the worst seeds.

Three repairs of the mirror chain were tried over the same 20 seeds at
hot_low, each in a scratch copy:

.. list-table::
   :header-rows: 1

   * - Change
     - Gain over 20 seeds
     - Seeds under 43 dB
   * - none (extracted)
     - 32.5 to 46.4 dB
     - 7
   * - kw_bias reference and block sinks at eight times the gate area, settle
       timer scaled with them (extracted)
     - 32.8 to 46.4 dB
     - 6
   * - the host reference mirror of the testbench at eight times the area
       (extracted)
     - 36.0 to 46.4 dB
     - 5
   * - none (schematics)
     - 40.5 to 46.5 dB
     - 3
   * - kw_amp2's tail diode at four and at eight times the area, fed from as
       many copies of its pmos mirror (schematics)
     - 39.7 to 46.4 dB both
     - 4 and 5

No single mirror carries the spread. Stage 2's stack at hot_low leaves the
tail 0.18 V and the pair 0.16 V under a 1.28 V load drop, so an error of a
few percent in the drop or in the source level puts the pair into triode.
More area does not cure that. The 4-chip burst at 1 mVpp over the 20 seeds
(``make -j 4 mismatch-seeds``, commit ecda89b) failed at hot_low in seeds 9,
11 and 19, the three of lowest gain, where ``wake`` never asserts, and
decoded in every seed at the other three corners. The repair is the
load-drop limiter of the next section.

Load-drop limiter in stage 2
----------------------------

The stage2 testbench with the reference current swept at hot_low
(schematics, commit 905254e, by hand) placed the nominal point past the
peak of the gain. Stage 2 gave 23.47 dB with the pair at 0.26 V, 22.87 dB
at the nominal 0.19 V and 16.2 dB at 0.10 V, while the gain hardly moved
between 0.26 and 0.41 V. Less drop at hot therefore costs nothing, and only
the seeds whose tail runs high need it, so stage 2 now cuts its own tail
back once the pair's headroom falls to about 0.29 V. A pair of sense
devices with gates on the outputs and sources on the pair's source sinks a
small reference current while the headroom is above that level; the rest
of the reference is mirrored eight times off the tail diode. At tt,
slow_cold and fast_hot the headroom stays at 0.5 V or more and the loop
takes nothing.

The first cuts failed four ways, all on the schematics by hand in a
scratch tree:

* Without a capacitor on the loop's internal node ``ld`` the loop
  oscillated. The stage2 testbench at hot_low with the reference 6 percent
  high swung the outputs' common mode between 1.03 and 1.21 V with a period
  near 6 us. A loop-gain probe (the steal device's gate driven at the
  operating point, ``ld`` loaded by a copy of it) gave 19.8 dB at dc and a
  3 MHz crossover with the phase at -171 degrees. A 0.8 pF MIM unit on
  ``ld`` now sets the dominant pole.
* The reference pfet, drawn 0.5/4 for a thirty-second of the bias diode,
  gave about a fifth (100 nA at tt, 116 nA at slow_cold), and a steal
  device drawn as one 3.36 um finger against the 0.42 um diode mirrored far
  more than eight times. With the sense pair removed the tail stopped at
  every corner. A stopped tail lifts the pair's source to 0.79 V, and the
  sense pair, then in triode, drags ``ld`` up with it, so that state holds
  itself. The reference is now 1/16 (19 nA at tt, 25 nA at 125 C) and the
  steal device eight fingers of the diode's width, so the loop can take at
  most 200 nA of the 730 nA the tail diode carries at 125 C.
* With the diode at l=4, ``ld`` sat 0.1 V above the pair's source and the
  sense pair ran in triode, so the level it held moved with the reference.
  At l=16 ``ld`` stays above 0.45 V.
* The reference's 100 nA through the sense pair into the pair's source cost
  stage 2 0.04 to 0.12 dB at the corners where the loop is off (stage2
  testbench). At 19 nA the loss is 0.02 dB.

The limiter testbench pulls a common-mode current out of both outputs and
sweeps it from -3 to 4 uA, so the loop takes hold at every corner. Its loop
gain follows from the outputs' common-mode impedance with the loop holding
and with it open, 1.7 uA earlier in the sweep. With kw_amp1, kw_amp2 and
kw_schmitt extracted (``signoff sim``, commit 678af50) it gave 19.8 to
21.5 dB of loop gain, a 62 to 86 kHz crossover and 77 to 83 degrees of phase
margin at the four corners, and held the headroom at 0.42, 0.50, 0.30 and
0.30 V at tt, slow_cold, fast_hot and hot_low. The headroom at rest was
0.735, 0.845, 0.508 and 0.287 V.

Over 20 seeds with the same blocks extracted the ac testbench gave 44.53
to 46.38 dB at hot_low (commit 1ba1f06), against 32.5 to 46.4 dB before.
The stage2 testbench over the seeds at hot_low (commit 5a0e472) gave the
pair 0.273 to 0.293 V and the load drop 1.142 to 1.160 V, against 0.08 V
and 1.366 V in the worst seed before.

The powered-down current at fast_hot in the CI run of commit bb3fc94 is
10.57 nA 20 to 100 us after ``en`` falls, against 8.63 nA on commit
a882396, still far under the 1000 nA stretch row; at tt it is unchanged at
1.86 nA. The power testbench's split in that run puts 0.73 nA in kw_amp2
(0.48 nA on commit 52ccb2a, the last split on record) and 9.84 nA in the
other blocks and the host reference, whose circuits the limiter did not
touch. The rise was not traced further.

The first extraction did not match in LVS (kw_amp2's configuration): a
device of the steal rows reached vss only through the substrate, because
the rows' tap ring was tied to the bias resistor's guard ring near its
corner, where that ring carries no metal1. The ring is now tied to the vss
line on the left edge of the cell.

Operating point with 1 us steps
-------------------------------

To save CI time the ac testbench's transient operating point was taken in
1 us steps instead of 100 ns. On the schematics this moved the gain by at
most 0.03 dB in 40 percent less time, but with the drawn blocks extracted
(commit f8db71e) seed 11 at hot_low gave 39.2 dB and a 113 kHz bandwidth:
the coarse steps passed over settle, and damping step 1 was latched at the
operating point. With 100 ns steps the same seed gives 46.1 dB and no step,
and the testbench is back at 100 ns.

Detector packets lost on short phases of lim
--------------------------------------------

At low overdrive ``lim`` leaves 50 % duty, and a range run at 2 mVpp and
slow_cold was reported in which the detector discharged ``hold`` on falling
edges alone, with the packets of rising edges small or missing and the delay
from carrier onset to ``wake`` growing chip by chip. That run is not on
record, and the same point on the circuits of commit 2cc6106 did not repeat
it: ``bench/decode_range.py`` on commit b8f942a gave 0 bit errors, no extra
``wake`` edge, and 28.8, 31.1 and 30.8 us from the envelope's midpoint to
``wake`` on the three carrier chips, and in a copy run to 0.55 ms with the
detector's nodes saved every one of the 17 edges from 225 to 300 us fired a
packet of 1.35 to 1.51 us. The one-shot of that circuit was an
XNOR trigger on a four-stage delay chain, a NAND latch set by the trigger, and
an RC timer that cleared the latch and was then emptied by a 0.42/16 nfet. The
figures below are from the schematic of kw_detector, in copies of the detector
testbench with its nodes saved, run by hand under the sign-off settings,
except where ``signoff sim`` is named.

That circuit had three weaknesses. The delay chain had equal pfet and nfet
widths, so the trigger after a rising edge lasted 5.2 ns at slow_cold and
3.1 ns at fast_hot against 8.2 and 4.7 ns after a falling edge. In the
same copy (decode_strong testbench, drawn blocks extracted) one rising
trigger stayed under half supply for only 2.5 ns, with 21 time
points in the 80 ns around that edge, so a coarser step can lose such a
packet. The slow reset left the timer at 7 mV when the next edge came at
70/30 duty and slow_cold, which shortened that packet by 2.6 %, by 8 % at
25/75, and at 20/80 the edge came before the latch had re-armed and gave an
8 ns pulse (one packet a period). And the latch itself fired a second packet
of 0.43 us at 69.6 us in the plain 50 % run at slow_cold (detector testbench
through ``signoff sim``, commit 2cc6106). With ideal edges the new count gave
2 packets a period at 30/70, 40/60 and 70/30 at every corner on that
circuit, so the row alone does not show the margin that the one-shot
lacked.

Three repairs that kept the latch failed:

* A 0.42/2 reset with balanced l=4 chain stages (pfet 1.2, triggers of 20
  to 40 ns over corners) fired a second pulse of 5 ns at 146.9 us at 70/30
  and fast_hot, because ``done_b`` came back before ``pulse`` had fallen.
* Keeping the 0.42/16 reset and adding a strong series path gated by
  ``pulsen`` and ``done_b`` gave clean re-arming, but at 40/60 and hot_low
  the latch dropped for 28 ns and set again on 4 of 7 rising edges. The
  longer trigger ends where the solver takes steps of 4 ns, and one such
  step moved ``pulseb`` from 0 to 0.95 V. With a 5 ns step limit the same
  run was clean.
* 4 by 4 um MIM units on ``pulse`` and ``pulseb`` mended hot_low, but at tt a
  50 ns step across the end of a pulse left both nodes near 0.7 V, where
  the trapezoidal rule rang without resolving the latch for 1.3 us and gave
  four pulses of 4 to 19 ns.

A latch released near its trip point cannot be resolved by steps much longer
than its own time constant, so the fix removes it. Each edge now has its own
RC timer (2380 um high_po and a 22.2 um MIM unit), charged from ``ina`` for
rising and ``inb`` for falling edges, and emptied by a 0.42/0.5 nfet from the
other phase, so it is at ground within 0.1 us of the opposite edge. The
packet is ``ina`` while its timer is under the sense threshold, or ``inb``
while the other is, through two NAND gates and a third that drives the
discharge switch. A phase of ``lim`` as short as the packet (1.2 to 1.6 us
over corners) still gives a full packet, and nothing in the one-shot is
bistable. The sense inverters are those of the old timer, so the width
keeps its drift compensation. The resistor is 3.5 % longer than the old
one, because the channel charge of the old 0.42/16 reset pulled the timer
below ground at each start and lengthened each packet by about that much;
with the old length the new packets were 2.6 to 4.4 % shorter.

.. list-table:: Detector testbench through ``signoff sim``, schematic, before on the circuit of commit 2cc6106 and after on commit aed9ec6
   :header-rows: 1

   * - Corner
     - assert (us), before / after
     - hold (us), before / after
     - packets a period at 30/70, 40/60, 70/30, before / after
     - assert at 30/70, 40/60, 70/30 (us), after
   * - tt
     - 20.51 / 20.43
     - 18.87 / 18.87
     - 2, 2, 2 / 2, 2, 2
     - 18.63, 19.49, 22.38
   * - slow_cold
     - 20.60 / 21.08
     - 23.92 / 23.92
     - 2, 2, 2 / 2, 2, 2
     - 19.46, 20.11, 23.20
   * - fast_hot
     - 16.40 / 16.41
     - 15.59 / 15.59
     - 2, 2, 2 / 2, 2, 2
     - 11.48, 12.44, 16.47
   * - hot_low
     - 12.82 / 12.81
     - 11.92 / 11.92
     - 2, 2, 2 / 2, 2, 2
     - 10.97, 11.92, 14.79

The assert delay moves with duty by up to 5 us because it is read where
``hold`` first crosses the assert level, and two packets close together dip
it further within the period than two evenly spaced ones. Each timer now
charges towards vdd for the rest of its phase instead of stopping near
0.4 vdd, about 0.3 uW more by estimate. The power testbench at tt gave
63.42 uW active and 11.06 nA off on commit aed9ec6 (``signoff sim``), against
63.5 uW and 11.07 nA in the CI run of commit f568dd5.

On commit aed9ec6 (``signoff sim``, drawn blocks extracted, kw_bias,
kw_detector and kw_damp on the schematic) the first assertion of ``wake`` in
the wake testbench was 48.2, 61.8, 39.2 and 54.0 us at tt, slow_cold,
fast_hot and hot_low, against 55.2, 61.4, 57.9 and 60.0 us in the CI run of
commit 7d89e01, whose circuits are those of commit 2cc6106. The 2 mVpp
slow_cold point of ``bench/decode_range.py`` decoded with 0 bit errors and no
extra ``wake`` edge, 28.2, 30.4 and 30.4 us from the envelope's midpoint to
``wake`` on the three carrier chips. The 16-chip decode at tt delivered
1010010 with 0 bit errors, no extra ``wake`` edge and no damping step, and
the quiet testbench at tt gave no ``wake`` transition. The model's detector, fitted
from the new testbench at tt, asserts after 20.76 us and holds 19.13 us,
against 20.43 and 18.87 us on the transistors.

Step latched by a carrier present at enable
-------------------------------------------

The sensor polls the receiver, so the field of a wake-up is often on when
``en`` rises. The wake testbench now also runs the 1 mVpp carrier steady in
the tank before ``en`` rises, at eight carrier phases, and the decode after
a preamble runs a 16-chip burst after 150 us of carrier that was on at
enable (225 degrees). On commit 1de50c3 (``signoff sim``, kw_amp1, kw_amp2
and kw_schmitt extracted, the other blocks on the schematic) damping step 1
latched at slow_cold in two of the eight phases (180 and 225 degrees), the
tank then sat at 0.47 mVpp and the first assertion came at 70.7 us against
61.8 us from a tank at rest. At the ss_res_low crossing it latched in two
phases (45 and 90 degrees) and ``wake`` did not assert within 150 us of
enable (202 us in a longer copy run by hand), with the tank at 0.40 mVpp.
The decode after the preamble latched step 1 at slow_cold and still decoded.
No step latched at tt, fast_hot or hot_low.

kw_damp preset its comparator gates in ``settle`` through single
standard-vt nfets (0.42/0.15). At ss, -40 C and 1.62 V they hardly conduct
at gn's level near 0.9 V, so the gates were released 93 mV apart at
slow_cold against the 146 mV of the threshold (``preset_mv`` of the wake
testbench). When ``settle`` falls every coupling releases the carrier at
once. Stage 2's coupling (four 30 um units and 8 MOhm, about 58 us) keeps
its input's value at that moment as a step, so stage 2's output peaks at up
to about 1.8 times its steady swing, and the lowered threshold was crossed
within 4 us. In copies of the wake testbench with stage 2's outputs saved
(by hand, with the first repair below), the differential peak in the first
20 us reached 158, 204 and 237 mV at slow_cold, tt and fast_hot against 93,
112 and 130 mV for 1 mVpp at the ac testbench's gain.

Two repairs were tried, both at the preset:

* Low-vt transmission gates (nfet 0.42/0.15 on ``settle``, pfet 0.55/0.35 on
  ``settleb``), as in kw_amp2. The gates were then released 145 mV apart at
  slow_cold, and no step latched at any phase at the four corners or at
  ss_res_low, but at the worst phase the gates came within 17.4 mV of
  balance at slow_cold (``gate_margin_mv``) and 30.0 mV at tt, 88 and 84 %
  of the threshold used. Over 20 seeds at slow_cold (``signoff sim
  signoff/kobwake.toml wake --corner slow_cold --samples 20``) step 1
  latched in 6 seeds, in up to three phases, and in two of them ``wake``
  did not assert within 150 us. The margin ran from -16.9 to 54.2 mV.
* Low-vt transmission gates with gn preset to a second threshold above
  cmb. A 400 kOhm resistor (``xrpre``) between the threshold current and
  cmb gives the level ``cmh``. The step that stage 2 carries after release
  reaches the gates through their own high-pass (1.8 pF and 9.6 MOhm, about
  17 us), which removes it within a few tens of microseconds, and gn falls
  from ``cmh`` to cmb through its bias resistor at the same rate, so the
  threshold is doubled at release and back to its rest value once the step
  has gone. This is kept (commit 2391e0d).

With the second repair, over 20 seeds at slow_cold no step latched at any of
the eight phases, the margin at the gates ran from 49.5 to 67.5 mV (sigma
4.3 mV), now set by the steady carrier and not by the release, and the first
assertion came 58.7 to 73.3 us after enable. Without mismatch (``signoff
sim``, commit 2391e0d, same views) the margin is 87.4, 57.5, 140.5 and
165.7 mV at tt, slow_cold, fast_hot and hot_low and 59.9 mV at ss_res_low,
no step latches, and the decode after the preamble gives 0 bit errors and no
step at the four corners and at ss_res_low. The damp testbench read step 1
at 220.9, 169.0, 292.4 and 289.2 mV at tt, slow_cold, fast_hot and hot_low.
At hot_low, run on both commits, the peak was the same within 0.1 mV, and
the ratio to the hysteresis read 5.26 against 5.12 on commit 1de50c3,
because the hysteresis that the testbench reads from single Schmitt trigger
edges came out 55.0 against 56.5 mV. The quiet
testbench at slow_cold gave no ``wake`` transition and no step, and the
power testbench 1.88 nA at tt and 10.59 nA at fast_hot 20 to 100 us after
``en`` falls (kw_damp 0.02 and 0.83 nA).

By the same decay, a carrier just above the threshold at enable engages
step 1 later than before, by up to a few tens of microseconds; that case was
not run. At 1 Vpp steady in the tank before enable (copies of the wake
testbench by hand, commit 2391e0d) step 1 engaged 33.7 to 41.1 us after
enable at slow_cold, where settle falls at 33.7 us.

Known hazards
-------------

ngspice lower-cases the d_cosim path in a .model line, so the decoder image
cannot be found from a project root with capital letters, and the decoder then
stays silent (the cosimulation test fails in that case). Only one d_cosim
instance is used a run.
