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
   The pfet_01v8 bin of w=0.42 l=20 has a negative Pclm at the ss corner, and ngspice stops on it unless model checks are off, as they are under signoff. The comparator avoids that bin. The start-up stack of ``bias`` still uses it.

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

Settling measured twice
   The start-up bench also computed its settling time with an ngspice measure beside ``settle.py``. A failed measure there would have voided the run, so only ``settle.py`` measures it now.

Limits still missed
-------------------

These rows stay in ``signoff/pending`` with their best figures. Each attempt is listed with the run that judged it. All are schematic runs with ``signoff sim``.

Start-up at the fast corner with no load (``startup_settling``)
   Best figure: 59.7 us at -20 C and 28.6 us at 85 C, against at most 20 us. The output does not settle but cycles between 1.15 and 1.32 V every few microseconds. At no load MP is nearly off and the 2.7 uA floor drains Cout at about 30 mV/us. When vout leaves the dead zone, the dip boost (about 130 uA full scale) pulls the pass gate from 1.50 to 1.15 V in 80 ns and throws vout up to 1.32 V. The rise pull-up then holds on until vout is back inside the dead zone, by which time the pass gate sits at about 1.545 V, well above its no-load level of 1.40 V, so MP is cut off. The fold path can move the pass gate only by MC's 0.1 uA, which would take about 10 us, while the floor drains vout out of the dead zone again in 1.3 us. The OTA is not involved, as vctrl stays at 0.36 to 0.38 V.

   1. Half the direct dip boost (``xn_boost_gate`` w=8): 15.3 us at fast and -20 C, but it weakens the step response, whose undershoot already misses at the slow corner. Dropped.
   2. Half the pull-up mirror (``xn_lift`` w=4): 14.3 us at fast and -20 C, but the release overshoot at tt had only 5 mV of margin left. Dropped.
   3. Pull-up current limited through a copy of MP (w=20): 13.4 us at fast and -20 C. Dropped for a wider copy.
   4. The same with a w=50 copy: 10.0 us at fast and -20 C, but the release overshoot rose to 160.9 mV at tt. Dropped.
   5. A w=150 copy: 13.1 and 10.7 us at fast (-20 and 85 C), release 150.4 mV at tt. Dropped.
   6. A w=100 copy with the pull-up mirror at 12 times: 13.6 and 11.3 us at fast, release 143.7 mV at tt. Not checked further.
   7. A w=150 copy with the pull-up mirror at 10 times: start-up met at every corner (worst 19.4 us at slow), but the tt undershoot rose to 151.0 mV, because the copy adds about 15 % to MP's gate capacitance. The loop bench at the slow corner also found no unity crossing, probably because the copy closes a path from the pass gate back to itself that the probe at the strap does not open. Dropped.

   The next step is to bound the dip boost on slow drifts, so that its overshoot cannot reach the rise zone, without slowing its answer to a load step.

Undershoot at the slow corner (``undershoot``)
   Best figure: 173.9 mV at ss, 1.5 V and -20 C, against at most 150 mV (tt 147.7 mV, fast 145.8 mV). The dip detector takes about 130 ns to act, and the boost devices are weak at ss and -20 C.

   1. The circuit as built: 173.9 mV.
   2. A stronger boost and a faster detector reached 159 mV in hand runs, but start-up then climbed in overshooting steps. Dropped.
   3. The pull-up limiter of attempt 7 above raised it to 176.3 mV, as the copy loads the pass gate. Dropped.
