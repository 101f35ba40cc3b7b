* behavioural stand-in for bias; tests/loop_bench.test.tcl sets its global
* parameters

.subckt bias VDD GND IBN1 IBN2 IBP1 IBP2
* gain and pole ratio of the supply that the copy runs at
.func gain_at(supply) {supply < 1.1 ? gain_1v0 : supply < 1.35 ? gain_1v2 : supply < 1.75 ? gain_1v5 : gain_2v0}
.func ratio_at(supply) {supply < 1.1 ? ratio_1v0 : supply < 1.35 ? ratio_1v2 : supply < 1.75 ? ratio_1v5 : ratio_2v0}
.param level=1meg turn=6.283185307179586 capacitance={1 / (turn * pole * level)}

* A and PG each 1 MOhm with a pole at pole, and B between them with a
* pole at ratio times pole, so that the return ratio from A round to A is
* gain / ((1 + s / pole)^2 (1 + s / (ratio pole)))
ra A GND {level}
ca A GND {capacitance}
bfeedback A GND i = v(PG, GND) / level
bstage GND B i = v(A, GND) * gain_at(v(VDD, GND)) * ratio_at(v(VDD, GND)) / level
bload B GND i = v(B, GND) * ratio_at(v(VDD, GND)) / level
cb B GND {capacitance}
bdrive GND PG i = v(B, GND) / level
rpg PG GND {level}
cpg PG GND {capacitance}

* band-pass path from A into PG, which adds bump / (1 + j Q (f / f0 - f0 / f))
* before the poles of A and PG
bbump GND D i = bump * v(A, GND) / level
rband D GND {level}
lband D GND {level / (turn * bump_frequency * bump_q)}
cband D GND {bump_q / (turn * bump_frequency * level)}
bjoin GND PG i = v(D, GND) / level
.ends
