set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
source [file join $root tests harness.tcl]
source [file join $root tests layout_cases.tcl]
source [file join $root scripts netlist.tcl]
start_output symbol

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# pin names of a symbol, from its B 5 boxes in file order
proc symbol_pins {path} {
    set pins {}
    foreach line [split [read_text $path] \n] {
        if {[string match "B 5 *" $line]} {
            if {![regexp {[\{\s]name=([^\s\}]+)} $line all name]} {
                error "a pin box of $path has no name: $line"
            }
            lappend pins $name
        }
    }
    return $pins
}

# ports of the .subckt line of a netlist, continuation lines joined
proc subckt_ports {path} {
    set text [string map {"\n+" " "} [read_text $path]]
    set heads [regexp -all -inline -line -nocase {^\.subckt [^\n]*$} $text]
    if {[llength $heads] != 1} {
        error "$path has [llength $heads] .subckt lines"
    }
    return [lrange [regexp -all -inline {\S+} [lindex $heads 0]] 2 end]
}

proc symbol_path {cell} {
    global output
    return [file join $output xschem $cell.sym]
}

proc netlist_path {cell} {
    global output
    return [file join $output spice $cell.spice]
}

# one cell of every generator
set cells {
    t_mos_n    {arotile::mos t_mos_n -w 2 -nf 2}
    t_mos_p    {arotile::mos t_mos_p -type pfet_g5v0d10v5 -w 2 -nf 2 -guard 1}
    t_mos_iso  {arotile::mos t_mos_iso -type nfet_03v3_nvt -w 2 -l 0.9 -nf 2 -guard 1 -isolated 1}
    t_ring_gr  {arotile::guard_ring t_ring_gr -type n -around t_mos_n}
    t_ring_box {arotile::guard_ring t_ring_box -type p -box {0 0 2 2}}
    t_sw_p     {arotile::switch_array t_sw_p -type pfet_g5v0d10v5 -w 2 -nf 2 -columns 2}
    t_sw_iso   {arotile::switch_array t_sw_iso -w 2 -nf 2 -columns 2 -isolated 1}
    t_mirror   {arotile::mirror t_mirror -ratio 1:2}
    t_pair     {arotile::cc_pair t_pair -nf 1}
    t_cap      {arotile::mimcap t_cap -w 4 -l 4}
    t_res      {arotile::xres t_res -w 0.35 -squares 20}
    t_hres     {arotile::hres t_hres -w 0.35 -squares 20}
}
foreach {cell command} $cells {
    harness::case "$cell: symbol pins are the .subckt ports in order" {
        eval $command
        set pins [symbol_pins [symbol_path $cell]]
        if {$pins eq ""} {
            error "the symbol has no pins"
        }
        harness::equal [subckt_ports [netlist_path $cell]] $pins
    }
}

# hand-written netlists
set hand [file join $output hand]
file mkdir $hand
proc hand_symbol {cell text} {
    global hand
    set netlist [file join $hand $cell.spice]
    file delete -force $netlist [file join $hand xschem $cell.sym]
    if {$text ne ""} {
        write_text $netlist $text
    }
    return [arotile::symbol::write $cell $netlist [file join $hand xschem]]
}
proc refused_symbol {cell pattern text} {
    global hand
    harness::refused $pattern [list hand_symbol $cell $text]
    if {[file exists [file join $hand xschem $cell.sym]]} {
        error "a refused netlist left a symbol for $cell"
    }
}

harness::case "symbol refuses a missing netlist" {
    refused_symbol h_missing {no netlist .*h_missing.spice for symbol h_missing} ""
}
harness::case "symbol refuses a netlist without a .subckt line" {
    refused_symbol h_none {holds 0 .subckt lines} "* h_none\nR1 A B 1k\n.ends\n"
}
harness::case "symbol refuses two .subckt lines" {
    refused_symbol h_two {holds 2 .subckt lines} ".subckt h_two A B\nR1 A B 1k\n.ends\n.subckt h_two A B\n.ends\n"
}
harness::case "symbol refuses a .subckt of another name" {
    refused_symbol h_other {defines 'h_else', not h_other} ".subckt h_else A B\nR1 A B 1k\n.ends\n"
}
harness::case "symbol refuses a .subckt with no ports" {
    refused_symbol h_bare {gives h_bare no ports} ".subckt h_bare\nR1 A B 1k\n.ends\n"
}
harness::case "symbol refuses a repeated port" {
    refused_symbol h_twice {names port A twice} ".subckt h_twice A B A\nR1 A B 1k\n.ends\n"
}
harness::case "symbol refuses a netlist without .ends" {
    refused_symbol h_open {has no single .ends} ".subckt h_open A B\nR1 A B 1k\n"
}
harness::case "symbol reads a .subckt continued on a + line" {
    set path [hand_symbol h_good "* h_good\n.subckt h_good A B\n+ C\nR1 A B 1k\nR2 B C 1k\n.ends h_good\n"]
    harness::equal {A B C} [symbol_pins $path]
}

# read-back failures inside a generator
harness::case "generator fails when its symbol folder is a plain file" {
    set folder [file join $root build test symbol blocked]
    file delete -force $folder
    file mkdir $folder
    write_text [file join $folder xschem] ""
    arotile::set_output $folder
    set status [catch {arotile::mos t_blocked -w 2} message]
    arotile::set_output $output
    harness::equal 1 $status
    if {![string match "*xschem*" $message]} {
        error "the error '$message' does not name the xschem folder"
    }
    if {[arotile::cell_record t_blocked] ne ""} {
        error "a failed cell was recorded"
    }
}
# the netlist goes to /dev/null, so that nothing of it can be read back
harness::case "generator fails when its netlist cannot be read back" {
    set folder [file join $root build test symbol null]
    file delete -force $folder
    file mkdir [file join $folder spice]
    file link -symbolic [file join $folder spice t_null.spice] /dev/null
    arotile::set_output $folder
    set status [catch {arotile::mos t_null -w 2} message]
    arotile::set_output $output
    harness::equal 1 $status
    if {![regexp {no netlist \S*/t_null.spice} $message]} {
        error "the error '$message' does not name the netlist"
    }
    if {[file exists [file join $folder xschem t_null.sym]]} {
        error "a symbol was written without a netlist"
    }
}

# a generated symbol in a schematic: lab_pin labels on every pin, placed by
# the pin pitch, so that xschem's instance line shows the nets in port order
harness::case "netlisted symbol calls the cell with the labelled nets in port order" {
    set cell t_pair
    set ports [subckt_ports [netlist_path $cell]]
    set left [expr {([llength $ports] + 1) / 2}]
    set text "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    append text "C {[file normalize [symbol_path $cell]]} 0 0 0 0 {name=xdut}\n"
    set nets {}
    set index 0
    foreach port $ports {
        set net n_[string tolower $port]
        lappend nets $net
        if {$index < $left} {
            append text "C {lab_pin.sym} -80 [expr {20 * $index}] 0 0 {name=p$index lab=$net}\n"
        } else {
            append text "C {lab_pin.sym} 80 [expr {20 * ($index - $left)}] 0 1 {name=p$index lab=$net}\n"
        }
        incr index
    }
    append text "C {code_shown.sym} 200 -100 0 0 {name=run only_toplevel=false value=\".control\nop\n.endc\"}\n"
    set schematic [file join $output placed.sch]
    write_text $schematic $text

    if {[info exists env(HOME)] && $env(HOME) ne ""} {
        file mkdir [file join $env(HOME) .xschem]
    }
    set deck [netlist::bench $output $schematic]
    set calls [regexp -all -inline -line {^xdut\s.*$} [read_text $deck]]
    harness::equal [list "xdut [join $nets { }] $cell"] $calls
}

exit [harness::finish]
