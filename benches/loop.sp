* Livfold loop gain at the pass gate

.include ../circuits/livfold.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param iload=10u

* supply and reference
vsupply supply 0 {vdd}
rsupply supply vin 1
vreference reference 0 0.6
rreference reference vref 10k

* control pins through kit buffers
venable enable_drive 0 {vdd}
xbuf_en enable_drive 0 0 vin vin en sky130_fd_sc_hd__buf_2
xbuf_test 0 0 0 vin vin test_on sky130_fd_sc_hd__buf_2

* regulator and load
xdut vin vout vref en test_on 0 0 0 0 atb under over 0 livfold
catb atb 0 1p
iload vout 0 {iload}

* series and shunt probes across the pass-gate strap
vprobe xdut.xcore.pg xdut.xcore.pass dc 0 ac 1
iprobe 0 xdut.xcore.pg dc 0 ac 0

* latch held cleared
* The operating point also has a solution with the start-up latch set and vout held about 30 mV low
* at the detector's threshold, which a .nodeset does not steer away from. A transient always clears
* the latch, so it is held at its cleared level here. The source carries at most 49 nA of leakage.
vlatch xdut.xcore.armed 0 0

.control
* open the strap so that the series probe carries the whole pass-gate current
* The strap is the only res_generic_m1 in the design, and the extracted core renumbers it, so its
* model is altered rather than the instance.
altermod sky130_fd_pr__res_generic_m1 rsh = 1e12

* probe at the row's load
op
let vout_op_v = v(vout)
echo "vout_op_v = $&vout_op_v"
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 20 1 100meg
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 1 100meg

* probe at no load
alter iload dc = 0
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 20 1 100meg
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 1 100meg

* combine the two injections of each pair
let gain_loaded = -1/(1 - 1/(2*(ac1.i(vprobe)*ac2.v(xdut.xcore.pg) - ac1.v(xdut.xcore.pg)*ac2.i(vprobe)) + ac1.v(xdut.xcore.pg) + ac2.i(vprobe)))
let gain_noload = -1/(1 - 1/(2*(ac3.i(vprobe)*ac4.v(xdut.xcore.pg) - ac3.v(xdut.xcore.pg)*ac4.i(vprobe)) + ac3.v(xdut.xcore.pg) + ac4.i(vprobe)))
let loaded_db = db(gain_loaded)
let noload_db = db(gain_noload)
let loaded_phase = 180/pi*cph(gain_loaded)
let noload_phase = 180/pi*cph(gain_noload)

* margin at the last falling unity crossing, with the phase lag folded into 0 to 360 degrees
meas ac crossover_hz when loaded_db=0 fall=last
meas ac phase_loaded find loaded_phase at=crossover_hz
meas ac crossover_noload_hz when noload_db=0 fall=last
meas ac phase_noload find noload_phase at=crossover_noload_hz
let lag_loaded = -phase_loaded - 360*floor(-phase_loaded/360)
let lag_noload = -phase_noload - 360*floor(-phase_noload/360)
let pm_deg = 180 - lag_loaded
let pm_noload_deg = 180 - lag_noload
echo "pm_deg = $&pm_deg"
echo "pm_noload_deg = $&pm_noload_deg"
.endc
