* an element that the check has no rule for
.subckt garbled_element VDD GND
Q1 VDD GND GND npn
.ends
