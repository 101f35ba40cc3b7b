set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests harness.tcl]
source [file join $root studies matching.tcl]
source [file join $root scripts netlist.tcl]
source [file join $root tests bench_helpers.tcl]

set cases [file join $root tests cases loop]
set runs [file join $root build test loop_bench]
file delete -force $runs
file mkdir $runs
if {[info exists env(HOME)] && $env(HOME) ne ""} {
    file mkdir [file join $env(HOME) .xschem]
}

set supplies {1v0 1v2 1v5 2v0}
set names {pm_deg gm_db}
foreach supply $supplies {
    lappend names pm_deg_$supply gm_db_$supply fu_khz_$supply dc_gain_db_$supply
}

# the bench is netlisted here, so the cases read the schematic as it stands
set deck ""
harness::case "loop: the bench netlists" {
    set deck [netlist::bench [file join $runs benches] [file join $root xschem tb_loop.sch]]
}

proc deck_body {} {
    global deck
    return [bench::body $deck tb_loop]
}

# Stand-in parameters: the gain and pole ratio of each supply, the pole of
# A and PG in Hz, and the band-pass path's gain, centre in Hz and quality.
# The return ratio is
#   T = (gain / (1 + j x / ratio) + bump / (1 + j Q (f / f0 - f0 / f))) / (1 + j x)^2
# with x = f / pole.
set defaults {
    gain_1v0 32.718 gain_1v2 32.718 gain_1v5 32.718 gain_2v0 32.718
    ratio_1v0 0.01 ratio_1v2 0.01 ratio_1v5 0.01 ratio_2v0 0.01
    pole 100k bump 0 bump_frequency 1meg bump_q 1
}
set pole 1e5

proc stand_in {args} {
    global defaults cases
    return [bench::parameters $defaults {*}$args][matching::read_text [file join $cases stand_in.spice]]
}

# the stand-in with one inner node renamed, so that the bench's probe
# finds no such node inside the cell
proc renamed {node args} {
    global defaults cases
    set text [matching::read_text [file join $cases stand_in.spice]]
    if {[regsub -all "\\m$node\\M" $text ${node}_renamed text] == 0} {
        error "the stand-in holds no node $node"
    }
    return [bench::parameters $defaults {*}$args]$text
}

proc with_line {line} {
    global defaults cases
    set text [matching::read_text [file join $cases stand_in.spice]]
    if {![regsub {(\.subckt bias [^\n]*\n)} $text "\\1$line\n" text]} {
        error "the stand-in holds no bias"
    }
    return [bench::parameters $defaults]$text
}

proc run_bench {run cells {header ""}} {
    global runs names
    if {$header eq ""} {
        set header [matching::header tt]
    }
    return [matching::simulate [file join $runs $run] "loop bench test $run" $header $cells [deck_body] $names]
}

proc figure {result name} {
    return [matching::figure $result $name]
}

# Without the band-pass path, with r = ratio and x = f / pole,
#   |T| = gain / ((1 + x^2) sqrt(1 + x^2 / r^2))
#   phase = -2 atan(x) - atan(x / r)
# The phase is -180 degrees where atan(x / r) = 180 - 2 atan(x), that is
# x / r = 2 x / (x^2 - 1), so x^2 = 1 + 2 r and |T| there is
# gain r / (2 (1 + r)^2). A loop is given by its unity crossing x and r.
proc three_poles {unity ratio} {
    global pole
    set gain [expr {(1 + $unity ** 2) * sqrt(1 + ($unity / $ratio) ** 2)}]
    set degrees [expr {180 / acos(-1)}]
    return [dict create gain $gain ratio $ratio \
        pm [expr {180 - $degrees * (2 * atan($unity) + atan($unity / $ratio))}] \
        gm [expr {20 * log10(2 * (1 + $ratio) ** 2 / ($gain * $ratio))}] \
        fu_khz [expr {$unity * $pole / 1000}] \
        dc_gain_db [expr {20 * log10($gain)}]]
}

# the stand-in's parameters for one loop at each supply, in order
proc at_supplies {loops} {
    global supplies
    set parameters {}
    foreach supply $supplies loop $loops {
        lappend parameters gain_$supply [dict get $loop gain] ratio_$supply [dict get $loop ratio]
    }
    return $parameters
}

proc same_loop {loop} {
    return [at_supplies [list $loop $loop $loop $loop]]
}

# every figure of each supply within its tolerance
proc read_back {result loops} {
    global supplies
    foreach supply $supplies loop $loops {
        harness::near [dict get $loop pm] [figure $result pm_deg_$supply] 0.5
        harness::near [dict get $loop gm] [figure $result gm_db_$supply] 0.05
        harness::near [dict get $loop fu_khz] [figure $result fu_khz_$supply] [expr {0.005 * [dict get $loop fu_khz]}]
        harness::near [dict get $loop dc_gain_db] [figure $result dc_gain_db_$supply] 0.01
    }
}

# The return ratio of the stand-in with its band-pass path, worked out
# point by point, and its margins found by bisection on a grid of 2000
# points a decade.
proc complex_ratio {parameters frequency} {
    set x [expr {$frequency / [dict get $parameters pole]}]
    set slow [expr {$x / [dict get $parameters ratio]}]
    set gain [dict get $parameters gain]
    set centre [dict get $parameters bump_frequency]
    set detune [expr {[dict get $parameters bump_q] * ($frequency / $centre - $centre / $frequency)}]
    set bump [dict get $parameters bump]
    set real [expr {$gain / (1 + $slow ** 2) + $bump / (1 + $detune ** 2)}]
    set imaginary [expr {-$gain * $slow / (1 + $slow ** 2) - $bump * $detune / (1 + $detune ** 2)}]
    set level [expr {10 * log10($real ** 2 + $imaginary ** 2) - 20 * log10(1 + $x ** 2)}]
    set phase [expr {(atan2($imaginary, $real) - 2 * atan($x)) * 180 / acos(-1)}]
    return [list $level $phase]
}

proc crossing {parameters low high quantity target} {
    set at_low [lindex [complex_ratio $parameters $low] $quantity]
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set at_middle [lindex [complex_ratio $parameters $middle] $quantity]
        if {($at_middle - $target >= 0) == ($at_low - $target >= 0)} {
            set low $middle
            set at_low $at_middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

proc worked_out {parameters} {
    set margins {}
    set gains {}
    set unity ""
    set previous [complex_ratio $parameters 1.0]
    for {set point 1} {$point <= 18000} {incr point} {
        set low [expr {10 ** (($point - 1) / 2000.0)}]
        set high [expr {10 ** ($point / 2000.0)}]
        set next [complex_ratio $parameters $high]
        lassign $previous level_low phase_low
        lassign $next level_high phase_high
        if {$level_low >= 0 && $level_high < 0} {
            set frequency [crossing $parameters $low $high 0 0]
            lappend margins [expr {180 + [lindex [complex_ratio $parameters $frequency] 1]}] $frequency
            if {$unity eq ""} {
                set unity $frequency
            }
        }
        if {$unity ne "" && ($phase_low > -180) != ($phase_high > -180)} {
            set frequency [crossing $parameters $low $high 1 -180]
            lappend gains [expr {-[lindex [complex_ratio $parameters $frequency] 0]}]
        }
        set previous $next
    }
    set worst [lsort -real -stride 2 -index 0 $margins]
    return [dict create pm [lindex $worst 0] fu_khz [expr {[lindex $worst 1] / 1000}] \
        margins $margins gains $gains gm [lindex [lsort -real $gains] 0]]
}

# Phase margin 46 and 44 degrees with three equal poles (r = 1): the phase
# is -3 atan(x), so x = tan((180 - PM) / 3) and gain = (1 + x^2)^1.5.
#   46 degrees: x = tan(44.667) = 0.98843, gain = 2.7798, GM 9.18 dB, 98.8 kHz
#   44 degrees: x = tan(45.333) = 1.01170, gain = 2.8785, GM 8.88 dB, 101.2 kHz
harness::case "loop: a phase margin of 46 and of 44 degrees reads within 0.5 degree" {
    set degrees [expr {acos(-1) / 180}]
    foreach target {46 44} {
        set loop [three_poles [expr {tan((180 - $target) / 3.0 * $degrees)}] 1]
        harness::near $target [dict get $loop pm] 1e-9
        set result [run_bench pm_$target [stand_in {*}[same_loop $loop]]]
        harness::near $target [figure $result pm_deg] 0.5
        read_back $result [list $loop $loop $loop $loop]
    }
}

# Gain margin 10.2 and 9.8 dB with r = 1: |T| is gain / 8 at x = sqrt(3),
# so gain = 8 / 10^(GM / 20) and x = sqrt(gain^(2/3) - 1).
#   10.2 dB: gain = 2.4722, x = 0.91014, PM 53.08 degrees
#   9.8 dB: gain = 2.5887, x = 0.94093, PM 50.23 degrees
harness::case "loop: a gain margin of 10.2 and of 9.8 dB reads within 0.05 dB" {
    foreach target {10.2 9.8} {
        set gain [expr {8 / 10 ** ($target / 20)}]
        set loop [three_poles [expr {sqrt($gain ** (2 / 3.0) - 1)}] 1]
        harness::near $target [dict get $loop gm] 1e-9
        set result [run_bench gm_$target [stand_in {*}[same_loop $loop]]]
        harness::near $target [figure $result gm_db] 0.05
        read_back $result [list $loop $loop $loop $loop]
    }
}

# Four loops whose lowest phase margin and lowest gain margin are on
# different loops: 47.83 degrees and 12.86 dB, 54.64 degrees and 11.38 dB,
# 75.04 degrees and 16.93 dB, 100.30 degrees and 15.15 dB. Each turn moves
# them one supply on, so each supply carries each lowest once and the two
# lowest are met in both orders.
set four [list [three_poles 0.4 0.01] [three_poles 0.6 0.3] [three_poles 0.3 0.1] [three_poles 0.5 1]]
foreach turn {0 1 2 3} {
    harness::case "loop: the lowest margins over the supplies, turned $turn supplies on" {
        set loops {}
        foreach place {0 1 2 3} {
            lappend loops [lindex $four [expr {($place - $turn) % 4}]]
        }
        set result [run_bench turn_$turn [stand_in {*}[at_supplies $loops]]]
        harness::near [dict get [lindex $four 0] pm] [figure $result pm_deg] 0.5
        harness::near [dict get [lindex $four 1] gm] [figure $result gm_db] 0.05
        read_back $result $loops
    }
}

# 100 / (1 + j x / 0.001) with the pole at 1 MHz, and a band-pass path of
# 3 at 300 kHz, Q = 2: |T| falls through 1 at 72 kHz with 85.6 degrees,
# rises past 1 again and falls at 540 kHz with 52.1 degrees
harness::case "loop: the second of two unity crossings sets the phase margin where it is the worse" {
    set parameters {gain 100 ratio 0.001 pole 1e6 bump 3 bump_frequency 3e5 bump_q 2}
    set expected [worked_out $parameters]
    set margins [dict get $expected margins]
    if {[llength $margins] != 4 || [lindex $margins 2] >= [lindex $margins 0] - 20} {
        error "the stand-in does not give two unity crossings with the second the worse: $margins"
    }
    set result [run_bench two_crossings [stand_in {*}[same_loop [dict create gain 100 ratio 0.001]] \
        pole 1meg bump 3 bump_frequency 300k bump_q 2]]
    harness::near [lindex $margins 2] [figure $result pm_deg] 0.5
    harness::near [expr {[lindex $margins 3] / 1000}] [figure $result fu_khz_2v0] \
        [expr {0.005 * [lindex $margins 3] / 1000}]
    harness::near [dict get $expected gm] [figure $result gm_db] 0.05
}

# 1000 / (1 + j x / 0.001) with the pole at 1 MHz: the phase passes -180
# degrees at 1 MHz, and a band-pass path of Q = 8 brings it back up and
# down again. Of 3 at 2 MHz, the last crossing is the lowest (9.4, 21.1
# and 6.7 dB), and of 1 at 3 MHz the first (6.5, 34.2 and 19.6 dB). The
# phase falls 12 degrees from one point to the next at the resonance, so
# the bench's straight line between them reads 0.07 dB high there, and
# these cases are held to 0.1 dB.
foreach {bump centre order} {3 2e6 last 1 3e6 first} {
    harness::case "loop: of three phase crossings the $order sets the gain margin" {
        set parameters [dict create gain 1000 ratio 0.001 pole 1e6 bump $bump bump_frequency $centre bump_q 8]
        set expected [worked_out $parameters]
        set gains [dict get $expected gains]
        set lowest [lsearch -exact $gains [dict get $expected gm]]
        if {[llength $gains] != 3 || $lowest != ($order eq "first" ? 0 : 2)} {
            error "the stand-in does not give the $order of three phase crossings the lowest: $gains"
        }
        set result [run_bench phase_crossings_$order [stand_in {*}[same_loop [dict create gain 1000 ratio 0.001]] \
            pole 1meg bump $bump bump_frequency $centre bump_q 8]]
        harness::near [dict get $expected gm] [figure $result gm_db] 0.1
        harness::near [dict get $expected pm] [figure $result pm_deg] 0.5
    }
}

# Two poles and the third at 1e9 times the first: the phase at 1 GHz
# (x = 1e4) is -2 atan(1e4) - atan(1e-5) = -179.989 degrees, so it never
# reaches -180, and the gain margin is -20 log10 |T| there, with gain 2
# for unity at x = 1:
#   20 log10((1 + 1e8) sqrt(1 + 1e-10) / 2) = 153.98 dB
harness::case "loop: a phase that never reaches -180 degrees gives the margin at 1 GHz" {
    set loop [three_poles 1 1e9]
    set expected [expr {20 * log10((1 + 1e8) * sqrt(1 + 1e-10) / [dict get $loop gain])}]
    set result [run_bench no_phase_crossing [stand_in {*}[same_loop $loop]]]
    harness::near $expected [figure $result gm_db] 0.05
    harness::near [dict get $loop pm] [figure $result pm_deg] 0.5
}

# |T| at 1 Hz is the gain to within 1e-8
harness::case "loop: a gain of 1.1 at one supply reads, 0.9 stops the run" {
    set loop [three_poles [expr {sqrt(1.1 ** (2 / 3.0) - 1)}] 1]
    set result [run_bench gain_1v1 [stand_in gain_1v5 [dict get $loop gain] ratio_1v5 1]]
    harness::near [dict get $loop dc_gain_db] [figure $result dc_gain_db_1v5] 0.01
    harness::near [dict get $loop pm] [figure $result pm_deg_1v5] 0.5
    harness::near [dict get $loop gm] [figure $result gm_db_1v5] 0.05
    harness::stopped [run_bench gain_0v9 [stand_in gain_1v5 0.9 ratio_1v5 1]] \
        {error: loop bench: \|T\| at 1 Hz is not above 1 at 0.75 vdd}
}

# poles at 10 THz leave |T| at its gain of 10 up to 1 GHz
harness::case "loop: a return ratio that never falls through 1 stops the run" {
    harness::stopped [run_bench no_fall [stand_in {*}[same_loop [dict create gain 10 ratio 1]] pole 1e13]] \
        {error: loop bench: \|T\| never falls through 1 up to 1 GHz at 0.5 vdd}
}

# a probe on a node that the cell does not hold meets a floating node of
# its own, so the second ac run reads the same as the first
harness::case "loop: a stand-in without node A or PG stops the run" {
    foreach node {A PG} {
        harness::stopped [run_bench no_$node [renamed $node]] {error: loop bench: \|T\| at 1 Hz is not above 1}
    }
}

# a source that pulls 1 mA out of X while X is above ground and pushes
# 1 mA in while it is below leaves X no operating point
harness::case "loop: a stand-in without an operating point stops the run" {
    harness::stopped [run_bench no_operating_point [with_line "bflip X GND i = v(X, GND) > 0 ? 1m : -1m\nrflip X GND 1k"]] \
        {error: loop bench: the operating point did not run at 0.5 vdd}
}

harness::case "loop: a garbled stand-in, a missing cell or a missing vdd stops the run" {
    harness::stopped [run_bench garbled [with_line "rbroken A"]] {too few nodes}
    harness::stopped [run_bench no_cell ""] {unknown subckt}
    harness::stopped [run_bench no_vdd [stand_in] [bench::no_vdd [matching::header tt]]] {vdd}
}

harness::case "loop: the bench prints its figures, nothing else under a name and no error" {
    set result [run_bench printed [stand_in]]
    harness::equal [lsort $names] [lsort [bench::named_lines [dict get $result log]]]
    set errors [bench::errors [dict get $result log]]
    if {[llength $errors] > 0} {
        error [join $errors {; }]
    }
}

exit [harness::finish]
