# Common-centroid pair of two devices A and B with every terminal apart, so
# that it serves a differential pair as well as common-gate inputs. Each
# unit is an island of -nf fingers; the abba pattern places A B B A in one
# row, the quad places A B over B A. A one-finger dummy island ends every
# row, tied wholly to the body and left out of the netlist. A closed ring of
# the body goes around.

proc arotile::cc_pair_spec {} {
    return [list \
        -type    choice  nfet_g5v0d10v5 {nfet_g5v0d10v5 pfet_g5v0d10v5 nfet_03v3_nvt} \
        -w       length  2              {} \
        -l       length  1              {} \
        -nf      integer 2              [list 1 [expr {$arotile::rules::fingers_max / 4}]] \
        -pattern choice  abba           {abba quad}]
}

proc arotile::cc_pair_check {cell arguments} {
    set generator arotile::cc_pair
    arotile::check_cell_name $generator $cell
    set options [arotile::parse_options $generator [arotile::cc_pair_spec] $arguments]
    set type [dict get $options -type]
    arotile::check_device_size $generator $type [dict get $options -w] [dict get $options -l]

    set fingers [dict get $options -nf]
    set line [expr {2 * $fingers * [arotile::nm [dict get $options -w]]}]
    set allowed [arotile::device $type wline]
    if {$line > $allowed} {
        arotile::refuse $generator "-nf $fingers -w [dict get $options -w] puts [arotile::size $line] um on one device's netlist line (allowed at most [arotile::size $allowed] um for $type)"
    }

    set distance [arotile::matched::tap_distance [arotile::cc_pair_plan $options]]
    arotile::check_tap_distance $generator "-w [dict get $options -w] -pattern [dict get $options -pattern]" \
        $distance "guard ring"
    return $options
}

proc arotile::cc_pair_plan {options} {
    set fingers [dict get $options -nf]
    set patterns [dict create abba {{A B B A}} quad {{A B} {B A}}]
    set rows {}
    set links {}
    foreach order [dict get $patterns [dict get $options -pattern]] {
        set strips [list [arotile::matched::strip {B B} tie_left]]
        foreach unit $order {
            set columns {}
            set gates {}
            for {set column 0} {$column <= $fingers} {incr column} {
                lappend columns [expr {$column % 2 ? "D$unit" : "S$unit"}]
            }
            lappend strips [arotile::matched::strip $columns [lrepeat $fingers G$unit]]
        }
        lappend strips [arotile::matched::strip {B B} tie_right]
        lappend rows [dict create strips $strips below {SA SB DA DB B} above {GA GB}]
    }
    if {[llength $rows] > 1} {
        set links {SA SB DA DB GA GB}
    }
    return [arotile::matched::plan [arotile::nm [dict get $options -w]] [arotile::nm [dict get $options -l]] \
        $rows $links 1]
}

proc arotile::cc_pair {cell args} {
    set options [arotile::cc_pair_check $cell $args]
    set type [dict get $options -type]
    set kind [dict get $arotile::mos_kinds::layers $type]
    set plan [arotile::cc_pair_plan $options]

    arotile::begin_cell $cell
    set drawn [arotile::matched::draw $kind $plan]
    set below [dict get $drawn tracks 0 below]
    set above [dict get $drawn tracks 0 above]
    set ports {DA GA SA DB GB SB B}
    foreach port {DA GA SA DB GB SB} index {1 2 3 4 5 6} {
        if {[string index $port 0] eq "G"} {
            arotile::draw::pin $port metal2 $index {*}[dict get $above $port]
        } else {
            arotile::draw::pin $port metal2 $index {*}[dict get $below $port]
        }
    }
    arotile::draw::pin B metal1 7 {*}[dict get $drawn body]

    # one line per device, nf left at 1 (see arotile::switch_array)
    set width [arotile::size [expr {2 * [dict get $options -nf] * [arotile::nm [dict get $options -w]]}]]
    set length [arotile::size [arotile::nm [dict get $options -l]]]
    set lines {}
    foreach device {A B} {
        lappend lines [format "X%s D%s G%s S%s B sky130_fd_pr__%s w=%s l=%s" \
            $device $device $device $device $type $width $length]
    }
    arotile::finish_cell $cell arotile::cc_pair $options $ports $lines B [dict get $kind well]
    return $cell
}
