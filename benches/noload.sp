* Livfold output ripple at no load

.include ../circuits/livfold.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply and reference
vsupply supply 0 {vdd}
rsupply supply vin 1
vreference reference 0 0.6
rreference reference vref 10k

* control pins through kit buffers
venable enable_drive 0 pwl(0 0 2u 0 2.005u {vdd})
xbuf_en enable_drive 0 0 vin vin en sky130_fd_sc_hd__buf_2
xbuf_test 0 0 0 vin vin test_on sky130_fd_sc_hd__buf_2

* regulator, no load
xdut vin vout vref en test_on 0 0 0 0 atb under over 0 livfold
catb atb 0 1p

.control
save v(vout)
tran 10n 220u
wrdata noload.dat v(vout)

* Take the swing over the last 110 us, well after the slowest start-up.
meas tran vout_max max v(vout) from=110u to=220u
meas tran vout_min min v(vout) from=110u to=220u
meas tran vout_v avg v(vout) from=110u to=220u
let ripple_mv = 1000 * (vout_max - vout_min)
echo "ripple_mv = $&ripple_mv"
.endc
