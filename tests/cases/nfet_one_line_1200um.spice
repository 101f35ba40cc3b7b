* one 1200 um nfet_g5v0d10v5 line, wider than any model bin, must be refused
.subckt nfet_one_line_1200um D G S B
XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=1200 l=0.5 nf=12
.ends
