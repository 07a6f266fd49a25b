* a few capacitors of an extracted r2v, in the form Magic writes them
* N1 to other nets: 10 fF to VSS + 0.6 fF to N2 + 2.5 fF to P7 + 1.2e-17 F to MCLK = 13.112 fF
* the 5 fF between two pieces of N1 is inside the net and does not count
* N2: 0.6 fF to N1 + 7 fF to VSS = 7.6 fF, N3: 9 fF, N4: 11.25 fF
.subckt r2v VDD VSS VBIAS MTJ ITH MCLK
Cw0 n1__label9xn1 VSS 1e-14
Cw1 n1__label9xn2 x3_n2__label12xn1 6e-16
Cw2 n1__label9xn1 n1__label9xn2 5e-15
Cw3 x2_p7__label15xn3 n1__label9xn3 2.5f
Cw4 MCLK__label21xn1 n1__label9xn1 1.2e-17
Cw5 x3_n2__label12xn1 VSS 7e-15
Cw6 x3_n3 VSS 9e-15
Cw7 x3_n4__label3xn1 VSS 11.25f
R0 n1__label9xn1 n1__label9xn2 12.5
.ends
