* D reaches a res_xhigh_po and the drain of a MOSFET
.subckt drain IN G GND
XR1 IN D GND sky130_fd_pr__res_xhigh_po_0p35 l=22.6
XM1 D G GND GND sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
.ends
