* an instance line outside any subcircuit
XR1 A J1 SUB sky130_fd_pr__res_xhigh_po_0p35 l=22.6
.subckt garbled_outside A B SUB
XR2 A B SUB sky130_fd_pr__res_xhigh_po_0p35 l=22.6
.ends
