# Tap rows and closed guard rings of thick-oxide taps. A p+ ring sits in the
# substrate, an n+ ring in an n-well that also fills the ring's inside, so
# that a PMOS placed there shares it.

namespace eval arotile::ring_kinds {
    variable layers {
        p {tap mvpsd contact mvpsc well {}}
        n {tap mvnsd contact mvnsc well nwell}
    }
}

proc arotile::ring_width {} {
    return [expr {[arotile::rule licon] + 2 * [arotile::rule diff_licon_end]}]
}

proc arotile::contact_of {tap} {
    return [dict get {mvpsd mvpsc mvnsd mvnsc} $tap]
}

# row of tap under contacts, li and metal 1; returns the metal 1 box
proc arotile::tap_row_draw {tap x1 y1 x2 y2} {
    set along [arotile::rule tap_licon_end]
    set across [arotile::rule diff_licon_end]
    arotile::draw::rect $tap $x1 $y1 $x2 $y2
    arotile::draw::rect [arotile::contact_of $tap] [expr {$x1 + $along}] [expr {$y1 + $across}] \
        [expr {$x2 - $along}] [expr {$y2 - $across}]
    arotile::draw::rect li $x1 $y1 $x2 $y2
    arotile::draw::rect mcon [expr {$x1 + $along}] [expr {$y1 + $across}] \
        [expr {$x2 - $along}] [expr {$y2 - $across}]
    arotile::draw::rect metal1 $x1 $y1 $x2 $y2
    return [list $x1 $y1 $x2 $y2]
}

# ring outside the inner box; returns {outer inner}
proc arotile::ring_draw {tap x1 y1 x2 y2} {
    set ring [arotile::ring_width]
    set across [arotile::rule diff_licon_end]
    set along [arotile::rule tap_licon_end]
    set ox1 [expr {$x1 - $ring}]
    set oy1 [expr {$y1 - $ring}]
    set ox2 [expr {$x2 + $ring}]
    set oy2 [expr {$y2 + $ring}]
    set sides [list \
        [list $ox1 $oy1 $ox2 $y1] \
        [list $ox1 $y2 $ox2 $oy2] \
        [list $ox1 $y1 $x1 $y2] \
        [list $x2 $y1 $ox2 $y2]]
    foreach layer [list $tap li metal1] {
        foreach side $sides {
            arotile::draw::rect $layer {*}$side
        }
    }

    # contact rows stop short of the corners, so that the vertical rows keep
    # the mcon spacing from the horizontal ones
    set corner [expr {$across + [arotile::rule licon] + [arotile::rule mcon_space]}]
    set rows [list \
        [list [expr {$ox1 + $along}] [expr {$oy1 + $across}] [expr {$ox2 - $along}] [expr {$y1 - $across}]] \
        [list [expr {$ox1 + $along}] [expr {$y2 + $across}] [expr {$ox2 - $along}] [expr {$oy2 - $across}]] \
        [list [expr {$ox1 + $across}] [expr {$oy1 + $corner}] [expr {$x1 - $across}] [expr {$oy2 - $corner}]] \
        [list [expr {$x2 + $across}] [expr {$oy1 + $corner}] [expr {$ox2 - $across}] [expr {$oy2 - $corner}]]]
    foreach layer [list [arotile::contact_of $tap] mcon] {
        foreach row $rows {
            arotile::draw::rect $layer {*}$row
        }
    }
    return [list [list $ox1 $oy1 $ox2 $oy2] [list $x1 $y1 $x2 $y2]]
}

proc arotile::ring_outer {ring} {
    return [lindex $ring 0]
}

# bottom side of the ring, on metal 1
proc arotile::ring_label_box {ring} {
    lassign [lindex $ring 0] ox1 oy1 ox2 oy2
    lassign [lindex $ring 1] x1 y1 x2 y2
    return [list $ox1 $oy1 $ox2 $y1]
}

proc arotile::guard_ring_spec {} {
    return {
        -type   choice p  {p n}
        -box    box    {} {}
        -around name   {} {}
    }
}

proc arotile::guard_ring_check {cell arguments} {
    set generator arotile::guard_ring
    arotile::check_cell_name $generator $cell
    set options [arotile::parse_options $generator [arotile::guard_ring_spec] $arguments]
    set box [dict get $options -box]
    set around [dict get $options -around]
    if {($box eq "") == ($around eq "")} {
        arotile::refuse $generator "give exactly one of -box and -around"
    }
    if {$box ne ""} {
        lassign $box x1 y1 x2 y2
        set least 0.5
        foreach {name size} [list width [expr {$x2 - $x1}] height [expr {$y2 - $y1}]] {
            if {$size < $least} {
                arotile::refuse $generator "-box $box has a $name of $size um (allowed at least $least um)"
            }
        }
    }
    if {$around ne ""} {
        if {$around eq $cell} {
            arotile::refuse $generator "-around $around names the ring's own cell"
        }
        if {[arotile::cell_record $around] eq ""} {
            arotile::refuse $generator "-around $around is not a cell that arotile has drawn in this session"
        }
    }
    return $options
}

# A ring around a drawn cell joins that cell's body where both are of one
# kind (a p ring round an NMOS, an n ring round a PMOS); otherwise it is a
# port of its own, GR.
proc arotile::guard_ring {cell args} {
    set options [arotile::guard_ring_check $cell $args]
    set type [dict get $options -type]
    set kind [dict get $arotile::ring_kinds::layers $type]
    set around [dict get $options -around]

    if {$around eq ""} {
        set box {}
        foreach coordinate [dict get $options -box] {
            lappend box [arotile::nm $coordinate]
        }
        set inner {ports {} lines {} pins {} body_port {} body_kind {}}
        arotile::begin_cell $cell
        set fill 1
    } else {
        set inner [arotile::cell_record $around]
        arotile::forget_cell $cell
        load $around -silent
        flatten -nolabels $cell
        load $cell -silent
        arotile::draw::reset
        set clearance 800
        lassign [dict get $inner extent] x1 y1 x2 y2
        set box [list [expr {$x1 - $clearance}] [expr {$y1 - $clearance}] \
                      [expr {$x2 + $clearance}] [expr {$y2 + $clearance}]]
        arotile::draw::grow_extent $x1 $y1 $x2 $y2
        set fill [expr {[dict get $inner body_kind] eq "n"}]
    }

    set ring [arotile::ring_draw [dict get $kind tap] {*}$box]
    if {[dict get $kind well] ne ""} {
        set margin [arotile::rule nwell_mv_ntap]
        lassign [arotile::ring_outer $ring] ox1 oy1 ox2 oy2
        set wx1 [expr {$ox1 - $margin}]
        set wy1 [expr {$oy1 - $margin}]
        set wx2 [expr {$ox2 + $margin}]
        set wy2 [expr {$oy2 + $margin}]
        if {$fill} {
            arotile::draw::rect nwell $wx1 $wy1 $wx2 $wy2
        } else {
            lassign $box ix1 iy1 ix2 iy2
            set ix1 [expr {$ix1 + $margin}]
            set iy1 [expr {$iy1 + $margin}]
            set ix2 [expr {$ix2 - $margin}]
            set iy2 [expr {$iy2 - $margin}]
            arotile::draw::rect nwell $wx1 $wy1 $wx2 $iy1
            arotile::draw::rect nwell $wx1 $iy2 $wx2 $wy2
            arotile::draw::rect nwell $wx1 $iy1 $ix1 $iy2
            arotile::draw::rect nwell $ix2 $iy1 $wx2 $iy2
        }
    }

    set ports [dict get $inner ports]
    foreach pin [dict get $inner pins] {
        arotile::draw::pin {*}$pin
    }
    set body_kind [expr {$type eq "n" ? "n" : "p"}]
    if {[dict get $inner body_kind] eq $body_kind} {
        set name [dict get $inner body_port]
        set index [expr {[lsearch -exact $ports $name] + 1}]
    } else {
        set name [expr {$ports eq "" ? "B" : "GR"}]
        lappend ports $name
        set index [llength $ports]
    }
    arotile::draw::pin $name metal1 $index {*}[arotile::ring_label_box $ring]
    arotile::finish_cell $cell arotile::guard_ring $options $ports [dict get $inner lines] \
        $name $body_kind
    return $cell
}

proc arotile::grown {box margin} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
                 [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
}

# n-well ring on the edge of a deep n-well, its n+ tap ring, and a p+ ring
# in the substrate outside; box is the outer edge of the isolated p-well's
# own tap ring. Returns the label boxes nw and gr and the outer edge.
proc arotile::isolation_draw {box} {
    set hole [arotile::grown $box [arotile::ptap_gap]]
    set tap_inner [arotile::grown $hole [arotile::rule nwell_mv_ntap]]
    set deep [arotile::grown $hole [arotile::rule dnwell_hole]]
    set tap_outer [arotile::grown $tap_inner [arotile::ring_width]]
    set outer_by_tap [expr {[lindex $hole 0] - [lindex $tap_outer 0] + [arotile::rule nwell_mv_ntap]}]
    set outer_by_deep [expr {[lindex $hole 0] - [lindex $deep 0] + [arotile::rule nwell_dnwell]}]
    set well [arotile::grown $hole [expr {max($outer_by_tap, $outer_by_deep)}]]

    arotile::draw::rect dnwell {*}$deep
    lassign $well wx1 wy1 wx2 wy2
    lassign $hole hx1 hy1 hx2 hy2
    arotile::draw::rect nwell $wx1 $wy1 $wx2 $hy1
    arotile::draw::rect nwell $wx1 $hy2 $wx2 $wy2
    arotile::draw::rect nwell $wx1 $hy1 $hx1 $hy2
    arotile::draw::rect nwell $hx2 $hy1 $wx2 $hy2
    set n_ring [arotile::ring_draw mvnsd {*}$tap_inner]

    set p_ring [arotile::ring_draw mvpsd {*}[arotile::grown $well [arotile::ptap_gap]]]
    return [dict create nw [arotile::ring_label_box $n_ring] gr [arotile::ring_label_box $p_ring] \
        outer [arotile::ring_outer $p_ring]]
}

# p+ tap to the edge of an n-well that holds an n+ tap at its least enclosure
proc arotile::ptap_gap {} {
    return [expr {max([arotile::rule ptap_nwell],
                      [arotile::rule nwell_diff_ptap] - [arotile::rule nwell_mv_ntap])}]
}
