* test_mux

.subckt test_mux vin vout atb test_on vss

* local inverter
xinvp test_off test_on vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn test_off test_on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* transmission gate
* Both devices are 0.5 um long, which gives 6 to 12 kOhm on and at most about 10 pA
* off. A minimum-length pfet would leak 20 nA at the fast corner with atb at vin.
xpass_p atb test_off vout vin sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ does most of the work, since at 1.5 V the nfet has 0.3 V of drive
xpass_n atb test_on vout vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends test_mux
