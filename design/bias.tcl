namespace eval bias {
    # instance, cell, generator, options and the net of every pin
    variable parts {
        xcore   cp_p5v_w20_l3_nf6_abba    cc_pair {-type pfet_g5v0d10v5 -w 20 -l 3 -nf 6 -pattern abba}
                {DA X0 GA PG SA VDD DB A GB PG SB VDD B VDD}
        xc0     p5v_w20_l050_nf2_ring     mos     {-type pfet_g5v0d10v5 -w 20 -l 0.5 -nf 2 -guard 1}
                {D NG G PGC S X0 B VDD}
        xibp2   p5v_w20_l3_nf36_ring      mos     {-type pfet_g5v0d10v5 -w 20 -l 3 -nf 36 -guard 1}
                {D XP2 G PG S VDD B VDD}
        xcp2    p5v_w5_l050_nf6_ring      mos     {-type pfet_g5v0d10v5 -w 5 -l 0.5 -nf 6 -guard 1}
                {D IBP2 G PGC S XP2 B VDD}
        xcn1    p5v_w5_l050_nf3_ring      mos     {-type pfet_g5v0d10v5 -w 5 -l 0.5 -nf 3 -guard 1}
                {D IBN1 G PGC S XN1 B VDD}
        xibn1   p5v_w20_l3_nf18_ring      mos     {-type pfet_g5v0d10v5 -w 20 -l 3 -nf 18 -guard 1}
                {D XN1 G PG S VDD B VDD}
        xcn2    p5v_w5_l050_nf4_ring      mos     {-type pfet_g5v0d10v5 -w 5 -l 0.5 -nf 4 -guard 1}
                {D IBN2 G PGC S XN2 B VDD}
        xibn2   p5v_w20_l3_nf24_ring      mos     {-type pfet_g5v0d10v5 -w 20 -l 3 -nf 24 -guard 1}
                {D XN2 G PG S VDD B VDD}
        xm23    p5v_w20_l050_nf13_ring    mos     {-type pfet_g5v0d10v5 -w 20 -l 0.5 -nf 13 -guard 1}
                {D FD G PG S VDD B VDD}
        xmirror mr_n5v_w2_l8_nf2_r4to9_cc mirror  {-type nfet_g5v0d10v5 -w 2 -l 8 -nf 2 -ratio 4:9 -placement centroid}
                {IN NG OUT IBP1 S GND B GND}
        xm24    n5v_w8_l8_nf16            mos     {-type nfet_g5v0d10v5 -w 8 -l 8 -nf 16}
                {D A G NG S NS B GND}
        xmf     n5v_w8_l1_nf1_iso         mos     {-type nfet_g5v0d10v5 -w 8 -l 1 -nf 1 -guard 1 -isolated 1}
                {D FD G A S PG B PG NW VDD GR GND}
        xr      xres_w035_sq530_s100      xres    {-w 0.35 -squares 530 -segment 100}
                {A NS B GND SUB GND}
        xrf1    xres_w035_sq420           xres    {-w 0.35 -squares 420}
                {A PG B PGC SUB GND}
        xrf2    xres_w035_sq2580_s60      xres    {-w 0.35 -squares 2580 -segment 60}
                {A PGC B GND SUB GND}
        xcc     mim_w30_l30               mimcap  {-w 30 -l 30}
                {TOP A BOT PG}
        xca1    mim_w30_l30               mimcap  {-w 30 -l 30}
                {TOP A BOT GND}
        xca2    mim_w30_l30               mimcap  {-w 30 -l 30}
                {TOP A BOT GND}
        xca3    mim_w30_l30               mimcap  {-w 30 -l 30}
                {TOP A BOT GND}
    }
    variable ports {VDD GND IBN1 IBN2 IBP1 IBP2}

    # the PMOS rows keep this far apart, with the gate buses between them
    variable rows 3000

    namespace import ::design::*
    namespace upvar ::design signal signal apart apart channel channel
}

proc bias::port {name layer x1 y1 x2 y2} {
    variable ports
    design::port $ports $name $layer $x1 $y1 $x2 $y2
}

# x of a pin's left end plus an offset
proc bias::from_left {name pin offset} {
    return [expr {[lindex [box $name $pin] 0] + $offset}]
}

proc bias::from_right {name pin offset} {
    return [expr {[lindex [box $name $pin] 2] - $offset}]
}

# the greatest of one coordinate of the instances' extents (2 right, 3 top)
proc bias::farthest {names index} {
    set edge {}
    foreach name $names {
        set value [lindex [arotile::place::extent $name] $index]
        if {$edge eq "" || $value > $edge} {
            set edge $value
        }
    }
    return $edge
}

proc bias::right_of {name} {
    variable apart
    return [expr {[lindex [arotile::place::extent $name] 2] + $apart}]
}

# a resistor end joined on metal 1 to the near side of its own tap ring
proc bias::end_to_ring {name end} {
    variable signal
    lassign [box $name $end] x1 y1 x2 y2
    lassign [arotile::place::extent $name] - ey1 - ey2
    set rail [expr {[arotile::ring_width] / 2}]
    set x [arotile::place::middle $x1 $x2]
    set y [arotile::place::middle $y1 $y2]
    if {$y - $ey1 < $ey2 - $y} {
        set ring [expr {$ey1 + $rail}]
    } else {
        set ring [expr {$ey2 - $rail}]
    }
    route GND metal1 $signal [list [list $x $y] [list $x $ring]] [list $name $end]
}

# a stacked source: the long device's drain along the level of the short
# device's source bus, to that bus's near end
proc bias::stack {net long drain short} {
    variable signal
    set half [expr {$signal / 2}]
    set level [mid $short S y]
    if {[mid $short S x] < [mid $long $drain x]} {
        set x [from_left $long $drain $half]
        set end [from_right $short S $half]
    } else {
        set x [from_right $long $drain $half]
        set end [from_left $short S $half]
    }
    route $net metal3 $signal [list [list $x [mid $long $drain y]] [list $x $level] [list $end $level]] \
        [list $long $drain] [list $short S]
}

proc bias::draw {} {
    variable parts
    variable signal
    variable apart
    variable channel
    variable rows
    set cells [cells $parts]
    arotile::place::begin bias
    set half [expr {$signal / 2}]
    set rail [arotile::ring_width]
    set rail_y [expr {$rail / 2}]

    # NMOS row along the bottom edge, every tap row on one ground rail
    set x 0
    foreach name {xmirror xm24 xmf} {
        arotile::place::instance $name [dict get $cells $name] $x 0
        set x [right_of $name]
    }
    set n_top [farthest {xmirror xm24 xmf} 3]

    # Above the NMOS row run the metal 4 links of NG and A, then R lies
    # over M24 with its end A above M24's source bus
    set ng_y [expr {[lindex [arotile::place::extent xm24] 3] + 3 * $signal}]
    set a_y [expr {$n_top + 3 * $signal}]
    lassign [arotile::place::cell_pin [dict get $cells xr] A 90] - a_x1 - a_x2
    set ns_x [expr {[lindex [box xm24 S] 0] + 30000}]
    arotile::place::instance xr [dict get $cells xr] [expr {$ns_x - ($a_x1 + $a_x2) / 2 / 10 * 10}] \
        [expr {$a_y + 3 * $signal}] 90
    set low_top [farthest {xmirror xm24 xmf xr} 3]

    # PMOS rows: M21's cascode, the core pair, COMP2's source and its
    # cascode, then COMP1's sources with their cascodes and M23 turned
    # over, so that every gate faces the buses between the rows
    set row_a [expr {$low_top + $apart}]
    set x 0
    foreach name {xc0 xcore xibp2 xcp2} {
        arotile::place::instance $name [dict get $cells $name] $x $row_a
        set x [right_of $name]
    }
    set a_top [farthest {xc0 xcore xibp2 xcp2} 3]

    # row B hangs from its top edge, so that every ring's upper side lies
    # on one supply rail
    set row_b [expr {$a_top + $rows}]
    set top [expr {$row_b + [lindex [arotile::place::size [dict get $cells xibn1] v] 1]}]
    set x 0
    foreach name {xcn1 xibn1 xcn2 xibn2 xm23} {
        set height [lindex [arotile::place::size [dict get $cells $name] v] 1]
        arotile::place::instance $name [dict get $cells $name] $x [expr {$top - $height}] v
        set x [right_of $name]
    }
    set bus_y [expr {$a_top + $rows / 2}]

    # right-hand channel for PG and FD, then RF standing by the rows: its
    # long part turned over with end A on top, the short part across above
    set pg_x [expr {[farthest {xmf xcp2 xm23} 2] + $channel}]
    set fd_x [expr {$pg_x + 2000}]
    set rf_x [expr {$fd_x + 2000}]
    arotile::place::instance xrf2 [dict get $cells xrf2] $rf_x 0 v
    arotile::place::instance xrf1 [dict get $cells xrf1] $rf_x \
        [expr {[lindex [arotile::place::extent xrf2] 3] + $apart}] 90

    # compensation caps in two columns right of RF, every top plate on A:
    # the column's straps join up its right edge, and A's link runs
    # through the bottom row's plates
    set x [right_of xrf2]
    set low [expr {$rail + $apart}]
    foreach {bottom upper} {xca1 xcc xca2 xca3} {
        arotile::place::instance $bottom [dict get $cells $bottom] $x $low
        set y [expr {[lindex [arotile::place::extent $bottom] 3] + $apart}]
        arotile::place::instance $upper [dict get $cells $upper] $x $y
        set x [right_of $bottom]
    }

    nets $parts

    # ground: one rail under every NMOS tap row and RF's ring, the mirror's
    # source track, and the resistors' far ends onto their rings. RF's long
    # part is turned over, so the rail meets the side of its ring that is
    # not the labelled one.
    route GND metal1 $rail [list [list [mid xmirror B x] $rail_y] [list [mid xrf2 SUB x] $rail_y]] {xmirror B}
    set x [from_left xmirror S 5000]
    route GND metal3 $signal [list [list $x [mid xmirror S y]] [list $x $rail_y]] {xmirror S} {xmirror B}
    end_to_ring xrf2 B
    end_to_ring xr B
    set x [mid xr SUB x]
    route GND metal3 $signal [list [list $x [mid xr SUB y]] [list $x $rail_y]] {xr SUB} {xm24 B}
    set x [expr {[lindex [arotile::place::extent xmirror] 2] + $apart / 2}]
    port GND metal1 [expr {$x - $rail}] 0 [expr {$x + $rail}] $rail

    # supply: the sources of the long devices onto their rings, a rail
    # along each row's rings, the two rails joined on metal 2 through the
    # gap that both rows leave at the left, and row A's rail carried on
    # to the strap that ties MF's deep n-well
    foreach {source x} [list SA [from_right xcore SA [expr {2 * $signal}]] SB [from_left xcore SB [expr {2 * $signal}]]] {
        route VDD metal3 $signal [list [list $x [mid xcore $source y]] [list $x [mid xcore B y]]] \
            [list xcore $source] {xcore B}
    }
    foreach name {xibp2 xibn1 xibn2 xm23} {
        set x [from_left $name S [expr {2 * $signal}]]
        route VDD metal1 $signal [list [list $x [mid $name S y]] [list $x [mid $name B y]]] \
            [list $name S] [list $name B]
    }
    set a_rail [mid xcore B y]
    route VDD metal1 $rail [list [list [mid xc0 B x] $a_rail] [list [mid xcp2 B x] $a_rail]] {xc0 B} {xcp2 B}
    set b_rail [mid xibn1 B y]
    route VDD metal1 $rail [list [list [mid xcn1 B x] $b_rail] [list [mid xm23 B x] $b_rail]] {xcn1 B} {xm23 B}
    set low [expr {max([lindex [arotile::place::extent xc0] 2], [lindex [arotile::place::extent xcn1] 2])}]
    set high [expr {min([lindex [arotile::place::extent xcore] 0], [lindex [arotile::place::extent xibn1] 0])}]
    if {$high - $low < 2 * $signal} {
        error "bias: the rows leave no common gap for the supply link"
    }
    set x [arotile::place::middle $low $high]
    arotile::place::via metal1 metal2 $x $a_rail $signal
    route VDD metal2 $signal [list [list $x $a_rail] [list $x $b_rail] metal1 [list [expr {$x + $signal}] $b_rail]]
    set x [from_left xmf NW $signal]
    route VDD metal1 $rail [list [list [mid xcp2 B x] $a_rail] [list $x $a_rail]] {xcp2 B}
    arotile::place::via metal1 metal3 $x $a_rail $signal
    route VDD metal3 $signal [list [list $x $a_rail] [list $x [mid xmf NW y]]] {} {xmf NW}
    set x [mid xibn1 B x]
    port VDD metal1 [expr {$x - $rail}] [expr {$b_rail - $rail_y}] [expr {$x + $rail}] [expr {$b_rail + $rail_y}]

    # PG: a metal 3 bus between the rows with a drop to every long
    # device's gates, the right-hand channel down to the follower's source
    # and body, and up to RF's end A
    set x [from_left xcore GB [expr {2 * $signal}]]
    route PG metal3 $signal [list [list $x $bus_y] [list $x [mid xcore GB y]]] {} {xcore GB}
    route PG metal3 $signal [list [list $x [mid xcore GB y]] [list $x [mid xcore GA y]]] {xcore GB} {xcore GA}
    set first $x
    foreach name {xibp2 xibn1 xibn2 xm23} {
        set x [from_left $name G [expr {2 * $signal}]]
        route PG metal3 $signal [list [list $x $bus_y] [list $x [mid $name G y]]] {} [list $name G]
        set first [expr {min($first, $x)}]
    }
    route PG metal3 $signal [list [list $first $bus_y] [list $pg_x $bus_y] [list $pg_x [mid xrf1 A y]] \
        [list [mid xrf1 A x] [mid xrf1 A y]]] {} {xrf1 A}
    set x [from_left xmf S $signal]
    route PG metal3 $signal [list [list $pg_x $bus_y] [list $pg_x [mid xmf S y]] [list $x [mid xmf S y]]] {} {xmf S}
    route PG metal1 $signal [list [list $x [mid xmf S y]] [list $x [mid xmf B y]]] {xmf S} {xmf B}
    design::label PG metal3 $pg_x $bus_y

    # PGC: RF's tap down to end A of its long part and to the bus height,
    # then a metal 4 bus to every cascode's gates
    set x [expr {max([lindex [box xrf1 B] 0], [lindex [box xrf2 A] 0]) + $half}]
    route PGC metal3 $signal [list [list $x [mid xrf1 B y]] [list $x [mid xrf2 A y]]] {xrf1 B} {xrf2 A}
    route PGC metal3 $signal [list [list $x [mid xrf2 A y]] [list $x $bus_y] metal4 [list [expr {$x - $signal}] $bus_y]]
    set last $x
    set first $x
    foreach name {xc0 xcp2 xcn1 xcn2} {
        set x [mid $name G x]
        route PGC metal4 $signal [list [list $x $bus_y] [list $x [mid $name G y]]] {} [list $name G]
        set first [expr {min($first, $x)}]
    }
    route PGC metal4 $signal [list [list $first $bus_y] [list $last $bus_y]]
    design::label PGC metal4 $last $bus_y

    # stacked sources, each long device's drain to its cascode's source
    stack X0 xcore DA xc0
    stack XP2 xibp2 D xcp2
    stack XN1 xibn1 D xcn1
    stack XN2 xibn2 D xcn2

    # NG: M21's cascode down to the mirror's input, with a metal 4 branch
    # to M24's gates
    set ng_x [mid xc0 D x]
    route NG metal3 $signal [list [list $ng_x [mid xc0 D y]] [list $ng_x [mid xmirror IN y]]] \
        {xc0 D} {xmirror IN}
    set x [from_left xm24 G 1500]
    arotile::place::via metal3 metal4 $ng_x $ng_y $signal
    route NG metal4 $signal [list [list $ng_x $ng_y] [list $x $ng_y] [list $x [mid xm24 G y]]] {} {xm24 G}
    design::label NG metal3 $ng_x $ng_y

    # A: the core pair's drain B down to the links, across to M24's drains
    # and the follower's gate
    set a_x [from_left xcore DB 16000]
    route A metal3 $signal [list [list $a_x [mid xcore DB y]] [list $a_x $a_y]] {xcore DB}
    set x [from_left xm24 D 1000]
    arotile::place::via metal3 metal4 $a_x $a_y $signal
    route A metal4 $signal [list [list $a_x $a_y] [list $x $a_y] [list $x [mid xm24 D y]]] {} {xm24 D}
    route A metal4 $signal [list [list $x $a_y] [list [mid xmf G x] $a_y] [mid xmf G]] {} {xmf G}
    design::label A metal3 $a_x $a_y

    # NS: M24's sources up to R
    route NS metal3 $signal [list [list [mid xr A x] [mid xm24 S y]] [mid xr A]] {xm24 S} {xr A}
    design::label NS metal3 [mid xr A x] [arotile::place::middle [mid xm24 S y] [mid xr A y]]

    # the resistors' fold joints
    foreach name {xr xrf1 xrf2} {
        inner_labels $name
    }

    # FD: on metal 2 from M23's drain pad over to the right-hand channel
    # and down to the follower's drain
    set x [from_right xm23 D $signal]
    set low [mid xmf D y]
    route FD metal2 $signal [list [list $x [mid xm23 D y]] [list $fd_x [mid xm23 D y]] [list $fd_x $low] \
        [list [mid xmf D x] $low]] {xm23 D} {xmf D}

    # compensation caps: A through the bottom row's plates and up each
    # column's straps, their bottom plates to the ground rail, and PG
    # across below the PGC tap to the cap on PG
    route A metal4 $signal [list [list [mid xmf G x] $a_y] [list [mid xca2 TOP x] $a_y]] {} {xca2 TOP}
    foreach {bottom upper} {xca1 xcc xca2 xca3} {
        set x [mid $bottom TOP x]
        route A metal4 $signal [list [list $x [mid $bottom TOP y]] [list $x [mid $upper TOP y]]] \
            [list $bottom TOP] [list $upper TOP]
    }
    route GND metal1 $rail [list [list [mid xrf2 SUB x] $rail_y] [list [mid xca2 BOT x] $rail_y]]
    foreach name {xca1 xca2} {
        set x [mid $name BOT x]
        arotile::place::via metal1 metal3 $x $rail_y $signal
        route GND metal3 $signal [list [list $x $rail_y] [list $x [mid $name BOT y]]] {} [list $name BOT]
    }
    set x [mid xca2 BOT x]
    route GND metal3 $signal [list [list $x [mid xca2 BOT y]] [list $x [mid xca3 BOT y]]] {xca2 BOT} {xca3 BOT}
    set y [expr {[lindex [box xcc BOT] 1] + 2 * $signal}]
    route PG metal3 $signal [list [list $pg_x $y] [list [mid xcc BOT x] $y]] {} {xcc BOT}

    # outputs: COMP1's up to the top edge, COMP2's source out to the right
    # edge on metal 4, the mirror's output down to the bottom edge
    foreach {name net} {xcn1 IBN1 xcn2 IBN2} {
        set x [mid $name D x]
        route $net metal3 $signal [list [list $x [mid $name D y]] [list $x [expr {$top - $half}]]] [list $name D]
        port $net metal3 [expr {$x - $half}] [expr {$top - 2 * $signal}] [expr {$x + $half}] $top
    }
    set edge [lindex [arotile::place::extent xrf2] 2]
    set y [mid xcp2 D y]
    route IBP2 metal4 $signal [list [list [mid xcp2 D x] $y] [list [expr {$edge - $half}] $y]] {xcp2 D}
    port IBP2 metal4 [expr {$edge - 2 * $signal}] [expr {$y - $half}] $edge [expr {$y + $half}]
    set x [from_left xmirror OUT 10000]
    route IBP1 metal3 $signal [list [list $x [mid xmirror OUT y]] [list $x $half]] {xmirror OUT}
    port IBP1 metal3 [expr {$x - $half}] 0 [expr {$x + $half}] [expr {2 * $signal}]

    finish bias $parts
}

bias::draw
