kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 2.0
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 2.0
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"   # hot end
process = "ff"
vdd = 2.0
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "switch_n_ron"
figure = "switch.ron_n_ohm"
max = 50
unit = "Ohm"
