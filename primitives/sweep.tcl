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
    sw_n5v_w4_l050_nf4_c5         switch_array {-type nfet_g5v0d10v5 -w 4 -l 0.5 -nf 4 -columns 5}
    sw_p5v_w2_l050_nf2_c1         switch_array {-type pfet_g5v0d10v5 -w 2 -l 0.5 -nf 2 -columns 1}
    sw_p5v_w4_l050_nf4_c2         switch_array {-type pfet_g5v0d10v5 -w 4 -l 0.5 -nf 4 -columns 2}
    sw_p5v_w10_l050_nf8_c4        switch_array {-type pfet_g5v0d10v5 -w 10 -l 0.5 -nf 8 -columns 4}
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
