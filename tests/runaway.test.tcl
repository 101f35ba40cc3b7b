set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests harness.tcl]
source [file join $root studies runaway.tcl]
source [file join $root scripts netlist.tcl]

set cases [file join $root tests cases runaway]
set runs [file join $root build test runaway]
file delete -force $runs
file mkdir $runs
if {[info exists env(HOME)] && $env(HOME) ne ""} {
    file mkdir [file join $env(HOME) .xschem]
}

# A binary raw file as ngspice writes it. Each node is a list of values at
# the times given; the source swings to -1 V as the sine does.
proc write_raw {name times nodes {header ""}} {
    global runs
    set path [file join $runs $name.raw]
    set names [concat time [dict keys $nodes]]
    if {$header eq ""} {
        set header "Title: runaway test\nDate: today\nPlotname: Transient Analysis\nFlags: real\n"
        append header "No. Variables: [llength $names]\nNo. Points: [llength $times]\n"
        append header "Command: test\nVariables:\n"
        foreach variable $names index [lsearch -all $names *] {
            set type [expr {$index == 0 ? "time" : "voltage"}]
            append header "\t$index\t$variable\t$type\n"
        }
        append header "Binary:\n"
    }
    set channel [open $path wb]
    puts -nonewline $channel $header
    foreach time $times point [lsearch -all $times *] {
        set values [list $time]
        foreach values_of_node [dict values $nodes] {
            lappend values [lindex $values_of_node $point]
        }
        puts -nonewline $channel [binary format q* $values]
    }
    close $channel
    return $path
}

# a quiet doubler over 8 ms, with nodes added or replaced
set times {0 2e-3 4e-3 6e-3 8e-3}
proc doubler {args} {
    set nodes [dict create \
        v(vout) {1.96 1.96 1.96 1.96 1.96} \
        v(vdd) {1.96 1.96 1.96 1.96 1.96} \
        v(vs) {1.0 0.0 1.0 1.96 1.0} \
        v(source) {0 -1.0 0 1.0 0} \
        v(xcomp1.f) {1.0 1.0 1.0 1.0 1.0}]
    foreach {name values} $args {
        dict set nodes $name $values
    }
    return $nodes
}

proc judged {name nodes {vp 1.0}} {
    global times
    return [runaway::judge [runaway::scan_raw [write_raw $name $times $nodes]] $vp 8e-3]
}

proc ran_away {verdict} {
    if {[llength [dict get $verdict reasons]] == 0} {
        error "no runaway found, worst [dict get $verdict worst] at [dict get $verdict excursion] V"
    }
}

proc calm {verdict} {
    if {[llength [dict get $verdict reasons]] > 0} {
        error "runaway found: [dict get $verdict reasons]"
    }
}

harness::case "a node 0.6 V below GND runs away and one 0.4 V below does not" {
    set verdict [judged low_0v6 [doubler v(xcomp1.f) {1 1 -0.6 1 1}]]
    ran_away $verdict
    harness::equal v(xcomp1.f) [dict get $verdict worst]
    harness::equal low [dict get $verdict side]
    harness::near 0.1 [dict get $verdict excursion] 1e-9
    set verdict [judged low_0v4 [doubler v(xcomp1.f) {1 1 -0.4 1 1}]]
    calm $verdict
    harness::near -0.1 [dict get $verdict excursion] 1e-9
}

# the highest of VOUT, VDD and VS is 1.96 V
harness::case "a node 0.6 V over the highest rail runs away and one 0.4 V over does not" {
    set verdict [judged high_0v6 [doubler v(xcomp1.f) {1 1 2.56 1 1}]]
    ran_away $verdict
    harness::equal high [dict get $verdict side]
    harness::near 0.1 [dict get $verdict excursion] 1e-9
    calm [judged high_0v4 [doubler v(xcomp1.f) {1 1 2.36 1 1}]]
}

harness::case "the rail is the highest of VOUT, VDD and VS over the run" {
    calm [judged vs_top [doubler v(vs) {1.0 0.0 1.0 2.3 1.0} v(xcomp1.f) {1 1 2.7 1 1}]]
    ran_away [judged vs_top_past [doubler v(vs) {1.0 0.0 1.0 2.3 1.0} v(xcomp1.f) {1 1 2.9 1 1}]]
}

harness::case "the sine source's own terminal is not judged" {
    calm [judged source [doubler v(source) {0 -5.0 0 5.0 0}]]
}

harness::case "VOUT 11 mV over 2 Vp runs away and 9 mV over does not" {
    set verdict [judged vout_11m [doubler v(vout) {1.96 1.98 2.011 1.99 1.98}]]
    ran_away $verdict
    harness::near 2.01 [dict get $verdict vout_limit] 1e-9
    calm [judged vout_9m [doubler v(vout) {1.96 1.98 2.009 1.99 1.98}]]
}

harness::case "VOUT starting over 2 Vp is bounded by its start" {
    set verdict [judged start_11m [doubler v(vout) {2.05 2.05 2.061 2.05 2.05}]]
    ran_away $verdict
    harness::near 2.06 [dict get $verdict vout_limit] 1e-9
    calm [judged start_9m [doubler v(vout) {2.05 2.05 2.059 2.05 2.05}]]
    # at t = 0 VOUT is its own start
    calm [judged start_high [doubler v(vout) {2.3 2.0 2.0 2.0 2.0}]]
}

harness::case "the worst node is picked in either order" {
    foreach order {{v(a) v(b)} {v(b) v(a)}} {
        set past [dict create v(a) {1 1 -0.8 1 1} v(b) {1 1 2.66 1 1}]
        set nodes [doubler]
        foreach name $order {
            dict set nodes $name [dict get $past $name]
        }
        set verdict [judged past_[join $order _] $nodes]
        harness::equal v(a) [dict get $verdict worst]
        harness::near 0.3 [dict get $verdict excursion] 1e-9

        set inside [dict create v(a) {1 1 -0.4 1 1} v(b) {1 1 2.16 1 1}]
        set nodes [doubler]
        foreach name $order {
            dict set nodes $name [dict get $inside $name]
        }
        set verdict [judged inside_[join $order _] $nodes]
        harness::equal v(a) [dict get $verdict worst]
        harness::near -0.1 [dict get $verdict excursion] 1e-9
    }
}

harness::case "a node or VOUT that is not a number runs away" {
    set verdict [judged nan [doubler v(xcomp1.f) {1 1 NaN 1 1}]]
    ran_away $verdict
    harness::equal v(xcomp1.f) [dict get $verdict worst]
    set verdict [judged nan_start [doubler v(vout) {NaN 1.96 1.96 1.96 1.96}]]
    harness::refused {VOUT is not a number} {error [dict get $verdict reasons]}
    set verdict [judged nan_vout [doubler v(vout) {1.96 1.96 NaN 1.96 1.96}]]
    harness::refused {VOUT is not a number} {error [dict get $verdict reasons]}
    harness::equal v(vout) [dict get $verdict worst]
    set line [runaway::line {set drawn corner tt sample 1} [dict merge $verdict \
        {sim_seconds 1 judge_seconds 1 raw_bytes 1}]]
    if {![regexp -nocase {worst node v\(vout\) not a number \+Inf V} $line]} {
        error "the line reads '$line'"
    }
}

harness::case "a raw file that ends before 8 ms runs away" {
    set path [write_raw early {0 2e-3 4e-3} [dict create v(vout) {1.96 1.96 1.96} \
        v(vdd) {1.96 1.96 1.96} v(vs) {1 0 1} v(source) {0 -1 0}]]
    set verdict [runaway::judge [runaway::scan_raw $path] 1.0 8e-3]
    ran_away $verdict
    harness::refused {stopped at 4 ms} {error [dict get $verdict reasons]}
}

harness::case "a truncated, garbled or missing raw file fails" {
    set path [write_raw whole $times [doubler]]
    set channel [open $path rb]
    set bytes [read $channel]
    close $channel
    set cut [file join $runs cut.raw]
    set channel [open $cut wb]
    puts -nonewline $channel [string range $bytes 0 end-5]
    close $channel
    harness::refused {truncated at point 4} {runaway::scan_raw $cut}

    set channel [open [file join $runs longer.raw] wb]
    puts -nonewline $channel "${bytes}x"
    close $channel
    harness::refused {more than its 5 points} {runaway::scan_raw [file join $runs longer.raw]}

    set header "Title: t\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 1\n"
    harness::refused {garbled variable line} {
        runaway::scan_raw [write_raw garbled_variable {0} {v(vout) {1}} \
            "${header}Variables:\n\t0\ttime\ttime\n\tv(vout)\n\nBinary:\n"]
    }
    harness::refused {announces 2 variables and lists 3} {
        runaway::scan_raw [write_raw wrong_count {0} {v(vout) {1} v(vs) {1}} \
            "${header}Variables:\n\t0\ttime\ttime\n\t1\tv(vout)\tvoltage\n\t2\tv(vs)\tvoltage\nBinary:\n"]
    }
    harness::refused {garbled header line} {
        runaway::scan_raw [write_raw garbled_header {0} {v(vout) {1}} "Title: t\nnonsense\n"]
    }
    harness::refused {no 'No. Points' line} {
        runaway::scan_raw [write_raw no_points {0} {v(vout) {1}} \
            "Plotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(vout)\tvoltage\nBinary:\n"]
    }
    harness::refused {not a transient} {
        runaway::scan_raw [write_raw operating_point {0} {v(vout) {1}} \
            [string map {{Transient Analysis} {Operating Point}} "${header}Variables:\n\t0\ttime\ttime\n\t1\tv(vout)\tvoltage\nBinary:\n"]]
    }
    harness::refused {time .* after} {
        runaway::scan_raw [write_raw backwards {0 2e-3 1e-3} {v(vout) {1 1 1}}]
    }
    harness::refused {ends inside its header} {
        runaway::scan_raw [write_raw headless {} {} "Title: t\nPlotname: Transient Analysis\n"]
    }
    harness::refused {no raw file} {runaway::scan_raw [file join $runs absent.raw]}
}

# decks of our own through ngspice, judged as the study judges a run
proc tiny {name lines {finish ""}} {
    global runs
    set body "vsource source 0 sin(0 1.0 1k)\nvvout vout 0 1.96\nvvdd vdd 0 1.96\nvvs vs 0 1.0\n$lines\n"
    append body ".control\nset num_threads=1\nset filetype=binary\ntran 20u 8m\nwrite runaway.raw\n"
    if {$finish eq ""} {
        set finish "echo \"vce_pct = 98\"\necho \"pce_pct = 97\"\necho \"reverse_pct = 0.01\"\necho \"vout_change_pct = 0.001\"\n"
    }
    append body "$finish.endc\n.end\n"
    set folder [file join $runs $name]
    set result [matching::simulate $folder "runaway test $name" "" "" $body $runaway::figures]
    return [runaway::verdict $result [file join $folder runaway.raw] 1.0 8e-3]
}

harness::case "an ngspice raw file is read and judged" {
    set verdict [tiny quiet "vf f 0 pwl(0 1 8m 1.2)"]
    calm $verdict
    harness::near 98 [dict get $verdict figures vce_pct] 1e-9
    set verdict [tiny past "vf f 0 pwl(0 1 4m -0.6 8m 1)"]
    ran_away $verdict
    harness::equal v(f) [dict get $verdict worst]
    harness::near 0.1 [dict get $verdict excursion] 1e-6
    harness::equal {} [dict get $verdict figures]
}

harness::case "an ngspice error after the transient runs away" {
    set verdict [tiny error "vf f 0 1" "echo \"error: runaway test: stopped\"\nquit 1\n"]
    ran_away $verdict
    harness::refused {ngspice: error: runaway test: stopped} {error [dict get $verdict reasons]}
}

harness::case "an ngspice run with no raw file, or none judged, fails" {
    harness::refused {wrote no raw file.*unknown subckt} {
        tiny no_cell "xf f 0 missing_cell"
    }
    harness::refused {ngspice wrote no raw file} {
        global runs
        set folder [file join $runs no_write]
        set result [matching::simulate $folder "runaway test no_write" "" "" \
            "vvout vout 0 1\n.control\necho \"vce_pct = 98\"\n.endc\n.end\n" $runaway::figures]
        runaway::verdict $result [file join $folder runaway.raw] 1.0 8e-3
    }
}

harness::case "a run with no figures and no runaway reason fails" {
    harness::refused {no runaway reason and no figures: no pce_pct} {
        tiny no_figures "vf f 0 1" "echo \"vce_pct = 98\"\n"
    }
}

harness::case "a missing or conflicting netlist fails, a repeated subcircuit is kept once" {
    harness::refused {missing netlist .*absent.spice} {
        runaway::merge [list [file join $cases ubc_n.spice] [file join $cases absent.spice]]
    }
    set text [runaway::merge [list [file join $cases ubc_n.spice] [file join $cases ubc_p.spice]]]
    harness::equal 1 [regexp -all -line {^\.subckt n5v_w1_l1_nf1 } $text]
    set changed [file join $runs ubc_p_changed.spice]
    runaway::write_text $changed [string map {{w=1 l=1} {w=2 l=1}} [runaway::read_text [file join $cases ubc_p.spice]]]
    harness::refused {n5v_w1_l1_nf1 is defined differently} {
        runaway::merge [list [file join $cases ubc_n.spice] $changed]
    }
}

harness::case "the control's copies name their commit and no machine path" {
    foreach block {ubc_n ubc_p bias} {
        set text [runaway::read_text [file join $cases $block.spice]]
        if {![regexp "^\\* $block: written by scripts/netlist.tcl -block at \[0-9a-f\]{7}\n" $text]} {
            error "$block.spice does not begin with its origin"
        }
        if {[regexp {sch_path|/work/|/root/} $text]} {
            error "$block.spice holds a machine path"
        }
    }
}

harness::case "the inverted bias trades COMP1's sources and rescales COMP2's by 3 : 4" {
    set drawn [runaway::merge [list [file join $cases bias.spice]]]
    set text [runaway::invert_bias $drawn]
    foreach pattern {
        {^xcn1 IBN2 PGC XN1 VDD p5v_w5_l050_nf3_ring$}
        {^xcn2 IBN1 PGC XN2 VDD p5v_w5_l050_nf4_ring$}
        {^xibp2 XP2 PG VDD VDD p5v_w20_l3_nf27_ring_inverted$}
        {^xmirror NG IBP1 GND GND mr_n5v_w2_l4_nf2_r4to9_cc_inverted$}
        {^XOUT OUT IN S B sky130_fd_pr__nfet_g5v0d10v5 w=48 l=4$}
        {^XM27 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3$}
    } {
        if {![regexp -line $pattern $text]} {
            error "no line /$pattern/"
        }
    }
    if {[regexp -line {^XM28 } [runaway::subcircuit $text p5v_w20_l3_nf27_ring_inverted]]} {
        error "the IBP2 source keeps a 28th finger"
    }
    harness::refused {no bias subcircuit} {runaway::invert_bias ".subckt other A\n.ends\n"}
    harness::refused {2 devices with IBN1} {
        runaway::invert_bias [string map {{xcn2 IBN2} {xcn2 IBN1}} $drawn]
    }
}

harness::case "the bench netlists and its sine has the amplitude of 1 V" {
    set deck [netlist::bench [file join $runs benches] [file join $root xschem tb_runaway.sch]]
    set body [join [lrange [split [runaway::read_text $deck] \n] 1 end] \n]
    harness::near 1.0 [runaway::amplitude $body] 1e-12
    foreach pattern {{^vms1 ms1_source pgnd 0$} {^vms2 ms2_source vout 0$} {^vvdd vout vdd 0$} \
        {^tran \S+ 8m 0 \$max_step$} {^write runaway.raw$}} {
        if {![regexp -line $pattern $body]} {
            error "no line /$pattern/"
        }
    }

    # the integration options come with the header from signoff/options.spice
    if {[regexp -line -nocase {^\.options?\s} $body]} {
        error "the bench sets options of its own"
    }
    if {![regexp {signoff/options\.spice} [runaway::header tt 0 1u]]} {
        error "the run's header does not load signoff/options.spice"
    }
    harness::refused {no sine source} {runaway::amplitude "vsource source 0 1.0\n"}
}

harness::case "runs go through the workers, each to its verdict" {
    global runs
    set planned {}
    foreach {name lines finish} {
        calm "vf f 0 1" ""
        past "vf f 0 pwl(0 1 4m -0.6 8m 1)" ""
        silent "vf f 0 1" "echo \"vce_pct = 98\"\n"
    } {
        set body "vsource source 0 sin(0 1.0 1k)\nvvout vout 0 1.96\nvvdd vdd 0 1.96\nvvs vs 0 1.0\n$lines\n"
        append body ".control\nset filetype=binary\ntran 20u 8m\nwrite runaway.raw\n"
        if {$finish eq ""} {
            set finish "echo \"vce_pct = 98\"\necho \"pce_pct = 97\"\necho \"reverse_pct = 0.01\"\necho \"vout_change_pct = 0.001\"\n"
        }
        append body "$finish.endc\n.end\n"
        lappend planned [dict create set $name corner tt sample 0 step 1u header "" cells "" body $body \
            identity [runaway::identity "" "" $body] folder [file join $runs workers $name]]
    }
    runaway::run_all $planned 2
    set verdicts {}
    foreach run $planned {
        dict set verdicts [dict get $run set] [runaway::read_text [file join [dict get $run folder] verdict.tcl]]
        set kept [file exists [file join [dict get $run folder] sim runaway.raw]]
        if {$kept != ([dict get $run set] eq "silent")} {
            error "the raw file of [dict get $run set] is [expr {$kept ? {left behind} : {deleted}}]"
        }
    }
    calm [dict get $verdicts calm]
    ran_away [dict get $verdicts past]
    harness::equal [runaway::identity "" "" [dict get [lindex $planned 0] body]] [dict get $verdicts calm identity]
    if {![regexp {no runaway reason and no figures} [dict get $verdicts silent error]]} {
        error "the silent run reads [dict get $verdicts silent]"
    }
}

harness::case "a record line prints figures only where the run did not run away" {
    set run {set drawn corner tt sample 0}
    set common {worst v(f) side high excursion -0.2 sim_seconds 50 judge_seconds 3 raw_bytes 5e7}
    set figures {vce_pct 96.2 pce_pct 96.5 reverse_pct 0.0002 vout_change_pct -0.02}
    set calm_line [runaway::line $run [dict merge $common [list reasons {} figures $figures]]]
    if {![regexp {^drawn +tt +nominal no .*vce 96.200 %, pce 96.500 %} $calm_line]} {
        error "calm line reads '$calm_line'"
    }
    set runaway_line [runaway::line $run [dict merge $common [list reasons {{VOUT reached 2.5 V}} figures {}]]]
    if {![regexp {^drawn +tt +nominal yes +VOUT reached 2.5 V; worst node v\(f\)} $runaway_line] \
        || [regexp {vce} $runaway_line]} {
        error "runaway line reads '$runaway_line'"
    }
    if {![regexp {ERROR no raw} [runaway::line $run {error {no raw}}]]} {
        error "an error is not printed as one"
    }
}

harness::case "a garbled sample list or an unknown set or corner stops the study" {
    harness::equal {0 1 2 3 7} [runaway::samples 0-3,7]
    harness::refused {garbled sample list} {runaway::samples 1-x}
    harness::refused {unknown set} {runaway::main {-set nosuch}}
    harness::refused {unknown corner} {runaway::main {-corner nosuch}}
    harness::refused {workers must be} {runaway::main {-set control -corner tt -workers 0}}
}

exit [harness::finish]
