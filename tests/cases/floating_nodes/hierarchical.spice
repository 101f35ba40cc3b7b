* a cell that places a subcircuit of its own
.subckt hierarchical VDD GND
X1 VDD GND inner
.ends
.subckt inner A B
R1 A B 1k
.ends
