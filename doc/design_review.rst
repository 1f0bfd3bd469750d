Design review
=============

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
     - Cc cut 1000 times on sg13g2_inv_4 into 300 um of Metal3 into sg13g2_IOPadOut4mA at 1 pF moves the out path by less than the 10% bound, and a slip in the shared route network moves all three views together
     - high
     - ``ebbxt routes`` computes R, Cg and Cc per unit length from the kit's typical ITF and writes each route's figures from them. The tests hold the per-unit-length figures to a hand calculation and to the kit's OpenRCX pattern rules, and the route network to the per-unit-length figures, so a unit slip in the shared route network fails these tests. ``ebbxt sta-check`` holds the resistance, the ground capacitance and each grounded Cc of every route at the hand geometry in the 1 x SPEF to the hand figures within 1%, and each path's OpenSTA delay at 1 x to the quiet direct run within 10%.
     - ``tests/test_parasitics.py`` (R, Cg and Cc of Metal3 at minimum width and spacing against a hand calculation from the ITF, and Cc and the total of every routing layer against the kit's OpenRCX rules) ``tests/test_routes.py`` (each route's couplings and ground capacitance as the per-unit-length figures times its length) and ``tests/test_sta.py`` (the hand check just either side of 1%, and a coupling written in pF failing it). The fault entry ``cc_unit_in_spef`` of the sign-off configuration plants the unit slip in the SPEF writer and must fail the hand check (Static timing, Checks).
   * - 2
     - The second method for parasitics cannot judge them
     - the ihp-sg13g2 ``setRC.tcl`` of the OpenROAD flow scripts gives 1.54 ohm/um for Metal3, where RPSQ / w gives 0.44 ohm/um at 0.2 um, and one fitted total of 0.183 fF/um with no coupling term
     - medium
     - R, Cg and Cc are held to a hand calculation from the typical ITF, and Cc and the total to the kit's OpenRCX pattern rules, read by ``ebbxt/openrcx.py``. ``setRC.tcl`` is not used.
     - ``tests/test_parasitics.py``, with the figures in the References section of the routes document.
   * - 3
     - Out of phase at the pads is not out of phase at the stage the closed form models
     - sg13g2_IOPadIn's p2c rises much sooner after the pad than it falls (106.0 ps and 478.5 ps from the pad to the far node of in_victim at typ, in the CI run of ``4ac75cb``), so with both pads switched together the victim's edge can be over before the aggressor's starts
     - high
     - ``ebbxt simulate`` finds each driver's last-stage input in its netlist (the net on the gates of the devices whose drains are the output) and shifts each neighbour by the difference of the quiet last-stage times, so that both last-stage inputs cross 50% together. Phase is judged at the far nodes, so a pair of an inverting and a non-inverting driver is aligned the right way round. The closed forms read the last-stage arrival and ramp of each driver from the stage files that ``ebbxt characterise`` writes, and align the same way. Where the last-stage input is a net inside the cell, as in sg13g2_IOPadIn, the closed forms model it as a driven node: its single-cell waveform plus a deviation that the output's departure from its own single-cell waveform drives through the node's feedback share and recovery rate, both fitted from single-cell runs at two loads, refined in a fixed number of passes. Each neighbour is aligned at its stage crossing in its own quiet case, as the pair runs align it.
     - ``tests/test_sweep.py`` (the last-stage nets), ``tests/test_pairs.py`` (phase at the far nodes for every mix of senses), ``tests/test_stages.py`` (the driven-input figures against a run at a third load), ``tests/test_crosstalk.py`` (the passes, the alignment and the refusal of an undecided case), and the pair runs in the CI run of ``4ac75cb``. The in pair's remaining closed-form misses stand in ``signoff/pending`` by name, with the figures in the Results section of the closed-form document.
   * - 4
     - Slow input ramps fall outside the region order
     - sg13g2_inv_4 at typ with a 0.1 ns input ramp into 100 ohm and 40 fF leaves saturation before its input ramp ends, which no region of the fast order describes
     - high
     - ``ebbxt/closed_form.py`` takes each driver's regions from its own events, so the fast or slow order follows from the computed saturation exit against the end of the input ramp.
     - ``tests/test_closed_form.py`` finds the load at which the exit falls exactly at the ramp's end, and checks the order on both sides of it and that the delay is continuous across it. Both orders occur in the sample (Closed forms, Results).
   * - 5
     - The sub-threshold corner has no path that can run
     - every path holds an I/O cell that needs iovdd
     - high
     - A route set has a core kind, from a core driver to a core receiver, which is the only kind that can run at subvt. ``ebbxt run`` runs the sample's core pair at subvt through a route set of its own, ``tests/cases/subvt_sample.toml``, with stage tables, route networks, pair runs, sign check and closed forms there, and the three-route case runs at subvt outside CI (``tests/cases/subvt_ring.toml``). The I/O paths at subvt are listed as not applicable.
     - The study steps of ``ebbxt run`` on ``tests/cases/subvt_sample.toml``, whose run at revision ``7393a97`` is named in the pair runs document (Study corner) and the closed-form document (Results, Study corner). The rows ``plan:paths:in/subvt`` and ``plan:paths:out/subvt`` stand in ``signoff/pending`` with their reason.
   * - 6
     - The sub-threshold boundaries leave a band with no model
     - boundaries at Ut (26 mV) and 4 Ut (103 mV) at 25 C leave the band between them without a model, and at a 0.30 V supply the 20% and 80% crossings put 60 mV across the active device, inside that band
     - medium
     - One boundary at 4 Ut. ``ebbxt fit`` fits B and eta on the points at or above 4 Ut and gamma on the points from 0 to 4 Ut, and the law it writes takes the region of every drain voltage from that one boundary.
     - ``tests/test_transistor.py`` (points just either side of 4 Ut fall in the sub-linear and the sub-saturation set, and the variant's drain factor starts at 4 Ut), the fits of the device fit document, and ``tests/test_subthreshold.py``, where the closed forms take the same boundary: a far-node crossing just either side of a driver's exit at 4 Ut lies in the region of its side, a held victim just either side of 4 Ut changes region, and every case agrees with the numerical integration of its circuit.
   * - 7
     - The swapped-label fault has no failing item
     - swapping the labels in the shared case table swaps both views, so the closed-form bound passes
     - high
     - The labels live in one table, ``ebbxt/cases.py``. ``ebbxt signs`` holds every aligned in-phase delta of a minimum-spacing pair below -2 ps and every out-of-phase delta above +2 ps at every corner, and fails on any miss that ``signoff/pending`` does not name, on a missing delta whatever the list says, and on a ``signs`` row under which nothing fails. ``ebbxt closed-form-check`` fails on every closed-form miss that ``signoff/pending`` does not name and on every pending row under which nothing misses.
     - The fault entry ``swapped_phase_labels`` of the sign-off configuration, which made the sign check fail on all 8 deltas of ``tests/cases/sign_pair.toml`` at typ in the CI run of ``4ac75cb``. ``tests/test_pairs.py`` (just past -2 ps and +2 ps, and a hand calculation of two coupled lines that a swapped label fails) and ``tests/test_crosstalk.py`` (just past the 5% and the 2 ps limits). The in pair's rising edge at slow misses the sign check and stands in ``signoff/pending`` with its figure.
   * - 8
     - A left-out cell voids every path at its corner
     - with sg13g2_IOPadOut4mA left out of the slow library, OpenSTA makes a black box of it and reports no path
     - high
     - ``ebbxt characterise`` leaves a missed cell out of its corner's library, names it as ``ebbxt:liberty:CELL/CORNER/present``, and fails when ``signoff/pending`` does not name it. ``ebbxt routes`` leaves out of a corner's route network every route through a cell missing from that corner's libraries, with every route paired with it, and fails when ``signoff/pending`` does not name it, so no pair run, closed form, harness, SDC or SPEF of that corner reaches the missing cell. ``ebbxt sta`` checks each corner's harness against that corner's libraries with Yosys's ``hierarchy -check`` and fails on any warning in OpenSTA's log, so a cell that no library holds cannot become a black box.
     - ``tests/test_characterise.py`` (a missed cell is left out of its library, and a grid past its point limit, a probe that never settles or a probe whose output stays on its rail is a miss), ``tests/test_cli.py`` (a miss not on the pending list fails, and a cell whose probe output stays on its rail fails the command while the other cell is written) ``tests/test_routes.py`` (a route through a missing cell is left out with its neighbours, and a left-out route not on the pending list fails) and ``tests/test_sta.py`` (a log with a warning or an error fails).
   * - 9
     - A run that stops early leaves a valid-looking raw file
     - a run stopped by ngspice's step limit leaves a consistent raw file that ends before the stop time, ngspice 45 can exit with 0 after it, and it ignores ``itl5``
     - high
     - A run is complete only when its raw file reaches the stop time and its log holds no "Timestep too small", "aborted" or "interrupted". The step count is limited with ngspice's ``stop after``, and a run that reaches it ends early and so fails.
     - ``tests/test_raw.py`` (a run stopped with ``stop after`` reads, and fails once its stop time is given) and ``tests/test_spice.py`` (the runner fails on an early stop, a short ``tran``, a missing raw file and a rejected deck).
   * - 10
     - The whole-path bound cannot judge an in path near zero delay
     - the delay of sg13g2_IOPadIn from the pad at 50% changes sign with the pad ramp (its written rise delay falls to -0.79 ns at a 3.5 ns ramp and 24 fF at typ, Characterisation, Comparison with the kit's I/O tables)
     - high
     - The in path starts from a fixed 0.12 ns pad ramp and ends at the receiver's output. A route set whose quiet path delay is under 40 ps at any corner is refused.
     - The route-set reader refuses an in route whose pad ramp is not 0.12 ns (``tests/test_routeset.py``), and ``ebbxt simulate`` refuses a route set whose quiet path delay is under 40 ps, naming the route and corner (``tests/test_pairs.py``, just either side of 40 ps). ``ebbxt sta-check`` judges the in path from the pad pin to the receiver's output (``tests/test_sta.py``, just either side of 10%, and Static timing, Results).
   * - 11
     - The pad diode hazard is larger than first thought
     - no ngspice option set up to ``gmin=1e-6 method=gear`` lets every pad run finish on the kit netlist, and sg13g2_IOPadOut4mA and sg13g2_IOPadIn at slow still stop with "Timestep too small" at ``gmin=1e-6`` (pad options study at ``6cd7e55``)
     - medium
     - The pads are characterised and signed off on a project netlist whose antenna and pad diodes keep the kit's cards without their transit time, given to the sign-off command by the ``netlist`` key. ``[spice] options`` stays empty, because the strongest option set moves core delays by more than the specification's 0.5%.
     - ``tests/test_netlists.py`` (the generator, and one diode's junction capacitance against a hand calculation from its cards), the pad options study at ``6cd7e55``, and the CI run of ``3b9a734``, in which every pad run of the three corners finished and the sign-off command simulated the same netlist.
   * - 12
     - Raw files would outgrow the build folder
     - a deck that saves every node of a pad's netlist writes a raw file that grows with the netlist's node count, in every run of a characterisation
     - medium
     - Each arc deck saves only the input and output of each instance and the source current of the one instance whose capacitance is measured. Each pair deck saves only the inputs, far nodes and end outputs of every route and the victim's last-stage input.
     - ``tests/test_characterise.py`` checks the arc deck's saved vectors. The raw files that the CI runs left are given in Characterisation, Results and in Pair runs, Results.

Findings of the second review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 22 7 27 22

   * - #
     - finding
     - failing case
     - severity
     - fix in ebbxt
     - covered by
   * - 13
     - A victim with a neighbour on each side was analysed with one of them
     - of three routes side by side on Metal3, the middle one was simulated with one neighbour while the SPEF grounds its coupling to both, so the direct run and OpenSTA would time different circuits
     - high
     - ``ebbxt simulate`` runs every victim among all the routes paired with it, all held for the quiet run and all switching for the deltas, and grounds a neighbour's coupling to a route outside the deck on that neighbour. ``ebbxt closed-form`` computes only victims with one neighbour and records the middle route under ``not_two_line``.
     - The sample's three-route case (``bus_left``, ``bus_middle``, ``bus_right``, 500 um on Metal3). In the CI run of ``4ac75cb`` the middle route's aligned out-of-phase delta on its rising input edge at typ was +127.9 ps, against +6.5 ps for an outer route, whose second side is open. The closed form with two neighbours stands in ``signoff/pending`` as ``plan:pairs:three_routes``.
   * - 14
     - The pad options were measured against themselves
     - the smallest gmin that completes a pad run is the shared setting itself, so its measured effect is nil whatever the error, and the core runs inherit it unchecked
     - high
     - ``ebbxt pad-options`` takes the junction-capacitance netlist at ngspice's default options as the reference for every pad case, and measures the option set on the core cells against default options too. The pads run on the junction-capacitance netlist, and ``[spice] options`` stays empty, so every run uses ngspice's default options.
     - The pad options study at ``6cd7e55`` (Characterisation, Pad simulation study).
   * - 15
     - Cells outside the CI sample were never signed off
     - a core driver taken off the pending list while CI never writes its tables would ship under ``SIGNOFF PASS``
     - high
     - ``ebbxt characterise`` takes its cells from the sign-off configuration's ``[library] cells`` unless told otherwise, and CI runs it with no cell list, so every claimed cell is characterised at every corner and read by the sign-off command in CI. A cell stays in ``signoff/pending`` until the sign-off command has read its tables.
     - ``tests/test_cli.py`` checks the default, and the CI run of ``3b9a734`` characterised all six claimed cells at the three corners.
   * - 16
     - Aligned switching understates the worst delta
     - a neighbour that switches while the victim is near its 50% point moves the delay further than an aligned one
     - medium
     - ``ebbxt simulate`` sweeps the neighbours' skew at typ for each victim edge and switching case (9 skews over twice the quiet delay either side of alignment, then two bisections of the worst interval) and reports the largest and least deltas with their skews beside the aligned ones, which alone judge the closed forms.
     - The skew sweep of the sample. In the CI run of ``4ac75cb`` the middle route of the three-route case moved, on its rising input edge at typ, from +127.9 ps aligned to +138.1 ps at a skew of +61 ps out of phase, and from -57.2 ps to -147.2 ps at -122 ps in phase.

Findings of the third review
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
   * - 17
     - The sub-threshold pair runs cannot start, and would not fit in CI
     - at 0.3 V the core pair's far node settles after the last window of the settling probes (2 ns doubled five times, 64 ns), and a step small enough for its edges makes each run long
     - high
     - At the study corner the probe window starts at each route's C V / (2 I), with C its far node's capacitance and I the weaker of its driver's fitted sub-threshold currents at full gate drive, and doubles at most five times from there. The maximum step of every run there follows the slower of the shortest input ramp and the fastest far-node edge of the deck's routes, over 40, and at most the corner's longest gap over 400, and ngspice keeps a point on every corner of the input ramps. Only the core pair runs at subvt in CI, through its own route set, and the three-route case runs outside CI. In the study run of revision ``7393a97`` core_victim's probe started at 146.5 ns and settled in its third window, 586 ns, each run took about 830 points at a maximum step of 1.911 ns (a 0.1 ns step moved no delay by more than 7 ps), and the study corner added 52 s and 52 ngspice CPU-seconds to ``ebbxt run`` on two cores.
     - The study steps of ``ebbxt run``, whose run at revision ``7393a97`` is named in the pair runs document (Study corner) with its cost, and ``tests/test_pairs.py``: ``test_the_study_probe_starts_from_its_estimate_and_doubles_as_far_as_it_must``, ``test_a_study_probe_that_never_settles_is_refused_with_its_last_window``, ``test_the_step_follows_the_far_node_edge_only_where_it_is_slower_than_the_ramp`` and ``test_the_study_estimate_is_c_v_over_twice_the_weaker_current``.
   * - 18
     - CI had no time to spare
     - the two CI runs of ``900d71e`` took 2014 s and 2869 s, and the CI run of ``ea5ce40`` took 2718 s, of which characterisation took 1775 s, so the spread between runs on a shared machine takes up most of the 20 minutes that the specification keeps to spare out of 60
     - high
     - ``.ci/run`` prints the time and exit status of each of its three steps, ``ebbxt run`` the time of each of its own, and every ``ebbxt`` command its ngspice CPU time beside its wall time. The settling probes take their step from the window, victims whose decks describe the same circuit share one set of pair runs, every cell runs each band of loads in a deck of its own window, each pair deck runs at the gap of its own routes, and each pair probe starts from the gap of the corner before.
     - The step times printed by ``.ci/run`` and ``ebbxt run``, and the time of the CI run given in the CI section of the README.
   * - 19
     - The glitch peak search would return the feed-through dip
     - with core_victim held low and its sg13g2_inv_8 neighbour rising at typ, the gate-drain feed-through makes the victim's far node dip the other way inside the neighbour's ramp before its peak, so the first zero of slope is the dip
     - high
     - The closed-form peak is the largest excursion in the direction of the neighbour's far node over every local extremum and every region end, not the first zero of slope.
     - ``tests/test_closed_form.py`` (a held victim whose far node dips before its peak, against a numerical integration of the same circuit, on both rails), and the glitch peaks of the closed-form check in the CI run named in the Results section of the closed-form document.
   * - 20
     - The SDF read-back cannot equal the first run
     - OpenSTA's ``write_sdf`` writes 3 digits by default, 1 ps at the kit's 1 ns time unit, so a path of three or four arcs can move by 2 ps
     - medium
     - ``ebbxt sta`` writes SDF with six digits and reads it back into a second OpenSTA run, whose every arc must agree with the first within half a unit of the sixth digit, plus a unit in the last place of OpenSTA's single-precision figures.
     - ``tests/test_sta.py`` (an arc 0.389 units of the sixth digit off reads back, one 0.51 units off either way fails, and OpenSTA's run on the committed typical libraries, whose arcs are not whole picoseconds), and the read-back of every path in the CI run named in Static timing, Results.
   * - 21
     - The report would stop on figures that are never made
     - the skew sweep runs only at typ, the two-neighbour closed form is not built and OpenSTA does not run at subvt, so a report that stops on any missing figure fails at slow
     - medium
     - ``ebbxt report`` takes the figures it expects from the run plan: pair runs and OpenSTA at every Liberty corner, the skew sweep at the skew corners of ``ebbxt simulate``, closed forms of every victim with one neighbour, nothing at a study corner and nothing of a route left out of a corner's network. A figure that the plan leaves out is printed with its reason and the text of its ``signoff/pending`` row, and the report stops when the plan names a row that the list lacks. A scheduled figure that is missing stops it, with its file named (Report, Run plan).
     - ``tests/test_report.py`` on the in pair and the three-route case of the sample at typ and slow with the study corner subvt (``tests/cases/report/``): ``test_figures_not_scheduled_print_their_reason_and_pending_row``, ``test_a_figure_left_out_of_the_plan_without_its_pending_row_stops_the_report``, ``test_a_route_left_out_of_a_corner_stands_under_its_routes_row``, ``test_a_skew_sweep_against_the_plan_stops_the_report`` and ``test_a_missing_or_garbled_figure_stops_the_report_with_its_file_named``.
   * - (note)
     - A cycle rule that keeps the window it ends on differs between machines
     - the strong-inversion window takes the points above VT + 0.1 V, so a fitted VT one unit in the last place below 0.46 V takes in the 0.56 V column and a VT of 0.46 V leaves it out, and a fit whose windows alternate between the two ends on either one by the machine's last digit
     - not graded
     - When the strong-inversion window returns to one already seen, the fit ends on the union of every window of the cycle, refitted once, and the fit file says so.
     - ``tests/test_transistor.py``: ``test_a_vt_either_side_of_a_gate_step_gives_the_same_fit``, ``test_a_two_window_cycle_ends_on_their_union``, ``test_a_cycle_ends_the_same_from_either_window`` and ``test_a_window_that_keeps_moving_fails``.

Findings of the fourth review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 22 7 27 22

   * - #
     - finding
     - failing case
     - severity
     - fix in ebbxt
     - covered by
   * - 22
     - The Monte Carlo seed does not repeat, and one seed for every sample gives zero sigma
     - two sg13_lv_nmos with the mismatch section and ``set rndseed`` in a ``.control`` block gave another current in each of three runs of one deck, and because ngspice draws while it parses, one seed in every sample's deck makes every sample the same while two devices in one deck still differ
     - high
     - ``ebbxt variation`` runs one deck a sample from the template ``ebbxt/decks/arc_mismatch.sp``, whose seed line is ``.options seed=BASE+SAMPLE``. Before any table it runs one sg13_lv_nmos for sample 0, sample 1 and sample 0 again at each corner, and stops unless the first two currents differ and the rerun repeats every digit.
     - ``tests/test_variation.py``: the product template passes, a copy with one seed for every sample stops as not live, and a copy without its seed line stops as not repeating. Every run prints the three currents (On-chip variation, Results).
   * - 23
     - An extraction of the project's own counts the device parasitics twice
     - a cell extracted by a Magic run of the project's own keeps the kit's default ``pre_layout=1``, so the kit's device subcircuits add their overlap and fringe estimates on top of the extracted capacitors, every arc is slower than the sign-off command's simulation of its own extraction, and the arcs check or the 10% median misses
     - high
     - ``ebbxt characterise --extracted`` simulates exactly the netlist that ``signoff extract`` writes (``build/extracted/CELL.spice``, flat, in the schematic's port order, every device at ``pre_layout=0``), which is the extraction that the sign-off command simulates under ``parasitics = "c"``. ebbxt writes no extraction or netlist match of its own. A missing or empty netlist, one with other ports, or one with a device not at ``pre_layout=0`` stops the command with the cell named, and no cell falls back to the kit netlist. Each instance is wired by port name.
     - ``tests/test_characterise.py``: ``test_a_missing_or_empty_extracted_netlist_stops_with_its_cell_named``, ``test_an_extracted_netlist_of_other_ports_or_with_the_kit_s_estimates_is_refused``, ``test_the_extracted_deck_includes_the_extraction_alone_and_wires_its_ports_by_name`` and ``test_an_extracted_netlist_with_its_ports_in_another_order_gives_the_same_tables``, on the committed extraction of sg13g2_inv_4 in ``tests/fixtures/``. The sign-off command's arcs check on the extracted libraries in the full build and in CI (Characterisation, Extracted netlists).
   * - 24
     - The statistical checks fail correct models
     - a bound of three single standard errors on the difference of two sigmas of N samples each misses about 3.4% of correct entries, and so about 43% of runs of 16 entries. A straight line in depth overstates a derate's excess at depth 3 by 4.5%, and a playback that ignores the table's own error misses a correct table for good, because its seeds are fixed
     - high
     - Each sigma is judged against a second Monte Carlo with other seeds, by the combined standard error of the two times the Bonferroni multiple that keeps a run's chance of one false miss below 1% (3.42 for 16 comparisons, 4.06 for 200). Standard errors come from each sample's own moments. The AOCV table is interpolated linearly in 1/sqrt(depth), and the playback counts the interpolated table's error beside its own. N is fixed in ``variation.toml`` (64 in CI, 400 in the full build).
     - ``tests/test_statistics.py``: a sample of known spread gives its sigma within its standard error, the standard error holds about two thirds of 400 drawn estimates of three shapes within one error, a sample of one value and one with a NaN are refused, a difference just inside and just past the bound passes and misses for 16 and for 200 comparisons, and the interpolation is checked at depths 3, 6 and 12 and in the last interval of a table whose entries all differ. ``tests/test_aocv.py`` checks a playback just inside and just past its bound.
   * - 25
     - OpenSTA reading a variation library with no warning does not show that it uses it
     - a sigma group misspelt ``ocv_sigma_cell_rize`` is read without a warning and ignored, so the arc is timed at its nominal delay, and ``sta::set_pocv_mode`` after a first ``report_checks`` in the same session ended OpenSTA with a segfault
     - high
     - ``sta/pocv_paths.tcl`` sets the POCV mode and the quantile before ``read_liberty`` in a session of its own, and prints both, which the command checks. A non-zero exit or a warning fails. Every arrival and slew of every arc in the report is compared with its hand figure from the nominal and sigma tables at the arc's slew and load, and the path's sigma with the root sum of its arcs' sigmas.
     - ``tests/test_pocv_timing.py`` runs the session on the committed typical library and a committed result, and applies the fault ``misspelt_sigma_group`` to a copy of the project, which must fail the hand check while OpenSTA prints no warning. The fault entry of the same name in the sign-off configuration plants it in CI.
   * - 26
     - No CI time was planned for the extracted libraries and the variation tables
     - the extracted core libraries at the three corners took 3240 s on two cores with 6367 ngspice CPU-seconds in the full build at ``a510112``, against 1893 s and 3530 for the plain core libraries in the same session, because the extraction gives every finger as a device of its own (eight devices for sg13g2_inv_4 against two in the kit netlist). The second sign-off run needs a configuration of its own. POCV needs one deck a sample for every input transition, so the full tables of three cells at three corners cost hundreds of times the nominal characterisation
     - high
     - CI extracts sg13g2_inv_4 and characterises its extraction at typ alone, in the extracted step of ``ebbxt run``, and ``.ci/run`` signs it off with the sample scope of ``signoff/ebbxt_extracted.toml`` as a step of its own, timed like the others. The full extracted libraries at the three corners are built and signed off outside CI by one command, ``ebbxt extracted && signoff run signoff/ebbxt_extracted.toml -D scope=full``. CI runs the sample plan alone: sg13g2_inv_4 at typ on a 2 by 2 index with N = 64 and its second seed set, the draw check and the OpenSTA session with its hand check. The full build runs outside CI as ``ebbxt variation --full``, and its cost is measured per cell and corner (On-chip variation, Plans and cost).
     - The step times that ``ebbxt run`` and ``.ci/run`` print, ``tests/test_cli.py`` (``test_the_run_extracts_and_characterises_sg13g2_inv_4_at_typ_before_the_report``), and the costs of the sample and of the full build in Characterisation, Extracted netlists. The time and ngspice CPU time that ``ebbxt run`` prints for its ``variation`` step, and the measured cost of the CI sample in On-chip variation, Plans and cost.
   * - 27
     - The mismatch draws of width and length are not scaled by area
     - the 4 nm and 2 nm offsets apply once per device instance, so a kit instance of four fingers has a length sigma of 1.54% against 0.77% for the same device extracted finger by finger
     - low
     - The tables are built on the kit's cell netlist, the netlist of the nominal library, and the document says so.
     - On-chip variation, Mismatch model.
   * - 28
     - The extracted library would be read twice, and its configuration cannot take the locked corners
     - an extracted library written beside the plain one in ``build/lib/typ/`` is read by the main configuration's glob, which then holds sg13g2_inv_4 twice. A configuration that includes the locked limits inherits corners whose globs read the plain libraries, and an included file cannot be overridden
     - high
     - The extracted libraries go to ``build/lib/extracted/CORNER/`` as ``ebbxt_core_extracted_CORNER.lib``. ``signoff/ebbxt_extracted.toml`` includes no locked file and states the locked kind, kit, corners and limits with only the library globs changed, the corners in one included file for each scope. The sign-off command's lock check passes on it with a note that its limits are its own, and a locked copy of them follows once the shared lock holds one.
     - ``tests/test_project.py``: ``test_the_extracted_configuration_states_the_locked_specification_with_only_its_globs_changed`` on both scopes, ``test_any_other_difference_from_the_locked_file_is_named`` (a limit, the kit, a ``[spice]`` table, a corner's voltage, temperature or name, and a glob of the plain folder), ``test_an_extracted_configuration_that_includes_the_locked_limits_reads_each_corner_twice`` and the missing or garbled locked file. ``tests/test_characterise.py`` (``test_the_extracted_library_goes_to_its_own_folder_under_its_own_name``) and ``tests/test_cli.py`` (``test_the_extracted_library_is_written_beside_the_plain_build_and_leaves_it_alone``).
   * - 29
     - A core cell's step followed its input ramp, not its output edge
     - sg13g2_buf_1 transitions at typ, 0.3294 ns, 1 fF: written 3.15 ps high
     - high
     - Each run's step resolves the edges it produces, checked after the run
     - ``tests/test_written_library.py``
