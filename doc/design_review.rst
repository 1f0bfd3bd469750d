Design review
=============

This table follows each finding of the design review of the first plan to its fix in ebbxt and to the test or run that covers it. A finding whose part is not built yet names the pending row that holds it and the piece of work that will build it. The second table holds the cases of the second review of the plan.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 22 7 27 22

   * - #
     - finding
     - failing case
     - severity
     - fix in ebbxt
     - covered by
   * - 1
     - Cc in the wrong unit is not caught by the whole-path bound
     - inv_4 into 300 um of Metal3 into IOPadOut4mA at 1 pF: Cc cut 1000 times moves the path by 2.7% (rise) and 2.4% (fall)
     - high
     - The fault goes into the SPEF writer and is caught by the check of the 1 x SPEF's grounded Cc against the hand figure of the sample pair, and again by the 10% bound on the in path.
     - The per-unit-length Cc of Metal3 at the sample's geometry is held to a hand calculation from the ITF in ``tests/test_parasitics.py``. The SPEF writer, its check against the hand figure and the fault are not built yet (``plan:routes:spef``, ``plan:fault:cc_unit_in_spef``); no issue is filed for them yet.
   * - 2
     - The second method for parasitics cannot judge them
     - setRC.tcl gives 1.54 ohm/um for Metal3 where RPSQ/W gives 0.44, and one fitted total with no coupling term
     - medium
     - R, Cc and the total are held to a hand calculation from the typical ITF (10%) and to the kit's OpenRCX pattern rules (factor 1.5); setRC.tcl is not used.
     - ``tests/test_parasitics.py``: R, Cg and Cc of Metal3 at 0.2 um and 0.21 um within 10% of a hand calculation written out from the ITF, and Cc and the total of every route layer within a factor of 1.5 of the kit's OpenRCX rules, read by ``ebbxt/openrcx.py``. The figures are in ``doc/routes.rst``.
   * - 3
     - Out of phase at the pads is not out of phase at the stage the closed form models
     - IOPadIn's p2c rises in about 0.08 ns and falls in about 0.45 ns, so the two edges need not overlap
     - high
     - Phase is defined at the last stage's input, and the aggressor is skewed from quiet runs so that both last-stage inputs cross 50% together; the closed form reads per-cell stage tables. ``ebbxt simulate`` finds each driver's last-stage input in its netlist (the net on the gates of the devices whose drains are the output: A of an inverter, net1 of sg13g2_buf_1, Xleveldown.padres_n of sg13g2_IOPadIn) and shifts each aggressor by the difference of the two routes' quiet last-stage times. Phase itself is judged at the far nodes, so that a mixed pair of an inverting and a non-inverting driver is aligned the right way round.
     - ``tests/test_sweep.py`` (the last-stage nets) and ``tests/test_pairs.py`` (phase at the far nodes for every mix of senses), and the pair runs of CI, figures in ``doc/pairs.rst``. The stage tables that ``ebbxt characterise`` writes (``build/stages/CORNER/CELL.json``) give the closed forms each driver's last-stage arrival and ramp, and the closed forms align both last-stage inputs at their 50% points; ``tests/test_stages.py`` and the closed-form figures of ``doc/closed_form.rst``. The in pair is where the closed forms miss most, because the pad's last-stage input is driven by its weak level shifter and moves with the coupled output, while the closed form takes it from a single-cell run; its misses stand in ``signoff/pending`` and ``doc/closed_form.rst`` gives the measured figures.
   * - 4
     - Slow input ramps fall outside the region order
     - inv_4 at typ, 0.1 ns ramp, 100 ohm, 40 fF: saturation exit at 0.248 ns, ramp end at 0.267 ns
     - high
     - The paper's slow-ramp order is chosen per driver from its exit time; the exit exactly at the ramp's end is a test.
     - ``ebbxt/closed_form.py`` takes each driver's regions from its own events, so the order follows from the computed exit against the ramp end, and both orders occur in the sample (``doc/closed_form.rst``). ``tests/test_closed_form.py`` finds the load at which the exit falls exactly at the ramp end, and checks the order on both sides of it and that the delay is continuous across it.
   * - 5
     - The sub-threshold corner has no path that can run
     - every path holds an I/O cell that needs iovdd
     - high
     - A core path kind is the only kind at subvt; the I/O paths at subvt are listed as not applicable.
     - Not built yet (``plan:paths:core/subvt``); the not-applicable rows ``plan:paths:in/subvt`` and ``plan:paths:out/subvt`` stand in the pending list with their reason.
   * - 6
     - The sub-threshold boundaries leave a band with no model
     - at 0.30 V the 20% and 80% crossings fall between 4 Ut and Ut
     - medium
     - One boundary at 4 Ut. ``ebbxt fit`` fits B and eta on the points at or above 4 Ut and gamma on the points from 0 to 4 Ut, and the law it writes takes the region of every drain voltage from that one boundary.
     - ``tests/test_transistor.py`` (points just either side of 4 Ut fall in the sub-linear and the sub-saturation set, and the law switches there) and the fits of ``doc/device_fit.rst``; the closed forms that use the law are not built yet (``plan:closed_form:subthreshold``).
   * - 7
     - The swapped-label fault has no failing item
     - swapping the labels in the shared case table swaps both views, so the closed-form bound passes
     - high
     - A sign check that fails CI on every minimum-spacing pair, and a closed-form check that fails on any miss the pending list does not already name. ``ebbxt signs`` holds every aligned in-phase delta of a minimum-spacing pair below -2 ps and every out-of-phase delta above +2 ps at every corner, and fails on any miss that ``signoff/pending`` does not name. The labels live in one table, ``ebbxt/cases.py``.
     - The fault entry ``swapped_phase_labels`` of the sign-off configuration (its patch swaps the two labels, and the sign check of the smallest pair run fails), and ``tests/test_pairs.py`` (just past -2 ps and +2 ps, and a hand calculation of two coupled lines that a swapped label fails). The in pair at slow gives +1.99 ps out of phase on its rising edge and stands in ``signoff/pending``. ``ebbxt closed-form-check`` fails on every closed-form miss that ``signoff/pending`` does not name and on every pending row under which nothing misses; ``tests/test_crosstalk.py`` holds cases just past the 5% and the 2 ps limits.
   * - 8
     - A left-out cell voids every path at its corner
     - IOPadOut4mA left out of the slow library: OpenSTA makes a black box and reports no path
     - high
     - The characteriser leaves a missing cell out of its corner's library and names it as ``ebbxt:liberty:CELL/CORNER/present``; ``ebbxt characterise`` fails when the pending list does not name it. The harness, SDC and SPEF written per corner are not built yet.
     - ``tests/test_characterise.py`` (a missed cell is left out of its library, and a grid past its point limit or a probe that never settles is a miss) and ``tests/test_cli.py`` (a miss not on the pending list fails); the per-corner harness is not built yet (``plan:routes:harness``).
   * - 9
     - A run that stops early leaves a valid-looking raw file
     - IOPadOut4mA at typ, 1 pF, stopped at 2.525 ns with a consistent 529-point raw file
     - high
     - A run is complete only when its raw file reaches the stop time and its log holds no "Timestep too small", "aborted" or "interrupted". The step count is limited with ngspice's ``stop after``, and a run that reaches it ends early and so fails.
     - ``tests/test_raw.py`` (a run stopped with ``stop after`` reads, and fails once its stop time is given) and ``tests/test_spice.py`` (the runner fails on an early stop, a short ``tran``, a missing raw file and a rejected deck).
   * - 10
     - The whole-path bound cannot judge an in path near zero delay
     - IOPadIn into 300 um into buf_1 at typ: +93 ps at a 0.12 ns pad ramp, -119 ps at 1.2 ns
     - high
     - The in path starts from a fixed 0.12 ns pad ramp and ends at the receiver's output; route sets with a quiet path under 40 ps are refused.
     - The route-set reader refuses an in route whose pad ramp is not 0.12 ns (``tests/test_routeset.py``), and ``ebbxt simulate`` refuses a route set whose quiet path delay is under 40 ps at any corner, naming the route and corner (``tests/test_pairs.py``, just either side of 40 ps). The whole-path bound itself waits for OpenSTA (``plan:sta:opensta``).
   * - 11
     - The pad diode hazard is larger than the plan said
     - gmin 1e-8 finished a 1 pF IOPadOut4mA run but stopped the 10 pF one; IOPadIn at ss stopped with 1e-6
     - medium
     - The pads are characterised and signed off on a project netlist whose antenna and pad diodes keep the kit's cards without their transit time, given to the sign-off command by the ``netlist`` key. ``ebbxt pad-options`` showed that no option set up to ``gmin=1e-6 method=gear`` lets every pad run finish on the kit netlist, and that the strongest set moves core delays by up to 0.88%, so ``[spice] options`` stays empty.
     - ``tests/test_netlists.py`` (the generator, and one diode's junction capacitance against a hand calculation from its cards), the pad options study recorded in ``doc/characterisation.rst``, and the CI run, in which every pad run of the three corners finishes and the sign-off command simulates the same netlist.
   * - 12
     - Raw files would outgrow the build folder
     - a pad run that saves every node writes 3.8 MB
     - medium
     - Each arc deck writes only the input and output of each instance and the source current of the one instance whose capacitance is measured.
     - The CI run; ``tests/test_characterise.py`` checks the deck. The arc decks of a whole characterisation left 964 raw files in ``build/runs`` in the run recorded in ``doc/characterisation.rst``.

Cases of the second review
--------------------------

These cases were found by reading the plan. Each is answered with its state in ebbxt.

.. list-table::
   :header-rows: 1
   :widths: 4 22 14 60

   * - #
     - case
     - state
     - answer
   * - 1
     - A route with a neighbour on each side is analysed with only one of them
     - fixed for the direct runs; the two-line closed form leaves a victim with two neighbours out
     - The case held for the plan. ``ebbxt simulate`` runs every victim among all the routes paired with it, all held for the quiet run and all switching for the deltas, and grounds a neighbour's coupling to a route outside the deck on that neighbour. The sample's three-route case (``bus_left``, ``bus_middle``, ``bus_right``, 500 um on Metal3) gives the middle route an aligned out-of-phase delta of +127.9 ps on its rising input edge at typ, against +6.5 ps for an outer route, whose second side is open (``doc/pairs.rst``). ``ebbxt closed-form`` computes only victims with one neighbour and records the middle route under ``not_two_line``; closed forms with two neighbours stay in ``signoff/pending`` (``plan:pairs:three_routes``) until a three-line form is built.
   * - 2
     - The 0.5% check on the pad simulation options compares a run with itself
     - fixed
     - The case held for the plan. ``ebbxt pad-options`` takes the junction-capacitance netlist at ngspice's default options as the reference for every pad case, and measures the option set on the core cells against default options too. No set tried finished every pad run on the kit netlist, and ``gmin=1e-6 method=gear`` moved core delays by up to 0.88% and slews by up to 5.0%, so the pads run on the junction-capacitance netlist and ``[spice] options`` stays empty for every run. The figures are in ``doc/characterisation.rst``. The sub-threshold corner is not built yet, and it inherits the same empty options.
   * - 3
     - Five of the planned cells never reach the sign-off command
     - fixed
     - ``ebbxt characterise`` takes its cells from the sign-off configuration's ``[library] cells`` unless told otherwise, and CI runs it with no cell list, so every claimed cell is characterised at every corner and read by signoff in CI. A cell stays in ``signoff/pending`` until signoff has read its tables. ``tests/test_cli.py`` checks the default.
   * - 4
     - Aligned switching understates how far a neighbour can move the delay
     - fixed
     - The case held. ``ebbxt simulate`` sweeps the neighbours' skew at typ for each victim edge and switching case (9 skews over twice the quiet delay either side of alignment, then two bisections of the worst interval) and reports the largest and least deltas with their skews beside the aligned ones. In the sample at typ the middle route of the three-route case moves from +127.9 ps aligned to +138.1 ps at a skew of +61 ps out of phase, and from -57.2 ps to -147.2 ps at -122 ps in phase, on its rising input edge (``doc/pairs.rst``). An earlier probe at typ, whose deck was not committed, had given +59.5 ps aligned and +65.1 ps at the worst skew for an sg13g2_inv_4 victim.
