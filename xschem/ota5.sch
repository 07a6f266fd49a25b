v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota5: five-transistor OTA. M1 and M2 are the NMOS input pair on the common source TAIL, drawn in two rows
as ABBA over BAAB. M3 (diode) and M4 are the PMOS mirror load, M5 the tail and M6 its bias diode, fed at IBIAS.
MD1 to MD3 are the end dummies of the layout rows: MD1 of the pair on TAIL, MD2 of the load and MD3 of the
tail mirror on their supply. The sizes come from python -m arete.ota5_sizing.} -40 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1
L=4
W=54
nf=8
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
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 0 0 0 {name=M2
L=4
W=54
nf=8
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
C {lab_pin.sym} 240 -30 0 0 {name=l5 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 240 30 0 0 {name=l6 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 200 0 0 0 {name=l7 sig_type=std_logic lab=INN}
C {lab_pin.sym} 240 0 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=M3
L=4
W=11
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 -230 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -170 0 0 {name=l10 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 -200 0 0 {name=l11 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 -200 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 -200 0 0 {name=M4
L=4
W=11
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 240 -230 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 -170 0 0 {name=l14 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 200 -200 0 0 {name=l15 sig_type=std_logic lab=X}
C {lab_pin.sym} 240 -200 2 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 200 0 0 {name=M5
L=2
W=9
nf=4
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
C {lab_pin.sym} 240 170 0 0 {name=l17 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 240 230 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 200 0 0 {name=l19 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 240 200 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=M6
L=2
W=9
nf=4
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
C {lab_pin.sym} 20 170 0 0 {name=l21 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 230 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l23 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 200 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 0 0 0 {name=MD1
L=4
W=27
nf=4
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
C {lab_pin.sym} 520 -30 0 0 {name=l25 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 520 30 0 0 {name=l26 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 480 0 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 0 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -200 0 0 {name=MD2
L=4
W=5.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 520 -230 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -170 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 -200 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -200 2 0 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 200 0 0 {name=MD3
L=2
W=4.5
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
C {lab_pin.sym} 520 170 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 230 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 200 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 200 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -320 0 0 {name=p3 lab=INP}
C {ipin.sym} -200 -280 0 0 {name=p4 lab=INN}
C {opin.sym} -200 -240 0 0 {name=p5 lab=OUT}
C {iopin.sym} -200 -200 0 0 {name=p6 lab=IBIAS}
