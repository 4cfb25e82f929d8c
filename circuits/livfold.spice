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
* vout runs about 600 um over the capacitor array, the legs and the test blocks on wide metal4,
* and the other nets about 200 um on metal2 between the blocks.
cw_vfb vfb vss 30f
cw_ib ib vss 30f
cw_ib_test ib_test vss 40f
cw_vref vref vss 40f
cw_vout vout vss 250f
.ends livfold
