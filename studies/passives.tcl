#!/usr/bin/env tclsh
# Resistance and capacitance of the sweep's res_xhigh_po and cap_mim_m3_1
# cells, from their netlists and from signoff's extraction, and the 0.5 MOhm
# resistor at the three corners. Run from the project root after make build:
#   tclsh studies/passives.tcl

source [file join [file dirname [file normalize [info script]]] matching.tcl]

namespace eval passives {
    variable folder [file join $matching::root build study passives]
    variable bias_resistor xres_w069_sq230
}

# the sweep's cells of one generator
proc passives::cells {generator} {
    source [file join $matching::root primitives sweep.tcl]
    set found {}
    foreach {cell name options} $sweep {
        if {$name eq $generator} {
            lappend found $cell
        }
    }
    if {$found eq ""} {
        error "the sweep has no $generator cell"
    }
    return $found
}

proc passives::extract {cells} {
    variable folder
    set home [pwd]
    cd $matching::root
    set failed [catch {exec signoff extract signoff/primitives.toml {*}$cells >& [file join $folder extract.log]}]
    cd $home
    if {$failed} {
        error "signoff extract failed (see [file join $folder extract.log])"
    }
}

# 10 mV across a resistor with its substrate at ground
proc passives::resistance {run header cell netlist} {
    variable folder
    set body [string map [list @CELL@ $cell] {
x1 a 0 0 @CELL@
v1 a 0 0.01

.control
set num_threads=1
op
let ohm = 0.01 / (-i(v1))
echo "ohm = $&ohm"
.endc
.end
}]
    set result [matching::simulate [file join $folder $run] "resistance of $cell" \
        $header $netlist $body ohm]
    return [matching::figure $result ohm]
}

# the current of 1 V at 1 MHz across a capacitor
proc passives::capacitance {run cell netlist} {
    variable folder
    set body [string map [list @CELL@ $cell] {
x1 top 0 @CELL@
v1 top 0 dc 0 ac 1

.control
set num_threads=1
ac lin 1 1meg 1meg
let farad = abs(imag(i(v1))) / (2 * pi * 1e6)
echo "farad = $&farad"
.endc
.end
}]
    set result [matching::simulate [file join $folder $run] "capacitance of $cell" \
        [matching::header tt] $netlist $body farad]
    return [matching::figure $result farad]
}

proc passives::study {} {
    variable folder
    variable bias_resistor
    file delete -force $folder
    file mkdir $folder
    set resistors [cells xres]
    set capacitors [cells mimcap]
    extract [concat $resistors $capacitors]

    set table [format "%-26s %14s %14s %9s\n" cell "netlist" "extracted" "diff %"]
    foreach {cells kind unit} [list $resistors resistance Ohm $capacitors capacitance fF] {
        foreach cell $cells {
            set values {}
            foreach source {spice extracted} {
                set netlist [matching::read_text [file join $matching::root build $source $cell.spice]]
                if {$kind eq "resistance"} {
                    lappend values [resistance ${cell}_$source [matching::header tt] $cell $netlist]
                } else {
                    lappend values [expr {1e15 * [capacitance ${cell}_$source $cell $netlist]}]
                }
            }
            lassign $values schematic extracted
            append table [format "%-26s %14.6g %14.6g %9.4f  %s\n" $cell $schematic $extracted \
                [expr {100.0 * ($extracted - $schematic) / $schematic}] $unit]
        }
    }

    # the most folded resistor as one line of its whole length, which LVS
    # would pass but which drops two heads at every fold
    set folded xres_w035_sq571_s1
    set length 0
    foreach line [split [matching::read_text [file join $matching::root build spice $folded.spice]] \n] {
        if {[regexp {^XR\d+ .* (sky130_fd_pr__res_xhigh_po_\S+) l=(\S+)$} $line -> model segment]} {
            set length [expr {$length + $segment}]
        }
    }
    if {$length == 0} {
        error "no resistor lines in $folded"
    }
    set line [format "XR1 A B SUB %s l=%g" $model $length]
    set one [resistance ${folded}_one_line [matching::header tt] $folded \
        ".subckt $folded A B SUB\n$line\n.ends\n"]
    append table [format "\n%s as one line of %g um: %.6g Ohm\n" $folded $length $one]

    # the typical resistor at the extreme temperatures shows whether the
    # model's temperature coefficient acts
    append table "\n$bias_resistor, netlist, Ohm\n"
    set netlist [matching::read_text [file join $matching::root build spice $bias_resistor.spice]]
    foreach {corner temp} {tt 27 ss_cold -40 ff_hot 85 tt -40 tt 85} {
        set header [matching::header $corner]
        if {![regsub -line {^\.temp .*$} $header ".temp $temp" header]} {
            error "the model header sets no temperature"
        }
        append table [format "%-8s %4d C %14.6g\n" $corner $temp \
            [resistance ${bias_resistor}_${corner}_$temp $header $bias_resistor $netlist]]
    }
    matching::write_text [file join $folder results.txt] $table
    return $table
}

if {[info exists argv0] && [info script] eq $argv0} {
    if {[catch {puts -nonewline [passives::study]} message]} {
        puts stderr "passives: $message"
        exit 1
    }
    exit 0
}
