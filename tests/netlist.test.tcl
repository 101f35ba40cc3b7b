source [file join [file dirname [info script]] harness.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts netlist.tcl]
set cases [file join $root tests cases netlist]
set output [file join $root build test netlist]
file delete -force $output
file mkdir $output
if {[info exists env(HOME)] && $env(HOME) ne ""} {
    file mkdir [file join $env(HOME) .xschem]
}

# a failed bench must leave no deck behind
proc refused_bench {name pattern} {
    global cases output
    harness::refused $pattern [list netlist::bench $output [file join $cases $name.sch]]
    if {[file exists [file join $output $name.spice]]} {
        error "a refused bench left $name.spice"
    }
}

# benches
harness::case "a good bench netlists into OUTPUT/NAME.spice" {
    set deck [netlist::bench $output [file join $cases good.sch]]
    harness::equal [file join $output good.spice] $deck
    set text [netlist::read_text $deck]
    harness::equal {} [netlist::problems $text]
    harness::equal {{vin in 0 1} {r1 in 0 1k m=1}} [regexp -all -inline -line {^[vr]\S* .*$} $text]
}
harness::case "a missing symbol fails and is named" {
    refused_bench missing_symbol {missing symbol: .*absent_device.*IS MISSING}
}
harness::case "a missing symbol whose net reaches nothing else fails and is named" {
    refused_bench missing_cell {missing symbol: .*absent_cell.*IS MISSING}
}
harness::case "a pin left unlabelled fails and names the net" {
    refused_bench unlabelled {unlabelled net net1 on: r1 in net1}
}
harness::case "a bench without a .control section fails" {
    refused_bench no_control {no_control.sch: no .control section}
}
harness::case "a schematic that does not exist fails" {
    refused_bench absent {no schematic \S*absent.sch}
}

# blocks, in a folder of their own so that no bench deck is taken for one
set blocks [file join $output blocks]
file mkdir $blocks
proc refused_block {name pattern {cells ""}} {
    global cases blocks
    set output $blocks
    harness::refused $pattern [list netlist::block $output [file join $cases $name.sch] $cells]
    if {[file exists [file join $output $name.spice]]} {
        error "a refused block left $name.spice"
    }
}
harness::case "a block netlists into its subcircuit followed by the cells it places" {
    set netlist [netlist::block $blocks [file join $cases block_good.sch] [file join $root build spice]]
    set text [netlist::read_text $netlist]
    harness::equal {{.subckt block_good D G S} {.subckt n5v_w042_l050_nf1 D G S B}} \
        [regexp -all -inline -line {^\.subckt .*$} $text]
    harness::equal {xm1 D G S S n5v_w042_l050_nf1} [lindex [regexp -all -inline -line {^xm1 .*$} $text] 0]
    harness::equal 0 [regexp -line {^\.end\s*$} $text]
}
harness::case "a block whose symbol has a pin that the schematic lacks fails" {
    refused_block block_ports {the schematic's pins D G S differ from the symbol's D G S E} \
        [file join $root build spice]
}
harness::case "a block with a device that is no placed cell fails" {
    refused_block block_device {a device that is no placed cell: r1 D S 1k} [file join $root build spice]
}
harness::case "a block whose placed cell has no netlist fails and names it" {
    refused_block block_good {no netlist \S*n5v_w042_l050_nf1.spice of the placed cell n5v_w042_l050_nf1} $cases
}
harness::case "a block without a symbol fails" {
    refused_block good {no symbol \S*good.sym} [file join $root build spice]
}
harness::case "the command netlists a block with -block" {
    set folder [file join $output block_command]
    file mkdir $folder
    file copy -force [file join $root build spice n5v_w042_l050_nf1.spice] $folder
    exec tclsh [file join $root scripts netlist.tcl] -block $folder [file join $cases block_good.sch]
    harness::equal 1 [regexp -line {^\.subckt block_good D G S$} \
        [netlist::read_text [file join $folder block_good.spice]]]
}

# the command line
harness::case "the command netlists a good bench and exits 0" {
    set folder [file join $output command]
    exec tclsh [file join $root scripts netlist.tcl] $folder [file join $cases good.sch]
    if {![file isfile [file join $folder good.spice]]} {
        error "no deck was written"
    }
}
harness::case "the command exits 1 on a bad bench and names it" {
    set folder [file join $output command]
    set status [catch {
        exec tclsh [file join $root scripts netlist.tcl] $folder \
            [file join $cases good.sch] [file join $cases no_control.sch]
    } message options]
    harness::equal 1 $status
    harness::equal {CHILDSTATUS 1} [lreplace [dict get $options -errorcode] 1 1]
    if {![regexp {scripts/netlist.tcl: \S*no_control.sch: no .control section} $message]} {
        error "the command said: $message"
    }
}

# problems of a netlisted text
set whole "** sch_path: bench.sch\nvin in 0 1\nr1 in 0 1k m=1\n.control\nop\n.endc\n.end\n"
harness::case "problems finds nothing in a whole deck" {
    harness::equal {} [netlist::problems $whole]
}
harness::case "problems names a line with IS MISSING" {
    set found [netlist::problems [string map {"r1 in 0 1k m=1" "*  r1 -  absent_device  IS MISSING !!!!"} $whole]]
    harness::equal {{missing symbol: r1 -  absent_device  IS MISSING !!!!}} $found
}
harness::case "problems names a netN net" {
    set found [netlist::problems [string map {"r1 in 0" "r1 in net3"} $whole]]
    harness::equal {{unlabelled net net3 on: r1 in net3 1k m=1}} $found
}
harness::case "problems passes a netN inside a comment line" {
    harness::equal {} [netlist::problems "* r1 joins in to net3\n$whole"]
}
harness::case "problems names a missing .end" {
    harness::equal {{no .end line}} [netlist::problems [string map {".end\n" ""} $whole]]
}

exit [harness::finish]
