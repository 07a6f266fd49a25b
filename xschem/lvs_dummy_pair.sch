v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two fingers whose row ends on the signal net SRC.
MD1 stands for the two end dummies of the layout.} 40 -220 0 0 0.3 0.3 {}
N 100 -100 100 -30 {lab=OUT}
N 100 30 100 100 {lab=SRC}
N 0 0 80 0 {lab=IN}
N 100 0 160 0 {lab=VSS}
N 300 -30 300 -60 {lab=SRC}
N 300 30 300 60 {lab=SRC}
N 240 0 280 0 {lab=VSS}
N 300 0 340 0 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 0 0 0 {name=M1
L=0.5
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 280 0 0 0 {name=MD1
L=0.5
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {iopin.sym} 100 -100 0 0 {name=p1 lab=OUT}
C {iopin.sym} 100 100 0 0 {name=p2 lab=SRC}
C {ipin.sym} 0 0 0 0 {name=p3 lab=IN}
C {iopin.sym} 160 0 0 0 {name=p4 lab=VSS}
C {lab_pin.sym} 300 -60 0 0 {name=l1 lab=SRC}
C {lab_pin.sym} 300 60 0 0 {name=l2 lab=SRC}
C {lab_pin.sym} 240 0 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 340 0 2 0 {name=l4 lab=VSS}
