* behavioural stand-in for bias; tests/bias_bench.test.tcl sets its global
* parameters

.subckt bias VDD GND IBN1 IBN2 IBP1 IBP2
isource1 VDD IBN1 {current_n1}
isource2 VDD IBN2 {current_n2}
isink1 IBP1 GND {current_p1}
isource3 VDD IBP2 {current_p2}

* voltage across R, low of its final value below on_above and inside the band
.func short_at(supply) {supply < on_above || (supply > band_low && supply < band_high)}
bresistor ns GND v = final_ns * (short_at(v(VDD, GND)) ? low : 1)
.ends
