# Arotile reference manual

The library is the Tcl package `arotile`, loaded in Magic with the kit's magicrc. Sizes are in um on the 5 nm grid. Every generator draws its cell from the kit's layers with the library's own code, and writes the netlist that the layout must match.

```tcl
lappend auto_path $root
package require arotile
arotile::mos n_sw -type nfet_g5v0d10v5 -w 2 -l 0.5 -nf 16 -guard 1
arotile::guard_ring n_sw_ring -type n -around n_sw
arotile::switch_array ms1 -type nfet_g5v0d10v5 -w 6 -l 0.5 -nf 8 -columns 2
arotile::mirror bias_3to4 -type nfet_g5v0d10v5 -w 3 -l 3 -ratio 3:4 -placement centroid
arotile::cc_pair comp_in -type nfet_g5v0d10v5 -w 8 -l 2 -nf 2 -pattern abba
arotile::mimcap c_fb -w 9.85 -l 9.85
arotile::xres r_bias -w 0.35 -squares 530
arotile::hres r_fb -w 0.35 -squares 1405 -segment 45
```

## Transistor

`arotile::mos CELL` draws a multi-finger transistor with ports D (metal 2), G, S and B (metal 1), and NW and GR (metal 1) when it sits in an isolated p-well.

| Option | Values | Default |
|---|---|---|
| `-type` | nfet_g5v0d10v5, pfet_g5v0d10v5 or nfet_03v3_nvt | nfet_g5v0d10v5 |
| `-w` | finger width, 0.42 to 100 um | 1 |
| `-l` | gate length, 0.5 to 20 um (nfet_03v3_nvt 0.5 to 0.908 um) | 0.5 |
| `-nf` | fingers, 1 to 400 | 1 |
| `-guard` | 0 for a tap row under the source bus, 1 for a closed guard ring | 0 |
| `-isolated` | 1 puts an NMOS with its guard ring in an isolated p-well | 0 |

The transistor has vertical fingers over one diffusion strip with shared source and drain columns. Sources drop to a metal 1 bus below the device, drains rise through via 1 to a metal 2 bus across the fingers, and the gates meet in a poly bar above with a metal 1 strap. A PMOS sits in its own n-well, which the body tap or the n+ ring contacts. The netlist has one device line per finger. Lines wider than the model bins (1000 um for the 5 V devices, 100 um for nfet_03v3_nvt) have no model, and a line of several fingers with nf can fall into a hole where ngspice picks the bin by the whole width and evaluates the model at one finger's width (a 4 um pfet_g5v0d10v5 line with nf = 2 at L = 0.5 um stops on a negative Pclm in the case `pfet_one_line_4um_nf2` of `tests/sim_point.test.tcl`).

## Switch array

`arotile::switch_array CELL` draws a wide switch as columns of fingers. Its ports are D, G and S (metal 2) and B (metal 1), with GR for a PMOS and NW and GR for an isolated p-well (metal 1).

| Option | Values | Default |
|---|---|---|
| `-type` | nfet_g5v0d10v5, pfet_g5v0d10v5 or nfet_03v3_nvt | nfet_g5v0d10v5 |
| `-w` | finger width, 0.42 to 100 um | 5 |
| `-l` | gate length, as for `arotile::mos` | 0.5 |
| `-nf` | fingers in each column, 1 to 400, with at most 1000 um in a column (100 um for nfet_03v3_nvt) | 8 |
| `-columns` | columns, 1 to 16 | 2 |
| `-isolated` | 1 puts an NMOS array in an isolated p-well | 0 |

A switch array places its columns side by side, each drawn like a transistor with a 1 um source bus, and runs a vertical tap strip of the body between every two columns inside a closed ring of the body. The drains join on the metal 2 bus across the middle of the fingers, and the sources and gates on metal 2 bars along the bottom and the top of the columns. A PMOS array has its n+ ring in the n-well inside a p+ ring to the substrate (GR). The netlist has one line per column, a single device of the column's whole width with nf left at 1, so that no line exceeds the model bins and none falls into the nf hole. The narrow-width effect of thin fingers therefore appears only in the extracted netlist, which lists every finger.

## Guard ring

`arotile::guard_ring CELL` draws a closed ring of thick-oxide taps with contacts, local interconnect and a metal 1 strap.

| Option | Values | Default |
|---|---|---|
| `-type` | p (p+ tap in the substrate) or n (n+ tap in an n-well) | p |
| `-box {x1 y1 x2 y2}` | the area inside the ring, in um | |
| `-around CELL` | a cell drawn earlier in the same session, which is copied flat inside the ring | |

Exactly one of `-box` and `-around` is given. A bare ring has the single port B, and its n-well fills the ring so that a PMOS placed inside shares it. Around a cell, the ring keeps that cell's ports. A p ring around an NMOS and an n ring around a PMOS join the cell's body B, and the other two pairings bring the ring out as GR. A bare ring holds no device, which signoff's LVS refuses, so the sweep proves the ring with `-around`.

## Isolated p-well

In an isolated p-well the NMOS body B is a p+ ring inside a deep n-well. Around it lie the n-well ring on the deep n-well's edge with its n+ tap ring (NW, to VDD in the rectifier) and a p+ ring in the substrate (GR, to GND). The n-well ring overlaps the deep n-well by 1.03 um inside and 0.4 um outside (nwell.6 and nwell.5a), and both p+ rings keep 0.43 um from it, so that the n+ tap at its least n-well enclosure of 0.33 um stays 0.76 um from either (difftap.20). A p+ ring to GND inside the well would tie the body to ground, so none is drawn there. The cell's netlist carries no device on NW or GR, so LVS of a block that holds the cell matches even when NW reaches no net. `make floating` finds such a well in the blocks' extraction.

## Ratioed mirror

`arotile::mirror CELL` draws a current mirror of unit devices in one row on a shared diffusion. IN is the drain of the diode-connected reference branch and the common gate, OUT the drain of the output branch.

| Port | Layer | Is |
|---|---|---|
| IN | metal 2 | reference drain and gate |
| OUT | metal 2 | output drain |
| S | metal 2 | common source |
| B | metal 1 | body tap row or ring |

| Option | Values | Default |
|---|---|---|
| `-type` | nfet_g5v0d10v5, pfet_g5v0d10v5 or nfet_03v3_nvt | nfet_g5v0d10v5 |
| `-w` | finger width, 0.42 to 100 um | 2 |
| `-l` | gate length, as for `arotile::mos` | 1 |
| `-nf` | fingers of one unit, even, with at most 400 fingers in the row | 2 |
| `-ratio` | unit counts IN:OUT, each 1 to 16 (3:4, 1:8) | 1:1 |
| `-placement` | interdigitated or centroid | interdigitated |
| `-guard` | 0 for a tap row under the tracks, 1 for a closed guard ring | 0 |

A unit holds `-nf` fingers around its own drain columns and shares its outer source columns with its neighbours, so the row is one diffusion from end to end. The interdigitated order spreads the units of the smaller branch evenly along the row. The centroid order is symmetric about the middle of the row, so that both branches have their centre there and a linear gradient along the row cancels. A symmetric order exists only where at most one of the two counts is odd, and the generator refuses the others with the doubled ratio as advice (1:1 is drawn as 2:2, which gives OUT IN IN OUT).

| Ratio | Centroid order |
|---|---|
| 3:4 | OUT IN OUT IN OUT IN OUT |
| 1:8 | OUT OUT OUT OUT IN OUT OUT OUT OUT |
| 2:2 | OUT IN IN OUT |

A dummy finger ends the row on each side. Its gate is tied to the outer source column beside it by local interconnect, so the dummy is shorted on every terminal and does not appear in the netlist (signoff's LVS drops shorted devices). The dummy's poly contact is a single cut at the outer end of its gate. Magic centres the cuts of each poly contact and grows the nitride poly cut 0.1 um around them, and it merges two nitride cuts only when they are less than 0.26 um apart. A dummy contact along its whole gate put its nitride cut 0.18 um plus both cuts' insets from that of the gate bar, and for some gate lengths and rows this fell between 0.26 and 0.27 um, which npc.2 refuses (L = 0.77 um in a row of 200 fingers, and L = 0.75 um in a row of 24, in signoff's DRC of the seven mirrors of the Sweep section drawn before the change). With the single cut the two contacts stand at least 0.61 um apart, so their nitride cuts keep more than 0.27 um at every length. Every contact column drops a metal 1 strap to a metal 2 track of its net under the row (S, IN and OUT, nearest first), and the gates of all units share one poly bar with a contact row, which rises to an IN track over the row. A metal 3 link left of the row joins the two IN tracks, which makes the reference diode-connected. A PMOS mirror sits in an n-well that the tap row or the n+ ring contacts.

The netlist has one line per branch (XIN and XOUT), each a single device of the branch's whole width with nf left at 1, as for a switch array. A branch line may be at most 1000 um wide, and 100 um for nfet_03v3_nvt.

## Common-centroid pair

`arotile::cc_pair CELL` draws two matched devices A and B with every terminal apart, so that the same cell serves a differential pair (sources joined at the level above) and the common-gate inputs of a comparator (gates joined). A closed ring of the body always surrounds it.

| Port | Layer | Is |
|---|---|---|
| DA, GA, SA | metal 2 | drain, gate and source of A |
| DB, GB, SB | metal 2 | drain, gate and source of B |
| B | metal 1 | body ring |

| Option | Values | Default |
|---|---|---|
| `-type` | nfet_g5v0d10v5, pfet_g5v0d10v5 or nfet_03v3_nvt | nfet_g5v0d10v5 |
| `-w` | finger width, 0.42 to 100 um | 2 |
| `-l` | gate length, as for `arotile::mos` | 1 |
| `-nf` | fingers of one unit, 1 to 100 | 2 |
| `-pattern` | abba (A B B A in one row) or quad (A B over B A) | abba |

Each device has two units, and each unit is an island of diffusion with its own source and drain columns. The abba row places the centres of A and B on one point along the row. The quad crosses the units over two rows, so the centres coincide in both directions and a gradient of any direction cancels. A dummy island of one finger ends every row on each side, 0.3 um from its neighbour as every island is (difftap.15a), with all its terminals on B, so it does not appear in the netlist. Under each row run metal 2 tracks for SA, SB, DA, DB and B, and over it tracks for GA and GB. The B tracks end on the ring, and in the quad, metal 3 links left of the rows join the tracks of the two rows. A PMOS pair sits in an n-well with an n+ ring.

The netlist has two lines, XA and XB, each of the device's whole width (two units of `-nf` fingers) with nf left at 1. A device line may be at most 1000 um wide, and 100 um for nfet_03v3_nvt.

## MIM capacitor

`arotile::mimcap CELL` draws one sky130_fd_pr__cap_mim_m3_1 with ports TOP (metal 4) and BOT (metal 3). The netlist line names the top plate first, as Magic extracts it.

| Option | Values | Default |
|---|---|---|
| `-w` | side along x, 1 to 30 um | 2 |
| `-l` | side along y, 1 to 30 um | 2 |

The longer side may be at most 20 times the shorter (capm.6), and the 1 um minimum is capm.1. Neither the model nor the rules bound the size, so a side stops at the 30 um of the kit's Magic device generator. The MIM layer lies on a metal 3 bottom plate that encloses it by 0.14 um (capm.3). One contact array covers it 0.14 um inside its edge (capm.4), under a metal 4 top plate that runs out 1.34 um to the right as the TOP strap. A metal 3 strip 1.2 um wide brings BOT out on the left. Other metal 3 must keep 1.2 um from the bottom plate (capm.2b), so the cell's recorded extent reaches 1.34 um past the MIM layer on every side, and a guard ring drawn with `-around` stays outside it. A ring around a capacitor brings itself out as GR. At tt the model gives 2 fF/um² on the MIM area widened by 0.15 um in each direction, so a square of 9.85 um is 0.2 pF (200.0 fF in the AC case of `tests/mimcap.test.tcl`).

Magic also extracts the metal 4 strap over the bottom plate as a capacitance between TOP and BOT, as if the MIM layer did not shield it. With the wiring that signoff extracts, the 0.2 pF cell reads 210.9 fF against the 200.0 fF of its netlist (5.4 %), the 30 um cell 1902 fF against 1818 fF (4.6 %), and the smallest cell 17 % more, at 1 MHz and tt in `tclsh studies/passives.tcl`.

## Precision resistors

`arotile::xres CELL` draws a sky130_fd_pr__res_xhigh_po of about 2 kOhm a square and `arotile::hres CELL` a sky130_fd_pr__res_high_po of about 325 Ohm a square, each folded into segments side by side. Both are drawn by the same code and differ only in Magic's body layer (uhrpoly and xhrpoly) and in the kit subcircuit that their netlist lines name, so their options, ranges and refusals are the same. Their ports are the two ends A and B and the substrate terminal SUB, all on metal 1.

| Option | Values | Default |
|---|---|---|
| `-w` | body width, one of the kit's 0.35, 0.69, 1.41, 2.85 and 5.73 um | 0.35 |
| `-squares` | l/w of the whole body, an integer from 0.5 um of l (2 at 0.35 um, otherwise 1) to 20 mm of l (57142 at 0.35 um, 3490 at 5.73 um) | 100 |
| `-segment` | longest l of one segment, 1 to 100 um, with at most 200 segments | 25 |

The body is cut into the fewest segments whose l is at most `-segment`. Their lengths differ by 5 nm at most and add up to exactly the squares times the width. The segments stand 0.48 um apart (poly.9), each between two contact heads of 2.16 um (licon.1c), and metal 1 straps join the heads at the top and the bottom in turn. A is the lower head of the first segment and B the free head of the last. Each body is drawn 0.16 um shorter than its l, because Magic adds 0.08 um at each end when it extracts the device. A closed p+ ring 0.48 um from the poly ties the substrate under the resistor and is SUB, the model's third terminal. In a block, SUB is joined to the ground of the other substrate taps, because signoff's LVS shorts two ports that both tap the substrate. LVS does not compare a resistor's third terminal, so a wrong SUB in a netlist goes unseen.

Each fold joint carries its netlist name (J1, J2 and on) as a label on the metal 1 of the head that ends its segment. The label is no port. Signoff flattens a block before it extracts it and keeps only the labels of the top cell, so every block names its resistors' joints again in its top cell with `design::inner_labels`, as INSTANCE_J1 and on, which is the name that the flattened schematic gives them (`xres_J1` to `xres_J10` in the comparators, `xr_J1`, `xrf1_J1` and `xrf2_J1` and on in the bias). A bench can therefore probe v(xcomp.xres.j1) on the extracted netlist as on the schematic, and `signoff extract signoff/rectifier.toml` names every joint of the three blocks.

The netlist has one line per segment in series (A, J1, J2 and on to B), each a fixed-width kit subcircuit such as sky130_fd_pr__res_xhigh_po_0p69 or sky130_fd_pr__res_high_po_0p35 with the segment's l, which is what Magic extracts. In res_xhigh_po every segment adds two heads of 188.2/(weff + 1.41) Ohm and loses 0.059 um of l in the model. A single line over the whole length would simulate another resistor (1.474 MOhm against 1.431 MOhm, 3 % high, at 200 segments of 1 um in `tclsh studies/passives.tcl`), although LVS passes it, because it merges series resistors and compares their summed length. At tt the resistance is close to squares × 2000 Ohm × w/weff plus the heads, where weff = w − 0.056 um, less a further 0.023 um at 0.35 um. This gives 2582 Ohm per square at 0.35 um, 2177 Ohm at 0.69 um and less than 4 % over 2000 Ohm at the wider widths. The high and low resistor corners move the resistance by 15 % either way (575.6 and 425.5 kOhm for the 0.5 MOhm cell at ss_cold and ff_hot, against 500.6 kOhm at tt, in the same study).

The combined kit, which signoff and the benches include, gives the body of res_xhigh_po no temperature coefficient in ngspice. The body's value is an expression of its own terminal voltages, and ngspice reads tc1 and tc2 of such a resistor only from the instance line, so the coefficients on its `.model resbody` card are dropped. The heads, whose value is a plain parameter, keep those of their card. A 0.35 um by 87.5 um line at tt and 10 mV reads 645.18, 645.18 and 645.17 kOhm at −40 °C, 27 °C and 85 °C in the combined kit, and 555.9, 500.6 and 462.5 kOhm in the kit's older `libs.tech/ngspice` library, which places tc1 = −1.47e-3 and tc2 = 2.7e-6 on the body's instance line (both from `tclsh studies/passives.tcl`). The two libraries also differ at 27 °C, because the combined model divides the sheet resistance by the effective width and the older one by the drawn width.

The two libraries do not agree on the coefficient either. The combined card writes the body's tc1 as −1.47e-3 − 5e-7 × rs, which is −2.47e-3 at the nominal 2 kOhm sheet, while the older card scales the second term by the sheet's variation (zero at nominal). The same study therefore applies both values from the card's 25 °C to the tt value of every sweep resistor, with tc2 = 2.7e-6 on the body and tc1 = −4.3e-4 and tc2 = −1.3e-5 on the heads. The heads are taken from the card's formula, and the body is the rest of the simulated value. For the 0.5 MOhm cell the study gives:

| tc1 of the body | −40 °C | 27 °C | 85 °C |
|---|---|---|---|
| none, as simulated | 500.58 kOhm | 500.61 kOhm | 500.52 kOhm |
| −1.47e-3 | 554.0 kOhm | 499.1 kOhm | 461.3 kOhm |
| −2.47e-3 | 586.4 kOhm | 498.1 kOhm | 431.4 kOhm |

Note that the simulated value is the body at 25 °C, so the corrected value at 27 °C lies 0.3 % or 0.5 % below it. Signoff simulates neither coefficient, so every figure that depends on this resistor at ss_cold or ff_hot must hold with either coefficient applied. A bias current set by the resistor is simulated too flat over temperature, and the bias work must allow for it.

The res_high_po model is linear. Each segment has one head of 345.8 Ohm squares over weff + 0.156 um and a body of 325 Ohm a square over l + 0.247 um, where weff = w − 0.001 um, less a further 0.023 um at 0.35 um. At 0.35 um this gives 717.6 Ohm a segment and 348.8 Ohm a square at 30 °C. The body's coefficients (tc1 = 0.514e-3, tc2 = 1.22e-6 from 30 °C) sit on the model card of a plain resistor, so ngspice applies them in the combined kit, and the resistor has no voltage coefficient. This is why the comparators' feedback resistor is a res_high_po: the res_xhigh_po body falls to zero a little above 300 V across a 22.6 um segment in the combined kit, which let a transient run away at the comparator's feedback node. The feedback resistor `hres_w035_sq1405_s45`, 11 segments of 44.7 um at 0.35 um, reads these values from its netlist in `tclsh studies/passives.tcl`:

| Corner | −40 °C | 27 °C | 85 °C |
|---|---|---|---|
| tt | 485.8 kOhm | 499.9 kOhm | 516.4 kOhm |
| ss_cold | 535.0 kOhm | | |
| ff_hot | | | 455.6 kOhm |

The hand figure of the model gives 499.86 kOhm at tt and 27 °C, as `tests/xres.test.tcl` holds within 0.1 %.

The generic models take any width, and Magic extracts a body of another width as sky130_fd_pr__res_xhigh_po or sky130_fd_pr__res_high_po with its w, but the kit characterises only its five widths, so the generators refuse the others. The least l of a line, 0.5 um, is that of the kit's Magic device generator for both resistors. The longest segment and the most segments are bounds of the generators' own, which keep the largest cell near 17,800 um².

## Body taps

The body tap must reach every point of the diffusion within 14.5 um, so a tap row serves fingers up to 13.42 um wide (the library tests hold both sides of this edge) and a guard ring a device whose middle lies within 14.5 um of the ring. LU.2 allows 15 um, but Magic's full rules already flag a tap row at 14.88 um and pass it at 14.83 um (`studies/tap_distance.tcl`), so the generator keeps 0.5 um back and refuses a larger device. The mirror and the pair measure the same distance across their own rows and tracks. The mirror's tap row lies under its three tracks, so it serves fingers up to 12.48 um, and in a ring the length of the row decides (25.26 um at 1:16 with two fingers a unit).

## Output and refusals

Each generator writes `build/mag/CELL.mag`, `build/spice/CELL.spice` and `build/xschem/CELL.sym`, labels every port on metal in the top cell and records its generator and parameters as cell properties. A parameter outside the rules or the modelled range is refused with an error naming the parameter, its value and the allowed range, and nothing is written. The rule values are kept in `arotile/rules.tcl`, each with the kit rule it implements.

## Symbols

The symbol is read back from the netlist that the generator has just written, so its pins are the ports of the cell's `.subckt` line in the same order. The pins run down the left side from the symbol's origin on a 20-unit pitch, the first half of the ports (one more when their number is odd), and the rest down the right side from the same height. A testbench can therefore label a pin at a known offset from the instance. The symbol is a primitive whose instance line calls the cell's own subcircuit (`x1 D G S B sw_n5v_w7_l050_nf8_c2`), so a netlist that places it carries no copy of the cell, and signoff or CACE supply the cell's schematic or extracted netlist. The symbol step fails, and with it the generator, when the netlist is missing, holds no `.subckt` line or more than one, defines another cell, has no ports or a port twice, a port that xschem cannot name, or no single `.ends`. `tests/symbol.test.tcl` holds the pins to the ports for a cell of every generator and netlists a placed symbol through xschem.

## Sweep

The sweep in `primitives/sweep.tcl` names every instance that is signed off. Its cells are signed off in five configurations, which `make signoff` runs side by side. Each lists exactly the cells that `sweep_configuration` in the sweep gives it (the library tests hold each list to the sweep), and `make build-NAME` draws only that configuration's cells, as its fault copies rebuild them.

| Configuration | Cells | Benches and rows | Faults |
|---|---|---|---|
| `signoff/primitives.toml` | the two reference switch arrays, the reference mirror and pair | switch and matching, with the locked limits at the specification's three corners and ten crossings | box_internal_units |
| `signoff/transistors.toml` | `arotile::mos` and `arotile::guard_ring` | mos | fingers_on_one_line, no_deep_nwell |
| `signoff/switches.toml` | `arotile::switch_array` | bypass | array_on_one_line, no_deep_nwell |
| `signoff/matched.toml` | `arotile::mirror` and `arotile::cc_pair` | matching_p | mirror_ratio_turned_round, pair_gates_swapped |
| `signoff/passives.toml` | `arotile::mimcap`, `arotile::xres` and `arotile::hres` | passives and feedback | mimcap_plates_swapped, xres_fold_joint_missing |

A fault copy rebuilds and re-checks every cell of its configuration, whichever cell its patch touches, so the split keeps each copy to one family. no_deep_nwell changes the isolated p-well that both `arotile::mos` and `arotile::switch_array` draw, so it is planted in both families.

The sweep holds each device type at its minimum and a typical length, with 1, 2 and 16 fingers, with a tap row and with a guard ring, and both ring types around devices of either kind. It also holds every generator at the edges of the range that it accepts, for each device type (the prefixes n5v, p5v and nvt):

| Edge | Cell | Size |
|---|---|---|
| widest finger on a tap row | `*_w13p42_l050_nf2` | 2 fingers of 13.42 um |
| widest finger in a guard ring | `*_w100_l050_nf2_ring` | 2 fingers of 100 um |
| widest finger in a guard ring at the most fingers | `*_w26p84_nf400_ring` | 400 fingers of 26.84 um |
| longest gate | `*_w042_l20_nf2`, `nvt_w042_l0905_nf2` | L = 20 um, and 0.905 um for nfet_03v3_nvt, the last grid point under its 0.908 um |
| most fingers on a tap row | `*_w042_l050_nf400` | 400 fingers of 0.42 um |
| rings around the largest devices | `ring_n_around_n5v_nf400`, `ring_p_around_p5v_w100` | an n ring and a p ring |

Switch arrays are swept with one, two and several columns of each device type, the two reference arrays of the switch bench (`sw_n5v_w7_l050_nf8_c2`, 112 um, and `sw_p5v_w11_l050_nf8_c4`, 352 um), the earlier reference arrays of 96 um and 320 um (`sw_n5v_w6_l050_nf8_c2`, `sw_p5v_w10_l050_nf8_c4`), a native bypass array of 50 um at L = 0.9 um in an isolated p-well (`sw_nvt_w5_l090_nf5_c2_iso`) and an array of 1200 um in two columns (`sw_n5v_w25_l050_nf24_c2`). Their edges are these:

| Edge | Cell | Size |
|---|---|---|
| widest finger on the longest line | `sw_n5v_w100_l050_nf10_c2`, `sw_p5v_w100_l050_nf10_c1`, `sw_nvt_w100_l050_nf1_c2_iso` | columns of 1000 um, and 100 um for nfet_03v3_nvt |
| widest finger at the most fingers | `sw_p5v_w26p34_l050_nf37_c1` | the middle of the column 14.5 um from the taps |
| most fingers | `sw_n5v_w042_l050_nf400_c2`, `sw_p5v_w042_l050_nf400_c1` | 400 fingers of 0.42 um in a column |
| most columns | `sw_n5v_w042_l050_nf1_c16`, `sw_p5v_w042_l050_nf1_c16`, `sw_nvt_w042_l050_nf1_c16_iso` | 16 columns |
| longest gate | `sw_n5v_w2_l20_nf2_c2`, `sw_p5v_w2_l20_nf2_c2`, `sw_nvt_w2_l0905_nf2_c2_iso` | L = 20 um, and 0.905 um for nfet_03v3_nvt |

Mirrors are swept at the smallest unit of each device type (`mr_*_w042_l050_nf2_r1to1`), at the reference 3:4 mirror of the matching bench in both placements (`mr_n5v_w5_l5_nf2_r3to4_cc` and `_id`, units of two 5 um fingers at L = 5 um), at the comparators' ratio in PMOS (`mr_p5v_w5_l5_nf2_r4to3_cc_ring`), at the bias core's 1:8 in both types, at a native 3:4 in a ring and at 2:2. Their edges are these:

| Edge | Cell | Size |
|---|---|---|
| widest finger on a tap row | `mr_n5v_w12p48_l050_nf2_r1to16` | 12.48 um, the top of the diffusion 14.5 um from the taps |
| widest finger in a ring of a long row | `mr_p5v_w25p26_l050_nf2_r1to16_ring` | 25.26 um at 1:16 |
| widest finger | `mr_n5v_w100_l050_nf2_r1to1_ring` | 100 um |
| native branch at its line limit | `mr_nvt_w12p48_l050_nf2_r1to4` | 99.84 um on the OUT line |
| longest gate | `mr_n5v_w042_l20_nf2_r3to4_cc`, `mr_p5v_w042_l20_nf2_r3to4_cc`, `mr_nvt_w042_l0905_nf2_r3to4_cc` | L = 20 um, and 0.905 um for nfet_03v3_nvt |
| most fingers | `mr_n5v_w042_l050_nf200_r1to1` | 400 fingers |
| most units | `mr_p5v_w042_l050_nf12_r16to16_cc_ring` | 32 units in centroid order |
| ratio turned round | `mr_p5v_w042_l050_nf2_r16to1` | 16:1 |

Pairs are swept at the smallest unit of each device type in the abba row (`cp_*_w042_l050_nf1_abba`) and in the quad, at the reference NMOS pair of the matching bench (`cp_n5v_w8_l2_nf2_abba`, two units of two 8 um fingers at L = 2 um, 64 um² of gate for each device), at a PMOS pair of 112 um² (`cp_p5v_w14_l2_nf2_abba`), both also as a quad, and at a native pair. These sizes are eight and fourteen times the 8 um by 1 um inputs of the unbalanced-biased comparator paper (Table I). Gate area sets the spread by Pelgrom's law, and the measured 4.7 mV and 6.1 mV of 8 um by 1 um pairs need at least 5.5 and 13.7 times that area to reach the comparators' budgets of 2.0 mV and 1.65 mV. Their edges are these:

| Edge | Cell | Size |
|---|---|---|
| widest finger | `cp_n5v_w100_l050_nf1_abba` | 100 um |
| widest finger at twenty fingers a unit | `cp_p5v_w23p64_l050_nf20_abba`, `cp_n5v_w11p3_l050_nf20_quad` | the middle of the row 14.5 um from the ring |
| most fingers | `cp_n5v_w042_l050_nf100_abba` | 400 fingers |
| longest line | `cp_n5v_w5_l050_nf100_abba`, `cp_nvt_w10_l050_nf5_quad` | 1000 um a device, and 100 um for nfet_03v3_nvt |
| longest gate | `cp_n5v_w042_l20_nf1_quad`, `cp_p5v_w042_l20_nf1_abba`, `cp_nvt_w042_l0905_nf1_abba` | L = 20 um, and 0.905 um for nfet_03v3_nvt |

MIM capacitors are swept at the smallest, the 0.2 pF comparator feedback capacitor and the largest:

| Edge | Cell | Size |
|---|---|---|
| smallest | `mim_w1_l1` | 1 by 1 um, 2.6 fF |
| comparator feedback capacitor | `mim_w9p85_l9p85` | 9.85 by 9.85 um, 0.2 pF |
| largest | `mim_w30_l30` | 30 by 30 um, 1.82 pF |
| thinnest at the longest side | `mim_w1_l20` | 1 by 20 um, the 20:1 limit |

The res_xhigh_po resistors are swept at the smallest (`xres_w035_sq2`, 4.95 kOhm), a 0.5 MOhm resistor at 0.69 um (`xres_w069_sq230`, 500.6 kOhm at tt in 7 segments), one resistor of each middle width and 40 MOhm for a 50 nA load at 2 V (`xres_w035_sq15494_s100`, 39.99 MOhm at tt in 55 segments). The 0.69 um body of the 0.5 MOhm resistor matches about twice as well as 0.35 um, in about three times the area. Their edges are these:

| Edge | Cell | Size |
|---|---|---|
| widest body | `xres_w573_sq20` | 5 segments of 22.92 um at 5.73 um |
| least resistance | `xres_w573_sq1` | 1 square of 5.73 um, 2.05 kOhm |
| most segments | `xres_w035_sq571_s1` | 200 segments of 1 um and 0.995 um |
| longest segments | `xres_w035_sq2000_s100` | 7 segments of 100 um |
| most squares | `xres_w035_sq57142_s100` | 200 segments of 100 um, 147 MOhm |

The res_high_po resistors are swept at the smallest (`hres_w035_sq2`, 1.66 kOhm), the comparators' feedback resistor (`hres_w035_sq1405_s45`, 499.9 kOhm at tt in 11 segments) and one resistor of each middle width (`hres_w069_sq100`, `hres_w141_sq50`, `hres_w285_sq10`), with the same edges:

| Edge | Cell | Size |
|---|---|---|
| widest body | `hres_w573_sq20` | 5 segments of 22.92 um at 5.73 um, 6.85 kOhm |
| least resistance | `hres_w573_sq1` | 1 square of 5.73 um, 397 Ohm |
| most segments | `hres_w035_sq571_s1` | 200 segments of 1 um and 0.995 um, 391.5 kOhm |
| longest segments | `hres_w035_sq2000_s100` | 7 segments of 100 um, 703.2 kOhm |
| most squares | `hres_w035_sq57142_s100` | 200 segments of 100 um, 20.09 MOhm |

The resistances and capacitances are those of the netlists at tt in `tclsh studies/passives.tcl`, and the extraction of each resistor gives the same value within 0.001 % there.

Gate contacts are swept between the round lengths as well. Seven mirrors broke npc.2 before each dummy got a single contact cut (see Ratioed mirror), and each stays in the sweep:

| Cell | Row |
|---|---|
| `mr_n5v_w042_l077_nf100_r1to1` | 200 fingers, interdigitated |
| `mr_n5v_w042_l075_nf12_r1to1` | 24 fingers, interdigitated |
| `mr_n5v_w2_l0705_nf28_r3to4_cc` | 196 fingers, centroid |
| `mr_p5v_w042_l0685_nf16_r4to3_ring` | 112 fingers, interdigitated, in a ring |
| `mr_p5v_w1_l0705_nf28_r4to3_cc_ring` | 196 fingers, centroid, in a ring |
| `mr_nvt_w042_l0655_nf100_r1to1` | 200 fingers, interdigitated |
| `mr_nvt_w084_l0685_nf16_r3to4_cc_ring` | 112 fingers, centroid, in a ring |

Every generator that draws gate contacts is also swept at 13 gate lengths from 0.53 um to 0.89 um in steps of 0.03 um, in rows of more than a hundred fingers of 0.42 um, with the device type turning over n5v, p5v and nvt from one length to the next: `*_w042_l0NN_nf120` transistors (every second one in a ring), `sw_*_w042_l0NN_nf120_c1` arrays, `mr_*_w042_l0NN_nf16_r3to4` mirrors of 112 fingers in both placements (the native ones in a ring) and `cp_*_w042_l0NN_nf26_abba` pairs of 104 fingers, where NN is the length in hundredths of a micrometre. The transistor, the switch array and the pair draw no contact as close to another as the old dummy contact, and these cells show them clean at the same lengths.

Every generator that joins the library brings its own edge cells. An edge cell that fails stays in the sweep and is listed in `signoff/pending` until the generator is mended, and the accepted range is not narrowed to hide it. `tests/sim_point.test.tcl` also simulates at tt the 100 um and longest-gate cells of each device type and the 400-finger NMOS in its ring, so a model bin is known to exist at each of these edges.

## Testbenches

Every testbench is an xschem schematic, `xschem/tb_NAME.sch`, that holds the cells under test as their symbols, the sources and the measurements in a code block, and no `.param` of its own. `make build` netlists each one with `scripts/netlist.tcl` into `build/benches/tb_NAME.spice`, which is the deck that signoff runs with its own models, corner, parameters and cells. The netlister fails on a missing symbol, a pin that no label reaches (xschem names such a net netN), a deck without a `.control` section or `.end`, and any xschem error, and `tests/netlist.test.tcl` holds each of these cases. The symbols of the sweep's cells are found through `xschem/xschemrc`, which adds `build/xschem` to the kit's library path.

The same bodies run under CACE. `cace/primitives.yaml` wraps the switch and matching testbenches in templates (`cace/templates/switch.sch` and `matching.sch`) that load the combined library's transistor, resistor and capacitor files as three conditions (process, res and cap, as signoff names them), set temp and vdd, include the reference cells from `build/spice` or from signoff's extraction in `build/extracted` (condition netlist), include the testbench, and write CACE's data file. CACE's device under test is `xschem/primitives.sch`, which holds the four reference cells. `doc/cace_primitives.md` gives the full run and the corner crossings.

## Switch bench

`xschem/tb_switch.sch` measures the on-resistance of the two reference arrays, `sw_n5v_w7_l050_nf8_c2` (112 um) and `sw_p5v_w11_l050_nf8_c4` (352 um), which the locked rows switch_n_ron and switch_p_ron hold to at most 50 Ohm. The gate is driven to vdd (the NMOS gate at vdd, the PMOS gate at ground with source and body at vdd), 50 mV is set across the switch, and the figure is 50 mV over the drain current. signoff runs it on the extracted netlists of both arrays, which keep their wire resistance (`parasitics = "rc"`). A current under 1 uA stops the run with an error and no figure, so that a missing or open array cannot read as a number. `tests/switch_bench.test.tcl` runs the same deck on stand-in resistors and on the schematic netlists at tt.

`signoff/primitives.toml` holds the locked rows at ten corners more than the specification's three, all at vdd = 2.0 V: ss at 85 C (ss_hot), ff at -40 C (ff_cold), sf and fs at -40 C and 85 C, and ss and ff with the resistor and capacitor files turned against the transistors at both temperatures. The earlier reference arrays of 96 um and 320 um met the rows at tt, ss_cold and ff_hot but missed them at fs at 85 C (50.72 Ohm, NMOS) and sf at 85 C (50.07 Ohm, PMOS) in the first run of the CACE datasheet, so both arrays were widened by one micrometre a finger.

The figures of `signoff run signoff/primitives.toml` inside `.ci/run` on a clean clone of c850197 (build/signoff/primitives/spec/values.csv) are these, in Ohm after extraction:

| Corner | ron_n_ohm | ron_p_ohm |
|---|---|---|
| tt | 34.80 | 39.07 |
| ss_cold | 30.03 | 36.62 |
| ff_hot | 38.46 | 40.01 |
| ss_hot | 43.70 | 46.20 |
| ff_cold | 26.62 | 31.40 |
| sf_cold | 26.45 | 37.49 |
| sf_hot | 38.09 | 46.75 |
| fs_cold | 30.46 | 30.94 |
| fs_hot | 44.43 | 39.78 |

The corners with the resistor and capacitor files turned give the same figures as the corners of the same transistors and temperature, because the arrays hold no resistor or capacitor. At tt the schematic netlists give 30.91 Ohm and 34.49 Ohm (3.46 and 12.14 kOhm um in `tests/switch_bench.test.tcl`), so the wiring adds 3.9 Ohm to the NMOS array and 4.6 Ohm to the PMOS array there.

## Matching bench

`xschem/tb_matching.sch` measures the reference mirror `mr_n5v_w5_l5_nf2_r3to4_cc` and the reference pair `cp_n5v_w8_l2_nf2_abba`, which the stretch rows mirror_ratio_error and pair_offset_sigma hold. The diode-connected input of the mirror takes 100 nA and its output is held at vdd/2. The figure ratio_error_pct is the absolute error of the output to input ratio against 4/3 in percent, at most 1 % at every corner without mismatch. Each device of the pair is diode-connected and takes 100 nA, with sources and body at ground. The figure pair_offset_mv is V(GA) − V(GB), and its sigma over 40 mismatch samples at tt must be at most 2.0 mV. Each current source has 1e15 Ohm beside it, so that an open branch still has an operating point. A failed operating point, a branch under 10 nA or a diode-connected node above vdd stops the run with an error and no figure.

`tests/matching_bench.test.tcl` runs the same deck on stand-in cells of known ratio and offset, in both orders of the branches, and on the schematic netlists at tt with the seeds and `.spiceinit` that signoff uses. There the mirror is held to the error that one 10 um unit predicts from its currents at the two drain voltages (bench over prediction within 1/√2 to √2), and the pair to 1.66 mV, which is the 4.7 mV of a pair of 8 um by 1 um devices at 100 nA scaled by the square root of the gate area (0.65 to 1.28 of it, three standard errors of a 40-sample sigma either side of the 0.91 that 300 seeds give).

The figures after extraction come from `signoff run signoff/primitives.toml` inside `.ci/run` on a clean clone of be312cf (build/signoff/primitives/spec/values.csv), and the schematic figures from `tclsh studies/matching.tcl`:

| Figure | Corner | Extracted | Schematic |
|---|---|---|---|
| ratio_error_pct | tt | 0.48 | 0.53 |
| ratio_error_pct | ss_cold | 0.29 | 0.41 |
| ratio_error_pct | ff_hot | 0.69 | 0.69 |
| sigma of pair_offset_mv over 40 samples | tt | 1.33 | 1.18 |

The mirror's error comes from the output conductance of its units, because the output sits at 1 V and the input near the gate voltage. The extracted netlist lists every 5 um finger, which the model gives more output conductance than the 30 um and 40 um lines of the schematic. Smaller units miss the row after extraction, as `tclsh studies/mirror_size.tcl` shows (ratio error in %, extracted):

| Unit | tt | ss_cold | ff_hot |
|---|---|---|---|
| two 3 um fingers at L = 3 um | 1.28 | 0.75 | 1.80 |
| two 4 um fingers at L = 4 um | 0.74 | 0.44 | 1.05 |
| two 5 um fingers at L = 5 um (reference) | 0.48 | 0.29 | 0.69 |

The row holds the mirror without mismatch. With mismatch the reference mirror's ratio error ranges from 0.04 % to 5.8 % over 40 extracted samples at tt (`signoff sim signoff/primitives.toml matching --samples 40`), so the spread of a mirror's ratio, not its nominal error, dominates where a comparator's built-in offset depends on it. A 3 % ratio error moves the built-in offset by eta VT times 0.03, about 1.1 mV for COMP1.

The size of the pair rests on the sigma over 300 seeds in `studies/matching.tcl`:

| Pair | Gate area of each device | Seeds 1 to 40 | Seeds 1 to 300 |
|---|---|---|---|
| 8 um by 1 um | 8 um² | 3.32 mV | 4.26 mV |
| two units of two 5 um fingers at L = 2 um | 40 um² | 1.49 mV | 1.92 mV |
| `cp_n5v_w8_l2_nf2_abba` | 64 um² | 1.18 mV | 1.51 mV |

A pair of 40 um², five times the paper's gate area, sits 4 % under the limit over 300 seeds, so about one set of 40 samples in three would miss it. The reference pair of 64 um² would miss it less than once in a hundred. The pair of 8 um by 1 um devices, measured earlier at 4.7 mV over 24 seeds, reads 4.26 mV over 300 seeds, and Pelgrom's scaling with gate area holds for these draws.

## Family benches

Each family configuration holds rows of the project's own on a bench of its own, run by signoff at tt, ss_cold and ff_hot on the extracted netlists. The limits are not part of the locked specification.

| Bench | Cell | Figure | Row | Limit |
|---|---|---|---|---|
| `xschem/tb_mos.sch` | `n5v_w26p84_nf400_ring` | ron_w_n_kohm_um, on-resistance times 10736 um at Vgs = vdd and Vds = 50 mV | mos_n_ron_w | at most 4.5 kOhm um |
| `xschem/tb_mos.sch` | `p5v_w26p84_nf400_ring` | ron_w_p_kohm_um, the same for the PMOS | mos_p_ron_w | at most 15.9 kOhm um |
| `xschem/tb_bypass.sch` | `sw_nvt_w5_l090_nf5_c2_iso` | bypass_off_na, drain current with gate and isolated p-well at −0.8 V and the drain at vdd | bypass_off | at most 10 nA |
| `xschem/tb_matching_p.sch` | `cp_p5v_w14_l2_nf2_abba` | pair_p_offset_mv without mismatch | pair_p_systematic_offset | within ±0.1 mV |
| `xschem/tb_matching_p.sch` | `mr_p5v_w5_l5_nf2_r4to3_cc_ring` | ratio_p_error_pct at 100 nA, against 3/4 | mirror_p_ratio_error | at most 1 %, stretch |
| `xschem/tb_matching_p.sch` | `cp_p5v_w14_l2_nf2_abba` | sigma of pair_p_offset_mv over 40 samples at tt | pair_p_offset_sigma | at most 1.65 mV, stretch |
| `xschem/tb_passives.sch` | `xres_w069_sq230` | resistor_mohm, 10 mV across it at vdd/2 with SUB at ground | comparator_resistor | 0.35 to 0.70 MOhm |
| `xschem/tb_passives.sch` | `mim_w9p85_l9p85` | capacitor_pf at 1 MHz | comparator_capacitor | 0.17 to 0.25 pF |
| `xschem/tb_feedback.sch` | `hres_w035_sq1405_s45` | resistor_mohm, 10 mV across it at vdd/2 with SUB at ground | feedback_resistor | 0.43 to 0.56 MOhm |

The transistor limits are the hand figures of 3.6 and 12.2 kOhm um with the 25 % and 30 % that `tests/sim_point.test.tcl` allows around them. The bypass limit is a twentieth of the bypass share of the reverse charge (0.5 % of about 40 nC a cycle, 0.2 uA on average). The res_xhigh_po resistor's span holds at both resistor corners with either of the temperature coefficients that the simulation drops (see Precision resistors). The comparators' feedback resistor keeps its coefficient in the simulation and reads 0.4999, 0.5350 and 0.4556 MOhm at tt, ss_cold and ff_hot on its extracted netlist (`signoff run signoff/passives.toml --only spec,faults` on ad42691), and its limits leave about 5 % beyond both extremes, so a resistor drawn 6 % off its value fails at one corner or the other. The PMOS mirror and pair are the ratio and input devices planned for COMP2, held to the same 1 % as the reference mirror and to COMP2's spread budget of 1.65 mV. The run stops with an error and prints no figure when a transistor passes under 1 mA, when the bypass array passes under 10 nA as a diode at Vgs = 0 with 0.1 V forward (bypass_on_ua, printed), when a matching branch passes under 10 nA or a diode-connected node falls below ground, and when the resistor or the capacitor passes no current. `tests/bench_decks.test.tcl` runs the five netlisted decks on stand-in cells and on the schematic netlists at tt.

The figures of `.ci/run` on a clean clone of bd9a3a7 (build/signoff/NAME/spec/values.csv) are these:

| Row | tt | ss_cold | ff_hot |
|---|---|---|---|
| mos_n_ron_w | 3.46 kOhm um | 2.91 kOhm um | 3.90 kOhm um |
| mos_p_ron_w | 12.14 kOhm um | 11.31 kOhm um | 12.44 kOhm um |
| bypass_off | 0.028 nA | 0.028 nA | 0.029 nA |
| pair_p_systematic_offset | 1.5e-8 mV | −8.8e-9 mV | 1.2e-8 mV |
| mirror_p_ratio_error | 0.42 % | 0.83 % | 1.28 % |
| comparator_resistor | 0.500 MOhm | 0.575 MOhm | 0.425 MOhm |
| comparator_capacitor | 0.211 pF | 0.238 pF | 0.185 pF |

The sigma of pair_p_offset_mv over 40 samples at tt is 1.79 mV. Both PMOS stretch rows miss, so the 112 um² pair and the 4:3 mirror at 5 um by 5 um units are smaller than COMP2 needs. By Pelgrom's law the pair needs about 132 um², and the mirror's error at ff_hot moves COMP2's built-in offset by about 0.45 mV. Both misses stand in `signoff/pending` for the comparator work. The bypass figure is ngspice's gmin floor, so it says only that the array is off. With `option gmin=1e-18` added to the deck for one `signoff sim signoff/switches.toml bypass` run, which is not kept, the channel gives 1.3 pA at ff_hot. At Vgs = 0 with 0.1 V forward the array passes 10.97, 0.63 and 47.0 uA at tt, ss_cold and ff_hot in the same CI run (bypass_on_ua in build/signoff/switches/spec/bypass/CORNER/run.log). In `tests/bench_decks.test.tcl` the schematic netlists at tt give 3.464 and 12.139 kOhm um against the hand figures of 3.6 and 12.2, 0.5006 MOhm against 230 squares at 2177 Ohm, and 0.2000 pF against 2 fF/um² on the MIM area widened by 0.15 um each way.
