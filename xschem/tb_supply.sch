v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Supply-step bench of r2v under the read conditions: R_mtj toggles between 500 ohm (STATE = 0) and 1 kohm
(STATE = 1) every 50 ns with 1 ns edges, I_th is drawn from VDD and MCLK drives 600 fF. VDD steps by 100 mV down
or up in 0.5 ns from step_at and holds to the end. One unstepped and twelve stepped transients run in turn, and
every MCLK crossing is taken at half of the supply of its own moment.} -440 -360 0 0 0.3 0.3 {}
C {r2v.sym} 0 0 0 0 {name=xr2v}
C {lab_pin.sym} 0 -90 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 90 0 0 {name=l2 sig_type=std_logic lab=GND}
C {lab_pin.sym} -80 -20 0 0 {name=l3 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} -80 20 0 0 {name=l4 sig_type=std_logic lab=MTJ}
C {lab_pin.sym} 80 -20 2 0 {name=l5 sig_type=std_logic lab=ITH}
C {lab_pin.sym} 80 20 2 0 {name=l6 sig_type=std_logic lab=MCLK}
C {vsource.sym} -440 0 0 0 {name=Vdd value="pwl(0 \{vdd\} \{step_at\} \{vdd\} \{step_at + 0.5n\} \{vdd + step_by\})"}
C {lab_pin.sym} -440 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -440 30 0 0 {name=l8 sig_type=std_logic lab=GND}
C {vsource.sym} -340 0 0 0 {name=Vbias value=0.1}
C {lab_pin.sym} -340 -30 0 0 {name=l9 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} -340 30 0 0 {name=l10 sig_type=std_logic lab=GND}
C {bsource.sym} -240 0 0 0 {name=Bmtj VAR=I FUNC="v(MTJ) / (500 + 500 * v(STATE))" m=1}
C {lab_pin.sym} -240 -30 0 0 {name=l11 sig_type=std_logic lab=MTJ}
C {lab_pin.sym} -240 30 0 0 {name=l12 sig_type=std_logic lab=GND}
C {vsource.sym} -140 0 0 0 {name=Vstate value="pwl(0 0 49.5n 0 50n 0.5 50.5n 1 99.5n 1 100n 0.5 100.5n 0 149.5n 0 150n 0.5)"}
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
.param step_at=1 step_by=0
.control
save mclk vdd
set count = 0
set missed = 0
set worst = 0

* the unstepped run, whose MCLK fall after 50 ns and rise after 100 ns are the references
* a missing edge is taken at 130 ns, the end of the run, and a shift from or to a missing edge is 130 ns
alterparam step_by = 0
reset
tran 0.2n 130n
let last = length(time) - 1
let end_time = time[$&last]
if end_time ge 129.999n
  let runs = $count + 1
  let before = last - 1
  let t0 = time[0,$&before]
  let t1 = time[1,$&last]
  let d = v(mclk) - v(vdd) / 2
  let d0 = d[0,$&before]
  let d1 = d[1,$&last]
  let span = d1 - d0 + (d1 eq d0)
  let up = (d0 le 0) and (d1 gt 0)
  let down = (d0 gt 0) and (d1 le 0)
  let at = t0 - d0 * (t1 - t0) / span
  let early = t1 lt 50n
  let first = (t1 ge 50n) and (t1 lt 100n)
  let second = t1 ge 100n

* counts are rounded, since a mean times the length can miss a whole number by a rounding step
  let falls = floor(mean(first * down) * length(down) + 0.5)
  let rises = floor(mean(first * up) * length(up) + 0.5)
  let misses = $missed + (mean(early * (up + down)) gt 0) + 1 - ((falls eq 1) and (rises eq 0))
  let falls = floor(mean(second * down) * length(down) + 0.5)
  let rises = floor(mean(second * up) * length(up) + 0.5)
  let misses = misses + 1 - ((rises eq 1) and (falls eq 0))
  let mask = first * down
  let fall_at = vecmin(mask * at + (1 - mask) * 130n)
  let mask = second * up
  let rise_at = vecmin(mask * at + (1 - mask) * 130n)
  set reference_fall = \"$&fall_at\"
  set reference_rise = \"$&rise_at\"
  set count = \"$&runs\"
  set missed = \"$&misses\"
else
  echo the unstepped run stopped at $&end_time s
end

* steps of 100 mV down and up, starting at the toggle and 2 and 5 ns after it and held to the end of the run
foreach size -0.1 0.1
  foreach toggle 50e-9 100e-9
    foreach offset 0 2e-9 5e-9
      destroy all
      let start = $toggle + $offset
      alterparam step_by = $size
      alterparam step_at = $&start
      reset
      tran 0.2n 130n
      let last = length(time) - 1
      let end_time = time[$&last]
      if end_time ge 129.999n
        let runs = $count + 1
        let before = last - 1
        let t0 = time[0,$&before]
        let t1 = time[1,$&last]
        let d = v(mclk) - v(vdd) / 2
        let d0 = d[0,$&before]
        let d1 = d[1,$&last]
        let span = d1 - d0 + (d1 eq d0)
        let up = (d0 le 0) and (d1 gt 0)
        let down = (d0 gt 0) and (d1 le 0)
        let at = t0 - d0 * (t1 - t0) / span
        let early = t1 lt 50n
        let first = (t1 ge 50n) and (t1 lt 100n)
        let second = t1 ge 100n

      * counts are rounded, since a mean times the length can miss a whole number by a rounding step
        let falls = floor(mean(first * down) * length(down) + 0.5)
        let rises = floor(mean(first * up) * length(up) + 0.5)
        let misses = $missed + (mean(early * (up + down)) gt 0) + 1 - ((falls eq 1) and (rises eq 0))
        let falls = floor(mean(second * down) * length(down) + 0.5)
        let rises = floor(mean(second * up) * length(up) + 0.5)
        let misses = misses + 1 - ((rises eq 1) and (falls eq 0))
        let mask = first * down
        let fall_at = vecmin(mask * at + (1 - mask) * 130n)
        let mask = second * up
        let rise_at = vecmin(mask * at + (1 - mask) * 130n)
        if $toggle lt 75e-9
          let edge = fall_at
          let reference = $reference_fall
        else
          let edge = rise_at
          let reference = $reference_rise
        end
        let shift = edge - reference
        if (edge ge 129.999n) or (reference ge 129.999n)
          let shift = 130n
        end
        echo step of $size V at $&start s moves the MCLK edge by $&shift s
        let size = abs(shift)
        if size gt $worst
          set worst = \"$&size\"
        end
        set count = \"$&runs\"
        set missed = \"$&misses\"
      else
        echo the run with a step of $size V at $&start s stopped at $&end_time s
      end
    end
  end
end

if $count = 13
  let edge_shift_ns = $worst * 1e9
  let mclk_edge_misses = $missed
  print edge_shift_ns
  print mclk_edge_misses
else
  echo only $count of the 13 supply runs reached their end
end
.endc"}
