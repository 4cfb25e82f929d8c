* Livfold self-test with the sequencer in the loop

.include ../circuits/livfold.spice

* Pass vdd to the control section for the logic thresholds
.csparam vdd={vdd}

* Supply and reference
vsupply supply 0 {vdd}
rsupply supply vin 1
vreference reference 0 0.6
rreference reference vref 10k

* Bench drives
vclock clock_drive 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
vreset reset_drive 0 pwl(0 0 3u 0 3.005u {vdd})
venable enable_drive 0 pwl(0 0 1u 0 1.005u {vdd})
* Raise start 34 us after enable, away from a clock edge
vstart start_drive 0 pwl(0 0 35.3u 0 35.305u {vdd} 45u {vdd} 45.005u 0)

* Pins through kit buffers powered from vin
xbuf_clk clock_drive 0 0 vin vin clk sky130_fd_sc_hd__buf_2
xbuf_rst reset_drive 0 0 vin vin rst_n sky130_fd_sc_hd__buf_2
xbuf_start start_drive 0 0 vin vin start sky130_fd_sc_hd__buf_2
xbuf_en enable_drive 0 0 vin vin en sky130_fd_sc_hd__buf_2

* Window outputs into the sequencer inputs
xbuf_under under 0 0 vin vin under_in sky130_fd_sc_hd__buf_2
xbuf_over over 0 0 vin vin over_in sky130_fd_sc_hd__buf_2

* Sequencer
* Every bridge delay is set explicitly rather than left at the 1 ns default.
* 2 ns is near the clock-to-output delay of a kit flop at 1.5 V.
abridge_in [clk rst_n start under_in over_in] [clk_d rst_d start_d under_d over_d] pin_in
.model pin_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

asequencer [clk_d rst_d start_d under_d over_d]
+ [test_on_d leg3_d leg2_d leg1_d leg0_d busy_d done_d pass_d status3_d status2_d status1_d status0_d]
+ selftest
.model selftest d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/selftest.vvp"] delay=2n

abridge_out [test_on_d leg3_d leg2_d leg1_d leg0_d busy_d done_d pass_d status3_d status2_d status1_d status0_d]
+ [test_on_q leg3_q leg2_q leg1_q leg0_q busy done pass status3 status2 status1 status0]
+ pin_out
.model pin_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n

* Sequencer outputs through kit buffers
xbuf_test test_on_q 0 0 vin vin test_on sky130_fd_sc_hd__buf_2
xbuf_leg0 leg0_q 0 0 vin vin leg0 sky130_fd_sc_hd__buf_2
xbuf_leg1 leg1_q 0 0 vin vin leg1 sky130_fd_sc_hd__buf_2
xbuf_leg2 leg2_q 0 0 vin vin leg2 sky130_fd_sc_hd__buf_2
xbuf_leg3 leg3_q 0 0 vin vin leg3 sky130_fd_sc_hd__buf_2

* Regulator
xdut vin vout vref en test_on leg0 leg1 leg2 leg3 atb under over 0 livfold
catb atb 0 2p

.control
save v(vout) v(start) v(leg0) v(leg1) v(leg2) v(leg3) v(done) v(pass)
+ v(status0) v(status1) v(status2) v(status3)
tran 50n 200u
let half = vdd/2

* Time the run to done, which rises on the same edge as pass and also on a fail
meas tran start_time when v(start)=$&half rise=1
meas tran done_time when v(done)=$&half rise=1
let cycles = ceil((done_time - start_time)/1u)

* Sample vout before start and late in each leg
meas tran leg1_end when v(leg0)=$&half fall=1
meas tran leg2_end when v(leg1)=$&half fall=1
meas tran leg3_end when v(leg2)=$&half fall=1
meas tran leg4_end when v(leg3)=$&half fall=1
let idle_time = start_time - 1u
let leg1_time = leg1_end - 0.5u
let leg2_time = leg2_end - 0.5u
let leg3_time = leg3_end - 0.5u
let leg4_time = leg4_end - 0.5u
meas tran vout_idle find v(vout) at=$&idle_time
meas tran vout_leg1 find v(vout) at=$&leg1_time
meas tran vout_leg2 find v(vout) at=$&leg2_time
meas tran vout_leg3 find v(vout) at=$&leg3_time
meas tran vout_leg4 find v(vout) at=$&leg4_time

* Read the flags after the run
meas tran pass_v find v(pass) at=199u
meas tran status0_v find v(status0) at=199u
meas tran status1_v find v(status1) at=199u
meas tran status2_v find v(status2) at=199u
meas tran status3_v find v(status3) at=199u
let pass = pass_v gt half
let status = 8*(status3_v gt half) + 4*(status2_v gt half) + 2*(status1_v gt half) + (status0_v gt half)

print pass cycles status
.endc

.end
