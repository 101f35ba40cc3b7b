v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ramp: ramp_supply rises from 0 V at 32 V/s to 1.2 V, every output held at half of it} -260 -320 0 0 0.3 0.3 {}
C {vsource.sym} -400 -200 0 0 {name=vramp value="pwl(0 0 37.5m 1.2 50m 1.2)"}
C {lab_pin.sym} -400 -230 0 0 {name=p1 lab=ramp_supply}
C {lab_pin.sym} -400 -170 0 0 {name=p2 lab=0}
C {vcvs.sym} -400 -60 0 0 {name=eramp_mid value=0.5}
C {lab_pin.sym} -400 -90 0 0 {name=p3 lab=ramp_mid}
C {lab_pin.sym} -400 -30 0 0 {name=p4 lab=0}
C {lab_pin.sym} -440 -80 0 0 {name=p5 lab=ramp_supply}
C {lab_pin.sym} -440 -40 0 0 {name=p6 lab=0}
C {bias.sym} -100 -200 0 0 {name=xramp}
C {lab_pin.sym} -180 -200 0 0 {name=p7 lab=ramp_supply}
C {lab_pin.sym} -180 -180 0 0 {name=p8 lab=0}
C {lab_pin.sym} -20 -200 0 1 {name=p9 lab=ramp_mid}
C {lab_pin.sym} -20 -180 0 1 {name=p10 lab=ramp_mid}
C {lab_pin.sym} -20 -160 0 1 {name=p11 lab=ramp_mid}
C {lab_pin.sym} -20 -140 0 1 {name=p12 lab=ramp_mid}
T {step: step_supply sits at 0.3 V from the operating point and steps to 1.2 V in 1 us at 1 ms} -260 40 0 0 0.3 0.3 {}
C {vsource.sym} -400 160 0 0 {name=vstep value="pwl(0 0.3 1m 0.3 1.001m 1.2 50m 1.2)"}
C {lab_pin.sym} -400 130 0 0 {name=p13 lab=step_supply}
C {lab_pin.sym} -400 190 0 0 {name=p14 lab=0}
C {vcvs.sym} -400 300 0 0 {name=estep_mid value=0.5}
C {lab_pin.sym} -400 270 0 0 {name=p15 lab=step_mid}
C {lab_pin.sym} -400 330 0 0 {name=p16 lab=0}
C {lab_pin.sym} -440 280 0 0 {name=p17 lab=step_supply}
C {lab_pin.sym} -440 320 0 0 {name=p18 lab=0}
C {bias.sym} -100 160 0 0 {name=xstep}
C {lab_pin.sym} -180 160 0 0 {name=p19 lab=step_supply}
C {lab_pin.sym} -180 180 0 0 {name=p20 lab=0}
C {lab_pin.sym} -20 160 0 1 {name=p21 lab=step_mid}
C {lab_pin.sym} -20 180 0 1 {name=p22 lab=step_mid}
C {lab_pin.sym} -20 200 0 1 {name=p23 lab=step_mid}
C {lab_pin.sym} -20 220 0 1 {name=p24 lab=step_mid}
C {code_shown.sym} 560 -320 0 0 {name=measure only_toplevel=false value=".control
set num_threads=1

* The step comes 1 ms into the run and the ramp reaches 1.2 V at 37.5 ms.
* The run ends 12.5 ms later, some 80 time constants of PG, whose PMOS
* gates (about 20 pF) discharge only through RF (7.7 MOhm), so both
* copies have settled when their final values are read.
let points = 0
tran 10u 50m
let points = length(time)
let finished = vecmax(time)
if finished < 49.9m
  echo \\"error: bias start bench: the run stopped early\\"
  quit 1
end

* runaway guard
foreach node xramp.PGC xramp.xr.J1 xramp.xrf1.J1 xramp.xrf1.J2 xramp.xrf1.J3 xramp.xrf1.J4
+ xramp.xrf1.J5 xramp.xrf2.J1 xramp.xrf2.J2 xramp.xrf2.J3 xramp.xrf2.J4 xramp.xrf2.J5
+ xramp.xrf2.J6 xramp.xrf2.J7 xramp.xrf2.J8 xramp.xrf2.J9 xramp.xrf2.J10 xramp.xrf2.J11
+ xramp.xrf2.J12 xramp.xrf2.J13 xramp.xrf2.J14 xramp.xrf2.J15
  let outside = -1
  let outside = vecmax(v($node) - v(ramp_supply)) gt 0.5 or vecmin(v($node)) lt -0.5
  if outside < 0
    echo \\"error: bias start bench: node $node cannot be read\\"
    quit 1
  end
  if outside
    echo \\"error: bias start bench: node $node leaves the rails by more than 0.5 V\\"
    quit 1
  end
end
foreach node xstep.PGC xstep.xr.J1 xstep.xrf1.J1 xstep.xrf1.J2 xstep.xrf1.J3 xstep.xrf1.J4
+ xstep.xrf1.J5 xstep.xrf2.J1 xstep.xrf2.J2 xstep.xrf2.J3 xstep.xrf2.J4 xstep.xrf2.J5
+ xstep.xrf2.J6 xstep.xrf2.J7 xstep.xrf2.J8 xstep.xrf2.J9 xstep.xrf2.J10 xstep.xrf2.J11
+ xstep.xrf2.J12 xstep.xrf2.J13 xstep.xrf2.J14 xstep.xrf2.J15
  let outside = -1
  let outside = vecmax(v($node) - v(step_supply)) gt 0.5 or vecmin(v($node)) lt -0.5
  if outside < 0
    echo \\"error: bias start bench: node $node cannot be read\\"
    quit 1
  end
  if outside
    echo \\"error: bias start bench: node $node leaves the rails by more than 0.5 V\\"
    quit 1
  end
end

* supply guard: the charge that each supply delivers over every 10 us
* window; interpolate reads it onto a plot whose scale is the window edges
let windows = floor(vecmax(time) / 10u + 1e-6)
set windows = \\"$&windows\\"
set guarded = $curplot
foreach source vramp vstep
  setplot $guarded
  let charge_$source = integ(-i($source))
  setplot new
  let edges = vector($windows + 1) * 10u
  setscale edges
  let read = 0
  let charge = interpolate(\{$guarded\}.charge_$source)
  let read = length(charge)
  if read < $windows + 1
    echo \\"error: bias start bench: the charge from $source cannot be read\\"
    quit 1
  end
  let least = vecmin(charge[1,$windows] - charge[0,$windows - 1])
  if least lt 0
    echo \\"error: bias start bench: the current into $source, averaged over a 10 us window, is negative\\"
    quit 1
  end
end
setplot $guarded

* 90 % time of each copy: IR must stay at or above 90 % of its final value
* once it gets there. The time is interpolated between the last point
* under and the first point at or above. The last point is never short of
* itself, so a copy that never starts is caught by the 1 mV bound.
let index = vector(points)
let last = points - 1
foreach copy ramp step
  let drop = 0
  let drop = v(x\{$copy\}.ns)
  if length(drop) < points
    echo \\"error: bias start bench: the voltage across R of x\{$copy\} cannot be read\\"
    quit 1
  end
  let final = drop[last]
  if not (final > 1m)
    echo \\"error: bias start bench: under 1 mV across R of x\{$copy\} at the end of the run\\"
    quit 1
  end
  let short = drop lt 0.9 * final
  let first = vecmin(index + points * short)
  let after = vecmax(short * (index + 1))
  if after > first
    echo \\"error: bias start bench: IR of x\{$copy\} falls back under 90 % of its final value\\"
    quit 1
  end
  let before_$copy = first
  let share_$copy = 0
  if first > 0
    let before_$copy = first - 1
    let share_$copy = (0.9 * final - drop[first - 1]) / (drop[first] - drop[first - 1])
  end
  let first_$copy = first
end
let crossing_ramp = time[before_ramp] + share_ramp * (time[first_ramp] - time[before_ramp])
let crossing_step = time[before_step] + share_step * (time[first_step] - time[before_step])
let ramp = v(ramp_supply)
let v_ramp_v = ramp[before_ramp] + share_ramp * (ramp[first_ramp] - ramp[before_ramp])
if crossing_step < 1m
  echo \\"error: bias start bench: IR of xstep is at 90 % of its final value before the step\\"
  quit 1
end
let t_ramp_ms = 1e3 * crossing_ramp
let t_step_us = 1e6 * (crossing_step - 1m)

echo \\"t_ramp_ms = $&t_ramp_ms\\"
echo \\"t_step_us = $&t_step_us\\"
echo \\"v_ramp_v = $&v_ramp_v\\"
.endc"}
