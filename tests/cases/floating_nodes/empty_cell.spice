* a cell without an element
.subckt empty_cell VDD GND
.ends
