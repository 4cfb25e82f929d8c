* Livfold supply rejection at 2 mA

.include ../circuits/livfold.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply with the ac stimulus, and reference
vsupply supply 0 dc {vdd} ac 1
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
iload vout 0 2m

* latch held cleared
* The operating point also has a solution with the start-up latch set and vout held about 30 mV low
* at the detector's threshold, which a .nodeset does not steer away from. A transient always clears
* the latch, so it is held at its cleared level here. The source carries at most 49 nA of leakage.
vlatch xdut.xcore.armed 0 0

.control
op
let vout_op_v = v(vout)
echo "vout_op_v = $&vout_op_v"
ac dec 20 10 10meg
let rejection_db = -db(v(vout)/v(supply))
meas ac psr_1k_db find rejection_db at=1k
meas ac psr_100k_db find rejection_db at=100k
.endc
