Design review
=============

The plan was checked before design work against the specification and the
locked limits alone, by working concrete cases through it by hand. Each finding
below came with its failing case. The fix is part of the design, and the last
column names the testbench or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A detector that discharges fully on each edge and asserts at once lets
       the tank's ring-down (tau 25.5 us) delay the release of ``wake`` by
       tau ln(r - 1) plus the hold. At slow_cold and 1.4 mVpp (r = 4.3) the
       skew reached 63.7 us, beyond the decoder's quarter bit, and bit 4 of the
       16-chip pattern came out wrong.
     - serious
     - Integrating detector: each edge removes a fixed charge packet and the
       assert delay matches the hold, so the skew is centred on the sampling
       window and r may range from 1.3 to 8.5.
     - decode at every corner, ``make decode-range``
   * - R2
     - Clamping ``iref`` to vdd while the pin is the reference diode's drain
       and gate drives every mirror gate to 1.8 V (about 0.45 mA). An ideal
       bench source returning to ground also hides IREF in the off current.
     - serious
     - Series switch between pin and diode, mirror gate line pulled to vss,
       only the pin clamped. The bench takes IREF from a PMOS mirror on vdd.
     - power (off_current, off_current_hot)
   * - R3
     - A run that stops early with "timestep too small" still writes a file,
       and counting edges over it reports zero transitions. A missing first
       assertion written as NaN passes a ``> 100`` test.
     - serious
     - One waveform reader refuses wrong columns, time that does not increase
       and a record shorter than the stop time. Every script fails when an
       event it needs never happens.
     - pytest cases for the reader and each figure
   * - R4
     - The 4-chip pattern 1 0 cannot show a stuck detector, because its one
       strobe reads carrier and a ``wake`` that never falls still gives no
       error.
     - serious
     - The 4-chip pattern is 1 1 (chips 01 01), which must deliver 1 and needs
       ``wake`` to release after the carrier stops.
     - mismatch (decode_mismatch)
   * - R5
     - Stage-1 bias resistors of 5 MOhm against 10 pF high-pass at 3.2 kHz
       (3.95 kHz at fast_hot), and their noise above 20 kHz is 10 to 12 uV,
       which takes the total to 24.5 uV against 25.
     - serious
     - 20 pF of coupling and 10 MOhm or more at the low resistor corner, a
       high-pass under 1 kHz. The settle switches preset the gates, so the
       long time constant costs no start-up.
     - noise at every corner
   * - R6
     - An NMOS input pair needs about 750 um2 a device to keep its flicker
       noise under 5 uV, and that gate capacitance on a 10 pF coupling
       capacitor costs 1.8 dB of gain (42.7 dB at the worst corner).
     - serious
     - PMOS input pairs with 100 um2 a device and the 20 pF coupling of R5.
     - noise and ac at every corner
   * - R7
     - When ``settle`` falls with carrier present, each coupling capacitor
       keeps the carrier's instantaneous value. At slow_cold that reaches the
       Schmitt trigger as up to 59 mV and delays the first edges by about
       5 us.
     - minor
     - Allowed for in the wake budget (10 us).
     - wake at two carrier phases, the later reported
   * - R8
     - With its inputs held at common mode and no mismatch, the Schmitt latch
       can sit balanced during settle and resolve at an arbitrary time after
       release.
     - minor
     - ``settle`` forces the latch into a known state.
     - quiet at every corner
   * - R9
     - Budget arithmetic: the stage-1 high-pass was 3.2 to 3.95 kHz, not
       3 kHz or less, the slow_cold skew was 18.9 us, and the false-wake
       column used different gains at each corner.
     - minor
     - Corners are named on every high-pass and skew figure, and the
       false-wake rate comes from the model with each corner's own gain and
       noise.
     - error budget; false-wake records of the model at every corner
       (``make records``, ``doc/false_wake_CORNER.csv``)
   * - S1
     - After the last bit of a burst the decoder's count expires 63 us after
       the carrier ends, samples the idle channel and would deliver a false
       1 with ``valid``. A bit error count that stops 31 us after the burst
       never sees it.
     - serious
     - A sampled bit is held and delivered only when its own mid-bit
       transition follows within half a bit; otherwise it is dropped and the
       decoder returns to idle. ``bit_errors`` counts every strobe to the end
       of the record.
     - decode, mismatch, decoder cosimulation test
   * - S2
     - The gain, bandwidth and noise rows are set on the extracted
       amplifiers, but no planned run joins extracted kw_amp1 and kw_amp2
       loaded by extracted kw_schmitt. About 0.2 pF of layout beyond the wire
       estimate at stage 2 would take the slow_cold bandwidth from 600 kHz to
       about 490 kHz unseen.
     - serious
     - The ac and noise testbenches run on the extracted kw_amp1, kw_amp2
       and kw_schmitt together at every corner, and the rows are judged
       there.
     - ac and noise (gain, bandwidth, noise)

Review of the first circuit
---------------------------

The first circuit was checked on its netlists and on waveforms of its own
testbenches and of further runs at tt, slow_cold, fast_hot and at 125 C on
1.62 V and 1.8 V supplies, all on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The load drop is PTAT (1.39 V at fast_hot against 0.88 V at tt) and
       the replica held the stage-1 pair's source 0.32 V below vdd at 125 C.
       At ff, 125 C and 1.62 V the pair kept 35 mV of source-drain voltage
       and the gain fell to 35.2 dB, where ``wake`` never asserts. The
       1.98 V fast_hot corner hid it.
     - serious
     - A fourth corner, hot_low (ff, 1.62 V, 125 C). The tail headroom was
       cut to 0.13 V at 27 C so that the pair keeps 0.27 V at hot_low, and the
       stack is budgeted there in the error budget.
     - every row at hot_low, ac and decode
   * - L2
     - The iref values assumed a high_po spread of 14 percent and no
       temperature coefficient. With the kit's model the slow_cold gain was
       43.01 dB, not 41.95 dB.
     - serious
     - iref = 1 uA x (T / 300.15 K) x R(tt, 27 C) / R(corner, T) from the
       kit's resistor: 0.726 uA at slow_cold, 1.417 uA at fast_hot and
       hot_low.
     - every row, through the locked corners and ``bench/crossings.toml``
   * - L3
     - With the corrected iref the slow_cold gain was 43.01 dB against 43,
       on the schematic, so layout had no margin. The chain lost 3.5 dB at tt
       against gm/Id x drop.
     - serious
     - Stage 2 is an nmos pair with four 30 um coupling units a side, and
       its tail ratio allows for the tail's lower drain voltage. The
       schematic gives 45.4 dB at the worst corner (slow_cold) and at most
       19.1 uVrms of noise.
     - ac and noise on the extracted chain at every corner
   * - L4
     - The couplings were 98, 31 and 44.5 um MIM squares, beyond the
       generator's 30 um, and the Schmitt trigger put the bottom plate on its
       gates.
     - serious for layout
     - Repeated 30 um unit instances (11, 4 and 2 a side), top plate on the
       gate, drawn as arrays.
     - lvs of each drawn block
   * - L5
     - ``wake`` fell for 1.4 us just after asserting at 3 mVpp and tt, and
       for 0.3 us after a repeated enable at slow_cold. Such a glitch inside
       the decoder's edge window reads as a mid-bit transition.
     - moderate
     - See the design notes for the cause. ``make decode-range`` counts the
       edges of ``wake`` against those of the keying envelope and fails a
       point on any extra edge. Two more such flips in the range sweep of
       commit f568dd5 were traced to the detector's cross-coupled wake latch,
       whose state now sits on a 0.45 pF capacitor that only its set and
       reset devices move (design notes, Wake latch flipped in the range
       sweep); the sweep of commit 4913b6b shows no extra edge at any point.
     - ``make decode-range`` at every corner, decode (extra_wake_edges)
   * - L6
     - The power testbench read the off current from a cold start. After
       300 us of activity power-down drew 62 nA for the first 100 us.
     - moderate
     - The power testbench powers down after 300 us with carrier and judges
       the window 900 to 1000 us after ``en`` falls, and prints the two
       earlier windows as the decay.
     - power (off_current, off_current_hot)
   * - L7
     - At tt a burst decoded from 0.8 to 5 mVpp and failed at 10 mVpp, where
       the tank's ring-down passes the decoder's quarter bit.
     - minor
     - The range at each corner is recorded; a gain step for larger inputs
       comes with the received-strength output.
     - ``make decode-range``
   * - L8
     - A decode-range point was voided by a time reversal in the Icarus
       bridge.
     - minor
     - Cause found (a rejected analog step after Icarus had advanced by more
       than its 1 ps precision); the decoder now runs at 1 ns precision.
     - decode, decode_half, mismatch, ``make decode-range``

Review of the finished specification
------------------------------------

The released receiver was checked again on its netlists, testbenches, layouts
and documents, with further runs on the extracted blocks.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - When ``en`` falls kw_bias stops its sinks and clamps ``iref``, but
       nothing drives the blocks' pmos gate lines ``ib``, nor ``ntd`` in
       kw_amp2 and ``cm`` in kw_schmitt, so the mirrors conduct while the
       lines drift. At tt the supply drew 59 nA 50 to 100 us after ``en``
       fell, 9.3 nA at 300 to 400 us and 3.4 nA at 900 to 1000 us, a 1/t
       decay above 50 nA for about the first 90 us of every power-down. The
       power testbench judged only the last window.
     - serious
     - kw_bias pulls every block's ``ib`` line to vdd while ``en`` is low,
       and kw_amp2 and kw_schmitt pull ``ntd`` and ``cm`` to vss from a new
       ``off`` port. ``off_na`` is judged 20 to 100 us after ``en`` falls,
       with the windows 300 to 400 us and 900 to 1000 us after it printed
       beside it.
     - power at tt and fast_hot (off_current, off_current_hot, every
       window), wake at every corner
   * - M2
     - The error budget held only the design figure for the Schmitt offset
       (8 mV at 3 sigma), and r left abs(Vos) out. At hot_low r at 1 mVpp
       is 1.61 without offset and 1.41 with 8 mV, close to the model's
       error-free edge (0.85 mVpp there), and the mismatch rows ran at tt
       alone, where r is 2.3.
     - serious
     - The offset over 20 seeds enters r at every corner. Its 3 sigma is
       9.9 to 10.7 mV, above the design figure, so no CI row holds it, and
       r at hot_low is 1.35. The burst over 20 seeds at hot_low failed in
       five seeds through stage 2's headroom under mismatch, which is open
       (see the error budget, Mismatch at hot_low).
     - schmitt with ``--samples 20`` at every corner; ``make
       mismatch-hot-low`` outside CI (``doc/mismatch_hot_low.csv``); ac
       and stage2 with ``--samples 20`` at hot_low; all on commit 15844ef,
       extracted
   * - M3
     - The 16-chip burst decoded only from 0.5 to 4 mVpp at tt and
       slow_cold and 0.7 to 7 mVpp at hot_low. Above that the tank's
       ring-down (tau 25.5 us) holds the limiter on past the decoder's
       quarter bit, and at 30 mVpp ``wake`` loses edges. A tool held against
       the tyre gives hundreds of millivolts.
     - serious for the product
     - kw_damp damps the tank in two latched steps from a threshold at the
       Schmitt trigger's pins (4.5 times its hysteresis at tt), which divide
       the amplitude and tau by 2.2 and 5. The steps engage only toward more
       damping while ``en`` is high, and settle clears them, now also when
       the supply comes up with ``en`` high. Their state leaves the IP on
       ``damp1`` and ``damp2``.
     - decode_strong and decode_mid at every corner; damp (threshold,
       overdrive after each step, dwell, reset); quiet and decode (no step
       engaged); pins at 1 Vpp; ``make decode-range`` to 1 Vpp at every
       corner on commit 4913b6b: every point from 1 mVpp to 1 Vpp decoded
       with no extra ``wake`` edge at every corner, 0.5 mVpp at tt,
       slow_cold and fast_hot, and 0.5 mVpp at hot_low failed (no strobe of
       ``valid``), beyond the specification's 0.5 mVpp at tt
   * - M4
     - The detector's hold capacitor was one 31.5 um MIM plate, beyond the
       30 um that the kit's generator draws, so a drawn detector could not
       match its schematic.
     - minor, latent
     - Two repeated 22.23 um units with the capacitance of the old plate.
     - detector at every corner; lvs of kw_detector once it is drawn
   * - M5
     - Each drawn block's script carries its own paint helpers under other
       names, so a fix in one never reaches the others.
     - minor, style
     - One shared file of paint helpers, taken up with the layouts of
       kw_bias, kw_detector and kw_damp. Not done yet.
     - the block configurations' DRC and LVS, once the scripts move

Review of the wide range
------------------------

The receiver with kw_damp was checked on its netlists, testbenches and
records, with the ac testbench over 20 seeds at hot_low and with waveforms
of the range sweep at 2 mVpp and slow_cold read around the last chips.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The ac testbench over 20 seeds at hot_low gave 34.8 to 46.4 dB, four
       seeds under 43 dB, and the 4-chip burst at 1 mVpp over 20 seeds there
       failed in five seeds. Stage 2's load drop moves with its tail
       current, and the pair keeps only 0.167 V at hot_low. At slow_cold
       damping step 1 latched at power-up in 7 of 20 seeds, since stage 2's
       standard-vt settle switches hardly conduct at vcm there.
     - serious
     - The settle switches of stage 2 are low-vt (nfet 0.42/0.15, pfet
       0.55/0.35), so no step latches at slow_cold. Three repairs of the
       mirror chain (more area in kw_bias, in the host reference, in the
       tail diode) left 5 to 7 seeds under 43 dB at hot_low, as the stack
       left the pair 0.16 V under a 1.28 V drop. Stage 2 now limits its own
       load drop: a sense pair on the outputs cuts the tail back once the
       pair's headroom falls to about 0.30 V, with 77 to 83 degrees of
       phase margin at the four corners. The ac testbench over 20 seeds
       gives 44.53 to 46.38 dB at hot_low and at least 44.04 dB at every
       corner (CI run of commit bb3fc94, drawn blocks extracted).
     - ``gain_seeds`` (ac, 20 seeds, four corners), ``limiter_headroom``,
       ``limiter_phase_margin`` and ``chain_margin`` in
       ``signoff/kobwake.toml``; kw_amp2's configuration (DRC, LVS,
       stage2); ``make -j 4 mismatch-seeds`` on
       commit 678af50: the 4-chip burst at 1 mVpp decodes in every seed at
       every corner, and the 1 Vpp burst in every seed at hot_low
   * - N2
     - At 2 mVpp and slow_cold the detector was reported to fire full
       packets on falling ``lim`` edges only, with the delay from carrier
       onset to ``wake`` growing chip by chip. That run is not on record and
       did not repeat, but the one-shot had three weaknesses: a trigger of a
       few nanoseconds after a rising edge, which a solver step can lose, a
       slow re-arm that shortened the packet of a short phase, and a latch
       that misfired.
     - serious
     - A latch-free one-shot per ``lim`` edge, each with its own RC timer
       emptied by the other phase. Every edge fires one full packet from
       30/70 to 70/30 duty at every corner, with the assert delay and the
       hold within 0.5 us of the old ones, and the ``wake`` edges no longer
       move with the solver's step or tolerance.
     - detector at every corner (detector_packets, 30/70, 40/60, 70/30 and
       50 % duty); ``bench/decode_range.py`` at 2 mVpp and slow_cold; wake
       and decode at every corner
   * - N5
     - The powered-down current rose from 1.72 to 11.07 nA at tt (18.9 nA
       at fast_hot) with kw_damp, with no path named.
     - moderate
     - The power testbench prints each block's supply current in every off
       window. kw_damp's gate level ``cma`` floated at power-down, kicked to
       0.83 V by stage 2's outputs, and drew current through stage 2's
       loads and the comparator's tail; a 0.42/1 nfet now pulls it to vss
       from ``off``. The first window fell to 1.86 nA at tt and 8.86 nA at
       fast_hot.
     - power at tt and fast_hot, every window, with each block's current
   * - N6
     - A 1 mVpp carrier present at enable latched step 1 at slow_cold and
       ss_res_low.
     - serious
     - Low-vt preset switches in kw_damp, gn preset a threshold higher.
     - wake at eight phases, ``wake_steps``, ``decode_preamble``; 20 seeds
       at slow_cold
   * - N7
     - The datasheet gave 76 us for 1 Vpp starting with ``en`` at
       slow_cold; at 45 and 225 degrees ``wake`` first asserted after
       about 178 us.
     - minor
     - Operation narrowed to the phase.
     - copies of wake at 1 Vpp, eight phases
