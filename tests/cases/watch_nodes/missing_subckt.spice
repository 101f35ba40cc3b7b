* places a cell that the netlist does not hold
.subckt missing_subckt A B SUB
xr A B SUB absent_cell
.ends
