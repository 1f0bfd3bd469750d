On-chip variation
=================

``ebbxt variation`` derives the local variation of the core cells from the kit's own mismatch model. It runs each cell's arcs in ngspice many times with the mismatch section of the corner, one deck a sample, and writes two kinds of data. POCV sigma tables (``ocv_sigma_cell_rise``, ``ocv_sigma_cell_fall``, ``ocv_sigma_rise_transition`` and ``ocv_sigma_fall_transition``) are written on the cell's own index points into a variant of the nominal library, which OpenSTA reads in a session of its own. AOCV derates against logic depth are written from chains of one cell, and are played back against chains of depths that the table does not hold.

The command runs the CI sample of ``variation.toml`` by default and is a step of ``ebbxt run``, after ``sta-check`` and before ``report``. ``ebbxt variation --full`` runs the full build of the same file, outside CI. ``--cells`` and ``--corners`` narrow a run to cells and corners of its plan, and ``--only pocv`` or ``--only aocv`` runs one of the two parts. A run first removes every earlier result and library of its corners, so that no library mixes two runs. ``ebbxt run`` therefore replaces the typical results of a full build in the same build folder with the CI sample's.

Mismatch model
--------------

The kit's ``cornerMOSlv.lib`` and ``cornerMOShv.lib`` hold, beside each corner section, a section with local mismatch. It draws ``agauss`` offsets for every device instance when the device's parameter ``mm_ok`` is 1, which is its default: offsets of the threshold voltage and the mobility scaled by the device's area, and of its width and length by a fixed 4 nm and 2 nm whatever its size. The statistical sections (``mos_tt_stat``) draw global shifts and are not used, because POCV and AOCV describe local variation.

.. list-table::
   :header-rows: 1

   * - corner
     - MOS sections
     - other sections
   * - typ
     - ``mos_tt_mismatch``
     - ``res_typ``, ``cap_typ``, ``dio_tt``
   * - slow
     - ``mos_ss_mismatch``
     - as above
   * - fast
     - ``mos_ff_mismatch``
     - as above

The tables are built on the kit's cell netlist, the netlist of the nominal library. Some of its devices are instances of several fingers (each of sg13g2_inv_4's two devices has four), and the width and length offsets apply once per instance, so a four-finger instance varies in length as much as a single finger. A netlist extracted finger by finger would give each finger its own offsets and a length sigma half as large for four fingers (Design review, finding 27).

Samples and seeds
-----------------

ngspice draws the offsets while it parses a deck, so every sample is a deck of its own and every instance in a deck is a device of its own. Each sample's deck sets its seed with ``.options seed=BASE+SAMPLE``, where BASE is the first seed of its set in ``variation.toml`` and SAMPLE counts from 0. A deck without a seed line of its own draws anew in every run, so its figures cannot be repeated, and one seed for every sample would make every sample the same and every sigma zero.

.. list-table:: Seed sets
   :header-rows: 1

   * - set
     - first seed
     - used for
   * - ``first``
     - 100000
     - the POCV samples whose sigma is written
   * - ``second``
     - 200000
     - the POCV samples that judge the first set
   * - ``aocv_table``
     - 300000
     - the chains of the AOCV table
   * - ``aocv_playback``
     - 400000
     - the chains of the playback
   * - ``draw_check``
     - 900000
     - the draw check

The command refuses a plan in which two sets would share a seed at its sample count. Every deck comes from the template ``ebbxt/decks/arc_mismatch.sp``, which differs from the arc template of *Characterisation* only in its title, the mismatch sections and its seed line. Runs go to ``build/runs/variation/CORNER/CELL/SET/sample_NNNN/``. A sample's raw files are removed once measured, because its deck repeats its draw, and every figure of a result names its run folder and its seed.

Draw check
----------

Before any table is built, the command checks at each corner that the draw is live and repeats. It runs the template with one sg13_lv_nmos of the kit's smallest size (0.15 um by 0.13 um) with its gate and drain at vdd, for sample 0, for sample 1 and for sample 0 again in a folder of its own, and reads the drain current. The currents of samples 0 and 1 must differ, and sample 0 and its rerun must agree in every digit of the raw file. Otherwise the command stops with an error that names the seeds, the currents and the folders, and no table is written. A template whose seed line is fixed, or missing, fails this check (``tests/test_variation.py``).

POCV tables
-----------

The index of each cell's sigma tables is taken from the cell's tables in the nominal library of its corner (``build/lib/CORNER/ebbxt_core_CORNER.lib``). The full build uses every index point. The CI sample uses two points of each axis, the first and the last.

Each sample runs one deck for each input transition, holding one instance for every load, as characterisation does (Characterisation, Testbench). The settling probe and the edge probe run first with the nominal models, and the samples keep their windows, bands and maximum step, so that a sample's deck differs from the nominal one only by its draw. A sample's output that has not settled runs again at twice its window with the same seed. A run that fails, or a figure that cannot be measured, makes a miss of its cell and corner.

The sigma of a table entry is the sample standard deviation of its N values. Its standard error follows from the variance of the sample variance, sigma^2 (kurtosis - (N - 3) / (N - 1)) / (N - 1), by the delta method, which for a normal sample gives sigma / sqrt(2 (N - 1)). The kurtosis is never taken below a normal sample's 3, because an estimate from a few hundred values falls low often enough to let too many correct entries past the multiple below. A sample whose values are all equal is refused as no draw, and a value that is not finite is refused.

.. list-table:: Sample counts
   :header-rows: 1

   * - plan
     - samples N
     - relative standard error of a sigma, normal sample
   * - CI sample
     - 64
     - 8.9%
   * - full build
     - 400
     - 3.5%

A second Monte Carlo, with the seeds of the ``second`` set, gives every entry a second sigma. The difference of the two is judged against their combined standard error, sqrt(SE1^2 + SE2^2), times a multiple that keeps the chance of one false miss in the whole run below 1%. The multiple is the Bonferroni bound, the normal quantile at 1 - 0.01 / (2m) for m comparisons in the run, counted over every cell, corner, table and entry that the run judges. Both standard errors of an entry take one kurtosis, from the deviations of both sets pooled, each about its own mean. A kurtosis from each set alone is too noisy at N = 64, and the pooled deviations also widen the errors of two sets whose spreads differ. ``tests/test_statistics.py`` draws 8,000 pairs of 64 values at the multiple of 16 comparisons, where the bound allows 5 misses. For normal, lognormal and Student (8 degrees of freedom) draws the pooled errors miss 1, 3 and 0 times, and errors from each set's own kurtosis 6, 10 and 13 times.

.. list-table:: Multiples
   :header-rows: 1

   * - comparisons in the run
     - multiple
   * - 16 (the CI sample)
     - 3.42
   * - 200
     - 4.06

A cell and corner with one entry past its bound is a miss. It is left out of the variation library and must stand in ``signoff/pending`` as ``variation:pocv:CELL/CORNER``, or the command fails. The result of each cell and corner is written to ``build/variation/CORNER/CELL.pocv.json``: the index, both sigmas of every entry with their standard errors, the sample mean, every comparison with its bound, the seeds of both sets, and every sample's figures with their run folder and seed.

The written sigma is the first set's. The variation library ``build/lib/CORNER/pocv/ebbxt_core_CORNER.lib`` holds the cells of the corner that passed, each with the nominal library's own tables and, in each timing group, the four sigma tables with ``sigma_type : early_and_late`` and a template of their own index. It lies below the folder that the sign-off configuration reads (``build/lib/CORNER/*.lib``), so that no folder holds two definitions of one cell. ``ebbxt pocv-check`` writes it again from the results and runs the OpenSTA session below without running ngspice.

OpenSTA session
---------------

OpenSTA 3.1 reads a variation library in a session of its own (``sta/pocv_paths.tcl``). The script sets ``sta::set_pocv_mode normal`` and ``sta::set_pocv_quantile 3`` before ``read_liberty``, because setting the mode after a first report ended OpenSTA with a segfault. It reads a harness in which every cell of the library drives a second instance of itself, sets the input transition and the load of each chain halfway along the sigma index, and reports each chain for a rising and a falling input at nine digits. The session fails on a non-zero exit and on any line of its log that starts with ``Warning`` or ``Error``, and the log must show the mode and the quantile that the script set.

A warning-free read does not show that OpenSTA uses the sigma tables, because OpenSTA ignores a misspelt sigma group without a warning. The command therefore computes every figure of the report by hand and compares it. For each arc it takes the input slew and the load that OpenSTA gives the arc, and interpolates the nominal tables of the nominal library and the sigma tables of the result, rounded as the library writes them.

.. list-table:: Hand figures
   :header-rows: 1

   * - figure in OpenSTA's report
     - hand figure
   * - arrival at each arc's output
     - the sum of the nominal delays so far plus 3 times the root sum of the squares of their sigmas
   * - slew at each arc's output pin
     - the nominal transition plus 3 times its sigma
   * - slew at the next pin
     - the nominal transition
   * - path sigma, its arrival less the sum of the nominal delays, over 3
     - the root sum of the squares of the arcs' sigmas

Each figure must agree within half a unit of the ninth printed digit plus eight units in the last place of a single-precision number of the path's size, since OpenSTA holds each figure in single precision as a sum of a few table lookups. The first arc's figure is the arc's delay at the quantile against nominal plus 3 times sigma. The comparisons are written to ``build/variation/CORNER/pocv_sta.json``, and a figure off its hand figure fails the command with ``POCV hand check failed``. The planted fault ``misspelt_sigma_group`` of the sign-off configuration writes ``ocv_sigma_cell_rize`` for the cell_rise sigma table. OpenSTA reads that library without a warning and times the rising arcs at their nominal delay, so the hand check must fail (``tests/test_pocv_timing.py`` applies the patch to a copy).

AOCV tables
-----------

For sg13g2_inv_4 and sg13g2_buf_1 at each corner of the full build, chains of the cell of depth 1, 2, 4, 8 and 16 are run with mismatch on. Each chain is driven through a shaping stage of the same cell from a straight ramp at the first index point of the nominal library, and ends in one more stage of the cell as its load, so that every measured stage drives one input of its own kind. One sample is one deck that holds a chain of every depth, each chain with devices of its own. The chain's delay runs from its input at 50% to the output of its last measured stage at 50%, for a rising and a falling chain input. The window after each edge is 1.5 times the estimated settling time of the longest chain plus 50 ps, from the nominal delay and transition of one stage driving its own input, and a chain that has not settled runs again at twice the window with the same seed.

The derate of a depth and edge is (mean + 3 sigma) / mean over the N samples. Its standard error follows from the standard errors of the mean and of sigma and their covariance, by the delta method, with the skewness and kurtosis of the sample. The table takes at each depth the larger derate of the two edges and is written to ``build/lib/CORNER/aocv/ebbxt_core_CORNER.aocv`` in the usual AOCV text form, one table per cell with ``object_type: lib_cell``, ``rf_type: rise fall``, ``delay_type: cell``, ``derate_type: late``, a ``depth`` row and a ``table`` row.

The table is played back with chains of depth 3, 6 and 12, with the seeds of the ``aocv_playback`` set. For each depth and edge the measured derate must agree with the table's derate of the same edge, interpolated linearly in 1/sqrt(depth), within the combined standard error of the interpolated table and the playback at the multiple of the run's playback comparisons. The three samples that a playback compares (the table's depths either side and the playback) take one skewness and one kurtosis, averaged over the three, with the kurtosis again never below 3. ``tests/test_aocv.py`` plays back 5,000 correct tables of chains of normal stages at depth 3 at the multiple of 12 comparisons, where the bound allows 4.2 misses, and 2 miss. The excess of a derate over 1 falls as 1/sqrt(depth) for independent stages, and a straight line in depth between 2 and 4 would overstate it at depth 3. The table's own error counts, because a fixed seed makes a false miss permanent. A cell and corner whose playback misses is left out of the AOCV file and must stand in ``signoff/pending`` as ``variation:aocv:CELL/CORNER``. The result of each cell and corner, with every derate, the playback and every sample's delays with their run folder and seed, is written to ``build/variation/CORNER/CELL.aocv.json``. ``ebbxt aocv-check`` judges the tables and their playback again from those stored delays, without running ngspice, and writes the AOCV files again.

Plans and cost
--------------

.. list-table:: Plans of ``variation.toml``
   :header-rows: 1

   * - plan
     - cells
     - corners
     - index
     - samples N
     - AOCV
   * - ``sample`` (CI, the default)
     - sg13g2_inv_4
     - typ
     - 2 by 2
     - 64
     - none
   * - ``full`` (``--full``)
     - sg13g2_inv_4, sg13g2_inv_8, sg13g2_buf_1
     - typ, slow, fast
     - every index point
     - 400
     - sg13g2_inv_4, sg13g2_buf_1

The sample counts are fixed in the plans and never chosen by time.

The full build is the one command ``ebbxt variation --full``. Its cost was measured with the full plan at 4 samples a set instead of 400, one cell and corner a run (``--only pocv`` or ``--only aocv`` with ``--cells`` and ``--corners``), at revision ``331bb93`` on two cores, and the figures at 400 samples are 100 times those CPU-seconds. The settling and edge probes, the draw check and the OpenSTA session add a few seconds to each.

.. list-table:: Cost of the full build, ngspice CPU-seconds
   :header-rows: 1

   * - cell
     - corner
     - POCV, 4 samples a set
     - POCV, 400 samples a set
     - AOCV, 4 samples a set
     - AOCV, 400 samples a set
   * - sg13g2_inv_4
     - typ
     - 234
     - 23,400
     - 36
     - 3,600
   * - sg13g2_inv_8
     - typ
     - 256
     - 25,600
     - none
     - none
   * - sg13g2_buf_1
     - typ
     - 231
     - 23,100
     - 158
     - 15,800
   * - sg13g2_inv_4
     - slow
     - 246
     - 24,600
     - 35
     - 3,500
   * - sg13g2_inv_8
     - slow
     - 274
     - 27,400
     - none
     - none
   * - sg13g2_buf_1
     - slow
     - 208
     - 20,800
     - 178
     - 17,800
   * - sg13g2_inv_4
     - fast
     - 184
     - 18,400
     - 31
     - 3,100
   * - sg13g2_inv_8
     - fast
     - 170
     - 17,000
     - none
     - none
   * - sg13g2_buf_1
     - fast
     - 187
     - 18,700
     - 90
     - 9,000

The whole full build comes to about 252,000 ngspice CPU-seconds (199,000 for POCV and 53,000 for AOCV), about 35 hours on two cores or 9 hours on eight. At that revision the POCV decks cost most at the smallest input transition, whose step then followed the 31 ps input ramp over the window of the largest load. Every run's step now follows its own output edges, in a deck for each band of loads (Characterisation, Testbench), and the full build's cost was not measured again under that rule. The AOCV chains of sg13g2_buf_1 cost four times those of sg13g2_inv_4, because each stage holds four devices and settles more slowly.

The CI sample ran at revision ``b9d0590`` on two cores (``ebbxt variation --jobs 2`` on a copy of a complete build of the sample) in 148 s with 287 ngspice CPU-seconds: 1 s for the draw check, 146 s and 286 CPU-seconds for the 256 decks of the Monte Carlo and its probes, and under 1 s for the OpenSTA session. The step adds about 2.5 minutes to the CI run on a quiet machine, within the 40 minutes that each piece of work may take.

Of the full build, the AOCV part at typ was run: ``ebbxt variation --full --only aocv --corners typ``, at revision ``982800e`` on two cores. It took 16,285 ngspice CPU-seconds for the 1,600 chain decks of sg13g2_inv_4 and sg13g2_buf_1, against the 19,400 that the cost table gives for them, and its tables and playback were judged again by ``ebbxt aocv-check --corners typ`` at revision ``b9d0590`` from the delays it stored, because the standard errors changed after the chains had run (the chain decks are the same at both revisions). The POCV part of the full build and the AOCV part at slow and fast were not run, and stand in ``signoff/pending`` as ``plan:release:pocv`` and ``plan:release:aocv``.

Results
-------

Draw check
~~~~~~~~~~

In the main job on a clean clone of revision ``325d3ba`` the drain source of the draw check's device carried -83.03754894150985 uA in sample 0 (seed 900000), -84.33334360605018 uA in sample 1 (seed 900001), and -83.03754894150985 uA again in the rerun of sample 0 (ngspice gives a source's current into its positive node).

POCV sample
~~~~~~~~~~~

The main job on a clean clone of revision ``325d3ba`` wrote the sigma tables of sg13g2_inv_4 at typ from 64 samples (seeds 100000 to 100063) and judged them against 64 more (seeds 200000 to 200063), in ``build/runs/variation/typ/sg13g2_inv_4/``. All 16 entries passed at the multiple 3.42, the closest to its bound at 0.46 of it.

.. list-table:: sg13g2_inv_4 at typ, CI sample
   :header-rows: 1

   * - table
     - transition (ns)
     - load (pF)
     - mean (ps)
     - sigma (ps)
     - second sigma (ps)
     - bound (ps)
     - share of bound
   * - cell_rise
     - 0.0186
     - 0.001
     - 15.00
     - 0.292
     - 0.249
     - 0.132
     - 0.33
   * - cell_rise
     - 0.0186
     - 1.2
     - 837.88
     - 22.135
     - 18.538
     - 9.927
     - 0.36
   * - cell_rise
     - 2.5074
     - 0.001
     - 55.59
     - 12.165
     - 13.209
     - 5.515
     - 0.19
   * - cell_rise
     - 2.5074
     - 1.2
     - 1917.92
     - 25.166
     - 25.385
     - 11.965
     - 0.02
   * - rise_transition
     - 0.0186
     - 0.001
     - 7.36
     - 0.050
     - 0.044
     - 0.020
     - 0.30
   * - rise_transition
     - 0.0186
     - 1.2
     - 1199.31
     - 29.320
     - 24.486
     - 13.114
     - 0.37
   * - rise_transition
     - 2.5074
     - 0.001
     - 194.05
     - 1.286
     - 1.061
     - 0.569
     - 0.40
   * - rise_transition
     - 2.5074
     - 1.2
     - 1440.06
     - 18.118
     - 18.356
     - 8.217
     - 0.03
   * - cell_fall
     - 0.0186
     - 0.001
     - 14.16
     - 0.183
     - 0.214
     - 0.087
     - 0.36
   * - cell_fall
     - 0.0186
     - 1.2
     - 671.53
     - 10.048
     - 12.301
     - 4.878
     - 0.46
   * - cell_fall
     - 2.5074
     - 0.001
     - 99.26
     - 13.705
     - 15.414
     - 6.335
     - 0.27
   * - cell_fall
     - 2.5074
     - 1.2
     - 1787.36
     - 22.941
     - 20.814
     - 10.140
     - 0.21
   * - fall_transition
     - 0.0186
     - 0.001
     - 5.73
     - 0.048
     - 0.040
     - 0.019
     - 0.39
   * - fall_transition
     - 0.0186
     - 1.2
     - 893.35
     - 12.991
     - 15.875
     - 6.300
     - 0.46
   * - fall_transition
     - 2.5074
     - 0.001
     - 190.46
     - 1.013
     - 0.842
     - 0.447
     - 0.38
   * - fall_transition
     - 2.5074
     - 1.2
     - 1170.18
     - 6.090
     - 6.353
     - 2.703
     - 0.10

The delay's sigma is largest, relative to the delay, at the slowest input and the smallest load (12.2 ps on 55.6 ps for cell_rise), where the moment the output switches follows the threshold voltage of the devices on a slow input ramp.

OpenSTA hand check
~~~~~~~~~~~~~~~~~~

In the same run OpenSTA timed the chain of two sg13g2_inv_4 at an input transition of 1.263 ns and a load of 0.6005 pF, at quantile 3, in ``build/variation/typ/pocv_sta/``. Every one of its 14 figures agreed with its hand figure, the largest difference 0.082 fs against a tolerance of at least 0.14 fs.

.. list-table:: Hand figures at typ, CI sample
   :header-rows: 1

   * - input edge
     - first arc, nominal (ns)
     - first arc, sigma (ns)
     - first arc at quantile 3, hand (ns)
     - first arc, OpenSTA (ns)
     - path sigma, OpenSTA (ns)
     - root sum of the arcs' sigmas (ns)
   * - rise
     - 0.147292
     - 0.007037
     - 0.168401
     - 0.168401
     - 0.013595
     - 0.013595
   * - fall
     - 0.129053
     - 0.006398
     - 0.148247
     - 0.148247
     - 0.008702
     - 0.008702

AOCV at typ
~~~~~~~~~~~

The AOCV run named under Plans and cost drew the table's chains with seeds 300000 to 300399 and the playback's with seeds 400000 to 400399, in ``build/runs/variation/typ/CELL/aocv/``, from a 0.0186 ns input transition. Both cells passed every playback at the multiple 3.34 of 12 comparisons.

.. list-table:: Derates at typ, (mean + 3 sigma) / mean
   :header-rows: 1

   * - cell
     - chain input
     - depth 1
     - depth 2
     - depth 4
     - depth 8
     - depth 16
   * - sg13g2_inv_4
     - rise
     - 1.0491
     - 1.0440
     - 1.0344
     - 1.0264
     - 1.0190
   * - sg13g2_inv_4
     - fall
     - 1.0671
     - 1.0509
     - 1.0378
     - 1.0270
     - 1.0188
   * - sg13g2_inv_4
     - table
     - 1.06708
     - 1.05086
     - 1.03783
     - 1.02705
     - 1.01902
   * - sg13g2_buf_1
     - rise
     - 1.0747
     - 1.0542
     - 1.0389
     - 1.0273
     - 1.0198
   * - sg13g2_buf_1
     - fall
     - 1.0650
     - 1.0448
     - 1.0347
     - 1.0276
     - 1.0185
   * - sg13g2_buf_1
     - table
     - 1.07472
     - 1.05416
     - 1.03887
     - 1.02756
     - 1.01983

The standard error of a derate is 0.0007 at depth 16 and 0.0017 to 0.0026 at depth 1. The chain delays' kurtosis lies between 2.6 and 3.6.

.. list-table:: Playback at typ
   :header-rows: 1

   * - cell
     - depth
     - chain input
     - measured
     - table, interpolated
     - bound
     - share of bound
   * - sg13g2_inv_4
     - 3
     - rise
     - 1.03982
     - 1.03797
     - 0.00571
     - 0.33
   * - sg13g2_inv_4
     - 3
     - fall
     - 1.04004
     - 1.04270
     - 0.00631
     - 0.42
   * - sg13g2_inv_4
     - 6
     - rise
     - 1.02957
     - 1.02941
     - 0.00441
     - 0.04
   * - sg13g2_inv_4
     - 6
     - fall
     - 1.03042
     - 1.03108
     - 0.00464
     - 0.14
   * - sg13g2_inv_4
     - 12
     - rise
     - 1.02124
     - 1.02179
     - 0.00313
     - 0.18
   * - sg13g2_inv_4
     - 12
     - fall
     - 1.02192
     - 1.02187
     - 0.00318
     - 0.02
   * - sg13g2_buf_1
     - 3
     - rise
     - 1.04526
     - 1.04458
     - 0.00655
     - 0.10
   * - sg13g2_buf_1
     - 3
     - fall
     - 1.03971
     - 1.03851
     - 0.00572
     - 0.21
   * - sg13g2_buf_1
     - 6
     - rise
     - 1.03210
     - 1.03162
     - 0.00463
     - 0.10
   * - sg13g2_buf_1
     - 6
     - fall
     - 1.02936
     - 1.03024
     - 0.00435
     - 0.20
   * - sg13g2_buf_1
     - 12
     - rise
     - 1.02360
     - 1.02262
     - 0.00343
     - 0.29
   * - sg13g2_buf_1
     - 12
     - fall
     - 1.02130
     - 1.02188
     - 0.00317
     - 0.18

Limits
------

.. list-table::
   :header-rows: 1

   * - limit
     - effect
   * - The samples keep the nominal decks' maximum steps, each a fortieth of the deck's fastest output edge (Characterisation, Testbench), so the time points under an edge move a little with each sample's own edge.
     - ``python3 benchmarks/sigma_floor.py`` of revision ``db20f22``, run outside CI on the build of the main job at revision ``325d3ba``, stretched the maximum step of every deck of sg13g2_inv_4 at typ by up to 3% in 16 nominal runs at each of three input transitions. The figures spread by at most 0.006% at 0.0186 ns, 0.004% at 0.3294 ns and 0.010% at 2.5074 ns (rise_transition at 0.001 pF), far below every sigma of the CI sample.
   * - OpenSTA uses the mean slew of an arc's output to time the next arc.
     - The slew's sigma reaches the report at the driving pin only, and a path's sigma is the root sum of its arcs' sigmas taken at mean slews.
   * - The variation library holds sigma tables only, in OpenSTA's ``normal`` POCV mode.
     - No mean shift or skewness is written (``ocv_mean_shift_*``, ``ocv_skewness_*``), although the samples' means and shapes are in each result.
   * - The CI sample's sigma tables hold the first and last points of each axis.
     - OpenSTA interpolates those sigmas linearly over the whole index, so the CI library's sigmas between its corners are rough. The full build writes every index point.
   * - The AOCV chains measure stages that drive one input of their own kind, behind a stage of the same kind, from the first input transition of the nominal index.
     - A path whose stages see other loads or transitions has other derates.
   * - The tables are built on the kit's cell netlist.
     - Its width and length offsets apply once per device instance, not per finger (Mismatch model).
