#!/usr/bin/env tclsh
# Analysis time of the doubler's transient with the drawn bias and with the
# law stand-in, on schematic and extracted netlists, and the parts of the
# extracted cells that carry it. Run from the project root after make build:
#   tclsh studies/bias_cost.tcl ?-extract? ?-set cost,reason? ?-step 1u,0.25u,2u? ?-workers 1|2? ?-repeat N?
#   tclsh studies/bias_cost.tcl -record

source [file join [file dirname [file normalize [info script]]] runaway.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts floating_nodes.tcl]

namespace eval bias_cost {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable script [file normalize [info script]]
    variable comparators {ubc_n ubc_p}
    variable switches {sw_n5v_w7_l050_nf8_c2 sw_p5v_w11_l050_nf8_c4}
    variable configs {
        rectifier  {ubc_n ubc_p bias}
        primitives {sw_n5v_w7_l050_nf8_c2 sw_p5v_w11_l050_nf8_c4}
    }
    variable corner tt
    variable stop_ms 8.0
    variable steps {1u 0.25u 2u}
    variable reason_step 1u
    variable figures {vce_pct pce_pct reverse_pct vout_change_pct}
    variable budget 1.3
    variable rule 1.5
    variable most_workers 2
    variable extracted_folder [file join $root build extracted]
    variable mag_folder [file join $root build mag]
    variable study_folder [file join $root build study bias_cost]

    # law stand-in runs of the reason study: cells put back to their
    # schematic, and edits made to the extracted netlists that stay
    variable variants {
        extracted       {schematic {} edits {}
                         about "every cell extracted"}
        again           {schematic {} edits {}
                         about "every cell extracted, run again for the spread"}
        ubc_n           {schematic {ubc_n} edits {}
                         about "COMP1 from its schematic"}
        ubc_p           {schematic {ubc_p} edits {}
                         about "COMP2 from its schematic"}
        comparators     {schematic {ubc_n ubc_p} edits {}
                         about "both comparators from their schematics"}
        sw_n            {schematic {sw_n5v_w7_l050_nf8_c2} edits {}
                         about "MS1 from its schematic"}
        sw_p            {schematic {sw_p5v_w11_l050_nf8_c4} edits {}
                         about "MS2 from its schematic"}
        switches        {schematic {sw_n5v_w7_l050_nf8_c2 sw_p5v_w11_l050_nf8_c4} edits {}
                         about "both switches from their schematics"}
        capacitors      {schematic {} edits {capacitors}
                         about "parasitic capacitors removed"}
        segments        {schematic {} edits {segments}
                         about "each feedback line as one res_high_po segment"}
        fingers         {schematic {} edits {fingers}
                         about "parallel identical fingers merged"}
        wires           {schematic {} edits {wires}
                         about "switches' wire resistors shorted"}
        wires_fingers   {schematic {} edits {wires fingers}
                         about "wires shorted, then fingers merged"}
        drain_source    {schematic {} edits {drain_source}
                         about "5 V devices with nrd=0 nrs=0"}
        all             {schematic {} edits {capacitors wires fingers segments}
                         about "capacitors, wires, fingers and segments together"}
    }
}

# log of a run

# figures of ngspice's rusage; each must be printed exactly once
proc bias_cost::parse_usage {log} {
    set keys {
        analysis_seconds {Total analysis time (seconds)} real
        equations        {Circuit Equations}             whole
        fill_in          {Circuit fill-in non-zeroes}    whole
        timepoints       {Transient timepoints}           whole
        accepted         {Accepted timepoints}            whole
        rejected         {Rejected timepoints}            whole
        iterations       {Transient iterations}           whole
        load_seconds     {Transient load time}            real
        factor_seconds   {Transient factor time}          real
        solve_seconds    {Transient solve time}           real
    }
    set usage [dict create]
    foreach line [split $log \n] {
        if {![regexp {^\s*([^=]*[^=\s])\s*=\s*(.*?)\s*$} $line -> label value]} {
            continue
        }
        foreach {key name type} $keys {
            if {$label ne $name} {
                continue
            }
            if {[dict exists $usage $key]} {
                error "'$name' is printed twice"
            }
            if {$type eq "whole"} {
                set good [regexp {^[0-9]+$} $value]
            } else {
                set good [regexp {^[0-9]+\.?[0-9]*([eE][-+]?[0-9]+)?$} $value]
            }
            if {!$good} {
                error "'$name' reads '$value', which is not a number"
            }
            dict set usage $key $value
        }
    }
    foreach {key name type} $keys {
        if {![dict exists $usage $key]} {
            error "no '$name' in the log"
        }
    }
    if {[dict get $usage analysis_seconds] <= 0} {
        error "the analysis time is not positive"
    }
    return $usage
}

# numerator over denominator, both positive
proc bias_cost::ratio {numerator denominator} {
    foreach value [list $numerator $denominator] {
        if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
            error "a ratio needs two positive numbers, got '$numerator' and '$denominator'"
        }
    }
    return [expr {double($numerator) / $denominator}]
}

# netlists

proc bias_cost::layout_files {folder cell} {
    set files {}
    set queue [list $cell]
    set seen [dict create]
    while {[llength $queue] > 0} {
        set name [lindex $queue 0]
        set queue [lrange $queue 1 end]
        if {[dict exists $seen $name]} {
            continue
        }
        dict set seen $name 1
        set path [file join $folder $name.mag]
        if {![file isfile $path]} {
            error "no layout $path"
        }
        lappend files $path
        foreach line [split [runaway::read_text $path] \n] {
            if {[regexp {^use\s+(\S+)} $line -> used]} {
                lappend queue $used
            }
        }
    }
    return $files
}

# extracted netlist of each cell; a missing one, one that holds no such
# subcircuit, or one older than a layout it comes from fails
proc bias_cost::extracted {folder mags cells} {
    set paths [dict create]
    foreach cell $cells {
        set path [file join $folder $cell.spice]
        if {![file isfile $path]} {
            error "missing extracted netlist $path (tclsh studies/bias_cost.tcl -extract makes it)"
        }
        if {![regexp -line "^\\.subckt\\s+$cell\\M" [runaway::read_text $path]]} {
            error "$path holds no subcircuit $cell"
        }
        set made [file mtime $path]
        foreach layout [layout_files $mags $cell] {
            if {[file mtime $layout] > $made} {
                error "$path is older than the layout $layout (tclsh studies/bias_cost.tcl -extract remakes it)"
            }
        }
        dict set paths $cell $path
    }
    return $paths
}

proc bias_cost::extract {} {
    variable root
    variable configs
    variable extracted_folder
    if {[auto_execok signoff] eq ""} {
        error "signoff is not on PATH"
    }
    set home [pwd]
    cd $root
    try {
        dict for {config cells} $configs {
            set command [list signoff extract signoff/$config.toml {*}$cells --to $extracted_folder]
            puts [join $command]
            if {[catch {exec {*}$command 2>@1} output]} {
                error "[join $command] failed: [lindex [split [string trim $output] \n] end]"
            }
        }
    } finally {
        cd $home
    }
}

# element lines

proc bias_cost::element {line} {
    set tokens [regexp -all -inline {\S+} $line]
    set kind [string tolower [string index [lindex $tokens 0] 0]]
    switch -- $kind {
        x {
            set first [lsearch -regexp $tokens =]
            if {$first < 0} {
                set first [llength $tokens]
            }
            if {$first < 3} {
                error "garbled instance line: $line"
            }
            set params {}
            foreach token [lrange $tokens $first end] {
                if {![regexp {^([^=]+)=(.+)$} $token -> key value]} {
                    error "garbled parameter '$token' in: $line"
                }
                lappend params [string tolower $key] $value
            }
            return [dict create kind x name [lindex $tokens 0] nodes [lrange $tokens 1 $first-2] \
                model [lindex $tokens $first-1] params $params]
        }
        r - c {
            if {[llength $tokens] < 4} {
                error "garbled element line: $line"
            }
            return [dict create kind $kind name [lindex $tokens 0] nodes [lrange $tokens 1 2] \
                value [lrange $tokens 3 end]]
        }
        default {
            error "unexpected element line: $line"
        }
    }
}

proc bias_cost::element_line {element} {
    set line [list [dict get $element name] {*}[dict get $element nodes]]
    if {[dict get $element kind] eq "x"} {
        lappend line [dict get $element model]
        foreach {key value} [dict get $element params] {
            lappend line $key=$value
        }
    } else {
        lappend line {*}[dict get $element value]
    }
    return [join $line]
}

# the one subcircuit of a flat netlist: name, ports and elements
proc bias_cost::flat {text} {
    set name ""
    set elements {}
    set ended 0
    foreach line [split $text \n] {
        if {[regexp {^\s*(\*.*)?$} $line]} {
            continue
        }
        if {$ended} {
            error "a flat netlist holds more than one subcircuit"
        }
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> found ports]} {
            if {$name ne ""} {
                error "a flat netlist holds more than one subcircuit"
            }
            set name $found
            continue
        }
        if {[regexp -nocase {^\.ends\M} $line]} {
            set ended 1
            continue
        }
        if {$name eq ""} {
            error "a line outside any subcircuit: $line"
        }
        if {[string index $line 0] eq "+"} {
            error "continuation lines are not read: $line"
        }
        lappend elements [element $line]
    }
    if {$name eq "" || !$ended} {
        error "no whole subcircuit in the netlist"
    }
    return [dict create name $name ports [regexp -all -inline {\S+} $ports] elements $elements]
}

proc bias_cost::flat_text {cell} {
    set text ".subckt [dict get $cell name] [join [dict get $cell ports]]\n"
    foreach element [dict get $cell elements] {
        append text [element_line $element]\n
    }
    return "$text.ends\n"
}

proc bias_cost::is_fet {model} {
    return [regexp {^sky130_fd_pr__[np]fet_} $model]
}

proc bias_cost::is_poly {model} {
    return [regexp {^sky130_fd_pr__res_x?high_po} $model]
}

# edits of an extracted netlist

proc bias_cost::edit {text edits} {
    set cell [flat $text]
    foreach name $edits {
        switch -- $name {
            capacitors - wires - fingers - segments - drain_source {
                set cell [edit_$name $cell]
            }
            default {error "unknown edit $name"}
        }
    }
    return [flat_text $cell]
}

proc bias_cost::edit_capacitors {cell} {
    set kept {}
    foreach element [dict get $cell elements] {
        if {[dict get $element kind] ne "c"} {
            lappend kept $element
        }
    }
    dict set cell elements $kept
    return $cell
}

# Every wire resistor becomes a short. A group of nets joined by wires takes
# the name of its port, and a capacitor left across one net is dropped.
proc bias_cost::edit_wires {cell} {
    set ports [dict get $cell ports]
    set parent [dict create]
    set wires 0
    foreach element [dict get $cell elements] {
        if {[dict get $element kind] ne "r"} {
            continue
        }
        incr wires
        lassign [dict get $element nodes] first second
        set first [find_net parent $first]
        set second [find_net parent $second]
        if {$first eq $second} {
            continue
        }
        set first_port [expr {$first in $ports}]
        set second_port [expr {$second in $ports}]
        if {$first_port && $second_port} {
            error "wires join the ports $first and $second"
        }
        if {$second_port || (!$first_port && $second < $first)} {
            dict set parent $first $second
        } else {
            dict set parent $second $first
        }
    }
    if {$wires == 0} {
        return $cell
    }
    set kept {}
    foreach element [dict get $cell elements] {
        if {[dict get $element kind] eq "r"} {
            continue
        }
        set nodes {}
        foreach node [dict get $element nodes] {
            lappend nodes [find_net parent $node]
        }
        if {[dict get $element kind] eq "c" && [lindex $nodes 0] eq [lindex $nodes 1]} {
            continue
        }
        dict set element nodes $nodes
        lappend kept $element
    }
    dict set cell elements $kept
    return $cell
}

proc bias_cost::find_net {parent_name net} {
    upvar 1 $parent_name parent
    while {[dict exists $parent $net]} {
        set net [dict get $parent $net]
    }
    return $net
}

# Transistors on the same four nets, of the same model, length and other
# parameters, become one whose width and junction areas and perimeters are
# the sums. Drain and source may be swapped between fingers.
proc bias_cost::edit_fingers {cell} {
    set order {}
    set groups [dict create]
    set others {}
    foreach element [dict get $cell elements] {
        if {[dict get $element kind] ne "x" || ![is_fet [dict get $element model]] \
            || [llength [dict get $element nodes]] != 4} {
            lappend others $element
            continue
        }
        lassign [dict get $element nodes] drain gate source body
        set params [dict merge {ad 0 as 0 pd 0 ps 0} [dict get $element params]]
        if {![dict exists $params w] || ![dict exists $params l]} {
            error "[dict get $element name] has no w or l"
        }
        if {$source < $drain} {
            lassign [list $source $drain] drain source
            lassign [list [dict get $params as] [dict get $params ad] \
                [dict get $params ps] [dict get $params pd]] ad as pd ps
            dict set params ad $ad
            dict set params as $as
            dict set params pd $pd
            dict set params ps $ps
        }
        set rest [dict remove $params w ad as pd ps]
        set key [list [dict get $element model] $drain $gate $source $body [lsort -stride 2 $rest]]
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set element nodes [list $drain $gate $source $body]
            dict set groups $key [list $element $params]
            continue
        }
        lassign [dict get $groups $key] first sums
        foreach name {w ad as pd ps} {
            dict set sums $name [expr {[floating::value [dict get $sums $name]] \
                + [floating::value [dict get $params $name]]}]
        }
        dict set groups $key [list $first $sums]
    }
    set merged {}
    foreach key $order {
        lassign [dict get $groups $key] element sums
        set params {}
        foreach {name value} [dict get $element params] {
            if {$name in {w ad as pd ps}} {
                set value [format %.6g [floating::value [dict get $sums $name]]]
            }
            lappend params $name $value
        }
        dict set element params $params
        lappend merged $element
    }
    dict set cell elements [concat $merged $others]
    return $cell
}

# Two poly segments of the same model and substrate that meet at a net no
# other element and no port uses become one, with the lengths added. The
# heads of the dropped joints go with them, about 2 % of a res_high_po line
# of 44.7 um segments.
proc bias_cost::edit_segments {cell} {
    set ports [dict get $cell ports]
    set elements [dict get $cell elements]
    while {1} {
        set uses [dict create]
        foreach element $elements index [lsearch -all $elements *] {
            if {[dict get $element kind] eq "c"} {
                continue
            }
            foreach node [dict get $element nodes] position [lsearch -all [dict get $element nodes] *] {
                dict lappend uses $node [list $index $position]
            }
        }
        set joined ""
        dict for {node list} $uses {
            if {$node in $ports || [llength $list] != 2} {
                continue
            }
            lassign $list first second
            lassign $first first_index first_position
            lassign $second second_index second_position
            set first_element [lindex $elements $first_index]
            set second_element [lindex $elements $second_index]
            if {$first_index == $second_index || $first_position > 1 || $second_position > 1} {
                continue
            }
            if {[dict get $first_element kind] ne "x" || [dict get $second_element kind] ne "x"} {
                continue
            }
            set model [dict get $first_element model]
            if {![is_poly $model] || [dict get $second_element model] ne $model} {
                continue
            }
            set first_nodes [dict get $first_element nodes]
            set second_nodes [dict get $second_element nodes]
            if {[lindex $first_nodes 2] ne [lindex $second_nodes 2]} {
                continue
            }
            set first_params [dict get $first_element params]
            set second_params [dict get $second_element params]
            if {[dict remove $first_params l] ne [dict remove $second_params l]} {
                continue
            }
            set joined $node
            break
        }
        if {$joined eq ""} {
            break
        }
        set far_first [lindex $first_nodes [expr {1 - $first_position}]]
        set far_second [lindex $second_nodes [expr {1 - $second_position}]]
        dict set first_element nodes [list $far_first $far_second [lindex $first_nodes 2]]
        dict set first_params l [format %.6g [expr {[floating::value [dict get $first_params l]] \
            + [floating::value [dict get $second_params l]]}]]
        dict set first_element params $first_params
        lset elements $first_index $first_element
        set kept {}
        foreach element $elements index [lsearch -all $elements *] {
            if {$index == $second_index} {
                continue
            }
            if {[dict get $element kind] eq "c" && $joined in [dict get $element nodes]} {
                continue
            }
            lappend kept $element
        }
        set elements $kept
    }
    dict set cell elements $elements
    return $cell
}

proc bias_cost::edit_drain_source {cell} {
    set elements {}
    foreach element [dict get $cell elements] {
        if {[dict get $element kind] eq "x" && [regexp {^sky130_fd_pr__[np]fet_g5v0d10v5$} [dict get $element model]]} {
            if {[dict exists $element params nrd] || [dict exists $element params nrs]} {
                error "[dict get $element name] sets nrd or nrs already"
            }
            dict lappend element params nrd 0 nrs 0
        }
        lappend elements $element
    }
    dict set cell elements $elements
    return $cell
}

# counts

# leaf devices of a subcircuit and of every subcircuit it uses, by kind;
# nets only for a flat one
proc bias_cost::count {text top} {
    set cells [dict create]
    set inside ""
    foreach line [split $text \n] {
        if {[regexp {^\s*(\*.*)?$} $line]} {
            continue
        }
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set inside $name
            dict set cells $name {}
        } elseif {[regexp -nocase {^\.ends\M} $line]} {
            set inside ""
        } elseif {$inside ne ""} {
            dict lappend cells $inside [element $line]
        }
    }
    if {![dict exists $cells $top]} {
        error "no subcircuit $top"
    }
    set counts [dict create fets 0 dummies 0 segments 0 xhigh 0 mim 0 other 0 wires 0 capacitors 0]
    count_into $cells $top counts 0
    set nets -
    set flat 1
    set names [dict create]
    foreach element [dict get $cells $top] {
        if {[dict get $element kind] eq "x" && [dict exists $cells [dict get $element model]]} {
            set flat 0
        }
        foreach node [dict get $element nodes] {
            dict set names $node 1
        }
    }
    if {$flat} {
        set nets [dict size $names]
    }
    dict set counts nets $nets
    return $counts
}

proc bias_cost::count_into {cells name counts_name depth} {
    upvar 1 $counts_name counts
    if {$depth > 20} {
        error "subcircuits nest too deep at $name"
    }
    foreach element [dict get $cells $name] {
        set kind [dict get $element kind]
        if {$kind eq "r"} {
            dict incr counts wires
            continue
        }
        if {$kind eq "c"} {
            dict incr counts capacitors
            continue
        }
        set model [dict get $element model]
        if {[dict exists $cells $model]} {
            count_into $cells $model counts [expr {$depth + 1}]
        } elseif {[is_fet $model]} {
            dict incr counts fets
            if {[llength [lsort -unique [dict get $element nodes]]] == 1} {
                dict incr counts dummies
            }
        } elseif {[is_poly $model]} {
            dict incr counts segments
            if {[regexp {^sky130_fd_pr__res_xhigh_po} $model]} {
                dict incr counts xhigh
            }
        } elseif {[regexp {^sky130_fd_pr__cap_mim} $model]} {
            dict incr counts mim
        } else {
            dict incr counts other
        }
    }
}

# equations that one instance of each kit device adds beyond its own
# terminals, from an operating point with every terminal on a source
proc bias_cost::instance_equations {folder} {
    variable corner
    set devices {
        none ""
        fet  "x1 n1 n2 n3 n4 sky130_fd_pr__nfet_g5v0d10v5 w=7 l=0.5"
        pfet "x1 n1 n2 n3 n4 sky130_fd_pr__pfet_g5v0d10v5 w=11 l=0.5"
        fet_no_drain_source "x1 n1 n2 n3 n4 sky130_fd_pr__nfet_g5v0d10v5 w=7 l=0.5 nrd=0 nrs=0"
        segment "x1 n1 n2 n3 sky130_fd_pr__res_high_po_0p35 l=44.705"
        xhigh "x1 n1 n2 n3 sky130_fd_pr__res_xhigh_po_0p35 l=44.705"
        mim "x1 n1 n2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10"
    }
    set equations [dict create]
    foreach {name line} $devices {
        set body "v1 n1 0 1\nv2 n2 0 1\nv3 n3 0 0\nv4 n4 0 0\n$line\n.control\nop\nrusage all\n.endc\n.end\n"
        set result [matching::simulate [file join $folder $name] "equations of $name" \
            [matching::header $corner] "" $body {}]
        if {[dict get $result status] != 0} {
            error "the equation count of $name did not run"
        }
        set usage [dict get [parse_op_usage [dict get $result log]] equations]
        dict set equations $name $usage
    }
    set base [dict get $equations none]
    dict unset equations none
    dict for {name value} $equations {
        dict set equations $name [expr {$value - $base}]
    }
    if {[dict get $equations fet] != [dict get $equations pfet]} {
        error "the 5 V nfet and pfet add different equations"
    }
    return $equations
}

proc bias_cost::parse_op_usage {log} {
    set found [regexp -all -inline -line {^\s*Circuit Equations\s*=\s*(\S+)\s*$} $log]
    if {[llength $found] != 2 || ![string is digit -strict [lindex $found 1]]} {
        error "no single equation count in the log"
    }
    return [dict create equations [lindex $found 1]]
}

# the bench

# The bench with rusage in the place of its raw file; the law stand-in
# takes the bias's instance.
proc bias_cost::body {bias {text ""}} {
    if {$text eq ""} {
        set text [runaway::bench]
    }
    if {[regsub -all -line {^write runaway\.raw[ \t]*$} $text {rusage all} text] != 1} {
        error "the runaway bench does not write its raw file runaway.raw exactly once"
    }
    if {$bias eq "law"} {
        if {[regsub -all -line {^(xbias\s.*\s)bias[ \t]*$} $text {\1law_bias} text] != 1} {
            error "the runaway bench does not instantiate the bias exactly once"
        }
    } elseif {$bias ne "drawn"} {
        error "unknown bias $bias"
    }
    return $text
}

proc bias_cost::law_bias {} {
    variable root
    set path [file join $root build benches tb_comparator.spice]
    if {![file isfile $path]} {
        error "missing deck $path (make build netlists it)"
    }
    return [runaway::subcircuit [runaway::read_text $path] law_bias]
}

# the cells of a run as one netlist
proc bias_cost::cells {bias schematic edits extracted} {
    variable root
    variable comparators
    variable switches
    set names [concat $comparators $switches]
    if {$bias eq "drawn"} {
        lappend names bias
    }
    set named {}
    foreach name $names {
        if {$name in $schematic} {
            lappend named $name [runaway::read_text [file join $root build spice $name.spice]]
        } else {
            set text [runaway::read_text [dict get $extracted $name]]
            if {[llength $edits] > 0} {
                set text [edit $text $edits]
            }
            lappend named $name $text
        }
    }
    if {$bias eq "law"} {
        lappend named law_bias [law_bias]
    }
    return [runaway::merge_texts $named]
}

# the study

proc bias_cost::run_name {bias netlists step} {
    return ${bias}_${netlists}_$step
}

# every run of the chosen sets; the law stand-in on extracted cells at the
# reason study's step is shared by both
proc bias_cost::plan {chosen_sets chosen_steps extracted} {
    variable root
    variable comparators
    variable switches
    variable variants
    variable reason_step
    variable study_folder
    set everything [concat $comparators $switches bias]
    set specs {}
    if {"cost" in $chosen_sets} {
        foreach step $chosen_steps {
            foreach netlists {schematic extracted} {
                foreach bias {drawn law} {
                    set schematic [expr {$netlists eq "schematic" ? $everything : {}}]
                    lappend specs [list cost $bias $netlists $step $schematic {}]
                }
            }
        }
    }
    if {"reason" in $chosen_sets} {
        dict for {variant options} $variants {
            lappend specs [list reason law $variant $reason_step \
                [dict get $options schematic] [dict get $options edits]]
        }
    }
    set runs [dict create]
    foreach spec $specs {
        lassign $spec set bias netlists step schematic edits
        set name [run_name $bias $netlists $step]
        if {[dict exists $runs $name]} {
            continue
        }
        set header [runaway::header $::bias_cost::corner 0 $step]
        set cells [cells $bias $schematic $edits $extracted]
        set body [body $bias]
        dict set runs $name [dict create set $set bias $bias netlists $netlists step $step \
            header $header cells $cells body $body identity [runaway::identity $header $cells $body] \
            folder [file join $study_folder $name]]
    }
    return $runs
}

# Repeats of one deck must agree in every count and figure. The least
# analysis time is kept, because other work on the machine only adds to it.
proc bias_cost::least {outcomes} {
    variable figures
    if {[llength $outcomes] == 0} {
        error "no repeat has a result"
    }
    set fixed {equations fill_in timepoints accepted rejected iterations}
    set first [lindex $outcomes 0]
    set kept $first
    set times {}
    set repeat 0
    foreach outcome $outcomes {
        incr repeat
        foreach name [concat $fixed $figures] {
            if {[dict get $outcome $name] ne [dict get $first $name]} {
                error "repeat $repeat gives $name [dict get $outcome $name], the first [dict get $first $name]"
            }
        }
        lappend times [dict get $outcome analysis_seconds]
        if {[dict get $outcome analysis_seconds] < [dict get $kept analysis_seconds]} {
            set kept $outcome
        }
    }
    return [dict merge $kept [dict create times $times]]
}

# one run, repeated as asked, in a process of its own
proc bias_cost::job {folder} {
    variable figures
    set job [runaway::read_text [file join $folder job.tcl]]
    set load [load_average]
    set outcomes {}
    for {set repeat 1} {$repeat <= [dict get $job repeats]} {incr repeat} {
        set result [matching::simulate [file join $folder sim_$repeat] [dict get $job title] \
            [runaway::read_text [file join $folder header.spice]] [runaway::read_text [file join $folder cells.spice]] \
            [runaway::read_text [file join $folder body.spice]] $figures]
        set outcome [parse_usage [dict get $result log]]
        foreach name $figures {
            dict set outcome $name [matching::figure $result $name]
        }
        lappend outcomes $outcome
        set load [expr {max($load, [load_average])}]
    }
    return [dict merge [least $outcomes] [dict create load $load workers [dict get $job workers] \
        command [dict get $job command]]]
}

proc bias_cost::load_average {} {
    if {[catch {runaway::read_text /proc/loadavg} text]} {
        return -1
    }
    return [lindex $text 0]
}

proc bias_cost::launch {name run workers repeats} {
    variable script
    variable channels
    variable outputs
    set folder [dict get $run folder]
    file delete -force $folder
    file mkdir $folder
    foreach part {header cells body} {
        runaway::write_text [file join $folder $part.spice] [dict get $run $part]
    }
    runaway::write_text [file join $folder job.tcl] [list title "bias cost $name" \
        workers $workers repeats $repeats command $::bias_cost::command]
    set channel [open |[list [info nameofexecutable] $script -job $folder 2>@1] r]
    fconfigure $channel -blocking 0
    dict set channels $channel [list $name $run]
    dict set outputs $channel ""
    fileevent $channel readable [list bias_cost::collect $channel]
}

proc bias_cost::collect {channel} {
    variable channels
    variable outputs
    variable finished
    dict append outputs $channel [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    catch {close $channel} message
    lassign [dict get $channels $channel] name run
    set output [string trim [dict get $outputs $channel]]
    dict unset channels $channel
    dict unset outputs $channel
    set path [file join [dict get $run folder] result.tcl]
    if {![file isfile $path]} {
        runaway::write_text $path [list identity [dict get $run identity] error \
            [expr {$output eq "" ? $message : $output}]]
    }
    puts [run_line $name [runaway::read_text $path]]
    flush stdout
    incr finished
}

proc bias_cost::fatal {message options} {
    puts stderr "bias_cost: $message"
    exit 1
}

proc bias_cost::run_all {runs workers repeats} {
    variable channels
    variable outputs
    variable finished
    interp bgerror {} bias_cost::fatal
    set channels [dict create]
    set outputs [dict create]
    set finished 0
    set queue [dict keys $runs]
    while {$finished < [dict size $runs]} {
        while {[dict size $channels] < $workers && [llength $queue] > 0} {
            set name [lindex $queue 0]
            set queue [lrange $queue 1 end]
            launch $name [dict get $runs $name] $workers $repeats
        }
        vwait bias_cost::finished
    }
}

proc bias_cost::per_ms {seconds} {
    variable stop_ms
    return [expr {$seconds / $stop_ms}]
}

proc bias_cost::run_line {name result} {
    if {[dict exists $result error]} {
        return [format "%-26s ERROR %s" $name [dict get $result error]]
    }
    dict with result {}
    return [format "%-26s %8.2f %7.3f %9d %7d %5d %8d %7.3f %7.3f %9.4f" $name $analysis_seconds \
        [per_ms $analysis_seconds] $equations $accepted $rejected $iterations $vce_pct $pce_pct $reverse_pct]
}

proc bias_cost::table_head {} {
    return [format "%-26s %8s %7s %9s %7s %5s %8s %7s %7s %9s" run seconds s/ms equations points \
        rej. Newton "VCE %" "PCE %" "reverse %"]
}

# results of every planned run whose inputs are those of the tree
proc bias_cost::results {runs} {
    set results [dict create]
    dict for {name run} $runs {
        set path [file join [dict get $run folder] result.tcl]
        if {![file isfile $path]} {
            continue
        }
        set result [runaway::read_text $path]
        # a result of an older study lacks its repeats
        if {![dict exists $result error] && ![dict exists $result times]} {
            continue
        }
        if {[dict get $result identity] eq [dict get $run identity]} {
            dict set results $name $result
        }
    }
    return $results
}

proc bias_cost::seconds_of {results name} {
    if {![dict exists $results $name] || [dict exists $results $name error]} {
        return ""
    }
    return [dict get $results $name analysis_seconds]
}

proc bias_cost::ratio_text {results numerator denominator} {
    set top [seconds_of $results $numerator]
    set bottom [seconds_of $results $denominator]
    if {$top eq "" || $bottom eq ""} {
        return "not run"
    }
    return [format %.2f [ratio $top $bottom]]
}

proc bias_cost::host {} {
    set cpu "an unnamed processor"
    if {![catch {runaway::read_text /proc/cpuinfo} text]
        && [regexp -line {^model name\s*:\s*(.*)$} $text -> model]} {
        set cpu [string trim $model]
    }
    set version [lindex [regexp -inline {ngspice-\S+} [exec ngspice -v]] 0]
    return "$version, one thread, on $cpu ([exec nproc] cores)"
}

# the last commit that changed the cells' sources
proc bias_cost::last_change {} {
    variable root
    set sources {xschem/ubc_n.sch xschem/ubc_p.sch xschem/bias.sch xschem/law_bias.sch arotile primitives design}
    if {[catch {exec git -C $root log -1 --format=%h -- {*}$sources} commit] || $commit eq ""} {
        error "cannot name the last change of the cells' sources"
    }
    return $commit
}

proc bias_cost::record {path extracted} {
    variable steps
    variable variants
    variable reason_step
    variable budget
    variable rule
    variable comparators
    variable switches
    variable study_folder
    variable root
    variable stop_ms
    set runs [plan {cost reason} $steps $extracted]
    set results [results $runs]
    set errors 0
    dict for {name result} $results {
        if {[dict exists $result error]} {
            incr errors
        }
    }

    set loads {}
    set worker_counts {}
    set commands {}
    set repeat_counts {}
    set spread 0
    dict for {name result} $results {
        if {[dict exists $result error]} {
            continue
        }
        lappend loads [dict get $result load]
        lappend worker_counts [dict get $result workers]
        lappend repeat_counts [llength [dict get $result times]]
        if {[dict get $result command] ni $commands} {
            lappend commands [dict get $result command]
        }
        set times [dict get $result times]
        set spread [expr {max($spread, [tcl::mathfunc::max {*}$times] / [tcl::mathfunc::min {*}$times] - 1)}]
    }
    set folder [file join {*}[lrange [file split [file dirname [lindex [dict values $extracted] 0]]] \
        [llength [file split $root]] end]]

    set text "Cost of the bias in the doubler's transient. Generated by studies/bias_cost.tcl\n"
    append text "from every result under build/study/bias_cost whose inputs are those of the\n"
    append text "tree; do not edit. The results come from\n"
    foreach command $commands {
        append text "    tclsh studies/bias_cost.tcl $command\n"
    }
    append text "\nCells of [runaway::origin drawn], whose sources last changed in [last_change]: schematic\n"
    append text "netlists of build/spice, and extracted ones of $folder, which signoff extract\n"
    append text "makes from signoff/rectifier.toml and signoff/primitives.toml (the -extract\n"
    append text "option runs it). The bench is tb_runaway at $::bias_cost::corner without mismatch over [format %g $stop_ms] ms,\n"
    append text "with the header of matching::header (signoff/options.spice) and rusage all in\n"
    append text "the place of its raw file. Seconds are ngspice's total analysis time,\n"
    append text "[host].\n"
    if {[llength $loads] > 0} {
        append text [format "No more than %s went at a time, and the load average was at most %.2f.\n" \
            [runaway::plural [tcl::mathfunc::max {*}$worker_counts] run] [tcl::mathfunc::max {*}$loads]]
        set least [tcl::mathfunc::min {*}$repeat_counts]
        set most [tcl::mathfunc::max {*}$repeat_counts]
        if {$most > 1} {
            append text [format "Each time is the least of %s runs of the same deck, whose times differed by\nup to %.0f %%.\n" \
                [expr {$least == $most ? $most : "$least to $most"}] [expr {100 * $spread}]]
        }
    } else {
        append text "No run has a result yet.\n"
    }

    # cost
    append text "\nDrawn bias and law stand-in, schematic and extracted cells\n\n"
    append text "[table_head]\n"
    foreach step $steps {
        foreach netlists {schematic extracted} {
            foreach bias {drawn law} {
                set name [run_name $bias $netlists $step]
                if {[dict exists $results $name]} {
                    append text "[run_line $name [dict get $results $name]]\n"
                } else {
                    append text [format "%-26s not run\n" $name]
                }
            }
        }
    }
    append text "\n"
    append text [format "%-6s %18s %18s %18s %18s\n" step "drawn/law sch." "drawn/law ext." \
        "law ext./sch." "drawn ext./sch."]
    foreach step $steps {
        append text [format "%-6s %18s %18s %18s %18s\n" $step \
            [ratio_text $results [run_name drawn schematic $step] [run_name law schematic $step]] \
            [ratio_text $results [run_name drawn extracted $step] [run_name law extracted $step]] \
            [ratio_text $results [run_name law extracted $step] [run_name law schematic $step]] \
            [ratio_text $results [run_name drawn extracted $step] [run_name drawn schematic $step]]]
    }
    append text "\n"
    foreach step $steps {
        foreach bias {drawn law} {
            set seconds [seconds_of $results [run_name $bias extracted $step]]
            if {$seconds ne ""} {
                set perms [per_ms $seconds]
                append text [format "%s extracted at %s: %.2f s a simulated ms, %s the budget of %g.\n" \
                    [expr {$bias eq "law" ? "Law stand-in" : "Drawn bias"}] $step $perms \
                    [expr {$perms > $budget ? "over" : "within"}] $budget]
            }
        }
    }
    set spans {}
    foreach figure {vce_pct pce_pct reverse_pct} label {VCE PCE "reverse charge"} {
        set values {}
        dict for {name result} $results {
            if {[dict get $runs $name set] eq "cost" && ![dict exists $result error]} {
                lappend values [dict get $result $figure]
            }
        }
        if {[llength $values] > 0} {
            lappend spans [format "%s %.3f to %.3f %%" $label \
                [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
        }
    }
    if {[llength $spans] > 0} {
        append text "Over the runs above: [join $spans {, }].\n"
    }

    # reason
    set base_seconds [seconds_of $results [run_name law extracted $reason_step]]
    set schematic_seconds [seconds_of $results [run_name law schematic $reason_step]]
    append text "\nLaw stand-in at $reason_step, extracted cells with one part put back or edited:\n\n"
    dict for {variant options} $variants {
        append text [format "  %-14s %s\n" $variant [dict get $options about]]
    }
    append text [format "  %-14s %s\n" schematic "every cell from its schematic"]
    append text [format "\n%-14s %8s %6s %7s %6s %9s %7s %7s %7s %7s %7s %9s\n" variant seconds /sch. \
        saved share equations fill-in Newton "load s" "LU s" "VCE %" "reverse %"]
    foreach variant [concat [dict keys $variants] schematic] {
        set name [run_name law $variant $reason_step]
        set seconds [seconds_of $results $name]
        if {$seconds eq ""} {
            append text [format "%-14s %s\n" $variant \
                [expr {[dict exists $results $name] ? "ERROR" : "not run"}]]
            continue
        }
        set result [dict get $results $name]
        set over -
        if {$schematic_seconds ne ""} {
            set over [format %.2f [ratio $seconds $schematic_seconds]]
        }
        set saved -
        set share -
        if {$base_seconds ne ""} {
            set saved [format %.2f [expr {$base_seconds - $seconds}]]
            if {$schematic_seconds ne "" && $base_seconds > $schematic_seconds} {
                set share [format "%.0f%%" [expr {100 * ($base_seconds - $seconds) \
                    / ($base_seconds - $schematic_seconds)}]]
            }
        }
        dict with result {}
        append text [format "%-14s %8.2f %6s %7s %6s %9d %7d %7d %7.2f %7.2f %7.3f %9.4f\n" $variant \
            $seconds $over $saved $share $equations $fill_in $iterations $load_seconds \
            [expr {$factor_seconds + $solve_seconds}] $vce_pct $reverse_pct]
    }
    if {$base_seconds ne "" && $schematic_seconds ne ""} {
        set over [ratio $base_seconds $schematic_seconds]
        append text [format "\nThe law stand-in costs %.2f times its schematic run after extraction, %s\n" \
            $over [expr {$over > $rule ? "over the rule's" : "within the rule's"}]]
        append text [format "%g. Saved is the time a variant takes off the extracted run, and share is that\n" $rule]
        append text [format "against the extracted run's excess over the schematic one (%.2f s). Load is\n" \
            [expr {$base_seconds - $schematic_seconds}]]
        append text "the time spent evaluating devices, LU the matrix factoring and solving, and\n"
        append text "fill-in the entries that factoring adds to the matrix.\n"
    }

    # counts
    set equations_path [file join $study_folder instances.tcl]
    set per_instance ""
    if {[file isfile $equations_path]} {
        set saved [runaway::read_text $equations_path]
        if {[dict get $saved identity] == [zlib crc32 [matching::header $::bias_cost::corner]]} {
            set per_instance [dict get $saved equations]
        }
    }
    append text "\nElements of each cell. Model nodes are those that the kit's subcircuits add\n"
    if {$per_instance ne ""} {
        append text [format "inside each device: %d for a 5 V transistor (%d without its drain and source\nresistance), %d for a res_high_po segment, %d for a res_xhigh_po one and %d for\na MiM capacitor. Segments count both kinds of poly resistor, xhigh the\nres_xhigh_po ones among them.\n\n" \
            [dict get $per_instance fet] [dict get $per_instance fet_no_drain_source] \
            [dict get $per_instance segment] [dict get $per_instance xhigh] [dict get $per_instance mim]]
    } else {
        append text "inside each device, which have not been counted yet.\n\n"
    }
    append text [format "%-24s %-10s %5s %7s %8s %5s %4s %6s %6s %5s %6s\n" cell netlist fets dummies \
        segments xhigh mim wires caps nets "model"]
    foreach cell [concat $comparators $switches bias] {
        foreach netlists {schematic extracted} {
            if {$netlists eq "schematic"} {
                set source [runaway::read_text [file join $root build spice $cell.spice]]
            } else {
                set source [runaway::read_text [dict get $extracted $cell]]
            }
            set counts [count $source $cell]
            set model -
            if {$per_instance ne ""} {
                set model [expr {[dict get $counts fets] * [dict get $per_instance fet] \
                    + ([dict get $counts segments] - [dict get $counts xhigh]) * [dict get $per_instance segment] \
                    + [dict get $counts xhigh] * [dict get $per_instance xhigh] \
                    + [dict get $counts mim] * [dict get $per_instance mim]}]
            }
            append text [format "%-24s %-10s %5d %7d %8d %5d %4d %6d %6d %5s %6s\n" $cell $netlists \
                {*}[dict values [dict filter $counts key fets dummies segments xhigh mim wires capacitors nets]] $model]
        }
    }

    runaway::write_text $path $text
    return $errors
}

proc bias_cost::main {arguments} {
    variable root
    variable steps
    variable most_workers
    variable study_folder
    variable extracted_folder
    variable mag_folder
    variable configs
    set chosen_sets {cost reason}
    set chosen_steps {1u}
    set workers $most_workers
    set repeats 1
    set extract 0
    set record_only 0
    set rest {}
    foreach argument $arguments {
        switch -- $argument {
            -extract {set extract 1}
            -record {set record_only 1}
            default {lappend rest $argument}
        }
    }
    if {[llength $rest] % 2 != 0} {
        error "option [lindex $rest end] has no value"
    }
    foreach {option value} $rest {
        switch -- $option {
            -set {set chosen_sets [split $value ,]}
            -step {set chosen_steps [split $value ,]}
            -workers {set workers $value}
            -repeat {set repeats $value}
            default {error "unknown option $option"}
        }
    }
    foreach set $chosen_sets {
        if {$set ni {cost reason}} {
            error "unknown set $set (known: cost, reason)"
        }
    }
    foreach step $chosen_steps {
        if {$step ni $steps} {
            error "unknown step $step (known: [join $steps {, }])"
        }
    }
    if {![string is integer -strict $workers] || $workers < 1 || $workers > $most_workers} {
        error "workers must be a whole number from 1 to $most_workers, got $workers"
    }
    if {![string is integer -strict $repeats] || $repeats < 1 || $repeats > 5} {
        error "repeats must be a whole number from 1 to 5, got $repeats"
    }

    if {$extract} {
        extract
    }
    set cells [concat {*}[dict values $configs]]
    set extracted [extracted $extracted_folder $mag_folder $cells]
    variable command [join $arguments]
    if {!$record_only} {
        file mkdir $study_folder
        set header [matching::header $::bias_cost::corner]
        runaway::write_text [file join $study_folder instances.tcl] [list identity [zlib crc32 $header] \
            equations [instance_equations [file join $study_folder instances]]]
        run_all [plan $chosen_sets $chosen_steps $extracted] $workers $repeats
    }
    set errors [record [file join $root studies bias_cost.txt] $extracted]
    if {$errors > 0} {
        error "[runaway::plural $errors run] failed; see studies/bias_cost.txt"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq $bias_cost::script} {
    if {[lindex $argv 0] eq "-job"} {
        set folder [lindex $argv 1]
        if {[catch {bias_cost::job $folder} result]} {
            set result [list error $result]
        }
        dict set result identity [runaway::identity \
            [runaway::read_text [file join $folder header.spice]] \
            [runaway::read_text [file join $folder cells.spice]] \
            [runaway::read_text [file join $folder body.spice]]]
        runaway::write_text [file join $folder result.tcl] $result
        exit [dict exists $result error]
    }
    if {[catch {bias_cost::main $argv} message]} {
        puts stderr "bias_cost: $message"
        exit 1
    }
    exit 0
}
