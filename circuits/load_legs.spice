* load_legs

.subckt load_legs vout leg0 leg1 leg2 leg3 vss

* Each leg is sized to draw 2.4 % under its nominal current at 27 C, which
* centres the resistor spread (res low at -20 C to res high at 85 C) on it.

* 10 uA leg
xr0a vout s0a vss sky130_fd_pr__res_high_po_1p41 l=131.7 $ long body keeps both heads under 1 % of the leg
xr0b s0a s0b vss sky130_fd_pr__res_high_po_1p41 l=131.7
xr0c s0b s0c vss sky130_fd_pr__res_high_po_1p41 l=131.7
xr0d s0c d0 vss sky130_fd_pr__res_high_po_1p41 l=131.7
xsw0 d0 leg0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 % of the leg at 1.5 V gate drive

* 0.5 mA leg, two 0.25 mA units
xr1a vout d1 vss sky130_fd_pr__res_high_po_2p85 l=41.65 $ unit segment, head 2.4 % of its resistance
xr1b vout d1 vss sky130_fd_pr__res_high_po_2p85 l=41.65
xsw1 d1 leg1 vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ 30 um for each unit, 0.8 % of the leg

* 1 mA leg, four units
xr2a vout d2 vss sky130_fd_pr__res_high_po_2p85 l=41.65
xr2b vout d2 vss sky130_fd_pr__res_high_po_2p85 l=41.65
xr2c vout d2 vss sky130_fd_pr__res_high_po_2p85 l=41.65
xr2d vout d2 vss sky130_fd_pr__res_high_po_2p85 l=41.65
xsw2 d2 leg2 vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54

* 1.5 mA leg, six units
xr3a vout d3 vss sky130_fd_pr__res_high_po_2p85 l=41.65
xr3b vout d3 vss sky130_fd_pr__res_high_po_2p85 l=41.65
xr3c vout d3 vss sky130_fd_pr__res_high_po_2p85 l=41.65
xr3d vout d3 vss sky130_fd_pr__res_high_po_2p85 l=41.65
xr3e vout d3 vss sky130_fd_pr__res_high_po_2p85 l=41.65
xr3f vout d3 vss sky130_fd_pr__res_high_po_2p85 l=41.65
xsw3 d3 leg3 vss vss sky130_fd_pr__nfet_01v8 w=180 l=0.15 nf=36 ad=26.1 as=27.55 pd=190.44 ps=201.02
.ends load_legs
