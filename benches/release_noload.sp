* Livfold release to no load: the output must settle, with no limit cycle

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

* regulator: 2 mA from 100 us, released to nothing at 200 us with a 1 us edge
xdut vin vout vref en test_on 0 0 0 0 atb under over 0 livfold
catb atb 0 1p
iload vout 0 pwl(0 0 100u 0 101u 2m 200u 2m 201u 0)

.control
save v(vout)
tran 20n 801u

* Read the swing from 400 to 600 us after the release. A cycle that has started does not decay
* within that time, and a settled output moves by less than a millivolt.
let vout_max = -1000
let vout_min = -1000
meas tran vout_max max v(vout) from=601u to=801u
meas tran vout_min min v(vout) from=601u to=801u
if vout_max = -1000 | vout_min = -1000
  echo "release_noload: a measurement failed, no figures"
else
  let swing_mv = 1000 * (vout_max - vout_min)
  echo "vout_max_v = $&vout_max"
  echo "vout_min_v = $&vout_min"
  echo "swing_mv = $&swing_mv"
end
.endc
