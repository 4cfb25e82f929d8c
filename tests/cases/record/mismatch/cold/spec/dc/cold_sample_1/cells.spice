* The cells of bench dc
.subckt cout vout vss
c1 vout vss 100p
.ends cout

.subckt divider vout vfb vss
r1 vout vfb 1.2meg
r2 vfb vss 1.2meg
.ends divider
