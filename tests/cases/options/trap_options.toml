kind = "analog"
kit = "sky130"

[spice]
include = ["signoff/options.spice"]
options = "method=trap"
