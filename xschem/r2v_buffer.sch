v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {r2v output buffer: four inverters from N1 to MCLK, the last (M13, M14) driving 600 fF.
MD1 and on are the end dummies of the layout rows.} -40 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M11
L=0.5
W=5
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
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=N2}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=N1}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 0 0 0 {name=M12
L=0.5
W=0.5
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
C {lab_pin.sym} 240 -30 0 0 {name=l5 sig_type=std_logic lab=N2}
C {lab_pin.sym} 240 30 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 0 0 0 {name=l7 sig_type=std_logic lab=N1}
C {lab_pin.sym} 240 0 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 0 0 0 {name=M26
L=0.5
W=6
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
C {lab_pin.sym} 460 -30 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 30 0 0 {name=l10 sig_type=std_logic lab=N3}
C {lab_pin.sym} 420 0 0 0 {name=l11 sig_type=std_logic lab=N2}
C {lab_pin.sym} 460 0 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 0 0 0 {name=M27
L=0.5
W=2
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
C {lab_pin.sym} 680 -30 0 0 {name=l13 sig_type=std_logic lab=N3}
C {lab_pin.sym} 680 30 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 0 0 0 {name=l15 sig_type=std_logic lab=N2}
C {lab_pin.sym} 680 0 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 0 0 0 {name=M28
L=0.5
W=16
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
C {lab_pin.sym} 900 -30 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 30 0 0 {name=l18 sig_type=std_logic lab=N4}
C {lab_pin.sym} 860 0 0 0 {name=l19 sig_type=std_logic lab=N3}
C {lab_pin.sym} 900 0 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 0 0 0 {name=M29
L=0.5
W=8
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
C {lab_pin.sym} 1120 -30 0 0 {name=l21 sig_type=std_logic lab=N4}
C {lab_pin.sym} 1120 30 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 0 0 0 {name=l23 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1120 0 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 160 0 0 {name=M13
L=0.5
W=40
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
C {lab_pin.sym} 20 130 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 190 0 0 {name=l26 sig_type=std_logic lab=MCLK}
C {lab_pin.sym} -20 160 0 0 {name=l27 sig_type=std_logic lab=N4}
C {lab_pin.sym} 20 160 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 160 0 0 {name=M14
L=0.5
W=22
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
C {lab_pin.sym} 240 130 0 0 {name=l29 sig_type=std_logic lab=MCLK}
C {lab_pin.sym} 240 190 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 160 0 0 {name=l31 sig_type=std_logic lab=N4}
C {lab_pin.sym} 240 160 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 160 0 0 {name=MD1
L=0.5
W=0.5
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
C {lab_pin.sym} 460 130 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 190 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 160 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 160 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 160 0 0 {name=MD2
L=0.5
W=0.5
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
C {lab_pin.sym} 680 130 0 0 {name=l37 sig_type=std_logic lab=N2}
C {lab_pin.sym} 680 190 0 0 {name=l38 sig_type=std_logic lab=N2}
C {lab_pin.sym} 640 160 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 160 2 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 160 0 0 {name=MD3
L=0.5
W=11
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
C {lab_pin.sym} 900 130 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 190 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 160 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 160 2 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 160 0 0 {name=MD4
L=0.5
W=2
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
C {lab_pin.sym} 1120 130 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 190 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 160 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 160 2 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 320 0 0 {name=MD5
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
C {lab_pin.sym} 20 290 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 350 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 320 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 320 2 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 320 0 0 {name=MD6
L=0.5
W=5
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
C {lab_pin.sym} 240 290 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 350 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 320 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 320 2 0 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 320 0 0 {name=MD8
L=0.5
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
C {lab_pin.sym} 680 290 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 350 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 320 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 320 2 0 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 320 0 0 {name=MD9
L=0.5
W=6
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
C {lab_pin.sym} 900 290 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 350 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 320 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 320 2 0 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 320 0 0 {name=MD10
L=0.5
W=8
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
C {lab_pin.sym} 1120 290 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 350 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 320 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 320 2 0 {name=l72 sig_type=std_logic lab=VDD}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -320 0 0 {name=p3 lab=N1}
C {opin.sym} -200 -280 0 0 {name=p4 lab=MCLK}
