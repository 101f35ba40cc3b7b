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

* PGC at half the supply, and for 1 us from past_from past above VDD, or
* below ground when past is negative, in a copy whose VDD is under
* past_below
vpast past GND pwl(0 0 {past_from} 0 {past_from + 1n} 1 {past_from + 1u} 1 {past_from + 1.001u} 0)
bpgc PGC GND v = v(VDD, GND) / 2 + v(past) * (v(VDD, GND) < past_below ? ({past} > 0 ? v(VDD, GND) / 2 : -v(VDD, GND) / 2) + {past} : 0)

* back sourced into VDD for back_for from back_from, in a copy whose VDD is
* under back_below
vback back GND pwl(0 0 {back_from} 0 {back_from + 1n} 1 {back_from + back_for} 1 {back_from + back_for + 1n} 0)
bback GND VDD i = v(back) * (v(VDD, GND) < back_below ? back : 0)
.ends
