Five-transistor OTA
===================

The cell ota5 signs off the differential pair in a circuit of its own. It is an NMOS-input OTA on sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5 at 3.3 V. The pair M1 (gate INP) and M2 (gate INN) shares its source TAIL. The PMOS mirror M3 (diode, drain and gate X) and M4 (drain OUT) loads it, and the tail M5 copies the current that IBIAS feeds into the diode M6 at a ratio of 1:1. With 20 uA into IBIAS each side of the pair carries 10 uA, and the supply carries about 40 uA with the bias included. Its specification is signoff/ota5.limits.toml, which signoff/ota5.toml includes, and ``make`` runs ``signoff run signoff/ota5.toml`` before ``signoff run signoff/r2v.toml``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 3.0 to 3.6 V, source and body of M3 and M4
   * - VSS
     - supply
     - ground, body of every NMOS device
   * - INP
     - input
     - non-inverting input, gate of M1
   * - INN
     - input
     - inverting input, gate of M2
   * - OUT
     - output
     - drains of M2 and M4
   * - IBIAS
     - input
     - bias current into the drain and gate of M6, 20 uA in the benches

Devices
-------

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W / L (um)
     - nf
     - Nets (D G S B)
   * - M1, M2
     - nfet
     - 54 / 4
     - 8
     - X INP TAIL VSS, OUT INN TAIL VSS
   * - M3, M4
     - pfet
     - 11 / 4
     - 4
     - X X VDD VDD, OUT X VDD VDD
   * - M5, M6
     - nfet
     - 9 / 2
     - 4
     - TAIL IBIAS VSS VSS, IBIAS IBIAS VSS VSS
   * - MD1
     - nfet
     - 27 / 4
     - 4
     - TAIL VSS TAIL VSS
   * - MD2
     - pfet
     - 5.5 / 4
     - 2
     - VDD on every terminal
   * - MD3
     - nfet
     - 4.5 / 2
     - 2
     - VSS on every terminal

The pair is drawn in two rows, ABBA over BAAB, with four fingers of each device in a row in units of two, so that both ends of each row are TAIL and the end dummies MD1 sit on TAIL. The mirrors are interdigitated with their supply at the row ends, so MD2 and MD3 have every terminal on their rail. Every finger count is fixed by these patterns, and the sizing sets the lengths and finger widths.

Sizing
------

``python -m arete.ota5_sizing`` computes the sizes from the kit's parameters and checks that xschem/ota5.sch holds them, and ``--write`` writes them. ``make sizing`` runs the check. The square-law K and V_T are those of the kit table (Kit parameters, Parameters), A_VT is read from the kit's matching constants, and the channel-length modulation comes from doc/ota5_conductance.csv. That table is written by ``python -m arete.ota5_sizing --characterise`` in ``make kit``, from one operating point at every corner of an nfet of 32 / 4 um (nf = 8) and a pfet of 12 / 4 um (nf = 4), each at 10 uA and |V_DS| = 1 V, and the rebuilt check of ``signoff run`` compares it with the built copy. lambda is taken to scale as 1 / L from the swept length. I_D = 10 uA is the current of one side of the pair, V_in = 2.0 V the follower's input and C_L = 1 pF.

.. list-table::
   :header-rows: 1

   * - Step
     - Equation
     - Value
   * - tail and supply
     - I_T = I_B W_5 / W_6 with M5 = M6, and I_B + I_T at most 50 uA / 1.2
     - I_T = 20 uA, 40 uA in all
   * - pair overdrive (UGF row)
     - V_ov1 = 2 I_D / (2 x 2 pi f_u C_L), f_u = 10 MHz
     - 159.2 mV
   * - pair W/L
     - (W/L)_1 = 2 I_D / (K_N V_ov1^2) at the least K_N (ss_hot, 60.50 uA/V2)
     - 13.05
   * - pair area (sigma row)
     - W_1 L_1 at least 2 A_N^2 / sigma_s^2, sigma_s = 2 mV / 1.6 / sqrt(2)
     - 172.1 um2 (A_N = 8.2 mV um)
   * - load overdrive
     - V_ov3 = VDD - V_TP - V_in at tt, so that X sits at the input
     - 393.9 mV, (W/L)_3 = 2 I_D / (K_P V_ov3^2) = 2.57
   * - load area
     - W_3 L_3 at least 2 A_P^2 (V_ov1 / V_ov3)^2 / sigma_s^2 at tt
     - 35.3 um2 (A_P = 12 mV um)
   * - load length (gain and offset rows)
     - L_3 at least lambda_P' / (2 / (V_ov1 A_r) - lambda_N(L_1)) at each corner, with A_r = max(2 A_min, 2 abs(V_X - V_in) / 3 mV)
     - 3.58 um at ff_hot, where V_X - V_in = +467 mV
   * - tail W/L
     - (W/L)_5 = 2 I_T / (K_N V_ov5^2), V_ov5 = 0.3 V at tt, with V_in - V_TN - V_ov1 - V_ov5 at least 0.3 V at every corner
     - 4.45

The gain of the OTA is A = gm1 / (gds2 + gds4) = 2 / (V_ov1 (lambda_N + lambda_P)), and the follower's systematic offset is (V_X - V_in) / A, since OUT equals X when the inputs are equal. The load's overdrive puts X at the input at tt only. Elsewhere X moves with V_TP and K_P by up to about 0.47 V, and the load's length buys the gain that keeps the offset inside 3 mV / 2. Lengths are rounded up to 0.5 um and finger widths up to 0.25 um. The factor of 2 on the UGF covers the square law's overstatement of gm in moderate inversion, the drains at OUT and the mirror's pole and zero. The factor 1.6 on sigma covers the spread of a sigma over 20 samples. K and V_T were read at the conveyor's lengths (1 um nfet, 0.5 um pfet) and not at 4 um, and the square law has no body effect, which raises V_GS of M1 and M2 at a TAIL of about 0.8 V. The benches, not these equations, show that the rows are met.

Benches
-------

Both benches feed IBIAS from an ideal 20 uA source from VDD, so the supply current includes the bias, and put INP at 2.0 V.

.. list-table::
   :header-rows: 1

   * - Bench
     - Circuit
     - Figures
   * - tb_ota5_offset (bench offset)
     - unity-gain follower, OUT tied to INN, one operating point
     - offset_mv = 1000 (V(OUT) - V(INP)), supply_current_ua = -10^6 I(Vdd)
   * - tb_ota5_ac (bench ac)
     - 1 pF on OUT, Lfb = 1 GH from OUT to INN and Cfb = 1 F from INN to ground, 1 V AC on INP, sweep from 1 Hz to 1 GHz at 50 points a decade
     - gain_db, the gain at 1 Hz, and ugf_mhz, the first fall of the gain through 0 dB

Lfb and Cfb hold INN at the follower's operating point, since Lfb is a short at DC, and open the loop above 1 / (2 pi sqrt(Lfb Cfb)) = 5 uHz. At 1 Hz Lfb is 6.3 Gohm across OUT and the loop gain is under 1e-7. ugf_mhz is interpolated linearly between the two points around the fall. A sweep whose gain never falls through 0 dB leaves ``meas`` without a value, and ngspice's error voids the run, so the row fails.

tests/test_ota5.py runs both benches with stand-ins in place of ota5 (tests/cases/ota5_*.spice): a follower with an offset of +-2.99 and +-3.01 mV and a supply of 49.99 and 50.01 uA, a single pole at 40.1 dB and 10.05 MHz and at 39.9 dB and 9.95 MHz, a gain that rises over 0 dB again at a tank at 60 MHz (the first fall is taken), a gain under 0 dB everywhere and a circuit that ngspice cannot solve (no figure is printed), and a garbled and a missing figure in a log. Each figure must match its hand value, and the stand-ins past a limit fail their rows.

Results
-------

.. list-table:: ota5 extracted with rc parasitics (signoff run signoff/ota5.toml -j 2 on commit e962feb, SIGNOFF PASS)
   :header-rows: 1

   * - Corner
     - Offset (mV)
     - Gain (dB)
     - UGF (MHz)
     - Supply (uA)
   * - tt
     - -0.326
     - 53.87
     - 17.63
     - 39.75
   * - ss_cold
     - -1.055
     - 54.55
     - 21.36
     - 39.63
   * - ss_hot
     - -1.356
     - 49.37
     - 13.79
     - 39.82
   * - ff_cold
     - +0.196
     - 56.15
     - 21.90
     - 39.71
   * - ff_hot
     - +0.689
     - 52.06
     - 14.17
     - 39.91
   * - sf_cold
     - -1.181
     - 54.43
     - 21.57
     - 39.76
   * - fs_cold
     - -0.790
     - 54.53
     - 21.52
     - 39.59

The offset's sigma over the 20 samples at tt is 1.121 mV on the extracted cell and 1.030 mV on the schematic (``signoff sim signoff/ota5.toml offset ac --schematic -j 2`` on commit 0754fc8). The schematic gives a UGF of 15.66 MHz at ss_hot, and the extracted cell 13.79 MHz, because the wiring adds about 77 fF to X, which lowers the mirror's pole, and about 53 fF to OUT.

The comparisons of its offset, gain and unity-gain frequency with hand calculations stand in Layout primitives, Differential pair in ota5.
