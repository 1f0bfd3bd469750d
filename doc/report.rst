Report
======

``ebbxt report ROUTESET`` sets the three views of a route set side by side in one Markdown file, ``build/report/ROUTESET.md``, and draws three error histograms beside it as PNG files. It runs no simulation. It reads the files that the other steps wrote, prints every figure with the file and the run folder that made it, and names the git revision of its own run (the output of ``git rev-parse HEAD``, or a plain statement that the project is not a git checkout). It is the last step of ``ebbxt run``. ``doc/report_sample.md`` is a sample.

Contents
--------

Each corner has a section of its own, which names the files that its figures come from. Run folders are printed as those files give them, relative to the build folder.

.. list-table::
   :header-rows: 1

   * - table
     - figures
     - read from
   * - quiet delays and whole paths
     - the quiet delay to the far node and the quiet path delay of each route and input edge, OpenSTA's path delay at 0, 1 and 2 times the coupling, and its error at 1 x against the specification's 10%
     - ``paths/CORNER/ROUTESET.json``, ``sta/CORNER/ROUTESET.json``, ``sta/CORNER/ROUTESET.check.json``
   * - aligned deltas
     - the in-phase and out-of-phase delta of the direct runs, the closed form's delta with its error, bound and verdict, and OpenSTA's window (0 x less 1 x in phase, 2 x less 1 x out of phase, which has no bound)
     - ``paths/CORNER/ROUTESET.json``, ``closed_form/CORNER/ROUTESET.json``, ``closed_form/CORNER/ROUTESET.check.json``, ``sta/CORNER/ROUTESET.check.json``
   * - worst skew
     - the aligned delta beside the least in-phase and the largest out-of-phase delta of the skew sweep, with its skew and runs
     - ``paths/CORNER/ROUTESET.json``
   * - glitch peaks
     - the direct peak and the closed-form peak with its error, bound and verdict, for the victim held low and high and the neighbours' far nodes rising and falling
     - ``paths/CORNER/ROUTESET.json``, ``closed_form/CORNER/ROUTESET.json``, ``closed_form/CORNER/ROUTESET.check.json``
   * - figures not scheduled
     - every figure that the run plan leaves out at the corner, with its routes, its reason and the row of ``signoff/pending`` that holds it
     - the route set, ``routes/CORNER/ROUTESET.json`` and ``signoff/pending``

Every error and verdict is the one that the check wrote, and never computed again. A check file whose own copy of a figure differs from the figure's source file comes from another run, and stops the report. After the corners come the histograms, the list of misses and the paper's own figures.

Run plan
--------

The figures that the report expects follow the run plan of ``ebbxt run``. A corner of the sign-off configuration is a Liberty corner, and the sub-threshold corner ``subvt`` is a study corner. ``ebbxt run`` runs a route set of its own at the study corner, so the report of the main route set schedules nothing there.

.. list-table::
   :header-rows: 1

   * - figures
     - scheduled
     - left out, with its pending row
   * - pair runs (quiet, aligned and glitch)
     - every route at every Liberty corner
     - every core route at a study corner, with no row, because the study runs its own route set, and every I/O route there (``plan:paths:KIND/CORNER``)
   * - skew sweep
     - every route at the skew corners, typ unless ``--skew-corners`` says otherwise, as for ``ebbxt simulate``
     - the other corners, with no row
   * - closed forms (deltas and glitch peaks)
     - every victim with one neighbour at every Liberty corner
     - a victim with two or more neighbours (``plan:pairs:three_routes``), a victim with none (no row), and every victim at a study corner as for the pair runs
   * - OpenSTA
     - every route at every Liberty corner
     - every route at a study corner, which has no Liberty, with no row
   * - every figure of a route
     - the route lies in the corner's route network
     - the route is left out of the corner's network (``routes:ROUTESET/CORNER/ROUTE``)

A figure that the plan leaves out is printed as "not scheduled" and listed under its corner with its reason and the text of the pending row. Where the plan names a row, ``signoff/pending`` must hold a row that matches it, or the report stops. The report also stops, with the file named and nothing written, on a missing or garbled file, on a scheduled figure that is missing or not a number, and on a skew sweep at a corner where the plan does not schedule one.

Histograms
----------

Each histogram counts the errors of every judged case of the report's corners, stacked by corner, and is drawn with Matplotlib's Agg backend as ``build/report/ROUTESET.NAME.png``. The table beside it gives the same bins. The bins are fixed in ``HISTOGRAMS`` of ``ebbxt/report.py``. Each bin holds its lower edge, and an open bin lies below the first edge and from the last edge up, so that no error falls outside the table.

.. list-table::
   :header-rows: 1

   * - NAME
     - error
     - unit
     - edges
   * - ``delta_error``
     - closed-form delta less the direct delta
     - ps
     - -4 to +4 in steps of 0.5
   * - ``glitch_error``
     - closed-form glitch peak less the direct peak
     - mV
     - -25 to +25 in steps of 5
   * - ``path_error``
     - OpenSTA's path delay at 1 x against the quiet direct path delay
     - %
     - -20 to +20 in steps of 2.5

Misses and the paper's figures
------------------------------

The list of misses holds every closed-form delta, glitch peak and whole path that its check file marks outside its bound, and every delta that fails the sign check. The sign check writes no file, so its verdicts are taken by running its own function on the pair results. Each miss is printed with its figures, its error and bound as the check gives them, and the text of the pending row that names it, or the words "not named in signoff/pending".

The paper's own error figures (Dynamic Crosstalk Analysis in Coupled Interconnects for Ultra-Low Power Applications, Section 4 and Conclusions) are printed beside the average and largest size of ebbxt's closed-form delay error, as a share of the direct delay, for comparison only. They are never used as limits. The paper reports delays of its own sub-threshold buffers, not deltas, and the timing of the saturation exit, which ebbxt does not compute.

Sample
------

``doc/report_sample.md`` is the report of ``tests/cases/ring_sample.toml`` at typ, slow and subvt, with the picture of the delta errors beside it as ``doc/report_sample_delta_error.png``. It is written from a build of the sample by

.. code-block:: sh

   python3 doc/report_sample.py --build build --run "the CI run on a clean clone of revision REVISION"

which names itself and the given run at the top of the sample.

Tests
-----

``tests/test_report.py`` writes the report of ``tests/cases/report/ring_sample.toml`` (the in pair and the three-route case of the sample, under the sample's name) from the files in ``tests/cases/report/sample_build/``, which ``tests/cases/report/make_build.py`` cuts from a build of the whole sample at typ and slow. The tests hold one figure of each kind against its source file, count the bins by hand on values that lie exactly on their edges in both orders, and stop the report on every missing or garbled file, a missing scheduled figure, a missing pending row, an unscheduled skew sweep and a check file from another run.
