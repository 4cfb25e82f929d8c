* Livfold model parameters from the operating point

* supply, reference and load, each with an ac source that the runs below switch in turn
vsupply supply 0 dc {vdd} ac 0
rsupply supply vin 1
vreference reference 0 0.6
rreference reference vref 10k
iload vout 0 dc 2m ac 1

* control pins through kit buffers
venable enable_drive 0 {vdd}
xbuf_en enable_drive 0 0 vin vin en sky130_fd_sc_hd__buf_2
xbuf_test 0 0 0 vin vin test_on sky130_fd_sc_hd__buf_2

xdut vin vout vref en test_on 0 0 0 0 atb under over 0 livfold
catb atb 0 1p

* latch held cleared
* The operating point also has a solution with the start-up latch set and vout held about 30 mV low
* at the detector's threshold, which a .nodeset does not steer away from. A transient always clears
* the latch, so it is held at its cleared level here. The source carries at most 49 nA of leakage.
vlatch xdut.xcore.armed 0 0

.control
set wr_singlescale
set wr_vecnames

* pass current against a 2 mA load's ac current
op
ac dec 20 1k 1g
let tracking = abs(i(vsupply))
wrdata bandwidth.txt tracking

* output against the input's ripple
alter iload acmag = 0
alter vsupply acmag = 1
ac dec 20 100 10meg
let ratio = abs(v(vout)/v(supply))
wrdata rejection.txt ratio

* pass device fully on, with the input below the set point
* The enable drive follows the input, so the kit buffer's input stays within its supply.
alter vsupply dc = 1.2
alter venable dc = 1.2
op
let drop_vin = v(vin)
let drop_vout = v(vout)
let drop_current = -i(vsupply)
wrdata dropout.txt drop_vin drop_vout drop_current
.endc
.end
