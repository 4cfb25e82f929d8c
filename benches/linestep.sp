* Livfold line step at 2 mA

.include ../circuits/livfold.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply steps from 1.5 V to 1.8 V and back, each edge 1 us
vsupply supply 0 pwl(0 1.5 100u 1.5 101u 1.8 170u 1.8 171u 1.5)
rsupply supply vin 1
vreference reference 0 0.6
rreference reference vref 10k

* control pins through kit buffers
venable enable_drive 0 pwl(0 0 1u 0 1.005u 1.5 100u 1.5 101u 1.8 170u 1.8 171u 1.5)
xbuf_en enable_drive 0 0 vin vin en sky130_fd_sc_hd__buf_2
xbuf_test 0 0 0 vin vin test_on sky130_fd_sc_hd__buf_2

* regulator with 2 mA brought in after start-up
xdut vin vout vref en test_on 0 0 0 0 atb under over 0 livfold
catb atb 0 1p
iload vout 0 pwl(0 0 40u 0 50u 2m)

.control
save v(vout)
tran 20n 240u

* Preset both extremes, because a failed meas leaves the old value in place.
let vout_max = -1000
let vout_min = -1000
meas tran vout_max max v(vout) from=95u to=240u
meas tran vout_min min v(vout) from=95u to=240u
if vout_max = -1000 | vout_min = -1000
  echo "linestep: a measurement failed, no figures"
else
  echo "vout_max_v = $&vout_max"
  echo "vout_min_v = $&vout_min"

  * report the extreme further from 1.20 V
  let extreme_v = vout_min
  if abs(vout_max - 1.2) > abs(vout_min - 1.2)
    let extreme_v = vout_max
  end
  echo "extreme_v = $&extreme_v"
end
.endc
