set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests harness.tcl]
source [file join $root studies matching.tcl]
source [file join $root scripts netlist.tcl]
source [file join $root tests bench_helpers.tcl]

set cases [file join $root tests cases bias_start]
set runs [file join $root build test bias_start_bench]
file delete -force $runs
file mkdir $runs
if {[info exists env(HOME)] && $env(HOME) ne ""} {
    file mkdir [file join $env(HOME) .xschem]
}

set names {t_ramp_ms t_step_us v_ramp_v}

# the bench is netlisted here, so the cases read the schematic as it stands
set deck ""
harness::case "bias start: the bench netlists" {
    set deck [netlist::bench [file join $runs benches] [file join $root xschem tb_bias_start.sch]]
}

proc deck_body {} {
    global deck
    return [bench::body $deck tb_bias_start]
}

# Stand-in parameters: the voltage across R at the end, the supply above
# which it climbs to that over rise, a floor low, a plateau
# held until held_until, a dip to a fraction for dip_for from dip_from,
# PGC past a rail for 1 us from past_from and back sourced into VDD for
# back_for from back_from. Each of the last four acts only in a copy whose
# supply lies inside its bounds.
set defaults {
    final_ns 60m on_above 0.75 rise 100u low 0
    plateau 1 held_until 1m held_below 100
    dip 1 dip_from 45m dip_for 100u dip_below 100
    past 0 past_from 45m past_above -1 past_below 100
    back 0 back_from 20m back_for 10u back_above -1 back_below 100
}

proc stand_in {args} {
    global defaults cases
    return [bench::stand_ins $defaults [file join $cases stand_in.spice] {*}$args]
}

proc run_bench {run cells} {
    global runs names
    return [matching::simulate [file join $runs $run] "bias start bench test $run" [matching::header tt] $cells \
        [deck_body] $names]
}

proc figure {result name} {
    return [matching::figure $result $name]
}

# By hand: the ramp passes on_above at on_above / 32 V/s and the step at
# (on_above - 0.3 V) / 0.9 V of its 1 us edge, 1 ms into the run; IR then
# reaches 90 % after 0.9 rise.
proc ramp_ms {on_above rise} {
    return [expr {1e3 * ($on_above / 32.0 + 0.9 * $rise)}]
}

proc step_us {on_above rise} {
    return [expr {($on_above - 0.3) / 0.9 + 1e6 * 0.9 * $rise}]
}

proc ramp_v {on_above rise} {
    return [expr {$on_above + 32 * 0.9 * $rise}]
}

harness::case "both copies read back their 90 % times and the ramp its supply" {
    set result [run_bench readback [stand_in]]
    harness::near [ramp_ms 0.75 100e-6] [figure $result t_ramp_ms] 0.01
    harness::near [step_us 0.75 100e-6] [figure $result t_step_us] 1
    harness::near [ramp_v 0.75 100e-6] [figure $result v_ramp_v] 0.001
}
harness::case "ramp: a start at 0.93 V and at 1.15 V reads back" {
    set result [run_bench ramp_0v93 [stand_in on_above 0.93]]
    harness::near [ramp_ms 0.93 100e-6] [figure $result t_ramp_ms] 0.01
    harness::near [ramp_v 0.93 100e-6] [figure $result v_ramp_v] 0.001
    set result [run_bench ramp_1v15 [stand_in on_above 1.15]]
    harness::near [ramp_ms 1.15 100e-6] [figure $result t_ramp_ms] 0.01
    harness::near [ramp_v 1.15 100e-6] [figure $result v_ramp_v] 0.001
}
# the bench steps by up to 10 us, so the climb's top lies at least that
# far past its 90 % point wherever a figure is read to 1 us
harness::case "step: climbs over 200 us and 400 us read back" {
    harness::near [step_us 0.75 200e-6] [figure [run_bench step_200u [stand_in rise 200u]] t_step_us] 1
    harness::near [step_us 0.75 400e-6] [figure [run_bench step_400u [stand_in rise 400u]] t_step_us] 1
}

# a plateau at 89 % until a known time is short, so the figure is that
# time; at 91 % the figure is the rise
harness::case "ramp: 89 % until 30 ms reads 30 ms at 0.96 V, 91 % reads the rise" {
    set result [run_bench ramp_held_89 [stand_in on_above 0.5 plateau 0.89 held_until 30m held_below 1.0]]
    harness::near 30 [figure $result t_ramp_ms] 0.001
    harness::near 0.96 [figure $result v_ramp_v] 0.001
    harness::near [step_us 0.5 100e-6] [figure $result t_step_us] 1
    set result [run_bench ramp_held_91 [stand_in on_above 0.5 plateau 0.91 held_until 30m held_below 1.0]]
    harness::near [ramp_ms 0.5 100e-6] [figure $result t_ramp_ms] 0.01
}
harness::case "step: 89 % until 5 ms reads 4000 us, 91 % reads the climb" {
    set result [run_bench step_held_89 [stand_in rise 2m plateau 0.89 held_until 5m]]
    harness::near 4000 [figure $result t_step_us] 0.1
    harness::near [ramp_ms 0.75 2e-3] [figure $result t_ramp_ms] 0.01
    set result [run_bench step_held_91 [stand_in rise 2m plateau 0.91 held_until 5m]]
    harness::near [step_us 0.75 2e-3] [figure $result t_step_us] 1
}

# a unit that falls back under 90 % after it got there stops the run
harness::case "ramp: a dip to 89 % at 25 ms stops the run, 91 % does not" {
    harness::stopped [run_bench ramp_dip_89 [stand_in on_above 0.5 dip 0.89 dip_from 25m dip_below 1.0]] \
        {error: bias start bench: IR of xramp falls back under 90 % of its final value}
    set result [run_bench ramp_dip_91 [stand_in on_above 0.5 dip 0.91 dip_from 25m dip_below 1.0]]
    harness::near [ramp_ms 0.5 100e-6] [figure $result t_ramp_ms] 0.01
}
harness::case "step: a dip to 89 % at 5 ms stops the run, 91 % does not" {
    harness::stopped [run_bench step_dip_89 [stand_in dip 0.89 dip_from 5m]] \
        {error: bias start bench: IR of xstep falls back under 90 % of its final value}
    set result [run_bench step_dip_91 [stand_in dip 0.91 dip_from 5m]]
    harness::near [step_us 0.75 100e-6] [figure $result t_step_us] 1
}
harness::case "a dip in the last 100 us of the run stops it" {
    harness::stopped [run_bench late_dip [stand_in dip 0.5 dip_from 49.85m]] \
        {error: bias start bench: IR of xramp falls back under 90 % of its final value}
}

# The final value is the last point, which is never under 90 % of itself,
# so a bias that never starts is caught by its final value.
harness::case "a bias that never starts stops the run" {
    harness::stopped [run_bench never [stand_in on_above 2 low 0.01]] \
        {error: bias start bench: under 1 mV across R of xramp at the end of the run}
}
harness::case "0.9 mV across R at the end stops the run, 1.1 mV reads" {
    harness::stopped [run_bench final_0m9 [stand_in final_ns 0.9m]] \
        {error: bias start bench: under 1 mV across R of xramp at the end of the run}
    harness::near [ramp_ms 0.75 100e-6] [figure [run_bench final_1m1 [stand_in final_ns 1.1m]] t_ramp_ms] 0.01
}
harness::case "a unit already at 90 % at 0.3 V stops the run" {
    harness::stopped [run_bench on_at_0v3 [stand_in low 0.95]] \
        {error: bias start bench: IR of xstep is at 90 % of its final value before the step}
}

# stand-ins that the run cannot read
harness::case "a bias without net NS stops the run" {
    global defaults cases
    set text [matching::read_text [file join $cases stand_in.spice]]
    if {![regsub -line {^bns .*$} $text "" text]} {
        error "the stand-in holds no bns line"
    }
    set cells [bench::parameters $defaults][bench::watched $text]
    harness::stopped [run_bench no_ns $cells] {error: bias start bench: the voltage across R of xramp cannot be read}
}
harness::case "a garbled or missing bias stops the run" {
    set cells [string map {".ends" ""} [stand_in]]
    harness::stopped [run_bench garbled $cells] {Mismatch of \.subckt \.\.\. \.ends statements}
    harness::stopped [run_bench no_cell ""] {unknown subckt}
}

# runaway guard: ngspice names nodes in lower case
harness::case "PGC 0.4 V past a rail prints the figures, 0.6 V stops the run" {
    harness::near [ramp_ms 0.75 100e-6] [figure [run_bench above_0v4 [stand_in past 0.4]] t_ramp_ms] 0.01
    harness::stopped [run_bench above_0v6 [stand_in past 0.6]] \
        {error: bias start bench: node xramp.pgc leaves the rails by more than 0.5 V}
    harness::near [ramp_ms 0.75 100e-6] [figure [run_bench below_0v4 [stand_in past -0.4]] t_ramp_ms] 0.01
    harness::stopped [run_bench below_0v6 [stand_in past -0.6]] \
        {error: bias start bench: node xramp.pgc leaves the rails by more than 0.5 V}
}
harness::case "the step copy is held to its own supply" {
    harness::stopped [run_bench step_above_0v6 [stand_in past 0.6 past_from 20m past_above 1.0]] \
        {error: bias start bench: node xstep.pgc leaves the rails by more than 0.5 V}
    harness::stopped [run_bench step_below_0v6 [stand_in past -0.6 past_from 20m past_above 1.0]] \
        {error: bias start bench: node xstep.pgc leaves the rails by more than 0.5 V}
}

# supply guard: at 20 ms the stand-ins draw 64 nA from vramp and 120 nA
# from vstep, and back is sourced over the whole window from 20 ms
harness::case "under the supply current sourced back over one 10 us window prints the figures, over it stops the run" {
    set result [run_bench ramp_back_63n [stand_in back 63n back_below 1.0]]
    harness::near [ramp_ms 0.75 100e-6] [figure $result t_ramp_ms] 0.01
    harness::stopped [run_bench ramp_back_65n [stand_in back 65n back_below 1.0]] \
        {error: bias start bench: the current into vramp, averaged over a 10 us window, is negative}
    set result [run_bench step_back_118n [stand_in back 118n back_above 1.0]]
    harness::near [step_us 0.75 100e-6] [figure $result t_step_us] 1
    harness::stopped [run_bench step_back_122n [stand_in back 122n back_above 1.0]] \
        {error: bias start bench: the current into vstep, averaged over a 10 us window, is negative}
}

proc run_changed {run from to} {
    global runs names
    set body [deck_body]
    if {![regsub -- $from $body $to body]} {
        error "the bench holds no /$from/"
    }
    return [matching::simulate [file join $runs $run] "bias start bench test $run" [matching::header tt] \
        [stand_in] $body $names]
}
harness::case "a watched node or a supply that the run does not hold stops it" {
    harness::stopped [run_changed no_node {(\s)xstep\.PGC(\s)} {\1xstep.absent\2}] \
        {error: bias start bench: node xstep.absent cannot be read}
    harness::stopped [run_changed no_source {foreach source vramp vstep} {foreach source vramp vabsent}] \
        {error: bias start bench: the charge from vabsent cannot be read}
}

# every node of the drawn bias that scripts/watch_nodes.tcl lists
set netlists [lmap block {ubc_n ubc_p bias} {file join $root build spice $block.spice}]
harness::case "the bench watches every listed node of both bias copies" {
    harness::equal {} [watch::unwatched $deck $netlists]
    if {[llength [watch::instances [matching::read_text $deck] {bias}]] != 2} {
        error "the bench does not hold two copies of the bias"
    }
}
harness::case "a watch list without the last listed node of the step copy fails the check" {
    set node xstep.[lindex [watch::listed [lindex $netlists 2]] end]
    harness::equal $node [bench::unwatched_without $deck $netlists $node [file join $runs short.spice]]
}

harness::case "the bench prints its figures, nothing else under a name and no error" {
    set result [run_bench printed [stand_in]]
    set printed [bench::named_lines [dict get $result log]]
    harness::equal [lsort $names] [lsort $printed]
    set errors [bench::errors [dict get $result log]]
    if {[llength $errors] > 0} {
        error [join $errors {; }]
    }
}

exit [harness::finish]
