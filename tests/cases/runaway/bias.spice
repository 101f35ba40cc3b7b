* bias: written by scripts/netlist.tcl -block at 0c58dd9
.subckt bias VDD GND IBN1 IBN2 IBP1 IBP2
*.PININFO VDD:B GND:B IBN1:B IBN2:B IBP1:B IBP2:B
xcore X0 PG VDD A PG VDD VDD cp_p5v_w20_l3_nf6_abba
xc0 NG PGC X0 VDD p5v_w20_l050_nf2_ring
xmirror NG IBP1 GND GND mr_n5v_w2_l4_nf2_r4to9_cc
xm24 A NG NS GND n5v_w8_l4_nf16
xr NS GND GND xres_w035_sq530
xm23 FD PG VDD VDD p5v_w20_l3_nf12_ring
xmf FD A PG PG VDD GND n5v_w8_l1_nf1_iso
xrf1 PG PGC GND xres_w035_sq1400
xrf2 PGC GND GND xres_w035_sq8600_s60
xibn1 XN1 PG VDD VDD p5v_w20_l3_nf18_ring
xcn1 IBN1 PGC XN1 VDD p5v_w5_l050_nf3_ring
xibn2 XN2 PG VDD VDD p5v_w20_l3_nf24_ring
xcn2 IBN2 PGC XN2 VDD p5v_w5_l050_nf4_ring
xibp2 XP2 PG VDD VDD p5v_w20_l3_nf36_ring
xcp2 IBP2 PGC XP2 VDD p5v_w5_l050_nf6_ring
.ends

* cp_p5v_w20_l3_nf6_abba: written by arotile::cc_pair -type pfet_g5v0d10v5 -w 20 -l 3 -nf 6 -pattern abba
.subckt cp_p5v_w20_l3_nf6_abba DA GA SA DB GB SB B
XA DA GA SA B sky130_fd_pr__pfet_g5v0d10v5 w=240 l=3
XB DB GB SB B sky130_fd_pr__pfet_g5v0d10v5 w=240 l=3
.ends

* p5v_w20_l050_nf2_ring: written by arotile::mos -type pfet_g5v0d10v5 -w 20 -l 0.5 -nf 2 -guard 1 -isolated 0
.subckt p5v_w20_l050_nf2_ring D G S B
XM1 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5
XM2 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5
.ends

* mr_n5v_w2_l4_nf2_r4to9_cc: written by arotile::mirror -type nfet_g5v0d10v5 -w 2 -l 4 -nf 2 -ratio 4:9 -placement centroid -guard 0
.subckt mr_n5v_w2_l4_nf2_r4to9_cc IN OUT S B
XIN IN IN S B sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4
XOUT OUT IN S B sky130_fd_pr__nfet_g5v0d10v5 w=36 l=4
.ends

* n5v_w8_l4_nf16: written by arotile::mos -type nfet_g5v0d10v5 -w 8 -l 4 -nf 16 -guard 0 -isolated 0
.subckt n5v_w8_l4_nf16 D G S B
XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
XM2 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
XM3 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
XM4 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
XM5 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
XM6 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
XM7 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
XM8 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
XM9 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
XM10 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
XM11 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
XM12 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
XM13 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
XM14 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
XM15 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
XM16 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
.ends

* xres_w035_sq530: written by arotile::xres -w 0.35 -squares 530 -segment 25
.subckt xres_w035_sq530 A B SUB
XR1 A J1 SUB sky130_fd_pr__res_xhigh_po_0p35 l=23.19
XR2 J1 J2 SUB sky130_fd_pr__res_xhigh_po_0p35 l=23.19
XR3 J2 J3 SUB sky130_fd_pr__res_xhigh_po_0p35 l=23.19
XR4 J3 J4 SUB sky130_fd_pr__res_xhigh_po_0p35 l=23.19
XR5 J4 J5 SUB sky130_fd_pr__res_xhigh_po_0p35 l=23.185
XR6 J5 J6 SUB sky130_fd_pr__res_xhigh_po_0p35 l=23.185
XR7 J6 J7 SUB sky130_fd_pr__res_xhigh_po_0p35 l=23.185
XR8 J7 B SUB sky130_fd_pr__res_xhigh_po_0p35 l=23.185
.ends

* p5v_w20_l3_nf12_ring: written by arotile::mos -type pfet_g5v0d10v5 -w 20 -l 3 -nf 12 -guard 1 -isolated 0
.subckt p5v_w20_l3_nf12_ring D G S B
XM1 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM2 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM3 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM4 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM5 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM6 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM7 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM8 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM9 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM10 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM11 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM12 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
.ends

* n5v_w8_l1_nf1_iso: written by arotile::mos -type nfet_g5v0d10v5 -w 8 -l 1 -nf 1 -guard 1 -isolated 1
.subckt n5v_w8_l1_nf1_iso D G S B NW GR
XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1
.ends

* xres_w035_sq1400: written by arotile::xres -w 0.35 -squares 1400 -segment 25
.subckt xres_w035_sq1400 A B SUB
XR1 A J1 SUB sky130_fd_pr__res_xhigh_po_0p35 l=24.5
XR2 J1 J2 SUB sky130_fd_pr__res_xhigh_po_0p35 l=24.5
XR3 J2 J3 SUB sky130_fd_pr__res_xhigh_po_0p35 l=24.5
XR4 J3 J4 SUB sky130_fd_pr__res_xhigh_po_0p35 l=24.5
XR5 J4 J5 SUB sky130_fd_pr__res_xhigh_po_0p35 l=24.5
XR6 J5 J6 SUB sky130_fd_pr__res_xhigh_po_0p35 l=24.5
XR7 J6 J7 SUB sky130_fd_pr__res_xhigh_po_0p35 l=24.5
XR8 J7 J8 SUB sky130_fd_pr__res_xhigh_po_0p35 l=24.5
XR9 J8 J9 SUB sky130_fd_pr__res_xhigh_po_0p35 l=24.5
XR10 J9 J10 SUB sky130_fd_pr__res_xhigh_po_0p35 l=24.5
XR11 J10 J11 SUB sky130_fd_pr__res_xhigh_po_0p35 l=24.5
XR12 J11 J12 SUB sky130_fd_pr__res_xhigh_po_0p35 l=24.5
XR13 J12 J13 SUB sky130_fd_pr__res_xhigh_po_0p35 l=24.5
XR14 J13 J14 SUB sky130_fd_pr__res_xhigh_po_0p35 l=24.5
XR15 J14 J15 SUB sky130_fd_pr__res_xhigh_po_0p35 l=24.5
XR16 J15 J16 SUB sky130_fd_pr__res_xhigh_po_0p35 l=24.5
XR17 J16 J17 SUB sky130_fd_pr__res_xhigh_po_0p35 l=24.5
XR18 J17 J18 SUB sky130_fd_pr__res_xhigh_po_0p35 l=24.5
XR19 J18 J19 SUB sky130_fd_pr__res_xhigh_po_0p35 l=24.5
XR20 J19 B SUB sky130_fd_pr__res_xhigh_po_0p35 l=24.5
.ends

* xres_w035_sq8600_s60: written by arotile::xres -w 0.35 -squares 8600 -segment 60
.subckt xres_w035_sq8600_s60 A B SUB
XR1 A J1 SUB sky130_fd_pr__res_xhigh_po_0p35 l=59.02
XR2 J1 J2 SUB sky130_fd_pr__res_xhigh_po_0p35 l=59.02
XR3 J2 J3 SUB sky130_fd_pr__res_xhigh_po_0p35 l=59.02
XR4 J3 J4 SUB sky130_fd_pr__res_xhigh_po_0p35 l=59.02
XR5 J4 J5 SUB sky130_fd_pr__res_xhigh_po_0p35 l=59.02
XR6 J5 J6 SUB sky130_fd_pr__res_xhigh_po_0p35 l=59.02
XR7 J6 J7 SUB sky130_fd_pr__res_xhigh_po_0p35 l=59.02
XR8 J7 J8 SUB sky130_fd_pr__res_xhigh_po_0p35 l=59.02
XR9 J8 J9 SUB sky130_fd_pr__res_xhigh_po_0p35 l=59.02
XR10 J9 J10 SUB sky130_fd_pr__res_xhigh_po_0p35 l=59.02
XR11 J10 J11 SUB sky130_fd_pr__res_xhigh_po_0p35 l=59.02
XR12 J11 J12 SUB sky130_fd_pr__res_xhigh_po_0p35 l=59.02
XR13 J12 J13 SUB sky130_fd_pr__res_xhigh_po_0p35 l=59.02
XR14 J13 J14 SUB sky130_fd_pr__res_xhigh_po_0p35 l=59.02
XR15 J14 J15 SUB sky130_fd_pr__res_xhigh_po_0p35 l=59.02
XR16 J15 J16 SUB sky130_fd_pr__res_xhigh_po_0p35 l=59.02
XR17 J16 J17 SUB sky130_fd_pr__res_xhigh_po_0p35 l=59.02
XR18 J17 J18 SUB sky130_fd_pr__res_xhigh_po_0p35 l=59.02
XR19 J18 J19 SUB sky130_fd_pr__res_xhigh_po_0p35 l=59.02
XR20 J19 J20 SUB sky130_fd_pr__res_xhigh_po_0p35 l=59.02
XR21 J20 J21 SUB sky130_fd_pr__res_xhigh_po_0p35 l=59.02
XR22 J21 J22 SUB sky130_fd_pr__res_xhigh_po_0p35 l=59.02
XR23 J22 J23 SUB sky130_fd_pr__res_xhigh_po_0p35 l=59.02
XR24 J23 J24 SUB sky130_fd_pr__res_xhigh_po_0p35 l=59.02
XR25 J24 J25 SUB sky130_fd_pr__res_xhigh_po_0p35 l=59.02
XR26 J25 J26 SUB sky130_fd_pr__res_xhigh_po_0p35 l=59.02
XR27 J26 J27 SUB sky130_fd_pr__res_xhigh_po_0p35 l=59.02
XR28 J27 J28 SUB sky130_fd_pr__res_xhigh_po_0p35 l=59.02
XR29 J28 J29 SUB sky130_fd_pr__res_xhigh_po_0p35 l=59.02
XR30 J29 J30 SUB sky130_fd_pr__res_xhigh_po_0p35 l=59.02
XR31 J30 J31 SUB sky130_fd_pr__res_xhigh_po_0p35 l=59.02
XR32 J31 J32 SUB sky130_fd_pr__res_xhigh_po_0p35 l=59.02
XR33 J32 J33 SUB sky130_fd_pr__res_xhigh_po_0p35 l=59.02
XR34 J33 J34 SUB sky130_fd_pr__res_xhigh_po_0p35 l=59.02
XR35 J34 J35 SUB sky130_fd_pr__res_xhigh_po_0p35 l=59.02
XR36 J35 J36 SUB sky130_fd_pr__res_xhigh_po_0p35 l=59.02
XR37 J36 J37 SUB sky130_fd_pr__res_xhigh_po_0p35 l=59.02
XR38 J37 J38 SUB sky130_fd_pr__res_xhigh_po_0p35 l=59.02
XR39 J38 J39 SUB sky130_fd_pr__res_xhigh_po_0p35 l=59.02
XR40 J39 J40 SUB sky130_fd_pr__res_xhigh_po_0p35 l=59.02
XR41 J40 J41 SUB sky130_fd_pr__res_xhigh_po_0p35 l=59.02
XR42 J41 J42 SUB sky130_fd_pr__res_xhigh_po_0p35 l=59.02
XR43 J42 J43 SUB sky130_fd_pr__res_xhigh_po_0p35 l=59.02
XR44 J43 J44 SUB sky130_fd_pr__res_xhigh_po_0p35 l=59.02
XR45 J44 J45 SUB sky130_fd_pr__res_xhigh_po_0p35 l=59.02
XR46 J45 J46 SUB sky130_fd_pr__res_xhigh_po_0p35 l=59.02
XR47 J46 J47 SUB sky130_fd_pr__res_xhigh_po_0p35 l=59.02
XR48 J47 J48 SUB sky130_fd_pr__res_xhigh_po_0p35 l=59.015
XR49 J48 J49 SUB sky130_fd_pr__res_xhigh_po_0p35 l=59.015
XR50 J49 J50 SUB sky130_fd_pr__res_xhigh_po_0p35 l=59.015
XR51 J50 B SUB sky130_fd_pr__res_xhigh_po_0p35 l=59.015
.ends

* p5v_w20_l3_nf18_ring: written by arotile::mos -type pfet_g5v0d10v5 -w 20 -l 3 -nf 18 -guard 1 -isolated 0
.subckt p5v_w20_l3_nf18_ring D G S B
XM1 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM2 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM3 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM4 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM5 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM6 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM7 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM8 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM9 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM10 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM11 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM12 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM13 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM14 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM15 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM16 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM17 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM18 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
.ends

* p5v_w5_l050_nf3_ring: written by arotile::mos -type pfet_g5v0d10v5 -w 5 -l 0.5 -nf 3 -guard 1 -isolated 0
.subckt p5v_w5_l050_nf3_ring D G S B
XM1 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5
XM2 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5
XM3 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5
.ends

* p5v_w20_l3_nf24_ring: written by arotile::mos -type pfet_g5v0d10v5 -w 20 -l 3 -nf 24 -guard 1 -isolated 0
.subckt p5v_w20_l3_nf24_ring D G S B
XM1 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM2 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM3 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM4 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM5 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM6 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM7 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM8 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM9 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM10 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM11 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM12 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM13 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM14 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM15 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM16 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM17 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM18 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM19 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM20 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM21 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM22 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM23 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM24 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
.ends

* p5v_w5_l050_nf4_ring: written by arotile::mos -type pfet_g5v0d10v5 -w 5 -l 0.5 -nf 4 -guard 1 -isolated 0
.subckt p5v_w5_l050_nf4_ring D G S B
XM1 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5
XM2 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5
XM3 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5
XM4 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5
.ends

* p5v_w20_l3_nf36_ring: written by arotile::mos -type pfet_g5v0d10v5 -w 20 -l 3 -nf 36 -guard 1 -isolated 0
.subckt p5v_w20_l3_nf36_ring D G S B
XM1 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM2 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM3 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM4 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM5 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM6 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM7 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM8 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM9 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM10 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM11 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM12 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM13 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM14 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM15 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM16 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM17 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM18 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM19 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM20 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM21 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM22 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM23 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM24 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM25 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM26 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM27 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM28 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM29 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM30 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM31 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM32 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM33 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM34 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM35 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
XM36 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3
.ends

* p5v_w5_l050_nf6_ring: written by arotile::mos -type pfet_g5v0d10v5 -w 5 -l 0.5 -nf 6 -guard 1 -isolated 0
.subckt p5v_w5_l050_nf6_ring D G S B
XM1 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5
XM2 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5
XM3 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5
XM4 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5
XM5 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5
XM6 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5
.ends
