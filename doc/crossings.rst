Crossings
=========

Each block's shortest testbench was run once outside CI at the corners that
the specification's ranges allow beyond the four locked ones. The corners
are in ``bench/crossings.toml``, which includes ``signoff/kobwake.toml`` and
adds them, so the runs are ``signoff sim bench/crossings.toml BENCH
--corner CROSSING``. IREF follows the lock's formula with the high_po value
read from the kit at each crossing, because that value moves with the
transistor corner as well as with the resistor corner.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vdd
     - Temp
     - res, cap
     - iref
   * - ss_hot_low
     - ss
     - 1.62 V
     - 125 C
     - high
     - 1.135 uA
   * - ff_cold_high
     - ff
     - 1.98 V
     - -40 C
     - low
     - 0.906 uA
   * - ss_cold_high
     - ss
     - 1.98 V
     - -40 C
     - high
     - 0.726 uA
   * - ss_res_low
     - ss
     - 1.62 V
     - -40 C
     - low
     - 0.9695 uA
   * - ff_res_high
     - ff
     - 1.62 V
     - 125 C
     - high
     - 1.061 uA

Results
-------

.. list-table::
   :header-rows: 1

   * - Testbench, figure
     - ss_hot_low
     - ff_cold_high
     - ss_cold_high
     - ss_res_low
     - ff_res_high
   * - ac, two-stage gain (dB)
     - 46.6
     - 46.1
     - 45.9
     - 45.2
     - 46.4
   * - ac, upper -3 dB frequency (kHz)
     - 1222
     - 1949
     - 1404
     - 2164
     - 1176
   * - stage1, gain (dB)
     - 23.2
     - 22.8
     - 22.4
     - 22.2
     - 23.3
   * - stage2, gain (dB)
     - 23.4
     - 23.4
     - 23.6
     - 23.1
     - 23.2
   * - schmitt, VST for a 125 kHz sine (mV)
     - 61.3
     - 33.7
     - 42.8
     - 32.6
     - 60.0
   * - bias, settle (us)
     - 23.4
     - 22.5
     - 39.9
     - 20.6
     - 23.9
   * - bias, series switch drop (mV)
     - 7.1
     - 0.5
     - 0.5
     - 13.5
     - 0.7
   * - detector, assert delay (us)
     - 12.3
     - 32.7
     - 25.1
     - 28.6
     - 12.3
   * - detector, hold (us)
     - 19.3
     - 18.7
     - 30.6
     - 14.3
     - 19.8
   * - wake, first assertion (us)
     - 49.1
     - 65.6
     - 72.0
     - 57.7
     - 49.3
   * - decode, bit errors at 1 mVpp
     - 0
     - 0
     - 0
     - 0
     - 0
   * - decode, extra ``wake`` edges
     - 0
     - 0
     - 0
     - 0
     - 0
   * - wake, first assertion with the carrier steady in the tank before
       enable, latest of eight carrier phases (us)
     - 49.1
     - 62.1
     - 71.9
     - 54.4
     - 49.3
   * - wake, damping steps latched by that carrier
     - 0
     - 0
     - 0
     - 0
     - 0
   * - wake, least distance of the step comparator's gates from balance
       after release (mV)
     - 153.0
     - 56.4
     - 56.2
     - 59.9
     - 163.5
   * - decode_preamble, bit errors at 1 mVpp after a preamble on at enable
     - 0
     - 0
     - 0
     - 0
     - 0
   * - decode_preamble, damping steps
     - 0
     - 0
     - 0
     - 0
     - 0

The rows down to the decode's extra ``wake`` edges ran on the schematic
(``--schematic``) before the amplifiers were drawn. The last five ran on
commit 2391e0d with kw_amp1, kw_amp2 and kw_schmitt extracted and the other
blocks on the schematic.

Every block works at every crossing and the chain decodes there. Two cases
were mended. The first run of ff_res_high took the high_po value of the ss
corner and reported a false 35.5 dB, which led to reading the resistor at each
crossing. At ss_res_low the series switch in kw_bias dropped 172 mV with 2 um
of width and now drops 13.5 mV with 6 um; the first three crossings ran with
the narrower switch, which dropped 7.1 mV or less there, and the wake and
decode rows above also ran with it.

The detector's assert delay exceeds its hold by 14 us at the two crossings
that pair the low resistor corner with -40 C, against the budget's 5 us. The
skew it adds stays inside the decoder's window, as the decode row shows, so it
is recorded in the error budget rather than mended.

The Schmitt trigger's dynamic hysteresis was checked against an overdrive of
1.3 at slow_cold: the schmitt testbench's 120 mVpp sine is 1.30 times the
extracted hysteresis there (46.0 mV, ``signoff run signoff/kw_schmitt.toml``),
and the trigger toggles, with its trip points read on the fourth cycle.
