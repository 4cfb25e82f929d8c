* Livfold load legs

.include ../circuits/window.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Feed the supply and reference
vsupply supply 0 {vdd}
rsupply supply vin 1
vreference reference 0 0.6
rreference reference vref 10k

* Drive the control pins through kit buffers
venable enable_drive 0 pwl(0 0 2u 0 2.005u {vdd})
xbuf_en enable_drive 0 0 vin vin en sky130_fd_sc_hd__buf_2
xbuf_test 0 0 0 vin vin test_on sky130_fd_sc_hd__buf_2

* Turn on one leg at a time for 50 us
vleg0 leg0_drive 0 pwl(0 0 40u 0 40.005u {vdd} 90u {vdd} 90.005u 0)
vleg1 leg1_drive 0 pwl(0 0 100u 0 100.005u {vdd} 150u {vdd} 150.005u 0)
vleg2 leg2_drive 0 pwl(0 0 160u 0 160.005u {vdd} 210u {vdd} 210.005u 0)
vleg3 leg3_drive 0 pwl(0 0 220u 0 220.005u {vdd} 270u {vdd} 270.005u 0)
xbuf_leg0 leg0_drive 0 0 vin vin leg0 sky130_fd_sc_hd__buf_2
xbuf_leg1 leg1_drive 0 0 vin vin leg1 sky130_fd_sc_hd__buf_2
xbuf_leg2 leg2_drive 0 0 vin vin leg2 sky130_fd_sc_hd__buf_2
xbuf_leg3 leg3_drive 0 0 vin vin leg3 sky130_fd_sc_hd__buf_2

* Wire the leaves as in livfold
xbias vin en test_on ib ib_test 0 bias
xcore vin vout vref vfb ib en 0 ldo_core
xdivider vout vfb 0 divider
xcout vout 0 cout
xwindow vin vout vref ib_test test_on under over 0 window
xmux vin vout atb test_on 0 test_mux

* Sense the leg current on its own
vsense vout legs_top 0
xlegs legs_top leg0 leg1 leg2 leg3 0 load_legs

* Add the wire loads of livfold
cw_vfb vfb 0 30f
cw_ib ib 0 30f
cw_ib_test ib_test 0 40f
cw_vref vref 0 40f
cw_vout vout 0 250f

* Load the output pins
catb atb 0 1p
cunder under 0 10f
cover over 0 10f

.control
* Run past the last leg
save v(vout) i(vsense)
tran 20n 272u

* Average the last 10 us of each leg
meas tran i_10u avg i(vsense) from=80u to=90u
meas tran i_500u avg i(vsense) from=140u to=150u
meas tran i_1m avg i(vsense) from=200u to=210u
meas tran i_1m5 avg i(vsense) from=260u to=270u
meas tran vout_10u_v avg v(vout) from=80u to=90u
meas tran vout_500u_v avg v(vout) from=140u to=150u
meas tran vout_1m_v avg v(vout) from=200u to=210u
meas tran vout_1m5_v avg v(vout) from=260u to=270u

* Report the error of each leg
let err_10u_pct = 100 * abs(i_10u / 10u - 1)
let err_500u_pct = 100 * abs(i_500u / 500u - 1)
let err_1m_pct = 100 * abs(i_1m / 1m - 1)
let err_1m5_pct = 100 * abs(i_1m5 / 1.5m - 1)
echo "err_10u_pct = $&err_10u_pct"
echo "err_500u_pct = $&err_500u_pct"
echo "err_1m_pct = $&err_1m_pct"
echo "err_1m5_pct = $&err_1m5_pct"
.endc

.end
