#!/usr/bin/env tclsh

namespace eval quiescent_agree {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # the hand figure must lie within these factors of the simulated one
    variable low 0.75
    variable high 1.33

    # bias law at tt with the paper's eta for NMOS, and R of res_xhigh_po
    # 0.35 um wide: studies/passives.tcl reads 645.2 kOhm for 250 squares
    # in the combined library
    variable eta 1.4
    variable temp_c 27
    variable ohm_per_square [expr {645.2e3 / 250}]
    variable r_squares 530
    variable rf_squares 3000
    variable supply 2.0

    # PMOS gate drive at one unit, read off the device curves at tt
    variable vsg 0.80

    # units of IR / 2 drawn from VDD with VS at 0.25 vdd: the core's two
    # branches, COMP1's 3 and 4 and COMP2's 4.5 sunk through its input
    # diode; COMP2's 6 stop, because its input is off and the source's
    # drain is pulled up to VDD
    variable units {core 4 ibn1 3 ibn2 4 ibp1 4.5}
}

source [file join $quiescent_agree::root scripts delta_v.tcl]

proc quiescent_agree::read_text {path} {
    if {![file isfile $path]} {
        error "values file $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# fields of one CSV line; a quoted field may hold commas
proc quiescent_agree::fields {line} {
    set fields {}
    set rest $line
    while 1 {
        if {[regexp {^"([^"]*)"(,|$)(.*)$} $rest -> field separator rest]} {
        } elseif {[regexp {^([^,"]*)(,|$)(.*)$} $rest -> field separator rest]} {
        } else {
            error "values line is not CSV: '$line'"
        }
        lappend fields $field
        if {$separator eq ""} {
            if {$rest ne ""} {
                error "values line is not CSV: '$line'"
            }
            return $fields
        }
    }
}

# the quiescent row at tt, in uA, from signoff's values.csv
proc quiescent_agree::simulated {path} {
    set lines [split [string trim [read_text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "values file $path does not start with signoff's header"
    }
    set found {}
    foreach line [lrange $lines 1 end] {
        set fields [fields $line]
        if {[llength $fields] != 5} {
            error "values file $path has a line of [llength $fields] fields: '$line'"
        }
        lassign $fields row where value unit netlist
        if {$row ne "quiescent" || ![string match "tt *" $where]} {
            continue
        }
        if {$unit ne "uA"} {
            error "quiescent row at $where is in '$unit', not uA"
        }
        set number [delta_v::decimal $value]
        if {$number eq ""} {
            error "quiescent row at $where is not a number: '$value'"
        }
        lappend found $number
    }
    if {[llength $found] != 1} {
        error "values file $path holds [llength $found] quiescent rows at tt, not one"
    }
    return [lindex $found 0]
}

# IR, the follower's load current and the sum, in uA
proc quiescent_agree::hand {} {
    variable eta
    variable temp_c
    variable ohm_per_square
    variable r_squares
    variable rf_squares
    variable supply
    variable vsg
    variable units
    set thermal [expr {1.380649e-23 / 1.602176634e-19 * ($temp_c + 273.15)}]
    set ir [expr {$eta * $thermal * log(8) / ($r_squares * $ohm_per_square)}]
    set load [expr {($supply - $vsg) / ($rf_squares * $ohm_per_square)}]
    set count 0
    foreach {branch number} $units {
        set count [expr {$count + $number}]
    }
    return [list [expr {1e6 * $ir}] [expr {1e6 * $load}] [expr {1e6 * ($count * $ir / 2 + $load)}]]
}

proc quiescent_agree::check {path} {
    variable low
    variable high
    set simulated [simulated $path]
    if {$simulated <= 0} {
        error "quiescent row at tt is not positive: $simulated"
    }
    lassign [hand] ir load total
    set ratio [expr {$total / $simulated}]
    puts [format "IR %.4f uA by hand, the follower's load %.4f uA" $ir $load]
    puts [format "quiescent at tt: %.4f uA simulated, %.4f uA by hand (%.3f)" $simulated $total $ratio]
    if {$ratio < $low || $ratio > $high} {
        error [format "the hand figure is %.3f of the simulated one, outside %.2f to %.2f" $ratio $low $high]
    }
    return $ratio
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/quiescent_agree.tcl build/signoff/rectifier/spec/values.csv"
        exit 2
    }
    if {[catch {quiescent_agree::check [lindex $argv 0]} message]} {
        puts stderr "quiescent_agree: $message"
        exit 1
    }
    puts "quiescent_agree: the tt figure agrees with the hand calculation"
}
