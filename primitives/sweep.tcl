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
