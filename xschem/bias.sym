v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=xbias"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 80 -60 80 -60 -20 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VDD dir=inout}
T {VDD} -56 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=GND dir=inout}
T {GND} -56 14 0 0 0.2 0.2 {}
L 4 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=IBN1 dir=inout}
T {IBN1} 56 -6 0 1 0.2 0.2 {}
L 4 80 20 60 20 {}
B 5 77.5 17.5 82.5 22.5 {name=IBN2 dir=inout}
T {IBN2} 56 14 0 1 0.2 0.2 {}
L 4 80 40 60 40 {}
B 5 77.5 37.5 82.5 42.5 {name=IBP1 dir=inout}
T {IBP1} 56 34 0 1 0.2 0.2 {}
L 4 80 60 60 60 {}
B 5 77.5 57.5 82.5 62.5 {name=IBP2 dir=inout}
T {IBP2} 56 54 0 1 0.2 0.2 {}
T {@symname} -60 -36 0 0 0.2 0.2 {}
T {@name} -60 84 0 0 0.2 0.2 {}
