v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Start-up from discharged nodes, eight cases in sequence: R_mtj 500 ohm and 1 kohm, VDD ramped in 10 ns and in 10 us,
and VBIAS either present before VDD rises (late = 0) or ramped in the same time once VDD is up (late = 1).
The 10 us ramp is slow against the start-up of the fast case, so the loop passes through every low supply
close to its DC state, where a start-up branch is most likely to stall.} -440 -360 0 0 0.3 0.3 {}
C {r2v_conveyor.sym} 0 0 0 0 {name=xconveyor}
C {lab_pin.sym} 0 -90 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 90 0 0 {name=l2 sig_type=std_logic lab=GND}
C {lab_pin.sym} -80 -20 0 0 {name=l3 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} -80 20 0 0 {name=l4 sig_type=std_logic lab=MTJ}
C {lab_pin.sym} 80 -20 2 0 {name=l5 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 80 20 2 0 {name=l6 sig_type=std_logic lab=PCASC}
C {vsource.sym} -440 0 0 0 {name=Vdd value="pwl(0 0 \{ramp\} \{vdd\})"}
C {lab_pin.sym} -440 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -440 30 0 0 {name=l8 sig_type=std_logic lab=GND}
C {vsource.sym} -340 0 0 0 {name=Vbias value="pwl(0 \{0.1 - 0.1 * late\} \{ramp\} \{0.1 - 0.1 * late\} \{2 * ramp\} 0.1)"}
C {lab_pin.sym} -340 -30 0 0 {name=l9 sig_type=std_logic lab=VBIAS}
C {lab_pin.sym} -340 30 0 0 {name=l10 sig_type=std_logic lab=GND}
C {res.sym} -240 0 0 0 {name=Rmtj value=\{rmtj\} m=1}
C {lab_pin.sym} -240 -30 0 0 {name=l11 sig_type=std_logic lab=MTJ}
C {lab_pin.sym} -240 30 0 0 {name=l12 sig_type=std_logic lab=GND}
C {code_shown.sym} -440 160 0 0 {name=control only_toplevel=false value="* klu, since sparse is three times slower on the 10 000 wire resistors of the extracted cell
.option klu
.param ramp=10n rmtj=500 late=0
.control
set cases = 0
set worst = 0
set lowest = 1
set highest = 0
foreach resistance 500 1000
  foreach ramp 10e-9 10e-6
    foreach late 0 1
      destroy all
      alterparam rmtj = $resistance
      alterparam ramp = $ramp
      alterparam late = $late
      reset
      let tstop = (1 + $late) * $ramp + 2e-6
      let tmax = 10e-9 + $ramp / 100
      tran 1n $&tstop 0 $&tmax uic

* settling, from the end of the later ramp until V_mtj stays within 75 to 125 mV
      let ready = (1 + $late) * $ramp
      let outside = (v(mtj) lt 0.075) or (v(mtj) gt 0.125)
      let settle = vecmax(time * outside) - ready
      let final = v(mtj)[length(time) - 1]
      if settle lt 0
        let settle = 0
      end

* a case that ends outside the band never settled, so it scores 1 s
      if (final lt 0.075) or (final gt 0.125)
        let settle = 1
      end
      echo case $resistance ohm ramp $ramp s late $late settled $&settle s after the later ramp final $&final V

* only a case that ran to its end counts
      if time[length(time) - 1] ge 0.999999 * tstop
        let count = $cases + 1
        set cases = $&count
        if settle gt $worst
          set worst = $&settle
        end
        if final lt $lowest
          set lowest = $&final
        end
        if final gt $highest
          set highest = $&final
        end
      end
    end
  end
end

if $cases = 8
  let startup_settle_us = $worst * 1e6
  let startup_vmtj_min_mv = $lowest * 1000
  let startup_vmtj_max_mv = $highest * 1000
  print startup_settle_us
  print startup_vmtj_min_mv
  print startup_vmtj_max_mv
else
  echo only $cases of the 8 start-up cases ran to their end
end
.endc"}
