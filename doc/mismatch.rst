Mismatch
========

Each row below was simulated with mismatch at each sign-off corner, one run for each sample. A sample's number is the seed that ngspice drew it from.

Every figure below comes from the schematic, not from an extracted layout. The record was made by ``make mismatch``, which runs ``signoff sim signoff/livfold.toml BENCH --corner NAME --schematic --samples N`` for each corner and keeps its output in build/. These runs are longer than the sign-off's own, and CI does not run them. You can rerun one corner with the same command, and signoff then draws the same samples again.

Every run simulated the same cells, whose netlists together have a SHA-256 digest that begins ``ac0591ac7ab6``.

Statistics
----------

Sigma is the sample standard deviation. The worst sample is the one nearest to or furthest beyond the limit.

======  ===============  ====  =======  =======  =======  ======  ============  =========  =======
Corner  Row              Unit  Samples  Mean     Sigma    Worst   Worst sample  Limit      Outside
======  ===============  ====  =======  =======  =======  ======  ============  =========  =======
tt      output_accuracy  %     100      0.50855  0.413    2.1452  60            at most 3  0
slow    output_accuracy  %     100      0.89732  0.54026  2.8523  60            at most 3  0
fast    output_accuracy  %     100      1.1689   0.55008  2.4157  67            at most 3  0
======  ===============  ====  =======  =======  =======  ======  ============  =========  =======

Failing samples
---------------

No sample is beyond its row's limit.
