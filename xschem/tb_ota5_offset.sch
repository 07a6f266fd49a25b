v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Offset bench of ota5: the unity-gain follower, OUT tied to INN, with INP at 2.0 V.
IBIAS is fed by an ideal 20 uA source from VDD into the bias diode, so that the supply current counts it.} -440 -320 0 0 0.3 0.3 {}
C {ota5.sym} 0 0 0 0 {name=xota5}
C {lab_pin.sym} 0 -70 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 70 0 0 {name=l2 sig_type=std_logic lab=GND}
C {lab_pin.sym} -80 -20 0 0 {name=l3 sig_type=std_logic lab=INP}
C {lab_pin.sym} -80 20 0 0 {name=l4 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 80 0 2 0 {name=l5 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 40 70 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {vsource.sym} -440 0 0 0 {name=Vdd value=\{vdd\}}
C {lab_pin.sym} -440 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -440 30 0 0 {name=l8 sig_type=std_logic lab=GND}
C {vsource.sym} -340 0 0 0 {name=Vinp value=2.0}
C {lab_pin.sym} -340 -30 0 0 {name=l9 sig_type=std_logic lab=INP}
C {lab_pin.sym} -340 30 0 0 {name=l10 sig_type=std_logic lab=GND}
C {isource.sym} -240 0 0 0 {name=Ibias value=20u}
C {lab_pin.sym} -240 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -240 30 0 0 {name=l12 sig_type=std_logic lab=IBIAS}
C {code_shown.sym} -440 160 0 0 {name=control only_toplevel=false value=".control
op
let offset_mv = (v(out) - v(inp)) * 1000
let supply_current_ua = -i(vdd) * 1e6
print offset_mv
print supply_current_ua
.endc"}
