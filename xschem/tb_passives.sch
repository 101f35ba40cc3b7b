v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {resistor: 10 mV across it at mid-supply, as in the comparator's loop,
substrate at ground; the body's value depends on its voltage to SUB} -260 -320 0 0 0.3 0.3 {}
T {capacitor: 1 V at 1 MHz, bottom plate at ground} -260 -20 0 0 0.3 0.3 {}
C {xres_w069_sq230.sym} -140 -180 0 0 {name=xr}
C {lab_pin.sym} -220 -180 0 0 {name=p1 lab=r_a}
C {lab_pin.sym} -220 -160 0 0 {name=p2 lab=r_b}
C {lab_pin.sym} -60 -180 0 1 {name=p3 lab=0}
C {vsource.sym} 60 -180 0 0 {name=vr value="\{vdd/2 + 0.005\}"}
C {lab_pin.sym} 60 -210 0 0 {name=p4 lab=r_a}
C {lab_pin.sym} 60 -150 0 0 {name=p5 lab=0}
C {vsource.sym} 180 -180 0 0 {name=vr_b value="\{vdd/2 - 0.005\}"}
C {lab_pin.sym} 180 -210 0 0 {name=p6 lab=r_b}
C {lab_pin.sym} 180 -150 0 0 {name=p7 lab=0}
C {mim_w9p85_l9p85.sym} -140 100 0 0 {name=xc}
C {lab_pin.sym} -220 100 0 0 {name=p8 lab=c_top}
C {lab_pin.sym} -60 100 0 1 {name=p9 lab=0}
C {vsource.sym} 60 100 0 0 {name=vc value="dc 0 ac 1"}
C {lab_pin.sym} 60 70 0 0 {name=p10 lab=c_top}
C {lab_pin.sym} 60 130 0 0 {name=p11 lab=0}
C {code_shown.sym} 300 -320 0 0 {name=measure only_toplevel=false value=".control
set num_threads=1
op
let current_r = -i(vr)
if current_r < 1e-9
  echo \\"error: passives bench: no current through the resistor\\"
  quit 1
end
* held in a variable, since the ac plot below hides the op vectors, and
* printed only once the capacitor has passed its check too
let resistor_mohm = 0.01 / current_r / 1e6
set resistor_mohm = \\"$&resistor_mohm\\"

ac lin 1 1meg 1meg
let capacitor_pf = abs(imag(i(vc))) / (2 * pi * 1e6) * 1e12
if capacitor_pf < 1e-3
  echo \\"error: passives bench: no current through the capacitor\\"
  quit 1
end

echo \\"resistor_mohm = $resistor_mohm\\"
echo \\"capacitor_pf = $&capacitor_pf\\"
.endc"}
