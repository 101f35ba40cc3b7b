v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {50 um of nfet_03v3_nvt at L = 0.9 um in its isolated p-well; gate and
well at the VNEG clamp's upper end, drain at vdd, deep n-well at vdd} -260 -320 0 0 0.3 0.3 {}
T {the same array as a diode at Vgs = 0, as in start mode, 0.1 V forward} -260 -20 0 0 0.3 0.3 {}
C {sw_nvt_w5_l090_nf5_c2_iso.sym} -140 -180 0 0 {name=xb}
C {lab_pin.sym} -220 -180 0 0 {name=p1 lab=b_drain}
C {lab_pin.sym} -220 -160 0 0 {name=p2 lab=b_vneg}
C {lab_pin.sym} -220 -140 0 0 {name=p3 lab=0}
C {lab_pin.sym} -60 -180 0 1 {name=p4 lab=b_vneg}
C {lab_pin.sym} -60 -160 0 1 {name=p5 lab=b_deep}
C {lab_pin.sym} -60 -140 0 1 {name=p6 lab=0}
C {vsource.sym} 60 -180 0 0 {name=vb_vneg value=-0.8}
C {lab_pin.sym} 60 -210 0 0 {name=p7 lab=b_vneg}
C {lab_pin.sym} 60 -150 0 0 {name=p8 lab=0}
C {vsource.sym} 180 -180 0 0 {name=vb_drain value="\{vdd\}"}
C {lab_pin.sym} 180 -210 0 0 {name=p9 lab=b_drain}
C {lab_pin.sym} 180 -150 0 0 {name=p10 lab=0}
C {vsource.sym} 300 -180 0 0 {name=vb_deep value="\{vdd\}"}
C {lab_pin.sym} 300 -210 0 0 {name=p11 lab=b_deep}
C {lab_pin.sym} 300 -150 0 0 {name=p12 lab=0}
C {sw_nvt_w5_l090_nf5_c2_iso.sym} -140 100 0 0 {name=xs}
C {lab_pin.sym} -220 100 0 0 {name=p13 lab=s_drain}
C {lab_pin.sym} -220 120 0 0 {name=p14 lab=0}
C {lab_pin.sym} -220 140 0 0 {name=p15 lab=0}
C {lab_pin.sym} -60 100 0 1 {name=p16 lab=0}
C {lab_pin.sym} -60 120 0 1 {name=p17 lab=s_deep}
C {lab_pin.sym} -60 140 0 1 {name=p18 lab=0}
C {vsource.sym} 60 100 0 0 {name=vs_drain value=0.1}
C {lab_pin.sym} 60 70 0 0 {name=p19 lab=s_drain}
C {lab_pin.sym} 60 130 0 0 {name=p20 lab=0}
C {vsource.sym} 180 100 0 0 {name=vs_deep value="\{vdd\}"}
C {lab_pin.sym} 180 70 0 0 {name=p21 lab=s_deep}
C {lab_pin.sym} 180 130 0 0 {name=p22 lab=0}
C {code_shown.sym} 420 -320 0 0 {name=measure only_toplevel=false value=".control
set num_threads=1
op

* the start-mode path must conduct, or the array is taken as missing and
* the run stops before it prints
let current_on = -i(vs_drain)
if current_on < 10e-9
  echo \\"error: bypass bench: no current through the array at Vgs = 0\\"
  quit 1
end

let bypass_off_na = -1e9 * i(vb_drain)
let bypass_on_ua = 1e6 * current_on
echo \\"bypass_off_na = $&bypass_off_na\\"
echo \\"bypass_on_ua = $&bypass_on_ua\\"
.endc"}
