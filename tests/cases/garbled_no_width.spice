* device line without w=, must be refused
.subckt garbled_no_width D G S B
XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 l=0.5 nf=2
.ends
