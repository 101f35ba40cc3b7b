# Netlists xschem testbenches into the decks that signoff runs, and block
# schematics into the netlists that LVS compares.
#   tclsh scripts/netlist.tcl OUTPUT SCHEMATIC ...
#   tclsh scripts/netlist.tcl -block OUTPUT SCHEMATIC ...
# Each SCHEMATIC becomes OUTPUT/NAME.spice. Exits 1 on the first one that
# xschem cannot netlist whole.

namespace eval netlist {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable rcfile [file join $root xschem xschemrc]
}

proc netlist::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# problems of a netlisted deck, empty when it is whole; a block has no
# .control section
proc netlist::problems {text {kind bench}} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {IS MISSING} $line]} {
            lappend found "missing symbol: [string trim $line {* }]"
            continue
        }
        if {[regexp {^\s*[*.]} $line] || [string trim $line] eq ""} {
            continue
        }
        # xschem names a net that no label or wire reaches netN
        foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
            if {[regexp {^net[0-9]+$} $word]} {
                lappend found "unlabelled net $word on: $line"
            }
        }
    }
    if {$kind ne "bench"} {
        return $found
    }
    if {![regexp -line {^\.control\s*$} $text] || ![regexp -line {^\.endc\s*$} $text]} {
        lappend found "no .control section"
    }
    if {![regexp -line {^\.end\s*$} $text]} {
        lappend found "no .end line"
    }
    return $found
}

proc netlist::run_xschem {output schematic name options} {
    variable rcfile
    if {[auto_execok xschem] eq ""} {
        error "xschem is not on PATH"
    }
    if {![file isfile $schematic]} {
        error "no schematic $schematic"
    }
    set deck [file join $output $name.spice]
    file mkdir $output
    file delete -force $deck

    # several xschem runs started in the same second can exit 1 with no
    # netlist unless each keeps its undo history in memory
    set command [list xschem -n -s -q -x -r --rcfile $rcfile --tcl "set undo_type memory; $options" \
        -o [file normalize $output] -N $name.spice [file normalize $schematic]]
    if {[catch {exec {*}$command 2>@1} log]} {
        # a missing symbol leaves its nets undriven, which xschem exits on,
        # so the deck it still writes is read for the cause
        set found [lrange [split $log \n] end-3 end]
        if {[file isfile $deck]} {
            set found [concat [problems [read_text $deck]] $found]
            file delete $deck
        }
        error "xschem failed on $schematic: [join $found {; }]"
    }
    if {![file isfile $deck]} {
        error "xschem wrote no $deck"
    }
    return $deck
}

proc netlist::bench {output schematic} {
    set name [file rootname [file tail $schematic]]
    set deck [run_xschem $output $schematic $name {}]
    set found [problems [read_text $deck]]
    if {[llength $found] > 0} {
        file delete $deck
        error "$schematic: [join $found {; }]"
    }
    return $deck
}

# pins of an xschem symbol, in order
proc netlist::symbol_pins {path} {
    if {![file isfile $path]} {
        error "no symbol $path"
    }
    set pins {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^B 5 .*\{name=(\S+)} $line -> pin]} {
            lappend pins $pin
        }
    }
    if {[llength $pins] == 0} {
        error "symbol $path has no pins"
    }
    return $pins
}

# a block's subcircuit, followed by the subcircuits of the cells it places,
# read from the folder of the cells' netlists, so that LVS reads one file
proc netlist::block {output schematic {cells ""}} {
    set name [file rootname [file tail $schematic]]
    if {$cells eq ""} {
        set cells $output
    }
    set pins [symbol_pins [file rootname $schematic].sym]
    set deck [run_xschem $output $schematic $name {set lvs_netlist 1}]
    set text [read_text $deck]
    file delete $deck

    set found [problems $text block]
    set heads [regexp -all -inline -line {^\.subckt\s.*$} $text]
    if {[llength $heads] != 1} {
        lappend found "[llength $heads] .subckt lines"
    } elseif {[lrange [lindex $heads 0] 1 end] ne [list $name {*}$pins]} {
        lappend found "ports [lrange [lindex $heads 0] 2 end] differ from the symbol's $pins"
    }

    # xschem writes the symbol's pins on the .subckt line even where the
    # schematic has no such pin, so the schematic's own list is compared
    set drawn {}
    foreach line [regexp -all -inline -line {^\*\.PININFO\s.*$} $text] {
        foreach pin [lrange $line 1 end] {
            lappend drawn [lindex [split $pin :] 0]
        }
    }
    if {[lsort $drawn] ne [lsort $pins]} {
        lappend found "the schematic's pins $drawn differ from the symbol's $pins"
    }
    if {[llength [regexp -all -line {^\.ends\s*$} $text]] != 1} {
        lappend found "no single .ends line"
    }
    set body {}
    set placed {}
    foreach line [split $text \n] {
        if {[regexp {^\s*$} $line] || [regexp {^\.end\s*$} $line]} {
            continue
        }
        if {[regexp -nocase {^x\S*\s} $line]} {
            set cell [lindex $line end]
            if {$cell ni $placed} {
                lappend placed $cell
            }
        } elseif {![regexp {^[*.]} $line]} {
            lappend found "a device that is no placed cell: $line"
        }
        lappend body $line
    }
    if {[llength $placed] == 0} {
        lappend found "no cell is placed"
    }
    foreach cell $placed {
        set path [file join $cells $cell.spice]
        if {![file isfile $path]} {
            lappend found "no netlist $path of the placed cell $cell"
            continue
        }
        append subcircuits \n[string trimright [read_text $path]]\n
    }
    if {[llength $found] > 0} {
        error "$schematic: [join $found {; }]"
    }
    set channel [open $deck w]
    puts $channel "* $name: netlisted by scripts/netlist.tcl from [file tail $schematic]"
    puts -nonewline $channel [join $body \n]\n$subcircuits
    close $channel
    return $deck
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set kind bench
    if {[lindex $argv 0] eq "-block"} {
        set kind block
        set argv [lrange $argv 1 end]
    }
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh scripts/netlist.tcl ?-block? OUTPUT SCHEMATIC ..."
        exit 1
    }
    if {[info exists env(HOME)] && $env(HOME) ne ""} {
        file mkdir [file join $env(HOME) .xschem]
    }
    set output [lindex $argv 0]
    foreach schematic [lrange $argv 1 end] {
        if {[catch {netlist::$kind $output $schematic} message]} {
            puts stderr "scripts/netlist.tcl: $message"
            exit 1
        }
        puts "netlisted $message"
    }
}
