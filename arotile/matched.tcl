# Rows of unit devices for the mirror and the common-centroid pair. A row
# holds strips of diffusion side by side; every contact column of a strip
# drops a metal 1 strap to a metal 2 track of its net under the row, and
# every gate group rises to a metal 2 track over it. Tracks of one net in
# different places are joined by metal 3 links left of the rows. A dummy
# finger's gate is tied by li to the outer column next to it.

namespace eval arotile::matched {
    variable track_height 340
    variable track_pitch 540
    variable first_below 300
    variable first_above 300
    variable link_start 500
    variable row_gap 400
    variable clearance 400
    variable tap_gap 300
    variable track_end 100
}

# Magic draws a via as its cut with the lower metal's least enclosure on
# every side; the rest of each enclosure is drawn metal around it
proc arotile::matched::via1_size {} {
    return [expr {[arotile::rule via] + 2 * [arotile::rule m1_via]}]
}

proc arotile::matched::via1_margin {} {
    return [expr {[arotile::rule m1_via_end] - [arotile::rule m1_via]}]
}

proc arotile::matched::via2_size {} {
    return [expr {[arotile::rule via2] + 2 * [arotile::rule m2_via2]}]
}

proc arotile::matched::via2_margin {} {
    return [expr {[arotile::rule m2_via2_end] - [arotile::rule m2_via2]}]
}

# how far a track reaches past the link's edge to enclose its via 2
proc arotile::matched::track_reach {} {
    return [expr {[via2_margin] - ([link_width] - [via2_size]) / 2}]
}

proc arotile::matched::link_width {} {
    return [expr {max([arotile::rule m3_width],
                      [via2_size] + 2 * ([arotile::rule m3_via2] - [arotile::rule m2_via2]))}]
}

# a strip: columns and gates are lists of nets from left to right, with one
# more column than gates; a gate named tie_left or tie_right is a dummy
proc arotile::matched::strip {columns gates} {
    if {[llength $columns] != [llength $gates] + 1} {
        error "arotile: a strip of [llength $gates] gates needs [expr {[llength $gates] + 1}] columns"
    }
    return [dict create columns $columns gates $gates]
}

proc arotile::matched::column_width {} {
    return [expr {2 * [arotile::rule licon_gate] + [arotile::rule licon]}]
}

proc arotile::matched::strip_span {strip length} {
    set fingers [llength [dict get $strip gates]]
    return [expr {$fingers * $length + ($fingers + 1) * [column_width]}]
}

# every position of the array in nm; rows is a list of rows, each a dict
# of strips, below (nets of the tracks under the row, nearest first) and
# above (nets of the tracks over it); links names the nets whose tracks
# are joined; guard 0 puts a tap row under a single row
proc arotile::matched::plan {width length rows links guard} {
    variable track_height
    variable track_pitch
    variable first_below
    variable first_above
    variable link_start
    variable row_gap
    variable clearance
    variable tap_gap
    variable track_end

    set column [column_width]
    set gap [arotile::rule mv_diff_space]
    set bar_bottom [expr {$width + 250}]
    set bar_top [expr {$bar_bottom + [arotile::rule licon] + 2 * [arotile::rule poly_licon_end]}]

    set placed {}
    set origin 0
    set right 0
    set diffusion {}
    foreach row $rows {
        set below [dict get $row below]
        set above [dict get $row above]
        set bottom [expr {-$first_below - ([llength $below] - 1) * $track_pitch - $track_height}]
        set top [expr {[llength $above] ? $bar_top + $first_above + ([llength $above] - 1) * $track_pitch + $track_height : $bar_top}]
        if {$placed ne ""} {
            set origin [expr {$origin + $row_gap - $bottom}]
        }
        set tracks {}
        foreach net $below index [iota [llength $below]] {
            set y2 [expr {$origin - $first_below - $index * $track_pitch}]
            dict set tracks below $net [list [expr {$y2 - $track_height}] $y2]
        }
        foreach net $above index [iota [llength $above]] {
            set y1 [expr {$origin + $bar_top + $first_above + $index * $track_pitch}]
            dict set tracks above $net [list $y1 [expr {$y1 + $track_height}]]
        }
        set x 0
        set strips {}
        foreach strip [dict get $row strips] {
            set span [strip_span $strip $length]
            lappend strips [dict merge $strip [dict create x $x span $span]]
            lappend diffusion [list $x $origin [expr {$x + $span}] [expr {$origin + $width}]]
            set x [expr {$x + $span + $gap}]
        }
        set right [expr {max($right, $x - $gap)}]
        lappend placed [dict create origin $origin bottom [expr {$origin + $bottom}] \
            top [expr {$origin + $top}] strips $strips tracks $tracks]
        set origin [expr {$origin + $top}]
    }

    set link_boxes {}
    set link_width [link_width]
    set link_pitch [expr {$link_width + [arotile::rule m3_space]}]
    foreach net $links index [iota [llength $links]] {
        set x2 [expr {-$link_start - $index * $link_pitch}]
        dict set link_boxes $net [list [expr {$x2 - $link_width}] $x2]
    }

    # metal reaches past the strips by the tracks' ends and the links
    set left [expr {[llength $links] ? [lindex [dict get $link_boxes [lindex $links end]] 0] - [track_reach] : -$track_end}]
    set right [expr {$right + $track_end}]
    set low [dict get [lindex $placed 0] bottom]
    set high [dict get [lindex $placed end] top]
    set plan [dict create width $width length $length column $column bar_bottom $bar_bottom \
        bar_top $bar_top rows $placed links $link_boxes left $left right $right \
        low $low high $high diffusion $diffusion guard $guard]
    if {$guard} {
        dict set plan ring [list [expr {$left - $clearance}] [expr {$low - $clearance}] \
            [expr {$right + $clearance}] [expr {$high + $clearance}]]
    } else {
        set tap_top [expr {$low - $tap_gap}]
        dict set plan tap [list $left [expr {$tap_top - [arotile::ring_width]}] $right $tap_top]
    }
    return $plan
}

proc arotile::matched::iota {count} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values $index
    }
    return $values
}

# farthest distance from any diffusion of the plan to the body taps
proc arotile::matched::tap_distance {plan} {
    set farthest 0
    if {[dict get $plan guard]} {
        lassign [dict get $plan ring] x1 y1 x2 y2
        foreach box [dict get $plan diffusion] {
            lassign $box dx1 dy1 dx2 dy2
            set x [expr {min(max(($x1 + $x2) / 2, $dx1), $dx2)}]
            set y [expr {min(max(($y1 + $y2) / 2, $dy1), $dy2)}]
            set farthest [expr {max($farthest, min($x - $x1, $x2 - $x, $y - $y1, $y2 - $y))}]
        }
    } else {
        set tap_top [lindex [dict get $plan tap] 3]
        foreach box [dict get $plan diffusion] {
            set farthest [expr {max($farthest, [lindex $box 3] - $tap_top)}]
        }
    }
    return $farthest
}

# draws the plan; returns the metal 2 track box of every net, per row,
# and the body's metal 1 label box
proc arotile::matched::draw {kind plan} {
    variable track_height
    variable track_end
    set vias {}
    set stubs {}
    foreach row [dict get $plan rows] index [iota [llength [dict get $plan rows]]] {
        set origin [dict get $row origin]
        foreach strip [dict get $row strips] {
            set result [strip_draw $kind $plan $row $strip]
            foreach {net x1 x2} [dict get $result vias] {
                dict lappend vias [list $index below $net] $x1 $x2
            }
            foreach {net x1 x2} [dict get $result stubs] {
                dict lappend vias [list $index above $net] $x1 $x2
            }
        }
    }

    # tracks with their vias, reaching the links and the ring
    set tracks {}
    set links [dict get $plan links]
    set ring {}
    if {[dict get $plan guard]} {
        set ring [arotile::ring_draw [dict get $kind tap] {*}[dict get $plan ring]]
    }
    set via1 [via1_size]
    set via2 [via2_size]
    set via1_y [expr {($track_height - $via1) / 2}]
    set via2_y [expr {($track_height - $via2) / 2}]
    set via2_x [expr {([link_width] - $via2) / 2}]
    dict for {key straps} $vias {
        lassign $key index side net
        set row [lindex [dict get $plan rows] $index]
        lassign [dict get $row tracks $side $net] y1 y2
        set x1 [lindex $straps 0]
        set x2 $x1
        foreach {sx1 sx2} $straps {
            arotile::draw::rect via1 $sx1 [expr {$y1 + $via1_y}] $sx2 [expr {$y2 - $via1_y}]
            set x1 [expr {min($x1, $sx1 - $track_end)}]
            set x2 [expr {max($x2, $sx2 + $track_end)}]
        }
        if {[dict exists $links $net]} {
            lassign [dict get $links $net] lx1 lx2
            set x1 [expr {$lx1 - [track_reach]}]
            arotile::draw::rect via2 [expr {$lx1 + $via2_x}] [expr {$y1 + $via2_y}] \
                [expr {$lx2 - $via2_x}] [expr {$y2 - $via2_y}]
        }

        # the body's tracks end on the ring's sides
        if {$net eq "B" && $ring ne ""} {
            lassign [arotile::ring_outer $ring] ox1 - ox2 -
            set inset [expr {([arotile::ring_width] - $via1) / 2}]
            arotile::draw::rect via1 [expr {$ox1 + $inset}] [expr {$y1 + $via1_y}] \
                [expr {$ox1 + $inset + $via1}] [expr {$y2 - $via1_y}]
            arotile::draw::rect via1 [expr {$ox2 - $inset - $via1}] [expr {$y1 + $via1_y}] \
                [expr {$ox2 - $inset}] [expr {$y2 - $via1_y}]
            set x1 [expr {$ox1 + $inset - [via1_margin]}]
            set x2 [expr {$ox2 - $inset + [via1_margin]}]
        }
        arotile::draw::rect metal2 $x1 $y1 $x2 $y2
        dict set tracks $index $side $net [list $x1 $y1 $x2 $y2]
    }

    # metal 3 links from the lowest to the highest track of each net
    dict for {net box} $links {
        lassign $box lx1 lx2
        set low {}
        set high {}
        dict for {index sides} $tracks {
            dict for {side nets} $sides {
                if {[dict exists $nets $net]} {
                    lassign [dict get $nets $net] - y1 - y2
                    if {$low eq "" || $y1 < $low} {
                        set low $y1
                    }
                    if {$high eq "" || $y2 > $high} {
                        set high $y2
                    }
                }
            }
        }
        set margin [expr {$via2_y - ([arotile::rule m3_via2] - [arotile::rule m2_via2])}]
        arotile::draw::rect metal3 $lx1 [expr {$low + $margin}] $lx2 [expr {$high - $margin}]
    }

    if {$ring ne ""} {
        set body [arotile::ring_label_box $ring]
        set well [arotile::ring_outer $ring]
    } else {
        set body [arotile::tap_row_draw [dict get $kind tap] {*}[dict get $plan tap]]
        lassign [dict get $plan tap] tx1 ty1 tx2 ty2
        set well [list $tx1 $ty1 $tx2 [dict get $plan high]]
    }
    if {[dict get $kind well] eq "n"} {
        arotile::nwell_around $well
    }
    return [dict create tracks $tracks body $body]
}

# one strip: diffusion, gates, contact columns and their straps; returns
# the strap of every column (net x1 x2) and the stub of every gate group
proc arotile::matched::strip_draw {kind plan row strip} {
    variable track_height
    set width [dict get $plan width]
    set length [dict get $plan length]
    set column [dict get $plan column]
    set origin [dict get $row origin]
    set x0 [dict get $strip x]
    set pitch [expr {$length + $column}]
    set contact [arotile::rule licon]
    set gate_space [arotile::rule licon_gate]
    set end [arotile::rule diff_licon_end]
    set li_end [arotile::rule li_licon_end]
    set strap [via1_size]
    set stop [expr {($track_height - $strap) / 2 - [via1_margin]}]
    set inset [expr {($column - $strap) / 2}]
    set bar_bottom [expr {$origin + [dict get $plan bar_bottom]}]
    set bar_top [expr {$origin + [dict get $plan bar_top]}]
    set pc_y1 [expr {$bar_bottom + [arotile::rule poly_licon_end]}]
    set pc_y2 [expr {$pc_y1 + $contact}]
    set gates [dict get $strip gates]
    set columns [dict get $strip columns]

    arotile::draw::rect [dict get $kind diff] $x0 $origin [expr {$x0 + [dict get $strip span]}] [expr {$origin + $width}]

    # fingers
    foreach net $gates index [iota [llength $gates]] {
        set x1 [expr {$x0 + $column + $index * $pitch}]
        arotile::draw::rect poly $x1 [expr {$origin - [arotile::rule poly_endcap]}] [expr {$x1 + $length}] $bar_top
        arotile::draw::rect [dict get $kind gate] $x1 $origin [expr {$x1 + $length}] [expr {$origin + $width}]
    }

    # gate groups: neighbouring fingers of one net share a bar
    set stubs {}
    set first 0
    set count [llength $gates]
    while {$first < $count} {
        set net [lindex $gates $first]
        set last $first
        while {$last + 1 < $count && [lindex $gates [expr {$last + 1}]] eq $net && $net ni {tie_left tie_right}} {
            incr last
        }
        set x1 [expr {$x0 + $column + $first * $pitch}]
        set x2 [expr {$x0 + $column + $last * $pitch + $length}]
        set pc_x1 [expr {$x1 + [arotile::rule poly_licon]}]
        set pc_x2 [expr {$x2 - [arotile::rule poly_licon]}]

        # Magic centres the cuts of a poly contact and grows the nitride cut
        # from them, merging gaps under 0.26 um only. A dummy's contact is
        # therefore one cut at its outer end, so that its nitride cut stays
        # clear of the next bar's for every gate length and row (npc.2).
        if {$net eq "tie_left"} {
            set pc_x2 [expr {$pc_x1 + $contact}]
        } elseif {$net eq "tie_right"} {
            set pc_x1 [expr {$pc_x2 - $contact}]
        }
        arotile::draw::rect poly $x1 $bar_bottom $x2 $bar_top
        arotile::draw::rect pc $pc_x1 $pc_y1 $pc_x2 $pc_y2
        arotile::draw::rect li [expr {$pc_x1 - $li_end}] $pc_y1 [expr {$pc_x2 + $li_end}] $pc_y2
        if {$net in {tie_left tie_right}} {
            set outer [expr {$net eq "tie_left" ? $x0 : $x0 + [dict get $strip span] - $column}]
            set cx1 [expr {$outer + $gate_space}]
            set cx2 [expr {$cx1 + $contact}]
            arotile::draw::rect li $cx1 [expr {$origin + $width - $end}] $cx2 $pc_y2
            arotile::draw::rect li [expr {min($cx1, $pc_x1)}] $pc_y1 [expr {max($cx2, $pc_x2)}] $pc_y2
        } else {
            arotile::draw::rect mcon $pc_x1 $pc_y1 $pc_x2 $pc_y2
            set m1_y1 [expr {$pc_y1 - [arotile::rule m1_mcon]}]
            arotile::draw::rect metal1 [expr {$pc_x1 - [arotile::rule m1_mcon_end]}] $m1_y1 \
                [expr {$pc_x2 + [arotile::rule m1_mcon_end]}] [expr {$pc_y2 + [arotile::rule m1_mcon]}]
            lassign [dict get $row tracks above $net] ty1 ty2
            set sx1 [arotile::draw::snap_down [expr {($x1 + $x2 - $strap) / 2}]]
            arotile::draw::rect metal1 $sx1 $m1_y1 [expr {$sx1 + $strap}] [expr {$ty2 - $stop}]
            lappend stubs $net $sx1 [expr {$sx1 + $strap}]
        }
        set first [expr {$last + 1}]
    }

    # contact columns and their straps down to the tracks
    set vias {}
    foreach net $columns index [iota [llength $columns]] {
        set x1 [expr {$x0 + $index * $pitch}]
        set cx1 [expr {$x1 + $gate_space}]
        set cx2 [expr {$cx1 + $contact}]
        arotile::draw::rect [dict get $kind diffc] $cx1 [expr {$origin + $end}] $cx2 [expr {$origin + $width - $end}]
        arotile::draw::rect li $cx1 [expr {$origin + $end - $li_end}] $cx2 [expr {$origin + $width - $end + $li_end}]
        arotile::draw::rect mcon $cx1 [expr {$origin + $end}] $cx2 [expr {$origin + $width - $end}]
        lassign [dict get $row tracks below $net] ty1 ty2
        set sx1 [expr {$x1 + $inset}]
        arotile::draw::rect metal1 $sx1 [expr {$ty1 + $stop}] [expr {$sx1 + $strap}] [expr {$origin + $width}]
        lappend vias $net $sx1 [expr {$sx1 + $strap}]
    }
    return [dict create vias $vias stubs $stubs]
}
