name: primitives
PDK: sky130A
cace_format: 5.2

parameters:
  switch_typical:
    display: Switch on-resistance, typical point
    tool:
      ngspice:
        template: switch.sch
        variables: [ron_n_ohm, ron_p_ohm]
    conditions:
      netlist:
        enumerate: [schematic, extracted]

  matching_typical:
    display: Mirror ratio and pair offset, typical point
    tool:
      ngspice:
        template: matching.sch
        variables: [ratio_error_pct, pair_offset_mv]
