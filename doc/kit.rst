Kit parameters
==============

Equations (1) and (2) of "Performance of a Resistance-To-Voltage Read Circuit for Sensing Magnetic Tunnel Junctions" (section II) size the clamp pair M3, M6 and the PMOS devices M1, M2, M4 and M5 of the current conveyor from the square-law parameters K_N, V_TN, K_P and V_TP. ``arete.kit`` reads these parameters from the SkyWater sky130 models at every corner of the specification. Each device type is swept as a diode, and K and V_T are taken from the tangent to the square root of the drain current at its steepest point. Voltages and currents in this manual are magnitudes, so V_TP is positive like V_TN.

Sweep
-----

The kit's models are binned by finger width, so the sweep device has the conveyor's own length and finger width, and two fingers. Drawn with W = 12.5 um and nf = 2, the nfet takes the same bin (nhv_model.25 in ngspice's showmod) as M3 with W = 100 um and nf = 16. Drain and gate are tied, source and body are grounded, and V_GS = V_DS runs from 0 to 3.6 V in steps of 5 mV.

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - L (um)
     - Finger width (um)
     - W/L of the sweep device
     - Sized devices
   * - nfet
     - sky130_fd_pr__nfet_g5v0d10v5
     - 1
     - 6.25
     - 12.5
     - M3, M6
   * - pfet
     - sky130_fd_pr__pfet_g5v0d10v5
     - 0.5
     - 7.125
     - 28.5
     - M1, M2, M4, M5

The corners come from the [[corner]] tables of signoff/r2v.limits.toml. Each sweep includes the kit library $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice with the corner's process as its section and the corner's temperature in ``.temp``. Each corner and device is one ngspice run in a folder of its own under build/kit/runs, with ``set num_threads=1`` in its .spiceinit, and two runs go at once unless ``--jobs`` says otherwise. ``make kit`` runs ``python -m arete.kit --out build/kit/parameters.csv`` as part of ``make build``. Its 14 runs took 25 s, two at a time.

Extraction
----------

The slope of sqrt(I_D) against V_GS is taken at every point as the central difference over its two neighbours. At the point of greatest slope S, with V_GS = V_0 and current I_0,

    V_T = V_0 - sqrt(I_0) / S

    K = 2 S^2 / (W/L)

so that I_D = K/2 (W/L) (V_GS - V_T)^2 is the tangent there.

Parameters
----------

The table was made by ``make kit`` (``python -m arete.kit --out build/kit/parameters.csv``) and is committed as doc/kit_parameters.csv, a copy of that file. The rebuilt check of ``signoff run`` compares the two on every run. K is in uA/V2 and the thresholds are in V.

.. list-table::
   :header-rows: 1

   * - Corner
     - K_N
     - V_TN
     - K_P
     - V_TP
   * - tt
     - 99.82
     - 0.7715
     - 50.07
     - 0.9061
   * - ss_cold
     - 146.97
     - 0.8946
     - 62.93
     - 1.0794
   * - ss_hot
     - 60.50
     - 0.6716
     - 35.70
     - 0.7888
   * - ff_cold
     - 153.75
     - 0.8286
     - 68.50
     - 0.9730
   * - ff_hot
     - 63.66
     - 0.6056
     - 38.86
     - 0.6861
   * - sf_cold
     - 150.23
     - 0.7870
     - 64.70
     - 1.1209
   * - fs_cold
     - 150.27
     - 0.9362
     - 66.48
     - 0.9321

Use in sizing
-------------

Equation (1) gives the least W/L of M3 and M6 from K_N, and equation (2) that of the PMOS devices from K_P, both as 18 V_bias / (K R_mtj D^2). D = V_DD - V_TP - max(V_TP, V_TN) - V_bias is the headroom that the stacked thresholds leave, and the result is the W/L that carries V_bias / R_mtj at an overdrive of D/3. ``arete.kit.read_table`` returns the committed table as a dictionary of ``Parameters(k, vt)`` keyed by corner and device type, with K in A/V2, and ``arete.kit.read_corners`` returns the corners with their VDD.

Choice of method
----------------

The square root of the drain current is not a straight line. Below the steepest point it bends up into moderate inversion, and above it mobility reduction and source resistance bend it down. A square-law line placed higher on the curve is flatter and meets the axis lower, so a reading of V_T depends on where the line is placed, and it only has a meaning together with its own K.

``python -m arete.kit --compare tt ss_cold sf_cold`` reads the same sweeps three ways: the tangent, and least-squares lines over 0.1 to 0.5 V and over 0.3 to 0.6 V of overdrive above the tangent's V_T. For each reading it gives the error of the square law in V_GS, the swept V_GS minus the square-law one, at the current that the reading's own law gives for 0.1, 0.15 and so on up to 0.4 V of overdrive. A positive error means that the device needs more headroom than the law gives. The span of 0.1 to 0.4 V holds D/3 at the smallest headroom (0.19 V at sf_cold and 2.9 V) with room for the 1 kohm state, the sizing margin and the hot corners, where K is lower.

.. list-table:: Readings at tt and ss_cold (K in uA/V2, V_T in V, error in mV)
   :header-rows: 1

   * - Corner
     - Device
     - Reading
     - K
     - V_T
     - Error
   * - tt
     - nfet
     - tangent
     - 99.82
     - 0.7715
     - -10.4 to +1.3
   * - tt
     - nfet
     - fit over 0.1 to 0.5 V
     - 96.12
     - 0.7659
     - -7.2 to +1.5
   * - tt
     - nfet
     - fit over 0.3 to 0.6 V
     - 92.44
     - 0.7578
     - -1.6 to +5.7
   * - tt
     - pfet
     - tangent
     - 50.07
     - 0.9061
     - -12.1 to +3.6
   * - tt
     - pfet
     - fit over 0.1 to 0.5 V
     - 46.77
     - 0.8971
     - -7.5 to +1.9
   * - tt
     - pfet
     - fit over 0.3 to 0.6 V
     - 42.34
     - 0.8761
     - -0.3 to +13.9
   * - ss_cold
     - nfet
     - tangent
     - 146.97
     - 0.8946
     - -3.6 to +5.3
   * - ss_cold
     - nfet
     - fit over 0.1 to 0.5 V
     - 138.16
     - 0.8879
     - -1.9 to +1.7
   * - ss_cold
     - nfet
     - fit over 0.3 to 0.6 V
     - 125.34
     - 0.8679
     - -0.4 to +14.6
   * - ss_cold
     - pfet
     - tangent
     - 62.93
     - 1.0794
     - -6.3 to +6.5
   * - ss_cold
     - pfet
     - fit over 0.1 to 0.5 V
     - 58.07
     - 1.0703
     - -2.5 to +2.0
   * - ss_cold
     - pfet
     - fit over 0.3 to 0.6 V
     - 51.13
     - 1.0437
     - -0.2 to +19.2

The headroom estimates made before design work took V_TP at ss_cold as 1.05 to 1.16 V, depending on how V_T is extracted. The three readings here put it at 1.079, 1.070 and 1.044 V, and K_P falls by 19 % from the tangent to the higher fit, so the lower end of that range is what a line over the upper part of the curve gives. None of the readings here reaches 1.16 V. A threshold of another definition, such as the gate voltage at a fixed current, is not the intercept of a square law and does not belong in D. The topology study read 1.071 V with the same tangent on a sweep device with 5 um fingers (Current conveyor, Sizing).

The tangent is used, for these reasons:

- It has no window to choose. Moving the fit's window from 0.1 to 0.5 V up to 0.3 to 0.6 V moves V_TP at ss_cold by 27 mV and raises its error to +19.2 mV, whereas the tangent is fixed by the curve alone.
- Its V_T is the largest of the three readings at every corner compared, so it gives the smallest D, and the least W/L of both equations grows as 1/D^2.
- Over 0.1 to 0.4 V of overdrive, its V_GS is within 6.5 mV of the sweep in the direction that costs headroom, about 1 % of the smallest D. The fit over 0.1 to 0.5 V is closer (2.0 mV at ss_cold) but hangs on its window.
- The equations give nearly the same sizes either way, because a lower V_T comes with a lower K. At sf_cold and 2.9 V, computed from the figures of the same comparison run, the tangent gives D = 0.558 V and least W/L of 76.9 and 178.6, and the fit over 0.1 to 0.5 V gives D = 0.576 V and 76.9 and 181.2. The difference of 1.5 % in the PMOS ratio is well inside the sizing margin of 1.25.

Errors
------

Every failure stops with ``arete.kit.KitError`` and a message that names the file, the corner or the run folder:

- a limits file that is missing, is not TOML or has no [[corner]] tables, and a corner that lacks a name, process, vdd or temp, repeats a name or has a process other than tt, ss, ff, sf or fs
- PDK_ROOT unset, no model library under it, or no ngspice on PATH
- an ngspice run that exits with an error status or reports an error in its output
- a sweep output that is missing, is not two numeric columns, has other than 721 points or has a point off the 5 mV grid
- a sweep in which sqrt(I_D) never rises, or whose V_T falls outside the sweep
- a parameter table without its first line "# generated by" and the header, with a garbled row, a non-positive K or V_T, or a corner and device given twice
