v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sw_n5v_w7_l050_nf8_c2.sym} 0 0 0 0 {name=xswn}
C {iopin.sym} -80 0 0 0 {name=p1 lab=SWN_D}
C {iopin.sym} -80 20 0 0 {name=p2 lab=SWN_G}
C {iopin.sym} 80 0 0 1 {name=p3 lab=SWN_S}
C {iopin.sym} 80 20 0 1 {name=p4 lab=SWN_B}
C {sw_p5v_w11_l050_nf8_c4.sym} 0 120 0 0 {name=xswp}
C {iopin.sym} -80 120 0 0 {name=p5 lab=SWP_D}
C {iopin.sym} -80 140 0 0 {name=p6 lab=SWP_G}
C {iopin.sym} -80 160 0 0 {name=p7 lab=SWP_S}
C {iopin.sym} 80 120 0 1 {name=p8 lab=SWP_B}
C {iopin.sym} 80 140 0 1 {name=p9 lab=SWP_GR}
C {mr_n5v_w5_l5_nf2_r3to4_cc.sym} 0 260 0 0 {name=xmr}
C {iopin.sym} -80 260 0 0 {name=p10 lab=MR_IN}
C {iopin.sym} -80 280 0 0 {name=p11 lab=MR_OUT}
C {iopin.sym} 80 260 0 1 {name=p12 lab=MR_S}
C {iopin.sym} 80 280 0 1 {name=p13 lab=MR_B}
C {cp_n5v_w8_l2_nf2_abba.sym} 0 380 0 0 {name=xcp}
C {iopin.sym} -80 380 0 0 {name=p14 lab=CP_DA}
C {iopin.sym} -80 400 0 0 {name=p15 lab=CP_GA}
C {iopin.sym} -80 420 0 0 {name=p16 lab=CP_SA}
C {iopin.sym} -80 440 0 0 {name=p17 lab=CP_DB}
C {iopin.sym} 80 380 0 1 {name=p18 lab=CP_GB}
C {iopin.sym} 80 400 0 1 {name=p19 lab=CP_SB}
C {iopin.sym} 80 420 0 1 {name=p20 lab=CP_B}
