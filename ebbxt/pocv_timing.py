import json
import math
import re
import shutil
from pathlib import Path

from ebbxt import files, liberty, sta, tables, variation
from ebbxt.project import Project

SCRIPT = "sta/pocv_paths.tcl"
QUANTILE = 3.0
STAGES = ("first", "second")
EDGES = ("rise", "fall")
MODE = re.compile(r"^ebbxt pocv mode (\S+) quantile (\S+)$")
MARK = re.compile(r"^ebbxt pocv path (\S+) (rise|fall)$")
POINT = re.compile(r"^\s*((?:-?\d+\.\d+\s+){3,4})([\^v])\s+(\S+)\s+\((.+)\)\s*$")
# OpenSTA prints nine digits of figures that it holds in single precision, each a sum of a few table lookups
PRINT_HALF_UNIT_NS = 0.5e-9
LOOKUP_ROUNDINGS = 8


class PocvError(Exception):
    pass


def result_path(build: Path, corner: str) -> Path:
    return variation.folder(build, corner) / "pocv_sta.json"


def operating_point(result: dict) -> tuple[float, float]:
    # halfway along each sigma index rather than on its last point, which OpenSTA's single precision can round past
    index_1, index_2 = result["index_1"], result["index_2"]
    return float(liberty.number((index_1[0] + index_1[-1]) / 2)), float(liberty.number((index_2[0] + index_2[-1]) / 2))


def harness(top: str, views: list[liberty.CellView]) -> str:
    ports = ", ".join(f"{view.name}_in, {view.name}_out" for view in views)
    lines = [f"module {top} ({ports});"]
    for view in views:
        lines += [f"  input {view.name}_in;", f"  output {view.name}_out;", f"  wire {view.name}_between;"]
    for view in views:
        pin, output = view.inputs[0].name, view.output
        lines.append(f"  {view.name} {view.name}_first (.{pin}({view.name}_in), .{output}({view.name}_between));")
        lines.append(f"  {view.name} {view.name}_second (.{pin}({view.name}_between), .{output}({view.name}_out));")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def script(library: Path, harness_path: Path, top: str, chains: list[tuple[str, float, float]], root: Path) -> str:
    values = {
        "quantile": f"{QUANTILE:g}",
        "library": library.resolve(),
        "harness": harness_path.resolve(),
        "top": top,
        "chains": sta.tcl_list(f"{cell} {transition:.6g} {load:.6g}" for cell, transition, load in chains),
    }
    lines = [f"set {name} {value}" for name, value in values.items()]
    lines.append(f"source {(root / SCRIPT).resolve()}")
    return "\n".join(lines) + "\n"


def parse(log: str, cells: list[str], where: str) -> dict:
    # the mode line, then each marked report with its points and arrival
    mode, reports, current = None, {}, None
    for line in log.splitlines():
        found = MODE.match(line.strip())
        if found:
            mode = (found.group(1), float(found.group(2)))
            continue
        mark = MARK.match(line.strip())
        if mark:
            current = {"points": []}
            reports[(mark.group(1), mark.group(2))] = current
            continue
        if current is None:
            continue
        point = POINT.match(line)
        if point:
            figures = [float(item) for item in point.group(1).split()]
            cap = figures.pop(0) if len(figures) == 4 else None
            slew, increment, time = figures
            current["points"].append({
                "pin": point.group(3), "edge": "rise" if point.group(2) == "^" else "fall", "cap_pf": cap,
                "slew_ns": slew, "increment_ns": increment, "arrival_ns": time,
            })
        arrival = sta.ARRIVAL.match(line)
        if arrival and "arrival_ns" not in current:
            current["arrival_ns"] = float(arrival.group(1))
    if mode != ("normal", QUANTILE):
        raise PocvError(f"{where}: OpenSTA ran in POCV mode {mode}, not normal at quantile {QUANTILE:g}")
    for cell in cells:
        for edge in EDGES:
            report = reports.get((cell, edge))
            if report is None or "arrival_ns" not in report or not report["points"]:
                raise PocvError(f"{where}: no whole {edge} report of the {cell} chain in the OpenSTA log")
    return reports


def point_at(points: list[dict], pin: str, where: str) -> int:
    found = [index for index, point in enumerate(points) if point["pin"] == pin]
    if len(found) != 1:
        raise PocvError(f"{where}: the path passes {pin} {len(found)} times, not once")
    return found[0]


def lookup(index_1, index_2, values, slew: float, load: float, what: str) -> float:
    try:
        return tables.bilinear(index_1, index_2, values, slew, load)
    except tables.TableError as error:
        raise PocvError(f"{what}: {error}") from None


def figure(key: str, opensta: float, hand: float, scale: float) -> dict:
    tolerance = PRINT_HALF_UNIT_NS + LOOKUP_ROUNDINGS * sta.SINGLE_PRECISION * scale
    difference = opensta - hand
    return {"key": key, "opensta_ns": opensta, "hand_ns": hand, "difference_ns": difference, "tolerance_ns": tolerance,
            "passed": abs(difference) <= tolerance}


def hand_path(report: dict, view: liberty.CellView, result: dict, where: str) -> tuple[list[dict], dict]:
    # each arc's nominal and sigma at the slew and load that OpenSTA gives it, the sigma as the library writes it
    arc = view.arcs[0]
    sigmas = {name: [[float(liberty.number(value)) for value in row] for row in result["tables"][name]["sigma"]] for name in variation.TABLES}
    points = report["points"]
    figures, arcs = [], []
    means, variances, scale = 0.0, 0.0, 0.0
    for stage in STAGES:
        instance = f"{view.name}_{stage}"
        start = point_at(points, f"{instance}/{view.inputs[0].name}", where)
        end = point_at(points, f"{instance}/{view.output}", where)
        edge = points[end]["edge"]
        slew, load = points[start]["slew_ns"], points[end]["cap_pf"]
        if load is None:
            raise PocvError(f"{where}: OpenSTA gave no load at {instance}/{view.output}")
        what = f"{where} {instance}"
        delay, transition = f"cell_{edge}", f"{edge}_transition"
        mean = lookup(arc.index_1, arc.index_2, arc.tables[delay], slew, load, what)
        sigma = lookup(result["index_1"], result["index_2"], sigmas[delay], slew, load, what)
        slew_mean = lookup(arc.index_1, arc.index_2, arc.tables[transition], slew, load, what)
        slew_sigma = lookup(result["index_1"], result["index_2"], sigmas[transition], slew, load, what)
        means += mean
        variances += sigma**2
        scale += mean + QUANTILE * sigma
        arrival = means + QUANTILE * math.sqrt(variances)
        key = f"{where}/{instance}/{edge}"
        figures += [
            figure(f"{key}/arrival", points[end]["arrival_ns"], arrival, scale),
            figure(f"{key}/slew", points[end]["slew_ns"], slew_mean + QUANTILE * slew_sigma, slew_mean + QUANTILE * slew_sigma),
            figure(f"{key}/slew_downstream", points[end + 1]["slew_ns"], slew_mean, slew_mean),
        ]
        arcs.append({
            "instance": instance, "edge": edge, "slew_ns": slew, "load_pf": load, "nominal_ns": mean, "sigma_ns": sigma,
            "increment_ns": points[end]["increment_ns"], "slew_nominal_ns": slew_mean, "slew_sigma_ns": slew_sigma,
        })
    path_sigma = (report["arrival_ns"] - means) / QUANTILE
    summary = {
        "arcs": arcs, "arrival_ns": report["arrival_ns"], "nominal_ns": means,
        "path_sigma_ns": path_sigma, "root_sum_ns": math.sqrt(variances),
        "first_arc": {"opensta_ns": arcs[0]["increment_ns"], "hand_ns": arcs[0]["nominal_ns"] + QUANTILE * arcs[0]["sigma_ns"]},
    }
    figures.append(figure(f"{where}/path_sigma", path_sigma, math.sqrt(variances), scale / QUANTILE))
    return figures, summary


def check_corner(project: Project, build: Path, corner: str) -> dict | None:
    library = variation.write_pocv_library(build, corner)
    if library is None:
        return None
    results = {result["cell"]: result for result in variation.pocv_results(build, corner) if result.get("written")}
    source = variation.nominal_library(build, corner)
    nominal = liberty.read(source)
    views = [liberty.cell_view(variation.nominal_cell(nominal, cell, source)) for cell in results]
    chains = [(view.name, *operating_point(results[view.name])) for view in views]

    # a session of its own, on the harness of two-cell chains
    top = f"pocv_{corner}"
    folder = variation.folder(build, corner) / "pocv_sta"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    harness_path = folder / f"{top}.v"
    harness_path.write_text(harness(top, views))
    (folder / "run.tcl").write_text(script(library, harness_path, top, chains, project.root))
    try:
        log = sta.execute(["sta", "-no_init", "-no_splash", "-exit", "run.tcl"], folder, f"OpenSTA POCV session at {corner}")
    except sta.StaError as error:
        raise PocvError(str(error)) from None
    reports = parse(log, list(results), f"pocv/{corner}")

    # hand figures of every chain on both edges
    figures, paths = [], {}
    for view, (_, transition, load) in zip(views, chains):
        for edge in EDGES:
            where = f"{corner}/{view.name}/{edge}"
            found, summary = hand_path(reports[(view.name, edge)], view, results[view.name], where)
            figures += found
            paths.setdefault(view.name, {"input_transition_ns": transition, "load_pf": load})[edge] = summary
    checked = {
        "corner": corner, "library": str(library.relative_to(build)), "run": str(folder.relative_to(build)),
        "quantile": QUANTILE, "figures": figures, "paths": paths, "passed": all(item["passed"] for item in figures),
    }
    result_path(build, corner).write_text(json.dumps(checked, indent=1) + "\n")
    return checked


def check(project: Project, build: Path, corners: list[str]) -> list[dict]:
    checked = []
    outputs = [result_path(build, corner) for corner in corners] + [variation.pocv_library_path(build, corner) for corner in corners]
    with files.replacing(outputs):
        for corner in corners:
            found = check_corner(project, build, corner)
            if found is not None:
                checked.append(found)
    return checked
