* test_string

.subckt test_string vout tap_under tap_over test_on vss

* The string uses res_high_po rather than res_xhigh_po, whose ngspice model loses
* its temperature coefficient and can settle on a false operating point. Lengths
* include the 0.72 kOhm head of every segment and the foot switch, so that
* tap_under is 0.6/1.10 and tap_over is 0.6/1.30 of vout.

* upper section
xtop1 vout top1 vss sky130_fd_pr__res_high_po_0p35 l=53.84 $ 600 kOhm in all, 2 uA at 1.2 V
xtop2 top1 top2 vss sky130_fd_pr__res_high_po_0p35 l=53.84
xtop3 top2 top3 vss sky130_fd_pr__res_high_po_0p35 l=53.84
xtop4 top3 top4 vss sky130_fd_pr__res_high_po_0p35 l=53.84
xtop5 top4 tap_under vss sky130_fd_pr__res_high_po_0p35 l=53.84

* between the taps
xmid tap_under tap_over vss sky130_fd_pr__res_high_po_0p35 l=49.63

* lower section
xbot1 tap_over bot1 vss sky130_fd_pr__res_high_po_0p35 l=54.60
xbot2 bot1 bot2 vss sky130_fd_pr__res_high_po_0p35 l=54.60
xbot3 bot2 bot3 vss sky130_fd_pr__res_high_po_0p35 l=54.60
xbot4 bot3 bot4 vss sky130_fd_pr__res_high_po_0p35 l=54.60
xbot5 bot4 foot vss sky130_fd_pr__res_high_po_0p35 l=54.60

* foot switch
xfoot foot test_on vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 0.5 kOhm, 0.2 % of the lower section
.ends test_string
