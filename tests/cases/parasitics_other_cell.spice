* an extracted netlist that holds the comparator but not r2v
.subckt r2v_comparator VDD VSS INP INN OUT
Cw0 n1__label9xn1 VSS 1e-14
Cw1 n1__label9xn2 x3_n2__label12xn1 6e-16
Cw5 x3_n2__label12xn1 VSS 7e-15
Cw6 x3_n3 VSS 9e-15
Cw7 x3_n4__label3xn1 VSS 11.25f
.ends
