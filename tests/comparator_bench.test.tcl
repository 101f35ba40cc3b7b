set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests harness.tcl]
source [file join $root studies matching.tcl]
source [file join $root scripts netlist.tcl]
source [file join $root tests bench_helpers.tcl]

set cases [file join $root tests cases comparator]
set runs [file join $root build test comparator_bench]
file delete -force $runs
file mkdir $runs
if {[info exists env(HOME)] && $env(HOME) ne ""} {
    file mkdir [file join $env(HOME) .xschem]
}

set figure_names {
    offset     {offset_n_mv offset_p_mv}
    comparator {delay_n_us delay_p_us wake_n_v wake_p_v}
    biased     {delay_n_us delay_p_us wake_n_v wake_p_v}
}

foreach name {read_text figure} {
    interp alias {} $name {} matching::$name
}

# the benches are netlisted here, so the cases read the schematics as they
# stand and not a deck left in build/benches
set decks [dict create]
foreach bench {offset comparator biased} {
    harness::case "$bench: the bench netlists" {
        dict set decks $bench [netlist::bench [file join $runs benches] [file join $root xschem tb_$bench.sch]]
    }
}

proc deck_body {bench} {
    global decks
    if {![dict exists $decks $bench]} {
        error "tb_$bench was not netlisted"
    }
    return [bench::body [dict get $decks $bench] tb_$bench]
}

# Stand-in parameters: trip points in V, lags in s, the time from which a
# comparator is on whatever VS, and the supplies under or between which a
# comparator misses its rail by miss times VDD. The trip points of -15 and
# +15 mV fall in the middle of the delay bench's step, a lag of 1 ns is
# too short to move any reading, and a miss of 0.3 keeps a wrong level
# clear of vdd/2, which the delay bench reads as a crossing. F leaves the
# rails by past for 1 us from past_from, and COMP1 sources back into VDD
# for 2 us from back_from.
set defaults {
    trip_n -15m lag_n 1n relapse_n 1 on_below_n 0 off_below_n 0 band_low_n 0 band_high_n 0 miss_n 0.3
    trip_p 15m lag_p 1n relapse_p 1 on_below_p 0 off_below_p 0 band_low_p 0 band_high_p 0 miss_p 0.3
    past_n 0 past_from_n 30u past_p 0 past_from_p 30u back_n 0 back_from_n 40u
}

proc stand_ins {args} {
    global defaults cases
    return [bench::stand_ins $defaults [file join $cases stand_in.spice] {*}$args]
}

# the stand-ins without one of them
proc without {cell} {
    global defaults cases
    return [bench::without $defaults [file join $cases stand_in.spice] $cell]
}

# a lag whose output crosses vdd/2 the given time after the decision
proc lag_for {delay} {
    return [expr {$delay / log(2)}]
}

proc run_bench {bench run cells {header ""}} {
    global runs figure_names
    if {$header eq ""} {
        set header [matching::header tt]
    }
    return [matching::simulate [file join $runs $bench $run] "$bench bench test $run" $header $cells \
        [deck_body $bench] [dict get $figure_names $bench]]
}

foreach name {no_vdd named_lines} {
    interp alias {} $name {} bench::$name
}

# offset: the ramps run at 20 uV/us
harness::case "offset: -7 mV and +5 mV read back" {
    set result [run_bench offset n_minus7_p_plus5 [stand_ins trip_n -7m trip_p 5m]]
    harness::near -7 [figure $result offset_n_mv] 0.1
    harness::near 5 [figure $result offset_p_mv] 0.1
}
harness::case "offset: +3 mV and -2 mV keep their signs" {
    set result [run_bench offset n_plus3_p_minus2 [stand_ins trip_n 3m trip_p -2m]]
    harness::near 3 [figure $result offset_n_mv] 0.1
    harness::near -2 [figure $result offset_p_mv] 0.1
}
harness::case "offset: a turn-off 3 us late moves the readings by 0.06 mV" {
    set lag [lag_for 3e-6]
    set result [run_bench offset late_3us [stand_ins trip_n -7m trip_p 5m lag_n $lag lag_p $lag]]
    harness::near -6.94 [figure $result offset_n_mv] 0.005
    harness::near 4.94 [figure $result offset_p_mv] 0.005
}
harness::case "offset: trip points just inside the ramp read back" {
    set result [run_bench offset inside_end [stand_ins trip_n 9.9m trip_p -9.9m]]
    harness::near 9.9 [figure $result offset_n_mv] 0.1
    harness::near -9.9 [figure $result offset_p_mv] 0.1
    set result [run_bench offset inside_start [stand_ins trip_n -29.9m trip_p 29.9m]]
    harness::near -29.9 [figure $result offset_n_mv] 0.1
    harness::near 29.9 [figure $result offset_p_mv] 0.1
}
harness::case "offset: an output that never toggles stops the run" {
    harness::stopped [run_bench offset never_n [stand_ins trip_n 10.1m trip_p 5m]] {COMP1 never turns off}
    harness::stopped [run_bench offset never_p [stand_ins trip_n -7m trip_p -10.1m]] {COMP2 never turns off}
}
harness::case "offset: an output that starts off stops the run" {
    harness::stopped [run_bench offset off_n [stand_ins trip_n -30.1m trip_p 5m]] {COMP1 is not on before the ramp}
    harness::stopped [run_bench offset off_p [stand_ins trip_n -7m trip_p 30.1m]] {COMP2 is not on before the ramp}
}
harness::case "offset: a missing cell or vdd stops the run" {
    harness::stopped [run_bench offset missing_cell [without ubc_p]] {unknown subckt}
    harness::stopped [run_bench offset missing_vdd [stand_ins] [no_vdd [matching::header tt]]] {vdd}
}

# delay: a reading taken from the start of the step instead of its middle
# would be 5 ns longer, under 0.4 % of the shortest delay here, which these
# cases cannot tell apart
harness::case "delay: 1.5 us and 4 us read back" {
    set result [run_bench comparator delay_1u5_4u [stand_ins lag_n [lag_for 1.5e-6] lag_p [lag_for 4e-6]]]
    harness::near 1.5 [figure $result delay_n_us] [expr {0.05 * 1.5}]
    harness::near 4 [figure $result delay_p_us] [expr {0.05 * 4}]
}
harness::case "delay: 4 us and 1.5 us read back the other way round" {
    set result [run_bench comparator delay_4u_1u5 [stand_ins lag_n [lag_for 4e-6] lag_p [lag_for 1.5e-6]]]
    harness::near 4 [figure $result delay_n_us] [expr {0.05 * 4}]
    harness::near 1.5 [figure $result delay_p_us] [expr {0.05 * 1.5}]
}
harness::case "delay: 49 us still reads, 51 us stops the run" {
    set result [run_bench comparator delay_49u [stand_ins lag_n [lag_for 49e-6] lag_p [lag_for 49e-6]]]
    harness::near 49 [figure $result delay_n_us] [expr {0.05 * 49}]
    harness::near 49 [figure $result delay_p_us] [expr {0.05 * 49}]
    harness::stopped [run_bench comparator delay_n_51u [stand_ins lag_n [lag_for 51e-6]]] \
        {COMP1 does not turn off within 50 us}
    harness::stopped [run_bench comparator delay_p_51u [stand_ins lag_p [lag_for 51e-6]]] \
        {COMP2 does not turn off within 50 us}
}
harness::case "delay: an output that never turns off stops the run" {
    harness::stopped [run_bench comparator never_n [stand_ins trip_n 1m]] {COMP1 does not turn off}
    harness::stopped [run_bench comparator never_p [stand_ins trip_p -1m]] {COMP2 does not turn off}
}
harness::case "delay: an output that turns on again within the window stops the run" {
    harness::stopped [run_bench comparator again_n [stand_ins relapse_n 69u]] {COMP1 turns on again after turning off}
    harness::stopped [run_bench comparator again_p [stand_ins relapse_p 69u]] {COMP2 turns on again after turning off}
}
# COMP1's output falls through vdd/2 between two samples 0.69 ns apart, the
# first 0.8 mV above it, as it did after extraction at ff_hot under gear;
# meas keeps seven digits of the crossing, which then lies before that sample
harness::case "delay: a sample just above vdd/2 at the crossing is no second turn-on" {
    set edge {.subckt ubc_n VS OUT IBN1 IBN2 VDD GND
rbias1 IBN1 GND 10meg
rbias2 IBN2 GND 10meg
rf F GND 1meg
vshape shape GND pwl(0 0 1n 2 20.8u 2 20.82627143u 1.0008 20.82696576u 0.7 20.9u 0)
bout OUT GND v = v(VS, GND) < -15m ? v(VDD, GND) : v(VDD, GND) / 2 * v(shape)
.ends
}
    set result [run_bench comparator edge_sample "[without ubc_n]$edge"]
    harness::near 0.821 [figure $result delay_n_us] 0.001
}
harness::case "delay: an output that turns on again after the window still reads" {
    set result [run_bench comparator again_later [stand_ins lag_n [lag_for 1.5e-6] lag_p [lag_for 4e-6] \
        relapse_n 71u relapse_p 71u]]
    harness::near 1.5 [figure $result delay_n_us] [expr {0.05 * 1.5}]
    harness::near 4 [figure $result delay_p_us] [expr {0.05 * 4}]
}
harness::case "delay: an output that is off before the step stops the run" {
    harness::stopped [run_bench comparator off_n [stand_ins trip_n -30.1m]] {COMP1 is not on before the step}
    harness::stopped [run_bench comparator off_p [stand_ins trip_p 30.1m]] {COMP2 is not on before the step}
}

# wake-up: the edges of the stand-ins sit halfway between grid points
harness::case "wake: correct from 0.93 V and 1.21 V read back" {
    set result [run_bench comparator wake_0v93_1v21 [stand_ins on_below_n 0.925 off_below_p 1.205]]
    harness::near 0.93 [figure $result wake_n_v] 1e-6
    harness::near 1.21 [figure $result wake_p_v] 1e-6
}
harness::case "wake: 1.21 V and 0.93 V read back with the other copies wrong" {
    set result [run_bench comparator wake_1v21_0v93 [stand_ins off_below_n 1.205 on_below_p 0.925]]
    harness::near 1.21 [figure $result wake_n_v] 1e-6
    harness::near 0.93 [figure $result wake_p_v] 1e-6
}
harness::case "wake: the worse of the two copies is read" {
    set result [run_bench comparator wake_worse [stand_ins on_below_n 0.705 off_below_n 1.005 \
        on_below_p 1.305 off_below_p 0.805]]
    harness::near 1.01 [figure $result wake_n_v] 1e-6
    harness::near 1.31 [figure $result wake_p_v] 1e-6
}
harness::case "wake: a wrong band in the middle reads the step above it" {
    set result [run_bench comparator wake_band [stand_ins band_low_n 0.795 band_high_n 1.105 \
        band_low_p 1.395 band_high_p 1.605]]
    harness::near 1.11 [figure $result wake_n_v] 1e-6
    harness::near 1.61 [figure $result wake_p_v] 1e-6
}
harness::case "wake: correct only at 2 V reads 2" {
    set result [run_bench comparator wake_2v [stand_ins on_below_n 1.995 off_below_p 1.995]]
    harness::near 2 [figure $result wake_n_v] 1e-6
    harness::near 2 [figure $result wake_p_v] 1e-6
}
harness::case "wake: wrong at 2 V stops the run" {
    harness::stopped [run_bench comparator wake_n_2v [stand_ins on_below_n 2.005]] {COMP1 is wrong at 2 V}
    harness::stopped [run_bench comparator wake_p_2v [stand_ins off_below_p 2.005]] {COMP2 is wrong at 2 V}
}
harness::case "wake: 11 % off a rail is wrong" {
    set result [run_bench comparator miss_11_on_n [stand_ins on_below_n 1.205 miss_n 0.11 off_below_p 0.905 miss_p 0.11]]
    harness::near 1.21 [figure $result wake_n_v] 1e-6
    harness::near 0.91 [figure $result wake_p_v] 1e-6
    set result [run_bench comparator miss_11_off_n [stand_ins off_below_n 0.905 miss_n 0.11 on_below_p 1.205 miss_p 0.11]]
    harness::near 0.91 [figure $result wake_n_v] 1e-6
    harness::near 1.21 [figure $result wake_p_v] 1e-6
}
harness::case "wake: 9 % off a rail is correct, and no wrong point reads 0.5" {
    set result [run_bench comparator miss_9 [stand_ins on_below_n 1.205 off_below_n 1.205 miss_n 0.09 \
        on_below_p 1.205 off_below_p 1.205 miss_p 0.09]]
    harness::near 0.5 [figure $result wake_n_v] 1e-6
    harness::near 0.5 [figure $result wake_p_v] 1e-6
}
# the study bench ramps the supply over 40 ms, 1 mV a 20 us step
harness::case "biased: wake-up from 0.93 V and 1.21 V reads back" {
    set result [run_bench biased wake_0v93_1v21 [stand_ins on_below_n 0.93 off_below_p 1.21]]
    harness::near 0.93 [figure $result wake_n_v] 0.002
    harness::near 1.21 [figure $result wake_p_v] 0.002
}
harness::case "biased: the worse copy and a wrong band above it are read" {
    set result [run_bench biased wake_worse [stand_ins on_below_n 0.7 off_below_n 1.0 \
        band_low_p 1.4 band_high_p 1.6]]
    harness::near 1.0 [figure $result wake_n_v] 0.002
    harness::near 1.6 [figure $result wake_p_v] 0.002
}
harness::case "biased: 11 % off a rail is wrong and 9 % is not" {
    set result [run_bench biased miss_11 [stand_ins on_below_n 1.2 miss_n 0.11 off_below_p 0.9 miss_p 0.11]]
    harness::near 1.2 [figure $result wake_n_v] 0.002
    harness::near 0.9 [figure $result wake_p_v] 0.002
    set result [run_bench biased miss_9 [stand_ins on_below_n 1.2 miss_n 0.09 off_below_p 1.2 miss_p 0.09]]
    harness::near 0 [figure $result wake_n_v] 0.002
    harness::near 0 [figure $result wake_p_v] 0.002
}
harness::case "biased: wrong at 2 V, a missing cell or vdd stops the run" {
    harness::stopped [run_bench biased wake_n_2v [stand_ins on_below_n 2.005]] {COMP1 is wrong at 2 V}
    harness::stopped [run_bench biased wake_p_2v [stand_ins off_below_p 2.005]] {COMP2 is wrong at 2 V}
    harness::stopped [run_bench biased missing_bias [without bias]] {unknown subckt}
    harness::stopped [run_bench biased missing_vdd [stand_ins] [no_vdd [matching::header tt]]] {vdd}
}
harness::case "comparator: a missing cell or vdd stops the run" {
    harness::stopped [run_bench comparator missing_cell [without ubc_n]] {unknown subckt}
    harness::stopped [run_bench comparator missing_vdd [stand_ins] [no_vdd [matching::header tt]]] {vdd}
}

# runaway guard: F of each comparator 1 us past a rail, at 30 us unless
# asked otherwise; the study bench's wake-up ramp at 30 ms is its second
# transient only, and ngspice names nodes in lower case
foreach {bench figure} {offset offset_n_mv comparator delay_n_us biased delay_n_us} {
    harness::case "$bench: F 0.4 V past either rail prints the figures" {
        figure [run_bench $bench past_0v4_n_above [stand_ins past_n 0.4 past_p -0.4]] $figure
        figure [run_bench $bench past_0v4_p_above [stand_ins past_n -0.4 past_p 0.4]] $figure
    }
    harness::case "$bench: F 0.6 V past either rail stops the run" {
        set message "error: [expr {$bench eq "offset" ? "offset" : "comparator"}] bench: node %s leaves the rails by more than 0.5 V"
        harness::stopped [run_bench $bench past_0v6_n_above [stand_ins past_n 0.6]] [format $message xcomp_n.f]
        harness::stopped [run_bench $bench past_0v6_n_below [stand_ins past_n -0.6]] [format $message xcomp_n.f]
        harness::stopped [run_bench $bench past_0v6_p_above [stand_ins past_p 0.6]] [format $message xcomp_p.f]
        harness::stopped [run_bench $bench past_0v6_p_below [stand_ins past_p -0.6]] [format $message xcomp_p.f]
    }
}
harness::case "biased: F 0.6 V past a rail in the wake-up ramp only stops the run" {
    harness::stopped [run_bench biased past_ramp [stand_ins past_n 0.6 past_from_n 30m]] \
        {error: comparator bench: node xcomp_n.f leaves the rails by more than 0.5 V}
}

# supply guard: COMP1 sources 5 uA into VDD for 2 us from 40 us, 10 pC
# against the stand-ins' draw of about 0.5 uA, so the whole run still
# draws charge
foreach {bench figure} {offset offset_n_mv comparator delay_n_us biased delay_n_us} {
    set message "error: [expr {$bench eq "offset" ? "offset" : "comparator"}] bench: the current into vsupply, averaged over a 10 us window, is negative"
    harness::case "$bench: current sourced into the supply within one window stops the run" {
        harness::stopped [run_bench $bench back [stand_ins back_n 5u]] $message
    }
    harness::case "$bench: current drawn from the supply throughout prints the figures" {
        figure [run_bench $bench draws [stand_ins back_n -5u]] $figure
    }
}
harness::case "biased: current sourced into the supply in the wake-up ramp only stops the run" {
    harness::stopped [run_bench biased back_ramp [stand_ins back_n 5u back_from_n 30m]] \
        {error: comparator bench: the current into vsupply, averaged over a 10 us window, is negative}
}

# a guard that cannot read its node or its supply stops the run
proc run_changed {bench run from to} {
    global runs figure_names
    set body [deck_body $bench]
    if {![regsub -- $from $body $to body]} {
        error "tb_$bench holds no /$from/"
    }
    return [matching::simulate [file join $runs $bench $run] "$bench bench test $run" [matching::header tt] \
        [stand_ins] $body [dict get $figure_names $bench]]
}
harness::case "offset: a watched node or a supply that the run does not hold stops it" {
    harness::stopped [run_changed offset no_node {(\s)xcomp_p\.F(\s)} {\1xcomp_p.absent\2}] \
        {error: offset bench: node xcomp_p.absent cannot be read}
    harness::stopped [run_changed offset no_source {foreach source vsupply} {foreach source vabsent}] \
        {error: offset bench: the charge from vabsent cannot be read}
}

# every node that scripts/watch_nodes.tcl lists for the drawn blocks, and
# each comparator's OUT and F
set netlists [lmap block {ubc_n ubc_p bias} {file join $root build spice $block.spice}]
foreach bench {offset comparator biased} {
    harness::case "$bench: the bench watches every listed node of every block" {
        if {![dict exists $decks $bench]} {
            error "tb_$bench was not netlisted"
        }
        harness::equal {} [watch::unwatched [dict get $decks $bench] $netlists]
    }
    harness::case "$bench: the bench watches OUT and F of every comparator" {
        if {![dict exists $decks $bench]} {
            error "tb_$bench was not netlisted"
        }
        set text [read_text [dict get $decks $bench]]
        set watched [watch::watched $text]
        set missing {}
        set comparators [watch::instances $text {ubc_n ubc_p}]
        foreach pair $comparators {
            set instance [lindex $pair 0]
            # OUT is a comparator's second pin
            regexp -line -nocase "^$instance\\s+\\S+\\s+(\\S+)" $text -> out
            foreach node [list $out $instance.F] {
                if {[string tolower $node] ni $watched} {
                    lappend missing $node
                }
            }
        }
        harness::equal {} $missing
        harness::equal [expr {$bench eq "offset" ? 2 : 6}] [llength $comparators]
    }
}

# signoff voids a run on any ngspice error and judges every value printed
# under a name
harness::case "the benches print their figures, nothing else under a name and no error" {
    foreach {bench names} $figure_names {
        set result [run_bench $bench printed [stand_ins trip_n -7m trip_p 5m]]
        foreach name $names {
            figure $result $name
        }
        harness::equal [lsort $names] [lsort [named_lines [dict get $result log]]]
        set errors [bench::errors [dict get $result log]]
        if {[llength $errors] > 0} {
            error "$bench: [join $errors {; }]"
        }
    }
}

# law_bias, on its netlist in the offset bench, into fixed voltages
set thermal_per_kelvin [expr {1.380649e-23 / 1.602176634e-19}]

proc corner_temp {corner} {
    return [dict get [dict get $matching::corners $corner] temp]
}

proc law_subckt {} {
    set text ""
    set inside 0
    foreach line [split [deck_body offset] \n] {
        if {[regexp {^\.subckt law_bias\s} $line]} {
            set inside 1
        }
        if {$inside} {
            append text $line\n
            if {[regexp {^\.ends} $line]} {
                return $text
            }
        }
    }
    error "the offset bench holds no whole law_bias subcircuit"
}

set resistor_line "XR sense GND GND sky130_fd_pr__res_xhigh_po_0p35 l=67.9"

harness::case "law_bias: the resistor is the kit's device line" {
    harness::equal 1 [regexp -all -line "^[string map {. \\.} $resistor_line]\$" [law_subckt]]
}

# the resistor alone, as law_bias places it, read at 0.1 V
proc resistor_ohm {corner} {
    global runs resistor_line
    set body "$resistor_line\nvsense sense 0 0.1\n.control\nset num_threads=1\nop\n"
    append body "let resistor_ohm = -0.1 / i(vsense)\necho \"resistor_ohm = \$&resistor_ohm\"\n.endc\n.end\n"
    set result [matching::simulate [file join $runs law resistor_$corner] "law_bias resistor $corner" \
        [matching::header $corner] "" $body resistor_ohm]
    return [figure $result resistor_ohm]
}

# one unit by hand: IR = 1.4 VT ln(8) / R, R with the body's tc1 and tc2
proc hand_unit {corner} {
    global thermal_per_kelvin
    set temp [corner_temp $corner]
    set difference [expr {$temp - 25.0}]
    set applied [expr {[resistor_ohm $corner] * (1 - 1.47e-3 * $difference + 2.7e-6 * $difference ** 2)}]
    return [expr {1.4 * $thermal_per_kelvin * ($temp + 273.15) * log(8) / $applied / 5}]
}

# currents into IBN1, IBN2, IBP1 and IBP2 held at the given voltages, with
# VDD at 2 V; a current the cell sources into law_bias is negative
proc law_currents {run corner voltages} {
    global runs
    lassign $voltages n1 n2 p1 p2
    set body "xbias supply 0 n1 n2 p1 p2 law_bias\nvsupply supply 0 2\n"
    append body "vn1 n1 0 $n1\nvn2 n2 0 $n2\nvp1 p1 0 $p1\nvp2 p2 0 $p2\n"
    append body ".control\nset num_threads=1\nop\n"
    foreach source {n1 n2 p1 p2} {
        append body "let current_$source = i(v$source)\necho \"current_$source = \$&current_$source\"\n"
    }
    append body ".endc\n.end\n"
    set result [matching::simulate [file join $runs law $run] "law_bias $run" \
        [matching::header $corner] [law_subckt] $body {current_n1 current_n2 current_p1 current_p2}]
    return [lmap source {n1 n2 p1 p2} {figure $result current_$source}]
}

# 0.7 V or more from each rail leaves the saturation factor within 1e-11 of 1
set deep {1.0 0.6 0.9 1.3}
set units {3 4 -4.5 6}

harness::case "law_bias: at tt the four currents are 3, 4, 4.5 and 6 units by hand" {
    set unit [hand_unit tt]
    puts [format "  resistor %.1f kOhm, unit %.4f nA, IR %.3f nA" [expr {[resistor_ohm tt] / 1e3}] \
        [expr {$unit * 1e9}] [expr {$unit * 5e9}]]
    foreach current [law_currents deep_tt tt $deep] count $units {
        harness::near [expr {$count * $unit}] $current [expr {0.01 * abs($count * $unit)}]
    }
}
foreach {corner sense} {ss_cold fall ff_hot rise} {
    harness::case "law_bias: at $corner the currents $sense by the hand ratio" {
        puts [format "  %s resistor %.1f kOhm, unit %.2f nA" $corner \
            [expr {[resistor_ohm $corner] / 1e3}] [expr {[hand_unit $corner] * 1e9}]]
        set ratio [expr {[hand_unit $corner] / [hand_unit tt]}]
        puts [format "  %s over tt by hand %.4f" $corner $ratio]
        foreach skewed [law_currents deep_$corner $corner $deep] typical [law_currents deep_tt tt $deep] {
            harness::near $ratio [expr {$skewed / $typical}] [expr {0.01 * $ratio}]
        }
    }
}
harness::case "law_bias: VT ln 2 from the rail halves a current and VT ln 4 leaves three quarters" {
    set unit [hand_unit tt]
    set thermal [expr {$thermal_per_kelvin * ([corner_temp tt] + 273.15)}]
    set half [expr {$thermal * log(2)}]
    set quarter [expr {$thermal * log(4)}]
    lassign [law_currents headroom tt [list [expr {2 - $quarter}] [expr {2 - $half}] $half [expr {2 - $quarter}]]] n1 n2 p1 p2
    harness::near [expr {0.75 * 3 * $unit}] $n1 [expr {0.001 * 3 * $unit}]
    harness::near [expr {0.5 * 4 * $unit}] $n2 [expr {0.001 * 4 * $unit}]
    harness::near [expr {-0.5 * 4.5 * $unit}] $p1 [expr {0.001 * 4.5 * $unit}]
    harness::near [expr {0.75 * 6 * $unit}] $p2 [expr {0.001 * 6 * $unit}]
}
harness::case "law_bias: 1 uA pushed past a rail holds the pin within VT ln(1 + 1 uA / I) of it" {
    set unit [hand_unit tt]
    set thermal [expr {$thermal_per_kelvin * ([corner_temp tt] + 273.15)}]
    set body "xbias supply 0 n1 n2 p1 p2 law_bias\nvsupply supply 0 2\n"
    append body "ipush 0 n1 1u\nipull p1 0 1u\nvn2 n2 0 1\nvp2 p2 0 1\n"
    append body ".control\nset num_threads=1\nop\nlet above_mv = 1000 * (v(n1) - 2)\nlet below_mv = -1000 * v(p1)\n"
    append body "echo \"above_mv = \$&above_mv\"\necho \"below_mv = \$&below_mv\"\n.endc\n.end\n"
    set result [matching::simulate [file join $runs law push] "law_bias push" [matching::header tt] \
        [law_subckt] $body {above_mv below_mv}]
    harness::near [expr {1000 * $thermal * log(1 + 1e-6 / (3 * $unit))}] [figure $result above_mv] 0.1
    harness::near [expr {1000 * $thermal * log(1 + 1e-6 / (4.5 * $unit))}] [figure $result below_mv] 0.1
}

exit [harness::finish]
