* bias_tc fixture: no res_xhigh_po line
.subckt bias VDD GND IBN1 IBN2 IBP1 IBP2
xload NS GND GND hres_fixture
.ends

.subckt hres_fixture A B SUB
XR1 A B SUB sky130_fd_pr__res_high_po_0p35 l=10
.ends
