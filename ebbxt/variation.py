import json
import shutil
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from ebbxt import characterise, cells, files, liberty, measure, raw, spice, statistics
from ebbxt.characterise import ArcRun, Draw, Target
from ebbxt.kit import Corner
from ebbxt.project import Project

PLANS = "variation.toml"
PLAN_KEYS = {"cells", "corners", "samples", "index_points", "aocv_cells"}
SEED_SETS = ("first", "second", "aocv_table", "aocv_playback", "draw_check")
TABLES = characterise.TABLES
CORE = "sg13g2_stdcell"
RAW = "out.raw"

# the device whose current shows a live draw: the kit's smallest sg13_lv_nmos, whose offsets are the largest
PROBE_DEVICE = "sg13_lv_nmos"
PROBE_GEOMETRY = "w=0.15u l=0.13u ng=1 m=1"
PROBE_STOP_NS = 1.0
PROBE_STEP_NS = 0.1


class VariationError(Exception):
    pass


@dataclass(frozen=True)
class Plan:
    name: str
    cells: list[str]
    corners: list[str]
    samples: int
    index_points: int | None
    aocv_cells: list[str]
    seeds: dict[str, int]

    def seed_range(self, name: str) -> range:
        count = 2 if name == "draw_check" else self.samples
        return range(self.seeds[name], self.seeds[name] + count)


def names_list(value, key: str, where: str) -> list[str]:
    if not isinstance(value, list) or not all(isinstance(item, str) and item for item in value):
        raise VariationError(f"{where}: {key} must be a list of names")
    return list(value)


def whole(value, key: str, where: str, least: int) -> int:
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise VariationError(f"{where}: {key} must be a whole number of at least {least}, not {value!r}")
    return value


def load_plan(root, full: bool) -> Plan:
    path = Path(root) / PLANS
    if not path.is_file():
        raise VariationError(f"{path}: no such file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise VariationError(f"{path}: {error}") from None
    name = "full" if full else "sample"
    entry = data.get(name)
    where = f"{path} [{name}]"
    if not isinstance(entry, dict):
        raise VariationError(f"{path}: no table [{name}]")
    unknown = sorted(set(entry) - PLAN_KEYS)
    if unknown:
        raise VariationError(f"{where}: unknown keys {unknown}")
    for key in ("cells", "corners", "samples"):
        if key not in entry:
            raise VariationError(f"{where}: missing key {key}")
    index_points = entry.get("index_points")
    plan = Plan(
        name,
        names_list(entry["cells"], "cells", where),
        names_list(entry["corners"], "corners", where),
        whole(entry["samples"], "samples", where, 3),
        None if index_points is None else whole(index_points, "index_points", where, 2),
        names_list(entry.get("aocv_cells", []), "aocv_cells", where),
        read_seeds(data.get("seeds"), path),
    )
    if not plan.cells or not plan.corners:
        raise VariationError(f"{where}: cells and corners must not be empty")
    strangers = [name for name in plan.aocv_cells if name not in plan.cells]
    if strangers:
        raise VariationError(f"{where}: aocv_cells {strangers} are not among its cells")

    # every seed range apart, so that no two sets draw the same devices
    ranges = sorted(((plan.seed_range(key), key) for key in SEED_SETS), key=lambda item: item[0].start)
    for (lower, lower_name), (upper, upper_name) in zip(ranges, ranges[1:]):
        if upper.start < lower.stop:
            raise VariationError(
                f"{path}: seeds of {lower_name} ({lower.start} to {lower.stop - 1}) and {upper_name} "
                f"({upper.start} to {upper.stop - 1}) overlap at {plan.samples} samples"
            )
    return plan


def read_seeds(entry, path: Path) -> dict[str, int]:
    if not isinstance(entry, dict):
        raise VariationError(f"{path}: no table [seeds]")
    unknown = sorted(set(entry) - set(SEED_SETS))
    missing = [key for key in SEED_SETS if key not in entry]
    if unknown or missing:
        raise VariationError(f"{path} [seeds]: unknown keys {unknown}, missing keys {missing}")
    return {key: whole(entry[key], key, f"{path} [seeds]", 1) for key in SEED_SETS}


def folder(build: Path, corner: str) -> Path:
    return build / "variation" / corner


def runs_folder(build: Path, corner: str, cell: str) -> Path:
    return build / "runs" / "variation" / corner / cell


def pocv_path(build: Path, corner: str, cell: str) -> Path:
    return folder(build, corner) / f"{cell}.pocv.json"


def nominal_library(build: Path, corner: str) -> Path:
    path = characterise.library_path(build, CORE, corner)
    if not path.is_file():
        raise VariationError(f"{path}: no nominal library; run ebbxt characterise first")
    return path


# draw check


def probe_deck(project: Project, corner: Corner, draw: Draw) -> str:
    return spice.render(
        "arc_mismatch.sp",
        cell=PROBE_DEVICE,
        corner=corner.name,
        what="draw check of one device",
        sample=draw.sample,
        seed=draw.seed,
        models=spice.models_block(project.kit, corner, [], True),
        options=spice.options_line(project.spice_options),
        temp=f"{corner.temp:g}",
        supplies=f"Vdrain drain 0 {corner.vdd:g}\nVgate gate 0 {corner.vdd:g}",
        instances=f"Xdevice drain gate 0 0 {PROBE_DEVICE} {PROBE_GEOMETRY}",
        **spice.transient(PROBE_STEP_NS, PROBE_STOP_NS),
        vectors="i(vdrain)",
    )


def draw_check(project: Project, corner: Corner, base: int, build: Path) -> dict:
    # two samples, then the first again in a folder of its own
    checks = {}
    for name, draw in (("sample_0", Draw(0, base)), ("sample_1", Draw(1, base + 1)), ("sample_0_again", Draw(0, base))):
        where = runs_folder(build, corner.name, "draw_check") / name
        run = spice.Run(f"draw check at {corner.name}/{name}", where, probe_deck(project, corner, draw), PROBE_STOP_NS * 1e-9)
        try:
            current = float(spice.execute(run, project.kit)[-1]["i(vdrain)"][-1])
        except (spice.SpiceError, raw.RawError) as error:
            raise VariationError(f"draw check at {corner.name}: {error}") from None
        checks[name] = {"seed": draw.seed, "run": str(where.relative_to(build)), "current_a": current}

    # a live draw differs between samples and repeats exactly
    first, second, again = (checks[name] for name in ("sample_0", "sample_1", "sample_0_again"))
    if first["current_a"] == second["current_a"]:
        raise VariationError(
            f"draw check at {corner.name}: the mismatch draw is not live; {PROBE_DEVICE} carries {first['current_a']!r} A "
            f"in sample 0 (seed {first['seed']}) and in sample 1 (seed {second['seed']}), so every sigma would be zero "
            f"({first['run']}, {second['run']})"
        )
    if first["current_a"] != again["current_a"]:
        raise VariationError(
            f"draw check at {corner.name}: the mismatch draw does not repeat; sample 0 (seed {first['seed']}) gave "
            f"{first['current_a']!r} A and its rerun {again['current_a']!r} A ({first['run']}, {again['run']})"
        )
    return {"corner": corner.name, "device": f"{PROBE_DEVICE} {PROBE_GEOMETRY}", "runs": checks}


# drawn decks


def measured(arc: ArcRun, kit_name: str) -> tuple[ArcRun, dict]:
    # remove each raw file once it is read, because the deck beside it repeats its draw
    while True:
        plots = spice.execute(arc.run, kit_name)
        (arc.run.folder / RAW).unlink(missing_ok=True)
        try:
            found = characterise.measure_run(arc, plots)
        except measure.NotSettledError as error:
            wider = characterise.widened(arc)
            if wider is None:
                raise VariationError(f"{arc.run.folder}: {error}") from None
            arc = wider
            continue
        except (measure.MeasureError, raw.RawError) as error:
            raise VariationError(f"{arc.run.folder}: {error}") from None

        # keep a sample's figures only where its step resolves the fastest output edge it produced
        edge = characterise.fastest_edge(arc.target, found)
        if not characterise.unresolved(arc, edge):
            return arc, found
        finer = characterise.finer(arc, edge)
        if finer is None:
            raise VariationError(characterise.unresolved_message(arc, edge))
        arc = finer


def run_jobs(jobs: list, work, workers: int | None, label: str) -> tuple[list, list[tuple[object, str]]]:
    results, failures = [], []
    total = len(jobs)
    step = max(1, total // 10)
    with ThreadPoolExecutor(max_workers=workers or spice.worker_count()) as pool:
        futures = {pool.submit(work, job): job for job in jobs}
        for done, future in enumerate(as_completed(futures), start=1):
            try:
                results.append(future.result())
            except (spice.SpiceError, VariationError) as error:
                failures.append((futures[future], str(error)))
            if done % step == 0 or done == total:
                print(f"{label}: {done}/{total} ngspice runs, {len(failures)} failed", file=sys.stderr, flush=True)
    return results, failures


# POCV


def spaced(axis: list[float], count: int | None) -> list[float]:
    # the first and last points and others evenly between them by position
    if count is None:
        return list(axis)
    if count > len(axis):
        raise VariationError(f"{count} index points asked of an index of {len(axis)}")
    return sorted({axis[round(i * (len(axis) - 1) / (count - 1))] for i in range(count)})


def nominal_cell(library: liberty.Group, cell: str, path: Path) -> liberty.Group:
    try:
        return library.child("cell", cell)
    except liberty.LibertyError:
        raise VariationError(f"{path}: the nominal library holds no {cell}") from None


def pocv_targets(project: Project, plan: Plan, build: Path) -> list[Target]:
    targets = []
    for corner in plan.corners:
        path = nominal_library(build, corner)
        library = liberty.read(path)
        for target in characterise.build_targets(project, plan.cells, [corner], build):
            view = liberty.cell_view(nominal_cell(library, target.cell.name, path))
            arc = view.arcs[0]
            target.slews, target.loads = spaced(arc.index_1, plan.index_points), spaced(arc.index_2, plan.index_points)
            target.folder = runs_folder(build, corner, target.cell.name)
            targets.append(target)
    return targets


def sample_runs(target: Target, set_name: str, base: int, samples: int) -> list[ArcRun]:
    arcs = []
    for sample in range(samples):
        draw = Draw(sample, base + sample)
        for index, slew in enumerate(target.slews):
            arcs += characterise.window_runs(target, slew, target.loads, f"{set_name}/sample_{sample:04d}/slew_{index}", draw)
    return arcs


def pocv_samples(project: Project, plan: Plan, targets: list[Target], build: Path, workers: int | None) -> dict:
    # one deck a sample and input transition, each with the seed of its sample
    arcs = []
    for target in targets:
        if target.active:
            for set_name in ("first", "second"):
                arcs += sample_runs(target, set_name, plan.seeds[set_name], plan.samples)
    results, failures = run_jobs(arcs, lambda arc: measured(arc, project.kit), workers, "POCV samples")
    for arc, message in failures:
        if arc.target.miss is None:
            arc.target.miss = message

    # values of each sample by its set, in sample order
    gathered = {}
    for arc, values in results:
        set_name = arc.run.folder.relative_to(arc.target.folder).parts[0]
        entry = gathered.setdefault(id(arc.target), {}).setdefault(set_name, {}).setdefault(
            arc.draw.sample, {"sample": arc.draw.sample, "seed": arc.draw.seed, "values": {}, "runs": {}}
        )
        entry["values"].update(values)
        entry["runs"].update({point: str(arc.run.folder.relative_to(build)) for point in values})
    return gathered


def point_values(entries: dict, point: tuple[float, float], table: str, samples: int) -> list[float]:
    if sorted(entries) != list(range(samples)):
        raise VariationError(f"{samples} samples expected, {len(entries)} measured")
    return [entries[sample]["values"][point][table] for sample in range(samples)]


def pocv_spreads(target: Target, gathered: dict, samples: int) -> dict:
    spreads = {}
    for set_name in ("first", "second"):
        entries = gathered.get(set_name, {})
        for table in TABLES:
            for slew in target.slews:
                for load in target.loads:
                    what = f"{target.key} {table} at {slew:g} ns and {load:g} pF, {set_name} set"
                    values = point_values(entries, (slew, load), table, samples)
                    spreads[(set_name, table, slew, load)] = statistics.spread(values, what)
    return spreads


def sample_record(entry: dict) -> dict:
    points = [
        {"slew": point[0], "load": point[1], "run": entry["runs"][point], **figures} for point, figures in sorted(entry["values"].items())
    ]
    return {"sample": entry["sample"], "seed": entry["seed"], "points": points}


def pocv(project: Project, plan: Plan, build: Path, workers: int | None) -> list[dict]:
    targets = pocv_targets(project, plan, build)
    for target in targets:
        shutil.rmtree(target.folder, ignore_errors=True)
    characterise.probe(targets, workers)
    gathered = pocv_samples(project, plan, targets, build, workers)

    # spreads of both sets, then every sigma against its second estimate at one multiple for the whole run
    spreads = {}
    for target in targets:
        if target.active:
            try:
                spreads[id(target)] = pocv_spreads(target, gathered.get(id(target), {}), plan.samples)
            except (VariationError, statistics.StatisticsError, KeyError) as error:
                target.miss = f"{target.key}: {error}"
    count = sum(len(TABLES) * len(target.slews) * len(target.loads) for target in targets if id(target) in spreads and target.active)
    times = statistics.multiple(count) if count else None
    results = []
    for target in targets:
        result = pocv_result(target, plan, spreads.get(id(target)), times, count, gathered.get(id(target), {}), build)
        path = pocv_path(build, target.corner.name, target.cell.name)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(result, indent=1, default=float) + "\n")
        results.append(result)
    return results


def pocv_result(target: Target, plan: Plan, spreads: dict | None, times: float | None, count: int, gathered: dict, build: Path) -> dict:
    result = {
        "cell": target.cell.name, "corner": target.corner.name, "plan": plan.name, "samples": plan.samples,
        "seeds": {name: [plan.seed_range(name).start, plan.seed_range(name).stop - 1] for name in ("first", "second")},
        "runs": str(target.folder.relative_to(build)), "index_1": target.slews, "index_2": target.loads,
    }
    if spreads is not None and target.active:
        tables, comparisons = {}, []
        for table in TABLES:
            grid = {key: [] for key in ("sigma", "sigma_error", "mean", "second_sigma", "second_sigma_error", "kurtosis")}
            for slew in target.slews:
                rows = {key: [] for key in grid}
                for load in target.loads:
                    # both sets' errors with the kurtosis of both
                    first, second = spreads[("first", table, slew, load)], spreads[("second", table, slew, load)]
                    shape = statistics.pooled([first, second], same_scale=True)
                    first_error, second_error = first.sigma_error(shape), second.sigma_error(shape)
                    figures = (first.sigma, first_error, first.mean, second.sigma, second_error, shape.kurtosis)
                    for key, value in zip(grid, figures):
                        rows[key].append(value)
                    compared = statistics.compare(first.sigma, first_error, second.sigma, second_error, times)
                    comparisons.append({
                        "table": table, "slew": slew, "load": load, "first": first.sigma, "second": second.sigma,
                        "difference": compared.difference, "combined_error": compared.combined_error,
                        "multiple": times, "bound": compared.bound, "share_of_bound": compared.share_of_bound,
                        "passed": compared.passed,
                    })
                for key in grid:
                    grid[key].append(rows[key])
            tables[table] = grid
        missed = [entry for entry in comparisons if not entry["passed"]]
        if missed:
            worst = statistics.nearest(missed)
            target.miss = (
                f"{len(missed)} of {len(comparisons)} sigmas differ from the second Monte Carlo past the bound; the worst, "
                f"{worst['table']} at {worst['slew']:g} ns and {worst['load']:g} pF, is {worst['first']:.6g} against "
                f"{worst['second']:.6g} ns, {worst['share_of_bound']:.2f} of the bound"
            )
        result.update(tables=tables, comparisons=comparisons, comparisons_in_run=count, multiple=times)
    result["written"] = target.miss is None
    result["miss"] = target.miss
    result["sample_runs"] = {
        set_name: [sample_record(entry) for _, entry in sorted(entries.items())] for set_name, entries in sorted(gathered.items())
    }
    return result


def read_pocv(path: Path) -> dict:
    return files.read_json(path, "POCV result", VariationError, "variation")


def pocv_results(build: Path, corner: str) -> list[dict]:
    return [read_pocv(path) for path in sorted(folder(build, corner).glob("*.pocv.json"))]


def corner_outputs(build: Path, corner: str) -> list[Path]:
    # every result of the corner, also of cells that this run leaves out, so that no library mixes two runs
    found = sorted(folder(build, corner).glob("*.json")) if folder(build, corner).is_dir() else []
    return found + [pocv_library_path(build, corner), aocv_path(build, corner)]


def pocv_library_path(build: Path, corner: str) -> Path:
    return build / "lib" / corner / "pocv" / f"{characterise.LIBRARY_NAMES[CORE]}_{corner}.lib"


def aocv_path(build: Path, corner: str) -> Path:
    return build / "lib" / corner / "aocv" / f"{characterise.LIBRARY_NAMES[CORE]}_{corner}.aocv"


POCV_COMMENT = "NLDM tables and POCV sigma tables from ngspice runs of the kit netlists, written by ebbxt variation; do not edit"


def sigma_arc(arc: liberty.TimingArc, result: dict) -> liberty.TimingArc:
    sigmas = {}
    for table in TABLES:
        grid = result["tables"][table]["sigma"]
        sigmas[table] = liberty.SigmaTable(list(result["index_1"]), list(result["index_2"]), grid)
    missing = [value for value in result["index_1"] if value not in arc.index_1]
    missing += [value for value in result["index_2"] if value not in arc.index_2]
    if missing:
        raise VariationError(f"{result['cell']}/{result['corner']}: sigma index points {missing} are not in the nominal library's index")
    return liberty.TimingArc(arc.related_pin, arc.sense, arc.index_1, arc.index_2, arc.tables, sigmas)


def write_pocv_library(build: Path, corner: str) -> Path | None:
    path = pocv_library_path(build, corner)
    written = [result for result in pocv_results(build, corner) if result.get("written")]
    if not written:
        path.unlink(missing_ok=True)
        return None
    source = nominal_library(build, corner)
    library = liberty.read(source)
    views = []
    for result in written:
        view = liberty.cell_view(nominal_cell(library, result["cell"], source))
        if len(view.arcs) != 1:
            raise VariationError(f"{result['cell']}: POCV tables are written for cells of one arc")
        view.arcs = [sigma_arc(view.arcs[0], result)]
        views.append(view)
    liberty.write(path, f"{library.name}_pocv", library, views, POCV_COMMENT)
    return path


def cell_list(project: Project, plan: Plan, cells_given: list[str] | None, corners_given: list[str] | None) -> Plan:
    chosen_cells = plan.cells if cells_given is None else cells_given
    chosen_corners = plan.corners if corners_given is None else corners_given
    for name in chosen_cells:
        if name not in plan.cells:
            raise VariationError(f"cell {name} is not in the {plan.name} plan ({', '.join(plan.cells)})")
        if cells.library_of(name) != CORE:
            raise VariationError(f"cell {name} is not a core cell")
    for name in chosen_corners:
        if name not in plan.corners:
            raise VariationError(f"corner {name} is not in the {plan.name} plan ({', '.join(plan.corners)})")
        project.corner(name)
    return Plan(
        plan.name, list(chosen_cells), list(chosen_corners), plan.samples, plan.index_points,
        [name for name in plan.aocv_cells if name in chosen_cells], plan.seeds,
    )
