# Drawing helpers. Coordinates are integers in nm, painted through Magic's
# box in um, so every edge stays on the 5 nm grid.

namespace eval arotile::draw {
    variable extent {}
    variable pins {}
    variable labels {}
    variable origin {0 0}
}

proc arotile::draw::reset {} {
    variable extent
    variable pins
    variable labels
    variable origin
    set extent {}
    set pins {}
    set labels {}
    set origin {0 0}
}

# later shapes are drawn relative to x y
proc arotile::draw::set_origin {x y} {
    variable origin
    set origin [list $x $y]
}

# a box of the current frame in the cell's coordinates
proc arotile::draw::placed {box} {
    variable origin
    lassign $origin dx dy
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc arotile::draw::grow_extent {x1 y1 x2 y2} {
    variable extent
    if {$extent eq ""} {
        set extent [list $x1 $y1 $x2 $y2]
        return
    }
    lassign $extent ex1 ey1 ex2 ey2
    set extent [list [expr {min($ex1, $x1)}] [expr {min($ey1, $y1)}] \
                     [expr {max($ex2, $x2)}] [expr {max($ey2, $y2)}]]
}

proc arotile::draw::box_to {x1 y1 x2 y2} {
    foreach value [list $x1 $y1 $x2 $y2] {
        if {$value % [arotile::rule grid] != 0} {
            error "arotile: coordinate $value nm is off the 5 nm grid"
        }
    }
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "arotile: empty box $x1 $y1 $x2 $y2"
    }
    # in um: box values given in internal units leave the magscale line out
    # of the saved file, which then reads back at twice the size
    box values [arotile::um $x1]um [arotile::um $y1]um [arotile::um $x2]um [arotile::um $y2]um
}

# internal units must be the 5 nm grid
proc arotile::draw::check_scale {} {
    box values 0um 0um 1um 1um
    if {[box values] ne {0 0 200 200}} {
        error "arotile: Magic's internal unit is not 5 nm (box of 1 um reads [box values])"
    }
}

proc arotile::draw::rect {layer x1 y1 x2 y2} {
    lassign [placed [list $x1 $y1 $x2 $y2]] x1 y1 x2 y2
    box_to $x1 $y1 $x2 $y2
    paint $layer
    grow_extent $x1 $y1 $x2 $y2
}

proc arotile::draw::pin {name layer index x1 y1 x2 y2} {
    variable pins
    lassign [placed [list $x1 $y1 $x2 $y2]] x1 y1 x2 y2
    lappend pins [list $name $layer $index $x1 $y1 $x2 $y2]
    box_to $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make $index
    select clear
}

# a net's name, which is no port
proc arotile::draw::net_label {name layer x1 y1 x2 y2} {
    variable labels
    lassign [placed [list $x1 $y1 $x2 $y2]] x1 y1 x2 y2
    lappend labels [list $name $layer $x1 $y1 $x2 $y2]
    box_to $x1 $y1 $x2 $y2
    label $name c $layer
}

# round up to the grid
proc arotile::draw::snap_up {value} {
    set grid [arotile::rule grid]
    return [expr {(($value + $grid - 1) / $grid) * $grid}]
}

proc arotile::draw::snap_down {value} {
    set grid [arotile::rule grid]
    return [expr {($value / $grid) * $grid}]
}
