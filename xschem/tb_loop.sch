v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {the bias at supply_fraction times vdd (0.5, 0.6, 0.75 and 1.0 in turn), each output pin held at half the supply} -260 -320 0 0 0.3 0.3 {}
C {vsource.sym} -400 -200 0 0 {name=vsupply value="\{supply_fraction * vdd\}"}
C {lab_pin.sym} -400 -230 0 0 {name=p1 lab=supply}
C {lab_pin.sym} -400 -170 0 0 {name=p2 lab=0}
C {vsource.sym} -400 -60 0 0 {name=vmid value="\{supply_fraction * vdd / 2\}"}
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
T {shunt probes on the bias's inner nodes: 1 A ac into A (M24's drain), and
1 F from PG to ground, switched in by shunt for the second ac run to kill the loop} -260 40 0 0 0.3 0.3 {}
C {isource.sym} -400 160 0 0 {name=iinj value="dc 0 ac 1"}
C {lab_pin.sym} -400 130 0 0 {name=p19 lab=0}
C {lab_pin.sym} -400 190 0 0 {name=p20 lab=xbias.a}
C {capa.sym} -280 160 0 0 {name=cshunt value="\{shunt\}"}
C {lab_pin.sym} -280 130 0 0 {name=p21 lab=xbias.pg}
C {lab_pin.sym} -280 190 0 0 {name=p22 lab=0}
C {code_shown.sym} -260 260 0 0 {name=parameters only_toplevel=false value=".param supply_fraction=1 shunt=1e-30"}
C {code_shown.sym} 560 -320 0 0 {name=measure only_toplevel=false value=".control
set num_threads=1

* The guards' flags are set to 0 in the constants plot and each analysis
* starts from an empty plot, so a let whose right side cannot be read
* leaves the flag at 0 even after an earlier supply has set it.
let solved = 0
let points = 0
let supplies = vector(4)
let phase_margins = vector(4)
let gain_margins = vector(4)
let unity_khz = vector(4)
let dc_gains_db = vector(4)
let place = 0

foreach fraction 0.5 0.6 0.75 1.0
  alterparam supply_fraction=$fraction
  alterparam shunt=1e-30
  reset
  setplot new
  op
  let solved = length(v(supply))
  if solved = 0
    echo \\"error: loop bench: the operating point did not run at $fraction vdd\\"
    quit 1
  end
  * every ac plot holds the node supply too, so the op's own plot is kept
  set operating_plot = $curplot

  * closed loop
  setplot new
  ac dec 100 1 1g
  let points = length(v(xbias.a))
  if points < 2
    echo \\"error: loop bench: the closed-loop ac run did not run at $fraction vdd\\"
    quit 1
  end
  let closed = v(xbias.a)
  set closed_plot = $curplot

  * loop dead: 1 F on PG
  alterparam shunt=1
  reset
  setplot new
  ac dec 100 1 1g
  let points = length(v(xbias.a))
  if points < 2
    echo \\"error: loop bench: the open-loop ac run did not run at $fraction vdd\\"
    quit 1
  end
  let same = 0
  let same = points eq length(\{$closed_plot\}.closed) and vecmax(real(frequency)) gt 0.999g
  if not same
    echo \\"error: loop bench: an ac run at $fraction vdd stopped short of 1 GHz\\"
    quit 1
  end

  * return ratio, its level in dB and its continuous phase in degrees
  let ratio = v(xbias.a) / \{$closed_plot\}.closed - 1
  let level = 20 * log10(abs(ratio))
  let phase = 180 / pi * cph(ratio)
  let decade = log10(real(frequency))
  let last = points - 1
  let gain_found = 0
  let gain_found = level[0] gt 0
  if not gain_found
    echo \\"error: loop bench: |T| at 1 Hz is not above 1 at $fraction vdd, so there is no loop gain\\"
    quit 1
  end

  * each step from one point to the next, interpolated linearly in dB
  * and degrees against log f
  let level_a = level[0, last - 1]
  let level_b = level[1, last]
  let phase_a = phase[0, last - 1]
  let phase_b = phase[1, last]
  let decade_a = decade[0, last - 1]
  let decade_b = decade[1, last]

  * unity crossings: the worst phase margin over every fall through 1, and
  * its frequency. Steps without a crossing are lifted out of the minimum.
  let falls = (level_a ge 0) and (level_b lt 0)
  let fall_found = 0
  let fall_found = vecmax(falls) gt 0
  if not fall_found
    echo \\"error: loop bench: |T| never falls through 1 up to 1 GHz at $fraction vdd\\"
    quit 1
  end
  let step = falls * level_a / (falls * (level_a - level_b) + 1 - falls)
  let margins = 180 + phase_a + step * (phase_b - phase_a) + 1e6 * (1 - falls)
  let phase_margin = vecmin(margins)
  let unity = (margins eq phase_margin) * 10^(decade_a + step * (decade_b - decade_a))
  let unity_hz = vecmax(unity)

  * phase crossings of -180 degrees either way from the first unity
  * crossing up: the lowest gain margin
  let index = vector(last)
  let first = vecmin(index + last * (1 - falls))
  let offset_a = phase_a + 180
  let offset_b = phase_b + 180
  let turns = (index ge first) and (((offset_a gt 0) and (offset_b le 0)) or ((offset_a le 0) and (offset_b gt 0)))
  let turn_step = turns * offset_a / (turns * (offset_a - offset_b) + 1 - turns)
  let gains = -(level_a + turn_step * (level_b - level_a)) + 1e6 * (1 - turns)
  if vecmax(turns) > 0
    let gain_margin = vecmin(gains)
  else
    * |T| falls past unity gain, so a later crossing can only have more margin
    let gain_margin = -level[last]
  end

  let read = 0
  let read = phase_margin gt -1e4 and phase_margin lt 1e4 and gain_margin gt -1e4 and gain_margin lt 1e4 and unity_hz gt 0
  if not read
    echo \\"error: loop bench: a margin at $fraction vdd is not a number\\"
    quit 1
  end

  set computed = $curplot
  setplot const
  let supplies[place] = \{$operating_plot\}.supply
  let phase_margins[place] = \{$computed\}.phase_margin
  let gain_margins[place] = \{$computed\}.gain_margin
  let unity_khz[place] = \{$computed\}.unity_hz / 1000
  let dc_gains_db[place] = \{$computed\}.level[0]
  let place = place + 1
end

* figures named by the supply as run, 1v5 for 1.5 V and 0v75 for 0.75 V
setplot const
let place = 0
while place < 4
  let hundredths = floor(100 * supplies[place] + 0.5)
  let volts = floor(hundredths / 100)
  let rest = hundredths - 100 * volts
  let tenths = floor(rest / 10)
  if rest = 10 * tenths
    set digits = \\"$&tenths\\"
  else
    if rest < 10
      set digits = \\"0$&rest\\"
    else
      set digits = \\"$&rest\\"
    end
  end
  set label = \\"\{$&volts\}v$digits\\"
  let figure = phase_margins[place]
  echo \\"pm_deg_$label = $&figure\\"
  let figure = gain_margins[place]
  echo \\"gm_db_$label = $&figure\\"
  let figure = unity_khz[place]
  echo \\"fu_khz_$label = $&figure\\"
  let figure = dc_gains_db[place]
  echo \\"dc_gain_db_$label = $&figure\\"
  let place = place + 1
end
let pm_deg = vecmin(phase_margins)
let gm_db = vecmin(gain_margins)
echo \\"pm_deg = $&pm_deg\\"
echo \\"gm_db = $&gm_db\\"
.endc"}
