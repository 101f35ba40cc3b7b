* bias_tc fixture: a core resistor of three res_xhigh_po lines, a res_high_po line and a transistor
.subckt bias VDD GND IBN1 IBN2 IBP1 IBP2
xtail A PG NS GND n5v_fixture
xload NS GND GND xres_fixture
xfeedback PG GND GND hres_fixture
.ends

* xres_fixture: sky130_fd_pr__res_xhigh_po_0p35 l=10 named in a comment
.subckt xres_fixture A B SUB
XR1 A J1 SUB sky130_fd_pr__res_xhigh_po_0p35 l=10
XSEG J1 J2 SUB sky130_fd_pr__res_xhigh_po_1p41 l=25
xplain J2 B SUB sky130_fd_pr__res_xhigh_po w=0.35 L=40 mult=1
.ends

.subckt hres_fixture A B SUB
XR1 A B SUB sky130_fd_pr__res_high_po_0p35 l=10
.ends

.subckt n5v_fixture D G S B
XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
.ends
