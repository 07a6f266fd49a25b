Current conveyor
================

The current conveyor holds the MTJ node at V_bias and carries I_mtj = V_bias / R_mtj out of the supply, as in section II of "Performance of a Resistance-To-Voltage Read Circuit for Sensing Magnetic Tunnel Junctions". The PMOS mirror M1, M4 makes the replica branch M4 to M6 carry the same current as the sense branch M1 to M3, so the gate-source voltages of M3 and M6 match and the source of M3 (the MTJ node) follows the source of M6 (VBIAS). Cell r2v_conveyor adds three things to the paper's six transistors, each chosen by the topology study below: cascodes M2 and M5 in n-wells tied to their own sources, NMOS drain cascodes M19 and M20 that hold the drains of M3 and M6 at the same voltage, and a wide-swing bias for both cascode gates. A start-up branch M23 to M25 pulls the PMOS gate down until the loop conducts.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 3.0 to 3.6 V
   * - VSS
     - supply
     - ground and substrate
   * - VBIAS
     - input
     - 0.1 V clamp reference, which sinks the replica branch current (I_mtj)
   * - MTJ
     - analog
     - to the MTJ, whose other end is VSS
   * - PGATE
     - output
     - PMOS mirror gate, for the comparator's copy of I_mtj
   * - PCASC
     - output
     - PMOS cascode gate, for the comparator's cascode

Devices
-------

Every device is a thick-oxide transistor (nfet_g5v0d10v5 or pfet_g5v0d10v5). M1, M2, M4 and M5 are each drawn as two instances of 57 um (for example M1A and M1B), and M3 and M6 as two instances of 100 um (M3A, M3B, M6A and M6B), because the kit's model bins stop at 100 um. The sizes of M1 to M6 are written by the coded sizing (Sizing, below), those of M17 to M25 come from the topology study, and M30 comes from the PCASC study of the read circuit (Read circuit, PCASC capacitor).

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W / L (um)
     - Fingers
     - Function
   * - M1, M4
     - p
     - 2 x 57 / 0.5
     - 2 x 8
     - PMOS mirror, body VDD
   * - M2, M5
     - p
     - 2 x 57 / 0.5
     - 2 x 8
     - cascodes, each in a well on its own source (P1, P4)
   * - M3, M6
     - n
     - 2 x 100 / 1
     - 2 x 16
     - clamp pair, MTJ and VBIAS at their sources
   * - M19, M20
     - n
     - 50 / 0.5
     - 8
     - drain cascodes of M3 and M6, gate NCASC
   * - M17, M18
     - p, n
     - 1.6 / 1, 3 / 5
     - 1, 2
     - wide-swing bias of PCASC, M18 mirrored from M21
   * - M21, M22
     - n, p
     - 3 / 5, 5 / 0.5
     - 2, 1
     - NCASC diode and its current from the PMOS mirror
   * - M23
     - n
     - 1 / 1
     - 1
     - start-up pull-down of PGATE
   * - M24, M25
     - p, n
     - 0.42 / 8, 8 / 1
     - 1, 2
     - start-up detector: M24 pulls NSTART up, M25 pulls it down once NGATE rises
   * - M30
     - p
     - 20 / 2
     - 4
     - capacitor of about 100 fF from PCASC to VDD, gate PCASC, source, drain and body VDD (Read circuit, PCASC capacitor)

Topology study
--------------

The study netlists each candidate, runs the operating point at every corner of the specification with VDD at its corner value and 0.1 V below and above it, for R_mtj of 500 ohm and 1 kohm, and a 10 MHz toggle transient at tt and ss_cold. The table was made by ``python3 study/conveyor_topology.py`` at commit 52c30b8 with ngspice's model check on (259 ngspice runs, 614 s two at a time), whose full report is committed as study/conveyor/topology.txt. Its figures are those of the earlier run with the check off. The design target of the clamp is V_mtj within 90 to 110 mV at every corner, supply and mismatch sample, inside the 75 to 125 mV of the specification. Each candidate was run with M3 and M6 at L = 0.5 um and at L = 1 um, at the same W/L. V_mtj is in mV; the window columns are the lowest and highest V_mtj from 10 ns after each toggle to the next one, at tt and ss_cold.

.. list-table::
   :header-rows: 1

   * - Candidate
     - L of M3, M6
     - V_mtj min
     - V_mtj max
     - Worst case
     - 90 to 110 mV
     - Window min
     - Window max
   * - a: diode cascode, M2 and M5 body at VDD
     - 0.5
     - 58.3
     - 127.6
     - sf_cold, 2.9 V, 500 ohm
     - miss
     - 73.3
     - 100.2
   * - a
     - 1
     - 64.8
     - 103.7
     - sf_cold, 2.9 V, 500 ohm
     - miss
     - 89.7
     - 99.8
   * - b: diode cascode, M2 and M5 in own wells
     - 0.5
     - 79.6
     - 132.2
     - ff_hot, 3.7 V, 1 kohm
     - miss
     - 83.9
     - 105.8
   * - b
     - 1
     - 93.8
     - 104.5
     - sf_cold, 2.9 V, 500 ohm
     - pass
     - 96.4
     - 100.7
   * - c: wide-swing bias, own wells
     - 0.5
     - 109.6
     - 151.3
     - ff_hot, 3.7 V, 1 kohm
     - miss
     - 111.5
     - 127.5
   * - c
     - 1
     - 101.4
     - 108.4
     - ff_hot, 3.7 V, 500 ohm
     - pass
     - 101.6
     - 104.0
   * - d: c with NMOS drain cascodes M19, M20
     - 0.5
     - 101.0
     - 105.8
     - ff_hot, 3.7 V, 500 ohm
     - pass
     - 101.1
     - 102.8
   * - d
     - 1
     - 100.6
     - 103.3
     - ff_hot, 3.7 V, 500 ohm
     - pass
     - 100.5
     - 101.8
   * - e: c with a cascode over M3 biased by a diode stacked on M6
     - 0.5
     - 96.4
     - 102.7
     - fs_cold, 2.9 V, 500 ohm
     - pass
     - 98.6
     - 100.3
   * - e
     - 1
     - 95.2
     - 101.6
     - fs_cold, 2.9 V, 500 ohm
     - pass
     - 98.5
     - 100.2

With the cascodes in the supply well (a), the body effect takes M2 out of saturation at the 3.0 V corners and V_mtj falls to 58 mV. Own wells (b) recover the low corners, but at L = 0.5 um the drain voltage difference of M3 and M6 at ff_hot lifts V_mtj to 132 mV. The wide-swing bias (c) gives the most headroom but leaves M3 and M6 with unequal drains. Candidate d, which equalises the drains with M19 and M20, has the smallest spread at both lengths, and d at L = 1 um is the chosen topology. It keeps V_mtj between 100.6 and 103.3 mV at every corner and supply, and moves it by less than 0.3 mV over the 0.2 V supply range at any corner, against the 7 mV or so that the 1 ns edge-shift limit allows at about 0.13 ns per millivolt (Read circuit, Budgets).

Chosen topology
---------------

.. list-table:: V_mtj (mV) at VDD - 0.1 V, VDD and VDD + 0.1 V, and supply current at VDD with 500 ohm
   :header-rows: 1

   * - Corner
     - 500 ohm
     - 1 kohm
     - I_VDD (uA)
   * - tt
     - 101.47 to 101.67
     - 101.41 to 101.57
     - 440.4
   * - ss_cold
     - 100.63 to 100.85
     - 100.76 to 100.94
     - 433.1
   * - ss_hot
     - 101.57 to 101.83
     - 101.57 to 101.76
     - 435.1
   * - ff_cold
     - 101.53 to 101.69
     - 101.40 to 101.53
     - 449.4
   * - ff_hot
     - 103.05 to 103.28
     - 102.62 to 102.80
     - 451.4
   * - sf_cold
     - 100.66 to 100.87
     - 100.69 to 100.86
     - 434.2
   * - fs_cold
     - 100.90 to 101.13
     - 101.04 to 101.22
     - 437.6

In the 10 MHz toggle run, V_mtj settles to within 1 mV of its final value 8.9 ns after a toggle at tt and 7.6 ns at ss_cold, and to within 5 mV in 1.9 ns. With 20 mismatch samples at tt (tt_mm, seeds 1 to 20) V_mtj lies between 98.38 and 107.81 mV over both states and all three supplies.

The supply current is about 440 uA in the 500 ohm state, because the replica branch carries the full I_mtj into VBIAS. A half-scale M4 to M6, as the power budget assumed, would save about 100 uA in this state, but would give up the equal current densities of M3 and M6 that the clamp relies on. The whole read circuit takes 1.998 mW at ff_hot against the 2.5 mW limit (Read circuit, Budgets and Extracted read figures).

Start-up
--------

Without a start-up device the loop can rest with every transistor off, because only M3 can draw current through M1 and only M5 can lift the gates of M3 and M6. M24, a long weak PMOS, pulls NSTART up, and M23 then pulls PGATE down until M5 lifts NGATE, when M25 pulls NSTART low and turns M23 off. The study simulated start-up from discharged nodes at every corner, with VDD ramped in 10 ns and in 100 us, VBIAS present from the start or ramped after VDD, and R_mtj at 500 ohm and 1 kohm.

.. list-table:: Start-up, time from the start of the VDD ramp to V_mtj inside 90 to 110 mV for good
   :header-rows: 1

   * - Circuit
     - 10 ns ramp
     - 100 us ramp, VBIAS first
     - 100 us ramp, VBIAS after VDD
   * - with M23 to M25
     - 0.018 to 0.026 us at every corner
     - 32.8 to 52.9 us
     - 186.9 to 189.3 us (VBIAS ramps from 100 to 200 us)
   * - without
     - 0.46 us at ff_hot; at every other corner V_mtj was still under 0.1 mV at the end of the run (2.03 us)
     - 123 us at tt, 33 to 49 us at ss_hot and ff_hot, never at the four cold corners (run to 302 us)
     - 200 us at tt, 187 to 188 us at ss_hot and ff_hot, never at the four cold corners

Once running, M24 and M25 draw 2.2 to 6.9 uA, M23 carries under 0.5 nA, and the start-up branch shifts V_mtj by less than 4 uV.

Sizing
------

M3 and M6 are sized by equation (1) and M1, M2, M4 and M5 by equation (2) of the reference paper, by ``python -m arete.sizing``. It reads K and V_T of both devices at every corner from the kit parameter table (doc/kit_parameters.csv, written by ``python -m arete.kit``), evaluates both equations at each corner's own VDD and at VDD_min - 0.1 V and VDD_max + 0.1 V (2.9 V and 3.7 V), takes the largest aspect ratio of each, and applies a margin of 1.25. Equation (1) is a lower bound, and M3 and M6 are drawn at twice it (FOLLOWER_STIFFNESS in arete/sizing.py), because within half an R_mtj edge M3 follows MTJ as a source follower with its gate held, and the excursion I dR / (1 + (gm3 + gmbs3) R) at the end of each 500 ohm window falls with gm3 (Read circuit, Clamp at the hot corners). It then rounds up to whole fingers of a fixed width (6.25 um for M3 and M6 at L = 1 um, 7.125 um for the PMOS devices at L = 0.5 um), in two equal instances of every device, with a multiple of four fingers in each instance of M3 and M6, which sit on two strips each, and an even count in each instance of a PMOS device. It writes W, L and nf into xschem/r2v_conveyor.sch by instance name, together with the dummies of those rows. ``make build`` runs it without ``--write`` and stops when the schematic differs from its sizes. The drain cascodes M19 and M20 and the bias and start-up devices keep the sizes of the topology study, because the equations do not cover them.

With the committed table, the largest aspect ratios come from sf_cold at 2.9 V, where D is 0.558 V: 76.9 for M3 and M6 and 178.6 for the PMOS devices, or 192.3 (with the margin and the factor of two) and 223.2 (``python -m arete.sizing``). That gives M3 and M6 two instances of 16 fingers each, W/L = 200, and the PMOS devices two instances of 8 fingers, W/L = 228. The topology study above ran with M3 and M6 at W/L = 100, the size that equation (1) and the margin alone give, and its clamp figures stand for that size. The read circuit's sign-off figures are those of the drawn W/L = 200 (Read circuit, Margins as built).

.. list-table:: Kit parameters read by the study (K in uA/V2, V_T in V)
   :header-rows: 1

   * - Corner
     - K_N (L = 1 um)
     - V_TN
     - K_P (L = 0.5 um)
     - V_TP
   * - tt
     - 95.4
     - 0.769
     - 47.5
     - -0.897
   * - ss_cold
     - 138.9
     - 0.892
     - 59.4
     - -1.071
   * - ss_hot
     - 58.3
     - 0.669
     - 34.2
     - -0.779
   * - ff_cold
     - 146.0
     - 0.826
     - 65.0
     - -0.965
   * - ff_hot
     - 61.6
     - 0.602
     - 37.4
     - -0.675
   * - sf_cold
     - 142.6
     - 0.784
     - 61.1
     - -1.113
   * - fs_cold
     - 142.1
     - 0.934
     - 63.1
     - -0.923

Layout
------

The layout is generated from the netlisted schematic by ``python -m blocks.r2v.build``. It holds the NMOS group at the bottom, the PMOS group above it, and the two own-well cascodes side by side at the top, 2 um apart (nwell.8), with their PCASC gate tracks joined on metal 2 across the gap.

.. list-table:: Parts of r2v_conveyor, areas as drawn by ``python -m blocks.r2v.build`` (bounding boxes, including the group's trunks and lines)
   :header-rows: 1

   * - Part
     - Contents, in compartment rows from the bottom
     - Area (um2)
   * - NMOS group on VSS, one p tap ring
     - M3 and M6 as a common-centroid pair of two instances each in four rows of strips of 8 fingers (M3A M6A, M6B M3B, M3B M6B, M6A M3A), beside M19 and M20 as a pair (AB over BA); the bias mirror M21, M18 beside M25; M23
     - 2305.8 (39.93 x 57.74 um)
   * - PMOS group on VDD, one n-well and n tap ring
     - the mirror M1A, M1B, M4A and M4B in one interdigitated row of 32 fingers beside M22; M24; the capacitor M30 beside M17
     - 878.1 (32.82 x 26.75 um)
   * - M2 in a well on P1
     - M2A and M2B interdigitated, 16 fingers
     - 181.9
   * - M5 in a well on P4
     - M5A and M5B interdigitated, 16 fingers
     - 181.9

Every part sits in a compartment of its own, between the ring and tap straps (Layout primitives, Well groups), and every row ends in dummies. The nets are joined by metal 3 trunks over the devices, and nets that leave a group run on metal 2 lines under its ring. The cell measures 3966.4 um2 (40.42 x 98.13 um, signoff run in make on commit d58bf6d).

Sign-off
--------

r2v_conveyor is signed off on DRC, LVS and extraction with wire resistance (parasitics = "rc"). Its own rows in signoff/r2v.toml hold V_mtj in each state between 75 and 125 mV on the extracted cell, at every corner without mismatch and over 20 mismatch samples at tt, which is where signoff runs the samples of a row. The testbench tb_conveyor toggles R_mtj between 500 ohm and 1 kohm every 50 ns with 1 ns edges and measures three windows in each state. A window runs from 10 ns after a toggle to the next toggle, a toggle being the midpoint of the R_mtj edge, so each window takes in the first half of the following edge. The PWL of STATE has a time point at every window start as well as at every toggle, so that both ends of a window are simulated points, which the stand-in conveyor_window_start.spice (a ramp through a window start) checks in tests/test_benches.py.

.. list-table:: Extracted r2v_conveyor, V_mtj in mV (signoff run signoff/r2v.toml in make on commit d58bf6d)
   :header-rows: 1

   * - Row
     - Every corner
     - Worst corner
     - 20 samples at tt
   * - lowest, 500 ohm
     - 99.91 to 101.84
     - ss_cold
     - 97.59 to 102.84
   * - highest, 500 ohm
     - 112.70 to 118.44
     - ff_hot
     - 111.92 to 117.60
   * - lowest, 1 kohm
     - 91.92 to 93.28
     - ss_hot
     - 89.62 to 94.72
   * - highest, 1 kohm
     - 100.31 to 101.93
     - ff_hot
     - 97.81 to 103.21

Every row meets the specification window, but the highest V_mtj in the 500 ohm state falls outside the 90 to 110 mV design target, and over the samples so does the lowest in the 1 kohm state. Both extremes lie in the first half of the following R_mtj edge, where R_mtj has already moved by up to 250 ohm and the loop has not yet changed the current, so M3 follows MTJ as a source follower (Read circuit, Clamp at the hot corners). With the decks of the first layout ending each window at the start of the edge instead (the tt, ss_hot and ff_hot decks of its CI run with only the window ends moved), V_mtj stayed between 99.2 and 104.9 mV. The design target is therefore met while R_mtj holds its state, and missed in the half edge that the window takes in, by up to 8.44 mV above it (500 ohm, ff_hot) and 0.38 mV below it (1 kohm, tt sample 12).

Mismatch at the other corners is not part of CI. On the first layout, twenty samples at each of the six other corners (``signoff sim signoff/r2v.toml conveyor --corner CORNER`` with 20 samples, 120 runs) met three of the four rows, and the highest V_mtj in the 500 ohm state exceeded 125 mV in 3 of the 120 samples, by up to 0.72 mV (125.72 mV, ff_hot sample 11). These runs have not been repeated on the well groups.

The start-up testbench tb_conveyor_startup starts from discharged nodes (transient with uic), with R_mtj at 500 ohm and 1 kohm, VDD ramped in 10 ns and in 10 us, and VBIAS either present before VDD rises or ramped after it. Its row allows 1 us from the end of the later ramp until V_mtj stays within 75 to 125 mV. In the same run the longest time was 0.041 us (ss_cold), and V_mtj ended between 99.83 and 101.95 mV.

The run counts and times of both benches in a signoff run are given in Read circuit, Sign-off time.
