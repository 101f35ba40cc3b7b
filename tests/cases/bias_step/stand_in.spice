* behavioural stand-in of the bias: NS follows 4 % of VDD through a series
* RLC of 20 kHz, whose R sets the damping
.subckt bias VDD GND IBN1 IBN2 IBP1 IBP2
e1 x GND VDD GND 0.04
r1 x y @R@
l1 y ns 63.33m
c1 ns GND 1n
.ends
