Characterisation
================

``ebbxt characterise`` writes NLDM Liberty for kit cells from ngspice runs of the kit's own SPICE netlists. Each corner gets a core library, ``build/lib/CORNER/ebbxt_core_CORNER.lib``, and an I/O library, ``build/lib/CORNER/ebbxt_io_CORNER.lib``. Each library keeps the header of the kit Liberty of its cells at that corner (``sg13g2_stdcell`` or ``sg13g2_io``), so units, thresholds, supply voltages and operating conditions are the kit's. The typical libraries are committed as ``lib/ebbxt_core_typ.lib`` and ``lib/ebbxt_io_typ.lib``, and sign-off checks that they equal the ones just built.

Cells and corners
-----------------

.. list-table::
   :header-rows: 1

   * - cell
     - arc
     - tables
   * - sg13g2_inv_4
     - A to Y, negative unate
     - cell_rise, cell_fall, rise_transition, fall_transition; capacitance of A
   * - sg13g2_inv_8
     - A to Y, negative unate
     - as above
   * - sg13g2_buf_1
     - A to X, positive unate
     - as above
   * - sg13g2_nand2_1
     - A to Y and B to Y, negative unate, the other input high
     - as above, for each arc; capacitance of A and of B
   * - sg13g2_nor2_1
     - A to Y and B to Y, negative unate, the other input low
     - as above, for each arc; capacitance of A and of B
   * - sg13g2_IOPadOut4mA
     - c2p to pad, positive unate
     - as above; capacitance of c2p
   * - sg13g2_IOPadOut16mA
     - c2p to pad, positive unate
     - as above; capacitance of c2p
   * - sg13g2_IOPadIn
     - pad to p2c, positive unate
     - as above; capacitance of pad

The cells are the sign-off configuration's ``[library] cells``, and the corners are the locked ones. The I/O cells are simulated on the project netlist described under Pad netlist, which the sign-off configuration names with the ``netlist`` key of each pad's ``[[cell]]`` entry.

.. list-table::
   :header-rows: 1

   * - corner
     - device sections
     - vdd (V)
     - temperature (C)
     - iovdd (V)
     - kit Liberty whose header and index points are used
   * - typ
     - ``mos_tt``
     - 1.20
     - 25
     - 3.3
     - sg13g2_stdcell_typ_1p20V_25C, sg13g2_io_typ_1p2V_3p3V_25C
   * - slow
     - ``mos_ss``
     - 1.08
     - 125
     - 3.0
     - sg13g2_stdcell_slow_1p08V_125C, sg13g2_io_slow_1p08V_3p0V_125C
   * - fast
     - ``mos_ff``
     - 1.32
     - -40
     - 3.6
     - sg13g2_stdcell_fast_1p32V_m40C, sg13g2_io_fast_1p32V_3p6V_m40C

The MOS models come from ``cornerMOSlv.lib`` and ``cornerMOShv.lib`` with the corner's section, and the resistors, capacitors and diodes from the typical sections (``res_typ``, ``cap_typ``, ``dio_tt``). A standard cell's deck reads ``cornerMOSlv.lib`` alone, because the cells hold low-voltage MOS devices and nothing else, and each further model file adds about 0.04 s to the start of every run. The kit Liberty of a corner is found by its ``nom_voltage`` and ``nom_temperature``, and for the I/O library by its ``voltage_map`` of iovdd too, and exactly one file must match.

Testbench
---------

Each run is one deck from the template ``ebbxt/decks/arc.sp``. It holds one instance of the cell for every output load of the run, each with its own input source and an ideal load capacitor. The input is a straight ramp over the whole swing of the input pin, first rising and then falling. A table's input transition is the time between the library's slew thresholds, so the full ramp lasts the transition divided by the threshold span (0.6 for the core library's 20/80 slews, 0.8 for the I/O library's 10/90).

Every supply pin gets a source of its own. The I/O cells state their supply pins as ``pg_pin`` groups, and each signal pin names its ``related_power_pin`` and ``related_ground_pin``, so a pin swings between the voltages of its own supplies (c2p and p2c to vdd, pad to iovdd). The kit's standard cells state no supply pins, so their ``VDD`` and ``VSS`` ports are tied to vdd and vss of the corner.

The time between the two input edges is set from a probe run of each cell and corner, at the smallest input transition, with the largest and the smallest load. The probe's window starts at 2 ns and is doubled, at most five times, until the outputs at both loads settle within 0.5% of their swing. The probe only measures settling, so its maximum step is its window over 400. Every later run gives each edge 1.5 times the settling time at the largest load plus 50 ps after its ramp ends, and an output that has not settled within 0.5% of its rail before the next edge, or at the end, is an error. Two edge probes follow, each with the smallest load alone: one at the smallest input transition, over 1.5 times the settling time at the smallest load plus 50 ps, and one at the largest input transition, over the gap. Each starts at a step of its input ramp over 40, the second at most the gap over 400, and runs again at a finer step until its step resolves the edge it measures, as every run does (below). The faster of the two output edges of each probe, taken over the full swing, is the cell's fastest output edge at that input transition. The settling probe's largest load gives a third edge, kept where the probe's step resolves it. An output that already rests on the rail that an input edge drives it to, in any probe, makes the cell a miss at that corner. The miss names the deck, the output and input edges and the load, and the other cells of the run go on.

The maximum step of every run is a fortieth of the fastest output edge that the run produces, taken over the full swing (its transition over the threshold span), and at most the gap over 400. ngspice places a time point on every corner of the straight input ramp, so the ramp needs no step of its own. Before a run the edge at the run's lightest load is estimated from below, because output edges grow with input transition and with load: the estimate is the largest of the slowest edge already measured at a point of no larger input transition and load, and the straight lines through the probes' edges along either axis, and the step takes 0.8 of it, because the edges do not grow quite linearly or monotonically. After the run the fastest edge of its loads is measured. A run whose step is longer than a fortieth of it, or than the gap over 400, is run again at 0.8 of the step that edge asks for, at most three runs in all, and a run still unresolved then makes its cell a miss at that corner. Only a resolved run gives figures.

The light loads of a run do not wait for the heaviest, nor the heavy loads run at the lightest load's step. Each load's settling time is estimated on the straight line through the probe's settling times at the smallest and the largest load, and the loads are split into bands. A band's window is the gap divided by the square root of 2 as many times as still leaves 1.5 times the estimate plus 50 ps, and each band runs as a deck of its own at the step of its lightest load. A band whose step is finer than the gap over 400 joins the deck before it where one deck of both costs fewer time points than two, with a start of ngspice counted as 5,000 points (about 0.5 s, against 0.1 ms a point of one sg13g2_buf_1 instance at typ, on the project's machine). A deck whose output has not settled is run again at twice its window, up to the gap, at the same step, and an output that has not settled at the gap is an error as before.

.. list-table::
   :header-rows: 1

   * - setting
     - value
   * - maximum time step
     - the fastest output edge that the run produces, over the full swing, divided by 40, and at most the settling gap divided by 400, estimated before the run and checked after it; the settling probe uses its window divided by 400, and the edge probes start at their input ramp divided by 40
   * - step limit
     - ``stop after`` 10 times the stop time over the maximum step, plus 5,000 points
   * - saved vectors
     - input and output of every instance, and the input source current of the first instance
   * - ngspice options
     - none beyond ngspice's defaults (the ``[spice] options`` of the sign-off configuration, which is empty)
   * - threads
     - one a run (``set num_threads=1`` and ``OMP_NUM_THREADS=1``); runs go in parallel up to the core count

The output of sg13g2_IOPadOut4mA at 1 pF and typ takes 0.94 ns to 1.03 ns between its slew thresholds (the committed typical I/O library), edges of about 1.2 ns over the full swing, so a fortieth of its edge is about 30 ps, where a fortieth of its shortest input ramp of 25 ps would be 0.6 ps. The core cells switch faster than their input ramps at the smallest load. At 0.3294 ns, a ramp of 0.549 ns, the committed typical core library gives output transitions of 25.04 ps to 26.04 ps for sg13g2_buf_1 and 41.48 ps to 78.75 ps for the other core cells, edges of 42 ps to 131 ps over the full swing, and even at the smallest input transition (18.6 ps, a ramp of 31 ps) the inverters' transitions of 5.5 ps to 7.4 ps are edges of 9 ps to 12 ps. A step that followed the input ramp would leave a few time points on such an edge, and both of its threshold crossings would be interpolated far apart.

Step study
~~~~~~~~~~

``python3 benchmarks/step_study.py [CORNER]`` probes sg13g2_IOPadOut16mA, sg13g2_inv_4 and sg13g2_buf_1 at a corner (typ by default) as characterisation does, runs one point of each at the step that the rule gives from the probes, at half of it and at twice it, and writes the changes to ``build/step_study.json`` with the revision it ran at. It is not part of CI. The figures below are from its runs at revision ``ff2d434``, on a clean clone, at each corner. Each change is against the rule's step, and the largest of the four tables is given.

.. list-table::
   :header-rows: 1

   * - point
     - corner
     - the rule's step
     - half the step
     - twice the step
   * - sg13g2_IOPadOut16mA, 0.02 ns, 1 pF
     - typ
     - 11.73 ps
     - +0.061% (cell_rise)
     - +0.190% (rise_transition)
   * - sg13g2_inv_4, 0.3294 ns, 0.001 pF
     - typ
     - 0.959 ps
     - -0.031% (cell_rise)
     - +0.088% (rise_transition)
   * - sg13g2_buf_1, 0.3294 ns, 0.001 pF
     - typ
     - 0.698 ps
     - -0.022% (fall_transition)
     - +0.098% (rise_transition)
   * - sg13g2_IOPadOut16mA, 0.02 ns, 1 pF
     - slow
     - 17.67 ps
     - +0.038% (cell_rise)
     - +0.230% (rise_transition)
   * - sg13g2_inv_4, 0.3294 ns, 0.001 pF
     - slow
     - 1.144 ps
     - -0.009% (fall_transition)
     - +0.038% (fall_transition)
   * - sg13g2_buf_1, 0.3294 ns, 0.001 pF
     - slow
     - 1.032 ps
     - -0.068% (rise_transition)
     - +0.060% (fall_transition)
   * - sg13g2_IOPadOut16mA, 0.02 ns, 1 pF
     - fast
     - 8.597 ps
     - +0.058% (cell_fall)
     - +0.190% (rise_transition)
   * - sg13g2_inv_4, 0.3294 ns, 0.001 pF
     - fast
     - 0.904 ps
     - -0.042% (cell_rise)
     - +0.170% (rise_transition)
   * - sg13g2_buf_1, 0.3294 ns, 0.001 pF
     - fast
     - 0.505 ps
     - -0.023% (cell_rise)
     - +0.106% (rise_transition)

Every point moves by less than 0.1% at half the step and by up to 0.23% at twice it. The core points lie at a middle input transition, whose ramp lasts 0.549 ns, and at the smallest load, where the output switches several times faster than its input ramps, so the rule's step there is under 1.2 ps, where a fortieth of the ramp would be 13.7 ps.

``python3 benchmarks/step_check.py [CORNER ...]`` holds the written libraries of a build to direct runs at a finer step, where the output edges are fastest. It probes every written arc as characterisation does and runs every input transition of its grid and every midpoint between them, at the two smallest loads and the midpoint between them, each at a quarter of the step that characterisation takes from the written edge, and it refuses a run whose step is not four times finer than its own edges ask. It writes the worst entry of each table and every entry past the specification's bound of an arc (the larger of 5% and 2 ps) to ``build/step_check.json`` with the revision it ran at, and fails when an entry lies past it. It is not part of CI. Run at revision ``db20f22`` on the build of the main job at revision ``325d3ba``, on two cores, it checked 1854 points at the three corners, four tables each, and no entry lay past the bound.

.. list-table:: Worst entry of each written cell in the step check, over its arcs and tables, as a share of the bound
   :header-rows: 1

   * - cell
     - typ
     - slow
     - fast
   * - sg13g2_inv_4
     - 0.31 (cell_rise at 0.1353 ns, 0.00244688 pF)
     - 0.37 (cell_rise at 0.1353 ns, 0.00244688 pF)
     - 0.28 (cell_rise at 1.5741 ns, 0.00244688 pF)
   * - sg13g2_inv_8
     - 0.32 (cell_rise at 0.1353 ns, 0.00390937 pF)
     - 0.39 (cell_rise at 0.1353 ns, 0.00390937 pF)
     - 0.29 (cell_rise at 1.5741 ns, 0.00390937 pF)
   * - sg13g2_buf_1
     - 0.38 (cell_fall at 0.9519 ns, 0.0024 pF)
     - 0.36 (cell_fall at 0.4851 ns, 0.0024 pF)
     - 0.50 (rise_transition at 0.9519 ns, 0.0038 pF)
   * - sg13g2_nand2_1
     - 0.49 (cell_rise at 0.1353 ns, 0.0024 pF)
     - 0.48 (cell_rise at 0.4851 ns, 0.0024 pF)
     - 0.43 (cell_rise at 0.2517 ns, 0.0024 pF)
   * - sg13g2_nor2_1
     - 0.48 (cell_fall at 0.1353 ns, 0.0024 pF)
     - 0.49 (fall_transition at 0.0381 ns, 0.001 pF)
     - 0.48 (cell_fall at 0.1353 ns, 0.0024 pF)
   * - sg13g2_IOPadOut4mA
     - 0.04 (cell_rise at 1.88 ns, 1.5 pF)
     - 0.04 (fall_transition at 1.26 ns, 1.5 pF)
     - 0.06 (cell_fall at 0.06 ns, 1 pF)
   * - sg13g2_IOPadOut16mA
     - 0.19 (cell_rise at 0.02 ns, 2 pF)
     - 0.20 (fall_transition at 1.88 ns, 2 pF)
     - 0.20 (cell_rise at 0.02 ns, 2 pF)
   * - sg13g2_IOPadIn
     - 0.42 (fall_transition at 2.95 ns, 0.024 pF)
     - 0.44 (cell_rise at 0.18 ns, 0.03 pF)
     - 0.33 (cell_rise at 0.3 ns, 0.036 pF)

A run counts only when ngspice exits with 0, its log holds no "Timestep too small", "aborted" or "interrupted", and its raw file ends exactly at the stop time. ngspice 45 ignores ``itl5``, so the step count is limited with ``stop after``, and a run that reaches the limit ends early and fails. A failed run is never replaced. It leaves its cell out of that corner's library, and the cell is listed as a miss.

Measurements
------------

Delay is measured from the input's crossing of the library's input threshold to the output's crossing of its output threshold (50% for both in both libraries), each taken as a share of its own pin's swing. The output transition is the time between the slew thresholds (20% and 80% in the core library, 10% and 90% in the I/O library), upward for a rising output and downward for a falling one. For an inverting arc the rising input gives ``cell_fall`` and ``fall_transition``, and the falling input gives ``cell_rise`` and ``rise_transition``. All thresholds are read from the kit Liberty's header, and a missing one is an error.

Pin capacitance is charge over swing. The input source current is integrated over each edge, from the start of the edge to the start of the next, and divided by the swing of the input pin (vdd for c2p, iovdd for the pad of sg13g2_IOPadIn). It is measured at the smallest input transition and the smallest load of the kit's grid. ``rise_capacitance`` and ``fall_capacitance`` are the two edges, and ``capacitance`` is their mean. The sign-off command compares capacitance only within a factor of 1.35, so the method is held tighter by ebbxt's own test, which measures a 50 fF capacitor driven through a resistor to within 1%.

Grid
----

Tables start from the kit cell's own index points at that corner (seven input transitions and seven loads). The midpoint of every interval of each axis is simulated too, and the table is judged by bilinear interpolation at every midpoint and at the centre of every cell of the grid. Where the interpolated value misses the simulated one by more than half of the sign-off bound (the larger of 5% and 2 ps), the midpoint is added to the grid. A miss at a centre is mended along the axis whose new point alone brings it within the share, or along both when neither does. The grid grows until every check passes. A cell and corner that would need more than 24 points on an axis is left out of its library and listed as a miss with its worst share of the bound.

Cells with side inputs
----------------------

A cell with more than one input is characterised one arc at a time. Each arc is a characterisation of its own, with its own probes, its own grid grown from the kit's index points and its own midpoint and centre checks, as described above. The input of the arc is ramped, and every other input of the cell is tied to the supply rail of its non-controlling level.

That level is found from the function of the output pin in the kit Liberty, never from a constant. Every state of the other inputs is evaluated with the arc's input low and high, and the arc is characterised in the one state in which the output follows its input. The timing sense comes from the same function. A function that gives more than one such state, or none, is refused with a message that lists the states. This holds for an exclusive OR and for input B1 of sg13g2_a21oi_1 (``!((A1*A2)+B1)``), which follows in three states of A1 and A2. Sign-off requires the delay of the slowest side state that a timing group's ``when`` allows, and ebbxt writes no ``when`` and picks no slowest state, so such a cell is not characterised.

.. list-table:: Side inputs of the characterised cells
   :header-rows: 1

   * - cell
     - function in the kit Liberty
     - arc
     - other input held at
     - timing sense
   * - sg13g2_nand2_1
     - ``!(A*B)``
     - A to Y
     - B at vdd
     - negative unate
   * - sg13g2_nand2_1
     - ``!(A*B)``
     - B to Y
     - A at vdd
     - negative unate
   * - sg13g2_nor2_1
     - ``!(A+B)``
     - A to Y
     - B at vss
     - negative unate
   * - sg13g2_nor2_1
     - ``!(A+B)``
     - B to Y
     - A at vss
     - negative unate

The capacitance of each input is measured as charge over swing in the runs of its own arc, with the other input at its non-controlling level. The written cell keeps the kit's pin names and its function string as the kit states it. Each timing group names its ``related_pin`` and has a table template of its own, so the two arcs of a cell can have grids of different sizes. The output's ``max_capacitance`` is the smaller of the arcs' largest loads.

A cell is written only when every arc has passed. A miss of either arc leaves the whole cell out of its corner's library, and the miss ``ebbxt:liberty:CELL/CORNER/present`` names each missed arc (for example "arc from B: interpolation between points still at 1.20 of the bound"). The runs of an arc go to ``build/runs/characterise/CORNER/CELL/PIN/``, and ``characterisation.json`` holds each arc under ``CELL/CORNER/PIN`` with its side inputs. No stage file is written for a cell with side inputs, because no route is driven by one or ends in one.

Pad netlist
-----------

The kit netlists of the pads do not finish an ngspice 45 transient. The antenna and pad diodes (``dantenna`` and ``dpantenna``, in the clamps, the secondary protection and the DCN and DCP diodes of every pad) stop it with "Timestep too small" near zero bias. The same trouble is open upstream as issue 921 of the kit's repository (IHP-GmbH/IHP-Open-PDK), "SG13G2_IOPad ngspice transient trouble with diode instance". The diode cards combine a transit time of 701 ns (``darea`` and ``dperim``), a series resistance and a soft breakdown.

The pads are therefore characterised and signed off on a project netlist in which only the diodes are changed. The study below was run on sg13g2_IOPadOut4mA and sg13g2_IOPadIn. sg13g2_IOPadOut16mA holds the same DCN and DCP diodes and clamp gate diodes, and runs on its project netlist without a study of its own. ``ebbxt characterise`` writes it for each cell that has a ``netlist`` key, to ``build/netlists/CELL.sp``, from the kit's ``sg13g2_io.spi`` and the diode cards of the kit's ``diodes.lib``. The generator is ``ebbxt/netlists.py``, and nothing it writes is committed. The netlist holds the cell's subcircuit with every subcircuit it uses, and each instance of ``dantenna`` or ``dpantenna`` is bound to a copy of that diode (``ebbxt_dantenna_cj`` or ``ebbxt_dpantenna_cj``). The copy keeps the kit's geometry expressions and every parameter of its model cards but the transit time ``tt``. A diode of a pad stays reverse-biased or at zero bias while the pad swings between its rails, where the diffusion charge that ``tt`` sets is nil, so the junction capacitance is what the copy keeps. The kit's files are never edited.

``tests/test_netlists.py`` holds the generator's tests. One of them drives a copied ``dantenna`` of the size used in the DCN diode (1.26 um by 27.78 um) from 1.6 V to 1.7 V of reverse bias over 1 ns in ngspice, and compares the charge it takes, integrated for 2 ns after the ramp ends, with the charge integrated by hand from the area and perimeter capacitances of the kit's cards, within 1%. The cards' series resistance (2.193e5 ohm over the diode's area, 6.3 kohm here) delays the junction by about 0.15 ns, so a charge taken at the end of the ramp falls short. Runs of that deck at revision ``3b9a06a`` gave 23.72 fF (the charge over the 0.1 V step) against 23.71 fF by hand, and 20.49 fF with the charge taken at the end of the ramp.

Pad simulation study
~~~~~~~~~~~~~~~~~~~~

The specification allows a set of ngspice options, written once in ``[spice] options``, in place of the project netlist, if its effect on every delay stays below 0.5%. ``ebbxt pad-options`` measures this. Its reference is the project netlist at ngspice's default options, which finishes every run. The kit netlist is run at the kit's own index points of both pads at every corner (7 input transitions by 6 loads, 42 decks in all) under each option set in turn, from the mildest, until every case has finished once. The option set that finishes them all is then measured against the reference on every pad case, and against ngspice's default options on the kit netlists of the three core cells, because ``[spice] options`` reach every run. The runs and their figures go to ``build/study/pad_options/``.

The run recorded here is ``ebbxt pad-options`` at revision ``6cd7e55``, on seven cores, which took 38 minutes. Each entry of the first table gives the cases that finished every run of the grid on the kit netlist, with the reason the others stopped.

.. list-table:: The kit netlist under each option set
   :header-rows: 1

   * - options
     - cases finished (of 6)
     - how the others stopped
   * - ngspice's defaults
     - none
     - "Timestep too small", mostly in a diode (``xnclamp.xdgate``, ``xsecondprot.xdn``), or the step limit
   * - ``gmin=1e-10``
     - none
     - as above
   * - ``gmin=1e-8``
     - IOPadIn at fast
     - as above; IOPadOut4mA at fast stops only at its largest input transition
   * - ``gmin=1e-6``
     - IOPadIn at typ
     - every run of IOPadOut4mA at typ and fast finishes, but the pad settles 22 mV (typ) and 25 mV (fast) short of iovdd, outside the 0.5% settling check; IOPadOut4mA and IOPadIn at slow stop with "Timestep too small"
   * - ``gmin=1e-6 method=gear``
     - none more
     - as above

No option set tried lets every pad run finish, so the pads are characterised and signed off on the project netlist, and ``[spice] options`` stays empty. The strongest set would not serve even where it finishes:

.. list-table:: Effect of ``gmin=1e-6 method=gear`` on delay and slew
   :header-rows: 1

   * - cells
     - against
     - largest change of a delay
     - largest change of a slew
   * - IOPadIn at typ
     - the project netlist at default options
     - 5.36 ps; at most 15.5%, of a delay of -2.3 ps
     - 1.65 ps; at most 1.3%
   * - IOPadIn at fast
     - the project netlist at default options
     - 3.66 ps; at most 0.69%
     - 0.75 ps; at most 0.86%
   * - sg13g2_inv_4, sg13g2_inv_8, sg13g2_buf_1 at typ, slow and fast
     - the kit netlist at default options
     - 0.57 ps; at most 0.88% (inv_8 at fast)
     - 1.86 ps; at most 5.0% (buf_1 at typ)

Every one of these is above the specification's 0.5% for options shared by every run.

The two pad cases that finished on the kit netlist were run again on the project netlist under the same options, so that only the netlists differ. The largest differences lie at the slowest pad ramp (3.5 ns), where a shift of a few millivolts in the pad input's switching point moves the delay by picoseconds. The cause of the difference was not established.

.. list-table:: Kit netlist against project netlist, same options, 42 points each
   :header-rows: 1

   * - case
     - options
     - largest change of a delay
     - largest change of a slew
   * - IOPadIn at fast
     - ``gmin=1e-8``
     - 7.41 ps, on a fall delay of 2.10 ns (0.35%)
     - 1.86 ps; at most 2.3%
   * - IOPadIn at typ
     - ``gmin=1e-6``
     - 6.98 ps, on a rise delay of -0.66 ns (1.1%)
     - 0.43 ps; at most 0.34%

Each lies inside the sign-off bound of an arc (the larger of 5% and 2 ps).

Comparison with the kit's I/O tables
------------------------------------

The sign-off command compares only the standard cells with the kit's own tables, so ``ebbxt characterise`` compares each written I/O library with the kit's ``sg13g2_io`` Liberty of the same corner. At every written grid point that lies inside the kit table's index range, the kit's table is interpolated bilinearly and the relative error of the written value is taken. The median of the absolute errors of all delays and slews must be at most 25%, the specification's bound for plain netlists. A median above it makes ``ebbxt characterise`` fail, and so fails CI. The figures go to ``build/lib/CORNER/kit_comparison.json``, and every compared entry to ``kit_comparison.csv`` beside it. The comparison is ``ebbxt/comparison.py``, with its tests in ``tests/test_comparison.py``.

Results
-------

The figures below are from the main job, ``ebbxt run tests/cases/ring_sample.toml``, on a clean clone of revision ``325d3ba`` on six cores, and from ``signoff run signoff/ebbxt.toml`` on the same build. The grid sizes and worst shares come from ``build/lib/CORNER/characterisation.json``, the I/O medians from ``build/lib/CORNER/kit_comparison.json``, and the sign-off figures from ``build/signoff/ebbxt/report.json`` of the same run. The libraries of that run are the committed ones, and the CI run named in the README rebuilt them equal.

In that run ``build/runs`` held 4487 raw files in 619 MB, 3642 of them from the characterisation runs.

.. list-table:: Grids written, and ebbxt's own check between points
   :header-rows: 1

   * - cell
     - corner
     - arc
     - grid (transitions x loads)
     - refinement rounds
     - points simulated
     - worst interpolation miss, as a share of the bound
   * - sg13g2_inv_4
     - typ
     - A to Y
     - 13 x 12
     - 6
     - 575
     - 0.48
   * - sg13g2_inv_8
     - typ
     - A to Y
     - 13 x 13
     - 6
     - 625
     - 0.48
   * - sg13g2_buf_1
     - typ
     - A to X
     - 8 x 10
     - 4
     - 285
     - 0.38
   * - sg13g2_nand2_1
     - typ
     - A to Y
     - 13 x 10
     - 4
     - 475
     - 0.49
   * - sg13g2_nand2_1
     - typ
     - B to Y
     - 12 x 10
     - 4
     - 437
     - 0.46
   * - sg13g2_nor2_1
     - typ
     - A to Y
     - 11 x 10
     - 4
     - 399
     - 0.49
   * - sg13g2_nor2_1
     - typ
     - B to Y
     - 13 x 10
     - 5
     - 475
     - 0.49
   * - sg13g2_IOPadOut4mA
     - typ
     - c2p to pad
     - 7 x 6
     - 1
     - 143
     - 0.04
   * - sg13g2_IOPadOut16mA
     - typ
     - c2p to pad
     - 7 x 6
     - 1
     - 143
     - 0.18
   * - sg13g2_IOPadIn
     - typ
     - pad to p2c
     - 11 x 6
     - 3
     - 231
     - 0.48
   * - sg13g2_inv_4
     - slow
     - A to Y
     - 13 x 12
     - 6
     - 575
     - 0.49
   * - sg13g2_inv_8
     - slow
     - A to Y
     - 13 x 12
     - 6
     - 575
     - 0.49
   * - sg13g2_buf_1
     - slow
     - A to X
     - 9 x 10
     - 4
     - 323
     - 0.36
   * - sg13g2_nand2_1
     - slow
     - A to Y
     - 13 x 10
     - 4
     - 475
     - 0.46
   * - sg13g2_nand2_1
     - slow
     - B to Y
     - 10 x 10
     - 4
     - 361
     - 0.49
   * - sg13g2_nor2_1
     - slow
     - A to Y
     - 11 x 10
     - 4
     - 399
     - 0.48
   * - sg13g2_nor2_1
     - slow
     - B to Y
     - 14 x 10
     - 4
     - 513
     - 0.40
   * - sg13g2_IOPadOut4mA
     - slow
     - c2p to pad
     - 7 x 6
     - 1
     - 143
     - 0.04
   * - sg13g2_IOPadOut16mA
     - slow
     - c2p to pad
     - 7 x 6
     - 1
     - 143
     - 0.19
   * - sg13g2_IOPadIn
     - slow
     - pad to p2c
     - 12 x 8
     - 4
     - 345
     - 0.44
   * - sg13g2_inv_4
     - fast
     - A to Y
     - 13 x 13
     - 6
     - 625
     - 0.48
   * - sg13g2_inv_8
     - fast
     - A to Y
     - 13 x 13
     - 6
     - 625
     - 0.49
   * - sg13g2_buf_1
     - fast
     - A to X
     - 8 x 9
     - 3
     - 255
     - 0.50
   * - sg13g2_nand2_1
     - fast
     - A to Y
     - 13 x 11
     - 5
     - 525
     - 0.46
   * - sg13g2_nand2_1
     - fast
     - B to Y
     - 12 x 10
     - 4
     - 437
     - 0.49
   * - sg13g2_nor2_1
     - fast
     - A to Y
     - 10 x 10
     - 5
     - 361
     - 0.48
   * - sg13g2_nor2_1
     - fast
     - B to Y
     - 13 x 10
     - 4
     - 475
     - 0.48
   * - sg13g2_IOPadOut4mA
     - fast
     - c2p to pad
     - 7 x 6
     - 1
     - 143
     - 0.09
   * - sg13g2_IOPadOut16mA
     - fast
     - c2p to pad
     - 7 x 6
     - 1
     - 143
     - 0.20
   * - sg13g2_IOPadIn
     - fast
     - pad to p2c
     - 11 x 6
     - 2
     - 231
     - 0.41

The output pads need no point beyond the kit's, because their delay is nearly linear in load over the kit's range (1 pF to 10 pF for the 4 mA pad, 1 pF to 15 pF for the 16 mA pad). The input pad gains input transitions, because the hv inverter that reads the pad is supplied from vdd, so its switching point lies well below 50% of iovdd and its delay changes with the pad ramp.

Every inverter grid gained loads below the kit's second load point, because at large input transitions the output switches while the input is still ramping and the delay rises steeply with the first femtofarads of load. Input transitions were added between most of the kit's points.

The sign-off run simulated each delay and slew table again at one grid point and one point between grid points, and compared the core tables with the kit's own ``sg13g2_stdcell`` tables of the corner. Its verdict was ``SIGNOFF PASS``, with every item passed (84 of the liberty check, 270 of the arcs check, the three kit medians, 24 of the logic check, the two rebuilt libraries and the three faults). The worst item of each kind is given by its share of the bound (the larger of 5% and 2 ps).

.. list-table:: Sign-off figures
   :header-rows: 1

   * - corner
     - kit median error (limit 25%)
     - worst grid point
     - worst point between grid points
   * - typ
     - 5.46% (3580 entries)
     - inv_8 rise slew, 60.17 ps against 60.63 ps (-0.8%, 0.15 of the bound)
     - buf_1 fall slew, 45.77 ps against 46.83 ps (-2.3%, 0.45 of the bound)
   * - slow
     - 4.50% (3528 entries)
     - nor2_1 A rise delay, 130.91 ps against 133.57 ps (-2.0%, 0.40 of the bound)
     - nand2_1 A rise slew, 162.38 ps against 165.43 ps (-1.8%, 0.37 of the bound)
   * - fast
     - 5.48% (3612 entries)
     - nor2_1 B fall slew, 450.74 ps against 453.91 ps (-0.7%, 0.14 of the bound)
     - nor2_1 A fall slew, 161.73 ps against 165.47 ps (-2.3%, 0.45 of the bound)

The written tables lie a median of 4.5% to 5.5% from the kit's. The libraries characterised on the extracted netlists lie as far from them (Extracted netlists, Results), so the wiring capacitance that an extraction adds does not explain the difference. Input capacitance agrees with signoff's own charge-over-swing run to within 0.1% at every corner for the single-input cells (12.66 fF for sg13g2_inv_4, 24.54 fF for sg13g2_inv_8 and 2.80 fF for sg13g2_buf_1 at typ).

The sign-off command simulates the pads on the same project netlist, with its own ngspice options, and compares none of their tables with the kit's. Its worst items for the pads in the same run were:

.. list-table:: Sign-off figures of the I/O cells
   :header-rows: 1

   * - corner
     - worst grid point
     - worst point between grid points
   * - typ
     - IOPadIn fall slew, 317.07 ps against 318.24 ps (-0.4%, 0.07 of the bound)
     - IOPadIn rise delay, 52.86 ps against 53.28 ps (-0.8%, 0.16 of the bound)
   * - slow
     - IOPadIn fall slew, 212.96 ps against 214.08 ps (-0.5%, 0.10 of the bound)
     - IOPadIn rise delay, 46.02 ps against 46.37 ps (-0.8%, 0.15 of the bound)
   * - fast
     - IOPadIn fall slew, 187.78 ps against 188.84 ps (-0.6%, 0.11 of the bound)
     - IOPadOut16mA rise slew, 491.38 ps against 496.08 ps (-0.9%, 0.19 of the bound)

The capacitance of c2p is 40.3 fF at typ (38.3 fF at slow, 42.5 fF at fast) for sg13g2_IOPadOut4mA and 40.3 fF (38.4 fF, 42.7 fF) for sg13g2_IOPadOut16mA, which share their level shifters. That of the pad of sg13g2_IOPadIn is 111.0 fF (115.1 fF, 106.9 fF). Sign-off's own charge-over-swing runs agree within 0.5%.

.. list-table:: ebbxt's comparison of the I/O tables with the kit's (limit 25%)
   :header-rows: 1

   * - corner
     - median error
     - entries compared
     - IOPadOut4mA cell_rise, cell_fall
     - IOPadOut16mA cell_rise, cell_fall
     - IOPadIn cell_rise, cell_fall
   * - typ
     - 5.63%
     - 600
     - 5.7%, 8.2%
     - 6.3%, 9.2%
     - 78.5%, 1.1%
   * - slow
     - 5.55%
     - 720
     - 6.7%, 8.5%
     - 7.2%, 9.1%
     - 63.8%, 1.8%
   * - fast
     - 5.91%
     - 600
     - 5.6%, 8.0%
     - 6.2%, 9.4%
     - 133.8%, 2.0%

The median of each table is given beside the whole median. The written output pads are faster than the kit's by 6% to 9% in delay, as the core cells are, for want of layout parasitics. The rise delay of sg13g2_IOPadIn is the exception. The kit's cell_rise of that arc hardly changes with the input transition (0.0829 ns to 0.0829 ns over 0.12 ns to 3.5 ns at typ, each row 1 fs above the last) while its cell_fall grows from 0.45 ns to 2.22 ns. A pad input whose switching point lies well below 50% of iovdd must give opposite trends on the two edges, and the written table does: its rise delay falls to -0.79 ns at 3.5 ns and 24 fF, because p2c rises before the pad reaches 50%. The kit's cell_rise table is not used for anything, and the medians above include it as it is.

The capacitance of the pad of sg13g2_IOPadIn (111 fF at typ) is half of the kit's 220.7 fF, and that of c2p (40.3 fF) is within 3% of the kit's 39.2 fF. The kit's netlist holds neither the pad's metal nor its bond pad, which may explain the difference. That was not checked.

Two-input cells
~~~~~~~~~~~~~~~

The grids of sg13g2_nand2_1 and sg13g2_nor2_1, one for each arc, are in the table under Results, from the same run. The cell has four devices against the inverter's two, and its settling gap is longer: at typ the first deck of each arc of sg13g2_nor2_1, whose output rises through two PMOS devices in series, runs to 21.6 ns, against 13.5 ns for sg13g2_nand2_1 and 10.8 ns for sg13g2_inv_4. The cost of each arc under today's step rule was not measured; the whole characterisation at the three Liberty corners and the study corner took 837 s and 4,497 ngspice CPU-seconds in that run on six cores.

The capacitances at typ are 3.75 fF for A and 3.64 fF for B of sg13g2_nand2_1, and 3.59 fF for A and 3.75 fF for B of sg13g2_nor2_1. They lie 19% to 30% above the kit's (2.89 fF and 2.98 fF for the NAND), as the 2.80 fF of sg13g2_buf_1 lies 24% above the kit's 2.26 fF. The sign-off command's charge-over-swing runs give a range for each input of a two-input cell (2.26 fF to 3.75 fF for A of sg13g2_nand2_1 at typ), and each written figure at the three corners lies within its range or at most 0.03% above it.

.. list-table:: Sign-off figures of the two-input cells
   :header-rows: 1

   * - corner
     - worst grid point
     - worst point between grid points
   * - typ
     - nor2_1 A rise delay, 262.41 ps against 264.30 ps (-0.7%, 0.14 of the bound)
     - nand2_1 A rise delay, 91.86 ps against 93.67 ps (-1.9%, 0.39 of the bound)
   * - slow
     - nor2_1 A rise delay, 130.91 ps against 133.57 ps (-2.0%, 0.40 of the bound)
     - nand2_1 A rise slew, 162.38 ps against 165.43 ps (-1.8%, 0.37 of the bound)
   * - fast
     - nor2_1 B fall slew, 450.74 ps against 453.91 ps (-0.7%, 0.14 of the bound)
     - nor2_1 A fall slew, 161.73 ps against 165.47 ps (-2.3%, 0.45 of the bound)

Study corner
------------

At the sub-threshold study corner, subvt (tt, 25 C, 0.3 V), ``ebbxt characterise`` writes stage files and no Liberty, because the kit ships no tables at 0.3 V to judge a library by. It writes them for the core cells with one input among the cells asked for, which with the sign-off configuration's cells are sg13g2_inv_4 and sg13g2_inv_8 (the study's drivers) and sg13g2_buf_1 (its receiver). It leaves every other cell out with its reason printed, and refuses one only where ``--cells`` names it and ``--corners`` names the study corner. ``ebbxt characterise`` takes the study corner with the Liberty corners by default.

.. list-table::
   :header-rows: 1

   * - item
     - at the study corner
   * - pins, arcs and thresholds
     - from the kit's typical Liberty (``sg13g2_stdcell`` at tt and 25 C), because the kit has no library at 0.3 V; the thresholds are percentages of each pin's swing, so they hold at any supply
   * - input transitions
     - the kit's typical index, continued by doubling its last point (2.5074 ns) up to the first point past 1000 ns (``STUDY_TRANSITION_NS``), 16 points up to 1283.79 ns, so that a receiver's input table holds the far-node edges of a sub-threshold route
   * - load
     - the smallest of the kit's typical index (1 fF), the only load that a stage file needs
   * - settling probe
     - from 2 ns, doubled at most ten times (``STUDY_PROBE_DOUBLINGS``, to 2048 ns), because the study's edges take tens to hundreds of nanoseconds
   * - output edge
     - from the two edge probes, each starting at its window's step rather than a fortieth of its input ramp, which over an edge of tens of nanoseconds would take about 10^5 points, and run again finer until the step resolves the edge
   * - driven-input table
     - none, because only one load is run; the stage file names the reason in ``driven_input_reason``, and the closed forms refuse such a cell as a driver
   * - output stage
     - the AC run of the output stage at 0.3 V, as at the Liberty corners

A probe that does not settle, or a stage run that fails, fails the command with the cell named. In the study steps at revision ``7393a97`` on two cores the corner took 24 s and 39 ngspice CPU-seconds for the three cells, and gave these figures at the smallest input transition:

.. list-table::
   :header-rows: 1

   * - cell
     - input capacitance, rise, fall (fF)
     - output capacitance, falling, rising output (fF)
     - gate-drain feed-through, falling, rising output (fF)
   * - sg13g2_inv_4
     - 5.23, 4.89
     - 4.69, 4.70
     - 3.20, 3.15
   * - sg13g2_inv_8
     - 9.84, 9.21
     - 9.13, 9.14
     - 6.14, 6.04
   * - sg13g2_buf_1
     - 1.40, 1.32
     - none
     - none

sg13g2_buf_1's input capacitance rises to 1.66 fF and 1.75 fF at the last input transition, where its first stage switches slowly under the input.

Extracted netlists
------------------

The kit's standard-cell netlists hold the devices with their drawn diffusion areas but none of the wiring inside a cell, so the libraries above are plain, and the specification holds their median error against the kit's tables to 25%. A library characterised on netlists extracted from the kit layout is held to 10%. ``ebbxt characterise --extracted`` writes such a library of the core cells at each corner, as ``build/lib/extracted/CORNER/ebbxt_core_extracted_CORNER.lib``.

Netlists
~~~~~~~~

The netlists come from the sign-off command. ``signoff extract signoff/ebbxt_extracted.toml CELL`` runs Magic on the kit's GDS of the cell, matches the result against the schematic, and writes ``build/extracted/CELL.spice`` under the project root. The netlist is flat, its ports are in the schematic's order, and every device is set to ``pre_layout=0``, so that the kit's device subcircuits add no overlap or fringe estimate of their own on top of the extracted capacitors. The sign-off command's arcs check simulates the same extraction when its configuration sets ``parasitics = "c"`` (its copy in the sign-off run's folder equalled the file in the runs under Results), so ebbxt characterises exactly this file and writes no extraction or netlist match of its own. An extraction of the project's own would keep the kit's default ``pre_layout=1`` and count the device parasitics twice (Design review, finding 23).

.. list-table:: The core cells in the kit netlist and in their extraction
   :header-rows: 1

   * - cell
     - devices in the kit netlist
     - devices extracted
     - capacitors extracted
     - their sum (fF)
   * - sg13g2_inv_4
     - 2
     - 8
     - 6
     - 2.41
   * - sg13g2_inv_8
     - 2
     - 16
     - 6
     - 4.24
   * - sg13g2_buf_1
     - 4
     - 4
     - 10
     - 1.54
   * - sg13g2_nand2_1
     - 4
     - 4
     - 12
     - 1.59
   * - sg13g2_nor2_1
     - 4
     - 4
     - 12
     - 1.35

The kit netlist states a transistor of several fingers as one device with ``ng`` set, and the extraction gives each finger as a device of its own, with the areas of its own diffusions.

ebbxt reads every extracted netlist before the first run. A cell whose netlist is missing or empty, has no subcircuit of the cell, has other ports than the kit netlist, or holds a device without ``pre_layout=0`` stops the command with the cell named, and no cell falls back to the kit netlist. The arc deck includes the extracted netlist alone, and each instance is wired by port name in the order of the extracted subcircuit's own ports. The grid, the probes, the measurements and the check between points are those of the plain libraries.

The stage files stay on the kit netlists, as do the pair runs and the closed forms that read them, so that the closed forms are judged against direct runs of the netlist that their stage tables describe. ``ebbxt characterise --extracted`` therefore writes no stage file, and it leaves the plain libraries, their summaries and the stage files as they are.

.. list-table:: Files of an extracted build
   :header-rows: 1

   * - file
     - written by
     - contents
   * - ``build/extracted/CELL.spice``
     - ``signoff extract``
     - the extracted netlist of a cell, under the project root whatever the build folder
   * - ``build/lib/extracted/CORNER/ebbxt_core_extracted_CORNER.lib``
     - ``ebbxt characterise --extracted``
     - the extracted library, with the header of the kit's ``sg13g2_stdcell`` Liberty of the corner
   * - ``build/lib/extracted/CORNER/characterisation.json``
     - ``ebbxt characterise --extracted``
     - each cell's grid, rounds, points and worst share of the bound between points
   * - ``build/lib/extracted/CORNER/kit_comparison.json``, ``kit_comparison.csv``
     - ``ebbxt characterise --extracted``
     - the medians of the extracted and the plain library against the kit, and every compared entry of the extracted library
   * - ``build/runs/characterise_extracted/CORNER/CELL/``
     - ``ebbxt characterise --extracted``
     - the ngspice runs

The extracted libraries lie outside ``build/lib/CORNER/``, because the main configuration reads every library in that folder, and a corner that held a cell twice would be read with a warning or with one definition silently overriding the other (Design review, finding 28). A cell of an extracted library that misses is left out of it and listed as ``ebbxt_extracted:liberty:CELL/CORNER/present``.

``ebbxt extracted`` runs ``signoff extract`` for its cells, by default the extracted configuration's, and then ``ebbxt characterise --extracted`` for them. ``ebbxt run`` has it as its extracted step, for sg13g2_inv_4 at typ alone, before the report. A run whose corners do not include typ extracts nothing and says so.

Sign-off configuration
~~~~~~~~~~~~~~~~~~~~~~

The extracted libraries are signed off by ``signoff/ebbxt_extracted.toml``, whose ``[library]`` names the five core cells and sets ``parasitics = "c"``. The sign-off command then simulates its own extraction of each cell, which is the file that ebbxt characterised, and holds the kit median of every corner to the 10% of extracted netlists. The configuration cannot include the locked limits, whose corners read the plain libraries, and an included file can never be overridden. It therefore states the locked kind, kit, corners and limits itself, with only the library globs changed. The corners lie in one file for each scope, which the configuration includes by the entry ``scope`` of its ``[vars]``, and its run is named ``ebbxt_extracted-SCOPE``.

.. list-table:: Scopes of the extracted configuration
   :header-rows: 1

   * - scope
     - included file
     - libraries read
     - used by
   * - ``sample`` (the default)
     - ``signoff/ebbxt_extracted/sample.toml``
     - ``build/lib/extracted/typ/*.lib`` at typ, none at slow and fast
     - CI, which builds sg13g2_inv_4 at typ alone
   * - ``full``
     - ``signoff/ebbxt_extracted/full.toml``
     - ``build/lib/extracted/CORNER/*.lib`` at typ, slow and fast
     - the full build, ``ebbxt extracted && signoff run signoff/ebbxt_extracted.toml -D scope=full``

A scope is a file of its own because the sign-off command stops the whole liberty check when a corner's glob matches no file ("lib of corner slow: there is no file build/lib/extracted/slow/\*.lib"). A corner is left out only by an empty ``lib``, which ``-D`` cannot set. The sample leaves slow and fast out that way, and holds four of the five cells in no library, so ``signoff/pending`` lists those items under ``ebbxt_extracted-sample``, a name that reaches the sample scope alone. The sample's verdict is therefore ``SIGNOFF OPEN``, and only the full scope signs the extracted libraries off.

``tests/test_project.py`` holds each scope to the locked file. The kind, the kit and the limits must equal the locked ones, every corner must equal its locked corner in every key but ``lib``, and its ``lib`` must be the glob of the extracted folder or empty. Any other key that the locked file lacks, apart from the name, ``[vars]``, ``[library]`` and ``[[cell]]``, is a difference too (a ``[spice]`` table, for example). The full scope must leave no corner out. The sign-off command's lock check passes on this configuration, with the note "this configuration includes no locked \*.limits.toml, so its limits are its own". A locked copy of these limits follows once the shared lock holds one.

Comparison with the kit's tables
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``ebbxt characterise --extracted`` compares each extracted library, and the plain core library of the same corner, with the kit's ``sg13g2_stdcell`` tables of that corner, as the I/O libraries are compared (Comparison with the kit's I/O tables). The median absolute error of all delays and slews is taken for each cell and for the cells of the extracted library together, over the written grid points of each library inside the kit's index range. The difference is the extracted median less the plain one, in percentage points, so a negative difference is a library closer to the kit's. The figures are written for the document and are not judged by ebbxt, because the sign-off command's reference check judges the extracted median against its 10%. A plain library that is missing, or that lacks a cell of the extracted library, stops the comparison.

Results
~~~~~~~

The full build recorded here is ``ebbxt extracted`` (run as ``python -m ebbxt.cli extracted``) and then ``signoff run signoff/ebbxt_extracted.toml -D scope=full``, on a clean clone of revision ``325d3ba``, on six cores of the project's machine (``taskset -c 2-7``). The plain core libraries that it compares with came from the main job, ``ebbxt run tests/cases/ring_sample.toml``, run before it on the same clone and the same cores. The main job's characterise step, which also wrote the I/O libraries and the stage files, took 837 s with 4497 ngspice CPU-seconds. ``ebbxt extracted`` took 681 s with 3827 ngspice CPU-seconds, of which the five extractions took about a second by the times of their files. The sign-off run's total time was not recorded, and its four checks, which ran side by side, took 0.7 s to 5.3 s each. Every cell was written at every corner, each with its worst interpolation miss between points at 0.37 to 0.49 of the bound, and the sign-off run's verdict was ``SIGNOFF PASS``. The medians below come from ``build/lib/extracted/CORNER/kit_comparison.json`` of that build.

.. list-table:: Median error against the kit's tables, with the entries compared
   :header-rows: 1

   * - corner
     - cells
     - plain library
     - extracted library
     - difference (points)
   * - typ
     - sg13g2_inv_4
     - 7.99% (624)
     - 8.22% (572)
     - +0.23
   * - typ
     - sg13g2_inv_8
     - 7.84% (676)
     - 8.69% (624)
     - +0.85
   * - typ
     - sg13g2_buf_1
     - 1.78% (320)
     - 1.58% (280)
     - -0.21
   * - typ
     - sg13g2_nand2_1
     - 5.17% (1000)
     - 5.29% (1000)
     - +0.12
   * - typ
     - sg13g2_nor2_1
     - 4.54% (960)
     - 4.95% (1000)
     - +0.41
   * - typ
     - all five
     - 5.46% (3580)
     - 5.45% (3476)
     - -0.01
   * - slow
     - sg13g2_inv_4
     - 7.14% (624)
     - 6.66% (572)
     - -0.48
   * - slow
     - sg13g2_inv_8
     - 7.58% (624)
     - 7.33% (624)
     - -0.25
   * - slow
     - sg13g2_buf_1
     - 1.43% (360)
     - 1.06% (288)
     - -0.37
   * - slow
     - sg13g2_nand2_1
     - 4.20% (920)
     - 4.09% (1000)
     - -0.11
   * - slow
     - sg13g2_nor2_1
     - 3.62% (1000)
     - 4.13% (1000)
     - +0.51
   * - slow
     - all five
     - 4.50% (3528)
     - 4.36% (3484)
     - -0.14
   * - fast
     - sg13g2_inv_4
     - 7.38% (676)
     - 7.70% (624)
     - +0.32
   * - fast
     - sg13g2_inv_8
     - 7.68% (676)
     - 8.42% (676)
     - +0.74
   * - fast
     - sg13g2_buf_1
     - 1.90% (288)
     - 1.79% (288)
     - -0.11
   * - fast
     - sg13g2_nand2_1
     - 5.49% (1052)
     - 5.42% (1052)
     - -0.07
   * - fast
     - sg13g2_nor2_1
     - 4.69% (920)
     - 4.78% (960)
     - +0.10
   * - fast
     - all five
     - 5.48% (3612)
     - 5.50% (3600)
     - +0.02

The extraction hardly changes how far the tables lie from the kit's. Over all five cells the two medians differ by at most 0.2 points, and the signed median of every error is -1.5% plain and -1.6% extracted at typ, -1.4% and -1.3% at slow, and -1.3% for both at fast. The kit netlist's devices run with the device subcircuits' default ``pre_layout=1``, which adds the models' own overlap and fringe estimates, and the extraction replaces those estimates with the extracted capacitors, so the two libraries differ little. The input capacitance of sg13g2_inv_4 at typ is 12.22 fF extracted against 12.66 fF plain. Why both libraries of sg13g2_inv_4 and sg13g2_inv_8 lie about 8% from the kit's tables, and those of sg13g2_buf_1 under 2%, was not established.

.. list-table:: Sign-off figures of the full build (scope ``full``)
   :header-rows: 1

   * - corner
     - kit median error (limit 10%)
     - worst grid point
     - worst point between grid points
   * - typ
     - 5.45%
     - inv_8 rise slew, 62.99 ps against 63.45 ps (-0.7%, 0.14 of the bound)
     - buf_1 fall slew, 47.46 ps against 48.43 ps (-2.0%, 0.40 of the bound)
   * - slow
     - 4.36%
     - buf_1 fall slew, 105.88 ps against 106.82 ps (-0.9%, 0.18 of the bound)
     - nand2_1 A rise slew, 162.87 ps against 166.23 ps (-2.0%, 0.40 of the bound)
   * - fast
     - 5.50%
     - nor2_1 A rise slew, 576.14 ps against 581.63 ps (-0.9%, 0.19 of the bound)
     - inv_4 rise slew, 39.90 ps against 40.75 ps (-2.1%, 0.42 of the bound)

The sign-off command's median of each corner equals the median over all five cells above to the last digit given, and its charge-over-swing runs agree with the written capacitance of the three single-input cells within 0.1% at every corner.

CI cost
~~~~~~~

CI builds and signs off the extracted sg13g2_inv_4 at typ alone. The extracted step was run alone at revision ``80b68b7`` as ``ebbxt extracted --cells sg13g2_inv_4 --corners typ --jobs 2`` on two cores of the same busy machine, beside a plain typical library of the full build. It took 174 s with 330 ngspice CPU-seconds, of which ``signoff extract`` took 2.4 s. Its grid grew to 13 by 11 points in five rounds (525 points simulated), and its tables equal those of the full build. The sign-off run of the sample scope then took 3 s and ended ``SIGNOFF OPEN``, with the six items of the sample listed in ``signoff/pending`` and every item of sg13g2_inv_4 at typ passed. The plain sg13g2_inv_4 at typ costs about 130 ngspice CPU-seconds (Two-input cells), so the extraction's eight devices more than double the cost of the cell.

Mapping with Yosys
------------------

``ebbxt map`` maps a small design onto each corner's written core library with ABC, inside Yosys, and proves the mapped netlist equal to its source. ABC refuses a library that holds inverters and buffers alone ("Library with only 2 cell classes cannot be used"), so the mapping needs sg13g2_nand2_1 and sg13g2_nor2_1. The design is ``tests/cases/equal4.v``, a 4-bit equality comparator (``equal = a == b``), whose top module is named after its file. ``ebbxt run`` maps it after ``sta-check``.

.. list-table:: Steps of a corner's run, in ``build/map/CORNER/``
   :header-rows: 1

   * - step
     - Yosys commands
     - files kept
   * - mapping
     - ``read_verilog``, ``synth -noabc -flatten``, ``abc -liberty`` with the script ``abc.script``, ``opt_clean``, ``stat -liberty``, ``write_verilog`` and ``write_json``
     - ``map.ys``, ``abc.script``, ``map.log``, ``mapped.v``, ``mapped.json``
   * - proof
     - the source read and flattened as ``gold``; the library read with its functions by ``read_liberty`` and ``mapped.v`` flattened as ``gate``; ``equiv_make``, ``equiv_simple``, ``equiv_induct`` and ``equiv_status -assert``
     - ``prove.ys``, ``prove.log``

The result, ``build/map/CORNER/DESIGN.json`` (``equal4.json`` for the default design), gives the mapped cells by kind, their count and the proof's verdict with its count of proven and unproven ``$equiv`` cells. The command fails when Yosys is not on ``PATH`` or exits with a non-zero status, when a log holds a warning or an error line (Yosys's own, one that Yosys ties to a source line, one of ABC's, or a non-zero count of warnings at the end), when the mapped netlist holds a cell that the library lacks or no cell at all, and when the proof does not prove every ``$equiv`` cell. A corner that fails leaves no result of any corner.

The ABC script is Yosys's default script for a Liberty library less its ``scorr`` step, and ``synth`` runs no ABC of its own. ``scorr`` sweeps sequential logic, and on a combinational design it only prints "Warning: The network is combinational", which would fail every run. Yosys is run with ``TMPDIR=/tmp`` and ``TERM=xterm``, because ABC inside Yosys hangs where TERM is unset or dumb and TMPDIR is long.

The runs recorded here are the ``ebbxt map`` step of the main job, ``ebbxt run tests/cases/ring_sample.toml``, on a clean clone of revision ``325d3ba``, on six cores of the project's machine (``taskset -c 2-7``), on the core libraries that the same job wrote. At each of typ, slow and fast the comparator was mapped onto 21 cells (6 sg13g2_inv_4, 6 sg13g2_nand2_1 and 9 sg13g2_nor2_1), and the proof found its one ``$equiv`` cell, the output, proven. The typical library is committed as ``tests/cases/liberty/ebbxt_core_typ_logic.lib``, and the tests in ``tests/test_mapping.py`` map the design onto it, prove it, and check that a gate swapped in the mapped netlist is not proven and that the library without its two-input cells is refused.

Limitations
-----------

Single-input cells are characterised, and cells with side inputs where one state of the other inputs lets the output follow each input. Only delay, slew and input capacitance are written. No power, leakage or timing-check tables are written. Capacitance is measured at one point of the grid. The between-points check of the sign-off command samples one point for each table, so the full midpoint and centre check above is ebbxt's own. The pads are timed on a netlist whose diodes carry no diffusion charge, so a pad driven beyond its rails (a ringing board line) is outside what the tables describe. The three-state and bidirectional pads are not characterised.
