r2v datasheet
=============

r2v reads a magnetic tunnel junction by clamping a small voltage across it and comparing its current with a threshold, after "Performance of a Resistance-To-Voltage Read Circuit for Sensing Magnetic Tunnel Junctions". A current conveyor holds V(MTJ) near VBIAS and copies the MTJ current to a comparator, which sets it against I_th, and a rail-to-rail buffer drives MCLK high for the 500 ohm state and low for the 1 kohm state. Every device is a thick-oxide sky130 transistor (nfet_g5v0d10v5 or pfet_g5v0d10v5), and the cell is laid out from the project's primitives with guard rings and dummies.

Pins
----

.. csv-table::
   :header: "Pin", "Direction", "Description"

   VDD, supply, "3.0 to 3.6 V"
   VSS, supply, "ground and substrate"
   VBIAS, input, "clamp reference, 0.1 V, from a source that sinks I_mtj (up to 200 uA); each ohm in series raises V_mtj by up to 0.2 mV"
   MTJ, analog, "to the MTJ, whose other end is VSS"
   ITH, input, "threshold current I_th, 75 uA from a source on VDD that holds its current with little headroom, because the M15, M16 stack puts V(ITH) close to VDD at 3.0 V and -40 C"
   MCLK, output, "rail-to-rail, high for 500 ohm, into 600 fF"

Operating conditions
--------------------

.. csv-table::
   :header: "Condition", "Range"

   supply VDD, 3.0 to 3.6 V
   junction temperature, -40 to 125 C
   process, "tt, ss, ff, sf and fs, with the resistors and capacitors at their matching extremes at ss and ff"
   R_mtj, "500 ohm and 1 kohm, toggled every 50 ns with 1 ns edges in the read bench"
   VBIAS and I_th, "0.1 V and 75 uA"
   load on MCLK, 600 fF

MCLK is specified for the 1 ns R_mtj edges of the read bench. The comparator has no hysteresis, and R_mtj falling from 1 kohm to 500 ohm over 1 us makes MCLK switch several times before it settles high.

The seven corners of the specification are tt at 3.3 V and 27 C, ss at 3.0 V and ff at 3.6 V at -40 and 125 C, and sf and fs at 3.0 V and -40 C. Characterisation adds the crossings of process, supply and temperature outside them and the wire at its other extreme (Read circuit, Corner crossings).

Specification
-------------

Each row is judged on the extracted r2v with wire resistance. Typical is the figure at tt (the mean over 20 samples where the row is sampled there), the signoff column is the worst over the seven corners and the samples of ``signoff run signoff/r2v.toml`` in ``make``, and the characterisation column is the worst over every corner, crossing and wire point and the 200 samples at tt, ss_hot and ff_hot of ``make characterise``. Both come from the build of the commit that the table names. The stretch rows gate nothing.

.. include:: datasheet/spec_table.rst

The V_mtj rows are taken from 10 ns after each toggle to the next toggle, which takes in the first half of the next R_mtj edge. Just after each edge V(MTJ) leaves the 75 to 125 mV band briefly at 125 C. The jitter rows come from a white noise source on N1 sized to the mean density over 40 MHz to 10 GHz, which understates the lower-frequency density over which an edge integrates, so they do not show the stretch rows met (Read circuit, Noise bench).

The area row is not met and stands in the pending list with its analysis (Read circuit, Floorplan). The characterisation column includes the wire points, where the extracted wire is scaled by the greatest factor of any drawn layer, a bound above the kit's own corner. There the delays, the MCLK rise and the supply step shift miss their limits (14.58 ns at sf_cold_wire_high at worst), and they stand as rows ending in _crossing in the pending list (Corner crossings and characterisation, Wire points). The 3 dB frequency misses its stretch goal because of the wire on N1 (Read circuit, Frequency bench).

Waveforms
---------

.. figure:: datasheet/waves.png

   V(MTJ) and MCLK over two read periods at tt and at the corner with the longest delay, from copies of the read decks of the signoff run.

Spread over mismatch
--------------------

.. figure:: datasheet/histograms.png

   Delays, and the highest V(MTJ) of each state from 10 ns after each toggle to the next toggle, over the 200 samples at tt of make characterise.

Delay against supply
--------------------

.. figure:: datasheet/delay_supply.png

   Both delays at tt and 27 C against VDD, from copies of the tt read deck of the signoff run at each supply. The copy at 3.3 V must repeat the signoff run's delays within 1 %, or the generator stops.

Layout
------

.. figure:: r2v_layout.svg

   The layout of r2v, drawn by ``make picture``.

The plots and the table are written by ``make datasheet`` (``python3 doc/datasheet.py``) from build/signoff/r2v and build/characterise, after ``make`` and ``make characterise``.
