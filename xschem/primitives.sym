v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 400 -60 400 -60 -20 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=SWN_D dir=inout}
T {SWN_D} -56 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=SWN_G dir=inout}
T {SWN_G} -56 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=SWN_S dir=inout}
T {SWN_S} -56 34 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=SWN_B dir=inout}
T {SWN_B} -56 54 0 0 0.2 0.2 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=SWP_D dir=inout}
T {SWP_D} -56 74 0 0 0.2 0.2 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=SWP_G dir=inout}
T {SWP_G} -56 94 0 0 0.2 0.2 {}
L 4 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=SWP_S dir=inout}
T {SWP_S} -56 114 0 0 0.2 0.2 {}
L 4 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=SWP_B dir=inout}
T {SWP_B} -56 134 0 0 0.2 0.2 {}
L 4 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=SWP_GR dir=inout}
T {SWP_GR} -56 154 0 0 0.2 0.2 {}
L 4 -80 180 -60 180 {}
B 5 -82.5 177.5 -77.5 182.5 {name=MR_IN dir=inout}
T {MR_IN} -56 174 0 0 0.2 0.2 {}
L 4 -80 200 -60 200 {}
B 5 -82.5 197.5 -77.5 202.5 {name=MR_OUT dir=inout}
T {MR_OUT} -56 194 0 0 0.2 0.2 {}
L 4 -80 220 -60 220 {}
B 5 -82.5 217.5 -77.5 222.5 {name=MR_S dir=inout}
T {MR_S} -56 214 0 0 0.2 0.2 {}
L 4 -80 240 -60 240 {}
B 5 -82.5 237.5 -77.5 242.5 {name=MR_B dir=inout}
T {MR_B} -56 234 0 0 0.2 0.2 {}
L 4 -80 260 -60 260 {}
B 5 -82.5 257.5 -77.5 262.5 {name=CP_DA dir=inout}
T {CP_DA} -56 254 0 0 0.2 0.2 {}
L 4 -80 280 -60 280 {}
B 5 -82.5 277.5 -77.5 282.5 {name=CP_GA dir=inout}
T {CP_GA} -56 274 0 0 0.2 0.2 {}
L 4 -80 300 -60 300 {}
B 5 -82.5 297.5 -77.5 302.5 {name=CP_SA dir=inout}
T {CP_SA} -56 294 0 0 0.2 0.2 {}
L 4 -80 320 -60 320 {}
B 5 -82.5 317.5 -77.5 322.5 {name=CP_DB dir=inout}
T {CP_DB} -56 314 0 0 0.2 0.2 {}
L 4 -80 340 -60 340 {}
B 5 -82.5 337.5 -77.5 342.5 {name=CP_GB dir=inout}
T {CP_GB} -56 334 0 0 0.2 0.2 {}
L 4 -80 360 -60 360 {}
B 5 -82.5 357.5 -77.5 362.5 {name=CP_SB dir=inout}
T {CP_SB} -56 354 0 0 0.2 0.2 {}
L 4 -80 380 -60 380 {}
B 5 -82.5 377.5 -77.5 382.5 {name=CP_B dir=inout}
T {CP_B} -56 374 0 0 0.2 0.2 {}
T {@symname} -60 -36 0 0 0.2 0.2 {}
T {@name} -60 404 0 0 0.2 0.2 {}
