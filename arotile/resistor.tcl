# Precision poly resistors: sky130_fd_pr__res_xhigh_po from arotile::xres
# and sky130_fd_pr__res_high_po from arotile::hres, drawn alike. The body is
# folded into vertical segments side by side, each with a contact head at
# both ends, and metal 1 straps join the heads at the top and the bottom in
# turn. A closed p+ ring around the segments ties the substrate under them.

namespace eval arotile {
    # Magic's body layer and the kit's device of each resistor generator
    variable resistors {
        xres {body uhrpoly device res_xhigh_po}
        hres {body xhrpoly device res_high_po}
    }
}

proc arotile::resistor_type {type key} {
    variable resistors
    return [dict get $resistors $type $key]
}

proc arotile::resistor_spec {} {
    set widths $arotile::rules::res_widths
    return [list \
        -w       length  0.35 [list [arotile::size [lindex $widths 0]] [arotile::size [lindex $widths end]] um] \
        -squares integer 100  [list 1 [lindex [arotile::resistor_squares_range [lindex $widths 0]] 1]] \
        -segment length  25   [list 1 [arotile::size $arotile::rules::res_segment_max] um]]
}

# least and most squares at a width in nm, a square being l/w of the model
proc arotile::resistor_squares_range {width} {
    set least [expr {([arotile::rule res_lmin] + $width - 1) / $width}]
    set longest [expr {$arotile::rules::res_segment_max * $arotile::rules::res_segments_max}]
    return [list $least [expr {$longest / $width}]]
}

proc arotile::resistor_segment_count {width squares segment} {
    return [expr {($width * $squares + $segment - 1) / $segment}]
}

# model lengths of the segments in nm. They differ by one grid step at most,
# so that every l stays on the grid and they add up to the squares exactly.
proc arotile::resistor_segments {width squares segment} {
    set grid [arotile::rule grid]
    set total [expr {$width * $squares}]
    set count [arotile::resistor_segment_count $width $squares $segment]
    set base [expr {$total / $count / $grid * $grid}]
    set longer [expr {($total - $count * $base) / $grid}]
    set lengths {}
    for {set index 0} {$index < $count} {incr index} {
        lappend lengths [expr {$base + ($index < $longer ? $grid : 0)}]
    }
    return $lengths
}

# the kit's fixed-width subcircuit, which is what Magic extracts
proc arotile::resistor_model {type width} {
    return [format sky130_fd_pr__%s_%dp%02d [arotile::resistor_type $type device] \
        [expr {$width / 1000}] [expr {$width % 1000 / 10}]]
}

# checks every parameter and returns the options; draws nothing
proc arotile::check_resistor {type cell arguments} {
    set generator arotile::$type
    arotile::check_cell_name $generator $cell
    set options [arotile::parse_options $generator [arotile::resistor_spec] $arguments]

    set width [dict get $options -w]
    set widths $arotile::rules::res_widths
    if {[arotile::nm $width] ni $widths} {
        set names [lmap size $widths {arotile::size $size}]
        arotile::refuse $generator "-w $width is not a width of [arotile::resistor_type $type device]\
            (allowed [join [lrange $names 0 end-1] {, }] or [lindex $names end] um)"
    }

    set squares [dict get $options -squares]
    lassign [arotile::resistor_squares_range [arotile::nm $width]] least most
    if {$squares < $least || $squares > $most} {
        arotile::refuse $generator "-squares $squares is out of range for -w $width (allowed $least to $most)"
    }

    set segment [dict get $options -segment]
    set count [arotile::resistor_segment_count [arotile::nm $width] $squares [arotile::nm $segment]]
    set allowed $arotile::rules::res_segments_max
    if {$count > $allowed} {
        arotile::refuse $generator "-w $width -squares $squares -segment $segment needs $count segments (allowed at most $allowed)"
    }
    return $options
}

proc arotile::xres_check {cell arguments} {
    return [arotile::check_resistor xres $cell $arguments]
}

proc arotile::hres_check {cell arguments} {
    return [arotile::check_resistor hres $cell $arguments]
}

proc arotile::xres {cell args} {
    return [arotile::resistor_cell xres $cell $args]
}

proc arotile::hres {cell args} {
    return [arotile::resistor_cell hres $cell $args]
}

proc arotile::resistor_cell {type cell arguments} {
    set options [arotile::check_resistor $type $cell $arguments]
    set width [arotile::nm [dict get $options -w]]
    set lengths [arotile::resistor_segments $width [dict get $options -squares] \
                     [arotile::nm [dict get $options -segment]]]

    arotile::begin_cell $cell
    arotile::resistor_draw $type $width $lengths

    # One line per segment, as Magic extracts them. A single line of the
    # whole length passes LVS, because series resistors are merged, but it
    # drops two heads and the model's length loss at every fold.
    set lines {}
    set count [llength $lengths]
    set model [arotile::resistor_model $type $width]
    set from A
    for {set index 1} {$index <= $count} {incr index} {
        set to [arotile::resistor_node $index $count]
        lappend lines [format "XR%d %s %s SUB %s l=%s" $index $from $to $model \
            [arotile::size [lindex $lengths $index-1]]]
        set from $to
    }
    arotile::finish_cell $cell arotile::$type $options {A B SUB} $lines SUB p
    return $cell
}

# the node after segment index of count, counted from 1
proc arotile::resistor_node {index count} {
    return [expr {$index == $count ? "B" : "J$index"}]
}

# segment k spans x from k pitches to k pitches plus the width, with its
# lower head from y = 0
proc arotile::resistor_draw {type width lengths} {
    set head [arotile::rule res_head]
    set pitch [expr {$width + [arotile::rule res_space]}]
    set inset [arotile::rule m1_mcon_end]
    set body_layer [arotile::resistor_type $type body]

    # segments and heads
    set heads {}
    set top 0
    set index 0
    foreach length $lengths {
        set x1 [expr {$index * $pitch}]
        set x2 [expr {$x1 + $width}]
        # Magic adds 80 nm at each end of the body when it extracts l
        set body [expr {$length - 2 * [arotile::rule res_end]}]
        set high [expr {2 * $head + $body}]
        arotile::draw::rect xpc $x1 0 $x2 $head
        arotile::draw::rect $body_layer $x1 $head $x2 [expr {$head + $body}]
        arotile::draw::rect xpc $x1 [expr {$head + $body}] $x2 $high
        set pair {}
        foreach {y1 y2} [list 0 $head [expr {$head + $body}] $high] {
            arotile::draw::rect li $x1 $y1 $x2 $y2
            arotile::draw::rect mcon [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
                [expr {$x2 - $inset}] [expr {$y2 - $inset}]
            arotile::draw::rect metal1 $x1 $y1 $x2 $y2
            lappend pair [list $x1 $y1 $x2 $y2]
        }
        lappend heads $pair
        set top [expr {max($top, $high)}]
        incr index
    }

    # Fold joints, at the top after an even segment and at the bottom after
    # an odd one, each labelled with its netlist name and no port, so that
    # a block can name the joints of its resistors for the benches' probes
    set count [llength $lengths]
    for {set index 0} {$index < $count - 1} {incr index} {
        set end [expr {$index % 2 == 0}]
        set here [lindex $heads $index $end]
        set next [lindex $heads $index+1 $end]
        arotile::draw::rect metal1 [lindex $here 0] [expr {max([lindex $here 1], [lindex $next 1])}] \
            [lindex $next 2] [expr {min([lindex $here 3], [lindex $next 3])}]
        arotile::draw::net_label [arotile::resistor_node [expr {$index + 1}] $count] metal1 {*}$here
    }

    set right [expr {($count - 1) * $pitch + $width}]
    set ring [arotile::ring_draw mvpsd {*}[arotile::grown [list 0 0 $right $top] [arotile::rule res_space]]]

    arotile::draw::pin A metal1 1 {*}[lindex $heads 0 0]
    arotile::draw::pin B metal1 2 {*}[lindex $heads end [expr {($count - 1) % 2 == 0}]]
    arotile::draw::pin SUB metal1 3 {*}[arotile::ring_label_box $ring]
}
