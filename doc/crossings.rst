Corner crossings and characterisation
=====================================

The seven locked corners of signoff/r2v.limits.toml pair each process with one supply and one temperature, and the slow and fast corners with one extreme of the kit's resistance and capacitance. The crossings below move a corner's supply or temperature to the other end of its range, and the wire points set a corner's resistance and capacitance, together with the wire of the extracted r2v, to either extreme. Both are run on the extracted r2v, outside CI.

Corner crossings
----------------

The figures of the tables below were made on the layout before the spacings were taken from the rules (commit 6da6584). ``make characterise`` on commit 690c178 ran every point again on today's layout, and its worst figures stand in the r2v datasheet. Every crossing of process, supply and temperature met every row there too, and every high wire point missed the delay rows again, worst 14.58 ns at sf_cold_wire_high, with 1.174 ns of MCLK rise and 1.033 ns of supply step shift at the worst high points.

The crossings are listed once, in arete/crossings.py.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Corner
     - Moved to
   * - ss_3v6_cold, sf_3v6_cold, fs_3v6_cold
     - ss_cold, sf_cold, fs_cold
     - 3.6 V
   * - ff_3v0_hot
     - ff_hot
     - 3.0 V
   * - sf_3v0_hot, fs_3v0_hot
     - sf_cold, fs_cold
     - 125 C
   * - tt_2v9
     - tt
     - 2.9 V, the sizing voltage
   * - ss_2v9_cold, ss_2v9_hot
     - ss_cold, ss_hot
     - 2.9 V

signoff runs a crossing itself (``signoff sim signoff/r2v.toml read supply --corner ss_cold --at vdd=3.6 --samples 0``), with the corner's models and its resistance and capacitance, and judges the rows of the read and supply benches that have no samples: every row of the specification that the two benches feed, read through the own rows ending in _corners where the specification's row has samples, and the own rows read_edge_misses and supply_edge_misses.

``python3 study/crossings.py --cores 2`` runs the read and supply benches at the seven corners and at every crossing under signoff sim, then at the wire points below, and writes build/study/crossings_drawn/report.txt and build/crossings/crossings_drawn.csv. It was run on commit 34ce77a, whose design is that of commit 6da6584, as 60 ngspice runs in 28 minutes on two cores. Every run gave six MCLK edges for six toggles and no supply edge miss.

.. list-table:: Crossings and the corners that they move (V_mtj in mV, times in ns, power in mW)
   :header-rows: 1

   * - Point
     - V_mtj 500 ohm
     - V_mtj 1 kohm
     - R_mtj rise to MCLK fall
     - R_mtj fall to MCLK rise
     - MCLK rise
     - MCLK fall
     - Power
     - Supply step shift
   * - ss_cold
     - 99.98 to 112.87
     - 92.78 to 100.36
     - 7.36
     - 5.23
     - 0.569
     - 0.430
     - 1.565
     - 0.403
   * - ss_3v6_cold
     - 100.37 to 113.22
     - 93.10 to 100.70
     - 7.08
     - 5.68
     - 0.483
     - 0.380
     - 1.942
     - 0.388
   * - ss_2v9_cold
     - 99.89 to 112.79
     - 92.71 to 100.29
     - 7.67
     - 5.16
     - 0.589
     - 0.438
     - 1.505
     - 0.474
   * - ss_hot
     - 100.72 to 117.35
     - 91.93 to 101.00
     - 7.91
     - 7.48
     - 0.731
     - 0.581
     - 1.565
     - 0.455
   * - ss_2v9_hot
     - 100.63 to 117.25
     - 91.85 to 100.92
     - 8.02
     - 7.40
     - 0.763
     - 0.598
     - 1.505
     - 0.461
   * - sf_cold
     - 100.02 to 112.84
     - 92.69 to 100.34
     - 7.49
     - 4.57
     - 0.561
     - 0.401
     - 1.592
     - 0.304
   * - sf_3v6_cold
     - 100.42 to 113.20
     - 93.03 to 100.69
     - 7.21
     - 5.27
     - 0.480
     - 0.359
     - 1.979
     - 0.334
   * - sf_3v0_hot
     - 100.86 to 117.49
     - 91.93 to 101.07
     - 7.96
     - 6.76
     - 0.730
     - 0.543
     - 1.588
     - 0.377
   * - fs_cold
     - 100.20 to 113.02
     - 93.07 to 100.62
     - 6.59
     - 5.20
     - 0.511
     - 0.423
     - 1.576
     - 0.425
   * - fs_3v6_cold
     - 100.62 to 113.40
     - 93.40 to 100.96
     - 6.56
     - 5.65
     - 0.451
     - 0.378
     - 1.959
     - 0.379
   * - fs_3v0_hot
     - 101.16 to 117.76
     - 92.35 to 101.40
     - 7.33
     - 7.36
     - 0.671
     - 0.577
     - 1.580
     - 0.444
   * - ff_hot
     - 101.90 to 118.54
     - 92.79 to 101.96
     - 7.67
     - 7.39
     - 0.583
     - 0.482
     - 1.998
     - 0.370
   * - ff_3v0_hot
     - 101.31 to 117.91
     - 92.34 to 101.47
     - 7.41
     - 6.72
     - 0.659
     - 0.530
     - 1.604
     - 0.382
   * - tt
     - 100.63 to 115.27
     - 92.54 to 100.92
     - 7.15
     - 6.03
     - 0.554
     - 0.436
     - 1.768
     - 0.394
   * - tt_2v9
     - 100.29 to 114.94
     - 92.27 to 100.63
     - 7.36
     - 5.64
     - 0.626
     - 0.474
     - 1.519
     - 0.389
   * - limit
     - 75 to 125
     - 75 to 125
     - 10
     - 10
     - 1
     - 1
     - 2.5
     - 1

Every row is met at every crossing, so no crossing needs a row of its own. The slowest delay is 8.02 ns at ss_2v9_hot, 0.11 ns slower than at ss_hot, and the highest power 1.979 mW at sf_3v6_cold. The hot crossings of the sf and fs corners come within 0.05 ns of ss_hot.

Wire points
-----------

signoff extracts r2v once, with Magic's nominal extraction style, and writes the wire as fixed resistors (Rw) and capacitors (Cw). A corner's res and cap change the kit's models alone, which r2v does not use, so every corner, ss_hot with res and cap high among them, runs on the nominal wire. A wire point takes signoff's deck of its corner from the run of the seven corners, sets res and cap to one extreme, scales every wire resistor and capacitor of a copy of its cells.spice, and reruns ngspice on the copy with the model check on. The devices are left alone. Every corner has a high and a low wire point, 14 in all.

The factors come from the Magic technology file of the kit (sky130A.tech, extract section), which holds the nominal style ngspice() that wrote the wire and the corner styles ngspice(hrhc) and ngspice(lrlc). A layer's factor is its corner value over its nominal one. The extracted netlist does not say which layer an element is drawn in, and a merged resistor holds several, so every element takes the greatest factor of the layers drawn in r2v at the high extreme and the least at the low one. The drawn layers are the 5 V diffusion, poly, local interconnect, metal 1 to 3, their contacts and vias, and the n-well, with the area, fringe and overlap capacitances among them. arete.crossings reads the factors from the kit at every run, and the report names the statement and line of each.

.. list-table:: Factors of the drawn layers (bound), and of the routing layers' sheet resistance and capacitance to the substrate (comparison)
   :header-rows: 1

   * - Factor
     - Drawn layers
     - Routing layers
   * - wire resistance, high
     - 3.333 (contact m2c, via 1: 15000 over 4500)
     - 1.328 (local interconnect: 17000 over 12800)
   * - wire capacitance, high
     - 2.338 (metal 2 over metal 1: 313 over 133.86)
     - 1.385 (metal 1 area: 35.7 over 25.78)
   * - wire resistance, low
     - 0.147 (contact m3c, via 2: 500 over 3410)
     - 0.809 (metal 3: 38 over 47)
   * - wire capacitance, low
     - 0.601 (metal 2 over metal 1: 80.4 over 133.86)
     - 0.784 (metal 1 area: 20.2 over 25.78)

The sidewall capacitance is left out, because its corner values come with another distance offset than the nominal one. At the minimum spacing of metal 1 (0.14 um) the high style gives 1.19 times the nominal sidewall capacitance and the low style 1.13 times (lines 5191, 5627 and 5409 of the technology file, worked out by hand), and both lie inside the drawn bound. The seven high points were run three more times with ``--reuse``: with ``--selection routing`` for the routing layers' factors, and with ``--hold R`` or ``--hold C``, which keep the wire resistors or capacitors as extracted, 14 runs and about 6 minutes on two cores each.

.. list-table:: Wire points, drawn-layer bound (times in ns)
   :header-rows: 1

   * - Point
     - R_mtj rise to MCLK fall
     - R_mtj fall to MCLK rise
     - MCLK rise
     - MCLK fall
     - Supply step shift
   * - tt_wire_high
     - 12.90
     - 8.57
     - 0.952
     - 0.804
     - 0.633
   * - ss_cold_wire_high
     - 13.82
     - 7.68
     - 0.963
     - 0.797
     - 0.692
   * - ss_hot_wire_high
     - 13.82
     - 10.68
     - 1.162
     - 0.987
     - 0.753
   * - ff_cold_wire_high
     - 12.78
     - 7.41
     - 0.820
     - 0.706
     - 0.606
   * - ff_hot_wire_high
     - 13.40
     - 10.35
     - 0.986
     - 0.864
     - 0.775
   * - sf_cold_wire_high
     - 14.20
     - 6.75
     - 0.960
     - 0.772
     - 0.957
   * - fs_cold_wire_high
     - 12.24
     - 7.51
     - 0.898
     - 0.788
     - 0.698
   * - slowest low point
     - 6.29 (ss_hot_wire_low)
     - 6.53 (ss_hot_wire_low)
     - 0.601 (ss_hot_wire_low)
     - 0.464 (ss_hot_wire_low)
     - 0.358 (ss_hot_wire_low)

Every low point meets every row, with V_mtj between 92.27 and 118.66 mV. At the drawn bound every high point misses the 10 ns of R_mtj rise to MCLK fall, ss_hot_wire_high and ff_hot_wire_high also miss the 10 ns of R_mtj fall to MCLK rise, and ss_hot_wire_high misses the 1 ns MCLK rise (1.162 ns). The V_mtj rows, the edge counts, the power and the supply step hold at every high point, the shift at most 0.957 ns (sf_cold_wire_high).

.. list-table:: The high points of ss_hot and sf_cold, with each part of the wire scaled alone (ns)
   :header-rows: 1

   * - Run
     - ss_hot R_mtj rise to MCLK fall
     - ss_hot R_mtj fall to MCLK rise
     - ss_hot MCLK rise
     - sf_cold R_mtj rise to MCLK fall
   * - nominal wire
     - 7.91
     - 7.48
     - 0.731
     - 7.49
   * - resistors x3.333, capacitors as extracted
     - 9.04
     - 7.22
     - 1.049
     - 8.93
   * - capacitors x2.338, resistors as extracted
     - 12.20
     - 11.08
     - 0.836
     - 11.94
   * - both (drawn bound)
     - 13.82
     - 10.68
     - 1.162
     - 14.20
   * - routing layers (x1.328, x1.385)
     - 9.31
     - 8.46
     - 0.809
     - 8.99

The delays follow the wire capacitance, and the MCLK rise follows the wire resistance. With the routing layers' factors every high point meets every row, the slowest delay 9.31 ns at ss_hot_wire_high and the slowest MCLK rise 0.809 ns. The truth lies between the two: each element's factor is a mean of the factors of the layers it holds, weighted by their share, which only a corner extraction of r2v gives. signoff has no such extraction, so the wire points stand in study/crossings.py and in the characterisation, and are not rows of signoff/r2v.toml.

The scaling and the deck changes are tested in tests/test_crossings.py: the factors of a stand-in technology file with the deciding statement first and last for either extreme, a lost, zero or garbled statement, wire elements scaled and devices kept, a netlist without wire or with an element that is not wire, a deck whose includes cannot be switched, figures printed twice, never or garbled, and limits just met and just missed.

Characterisation
----------------

``make characterise`` builds the views and runs ``python3 -m arete.characterise``, which runs every bench of signoff/r2v.toml at every corner, crossing and wire point, with 200 mismatch samples at tt, ss_hot and ff_hot for the benches whose rows have samples (conveyor and read), and writes build/characterise/table.csv and build/characterise/table.md. The freq and noise benches feed stretch rows of tt alone, so they run at tt only, without samples. The target is never part of ``make`` or ``make test``, so .ci/run does not run it.

Runs at once are make's -j N (``make -j 3 characterise``), else ``CORES=3``, else the machine's CPU count. Each job is one signoff sim with -j 1, or one wire point of study/crossings.py, so every ngspice run has one thread. Samples run in chunks of 40, one signoff sim each with ``--seed C``, which draws the seeds 10000 C + 1 to 10000 C + 40, so the first chunk holds the 20 samples of a CI run. A progress line follows every finished job, with its runs and time and the jobs and runs left. A job that fails, or whose values.csv lacks a value, is listed at the end, and then no table is written. ``--table-only`` makes the table again from the runs of an earlier run, and ``--dry-run`` lists the jobs with the estimated core time.

The table holds one line for each row and point with values. A line of a nominal run has the one value. A line of samples has the count, least, greatest, mean and standard deviation, and the worst sample with its seed, worst by the row's limit (the greatest value for a max, the least for a min, the one nearest a limit for both), the lowest seed among equals. The seed is checked against the .option seed line of that sample's deck. Rows with an at of their own are left out, because their crossing is a point of its own. The table-making is tested in tests/test_characterise.py with stand-in values files in tests/cases: worst samples in both orders for max and min rows, equal values, a missing, cut or garbled values file, a missing sample, values at a second place, nominal values that differ between chunks, a missing or foreign sample deck, a job whose base run failed, and the make targets.

A full run is 146 jobs of 1346 ngspice runs. ``make characterise CORES=3`` on a clean clone of commit 34ce77a took 110 minutes, with 19 683 s in its jobs, beside other work on the machine's 8 cores. Its table step stopped there, because the nominal runs of the chunks at ff_hot differed (MCLK rise 0.58358 and 0.58350 ns). signoff's extractions of one layout number the nodes of the wire differently from run to run, so the netlists of two chunks differ and their figures move by up to 0.00017 of their value. Since commit 387b29f the first chunk's nominal value is kept and the others must lie within 0.001 of it, and ``python3 -m arete.characterise --table-only`` on that commit made the table from the same runs.

.. list-table:: 200 mismatch samples on the extracted r2v, nominal wire (V_mtj in mV, times in ns)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_hot
   * - lowest V_mtj 500 ohm (mean, sigma)
     - 95.20 (100.64, 1.39)
     - 94.99 (100.74, 1.49)
     - 96.07 (101.92, 1.53)
   * - highest V_mtj 500 ohm
     - 119.27 (115.28, 1.50)
     - 121.81 (117.37, 1.65)
     - 123.11 (118.57, 1.69)
   * - lowest V_mtj 1 kohm
     - 87.29 (92.56, 1.35)
     - 86.47 (91.95, 1.42)
     - 87.31 (92.81, 1.44)
   * - slowest R_mtj rise to MCLK fall
     - 9.27 (7.16, 0.47)
     - 9.72 (7.92, 0.41)
     - 9.78 (7.69, 0.47)
   * - slowest R_mtj fall to MCLK rise
     - 7.05 (6.06, 0.37)
     - 8.57 (7.52, 0.43)
     - 8.62 (7.43, 0.46)
   * - highest V_mtj 500 ohm, conveyor alone
     - 118.60
     - 121.05
     - 122.33

Every sample of every point gave six MCLK edges for six toggles, and every row with samples is met. The worst samples are the same seeds at the three corners: 30039 for the highest V_mtj, 35 for the lowest, 20029 for the R_mtj rise to MCLK fall and 12 for the R_mtj fall to MCLK rise. Seed 20029 lies 4.5 standard deviations above the mean delay at every corner and leaves 0.22 ns to the 10 ns limit at ff_hot, where the 20 samples of a CI run (seeds 1 to 20, in the same runs) reach 8.49 ns. The freq bench gave 77.03 MHz at tt against the 105 MHz of its stretch row, and the noise bench 5.09 and 8.71 ps. The rows missed in the table are the stretch row f3db and the delays and MCLK rise at the high wire points of the drawn bound (Wire points, above), which come out as in the study within 0.02 ns.
