import argparse
import json
import resource
import subprocess
import sys
import time
from pathlib import Path

from ebbxt import aocv, characterise, crosstalk, files, mapping, pairs, pending, pocv_timing, project, report, routes, routeset, sta, stack, stages, statistics, study, sweep, variation


ROUTE_SET = "tests/cases/ring_sample.toml"
STUDY_ROUTE_SET = "tests/cases/subvt_sample.toml"
# the extracted cell and corner of ebbxt run, because the full extracted libraries do not fit in CI
EXTRACTED_CELLS = ["sg13g2_inv_4"]
EXTRACTED_CORNERS = ["typ"]


def spent() -> tuple[float, float]:
    # read the CPU time of finished children, which are the ngspice runs alone
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.monotonic(), children.ru_utime + children.ru_stime


def cost_line(label: str, started: tuple[float, float]) -> str:
    wall, cpu = (now - then for now, then in zip(spent(), started))
    return f"{label} took {wall:.0f} s, ngspice CPU {cpu:.0f} s"


def split(text: str | None) -> list[str]:
    return [item.strip() for item in text.split(",") if item.strip()] if text else []


def names(text: str) -> list[str]:
    found = split(text)
    if not found:
        raise argparse.ArgumentTypeError("the list is empty; leave the option out for the defaults")
    return found


def positive(text: str) -> int:
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} is not a positive number of runs")
    return value


def every_corner(config) -> list[str]:
    return [corner.name for corner in config.corners]


def row_corners(config, corners: list[str]) -> list[str]:
    # the corners that a pending row's pattern is judged against: the study corner only in a run that checks it
    return every_corner(config) + [name for name in corners if name == project.STUDY.name]


def known_corners(config, chosen: list[str], extra: tuple[str, ...] = ()) -> list[str]:
    known = every_corner(config) + list(extra)
    for name in chosen:
        if name not in known:
            raise project.ProjectError(f"unknown corner {name!r}; the corners are {', '.join(known)}")
    return chosen


def listed_misses(kind: str, misses: list[dict], listed: dict[str, str], figures) -> tuple[int, list[str]]:
    # each miss with its figures, and whether signoff/pending names it
    unlisted, keys = 0, []
    for entry in misses:
        key = f"{kind}:{entry['key']}"
        keys.append(key)
        known = pending.names(key, listed)
        unlisted += not known
        print(f"{'listed' if known else 'NEW'} miss {key}: {figures(entry)}", file=sys.stderr)
    return unlisted, keys


def run_characterise(arguments) -> int:
    extracted = getattr(arguments, "extracted", False)
    config = project.load(arguments.project, project.EXTRACTED_CONFIGURATION if extracted else project.CONFIGURATION)
    build = Path(arguments.project) / arguments.build
    cells = arguments.cells or config.cells
    if extracted:
        chosen = known_corners(config, arguments.corners or every_corner(config))
    else:
        chosen = known_corners(config, arguments.corners or every_corner(config) + [project.STUDY.name], (project.STUDY.name,))
    corners = [corner for corner in chosen if corner != project.STUDY.name]

    # the study corner's cells: refuse a cell that cannot run there where cells and corners are both named, and
    # otherwise leave it out
    study = []
    if project.STUDY.name in chosen:
        refused = characterise.study_cells(config, cells)
        if arguments.cells and arguments.corners and refused:
            raise characterise.CharacteriseError("; ".join(f"{cell} cannot run at {project.STUDY.name}: {reason}" for cell, reason in refused.items()))
        for cell, reason in refused.items():
            print(f"no stage table at {project.STUDY.name} for {cell}: {reason}")
        study = [cell for cell in cells if cell not in refused]
    outputs = characterise.outputs(cells, corners, build, extracted)
    if not extracted:
        outputs += [stages.table_path(build, corner, cell) for corner in corners for cell in cells]
        outputs += [stages.table_path(build, project.STUDY.name, cell) for cell in study]
    with files.replacing(outputs):
        targets = characterise.characterise(config, cells, corners, build, arguments.jobs) if corners else []
        written = characterise.write_libraries(config, targets, build)
        characterise.write_summary(targets, build, extracted)
        if extracted:
            # keep the stage files on the plain netlist, on which the closed forms are judged
            tables, compared = [], []
            medians = characterise.compare_extracted(config, targets, written, build)
        else:
            tables = stages.write_tables(config, targets, build, arguments.jobs)
            compared = characterise.compare_with_kit(config, targets, written, build)
            medians = []

        # stage tables alone at the study corner, because the kit has no tables there to judge a library by
        study_targets = characterise.study_targets(config, study, build, arguments.jobs) if study else []
        if study_targets:
            tables += stages.write_tables(config, study_targets, build, arguments.jobs)
    for path in written + tables:
        print(f"wrote {path}")
    for result in medians:
        for cell, row in [*result["medians"]["cells"].items(), ("every cell", result["medians"]["all"])]:
            print(
                f"kit median error of {result['library']} at {result['corner']}, {cell}: extracted {row['extracted_pct']:.2f}%, "
                f"plain {row['plain_pct']:.2f}% ({result['plain_library']}), difference {row['difference_pct']:+.2f} points"
            )
    study_misses = {target.cell.name: target.miss for target in study_targets if target.miss is not None}
    for cell, miss in study_misses.items():
        print(f"FAIL stage table of {cell} at {project.STUDY.name}: {miss}", file=sys.stderr)

    # judge the kit comparison
    above = 0
    for result in compared:
        failed = result["median_error_pct"] > result["limit_pct"]
        above += failed
        print(
            f"{'FAIL' if failed else 'pass'} {result['library']}: median error against {result['kit']} "
            f"{result['median_error_pct']:.2f}% over {result['entries']} entries (limit {result['limit_pct']:g}%)",
            file=sys.stderr if failed else sys.stdout,
        )

    # misses against the pending list
    listed = pending.rows(arguments.project)
    unlisted = 0
    for cell_key, miss in characterise.misses(targets).items():
        key = f"{config.name}:liberty:{cell_key}/present"
        known = pending.names(key, listed)
        unlisted += not known
        print(f"{'listed' if known else 'NEW'} miss {key}: {miss}", file=sys.stderr)
    return 1 if unlisted or above or study_misses else 0


def run_extracted(arguments) -> int:
    if arguments.corners == []:
        print(f"nothing extracted: the run's corners hold none of {', '.join(EXTRACTED_CORNERS)}")
        return 0

    # signoff extract writes build/extracted/CELL.spice under the project root, whatever the build folder
    cells = arguments.cells or project.load(arguments.project, project.EXTRACTED_CONFIGURATION).cells
    command = ["signoff", "extract", project.EXTRACTED_CONFIGURATION, *cells]
    try:
        status = subprocess.run(command, cwd=arguments.project).returncode
    except FileNotFoundError:
        raise project.ProjectError("signoff is not on PATH, and it writes the extracted netlists") from None
    if status:
        print(f"extraction failed: {' '.join(command)} exited with {status}", file=sys.stderr)
        return 1
    return run_characterise(argparse.Namespace(**{**vars(arguments), "cells": cells, "extracted": True}))


def run_routes(arguments) -> int:
    config = project.load(arguments.project)
    corners = known_corners(config, arguments.corners or every_corner(config), (project.STUDY.name,))
    root = Path(arguments.project)
    name = Path(arguments.route_set).stem
    written, left_out = routes.write_networks(config, root / arguments.route_set, corners, root / arguments.build)
    for path in written:
        print(f"wrote {path}")
    listed = pending.rows(arguments.project)
    unlisted = 0
    keys = [f"routes:{route}" for route in left_out]
    for key, reason in zip(keys, left_out.values()):
        known = pending.names(key, listed)
        unlisted += not known
        print(f"{'listed' if known else 'NEW'} route left out {key}: {reason}", file=sys.stderr)
    stale = pending.stale(listed, "routes", name, row_corners(config, corners), corners, keys)
    for key in stale:
        print(f"route check failed: {key} is listed in {pending.PENDING} but no route under it is left out", file=sys.stderr)
    return 1 if unlisted or stale else 0


def run_simulate(arguments) -> int:
    config = project.load(arguments.project)
    corners = known_corners(config, arguments.corners or every_corner(config), (project.STUDY.name,))
    skew_corners = known_corners(config, split(arguments.skew_corners))
    name = Path(arguments.route_set).stem
    for path in pairs.simulate(config, name, corners, skew_corners, Path(arguments.project) / arguments.build, arguments.jobs):
        print(f"wrote {path}")
    return 0


def run_signs(arguments) -> int:
    config = project.load(arguments.project)
    corners = known_corners(config, arguments.corners or every_corner(config), (project.STUDY.name,))
    root = Path(arguments.project)
    metal = stack.kit_stack(config.kit)
    name = Path(arguments.route_set).stem
    checked, failures, problems = pairs.sign_check(root / arguments.route_set, corners, root / arguments.build, metal)
    listed = pending.rows(arguments.project)
    unlisted = 0
    for where, message in failures:
        key = f"signs:{where}"
        known = pending.names(key, listed)
        unlisted += not known
        print(f"sign check failed{' (listed)' if known else ''}: {key}: {message}", file=sys.stderr)
    for problem in problems:
        print(f"sign check failed: {problem}", file=sys.stderr)

    # leave the rows of a corner with a missing figure unjudged, because that corner was not checked whole
    read = [corner for corner in corners if not any(problem.startswith(f"{name}/{corner}/") or problem.startswith(f"{name}/{corner}:") for problem in problems)]
    stale = pending.stale(listed, "signs", name, row_corners(config, corners), read, [f"signs:{where}" for where, _ in failures])
    for key in stale:
        print(f"sign check failed: {key} is listed in {pending.PENDING} but no delta under it fails", file=sys.stderr)
    if not checked:
        print("sign check failed: no delta was checked", file=sys.stderr)
        return 1
    if unlisted or stale or problems:
        return 1
    print(f"sign check passed: {checked} deltas of minimum-spacing pairs, {len(failures)} listed misses")
    return 0


def run_closed_form(arguments) -> int:
    config = project.load(arguments.project)
    corners = known_corners(config, arguments.corners or every_corner(config), (project.STUDY.name,))
    name = Path(arguments.route_set).stem
    for path in crosstalk.write_forms(config, name, corners, Path(arguments.project) / arguments.build):
        print(f"wrote {path}")
    return 0


def run_closed_form_check(arguments) -> int:
    config = project.load(arguments.project)
    corners = known_corners(config, arguments.corners or every_corner(config), (project.STUDY.name,))
    name = Path(arguments.route_set).stem
    compared, problems = crosstalk.check(config, name, corners, Path(arguments.project) / arguments.build)
    listed = pending.rows(arguments.project)

    def figures(entry):
        if entry["case"] == "glitch":
            return (
                f"closed-form peak {entry['closed_peak_mv']:.1f} mV, direct {entry['direct_peak_mv']:.1f} mV, "
                f"error {entry['glitch_error_mv']:+.1f} mV over a bound of {entry['bound_mv']:.0f} mV"
            )
        return (
            f"closed-form delta {entry['closed_delta_ps']:+.2f} ps, direct {entry['direct_delta_ps']:+.2f} ps, "
            f"error {entry['delta_error_ps']:+.2f} ps over a bound of {entry['bound_ps']:.2f} ps"
        )

    unlisted, keys = listed_misses("closed_form", crosstalk.misses(compared), listed, figures)
    stale = pending.stale(listed, "closed_form", name, row_corners(config, corners), corners, keys)
    for key in stale:
        print(f"closed-form check failed: {key} is listed in {pending.PENDING} but no case under it misses", file=sys.stderr)
    for problem in problems:
        print(f"closed-form check failed: {problem}", file=sys.stderr)
    for corner, figures in crosstalk.corner_summaries(compared).items():
        worst = figures["worst_claimed"]
        text = f"{worst['delta_error_ps']:+.2f} ps ({worst['key']})" if worst else "none claimed"
        print(f"closed-form check at {corner}: {figures['claimed']} of {figures['judged']} cases claimed; worst claimed delta error {text}")
    for corner, figures in crosstalk.corner_summaries(compared, glitch=True).items():
        worst = figures["worst_claimed"]
        text = f"{worst['glitch_error_mv']:+.1f} mV ({worst['key']})" if worst else "none claimed"
        print(f"closed-form check at {corner}: {figures['claimed']} of {figures['judged']} glitch peaks claimed; worst claimed peak error {text}")
    if unlisted or stale or problems:
        return 1
    print("closed-form check passed: every miss is listed")
    return 0


def run_sta(arguments) -> int:
    config = project.load(arguments.project)
    corners = known_corners(config, arguments.corners or every_corner(config))
    name = Path(arguments.route_set).stem
    for path in sta.time_paths(config, name, corners, Path(arguments.project) / arguments.build):
        print(f"wrote {path}")
    return 0


def run_sta_check(arguments) -> int:
    config = project.load(arguments.project)
    corners = known_corners(config, arguments.corners or every_corner(config))
    root = Path(arguments.project)
    name = Path(arguments.route_set).stem
    routes = routeset.read(root / arguments.route_set, stack.kit_stack(config.kit))
    paths, hand = sta.check(routes, name, corners, root / arguments.build)

    # the hand check of the 1 x SPEF
    missed = [entry for entry in hand if not entry["passed"]]
    for entry in missed:
        print(
            f"SPEF hand check failed: {entry['key']}: written {entry['written']:.6g}, hand {entry['hand']:.6g}, "
            f"error {entry['error_pct']:+.2f}% over a bound of {sta.HAND_LIMIT_PCT:g}%",
            file=sys.stderr,
        )
    if not missed:
        print(f"SPEF hand check passed: {len(hand)} figures within {sta.HAND_LIMIT_PCT:g}%")

    # whole paths against the pending list, and the coupling window
    listed = pending.rows(arguments.project)

    def figures(entry):
        return (
            f"OpenSTA {1000 * entry['timed_ns']:.2f} ps, direct {1000 * entry['direct_ns']:.2f} ps, error {entry['error_pct']:+.2f}% "
            f"(bound {sta.PATH_LIMIT_PCT:g}%); against its grounded circuit {1000 * entry['grounded_ns']:.2f} ps, {entry['tool_error_pct']:+.2f}%"
        )

    for entry in paths:
        if entry["passed"]:
            print(f"pass path {entry['key']}: {figures(entry)}")
    unlisted, keys = listed_misses("sta", [entry for entry in paths if not entry["passed"]], listed, figures)
    for entry in paths:
        if entry["outside_window"]:
            low, high = entry["window_ps"]
            print(
                f"finding {entry['key']}: direct deltas {entry['direct_deltas_ps'][0]:+.2f} and {entry['direct_deltas_ps'][1]:+.2f} ps "
                f"lie outside OpenSTA's 0 x to 2 x window of {low:+.2f} to {high:+.2f} ps"
            )
    stale = pending.stale(listed, "sta", name, every_corner(config), corners, keys)
    for key in stale:
        print(f"static timing check failed: {key} is listed in {pending.PENDING} but no path under it misses", file=sys.stderr)
    worst = sta.worst(paths, "error_pct")
    print(f"whole-path gate: {len(paths) - len(keys)} of {len(paths)} paths within {sta.PATH_LIMIT_PCT:g}%; worst {worst['error_pct']:+.2f}% ({worst['key']})")
    if missed or unlisted or stale:
        print("static timing check failed", file=sys.stderr)
        return 1
    print("static timing check passed: the SPEF meets its hand figures and every path miss is listed")
    return 0


def run_map(arguments) -> int:
    config = project.load(arguments.project)
    corners = known_corners(config, arguments.corners or every_corner(config))
    root = Path(arguments.project)
    for path in mapping.map_design(root / arguments.design, corners, root / arguments.build):
        result = files.read_json(path, "mapping result", mapping.MappingError)
        counts = ", ".join(f"{count} {cell}" for cell, count in result["cells"].items())
        print(f"mapped {result['design']} at {result['corner']} onto {result['cell_count']} cells ({counts}); proof {result['proof']['verdict']}")
        print(f"wrote {path}")
    return 0


def run_report(arguments) -> int:
    config = project.load(arguments.project)
    corners = known_corners(config, arguments.corners or every_corner(config) + [project.STUDY.name], (project.STUDY.name,))
    skew_corners = known_corners(config, split(arguments.skew_corners))
    root = Path(arguments.project)
    for path in report.write(config, root / arguments.route_set, corners, skew_corners, root / arguments.build):
        print(f"wrote {path}")
    return 0


def pocv_figures(checked: list[dict]) -> int:
    failed = 0
    for result in checked:
        for item in result["figures"]:
            if not item["passed"]:
                failed += 1
                print(
                    f"POCV hand check failed: {item['key']}: OpenSTA {item['opensta_ns']:.9f} ns, hand {item['hand_ns']:.9f} ns, "
                    f"difference {item['difference_ns']:+.3g} ns over a tolerance of {item['tolerance_ns']:.3g} ns",
                    file=sys.stderr,
                )
        for cell, path in result["paths"].items():
            for edge in pocv_timing.EDGES:
                summary = path[edge]
                print(
                    f"POCV path {result['corner']}/{cell}/{edge}: first arc {summary['first_arc']['opensta_ns']:.6f} ns against "
                    f"the hand {summary['first_arc']['hand_ns']:.6f} ns; path sigma {summary['path_sigma_ns']:.6f} ns against "
                    f"the root sum of its arcs {summary['root_sum_ns']:.6f} ns"
                )
    if not checked:
        print("POCV hand check failed: no corner has a POCV library to read", file=sys.stderr)
        return 1
    for result in checked:
        if not result["figures"]:
            failed += 1
            print(f"POCV hand check failed: OpenSTA gave no figure at {result['corner']}", file=sys.stderr)
    if failed:
        return 1
    print(f"POCV hand check passed: {sum(len(result['figures']) for result in checked)} figures of OpenSTA at quantile {pocv_timing.QUANTILE:g}")
    return 0


def run_pocv_check(arguments) -> int:
    config = project.load(arguments.project)
    corners = known_corners(config, arguments.corners or every_corner(config))
    build = Path(arguments.project) / arguments.build
    return pocv_figures(pocv_timing.check(config, build, corners))


def variation_misses(arguments, results: list[dict], kind: str) -> int:
    listed = pending.rows(arguments.project)
    unlisted = 0
    for result in results:
        if result["miss"] is None:
            continue
        key = f"variation:{kind}:{result['cell']}/{result['corner']}"
        known = pending.names(key, listed)
        unlisted += not known
        print(f"{'listed' if known else 'NEW'} miss {key}: {result['miss']}", file=sys.stderr)
    return unlisted


def run_aocv_check(arguments) -> int:
    config = project.load(arguments.project)
    corners = known_corners(config, arguments.corners or every_corner(config))
    results = aocv.rejudge(Path(arguments.project) / arguments.build, corners)
    for result in results:
        aocv.print_result(result)
    return 1 if variation_misses(arguments, results, "aocv") else 0


def run_variation(arguments) -> int:
    config = project.load(arguments.project)
    plan = variation.load_plan(arguments.project, arguments.full)
    plan = variation.cell_list(config, plan, arguments.cells, arguments.corners)
    build = Path(arguments.project) / arguments.build
    outputs = [path for corner in plan.corners for path in variation.corner_outputs(build, corner)]
    with files.replacing(outputs):
        # the draw of every corner before any table
        started = spent()
        for corner in plan.corners:
            checked = variation.draw_check(config, config.corner(corner), plan.seeds["draw_check"], build)
            path = variation.folder(build, corner) / "draw_check.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(checked, indent=1) + "\n")
            currents = ", ".join(f"{name} {run['current_a']!r} A" for name, run in checked["runs"].items())
            print(f"draw check at {corner} passed: {currents}")
        print(cost_line("variation: draw check", started), flush=True)

        unlisted = status = 0
        if arguments.only != "aocv":
            started = spent()
            results = variation.pocv(config, plan, build, arguments.jobs)
            print(cost_line(f"variation: POCV Monte Carlo, {plan.samples} samples in each of two sets", started), flush=True)
            for result in results:
                if result["miss"] is None:
                    worst = statistics.nearest(result["comparisons"])
                    print(
                        f"POCV {result['cell']}/{result['corner']}: {len(result['comparisons'])} sigmas within {result['multiple']:.2f} "
                        f"combined standard errors of the second Monte Carlo; the closest to its bound, {worst['table']} at "
                        f"{worst['slew']:g} ns and {worst['load']:g} pF, at {worst['share_of_bound']:.2f} of it"
                    )
            unlisted += variation_misses(arguments, results, "pocv")

            started = spent()
            status = pocv_figures(pocv_timing.check(config, build, plan.corners))
            print(cost_line("variation: OpenSTA POCV sessions", started), flush=True)

        if plan.aocv_cells and arguments.only != "pocv":
            started = spent()
            tables = aocv.build(config, plan, build, arguments.jobs)
            print(cost_line(f"variation: AOCV chains, {plan.samples} samples a set", started), flush=True)
            for result in tables:
                aocv.print_result(result)
            unlisted += variation_misses(arguments, tables, "aocv")
    return 1 if unlisted or status else 0


def sample_corners(arguments) -> list[str]:
    plan = variation.load_plan(arguments.project, False)
    return [corner for corner in plan.corners if arguments.corners is None or corner in arguments.corners]


def run_all(arguments) -> int:
    # refuse an unknown corner before the first step, which takes the longest
    config = project.load(arguments.project)
    known_corners(config, (arguments.corners or []) + split(arguments.skew_corners))

    # the Liberty corners, and with a study route set the study corner for the cells and fits it needs
    liberty = arguments.corners or every_corner(config)
    study = [project.STUDY.name] if arguments.study else []

    # every step in order
    steps = [
        ("characterise", run_characterise, {"cells": None, "corners": liberty + study}),
        ("fit", run_fit, {"corners": liberty + study}),
        ("routes", run_routes, {"route_set": arguments.route_set, "corners": arguments.corners}),
        ("simulate", run_simulate, {"route_set": arguments.route_set, "corners": arguments.corners, "skew_corners": arguments.skew_corners}),
        ("signs", run_signs, {"route_set": arguments.route_set, "corners": arguments.corners}),
        ("closed-form", run_closed_form, {"route_set": arguments.route_set, "corners": arguments.corners}),
        ("closed-form-check", run_closed_form_check, {"route_set": arguments.route_set, "corners": arguments.corners}),
        ("sta", run_sta, {"route_set": arguments.route_set, "corners": arguments.corners}),
        ("sta-check", run_sta_check, {"route_set": arguments.route_set, "corners": arguments.corners}),
        ("map", run_map, {"design": mapping.DESIGN, "corners": arguments.corners}),
        ("extracted", run_extracted, {"cells": EXTRACTED_CELLS, "corners": [name for name in EXTRACTED_CORNERS if name in (arguments.corners or [name])]}),
        ("variation", run_variation, {"full": False, "cells": None, "corners": sample_corners(arguments), "only": None}),
    ]
    if study:
        values = {"route_set": arguments.study, "corners": study}
        steps += [
            ("study routes", run_routes, values),
            ("study simulate", run_simulate, {**values, "skew_corners": ""}),
            ("study signs", run_signs, values),
            ("study closed-form", run_closed_form, values),
            ("study closed-form-check", run_closed_form_check, values),
        ]
    steps.append(("report", run_report, {"route_set": arguments.route_set, "corners": arguments.corners, "skew_corners": arguments.skew_corners}))

    # time each step
    for name, handler, values in steps:
        if name == "variation" and not values["corners"]:
            print(f"ebbxt run: variation is not run, because its sample's corners are not among {', '.join(arguments.corners)}", flush=True)
            continue
        started = spent()
        try:
            status = handler(argparse.Namespace(**{**vars(arguments), **values}))
        finally:
            # flush, because a piped stdout is block-buffered and would print the line after later stderr in a CI log
            print(cost_line(f"ebbxt run: {name}", started), flush=True)
        if status:
            return status
    return 0


def run_pad_options(arguments) -> int:
    config = project.load(arguments.project)
    result = study.pad_options(config, Path(arguments.project) / arguments.build, arguments.jobs)
    for key, options in sorted(result["finished_with"].items()):
        print(f"finished on the kit netlist: {key} with '{options}'")
    for kind in ("pad_effects", "netlist_difference", "core_effects"):
        for key, item in sorted(result[kind].items()):
            if "failures" in item:
                print(f"{kind} {key}: failed: {item['failures'][0]}")
            else:
                print(
                    f"{kind} {key}{' under ' + repr(item['options']) if 'options' in item else ''}: "
                    f"delay {item['delay_pct']:.3f}% ({item['delay_ps']:.2f} ps), "
                    f"slew {item['slew_pct']:.3f}% ({item['slew_ps']:.2f} ps) over {item['points']} points"
                )
    print(f"decision: {result['decision']}, because {result['reason']}")
    return 0


def run_fit(arguments) -> int:
    config = project.load(arguments.project)
    corners = known_corners(config, arguments.corners or every_corner(config) + [project.STUDY.name], (project.STUDY.name,))
    for path in sweep.fit_devices(config, Path(arguments.project) / arguments.build, corners, arguments.jobs):
        print(f"wrote {path}")
    return 0


def subcommand(commands, name: str, text: str, handler):
    command = commands.add_parser(name, help=text)
    command.add_argument("--jobs", type=positive, help="ngspice runs at once (default: the core count)")
    command.add_argument("--build", default="build", help="build folder, relative to the project")
    command.add_argument("--project", default=".", help="project root holding signoff/ebbxt.toml")
    command.set_defaults(handler=handler)
    return command


def route_set_command(commands, name: str, text: str, handler, default_corners: str = "every Liberty corner"):
    command = subcommand(commands, name, text, handler)
    command.add_argument("route_set", nargs="?", default=ROUTE_SET, help=f"route set, relative to the project (default: {ROUTE_SET})")
    command.add_argument("--corners", type=names, help=f"comma-separated corner names (default: {default_corners})")
    return command


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="ebbxt")
    commands = parser.add_subparsers(dest="command", required=True)
    command = subcommand(commands, "characterise", "write NLDM Liberty from ngspice runs", run_characterise)
    command.add_argument("--cells", type=names, help="comma-separated cell names (default: the sign-off configuration's cells)")
    command.add_argument("--corners", type=names, help="comma-separated corner names (default: every Liberty corner and subvt)")
    command.add_argument("--extracted", action="store_true", help="characterise the netlists that signoff extract wrote, for signoff/ebbxt_extracted.toml")
    command = subcommand(commands, "extracted", "extract cells with signoff extract and characterise their extracted netlists", run_extracted)
    command.add_argument("--cells", type=names, help="comma-separated cell names (default: the extracted sign-off configuration's cells)")
    command.add_argument("--corners", type=names, help="comma-separated corner names (default: every Liberty corner)")
    command = subcommand(commands, "fit", "fit transistor current models to ngspice sweeps", run_fit)
    command.add_argument("--corners", type=names, help="comma-separated corner names (default: every Liberty corner and subvt)")
    route_set_command(commands, "routes", "write the route networks of a route set for every corner", run_routes)
    command = route_set_command(commands, "simulate", "run the direct ngspice pair runs of a route set", run_simulate)
    command.add_argument("--skew-corners", default="typ", help="corners with the skew sweep (default: typ; empty for none)")
    route_set_command(commands, "signs", "check the signs of the aligned deltas of minimum-spacing pairs", run_signs)
    route_set_command(commands, "closed-form", "compute the closed-form cases of every two-line victim", run_closed_form)
    route_set_command(commands, "closed-form-check", "judge the closed-form deltas against the direct runs", run_closed_form_check)
    route_set_command(commands, "sta", "time every path with OpenSTA at 0, 1 and 2 times the coupling", run_sta)
    route_set_command(commands, "sta-check", "judge the OpenSTA paths against the direct runs and the SPEF by hand", run_sta_check)
    command = subcommand(commands, "map", "map a design onto each corner's core library with Yosys and prove it equal to its source", run_map)
    command.add_argument("design", nargs="?", default=mapping.DESIGN, help=f"Verilog design, relative to the project, whose top module is named after the file (default: {mapping.DESIGN})")
    command.add_argument("--corners", type=names, help="comma-separated corner names (default: every Liberty corner)")
    command = route_set_command(
        commands, "report", "write the Markdown report of a route set with its error histograms", run_report, "every Liberty corner and subvt"
    )
    command.add_argument("--skew-corners", default="typ", help="corners at which ebbxt simulate ran the skew sweep (default: typ)")
    command = route_set_command(commands, "run", "characterise, fit, write the route networks, simulate, compute the closed forms, time, check, map and report", run_all)
    command.add_argument("--skew-corners", default="typ", help="corners with the skew sweep (default: typ; empty for none)")
    command.add_argument(
        "--study", default=STUDY_ROUTE_SET, help=f"route set run at the study corner {project.STUDY.name} (default: {STUDY_ROUTE_SET}; empty for none)"
    )
    command = subcommand(commands, "variation", "POCV sigma tables and AOCV depth derates from Monte Carlo runs with local mismatch", run_variation)
    command.add_argument("--full", action="store_true", help="the full build of variation.toml rather than its CI sample")
    command.add_argument("--cells", type=names, help="comma-separated cells of the plan (default: every cell of the plan)")
    command.add_argument("--corners", type=names, help="comma-separated corners of the plan (default: every corner of the plan)")
    command.add_argument("--only", choices=("pocv", "aocv"), help="run the POCV or the AOCV part alone (default: both)")
    command = subcommand(commands, "pocv-check", "write the POCV libraries from the Monte Carlo results and read them with OpenSTA", run_pocv_check)
    command.add_argument("--corners", type=names, help="comma-separated corner names (default: every Liberty corner)")
    command = subcommand(commands, "aocv-check", "judge the AOCV tables and their playback again from the delays the chain runs stored", run_aocv_check)
    command.add_argument("--corners", type=names, help="comma-separated corner names (default: every Liberty corner)")
    subcommand(commands, "pad-options", "study ngspice options for the kit's pad netlists", run_pad_options)
    arguments = parser.parse_args(argv)
    started = spent()
    try:
        return arguments.handler(arguments)
    except Exception as error:
        if type(error).__module__.startswith("ebbxt"):
            print(f"ebbxt: {error}", file=sys.stderr)
            return 2
        raise
    finally:
        print(cost_line(f"ebbxt {arguments.command}", started), flush=True)


if __name__ == "__main__":
    sys.exit(main())
