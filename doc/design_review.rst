Design review
=============

The plan of the read circuit was reviewed once before design work (findings R1 to R10), and a second reading of the plan and the specification added three cases (S1 to S3). Each row gives the case as found, how it is handled in the design, and the run or test that covers it. Parts that are not built yet are marked planned, and their rule stands in the reason of the matching row of signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - With the paper's sizes, V_mtj falls below 75 mV at ss_cold (3.0 V) and rises above 125 mV at ff_hot (3.6 V), the first from M2's body effect and M3 near triode, the second from the unequal drain voltages of M3 and M6 at L = 0.5 um.
     - serious
     - Fixed on the schematic. The conveyor has M3 and M6 at L = 1 um, cascodes M2 and M5 in wells of their own, a wide-swing bias of their gates and NMOS drain cascodes M19 and M20. The study kept V_mtj between 100.6 and 103.3 mV at every corner at VDD and VDD +- 0.1 V, and between 98.4 and 107.8 mV over 20 mismatch samples at tt.
     - The topology study (``python3 study/conveyor_topology.py``), the coded sizing (``python -m arete.sizing``, checked by ``make build``), and the own conveyor clamp rows on the extracted r2v_conveyor at every corner and over 20 samples at tt. The locked read rows on the whole circuit are planned.
   * - R2
     - A clamp at 74 mV in the 500 ohm state gives I_mtj below I_th, so N1 never rises and MCLK stays low, and every delay and edge row fails with it.
     - serious
     - R1's fix leaves I_mtj at 201 uA or more in the 500 ohm state at every corner of the study. The schematic read transient of the whole circuit counted one MCLK edge for every R_mtj toggle (5 of 5) at every corner and in 20 mismatch samples at tt.
     - ``python3 study/r2v_read.py`` (Read circuit, Results); planned: the read bench counting MCLK edges on the extracted r2v
   * - R3
     - N1 swings nearly rail to rail with about 60 fF, so at quarter scale its delay alone is about 6.4 ns and the read path exceeds 10 ns at ss_cold.
     - serious
     - The comparator runs at half scale with a first inverter whose threshold lies within 7.4 % of the middle of the N1 swing. N1 carries 28.6 to 30.6 fF of device capacitance at that threshold, plus a 10 fF wire allowance. Both delays stay at 6.63 ns or less at every corner of the schematic study, and at 7.91 ns or less over 20 mismatch samples at ff_hot.
     - ``python3 study/r2v_read.py`` at every corner; planned: the extracted delay rows
   * - R4
     - A 100 mV supply step takes the 3.0 V corners to 2.9 V, moves V_mtj and shifts the MCLK edge by 2 to 10 ns.
     - serious
     - The coded sizing evaluates equations (1) and (2) at every corner at its own VDD and at 2.9 V and 3.7 V, and the study simulated every corner at VDD +- 0.1 V. V_mtj moves by less than 0.3 mV over that range at every corner, against the 7 mV that the edge budget allows. On the schematic of the whole circuit, a 100 mV step down and up at ss_cold, at the toggle and 2 and 5 ns after it, moved an MCLK edge by 0.262 ns at most, with no extra edge.
     - The topology study and ``python3 study/r2v_read.py``; planned: the extracted supply row
   * - R5
     - An end dummy that shares the MTJ diffusion cannot have every terminal on VSS, and M3 and M6 share no source or drain net, so they cannot share a strip.
     - serious
     - A dummy has its gate on the off rail and source and drain on the net that it shares. lvs_dummy_pair showed that signoff's LVS does not drop such dummies, so every dummy group is an explicit schematic instance (MD1 and on). M3 and M6, and M19 and M20, are on separate strips in common centroid with even finger counts.
     - lvs_dummy_pair and every cell of the read circuit passing drc, lvs and pex in CI; the unit tests of the dummy instances; the ring and dummy check on every signed-off cell, with its planted cases for the M3 and M6 pair and a differential-pair row (both must pass) and for missing or misconnected dummies (which must fail)
   * - R6
     - M3 at 0.95 times equation (1) still passes at tt, so that fault proves nothing, and a fault build that calls the signoff target would recurse.
     - serious
     - ``make build`` never runs signoff. The fault halving M3's width, with one entry per clamp row, is planned with the read bench.
     - planned: the two fault entries and their hand calculation
   * - R7
     - The ring and dummy check passes a cell with no devices, with thin-oxide devices or with a misnamed top cell.
     - minor
     - The check fails on zero devices, on an active device count unlike the netlisted schematic's, on a device outside the thick-oxide marker and on a missing top cell, as well as on a missing, empty or unreadable file.
     - the planted cases of the ring and dummy check (no devices, thin-oxide device, misnamed top cell, counts one short and one long, truncated, empty and missing files)
   * - R8
     - A .noise run that includes the buffer reads low or void, because the kit gives a fully-on nfet_g5v0d10v5 negative thermal noise.
     - minor
     - Planned: .noise on the conveyor and comparator with N1 as output and the buffer replaced by its input capacitance.
     - planned: the noise bench
   * - R9
     - The CI budget leaves out the supply cases, the stretch benches and the fault.
     - minor
     - Every bench goes into the budget with its run count and time. One short conveyor run on the extracted cell and the whole CI run are timed in the conveyor's landing.
     - One clamp run on the extracted conveyor takes 12.3 s and one start-up run 16.6 s on one core, so the conveyor rows (27 clamp runs and 7 start-up runs) cost about 450 core-seconds, and .ci/run took 150 s on eight cores (Current conveyor, Sign-off). planned: the timing table of the read and supply benches
   * - R10
     - A PMOS of 125 um has no model in the kit's ngspice library, and a sizing test of W/L alone would not see it.
     - minor
     - Every primitive and the sizing refuse an instance over 100 um (tested just past the limit), and M1, M2, M4 and M5 are two instances of 57 um each. The limit belongs to the kit's ngspice model library (libs.tech/ngspice), where a pfet_g5v0d10v5 of W = 101 um at L = 0.5 um finds no model. The combined library (libs.tech/combined) simulated 125 um and 200 um without complaint, so a bench on that library alone would not show the fault.
     - the parameter tests of the primitives and of the sizing; a test that netlists the sized schematic and runs an operating point with the ngspice library, beside a copy with M1A at 114 um that must fail there
   * - S1
     - The self-biased conveyor has no start-up device and can rest with every transistor off, and the start-up row fixes no ramp, corner or order of VDD and VBIAS.
     - serious
     - Held. Without a start-up branch the study's conveyor stayed off at the four cold corners for both ramps. M23 to M25 start it within 0.03 us of a 10 ns ramp at every corner, and with slow ramps and VBIAS before or after VDD.
     - The topology study's start-up table, and the own start-up row on the extracted r2v_conveyor at every corner, from discharged nodes, with fast and slow ramps and both orders
   * - S2
     - A half-scale comparator cannot reach the 105 MHz 3 dB frequency, and a full-scale one does not fit the area budget, and the plan first simulates f3db after the r2v layout.
     - serious
     - Held in part. The schematic study simulated f3db at tt for both scales before the comparator sizes were fixed: half scale reaches 98.1 MHz and full scale 85.2 MHz with 10 fF of N1 wire, because full scale doubles the drain capacitance of M8 on N1 as well as the current. Half scale was chosen, and its primitives take 326.5 um2. The 105 MHz stretch goal is missed by 6.9 MHz with the allowance and met (112.1 MHz) without it.
     - ``python3 study/r2v_read.py`` (Read circuit, 3 dB frequency); the miss stands in the pending row of the frequency bench
   * - S3
     - A .noise run at a rest state, with N1 near a rail, sizes the trnoise sources far too low, so both jitter rows can pass while the real jitter exceeds 10 ps.
     - serious
     - Not built yet. The .noise run is to hold N1 at the first-stage threshold with M7 to M10 saturated, and the trnoise sources are to be sized from the device current noise there, conveyor included.
     - planned: the noise bench
