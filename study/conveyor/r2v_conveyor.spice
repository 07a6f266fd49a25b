* r2v current conveyor, written from python3 study/conveyor_topology.py results
.subckt r2v_conveyor VDD VSS VBIAS MTJ PGATE PCASC
* pmos cascode mirror
XM1A P1 PGATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=57 nf=8
XM1B P1 PGATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=57 nf=8
XM2A PGATE PCASC P1 P1 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=57 nf=8
XM2B PGATE PCASC P1 P1 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=57 nf=8
XM4A P4 PGATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=57 nf=8
XM4B P4 PGATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=57 nf=8
XM5A NGATE PCASC P4 P4 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=57 nf=8
XM5B NGATE PCASC P4 P4 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=57 nf=8

* nmos clamp pair and drain cascodes
XM3 N3 NGATE MTJ VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=100 nf=16
XM6 N6 NGATE VBIAS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=100 nf=16
XM19 PGATE NCASC N3 VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=50 nf=8
XM20 NGATE NCASC N6 VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=50 nf=8

* wide-swing bias for m2 and m5
XM17 PCASC PCASC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=1.6 nf=1
XM18 PCASC NCASC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=5 W=3 nf=2

* bias for m19 and m20
XM21 NCASC NCASC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=5 W=3 nf=2
XM22 NCASC PGATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=5 nf=1

* start-up
XM23 PGATE NSTART VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1
XM24 NSTART VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=0.42 nf=1
XM25 NSTART NGATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1
.ends
