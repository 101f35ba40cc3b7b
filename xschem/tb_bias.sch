v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outputs at vdd: each pin held at half the supply} -260 -320 0 0 0.3 0.3 {}
C {vsource.sym} -400 -200 0 0 {name=vsupply value="\{vdd\}"}
C {lab_pin.sym} -400 -230 0 0 {name=p1 lab=supply}
C {lab_pin.sym} -400 -170 0 0 {name=p2 lab=0}
C {vsource.sym} -400 -60 0 0 {name=vmid value="\{vdd / 2\}"}
C {lab_pin.sym} -400 -90 0 0 {name=p3 lab=mid}
C {lab_pin.sym} -400 -30 0 0 {name=p4 lab=0}
C {bias.sym} -100 -200 0 0 {name=xbias}
C {lab_pin.sym} -180 -200 0 0 {name=p5 lab=supply}
C {lab_pin.sym} -180 -180 0 0 {name=p6 lab=0}
C {lab_pin.sym} -20 -200 0 1 {name=p7 lab=ibn1}
C {lab_pin.sym} -20 -180 0 1 {name=p8 lab=ibn2}
C {lab_pin.sym} -20 -160 0 1 {name=p9 lab=ibp1}
C {lab_pin.sym} -20 -140 0 1 {name=p10 lab=ibp2}
C {vsource.sym} 100 -200 0 0 {name=vibn1 value=0}
C {lab_pin.sym} 100 -230 0 0 {name=p11 lab=ibn1}
C {lab_pin.sym} 100 -170 0 0 {name=p12 lab=mid}
C {vsource.sym} 200 -200 0 0 {name=vibn2 value=0}
C {lab_pin.sym} 200 -230 0 0 {name=p13 lab=ibn2}
C {lab_pin.sym} 200 -170 0 0 {name=p14 lab=mid}
C {vsource.sym} 300 -200 0 0 {name=vibp1 value=0}
C {lab_pin.sym} 300 -230 0 0 {name=p15 lab=mid}
C {lab_pin.sym} 300 -170 0 0 {name=p16 lab=ibp1}
C {vsource.sym} 400 -200 0 0 {name=vibp2 value=0}
C {lab_pin.sym} 400 -230 0 0 {name=p17 lab=ibp2}
C {lab_pin.sym} 400 -170 0 0 {name=p18 lab=mid}
T {wake-up: wake_supply ramps from 0 V to 2 V over 40 ms, IR read as the voltage across R on net NS} -260 40 0 0 0.3 0.3 {}
C {vsource.sym} -400 160 0 0 {name=vwake value="pwl(0 0 40m 2 45m 2)"}
C {lab_pin.sym} -400 130 0 0 {name=p19 lab=wake_supply}
C {lab_pin.sym} -400 190 0 0 {name=p20 lab=0}
C {bias.sym} -100 160 0 0 {name=xwake}
C {lab_pin.sym} -180 160 0 0 {name=p21 lab=wake_supply}
C {lab_pin.sym} -180 180 0 0 {name=p22 lab=0}
C {lab_pin.sym} -20 160 0 1 {name=p23 lab=0}
C {lab_pin.sym} -20 180 0 1 {name=p24 lab=0}
C {lab_pin.sym} -20 200 0 1 {name=p25 lab=wake_supply}
C {lab_pin.sym} -20 220 0 1 {name=p26 lab=0}
C {code_shown.sym} 560 -320 0 0 {name=measure only_toplevel=false value=".control
set num_threads=1

* output currents in nA, each out of its pin as the bias delivers it
let solved = 0
op
let solved = length(v(supply))
if solved = 0
  echo \\"error: bias bench: the operating point did not run\\"
  quit 1
end
let ibn1_na = 1e9 * i(vibn1)
let ibn2_na = 1e9 * i(vibn2)
let ibp1_na = 1e9 * i(vibp1)
let ibp2_na = 1e9 * i(vibp2)
if not (ibn1_na > 0.1 and ibn2_na > 0.1 and ibp1_na > 0.1 and ibp2_na > 0.1)
  echo \\"error: bias bench: an output carries under 0.1 nA\\"
  quit 1
end

* ratio errors against 4 : 3, in percent
let ratio_n_pct = 100 * (ibn2_na / ibn1_na * 3 / 4 - 1)
let ratio_p_pct = 100 * (ibp2_na / ibp1_na * 3 / 4 - 1)
set ibn1_na = \\"$&ibn1_na\\"
set ibn2_na = \\"$&ibn2_na\\"
set ibp1_na = \\"$&ibp1_na\\"
set ibp2_na = \\"$&ibp2_na\\"
set ratio_n_pct = \\"$&ratio_n_pct\\"
set ratio_p_pct = \\"$&ratio_p_pct\\"

* wake-up supply: the supply at the last time that IR is more than 10 %
* under its value at the end of the ramp. A dc sweep of the same copy
* jumps to a state with NS below ground at ss_cold, so the supply ramps
* as a cold start brings it up.
let points = 0
tran 20u 45m
let points = length(time)
let finished = vecmax(time)
if finished < 44.9m
  echo \\"error: bias bench: the ramp stopped early\\"
  quit 1
end

* runaway guard: the nodes that scripts/watch_nodes.tcl lists for both
* copies, within 0.5 V of their supplies and ground
foreach node xbias.PGC xbias.xr.J1 xbias.xrf1.J1 xbias.xrf1.J2 xbias.xrf1.J3 xbias.xrf1.J4
+ xbias.xrf1.J5 xbias.xrf2.J1 xbias.xrf2.J2 xbias.xrf2.J3 xbias.xrf2.J4 xbias.xrf2.J5
+ xbias.xrf2.J6 xbias.xrf2.J7 xbias.xrf2.J8 xbias.xrf2.J9 xbias.xrf2.J10 xbias.xrf2.J11
+ xbias.xrf2.J12 xbias.xrf2.J13 xbias.xrf2.J14 xbias.xrf2.J15
  let outside = -1
  let outside = vecmax(v($node) - v(supply)) gt 0.5 or vecmin(v($node)) lt -0.5
  if outside < 0
    echo \\"error: bias bench: node $node cannot be read\\"
    quit 1
  end
  if outside
    echo \\"error: bias bench: node $node leaves the rails by more than 0.5 V\\"
    quit 1
  end
end
foreach node xwake.PGC xwake.xr.J1 xwake.xrf1.J1 xwake.xrf1.J2 xwake.xrf1.J3 xwake.xrf1.J4
+ xwake.xrf1.J5 xwake.xrf2.J1 xwake.xrf2.J2 xwake.xrf2.J3 xwake.xrf2.J4 xwake.xrf2.J5
+ xwake.xrf2.J6 xwake.xrf2.J7 xwake.xrf2.J8 xwake.xrf2.J9 xwake.xrf2.J10 xwake.xrf2.J11
+ xwake.xrf2.J12 xwake.xrf2.J13 xwake.xrf2.J14 xwake.xrf2.J15
  let outside = -1
  let outside = vecmax(v($node) - v(wake_supply)) gt 0.5 or vecmin(v($node)) lt -0.5
  if outside < 0
    echo \\"error: bias bench: node $node cannot be read\\"
    quit 1
  end
  if outside
    echo \\"error: bias bench: node $node leaves the rails by more than 0.5 V\\"
    quit 1
  end
end

* supply guard: the charge that each supply delivers over every 10 us
* window of the transient; the edges of the windows are the scale of a
* plot of their own, onto which interpolate reads the charge
let windows = floor(vecmax(time) / 10u + 1e-6)
set windows = \\"$&windows\\"
set guarded = $curplot
foreach source vsupply vwake
  setplot $guarded
  let charge_$source = integ(-i($source))
  setplot new
  let edges = vector($windows + 1) * 10u
  setscale edges
  let read = 0
  let charge = interpolate(\{$guarded\}.charge_$source)
  let read = length(charge)
  if read < $windows + 1
    echo \\"error: bias bench: the charge from $source cannot be read\\"
    quit 1
  end
  let least = vecmin(charge[1,$windows] - charge[0,$windows - 1])
  if least lt 0
    echo \\"error: bias bench: the current into $source, averaged over a 10 us window, is negative\\"
    quit 1
  end
end
setplot $guarded
let drop = v(xwake.ns)
let last = points - 1
let final = drop[last]
if not (final > 1m)
  echo \\"error: bias bench: under 1 mV across R at the end of the ramp\\"
  quit 1
end
let short = drop lt 0.9 * final
let index = vector(points)
let above = vecmax(short * (index + 1))
let ramp = v(wake_supply)
let wake_ir_v = ramp[above]

echo \\"ibn1_na = $ibn1_na\\"
echo \\"ibn2_na = $ibn2_na\\"
echo \\"ibp1_na = $ibp1_na\\"
echo \\"ibp2_na = $ibp2_na\\"
echo \\"ratio_n_pct = $ratio_n_pct\\"
echo \\"ratio_p_pct = $ratio_p_pct\\"
echo \\"wake_ir_v = $&wake_ir_v\\"
.endc"}
