Routes
======

A route set describes the pad-to-core routes of a ring and the pairs of routes that run side by side. ``ebbxt routes`` reads it, computes the resistance, ground capacitance and coupling capacitance of each route from the kit's metal stack, and writes one route network for each corner, ``build/routes/CORNER/ROUTESET.json``. The direct runs, the closed forms and the SPEF all read that file, so they describe one circuit.

Route set
---------

A route set is a TOML file of ``[[route]]`` and ``[[pair]]`` tables. The embedded default is ``tests/cases/ring_sample.toml``.

.. list-table:: Keys of a route
   :header-rows: 1

   * - key
     - meaning
   * - ``name``
     - unique name of the route
   * - ``kind``
     - ``out`` (core driver to output pad), ``in`` (input pad to core receiver) or ``core`` (core driver to core receiver)
   * - ``driver``, ``end``
     - the cells at the two ends, each of the role that the kind needs
   * - ``layer``, ``width``, ``length``
     - routing layer, width and length in um
   * - ``input_transition``
     - ramp at the driver's input in ns (``out`` and ``core``)
   * - ``board_load``
     - load on the pad pin in pF (``out``)
   * - ``pad_ramp``
     - ramp at the pad in ns, exactly 0.12 ns, the first index of the kit's I/O grid (``in``)

.. list-table:: Keys of a pair
   :header-rows: 1

   * - key
     - meaning
   * - ``routes``
     - the two routes, on the same layer
   * - ``spacing``
     - edge-to-edge spacing in um
   * - ``length``
     - the length over which the two run together, in um

.. list-table:: Cells by role
   :header-rows: 1

   * - role
     - cells
   * - core driver
     - sg13g2_inv_4, sg13g2_inv_8, sg13g2_buf_4, sg13g2_buf_8, sg13g2_inv_2, sg13g2_buf_2
   * - output pad
     - sg13g2_IOPadOut4mA, sg13g2_IOPadOut16mA
   * - input pad
     - sg13g2_IOPadIn
   * - core receiver
     - sg13g2_buf_1

The reader refuses, with a message that names the file, the key and its line: an unknown key, a missing or mistyped key, a cell that is not in the kit, a kit cell that does not fit the route's role, an unknown layer, a length, width, spacing, input transition or board load of zero or less, a width or spacing below the layer's minimum from the ITF, a route paired with itself or with an unknown route, the same pair twice in either order, a run-together length longer than either route, a pair across two layers, a route with more than two pairs (a route in a ring has one neighbour on each side), two routes of one name, and a pad ramp other than 0.12 ns. A missing file and garbled TOML fail too. A route set whose quiet path delay is under 40 ps is refused by ``ebbxt simulate``, because only the direct runs give that delay (Pair runs, Checks).

Route network
-------------

Each route is one lumped section, as in the reference paper, "Dynamic Crosstalk Analysis in Coupled Interconnects for Ultra-Low Power Applications": the driver's output pin, a series resistance R, and at the far node the route's ground capacitance, the input capacitance of the end cell's pin, and one coupling capacitance to the far node of each route paired with it.

.. list-table:: One route in ``build/routes/CORNER/ROUTESET.json``
   :header-rows: 1

   * - field
     - value
   * - ``driver``, ``end``
     - cell and pin at each end (the driver's output pin, the end cell's input pin)
   * - ``resistance_ohm``
     - R = RPSQ / w times the length
   * - ``ground_ff``
     - the ground capacitance of the whole route
   * - ``end_pin_ff``
     - the end pin's ``capacitance`` from the written Liberty of the corner, or at the study corner the mean of the rising and falling input capacitance at the first input transition of the end cell's stage file
   * - ``coupling_ff``
     - for each paired route, the coupling capacitance per um times the run-together length
   * - ``input_transition_ns``, ``board_load_pf``, ``pad_ramp_ns``
     - as the route set gives them

The end pin's capacitance is the only figure that changes with the corner. A route whose driver or end cell is missing from a corner's written libraries is left out of that corner, and so is every route paired with it, because its neighbour's driver is needed to hold or switch the neighbour. ``ebbxt routes`` lists each one, and fails when ``signoff/pending`` does not name it as ``routes:ROUTESET/CORNER/ROUTE``, or when a ``routes`` row of the route set names nothing that is left out.

The sub-threshold study corner, subvt, has no Liberty. ``ebbxt routes --corners subvt`` takes its cells from the stage files that ``ebbxt characterise`` writes there (``build/stages/subvt/CELL.json``), with their pins from the kit's typical tables, and leaves out a route whose cell has none. It writes the route network alone, with no harness, SDC or SPEF, because OpenSTA does not time the study corner. ``ebbxt run`` writes it for the study route set ``tests/cases/subvt_sample.toml``, the core pair of the sample.

Metal stack
-----------

The figures come from the kit's typical ITF, ``libs.tech/parasitics/itf/sg13g2_typ.itf``, read by ``ebbxt/stack.py``. The kit ships no other ITF, so the same per-unit-length figures serve every corner. In the ITF each conductor sits at the bottom of the dielectric listed just above it, and that dielectric's thickness includes the conductor. Metal3 (0.49 um) lies in ox3 (1.03 um), so its top lies 0.54 um below the bottom of Metal4, and Metal2 lies in ox2 (1.03 um), so Metal3's bottom lies 0.54 um above the top of Metal2. The 0.54 um gaps are the via heights, and the same reading gives 0.85 um between Metal5 and TopMetal1 and 2.8 um between TopMetal1 and TopMetal2 (TopVia1 and TopVia2). Where several dielectrics lie between a wire and a plane, they act as one of the same gap and the series permittivity.

.. list-table:: Symbols
   :header-rows: 1

   * - symbol
     - meaning
   * - w, t
     - width and thickness of the wire (um)
   * - s
     - spacing to the neighbour (um)
   * - h
     - gap between the wire and a plane, the neighbouring routing layer above or below (um)
   * - epsilon
     - permittivity of the dielectric, epsilon_0 times ER from the ITF
   * - RPSQ
     - sheet resistance from the ITF (ohm per square)

The resistance per unit length is RPSQ / w. The capacitances are the expressions of Wong, Lee and Ma for a wire between two planes with a neighbour on each side, which the reference paper cites in its Appendix 3. The expressions are empirical fits to field solutions, and they are restated here as ebbxt uses them. Per plane, the ground capacitance per unit length is

   Cg / epsilon = w/h + 2.04 (s / (s + 0.54 h))^1.77 (t / (t + 4.53 h))^0.07

which sums, from left to right, the parallel plate and the fringe of the two edges shielded by the neighbours. The coupling capacitance to one neighbour per unit length is

   Cc / epsilon = 1.41 (t/s) exp(-4s / (s + 8.01 h)) + 2.37 (w / (w + 0.31 s))^0.28 (h / (h + 8.96 s))^0.76 exp(-2s / (s + 6h))

which sums the sidewall term and the fringe between the two wires. ebbxt applies them as follows:

.. list-table::
   :header-rows: 1

   * - case
     - what is used
   * - planes at different gaps (Metal2, Metal5, TopMetal1)
     - Cg summed over the two planes, each with its own gap and permittivity; Cc averaged over the two gaps, with the permittivity of the dielectric that holds the wire
   * - a side with no neighbour
     - the fringe term split into one half for each edge, 1.02 (s / (s + 0.54 h))^1.77 (t / (t + 4.53 h))^0.07, with s taken as infinite on the open side
   * - a route with pairs over part of its length
     - the route cut into stretches by the ends of its pairs, the first pair on one side and the second on the other, and Cg summed over the stretches
   * - a pair of two widths
     - Cc at the mean width; the expression varies with w to the power 0.28 at most
   * - Metal1 and TopMetal2
     - refused, because they lack a routing plane on one side

References
----------

Both references are tests that fail CI (``tests/test_parasitics.py``).

The first is a hand calculation written out in the test for Metal3, 0.2 um wide at 0.21 um spacing: t = 0.49 um, h = 1.03 - 0.49 = 0.54 um on both sides, ER = 4.1 and RPSQ = 0.088. Each figure of ebbxt must lie within 10% of it.

The second is the kit's OpenRCX pattern rules, ``libs.tech/librelane/openrcx/IHP_rcx_patterns.rules``, read by ``ebbxt/openrcx.py``. Its rows give, per distance to the neighbour, the coupling to one neighbour and the fringe (ground) capacitance, in fF per nm. For each route layer the test takes the pattern over the layer below and under the layer above, at the rules' width and first distance, and Cc and the total (Cg plus two Cc) must lie within a factor of 1.5 of the rules'. The ground term alone is judged only inside the total, because the two methods differ by up to 3 times there.

.. list-table:: Per-unit-length figures at the rules' width and spacing, and the kit's OpenRCX rules
   :header-rows: 1

   * - layer
     - w, s (um)
     - R (ohm/um)
     - Cg, Cc, total (fF/um)
     - OpenRCX fringe, Cc, total (fF/um)
     - ratio Cc, total
   * - Metal2
     - 0.2, 0.21
     - 0.440
     - 0.0571, 0.1204, 0.2980
     - 0.0256, 0.1149, 0.2554
     - 1.05, 1.17
   * - Metal3
     - 0.2, 0.21
     - 0.440
     - 0.0549, 0.1217, 0.2984
     - 0.0267, 0.1139, 0.2545
     - 1.07, 1.17
   * - Metal4
     - 0.2, 0.21
     - 0.440
     - 0.0549, 0.1217, 0.2984
     - 0.0268, 0.1139, 0.2546
     - 1.07, 1.17
   * - Metal5
     - 0.2, 0.21
     - 0.440
     - 0.0442, 0.1290, 0.3021
     - 0.0165, 0.1199, 0.2563
     - 1.08, 1.18
   * - TopMetal1
     - 1.64, 1.64
     - 0.011
     - 0.1560, 0.0491, 0.2542
     - 0.0639, 0.0594, 0.1826
     - 0.83, 1.39

The figures are from ``tests/test_parasitics.py`` and ``ebbxt routes`` at revision ``4e4d732``, printed by the same functions. The hand calculation gives the same Metal3 figures to the last digit shown (0.44 ohm/um, 0.0549 and 0.1217 fF/um). The ground capacitances are 2.0 to 2.7 times the rules' fringe, and the totals 17% to 39% above the rules'.

The rules file has features that limit it as a reference. For Metal2 to Metal5 it gives a coupling only at the smallest distance (0.21 um) and zero beyond, while its fringe jumps at 0.42 um, so it can judge only the minimum spacing of those layers. Its TopMetal1 patterns use a width and distance of 1.64 um, where the ITF gives 1.5 um as both minimums. The reader takes a pattern only at a width that the rules hold to within half a nanometre, the precision of their own figures, and refuses any other width, so TopMetal1 at its minimum width cannot be judged against the rules. The resistance in its capacitance patterns is half of RPSQ / w. The OpenROAD platform's ``setRC.tcl`` holds one fitted total and no coupling term, and is not used.

Hand figures of the sample
--------------------------

The hand calculation for Metal3, 0.2 um wide with its neighbours 0.21 um away, gives the figures below, term by term from the expressions above (t = 0.49 um, h = 0.54 um, epsilon = 8.8541878128e-3 x 4.1 = 0.0363022 fF/um). The ground capacitance depends on how many of the route's sides a neighbour shields, so it is given for a route with one pair (one edge open) and for a route with two. The hand check of the written SPEF holds each route of a route set at this geometry to these figures (Static timing, Checks).

.. list-table:: Hand figures, Metal3 at 0.2 um width and 0.21 um spacing
   :header-rows: 1

   * - figure
     - per um
     - terms
   * - R
     - 0.440 ohm
     - RPSQ / w = 0.088 / 0.2
   * - Cc
     - 0.12174 fF
     - epsilon (sidewall + fringe) = 0.0363022 x (2.73376 + 0.619887)
   * - Cg, both sides shielded
     - 0.054871 fF
     - 2 epsilon (plate + 2 x shielded edge) = 2 x 0.0363022 x (0.370370 + 2 x 0.192692)
   * - Cg, one side open
     - 0.10621 fF
     - 2 epsilon (plate + shielded edge + open edge) = 2 x 0.0363022 x (0.370370 + 0.192692 + 0.899847)

Sample route set
----------------

``tests/cases/subvt_sample.toml`` holds the sample's core pair alone for the study corner, and ``tests/cases/subvt_ring.toml`` its core pair and three-route case, run at the study corner outside CI (*Pair runs*, Study corner). ``tests/cases/ring_sample.toml`` holds four cases on Metal3 at 0.2 um width and 0.21 um spacing: a core pair (sg13g2_inv_4 and sg13g2_inv_8 into sg13g2_buf_1, 300 um), an out pair (the same drivers into sg13g2_IOPadOut4mA with 5 pF on the pad, 500 um), an in pair (sg13g2_IOPadIn into sg13g2_buf_1, 300 um) and three core routes side by side (500 um), the middle one paired with both others. At 500 um each pair couples 60.9 fF, and the middle route of the three carries two such capacitors and 27.4 fF to ground, against 53.1 fF for each outer route, whose other side is open. These figures are from ``build/routes/CORNER/ring_sample.json`` of the CI run on a clean clone of revision ``900d71e``, and they are the same at every corner.

Limitations
-----------

A route is one lumped section. The distributed variant with N sections, a study of the lumped model's own error, is not built yet. Vias, bends and the route's own length along other layers are not modelled. The side on which a pair lies is assumed, first pair on one side and second on the other, because the route set gives no side.
