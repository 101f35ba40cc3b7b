kind = "analog"
kit = "sky130"

[spice]
include = ["signoff/options.spice"]
options = "abstol=1e-15 reltol=1e-3"
