# CACE characterisation of the primitives

`cace/primitives.yaml` runs the switch and matching testbenches over the transistor files tt, ss, ff, sf and fs, the resistor and capacitor files, -40, 27 and 85 C, and vdd of 1.8 and 2.0 V, on the schematic netlists of the reference cells and on signoff's extraction of them. Its device under test is `xschem/primitives.sch`, which holds the four reference cells. The templates in `cace/templates/` load the same parameter, model and rescap files of the combined library that signoff loads for a corner, each as a condition of its own, then include the cells and the netlisted testbench, so a point of CACE and a corner of signoff with the same files are the same simulation.

The figures below come from `make cace-full` on a clean clone of c850197 (run folder `build/cace/full/RUN_2026-12-23_20-34-46`, files `parameters/*/simulation_summary.csv`). The run took 54 s on 8 cores. CI runs only the typical parameters (`make cace`), two points for each bench.

## Parameters

| Parameter | Points | Conditions |
|---|---|---|
| `switch_typical`, `matching_typical` | 1 each | tt, nominal passives, 27 C, 2.0 V, schematic |
| `switch_typical_extracted`, `matching_typical_extracted` | 1 each | the same on the extracted cells |
| `switch`, `matching` | 60 each | five transistor files, three temperatures, two supplies, both netlists, nominal passives |
| `switch_passives`, `matching_passives` | 240 each | the same with the resistor and the capacitor file each at low and at high |

The kit has a rescap file for both passives nominal and for the four pairs of low and high, and none that pairs nominal with an extreme, so the passives run in two parameters.

## Agreement with signoff

`scripts/cace_agree.tcl` compares CACE's schematic figure with `signoff sim signoff/primitives.toml BENCH --corner CORNER --schematic` and fails beyond 1 %.

| Figure | Corner | CACE | signoff | Difference |
|---|---|---|---|---|
| ron_n_ohm | tt | 30.9132 | 30.913 | 0.0006 % |
| ron_p_ohm | tt | 34.4853 | 34.485 | 0.0009 % |
| ratio_error_pct | tt | 0.526435 | 0.52643 | 0.0010 % |
| ron_n_ohm | ss_cold | 25.9112 | 25.911 | 0.0008 % |
| ron_p_ohm | ss_cold | 32.101 | 32.101 | 0 % |
| ratio_error_pct | ss_cold | 0.412581 | 0.41258 | 0.0002 % |

The differences are those of signoff's printed digits.

## Corner crossings at 2.0 V

The rows switch_n_ron and switch_p_ron (at most 50 Ohm) and the stretch row mirror_ratio_error (at most 1 %) are set at vdd = 2.0 V. The extracted figures are the ones the rows judge, and `signoff/primitives.toml` holds the rows at each of these crossings.

| Crossing | Files and temperature | ron_n_ohm, schematic | ron_n_ohm, extracted | ron_p_ohm, schematic | ron_p_ohm, extracted | ratio_error_pct, schematic | ratio_error_pct, extracted |
|---|---|---|---|---|---|---|---|
| tt | tt, nominal, 27 C | 30.913 | 34.796 | 34.485 | 39.073 | 0.526 | 0.480 |
| ss_cold | ss, high, -40 C | 25.911 | 30.025 | 32.101 | 36.616 | 0.413 | 0.288 |
| ff_hot | ff, low, 85 C | 34.874 | 38.457 | 35.388 | 40.012 | 0.685 | 0.694 |
| ss_hot | ss, high, 85 C | 39.641 | 43.703 | 41.294 | 46.200 | 0.814 | 0.585 |
| ff_cold | ff, low, -40 C | 22.781 | 26.624 | 27.114 | 31.396 | 0.178 | 0.370 |
| sf_cold | sf, nominal, -40 C | 22.484 | 26.447 | 33.022 | 37.487 | 0.115 | 0.414 |
| sf | sf, nominal, 27 C | 28.551 | 32.434 | 38.137 | 42.832 | 0.415 | 0.571 |
| sf_hot | sf, nominal, 85 C | 34.291 | 38.092 | 41.874 | 46.753 | 0.691 | 0.748 |
| fs_cold | fs, nominal, -40 C | 26.483 | 30.457 | 26.612 | 30.938 | 0.479 | 0.247 |
| fs | fs, nominal, 27 C | 33.789 | 37.683 | 31.462 | 35.966 | 0.646 | 0.397 |
| fs_hot | fs, nominal, 85 C | 40.612 | 44.425 | 35.124 | 39.776 | 0.818 | 0.541 |
| ss_cold_rc_low | ss, low, -40 C | 25.911 | 30.025 | 32.101 | 36.616 | 0.413 | 0.288 |
| ss_hot_rc_low | ss, low, 85 C | 39.641 | 43.703 | 41.294 | 46.200 | 0.814 | 0.585 |
| ff_cold_rc_high | ff, high, -40 C | 22.781 | 26.624 | 27.114 | 31.396 | 0.178 | 0.370 |
| ff_hot_rc_high | ff, high, 85 C | 34.874 | 38.457 | 35.388 | 40.012 | 0.685 | 0.694 |

The worst points are fs at 85 C for the NMOS array (44.4 Ohm, 5.6 Ohm under the limit) and sf at 85 C for the PMOS array (46.8 Ohm, 3.2 Ohm under it), with ss at 85 C close behind for both. The hot corners are the slow ones for a switch, because the mobility falls faster with temperature than the threshold does at 2 V of gate drive. The resistor and capacitor files change none of these figures, because the four reference cells hold no resistor or capacitor and the extracted wiring is written as plain R and C. The crossings of passives against transistors matter for the comparators and the bias, not here.

The first run of this datasheet, with the earlier reference arrays of 96 um and 320 um, gave 50.72 Ohm for the NMOS array at fs and 85 C and 50.07 Ohm for the PMOS array at sf and 85 C after extraction. Both arrays were widened by one micrometre a finger (112 um and 352 um), and the earlier ones stay in the sweep.

## Characterisation at 1.8 V

No row is set at 1.8 V. There the reference arrays read up to 51.2 Ohm (NMOS, fs at 85 C) and 55.0 Ohm (PMOS, sf at 85 C) after extraction, and 49.9 and 53.8 Ohm at ss and 85 C, so an array sized for 50 Ohm at 2 V of gate drive needs about 10 % more width to hold it at 1.8 V.

| Crossing at 1.8 V | ron_n_ohm, extracted | ron_p_ohm, extracted | ratio_error_pct, extracted |
|---|---|---|---|
| tt, nominal, 27 C | 39.444 | 45.860 | 0.351 |
| ss, high, -40 C | 34.440 | 44.881 | 0.139 |
| ff, low, 85 C | 43.102 | 45.702 | 0.574 |
| ss, high, 85 C | 49.910 | 53.849 | 0.469 |
| ff, low, -40 C | 29.804 | 37.175 | 0.218 |
| sf, nominal, 27 C | 36.158 | 51.572 | 0.441 |
| sf, nominal, 85 C | 42.421 | 55.015 | 0.630 |
| fs, nominal, 27 C | 43.639 | 41.357 | 0.268 |
| fs, nominal, 85 C | 51.218 | 45.125 | 0.423 |

## Not run

CACE runs no mismatch here. The pair's offset without mismatch is about 1e-8 mV at every point, and its sigma over 40 samples is judged by signoff alone (1.33 mV at tt in `signoff run signoff/primitives.toml`). The family configurations' benches (mos, bypass, matching_p and passives) have no datasheet yet and run only at signoff's three corners.
