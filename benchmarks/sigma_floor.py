import json
import sys
from pathlib import Path

import numpy as np
from revision import head_revision

from ebbxt import characterise, liberty, measure, project, raw, spice

# shift the time points under the output edges by stretching the maximum step a little, with the nominal models,
# so that the spread of each figure is what the time points alone add to a sigma
CELL = "sg13g2_inv_4"
SLEWS = (0.0186, 0.3294, 2.5074)
RUNS = 16
STRETCH = (0.97, 1.0)
SEED = 1


def main(corner_name: str = "typ") -> int:
    revision = head_revision()
    config = project.load(".")
    build = Path("build")
    library = liberty.read(characterise.library_path(build, "sg13g2_stdcell", corner_name))
    arc = liberty.cell_view(library.child("cell", CELL)).arcs[0]
    [target] = characterise.build_targets(config, [CELL], [corner_name], build / "sigma_floor")
    target.slews, target.loads = list(arc.index_1), list(arc.index_2)
    characterise.probe([target], None)
    if target.miss:
        print(f"{target.key}: {target.miss}", file=sys.stderr)
        return 1

    # each input transition at every load, in the decks that characterisation makes of them, each deck's step
    # stretched at random
    rng = np.random.default_rng(SEED)
    arcs = []
    for slew in SLEWS:
        for run in range(RUNS):
            for deck in characterise.window_runs(target, slew, target.loads, f"slew_{slew:g}_{run}"):
                window = deck.fall_start - deck.rise_start - deck.rise_ramp
                name = deck.run.folder.name
                arcs.append(characterise.arc_run(target, slew, deck.loads, name, window, step=deck.step * rng.uniform(*STRETCH)))
    results, failures = spice.execute_all([item.run for item in arcs], config.kit, "sigma floor", None)
    if failures:
        print(f"sigma floor: {next(iter(failures.values()))}", file=sys.stderr)
        return 1
    values = {}
    for item in arcs:
        try:
            measured = characterise.measure_run(item, results[item.run.name])
        except (measure.MeasureError, raw.RawError) as error:
            print(f"{item.run.name}: {error}", file=sys.stderr)
            return 1
        for point, figures in measured.items():
            for name in characterise.TABLES:
                values.setdefault((point, name), []).append(figures[name])

    # the relative spread of every figure
    report = []
    for ((slew, load), name), found in sorted(values.items()):
        spread_pct = 100 * float(np.std(found, ddof=1) / np.mean(found))
        report.append({"transition_ns": slew, "load_pf": load, "table": name, "mean_ns": float(np.mean(found)), "spread_pct": spread_pct})
    worst = max(report, key=lambda entry: entry["spread_pct"])
    for slew in SLEWS:
        largest = max((entry for entry in report if entry["transition_ns"] == slew), key=lambda entry: entry["spread_pct"])
        print(f"{CELL}/{corner_name} at {slew:g} ns: largest spread {largest['spread_pct']:.3f}% ({largest['table']} at {largest['load_pf']:g} pF)")
    result = {"revision": revision, "cell": CELL, "corner": corner_name, "runs": RUNS, "stretch": STRETCH, "worst": worst, "points": report}
    (build / "sigma_floor.json").write_text(json.dumps(result, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
