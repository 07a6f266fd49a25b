Layout primitives
=================

The primitives draw SkyWater sky130 thick-oxide transistors (sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5) as Magic cells. Every primitive returns a cell with its guard ring and dummies, labels for its ports on metal, a SPICE subcircuit of its devices and a match record, which ``Primitive.write`` puts beside the layout as ``CELL.spice`` and ``CELL.match.json`` in build/match/. Coordinates are integers on the 5 nm grid, which is Magic's internal unit for sky130A, and every spacing, width and enclosure comes from arete/rules.py with the name of its SkyWater periphery rule.

Finger row
----------

A finger row is one diffusion strip with a gate for each letter of a pattern such as ``DABBAD``. Each source and drain column is 0.29 um wide (a 0.17 um contact with 0.06 um to each gate), strapped on local interconnect and metal 1, and taken down to a metal 2 track of its net below the strip. Each gate has a poly contact above the diffusion and runs up on metal 1 to a metal 2 track of its net above the strip. The finger pitch is therefore L + 0.29 um.

The tracks lie on a pitch of 0.41 um, so that the landing of a via 2, which is as tall as via 2 (0.28 um), keeps the 0.14 um of met2.2 from the next track. Metal 2 meets no rule with diffusion or poly contacts, so the first track below lies against the diffusion and the first track above against the poly contacts. Every track runs 0.03 um (met2.5) past the via 1 of the end columns. The rows of an array are 0.2 um apart from the last gate track of one row to the first track of the next, because a gate's via 1 and a column's via 1 may face each other there, and their metal 1 ends must keep met1.2. The local interconnect over a poly contact is 0.33 um long, the li.5 enclosure at both ends, which also gives the 0.0561 um2 of li.6.

The columns are assigned nets by a search over the orientation of every finger. Two neighbouring fingers must agree on the net of the column that they share, so fingers of devices that share only their source come in pairs around each drain. Among the assignments that work, one whose end columns are sources is chosen. A pattern in which some pair of neighbours shares no net stops with an error.

Dummies
-------

``D`` is a dummy finger and may only stand at the ends of a strip. Its gate is on the off rail of its type (VSS for NMOS, the well potential for PMOS), and its source and drain are both on the net of the diffusion column that it shares with the end of the row, so the outer column is tied to that net. A row that ends on a supply net gets dummies with every terminal on that rail.

The two-finger cell lvs_dummy_pair was built to find out whether ``signoff run`` drops such dummies in LVS. It does not. In ``signoff run signoff/r2v.toml --only lvs`` (signoff 1.6c) on a copy of the project whose lvs_dummy_pair schematic had only M1, the layout being unchanged, it reported "nfet_g5v0d10v5: 2 in the layout, 1 in the schematic (parallel ones as one)", signoff drops only shorted dummies, and these are not shorted, because their gate is on the off rail and their source and drain on the signal net. Dummies are therefore drawn as explicit instances in every schematic, named MD1, MD2 and so on, one instance for each group of dummies that share a net, with W equal to the group's total width and nf equal to its number of fingers. LVS merges the layout's dummies of one group in parallel and matches them to that instance. Dummies that sit on a supply net have every terminal on that net, so both sides drop them.

Because every dummy is in the schematic, the benches simulate the capacitance that the dummies add to their nets.

Guard ring
----------

Every primitive is closed by a ring of tap, p tap (mvpsd) around NMOS and n tap (mvnsd) around PMOS. Each side of the ring is 0.29 um of tap with a contact strip, the four sides overlap at the corners, and local interconnect and metal 1 run as closed bands over it. The ring lies 0.37 um from n diffusion (difftap.15b) and 0.27 um from p diffusion (difftap.3), and clear of the cell's local interconnect and metal 1. The contact strip of each side stops 0.19 um (ct.2) short of the strip of the side that it meets. For PMOS the n-well covers the devices and the ring with 0.33 um to spare (difftap.17, difftap.19). The tracks of the ring's own net, which carry the dummy gates, are joined to the ring's metal 1 on both sides through via 1. A ring may also carry straps, bands of the same tap with their own contact strip and li and metal 1, which run across the inside from side to side or from strap to strap and divide it into compartments.

Arrays and matched devices
--------------------------

.. list-table::
   :header-rows: 1

   * - Primitive
     - Arrangement
   * - finger_row
     - one device, one strip, a dummy at each end
   * - interdigitated_array
     - several devices sharing a net, in one or more rows of the same centred pattern
   * - matched_mirror
     - a mirror of integer ratio as an interdigitated row, with an optional cascode row
   * - cascode_stack
     - two devices in series sharing the middle diffusion, in the pattern ABBA
   * - common_centroid_pair
     - two devices that share no source or drain net, on separate strips as AB over BA, with a finger count of its own for each device, so that a pair such as 8 over 16 can be drawn. A device wider than one instance may be given as two instances of one finger count, which are drawn in four rows, A1 B1, B2 A2, A2 B2 and B1 A1 from the top, so that each instance has a strip in an upper and a lower row on opposite sides and its centre is the pair's
   * - cascode_stack with matched
     - two stacks that must match, such as M16 under M15 and M10 under M9 of the comparator, in one strip of a centred pattern (M15 M16 M10 M9 M9 M10 M16 M15) in which each cascode meets its lower device on their shared net
   * - diff_pair
     - two devices on a common source in units of two fingers around each drain, as ABBA in one row or ABBA over BAAB in two rows, described below
   * - well_group
     - several of the above on one body net in one ring, described below

A centred pattern has the same number of fingers of each device on both sides of the centre line. It is searched half by half, so that every neighbouring pair shares a net, and the right half mirrors the left. Devices that share no source or drain net (M3 and M6 of the conveyor, or the two cascodes of a mirror) cannot share a strip, because the shared column would short their nets. They are drawn on separate strips, either as a b b a along one row or as a b over b a, and each strip needs an even finger count so that it ends on its source at both sides.

Within a primitive, every net that appears on more than one metal 2 track is joined by a metal 3 trunk left of the ring. Metal 3 meets no rule with tap or n-well, so the first trunk stands against the outer edge of the tap. Trunks are 0.33 um wide, the via 2 with its met3.4 enclosure, lie on a pitch of 0.63 um with met3.2 between them, and are at least 0.73 um long (met3.6). A block such as the conveyor stacks its primitives and groups in a column and joins the nets between them with one metal 3 trunk per net, over the parts where their tracks share an x and otherwise in a channel on the left. The port labels are placed on the trunks. The top cell r2v is such a block (blocks/r2v/cells.py). From the bottom, it holds the conveyor's NMOS group, its PMOS group, its own-well cascodes M2 and M5 side by side, a well group of the NMOS devices of the comparator and buffer, M8 in its own well, and a well group of their PMOS devices. Every row is centred on the widest one, and the rows are 0.43 um apart, the n-well to p tap spacing of difftap.20, which is the largest that any two layers meeting across the gap need. Parts of one row are placed side by side at the n-well spacing of nwell.8, and their tracks of one net at one height are joined on metal 2 across the gap. A row whose n-well lies above an n-well of the row below is raised until the two wells are that far apart as well. The NMOS group of the comparator and buffer offers its nets on metal 2 lines above its ring and the PMOS group on lines below its ring, in an order that puts N1 next to the ring, so the nets between the two groups cross the row of M8 only. A trunk in the channel keeps the metal 3 spacing of met3.2 from the parts. In the built cells every trunk finds room over the parts, and the channel holds none. Every finger reaches its track through the same contacts and vias, so the via count of each device of a match group is the same. The track length from a finger to the trunk differs along the row, and the interdigitated pattern gives each device of a group the same mean length.

Well groups
-----------

A well group puts parts that share a body net into one guard ring. Each part is the rows of one of the primitives above before its ring is drawn (``finger_row_part``, ``matched_mirror_part`` and so on), so a matched part keeps its pattern and dummies and stays one block of rows. The parts are given as rows of parts, and an entry of a row may be a column of parts (``primitives.column``), stacked bottom to top in one compartment with a tap strap across the compartment between them. The rows are stacked bottom to top with a tap strap across the ring between them, and the two parts of a row have a strap between them, so every part sits in a compartment of its own and no diffusion lies farther from a tap than the height of its part. Each part keeps the spacing to the strap that it would keep to its own ring. Between two NMOS parts the strap is moved 0.02 um further from each diffusion than difftap.15b asks, because Magic draws hvntm 0.185 um around thick-oxide n diffusion and cuts it 0.185 um short of p tap, and the two hvntm areas across a 0.29 um strap must be 0.7 um apart (hvntm.2). The match record names every device that shares the ring (``ring_shared_by``) and the primitive of each part (``members``).

A group routes its nets over its own devices. A net whose tracks all cover some common x is joined by one metal 3 trunk there, which lands on each of its tracks through via 2 and passes over the tracks of other nets. A net of parts that share no such x, and every net that leaves the group, also gets a metal 2 line under the ring across its whole width, and a trunk over each part joins the part's tracks to that line. The line is then the one track that the group offers to the block around it. The body's tracks are joined to the ring side next to their part. Trunks are placed narrowest span first, at the trunk pitch from every trunk whose height they share. A block joins the nets between its parts the same way, over the parts where the tracks allow, and in its channel on the left where they do not.

The conveyor's NMOS clamp M3 (L = 1 um) and its drain cascode M19 (L = 0.5 um) share N3, and M6 and M20 share N6, but a strip of this library has one gate length, so neither pair can be drawn as a cascode stack. They are two common-centroid pairs in one compartment row of the conveyor's NMOS group instead, M3 and M6 as two instances each in four rows. M16 with M15 and M10 with M9 in the comparator have one size, and they are drawn as matched cascode stacks in one strip.

Differential pair
-----------------

``diff_pair`` draws two matched devices that share their source, such as the input pair of an amplifier, in common centroid. A letter of its pattern stands for a unit of two fingers of one device on either side of its drain column. Neighbouring units share a source column, so every row ends on the common source, the end dummies sit on it, and both drains have as many diffusion columns and vias. Units of single fingers were not used, because such a row ends on one device's drain, which then carries an extra column, its vias and both dummies.

.. list-table::
   :header-rows: 1

   * - Pattern
     - Rows
     - Fingers of each device
     - Fingers at the smallest count, bottom row first
   * - ABBA
     - one
     - a multiple of 4
     - DAABBBBAAD
   * - ABBA/BAAB
     - two
     - a multiple of 8
     - DAABBBBAAD under DBBAAAABBD

A larger count repeats the unit along each row. Each row is a palindrome, so the centroid of each device lies on the pair's centre line, and in two rows each device has half its fingers in each row, so its centroid is the pair's centre.

Below each row the tracks lie in the order common source, first drain, second drain from the strip, and above it first gate, second gate and the off rail. Every drain column of either device runs on metal 1 to the farther of the two drain tracks, and every gate to the farther of the two gate tracks, so each drain column and each gate carries the same metal 1 and crosses the other device's track once. Below metal 2 the cell is therefore its own mirror image about the pair's centre line, and each device's gates are mirror images of each other. In its own ring the pair joins the first device's drain and gate tracks by trunks left of the ring and the second device's by trunks right of it, at mirrored distances, and the common source on both sides, so both drains and both gates have the same metal 2 and metal 3 and as many vias of each kind. The match record adds ``matched``, which names the two devices, the pattern, the number of rows and the common source.

In a well group the pair's trunks lie on its centre line. The common source trunk is on the line, the drain trunks one trunk pitch either side and the gate trunks two. ``pair_lines`` gives the order of the group's lines for the drains and gates in which both devices' trunks have one length, because the first device's tracks lie one pitch nearer the strip than the second's. The common source trunk also lands on the tail device's track, which can only be reached where the tail's row spans the centre line. A narrower tail row, which the group places at its left edge, moves the trunk to the nearest x over the tail. A part given as ``centred(part)``, such as a mirror load, gets its common source trunk on its centre line as well. A source track fed from one end drops more towards the far end, and the devices of a centred pattern do not sit at one mean distance from that end.

The pair stops with ``ParameterError`` and a message that names the cause for a finger count that its pattern cannot take, zero or negative fingers, a length or finger width under the minimum (zero and negative values included), a device kind other than n and p, a device of the other kind or on another body, a pattern other than ABBA and ABBA/BAAB, two devices without one common source, and drains that are not two nets apart from the source.

The ring and dummy check passes an NMOS pair in one row and a PMOS pair in two rows as Magic wrote them, and fails copies of them with the left dummy removed, with both dummies removed, with the right dummy of the upper row removed, with a whole ring side removed (the left side of a p tap ring and the top side of an n tap ring) and with the contacts of one ring side removed.

The layout of ota5, the five-transistor OTA that signs off the pair, is built by ``python -m blocks.ota5.build`` from the netlisted schematic, whose sizes and finger counts it takes. The pair M1 and M2 is drawn as ABBA/BAAB where its count is a multiple of 8 and as ABBA otherwise, over the tail mirror of M6 and M5 in one NMOS well group, and the load mirror of M3 and M4 is centred in a PMOS well group above it. The NMOS group offers its nets on lines above its ring and the PMOS group on lines below its ring, with X and OUT in opposite orders, so that X and OUT reach the load on metal 3 trunks of one length. With the sizes of the schematic at commit 0af08b0 (M1 and M2 of 54 / 4 um in 8 fingers) the cell is 45.2 um wide and 40.8 um tall, and ``signoff run signoff/ota5.toml --only drc,lvs,pex -j 2`` at that commit passes DRC, LVS and extraction with ota5.area_um2 = 1844.5.

Differential pair in ota5
-------------------------

The pair is signed off in ota5, the five-transistor OTA of its own document (Five-transistor OTA). Its offset over mismatch, its gain and its unity-gain frequency are compared here with hand calculations.

``python3 study/ota5_hand.py`` makes every figure below from its own ngspice runs on the bench decks of ``make benches``, one thread per run and two runs at a time, with the model check on, and writes build/study/ota5_hand/report.txt.

The figures are from ``python3 study/ota5_hand.py --samples 200`` on commit e962feb, after ``signoff extract signoff/ota5.toml ota5`` on the layout of that commit. The run took 9 minutes.

Offset sigma against Pelgrom's law
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's combined models add sw_mm_vth0 x AGAUSS(0, 1, 1) / sqrt(l w mult) to delvto of every instance of sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5 when MC_MM_SWITCH is 1, with sw_mm_vth0 = 8.2 mV um for the nfet and 12 mV um for the pfet, and l and w in um. These are A_VT of one device, and nothing else of the two models is drawn per instance. A second simulation confirms them. Twenty instances of each of M1's and M3's sizes, each as a diode at 1.2 V, in each of 20 runs (seeds 1001 to 1020), give a sigma of V_T of 0.5451 mV for the nfet against 8.2 / sqrt(216) = 0.5579 mV (-2.3 %) and 1.8012 mV for the pfet against 12 / sqrt(44) = 1.8091 mV (-0.4 %).

The follower's offset is the pair's V_T difference plus the load's, scaled by gm3 / gm1 because M3 and M4 set the current of M1 and M2:

    sigma_os = sqrt(2 A_N^2 / (W_1 L_1) + (gm3 / gm1)^2 2 A_P^2 / (W_3 L_3))

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand
     - 200 samples at tt (seeds 1 to 200)
   * - sigma of V_T1 - V_T2
     - 0.7890 mV
     - 0.8918 mV
   * - sigma of V_T3 - V_T4
     - 2.5584 mV
     - 2.5189 mV
   * - gm3 / gm1
     - 0.2836, from the operating point at tt
     -
   * - offset sigma
     - 1.0720 mV
     - 1.2179 mV (+13.6 %)

The simulated sigma lies within 30 % of Pelgrom's law. Most of the difference is in the draws of V_T1 - V_T2, which spread 13 % more than A_N sqrt(2 / (W L)) over these 200 seeds. With the sampled V_T differences in the sum, sqrt(0.8918^2 + (0.2836 x 2.5189)^2) = 1.143 mV, 6 % under the simulated 1.2179 mV. The first 20 seeds, which signoff's row uses, give 1.0295 mV, the same as signoff's 1.030 mV on the schematic, so the study's sampling repeats signoff's.

Gain and unity-gain frequency against the operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The open-loop bench is run on the schematic at every corner with the operating point of M1 to M4 printed before the sweep. The hand gain is gm1 / (gds2 + gds4), and the hand UGF is gm1 / (2 pi C_out), where C_out is 1 pF plus cdd, capbd and cgdo of M2 and M4.

.. list-table::
   :header-rows: 1

   * - Corner
     - gm1 (uS)
     - gds2 + gds4 (nS)
     - C_out (pF)
     - Gain (dB)
     - Hand (dB)
     - UGF (MHz)
     - Hand (MHz)
     - UGF over hand
   * - tt
     - 142.05
     - 286.89
     - 1.0272
     - 53.87
     - 53.89
     - 19.93
     - 22.01
     - 0.905
   * - ss_cold
     - 176.10
     - 327.20
     - 1.0273
     - 54.55
     - 54.62
     - 24.22
     - 27.28
     - 0.888
   * - ss_hot
     - 110.07
     - 370.76
     - 1.0277
     - 49.37
     - 49.45
     - 15.52
     - 17.05
     - 0.911
   * - ff_cold
     - 177.89
     - 277.19
     - 1.0267
     - 56.16
     - 56.15
     - 24.83
     - 27.58
     - 0.900
   * - ff_hot
     - 111.22
     - 277.96
     - 1.0270
     - 52.06
     - 52.04
     - 15.95
     - 17.24
     - 0.925
   * - sf_cold
     - 178.10
     - 335.10
     - 1.0261
     - 54.44
     - 54.51
     - 24.45
     - 27.62
     - 0.885
   * - fs_cold
     - 176.14
     - 328.72
     - 1.0281
     - 54.53
     - 54.58
     - 24.38
     - 27.27
     - 0.894

The gain agrees within 0.1 dB (1 %) at every corner, and the UGF lies 7.5 to 11.5 % under gm1 / (2 pi C_out), inside the 20 %. The UGF falls short because the signal through M3 and M4 passes the pole at X, gm3 / (2 pi (cgg3 + cgg4)), which is 32 to 45 MHz, only twice the UGF. Above that pole only the half of the current that M2 delivers directly reaches OUT. The study's UGF at tt is 0.7 % under the 20.08 MHz of ``signoff sim --schematic``, which simulates the cell's LVS netlist, whose devices have no ad, as, pd and ps and so no junction capacitance. The study uses the bench's own copy of the schematic, which has them.

Extracted offset against the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The offset bench is run on the schematic and, with the subcircuit replaced by the extracted netlist of ``signoff extract``, on the layout.

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic (mV)
     - Extracted (mV)
     - Difference (mV)
   * - tt
     - -0.2873
     - -0.3256
     - -0.0383
   * - ss_cold
     - -1.0190
     - -1.0549
     - -0.0359
   * - ss_hot
     - -1.3156
     - -1.3560
     - -0.0404
   * - ff_cold
     - +0.2332
     - +0.1965
     - -0.0367
   * - ff_hot
     - +0.7324
     - +0.6888
     - -0.0436
   * - sf_cold
     - -1.1462
     - -1.1813
     - -0.0350
   * - fs_cold
     - -0.7519
     - -0.7897
     - -0.0378

At tt the layout moves the offset by -0.038 mV, inside the 0.2 mV that a symmetric layout must keep, and by -0.035 to -0.044 mV at the other corners. The nearly equal shift at every corner points to a small fixed asymmetry, such as a difference in the source or drain wiring resistance of M1 and M2 or of M3 and M4, rather than to a mismatch that scales with the operating point. It was not traced further.

Parameter errors
----------------

Every primitive stops with ``arete.devices.ParameterError`` and a message that names the parameter when it is asked for L under 0.5 um, a finger width under 0.42 um, a device wider than 100 um over its fingers (the widest instance that the kit's model bins cover), zero fingers, a pattern that cannot be balanced or drawn, a dummy inside a row, or a device kind or model other than the two thick-oxide transistors.

Ring and dummy check
--------------------

LVS cannot show that the rings and dummies are present, because a missing dummy changes only the dummy instance and a ring is a wire. ``python -m arete.ringcheck`` therefore reads the GDS that Magic wrote and judges it by itself. ``make`` runs it on every cell that signoff/r2v.toml lists, before signoff, as ``python -m arete.ringcheck --config signoff/r2v.toml --gds-dir build/gds --schematics build/netlist --matches build/match``, and a failure stops the build. A single file is checked with ``python -m arete.ringcheck --schematics DIR [--matches DIR] GDS [CELL ...]``, which judges every top cell of the file unless cells are named.

The check extracts the cell with KLayout's netlist extraction (the klayout Python module). Diffusion under nsdm outside the n-well gives NMOS, diffusion under psdm inside the n-well gives PMOS, and every finger is a device of its own. Tap under psdm outside the n-well is p tap, and tap under nsdm inside the n-well is n tap. Contacts, local interconnect, metal 1 to metal 3 and their vias join the nets, and the labels on metal name them.

.. list-table::
   :header-rows: 1

   * - A cell fails when
     - Found by
   * - a device has no closed ring of the right tap around it
     - a merged tap polygon of the device's ring type with a compartment that contains the gate; a gap of one grid step leaves no hole. Every compartment of a strapped ring is a ring of its own.
   * - a side of a compartment has no contact
     - contacts on the tap beside each edge of the compartment, as deep as the tap reaches along the whole edge, so that a strap counts for the compartments on both of its sides and a strap that meets it from behind does not
   * - an edge of a compartment is neither horizontal nor vertical
     - the edges of each compartment, beside which no contacts can be counted
   * - a row does not end in a dummy at both sides
     - each merged diffusion strip, with its fingers in order along it; the first and the last must be dummies
   * - the cell has no device, or a device lies outside the thick-oxide marker
     - the extracted devices, and each gate against the marker (75/20)
   * - the active device count differs from the netlisted schematic
     - the fingers that are not dummies, against the sum of nf over the schematic's instances other than MD
   * - the top cell is missing, or the file is missing, empty or unreadable
     - the file and its cells

A dummy is a finger whose gate is on the net of the ring around it and whose source and drain are on one net. A dummy whose gate was moved to a signal net is therefore reported as a missing dummy at its end of the row, and counted as an active device. The report gives for each cell the devices, the active ones and the dummies, each row as a pattern of D (dummy) and A (active) with the names of its devices, and each compartment with its tap, its net, its bounding box and the contacts on each side. A side with more than one edge, in a compartment that is not a rectangle, gives a count for each edge, joined by +. The names come from the match record and serve the report only.

A compartment is a hole of the tap polygon, bounded by the ring and its straps. A cut strap joins the two compartments beside it into one hole, and the check divides that hole again before it counts contacts. An edge of the hole whose two corners both turn into the hole, and whose tap reaches back further than the edge is long, is the end of a strap piece. Each such end is carried on straight across the hole to the next tap, the shortest first, so that where a strap is cut at the point where another strap meets it, the gap is closed first and the strap that ends in the gap stops there. Tap that lies loose inside a hole, as a strap cut at both ends leaves it, counts as a strap piece. Each compartment is then judged as if its straps were whole. A side made of several strap pieces needs one contact on any of them, as a ring side needs one anywhere along it, and the ring side beside each compartment is judged apart from the one beside its neighbour.

.. list-table:: Strap faults
   :header-rows: 1

   * - Fault
     - Reported
   * - a strap without contacts, whole or cut (in its middle, at the ring, where another strap meets it, or at both ends)
     - yes, as a side without contact in each compartment beside it
   * - a ring side without contacts beside one compartment, whether or not the strap of that compartment is cut
     - yes, as a side without contact
   * - a gap in a strap, every compartment keeping a contact on each side
     - no
   * - a piece of a cut strap without contacts, while another piece on the same side of the compartment has one
     - no
   * - a strap removed over its whole length
     - no, so a side without contact beside one of the two rows is missed (the listed case group_ring_side_no_contact_strap_removed)

A gap in a strap, or a piece of strap without contacts, leaves every row inside a closed ring whose compartments have a contact on every side, and the check does not judge how far a device lies from a contact, so neither is reported. A strap removed over its whole length leaves nothing in the tap to show where it was, so the rows share one compartment and are judged as one. A piece of tap that reaches into a compartment from its side is taken as a cut strap in the same way, and it divides the compartment for the count.

The check does not judge spacing, enclosure or the sizes of devices, which DRC and LVS judge, and it does not judge matching: a row with its devices in the wrong order passes. A device inside several rings is judged by the smallest compartment of its type that contains its gate.
