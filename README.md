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
```

`arotile::mos CELL` draws a multi-finger transistor with ports D (metal 2), G, S and B (metal 1).

| Option | Values | Default |
|---|---|---|
| `-type` | nfet_g5v0d10v5, pfet_g5v0d10v5 or nfet_03v3_nvt | nfet_g5v0d10v5 |
| `-w` | finger width, 0.42 to 100 um | 1 |
| `-l` | gate length, 0.5 to 20 um (nfet_03v3_nvt 0.5 to 0.908 um) | 0.5 |
| `-nf` | fingers, 1 to 400 | 1 |
| `-guard` | 0 for a tap row under the source bus, 1 for a closed guard ring | 0 |

`arotile::guard_ring CELL` draws a closed ring of thick-oxide taps with contacts, local interconnect and a metal 1 strap.

| Option | Values | Default |
|---|---|---|
| `-type` | p (p+ tap in the substrate) or n (n+ tap in an n-well) | p |
| `-box {x1 y1 x2 y2}` | the area inside the ring, in um | |
| `-around CELL` | a cell drawn earlier in the same session, which is copied flat inside the ring | |

Exactly one of `-box` and `-around` is given. A bare ring has the single port B, and its n-well fills the ring so that a PMOS placed inside shares it. Around a cell, the ring keeps that cell's ports. A p ring around an NMOS and an n ring around a PMOS join the cell's body B, and the other two pairings bring the ring out as GR. A bare ring holds no device, which signoff's LVS refuses, so the sweep proves the ring with `-around`.

The transistor has vertical fingers over one diffusion strip with shared source and drain columns. Sources drop to a metal 1 bus below the device, drains rise through via 1 to a metal 2 bus across the fingers, and the gates meet in a poly bar above with a metal 1 strap. A PMOS sits in its own n-well, which the body tap or the n+ ring contacts. The netlist has one device line per finger. Lines wider than the model bins (1000 um for the 5 V devices, 100 um for nfet_03v3_nvt) have no model, and a line of several fingers with nf can fall into a hole where ngspice picks the bin by the whole width and evaluates the model at one finger's width (a 4 um pfet_g5v0d10v5 line with nf = 2 at L = 0.5 um stops on a negative Pclm in the case `pfet_one_line_4um_nf2` of `tests/sim_point.test.tcl`).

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

Every generator that joins the library brings its own edge cells. An edge cell that fails stays in the sweep and is listed in `signoff/pending` until the generator is mended, and the accepted range is not narrowed to hide it. `tests/sim_point.test.tcl` also simulates at tt the 100 um and longest-gate cells of each device type and the 400-finger NMOS in its ring, so a model bin is known to exist at each of these edges.

## Commands

The project needs Magic, Netgen, ngspice, KLayout, xschem, Tcl, GNU make and the sign-off command `signoff`, with `PDK_ROOT` pointing at a folder that holds sky130A.

| Command | Does |
|---|---|
| `make` | builds every layout and netlist from source and runs `signoff run` on each configuration in `signoff/` |
| `make test` | builds the sweep and runs the library's unit tests, the ΔV script's tests, the ngspice check of sweep points and the tests of the native leakage study; the last line reads `N passed, N failed` |

`signoff/primitives.toml` also plants two faults of our own. `box_internal_units` sets Magic's box in internal units, which leaves the magscale line out of every saved layout so that it reads back at twice its size, and LVS must fail. `fingers_on_one_line` netlists the fingers on one line with nf, and the ngspice check of the PMOS sweep point must fail.

`.ci/run` installs what it needs from Debian's packages, checks that the tools are present, runs both commands and prints `signoff/pending`.

Only a last line `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which is the state of every configuration until the rows listed there are met.

## Files

| Path | Holds |
|---|---|
| `arotile/` | the library |
| `primitives/` | the sweep and its build script |
| `studies/` | one-off studies: the tap distance at which Magic flags LU.2, and operating points of nfet_03v3_nvt for the bypass devices |
| `scripts/delta_v.tcl` | the built-in comparator offsets from Equation 4 of the unbalanced-biased comparator paper |
| `scripts/sim_point.tcl` | on-resistance of a transistor netlist at tt in ngspice, which fails on a size with no model |
| `signoff/` | the configurations, the locked limits and the pending list |
| `tests/` | test suites, our own inputs in `tests/cases/` |
| `doc/design_review.rst` | the design review's findings and what covers each |
