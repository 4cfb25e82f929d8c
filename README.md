# Livfold

Livfold is a capless low-dropout regulator IP in SKY130 for the always-on domain of a sensor-node chip. It turns a slowly discharging storage rail of 1.5 to 1.95 V into 1.2 V at up to 2 mA, on about 6.6 uA of quiescent current at the typical corner, from -20 to 85 C, with a 100 pF output capacitor on chip.

The output stage is a folded, cascoded flipped voltage follower. The control transistor MC sits between vout and the OTA's output vctrl, and its drain current is folded by an NMOS cascode onto the gate of the pass device MP. The fold lets the pass gate rise close to vin, so MP can turn off at no load and high input. The compensation capacitor Cc (10 pF) runs from vout to the fold node, so a dip of vout draws Cc's charge through the cascode from the pass gate at once, with no dead zone. The recovery direction has its own class-AB sink. A half-size replica of MC is compared with a slow copy of its own current, which a transconductor of 20 to 45 nA into 2 pF makes and which moves alike up and down, and while MC is starved below about half its rest, the shortfall adds current to the fold sink and holds the rise pull-up off. That sink is limited to ten times a 1/200 copy of MP's current, so near no load it cannot throw the pass gate far past its rest and start a limit cycle, while after a load step its limit grows with MP's current. A 4 pF sense of vout's rate of rise drives a pull-up on the pass gate once the rate passes a keeper, so a release is answered by a charge in proportion to the rise.

A start-up latch is set while the regulator is disabled, and also at power-on while the bias runs and vout is below about 0.5 V, so the core starts the same way when en is tied to vin and the supply ramps slowly; a supply ramp of 10 us or faster with no load at -20 C leaves the latch cleared and fails (see the datasheet's Known limits). It is cleared when vout first reaches its target. While it is set, it holds on a proportional start-up sink on the fold node, a preset of vctrl from a replica of MC, extra mirror current into the NMOS references, and a rise lock-out that lasts about 1 us past the clear. A five-transistor OTA with a pfet_01v8_lvt pair compares the 0.6 V bench reference with vout/2 from a res_xhigh_po divider, whose nodes carry small native junction clamps to vss so that the resistor model cannot settle at its false operating point of hundreds of volts. A beta multiplier with its own start-up branch biases everything. en is buffered inside the core and the bias with an inverter whose threshold sits near vin/2.

A production tester raises `start` to run the built-in self-test. The sequencer turns on four NMOS load legs (10 uA, 0.5 mA, 1 mA and 1.5 mA) one at a time and checks vout with a window of two comparators at 1.10 V and 1.30 V. It then reports a pass flag and a status code.

```
 vin ──┬───────────────┬──────────────────────────┬─────────────┐
       │               │                          │             │
   en ─┤ bias ├── ib ─►│ ldo_core                 │        test_mux ──► atb
       │      │        │  OTA ─► vctrl ─► MC      │             │
       │      │  vref ►│  fold cascode ─► pass gate ─► MP ─► vout ──┬── divider ─► vfb
       │      │  vfb  ►│  Cc on fold, rise pull-up│                 ├── cout
       │      │        └──────────────────────────┘                 ├── load_legs ◄── leg[3:0]
       │      └── ib_test ─► window (test_string, 2 comparators) ◄──┘
       │                        │ under, over          ▲ test_on
       │                        ▼                      │
       └────────────── selftest sequencer (SystemVerilog) ◄── clk, rst_n, start
                                  pass, done, busy, status[3:0]
```

## Results

The datasheet, [`doc/datasheet.rst`](doc/datasheet.rst), is the user guide for an integrator, with the ports, the self-test, the electrical table with minimum, typical and maximum of every figure, the curves and the known limits.

The core `ldo_core` is drawn (see Layout below), and every row is simulated with the core extracted from its layout, capacitance only. The other blocks are simulated from their schematics with the estimated wire loads of `livfold.spice`. The three locked corners are tt (1.8 V, 27 C), slow (ss, 1.5 V, -20 C, high resistance and capacitance) and fast (ff, 1.95 V, 85 C, low resistance and capacitance).

Every extracted figure below comes from `signoff run signoff/livfold.toml` in CI's run of commit 5f0177f on a clean clone with an empty HOME, the same run from which `doc/electrical.py` generated the datasheet's tables `doc/electrical.rst` and `doc/model_parameters.rst`. The schematic column gives the worst value of the transient rows in `signoff sim --schematic` runs of the same netlist at tt, slow and fast, made on the same commit after that CI run. The worst column gives the worst value over every corner, condition and mismatch sample with its place. Rows marked open are listed in `signoff/pending`.

| row | limit | extracted, tt | extracted, worst | schematic, worst | status |
|---|---|---|---|---|---|
| quiescent current, no load, test off | at most 10 uA at tt | 6.65 uA | 6.65 uA |  | met |
| quiescent current, slow at 85 C (stretch) | at most 6 uA |  | 6.28 uA |  | missed, stretch |
| line drop at 2 mA, 1.8 V to 1.5 V input | at most 20 mV | 0.53 mV | 0.59 mV (slow) |  | met |
| load regulation, 10 uA to 2 mA | at most 30 mV | 0.07 mV | 0.16 mV (fast) |  | met |
| undershoot, 10 uA to 2 mA in 1 us | at most 150 mV | 125.2 mV | 136.1 mV (fast) | 120.5 mV (fast) | met |
| step recovery to 2 % after the load edge | at most 10 us | 0.66 us | 1.28 us (slow) | 0.32 us (tt) | met |
| output through a 1.5 to 1.8 V line step and back, 2 mA | 1.10 to 1.30 V | 1.137 V | 1.272 V (slow) | 1.269 V (slow) | met |
| supply rejection at 1 kHz, 2 mA | at least 35 dB | 54.7 dB | 51.7 dB (slow) |  | met |
| supply rejection at 100 kHz, 2 mA (stretch) | at least 20 dB | 12.7 dB | 11.9 dB (fast) |  | missed, stretch |
| phase margin at 10 uA and 2 mA | at least 45 deg | 60.9 deg | 52.6 deg (fast 10u) |  | met |
| phase margin at no load (design figure, stretch) | at least 45 deg | 56.7 deg | 45.8 deg (fast) |  | met, stretch |
| output error at 10 uA, 20 mismatch samples a corner | at most 3 % | 1.80 % | 2.42 % (slow sample 18) |  | met |
| start-up settling to 2 %, 0 and 2 mA, -20 and 85 C | at most 20 us | 31.7 us | 45.6 us (slow 0 -20) | 15.5 us (slow 2m -20) | open |
| start-up settling with a 10 uA current load from enable | at most 20 us | 31.4 us | 44.5 us (slow 10u load -20) | 16.0 us (slow 10u load -20) | open |
| bias branch 20 us after enable | at least 50 nA | 173.9 nA | 151.6 nA (slow 2m -20) | 151.6 nA (slow 2m -20) | met |
| settled output after start-up | 1.10 to 1.30 V | 1.216 V | 1.225 V (slow 0 -20) | 1.216 V (slow 0 -20) | met |
| output peak after enable | at most 1.30 V | 1.281 V | 1.284 V (slow 0 -20) | 1.227 V (slow 0 -20) | met |
| output peak after enable with a 10 uA current load | at most 1.30 V | 1.271 V | 1.273 V (fast 10u load -20) | 1.217 V (tt 10u load -20) | met |
| power-up settling with en tied to vin and 10 uA, 10 and 200 us ramps | at most 20 us | 16.7 us | 29.6 us (slow 10u -20) | 10.4 us (slow 10u -20) | open |
| output peak through power-up with en tied to vin and 10 uA | at most 1.30 V | 1.335 V | 1.345 V (fast 10u 85) | 1.242 V (tt 10u 85) | open |
| settling after 3 us low, 0 and 2 mA | at most 20 us | 32.1 us | 35.4 us (slow 2m -20) | 15.9 us (slow 2m -20) | open |
| output peak after 3 us low | at most 1.30 V | 1.280 V | 1.282 V (slow 0 -20) | 1.228 V (slow 0 -20) | met |
| no-load ripple, 110 us, -20, 27 and 85 C | at most 10 mV | 0.00 mV | 0.13 mV (slow -20) |  | met |
| load leg error, 10 uA | at most 25 % | 1.59 % | 10.5 % (slow) |  | met |
| load leg error, 0.5 mA | at most 25 % | 1.59 % | 10.9 % (slow) |  | met |
| load leg error, 1 mA | at most 25 % | 1.60 % | 10.9 % (slow) |  | met |
| load leg error, 1.5 mA | at most 25 % | 1.60 % | 10.9 % (slow) |  | met |
| release overshoot, 2 mA to 10 uA in 1 us | at most 150 mV | 133.6 mV | 142.9 mV (fast) | 127.5 mV (fast) | met |
| release dip after the overshoot | at most 150 mV | 129.5 mV | 143.7 mV (fast) | 104.9 mV (fast) | met |
| output swing 400 to 600 us after a 2 mA to no-load release, -20 and 85 C | at most 10 mV | 0.00 mV | 0.00 mV (every case) | 0.00 mV (every case) | met |
| self-test pass, whole circuit at tt | pass | pass | pass |  | met |
| self-test pass, every corner, 3 mismatch samples each | pass | pass | pass (tt sample 1) |  | met |
| self-test cycles, start to pass flag | at most 200 | 148 | 148 (tt sample 1) |  | met |
| self-test with the bias held off | fail at leg 1 | fail at leg 1 | fail at leg 1 (tt) |  | met |
| model undershoot against the transistors | within 20 % | 4.07 % | 4.68 % (slow) |  | met |
| model's own undershoot | at most 150 mV | 120.1 mV | 131.8 mV (fast) |  | met |
| sequencer testbench failures, around the models | 0 | 0 | 0 |  | met |
| unknown sequencer outputs after reset, Icarus | 0 | 0 | 0 |  | met |
| sequencer setup slack, ss_100C_1v40, 5 % derate | at least 0 ns | 496.2 ns | 496.2 ns |  | met |
| sequencer hold slack, ff_n40C_1v95, 5 % derate | at least 0 ns | 0.170 ns | 0.170 ns |  | met |
| sequencer routing violations | 0 | 0 | 0 |  | met |

The model's parameters at each corner are in the datasheet. The same run plants three faults, each caught: the bias without its start-up branch (`startup_bias`), the output capacitor at half its array (`model_agreement`) and the sequencer keeping the last failing leg in its status (`logic_bench`). `signoff run signoff/ldo_core.toml` plants the fourth, in the layout (see below).

The crossings of process, supply, temperature and passives beyond the three corners are recorded in `doc/crossings.rst`, and 100 mismatch samples of the output error at each corner in `doc/mismatch.rst`. Both are schematic runs made by `make crossings` and `make mismatch` on the first core, and they have not been rerun on the second or third core. The datasheet's curves (`make plots`) also still show the first core. `doc/selftest_record.rst` holds the self-test at every start phase, leg fault and comparator delay, run on the real-number models by `make selftest-record`.

## Layout

`ldo_core` is drawn by `layout/ldo_core.tcl` from the kit's Magic device generators, and `make layout` writes it to `build/layout/ldo_core.gds`. It measures 308 by 138 um (40,634 um2 in `signoff run signoff/ldo_core.toml`), and its nine MIM capacitors hold 17,482 um2 of it. A device with nf fingers in the netlist is drawn as one generator strip of nf fingers, and every device size is kept in one list for each group at the top of the script. The OTA pair is drawn in ABBA order and its loads alternate, each with tied dummies at both ends. MC, the starvation sink's replica and the preset replica form one array of 38 fingers with dummies, with MC's fingers in the middle and the starvation replica's beside them, and MP is two strips of 100 fingers with every gate contacted at both ends. All capacitors are cap_mim_m3_1 units, Cc over the fold node's devices and the Miller and rise capacitors above the pass device.

The floorplan in the script lists the rows from the bottom, each as segments with their own body nets, so that the n and p devices of one node can share a row. Nets run on straight metal2 tracks in each row and on metal3 spines at the right edge, where the ports are labelled on metal3. Rows end flush right with the fast nodes (fold, pg, pass and rise) at their right ends and on the innermost spines. The cascode, the rise pull-up with its mirror and keeper, the starvation sink and the pass gate source stand beside MP's gate feed and the rgate strap, so pg stays within one row. The pull-up's mirror gate (lift) and the starvation level (shortfall) have no spine: each joins its two tracks in a gap between two segments of that row, because in a schematic run with the first redraw's extracted wiring added, taking away lift's 72 fF alone cut the tt release dip from 167 to 97 mV. The start-up latch's two nodes never run side by side: vout or clear, or a free level, stands between their tracks, and armed's spine stands beside the supply, because their 74 fF of coupling slowed every flip of the latch. The latch's set capacitor xc_set stands in the lower line past Cc, so that the spines keep their places.

`signoff run signoff/ldo_core.toml` checks the layout with the kit's KLayout deck and Magic's full rules (zero errors), matches it against `circuits/ldo_core.spice` with Magic and Netgen, extracts it (capacitance only) and holds its quiescent current to the specification at tt. It also plants one layout fault (an array dummy tied to an inner column's net), which LVS must catch. `doc/ldo_core_layout.png` is a picture of the layout, made by `layout/plot.py` from the built GDS.

## Ports

| pin | direction | description |
|---|---|---|
| vin | supply | storage rail, 1.5 to 1.95 V |
| vss | supply | ground |
| vout | output | regulated 1.2 V, up to 2 mA |
| vref | input | 0.6 V reference from the chip, through about 10 kOhm |
| en | input | enable, vin level |
| test_on | input | self-test mode, from the sequencer, vin level |
| leg0 to leg3 | input | load legs of 10 uA, 0.5 mA, 1 mA and 1.5 mA, from the sequencer |
| under | output | high while vout is below 1.10 V in test, and high whenever the window is unbiased |
| over | output | high while vout is above 1.30 V in test, and high whenever the window is unbiased |
| atb | analog | vout on the analog test bus while test_on is high |

The sequencer (`rtl/selftest.sv`) runs from vin on a 1 MHz clock.

| pin | direction | description |
|---|---|---|
| clk, rst_n | input | clock, and asynchronous reset that clears every output |
| start | input | a rising edge starts a run, and is ignored during a run |
| under, over | input | window outputs, each through a two-flop synchroniser |
| test_on, leg[3:0] | output | drive the pins of the same names |
| busy, done | output | run in progress, run finished |
| pass | output | every leg was inside the window |
| status[3:0] | output | 0 on a pass or before a run; on a fail, bits 2:0 give the first failing leg (1 to 4) and bit 3 is set when that failure was over 1.30 V |

A run waits 16 cycles after test_on rises, then holds each leg for 32 cycles and samples the window in the last one. It ends 148 cycles after the start pin rises.

## Use

You need the tools below on PATH, the sky130A kit under `$PDK_ROOT` and OpenROAD-flow-scripts under `$FLOW_HOME`. Every target that simulates the extracted core draws it first.

| command | what it does |
|---|---|
| `make test` | installs pytest into `build/venv` on its first run, builds the sequencer's testbench and runs the unit tests |
| `make selftest` | draws the core, builds the sequencer and runs the whole circuit's self-test on the extracted core at the typical corner |
| `make layout` | draws the core into `build/layout/ldo_core.gds` |
| `make check` | builds everything from source, runs the unit tests, then `signoff run` on `signoff/livfold.toml` (every row at every corner, on the extracted core) and on `signoff/ldo_core.toml` (DRC, LVS and extraction of the core) |
| `make model` | draws the core, takes the model's five parameters on the extracted core at tt, runs the model and the transistors through the load step and compares them |
| `make logic` | runs the sequencer's testbench around the real-number models, and its reset test in Icarus |
| `make flow` | takes the sequencer through the stock OpenROAD flow on sky130hd and times it at the slow and fast corners |
| `make crossings` | runs the shortest bench of each block at the crossings of `sweeps/crossings.toml` and writes `doc/crossings.rst` (outside CI) |
| `make mismatch` | runs `dc` with 100 mismatch samples at each corner and writes `doc/mismatch.rst` (outside CI) |
| `make selftest-record` | runs the self-test on the real-number models at every start phase, fault and comparator delay, and writes `doc/selftest_record.rst` (outside CI) |
| `make plots` | reruns the benches behind the datasheet's curves and draws them into `doc/` (outside CI) |

`make check` is the test command, and CI (`.ci/run`) runs exactly it, then prints `signoff/pending`. On a clean clone with 8 cores and an empty HOME it took 35 minutes for commit 5f0177f, which ran alone. The `spec` stage took 1695 s of it, with the `release_noload` bench's six 800 us extracted runs.

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. |
| ngspice 45 with d_cosim and Icarus's ivlng plug-in | every bench, with the sequencer in the loop |
| Icarus Verilog 13 | the sequencer for d_cosim, its testbenches and reset test, and the real-number model |
| OpenROAD-flow-scripts (`$FLOW_HOME`), OpenROAD and Yosys | the sequencer's flow on sky130hd and its timing |
| sky130A kit | device models, Magic's device generators, the KLayout DRC deck and the sky130_fd_sc_hd cells that drive the control pins in the benches |
| Magic 8.3, Netgen 1.5, KLayout 0.30 | the core's layout, its DRC, LVS and extraction, and the layout picture |
| Python 3 with venv, and pytest from PyPI in `build/venv` | unit tests, the settling and recovery measurement, the model's parameter extraction and the flow's report reader |
| matplotlib, installed into `build/venv` by `make plots` | the datasheet's curves |
| GNU make | the build |

## Layout of the project

| folder | contents |
|---|---|
| `circuits/` | one subcircuit a file, with the reason for each size beside the device. `livfold.spice` and `window.spice` are the parents |
| `benches/` | one ngspice deck for each bench, and `settle.py` |
| `rtl/`, `tb/` | the sequencer, its d_cosim wrapper, its testbenches around the models, its reset test and its record bench |
| `model/` | the real-number models of the regulator, the load legs and the window, the model's step testbench, and `characterise.py` with its decks, which takes the model's parameters |
| `flow/` | the sequencer's flow configuration, constraints and script, and the reader of its reports |
| `layout/` | the core's layout script and the script that draws its picture |
| `signoff/` | `livfold.toml` and `ldo_core.toml`, the locked `livfold.limits.toml` and `ldo_core.limits.toml`, and the list of open items `pending` |
| `sweeps/` | the crossings configuration and the scripts that write the crossings, mismatch and self-test records |
| `tests/` | unit tests, `cases/`, `fixtures/` and planted faults in `faults/` |
| `doc/` | the datasheet with its curves and generated tables, the design review table, design failures, the crossings, mismatch and self-test records, and the layout picture |

## Status

The whole specification is built. The circuit runs on transistors with the core drawn and extracted, its self-test passes at every corner, and the sequencer passes its testbench, its reset test and its flow. The third core meets the step recovery, the release overshoot and dip, the output accuracy and the start-up peak on the extracted core, which the second core missed, and it settles after a release to no load, where its first build cycled. Still missed on the extracted core are the settling after enable, re-enable and power-up at -20 C, and the peak after a fast power-up with en tied to vin at 85 C. Each is listed in `signoff/pending` with its best figure, `doc/failures.rst` records every attempt, and CI prints the list. The crossings, the mismatch record and the datasheet's curves have not been rerun on the second or third core, and the findings of the third core's review in `doc/design_review.rst` are not fixed yet.

The flow's own `make lvs` is not run, because the kit's deck cannot read a resistor of the cells' CDL, so the sequencer's layout is checked for routing and timing only.
