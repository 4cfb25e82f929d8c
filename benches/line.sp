* Livfold line drop at 2 mA

.include ../circuits/livfold.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply steps from 1.8 V to 1.5 V
vsupply supply 0 pwl(0 1.8 140u 1.8 150u 1.5)
rsupply supply vin 1
vreference reference 0 0.6
rreference reference vref 10k

* control pins through kit buffers
venable enable_drive 0 pwl(0 0 1u 0 1.005u 1.8 140u 1.8 150u 1.5)
xbuf_en enable_drive 0 0 vin vin en sky130_fd_sc_hd__buf_2
xbuf_test 0 0 0 vin vin test_on sky130_fd_sc_hd__buf_2

* regulator with 2 mA brought in after start-up
xdut vin vout vref en test_on 0 0 0 0 atb under over 0 livfold
catb atb 0 1p
iload vout 0 pwl(0 0 40u 0 50u 2m)

.control
save v(vout)
tran 20n 260u
meas tran vout_high avg v(vout) from=120u to=140u
meas tran vout_low avg v(vout) from=240u to=260u
let drop_mv = 1000 * (vout_high - vout_low)
echo "drop_mv = $&drop_mv"
.endc
