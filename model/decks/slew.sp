* Livfold pass-gate slew under a load ramp

vsupply supply 0 {vdd}
rsupply supply vin 1
vreference reference 0 0.6
rreference reference vref 10k

* control pins through kit buffers
venable enable_drive 0 pwl(0 0 1u 0 1.005u {vdd})
xbuf_en enable_drive 0 0 vin vin en sky130_fd_sc_hd__buf_2
xbuf_test 0 0 0 vin vin test_on sky130_fd_sc_hd__buf_2

* regulator, 10 uA stepping to 1 mA in 0.5 us
* The ramp has the load step's slope, so the pass gate slews as it does there, but it stops at
* half the load.
xdut vin vout vref en test_on 0 0 0 0 atb under over 0 livfold
catb atb 0 1p
iload vout 0 pwl(0 0 30u 0 31u 10u 110u 10u 110.5u 1m)

.control
set wr_singlescale
set wr_vecnames
save v(vout) i(vsupply)
tran 5n 112u 109u
let pass_current = -i(vsupply)
wrdata slew.txt v(vout) pass_current
.endc
.end
