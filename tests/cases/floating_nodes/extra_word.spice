* a resistor value with a word after it
.subckt extra_word VDD GND
R1 VDD GND 10 kohm
.ends
