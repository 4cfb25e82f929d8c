* divider

.subckt divider vout vfb vss

* Split each half into four segments of about 300 kOhm, so the voltage coefficient term of
* res_xhigh_po stays small and gives it no room for a false operating point.
xr_top1 vout top1 vss sky130_fd_pr__res_xhigh_po_0p35 l=40
xr_top2 top1 top2 vss sky130_fd_pr__res_xhigh_po_0p35 l=40
xr_top3 top2 top3 vss sky130_fd_pr__res_xhigh_po_0p35 l=40
xr_top4 top3 vfb vss sky130_fd_pr__res_xhigh_po_0p35 l=40
xr_bot1 vfb bot1 vss sky130_fd_pr__res_xhigh_po_0p35 l=40
xr_bot2 bot1 bot2 vss sky130_fd_pr__res_xhigh_po_0p35 l=40
xr_bot3 bot2 bot3 vss sky130_fd_pr__res_xhigh_po_0p35 l=40
xr_bot4 bot3 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=40
.ends divider
