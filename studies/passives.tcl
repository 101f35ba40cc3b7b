#!/usr/bin/env tclsh
# Resistance and capacitance of the sweep's res_xhigh_po, res_high_po and
# cap_mim_m3_1 cells, from their netlists and from signoff's extraction, the
# two 0.5 MOhm resistors at the three corners, and the res_xhigh_po cells
# with the temperature coefficients that ngspice drops from the combined
# kit's card. Run from the project root after make build:
#   tclsh studies/passives.tcl

source [file join [file dirname [file normalize [info script]]] matching.tcl]

namespace eval passives {
    variable folder [file join $matching::root build study passives]
    variable config signoff/passives.toml
    variable bias_resistor xres_w069_sq230
    variable feedback_resistor hres_w035_sq1405_s45
    variable line_model sky130_fd_pr__res_xhigh_po_0p35
    variable line_length 87.5
    variable temperatures {-40 27 85}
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
    variable config
    set home [pwd]
    cd $matching::root
    set failed [catch {exec signoff extract $config {*}$cells >& [file join $folder extract.log]}]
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

proc passives::kit {library} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    return [file join $env(PDK_ROOT) sky130A libs.tech $library]
}

proc passives::temperature {value} {
    if {![regexp {^[-+]?[0-9]+(\.[0-9]*)?$} $value]} {
        error "unknown temperature '$value'"
    }
    return $value
}

# a corner's model header at another temperature
proc passives::combined_header {corner temp} {
    set header [matching::header $corner]
    if {![regsub -line {^\.temp .*$} $header ".temp [temperature $temp]" header]} {
        error "the model header sets no temperature"
    }
    return $header
}

# the kit's libs.tech/ngspice library at tt, whose resistors carry their
# coefficients on the instance
proc passives::ngspice_header {temp} {
    set path [file join [kit ngspice] sky130.lib.spice]
    if {![file readable $path]} {
        error "no model file $path"
    }
    return ".lib $path tt\n.temp [temperature $temp]\n"
}

# the groups of one pattern in a model file, or an error naming what is missing
proc passives::card_numbers {text pattern what} {
    set groups [regexp -inline -line -- $pattern $text]
    if {$groups eq ""} {
        error "the res_xhigh_po card has no $what"
    }
    return [lrange $groups 1 end]
}

# head and body terms of res_xhigh_po in the combined kit, at the nominal
# resistor corner
proc passives::card {kit} {
    set models [matching::read_text [file join $kit continuous models_resistors.spice]]
    set parameters [matching::read_text [file join $kit continuous parameters_res_nom.spice]]
    if {![regexp -indices {\.subckt\s+sky130_fd_pr__res_xhigh_po\s} $models start]} {
        error "no sky130_fd_pr__res_xhigh_po subcircuit in $kit"
    }
    set end [string first ".ends sky130_fd_pr__res_xhigh_po" $models [lindex $start 0]]
    if {$end < 0} {
        error "the sky130_fd_pr__res_xhigh_po subcircuit in $kit has no end"
    }
    set text [string range $models [lindex $start 0] $end]
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

    set card [dict create]
    dict set card width_offset [card_numbers $text \
        "weff = \\{w-($number)\\+2\\*sw_polycd\\}" "effective width"]
    lassign [card_numbers $text \
        "rhead0 = \\{($number)/\\(weff-($number)\\*max\\(($number)-w,0\\)\\+($number)\\)\\}" \
        "head resistance"] numerator slope narrow offset
    dict set card head_numerator $numerator
    dict set card narrow_slope $slope
    dict set card narrow_width $narrow
    dict set card head_offset $offset
    card_numbers $text {rhead = \{rhead0\*sw_poly_head_res\*} "head scaled by sw_poly_head_res"
    card_numbers $text {^rbody \S+ \S+ resbody r = } "body on the resbody card"
    set heads [regexp -all -line {^rend\d+ \S+ \S+ reshead r = \{rhead\}$} $text]
    if {$heads == 0} {
        error "the res_xhigh_po card has no head on the reshead card"
    }
    dict set card heads_per_line $heads
    lassign [card_numbers $text \
        "^\\.model resbody r tc1 = \\{($number)($number)\\*sw_sky130_fd_pr__res_xhigh_po_rs\\} tc2 = ($number) tnom = ($number)\\s*$" \
        ".model resbody"] tc1 sheet_slope tc2 tnom
    dict set card body_tc1 $tc1
    dict set card body_tc2 $tc2
    dict set card body_tnom $tnom
    lassign [card_numbers $text \
        "^\\.model reshead r tc1 = ($number) tc2 = ($number) tnom = ($number)\\s*$" \
        ".model reshead"] tc1 tc2 tnom
    dict set card head_tc1 $tc1
    dict set card head_tc2 $tc2
    dict set card head_tnom $tnom

    # the header sets corner_factor to 1
    lassign [card_numbers $parameters \
        "sw_sky130_fd_pr__res_xhigh_po_rs = \\{($number)\\+corner_factor\\*($number)\\}" \
        "nominal sheet resistance"] base step
    dict set card sheet [expr {$base + $step}]
    lassign [card_numbers $parameters \
        "sw_poly_head_res = \\{($number)\\+corner_factor\\*($number)\\}" \
        "nominal head factor"] base step
    dict set card head_scale [expr {$base + $step}]
    dict set card card_tc1 [expr {[dict get $card body_tc1] + $sheet_slope * [dict get $card sheet]}]
    return $card
}

# one contact head at its tnom; the card narrows w again below 0.69 um
proc passives::head {card width} {
    dict with card {}
    set narrowed [expr {$width - $width_offset - $narrow_slope * max($narrow_width - $width, 0)}]
    return [expr {$head_scale * $head_numerator / ($narrowed + $head_offset)}]
}

# all heads of a resistor netlist at their tnom
proc passives::heads {card netlist} {
    set total 0.0
    set lines 0
    foreach line [split $netlist \n] {
        set line [string trim $line]
        if {[regexp {^(\*.*|\.subckt\s.*|\.ends.*|)$} $line]} {
            continue
        }
        if {![regexp {^[Xx]\S* \S+ \S+ \S+ sky130_fd_pr__res_xhigh_po_(\d+)p(\d+) l=\S+$} \
                $line -> units decimals]} {
            error "unparsed line '$line'"
        }
        set total [expr {$total + [dict get $card heads_per_line] * [head $card $units.$decimals]}]
        incr lines
    }
    if {$lines == 0} {
        error "no res_xhigh_po lines in the netlist"
    }
    return $total
}

proc passives::factor {tc1 tc2 tnom temp} {
    set delta [expr {[temperature $temp] - $tnom}]
    return [expr {1 + $tc1 * $delta + $tc2 * $delta ** 2}]
}

# a resistor simulated at one temperature, taken to another with the body's
# tc1. ngspice leaves the body at its tnom value at every temperature and
# applies the heads' coefficients, so the body is what the heads leave.
proc passives::corrected {card netlist simulated simulated_temp tc1 temp} {
    dict with card {}
    set heads [heads $card $netlist]
    set body [expr {$simulated - $heads * [factor $head_tc1 $head_tc2 $head_tnom $simulated_temp]}]
    if {$body <= 0} {
        error "the heads reach the simulated $simulated Ohm"
    }
    return [expr {$body * [factor $tc1 $body_tc2 $body_tnom $temp] \
        + $heads * [factor $head_tc1 $head_tc2 $head_tnom $temp]}]
}

proc passives::study {} {
    variable folder
    variable bias_resistor
    variable feedback_resistor
    variable line_model
    variable line_length
    variable temperatures
    file delete -force $folder
    file mkdir $folder
    set resistors [cells xres]
    set linear [cells hres]
    set capacitors [cells mimcap]
    extract [concat $resistors $linear $capacitors]

    set simulated [dict create]
    set table [format "%-26s %14s %14s %9s\n" cell "netlist" "extracted" "diff %"]
    foreach {cells kind unit} [list $resistors resistance Ohm $linear resistance Ohm $capacitors capacitance fF] {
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
            dict set simulated $cell $schematic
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

    # both 0.5 MOhm resistors at the extreme temperatures, where only the
    # heads of res_xhigh_po follow the temperature in the combined kit, and
    # all of res_high_po
    foreach resistor [list $bias_resistor $feedback_resistor] {
        append table "\n$resistor, netlist, Ohm\n"
        set netlist [matching::read_text [file join $matching::root build spice $resistor.spice]]
        foreach {corner temp} {tt 27 ss_cold -40 ff_hot 85 tt -40 tt 85} {
            append table [format "%-8s %4d C %14.6g\n" $corner $temp \
                [resistance ${resistor}_${corner}_$temp [combined_header $corner $temp] \
                    $resistor $netlist]]
        }
    }

    # sweep resistors with the card's coefficients, once with the body's tc1
    # as its constant and once as the card writes it at the nominal sheet
    set card [card [kit combined]]
    set tt_temp [dict get $matching::corners tt temp]
    append table [format "\nxres cells simulated at tt and %g C, with the card's coefficients\
        applied from %g C, Ohm\n" $tt_temp [dict get $card body_tnom]]
    append table [format "heads at %g C, body tc2 %g, heads tc1 %g and tc2 %g\n" \
        [dict get $card head_tnom] [dict get $card body_tc2] [dict get $card head_tc1] \
        [dict get $card head_tc2]]
    append table [format "%-26s %12s %10s %9s" cell simulated heads "body tc1"]
    foreach temp $temperatures {
        append table [format " %12s" "$temp C"]
    }
    append table \n
    foreach cell $resistors {
        set netlist [matching::read_text [file join $matching::root build spice $cell.spice]]
        set value [dict get $simulated $cell]
        set first [format "%-26s %12.6g %10.1f" $cell $value [heads $card $netlist]]
        foreach tc1 [list [dict get $card body_tc1] [dict get $card card_tc1]] {
            append table $first [format " %9.3g" $tc1]
            foreach temp $temperatures {
                append table [format " %12.6g" [corrected $card $netlist $value $tt_temp $tc1 $temp]]
            }
            append table \n
            set first [format "%-26s %12s %10s" "" "" ""]
        }
    }

    # one line in both of the kit's libraries
    set line ".subckt xres_line A B SUB\nXR1 A B SUB $line_model l=$line_length\n.ends\n"
    append table "\n$line_model l=$line_length at tt and 10 mV, Ohm\n"
    append table [format "%-10s" library]
    foreach temp $temperatures {
        append table [format " %12s" "$temp C"]
    }
    append table \n
    foreach library {combined ngspice} {
        append table [format "%-10s" $library]
        foreach temp $temperatures {
            if {$library eq "combined"} {
                set header [combined_header tt $temp]
            } else {
                set header [ngspice_header $temp]
            }
            append table [format " %12.6g" [resistance line_${library}_$temp $header xres_line $line]]
        }
        append table \n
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
