Read circuit: comparator and output buffer
==========================================

The current comparator and the output buffer turn the conveyor's current into the logic signal MCLK, as in section II of "Performance of a Resistance-To-Voltage Read Circuit for Sensing Magnetic Tunnel Junctions". M7 and its cascode M8 copy I_mtj at half scale from the conveyor's PGATE and PCASC into N1, and M9 and M10 sink from N1 a copy of the threshold current I_th, which the diode stack M15, M16 takes at ITH. N1 rises while the copy of I_mtj is the larger (R_mtj of 500 ohm) and falls while the copy of I_th is the larger (1 kohm). The swing limiters M31 and M32, which the paper's comparator does not have, hold N1 between V(ITH) - V_TN and PCASC + abs(V_TP), so each edge of N1 starts near the threshold of the first inverter. Four inverters follow, the first small to keep N1 light and the last driving the 600 fF load, and MCLK is high while R_mtj is 500 ohm.

I_th is the mean of the two MTJ currents times the mirror ratio of one half, 0.5 x 0.1 V x (1 / 500 ohm + 1 / 1 kohm) / 2 = 75 uA, so N1 slews with 25 uA in both states. Each millivolt of V_mtj in the 500 ohm state moves the copy of I_mtj by 1 uA. In the benches I_th comes from an ideal current source on VDD, so its power is counted.

Ports
-----

.. csv-table::
   :header: "Cell", "Port", "Direction", "Description"

   every cell, "VDD, VSS", supply, "3.0 to 3.6 V, ground and substrate"
   r2v, VBIAS, input, 0.1 V clamp reference
   r2v, MTJ, analog, "to the MTJ, whose other end is VSS"
   "r2v, r2v_comparator", ITH, input, "I_th, 75 uA from a source on VDD into the M15, M16 stack"
   "r2v, r2v_buffer", MCLK, output, "rail-to-rail output into 600 fF, high for 500 ohm"
   r2v_comparator, "PGATE, PCASC", input, mirror and cascode gates of the conveyor
   r2v_comparator, N1, output, "comparator output, high for 500 ohm"
   r2v_buffer, N1, input, comparator output

The top cell r2v joins r2v_conveyor (x1), r2v_comparator (x2) and r2v_buffer (x3), whose inner nets appear as x1_NET and so on.

Devices
-------

Every device is a thick-oxide transistor (nfet_g5v0d10v5 or pfet_g5v0d10v5) at L = 0.5 um, except the I_th sink M9, M10, M15 and M16 at L = 1 um, with the sizes of xschem/r2v_comparator.sch and xschem/r2v_buffer.sch. M7, M8 and M31 use the conveyor's PMOS finger of 7.125 um, and the sink one finger of 5 um. The inverter devices that the paper does not have are numbered from M26, because M17 to M25 belong to the conveyor. M14 is 22 um in 4 fingers, which runs whether the kit's models are binned by finger or by whole width (Design review, T7 and Z4).

.. csv-table:: Comparator
   :header: "Device", "Type", "W / L (um)", "Fingers", "Drain, gate, source, body", "Function"

   M7, p, 57 / 0.5, 8, "P7, PGATE, VDD, VDD", copy of I_mtj
   M8, p, 42.75 / 0.5, 6, "N1, PCASC, P7, P7", "cascode, in a well on its own source"
   M15, n, 10 / 1, 2, "ITH, ITH, N15, VSS", upper diode that takes I_th
   M16, n, 10 / 1, 2, "N15, N15, VSS, VSS", lower diode that takes I_th
   M9, n, 10 / 1, 2, "N1, ITH, N9, VSS", cascode of the copy of I_th
   M10, n, 10 / 1, 2, "N9, N15, VSS, VSS", mirror that sinks the copy of I_th
   M31, p, 7.125 / 0.5, 1, "VSS, PCASC, N1, VDD", "high limiter, conducts above PCASC + abs(V_TP)"
   M32, n, 1 / 0.5, 1, "VDD, ITH, N1, VSS", "low limiter, conducts below V(ITH) - V_TN"

.. csv-table:: Buffer
   :header: "Stage", "PMOS W / L (um), fingers", "NMOS W / L (um), fingers", "Input to output"

   "first, M11 and M12", "5 / 0.5, 2", "0.5 / 0.5, 1", N1 to N2
   "second, M26 and M27", "6 / 0.5, 2", "2 / 0.5, 2", N2 to N3
   "third, M28 and M29", "16 / 0.5, 4", "8 / 0.5, 4", N3 to N4
   "MCLK driver, M13 and M14", "40 / 0.5, 8", "22 / 0.5, 4", N4 to MCLK

At each rest a limiter carries the difference of the two copies, about 25 uA, which M7 and M8 or the sink would otherwise shed by leaving saturation. The sizes of M3, M6, M25, M8, M11, the limiters and the sink were set by the studies of the hot corners below.

Schematic study
---------------

``python3 study/r2v_read.py --jobs 2`` joins the netlists of the conveyor, comparator and buffer from ``make netlists`` and makes every figure of this section and of Results, Scale, 3 dB frequency and Budgets. Its run on commit d58bf6d made 153 ngspice runs in 638 s, two at a time, and wrote build/study/r2v/report.txt. The read transient toggles R_mtj between 500 ohm and 1 kohm at 10 MHz with 1 ns linear edges, with V_bias at 0.1 V, I_th from an ideal source and 600 fF on MCLK, and runs 290 ns (five toggles) from the operating point in the 500 ohm state. A toggle is the midpoint of the R_mtj edge. The comparator and buffer devices are given the junction areas of a finger row, which the kit's subcircuits leave at zero, and N1 carries 10 fF for its wire.

.. csv-table::
   :header: "Figure", "How it is measured"

   MCLK edges, "crossings of VDD/2, exactly one of the right direction for every toggle before the next, none before the first"
   "delays, MCLK rise and fall", "toggle to the first MCLK crossing of VDD/2 in the opposite direction, and 10 to 90 % of VDD, largest over the run"
   N1 rest levels, "N1 at the start of each R_mtj edge, lowest high level and highest low level"
   first-stage threshold, "N1 at which N2 crosses VDD/2, from a DC sweep of the buffer alone"
   N1 slew current and capacitance, "current into N1 with N1 held at the first-stage threshold, and the self-capacitances of the device terminals on N1 there"
   power, "mean of VDD times its current over two periods, I_th source included"

Results
-------

The comparator and buffer meet the edge, delay and power limits at every corner on the schematic.

.. csv-table:: Schematic study, times in ns and power in mW (``python3 study/r2v_read.py --jobs 2`` on commit d58bf6d)
   :header: "Corner", "Edges / toggles", "R_mtj rise to MCLK fall", "R_mtj fall to MCLK rise", "MCLK rise", "MCLK fall", "Power"

   tt, 5 / 5, 4.01, 3.99, 0.39, 0.29, 1.746
   ss_cold, 5 / 5, 3.93, 3.30, 0.39, 0.28, 1.548
   ss_hot, 5 / 5, 4.50, 4.94, 0.54, 0.41, 1.549
   ff_cold, 5 / 5, 3.72, 3.51, 0.29, 0.23, 1.970
   ff_hot, 5 / 5, 4.45, 4.99, 0.40, 0.33, 1.964
   sf_cold, 5 / 5, 4.00, 2.86, 0.39, 0.25, 1.575
   fs_cold, 5 / 5, 3.59, 3.36, 0.34, 0.28, 1.559
   limit, 5 / 5, 10, 10, 1, 1, 2.5

.. csv-table:: N1 in V and uA from the same run (the centre is the first-stage threshold less the middle of the swing, in % of the swing)
   :header: "Corner", "High rest", "Low rest", "Swing", "First-stage threshold", "Centre", "Slew current, rising", "Slew current, falling"

   tt, 2.878, 1.260, 1.62, 1.896, -10.7, 25.3, 24.7
   ss_cold, 2.649, 1.265, 1.38, 1.592, -26.4, 24.5, 25.0
   ss_hot, 2.566, 1.206, 1.36, 1.777, -8.1, 25.3, 24.7
   ff_cold, 3.177, 1.297, 1.88, 2.070, -8.9, 25.5, 24.6
   ff_hot, 3.092, 1.247, 1.84, 2.246, 4.2, 27.0, 24.0
   sf_cold, 2.644, 1.239, 1.41, 1.487, -32.3, 25.5, 24.1
   fs_cold, 2.627, 1.300, 1.33, 1.725, -18.0, 24.7, 25.0

The slowest delay is the R_mtj fall to MCLK rise at ff_hot, the one corner where the threshold lies above the middle of the swing. At the threshold N1 carries 33.1 to 38.4 fF of devices, of which the drain of M8 holds 16.9 to 18.5 fF, M9 4.2 to 8.6 fF, the limiters 4.4 to 5.3 fF and the first inverter about 7 fF. With 20 mismatch samples (seeds 1 to 20) every sample gave 5 edges for 5 toggles, with delays of 3.34 to 4.71 ns at tt and 4.07 to 5.61 ns at ff_hot. A supply step of 100 mV in 0.5 ns at ss_cold, either way, at the toggle or 2 or 5 ns after it, shifted an MCLK edge by 0.110 ns at most against an unstepped copy in the same deck.

Scale
-----

The comparator runs at half scale. The study also runs it at full scale, with every comparator device in twice its fingers and I_th at 150 uA. Full scale gives the same slowest delay within 0.02 ns and 121.5 against 117.6 MHz of 3 dB frequency, but it draws 2.535 mW at ff_hot, over the 2.5 mW limit (Design review, H1).

3 dB frequency
--------------

The study sweeps the toggle rate at tt from 10 to 200 MHz and finds where the N1 swing, peak to peak over the last three periods, first falls under its 10 MHz value over the square root of 2, interpolated on a log scale. With the 10 fF allowance the circuit reaches 117.6 MHz and without it 131.9 MHz, so the 105 MHz stretch goal holds with up to about 18.8 fF of wire on N1 (Frequency bench, below). A buffer with wider first two stages reached 1.3 MHz less (Design review, H2).

Budgets
-------

The budgets of the half-scale comparator are design targets of the project, here beside the values of the schematic study, with power at ff_hot.

.. csv-table::
   :header: "Item", "Budget", "Simulated"

   N1 capacitance at the first-stage threshold, "about 60 fF of drain, gate and wire", "33.1 to 38.4 fF of devices and the 10 fF allowance"
   "N1 capacitance at the high and low rest", not budgeted, "53.5 to 58.7 and 43.4 to 45.9 fF of devices"
   "N1 rest levels, tt", "estimated at 0.33 and 3.0 V before design", 1.260 and 2.878 V
   first-stage threshold, middle of the N1 swing, "-32.3 to 4.2 % of the swing from the middle"
   N1 slew current, "25 uA, or 15 uA with 10 mV of clamp error", "24.5 to 27.0 uA rising, 24.0 to 25.0 uA falling"
   "delay, conveyor current settles", 1.5 ns, "0.45 to 0.75 ns after an R_mtj rise, 0.85 to 1.55 ns after a fall"
   "delay, N1 to the first-stage threshold", 5.2 ns, "2.12 to 2.68 ns after a rise, 0.81 to 2.52 ns after a fall"
   "delay, buffer stages", 2 ns, 0.80 to 1.40 ns
   "delay, total at the slow corners", 8.7 ns, 4.99 ns at most
   "supply step, edge shift", about 0.13 ns per mV of clamp movement, 0.110 ns at most
   "power, conveyor sense branch", "150 uA, 0.54 mW", 0.553 mW
   "power, conveyor replica branch", "75 uA, 0.27 mW (half-scale replica)", "0.568 mW (full replica), and 0.099 mW of bias and start-up"
   "power, M7 to M10", "65 uA, 0.23 mW", "0.301 mW, with M31 and M32"
   "power, I_th reference M15, M16", "75 uA, 0.27 mW", 0.270 mW
   "power, buffer", "10 uA static in the first stage, 0.08 mW for MCLK", "0.176 mW, 49.6 uW of it static in the first stage"
   "power, total", "1.35 mW static, 0.08 mW switching", 1.964 mW

On the slowest toggle of each direction, the conveyor part of a delay ends when the conveyor's supply current crosses the middle of its rest values, the N1 part at the first-stage threshold, and the buffer part at VDD/2 on MCLK. N1 beats its budget because its capacitance is lower and the clamp error is 1 to 3 mV. The first inverter draws more static current than budgeted, because M11 and M12 both conduct at the low rest of N1 (Design review, X5). The power exceeds its budget by the conveyor's full replica branch (0.30 mW) and its bias and start-up devices (0.10 mW), which the conveyor chose (Current conveyor, Chosen topology), and by the limiters' current, and it leaves 0.53 mW to the limit at ff_cold, the corner of the highest power.

PCASC capacitor
---------------

PCASC is the gate of the conveyor cascodes M2 and M5 and of M8, and only the small diode M17 (1.6 / 1 um) with M18 as its current source holds it. When N1 swings, the gate-drain capacitance of M8 and the wire between N1 and PCASC move PCASC, and through M2 and M5 the clamp and the copy of I_mtj (Design review, T4). M30 in the conveyor, a PMOS capacitor of 20 / 2 um in 4 fingers (about 100 fF at tt) with source, drain and body on VDD, holds PCASC to VDD without drawing current. It was chosen over a stiffer bias and a bias branch for M8 alone (Design review, H4 and U1). In the signoff run in make on commit d58bf6d the worst corner of each clamp row of r2v lies within 0.10 mV of the conveyor's own, and the extremes over the 20 samples at tt within 0.79 mV (Extracted read figures, below, and Current conveyor, Sign-off).

Clamp at the hot corners
------------------------

The highest V_mtj of a 500 ohm window lies at its end, the midpoint of the next R_mtj edge, where R_mtj has risen by 250 ohm in 0.5 ns. The loop takes nanoseconds to settle (19.6 ns to within 1 mV after a whole R_mtj step at ff_hot), so within the half edge M3 is a source follower with its gate held, and V_mtj rises by

   dV = I dR / (1 + (gm + gmbs) R)

With M3 at the width of equation (1) and its margin, 206.3 uA, gm = 1.569 mS and gmbs = 0.568 mS at ff_hot give 206.3 uA x 250 ohm / (1 + 2.137 mS x 750 ohm) = 19.82 mV, against 19.13 mV simulated, so the body effect counts. The rise falls with gm, so M3 and M6 are drawn at twice that width, two instances of 100 / 1 um each (Current conveyor, Sizing), and M25 at 8 / 1 um keeps NSTART low with the lower NGATE.

``python3 study/margins_clamp.py --extracted build/extracted/r2v.spice`` chose these sizes on the netlisted schematic of commit d852259 (666 ngspice runs in 410 s, report in study/margins_clamp/report.txt). It reruns signoff's read, conveyor_startup and supply decks with edited cells and the extracted wire of N1 to N4 and MTJ as capacitors to VSS. Doubling M3 and M6 lowered the rise at ff_hot from 19.13 to 16.34 mV, and the highest V_mtj over 20 samples from 129.74 to 123.15 mV at ff_hot and from 128.41 to 122.06 mV at ss_hot, for 388 um2 of device rows. Every candidate agreed with the calculation within 6 %, and those not taken are Design review, H5, H6 and H7. On the extracted r2v at ff_hot (make on commit d58bf6d) the highest V_mtj of the 500 ohm windows lies 16.64 mV over their lowest, against 16.52 mV calculated.

N1 edge at the hot corners
--------------------------

From 50 mV off its rest to the first-stage threshold N1 takes

   t = (C_N1 dV_N1 + C_P7 dV_P7 + C_N9 dV_N9) / I_slew

with the capacitances of the devices and wire over that span, the moves of P7 and N9 up to the crossing, and I_slew the copy of I_mtj in M7 less the copy of I_th in M9. At the high rest M7 and M8 are in triode, so P7 follows N1 down, M8's gate-drain capacitance pulls PCASC and P7 further, and the charge of P7 passes through M8 into N1. Before the margins change this made the R_mtj rise to MCLK fall the slow delay at the hot corners, with 72.0 fF over 1.340 V on N1 and 76.0 fF over 0.660 V on P7 at 25.22 uA, 5.83 ns at ff_hot against 5.71 ns simulated. The design target of the project is 9 ns for both delays at every corner and over 20 samples at tt, ss_hot and ff_hot.

``python3 study/margins_edge.py --decks --extracted build/extracted/r2v.spice --extracted-runs build/signoff/r2v/spec/read`` chose the comparator sizes (2022 ngspice runs in 2345 s, report in study/margins_edge/report.txt, tested in tests/test_margins_edge.py). It reruns signoff's read decks of the schematic with the extracted wire as capacitors to VSS, and the extracted decks of the CI run of commit d97a405 with changed fingers scaled and added devices placed last, keeping the others' mismatch draws. Candidate g2, both limiters with M11 at 5 / 0.5 um and M8 at 42.75 / 0.5 um, was the only one of the three run on the extracted decks that held both delays under 9 ns, 7.92 ns at most over 40 hot samples against 11.40 ns as extracted, for 0.08 mW and 13.5 um2 of device rows. The limiters take their levels from PCASC and ITH, so no bias is added. For g2 at ff_hot the equation gives 3.04 ns (66.4 fF over 0.794 V on N1, 65.0 fF over 0.339 V on P7, 24.64 uA) against 3.40 ns simulated. The built circuit takes g2 with the whole I_th sink at 10 / 1 um (Design review, X1). The candidates not taken are Design review, H8, H9, H10 and H11.

Margins as built
----------------

The built circuit takes the choices of both studies. The capacitor on MTJ that the clamp study recommended is left out for its area (Design review, W2 and W3). M32's gate is on ITH, because a low limit on PCASC lay lower at the 3.0 V corners and slowed the rising N1 edge (Design review, X2). The own rows ending in _mc judge 20 samples at ss_hot, ff_hot and ff_cold, where earlier layouts failed (Design review, H12), and every one passes in the CI run of commit 256291e on a fresh clone, with every edge present. The samples at the other cold corners are not own rows (Design review, H16).

.. csv-table:: Worst of 20 samples on the extracted r2v (CI run of commit 256291e), ns and mV
   :header: "Figure", "tt", "ss_hot", "ff_hot", "Limit"

   R_mtj rise to MCLK fall, 8.22, 8.81, 8.63, 10
   R_mtj fall to MCLK rise, 6.58, 8.18, 8.06, 10
   "highest V_mtj, 500 ohm", 118.34, 120.65, 121.89, 125

Both delays keep the 9 ns design target, and the highest V_mtj misses the 120 mV target at ss_hot by 0.65 mV and at ff_hot by 1.89 mV. On the layout before the spacings were taken from the rules (commit d58bf6d) a second draw of 20 samples with other seeds gave at most 8.77 ns and 121.34 mV (Design review, X1).

Layout
------

r2v_comparator and r2v_buffer are generated from their netlisted schematics by ``python -m blocks.r2v.build``, each device group as a primitive with its own guard ring and end dummies. The I_th sink is one strip of matched cascode stacks, M15 M16 M10 M9 M9 M10 M16 M15, with end dummies on ITH (Layout primitives, Arrays and matched devices). The other devices are finger rows, M8 in an n-well on P7.

The top cell r2v is one column, from the bottom: the conveyor's NMOS group, its PMOS group and its own-well cascodes M2 and M5 (Current conveyor, Layout), an NMOS well group of the sink, M32, M12, M27, M29 and M14, M8 in its own well, and a PMOS well group of M7, M31, M11, M26, M28 and M13. The NMOS group offers its nets on metal 2 lines above its ring and the PMOS group below its ring, N1 nearest, so N1 to N4 and MCLK cross the row of M8 only (Layout primitives, Well groups). The column replaced three earlier floorplans (Design review, H3). ``make picture`` draws doc/r2v_layout.svg from the built GDS.

.. csv-table:: Areas in um2 from ``signoff run signoff/r2v.toml -j 2`` on commit 0d5c64c (the layout of today's tree), part boxes from the parts of ``blocks.r2v.cells.r2v``, every cell passing DRC, LVS and extraction
   :header: "Cell or part", "Area"

   "r2v_conveyor, r2v_comparator, r2v_buffer", "3555.3, 774.93, 547.20"
   r2v, 5158.6
   "in r2v: the conveyor's NMOS group, PMOS group, M2 and M5", "2033.8, 784.7, 169.3, 169.3"
   "in r2v: the comparator and buffer NMOS group, M8, PMOS group", "504.1, 87.2, 552.6"

The area row (3000 um2) is not met (Floorplan, below). The parts take 4301.0 um2 as boxes, and the rest lies between them.

The wire of the comparator and buffer has a budget, a design target of the project. ``python -m arete.parasitics build/extracted/r2v.spice``, run by ``make`` after ``signoff extract``, sums the capacitors from each of N1 to N4 to other nets and from N1 to N2. A figure over its budget fails ``make`` unless signoff/pending lists it as arete:parasitics:NET, and a listed figure within budget fails too. A missing or garbled input, a missing cell and a negative capacitance stop it with exit 2, and tests/cases/parasitics_small.spice holds sums worked out by hand.

.. csv-table:: Parasitic budget in fF (``python -m arete.parasitics`` on the extracted r2v of commit 0d5c64c)
   :header: "Parasitic", "Extracted", "Budget"

   wire on N1, 43.4, 15
   "wire on N2, N3, N4", "33.9, 37.0, 41.6", 15 each
   coupling N1 to N2, 1.9, 1

N1's largest parts are 17.7 fF to VSS and 7.4 fF to VDD from the lines beside it and 6.9 fF to P7, and N2 to N4 and MCLK couple 11.9 to 12.6 fF to their neighbours along side-by-side lines. Holding N1 to 15 fF needs M9 and the first inverter next to M8 with N1 on a short metal 1 strap, which the library does not draw (Design review, V5 and X4).

Three more design targets of the floorplan are not met in full. The block measures 40.42 by 127.63 um against an aspect ratio of about 1 (Design review, V1), and NGATE runs up to M5's well below the start of MCLK's metal 3, with no supply metal between (Design review, V7). In the same extraction MCLK couples at most 0.001 fF to MTJ, NGATE and VBIAS, 0.43 fF to N1 and 0.22 fF to PCASC, of 35.10 fF of wire (``arete.parasitics.wire``). Some matched nets differ in length and via count about their group's centre line (Design review, V8).

Floorplan
---------

``python3 -m blocks.r2v.floorplan --plan NAME`` lays a floorplan out on paper from the netlisted schematics and the layout rules. A row is (fingers + dummies) x (L + 0.29 um) + 0.29 um long for each strip, 0.30 um (difftap.15a) apart, and W + 0.305 um high plus 0.41 um for each net on its tracks. A compartment adds 0.37 um (difftap.15b) beside n diffusion or 0.27 um (difftap.3) beside p diffusion and 0.11 um beyond the metal 1, and compartments stack in shelves and columns between tap straps of 0.29 um (0.33 um between NMOS entries, for hvntm.2). Around them come the ring, 0.33 um of n-well for PMOS, and a band of metal 2 lines at 0.41 um pitch, 0.485 um beyond the ring, for the nets that leave the group. Rows are 0.43 um apart (difftap.20), n-wells at least 2 um (nwell.8). The script exits 1 when a diffusion lies farther than 15 um from its tap (latch-up rule LU.3). tests/test_floorplan.py holds every compartment within 0.1 um, every group within 0.25 um and the box within 1 um of the drawn parts, and each within 5 %.

.. csv-table:: The built column on paper (``python3 -m blocks.r2v.floorplan --plan built`` on commit 0d5c64c after ``make netlists``) and as drawn (the parts of ``blocks.r2v.cells.r2v``, and the signoff run for r2v, on the same commit), um and um2
   :header: "Group or row", "Paper", "Drawn"

   "conveyor NMOS group, 10 lines below", 39.87 x 50.93 = 2030.8, 39.93 x 50.94 = 2033.8
   "conveyor PMOS group, 8 lines below", 32.42 x 24.20 = 784.7, 32.42 x 24.20 = 784.7
   "M2, M5 and M8 in their wells", "16.29 x 10.39, 16.29 x 10.39, 8.39 x 10.39", "16.29 x 10.39, 16.29 x 10.39, 8.39 x 10.39"
   "comparator and buffer NMOS group, 8 lines above", 38.69 x 13.01 = 503.4, 38.75 x 13.01 = 504.1
   "comparator and buffer PMOS group, 10 lines below", 36.90 x 14.97 = 552.6, 36.90 x 14.97 = 552.6
   r2v, 39.87 x 127.62 = 5088.4, 40.42 x 127.63 = 5158.6

The device rows sum to 1923.6 um2, 737.9 um2 of it in the M3, M6 pair. The compartments with their track bands and the three own-well parts sum to 2723.3 um2, 636.6 um2 of it track bands (against ``--tracks-over``), so no arrangement of today's parts meets the area row. The farthest diffusion from a tap is 13.71 um, in the M3, M6 pair (Design review, Y6).

The plan "dense" puts every NMOS part in one group on VSS and every PMOS part in one group on VDD, as shelves with columns, with M2, M5 and M8 in their wells above. On paper (``--plan dense`` on the same commit) it measures 50.82 x 91.87 um, 4669.1 um2. It is not built, because the library's router finds no room for the NMOS group's trunks (Design review, Y1), and its lines for N1 to N4 would be longer than today's (Design review, Y3). Routed over the rows without lines (``--routed-over``) it comes to 3973.9 um2, with the tracks over the fingers (``--tracks-over``) to 3847.8 um2, and with both to 50.82 x 62.03 um, 3152.6 um2 (Design review, Y8). Both need changes of the primitives and the router. The 2400 um2 design target needs smaller parts, first the clamp devices, which hold 400 um2 of gate at twice the bound of equation (1).

Read bench
----------

The testbench tb_read is the bench ``read`` of signoff/r2v.toml, whose rows are judged on the extracted r2v with wire resistance. R_mtj is a B source from MTJ to VSS that toggles between 500 ohm and 1 kohm every 50 ns with 1 ns linear edges, starting at 500 ohm. V_bias is 0.1 V, an ideal 75 uA source on VDD feeds ITH, and MCLK drives 600 fF. The transient runs 350 ns in steps of 0.2 ns with KLU and reltol = 1e-4 (Design review, H13), six toggles at 50 to 300 ns, and prints its figures only when it reached 350 ns. Crossings are interpolated linearly.

.. csv-table::
   :header: "Figure", "How it is measured"

   "read.vmtj_500_min_mv, read.vmtj_500_max_mv, read.vmtj_1k_min_mv, read.vmtj_1k_max_mv", "least and greatest v(mtj) over the three windows of each state, each from 10 ns after a toggle to the next toggle, both ends simulated points"
   "read.tp_rise2fall_ns, read.tp_fall2rise_ns", "toggle to the first MCLK crossing of VDD/2 in the opposite direction before the next toggle, largest over the toggles of that direction"
   "read.mclk_rise_ns, read.mclk_fall_ns", "10 to 90 % (90 to 10 %) of VDD on the first such edge after each toggle, largest over the run"
   read.power_mw, "mean of -v(vdd) i(vdd) from 50 to 350 ns, I_th source included"
   read.mclk_edge_misses, "toggles after which MCLK does not cross VDD/2 exactly once in the opposite direction before the next toggle, and one more for any crossing before the first toggle"

A missing edge gives 350 ns for its delay and transition, and the clamp figures come from v(mtj) alone, so they are printed whatever MCLK does (Design review, T3). The own rows read_edge_misses (every corner) and read_edge_misses_samples (20 samples at tt) bar any miss, and the own rows ending in _corners judge the clamp and delays at every corner, because signoff runs the locked rows with samples at tt only. tests/test_benches.py tests the measurements with stand-ins whose waves are known by construction, just past and just within every limit, with MCLK stuck, inverted or glitching, and with a circuit that ngspice cannot solve.

Extracted read figures
----------------------

The figures come from the CI run of commit 256291e on a fresh clone, on the extracted r2v, and the delays in parentheses from ``signoff sim signoff/r2v.toml read --schematic`` on commit d58bf6d, whose schematics are those of today, without wire and junction areas. Every run gave six MCLK edges for six toggles.

.. csv-table:: Extracted r2v at every corner, V_mtj in mV, times in ns and power in mW
   :header: "Corner", "V_mtj 500 ohm", "V_mtj 1 kohm", "R_mtj rise to MCLK fall", "R_mtj fall to MCLK rise", "MCLK rise", "MCLK fall", "Power"

   tt, 100.85 to 115.52, 92.65 to 101.03, 7.25 (3.64), 6.11 (3.74), 0.557, 0.438, 1.772
   ss_cold, 100.20 to 113.12, 92.88 to 100.47, 7.48 (3.55), 5.32 (3.13), 0.565, 0.431, 1.569
   ss_hot, 100.95 to 117.61, 92.03 to 101.10, 8.04 (4.12), 7.59 (4.66), 0.733, 0.592, 1.568
   ff_cold, 100.90 to 113.63, 93.41 to 101.03, 6.89 (3.36), 5.35 (3.27), 0.444, 0.357, 2.004
   ff_hot, 102.13 to 118.80, 92.90 to 102.07, 7.79 (4.10), 7.48 (4.66), 0.586, 0.484, 2.003
   sf_cold, 100.24 to 113.09, 92.79 to 100.45, 7.62 (3.62), 4.65 (2.73), 0.564, 0.406, 1.595
   fs_cold, 100.42 to 113.27, 93.17 to 100.73, 6.70 (3.26), 5.29 (3.18), 0.512, 0.421, 1.579
   limit, 75 to 125, 75 to 125, 10, 10, 1, 1, 2.5

.. csv-table:: 20 mismatch samples at tt (signoff's samples 1 to 20) on the extracted r2v
   :header: "Figure", "Least", "Greatest"

   "V_mtj 500 ohm, lowest and highest (mV)", 97.41, 118.34
   "V_mtj 1 kohm, lowest and highest (mV)", 89.34, 103.67
   "R_mtj rise to MCLK fall, R_mtj fall to MCLK rise (ns)", "6.59, 5.64", "8.22, 6.58"

Every read row and own row passes (Margins as built, above). The narrowest are the R_mtj rise to MCLK fall at ss_hot, 8.04 ns against 10 ns, and the highest V_mtj, 118.80 mV at ff_hot, which lies in the half of the next R_mtj edge that each window takes in (Clamp at the hot corners, above). The lowest V_mtj in the 1 kohm state follows the N1 fall, which pulls PCASC through M8 (PCASC capacitor, above). The delays exceed the schematic's by 1.9 to 4.0 ns, mostly through the wire on N1 to N4 (Layout, above).

Undersized M3 fault
-------------------

tests/faults/undersized_m3.patch is a deliberate test bug that halves M3 (both instances at 50 / 1 um in 8 fingers). signoff's faults check plants it in undersized_m3_500 (fails = "spec:vmtj_500_min") and undersized_m3_1k (fails = "spec:vmtj_1k_min"), each rebuilt with ``make netlists benches layouts``, which leaves out the sizing check that would refuse it, and LVS passes. The square-law calculation in the patch header gives 56.1 mV (500 ohm) and 66.3 mV (1 kohm). On a patched copy of commit d58bf6d, ``signoff sim signoff/r2v.toml conveyor read --schematic --corner tt --samples 0`` gave 62.87 to 75.07 mV (500 ohm) and 61.34 to 69.00 mV (1 kohm), and tb_read the same within 0.06 mV with MCLK stopped. In the faults check of the CI run of commit 256291e the patched extracted r2v gave a lowest V_mtj of 59.49 to 65.37 mV (500 ohm) and 58.27 to 64.29 mV (1 kohm) over the 20 samples at tt, so both entries are caught.

Supply step
-----------

The testbench tb_supply is the bench ``supply`` of signoff/r2v.toml, with the read conditions of tb_read. Its supply steps by 100 mV down or up in 0.5 ns and holds the new value. One deck runs 13 transients of 130 ns in turn, one without a step and one for each direction at the R_mtj rise at 50 ns or fall at 100 ns, or 2 or 5 ns after it (Design review, T6). supply.edge_shift_ns is the largest shift over the 12 cases of the MCLK edge after the stepped toggle, each crossing taken at half of the supply of its moment, from the same edge of the unstepped run, with a missing edge at 130 ns. The own row supply_edge_misses counts, over the 13 runs, the windows without exactly one MCLK crossing of the right direction after each toggle, and any crossing before the first. tests/test_benches.py tests it with stand-ins whose edges move by known amounts, 0.99 and 1.01 ns among them. Both supply rows pass at every corner in the CI run of commit 256291e, with the largest shift 0.465 ns at ss_hot. The shifts of single cases and reads at 2.9 V were recorded on the floorplan before the margins change (Design review, H14 and H15).

Long 1 kohm hold
----------------

No R_mtj fall of the read bench follows a long 1 kohm state, after which a slowly settling bias node could slow the fall (Design review, U2). ``python3 study/long_hold.py --runs DIR --corners ...`` reruns signoff's read decks with STATE turned over, so that toggles 1, 3 and 5 are R_mtj falls after a start in the 1 kohm state, and times each MCLK crossing with ngspice's own meas. On the decks of the signoff run in make on commit d58bf6d, at tt, ss_hot and ff_hot and on the slowest sample of each (6 runs), the first R_mtj fall to MCLK rise came within 3 ps of the later ones and was never longer, and every delay agreed within 1 ps with the bench's own. tests/test_study.py tests it with crossings known by construction, just outside their period, missing or garbled.

Frequency bench
---------------

The testbench tb_freq is the bench ``freq`` of signoff/r2v.toml, run on the extracted r2v at tt for the stretch row f3db, with the R_mtj rate set by ``alter`` before each transient. The control script runs 10 MHz and then 40, 70, 90, 110, 130, 160, 200 and 250 MHz, each for 12 periods to settle and 3 to measure, in steps of at most 0.2 ns and a fiftieth of the period, and takes the N1 swing as the highest less the lowest v(xr2v.n1) over the measured periods. The first rate whose swing lies under the 10 MHz swing over the square root of 2 ends the list, and three rates follow, spaced evenly on a log scale between it and the rate before. ``python3 -m arete.freq``, the post step, interpolates the rate on a log scale against the swing in dB within the first pair of rates that brackets the drop. It prints no figure for a short or garbled log, a transient stopped short, a first point other than 10 MHz or under half of VDD, a rate run twice, or no bracketing pair, and tests/test_freq.py holds such logs beside a crossing worked out by hand.

.. csv-table:: Freq bench on the extracted r2v at tt (CI run of commit 256291e), N1 swing in mV
   :header: "Rate (MHz)", "10", "40", "70", "74.54", "79.37", "84.52", "90"

   N1 swing, 1776.49, 1748.02, 1451.39, 1313.49, 1248.30, 1233.32, 1191.78

The 3 dB frequency is 78.76 MHz against the 105 MHz of the stretch row, which gates nothing. N1 no longer reaches the limiters' levels within half a period, slowed by its 43.4 fF of wire (Layout, above). ``python3 study/freq_wire.py`` on the same run gives 129.64 MHz on the schematic and 86.92 MHz with N1's 43.38 fF of wire lumped to VSS, 10.4 % over the extracted figure and outside the 10 % asked, and 84.64 MHz (7.5 % over) with P7's 43.23 fF added as well (Design review, Z1).

Noise bench
-----------

The testbench tb_noise is the bench ``noise`` of signoff/r2v.toml, run on the extracted r2v at tt for the stretch rows jitter_rise and jitter_fall, with R_mtj toggled every 12.5 ns. In its operating point a behavioural source sets I_th to 75 uA plus 1 mA/V times the offset of MCLK from VDD/2, filtered by 1 Mohm and 1 F, so N1 sits at the first stage's switching point and every inverter in its high-gain region (Design review, S3). The .noise analysis takes N1 as output and a unit AC current into N1 as input, from the read rate of 40 MHz to 10 GHz, because between edges N1 rests on a limiter (Design review, Z2), and prints the rms noise on N1 and the input-referred current noise inoise_total.

The transient injects that noise into N1 as a white source of density S = inoise_total^2 / (10 GHz - 40 MHz). A trrandom source that draws a Gaussian value every step T has a density of 2 sigma^2 T, flat within 1 dB to about 0.25 / T, so sigma = sqrt(S / (2 T)) with T = 0.1 ns. Unlike trnoise it repeats under the seed that signoff fixes, and a delay of 0.05 ns keeps its steps off the corners of the R_mtj pulse. With I_th fixed at 75 uA the transient runs 4 toggles to settle and 200 to measure. ``python3 -m arete.jitter``, the post step, requires exactly one MCLK crossing of the right direction after each measured toggle, and takes the jitter of each direction as the standard deviation of its delays over 100 edges. The hand figure is the rms noise on N1 over the mean N1 slope at the held threshold. It prints no figure for a missing or garbled line, a transient stopped short, or an edge missing, doubled or of the wrong direction, and tests/test_jitter.py holds such cases beside delays worked out by hand.

.. csv-table:: Noise bench at tt (``signoff sim signoff/r2v.toml noise --schematic --corner tt -j 1`` on the tree of commit a30e114 with this bench, whose schematics are those of today, and the CI run of commit 256291e on the extracted r2v)
   :header: "Figure", "Schematic", "Extracted r2v"

   "N1 at the hold (V), I_th at the hold (uA)", "1.8976, 100.33", "1.8952, 85.06"
   "rms noise on N1, 40 MHz to 10 GHz (mV)", 3.4388, 0.4490
   current noise density (pA/sqrt(Hz)), 4.5149, 4.5702
   sigma of the source (nA), 319.25, 323.16
   "jitter_rise (ps rms, 100 edges), hand figure (ps)", "4.3946, 6.4563", "5.0839, 1.3922"
   "jitter_fall (ps rms, 100 edges), hand figure (ps)", "6.0095, 5.8096", "8.7566, 1.5983"
   "N1 slope, rising and falling (V/ns)", "0.5326, 0.5919", "0.3225, 0.2809"

The bench gives 5.08 ps rising and 8.76 ps falling on the extracted r2v, against the 10 ps of the stretch rows. The source is sized to the mean density over 40 MHz to 10 GHz, which the gigahertz part of the band sets. The density on N1 is higher at the lower frequencies over which an edge integrates, so these figures understate the jitter and do not show the stretch rows met. The noise run took 864 s on one core on the layout of commit a30e114. Two extractions of one build are identical byte for byte, so a rerun on one build repeats the seed and the netlist. A fresh build numbers the wire nodes of the extraction in another order, with the same elements and values, and that moved the jitter by about 1 % on the layout of commit a30e114 (5.17 and 8.86 ps in the tree against 5.11 and 8.75 ps in the CI run of commit 3dd94cb). On the extracted r2v the hand figure misses by a factor of 3.7 and 5.5, because at the hold the extracted coupling of N1 to the buffer's nodes feeds the high-gain buffer back onto N1 (Design review, Z3). ``python3 study/noise_hold.py --runs`` on the extracted run's folder of the CI run of commit 256291e repeats the hold's .noise run and adds AC runs of N1, as drawn and with N2, N3, N4 and MCLK held by 1 F. On the extracted r2v the impedance of N1 is 0.14 kohm at 1 MHz and 1.24 kohm at 100 MHz as drawn and 1875 and 19.5 kohm held, and the noise on N1 is 0.449 mV as drawn and 2.050 mV held. On the schematic it is 540 and 31.7 kohm as drawn and 546 and 40.1 kohm held, with 3.439 and 4.384 mV of noise. With the buffer held the hand figures are 6.36 and 7.30 ps on the extracted r2v, within 1.5 of the measured jitter, and 8.23 and 7.41 ps on the schematic, where the rising edge falls outside it (1.87), so holding the buffer is no better a hand model, and the bench is left as drawn.

Corner crossings
----------------

The read and supply benches also run outside the seven corners, at crossings of process, supply and temperature and with the extracted wire scaled to the kit's extremes. ``make characterise`` runs them with every other bench and with 200 samples at tt, ss_hot and ff_hot, outside CI. The points, the wire factors, the figures and the table are described in Corner crossings and characterisation. The worst figures stand in the r2v datasheet.

Sign-off time
-------------

Each run of a bench is one ngspice process on one core. The times per run are single runs at tt of the decks that signoff wrote in the CI run below, timed with ngspice -b, four at once on four otherwise idle cores.

.. list-table::
   :header-rows: 1

   * - Bench or check
     - Runs in a signoff run
     - Time per run at tt (s)
     - Core time (s)
   * - conveyor (r2v_conveyor, 7 corners and 20 samples at tt)
     - 27
     - 8.0
     - about 220
   * - conveyor_startup (r2v_conveyor, 7 corners)
     - 7
     - 13.8
     - about 100
   * - read (r2v, 7 corners, 20 samples at tt and 20 samples at each of ss_hot, ff_hot and ff_cold for the rows ending in _mc)
     - 87
     - 13.2
     - about 1150
   * - supply (r2v, 7 corners, 13 transients of 130 ns in one deck)
     - 7
     - 73.4
     - about 510
   * - freq (r2v, tt only, 7 to 12 transients of 15 periods in one deck)
     - 1
     - about 720 (one run beside a CI run on 8 cores, not on an idle core)
     - about 720
   * - noise (r2v, tt only, an operating point, a .noise run and a transient of 206 toggles in one deck)
     - 1
     - 864 (one run beside other runs on 8 cores, not on an idle core)
     - 864
   * - faults undersized_m3_500 and undersized_m3_1k (a rebuild of the patched copy each, then 20 read runs)
     - 40
     - 13.2
     - about 530

The supply bench runs its thirteen transients in one deck, one after another, so that one run prints the largest shift of the locked row (Design review, T6). Two copies of r2v in one deck would double the netlist of every transient. A ``.ci/run`` on a fresh clone of commit 256291e with an empty HOME, held to two cores with taskset while other runs used the machine's other six cores, took 2335 s: 444 s of unit tests (1706 tests), 1556 s of the specification runs of r2v and 246 s of its faults, and about 20 s for the sign-off of ota5, the rest in installing, building, DRC, LVS and extraction. The two stretch benches run once each at tt and add about 1600 s of core time, so on two cores they add about 800 s, and the run stays inside the 60 minutes that CI allows. The run of commit 3dd94cb, before ota5 and the spacings from the rules, took 2418 s in the same way, and an earlier run of commit 715b90f, before the rows ending in _mc, the supply bench and the stretch benches, took 1615 s.
