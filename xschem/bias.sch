v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 20 0 0 {name=p2 lab=GND}
C {iopin.sym} -400 40 0 0 {name=p3 lab=IBN1}
C {iopin.sym} -400 60 0 0 {name=p4 lab=IBN2}
C {iopin.sym} -400 80 0 0 {name=p5 lab=IBP1}
C {iopin.sym} -400 100 0 0 {name=p6 lab=IBP2}
T {supply-independent core: M21 and M22 carry IR into the diode M25 and into M24, whose source sits on R; M21 feeds M25 through its cascode} -80 -50 0 0 0.2 0.2 {}
C {cp_p5v_w20_l3_nf6_abba.sym} 0 0 0 0 {name=xcore}
C {lab_pin.sym} -80 0 0 0 {name=l1 lab=X0}
C {lab_pin.sym} -80 20 0 0 {name=l2 lab=PG}
C {lab_pin.sym} -80 40 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -80 60 0 0 {name=l4 lab=A}
C {lab_pin.sym} 80 0 0 1 {name=l5 lab=PG}
C {lab_pin.sym} 80 20 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 80 40 0 1 {name=l7 lab=VDD}
C {p5v_w20_l050_nf2_ring.sym} 0 120 0 0 {name=xc0}
C {lab_pin.sym} -80 120 0 0 {name=l8 lab=NG}
C {lab_pin.sym} -80 140 0 0 {name=l9 lab=PGC}
C {lab_pin.sym} 80 120 0 1 {name=l10 lab=X0}
C {lab_pin.sym} 80 140 0 1 {name=l11 lab=VDD}
C {mr_n5v_w2_l8_nf2_r4to9_cc.sym} 0 240 0 0 {name=xmirror}
C {lab_pin.sym} -80 240 0 0 {name=l12 lab=NG}
C {lab_pin.sym} -80 260 0 0 {name=l13 lab=IBP1}
C {lab_pin.sym} 80 240 0 1 {name=l14 lab=GND}
C {lab_pin.sym} 80 260 0 1 {name=l15 lab=GND}
C {n5v_w8_l8_nf16.sym} 0 360 0 0 {name=xm24}
C {lab_pin.sym} -80 360 0 0 {name=l16 lab=A}
C {lab_pin.sym} -80 380 0 0 {name=l17 lab=NG}
C {lab_pin.sym} 80 360 0 1 {name=l18 lab=NS}
C {lab_pin.sym} 80 380 0 1 {name=l19 lab=GND}
C {xres_w035_sq530_s100.sym} 0 480 0 0 {name=xr}
C {lab_pin.sym} -80 480 0 0 {name=l20 lab=NS}
C {lab_pin.sym} -80 500 0 0 {name=l21 lab=GND}
C {lab_pin.sym} 80 480 0 1 {name=l22 lab=GND}
T {gate drive without a PMOS diode: the isolated follower MF holds PG one VGS under A, fed by M23 and loaded by RF, whose tap PGC biases the cascodes} -80 550 0 0 0.2 0.2 {}
C {p5v_w20_l050_nf13_ring.sym} 0 600 0 0 {name=xm23}
C {lab_pin.sym} -80 600 0 0 {name=l23 lab=FD}
C {lab_pin.sym} -80 620 0 0 {name=l24 lab=PG}
C {lab_pin.sym} 80 600 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 80 620 0 1 {name=l26 lab=VDD}
C {n5v_w8_l1_nf1_iso.sym} 0 720 0 0 {name=xmf}
C {lab_pin.sym} -80 720 0 0 {name=l27 lab=FD}
C {lab_pin.sym} -80 740 0 0 {name=l28 lab=A}
C {lab_pin.sym} -80 760 0 0 {name=l29 lab=PG}
C {lab_pin.sym} 80 720 0 1 {name=l30 lab=PG}
C {lab_pin.sym} 80 740 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 80 760 0 1 {name=l32 lab=GND}
C {xres_w035_sq420.sym} 0 840 0 0 {name=xrf1}
C {lab_pin.sym} -80 840 0 0 {name=l33 lab=PG}
C {lab_pin.sym} -80 860 0 0 {name=l34 lab=PGC}
C {lab_pin.sym} 80 840 0 1 {name=l35 lab=GND}
C {xres_w035_sq2580_s60.sym} 0 960 0 0 {name=xrf2}
C {lab_pin.sym} -80 960 0 0 {name=l36 lab=PGC}
C {lab_pin.sym} -80 980 0 0 {name=l37 lab=GND}
C {lab_pin.sym} 80 960 0 1 {name=l38 lab=GND}
T {outputs in units of IR / 2, each a long source under a short cascode: 3 and 4 for COMP1 and 6 for COMP2 from VDD; the mirror above sinks 4.5 for COMP2} -80 1030 0 0 0.2 0.2 {}
C {p5v_w20_l3_nf18_ring.sym} 0 1080 0 0 {name=xibn1}
C {lab_pin.sym} -80 1080 0 0 {name=l39 lab=XN1}
C {lab_pin.sym} -80 1100 0 0 {name=l40 lab=PG}
C {lab_pin.sym} 80 1080 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 80 1100 0 1 {name=l42 lab=VDD}
C {p5v_w5_l050_nf3_ring.sym} 0 1200 0 0 {name=xcn1}
C {lab_pin.sym} -80 1200 0 0 {name=l43 lab=IBN1}
C {lab_pin.sym} -80 1220 0 0 {name=l44 lab=PGC}
C {lab_pin.sym} 80 1200 0 1 {name=l45 lab=XN1}
C {lab_pin.sym} 80 1220 0 1 {name=l46 lab=VDD}
C {p5v_w20_l3_nf24_ring.sym} 0 1320 0 0 {name=xibn2}
C {lab_pin.sym} -80 1320 0 0 {name=l47 lab=XN2}
C {lab_pin.sym} -80 1340 0 0 {name=l48 lab=PG}
C {lab_pin.sym} 80 1320 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 80 1340 0 1 {name=l50 lab=VDD}
C {p5v_w5_l050_nf4_ring.sym} 0 1440 0 0 {name=xcn2}
C {lab_pin.sym} -80 1440 0 0 {name=l51 lab=IBN2}
C {lab_pin.sym} -80 1460 0 0 {name=l52 lab=PGC}
C {lab_pin.sym} 80 1440 0 1 {name=l53 lab=XN2}
C {lab_pin.sym} 80 1460 0 1 {name=l54 lab=VDD}
C {p5v_w20_l3_nf36_ring.sym} 0 1560 0 0 {name=xibp2}
C {lab_pin.sym} -80 1560 0 0 {name=l55 lab=XP2}
C {lab_pin.sym} -80 1580 0 0 {name=l56 lab=PG}
C {lab_pin.sym} 80 1560 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 80 1580 0 1 {name=l58 lab=VDD}
C {p5v_w5_l050_nf6_ring.sym} 0 1680 0 0 {name=xcp2}
C {lab_pin.sym} -80 1680 0 0 {name=l59 lab=IBP2}
C {lab_pin.sym} -80 1700 0 0 {name=l60 lab=PGC}
C {lab_pin.sym} 80 1680 0 1 {name=l61 lab=XP2}
C {lab_pin.sym} 80 1700 0 1 {name=l62 lab=VDD}
T {loop compensation: one MIM cap from A to PG and three from A to ground} -80 1750 0 0 0.2 0.2 {}
C {mim_w30_l30.sym} 0 1800 0 0 {name=xcc}
C {lab_pin.sym} -80 1800 0 0 {name=l63 lab=A}
C {lab_pin.sym} 80 1800 0 1 {name=l64 lab=PG}
C {mim_w30_l30.sym} 0 1860 0 0 {name=xca1}
C {lab_pin.sym} -80 1860 0 0 {name=l65 lab=A}
C {lab_pin.sym} 80 1860 0 1 {name=l66 lab=GND}
C {mim_w30_l30.sym} 0 1920 0 0 {name=xca2}
C {lab_pin.sym} -80 1920 0 0 {name=l67 lab=A}
C {lab_pin.sym} 80 1920 0 1 {name=l68 lab=GND}
C {mim_w30_l30.sym} 0 1980 0 0 {name=xca3}
C {lab_pin.sym} -80 1980 0 0 {name=l69 lab=A}
C {lab_pin.sym} 80 1980 0 1 {name=l70 lab=GND}
