* Livfold output accuracy at 10 uA

.include ../circuits/livfold.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply and reference
vsupply supply 0 {vdd}
rsupply supply vin 1
vreference reference 0 0.6
rreference reference vref 10k

* control pins through kit buffers
venable enable_drive 0 pwl(0 0 1u 0 1.005u {vdd})
xbuf_en enable_drive 0 0 vin vin en sky130_fd_sc_hd__buf_2
xbuf_test 0 0 0 vin vin test_on sky130_fd_sc_hd__buf_2

* regulator, 10 uA brought in after start-up
xdut vin vout vref en test_on 0 0 0 0 atb under over 0 livfold
catb atb 0 1p
iload vout 0 pwl(0 0 30u 0 31u 10u)

.control
save v(vout)
tran 20n 130u
meas tran vout_v avg v(vout) from=110u to=130u
let vout_error_pct = 100 * abs(vout_v - 1.2) / 1.2
echo "vout_error_pct = $&vout_error_pct"
.endc
