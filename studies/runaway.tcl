#!/usr/bin/env tclsh
# Runaway of the doubler's transient, judged on every node, for the
# comparators as drawn and for the control cells of 0c58dd9. Run from the
# project root after make build:
#   tclsh studies/runaway.tcl ?-workers N? ?-set NAME? ?-corner NAME? ?-samples LIST?
#   tclsh studies/runaway.tcl -record
# Every run keeps its verdict under build/study/runaway, and the record
# studies/runaway.txt is written from all verdicts whose inputs are still
# those of the tree, so that sets and corners can be run apart.

source [file join [file dirname [file normalize [info script]]] matching.tcl]

namespace eval runaway {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable script [file normalize [info script]]
    variable blocks {ubc_n ubc_p bias}
    variable switches {sw_n5v_w7_l050_nf8_c2 sw_p5v_w11_l050_nf8_c4}
    variable figures {vce_pct pce_pct reverse_pct vout_change_pct}
    variable stop_time 8e-3
    variable source_node source

    # name, cells, maximum step, mismatch samples at each corner
    variable sets {
        drawn    {cells drawn    step 1u    samples 40}
        inverted {cells inverted step 1u    samples 8}
        fine     {cells drawn    step 0.25u samples 8}
        control  {cells control  step 1u    samples 8}
    }

    # bounds of the judge, in V
    variable rail_margin 0.5
    variable vout_margin 0.01
}

proc runaway::read_text {path} {
    return [matching::read_text $path]
}

proc runaway::write_text {path text} {
    matching::write_text $path $text
}

# raw files

# Reads an ngspice binary raw file point by point and keeps each vector's
# least and greatest value; the file is never held whole. Fails on a file
# that is not a whole real transient.
proc runaway::scan_raw {path} {
    if {![file isfile $path]} {
        error "no raw file $path"
    }
    set channel [open $path rb]
    try {
        set header [dict create]
        set names {}
        set types {}
        set section header
        while {1} {
            if {[gets $channel line] < 0} {
                error "$path ends inside its header"
            }
            set line [string trimright $line \r]
            if {$section eq "variables"} {
                if {[regexp {^Binary:\s*$} $line]} {
                    break
                }
                if {![regexp {^\s+(\d+)\s+(\S+)\s+(\S+)} $line -> index name type]} {
                    error "$path has a garbled variable line '$line'"
                }
                if {$index != [llength $names]} {
                    error "$path lists variable $index out of order"
                }
                lappend names [string tolower $name]
                lappend types $type
                continue
            }
            if {[regexp {^Variables:\s*$} $line]} {
                set section variables
            } elseif {[regexp {^(Values|Binary):} $line]} {
                error "$path has no variable list before its data"
            } elseif {[regexp {^([^:]+):\s*(.*)$} $line -> key value]} {
                dict set header $key $value
            } else {
                error "$path has a garbled header line '$line'"
            }
        }
        foreach key {Plotname Flags {No. Variables} {No. Points}} {
            if {![dict exists $header $key]} {
                error "$path has no '$key' line"
            }
        }
        if {[dict get $header Plotname] ne "Transient Analysis"} {
            error "$path holds '[dict get $header Plotname]', not a transient"
        }
        if {[dict get $header Flags] ne "real"} {
            error "$path has flags '[dict get $header Flags]', not real"
        }
        set count [dict get $header {No. Variables}]
        set points [dict get $header {No. Points}]
        if {![string is integer -strict $count] || ![string is integer -strict $points]} {
            error "$path has a garbled count of variables or points"
        }
        if {$count != [llength $names] || $count < 2} {
            error "$path announces $count variables and lists [llength $names]"
        }
        if {[lindex $names 0] ne "time" || $points < 1} {
            error "$path has no time scale or no points"
        }

        # one point at a time
        set size [expr {8 * $count}]
        set previous -Inf
        for {set point 0} {$point < $points} {incr point} {
            set data [read $channel $size]
            if {[string length $data] != $size} {
                error "$path is truncated at point $point of $points"
            }
            binary scan $data q$count values
            set time [lindex $values 0]
            if {!($time >= $previous)} {
                error "$path has time $time after $previous at point $point"
            }
            set previous $time
            if {$point == 0} {
                set first $values
                set lows $values
                set highs $values
                set invalid [lrepeat $count 0]
                set vout_after -Inf
                set vout_index [lsearch -exact $names v(vout)]
                if {$vout_index < 0} {
                    error "$path has no v(vout)"
                }
                continue
            }
            set newlows {}
            set newhighs {}
            set index 0
            foreach value $values low $lows high $highs {
                if {$value < $low} {
                    set low $value
                } elseif {$value > $high} {
                    set high $value
                } elseif {!($value == $value)} {
                    lset invalid $index 1
                }
                lappend newlows $low
                lappend newhighs $high
                incr index
            }
            set lows $newlows
            set highs $newhighs
            set vout [lindex $values $vout_index]
            if {$time > 0 && ($vout > $vout_after || !($vout == $vout))} {
                set vout_after $vout
            }
        }
        if {[read $channel 1] ne ""} {
            error "$path holds more than its $points points"
        }
    } finally {
        close $channel
    }
    # NaN in the first point is caught here
    foreach value $first index [lsearch -all $names *] {
        if {!($value == $value)} {
            lset invalid $index 1
        }
    }
    return [dict create names $names types $types points $points end [lindex $highs 0] \
        first $first lows $lows highs $highs invalid $invalid vout_after $vout_after]
}

proc runaway::value {summary key name} {
    set index [lsearch -exact [dict get $summary names] $name]
    if {$index < 0} {
        error "the raw file has no $name"
    }
    return [lindex [dict get $summary $key] $index]
}

# the judge

# Judges a scanned raw file: reasons for a runaway (empty when none), and
# the node that comes nearest to its bound or furthest past it
proc runaway::judge {summary vp stop_time} {
    variable rail_margin
    variable vout_margin
    variable source_node
    set reasons {}

    set end [dict get $summary end]
    if {$end < $stop_time * (1 - 1e-6)} {
        lappend reasons [format "stopped at %.6g ms" [expr {1e3 * $end}]]
    }

    # rails: GND and the highest of VOUT, VDD and VS over the run
    set top -Inf
    foreach name {v(vout) v(vdd) v(vs)} {
        set high [value $summary highs $name]
        if {$high > $top} {
            set top $high
        }
    }
    set floor [expr {-$rail_margin}]
    set ceiling [expr {$top + $rail_margin}]

    set worst ""
    set worst_excursion -Inf
    set past {}
    foreach name [dict get $summary names] type [dict get $summary types] \
        low [dict get $summary lows] high [dict get $summary highs] invalid [dict get $summary invalid] {
        if {$type ne "voltage" || $name eq "v($source_node)"} {
            continue
        }
        if {$invalid} {
            set side "not a number"
            set excursion Inf
        } elseif {$floor - $low >= $high - $ceiling} {
            set side low
            set excursion [expr {$floor - $low}]
        } else {
            set side high
            set excursion [expr {$high - $ceiling}]
        }
        if {$excursion > 0} {
            lappend past $name
        }
        # equal excursions go to the first name in order, so the pick does
        # not depend on the file's order
        if {$excursion > $worst_excursion || ($excursion == $worst_excursion && $name < $worst)} {
            set worst $name
            set worst_side $side
            set worst_excursion $excursion
        }
    }
    if {$worst eq ""} {
        error "the raw file has no node to judge"
    }
    if {[llength $past] > 0} {
        lappend reasons "[plural [llength $past] node] past the rails"
    }

    set start [value $summary first v(vout)]
    set vout_after [dict get $summary vout_after]
    if {!($start == $start)} {
        set start Inf
    }
    set limit [expr {max(2 * $vp, $start) + $vout_margin}]
    if {!($vout_after == $vout_after) || $start == Inf} {
        lappend reasons "VOUT is not a number"
    } elseif {$vout_after > $limit} {
        lappend reasons [format "VOUT reached %.4g V, bound %.4g V" $vout_after $limit]
    }
    return [dict create reasons $reasons worst $worst side $worst_side excursion $worst_excursion \
        floor $floor ceiling $ceiling vout_limit $limit vout_after $vout_after]
}

# a run: ngspice's exit and log, then the raw file
proc runaway::verdict {result raw vp stop_time} {
    variable figures
    set reasons {}
    set status [dict get $result status]
    set errors [lsearch -all -inline -regexp [split [dict get $result log] \n] {(?i)^\s*error|error:}]
    if {$status != 0 || [llength $errors] > 0} {
        set line [lindex $errors 0]
        if {$line eq ""} {
            set line "exit status $status"
        }
        lappend reasons "ngspice: [string trim $line]"
    }
    if {![file isfile $raw]} {
        # a deck that fails before its transient is no runaway
        if {[llength $reasons] > 0} {
            error "ngspice wrote no raw file: [lindex $reasons 0]"
        }
        error "ngspice wrote no raw file $raw"
    }
    set started [clock milliseconds]
    set judged [judge [scan_raw $raw] $vp $stop_time]
    set judge_seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set reasons [concat $reasons [dict get $judged reasons]]

    set values [dict create]
    if {[llength $reasons] == 0} {
        foreach name $figures {
            if {[catch {matching::figure $result $name} value]} {
                error "no runaway reason and no figures: $value"
            }
            dict set values $name $value
        }
    }
    return [dict merge $judged [dict create reasons $reasons figures $values \
        raw_bytes [file size $raw] judge_seconds $judge_seconds]]
}

# cells

# subcircuits of several netlists, each once; a name defined twice with
# different contents fails
proc runaway::merge {paths} {
    set named {}
    foreach path $paths {
        if {![file isfile $path]} {
            error "missing netlist $path"
        }
        lappend named $path [read_text $path]
    }
    return [merge_texts $named]
}

# the same for netlist texts, each given with the name that errors use
proc runaway::merge_texts {named} {
    set seen [dict create]
    set text ""
    foreach {label netlist} $named {
        set inside ""
        foreach line [split $netlist \n] {
            if {$inside eq ""} {
                if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
                    set inside $name
                    set block "$line\n"
                } elseif {![regexp {^\s*(\*.*)?$} $line]} {
                    error "$label has a line outside any subcircuit: $line"
                }
                continue
            }
            append block "$line\n"
            if {[regexp -nocase {^\.ends\M} $line]} {
                if {![dict exists $seen $inside]} {
                    dict set seen $inside $block
                    append text $block
                } elseif {[dict get $seen $inside] ne $block} {
                    error "$inside is defined differently in $label"
                }
                set inside ""
            }
        }
        if {$inside ne ""} {
            error "$label ends inside subcircuit $inside"
        }
    }
    return $text
}

# The study's copy of the bias with both ratios inverted. COMP1's two
# sources trade outputs, so IBN2 : IBN1 becomes 3 : 4. COMP2's IBP2 source
# keeps 3 of every 4 of its fingers and the IBP1 sink widens by 4 : 3, so
# IBP2 : IBP1 goes from 6 : 4.5 units to 4.5 : 6.
proc runaway::invert_bias {text} {
    set lines [split $text \n]
    set top [lsearch -regexp $lines {^\.subckt\s+bias\s}]
    set bottom [lsearch -start $top -regexp $lines {^\.ends}]
    if {$top < 0 || $bottom < 0} {
        error "the bias netlist has no bias subcircuit"
    }
    set devices {}
    for {set index $top} {$index < $bottom} {incr index} {
        set line [lindex $lines $index]
        if {[regexp -nocase {^x} $line]} {
            lappend devices $index $line
        }
    }
    one_device $devices IBN1 0 n1_index n1_line
    one_device $devices IBN2 0 n2_index n2_line
    one_device $devices IBP2 0 p2_index p2_line
    one_device $devices IBP1 1 p1_index p1_line
    lset lines $n1_index [lreplace $n1_line 1 1 IBN2]
    lset lines $n2_index [lreplace $n2_line 1 1 IBN1]

    # IBP2's cascode sits on its source's drain
    set cascode_source [lindex $p2_line 3]
    one_device $devices $cascode_source 0 source_index source_line
    set source_cell [lindex $source_line end]
    if {![regexp {^(p5v_w\S+_l\S+_nf)(\d+)(_ring)?$} $source_cell -> stem fingers ring]} {
        error "IBP2's source $source_cell is no arotile::mos cell"
    }
    if {$fingers % 4 != 0} {
        error "IBP2's source has $fingers fingers, which 3 : 4 does not divide"
    }
    set source_text [subcircuit $text $source_cell]
    set kept [expr {$fingers * 3 / 4}]
    set source_new $stem$kept${ring}_inverted
    set body [lrange [split [string trimright $source_text \n] \n] 1 end-1]
    if {[llength $body] != $fingers} {
        error "$source_cell has [llength $body] lines for $fingers fingers"
    }
    regexp {^\.subckt\s+\S+(.*)$} [lindex [split $source_text \n] 0] -> ports
    set source_text [join [list ".subckt $source_new$ports" {*}[lrange $body 0 $kept-1] .ends] \n]
    lset lines $source_index [lreplace $source_line end end $source_new]

    set mirror_cell [lindex $p1_line end]
    set mirror_text [subcircuit $text $mirror_cell]
    if {![regexp -line {^(XOUT\s.*\sw=)([0-9.]+)(\s.*)$} $mirror_text -> before width after]} {
        error "the IBP1 mirror $mirror_cell has no XOUT line with a width"
    }
    set mirror_new ${mirror_cell}_inverted
    set width [format %g [expr {$width * 4.0 / 3}]]
    regsub -line {^XOUT\s.*$} $mirror_text "$before$width$after" mirror_text
    regsub {^\.subckt\s+\S+} $mirror_text ".subckt $mirror_new" mirror_text
    lset lines $p1_index [lreplace $p1_line end end $mirror_new]
    return "[join $lines \n]\n$source_text\n$mirror_text"
}

# the one device of the bias with the given net at a port
proc runaway::one_device {devices net port index_name line_name} {
    upvar 1 $index_name index $line_name line
    set found {}
    foreach {row text} $devices {
        if {[lindex $text [expr {$port + 1}]] eq $net} {
            lappend found $row $text
        }
    }
    if {[llength $found] != 2} {
        error "the bias has [expr {[llength $found] / 2}] devices with $net at port $port"
    }
    lassign $found index line
}

proc runaway::subcircuit {text name} {
    set block ""
    foreach line [split $text \n] {
        if {$block eq ""} {
            if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> found] && $found eq $name} {
                set block $line\n
            }
        } else {
            append block $line\n
            if {[regexp -nocase {^\.ends\M} $line]} {
                return $block
            }
        }
    }
    error "no subcircuit $name"
}

# the cells of a set, as one netlist
proc runaway::cells {kind} {
    variable root
    variable blocks
    variable switches
    set built [file join $root build spice]
    switch -- $kind {
        drawn - inverted {set folder $built}
        control {set folder [file join $root tests cases runaway]}
        default {error "unknown cells $kind"}
    }
    set paths {}
    foreach block $blocks {
        lappend paths [file join $folder $block.spice]
    }
    foreach switch $switches {
        lappend paths [file join $built $switch.spice]
    }
    set text [merge $paths]
    if {$kind eq "inverted"} {
        set text [invert_bias $text]
    }
    return $text
}

# the commit that a set's cells come from
proc runaway::origin {kind} {
    variable root
    if {$kind eq "control"} {
        set first [lindex [split [read_text [file join $root tests cases runaway bias.spice]] \n] 0]
        if {![regexp {at ([0-9a-f]{7,40})\s*$} $first -> commit]} {
            error "the control's bias.spice does not name its commit"
        }
        return $commit
    }
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        error "cannot name the commit of the cells: $commit"
    }
    set sources {xschem/ubc_n.sch xschem/ubc_p.sch xschem/bias.sch arotile primitives design}
    if {[catch {exec git -C $root status --porcelain -- {*}$sources} changes]} {
        error "cannot read the state of the cells' sources: $changes"
    }
    if {$changes ne ""} {
        append commit " with uncommitted changes"
    }
    return $commit
}

# the bias's output currents at an operating point, every output held at
# half the supply
proc runaway::bias_ratios {folder corner cells} {
    set body {
vsupply supply 0 {vdd}
xbias supply 0 ibn1 ibn2 ibp1 ibp2 bias
vibn1 ibn1 0 {vdd/2}
vibn2 ibn2 0 {vdd/2}
vibp1 supply ibp1 {vdd/2}
vibp2 ibp2 0 {vdd/2}
.control
set num_threads=1
op
let ratio_n = i(vibn2) / i(vibn1)
let ratio_p = i(vibp2) / i(vibp1)
echo "ratio_n = $&ratio_n"
echo "ratio_p = $&ratio_p"
.endc
.end
}
    set result [matching::simulate $folder "bias ratios $corner" [matching::header $corner] $cells \
        $body {ratio_n ratio_p}]
    return [list [matching::figure $result ratio_n] [matching::figure $result ratio_p]]
}

proc runaway::ratio_line {corner ratios} {
    return [format "%-7s IBN2 : IBN1 = %.4f, IBP2 : IBP1 = %.4f as drawn, %.4f and %.4f inverted" \
        $corner {*}[dict get $ratios drawn] {*}[dict get $ratios inverted]]
}

# the bench

proc runaway::bench {} {
    variable root
    set path [file join $root build benches tb_runaway.spice]
    if {![file isfile $path]} {
        error "missing deck $path (make build netlists it)"
    }
    set lines [split [read_text $path] \n]
    return [join [lrange $lines 1 end] \n]
}

# the sine's amplitude, read from the bench's own source
proc runaway::amplitude {body} {
    variable source_node
    if {![regexp -line -nocase "^vsource\\s+$source_node\\s+0\\s+sin\\(\\s*0\\s+(\\S+)\\s" $body -> vp]} {
        error "the bench has no sine source vsource on $source_node"
    }
    return $vp
}

proc runaway::header {corner sample step} {
    set seed [expr {$sample == 0 ? "" : $sample}]
    return "[matching::header $corner $seed].control\nset max_step=$step\n.endc\n"
}

# one run, in a process of its own
proc runaway::job {folder} {
    variable figures
    variable stop_time
    set job [read_text [file join $folder job.tcl]]
    set started [clock milliseconds]
    set result [matching::simulate [file join $folder sim] [dict get $job title] \
        [read_text [file join $folder header.spice]] [read_text [file join $folder cells.spice]] \
        [read_text [file join $folder body.spice]] $figures]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    # a raw file that could not be judged stays for a look
    set raw [file join $folder sim runaway.raw]
    set verdict [verdict $result $raw [dict get $job vp] $stop_time]
    file delete $raw
    dict set verdict sim_seconds $seconds
    return $verdict
}

# the study

proc runaway::identity {header cells body} {
    return [format %08x%08x%08x [zlib crc32 $header] [zlib crc32 $cells] [zlib crc32 $body]]
}

proc runaway::sample_name {sample} {
    return [expr {$sample == 0 ? "nominal" : $sample}]
}

# every planned run: set, corner, sample, folder and the inputs' identity
proc runaway::plan {chosen_sets chosen_corners chosen_samples} {
    variable root
    variable sets
    set body [bench]
    set runs {}
    foreach set $chosen_sets {
        set options [dict get $sets $set]
        set cells [cells [dict get $options cells]]
        foreach corner $chosen_corners {
            for {set sample 0} {$sample <= [dict get $options samples]} {incr sample} {
                if {$chosen_samples ne "" && $sample ni $chosen_samples} {
                    continue
                }
                set header [header $corner $sample [dict get $options step]]
                lappend runs [dict create set $set corner $corner sample $sample \
                    step [dict get $options step] header $header cells $cells body $body \
                    identity [identity $header $cells $body] \
                    folder [file join $root build study runaway $set $corner [sample_name $sample]]]
            }
        }
    }
    return $runs
}

proc runaway::launch {run} {
    variable script
    variable channels
    variable outputs
    set folder [dict get $run folder]
    file delete -force $folder
    file mkdir $folder
    write_text [file join $folder header.spice] [dict get $run header]
    write_text [file join $folder cells.spice] [dict get $run cells]
    write_text [file join $folder body.spice] [dict get $run body]
    set title "runaway [dict get $run set] [dict get $run corner] [sample_name [dict get $run sample]]"
    write_text [file join $folder job.tcl] [list title $title vp [amplitude [dict get $run body]]]
    set channel [open |[list [info nameofexecutable] $script -job $folder 2>@1] r]
    fconfigure $channel -blocking 0
    dict set channels $channel $run
    dict set outputs $channel ""
    fileevent $channel readable [list runaway::collect $channel]
}

proc runaway::collect {channel} {
    variable channels
    variable outputs
    variable finished
    dict append outputs $channel [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    catch {close $channel} message
    set run [dict get $channels $channel]
    set output [string trim [dict get $outputs $channel]]
    dict unset channels $channel
    dict unset outputs $channel
    set folder [dict get $run folder]
    set path [file join $folder verdict.tcl]
    if {![file isfile $path]} {
        write_text $path [list identity [dict get $run identity] error \
            [expr {$output eq "" ? $message : $output}]]
    }
    puts [line $run [read_text $path]]
    flush stdout
    incr finished
}

# an error in a worker's handler would leave the study waiting
proc runaway::fatal {message options} {
    puts stderr "runaway: $message"
    exit 1
}

proc runaway::run_all {runs workers} {
    variable channels
    variable outputs
    variable finished
    interp bgerror {} runaway::fatal
    set channels [dict create]
    set outputs [dict create]
    set finished 0
    set queue $runs
    set total [llength $runs]
    while {$finished < $total} {
        while {[dict size $channels] < $workers && [llength $queue] > 0} {
            launch [lindex $queue 0]
            set queue [lrange $queue 1 end]
        }
        vwait runaway::finished
    }
}

# one line of the record
proc runaway::line {run verdict} {
    set fields [list [dict get $run set] [dict get $run corner] [sample_name [dict get $run sample]]]
    if {[dict exists $verdict error]} {
        return [format "%-8s %-7s %-7s ERROR %s" {*}$fields [dict get $verdict error]]
    }
    set reasons [dict get $verdict reasons]
    set worst [format "%s %s %+.4g V" [dict get $verdict worst] [dict get $verdict side] \
        [dict get $verdict excursion]]
    set timing [format "%.1f s, judged in %.1f s, raw %.1f MB" [dict get $verdict sim_seconds] \
        [dict get $verdict judge_seconds] [expr {[dict get $verdict raw_bytes] / 1e6}]]
    if {[llength $reasons] > 0} {
        return [format "%-8s %-7s %-7s yes   %s; worst node %s; %s" {*}$fields \
            [join $reasons {; }] $worst $timing]
    }
    set values [dict get $verdict figures]
    return [format "%-8s %-7s %-7s no    worst node %s; vce %.3f %%, pce %.3f %%, reverse %.4g %%, last cycle %+.4f %%; %s" \
        {*}$fields $worst [dict get $values vce_pct] [dict get $values pce_pct] \
        [dict get $values reverse_pct] [dict get $values vout_change_pct] $timing]
}

# the record, from every run of the whole plan that has a verdict for its
# present inputs
proc runaway::record {path} {
    variable root
    variable sets
    set corners [dict keys $matching::corners]
    set lines {}
    set counts {}
    set control_runs 0
    set control_runaways 0
    set errors 0
    foreach run [plan [dict keys $sets] $corners ""] {
        set file [file join [dict get $run folder] verdict.tcl]
        set key [list [dict get $run set] [dict get $run step] [dict get $run corner]]
        if {![dict exists $counts $key]} {
            dict set counts $key {runs 0 runaways 0 errors 0 missing 0}
        }
        set verdict ""
        if {[file isfile $file]} {
            set verdict [read_text $file]
            if {[dict get $verdict identity] ne [dict get $run identity]} {
                set verdict ""
            }
        }
        if {$verdict eq ""} {
            dict set counts $key missing [expr {[dict get $counts $key missing] + 1}]
            continue
        }
        lappend lines [line $run $verdict]
        dict set counts $key runs [expr {[dict get $counts $key runs] + 1}]
        if {[dict exists $verdict error]} {
            dict set counts $key errors [expr {[dict get $counts $key errors] + 1}]
            incr errors
        } elseif {[llength [dict get $verdict reasons]] > 0} {
            dict set counts $key runaways [expr {[dict get $counts $key runaways] + 1}]
            if {[dict get $run set] eq "control"} {
                incr control_runaways
            }
        }
        if {[dict get $run set] eq "control" && ![dict exists $verdict error]} {
            incr control_runs
        }
    }

    set text "Runaway study of the doubler, written by studies/runaway.tcl.\n\n"
    foreach set [dict keys $sets] {
        set options [dict get $sets $set]
        set kind [dict get $options cells]
        set from [expr {$kind eq "control" ? "tests/cases/runaway" : "build/spice"}]
        append text [format "%-8s cells %s of %s (%s), maximum step %s, nominal and %d samples a corner\n" \
            $set $kind [origin $kind] $from [dict get $options step] [dict get $options samples]]
    }
    set ratio_lines {}
    foreach corner $corners {
        set file [file join $root build study runaway ratios_$corner.tcl]
        if {[file isfile $file]} {
            set ratios [read_text $file]
            if {[dict get $ratios identity] == [zlib crc32 [cells inverted]]} {
                lappend ratio_lines [ratio_line $corner $ratios]
            }
        }
    }
    append text "\nThe inverted copy trades COMP1's two sources between IBN1 and IBN2, keeps three\n"
    append text "of every four fingers of COMP2's IBP2 source and widens the output device of\n"
    append text "the IBP1 sink by 4 : 3.\n"
    if {[llength $ratio_lines] > 0} {
        append text "Bias ratios at an operating point, every output at half the supply:\n"
        append text "[join $ratio_lines \n]\n"
    }
    append text "\nA run has run away when a node leaves GND - 0.5 V to 0.5 V over the highest\n"
    append text "of VOUT, VDD and VS, when VOUT passes the larger of 2 Vp and its start by\n"
    append text "10 mV, or when ngspice stops early or on an error.\n\n"
    append text [format "%-8s %-6s %-8s %5s %9s %7s %8s\n" set step corner runs runaways errors "not run"]
    dict for {key count} $counts {
        append text [format "%-8s %-6s %-8s %5d %9d %7d %8d\n" {*}$key {*}[dict values $count]]
    }
    append text \n
    set waiting 0
    dict for {key count} $counts {
        incr waiting [lindex [dict values $count] end]
    }
    set so_far [expr {$waiting > 0 ? " judged so far" : ""}]
    if {$control_runs > 0 && $control_runaways == 0} {
        append text "The control showed no runaway in the [plural $control_runs run]$so_far, so\n"
        append text "the study cannot show that the cells as drawn cure it.\n\n"
    } elseif {$control_runs > 0} {
        append text "The control ran away in $control_runaways of the [plural $control_runs run]$so_far.\n\n"
    }
    append text "[join $lines \n]\n"
    write_text $path $text
    return $errors
}

proc runaway::plural {count noun} {
    return "$count $noun[expr {$count == 1 ? {} : {s}}]"
}

proc runaway::main {arguments} {
    variable root
    variable sets
    set workers ""
    set chosen_sets [dict keys $sets]
    set chosen_corners [dict keys $matching::corners]
    set chosen_samples ""
    if {$arguments eq "-record"} {
        set errors [record [file join $root studies runaway.txt]]
        if {$errors > 0} {
            error "[plural $errors run] could not be judged; see studies/runaway.txt"
        }
        return
    }
    foreach {option value} $arguments {
        switch -- $option {
            -workers {set workers $value}
            -set {set chosen_sets [split $value ,]}
            -corner {set chosen_corners [split $value ,]}
            -samples {set chosen_samples [samples $value]}
            default {error "unknown option $option"}
        }
    }
    if {[llength $arguments] % 2 != 0} {
        error "option [lindex $arguments end] has no value"
    }
    foreach set $chosen_sets {
        if {![dict exists $sets $set]} {
            error "unknown set $set (known: [join [dict keys $sets] {, }])"
        }
    }
    foreach corner $chosen_corners {
        if {![dict exists $matching::corners $corner]} {
            error "unknown corner $corner (known: [join [dict keys $matching::corners] {, }])"
        }
    }
    if {$workers eq ""} {
        set workers [exec nproc]
    }
    if {![string is integer -strict $workers] || $workers < 1} {
        error "workers must be a whole number of 1 or more, got $workers"
    }

    # the inverted copy's ratios, beside the drawn ones
    if {"inverted" in $chosen_sets} {
        foreach corner $chosen_corners {
            set ratios [dict create identity [zlib crc32 [cells inverted]]]
            foreach kind {drawn inverted} {
                dict set ratios $kind [bias_ratios [file join $root build study runaway bias_$kind $corner] \
                    $corner [cells $kind]]
            }
            write_text [file join $root build study runaway ratios_$corner.tcl] $ratios
            puts [ratio_line $corner $ratios]
        }
    }
    run_all [plan $chosen_sets $chosen_corners $chosen_samples] $workers
    set errors [record [file join $root studies runaway.txt]]
    if {$errors > 0} {
        error "[plural $errors run] could not be judged; see studies/runaway.txt"
    }
}

# 0, 1-8 or 0,3,5
proc runaway::samples {text} {
    set samples {}
    foreach part [split $text ,] {
        if {[regexp {^(\d+)-(\d+)$} $part -> first last]} {
            for {set sample $first} {$sample <= $last} {incr sample} {
                lappend samples $sample
            }
        } elseif {[string is digit -strict $part]} {
            lappend samples [scan $part %d]
        } else {
            error "garbled sample list $text"
        }
    }
    return $samples
}

if {[info exists argv0] && [file normalize $argv0] eq $runaway::script} {
    if {[lindex $argv 0] eq "-job"} {
        set folder [lindex $argv 1]
        if {[catch {runaway::job $folder} verdict]} {
            set verdict [list error $verdict]
        }
        dict set verdict identity [runaway::identity \
            [runaway::read_text [file join $folder header.spice]] \
            [runaway::read_text [file join $folder cells.spice]] \
            [runaway::read_text [file join $folder body.spice]]]
        runaway::write_text [file join $folder verdict.tcl] $verdict
        exit [dict exists $verdict error]
    }
    if {[catch {runaway::main $argv} message]} {
        puts stderr "runaway: $message"
        exit 1
    }
    exit 0
}
