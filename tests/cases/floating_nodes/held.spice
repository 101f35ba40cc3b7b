* every node reaches a pin: through a resistor, a channel, a port written
* in another case, or a resistor of just under 1 GOhm
.subckt held VDD GND OUT
XR1 VDD J1 GND sky130_fd_pr__res_xhigh_po_0p35 l=22.6
XR2 J1 D GND sky130_fd_pr__res_high_po_0p35 l=10
XM1 D G S GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
XM2 S G gnd GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
XM3 G G vdd VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XC1 OUT G sky130_fd_pr__cap_mim_m3_1 w=30 l=30
R1 OUT LEAK 999.9meg
R2 LEAK GND 1k
C1 LEAK GND 1f
.ends
