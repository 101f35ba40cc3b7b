set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests harness.tcl]
source [file join $root studies matching.tcl]
source [file join $root scripts netlist.tcl]
source [file join $root tests bench_helpers.tcl]

set cases [file join $root tests cases quiescent]
set runs [file join $root build test quiescent_bench]
file delete -force $runs
file mkdir $runs
if {[info exists env(HOME)] && $env(HOME) ne ""} {
    file mkdir [file join $env(HOME) .xschem]
}

foreach name {read_text figure} {
    interp alias {} $name {} matching::$name
}

# the bench is netlisted here, so the cases read the schematic as it stands
# and not a deck left in build/benches
set deck ""
harness::case "the bench netlists" {
    set deck [netlist::bench [file join $runs benches] [file join $root xschem tb_quiescent.sch]]
}

proc deck_body {} {
    global deck
    return [bench::body $deck tb_quiescent]
}

# Stand-in currents in uA: the bias's own draw, its unit of output current
# (its four outputs take 17.5 units from VDD through the comparators' pins),
# and the draw of each comparator with VS at 25, 50 and 75 % of vdd.
set defaults {
    core_ua 0 unit_ua 0
    draw_n_25 0 draw_n_50 0 draw_n_75 0
    draw_p_25 0 draw_p_50 0 draw_p_75 0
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

# the stand-ins with a line added to one of them
proc with_line {cell line args} {
    global defaults cases
    return [bench::with_line $defaults [file join $cases stand_in.spice] $cell $line {*}$args]
}

proc run_bench {run cells {header ""} {body ""}} {
    global runs
    if {$header eq ""} {
        set header [matching::header tt]
    }
    if {$body eq ""} {
        set body [deck_body]
    }
    return [matching::simulate [file join $runs $run] "quiescent bench test $run" $header $cells $body iq_ua]
}

foreach name {no_vdd named_lines} {
    interp alias {} $name {} bench::$name
}

# structure
harness::case "the deck places three copies of the cells, each on its own supply and VS" {
    set body [deck_body]
    foreach {point fraction} {25 0.25 50 0.5 75 0.75} {
        foreach line [list \
            "xbias_$point supply_$point 0 ibn1_$point ibn2_$point ibp1_$point ibp2_$point bias" \
            "xcomp_n_$point vs_$point out_n_$point ibn1_$point ibn2_$point supply_$point 0 ubc_n" \
            "xcomp_p_$point vs_$point out_p_$point ibp1_$point ibp2_$point supply_$point 0 ubc_p" \
            "vsupply_$point supply_$point 0 {vdd}" \
            "vhold_$point vs_$point 0 {$fraction*vdd}"] {
            if {[regexp -all -line "^[regsub -all {[{}.*]} $line {\\&}]\\s*\$" $body] != 1} {
                error "no single line '$line'"
            }
        }
    }
    foreach cell {bias ubc_n ubc_p} {
        harness::equal 3 [regexp -all -line "^x\\S+\\s.*\\s$cell\\s*\$" $body]
    }
}
harness::case "the deck holds no subcircuit, model or include of its own" {
    set found [regexp -all -inline -line -nocase {^\s*\.(subckt|model|include|lib)\M.*$} [deck_body]]
    harness::equal {} $found
}

# readings
harness::case "a bias of 0.8 uA alone reads 0.8" {
    harness::near 0.8 [figure [run_bench core_0u8 [stand_ins core_ua 0.8]] iq_ua] 1e-4
}
harness::case "17.5 units of 40 nA through the comparators over a core of 0.1 uA read 0.8" {
    harness::near 0.8 [figure [run_bench units_0u8 [stand_ins core_ua 0.1 unit_ua 0.04]] iq_ua] 1e-4
}
harness::case "the largest at VS = 0.25 vdd is read: 0.93 against 0.76 and 0.60" {
    set result [run_bench largest_25 [stand_ins core_ua 0.3 \
        draw_n_25 0.35 draw_n_50 0.21 draw_n_75 0.2 draw_p_25 0.28 draw_p_50 0.25 draw_p_75 0.1]]
    harness::near 0.93 [figure $result iq_ua] 1e-4
}
harness::case "the largest at VS = 0.5 vdd is read: 1.17 against 0.70 and 0.85" {
    set result [run_bench largest_50 [stand_ins core_ua 0.3 \
        draw_n_25 0.2 draw_n_50 0.5 draw_n_75 0.3 draw_p_25 0.2 draw_p_50 0.37 draw_p_75 0.25]]
    harness::near 1.17 [figure $result iq_ua] 1e-4
}
harness::case "the largest at VS = 0.75 vdd is read: 1.41 against 0.60 and 0.90" {
    set result [run_bench largest_75 [stand_ins core_ua 0.3 \
        draw_n_25 0.1 draw_n_50 0.3 draw_n_75 0.6 draw_p_25 0.2 draw_p_50 0.3 draw_p_75 0.51]]
    harness::near 1.41 [figure $result iq_ua] 1e-4
}
harness::case "2.01 uA, just past the 2 uA limit, reads back as itself" {
    set result [run_bench past_limit [stand_ins core_ua 1.2 unit_ua 0.03 draw_n_75 0.285]]
    harness::near 2.01 [figure $result iq_ua] 1e-4
}

# runs that must stop
harness::case "a missing cell or vdd stops the run" {
    harness::stopped [run_bench missing_bias [without bias]] {unknown subckt}
    harness::stopped [run_bench missing_vdd [stand_ins core_ua 0.8] [no_vdd [matching::header tt]]] {vdd}
}
harness::case "a copy that draws nothing from VDD, as with its pins open, stops the run" {
    harness::stopped [run_bench nothing_50 [stand_ins draw_n_25 0.5 draw_n_75 0.5]] \
        {copy at VS = 0.50 vdd draws under 1 nA from VDD}
}
harness::case "a copy that draws 0.9 nA stops the run, and 1.1 nA still reads" {
    harness::stopped [run_bench under_1n [stand_ins draw_n_25 0.5 draw_n_50 0.0009 draw_n_75 0.5]] \
        {copy at VS = 0.50 vdd draws under 1 nA from VDD}
    set result [run_bench over_1n [stand_ins draw_n_25 0.0011 draw_n_50 0.0011 draw_n_75 0.0011]]
    harness::near 0.0011 [figure $result iq_ua] 1e-6
}
harness::case "a copy that feeds current into VDD stops the run" {
    harness::stopped [run_bench feeding_25 [stand_ins draw_n_25 -0.2 draw_n_50 0.5 draw_n_75 0.5]] \
        {copy at VS = 0.25 vdd draws under 1 nA from VDD}
}
harness::case "a supply whose current cannot be read stops the run" {
    set body [deck_body]
    if {![regsub -line {^vsupply_75 } $body {vsupply_other } body]} {
        error "the deck holds no vsupply_75"
    }
    harness::stopped [run_bench unread_75 [stand_ins core_ua 0.8] "" $body] {no supply current at VS = 0.75 vdd}
}
harness::case "an operating point that fails stops the run" {
    harness::stopped [run_bench no_solution [with_line ubc_n "vclash VDD GND 1" core_ua 0.8]] \
        {the operating point did not run}
}

# signoff voids a run on any ngspice error and judges every value printed
# under a name
harness::case "the bench prints iq_ua, nothing else under a name and no error" {
    set result [run_bench printed [stand_ins core_ua 0.3 unit_ua 0.03 draw_n_50 0.2 draw_p_50 0.3]]
    harness::near 1.325 [figure $result iq_ua] 1e-4
    harness::equal iq_ua [named_lines [dict get $result log]]
    set errors [bench::errors [dict get $result log]]
    if {[llength $errors] > 0} {
        error [join $errors {; }]
    }
}

exit [harness::finish]
