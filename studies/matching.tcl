#!/usr/bin/env tclsh
# Matching of the reference mirror and pair on their schematic netlists,
# through the matching bench as make build netlists it. Run from the project
# root after make build-primitives:
#   tclsh studies/matching.tcl ?-netlists build/spice?

namespace eval matching {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable mirror mr_n5v_w5_l5_nf2_r3to4_cc
    variable pair cp_n5v_w8_l2_nf2_abba

    variable corners {
        tt      {process tt temp 27  res nom  cap nom  rescap res_typical__cap_typical}
        ss_cold {process ss temp -40 res high cap high rescap res_high__cap_high}
        ff_hot  {process ff temp 85  res low  cap low  rescap res_low__cap_low}
    }

    # pairs of the size study: name, gate width and length of each device,
    # and the lines it is netlisted as; the reference on one line is read
    # from its netlist
    variable pairs {
        paper_pair_w8_l1      8  1 1
        cp_n5v_w5_l2_nf2_abba 20 2 1
        cp_n5v_w8_l2_nf2_abba 32 2 1
        cp_n5v_w8_l2_nf2_abba 32 2 4
    }

    variable samples 40
    variable long_samples 300
}

proc matching::read_text {path} {
    if {![file readable $path]} {
        error "missing or unreadable file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc matching::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# model header as signoff writes it for a corner; a seed turns mismatch on
proc matching::header {corner {seed ""}} {
    global env
    variable root
    variable corners
    if {![dict exists $corners $corner]} {
        error "unknown corner $corner (known: [join [dict keys $corners] {, }])"
    }
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    dict with corners $corner {}
    set kit [file join $env(PDK_ROOT) sky130A libs.tech combined]
    set switch [expr {$seed eq "" ? 0 : 1}]
    set text ".param MC_MM_SWITCH=$switch\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n"
    append text ".param process_mc_factor=1\n.param mismatch_factor=1\n"
    set files [list \
        continuous/parameters_fet_$process.spice \
        continuous/parameters_res_$res.spice \
        continuous/parameters_cap_$cap.spice]
    foreach part {global fet bjt diodes resistors capacitors} {
        lappend files continuous/models_$part.spice
    }
    lappend files corners/$process.spice corners/$process/specialized_cells.spice \
        rescap/$rescap.spice rescap/${rescap}__lin.spice
    foreach name $files {
        set path [file join $kit $name]
        if {![file readable $path]} {
            error "no model file $path"
        }
        append text ".include $path\n"
    }
    if {$seed ne ""} {
        append text ".option seed=$seed\n"
    }
    append text ".temp $temp\n.param vdd=2.0\n"

    set options [file join $root signoff options.spice]
    if {![file readable $options]} {
        error "no options file $options"
    }
    append text ".include $options\n"
    return $text
}

# the bench without its title line, as signoff appends it
proc matching::bench_body {} {
    variable root
    set lines [split [read_text [file join $root build benches tb_matching.spice]] \n]
    return [join [lrange $lines 1 end] \n]
}

# figures printed as "name = value"; a figure printed twice is refused
proc matching::read_figures {log names} {
    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(\w+)\s*=\s*(.*)$} [string trim $line] -> name value] && $name in $names} {
            if {[dict exists $figures $name]} {
                error "$name is printed twice"
            }
            dict set figures $name [string trim $value]
        }
    }
    return $figures
}

# run a deck in its own folder; returns the exit status, the log and the
# figures that it printed, which are not checked yet
proc matching::simulate {folder title header cells body names} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    file delete -force $folder
    file mkdir $folder
    write_text [file join $folder cells.spice] $cells
    # ngbehavior=hsa changes the mismatch draws, so a seed gives the sample
    # that signoff gives only with signoff's own settings
    write_text [file join $folder .spiceinit] \
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
    write_text [file join $folder deck.sp] "$title\n$header\n.include cells.spice\n$body\n"

    set home [pwd]
    cd $folder
    set status 0
    set failed [catch {exec ngspice -b deck.sp >& ngspice.log} message options]
    cd $home
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "ngspice could not be run: $message"
        }
        set status [lindex $code 2]
    }
    set log [read_text [file join $folder ngspice.log]]
    return [dict create status $status log $log figures [read_figures $log $names]]
}

proc matching::run_bench {folder header cells} {
    return [simulate $folder "matching bench [file tail $folder]" $header $cells \
        [bench_body] {ratio_error_pct pair_offset_mv}]
}

# one number from a run; a failed run or a missing or garbled figure fails
proc matching::figure {result name} {
    if {[dict get $result status] != 0} {
        set lines [lsearch -all -inline -regexp [split [dict get $result log] \n] {(?i)error}]
        error "ngspice exited with [dict get $result status]: [join [lrange $lines 0 2] {; }]"
    }
    set figures [dict get $result figures]
    if {![dict exists $figures $name]} {
        error "no $name in the log"
    }
    set value [dict get $figures $name]
    # string is double takes nan and inf, which no bench means to print
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "$name reads '$value', which is not a number"
    }
    return $value
}

proc matching::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a sigma needs two values or more, got $count"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($squares / ($count - 1))}]
}

# offsets of a pair over seeds 1 to count, run through the bench in the
# reference pair's place, so that it takes the same random draws
proc matching::pair_offsets {folder corner cells name count} {
    variable pair
    set body [bench_body]
    if {[regexp -all "\\m$pair\\M" $body] != 1} {
        error "the bench does not instantiate $pair exactly once"
    }
    set body [string map [list $pair $name] $body]
    set offsets {}
    for {set seed 1} {$seed <= $count} {incr seed} {
        set result [simulate [file join $folder seed_$seed] "matching bench $name seed $seed" \
            [header $corner $seed] $cells $body {ratio_error_pct pair_offset_mv}]
        lappend offsets [figure $result pair_offset_mv]
    }
    return $offsets
}

# the reference mirror's options, read from the header line that its
# generator writes into the netlist
proc matching::mirror_options {{path ""}} {
    variable root
    variable mirror
    if {$path eq ""} {
        set path [file join $root build spice $mirror.spice]
    }
    set first [lindex [split [read_text $path] \n] 0]
    if {![regexp "^\\* $mirror: written by arotile::mirror (.*)\$" $first -> options]} {
        error "$path does not begin with the line that arotile::mirror writes"
    }
    foreach option {-type -w -l -nf -ratio} {
        if {![dict exists $options $option]} {
            error "$path names no $option"
        }
    }
    if {![regexp {^(\d+):(\d+)$} [dict get $options -ratio] -> input output]} {
        error "$path has a ratio [dict get $options -ratio]"
    }
    return [dict merge $options [dict create input $input output $output]]
}

# ratio error predicted from one unit of the mirror at the reference's
# current per unit: its current with the drain at vdd/2 against with the
# drain on the gate. Two copies stand for the one unit at two drain
# voltages, which is exact without mismatch.
proc matching::predict_ratio_error {folder corner} {
    set options [mirror_options]
    set type [dict get $options -type]
    set unit [expr {[dict get $options -nf] * [dict get $options -w]}]
    set length [dict get $options -l]
    set input [dict get $options input]
    set body [string map [list @TYPE@ $type @W@ $unit @L@ $length @UNITS@ $input] {
xdiode gate gate 0 0 sky130_fd_pr__@TYPE@ w=@W@ l=@L@
xout drain gate 0 0 sky130_fd_pr__@TYPE@ w=@W@ l=@L@
iref 0 gate {100n/@UNITS@}
vout drain 0 {vdd/2}

.control
set num_threads=1
op
let predicted_error_pct = 100 * (-i(vout) / (1e-7 / @UNITS@) - 1)
echo "predicted_error_pct = $&predicted_error_pct"
.endc
.end
}]
    set result [simulate $folder "mirror unit at two drain voltages" [header $corner] "" \
        $body predicted_error_pct]
    return [figure $result predicted_error_pct]
}

proc matching::pair_netlist {name width length lines} {
    set text ".subckt $name DA GA SA DB GB SB B\n"
    foreach device {A B} {
        for {set line 1} {$line <= $lines} {incr line} {
            set finger [format %g [expr {double($width) / $lines}]]
            append text "X$device$line D$device G$device S$device B\
                sky130_fd_pr__nfet_g5v0d10v5 w=$finger l=$length\n"
        }
    }
    append text ".ends\n"
    return $text
}

# the reference mirror with one line for each finger, as the extracted
# netlist lists it
proc matching::mirror_fingers {} {
    variable mirror
    set options [mirror_options]
    set line "sky130_fd_pr__[dict get $options -type] w=[dict get $options -w] l=[dict get $options -l]"
    set text ".subckt $mirror IN OUT S B\n"
    foreach {name drain units} [list XIN IN [dict get $options input] XOUT OUT [dict get $options output]] {
        for {set finger 1} {$finger <= $units * [dict get $options -nf]} {incr finger} {
            append text "$name$finger $drain IN S B $line\n"
        }
    }
    append text ".ends\n"
    return $text
}

proc matching::study {netlists} {
    variable root
    variable mirror
    variable pair
    variable corners
    variable pairs
    variable samples
    variable long_samples
    set folder [file join $root build study matching]
    file delete -force $folder
    set mirror_text [read_text [file join $netlists $mirror.spice]]
    set pair_text [read_text [file join $netlists $pair.spice]]

    # mirror at every corner
    set mirror_rows {}
    foreach corner [dict keys $corners] {
        set schematic [figure [run_bench [file join $folder mirror_$corner] [header $corner] \
            "$mirror_text$pair_text"] ratio_error_pct]
        set fingers [figure [run_bench [file join $folder fingers_$corner] [header $corner] \
            "[mirror_fingers]$pair_text"] ratio_error_pct]
        set unit [predict_ratio_error [file join $folder unit_$corner] $corner]
        lappend mirror_rows [list $corner $schematic $fingers $unit]
    }

    # pair sizes at tt
    set pair_rows {}
    foreach {name width length lines} $pairs {
        if {$name eq $pair && $lines == 1} {
            set text $pair_text
        } else {
            set text [pair_netlist $name $width $length $lines]
        }
        set offsets [pair_offsets [file join $folder pair_${name}_$lines] tt \
            "$mirror_text$text" $name $long_samples]
        lappend pair_rows [list $name [expr {$width * $length}] $lines \
            [sigma [lrange $offsets 0 [expr {$samples - 1}]]] [sigma $offsets]]
    }

    set table "mirror $mirror, ratio error in %\n"
    append table [format "%-8s %10s %12s %10s\n" corner schematic "per finger" "unit"]
    foreach row $mirror_rows {
        append table [format "%-8s %10.4f %12.4f %10.4f\n" {*}$row]
    }
    append table "\npair offset sigma at tt in mV, seeds 1 to $samples and 1 to $long_samples\n"
    append table [format "%-24s %9s %6s %8s %8s\n" pair "area um2" lines $samples $long_samples]
    foreach row $pair_rows {
        append table [format "%-24s %9g %6d %8.3f %8.3f\n" {*}$row]
    }
    write_text [file join $folder results.txt] $table
    return $table
}

if {[info exists argv0] && [info script] eq $argv0} {
    set netlists [file join $matching::root build spice]
    if {[llength $argv] == 2 && [lindex $argv 0] eq "-netlists"} {
        set netlists [file normalize [lindex $argv 1]]
    } elseif {[llength $argv] != 0} {
        puts stderr "usage: tclsh studies/matching.tcl ?-netlists FOLDER?"
        exit 1
    }
    if {[catch {puts -nonewline [matching::study $netlists]} message]} {
        puts stderr "matching: $message"
        exit 1
    }
    exit 0
}
