* the same 150 um nfet_03v3_nvt split into two 75 um lines, must simulate
.subckt nvt_two_lines_150um D G S B
XM1 D G S B sky130_fd_pr__nfet_03v3_nvt w=75 l=0.9 nf=5
XM2 D G S B sky130_fd_pr__nfet_03v3_nvt w=75 l=0.9 nf=5
.ends
