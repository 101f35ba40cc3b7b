* ubc_n: written by scripts/netlist.tcl -block at 0c58dd9
.subckt ubc_n VS OUT IBN1 IBN2 VDD GND
*.PININFO VS:B OUT:B IBN1:B IBN2:B VDD:B GND:B
xpair IBN2 IBN2 VS IBN1 IBN2 GND GND cp_n5v_w4_l4_nf2_abba
xm7 Y IBN1 GND GND n5v_w1_l1_nf1
xm8 Y IBN1 VDD VDD p5v_w2_l050_nf1
xm9 OUT Y GND GND n5v_w2_l050_nf1
xm10 OUT Y VDD VDD p5v_w4_l050_nf1
xres Y F GND xres_w035_sq194
xcap IBN2 F mim_w10_l10
.ends

* cp_n5v_w4_l4_nf2_abba: written by arotile::cc_pair -type nfet_g5v0d10v5 -w 4 -l 4 -nf 2 -pattern abba
.subckt cp_n5v_w4_l4_nf2_abba DA GA SA DB GB SB B
XA DA GA SA B sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4
XB DB GB SB B sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4
.ends

* n5v_w1_l1_nf1: written by arotile::mos -type nfet_g5v0d10v5 -w 1 -l 1 -nf 1 -guard 0 -isolated 0
.subckt n5v_w1_l1_nf1 D G S B
XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
.ends

* p5v_w2_l050_nf1: written by arotile::mos -type pfet_g5v0d10v5 -w 2 -l 0.5 -nf 1 -guard 0 -isolated 0
.subckt p5v_w2_l050_nf1 D G S B
XM1 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
.ends

* n5v_w2_l050_nf1: written by arotile::mos -type nfet_g5v0d10v5 -w 2 -l 0.5 -nf 1 -guard 0 -isolated 0
.subckt n5v_w2_l050_nf1 D G S B
XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
.ends

* p5v_w4_l050_nf1: written by arotile::mos -type pfet_g5v0d10v5 -w 4 -l 0.5 -nf 1 -guard 0 -isolated 0
.subckt p5v_w4_l050_nf1 D G S B
XM1 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
.ends

* xres_w035_sq194: written by arotile::xres -w 0.35 -squares 194 -segment 25
.subckt xres_w035_sq194 A B SUB
XR1 A J1 SUB sky130_fd_pr__res_xhigh_po_0p35 l=22.635
XR2 J1 J2 SUB sky130_fd_pr__res_xhigh_po_0p35 l=22.635
XR3 J2 B SUB sky130_fd_pr__res_xhigh_po_0p35 l=22.63
.ends

* mim_w10_l10: written by arotile::mimcap -w 10 -l 10
.subckt mim_w10_l10 TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
