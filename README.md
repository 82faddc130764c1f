# Kobwake

Kobwake is a 125 kHz on-off-keyed LF wake-up receiver IP for a tyre-pressure sensor chip, built in SKY130 on 1.8 V devices. It amplifies a 1 mVpp differential carrier from the antenna tank, limits it, turns carrier activity into the chip stream `wake`, and a Manchester decoder clocked by the host recovers 4 kbps data from it. It decodes from 1 mVpp to 1 Vpp across the tank at every corner, runs from 1.62 to 1.98 V over -40 to 125 C, asserts `wake` within 100 us of enable with a 1 mVpp carrier, and draws a few nanoamperes when off.

```
            +--------+     +--------+     +------------+     +-------------+
 inp ---||--| kw_amp1|-||--| kw_amp2|-||--| kw_schmitt |-----| kw_detector |--- wake ---> kw_manchester (RTL)
 inn ---||--|        |-||--|        |-||--|            | lim |             |             clk, data, valid
  |         +--------+     +--------+  |  +------------+     +-------------+
  |                                    | a2p, a2n
  |         +--------------------------+--+
  +---------| kw_damp: two latched shunts |--- damp1, damp2 (field strength)
            +-----------------------------+
                ^              ^               ^                    ^
                +--------------+---------------+--------------------+---- kw_bias: iref, en -> currents, settle
```

Three things set the design apart. The gain is held by a constant-gm reference current from the host against matched high_po loads, so each weak-inversion stage keeps I R / (n UT) over process and temperature, and offsets are blocked by coupling capacitors at every stage instead of being trimmed. The activity detector is an integrating one whose assert delay matches its hold, so the ring-down skew of the Q 10 tank is centred on the decoder's sampling window. And strong fields are met by damping the tank rather than by a gain step: a shunt across the tank divides its ring-down time as well as its amplitude, so two latched steps (about 2.2 and 5 times) keep the skew inside the decoder's window up to 1 Vpp. The steps engage at a threshold that is a PTAT multiple of the Schmitt trigger's hysteresis, and their state is the coarse field-strength code on `damp1` and `damp2`.

The datasheet is `doc/datasheet.rst`.

## Results

Every figure below is from `signoff run signoff/kobwake.toml` in the clean-clone run of `.ci/run` on commit 7b367e9, which ended in `SIGNOFF PASS`. kw_amp1, kw_amp2 and kw_schmitt are simulated from their extracted layouts in every testbench, and kw_bias, kw_detector and kw_damp from their schematics with estimated wire loads, so `signoff` prints the rows as met "on the schematic". The wide-range rows, the detector row and the last seven rows (the gain over 20 mismatch seeds, stage 2's load-drop limiter and a carrier already present at enable) are the project's own, beyond the specification. The model row compares the Python model with the transistors, and the decoder rows are the logic simulation and the routed decoder.

| Row | Limit | tt | slow_cold | fast_hot | hot_low |
|---|---|---|---|---|---|
| 16-chip burst at 1 mVpp, bit errors | 0 | 0 | 0 | 0 | 0 |
| 4-chip burst at 1 mVpp, bit errors, 20 mismatch seeds | 0 | 0 in every seed |  |  |  |
| First assertion of `wake`, 1 mVpp carrier from enable or steady before it, latest of ten runs (us) | at most 100 | 48.3 | 61.9 | 39.3 | 41.9 |
| Two-stage gain at 125 kHz (dB) | at least 43 | 47.05 | 45.39 | 48.34 | 46.21 |
| Upper -3 dB frequency (kHz) | at least 500 | 966 | 872 | 1091 | 1179 |
| Input-referred noise, 20 kHz to 1 MHz (uVrms) | at most 25 | 17.66 | 16.31 | 19.50 | 19.44 |
| `wake` transitions in 2 ms with no carrier | 0 | 0 | 0 | 0 | 0 |
| `wake` transitions in 0.5 ms, 20 mismatch seeds | 0 | 0 in every seed |  |  |  |
| Active power at 1.8 V, IREF included (uW) | at most 90 | 63.4 |  |  |  |
| Powered-down current, 20 to 100 us after `en` falls (nA) | at most 50 | 1.88 |  |  |  |
| The same at fast_hot, stretch (nA) | at most 1000 |  |  | 10.59 |  |
| 16-chip burst at 0.5 mVpp, stretch, bit errors | 0 | 0 |  |  |  |
| Model gain at 125 kHz against the transistors (dB) | at most 1 | 0.020 | 0.020 | 0.023 | 0.022 |
| Decoder testbench failures | 0 | 0 |  |  |  |
| Decoder outputs unknown after reset | 0 | 0 |  |  |  |
| Routed decoder, worst setup slack, slow and fast (ns) | at least 0 | 48.83 |  |  |  |
| Routed decoder, worst hold slack, slow and fast (ns) | at least 0 | 0.21 |  |  |  |
| Routed decoder, violations after detailed routing | 0 | 0 |  |  |  |
| 6-chip burst at 1 Vpp, bit errors | 0 | 0 | 0 | 0 | 0 |
| 6-chip burst at 1 Vpp, extra `wake` edges | 0 | 0 | 0 | 0 | 0 |
| 6-chip burst at 10 mVpp, bit errors | 0 | 0 | 0 | 0 | 0 |
| 6-chip burst at 10 mVpp, extra `wake` edges | 0 | 0 | 0 | 0 | 0 |
| Damping steps engaged by the 1 mVpp burst | 0 | 0 | 0 | 0 | 0 |
| Damping steps engaged in 2 ms with no carrier | 0 | 0 | 0 | 0 | 0 |
| Step threshold, multiple of the Schmitt hysteresis | 3 to 5.5 | 4.49 | 3.80 | 5.12 | 5.26 |
| Overdrive left when step 1 engages | at least 1.5 | 2.03 | 1.80 | 2.19 | 2.26 |
| Overdrive left when step 2 engages | at least 1.5 | 1.94 | 1.68 | 2.16 | 2.22 |
| Dwell from step 1 until step 2 may engage (us) | 15 to 60 | 34.1 | 44.0 | 25.9 | 21.6 |
| Steps left after `en` is dropped and raised | 0 | 0 | 0 | 0 | 0 |
| Antenna pins below vdd, 1 Vpp across the tank (V) | at least 0 | 0.27 | 0.39 | 0.13 | 0.13 |
| Antenna pins above vss, 1 Vpp across the tank (V) | at least 0 | 0.45 | 0.20 | 0.72 | 0.36 |
| Full detector packets a `lim` period, 30/70 to 70/30 duty | at least 2 | 2 | 2 | 2 | 2 |
| Two-stage gain at 125 kHz, least of 20 mismatch seeds (dB) | at least 43 | 46.07 | 44.04 | 47.72 | 44.53 |
| Stage 2 pair headroom at rest (V) | at least 0.25 | 0.735 | 0.845 | 0.508 | 0.287 |
| Phase margin of stage 2's load-drop loop (degrees) | at least 45 | 78.6 | 76.7 | 83.0 | 82.2 |
| Stage 2 swing at 1 Vpp above the step-1 threshold (mV) | at least 100 | 1450 | 1180 | 1570 | 1228 |
| Damping steps latched by a 1 mVpp carrier steady in the tank at enable, eight phases | 0 | 0 | 0 | 0 | 0 |
| 16-chip burst at 1 mVpp after a preamble on at enable, bit errors | 0 | 0 | 0 | 0 | 0 |
| Damping steps latched by that preamble | 0 | 0 | 0 | 0 | 0 |

The 6-chip burst of the wide-range rows is the chips 01 01 10, which must deliver 1 0. The sweep `make decode-range` on commit 4913b6b (the 8-chip burst of that commit, 0.5 mVpp to 1 Vpp at three points a decade, `doc/decode_range_CORNER.csv`) decoded every point from 1 mVpp to 1 Vpp without a bit error and with exactly the keying envelope's `wake` edges at every corner, and 0.5 mVpp at tt, slow_cold and fast_hot; 0.5 mVpp at hot_low failed (`valid` never strobes). That sweep predates the detector's one-shot per edge and has not been run again. The model, with the chain's own noise, decodes 16,000 bits without error from 0.6 mVpp at tt and fast_hot, 0.7 mVpp at slow_cold and 0.85 mVpp at hot_low up to 1 Vpp at every corner (`make records` on commit f568dd5, before stage 2's load-drop limiter, so the hot_low record is of a chain 1.3 dB weaker than the one shipped), and saw no false wake and no damping step in an hour of noise at any corner.

Under mismatch the gain holds at every corner. Stage 2 limits its own load drop, so that at hot_low, where the PTAT drop leaves its pair little room, a tail a few percent high over mismatch no longer puts the pair in triode. The ac testbench over 20 seeds (`signoff sim ... ac --samples 20`, drawn blocks extracted) gives 46.07 to 47.86, 44.04 to 46.54, 47.72 to 48.81 and 44.53 to 46.38 dB at tt, slow_cold, fast_hot and hot_low (commits 678af50 and 1ba1f06), against 32.5 to 46.4 dB at hot_low before the limiter, and the `gain_seeds` row holds it. The 4-chip burst at 1 mVpp over the 20 seeds (`make -j 4 mismatch-seeds` on commit 678af50, drawn blocks extracted, `doc/mismatch_CORNER.csv`) decodes in every seed at every corner, and the 16-chip burst at 1 Vpp over the same seeds at hot_low (`doc/mismatch_strong_hot_low.csv`) decodes in every seed, with both damping steps engaged and no extra `wake` edge. `signoff/pending` is empty.

The sensor polls the receiver, so the carrier of a wake-up is often already in the tank when `en` rises. Every coupling then releases it at once as `settle` falls, and stage 2's output swings up to about 1.8 times its steady level for a few tens of microseconds. kw_damp's comparator therefore starts with twice its threshold, which falls back to it at the same rate. With a 1 mVpp carrier steady before enable at eight carrier phases, no damping step latches at any corner, and over 20 mismatch seeds at slow_cold the comparator's gates keep 49.5 to 67.5 mV from balance against a threshold of about 146 mV (`signoff sim signoff/kobwake.toml wake --corner slow_cold --samples 20` on commit 2391e0d, drawn blocks extracted). A 16-chip burst after a 1 mVpp preamble that is on at enable decodes at every corner.

The error budget, with the wide-range analysis, is in `doc/error_budget.rst`, the crossings in `doc/crossings.rst`, the design review in `doc/design_review.rst`, and the failures met on the way in `doc/design_notes.rst`.

| kw_amp1 | kw_amp2 | kw_schmitt | kw_manchester, routed |
|---|---|---|---|
| ![kw_amp1](doc/kw_amp1_layout.png) | ![kw_amp2](doc/kw_amp2_layout.png) | ![kw_schmitt](doc/kw_schmitt_layout.png) | ![kw_manchester](doc/kw_manchester_layout.png) |

## Use

```
make setup decode
make test
```

The first command installs the Python packages and runs the 16-chip decode at tt on transistors with the decoder, then prints the delivered bits and `bit_errors`. The second runs pytest and then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

| Command | What it does |
|---|---|
| `make setup` | installs numpy, scipy, numba, matplotlib and pytest |
| `make` | builds the cosimulation image of the host's clock and the decoder (`build/rtl/kw_decoder_host.vvp`) and the layouts of the drawn blocks (`build/layout/CELL.gds`, from `layout/CELL.tcl` in Magic) |
| `make decode` | the 16-chip decode at tt (`CORNER=tt`) on transistors with the decoder |
| `make test` | pytest, then `signoff run` on every configuration, then `signoff/pending` |
| `make -j 4 decode-range` | the decodable input range, 0.5 mVpp to 1 Vpp at three points a decade, at the four corners, written to `doc/`; the 0.5, 1 and 2 mVpp points run alone after the others (about two hours on 8 cores) |
| `make -j 4 mismatch-seeds` | the 4-chip burst at 1 mVpp over 20 mismatch seeds at every corner, then the 16-chip burst at 1 Vpp over 20 seeds at hot_low, written to `doc/mismatch_CORNER.csv` and `doc/mismatch_strong_hot_low.csv` |
| `make model-parameters` | the model's parameters at the four corners, from the block testbenches through `signoff sim` |
| `make records` | the model's bit-error and false-wake records and its speed benchmark, written to `doc/` (about 20 minutes on 8 cores) |
| `make datasheet-plots` | the datasheet's plots, from the last `signoff run signoff/kobwake.toml` and the model records |
| `make layout-png` | the layout pictures in `doc/` |

`.ci/run` checks the tools, installs the Python packages, and calls `make` and `make test`. On a clean clone of commit 7b367e9 with an empty HOME on 8 cores, with nothing else running, it took 15 min 2 s wall: 243 pytest cases passed, and all four configurations ended in `SIGNOFF PASS`, `signoff/kobwake.toml` with its 38 rows met (spec check 686 s) and its four planted faults caught (129 s), and `signoff/kw_schmitt.toml` with its planted layout fault caught. Most of the time is the transient testbenches with the decoder and the ac testbench over 20 seeds at four corners; the design notes (CI over its half-hour) give what each costs and the settings that keep it down.

The sign-off command `signoff` judges every row of the specification. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason.

## Tools

The project needs ngspice 45 with XSPICE and its Icarus bridge (`ivlng`), Icarus Verilog 13, Magic, Netgen, KLayout, OpenROAD and Yosys with the OpenROAD flow scripts under `FLOW_HOME`, the SKY130 kit (sky130A under `PDK_ROOT`), Python 3.11 with numpy, scipy, numba, matplotlib and pytest, GNU make, and `signoff`. `.ci/run` installs the Python packages and checks that the rest is present.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuit/` | one SPICE subcircuit a block, and the top level `kobwake.spice` |
| `rtl/` | `kw_manchester.sv` |
| `tb/` | the decoder's self-checking testbench, its reset test, and the `logic` bench script |
| `bench/` | ngspice testbenches (chain and block, the shared burst of the decode testbenches), the host's clock and decoder that the decode testbenches cosimulate in Icarus, the tank fixture, the waveform reader, the measurement script, the decode-range and mismatch scripts, and the crossing corners |
| `model/` | the Python model: equations, parameter file, record kernels, the `model` bench script and the long records |
| `flow/` | the decoder's OpenROAD configuration, constraints and the `flow` bench script |
| `layout/` | one Magic Tcl script a drawn block, and the picture script |
| `signoff/` | `kobwake.toml`, the locked limits, `pending`, one analog configuration a drawn block, and `blocks/corners.toml`, the locked corners that those configurations include |
| `tests/` | pytest for the measurement scripts, the model, the decoder and the flow, with `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | datasheet and its plot script, error budget, crossings, design review, design notes, decode ranges, mismatch and model records, plots and layout pictures |
