* Livfold load step undershoot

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

* regulator, 10 uA stepping to 2 mA in 1 us
xdut vin vout vref en test_on 0 0 0 0 atb under over 0 livfold
catb atb 0 1p
iload vout 0 pwl(0 0 30u 0 31u 10u 150u 10u 151u 2m)

.control
save v(vout) @iload[current]
tran 10n 200u
wrdata step.dat v(vout) @iload[current]
meas tran vout_light avg v(vout) from=130u to=150u
meas tran vout_min min v(vout) from=150u to=200u
let undershoot_mv = 1000 * (vout_light - vout_min)
echo "undershoot_mv = $&undershoot_mv"
.endc
