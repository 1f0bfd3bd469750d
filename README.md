# ebbxt

ebbxt tells the integrator of an SG13G2 I/O ring how much the coupling between neighbouring pad-to-core routes moves the timing of each route. The design describes the same coupled routes three ways (closed-form coupled-line analysis, OpenSTA with ebbxt's own Liberty and SPEF, and direct ngspice runs), and judges the closed forms and OpenSTA against the direct runs. Built so far are the characterised core and I/O libraries, the device fit of the drivers' output-stage transistors and of the input pad's level shifter, the route networks, the direct pair runs with the sign check of their deltas, the strong-inversion closed forms of the deltas and glitch peaks with their check against the direct runs, the sub-threshold study corner (0.3 V) with its stage tables, the core pair's direct runs and the closed forms with the paper's own current law and a variant with a drain factor, each checked against the direct runs and against a numerical integration of its own circuit, the static timing view (harness, SDC and SPEF per corner, OpenSTA with SDF written and read back, and the whole-path check against the direct runs), the Yosys mapping of a small design onto each corner's core library with its proof of equality, the core libraries characterised on the sign-off command's extraction of the kit layout, the on-chip variation of the core cells (POCV sigma tables and AOCV depth derates from Monte Carlo runs with the kit's mismatch sections), and the report that sets the three views side by side. Each is described below with its command. The rest of the design stands in `signoff/pending`, one row each with its reason. Among it are the three-line closed forms, the sub-threshold corner's misses, and the cells and corners not yet characterised.

Every number comes from ebbxt's own ngspice runs on the kit's device models and netlists. No table is copied from a shipped library, and a run that fails stops the table it belongs to.

The libraries are written at the kit's typ, slow and fast corners and hold these cells:

| library | cells | arcs |
|---|---|---|
| `ebbxt_core_CORNER.lib` | sg13g2_inv_4, sg13g2_inv_8, sg13g2_buf_1 | A to Y (or X) |
| `ebbxt_core_CORNER.lib` | sg13g2_nand2_1, sg13g2_nor2_1 | A to Y and B to Y, each with the other input at its non-controlling level (high for the NAND, low for the NOR) |
| `ebbxt_io_CORNER.lib` | sg13g2_IOPadOut4mA, sg13g2_IOPadOut16mA, sg13g2_IOPadIn | c2p to pad, pad to p2c |
| `ebbxt_core_extracted_CORNER.lib` | the five core cells above, on netlists extracted from the kit layout | as in `ebbxt_core_CORNER.lib` |

The pads are simulated on a project netlist in which the kit's antenna and pad diodes keep their junction capacitance but lose their transit time, because the kit netlist stops ngspice 45 transients (described in the Pad netlist section of the characterisation document).

## Set-up

With the tools listed under Tools in place, these two commands do all the set-up on a fresh machine. The first runs the main job on the embedded route set: it characterises the default cells (the sign-off configuration's cells at every Liberty corner), fits the drivers' transistor models, writes the route networks, runs the direct pair runs, checks the signs of their deltas, computes the closed forms and judges them against the direct runs, times every path with OpenSTA and judges it against the direct runs, maps a small design onto each corner's core library with Yosys and proves it equal to its source, extracts sg13g2_inv_4 from the kit layout with `signoff extract` and characterises its extraction at typ, runs the CI sample of the on-chip variation, runs the sample's core pair at the sub-threshold study corner with its closed forms and their check, and writes the report. The second runs the tests.

```sh
python3 -m pip install . && ebbxt run tests/cases/ring_sample.toml
python3 -m pip install ".[test]" && python3 -m pytest -q
```

`PDK_ROOT` must name the folder that holds `ihp-sg13g2` (`/opt/pdk` on the project's machine, which `.ci/run` takes when `PDK_ROOT` is unset), and ngspice 45 and `signoff` must be on `PATH` (the main job extracts sg13g2_inv_4 with `signoff extract`). Runs go to `build/runs/`, the pads' project netlists to `build/netlists/`, libraries to `build/lib/CORNER/`, and each corner's grid and interpolation figures to `build/lib/CORNER/characterisation.json`. `pip install .` leaves setuptools' own build files in `build/setuptools/`. The I/O library of each corner is compared with the kit's `sg13g2_io` tables, and the median error and every compared entry are written to `build/lib/CORNER/kit_comparison.json` and `kit_comparison.csv`. `ebbxt characterise` fails when that median is above the specification's bound (Characterisation, Comparison with the kit's I/O tables).

`ebbxt characterise` also writes a stage file for every characterised cell with one input, `build/stages/CORNER/CELL.json`: the arrival and ramp of the cell's last-stage input and its input capacitance to 50% of the swing and its input charge at each tenth of the swing against its input transition, from single-cell runs, for a cell whose last-stage input is a net inside it that net's waveform and its feedback from the output, from single-cell runs at the smallest and largest load, and for the drivers the output stage's capacitance and gate-drain feed-through from a small-signal run. At the sub-threshold study corner, subvt (tt, 25 C, 0.3 V), which it takes with the Liberty corners by default, it writes the stage files of the core cells with one input and no Liberty, because the kit has no tables at 0.3 V (Characterisation, Study corner).

`ebbxt fit` sweeps the output-stage transistors of sg13g2_inv_4, sg13g2_inv_8 and sg13g2_IOPadIn at every Liberty corner and at the sub-threshold study supply, and the hv level shifter that drives the last-stage input of sg13g2_IOPadIn at every Liberty corner, and writes the fitted strong-inversion and sub-threshold parameters to `build/fit/CORNER.json`, as the device fit document describes. At the study supply it also fits the sub-threshold law's variant with a drain factor.

`ebbxt routes ROUTESET` reads a route set (the embedded default is `tests/cases/ring_sample.toml`), computes each route's resistance, ground capacitance and coupling capacitances from the kit's typical ITF, and writes the route network of every corner to `build/routes/CORNER/ROUTESET.json`, as the routes document describes. Beside it, it writes the static-timing view of the same network: a Verilog harness (`ROUTESET.v`), an SDC (`ROUTESET.sdc`) and three SPEF files in which each coupling capacitor is grounded at 0, 1 and 2 times its value (`ROUTESET.cc0.spef` to `ROUTESET.cc2.spef`). It needs the libraries that `ebbxt characterise` writes to `build/lib/CORNER/`, because it takes each receiver's pin capacitance from them and leaves out of a corner every route through a cell that the corner's libraries lack.

`ebbxt simulate ROUTESET` runs the direct ngspice pair runs of every victim with all its paired neighbours: quiet, in phase, out of phase (aligned at the last stage's input) and glitch at every corner, and the aggressors' skew sweep at typ. It writes `build/paths/CORNER/ROUTESET.json`, each figure with the run folder that made it. `ebbxt signs ROUTESET` checks the sign of every aligned delta of a minimum-spacing pair and fails on any miss that `signoff/pending` does not name. The pair runs document gives the cases and the rule of the sign check.

`ebbxt closed-form ROUTESET` computes, region by region in closed form, every aligned quiet, in-phase and out-of-phase case and every glitch peak of every victim with one neighbour, and writes `build/closed_form/CORNER/ROUTESET.json`. It reads the route network, the fit and the stage files, never the pair runs. `ebbxt closed-form-check ROUTESET` compares each delta and glitch peak with the direct run of the same case and writes every comparison to `build/closed_form/CORNER/ROUTESET.check.json`. A case is claimed when its closed-form figure lies within the specification's bound of the direct one (Closed forms, Check against the direct runs). Every other case is a miss, which the command prints and which must stand in `signoff/pending` by name. The command fails on a miss that `signoff/pending` does not name and on a pending row under which nothing misses. The closed-form document gives the forms, the bound and the results. `python3 benchmarks/closed_form_speed.py` times one delta of every victim with one neighbour at typ, by the closed forms and by the ngspice runs of the same cases, and is not part of CI. `python3 benchmarks/compare_forms.py REFERENCE RESULT` compares two closed-form results, or two of their checks, case by case.

A route's delta can be read from these files of each corner, where VICTIM is the route, CASE is `in_phase` or `out_of_phase` and EDGE is `rise` or `fall` (the victim's input edge):

| file | written by | delta of a route |
|---|---|---|
| `build/paths/CORNER/ROUTESET.json` | `ebbxt simulate` (direct runs) | `victims.VICTIM.CASE.EDGE.delta_ps`, and the skew sweep's `largest_ps` and `least_ps` under `victims.VICTIM.skew.CASE.EDGE` |
| `build/closed_form/CORNER/ROUTESET.json` | `ebbxt closed-form` | `victims.VICTIM.CASE.EDGE.delta_ps` |
| `build/closed_form/CORNER/ROUTESET.check.json` | `ebbxt closed-form-check` | the entry of `cases` whose `key` is `ROUTESET/CORNER/VICTIM/CASE/EDGE`, with `closed_delta_ps`, `direct_delta_ps`, `delta_error_ps`, `bound_ps` and `claimed` |

`ebbxt sta ROUTESET` checks the harness's hierarchy against each corner's libraries with Yosys, times every path with OpenSTA (`sta/time_paths.tcl`) from each of the three SPEF files, writes SDF with six digits and reads it back into a second run, and writes `build/sta/CORNER/ROUTESET.json`. `ebbxt sta-check ROUTESET` checks the 1 x SPEF against the hand figures of the routes document and judges each path's OpenSTA delay at 1 x against the quiet direct run, within the specification's 10%. It writes `build/sta/CORNER/ROUTESET.check.json` and fails on a SPEF figure off its hand figure, on a path miss that `signoff/pending` does not name and on a pending row under which nothing misses. The static timing document gives the files, the runs and the results.

`ebbxt map [DESIGN]` synthesises a Verilog design (the default is `tests/cases/equal4.v`, a 4-bit equality comparator, whose top module is named after the file), maps it with ABC onto each corner's written core library, and proves the mapped netlist equal to its source with Yosys's equivalence commands. Each corner's scripts, logs and mapped netlist stay in `build/map/CORNER/`, and its cell counts and proof verdict go to `build/map/CORNER/DESIGN.json` (`equal4.json` for the default). The command fails when Yosys is missing, exits non-zero or prints a warning or an error, when the mapped netlist holds a cell that the library lacks, and when the proof leaves any part unproven. The characterisation document describes the flow (Characterisation, Mapping with Yosys).

`ebbxt characterise --extracted` characterises the core cells on the netlists that `signoff extract signoff/ebbxt_extracted.toml CELL` writes to `build/extracted/CELL.spice` under the project root, whatever the build folder. Its cells and corners are those of `signoff/ebbxt_extracted.toml` unless given. It writes `build/lib/extracted/CORNER/ebbxt_core_extracted_CORNER.lib` with its `characterisation.json`, and no stage file, and it leaves the plain libraries, their summaries and the stage files as they are. A cell whose extracted netlist is missing or empty stops it with the cell named. It compares the extracted library and the plain core library of the same corner with the kit's `sg13g2_stdcell` tables, and writes the median errors of both, for each cell and for the whole library, with their difference, to `build/lib/extracted/CORNER/kit_comparison.json` (every compared entry of the extracted library goes to `kit_comparison.csv`), so the plain libraries must be written first. `ebbxt extracted` runs `signoff extract` for its cells (by default the extracted configuration's) and then `ebbxt characterise --extracted` for them. The characterisation document describes both (Characterisation, Extracted netlists).

`ebbxt report ROUTESET` writes `build/report/ROUTESET.md`, which sets the figures of every path at every corner side by side: the quiet delays, the aligned deltas of the direct runs, the closed forms and OpenSTA's 0 x and 2 x window, the worst skewed deltas, the glitch peaks, OpenSTA's path delays at 0, 1 and 2 times the coupling, and each error against its bound, with the file and run folder of every figure and the git revision of its own run. Beside it, it draws the histograms of the closed-form delta errors, glitch peak errors and OpenSTA path errors as PNG, each with its bins in a table, and it ends with every miss and its pending row and with the paper's own error figures. It runs no simulation. The figures that it expects follow the run plan, so a figure that the plan leaves out (the skew sweep away from its corners, the closed form of a victim with two neighbours, anything at the sub-threshold study corner) is printed with its reason and pending row, and a scheduled figure that is missing stops it with its file named. The report document describes it, and `doc/report_sample.md` is a sample.

`ebbxt variation` derives the local variation of the core cells from the kit's mismatch sections (`mos_tt_mismatch` and its kin), one ngspice deck a sample, each with its own seed, after checking that the draw is live and repeats. It writes POCV sigma tables on each cell's own index points into `build/lib/CORNER/pocv/ebbxt_core_CORNER.lib`, a variant of the nominal library that holds its tables too, judges every sigma against a second Monte Carlo with other seeds, and reads the library with OpenSTA in POCV mode, comparing each arc's delay at the quantile with its hand figure. With `--full` it also writes AOCV derates against logic depth to `build/lib/CORNER/aocv/ebbxt_core_CORNER.aocv` and plays them back at depths the tables do not hold. The plans and sample counts are fixed in `variation.toml`: by default the CI sample (sg13g2_inv_4 at typ on a 2 by 2 index with 64 samples), and with `--full` the full build outside CI. `ebbxt pocv-check` writes the POCV libraries again from the Monte Carlo results and repeats the OpenSTA check, and `ebbxt aocv-check` judges the AOCV tables and their playback again from the chain delays that a run stored. Neither runs ngspice. The on-chip variation document gives the method, the checks, the cost of the full build and the results.

`ebbxt run ROUTESET` runs characterise, fit, routes, simulate, signs, closed-form, closed-form-check, sta, sta-check, map, extracted and variation, then routes, simulate, signs, closed-form and closed-form-check of the study route set at the study corner, and report, in that order, prints the wall time and the ngspice CPU time of each, and stops at the first step that fails. The study route set is `tests/cases/subvt_sample.toml`, the sample's core pair alone, and `--study` names another or, left empty, none. At the study corner `ebbxt closed-form` computes the paper's sub-threshold law and its variant side by side and integrates each switching case numerically, and `ebbxt closed-form-check` judges both forms and fails when a closed form differs from its integration by more than 0.5% of the delay (Closed forms, Sub-threshold forms). `tests/cases/subvt_ring.toml` adds the three-route case and is run at the study corner outside CI. Every command prints the same two times of its own when it ends.

`ebbxt pad-options` repeats the study that chose the pads' netlist (Characterisation, Pad simulation study). It is not part of CI, because the kit netlist's runs that stop make it longer than the CI budget allows.

## Tools

| tool | version used | role |
|---|---|---|
| Python | 3.11.7 | ebbxt itself, with NumPy, SciPy and Matplotlib; pytest for the tests |
| ngspice | 45 | every simulation, in batch mode, one thread a run |
| IHP SG13G2 kit | standard-cell Liberty revision 0.1.4 of Tue Nov 4 2025, I/O Liberty revision 0.0.1 of Wed May 8 2024, CHANGELOG top entry "[Unreleased] - 2024-10-14", under `$PDK_ROOT` (`/opt/pdk`) | device models, cell netlists, Liberty headers and index points |
| signoff | 1.6c | the project's sign-off |
| OpenSTA, Yosys | 3.1.0, 0.69 | run by ebbxt to time the paths, check the harness's hierarchy and map a design onto the core library, and by signoff to read the written Liberty |

The kit states no release number of its own, so it is named by the revision and date in the headers of its Liberty files (`libs.ref/sg13g2_stdcell/lib/*.lib` and `libs.ref/sg13g2_io/lib/*.lib`) and by the top entry of its `CHANGELOG.md`.

## Sign-off

```sh
signoff run signoff/ebbxt.toml
```

`signoff` is a tool that the project needs. It is not part of ebbxt, the set-up commands do not install it, and it must be on `PATH`. It reads the written Liberty with OpenSTA and Yosys, simulates each cell again in ngspice on and between grid points, and compares the core tables with the kit's own.

Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failure is on the pending list, and it is not signed off. Any other last line is a failure.

`signoff/ebbxt.toml` includes the locked limits in `signoff/ebbxt.limits.toml`, which must equal the shared lock.

The extracted libraries are signed off by a second configuration, `signoff/ebbxt_extracted.toml`, which sets `parasitics = "c"`, so that the sign-off command simulates its own extraction of each cell and holds the kit median to the 10% of extracted netlists:

```sh
signoff run signoff/ebbxt_extracted.toml
```

It cannot include the locked limits, whose corners read the plain libraries, so it states the locked kind, kit, corners and limits itself with only the library globs changed, and a test holds it to the locked file. Its scope is set with `-D scope=NAME`. The default, `sample`, is CI's and reads the library of typ alone, and `full` reads the extracted libraries of every corner. After the main job, this command builds the full extracted libraries at the three corners and signs them off. It is not part of CI, and its run is named in Characterisation, Extracted netlists.

```sh
ebbxt extracted && signoff run signoff/ebbxt_extracted.toml -D scope=full
``` `signoff/pending` lists every figure not yet met and every part of the design not yet built, one row each, and CI prints it.

A cell whose tables cannot meet the sign-off bounds is left out of its library and listed as `ebbxt:liberty:CELL/CORNER/present` (`ebbxt_extracted:liberty:CELL/CORNER/present` for an extracted library) with its measured error. `ebbxt characterise` exits non-zero when a cell misses and the pending list does not name it.

## CI

`.ci/run` creates a virtual environment in `build/ci/`, runs the two set-up commands above and then `signoff run signoff/ebbxt.toml` and `signoff run signoff/ebbxt_extracted.toml` (the sample scope) whole, printing the time and exit status of each, prints `signoff/pending`, and fails when any of the four fails. It needs no file in `HOME`. The CI run on a clean clone of revision `9983c50` took 3516 s on two cores (`taskset -c 0,1`) of the project's machine, whose other cores ran two `ebbxt characterise` comparisons during 16 minutes of its main job: 3179 s for the main job (characterise 2331 s with 4529 ngspice CPU-seconds, simulate 525 s with 1020, extracted 133 s with 247, variation 111 s with 215, the study corner 18 s, closed-form 16 s), 211 s for the tests, 113 s for the main sign-off and 3 s for the extracted one. That is over the 40 minutes that a change may take, which stands in `signoff/pending` as `plan:budget:ci_time`, and within the 60 minutes of CI.

## Documents

| document | contents |
|---|---|
| `doc/characterisation.rst` | how a cell is characterised, cells with side inputs among them, with the sign-off figures of each corner, the extracted core libraries, and the Yosys mapping onto the core library |
| `doc/device_fit.rst` | the transistor models of the closed forms, fitted to ngspice sweeps, with their errors on check points and on an offset grid of bias points left out of every fit |
| `doc/closed_form.rst` | the strong-inversion and sub-threshold closed forms of two coupled routes, region by region, their check against the direct runs and the numerical integration of the sub-threshold forms' own circuit |
| `doc/routes.rst` | the route-set format, the per-unit-length parasitics and their two references, and the route network |
| `doc/pairs.rst` | the direct pair runs, their alignment, the skew sweep and the sign check, with the sample's figures |
| `doc/static_timing.rst` | the harness, SDC and SPEF, the OpenSTA runs and their check against the direct runs, with the sample's figures |
| `doc/report.rst` | the report of a route set, its run plan, its histograms and its sample `doc/report_sample.md` |
| `doc/variation.rst` | the POCV sigma tables and AOCV depth derates, their Monte Carlo runs and seeds, their checks, and the runs that made them |
| `doc/design_review.rst` | the project's table of design-review findings and the tests or runs that cover them |
