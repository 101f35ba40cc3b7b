N: 3
PDK: sky130A
cap: nom
filename: switch
netlist: schematic
process: tt
res: nom
temp: '27'
vdd: '1.8'
