.subckt r2v_buffer VDD VSS N1 MCLK
* first stage, small to keep N1 light
XM11 N2 N1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2.5 nf=1
XM12 N2 N1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.5 nf=1
XM26 N3 N2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=6 nf=2
XM27 N3 N2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=2
XM28 N4 N3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=16 nf=4
XM29 N4 N3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=8 nf=4
* MCLK driver
XM13 MCLK N4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=40 nf=8
XM14 MCLK N4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=20 nf=4
.ends
