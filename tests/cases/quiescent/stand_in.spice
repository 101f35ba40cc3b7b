* behavioural stand-ins for bias, ubc_n and ubc_p; tests/quiescent_bench.test.tcl
* sets their global parameters, all currents in uA

.subckt bias VDD GND IBN1 IBN2 IBP1 IBP2
icore VDD GND {1u * core_ua}
ibn1 VDD IBN1 {3u * unit_ua}
ibn2 VDD IBN2 {4u * unit_ua}
ibp1 IBP1 GND {4.5u * unit_ua}
ibp2 VDD IBP2 {6u * unit_ua}
.ends

* each comparator draws draw_*_25, draw_*_50 and draw_*_75 from VDD with VS
* at that percentage of VDD, on a straight line between them; both outputs
* are off, as they are at every VS of the bench
.subckt ubc_n VS OUT IBN1 IBN2 VDD GND
rbias1 IBN1 GND 1meg
rbias2 IBN2 GND 1meg
bdraw VDD GND i = 1u * pwl(v(VS, GND) / v(VDD, GND), 0.25, draw_n_25, 0.5, draw_n_50, 0.75, draw_n_75)
vout OUT GND 0
.ends

.subckt ubc_p VS OUT IBP1 IBP2 VDD GND
rbias1 VDD IBP1 1meg
rbias2 IBP2 GND 1meg
bdraw VDD GND i = 1u * pwl(v(VS, GND) / v(VDD, GND), 0.25, draw_p_25, 0.5, draw_p_50, 0.75, draw_p_75)
eout OUT GND VDD GND 1
.ends
