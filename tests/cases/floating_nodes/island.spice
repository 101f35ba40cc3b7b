* two resistors and a channel that join each other and no pin
.subckt island VDD GND
XR1 J1 J2 GND sky130_fd_pr__res_xhigh_po_0p35 l=22.6
R1 J2 J3 100
XM1 J3 VDD J4 GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
C1 J4 VDD 1f
.ends
