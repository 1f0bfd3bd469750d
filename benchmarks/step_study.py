import json
import sys
from pathlib import Path

from revision import head_revision

from ebbxt import characterise, measure, project, raw, spice

# one pad point and two core points at a middle input transition and the smallest load, each a kit grid point
POINTS = (("sg13g2_IOPadOut16mA", 0.02, 1.0), ("sg13g2_inv_4", 0.3294, 0.001), ("sg13g2_buf_1", 0.3294, 0.001))
SCALES = (0.5, 1.0, 2.0)
AGREEMENT_PCT = 0.1


def point_runs(target, slew: float, load: float) -> list[tuple[float, float, characterise.ArcRun]]:
    step = characterise.deck_step(target, slew, [load], target.gap)
    return [
        (scale, scale * step, characterise.arc_run(target, slew, [load], f"step_x{scale:g}", target.gap, step=scale * step))
        for scale in SCALES
    ]


def main(corner_name: str = "typ") -> int:
    revision = head_revision()
    config = project.load(".")
    build = Path("build")
    names = [name for name, _, _ in POINTS]
    targets = characterise.build_targets(config, names, [corner_name], build / "step_study")
    characterise.write_netlists(targets)
    characterise.probe(targets, None)

    # the point at each step
    arcs = []
    for target, (_, slew, load) in zip(targets, POINTS):
        if target.miss:
            print(f"{target.key}: {target.miss}", file=sys.stderr)
            return 1
        arcs += point_runs(target, slew, load)
    results, failures = spice.execute_all([arc.run for _, _, arc in arcs], config.kit, "step study", None)
    if failures:
        print(f"step study: {next(iter(failures.values()))}", file=sys.stderr)
        return 1

    # change against today's step
    report = []
    for target, (_, slew, load) in zip(targets, POINTS):
        values = {}
        for scale, step, arc in arcs:
            if arc.target is target:
                try:
                    values[scale] = step, characterise.measure_run(arc, results[arc.run.name])[(slew, load)]
                except (measure.MeasureError, raw.RawError) as error:
                    print(f"{arc.run.name}: {error}", file=sys.stderr)
                    return 1
        today_step, today = values[1.0]
        for scale in (0.5, 2.0):
            step, other = values[scale]
            changes = {name: 100 * (other[name] - today[name]) / today[name] for name in characterise.TABLES}
            worst = max(changes, key=lambda name: abs(changes[name]))
            report.append({
                "cell": target.cell.name, "corner": corner_name, "transition_ns": slew, "load_pf": load,
                "step_ns": today_step, "other_step_ns": step, "changes_pct": changes,
                "worst": worst, "agrees": abs(changes[worst]) <= AGREEMENT_PCT,
            })
            print(
                f"{target.key} at {slew:g} ns, {load:g} pF: step {today_step:.4g} ns against {step:.4g} ns, "
                f"largest change {changes[worst]:+.3f}% ({worst})"
            )
    result = {"revision": revision, "points": report}
    (build / "step_study.json").write_text(json.dumps(result, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
