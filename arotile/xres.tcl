# Precision poly resistor sky130_fd_pr__res_xhigh_po. The body is folded
# into vertical segments side by side, each with a contact head at both
# ends, and metal 1 straps join the heads at the top and the bottom in turn.
# A closed p+ ring around the segments ties the substrate under them.

proc arotile::xres_spec {} {
    set widths $arotile::rules::xres_widths
    return [list \
        -w       length  0.35 [list [arotile::size [lindex $widths 0]] [arotile::size [lindex $widths end]] um] \
        -squares integer 100  [list 1 [lindex [arotile::xres_squares_range [lindex $widths 0]] 1]] \
        -segment length  25   [list 1 [arotile::size $arotile::rules::xres_segment_max] um]]
}

# least and most squares at a width in nm, a square being l/w of the model
proc arotile::xres_squares_range {width} {
    set least [expr {([arotile::rule xres_lmin] + $width - 1) / $width}]
    set longest [expr {$arotile::rules::xres_segment_max * $arotile::rules::xres_segments_max}]
    return [list $least [expr {$longest / $width}]]
}

proc arotile::xres_segment_count {width squares segment} {
    return [expr {($width * $squares + $segment - 1) / $segment}]
}

# model lengths of the segments in nm. They differ by one grid step at most,
# so that every l stays on the grid and they add up to the squares exactly.
proc arotile::xres_segments {width squares segment} {
    set grid [arotile::rule grid]
    set total [expr {$width * $squares}]
    set count [arotile::xres_segment_count $width $squares $segment]
    set base [expr {$total / $count / $grid * $grid}]
    set longer [expr {($total - $count * $base) / $grid}]
    set lengths {}
    for {set index 0} {$index < $count} {incr index} {
        lappend lengths [expr {$base + ($index < $longer ? $grid : 0)}]
    }
    return $lengths
}

# the kit's fixed-width subcircuit, which is what Magic extracts
proc arotile::xres_model {width} {
    return [format sky130_fd_pr__res_xhigh_po_%dp%02d [expr {$width / 1000}] [expr {$width % 1000 / 10}]]
}

# checks every parameter and returns the options; draws nothing
proc arotile::xres_check {cell arguments} {
    set generator arotile::xres
    arotile::check_cell_name $generator $cell
    set options [arotile::parse_options $generator [arotile::xres_spec] $arguments]

    set width [dict get $options -w]
    set widths $arotile::rules::xres_widths
    if {[arotile::nm $width] ni $widths} {
        set names [lmap size $widths {arotile::size $size}]
        arotile::refuse $generator "-w $width is not a width of res_xhigh_po (allowed [join [lrange $names 0 end-1] {, }] or [lindex $names end] um)"
    }

    set squares [dict get $options -squares]
    lassign [arotile::xres_squares_range [arotile::nm $width]] least most
    if {$squares < $least || $squares > $most} {
        arotile::refuse $generator "-squares $squares is out of range for -w $width (allowed $least to $most)"
    }

    set segment [dict get $options -segment]
    set count [arotile::xres_segment_count [arotile::nm $width] $squares [arotile::nm $segment]]
    set allowed $arotile::rules::xres_segments_max
    if {$count > $allowed} {
        arotile::refuse $generator "-w $width -squares $squares -segment $segment needs $count segments (allowed at most $allowed)"
    }
    return $options
}

proc arotile::xres {cell args} {
    set options [arotile::xres_check $cell $args]
    set width [arotile::nm [dict get $options -w]]
    set lengths [arotile::xres_segments $width [dict get $options -squares] \
                     [arotile::nm [dict get $options -segment]]]

    arotile::begin_cell $cell
    arotile::xres_draw $width $lengths

    # One line per segment, as Magic extracts them. A single line of the
    # whole length passes LVS, because series resistors are merged, but it
    # drops two heads and the model's length loss at every fold.
    set lines {}
    set count [llength $lengths]
    set from A
    for {set index 1} {$index <= $count} {incr index} {
        set to [expr {$index == $count ? "B" : "J$index"}]
        lappend lines [format "XR%d %s %s SUB %s l=%s" $index $from $to [arotile::xres_model $width] \
            [arotile::size [lindex $lengths $index-1]]]
        set from $to
    }
    arotile::finish_cell $cell arotile::xres $options {A B SUB} $lines SUB p
    return $cell
}

# segment k spans x from k pitches to k pitches plus the width, with its
# lower head from y = 0
proc arotile::xres_draw {width lengths} {
    set head [arotile::rule xres_head]
    set pitch [expr {$width + [arotile::rule xres_space]}]
    set inset [arotile::rule m1_mcon_end]

    # segments and heads
    set heads {}
    set top 0
    set index 0
    foreach length $lengths {
        set x1 [expr {$index * $pitch}]
        set x2 [expr {$x1 + $width}]
        # Magic adds 80 nm at each end of the body when it extracts l
        set body [expr {$length - 2 * [arotile::rule xres_end]}]
        set high [expr {2 * $head + $body}]
        arotile::draw::rect xpc $x1 0 $x2 $head
        arotile::draw::rect uhrpoly $x1 $head $x2 [expr {$head + $body}]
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

    # fold joints, at the top after an even segment and at the bottom after
    # an odd one
    set count [llength $lengths]
    for {set index 0} {$index < $count - 1} {incr index} {
        set end [expr {$index % 2 == 0}]
        set here [lindex $heads $index $end]
        set next [lindex $heads $index+1 $end]
        arotile::draw::rect metal1 [lindex $here 0] [expr {max([lindex $here 1], [lindex $next 1])}] \
            [lindex $next 2] [expr {min([lindex $here 3], [lindex $next 3])}]
    }

    set right [expr {($count - 1) * $pitch + $width}]
    set ring [arotile::ring_draw mvpsd {*}[arotile::grown [list 0 0 $right $top] [arotile::rule xres_space]]]

    arotile::draw::pin A metal1 1 {*}[lindex $heads 0 0]
    arotile::draw::pin B metal1 2 {*}[lindex $heads end [expr {($count - 1) % 2 == 0}]]
    arotile::draw::pin SUB metal1 3 {*}[arotile::ring_label_box $ring]
}
