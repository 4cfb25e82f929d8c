Design review cases
===================

The plan was reviewed before any circuit existed, and again later by reading the plan against the specification. The first build was then reviewed by reading its netlists and rerunning its decks with the waveforms saved, which found the last eight cases of the table. Each case below held for the plan. The table gives its severity, the change that answers it and the bench or run that now covers it. A row name refers to ``signoff/livfold.limits.toml`` or to the project rows of ``signoff/livfold.toml``.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At no load MP carried about 1 uA, so the output pole fell below the outer crossover and the loop was unstable from zero to 10 uA.
     - high
     - MP carries a floor current at no load, the inner crossover stays below half the output pole and the outer one below a quarter of the inner one.
     - ``loop`` at 10 uA and 2 mA, every corner (``phase_margin``), with the no-load margin printed as ``pm_noload_deg``; ``iq`` and ``startup`` at no load.
   * - The class-AB sink's boost added its transconductance to the loop and cut the margin at 10 uA.
     - high
     - The boost has a dead zone, and its rest transconductance stays below a fifth of gm(MC).
     - ``loop`` at 10 uA, every corner (``phase_margin``).
   * - An unbiased comparator read low, the in-window level, so a dead bias or regulator passed the self-test.
     - high
     - An unbiased or disabled comparator reads high through a weak pull-up that draws nothing outside test.
     - ``selftest_dead`` with the bias held off, every corner (``self_test_dead_bias`` and ``self_test_dead_pass``).
   * - A short MC put vctrl too high for the lvt pair at the fast corner, so the OTA lost its gain.
     - high
     - MC is a long standard-Vt device with Vsg between about 0.55 V (fast, 85 C) and 0.9 V (slow, -20 C).
     - ``dc`` with mismatch at the fast corner (``output_accuracy``).
   * - MP could not carry 2 mA at the slow corner with the planned gate drive.
     - high
     - MP is about 1 mm wide, sized from the slow card at -20 C.
     - ``line``, ``load`` and ``step`` at the slow corner (``line_drop``, ``load_regulation``, ``undershoot``).
   * - The undershoot budget was not a charge balance and used the nominal output capacitance.
     - medium
     - The budget is the charge deficit of the pass current, at most 13 pC with the low MIM capacitance.
     - ``step`` at the fast corner, where the capacitors are low (``undershoot``).
   * - Start-up did not fit in 20 us at the slow corner and -20 C.
     - medium
     - The OTA has a start-up assist that leaves vout inside the 2 % band.
     - ``startup`` at the slow corner and -20 C (``startup_settling``).
   * - The 10 uA leg came close to the 25 % band with low resistance at -20 C.
     - medium
     - Legs are built from long segments with small contacts and a switch below 1 % of R.
     - ``legs`` at every corner (``load_leg_*``). The crossing of low resistance at -20 C is a run outside CI.
   * - When the load falls from 2 mA to 10 uA, only the small fold source lifts the pass gate against Cc, so vout rises far above 1.2 V and dips below it as the OTA winds vctrl down.
     - high
     - A class-AB pull-up on the pass gate acts when vout rises.
     - ``release`` at every corner (``release_overshoot`` and ``release_dip``).
   * - At the fast corner and no load, -20 C, vout cycles between 1.15 and 1.32 V every 3.5 us for as long as it is simulated (197 mV peak to peak at 27 C). The dip boost and the rise pull-up fire in turn, and the 0.1 uA fold path cannot re-centre the pass gate between them.
     - high
     - The direct dip boost and the pull-up mirror are both halved, which ends the cycle on the extracted core (attempt 15 in ``doc/failures.rst``) at the cost of the release. Seven slope-sensed designs (attempts 8 to 14) removed it too but each broke another row.
     - ``noload`` at -20, 27 and 85 C, every corner (``noload_ripple``).
   * - Undershoot at the slow corner is 173.9 mV against at most 150, with 2.3 mV of margin at tt, and the release overshoot has 5.4 mV of margin at tt.
     - high
     - Not fixed. The slope-sensed attempts reached 126 to 142 mV on the schematic but lost the release and the recovery. On the extracted core with the halved boosts the undershoot is 200 to 224 mV and the release overshoot 173 to 175 mV (CI's ``signoff run``).
     - ``step`` and ``release`` at every corner (``undershoot`` and ``release_overshoot``, both pending).
   * - Within 30 ns of enable vout peaks at 1.31 to 1.42 V at the fast corner, above the window's 1.30 V threshold, because the dip detector reads the empty output as a full dip.
     - medium
     - With the halved boosts the fast corner peaks at 1.28 V, but the slow corner at -20 C now peaks at 1.45 V (extracted core, CI's ``signoff run``). A start-up latch that holds the boosts off worked in attempts 9 to 14 but came with the slope-sensed paths.
     - ``startup`` prints ``peak_v`` at both temperature ends and both loads (``startup_peak``, pending).
   * - Supply rejection at 100 kHz is -0.6 dB, because MP's output conductance carries the ripple to vout where the loop has no gain left.
     - medium
     - Not fixed. It is a stretch row.
     - ``psr`` at every corner (``supply_rejection_100k``, stretch).
   * - en drove the disable switches directly, so an en of 1.5 V with vin at 1.8 V left the pfet switch on ``ib`` half on and shut the regulator off under load at the fast corner.
     - medium
     - ``ldo_core`` and ``bias`` buffer en with a long inverter whose threshold sits near vin/2, then a second inverter.
     - ``startup`` and ``iq`` at every corner. An en below vin is not simulated in CI.
   * - The bias start-up stack (w=0.42 l=20) sits in the pfet bin with a negative Pclm at ss, which runs only with model checks off.
     - low
     - Eight w=0.42 l=8 devices in series.
     - ``startup`` at the slow corner (``startup_bias``).
   * - vout crosses the capacitor array, MP and the legs, yet carried a 50 fF estimate.
     - low
     - The parents' estimates are raised to a floorplan's lengths (vout 250 fF). The core is extracted and carries none.
     - Every row, on the extracted core.
   * - ``dc`` with 100 samples at the slow corner ended at 1.49 V in samples 28 and 100 and at 0.83 V in sample 76, with vfb near plus or minus 960 V: res_xhigh_po's voltage coefficient gives the model a false root, and mismatch moves the solver into it.
     - high
     - The divider carries a ``.nodeset`` of its nodes at their regulated voltages and stays res_xhigh_po.
     - ``dc`` with 20 samples a corner (``output_accuracy``) and the 100-sample record of ``make mismatch`` (``doc/mismatch.rst``).

Review of the slope-sensed candidate
------------------------------------

The candidate of attempt 12 in ``doc/failures.rst`` was given, with the specification and the plan, to a reviewer who had no part in it. The reviewer worked the no-load, step, release and enable cases and the loop at 10 uA by hand from the device sizes and the kit's model cards, and ran no simulation. The candidate was not merged, so each finding is covered by the run that will judge the next candidate.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Enable at no load at ss, 1.5 V and -20 C. The rise slope sense is not held off while the latch is set, so it caps the output ramp near 0.08 V/us while the OTA slews vctrl to about 1.0 V. MC is off when the latch clears, the slump sense reads a full shortfall and vout climbs toward vin.
     - high
     - Clamp vctrl to a copy of MC while the latch is set, and clear the latch on an MC copy that conducts. Attempt 14 tried the clamp and a tracking copy; vctrl still left the latch about 0.25 V low.
     - ``startup`` at the slow corner and -20 C with no load (``startup_settling``, ``startup_peak``).
   * - Enable again within about 100 us of a disable. vout is still near 0.6 to 0.9 V and ``turn`` is held at vin, so the latch clears before the bias starts and the start-up pull-down never runs.
     - medium
     - Clear the latch only after the OTA detector has been high once.
     - No bench covers a quick re-enable yet. A start-up case with en low for about 10 us is to be added with the next candidate.
   * - Release at tt. The slope pull-up gives nothing below 67 mV/us, and the one-to-one level pull-up is about eight times weaker than the present core's, so about 130 mV of overshoot follows from the budget alone.
     - medium
     - A strong level pull-up bounded at MP's no-load gate level, or a lower slope threshold. Attempt 13 bounded it through a copy of MP and reached 195 mV.
     - ``release`` at every corner (``release_overshoot``).
   * - Enable at ff and 85 C. Nothing holds the latch node high once en is up, and about 10 fF of off devices droop it by 0.1 V/us at 1 nA of leakage.
     - low
     - A weak pfet keeper gated by the latch's inverse, added in attempts 13 and 14.
     - ``startup`` at the fast corner and 85 C.
   * - The phase margin at tt fell from 62 to 21 degrees. With every class-AB path starved, a linear model of the loop gives about 56 degrees for the present core and 58 for the candidate, so some path conducts at rest. The suspect is the slope-dip mirror (w=2 l=0.5), whose bin has the largest DIBL coefficient of the devices used.
     - medium
     - Check the rest current of the excess diodes in the loop bench. Attempts 13 and 14, without the slump sense, measured 57.7 to 62.6 degrees.
     - ``loop`` at 10 uA and 2 mA, every corner (``phase_margin``).

Review of the first drawn core
------------------------------

The drawn first core was reviewed by rerunning its decks on the extracted netlist with internal nodes saved, and by benches held out of CI. The second core answers each case. Its figures below are schematic runs of ``signoff sim`` at tt, slow and fast, and the extracted figures are in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The pass gate carried 10 pF of Miller capacitance, MP and 1 pF of wiring, and its only linear drive was MC's 0.1 uA, so a load step went unanswered for about 150 ns and vout fell 216 mV at tt.
     - high
     - Cc (10 pF) runs from vout to the fold node, so the cascode moves the gate by Cc's charge with no dead zone. Only 2.5 pF of Miller capacitance stays on the gate.
     - ``step`` at every corner (``undershoot``).
   * - The level boosts over-corrected. At the fast corner vout rebounded to 1.29 V and then sat 38 mV low for 10 us, and at the slow corner it stood 24 mV high for 40 us.
     - high
     - The level boosts are gone. The dip is answered by Cc's charge and the rise by a rate-sensed pull-up with a keeper dead zone.
     - ``step`` at every corner (project row ``step_recovery``, at most 10 us).
   * - A line step of 1.5 to 1.8 V in 1 us at 2 mA moved vout 149 mV up and 279 mV down at tt.
     - high
     - Cc no longer ties the pass gate to vout, so MP's Cgs carries the gate with vin.
     - ``linestep`` at every corner (project row ``linestep``, 1.10 to 1.30 V).
   * - At the slow corner and -20 C vout overshot to 1.45 V at start-up and the OTA took 55 us to bring it back.
     - high
     - A latch holds a start-up sink on the fold node, a vctrl preset from an eight-times replica of MC and a rise lock-out until the detector first sees balance. The sink fades in proportion to the remaining error.
     - ``startup`` at both temperature ends and both loads (``startup_settling``, ``startup_peak``).
   * - Drawing the core added 61 mV of undershoot at tt, with 1.0 pF of wiring on the pass node.
     - medium
     - The new layout places the cascode, the pull-up and the pass gate source beside MP's gate feed, and Cc beside the fold devices. The README and the datasheet give the schematic and the extracted figure of each transient row.
     - Every transient row on the extracted core.
   * - The first core crossed unity at only 28 kHz at 10 uA, and moving Cc alone gave 18 to 43 degrees.
     - medium
     - The fold node carries 1.6 uA, of which the cascode takes 1.2 uA, and the Miller part stays on the gate. Candidates 1 to 4 of ``doc/failures.rst`` record the study.
     - ``loop`` at no load, 10 uA and 2 mA, every corner (``phase_margin``, ``loop_margin_no_load``).
   * - The dip replica was 80 identical lines, and m or repeated units on the same nets gave the wrong mismatch.
     - low
     - Every group of units on the same four nets is one instance with its total w and nf.
     - ``dc`` with mismatch (``output_accuracy``).
   * - The fast corner's mean output error was 1.17 % with sigma near 0.55 %, and one of 100 further samples read 3.13 %.
     - high
     - MC's current is the difference of two mirrors, so it was raised to a quarter of the fold sink, where mirror errors cannot turn MC off.
     - ``dc`` with 20 samples a corner (``output_accuracy``) and the record of ``make mismatch``.
   * - ``make selftest`` and ``make model`` failed on a fresh clone, because they simulate the drawn core before it is built.
     - high
     - Both targets depend on ``layout``, and ``make test`` installs pytest into ``build/venv``.
     - The README's commands, tried on a fresh clone with an empty HOME.
   * - With an ideal 10 uA load on vout at enable, ngspice nearly stopped as vout climbed out of -0.39 V.
     - medium
     - The divider's clamps became native junctions, whose charge step sits at 0.5 V instead of 0.1 V (``doc/failures.rst``).
     - ``startup`` with ``current_load = 10u`` at -20 and 85 C (``startup_current_settling``, ``startup_current_peak``).

Review of the second core's plan
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With the fold and MC at one current, Cc carries nothing and the bare FVF crosses ten times its output pole.
     - high
     - The cascode carries 1.2 uA against MC's 0.4 uA, and 2.5 pF of Miller capacitance stays on the gate. The plan's six-times ratio gave way to MC's mismatch margin, and the loop bench shows 54 to 60 degrees at no load and 58 to 60 degrees at 10 uA.
     - ``loop`` at no load, 10 uA and 2 mA, every corner.
   * - A level-limited boost drains the output's charge during a release.
     - high
     - No path is level-limited. The rise pull-up is driven by the excess of a 2 pF rate sense over its keeper.
     - ``release`` at every corner (``release_overshoot``, ``release_dip``).
   * - A load-scaled share of MC's current moves vout with the load.
     - high
     - MC runs at one current, and the preset replica is used only while the start-up latch is set.
     - ``load`` and ``step`` at every corner (``load_regulation``, ``step_recovery``).
   * - Start-up with the boosts held off is slewed by MC's current alone.
     - high
     - The start-up sink on the fold node carries twelve times the detector's excess, about 3.6 uA at the start.
     - ``startup`` at the slow corner, -20 C and 2 mA.
   * - An lvt pass device does not halve the gate capacitance.
     - medium
     - MP stays pfet_01v8.
     - No run needed.

Review of the second core
-------------------------

Before the core was drawn, its netlist was given, with the specification and the plan, to a reviewer who had no part in it. The reviewer ran 39 schematic simulations, worked the step, release, line step, no-load and enable cases at the worst corner, and reported six faults with their failing cases. The netlist it read had MC at 0.4 uA, a 2 pF rise sense and the preset sink's gate fed from nref_d, which is the drawn core except for the last of those.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Start-up at the slow corner and -20 C settles in 30.6 us with no load. Nothing moves for 8 us while one 0.1 uA unit charges the long gates on nref_d, and the latch clears with the fold sink at 0.54 of its 0.96 uA, so vout sags to 1.153 V.
     - high
     - Not fixed. The preset sink now has its own reference diode. Kicks on nref_d and vcas were tried and made it worse (``doc/failures.rst``).
     - ``startup`` at the slow corner and -20 C (``startup_settling``, pending).
   * - en low for 3 us and high again at the slow corner and -20 C. MC drains vout to 0.906 V while vctrl is grounded, the latch clears with nref_d at 0.476 V, and vout then peaks at 1.318 V and settles 59.5 us after the re-enable. The latch did set again.
     - high
     - Not fixed. No bench covers a quick re-enable yet.
     - A hand run only (reviewer's run folder).
   * - Mismatch sample 5 of ``dc`` at the slow corner read 3.86 %. The rise mirror carried 0.279 uA against the keeper's 0.255 uA, the pull-up sourced 0.222 uA of DC into the pass gate, MC was cut off and the OTA railed.
     - high
     - The rise sense devices are now w=4 l=4 and w=8 l=4, which brought the schematic's 20 samples to at most 2.0 %, but one extracted sample still reads 3.14 %. A larger keeper margin costs release overshoot.
     - ``dc`` with 20 samples a corner (``output_accuracy``, pending).
   * - Step recovery is 17.0 to 21.4 us against 10 us, with vout 27 mV high 20 us after the edge.
     - medium
     - MC's share went from 0.2 to 0.4 uA, which gave 2.4 to 7.8 us on the schematic, but the extracted core reads 8.9 to 17.9 us.
     - ``step`` at every corner (``step_recovery``, pending).
   * - Release overshoot is 153.1 mV at the fast corner, and the peak passes 1.30 V at every corner.
     - high
     - The rise sense went from 1 to 2 pF, for 128.0 mV on the schematic. The extracted core reads 142.1 to 154.5 mV. The PMOS common-gate rise path of the plan was not built, because a PMOS source on the fold node, which sits near 0.2 V, cannot push current into the pass gate.
     - ``release`` at every corner (``release_overshoot``, pending).
   * - The no-load ripple of 0.011 mV reads as a figure without its unit's prefix, so the row would fail as not measured.
     - low
     - The ``noload`` bench lists ``ripple_mv`` in ``as_printed``.
     - ``noload`` at -20, 27 and 85 C (``noload_ripple``).

Review of the second core's extracted waveforms
-----------------------------------------------

The landed second core was reviewed by rerunning its decks in their sign-off run folders with internal nodes saved, on the extracted core unless a case says schematic, and by benches run beside CI. The third core answers each case. Its schematic figures come from ``signoff sim --schematic`` runs recorded in ``doc/failures.rst`` (section Third core), and its extracted figures from the CI run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - After the 10 uA to 2 mA step at the slow corner, vout stays 70 to 80 mV low and climbs at 10 to 15 mV/us, since Cc dVout/dt is bounded by MC's rest current. vctrl winds up 44 mV and sets a 17.9 us recovery.
     - high
     - A starvation sink on the fold node adds up to about 1.3 uA while MC is below about half its rest, judged against a slow copy of MC's own current. The schematic recovers in 0.03 to 0.43 us (``signoff sim --schematic`` after CI's run of f2261f7) and the extracted core in 0.05 to 1.99 us.
     - ``step`` at every corner (``step_recovery``), ``release`` (``release_dip``).
   * - The rise pull-up lifts the pass gate to within 20 mV of vin in the tt release, vout falls to 1.03 V, and the pull-up fires again on the recovery ramp. The 3.14 % ``dc`` sample is the same path at DC.
     - high
     - The starvation signal holds the rise sense down while MC is starved, the sense is 4 pF against a 0.4 uA keeper with a four-times pull-up, and the pull-up's mirror node stays inside its own row.
     - ``release`` at every corner (``release_overshoot``, ``release_dip``), ``dc`` with 20 samples a corner (``output_accuracy``).
   * - At the slow corner and -20 C ib reaches its level only at 16 us and nref_d rises from 12 to 25 us, so vout starts at 18 us.
     - high
     - nref_d and vcas take extra mirror units from ib with matching diodes while the latch is set, which brings them up by 6 and 7.5 us on the schematic. ib itself still follows its kick and 0.1 uA, which the extracted core makes slower. Not fixed on the extracted core.
     - ``startup`` at -20 and 85 C (``startup_settling``, ``startup_current_settling``, pending).
   * - At the fast corner and -20 C the start-up ramp ends at about 90 mV/us and the latch clears about 1 us late, at 1.31 V.
     - medium
     - One unit of current holds da near its working level while the latch is set, so the detector answers without its 0.4 us charging delay, and the rise lock-out lasts 1 us past the clear.
     - ``startup`` (``startup_peak``, ``startup_current_peak``).
   * - With en tied to vin the latch never sets, and vout either stays at 0.88 V 50 us after a 200 us ramp (slow) or peaks at 1.44 V (tt).
     - high
     - A weak copy of ib sets the latch while vout is below about 0.5 V, and the clear waits for vout above an NMOS threshold.
     - ``powerup`` with 10 and 200 us ramps at -20 and 85 C (``powerup_settling``, ``powerup_peak``).
   * - en low for 3 us and high again at the slow corner and -20 C settles 59.5 us after the re-enable.
     - high
     - The latch is set again by the disable, and the reference boosts and the power-on set act as at the first enable.
     - ``reenable`` with no load and 2 mA at -20 and 85 C (``reenable_settling``, ``reenable_peak``).
   * - ``release_dip`` and ``output_accuracy``, met by the first core, were missed by the second.
     - high
     - See the second case above.
     - ``release`` and ``dc`` at every corner.
   * - The same netlist reads far worse extracted than on the schematic.
     - medium
     - Adding one net's extracted capacitance at a time to the schematic showed that the lift node's 44 fF alone moves the tt release from 117 and 110 mV to 140 and 155 mV. lift and shortfall are joined inside their row with no spine, and the rise, pull-up and starvation devices share the pass gate's row.
     - ``release`` on the extracted core, and the study in ``doc/failures.rst``.
   * - CI took 38 min 12 s, with ``dc``, ``selftest``, ``release`` and ``step`` the longest shares.
     - medium
     - The self-test decks take 50 ns time steps (the same pass, cycles and leg voltages within 0.03 mV in a tt comparison), and ``step`` and ``release`` take 10 ns (undershoot within 0.1 mV at the slow corner). ``dc`` keeps its window, because a window at 55 to 75 us read up to 0.16 % higher in 20 slow samples.
     - The CI time in the README.
   * - ``doc/crossings.rst``, ``doc/mismatch.rst`` and the datasheet's curves show the first core.
     - medium
     - Not rerun. They still show the first core, as the README says.
     - ``make crossings``, ``make mismatch``, ``make plots`` (outside CI, not run on the third core).

Review of the recovery and power-up plan
----------------------------------------

The plan's subsection Recovery and power-up on the second core was reviewed by hand before the third core was built. Each finding is answered as follows.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A starvation sink cannot replace the start-up sink, because the preset holds MC at 45 to 64 % of its rest while the latch is set and a short disable leaves vctrl grounded.
     - high
     - The start-up sink stays, and the starvation sink's held copy is discharged while the latch is set, so it acts only after the clear.
     - ``startup`` and ``reenable`` at -20 and 85 C.
   * - A rise pull-up that senses MC's excess answers a release too late.
     - high
     - The rate sense stays, and the starvation signal only blocks it while MC is starved.
     - ``release`` at every corner.
   * - The OTA as budgeted cannot track a soft start.
     - high
     - No soft start is used.
     - ``startup``.
   * - A soft start moves the reference that the detector reads.
     - high
     - No soft start is used, and the detector reads the true vref.
     - ``startup``, ``powerup``.
   * - A starvation sink with a fixed threshold conducts at rest under mismatch.
     - medium
     - The threshold follows the slow held copy, at 0.45 of it against 0.8 of the present current. In 10 mismatch samples at the slow corner and 2 mA the shortfall node sat at 17 to 34 mV and the no-load margin read 52.1 to 65.4 degrees (schematic).
     - ``loop`` at every corner, and the 10-sample ``loop`` run at the slow corner in ``doc/failures.rst``.

Review of the third core
------------------------

After the third core was drawn, its netlist was given, with the specification, the plan and the benches, to a reviewer who had no part in it. The reviewer worked the step, release, no-load, enable, re-enable and power-up cases by hand from the device sizes and the kit's model cards, and ran no simulation, because the machine was running CI. The core had been drawn before this review, so none of its findings is fixed in the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - held is discharged while the latch is set, and afterwards its transconductor charges it at about 10 mV/us, so it is ready about 60 us after the clear at the slow corner and -20 C. A load step before then finds the starvation sink and the pull-up block off, so the recovery falls back to MC's rest current over Cc.
     - medium
     - Not fixed. The reviewer proposes a boosted filter bias for about 10 us after the lock-out ends. In a hand run of the extracted start-up at the slow corner and -20 C with held pulled to within 60 mV of sense at the clear, MC's excess after the clear lifted held above MC's rest and the sink cycled (settling 57.3 us against 47.5 us).
     - No bench. ``step`` has its edge about 120 us after the clear, where the sink has most of its strength.
   * - The third core adds about 70 um2 of gate area to ib, so the enable kick moves ib by 0.53 V instead of 0.64 V, and 0.1 uA must then remove about 1.5 pC, which takes about 15 us at the slow corner.
     - medium
     - Not fixed. The reviewer proposes 0.2 uA into the ib diode and a separate diode for the boost, preset, lock and power-on copies.
     - ``startup``, ``reenable`` and ``powerup`` at -20 C (settling rows, pending).
   * - xn_block takes 0.3 to 0.4 pC from the rise sense node during a step's recovery, so a release within about 2 us of a recovered step must lift vout by 38 to 85 mV before the rise sense answers (an estimate).
     - medium
     - Not fixed. The reviewer proposes applying the block at the lift node beside the keeper, or a clamp on rise.
     - No bench drives a load pulse.
   * - After a release to no load at the slow corner and 85 C, vout cycled from 1.04 to 1.33 V.
     - high
     - held follows through a transconductor, and the sink is limited by MP's current (``doc/failures.rst``).
     - ``release_noload``, every corner at -20 and 85 C.
