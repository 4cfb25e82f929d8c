* Livfold power-up with en tied to the supply

.include ../circuits/livfold.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param ramp=10u
.param rload={1.2 / 10u}
.csparam ramp={ramp}

* supply ramp and reference
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vin 1
vreference reference 0 0.6
rreference reference vref 10k

* test pin low through a kit buffer
xbuf_test 0 0 0 vin vin test_on sky130_fd_sc_hd__buf_2

* regulator with en wired to vin and a resistive 10 uA load
* A kit buffer between vin and en lags vin at low supply, and that lag alone can set the start-up
* latch, so en is wired straight to vin to test the power-on set itself.
xdut vin vout vref vin test_on 0 0 0 0 atb under over 0 livfold
catb atb 0 1p
rload vout 0 {rload}

.control
save v(vout) v(vin)
let stop = ramp + 40e-6
tran 10n $&stop
wrdata powerup.dat v(vout) v(vin)

meas tran peak_v max v(vout) from=0 to=$&stop
let final_from = stop - 5e-6
meas tran vout_v avg v(vout) from=$&final_from to=$&stop
.endc
