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

| Generator | Options | Ports |
|---|---|---|
| `arotile::mos CELL` | `-type` nfet_g5v0d10v5, pfet_g5v0d10v5 or nfet_03v3_nvt; `-w` finger width (0.42 to 100); `-l` gate length (0.5 to 20, native 0.5 to 0.908); `-nf` fingers (1 to 400); `-guard` 0 for a tap row, 1 for a closed guard ring | D (metal 2), G, S, B (metal 1) |
| `arotile::guard_ring CELL` | `-type` p (p+ tap in the substrate) or n (n+ tap in an n-well); `-box {x1 y1 x2 y2}` for the area inside the ring, or `-around CELL` for a cell drawn earlier | B for a bare ring; around a cell, its ports, with the ring on the body where both are of one kind and on GR otherwise |

The transistor has vertical fingers over one diffusion strip with shared source and drain columns. Sources drop to a metal 1 bus below the device, drains rise through via 1 to a metal 2 bus across the fingers, and the gates meet in a poly bar above with a metal 1 strap. A PMOS sits in its own n-well, which the body tap or the n+ ring contacts. The netlist has one device line per finger. Lines wider than the model bins (1000 um for the 5 V devices, 100 um for nfet_03v3_nvt) have no model, and a line of several fingers with nf can fall into a hole where ngspice picks the bin by the whole width and evaluates the model at one finger's width (a 4 um pfet_g5v0d10v5 line with nf = 2 at L = 0.5 um).

The body tap must reach every point of the diffusion within 14.5 um, so a tap row serves fingers up to 13.42 um wide and a guard ring a device whose middle lies within 14.5 um of the ring. Magic's full rules flag diffusion at about 14.85 um from the tap edge (LU.2 allows 15 um), and a larger device is refused.

Each generator writes `build/mag/CELL.mag` and `build/spice/CELL.spice`, labels every port on metal in the top cell and records its generator and parameters as cell properties. A parameter outside the rules or the modelled range is refused with an error naming the parameter, its value and the allowed range, and nothing is written. The rule values are kept in `arotile/rules.tcl`, each with the kit rule it implements.

The sweep in `primitives/sweep.tcl` names every instance that is signed off, and `signoff/primitives.toml` lists the same cells. It holds each device type at its minimum and a typical length, with 1, 2 and 16 fingers, with a tap row and with a guard ring, and both ring types around devices of either kind.

## Commands

The project needs Magic, Netgen, ngspice, KLayout, xschem, Tcl, GNU make and the sign-off command `signoff`, with `PDK_ROOT` pointing at a folder that holds sky130A.

| Command | Does |
|---|---|
| `make` | builds every layout and netlist from source and runs `signoff run` on each configuration in `signoff/` |
| `make test` | builds the sweep and runs the library's unit tests, the ΔV script's tests and the ngspice check of sweep points; the last line reads `N passed, N failed` |

`signoff/primitives.toml` also plants two faults of our own. `box_internal_units` sets Magic's box in internal units, which leaves the magscale line out of every saved layout so that it reads back at twice its size, and LVS must fail. `fingers_on_one_line` netlists the fingers on one line with nf, and the ngspice check of the PMOS sweep point must fail.

`.ci/run` installs what it needs from Debian's packages, checks that the tools are present, runs both commands and prints `signoff/pending`.

Only a last line `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which is the state of every configuration until the rows listed there are met.

## Files

| Path | Holds |
|---|---|
| `arotile/` | the library |
| `primitives/` | the sweep and its build script |
| `scripts/delta_v.tcl` | the built-in comparator offsets from Equation 4 of the unbalanced-biased comparator paper |
| `scripts/sim_point.tcl` | on-resistance of a transistor netlist at tt in ngspice, which fails on a size with no model |
| `signoff/` | the configurations, the locked limits and the pending list |
| `tests/` | test suites, our own inputs in `tests/cases/` |
| `doc/design_review.rst` | the design review's findings and what covers each |
