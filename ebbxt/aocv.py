import json
import shutil
from dataclasses import dataclass
from pathlib import Path

from ebbxt import characterise, files, kit, liberty, measure, raw, spice, statistics, tables, variation
from ebbxt.characterise import Draw, Target
from ebbxt.project import Project
from ebbxt.variation import Plan, VariationError

DEPTHS = (1, 2, 4, 8, 16)
PLAYBACK_DEPTHS = (3, 6, 12)
DERATE_SIGMAS = 3.0
EDGES = ("rise", "fall")
SETS = {"aocv_table": DEPTHS, "aocv_playback": PLAYBACK_DEPTHS}


@dataclass
class Chains:
    target: Target
    input_transition: float
    stage_delay: float
    stage_transition: float


@dataclass
class ChainRun:
    chains: Chains
    set_name: str
    depths: tuple[int, ...]
    draw: Draw
    doubling: int
    gap: float
    rise_start: float
    fall_start: float
    stop: float
    run: spice.Run


def aocv_path(build: Path, corner: str, cell: str) -> Path:
    return variation.folder(build, corner) / f"{cell}.aocv.json"


def chain_setup(project: Project, corner: str, cell: str, build: Path) -> Chains:
    # one stage driving its own input, by the nominal tables at their first transition
    path = variation.nominal_library(build, corner)
    view = liberty.cell_view(variation.nominal_cell(liberty.read(path), cell, path))
    arc = view.arcs[0]
    pin = view.inputs[0]
    load = max(pin.rise_capacitance, pin.fall_capacitance)
    slew = arc.index_1[0]
    found = {name: tables.bilinear(arc.index_1, arc.index_2, arc.tables[name], slew, load) for name in variation.TABLES}
    target = characterise.build_targets(project, [cell], [corner], build)[0]
    target.folder = variation.runs_folder(build, corner, cell) / "aocv"
    return Chains(
        target, slew, max(found["cell_rise"], found["cell_fall"]), max(found["rise_transition"], found["fall_transition"])
    )


def ramp(chains: Chains) -> float:
    thresholds = chains.target.thresholds
    return chains.input_transition / min(thresholds.slew_span_rise, thresholds.slew_span_fall)


def first_gap(chains: Chains, depths: tuple[int, ...]) -> float:
    thresholds = chains.target.thresholds
    edge = chains.stage_transition / min(thresholds.slew_span_rise, thresholds.slew_span_fall)
    return spice.GAP_FACTOR * ((max(depths) + 2) * chains.stage_delay + edge) + spice.GAP_MARGIN_NS


def chain_run(chains: Chains, set_name: str, depths: tuple[int, ...], draw: Draw, doubling: int = 0) -> ChainRun:
    target = chains.target
    gap = first_gap(chains, depths) * 2**doubling
    cell, corner = target.cell, target.corner
    pin = cell.inputs[0]
    swing = cell.swing(pin, corner)
    thresholds = target.thresholds
    input_ramp = ramp(chains)
    edge = chains.stage_transition / min(thresholds.slew_span_rise, thresholds.slew_span_fall)
    step = min(min(input_ramp, edge) / spice.RAMP_STEPS, gap / spice.SETTLE_STEPS)
    rise_start = characterise.LEAD_NS
    fall_start = rise_start + input_ramp + gap
    stop = fall_start + input_ramp + gap

    # a chain per depth between a shaping stage and a load stage
    lines, vectors = [], []
    for depth in depths:
        source = f"in_{depth}"
        lines.append(
            f"V{source} {source} 0 PWL(0 0 {rise_start:.12g}n 0 {rise_start + input_ramp:.12g}n {swing:g} "
            f"{fall_start:.12g}n {swing:g} {fall_start + input_ramp:.12g}n 0)"
        )
        previous = source
        for stage in range(depth + 2):
            node = f"n_{depth}_{stage}"
            nodes = {pin: previous, cell.output: node}
            ports = [nodes.get(port) or cell.supplies[port] for port in cell.ports]
            lines.append(f"X{depth}_{stage} {' '.join(ports)} {cell.name}")
            previous = node
        vectors += [f"v(n_{depth}_0)", f"v(n_{depth}_{depth})"]

    name = f"{set_name}/sample_{draw.sample:04d}" + (f"_x{2**doubling}" if doubling else "")
    deck = spice.render(
        "arc_mismatch.sp",
        cell=cell.name,
        corner=corner.name,
        what=f"chains of depth {', '.join(str(depth) for depth in depths)}",
        sample=draw.sample,
        seed=draw.seed,
        models=spice.models_block(target.kit_name, corner, [target.netlist or kit.netlist(target.kit_name, cell.library)], True),
        options=spice.options_line(target.options),
        temp=f"{corner.temp:g}",
        supplies="\n".join(cell.supply_sources(corner)),
        instances="\n".join(lines),
        **spice.transient(step, stop),
        vectors=" ".join(vectors),
    )
    run = spice.Run(f"{target.key}/{name}", target.folder / name, deck, stop * 1e-9)
    return ChainRun(chains, set_name, depths, draw, doubling, gap, rise_start, fall_start, stop, run)


def chain_delays(chain: ChainRun, plots: list[raw.Plot]) -> dict:
    target = chain.chains.target
    cell, thresholds = target.cell, target.thresholds
    swing = cell.swing(cell.output, target.corner)
    positive = cell.arcs[0].sense == "positive_unate"
    plot = plots[-1]
    time = plot.time * 1e9
    delays = {}
    for depth in chain.depths:
        first, last = plot[f"v(n_{depth}_0)"], plot[f"v(n_{depth}_{depth})"]
        found = {}
        for start, end, source_rising in ((chain.rise_start, chain.fall_start, True), (chain.fall_start, chain.stop, False)):
            rising = source_rising == positive
            output_rising = rising if positive or depth % 2 == 0 else not rising
            level = swing if output_rising else 0.0
            measure.require_settled(time, last, level, spice.SETTLE_SHARE * swing, end, f"n_{depth}_{depth}")
            found["rise" if rising else "fall"] = measure.delay(
                time, first, last, swing, swing, rising, output_rising, thresholds, start, end
            )
        delays[depth] = found
    return delays


def measured(chain: ChainRun) -> tuple[ChainRun, dict]:
    # double the gap of a sample whose chains have not settled, with the same draw
    while True:
        plots = spice.execute(chain.run, chain.chains.target.kit_name)
        (chain.run.folder / variation.RAW).unlink(missing_ok=True)
        try:
            return chain, chain_delays(chain, plots)
        except measure.NotSettledError as error:
            if chain.doubling == spice.PROBE_DOUBLINGS:
                raise VariationError(f"{chain.run.folder}: {error}") from None
            chain = chain_run(chain.chains, chain.set_name, chain.depths, chain.draw, chain.doubling + 1)
        except (measure.MeasureError, raw.RawError) as error:
            raise VariationError(f"{chain.run.folder}: {error}") from None


def worse(rise: tuple[float, float], fall: tuple[float, float]) -> tuple[str, tuple[float, float]]:
    # the larger derate, with its error
    return ("rise", rise) if rise[0] >= fall[0] else ("fall", fall)


def spreads(samples: dict, depths: tuple[int, ...], count: int, where: str) -> dict:
    if sorted(samples) != list(range(count)):
        raise VariationError(f"{where}: {count} samples expected, {len(samples)} measured")
    found = {}
    for depth in depths:
        for edge in EDGES:
            values = [samples[sample]["delays"][depth][edge] for sample in range(count)]
            found[(depth, edge)] = statistics.spread(values, f"{where} depth {depth} {edge}")
    return found


def derate_figures(figures: statistics.Spread, shape: statistics.Shape | None = None) -> dict:
    value, error = statistics.derate(figures, DERATE_SIGMAS, shape)
    used = shape or figures.shape
    return {
        "mean_ns": figures.mean, "sigma_ns": figures.sigma, "skewness": used.skewness, "kurtosis": used.kurtosis,
        "derate": value, "error": error,
    }


def played_back(table: dict, playback: dict, depth: int, edge: str, times: float) -> dict:
    # the table's two depths either side and the playback, with the shape of all three
    upper = next(item for item in DEPTHS if item >= depth)
    lower = DEPTHS[DEPTHS.index(upper) - 1]
    shape = statistics.pooled([table[(lower, edge)], table[(upper, edge)], playback[(depth, edge)]], same_scale=False)
    errors = [derate_figures(table[(item, edge)], shape)["error"] for item in DEPTHS]
    values = [derate_figures(table[(item, edge)])["derate"] for item in DEPTHS]
    expected, expected_error = statistics.interpolate_depth(DEPTHS, values, errors, depth)
    measured = derate_figures(playback[(depth, edge)], shape)
    compared = statistics.compare(measured["derate"], measured["error"], expected, expected_error, times)
    return {
        "depth": depth, "edge": edge, "measured": compared.first, "measured_error": measured["error"],
        "table": expected, "table_error": expected_error, "kurtosis": shape.kurtosis, "difference": compared.difference,
        "combined_error": compared.combined_error, "multiple": times, "bound": compared.bound,
        "share_of_bound": compared.share_of_bound, "passed": compared.passed,
    }


def build(project: Project, plan: Plan, build_folder: Path, workers: int | None) -> list[dict]:
    # every sample of every cell and corner in one batch
    setups, runs = [], []
    for corner in plan.corners:
        for cell in plan.aocv_cells:
            chains = chain_setup(project, corner, cell, build_folder)
            shutil.rmtree(chains.target.folder, ignore_errors=True)
            setups.append(chains)
            for set_name, depths in SETS.items():
                for sample in range(plan.samples):
                    runs.append(chain_run(chains, set_name, depths, Draw(sample, plan.seeds[set_name] + sample)))
    results, failures = variation.run_jobs(runs, measured, workers, "AOCV chains")
    for chain, message in failures:
        if chain.chains.target.miss is None:
            chain.chains.target.miss = message
    gathered = {}
    for chain, delays in results:
        gathered.setdefault(id(chain.chains), {}).setdefault(chain.set_name, {})[chain.draw.sample] = {
            "sample": chain.draw.sample, "seed": chain.draw.seed, "run": str(chain.run.folder.relative_to(build_folder)), "delays": delays,
        }
    records = []
    for chains in setups:
        target = chains.target
        records.append({
            "cell": target.cell.name, "corner": target.corner.name, "plan": plan.name, "samples": plan.samples,
            "seeds": {name: [plan.seed_range(name).start, plan.seed_range(name).stop - 1] for name in SETS},
            "runs": str(target.folder.relative_to(build_folder)), "input_transition_ns": chains.input_transition,
            "derate_sigmas": DERATE_SIGMAS, "depths": list(DEPTHS), "playback_depths": list(PLAYBACK_DEPTHS),
            "run_miss": target.miss, "sample_runs": stored(gathered.get(id(chains), {})),
        })
    return judge(records, build_folder)


def stored(gathered: dict) -> dict:
    return {
        set_name: [
            {**entry, "delays": [{"depth": depth, **edges} for depth, edges in sorted(entry["delays"].items())]}
            for _, entry in sorted(samples.items())
        ]
        for set_name, samples in sorted(gathered.items())
    }


def sample_delays(record: dict, set_name: str) -> dict:
    try:
        return {
            entry["sample"]: {"delays": {item["depth"]: {edge: item[edge] for edge in EDGES} for item in entry["delays"]}}
            for entry in record["sample_runs"].get(set_name, [])
        }
    except (KeyError, TypeError, AttributeError) as error:
        raise VariationError(f"{record['cell']}/{record['corner']}: a stored sample is garbled ({error!r})") from None


def judge(records: list[dict], build: Path) -> list[dict]:
    # the table of each cell from its stored delays, then its playback at one multiple for the run
    found, misses = {}, {}
    for index, record in enumerate(records):
        # a run that failed, named when the chains ran; its samples are short, so a stored result without it judges alike
        misses[index] = record.get("run_miss")
        if misses[index] is None:
            where = f"{record['cell']}/{record['corner']}"
            try:
                found[index] = {
                    set_name: spreads(sample_delays(record, set_name), depths, record["samples"], f"{where} {set_name}")
                    for set_name, depths in SETS.items()
                }
            except (VariationError, statistics.StatisticsError) as error:
                misses[index] = str(error)
    count = len(found) * len(PLAYBACK_DEPTHS) * len(EDGES)
    times = statistics.multiple(count) if count else None
    results = [judged(record, found.get(index), misses[index], times, count) for index, record in enumerate(records)]
    for result in results:
        path = aocv_path(build, result["corner"], result["cell"])
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(result, indent=1) + "\n")
    for corner in sorted({result["corner"] for result in results}):
        write_tables(build, corner, [result for result in results if result["corner"] == corner])
    return results


def judged(record: dict, found: dict | None, miss: str | None, times: float | None, count: int) -> dict:
    keep = ("cell", "corner", "plan", "samples", "seeds", "runs", "input_transition_ns", "derate_sigmas", "depths", "playback_depths")
    result = {key: record[key] for key in keep}
    result["run_miss"] = record.get("run_miss")
    if found is not None and miss is None:
        table = found["aocv_table"]
        derates = {edge: [{"depth": depth, **derate_figures(table[(depth, edge)])} for depth in DEPTHS] for edge in EDGES}
        picked = [worse(*((derates[edge][index]["derate"], derates[edge][index]["error"]) for edge in EDGES)) for index in range(len(DEPTHS))]
        result["derates"] = derates
        result["table"] = [{"depth": depth, "edge": edge, "derate": value, "error": error} for depth, (edge, (value, error)) in zip(DEPTHS, picked)]
        playback = [played_back(table, found["aocv_playback"], depth, edge, times) for depth in PLAYBACK_DEPTHS for edge in EDGES]
        missed = [entry for entry in playback if not entry["passed"]]
        if missed:
            worst = statistics.nearest(missed)
            miss = (
                f"{len(missed)} of {len(playback)} played-back derates differ from the table past the bound; the worst, depth "
                f"{worst['depth']} {worst['edge']}, measured {worst['measured']:.5f} against {worst['table']:.5f}, "
                f"{worst['share_of_bound']:.2f} of the bound"
            )
        result.update(playback=playback, comparisons_in_run=count, multiple=times)
    result["written"] = miss is None
    result["miss"] = miss
    result["sample_runs"] = record["sample_runs"]
    return result


def rejudge(build: Path, corners: list[str]) -> list[dict]:
    # the tables and playback again from the delays that the chain runs stored, without ngspice
    records = []
    for corner in corners:
        for path in sorted(variation.folder(build, corner).glob("*.aocv.json")):
            records.append(files.read_json(path, "AOCV result", VariationError, "variation --full"))
    if not records:
        raise VariationError(f"no AOCV result under {build / 'variation'} at {', '.join(corners)}; run ebbxt variation --full first")
    try:
        return judge(records, build)
    except KeyError as error:
        raise VariationError(f"an AOCV result lacks {error}") from None


def table_text(library: str, result: dict) -> str:
    lines = [
        "version: 1.0",
        "object_type: lib_cell",
        "rf_type: rise fall",
        "delay_type: cell",
        "derate_type: late",
        "path_type: clock data",
        f"object_spec: {library}/{result['cell']}",
        f"depth: {' '.join(str(entry['depth']) for entry in result['table'])}",
        f"table: {' '.join(format(entry['derate'], '.5f') for entry in result['table'])}",
    ]
    return "\n".join(lines) + "\n"


def write_tables(build: Path, corner: str, results: list[dict]) -> Path | None:
    path = variation.aocv_path(build, corner)
    written = [result for result in results if result["written"]]
    if not written:
        path.unlink(missing_ok=True)
        return None
    library = f"{characterise.LIBRARY_NAMES[variation.CORE]}_{corner}"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(table_text(library, result) for result in written))
    return path


def print_result(result: dict):
    where = f"{result['cell']}/{result['corner']}"
    if result["miss"] is not None:
        return
    table = " ".join(f"{entry['derate']:.4f}" for entry in result["table"])
    print(f"AOCV {where}: derate at depths {' '.join(str(depth) for depth in DEPTHS)}: {table}")
    for entry in result["playback"]:
        print(
            f"AOCV playback {where} depth {entry['depth']} {entry['edge']}: measured {entry['measured']:.5f}, table "
            f"{entry['table']:.5f}, {entry['share_of_bound']:.2f} of a bound of {entry['bound']:.5f}"
        )
