set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests harness.tcl]
source [file join $root studies bias_cost.tcl]

set cases [file join $root tests cases bias_cost]
set runs [file join $root build test bias_cost]
file delete -force $runs
file mkdir $runs

set log [runaway::read_text [file join $cases law_schematic.txt]]
set cell [runaway::read_text [file join $cases cell.spice]]

proc element_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^[XRC]} $line]} {
            lappend lines $line
        }
    }
    return $lines
}

proc line_of {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    error "no element $name"
}

# rusage

harness::case "rusage: a law stand-in log reads back" {
    set usage [bias_cost::parse_usage $log]
    harness::equal 3.35683 [dict get $usage analysis_seconds]
    harness::equal 174 [dict get $usage equations]
    harness::equal 210 [dict get $usage fill_in]
    harness::equal 10213 [dict get $usage timepoints]
    harness::equal 9571 [dict get $usage accepted]
    harness::equal 642 [dict get $usage rejected]
    harness::equal 34453 [dict get $usage iterations]
    harness::equal 2.54194 [dict get $usage load_seconds]
    harness::near 0.42 [bias_cost::per_ms [dict get $usage analysis_seconds]] 0.001
}
harness::case "rusage: a log without the analysis time fails" {
    regsub -line {^Total analysis time.*$} $log {} cut
    harness::refused {no 'Total analysis time \(seconds\)'} {bias_cost::parse_usage $cut}
    regsub -line {^Circuit Equations.*$} $log {} cut
    harness::refused {no 'Circuit Equations'} {bias_cost::parse_usage $cut}
    harness::refused {no 'Total analysis time} {bias_cost::parse_usage "vce_pct = 96.1\n"}
}
harness::case "rusage: a garbled count or time fails" {
    regsub -line {^Circuit Equations = 174$} $log {Circuit Equations = 17x4} garbled
    harness::refused {'Circuit Equations' reads '17x4'} {bias_cost::parse_usage $garbled}
    regsub -line {^(Total analysis time \(seconds\)) = .*$} $log {\1 = nan} garbled
    harness::refused {reads 'nan'} {bias_cost::parse_usage $garbled}
    regsub -line {^(Total analysis time \(seconds\)) = .*$} $log {\1 = 0} garbled
    harness::refused {not positive} {bias_cost::parse_usage $garbled}
}
harness::case "rusage: a figure printed twice fails" {
    harness::refused {'Circuit Equations' is printed twice} {bias_cost::parse_usage "$log\nCircuit Equations = 175\n"}
}

# repeats

proc repeat_of {seconds args} {
    return [dict merge [dict create analysis_seconds $seconds equations 174 fill_in 210 \
        timepoints 10213 accepted 9571 rejected 642 iterations 34453 \
        vce_pct 96.178 pce_pct 96.942 reverse_pct 0.0002 vout_change_pct 0.01] $args]
}

harness::case "repeats: the least time is kept in either order" {
    set kept [bias_cost::least [list [repeat_of 3.4] [repeat_of 3.1]]]
    harness::equal 3.1 [dict get $kept analysis_seconds]
    harness::equal {3.4 3.1} [dict get $kept times]
    set kept [bias_cost::least [list [repeat_of 3.1] [repeat_of 3.4]]]
    harness::equal 3.1 [dict get $kept analysis_seconds]
    harness::equal {3.1 3.4} [dict get $kept times]
    harness::equal 3.1 [dict get [bias_cost::least [list [repeat_of 3.1]]] analysis_seconds]
}
harness::case "repeats: a count or figure that differs between repeats fails" {
    harness::refused {repeat 2 gives accepted 9572, the first 9571} \
        {bias_cost::least [list [repeat_of 3.4] [repeat_of 3.1 accepted 9572]]}
    harness::refused {repeat 3 gives iterations 34452} \
        {bias_cost::least [list [repeat_of 3.4] [repeat_of 3.5] [repeat_of 3.1 iterations 34452]]}
    harness::refused {repeat 2 gives vce_pct 96.179} \
        {bias_cost::least [list [repeat_of 3.1] [repeat_of 3.4 vce_pct 96.179]]}
    harness::refused {no repeat has a result} {bias_cost::least {}}
}

# arithmetic

harness::case "ratio: unequal values in both orders" {
    harness::near 9.375 [bias_cost::ratio 31.5 3.36] 1e-9
    harness::near 0.10667 [bias_cost::ratio 3.36 31.5] 1e-5
    harness::equal 1.0 [bias_cost::ratio 2 2]
}
harness::case "ratio: zero, negative or missing values fail" {
    harness::refused {two positive numbers} {bias_cost::ratio 0 3}
    harness::refused {two positive numbers} {bias_cost::ratio 3 0}
    harness::refused {two positive numbers} {bias_cost::ratio -1 3}
    harness::refused {two positive numbers} {bias_cost::ratio "" 3}
    harness::refused {two positive numbers} {bias_cost::ratio 3 nan}
}

# extracted netlists

proc fixture_folders {} {
    global runs
    set folder [file join $runs extracted]
    set mags [file join $runs mag]
    file delete -force $folder $mags
    file mkdir $folder $mags
    runaway::write_text [file join $mags top.mag] "magic\nuse leaf  x1\n"
    runaway::write_text [file join $mags leaf.mag] "magic\n"
    file mtime [file join $mags top.mag] 1000
    file mtime [file join $mags leaf.mag] 1000
    runaway::write_text [file join $folder top.spice] "* top\n.subckt top A B\nR1 A B 1\n.ends\n"
    file mtime [file join $folder top.spice] 2000
    return [list $folder $mags]
}

harness::case "extracted: a netlist newer than its layouts is taken" {
    lassign [fixture_folders] folder mags
    harness::equal [list top [file join $folder top.spice]] [bias_cost::extracted $folder $mags top]
}
harness::case "extracted: a missing netlist fails" {
    lassign [fixture_folders] folder mags
    file delete [file join $folder top.spice]
    harness::refused {missing extracted netlist .*top\.spice} {bias_cost::extracted $folder $mags top}
}
harness::case "extracted: a netlist older than a layout it uses fails" {
    lassign [fixture_folders] folder mags
    file mtime [file join $mags leaf.mag] 3000
    harness::refused {older than the layout .*leaf\.mag} {bias_cost::extracted $folder $mags top}
}
harness::case "extracted: a missing layout or a netlist of another cell fails" {
    lassign [fixture_folders] folder mags
    runaway::write_text [file join $folder top.spice] "* top\n.subckt other A B\n.ends\n"
    harness::refused {holds no subcircuit top} {bias_cost::extracted $folder $mags top}
    lassign [fixture_folders] folder mags
    file delete [file join $mags leaf.mag]
    harness::refused {no layout .*leaf\.mag} {bias_cost::extracted $folder $mags top}
}

# edits

harness::case "edits: fingers on the same nets merge, drain and source either way" {
    set text [bias_cost::edit $cell fingers]
    harness::equal "X0 A G n1 GND sky130_fd_pr__nfet_g5v0d10v5 ad=1.12 pd=9.12 as=2.24 ps=17.12 w=4 l=0.5" \
        [line_of $text X0]
    harness::refused {no element X1} {line_of $text X1}
    harness::equal "X2 A G n1 GND sky130_fd_pr__nfet_g5v0d10v5 ad=0.56 pd=4.56 as=1.12 ps=8.56 w=2 l=1" \
        [line_of $text X2]
    harness::equal "X3 GND GND GND GND sky130_fd_pr__nfet_g5v0d10v5 ad=0.56 pd=4.56 as=1200 ps=8.56 w=2 l=0.5" \
        [line_of $text X3]
}
harness::case "edits: a poly line becomes one segment, and its joints' capacitors go" {
    set text [bias_cost::edit $cell segments]
    harness::equal "X4 B n1 GND sky130_fd_pr__res_high_po_0p35 l=134.11" [line_of $text X4]
    foreach name {X5 X6 Cw0 Cw1} {
        harness::refused "no element $name" {line_of $text $name}
    }
    # a joint of two models, or one that a port or third element uses, stays
    line_of $text X7
    line_of $text X8
}
harness::case "edits: wires short to the port, and a capacitor across one net goes" {
    set text [bias_cost::edit $cell wires]
    harness::equal 0 [llength [lsearch -all -regexp [element_lines $text] {^R}]]
    harness::refused {no element Cw2} {line_of $text Cw2}
    harness::equal "Cw3 GND A 4e-16" [line_of $text Cw3]
    harness::equal "X9 n2 G sky130_fd_pr__cap_mim_m3_1 l=10 w=10" [line_of $text X9]
    harness::refused {wires join the ports} {
        bias_cost::edit ".subckt two A B\nR1 A B 1\n.ends\n" wires
    }
}
harness::case "edits: capacitors go, the MiM device stays" {
    set text [bias_cost::edit $cell capacitors]
    harness::equal 0 [llength [lsearch -all -regexp [element_lines $text] {^C}]]
    line_of $text X9
}
harness::case "edits: 5 V devices lose their drain and source resistance" {
    set text [bias_cost::edit $cell drain_source]
    harness::equal "X0 A G n1 GND sky130_fd_pr__nfet_g5v0d10v5 ad=0.56 pd=4.56 as=1.12 ps=8.56 w=2 l=0.5 nrd=0 nrs=0" \
        [line_of $text X0]
    harness::equal "X4 B j1 GND sky130_fd_pr__res_high_po_0p35 l=44.705" [line_of $text X4]
}
harness::case "edits: an unknown edit, a garbled line or two subcircuits fail" {
    harness::refused {unknown edit} {bias_cost::edit $cell nosuch}
    harness::refused {garbled parameter} {bias_cost::edit ".subckt a A\nX1 A B m w=1 =2\n.ends\n" {}}
    harness::refused {more than one subcircuit} {
        bias_cost::edit ".subckt a A\n.ends\n.subckt b B\n.ends\n" {}
    }
    harness::refused {unexpected element} {bias_cost::edit ".subckt a A\nL1 A 0 1n\n.ends\n" {}}
}

# counts

harness::case "counts: devices, dummies, segments, wires, capacitors and nets" {
    harness::equal {fets 4 dummies 1 segments 5 xhigh 1 mim 1 other 0 wires 3 capacitors 4 nets 13} \
        [bias_cost::count $cell cell]
}
harness::case "counts: a schematic is counted through its subcircuits" {
    set text ".subckt top A B\nx1 A B leaf\nx2 B A leaf\n.ends\n"
    append text ".subckt leaf D S\nXM1 D D S S sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1\n.ends\n"
    harness::equal {fets 2 dummies 0 segments 0 xhigh 0 mim 0 other 0 wires 0 capacitors 0 nets -} \
        [bias_cost::count $text top]
    harness::refused {no subcircuit nosuch} {bias_cost::count $text nosuch}
}

# the bench

harness::case "bench: rusage takes the raw file's place, the law stand-in the bias's" {
    set drawn [bias_cost::body drawn]
    set law [bias_cost::body law]
    harness::equal 0 [regexp -line {^write } $drawn]
    harness::equal 1 [regexp -all -line {^rusage all$} $drawn]
    harness::equal 1 [regexp -all -line {^xbias\s.*\sbias$} $drawn]
    harness::equal 1 [regexp -all -line {^xbias\s.*\slaw_bias$} $law]
    harness::refused {unknown bias} {bias_cost::body nosuch}
    harness::refused {raw file} {bias_cost::body drawn "xbias a b bias\n.control\ntran 1n 1u\n.endc\n"}
    harness::refused {instantiate the bias} {bias_cost::body law "xbias a b other\nwrite runaway.raw\n"}
}
harness::case "options: unknown sets and steps and more than two workers stop the study" {
    harness::refused {unknown set} {bias_cost::main {-set nosuch}}
    harness::refused {unknown step} {bias_cost::main {-step 3u}}
    harness::refused {workers must be} {bias_cost::main {-workers 3}}
    harness::refused {has no value} {bias_cost::main {-workers}}
    harness::refused {repeats must be} {bias_cost::main {-repeat 0}}
    harness::refused {repeats must be} {bias_cost::main {-repeat 6}}
    harness::refused {repeats must be} {bias_cost::main {-repeat two}}
}

exit [harness::finish]
