* behavioural stand-ins for ubc_n, ubc_p and bias; tests/comparator_bench.test.tcl
* sets their global parameters

.subckt ubc_n VS OUT IBN1 IBN2 VDD GND
rbias1 IBN1 GND 10meg
rbias2 IBN2 GND 10meg

* decision, 1 while VS is under the trip point or from relapse_n on; the
* relapse is a source, which holds its value at time 0 through a dc sweep
vrelapse relapse GND pwl(0 0 {relapse_n} 0 {relapse_n + 1n} 1)
bdecide decide GND v = max(0.5 - 0.5 * tanh((v(VS, GND) - {trip_n}) / 20u), v(relapse))
rlag decide lag 1k
clag lag GND {lag_n / 1k}

* OUT high when on, each level missing its rail by miss_n of VDD where asked
.func band_n(supply) {supply > band_low_n && supply < band_high_n}
.func missing_on_n(supply) {(supply < on_below_n || band_n(supply)) ? miss_n : 0}
.func missing_off_n(supply) {(supply < off_below_n || band_n(supply)) ? miss_n : 0}
bout OUT GND v = v(VDD, GND) * ((1 - missing_on_n(v(VDD, GND))) * v(lag) + missing_off_n(v(VDD, GND)) * (1 - v(lag)))

* F at half the supply, and for 1 us from past_from_n past_n above VDD, or
* below ground when past_n is negative
vpast past GND pwl(0 0 {past_from_n} 0 {past_from_n + 1n} 1 {past_from_n + 1u} 1 {past_from_n + 1.001u} 0)
bf F GND v = v(VDD, GND) / 2 + v(past) * (({past_n} > 0 ? v(VDD, GND) / 2 : -v(VDD, GND) / 2) + {past_n})

* back_n sourced into VDD for 2 us from back_from_n
iback GND VDD pwl(0 0 {back_from_n} 0 {back_from_n + 1n} {back_n} {back_from_n + 2u} {back_n} {back_from_n + 2.001u} 0)
.ends

.subckt ubc_p VS OUT IBP1 IBP2 VDD GND
rbias1 VDD IBP1 10meg
rbias2 IBP2 GND 10meg

* decision, 1 while VS is above VDD plus the trip point or from relapse_p on
vrelapse relapse GND pwl(0 0 {relapse_p} 0 {relapse_p + 1n} 1)
bdecide decide GND v = max(0.5 + 0.5 * tanh((v(VS, VDD) - {trip_p}) / 20u), v(relapse))
rlag decide lag 1k
clag lag GND {lag_p / 1k}

* OUT low when on
.func band_p(supply) {supply > band_low_p && supply < band_high_p}
.func missing_on_p(supply) {(supply < on_below_p || band_p(supply)) ? miss_p : 0}
.func missing_off_p(supply) {(supply < off_below_p || band_p(supply)) ? miss_p : 0}
bout OUT GND v = v(VDD, GND) * (missing_on_p(v(VDD, GND)) * v(lag) + (1 - missing_off_p(v(VDD, GND))) * (1 - v(lag)))

* F as in ubc_n
vpast past GND pwl(0 0 {past_from_p} 0 {past_from_p + 1n} 1 {past_from_p + 1u} 1 {past_from_p + 1.001u} 0)
bf F GND v = v(VDD, GND) / 2 + v(past) * (({past_p} > 0 ? v(VDD, GND) / 2 : -v(VDD, GND) / 2) + {past_p})
.ends

* fixed currents for the study bench, each held in by a comparator's load
.subckt bias VDD GND IBN1 IBN2 IBP1 IBP2
isource1 VDD IBN1 90n
isource2 VDD IBN2 120n
isink1 IBP1 GND 135n
isource3 VDD IBP2 180n
.ends
