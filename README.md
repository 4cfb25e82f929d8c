# Livfold

Livfold is a capless low-dropout regulator IP in SKY130 for the always-on domain of a sensor-node chip. It turns a slowly discharging storage rail of 1.5 to 1.95 V into 1.2 V at up to 2 mA, on about 5 uA of quiescent current, from -20 to 85 C, with a 100 pF output capacitor on chip.

The output stage is a folded, cascoded flipped voltage follower. The control transistor MC sits between vout and the OTA's output vctrl, and its drain current is folded by an NMOS cascode onto the gate of the pass device MP. The fold lets the pass gate rise close to vin, so MP can turn off at no load and high input. Two class-AB paths act only on large errors. A dip of vout sinks current from the fold node and the pass gate, and a rise of vout pulls the pass gate up. A five-transistor OTA with a pfet_01v8_lvt pair compares the 0.6 V bench reference with vout/2 from a res_xhigh_po divider. A beta multiplier with its own start-up branch biases everything.

A production tester raises `start` to run the built-in self-test. The sequencer turns on four NMOS load legs (10 uA, 0.5 mA, 1 mA and 1.5 mA) one at a time and checks vout with a window of two comparators at 1.10 V and 1.30 V. It then reports a pass flag and a status code.

```
 vin ──┬───────────────┬──────────────────────────┬─────────────┐
       │               │                          │             │
   en ─┤ bias ├── ib ─►│ ldo_core                 │        test_mux ──► atb
       │      │        │  OTA ─► vctrl ─► MC      │             │
       │      │  vref ►│  fold cascode ─► pass gate ─► MP ─► vout ──┬── divider ─► vfb
       │      │  vfb  ►│  dip sink, rise pull-up  │                 ├── cout
       │      │        └──────────────────────────┘                 ├── load_legs ◄── leg[3:0]
       │      └── ib_test ─► window (test_string, 2 comparators) ◄──┘
       │                        │ under, over          ▲ test_on
       │                        ▼                      │
       └────────────── selftest sequencer (SystemVerilog) ◄── clk, rst_n, start
                                  pass, done, busy, status[3:0]
```

## Results

RESULTS_TABLE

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

You need the tools below on PATH and the sky130A kit under `$PDK_ROOT`.

| command | what it does |
|---|---|
| `make selftest` | builds the sequencer and runs the whole circuit's self-test at the typical corner |
| `make check` | builds everything from source, runs the unit tests, then `signoff run signoff/livfold.toml` at every corner |

`make check` is the test command, and CI (`.ci/run`) runs exactly it, then prints `signoff/pending`.

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. |
| ngspice 45 with d_cosim and Icarus's ivlng plug-in | every bench, with the sequencer in the loop |
| Icarus Verilog 13 | the sequencer for d_cosim and its testbench |
| sky130A kit | device models and the sky130_fd_sc_hd cells that drive the control pins in the benches |
| Python 3 with pytest | unit tests and the start-up settling measurement |
| GNU make | the build |

## Layout of the project

| folder | contents |
|---|---|
| `circuits/` | one subcircuit a file, with the reason for each size beside the device. `livfold.spice` and `window.spice` are the parents |
| `benches/` | one ngspice deck for each bench, and `settle.py` |
| `rtl/`, `tb/` | the sequencer, its d_cosim wrapper and its testbench |
| `signoff/` | `livfold.toml`, the locked `livfold.limits.toml` and the list of open items `pending` |
| `tests/` | unit tests, `cases/`, `fixtures/` and planted faults in `faults/` |
| `doc/` | design review table and design failures |

## Status

Every row of the specification is simulated on the schematic. The layout of the core, the real-number model, the sequencer's logic bench, reset test and flow are not built yet. Each row that is not met and each part that is not built is listed in `signoff/pending` with its reason, and CI prints that list.
