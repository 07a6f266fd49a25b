Design review
=============

The table holds the failing cases found in the reviews of the read circuit, each with how the design handles it as it now stands and the file, run or test that covers it. R1 to R10 were found before design work, and S1 to S3 in a second reading of the specification. T1 to T7 came from a round on the compact floorplan, the planted fault and the read and supply benches. U1 to U7 came from a round on a proposed cascode bias of its own for M8, with about 280 schematic runs of the review's own decks, without parasitic extraction. V1 to V8 came from a round on the built r2v floorplan (two comparator groups round M8 in place of one NMOS and one PMOS group for the whole block), with about 170 runs of copies of signoff's extracted read decks with scaled wire and measurements of the built GDS by the review's own scripts, and no layout edited or extracted. W1 to W7 came from a review of a proposed change for the margins at the hot corners (M3 and M6 twice as wide, M25 wider, swing limiters on N1, M8 and M11 resized, and an optional 1 pF capacitor on MTJ), before it was built, by one reviewer who had no part in it and was given the requirements, the plan, the proposal and the netlisted schematic. It ran its own schematic decks with the wire of the tiered layout lumped (about 75 minutes of runs, one thread each), and no extracted netlist or signoff run. X1 to X5 came from building that change and rerunning the read study on it, from the signoff runs of ``make`` on each build and from about 130 runs of copies of their extracted read decks with single devices edited, with no reviewer of its own. Y1 to Y8 came from the dense floorplan: Y1 from drawing its groups with the library, and Y2 to Y8 from a review of the paper plan (Read circuit, Floorplan) before any build, by one reviewer who had no part in it and was given the requirements and the plan. It ran the floorplan script, variants of its model against its test, and scripts of its own on the built groups and the kit's rule decks, and no GDS, DRC, extraction or simulation. Z1 came from the frequency bench, Z4 from the repairs of the study runner, and Z2 and Z3 from the noise bench, each from signoff's runs of the benches and, for Z3, about ten operating point, AC and .noise runs of copies of the extracted and schematic hold decks. D1 came from a reading of the r2v datasheet and the Read circuit against runs that are not kept in the project, and changed only those documents. H1 to H16 came from the history sections of the read circuit's document when it became a reference manual: the candidates, layouts and bench settings that were not kept, and runs that were not repeated on the built circuit, each with the run that gave its figures. The failing case stands as it was found, and the fix describes the design as it now stands. Parts that are not built yet are marked planned, and their rule stands in the reason of the matching row of signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix, and what holds now
     - Covered by
   * - R1
     - With the paper's sizes, V_mtj falls below 75 mV at ss_cold (3.0 V) and rises above 125 mV at ff_hot (3.6 V), the first from M2's body effect and M3 near triode, the second from the unequal drain voltages of M3 and M6 at L = 0.5 um.
     - serious
     - Fixed on the schematic, and held on the extracted cells at every corner and over 20 samples at tt. The conveyor has M3 and M6 at L = 1 um, cascodes M2 and M5 in wells of their own, a wide-swing bias of their gates and NMOS drain cascodes M19 and M20. The topology study kept V_mtj between 100.6 and 103.3 mV at every corner at VDD and VDD +- 0.1 V, and between 98.4 and 107.8 mV over 20 mismatch samples at tt. On the extracted r2v V_mtj stays within 75 to 125 mV at every corner and over the samples at tt, and leaves the 90 to 110 mV design target only in the half R_mtj edge that each window takes in. Over mismatch at ss_hot and ff_hot the highest V_mtj in the 500 ohm state exceeded 125 mV (125.60 and 127.06 mV) before the margins change, which fixed it (V4).
     - The topology study (``python3 study/conveyor_topology.py``, study/conveyor/topology.txt), the coded sizing (``python -m arete.sizing``, checked by ``make build``), the conveyor clamp rows on the extracted r2v_conveyor and the read clamp rows on the extracted r2v at every corner and over 20 samples at tt (Current conveyor, Sign-off; Read circuit, Extracted read figures); the own rows read_vmtj_500_max_ss_hot_mc and read_vmtj_500_max_ff_hot_mc
   * - R2
     - A clamp at 74 mV in the 500 ohm state gives I_mtj below I_th, so N1 never rises and MCLK stays low, and every delay and edge row fails with it.
     - serious
     - Fixed. R1's fix leaves I_mtj at 201 uA or more in the 500 ohm state at every corner of the topology study. The schematic read transient of the whole circuit counted one MCLK edge for every R_mtj toggle (5 of 5) at every corner and in 20 mismatch samples at tt, and the extracted r2v gives six edges for six toggles at every corner, in every sample at tt and in every sample at ff_cold.
     - ``python3 study/r2v_read.py`` (Read circuit, Results); the own rows read_edge_misses at every corner, read_edge_misses_samples over 20 samples at tt and read_edge_misses_ff_cold_mc over 20 samples at ff_cold, which count every toggle without exactly one MCLK edge of the right direction on the extracted r2v (Read circuit, Extracted read figures and Margins as built)
   * - R3
     - N1 swings nearly rail to rail with about 60 fF, so at quarter scale its delay alone is about 6.4 ns and the read path exceeds 10 ns at ss_cold.
     - serious
     - Fixed. The comparator runs at half scale, and the swing limiters M31 and M32 hold N1 near the first inverter's threshold (V3). On the schematic both delays stay at 4.99 ns or less at every corner with a 10 fF wire allowance. The extracted r2v, with 42.6 fF of wire on N1, takes 7.91 ns at most at the corners and 8.62 ns at most over 20 samples at tt, ss_hot and ff_hot.
     - ``python3 study/r2v_read.py`` (Read circuit, Results); the locked delay rows over 20 samples at tt, the own delay rows at every corner and the own rows ending in _mc on the extracted r2v (Read circuit, Extracted read figures and Margins as built)
   * - R4
     - A 100 mV supply step takes the 3.0 V corners to 2.9 V, moves V_mtj and shifts the MCLK edge by 2 to 10 ns.
     - serious
     - Held. The coded sizing evaluates equations (1) and (2) at every corner at its own VDD and at 2.9 V and 3.7 V, and the topology study simulated every corner at VDD +- 0.1 V. V_mtj moves by less than 0.3 mV over that range at every corner, against the 7 mV that the edge budget allows. On the schematic of the whole circuit, a 100 mV step at ss_cold moved an MCLK edge by 0.110 ns at most. Both supply rows pass at every corner on the extracted r2v, whose largest shift was 0.500 ns before the margins change (H14), and reads at 2.9 V at the 3.0 V corners gave six edges for six toggles on that floorplan (H15).
     - The topology study and ``python3 study/r2v_read.py``; the locked supply row and the own row supply_edge_misses on the extracted r2v at every corner (Read circuit, Supply step); ``python3 study/supply_low.py`` on the read decks of the CI run of commit 715b90f
   * - R5
     - An end dummy that shares the MTJ diffusion cannot have every terminal on VSS, and M3 and M6 share no source or drain net, so they cannot share a strip.
     - serious
     - Fixed. A dummy has its gate on the off rail and source and drain on the net that it shares. lvs_dummy_pair showed that signoff's LVS does not drop such dummies, so every dummy group is an explicit schematic instance (MD1 and on). M3 and M6, and M19 and M20, are on separate strips in common centroid with even finger counts.
     - lvs_dummy_pair and every cell of the read circuit passing drc, lvs and pex in CI; the unit tests of the dummy instances; the ring and dummy check on every cell of signoff/r2v.toml, with its planted cases in tests/cases/ringcheck/ for the M3 and M6 pair and a differential-pair row (both must pass) and for missing or misconnected dummies (which must fail)
   * - R6
     - M3 at 0.95 times equation (1) still passes at tt, so that fault proves nothing, and a fault build that calls the signoff target would recurse.
     - serious
     - Fixed. ``make build`` never runs signoff. tests/faults/undersized_m3.patch halves M3 and leaves M6, with a square-law calculation of the clamp in its header, in two fault entries, one for each lower clamp row, rebuilt with ``make netlists benches layouts``.
     - The faults check of ``signoff run`` in make on commit d58bf6d: undersized_m3_500 is caught by vmtj_500_min (59.86 to 64.19 mV over 20 samples on the patched extracted r2v) and undersized_m3_1k by vmtj_1k_min (58.75 to 63.15 mV). The calculation (56.1 and 66.3 mV) and the patched schematic at tt are compared in Read circuit, Undersized M3 fault.
   * - R7
     - The ring and dummy check passes a cell with no devices, with thin-oxide devices or with a misnamed top cell.
     - minor
     - Fixed. The check fails on zero devices, on an active device count unlike the netlisted schematic's, on a device outside the thick-oxide marker and on a missing top cell, as well as on a missing, empty or unreadable file.
     - the planted cases of the ring and dummy check in tests/cases/ringcheck/ (no_devices_diff, no_devices_poly, thin_oxide_device, top_cell_misnamed, active_count_schematic_short and active_count_schematic_long, gds_truncated, gds_garbled, gds_empty and gds_missing)
   * - R8
     - A .noise run that includes the buffer reads low or void, because the kit gives a fully-on nfet_g5v0d10v5 negative thermal noise.
     - minor
     - Held. The noise bench runs .noise on the whole r2v, buffer included, at a hold point where every stage of the buffer sits in its high-gain region, so no nfet_g5v0d10v5 of the comparator or buffer is fully on. On the schematic at tt the only nfet_g5v0d10v5 in its linear region is M25 of the conveyor's start-up (V_GS 1.05 V, V_DS 17 mV, 3.9 uA), and the integrated output and input noise are positive. The contributions of single devices were not printed.
     - The noise bench (Read circuit, Noise bench), ``signoff sim signoff/r2v.toml noise --schematic --corner tt`` and on the extracted r2v
   * - R9
     - The CI budget leaves out the supply cases, the stretch benches and the fault.
     - minor
     - Fixed. Every bench of signoff/r2v.toml, the stretch benches noise and freq among them, is counted with its run count and time per run. On the first layout one clamp run of the extracted conveyor took 12.3 s and one start-up run 16.6 s on one core at tt, and .ci/run took 150 s on eight cores.
     - The table in Read circuit, Sign-off time, with every bench, its run count and its time per run at tt on one core, from the decks of the CI run of commit 715b90f: conveyor 27 runs of 8.0 s, conveyor_startup 7 of 13.8 s, read 87 of 13.2 s, supply 7 of 73.4 s and the two faults 40 read runs after their rebuilds, freq 1 run of about 720 s and noise 1 run of 864 s, and 2418 s for the whole .ci/run of commit 3dd94cb on two cores.
   * - R10
     - A PMOS of 125 um has no model in the kit's ngspice library, and a sizing test of W/L alone would not see it.
     - minor
     - Fixed. Every primitive and the sizing refuse an instance over 100 um (tested just past the limit), and M1, M2, M4 and M5 are two instances of 57 um each. The limit belongs to the kit's ngspice model library (libs.tech/ngspice), where a pfet_g5v0d10v5 of W = 101 um at L = 0.5 um finds no model. The combined library (libs.tech/combined) simulated 125 um and 200 um without complaint, so a bench on that library alone would not show the fault.
     - the parameter tests of the primitives and of the sizing; a test in tests/test_sizing.py that netlists the sized schematic and runs an operating point with the ngspice library, beside a copy with M1A at 114 um that must fail there
   * - S1
     - The self-biased conveyor has no start-up device and can rest with every transistor off, and the start-up row fixes no ramp, corner or order of VDD and VBIAS.
     - serious
     - Held. Without a start-up branch the study's conveyor stayed off at the four cold corners for both ramps. M23 to M25 start it within 0.03 us of a 10 ns ramp at every corner, and with slow ramps and VBIAS before or after VDD.
     - The topology study's start-up table (Current conveyor, Start-up), and the own start-up rows on the extracted r2v_conveyor at every corner, from discharged nodes, with fast and slow ramps and both orders, 0.029 us at most in the CI run of commit d97a405 (Current conveyor, Sign-off)
   * - S2
     - A half-scale comparator cannot reach the 105 MHz 3 dB frequency, and a full-scale one does not fit the area budget, and f3db was first to be simulated after the r2v layout.
     - serious
     - Held in part. The schematic study simulated f3db at tt for both scales before the comparator sizes were fixed, and half scale was chosen (H1). In its run on commit d58bf6d (``python3 study/r2v_read.py --jobs 2``) half scale reaches 117.6 MHz and full scale 121.5 MHz with 10 fF of N1 wire, and half scale 131.9 MHz without it, so the 105 MHz stretch goal holds on the schematic with up to about 18.8 fF of N1 wire. The built floorplan puts 42.6 fF of wire on N1 (T5).
     - ``python3 study/r2v_read.py`` (Read circuit, 3 dB frequency); the area of ``make`` (Read circuit, Layout); the freq bench on the extracted r2v, 77.05 MHz against the stretch row's 105 MHz (Read circuit, Frequency bench)
   * - S3
     - A .noise run at a rest state, with N1 near a rail, sizes the trnoise sources far too low, so both jitter rows can pass while the real jitter exceeds 10 ps.
     - serious
     - Fixed. The .noise run holds N1 at the first stage's switching point through a slow loop on I_th, with M7 to M10 saturated, and the random source on N1 is sized from the input-referred current noise there, conveyor included.
     - test_noise_hold_point_has_m7_to_m10_saturated_and_the_first_inverter_switching in tests/test_benches.py; the noise bench (Read circuit, Noise bench)
   * - T1
     - A group ring with a tap strap between rows is one tap polygon with two holes, and the ring check reads only the first hole, so two strapped rows in one ring fail as if they had no ring and no dummies.
     - serious
     - Fixed. Every hole of a tap polygon is a ring of its own, and the contacts of each edge are counted on the tap beside it, so a strap counts for both compartments. A cut strap first joined two compartments, so that a strap without contacts passed on the contacts of the neighbour; the check now closes each cut across the hole before it counts, and a compartment with a side of tap without contacts fails whether or not its strap is cut. A strap removed along its whole length leaves no trace of the compartment, so a ring side without contacts beside one of its rows still passes (Layout primitives, Ring and dummy check).
     - the planted cases group_strapped_ring (pass), group_outer_gap_beside_compartment, group_strap_no_contact, group_strap_no_contact_cut, group_row_no_right_dummy and group_unlike_tap_type (fail), the cut-strap cases group_strap_*, group_side_by_side_strap_* and group_ring_side_no_contact_strap_cut* in tests/cases/ringcheck/, the listed miss group_ring_side_no_contact_strap_removed, and the ring check of every cell of signoff/r2v.toml in every ``make``
   * - T2
     - The fault cannot build. With M3 at 50 um in 8 fingers the sizing check exits 1, and past it the cell builder refused M3 and M6 of unlike size.
     - serious
     - Fixed. The sizing check stays in ``make build`` unchanged. The fault entries build with ``make netlists benches layouts``, and the common-centroid pair takes a finger count for each device, so M3 of 8 fingers is drawn against M6 of 16.
     - the fault entries of signoff/r2v.toml (the patched copy builds, passes LVS and is simulated in undersized_m3_500 and undersized_m3_1k); test_common_centroid_pair_of_unequal_counts and test_common_centroid_pair_of_unequal_counts_needs_fours in tests/test_patterns.py, with an 8 over 16 and a 16 over 8 pair, which check the patterns, the end nets, the finger counts and the common centroid, and refuse counts that are not multiples of four
   * - T3
     - With the fault, MCLK stops, so a bench whose figures are built from MCLK crossings voids the run, the clamp figures never print and the fault is not caught.
     - serious
     - Fixed. The clamp figures of tb_read come from v(mtj) over fixed windows alone. A missing edge gives 350 ns, the run length, for its delay and transition time, and counts as a miss, so no measure fails.
     - the stand-ins read_mclk_stuck.spice and read_inverted.spice in tests/test_benches.py (six misses, every delay and edge 350 ns, every clamp figure printed); in the faults check the patched extracted r2v printed every clamp figure with six misses in every sample
   * - T4
     - On the extracted tiered r2v the read rows are near their limits: 8.17 ns at tt and 9.77 ns at ff_hot from the R_mtj rise to the MCLK fall, and a lowest V_mtj in the 1 kohm window of 80.0 mV at tt and 75.8 mV at ff_hot, because M8's drain pulls PCASC, and with it the conveyor cascodes, when N1 falls.
     - serious
     - Fixed (R3, V3). The first layout gave 8.13 ns at tt and 9.74 ns at ff_hot, and 79.74 mV at tt, 76.31 mV at ff_hot and 74.46 mV at tt sample 7, so vmtj_1k_min failed. Its N1 carried 29.5 fF of wire, N2 to N4 52 to 70 fF each and N1 to N2 7.3 fF of coupling, as read in this round. A probe at tt put the deepest point 1 ns after the MCLK fall, with NGATE 56 mV low and PCASC at 1.56 V against 1.85 V settled where the window opens. PCASC is now held to VDD by the PMOS capacitor M30 (U1 shows why M8 has no bias of its own), and the built floorplan keeps N1 to N4 within the comparator's groups, with 42.6 fF of wire on N1 against the 15 fF budget. The extracted r2v of make on commit d58bf6d gives a lowest V_mtj in the 1 kohm state of 91.93 mV at the corners (ss_hot) and 90.34 mV over the samples at tt, and an R_mtj rise to MCLK fall of 7.91 ns at most at the corners and 7.98 ns over the samples at tt.
     - the locked read rows over 20 samples at tt and the own rows at every corner on the extracted r2v (Read circuit, Extracted read figures); the own rows read_tp_rise2fall_ss_hot_mc and read_tp_rise2fall_ff_hot_mc
   * - T5
     - The extracted comparator alone has 15.8 fF of wire on N1, so the budget of 5 fF that the 105 MHz stretch goal needs cannot be met.
     - minor
     - Open. The floorplan budgets N1 at 15 fF, and the built floorplan puts 42.6 fF on it. The stretch goal is expected to stay a recorded miss.
     - the wire of N1 read by ``python -m arete.parasitics`` in ``make`` (Read circuit, Layout); the freq bench on the extracted r2v, 77.05 MHz (Read circuit, Frequency bench)
   * - T6
     - A signoff row reads one figure of one bench, so supply cases in separate decks cannot give the locked largest shift.
     - minor
     - Fixed. tb_supply runs all twelve stepped cases and one unstepped run as 13 transients of one deck and prints the largest shift.
     - the supply row at every corner on the extracted r2v (Read circuit, Supply step), and the stand-in tests of the bench in tests/test_benches.py
   * - T7
     - M14 at 20 um in 4 fingers stops under signoff's model set with "Pclm = -0.576224 is not positive", so any schematic-level run of the read circuit is void.
     - minor
     - Fixed. M14 is 22 um in 4 fingers of 5.5 um. The earlier runs had passed because their .spiceinit turned off ngspice's model check (ng_nomodcheck). The .spiceinit that signoff writes for its own runs sets ng_nomodcheck too (seen in the CI run of 23 December 2026 and under ``signoff sim --schematic``), and with it the copy with M14 at 20 um in 4 fingers runs without a message, so the finding's stop under signoff was not reproduced and the model check is the project's own. The bench tests and the kit parameter sweeps no longer turn it off. The schematic study (study/r2v_read.py) reads the netlisted comparator and buffer and still sets ng_nomodcheck.
     - tests/test_models.py, an operating point of every netlisted schematic at all seven corners under the combined models without ng_nomodcheck, beside a copy with M14 back at 20 um in 4 fingers that must stop with the Pclm message; test_read_on_the_schematic in tests/test_benches.py, the read bench on the schematic at tt
   * - U1
     - A second wide-swing bias branch for M8 alone (M30 and M31 like M17 and M18, on PCASC8) slows both MCLK edges at all seven corners, by 0.14 to 0.37 ns on the fall and 0.43 to 0.76 ns on the rise, and in every one of 20 samples at tt (worst fall 8.97 against 8.53 ns on the reviewer's schematic). PCASC8 is held only by a small diode, and M8's gate-drain capacitance moves it (1.427 V against 1.664 V at tt as N1 swings). Added to the extracted worst sample of 9.81 ns, that would be about 10.2 ns.
     - serious
     - Not built. The branch of its own was also slower in the project's study (7.09 against 6.16 ns, R_mtj fall to MCLK rise), and PCASC itself is held by a PMOS capacitor of about 100 fF to VDD (M30 in the conveyor) instead.
     - ``python3 study/m8_bias.py`` and the edited extracted netlists (Read circuit, PCASC capacitor); the read rows on the extracted r2v with M30
   * - U2
     - With a large capacitor on a weak bias node, the delay depends on history: with 0.6 pF on PCASC8 the first and second falling edges of one run differed by 0.11 to 0.19 ns, because the node does not settle within 50 ns, so a periodic bench under-reports the worst case.
     - minor
     - Measured, no history found. M30 is 100 fF on PCASC, which already carries about 120 fF of wire and is held by M17. The read bench starts from the operating point in the 500 ohm state, so its first R_mtj rise follows a state held for good. On the tiered layout with M30 (``make``), the first rise gave a delay within 14 ps of the two later ones at tt, ss_hot, ff_hot and tt sample 18. With the R_mtj pattern turned over, so that the first R_mtj fall follows the 1 kohm state held for good, the first MCLK rise came within 5 ps of the two later ones at tt, ss_hot and ff_hot and in the slowest samples tt 12, ss_hot 14 and ff_hot 14 on the built floorplan.
     - the per-toggle delays that the read bench prints in its log; ``python3 study/long_hold.py`` on signoff's read decks of the CI run of commit 715b90f (Read circuit, Long 1 kohm hold), whose measurement is tested in tests/test_study.py against MCLK crossings known by construction. It is a study outside CI, not a gate.
   * - U3
     - The cascode bias follows the R_mtj state, because M22 takes its gate from PGATE: NCASC moves between 1.55 and 1.38 V and PCASC between 1.66 and 1.83 V at tt, and with the conveyor alone PCASC is still 82 mV short of settled 10 ns after the R_mtj rise. Part of the PCASC move is the conveyor's own settling, not M8.
     - minor
     - Recorded, not changed. The whole-circuit clamp is within 0.84 mV of the conveyor's own at every corner on the built floorplan (0.80 mV on the tiered layout with M30), so the part that the comparator adds is small.
     - the comparison of the whole circuit's clamp with the conveyor's in Read circuit, PCASC capacitor
   * - U4
     - The 2.1 fF of wire between N1 and PCASC holds PCASC 14 mV lower at the start of the window and costs 0.10 ns on the fall.
     - minor
     - Open. On the built floorplan N1 couples 3.2 fF to PCASC, and its wire is 32.7 fF against the 15 fF budget.
     - ``arete.parasitics.wire`` and the parasitic table of ``make`` (python -m arete.parasitics) on the extracted r2v, in Read circuit, Layout
   * - U5
     - M17 drawn at 6.4 um in 4 fingers, as the four-times-stiffer PCASC variant needs, stops under signoff's models with "Dsub = -0.0809 is negative" at tt, ss, ff, sf and fs.
     - minor
     - That variant is not built. The project's study had run it with the model check off (H4). Every netlisted schematic is run with the check on in tests/test_models.py. Signoff's own runs set ng_nomodcheck, so the stop is seen with the check on, not under signoff as such.
     - tests/test_models.py; H4
   * - U6
     - Making NCASC a port on a routed high-impedance node adds load and coupling: 2 fF from N1 to NCASC adds 0.08 ns at tt.
     - minor
     - Does not arise, because NCASC stays inside the conveyor with the chosen fix.
     - none needed
   * - U7
     - A separate bias branch for M8 matches the PCASC branch poorly: PCASC8 minus PCASC has a sigma of 11.8 mV and a worst sample of -38 mV over 20 samples at tt.
     - minor
     - Does not arise with the chosen fix, which adds no bias branch.
     - none needed
   * - V1
     - The area row cannot be met by arranging the same parts. The outer boxes of the seven guard rings add up to 2900.5 um2 and the part boxes to 3621.2 um2, against 3000 um2. The block is 39.98 by 115.90 um (aspect ratio 2.90, against the floorplan's target of about 1), 1733 um2 of it lies outside every ring, and the band of M8 (814 um2) holds a ring of 98.6 um2.
     - serious
     - Open. r2v:spec:area stays in signoff/pending with 4633.5 um2. The groups themselves must shrink (the NMOS rings take 1433.9 um2 and the PMOS rings 1039.7 um2), so a new arrangement alone is not tried again.
     - the area row of ``signoff run`` (4633.5 um2 in the CI run of commit 7ad24a6) and the part areas of ``make`` (Read circuit, Layout); the ring boxes are the review's own measurement of the GDS, which the project does not run
   * - V2
     - The buffer is not one compact chain. The NMOS and PMOS halves of every stage lie in two groups 20.4 um apart, and N1 to N4 and MCLK each run on a metal 2 line along each group and a metal 3 riser between them. N2, N3, N4 and MCLK lie on neighbouring lines with nothing between them (N2 to N3 8.87 fF, N3 to N4 8.36 fF, N4 to MCLK 9.38 fF), and about half of the 314 um of these lines runs past the last via. Against the buffer cell alone, N2 to N4 gain 9.6 to 13.3 fF.
     - serious
     - Open, with the parasitic budget over (Read circuit, Layout). The mend is a floorplan that places the buffer as one chain beside the comparator with lines cut to their last via.
     - the parasitic table of ``make`` (python -m arete.parasitics, N2 28.86, N3 30.97, N4 36.81 fF); the line lengths are the review's own measurement of the GDS
   * - V3
     - The failing delay rows come from the floorplan's wire, and N1 alone at its budget is not enough. With N1 scaled to 15 fF, 4 of 20 samples at ff_hot still take more than 10 ns (10.35 ns at sample 14), and only with N1 to N4 each at 15 fF do all 40 hot samples pass (9.97 ns, 35 ps left). The delay grows by 0.06 to 0.07 ns for each fF on N1.
     - serious
     - Fixed for the delay rows, with the wire still over its budget. Reproduced in the project, 80 runs with the same figures as the review's. The edge study (study/margins_edge.py) showed that the wire is not the only lever, and the built comparator has the swing limiters M31 and M32 on N1, M11 at 5 / 0.5 um, M8 at 42.75 / 0.5 um and the I_th sink at 10 / 1 um (X1). On the extracted r2v the slowest of the 20 samples takes 8.61 ns at ss_hot (R_mtj rise to MCLK fall) and 8.62 ns at ff_hot (R_mtj fall to MCLK rise), against 10.60 and 11.40 ns before, with 42.6 fF of wire on N1. A second draw of 20 samples at tt, ss_hot and ff_hot (seed 1000) gave 8.77 ns at most. The wire budget stands open in signoff/pending.
     - ``python3 study/wire_scaling.py`` on the hot samples of the CI run of commit 715b90f, tested in tests/test_study.py; study/margins_edge.py (Read circuit, N1 edge at the hot corners), tested in tests/test_margins_edge.py; the own rows ending in _mc in ``signoff run`` (Read circuit, Margins as built)
   * - V4
     - The failing V_mtj rows at the hot corners do not depend on the floorplan. In every wire variant of V3 the highest V_mtj in the 500 ohm state moved by 0.002 mV at most (127.06 mV at ff_hot sample 20, 125.60 mV at ss_hot sample 20). The netlisted schematic in the same decks also failed, 130.06 mV with 5 of 20 samples at ff_hot and 128.76 mV with 3 of 20 at ss_hot. The nominal tt figure of 118.52 mV lies outside the 90 to 110 mV design target.
     - serious
     - Fixed for the rows, with the 120 mV design target missed by up to 1.34 mV. The clamp study (study/margins_clamp.py) places the peak at M3's stiffness as a follower: I dR / (1 + (gm3 + gmbs3) R) gives 19.82 mV against 19.13 mV simulated at ff_hot, and the body effect must be counted. The built conveyor has M3 and M6 at twice the bound of equation (1) with its margin, two instances of 100 / 1 um each, and M25 at 8 / 1 um, without the capacitor (W2, W3). On the extracted r2v the highest V_mtj in the 500 ohm state is 118.54 mV at ff_hot without mismatch, and 119.30 mV at ss_hot and 120.48 mV at ff_hot over the 20 samples, against 125.60 and 127.06 mV before. The second draw (seed 1000) gave 121.34 mV at most (ff_hot).
     - study/wire_scaling.py on the same decks (127.06 mV in every variant); study/margins_clamp.py (Read circuit, Clamp at the hot corners), tested in tests/test_margins_clamp.py; the own rows ending in _mc in ``signoff run`` (Read circuit, Margins as built)
   * - V5
     - N1 carries 16.5 fF more wire than the comparator cell alone (32.65 against 16.15 fF). In the cell, 8.95 fF goes to P7 from M8's straps, 60 % of the 15 fF budget before any route. In r2v the VSS and VDD lines beside N1's 62.8 um of metal 2 add 8.43 and 5.96 fF, where the vias on those lines span 19.4 um.
     - serious
     - Open, with the parasitic budget over. The mend cuts N1's lines to their vias and moves M9 and the first buffer stage next to M8 (Read circuit, Layout).
     - the parasitic table of ``make`` (python -m arete.parasitics); the line spans are the review's own measurement
   * - V6
     - N1 to N2 coupling is 1.49 fF against 1 fF, although VSS and VDD metal 2 lines lie between their parallel runs. The rest comes from metal 3 risers of N1 and N2 that cross the other net's metal 2 lines (0.686 um2 of overlap) and from N2's metal 3 over N1's metal 1 (0.250 um2).
     - minor
     - Open, with the parasitic budget over.
     - the parasitic table of ``make`` (1.49 fF); the overlaps are the review's own measurement
   * - V7
     - MCLK is not on the far side of the block from NGATE. NGATE runs up to y 73.3 um in M5's well and MCLK's metal 3 starts 3.2 um above it, with only 0.076 um2 of VSS metal 1 and no VSS or VDD metal 2 or metal 3 between them. MTJ and VBIAS have no metal within 30 um of MCLK. The extracted coupling of MCLK to NGATE is 0.003 fF.
     - minor
     - Open. Recorded in Read circuit, Layout.
     - ``arete.parasitics.wire`` on the extracted r2v of ``make parasitics`` (MCLK to MTJ 0.000, to NGATE 0.003, to VBIAS 0.000 fF); the distance is the review's own measurement
   * - V8
     - Some matched nets are not symmetric about their group's centre line. N3 and N6 each have 102 contacts and 6 vias on the left against 204 and 12 on the right. P1 is even (76 and 76 contacts, 4 and 4 vias) and its partner P4 is not (95 and 57, 5 and 3). In the sink strip N15 has 1.80 um2 of metal 3 and 2 vias on the left only, and N9 none. The extracted wire is 8.91 fF on N15 against 4.27 fF on N9, and 85.13 fF on P1 against 83.17 fF on P4.
     - minor
     - Open. The matched pairs are equal in their devices, and their routes are not yet drawn to match.
     - ``arete.parasitics.wire`` on the extracted r2v for the wire; the contact and via counts are the review's own measurement
   * - W1
     - With the proposed margins change (M3 and M6 twice as wide, M25 at 8 / 1 um, swing limiters M31 and M32 on N1, M11 at 5 / 0.5 um, M8 at 42.75 / 0.5 um), R_mtj fall to MCLK rise becomes the slow edge at the hot corners: 9.27 ns at ff_hot seed 7 and 8.91 ns at ss_hot seed 7 over 20 samples, past the 9 ns design target. The first stage's threshold is not centred in the limited swing (N1 trips at 2.22 V in 0.98 to 3.22 V at ff_hot, 1.47 V in 0.98 to 2.71 V at sf_cold), because the low limiter follows ITH from ground while the high limiter and the threshold follow VDD. The N1 to N2 coupling adds 0.85 ns, which a study with the wire lumped to VSS cannot show. No own row judges this edge over samples at the hot corners.
     - serious
     - Held. The own rows read_tp_fall2rise_ss_hot_mc and read_tp_fall2rise_ff_hot_mc came with the change, and on the extracted r2v the slowest R_mtj fall to MCLK rise over the 20 samples is 8.57 ns at ss_hot and 8.62 ns at ff_hot. A low limiter that tracks VDD was built and dropped: with M32's gate on PCASC the low limit sits at PCASC - V_TN, which at the 3.0 V corners lies further below the threshold than V(ITH) - V_TN, and the R_mtj fall to MCLK rise at ss_hot grew from 7.40 to 8.72 ns without mismatch and from 8.77 to 10.28 ns at ss_hot sample 4 (X2). M32's gate stays on ITH.
     - the own rows read_tp_fall2rise_ss_hot_mc and read_tp_fall2rise_ff_hot_mc in ``signoff run``
   * - W2
     - Without the MTJ capacitor, the highest V_mtj in the 500 ohm state with the proposed change is 123.03 mV at ff_hot seed 1 and 121.95 mV at ss_hot seed 1, inside the 125 mV limit but past the 120 mV design target. With the capacitor it is 115.96 and 114.92 mV.
     - serious
     - Open for the design target, fixed for the rows. The change is built without the capacitor. On the extracted r2v the highest V_mtj in the 500 ohm state over the 20 samples is 119.30 mV at ss_hot and 120.48 mV at ff_hot, and 121.34 mV in the second draw, inside the 125 mV limit and up to 1.34 mV past the 120 mV target. The schematic with lumped wire read 2.7 mV above the extracted r2v before the change, which the built figures bear out. No smaller capacitor or faster loop was tried.
     - the own rows read_vmtj_500_max_ss_hot_mc and read_vmtj_500_max_ff_hot_mc in ``signoff run`` (Read circuit, Margins as built)
   * - W3
     - The proposed nfet capacitor (2 x 80 / 4 um in 4 fingers) takes about 1076 um2 of rows before its ring, and M3B and M6B about 332 um2 more, so with the capacitor the device rows alone come to about 3026 um2, over the 3000 um2 area limit before any ring or route. Without it the rows take about 1950 um2 (calculated by the row rule, not laid out).
     - serious
     - Open for the area row. The capacitor is not built. The doubled M3 and M6 are built as four rows of a common centroid (two instances of 16 fingers each), which made the conveyor's NMOS group 22.6 um taller, and r2v measures 5740.7 um2 on the present floorplan. The dense floorplan is to take them into its written row table.
     - the area row of ``signoff run`` (pending r2v:spec:area); the dense floorplan's row table, planned
   * - W4
     - M3 as two instances no longer matches the planted fault's patch, which edits one XM3 line, so the fault build would fail, and a crash is no catch. With both halves at 50 / 1 um in 8 fingers and M6 unchanged, the fault is still caught: lowest V_mtj 58.85 mV (500 ohm) and 57.46 mV (1 kohm) at tt, at most 66.18 mV at the other corners (ff_cold).
     - minor
     - Fixed. The patch sets both M3A and M3B to 50 / 1 um in 8 fingers, and the common-centroid pair draws instances of 8 fingers against 16. In the faults check of ``make`` the patched extracted r2v gave 59.86 to 64.19 mV (500 ohm) and 58.75 to 63.15 mV (1 kohm) over the 20 samples at tt, so both entries are caught.
     - tests/test_faults.py (every patch applies without offset or fuzz) and both [[fault]] entries of signoff/r2v.toml in CI
   * - W5
     - The body of the high limiter M31 is not named. On N1 it needs an n-well and ring of its own, whose capacitance on N1 was not counted. On VDD the rise to fall delay is 6.88 ns against 6.48 ns at ss_hot and 6.64 against 6.19 ns at ff_hot without mismatch, and both pass.
     - minor
     - Fixed. M31's body is VDD, so it shares the n-well of M7 and the buffer's PMOS devices and needs no well of its own. The delay rows at ss_hot and ff_hot pass on the extracted r2v with it (V3).
     - the schematic xschem/r2v_comparator.sch; the own rows ending in _mc in ``signoff run``
   * - W6
     - I_th away from 75 uA, outside the bench's conditions: at ff_hot without mismatch 90 uA gives 11.09 ns fall to rise with the proposed change against 10.54 ns today, and 60 uA gives 10.03 ns rise to fall against 17.17 ns today. Neither design leaves room for an I_th error.
     - minor
     - Open. The datasheet is to state a tolerance of I_th, and the read bench is to run at its limits.
     - planned: the read bench with I_th at its tolerance limits (arete:doc:datasheet)
   * - W7
     - MCLK pulses at start-up. With 1 kohm and a 10 ns VDD ramp, MCLK crosses VDD/2 twice after the ramp (high, then low) at ss_cold, ss_hot, ff_cold and ff_hot, with and without the capacitor. Today's circuit was not run for comparison, and no row covers it.
     - minor
     - Open. The datasheet is to define MCLK during start-up, and a start-up bench of the whole r2v is to count MCLK edges.
     - planned: a start-up bench of r2v that counts MCLK edges
   * - X1
     - With the margins change built and the I_th sink at 5 / 0.5 um, one sample fell far behind the others on the R_mtj rise to MCLK fall: 10.66 ns at tt sample 12, which fails the locked delay row over the samples at tt, 10.25 ns at ss_hot, 10.38 ns at ff_hot and 12.30 ns at ff_cold in the same sample. N1 fell at about 0.13 V/ns against 0.28 V/ns nominally, so the copy of I_th less the copy of I_mtj was about 9 uA in place of 25 uA, which points at the mismatch of the small sink mirror. That build had M32's gate on PCASC (X2), and with the gate on ITH the same decks gave 10.68 ns at tt sample 12.
     - serious
     - Fixed. M9, M10, M15 and M16 are 10 / 1 um in 2 fingers, four times the gate area at the same W/L, which the matched cascode stack draws in one strip. On copies of that build's extracted decks with the sink resized finger by finger, sample 12 took 9.20 ns at tt, 9.48 ns at ss_hot and ff_hot and 9.57 ns at ff_cold, every edge present. M10 and M16 alone at 10 / 1 um gave 9.01 ns at tt but are not drawable as one stack of two lengths, and the sink at 10 / 0.5 um (wider only, M32 on PCASC) made the sample slower (11.11 against 10.66 ns at tt). On the built r2v, which draws other mismatch values, the slowest delay over the samples is 7.98 ns at tt.
     - the locked delay rows over the samples at tt and the own rows ending in _mc in ``signoff run``
   * - X2
     - M32 with its gate on PCASC, as W1 asked, so that the low limit tracks VDD. At the 3.0 V corners the limit PCASC - V_TN lies lower than V(ITH) - V_TN, so N1 rises further to the first-stage threshold. On the extracted decks of the first build the R_mtj fall to MCLK rise at ss_hot took 8.72 ns without mismatch and 10.28 ns at sample 4, against 7.40 and 8.77 ns with the gate on ITH on the same decks.
     - serious
     - Fixed. M32's gate is on ITH. The own fall-to-rise rows at ss_hot and ff_hot, added for W1, judge the edge.
     - the own rows read_tp_fall2rise_ss_hot_mc and read_tp_fall2rise_ff_hot_mc in ``signoff run``
   * - X3
     - M3 and M6 as two instances drawn as one strip each, A1 B1 over B2 A2 with 16 fingers a strip, made the conveyor's NMOS group, and with it the whole column, 60.62 um wide, and r2v measured 7268.0 um2 against 4633.5 um2 before the change.
     - serious
     - Fixed. Each instance is drawn as two strips of 8 fingers in four rows (A1 B1, B2 A2, A2 B2, B1 A1), so the pair keeps the width of the one-instance pair, and r2v measures 5740.7 um2 (40.42 x 142.03 um). The area row stays open (W3).
     - test_common_centroid_pair_of_instances in tests/test_patterns.py; the area row of ``signoff run``
   * - X4
     - The built change lengthens the rows of the comparator's groups (M31 beside M7, M32 beside the sink, the sink four times the area), and the wire on N1 grows from 32.6 to 42.6 fF, on N2 to N4 to 32.0 to 39.7 fF and the coupling of N1 to N2 from 1.5 to 1.9 fF.
     - minor
     - Open, as the wire budget (the arete:parasitics rows of signoff/pending), for the dense floorplan.
     - python -m arete.parasitics in ``make``
   * - X5
     - With the low limiter the low rest of N1 lies at 1.21 to 1.30 V, above V_TN of the first stage's M12, so M11 and M12 both conduct there: 27.2 uA at ff_hot in the 1 kohm state (34.1 uA at ff_cold), against the 10 uA static budget of the first stage. The first-stage threshold lies 0.25 V over the low rest at sf_cold, 32.3 % of the swing under its middle.
     - minor
     - Open. The power row holds (1.999 mW at most on the extracted r2v against 2.5 mW), and both delays keep 1.2 ns to the 10 ns limit at every corner and in every sample. A first stage with a higher threshold, or a low limit further from V_TN, would cut the current and centre the threshold, and has not been tried.
     - python3 study/r2v_read.py (Read circuit, Budgets); the power row and the delay rows in ``signoff run``
   * - Y1
     - The dense plan's NMOS group cannot be drawn: ``primitives.well_group`` stops with "no room over the devices for a trunk of VDD". Every net that leaves the group takes a line above its ring, and the trunks of the clamp pair's nets cross the shelf above to reach them, over M32 at the right end of that shelf. With M32 in the sink's column the trunk of x1_NGATE finds no room, and with the buffer's NMOS devices in one column that of x3_N4 (eight trunks over 5.77 um).
     - serious
     - Open. r2v stays drawn as the column. The group needs a router that reaches its lines, or the other groups, over the rows without one trunk per part and net.
     - test_dense_plan_nmos_group_routes in tests/test_floorplan.py (listed miss, xfail); arete:floorplan:r2v in signoff/pending
   * - Y2
     - The paper model put 1.34 um between stacked rows with n-wells (2 um less both enclosures), while the block draws 2 um from the PMOS group of the conveyor to the M2, M5 row and 0.6 um from M8 to the PMOS group above it, where lines lie between the wells. In the built plan the two errors cancelled (-0.66 and +0.74 um). In the dense plan the correct gap gives an aspect ratio of 2.0001 by the review's own count.
     - serious
     - Fixed. The model measures nwell.8 from well edge to well edge and counts a band of lines where it lies between. The dense plan comes to 51.42 x 102.38 um, aspect ratio 1.99.
     - test_well_gap_counts_the_lines_between_the_wells in tests/test_floorplan.py
   * - Y3
     - The dense plan cannot meet the wire budget. Each of N1 to N4 carries 99.8 um of line against 76.9 um today, which at the 0.23 fF/um of V5 is about 23 fF of line alone, and the review's estimate is N1 52, N2 42, N3 45 and N4 50 fF, against 15 fF each. N1 keeps the comparator cell's own 16.15 fF even with lines cut at their last via (V5).
     - serious
     - Open. The dense plan is not built (Y1), and the budget stands as the arete:parasitics rows. The mend is M9 and the buffer's first stage next to M8 with a short N1 strap.
     - the review's estimate from the plan and the figures of V5; python -m arete.parasitics in ``make`` for the built column
   * - Y4
     - The dense plan puts the buffer's NMOS half at about y 0 to 21 um and its PMOS half at about y 75 to 88 um, 55 to 65 um apart against 20.4 um today (V2), and NGATE's riser crosses MCLK's line band with no line order given (V7). The plan text had net errors: only N1 joins M8's well, PGATE also reaches M2, M7 and M23, and PCASC also M31.
     - serious
     - Open for the placement, fixed in the text. The plan is not built (Y1). A buffer as one chain needs both halves of each stage in one shelf, which needs NMOS and PMOS in one compartment row, and no primitive draws that.
     - the review's reading of the plan and of the schematics
   * - Y5
     - The test could not catch a wrong model. With no well rule at all, or with the correct 2 um rule, all eight tests still passed, no drawn group had a column, lines were modelled at n x 0.5 + 0.60 um against n x 0.5 + 0.36 um drawn, and 5 % of the clamp's height is 2 um, so one track too few per row in the clamp alone would pass.
     - minor
     - Fixed. Each dimension must agree within 5 % and within 0.1 um (compartments), 0.25 um (groups) or 1 um (the box). The line band is 0.39 um beyond the ring plus 0.5 um a line, a group with a column is drawn and compared, and the well gap has a test of its own.
     - tests/test_floorplan.py
   * - Y6
     - The farthest diffusion from a tap is 13.71 um, in the middle of the M3, M6 pair, whose 27.42 um compartment has no strap inside, against the 15 um of LU.3, and the plan did not mention latch-up. A pair two fingers a strip wider would break the rule.
     - minor
     - Fixed. The floorplan script reports the distance and exits 1 past 15 um.
     - test_latchup_distance_just_past_the_rule_fails in tests/test_floorplan.py
   * - Y7
     - Matching. The row of M2, M5 and M8 puts M8, whose N1 and P7 swing on every read, 2 um from M5 only, which breaks the M2, M5 symmetry, and the centred row puts M2 and M5 at 11.2 and 29.7 um against the mirror's centre at about 14.6 um, so the P1 and P4 trunks differ. The suggested 2 : 2 : 1 array of M1, M4 and M7 can be drawn (a balanced row of 40 fingers, 34.21 x 10.73 um against 372.2 um2 for the two parts today), with VDD between P7 and the P1, P4 tracks. The suggested shared array of M2, M5 and M8 cannot, because their bodies P1, P4 and P7 each need a well of their own, and the library refuses it ("device M5 has body P4, the ring is on P1").
     - minor
     - Open. The plan is not built, and the 2 : 2 : 1 array is for the next attempt.
     - the review's scripts on the library (mirror221)
   * - Y8
     - The area analysis left out the largest lever. Of the 3039.1 um2 of compartments, 915 um2 are track bands, and with the tracks over the rows the compartments sum to 2124.3 um2. The dense plan without lines is then 3213.0 um2 by the review's count, and a shelf search of its own with the corrected well gap reached 3002.5 um2 (47.61 x 63.06 um).
     - serious
     - Open, with the analysis corrected. The floorplan script takes ``--tracks-over`` and ``--routed-over`` and gives 3244.9 um2 for the dense plan with both (Read circuit, Floorplan). Both are changes of the primitives and the router, and the box would still sit at the area row.
     - python3 -m blocks.r2v.floorplan --plan dense --tracks-over --routed-over
   * - Z1
     - The freq bench's second simulation misses its bound. The netlisted schematic with N1's extracted wire (42.59 fF) as one capacitor to VSS gives an f3db of 87.41 MHz against 77.05 MHz on the extracted r2v, 13.5 % over, against the 10 % asked, and 85.11 MHz (10.5 % over) with P7's wire (43.32 fF) added.
     - minor
     - Open, as a listed failing case. The extracted r2v holds N1's wire partly as coupling to P7, N2 and PCASC, which swing with N1, and the lumped model does not. The 3 dB figure of the bench is the extracted one.
     - python3 study/freq_wire.py on the tree of commit a30e114 with the freq bench, and on the CI run of commit 256291e (86.92 against 78.76 MHz, 10.4 % over); it exits 1 while the bound is missed
   * - Z2
     - The noise bench's first band, 10 MHz to 10 GHz, missed the hand comparison on the schematic at tt: hand figures of 12.81 ps rising and 11.53 ps falling against measured jitter of 4.70 ps and 6.39 ps.
     - minor
     - Changed after that run. Between edges N1 rests on a swing limiter, so noise below the read rate does not move an edge, and the band starts at the bench's read rate of 40 MHz. On the schematic the hand figures are then 6.46 ps and 5.81 ps against 4.39 ps and 6.01 ps measured. The band was set after the first comparison was seen, which this row records.
     - the noise bench on the schematic, ``signoff sim signoff/r2v.toml noise --schematic --corner tt`` (Read circuit, Noise bench)
   * - Z3
     - The noise bench's hand comparison misses on the extracted r2v at tt: 1.38 ps rising and 1.58 ps falling by hand against 5.17 ps and 8.86 ps measured, 3.7 and 5.6 times, against the factor of 1.5 asked. On the layout of commit 256291e it is 1.39 and 1.60 ps against 5.08 and 8.76 ps.
     - minor
     - Open, as a listed failing case. At the hold the buffer's stages all have high gain, and the extracted coupling of N1 to N2, N3, N4 and MCLK lets the buffer feed back onto N1, so the .noise run reads 0.45 mV on N1 against 2.06 mV with those four nodes held by 1 F. Held, the schematic's rising hand figure moves outside the factor (8.23 against 4.39 ps), so the held model is not taken either. The held point overstates a loop that an edge passes through one stage at a time. The jitter rows are measured by the transient, and the bench is unchanged.
     - the noise bench on the extracted r2v, ``signoff sim signoff/r2v.toml noise --corner tt``, and ``python3 study/noise_hold.py`` (Read circuit, Noise bench)
   * - Z4
     - tests/test_models.py and the sizing's operating point ran the kit's models without ngbehavior=hsa, so they binned devices by whole width and refused sizes that signoff's mode accepts. The move of M14 from 20 to 22 um and the Dsub stop of M17 at 6.4 um in 4 fingers (U5) rest on whole-width binning. Under hsa with the model check on none of 84 single-device sizes (nfet and pfet, L from 0.5 to 8 um, W from 0.42 to 100 um) was refused.
     - major
     - Fixed for the models test, which runs every netlisted schematic at every corner in both modes, with M14 at 20 um refused by whole width and running under hsa. The sizing's operating point still runs without hsa. M14 stays at 22 um, which runs in both modes.
     - test_schematic_has_an_operating_point, test_size_outside_the_model_check_fails and test_size_refused_by_whole_width_runs_under_finger_binning in tests/test_models.py; test_kit_device_is_binned_by_its_finger_in_the_studies_mode and test_kit_device_is_binned_by_its_whole_width_without_the_mode in tests/test_ngspice_jobs.py
   * - D1
     - The datasheet and Read circuit claimed the jitter rows met, and omitted the V_mtj window, slow-edge chatter, VBIAS's sink current and ITH's headroom.
     - minor
     - Documents fixed; circuit unchanged.
     - r2v datasheet; Read circuit, Noise bench
   * - H1
     - A full-scale comparator (every device in twice its fingers, I_th at 150 uA) gave the same slowest delay as half scale (4.97 against 4.99 ns) and 121.5 against 117.6 MHz, but drew 2.535 mW at ff_hot against the 2.5 mW limit (``python3 study/r2v_read.py --jobs 2`` on commit d58bf6d).
     - serious
     - Not built. The comparator runs at half scale, 1.964 mW at ff_hot on the schematic and 1.999 mW at most on the extracted r2v.
     - ``python3 study/r2v_read.py`` (Read circuit, Scale); the power row of ``signoff run``
   * - H2
     - A buffer with M11 at 5 um, M12 at 1 um, M26 at 8 um and M27 at 3 um, two fingers each, reached 116.3 MHz against 117.6 MHz for the built buffer, with 10 fF on N1 (same run).
     - minor
     - Not built. The built buffer keeps M11 and has a smaller M12, M26 and M27.
     - ``python3 study/r2v_read.py`` (Read circuit, 3 dB frequency)
   * - H3
     - Earlier floorplans of r2v: every primitive in its own ring in tiers of two (8447.3 um2, 31.6 fF on N1, 9.85 ns at most over 20 samples at tt), and one NMOS and one PMOS group for the whole block (4102.3 um2, 42.4 fF on N1, 12.01 ns and 131.03 mV in the 1 kohm state over the samples at tt), which failed the delay and clamp rows (``signoff run`` on each extracted r2v, recorded in commit dfca9f0). The column that followed was 0.14 to 0.40 ns slower than the tiered one at every corner (recorded in commit 715b90f).
     - serious
     - The column with the comparator and buffer as two groups round M8 is built, and the lines of N1 to N4 stay within those groups (Read circuit, Layout). The area row stays open (V1, W3).
     - the read rows and the area row of ``signoff run``
   * - H4
     - Fixes for PCASC before M30. On the schematic with wire allowances (``python3 study/m8_bias.py``, 287 runs with the model check off, recorded in commit cf1029b) every variant moved the clamp by less than 0.2 mV, so the schematic could not rank them, and a four times stiffer PCASC bias took 2.063 against 1.929 mW. On edited netlists of the extracted r2v, every fix lifted the dip of tt sample 13 from 86.05 to 91.67 to 91.75 mV.
     - serious
     - M30, about 100 fF of PMOS gate from PCASC to VDD, is built. It costs no power and one row of 4 fingers, where a stiffer bias widens the L = 5 um bias row and a branch for M8 alone slows the edges (U1).
     - the read clamp rows of ``signoff run`` (Read circuit, PCASC capacitor)
   * - H5
     - M3 and M6 at four times the bound (4 x 100 / 1 um each) gave 120.30 mV at ff_hot over 20 samples against 123.15 mV at twice, for 1098 um2 of rows, and left M20 70 mV of saturation margin. With M25 at 2 / 1 um the wider pair lowers NGATE until NSTART is no longer held low, M23 carries 52 uA in the 1 kohm state at ff_hot, and MCLK stops in every sample (``python3 study/margins_clamp.py`` on commit d852259).
     - serious
     - M3 and M6 are built at twice the bound, with M25 at 8 / 1 um, which holds M23 under 1 nA at ff_hot, ss_cold and 2.9 V.
     - study/margins_clamp/report.txt, tests/test_margins_clamp.py; the conveyor_startup rows and read_edge_misses in ``signoff run``
   * - H6
     - A capacitor from MTJ to VSS lags the R_mtj ramp and lowers the peak: 0.5 to 2 pF ideal, an nfet of 2 x 80 / 4 um (1.05 pF at ff_hot, 1029 um2) or a pfet in a well of its own (1255 um2). The nfet with M3 and M6 doubled gave the lowest peak, 115.94 mV at ff_hot, for 1417 um2 in all (same run). On VDD a 100 mV step in 0.5 ns would drive 200 uA per pF into MTJ.
     - minor
     - Not built, for its area (W2, W3).
     - study/margins_clamp/report.txt; the area row of ``signoff run``
   * - H7
     - A local loop around M3, such as a flipped or super source follower or an amplifier on M3's gate, would stiffen MTJ further. It was considered in the clamp study and not simulated.
     - minor
     - Not built. Such a follower sends the change of I_mtj through a shunt device, so the mirrored current is no longer I_mtj, and an amplifier parts the gates of M3 and M6 and sets the clamp by its own offset.
     - none, a design argument (Read circuit, Clamp at the hot corners)
   * - H8
     - A larger I_th mirror alone (M10 and M16, or M9 and M15, at 10 / 1 or 20 / 2 um) left the slowest ff_hot sample within 0.11 ns, lowered the low rest of N1 from 0.330 to 0.248 V and slowed the other edge, to 15.06 ns at ss_hot with M9 and M15 at 20 / 2 um (``python3 study/margins_edge.py`` with the CI run of commit d97a405).
     - serious
     - Not built alone. The whole sink is 10 / 1 um together with the limiters, which keep the other edge short (X1).
     - study/margins_edge/report.txt, tests/test_margins_edge.py
   * - H9
     - The first stage or M8 resized alone: M11 at 7.5 / 0.5 um left 3 of 20 ff_hot samples above 10 ns on the extracted decks (10.27 ns), M11 at 1.5 / 0.5 um gave 10.54 ns at ff_hot on the schematic decks, and M8 at 14.25 um made the R_mtj fall to MCLK rise 13.61 ns at ss_hot (same run).
     - serious
     - Built only together with the limiters, as M11 at 5 / 0.5 um and M8 at 42.75 / 0.5 um.
     - study/margins_edge/report.txt; the own rows ending in _mc in ``signoff run``
   * - H10
     - A comparator at three quarters or full scale took at most 0.56 ns off the slowest hot sample for 0.26 and 0.52 mW more at ff_hot, and full scale left 6 of 20 ff_hot samples above 9 ns (same run).
     - minor
     - Not built. Half scale with the limiters costs 0.08 mW.
     - study/margins_edge/report.txt
   * - H11
     - One limiter alone: the high limiter M31 left 2 samples above 9 ns on the extracted decks (9.06 ns at ff_hot), and the low limiter M32 gave 9.88 ns at ff_hot with 8 of 20 samples above 9 ns on the schematic decks (same run).
     - minor
     - Both limiters are built.
     - the own rows ending in _mc in ``signoff run``
   * - H12
     - On the tiered layout with M30, 20 samples at each of the six other corners (``signoff sim signoff/r2v.toml read --corner CORNER --samples 20 -j 6``, 120 runs, recorded in commit dde00e6) failed at ss_hot (126.35 mV, 10.63 ns), at ff_hot (127.82 mV, 11.30 ns) and at ff_cold, where MCLK toggled 17 times after each R_mtj fall in sample 9. The column built next failed four of these rows (up to 127.06 mV and 11.40 ns, CI runs of commits 7ad24a6 and d97a405).
     - serious
     - Each failure became an own row ending in _mc, and with the margins change every one passes (Read circuit, Margins as built). A sink at L = 1 um, tried then, removed the oscillation but slowed the other edge without limiters (7.23 to 9.39 ns at ss_hot), and is built with them (X1).
     - the own rows ending in _mc in ``signoff run``
   * - H13
     - With 0.2 ns steps and the default tolerances, the MCLK edges of the first extracted layout at tt read 0.563 and 0.554 ns against 0.511 and 0.483 ns with 0.05 ns steps (single ngspice runs at tt, recorded in commit bb06ac7).
     - minor
     - Fixed. tb_read runs 0.2 ns steps with reltol = 1e-4, which read 0.513 and 0.484 ns with delays within 6 ps of the 0.05 ns run, in 15 s per run against 41 s.
     - the control block of xschem/tb_read.sch (Read circuit, Read bench)
   * - H14
     - The shifts of single supply cases are recorded only for the column before the margins change, 0.321 to 0.500 ns over the corners with no miss, largest at ss_hot for a step down 2 ns after the R_mtj fall (``make``, recorded in commit dfca9f0).
     - minor
     - Open for the record. Both supply rows pass at every corner in make on commit d58bf6d, and the cases are to be read again for the datasheet.
     - the supply rows of ``signoff run``; planned: arete:doc:datasheet
   * - H15
     - Reads with the supply at 2.9 V from before the first toggle at the 3.0 V corners (``python3 study/supply_low.py`` on the read decks of the CI run of commit 715b90f, the column before the margins change) gave six edges for six toggles, V_mtj within 89.65 to 121.22 mV and delays up to 9.32 ns (ss_hot). They were not run on the built circuit.
     - minor
     - Open, for the corner runs outside CI.
     - ``python3 study/supply_low.py``; planned: arete:crossings:r2v
   * - H16
     - Samples at ss_cold, sf_cold and fs_cold are not own rows. On the column before the margins change, 20 samples at each (``signoff sim signoff/r2v.toml read --corner CORNER --samples 20 -j 2 --out DIR``, 60 runs, recorded in commit 13b294d) met every read row, with 0.5 to 0.9 ns left to the delay limit. They were not run on the built circuit.
     - minor
     - Open, for the corner runs outside CI.
     - planned: arete:crossings:r2v
