* Livfold start-up after enable

.include ../circuits/livfold.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param iload=0
.param rload={iload > 0 ? 1.2/iload : 1e12}
.param current_load=0

* supply and reference
vsupply supply 0 {vdd}
rsupply supply vin 1
vreference reference 0 0.6
rreference reference vref 10k

* enable rises at 2 us through a kit buffer
venable enable_drive 0 pwl(0 0 2u 0 2.005u {vdd})
xbuf_en enable_drive 0 0 vin vin en sky130_fd_sc_hd__buf_2
xbuf_test 0 0 0 vin vin test_on sky130_fd_sc_hd__buf_2

* regulator with a resistive load, and an ideal current load present from time 0
xdut vin vout vref en test_on 0 0 0 0 atb under over 0 livfold
catb atb 0 1p
rload vout 0 {rload}
icurrent vout 0 {current_load}

.control
save v(vout) v(en) @m.xdut.xbias.xp_diode.msky130_fd_pr__pfet_01v8[id]
tran 10n 62u
wrdata startup.dat v(vout) v(en)

* enable time at half the final en level
meas tran en_final find v(en) at=62u
let en_half = en_final / 2
meas tran time_enable when v(en)=en_half rise=1

* peak and settled output, and bias branch current 20 us after enable
meas tran peak_v max v(vout) from=0 to=62u
meas tran vout_v avg v(vout) from=57u to=62u
let bias_from = time_enable + 19.5u
let bias_to = time_enable + 20.5u
meas tran bias_a avg @m.xdut.xbias.xp_diode.msky130_fd_pr__pfet_01v8[id] from=$&bias_from to=$&bias_to
let bias_na = 1e9 * abs(bias_a)
echo "bias_na = $&bias_na"
.endc
