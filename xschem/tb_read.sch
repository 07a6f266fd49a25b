v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Read bench of r2v. R_mtj toggles between 500 ohm (STATE = 0) and 1 kohm (STATE = 1) every 50 ns with 1 ns linear edges,
and a toggle is the midpoint of its edge. I_th is drawn from VDD, so that its power is counted, and MCLK drives 600 fF.
The PWL of STATE has a point at every toggle and at every window start, so that each clamp window opens and closes
on a computed time point.} -440 -360 0 0 0.3 0.3 {}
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
C {vsource.sym} -140 0 0 0 {name=Vstate value="pwl(0 0 49.5n 0 50n 0.5 50.5n 1 60n 1 99.5n 1 100n 0.5 100.5n 0 110n 0
+ 149.5n 0 150n 0.5 150.5n 1 160n 1 199.5n 1 200n 0.5 200.5n 0 210n 0 249.5n 0 250n 0.5 250.5n 1 260n 1
+ 299.5n 1 300n 0.5 300.5n 0 310n 0 349.5n 0 350n 0.5 350.5n 1)"}
C {lab_pin.sym} -140 -30 0 0 {name=l13 sig_type=std_logic lab=STATE}
C {lab_pin.sym} -140 30 0 0 {name=l14 sig_type=std_logic lab=GND}
C {isource.sym} 200 0 0 0 {name=Ith value=75u}
C {lab_pin.sym} 200 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 30 0 0 {name=l16 sig_type=std_logic lab=ITH}
C {capa.sym} 300 0 0 0 {name=Cload m=1 value=600f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 -30 0 0 {name=l17 sig_type=std_logic lab=MCLK}
C {lab_pin.sym} 300 30 0 0 {name=l18 sig_type=std_logic lab=GND}
C {code_shown.sym} -440 160 0 0 {name=control only_toplevel=false value="* klu, since sparse is slow on the wire resistors of the extracted cell
* reltol 1e-4 puts enough time points on the MCLK edges for 10 to 90 % within 1 %
.option klu reltol=1e-4
.control
tran 0.2n 350n

* figures only from a run that reached its end
let end_time = 0
let end_time = time[length(time) - 1]
if end_time ge 349.999n
  * clamp windows from 10 ns after each toggle to the next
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
  compose lows_500 values vmtj_500_1_min vmtj_500_2_min vmtj_500_3_min
  compose highs_500 values vmtj_500_1_max vmtj_500_2_max vmtj_500_3_max
  compose lows_1k values vmtj_1k_1_min vmtj_1k_2_min vmtj_1k_3_min
  compose highs_1k values vmtj_1k_1_max vmtj_1k_2_max vmtj_1k_3_max
  let vmtj_500_min_mv = vecmin(lows_500) * 1000
  let vmtj_500_max_mv = vecmax(highs_500) * 1000
  let vmtj_1k_min_mv = vecmin(lows_1k) * 1000
  let vmtj_1k_max_mv = vecmax(highs_1k) * 1000

  * power over the three whole periods from the first toggle
  let supply_watts = -v(vdd) * i(vdd)
  meas tran supply_power avg supply_watts from=50n to=350n
  let power_mw = supply_power * 1000

  * MCLK crossings of 10, 50 and 90 % of the supply between neighbouring time points
  let run = 350n
  let supply = v(vdd)[0]
  let last = length(time) - 1
  let before = last - 1
  let t0 = time[0,$&before]
  let t1 = time[1,$&last]
  let m0 = v(mclk)[0,$&before]
  let m1 = v(mclk)[1,$&last]
  let span = m1 - m0 + (m1 eq m0)
  let level = supply * 0.1
  let up_10 = (m0 le level) and (m1 gt level)
  let down_10 = (m0 gt level) and (m1 le level)
  let at_10 = t0 + (level - m0) * (t1 - t0) / span
  let level = supply * 0.5
  let up_50 = (m0 le level) and (m1 gt level)
  let down_50 = (m0 gt level) and (m1 le level)
  let at_50 = t0 + (level - m0) * (t1 - t0) / span
  let level = supply * 0.9
  let up_90 = (m0 le level) and (m1 gt level)
  let down_90 = (m0 gt level) and (m1 le level)
  let at_90 = t0 + (level - m0) * (t1 - t0) / span

  * toggles with the end of the run, and which of them are R_mtj rising
  compose toggles values 50n 100n 150n 200n 250n 300n 350n
  compose rising values 1 0 1 0 1 0

  * a toggle misses unless MCLK crosses half the supply exactly once, the other way, before the next toggle
  * a missing edge gives the run length as its delay or transition time, so that its row fails
  let early = t1 lt toggles[0]
  let misses = mean(early * (up_50 + down_50)) gt 0
  let delay_rise2fall = 0
  let delay_fall2rise = 0
  let worst_fall = 0
  let worst_rise = 0
  let k = 0
  while k lt 6
    let start = toggles[k]
    let inside = (t1 ge start) and (t1 lt toggles[k + 1])
    * counts are rounded, since a mean times the length can miss a whole number by a rounding step
    let rises = floor(mean(inside * up_50) * length(up_50) + 0.5)
    let falls = floor(mean(inside * down_50) * length(down_50) + 0.5)
    if rising[k] gt 0
      let misses = misses + 1 - ((falls eq 1) and (rises eq 0))
      let mask = inside * down_50
      let delay = vecmin(mask * at_50 + (1 - mask) * (start + run)) - start
      let mask = inside * down_90
      let high = vecmin(mask * at_90 + (1 - mask) * (start + run))
      let mask = inside * down_10 * (at_10 ge high)
      let low = vecmin(mask * at_10 + (1 - mask) * (high + run))
      let delay_rise2fall = max(delay_rise2fall, delay)
      let worst_fall = max(worst_fall, low - high)
    else
      let misses = misses + 1 - ((rises eq 1) and (falls eq 0))
      let mask = inside * up_50
      let delay = vecmin(mask * at_50 + (1 - mask) * (start + run)) - start
      let mask = inside * up_10
      let low = vecmin(mask * at_10 + (1 - mask) * (start + run))
      let mask = inside * up_90 * (at_90 ge low)
      let high = vecmin(mask * at_90 + (1 - mask) * (low + run))
      let delay_fall2rise = max(delay_fall2rise, delay)
      let worst_rise = max(worst_rise, high - low)
    end
    let sense = rising[k]
    echo toggle at $&start s with R_mtj rising $&sense gives $&rises MCLK rises and $&falls falls, delay $&delay s
    let k = k + 1
  end
  let tp_rise2fall_ns = delay_rise2fall * 1e9
  let tp_fall2rise_ns = delay_fall2rise * 1e9
  let mclk_rise_ns = worst_rise * 1e9
  let mclk_fall_ns = worst_fall * 1e9
  let mclk_edge_misses = misses

  print vmtj_500_min_mv
  print vmtj_500_max_mv
  print vmtj_1k_min_mv
  print vmtj_1k_max_mv
  print mclk_rise_ns
  print mclk_fall_ns
  print tp_rise2fall_ns
  print tp_fall2rise_ns
  print power_mw
  print mclk_edge_misses
else
  echo the transient stopped at $&end_time s, so no figure is printed
end
.endc"}
