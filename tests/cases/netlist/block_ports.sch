v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=D}
C {iopin.sym} -300 20 0 0 {name=p2 lab=G}
C {iopin.sym} -300 40 0 0 {name=p3 lab=S}
C {n5v_w042_l050_nf1.sym} 0 0 0 0 {name=xm1}
C {lab_pin.sym} -80 0 0 0 {name=l1 lab=D}
C {lab_pin.sym} -80 20 0 0 {name=l2 lab=G}
C {lab_pin.sym} 80 0 0 1 {name=l3 lab=S}
C {lab_pin.sym} 80 20 0 1 {name=l4 lab=S}
