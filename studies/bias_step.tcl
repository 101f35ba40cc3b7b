#!/usr/bin/env tclsh
# Step response of the bias's IR to a 50 mV step of VDD, read as a second
# estimate of the loop's phase margin. Run from the project root:
#   tclsh studies/bias_step.tcl ?-corners LIST? ?-supplies LIST? ?-workers N?
#       ?-deck PATH? ?-record PATH? ?-runs FOLDER? LABEL NETLIST COMMIT ...
# after make build. It writes the record studies/bias_step.txt.

source [file join [file dirname [file normalize [info script]]] matching.tcl]

namespace eval bias_step {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable script [file normalize [info script]]
    variable corners {tt ss_cold ff_hot}
    variable supplies {1.0 2.0}
    variable most_workers 2

    # the step, in V and s
    variable step 0.05
    variable step_at 200e-6
    variable rise 10e-9

    # The slowest response met, the compensated bias at ss_cold and 1.0 V,
    # rings with a period near 210 us and settles about 250 us after the
    # step. A millisecond after the step holds four of those periods and
    # leaves the last 200 us flat, where the final value is averaged.
    variable stop 1.2e-3
    variable window 200e-6

    # 50 ns gives over 130 points a period at 150 kHz
    variable max_step 50e-9

    # settling band and the least extreme counted, as fractions of the
    # largest excursion from the final value
    variable band 0.02
    variable floor 1e-3

    # a ratio of the two margins past this factor, either way, is marked
    variable factor 2.0

    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# two-pole loop

proc bias_step::damping {overshoot} {
    if {![string is double -strict $overshoot] || !($overshoot > 0 && $overshoot < 1)} {
        error "an overshoot of '$overshoot' gives no damping factor (0 < OS < 1)"
    }
    set log [expr {log($overshoot)}]
    return [expr {-$log / sqrt(acos(-1) ** 2 + $log ** 2)}]
}

proc bias_step::overshoot {zeta} {
    return [expr {exp(-$zeta * acos(-1) / sqrt(1 - $zeta ** 2))}]
}

# phase margin in degrees
proc bias_step::phase_margin {zeta} {
    set root [expr {sqrt(sqrt(1 + 4 * $zeta ** 4) - 2 * $zeta ** 2)}]
    return [expr {atan(2 * $zeta / $root) * 180 / acos(-1)}]
}

# unity-gain frequency of the loop over the frequency it rings at
proc bias_step::crossover {zeta} {
    return [expr {sqrt(sqrt(1 + 4 * $zeta ** 4) - 2 * $zeta ** 2) / sqrt(1 - $zeta ** 2)}]
}

# the trace

# times and values of a two-column trace as wrdata writes it; it must run
# from before the step to the stop time with time rising
proc bias_step::read_trace {path {until ""}} {
    variable stop
    variable number
    if {$until eq ""} {
        set until $stop
    }
    set times {}
    set values {}
    set previous -Inf
    foreach line [split [matching::read_text $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![regexp $number [lindex $fields 0]]
                || ![regexp $number [lindex $fields 1]]} {
            error "$path has a garbled line '[string trim $line]'"
        }
        lassign $fields time value
        if {!($time > $previous)} {
            error "$path has time $time after $previous"
        }
        set previous $time
        lappend times $time
        lappend values $value
    }
    if {[llength $times] < 10} {
        error "$path holds [llength $times] points"
    }
    if {[lindex $times 0] > 0 || [lindex $times end] < $until * (1 - 1e-6)} {
        error "$path runs from [lindex $times 0] to [lindex $times end] s, not 0 to $until s"
    }
    return [list $times $values]
}

# local extremes at or after start, as time and value
proc bias_step::extremes {times values start} {
    set found {}
    set direction 0
    set previous ""
    foreach time $times value $values {
        if {$time < $start} {
            continue
        }
        if {$previous ne ""} {
            set now [expr {$value > $previous ? 1 : ($value < $previous ? -1 : 0)}]
            if {$now != 0} {
                if {$direction != 0 && $now != $direction} {
                    lappend found $previous_time $previous
                }
                set direction $now
            }
        }
        set previous_time $time
        set previous $value
    }
    return $found
}

proc bias_step::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# Figures of a trace stepped at step_at and flat from window_start on. The
# ratio of successive opposite extremes about the final value is the
# overshoot of a two-pole loop's step response, and it holds as well for
# the response to a disturbance, whose first peak is no step overshoot.
proc bias_step::measure {times values step_at window_start} {
    variable band
    variable floor
    if {[lindex $times 0] > $step_at || [lindex $times end] <= $window_start} {
        error "the trace does not span the step and the final window"
    }

    # initial and final values
    set initial [lindex $values [lsearch -sorted -real -bisect $times $step_at]]
    set first [lsearch -sorted -real -bisect $times $window_start]
    if {[lindex $times $first] < $window_start} {
        incr first
    }
    if {$first >= [llength $times] - 1} {
        error "the final window holds under two points"
    }
    set sum 0.0
    foreach time [lrange $times $first end-1] next_time [lrange $times $first+1 end] \
            value [lrange $values $first end-1] next [lrange $values $first+1 end] {
        set sum [expr {$sum + ($next_time - $time) * ($value + $next) / 2}]
    }
    set final [expr {$sum / ([lindex $times end] - [lindex $times $first])}]
    set change [expr {$final - $initial}]

    # excursion and settling
    set largest 0.0
    set before 0.0
    foreach time $times value $values {
        set deviation [expr {abs($value - $final)}]
        if {$time >= $step_at} {
            set largest [expr {max($largest, $deviation)}]
        }
    }
    # a flat trace still differs from its own mean by rounding
    if {$largest < 1e-9} {
        error "the trace does not move"
    }
    set limit [expr {$band * $largest}]
    foreach time $times value $values {
        if {$time >= $step_at / 2 && $time < $step_at} {
            set before [expr {max($before, abs($value - $initial))}]
        }
    }
    if {$before > $limit} {
        error [format "the trace moves by %.3g V before the step, over its settling band of %.3g V" \
            $before $limit]
    }
    set last -1
    set index 0
    foreach time $times value $values {
        if {$time >= $step_at && abs($value - $final) > $limit} {
            set last $index
        }
        incr index
    }
    if {$last < 0} {
        set settled $step_at
    } elseif {$last == [llength $times] - 1} {
        set settled [lindex $times end]
    } else {
        set time [lindex $times $last]
        set outside [expr {abs([lindex $values $last] - $final) - $limit}]
        set inside [expr {$limit - abs([lindex $values $last+1] - $final)}]
        set settled [expr {$time + ([lindex $times $last+1] - $time) * $outside / ($outside + $inside)}]
    }
    if {$settled >= $window_start} {
        error [format "the trace never settles: it leaves the band of %.3g V about its final value at %.6g s" \
            $limit $settled]
    }

    # extremes above the floor
    set kept {}
    foreach {time value} [extremes $times $values $step_at] {
        if {abs($value - $final) >= $floor * $largest} {
            lappend kept $time [expr {$value - $final}]
        }
    }
    set first_peak ""
    set first_overshoot ""
    if {[llength $kept] > 0} {
        set first_peak [lindex $kept 1]
        if {$change != 0} {
            set first_overshoot [expr {$first_peak / $change}]
        }
    }
    set ratios {}
    set spacings {}
    foreach {time deviation} [lrange $kept 0 end-2] {next_time next} [lrange $kept 2 end] {
        if {$deviation * $next < 0} {
            lappend ratios [expr {abs($next / $deviation)}]
            lappend spacings [expr {$next_time - $time}]
        }
    }

    set result [dict create initial $initial final $final change $change largest $largest \
        band $limit settle [expr {$settled - $step_at}] first_peak $first_peak \
        first_overshoot $first_overshoot pairs [llength $ratios] ratio "" period "" \
        zeta "" pm "" bound 0 crossover ""]
    if {[llength $ratios] == 0} {
        dict set result pm [phase_margin 1.0]
        dict set result bound 1
        return $result
    }
    set ratio [median $ratios]
    if {$ratio >= 1} {
        error [format "the ringing grows, by %.3f from one extreme to the next" $ratio]
    }
    set zeta [damping $ratio]
    set period [expr {2 * [median $spacings]}]
    return [dict merge $result [dict create ratio $ratio period $period zeta $zeta \
        pm [phase_margin $zeta] crossover [expr {[crossover $zeta] / $period}]]]
}

# loop figures

# the loop bench's name for a supply, 1v0 for 1.0 V and 0v75 for 0.75 V
proc bias_step::loop_name {supply} {
    set hundredths [expr {round(100 * $supply)}]
    set volts [expr {$hundredths / 100}]
    set rest [expr {$hundredths % 100}]
    if {$rest % 10 == 0} {
        return ${volts}v[expr {$rest / 10}]
    }
    return ${volts}v[format %02d $rest]
}

# phase margin and unity-gain frequency of each supply, from a loop
# bench's log
proc bias_step::loop_figures {log supplies} {
    variable number
    set names {}
    foreach supply $supplies {
        lappend names pm_deg_[loop_name $supply] fu_khz_[loop_name $supply]
    }
    set printed [matching::read_figures $log $names]
    set figures [dict create]
    foreach supply $supplies {
        set pair [dict create]
        foreach {key name} [list pm pm_deg_[loop_name $supply] fu fu_khz_[loop_name $supply]] {
            if {![dict exists $printed $name]} {
                error "the loop bench printed no $name"
            }
            set value [dict get $printed $name]
            if {![regexp $number $value]} {
                error "the loop bench printed $name = $value"
            }
            dict set pair $key $value
        }
        if {!([dict get $pair fu] > 0)} {
            error "the loop bench printed fu_khz_[loop_name $supply] = [dict get $pair fu]"
        }
        dict set figures [supply_name $supply] $pair
    }
    return $figures
}

# step margin over loop margin, and whether it is past the factor either
# way; a lower bound is only past it when it is over the loop's figure
proc bias_step::compare {step_pm loop_pm bound} {
    variable factor
    if {![string is double -strict $loop_pm] || !($loop_pm > 0)} {
        error "a loop phase margin of '$loop_pm' deg is no stable loop to compare with"
    }
    set ratio [expr {double($step_pm) / $loop_pm}]
    if {$bound} {
        set past [expr {$ratio >= $factor}]
    } else {
        set past [expr {$ratio >= $factor || $ratio <= 1.0 / $factor}]
    }
    return [list $ratio $past]
}

proc bias_step::supply_name {supply} {
    return [format %.2f $supply]
}

# runs

proc bias_step::body {supply} {
    variable step
    variable step_at
    variable rise
    variable stop
    variable max_step
    set top [expr {$supply + $step}]
    set text [string map [list @SUPPLY@ $supply @TOP@ $top @MID@ [expr {$supply / 2.0}] \
        @AT@ $step_at @END@ [expr {$step_at + $rise}] @STOP@ $stop @STEP@ $max_step \
        @LEAST@ [expr {$stop * (1 - 1e-6)}]] {
vsupply supply 0 pwl(0 @SUPPLY@ @AT@ @SUPPLY@ @END@ @TOP@)
vmid mid 0 @MID@
xbias supply 0 ibn1 ibn2 ibp1 ibp2 bias
vibn1 ibn1 mid 0
vibn2 ibn2 mid 0
vibp1 mid ibp1 0
vibp2 ibp2 mid 0

.control
set num_threads=1
save v(supply) v(xbias.ns)
let finished = 0
tran @STEP@ @STOP@ 0 @STEP@
let finished = vecmax(time)
if finished < @LEAST@
  echo "error: bias step: the transient stopped early"
  quit 1
end
wrdata ir.txt v(xbias.ns)
.endc
.end
}]
    return $text
}

proc bias_step::netlist {path} {
    set text [matching::read_text $path]
    if {![regexp -nocase -line {^\.subckt\s+bias\s+vdd\s+gnd\s+ibn1\s+ibn2\s+ibp1\s+ibp2\s*$} $text]} {
        error "$path has no subcircuit bias with ports VDD GND IBN1 IBN2 IBP1 IBP2"
    }
    return $text
}

# the loop bench as make build netlists it, without its title line
proc bias_step::loop_body {deck} {
    set text [matching::read_text $deck]
    if {![string match *pm_deg_* $text]} {
        error "$deck prints no phase margins, so it is not the loop bench"
    }
    return [join [lrange [split $text \n] 1 end] \n]
}

proc bias_step::check_run {result} {
    set errors [lsearch -all -inline -regexp [split [dict get $result log] \n] {(?i)^\s*error|error:}]
    if {[dict get $result status] != 0 || [llength $errors] > 0} {
        set line [string trim [lindex $errors 0]]
        error "ngspice exited with [dict get $result status][expr {$line eq "" ? "" : ": $line"}]"
    }
}

# one run, in a process of its own
proc bias_step::job {folder} {
    variable step_at
    variable stop
    variable window
    set job [matching::read_text [file join $folder job.tcl]]
    dict with job {}
    set simulation [file join $folder sim]
    if {$kind eq "loop"} {
        set result [matching::simulate $simulation "bias loop $label $corner" \
            [matching::header $corner] [netlist $netlist] [loop_body $deck] {}]
        check_run $result
        return [loop_figures [dict get $result log] $supplies]
    }
    set result [matching::simulate $simulation "bias step $label $corner $supply V" \
        [matching::header $corner] [netlist $netlist] [body $supply] {}]
    check_run $result
    lassign [read_trace [file join $simulation ir.txt]] times values
    set figures [measure $times $values $step_at [expr {$stop - $window}]]
    if {[dict get $figures initial] < 1e-3} {
        error "under 1 mV across R before the step, so the bias did not start"
    }
    return $figures
}

proc bias_step::launch {run} {
    variable script
    variable channels
    variable outputs
    set folder [dict get $run folder]
    file delete -force $folder
    file mkdir $folder
    matching::write_text [file join $folder job.tcl] [dict remove $run folder]
    set channel [open |[list [info nameofexecutable] $script -job $folder 2>@1] r]
    fconfigure $channel -blocking 0
    dict set channels $channel $run
    dict set outputs $channel ""
    fileevent $channel readable [list bias_step::collect $channel]
}

proc bias_step::collect {channel} {
    variable channels
    variable outputs
    variable finished
    dict append outputs $channel [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    catch {close $channel} message
    set run [dict get $channels $channel]
    set output [string trim [dict get $outputs $channel]]
    dict unset channels $channel
    dict unset outputs $channel
    set path [file join [dict get $run folder] result.tcl]
    if {![file isfile $path]} {
        matching::write_text $path [list error [expr {$output eq "" ? $message : $output}]]
    }
    set result [matching::read_text $path]
    if {[dict get $run kind] eq "loop"} {
        set name "[dict get $run label] [dict get $run corner] loop"
    } else {
        set name "[dict get $run label] [dict get $run corner] [supply_name [dict get $run supply]] V"
    }
    if {[dict exists $result error]} {
        puts "$name: [dict get $result error]"
    } elseif {[dict get $run kind] eq "loop"} {
        set margins {}
        dict for {supply figures} $result {
            lappend margins [format "PM %.1f deg at %s V" [dict get $figures pm] $supply]
        }
        puts "$name: [join $margins {, }]"
    } elseif {[dict get $result bound]} {
        puts [format "%s: no ringing, PM above %.1f deg" $name [dict get $result pm]]
    } else {
        puts [format "%s: zeta %.3f, PM %.1f deg" $name [dict get $result zeta] [dict get $result pm]]
    }
    flush stdout
    incr finished
}

proc bias_step::fatal {message options} {
    puts stderr "bias_step: $message"
    exit 1
}

proc bias_step::run_all {runs workers} {
    variable channels
    variable outputs
    variable finished
    interp bgerror {} bias_step::fatal
    set channels [dict create]
    set outputs [dict create]
    set finished 0
    set queue $runs
    while {$finished < [llength $runs]} {
        while {[dict size $channels] < $workers && [llength $queue] > 0} {
            launch [lindex $queue 0]
            set queue [lrange $queue 1 end]
        }
        vwait bias_step::finished
    }
}

# the record

proc bias_step::number {value format} {
    if {$value eq ""} {
        return -
    }
    return [format $format $value]
}

proc bias_step::record {path command netlists deck tree corners supplies results loops} {
    variable step
    variable step_at
    variable stop
    variable window
    variable max_step
    variable band
    variable floor
    variable factor
    set labels [dict keys $netlists]

    set text "Response of IR to a [format %g [expr {$step * 1e3}]] mV step of VDD, generated by\n"
    append text "studies/bias_step.tcl with\n  $command\n\n"
    append text [format "%-8s %-8s %-10s %s\n" label commit crc32 netlist]
    dict for {label netlist} $netlists {
        append text [format "%-8s %-8s %08x %s\n" $label [dict get $netlist commit] \
            [zlib crc32 [matching::read_text [dict get $netlist path]]] [dict get $netlist name]]
    }
    append text \n[wrap "Each netlist is build/extracted/bias.spice as\
        `signoff extract signoff/rectifier.toml` writes it after `make build`, both run in a\
        checkout of the commit named. A netlist of another commit than the study's own is\
        copied into this tree under build/ first."]\n
    append text \n[wrap [format "Every output pin is held at half the supply, as the bias bench holds\
        them. VDD starts at the supply and rises by %g mV in 10 ns at %g us. The transient runs to\
        %g ms with steps of at most %g ns, under the header of studies/matching.tcl\
        (signoff/options.spice included) and one thread. IR is read as v(xbias.ns), the voltage\
        across R." [expr {$step * 1e3}] [expr {$step_at * 1e6}] [expr {$stop * 1e3}] \
        [expr {$max_step * 1e9}]]]\n
    append text \n[wrap [format "The final value is the mean over the last %g us. The settling time\
        runs from the step to the last exit from a band of %g %% of the largest excursion from the\
        final value, which for a step response is the usual band about the final change." \
        [expr {$window * 1e6}] [expr {$band * 100}]]]\n
    append text \n[wrap [format "A supply step disturbs the loop rather than stepping its input, so\
        the first peak need not be a step overshoot. The overshoot OS is instead the median ratio\
        of successive opposite extremes about the final value, which equals the step overshoot of\
        a two-pole loop. Extremes under %g %% of the largest excursion are not counted, so ringing\
        is seen for damping factors up to about %.2f. Then zeta = -ln(OS) / sqrt(pi^2 + ln^2 OS)\
        and the phase margin of a two-pole loop is\
        PM = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)). Without ringing PM is given as\
        over %.1f deg, its value at zeta = 1. The ringing period is twice the median time between\
        those extremes, and fc is the unity-gain frequency of the same two-pole loop." \
        [expr {$floor * 100}] [damping $floor] [phase_margin 1.0]]]\n\n
    append text [wrap [format "The loop margins come from the loop bench %s (crc32 %08x), netlisted\
        by `make build` from xschem/tb_loop.sch and run by this study on the same netlists under\
        the same header at each corner. It takes the return ratio at A from ac runs with and\
        without 1 F on PG, and prints its phase margin and unity-gain frequency fu at each supply.\
        The study ran at commit %s." [dict get $deck name] \
        [zlib crc32 [matching::read_text [dict get $deck path]]] $tree]]\n\n
    append text [format "A ratio of step to loop margin past %g either way is marked <<.\n\n" $factor]

    # margins side by side
    append text [format "%-8s %6s" corner supply]
    foreach label $labels {
        append text [format " | %-29s" $label]
    }
    append text \n[format "%-8s %6s" "" V]
    foreach label $labels {
        append text [format " | %5s %6s %6s %5s   " zeta step loop ratio]
    }
    append text \n
    foreach corner $corners {
        foreach supply $supplies {
            append text [format "%-8s %6s" $corner [supply_name $supply]]
            foreach label $labels {
                set result [dict get $results [list $label $corner $supply]]
                set loop_pm [dict get $loops [list $label $corner] [supply_name $supply] pm]
                lassign [compare [dict get $result pm] $loop_pm [dict get $result bound]] ratio past
                set step_pm [format %.1f [dict get $result pm]]
                if {[dict get $result bound]} {
                    set step_pm >$step_pm
                    set ratio_text >[format %.2f $ratio]
                } else {
                    set ratio_text [format %.2f $ratio]
                }
                append text [format " | %5s %6s %6.1f %5s %-2s" [number [dict get $result zeta] %.3f] \
                    $step_pm $loop_pm $ratio_text [expr {$past ? "<<" : ""}]]
            }
            append text \n
        }
    }

    # trace figures
    append text "\nIR is the value before the step. The final change and the first peak past\n"
    append text "the final value are in % of IR, the first peak also in final changes.\n\n"
    set columns "%-6s %-7s %3s %5s %6s %6s %7s %6s %6s %6s %5s %5s\n"
    append text [format $columns label corner V IR change peak peak/ch OS period settle fc "loop"]
    append text [format $columns "" "" "" mV % % "" "" us us kHz fu]
    foreach label $labels {
        foreach corner $corners {
            foreach supply $supplies {
                set result [dict get $results [list $label $corner $supply]]
                set initial [dict get $result initial]
                set peak [dict get $result first_peak]
                if {$peak ne ""} {
                    set peak [expr {100 * $peak / $initial}]
                }
                set crossover [dict get $result crossover]
                if {$crossover ne ""} {
                    set crossover [expr {$crossover / 1e3}]
                }
                set period [dict get $result period]
                if {$period ne ""} {
                    set period [expr {$period * 1e6}]
                }
                set fu [dict get $loops [list $label $corner] [supply_name $supply] fu]
                append text [format "%-6s %-7s %3.1f %5.1f %+6.3f %6s %7s %6s %6s %6.1f %5s %5s\n" \
                    $label $corner $supply [expr {$initial * 1e3}] \
                    [expr {100 * [dict get $result change] / $initial}] [number $peak %+.2f] \
                    [number [dict get $result first_overshoot] %+.3g] \
                    [number [dict get $result ratio] %.4f] [number $period %.2f] \
                    [expr {[dict get $result settle] * 1e6}] [number $crossover %.1f] \
                    [format %.1f $fu]]
            }
        }
    }
    set lines {}
    foreach line [split $text \n] {
        lappend lines [string trimright $line]
    }
    matching::write_text $path [join $lines \n]
}

# words of a paragraph in lines of at most 78 characters
proc bias_step::wrap {paragraph} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $paragraph] {
        if {$line ne "" && [string length "$line $word"] > 78} {
            lappend lines $line
            set line $word
        } else {
            set line [string trimleft "$line $word"]
        }
    }
    lappend lines $line
    return [join $lines \n]
}

# the study

# a path under the project root, as the record names it
proc bias_step::inside {path} {
    variable root
    set path [file normalize $path]
    set parts [file split $path]
    set top [file split $root]
    if {[lrange $parts 0 [llength $top]-1] ne $top || [llength $parts] == [llength $top]} {
        error "$path is outside the project, so the record could not name it"
    }
    return [file join {*}[lrange $parts [llength $top] end]]
}

proc bias_step::git {args} {
    variable root
    return [exec git -C $root {*}$args]
}

# the short hash of a commit that this repository holds
proc bias_step::commit {name} {
    if {[catch {git rev-parse --verify --quiet --short "$name^{commit}"} hash] || $hash eq ""} {
        error "'$name' is no commit of this repository"
    }
    return $hash
}

proc bias_step::main {arguments} {
    variable root
    variable corners
    variable supplies
    variable most_workers
    set chosen_corners $corners
    set chosen_supplies $supplies
    set workers $most_workers
    set record_path [file join $root studies bias_step.txt]
    set runs_folder [file join $root build study bias_step]
    set deck_path [file join $root build benches tb_loop.spice]
    set words {}
    foreach word $arguments {
        if {[file pathtype $word] eq "absolute" && ![catch {inside $word} relative]} {
            set word $relative
        }
        lappend words $word
    }
    set command [join [concat tclsh studies/bias_step.tcl $words]]

    while {[string match -* [lindex $arguments 0]]} {
        if {[llength $arguments] < 2} {
            error "option [lindex $arguments 0] has no value"
        }
        set arguments [lassign $arguments option value]
        switch -- $option {
            -corners {set chosen_corners [split $value ,]}
            -supplies {set chosen_supplies [split $value ,]}
            -workers {set workers $value}
            -deck {set deck_path [file normalize $value]}
            -record {set record_path [file normalize $value]}
            -runs {set runs_folder [file normalize $value]}
            default {error "unknown option $option"}
        }
    }
    if {[llength $arguments] == 0 || [llength $arguments] % 3 != 0} {
        error "usage: tclsh studies/bias_step.tcl ?options? LABEL NETLIST COMMIT ..."
    }
    if {![string is integer -strict $workers] || $workers < 1 || $workers > $most_workers} {
        error "workers must be a whole number from 1 to $most_workers, got $workers"
    }
    foreach corner $chosen_corners {
        if {![dict exists $matching::corners $corner]} {
            error "unknown corner $corner (known: [join [dict keys $matching::corners] {, }])"
        }
    }
    foreach supply $chosen_supplies {
        if {![string is double -strict $supply] || !($supply > 0)} {
            error "garbled supply '$supply'"
        }
    }
    set deck [dict create path $deck_path name [inside $deck_path]]
    loop_body $deck_path
    set netlists [dict create]
    foreach {label path commit} $arguments {
        if {![regexp {^\w+$} $label] || [dict exists $netlists $label]} {
            error "label '$label' is not a single word or is given twice"
        }
        set path [file normalize $path]
        if {![file isfile $path]} {
            error "missing netlist $path"
        }
        netlist $path
        dict set netlists $label [dict create path $path name [inside $path] commit [commit $commit]]
    }
    set tree [commit HEAD]
    if {[git status --porcelain -- studies/bias_step.tcl studies/matching.tcl \
            xschem/tb_loop.sch signoff/options.spice] ne ""} {
        append tree ", with changes to the study, its header or the loop bench not yet committed"
    }

    # the loop runs are short, so they go first
    set runs {}
    dict for {label netlist} $netlists {
        foreach corner $chosen_corners {
            lappend runs [dict create kind loop label $label netlist [dict get $netlist path] \
                corner $corner deck $deck_path supplies $chosen_supplies \
                folder [file join $runs_folder $label ${corner}_loop]]
        }
    }
    dict for {label netlist} $netlists {
        foreach corner $chosen_corners {
            foreach supply $chosen_supplies {
                lappend runs [dict create kind step label $label netlist [dict get $netlist path] \
                    corner $corner supply $supply \
                    folder [file join $runs_folder $label ${corner}_[supply_name $supply]]]
            }
        }
    }
    run_all $runs $workers

    set results [dict create]
    set loops [dict create]
    set failures {}
    foreach run $runs {
        set result [matching::read_text [file join [dict get $run folder] result.tcl]]
        set key [list [dict get $run label] [dict get $run corner]]
        if {[dict get $run kind] eq "loop"} {
            set name "[dict get $run label] [dict get $run corner] loop"
            dict set loops $key $result
        } else {
            set name "[dict get $run label] [dict get $run corner] [supply_name [dict get $run supply]] V"
            dict set results [concat $key [list [dict get $run supply]]] $result
        }
        if {[dict exists $result error]} {
            lappend failures "$name: [dict get $result error]"
        }
    }
    if {[llength $failures] > 0} {
        error "[llength $failures] of [llength $runs] runs failed, no record written:\n[join $failures \n]"
    }
    record $record_path $command $netlists $deck $tree $chosen_corners $chosen_supplies $results $loops
}

if {[info exists argv0] && [file normalize $argv0] eq $bias_step::script} {
    if {[lindex $argv 0] eq "-job"} {
        set folder [lindex $argv 1]
        if {[catch {bias_step::job $folder} result]} {
            set result [list error $result]
        }
        matching::write_text [file join $folder result.tcl] $result
        exit [dict exists $result error]
    }
    if {[catch {bias_step::main $argv} message]} {
        puts stderr "bias_step: $message"
        exit 1
    }
    exit 0
}
