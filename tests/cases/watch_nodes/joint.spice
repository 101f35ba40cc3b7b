* J1 joins two res_xhigh_po segments and nothing else
.subckt joint A B SUB
XR1 A J1 SUB sky130_fd_pr__res_xhigh_po_0p35 l=22.6
XR2 J1 B SUB sky130_fd_pr__res_xhigh_po_0p35 l=22.6
.ends
