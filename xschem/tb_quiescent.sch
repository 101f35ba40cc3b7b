v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DC operating point, because the VNEG keeper is not built yet.
With the keeper, the current is to be averaged over at least ten of its periods.} -260 -480 0 0 0.3 0.3 {}
T {VS held at 0.25 vdd} -260 -380 0 0 0.3 0.3 {}
C {vsource.sym} -400 -300 0 0 {name=vsupply_25 value="\{vdd\}"}
C {lab_pin.sym} -400 -330 0 0 {name=p1 lab=supply_25}
C {lab_pin.sym} -400 -270 0 0 {name=p2 lab=0}
C {bias.sym} -100 -300 0 0 {name=xbias_25}
C {lab_pin.sym} -180 -300 0 0 {name=p3 lab=supply_25}
C {lab_pin.sym} -180 -280 0 0 {name=p4 lab=0}
C {lab_pin.sym} -20 -300 0 1 {name=p5 lab=ibn1_25}
C {lab_pin.sym} -20 -280 0 1 {name=p6 lab=ibn2_25}
C {lab_pin.sym} -20 -260 0 1 {name=p7 lab=ibp1_25}
C {lab_pin.sym} -20 -240 0 1 {name=p8 lab=ibp2_25}
C {ubc_n.sym} 200 -300 0 0 {name=xcomp_n_25}
C {lab_pin.sym} 120 -300 0 0 {name=p9 lab=vs_25}
C {lab_pin.sym} 120 -280 0 0 {name=p10 lab=out_n_25}
C {lab_pin.sym} 120 -260 0 0 {name=p11 lab=ibn1_25}
C {lab_pin.sym} 280 -300 0 1 {name=p12 lab=ibn2_25}
C {lab_pin.sym} 280 -280 0 1 {name=p13 lab=supply_25}
C {lab_pin.sym} 280 -260 0 1 {name=p14 lab=0}
C {ubc_p.sym} 500 -300 0 0 {name=xcomp_p_25}
C {lab_pin.sym} 420 -300 0 0 {name=p15 lab=vs_25}
C {lab_pin.sym} 420 -280 0 0 {name=p16 lab=out_p_25}
C {lab_pin.sym} 420 -260 0 0 {name=p17 lab=ibp1_25}
C {lab_pin.sym} 580 -300 0 1 {name=p18 lab=ibp2_25}
C {lab_pin.sym} 580 -280 0 1 {name=p19 lab=supply_25}
C {lab_pin.sym} 580 -260 0 1 {name=p20 lab=0}
C {vsource.sym} 800 -300 0 0 {name=vhold_25 value="\{0.25*vdd\}"}
C {lab_pin.sym} 800 -330 0 0 {name=p21 lab=vs_25}
C {lab_pin.sym} 800 -270 0 0 {name=p22 lab=0}
T {VS held at 0.5 vdd} -260 -180 0 0 0.3 0.3 {}
C {vsource.sym} -400 -100 0 0 {name=vsupply_50 value="\{vdd\}"}
C {lab_pin.sym} -400 -130 0 0 {name=p23 lab=supply_50}
C {lab_pin.sym} -400 -70 0 0 {name=p24 lab=0}
C {bias.sym} -100 -100 0 0 {name=xbias_50}
C {lab_pin.sym} -180 -100 0 0 {name=p25 lab=supply_50}
C {lab_pin.sym} -180 -80 0 0 {name=p26 lab=0}
C {lab_pin.sym} -20 -100 0 1 {name=p27 lab=ibn1_50}
C {lab_pin.sym} -20 -80 0 1 {name=p28 lab=ibn2_50}
C {lab_pin.sym} -20 -60 0 1 {name=p29 lab=ibp1_50}
C {lab_pin.sym} -20 -40 0 1 {name=p30 lab=ibp2_50}
C {ubc_n.sym} 200 -100 0 0 {name=xcomp_n_50}
C {lab_pin.sym} 120 -100 0 0 {name=p31 lab=vs_50}
C {lab_pin.sym} 120 -80 0 0 {name=p32 lab=out_n_50}
C {lab_pin.sym} 120 -60 0 0 {name=p33 lab=ibn1_50}
C {lab_pin.sym} 280 -100 0 1 {name=p34 lab=ibn2_50}
C {lab_pin.sym} 280 -80 0 1 {name=p35 lab=supply_50}
C {lab_pin.sym} 280 -60 0 1 {name=p36 lab=0}
C {ubc_p.sym} 500 -100 0 0 {name=xcomp_p_50}
C {lab_pin.sym} 420 -100 0 0 {name=p37 lab=vs_50}
C {lab_pin.sym} 420 -80 0 0 {name=p38 lab=out_p_50}
C {lab_pin.sym} 420 -60 0 0 {name=p39 lab=ibp1_50}
C {lab_pin.sym} 580 -100 0 1 {name=p40 lab=ibp2_50}
C {lab_pin.sym} 580 -80 0 1 {name=p41 lab=supply_50}
C {lab_pin.sym} 580 -60 0 1 {name=p42 lab=0}
C {vsource.sym} 800 -100 0 0 {name=vhold_50 value="\{0.5*vdd\}"}
C {lab_pin.sym} 800 -130 0 0 {name=p43 lab=vs_50}
C {lab_pin.sym} 800 -70 0 0 {name=p44 lab=0}
T {VS held at 0.75 vdd} -260 20 0 0 0.3 0.3 {}
C {vsource.sym} -400 100 0 0 {name=vsupply_75 value="\{vdd\}"}
C {lab_pin.sym} -400 70 0 0 {name=p45 lab=supply_75}
C {lab_pin.sym} -400 130 0 0 {name=p46 lab=0}
C {bias.sym} -100 100 0 0 {name=xbias_75}
C {lab_pin.sym} -180 100 0 0 {name=p47 lab=supply_75}
C {lab_pin.sym} -180 120 0 0 {name=p48 lab=0}
C {lab_pin.sym} -20 100 0 1 {name=p49 lab=ibn1_75}
C {lab_pin.sym} -20 120 0 1 {name=p50 lab=ibn2_75}
C {lab_pin.sym} -20 140 0 1 {name=p51 lab=ibp1_75}
C {lab_pin.sym} -20 160 0 1 {name=p52 lab=ibp2_75}
C {ubc_n.sym} 200 100 0 0 {name=xcomp_n_75}
C {lab_pin.sym} 120 100 0 0 {name=p53 lab=vs_75}
C {lab_pin.sym} 120 120 0 0 {name=p54 lab=out_n_75}
C {lab_pin.sym} 120 140 0 0 {name=p55 lab=ibn1_75}
C {lab_pin.sym} 280 100 0 1 {name=p56 lab=ibn2_75}
C {lab_pin.sym} 280 120 0 1 {name=p57 lab=supply_75}
C {lab_pin.sym} 280 140 0 1 {name=p58 lab=0}
C {ubc_p.sym} 500 100 0 0 {name=xcomp_p_75}
C {lab_pin.sym} 420 100 0 0 {name=p59 lab=vs_75}
C {lab_pin.sym} 420 120 0 0 {name=p60 lab=out_p_75}
C {lab_pin.sym} 420 140 0 0 {name=p61 lab=ibp1_75}
C {lab_pin.sym} 580 100 0 1 {name=p62 lab=ibp2_75}
C {lab_pin.sym} 580 120 0 1 {name=p63 lab=supply_75}
C {lab_pin.sym} 580 140 0 1 {name=p64 lab=0}
C {vsource.sym} 800 100 0 0 {name=vhold_75 value="\{0.75*vdd\}"}
C {lab_pin.sym} 800 70 0 0 {name=p65 lab=vs_75}
C {lab_pin.sym} 800 130 0 0 {name=p66 lab=0}
T {MS2 has its source and well on VOUT, held apart from VDD as in the rectifier,
so that VDD carries only the control current} -260 220 0 0 0.2 0.2 {}
C {vsource.sym} -400 320 0 0 {name=vhold_out value="\{vdd\}"}
C {lab_pin.sym} -400 290 0 0 {name=p67 lab=vout}
C {lab_pin.sym} -400 350 0 0 {name=p68 lab=0}
T {loads: the gates of the planned switches MS1 and MS2} -260 280 0 0 0.3 0.3 {}
C {code_shown.sym} -260 320 0 0 {name=loads only_toplevel=false value="XMS1_25 vs_25 out_n_25 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=112 l=0.5
XMS2_25 vs_25 out_p_25 vout vout sky130_fd_pr__pfet_g5v0d10v5 w=352 l=0.5
XMS1_50 vs_50 out_n_50 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=112 l=0.5
XMS2_50 vs_50 out_p_50 vout vout sky130_fd_pr__pfet_g5v0d10v5 w=352 l=0.5
XMS1_75 vs_75 out_n_75 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=112 l=0.5
XMS2_75 vs_75 out_p_75 vout vout sky130_fd_pr__pfet_g5v0d10v5 w=352 l=0.5"}
C {code_shown.sym} 1000 -480 0 0 {name=measure only_toplevel=false value=".control
set num_threads=1

* a let whose right side cannot be read leaves its vector as it was, so
* solved and found keep their 0 when the operating point or a current is
* missing
let solved = 0
op
let solved = length(v(supply_25))
if solved = 0
  echo \\"error: quiescent bench: the operating point did not run\\"
  quit 1
end

* copies are named by VS in percent of vdd
let largest = 0
foreach point 25 50 75
  let found = 0
  let found = length(i(vsupply_$point))
  if found = 0
    echo \\"error: quiescent bench: no supply current at VS = 0.$point vdd\\"
    quit 1
  end

  * an open VDD pin still reads a little rounding current, so a copy under
  * 1 nA counts as drawing nothing; the test is negated to fail a nan too
  let current = -i(vsupply_$point)
  if not (current > 1n)
    echo \\"error: quiescent bench: the copy at VS = 0.$point vdd draws under 1 nA from VDD\\"
    quit 1
  end
  if current > largest
    let largest = current
  end
end

let iq_ua = 1e6 * largest
echo \\"iq_ua = $&iq_ua\\"
.endc"}
