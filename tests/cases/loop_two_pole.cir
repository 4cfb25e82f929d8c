* Known two-pole loop behind the loop bench's probe nodes

.param gain=1000 first_pole=1k second_pole=1meg

* the strap as in ldo_core, on a model of the same name
.model sky130_fd_pr__res_generic_m1 r rsh=1

.subckt known_core unused
rgate pg pass sky130_fd_pr__res_generic_m1 w=1 l=1

* inverting first stage with its pole
gfirst stage 0 pass 0 1m
rfirst stage 0 {gain*1k}
cfirst stage 0 {1/(6.283185307*first_pole*gain*1k)}

* unity second stage with its pole
gsecond 0 pg stage 0 10u
rsecond pg 0 100k
csecond pg 0 {1/(6.283185307*second_pole*100k)}
.ends known_core

.subckt known_top vout
xcore 0 known_core
rout vout 0 1k
.ends known_top

xdut vout known_top
iload vout 0 0
