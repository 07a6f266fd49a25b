v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {R_mtj toggles between 500 ohm (STATE = 0) and 1 kohm (STATE = 1) every 50 ns with 1 ns linear edges.
The PWL of STATE has a point at every toggle and at every window start, so that each clamp window opens and closes
on a computed time point.} -440 -320 0 0 0.3 0.3 {}
C {r2v_conveyor.sym} 0 0 0 0 {name=xconveyor}
C {lab_pin.sym} 0 -90 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 90 0 0 {name=l2 sig_type=std_logic lab=GND}
C {lab_pin.sym} -80 -20 0 0 {name=l3 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} -80 20 0 0 {name=l4 sig_type=std_logic lab=MTJ}
C {lab_pin.sym} 80 -20 2 0 {name=l5 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 80 20 2 0 {name=l6 sig_type=std_logic lab=PCASC}
C {vsource.sym} -440 0 0 0 {name=Vdd value=\{vdd\}}
C {lab_pin.sym} -440 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -440 30 0 0 {name=l8 sig_type=std_logic lab=GND}
C {vsource.sym} -340 0 0 0 {name=Vbias value=0.1}
C {lab_pin.sym} -340 -30 0 0 {name=l9 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} -340 30 0 0 {name=l10 sig_type=std_logic lab=GND}
C {bsource.sym} -240 0 0 0 {name=Bmtj VAR=I FUNC="v(MTJ) / (500 + 500 * v(STATE))" m=1}
C {lab_pin.sym} -240 -30 0 0 {name=l11 sig_type=std_logic lab=MTJ}
C {lab_pin.sym} -240 30 0 0 {name=l12 sig_type=std_logic lab=GND}
C {vsource.sym} -140 0 0 0 {name=Vstate value="pwl(0 0 49.5n 0 50n 0.5 50.5n 1 60n 1 99.5n 1 100n 0.5 100.5n 0 110n 0
+ 149.5n 0 150n 0.5 150.5n 1 160n 1 199.5n 1 200n 0.5 200.5n 0 210n 0 249.5n 0 250n 0.5 250.5n 1 260n 1
+ 299.5n 1 300n 0.5 300.5n 0 310n 0 349.5n 0 350n 0.5 350.5n 1)"}
C {lab_pin.sym} -140 -30 0 0 {name=l13 sig_type=std_logic lab=STATE}
C {lab_pin.sym} -140 30 0 0 {name=l14 sig_type=std_logic lab=GND}
C {code_shown.sym} -440 160 0 0 {name=control only_toplevel=false value="* klu, since sparse is three times slower on the 10 000 wire resistors of the extracted cell
.option klu
.control
tran 0.2n 350n

* windows from 10 ns after each toggle to the next
* each closes 1 ps after its toggle, because the time point there can fall one rounding step late
meas tran vmtj_1k_1_min min v(mtj) from=60n to=100.001n
meas tran vmtj_1k_1_max max v(mtj) from=60n to=100.001n
meas tran vmtj_1k_2_min min v(mtj) from=160n to=200.001n
meas tran vmtj_1k_2_max max v(mtj) from=160n to=200.001n
meas tran vmtj_1k_3_min min v(mtj) from=260n to=300.001n
meas tran vmtj_1k_3_max max v(mtj) from=260n to=300.001n
meas tran vmtj_500_1_min min v(mtj) from=110n to=150.001n
meas tran vmtj_500_1_max max v(mtj) from=110n to=150.001n
meas tran vmtj_500_2_min min v(mtj) from=210n to=250.001n
meas tran vmtj_500_2_max max v(mtj) from=210n to=250.001n
meas tran vmtj_500_3_min min v(mtj) from=310n to=350.001n
meas tran vmtj_500_3_max max v(mtj) from=310n to=350.001n

* extremes over the windows of each state
compose lows_500 values vmtj_500_1_min vmtj_500_2_min vmtj_500_3_min
compose highs_500 values vmtj_500_1_max vmtj_500_2_max vmtj_500_3_max
compose lows_1k values vmtj_1k_1_min vmtj_1k_2_min vmtj_1k_3_min
compose highs_1k values vmtj_1k_1_max vmtj_1k_2_max vmtj_1k_3_max
let conveyor_vmtj_500_min_mv = vecmin(lows_500) * 1000
let conveyor_vmtj_500_max_mv = vecmax(highs_500) * 1000
let conveyor_vmtj_1k_min_mv = vecmin(lows_1k) * 1000
let conveyor_vmtj_1k_max_mv = vecmax(highs_1k) * 1000
print conveyor_vmtj_500_min_mv
print conveyor_vmtj_500_max_mv
print conveyor_vmtj_1k_min_mv
print conveyor_vmtj_1k_max_mv
.endc"}
