* every node is a port or ground, each reached only by res_xhigh_po
.subckt port A B SUB
XR1 A B SUB sky130_fd_pr__res_xhigh_po_0p35 l=22.6
XR2 B 0 SUB sky130_fd_pr__res_xhigh_po_0p35 l=22.6
.ends
