* one 150 um nfet_03v3_nvt line, past the native model bins, must be refused
.subckt nvt_one_line_150um D G S B
XM1 D G S B sky130_fd_pr__nfet_03v3_nvt w=150 l=0.9 nf=10
.ends
