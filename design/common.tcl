namespace eval design {
    namespace export box mid route gate_centre inverters drain_and_gate taps cells nets finish stage_link feedback inner_labels

    # widths and spaces in nm
    variable signal 400
    variable output 600
    variable apart 4000

    # Magic merges the thick-oxide marker (HVI) across gaps under 0.69 um
    # and leaves a notch at the corner where such a merge ends (hvi.2a), so
    # the pair, the resistor's tap ring and the inverters stay well apart.
    variable channel 1500

    # The gate bars lie on the edges of the transistors' extents, so the
    # PMOS row keeps this far off the NMOS row to clear the nitride cuts
    # over the gate contacts (npc.2).
    variable bars 500
}

proc design::box {name pin} {
    return [lrange [arotile::place::pin $name $pin] 1 end]
}

# middle of a pin, or its x or y alone
proc design::mid {name pin {axis xy}} {
    lassign [arotile::place::centre $name $pin] x y
    return [dict get [dict create xy [list $x $y] x $x y $y] $axis]
}

proc design::route {net layer width path {from {}} {to {}}} {
    arotile::place::route $layer $width $path -net $net -from $from -to $to
}

# a net's name on its metal in the top cell, so that a bench can probe it
proc design::label {net layer x y} {
    set half 100
    lassign [arotile::draw::placed [list [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]]] x1 y1 x2 y2
    arotile::draw::box_to $x1 $y1 $x2 $y2

    # inside this namespace label names this procedure, and Magic's own
    # command fails without a message when called as ::label, so it runs
    # at the global level
    uplevel #0 [list label $net c $layer]
}

# Every inner net that an instance's cell labels, such as a resistor's
# fold joints, is named again in the top cell as INSTANCE_NET, the name it
# has in the flattened schematic. Extraction flattens the block and keeps
# only the top cell's labels.
proc design::inner_labels {name} {
    foreach entry [arotile::place::labels $name] {
        lassign $entry net layer x1 y1 x2 y2
        label ${name}_$net $layer [arotile::place::middle $x1 $x2] [arotile::place::middle $y1 $y2]
    }
}

proc design::port {ports name layer x1 y1 x2 y2} {
    arotile::place::port $name [expr {[lsearch -exact $ports $name] + 1}] $layer $x1 $y1 $x2 $y2
}

proc design::gate_centre {cell orientation} {
    lassign [arotile::place::cell_pin $cell G $orientation] - x1 - x2
    return [arotile::place::middle $x1 $x2]
}

# Inverters in columns from left, NMOS in a row at bottom and PMOS turned
# over above them, each PMOS gate centred over its NMOS gate. Neighbouring
# n-wells touch where the NMOS leave room and keep the thick-oxide well
# spacing otherwise. Returns the y of the PMOS row.
proc design::inverters {cells columns left bottom n_orientation p_orientation} {
    variable bars
    set p_row [expr {$bottom + $bars}]
    foreach {n p} $columns {
        set height [lindex [arotile::place::size [dict get $cells $n] $n_orientation] 1]
        set p_row [expr {max($p_row, $bottom + $height + $bars)}]
    }
    set x $left
    set n_right {}
    foreach {n p} $columns {
        set offset [expr {[gate_centre [dict get $cells $p] $p_orientation] -
                          [gate_centre [dict get $cells $n] $n_orientation]}]
        if {$n_right ne ""} {
            set least [expr {$n_right + [arotile::rule mv_diff_space] - $offset}]
            if {$x < $least} {
                set x [expr {max($least, $x + [arotile::rule mv_nwell_space])}]
            }
        }
        arotile::place::instance $p [dict get $cells $p] $x $p_row $p_orientation
        arotile::place::instance $n [dict get $cells $n] [expr {$x + $offset}] $bottom $n_orientation
        set x [lindex [arotile::place::extent $p] 2]
        set n_right [lindex [arotile::place::extent $n] 2]
    }
    return $p_row
}

# x of the input stage's drain riser and of its gate's via stack. The
# riser sits at the drain's end towards the output stage, where the metal 2
# along the gap heads, and the via stack at the far end of the gate, so
# that its metal 2 pad stays clear of both.
proc design::drain_and_gate {name toward} {
    variable signal
    set half [expr {$signal / 2}]
    lassign [box $name D] d_x1 - d_x2
    lassign [box $name G] g_x1 - g_x2
    if {$toward > [mid $name D x]} {
        return [list [expr {$d_x2 - $half}] [expr {$g_x1 + $half}]]
    }
    return [list [expr {$d_x1 + $half}] [expr {$g_x2 - $half}]]
}

# supply of two PMOS: up from the lower tap to the height of the higher
# one and across; returns the corner
proc design::taps {net first second} {
    variable signal
    foreach name [list $first $second] {
        route $net metal1 $signal [list [mid $name S] [list [mid $name S x] [mid $name B y]]] \
            [list $name S] [list $name B]
    }
    if {[mid $first B y] > [mid $second B y]} {
        lassign [list $first $second] second first
    }
    set corner [list [mid $first B x] [mid $second B y]]
    route $net metal1 [arotile::ring_width] [list [mid $first B] $corner [mid $second B]] \
        [list $first B] [list $second B]
    return $corner
}

# every part's cell, drawn once; returns the cell of each instance
proc design::cells {parts} {
    set cells [dict create]
    foreach {name cell generator options nets} $parts {
        arotile::place::cell $cell $generator {*}$options
        dict set cells $name $cell
    }
    return $cells
}

proc design::nets {parts} {
    foreach {name cell generator options nets} $parts {
        arotile::place::nets $name $nets
    }
}

proc design::finish {block parts} {
    arotile::place::finish $block design/$block.tcl [lmap {name cell generator options nets} $parts {
        list $name $cell $generator $options
    }]
}

# Y: input stage's drains along the gap between the rows to the output
# stage's gates
proc design::stage_link {p_row} {
    variable signal
    variable bars
    set gap [expr {$p_row - $bars / 2}]
    lassign [drain_and_gate xm7 [mid xm9 G x]] x
    set tie [mid xm9 G x]
    route Y metal2 $signal [list [list $x [mid xm7 D y]] [list $x $gap] [list $tie $gap] metal1 [mid xm9 G]] \
        {xm7 D} {xm9 G}
    route Y metal2 $signal [list [list $x $gap] [list [mid xm8 D x] $gap] [mid xm8 D]] {} {xm8 D}
    route Y metal1 $signal [list [mid xm9 G] [list $tie [mid xm10 G y]]] {xm9 G} {xm10 G}
}

# F: resistor end B straight across to the capacitor's bottom plate. Y:
# resistor end A along its column to the level of the input stage's PMOS
# drain, and across to it. Both nets and the resistor's joints are labelled
# for the benches' probes.
proc design::feedback {} {
    variable signal
    set x [expr {[lindex [box xcap BOT] 2] - $signal / 2}]
    set y [mid xres B y]
    route F metal3 $signal [list [mid xres B] [list $x $y]] {xres B} {xcap BOT}
    label F metal3 $x $y

    set corner [list [mid xres A x] [mid xm8 D y]]
    route Y metal3 $signal [list [mid xres A] $corner [mid xm8 D]] {xres A} {xm8 D}
    label Y metal3 {*}$corner
    inner_labels xres
}
