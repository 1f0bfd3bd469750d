# ebbxt

ebbxt tells the integrator of an SG13G2 I/O ring how much the coupling between neighbouring pad-to-core routes moves the timing of each route, and proves each figure against transistor-level ngspice runs. The same coupled routes are described three ways (closed-form coupled-line analysis, OpenSTA with ebbxt's own Liberty and SPEF, and direct ngspice runs), and the product is their agreement.

Every number comes from ebbxt's own ngspice runs on the kit's device models and netlists. No table is copied from a shipped library, and a run that fails stops the table it belongs to.

Two libraries are built so far, each at the kit's typ, slow and fast corners and signed off against fresh ngspice runs:

| library | cells | arcs |
|---|---|---|
| `ebbxt_core_CORNER.lib` | sg13g2_inv_4, sg13g2_inv_8, sg13g2_buf_1 | A to Y (or X) |
| `ebbxt_io_CORNER.lib` | sg13g2_IOPadOut4mA, sg13g2_IOPadOut16mA, sg13g2_IOPadIn | c2p to pad, pad to p2c |

The pads are simulated on a project netlist in which the kit's antenna and pad diodes keep their junction capacitance but lose their transit time, because the kit netlist stops ngspice 45 transients (see `doc/characterisation.rst`). Everything of the design that is not built yet stands in `signoff/pending`.

## Set-up

These two commands do all the set-up on a fresh machine. The first runs the main job on the embedded route set: it characterises the default cells (the sign-off configuration's cells at every Liberty corner), fits the drivers' transistor models, writes the route networks, runs the direct pair runs, checks the signs of their deltas, computes the closed forms and judges them against the direct runs. The second runs the tests.

```sh
python3 -m pip install . && ebbxt run tests/cases/ring_sample.toml
python3 -m pip install ".[test]" && python3 -m pytest -q
```

`PDK_ROOT` must name the folder that holds `ihp-sg13g2`, and ngspice 45 must be on `PATH`. Runs go to `build/runs/`, the pads' project netlists to `build/netlists/`, libraries to `build/lib/CORNER/`, and each corner's grid and interpolation figures to `build/lib/CORNER/characterisation.json`. The I/O library of each corner is compared with the kit's `sg13g2_io` tables, and the median error and every compared entry are written to `build/lib/CORNER/kit_comparison.json` and `kit_comparison.csv`. `ebbxt characterise` fails when that median is above the specification's 25%.

`ebbxt characterise` also writes a stage file for every characterised cell, `build/stages/CORNER/CELL.json`: the arrival and ramp of the cell's last-stage input and its input capacitance to 50% of the swing against its input transition, from single-cell runs, and for the drivers the output stage's capacitance and gate-drain feed-through from a small-signal run.

`ebbxt fit` sweeps the output-stage transistors of sg13g2_inv_4, sg13g2_inv_8 and sg13g2_IOPadIn at every Liberty corner and at the sub-threshold study supply, and writes the fitted strong-inversion and sub-threshold parameters to `build/fit/CORNER.json` (see `doc/device_fit.rst`).

`ebbxt routes ROUTESET` reads a route set (the embedded default is `tests/cases/ring_sample.toml`), computes each route's resistance, ground capacitance and coupling capacitances from the kit's typical ITF, and writes the route network of every corner to `build/routes/CORNER/ROUTESET.json` (see `doc/routes.rst`).

`ebbxt simulate ROUTESET` runs the direct ngspice pair runs of every victim with all its paired neighbours: quiet, in phase, out of phase (aligned at the last stage's input) and glitch at every corner, and the aggressors' skew sweep at typ. It writes `build/paths/CORNER/ROUTESET.json`, each figure with the run folder that made it (see `doc/pairs.rst`). `ebbxt signs ROUTESET` checks that every aligned in-phase delta of a minimum-spacing pair is below -2 ps and every out-of-phase delta above +2 ps, and fails on any miss that `signoff/pending` does not name. `ebbxt closed-form ROUTESET` computes, region by region in closed form, every aligned quiet, in-phase and out-of-phase case of every victim with one neighbour, and writes `build/closed_form/CORNER/ROUTESET.json`; it reads the route network, the fit and the stage files, never the pair runs. `ebbxt closed-form-check ROUTESET` compares each delta with the direct run of the same case, claims the cases within 5% of the direct delta or 2 ps, whichever is larger, writes every comparison to `build/closed_form/CORNER/ROUTESET.check.json`, and fails on a miss that `signoff/pending` does not name or on a pending row under which nothing misses (see `doc/closed_form.rst`). `python3 benchmarks/closed_form_speed.py` times one closed-form delta against the ngspice runs of the same case; it is not part of CI.

`ebbxt run ROUTESET` runs characterise, fit, routes, simulate, signs, closed-form and closed-form-check in that order, and stops at the first step that fails.

`ebbxt pad-options` repeats the study that chose the pads' netlist. It is not part of CI, because the kit netlist's runs that stop take most of an hour.

## Tools

| tool | version used | role |
|---|---|---|
| Python | 3.11 | ebbxt itself, with NumPy and SciPy; pytest for the tests |
| ngspice | 45 | every simulation, in batch mode, one thread a run |
| IHP SG13G2 kit | 0.3.0, under `$PDK_ROOT` | device models, cell netlists, Liberty headers and index points |
| signoff | 1.6c | the project's sign-off, a tool that the project needs |
| OpenSTA, Yosys | 3.1, 0.69 | run by signoff to read the written Liberty |

## Sign-off

```sh
signoff run signoff/ebbxt.toml
```

The sign-off reads the written Liberty with OpenSTA and Yosys, simulates each cell again in ngspice on and between grid points, and compares the tables with the kit's own. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list, and any other verdict is a failure.

`signoff/ebbxt.toml` includes the locked limits in `signoff/ebbxt.limits.toml`, which must equal the shared lock. `signoff/pending` lists every figure not yet met and every part of the design not yet built, one row each, and CI prints it.

A cell whose tables cannot meet the sign-off bounds is left out of its library and listed as `ebbxt:liberty:CELL/CORNER/present` with its measured error. `ebbxt characterise` exits non-zero when a cell misses and the pending list does not name it.

## CI

`.ci/run` creates a virtual environment in `build/ci/`, runs the two set-up commands above, runs `signoff run signoff/ebbxt.toml` whole, prints `signoff/pending` and fails when any of them fails. It needs no file in `HOME`.

## Documents

| document | contents |
|---|---|
| `doc/characterisation.rst` | how a cell is characterised, with the sign-off figures of each corner |
| `doc/device_fit.rst` | the transistor models of the closed forms, fitted to ngspice sweeps, with their errors on unseen bias points |
| `doc/routes.rst` | the route-set format, the per-unit-length parasitics and their two references, and the route network |
| `doc/pairs.rst` | the direct pair runs, their alignment, the skew sweep and the sign check, with the sample's figures |
| `doc/design_review.rst` | the project's table of design-review findings and the tests or runs that cover them |
