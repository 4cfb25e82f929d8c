* bias

.subckt bias vin en test_on ib ib_test vss

* control inverters
* en is buffered like the core's, with its threshold near vin/2.
xen_p enb en vin vin sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xon_p en_on enb vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon_n en_on enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtest_p testb test_on vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtest_n testb test_on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* beta multiplier core
xp_diode pgate pgate vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ Vsg near 1 V at 0.2 uA
xp_mirror ngate pgate vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one to one with the diode
xn_diode ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* eight wide units against one diode unit
xn_wide1 pgate ngate source vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_wide2 pgate ngate source vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_wide3 pgate ngate source vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_wide4 pgate ngate source vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_wide5 pgate ngate source vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_wide6 pgate ngate source vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_wide7 pgate ngate source vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_wide8 pgate ngate source vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The set resistor is res_high_po, because res_xhigh_po here can settle at a false operating point
* of megavolts when the core has no current. 350 kOhm with n Ut ln 8 gives 0.2 uA.
xr_set1 source set1 vss sky130_fd_pr__res_high_po_0p35 l=88
xr_set2 set1 set2 vss sky130_fd_pr__res_high_po_0p35 l=88
xr_set3 set2 set3 vss sky130_fd_pr__res_high_po_0p35 l=88
xr_set4 set3 vss vss sky130_fd_pr__res_high_po_0p35 l=88

* start-up branch
* The stacked pull-up, eight w=0.42 l=8 devices that stay out of the l=20 bin with its
* negative Pclm at ss, is on while ngate is at zero. Once the core runs, xs_down sinks far more than
* the stack can give at 1.95 V, so the kick gate stays near ground. The kick path is opened by en,
* so nothing flows while the block is disabled.
xs_up1 kick_1 ngate vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs_up2 kick_2 ngate kick_1 vin sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs_up3 kick_3 ngate kick_2 vin sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs_up4 kick_4 ngate kick_3 vin sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs_up5 kick_5 ngate kick_4 vin sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs_up6 kick_6 ngate kick_5 vin sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs_up7 kick_7 ngate kick_6 vin sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs_up8 kick ngate kick_7 vin sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs_down kick ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs_inject pgate kick inject vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_gate inject en_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* core output, 0.1 uA sunk from ldo_core
xn_out ib ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the diode

* test bias, 0.5 uA into the comparator reference diode
xp_test test_src pgate vin vin sky130_fd_pr__pfet_01v8 w=13 l=2 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ 0.5 uA, set by simulation at tt
xp_test_sw ib_test testb test_src vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_test ib_test ib_test vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the 1 by 4 reference diode that each comparator copies
xn_test_off ib_test testb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* disable switches
xoff_p pgate en_on vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_n ngate enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias
