# coordinates in nm

namespace eval arotile::place {
    variable instances {}
    variable ports {}
    variable built
    array set built {}

    # Magic's orientation names and the matrix a b c d of each, so that a
    # point x y of the cell lands at a x + b y, c x + d y
    variable orientations {
        0   {1 0 0 1}
        90  {0 1 -1 0}
        180 {-1 0 0 -1}
        270 {0 -1 1 0}
        h   {-1 0 0 1}
        v   {1 0 0 -1}
        90h {0 -1 -1 0}
        90v {0 1 1 0}
    }
    variable metals {metal1 metal2 metal3 metal4}
}

proc arotile::place::refuse {message} {
    arotile::refuse arotile::place $message
}

# A generator draws a cell once per session. Drawing it again would paint
# over the cell that placed instances already use, so a second call with the
# same options returns the cell and one with other options is refused.
proc arotile::place::cell {cell generator args} {
    variable built
    if {[info commands ::arotile::${generator}_check] eq ""} {
        refuse "no generator named $generator"
    }
    set options [arotile::${generator}_check $cell $args]
    set given {}
    dict for {option value} $options {
        if {$value ne ""} {
            lappend given $option $value
        }
    }
    if {[info exists built($cell)]} {
        lassign $built($cell) first_generator first_options
        if {$first_generator ne $generator || ![same_options $first_options $given]} {
            refuse "cell $cell is already drawn by $first_generator $first_options, not by $generator $given"
        }
        return $cell
    }
    if {[lsearch -exact [cellname list allcells] $cell] >= 0 && [arotile::cell_record $cell] ne ""} {
        refuse "cell $cell is already drawn in this session by another call, so its parameters cannot be compared"
    }
    arotile::$generator $cell {*}$args
    set built($cell) [list $generator $given]
    return $cell
}

# numbers compare by value, so that -w 1 and -w 1.0 are the same
proc arotile::place::same_options {first second} {
    if {[lsort [dict keys $first]] ne [lsort [dict keys $second]]} {
        return 0
    }
    dict for {option value} $first {
        set other [dict get $second $option]
        if {[arotile::is_number $value] && [arotile::is_number $other]} {
            if {$value != $other} {
                return 0
            }
        } elseif {$value ne $other} {
            return 0
        }
    }
    return 1
}

proc arotile::place::begin {cell} {
    variable instances
    variable ports
    arotile::begin_cell $cell
    set instances {}
    set ports {}
}

proc arotile::place::matrix {orientation} {
    variable orientations
    if {![dict exists $orientations $orientation]} {
        refuse "orientation '$orientation' is not one of [join [dict keys $orientations] {, }]"
    }
    return [dict get $orientations $orientation]
}

# a box of the cell turned by the orientation and moved by dx dy
proc arotile::place::transform {box orientation dx dy} {
    lassign [matrix $orientation] a b c d
    lassign $box x1 y1 x2 y2
    set xs {}
    set ys {}
    foreach {x y} [list $x1 $y1 $x2 $y2] {
        lappend xs [expr {$a * $x + $b * $y + $dx}]
        lappend ys [expr {$c * $x + $d * $y + $dy}]
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                 [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

proc arotile::place::record {cell} {
    set record [arotile::cell_record $cell]
    if {$record eq "" || [lsearch -exact [cellname list allcells] $cell] < 0} {
        refuse "no cell named '$cell' has been drawn by arotile in this session"
    }
    return $record
}

# width and height of a cell's extent in an orientation
proc arotile::place::size {cell {orientation 0}} {
    lassign [transform [dict get [record $cell] extent] $orientation 0 0] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

proc arotile::place::instance {name cell x y {orientation 0}} {
    variable instances
    set record [record $cell]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        refuse "instance name '$name' is not a letter followed by letters, digits or underscores"
    }
    if {[dict exists $instances $name]} {
        refuse "instance $name is placed already"
    }
    foreach value [list $x $y] {
        if {![string is integer -strict $value] || $value % [arotile::rule grid] != 0} {
            refuse "position $x $y of $name is not on the 5 nm grid"
        }
    }
    lassign [transform [dict get $record extent] $orientation 0 0] x1 y1
    set dx [expr {$x - $x1}]
    set dy [expr {$y - $y1}]

    select clear
    set id [getcell $cell $orientation child 0 0 parent [arotile::um $dx]um [arotile::um $dy]um]
    select clear
    select cell $id
    identify $name
    select clear

    set extent [transform [dict get $record extent] $orientation $dx $dy]
    arotile::draw::grow_extent {*}$extent
    dict set instances $name [dict create cell $cell orientation $orientation dx $dx dy $dy extent $extent]
    return $name
}

proc arotile::place::placed {name} {
    variable instances
    if {![dict exists $instances $name]} {
        refuse "no instance named '$name' is placed in this cell"
    }
    return [dict get $instances $name]
}

proc arotile::place::extent {name} {
    return [dict get [placed $name] extent]
}

# layer and box of a cell's pin, turned by the orientation and moved by
# dx dy from the cell's own origin
proc arotile::place::find_pin {cell pin orientation dx dy {name ""}} {
    set names {}
    foreach entry [dict get [record $cell] pins] {
        lassign $entry label layer index x1 y1 x2 y2
        lappend names $label
        if {$label eq $pin} {
            return [list $layer {*}[transform [list $x1 $y1 $x2 $y2] $orientation $dx $dy]]
        }
    }
    set owner [expr {$name eq "" ? "cell $cell" : "cell $cell of instance $name"}]
    refuse "$owner has no pin '$pin' (pins: [join $names {, }])"
}

# a pin of a cell not yet placed, with the extent's lower left corner at 0 0
proc arotile::place::cell_pin {cell pin {orientation 0}} {
    lassign [transform [dict get [record $cell] extent] $orientation 0 0] x1 y1
    return [find_pin $cell $pin $orientation [expr {-$x1}] [expr {-$y1}]]
}

# layer and box of an instance's pin in the block
proc arotile::place::pin {name pin} {
    set instance [placed $name]
    return [find_pin [dict get $instance cell] $pin [dict get $instance orientation] \
                [dict get $instance dx] [dict get $instance dy] $name]
}

# the inner net labels of an instance's cell, each as name, layer and box
# in the block
proc arotile::place::labels {name} {
    set instance [placed $name]
    set found {}
    foreach entry [dict get [record [dict get $instance cell]] labels] {
        lassign $entry label layer x1 y1 x2 y2
        lappend found [list $label $layer {*}[transform [list $x1 $y1 $x2 $y2] \
            [dict get $instance orientation] [dict get $instance dx] [dict get $instance dy]]]
    }
    return $found
}

# nets of an instance's pins, which routes given -net are checked against
proc arotile::place::nets {name pairs} {
    variable instances
    set instance [placed $name]
    foreach {pin net} $pairs {
        pin $name $pin
        dict set instances $name nets $pin $net
    }
}

# middle of two coordinates, on the grid
proc arotile::place::middle {low high} {
    return [arotile::draw::snap_down [expr {($low + $high) / 2}]]
}

# middle of an instance's pin as x y
proc arotile::place::centre {name pin} {
    lassign [pin $name $pin] - x1 y1 x2 y2
    return [list [middle $x1 $x2] [middle $y1 $y2]]
}

proc arotile::place::metal_index {layer} {
    variable metals
    set index [lsearch -exact $metals $layer]
    if {$index < 0} {
        refuse "layer '$layer' is not one of [join $metals {, }]"
    }
    return $index
}

# Each via as Magic paints it (the cut and the lower metal's least enclosure)
# and the metal pads around it: the lower pad adds the enclosure in one
# direction on every side, the upper one the upper metal's enclosure.
proc arotile::place::via_sizes {lower} {
    # via layer, then the rules of its cut, of the lower metal's least
    # enclosure and of the lower and upper pads' enclosures
    set table {
        metal1 {via1 via  m1_via  m1_via_end  m2_via_end}
        metal2 {via2 via2 m2_via2 m2_via2_end m3_via2}
        metal3 {via3 via3 m3_via3 m3_via3_end m4_via3}
    }
    if {![dict exists $table $lower]} {
        error "arotile: no via above $lower"
    }
    lassign [dict get $table $lower] layer cut enclosure low high
    set cut [arotile::rule $cut]
    return [list $layer [expr {$cut + 2 * [arotile::rule $enclosure]}] \
        [expr {$cut + 2 * [arotile::rule $low]}] [expr {$cut + 2 * [arotile::rule $high]}]]
}

# Square via stack between two metals centred on x y; side widens the vias
# to an array that fills a wire of that width. A metal that the stack only
# passes through has no wire of its own there, so its pad is grown to the
# metal's least area (a lone metal 3 pad of 0.38 um falls short of met3.6).
proc arotile::place::via {from to x y {side 0}} {
    variable metals
    set low [metal_index $from]
    set high [metal_index $to]
    if {$low > $high} {
        lassign [list $low $high] high low
    }
    for {set index $low} {$index < $high} {incr index} {
        set lower [lindex $metals $index]
        lassign [via_sizes $lower] cut painted low_pad high_pad
        set grow [expr {max(0, ($side - max($low_pad, $high_pad)) / 10 * 10)}]
        foreach {layer size} [list $lower $low_pad [lindex $metals $index+1] $high_pad $cut $painted] {
            set half [expr {($size + $grow) / 2}]
            arotile::draw::rect $layer [expr {$x - $half}] [expr {$y - $half}] \
                [expr {$x + $half}] [expr {$y + $half}]
        }
    }
    for {set index [expr {$low + 1}]} {$index < $high} {incr index} {
        set layer [lindex $metals $index]
        set half [expr {[least_pad $layer] / 2}]
        arotile::draw::rect $layer [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]
    }
}

# side of the smallest square, in 10 nm steps, that meets a metal's least area
proc arotile::place::least_pad {layer} {
    set area [arotile::rule [dict get {metal2 m2_area metal3 m3_area} $layer]]
    set step [expr {2 * [arotile::rule grid]}]
    set side [expr {int(ceil(sqrt($area)))}]
    return [expr {($side + $step - 1) / $step * $step}]
}

proc arotile::place::least_width {layer} {
    return [arotile::rule [dict get {metal1 m1_width metal2 m2_width metal3 m3_width metal4 m4_width} $layer]]
}

# A route is a list of points {x y} and layer names. It starts on layer;
# a layer name between two points changes to that layer through a via stack
# at the last point. -from and -to name an instance's pin {instance pin}
# that the first or the last point must lie on; where the pin is on another
# metal, a via stack joins them there. With -net, a pin whose net is known
# must be on that net.
proc arotile::place::route {layer width path args} {
    variable metals
    set ends [dict create -from {} -to {} -net {}]
    foreach {option value} $args {
        if {![dict exists $ends $option]} {
            refuse "route option '$option' is not -from, -to or -net"
        }
        dict set ends $option $value
    }
    metal_index $layer
    if {![string is integer -strict $width] || $width % (2 * [arotile::rule grid]) != 0} {
        refuse "route width '$width' is not a whole number of 10 nm steps"
    }
    if {$width < [least_width $layer]} {
        refuse "route width $width on $layer is under the least width [least_width $layer]"
    }

    # points, and the layer of the segment that leaves each one
    set points {}
    set layers {}
    set current $layer
    set last [expr {[llength $path] - 1}]
    foreach item $path position [arotile::matched::iota [llength $path]] {
        if {[llength $item] == 2} {
            foreach value $item {
                if {![string is integer -strict $value] || $value % [arotile::rule grid] != 0} {
                    refuse "route point '$item' is not on the 5 nm grid"
                }
            }
            lappend points $item
            lappend layers $current
        } elseif {[llength $item] == 1 && [llength $points] > 0 && $position < $last} {
            metal_index $item
            set current $item
            lset layers end $item
        } else {
            refuse "route item '$item' is neither a point x y nor a metal between two points"
        }
    }
    if {[llength $points] < 2} {
        refuse "a route needs two points or more, not [llength $points]"
    }

    # the last point is reached on the last segment's layer
    lset layers end [lindex $layers end-1]
    set count [llength $points]
    for {set index 0} {$index < $count - 1} {incr index} {
        lassign [lindex $points $index] xa ya
        lassign [lindex $points $index+1] xb yb
        if {$xa != $xb && $ya != $yb} {
            refuse "route segment $xa $ya to $xb $yb is neither horizontal nor vertical"
        }
    }

    # every end lands on its pin before anything is drawn
    set landings {}
    foreach option {-from -to} point [list [lindex $points 0] [lindex $points end]] \
            here [list [lindex $layers 0] [lindex $layers end]] {
        set end [dict get $ends $option]
        if {$end eq ""} {
            continue
        }
        if {[llength $end] != 2} {
            refuse "route $option '$end' is not an instance and a pin"
        }
        lassign [pin {*}$end] pin_layer x1 y1 x2 y2
        lassign $point x y
        if {$x < $x1 || $x > $x2 || $y < $y1 || $y > $y2} {
            refuse "route end $x $y on $here does not land on pin [join $end /], which spans $x1 $y1 $x2 $y2 on $pin_layer"
        }
        if {$pin_layer ni $metals} {
            refuse "route end on $here cannot reach pin [join $end /] on $pin_layer, because vias join metal 1 to metal 4 only"
        }
        set net [dict get $ends -net]
        set instance [placed [lindex $end 0]]
        if {$net ne "" && [dict exists $instance nets [lindex $end 1]]} {
            set other [dict get $instance nets [lindex $end 1]]
            if {$other ne $net} {
                refuse "route of net $net ends on pin [join $end /], which is on net $other"
            }
        }
        if {$pin_layer ne $here} {
            lappend landings $pin_layer $here $x $y
        }
    }

    set half [expr {$width / 2}]
    for {set index 0} {$index < $count - 1} {incr index} {
        lassign [lindex $points $index] xa ya
        lassign [lindex $points $index+1] xb yb
        set here [lindex $layers $index]
        if {$index > 0 && $here ne [lindex $layers $index-1]} {
            via [lindex $layers $index-1] $here $xa $ya $width
        }
        arotile::draw::rect $here [expr {min($xa, $xb) - $half}] [expr {min($ya, $yb) - $half}] \
            [expr {max($xa, $xb) + $half}] [expr {max($ya, $yb) + $half}]
    }
    foreach {from to x y} $landings {
        via $from $to $x $y
    }
}

# a port of the block: metal painted in the top cell and labelled there
proc arotile::place::port {name index layer x1 y1 x2 y2} {
    variable ports
    if {$layer ni {metal1 metal2 metal3 metal4 metal5}} {
        refuse "port $name is on $layer, but a port must be labelled on metal"
    }
    if {[dict exists $ports $name]} {
        refuse "port $name is labelled already"
    }
    dict for {other entry} $ports {
        if {[lindex $entry 0] == $index} {
            refuse "port $name takes index $index, which $other has"
        }
    }
    arotile::draw::rect $layer $x1 $y1 $x2 $y2
    arotile::draw::pin $name $layer $index $x1 $y1 $x2 $y2
    dict set ports $name [list $index $layer $x1 $y1 $x2 $y2]
}

# saves the block with its generator and parameters, as finish_cell does
# for a primitive, but writes no netlist: that comes from the schematic
proc arotile::place::finish {cell generator parameters} {
    variable ports
    variable instances
    set order {}
    dict for {name entry} $ports {
        lappend order [list [lindex $entry 0] $name]
    }
    set names {}
    foreach pair [lsort -integer -index 0 $order] {
        lappend names [lindex $pair 1]
    }

    property arotile_generator $generator
    property arotile_parameters $parameters
    set folder [file join $arotile::output mag]
    file mkdir $folder
    cellname filepath $cell $folder
    save

    set arotile::cells($cell) [dict create generator $generator ports $names lines {} \
        pins $arotile::draw::pins labels $arotile::draw::labels extent $arotile::draw::extent \
        body_port {} body_kind {} instances $instances]
    return $cell
}
