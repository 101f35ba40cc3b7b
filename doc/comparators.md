# Comparators

COMP1 (`ubc_n`) and COMP2 (`ubc_p`) are the common-gate comparators of the active diodes, after Section III.B of the unbalanced-biased comparator paper. COMP1 senses VS against ground and drives the gate of the NMOS switch MS1. COMP2 senses VS against VDD, which the rectifier joins to VOUT, and drives the gate of the PMOS switch MS2. Each has a common-gate input pair biased by unequal currents, a common-source stage, a push-pull driver, and a positive feedback loop of a 0.2 pF cap_mim_m3_1 and a 0.5 MOhm res_high_po. The bias currents come in through pins from the bias circuit (doc/bias.md). Both cells are drawn from Arotile primitives by `design/ubc_n.tcl` and `design/ubc_p.tcl`, their schematics are `xschem/ubc_n.sch` and `ubc_p.sch`, and both are cells of `signoff/rectifier.toml`, clean in DRC and LVS.

## Circuit

In COMP1 the diode-connected device A of the pair has its source on VS and takes the bias current of IBN2 (4 units). Device B shares its gate, has its source on ground, and sinks against the 3 units that IBN1 sources into its drain, which is the first-stage output. The first stage therefore switches where the two devices carry the current ratio 3:4 at equal gate voltage, so the output is high (MS1 on) while VS lies below ηVT ln(3/4). This is the built-in offset of Equation 4 of the paper. The common-source inverter and the push-pull inverter follow, and a 0.5 MOhm resistor from the inverter output and the 0.2 pF capacitor feed each edge back onto the shared gate, in the sense that completes the edge.

COMP2 is built the other way up. The diode-connected device A of its PMOS pair has its source on VDD and takes 4.5 units into IBP1, device B has its source on VS, and an NMOS 1:1 mirror carries B's current to the first-stage output, where IBP2 sources 6 units. The ratio is 3:4 again, so the output falls (MS2 on) once VS lies above VDD plus ηVT ln(4/3). The feedback loop from the inverter output ends on the mirror input.

Two departures from Figure 3 of the paper were measured before the cells were drawn. The paper's two cross-connected input pairs with a push-pull first stage halve the built-in offset, because the 3:4 imbalance is shared between two exponentials. With COMP1's devices and currents they switch at -5.41 mV against -11.11 mV for the single pair at tt, -4.44 against -8.73 mV at ss_cold and -6.20 against -13.13 mV at ff_hot (`tclsh studies/comparator_topology.tcl` on the cells of 3f3922a). In COMP2 the input devices are 600 um wide for the wake-up supply, and the mirror keeps their drain capacitance off the high-impedance first-stage output. With the feedback capacitor on the shared PMOS gate, COMP2 chattered after every turn-off at all three corners in the comparator bench on the schematic of that version, which is not kept. The likely path is the drain-to-gate capacitance of device B, which carries each feedback edge into the mirror with the opposite sign. The loop now ends on the mirror input, and no run chatters.

## Ports

| Port | COMP1 `ubc_n` | COMP2 `ubc_p` |
|---|---|---|
| VS | input, the switch node | input, the switch node |
| OUT | gate of MS1, high while MS1 conducts | gate of MS2, low while MS2 conducts |
| IBN1, IBP1 | 3 units sourced into the cell from VDD | 4.5 units sunk from the cell to GND |
| IBN2, IBP2 | 4 units sourced into the cell from VDD | 6 units sourced into the cell from VDD |
| VDD | supply, VOUT outside the block | supply and the sensed side of MS2 |
| GND | ground and substrate, the sensed side of MS1 | ground and substrate |

One unit is IR / 5, where IR = 1.4 VT ln 8 / R is the current of the bias circuit with R a res_xhigh_po line of 0.35 um by 67.9 um. COMP2 takes one and a half times COMP1's units, because with the same units its turn-off delay at ss_cold is 3.50 us after extraction (the comparator bench on 3f3922a with the stand-in's COMP2 sources set back to 3 and 4 units). Note that ngspice takes a subcircuit port named GND as the global ground.

## Devices

| Part | COMP1 | COMP2 |
|---|---|---|
| input pair | `cp_n5v_w4_l4_nf2_abba`, nfet_g5v0d10v5 16 um / 4 um per device | `cp_p5v_w15_l2_nf20_abba`, pfet_g5v0d10v5 600 um / 2 um per device |
| mirror | none | `mr_n5v_w2_l4_nf2_r2to2_cc`, nfet_g5v0d10v5 8 um / 4 um per device |
| common-source stage | `n5v_w1_l1_nf1`, `p5v_w2_l050_nf1` | the same |
| push-pull driver | `n5v_w2_l050_nf1`, `p5v_w4_l050_nf1` | the same |
| feedback | `hres_w035_sq1405_s45` (0.5 MOhm, res_high_po), `mim_w10_l10` (0.2 pF) | the same |
| area | 1,464.0 um² | 6,362.0 um² |

The input pairs are 8 times (COMP1) and 150 times (COMP2) the gate area of the paper's 8 um by 1 um inputs. COMP2's W/L of 300 sets its wake-up supply at ss_cold, where its diode-connected device needs about 0.9 V of source-to-gate voltage. Its gate length of 2 um gives each device 1200 um² of gate, so by the hand calculation of the next sections the pair adds only about 0.35 mV to COMP2's spread (12 mV um times sqrt(2 / 1200 um²), times 29.5 mV over 41.9 mV) and the mirror the rest. A pair of the same W/L at 1 um switches at +7.27 mV against +7.07 mV at ff_hot (same study), so the length is chosen for the spread and not for the offset.

## Feedback resistor

The feedback resistor from the common-source stage to F, the node that it shares with the capacitor, is `hres_w035_sq1405_s45`: a res_high_po of 1,405 squares at 0.35 um, folded into 11 segments of 44.7 um. It reads 499.9 kOhm at tt, 27 C, from the model equations and in ngspice (doc/reference.md), 535.0 and 455.6 kOhm at ss_cold and ff_hot after extraction (row feedback_resistor of `signoff/passives.toml`). The model is linear and keeps its own temperature coefficient in the combined library.

Until 0c58dd9 the resistor was `xres_w035_sq194`, a res_xhigh_po of the same value in three segments. In the combined library the res_xhigh_po body is R0 (1.1228 - 0.1228 sqrt(1 + (1.304 |V| Efac)^2)), so its value falls to zero a little above 300 V across a 22.6 um segment and is negative beyond. F is held only by the resistor and the capacitor, so a Newton step that overshoots at a comparator's turn-on can land in a state that the resistor itself sustains. In a transient of the whole doubler F then left for about 1e7 V, the comparator's VDD pin sourced milliamperes into VOUT, and the run printed figures that meant nothing. The res_high_po has no voltage coefficient, so the state does not exist. The change cost COMP1 384 um² of area, because its inverters moved beside the pair under the longer resistor, and it left COMP2's area unchanged.

`studies/runaway.tcl` runs the doubler of the sweep's switch arrays of 112 and 352 um, COMP1, COMP2 and the drawn bias, with C1 and CS of 1 uF, 50 kOhm and Vp = 1.0 V for 8 cycles from VOUT 40 mV under 2 Vp, on the schematic netlists with gear and reltol = 1e-4, and judges every node of each run. A run has run away when a node leaves the range from 0.5 V below GND to 0.5 V above the highest of VOUT, VDD and VS, when VOUT passes the larger of 2 Vp and its start by 10 mV, or when ngspice stops early or on an error. The control is a copy built from the comparators and bias of 0c58dd9 (`tests/cases/runaway/`). The record `studies/runaway.txt` holds every run, and its counts on ce30bbc are these:

| Set | Maximum step | Runs a corner | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| as drawn | 1 us | nominal and 40 samples | 0 | 0 | 0 |
| as drawn, bias ratio inverted | 1 us | nominal and 8 samples | 0 | 0 | 0 |
| as drawn | 0.25 us | nominal and 8 samples | 0 | 0 | 0 |
| control, cells of 0c58dd9 | 1 us | nominal and 8 samples | 4 | 2 | 1 |

In every run of the control that ran away, the worst node was inside the last segment of COMP1's feedback resistor, at up to 4e7 V, and VOUT reached 2.29 to 3.04 V. In every run of the cells as drawn the worst node was COMP1's input IBN2, which follows VS below ground before MS1 turns on. It went 0.13 to 0.17 V below ground (0.21 V with the ratio inverted), inside the 0.5 V margin. VCE and PCE of the nominal run at tt are 96.20 % and 96.55 %, and the inverted copy reads 6.6 to 14.4 % of reverse charge over its runs, so the study's bench sees that fault.

## Bias currents

The testbenches feed both comparators from `xschem/law_bias.sch`, a testbench stand-in for the bias circuit that follows its law at the corner being run. It reads R from the kit's resistor line at that corner, applies the body's temperature coefficient that the combined library drops (tc1 = -1.47e-3, tc2 = 2.7e-6 from 25 C), and lets each current fall off within a few VT of its rail as a transistor source does. The library's values of R and the units below are printed by the law_bias cases of `tests/comparator_bench.test.tcl`, and the rest of the table is worked by hand from them.

| Corner | R, library | R, coefficient applied | IR | unit |
|---|---|---|---|---|
| tt | 500.6 kOhm | 499.1 kOhm | 150.9 nA | 30.2 nA |
| ss_cold | 575.7 kOhm | 637.3 kOhm | 91.8 nA | 18.4 nA |
| ff_hot | 425.5 kOhm | 392.1 kOhm | 229.1 nA | 45.8 nA |

At tt COMP1 takes 211 nA and COMP2 317 nA, both within the 0.35 uA that the quiescent budget allows each comparator.

## Testbenches

`xschem/tb_offset.sch` (bench `offset`) ramps VS of each comparator by 40 mV in 2 ms from 30 mV on the conducting side, 0.02 mV/us, and prints offset_n_mv and offset_p_mv, the input (VS for COMP1, VS - VDD for COMP2) at which OUT first crosses vdd/2 towards off. Each OUT drives a gate equal to its switch, an nfet_g5v0d10v5 of 112 um and a pfet_g5v0d10v5 of 352 um at L = 0.5 um. The run stops with no figure when an output is not on before the ramp or never turns off.

`xschem/tb_comparator.sch` (bench `comparator`) prints the turn-off delay and the wake-up supply of each. For the delay, VS steps in 10 ns from 30 mV on the conducting side to the current zero, and delay_n_us and delay_p_us run from the middle of the step to OUT crossing vdd/2. An output that turns on again within 50 us stops the run. That search starts 1 ns after the crossing, because meas keeps seven digits of the crossing time and can place it a few ps before a sample still above vdd/2, which stopped COMP1's run at ff_hot once gear was set. For the wake-up supply, a DC sweep of VDD from 0.5 V to 2.0 V in 10 mV steps holds one copy of each comparator 30 mV on the conducting side and another at the current zero. A point is correct when both outputs lie within 10 % of VDD of their rails, and wake_n_v and wake_p_v are the step above the highest point that is not.

Both transients are guarded against a numerical runaway. After each transient the deck holds every comparator's OUT and F, and every node that `scripts/watch_nodes.tcl` lists for a block of the bench (a node whose only DC path runs through res_xhigh_po), within 0.5 V of ground and of the supply at that instant, and it reads the charge that the supply delivers over every 10 us window. A node past its rail or a window with negative charge stops the run with no figure. The comparators hold no listed node since their feedback resistors became res_high_po.

`tests/comparator_bench.test.tcl` runs both decks on behavioural stand-ins of known offset of each sign, known delay and known wake-up supply, and on cases that must stop the run. It also holds the stand-in bias to the hand calculation of its currents at tt and ss_cold.

## Budgets and results

`signoff/rectifier.toml` holds the budgets as rows of the project's own next to the locked specification, and the figures below come from `signoff run signoff/rectifier.toml` on f7d90bb, after extraction (build/signoff/rectifier/spec/values.csv), with the res_high_po feedback resistors, gear and reltol = 1e-4.

| Row | Budget | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| delay_n, turn-off delay of COMP1 | at most 3 us | 1.39 us | 2.43 us | 0.85 us |
| delay_p, turn-off delay of COMP2 | at most 3 us | 1.67 us | 2.35 us | 1.26 us |
| wake_n, wake-up supply of COMP1 | 0.95, 1.0 and 0.8 V | 0.73 V | 0.84 V | 0.64 V |
| wake_p, wake-up supply of COMP2 | 0.95, 1.05 and 0.8 V | 0.79 V | 0.96 V | 0.69 V |
| offset_n_nominal at vdd = 1.0 V | -25 to -4 mV | -10.34 mV | -6.69 mV | -12.60 mV |
| offset_n_nominal at vdd = 2.0 V | -25 to -4 mV | -10.93 mV | -8.34 mV | -13.13 mV |
| offset_p_nominal at vdd = 1.0 V | 4 to 25 mV | 12.44 mV | 14.84 mV | 12.93 mV |
| offset_p_nominal at vdd = 2.0 V | 4 to 25 mV | 6.83 mV | 6.26 mV | 7.14 mV |

With the res_xhigh_po resistors and the trapezoidal rule (the same run on 0c58dd9), delay_n was 1.35, 2.35 and 0.82 us. The longer res_high_po line adds about 3 % to COMP1's delay at every corner, most likely through its capacitance to the substrate, and moves delay_p by under 0.3 % and the nominal offsets by at most 0.12 mV. gear alone moved the delays by under 0.4 % at tt and ss_cold (the same run on aa840b3).

At 1.0 V and ss_cold COMP1's figure is 1.65 mV nearer zero than at 2.0 V. Its common-source stage then runs from a PMOS below threshold, which most likely lags the ramp. Fed from the drawn bias, COMP1's offset at 1.0 V and ss_cold is much nearer zero, because the IBN2 source leaves saturation on COMP1's input diode, and it fails to keep its sign in some mismatch samples. On the schematic netlists the delays are 0.88 and 1.17 us at tt, 1.51 and 1.66 us at ss_cold and 0.54 and 0.88 us at ff_hot (`signoff sim signoff/rectifier.toml comparator --schematic` on 3f3922a), so extraction adds about 55 % to COMP1's delay and 40 % to COMP2's at ss_cold.

## Offset and mismatch

The offset rows of the specification take 40 mismatch samples at tt. `make agree` (`scripts/offset_agree.tcl`) reads the same 40 logs, holds each mean to the ΔV script's value at 27 C, and each spread to a hand calculation from the kit's threshold mismatch constants (8.2 mV um for the nfet and 12 mV um for the pfet) and the gate slopes of the devices, within a ratio of 0.7 to 1.4 and with the same sign, which catches a factor of 2 and a swapped sign. The hand calculation takes the threshold difference of a pair as A sqrt(2 / (W L)) and refers it to the input through the source slope ηVT over the gate slope n UT (56.6 mV for the nfet pair and 41.9 mV for the pfet pair at 30 nA and tt), with COMP2's mirror added in quadrature.

| Figure, tt, 40 samples (f7d90bb) | COMP1 | COMP2 |
|---|---|---|
| mean | -10.87 mV | +6.83 mV |
| ΔV script (Equation 4) | -10.42 mV | +8.48 mV |
| sigma | 0.98 mV | 1.14 mV |
| hand calculation | 0.93 mV | 1.12 mV |
| budget | 2.0 mV | 1.65 mV |
| worst sample | -8.50 mV | +3.86 mV |
| mean + 3 sigma (COMP1), mean - 3 sigma (COMP2), stretch rows | -7.93 mV | +3.40 mV |

On 0c58dd9, with the res_xhigh_po resistors, the same run gave sigmas of 1.01 and 1.17 mV and bounds of -7.83 and +3.25 mV.

The same bench was run once with 40 samples at ss_cold, `signoff sim signoff/rectifier.toml offset --corner ss_cold` on the extracted netlists of 3f3922a, with the res_xhigh_po resistors, and has not been run again since:

| Figure, ss_cold, 40 samples | COMP1 | COMP2 |
|---|---|---|
| mean | -8.29 mV | +6.19 mV |
| ΔV script at -40 C | -8.1 mV | +6.6 mV |
| sigma | 1.01 mV | 1.20 mV |
| worst sample | -6.30 mV | +3.64 mV |
| 3 sigma bound | -5.25 mV | +2.60 mV |

Every sample keeps its sign at both corners, and the spread is within the budget of a quarter of the built-in offset at -40 C for both.

## Corner crossings

A one-off run of both benches at the corner crossings, `signoff sim studies/comparator_crossings.toml BENCH --corner NAME` on the extracted netlists of 3f3922a, with the res_xhigh_po resistors and not run again since, gave the figures below, all at vdd = 2.0 V except ff_hot_1v0. Corners without a resistor and capacitor setting use the nominal files.

| Corner | delay_n | delay_p | wake_n | wake_p | offset_n | offset_p |
|---|---|---|---|---|---|---|
| ss, 85 C | 1.03 us | 1.44 us | 0.68 V | 0.74 V | -13.06 mV | +7.40 mV |
| ff, -40 C | 1.94 us | 2.14 us | 0.80 V | 0.88 V | -8.44 mV | +5.79 mV |
| ff, 85 C, low R and C, vdd = 1.0 V | 0.77 us | 0.75 us | 0.64 V | 0.69 V | -12.61 mV | +12.93 mV |
| sf, -40 C | 2.09 us | 1.95 us | 0.77 V | 1.00 V | -8.38 mV | +6.32 mV |
| sf, 85 C | 1.07 us | 1.35 us | 0.61 V | 0.75 V | -13.11 mV | +7.64 mV |
| fs, -40 C | 1.85 us | 2.19 us | 0.88 V | 0.90 V | -8.43 mV | +5.92 mV |
| fs, 85 C | 0.94 us | 1.53 us | 0.71 V | 0.76 V | -13.12 mV | +7.13 mV |
| ss, -40 C, low R and C | 1.68 us | 1.71 us | 0.86 V | 0.97 V | -8.37 mV | +6.50 mV |
| ss, 85 C, low R and C | 0.86 us | 1.21 us | 0.69 V | 0.75 V | -13.04 mV | +7.57 mV |
| ff, -40 C, high R and C | 2.27 us | 2.49 us | 0.80 V | 0.87 V | -8.43 mV | +5.69 mV |
| ff, 85 C, high R and C | 1.15 us | 1.74 us | 0.62 V | 0.67 V | -13.19 mV | +6.87 mV |

The highest wake-up supply of COMP2 is 1.00 V at sf and -40 C, within the 1.05 V of ss_cold, and the longest delay is 2.49 us at ff, -40 C with high R and C, where the bias law gives its smallest current.

## Not covered yet

The delay and offset are measured with the bias law fed from ideal sources, so the mismatch of the bias circuit's sources is not in the spread above, and the nominal offsets fed from the drawn bias differ from the table's, most at 1.0 V and ss_cold. Fed from the drawn bias, the comparators meet their wake-up budgets but turn off in 3.70 us (COMP1) and 3.30 us (COMP2) at ss_cold (`signoff sim studies/bias_comparators.toml biased` on 54e2c03, after extraction), which stays on `signoff/pending`. The comparators have no CACE datasheet yet. The chatter that a turn-off before the current zero can start, when the remaining current moves into a bypass device and VS falls again, is left to the conversion bench of the rectifier.
