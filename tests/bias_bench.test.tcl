set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests harness.tcl]
source [file join $root studies matching.tcl]
source [file join $root scripts netlist.tcl]
source [file join $root tests bench_helpers.tcl]

set cases [file join $root tests cases bias]
set runs [file join $root build test bias_bench]
file delete -force $runs
file mkdir $runs
if {[info exists env(HOME)] && $env(HOME) ne ""} {
    file mkdir [file join $env(HOME) .xschem]
}

set names {ibn1_na ibn2_na ibp1_na ibp2_na ratio_n_pct ratio_p_pct wake_ir_v}

# the bench is netlisted here, so the cases read the schematic as it stands
set deck ""
harness::case "bias: the bench netlists" {
    set deck [netlist::bench [file join $runs benches] [file join $root xschem tb_bias.sch]]
}

proc deck_body {} {
    global deck
    return [bench::body $deck tb_bias]
}

# Stand-in parameters: the four currents in A, the voltage across R at the
# end of the ramp, the fraction of it that a short point keeps, and the
# supplies below which and inside which IR is short. The
# ramp moves 1 mV per 20 us step, so each edge reads within 2 mV. PGC
# leaves the rails by past for 1 us from past_from, and back is sourced
# into VDD for back_for from back_from, each in a copy whose VDD is under
# past_below or back_below.
set defaults {
    current_n1 90n current_n2 120n current_p1 135n current_p2 180n
    final_ns 60m low 0.5 on_above 0.9 band_low 0 band_high 0
    past 0 past_from 30m past_below 100 back 0 back_from 20u back_for 10u back_below 100
}

proc stand_in {args} {
    global defaults cases
    return [bench::stand_ins $defaults [file join $cases stand_in.spice] {*}$args]
}

proc run_bench {run cells {header ""}} {
    global runs names
    if {$header eq ""} {
        set header [matching::header tt]
    }
    return [matching::simulate [file join $runs $run] "bias bench test $run" $header $cells [deck_body] $names]
}

proc figure {result name} {
    return [matching::figure $result $name]
}

harness::case "currents read back in nA, each out of its pin" {
    set result [run_bench currents [stand_in]]
    harness::near 90 [figure $result ibn1_na] 0.01
    harness::near 120 [figure $result ibn2_na] 0.01
    harness::near 135 [figure $result ibp1_na] 0.01
    harness::near 180 [figure $result ibp2_na] 0.01
    harness::near 0 [figure $result ratio_n_pct] 1e-3
    harness::near 0 [figure $result ratio_p_pct] 1e-3
}
harness::case "ratios are IBN2 : IBN1 and IBP2 : IBP1, read both ways round" {
    set result [run_bench ratios_high [stand_in current_n2 123n current_p2 175.5n]]
    harness::near 2.5 [figure $result ratio_n_pct] 1e-3
    harness::near -2.5 [figure $result ratio_p_pct] 1e-3
    set result [run_bench ratios_swapped [stand_in current_n1 123n current_n2 90n current_p1 180n current_p2 135n]]
    harness::near [expr {100 * (90.0 / 123 * 0.75 - 1)}] [figure $result ratio_n_pct] 1e-3
    harness::near [expr {100 * (135.0 / 180 * 0.75 - 1)}] [figure $result ratio_p_pct] 1e-3
}
harness::case "wake: 0.93 V and 1.21 V read back" {
    harness::near 0.93 [figure [run_bench wake_0v93 [stand_in on_above 0.93]] wake_ir_v] 0.002
    harness::near 1.21 [figure [run_bench wake_1v21 [stand_in on_above 1.21]] wake_ir_v] 0.002
}
harness::case "wake: a short band above the first edge reads its top" {
    set result [run_bench wake_band [stand_in on_above 0.8 band_low 1.1 band_high 1.3]]
    harness::near 1.3 [figure $result wake_ir_v] 0.002
}
harness::case "wake: 89 % of the final value is short and 91 % is not" {
    harness::near 1.0 [figure [run_bench wake_89 [stand_in on_above 1.0 low 0.89]] wake_ir_v] 0.002
    harness::near 0 [figure [run_bench wake_91 [stand_in on_above 1.0 low 0.91]] wake_ir_v] 0.002
}
harness::case "a run with no current or no vdd stops" {
    harness::stopped [run_bench no_ns [stand_in final_ns 0.5m]] {under 1 mV across R}
    harness::stopped [run_bench no_output [stand_in current_p2 0.05n]] {an output carries under 0.1 nA}
    harness::stopped [run_bench no_cell ""] {unknown subckt}
    harness::stopped [run_bench no_vdd [stand_in] [bench::no_vdd [matching::header tt]]] {vdd}
}
harness::case "0.09 nA from an output or 0.9 mV across R stops the run, 0.11 nA and 1.1 mV read" {
    harness::stopped [run_bench output_0n09 [stand_in current_n1 0.09n]] {an output carries under 0.1 nA}
    harness::near 0.11 [figure [run_bench output_0n11 [stand_in current_n1 0.11n]] ibn1_na] 1e-4
    harness::stopped [run_bench ns_0m9 [stand_in final_ns 0.9m]] {under 1 mV across R}
    harness::near 0.9 [figure [run_bench ns_1m1 [stand_in final_ns 1.1m]] wake_ir_v] 0.002
}

# runaway guard: PGC 1 us past a rail at 30 ms, where the wake copy's
# supply is at 1.5 V; ngspice names nodes in lower case
harness::case "PGC 0.4 V above VDD or below ground prints the figures, 0.6 V stops the run" {
    harness::near 0.9 [figure [run_bench above_0v4 [stand_in past 0.4]] wake_ir_v] 0.002
    harness::stopped [run_bench above_0v6 [stand_in past 0.6]] \
        {error: bias bench: node xbias.pgc leaves the rails by more than 0.5 V}
    harness::near 0.9 [figure [run_bench below_0v4 [stand_in past -0.4]] wake_ir_v] 0.002
    harness::stopped [run_bench below_0v6 [stand_in past -0.6]] \
        {error: bias bench: node xbias.pgc leaves the rails by more than 0.5 V}
}
harness::case "the wake copy is held to its own supply" {
    harness::near 0.9 [figure [run_bench wake_above_0v4 [stand_in past 0.4 past_below 1.9]] wake_ir_v] 0.002
    harness::stopped [run_bench wake_above_0v6 [stand_in past 0.6 past_below 1.9]] \
        {error: bias bench: node xwake.pgc leaves the rails by more than 0.5 V}
    harness::stopped [run_bench wake_below_0v6 [stand_in past -0.6 past_below 1.9]] \
        {error: bias bench: node xwake.pgc leaves the rails by more than 0.5 V}
}

# supply guard: vsupply delivers 390 nA and vwake 525 nA into the
# stand-ins, and back is sourced over the whole window from 20 us to 30 us
harness::case "1 % more than the supply current sourced back over one 10 us window stops the run, 1 % less does not" {
    harness::near 0.9 [figure [run_bench back_386n [stand_in back 386n]] wake_ir_v] 0.002
    harness::stopped [run_bench back_394n [stand_in back 394n]] \
        {error: bias bench: the current into vsupply, averaged over a 10 us window, is negative}
    harness::near 0.9 [figure [run_bench wake_back_520n [stand_in back 520n back_below 1.9]] wake_ir_v] 0.002
    harness::stopped [run_bench wake_back_530n [stand_in back 530n back_below 1.9]] \
        {error: bias bench: the current into vwake, averaged over a 10 us window, is negative}
}
harness::case "current sourced back within the first or the last window of the ramp stops the run" {
    harness::stopped [run_bench back_first [stand_in back 5u back_from 1u back_for 2u]] \
        {error: bias bench: the current into vsupply, averaged over a 10 us window, is negative}
    harness::stopped [run_bench back_last [stand_in back 5u back_from 44.995m back_for 2u]] \
        {error: bias bench: the current into vsupply, averaged over a 10 us window, is negative}
}
harness::case "current drawn from both supplies throughout passes" {
    set result [run_bench draws [stand_in back -1u back_from 1n back_for 44.99m]]
    harness::near 0.9 [figure $result wake_ir_v] 0.002
    harness::near 90 [figure $result ibn1_na] 0.01
}

# a guard that cannot read its node or its supply stops the run
proc run_changed {run from to} {
    global runs names
    set body [deck_body]
    if {![regsub -- $from $body $to body]} {
        error "the bench holds no /$from/"
    }
    return [matching::simulate [file join $runs $run] "bias bench test $run" [matching::header tt] [stand_in] \
        $body $names]
}
harness::case "a watched node or a supply that the run does not hold stops it" {
    harness::stopped [run_changed no_node {(\s)xwake\.PGC(\s)} {\1xwake.absent\2}] \
        {error: bias bench: node xwake.absent cannot be read}
    harness::stopped [run_changed no_source {foreach source vsupply vwake} {foreach source vsupply vabsent}] \
        {error: bias bench: the charge from vabsent cannot be read}
}

# every node of the drawn bias that scripts/watch_nodes.tcl lists
set netlists [lmap block {ubc_n ubc_p bias} {file join $root build spice $block.spice}]
harness::case "the bench watches every listed node of both bias copies" {
    harness::equal {} [watch::unwatched $deck $netlists]
    if {[llength [watch::instances [matching::read_text $deck] {bias}]] != 2} {
        error "the bench does not hold two copies of the bias"
    }
}
harness::case "a watch list without the last listed node of the wake copy fails the check" {
    set node xwake.[lindex [watch::listed [lindex $netlists 2]] end]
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
