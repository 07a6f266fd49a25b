Read circuit: comparator and output buffer
==========================================

The current comparator and the output buffer turn the conveyor's current into the logic signal MCLK, as in section II of "Performance of a Resistance-To-Voltage Read Circuit for Sensing Magnetic Tunnel Junctions". M7 and its cascode M8 copy I_mtj from the conveyor's PGATE and PCASC at half scale and source it into N1. M9 and M10 sink a copy of the threshold current I_th, which the diode stack M15, M16 takes at ITH. N1 rises while the copy of I_mtj is the larger (R_mtj of 500 ohm) and falls while the copy of I_th is the larger (1 kohm). The swing limiters M31 and M32 hold N1 between about V(ITH) - V_TN and PCASC + |V_TP|, so that each edge of N1 starts near the threshold of the first stage. Four inverters follow N1, so MCLK is high while R_mtj is 500 ohm. The first is small, so that N1 stays light, and its threshold lies inside the limited swing, nearest its middle at ff_hot. The last drives the 600 fF load.

The nominal I_th is the conductance midpoint, V_bias (1/500 + 1/1000) / 2 = 150 uA, times the mirror ratio, which gives 75 uA at half scale. In the benches it comes from an ideal current source fed from VDD, so that its power is counted.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Port
     - Direction
     - Description
   * - r2v_comparator
     - VDD, VSS
     - supply
     - 3.0 to 3.6 V, ground and substrate
   * - r2v_comparator
     - PGATE, PCASC
     - input
     - mirror and cascode gates of the conveyor
   * - r2v_comparator
     - ITH
     - input
     - I_th (75 uA), sunk into the M15, M16 stack from a supply-referenced source
   * - r2v_comparator
     - N1
     - output
     - comparator output, high for 500 ohm
   * - r2v_buffer
     - VDD, VSS
     - supply
     - 3.0 to 3.6 V, ground and substrate
   * - r2v_buffer
     - N1
     - input
     - comparator output
   * - r2v_buffer
     - MCLK
     - output
     - rail-to-rail output into 600 fF, high for 500 ohm

Devices
-------

Every device is a thick-oxide transistor (nfet_g5v0d10v5 or pfet_g5v0d10v5) at L = 0.5 um, except the I_th sink M9, M10, M15 and M16 at L = 1 um. The sizes are those of the schematics xschem/r2v_comparator.sch and xschem/r2v_buffer.sch, which the schematic study reads from their netlists. M14 is 22 um in 4 fingers of 5.5 um. ngspice bins the kit's combined models by finger width only under ngbehavior=hsa, which the kit's own spinit, signoff's runs and the studies set. Without it a device is binned by its whole width, and there 16, 18 and 20 um in 4 fingers stop with "Pclm = -0.576224 is not positive" (20 um at tt), while 21, 22 and 24 um run. Under hsa with the model check on, 20 um in 4 fingers runs at every process corner. M14 was moved from 20 to 22 um on the whole-width result, and 22 um runs in both modes. signoff's own .spiceinit sets ng_nomodcheck, so the model check is the project's own: tests/test_models.py runs every netlisted schematic at every corner with the check on in both binning modes, and tests/test_ngspice_jobs.py pins the two bins of the 20 um device. The studies run with the check on and under hsa from commit 52c30b8. M7, M8 and M31 use the conveyor's 7.125 um PMOS fingers, and M9, M10, M15 and M16 share one finger width of 5 um. The added inverters are numbered from M26 on, because M17 to M25 belong to the conveyor. The swing limiters M31 and M32 are not in the paper's comparator.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W / L (um)
     - Fingers
     - Function
   * - M7
     - p
     - 57 / 0.5
     - 8
     - copy of I_mtj, gate PGATE, source and body VDD
   * - M8
     - p
     - 42.75 / 0.5
     - 6
     - cascode, gate PCASC, in a well on its own source (P7)
   * - M15, M16
     - n
     - 10 / 1
     - 2, 2
     - diode stack that takes I_th at ITH
   * - M9, M10
     - n
     - 10 / 1
     - 2, 2
     - cascode and mirror that sink the copy of I_th from N1
   * - M31
     - p
     - 7.125 / 0.5
     - 1
     - swing limiter of N1, gate PCASC, source N1, drain VSS, body VDD, holds N1 under PCASC + V_TP
   * - M32
     - n
     - 1 / 0.5
     - 1
     - swing limiter of N1, gate ITH, source N1, drain VDD, body VSS, holds N1 over V(ITH) - V_TN
   * - M11, M12
     - p, n
     - 5 / 0.5, 0.5 / 0.5
     - 2, 1
     - first stage, N1 to N2
   * - M26, M27
     - p, n
     - 6 / 0.5, 2 / 0.5
     - 2, 2
     - second stage, N2 to N3
   * - M28, M29
     - p, n
     - 16 / 0.5, 8 / 0.5
     - 4, 4
     - third stage, N3 to N4
   * - M13, M14
     - p, n
     - 40 / 0.5, 22 / 0.5
     - 8, 4
     - MCLK driver, N4 to MCLK

Schematic study
---------------

``python3 study/r2v_read.py`` reads the conveyor, the comparator and the buffer as ``make netlists`` writes them to build/netlist/, joins them and runs every figure below. It stops and asks for ``make netlists`` where a netlist is missing. The figures come from ``python3 study/r2v_read.py --jobs 2`` on commit d58bf6d, which made 153 ngspice runs in 638 s, at most two at once, and wrote its report to build/study/r2v/report.txt.

The read transient toggles R_mtj between 500 ohm and 1 kohm at 10 MHz with 1 ns linear edges (a B source driven by a PULSE), with V_bias at 0.1 V, I_th from an ideal source on VDD and 600 fF on MCLK. It starts from the operating point in the 500 ohm state and runs 290 ns, which holds five toggles. A toggle is the midpoint of the R_mtj edge.

Two additions make the schematic closer to the layout. The kit's device subcircuits default the drain and source areas to zero, so the study gives every comparator and buffer instance the areas and perimeters of a finger row with 0.29 um diffusion columns between gates. The conveyor is included as netlisted, without them. The study leaves out the dummy instances of the comparator and buffer (MD1 and on), and it places 10 fF on N1 as an allowance for its wire.

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is measured
   * - MCLK edges
     - crossings of VDD/2, with exactly one edge of the right direction for every toggle before the next one, and none before the first
   * - delays
     - toggle to the first MCLK crossing of VDD/2 in the opposite direction, largest over the run
   * - MCLK rise and fall
     - 10 to 90 % of VDD, largest over the run
   * - N1 rest levels
     - N1 at the start of each R_mtj edge, lowest high level and highest low level
   * - first-stage threshold
     - N1 at which N2 crosses VDD/2, from a DC sweep of the buffer alone
   * - N1 slew current
     - current into N1 in the operating point with N1 held at the first-stage threshold, in each state
   * - N1 capacitance
     - sum of the self-capacitances of the own device terminals on N1 in that operating point, which are cdd, cgdo and capbd for a drain, css, cgso and capbs for a source, and cgg, cgso, cgdo and cgbo for a gate
   * - power
     - mean of VDD times its current over two whole periods from the first toggle, I_th source included

Results
-------

The comparator and buffer meet the edge, delay and power limits at every corner of the specification (from ``python3 study/r2v_read.py --jobs 2``). Times are in ns and power in mW.

.. list-table::
   :header-rows: 1

   * - Corner
     - Edges / toggles
     - R_mtj rise to MCLK fall
     - R_mtj fall to MCLK rise
     - MCLK rise
     - MCLK fall
     - Power
   * - tt
     - 5 / 5
     - 4.01
     - 3.99
     - 0.39
     - 0.29
     - 1.746
   * - ss_cold
     - 5 / 5
     - 3.93
     - 3.30
     - 0.39
     - 0.28
     - 1.548
   * - ss_hot
     - 5 / 5
     - 4.50
     - 4.94
     - 0.54
     - 0.41
     - 1.549
   * - ff_cold
     - 5 / 5
     - 3.72
     - 3.51
     - 0.29
     - 0.23
     - 1.970
   * - ff_hot
     - 5 / 5
     - 4.45
     - 4.99
     - 0.40
     - 0.33
     - 1.964
   * - sf_cold
     - 5 / 5
     - 4.00
     - 2.86
     - 0.39
     - 0.25
     - 1.575
   * - fs_cold
     - 5 / 5
     - 3.59
     - 3.36
     - 0.34
     - 0.28
     - 1.559
   * - limit
     - 5 / 5
     - 10
     - 10
     - 1
     - 1
     - 2.5

.. list-table:: N1 in V and uA (the centre is the first-stage threshold less the middle of the swing, in % of the swing)
   :header-rows: 1

   * - Corner
     - High rest
     - Low rest
     - Swing
     - First-stage threshold
     - Centre
     - Slew current, rising
     - Slew current, falling
   * - tt
     - 2.878
     - 1.260
     - 1.62
     - 1.896
     - -10.7
     - 25.3
     - 24.7
   * - ss_cold
     - 2.649
     - 1.265
     - 1.38
     - 1.592
     - -26.4
     - 24.5
     - 25.0
   * - ss_hot
     - 2.566
     - 1.206
     - 1.36
     - 1.777
     - -8.1
     - 25.3
     - 24.7
   * - ff_cold
     - 3.177
     - 1.297
     - 1.88
     - 2.070
     - -8.9
     - 25.5
     - 24.6
   * - ff_hot
     - 3.092
     - 1.247
     - 1.84
     - 2.246
     - 4.2
     - 27.0
     - 24.0
   * - sf_cold
     - 2.644
     - 1.239
     - 1.41
     - 1.487
     - -32.3
     - 25.5
     - 24.1
   * - fs_cold
     - 2.627
     - 1.300
     - 1.33
     - 1.725
     - -18.0
     - 24.7
     - 25.0

The slowest delay is R_mtj fall to MCLK rise at ff_hot (4.99 ns), in which N1 rises from its low rest to a first-stage threshold 4.2 % of the swing above the middle. M31 and M32 hold the N1 swing to 1.33 to 1.88 V, with the low rest at 1.21 to 1.30 V and the high rest 0.35 to 0.51 V under VDD. The first-stage threshold lies below the middle of that swing at every corner but ff_hot, lowest at sf_cold, where it is 32.3 % of the swing under the middle and 0.25 V above the low rest. At the high rest N1 carries 53.5 to 58.7 fF of device capacitance, against 33.1 to 38.4 fF at the threshold. At the threshold in the 500 ohm state the drain of M8 holds 16.9 to 18.5 fF of it, M9 4.2 to 8.6 fF, M31 and M32 together 4.4 to 5.3 fF and the first stage about 7 fF. The two slew currents lie within 3.0 uA of each other at every corner.

With 20 mismatch samples at tt (tt_mm, seeds 1 to 20), every sample gave 5 edges for 5 toggles, and the delays were 3.65 to 4.71 ns (R_mtj rise to MCLK fall) and 3.34 to 4.52 ns (R_mtj fall to MCLK rise). The same 20 seeds at ff_hot (ff_mm) gave 4.07 to 5.22 ns and 4.16 to 5.61 ns, with every edge present. At half scale each millivolt of V_mtj in the 500 ohm state moves the copy of I_mtj by 1 uA, and the conveyor's clamp moves by up to about 8 mV over mismatch (Current conveyor, Chosen topology).

The supply bench steps the supply of one copy of the whole circuit by 100 mV down or up in 0.5 ns at ss_cold, at the R_mtj toggle and 2 and 5 ns after it, for a rising and a falling toggle, and compares each MCLK edge through half its own supply with the same edge of an unstepped copy in the same deck. The largest shift of the 12 cases was 0.110 ns, in each of the six steps down, against 1 ns, and both copies gave 5 edges for 5 toggles in every case.

Scale
-----

The comparator runs at half scale. The full-scale comparator was run with the same buffer, every comparator device in twice its fingers and I_th at 150 uA. M7 is then two instances of 57 um, M8 is 85.5 um in 12 fingers, M9, M10, M15 and M16 have 4 fingers and M31 and M32 have 2. Doubling the comparator doubles the slew current and its own capacitance on N1, while the first stage and the wire allowance stay as they are, so N1 slews a little faster. At ff_hot the N1 part of the delay fell (2.54 against 2.68 ns after an R_mtj rise, 2.32 against 2.52 ns after a fall), and the conveyor part grew by about as much (0.92 against 0.74 ns and 1.65 against 1.46 ns) with a second M7 instance on PGATE.

.. list-table:: Half and full scale (``python3 study/r2v_read.py --jobs 2``)
   :header-rows: 1

   * - Figure
     - Half scale
     - Full scale
   * - slowest delay, tt, ss_cold, sf_cold and ff_hot (ns)
     - 4.99 (ff_hot)
     - 4.97 (ff_hot)
   * - N1 capacitance at the threshold, tt, with the wire allowance (fF)
     - 44.2
     - 71.2
   * - slew current, tt, rising and falling (uA)
     - 25.3, 24.7
     - 50.6, 49.5
   * - power, ff_hot (mW)
     - 1.964
     - 2.535
   * - 3 dB frequency, tt (MHz)
     - 117.6
     - 121.5

The two scales give the same slowest delay within 0.02 ns. Half scale uses 23 % less power at ff_hot and needs one PMOS instance less for M7. Full scale reaches a 3 dB frequency 3.9 MHz higher, but at 2.535 mW it exceeds the 2.5 mW power limit at ff_hot.

3 dB frequency
--------------

The frequency bench sweeps the R_mtj toggle frequency at tt, keeping the 1 ns edges, and takes the N1 swing as the peak-to-peak value over the last three periods after at least 100 ns. The 3 dB frequency is where the swing first falls below its 10 MHz value divided by the square root of 2, interpolated on a log frequency scale between sweep points. The sweep runs from 10 to 200 MHz and is refined twice around the crossing. With the wire allowance the chosen circuit reaches 117.6 MHz, above the stretch goal of 105 MHz (``python3 study/r2v_read.py --jobs 2``).

.. list-table::
   :header-rows: 1

   * - Circuit
     - Wire on N1 (fF)
     - 10 MHz swing (V)
     - 3 dB frequency (MHz)
   * - full scale
     - 10
     - 1.834
     - 121.5
   * - half scale, first two stages at M11 5 um / 2, M12 1 um / 2, M26 8 um / 2, M27 3 um / 2
     - 10
     - 1.808
     - 116.3
   * - half scale, as chosen
     - 10
     - 1.809
     - 117.6
   * - half scale, as chosen
     - 0
     - 1.816
     - 131.9

The chosen buffer has the M11 of the second row and a smaller M12, M26 and M27, and it reaches 1.3 MHz more. Without the allowance the chosen circuit reaches 131.9 MHz, so the goal depends on the N1 wire of the layout. Extrapolated linearly from the last two rows, it is met with up to about 18.8 fF of wire.

Budgets
-------

The table gives the project's budgets for the half-scale comparator, which are its design targets, beside the simulated values from ``python3 study/r2v_read.py --jobs 2``.

.. list-table::
   :header-rows: 1

   * - Item
     - Budget
     - Simulated
   * - N1 capacitance at the first-stage threshold
     - about 60 fF of drain, gate and wire
     - 33.1 to 38.4 fF of devices, and the 10 fF wire allowance
   * - N1 capacitance at the high rest
     - not budgeted
     - 53.5 to 58.7 fF of devices
   * - N1 capacitance at the low rest
     - not budgeted
     - 43.4 to 45.9 fF of devices
   * - N1 rest levels, tt
     - not budgeted, estimated at 0.33 and 3.0 V before design
     - 1.260 and 2.878 V
   * - first-stage threshold
     - middle of the N1 swing
     - -32.3 to 4.2 % of the swing from the middle (sf_cold, ff_hot)
   * - N1 slew current
     - 25 uA with a perfect clamp, 15 uA with 10 mV of clamp error
     - 24.5 to 27.0 uA rising, 24.0 to 25.0 uA falling
   * - delay, conveyor current settles
     - 1.5 ns
     - 0.45 to 0.75 ns for an R_mtj rise, 0.85 to 1.55 ns for a fall
   * - delay, N1 to the first-stage threshold
     - 5.2 ns
     - 2.12 to 2.68 ns for an R_mtj rise, 0.81 to 2.52 ns for a fall
   * - delay, buffer stages
     - 2 ns
     - 0.80 to 1.40 ns
   * - delay, total at the slow corners
     - 8.7 ns
     - 4.99 ns at most, at ff_hot
   * - supply step, edge shift
     - about 0.13 ns per mV of clamp movement
     - 0.110 ns at most
   * - power of the conveyor sense branch, ff_hot
     - 150 uA, 0.54 mW
     - 0.553 mW
   * - power of the conveyor replica branch, ff_hot
     - 75 uA, 0.27 mW (half-scale replica)
     - 0.568 mW (full replica), and 0.099 mW for the bias and start-up devices
   * - power of the comparator M7 to M10, ff_hot
     - 65 uA, 0.23 mW
     - 0.301 mW, with M31 and M32
   * - power of the I_th reference M15, M16, ff_hot
     - 75 uA, 0.27 mW
     - 0.270 mW
   * - power of the buffer, ff_hot
     - 10 uA static in the first stage and 0.08 mW for MCLK
     - 0.176 mW in all, of which 49.6 uW (13.8 uA over both states) is static current of the first stage
   * - total power, ff_hot
     - 1.35 mW static and 0.08 mW switching
     - 1.964 mW

The delay parts are measured on the slowest toggle of each direction at every corner. The conveyor part runs from the toggle until the conveyor's supply current crosses the middle of its two rest values, the N1 part from there until N1 crosses the first-stage threshold, and the buffer part from there until MCLK crosses VDD/2. N1 needs less time than the budget because its capacitance at the threshold is lower and the clamp error is about 1 to 3 mV, not 10 mV. The conveyor part after an R_mtj fall exceeds its budget at ss_hot (1.55 ns), and the first stage draws more static current than budgeted, because M11 and M12 both conduct at the low rest of N1 (27.2 uA at ff_hot in the 1 kohm state, from the operating point of the study). The power exceeds the budget mainly by the conveyor's full replica branch (0.30 mW more) and its bias and start-up devices (0.10 mW), both choices of the conveyor (Current conveyor, Chosen topology), and by the comparator branch (0.07 mW), which also carries the current of M31 and M32. It still leaves 0.54 mW of margin at ff_hot and 0.53 mW at ff_cold, the corner of the highest power.

Layout
------

r2v_comparator and r2v_buffer are generated from their netlisted schematics by ``python -m blocks.r2v.build``, each device group as a primitive with its own guard ring and end dummies. The sink of I_th is one strip of matched cascode stacks at 10 / 1 um, M15 M16 M10 M9 M9 M10 M16 M15, in which M15 meets M16 on N15, M9 meets M10 on N9, and M16 and M10 are interdigitated about VSS (Layout primitives, Arrays and matched devices). Its end dummies sit on ITH. M7 and M8 are finger rows, M8 in an n-well on P7, and so are the swing limiters M31 and M32, each in its own ring. The buffer is one finger row for each of its eight devices. The blocks join their nets by metal 3 trunks over their parts where the tracks allow.

The top cell r2v is generated from the netlisted r2v schematic, whose inner nets appear in the layout as x1_NET, x2_NET and x3_NET. It is one column, from the bottom: the conveyor's NMOS group, its PMOS group and its own-well cascodes M2 and M5 side by side, as in r2v_conveyor (Current conveyor, Layout); then an NMOS group of the comparator and buffer (the sink stacks, M32, M12, M27, M29 and M14 in one row), M8 in its own well, and a PMOS group of M7, M31, M11, M26, M28 and M13 in one row. The comparator's NMOS group offers its nets on metal 2 lines above its ring and its PMOS group on lines below it, so N1 to N4 and MCLK run from one group to the other across the row of M8 only. N1 lies next to the ring and the VSS or VDD line (Layout primitives, Well groups). The picture doc/r2v_layout.svg, of n-well, diffusion, tap, poly and metal 3, is drawn from the built GDS by ``make picture`` (doc/layout_picture.py).

.. list-table:: Areas from ``make`` on commit d58bf6d (signoff run signoff/r2v.toml, part boxes from ``python -m blocks.r2v.build``), every cell passing drc, lvs and pex
   :header-rows: 1

   * - Cell or part
     - Area (um2)
   * - r2v_conveyor
     - 3966.4
   * - r2v_comparator
     - 852.33
   * - r2v_buffer
     - 618.08
   * - r2v
     - 5740.7
   * - in r2v: the conveyor's NMOS group, PMOS group, M2 and M5
     - 2305.8, 878.1, 181.9, 181.9
   * - in r2v: the comparator and buffer NMOS group, M8, PMOS group
     - 567.3, 94.7, 625.8

The area row of the specification (3000 um2) is not met. The parts take 4835.5 um2 as boxes with their rings, trunks and lines, and the rest is the space between the rows of the column, the 2 um between n-wells and the parts that are narrower than the block. The two instances of M3 and M6 in four rows made the conveyor's NMOS group 22.6 um taller than the one-instance pair of the floorplans below. Three floorplans were built before the margins change, each passing drc, lvs, pex and the ring check.

.. list-table:: Floorplans of r2v before the margins change (read figures of ``signoff run`` on the extracted r2v; times in ns, V_mtj in mV)
   :header-rows: 1

   * - Floorplan
     - Area (um2)
     - Wire on N1, N2 to N4 (fF)
     - Slowest delay, 20 samples at tt
     - Highest V_mtj, 1 kohm, 20 samples at tt
   * - every primitive in its own ring, in tiers of two with a channel on each side (with M30)
     - 8447.3
     - 31.6, 23.1 to 34.3
     - 9.85
     - 104.91
   * - one NMOS group and one PMOS group for the whole block, with M2, M5 and M8 between them
     - 4102.3
     - 42.4, 40.2 to 47.0
     - 12.01
     - 131.03
   * - the conveyor's groups, then the comparator and buffer as two groups round M8 (the floorplan that is built)
     - 4633.5
     - 32.7, 28.9 to 36.8
     - 9.79
     - 104.63

.. list-table:: Before and after the built floorplan, without mismatch: the tiered r2v with M30 (.ci/run before this floorplan) / the built floorplan (``make``); times in ns, V_mtj in mV, power in mW
   :header-rows: 1

   * - Corner
     - R_mtj rise to MCLK fall
     - R_mtj fall to MCLK rise
     - Lowest V_mtj, 1 kohm
     - Highest V_mtj, 500 ohm
     - MCLK rise
     - Power
   * - tt
     - 8.10 / 8.38
     - 5.99 / 6.19
     - 90.96 / 90.75
     - 119.08 / 118.52
     - 0.560 / 0.537
     - 1.672 / 1.672
   * - ss_cold
     - 7.56 / 7.83
     - 5.59 / 5.83
     - 91.34 / 91.12
     - 116.08 / 115.55
     - 0.572 / 0.551
     - 1.487 / 1.486
   * - ss_hot
     - 9.05 / 9.35
     - 7.23 / 7.52
     - 89.91 / 89.74
     - 121.96 / 121.37
     - 0.736 / 0.719
     - 1.494 / 1.494
   * - ff_cold
     - 7.62 / 7.92
     - 5.27 / 5.41
     - 92.11 / 91.88
     - 116.60 / 116.05
     - 0.447 / 0.431
     - 1.874 / 1.872
   * - ff_hot
     - 9.50 / 9.90
     - 6.84 / 7.01
     - 91.00 / 90.81
     - 123.38 / 122.76
     - 0.581 / 0.558
     - 1.885 / 1.886
   * - sf_cold
     - 7.55 / 7.80
     - 5.21 / 5.42
     - 91.32 / 91.10
     - 115.87 / 115.33
     - 0.569 / 0.547
     - 1.493 / 1.492
   * - fs_cold
     - 7.24 / 7.50
     - 5.41 / 5.63
     - 91.71 / 91.49
     - 116.34 / 115.81
     - 0.514 / 0.490
     - 1.498 / 1.497

The built floorplan was 0.14 to 0.40 ns slower than the tiered one at every corner, and its clamp lay within 0.6 mV of the tiered one's.

In the second floorplan the nets of the comparator and buffer ran on lines across the whole 39.5 um of the groups and on trunks past the cascodes, so the delay and the clamp rows failed (``signoff sim signoff/r2v.toml read`` on that layout). The built floorplan keeps the lines of N1 to N4 to the 30 to 34 um of the comparator's groups.

The floorplan holds the wire of the comparator and buffer to a parasitic budget, which is a design target of the project. ``python -m arete.parasitics build/extracted/r2v.spice``, which ``make`` runs after ``signoff extract``, reads these figures from the extracted r2v. It sums every capacitor between a piece of the net and another net. Its tests compare the sums with those worked out for a small extracted netlist (tests/cases/parasitics_small.spice). N1, N2, N3, N4 and the coupling of N1 to N2 are judged each on its own. A figure over its budget fails ``make`` unless signoff/pending holds a row arete:parasitics:NET for it (NET is N1, N2, N3, N4 or N1_N2) with its figure and cause, and a listed row whose figure keeps its budget fails too, so that the list holds exactly the excess. A missing, empty or garbled netlist or pending list, a missing cell and a negative capacitance stop the reading with exit 2.

.. list-table:: Parasitic budget, built floorplan (``make`` on commit d58bf6d)
   :header-rows: 1

   * - Parasitic
     - Extracted
     - Budget
   * - wire on N1
     - 42.6 fF
     - 15 fF
   * - wire on each of N2, N3, N4
     - 32.0, 35.0, 39.7 fF
     - 15 fF
   * - coupling N1 to N2
     - 1.9 fF
     - 1 fF

All three are over budget. N1's largest parts are 16.8 fF to VSS and 7.4 fF to VDD, which come from the lines beside it along rows that M31, M32 and the larger sink made longer, 6.9 fF to P7, the drain of M8 and its well in the row between the groups, 3.2 fF to PCASC and 2.1 fF to N9. N2 couples 10.6 fF to N3, and N4 11.3 fF to N3 and 10.8 fF to MCLK, along the lines that run side by side. Holding N1 to 15 fF needs the comparator's drain M9 and the buffer's first stage next to M8, with N1 on a short metal 1 strap, which this library's rows of tracks and lines do not yet draw.

Three more rules of the floorplan are design targets of the project. The block has an aspect ratio of about 1, MCLK is kept on the far side of the block from MTJ, NGATE and VBIAS, with VSS or VDD metal between them, and the matched nets of a group are drawn with equal length and equal via counts on both sides of its centre line. None is met in full. The block measures 40.42 by 142.03 um (Design review, V1). MCLK leaves the buffer in the comparator's groups in the upper part of the column, and MTJ and VBIAS lie in the conveyor's NMOS group at the bottom. NGATE runs up to M5's well, below the start of MCLK's metal 3, with no VSS or VDD metal 2 or metal 3 between them (Design review, V7). Read from the same extracted netlist with ``arete.parasitics.wire`` (capacitors of the subcircuit r2v in build/extracted/r2v.spice after ``make parasitics``), MCLK couples 0.000 fF to MTJ, to NGATE (x1_ngate) and to VBIAS, against 33.09 fF of wire in all, of which 0.45 fF is to N1 and 0.23 fF to PCASC (make on commit d58bf6d). Some matched pairs differ in their contacts, vias and extracted wire (Design review, V8).

Floorplan
---------

``python3 -m blocks.r2v.floorplan --plan NAME`` (blocks/r2v/floorplan.py) lays a floorplan out on paper from the netlisted schematics and the layout rules, with the library's routing grid. A row of fingers is (fingers + dummies) x (L + 0.29 um) + 0.29 um long for each strip, with 0.30 um (difftap.15a) between strips, and W + 1.065 um high plus 0.5 um for every source, drain and gate net on its metal 2 tracks. A compartment is the rows with 0.37 um (difftap.15b) beside the diffusion and 0.11 um beyond the metal 1 above and below. A group stacks shelves, each a row of entries side by side, and an entry is a compartment or a column of compartments (``primitives.column``). Tap straps of 0.29 um lie between shelves and between the parts of a column, and of 0.33 um between the entries of an NMOS shelf, which keeps hvntm.2 and hvdifftap.25 with no margin. Around them come the ring, the n-well enclosure of 0.33 um for PMOS, and a band of metal 2 lines at 0.5 um pitch, 0.39 um beyond the ring, for every net that leaves the group or joins parts that share no x. Rows are stacked 0.6 um apart, and n-wells of neighbouring rows at least 2 um (nwell.8) apart from well edge to well edge, with a band of lines counted where it lies between them. The script also gives the farthest distance from a diffusion to the tap around it, half the smaller side of its compartment, and exits 1 when that passes the 15 um of the kit's latch-up rule LU.3. The plan "built" is the column as ``python -m blocks.r2v.build`` draws it. tests/test_floorplan.py holds every compartment within 0.1 um, every group within 0.25 um and the box within 1 um of the drawn parts (and each within 5 %), and draws a group with a column to compare it as well.

.. list-table:: The built column on paper and as drawn (``python3 -m blocks.r2v.floorplan --plan built`` and ``python -m blocks.r2v.build`` on commit d58bf6d), um and um2
   :header-rows: 1

   * - Group or row
     - Paper
     - Drawn
   * - conveyor NMOS group (clamp and drain cascodes, bias and M25, M23), 10 lines below
     - 39.87 x 57.56 = 2294.9
     - 39.93 x 57.74 = 2305.8
   * - conveyor PMOS group (mirror and M22, M24, M30 and M17), 8 lines below
     - 32.82 x 26.57 = 872.0
     - 32.82 x 26.75 = 878.1
   * - M2 and M5 in their wells
     - 16.49 x 10.97 each
     - 16.49 x 11.03 each
   * - comparator and buffer NMOS group, 8 lines above
     - 38.69 x 14.57 = 563.9
     - 38.75 x 14.64 = 567.3
   * - M8 in its well
     - 8.59 x 10.97
     - 8.59 x 11.03
   * - comparator and buffer PMOS group, 10 lines below
     - 38.10 x 16.36 = 623.3
     - 38.10 x 16.43 = 625.8
   * - r2v
     - 39.87 x 141.40 = 5637.8
     - 40.42 x 142.03 = 5740.7

The device rows by the rule of thumb, fingers and dummies at the finger pitch by the finger width plus 0.9 um, sum to 1923.6 um2, of which the M3, M6 pair takes 737.9 um2. The compartments with their track bands, and the three own-well parts with their rings, sum to 3039.1 um2, over the 3000 um2 of the area row before any ring, strap, line or well spacing is counted, so no arrangement of today's parts meets the row. Of that sum, 915 um2 are the track bands beside the rows, 329 um2 of them in the M3, M6 pair (27.42 x 40.80 um, four rows of two strips with four source and drain tracks each). The farthest diffusion from a tap, 13.71 um, lies in the middle of the same pair, whose compartment has no strap inside, so a pair two fingers a strip wider would break LU.3.

The plan "dense" packs every NMOS part into one group on VSS and every PMOS part on VDD into one group, as shelves with columns, and places M2, M5 and M8 in their wells side by side above them.

.. list-table:: Plan dense (``python3 -m blocks.r2v.floorplan --plan dense``), bottom to top, um and um2
   :header-rows: 1

   * - Group
     - Shelves, bottom to top (an entry in brackets is a column, bottom to top)
     - Box
   * - NMOS on VSS, one p tap ring, 17 lines above
     - the M3, M6 pair, [M19 and M20, the I_th sink, M25], [M14, M29, M27, M12]; the bias mirror, M23, M32
     - 48.36 x 55.16 = 2667.8
   * - PMOS on VDD, one n-well and n tap ring, 14 lines below
     - the mirror M1, M4, then M22, M31, M7, M17; M30, M24, M13; M28, M26, M11
     - 51.42 x 33.65 = 1730.3
   * - own wells, 2 um over the PMOS group's n-well
     - M2 on P1, M5 on P4, M8 on P7, 2 um apart
     - 45.57 x 10.97
   * - r2v
     - aspect ratio 1.99, device rows 36.5 % of the box
     - 51.42 x 102.38 = 5264.6

The nets between the groups run on the lines of both groups, which face each other, and on metal 3 trunks between them. N1 to N4 and MCLK join the NMOS and PMOS groups, and N1 also M8's well, so each takes a line on both groups (48 and 51 um long) and a trunk across the PMOS group. NGATE runs from M5's well down to the M3, M6 pair and M25, PGATE from the mirror and M2 to M19, M22, M7 and M23, PCASC from M17 and M30 to the three own wells, M31 and M18, and MTJ and VBIAS leave the NMOS group. The line bands take 16.3 um of the box's height.

The dense plan was not built. ``floorplan.well_groups_of`` draws a plan's groups with the library's well groups, and the PMOS group comes out within 0.25 um of its paper box (tests/test_floorplan.py). The NMOS group cannot be routed. Every net that leaves the group takes a line over its ring, and the trunks of the clamp's nets cross the shelf above to reach their lines, so the router finds no room over M32 for VDD (listed miss test_dense_plan_nmos_group_routes, Design review, Y1). Two other arrangements of the same parts, tried on the builder, ran out of room for other trunks, x3_N4 with the buffer's NMOS devices in one column and x1_NGATE with M32 in the sink's column and the buffer's NMOS devices in a shelf of their own. r2v is therefore still drawn as the column (Layout, above).

The area row needs the parts and the routing to change, not only the arrangement. On paper, the dense plan with the groups routed over the rows and no lines (``--routed-over``) comes to 4427.5 um2, with every row's tracks drawn over its fingers in place of bands beside them (``--tracks-over``) to 4082.0 um2, and with both to 51.42 x 63.10 um, 3244.9 um2, with the compartments summing to 2124.3 um2. Both are changes of the primitives and the router. Even then the box sits just over the row, and the 2400 um2 design target needs smaller parts, first the clamp devices, which hold 400 um2 of gate at twice the bound of equation (1) (Margins as built). The wire budget is not met by the dense plan either: its lines for N1 to N4 are 99.8 um long against 76.9 um today (Design review, Y3). The area row and arete:floorplan:r2v stay in signoff/pending with these figures.

PCASC capacitor
---------------

PCASC is the gate of the conveyor cascodes M2 and M5 and of the comparator cascode M8, and it is held only by the small diode M17 (1.6 / 1 um) with M18 as its current source. Its settled value follows the R_mtj state by about 0.17 V, because the current of M22 follows PGATE. When N1 swings, M8's gate-drain capacitance and the wire between N1 and PCASC move PCASC, and through M2 and M5 the clamp and the current of M7 with it. M30, a PMOS capacitor of 20 / 2 um in 4 fingers (about 100 fF of gate at tt) with source, drain and body on VDD, now holds PCASC to VDD. It draws no current and keeps PCASC tied to VDD through a supply step.

Four fixes were compared before layout, on the schematic with the kit's models and the wire of the extracted r2v as allowances (28 fF on N1, 2.1 fF from N1 to PCASC and 120 fF on PCASC), at every corner at VDD and VDD +- 0.1 V and over 20 mismatch samples at tt (``python3 study/m8_bias.py``, 287 runs). The table gives the worst value over the 21 corner cases. The clamp gap is the largest difference between a clamp figure of the whole circuit and of the conveyor alone at the same corner and supply.

.. list-table:: Schematic study, worst over the corners at VDD and VDD +- 0.1 V
   :header-rows: 1

   * - Variant
     - Lowest V_mtj, 1 kohm (mV)
     - Highest V_mtj, 500 ohm (mV)
     - Clamp gap (mV)
     - R_mtj rise to MCLK fall (ns)
     - R_mtj fall to MCLK rise (ns)
     - Power (mW)
   * - as built
     - 90.01
     - 122.71
     - 0.19
     - 7.61
     - 6.16
     - 1.929
   * - M8 on a second wide-swing bias branch of its own (M17 and M18 repeated, gate NCASC)
     - 90.01
     - 122.69
     - 0.16
     - 7.66
     - 7.09
     - 1.970
   * - the same with 40 um2 of PMOS gate on M8's bias
     - 90.01
     - 122.69
     - 0.15
     - 7.49
     - 6.29
     - 1.971
   * - PCASC four times stiffer (M17 and M18 four times wider)
     - 90.00
     - 122.68
     - 0.15
     - 7.11
     - 6.08
     - 2.063
   * - PCASC twice as stiff
     - 90.01
     - 122.70
     - 0.17
     - 7.32
     - 6.12
     - 1.968
   * - PCASC held by 100 fF of PMOS gate to VDD (chosen)
     - 89.98
     - 122.72
     - 0.17
     - 7.45
     - 6.09
     - 1.928

On the schematic the comparator moved the clamp by less than 0.2 mV in every variant and over the 20 samples at tt, so the schematic could not rank the fixes by the clamp. That study ran with the model check off. M17 drawn at 6.4 um in 4 fingers stops with "Dsub = -0.0809 is negative" when the models are binned by whole width, and runs under hsa (Design review, U5, and Z4). The variants that add devices draw other mismatch values for every later device, so their samples cannot be compared one by one with those of the circuit as built.

The fixes were therefore also tried on the extracted r2v before M30, with the netlist edited and rerun from signoff's decks. The worst sample was tt sample 13.

.. list-table:: Extracted r2v before M30, edited netlists (V_mtj in mV, delays in ns)
   :header-rows: 1

   * - Netlist
     - tt sample 13, lowest V_mtj 1 kohm
     - tt sample 13, R_mtj rise to MCLK fall
     - ff_hot, R_mtj rise to MCLK fall
   * - as extracted
     - 86.05
     - 9.81
     - 9.67
   * - M8's gates on an ideal copy of PCASC
     - 91.75
     - 8.48
     - 8.65
   * - M17 and M18 four times wider
     - 91.72
     - 8.80
     - 9.16
   * - M17 and M18 twice as wide
     - 91.73
     - 8.83
     -
   * - 100 fF from PCASC to VDD
     - 91.73
     - 8.96
     -
   * - 300 fF from PCASC to VDD
     - 91.67
     - 8.86
     -

Any of them removed the dip of that sample. A bias branch of its own for M8 slows both edges, because its node is held by a small diode alone and M8's gate-drain capacitance moves it (Design review, U1). Stiffer bias branches cost power and widen the L = 5 um bias row. The capacitor costs no power and one row of 4 fingers in the PMOS group, so it was chosen.

With M30 drawn, on the tiered layout of r2v, ``make`` (signoff run signoff/r2v.toml on the extracted cells) gave the clamp of the whole circuit within 0.80 mV of the conveyor's own at every corner. Over the 20 samples at tt the extremes were 98.10, 123.08, 87.00 and 104.91 mV for the whole circuit against 97.41, 121.16, 87.61 and 103.71 mV for the conveyor alone (lowest and highest in the 500 ohm state, lowest and highest in the 1 kohm state), so the gap is 1.92 mV at most. The samples of the two cells are drawn independently, so only their extremes are compared.

.. list-table:: Extracted tiered r2v with M30, clamp of the whole circuit against the 90 to 110 mV design target (``make``)
   :header-rows: 1

   * - Corner
     - Lowest and highest V_mtj (mV)
     - Largest gap to the conveyor alone (mV)
     - Below 90 mV by (mV)
     - Above 110 mV by (mV)
   * - tt
     - 90.96 to 119.08
     - 0.74
     - 0
     - 9.08
   * - ss_cold
     - 91.34 to 116.08
     - 0.76
     - 0
     - 6.08
   * - ss_hot
     - 89.91 to 121.96
     - 0.71
     - 0.09
     - 11.96
   * - ff_cold
     - 92.11 to 116.60
     - 0.80
     - 0
     - 6.60
   * - ff_hot
     - 91.00 to 123.38
     - 0.75
     - 0
     - 13.38
   * - sf_cold
     - 91.32 to 115.87
     - 0.77
     - 0
     - 5.87
   * - fs_cold
     - 91.71 to 116.34
     - 0.76
     - 0
     - 6.34

Every figure above 110 mV is the highest V_mtj in the 500 ohm state, and it lies in the half of the next R_mtj edge that the window takes in (the window runs to the toggle, the midpoint of the edge). There R_mtj has risen by up to 250 ohm within 0.5 ns, less than the 0.4 to 1.7 ns that the conveyor current takes to settle (Budgets, above), so V_mtj rises with R_mtj at the old current. The conveyor alone shows the same excursion (122.63 mV at ff_hot), and with its windows ending at the start of the edge it stayed within 99.2 to 104.9 mV on the first layout (Current conveyor, Sign-off). The excursion is set by the loop's settling time against the edge rate, not by the comparator. The power at ff_hot is 1.885 mW. On the built floorplan, the same comparison gives 0.84 mV at most over the corners (ff_hot), and 1.29 mV at most between the extremes over the 20 samples at tt (122.43 against 121.14 mV, highest V_mtj in the 500 ohm state).

Clamp at the hot corners
------------------------

The highest V_mtj of a 500 ohm window lies at its end, the midpoint of the next R_mtj edge, where R_mtj has risen by 250 ohm in 0.5 ns. The PGATE and NGATE nodes have time constants of 164 and 245 ps at ff_hot (AC runs with the other node held), but the loop takes nanoseconds to settle (19.6 ns to within 1 mV after a whole R_mtj step at ff_hot), so within the half edge M3 works as a source follower with its gate held. ``python3 study/margins_clamp.py --extracted build/extracted/r2v.spice`` compares ways of stiffening the MTJ node on the netlisted schematic of commit d852259. It takes signoff's own decks of the read, conveyor_startup and supply benches (``signoff sim signoff/r2v.toml BENCH --schematic``) with their seeds, edits their cells and reruns them. Every deck carries the wire of the extracted r2v of a CI build of main as capacitors to VSS (N1 32.65, N2 28.86, N3 30.97, N4 36.81 and MTJ 41.19 fF). Added devices are placed after the buffer in r2v, so every other device keeps its mismatch draw. The run made 666 ngspice runs in 410 s, two at once, and its report is study/margins_clamp/report.txt.

.. list-table:: Candidates on the schematic with the extracted wire (V_mtj in mV, delays in ns, power in mW, ``python3 study/margins_clamp.py``)
   :header-rows: 1

   * - Candidate
     - Excursion, ff_hot / ss_cold
     - Steady V_mtj, ff_hot / ss_cold
     - Highest V_mtj 500 ohm, 20 samples at ff_hot / ss_hot
     - Lowest V_mtj 1 kohm, 20 samples at ff_hot / ss_hot
     - Slowest R_mtj rise to MCLK fall, samples at ff_hot / ss_hot
     - Power at ff_hot
     - V_mtj at ss_cold and 2.9 V
     - Added area (um2)
   * - a: as drawn
     - 19.13 / 13.92
     - 103.17 / 100.74
     - 129.74 (4 past 125) / 128.41 (2)
     - 88.37 / 87.30
     - 9.70 / 9.04
     - 1.880
     - 91.80 to 114.57
     - 0
   * - b2: M3 and M6 each 2 x 100 / 1 um, M25 8 / 1 um
     - 16.34 / 11.87
     - 102.47 / 100.56
     - 123.15 / 122.06
     - 90.11 / 89.23
     - 9.56 / 9.00
     - 1.872
     - 93.04 to 112.37
     - 388
   * - b4: M3 and M6 each 4 x 100 / 1 um, M25 8 / 1 um
     - 13.68 / 10.23
     - 102.09 / 100.46
     - 120.30 / 119.27
     - 91.57 / 90.81
     - 9.70 / 9.23
     - 1.867
     - 94.36 to 110.64
     - 1098
   * - b4 with M25 at 2 / 1 um
     - 13.86 / 10.24
     - 104.51 / 100.46
     - 121.71 / 119.29
     - 111.89 / 91.71
     - MCLK stopped in every sample / 9.22
     - 2.091
     - 94.35 to 110.65
     - 1098
   * - c0.5: 0.5 pF, MTJ to VSS
     - 14.05 / 11.53
     - 103.17 / 100.74
     - 124.69 / 123.10
     - 92.70 / 91.71
     - 9.57 / 8.90
     - 1.880
     - 94.65 to 112.16
     - ideal
   * - c1: 1 pF, MTJ to VSS
     - 10.50 / 9.09
     - 103.17 / 100.74
     - 121.02 / 119.36
     - 94.76 / 93.78
     - 9.45 / 8.75
     - 1.879
     - 96.33 to 109.72
     - ideal
   * - c2: 2 pF, MTJ to VSS
     - 6.87 / 6.23
     - 103.17 / 100.74
     - 117.22 / 115.54
     - 96.56 / 94.99
     - 9.18 / 8.48
     - 1.878
     - 97.93 to 106.85
     - ideal
   * - cn: nfet 2 x 80 / 4 um, 16 fingers, gate on MTJ (1.05 pF at ff_hot)
     - 10.19 / 9.70
     - 103.17 / 100.74
     - 120.65 / 119.29
     - 94.87 / 93.74
     - 9.43 / 8.75
     - 1.879
     - 95.89 to 110.33
     - 1029
   * - cp: pfet 2 x 96 / 4 um, 16 fingers, gate on MTJ, well on VSS (0.95 pF)
     - 10.82 / 7.29
     - 103.17 / 100.74
     - 121.33 / 119.35
     - 94.51 / 93.68
     - 9.46 / 8.75
     - 1.879
     - 97.26 to 107.92
     - 1255
   * - cn2: nfet 4 x 80 / 4 um, 32 fingers, gate on MTJ (2.11 pF)
     - 6.62 / 6.89
     - 103.17 / 100.74
     - 116.93 / 115.51
     - 96.64 / 94.98
     - 9.15 / 8.48
     - 1.878
     - 97.55 to 107.52
     - 1823
   * - b2cn: b2 and cn together
     - 9.17 / 8.49
     - 102.47 / 100.56
     - 115.94 / 114.90
     - 95.25 / 94.28
     - 9.34 / 8.76
     - 1.871
     - 96.23 to 108.98
     - 1417

The excursion is the highest V_mtj of the 500 ohm window less V_mtj at the start of the next R_mtj edge, without mismatch. Every run but the one marked gave six MCLK edges for six toggles, the R_mtj fall to MCLK rise stays at 8.25 ns or less, and the clamp at 2.9 V stays within 75 to 125 mV. The area is that of the added device rows by the rules (finger pitch L + 0.29 um, finger width + 0.9 um, two dummies a row) with a ring of their own, and for cp its well. Wider M3 and M6 lower NGATE, and M25 at 2 / 1 um then no longer holds NSTART low at ff_hot, so M23 carries 52 uA in the 1 kohm state and stops MCLK. M25 at 8 / 1 um keeps M23 under 1 nA at ff_hot, ss_cold and 2.9 V. At 0.1 V neither capacitor device has a channel. The nfet gives 862 fF at ss_cold and 1054 fF at ff_hot and sits in the NMOS group on VSS, and the pfet gives 948 to 1570 fF and needs a well of its own. The capacitor goes to VSS, the far end of the MTJ, because a 100 mV supply step in 0.5 ns would drive C dV/dt = 200 uA per pF into MTJ from a capacitor on VDD, as much as the read current.

The follower gives V_mtj a rise of I dR / (1 + (gm + gmbs) R). For the circuit as drawn at ff_hot, M3 carries 206.3 uA with gm = 1.569 mS and gmbs = 0.568 mS, so 206.3 uA x 250 ohm / (1 + 2.137 mS x 750 ohm) = 19.82 mV against 19.13 mV simulated (with gm alone 23.70 mV, so the body effect is part of the follower's stiffness). A capacitor C on MTJ adds a first-order lag to the R_mtj ramp with tau = C (R || 1 / (gm + gmbs)), and the ramp reaches (t - tau (1 - e^(-t / tau))) / t of its value at t = 0.5 ns. For b2cn, tau = 1.054 pF x (750 ohm || 357 ohm) = 255 ps gives 0.562 of the follower's 16.52 mV, or 9.29 mV against 9.17 mV simulated. Every candidate agrees with its calculation within 6 % (report, Calculation). The recommended candidate is b2cn, with M3 and M6 each drawn as two instances of 100 / 1 um, M25 at 8 / 1 um and an nfet capacitor of 2 x 80 / 4 um from MTJ to VSS. It halves the excursion at ff_hot, narrows the spread of the steady V_mtj over the samples (99.77 to 106.51 mV at ff_hot against 99.73 to 109.95 mV), and keeps the highest V_mtj over the samples at 115.94 mV at ff_hot and 114.90 mV at ss_hot, the lowest of all candidates, for 1417 um2. The 2 pF nfet alone takes 1823 um2 for 116.93 mV, and b4 leaves 120.30 mV and M20 with 70 mV of saturation margin at ff_hot. With b2cn the start-up bench settles within 0.019 us and the supply bench shifts an edge by 0.210 ns at most, with no miss, at every corner (0.016 us and 0.209 ns as drawn). A step of R_mtj at ff_hot overshoots PGATE by 23.5 % and NGATE by 8.3 % (21.3 and 6.7 % as drawn), with one crossing of a 2 % band and no ringing. A local loop around M3 was not taken, because a flipped or super source follower sends the change of I_mtj through a shunt device, so the current mirrored to the comparator is no longer I_mtj, and an amplifier on the gate of M3 parts the gates of M3 and M6 and sets the clamp by its own offset. The figures are those of the schematic, on which the circuit as drawn gives 129.74 mV at ff_hot against 127.06 mV on the extracted r2v (below). The built circuit takes b2 without the capacitor (Margins as built, below).

Mismatch at the other corners
-----------------------------

Signoff runs the samples of the locked rows at tt only. With M30 in place, on the tiered layout, the read bench was run outside CI with 20 samples at each of the six other corners (``signoff sim signoff/r2v.toml read --corner CORNER --samples 20 -j 6``, 120 runs on the extracted r2v). Figures in mV and ns are the worst of the 20 samples, with the number of failing samples in parentheses.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest V_mtj, 500 ohm / 1 kohm
     - Highest V_mtj, 500 ohm / 1 kohm
     - R_mtj rise to MCLK fall
     - R_mtj fall to MCLK rise
     - Edge misses
   * - ss_cold
     - 97.46 / 88.46
     - 119.78 / 104.11
     - 9.52
     - 6.43
     - 0
   * - ss_hot
     - 97.94 / 86.77
     - 126.35 (2) / 116.62
     - 10.63 (6)
     - 8.22
     - 0
   * - ff_cold
     - 87.11 / 81.71
     - 122.80 / 104.71
     - 9.81
     - 6.33
     - 3 in one sample
   * - ff_hot
     - 99.38 / 87.83
     - 127.82 (7) / 126.08 (2)
     - 11.30 (11)
     - 7.86
     - 0
   * - sf_cold
     - 97.58 / 88.52
     - 119.44 / 103.88
     - 9.60
     - 6.05
     - 0
   * - fs_cold
     - 97.71 / 88.81
     - 120.16 / 104.60
     - 9.17
     - 6.30
     - 0

Each of the three kinds of failure in the table is kept as an own row with its corner and 20 samples (the rows ending in _mc in signoff/r2v.toml). On the built floorplan before the margins change, which drew other mismatch values, the rows of the highest V_mtj in the 1 kohm state at ff_hot (106.55 mV) and of the edge misses at ff_cold (none) passed and the four others failed, with the figures below (CI runs of commits 7ad24a6 and d97a405). With the margins change every own row ending in _mc passes (Margins as built, below).

.. list-table:: Rows that failed on the built floorplan before the margins change, 20 samples each (CI runs of commits 7ad24a6 and d97a405)
   :header-rows: 1

   * - Row
     - Worst sample
     - Samples past the limit
   * - read_vmtj_500_max_ss_hot_mc
     - 125.60 mV (sample 20)
     - 1
   * - read_vmtj_500_max_ff_hot_mc
     - 127.06 mV (sample 20)
     - 4
   * - read_tp_rise2fall_ss_hot_mc
     - 10.60 ns (sample 14)
     - 4
   * - read_tp_rise2fall_ff_hot_mc
     - 11.40 ns (sample 14)
     - 11

N1 falls with the difference between the copy of I_th and the copy of I_mtj, 25 uA nominally, into about 60 fF of devices and, on the built floorplan, 32.7 fF of wire. The mirror M16, M10 of I_th (5 / 0.5 um each) moves that difference by several uA with mismatch. The highest V_mtj exceeds 125 mV in the half R_mtj edge at the end of the window, where the conveyor current has not yet followed R_mtj. It does not follow the comparator's wire (Wire of the comparator and buffer, below), so it is the conveyor's own excursion with mismatch at the hot corners. At ff_cold sample 9 of the tiered layout, MCLK toggles 17 times after each R_mtj fall and V_mtj falls to 87.1 mV, because the copy of I_th comes close to the copy of I_mtj in that sample.

One mend was tried on the extracted netlists of the tiered layout's failing samples: M15, M16, M9 and M10 at L = 1 um with 5 um fingers, the same W/L with four times the gate area. It removed the oscillation at ff_cold sample 9, brought the highest V_mtj under 125 mV in ff_hot samples 1, 2 and 18 and ss_hot sample 18, and shortened the R_mtj rise to MCLK fall of ff_hot sample 18 from 11.30 to 10.20 ns. It also lengthened the R_mtj fall to MCLK rise without mismatch from 7.23 to 9.39 ns at ss_hot and from 5.99 to 8.16 ns at tt, so it was not taken. The margin of the delay depends on the wire of N1 to N4, which the built floorplan carries over its 15 fF budget (Wire of the comparator and buffer, below), and the mirror is to be enlarged together with a shorter N1.

On the built floorplan the three cold corners whose samples are not own rows were run again outside CI (``signoff sim signoff/r2v.toml read --corner CORNER --samples 20 -j 2 --out DIR`` for ss_cold, sf_cold and fs_cold, 60 runs on the extracted r2v). Every sample meets every read row there, with six MCLK edges for six toggles. Figures are the worst of the 20 samples, in mV, ns and mW.

.. list-table:: The built floorplan, 20 samples at each of three corners
   :header-rows: 1

   * - Corner
     - Lowest V_mtj, 500 ohm / 1 kohm
     - Highest V_mtj, 500 ohm / 1 kohm
     - R_mtj rise to MCLK fall
     - R_mtj fall to MCLK rise
     - Power
     - Edge misses
   * - ss_cold
     - 96.52 / 87.83
     - 119.18 / 103.82
     - 9.41
     - 6.87
     - 1.539
     - 0
   * - sf_cold
     - 96.57 / 87.81
     - 118.93 / 103.73
     - 9.49
     - 6.42
     - 1.545
     - 0
   * - fs_cold
     - 96.78 / 88.17
     - 119.47 / 104.18
     - 9.07
     - 6.70
     - 1.552
     - 0

The slowest R_mtj rise to MCLK fall is sample 12 at all three corners, as at tt, with 0.5 to 0.9 ns left to the 10 ns limit.

N1 edge at the hot corners
--------------------------

The slower delay at the hot corners is the R_mtj rise to MCLK fall, in which N1 falls from its high rest with the copy of I_th less the copy of I_mtj, about 25 uA. At the high rest M7 and M8 are in triode, so P7 follows N1 down, and the gate-drain capacitance of M8 pulls PCASC and with it P7 further down. The charge that P7 gives up passes through M8 into N1 and slows the edge. The design target of the project is 9 ns for both delays at every corner and over 20 mismatch samples at tt, ss_hot and ff_hot, inside the 10 ns of the specification.

``python3 study/margins_edge.py --decks --extracted build/extracted/r2v.spice --extracted-runs build/signoff/r2v/spec/read`` compares changes of the comparator and the first stage on signoff's read decks of the netlisted schematic (``signoff sim signoff/r2v.toml read --schematic``, with 20 samples at ss_hot and ff_hot, every corner, and ss_cold at 2.9 V, and for a, c2, f1 and g2 also 20 samples at each of the other five corners). Every transistor is given the junction areas of its symbol, and the extracted wire of N1, N2, N3, N4 and MTJ is added as capacitors to VSS (32.65, 28.86, 30.97, 36.81 and 41.19 fF, summed as ``python -m arete.parasitics`` sums them). A candidate edits the cells file, and for a new scale the I_th source, and each deck is run again with ngspice under its own seed and with the model check on. The figures come from the extracted r2v and the extracted read decks of the CI run of commit d97a405, and the run made 2022 ngspice runs in 2345 s, two at once. Its report is study/margins_edge/report.txt, and its deck edits and measurements are tested in tests/test_margins_edge.py with cut-down cells and extracted netlists in tests/cases and waveforms known by construction. Delays are in ns, as the worst of 20 samples with the number of samples above 9 ns in parentheses. The device rows are counted with a finger pitch of L + 0.29 um, the finger width plus 0.9 um and two dummies a row. Every added device joins an existing group, so no candidate needs a ring of its own. Every run gave one MCLK edge for every toggle.

.. list-table:: Candidates on the schematic with the extracted wire (``python3 study/margins_edge.py``)
   :header-rows: 1

   * - Candidate
     - R_mtj rise to MCLK fall, ss_hot / ff_hot
     - R_mtj fall to MCLK rise, ss_hot / ff_hot
     - Slowest at the corners without mismatch, both delays
     - Both delays, ss_cold at 2.9 V
     - Power, ff_hot (mW)
     - Device rows (um2)
   * - a, as drawn
     - 9.22 (2) / 9.85 (8)
     - 7.84 (0) / 7.58 (0)
     - 8.29 / 7.19
     - 6.68 / 5.80
     - 1.882
     - 0
   * - b1, M10 and M16 at 10 / 1 um in 2 fingers
     - 8.97 (0) / 9.74 (8)
     - 8.81 (0) / 8.49 (0)
     - 8.39 / 7.95
     - 6.64 / 6.72
     - 1.881
     - +39.4
   * - b2, M10 and M16 at 20 / 2 um in 4 fingers
     - 9.04 (1) / 9.85 (6)
     - 9.47 (2) / 9.17 (1)
     - 8.40 / 8.44
     - 6.66 / 7.31
     - 1.882
     - +140.6
   * - b3, M9 and M15 at 10 / 1 um in 2 fingers
     - 9.52 (6) / 10.13 (8)
     - 9.21 (1) / 8.84 (0)
     - 8.56 / 8.37
     - 7.11 / 7.11
     - 1.883
     - +39.4
   * - b4, M9 and M15 at 20 / 2 um in 4 fingers
     - 10.35 (9) / 10.58 (9)
     - 15.06 (20) / 13.91 (20)
     - 8.94 / 13.13
     - 8.24 / 12.68
     - 1.895
     - +140.6
   * - c1, M11 at 1.5 / 0.5 um, threshold at the middle of the swing at ff_hot
     - 9.87 (8) / 10.54 (9)
     - 7.65 (0) / 7.24 (0)
     - 8.87 / 7.02
     - 7.13 / 5.69
     - 1.881
     - -2.4
   * - c2, M11 at 7.5 / 0.5 um in 3 fingers, delays balanced at ff_hot
     - 8.31 (0) / 8.66 (0)
     - 8.52 (0) / 8.67 (0)
     - 7.31 / 7.80
     - 6.14 / 6.24
     - 1.888
     - +5.4
   * - d1, M8 at 42.75 um in 6 fingers
     - 8.43 (0) / 8.84 (0)
     - 8.06 (0) / 7.62 (0)
     - 7.49 / 7.38
     - 6.18 / 5.90
     - 1.878
     - -12.7
   * - d2, M8 at 28.5 um in 4 fingers
     - 7.56 (0) / 7.77 (0)
     - 8.72 (0) / 7.85 (0)
     - 6.64 / 7.97
     - 5.62 / 6.23
     - 1.874
     - -25.4
   * - d3, M8 at 14.25 um in 2 fingers
     - 6.42 (0) / 6.49 (0)
     - 13.61 (20) / 9.26 (3)
     - 5.64 / 11.66
     - 4.89 / 8.28
     - 1.870
     - -38.0
   * - e1, 3/4 scale: M31 and M32 repeat M7 and M8 at 28.5 um, M9, M10, M15 and M16 at 7.5 um in 3 fingers, I_th 112.5 uA
     - 8.66 (0) / 9.46 (4)
     - 7.64 (0) / 7.22 (0)
     - 8.14 / 7.01
     - 6.24 / 5.57
     - 2.140
     - +86.8
   * - e2, full scale: M31 and M32 at 57 um, the I_th mirror at 10 um in 4 fingers, I_th 150 uA
     - 8.77 (0) / 9.74 (6)
     - 7.73 (0) / 7.15 (0)
     - 8.30 / 7.10
     - 6.11 / 5.61
     - 2.406
     - +148.3
   * - f1, high clamp M31: PMOS of 7.125 / 0.5 um, source N1, gate PCASC, drain VSS
     - 7.93 (0) / 8.10 (0)
     - 8.03 (0) / 7.82 (0)
     - 6.84 / 7.36
     - 6.00 / 5.95
     - 1.913
     - +19.0
   * - f2, low clamp M32: NMOS of 1 / 0.5 um, source N1, gate ITH, drain VDD
     - 9.35 (3) / 9.88 (8)
     - 6.35 (0) / 6.38 (0)
     - 8.34 / 5.86
     - 7.04 / 4.32
     - 1.932
     - +4.5
   * - f3, both clamps
     - 8.07 (0) / 8.17 (0)
     - 6.53 (0) / 6.60 (0)
     - 6.95 / 5.96
     - 6.34 / 4.39
     - 1.965
     - +23.5
   * - g1, both clamps and M11 at 5 / 0.5 um in 2 fingers
     - 7.26 (0) / 7.22 (0)
     - 6.90 (0) / 7.20 (0)
     - 6.24 / 6.46
     - 5.66 / 4.59
     - 1.968
     - +26.2
   * - g2, g1 and M8 at 42.75 um in 6 fingers
     - 6.80 (0) / 6.68 (0)
     - 7.11 (0) / 7.28 (0)
     - 5.88 / 6.51
     - 5.36 / 4.67
     - 1.965
     - +13.5
   * - g3, c2 and b1
     - 8.09 (0) / 8.59 (0)
     - 9.56 (2) / 9.65 (3)
     - 7.41 / 8.58
     - 6.12 / 7.24
     - 1.888
     - +44.8

The schematic decks read 1.61 ns under the extracted r2v for the R_mtj rise to MCLK fall at ff_hot (8.29 against 9.90 ns) and within 0.33 ns for the other delay. The wire of P7 (47.33 fF in the extracted r2v, to VSS, N1, VDD, PCASC and PGATE) takes 0.88 ns of the gap, as a run with it added to VSS shows (9.17 ns). With N1 to N4 at their 15 fF budget instead, the slowest hot sample takes 8.31 ns as drawn, 7.54 ns with c2, 6.80 ns with f1 and 6.14 ns with g2. The same study therefore ran its candidates c2, f1 and g2 on signoff's extracted read decks of that CI run, with each finger of a changed device scaled to the new size and the added devices placed at the end of r2v, so that the other devices keep their mismatch draws (the V_mtj extremes stay within 0.01 mV of the decks' own logs). Three of those decks, run unchanged under the study's runner, gave the figures of their own logs to the picosecond. The wire of the added devices is not in these figures.

.. list-table:: The extracted r2v of the CI run of commit d97a405 with the candidates' changes (``python3 study/margins_edge.py``), worst of 20 samples with the number above 10 ns in parentheses
   :header-rows: 1

   * - Netlist
     - R_mtj rise to MCLK fall, ss_hot / ff_hot
     - R_mtj fall to MCLK rise, ss_hot / ff_hot
     - Slowest at the corners without mismatch, both delays
     - Power, ff_hot (mW)
   * - as extracted
     - 10.60 (4) / 11.40 (11)
     - 8.63 (0) / 8.17 (0)
     - 9.90 / 7.52
     - 1.886
   * - c2
     - 9.75 (0) / 10.27 (3)
     - 9.29 (0) / 9.17 (0)
     - 8.92 / 8.09
     - 1.890
   * - f1
     - 8.82 (0) / 9.06 (0)
     - 8.83 (0) / 8.39 (0)
     - 7.97 / 7.70
     - 1.922
   * - g2
     - 7.69 (0) / 7.60 (0)
     - 7.92 (0) / 7.91 (0)
     - 6.93 / 6.77
     - 1.970

The N1 part of the slow edge follows from the charge that it moves. From 50 mV off its high rest to the first-stage threshold, t = (C_N1 dV + C_P7 dV_P7 + C_N9 dV_N9) / I_slew, with the device capacitances of operating points with N1 held at six levels over that span, the 32.65 fF of wire on N1, the moves of P7 and N9 up to the crossing in the transient, and I_slew the copy of I_mtj in M7 less the copy of I_th in M9. As drawn at ff_hot, 72.0 fF over 1.340 V on N1 and 76.0 fF over 0.660 V on P7 at 25.22 uA give 5.83 ns against 5.71 ns in the transient. With g2 the high clamp holds N1 at 3.09 V and the wider M11 raises the threshold to 2.25 V, so 66.4 fF over 0.794 V and 65.0 fF over 0.339 V at 24.64 uA give 3.04 ns against 3.40 ns. At ss_hot the two agree within 10.4 %. For the rising N1 the calculation reads 16 to 28 % short, because after an R_mtj fall the copy of I_mtj in M7 needs 3.0 to 3.4 ns at the hot corners to go 90 % of the way to its highest value, while the operating points take the settled copy. The study recommends g2. Of the three candidates run on the extracted r2v it is the only one that holds both delays under 9 ns, with 1.08 ns to spare over the 40 hot samples, 7.17 ns at most over the samples at tt (9.79 ns as extracted) and 6.95 ns over those at ff_cold, at a cost of 0.08 mW and 13.5 um2 of device rows, and its clamps take their levels from PCASC and ITH, so no bias is added. The larger I_th mirror raises N15 (by 56 mV at ss_hot with b1), lowers the low rest of N1 (from 0.330 to 0.248 V) and slows the other edge, and it leaves the slowest ff_hot sample within 0.11 ns of the drawn one, so the mirror is not the main cause of the spread there. The larger scales cost 0.26 and 0.52 mW and take at most 0.56 ns off the slowest hot sample. On the extracted r2v the wider M11 alone leaves 3 of the 20 ff_hot samples above 10 ns, and the high clamp alone 2 above 9 ns. With g2 the low rest of N1 rises to 1.0 to 1.2 V, and the first-stage threshold lies 0.47 V above it at ss_cold, the narrowest corner. The study did not run the supply bench, the long 1 kohm hold or the 3 dB frequency with g2. They were run on the built change (Margins as built, below; Long 1 kohm hold; 3 dB frequency). M10 and M16 at another length than M9 and M15 would need a stack of two lengths, which cascode_stack_part does not draw. The built circuit takes g2 with the whole sink at 10 / 1 um (Margins as built, below).

Margins as built
----------------

The built circuit takes the clamp study's b2 and the edge study's g2 with one more change. M3 and M6 are drawn at twice the bound of equation (1) with its margin, as two instances of 100 / 1 um each (Current conveyor, Sizing), and M25 at 8 / 1 um in 2 fingers, so that NSTART stays low with the lower NGATE. The capacitor on MTJ is left out, because its 1029 um2 of rows and ring would break the area row on any floorplan (Design review, W3). The comparator has the swing limiters M31 and M32, M8 at 42.75 / 0.5 um in 6 fingers and the first stage's M11 at 5 / 0.5 um in 2 fingers, as in g2. The sink of I_th, M9, M10, M15 and M16, is 10 / 1 um in 2 fingers each, the same W/L as before with four times the gate area, because with g2 built one mismatch sample whose copy of I_th came close to the copy of I_mtj took 10.66 ns at tt (Design review, X1).

.. list-table:: Swing limiters of N1
   :header-rows: 1

   * - Device
     - Type
     - W / L (um)
     - Gate, source, drain, body
     - Conducts when
   * - M31
     - p
     - 7.125 / 0.5, 1 finger
     - PCASC, N1, VSS, VDD
     - N1 rises past PCASC + abs(V_TP), and then carries the copy of I_mtj less the copy of I_th to VSS
   * - M32
     - n
     - 1 / 0.5, 1 finger
     - ITH, N1, VDD, VSS
     - N1 falls below V(ITH) - V_TN, and then supplies the copy of I_th less the copy of I_mtj from VDD

The limiters hold N1 away from both rails, so that each edge of N1 starts closer to the first-stage threshold. The low limit follows the diode stack at ITH. A low limit on PCASC, which follows VDD, lay lower at the 3.0 V corners and made the R_mtj fall to MCLK rise at ss_hot 1.3 ns longer (Design review, X2). At each rest a limiter carries the difference of the two copies, about 25 uA, which M7 and M8 or the sink shed before by leaving saturation, so the supply current rises.

.. list-table:: Read figures of the built change on the extracted r2v (signoff run signoff/r2v.toml in ``make`` on commit d58bf6d), before it in parentheses (CI run of commit 7ad24a6); times in ns, V_mtj in mV, power in mW
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_hot
   * - R_mtj rise to MCLK fall, without mismatch
     - 7.15 (8.38)
     - 7.91 (9.35)
     - 7.67 (9.90)
   * - R_mtj fall to MCLK rise, without mismatch
     - 6.03 (6.19)
     - 7.48 (7.52)
     - 7.40 (7.01)
   * - R_mtj rise to MCLK fall, slowest of 20 samples
     - 7.98 (9.79)
     - 8.61 (10.60)
     - 8.49 (11.40)
   * - R_mtj fall to MCLK rise, slowest of 20 samples
     - 7.05 (7.29)
     - 8.57
     - 8.62
   * - highest V_mtj 500 ohm, without mismatch
     - 115.27 (118.52)
     - 117.35 (121.37)
     - 118.54 (122.76)
   * - highest V_mtj 500 ohm, 20 samples
     - 117.21 (122.43)
     - 119.30 (125.60)
     - 120.48 (127.06)
   * - lowest V_mtj 1 kohm, 20 samples
     - 90.34 (87.34)
     - 89.58
     - 90.40
   * - power, without mismatch
     - 1.768 (1.672)
     - 1.565 (1.494)
     - 1.998 (1.886)

Every row of the specification and every own row passes but the area (Layout, above). Both delays stay under the 9 ns design target at every corner and in every sample, and the highest V_mtj over the samples at ff_hot misses the 120 mV target by 0.48 mV. A second draw of samples outside CI (``signoff sim signoff/r2v.toml read --corner tt,ss_hot,ff_hot --samples 20 --seed 1000 -j 8`` on the extracted r2v of the same build, 63 runs) gave at most 8.77 ns (R_mtj rise to MCLK fall, ss_hot), 8.57 ns (R_mtj fall to MCLK rise, ff_hot) and 121.34 mV (ff_hot), with every edge present. The power rises by about 0.1 mW, mostly by the limiters' current, and stays 0.5 mW under the 2.5 mW limit.

At ff_hot without mismatch the highest V_mtj of the 500 ohm windows lies 16.64 mV over their lowest (118.54 and 101.90 mV), which stands in for the steady value, against 16.52 mV by the follower calculation of the clamp study for M3 and M6 twice as wide (Clamp at the hot corners, above). The faster N1 edge follows from the shorter swing. In the edge study's calculation for g2 at ff_hot the falling N1 moves 0.79 V from 50 mV off its rest to the threshold, where it moved 1.34 V as drawn before (N1 edge at the hot corners, above).

Wire of the comparator and buffer
---------------------------------

Before the margins change, the delay rows of the hot samples depended on the wire of N1 to N4, which the built floorplan carries over its budget (Layout, above). ``python3 study/wire_scaling.py --runs DIR --decks DECK ... --variant NAME NET=FF ...`` scales every capacitor of the extracted r2v between a chosen net and another net so that the net's wire comes to a target, leaves resistors and devices alone, and runs signoff's read decks with the scaled netlist. It was run on the 40 decks of ss_hot and ff_hot samples of the CI run of 23 December 2026 (commit 715b90f), 80 runs. Times are in ns, V_mtj in mV.

.. list-table::
   :header-rows: 1

   * - Wire
     - Slowest R_mtj rise to MCLK fall (sample)
     - Samples above 10 ns, of 40
     - Highest V_mtj, 500 ohm
   * - as built before the margins change (N1 32.65 fF, N2 to N4 28.86 to 36.81 fF)
     - 11.40 (ff_hot 14)
     - 15
     - 127.06
   * - N1 at 15 fF
     - 10.35 (ff_hot 14)
     - 4
     - 127.06
   * - N1, N2, N3 and N4 each at 15 fF
     - 9.97 (ff_hot 14)
     - 0
     - 127.06

N1 alone at its budget does not bring the hot samples under 10 ns. With all four nets at their budget every sample passes, with 35 ps left at ff_hot sample 14. The highest V_mtj moves by less than 0.01 mV in every variant. A variant stands in for a shorter route, not for a redrawn one, because the wire resistance is kept. The scaling is tested in tests/test_study.py against sums worked out for the small extracted netlist of tests/cases.

Read bench
----------

The testbench tb_read holds the top cell r2v and is the bench ``read`` of signoff/r2v.toml, so its rows are judged on the extracted r2v with wire resistance. R_mtj is a B source between MTJ and VSS that toggles between 500 ohm and 1 kohm every 50 ns with 1 ns linear edges, starting in the 500 ohm state. V_bias is 0.1 V, an ideal 75 uA source from VDD feeds ITH, and MCLK drives 600 fF. The transient runs 350 ns with KLU and reltol = 1e-4, which holds six toggles (three of each direction) at 50 to 300 ns. A toggle is the midpoint of the R_mtj edge. The control script prints its figures only when the transient reached 350 ns.

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is measured
   * - read.vmtj_500_min_mv, read.vmtj_500_max_mv, read.vmtj_1k_min_mv, read.vmtj_1k_max_mv
     - least and greatest v(mtj) over the three windows of each state, each from 10 ns after a toggle to the next toggle. The PWL of STATE has a time point at every window start and every toggle, so the ends of each window are simulated points.
   * - read.tp_rise2fall_ns, read.tp_fall2rise_ns
     - toggle to the first MCLK crossing of VDD/2 in the opposite direction before the next toggle, largest over the toggles of that direction. A missing edge gives 350 ns, the run length.
   * - read.mclk_rise_ns, read.mclk_fall_ns
     - 10 to 90 % (90 to 10 %) of VDD on the first such edge after each toggle, largest over the run, 350 ns where an edge is missing
   * - read.power_mw
     - mean of -v(vdd) i(vdd) over the three whole periods from 50 to 350 ns, I_th source included
   * - read.mclk_edge_misses
     - toggles after which MCLK does not cross VDD/2 exactly once, in the opposite direction, before the next toggle, and one more for any crossing before the first toggle

Crossings are interpolated linearly between neighbouring time points. The clamp figures come from v(mtj) alone, so they print whatever MCLK does (Design review, T3). The own rows read_edge_misses (every corner) and read_edge_misses_samples (20 samples at tt) bar any miss, and the own rows ending in _corners judge the clamp and delay figures at every corner, because signoff runs the samples of a locked row only at tt.

The bench's measurements are tested with stand-ins for r2v in tests/cases/ whose V_mtj, MCLK and supply current are known by construction (tests/test_benches.py). They cover nominal values, values just past and just within every limit, the worst toggle first and last in the run, MCLK stuck low and with its sense swapped (six misses, every delay and edge 350 ns, clamp figures printed), two glitches (two misses), a V_mtj ramp through a window start, and a circuit that ngspice cannot solve, which prints no figure.

With 0.2 ns steps and the default tolerances, the MCLK edges of the first extracted r2v layout at tt read 0.563 and 0.554 ns, against 0.511 and 0.483 ns with 0.05 ns steps. With reltol = 1e-4 and 0.2 ns steps they read 0.513 and 0.484 ns, and the delays agree with the 0.05 ns run within 6 ps, at 15 s per run against 41 s (single ngspice runs of that layout at tt, timed on one core).

Extracted read figures
----------------------

The figures below come from ``signoff run signoff/r2v.toml`` on the extracted r2v in ``make`` on commit d58bf6d, with the margins change (Margins as built, above), beside ``signoff sim signoff/r2v.toml read --schematic`` on the netlisted schematic of the same commit, which has no wire and no junction areas. Times are in ns, V_mtj in mV and power in mW. Every run gave six MCLK edges for six toggles (read_edge_misses 0 at every corner and in every sample).

.. list-table:: Extracted r2v at every corner, schematic in parentheses
   :header-rows: 1

   * - Corner
     - V_mtj 500 ohm
     - V_mtj 1 kohm
     - R_mtj rise to MCLK fall
     - R_mtj fall to MCLK rise
     - MCLK rise
     - MCLK fall
     - Power
   * - tt
     - 100.63 to 115.27 (101.19 to 115.22)
     - 92.54 to 100.92 (92.52 to 101.21)
     - 7.15 (3.64)
     - 6.03 (3.74)
     - 0.554 (0.382)
     - 0.436 (0.287)
     - 1.768 (1.744)
   * - ss_cold
     - 99.98 to 112.87 (100.55 to 112.51)
     - 92.78 to 100.36 (92.99 to 100.68)
     - 7.36 (3.55)
     - 5.23 (3.13)
     - 0.569 (0.391)
     - 0.430 (0.275)
     - 1.565 (1.548)
   * - ss_hot
     - 100.72 to 117.35 (101.32 to 118.01)
     - 91.93 to 101.00 (91.60 to 101.36)
     - 7.91 (4.12)
     - 7.48 (4.66)
     - 0.731 (0.534)
     - 0.581 (0.405)
     - 1.565 (1.548)
   * - ff_cold
     - 100.67 to 113.37 (101.21 to 112.82)
     - 93.31 to 100.92 (93.59 to 101.19)
     - 6.79 (3.36)
     - 5.29 (3.27)
     - 0.445 (0.285)
     - 0.357 (0.226)
     - 1.999 (1.969)
   * - ff_hot
     - 101.90 to 118.54 (102.45 to 118.97)
     - 92.79 to 101.96 (92.54 to 102.27)
     - 7.67 (4.10)
     - 7.39 (4.66)
     - 0.583 (0.401)
     - 0.482 (0.324)
     - 1.998 (1.962)
   * - sf_cold
     - 100.02 to 112.84 (100.59 to 112.37)
     - 92.69 to 100.34 (92.99 to 100.64)
     - 7.49 (3.62)
     - 4.57 (2.73)
     - 0.561 (0.392)
     - 0.401 (0.253)
     - 1.592 (1.574)
   * - fs_cold
     - 100.20 to 113.02 (100.74 to 112.64)
     - 93.07 to 100.62 (93.23 to 100.91)
     - 6.59 (3.26)
     - 5.20 (3.18)
     - 0.511 (0.344)
     - 0.423 (0.275)
     - 1.576 (1.559)
   * - limit
     - 75 to 125
     - 75 to 125
     - 10
     - 10
     - 1
     - 1
     - 2.5

.. list-table:: 20 mismatch samples at tt (seeds of signoff's samples 1 to 20), extracted r2v, schematic in parentheses
   :header-rows: 1

   * - Figure
     - Least
     - Greatest
   * - V_mtj 500 ohm, lowest and highest
     - 98.38 (98.53)
     - 117.21 (119.65)
   * - V_mtj 1 kohm, lowest and highest
     - 90.34 (89.90)
     - 102.68 (105.63)
   * - R_mtj rise to MCLK fall
     - 6.04 (3.25)
     - 7.98 (4.28)
   * - R_mtj fall to MCLK rise
     - 5.50 (3.17)
     - 7.05 (4.28)
   * - MCLK rise
     - 0.552 (0.381)
     - 0.558 (0.384)
   * - MCLK fall
     - 0.435 (0.286)
     - 0.439 (0.288)
   * - power
     - 1.708 (1.687)
     - 1.804 (1.839)

Every read row of the specification passes at every corner and over the samples at tt, and so do the own rows of mismatch at ss_hot, ff_hot and ff_cold (Margins as built, above). The narrowest are the slowest delay without mismatch, 7.91 ns against 10 ns (R_mtj rise to MCLK fall, ss_hot), and the highest V_mtj, 118.54 mV without mismatch (ff_hot) and 117.21 mV over the samples at tt, against 125 mV.

The lowest V_mtj in the 1 kohm state is 91.93 mV (ss_hot) without mismatch and 90.34 mV over the samples at tt. When N1 falls, the drain of M8 pulls PCASC, and with it the conveyor cascodes, which took V_mtj down to 74.46 mV at the start of the 1 kohm window on the first layout (tt sample 7, Design review, T4). PCASC is held by M30 (PCASC capacitor, above).

The R_mtj rise to MCLK fall is 3.3 to 3.9 ns longer than on the schematic at every corner, and the R_mtj fall to MCLK rise 1.8 to 2.8 ns longer. The extracted wire on N1 (42.6 fF) and on N2 to N4 (32.0 to 39.7 fF) takes most of it (Layout, above). The MCLK edges and the power hold with margin, the power at 1.999 mW at ff_cold against 2.5 mW.

Undersized M3 fault
-------------------

tests/faults/undersized_m3.patch is a deliberate test bug that halves M3 (both instances at 50 um in 8 fingers, 100 um in all) and leaves M6 at 2 x 100 um. It is planted by signoff's faults check in two entries, undersized_m3_500 (fails = "spec:vmtj_500_min") and undersized_m3_1k (fails = "spec:vmtj_1k_min"), each rebuilt with ``make netlists benches layouts``. The sizing check of ``make build`` would refuse the patched schematic, and it is not part of that build, so the layout is drawn from the patched schematic and LVS still passes. The common-centroid pair takes a finger count for each device, so each instance of M3 is drawn as two strips of 4 fingers against two of 8 for each instance of M6.

The square-law calculation in the header of the patch gives 56.1 mV (500 ohm) and 66.3 mV (1 kohm). The conveyor bench on the patched schematic at tt (``signoff sim signoff/r2v.toml conveyor read --schematic --corner tt --samples 0`` on a patched copy of commit d58bf6d) gave 62.87 to 75.07 mV and 61.34 to 69.00 mV, and tb_read on the same schematic 62.87 to 75.13 mV and 61.31 to 69.00 mV with MCLK stopped (every delay 350 ns). In the faults check of ``make`` on commit d58bf6d, the patched extracted r2v gave 59.86 to 64.19 mV for the lowest V_mtj in the 500 ohm state and 58.75 to 63.15 mV in the 1 kohm state over the 20 samples at tt, with every clamp figure printed, and both undersized_m3_500 and undersized_m3_1k are caught.

Supply step
-----------

The testbench tb_supply holds r2v under the read conditions of tb_read and is the bench ``supply`` of signoff/r2v.toml. Its supply steps by 100 mV down or up in 0.5 ns and holds the new value to the end of the run. One deck runs 13 transients of 130 ns in turn: one without a step, and one for each step direction starting at the R_mtj rise at 50 ns or the R_mtj fall at 100 ns, or 2 or 5 ns after it. Each MCLK crossing is taken where MCLK passes half of the supply of its own moment. The shift of a case is its MCLK edge after the stepped toggle less the same edge of the unstepped run, and supply.edge_shift_ns is the largest magnitude over the 12 cases. A missing edge is taken at 130 ns, and a shift to or from a missing edge counts as 130 ns. The own row supply_edge_misses counts, over all 13 runs, the windows in which MCLK does not cross exactly once in the right direction after each of the two toggles, and any crossing before the first toggle.

Thirteen transients of 130 ns in one deck took 77 s on one core at tt, against 13 separate decks or two copies of the circuit in one deck, which would load the extracted netlist 13 times or double it. The bench is tested with stand-ins whose MCLK edges move with the supply by a known number of nanoseconds per volt (tests/test_benches.py): 0.3 and 0.7 ns in both orders, a shift of one sign only, 1.01 and 0.99 ns around the limit, a glitch in three runs, MCLK stuck low and a circuit that ngspice cannot solve. One case, a step down 2 ns after the R_mtj fall at ss_cold on the schematic, is compared with a deck of two copies of r2v, one of them on the stepped supply, whose MCLK crossings are taken in Python. The two agree within 10 ps.

.. list-table:: Shift of every case at ss_hot, the worst corner, on the extracted r2v (ns, ``make``)
   :header-rows: 1

   * - Step
     - At the R_mtj rise
     - 2 ns after it
     - 5 ns after it
     - At the R_mtj fall
     - 2 ns after it
     - 5 ns after it
   * - 100 mV down
     - -0.163
     - -0.263
     - -0.193
     - 0.417
     - 0.500
     - 0.176
   * - 100 mV up
     - 0.164
     - 0.261
     - 0.253
     - -0.401
     - -0.458
     - -0.145

.. list-table:: Largest shift at every corner (ns, ``make``), with 0 edge misses
   :header-rows: 1

   * - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - sf_cold
     - fs_cold
   * - 0.389
     - 0.449
     - 0.500
     - 0.321
     - 0.423
     - 0.394
     - 0.422

The largest shift comes from a step down 2 ns after the R_mtj fall at every corner but ff_hot, where it comes from a step up 5 ns after the R_mtj rise. The schematic study gave 0.171 ns at most at ss_cold, for the same case (Results, above). The extracted r2v gives 0.449 ns there. On the tiered layout the same bench gave 0.477 ns at most (ss_hot, ``signoff sim signoff/r2v.toml supply``).

The 3.0 V corners were also read with the supply stepped down to 2.9 V at 40 ns, before the first toggle, and held for the rest of the 350 ns read run (``python3 study/supply_low.py``), on signoff's extracted read decks of the CI run of 23 December 2026 (commit 715b90f, the built floorplan) and, before it, of ``make`` with the tiered layout. Every run gave six MCLK edges for six toggles.

.. list-table:: Reads at 2.9 V, built floorplan / tiered layout, V_mtj in mV and delays in ns
   :header-rows: 1

   * - Corner
     - V_mtj, 500 ohm
     - V_mtj, 1 kohm
     - R_mtj rise to MCLK fall
     - R_mtj fall to MCLK rise
   * - ss_cold
     - 99.94 to 115.45 / 100.42 to 115.98
     - 91.02 to 100.41 / 91.24 to 100.64
     - 7.84 / 7.57
     - 5.88 / 5.63
   * - ss_hot
     - 100.86 to 121.22 / 101.38 to 121.82
     - 89.65 to 101.17 / 89.81 to 101.34
     - 9.32 / 9.01
     - 7.57 / 7.27
   * - sf_cold
     - 99.98 to 115.24 / 100.47 to 115.77
     - 91.01 to 100.35 / 91.23 to 100.59
     - 7.79 / 7.54
     - 5.44 / 5.23
   * - fs_cold
     - 100.24 to 115.70 / 100.72 to 116.23
     - 91.39 to 100.76 / 91.60 to 100.99
     - 7.49 / 7.23
     - 5.67 / 5.45

Long 1 kohm hold
----------------

The read bench starts from the operating point in the 500 ohm state, so no toggle of it follows the 1 kohm state held for long, and a bias node that settles slowly could make the first R_mtj fall after such a hold slower than the periodic ones (Design review, U2). ``python3 study/long_hold.py --runs DIR --corners ...`` takes signoff's read decks on the extracted r2v, turns the R_mtj pattern over (STATE becomes 1 - STATE, so the operating point is in the 1 kohm state and toggles 1, 3 and 5 are R_mtj falls), and takes the time of each MCLK crossing of VDD/2 with ngspice's own meas. It was run on the decks of the signoff run in ``make`` on commit d58bf6d, at the three corners of the slowest delays and on the slowest mismatch sample at each, 6 runs. Delays are in ns, for toggles 1, 3 and 5 and for toggles 2, 4 and 6.

.. list-table::
   :header-rows: 1

   * - Run
     - R_mtj fall to MCLK rise (first after the hold, then two later)
     - R_mtj rise to MCLK fall
   * - tt
     - 6.025, 6.025, 6.025
     - 7.147, 7.147, 7.147
   * - ss_hot
     - 7.475, 7.476, 7.475
     - 7.911, 7.911, 7.911
   * - ff_hot
     - 7.392, 7.395, 7.395
     - 7.670, 7.670, 7.670
   * - tt sample 20
     - 5.503, 5.503, 5.503
     - 7.975, 7.975, 7.975
   * - ss_hot sample 20
     - 6.883, 6.885, 6.885
     - 8.608, 8.608, 8.608
   * - ff_hot sample 12
     - 8.621, 8.624, 8.624
     - 6.770, 6.770, 6.770

The first delay after the hold is within 3 ps of the later ones, and never longer, so the periodic bench does not under-report the worst case here. The delays of the same runs agree within 1 ps with the bench's own figures of that signoff run (7.15 ns at tt, 8.61 ns at ss_hot sample 20, 8.62 ns at ff_hot sample 12), which take their crossings by their own interpolation. The measurement is tested in tests/test_study.py: MCLK crossings known by construction, a crossing just outside its period on either side, a missing crossing, both orders of the later delays, and a garbled R_mtj pattern or a deck without a control block, which must fail.

Frequency bench
---------------

The testbench tb_freq holds r2v under the read conditions of tb_read and is the bench ``freq`` of signoff/r2v.toml, which signoff runs on the extracted r2v at tt for the stretch row f3db. STATE is a pulse with 1 ns linear edges, and its rate is set by ``alter`` before each transient. The control script runs 10 MHz first and then the coarse list 40, 70, 90, 110, 130, 160, 200 and 250 MHz, each transient 12 periods to settle and 3 periods to measure, with time steps of at most 0.2 ns and a fiftieth of the period. The N1 swing is the highest less the lowest v(xr2v.n1) over the 3 measured periods. The first coarse rate whose swing lies under the 10 MHz swing divided by the square root of 2 ends the list, and three rates follow, spaced evenly on a log scale between it and the rate before. A transient that stops short prints a swing of -1 V. Every point is printed as ``freq_point = K rate_mhz = R swing_mv = S``, and the count as ``freq_points = N``.

``python3 -m arete.freq``, the bench's post step, reads the points from the run's log. It takes the first pair of neighbouring rates, in rate order, that brackets the 3 dB drop and interpolates the rate on a log scale against the swing in dB. It fails, printing no figure, where the log lacks a point or the count, a line does not parse, a transient stopped short, the first point is not 10 MHz, the 10 MHz swing lies under half of VDD, a rate is run twice, or no pair brackets the drop. tests/test_freq.py holds a crossing worked out by hand (134.6 MHz between 100 and 200 MHz for swings of 2000, 1600 and 1200 mV), swings just inside and just outside the drop, crossings at the first and the last pair, a swing that rises again after the first crossing, the points in any order, a 10 MHz swing just under and just over half of VDD, and garbled or short logs.

.. list-table:: Freq bench on the extracted r2v at tt (``signoff sim signoff/r2v.toml freq --corner tt -j 1`` on the tree of commit a30e114 with this bench)
   :header-rows: 1

   * - Rate (MHz)
     - N1 swing (mV)
   * - 10
     - 1775.95
   * - 40
     - 1747.99
   * - 70
     - 1444.25
   * - 74.54
     - 1304.44
   * - 79.37
     - 1213.67
   * - 84.52
     - 1204.67
   * - 90
     - 1173.83

The 3 dB frequency is 77.05 MHz, between 74.54 and 79.37 MHz, against the 105 MHz of the stretch row, which gates nothing. The swing falls because N1 no longer reaches the limiters' levels within half a period, and the 42.6 fF of wire on N1 (Layout, above) slows it. ``python3 study/freq_wire.py`` runs the same bench on the netlisted schematic (129.64 MHz) and again with the 42.59 fF of N1's extracted wire as one capacitor from N1 to VSS in r2v, which gives 87.41 MHz, 13.5 % over the extracted figure and outside the 10 % that the comparison asks. With the 43.32 fF of P7's wire added as well it gives 85.11 MHz, 10.5 % over. The lumped wire leaves out the coupling of N1 to P7 (6.9 fF) and to N2, which the extracted r2v holds as capacitors between the nets, and the wire resistance, so the schematic with lumped wire reads high (Design review, Z1).

Noise bench
-----------

The testbench tb_noise is the bench ``noise`` of signoff/r2v.toml, which signoff runs on the extracted r2v at tt for the stretch rows jitter_rise and jitter_fall. It holds r2v under the read conditions of tb_read (VBIAS at 0.1 V, R_mtj toggled between 500 ohm and 1 kohm with 1 ns edges every 12.5 ns, 600 fF on MCLK) and runs three analyses in one deck.

The operating point holds N1 at the first stage's switching point. A behavioural source sets I_th to 75 uA plus 1 mA/V times the offset of MCLK from VDD/2, low-pass filtered by 1 Mohm and 1 F, so the DC solution puts MCLK near VDD/2 and every inverter of the buffer in its high-gain region, with R_mtj at 500 ohm. tests/test_benches.py runs this operating point on the netlisted schematic and requires M7, M8, M9 and M10 and the first inverter (M11, M12) to be in saturation by more than 50 mV, MCLK within 50 mV of VDD/2, and N1 and N2 away from the rails. On the schematic at tt M7 to M10 have 0.31 V to 0.91 V of margin and N1 sits at 1.90 V with I_th at 100.3 uA.

The .noise analysis takes N1 as output and a unit AC current into N1 as input, from 40 MHz, the read rate of the bench, to 10 GHz. Between edges N1 rests on one of its swing limiters, so only noise above the read rate moves an edge. Below 40 MHz the flicker noise of the mirrors is left out, and it is also left out of the transient. The conveyor, the comparator and the whole buffer are in the circuit, so the buffer's input loads N1. The filter capacitor of the hold holds I_th still at every frequency of the band. The run prints the rms noise on N1 over the band and the input-referred current noise integrated over the band, inoise_total.

The transient injects that current noise into N1 as a white source. Its density is taken as flat over the band, S = inoise_total^2 / (10 GHz - 40 MHz). A trrandom source that draws a new Gaussian value every step T has a one-sided density of 2 sigma^2 T at low frequencies, flat within 1 dB up to about 0.25 / T, so sigma = sqrt(S / (2 T)). With T = 0.1 ns the source is flat to about 2.5 GHz and falls to zero at 10 GHz. On the schematic at tt the density is 4.51 pA/sqrt(Hz), and sigma is 319 nA. The source is trrandom with a delay of 0.05 ns, so that its steps never fall on the corners of the R_mtj pulse, and it repeats under the seed that signoff fixes (trnoise does not). Before the transient the hold is opened (I_th fixed at 75 uA as in tb_read), and the transient runs 4 toggles to settle and 200 measured toggles at a step of 0.1 ns. The toggle count is a number in the bench.

``python3 -m arete.jitter``, the bench's post step, reads the waves and the log. Each measured toggle of R_mtj must be followed by exactly one MCLK crossing of VDD/2, in the direction that follows from the toggle, before the next toggle. The delay from the toggle to that crossing is collected for rising and falling MCLK edges, and the jitter of each is the standard deviation of its delays over 100 edges. The hand figure beside it divides the rms noise on N1 by the mean N1 slope where N1 crosses the held threshold in the same direction. The step fails, printing no figure, where the log lacks a figure, the transient stopped short, a toggle is followed by no MCLK edge, two edges or one of the wrong direction, fewer than 100 edges of a direction remain, N1 never crosses the threshold, or a line of the waves does not parse. tests/test_jitter.py holds delays with rms values of 10 ps and 30 ps worked out by hand, rising and falling apart and swapped, a hand figure of 2.5 ps from 1 mV over 0.4 V/ns, edge counts of 198 to 201, a missed and a doubled edge, an edge missed in the settling toggles (which is not judged), and garbled or short logs and waves.

.. list-table:: Noise bench at tt
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted r2v
   * - N1 at the hold (V)
     - 1.8976
     - 1.8952
   * - I_th at the hold (uA)
     - 100.33
     - 83.92
   * - rms noise on N1, 40 MHz to 10 GHz (mV)
     - 3.4388
     - 0.4479
   * - current noise density (pA/sqrt(Hz))
     - 4.5149
     - 4.6705
   * - sigma of the source (nA)
     - 319.25
     - 330.25
   * - jitter_rise (ps rms, 100 edges)
     - 4.3946
     - 5.1737
   * - hand figure, rising (ps)
     - 6.4563
     - 1.3836
   * - N1 slope, rising (V/ns)
     - 0.5326
     - 0.3237
   * - jitter_fall (ps rms, 100 edges)
     - 6.0095
     - 8.8603
   * - hand figure, falling (ps)
     - 5.8096
     - 1.5789
   * - N1 slope, falling (V/ns)
     - 0.5919
     - 0.2837

The schematic column is ``signoff sim signoff/r2v.toml noise --schematic --corner tt -j 1`` and the extracted column ``signoff sim signoff/r2v.toml noise --corner tt -j 1``, both on the tree of commit a30e114 with this bench. Both jitter rows are met on the extracted r2v, 5.17 ps rising and 8.86 ps falling against 10 ps, and the extracted run took 864 s on one core. In the CI run of commit 3dd94cb on a fresh clone the rows read 5.11 ps and 8.75 ps. That clone's extraction numbers the wire nodes of r2v in another order than the tree's own, with the same elements and values, and the layouts of the two builds differ only in their timestamps. Two extractions of one build were identical, byte for byte, so a rerun on one build repeats the seed and the netlist, while a fresh build moves the jitter by about 1 %.

On the schematic the hand figure lies within a factor of 1.5 of the measured jitter for both edges (hand over measured 1.47 rising and 0.97 falling). On the extracted r2v it does not: the measured jitter is 3.7 and 5.6 times the hand figure, because the .noise run reads 0.45 mV on N1 against 3.44 mV on the schematic while the input-referred density is nearly the same (4.67 against 4.51 pA/sqrt(Hz)). At the hold every inverter of the buffer has a high gain, and the extracted wire couples N1 to N2, N3, N4 and MCLK. Through those couplings the buffer feeds back onto N1, so at the hold the impedance of N1 is 139 ohm at 1 MHz and 1.2 kohm at 100 MHz, against 487 kohm and 31 kohm on the schematic. An AC run of the extracted hold deck with N2, N3, N4 and MCLK held by 1 F capacitors gives 2.0 Mohm at 1 MHz and 19.7 kohm at 100 MHz, and its .noise gives 2.06 mV on N1, which over the measured slopes is 6.37 ps rising and 7.26 ps falling, within a factor of 1.5 of the measured 5.17 and 8.86 ps. During an edge the later stages of the buffer are not all at high gain at once, so the held loop is not what the edge sees. The bench is left as it is, and its extracted comparison stands as a failing case (Design review, Z3).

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

The supply bench runs its thirteen transients in one deck, one after another, so that one run prints the largest shift of the locked row (Design review, T6); two copies of r2v in one deck would double the netlist of every transient. A ``.ci/run`` on a fresh clone of commit 3dd94cb with an empty HOME, held to two cores with taskset while other runs used the machine's other six cores, took 2418 s: 238 s of unit tests (1209 tests), 1869 s of specification runs and 261 s of faults, the rest in installing, building, DRC, LVS and extraction. The two stretch benches run once each at tt and add about 1600 s of core time, so on two cores they add about 800 s of the 2418 s, and the run stays inside the 60 minutes that CI allows. An earlier run of commit 715b90f on two cores, before the rows ending in _mc, the supply bench and the stretch benches, took 1615 s.
