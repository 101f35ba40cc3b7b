v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bench-only stand-in for the bias circuit, IR = 1.4 VT ln(8) / R and one unit IR / 5} -400 -160 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 20 0 0 {name=p2 lab=GND}
C {iopin.sym} -400 40 0 0 {name=p3 lab=IBN1}
C {iopin.sym} -400 60 0 0 {name=p4 lab=IBN2}
C {iopin.sym} -400 80 0 0 {name=p5 lab=IBP1}
C {iopin.sym} -400 100 0 0 {name=p6 lab=IBP2}
T {R at the corner being run, read through 0.1 V across it} -260 -100 0 0 0.2 0.2 {}
C {vsource.sym} -200 0 0 0 {name=vsense value=0.1}
C {lab_pin.sym} -200 -30 0 0 {name=l1 lab=sense}
C {lab_pin.sym} -200 30 0 0 {name=l2 lab=GND}
C {code_shown.sym} -260 60 0 0 {name=resistor only_toplevel=false value="XR sense GND GND sky130_fd_pr__res_xhigh_po_0p35 l=67.9"}
T {thermal voltage in V} -40 -100 0 0 0.2 0.2 {}
C {bsource.sym} 0 0 0 0 {name=bthermal VAR=V FUNC="8.617333262e-5 * (temper + 273.15)" m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l3 lab=thermal}
C {lab_pin.sym} 0 30 0 0 {name=l4 lab=GND}
T {one unit as 1 V per uA, with the body's tc1 and tc2 applied here because the combined library drops them} -40 100 0 0 0.2 0.2 {}
C {bsource.sym} 0 160 0 0 {name=bunit VAR=V FUNC="1e6 * 1.4 * v(thermal) * ln(8) / 5 / (-v(sense) / i(vsense) * (1 - 1.47e-3 * (temper - 25) + 2.7e-6 * (temper - 25)^2))" m=1}
C {lab_pin.sym} 0 130 0 0 {name=l5 lab=unit}
C {lab_pin.sym} 0 190 0 0 {name=l6 lab=GND}
T {outputs, each falling off within a few VT of its rail as a transistor source does; COMP2 runs at one and a half times the units of COMP1 to meet its turn-off delay at ss_cold} 240 -100 0 0 0.2 0.2 {}
T {past 10 VT beyond the rail the exponential goes on as a straight line, which keeps a pin
from overflowing or floating when a Newton step lands far past the rail} 240 240 0 0 0.2 0.2 {}
C {code_shown.sym} 240 300 0 0 {name=saturation only_toplevel=false value=".func saturation(x) \{1 - (x > -10 ? exp(-x) : exp(10) * (-9 - x))\}"}
C {bsource.sym} 300 0 0 0 {name=bibn1 VAR=I FUNC="3e-6 * v(unit) * saturation(v(VDD, IBN1) / v(thermal))" m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 300 30 0 0 {name=l8 lab=IBN1}
C {bsource.sym} 420 0 0 0 {name=bibn2 VAR=I FUNC="4e-6 * v(unit) * saturation(v(VDD, IBN2) / v(thermal))" m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=IBN2}
C {bsource.sym} 300 160 0 0 {name=bibp1 VAR=I FUNC="4.5e-6 * v(unit) * saturation(v(IBP1, GND) / v(thermal))" m=1}
C {lab_pin.sym} 300 130 0 0 {name=l11 lab=IBP1}
C {lab_pin.sym} 300 190 0 0 {name=l12 lab=GND}
C {bsource.sym} 420 160 0 0 {name=bibp2 VAR=I FUNC="6e-6 * v(unit) * saturation(v(VDD, IBP2) / v(thermal))" m=1}
C {lab_pin.sym} 420 130 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 420 190 0 0 {name=l14 lab=IBP2}
