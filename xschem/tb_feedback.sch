v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {the comparators' feedback resistor: 10 mV across it at mid-supply, as in
their loop, substrate at ground} -260 -320 0 0 0.3 0.3 {}
C {hres_w035_sq1405_s45.sym} -140 -180 0 0 {name=xr}
C {lab_pin.sym} -220 -180 0 0 {name=p1 lab=r_a}
C {lab_pin.sym} -220 -160 0 0 {name=p2 lab=r_b}
C {lab_pin.sym} -60 -180 0 1 {name=p3 lab=0}
C {vsource.sym} 60 -180 0 0 {name=vr value="\{vdd/2 + 0.005\}"}
C {lab_pin.sym} 60 -210 0 0 {name=p4 lab=r_a}
C {lab_pin.sym} 60 -150 0 0 {name=p5 lab=0}
C {vsource.sym} 180 -180 0 0 {name=vr_b value="\{vdd/2 - 0.005\}"}
C {lab_pin.sym} 180 -210 0 0 {name=p6 lab=r_b}
C {lab_pin.sym} 180 -150 0 0 {name=p7 lab=0}
C {code_shown.sym} 300 -320 0 0 {name=measure only_toplevel=false value=".control
set num_threads=1
op
let current_r = -i(vr)
if current_r < 1e-9
  echo \\"error: feedback bench: no current through the resistor\\"
  quit 1
end
let resistor_mohm = 0.01 / current_r / 1e6
echo \\"resistor_mohm = $&resistor_mohm\\"
.endc"}
