v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=D dir=inout}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=G dir=inout}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=S dir=inout}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=E dir=inout}
