namespace eval ubc_p {
    # instance, cell, generator, options and the net of every pin
    variable parts {
        xpair   cp_p5v_w15_l2_nf20_abba   cc_pair {-type pfet_g5v0d10v5 -w 15 -l 2 -nf 20 -pattern abba}
                {DA IBP1 GA IBP1 SA VDD DB A GB IBP1 SB VS B VDD}
        xmirror mr_n5v_w2_l4_nf2_r2to2_cc mirror  {-type nfet_g5v0d10v5 -w 2 -l 4 -nf 2 -ratio 2:2 -placement centroid}
                {IN A OUT IBP2 S GND B GND}
        xres    hres_w035_sq1405_s45      hres    {-w 0.35 -squares 1405 -segment 45}
                {A Y B F SUB GND}
        xcap    mim_w10_l10               mimcap  {-w 10 -l 10}
                {TOP A BOT F}
        xm7     n5v_w1_l1_nf1             mos     {-type nfet_g5v0d10v5 -w 1 -l 1 -nf 1}
                {D Y G IBP2 S GND B GND}
        xm8     p5v_w2_l050_nf1           mos     {-type pfet_g5v0d10v5 -w 2 -l 0.5 -nf 1}
                {D Y G IBP2 S VDD B VDD}
        xm9     n5v_w2_l050_nf1           mos     {-type nfet_g5v0d10v5 -w 2 -l 0.5 -nf 1}
                {D OUT G Y S GND B GND}
        xm10    p5v_w4_l050_nf1           mos     {-type pfet_g5v0d10v5 -w 4 -l 0.5 -nf 1}
                {D OUT G Y S VDD B VDD}
    }
    variable ports {VS OUT IBP1 IBP2 VDD GND}

    namespace import ::design::*
    namespace upvar ::design signal signal output output apart apart channel channel bars bars
}

proc ubc_p::port {name layer x1 y1 x2 y2} {
    variable ports
    design::port $ports $name $layer $x1 $y1 $x2 $y2
}

proc ubc_p::draw {} {
    variable parts
    variable signal
    variable output
    variable channel
    variable apart
    variable bars
    set cells [cells $parts]
    arotile::place::begin ubc_p
    set half [expr {$signal / 2}]

    # The pair spans the block on top. Under it lie, from the left, the
    # capacitor, the resistor, the inverters and the mirror. The only metal
    # 3 over the capacitor is the via pad of its drop onto the pair's drain
    # B, so the keep-out reaches up into the pair as far as that pad. The
    # inverters hang from the pair, so that their n-wells touch the pair's
    # and need no spacing.
    set n_height 0
    foreach name {xm7 xm9} {
        set n_height [expr {max($n_height, [lindex [arotile::place::size [dict get $cells $name] h] 1])}]
    }
    set p_height 0
    foreach name {xm8 xm10} {
        set p_height [expr {max($p_height, [lindex [arotile::place::size [dict get $cells $name] 180] 1])}]
    }
    set inverter_height [expr {$n_height + $bars + $p_height}]
    lassign [arotile::place::cell_pin [dict get $cells xpair] DB] - - db_y1 - db_y2
    set pad_bottom [expr {[arotile::place::middle $db_y1 $db_y2] - [arotile::place::least_pad metal3] / 2}]
    set cap_height [lindex [arotile::place::size [dict get $cells xcap] 270] 1]
    set low_row [expr {max($inverter_height, $cap_height - $pad_bottom)}]
    arotile::place::instance xpair [dict get $cells xpair] 0 $low_row
    lassign [arotile::place::extent xpair] - - - pair_top

    # The capacitor's top plate strap drops onto the pair's drain B near
    # its end, and resistor end B lies level with the bottom plate's strip
    set drop [expr {[lindex [box xpair DB] 0] + 2 * $signal}]
    lassign [arotile::place::cell_pin [dict get $cells xcap] TOP 270] - - - strap_right
    arotile::place::instance xcap [dict get $cells xcap] [expr {$drop + 2 * $signal - $strap_right}] 0 270
    set cap_right [lindex [arotile::place::extent xcap] 2]
    arotile::place::instance xres [dict get $cells xres] $cap_right 0 90h
    set res_right [lindex [arotile::place::extent xres] 2]

    # inverters turned round from COMP1's, the output stage on the
    # resistor's side and the input stage on the mirror's
    set p_row [inverters $cells {xm9 xm10 xm7 xm8} [expr {$res_right + $channel}] \
                   [expr {$low_row - $inverter_height}] h 180]
    set inverter_right [expr {max([lindex [arotile::place::extent xm7] 2], [lindex [arotile::place::extent xm8] 2])}]

    # mirror turned over, so that its metal 3 link lies on the far side
    arotile::place::instance xmirror [dict get $cells xmirror] [expr {$inverter_right + $apart}] 0 h

    nets $parts

    # ground: resistor ring, NMOS taps and sources, mirror tap row and source track
    set rail [arotile::ring_width]
    set rail_y [expr {$rail / 2}]
    route GND metal1 $rail [list [list [mid xres SUB x] $rail_y] [list [mid xmirror B x] $rail_y]] \
        {xres SUB} {xmirror B}
    foreach name {xm7 xm9} {
        route GND metal1 $signal [list [mid $name S] [list [mid $name S x] $rail_y]] [list $name S]
    }
    set a_x [expr {[lindex [box xmirror IN] 0] + 2 * $signal}]
    set x [expr {$a_x + 4 * $signal}]
    route GND metal3 $signal [list [list $x [mid xmirror S y]] [list $x $half]] {xmirror S} {xmirror B}
    set x [expr {$inverter_right + $apart / 2}]
    port GND metal1 [expr {$x - $rail}] 0 [expr {$x + $rail}] $rail

    # supply: pair ring and source A, PMOS taps and sources
    set x [expr {[lindex [box xpair SA] 0] + 2 * $signal}]
    route VDD metal3 $signal [list [list $x [mid xpair SA y]] [list $x [mid xpair B y]]] {xpair SA} {xpair B}
    lassign [taps VDD xm8 xm10] x y
    route VDD metal1 $rail [list [list $x $y] [list $x [mid xpair B y]]] {} {xpair B}
    port VDD metal1 [expr {$x - $rail}] [expr {$y - $rail_y}] [expr {$x + $rail}] [expr {$y + $rail_y}]

    # IBP1: pair drain and both gates, brought up to the top edge
    set port_low [expr {$pair_top - 2 * $signal}]
    set x [expr {[lindex [box xpair GB] 0] + 2 * $signal}]
    route IBP1 metal3 $signal [list [list $x [expr {$pair_top - $half}]] [list $x [mid xpair GB y]]] {} {xpair GB}
    route IBP1 metal3 $signal [list [list $x [mid xpair GB y]] [list $x [mid xpair GA y]]] {xpair GB} {xpair GA}
    route IBP1 metal3 $signal [list [list $x [mid xpair GA y]] [list $x [mid xpair DA y]]] {xpair GA} {xpair DA}
    port IBP1 metal3 [expr {$x - $half}] $port_low [expr {$x + $half}] $pair_top

    # VS: pair source B, brought up to the top edge at its far end
    set x [expr {[lindex [box xpair SB] 2] - 2 * $signal}]
    route VS metal3 $signal [list [list $x [mid xpair SB y]] [list $x [expr {$pair_top - $half}]]] {xpair SB}
    port VS metal3 [expr {$x - $half}] $port_low [expr {$x + $half}] $pair_top

    # A: pair drain B straight down to the mirror's input, and up from the
    # capacitor's top plate
    route A metal3 $signal [list [list $a_x [mid xpair DB y]] [list $a_x [mid xmirror IN y]]] \
        {xpair DB} {xmirror IN}
    route A metal4 $signal [list [list $drop [mid xcap TOP y]] [list $drop [mid xpair DB y]]] \
        {xcap TOP} {xpair DB}

    feedback

    # IBP2: mirror output to the input stage's gates, and down to the bottom edge
    set x [expr {[lindex [box xmirror OUT] 0] + 2 * $signal}]
    set y [mid xmirror OUT y]
    lassign [drain_and_gate xm7 [mid xm9 G x]] - gate
    route IBP2 metal3 $signal [list [list $x $y] [list $gate $y] [list $gate [mid xm7 G y]]] {xmirror OUT} {xm7 G}
    route IBP2 metal1 $signal [list [mid xm7 G] [list [mid xm7 G x] [mid xm8 G y]]] {xm7 G} {xm8 G}
    set x [expr {$inverter_right + $apart / 2 + 2 * $signal}]
    route IBP2 metal3 $signal [list [list $x $y] [list $x $half]]
    port IBP2 metal3 [expr {$x - $half}] 0 [expr {$x + $half}] [expr {2 * $signal}]

    stage_link $p_row

    # OUT: output stage's drains, round the outer side
    set x [expr {min([lindex [arotile::place::extent xm9] 0], [lindex [arotile::place::extent xm10] 0]) - $output}]
    set low [mid xm9 D y]
    set high [mid xm10 D y]
    route OUT metal2 $output [list [mid xm9 D] [list $x $low] [list $x $high] [mid xm10 D]] {xm9 D} {xm10 D}
    set half [expr {$output / 2}]
    port OUT metal2 [expr {$x - $half}] $low [expr {$x + $half}] $high

    finish ubc_p $parts
}

ubc_p::draw
