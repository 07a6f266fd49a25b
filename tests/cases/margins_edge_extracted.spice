* extracted r2v, cut down: M11 as one finger, M8 as two fingers and its dummy, pieces of nets joined by resistors
.subckt r2v VDD VSS VBIAS MTJ ITH MCLK
X18 x3_n2__label12xt2 n1__label11xt11 VDD__label16xt151 VDD__label16xt150 sky130_fd_pr__pfet_g5v0d10v5 ad=0.3625 pd=2.79 as=0.3625 ps=2.79 w=2.5 l=0.5
X24 x2_p7__label15xt18 pcasc__label7xt47 n1__label11xt6 x2_p7__label15xt17 sky130_fd_pr__pfet_g5v0d10v5 ad=1.03313 pd=7.415 as=1.03313 ps=7.415 w=7.125 l=0.5
X36 n1__label11xt3 pcasc__label7xt46 x2_p7__label15xt20 x2_p7__label15xt19 sky130_fd_pr__pfet_g5v0d10v5 ad=1.03313 pd=7.415 as=1.03313 ps=7.415 w=7.125 l=0.5
X90 x2_p7__label15xt30 x2_p7__label15xt31 x2_p7__label15xt32 x2_p7__label15xt33 sky130_fd_pr__pfet_g5v0d10v5 ad=1.03313 pd=7.415 as=1.03313 ps=7.415 w=7.125 l=0.5
R0 n1__label11xt11 n1__label11xt6 12.5
R1 n1__label11xt6 n1__label11xt3 8.0
C0 n1__label11xt11 VSS 10f
C1 n1__label11xt6 x2_p7__label15xt18 5f
C2 x3_n2__label12xt2 VDD 7f
C3 x3_n3__label13xt1 x3_n2__label12xt2 2f
C4 x3_n4__label14xt1 MCLK 9f
C5 MTJ__label19xt9 VSS 20f
C6 x2_p7__label15xt17 VSS 13f
C7 pcasc__label7xt47 VDD 30f
.ends r2v
