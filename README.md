# Kobwake

Kobwake is a 125 kHz on-off-keyed LF wake-up receiver IP for a tyre-pressure sensor chip, built in SKY130 on 1.8 V devices. It amplifies a 1 mVpp differential carrier from the antenna tank, limits it, turns carrier activity into the chip stream `wake`, and a Manchester decoder clocked by the host recovers 4 kbps data from it. It runs from 1.62 to 1.98 V over -40 to 125 C, asserts `wake` within 100 us of enable, and draws a few nanoamperes when off.

```
            +--------+     +--------+     +------------+     +-------------+
 inp ---||--| kw_amp1|-||--| kw_amp2|-||--| kw_schmitt |-----| kw_detector |--- wake ---> kw_manchester (RTL)
 inn ---||--|        |-||--|        |-||--|            | lim |             |             clk, data, valid
            +--------+     +--------+     +------------+     +-------------+
                ^              ^               ^                    ^
                +--------------+---------------+--------------------+---- kw_bias: iref, en -> currents, settle
```

Two things set the design apart. The gain is held by a constant-gm reference current from the host against matched high_po loads, so each weak-inversion stage keeps I R / (n UT) over process and temperature, and offsets are blocked by coupling capacitors at every stage instead of being trimmed. The activity detector is an integrating one whose assert delay matches its hold, so the ring-down skew of the Q 10 tank is centred on the decoder's sampling window.

The datasheet is `doc/datasheet.rst`.

## Results

Every figure below is from `signoff run signoff/kobwake.toml --release` on commit 523d5af, which ended in `SIGNOFF PASS`. kw_amp1, kw_amp2 and kw_schmitt are simulated from their extracted layouts in every testbench, and kw_bias and kw_detector from their schematics with estimated wire loads, so `signoff` prints the rows as met "on the schematic". The model row compares the Python model with the transistors, and the decoder rows are the logic simulation and the routed decoder.

| Row | Limit | tt | slow_cold | fast_hot | hot_low | Status |
|---|---|---|---|---|---|---|
| 16-chip burst at 1 mVpp, bit errors | 0 | 0 | 0 | 0 | 0 | met |
| 4-chip burst at 1 mVpp, bit errors, 20 mismatch seeds at tt | 0 | 0 in every seed | | | | met |
| First assertion of `wake`, carrier from enable | at most 100 us | 48.1 us | 66.0 us | 45.8 us | 50.2 us | met |
| Two-stage gain at 125 kHz | at least 43 dB | 47.2 dB | 45.5 dB | 48.5 dB | 45.3 dB | met |
| Upper -3 dB frequency | at least 500 kHz | 1072 kHz | 991 kHz | 1183 kHz | 1157 kHz | met |
| Input-referred noise, 20 kHz to 1 MHz | at most 25 uVrms | 17.7 | 16.3 | 19.5 | 19.4 | met |
| `wake` transitions in 2 ms with no carrier | 0 | 0 | 0 | 0 | 0 | met |
| `wake` transitions in 0.5 ms, 20 mismatch seeds at tt | 0 | 0 in every seed | | | | met |
| Active power at 1.8 V, IREF included | at most 90 uW | 61.0 uW | | | | met |
| Powered-down current, 900 to 1000 us after `en` falls | at most 50 nA | 3.4 nA | | 11.3 nA (stretch, at most 1 uA) | | met |
| 0.5 mVpp burst (stretch) | 0 | 0 | | | | met |
| Model gain at 125 kHz against the transistors | at most 1 dB | 0.009 dB | 0.018 dB | 0.001 dB | 0.004 dB | met |
| Decoder testbench failures | 0 | 0 | | | | met |
| Decoder outputs unknown after reset | 0 | 0 | | | | met |
| Routed decoder, worst setup and hold slack at the slow and fast corners | at least 0 ns | 48.83 and 0.21 ns | | | | met |
| Routed decoder, violations after detailed routing | 0 | 0 | | | | met |

The 16-chip burst decodes without error from 0.5 to 4 mVpp at tt and slow_cold, 0.5 to 5 mVpp at fast_hot and 0.7 to 7 mVpp at hot_low on the noiseless transistors (`make decode-range`, drawn blocks extracted). The model, with the chain's own noise, decodes 16,000 bits without error from 0.6 to 4 mVpp at tt and from 0.85 to 3 mVpp at every corner, and saw no false wake in an hour of noise at any corner (`make records`). Above the range the tank's ring-down moves the falling edge of `wake` past the decoder's quarter bit.

`signoff/pending` is empty. The error budget is in `doc/error_budget.rst`, the crossings in `doc/crossings.rst`, the design review in `doc/design_review.rst`, and the failures met on the way in `doc/design_notes.rst`.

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
| `make` | builds the decoder's cosimulation image (`build/rtl/kw_manchester_cosim.vvp`) and the layouts of the drawn blocks (`build/layout/CELL.gds`, from `layout/CELL.tcl` in Magic) |
| `make decode` | the 16-chip decode at tt (`CORNER=tt`) on transistors with the decoder |
| `make test` | pytest, then `signoff run` on every configuration, then `signoff/pending` |
| `make decode-range` | the decodable input range at a corner, 0.5 to 10 mVpp, written to `doc/` |
| `make model-parameters` | the model's parameters at the four corners, from the block testbenches through `signoff sim` |
| `make records` | the model's bit-error and false-wake records and its speed benchmark, written to `doc/` (about 20 minutes on 8 cores) |
| `make datasheet-plots` | the datasheet's plots, from the last `signoff run signoff/kobwake.toml` and the model records |
| `make layout-png` | the layout pictures in `doc/` |

`.ci/run` checks the tools, installs the Python packages, and calls `make` and `make test`. On a clean clone of commit 1144074 with an empty HOME on 8 cores it took 19 min 7 s wall: 166 pytest cases passed, and all four configurations ended in `SIGNOFF PASS`, `signoff/kobwake.toml` with its three planted faults caught and `signoff/kw_schmitt.toml` with its planted layout fault caught. Most of that time is the transient testbenches, which run several times slower on the extracted blocks than on their schematics.

The sign-off command `signoff` judges every row of the specification. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason.

## Tools

The project needs ngspice 45 with XSPICE and its Icarus bridge (`ivlng`), Icarus Verilog 13, Magic, Netgen, KLayout, OpenROAD and Yosys with the OpenROAD flow scripts under `FLOW_HOME`, the SKY130 kit (sky130A under `PDK_ROOT`), Python 3.11 with numpy, scipy, numba, matplotlib and pytest, GNU make, and `signoff`. `.ci/run` installs the Python packages and checks that the rest is present.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuit/` | one SPICE subcircuit a block, and the top level `kobwake.spice` |
| `rtl/` | `kw_manchester.sv` and its d_cosim wrapper |
| `tb/` | the decoder's self-checking testbench, its reset test, and the `logic` bench script |
| `bench/` | ngspice testbenches (chain and block), the tank fixture, the waveform reader, the measurement script, and the crossing corners |
| `model/` | the Python model: equations, parameter file, record kernels, the `model` bench script and the long records |
| `flow/` | the decoder's OpenROAD configuration, constraints and the `flow` bench script |
| `layout/` | one Magic Tcl script a drawn block, and the picture script |
| `signoff/` | `kobwake.toml`, the locked limits, `pending`, one analog configuration a drawn block, and `blocks/corners.toml`, the locked corners that those configurations include |
| `tests/` | pytest for the measurement scripts, the model, the decoder and the flow, with `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | datasheet and its plot script, error budget, crossings, design review, design notes, decode ranges, model records, plots and layout pictures |
