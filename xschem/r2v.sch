v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {r2v read circuit: current conveyor x1, current comparator x2 and output buffer x3.
MCLK is high while R_mtj is 500 ohm.} -200 -400 0 0 0.3 0.3 {}
C {r2v_conveyor.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 0 -90 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 90 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 -20 0 0 {name=l3 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} -80 20 0 0 {name=l4 sig_type=std_logic lab=MTJ}
C {lab_pin.sym} 80 -20 2 0 {name=l5 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 80 20 2 0 {name=l6 sig_type=std_logic lab=PCASC}
C {r2v_comparator.sym} 400 0 0 0 {name=x2}
C {lab_pin.sym} 400 -70 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 70 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -20 0 0 {name=l9 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 320 20 0 0 {name=l10 sig_type=std_logic lab=PCASC}
C {lab_pin.sym} 480 -20 2 0 {name=l11 sig_type=std_logic lab=ITH}
C {lab_pin.sym} 480 20 2 0 {name=l12 sig_type=std_logic lab=N1}
C {r2v_buffer.sym} 800 0 0 0 {name=x3}
C {lab_pin.sym} 800 -70 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 70 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -20 0 0 {name=l15 sig_type=std_logic lab=N1}
C {lab_pin.sym} 880 -20 2 0 {name=l16 sig_type=std_logic lab=MCLK}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -220 0 0 {name=p3 lab=VBIAS}
C {iopin.sym} -200 -180 0 0 {name=p4 lab=MTJ}
C {iopin.sym} -200 -140 0 0 {name=p5 lab=ITH}
C {opin.sym} -200 -100 0 0 {name=p6 lab=MCLK}
