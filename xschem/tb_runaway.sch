v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {doubler: C1 from the sine source to VS, MS1 clamps VS at PGND, MS2 passes VS to VOUT} -460 -520 0 0 0.3 0.3 {}
C {vsource.sym} -400 -400 0 0 {name=vsource value="sin(0 1.0 1k)"}
C {lab_pin.sym} -400 -430 0 0 {name=p1 lab=source}
C {lab_pin.sym} -400 -370 0 0 {name=p2 lab=0}
C {capa.sym} -280 -400 0 0 {name=c1 value=1u}
C {lab_pin.sym} -280 -430 0 0 {name=p3 lab=source}
C {lab_pin.sym} -280 -370 0 0 {name=p4 lab=vs}
C {sw_n5v_w7_l050_nf8_c2.sym} -60 -400 0 0 {name=xms1}
C {lab_pin.sym} -140 -400 0 0 {name=p5 lab=vs}
C {lab_pin.sym} -140 -380 0 0 {name=p6 lab=gate_n}
C {lab_pin.sym} 20 -400 0 1 {name=p7 lab=ms1_source}
C {lab_pin.sym} 20 -380 0 1 {name=p8 lab=0}
C {vsource.sym} 120 -400 0 0 {name=vms1 value=0}
C {lab_pin.sym} 120 -430 0 0 {name=p9 lab=ms1_source}
C {lab_pin.sym} 120 -370 0 0 {name=p10 lab=pgnd}
C {vsource.sym} 240 -400 0 0 {name=vpgnd value=0}
C {lab_pin.sym} 240 -430 0 0 {name=p11 lab=pgnd}
C {lab_pin.sym} 240 -370 0 0 {name=p12 lab=0}
C {sw_p5v_w11_l050_nf8_c4.sym} -60 -240 0 0 {name=xms2}
C {lab_pin.sym} -140 -240 0 0 {name=p13 lab=vs}
C {lab_pin.sym} -140 -220 0 0 {name=p14 lab=gate_p}
C {lab_pin.sym} -140 -200 0 0 {name=p15 lab=ms2_source}
C {lab_pin.sym} 20 -240 0 1 {name=p16 lab=vout}
C {lab_pin.sym} 20 -220 0 1 {name=p17 lab=0}
C {vsource.sym} 120 -240 0 0 {name=vms2 value=0}
C {lab_pin.sym} 120 -270 0 0 {name=p18 lab=ms2_source}
C {lab_pin.sym} 120 -210 0 0 {name=p19 lab=vout}
C {capa.sym} 240 -240 0 0 {name=cs value=1u}
C {lab_pin.sym} 240 -270 0 0 {name=p20 lab=vout}
C {lab_pin.sym} 240 -210 0 0 {name=p21 lab=0}
C {res.sym} 340 -240 0 0 {name=rload value=50k}
C {lab_pin.sym} 340 -270 0 0 {name=p22 lab=vout}
C {lab_pin.sym} 340 -210 0 0 {name=p23 lab=0}
T {control: VDD joined to VOUT through vvdd, which carries the control current alone} -460 -120 0 0 0.3 0.3 {}
C {vsource.sym} -400 0 0 0 {name=vvdd value=0}
C {lab_pin.sym} -400 -30 0 0 {name=p24 lab=vout}
C {lab_pin.sym} -400 30 0 0 {name=p25 lab=vdd}
C {ubc_n.sym} -160 0 0 0 {name=xcomp1}
C {lab_pin.sym} -240 0 0 0 {name=p26 lab=vs}
C {lab_pin.sym} -240 20 0 0 {name=p27 lab=gate_n}
C {lab_pin.sym} -240 40 0 0 {name=p28 lab=ibn1}
C {lab_pin.sym} -80 0 0 1 {name=p29 lab=ibn2}
C {lab_pin.sym} -80 20 0 1 {name=p30 lab=vdd}
C {lab_pin.sym} -80 40 0 1 {name=p31 lab=0}
C {ubc_p.sym} -160 160 0 0 {name=xcomp2}
C {lab_pin.sym} -240 160 0 0 {name=p32 lab=vs}
C {lab_pin.sym} -240 180 0 0 {name=p33 lab=gate_p}
C {lab_pin.sym} -240 200 0 0 {name=p34 lab=ibp1}
C {lab_pin.sym} -80 160 0 1 {name=p35 lab=ibp2}
C {lab_pin.sym} -80 180 0 1 {name=p36 lab=vdd}
C {lab_pin.sym} -80 200 0 1 {name=p37 lab=0}
C {bias.sym} 200 0 0 0 {name=xbias}
C {lab_pin.sym} 120 0 0 0 {name=p38 lab=vdd}
C {lab_pin.sym} 120 20 0 0 {name=p39 lab=0}
C {lab_pin.sym} 280 0 0 1 {name=p40 lab=ibn1}
C {lab_pin.sym} 280 20 0 1 {name=p41 lab=ibn2}
C {lab_pin.sym} 280 40 0 1 {name=p42 lab=ibp1}
C {lab_pin.sym} 280 60 0 1 {name=p43 lab=ibp2}
T {VOUT starts 40 mV under 2 Vp, C1 at Vp, both switches off} -460 300 0 0 0.3 0.3 {}
C {code_shown.sym} -460 340 0 0 {name=start only_toplevel=false value=".ic v(vout)=1.96 v(vs)=1.0 v(gate_n)=0 v(gate_p)=1.96"}
C {code_shown.sym} 560 -520 0 0 {name=measure only_toplevel=false value="* max_step is set by the run's own .control section ahead of this one
.control
set num_threads=1
set filetype=binary

let finished = -1
tran 10n 8m 0 $max_step
* written before any check, so that a run that stops early is judged too
write runaway.raw
let finished = vecmax(time)
if finished < 7.999m
  echo \\"error: runaway bench: the transient stopped at $&finished s\\"
  quit 1
end

* meas prints its result under its name, so each goes to /dev/null
let vp = @vsource[sin][1]
meas tran vout_mean avg v(vout) from=6m to=8m > /dev/null
meas tran vout_7 find v(vout) at=7m > /dev/null
meas tran vout_6 find v(vout) at=6m > /dev/null
meas tran vout_8 find v(vout) at=8m > /dev/null
let vce_pct = 100 * vout_mean / (2 * vp)
let vout_change_pct = 100 * (vout_8 - vout_7) / vout_7

* energies over the last two cycles; the source delivers -v * i
let source_power = -v(source) * i(vsource)
let load_power = v(vout) * v(vout) / @rload[resistance]
let c1_voltage = v(vs) - v(source)
meas tran source_energy integ source_power from=6m to=8m > /dev/null
meas tran load_energy integ load_power from=6m to=8m > /dev/null
meas tran c1_6 find c1_voltage at=6m > /dev/null
meas tran c1_8 find c1_voltage at=8m > /dev/null
let stored = 0.5 * @c1[capacitance] * (c1_8 * c1_8 - c1_6 * c1_6)
let stored = stored + 0.5 * @cs[capacitance] * (vout_8 * vout_8 - vout_6 * vout_6)
let pce_pct = 100 * load_energy / (source_energy - stored)

* charges over the last cycle: forward is PGND to VS through MS1 and VS
* to VOUT through MS2
let current_n = -i(vms1)
let current_p = i(vms2)
let forward_n = current_n * (current_n gt 0)
let reverse_n = -current_n * (current_n lt 0)
let forward_p = current_p * (current_p gt 0)
let reverse_p = -current_p * (current_p lt 0)
meas tran forward_charge_n integ forward_n from=7m to=8m > /dev/null
meas tran reverse_charge_n integ reverse_n from=7m to=8m > /dev/null
meas tran forward_charge_p integ forward_p from=7m to=8m > /dev/null
meas tran reverse_charge_p integ reverse_p from=7m to=8m > /dev/null
if forward_charge_n <= 0 or forward_charge_p <= 0
  echo \\"error: runaway bench: a switch passes no forward charge in the last cycle\\"
  quit 1
end
let reverse_pct = 100 * reverse_charge_n / forward_charge_n
let reverse_pct_p = 100 * reverse_charge_p / forward_charge_p
if reverse_pct_p > reverse_pct
  let reverse_pct = reverse_pct_p
end

echo \\"vce_pct = $&vce_pct\\"
echo \\"pce_pct = $&pce_pct\\"
echo \\"reverse_pct = $&reverse_pct\\"
echo \\"vout_change_pct = $&vout_change_pct\\"
.endc"}
