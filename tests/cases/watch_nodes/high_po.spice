* N joins a res_xhigh_po and a res_high_po
.subckt high_po A B SUB
XR1 A N SUB sky130_fd_pr__res_xhigh_po_0p35 l=22.6
XR2 N B SUB sky130_fd_pr__res_high_po_0p35 l=10
.ends
