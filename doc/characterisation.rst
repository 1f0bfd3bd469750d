Characterisation
================

``ebbxt characterise`` writes NLDM Liberty for kit cells from ngspice runs of the kit's own SPICE netlists. Each corner gets one core library, ``build/lib/CORNER/ebbxt_core_CORNER.lib``, whose header is the header of the kit's ``sg13g2_stdcell`` Liberty of that corner, so units, thresholds and operating conditions are the kit's. The typical library is committed as ``lib/ebbxt_core_typ.lib`` and sign-off checks that it equals the one just built.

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

The cells are the sign-off configuration's ``[library] cells``, and the corners are the locked ones.

.. list-table::
   :header-rows: 1

   * - corner
     - device sections
     - vdd (V)
     - temperature (C)
     - kit Liberty whose header and index points are used
   * - typ
     - ``mos_tt``
     - 1.20
     - 25
     - sg13g2_stdcell_typ_1p20V_25C
   * - slow
     - ``mos_ss``
     - 1.08
     - 125
     - sg13g2_stdcell_slow_1p08V_125C
   * - fast
     - ``mos_ff``
     - 1.32
     - -40
     - sg13g2_stdcell_fast_1p32V_m40C

The MOS models come from ``cornerMOSlv.lib`` and ``cornerMOShv.lib`` with the corner's section, and the resistors, capacitors and diodes from the typical sections (``res_typ``, ``cap_typ``, ``dio_tt``). The kit Liberty of a corner is found by its ``nom_voltage`` and ``nom_temperature``, and exactly one file must match.

Testbench
---------

Each run is one deck from the template ``ebbxt/decks/arc.sp``. It holds one instance of the cell for every output load of the run, each with its own input source and an ideal load capacitor. The input is a straight ramp over the whole supply swing, first rising and then falling. A table's input transition is the time between the library's slew thresholds, so the full ramp lasts the transition divided by the threshold span (0.6 for the core library's 20/80 slews). The cell's other supply pins are tied to vdd and vss of the corner.

The time between the two input edges is set from a probe run of each cell and corner, at the smallest input transition and the largest load. The probe's window starts at 2 ns and is doubled, at most five times, until the output settles within 0.5% of the swing. Every later run gives each edge 1.5 times the probe's settling time plus 50 ps after its ramp ends, and an output that has not settled within 0.5% of its rail before the next edge, or at the end, is an error.

.. list-table::
   :header-rows: 1

   * - setting
     - value
   * - maximum time step
     - the shorter ramp divided by 40, and at most the settling gap divided by 400
   * - step limit
     - ``stop after`` 10 times the stop time over the maximum step, plus 5,000 points
   * - saved vectors
     - input and output of every instance, and the input source current of the first instance
   * - ngspice options
     - none beyond ngspice's defaults (the ``[spice] options`` of the sign-off configuration, which is empty)
   * - threads
     - one a run (``set num_threads=1`` and ``OMP_NUM_THREADS=1``); runs go in parallel up to the core count

A run counts only when ngspice exits with 0, its log holds no "Timestep too small", "aborted" or "interrupted", and its raw file ends exactly at the stop time. ngspice 45 ignores ``itl5``, so the step count is limited with ``stop after``, and a run that reaches the limit ends early and fails. A failed run is never replaced. It leaves its cell out of that corner's library, and the cell is listed as a miss.

Measurements
------------

Delay is measured from the input's crossing of the library's input threshold to the output's crossing of its output threshold (50% for both in the core library). The output transition is the time between the slew thresholds (20% and 80%), upward for a rising output and downward for a falling one. For an inverting arc the rising input gives ``cell_fall`` and ``fall_transition``, and the falling input gives ``cell_rise`` and ``rise_transition``. All thresholds are read from the kit Liberty's header, and a missing one is an error.

Pin capacitance is charge over swing. The input source current is integrated over each edge, from the start of the edge to the start of the next, and divided by vdd. It is measured at the smallest input transition and the smallest load of the kit's grid. ``rise_capacitance`` and ``fall_capacitance`` are the two edges, and ``capacitance`` is their mean. The sign-off command compares capacitance only within a factor of 1.35, so the method is held tighter by ebbxt's own test, which measures a 50 fF capacitor driven through a resistor to within 1%.

Grid
----

Tables start from the kit cell's own index points at that corner (seven input transitions and seven loads). The midpoint of every interval of each axis is simulated too, and the table is judged by bilinear interpolation at every midpoint and at the centre of every cell of the grid. Where the interpolated value misses the simulated one by more than half of the sign-off bound (the larger of 5% and 2 ps), the midpoint is added to the grid. A miss at a centre is mended along the axis whose new point alone brings it within the share, or along both when neither does. The grid grows until every check passes. A cell and corner that would need more than 24 points on an axis is left out of its library and listed as a miss with its worst share of the bound.

Results
-------

The figures below are from the CI run on a clean clone of revision ``34b6fd6``, on two cores (``.ci/run`` under ``taskset -c 0,1``). The grid sizes and worst shares come from ``build/lib/CORNER/characterisation.json``, and the sign-off figures from ``build/signoff/ebbxt/report.json`` of the same run.

The whole ``.ci/run`` of that revision took 408 s, and ``build/runs`` held 964 raw files in 252 MB afterwards.

.. list-table:: Grids written, and ebbxt's own check between points
   :header-rows: 1

   * - cell
     - corner
     - grid (transitions x loads)
     - refinement rounds
     - points simulated
     - worst interpolation miss, as a share of the bound
   * - sg13g2_inv_4
     - typ
     - 13 x 12
     - 6
     - 575
     - 0.49
   * - sg13g2_inv_8
     - typ
     - 13 x 13
     - 6
     - 625
     - 0.48
   * - sg13g2_buf_1
     - typ
     - 7 x 10
     - 4
     - 247
     - 0.50
   * - sg13g2_inv_4
     - slow
     - 13 x 12
     - 6
     - 575
     - 0.48
   * - sg13g2_inv_8
     - slow
     - 13 x 12
     - 6
     - 575
     - 0.49
   * - sg13g2_buf_1
     - slow
     - 9 x 10
     - 4
     - 323
     - 0.49
   * - sg13g2_inv_4
     - fast
     - 13 x 13
     - 6
     - 625
     - 0.48
   * - sg13g2_inv_8
     - fast
     - 13 x 13
     - 6
     - 625
     - 0.49
   * - sg13g2_buf_1
     - fast
     - 8 x 9
     - 3
     - 255
     - 0.48

Every inverter grid gained loads below the kit's second load point, because at large input transitions the output switches while the input is still ramping and the delay rises steeply with the first femtofarads of load. Input transitions were added between most of the kit's points.

The sign-off run simulated each delay and slew table again at one grid point and one point between grid points, and compared the tables with the kit's own ``sg13g2_stdcell`` tables of the corner. Its verdict was ``SIGNOFF PASS``. The worst item of each kind is given by its share of the bound (the larger of 5% and 2 ps).

.. list-table:: Sign-off figures
   :header-rows: 1

   * - corner
     - kit median error (limit 25%)
     - worst grid point
     - worst point between grid points
   * - typ
     - 6.39% (1580 entries)
     - inv_4 rise slew, 60.85 ps against 60.20 ps (+1.1%, 0.22 of the bound)
     - buf_1 fall delay, 197.53 ps against 201.31 ps (-1.9%, 0.38 of the bound)
   * - slow
     - 5.15% (1608 entries)
     - inv_8 fall slew, 81.25 ps against 79.80 ps (+1.8%, 0.36 of the bound)
     - buf_1 rise slew, 37.35 ps against 36.24 ps (+1.1 ps, 0.56 of the bound)
   * - fast
     - 5.96% (1640 entries)
     - inv_8 fall slew, 612.56 ps against 616.53 ps (-0.6%, 0.13 of the bound)
     - inv_4 rise delay, 34.73 ps against 35.36 ps (-0.6 ps, 0.31 of the bound)

The written tables are faster than the kit's, by a median of 5% to 6.4%, because they come from the netlists without layout parasitics. Input capacitance agrees with signoff's own charge-over-swing run to within 0.1% at every corner (12.66 fF for sg13g2_inv_4, 24.54 fF for sg13g2_inv_8 and 2.80 fF for sg13g2_buf_1 at typ).

Limitations
-----------

Only single-input cells are characterised, and only their delay, slew and input capacitance. No power, leakage or timing-check tables are written. Capacitance is measured at one point of the grid. The between-points check of the sign-off command samples one point for each table, so the full midpoint and centre check above is ebbxt's own.
