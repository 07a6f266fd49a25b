v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {3 dB frequency bench of r2v. R_mtj toggles between 500 ohm (STATE = 0) and 1 kohm (STATE = 1) with 1 ns
linear edges at each rate of a list, and the N1 swing is taken over the last periods of each run after a settling
count of periods. The control script runs 10 MHz and a coarse list, then three rates between the two coarse
rates that bracket the 3 dB crossing, and prints every rate and swing; python -m arete.freq reads them.} -440 -360 0 0 0.3 0.3 {}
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
C {vsource.sym} -140 0 0 0 {name=Vstate value="pulse(0 1 0 1n 1n 49n 100n)"}
C {lab_pin.sym} -140 -30 0 0 {name=l13 sig_type=std_logic lab=STATE}
C {lab_pin.sym} -140 30 0 0 {name=l14 sig_type=std_logic lab=GND}
C {isource.sym} 200 0 0 0 {name=Ith value=75u}
C {lab_pin.sym} 200 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 30 0 0 {name=l16 sig_type=std_logic lab=ITH}
C {capa.sym} 300 0 0 0 {name=Cload m=1 value=600f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 -30 0 0 {name=l17 sig_type=std_logic lab=MCLK}
C {lab_pin.sym} 300 30 0 0 {name=l18 sig_type=std_logic lab=GND}
C {code_shown.sym} -440 160 0 0 {name=control only_toplevel=false value="* klu, since sparse is slow on the wire resistors of the extracted cell
.option klu reltol=1e-4
.control
* 10 MHz first, then a coarse list that brackets the crossing, in Hz
compose coarse values 10e6 40e6 70e6 90e6 110e6 130e6 160e6 200e6 250e6
let coarse_count = length(coarse)
let refined = 3
let rates = vector(coarse_count + refined)
let swings = vector(coarse_count + refined)
let k = 0
while k lt coarse_count
  let rates[k] = coarse[k]
  let k = k + 1
end
let settle = 12
let measured = 3
let count = coarse_count
let searching = 1

let k = 0
while k lt count
  let rate = rates[k]
  let period = 1 / rate
  let high = period / 2 - 1n
  alter @vstate[pulse] = [ 0 1 0 1n 1n $&high $&period ]
  let stop = (settle + measured) * period
  let from = settle * period
  let most = period / 50
  if most gt 0.2n
    let most = 0.2n
  end
  tran $&most $&stop 0 $&most
  let end_time = 0
  let end_time = time[length(time) - 1]
  if end_time ge stop * 0.99999
    meas tran n1_high max v(xr2v.n1) from=$&from to=$&stop
    meas tran n1_low min v(xr2v.n1) from=$&from to=$&stop
    let swings[k] = n1_high - n1_low
  else
    let swings[k] = -1
  end
  let rate_mhz = rate / 1e6
  let swing_mv = swings[k] * 1000
  echo freq_point = $&k rate_mhz = $&rate_mhz swing_mv = $&swing_mv
  destroy all

  * the first coarse rate under the 3 dB swing ends the list, and three rates follow on a log scale
  * between it and the rate before
  if searching gt 0
    if k gt 0
      if swings[k] lt swings[0] / sqrt(2)
        let low = rates[k - 1]
        let ratio = rates[k] / low
        let i = 1
        while i le refined
          let rates[k + i] = low * ratio ^ (i / (refined + 1))
          let i = i + 1
        end
        let count = k + 1 + refined
        let searching = 0
      end
    end
  end
  let k = k + 1
end
echo freq_points = $&count
.endc"}
