Pair runs
=========

The direct ngspice runs are the reference that judges the closed forms and OpenSTA, and they are never adjusted. ``ebbxt simulate`` runs them for every route of a route set as a victim, among every route that the set pairs with it, and writes ``build/paths/CORNER/ROUTESET.json``. Each figure there names the run folder that made it.

Deck
----

Each run is one deck from the template ``ebbxt/decks/pair.sp``, built from the route network of the corner (Routes, Route network). For the victim and each of its neighbours the deck holds:

.. list-table::
   :header-rows: 1

   * - part
     - what is simulated
   * - input
     - a straight ramp over the input pin's swing, at the route's input transition over the driver library's slew thresholds; an in route starts from the 0.12 ns pad ramp
   * - driver
     - the kit netlist of the core driver, or the junction-capacitance netlist of the pad that its library was characterised on
   * - route
     - R from the driver's output to the far node, and the route's ground capacitance at the far node
   * - end cell
     - a real instance of sg13g2_buf_1, or of the output pad with the route's board load on its pad pin
   * - coupling
     - one capacitor between the victim's far node and each neighbour's; a neighbour's coupling to a route outside the deck is grounded on its own far node

Only the inputs, far nodes and end outputs of every route, and the victim's last-stage input, are saved. The maximum step is the shortest input ramp over 40, and at most the corner's longest settling gap over 400, and the step count is limited as in characterisation. At the study corner the maximum step follows the slower of the shortest input ramp and the fastest far-node edge of the deck's routes instead, as characterisation's step follows the output edge (Study corner below). A probe run only measures when the victim settles, so its maximum step is its window over 400. A run that fails, or whose far nodes and end outputs have not settled on their rails before the second edges and at the end, stops the command with the deck named.

Cases
-----

The cases of a victim are listed below. The labels and the sense of the neighbours' edges live in one table, ``ebbxt/cases.py``, which every view reads.

.. list-table::
   :header-rows: 1

   * - case
     - victim input
     - neighbours
   * - quiet
     - rises, then falls
     - inputs held low, so that each driver output stays on its rail
   * - in phase
     - rises, then falls
     - far nodes switch the same way as the victim's, aligned
   * - out of phase
     - rises, then falls
     - far nodes switch the other way, aligned
   * - glitch
     - held low, then in a second run held high
     - far nodes rise, then fall
   * - grounded
     - rises, then falls
     - left out, with each of the victim's couplings grounded at 1 x on its far node, which is the circuit of the 1 x SPEF (Static timing, Checks)

Phase is judged at the far nodes, so a neighbour's input edge follows from the sense of its driver. The alignment is at the input of each driver's last stage, the net on the gates of the devices whose drains are the output (A of an inverter, net1 of sg13g2_buf_1, Xleveldown.padres_n of sg13g2_IOPadIn), found in the cell's netlist. The quiet run of each route gives the time from its input edge to its last-stage input's 50% crossing, and each neighbour's input edge is shifted by the difference, so that both last-stage inputs cross 50% together.

The delay of a victim edge runs from the victim driver's input at its 50% to the end cell's input (the far node) at its 50%, with thresholds read from the kit Liberty header of each pin's library and taken on each pin's own swing. The delta of a case is its delay minus the quiet delay of the same edge. The path delay runs on to the end cell's output. In the quiet and aligned runs the far node's transition is measured too, at the driver library's slew thresholds, because it is the driver's output transition; the skew runs leave it out, since a skewed neighbour can carry the far node past a slew threshold before the victim's own edge. The glitch peak is the largest excursion of the victim's far node from its rail while the neighbours switch, in volts.

The time between the two edges of a run is set from quiet probe runs, as in characterisation. Each route is probed as a victim, in a window doubled until its far node and end output settle within 0.5% of their swing. The probe window starts at the route's gap at the corner simulated before, and at 2 ns at the first corner. It is doubled at most five times (from 2 ns, to 64 ns), and a route that has not settled by then is refused with that window named. At the study corner the window starts from the route's own C V / (2 I) and is doubled at most five times from there (Study corner below). A victim's gap is 1.5 times the longest settling time among the routes of its deck plus 50 ps, because its neighbours switch too. In a switching run the second edges start that gap after the last first edge has ended, so a neighbour shifted by the alignment or the skew still settles before them. Every run keeps the maximum step of the corner's longest gap, so that a victim's figures do not depend on the gaps of the other decks at its corner. The gaps go to ``gaps_ns`` of the paths file, and the longest to ``gap_ns``. Edge times are rounded to 1 fs, because two sources whose edges lie a few zeptoseconds apart stop ngspice with "Timestep too small".

Two victims whose decks describe the same circuit share one set of runs. The circuits are compared from the members' electrical description (driver and end cells, input ramp, route resistance and capacitances, board load, the couplings inside the deck and the couplings that the deck grounds), exactly and in any order of the neighbours, never by name. The first victim in route-set order is simulated, and the other takes every figure with the run folder that made it. Each corner's result names such victims in its ``same_as`` map. In the sample, ``in_aggressor`` shares the runs of ``in_victim`` and ``bus_right`` those of ``bus_left``.

Skew sweep
----------

Aligned switching judges the closed forms, but it is not the worst case. At the skew corners (typ in CI) each victim edge and switching case is run again with the neighbours shifted from alignment by 9 skews spread evenly over twice the quiet delay to the far node either side, and then at the midpoint of the worst interval twice over (the interval beside the largest delta for out of phase and the least for in phase). The largest and least deltas are reported with their skews beside the aligned ones. A positive skew delays the neighbours.

Checks
------

.. list-table::
   :header-rows: 1

   * - check
     - rule
     - where
   * - sign check
     - on every victim of a pair at minimum spacing, at every corner and both edges, the aligned in-phase delta must be below -2 ps and the out-of-phase delta above +2 ps; a missing figure fails
     - ``ebbxt signs``, which fails on any miss that ``signoff/pending`` does not name, on a missing delta or pair result whatever the list says, and on a ``signs`` row under which nothing fails
   * - quiet floor
     - a route set whose quiet path delay is under 40 ps at any corner is refused, with the route and corner named, because 10% of it would lie below the 2 ps floor of an arc
     - ``ebbxt simulate``
   * - swapped labels
     - the patch ``tests/faults/swapped_phase_labels.patch`` swaps the two labels in ``ebbxt/cases.py``, and the sign check of ``tests/cases/sign_pair.toml`` at typ must fail
     - the fault entry ``swapped_phase_labels`` of the sign-off configuration

``tests/test_pairs.py`` holds their tests, and a hand calculation that judges the case table and the delay measurement: two identical lines of 1 kohm and 100 fF, driven by ideal steps, with 50 fF between their far nodes, give R C ln 2 in phase and R (C + 2 Cc) ln 2 out of phase within 1%.

Results
-------

The tables of quiet delays, aligned deltas and glitch peaks and of the skew sweep are from ``build/paths/CORNER/ring_sample.json`` of the CI run on a clean clone of revision ``4ac75cb``, on two cores (``.ci/run`` under ``taskset -c 0,1``).

In the CI run on a clean clone of revision ``b35de61`` the gaps between the two edges of a run were 0.67 ns (the core pair), 1.19 ns (the in pair), 1.28 ns (the three-route case) and 15.68 ns (the out pair) at typ, 0.86 ns to 24.79 ns at slow and 0.54 ns to 10.96 ns at fast, and the pair runs left 290 raw files in 53 MB.

.. list-table:: Quiet delays, aligned deltas and glitch peaks
   :header-rows: 1

   * - corner
     - victim
     - quiet delay to the far node, rise, fall (ps)
     - quiet path delay, rise, fall (ps)
     - in-phase delta, rise, fall (ps)
     - out-of-phase delta, rise, fall (ps)
     - glitch peak, victim low: aggressor rise, fall; victim high: rise, fall (mV)
   * - typ
     - core_victim
     - 86.0, 95.2
     - 154.1, 168.5
     - -24.3, -29.4
     - +35.7, +49.1
     - 213, 268, 177, 192
   * - typ
     - core_aggressor
     - 64.9, 69.8
     - 123.3, 129.9
     - -8.4, -10.3
     - +5.0, +9.8
     - 113, 144, 90, 108
   * - typ
     - out_victim
     - 126.9, 146.5
     - 2997.4, 3402.0
     - -36.8, -47.7
     - +55.0, +82.7
     - 194, 228, 172, 189
   * - typ
     - out_aggressor
     - 89.7, 98.8
     - 2951.7, 3282.5
     - -9.9, -13.1
     - +8.8, +19.0
     - 114, 139, 98, 116
   * - typ
     - in_victim
     - 106.0, 478.5
     - 180.2, 560.3
     - -22.5, -33.2
     - +2.9, +39.2
     - 122, 83, 158, 126
   * - typ
     - in_aggressor
     - 106.0, 478.5
     - 180.2, 560.3
     - -22.5, -33.2
     - +2.9, +39.2
     - 122, 83, 158, 126
   * - typ
     - bus_left
     - 80.8, 88.4
     - 149.9, 160.9
     - -8.2, -10.2
     - +6.5, +13.9
     - 117, 147, 98, 119
   * - typ
     - bus_middle
     - 121.9, 144.8
     - 214.4, 246.7
     - -57.2, -75.7
     - +127.9, +159.7
     - 439, 548, 416, 427
   * - typ
     - bus_right
     - 80.8, 88.4
     - 149.9, 160.9
     - -8.2, -10.2
     - +6.5, +13.9
     - 117, 147, 98, 119
   * - slow
     - core_victim
     - 114.6, 126.7
     - 225.2, 246.0
     - -34.9, -42.5
     - +62.1, +76.5
     - 197, 254, 173, 178
   * - slow
     - core_aggressor
     - 82.8, 88.4
     - 172.4, 183.6
     - -9.5, -11.4
     - +6.6, +12.0
     - 91, 114, 72, 81
   * - slow
     - out_victim
     - 179.2, 203.1
     - 5126.9, 5535.7
     - -62.3, -75.2
     - +98.1, +128.5
     - 174, 211, 156, 166
   * - slow
     - out_aggressor
     - 115.8, 127.6
     - 5052.5, 5328.5
     - -14.4, -18.6
     - +12.9, +23.1
     - 90, 108, 76, 85
   * - slow
     - in_victim
     - 163.8, 718.3
     - 285.0, 851.5
     - -34.4, -52.9
     - +2.0, +62.2
     - 100, 64, 130, 101
   * - slow
     - in_aggressor
     - 163.8, 718.3
     - 285.0, 851.5
     - -34.4, -52.9
     - +2.0, +62.2
     - 100, 64, 130, 101
   * - slow
     - bus_left
     - 103.6, 113.2
     - 210.4, 228.0
     - -10.9, -14.0
     - +9.7, +17.3
     - 90, 109, 74, 84
   * - slow
     - bus_middle
     - 176.4, 204.7
     - 327.1, 370.4
     - -93.5, -116.9
     - +211.9, +245.5
     - 391, 518, 401, 379
   * - slow
     - bus_right
     - 103.6, 113.2
     - 210.4, 228.0
     - -10.9, -14.0
     - +9.7, +17.3
     - 90, 109, 74, 84
   * - fast
     - core_victim
     - 69.2, 73.3
     - 113.9, 119.7
     - -21.3, -24.4
     - +25.1, +31.6
     - 215, 256, 191, 204
   * - fast
     - core_aggressor
     - 51.0, 52.7
     - 91.5, 94.0
     - -7.7, -9.0
     - +4.9, +7.1
     - 128, 152, 112, 127
   * - fast
     - out_victim
     - 100.8, 109.3
     - 2037.6, 2324.5
     - -26.3, -31.5
     - +37.4, +52.4
     - 205, 227, 192, 203
   * - fast
     - out_aggressor
     - 74.3, 78.2
     - 2006.7, 2259.0
     - -9.2, -11.1
     - +8.9, +14.5
     - 138, 156, 128, 143
   * - fast
     - in_victim
     - 67.1, 321.3
     - 114.7, 372.4
     - -14.6, -21.6
     - +3.7, +27.8
     - 161, 115, 185, 150
   * - fast
     - in_aggressor
     - 67.1, 321.3
     - 114.7, 372.4
     - -14.6, -21.6
     - +3.7, +27.8
     - 161, 115, 185, 150
   * - fast
     - bus_left
     - 65.4, 68.9
     - 112.7, 117.3
     - -7.7, -9.1
     - +6.7, +10.7
     - 147, 171, 134, 152
   * - fast
     - bus_middle
     - 95.6, 105.9
     - 154.9, 169.7
     - -44.9, -53.9
     - +86.7, +104.3
     - 471, 545, 453, 462
   * - fast
     - bus_right
     - 65.4, 68.9
     - 112.7, 117.3
     - -7.7, -9.1
     - +6.7, +10.7
     - 147, 171, 134, 152

Each pair of the sample is listed both ways round. The routes of the in pair and the two outer routes of the three-route case are identical in pairs, so their figures are too. The quiet delay runs from the driver's input to the far node, and the path delay on to the end cell's output (the pad pin of an out route, with its 5 pF).

The middle route of the three-route case, with a neighbour on each side and the weaker driver (sg13g2_inv_4 against two sg13g2_inv_8), moves the most: +127.9 ps out of phase and -57.2 ps in phase on its rising input edge at typ, about 1.05 times and 0.47 times its quiet delay to the far node. A route driven by sg13g2_inv_8 beside one driven by sg13g2_inv_4 moves by a few picoseconds only.

.. list-table:: Skew sweep at typ
   :header-rows: 1

   * - victim
     - input edge
     - out of phase, aligned (ps)
     - out of phase, largest (ps, at skew)
     - in phase, aligned (ps)
     - in phase, least (ps, at skew)
   * - core_victim
     - rise
     - +35.7
     - +36.1 at -11 ps
     - -24.3
     - -46.5 at -65 ps
   * - core_victim
     - fall
     - +49.1
     - +52.7 at +36 ps
     - -29.4
     - -50.0 at -59 ps
   * - core_aggressor
     - rise
     - +5.0
     - +14.7 at -57 ps
     - -8.4
     - -23.6 at -81 ps
   * - core_aggressor
     - fall
     - +9.8
     - +21.1 at -44 ps
     - -10.3
     - -23.9 at -78 ps
   * - out_victim
     - rise
     - +55.0
     - +59.0 at -48 ps
     - -36.8
     - -53.6 at -95 ps
   * - out_victim
     - fall
     - +82.7
     - +84.0 at +37 ps
     - -47.7
     - -63.7 at -92 ps
   * - out_aggressor
     - rise
     - +8.8
     - +19.7 at -90 ps
     - -9.9
     - -22.6 at -112 ps
   * - out_aggressor
     - fall
     - +19.0
     - +31.2 at -62 ps
     - -13.1
     - -23.9 at -99 ps
   * - in_victim
     - rise
     - +2.9
     - +28.0 at -119 ps
     - -22.5
     - -32.5 at -53 ps
   * - in_victim
     - fall
     - +39.2
     - +39.2 at +0 ps
     - -33.2
     - -54.9 at -120 ps
   * - in_aggressor
     - rise
     - +2.9
     - +28.0 at -119 ps
     - -22.5
     - -32.5 at -53 ps
   * - in_aggressor
     - fall
     - +39.2
     - +39.2 at +0 ps
     - -33.2
     - -54.9 at -120 ps
   * - bus_left
     - rise
     - +6.5
     - +17.5 at -101 ps
     - -8.2
     - -24.3 at -111 ps
   * - bus_left
     - fall
     - +13.9
     - +28.9 at -77 ps
     - -10.2
     - -24.2 at -110 ps
   * - bus_middle
     - rise
     - +127.9
     - +138.1 at +61 ps
     - -57.2
     - -147.2 at -122 ps
   * - bus_middle
     - fall
     - +159.7
     - +176.0 at +72 ps
     - -75.7
     - -148.9 at -127 ps
   * - bus_right
     - rise
     - +6.5
     - +17.5 at -101 ps
     - -8.2
     - -24.3 at -111 ps
   * - bus_right
     - fall
     - +13.9
     - +28.9 at -77 ps
     - -10.2
     - -24.2 at -110 ps

A negative skew makes the neighbours switch first. Out of phase, the largest delta of a victim driven by sg13g2_inv_4 beside one neighbour (core_victim, out_victim) lies within 4 ps of the aligned one. The victims driven by sg13g2_inv_8, whose neighbour is the weaker driver, gain 9.7 ps to 15.0 ps more when the neighbour switches 44 ps to 101 ps earlier, and the middle route of the three gains 10.2 ps and 16.3 ps when its neighbours switch 61 ps and 72 ps later. In phase, the least delta of every victim lies 53 ps to 127 ps before alignment, 10 ps to 90 ps below the aligned one, because a neighbour that switches first has already moved the victim's far node its own way. The in pair's rising edge shows +2.9 ps out of phase when aligned and +28.0 ps at a skew of -119 ps, because its aggressor's slow falling p2c must start well before the victim's fast rising one to oppose it. Its falling edge is worst when aligned.

In the CI run of ``4ac75cb`` the sign check passed on 106 of the 108 aligned deltas of the three corners. The two misses are the two views of the in pair's rising edge at slow, +1.99 ps out of phase against the +2 ps of the check, and stand in ``signoff/pending`` with that figure. The planted swapped-label fault made the sign check fail on all 8 deltas of ``tests/cases/sign_pair.toml`` at typ in the sign-off run of that CI run.

Study corner
------------

The sub-threshold study corner, subvt (tt, 25 C, 0.3 V), runs only core routes, because every I/O cell needs iovdd and its hv stages do not switch at a core supply below threshold. ``ebbxt run`` runs the route set ``tests/cases/subvt_sample.toml`` there, which holds the core pair of the sample alone, after the Liberty corners (its ``--study`` option, empty for none). ``tests/cases/subvt_ring.toml`` adds the three-route case and is run outside CI. The pins, arcs and thresholds come from the kit's typical tables, because the kit ships no Liberty at 0.3 V, and the thresholds are percentages of each pin's swing.

At 0.3 V a route's edges last hundreds of nanoseconds. Its probe window therefore starts at C V / (2 I), where C is the far node's capacitance (the route's ground capacitance, every coupling and the receiver's pin capacitance), V the swing and I the weaker of its driver's two sub-threshold currents at full gate drive from the study fit (*Device fit*). The window is doubled at most five times from there, and a route that has not settled then is refused with its last window named. The quiet probe that settles also gives the route's fastest far-node edge over its full swing (its 20% to 80% transition over 0.6). The maximum step of every run at the corner is the slower of the shortest input ramp and the fastest far-node edge of the deck's routes, over 40, and at most the corner's longest gap over 400. ngspice places a point on every corner of the input ramps, so a step far longer than a 0.16 ns input ramp still resolves it.

.. list-table:: The core pair at subvt, from ``ebbxt simulate`` in the study steps at revision ``7393a97`` on two cores (``taskset -c 6,7``)
   :header-rows: 1

   * - victim
     - quiet delay to the far node, rise, fall (ns)
     - far-node transition, rise, fall (ns)
     - in-phase delta, rise, fall (ns)
     - out-of-phase delta, rise, fall (ns)
     - glitch peak, victim low: aggressor rise, fall; victim high: rise, fall (mV)
   * - core_victim
     - 158.52, 70.25
     - 221.57, 89.35
     - -87.03, -38.16
     - +114.51, +23.68
     - 23.0, 19.2, 100.9, 25.3
   * - core_aggressor
     - 85.32, 37.86
     - 118.00, 47.09
     - -26.44, -11.03
     - +56.61, -2.05
     - 8.2, 7.5, 33.8, 9.8

core_victim's first probe window was its estimate of 146.5 ns, and it settled in the third, 586 ns, 509.7 ns after its input edge, which gave a gap of 764.5 ns for both routes. The fastest far-node edge was about 78 ns (core_aggressor's rising far node), so the maximum step was set by the gap, at 1.911 ns, and each run holds about 830 points. The same three decks of core_victim (quiet, in phase, out of phase) run again with a maximum step of 0.1 ns (about 15,300 points) moved no delay by more than 7 ps and no delta by more than 4.4 ps.

core_aggressor's aligned out-of-phase delta on its falling input edge is negative, -2.05 ns. Its far node, driven by sg13g2_inv_8, crosses 50% about 38 ns after its input, while its sg13g2_inv_4 neighbour's crosses about 160 ns after its own, so the neighbour has barely moved when the victim's edge is over. In the quiet run the neighbour is held at its rail by its pmos and rises 23 mV above it as the victim rises. In the out-of-phase run that pmos has turned off, and the neighbour floats up with the victim by 55 mV, so the victim sees less of its coupling than in the quiet run. The sign check fails on it, and the row stands in ``signoff/pending``.

.. list-table:: The three-route case at subvt, from ``ebbxt simulate`` of ``tests/cases/subvt_ring.toml`` outside CI at revision ``7393a97``
   :header-rows: 1

   * - victim
     - quiet delay to the far node, rise, fall (ns)
     - in-phase delta, rise, fall (ns)
     - out-of-phase delta, rise, fall (ns)
   * - bus_left, bus_right
     - 127.91, 56.51
     - -34.25, -14.09
     - +66.50, -1.72
   * - bus_middle
     - 317.93, 139.74
     - -242.63, -105.71
     - +342.39, +171.71

The middle route, sg13g2_inv_4 between two sg13g2_inv_8, moves by up to 1.08 times its quiet delay out of phase and 0.76 times in phase. The outer routes show the core pair's negative out-of-phase delta on their falling input edge (-1.72 ns), for the same reason, and stand in ``signoff/pending``. The core pair in that run lies within 0.02 ns of the figures above in every delta, because its runs keep the step of the set's longest gap.

.. list-table:: Cost of the study corner in the CI sample, on two cores (``taskset -c 6,7``) at revision ``7393a97``
   :header-rows: 1

   * - step
     - wall time (s)
     - ngspice CPU (s)
   * - ``ebbxt characterise`` at subvt (stage tables of sg13g2_inv_4, sg13g2_inv_8 and sg13g2_buf_1)
     - 24
     - 39
   * - ``ebbxt routes`` of the study route set
     - 1
     - 0
   * - ``ebbxt simulate`` of the study route set
     - 8
     - 13
   * - ``ebbxt signs`` of the study route set
     - 1
     - 0
   * - ``ebbxt closed-form`` of the study route set
     - 18
     - 0
   * - ``ebbxt closed-form-check`` of the study route set
     - 0
     - 0

The study fit was part of ``ebbxt fit`` before, and its drain-factor variant adds no run. The study corner therefore adds about 52 s and 52 ngspice CPU-seconds to ``ebbxt run``, and its tests about 40 s to the test step (164 s against 124 s for revision ``1674004``, before the study corner, in one session on the same two cores), together about 1.5 minutes to CI. The three-route case at subvt took 14 s and 25 ngspice CPU-seconds to simulate and 24 s for its closed forms.

Limitations
-----------

A victim is run with its own neighbours only, and a neighbour's coupling to a third route is grounded. The skew sweep moves all neighbours of a victim together. The glitch runs hold the victim's input at each rail and switch the neighbours aligned with each other, with no skew sweep.
