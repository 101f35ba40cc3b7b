# Multi-finger thick-oxide transistor. Fingers run vertically over one
# diffusion strip, sources at the even contact columns, drains at the odd ones.
# Source straps drop to a metal 1 bus below the diffusion, drains rise by via 1
# to a metal 2 bus across the fingers, and the gates join in a poly bar above
# with a metal 1 strap. The body is a tap row under the source bus, or a
# closed guard ring with -guard 1.

namespace eval arotile::mos_kinds {
    variable layers {
        nfet_g5v0d10v5 {gate mvnfet diff mvndiff diffc mvndc tap mvpsd well p}
        pfet_g5v0d10v5 {gate mvpfet diff mvpdiff diffc mvpdc tap mvnsd well n}
        nfet_03v3_nvt  {gate nnfet  diff mvndiff diffc mvndc tap mvpsd well p}
    }
}

proc arotile::mos_spec {} {
    return [list \
        -type  choice  nfet_g5v0d10v5 {nfet_g5v0d10v5 pfet_g5v0d10v5 nfet_03v3_nvt} \
        -w     length  1              {} \
        -l     length  0.5            {} \
        -nf    integer 1              [list 1 $arotile::rules::fingers_max] \
        -guard boolean 0              {} \
        -isolated boolean 0           {}]
}

# positions that the drawing and the checks share, in nm; the diffusion
# spans x from 0 to span and y from 0 to the finger width
proc arotile::mos_frame {width length fingers {bus 500}} {
    set contact [arotile::rule licon]
    set column [expr {2 * [arotile::rule licon_gate] + $contact}]
    set span [expr {$fingers * $length + ($fingers + 1) * $column}]
    set bar_bottom [expr {$width + 250}]
    set bar_top [expr {$bar_bottom + $contact + 2 * [arotile::rule poly_licon_end]}]
    set bus_top -280
    set bus_bottom [expr {$bus_top - $bus}]
    set tap_top [expr {$bus_bottom - 300}]
    set clearance 400
    return [dict create column $column pitch [expr {$length + $column}] span $span clearance $clearance \
        bar_bottom $bar_bottom bar_top $bar_top bus_top $bus_top bus_bottom $bus_bottom \
        tap_top $tap_top tap_bottom [expr {$tap_top - [arotile::ring_width]}] \
        ring [list [expr {-$clearance}] [expr {$bus_bottom - $clearance}] \
                   [expr {$span + $clearance}] [expr {$bar_top + $clearance}]]]
}

# farthest distance from any point of the diffusion to the body tap
proc arotile::mos_tap_distance {width length fingers guard {bus 500}} {
    set frame [arotile::mos_frame $width $length $fingers $bus]
    if {!$guard} {
        return [expr {$width - [dict get $frame tap_top]}]
    }
    lassign [dict get $frame ring] x1 y1 x2 y2
    set x [expr {min(max(($x1 + $x2) / 2, 0), [dict get $frame span])}]
    set y [expr {min(max(($y1 + $y2) / 2, 0), $width)}]
    return [expr {min($x - $x1, $x2 - $x, $y - $y1, $y2 - $y)}]
}

proc arotile::check_device_size {generator type width length} {
    set lmin [arotile::size [arotile::device $type lmin]]
    set lmax [arotile::size [arotile::device $type lmax]]
    if {$length < $lmin || $length > $lmax} {
        arotile::refuse $generator "-l $length is out of range for $type (allowed $lmin to $lmax um)"
    }
    set wmin [arotile::size [arotile::device $type wmin]]
    set wmax [arotile::size [expr {min([arotile::device $type wline], $arotile::rules::finger_wmax)}]]
    if {$width < $wmin || $width > $wmax} {
        arotile::refuse $generator "-w $width is out of range for $type (allowed $wmin to $wmax um)"
    }
}

proc arotile::check_isolated {generator type isolated} {
    if {$isolated && [dict get $arotile::mos_kinds::layers $type well] ne "p"} {
        arotile::refuse $generator "-isolated 1 is for NMOS types only, not $type"
    }
}

# checks every parameter and returns the options; draws nothing
proc arotile::mos_check {cell arguments} {
    set generator arotile::mos
    arotile::check_cell_name $generator $cell
    set options [arotile::parse_options $generator [arotile::mos_spec] $arguments]
    set type [dict get $options -type]

    set width [dict get $options -w]
    set length [dict get $options -l]
    arotile::check_device_size $generator $type $width $length

    set guard [dict get $options -guard]
    arotile::check_isolated $generator $type [dict get $options -isolated]
    if {[dict get $options -isolated] && !$guard} {
        arotile::refuse $generator "-isolated 1 needs -guard 1, because the isolated p-well is tied by its own tap ring"
    }
    set distance [arotile::mos_tap_distance [arotile::nm $width] [arotile::nm $length] \
                      [dict get $options -nf] $guard]
    arotile::check_tap_distance $generator "-w $width -nf [dict get $options -nf] -guard $guard" \
        $distance [expr {$guard ? "guard ring" : "tap row"}]
    return $options
}

proc arotile::check_tap_distance {generator given distance body} {
    set allowed [arotile::rule tap_distance]
    if {$distance > $allowed} {
        arotile::refuse $generator "$given puts diffusion [arotile::size $distance] um from the $body (allowed at most [arotile::size $allowed] um)"
    }
}

proc arotile::mos {cell args} {
    set options [arotile::mos_check $cell $args]
    set type [dict get $options -type]
    set width [arotile::nm [dict get $options -w]]
    set length [arotile::nm [dict get $options -l]]
    set fingers [dict get $options -nf]
    set kind [dict get $arotile::mos_kinds::layers $type]

    set isolated [dict get $options -isolated]
    arotile::begin_cell $cell
    arotile::mos_draw $kind $width $length $fingers [dict get $options -guard] $isolated

    # One line per finger: ngspice picks the model bin by a line's whole
    # width but evaluates the model at the width of one finger, and the two
    # disagree when nf > 1 (a 4 um pfet_g5v0d10v5 line with nf=2 at L = 0.5 um
    # stops on a negative Pclm).
    set lines {}
    for {set finger 1} {$finger <= $fingers} {incr finger} {
        lappend lines [format "XM%d D G S B sky130_fd_pr__%s w=%s l=%s" \
            $finger $type [arotile::size $width] [arotile::size $length]]
    }
    set ports [expr {$isolated ? {D G S B NW GR} : {D G S B}}]
    arotile::finish_cell $cell arotile::mos $options $ports $lines B [dict get $kind well]
    return $cell
}

proc arotile::mos_draw {kind width length fingers guard isolated} {
    set frame [arotile::mos_frame $width $length $fingers]
    set device [arotile::mos_device_draw $kind $width $length $fingers]

    # body
    set tap [dict get $kind tap]
    if {$guard} {
        set ring [arotile::ring_draw $tap {*}[dict get $frame ring]]
        set body [arotile::ring_label_box $ring]
        set well_box [arotile::ring_outer $ring]
    } else {
        set body [arotile::tap_row_draw $tap 0 [dict get $frame tap_bottom] \
                      [dict get $frame span] [dict get $frame tap_top]]
        set well_box [list 0 [dict get $frame tap_bottom] [dict get $frame span] $width]
    }
    if {[dict get $kind well] eq "n"} {
        arotile::nwell_around $well_box
    }

    arotile::draw::pin D metal2 1 {*}[dict get $device drain_bus]
    arotile::draw::pin G metal1 2 {*}[dict get $device gate_m1]
    arotile::draw::pin S metal1 3 {*}[dict get $device source_bus]
    arotile::draw::pin B metal1 4 {*}$body
    if {$isolated} {
        set isolation [arotile::isolation_draw $well_box]
        arotile::draw::pin NW metal1 5 {*}[dict get $isolation nw]
        arotile::draw::pin GR metal1 6 {*}[dict get $isolation gr]
    }
}

proc arotile::nwell_around {box} {
    set well [arotile::grown $box [arotile::rule nwell_mv_pdiff]]
    arotile::draw::rect nwell {*}$well
    return $well
}

# diffusion, gates and straps without the body; returns the metal boxes
proc arotile::mos_device_draw {kind width length fingers {bus 500}} {
    set frame [arotile::mos_frame $width $length $fingers $bus]
    dict with frame {}
    set contact [arotile::rule licon]
    set gate_space [arotile::rule licon_gate]
    set end [arotile::rule diff_licon_end]
    set li_end [arotile::rule li_licon_end]
    set m1_end [arotile::rule m1_mcon_end]
    set strap [expr {[arotile::rule via] + 2 * [arotile::rule m1_via]}]
    set strap_inset [expr {($column - $strap) / 2}]

    # diffusion and gates
    arotile::draw::rect [dict get $kind diff] 0 0 $span $width
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set x1 [expr {$column + $finger * $pitch}]
        set x2 [expr {$x1 + $length}]
        arotile::draw::rect poly $x1 [expr {-[arotile::rule poly_endcap]}] $x2 $bar_top
        arotile::draw::rect [dict get $kind gate] $x1 0 $x2 $width
    }

    # gate bar with its contact row and metal 1 strap
    set first $column
    set last [expr {$column + ($fingers - 1) * $pitch + $length}]
    arotile::draw::rect poly $first $bar_bottom $last $bar_top
    set pc_x1 [expr {$first + [arotile::rule poly_licon]}]
    set pc_x2 [expr {$last - [arotile::rule poly_licon]}]
    set pc_y1 [expr {$bar_bottom + [arotile::rule poly_licon_end]}]
    set pc_y2 [expr {$pc_y1 + $contact}]
    arotile::draw::rect pc $pc_x1 $pc_y1 $pc_x2 $pc_y2
    arotile::draw::rect li [expr {$pc_x1 - $li_end}] $pc_y1 [expr {$pc_x2 + $li_end}] $pc_y2
    arotile::draw::rect mcon $pc_x1 $pc_y1 $pc_x2 $pc_y2
    set gate_m1 [list [expr {$pc_x1 - $m1_end}] [expr {$pc_y1 - [arotile::rule m1_mcon]}] \
                      [expr {$pc_x2 + $m1_end}] [expr {$pc_y2 + [arotile::rule m1_mcon]}]]
    arotile::draw::rect metal1 {*}$gate_m1

    # source and drain columns
    set drain_height [arotile::draw::snap_down [expr {max(320, $width / 2)}]]
    set drain_y1 [arotile::draw::snap_down [expr {($width - $drain_height) / 2}]]
    set drain_y2 [expr {$drain_y1 + $drain_height}]
    set via_inset [expr {[arotile::rule m2_via_end] - [arotile::rule m2_via]}]
    set drains {}
    for {set index 0} {$index <= $fingers} {incr index} {
        set x1 [expr {$index * $pitch}]
        set cx1 [expr {$x1 + $gate_space}]
        set cx2 [expr {$cx1 + $contact}]
        arotile::draw::rect [dict get $kind diffc] $cx1 $end $cx2 [expr {$width - $end}]
        arotile::draw::rect li $cx1 [expr {$end - $li_end}] $cx2 [expr {$width - $end + $li_end}]
        arotile::draw::rect mcon $cx1 $end $cx2 [expr {$width - $end}]
        set sx1 [expr {$x1 + $strap_inset}]
        set sx2 [expr {$sx1 + $strap}]
        if {$index % 2 == 0} {
            arotile::draw::rect metal1 $sx1 $bus_bottom $sx2 $width
        } else {
            arotile::draw::rect metal1 $sx1 0 $sx2 $width
            arotile::draw::rect via1 $sx1 [expr {$drain_y1 + $via_inset}] $sx2 [expr {$drain_y2 - $via_inset}]
            lappend drains $sx1 $sx2
        }
    }
    set source_bus [list $strap_inset $bus_bottom [expr {$span - $strap_inset}] $bus_top]
    arotile::draw::rect metal1 {*}$source_bus
    set drain_bus [list [lindex $drains 0] $drain_y1 [lindex $drains end] $drain_y2]
    arotile::draw::rect metal2 {*}$drain_bus

    return [dict create source_bus $source_bus drain_bus $drain_bus gate_m1 $gate_m1 \
        gate_bar [list $first $bar_bottom $last $bar_top]]
}
