[[corner]]
name = "tt"
process = "tt"
vdd = 2.0
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 2.0 V
temp = -40
res = "high"
cap = "high"
