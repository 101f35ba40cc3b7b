v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VS}
C {iopin.sym} -400 20 0 0 {name=p2 lab=OUT}
C {iopin.sym} -400 40 0 0 {name=p3 lab=IBN1}
C {iopin.sym} -400 60 0 0 {name=p4 lab=IBN2}
C {iopin.sym} -400 80 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 100 0 0 {name=p6 lab=GND}
T {common-gate pair: A is the diode on VS fed by IBN2, B sinks the load current of IBN1} -80 -50 0 0 0.2 0.2 {}
C {cp_n5v_w4_l4_nf2_abba.sym} 0 0 0 0 {name=xpair}
C {lab_pin.sym} -80 0 0 0 {name=l1 lab=IBN2}
C {lab_pin.sym} -80 20 0 0 {name=l2 lab=IBN2}
C {lab_pin.sym} -80 40 0 0 {name=l3 lab=VS}
C {lab_pin.sym} -80 60 0 0 {name=l4 lab=IBN1}
C {lab_pin.sym} 80 0 0 1 {name=l5 lab=IBN2}
C {lab_pin.sym} 80 20 0 1 {name=l6 lab=GND}
C {lab_pin.sym} 80 40 0 1 {name=l7 lab=GND}
T {common-source stage} -80 110 0 0 0.2 0.2 {}
C {n5v_w1_l1_nf1.sym} 0 160 0 0 {name=xm7}
C {lab_pin.sym} -80 160 0 0 {name=l8 lab=Y}
C {lab_pin.sym} -80 180 0 0 {name=l9 lab=IBN1}
C {lab_pin.sym} 80 160 0 1 {name=l10 lab=GND}
C {lab_pin.sym} 80 180 0 1 {name=l11 lab=GND}
C {p5v_w2_l050_nf1.sym} 0 280 0 0 {name=xm8}
C {lab_pin.sym} -80 280 0 0 {name=l12 lab=Y}
C {lab_pin.sym} -80 300 0 0 {name=l13 lab=IBN1}
C {lab_pin.sym} 80 280 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 80 300 0 1 {name=l15 lab=VDD}
T {push-pull driver} -80 350 0 0 0.2 0.2 {}
C {n5v_w2_l050_nf1.sym} 0 400 0 0 {name=xm9}
C {lab_pin.sym} -80 400 0 0 {name=l16 lab=OUT}
C {lab_pin.sym} -80 420 0 0 {name=l17 lab=Y}
C {lab_pin.sym} 80 400 0 1 {name=l18 lab=GND}
C {lab_pin.sym} 80 420 0 1 {name=l19 lab=GND}
C {p5v_w4_l050_nf1.sym} 0 520 0 0 {name=xm10}
C {lab_pin.sym} -80 520 0 0 {name=l20 lab=OUT}
C {lab_pin.sym} -80 540 0 0 {name=l21 lab=Y}
C {lab_pin.sym} 80 520 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 80 540 0 1 {name=l23 lab=VDD}
T {positive feedback from the common-source stage to the shared gate} -80 590 0 0 0.2 0.2 {}
C {hres_w035_sq1405_s45.sym} 0 640 0 0 {name=xres}
C {lab_pin.sym} -80 640 0 0 {name=l24 lab=Y}
C {lab_pin.sym} -80 660 0 0 {name=l25 lab=F}
C {lab_pin.sym} 80 640 0 1 {name=l26 lab=GND}
C {mim_w10_l10.sym} 0 760 0 0 {name=xcap}
C {lab_pin.sym} -80 760 0 0 {name=l27 lab=IBN2}
C {lab_pin.sym} 80 760 0 1 {name=l28 lab=F}
