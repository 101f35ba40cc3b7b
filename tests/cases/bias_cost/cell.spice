* cell, extracted by Magic
.subckt cell A B G VDD GND
X0 A G n1 GND sky130_fd_pr__nfet_g5v0d10v5 ad=0.56 pd=4.56 as=1.12 ps=8.56 w=2 l=0.5
X1 n1 G A GND sky130_fd_pr__nfet_g5v0d10v5 ad=1.12 pd=8.56 as=0.56 ps=4.56 w=2 l=0.5
X2 A G n1 GND sky130_fd_pr__nfet_g5v0d10v5 ad=0.56 pd=4.56 as=1.12 ps=8.56 w=2 l=1
X3 GND GND GND GND sky130_fd_pr__nfet_g5v0d10v5 ad=0.56 pd=4.56 as=1.2k ps=8.56 w=2 l=0.5
X4 B j1 GND sky130_fd_pr__res_high_po_0p35 l=44.705
X5 j2 j1 GND sky130_fd_pr__res_high_po_0p35 l=44.705
X6 j2 n1 GND sky130_fd_pr__res_high_po_0p35 l=44.7
X7 VDD j3 GND sky130_fd_pr__res_xhigh_po_0p35 l=10
X8 j3 n2 GND sky130_fd_pr__res_high_po_0p35 l=10
X9 n2 G sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Rw0 A A_w1 2.5
Rw1 A_w1 A_w2 2.5
Rw2 n2 n2_w 1.5
Cw0 GND j1 1e-16
Cw1 j2 n1 2e-16
Cw2 A_w1 A 3e-16
Cw3 GND A_w2 4e-16
.ends cell
