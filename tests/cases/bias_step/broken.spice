* the stand-in with an instance of a subcircuit that is defined nowhere
.subckt bias VDD GND IBN1 IBN2 IBP1 IBP2
e1 x GND VDD GND 0.04
r1 x y @R@
l1 y ns 63.33m
c1 ns GND 1n
xbad ns GND nomodel
.ends
