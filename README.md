# Arotile

Arotile is a Tcl library of Magic layout primitives for the SKY130 5 V devices, and the analog blocks built from it for wearable piezoelectric harvesters. Every primitive is drawn by the library's own code, and every generator writes a layout together with the netlist that the layout must match, so each instance can be held to the kit's DRC and to LVS on its own.

The first block is the active voltage-doubling rectifier of the unbalanced-biased comparator paper, laid out whole and signed off after extraction over corners and mismatch, with a VOUT-good monitor beside it. An LDO and a 1.8 V rectifier follow in the next release. The specification is locked in `signoff/*.limits.toml`. What is not built or not met yet is listed in `signoff/pending` with its reason.

## Primitives

The library is the Tcl package `arotile`, loaded in Magic with the kit's magicrc. Sizes are in um on the 5 nm grid.

```tcl
lappend auto_path $root
package require arotile
arotile::mos n_sw -type nfet_g5v0d10v5 -w 2 -l 0.5 -nf 16 -guard 1
arotile::guard_ring n_sw_ring -type n -around n_sw
arotile::switch_array ms1 -type nfet_g5v0d10v5 -w 6 -l 0.5 -nf 8 -columns 2
```

`arotile::mos CELL` draws a multi-finger transistor with ports D (metal 2), G, S and B (metal 1), and NW and GR (metal 1) when it sits in an isolated p-well.

| Option | Values | Default |
|---|---|---|
| `-type` | nfet_g5v0d10v5, pfet_g5v0d10v5 or nfet_03v3_nvt | nfet_g5v0d10v5 |
| `-w` | finger width, 0.42 to 100 um | 1 |
| `-l` | gate length, 0.5 to 20 um (nfet_03v3_nvt 0.5 to 0.908 um) | 0.5 |
| `-nf` | fingers, 1 to 400 | 1 |
| `-guard` | 0 for a tap row under the source bus, 1 for a closed guard ring | 0 |
| `-isolated` | 1 puts an NMOS with its guard ring in an isolated p-well | 0 |

`arotile::switch_array CELL` draws a wide switch as columns of fingers. Its ports are D, G and S (metal 2) and B (metal 1), with GR for a PMOS and NW and GR for an isolated p-well (metal 1).

| Option | Values | Default |
|---|---|---|
| `-type` | nfet_g5v0d10v5, pfet_g5v0d10v5 or nfet_03v3_nvt | nfet_g5v0d10v5 |
| `-w` | finger width, 0.42 to 100 um | 5 |
| `-l` | gate length, as for `arotile::mos` | 0.5 |
| `-nf` | fingers in each column, 1 to 400, with at most 1000 um in a column (100 um for nfet_03v3_nvt) | 8 |
| `-columns` | columns, 1 to 16 | 2 |
| `-isolated` | 1 puts an NMOS array in an isolated p-well | 0 |

`arotile::guard_ring CELL` draws a closed ring of thick-oxide taps with contacts, local interconnect and a metal 1 strap.

| Option | Values | Default |
|---|---|---|
| `-type` | p (p+ tap in the substrate) or n (n+ tap in an n-well) | p |
| `-box {x1 y1 x2 y2}` | the area inside the ring, in um | |
| `-around CELL` | a cell drawn earlier in the same session, which is copied flat inside the ring | |

Exactly one of `-box` and `-around` is given. A bare ring has the single port B, and its n-well fills the ring so that a PMOS placed inside shares it. Around a cell, the ring keeps that cell's ports. A p ring around an NMOS and an n ring around a PMOS join the cell's body B, and the other two pairings bring the ring out as GR. A bare ring holds no device, which signoff's LVS refuses, so the sweep proves the ring with `-around`.

The transistor has vertical fingers over one diffusion strip with shared source and drain columns. Sources drop to a metal 1 bus below the device, drains rise through via 1 to a metal 2 bus across the fingers, and the gates meet in a poly bar above with a metal 1 strap. A PMOS sits in its own n-well, which the body tap or the n+ ring contacts. The netlist has one device line per finger. Lines wider than the model bins (1000 um for the 5 V devices, 100 um for nfet_03v3_nvt) have no model, and a line of several fingers with nf can fall into a hole where ngspice picks the bin by the whole width and evaluates the model at one finger's width (a 4 um pfet_g5v0d10v5 line with nf = 2 at L = 0.5 um stops on a negative Pclm in the case `pfet_one_line_4um_nf2` of `tests/sim_point.test.tcl`).

A switch array places its columns side by side, each drawn like a transistor with a 1 um source bus, and runs a vertical tap strip of the body between every two columns inside a closed ring of the body. The drains join on the metal 2 bus across the middle of the fingers, and the sources and gates on metal 2 bars along the bottom and the top of the columns. A PMOS array has its n+ ring in the n-well inside a p+ ring to the substrate (GR). The netlist has one line per column, a single device of the column's whole width with nf left at 1, so that no line exceeds the model bins and none falls into the nf hole. The narrow-width effect of thin fingers therefore appears only in the extracted netlist, which lists every finger.

In an isolated p-well the NMOS body B is a p+ ring inside a deep n-well. Around it lie the n-well ring on the deep n-well's edge with its n+ tap ring (NW, to VDD in the rectifier) and a p+ ring in the substrate (GR, to GND). The n-well ring overlaps the deep n-well by 1.03 um inside and 0.4 um outside (nwell.6 and nwell.5a), and both p+ rings keep 0.43 um from it, so that the n+ tap at its least n-well enclosure of 0.33 um stays 0.76 um from either (difftap.20). A p+ ring to GND inside the well would tie the body to ground, so none is drawn there.

The body tap must reach every point of the diffusion within 14.5 um, so a tap row serves fingers up to 13.42 um wide (the library tests hold both sides of this edge) and a guard ring a device whose middle lies within 14.5 um of the ring. LU.2 allows 15 um, but Magic's full rules already flag a tap row at 14.88 um and pass it at 14.83 um (`studies/tap_distance.tcl`), so the generator keeps 0.5 um back and refuses a larger device.

Each generator writes `build/mag/CELL.mag` and `build/spice/CELL.spice`, labels every port on metal in the top cell and records its generator and parameters as cell properties. A parameter outside the rules or the modelled range is refused with an error naming the parameter, its value and the allowed range, and nothing is written. The rule values are kept in `arotile/rules.tcl`, each with the kit rule it implements.

The sweep in `primitives/sweep.tcl` names every instance that is signed off, and `signoff/primitives.toml` lists the same cells. It holds each device type at its minimum and a typical length, with 1, 2 and 16 fingers, with a tap row and with a guard ring, and both ring types around devices of either kind. It also holds every generator at the edges of the range that it accepts, for each device type (the prefixes n5v, p5v and nvt):

| Edge | Cell | Size |
|---|---|---|
| widest finger on a tap row | `*_w13p42_l050_nf2` | 2 fingers of 13.42 um |
| widest finger in a guard ring | `*_w100_l050_nf2_ring` | 2 fingers of 100 um |
| widest finger in a guard ring at the most fingers | `*_w26p84_nf400_ring` | 400 fingers of 26.84 um |
| longest gate | `*_w042_l20_nf2`, `nvt_w042_l0905_nf2` | L = 20 um, and 0.905 um for nfet_03v3_nvt, the last grid point under its 0.908 um |
| most fingers on a tap row | `*_w042_l050_nf400` | 400 fingers of 0.42 um |
| rings around the largest devices | `ring_n_around_n5v_nf400`, `ring_p_around_p5v_w100` | an n ring and a p ring |

Switch arrays are swept with one, two and several columns of each device type, the two reference arrays of the switch bench (`sw_n5v_w6_l050_nf8_c2`, 96 um, and `sw_p5v_w10_l050_nf8_c4`, 320 um), a native bypass array of 50 um at L = 0.9 um in an isolated p-well (`sw_nvt_w5_l090_nf5_c2_iso`) and an array of 1200 um in two columns (`sw_n5v_w25_l050_nf24_c2`). Their edges are these:

| Edge | Cell | Size |
|---|---|---|
| widest finger on the longest line | `sw_n5v_w100_l050_nf10_c2`, `sw_p5v_w100_l050_nf10_c1`, `sw_nvt_w100_l050_nf1_c2_iso` | columns of 1000 um, and 100 um for nfet_03v3_nvt |
| widest finger at the most fingers | `sw_p5v_w26p34_l050_nf37_c1` | the middle of the column 14.5 um from the taps |
| most fingers | `sw_n5v_w042_l050_nf400_c2`, `sw_p5v_w042_l050_nf400_c1` | 400 fingers of 0.42 um in a column |
| most columns | `sw_n5v_w042_l050_nf1_c16`, `sw_p5v_w042_l050_nf1_c16`, `sw_nvt_w042_l050_nf1_c16_iso` | 16 columns |
| longest gate | `sw_n5v_w2_l20_nf2_c2`, `sw_p5v_w2_l20_nf2_c2`, `sw_nvt_w2_l0905_nf2_c2_iso` | L = 20 um, and 0.905 um for nfet_03v3_nvt |

Every generator that joins the library brings its own edge cells. An edge cell that fails stays in the sweep and is listed in `signoff/pending` until the generator is mended, and the accepted range is not narrowed to hide it. `tests/sim_point.test.tcl` also simulates at tt the 100 um and longest-gate cells of each device type and the 400-finger NMOS in its ring, so a model bin is known to exist at each of these edges.

## Switch bench

`benches/switch.sp` measures the on-resistance of the two reference arrays, which the locked rows switch_n_ron and switch_p_ron hold to at most 50 Ohm at every corner. The gate is driven to vdd (the NMOS gate at vdd, the PMOS gate at ground with source and body at vdd), 50 mV is set across the switch, and the figure is 50 mV over the drain current. signoff runs it on the extracted netlists of both arrays, which keep their wire resistance (`parasitics = "rc"`). A current under 1 uA stops the run with an error and no figure, so that a missing or open array cannot read as a number. `tests/switch_bench.test.tcl` runs the same deck on stand-in resistors and on the schematic netlists at tt.

The figures of `signoff run signoff/primitives.toml` on this revision (build/signoff/primitives/spec/values.csv) are these:

| Corner | ron_n_ohm | ron_p_ohm |
|---|---|---|
| tt | 39.4 | 41.6 |
| ss_cold | 33.7 | 38.9 |
| ff_hot | 43.7 | 42.7 |

Both arrays are worst at ff_hot, 6.3 Ohm and 7.3 Ohm under the limit. At tt the NMOS array gives 3.78 kOhm um against the hand figure of 3.6 kOhm um, and its schematic netlist gives 3.46 kOhm um in `tests/switch_bench.test.tcl`. A first run of the same bench without wire resistance read 35.8 Ohm at tt, so the wiring adds about 3.6 Ohm there.

## Commands

The project needs Magic, Netgen, ngspice, KLayout, xschem, Tcl, GNU make and the sign-off command `signoff`, with `PDK_ROOT` pointing at a folder that holds sky130A.

| Command | Does |
|---|---|
| `make` | builds every layout and netlist from source and runs `signoff run` on each configuration in `signoff/` |
| `make test` | builds the sweep and runs the library's unit tests, the ΔV script's tests, the ngspice check of sweep points, the switch bench's tests and the tests of the native leakage study; the last line reads `N passed, N failed` |

`signoff/primitives.toml` also plants four faults of our own.

| Fault | Planted bug | Must fail |
|---|---|---|
| `box_internal_units` | Magic's box is set in internal units, which leaves the magscale line out of every saved layout, so it reads back at twice its size | LVS |
| `fingers_on_one_line` | a transistor's fingers are netlisted on one line with nf | the ngspice check of the PMOS sweep point |
| `array_on_one_line` | a switch array is netlisted as one line of its whole width | the ngspice check of the 1200 um array |
| `no_deep_nwell` | the deep n-well under an isolated p-well is left out, so the body joins the substrate ring GR | LVS |

`.ci/run` installs what it needs from Debian's packages, checks that the tools are present, runs both commands and prints `signoff/pending`.

Only a last line `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which is the state of every configuration until the rows listed there are met.

## Files

| Path | Holds |
|---|---|
| `arotile/` | the library |
| `primitives/` | the sweep and its build script |
| `studies/` | one-off studies: the tap distance at which Magic flags LU.2, and operating points of nfet_03v3_nvt for the bypass devices |
| `benches/` | ngspice decks that signoff runs at every corner |
| `scripts/delta_v.tcl` | the built-in comparator offsets from Equation 4 of the unbalanced-biased comparator paper |
| `scripts/sim_point.tcl` | on-resistance of a transistor netlist at tt in ngspice, which fails on a size with no model |
| `signoff/` | the configurations, the locked limits and the pending list |
| `tests/` | test suites, our own inputs in `tests/cases/` |
| `doc/design_review.rst` | the design review's findings and what covers each |
