Static timing
=============

The static timing view is the one that an integrator uses: OpenSTA times each route's whole path from ebbxt's own Liberty and from SPEF files that ebbxt writes, with the coupling capacitance grounded at 0, 1 and 2 times its value. ``ebbxt routes`` writes the harness, the SDC and the SPEF of every corner beside the route network, ``ebbxt sta`` runs OpenSTA and Yosys on them, and ``ebbxt sta-check`` judges OpenSTA's paths against the direct runs described in *Pair runs*.

Files
-----

Every file describes the route network of its corner (Routes, Route network), written from the cells that the corner's libraries hold. A route whose cell is missing from a corner's libraries is left out of that corner's network, and so of its harness, SDC and SPEF, and stands in ``signoff/pending`` as ``routes:ROUTESET/CORNER/ROUTE``. This matters because OpenSTA turns a missing cell into a black box with only a warning.

.. list-table:: Files of ``build/routes/CORNER/``
   :header-rows: 1

   * - file
     - contents
   * - ``ROUTESET.v``
     - the harness: a module named after the route set, with an input port ``ROUTE_in`` and an output port ``ROUTE_out`` for every route, the driver instance ``ROUTE_drv`` and the end instance ``ROUTE_end``, and one net named after the route between them
   * - ``ROUTESET.sdc``
     - ``set_input_transition`` on every input port, at the route's input transition (the 0.12 ns pad ramp of an in route), and ``set_load`` with the board load on the pad port of every out route
   * - ``ROUTESET.cc0.spef``, ``ROUTESET.cc1.spef``, ``ROUTESET.cc2.spef``
     - IEEE 1481 SPEF in ns, fF and ohm, with ``PIN_CAP NONE``: each route is a resistor from its driver pin to its end pin, the route's ground capacitance at the end pin, and one capacitor at the end pin for each coupling, grounded at 0, 1 or 2 times its value and named after the neighbour in a comment

An in route starts at the pad pin of sg13g2_IOPadIn, so its input port drives that pin, and an out route ends at the pad pin of its output pad. The input transition of the SDC is read in the thresholds of the library of the pin that it drives, as the direct runs read it. Each coupling is grounded on both of its nets, so the sum of a victim's couplings is its effective coupling in all three files, and the 1 x file describes the circuit of a victim whose neighbours hold a steady level through a short circuit to ground.

Runs
----

``ebbxt sta`` runs the tools below for every corner, each in a folder of its own under ``build/sta/CORNER/runs/`` with its script and its log. A tool that exits non-zero, or whose log holds a line that starts with ``Warning`` or ``Error``, stops the command with the log named, because OpenSTA reads a missing cell, a misspelt Liberty group or an unknown SPEF pin with a warning only.

.. list-table::
   :header-rows: 1

   * - run
     - what it does
   * - ``hierarchy``
     - Yosys reads the corner's written libraries with ``read_liberty -lib`` and the harness, and runs ``hierarchy -check``, so that a cell that no library holds is refused
   * - ``ccF``
     - OpenSTA (``sta/time_paths.tcl``) reads the libraries, the harness, the SDC and the F x SPEF, reports each route's path from its input port to its output port for a rising and a falling input with ``report_checks -unconstrained`` at nine digits, and writes ``build/sta/CORNER/ROUTESET.ccF.sdf`` with six digits
   * - ``ccF_sdf``
     - the same run with that SDF read back

OpenSTA's ``write_sdf`` writes three digits unless told otherwise, which rounds each arc to 1 ps at the libraries' 1 ns unit, so the SDF is written with six. Every arc of the read-back run must agree with the first run within half a unit of the sixth digit (0.5 fs), plus one unit in the last place of the single-precision number that OpenSTA holds, both for the value it rounded and for the value it read back. The delay calculator is OpenSTA's default, ``dmp_ceff_elmore``.

``build/sta/CORNER/ROUTESET.json`` holds, for every route and input edge and at each factor, the path's delay and every pin on it with its edge, slew, arc delay and arrival, the run folders, the SDF files and the largest read-back difference.

Checks
------

``ebbxt sta-check`` makes two checks.

The hand check reads the 1 x SPEF of every corner and holds every route of the route set that lies at the geometry of the hand calculation (Routes, Hand figures of the sample), and whose pairs run its whole length, to the hand figures: its resistance, its ground capacitance and each grounded coupling, within 1%. The check fails CI whatever the pending list says. It also fails when no route of the route set lies at that geometry, because the SPEF could then not be checked by hand. The planted fault ``cc_unit_in_spef`` of the sign-off configuration writes every grounded coupling in pF under the SPEF's fF unit and must fail it.

The whole-path check holds each path's OpenSTA delay at 1 x, from the driver's input (the pad pin of an in route) to the end cell's output (the pad pin of an out route), to the quiet direct run of the same path and input edge, within the specification's 10%. A path outside it is a miss, which the command prints and which must stand in ``signoff/pending`` as ``sta:ROUTESET/CORNER/ROUTE/EDGE`` with its measured error. The command fails on a miss that the list does not name and on a row under which nothing misses, as the other checks do.

Beside each path, the check reports OpenSTA's error against the direct run of the circuit that the 1 x SPEF describes: the victim alone, with every coupling grounded at 1 x (the ``grounded`` run of *Pair runs*). The difference between the two errors is what grounding the couplings costs, and the error against the grounded run is OpenSTA's own on the circuit that it is given.

OpenSTA's 0 x and 2 x delays at the end pin, less its 1 x delay, form a window for the crosstalk delta. The direct in-phase and out-of-phase deltas of the same victim edge (Pair runs, Cases) are reported against it, and a direct delta outside the window is printed as a finding, not as a miss.

Limitations
-----------

The route network puts all of a route's capacitance at its far end. OpenSTA reduces such a net to a pi model whose near capacitance is zero, and its default delay calculator then drives the whole capacitance as if it lay at the driver pin and adds the wire's Elmore delay on top (the ``dmp_cap`` branch of its DMP calculator), which is pessimistic. Grounding a coupling at 1 x is pessimistic too, because a held neighbour's far node follows the victim's edge a little, so the quiet direct run is faster than the grounded one.

Results
-------

The figures below are from ``ebbxt sta`` and ``ebbxt sta-check`` in the main job on a clean clone of revision ``325d3ba``, on the sample route set. Each row gathers both input edges of the paths of one kind: the core pair (core_victim, core_aggressor), the three-route case (bus_left, bus_middle, bus_right), the out pair and the in pair. The errors are OpenSTA's 1 x path delay less the direct run's, over the direct run.

.. list-table:: OpenSTA at 1 x against the direct runs
   :header-rows: 1

   * - corner
     - paths
     - error against the quiet run (%)
     - error against the grounded run (%)
     - outside 10%
   * - typ
     - core pair
     - +3.67 to +7.08
     - +1.30 to +3.03
     - none
   * - typ
     - three routes
     - +10.80 to +15.80
     - +5.04 to +8.03
     - all 6
   * - typ
     - out pair
     - -2.19 to +1.03
     - -2.03 to +0.76
     - none
   * - typ
     - in pair
     - +4.78 to +5.06
     - +2.46 to +4.49
     - none
   * - slow
     - core pair
     - +1.11 to +5.31
     - -1.11 to +1.08
     - none
   * - slow
     - three routes
     - +7.09 to +11.83
     - +1.66 to +5.40
     - 3 of 6 (the rising input edge)
   * - slow
     - out pair
     - -3.24 to +0.72
     - -2.90 to +0.51
     - none
   * - slow
     - in pair
     - +3.59 to +5.79
     - +3.11 to +3.80
     - none
   * - fast
     - core pair
     - +7.46 to +9.59
     - +4.49 to +5.81
     - none
   * - fast
     - three routes
     - +15.20 to +18.58
     - +8.26 to +10.27
     - all 6
   * - fast
     - out pair
     - -0.86 to +1.41
     - -0.89 to +1.11
     - none
   * - fast
     - in pair
     - +3.39 to +7.54
     - +0.24 to +6.73
     - none

The 15 paths outside 10% stand in ``signoff/pending`` as ``sta:ring_sample/CORNER/ROUTE/EDGE`` with their errors. They are the three 500 um core routes, whose far-end capacitance is the largest of the sample and whose middle route is grounded on both sides, so both of the pessimisms named under Limitations are at their largest there. The error against the grounded run is OpenSTA's own, and it is within 10% on every path but the three routes on their rising input edge at fast (+10.27% for bus_left and bus_right, +10.01% for bus_middle).

The SPEF hand check passed on all 84 figures (nine routes with their resistance, ground capacitance and grounded couplings, at three corners). Every read-back arc of the nine OpenSTA runs of each corner agreed with its first run within the allowance, and the largest difference was 0.715 fs, at fast; an arc of several nanoseconds, as an output pad's, has a single-precision unit of about 0.24 fs. Every direct in-phase delta lies inside OpenSTA's window. The direct out-of-phase delta lies above OpenSTA's 2 x delta on 24 path edges, and each of them is printed as a finding: both edges of core_victim, out_victim and bus_middle and the falling input edge of the in pair, at every corner. On these edges a neighbour that switches the other way slows the victim more than a coupling at twice its value to a still node does, so OpenSTA's 2 x file is not a bound on the out-of-phase delta there. ``ebbxt sta`` took 2 s and ``ebbxt sta-check`` under 1 s of that run.

The planted fault ``cc_unit_in_spef`` of the sign-off command's run on the same build failed the hand check on all 10 grounded couplings at typ (written 0.0365234 fF against 36.522 fF by hand for the core pair) and the whole-path check on the in pair's rising edge (140.48 ps against 180.25 ps, -22.06%).
