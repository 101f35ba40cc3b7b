# Arotile

Arotile is a Tcl library of Magic layout primitives for the SKY130 5 V devices, and the analog blocks built from it for wearable piezoelectric harvesters. Every primitive is drawn by the library's own code, and every generator writes a layout together with the netlist that the layout must match, so each instance can be held to the kit's DRC and to LVS on its own.

The first block is the active voltage-doubling rectifier of the unbalanced-biased comparator paper, laid out whole and signed off after extraction over corners and mismatch, with a VOUT-good monitor beside it. An LDO and a 1.8 V rectifier follow in the next release. The specification is locked in `signoff/*.limits.toml`. What is not built or not met yet is listed in `signoff/pending` with its reason.

## Library

The primitives are generators of the Tcl package `arotile`: a multi-finger transistor, a switch array with body ties, guard rings and the isolated p-well, a ratioed mirror with dummies, a common-centroid pair, a MIM capacitor and precision poly resistors in res_xhigh_po and res_high_po, for nfet_g5v0d10v5, pfet_g5v0d10v5 and nfet_03v3_nvt. Each writes a Magic layout, the netlist that the layout must match and an xschem symbol whose pins are the netlist's ports, so that testbenches and block schematics place the same cells that the layouts hold. The sweep in `primitives/sweep.tcl` holds every generator at its smallest size, at the sizes the rectifier needs and at the edges of the range that it accepts, and signoff holds every one of these cells to the kit's DRC, to LVS and to extraction. `doc/reference.md` is the library's reference manual, with every option, the sweep's edge cells and the figures of the switch and matching benches.

## Commands

The project needs Magic, Netgen, ngspice, KLayout, xschem, Tcl, GNU make, Python 3 with venv and the sign-off command `signoff`, with `PDK_ROOT` pointing at a folder that holds sky130A. CACE 2.13.0 is installed from the package registry into `build/cace-venv` by `make` itself, and a failed install fails the command.

| Command | Does |
|---|---|
| `make` | builds every layout, netlist, symbol and testbench from source, runs `signoff run` on each configuration in `signoff/` side by side, holds the comparators' offsets to Equation 4 and to the kit's mismatch and the quiescent current to a hand calculation (`make agree`), checks that every node of the blocks' extraction reaches a pin (`make floating`), then runs each CACE datasheet in `cace/` at its typical point and holds CACE's figure there to signoff's own within 1 % |
| `make test` | builds the sweep, installs CACE and runs the unit tests of every generator, the ΔV script's tests, the ngspice check of sweep points, the tests of the bench decks, of the comparator, bias, bias start-up, loop and quiescent testbenches, of the symbols, of the placement helpers, of the netlister and of the CACE, offset and quiescent agreement checks, the tests of the passives, native leakage, runaway and bias studies, of the integration options that every simulation loads, of the node lister behind the testbenches' runaway guards and of the floating-node check; the last line reads `N passed, N failed` |

The testbenches are xschem schematics, `xschem/tb_NAME.sch`, which the build netlists into the decks that signoff runs (`build/benches/tb_NAME.spice`); nobody edits a deck by hand. Every simulation that signoff or CACE runs, and every one under the plain ngspice header of the studies and tests (`matching::header` in `studies/matching.tcl`), loads `signoff/options.spice`, which sets the gear method and reltol = 1e-4, so no deck sets either itself. `cace/primitives.yaml` drives the switch and matching testbenches through CACE over five process files, both resistor and capacitor extremes, three temperatures and two supplies, on the schematic netlists and on signoff's extraction. `make cace-full` runs every point of it, which CI does not, and `doc/cace_primitives.md` holds the summary of that run. On a machine without CACE, `signoff sim` runs the same decks at signoff's corners with plain ngspice.

The sweep is signed off in five configurations: `signoff/primitives.toml` holds the locked limits with the reference cells of the switch and matching benches, and `transistors`, `switches`, `matched` and `passives` hold the rest by generator family, each with rows of the project's own. `make build-NAME` draws one configuration's cells. `doc/reference.md` tables them. The configurations plant eight faults of our own, no_deep_nwell in two of them.

| Fault | Configuration | Planted bug | Must fail |
|---|---|---|---|
| `box_internal_units` | primitives | Magic's box is set in internal units, which leaves the magscale line out of every saved layout, so it reads back at twice its size | LVS |
| `fingers_on_one_line` | transistors | a transistor's fingers are netlisted on one line with nf | the ngspice check of the PMOS sweep point |
| `no_deep_nwell` | transistors, switches | the deep n-well under an isolated p-well is left out, so the body joins the substrate ring GR | LVS |
| `array_on_one_line` | switches | a switch array is netlisted as one line of its whole width | the ngspice check of the 1200 um array |
| `mirror_ratio_turned_round` | matched | a mirror netlists each branch with the other branch's unit count, so 3:4 is written as 4:3 | LVS |
| `pair_gates_swapped` | matched | a pair labels its GA port on the GB track and GB on the GA track | LVS |
| `mimcap_plates_swapped` | passives | a capacitor's netlist line names the bottom plate first | LVS |
| `xres_fold_joint_missing` | passives | the last fold joint of a folded resistor is left out, so B is cut off from the rest | LVS |

The comparators COMP1 and COMP2 of the rectifier are drawn from the primitives by `design/ubc_n.tcl` and `design/ubc_p.tcl`, and their schematics `xschem/ubc_n.sch` and `ubc_p.sch` are netlisted with the subcircuits they place into the netlists that LVS compares. The supply-independent bias that feeds them is drawn by `design/bias.tcl` from `xschem/bias.sch`. `signoff/rectifier.toml` holds all three to DRC and LVS and runs the offset, comparator, bias, bias start-up, loop and quiescent testbenches on their extracted netlists. `doc/comparators.md` and `doc/bias.md` are their references.

`.ci/run` installs what it needs from Debian's packages, checks that the tools are present, runs `make test`, `make signoff`, `make agree`, `make floating` and `make cace`, and prints `signoff/pending`.

Only a last line `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which is the state of the rectifier and the monitor until the rows listed there are met. The combined model library that signoff simulates drops the temperature coefficient of res_xhigh_po, so `signoff/pending` carries a 'tool:' row for it, and `tclsh studies/passives.tcl` prints every sweep resistor with the coefficient applied.

## Files

| Path | Holds |
|---|---|
| `arotile/` | the library, with the placement and routing helpers of the blocks in `place.tcl` |
| `design/` | the layouts of the blocks, drawn from the primitives |
| `doc/reference.md` | the library's reference manual |
| `doc/comparators.md` | the comparators' reference, with their budgets and figures |
| `doc/bias.md` | the bias's reference, with its currents, wake-up supplies and the quiescent current |
| `primitives/` | the sweep and its build script |
| `studies/` | one-off studies: the tap distance at which Magic flags LU.2, operating points of nfet_03v3_nvt for the bypass devices, the matching of mirror and pair sizes, the values of the resistor and capacitor cells, the comparators' input stage, the configuration of their corner crossings, the run of both comparators fed from the bias, the runaway of the doubler's transient against a control from the cells of 0c58dd9 (record in `studies/runaway.txt`), and the drawn bias with the resistor's temperature coefficient applied, in the doubler's transient and after a step of its supply (records in `studies/bias_tc.txt`, `bias_cost.txt` and `bias_step.txt`) |
| `xschem/` | the block schematics and symbols (`ubc_n`, `ubc_p`, `bias`), the testbenches (switch and matching for the locked rows, mos, bypass, matching_p, passives and feedback for the families' own rows, offset, comparator, bias, bias_start, loop and quiescent for the rectifier's, and biased and runaway for the studies), the testbench stand-in of the bias law `law_bias.sch`, CACE's device under test `primitives.sch` and the project's `xschemrc` |
| `cace/` | the CACE datasheet of the primitives and its templates, which wrap the testbenches |
| `scripts/delta_v.tcl` | the built-in comparator offsets from Equation 4 of the unbalanced-biased comparator paper |
| `scripts/sim_point.tcl` | on-resistance of a transistor netlist at tt in ngspice, which fails on a size with no model |
| `scripts/netlist.tcl` | netlists the testbenches, and fails on a missing symbol, an unlabelled pin or a deck without measurements; with `-block`, netlists a block schematic and appends the subcircuits it places |
| `scripts/watch_nodes.tcl` | lists the nodes of a block netlist whose only DC path runs through res_xhigh_po, which every transient testbench watches, and with `-deck` names each one that a testbench deck leaves unwatched |
| `scripts/floating_nodes.tcl` | names every node of a flat extracted cell that no resistor, transistor channel or port joins to a pin, such as a well whose tap reaches no net, which LVS of a flattened cell cannot see; a resistor of 1 GOhm or more counts as the extractor's stand-in and not as a path |
| `scripts/offset_agree.tcl` | holds the comparators' mean offsets over signoff's 40 samples to Equation 4, and their spreads to a hand calculation from the kit's mismatch |
| `scripts/quiescent_agree.tcl` | holds the quiescent current at tt to a hand calculation from the bias law and the mirror ratios |
| `scripts/cace_agree.tcl` | compares CACE's figure of a bench with signoff's schematic figure at one of signoff's corners |
| `signoff/` | the configurations, the locked limits and the pending list |
| `tests/` | test suites, our own inputs in `tests/cases/` |
| `doc/design_review.rst` | the design review's findings and what covers each |
