* device line without a .subckt, must be refused
XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=2
.ends
