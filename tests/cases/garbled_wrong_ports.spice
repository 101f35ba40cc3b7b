* ports other than D G S B, must be refused
.subckt garbled_wrong_ports DRAIN GATE SOURCE BODY
XM1 DRAIN GATE SOURCE BODY sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=2
.ends
