import json
import re
import sys
from dataclasses import replace
from pathlib import Path

from ebbxt import cells, characterise, kit, measure, netlists, raw, spice
from ebbxt.characterise import Target
from ebbxt.project import Project

PAD_CELLS = ("sg13g2_IOPadOut4mA", "sg13g2_IOPadIn")
CORE_CELLS = ("sg13g2_inv_4", "sg13g2_inv_8", "sg13g2_buf_1")
# order the sets mildest first, because the study takes the first under which every pad run of the grid finishes
CANDIDATES = ("", "gmin=1e-10", "gmin=1e-8", "gmin=1e-6", "gmin=1e-6 method=gear")
# the specification's option effect bound
EFFECT_LIMIT_PCT = 0.5
DELAYS = ("cell_rise", "cell_fall")
SLEWS = ("rise_transition", "fall_transition")


class StudyError(Exception):
    pass


def label(options: str) -> str:
    return re.sub(r"[^A-Za-z0-9.+-]+", "_", options) or "default"


def kit_targets(project: Project, names, folder: Path, netlist_folder: Path | None) -> list[Target]:
    targets = []
    for corner in project.corners:
        for name in names:
            cell = cells.describe(project.kit, name, corner)
            thresholds = kit.thresholds(project.kit, cell.library, corner)
            slews, loads = cells.kit_grid(project.kit, cell, corner)
            netlist = None if netlist_folder is None else netlist_folder / f"{name}.sp"
            case_folder = folder / corner.name / name
            targets.append(Target(cell, corner, thresholds, project.kit, "", slews, loads, case_folder, netlist))
    return targets


def grid_runs(targets: list[Target], options: str, folder: Path, workers: int | None) -> dict[str, dict]:
    # grid points under one set
    arcs = []
    for reference in targets:
        target = replace(reference, options=options, folder=folder / reference.corner.name / reference.cell.name)
        for index, slew in enumerate(target.slews):
            arcs.append(characterise.arc_run(target, slew, target.loads, f"grid_{index}", target.gap))
    results, failures = spice.execute_all([arc.run for arc in arcs], arcs[0].target.kit_name, f"options {label(options)}", workers)

    # values or failures per case
    cases = {}
    for arc in arcs:
        case = cases.setdefault(arc.target.key, {"values": {}, "failures": []})
        if arc.run.name in failures:
            case["failures"].append(failures[arc.run.name].splitlines()[0])
            continue
        try:
            case["values"].update(characterise.measure_run(arc, results[arc.run.name]))
        except (measure.MeasureError, raw.RawError) as error:
            case["failures"].append(f"{arc.run.name}: {error}")
    return cases


def effect(values: dict, reference: dict) -> dict:
    if set(values) != set(reference):
        raise StudyError("the compared runs cover different grid points")
    worst = {"delay_pct": 0.0, "delay_ps": 0.0, "slew_pct": 0.0, "slew_ps": 0.0, "point": None}
    for point, tables in reference.items():
        for kind, names in (("delay", DELAYS), ("slew", SLEWS)):
            for name in names:
                change = values[point][name] - tables[name]
                percent = 100 * abs(change) / abs(tables[name])
                if percent > worst[f"{kind}_pct"]:
                    worst[f"{kind}_pct"] = percent
                    if kind == "delay":
                        worst["point"] = {"transition": point[0], "load": point[1], "table": name, "reference_ns": tables[name]}
                worst[f"{kind}_ps"] = max(worst[f"{kind}_ps"], 1000 * abs(change))
    worst["points"] = len(reference)
    return worst


def complete(case: dict, reference: dict) -> bool:
    return not case["failures"] and set(case["values"]) == set(reference)


def decide(chosen: str | None, unfinished: list[str], effects: dict[str, dict]) -> tuple[str, str]:
    if chosen is None:
        return "netlist", f"no option set tried lets every pad run finish on the kit netlist ({', '.join(unfinished)} never did)"
    failed = sorted(key for key, item in effects.items() if "failures" in item)
    if failed:
        return "netlist", f"'{chosen}' leaves runs of {', '.join(failed)} unfinished"
    if not effects:
        raise StudyError("no effect was measured")
    key, worst = max(effects.items(), key=lambda item: item[1]["delay_pct"])
    if worst["delay_pct"] >= EFFECT_LIMIT_PCT:
        return "netlist", f"'{chosen}' moves a delay of {key} by {worst['delay_pct']:.3g}%, not below {EFFECT_LIMIT_PCT}%"
    return "options", f"'{chosen}' moves no delay by {EFFECT_LIMIT_PCT}% or more (at most {worst['delay_pct']:.3g}%, {key})"


def pad_options(project: Project, build: Path, workers: int | None = None) -> dict:
    folder = build / "study" / "pad_options"

    # reference netlist at default options
    netlist_folder = folder / "netlists"
    for name in PAD_CELLS:
        netlists.write(project.kit, name, cells.describe(project.kit, name, project.corners[0]).library, netlist_folder / f"{name}.sp")
    pads = kit_targets(project, PAD_CELLS, folder / "reference", netlist_folder)
    characterise.probe(pads, workers)
    missed = [f"{target.key}: {target.miss}" for target in pads if target.miss]
    if missed:
        raise StudyError("the reference probe failed: " + "; ".join(missed))
    reference = grid_runs(pads, "", folder / "reference", workers)
    for key, case in reference.items():
        if case["failures"]:
            raise StudyError(f"the reference run of {key} failed: {case['failures'][0]}")
    reference = {key: case["values"] for key, case in reference.items()}

    # ladder of option sets
    kit_pads = [replace(target, netlist=None) for target in pads]
    ladder, finished_with = {}, {}
    for options in CANDIDATES:
        waiting = [target for target in kit_pads if target.key not in finished_with]
        if not waiting:
            break
        ladder[options] = grid_runs(waiting, options, folder / "kit" / label(options), workers)
        for key, case in ladder[options].items():
            if complete(case, reference[key]):
                finished_with[key] = options
    unfinished = [target.key for target in kit_pads if target.key not in finished_with]
    chosen = None if unfinished else max(finished_with.values(), key=CANDIDATES.index)
    measured = chosen if chosen is not None else CANDIDATES[-1]

    # measured set against the reference
    pad_cases = dict(ladder.get(measured, {}))
    rest = [target for target in kit_pads if target.key not in pad_cases]
    if rest:
        pad_cases.update(grid_runs(rest, measured, folder / "kit" / label(measured), workers))
    pad_effects = {
        key: effect(case["values"], reference[key]) if complete(case, reference[key]) else {"failures": case["failures"][:3]}
        for key, case in pad_cases.items()
    }

    # kit against project netlist
    netlist_difference = {}
    for options in sorted(set(finished_with.values()), key=CANDIDATES.index):
        same = [target for target in pads if finished_with.get(target.key) == options]
        project_cases = grid_runs(same, options, folder / "project" / label(options), workers)
        for key, case in project_cases.items():
            if not complete(case, reference[key]):
                raise StudyError(f"the project netlist of {key} did not finish under '{options}': {case['failures'][:1]}")
            netlist_difference[key] = {"options": options, **effect(ladder[options][key]["values"], case["values"])}

    # core cells against default options
    core = kit_targets(project, CORE_CELLS, folder / "core" / "default", None)
    characterise.probe(core, workers)
    core_default = grid_runs(core, "", folder / "core" / "default", workers)
    core_options = grid_runs(core, measured, folder / "core" / label(measured), workers)
    core_effects = {}
    for key, case in core_options.items():
        base = core_default[key]
        if base["failures"] or case["failures"]:
            core_effects[key] = {"failures": (base["failures"] + case["failures"])[:3]}
        else:
            core_effects[key] = effect(case["values"], base["values"])

    decision, reason = decide(chosen, unfinished, {**pad_effects, **core_effects})

    # write the study
    result = {
        "candidates": list(CANDIDATES),
        "finished_with": finished_with,
        "ladder": {
            label(options): {key: {"finished": complete(case, reference[key]), "failures": case["failures"][:3]} for key, case in cases.items()}
            for options, cases in ladder.items()
        },
        "chosen": chosen,
        "measured": measured,
        "pad_effects": pad_effects,
        "netlist_difference": netlist_difference,
        "core_effects": core_effects,
        "decision": decision,
        "reason": reason,
    }
    path = folder / "pad_options.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=1) + "\n")
    print(f"wrote {path}", file=sys.stderr)
    return result
