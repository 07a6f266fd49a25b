* stand-in for the netlisted ota5: a pair of 6 fingers each, which neither pattern takes
.subckt ota5 VDD VSS INP INN OUT IBIAS
XM1 X INP TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=12 nf=6 m=1
XM2 OUT INN TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=12 nf=6 m=1
XM3 X X VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=8 nf=4 m=1
XM4 OUT X VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=8 nf=4 m=1
XM5 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=8 nf=4 m=1
XM6 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=8 nf=4 m=1
XMD1 TAIL VSS TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=2 m=1
XMD2 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 nf=2 m=1
XMD3 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=2 m=1
.ends
