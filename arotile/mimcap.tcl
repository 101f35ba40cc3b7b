# MIM capacitor sky130_fd_pr__cap_mim_m3_1. The MIM layer lies on a metal 3
# bottom plate, one contact array covers it, and metal 4 over the contacts is
# the top plate's strap. A metal 3 strip brings the bottom plate out on the
# left and the metal 4 strap runs out on the right, both to the edge of the
# keep-out that capm.2b sets for other metal 3.

proc arotile::mimcap_spec {} {
    set sides [list [arotile::size [arotile::rule mim_width]] \
                    [arotile::size $arotile::rules::mim_side_max] um]
    return [list \
        -w length 2 $sides \
        -l length 2 $sides]
}

# checks every parameter and returns the options; draws nothing
proc arotile::mimcap_check {cell arguments} {
    set generator arotile::mimcap
    arotile::check_cell_name $generator $cell
    set options [arotile::parse_options $generator [arotile::mimcap_spec] $arguments]
    set width [dict get $options -w]
    set length [dict get $options -l]
    set long [expr {max([arotile::nm $width], [arotile::nm $length])}]
    set short [expr {min([arotile::nm $width], [arotile::nm $length])}]
    set most $arotile::rules::mim_aspect_max
    if {$long > $most * $short} {
        set ratio [string trimright [string trimright [format %.3f [expr {double($long) / $short}]] 0] .]
        arotile::refuse $generator "-w $width -l $length has sides in the ratio $ratio to 1 (allowed at most $most to 1)"
    }
    return $options
}

proc arotile::mimcap {cell args} {
    set options [arotile::mimcap_check $cell $args]
    set width [arotile::nm [dict get $options -w]]
    set length [arotile::nm [dict get $options -l]]

    arotile::begin_cell $cell
    arotile::mimcap_draw $width $length

    # top plate first, as Magic extracts it and as signoff's lvs expects
    set line [format "XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=%s l=%s" \
        [arotile::size $width] [arotile::size $length]]
    arotile::finish_cell $cell arotile::mimcap $options {TOP BOT} [list $line] {} {}
    return $cell
}

# the MIM layer spans x from 0 to width and y from 0 to length
proc arotile::mimcap_draw {width length} {
    set plate [arotile::rule mim_m3]
    set inset [arotile::rule mim_contact]
    set edge [expr {$plate + [arotile::rule mim_bottom_space]}]

    # bottom plate and its strip
    arotile::draw::rect metal3 [expr {-$edge}] [expr {-$plate}] \
        [expr {$width + $plate}] [expr {$length + $plate}]

    # MIM layer, top plate strap and contacts
    arotile::draw::rect mimcap 0 0 $width $length
    arotile::draw::rect metal4 0 0 [expr {$width + $edge}] $length
    arotile::draw::rect mimcc $inset $inset [expr {$width - $inset}] [expr {$length - $inset}]

    arotile::draw::pin TOP metal4 1 $width 0 [expr {$width + $edge}] $length
    arotile::draw::pin BOT metal3 2 [expr {-$edge}] [expr {-$plate}] [expr {-$plate}] [expr {$length + $plate}]

    # The keep-out is recorded in the extent but not drawn, so that whatever
    # is placed by the extent, a ring drawn with -around too, stays out of it.
    arotile::draw::grow_extent [expr {-$edge}] [expr {-$edge}] \
        [expr {$width + $edge}] [expr {$length + $edge}]
}
