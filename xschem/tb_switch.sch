v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nmos array: gate at vdd, source and body at ground} -260 -300 0 0 0.3 0.3 {}
T {pmos array: gate at ground, source and body at vdd, outer ring at ground} -260 -20 0 0 0.3 0.3 {}
C {sw_n5v_w7_l050_nf8_c2.sym} -140 -180 0 0 {name=xn}
C {lab_pin.sym} -220 -180 0 0 {name=p1 lab=n_drain}
C {lab_pin.sym} -220 -160 0 0 {name=p2 lab=n_gate}
C {lab_pin.sym} -60 -180 0 1 {name=p3 lab=0}
C {lab_pin.sym} -60 -160 0 1 {name=p4 lab=0}
C {vsource.sym} 60 -180 0 0 {name=vn_gate value="\{vdd\}"}
C {lab_pin.sym} 60 -210 0 0 {name=p5 lab=n_gate}
C {lab_pin.sym} 60 -150 0 0 {name=p6 lab=0}
C {vsource.sym} 180 -180 0 0 {name=vn_drain value=0.05}
C {lab_pin.sym} 180 -210 0 0 {name=p7 lab=n_drain}
C {lab_pin.sym} 180 -150 0 0 {name=p8 lab=0}
C {sw_p5v_w11_l050_nf8_c4.sym} -140 100 0 0 {name=xp}
C {lab_pin.sym} -220 100 0 0 {name=p9 lab=p_drain}
C {lab_pin.sym} -220 120 0 0 {name=p10 lab=0}
C {lab_pin.sym} -220 140 0 0 {name=p11 lab=p_source}
C {lab_pin.sym} -60 100 0 1 {name=p12 lab=p_source}
C {lab_pin.sym} -60 120 0 1 {name=p13 lab=0}
C {vsource.sym} 60 100 0 0 {name=vp_source value="\{vdd\}"}
C {lab_pin.sym} 60 70 0 0 {name=p14 lab=p_source}
C {lab_pin.sym} 60 130 0 0 {name=p15 lab=0}
C {vsource.sym} 180 100 0 0 {name=vp_drain value="\{vdd - 0.05\}"}
C {lab_pin.sym} 180 70 0 0 {name=p16 lab=p_drain}
C {lab_pin.sym} 180 130 0 0 {name=p17 lab=0}
C {code_shown.sym} 300 -300 0 0 {name=measure only_toplevel=false value="* a switch that passes under 1 uA (over 50 kOhm) is taken as missing, so
* the run stops before it prints a figure
.control
set num_threads=1
op

let current_n = -i(vn_drain)
let current_p = i(vp_drain)
if current_n < 1e-6
  echo \\"error: switch bench: no current through the nmos array\\"
  quit 1
end
if current_p < 1e-6
  echo \\"error: switch bench: no current through the pmos array\\"
  quit 1
end

let ron_n_ohm = 0.05 / current_n
let ron_p_ohm = 0.05 / current_p
echo \\"ron_n_ohm = $&ron_n_ohm\\"
echo \\"ron_p_ohm = $&ron_p_ohm\\"
.endc"}
