* a node held only by a resistor of exactly 1 GOhm
.subckt stand_in VDD GND
XM1 VDD VDD GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
R1 NW VDD 1g
C1 NW GND 1f
.ends
