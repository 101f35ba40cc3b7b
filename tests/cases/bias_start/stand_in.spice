* behavioural stand-in for bias; tests/bias_start_bench.test.tcl sets its
* global parameters

.subckt bias VDD GND IBN1 IBN2 IBP1 IBP2
rdraw VDD GND 10meg

* unit: rising climbs by 1 V in rise once VDD passes on_above, so IR
* reaches 90 % 0.9 rise after that; a linear climb keeps the stand-in
* exact at the bench's time step, which an RC would not be. IR never
* falls under low of its final value.
bgo go GND v = v(VDD, GND) > on_above ? 1 : 0
brise GND rising i = v(go) * (v(rising) < 2 ? 1u : 0)
crise rising GND {rise * 1u}
rleak rising GND 1e12

* IR held at plateau of its final value until held_until, and cut to dip
* for dip_for from dip_from, each in a copy whose VDD is under the
* selector's bound
vheld held GND pwl(0 1 {held_until} 1 {held_until + 1n} 0)
vdip dipping GND pwl(0 0 {dip_from} 0 {dip_from + 1n} 1 {dip_from + dip_for} 1 {dip_from + dip_for + 1n} 0)
.func unit() {max(low, v(held) > 0.5 && v(VDD, GND) < held_below ? min(v(rising), plateau) : min(v(rising), 1))}
.func kept() {v(dipping) > 0.5 && v(VDD, GND) < dip_below ? dip : 1}
bns ns GND v = final_ns * unit() * kept()

* PGC past VDD by past, or under ground when past is negative, for 1 us
* from past_from in a copy whose VDD lies between past_above and past_below
vpast past GND pwl(0 0 {past_from} 0 {past_from + 1n} 1 {past_from + 1u} 1 {past_from + 1.001u} 0)
bpgc PGC GND v = v(past) * (v(VDD, GND) > past_above && v(VDD, GND) < past_below ? ({past} > 0 ? v(VDD, GND) : 0) + {past} : 0)

* back sourced into VDD for back_for from back_from, in a copy whose VDD
* lies between back_above and back_below
vback back GND pwl(0 0 {back_from} 0 {back_from + 1n} 1 {back_from + back_for} 1 {back_from + back_for + 1n} 0)
bback GND VDD i = v(back) * (v(VDD, GND) > back_above && v(VDD, GND) < back_below ? back : 0)
.ends
