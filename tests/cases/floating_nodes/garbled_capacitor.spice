* a capacitor with one node, whose value would otherwise read as a node
.subckt garbled_capacitor VDD GND
XM1 VDD VDD GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
C1 VDD 1f
.ends
