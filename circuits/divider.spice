* divider

.subckt divider vout vfb vss

* Clamp every node of the string with a small n-well-free junction to vss. The voltage
* coefficient of res_xhigh_po makes a segment's body resistance negative near 280 V, so the
* model has a false operating point with vfb near 960 V, which a .nodeset alone did not keep
* every operating point out of. The junctions hold each node below their 12.7 V breakdown,
* where every segment stays positive, and leak femtoamperes at 1.2 V.
* The clamps are native (nvt) junctions. The kit's diode models step their sidewall charge at
* half of php in forward bias, which is 0.1 V for pw2nd_05v5. With vout pulled below ground
* before start-up (about -0.39 V under a 10 uA current load), the string's nodes crossed -0.1 V
* and ngspice's time step collapsed there. The nvt junction's step sits at 0.5 V.
xd_top1 vss top1 sky130_fd_pr__diode_pw2nd_05v5_nvt area=0.25 perim=2
xd_top2 vss top2 sky130_fd_pr__diode_pw2nd_05v5_nvt area=0.25 perim=2
xd_top3 vss top3 sky130_fd_pr__diode_pw2nd_05v5_nvt area=0.25 perim=2
xd_vfb vss vfb sky130_fd_pr__diode_pw2nd_05v5_nvt area=0.25 perim=2
xd_bot1 vss bot1 sky130_fd_pr__diode_pw2nd_05v5_nvt area=0.25 perim=2
xd_bot2 vss bot2 sky130_fd_pr__diode_pw2nd_05v5_nvt area=0.25 perim=2
xd_bot3 vss bot3 sky130_fd_pr__diode_pw2nd_05v5_nvt area=0.25 perim=2

* Split each half into four segments of about 300 kOhm
xr_top1 vout top1 vss sky130_fd_pr__res_xhigh_po_0p35 l=40
xr_top2 top1 top2 vss sky130_fd_pr__res_xhigh_po_0p35 l=40
xr_top3 top2 top3 vss sky130_fd_pr__res_xhigh_po_0p35 l=40
xr_top4 top3 vfb vss sky130_fd_pr__res_xhigh_po_0p35 l=40
xr_bot1 vfb bot1 vss sky130_fd_pr__res_xhigh_po_0p35 l=40
xr_bot2 bot1 bot2 vss sky130_fd_pr__res_xhigh_po_0p35 l=40
xr_bot3 bot2 bot3 vss sky130_fd_pr__res_xhigh_po_0p35 l=40
xr_bot4 bot3 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=40
.ends divider
