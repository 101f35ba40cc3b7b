* a block over two levels of cells, written in mixed case as ngspice reads
* names regardless of it
.subckt nested IN OUT GND
xline IN MID GND line
xgate OUT MID GND gate_cell
xload mid OUT GND line
xtail OUT TAIL GND line
xdrain TAIL GND GND drain_cell
.ends

.subckt line A B SUB
xfirst A J1 SUB segment
xsecond j1 B SUB segment
.ends

.subckt segment A B SUB
XR1 A J1 SUB sky130_fd_pr__res_xhigh_po_0p35 l=22.6
XR2 J1 B SUB sky130_fd_pr__res_xhigh_po_0p35 l=22.6
.ends

.subckt gate_cell D G S
XM1 D G S S sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
.ends

.subckt drain_cell D S B
XM1 D S S B sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
.ends
