v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror: 100 nA into the diode-connected input, output held at vdd/2} -260 -320 0 0 0.3 0.3 {}
T {pair: 100 nA into each diode-connected device, sources and body at ground} -260 -20 0 0 0.3 0.3 {}
C {mr_n5v_w5_l5_nf2_r3to4_cc.sym} -140 -200 0 0 {name=xmirror}
C {lab_pin.sym} -220 -200 0 0 {name=p1 lab=m_in}
C {lab_pin.sym} -220 -180 0 0 {name=p2 lab=m_out}
C {lab_pin.sym} -60 -200 0 1 {name=p3 lab=0}
C {lab_pin.sym} -60 -180 0 1 {name=p4 lab=0}
C {isource.sym} 60 -200 0 0 {name=im_in value=100n}
C {lab_pin.sym} 60 -230 0 0 {name=p5 lab=0}
C {lab_pin.sym} 60 -170 0 0 {name=p6 lab=m_feed}
C {res.sym} 140 -200 0 0 {name=rm_feed value=1e15 m=1}
C {lab_pin.sym} 140 -230 0 0 {name=p7 lab=m_feed}
C {lab_pin.sym} 140 -170 0 0 {name=p8 lab=0}
C {vsource.sym} 220 -200 0 0 {name=vm_in value=0}
C {lab_pin.sym} 220 -230 0 0 {name=p9 lab=m_feed}
C {lab_pin.sym} 220 -170 0 0 {name=p10 lab=m_in}
C {vsource.sym} 300 -200 0 0 {name=vm_out value="\{vdd/2\}"}
C {lab_pin.sym} 300 -230 0 0 {name=p11 lab=m_out}
C {lab_pin.sym} 300 -170 0 0 {name=p12 lab=0}
C {cp_n5v_w8_l2_nf2_abba.sym} -140 100 0 0 {name=xpair}
C {lab_pin.sym} -220 100 0 0 {name=p13 lab=p_a}
C {lab_pin.sym} -220 120 0 0 {name=p14 lab=p_a}
C {lab_pin.sym} -220 140 0 0 {name=p15 lab=0}
C {lab_pin.sym} -220 160 0 0 {name=p16 lab=p_b}
C {lab_pin.sym} -60 100 0 1 {name=p17 lab=p_b}
C {lab_pin.sym} -60 120 0 1 {name=p18 lab=0}
C {lab_pin.sym} -60 140 0 1 {name=p19 lab=0}
C {isource.sym} 60 100 0 0 {name=ip_a value=100n}
C {lab_pin.sym} 60 70 0 0 {name=p20 lab=0}
C {lab_pin.sym} 60 130 0 0 {name=p21 lab=p_feed_a}
C {res.sym} 140 100 0 0 {name=rp_feed_a value=1e15 m=1}
C {lab_pin.sym} 140 70 0 0 {name=p22 lab=p_feed_a}
C {lab_pin.sym} 140 130 0 0 {name=p23 lab=0}
C {vsource.sym} 220 100 0 0 {name=vp_a value=0}
C {lab_pin.sym} 220 70 0 0 {name=p24 lab=p_feed_a}
C {lab_pin.sym} 220 130 0 0 {name=p25 lab=p_a}
C {isource.sym} 60 220 0 0 {name=ip_b value=100n}
C {lab_pin.sym} 60 190 0 0 {name=p26 lab=0}
C {lab_pin.sym} 60 250 0 0 {name=p27 lab=p_feed_b}
C {res.sym} 140 220 0 0 {name=rp_feed_b value=1e15 m=1}
C {lab_pin.sym} 140 190 0 0 {name=p28 lab=p_feed_b}
C {lab_pin.sym} 140 250 0 0 {name=p29 lab=0}
C {vsource.sym} 220 220 0 0 {name=vp_b value=0}
C {lab_pin.sym} 220 190 0 0 {name=p30 lab=p_feed_b}
C {lab_pin.sym} 220 250 0 0 {name=p31 lab=p_b}
C {vsource.sym} 300 100 0 0 {name=vsupply value="\{vdd\}"}
C {lab_pin.sym} 300 70 0 0 {name=p32 lab=supply}
C {lab_pin.sym} 300 130 0 0 {name=p33 lab=0}
C {code_shown.sym} 400 -320 0 0 {name=measure only_toplevel=false value=".control
set num_threads=1

* a vector set before op stays in the const plot, so a failed op leaves
* solved at 0 there instead of an error that the run would step over
let solved = 0
op
let solved = length(v(supply))
if solved = 0
  echo \\"error: matching bench: no operating point\\"
  quit 1
end

* an open branch leaves its 100 nA in the 1e15 Ohm resistor beside the
* source, so the operating point still solves; a branch under 10 nA or a
* diode-connected node above vdd stops the run before it prints a figure
let current_in = i(vm_in)
let current_out = -i(vm_out)
let current_a = i(vp_a)
let current_b = i(vp_b)
let supply = v(supply)
if current_in < 10e-9
  echo \\"error: matching bench: no current into the mirror input\\"
  quit 1
end
if v(m_in) > supply
  echo \\"error: matching bench: the mirror input sits above vdd\\"
  quit 1
end
if current_out < 10e-9
  echo \\"error: matching bench: no current from the mirror output\\"
  quit 1
end
if current_a < 10e-9
  echo \\"error: matching bench: no current through pair device A\\"
  quit 1
end
if v(p_a) > supply
  echo \\"error: matching bench: pair device A sits above vdd\\"
  quit 1
end
if current_b < 10e-9
  echo \\"error: matching bench: no current through pair device B\\"
  quit 1
end
if v(p_b) > supply
  echo \\"error: matching bench: pair device B sits above vdd\\"
  quit 1
end

let ratio_error_pct = 100 * abs(current_out / current_in / (4 / 3) - 1)
let pair_offset_mv = 1000 * (v(p_a) - v(p_b))
echo \\"ratio_error_pct = $&ratio_error_pct\\"
echo \\"pair_offset_mv = $&pair_offset_mv\\"
.endc"}
