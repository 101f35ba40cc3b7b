* the same 1200 um nfet_g5v0d10v5 split into two 600 um lines, must simulate
.subckt nfet_two_lines_1200um D G S B
XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=600 l=0.5 nf=6
XM2 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=600 l=0.5 nf=6
.ends
