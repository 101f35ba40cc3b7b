N: 1
PDK: sky130A
cap: nom
filename: switch
netlist: extracted
process: tt
res: nom
temp: '27'
vdd: '2.0'
