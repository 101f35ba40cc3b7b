# Bias

The bias (`bias`) sets the currents of both comparators from one supply-independent reference, after Figure 4 of the unbalanced-biased comparator paper. M21 and M22 carry equal currents into the diode M25 and into M24, which is eight times wider and has R in its source, so IR = ηVT ln 8 / R. Every output is a multiple of one unit of IR / 2: COMP1 takes 3 and 4 units into IBN1 and IBN2, and COMP2 takes 6 units into IBP2 and sinks 4.5 units from IBP1. The schematic is `xschem/bias.sch`, the layout is drawn from Arotile primitives by `design/bias.tcl`, and the cell is listed in `signoff/rectifier.toml`, clean in DRC and LVS (37,215 um²).

## Circuit

The core departs from Figure 4 in four ways. The first three serve the wake-up supply at ss_cold, where a pfet diode at tens of nA needs about 0.96 V even at W/L = 320 (design review finding 14).

1. No PMOS is diode-connected. A diode on M22 would stack that voltage on M24's drain and R, which add about 0.16 V (finding 7), so the core would need more than 1.1 V. The PMOS gates (PG) are instead driven by MF, an NMOS source follower from M24's drain (A) in an isolated p-well with its body on its source, so that PG sits one VGS under A and can fall to ground at a low supply. M23 feeds MF, so that the follower can only hold PG up while the PMOS conduct, and RF loads it to ground. With M23 off, RF pulls PG down and turns every PMOS on, so the core has no state without current and needs no start-up device. The leakage devices ML1 and ML2 of the paper are therefore not drawn.
2. The core runs at IR of about 60 nA with R of 530 squares (1.37 MOhm at tt) instead of 150 nA at 0.5 MOhm. This keeps the units at the currents that the comparators were sized for and saves 0.18 uA.
3. Every long PMOS (L = 3 um) feeding a comparator, and M21, sits under a short cascode (L = 0.5 um) whose gate PGC is a tap of RF 14 % below PG. The short device's lower threshold leaves the long one about 0.1 to 0.2 V of drain, so each long device works at nearly the same drain voltage as M22, which keeps the output ratios and IR independent of VDD. The cascodes also keep the drain capacitance of the 360 to 720 um wide sources off the comparators' first-stage outputs: with the long devices' drains on those nodes, the comparators turned off in 5.8 and 10.1 us at tt (the comparator bench fed from an earlier layout), and with cascodes 20 um wide per unit in 3.6 and 3.9 us (`studies/bias_comparators.toml` on a later one). Neither layout is kept. This holds at the tt, ss and ff corners. At the kit's fs corner, hot and also cold at 2.0 V, A reaches VDD, the loop loses its gain and the output currents rise with VDD.
4. The loop from A through MF to PG and the PMOS pair back to A is compensated by MIM capacitors. CC (1.82 pF) from A to PG carries A's swing past the follower at high frequency, so the pole of PG, which RF and the PMOS gates set, drops out of the loop. CA (three cells, 5.46 pF) from A to ground makes A the dominant pole. The capacitors go to ground and not to VDD, because a capacitor from A to VDD lifts A with the supply and holds the PMOS off while VDD rises (finding 51). To the same end RF is 3,000 squares, which gives MF about three times the current of the earlier 10,000 squares, and M23 is short (L = 0.5 um).

M24, M25 and the IBP1 sink are 8 um long. The sink's drain sits near 1.0 V against about 0.6 V on M25, and at L = 4 um its drain conductance left IBP2 : IBP1 up to 2.1 % under 4 : 3. R is drawn in two segments of about 265 squares, and RF in 24 segments (420 squares to the PGC tap in six, 2,580 below it in sixteen), so that the bias holds 24 res_xhigh_po segments instead of 79.

| Device | Cell | Size |
|---|---|---|
| M21, M22 | `cp_p5v_w20_l3_nf6_abba` | pfet_g5v0d10v5, 240 um / 3 um each |
| M21's cascode | `p5v_w20_l050_nf2_ring` | pfet_g5v0d10v5, 40 um / 0.5 um |
| M25 and the IBP1 sink | `mr_n5v_w2_l8_nf2_r4to9_cc` | nfet_g5v0d10v5, 16 um and 36 um / 8 um |
| M24 | `n5v_w8_l8_nf16` | nfet_g5v0d10v5, 128 um / 8 um |
| R | `xres_w035_sq530_s100` | res_xhigh_po, 530 squares in two segments |
| M23 | `p5v_w20_l050_nf13_ring` | pfet_g5v0d10v5, 260 um / 0.5 um |
| MF | `n5v_w8_l1_nf1_iso` | nfet_g5v0d10v5, 8 um / 1 um, isolated p-well |
| RF | `xres_w035_sq420`, `xres_w035_sq2580_s60` | res_xhigh_po, 420 and 2,580 squares, tapped between them for PGC |
| CC | `mim_w30_l30` | cap_mim_m3_1, 30 um by 30 um, top plate on A |
| CA | `mim_w30_l30`, three cells | cap_mim_m3_1, 30 um by 30 um each, top plate on A |
| IBN1, IBN2, IBP2 sources | `p5v_w20_l3_nf18_ring`, `_nf24_ring`, `_nf36_ring` | pfet_g5v0d10v5, 360, 480 and 720 um / 3 um |
| their cascodes | `p5v_w5_l050_nf3_ring`, `_nf4_ring`, `_nf6_ring` | pfet_g5v0d10v5, 15, 20 and 30 um / 0.5 um |

COMP1's sources lie side by side in one row, and M21 and M22 form a common-centroid pair. The capacitors form a block of two by two to the right of RF, with A brought to their top plates in metal 4. The nets NS (the top of R), PG, PGC, NG and A are labelled in the layout, so that a testbench can probe them on the extracted netlist. The joints of R and RF are labelled too, because each is a node whose only DC path runs through res_xhigh_po, and every transient testbench of the bias watches the 22 such nodes that `scripts/watch_nodes.tcl` lists.

A finger of a PMOS with a guard ring can be at most about 28 um wide before its middle lies farther from the ring's tap than the 14.5 um at which Magic flags LU.2 (`studies/tap_distance.tcl` finds that distance). Wider fingers were tried on the sources during this change and failed DRC there, so the sources keep fingers of 20 um and M23 has 13 of them.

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

`xschem/tb_loop.sch` (bench `loop`) measures the return ratio of the loop at 0.5, 0.6, 0.75 and 1.0 times vdd, which is 1.0, 1.2, 1.5 and 2.0 V at signoff's supply of 2.0 V, with every output held at half the supply. A 1 A AC current is driven into A twice, once with the loop closed and once with 1 F from PG to ground, which kills the loop, and the return ratio is the quotient of the two impedances at A less one. The bench prints the phase margin at the worst fall of |T| through 1, the gain margin at the worst crossing of -180 degrees above it, the unity-gain frequency and the DC loop gain at each supply, and the lowest margins over the four as pm_deg and gm_db. The rows loop_pm and loop_gm hold them to 45 degrees and 10 dB (finding 50). `tests/loop_bench.test.tcl` runs the bench on a behavioural stand-in loop of known margins, just either side of each limit, with the lowest margin at each supply in turn, with two unity crossings and three phase crossings, and on cases that must stop the run.

`xschem/tb_bias_start.sch` (bench `bias_start`) holds two copies of the bias, each from its own supply and with every output held at half that supply. The first supply rises from 0 V at 32 V/s to 1.2 V, which is about the rate at which the passive start raises VDD. The second sits at 0.3 V, with every node at its operating point there, and steps to 1.2 V within 1 us at 1 ms, because a restart begins from a partly discharged supply. Both then stay at 1.2 V until 50 ms, so that IR has settled when its final value is read across R. t_ramp_ms and t_step_us are the times from the start of the ramp and from the step after which IR stays at or above 90 % of its final value, and v_ramp_v is the ramp's supply at t_ramp_ms. A copy whose IR falls back under 90 %, ends with less than 1 mV across R or cannot be read stops the run. The rows start_ramp_ss_cold, start_ramp_tt and start_ramp_ff_hot hold v_ramp_v to the wake-up budgets of 1.0, 0.95 and 0.8 V, and start_step holds t_step_us to the 0.9 ms of start-up margin (finding 51). The bench carries the same runaway and supply guards as `bias`. `tests/bias_start_bench.test.tcl` runs it on a behavioural stand-in whose IR climbs linearly from a known supply, with plateaus and dips on either side of 90 %, and on cases that must stop the run.

`xschem/tb_quiescent.sch` (bench `quiescent`) holds three copies of the bias and both comparators at VDD = vdd with VS at 0.25, 0.5 and 0.75 vdd, each from its own supply, and prints iq_ua, the largest current into VDD. It is an operating point, because the VNEG keeper that the averaging over ten keeper periods is meant for is not built yet. `tests/quiescent_bench.test.tcl` runs it on behavioural stand-ins of known current, with the largest current at each of the three points in turn, just past the limit, and with a missing current, which must stop the run.

`make agree` runs `scripts/quiescent_agree.tcl` on signoff's values, which holds the tt figure to a hand calculation within 0.75 to 1.33 of it. By hand, IR = 1.4 VT ln 8 / R = 55.0 nA with R of 530 squares at 2580.8 Ohm each. With VS at 0.25 vdd the supply carries the core's 4 units, COMP1's 3 and 4, and COMP2's 4.5 through its input diode, while COMP2's 6 units stop because its input device is off. RF adds (2 - 0.8 V) / 7.74 MOhm = 155 nA, so the sum is 0.582 uA, 0.894 of the simulated 0.650 uA.

## Results

The figures after the change are those of `signoff run signoff/rectifier.toml` on the extracted netlists of 54e2c03 (build/signoff/rectifier/spec/values.csv and each bench's log). The figures before are those of the same command on cb0a764, the last run of the bias before it was compensated, except the loop margins, which come from the loop bench run on the bias extracted at 6532058 (see Loop below).

| Figure | Budget | Before, tt | ss_cold | ff_hot | After, tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| iq_ua, quiescent row | at most 2 uA | 0.532 uA | 0.372 uA | 0.726 uA | 0.650 uA | 0.459 uA | 0.899 uA |
| IBN1 | 3 units | 93.3 nA | 65.0 nA | 127.3 nA | 95.6 nA | 66.6 nA | 134.1 nA |
| IBN2 | 4 units | 124.4 nA | 86.7 nA | 169.8 nA | 127.4 nA | 88.9 nA | 178.7 nA |
| IBP1 | 4.5 units | 142.3 nA | 98.8 nA | 195.1 nA | 145.1 nA | 100.9 nA | 204.1 nA |
| IBP2 | 6 units | 186.5 nA | 130.1 nA | 254.6 nA | 191.2 nA | 133.3 nA | 268.1 nA |
| ratio_n | within 2 % | 0.00 % | 0.00 % | 0.00 % | 0.00 % | 0.00 % | 0.00 % |
| ratio_p | within 2 % | -1.69 % | -1.23 % | -2.11 % | -1.22 % | -0.93 % | -1.48 % |
| wake_ir, IR within 10 % | 0.95, 1.0 and 0.8 V | 0.811 V | 0.999 V | 0.654 V | 0.810 V | 0.998 V | 0.664 V |
| loop_pm, lowest over the supplies | at least 45 deg | 16.6 deg | 14.9 deg | 19.3 deg | 57.5 deg | 59.8 deg | 58.1 deg |
| loop_gm, lowest over the supplies | at least 10 dB | 9.1 dB | 8.3 dB | 10.3 dB | 19.6 dB | 19.1 dB | 20.1 dB |
| area | | 24,630 um² | | | 37,215 um² | | |

The output currents rose by 2.0 to 5.3 % with the change, and the quiescent current by 22 to 24 %, nearly all of it the threefold current of the shorter RF. It stays within its row with room for the keeper, the AWAKE detector and the MB2 gate resistor.

COMP1's ratio is exact to rounding because its two sources are one structure at one drain voltage. This holds with the outputs at half the supply. With COMP1 attached at 1.0 V and ss_cold, the IBN2 source leaves saturation and the ratio falls well under 4 : 3. COMP2's IBP1 comes from the NMOS sink, whose longer devices bring IBP2 : IBP1 to within 1.5 % of 4 : 3 at every corner. The schematic netlist of the mirror and the pair writes each side as one device of the whole width, which falls in another model bin than the 2 um fingers of the layout, so the same ratio reads +1.3 to +1.6 % on the schematic. Only the extracted figure is the row's.

The bias reaches IR within 10 % at 0.998 V at ss_cold, 2 mV inside its budget, because the PMOS need most of the supply there.

## Loop

The phase and gain margins at each supply are those of the loop bench of 54e2c03, after the change in the signoff run above, and before it in a plain ngspice run of the same decks with the bias that `signoff extract signoff/rectifier.toml` makes at 6532058. The gain margin is the lower one whenever |T| crosses -180 degrees more than once.

| Corner | Supply | PM before | PM after | GM before | GM after | Unity gain before | after |
|---|---|---|---|---|---|---|---|
| tt | 1.0 V | 27.3 deg | 57.5 deg | 40.5 dB | 24.4 dB | 35.7 kHz | 9.9 kHz |
| tt | 1.2 V | 24.6 deg | 60.5 deg | 40.5 dB | 24.4 dB | 53.0 kHz | 13.0 kHz |
| tt | 1.5 V | 22.0 deg | 65.6 deg | 17.2 dB | 24.5 dB | 73.5 kHz | 15.5 kHz |
| tt | 2.0 V | 16.6 deg | 71.5 deg | 9.1 dB | 19.6 dB | 99.0 kHz | 17.4 kHz |
| ss_cold | 1.0 V | 54.6 deg | 93.1 deg | 41.4 dB | 23.5 dB | 8.9 kHz | 3.1 kHz |
| ss_cold | 1.2 V | 26.3 deg | 59.8 deg | 41.2 dB | 23.6 dB | 39.1 kHz | 9.5 kHz |
| ss_cold | 1.5 V | 22.6 deg | 65.8 deg | 19.8 dB | 23.6 dB | 65.5 kHz | 12.7 kHz |
| ss_cold | 2.0 V | 14.9 deg | 72.4 deg | 8.3 dB | 19.1 dB | 94.9 kHz | 14.6 kHz |
| ff_hot | 1.0 V | 26.2 deg | 58.1 deg | 39.9 dB | 25.2 dB | 50.6 kHz | 14.2 kHz |
| ff_hot | 1.2 V | 24.7 deg | 61.7 deg | 39.8 dB | 25.2 dB | 65.2 kHz | 16.8 kHz |
| ff_hot | 1.5 V | 22.8 deg | 67.2 deg | 16.6 dB | 25.2 dB | 83.2 kHz | 19.1 kHz |
| ff_hot | 2.0 V | 19.3 deg | 76.5 deg | 10.3 dB | 20.1 dB | 106.2 kHz | 21.1 kHz |

The lowest margin after the change lies at the lowest supply at tt and ff_hot and at 1.2 V at ss_cold, where the bias at 1.0 V is barely awake and its loop gain is only 28.5 dB. On the schematic netlists of 0c58dd9 the design review's probe had found 12.4, 8.8 and 16.8 degrees at 2.0 V by voltage injection at MF's gate, against 10.7, 7.5 and 14.7 degrees from this bench on the schematic netlists of 6532058.

The response of IR to a 50 mV step of VDD is a second look at the same loop. `studies/bias_step.tcl` steps the supply by 50 mV in 10 ns with every output held at half the supply, reads the damping factor from the ratio of successive opposite extremes of IR about its final value, and turns it into the phase margin of a two-pole loop. It runs the loop bench on the same extracted netlists, those that `signoff extract signoff/rectifier.toml` makes at 6532058 and after the change (record `studies/bias_step.txt`, run on 54e2c03).

| Corner | Supply | Step PM before | Loop PM before | Step PM after | Loop PM after | First peak of IR before | after |
|---|---|---|---|---|---|---|---|
| tt | 1.0 V | 27.7 deg | 27.3 deg | 57.4 deg | 57.5 deg | +3.1 % | +10.7 % |
| tt | 2.0 V | 16.6 deg | 16.6 deg | 72.7 deg | 71.5 deg | +3.2 % | +15.3 % |
| ss_cold | 1.0 V | 32.5 deg | 54.6 deg | 61.9 deg | 93.1 deg | +2.9 % | +10.9 % |
| ss_cold | 2.0 V | 13.9 deg | 14.9 deg | over 76.3 deg | 72.4 deg | +4.0 % | +19.4 % |
| ff_hot | 1.0 V | 27.5 deg | 26.2 deg | 58.4 deg | 58.1 deg | +2.7 % | +10.0 % |
| ff_hot | 2.0 V | 19.8 deg | 19.3 deg | 71.0 deg | 76.5 deg | +2.8 % | +12.5 % |

The two agree within 7 % wherever the loop is near two-pole. At ss_cold and 1.0 V, where the bias is barely awake, the step reads 0.60 and 0.66 of the loop bench's margin, still inside the factor of 2 that the study marks. After the change IR no longer rings (at 2.0 V and ss_cold no extreme passes the study's 0.1 % threshold), but its first peak is larger. CA holds A, and with it PG, while the supply jumps, so every PMOS sees the whole step on its VGS until the loop pulls PG up, which takes 20 to 200 us. A step this fast is a test of the loop and not a case of the rectifier, whose VDD is VOUT on 1 uF, but the comparators will see the same peak if VOUT moves faster than the loop's 3 to 21 kHz of unity gain.

## Start-up

The start-up figures come from the `bias_start` bench in the same signoff run of 54e2c03. Before the change the same bench gave a step time of 172.6, 363 and 75.4 us at tt, ss_cold and ff_hot on the schematic netlists of 6532058.

| Figure | Row | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| t_ramp_ms, from 0 V at 32 V/s | | 25.15 ms | 31.00 ms | 20.27 ms |
| v_ramp_v, supply at that time | start_ramp, 0.95, 1.0 and 0.8 V | 0.805 V | 0.992 V | 0.649 V |
| t_step_us, from a step of 0.3 to 1.2 V | start_step, at most 900 us | 54.7 us | 127.2 us | 23.3 us |

CA holds A near ground while VDD rises, so MF keeps PG low and the PMOS on, and the compensation helps the start rather than holding it back. The step times fell to about a third of those before. Which of the changes brought that was not run separately.

## Transient cost

The rectifier's CI budget allows 1.3 s of analysis a simulated ms for the whole extracted rectifier (finding 47). `studies/bias_cost.tcl` measures what the bias adds. It runs the doubler of the runaway study (`xschem/tb_runaway.sch` at tt, Vp = 1.0 V, 8 ms, no mismatch) under `signoff/options.spice`, once with the comparators fed from the drawn bias and once from the law stand-in `xschem/law_bias.sch`, on the schematic netlists and on the extracted ones, at maximum steps of 0.25, 1 and 2 us. Each time is ngspice's analysis time, one thread, the least of two runs with at most two at a time. The record is `studies/bias_cost.txt`, made by `tclsh studies/bias_cost.tcl -extract -set cost,reason -step 1u,0.25u,2u -repeat 2 -workers 2` on 485eff4, whose cells are those of 54e2c03.

| Step | Drawn, schematic | Law, schematic | Drawn, extracted | Law, extracted | Drawn / law, extracted |
|---|---|---|---|---|---|
| 1 us | 2.51 s/ms | 0.23 s/ms | 7.59 s/ms | 3.46 s/ms | 2.19 |
| 0.25 us | 6.60 s/ms | 0.67 s/ms | 20.93 s/ms | 9.10 s/ms | 2.30 |
| 2 us | 1.68 s/ms | 0.16 s/ms | 5.70 s/ms | 2.43 s/ms | 2.35 |

Before the change the same command on 9182620, whose bias is that of 6532058, gave 6.53 and 15.62 s/ms for the drawn bias on the schematic and extracted at 1 us, 0.38 and 4.05 s/ms for the law stand-in, and 3.86, 3.74 and 3.02 for drawn over law extracted at 1, 0.25 and 2 us. That record was not committed. The law decks are the same in both runs, yet their times differ by 21 to 64 % with the load of the machine, so only the ratios within one run compare.

The drawn bias costs 2.19 times the law stand-in at 1 us, against the 1.5 that the repair aims at, and every extracted figure is over the 1.3 s budget, the law stand-in's own included (`plan:bias:transient_cost` on `signoff/pending`). The drawn bias adds 956 equations to the extracted doubler, most of them the five inner nodes that the kit's subcircuit gives each of its 177 transistor fingers. Cutting the res_xhigh_po segments from 79 to 24 and the rest of the redraw took the ratio from 3.86 to about 2. Fewer and wider fingers are limited by the 28 um at which a guarded PMOS still meets LU.2, which would remove under a third of the PMOS fingers. The source widths themselves are set by the wake-up supply at ss_cold.

The law stand-in costs 15.1 times as much after extraction as on the schematic at 1 us, and the record's variants find why. With the switches' wire resistors shorted it saves 54 % of that excess, with the switches' identical fingers merged 31 %, and with both 98 %, which brings it to 1.26 times the schematic run. The extracted switches hold 1,401 wire resistors between 48 fingers, which fill the matrix (5,584 fill-in entries against 210 on the schematic). The comparators' extracted fingers and parasitic capacitors account for most of the rest. The cost of the rectifier's runs therefore lies mainly in how the switch arrays are extracted, which the whole rectifier layout of part 9 must settle.

Each run's conversion figures agree within 0.12 % of VCE and 1.1 % of PCE, and the drawn bias gives 0.64 to 0.75 % less PCE than the law stand-in at every step.

## Resistor coefficient

The combined library gives the body of res_xhigh_po no temperature coefficient (the 'tool:' row `arotile:models:res_xhigh_po_tc` on `signoff/pending`). `studies/bias_tc.tcl` puts it back by scaling the length of each of the bias's 24 res_xhigh_po segments by 1 + tc1 (T - 25) + tc2 (T - 25)², and runs the bias and quiescent benches on the schematic netlists with tc1 of -1.47e-3 and -2.47e-3. Every figure holds its row with either value (`studies/bias_tc.txt`, run on 5166c35, whose bias is that of 362190c). With -2.47e-3 R rises to 1.84 MOhm at ss_cold and falls to 1.00 MOhm at ff_hot, so iq_ua reaches 1.030 uA at ff_hot against 0.887 uA without the coefficient, and wake_ir_v at ss_cold moves from 0.995 to 0.990 V, because the lower current needs less gate drive.

## Not covered yet

The offset bench still feeds the comparators from the bias law, so the mismatch of the bias's sources is not in the offset spread. Fed from this bias, the comparators turn off in 2.71 and 2.75 us at tt, 3.70 and 3.30 us at ss_cold and 1.99 and 2.30 us at ff_hot (COMP1 and COMP2, `signoff sim studies/bias_comparators.toml biased` on 54e2c03, after extraction), so `plan:bias:comparator_delay` stays open at ss_cold. The bias has no CACE datasheet and no run at the corner crossings yet, and the bias_ratio_inverted fault comes with the rectifier's layout and conversion bench.
