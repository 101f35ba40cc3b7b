v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -400 -300 0 0 {name=vsupply value="\{vdd\}"}
C {lab_pin.sym} -400 -330 0 0 {name=p1 lab=supply}
C {lab_pin.sym} -400 -270 0 0 {name=p2 lab=0}
T {turn-off delay: VS steps at 20 us in 10 ns from 30 mV on the conducting side to the current zero} -260 -420 0 0 0.3 0.3 {}
C {ubc_n.sym} -100 -300 0 0 {name=xcomp_n}
C {lab_pin.sym} -180 -300 0 0 {name=p3 lab=vs_n}
C {lab_pin.sym} -180 -280 0 0 {name=p4 lab=out_n}
C {lab_pin.sym} -180 -260 0 0 {name=p5 lab=ibn1_n}
C {lab_pin.sym} -20 -300 0 1 {name=p6 lab=ibn2_n}
C {lab_pin.sym} -20 -280 0 1 {name=p7 lab=supply}
C {lab_pin.sym} -20 -260 0 1 {name=p8 lab=0}
C {bias.sym} 200 -300 0 0 {name=xbias_n}
C {lab_pin.sym} 120 -300 0 0 {name=p9 lab=supply}
C {lab_pin.sym} 120 -280 0 0 {name=p10 lab=0}
C {lab_pin.sym} 280 -300 0 1 {name=p11 lab=ibn1_n}
C {lab_pin.sym} 280 -280 0 1 {name=p12 lab=ibn2_n}
C {lab_pin.sym} 280 -260 0 1 {name=p13 lab=0}
C {lab_pin.sym} 280 -240 0 1 {name=p14 lab=supply}
C {vsource.sym} 400 -300 0 0 {name=vstep_n value="pwl(0 -0.03 20u -0.03 20.01u 0)"}
C {lab_pin.sym} 400 -330 0 0 {name=p15 lab=vs_n}
C {lab_pin.sym} 400 -270 0 0 {name=p16 lab=0}
C {ubc_p.sym} -100 -120 0 0 {name=xcomp_p}
C {lab_pin.sym} -180 -120 0 0 {name=p17 lab=vs_p}
C {lab_pin.sym} -180 -100 0 0 {name=p18 lab=out_p}
C {lab_pin.sym} -180 -80 0 0 {name=p19 lab=ibp1_p}
C {lab_pin.sym} -20 -120 0 1 {name=p20 lab=ibp2_p}
C {lab_pin.sym} -20 -100 0 1 {name=p21 lab=supply}
C {lab_pin.sym} -20 -80 0 1 {name=p22 lab=0}
C {bias.sym} 200 -120 0 0 {name=xbias_p}
C {lab_pin.sym} 120 -120 0 0 {name=p23 lab=supply}
C {lab_pin.sym} 120 -100 0 0 {name=p24 lab=0}
C {lab_pin.sym} 280 -120 0 1 {name=p25 lab=supply}
C {lab_pin.sym} 280 -100 0 1 {name=p26 lab=supply}
C {lab_pin.sym} 280 -80 0 1 {name=p27 lab=ibp1_p}
C {lab_pin.sym} 280 -60 0 1 {name=p28 lab=ibp2_p}
C {vsource.sym} 400 -120 0 0 {name=vstep_p value="pwl(0 0.03 20u 0.03 20.01u 0)"}
C {lab_pin.sym} 400 -150 0 0 {name=p29 lab=vs_p}
C {lab_pin.sym} 400 -90 0 0 {name=p30 lab=supply}
T {wake-up: wake_supply ramps from 0 V to 2 V over 40 ms, each comparator held once on and once off} -260 60 0 0 0.3 0.3 {}
C {vsource.sym} -400 180 0 0 {name=vwake value="pwl(0 0 40m 2 45m 2)"}
C {lab_pin.sym} -400 150 0 0 {name=p31 lab=wake_supply}
C {lab_pin.sym} -400 210 0 0 {name=p32 lab=0}
C {ubc_n.sym} -100 180 0 0 {name=xwake_n_on}
C {lab_pin.sym} -180 180 0 0 {name=p33 lab=wake_vs_n_on}
C {lab_pin.sym} -180 200 0 0 {name=p34 lab=wake_out_n_on}
C {lab_pin.sym} -180 220 0 0 {name=p35 lab=wake_ibn1_n_on}
C {lab_pin.sym} -20 180 0 1 {name=p36 lab=wake_ibn2_n_on}
C {lab_pin.sym} -20 200 0 1 {name=p37 lab=wake_supply}
C {lab_pin.sym} -20 220 0 1 {name=p38 lab=0}
C {bias.sym} 200 180 0 0 {name=xwake_bias_n_on}
C {lab_pin.sym} 120 180 0 0 {name=p39 lab=wake_supply}
C {lab_pin.sym} 120 200 0 0 {name=p40 lab=0}
C {lab_pin.sym} 280 180 0 1 {name=p41 lab=wake_ibn1_n_on}
C {lab_pin.sym} 280 200 0 1 {name=p42 lab=wake_ibn2_n_on}
C {lab_pin.sym} 280 220 0 1 {name=p43 lab=0}
C {lab_pin.sym} 280 240 0 1 {name=p44 lab=wake_supply}
C {vsource.sym} 400 180 0 0 {name=vwake_n_on value=-0.03}
C {lab_pin.sym} 400 150 0 0 {name=p45 lab=wake_vs_n_on}
C {lab_pin.sym} 400 210 0 0 {name=p46 lab=0}
C {ubc_n.sym} -100 360 0 0 {name=xwake_n_off}
C {lab_pin.sym} -180 360 0 0 {name=p47 lab=wake_vs_n_off}
C {lab_pin.sym} -180 380 0 0 {name=p48 lab=wake_out_n_off}
C {lab_pin.sym} -180 400 0 0 {name=p49 lab=wake_ibn1_n_off}
C {lab_pin.sym} -20 360 0 1 {name=p50 lab=wake_ibn2_n_off}
C {lab_pin.sym} -20 380 0 1 {name=p51 lab=wake_supply}
C {lab_pin.sym} -20 400 0 1 {name=p52 lab=0}
C {bias.sym} 200 360 0 0 {name=xwake_bias_n_off}
C {lab_pin.sym} 120 360 0 0 {name=p53 lab=wake_supply}
C {lab_pin.sym} 120 380 0 0 {name=p54 lab=0}
C {lab_pin.sym} 280 360 0 1 {name=p55 lab=wake_ibn1_n_off}
C {lab_pin.sym} 280 380 0 1 {name=p56 lab=wake_ibn2_n_off}
C {lab_pin.sym} 280 400 0 1 {name=p57 lab=0}
C {lab_pin.sym} 280 420 0 1 {name=p58 lab=wake_supply}
C {vsource.sym} 400 360 0 0 {name=vwake_n_off value=0}
C {lab_pin.sym} 400 330 0 0 {name=p59 lab=wake_vs_n_off}
C {lab_pin.sym} 400 390 0 0 {name=p60 lab=0}
C {ubc_p.sym} -100 540 0 0 {name=xwake_p_on}
C {lab_pin.sym} -180 540 0 0 {name=p61 lab=wake_vs_p_on}
C {lab_pin.sym} -180 560 0 0 {name=p62 lab=wake_out_p_on}
C {lab_pin.sym} -180 580 0 0 {name=p63 lab=wake_ibp1_p_on}
C {lab_pin.sym} -20 540 0 1 {name=p64 lab=wake_ibp2_p_on}
C {lab_pin.sym} -20 560 0 1 {name=p65 lab=wake_supply}
C {lab_pin.sym} -20 580 0 1 {name=p66 lab=0}
C {bias.sym} 200 540 0 0 {name=xwake_bias_p_on}
C {lab_pin.sym} 120 540 0 0 {name=p67 lab=wake_supply}
C {lab_pin.sym} 120 560 0 0 {name=p68 lab=0}
C {lab_pin.sym} 280 540 0 1 {name=p69 lab=wake_supply}
C {lab_pin.sym} 280 560 0 1 {name=p70 lab=wake_supply}
C {lab_pin.sym} 280 580 0 1 {name=p71 lab=wake_ibp1_p_on}
C {lab_pin.sym} 280 600 0 1 {name=p72 lab=wake_ibp2_p_on}
C {vsource.sym} 400 540 0 0 {name=vwake_p_on value=0.03}
C {lab_pin.sym} 400 510 0 0 {name=p73 lab=wake_vs_p_on}
C {lab_pin.sym} 400 570 0 0 {name=p74 lab=wake_supply}
C {ubc_p.sym} -100 720 0 0 {name=xwake_p_off}
C {lab_pin.sym} -180 720 0 0 {name=p75 lab=wake_vs_p_off}
C {lab_pin.sym} -180 740 0 0 {name=p76 lab=wake_out_p_off}
C {lab_pin.sym} -180 760 0 0 {name=p77 lab=wake_ibp1_p_off}
C {lab_pin.sym} -20 720 0 1 {name=p78 lab=wake_ibp2_p_off}
C {lab_pin.sym} -20 740 0 1 {name=p79 lab=wake_supply}
C {lab_pin.sym} -20 760 0 1 {name=p80 lab=0}
C {bias.sym} 200 720 0 0 {name=xwake_bias_p_off}
C {lab_pin.sym} 120 720 0 0 {name=p81 lab=wake_supply}
C {lab_pin.sym} 120 740 0 0 {name=p82 lab=0}
C {lab_pin.sym} 280 720 0 1 {name=p83 lab=wake_supply}
C {lab_pin.sym} 280 740 0 1 {name=p84 lab=wake_supply}
C {lab_pin.sym} 280 760 0 1 {name=p85 lab=wake_ibp1_p_off}
C {lab_pin.sym} 280 780 0 1 {name=p86 lab=wake_ibp2_p_off}
C {vsource.sym} 400 720 0 0 {name=vwake_p_off value=0}
C {lab_pin.sym} 400 690 0 0 {name=p87 lab=wake_vs_p_off}
C {lab_pin.sym} 400 750 0 0 {name=p88 lab=wake_supply}
T {outputs of the bias that a comparator does not use are tied to their own rail,
where they carry no current} -260 840 0 0 0.2 0.2 {}
T {loads: the gates of the planned switches MS1 and MS2} -260 900 0 0 0.3 0.3 {}
C {code_shown.sym} -260 940 0 0 {name=loads only_toplevel=false value="XMS1 vs_n out_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=112 l=0.5
XMS2 vs_p out_p supply supply sky130_fd_pr__pfet_g5v0d10v5 w=352 l=0.5"}
C {code_shown.sym} 560 -420 0 0 {name=measure only_toplevel=false value=".control
set num_threads=1

* vectors set before an analysis stay in the const plot, so a run that
* ends early or a measure that fails leaves them at -1 there
let finished = -1
let start_n = -1
let start_p = -1
let off_time_n = -1
let off_time_p = -1
let points = -1

* turn-off delay, in steps of 10 ns at most: at 0.1 us the trapezoidal
* rule read COMP1's delay 5 % short at tt
tran 0.01u 70u
let finished = vecmax(time)
if finished < 69e-6
  echo \\"error: comparator bench: the transient stopped early\\"
  quit 1
end
set delay_plot = $curplot

* meas prints its result under its name, so each goes to /dev/null
let half = v(supply)[0] / 2
let drop_p = v(supply) - v(out_p)
meas tran start_n find v(out_n) at=20u > /dev/null
meas tran start_p find drop_p at=20u > /dev/null
if start_n < half
  echo \\"error: comparator bench: COMP1 is not on before the step\\"
  quit 1
end
if start_p < half
  echo \\"error: comparator bench: COMP2 is not on before the step\\"
  quit 1
end

meas tran off_time_n when v(out_n)=$&half fall=1 td=20u > /dev/null
meas tran off_time_p when v(out_p)=$&half rise=1 td=20u > /dev/null
if off_time_n < 0
  echo \\"error: comparator bench: COMP1 does not turn off within 50 us\\"
  quit 1
end
if off_time_p < 0
  echo \\"error: comparator bench: COMP2 does not turn off within 50 us\\"
  quit 1
end

* an output that turns on again before the window ends, as a train of
* short pulses does, has not turned off; a measure that found nothing
* would print an error, so the samples after turn-off are read instead.
* They start 1 ns after the crossing, because meas keeps seven digits of
* a time and can put the crossing just before a sample still above vdd/2.
let after_n = time gt (off_time_n + 1e-9)
let after_p = time gt (off_time_p + 1e-9)
let again_n = vecmax(v(out_n) * after_n)
let again_p = vecmax(drop_p * after_p)
if again_n > half
  echo \\"error: comparator bench: COMP1 turns on again after turning off\\"
  quit 1
end
if again_p > half
  echo \\"error: comparator bench: COMP2 turns on again after turning off\\"
  quit 1
end

* from the middle of the step; the dc plot below hides these vectors
let delay_n_us = 1e6 * (off_time_n - 20.005e-6)
let delay_p_us = 1e6 * (off_time_p - 20.005e-6)
set delay_n_us = \\"$&delay_n_us\\"
set delay_p_us = \\"$&delay_p_us\\"

* wake-up supply: a point is wrong when an output is more than 10 % of
* the supply away from its rail. The drawn bias jumps to a state with its
* resistor below ground in a dc sweep at ss_cold, so the supply ramps as
* a cold start brings it up.
tran 20u 45m
let grid = v(wake_supply)
let points = length(grid)
let finished = vecmax(time)
if finished < 44.9m
  echo \\"error: comparator bench: the wake-up ramp stopped early\\"
  quit 1
end
set wake_plot = $curplot

* both transients are guarded
foreach run $delay_plot $wake_plot
  setplot $run

  * runaway guard: the nodes that scripts/watch_nodes.tcl lists for each
  * block, and each comparator's OUT and F, within 0.5 V of the rails
  foreach node out_n xcomp_n.F
+ out_p xcomp_p.F
+ xbias_n.PGC xbias_n.xr.J1 xbias_n.xrf1.J1 xbias_n.xrf1.J2 xbias_n.xrf1.J3 xbias_n.xrf1.J4
+ xbias_n.xrf1.J5 xbias_n.xrf2.J1 xbias_n.xrf2.J2 xbias_n.xrf2.J3 xbias_n.xrf2.J4 xbias_n.xrf2.J5
+ xbias_n.xrf2.J6 xbias_n.xrf2.J7 xbias_n.xrf2.J8 xbias_n.xrf2.J9 xbias_n.xrf2.J10 xbias_n.xrf2.J11
+ xbias_n.xrf2.J12 xbias_n.xrf2.J13 xbias_n.xrf2.J14 xbias_n.xrf2.J15
+ xbias_p.PGC xbias_p.xr.J1 xbias_p.xrf1.J1 xbias_p.xrf1.J2 xbias_p.xrf1.J3 xbias_p.xrf1.J4
+ xbias_p.xrf1.J5 xbias_p.xrf2.J1 xbias_p.xrf2.J2 xbias_p.xrf2.J3 xbias_p.xrf2.J4 xbias_p.xrf2.J5
+ xbias_p.xrf2.J6 xbias_p.xrf2.J7 xbias_p.xrf2.J8 xbias_p.xrf2.J9 xbias_p.xrf2.J10 xbias_p.xrf2.J11
+ xbias_p.xrf2.J12 xbias_p.xrf2.J13 xbias_p.xrf2.J14 xbias_p.xrf2.J15
    let outside = -1
    let outside = vecmax(v($node) - v(supply)) gt 0.5 or vecmin(v($node)) lt -0.5
    if outside < 0
      echo \\"error: comparator bench: node $node cannot be read\\"
      quit 1
    end
    if outside
      echo \\"error: comparator bench: node $node leaves the rails by more than 0.5 V\\"
      quit 1
    end
  end
  foreach node wake_out_n_on xwake_n_on.F
+ wake_out_n_off xwake_n_off.F
+ wake_out_p_on xwake_p_on.F
+ wake_out_p_off xwake_p_off.F
+ xwake_bias_n_on.PGC xwake_bias_n_on.xr.J1 xwake_bias_n_on.xrf1.J1 xwake_bias_n_on.xrf1.J2 xwake_bias_n_on.xrf1.J3 xwake_bias_n_on.xrf1.J4
+ xwake_bias_n_on.xrf1.J5 xwake_bias_n_on.xrf2.J1 xwake_bias_n_on.xrf2.J2 xwake_bias_n_on.xrf2.J3 xwake_bias_n_on.xrf2.J4 xwake_bias_n_on.xrf2.J5
+ xwake_bias_n_on.xrf2.J6 xwake_bias_n_on.xrf2.J7 xwake_bias_n_on.xrf2.J8 xwake_bias_n_on.xrf2.J9 xwake_bias_n_on.xrf2.J10 xwake_bias_n_on.xrf2.J11
+ xwake_bias_n_on.xrf2.J12 xwake_bias_n_on.xrf2.J13 xwake_bias_n_on.xrf2.J14 xwake_bias_n_on.xrf2.J15
+ xwake_bias_n_off.PGC xwake_bias_n_off.xr.J1 xwake_bias_n_off.xrf1.J1 xwake_bias_n_off.xrf1.J2 xwake_bias_n_off.xrf1.J3 xwake_bias_n_off.xrf1.J4
+ xwake_bias_n_off.xrf1.J5 xwake_bias_n_off.xrf2.J1 xwake_bias_n_off.xrf2.J2 xwake_bias_n_off.xrf2.J3 xwake_bias_n_off.xrf2.J4 xwake_bias_n_off.xrf2.J5
+ xwake_bias_n_off.xrf2.J6 xwake_bias_n_off.xrf2.J7 xwake_bias_n_off.xrf2.J8 xwake_bias_n_off.xrf2.J9 xwake_bias_n_off.xrf2.J10 xwake_bias_n_off.xrf2.J11
+ xwake_bias_n_off.xrf2.J12 xwake_bias_n_off.xrf2.J13 xwake_bias_n_off.xrf2.J14 xwake_bias_n_off.xrf2.J15
+ xwake_bias_p_on.PGC xwake_bias_p_on.xr.J1 xwake_bias_p_on.xrf1.J1 xwake_bias_p_on.xrf1.J2 xwake_bias_p_on.xrf1.J3 xwake_bias_p_on.xrf1.J4
+ xwake_bias_p_on.xrf1.J5 xwake_bias_p_on.xrf2.J1 xwake_bias_p_on.xrf2.J2 xwake_bias_p_on.xrf2.J3 xwake_bias_p_on.xrf2.J4 xwake_bias_p_on.xrf2.J5
+ xwake_bias_p_on.xrf2.J6 xwake_bias_p_on.xrf2.J7 xwake_bias_p_on.xrf2.J8 xwake_bias_p_on.xrf2.J9 xwake_bias_p_on.xrf2.J10 xwake_bias_p_on.xrf2.J11
+ xwake_bias_p_on.xrf2.J12 xwake_bias_p_on.xrf2.J13 xwake_bias_p_on.xrf2.J14 xwake_bias_p_on.xrf2.J15
+ xwake_bias_p_off.PGC xwake_bias_p_off.xr.J1 xwake_bias_p_off.xrf1.J1 xwake_bias_p_off.xrf1.J2 xwake_bias_p_off.xrf1.J3 xwake_bias_p_off.xrf1.J4
+ xwake_bias_p_off.xrf1.J5 xwake_bias_p_off.xrf2.J1 xwake_bias_p_off.xrf2.J2 xwake_bias_p_off.xrf2.J3 xwake_bias_p_off.xrf2.J4 xwake_bias_p_off.xrf2.J5
+ xwake_bias_p_off.xrf2.J6 xwake_bias_p_off.xrf2.J7 xwake_bias_p_off.xrf2.J8 xwake_bias_p_off.xrf2.J9 xwake_bias_p_off.xrf2.J10 xwake_bias_p_off.xrf2.J11
+ xwake_bias_p_off.xrf2.J12 xwake_bias_p_off.xrf2.J13 xwake_bias_p_off.xrf2.J14 xwake_bias_p_off.xrf2.J15
    let outside = -1
    let outside = vecmax(v($node) - v(wake_supply)) gt 0.5 or vecmin(v($node)) lt -0.5
    if outside < 0
      echo \\"error: comparator bench: node $node cannot be read\\"
      quit 1
    end
    if outside
      echo \\"error: comparator bench: node $node leaves the rails by more than 0.5 V\\"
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
      echo \\"error: comparator bench: the charge from $source cannot be read\\"
      quit 1
    end
    let least = vecmin(charge[1,$windows] - charge[0,$windows - 1])
    if least lt 0
      echo \\"error: comparator bench: the current into $source, averaged over a 10 us window, is negative\\"
      quit 1
    end
  end
  setplot $guarded
end

let wrong_n = (v(wake_out_n_on) lt 0.9 * grid) or (v(wake_out_n_off) gt 0.1 * grid)
let wrong_p = (v(wake_out_p_on) gt 0.1 * grid) or (v(wake_out_p_off) lt 0.9 * grid)

* index of the point above the last wrong one, 0 when none is wrong
let index = vector(points)
let above_n = vecmax(wrong_n * (index + 1))
let above_p = vecmax(wrong_p * (index + 1))
if above_n = points
  echo \\"error: comparator bench: COMP1 is wrong at 2 V\\"
  quit 1
end
if above_p = points
  echo \\"error: comparator bench: COMP2 is wrong at 2 V\\"
  quit 1
end
let wake_n_v = grid[above_n]
let wake_p_v = grid[above_p]

echo \\"delay_n_us = $delay_n_us\\"
echo \\"delay_p_us = $delay_p_us\\"
echo \\"wake_n_v = $&wake_n_v\\"
echo \\"wake_p_v = $&wake_p_v\\"
.endc"}
