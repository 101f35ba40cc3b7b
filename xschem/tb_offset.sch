v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -400 -200 0 0 {name=vsupply value="\{vdd\}"}
C {lab_pin.sym} -400 -230 0 0 {name=p1 lab=supply}
C {lab_pin.sym} -400 -170 0 0 {name=p2 lab=0}
T {COMP1: VS from -30 mV to +10 mV over 2 ms after 200 us, 20 uV/us} -260 -320 0 0 0.3 0.3 {}
C {ubc_n.sym} -100 -200 0 0 {name=xcomp_n}
C {lab_pin.sym} -180 -200 0 0 {name=p3 lab=vs_n}
C {lab_pin.sym} -180 -180 0 0 {name=p4 lab=out_n}
C {lab_pin.sym} -180 -160 0 0 {name=p5 lab=ibn1_n}
C {lab_pin.sym} -20 -200 0 1 {name=p6 lab=ibn2_n}
C {lab_pin.sym} -20 -180 0 1 {name=p7 lab=supply}
C {lab_pin.sym} -20 -160 0 1 {name=p8 lab=0}
C {law_bias.sym} 200 -200 0 0 {name=xbias_n}
C {lab_pin.sym} 120 -200 0 0 {name=p9 lab=supply}
C {lab_pin.sym} 120 -180 0 0 {name=p10 lab=0}
C {lab_pin.sym} 280 -200 0 1 {name=p11 lab=ibn1_n}
C {lab_pin.sym} 280 -180 0 1 {name=p12 lab=ibn2_n}
C {lab_pin.sym} 280 -160 0 1 {name=p13 lab=0}
C {lab_pin.sym} 280 -140 0 1 {name=p14 lab=supply}
C {vsource.sym} 400 -200 0 0 {name=vramp_n value="pwl(0 -0.03 200u -0.03 2.2m 0.01)"}
C {lab_pin.sym} 400 -230 0 0 {name=p15 lab=vs_n}
C {lab_pin.sym} 400 -170 0 0 {name=p16 lab=0}
T {COMP2: VS from VDD + 30 mV to VDD - 10 mV over 2 ms after 200 us, 20 uV/us} -260 -20 0 0 0.3 0.3 {}
C {ubc_p.sym} -100 100 0 0 {name=xcomp_p}
C {lab_pin.sym} -180 100 0 0 {name=p17 lab=vs_p}
C {lab_pin.sym} -180 120 0 0 {name=p18 lab=out_p}
C {lab_pin.sym} -180 140 0 0 {name=p19 lab=ibp1_p}
C {lab_pin.sym} -20 100 0 1 {name=p20 lab=ibp2_p}
C {lab_pin.sym} -20 120 0 1 {name=p21 lab=supply}
C {lab_pin.sym} -20 140 0 1 {name=p22 lab=0}
C {law_bias.sym} 200 100 0 0 {name=xbias_p}
C {lab_pin.sym} 120 100 0 0 {name=p23 lab=supply}
C {lab_pin.sym} 120 120 0 0 {name=p24 lab=0}
C {lab_pin.sym} 280 100 0 1 {name=p25 lab=supply}
C {lab_pin.sym} 280 120 0 1 {name=p26 lab=supply}
C {lab_pin.sym} 280 140 0 1 {name=p27 lab=ibp1_p}
C {lab_pin.sym} 280 160 0 1 {name=p28 lab=ibp2_p}
C {vsource.sym} 400 100 0 0 {name=vramp_p value="pwl(0 0.03 200u 0.03 2.2m -0.01)"}
C {lab_pin.sym} 400 70 0 0 {name=p29 lab=vs_p}
C {lab_pin.sym} 400 130 0 0 {name=p30 lab=supply}
T {outputs of law_bias that a comparator does not use are tied to their own rail,
where they carry no current} -260 180 0 0 0.2 0.2 {}
T {loads: the gates of the planned switches MS1 and MS2} -260 240 0 0 0.3 0.3 {}
C {code_shown.sym} -260 280 0 0 {name=loads only_toplevel=false value="XMS1 vs_n out_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=112 l=0.5
XMS2 vs_p out_p supply supply sky130_fd_pr__pfet_g5v0d10v5 w=352 l=0.5"}
C {code_shown.sym} 560 -320 0 0 {name=measure only_toplevel=false value=".control
set num_threads=1

* vectors set before tran stay in the const plot, so a run that ends early
* or a measure that fails leaves them at -1 there
let finished = -1
let start_n = -1
let start_p = -1
let trip_time_n = -1
let trip_time_p = -1

* steps of 0.2 us at most: with 1 us an output edge drove inner nodes
* of the comparators past the rails for a step, and moved the readings
tran 0.2u 2.4m
let finished = vecmax(time)
if finished < 2.39e-3
  echo \\"error: offset bench: the transient stopped early\\"
  quit 1
end

* runaway guard: the nodes that scripts/watch_nodes.tcl lists for each
* block, and each comparator's OUT and F, within 0.5 V of the rails
foreach node out_n xcomp_n.F
+ out_p xcomp_p.F
  let outside = -1
  let outside = vecmax(v($node) - v(supply)) gt 0.5 or vecmin(v($node)) lt -0.5
  if outside < 0
    echo \\"error: offset bench: node $node cannot be read\\"
    quit 1
  end
  if outside
    echo \\"error: offset bench: node $node leaves the rails by more than 0.5 V\\"
    quit 1
  end
end

* supply guard: the charge that each supply delivers over every 10 us
* window of the transient; the edges of the windows are the scale of a
* plot of their own, onto which interpolate reads the charge
let windows = floor(vecmax(time) / 10u + 1e-6)
set windows = \\"$&windows\\"
set guarded = $curplot
foreach source vsupply
  setplot $guarded
  let charge_$source = integ(-i($source))
  setplot new
  let edges = vector($windows + 1) * 10u
  setscale edges
  let read = 0
  let charge = interpolate(\{$guarded\}.charge_$source)
  let read = length(charge)
  if read < $windows + 1
    echo \\"error: offset bench: the charge from $source cannot be read\\"
    quit 1
  end
  let least = vecmin(charge[1,$windows] - charge[0,$windows - 1])
  if least lt 0
    echo \\"error: offset bench: the current into $source, averaged over a 10 us window, is negative\\"
    quit 1
  end
end
setplot $guarded

* meas prints its result under its name, so each goes to /dev/null
let half = v(supply)[0] / 2
let drop_p = v(supply) - v(out_p)
let sense_p = v(vs_p) - v(supply)
meas tran start_n find v(out_n) at=200u > /dev/null
meas tran start_p find drop_p at=200u > /dev/null
if start_n < half
  echo \\"error: offset bench: COMP1 is not on before the ramp\\"
  quit 1
end
if start_p < half
  echo \\"error: offset bench: COMP2 is not on before the ramp\\"
  quit 1
end

meas tran trip_time_n when v(out_n)=$&half fall=1 td=200u > /dev/null
meas tran trip_time_p when v(out_p)=$&half rise=1 td=200u > /dev/null
if trip_time_n < 0
  echo \\"error: offset bench: COMP1 never turns off\\"
  quit 1
end
if trip_time_p < 0
  echo \\"error: offset bench: COMP2 never turns off\\"
  quit 1
end

meas tran trip_n find v(vs_n) at=$&trip_time_n > /dev/null
meas tran trip_p find sense_p at=$&trip_time_p > /dev/null
let offset_n_mv = 1000 * trip_n
let offset_p_mv = 1000 * trip_p
echo \\"offset_n_mv = $&offset_n_mv\\"
echo \\"offset_p_mv = $&offset_p_mv\\"
.endc"}
