kind = "analog"
kit = "sky130"

[spice]
include = ["signoff/options.spice", "tests/cases/options/trap.spice"]
