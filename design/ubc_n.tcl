namespace eval ubc_n {
    # instance, cell, generator, options and the net of every pin
    variable parts {
        xpair cp_n5v_w4_l4_nf2_abba cc_pair {-type nfet_g5v0d10v5 -w 4 -l 4 -nf 2 -pattern abba}
              {DA IBN2 GA IBN2 SA VS DB IBN1 GB IBN2 SB GND B GND}
        xres  hres_w035_sq1405_s45  hres    {-w 0.35 -squares 1405 -segment 45}
              {A Y B F SUB GND}
        xcap  mim_w10_l10           mimcap  {-w 10 -l 10}
              {TOP IBN2 BOT F}
        xm7   n5v_w1_l1_nf1         mos     {-type nfet_g5v0d10v5 -w 1 -l 1 -nf 1}
              {D Y G IBN1 S GND B GND}
        xm8   p5v_w2_l050_nf1       mos     {-type pfet_g5v0d10v5 -w 2 -l 0.5 -nf 1}
              {D Y G IBN1 S VDD B VDD}
        xm9   n5v_w2_l050_nf1       mos     {-type nfet_g5v0d10v5 -w 2 -l 0.5 -nf 1}
              {D OUT G Y S GND B GND}
        xm10  p5v_w4_l050_nf1       mos     {-type pfet_g5v0d10v5 -w 4 -l 0.5 -nf 1}
              {D OUT G Y S VDD B VDD}
    }
    variable ports {VS OUT IBN1 IBN2 VDD GND}

    namespace import ::design::*
    namespace upvar ::design signal signal output output apart apart channel channel bars bars
}

proc ubc_n::port {name layer x1 y1 x2 y2} {
    variable ports
    design::port $ports $name $layer $x1 $y1 $x2 $y2
}

proc ubc_n::draw {} {
    variable parts
    variable signal
    variable output
    variable channel
    variable apart
    set cells [cells $parts]
    arotile::place::begin ubc_n
    set half [expr {$signal / 2}]

    # The pair sits at the origin with the inverters beside it. Over both
    # lie the capacitor, with its top plate's strap facing the pair, and the
    # resistor against the capacitor's top edge, its far end over the
    # inverters. The strap drops onto gate A at the column that ties the
    # pair's drain and gate A. The only metal 3 under the capacitor is the
    # via pad of that drop, so the keep-out reaches down over the pair as
    # far as the pad.
    arotile::place::instance xpair [dict get $cells xpair] 0 0
    lassign [arotile::place::extent xpair] - - pair_right pair_top
    set p_row [inverters $cells {xm7 xm8 xm9 xm10} [expr {$pair_right + $channel}] 0 0 v]
    set inverter_top [expr {max([lindex [arotile::place::extent xm8] 3], [lindex [arotile::place::extent xm10] 3])}]

    # resistor end B lies level with the bottom plate's strip along the
    # capacitor's top edge, so the two share their top edge
    set res_height [lindex [arotile::place::size [dict get $cells xres] 270] 1]
    set cap_height [lindex [arotile::place::size [dict get $cells xcap] 90] 1]
    set res_bottom [expr {max($pair_top, $inverter_top) + $channel}]
    set diode [expr {max([lindex [box xpair DA] 0], [lindex [box xpair GA] 0]) + 2 * $signal}]
    lassign [arotile::place::cell_pin [dict get $cells xcap] TOP 90] - - - strap_right
    arotile::place::instance xcap [dict get $cells xcap] [expr {$diode + 2 * $signal - $strap_right}] \
        [expr {max([mid xpair GA y] + [arotile::place::least_pad metal3] / 2, $res_bottom + $res_height - $cap_height)}] 90
    lassign [arotile::place::extent xcap] - - cap_right cap_top
    arotile::place::instance xres [dict get $cells xres] $cap_right [expr {$cap_top - $res_height}] 270

    nets $parts

    # ground: pair ring and its SB track, and a rail along the bottom edge
    # from the ring past the inverters' taps and sources to the resistor's
    # ring
    set rail [arotile::ring_width]
    set rail_y [expr {$rail / 2}]
    set x [expr {[lindex [box xpair SB] 0] + 2 * $signal}]
    route GND metal3 $signal [list [list $x [mid xpair SB y]] [list $x $half]] {xpair SB} {xpair B}
    lassign [box xpair B] - - ring_right
    lassign [box xres SUB] sub_x1 sub_y1 sub_x2
    set sub_x [arotile::place::middle $sub_x1 $sub_x2]
    route GND metal1 $rail [list [list [expr {$ring_right - $rail_y}] $rail_y] [list $sub_x $rail_y]] {xpair B}
    route GND metal1 $rail [list [list $sub_x [expr {$sub_y1 + $rail_y}]] [list $sub_x $rail_y]] {xres SUB}
    foreach name {xm7 xm9} {
        route GND metal1 $signal [list [mid $name S] [list [mid $name S x] $rail_y]] [list $name S] [list $name B]
    }
    set x [expr {$ring_right - $apart / 2}]
    port GND metal1 [expr {$x - $rail}] 0 [expr {$x + $rail}] $rail

    # supply: PMOS taps and sources
    lassign [taps VDD xm8 xm10] x y
    port VDD metal1 [expr {$x - $rail}] [expr {$y - $rail_y}] [expr {$x + $rail}] [expr {$y + $rail_y}]

    # inputs and the pair's source, brought down to the bottom edge
    set port_top [expr {2 * $signal}]
    foreach {pin net x} [list SA VS [expr {[lindex [box xpair SA] 0] + 2 * $signal}] \
                              DA IBN2 $diode \
                              DB IBN1 [expr {[lindex [box xpair DB] 2] - 2 * $signal}]] {
        route $net metal3 $signal [list [list $x [mid xpair $pin y]] [list $x $half]] [list xpair $pin]
        port $net metal3 [expr {$x - $half}] 0 [expr {$x + $half}] $port_top
        dict set column $net $x
    }

    # IBN2: pair drain and both gates, and the capacitor's top plate
    route IBN2 metal3 $signal [list [list $diode [mid xpair GA y]] [list $diode [mid xpair DA y]]] \
        {xpair GA} {xpair DA}
    set x [expr {[lindex [box xpair GB] 0] + 2 * $signal}]
    route IBN2 metal3 $signal [list [list $x [mid xpair GB y]] [list $x [mid xpair GA y]]] {xpair GB} {xpair GA}
    route IBN2 metal4 $signal [list [list $diode [mid xcap TOP y]] [list $diode [mid xpair GA y]]] \
        {xcap TOP} {xpair GA}

    # IBN1: pair drain B up through the pair, along the channel over it and
    # down to the input stage's gates
    set x [dict get $column IBN1]
    set y [expr {$pair_top + $channel / 2}]
    lassign [drain_and_gate xm7 [mid xm9 G x]] - gate
    route IBN1 metal3 $signal [list [list $x [mid xpair DB y]] [list $x $y] [list $gate $y] \
        [list $gate [mid xm7 G y]]] {xpair DB} {xm7 G}
    route IBN1 metal1 $signal [list [mid xm7 G] [list [mid xm7 G x] [mid xm8 G y]]] {xm7 G} {xm8 G}

    feedback
    stage_link $p_row

    # OUT: output stage's drains, round the outer side
    set x [expr {max([lindex [arotile::place::extent xm9] 2], [lindex [arotile::place::extent xm10] 2]) + $output}]
    set low [mid xm9 D y]
    set high [mid xm10 D y]
    route OUT metal2 $output [list [mid xm9 D] [list $x $low] [list $x $high] [mid xm10 D]] {xm9 D} {xm10 D}
    set half [expr {$output / 2}]
    port OUT metal2 [expr {$x - $half}] $low [expr {$x + $half}] $high

    finish ubc_n $parts
}

ubc_n::draw
