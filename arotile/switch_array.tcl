# Wide switch as columns of fingers. Each column is drawn like arotile::mos,
# with a tap strip of the body between neighbouring columns and a closed
# ring of the body around them all. Drains join on the metal 2 bus across
# the middle of the fingers, sources and gates on metal 2 bars under and
# over the columns.

proc arotile::switch_array_spec {} {
    return [list \
        -type     choice  nfet_g5v0d10v5 {nfet_g5v0d10v5 pfet_g5v0d10v5 nfet_03v3_nvt} \
        -w        length  5              {} \
        -l        length  0.5            {} \
        -nf       integer 8              [list 1 $arotile::rules::fingers_max] \
        -columns  integer 2              [list 1 $arotile::rules::columns_max] \
        -isolated boolean 0              {}]
}

# source bar height; wider than a single device's bus, because the whole
# array's current runs along it
proc arotile::switch_bus {} {
    return 1000
}

proc arotile::switch_array_check {cell arguments} {
    set generator arotile::switch_array
    arotile::check_cell_name $generator $cell
    set options [arotile::parse_options $generator [arotile::switch_array_spec] $arguments]
    set type [dict get $options -type]
    arotile::check_device_size $generator $type [dict get $options -w] [dict get $options -l]
    arotile::check_isolated $generator $type [dict get $options -isolated]

    set width [arotile::nm [dict get $options -w]]
    set fingers [dict get $options -nf]
    set line [expr {$width * $fingers}]
    set allowed [arotile::device $type wline]
    if {$line > $allowed} {
        arotile::refuse $generator "-w [dict get $options -w] -nf $fingers puts [arotile::size $line] um on one column's netlist line (allowed at most [arotile::size $allowed] um for $type, wider lines have no model)"
    }

    set distance [arotile::mos_tap_distance $width [arotile::nm [dict get $options -l]] \
                      $fingers 1 [arotile::switch_bus]]
    arotile::check_tap_distance $generator "-w [dict get $options -w] -nf $fingers" $distance "body taps"
    return $options
}

proc arotile::switch_array {cell args} {
    set options [arotile::switch_array_check $cell $args]
    set type [dict get $options -type]
    set width [arotile::nm [dict get $options -w]]
    set length [arotile::nm [dict get $options -l]]
    set fingers [dict get $options -nf]
    set columns [dict get $options -columns]
    set isolated [dict get $options -isolated]
    set kind [dict get $arotile::mos_kinds::layers $type]
    set tap [dict get $kind tap]
    set bus [arotile::switch_bus]
    set frame [arotile::mos_frame $width $length $fingers $bus]
    set span [dict get $frame span]
    set clearance [dict get $frame clearance]
    set strip [arotile::ring_width]
    set pitch [expr {$span + 2 * $clearance + $strip}]
    lassign [dict get $frame ring] ring_x1 ring_y1 ring_x2 ring_y2
    set ring_x2 [expr {($columns - 1) * $pitch + $ring_x2}]

    arotile::begin_cell $cell

    # columns
    set devices {}
    for {set column 0} {$column < $columns} {incr column} {
        arotile::draw::set_origin [expr {$column * $pitch}] 0
        set device [arotile::mos_device_draw $kind $width $length $fingers $bus]
        lassign [dict get $device gate_m1] gx1 gy1 gx2 gy2
        lassign [dict get $device gate_bar] bx1 by1 bx2 by2
        set gate [list $gx1 $by1 $gx2 $by2]
        arotile::draw::rect metal1 {*}$gate
        arotile::switch_via [dict get $device source_bus]
        arotile::switch_via $gate
        foreach name {source_bus drain_bus} {
            dict set device $name [arotile::draw::placed [dict get $device $name]]
        }
        dict set device gate [arotile::draw::placed $gate]
        lappend devices $device
    }
    arotile::draw::set_origin 0 0

    # joining bars on metal 2
    set bars {}
    foreach name {drain_bus gate source_bus} {
        lassign [dict get [lindex $devices 0] $name] x1 y1
        lassign [dict get [lindex $devices end] $name] - - x2 y2
        dict set bars $name [list $x1 $y1 $x2 $y2]
        arotile::draw::rect metal2 $x1 $y1 $x2 $y2
    }

    # body strips between columns and the ring around them; the strips'
    # contacts stop short of the ring's rows by more than the mcon spacing
    set along [expr {[arotile::rule mcon_space] + 10}]
    set across [arotile::rule diff_licon_end]
    for {set column 1} {$column < $columns} {incr column} {
        set x2 [expr {$column * $pitch - $clearance}]
        set x1 [expr {$x2 - $strip}]
        foreach layer [list $tap li metal1] {
            arotile::draw::rect $layer $x1 $ring_y1 $x2 $ring_y2
        }
        foreach layer [list [arotile::contact_of $tap] mcon] {
            arotile::draw::rect $layer [expr {$x1 + $across}] [expr {$ring_y1 + $along}] \
                [expr {$x2 - $across}] [expr {$ring_y2 - $along}]
        }
    }
    set ring [arotile::ring_draw $tap $ring_x1 $ring_y1 $ring_x2 $ring_y2]
    set well_box [arotile::ring_outer $ring]

    arotile::draw::pin D metal2 1 {*}[dict get $bars drain_bus]
    arotile::draw::pin G metal2 2 {*}[dict get $bars gate]
    arotile::draw::pin S metal2 3 {*}[dict get $bars source_bus]
    arotile::draw::pin B metal1 4 {*}[arotile::ring_label_box $ring]
    set ports {D G S B}
    if {[dict get $kind well] eq "n"} {
        set nwell [arotile::nwell_around $well_box]
        set outer [arotile::ring_draw mvpsd {*}[arotile::grown $nwell [arotile::ptap_gap]]]
        arotile::draw::pin GR metal1 5 {*}[arotile::ring_label_box $outer]
        lappend ports GR
    } elseif {$isolated} {
        set isolation [arotile::isolation_draw $well_box]
        arotile::draw::pin NW metal1 5 {*}[dict get $isolation nw]
        arotile::draw::pin GR metal1 6 {*}[dict get $isolation gr]
        lappend ports NW GR
    }

    # One line per column, each as one device of the column's whole width
    # with nf left at 1. A line with nf > 1 is binned by its whole width but
    # evaluated at one finger's width, which has no valid model for some
    # sizes. Narrow-width effects of thin fingers show only after extraction.
    set lines {}
    for {set column 1} {$column <= $columns} {incr column} {
        lappend lines [format "XC%d D G S B sky130_fd_pr__%s w=%s l=%s" \
            $column $type [arotile::size [expr {$width * $fingers}]] [arotile::size $length]]
    }
    arotile::finish_cell $cell arotile::switch_array $options $ports $lines B [dict get $kind well]
    return $cell
}

# via 1 over a metal 1 box, with the metal 1 and 2 end enclosure all round
proc arotile::switch_via {box} {
    set inset [expr {[arotile::rule m2_via_end] - [arotile::rule m2_via]}]
    lassign $box x1 y1 x2 y2
    arotile::draw::rect via1 [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
        [expr {$x2 - $inset}] [expr {$y2 - $inset}]
}
