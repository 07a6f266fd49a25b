* schematic cells of the read bench, cut down: the conveyor as two devices, the comparator and buffer whole
.subckt r2v_conveyor VDD VSS VBIAS MTJ PGATE PCASC
XM1A P1 PGATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=57 nf=8 m=1
XM3 PGATE PCASC MTJ VSS sky130_fd_pr__nfet_g5v0d10v5 l=1 w=100 nf=16 m=1
.ends r2v_conveyor

.subckt r2v_comparator VDD VSS PGATE PCASC ITH N1
XM7 P7 PGATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=57 nf=8 m=1
XM8 N1 PCASC P7 P7 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=57 nf=8 m=1
XM15 ITH ITH N15 VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 nf=2 m=1
XM16 N15 N15 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 nf=2 m=1
XM9 N1 ITH N9 VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 nf=2 m=1
XM10 N9 N15 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 nf=2 m=1
XMD1 ITH VSS ITH VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 nf=2 m=1
XMD3 P7 P7 P7 P7 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=14.25 nf=2 m=1
.ends r2v_comparator

.subckt r2v_buffer VDD VSS N1 MCLK
XM11 N2 N1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2.5 nf=1 m=1
XM12 N2 N1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=0.5 nf=1 m=1
XM26 N3 N2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=6 nf=2 m=1
XM27 N3 N2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 nf=2 m=1
XM28 N4 N3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=16 nf=4 m=1
XM29 N4 N3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=8 nf=4 m=1
XM13 MCLK N4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=40 nf=8 m=1
XM14 MCLK N4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=22 nf=4 m=1
XMD1 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=0.5 nf=1 m=1
.ends r2v_buffer

.subckt r2v VDD VSS VBIAS MTJ ITH MCLK
x1 VDD VSS VBIAS MTJ PGATE PCASC r2v_conveyor
x2 VDD VSS PGATE PCASC ITH N1 r2v_comparator
x3 VDD VSS N1 MCLK r2v_buffer
.ends r2v
