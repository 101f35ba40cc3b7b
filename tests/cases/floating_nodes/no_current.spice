* nodes reached only by a gate, a body, a resistor's substrate end, a
* capacitor or a diode
.subckt no_current VDD GND
XM1 VDD G VDD NW sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XR1 VDD GND SUB sky130_fd_pr__res_high_po_0p35 l=10
XC1 VDD PLATE sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XD1 GND CATHODE sky130_fd_pr__diode_pw2nd_05v5 area=1 pj=4
D1 ANODE VDD dmodel
.ends
