* an element that the lister does not know
.subckt garbled_element A B
q1 A B 0 npn_stand_in
.ends
