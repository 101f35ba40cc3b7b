* a 4 um pfet_g5v0d10v5 line of two fingers at L = 0.5 um has no usable model, which is why arotile writes one line per finger
.subckt pfet_one_line_4um_nf2 D G S B
XM1 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=2
.ends
