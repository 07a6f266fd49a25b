v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {r2v current conveyor: PMOS cascode mirror M1, M2, M4, M5 with each cascode in its own well,
NMOS clamp pair M3, M6 (each two instances, A and B, of 100 um) with drain cascodes M19, M20, wide-swing cascode bias M17, M18, M21, M22
and start-up M23 to M25. M30 is a PMOS capacitor that holds PCASC to VDD.
M1, M2, M4 and M5 are each two instances (A and B) of 57 um.
MD1 to MD8 and MD10 to MD19 are the end dummies of the layout rows, with source and drain on the net of
the diffusion that they share and gate on the off rail.} -40 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1A
L=0.5
W=57
nf=8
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
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=P1}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 0 0 0 {name=M1B
L=0.5
W=57
nf=8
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
C {lab_pin.sym} 240 -30 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 30 0 0 {name=l6 sig_type=std_logic lab=P1}
C {lab_pin.sym} 200 0 0 0 {name=l7 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 240 0 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 0 0 0 {name=M2A
L=0.5
W=57
nf=8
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
C {lab_pin.sym} 460 -30 0 0 {name=l9 sig_type=std_logic lab=P1}
C {lab_pin.sym} 460 30 0 0 {name=l10 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 420 0 0 0 {name=l11 sig_type=std_logic lab=PCASC}
C {lab_pin.sym} 460 0 2 0 {name=l12 sig_type=std_logic lab=P1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 0 0 0 {name=M2B
L=0.5
W=57
nf=8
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
C {lab_pin.sym} 680 -30 0 0 {name=l13 sig_type=std_logic lab=P1}
C {lab_pin.sym} 680 30 0 0 {name=l14 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 640 0 0 0 {name=l15 sig_type=std_logic lab=PCASC}
C {lab_pin.sym} 680 0 2 0 {name=l16 sig_type=std_logic lab=P1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 0 0 0 {name=M4A
L=0.5
W=57
nf=8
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
C {lab_pin.sym} 900 -30 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 30 0 0 {name=l18 sig_type=std_logic lab=P4}
C {lab_pin.sym} 860 0 0 0 {name=l19 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 900 0 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 0 0 0 {name=M4B
L=0.5
W=57
nf=8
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
C {lab_pin.sym} 1120 -30 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 30 0 0 {name=l22 sig_type=std_logic lab=P4}
C {lab_pin.sym} 1080 0 0 0 {name=l23 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 1120 0 2 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 160 0 0 {name=M5A
L=0.5
W=57
nf=8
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
C {lab_pin.sym} 20 130 0 0 {name=l25 sig_type=std_logic lab=P4}
C {lab_pin.sym} 20 190 0 0 {name=l26 sig_type=std_logic lab=NGATE}
C {lab_pin.sym} -20 160 0 0 {name=l27 sig_type=std_logic lab=PCASC}
C {lab_pin.sym} 20 160 2 0 {name=l28 sig_type=std_logic lab=P4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 160 0 0 {name=M5B
L=0.5
W=57
nf=8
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
C {lab_pin.sym} 240 130 0 0 {name=l29 sig_type=std_logic lab=P4}
C {lab_pin.sym} 240 190 0 0 {name=l30 sig_type=std_logic lab=NGATE}
C {lab_pin.sym} 200 160 0 0 {name=l31 sig_type=std_logic lab=PCASC}
C {lab_pin.sym} 240 160 2 0 {name=l32 sig_type=std_logic lab=P4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 160 0 0 {name=M3A
L=1
W=100
nf=16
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
C {lab_pin.sym} 460 130 0 0 {name=l33 sig_type=std_logic lab=N3}
C {lab_pin.sym} 460 190 0 0 {name=l34 sig_type=std_logic lab=MTJ}
C {lab_pin.sym} 420 160 0 0 {name=l35 sig_type=std_logic lab=NGATE}
C {lab_pin.sym} 460 160 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 160 0 0 {name=M6A
L=1
W=100
nf=16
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
C {lab_pin.sym} 680 130 0 0 {name=l37 sig_type=std_logic lab=N6}
C {lab_pin.sym} 680 190 0 0 {name=l38 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 640 160 0 0 {name=l39 sig_type=std_logic lab=NGATE}
C {lab_pin.sym} 680 160 2 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 160 0 0 {name=M19
L=0.5
W=50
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
C {lab_pin.sym} 900 130 0 0 {name=l41 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 900 190 0 0 {name=l42 sig_type=std_logic lab=N3}
C {lab_pin.sym} 860 160 0 0 {name=l43 sig_type=std_logic lab=NCASC}
C {lab_pin.sym} 900 160 2 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 160 0 0 {name=M20
L=0.5
W=50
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
C {lab_pin.sym} 1120 130 0 0 {name=l45 sig_type=std_logic lab=NGATE}
C {lab_pin.sym} 1120 190 0 0 {name=l46 sig_type=std_logic lab=N6}
C {lab_pin.sym} 1080 160 0 0 {name=l47 sig_type=std_logic lab=NCASC}
C {lab_pin.sym} 1120 160 2 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 320 0 0 {name=M17
L=1
W=1.6
nf=1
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
C {lab_pin.sym} 20 290 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 350 0 0 {name=l50 sig_type=std_logic lab=PCASC}
C {lab_pin.sym} -20 320 0 0 {name=l51 sig_type=std_logic lab=PCASC}
C {lab_pin.sym} 20 320 2 0 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 320 0 0 {name=M18
L=5
W=3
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
C {lab_pin.sym} 240 290 0 0 {name=l53 sig_type=std_logic lab=PCASC}
C {lab_pin.sym} 240 350 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 320 0 0 {name=l55 sig_type=std_logic lab=NCASC}
C {lab_pin.sym} 240 320 2 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 320 0 0 {name=M21
L=5
W=3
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
C {lab_pin.sym} 460 290 0 0 {name=l57 sig_type=std_logic lab=NCASC}
C {lab_pin.sym} 460 350 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 320 0 0 {name=l59 sig_type=std_logic lab=NCASC}
C {lab_pin.sym} 460 320 2 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 320 0 0 {name=M22
L=0.5
W=5
nf=1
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
C {lab_pin.sym} 680 290 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 350 0 0 {name=l62 sig_type=std_logic lab=NCASC}
C {lab_pin.sym} 640 320 0 0 {name=l63 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 680 320 2 0 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 320 0 0 {name=M23
L=1
W=1
nf=1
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
C {lab_pin.sym} 900 290 0 0 {name=l65 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 900 350 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 320 0 0 {name=l67 sig_type=std_logic lab=NSTART}
C {lab_pin.sym} 900 320 2 0 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 320 0 0 {name=M24
L=8
W=0.42
nf=1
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
C {lab_pin.sym} 1120 290 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 350 0 0 {name=l70 sig_type=std_logic lab=NSTART}
C {lab_pin.sym} 1080 320 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 320 2 0 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 480 0 0 {name=M25
L=1
W=8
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
C {lab_pin.sym} 20 450 0 0 {name=l73 sig_type=std_logic lab=NSTART}
C {lab_pin.sym} 20 510 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 480 0 0 {name=l75 sig_type=std_logic lab=NGATE}
C {lab_pin.sym} 20 480 2 0 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 480 0 0 {name=MD1
L=1
W=50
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
C {lab_pin.sym} 240 450 0 0 {name=l77 sig_type=std_logic lab=MTJ}
C {lab_pin.sym} 240 510 0 0 {name=l78 sig_type=std_logic lab=MTJ}
C {lab_pin.sym} 200 480 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 480 2 0 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 480 0 0 {name=MD2
L=1
W=50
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
C {lab_pin.sym} 460 450 0 0 {name=l81 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 460 510 0 0 {name=l82 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 420 480 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 480 2 0 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 480 0 0 {name=MD3
L=0.5
W=25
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
C {lab_pin.sym} 680 450 0 0 {name=l85 sig_type=std_logic lab=N3}
C {lab_pin.sym} 680 510 0 0 {name=l86 sig_type=std_logic lab=N3}
C {lab_pin.sym} 640 480 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 480 2 0 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 480 0 0 {name=MD4
L=0.5
W=25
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
C {lab_pin.sym} 900 450 0 0 {name=l89 sig_type=std_logic lab=N6}
C {lab_pin.sym} 900 510 0 0 {name=l90 sig_type=std_logic lab=N6}
C {lab_pin.sym} 860 480 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 480 2 0 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 480 0 0 {name=MD5
L=5
W=3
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
C {lab_pin.sym} 1120 450 0 0 {name=l93 sig_type=std_logic lab=NCASC}
C {lab_pin.sym} 1120 510 0 0 {name=l94 sig_type=std_logic lab=NCASC}
C {lab_pin.sym} 1080 480 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 480 2 0 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 640 0 0 {name=MD6
L=1
W=1
nf=1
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
C {lab_pin.sym} 20 610 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 670 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 640 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 640 2 0 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 640 0 0 {name=MD7
L=1
W=1
nf=1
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
C {lab_pin.sym} 240 610 0 0 {name=l101 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 240 670 0 0 {name=l102 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 200 640 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 640 2 0 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 640 0 0 {name=MD8
L=1
W=8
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
C {lab_pin.sym} 460 610 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 670 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 640 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 640 2 0 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 640 0 0 {name=MD10
L=8
W=0.42
nf=1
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
C {lab_pin.sym} 900 610 0 0 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 670 0 0 {name=l114 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 640 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 640 2 0 {name=l116 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 640 0 0 {name=MD11
L=8
W=0.42
nf=1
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
C {lab_pin.sym} 1120 610 0 0 {name=l117 sig_type=std_logic lab=NSTART}
C {lab_pin.sym} 1120 670 0 0 {name=l118 sig_type=std_logic lab=NSTART}
C {lab_pin.sym} 1080 640 0 0 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 640 2 0 {name=l120 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 800 0 0 {name=MD12
L=0.5
W=5
nf=1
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
C {lab_pin.sym} 20 770 0 0 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 830 0 0 {name=l122 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 800 2 0 {name=l124 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 800 0 0 {name=MD13
L=0.5
W=5
nf=1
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
C {lab_pin.sym} 240 770 0 0 {name=l125 sig_type=std_logic lab=NCASC}
C {lab_pin.sym} 240 830 0 0 {name=l126 sig_type=std_logic lab=NCASC}
C {lab_pin.sym} 200 800 0 0 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 800 2 0 {name=l128 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 800 0 0 {name=MD14
L=1
W=1.6
nf=1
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
C {lab_pin.sym} 460 770 0 0 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 830 0 0 {name=l130 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 800 0 0 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 800 2 0 {name=l132 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 800 0 0 {name=MD15
L=1
W=1.6
nf=1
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
C {lab_pin.sym} 680 770 0 0 {name=l133 sig_type=std_logic lab=PCASC}
C {lab_pin.sym} 680 830 0 0 {name=l134 sig_type=std_logic lab=PCASC}
C {lab_pin.sym} 640 800 0 0 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 800 2 0 {name=l136 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 800 0 0 {name=MD16
L=0.5
W=14.25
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
C {lab_pin.sym} 900 770 0 0 {name=l137 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 830 0 0 {name=l138 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 800 0 0 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 800 2 0 {name=l140 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 800 0 0 {name=MD17
L=0.5
W=14.25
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
C {lab_pin.sym} 1120 770 0 0 {name=l141 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1120 830 0 0 {name=l142 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1080 800 0 0 {name=l143 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1120 800 2 0 {name=l144 sig_type=std_logic lab=P1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 960 0 0 {name=MD18
L=0.5
W=14.25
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
C {lab_pin.sym} 20 930 0 0 {name=l145 sig_type=std_logic lab=P4}
C {lab_pin.sym} 20 990 0 0 {name=l146 sig_type=std_logic lab=P4}
C {lab_pin.sym} -20 960 0 0 {name=l147 sig_type=std_logic lab=P4}
C {lab_pin.sym} 20 960 2 0 {name=l148 sig_type=std_logic lab=P4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 960 0 0 {name=M30
L=2
W=20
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
C {lab_pin.sym} 240 930 0 0 {name=l149 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 990 0 0 {name=l150 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 960 0 0 {name=l151 sig_type=std_logic lab=PCASC}
C {lab_pin.sym} 240 960 2 0 {name=l152 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 960 0 0 {name=MD19
L=2
W=10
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
C {lab_pin.sym} 460 930 0 0 {name=l153 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 990 0 0 {name=l154 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 960 0 0 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 960 2 0 {name=l156 sig_type=std_logic lab=VDD}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -320 0 0 {name=p3 lab=VBIAS}
C {iopin.sym} -200 -280 0 0 {name=p4 lab=MTJ}
C {iopin.sym} -200 -240 0 0 {name=p5 lab=PGATE}
C {iopin.sym} -200 -200 0 0 {name=p6 lab=PCASC}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1120 0 0 {name=M3B
L=1
W=100
nf=16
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
C {lab_pin.sym} 20 1090 0 0 {name=l900 sig_type=std_logic lab=N3}
C {lab_pin.sym} 20 1150 0 0 {name=l901 sig_type=std_logic lab=MTJ}
C {lab_pin.sym} -20 1120 0 0 {name=l902 sig_type=std_logic lab=NGATE}
C {lab_pin.sym} 20 1120 2 0 {name=l903 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 1120 0 0 {name=M6B
L=1
W=100
nf=16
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
C {lab_pin.sym} 240 1090 0 0 {name=l904 sig_type=std_logic lab=N6}
C {lab_pin.sym} 240 1150 0 0 {name=l905 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} 200 1120 0 0 {name=l906 sig_type=std_logic lab=NGATE}
C {lab_pin.sym} 240 1120 2 0 {name=l907 sig_type=std_logic lab=VSS}
