# Ratioed current mirror in one row of unit devices on a shared diffusion.
# Every unit has -nf fingers around its own drains and shares its source
# columns with its neighbours; the reference units (IN) are diode-connected.
# A dummy finger at each end has its gate and both sides on S, so it is
# wholly shorted and left out of the netlist.

proc arotile::mirror_spec {} {
    return [list \
        -type      choice  nfet_g5v0d10v5 {nfet_g5v0d10v5 pfet_g5v0d10v5 nfet_03v3_nvt} \
        -w         length  2              {} \
        -l         length  1              {} \
        -nf        integer 2              [list 2 $arotile::rules::fingers_max] \
        -ratio     text    1:1            {} \
        -placement choice  interdigitated {interdigitated centroid} \
        -guard     boolean 0              {}]
}

proc arotile::mirror_ratio_max {} {
    return 16
}

# the two unit counts of a ratio such as 3:4
proc arotile::mirror_ratio {generator ratio} {
    set most [arotile::mirror_ratio_max]
    if {![regexp {^\s*([-+]?[0-9]+)\s*:\s*([-+]?[0-9]+)\s*$} $ratio -> input output]} {
        arotile::refuse $generator "-ratio '$ratio' is not two unit counts such as 3:4 (each 1 to $most)"
    }
    foreach count [list $input $output] {
        if {[scan $count %d] < 1 || [scan $count %d] > $most} {
            arotile::refuse $generator "-ratio $ratio has a unit count of $count (allowed 1 to $most on each side)"
        }
    }
    return [list [scan $input %d] [scan $output %d]]
}

# unit order along the row, IN and OUT; a centroid order is a palindrome,
# so at most one of the two counts may be odd
proc arotile::mirror_order {input output placement} {
    set total [expr {$input + $output}]
    if {$input <= $output} {
        lassign [list IN $input OUT] few count many
    } else {
        lassign [list OUT $output IN] few count many
    }
    if {$placement eq "interdigitated"} {
        set order [lrepeat $total $many]
        for {set index 0} {$index < $count} {incr index} {
            lset order [expr {int(round(($index + 0.5) * $total / double($count) - 0.5))}] $few
        }
        return $order
    }

    set half [expr {$total / 2}]
    set order [lrepeat $half $many]
    set count_half [expr {$count / 2}]
    for {set index 0} {$index < $count_half} {incr index} {
        lset order [expr {int(round(($index + 0.5) * $half / double($count_half) - 0.5))}] $few
    }
    set middle {}
    if {$total % 2} {
        set middle [expr {$count % 2 ? $few : $many}]
    }
    return [concat $order $middle [lreverse $order]]
}

proc arotile::mirror_check {cell arguments} {
    set generator arotile::mirror
    arotile::check_cell_name $generator $cell
    set options [arotile::parse_options $generator [arotile::mirror_spec] $arguments]
    set type [dict get $options -type]
    arotile::check_device_size $generator $type [dict get $options -w] [dict get $options -l]
    lassign [arotile::mirror_ratio $generator [dict get $options -ratio]] input output

    set fingers [dict get $options -nf]
    if {$fingers % 2} {
        arotile::refuse $generator "-nf $fingers is odd (a unit needs an even finger count, so that it ends on source columns)"
    }
    set active [expr {($input + $output) * $fingers}]
    set most $arotile::rules::fingers_max
    if {$active > $most} {
        arotile::refuse $generator "-ratio [dict get $options -ratio] -nf $fingers makes $active fingers (allowed at most $most)"
    }
    if {[dict get $options -placement] eq "centroid" && $input % 2 && $output % 2} {
        arotile::refuse $generator "-placement centroid needs at most one odd unit count, not [dict get $options -ratio] (give [expr {2 * $input}]:[expr {2 * $output}] instead)"
    }

    set line [expr {max($input, $output) * $fingers * [arotile::nm [dict get $options -w]]}]
    set allowed [arotile::device $type wline]
    if {$line > $allowed} {
        arotile::refuse $generator "-ratio [dict get $options -ratio] -nf $fingers -w [dict get $options -w] puts [arotile::size $line] um on one branch's netlist line (allowed at most [arotile::size $allowed] um for $type)"
    }

    set plan [arotile::mirror_plan $options]
    set guard [dict get $options -guard]
    arotile::check_tap_distance $generator "-w [dict get $options -w] -guard $guard" \
        [arotile::matched::tap_distance $plan] [expr {$guard ? "guard ring" : "tap row"}]
    return $options
}

proc arotile::mirror_plan {options} {
    lassign [arotile::mirror_ratio arotile::mirror [dict get $options -ratio]] input output
    set fingers [dict get $options -nf]
    set columns {S S}
    set gates tie_left
    foreach unit [arotile::mirror_order $input $output [dict get $options -placement]] {
        for {set finger 0} {$finger < $fingers} {incr finger} {
            lappend gates IN
            lappend columns [expr {$finger % 2 ? "S" : $unit}]
        }
    }
    lappend gates tie_right
    lappend columns S
    return [arotile::matched::plan [arotile::nm [dict get $options -w]] [arotile::nm [dict get $options -l]] \
        [list [dict create strips [list [arotile::matched::strip $columns $gates]] \
                  below {S IN OUT} above IN]] \
        IN [dict get $options -guard]]
}

proc arotile::mirror {cell args} {
    set options [arotile::mirror_check $cell $args]
    set type [dict get $options -type]
    set kind [dict get $arotile::mos_kinds::layers $type]
    lassign [arotile::mirror_ratio arotile::mirror [dict get $options -ratio]] input output
    set plan [arotile::mirror_plan $options]

    arotile::begin_cell $cell
    set drawn [arotile::matched::draw $kind $plan]
    set tracks [dict get $drawn tracks 0 below]
    arotile::draw::pin IN metal2 1 {*}[dict get $tracks IN]
    arotile::draw::pin OUT metal2 2 {*}[dict get $tracks OUT]
    arotile::draw::pin S metal2 3 {*}[dict get $tracks S]
    arotile::draw::pin B metal1 4 {*}[dict get $drawn body]

    # one line per branch, nf left at 1 (see arotile::switch_array)
    set unit [expr {[dict get $options -nf] * [arotile::nm [dict get $options -w]]}]
    set length [arotile::size [arotile::nm [dict get $options -l]]]
    set lines {}
    foreach {name drain count} [list XIN IN $input XOUT OUT $output] {
        lappend lines [format "%s %s IN S B sky130_fd_pr__%s w=%s l=%s" \
            $name $drain $type [arotile::size [expr {$count * $unit}]] $length]
    }
    arotile::finish_cell $cell arotile::mirror $options {IN OUT S B} $lines B [dict get $kind well]
    return $cell
}
