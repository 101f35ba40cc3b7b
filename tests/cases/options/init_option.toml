kind = "analog"
kit = "sky130"

[spice]
include = ["signoff/options.spice"]
init = ["option method=trap"]
