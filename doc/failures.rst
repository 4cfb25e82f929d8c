Design failures
===============

Each failure met while the first circuit was built, with its cause and the change that fixed it. The runs were schematic simulations with ``signoff sim`` or plain ngspice decks, at the corner named.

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
