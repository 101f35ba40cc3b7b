set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
source [file join $root tests harness.tcl]
source [file join $root tests layout_cases.tcl]
start_output matched

proc ports {cell} {
    global output
    set text [read_text [file join $output spice $cell.spice]]
    set netlist [lindex [regexp -inline "\\.subckt $cell (\[A-Z \]+)\n" $text] 1]
    set layout {}
    foreach {all name} [regexp -all -inline {rlabel metal\d [-\d ]+ ([A-Z]+)\nport} [read_text [file join $output mag $cell.mag]]] {
        lappend layout $name
    }
    return [list $netlist $layout]
}

# gate rectangles of one layer in the saved layout
proc gates {cell layer} {
    global output
    set text [read_text [file join $output mag $cell.mag]]
    return [regexp -all {rect [-\d ]+\n} [lindex [regexp -inline "<< $layer >>\n((rect \[-\\d \]+\n)+)" $text] 1]]
}

# mean unit position of each net in a plan's rows, as x y in nm
proc centroids {plan} {
    set sums {}
    foreach row [dict get $plan rows] {
        foreach strip [dict get $row strips] {
            set net [lindex [dict get $strip gates] 0]
            if {$net in {tie_left tie_right}} {
                continue
            }
            dict lappend sums $net [list [expr {[dict get $strip x] + [dict get $strip span] / 2.0}] [dict get $row origin]]
        }
    }
    set result {}
    dict for {net points} $sums {
        set x 0.0
        set y 0.0
        foreach point $points {
            set x [expr {$x + [lindex $point 0]}]
            set y [expr {$y + [lindex $point 1]}]
        }
        dict set result $net [list [expr {$x / [llength $points]}] [expr {$y / [llength $points]}]]
    }
    return $result
}

# mirror ratio
foreach ratio {0:4 3:0 -1:4 3:-4 17:1 1:17 3 3:4:5 a:b {} {3 4} 3.5:4} {
    harness::case "mirror refuses -ratio '$ratio'" {
        refused t_ratio {-ratio .*(1 to 16|such as 3:4)} {arotile::mirror t_ratio -ratio $ratio}
    }
}
foreach ratio {1:16 16:1 3:4 1:8} {
    harness::case "mirror accepts -ratio $ratio" {
        arotile::mirror_check t_ratio [list -ratio $ratio -w 0.42]
    }
}

# mirror fingers
harness::case "mirror refuses an odd -nf" {
    refused t_nf {-nf 3 is odd} {arotile::mirror t_nf -nf 3}
}
harness::case "mirror refuses -nf 0" {
    refused t_nf {-nf 0 is out of range} {arotile::mirror t_nf -nf 0}
}
harness::case "mirror refuses 404 fingers and accepts 400" {
    refused t_nf {makes 404 fingers \(allowed at most 400\)} {arotile::mirror t_nf -w 0.42 -l 0.5 -nf 202}
    arotile::mirror_check t_nf {-w 0.42 -l 0.5 -nf 200}
}
harness::case "mirror refuses a fractional -nf" {
    refused t_nf {is not a decimal integer} {arotile::mirror t_nf -nf 2.0}
}

# mirror placement
foreach ratio {3:5 1:1 1:15} {
    harness::case "mirror refuses a centroid of two odd counts $ratio" {
        refused t_cc {needs at most one odd unit count} {arotile::mirror t_cc -ratio $ratio -placement centroid}
    }
}
harness::case "mirror refuses an unknown -placement" {
    refused t_cc {is not one of interdigitated, centroid} {arotile::mirror t_cc -placement spiral}
}
harness::case "every centroid order is a palindrome with the right counts" {
    for {set reference 1} {$reference <= 16} {incr reference} {
        for {set copies 1} {$copies <= 16} {incr copies} {
            if {$reference % 2 && $copies % 2} {
                continue
            }
            set order [arotile::mirror_order $reference $copies centroid]
            if {$order ne [lreverse $order]} {
                error "$reference:$copies gives $order"
            }
            harness::equal [list $reference $copies] [list [llength [lsearch -all $order IN]] [llength [lsearch -all $order OUT]]]
        }
    }
}
harness::case "interdigitated orders hold the right counts either way round" {
    foreach {reference copies} {3 4 4 3 1 16 16 1 5 7} {
        set order [arotile::mirror_order $reference $copies interdigitated]
        harness::equal [list $reference $copies] [list [llength [lsearch -all $order IN]] [llength [lsearch -all $order OUT]]]
    }
}
harness::case "3:4 orders interleave the branches" {
    harness::equal {OUT IN OUT IN OUT IN OUT} [arotile::mirror_order 3 4 centroid]
    harness::equal {OUT OUT OUT OUT IN OUT OUT OUT OUT} [arotile::mirror_order 1 8 centroid]
    harness::equal {OUT IN IN OUT} [arotile::mirror_order 2 2 centroid]
    harness::equal {OUT IN OUT IN} [arotile::mirror_order 2 2 interdigitated]
}

# mirror sizes and latch-up distance
harness::case "mirror refuses -w just under 0.42 and just over 100" {
    refused t_w {-w 0.415 is out of range} {arotile::mirror t_w -w 0.415}
    refused t_w {-w 100.005 is out of range} {arotile::mirror t_w -w 100.005 -guard 1}
}
harness::case "mirror refuses -l just outside its type's range" {
    refused t_l {-l 0.495 is out of range} {arotile::mirror t_l -l 0.495}
    refused t_l {-l 20.005 is out of range} {arotile::mirror t_l -l 20.005}
    refused t_l {-l 0.91 is out of range for nfet_03v3_nvt} {arotile::mirror t_l -type nfet_03v3_nvt -l 0.91}
}
harness::case "mirror tap row refuses diffusion just past 14.5 um" {
    refused t_tap {puts diffusion 14.505 um from the tap row} {arotile::mirror t_tap -w 12.485 -l 0.5 -ratio 1:16}
    arotile::mirror_check t_tap {-w 12.48 -l 0.5 -ratio 1:16}
}
harness::case "mirror ring refuses diffusion of a long row just past 14.5 um" {
    refused t_tap {from the guard ring} {arotile::mirror t_tap -w 25.265 -l 0.5 -ratio 1:16 -guard 1}
    arotile::mirror_check t_tap {-w 25.26 -l 0.5 -ratio 1:16 -guard 1}
}
harness::case "native mirror refuses a branch line just over 100 um" {
    refused t_line {puts 100.04 um on one branch's netlist line} {arotile::mirror t_line -type nfet_03v3_nvt -w 12.505 -l 0.5 -ratio 1:4 -guard 1}
    arotile::mirror_check t_line {-type nfet_03v3_nvt -w 12.5 -l 0.5 -ratio 1:4 -guard 1}
}
harness::case "mirror refuses a branch line just over 1000 um" {
    refused t_line {puts 1000.4 um on one branch's netlist line} {arotile::mirror t_line -w 25.01 -l 0.5 -nf 20 -ratio 1:2 -guard 1}
    arotile::mirror_check t_line {-w 25 -l 0.5 -nf 20 -ratio 1:2 -guard 1}
}

# the farthest diffusion decides, whichever comes first, and the nearer
# side of the ring measures it
foreach order {{near far} {far near}} {
    harness::case "tap distance takes the farther of two strips, $order" {
        set boxes [dict create near {0 0 1000 1000} far {0 0 1000 9000}]
        set plan [dict create guard 1 ring {-20000 -5000 21000 14000} \
            diffusion [lmap name $order {dict get $boxes $name}]]
        harness::equal 9500 [arotile::matched::tap_distance $plan]
        dict set plan guard 0
        dict set plan tap {-5000 -2290 6000 -2000}
        harness::equal 11000 [arotile::matched::tap_distance $plan]
    }
}

# mirror garbled input
foreach {option value} {-w abc -w {} -l 1e -nf two -guard 2 -type nfet_01v8} {
    harness::case "mirror refuses $option '$value'" {
        refused t_bad "$option" {arotile::mirror t_bad $option $value}
    }
}
harness::case "mirror refuses an option with no value, an unknown option and a stray word" {
    refused t_bad {has no value} {arotile::mirror t_bad -ratio}
    refused t_bad {unknown option -units} {arotile::mirror t_bad -units 3}
    refused t_bad {expected an option} {arotile::mirror t_bad 3:4}
}
harness::case "mirror refuses a bad cell name" {
    refused 1mirror {is not a letter} {arotile::mirror 1mirror}
}

# what a mirror holds
harness::case "3:4 mirror netlists one line per branch" {
    arotile::mirror t_mirror -w 3 -l 3 -nf 2 -ratio 3:4 -placement centroid
    harness::equal [list \
        {XIN IN IN S B sky130_fd_pr__nfet_g5v0d10v5 w=18 l=3} \
        {XOUT OUT IN S B sky130_fd_pr__nfet_g5v0d10v5 w=24 l=3}] [device_lines t_mirror]
}
harness::case "mirror ports are IN OUT S B in netlist and layout" {
    harness::equal [list {IN OUT S B} {IN OUT S B}] [ports t_mirror]
}
harness::case "mirror has a dummy finger at each end" {
    harness::equal 16 [gates t_mirror mvnmos]
}
harness::case "mirror records its generator and parameters" {
    set text [read_text [file join $output mag t_mirror.mag]]
    if {![string match "*string arotile_parameters -type nfet_g5v0d10v5 -w 3 -l 3 -nf 2 -ratio 3:4 -placement centroid -guard 0\n*" $text]} {
        error "no parameter property"
    }
}
harness::case "PMOS mirror in a ring sits in an n-well" {
    arotile::mirror t_pmirror -type pfet_g5v0d10v5 -w 2 -ratio 1:8 -placement centroid -guard 1
    set text [read_text [file join $output mag t_pmirror.mag]]
    foreach layer {nwell mvpmos mvnsubdiff} {
        if {![string match "*<< $layer >>*" $text]} {
            error "no $layer"
        }
    }
    harness::equal 20 [gates t_pmirror mvpmos]
}
# poly contacts of the saved layout, grouped by row: the gaps between
# neighbours and the widths of the two at the row's ends, in nm
proc contact_rows {cell} {
    global output
    set text [read_text [file join $output mag $cell.mag]]
    set block [lindex [regexp -inline {<< polycont >>\n((rect [-\d ]+\n)+)} $text] 1]
    if {$block eq ""} {
        error "$cell has no poly contact"
    }
    set rows {}
    foreach {- x1 y1 x2 y2} [regexp -all -inline {rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $block] {
        dict lappend rows $y1 [list [expr {5 * $x1}] [expr {5 * $x2}]]
    }
    set result {}
    dict for {y boxes} $rows {
        set boxes [lsort -integer -index 0 $boxes]
        set gaps {}
        foreach left [lrange $boxes 0 end-1] right [lrange $boxes 1 end] {
            lappend gaps [expr {[lindex $right 0] - [lindex $left 1]}]
        }
        set ends [list [expr {[lindex $boxes 0 1] - [lindex $boxes 0 0]}] \
                       [expr {[lindex $boxes end 1] - [lindex $boxes end 0]}]]
        lappend result [dict create gaps $gaps ends $ends]
    }
    return $result
}

# Magic grows the nitride cut 0.1 um around each cut, and a cut may sit at
# the edge of its contact, so 0.47 um between contacts keeps npc.2
foreach {type l nf ratio placement} {
    nfet_g5v0d10v5 0.77  100 1:1 interdigitated
    nfet_g5v0d10v5 0.75  12  1:1 interdigitated
    nfet_g5v0d10v5 0.705 28  3:4 centroid
    pfet_g5v0d10v5 0.685 16  4:3 interdigitated
    nfet_03v3_nvt  0.655 100 1:1 interdigitated
    nfet_g5v0d10v5 0.5   2   1:1 interdigitated
    pfet_g5v0d10v5 20    2   3:4 centroid
} {
    harness::case "mirror dummies at -l $l with [expr {$nf * [::tcl::mathop::+ {*}[split $ratio :]]}] fingers have one cut 0.47 um clear" {
        arotile::mirror t_npc -type $type -w 0.42 -l $l -nf $nf -ratio $ratio -placement $placement
        foreach row [contact_rows t_npc] {
            harness::equal {170 170} [dict get $row ends]
            harness::equal 2 [llength [dict get $row gaps]]
            foreach gap [dict get $row gaps] {
                if {$gap < 470} {
                    error "poly contacts $gap nm apart"
                }
            }
        }
    }
}
foreach pattern {abba quad} {
    harness::case "$pattern pair at -l 0.655 keeps its poly contacts 0.47 um apart" {
        arotile::cc_pair t_npc -w 0.42 -l 0.655 -nf 26 -pattern $pattern
        foreach row [contact_rows t_npc] {
            harness::equal {170 170} [dict get $row ends]
            foreach gap [dict get $row gaps] {
                if {$gap < 470} {
                    error "poly contacts $gap nm apart"
                }
            }
        }
    }
}

harness::case "centroid mirror has both branches' centres at the row's middle" {
    set plan [arotile::mirror_plan [arotile::mirror_check t_plan {-w 3 -l 3 -ratio 3:4 -placement centroid}]]
    set strip [lindex [dict get [lindex [dict get $plan rows] 0] strips] 0]
    set pitch [expr {3000 + [arotile::matched::column_width]}]
    set sums {IN 0 OUT 0}
    set counts {IN 0 OUT 0}
    foreach net [dict get $strip columns] index [arotile::matched::iota [llength [dict get $strip columns]]] {
        if {$net in {IN OUT}} {
            dict incr sums $net $index
            dict incr counts $net
        }
    }
    harness::equal [expr {[dict get $sums IN] * 1.0 / [dict get $counts IN]}] \
        [expr {[dict get $sums OUT] * 1.0 / [dict get $counts OUT]}]
}

# pair ranges
harness::case "pair refuses -nf 0 and 101, accepts 1 and 100" {
    refused t_pair {-nf 0 is out of range \(allowed 1 to 100\)} {arotile::cc_pair t_pair -nf 0}
    refused t_pair {-nf 101 is out of range} {arotile::cc_pair t_pair -nf 101}
    arotile::cc_pair_check t_pair {-w 0.42 -l 0.5 -nf 1}
    arotile::cc_pair_check t_pair {-w 0.42 -l 0.5 -nf 100}
}
harness::case "pair refuses an unknown -pattern" {
    refused t_pair {is not one of abba, quad} {arotile::cc_pair t_pair -pattern abab}
}
harness::case "pair refuses a device line just over 1000 um" {
    refused t_pair {puts 1001 um on one device's netlist line} {arotile::cc_pair t_pair -w 5.005 -l 0.5 -nf 100}
    arotile::cc_pair_check t_pair {-w 5 -l 0.5 -nf 100}
}
harness::case "native pair refuses a device line just over 100 um" {
    refused t_pair {puts 100.1 um on one device's netlist line} {arotile::cc_pair t_pair -type nfet_03v3_nvt -w 10.01 -l 0.5 -nf 5 -pattern quad}
    arotile::cc_pair_check t_pair {-type nfet_03v3_nvt -w 10 -l 0.5 -nf 5 -pattern quad}
}
harness::case "pair refuses diffusion just past 14.5 um from its ring, in either pattern" {
    refused t_pair {-pattern abba puts diffusion 14.50\d um from the guard ring} {arotile::cc_pair t_pair -w 23.645 -l 0.5 -nf 20}
    arotile::cc_pair_check t_pair {-w 23.64 -l 0.5 -nf 20}
    refused t_pair {-pattern quad puts diffusion 14.50\d um from the guard ring} {arotile::cc_pair t_pair -w 11.305 -l 0.5 -nf 20 -pattern quad}
    arotile::cc_pair_check t_pair {-w 11.3 -l 0.5 -nf 20 -pattern quad}
}
harness::case "pair refuses -w and -l just outside the device range" {
    refused t_pair {-w 0.415 is out of range} {arotile::cc_pair t_pair -w 0.415}
    refused t_pair {-l 0.495 is out of range} {arotile::cc_pair t_pair -l 0.495}
    refused t_pair {-l 0.91 is out of range for nfet_03v3_nvt} {arotile::cc_pair t_pair -type nfet_03v3_nvt -l 0.91}
}
foreach {option value} {-w 1..2 -nf {} -type pfet_01v8 -guard 1} {
    harness::case "pair refuses $option '$value'" {
        refused t_bad "$option" {arotile::cc_pair t_bad $option $value}
    }
}
harness::case "pair refuses an option given twice" {
    refused t_bad {given twice} {arotile::cc_pair t_bad -nf 2 -nf 4}
}

# what a pair holds
foreach {pattern rows dummies} {abba 1 2 quad 2 4} {
    harness::case "$pattern pair has two device lines, its ports and $dummies dummies" {
        arotile::cc_pair t_$pattern -w 8 -l 2 -nf 2 -pattern $pattern
        harness::equal [list \
            {XA DA GA SA B sky130_fd_pr__nfet_g5v0d10v5 w=32 l=2} \
            {XB DB GB SB B sky130_fd_pr__nfet_g5v0d10v5 w=32 l=2}] [device_lines t_$pattern]
        harness::equal [list {DA GA SA DB GB SB B} {DA GA SA DB GB SB B}] [ports t_$pattern]
        harness::equal [expr {8 + $dummies}] [gates t_$pattern mvnmos]
    }
    harness::case "$pattern pair has A and B centred on one point" {
        set centres [centroids [arotile::cc_pair_plan [arotile::cc_pair_check t_plan [list -w 8 -l 2 -pattern $pattern]]]]
        harness::equal [dict get $centres GA] [dict get $centres GB]
        harness::equal $rows [llength [dict get [arotile::cc_pair_plan [arotile::cc_pair_check t_plan [list -pattern $pattern]]] rows]]
    }
}
harness::case "PMOS pair sits in an n-well inside an n+ ring" {
    arotile::cc_pair t_ppair -type pfet_g5v0d10v5 -w 2 -l 1 -nf 1
    set text [read_text [file join $output mag t_ppair.mag]]
    foreach layer {nwell mvpmos mvnsubdiff} {
        if {![string match "*<< $layer >>*" $text]} {
            error "no $layer"
        }
    }
}

exit [harness::finish]
