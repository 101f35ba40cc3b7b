#!/usr/bin/env tclsh
# Run from the project root after make build: tclsh studies/comparator_topology.tcl

source [file join [file dirname [file normalize [info script]]] matching.tcl]

namespace eval topology {
    variable folder [file join $matching::root build study comparator_topology]
    variable netlist [file join $matching::root build spice ubc_p.spice]
    variable supply 2.0
    variable step 0.05m

    # bias unit of each corner in nA, IR / 5 of the bias law
    variable units {tt 30.2 ss_cold 18.4 ff_hot 45.8}

    # COMP2's pair as built and at the same W/L with half the length
    variable built_pair {600 2}
    variable short_pair {300 1}
}

# first stages of COMP1's devices, each with its own ideal bias
proc topology::stage_cells {} {
    set nfet "sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4"
    set pfet "sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4"
    return [string map [list @N@ $nfet @P@ $pfet] {
.subckt two_pair VS OUT VDD params: unit=1n
i5 VDD G5 {3*unit}
xm5 G5 G5 0 0 @N@
xm1 D1 G5 VS 0 @N@
xm3 D1 D1 VDD VDD @P@
xm4 OUT D1 VDD VDD @P@
i6 VDD G6 {4*unit}
xm6 G6 G6 VS 0 @N@
xm2 OUT G6 0 0 @N@
.ends

.subckt single_pair VS OUT VDD params: unit=1n
ia VDD GA {4*unit}
xa GA GA VS 0 @N@
xb OUT GA 0 0 @N@
ib VDD OUT {3*unit}
.ends
}]
}

# the sweep as ngspice writes it, x and y on each line
proc topology::read_sweep {path} {
    # string is double takes nan and inf
    set number {[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?}
    set points {}
    foreach line [split [string trim [matching::read_text $path]] \n] {
        if {![regexp "^\\s*($number)\\s+($number)\\s*\$" $line -> x - - y]} {
            error "unparsed line '$line' in $path"
        }
        lappend points $x $y
    }
    if {[llength $points] < 4} {
        error "fewer than two points in $path"
    }
    return $points
}

# x of the first crossing of level. A point exactly on the level is the
# crossing if the output goes on to the other side, and a touch is not.
proc topology::crossing {points level} {
    set side 0
    set touch ""
    foreach {x y} $points {
        set now [expr {$y > $level ? 1 : ($y < $level ? -1 : 0)}]
        if {$now == 0} {
            if {$touch eq ""} {
                set touch $x
            }
            continue
        }
        if {$side != 0 && $now != $side} {
            if {$touch ne ""} {
                return $touch
            }
            return [expr {$last_x + ($level - $last_y) * ($x - $last_x) / ($y - $last_y)}]
        }
        set side $now
        set touch ""
        set last_x $x
        set last_y $y
    }
    error "the output never crosses $level V in the sweep"
}

# DC sweep of vsense in a bench with nodes vs and out. Returns the sweep
# value in mV at which out first crosses half the supply.
proc topology::trip {folder title header cells bench start stop} {
    variable supply
    variable step
    set body [string map [list @START@ $start @STOP@ $stop @STEP@ $step] {
.control
set num_threads=1
dc vsense @START@ @STOP@ @STEP@
wrdata sweep.txt v(out)
let points = length(v(out))
echo "points = $&points"
.endc
.end
}]
    set result [matching::simulate $folder $title $header $cells "$bench\n$body" points]
    set count [matching::figure $result points]
    set points [read_sweep [file join $folder sweep.txt]]
    if {[llength $points] != 2 * $count} {
        error "sweep.txt in $folder holds [expr {[llength $points] / 2}] of $count points"
    }
    return [expr {1000.0 * [crossing $points [expr {$supply / 2.0}]]}]
}

proc topology::stage_bench {corner stage} {
    variable supply
    variable units
    return [string map [list @STAGE@ $stage @UNIT@ [dict get $units $corner] @VDD@ $supply] {
x1 vs out vdd @STAGE@ unit=@UNIT@n
vdd vdd 0 @VDD@
vsense vs 0 0
}]
}

proc topology::stage_trip {folder corner stage} {
    return [trip $folder "$stage first stage at $corner" [matching::header $corner] \
        [stage_cells] [stage_bench $corner $stage] -40m 40m]
}

# ubc_p and the cells under it from its netlist, with the input pair's two
# device lines at another width and length if a size is given
proc topology::comparator_cells {path {size ""}} {
    variable built_pair
    set text [matching::read_text $path]
    if {![regexp -line {^\.subckt ubc_p\s.*$\n((?:(?!\.ends).*\n)*)\.ends} $text -> body]} {
        error "no ubc_p subcircuit in $path"
    }
    set pairs [regexp -all -inline -line {^[xX]\S+[ \t].*[ \t](cp_\S+)[ \t]*$} $body]
    if {[llength $pairs] != 2} {
        error "ubc_p in $path does not instantiate exactly one cp_ pair"
    }
    set pair [lindex $pairs 1]
    if {![regexp -indices -line "^\\.subckt $pair\\s.*\$\\n((?:(?!\\.ends).*\\n)*)\\.ends" $text -> lines]} {
        error "no $pair subcircuit in $path"
    }

    set device {^(X\S+ \S+ \S+ \S+ \S+ sky130_fd_pr__pfet_g5v0d10v5) w=(\S+) l=(\S+)$}
    set changed {}
    set count 0
    foreach line [split [string range $text {*}$lines] \n] {
        if {$line eq "" || [string match {\**} $line]} {
            lappend changed $line
            continue
        }
        if {![regexp $device $line -> head width length]} {
            error "unparsed line '$line' in $pair of $path"
        }
        if {[list $width $length] ne $built_pair} {
            error "$pair in $path is w=$width l=$length, not w=[lindex $built_pair 0] l=[lindex $built_pair 1]"
        }
        if {$size ne ""} {
            set line "$head w=[lindex $size 0] l=[lindex $size 1]"
        }
        lappend changed $line
        incr count
    }
    if {$count != 2} {
        error "$pair in $path has $count pfet_g5v0d10v5 device lines, not 2"
    }
    return [string replace $text {*}$lines [join $changed \n]]
}

# VS - VDD where COMP2's output falls, at ff_hot with ideal bias
proc topology::offset {folder cells} {
    variable supply
    variable units
    set bench [string map [list @UNIT@ [dict get $units ff_hot] @VDD@ $supply] {
.param unit=@UNIT@n
xcomp vs out ibp1 ibp2 vdd 0 ubc_p
vdd vdd 0 @VDD@
vsense vs vdd 0
ibp1 ibp1 0 {4.5*unit}
ibp2 vdd ibp2 {6*unit}
}]
    return [trip $folder "ubc_p offset at ff_hot" [matching::header ff_hot] $cells $bench -20m 60m]
}

proc topology::study {} {
    variable supply
    variable folder
    variable netlist
    variable units
    variable short_pair
    file delete -force $folder

    set rows {}
    foreach corner [dict keys $units] {
        set row [list $corner [dict get $units $corner]]
        foreach stage {two_pair single_pair} {
            lappend row [stage_trip [file join $folder ${stage}_$corner] $corner $stage]
        }
        lappend rows $row
    }
    set long [offset [file join $folder ubc_p_l2] [comparator_cells $netlist]]
    set short [offset [file join $folder ubc_p_l1] [comparator_cells $netlist $short_pair]]

    set table "first-stage trip point at vdd = $supply V, VS in mV\n"
    append table [format "%-8s %8s %18s %20s\n" corner "unit nA" trip_two_pair_mv trip_single_pair_mv]
    foreach row $rows {
        append table [format "%-8s %8.1f %18.2f %20.2f\n" {*}$row]
    }
    append table "\nubc_p trip point at ff_hot and vdd = $supply V, VS - VDD in mV\n"
    append table [format "%-14s %14s\n" offset_l2_mv offset_l1_mv]
    append table [format "%-14.2f %14.2f\n" $long $short]
    matching::write_text [file join $folder results.txt] $table
    return $table
}

if {[info exists argv0] && [info script] eq $argv0} {
    if {[catch {puts -nonewline [topology::study]} message]} {
        puts stderr "comparator_topology: $message"
        exit 1
    }
    exit 0
}
