* Livfold re-enable after a short disable

.include ../circuits/livfold.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param iload=0
.param rload={iload > 0 ? 1.2/iload : 1e12}

* supply and reference
vsupply supply 0 {vdd}
rsupply supply vin 1
vreference reference 0 0.6
rreference reference vref 10k

* enable at 2 us, low from 40 to 43 us once the output has settled
venable enable_drive 0 pwl(0 0 2u 0 2.005u {vdd} 40u {vdd} 40.005u 0 43u 0 43.005u {vdd})
xbuf_en enable_drive 0 0 vin vin en sky130_fd_sc_hd__buf_2
xbuf_test 0 0 0 vin vin test_on sky130_fd_sc_hd__buf_2

* regulator with a resistive load
xdut vin vout vref en test_on 0 0 0 0 atb under over 0 livfold
catb atb 0 1p
rload vout 0 {rload}

.control
save v(vout) v(en)
tran 10n 83u
wrdata reenable.dat v(vout) v(en)

* settled output before the disable, and the output after the re-enable
meas tran vout_before avg v(vout) from=35u to=40u
meas tran peak_v max v(vout) from=43u to=83u
meas tran vout_v avg v(vout) from=78u to=83u
.endc
