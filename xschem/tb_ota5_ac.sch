v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Open-loop bench of ota5 about the operating point of the follower, INP at 2.0 V and 1 pF on OUT.
Lfb (1 GH) from OUT to INN and Cfb (1 F) from INN to ground close the loop at DC, so that INN sits where the
follower puts it, and open it above 1 / (2 pi sqrt(Lfb Cfb)) = 5 uHz. At 1 Hz, the first point of the sweep,
Lfb is 6.3 Gohm across OUT and the loop gain is under 1e-7. The AC drive of 1 V is on INP.} -440 -360 0 0 0.3 0.3 {}
C {ota5.sym} 0 0 0 0 {name=xota5}
C {lab_pin.sym} 0 -70 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 70 0 0 {name=l2 sig_type=std_logic lab=GND}
C {lab_pin.sym} -80 -20 0 0 {name=l3 sig_type=std_logic lab=INP}
C {lab_pin.sym} -80 20 0 0 {name=l4 sig_type=std_logic lab=INN}
C {lab_pin.sym} 80 0 2 0 {name=l5 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 40 70 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {vsource.sym} -440 0 0 0 {name=Vdd value=\{vdd\}}
C {lab_pin.sym} -440 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -440 30 0 0 {name=l8 sig_type=std_logic lab=GND}
C {vsource.sym} -340 0 0 0 {name=Vinp value="dc 2.0 ac 1"}
C {lab_pin.sym} -340 -30 0 0 {name=l9 sig_type=std_logic lab=INP}
C {lab_pin.sym} -340 30 0 0 {name=l10 sig_type=std_logic lab=GND}
C {isource.sym} -240 0 0 0 {name=Ibias value=20u}
C {lab_pin.sym} -240 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -240 30 0 0 {name=l12 sig_type=std_logic lab=IBIAS}
C {ind.sym} 200 -60 0 0 {name=Lfb m=1 value=1G footprint=1206 device=inductor}
C {lab_pin.sym} 200 -90 0 0 {name=l13 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 200 -30 0 0 {name=l14 sig_type=std_logic lab=INN}
C {capa.sym} 300 -60 0 0 {name=Cfb m=1 value=1 footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 -90 0 0 {name=l15 sig_type=std_logic lab=INN}
C {lab_pin.sym} 300 -30 0 0 {name=l16 sig_type=std_logic lab=GND}
C {capa.sym} 400 -60 0 0 {name=Cload m=1 value=1p footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 -90 0 0 {name=l17 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 400 -30 0 0 {name=l18 sig_type=std_logic lab=GND}
C {code_shown.sym} -440 160 0 0 {name=control only_toplevel=false value=".control
ac dec 50 1 1g

* gain at the first point, 1 Hz; the unity-gain frequency at the first fall through 0 dB
let gain = db(v(out) / v(inp))
let gain_db = gain[0]
meas ac ugf when gain=0 fall=1
let ugf_mhz = ugf / 1e6
print gain_db
print ugf_mhz
.endc"}
