N: 2
PDK: sky130A
cap: high
filename: switch
netlist: schematic
process: ss
res: high
temp: '-40'
vdd: '2.0'
