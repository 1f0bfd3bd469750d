import json
import sys
from pathlib import Path

from revision import head_revision

from ebbxt import characterise, liberty, measure, project, raw, spice, tables

# every input transition of the written grid and every midpoint between them, at the two smallest loads and the
# midpoint between them, where the output edges are fastest; each run at a step this many times finer than the step
# that characterisation takes from the written edge, and at least this many times finer than its own edges ask
FINER = 4
LIBRARIES = ("sg13g2_stdcell", "sg13g2_io")
# the specification's bound of an arc over points that the fit never saw: 5% or 2 ps, whichever is larger
BOUND_PCT = 5.0
BOUND_PS = 2.0


def written_arcs(build: Path, corner: str) -> dict[tuple[str, str], liberty.TimingArc]:
    arcs = {}
    for library in LIBRARIES:
        path = characterise.library_path(build, library, corner)
        if not path.is_file():
            raise SystemExit(f"{path} is missing; run ebbxt characterise first")
        for cell in liberty.read(path).children("cell"):
            for arc in liberty.cell_view(cell).arcs:
                arcs[(cell.name, arc.related_pin)] = arc
    return arcs


def written(arc: liberty.TimingArc, slew: float, load: float) -> dict[str, float]:
    return {name: tables.bilinear(arc.index_1, arc.index_2, arc.tables[name], slew, load) for name in characterise.TABLES}


def direct_runs(target: characterise.Target, arc: liberty.TimingArc, name: str) -> list[characterise.ArcRun]:
    loads = sorted({arc.index_2[0], characterise.midpoints(arc.index_2[:2])[0], arc.index_2[1]})
    runs = []
    for index, slew in enumerate(characterise.check_points(arc.index_1)):
        edge = min(characterise.point_edge(target, written(arc, slew, load)) for load in loads)
        window = target.gap / spice.BAND_RATIO ** characterise.band(target, max(loads))
        step = characterise.resolving_step(characterise.ESTIMATE_SHARE * edge, target.gap) / FINER
        runs.append(characterise.arc_run(target, slew, loads, f"{name}_{index}", window, step=step))
    return runs


def main(*corner_names: str) -> int:
    revision = head_revision()
    config = project.load(".")
    build = Path("build")
    corners = list(corner_names) or [corner.name for corner in config.corners]

    # probe each written arc for its gap and windows, as characterisation does
    targets, arcs = [], {}
    for corner in corners:
        found = written_arcs(build, corner)
        names = sorted({cell for cell, _ in found})
        for target in characterise.build_targets(config, names, [corner], build / "step_check"):
            if (target.cell.name, target.pin) in found:
                targets.append(target)
                arcs[target.key] = found[(target.cell.name, target.pin)]
    characterise.write_netlists(targets)
    characterise.probe(targets, None)
    missed = [f"{target.key}: {target.miss}" for target in targets if target.miss]
    if missed:
        print("step check: " + "; ".join(missed), file=sys.stderr)
        return 1

    # the direct runs
    runs = [run for target in targets for run in direct_runs(target, arcs[target.key], "direct")]
    results, failures = spice.execute_all([run.run for run in runs], config.kit, "step check", None)
    if failures:
        print(f"step check: {next(iter(failures.values()))}", file=sys.stderr)
        return 1

    # each point against the written tables
    worst, misses = {}, []
    for run in runs:
        target, arc = run.target, arcs[run.target.key]
        try:
            found = characterise.measure_run(run, results[run.run.name])
        except (measure.MeasureError, raw.RawError) as error:
            print(f"{run.run.name}: {error}", file=sys.stderr)
            return 1
        if characterise.unresolved(run, characterise.fastest_edge(target, found) / FINER):
            print(f"{run.run.name}: the step of {run.step * 1e3:.4g} ps is not {FINER} times finer than its own edges ask", file=sys.stderr)
            return 1
        for (slew, load), direct in found.items():
            estimate = written(arc, slew, load)
            for name in characterise.TABLES:
                share = abs(estimate[name] - direct[name]) / tables.allowed_error(direct[name], BOUND_PCT, BOUND_PS)
                entry = {
                    "transition_ns": slew, "load_pf": load, "written_ns": estimate[name], "direct_ns": direct[name],
                    "share_of_bound": share, "run": str(run.run.folder.relative_to(build)),
                }
                key = f"{target.key}/{name}"
                if key not in worst or share > worst[key]["share_of_bound"]:
                    worst[key] = entry
                if share > 1:
                    misses.append({"table": key, **entry})
    for key, entry in sorted(worst.items()):
        print(
            f"{key}: worst {entry['share_of_bound']:.2f} of the bound at {entry['transition_ns']:g} ns and {entry['load_pf']:g} pF, "
            f"written {entry['written_ns'] * 1e3:.2f} ps against {entry['direct_ns'] * 1e3:.2f} ps"
        )
    result = {"revision": revision, "finer": FINER, "points": sum(len(run.loads) for run in runs), "worst": worst, "misses": misses}
    (build / "step_check.json").write_text(json.dumps(result, indent=1) + "\n")
    print(f"step check: {len(misses)} entries past the bound, written to {build / 'step_check.json'}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
