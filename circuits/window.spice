* window
* Parent of the self-test window: tapped test string and two comparators.
* under is high below 1.10 V, over is high above 1.30 V.

.subckt window vin vout vref ib_test test_on under over vss
xstring vout tap_under tap_over test_on vss test_string
xunder vin vref tap_under ib_test test_on under vss comparator
xover vin tap_over vref ib_test test_on over vss comparator

* estimated wire loads
cw_tap_under tap_under vss 5f
cw_tap_over tap_over vss 5f
cw_under under vss 4f
cw_over over vss 4f
.ends window
