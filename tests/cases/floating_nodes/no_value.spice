* a resistor with no value
.subckt no_value VDD GND
R1 VDD GND
.ends
