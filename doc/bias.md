# Bias

The bias (`bias`) sets the currents of both comparators from one supply-independent reference, after Figure 4 of the unbalanced-biased comparator paper. M21 and M22 carry equal currents into the diode M25 and into M24, which is eight times wider and has R in its source, so IR = ηVT ln 8 / R. Every output is a multiple of one unit of IR / 2: COMP1 takes 3 and 4 units into IBN1 and IBN2, and COMP2 takes 6 units into IBP2 and sinks 4.5 units from IBP1. The schematic is `xschem/bias.sch`, the layout is drawn from Arotile primitives by `design/bias.tcl`, and the cell is listed in `signoff/rectifier.toml`, clean in DRC and LVS (24,630 um²).

## Circuit

The core departs from Figure 4 in three ways, each for the wake-up supply at ss_cold, where a pfet diode at tens of nA needs about 0.96 V even at W/L = 320 (design review finding 14).

1. No PMOS is diode-connected. A diode on M22 would stack that voltage on M24's drain and R, which add about 0.16 V (finding 7), so the core would need more than 1.1 V. The PMOS gates (PG) are instead driven by MF, an NMOS source follower from M24's drain (A) in an isolated p-well with its body on its source, so that PG sits one VGS under A and can fall to ground at a low supply. M23 feeds MF, so that the follower can only hold PG up while the PMOS conduct, and RF loads it to ground. With M23 off, RF pulls PG down and turns every PMOS on, so the core has no state without current and needs no start-up device. The leakage devices ML1 and ML2 of the paper are therefore not drawn.
2. The core runs at IR of about 62 nA with R of 530 squares (1.37 MOhm at tt) instead of 150 nA at 0.5 MOhm. This keeps the units at the currents that the comparators were sized for and saves 0.18 uA.
3. Every long PMOS (L = 3 um) feeding a comparator, and M21, sits under a short cascode (L = 0.5 um) whose gate PGC is a tap of RF 14 % below PG. The short device's lower threshold leaves the long one about 0.1 to 0.2 V of drain, so each long device works at nearly the same drain voltage as M22, which keeps the output ratios and IR independent of VDD. The cascodes also keep the drain capacitance of the 360 to 720 um wide sources off the comparators' first-stage outputs: with the long devices' drains on those nodes, the comparators turned off in 5.8 and 10.1 us at tt (the comparator bench fed from an earlier layout), and with cascodes 20 um wide per unit in 3.6 and 3.9 us (`studies/bias_comparators.toml` on a later one). Neither layout is kept.

| Device | Cell | Size |
|---|---|---|
| M21, M22 | `cp_p5v_w20_l3_nf6_abba` | pfet_g5v0d10v5, 240 um / 3 um each |
| M21's cascode | `p5v_w20_l050_nf2_ring` | pfet_g5v0d10v5, 40 um / 0.5 um |
| M25 and the IBP1 sink | `mr_n5v_w2_l4_nf2_r4to9_cc` | nfet_g5v0d10v5, 16 um and 36 um / 4 um |
| M24 | `n5v_w8_l4_nf16` | nfet_g5v0d10v5, 128 um / 4 um |
| R | `xres_w035_sq530` | res_xhigh_po, 530 squares |
| M23 | `p5v_w20_l3_nf12_ring` | pfet_g5v0d10v5, 240 um / 3 um |
| MF | `n5v_w8_l1_nf1_iso` | nfet_g5v0d10v5, 8 um / 1 um, isolated p-well |
| RF | `xres_w035_sq1400`, `xres_w035_sq8600_s60` | res_xhigh_po, 1,400 and 8,600 squares, tapped for PGC |
| IBN1, IBN2, IBP2 sources | `p5v_w20_l3_nf18_ring`, `_nf24_ring`, `_nf36_ring` | pfet_g5v0d10v5, 360, 480 and 720 um / 3 um |
| their cascodes | `p5v_w5_l050_nf3_ring`, `_nf4_ring`, `_nf6_ring` | pfet_g5v0d10v5, 15, 20 and 30 um / 0.5 um |

COMP1's sources lie side by side in one row, and M21 and M22 form a common-centroid pair. The nets NS (the top of R), PG, PGC, NG and A are labelled in the layout, so that a testbench can probe them on the extracted netlist.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | VOUT outside the block |
| GND | ground | ground and substrate |
| IBN1 | sources 3 units | COMP1's first-stage load |
| IBN2 | sources 4 units | COMP1's input diode |
| IBP1 | sinks 4.5 units | COMP2's input diode |
| IBP2 | sources 6 units | COMP2's first-stage load |

## Testbenches

`xschem/tb_bias.sch` (bench `bias`) holds every output at half the supply and prints the four currents and the errors of IBN2 : IBN1 and IBP2 : IBP1 against 4 : 3 (ratio_n_pct, ratio_p_pct). A second copy has its supply ramped from 0 V to 2 V over 40 ms, and wake_ir_v is the supply at the last time that the voltage across R lies more than 10 % under its value at the end. The ramp of 0.05 V/ms is faster than a cold start, which brings VOUT from 0.9 to 1.0 V in about 3 ms. `tests/bias_bench.test.tcl` runs the bench on a behavioural stand-in of known currents, ratios of each sign and known wake-up edges, and on cases that must stop the run. `tests/comparator_bench.test.tcl` runs the study bench `xschem/tb_biased.sch` on the comparators' stand-ins in the same way. A DC sweep of VDD is not used, because in a run on an earlier layout of this bias it jumped at 1.8 V and ss_cold to a solution with R's top 0.84 V below ground.

`xschem/tb_bias_start.sch` (bench `bias_start`) holds two copies of the bias, each from its own supply and with every output held at half that supply. The first supply rises from 0 V at 32 V/s to 1.2 V, which is about the rate at which the passive start raises VDD. The second sits at 0.3 V, with every node at its operating point there, and steps to 1.2 V within 1 us at 1 ms, because a restart begins from a partly discharged supply. Both then stay at 1.2 V until 50 ms, so that IR has settled when its final value is read across R. t_ramp_ms and t_step_us are the times from the start of the ramp and from the step after which IR stays at or above 90 % of its final value, and v_ramp_v is the ramp's supply at t_ramp_ms. A copy whose IR falls back under 90 %, ends with less than 1 mV across R or cannot be read stops the run. The bench carries the same runaway and supply guards as `bias`, and no specification row judges its figures yet. `tests/bias_start_bench.test.tcl` runs it on a behavioural stand-in whose IR climbs linearly from a known supply, with plateaus and dips on either side of 90 %, and on cases that must stop the run.

`xschem/tb_quiescent.sch` (bench `quiescent`) holds three copies of the bias and both comparators at VDD = vdd with VS at 0.25, 0.5 and 0.75 vdd, each from its own supply, and prints iq_ua, the largest current into VDD. It is an operating point, because the VNEG keeper that the averaging over ten keeper periods is meant for is not built yet. `tests/quiescent_bench.test.tcl` runs it on behavioural stand-ins of known current, with the largest current at each of the three points in turn, just past the limit, and with a missing current, which must stop the run.

`make agree` runs `scripts/quiescent_agree.tcl` on signoff's values, which holds the tt figure to a hand calculation within 0.75 to 1.33 of it. By hand, IR = 1.4 VT ln 8 / R = 55.0 nA with R of 530 squares at 2580.8 Ohm each. With VS at 0.25 vdd the supply carries the core's 4 units, COMP1's 3 and 4, and COMP2's 4.5 through its input diode, while COMP2's 6 units stop because its input device is off. RF adds (2 - 0.8 V) / 25.8 MOhm = 46.5 nA, so the sum is 0.473 uA.

## Results

The figures are those of `signoff run signoff/rectifier.toml` on the extracted netlists of cb0a764 (build/signoff/rectifier/spec/values.csv), except the comparators fed from the bias, which come from `signoff sim studies/bias_comparators.toml biased --corner NAME` on the same commit.

| Figure | Budget | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| iq_ua, quiescent row | at most 2 uA | 0.532 uA | 0.372 uA | 0.726 uA |
| IBN1 | 3 units | 93.3 nA | 65.0 nA | 127.3 nA |
| IBN2 | 4 units | 124.4 nA | 86.7 nA | 169.8 nA |
| IBP1 | 4.5 units | 142.3 nA | 98.8 nA | 195.1 nA |
| IBP2 | 6 units | 186.5 nA | 130.1 nA | 254.6 nA |
| ratio_n | within 2 % | 0.00 % | 0.00 % | 0.00 % |
| ratio_p | within 2 % | -1.69 % | -1.23 % | -2.11 % |
| wake_ir, IR within 10 % | 0.95, 1.0 and 0.8 V | 0.811 V | 0.999 V | 0.654 V |
| COMP1 fed from the bias, wake-up | 0.95, 1.0 and 0.8 V | 0.58 V | 0.86 V | 0.31 V |
| COMP2 fed from the bias, wake-up | 0.95, 1.05 and 0.8 V | 0.66 V | 0.92 V | 0.67 V |
| COMP1 fed from the bias, turn-off delay | at most 3 us | 2.72 us | 3.69 us | 2.05 us |
| COMP2 fed from the bias, turn-off delay | at most 3 us | 2.71 us | 3.20 us | 2.37 us |

The hand calculation gives 0.889 of the simulated 0.532 uA at tt. The currents rise 1.36 times from tt to ff_hot, which is within the quiescent row with room for the keeper, the AWAKE detector and the MB2 gate resistor. The library that signoff simulates gives res_xhigh_po no temperature coefficient, so at ff_hot R is only the low corner. With the body's tc1 of -1.47e-3 applied, R is about 9 % lower at 85 C and the current about 9 % higher, about 0.79 uA. At ss_cold it is about 10 % higher, which lowers the current and the PMOS gate drive it needs, so the wake-up figure can only improve.

COMP1's ratio is exact to rounding because its two sources are one structure at one drain voltage. COMP2's IBP1 comes from an NMOS sink whose drain sits near 1.0 V against 0.6 V on M25, and its drain conductance makes the ratio 1.2 to 2.1 % short. The row misses at ff_hot and stays on `signoff/pending`. The error moves COMP2's built-in offset by about 0.7 mV.

The bias reaches IR within 10 % at 0.999 V at ss_cold, 1 mV inside its budget, because the PMOS need most of the supply there. Both comparators fed from the bias switch correctly well inside their budgets. Their turn-off delays meet 3 us at tt and ff_hot but not at ss_cold, where the bias law's ideal sources give 2.35 us. The bias gives more current there than the law (21.7 against 18.4 nA per unit), so the likely cause is the capacitance that the cascodes still add on the first-stage outputs. The miss is listed on `signoff/pending` and must be met before the conversion bench relies on it. The rectifier's comparator bench keeps the bias law, because the same bench fed from the bias takes about seven minutes a corner.

## Not covered yet

The offset bench still feeds the comparators from the bias law, so the mismatch of the bias's sources is not in the offset spread. The bias has no CACE datasheet and no run at the corner crossings yet, and the bias_ratio_inverted fault comes with the rectifier's layout and conversion bench.
