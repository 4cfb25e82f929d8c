* livfold
* Top of the regulator IP. Blocks are leaf cells, each in its own file.

.include window.spice

.subckt livfold vin vout vref en test_on leg0 leg1 leg2 leg3 atb under over vss
xbias vin en test_on ib ib_test vss bias
xcore vin vout vref vfb ib en vss ldo_core
xdivider vout vfb vss divider
xcout vout vss cout
xlegs vout leg0 leg1 leg2 leg3 vss load_legs
xwindow vin vout vref ib_test test_on under over vss window
xmux vin vout atb test_on vss test_mux

* estimated wire loads
cw_vfb vfb vss 10f
cw_ib ib vss 10f
cw_ib_test ib_test vss 20f
cw_vref vref vss 20f
cw_vout vout vss 50f
.ends livfold
