Design review cases
===================

The plan was reviewed before any circuit existed, and again later by reading the plan against the specification. Each case below held for the plan. The table gives its severity, the change that answers it and the bench or run that now covers it. A row name refers to ``signoff/livfold.limits.toml`` or to the project rows of ``signoff/livfold.toml``.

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
