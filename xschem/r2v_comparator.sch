v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {r2v current comparator: M7 and its cascode M8 (in a well on its own source) copy the conveyor current into N1,
M15 and M16 take I_th as a diode stack, and M9 over M10 sink its copy from N1, so N1 swings towards the larger.
M31 and M32 limit the N1 swing: M31 conducts to VSS once N1 passes PCASC + |V_TP|, and M32 from VDD once N1 falls
below ITH - V_TN, so N1 swings by less than the rails and the first stage's threshold lies inside the swing.
MD1 and on are the end dummies of the layout rows.} -40 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M7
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
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=P7}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 0 0 0 {name=M8
L=0.5
W=42.75
nf=6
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
C {lab_pin.sym} 240 -30 0 0 {name=l5 sig_type=std_logic lab=P7}
C {lab_pin.sym} 240 30 0 0 {name=l6 sig_type=std_logic lab=N1}
C {lab_pin.sym} 200 0 0 0 {name=l7 sig_type=std_logic lab=PCASC}
C {lab_pin.sym} 240 0 2 0 {name=l8 sig_type=std_logic lab=P7}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 0 0 0 {name=M15
L=1
W=10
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
C {lab_pin.sym} 460 -30 0 0 {name=l9 sig_type=std_logic lab=ITH}
C {lab_pin.sym} 460 30 0 0 {name=l10 sig_type=std_logic lab=N15}
C {lab_pin.sym} 420 0 0 0 {name=l11 sig_type=std_logic lab=ITH}
C {lab_pin.sym} 460 0 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 0 0 0 {name=M16
L=1
W=10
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
C {lab_pin.sym} 680 -30 0 0 {name=l13 sig_type=std_logic lab=N15}
C {lab_pin.sym} 680 30 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 0 0 0 {name=l15 sig_type=std_logic lab=N15}
C {lab_pin.sym} 680 0 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 0 0 0 {name=M9
L=1
W=10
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
C {lab_pin.sym} 900 -30 0 0 {name=l17 sig_type=std_logic lab=N1}
C {lab_pin.sym} 900 30 0 0 {name=l18 sig_type=std_logic lab=N9}
C {lab_pin.sym} 860 0 0 0 {name=l19 sig_type=std_logic lab=ITH}
C {lab_pin.sym} 900 0 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 0 0 0 {name=M10
L=1
W=10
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
C {lab_pin.sym} 1120 -30 0 0 {name=l21 sig_type=std_logic lab=N9}
C {lab_pin.sym} 1120 30 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 0 0 0 {name=l23 sig_type=std_logic lab=N15}
C {lab_pin.sym} 1120 0 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 160 0 0 {name=MD1
L=1
W=10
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
C {lab_pin.sym} 20 130 0 0 {name=l25 sig_type=std_logic lab=ITH}
C {lab_pin.sym} 20 190 0 0 {name=l26 sig_type=std_logic lab=ITH}
C {lab_pin.sym} -20 160 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 160 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 160 0 0 {name=MD2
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
C {lab_pin.sym} 680 130 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 190 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 160 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 160 2 0 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 160 0 0 {name=MD3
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
C {lab_pin.sym} 900 130 0 0 {name=l41 sig_type=std_logic lab=P7}
C {lab_pin.sym} 900 190 0 0 {name=l42 sig_type=std_logic lab=P7}
C {lab_pin.sym} 860 160 0 0 {name=l43 sig_type=std_logic lab=P7}
C {lab_pin.sym} 900 160 2 0 {name=l44 sig_type=std_logic lab=P7}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -320 0 0 {name=p3 lab=PGATE}
C {ipin.sym} -200 -280 0 0 {name=p4 lab=PCASC}
C {iopin.sym} -200 -240 0 0 {name=p5 lab=ITH}
C {opin.sym} -200 -200 0 0 {name=p6 lab=N1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 320 0 0 {name=M31
L=0.5
W=7.125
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
C {lab_pin.sym} 20 290 0 0 {name=l900 sig_type=std_logic lab=N1}
C {lab_pin.sym} 20 350 0 0 {name=l901 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 320 0 0 {name=l902 sig_type=std_logic lab=PCASC}
C {lab_pin.sym} 20 320 2 0 {name=l903 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 320 0 0 {name=M32
L=0.5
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
C {lab_pin.sym} 240 290 0 0 {name=l904 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 350 0 0 {name=l905 sig_type=std_logic lab=N1}
C {lab_pin.sym} 200 320 0 0 {name=l906 sig_type=std_logic lab=ITH}
C {lab_pin.sym} 240 320 2 0 {name=l907 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 320 0 0 {name=MD4
L=0.5
W=7.125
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
C {lab_pin.sym} 460 290 0 0 {name=l908 sig_type=std_logic lab=N1}
C {lab_pin.sym} 460 350 0 0 {name=l909 sig_type=std_logic lab=N1}
C {lab_pin.sym} 420 320 0 0 {name=l910 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 320 2 0 {name=l911 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 320 0 0 {name=MD5
L=0.5
W=7.125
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
C {lab_pin.sym} 680 290 0 0 {name=l912 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 350 0 0 {name=l913 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 320 0 0 {name=l914 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 320 2 0 {name=l915 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 320 0 0 {name=MD6
L=0.5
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
C {lab_pin.sym} 900 290 0 0 {name=l916 sig_type=std_logic lab=N1}
C {lab_pin.sym} 900 350 0 0 {name=l917 sig_type=std_logic lab=N1}
C {lab_pin.sym} 860 320 0 0 {name=l918 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 320 2 0 {name=l919 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 320 0 0 {name=MD7
L=0.5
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
C {lab_pin.sym} 1120 290 0 0 {name=l920 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 350 0 0 {name=l921 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 320 0 0 {name=l922 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 320 2 0 {name=l923 sig_type=std_logic lab=VSS}
