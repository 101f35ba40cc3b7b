* 230 um pfet_g5v0d10v5 switch at L = 0.5 um, for the 53 Ohm hand figure
.subckt pfet_switch_230um D G S B
XM1 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=230 l=0.5 nf=23
.ends
