Livfold datasheet
=================

Livfold is a capless low-dropout regulator for the always-on domain of a sensor-node chip in SKY130. It turns a storage rail of 1.5 to 1.95 V into 1.2 V at up to 2 mA, on about 6.6 uA of quiescent current at the typical corner, from -20 to 85 C. The 100 pF output capacitor is on chip, so you need no external part.

The output stage is a folded, cascoded flipped voltage follower. A five-transistor OTA compares your 0.6 V reference with vout/2 and sets the gate of the control transistor MC, whose drain current is folded onto the gate of the pass device MP. The compensation capacitor runs from vout to the fold node, so a dip of vout pulls the pass gate down through the cascode at once, with no dead zone, and a sense of vout's rate of rise drives a pull-up on the pass gate, so the stage answers a load step faster than its small-signal loop alone. While MC is starved after a step, a sink that compares a replica of MC with a slow copy of its own current pulls the pass gate back and holds the pull-up off, so the output recovers within a few microseconds. That sink is limited in proportion to the pass current, so near no load it cannot drive the output into a limit cycle after a release or a line step. A beta multiplier with its own start-up branch biases every block.

A built-in self-test lets a production tester check the regulator through one pin. The sequencer turns on four NMOS load legs in turn and reads a window of two comparators at 1.10 and 1.30 V, then reports a pass flag and a status code.

Block diagram
-------------

::

   vin ──┬──────────────────────────────────────────────┬──────────────┐
         │                                              │              │
      ┌──┴───┐ ib  ┌───────────────────────────────┐    │        ┌─────┴─────┐
    en┤ bias ├────►│ ldo_core                      │    │  atb ◄─┤ test_mux  │
      └──┬───┘     │  OTA ─► vctrl ─► MC           │    │        └─────┬─────┘
         │ib_test  │  fold cascode ─► pass gate ───┼─► MP ─► vout ─────┤
         │         │  Cc on fold, rise pull-up     │          │        │
         │         └───▲─────────▲─────────────────┘   divider┤  cout ─┤ load_legs ◄─ leg[3:0]
         │          vref        vfb ◄──────────────────────────┘        │
         │                                                              │
         └──► window (test string and two comparators) ◄────────────────┘
                 │ under, over                       ▲ test_on
                 ▼                                   │
              selftest sequencer ────────────────────┘ ◄── clk, rst_n, start
                 pass, done, busy, status[3:0]

Ports
-----

.. list-table:: Regulator ``livfold``
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vin
     - supply
     - storage rail, 1.5 to 1.95 V
   * - vss
     - supply
     - ground
   * - vout
     - output
     - regulated 1.2 V, 0 to 2 mA
   * - vref
     - input
     - 0.6 V reference, through about 10 kOhm
   * - en
     - input
     - enable, vin level, buffered inside the IP
   * - test_on
     - input
     - self-test mode, vin level, from the sequencer
   * - leg0 to leg3
     - input
     - load legs of 10 uA, 0.5 mA, 1 mA and 1.5 mA, vin level, from the sequencer
   * - under
     - output
     - high while vout is below 1.10 V in test, and whenever the window is unbiased
   * - over
     - output
     - high while vout is above 1.30 V in test, and whenever the window is unbiased
   * - atb
     - analog
     - vout on the analog test bus while test_on is high

.. list-table:: Sequencer ``selftest``
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - clk
     - input
     - 1 MHz clock
   * - rst_n
     - input
     - asynchronous reset, active low, clears every output
   * - start
     - input
     - a rising edge starts a run, and is ignored during a run
   * - under, over
     - input
     - window outputs, each through a two-flip-flop synchroniser
   * - test_on, leg[3:0]
     - output
     - drive the regulator pins of the same names
   * - busy, done
     - output
     - run in progress, run finished
   * - pass
     - output
     - every leg was inside the window
   * - status[3:0]
     - output
     - 0 on a pass or before a run, otherwise the failure code below

Every logic level is a vin level. The sequencer runs from vin, so no level shifter is needed.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Min
     - Typ
     - Max
     - Unit
   * - Input voltage vin
     - 1.5
     - 1.8
     - 1.95
     - V
   * - Load current
     - 0
     -
     - 2
     - mA
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - Reference vref
     -
     - 0.6
     -
     - V
   * - Self-test clock
     -
     - 1
     -
     - MHz

The regulator needs no external capacitor. Do not add a large capacitor on vout without rechecking the phase margin, because the loop is compensated for the on-chip 100 pF.

Enabling the regulator
----------------------

Raise en to vin, or tie en to vin. A start-up latch is set while en is low, and at power-on a capacitor from its node to vin sets it as the supply ramps, backed by a power-on set while the bias runs and vout is below about 0.5 V, so both connections start the same way. The beta multiplier leaves its zero state, a start-up sink and a preset of vctrl bring vout toward its set point, and the latch clears when vout first reaches it. At 85 C the output settles within 2 % in 14 to 28 us, and at -20 C in 19 to 46 us, the slowest at the slow corner (extracted core, in the run that the electrical table names; see Known limits). When en rises with the supply already settled, the output stays below 1.30 V after enable at every corner. Start a self-test no sooner than 60 us after enable. With en low, the bias is off, the pass gate is pulled to vin and vout is not driven.

Running the self-test
---------------------

Hold the regulator enabled with no load of your own, release rst_n, and give the sequencer a rising edge on start. The sequencer raises test_on, which biases the window and the test string, waits 16 cycles, then turns on each leg for 32 cycles and samples the window in the last cycle of each. After the fourth leg it drops the legs and test_on, raises done and sets pass if every sample was inside the window. A run takes 148 cycles from the start pin to the pass flag, within the 200 cycles allowed. A comparator without bias reads high, so a dead bias, a dead regulator or a window that never wakes fails at the first leg.

.. list-table:: Status codes
   :header-rows: 1

   * - status
     - Meaning
   * - 0
     - pass, or no run yet
   * - 1
     - the 10 uA leg was the first outside the window, vout below 1.10 V
   * - 2
     - the 0.5 mA leg, below 1.10 V
   * - 3
     - the 1 mA leg, below 1.10 V
   * - 4
     - the 1.5 mA leg, below 1.10 V
   * - 9 to 12
     - as 1 to 4, but vout was above 1.30 V (bit 3 set)

When two legs fail, the status names the first. ``doc/selftest_record.rst`` records the sequencer against the real-number models at ten start phases, both ends of the comparator delay and every leg failing low and high, with the run length and status of each case.

Electrical characteristics
--------------------------

Each figure below is the minimum, the value at the typical corner and the maximum over the three sign-off corners (tt: 1.8 V, 27 C; slow: ss, 1.5 V, -20 C, high resistance and capacitance; fast: ff, 1.95 V, 85 C, low resistance and capacitance), over the temperatures and loads named in the condition, and over the mismatch samples where a row has them. The last column names where the minimum and the maximum were found. Source "extracted" means that ``ldo_core`` was simulated from its extracted layout (capacitance only) and the other blocks from their schematics with estimated wire loads. The model rows come from the real-number model with its parameters taken at that corner. The sequencer's rows run once and are listed under tt, where the testbenches need no analog corner and the flow times its own slow and fast libraries. Every value was made by the run that the table names, and none was typed in.

.. include:: electrical.rst

The specification's limits are: quiescent current at most 10 uA at tt, line drop at most 20 mV, load regulation at most 30 mV, undershoot at most 150 mV, rejection at 1 kHz at least 35 dB, phase margin at least 45 degrees, output error within 3 %, start-up settling within 20 us, each load leg within 25 %, and the model's undershoot within 20 % of the transistors'. The stretch goals are 20 dB of rejection at 100 kHz and at most 6 uA of quiescent current at the slow corner and 85 C. The project adds a release overshoot and dip of at most 150 mV, a step recovery within 10 us, an output between 1.10 and 1.30 V through a line step, a start-up peak of at most 1.30 V, start-up with a 10 uA current load present at enable, power-up with en tied to vin and re-enable after 3 us low (each settled within 20 us and below 1.30 V), a no-load ripple of at most 10 mV and a model undershoot of at most 150 mV. ``signoff/pending`` lists every row that is not met, with its best figure.

Typical curves
--------------

Each plot is generated by ``doc/plots.py`` (``make plots``) from bench runs on the extracted core and says so in its footer. The plots below were drawn from the first core and have not been redrawn for the second or third core yet, so use the electrical table for their figures.

.. image:: plot_load_step.png
   :alt: vout during the 10 uA to 2 mA step and the 2 mA to 10 uA release

.. image:: plot_startup.png
   :alt: vout after en rises at -20 and 85 C, with no load and with 2 mA

.. image:: plot_loop.png
   :alt: loop gain and phase at 10 uA and 2 mA

.. image:: plot_psr.png
   :alt: supply rejection against frequency at 2 mA

.. image:: plot_selftest.png
   :alt: a self-test run on the transistors

Real-number model
-----------------

``model/livfold_model.sv`` is a SystemVerilog model of the regulator for your chip-level simulations. It integrates the charge balance on Cout, ``Cout dvout/dt = ipass - iload - ifloor``, where ifloor is the divider and floor sink (2 uA at 1.2 V). The pass current answers the output's change through the loop's transconductance, ``2 pi BW Cout``, which scales with the pass current as gm(MP) does, and the OTA integrates the remaining error at a 30 kHz crossover. While vout falls, Cc drags the fold node with it and the cascode discharges the pass gate, with no dead zone. This adds to the loop's answer a rise of the pass current by a share of itself per second, the gate slew times the dip over 50 mV. Every change of the pass current is bounded by the gate slew, or by the Cc path's rate once the dip passes 50 mV. The pass current never exceeds ``(vin - vout) / Rdrop``, the set point moves with vin through the supply rejection, and the input current is the pass current plus the quiescent current.

Its five parameters are taken at each corner from block benches on the extracted core by ``model/characterise.py`` (the ``model`` bench):

.. list-table::
   :header-rows: 1

   * - Parameter
     - Bench
   * - ``IQ_A``, quiescent current
     - the ``iq`` bench, no load, averaged from 110 to 160 us
   * - ``RDROP_OHM``, dropout resistance
     - operating point with vin at 1.2 V and 2 mA, (vin - vout) over the input current
   * - ``BANDWIDTH_HZ``, loop bandwidth
     - 3 dB frequency of the pass current against an ac load current at 2 mA
   * - ``SLEW_PER_S``, pass-gate slew
     - a 10 uA to 1 mA ramp at 2 mA/us, the pass current's relative rate of rise when vout has dipped 50 mV
   * - ``REJECTION_DB``, supply rejection
     - vout over an ac input ripple at 1 kHz and 2 mA

The same bench then runs the model and the transistors through the 10 uA to 2 mA step with a 1 us edge and compares their undershoot. The table below comes from the run named in it.

.. include:: model_parameters.rst

The gate slew is taken on a ramp of the same slope as the step, because the rate of the Cc path depends on how far vout has fallen when the pass current catches the load. The model's agreement therefore covers steps of about 2 mA/us. For faster or slower edges, rerun the parameter bench on a ramp of your own slope. Cout is a constant of the model (``COUT_F``, 100 pF and the vout wiring). If you change the output capacitor, change it too. With the capacitor array cut to half (the planted fault ``tests/faults/cout_half_array.patch``), the second core's undershoot hardly moves, because the Cc path answers the dip in volts, while the model with its fixed 100 pF reads about 30 % low on the schematic at every corner, which ``model_agreement`` catches. Only the undershoot is compared with the transistors. The model has no path for a rising output beyond its loop's own answer, so do not use it to judge a release.

Layout
------

Only the regulator core ``ldo_core`` is drawn. It measures 308 by 138 um (40,634 um2 in ``signoff run signoff/ldo_core.toml``), with its ports labelled on metal3 at the right edge. The output capacitor (about 50,000 um2 of cap_mim_m3_1), the divider, the bias and the self-test blocks are schematic, and their area is not included. The sequencer goes through the stock OpenROAD flow on sky130hd (``flow/run.sh``), which placed it on a die of about 72 by 72 um in the runs made while the flow was built.

.. image:: ldo_core_layout.png
   :alt: layout of ldo_core

Known limits
------------

These rows are not met on the extracted third core. The figures come from ``signoff run signoff/livfold.toml`` on the drawn core in the CI run that the electrical table names, and each row is listed in ``signoff/pending`` with its best figure. ``doc/failures.rst`` records the attempts.

- At -20 C the output settles 19 to 46 us after enable, against 20 us, the slowest at the slow corner. At 85 C it settles in 14 to 28 us. The schematic settles in 15 to 16 us at the slow corner and -20 C, so most of the difference is the drawn wiring on the core's bias mirror gate.
- After a re-enable that follows 3 us low, the output settles in up to 36 us at -20 C and 26 us at 85 C. Re-enables after longer times low, from a partly discharged output, settle more slowly (failing).
- After a 10 us supply ramp with en tied to vin and a 10 uA resistive load, the output settles in up to 30 us at -20 C (the slow corner; 10 to 17 us at tt and fast) and within 9 us at 85 C, and peaks at up to 1.345 V at 85 C (fast and tt corners), above the window's 1.30 V threshold. Ramps of 200 us with that load stay below 1.29 V. With no load a 10 us ramp behaves alike (hand runs of the power-up deck without its load on the extracted core of 5f0177f, the only ramp run without load): at -20 C it settles in 11.2, 17.8 and 31.8 us (fast, tt, slow) with peaks within 1.285 V, and at 85 C it peaks at 1.352, 1.343 and 1.269 V. Faster ramps give the bias less time and were not run.
- The supply rejection at 100 kHz is 12 to 19 dB, against the stretch goal of 20 dB, and the quiescent current at the slow corner and 85 C is 6.3 uA against the stretch goal of 6 uA.

The sequencer's routed layout is timed at the slow and fast corners with a 5 % derate, and its flow's own ``make lvs`` is not run, because the kit's deck cannot read a resistor of the cells' CDL. The sequencer's layout is therefore checked for routing and timing only.
