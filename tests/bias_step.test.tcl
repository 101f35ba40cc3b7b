set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests harness.tcl]
source [file join $root studies bias_step.tcl]

set cases [file join $root tests cases bias_step]
set runs [file join $root build test bias_step]
file delete -force $runs
file mkdir $runs

set step_at $bias_step::step_at
set stop $bias_step::stop
set window_start [expr {$stop - $bias_step::window}]
set pi [expr {acos(-1)}]

# Stand-in traces sampled every 50 ns like the study's runs. IR sits at
# 85 mV and moves at step_at by change times a response of unit size.
proc trace {response args} {
    global step_at stop
    set times {}
    set values {}
    for {set index 0} {$index <= 24000} {incr index} {
        set time [expr {$index * 50e-9}]
        set value 0.085
        if {$time >= $step_at} {
            set value [expr {$value + [$response [expr {$time - $step_at}] {*}$args]}]
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

# step response of a two-pole loop ringing at frequency Hz, scaled to 1 mV
proc two_pole {time zeta frequency} {
    set omega [expr {2 * acos(-1) * $frequency}]
    set sigma [expr {$zeta * $omega / sqrt(1 - $zeta ** 2)}]
    return [expr {1e-3 * (1 - exp(-$sigma * $time) * (cos($omega * $time)
        + $sigma / $omega * sin($omega * $time)))}]
}

# a disturbance that rings away to a final offset of 0.2 mV, first up for
# a positive sign
proc damped_sine {time zeta frequency sign} {
    set omega [expr {2 * acos(-1) * $frequency}]
    set sigma [expr {$zeta * $omega / sqrt(1 - $zeta ** 2)}]
    return [expr {2e-4 * (1 - exp(-$time / 2e-6)) + $sign * 3e-3 * exp(-$sigma * $time) * sin($omega * $time)}]
}

proc flat {time} {
    return 0
}

proc first_order {time tau} {
    return [expr {1e-3 * (1 - exp(-$time / $tau))}]
}

proc measured {trace} {
    global step_at window_start
    lassign $trace times values
    return [bias_step::measure $times $values $step_at $window_start]
}

# the damping factor of a two-pole phase margin, by bisection
proc zeta_for {margin} {
    set low 0.01
    set high 0.99
    for {set turn 0} {$turn < 60} {incr turn} {
        set middle [expr {($low + $high) / 2}]
        if {[bias_step::phase_margin $middle] < $margin} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2}]
}

proc write_trace {name trace} {
    global runs
    set path [file join $runs $name]
    set lines {}
    foreach time [lindex $trace 0] value [lindex $trace 1] {
        lappend lines [format " %.8e  %.8e" $time $value]
    }
    matching::write_text $path [join $lines \n]\n
    return $path
}

# two-pole conversions

harness::case "damping, overshoot and phase margin of a two-pole loop by hand" {
    # zeta = 0.5: OS = exp(-pi / sqrt(3)) and PM = atan(1 / sqrt(sqrt(1.25) - 0.5))
    harness::near 0.16303353 [bias_step::overshoot 0.5] 1e-8
    harness::near 0.5 [bias_step::damping [bias_step::overshoot 0.5]] 1e-12
    harness::near 51.8272923 [bias_step::phase_margin 0.5] 1e-6
    harness::near 76.3454 [bias_step::phase_margin 1.0] 1e-4
    foreach overshoot {0 1 -0.1 nan ""} {
        harness::refused {gives no damping factor} {bias_step::damping $overshoot}
    }
}

# factor-2 mark

harness::case "a two-pole trace gives back its damping factor and phase margin" {
    foreach zeta {0.15 0.3 0.6} {
        set result [measured [trace two_pole $zeta 20e3]]
        harness::near $zeta [dict get $result zeta] 1e-3
        harness::near [bias_step::phase_margin $zeta] [dict get $result pm] 0.05
        harness::near 50e-6 [dict get $result period] 0.2e-6
        harness::equal 0 [dict get $result bound]
        harness::near [bias_step::overshoot $zeta] [dict get $result first_overshoot] 1e-3
    }
}
harness::case "step margins just over and under twice the loop's are marked, just inside are not" {
    set loop 30.0
    foreach ratio {2.02 1.98 0.51 0.49} marked {1 0 0 1} {
        set zeta [zeta_for [expr {$ratio * $loop}]]
        set result [measured [trace two_pole $zeta 20e3]]
        lassign [bias_step::compare [dict get $result pm] $loop 0] found past
        harness::near $ratio $found 0.005
        harness::equal $marked $past
    }
}
harness::case "a loop margin that is not positive is refused" {
    foreach loop {0 -12 nan} {
        harness::refused {no stable loop} {bias_step::compare 40 $loop 0}
    }
}

# extremes

harness::case "extremes are picked alike whether the trace rises or falls first" {
    set zeta 0.25
    set up [measured [trace damped_sine $zeta 10e3 1]]
    set down [measured [trace damped_sine $zeta 10e3 -1]]
    foreach result [list $up $down] {
        harness::near $zeta [dict get $result zeta] 2e-3
        harness::near 100e-6 [dict get $result period] 0.5e-6
        harness::near [dict get $result largest] [expr {abs([dict get $result first_peak])}] 1e-9
    }
    if {!([dict get $up first_peak] > 0 && [dict get $down first_peak] < 0)} {
        error "first peaks [dict get $up first_peak] and [dict get $down first_peak] do not follow the first swing"
    }
}
harness::case "the extremes of a short list in both orders" {
    harness::equal {2 3 4 -1} [bias_step::extremes {0 1 2 3 4 5} {0 1 3 1 -1 0} 0]
    harness::equal {2 -3 4 1} [bias_step::extremes {0 1 2 3 4 5} {0 -1 -3 -1 1 0} 0]
    harness::equal {4 -1} [bias_step::extremes {0 1 2 3 4 5} {0 1 3 1 -1 0} 3]
}

# no ringing

harness::case "a trace without ringing gives a lower bound, marked only past twice the loop's" {
    set result [measured [trace first_order 30e-6]]
    harness::equal 1 [dict get $result bound]
    harness::equal "" [dict get $result zeta]
    harness::equal 0 [dict get $result pairs]
    harness::near [bias_step::phase_margin 1.0] [dict get $result pm] 1e-9
    set margin [dict get $result pm]
    harness::equal 0 [lindex [bias_step::compare $margin [expr {$margin / 1.99}] 1] 1]
    harness::equal 1 [lindex [bias_step::compare $margin [expr {$margin / 2.01}] 1] 1]
    harness::equal 0 [lindex [bias_step::compare $margin [expr {$margin / 0.4}] 1] 1]
}
harness::case "ringing that never settles or a trace that moves before the step is refused" {
    harness::refused {never settles} {measured [trace two_pole 0.005 5e3]}
    lassign [trace two_pole 0.3 20e3] times values
    lset values 3000 0.0851
    harness::refused {moves by .* before the step} {bias_step::measure $times $values $step_at $window_start}
    harness::refused {does not move} {measured [trace flat]}
}

# traces on file

harness::case "a trace written as wrdata writes it reads back" {
    set trace [trace two_pole 0.3 20e3]
    lassign [bias_step::read_trace [write_trace two_pole.txt $trace]] times values
    harness::equal 24001 [llength $times]
    harness::near 0.3 [dict get [bias_step::measure $times $values $step_at $window_start] zeta] 1e-3
}
harness::case "a missing, garbled, short or backwards trace is refused" {
    harness::refused {missing or unreadable} {bias_step::read_trace [file join $cases nokit.txt]}
    harness::refused {garbled line .*nan} {bias_step::read_trace [file join $cases garbled_trace.txt]}
    harness::refused {garbled line 'Error: no such vector} {bias_step::read_trace [file join $cases text_trace.txt]}
    harness::refused {runs from .* to 1.0+e-03 s, not 0 to} {bias_step::read_trace [file join $cases early_trace.txt]}
    harness::refused {holds 5 points} {bias_step::read_trace [file join $cases few_points.txt]}
    harness::refused {has time 1.0+e-04 after 2.0+e-04} {bias_step::read_trace [file join $cases backwards_trace.txt]}
}

# loop figures

set log "pm_deg_1v0 = 54.5569\nfu_khz_1v0 = 8.86847\npm_deg_1v2 = 26.3\nfu_khz_1v2 = 39.1\n"
append log "pm_deg_2v0 = 14.8949\nfu_khz_2v0 = 94.9201\npm_deg = 14.8949\n"

harness::case "supplies named as the loop bench names them" {
    foreach supply {1.0 1.2 1.5 2.0 0.75 2} name {1v0 1v2 1v5 2v0 0v75 2v0} {
        harness::equal $name [bias_step::loop_name $supply]
    }
}
harness::case "loop figures are read for the supplies asked" {
    set figures [bias_step::loop_figures $log {1.0 2.0}]
    harness::equal {1.00 2.00} [dict keys $figures]
    harness::equal 54.5569 [dict get $figures 1.00 pm]
    harness::equal 94.9201 [dict get $figures 2.00 fu]
}
harness::case "a missing, garbled or doubled loop figure is refused" {
    harness::refused {printed no pm_deg_1v5} {bias_step::loop_figures $log {1.0 1.5}}
    harness::refused {printed pm_deg_2v0 = nan} {
        bias_step::loop_figures [string map {14.8949 nan} $log] {2.0}
    }
    harness::refused {printed fu_khz_1v0 = 0} {
        bias_step::loop_figures [string map {8.86847 0} $log] {1.0}
    }
    harness::refused {fu_khz_2v0 is printed twice} {
        bias_step::loop_figures "$log\nfu_khz_2v0 = 90\n" {2.0}
    }
}

# the record

harness::case "the record marks exactly the rows past the factor" {
    set netlist [file join $cases stand_in.spice]
    set deck [file join $cases loop_deck.spice]
    set netlists [dict create stand [dict create path $netlist name tests/cases/bias_step/stand_in.spice commit 6532058]]
    set results [dict create]
    set loops [dict create]
    foreach corner {tt ss_cold} zeta {0.3 0.6} loop_pm {30 20} {
        set result [measured [trace two_pole $zeta 20e3]]
        dict set results [list stand $corner 2.0] $result
        dict set loops [list stand $corner] 2.00 [dict create pm $loop_pm fu 20]
    }
    set path [file join $runs record_case.txt]
    bias_step::record $path "tclsh studies/bias_step.tcl stand $netlist 6532058" $netlists \
        [dict create path $deck name tests/cases/bias_step/loop_deck.spice] 6861fcf {tt ss_cold} {2.0} $results $loops
    set lines [split [matching::read_text $path] \n]
    harness::equal 1 [llength [lsearch -all -regexp $lines {^A ratio of step to loop margin past 2 }]]
    set marked [lsearch -all -inline -regexp $lines {<<$}]
    harness::equal 1 [llength $marked]
    harness::equal ss_cold [lindex [lindex $marked 0] 0]
    harness::equal 1 [llength [lsearch -all -regexp $lines {^tt +2.00 \| 0.300 +33.3 +30.0 +1.11$}]]
}

# runs of the stand-in, a series RLC of 20 kHz: zeta = R / 2 sqrt(C / L)

proc stand_in {name resistance} {
    global cases runs
    set text [string map [list @R@ $resistance] [matching::read_text [file join $cases $name]]]
    set path [file join $runs [file rootname $name]_$resistance.spice]
    matching::write_text $path $text
    return $path
}

proc run_job {name netlist} {
    global runs
    set folder [file join $runs $name]
    file delete -force $folder
    file mkdir $folder
    matching::write_text [file join $folder job.tcl] \
        [dict create kind step label stand netlist $netlist corner tt supply 2.0]
    return [bias_step::job $folder]
}

harness::case "a run of the stand-in gives back its damping factor" {
    set zeta 0.3
    set resistance [expr {round(2 * $zeta * sqrt(63.33e-3 / 1e-9))}]
    set result [run_job stand [stand_in stand_in.spice $resistance]]
    harness::near $zeta [dict get $result zeta] 2e-3
    harness::near 80e-3 [dict get $result initial] 1e-6
    harness::near 2e-3 [dict get $result change] 1e-6
}
harness::case "a stand-in that ngspice cannot run fails" {
    harness::refused {ngspice exited with} {run_job broken [stand_in broken.spice 4775]}
}

# the command

harness::case "the study refuses its arguments before any run" {
    set script [file join $root studies bias_step.tcl]
    set netlist [stand_in stand_in.spice 4775]
    set record [file join $runs record.txt]
    set options [list -record $record -runs [file join $runs study] -deck [file join $cases loop_deck.spice]]
    foreach arguments [list \
        [concat $options stand [file join $cases nokit.spice] HEAD] \
        [concat $options stand $netlist nokit] \
        [concat $options stand [file join $cases few_points.txt] HEAD] \
        [concat $options stand $netlist HEAD stand $netlist HEAD] \
        [concat $options -workers 3 stand $netlist HEAD] \
        [concat $options -supplies 1.0,two stand $netlist HEAD] \
        [concat $options -corners tt,nokit stand $netlist HEAD] \
        [concat $options -deck [file join $cases stand_in.spice] stand $netlist HEAD] \
        [concat $options stand $netlist] \
    ] pattern {
        {missing netlist} {no commit} {no subcircuit bias} {given twice} {workers must be}
        {garbled supply} {unknown corner nokit} {not the loop bench} {usage}
    } {
        lassign [harness::run_script $script {*}$arguments] status output
        if {$status == 0 || ![regexp -- $pattern $output]} {
            error "[lrange $arguments 6 end] gave status $status and '$output'"
        }
    }
    if {[file exists $record]} {
        error "a record was written"
    }
}

exit [harness::finish]
