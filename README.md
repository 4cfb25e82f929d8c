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

Every figure below comes from the schematic (no layout is drawn yet), simulated by `signoff run signoff/livfold.toml` at the three locked corners: tt (1.8 V, 27 C), slow (ss, 1.5 V, -20 C, high resistance and capacitance) and fast (ff, 1.95 V, 85 C, low resistance and capacitance). The typical column is the tt run, and the worst column gives the worst value over every corner, condition and mismatch sample with its place. Rows marked open are listed in `signoff/pending`.

| row | limit | typical | worst | status |
|---|---|---|---|---|
| quiescent current, no load, test off | at most 10 uA at tt | 5.25 uA | | met |
| quiescent current, slow at 85 C (stretch) | at most 6 uA | | 5.02 uA | met |
| line drop at 2 mA, 1.8 V to 1.5 V input | at most 20 mV | 0.41 mV | 2.23 mV (fast) | met |
| load regulation, 10 uA to 2 mA | at most 30 mV | 0.12 mV | 2.08 mV (fast) | met |
| undershoot, 10 uA to 2 mA in 1 us | at most 150 mV | 147.7 mV | 173.9 mV (slow) | open |
| supply rejection at 1 kHz, 2 mA | at least 35 dB | 50.1 dB | 41.7 dB (fast) | met |
| supply rejection at 100 kHz, 2 mA (stretch) | at least 20 dB | -0.6 dB | -0.6 dB (tt) | missed |
| phase margin at 10 uA and 2 mA | at least 45 deg | 61.9 deg (10 uA) | 61.4 deg (slow, 10 uA) | met |
| phase margin at no load (design figure) | at least 45 deg | 64.3 deg | 63.0 deg (slow) | met |
| output error at 10 uA, 20 mismatch samples a corner | at most 3 % | 1.74 % | 2.40 % (slow) | met |
| start-up settling to 2 %, 0 and 2 mA, -20 and 85 C | at most 20 us | 15.8 us (0 A, 85 C) | 59.7 us (fast, 0 A, -20 C) | open |
| bias branch 20 us after enable | at least 50 nA | 173.9 nA | 151.4 nA (slow, -20 C) | met |
| settled output after start-up | 1.10 to 1.30 V | 1.192 to 1.211 V | 1.186 V (fast, 2 mA, 85 C) | met |
| load leg error, 10 uA | at most 25 % | 2.0 % | 11.1 % (slow) | met |
| load leg error, 0.5 mA | at most 25 % | 2.0 % | 11.0 % (slow) | met |
| load leg error, 1 mA | at most 25 % | 2.1 % | 11.1 % (slow) | met |
| load leg error, 1.5 mA | at most 25 % | 2.1 % | 11.1 % (slow) | met |
| release overshoot, 2 mA to 10 uA in 1 us | at most 150 mV | 144.6 mV | 144.6 mV (tt) | met |
| release dip after the overshoot | at most 150 mV | 50.9 mV | 58.5 mV (slow) | met |
| self-test pass, whole circuit at tt | pass | pass | | met |
| self-test pass, every corner, 3 mismatch samples each | pass | pass | pass in all 9 | met |
| self-test cycles, start to pass flag | at most 200 | 148 | 148 | met |
| self-test with the bias held off | fail at leg 1 | fail at leg 1, status 9 | fail at leg 1 at every corner | met |
| model agreement, sequencer bench, reset test, flow slack and routing | | | | open, not built |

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
