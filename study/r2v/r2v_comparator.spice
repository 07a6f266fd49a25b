.subckt r2v_comparator VDD VSS PGATE PCASC ITH N1
* I_mtj copy at half scale
XM7 P7 PGATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=57 nf=8
XM8 N1 PCASC P7 P7 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=57 nf=8
* I_th diode stack
XM15 ITH ITH N15 VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=5 nf=2
XM16 N15 N15 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=5 nf=2
* I_th copy
XM9 N1 ITH N9 VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=5 nf=2
XM10 N9 N15 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=5 nf=2
.ends
