* extracted r2v cut down to its wire, values chosen for the study's tests
.subckt r2v VDD VSS VBIAS MTJ ITH MCLK
C0 n1__a VSS 10f
C1 n1__b x3_n2__a 2f
C2 n1__a n1__b 5f
C3 x3_n2__a VSS 7f
C4 x3_n3 VSS 9f
C5 x3_n4__a VSS 11.25f
C6 MTJ__a VSS 40f
C7 MTJ__b x1_ngate__a 1.5f
C8 x1_ngate__a VSS 100f
.ends
