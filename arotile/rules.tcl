# Every distance is in nm. The last column names the sky130 rule that the
# value implements, or the model file that bounds a device size.

namespace eval arotile::rules {
    variable table {
        grid             5     x.1b        "manufacturing grid"
        poly_width       150   poly.1a     "poly width"
        poly_space       210   poly.2      "poly spacing"
        poly_diff_space  75    poly.4      "field poly to diffusion"
        poly_endcap      130   poly.8      "poly extension past the gate"
        diff_endcap      250   poly.7      "diffusion extension past the gate"
        mv_diff_width    290   difftap.14  "thick-oxide diffusion width"
        mv_diff_space    300   difftap.15a "thick-oxide diffusion spacing"
        tap_width        150   difftap.1   "tap width"
        ndiff_ptap_space 370   difftap.15b "thick-oxide diffusion to opposite tap"
        nwell_mv_pdiff   330   difftap.17  "n-well enclosure of thick-oxide p+ diffusion"
        nwell_mv_ntap    330   difftap.19  "n-well enclosure of thick-oxide n+ tap"
        ndiff_nwell      340   difftap.9   "n+ diffusion to n-well"
        nwell_width      840   nwell.1     "n-well width"
        ptap_nwell       130   difftap.11  "p+ tap to n-well"
        nwell_diff_ptap  760   difftap.20  "thick-oxide diffusion in n-well to p+ tap"
        dnwell_hole      1030  nwell.6     "deep n-well enclosure of an n-well hole"
        nwell_dnwell     400   nwell.5a    "n-well overlap of deep n-well, outside"
        mv_nwell_space   2000  nwell.8     "spacing of n-wells that hold thick-oxide devices"
        licon            170   licon.1     "contact size"
        licon_space      170   licon.2     "contact spacing"
        diff_licon       40    licon.5a    "diffusion enclosure of contact"
        diff_licon_end   60    licon.5c    "diffusion enclosure of contact, one direction"
        tap_licon_end    120   licon.7     "tap enclosure of contact, one direction"
        poly_licon       50    licon.8     "poly enclosure of contact"
        poly_licon_end   80    licon.8a    "poly enclosure of contact, one direction"
        licon_gate       55    licon.11    "diffusion contact to gate"
        pc_pdiff_space   235   licon.9     "poly contact to p+ diffusion"
        li_width         170   li.1        "local interconnect width"
        li_space         170   li.3        "local interconnect spacing"
        li_licon_end     80    li.5        "local interconnect enclosure of contact, one direction"
        mcon             170   ct.1        "li to metal 1 contact size"
        mcon_space       190   ct.2        "li to metal 1 contact spacing"
        m1_width         140   m1.1        "metal 1 width"
        m1_space         140   m1.2        "metal 1 spacing"
        m1_mcon          30    m1.4        "metal 1 enclosure of contact"
        m1_mcon_end      60    m1.5        "metal 1 enclosure of contact, one direction"
        via              150   via.1a      "via 1 size"
        m1_via           55    via.4a      "metal 1 enclosure of via 1"
        m1_via_end       85    via.5a      "metal 1 enclosure of via 1, one direction"
        m2_width         140   m2.1        "metal 2 width"
        m2_space         140   m2.2        "metal 2 spacing"
        m2_via           55    m2.4        "metal 2 enclosure of via 1"
        m2_via_end       85    m2.5        "metal 2 enclosure of via 1, one direction"
        via2             200   via2.1a     "via 2 size"
        m2_via2          40    via2.4      "metal 2 enclosure of via 2"
        m2_via2_end      85    via2.4a     "metal 2 enclosure of via 2, one direction"
        m2_area          67600 m2.6        "metal 2 least area, in nm2"
        m3_via2          65    met3.4      "metal 3 enclosure of via 2"
        m3_width         300   met3.1      "metal 3 width"
        m3_space         300   met3.2      "metal 3 spacing"
        m3_area          240000 met3.6     "metal 3 least area, in nm2"
        via3             200   via3.1      "via 3 size"
        m3_via3          60    via3.4      "metal 3 enclosure of via 3"
        m3_via3_end      90    via3.5      "metal 3 enclosure of via 3, one direction"
        m4_via3          65    met4.3      "metal 4 enclosure of via 3"
        m4_width         300   met4.1      "metal 4 width"
        mim_width        1000  capm.1      "MIM cap width"
        mim_m3           140   capm.3      "metal 3 enclosure of the MIM cap"
        mim_contact      80    capm.4      "MIM cap enclosure of its contact, less the 0.06 um via border"
        mim_bottom_space 1200  capm.2b     "bottom plate to other metal 3"
        tap_distance     14500 LU.2        "diffusion to the nearest tap of its well"
        res_head         2160  licon.1c    "poly resistor contact head: the 2 um slot and its enclosure"
        res_space        480   poly.9      "poly resistor to poly or diffusion"
        res_lmin         500   sky130A.tcl "least l of a res_xhigh_po or res_high_po in the kit's Magic device generator"
        res_end          80    sky130A.tech "length that Magic adds at each end of an extracted resistor"
    }

    # LU.2 and LU.3 allow 15 um, but Magic's full rules already flag diffusion
    # 14.88 um from a tap row (studies/tap_distance.tcl), so tap_distance
    # keeps 0.5 um back.

    # Sizes the models accept. Widths are per netlist line, from the bins'
    # wmax in libs.tech/combined/continuous/models_fet.spice.
    variable devices {
        nfet_g5v0d10v5 {lmin 500 lmax 20000 wmin 420 wline 1000000 layer mvnfet model nhv_model}
        pfet_g5v0d10v5 {lmin 500 lmax 20000 wmin 420 wline 1000000 layer mvpfet model phv_model}
        nfet_03v3_nvt  {lmin 500 lmax 908   wmin 420 wline 100000  layer nnfet  model ntvnative_model}
    }

    # finger width of our own drawing, not of the models
    variable finger_wmax 100000
    variable fingers_max 400
    variable columns_max 16

    # widths of res_xhigh_po and res_high_po that the kit characterises,
    # with a fixed-width subcircuit each; the drawing's own bounds follow
    variable res_widths {350 690 1410 2850 5730}
    variable res_segment_max 100000
    variable res_segments_max 200

    # capm.6 bounds the MIM cap's sides at 20:1. Neither the rules nor the
    # model bound its size, so a side stops at the 30 um that the kit's Magic
    # device generator allows (sky130A.tcl, cap_mim_m3_1 defaults).
    variable mim_aspect_max 20
    variable mim_side_max 30000
}

proc arotile::rule {name} {
    foreach {key value rule about} $arotile::rules::table {
        if {$key eq $name} {
            return $value
        }
    }
    error "arotile: no rule named $name"
}

proc arotile::rule_source {name} {
    foreach {key value rule about} $arotile::rules::table {
        if {$key eq $name} {
            return $rule
        }
    }
    error "arotile: no rule named $name"
}

proc arotile::device {type key} {
    if {![dict exists $arotile::rules::devices $type]} {
        error "arotile: no device type $type"
    }
    return [dict get $arotile::rules::devices $type $key]
}
