v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Jitter bench of r2v. A .noise run with N1 held at the first stage's switching point sizes a Gaussian current
source on N1, and a transient with R_mtj toggling at 40 MHz takes the MCLK edges; python -m arete.jitter reads them.
The hold loop (Bhold, Rhold, Chold, Bith) trims I_th until MCLK sits at VDD/2, so that every stage sits at its
switching point, and is opened for the transient. Iin is the input of the .noise run, and Vunit with Bnoise the
noise current of the devices on N1.} -440 -360 0 0 0.3 0.3 {}
C {r2v.sym} 0 0 0 0 {name=xr2v}
C {lab_pin.sym} 0 -90 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 90 0 0 {name=l2 sig_type=std_logic lab=GND}
C {lab_pin.sym} -80 -20 0 0 {name=l3 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} -80 20 0 0 {name=l4 sig_type=std_logic lab=MTJ}
C {lab_pin.sym} 80 -20 2 0 {name=l5 sig_type=std_logic lab=ITH}
C {lab_pin.sym} 80 20 2 0 {name=l6 sig_type=std_logic lab=MCLK}
C {vsource.sym} -440 0 0 0 {name=Vdd value=\{vdd\}}
C {lab_pin.sym} -440 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -440 30 0 0 {name=l8 sig_type=std_logic lab=GND}
C {vsource.sym} -340 0 0 0 {name=Vbias value=0.1}
C {lab_pin.sym} -340 -30 0 0 {name=l9 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} -340 30 0 0 {name=l10 sig_type=std_logic lab=GND}
C {bsource.sym} -240 0 0 0 {name=Bmtj VAR=I FUNC="v(MTJ) / (500 + 500 * v(STATE))" m=1}
C {lab_pin.sym} -240 -30 0 0 {name=l11 sig_type=std_logic lab=MTJ}
C {lab_pin.sym} -240 30 0 0 {name=l12 sig_type=std_logic lab=GND}
C {vsource.sym} -140 0 0 0 {name=Vstate value="pulse(0 1 0 1n 1n 11.5n 25n)"}
C {lab_pin.sym} -140 -30 0 0 {name=l13 sig_type=std_logic lab=STATE}
C {lab_pin.sym} -140 30 0 0 {name=l14 sig_type=std_logic lab=GND}
C {bsource.sym} 200 0 0 0 {name=Bith VAR=I FUNC="75u + \{hold_gain\} * v(HOLD)" m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 30 0 0 {name=l16 sig_type=std_logic lab=ITH}
C {capa.sym} 300 0 0 0 {name=Cload m=1 value=600f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 -30 0 0 {name=l17 sig_type=std_logic lab=MCLK}
C {lab_pin.sym} 300 30 0 0 {name=l18 sig_type=std_logic lab=GND}
C {bsource.sym} 400 0 0 0 {name=Bhold VAR=V FUNC="v(MCLK) - v(VDD) / 2" m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l19 sig_type=std_logic lab=DRIFT}
C {lab_pin.sym} 400 30 0 0 {name=l20 sig_type=std_logic lab=GND}
C {res.sym} 500 0 0 0 {name=Rhold value=1meg footprint=1206 device=resistor m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l21 sig_type=std_logic lab=DRIFT}
C {lab_pin.sym} 500 30 0 0 {name=l22 sig_type=std_logic lab=HOLD}
C {capa.sym} 600 0 0 0 {name=Chold m=1 value=1 footprint=1206 device="capacitor"}
C {lab_pin.sym} 600 -30 0 0 {name=l23 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 600 30 0 0 {name=l24 sig_type=std_logic lab=GND}
C {isource.sym} 700 0 0 0 {name=Iin value="dc 0 ac 1"}
C {lab_pin.sym} 700 -30 0 0 {name=l25 sig_type=std_logic lab=GND}
C {lab_pin.sym} 700 30 0 0 {name=l26 sig_type=std_logic lab=xr2v.n1}
C {vsource.sym} 800 0 0 0 {name=Vunit value="trrandom(2 0.1n 0.05n 1 0)"}
C {lab_pin.sym} 800 -30 0 0 {name=l27 sig_type=std_logic lab=UNIT}
C {lab_pin.sym} 800 30 0 0 {name=l28 sig_type=std_logic lab=GND}
C {bsource.sym} 900 0 0 0 {name=Bnoise VAR=I FUNC="\{noise_sigma\} * v(UNIT)" m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l29 sig_type=std_logic lab=GND}
C {lab_pin.sym} 900 30 0 0 {name=l30 sig_type=std_logic lab=xr2v.n1}
C {code_shown.sym} -440 160 0 0 {name=control only_toplevel=false value="* klu, since sparse is slow on the wire resistors of the extracted cell
.option klu reltol=1e-4
.param hold_gain=1e-3 noise_sigma=0
.control
* R_mtj toggles every half period; N1 rests on its limiters between edges, so the noise that moves an edge
* is the part above the toggle rate
let period = 25n
let band_low = 1 / period
let band_high = 10e9
let step = 0.1n
let settle = 4
let measured = 200

* N1 held at the first stage's switching point
op
let n1_threshold_v = v(xr2v.n1)
let mclk_hold_v = v(mclk)
let ith_hold_ua = (75u + 1e-3 * v(hold)) * 1e6
echo noise_n1_threshold_v = $&n1_threshold_v
echo noise_mclk_hold_v = $&mclk_hold_v
echo noise_ith_hold_ua = $&ith_hold_ua

* current noise on N1 over the band, and its white equivalent for a source that changes every step;
* ngspice runs .noise only with the sparse solver
option sparse
noise v(xr2v.n1) iin dec 20 $&band_low $&band_high
setplot noise2
let n1_noise_mv = onoise_total * 1000
let density = inoise_total ^ 2 / (band_high - band_low)
let sigma = sqrt(density / (2 * step))
let density_pa = sqrt(density) * 1e12
let sigma_na = sigma * 1e9
echo noise_n1_rms_mv = $&n1_noise_mv
echo noise_density_pa_rthz = $&density_pa
echo noise_sigma_na = $&sigma_na

* the transient with the hold opened and the source sized, 40 MHz toggles; its constants go in the const
* plot, which every plot reads
alterparam noise_sigma = $&sigma
alterparam hold_gain = 0
option klu
reset
setplot const
let stop = (settle + measured + 2) * period / 2
tran $&step $&stop 0 $&step
let end_time = time[length(time) - 1]
if end_time ge stop * 0.99999
  wrdata jitter_waves.txt v(mclk) v(state) v(xr2v.n1)
  echo noise_waves = 1
else
  echo noise_waves = 0
end
echo noise_settle = $&settle
echo noise_toggles = $&measured
.endc"}
