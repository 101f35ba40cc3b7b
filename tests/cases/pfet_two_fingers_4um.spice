* the same 4 um pfet_g5v0d10v5 written as arotile writes it, one line per finger
.subckt pfet_two_fingers_4um D G S B
XM1 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
XM2 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
.ends
