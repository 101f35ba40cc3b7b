* a res_xhigh_po with one node left out
.subckt garbled_nodes A B SUB
XR1 A SUB sky130_fd_pr__res_xhigh_po_0p35 l=22.6
.ends
