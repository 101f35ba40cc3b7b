# cell, generator, options
set sweep {
    n5v_w042_l050_nf1         mos        {-type nfet_g5v0d10v5 -w 0.42 -l 0.5 -nf 1}
    n5v_w2_l050_nf2_ring      mos        {-type nfet_g5v0d10v5 -w 2 -l 0.5 -nf 2 -guard 1}
    n5v_w2_l1_nf16_ring       mos        {-type nfet_g5v0d10v5 -w 2 -l 1 -nf 16 -guard 1}
    n5v_w5_l1_nf2             mos        {-type nfet_g5v0d10v5 -w 5 -l 1 -nf 2}
    p5v_w042_l050_nf1         mos        {-type pfet_g5v0d10v5 -w 0.42 -l 0.5 -nf 1}
    p5v_w2_l050_nf2_ring      mos        {-type pfet_g5v0d10v5 -w 2 -l 0.5 -nf 2 -guard 1}
    p5v_w2_l1_nf16_ring       mos        {-type pfet_g5v0d10v5 -w 2 -l 1 -nf 16 -guard 1}
    p5v_w5_l1_nf2             mos        {-type pfet_g5v0d10v5 -w 5 -l 1 -nf 2}
    nvt_w042_l050_nf1         mos        {-type nfet_03v3_nvt -w 0.42 -l 0.5 -nf 1}
    nvt_w2_l090_nf2_ring      mos        {-type nfet_03v3_nvt -w 2 -l 0.9 -nf 2 -guard 1}
    nvt_w2_l090_nf16          mos        {-type nfet_03v3_nvt -w 2 -l 0.9 -nf 16}
    nvt_w5_l050_nf2_ring      mos        {-type nfet_03v3_nvt -w 5 -l 0.5 -nf 2 -guard 1}
    ring_p_around_p5v         guard_ring {-type p -around p5v_w042_l050_nf1}
    ring_n_around_n5v         guard_ring {-type n -around n5v_w042_l050_nf1}
    ring_p_around_nvt         guard_ring {-type p -around nvt_w042_l050_nf1}
    ring_n_around_p5v         guard_ring {-type n -around p5v_w5_l1_nf2}
}

# edges of the accepted range: widest finger on a tap row, widest finger in
# a ring, widest in a ring across the most fingers, longest gate, most
# fingers on a tap row, and rings of both types around the largest devices
lappend sweep {*}{
    n5v_w13p42_l050_nf2       mos        {-type nfet_g5v0d10v5 -w 13.42 -l 0.5 -nf 2}
    n5v_w100_l050_nf2_ring    mos        {-type nfet_g5v0d10v5 -w 100 -l 0.5 -nf 2 -guard 1}
    n5v_w26p84_nf400_ring     mos        {-type nfet_g5v0d10v5 -w 26.84 -l 0.5 -nf 400 -guard 1}
    n5v_w042_l20_nf2          mos        {-type nfet_g5v0d10v5 -w 0.42 -l 20 -nf 2}
    n5v_w042_l050_nf400       mos        {-type nfet_g5v0d10v5 -w 0.42 -l 0.5 -nf 400}
    p5v_w13p42_l050_nf2       mos        {-type pfet_g5v0d10v5 -w 13.42 -l 0.5 -nf 2}
    p5v_w100_l050_nf2_ring    mos        {-type pfet_g5v0d10v5 -w 100 -l 0.5 -nf 2 -guard 1}
    p5v_w26p84_nf400_ring     mos        {-type pfet_g5v0d10v5 -w 26.84 -l 0.5 -nf 400 -guard 1}
    p5v_w042_l20_nf2          mos        {-type pfet_g5v0d10v5 -w 0.42 -l 20 -nf 2}
    p5v_w042_l050_nf400       mos        {-type pfet_g5v0d10v5 -w 0.42 -l 0.5 -nf 400}
    nvt_w13p42_l050_nf2       mos        {-type nfet_03v3_nvt -w 13.42 -l 0.5 -nf 2}
    nvt_w100_l050_nf2_ring    mos        {-type nfet_03v3_nvt -w 100 -l 0.5 -nf 2 -guard 1}
    nvt_w26p84_nf400_ring     mos        {-type nfet_03v3_nvt -w 26.84 -l 0.5 -nf 400 -guard 1}
    nvt_w042_l0905_nf2        mos        {-type nfet_03v3_nvt -w 0.42 -l 0.905 -nf 2}
    nvt_w042_l050_nf400       mos        {-type nfet_03v3_nvt -w 0.42 -l 0.5 -nf 400}
    ring_n_around_n5v_nf400   guard_ring {-type n -around n5v_w26p84_nf400_ring}
    ring_p_around_p5v_w100    guard_ring {-type p -around p5v_w100_l050_nf2_ring}
}

# isolated p-well devices
lappend sweep {*}{
    n5v_w2_l050_nf2_iso       mos        {-type nfet_g5v0d10v5 -w 2 -l 0.5 -nf 2 -guard 1 -isolated 1}
    nvt_w2_l090_nf2_iso       mos        {-type nfet_03v3_nvt -w 2 -l 0.9 -nf 2 -guard 1 -isolated 1}
}

# switch arrays: one, two and several columns of each type, the reference
# arrays of the switch bench, the native bypass array and 1200 um
lappend sweep {*}{
    sw_n5v_w2_l050_nf2_c1         switch_array {-type nfet_g5v0d10v5 -w 2 -l 0.5 -nf 2 -columns 1}
    sw_n5v_w6_l050_nf8_c2         switch_array {-type nfet_g5v0d10v5 -w 6 -l 0.5 -nf 8 -columns 2}
    sw_n5v_w7_l050_nf8_c2         switch_array {-type nfet_g5v0d10v5 -w 7 -l 0.5 -nf 8 -columns 2}
    sw_n5v_w4_l050_nf4_c5         switch_array {-type nfet_g5v0d10v5 -w 4 -l 0.5 -nf 4 -columns 5}
    sw_p5v_w2_l050_nf2_c1         switch_array {-type pfet_g5v0d10v5 -w 2 -l 0.5 -nf 2 -columns 1}
    sw_p5v_w4_l050_nf4_c2         switch_array {-type pfet_g5v0d10v5 -w 4 -l 0.5 -nf 4 -columns 2}
    sw_p5v_w10_l050_nf8_c4        switch_array {-type pfet_g5v0d10v5 -w 10 -l 0.5 -nf 8 -columns 4}
    sw_p5v_w11_l050_nf8_c4        switch_array {-type pfet_g5v0d10v5 -w 11 -l 0.5 -nf 8 -columns 4}
    sw_nvt_w2_l050_nf2_c1         switch_array {-type nfet_03v3_nvt -w 2 -l 0.5 -nf 2 -columns 1}
    sw_nvt_w5_l050_nf4_c2         switch_array {-type nfet_03v3_nvt -w 5 -l 0.5 -nf 4 -columns 2}
    sw_nvt_w2_l050_nf4_c4         switch_array {-type nfet_03v3_nvt -w 2 -l 0.5 -nf 4 -columns 4}
    sw_nvt_w5_l090_nf5_c2_iso     switch_array {-type nfet_03v3_nvt -w 5 -l 0.9 -nf 5 -columns 2 -isolated 1}
    sw_n5v_w4_l050_nf4_c2_iso     switch_array {-type nfet_g5v0d10v5 -w 4 -l 0.5 -nf 4 -columns 2 -isolated 1}
    sw_n5v_w25_l050_nf24_c2       switch_array {-type nfet_g5v0d10v5 -w 25 -l 0.5 -nf 24 -columns 2}
}

# switch array edges: 1000 um and 100 um lines of the widest finger, the
# widest finger at 14.5 um from the taps, the most fingers on a line, the
# most columns, the longest gate
lappend sweep {*}{
    sw_n5v_w100_l050_nf10_c2      switch_array {-type nfet_g5v0d10v5 -w 100 -l 0.5 -nf 10 -columns 2}
    sw_p5v_w100_l050_nf10_c1      switch_array {-type pfet_g5v0d10v5 -w 100 -l 0.5 -nf 10 -columns 1}
    sw_p5v_w26p34_l050_nf37_c1    switch_array {-type pfet_g5v0d10v5 -w 26.34 -l 0.5 -nf 37 -columns 1}
    sw_nvt_w100_l050_nf1_c2_iso   switch_array {-type nfet_03v3_nvt -w 100 -l 0.5 -nf 1 -columns 2 -isolated 1}
    sw_n5v_w042_l050_nf400_c2     switch_array {-type nfet_g5v0d10v5 -w 0.42 -l 0.5 -nf 400 -columns 2}
    sw_p5v_w042_l050_nf400_c1     switch_array {-type pfet_g5v0d10v5 -w 0.42 -l 0.5 -nf 400 -columns 1}
    sw_n5v_w042_l050_nf1_c16      switch_array {-type nfet_g5v0d10v5 -w 0.42 -l 0.5 -nf 1 -columns 16}
    sw_p5v_w042_l050_nf1_c16      switch_array {-type pfet_g5v0d10v5 -w 0.42 -l 0.5 -nf 1 -columns 16}
    sw_nvt_w042_l050_nf1_c16_iso  switch_array {-type nfet_03v3_nvt -w 0.42 -l 0.5 -nf 1 -columns 16 -isolated 1}
    sw_n5v_w2_l20_nf2_c2          switch_array {-type nfet_g5v0d10v5 -w 2 -l 20 -nf 2 -columns 2}
    sw_p5v_w2_l20_nf2_c2          switch_array {-type pfet_g5v0d10v5 -w 2 -l 20 -nf 2 -columns 2}
    sw_nvt_w2_l0905_nf2_c2_iso    switch_array {-type nfet_03v3_nvt -w 2 -l 0.905 -nf 2 -columns 2 -isolated 1}
}

# ratioed mirrors: smallest unit of each type, the reference 3:4 of the
# matching bench in both placements, the comparators' 3:4 and the bias
# core's 1:8 of either type, with and without a ring
lappend sweep {*}{
    mr_n5v_w042_l050_nf2_r1to1        mirror {-type nfet_g5v0d10v5 -w 0.42 -l 0.5 -nf 2 -ratio 1:1}
    mr_p5v_w042_l050_nf2_r1to1        mirror {-type pfet_g5v0d10v5 -w 0.42 -l 0.5 -nf 2 -ratio 1:1}
    mr_nvt_w042_l050_nf2_r1to1        mirror {-type nfet_03v3_nvt -w 0.42 -l 0.5 -nf 2 -ratio 1:1}
    mr_n5v_w5_l5_nf2_r3to4_cc         mirror {-type nfet_g5v0d10v5 -w 5 -l 5 -nf 2 -ratio 3:4 -placement centroid}
    mr_n5v_w5_l5_nf2_r3to4_id         mirror {-type nfet_g5v0d10v5 -w 5 -l 5 -nf 2 -ratio 3:4 -placement interdigitated}
    mr_p5v_w5_l5_nf2_r4to3_cc_ring    mirror {-type pfet_g5v0d10v5 -w 5 -l 5 -nf 2 -ratio 4:3 -placement centroid -guard 1}
    mr_n5v_w3_l3_nf2_r1to8_cc         mirror {-type nfet_g5v0d10v5 -w 3 -l 3 -nf 2 -ratio 1:8 -placement centroid}
    mr_p5v_w3_l3_nf2_r1to8_cc_ring    mirror {-type pfet_g5v0d10v5 -w 3 -l 3 -nf 2 -ratio 1:8 -placement centroid -guard 1}
    mr_nvt_w2_l090_nf2_r3to4_cc_ring  mirror {-type nfet_03v3_nvt -w 2 -l 0.9 -nf 2 -ratio 3:4 -placement centroid -guard 1}
    mr_n5v_w2_l1_nf4_r2to2_cc_ring    mirror {-type nfet_g5v0d10v5 -w 2 -l 1 -nf 4 -ratio 2:2 -placement centroid -guard 1}
}

# mirror edges: widest finger on a tap row and in a ring of a long row,
# the widest finger, a native branch at its 100 um line, the longest gates,
# the most fingers, the most units and the ratio turned round
lappend sweep {*}{
    mr_n5v_w12p48_l050_nf2_r1to16         mirror {-type nfet_g5v0d10v5 -w 12.48 -l 0.5 -nf 2 -ratio 1:16}
    mr_p5v_w25p26_l050_nf2_r1to16_ring    mirror {-type pfet_g5v0d10v5 -w 25.26 -l 0.5 -nf 2 -ratio 1:16 -guard 1}
    mr_n5v_w100_l050_nf2_r1to1_ring       mirror {-type nfet_g5v0d10v5 -w 100 -l 0.5 -nf 2 -ratio 1:1 -guard 1}
    mr_nvt_w12p48_l050_nf2_r1to4          mirror {-type nfet_03v3_nvt -w 12.48 -l 0.5 -nf 2 -ratio 1:4}
    mr_n5v_w042_l20_nf2_r3to4_cc          mirror {-type nfet_g5v0d10v5 -w 0.42 -l 20 -nf 2 -ratio 3:4 -placement centroid}
    mr_p5v_w042_l20_nf2_r3to4_cc          mirror {-type pfet_g5v0d10v5 -w 0.42 -l 20 -nf 2 -ratio 3:4 -placement centroid}
    mr_nvt_w042_l0905_nf2_r3to4_cc        mirror {-type nfet_03v3_nvt -w 0.42 -l 0.905 -nf 2 -ratio 3:4 -placement centroid}
    mr_n5v_w042_l050_nf200_r1to1          mirror {-type nfet_g5v0d10v5 -w 0.42 -l 0.5 -nf 200 -ratio 1:1}
    mr_p5v_w042_l050_nf12_r16to16_cc_ring mirror {-type pfet_g5v0d10v5 -w 0.42 -l 0.5 -nf 12 -ratio 16:16 -placement centroid -guard 1}
    mr_p5v_w042_l050_nf2_r16to1           mirror {-type pfet_g5v0d10v5 -w 0.42 -l 0.5 -nf 2 -ratio 16:1}
}

# common-centroid pairs: smallest of each type, the reference NMOS pair of
# the matching bench (eight times the paper's 8 um by 1 um inputs) and the
# PMOS pair at fourteen times, in both patterns
lappend sweep {*}{
    cp_n5v_w042_l050_nf1_abba     cc_pair {-type nfet_g5v0d10v5 -w 0.42 -l 0.5 -nf 1 -pattern abba}
    cp_p5v_w042_l050_nf1_abba     cc_pair {-type pfet_g5v0d10v5 -w 0.42 -l 0.5 -nf 1 -pattern abba}
    cp_nvt_w042_l050_nf1_abba     cc_pair {-type nfet_03v3_nvt -w 0.42 -l 0.5 -nf 1 -pattern abba}
    cp_n5v_w042_l050_nf1_quad     cc_pair {-type nfet_g5v0d10v5 -w 0.42 -l 0.5 -nf 1 -pattern quad}
    cp_n5v_w8_l2_nf2_abba         cc_pair {-type nfet_g5v0d10v5 -w 8 -l 2 -nf 2 -pattern abba}
    cp_n5v_w8_l2_nf2_quad         cc_pair {-type nfet_g5v0d10v5 -w 8 -l 2 -nf 2 -pattern quad}
    cp_p5v_w14_l2_nf2_abba        cc_pair {-type pfet_g5v0d10v5 -w 14 -l 2 -nf 2 -pattern abba}
    cp_p5v_w14_l2_nf2_quad        cc_pair {-type pfet_g5v0d10v5 -w 14 -l 2 -nf 2 -pattern quad}
    cp_nvt_w5_l090_nf2_abba       cc_pair {-type nfet_03v3_nvt -w 5 -l 0.9 -nf 2 -pattern abba}
}

# pair edges: the widest finger, the widest at twenty fingers in a row and
# in a quad, the most fingers, the 1000 um and native 100 um lines, the
# longest gates
lappend sweep {*}{
    cp_n5v_w100_l050_nf1_abba      cc_pair {-type nfet_g5v0d10v5 -w 100 -l 0.5 -nf 1 -pattern abba}
    cp_p5v_w23p64_l050_nf20_abba   cc_pair {-type pfet_g5v0d10v5 -w 23.64 -l 0.5 -nf 20 -pattern abba}
    cp_n5v_w11p3_l050_nf20_quad    cc_pair {-type nfet_g5v0d10v5 -w 11.3 -l 0.5 -nf 20 -pattern quad}
    cp_n5v_w042_l050_nf100_abba    cc_pair {-type nfet_g5v0d10v5 -w 0.42 -l 0.5 -nf 100 -pattern abba}
    cp_n5v_w5_l050_nf100_abba      cc_pair {-type nfet_g5v0d10v5 -w 5 -l 0.5 -nf 100 -pattern abba}
    cp_nvt_w10_l050_nf5_quad       cc_pair {-type nfet_03v3_nvt -w 10 -l 0.5 -nf 5 -pattern quad}
    cp_n5v_w042_l20_nf1_quad       cc_pair {-type nfet_g5v0d10v5 -w 0.42 -l 20 -nf 1 -pattern quad}
    cp_p5v_w042_l20_nf1_abba       cc_pair {-type pfet_g5v0d10v5 -w 0.42 -l 20 -nf 1 -pattern abba}
    cp_nvt_w042_l0905_nf1_abba     cc_pair {-type nfet_03v3_nvt -w 0.42 -l 0.905 -nf 1 -pattern abba}
}

# MIM capacitors: the smallest, the 0.2 pF comparator feedback capacitor,
# the largest and the thinnest at the longest side that capm.6 allows
lappend sweep {*}{
    mim_w1_l1                 mimcap     {-w 1 -l 1}
    mim_w9p85_l9p85           mimcap     {-w 9.85 -l 9.85}
    mim_w30_l30               mimcap     {-w 30 -l 30}
    mim_w1_l20                mimcap     {-w 1 -l 20}
}

# precision resistors: the smallest, the 0.5 MOhm comparator and bias
# resistor, one of each middle width and 40 MOhm for a 50 nA load at 2 V
lappend sweep {*}{
    xres_w035_sq2             xres {-w 0.35 -squares 2}
    xres_w069_sq230           xres {-w 0.69 -squares 230}
    xres_w141_sq50            xres {-w 1.41 -squares 50}
    xres_w285_sq10            xres {-w 2.85 -squares 10}
    xres_w035_sq15494_s100    xres {-w 0.35 -squares 15494 -segment 100}
}

# resistor edges: the widest body folded and as one square, the most
# segments, the longest segments and the most squares
lappend sweep {*}{
    xres_w573_sq20            xres {-w 5.73 -squares 20}
    xres_w573_sq1             xres {-w 5.73 -squares 1}
    xres_w035_sq571_s1        xres {-w 0.35 -squares 571 -segment 1}
    xres_w035_sq2000_s100     xres {-w 0.35 -squares 2000 -segment 100}
    xres_w035_sq57142_s100    xres {-w 0.35 -squares 57142 -segment 100}
}

# res_high_po: the smallest, the comparators' 0.5 MOhm feedback resistor
# and one of each middle width
lappend sweep {*}{
    hres_w035_sq2             hres {-w 0.35 -squares 2}
    hres_w035_sq1405_s45      hres {-w 0.35 -squares 1405 -segment 45}
    hres_w069_sq100           hres {-w 0.69 -squares 100}
    hres_w141_sq50            hres {-w 1.41 -squares 50}
    hres_w285_sq10            hres {-w 2.85 -squares 10}
}

# res_high_po edges, as for res_xhigh_po
lappend sweep {*}{
    hres_w573_sq20            hres {-w 5.73 -squares 20}
    hres_w573_sq1             hres {-w 5.73 -squares 1}
    hres_w035_sq571_s1        hres {-w 0.35 -squares 571 -segment 1}
    hres_w035_sq2000_s100     hres {-w 0.35 -squares 2000 -segment 100}
    hres_w035_sq57142_s100    hres {-w 0.35 -squares 57142 -segment 100}
}

# mirrors whose dummy contacts broke npc.2 before each dummy got one cut
# at its outer end: each device type, both placements, rings, a long row
# and a short one
lappend sweep {*}{
    mr_n5v_w042_l077_nf100_r1to1           mirror  {-type nfet_g5v0d10v5 -w 0.42 -l 0.77 -nf 100 -ratio 1:1}
    mr_n5v_w2_l0705_nf28_r3to4_cc          mirror  {-type nfet_g5v0d10v5 -w 2 -l 0.705 -nf 28 -ratio 3:4 -placement centroid}
    mr_p5v_w042_l0685_nf16_r4to3_ring      mirror  {-type pfet_g5v0d10v5 -w 0.42 -l 0.685 -nf 16 -ratio 4:3 -guard 1}
    mr_p5v_w1_l0705_nf28_r4to3_cc_ring     mirror  {-type pfet_g5v0d10v5 -w 1 -l 0.705 -nf 28 -ratio 4:3 -placement centroid -guard 1}
    mr_nvt_w042_l0655_nf100_r1to1          mirror  {-type nfet_03v3_nvt -w 0.42 -l 0.655 -nf 100 -ratio 1:1}
    mr_nvt_w084_l0685_nf16_r3to4_cc_ring   mirror  {-type nfet_03v3_nvt -w 0.84 -l 0.685 -nf 16 -ratio 3:4 -placement centroid -guard 1}
    mr_n5v_w042_l075_nf12_r1to1            mirror  {-type nfet_g5v0d10v5 -w 0.42 -l 0.75 -nf 12 -ratio 1:1}
}

# gate lengths between the round values in rows of more than a hundred
# fingers, for every generator that draws gate contacts
lappend sweep {*}{
    n5v_w042_l053_nf120                mos          {-type nfet_g5v0d10v5 -w 0.42 -l 0.53 -nf 120}
    p5v_w042_l056_nf120_ring           mos          {-type pfet_g5v0d10v5 -w 0.42 -l 0.56 -nf 120 -guard 1}
    nvt_w042_l059_nf120                mos          {-type nfet_03v3_nvt -w 0.42 -l 0.59 -nf 120}
    n5v_w042_l062_nf120_ring           mos          {-type nfet_g5v0d10v5 -w 0.42 -l 0.62 -nf 120 -guard 1}
    p5v_w042_l065_nf120                mos          {-type pfet_g5v0d10v5 -w 0.42 -l 0.65 -nf 120}
    nvt_w042_l068_nf120_ring           mos          {-type nfet_03v3_nvt -w 0.42 -l 0.68 -nf 120 -guard 1}
    n5v_w042_l071_nf120                mos          {-type nfet_g5v0d10v5 -w 0.42 -l 0.71 -nf 120}
    p5v_w042_l074_nf120_ring           mos          {-type pfet_g5v0d10v5 -w 0.42 -l 0.74 -nf 120 -guard 1}
    nvt_w042_l077_nf120                mos          {-type nfet_03v3_nvt -w 0.42 -l 0.77 -nf 120}
    n5v_w042_l080_nf120_ring           mos          {-type nfet_g5v0d10v5 -w 0.42 -l 0.8 -nf 120 -guard 1}
    p5v_w042_l083_nf120                mos          {-type pfet_g5v0d10v5 -w 0.42 -l 0.83 -nf 120}
    nvt_w042_l086_nf120_ring           mos          {-type nfet_03v3_nvt -w 0.42 -l 0.86 -nf 120 -guard 1}
    n5v_w042_l089_nf120                mos          {-type nfet_g5v0d10v5 -w 0.42 -l 0.89 -nf 120}
    sw_p5v_w042_l053_nf120_c1          switch_array {-type pfet_g5v0d10v5 -w 0.42 -l 0.53 -nf 120 -columns 1}
    sw_nvt_w042_l056_nf120_c1          switch_array {-type nfet_03v3_nvt -w 0.42 -l 0.56 -nf 120 -columns 1}
    sw_n5v_w042_l059_nf120_c1          switch_array {-type nfet_g5v0d10v5 -w 0.42 -l 0.59 -nf 120 -columns 1}
    sw_p5v_w042_l062_nf120_c1          switch_array {-type pfet_g5v0d10v5 -w 0.42 -l 0.62 -nf 120 -columns 1}
    sw_nvt_w042_l065_nf120_c1          switch_array {-type nfet_03v3_nvt -w 0.42 -l 0.65 -nf 120 -columns 1}
    sw_n5v_w042_l068_nf120_c1          switch_array {-type nfet_g5v0d10v5 -w 0.42 -l 0.68 -nf 120 -columns 1}
    sw_p5v_w042_l071_nf120_c1          switch_array {-type pfet_g5v0d10v5 -w 0.42 -l 0.71 -nf 120 -columns 1}
    sw_nvt_w042_l074_nf120_c1          switch_array {-type nfet_03v3_nvt -w 0.42 -l 0.74 -nf 120 -columns 1}
    sw_n5v_w042_l077_nf120_c1          switch_array {-type nfet_g5v0d10v5 -w 0.42 -l 0.77 -nf 120 -columns 1}
    sw_p5v_w042_l080_nf120_c1          switch_array {-type pfet_g5v0d10v5 -w 0.42 -l 0.8 -nf 120 -columns 1}
    sw_nvt_w042_l083_nf120_c1          switch_array {-type nfet_03v3_nvt -w 0.42 -l 0.83 -nf 120 -columns 1}
    sw_n5v_w042_l086_nf120_c1          switch_array {-type nfet_g5v0d10v5 -w 0.42 -l 0.86 -nf 120 -columns 1}
    sw_p5v_w042_l089_nf120_c1          switch_array {-type pfet_g5v0d10v5 -w 0.42 -l 0.89 -nf 120 -columns 1}
    mr_nvt_w042_l053_nf16_r3to4_cc_ring mirror       {-type nfet_03v3_nvt -w 0.42 -l 0.53 -nf 16 -ratio 3:4 -placement centroid -guard 1}
    mr_n5v_w042_l056_nf16_r3to4        mirror       {-type nfet_g5v0d10v5 -w 0.42 -l 0.56 -nf 16 -ratio 3:4}
    mr_p5v_w042_l059_nf16_r3to4_cc     mirror       {-type pfet_g5v0d10v5 -w 0.42 -l 0.59 -nf 16 -ratio 3:4 -placement centroid}
    mr_nvt_w042_l062_nf16_r3to4_ring   mirror       {-type nfet_03v3_nvt -w 0.42 -l 0.62 -nf 16 -ratio 3:4 -guard 1}
    mr_n5v_w042_l065_nf16_r3to4_cc     mirror       {-type nfet_g5v0d10v5 -w 0.42 -l 0.65 -nf 16 -ratio 3:4 -placement centroid}
    mr_p5v_w042_l068_nf16_r3to4        mirror       {-type pfet_g5v0d10v5 -w 0.42 -l 0.68 -nf 16 -ratio 3:4}
    mr_nvt_w042_l071_nf16_r3to4_cc_ring mirror       {-type nfet_03v3_nvt -w 0.42 -l 0.71 -nf 16 -ratio 3:4 -placement centroid -guard 1}
    mr_n5v_w042_l074_nf16_r3to4        mirror       {-type nfet_g5v0d10v5 -w 0.42 -l 0.74 -nf 16 -ratio 3:4}
    mr_p5v_w042_l077_nf16_r3to4_cc     mirror       {-type pfet_g5v0d10v5 -w 0.42 -l 0.77 -nf 16 -ratio 3:4 -placement centroid}
    mr_nvt_w042_l080_nf16_r3to4_ring   mirror       {-type nfet_03v3_nvt -w 0.42 -l 0.8 -nf 16 -ratio 3:4 -guard 1}
    mr_n5v_w042_l083_nf16_r3to4_cc     mirror       {-type nfet_g5v0d10v5 -w 0.42 -l 0.83 -nf 16 -ratio 3:4 -placement centroid}
    mr_p5v_w042_l086_nf16_r3to4        mirror       {-type pfet_g5v0d10v5 -w 0.42 -l 0.86 -nf 16 -ratio 3:4}
    mr_nvt_w042_l089_nf16_r3to4_cc_ring mirror       {-type nfet_03v3_nvt -w 0.42 -l 0.89 -nf 16 -ratio 3:4 -placement centroid -guard 1}
    cp_n5v_w042_l053_nf26_abba         cc_pair      {-type nfet_g5v0d10v5 -w 0.42 -l 0.53 -nf 26 -pattern abba}
    cp_p5v_w042_l056_nf26_abba         cc_pair      {-type pfet_g5v0d10v5 -w 0.42 -l 0.56 -nf 26 -pattern abba}
    cp_nvt_w042_l059_nf26_abba         cc_pair      {-type nfet_03v3_nvt -w 0.42 -l 0.59 -nf 26 -pattern abba}
    cp_n5v_w042_l062_nf26_abba         cc_pair      {-type nfet_g5v0d10v5 -w 0.42 -l 0.62 -nf 26 -pattern abba}
    cp_p5v_w042_l065_nf26_abba         cc_pair      {-type pfet_g5v0d10v5 -w 0.42 -l 0.65 -nf 26 -pattern abba}
    cp_nvt_w042_l068_nf26_abba         cc_pair      {-type nfet_03v3_nvt -w 0.42 -l 0.68 -nf 26 -pattern abba}
    cp_n5v_w042_l071_nf26_abba         cc_pair      {-type nfet_g5v0d10v5 -w 0.42 -l 0.71 -nf 26 -pattern abba}
    cp_p5v_w042_l074_nf26_abba         cc_pair      {-type pfet_g5v0d10v5 -w 0.42 -l 0.74 -nf 26 -pattern abba}
    cp_nvt_w042_l077_nf26_abba         cc_pair      {-type nfet_03v3_nvt -w 0.42 -l 0.77 -nf 26 -pattern abba}
    cp_n5v_w042_l080_nf26_abba         cc_pair      {-type nfet_g5v0d10v5 -w 0.42 -l 0.8 -nf 26 -pattern abba}
    cp_p5v_w042_l083_nf26_abba         cc_pair      {-type pfet_g5v0d10v5 -w 0.42 -l 0.83 -nf 26 -pattern abba}
    cp_nvt_w042_l086_nf26_abba         cc_pair      {-type nfet_03v3_nvt -w 0.42 -l 0.86 -nf 26 -pattern abba}
    cp_n5v_w042_l089_nf26_abba         cc_pair      {-type nfet_g5v0d10v5 -w 0.42 -l 0.89 -nf 26 -pattern abba}
}

# the configuration that signs off a cell: the bench cells in primitives,
# the rest by generator family
proc sweep_configuration {cell generator} {
    set references {sw_n5v_w7_l050_nf8_c2 sw_p5v_w11_l050_nf8_c4 mr_n5v_w5_l5_nf2_r3to4_cc cp_n5v_w8_l2_nf2_abba}
    set families {
        mos          transistors
        guard_ring   transistors
        switch_array switches
        mirror       matched
        cc_pair      matched
        mimcap       passives
        xres         passives
        hres         passives
    }
    if {$cell in $references} {
        return primitives
    }
    if {![dict exists $families $generator]} {
        error "no configuration signs off $generator cells"
    }
    return [dict get $families $generator]
}
