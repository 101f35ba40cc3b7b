* a cell placed with fewer nodes than it has ports
.subckt garbled_ports A B SUB
xr A B sky130_cell
.ends

.subckt sky130_cell A B SUB
XR1 A B SUB sky130_fd_pr__res_xhigh_po_0p35 l=22.6
.ends
