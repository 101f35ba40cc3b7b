* G reaches a res_xhigh_po, a gate, a capacitor and a resistor's substrate
* pin; H reaches a res_xhigh_po and the gate of a device written as an M line
.subckt gate IN OUT GND
XR1 IN G GND sky130_fd_pr__res_xhigh_po_0p35 l=22.6
XM1 OUT G GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
XC1 G GND sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XR2 IN OUT G sky130_fd_pr__res_high_po_0p35 l=10
XR3 IN H GND sky130_fd_pr__res_xhigh_po_0p35 l=22.6
M2 OUT H GND GND nmos_stand_in w=1 l=1
.ends
