* a transistor with three nodes
.subckt garbled_nodes VDD GND
XM1 VDD GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
.ends
