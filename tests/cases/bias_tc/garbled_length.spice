* bias_tc fixture: a length with a unit
.subckt bias VDD GND IBN1 IBN2 IBP1 IBP2
xload NS GND GND xres_fixture
.ends

.subckt xres_fixture A B SUB
XR1 A J1 SUB sky130_fd_pr__res_xhigh_po_0p35 l=10
XR2 J1 B SUB sky130_fd_pr__res_xhigh_po_0p35 l=10u
.ends
