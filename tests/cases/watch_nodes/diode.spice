* K reaches a res_xhigh_po and a diode
.subckt diode A GND
XR1 A K GND sky130_fd_pr__res_xhigh_po_0p35 l=22.6
XD1 GND K sky130_fd_pr__diode_pw2nd_05v5 area=1
.ends
