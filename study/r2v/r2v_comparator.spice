.subckt r2v_comparator VDD VSS PGATE PCASC ITH N1
* copy of I_mtj, cascode in a well on its own source
XM7 P7 PGATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=57 nf=8
XM8 N1 PCASC P7 P7 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=57 nf=8
* I_th diode stack
XM15 ITH ITH N15 VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=4
XM16 N15 N15 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=4
* copy of I_th
XM9 N1 ITH N9 VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=4
XM10 N9 N15 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=4
.ends
