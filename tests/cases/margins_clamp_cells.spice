* The cells of bench read, cut down to the devices that study/margins_clamp.py edits
.subckt r2v_conveyor VDD VSS VBIAS MTJ PGATE PCASC
XM1A P1 PGATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=57 nf=8 m=1
XM3 N3 NGATE MTJ VSS sky130_fd_pr__nfet_g5v0d10v5 l=1 w=100 nf=16 m=1
XM6 N6 NGATE VBIAS VSS sky130_fd_pr__nfet_g5v0d10v5 l=1 w=100 nf=16 m=1
XM19 PGATE NCASC N3 VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=50 nf=8 m=1
XM20 NGATE NCASC N6 VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=50 nf=8 m=1
XM25 NSTART NGATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=1 w=2 nf=1 m=1
.ends r2v_conveyor

.subckt r2v_comparator VDD VSS PGATE PCASC ITH N1
XM7 P7 PGATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=57 nf=8 m=1
.ends r2v_comparator

.subckt r2v_buffer VDD VSS N1 MCLK
XM11 N2 N1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2.5 nf=1 m=1
XM27 N3 N2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 nf=2 m=1
XM29 N4 N3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=8 nf=4 m=1
.ends r2v_buffer

.subckt r2v VDD VSS VBIAS MTJ ITH MCLK
x1 VDD VSS VBIAS MTJ PGATE PCASC r2v_conveyor
x2 VDD VSS PGATE PCASC ITH N1 r2v_comparator
x3 VDD VSS N1 MCLK r2v_buffer
.ends r2v
