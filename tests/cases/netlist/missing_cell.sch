v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} 0 0 0 0 {name=vin value=1}
C {lab_pin.sym} 0 -30 0 0 {name=p1 lab=in}
C {lab_pin.sym} 0 30 0 0 {name=p2 lab=0}
C {res.sym} 120 0 0 0 {name=r1 value=1k}
C {lab_pin.sym} 120 -30 0 0 {name=p3 lab=in}
C {lab_pin.sym} 120 30 0 0 {name=p4 lab=0}
C {absent_cell.sym} 240 0 0 0 {name=xcell}
C {lab_pin.sym} 160 0 0 0 {name=p5 lab=out}
C {lab_pin.sym} 320 0 0 1 {name=p6 lab=0}
C {code_shown.sym} 200 -100 0 0 {name=run only_toplevel=false value=".control
op
print v(out)
.endc"}
