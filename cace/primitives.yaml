name: primitives
description: Reference switch arrays, 3:4 mirror and common-centroid pair of the Arotile sweep, in the switch and matching testbenches
PDK: sky130A
cace_format: 5.2

authorship:
  designer: Arotile maintainers
  creation_date: 2026-12-23

paths:
  root: ..
  schematic: xschem
  netlist: build/cace/netlist
  templates: cace/templates
  runs: build/cace/runs
  documentation: build/cace/documentation

default_conditions:
  process:
    display: Process
    description: transistor parameter file of the combined library
    typical: tt
  res:
    display: Resistors
    description: resistor parameter file (low, nom or high); the kit pairs nom only with a nominal capacitor file
    typical: nom
  cap:
    display: Capacitors
    description: capacitor parameter file (low, nom or high)
    typical: nom
  temp:
    display: Temperature
    unit: °C
    typical: 27
  vdd:
    display: Supply
    unit: V
    typical: 2.0
  netlist:
    display: Netlist
    description: the cells' schematic netlists or signoff's extraction of them
    typical: schematic

parameters:
  switch_typical:
    display: Switch on-resistance, typical point
    spec:
      ron_n_ohm:
        display: NMOS array
        unit: Ohm
        typical:
          value: any
      ron_p_ohm:
        display: PMOS array
        unit: Ohm
        typical:
          value: any
    tool:
      ngspice:
        template: switch.sch
        spiceinit_path: cace/spiceinit
        jobs: 1
        variables: [ron_n_ohm, ron_p_ohm]
    conditions:
      netlist:
        enumerate: [schematic]

  switch_typical_extracted:
    display: Switch on-resistance, typical point, extracted
    spec:
      ron_n_ohm:
        display: NMOS array
        unit: Ohm
        typical:
          value: any
      ron_p_ohm:
        display: PMOS array
        unit: Ohm
        typical:
          value: any
    tool:
      ngspice:
        template: switch.sch
        spiceinit_path: cace/spiceinit
        jobs: 1
        variables: [ron_n_ohm, ron_p_ohm]
    conditions:
      netlist:
        enumerate: [extracted]

  matching_typical:
    display: Mirror ratio and pair offset, typical point
    spec:
      ratio_error_pct:
        display: Mirror ratio error
        unit: percent
        typical:
          value: any
      pair_offset_mv:
        display: Pair offset without mismatch
        unit: mV
        typical:
          value: any
    tool:
      ngspice:
        template: matching.sch
        spiceinit_path: cace/spiceinit
        jobs: 1
        variables: [ratio_error_pct, pair_offset_mv]
    conditions:
      netlist:
        enumerate: [schematic]

  matching_typical_extracted:
    display: Mirror ratio and pair offset, typical point, extracted
    spec:
      ratio_error_pct:
        display: Mirror ratio error
        unit: percent
        typical:
          value: any
      pair_offset_mv:
        display: Pair offset without mismatch
        unit: mV
        typical:
          value: any
    tool:
      ngspice:
        template: matching.sch
        spiceinit_path: cace/spiceinit
        jobs: 1
        variables: [ratio_error_pct, pair_offset_mv]
    conditions:
      netlist:
        enumerate: [extracted]

  switch:
    display: Switch on-resistance over process, temperature and supply
    spec:
      ron_n_ohm:
        display: NMOS array
        unit: Ohm
        minimum:
          value: any
        maximum:
          value: any
      ron_p_ohm:
        display: PMOS array
        unit: Ohm
        minimum:
          value: any
        maximum:
          value: any
    tool:
      ngspice:
        template: switch.sch
        spiceinit_path: cace/spiceinit
        jobs: 1
        variables: [ron_n_ohm, ron_p_ohm]
    conditions:
      process:
        enumerate: [tt, ss, ff, sf, fs]
      temp:
        enumerate: [-40, 27, 85]
      vdd:
        enumerate: [1.8, 2.0]
      netlist:
        enumerate: [schematic, extracted]

  switch_passives:
    display: Switch on-resistance with the resistor and capacitor files at their extremes
    spec:
      ron_n_ohm:
        display: NMOS array
        unit: Ohm
        minimum:
          value: any
        maximum:
          value: any
      ron_p_ohm:
        display: PMOS array
        unit: Ohm
        minimum:
          value: any
        maximum:
          value: any
    tool:
      ngspice:
        template: switch.sch
        spiceinit_path: cace/spiceinit
        jobs: 1
        variables: [ron_n_ohm, ron_p_ohm]
    conditions:
      process:
        enumerate: [tt, ss, ff, sf, fs]
      res:
        enumerate: [low, high]
      cap:
        enumerate: [low, high]
      temp:
        enumerate: [-40, 27, 85]
      vdd:
        enumerate: [1.8, 2.0]
      netlist:
        enumerate: [schematic, extracted]

  matching:
    display: Mirror ratio and pair offset over process, temperature and supply
    spec:
      ratio_error_pct:
        display: Mirror ratio error
        unit: percent
        minimum:
          value: any
        maximum:
          value: any
      pair_offset_mv:
        display: Pair offset without mismatch
        unit: mV
        minimum:
          value: any
        maximum:
          value: any
    tool:
      ngspice:
        template: matching.sch
        spiceinit_path: cace/spiceinit
        jobs: 1
        variables: [ratio_error_pct, pair_offset_mv]
    conditions:
      process:
        enumerate: [tt, ss, ff, sf, fs]
      temp:
        enumerate: [-40, 27, 85]
      vdd:
        enumerate: [1.8, 2.0]
      netlist:
        enumerate: [schematic, extracted]

  matching_passives:
    display: Mirror ratio and pair offset with the resistor and capacitor files at their extremes
    spec:
      ratio_error_pct:
        display: Mirror ratio error
        unit: percent
        minimum:
          value: any
        maximum:
          value: any
      pair_offset_mv:
        display: Pair offset without mismatch
        unit: mV
        minimum:
          value: any
        maximum:
          value: any
    tool:
      ngspice:
        template: matching.sch
        spiceinit_path: cace/spiceinit
        jobs: 1
        variables: [ratio_error_pct, pair_offset_mv]
    conditions:
      process:
        enumerate: [tt, ss, ff, sf, fs]
      res:
        enumerate: [low, high]
      cap:
        enumerate: [low, high]
      temp:
        enumerate: [-40, 27, 85]
      vdd:
        enumerate: [1.8, 2.0]
      netlist:
        enumerate: [schematic, extracted]
