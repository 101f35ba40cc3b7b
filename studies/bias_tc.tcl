#!/usr/bin/env tclsh
# The drawn bias with the body coefficient of res_xhigh_po, which the
# combined kit drops, put back by scaling the resistors' lengths. Run from
# the project root after make build:
#   tclsh studies/bias_tc.tcl
# It writes the record studies/bias_tc.txt.

source [file join [file dirname [file normalize [info script]]] passives.tcl]
source [file join [file dirname [file normalize [info script]]] runaway.tcl]

namespace eval bias_tc {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable script [file normalize [info script]]
    variable folder [file join $root build study bias_tc]
    variable record [file join $root studies bias_tc.txt]
    variable workers 2
    variable model_pattern {^sky130_fd_pr__res_xhigh_po(_[0-9]+p[0-9]+)?$}
    variable limit_files {signoff/rectifier.toml signoff/rectifier.limits.toml}

    # the top of R, as labelled in the layout and probed by the bench
    variable core_node NS

    variable benches {
        bias      {deck tb_bias.spice names {ibn1_na ibn2_na ibp1_na ibp2_na ratio_n_pct ratio_p_pct wake_ir_v}}
        ir        {deck tb_bias.spice names {ns_v ir_na}}
        quiescent {deck tb_quiescent.spice names iq_ua}
    }

    # record rows: figure, bench, format, and whether a spec row holds it
    variable rows {
        r_mohm      ir        %.4f  0
        ir_na       ir        %.3f  0
        ibn1_na     bias      %.3f  0
        ibn2_na     bias      %.3f  0
        ibp1_na     bias      %.3f  0
        ibp2_na     bias      %.3f  0
        ratio_n_pct bias      %+.4f 1
        ratio_p_pct bias      %+.4f 1
        wake_ir_v   bias      %.4f  1
        iq_ua       quiescent %.4f  1
    }
}

# length scaling

# The index of the length token of a res_xhigh_po line, -1 for any other
# line; a res_xhigh_po line without exactly one plain length fails
proc bias_tc::length_index {line} {
    variable model_pattern
    set trimmed [string trim $line]
    if {$trimmed eq "" || [string index $trimmed 0] in {* . +}} {
        return -1
    }
    set tokens [regexp -all -inline {\S+} $trimmed]
    if {[lsearch -regexp $tokens $model_pattern] < 0} {
        return -1
    }
    set found [lsearch -all -regexp $tokens {^[lL]=}]
    if {[llength $found] != 1} {
        error "res_xhigh_po line without exactly one length: '$trimmed'"
    }
    set index [lindex $found 0]
    if {![regexp {^[lL]=([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} [lindex $tokens $index]]} {
        error "garbled length on '$trimmed'"
    }
    return $index
}

proc bias_tc::lengths {text} {
    set found {}
    foreach line [split $text \n] {
        set index [length_index $line]
        if {$index >= 0} {
            lappend found [string range [lindex [regexp -all -inline {\S+} $line] $index] 2 end]
        }
    }
    if {$found eq ""} {
        error "no res_xhigh_po line in the netlist"
    }
    return $found
}

# Every res_xhigh_po line by its model name, whatever its instance or cell.
# The drawn length sets the body alone, so the body follows the factor and
# the two heads of each line keep the coefficients that ngspice applies on
# their own card, as passives::corrected takes them. The card's 0.0592 um
# length offset is left unscaled, which moves the body by under 0.05 %.
proc bias_tc::scale {text factor} {
    lengths $text
    set result {}
    foreach line [split $text \n] {
        set index [length_index $line]
        if {$index >= 0} {
            set tokens [regexp -all -inline {\S+} $line]
            set length [string range [lindex $tokens $index] 2 end]
            set line [join [lreplace $tokens $index $index \
                [format "l=%.10g" [expr {$length * $factor}]]]]
        }
        lappend result $line
    }
    return [join $result \n]
}

# the body's coefficients from the combined kit's card
proc bias_tc::coefficients {} {
    set card [passives::card [passives::kit combined]]
    return [dict create tc1 [list [dict get $card body_tc1] [dict get $card card_tc1]] \
        tc2 [dict get $card body_tc2] tnom [dict get $card body_tnom]]
}

proc bias_tc::factor {coefficients tc1 corner} {
    return [passives::factor $tc1 [dict get $coefficients tc2] [dict get $coefficients tnom] \
        [dict get $matching::corners $corner temp]]
}

# cells

proc bias_tc::study_bias {path coefficients tc1 corner} {
    set text [matching::read_text $path]
    if {$tc1 eq "none"} {
        lengths $text
        return $text
    }
    return [scale $text [factor $coefficients $tc1 $corner]]
}

# the instance line of R: the one device of the bias subcircuit with the
# core node on its first port
proc bias_tc::core_resistor {text} {
    variable core_node
    set inside 0
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+bias\s} $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            break
        } elseif {$inside && [regexp -nocase {^x} $line]
                && [string equal -nocase [lindex $line 1] $core_node]} {
            lappend found $line
        }
    }
    if {!$inside} {
        error "the netlist has no bias subcircuit"
    }
    if {[llength $found] != 1} {
        error "the bias has [llength $found] devices with $core_node on their first port"
    }
    set line [lindex $found 0]
    set cell [lindex $line end]
    if {[catch {runaway::subcircuit $text $cell} body]} {
        error "R's cell $cell is not in the netlist"
    }
    lengths $body
    return $line
}

# A copy of R beside the bench's circuit, held by a unity follower at the
# voltage across R, carries IR at the same voltage and substrate bias as R
proc bias_tc::copy_of_resistor {line} {
    variable core_node
    set ports {}
    foreach net [lrange $line 1 end-1] {
        if {[string equal -nocase $net $core_node]} {
            lappend ports copy_ns
        } elseif {[string equal -nocase $net GND]} {
            lappend ports 0
        } else {
            error "R has a port on $net, which the copy cannot follow"
        }
    }
    return "ecopy copy_ns 0 xbias.[string tolower $core_node] 0 1\nxcopy $ports [lindex $line end]\n"
}

# benches

proc bias_tc::deck {name} {
    variable root
    set path [file join $root build benches $name]
    if {![file isfile $path]} {
        error "missing deck $path (make build netlists it)"
    }
    return [join [lrange [split [matching::read_text $path] \n] 1 end] \n]
}

# the bias bench's circuit up to its control block, with the copy of R
proc bias_tc::ir_body {bench resistor} {
    set start [string first "\n.control" $bench]
    if {$start < 0} {
        error "the bias bench has no control block"
    }
    return "[string range $bench 0 $start][copy_of_resistor $resistor]
.control
set num_threads=1
op
let ns_v = v(xbias.ns)
let ir_na = -1e9 * i(ecopy)
echo \"ns_v = \$&ns_v\"
echo \"ir_na = \$&ir_na\"
.endc
.end
"
}

# limits

# [[spec]] rows of TOML files: name, figure, min, max and corners, the
# corners empty when the row holds at every corner
proc bias_tc::read_rows {paths} {
    variable root
    set rows {}
    foreach path $paths {
        set row ""
        foreach line [split [matching::read_text [file join $root $path]] \n] {
            set line [string trim $line]
            if {[string index $line 0] eq "\["} {
                if {$row ne ""} {
                    lappend rows $row
                }
                set row [expr {$line eq "\[\[spec\]\]" ? [dict create where $path corners {}] : ""}]
                continue
            }
            if {$row eq "" || ![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
                continue
            }
            switch -- $key {
                name - figure {
                    if {![regexp {^"([^"]*)"} $value -> text]} {
                        error "$path: garbled $key $value"
                    }
                    dict set row $key $text
                }
                min - max {
                    set value [lindex [split $value #] 0]
                    if {![string is double -strict [string trim $value]]} {
                        error "$path: garbled $key $value"
                    }
                    dict set row $key [string trim $value]
                }
                corners {
                    dict set row corners [regexp -all -inline {[^\s\[\]",]+} $value]
                }
            }
        }
        if {$row ne ""} {
            lappend rows $row
        }
    }
    foreach row $rows {
        if {![dict exists $row name] || ![dict exists $row figure]} {
            error "[dict get $row where]: a spec row without a name or figure"
        }
    }
    return $rows
}

# the one row of a figure at a corner: name, min and max, empty bounds
# where the row sets none
proc bias_tc::limit {rows figure corner} {
    set found {}
    foreach row $rows {
        set corners [dict get $row corners]
        if {[dict get $row figure] eq $figure && ($corners eq "" || $corner in $corners)} {
            lappend found $row
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] rows hold $figure at $corner"
    }
    set row [lindex $found 0]
    set bounds [list [dict get $row name]]
    foreach key {min max} {
        lappend bounds [expr {[dict exists $row $key] ? [dict get $row $key] : ""}]
    }
    return $bounds
}

proc bias_tc::within {value min max} {
    # string is double takes nan and inf
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "'$value' is not a number"
    }
    return [expr {($min eq "" || $value >= $min) && ($max eq "" || $value <= $max)}]
}

proc bias_tc::bounds_text {min max} {
    if {$min ne "" && $max ne ""} {
        return "$min to $max"
    }
    return [expr {$min ne "" ? "at least $min" : "at most $max"}]
}

# runs

# -1.47e-3 as the card writes it
proc bias_tc::case_name {tc1} {
    if {$tc1 eq "none"} {
        return none
    }
    regsub {e([-+])0*([0-9])} [format %.2e $tc1] {e\1\2} name
    return [regsub {e\+} $name e]
}

# every run of the study: the bias bench, the copy of R and the quiescent
# bench, for each coefficient at every corner
proc bias_tc::plan {coefficients} {
    variable root
    variable folder
    variable benches
    set spice [file join $root build spice]
    set bias_path [file join $spice bias.spice]
    set comparators {}
    foreach cell {ubc_n ubc_p} {
        lappend comparators [file join $spice $cell.spice]
    }
    set bias_bench [deck tb_bias.spice]
    set quiescent_bench [deck tb_quiescent.spice]
    set resistor [core_resistor [matching::read_text $bias_path]]

    set runs {}
    foreach tc1 [concat none [dict get $coefficients tc1]] {
        foreach corner [dict keys $matching::corners] {
            set case [case_name $tc1]
            set cells [study_bias $bias_path $coefficients $tc1 $corner]
            set cells_path [file join $folder cells ${case}_$corner.spice]
            file mkdir [file dirname $cells_path]
            matching::write_text $cells_path $cells
            foreach bench [dict keys $benches] {
                switch -- $bench {
                    bias {set text $cells; set body $bias_bench}
                    ir {set text $cells; set body [ir_body $bias_bench $resistor]}
                    quiescent {
                        set text [runaway::merge [concat [list $cells_path] $comparators]]
                        set body $quiescent_bench
                    }
                }
                lappend runs [dict create case $case corner $corner bench $bench cells $text body $body \
                    names [dict get $benches $bench names] \
                    folder [file join $folder $case $corner $bench]]
            }
        }
    }
    return $runs
}

# one run, in a process of its own
proc bias_tc::job {folder} {
    set job [matching::read_text [file join $folder job.tcl]]
    set result [matching::simulate [file join $folder sim] [dict get $job title] \
        [matching::read_text [file join $folder header.spice]] \
        [matching::read_text [file join $folder cells.spice]] \
        [matching::read_text [file join $folder body.spice]] [dict get $job names]]
    matching::write_text [file join $folder result.tcl] $result
}

proc bias_tc::launch {run} {
    variable script
    variable channels
    set folder [dict get $run folder]
    file delete -force $folder
    file mkdir $folder
    matching::write_text [file join $folder header.spice] [matching::header [dict get $run corner]]
    matching::write_text [file join $folder cells.spice] [dict get $run cells]
    matching::write_text [file join $folder body.spice] [dict get $run body]
    matching::write_text [file join $folder job.tcl] [list \
        title "bias_tc [dict get $run case] [dict get $run corner] [dict get $run bench]" \
        names [dict get $run names]]
    set channel [open |[list [info nameofexecutable] $script -job $folder 2>@1] r]
    fconfigure $channel -blocking 0
    dict set channels $channel [dict create run $run output ""]
    fileevent $channel readable [list bias_tc::collect $channel]
}

proc bias_tc::collect {channel} {
    variable channels
    variable results
    variable finished
    dict set channels $channel output "[dict get $channels $channel output][read $channel]"
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set failed [catch {close $channel} message]
    set entry [dict get $channels $channel]
    dict unset channels $channel
    set run [dict get $entry run]
    set path [file join [dict get $run folder] result.tcl]
    if {$failed || ![file isfile $path]} {
        set output [string trim [dict get $entry output]]
        dict set run error [expr {$output eq "" ? $message : $output}]
    } else {
        dict set run result [matching::read_text $path]
    }
    lappend results $run
    incr finished
}

# an error in a handler would leave the study waiting
proc bias_tc::fatal {message options} {
    puts stderr "bias_tc: $message"
    exit 1
}

proc bias_tc::run_all {runs} {
    variable workers
    variable channels
    variable results
    variable finished
    interp bgerror {} bias_tc::fatal
    set channels [dict create]
    set results {}
    set finished 0
    set queue $runs
    while {$finished < [llength $runs]} {
        while {[dict size $channels] < $workers && [llength $queue] > 0} {
            launch [lindex $queue 0]
            set queue [lrange $queue 1 end]
        }
        vwait bias_tc::finished
    }
    return $results
}

# figures of every run keyed by case, corner and figure; a failed run or a
# missing figure fails
proc bias_tc::figures {results} {
    set figures [dict create]
    foreach run $results {
        set where "[dict get $run case] [dict get $run corner] [dict get $run bench]"
        if {[dict exists $run error]} {
            error "run $where could not be made: [dict get $run error]"
        }
        foreach name [dict get $run names] {
            if {[catch {matching::figure [dict get $run result] $name} value]} {
                error "run $where: $value"
            }
            dict set figures [dict get $run case] [dict get $run corner] $name $value
        }
    }
    dict for {case corners} $figures {
        dict for {corner values} $corners {
            if {![dict exists $values ns_v]} {
                continue
            }
            set ns [dict get $values ns_v]
            set ir [dict get $values ir_na]
            if {!($ir > 0)} {
                error "run $case $corner ir: IR reads $ir nA"
            }
            dict set figures $case $corner r_mohm [expr {1e3 * $ns / $ir}]
        }
    }
    return $figures
}

# the record

proc bias_tc::origin {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        error "cannot name the commit: $commit"
    }
    set sources {xschem arotile primitives design studies/bias_tc.tcl studies/passives.tcl
        studies/matching.tcl studies/runaway.tcl signoff}
    if {[catch {exec git -C $root status --porcelain -- {*}$sources} changes]} {
        error "cannot read the state of the sources: $changes"
    }
    if {$changes ne ""} {
        append commit " with uncommitted changes"
    }
    return $commit
}

proc bias_tc::write_record {figures coefficients resistor line_count} {
    variable record
    variable rows
    variable limit_files
    set cases [concat none [lmap tc1 [dict get $coefficients tc1] {case_name $tc1}]]
    set limits [read_rows $limit_files]
    set corners [dict keys $matching::corners]

    set text "Drawn bias with the body coefficient of res_xhigh_po applied, generated by\n"
    append text "studies/bias_tc.tcl (tclsh studies/bias_tc.tcl) on [origin]. The netlists\n"
    append text "build/spice/bias.spice, ubc_n.spice and ubc_p.spice and the benches\n"
    append text "tb_bias.spice and tb_quiescent.spice are those of make build.\n\n"

    append text "The combined kit gives the body of res_xhigh_po no temperature coefficient\n"
    append text "(arotile:models:res_xhigh_po_tc on signoff/pending). The study copy of the\n"
    append text "bias multiplies the length of each of its $line_count res_xhigh_po lines by\n"
    append text [format "1 + tc1 (T - %g) + tc2 (T - %g)^2 with tc2 = %g. This scales the body,\n" \
        [dict get $coefficients tnom] [dict get $coefficients tnom] [dict get $coefficients tc2]]
    append text "and the heads keep the coefficients that ngspice applies to them. The case\n"
    append text "none is the netlist as drawn. Every run takes the corner's header of\n"
    append text "studies/matching.tcl, signoff/options.spice included, and one thread.\n\n"

    append text [format "%-8s %6s" corner temp]
    foreach tc1 [dict get $coefficients tc1] {
        append text [format " %12s" [case_name $tc1]]
    }
    append text "   length factor\n"
    foreach corner $corners {
        append text [format "%-8s %4d C" $corner [dict get $matching::corners $corner temp]]
        foreach tc1 [dict get $coefficients tc1] {
            append text [format " %12.6f" [factor $coefficients $tc1 $corner]]
        }
        append text \n
    }

    append text "\nIR is the voltage across R (v(xbias.ns)) over R. It is read as the current\n"
    append text "of a copy of R ([lindex $resistor end]) held at that voltage beside the bias\n"
    append text "bench's operating point, every output at half the supply, and r_mohm is the\n"
    append text "quotient. The output currents, ratio errors and wake_ir_v come from the bias\n"
    append text "bench, iq_ua from the quiescent bench with the comparators as drawn. The\n"
    append text "limits are the spec rows of\n[join $limit_files { and }],\n"
    append text "and a figure past its row is marked FAIL.\n\n"

    append text [format "%-12s %-8s %-16s %-13s" figure corner row limit]
    foreach case $cases {
        append text [format " %14s" $case]
    }
    append text \n
    set misses {}
    foreach {figure bench style limited} $rows {
        foreach corner $corners {
            set row ""
            set bounds ""
            if {$limited} {
                lassign [limit $limits $bench.$figure $corner] row min max
                set bounds [bounds_text $min $max]
            }
            append text [format "%-12s %-8s %-16s %-13s" $figure $corner $row $bounds]
            foreach case $cases {
                set value [dict get $figures $case $corner $figure]
                set mark ""
                if {$row ne "" && ![within $value $min $max]} {
                    set mark " FAIL"
                    lappend misses "$row at $corner with $case"
                }
                append text [format " %9s%-5s" [format $style $value] $mark]
            }
            set text "[string trimright $text]\n"
        }
    }
    if {$misses eq ""} {
        append text "\nEvery figure is within its row for every case.\n"
    } else {
        append text "\nPast their rows: [join $misses {, }].\n"
    }
    matching::write_text $record $text
    return $text
}

proc bias_tc::study {} {
    variable root
    variable folder
    file delete -force $folder
    file mkdir $folder
    set coefficients [coefficients]
    set bias_text [matching::read_text [file join $root build spice bias.spice]]
    set resistor [core_resistor $bias_text]
    set line_count [llength [lengths $bias_text]]
    set figures [figures [run_all [plan $coefficients]]]
    return [write_record $figures $coefficients $resistor $line_count]
}

if {[info exists argv0] && [file normalize $argv0] eq $bias_tc::script} {
    if {[lindex $argv 0] eq "-job"} {
        if {[catch {bias_tc::job [lindex $argv 1]} message]} {
            puts stderr $message
            exit 1
        }
        exit 0
    }
    if {[llength $argv] != 0} {
        puts stderr "usage: tclsh studies/bias_tc.tcl"
        exit 1
    }
    if {[catch {puts -nonewline [bias_tc::study]} message]} {
        puts stderr "bias_tc: $message"
        exit 1
    }
    exit 0
}
