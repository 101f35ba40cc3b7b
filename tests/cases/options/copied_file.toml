kind = "analog"
kit = "sky130"

[spice]
include = ["tests/cases/options/gear.spice"]
