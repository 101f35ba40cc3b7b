# Netlists xschem testbenches into the decks that signoff runs.
#   tclsh scripts/netlist.tcl OUTPUT SCHEMATIC ...
# Each SCHEMATIC becomes OUTPUT/NAME.spice. Exits 1 on the first bench
# that xschem cannot netlist whole.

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

# problems of a netlisted deck, empty when it is whole
proc netlist::problems {text} {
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
    if {![regexp -line {^\.control\s*$} $text] || ![regexp -line {^\.endc\s*$} $text]} {
        lappend found "no .control section"
    }
    if {![regexp -line {^\.end\s*$} $text]} {
        lappend found "no .end line"
    }
    return $found
}

proc netlist::bench {output schematic} {
    variable rcfile
    if {[auto_execok xschem] eq ""} {
        error "xschem is not on PATH"
    }
    if {![file isfile $schematic]} {
        error "no schematic $schematic"
    }
    set name [file rootname [file tail $schematic]]
    set deck [file join $output $name.spice]
    file mkdir $output
    file delete -force $deck

    # several xschem runs started in the same second can exit 1 with no
    # netlist unless each keeps its undo history in memory
    set command [list xschem -n -s -q -x -r --rcfile $rcfile --tcl {set undo_type memory} \
        -o [file normalize $output] -N $name.spice [file normalize $schematic]]
    if {[catch {exec {*}$command 2>@1} log options]} {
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
    set found [problems [read_text $deck]]
    if {[llength $found] > 0} {
        file delete $deck
        error "$schematic: [join $found {; }]"
    }
    return $deck
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh scripts/netlist.tcl OUTPUT SCHEMATIC ..."
        exit 1
    }
    if {[info exists env(HOME)] && $env(HOME) ne ""} {
        file mkdir [file join $env(HOME) .xschem]
    }
    set output [lindex $argv 0]
    foreach schematic [lrange $argv 1 end] {
        if {[catch {netlist::bench $output $schematic} message]} {
            puts stderr "scripts/netlist.tcl: $message"
            exit 1
        }
        puts "netlisted $message"
    }
}
