import json
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ebbxt import cases, characterise, files, routes as route_networks, spef
from ebbxt.project import Project

GENERATED_BY = "ebbxt sta"
SCRIPT = "sta/time_paths.tcl"
EDGES = ("rise", "fall")
# the digits that write_sdf is given, and half a unit of the last of them in ns
SDF_DIGITS = 6
SDF_HALF_UNIT_NS = 0.5 * 10.0**-SDF_DIGITS
# OpenSTA holds delays in single precision, so the value that it rounds when it writes an arc and the value it
# reads back may each lie a unit in the last place of a single-precision number from the figure in its report
SINGLE_PRECISION = float(np.finfo(np.float32).eps)
# a run of either tool takes well under a second; these only stop a hung one
TIMEOUT_S = 300
MARK = re.compile(r"^ebbxt path (\S+) (rise|fall)$")
POINT = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+([\^v])\s+(\S+)\s+\((.+)\)\s*$")
ARRIVAL = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$")
# a tool's own lines, those it ties to a source line, ABC's lines inside Yosys, and Yosys's closing count of warnings
TROUBLE = re.compile(r"^\s*(ABC:\s*)?(\S+:\d+:\s*)?(warning|error)\b", re.IGNORECASE)
WARNING_COUNT = re.compile(r"^Warnings: (\d+) unique messages")


class StaError(Exception):
    pass


@dataclass
class Run:
    folder: Path
    libraries: list[Path]
    harness: Path
    constraints: Path
    parasitics: Path
    routes: list[str]
    sdf_in: Path | None = None
    sdf_out: Path | None = None


def tcl_list(items) -> str:
    return "{" + " ".join(str(item) for item in items) + "}"


def script(run: Run, top: str, root: Path) -> str:
    values = {
        "libraries": tcl_list(path.resolve() for path in run.libraries),
        "harness": run.harness.resolve(),
        "top": top,
        "constraints": run.constraints.resolve(),
        "parasitics": run.parasitics.resolve(),
        "routes": tcl_list(run.routes),
        "sdf_in": run.sdf_in.resolve() if run.sdf_in else '""',
        "sdf_out": run.sdf_out.resolve() if run.sdf_out else '""',
    }
    lines = [f"set {name} {value}" for name, value in values.items()]
    lines.append(f"source {(root / SCRIPT).resolve()}")
    return "\n".join(lines) + "\n"


def trouble(log: str) -> list[str]:
    found = []
    for line in log.splitlines():
        count = WARNING_COUNT.match(line)
        if TROUBLE.search(line) or (count and int(count.group(1)) > 0):
            found.append(line.strip())
    return found


def execute(
    command: list[str], folder: Path, what: str, error: type[Exception] = StaError, log_name: str = "run.log",
    environment: dict[str, str] | None = None,
) -> str:
    # fail on a warning too, because OpenSTA reads a missing cell or a misspelt group with a warning alone
    if shutil.which(command[0]) is None:
        raise error(f"{command[0]} is not on PATH")
    log_path = folder / log_name
    try:
        done = subprocess.run(
            command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S,
            env=dict(os.environ, **environment) if environment else None,
        )
    except subprocess.TimeoutExpired:
        raise error(f"{what} ran past {TIMEOUT_S} s (log in {log_path})") from None
    log = done.stdout + done.stderr
    log_path.write_text(log)
    if done.returncode != 0:
        last = log.strip().splitlines()[-1] if log.strip() else "no output"
        raise error(f"{what} exited with {done.returncode}: {last} (log in {log_path})")
    found = trouble(log)
    if found:
        raise error(f"{what} printed {len(found)} warnings or errors, the first: {found[0]} (log in {log_path})")
    return log


def parse_report(log: str, routes: list[str], where: str) -> dict[str, dict]:
    # marked reports
    reports, current = {}, None
    for line in log.splitlines():
        mark = MARK.match(line.strip())
        if mark:
            current = {"points": []}
            reports.setdefault(mark.group(1), {})[mark.group(2)] = current
            continue
        if current is None:
            continue
        point = POINT.match(line)
        if point:
            slew, delay, time, edge, pin, cell = point.groups()
            current["points"].append({
                "pin": pin, "cell": cell, "edge": "rise" if edge == "^" else "fall",
                "slew_ns": float(slew), "increment_ns": float(delay), "arrival_ns": float(time),
            })
        arrival = ARRIVAL.match(line)
        if arrival and "delay_ns" not in current:
            current["delay_ns"] = float(arrival.group(1))

    # every route on both edges
    for route in routes:
        for edge in EDGES:
            report = reports.get(route, {}).get(edge)
            if report is None or "delay_ns" not in report or len(report["points"]) < 2:
                raise StaError(f"{where}: no whole {edge} report of {route} in the OpenSTA log")
            if abs(report["points"][-1]["arrival_ns"] - report["delay_ns"]) > 1e-9:
                raise StaError(f"{where}: the {edge} report of {route} ends at {report['points'][-1]['arrival_ns']} ns, not its arrival")
    return reports


def compare_sdf(first: dict, second: dict, where: str) -> float:
    worst = 0.0
    for route, edges in first.items():
        for edge, report in edges.items():
            points, again = report["points"], second[route][edge]["points"]
            if [point["pin"] for point in points] != [point["pin"] for point in again]:
                raise StaError(f"{where}: the read-back {edge} path of {route} runs through other pins")
            for point, other in zip(points[1:], again[1:]):
                difference = abs(point["increment_ns"] - other["increment_ns"])
                allowed = SDF_HALF_UNIT_NS + 2 * SINGLE_PRECISION * abs(point["increment_ns"])
                if difference > allowed:
                    raise StaError(
                        f"{where}: the arc to {point['pin']} on the {edge} path of {route} reads back "
                        f"{other['increment_ns']:.9f} ns against {point['increment_ns']:.9f} ns"
                    )
                worst = max(worst, difference)
    return worst


def hierarchy_check(libraries: list[Path], harness_path: Path, top: str, folder: Path):
    # a cell that no library holds is refused, where OpenSTA would make a black box of it
    reads = "; ".join(f"read_liberty -lib {path.resolve()}" for path in libraries)
    command = ["yosys", "-p", f"{reads}; read_verilog {harness_path.resolve()}; hierarchy -check -top {top}"]
    execute(command, folder, f"yosys hierarchy check of {harness_path.name}")


def corner_files(build: Path, corner: str, name: str) -> tuple[list[Path], Path, Path]:
    libraries = [characterise.library_path(build, library, corner) for library in characterise.LIBRARY_NAMES]
    libraries = [path for path in libraries if path.is_file()]
    folder = build / "routes" / corner
    for path in (folder / f"{name}.v", folder / f"{name}.sdc", *(folder / spef.file_name(name, factor) for factor in spef.FACTORS)):
        if not path.is_file():
            raise StaError(f"{path}: no such file; ebbxt routes writes it")
    if not libraries:
        raise StaError(f"corner {corner} has no written library under {build / 'lib' / corner}; ebbxt characterise writes them")
    return libraries, folder / f"{name}.v", folder / f"{name}.sdc"


def time_corner(project: Project, name: str, corner: str, build: Path) -> dict:
    libraries, harness_path, constraints = corner_files(build, corner, name)
    network = route_networks.read_network(route_networks.network_path(build, corner, name), StaError)
    routes = [route["name"] for route in network["routes"]]
    out = build / "sta" / corner
    runs_folder = out / "runs"
    shutil.rmtree(runs_folder, ignore_errors=True)

    # hierarchy of the harness against the corner's libraries
    folder = runs_folder / "hierarchy"
    folder.mkdir(parents=True)
    hierarchy_check(libraries, harness_path, name, folder)

    # each factor, then again from its own SDF
    factors, sdf_worst = {}, {}
    for factor in spef.FACTORS:
        parasitics = build / "routes" / corner / spef.file_name(name, factor)
        sdf = out / f"{name}.cc{factor}.sdf"
        reports = []
        for label, sdf_in, sdf_out in ((f"cc{factor}", None, sdf), (f"cc{factor}_sdf", sdf, None)):
            folder = runs_folder / label
            folder.mkdir(parents=True)
            run = Run(folder, libraries, harness_path, constraints, parasitics, routes, sdf_in, sdf_out)
            (folder / "run.tcl").write_text(script(run, name, project.root))
            log = execute(["sta", "-no_init", "-no_splash", "-exit", "run.tcl"], folder, f"OpenSTA {label} at {corner}")
            reports.append(parse_report(log, routes, f"{name}/{corner}/{label}"))
        sdf_worst[factor] = compare_sdf(*reports, f"{name}/{corner}/cc{factor}")
        factors[factor] = {"reports": reports[0], "run": str((runs_folder / f"cc{factor}").relative_to(build)), "sdf": str(sdf.relative_to(build))}

    paths = {}
    for route in network["routes"]:
        paths[route["name"]] = {
            "kind": route["kind"],
            "end_pin": f"{route['name']}_end/{route['end']['pin']}",
            **{f"cc{factor}": factors[factor]["reports"][route["name"]] for factor in spef.FACTORS},
        }
    return {
        "generated_by": GENERATED_BY, "route_set": name, "corner": corner,
        "libraries": [str(path.relative_to(build)) for path in libraries],
        "runs": {f"cc{factor}": factors[factor]["run"] for factor in spef.FACTORS},
        "sdf": {f"cc{factor}": factors[factor]["sdf"] for factor in spef.FACTORS},
        "sdf_worst_difference_ns": {f"cc{factor}": sdf_worst[factor] for factor in spef.FACTORS},
        "paths": paths,
        "left_out": network.get("left_out", {}),
    }


def result_path(build: Path, corner: str, name: str, suffix: str = "") -> Path:
    return build / "sta" / corner / f"{name}{suffix}.json"


def outputs(build: Path, corner: str, name: str) -> list[Path]:
    sdf = [build / "sta" / corner / f"{name}.cc{factor}.sdf" for factor in spef.FACTORS]
    return [result_path(build, corner, name), *sdf]


def time_paths(project: Project, name: str, corners: list[str], build: Path) -> list[Path]:
    written = []
    with files.replacing(path for corner in corners for path in outputs(build, corner, name)):
        for corner in corners:
            result = time_corner(project, name, corner, build)
            target = result_path(build, corner, name)
            target.write_text(json.dumps(result, indent=1) + "\n")
            written.append(target)
    return written


# the specification's whole-path bound
PATH_LIMIT_PCT = 10.0
# the hand figures of Routes, Hand figures of the sample: Metal3 0.2 um wide with its neighbours 0.21 um away,
# and the hand check's own bound
HAND_LAYER, HAND_WIDTH_UM, HAND_SPACING_UM = "Metal3", 0.2, 0.21
HAND_RESISTANCE_OHM_PER_UM = 0.440
HAND_COUPLING_FF_PER_UM = 0.12174
# ground capacitance by the number of sides that a neighbour shields
HAND_GROUND_FF_PER_UM = {1: 0.10621, 2: 0.054871}
HAND_LIMIT_PCT = 1.0


def end_arrival(report: dict, pin: str, where: str) -> float:
    found = [point["arrival_ns"] for point in report["points"] if point["pin"] == pin]
    if len(found) != 1:
        raise StaError(f"{where}: the path passes {pin} {len(found)} times, not once")
    return found[0]


def judge_paths(timed: dict, direct: dict, where: str) -> list[dict]:
    compared = []
    try:
        for route, report in sorted(timed["paths"].items()):
            measured = direct["victims"].get(route)
            if measured is None:
                raise StaError(f"{where}: no direct runs of {route}")
            for edge in EDGES:
                key = f"{where}/{route}/{edge}"
                timed_ns = float(report["cc1"][edge]["delay_ns"])
                direct_ns = float(measured["quiet"][edge]["path_delay_ns"])
                if not direct_ns > 0:
                    raise StaError(f"{key}: the direct path delay {direct_ns} ns is not positive")
                error_pct = 100 * (timed_ns - direct_ns) / direct_ns
                grounded_ns = float(measured[cases.GROUNDED][edge]["path_delay_ns"])
                arrivals = {factor: end_arrival(report[f"cc{factor}"][edge], report["end_pin"], key) for factor in spef.FACTORS}
                low, high = (1000 * (arrivals[factor] - arrivals[1]) for factor in (0, 2))
                in_phase, out_of_phase = (float(measured[case][edge]["delta_ps"]) for case in ("in_phase", "out_of_phase"))
                compared.append({
                    "key": key, "kind": report["kind"], "timed_ns": timed_ns, "direct_ns": direct_ns, "error_pct": error_pct,
                    "bound_pct": PATH_LIMIT_PCT, "passed": abs(error_pct) <= PATH_LIMIT_PCT,
                    "grounded_ns": grounded_ns, "tool_error_pct": 100 * (timed_ns - grounded_ns) / grounded_ns,
                    "window_ps": [low, high], "direct_deltas_ps": [in_phase, out_of_phase],
                    "outside_window": in_phase < low or out_of_phase > high,
                    "runs": {"sta": timed["runs"]["cc1"], "direct": measured["quiet"]["run"], "grounded": measured[cases.GROUNDED]["run"]},
                })
    except (KeyError, TypeError, ValueError) as error:
        raise StaError(f"{where}: a figure is missing or garbled ({type(error).__name__}: {error})") from None
    if not compared:
        raise StaError(f"{where}: no path was timed")
    return compared


def hand_routes(routes) -> dict[str, int]:
    found = {}
    for route in routes.routes.values():
        pairs = routes.neighbours(route.name)
        if route.layer != HAND_LAYER or abs(route.width - HAND_WIDTH_UM) > 1e-9 or len(pairs) not in HAND_GROUND_FF_PER_UM:
            continue
        if all(abs(pair.spacing - HAND_SPACING_UM) < 1e-9 and abs(pair.length - route.length) < 1e-9 for _, pair in pairs):
            found[route.name] = len(pairs)
    return found


def hand_check(routes, nets: dict[str, spef.Net], where: str) -> list[dict]:
    compared = []
    for name, sides in sorted(hand_routes(routes).items()):
        route, net = routes.routes[name], nets.get(name)
        if net is None:
            raise StaError(f"{where}: the SPEF holds no net {name}")
        grounds = [capacitor.value_ff for capacitor in net.capacitors if capacitor.neighbour is None]
        if len(net.resistors) != 1 or len(grounds) != 1:
            raise StaError(f"{where}: net {name} has {len(net.resistors)} resistors and {len(grounds)} ground capacitors, not one of each")
        figures = [
            ("resistance_ohm", net.resistors[0][2], HAND_RESISTANCE_OHM_PER_UM * route.length),
            ("ground_ff", grounds[0], HAND_GROUND_FF_PER_UM[sides] * route.length),
        ]
        for other, pair in routes.neighbours(name):
            values = [capacitor.value_ff for capacitor in net.capacitors if capacitor.neighbour == other]
            if len(values) != 1:
                raise StaError(f"{where}: net {name} grounds its coupling to {other} {len(values)} times, not once")
            figures.append((f"coupling_ff/{other}", values[0], HAND_COUPLING_FF_PER_UM * pair.length))
        for figure, written, hand in figures:
            error_pct = 100 * (written - hand) / hand
            compared.append({
                "key": f"{where}/{name}/{figure}", "written": written, "hand": hand, "error_pct": error_pct,
                "passed": abs(error_pct) <= HAND_LIMIT_PCT,
            })
    if not compared:
        raise StaError(
            f"{where}: no route lies at the hand geometry ({HAND_LAYER}, {HAND_WIDTH_UM} um wide, every pair "
            f"{HAND_SPACING_UM} um away over the route's whole length), so the SPEF cannot be checked by hand"
        )
    return compared


def check(routes, name: str, corners: list[str], build: Path) -> tuple[list[dict], list[dict]]:
    paths, hand = [], []
    with files.replacing(result_path(build, corner, name, ".check") for corner in corners):
        for corner in corners:
            where = f"{name}/{corner}"
            try:
                nets = spef.read(build / "routes" / corner / spef.file_name(name, 1))
            except spef.SpefError as error:
                raise StaError(str(error)) from None
            found_hand = hand_check(routes, nets, where)
            timed = files.read_json(result_path(build, corner, name), "OpenSTA result", StaError, "sta")
            direct = files.read_json(build / "paths" / corner / f"{name}.json", "direct pair result", StaError, "simulate")
            found_paths = judge_paths(timed, direct, where)
            target = result_path(build, corner, name, ".check")
            target.write_text(json.dumps({"route_set": name, "corner": corner, "paths": found_paths, "hand": found_hand}, indent=1) + "\n")
            paths += found_paths
            hand += found_hand
    return paths, hand


def worst(entries: list[dict], figure: str) -> dict | None:
    return max(entries, key=lambda entry: abs(entry[figure]), default=None)
