* the deep n-well of an isolated p-well whose tap strap reaches no pin, cut
* down from signoff's extraction of the bias at 60f7c03
.subckt deep_nwell VDD GND PG A
XMF fd A PG PG sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1
XM23 VDD PG fd VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5
XRF PG GND GND sky130_fd_pr__res_xhigh_po_0p35 l=56.44
Cw11 GND well_374_95_1_12_dw 1.61346e-14
Cw63 a well_374_95_1_12_dw 3.9005e-16
Cw81 pg well_374_95_1_12_dw 8.75711e-15
Rfloat0 well_374_95_1_12_dw 0 1e15
.ends
