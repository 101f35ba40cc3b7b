set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
source [file join $root tests harness.tcl]
source [file join $root tests layout_cases.tcl]
start_output place

set nmos n5v_w1_l1_nf1
set pmos p5v_w1_l1_nf1
if {[catch {
    arotile::place::cell $nmos mos -type nfet_g5v0d10v5 -w 1 -l 1 -nf 1
    arotile::place::cell $pmos mos -type pfet_g5v0d10v5 -w 1 -l 1 -nf 1
} message]} {
    puts "FAIL draw the test cells: $message"
    puts "0 passed, 1 failed"
    exit 1
}

proc centre {name pin} {
    lassign [arotile::place::pin $name $pin] - x1 y1 x2 y2
    return [list [arotile::place::middle $x1 $x2] [arotile::place::middle $y1 $y2]]
}

# extracts a block and returns ext2spice's netlist of it
proc extracted {cell flat} {
    global output
    set folder [file join $output ext]
    file mkdir $folder
    load $cell -silent
    extract path $folder
    extract all
    ext2spice lvs
    ext2spice hierarchy [expr {$flat ? "off" : "on"}]
    ext2spice subcircuit top on
    ext2spice -p $folder -o [file join $folder $cell.spice]
    return [read_text [file join $folder $cell.spice]]
}

# nets of every instance line (hierarchical) or device line (flat) whose
# name matches, as a dict of name and the node list
proc lines_of {netlist pattern} {
    set found [dict create]
    foreach line [split $netlist \n] {
        if {[regexp "^($pattern) (.*)$" $line -> name rest]} {
            dict set found $name [lrange $rest 0 end-1]
        }
    }
    return $found
}

# cells that a block can be built from
harness::case "drawing a cell twice with the same options draws it once" {
    harness::equal $nmos [arotile::place::cell $nmos mos -type nfet_g5v0d10v5 -w 1.0 -l 1 -nf 1]
}
harness::case "refuses a cell drawn again with other options" {
    harness::refused "cell $nmos is already drawn by mos .* not by mos .*-w 2" {
        arotile::place::cell $nmos mos -type nfet_g5v0d10v5 -w 2 -l 1 -nf 1
    }
}
harness::case "refuses an unknown generator" {
    harness::refused {no generator named resistor} {arotile::place::cell t_res resistor -w 1}
}

# placement
arotile::place::begin t_refusals
harness::case "refuses an unknown cell" {
    harness::refused {no cell named 'no_such_cell' has been drawn} {arotile::place::instance xa no_such_cell 0 0}
}
harness::case "refuses an unknown orientation" {
    harness::refused {orientation '45' is not one of 0, 90, 180, 270, h, v, 90h, 90v} {
        arotile::place::instance xa $nmos 0 0 45
    }
}
harness::case "refuses a position off the grid" {
    harness::refused {position 1002 0 of xa is not on the 5 nm grid} {arotile::place::instance xa $nmos 1002 0}
}
harness::case "refuses an instance name used twice" {
    arotile::place::instance xa $nmos 0 0
    harness::refused {instance xa is placed already} {arotile::place::instance xa $nmos 5000 0}
}
harness::case "places by the extent's lower left corner" {
    arotile::place::instance xb $nmos 5000 0 90
    harness::equal {5000 0 7950 1560} [arotile::place::extent xb]
    select clear
    select cell xb
    harness::equal {1000 0 1590 312} [box values]
    select clear
}

# pins
harness::case "refuses a pin that the cell does not have" {
    harness::refused "cell $nmos of instance xa has no pin 'Q' \\(pins: D, G, S, B\\)" {arotile::place::pin xa Q}
}
harness::case "refuses a pin of an instance that is not placed" {
    harness::refused {no instance named 'xz' is placed} {arotile::place::pin xz D}
}
harness::case "finds a pin of an instance placed upright" {
    harness::equal {metal2 1290 1620 1550 2120} [arotile::place::pin xa D]
}
harness::case "finds a pin of an instance turned a quarter" {
    harness::equal {metal2 6620 10 7120 270} [arotile::place::pin xb D]
    harness::equal {metal1 7670 270 7900 1290} [arotile::place::pin xb G]
}

# routes
harness::case "refuses a route end off its pin" {
    lassign [centre xa D] x y
    set off [expr {$y + 1000}]
    harness::refused "route end $x $off on metal3 does not land on pin xa/D, which spans 1290 1620 1550 2120 on metal2" {
        arotile::place::route metal3 400 [list [list $x $off] [list $x 5000]] -from {xa D}
    }
}
harness::case "refuses a route end on a pin of another net" {
    arotile::place::nets xa {D Y G A}
    harness::refused {route of net A ends on pin xa/D, which is on net Y} {
        lassign [centre xa D] x y
        arotile::place::route metal3 400 [list [list $x $y] [list $x 5000]] -from {xa D} -net A
    }
}
harness::case "refuses a diagonal segment" {
    harness::refused {route segment 0 0 to 1000 1000 is neither horizontal nor vertical} {
        arotile::place::route metal1 300 {{0 0} {1000 1000}}
    }
}
harness::case "refuses a width under the layer's least, and an odd width" {
    harness::refused {route width 290 on metal3 is under the least width 300} {
        arotile::place::route metal3 290 {{0 0} {0 1000}}
    }
    harness::refused {route width '305' is not a whole number of 10 nm steps} {
        arotile::place::route metal3 305 {{0 0} {0 1000}}
    }
}
harness::case "refuses a route on a layer that is not metal 1 to 4" {
    harness::refused {layer 'li' is not one of metal1, metal2, metal3, metal4} {
        arotile::place::route li 300 {{0 0} {0 1000}}
    }
    harness::refused {layer 'metal5' is not one of} {
        arotile::place::route metal3 400 {{0 0} {0 1000} metal5 {1000 1000}}
    }
}
harness::case "refuses a layer change after the last point, and a single point" {
    harness::refused {route item 'metal2' is neither a point x y nor a metal between two points} {
        arotile::place::route metal3 400 {{0 0} {0 1000} metal2}
    }
    harness::refused {a route needs two points or more, not 1} {
        arotile::place::route metal3 400 {{0 0}}
    }
}
harness::case "refuses a garbled point and an unknown option" {
    harness::refused {route point '0 1e3' is not on the 5 nm grid} {
        arotile::place::route metal3 400 {{0 0} {0 1e3}}
    }
    harness::refused {route option '-layer' is not -from, -to or -net} {
        arotile::place::route metal3 400 {{0 0} {0 1000}} -layer metal2
    }
}

# ports
harness::case "refuses a port that is not on metal" {
    harness::refused {port IN is on li, but a port must be labelled on metal} {
        arotile::place::port IN 1 li 0 0 300 300
    }
}
harness::case "refuses a port named twice or an index taken twice" {
    arotile::place::port IN 1 metal1 {*}[lrange [arotile::place::pin xa G] 1 end]
    harness::refused {port IN is labelled already} {arotile::place::port IN 2 metal1 0 0 300 300}
    harness::refused {port OUT takes index 1, which IN has} {arotile::place::port OUT 1 metal2 0 0 300 300}
}

# a route on metal 4 that lands on a metal 2 pin leaves metal 3 only in
# the via stack
harness::case "a via stack through metal 3 meets the least metal 3 area" {
    harness::equal 490 [arotile::place::least_pad metal3]
    arotile::place::begin t_stack
    arotile::place::instance xs $nmos 0 0
    lassign [centre xs D] x y
    arotile::place::route metal4 400 [list [list $x $y] [list $x 5000]] -from {xs D}
    select top cell
    drc check
    drc catchup
    harness::equal {} [drc listall why]
}

# Every pin of an instance in each orientation gets a metal 3 pad over it
# and a port of its own. The extracted instance lines must name each pin's
# own port, which fails wherever a pin is placed wrong.
harness::case "pins of instances in all eight orientations extract on their own ports" {
    arotile::place::begin t_orient
    set index 0
    set x 0
    set names {}
    foreach orientation {0 90 180 270 h v 90h 90v} {
        set name x_$orientation
        lappend names $name
        arotile::place::instance $name $nmos $x 0 $orientation
        foreach pin {D G S} {
            set point [centre $name $pin]
            arotile::place::route metal3 400 [list $point $point] -from [list $name $pin]
            lassign $point px py
            arotile::place::port P_${name}_$pin [incr index] metal3 \
                [expr {$px - 200}] [expr {$py - 200}] [expr {$px + 200}] [expr {$py + 200}]
        }
        set x [expr {$x + 5000}]
    }
    arotile::place::finish t_orient test {}
    set found [lines_of [extracted t_orient 0] {X[a-z_0-9]+}]
    foreach name $names {
        harness::equal [list P_${name}_D P_${name}_G P_${name}_S] [lrange [dict get $found X$name] 0 2]
    }
}

# an inverter of two instances: gates and drains joined, bodies and
# sources on the rails, as Magic extracts it flat
harness::case "an inverter of two instances extracts with the intended connectivity" {
    arotile::place::begin t_inverter
    arotile::place::instance xn $nmos 0 0
    set top [lindex [arotile::place::extent xn] 3]
    arotile::place::instance xp $pmos -330 [expr {$top + 500}] v
    foreach {name pairs} {xn {D OUT G IN S VSS B VSS} xp {D OUT G IN S VDD B VDD}} {
        arotile::place::nets $name $pairs
    }
    lassign [centre xn G] gx gy
    arotile::place::route metal1 300 [list [list $gx $gy] [list $gx [lindex [centre xp G] 1]]] \
        -from {xn G} -to {xp G} -net IN
    lassign [centre xn D] dx dy
    arotile::place::route metal2 260 [list [list $dx $dy] [list $dx [lindex [centre xp D] 1]]] \
        -from {xn D} -to {xp D} -net OUT
    foreach {name rail} {xn VSS xp VDD} {
        lassign [centre $name S] sx sy
        arotile::place::route metal3 400 [list [list $sx $sy] [list $sx [lindex [centre $name B] 1]]] \
            -from [list $name S] -to [list $name B] -net $rail
    }
    arotile::place::port IN 1 metal1 {*}[lrange [arotile::place::pin xn G] 1 end]
    arotile::place::port OUT 2 metal2 {*}[lrange [arotile::place::pin xn D] 1 end]
    arotile::place::port VSS 3 metal1 {*}[lrange [arotile::place::pin xn B] 1 end]
    arotile::place::port VDD 4 metal1 {*}[lrange [arotile::place::pin xp B] 1 end]
    arotile::place::finish t_inverter test {}

    set netlist [extracted t_inverter 1]
    if {![regexp {\.subckt t_inverter IN OUT VSS VDD\n} $netlist]} {
        error "no subcircuit with the ports in order: $netlist"
    }
    set devices {}
    dict for {name nodes} [lines_of $netlist {X[0-9]+}] {
        lappend devices [lrange $nodes 0 3]
    }
    harness::equal {{OUT IN VDD VDD} {OUT IN VSS VSS}} [lsort $devices]
}

harness::case "the block records its generator and parameters, and writes no netlist" {
    set text [read_text [file join $output mag t_inverter.mag]]
    if {![string match "*string arotile_generator test\n*" $text]} {
        error "no generator property"
    }
    harness::equal {IN OUT VSS VDD} [dict get [arotile::cell_record t_inverter] ports]
    if {[file exists [file join $output spice t_inverter.spice]]} {
        error "a netlist was written for the block"
    }
}

# inner labels: a resistor's fold joints, placed upright and turned a
# quarter, and named again in the block's top cell by design::inner_labels
source [file join $root design common.tcl]
set resistor hres_w035_sq20_s3
arotile::place::cell $resistor hres -w 0.35 -squares 20 -segment 3
harness::case "an instance's inner labels move with it" {
    arotile::place::begin t_joints
    arotile::place::instance xr $resistor 0 0
    # the ring lies 0.77 um outside the segments; J1 ends the first segment
    # at its top, J2 the second at its bottom
    harness::equal {{J1 metal1 770 5105 1120 7265} {J2 metal1 1600 770 1950 2930}} [arotile::place::labels xr]
}
harness::case "an instance's inner labels turn with it" {
    arotile::place::instance xq $resistor 20000 0 90
    lassign [arotile::place::pin xq A] - a_x1 a_y1 a_x2 a_y2
    lassign [lindex [arotile::place::labels xq] 1] name layer x1 y1 x2 y2
    harness::equal J2 $name
    harness::equal [list [expr {$a_x2 - $a_x1}] [expr {$a_y2 - $a_y1}]] [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    harness::equal {0 830} [list [expr {abs($x1 - $a_x1)}] [expr {abs($y1 - $a_y1)}]]
}
harness::case "a cell without inner labels gives none" {
    arotile::place::instance xn $nmos 40000 0
    harness::equal {} [arotile::place::labels xn]
}
# Signoff extracts a flattened copy that keeps the top cell's labels only,
# and so does this case.
harness::case "the block names each joint as the flattened schematic does" {
    design::inner_labels xr
    design::inner_labels xq
    arotile::place::port A 1 metal1 {*}[lrange [arotile::place::pin xr A] 1 end]
    arotile::place::finish t_joints test {}
    load t_joints -silent
    flatten -nolabels -dotoplabels t_joints_flat
    set netlist [extracted t_joints_flat 1]
    set nodes {}
    dict for {name line} [lines_of $netlist {X[0-9]+}] {
        if {[string match "*res_high_po*" [lindex $line end]]} {
            lappend nodes {*}[lrange $line 0 1]
        }
    }
    foreach joint {xr_J1 xr_J2 xq_J1 xq_J2} {
        harness::equal 2 [llength [lsearch -all -exact $nodes $joint]]
    }
}

exit [harness::finish]
