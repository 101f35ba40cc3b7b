* a resistor whose value cannot be read
.subckt garbled_value VDD GND
R1 VDD GND 1x5
.ends
