* Livfold load release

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

* regulator, 2 mA falling to 10 uA in 1 us
xdut vin vout vref en test_on 0 0 0 0 atb under over 0 livfold
catb atb 0 1p
iload vout 0 pwl(0 0 30u 0 31u 10u 40u 2m 150u 2m 151u 10u)

.control
save v(vout)
tran 10n 350u
meas tran vout_final avg v(vout) from=330u to=350u
meas tran vout_peak max v(vout) from=150u to=350u
let near_peak = vout_peak - 1e-4
meas tran time_peak when v(vout)=near_peak rise=1 from=150u
meas tran vout_min min v(vout) from=$&time_peak to=350u
let overshoot_mv = 1000 * (vout_peak - vout_final)
let dip_mv = 1000 * (vout_final - vout_min)
echo "overshoot_mv = $&overshoot_mv"
echo "dip_mv = $&dip_mv"
.endc
