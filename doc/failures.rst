Design failures
===============

Each failure met while the first circuit was built, with its cause and the change that fixed it. The runs were schematic simulations with ``signoff sim`` or plain ngspice decks, at the corner named.

Regulator core and bias
-----------------------

Class-AB paths feeding each other
   At no load the rise pull-up lifted the pass gate, Cc coupled vout up with it, and that turned the pull-up on harder. Cc went from 20 to 10 pF, the pull-up's gain from 40 to 8, and both detectors now compare replica currents.

Adaptive MC current
   A share of MC's current that rose with the load raised its Vsg by about 90 mV at 2 mA. The output target then moved with the load, which left a slow 90 mV tail after a step and a 318 mV dip after a release. The adaptation was removed, and MC rests at 0.1 uA at every load.

Boost capped by the cascode
   The sink boost through the fold cascode stopped near 14 uA, and vcas drooped by 95 mV. The cascode is wider, vcas has a decoupling capacitor, and a second boost device pulls the pass gate directly.

Boost driver on vout
   The first boost driver was supplied from vout, so it was dead during start-up. The dip detector now works in current mode from vin.

Start-up boost ending early
   The OTA's tail boost compared an absolute current and stopped 60 to 70 mV short of balance, with the input pair in moderate inversion. It now compares the reference-side current with a fixed share of the whole tail, and the pair is wider.

Bias following vin
   The bias start-up pull-up leaked at 1.95 V, so the bias current followed vin and the 1 kHz rejection fell to 29 dB at the fast corner. The pull-up is now a stack of three devices, against a pull-down four times stronger.

False operating point in the bias resistor
   The res_xhigh_po set resistor of the beta multiplier found a false operating point (38 MV on its node) in ``.op`` at 1.5 V and tt. It is now res_high_po.

Slow mirror gates at enable
   At the slow corner 0.075 uA took about 5 us to discharge some 1.5 pF of mirror gates after enable. A 1 pF capacitor from enb kicks the ib node down, and a diode clamps it.

Pull-up gate without current
   The pull-up's gate diode carried nothing at rest, so the pull-up did not follow vin. A 0.1 uA keeper now holds the diode on, which also makes the pull-up the fold source.

Narrow keeper
   A narrow keeper device gave half its planned current, so MC ran at 0.145 uA and the undershoot rose from 148 to 163 mV at tt. The keeper and its diode are now unit-width devices.

Ideal source in the bias
   A 0 V source inside ``bias`` served only to read the branch current for ``startup.bias_na``. Blocks hold kit devices only, so it was removed, and the start-up bench reads the drain current of the branch's diode device instead.

Model bin of long narrow pfets
   The pfet_01v8 bin of w=0.42 l=20 has a negative Pclm at the ss corner, and ngspice stops on it unless model checks are off, as they are under signoff. The comparator avoids that bin, and the start-up stack of ``bias`` is now eight w=0.42 l=8 devices in series.

Enable below vin
   With vin at 1.8 V and en at 1.5 V at the fast corner, the pfet disable switch on ``ib`` (Vsg 0.3 V) overpowered the 0.1 uA bias and shut the regulator off under load. Both ``ldo_core`` and ``bias`` now buffer en with a long inverter whose threshold sits near vin/2, followed by a second inverter, so every switch sees a full swing.

Divider at a false operating point
   ``dc`` with 100 mismatch samples at the slow corner ended at 1.49 V in samples 28 and 100 and at 0.83 V in sample 76, with vfb near plus or minus 960 V from the first operating point on. The voltage coefficient of res_xhigh_po makes each segment's body resistance negative near 280 V, and mismatch moved the solver into that root. A ``.nodeset`` of the string at its regulated voltages brought those samples back (0.93 %, 1.08 % and 0.88 %), but a candidate core later fell into the same root at the slow corner with no mismatch at all, with the ``.nodeset`` at the regulated voltages and also at 0 V. Each node of the string now has a small native junction to vss, which holds it below the junction's breakdown, where every segment stays positive. ``doc/mismatch.rst`` holds the 100-sample record.

Divider clamps under a current load
   With an ideal 10 uA load on vout from time 0, vout rests near -0.39 V until the core starts, and the string's nodes sit between -0.05 and -0.39 V. The kit's diode models step their sidewall charge at half of php in forward bias, which is 0.1 V for pw2nd_05v5. Node bot2 sat at exactly -0.1 V while ngspice's time step collapsed to 5 ps (19,071 of 20,000 points between 9 and 10 us at the slow corner and -20 C), and at tt the run stopped with "timestep too small" at bot2. The clamps are now pw2nd_05v5_nvt junctions, whose step sits at 0.5 V. The divider alone, started at 960 V on every node, still returns to vfb = 0.600 V. The case is the ``startup`` bench with ``current_load = 10u``.

Loop probe on the extracted core
   The loop bench opened the pass-gate strap with ``alter`` on the instance ``rgate``, which the extracted core renumbers, so every loop run failed on the drawn core. The bench now opens it with ``altermod`` on the res_generic_m1 model, of which the strap is the only instance.

Self-test cells
---------------

Comparator offset
   A pair of two w=2 l=1 lvt devices a side gave about 8 mV of input offset (one sigma), which spread the thresholds from 1.081 to 1.133 V and from 1.255 to 1.332 V over six mismatch seeds at tt. The pair dominated, so it became four w=4 l=2 devices a side with w=2 l=4 loads, for about 3.5 mV.

Pull-up model bin
   A w=0.42 l=20 pfet pull-up stopped ngspice at the slow corner, because that bin has a negative Pclm. It was replaced by four w=0.42 l=8 devices in series.

Mux leakage
   A minimum-length pfet in ``test_mux`` leaked 23 nA at the fast corner with atb at vin. Both devices of the gate are now 0.5 um long, for about 10 pA.

Leg centring
   Legs sized for their nominal current at tt read 19.6 % high with low resistance at -20 C and 16 % low with high resistance at 85 C. They are now sized 2.4 % low at tt, which balances the two crossings to about 17 % and leaves room for the output's own 3 %.

Measures run twice
   In batch mode, ``.meas ... param=`` lines in the netlist ran a second time and printed "failed", which voids a sign-off run. The leg errors are now computed with ``let`` in the control block.

Sequencer and self-test decks
-----------------------------

Reserved word
   ``inside`` is a SystemVerilog keyword, so Icarus refused the window signal of that name. It is now ``in_window``.

Status packing
   The failure code was first written as a five-bit concatenation, which would have misplaced the status bits. It is now the over flag above a three-bit leg number.

Unknown check in the testbench
   Icarus 13's ``$isunknown`` returned 1 for a concatenation of known bits, so the reset checks failed falsely. The testbench now reduces the outputs with XOR and compares with ``1'bx``.

Stale done flag
   The testbench saw ``done`` still high from the previous run and counted one-cycle runs. It now waits for ``done`` to clear and rise again.

Redirect in the control block
   A ``>`` inside ``let`` in an ngspice control block is read as an output redirect. Comparisons use ``gt``.

Supply in the control block
   The control block cannot see ``.param vdd``, so the half-supply thresholds failed. The deck passes it with ``.csparam``.

Regulator lost at one mismatch sample
   With an earlier ``ldo_core``, the tt mismatch sample with seed 3 held vout at 1.359 V through the whole self-test run, with ``ib`` at 0.11 V and vctrl at 0.15 V. The self-test reported status 9 (over at the first leg), as it should. The later core passes that sample.

Benches
-------

Release bench at a fixed supply
   The first release bench fed vin from a fixed 1.8 V, so every corner ran at the same input and signoff refused the rows. The bench now takes the corner's supply.

Enable above its buffer's supply
   The line bench lowered vin to 1.5 V while its enable drive stayed at 1.8 V, which put the kit buffer's input 0.3 V above its own supply. The enable drive now follows the input step.

Short output-accuracy window
   A ``dc`` bench shortened to measure from 60 to 75 us, to speed up the 100-sample record, read 11.6 % in two slow-corner samples on the extracted core, because the start-up at ss and -20 C had not ended. The bench measures from 110 to 130 us again, where every sample at every corner is within 2.6 %.

No-load window inside the start-up
   The first ``noload`` bench took its swing from 60 us and read 15.6 mV at the slow corner and -20 C on the extracted core, which was the tail of a 48 us start-up and not a cycle. The window now runs from 110 to 220 us, where the same case reads 1.89 mV.

Settling measured twice
   The start-up bench also computed its settling time with an ngspice measure beside ``settle.py``. A failed measure there would have voided the run, so only ``settle.py`` measures it now.

Real-number model
-----------------

Each model below was run through the 10 uA to 2 mA step with parameters that ``model/characterise.py`` took on the extracted core at the named corner (``signoff sim signoff/livfold.toml model``), and compared with the transistors' undershoot of the same run (216.6 mV at tt, 223.6 mV at slow, 200.4 mV at fast). The last three entries were run on the second core's schematic instead.

Small-signal loop alone
   A pass current that tracks the load with the 3 dB bandwidth of the pass current against an ac load (35.8 MHz at 2 mA), scaled with the pass current, gave 384 mV at tt (77 % high). In the transistor step the pass current rises from about 15 uA by up to 2 % per nanosecond as vout falls, faster than the small-signal loop, because the class-AB sink adds to the fold current once vout leaves its dead zone. The model now adds the sink as a relative rate of rise of the pass current, capped by the gate slew.

Gate slew from a hard step
   The steepest rise of the pass current under a 10 ns load edge was 104 mA/us, set by Cc coupling the fast dip onto the pass gate, which a 1 us edge never does. The model then read 25.6 mV at tt (88 % low). The slew became a relative rate, measured under a slower edge.

Gate slew as the steepest relative rate
   The steepest relative rate of the pass current under a 2 us edge gave 0.7 % at tt but 77.6 % at the slow corner and 66.3 % at the fast corner, where the rate was 6.9 and 25.7 decades/us against about 10 in the 1 us step. At the fast corner the sink's rate jumps to 25 decades/us only beyond 170 mV of dip, after the dip has mostly formed, and at the slow corner the 2 us edge never reached the rate of the 1 us edge. The slew is now the relative rate at the moment vout has dipped 150 mV, under a ramp of the step's own slope (10 uA to 1 mA at 2 mA/us), and the model's sink reaches its full rate at 100 mV of dip, as the transistor runs show.

Model output with nothing to drain it
   The first model drew its quiescent current from vin only, so at no load nothing pulled vout down. After enable it rose to 1.509 V in about 2 us and stayed there, which the logic testbench's power-up check caught. The model now carries the divider and floor sink on vout (2 uA at 1.2 V), and its class-AB paths stay off until vout first reaches its set point.

Shorted leg held by the model
   The logic testbench first shorted a leg through 20 Ohm. With a dropout resistance of about 10 Ohm the model held vout at 1.156 V against it, so no leg failed low. A real short keeps only the switch and contacts, so the testbench now uses 2 Ohm, which pulls vout far below 1.10 V.

Release in the model
   A leg turned off within nanoseconds takes the model's output to vin (1.8 V), because its pull-up lowers the pass current only by a share of itself per second, and only the 2 uA floor brings vout back (within 22 cycles in ``doc/selftest_record.rst``). The transistors peak at 1.40 V in the same event (``doc/plot_selftest.png``), and in a hand run of the model with the tt parameters a 1 us release read 84 mV against 173 mV on the transistors. The model is therefore held only to the undershoot, and the datasheet says so.

Enable above its buffer's supply in the dropout run
   The model's dropout operating point lowered vin to 1.2 V while its enable drive stayed at the corner's supply, which put the kit buffer's input up to 0.75 V above its own supply, as in the line bench before. The enable drive now follows vin there too. At tt the dropout resistance read 9.514 Ohm both ways.

Slew window before the edge
   The slew measurement first averaged vout over the microsecond before the load edge, but the slew deck saves data only from 109 us, 1 us before the 110 us edge, so the window's start fell just outside the data and every corner failed. It now averages over the half microsecond before the edge.

Second core against the first core's slew
   The second core moves Cc to the fold node and has no level dead zone or boost. On the schematic its step bench dips 111.5 mV at tt, 102.6 mV at slow and 123.4 mV at fast (``signoff sim signoff/livfold.toml model --schematic``), so the slew deck never reached the 150 mV dip at which the slew was taken, and the bench failed at every corner. In that deck the pass current's relative rate grows with the dip, by 0.4 to 0.55 e-folds/us per millivolt, until vout turns. Its steepest value is 16.9 to 18.4 decades/us at all three corners, so it does not tell them apart. The slew is now taken at 50 mV of dip (10.54, 11.62 and 9.45 decades/us at tt, slow and fast), which every corner passes well before its lowest point.

First core's equations with the slew at 50 mV
   The first core's model, whose boost waits out a 20 mV dead zone and reaches its full rate at 100 mV, read 205.3, 180.4 and 242.2 mV at tt, slow and fast with the slew taken at 50 mV (84, 76 and 96 % high). These were hand runs of ``model/step_tb.sv`` with the parameters of the schematic runs above. The transistors' pass current starts to rise as soon as vout falls, while the dead zone and the boost's ramp hold the model's back for about 100 mV of dip. The level boost, its dead zone and the gate that held it off until the first settling were removed.

Cc path added to the loop's answer
   A Cc path whose rate grows from zero with the dip, added to the loop's own answer with no bound, read 86.5, 81.8 and 92.5 mV at tt, slow and fast (22, 20 and 25 % low) in the same hand runs. The rate taken at 50 mV already holds the loop's answer to the output's fall, about half of it at tt, so the sum counted that twice. Bounding every change by the gate slew, or by the Cc path's rate beyond 50 mV, gave 103.6, 95.6 and 113.6 mV (7.1, 6.8 and 8.0 % low), the same figures that ``signoff sim signoff/livfold.toml model --schematic`` then gave at each corner. With the output capacitor at half its array, the same command read 29.5, 30.2 and 29.1 % at tt, slow and fast, so ``model_agreement`` catches the planted fault. This is the model as it stands.

Larger of the loop's answer and the Cc path
   Taking the larger of the two instead of their sum, under the same bound, read 5.2, 6.5 and 3.0 % high at tt, slow and fast in ``signoff sim signoff/livfold.toml model --schematic``. With the output capacitor at half its array (the planted fault, schematic, tt), the transistors read 111.2 mV, about what they read with the whole array, and this model read 94.7 mV, only 14.8 % low, so ``model_agreement`` missed the fault. The transistors' undershoot hardly depends on Cout, because the Cc path answers the dip in volts. The bounded sum leans more on the loop's answer at small dips, whose charge the model turns into volts through its own ``COUT_F``, and read 78.4 mV (29.5 % low) in a hand run with the parameters of the same fault run.

Second core
-----------

The first core left every load edge to level boosts behind a 20 mV dead zone, because its only linear drive of the pass gate was MC's 0.1 uA into 10 pF of Miller capacitance. The second core moves Cc from the pass gate to the fold node, so the cascode carries Cc's current onto the gate with no dead zone. Each candidate below was judged on the schematic with ``signoff sim signoff/livfold.toml BENCH --corner C --schematic``, one bench at one corner. Figures are at tt unless a corner is named. The loop margins are given at 10 uA, 2 mA and no load.

Candidate 1, current buffer with a linear rise path
   Cc of 10 pF from vout to the fold node, 2.5 pF of Miller capacitance kept on the pass gate, MC at 0.2 uA and the cascode at 1.2 uA, and a pass gate source that is the mirror of a 0.5 pF rise sense, so that a rise of vout lifts the gate ten times its sensed current. The first core's tail boost and a 5 uA start-up sink on the fold node, switched at its drain, started it. Margins 49.2, 83.4 and 70.3 degrees, undershoot 105.4 mV (slow 95.7 mV), release 103.3 mV (slow 79.1 mV). Two faults ended it. At 2 mA the loop bench's operating point settled at vout = -0.29 V at tt and -0.49 V at the slow corner, with MC off and the pass gate held where the cascode and the pass gate source balance. After start-up vout drifted 38 mV down over 25 us at -20 C, because MC's current is the small difference of the fold sink and a source that passed two mirrors, and the drift crossed the detector so that the start-up sink ran at half strength (27.7 and 30.8 us of settling at -20 C, no load and 2 mA).

Candidate 2, fixed pass gate source and a rise dead zone
   The pass gate source became a plain 1.2 uA mirror from ib, MC rose to 0.2 uA of a 1.4 uA fold sink, and the rise sense got a keeper of 0.3 uA against its 0.2 uA rest, so that only the excess of a fast rise lifts the gate (eight times). The start-up sink was switched at its gate. Margins 64.6, 100.5 and 70.1 degrees, undershoot 112.4 mV, release 124.1 mV. Start-up failed: the OTA's boosted tail wound vctrl up while vout waited for the pass gate, vout overshot to 1.44 V at -20 C, and with the rise pull-up fighting the ramp the settling took 57.6 to 59.9 us. At no load the fold node then charged up to vout through MC, the cascode stayed off for 7 us while Cc recharged, and start-up ended in a relaxation cycle of about 7 us.

Candidate 3, vctrl preset and start-up latch
   A replica of MC holds vctrl at vout less Vsg(MC) while a latch, set at disable and cleared when the detector first sees balance, keeps the start-up sink, the preset and the rise lock-out on. The tail boost was removed, the start-up sink became a copy of the detector's current excess (proportional, fading near balance), and a diode clamp keeps the fold node from charging up to vout. With the OTA tail at 0.3 uA the detector lagged by about 1 us, so the ramp ran past its end and vout peaked at 1.42 V (no load, -20 C). A preset replica at MC's own size left vctrl 50 to 70 mV low, because it also carries vctrl's slewing current, and the outer loop then took 10 us to recover.

Candidate 4, the second core as built
   The OTA tail is 0.6 uA into 16 pF, the detector compares with 1/2.4 of the tail, the start-up sink fades at balance (past the detector's threshold, so the latch always clears), the preset replica is eight times MC, MC runs at 0.4 uA of a 1.6 uA fold sink, and the rise sense is 2 pF. On the schematic (``signoff sim`` of every regulator bench at tt, slow and fast, 20 ``dc`` samples a corner) every locked and project row is met except ``startup_settling`` at the slow corner, -20 C and no load (25.0 us). Margins 58.8 to 59.8 degrees at 10 uA and 54.5 to 55.9 degrees at no load. Undershoot 111.5, 102.6 and 123.5 mV, release 117.2, 113.3 and 128.0 mV (tt, slow, fast). Line step 1.132 to 1.282 V, step recovery 2.4 to 7.8 us, start-up peak at most 1.266 V, output error at most 2.0 %. The quiescent current is 5.94 uA at tt, and 5.79 uA at the slow corner and 85 C.

Faults met on the way to candidate 4
   * With the OTA tail doubled and vctrl at 8 pF, the no-load loop showed complex zeros near 50 kHz, vout rang for 30 us after start-up, and a narrow feature near 1 MHz touched 0 dB, which the loop bench reads as its last crossing (-141 degrees). The vctrl capacitor went back to 16 pF and the fold clamp to a w=1 l=2 device, which keeps the feature below 0 dB.
   * A start-up sink that faded 30 mV below vref, before the detector's threshold, left vout at 1.115 V with the latch still set at 27 C.
   * In the 20-sample ``dc`` run at the slow corner, sample 20 read 7.0 %. MC's 0.2 uA was then the difference of a 1.4 uA fold sink and a 1.2 uA source, and the source's Vsd and mismatch took the whole difference, so MC turned off and vctrl ran to the top of the OTA. Wider, longer rise sense devices alone gave 4.9 %. MC at 0.4 uA of a 1.6 uA fold sink gives at most 1.97 % there.
   * A pull-up at twelve times the rise excess raised the release at the fast corner from 151.5 to 156.0 mV, as it also deepened the dip. A 2 pF rise sense at eight times gives 128.1 mV.
   * With the OTA loads grouped into one instance a side, the loop bench's operating point at the fast corner came out at vout = -0.31 V. The latch sat half way, and the two switches that fed the preset sink's gate from nref_d shorted nref_d to ground, so every sink was off. A ``.nodeset`` of the latch did not move the operating point. Switching the preset sink at its drain cured it but left the sink without headroom at vctrl near 0.1 V, and start-up settling rose to 24 to 43 us at every corner. The preset sink now has its own reference diode, fed only while the latch is set.

Third core
----------

The second core answered a dip through Cc on the fold node, but its recovery stayed class A. With the pass gate still, the fold node's balance gives Cc dVout/dt = I(xnf) - I(xp_pgsrc) - I(xmc), which is at most MC's rest current, about 0.28 uA into 10 pF at the slow corner. Each candidate below was judged on the schematic with ``signoff sim signoff/livfold.toml BENCH --corner C --schematic``, one bench at one corner, against the second core's figures on the same runs (slow step 102.6 mV and 3.13 us, tt release 117.2 and 109.6 mV, slow -20 C start-up 25.0 us, loop 59.5, 99.0 and 54.9 degrees at 10 uA, 2 mA and no load at tt). Loop margins are given in that order.

Larger MC share with a smaller Cc
   * MC at three times its rest (24 fold sink units, floor sink 7 units) with Cc at 7.5 pF: 39.2, 95.4 and 18.8 degrees at tt. At no load the loop crosses near the square root of gm(MC) gm(MP) / (Cout Cpg), which Cc does not move, and Cc only adds lead between gm(MC)/Cc and gm(cas)/Cc, so a smaller Cc closes that window. Dropped.
   * MC at 1.5 times (w=60, 24 fold sink units, an 18-unit pass gate source, 13 floor units) with Cc at 10 pF, a 4 pF rise sense, a 0.4 uA keeper and a four-times pull-up (candidate E): 61.3, 97.9 and 49.1 degrees at tt, step recovery 1.5, 2.0 and 1.3 us (tt, slow, fast), release 110.8 and 98.3 mV at tt, 6.50 uA at tt. With 10 mismatch samples at the slow corner and 2 mA the no-load margin spread from 41.7 to 56.0 degrees. With the drawn second core's wiring capacitance added to the schematic, the slow step recovered in 9.6 us, because vout still climbs at MC's rest current over Cc and vctrl winds up 26 mV. Its rise path was kept and its MC share was not.
   * The same with Cc at 7.5 pF: no-load margin 42.4 degrees at tt, recovery unchanged. A 3.5 pF Miller capacitor gave 8.5 degrees more at 10 uA and 2.3 less at no load. A 0.4 uA keeper with the old 2 pF sense and eight-times pull-up raised the slow release dip to 168.0 mV, because the higher threshold lets vout rise further before the pull-up acts.

Starvation fold sink
   A half-size replica of MC feeds a diode (sense). A pseudo-resistor of 20 to 30 MOhm into 2 pF makes held, a copy of sense with a time constant of 40 to 90 us. The shortfall diode carries 0.45 of the held current less 0.8 of the present one, so it stays off at rest, and its copies add current to the fold sink (xn_starve) and pull the rise sense node down (xn_block). held is discharged while the start-up latch is set.

   * A quarter-size replica with a w=0.42 l=4 filter bias: recovery 1.98 us at the slow corner. The narrow bias device carried 44 nA instead of about 10, which diluted sense. A w=1 l=8 bias and a half-size replica gave 0.55 us.
   * held tracking sense while the latch was set: the 2 pF slowed sense, and the held level depended on the ramp (0.40 against 0.52 V at slow, -20 C), with MC near twice its rest at the clear. Discharging held while the latch is set cured it.
   * At the fast corner the held copy read 0.81 of the present current at rest, close to the 0.75 threshold, because the mirrors at l=0.5 see 1 V of drain difference. l=1 mirrors and the 0.45/0.8 ratios read 0.55 to 0.66 over 10 mismatch samples. The shortfall node sat at 17 to 34 mV in all of them.
   * nfet fingers at l=0.15 and w=2 hit the model's fatal checks (negative Pclm and u0) at ff and tt once ``ng_nomodcheck`` is off. The switches and the starvation copies use 4 um fingers or single narrow devices.
   * The core as built: 60.0, 99.0 and 57.3 degrees at tt and 59.2, 100.3 and 56.9 at the slow corner, no-load margin 52.1 to 65.4 degrees over 10 slow mismatch samples at 2 mA, step recovery 0.30, 0.44 and 0.33 us (tt, slow, fast), release dip 99.5, 101.5 and 79.2 mV, 6.33 uA at tt. With the second core's wiring capacitance added, the slow step still recovered in 0.69 us.

Start-up state and power-on set
   * A stronger enable kick on ib (1.8 and 2.3 pF from enb) left ib near 0.51 V at the slow corner and -20 C, because half of enb's swing falls while the disable switch still holds ib at vin. The same kick driven one stage after en_on overshot at tt and 85 C (ib 0.55 V against its 0.91 V level), vcas reached 1.39 V and vout peaked at 1.301 V. No fixed kick ratio fits every corner (0.71 of vin at slow and -20 C, 0.50 at tt and 85 C), so the original kick stays.
   * Extra mirror units from ib into nref_d and vcas while the latch is set, each with matching diode units, so that both nodes charge several times faster and settle at their own levels: nref_d is up by 6 us and vcas by 7.5 us at the slow corner and -20 C (schematic), against 16 and 11 us. The earlier failure of kicks from en_on, where the sinks came up ahead of the OTA, cannot happen, since the boost is drawn from ib.
   * A da boost of w=1 or w=0.42 cleared the latch 55 to 90 mV low, because the narrow device carried a whole unit at the slow corner. One w=2 unit, with one more unit in the detector and the start-up drive, keeps the threshold.
   * The rise pull-up fired at the clear while vout still rose at about 34 mV/us and pulled vout 30 mV down. The rise lock-out now lasts about 1 us past the clear.
   * The preset sink at 2 uA left vctrl about 20 mV low at the clear, since the replica also carries vctrl's slewing current. 1.4 uA fixed it.
   * With en tied to vin through a kit buffer, the buffer's lag at a low supply set the latch by itself, so the second core passed the power-up bench. The bench now wires en to vin, and the second core then peaked at 1.517 V at tt and sat at 0.79 V at the slow corner 40 us after a 200 us ramp. A weak copy of ib now sets the latch while vout is below about 0.5 V, and the clear waits for vout above an NMOS threshold.
   * The core as built, schematic: start-up 14.8, 15.4 and 16.0 us at the slow corner and -20 C (no load, 2 mA, 10 uA current load), peak at most 1.227 V, re-enable 11.2 and 15.5 us, power-up after 10 us 6.4 us at tt.
   * A start-up sink on ib (a w=0.42 l=8 device held on while the latch is set and nref_d is low), with the drawn core's wiring capacitance added: start-up at the slow corner and -20 C 27.6 us instead of 42.3 us, but the peak rose to 1.465 V at the fast corner and -20 C, because all mirrors ran at about ten times their current until nref_d rose. Dropped.
   * A 1.5 pF enable kick with the same capacitance added: 44.3 us at the slow corner and -20 C instead of 42.3 us. Dropped.

Layout cost
   The extracted wiring capacitance of one net at a time was added to the second core's schematic (values from its extracted netlist, capacitance only). In the tt release the overshoot and dip moved from 117.2 and 109.6 mV to 139.5 and 154.9 mV with the lift node's 44 fF alone, to 123.9 and 127.7 mV with the pass node's, to 121.4 and 123.8 mV with the rise node's, and hardly at all with fold's or vctrl's. With every net's capacitance added the schematic read 145.2 and 181.6 mV, against 145.1 and 181.9 mV on the extracted core. In the slow step the recovery moved from 3.1 to 11.7 and 12.4 us with either of two unrelated groups of nets (vcas, nref_d and ib, or the latch, detector and OTA nodes) and to 13.8 us with every net, because the second core's recovery overshoot sat 28 mV above the final value against a 24 mV band, so a few millivolts more wind-up doubled the time.

   * The redrawn core first kept lift and shortfall on spines at the right edge. Its extracted release read 149.3 and 166.6 mV at tt and 154.9 and 156.0 mV at the fast corner, and the wiring capacitance of the new layout added to the schematic reproduced it (149.3 and 166.6 mV). Without lift's 72 fF the same run read 121.5 and 97.0 mV. lift and shortfall are now joined in a segment gap of their own row, and the rise, pull-up and starvation devices share the pass gate's row, which gave 133.9 and 131.0 mV at tt, 143.2 and 134.8 mV at the fast corner and 127.7 and 104.8 mV at the slow corner on the extracted core.
   * A low-Vt diode between the pull-up and the pass gate, so that the pull-up cannot lift the gate above about vin - 0.4 V, and a starvation copy of twice the width each changed the tt release dip by less than 3 mV. The pass gate source lifts the gate the rest of the way once the cascode is off. Dropped.
   * The wider control array and the extra tracks of the pass gate's row put diffusion more than 15 um from its tap (LU.2, LU.3 in Magic). The preset switch and the replica's diode moved to other rows, and the cascode went from two to four fingers.

Operating point with the latch set
   In the first CI run of the third core, ``loop`` read -76.7 degrees at the slow corner and 10 uA and 21.5 degrees at 2 mA, and ``psr`` took its operating point at 1.170 V at tt. The operating point had found a second solution, with the start-up latch set (armed near 1 V against its 1.5 V supply), the preset and the start-up sink on, and vout held 30 to 40 mV low at the detector's threshold. A transient always leaves that state, since the latch regenerates faster than the loop through vout can follow, and every transient bench settled at 1.208 to 1.216 V. A ``.nodeset`` of the latch, and of the latch with turn, detect, vout and vfb, still landed there at the slow corner and 2 mA and at the fast corner in ``psr``. A wider clear path (w=4) and the da boost or reference boosts switched off did not remove it either. The op-based decks (``loop``, ``psr`` and the model's small-signal deck) now hold armed at 0 V with a source, which carries at most 49 nA of leakage at the fast corner and 85 C and matches the cleared latch.

No-load limit cycle after a release (``release_noload_swing``)
--------------------------------------------------------------

The ``release_noload`` bench releases 2 mA to no load in 1 us at 200 us and reads the output's swing from 600 to 800 us. On the third core as first built it read 290.6 mV at the slow corner moved to 85 C on the schematic and 279.6 mV extracted (``signoff sim ... release_noload --corner slow --at temp=85``), where the output cycled between about 1.04 and 1.33 V. Hand decks held out of CI showed the same cycle after a self-test leg sequence at the slow corner and 85 C (292.8 mV, schematic) and after a 1.5 to 1.95 V line step and back at the slow corner and -20 C (238.0 mV, extracted). Each run below is a schematic ``signoff sim`` run unless it says otherwise, and the mismatch records come from a hand deck that releases 2 mA at 200 us and reads the swing from 400 to 500 us.

Cause
   held was charged through an NMOS pseudo-resistor biased one Vgs above sense. With sense above held the device's gate-source voltage grew with the difference, while with held above sense it carried about 1 nA, so held was a peak detector. MC's current rose in the release, held ratcheted up to about 0.66 V against a 0.40 V rest, and the shortfall was then positive at MC's rest current. The sink pulled the pass gate down whenever MC's current sagged, vout overshot, the pass gate went to vin, vout fell again at about 35 mV/us at no load, and the cycle repeated.

   1. held made by a transconductor (a PMOS pair with a mirror load, two l=8 tail devices in series, into the same 2 pF), which moves alike in both directions: 0 mV at the slow corner and 85 C, and held settled within 0.1 mV of sense. In 12 mismatch samples at the slow corner, 2 cycled at -20 C (up to 388 mV) and 6 at 85 C (up to 483 mV). The core with the pseudo-resistor cycled in samples of the same seed too (2 of the 9 that finished at -20 C, 417 and 403 mV). With the starvation sink disconnected the cycling sample settled, with the rise pull-up disconnected it still cycled: the sink itself forms the cycle. After each overshoot the pass gate sits at vin, 0.3 V above its no-load rest, the class-A fold current of at most 0.4 uA brings it back too slowly, and the sink, which acts only once vout is 40 to 80 mV low, then throws the gate 0.15 V below its rest.
   2. The sink at a quarter of its width (w=2): no cycle in 24 samples, but the extracted step at the slow corner recovered in 14.8 us. The two-device tail slewed held at only 2.5 mV/us at the slow corner and -20 C, so held was at 0.30 V against 0.49 V when the step came, and the sink was absent. Both tail devices became one.
   3. A 1.6 uA limit in series with the sink, from 16 l=8 units on nref_d: no cycle in two samples, but step recovery 5.3 us at tt, since the long device loads the fold node. Dropped.
   4. With one tail device, the quarter-width sink cycled in 1 of 16 samples at each temperature (225 and 272 mV) and the half-width sink in 5 of 16 (up to 445 mV). Scaling the sink alone trades the cycle against the recovery.
   5. The sink at full width, limited to ten times a 1/200 copy of MP's current, so that it is weak while MP is nearly off and grows with MP's current after a load step: no cycle in 64 mismatch samples at the slow corner (two seeds of 16 samples at -20 and at 85 C). With the extracted wiring capacitance added to the schematic, step recovery 0.71, 0.55 and 0.13 us (slow, tt, fast), but the extracted release dip at the fast corner rose from 134.8 to 148.6 mV, because the sink is held back while the release has turned MP off. Limits of twenty and forty times the copy cycled in two and in three of five sample runs chosen from the cycling ones (with the wiring capacitance added).
   6. A fixed part of the limit, taken from the reference, lets the sink draw a little with MP off. 0.3 uA from three nref_d units: release dip 135.7 mV at the fast corner with the wiring capacitance added, and no cycle in the five chosen sample runs; 30 nA from ib into the copy's diode: a 38.5 mV cycle in one of them. The built floor is one copy of the cascode bias diode on vcas (0.2 uA), whose capacitor hides its gate: 145.5 mV extracted at the fast corner on the first drawing of this change, against the 150 mV limit.
   7. One w=2 tail finger carried about as much as one w=1 finger, so with 2 pF held was ready only about 120 us after the clear at the slow corner and -20 C, just ahead of the step bench's edge. held is now 1 pF on one w=1 finger (the ib load of the device it replaced), which slews near 10 mV/us and is ready about 60 us after the clear. The pair's fingers are 2 um wide.

   The core as built, schematic: no cycle and held within 3.9 mV of sense in 112 mismatch samples of the hand deck (16 at each of -20 and 85 C for two seeds at the slow corner, for one seed at the fast corner, and 8 at each temperature at tt).

   With the pair in the bias row, every row above it moved up by 4 um, and the extracted start-up at the slow corner and -20 C settled in 48.1, 46.3 and 47.1 us (no load, 2 mA, 10 uA current load; CI's run of the first commit of this change) against 47.1, 44.6 and 45.3 us before. In hand runs of the extracted decks of this change, disconnecting the starvation sink, its floor or its MP copy, holding the shortfall off while the latch is set, or taking 1.5 % of the wiring capacitance off vout and fold each moved the figure by less than 0.2 us, so the growth followed the rows' new places, not a device of the change. Each extra body and track in a row lifts its devices further above the row's taps: the pair in the top row, first with its mirror and then with the sense diode's 5 um fingers beside it, put n diffusion more than 15 um from its tap (LU.2 in Magic). The pair now sits in the top row on its own well, and the mirror and the sense diode moved to the preset row, so the rows below the top one keep their former places: 45.7, 43.5 and 44.5 us (hand runs, extracted).

   In CI's run of 17466b8 (extracted) ``release_noload`` reads 0.00 mV in every case, the step recovers in 0.08 to 1.26 us, the release overshoot and dip are at most 143.1 and 144.4 mV (fast corner), and the undershoot at most 137.7 mV. The start-up rows read 45.7 and 44.5 us, power-up 31.4 us and re-enable 35.8 us (35.81 against 35.79 us in an extracted hand run of the core before this change). A 10 us power-up ramp at the slow corner and 85 C then also missed (31.2 us, next section). The hand decks of the line step (slow corner, -20 C) and the self-test leg sequence (slow corner, 85 C) at no load read 0 mV on the final drawing, extracted.

Power-up latch left to the wiring (``powerup_settling``, ``powerup_peak``)
------------------------------------------------------------------------

After the no-load fix, a 10 us supply ramp with en tied to vin at the slow corner and 85 C settled 31.2 us after the ramp (CI's run of 17466b8, extracted). Nothing set or cleared the latch during the ramp: the power-on set needs ib, which comes up late, and the clear needs turn. armed and armedb rose together to about a third of vin, and the wiring decided: armed's wiring held it nearer vss than armedb's, so the latch came up cleared with vout at 0.59 V, and vout rose through the OTA alone. At -20 C the power-on set caught the latch only after vout had sagged to 0.33 V (31.4 us), and with no load the latch was never set. Each run below is a hand run of CI's extracted power-up, start-up and re-enable decks, either on the extracted core with its wiring capacitors edited or on a new drawing, as it says.

Cause
   The latch had no defined state at power-up, and its two nodes ran side by side in five rows and in adjacent spines, 74 fF of coupling. At the clear this coupling held armedb low for about 60 ns after armed had started to fall, so the boosts' source switches stayed on after their diode switches had opened, and nref_d and vcas jumped by 40 and 25 mV (tt, 85 C, with the capacitors of attempt 1), pulling the pass gate down while vout was still rising.

   1. 50 fF from armed to vin and 50 fF from armedb to vss (edited core): the latch came up set, and the slow 85 C case settled in 8.9 us, but the power-up peak at the fast corner and 85 C rose from 1.350 to 1.355 V, since armedb's capacitor lengthened the clear.
   2. The armed capacitor alone: 1.350 V at the fast corner (0.2 mV more), but 1.339 against 1.337 V at tt and 85 C.
   3. The armed-armedb coupling cut from 74 to 5 fF (edited core): the 85 C peaks fell by 10 to 12 mV. With 145 fF from armed to vin as well, every 10 us ramp set the latch, the worst case settled in 29.4 us and the peak was 1.339 V, and the slow-corner start-up with 2 mA settled in 34.7 us against 43.5 us.
   4. Drawn with armed's tracks at the top of each row and its spine beside the supply, and the capacitor in the upper line: the coupling fell below 5 fF, but armed now ran beside turn (21 fF) and vcas (21 fF), and the 200 us ramps peaked at 1.302 V, over the 1.30 V limit.
   5. A free level below armed's top tracks: start-up and re-enable grew by up to 1.1 us, and two start-up cases at -20 C by 5.0 and 6.7 us. In the edited core, armed-turn at 10.7 fF alone took the slow-corner start-up with 2 mA from 34.7 to 43.7 us, and armed-vcas at 12 fF alone the re-enable at 85 C from 19.6 to 25.6 us: falling armed pulls turn down against its 0.1 uA source and delays the clear.
   6. armed lowest and armedb highest in each row, each with a free level: 7 fF, but the area grew to 44,680 um2 and the start-up to 46.9 us.
   7. en_on between them: start-up up to 9 us longer. en_on swings at enable, and 39 fF from en_on to armedb (edited core) kicked armedb up by about 0.4 V while the latch is meant to be set.
   8. The capacitor in the upper line added a bus level and lengthened every track to the spines by 13 um: start-up 46.9 us at the slow corner and -20 C with the routing unchanged. It now stands in the lower line past xc_comp, where the spines keep their places.

   Built: xc_set (145 fF) from armed to vin; vout or clear, or a free level where neither is in the row, between armed's and armedb's tracks; armed's spine beside the supply. The coupling is 18 fF, and the area 40,634 um2. In CI's run of 5f0177f (extracted) power-up settles in at most 29.6 us (slow corner, -20 C), 8.9 us at the slow corner and 85 C, and peaks at 1.345 V (fast corner, 85 C); start-up reads 45.6 and 44.5 us, re-enable 35.4 us, and every other row holds. In 8 mismatch samples of the slow -20 C ramp (hand runs, extracted) armed stood at vin at the end of the ramp and cleared at the first crossing, and 8 samples at 85 C settled within 16.4 us. The edited core of attempt 3 shows what further separation would give the start-up.

Limits still missed on the third core
-------------------------------------

These rows are in ``signoff/pending``. The extracted figures come from ``signoff run signoff/livfold.toml`` on the drawn core in CI's run named in the README, the schematic ones from ``signoff sim --schematic``.

Start-up, re-enable and power-up at -20 C (``startup_settling``, ``startup_current_settling``, ``reenable_settling``, ``powerup_settling``)
   1. The second core as first built: 30.6 us with no load and 23.5 us with 2 mA (schematic).
   2. A capacitor kick on the bias's diode gate at enable: 29.5 and 22.4 us (schematic). The bias was already up within 1 us, so the delay is not in the bias.
   3. Kicks on nref_d (2 pF) and vcas (0.5 pF) from en_on: 53.9 and 40.5 us (schematic). The sinks came up before the OTA, vout rose to 0.3 V at once, and the outer loop then rang for 40 us.
   4. MC at 0.4 uA, a 2 pF rise sense and a preset sink with its own reference: 25.0 us with no load (schematic), 34.6 us on the extracted second core, and 37.8 us with a 10 uA current load present at enable.
   5. The third core's reference boosts, da boost, longer rise lock-out and smaller preset sink: 14.8, 15.4 and 16.0 us at the slow corner and -20 C on the schematic (no load, 2 mA, 10 uA current load), and 47.1, 44.6 and 45.3 us extracted. ib is kicked only to about 0.95 V and reaches its level through 0.1 uA, and the latch then clears with vout 40 to 60 mV high, after which the starvation sink is still off (its held copy charges for tens of microseconds) and vout sags and recovers through the OTA.
   6. A start-up sink on ib while the latch is set and nref_d is low, with the drawn core's wiring capacitance added to the schematic: 27.6 us at the slow corner, but a 1.465 V peak at the fast corner and -20 C (section Third core).
   7. A 1.5 pF enable kick, with the same capacitance added: 44.3 us at the slow corner and -20 C (section Third core).

   Re-enable after 3 us low and power-up after a 10 us ramp follow the same path (35.4 and 29.6 us extracted at the slow corner and -20 C). Every 85 C case at tt and fast settles in 12.5 to 17.4 us. Until the latch had its set capacitor (section Power-up latch left to the wiring), a 10 us ramp left it cleared at the slow corner and 85 C, and with no load at -20 C it was never set (1.529 V peak at tt on the extracted core of 17466b8). The review of the third core names the next step: 0.2 uA into the ib diode, and the boost, preset, lock and power-on copies moved onto a diode of their own.

Power-up peak at 85 C (``powerup_peak``)
   After a 10 us supply ramp with en tied to vin and a 10 uA resistive load the output peaks at 1.345 V at the fast corner and 1.335 V at tt, both at 85 C, extracted. Every other case with that load stays within 1.284 V. In the waveform of CI's run of f2261f7 at the fast corner and 85 C, the pass gate lags the ramp while ib is still coming up (pg at 1.32 V with vin at 1.76 V), so MP charges vout to 1.25 V at 9 us and 1.34 V at 10 us, while the latch is still set, and the latch then clears with vout above its target. A pull-up of the pass gate to vin until the bias runs is the likely fix. No change has been tried on this row yet.

Recovery and release on the second core (``step_recovery``, ``release_overshoot``, ``release_dip``, ``startup_peak``, ``output_accuracy``)
   The second core's schematic met all of these, and its extracted core read 8.9 to 17.9 us, 142 to 154 mV, 140 to 182 mV, up to 1.326 V and 3.14 % in one sample. After an edge MC was cut off and the pass gate moved only with the fold sink's 0.4 uA of net current, and the drawn rise sense answered later. A pull-up at twelve times (release 156.0 mV at the fast corner, schematic) and a larger keeper margin (168.5 mV) were both worse. The third core meets every one of them on its extracted core (section Third core).

First core's missed limits
---------------------------

These rows stood in ``signoff/pending`` with their best figures. Each attempt is listed with the run that judged it. All are schematic runs with ``signoff sim``.

Start-up at the fast corner with no load (``startup_settling``)
   Best figure: 59.7 us at -20 C and 28.6 us at 85 C, against at most 20 us. The output does not settle but cycles between 1.15 and 1.32 V every few microseconds. At no load MP is nearly off and the 2.7 uA floor drains Cout at about 30 mV/us. When vout leaves the dead zone, the dip boost (about 130 uA full scale) pulls the pass gate from 1.50 to 1.15 V in 80 ns and throws vout up to 1.32 V. The rise pull-up then holds on until vout is back inside the dead zone, by which time the pass gate sits at about 1.545 V, well above its no-load level of 1.40 V, so MP is cut off. The fold path can move the pass gate only by MC's 0.1 uA, which would take about 10 us, while the floor drains vout out of the dead zone again in 1.3 us. The OTA is not involved, as vctrl stays at 0.36 to 0.38 V.

   1. Half the direct dip boost (``xn_boost_gate`` w=8): 15.3 us at fast and -20 C, but it weakens the step response, whose undershoot already misses at the slow corner. Dropped.
   2. Half the pull-up mirror (``xn_lift`` w=4): 14.3 us at fast and -20 C, but the release overshoot at tt had only 5 mV of margin left. Dropped.
   3. Pull-up current limited through a copy of MP (w=20): 13.4 us at fast and -20 C. Dropped for a wider copy.
   4. The same with a w=50 copy: 10.0 us at fast and -20 C, but the release overshoot rose to 160.9 mV at tt. Dropped.
   5. A w=150 copy: 13.1 and 10.7 us at fast (-20 and 85 C), release 150.4 mV at tt. Dropped.
   6. A w=100 copy with the pull-up mirror at 12 times: 13.6 and 11.3 us at fast, release 143.7 mV at tt. Not checked further.
   7. A w=150 copy with the pull-up mirror at 10 times: start-up met at every corner (worst 19.4 us at slow), but the tt undershoot rose to 151.0 mV, because the copy adds about 15 % to MP's gate capacitance. The loop bench at the slow corner also found no unity crossing, probably because the copy closes a path from the pass gate back to itself that the probe at the strap does not open. Dropped.

   The next step is to bound the dip boost on slow drifts, so that its overshoot cannot reach the rise zone, without slowing its answer to a load step. Attempts 8 to 14 below tried that with slope-sensed boosts.

Undershoot at the slow corner (``undershoot``)
   Best figure: 173.9 mV at ss, 1.5 V and -20 C, against at most 150 mV (tt 147.7 mV, fast 145.8 mV). The dip detector takes about 130 ns to act, and the boost devices are weak at ss and -20 C.

   1. The circuit as built: 173.9 mV.
   2. A stronger boost and a faster detector reached 159 mV in hand runs, but start-up then climbed in overshooting steps. Dropped.
   3. The pull-up limiter of attempt 7 above raised it to 176.3 mV, as the copy loads the pass gate. Dropped.

   On the extracted core the real-number model explains the figure. The pass current rests near 15 uA before the step, and it must grow about 27 times before it catches the ramp, at about 10 decades/us once vout has dipped 150 mV. With the tt parameters of ``signoff sim signoff/livfold.toml model`` (hand runs of ``model/step_tb.sv`` with a changed resting load or slew), the model's undershoot falls from 208 to 169 mV with 5 uA more resting load (about what the 10 uA quiescent limit leaves at tt), to 143 mV with 10 uA more, and to 138 mV with a slew of 14 instead of 10 decades/us. Meeting 150 mV therefore takes either about 10 uA more resting pass current, which puts the quiescent current near 15 uA against its 10 uA limit, or a sink about 40 % faster. The first build's boosts, at twice today's strength, did not give that on the extracted core (214 mV at tt) and cycled at no load (attempt 15).

Slope-sensed class-AB paths (``noload_ripple``, ``startup_peak``, ``startup_settling``, ``undershoot``)
   The core still carries the level-sensed dip and rise detectors of the first build. On the schematic the no-load limit cycle reads 174 mV at the fast corner and -20 C and 197 mV at 27 C, and the start-up peak reaches 1.32 V at the fast corner with no load. Seven attempts replaced the detectors with senses that answer the slope of vout through a MIM coupling capacitor into the source of a common-gate device. Each was run with plain ngspice decks built from the benches at one corner each (schematic, typical passives at the named process, supply and temperature). None met every row, so none was merged.

   8. Slope senses of 1 pF for dip and rise, thresholds 0.1 uA above a 0.1 uA rest, a 1.8 uA MP floor sink and a start-up pull-down gated by the OTA detector. No-load ripple at the fast corner and -20 C fell to 1.0 mV and the undershoot to 137.0 mV at tt and 160.9 mV at the slow corner. The start-up at the slow corner and -20 C had not settled after 60 us (1.35 V with 2 mA), because the long floor and pull-down devices on the l=8 reference slowed its start to about 15 us while the OTA wound vctrl up to 0.65 V.
   9. A short reference for the floor and the pull-down, and a latch that holds the boosts off until the first start-up ends. No-load ripple 0.1 to 0.5 mV at the fast corner and start-up peaks 1.22 to 1.33 V, but the release overshoot rose to 217 mV at tt and 282 mV at the slow corner, since vout rises at only 0.2 to 0.5 V/us during a 1 us release, and the undershoot rose to 206 mV at the slow corner.
   10. Senses of 3 pF with a 0.3 uA threshold and a 16 times pull-up. No-load ripple under 1 mV at the fast corner and undershoot 132.8, 143.8 and 130.3 mV (tt, slow, fast), but after a step vout recovers at only about 10 mV/us (0.1 uA of fold current into the 10 pF Cc) while the OTA winds vctrl up, so ``load_regulation`` read 185 mV and ``line_drop`` 159 mV at the slow corner, and the release overshoot was 197 to 289 mV.
   11. A level rise sense added at 8 and at 4 times. Release 156 to 184 mV, but a no-load cycle of 252 and 85 mV at the fast corner and 27 C.
   12. A level slump sense (a copy of MC against 0.05 uA) pulling the pass gate at up to 2 and then 0.5 uA. Load regulation and line drop back to 0.3 to 2.9 mV and undershoot 126 to 139 mV, but no-load cycles of 121 to 143 mV returned, the phase margin at tt fell to 21 degrees, the release overshoot was 191 to 225 mV and the start-up peak 1.46 V.

   13. Both level boosts fed through copies of MP (w=50 and w=10 at l=0.18), so that a pull-up or a recovery pull-down can be strong only while MP carries a large current and fades near the no-load floor. Phase margin 57.7 to 62.6 degrees, no-load ripple 0.3 to 11.1 mV at the fast corner, undershoot 131.7 and 134.6 mV (fast, tt), but the release overshoot stayed at 195 to 203 mV, and at the slow corner and -20 C the regulator settled with vout near 0.1 V (the divider's false operating point, see above).
   14. A start-up that hangs vctrl from a diode-connected copy of MC, and a clamp on vctrl while the latch is set. Start-up peaks 1.24 to 1.28 V, undershoot 131.5 to 142.3 mV, phase margin 57.9 to 62.0 degrees, load regulation 2.1 and 4.4 mV, but vctrl still left the latch about 0.25 V low, the level rise sense then pulled vout down to 1.12 V and the OTA recovered with a slow overshoot to 1.34 V, so ``output_accuracy`` read 4.9 % at tt and 6.9 % at the slow corner and the no-load record at the slow corner and -20 C swung 72 mV. The release overshoot was 170 to 191 mV. Holding the OTA tail boost and tying vctrl to the copy with a 0.4 uA sink made it worse (vout stuck at vin at no load).

   Each level-sensed boost that is strong enough to recover a step or a release forms a relaxation pair with another path at no load, and each slope-sensed boost alone leaves the recovery slew-limited by the fold current into Cc. Attempts 13 and 14 showed that load-scaled level paths remove the no-load cycle without costing the phase margin. What remains open is the release, which needs a pull-up that acts within about 100 ns of the load edge, and a start-up that hands the OTA a vctrl already within a few millivolts of its settled level. ``doc/design_review.rst`` keeps the review of this candidate.

Drawn core with the first build's boosts (``output_accuracy``, ``self_test``, ``release_overshoot``)
   Once ``ldo_core`` was drawn and extracted, its wiring added about 1 pF to the pass gate, 0.5 pF of it to vout, and 0.2 pF to the dip sense node. With the first build's boost strengths the no-load cycle then reached 253 mV at the fast corner and 85 C and reached down to 10 uA, so ``output_accuracy`` read up to 5.0 % in 6 of the 20 fast samples and ``self_test`` failed in one fast sample. The undershoot rose to 214 mV at tt and 318 mV at the fast corner, and the release overshoot to 155 mV at tt and 163 mV at the slow corner (``signoff run`` on the extracted core).

   15. The direct dip boost (``xn_boost_gate``) and the pull-up mirror (``xn_lift``) were both halved, which attempts 1 and 2 had each tried alone on the schematic. On the extracted core the fast corner no longer cycles (``noload_ripple`` 0.04 to 0.35 mV), and ``self_test``, the fast start-up and its peak are met again. The undershoot is 200 to 224 mV and the release overshoot 173 to 175 mV, and at the slow corner and -20 C the start-up now peaks at 1.45 V and takes 55 us with 2 mA. This is the core as built.
