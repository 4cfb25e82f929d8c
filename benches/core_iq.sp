* Livfold quiescent current with the drawn core

.include ../circuits/livfold.spice
.include ../circuits/bias.spice
.include ../circuits/divider.spice
.include ../circuits/cout.spice
.include ../circuits/load_legs.spice
.include ../circuits/test_string.spice
.include ../circuits/comparator.spice
.include ../circuits/test_mux.spice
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

* regulator, no load
xdut vin vout vref en test_on 0 0 0 0 atb under over 0 livfold
catb atb 0 1p

.control
save v(vout) i(vsupply)
tran 20n 160u
meas tran iq_a avg i(vsupply) from=110u to=160u
meas tran vout_v avg v(vout) from=110u to=160u
let iq_ua = -1e6 * iq_a
echo "iq_ua = $&iq_ua"
print vout_v
.endc
