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
