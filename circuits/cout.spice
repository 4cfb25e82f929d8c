* cout

.subckt cout vout vss

* 20 units of 5 pF
xc1 vout vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc2 vout vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc3 vout vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc4 vout vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc5 vout vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc6 vout vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc7 vout vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc8 vout vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc9 vout vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc10 vout vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc11 vout vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc12 vout vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc13 vout vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc14 vout vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc15 vout vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc16 vout vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc17 vout vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc18 vout vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc19 vout vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc20 vout vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends cout
