import json
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ebbxt import cells, comparison, kit, liberty, measure, netlists, raw, spice, tables
from ebbxt.cells import Cell
from ebbxt.kit import Corner, Thresholds
from ebbxt.project import EXTRACTED_CONFIGURATION, STUDY, Project

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
LEAD_NS = 0.02
REFINE_SHARE = 0.5
MAX_POINTS = 24
# take this share of the fastest output edge that the probes and the points already known bound from below,
# because the output transitions do not grow quite linearly or monotonically with input transition and load
ESTIMATE_SHARE = 0.8
# run a deck whose step does not resolve its own fastest output edge again at this share of the step that edge
# asks for, because a coarse step measures an edge long; a deck still unresolved after this many runs is a miss
RESOLVE_SHARE = 0.8
RESOLVE_RUNS = 3
# an ngspice run's start (loading the models and finding the operating point) costs about as much as this many
# time points of one core cell instance: about 0.5 s against 0.1 ms a point for sg13g2_buf_1 at typ
DECK_START_POINTS = 5000
# the study corner's input transitions continue the kit's index by doubling its last point up to this one, so that a
# receiver's table holds the far-node edges of a sub-threshold route
STUDY_TRANSITION_NS = 1000.0


class CharacteriseError(Exception):
    pass


@dataclass
class Target:
    cell: Cell
    corner: Corner
    thresholds: Thresholds
    kit_name: str
    options: str
    slews: list[float]
    loads: list[float]
    folder: Path
    netlist: Path | None = None
    pin: str | None = None
    ports: tuple[str, ...] | None = None
    gap: float | None = None
    settles: tuple[tuple[float, float], tuple[float, float]] | None = None
    # the fastest output edges over the whole swing: at the smallest input transition and load, at the largest
    # input transition and the smallest load, and at the smallest input transition and the largest load
    output_edge: float | None = None
    slow_edge: float | None = None
    heavy_edge: float | None = None
    known: dict = field(default_factory=dict)
    worst_between: dict = field(default_factory=dict)
    rounds: int = 0
    miss: str | None = None
    done: bool = False

    def __post_init__(self):
        if self.pin is None:
            if len(self.cell.inputs) != 1:
                raise CharacteriseError(f"{self.cell.name}: a cell with side inputs is characterised one arc at a time")
            self.pin = self.cell.inputs[0]

    @property
    def arc(self) -> cells.Arc:
        return self.cell.arc_from(self.pin)

    @property
    def cell_key(self) -> str:
        return f"{self.cell.name}/{self.corner.name}"

    @property
    def key(self) -> str:
        if len(self.cell.inputs) == 1:
            return self.cell_key
        return f"{self.cell_key}/{self.pin}"

    @property
    def active(self) -> bool:
        return not self.done and self.miss is None


@dataclass(frozen=True)
class Draw:
    sample: int
    seed: int


@dataclass
class ArcRun:
    target: Target
    slew: float
    loads: list[float]
    rise_start: float
    rise_ramp: float
    fall_start: float
    fall_ramp: float
    stop: float
    step: float
    run: spice.Run
    draw: Draw | None = None
    runs: int = 1
    inner: tuple[str, ...] = ()


def midpoints(axis):
    # round as Liberty writes them, so that a point added to the grid is the point simulated
    return [float(f"{(lower + upper) / 2:.6g}") for lower, upper in zip(axis, axis[1:])]


def check_points(axis):
    return sorted(set(axis) | set(midpoints(axis)))


def ramps(target: Target, slew: float) -> tuple[float, float]:
    return slew / target.thresholds.slew_span_rise, slew / target.thresholds.slew_span_fall


def resolving_step(edge: float, gap: float) -> float:
    # follow the output edge alone, because ngspice places a point on every corner of the straight input ramp
    return min(edge / spice.RAMP_STEPS, gap / spice.SETTLE_STEPS)


def point_edge(target: Target, values: dict) -> float:
    # the faster output edge of a point, over the whole swing
    thresholds = target.thresholds
    return min(values["rise_transition"] / thresholds.slew_span_rise, values["fall_transition"] / thresholds.slew_span_fall)


def fastest_edge(target: Target, found: dict) -> float:
    return min(point_edge(target, values) for values in found.values())


def chord(x: float, start: tuple[float, float], end: tuple[float, float]) -> float:
    (x0, y0), (x1, y1) = start, end
    if x1 <= x0:
        return y0
    share = min(max((x - x0) / (x1 - x0), 0.0), 1.0)
    return y0 + (y1 - y0) * share


def edge_estimate(target: Target, slew: float, load: float) -> float:
    # the fastest output edge at a point, from below: output edges grow with input transition and with load,
    # and more slowly than the straight lines through the probes' edges
    if target.output_edge is None:
        raise CharacteriseError(f"{target.key}: no output edge was probed, so no step can follow it")
    bounds = [target.output_edge]
    slews, loads = min(target.slews), min(target.loads)
    if target.slow_edge is not None:
        bounds.append(chord(slew, (slews, target.output_edge), (max(target.slews), target.slow_edge)))
    if target.heavy_edge is not None:
        bounds.append(chord(load, (loads, target.output_edge), (max(target.loads), target.heavy_edge)))
    bounds += [point_edge(target, values) for (known_slew, known_load), values in target.known.items() if known_slew <= slew and known_load <= load]
    return ESTIMATE_SHARE * max(bounds)


def deck_step(target: Target, slew: float, loads: list[float], gap: float) -> float:
    return resolving_step(edge_estimate(target, slew, min(loads)), gap)


def unresolved(arc: ArcRun, edge: float) -> bool:
    return arc.step > resolving_step(edge, arc.target.gap or arc.fall_start - arc.rise_start - arc.rise_ramp) * (1 + 1e-9)


def finer(arc: ArcRun, edge: float) -> ArcRun | None:
    # the same deck at a step that resolves the edge it produced, or None once its runs are spent
    if arc.runs >= RESOLVE_RUNS:
        return None
    window = arc.fall_start - arc.rise_start - arc.rise_ramp
    step = RESOLVE_SHARE * resolving_step(edge, arc.target.gap or window)
    name = re.sub(r"_s\d+$", "", str(arc.run.folder.relative_to(arc.target.folder))) + f"_s{arc.runs + 1}"
    again = arc_run(arc.target, arc.slew, arc.loads, name, window, arc.inner, step, arc.draw)
    again.runs = arc.runs + 1
    return again


def unresolved_message(arc: ArcRun, edge: float) -> str:
    return (
        f"{arc.run.name}: a maximum step of {arc.step * 1e3:.4g} ps does not resolve the fastest output edge of "
        f"{edge * 1e3:.4g} ps over the whole swing after {arc.runs} runs"
    )


def settle_step(window: float) -> float:
    return window / spice.SETTLE_STEPS


def edge_step(target: Target, slew: float) -> float:
    # follow the input ramp alone, because the output edge is still unknown; the probe's own edge then decides
    return min(ramps(target, slew)) / spice.RAMP_STEPS


def instance_vector(net: str, index: int = 0) -> str:
    return f"v(x{index}.{net.lower()})"


def arc_run(
    target: Target,
    slew: float,
    loads: list[float],
    name: str,
    gap: float,
    inner: tuple[str, ...] = (),
    step: float | None = None,
    draw: Draw | None = None,
) -> ArcRun:
    # time the two input edges
    cell, corner = target.cell, target.corner
    pin = target.pin
    swing = cell.swing(pin, corner)
    rise_ramp, fall_ramp = ramps(target, slew)
    rise_start = LEAD_NS
    fall_start = rise_start + rise_ramp + gap
    stop = fall_start + fall_ramp + gap
    if step is None:
        # keep the gap's step in a shorter window, so that a load's figures do not hang on the deck it shares
        step = deck_step(target, slew, loads, target.gap or gap)

    # one instance per load
    lines, vectors = [], []
    for j, load in enumerate(loads):
        nodes = {pin: f"{pin.lower()}_{j}", cell.output: f"{cell.output.lower()}_{j}"}
        for side, level in target.arc.sides:
            power, ground = cell.rails(side)
            nodes[side] = power if level else ground
        missing = [port for port in cell.ports if port not in nodes and port not in cell.supplies]
        if missing:
            raise CharacteriseError(f"{cell.name}: ports {missing} have no net in the arc deck")
        ports = [nodes.get(port) or cell.supplies[port] for port in target.ports or cell.ports]
        source = f"V{pin.lower()}_{j}"
        lines.append(
            f"{source} {nodes[pin]} 0 PWL(0 0 {rise_start:.12g}n 0 {rise_start + rise_ramp:.12g}n {swing:g} "
            f"{fall_start:.12g}n {swing:g} {fall_start + fall_ramp:.12g}n 0)"
        )
        lines.append(f"X{j} {' '.join(ports)} {cell.name}")
        lines.append(f"Cload_{j} {nodes[cell.output]} 0 {load:.6g}p")
        vectors += [f"v({nodes[pin]})", f"v({nodes[cell.output]})"]
        if j == 0:
            vectors.append(f"i({source.lower()})")
            vectors += [instance_vector(net) for net in inner]

    # render the arc deck, with the corner's mismatch sections and its own seed for a drawn sample
    netlist = target.netlist or kit.netlist(target.kit_name, cell.library)
    drawn = {} if draw is None else {"sample": draw.sample, "seed": draw.seed, "what": f"input transition {slew:.6g} ns"}
    deck = spice.render(
        "arc.sp" if draw is None else "arc_mismatch.sp",
        cell=cell.name,
        corner=corner.name,
        slew=f"{slew:.6g}",
        models=spice.models_block(target.kit_name, corner, [netlist], draw is not None, cell.library),
        options=spice.options_line(target.options),
        temp=f"{corner.temp:g}",
        supplies="\n".join(cell.supply_sources(corner)),
        instances="\n".join(lines),
        **spice.transient(step, stop),
        vectors=" ".join(vectors),
        **drawn,
    )
    run = spice.Run(f"{target.key}/{name}", target.folder / name, deck, stop * 1e-9)
    return ArcRun(target, slew, list(loads), rise_start, rise_ramp, fall_start, fall_ramp, stop, step, run, draw, 1, tuple(inner))


def measure_run(arc: ArcRun, plots: list[raw.Plot]) -> dict:
    target = arc.target
    cell, thresholds = target.cell, target.thresholds
    input_swing = cell.swing(target.pin, target.corner)
    output_swing = cell.swing(cell.output, target.corner)
    plot = plots[-1]
    time = plot.time * 1e9
    positive = target.arc.sense == "positive_unate"
    pin = target.pin.lower()
    tolerance = spice.SETTLE_SHARE * output_swing
    first, second = ("rise", "fall") if positive else ("fall", "rise")
    start_level = 0.0 if positive else output_swing
    swings = (input_swing, output_swing)
    results = {}
    for j, load in enumerate(arc.loads):
        output_name = f"{cell.output.lower()}_{j}"
        input_wave = plot[f"v({pin}_{j})"]
        output_wave = plot[f"v({output_name})"]

        # require settled outputs
        measure.require_settled(time, output_wave, start_level, tolerance, arc.rise_start, output_name)
        measure.require_settled(time, output_wave, output_swing - start_level, tolerance, arc.fall_start, output_name)
        measure.require_settled(time, output_wave, start_level, tolerance, arc.stop, output_name)

        # measure both edges
        first_edge = (arc.rise_start, arc.fall_start)
        second_edge = (arc.fall_start, arc.stop)
        values = {
            f"cell_{first}": measure.delay(time, input_wave, output_wave, *swings, True, positive, thresholds, *first_edge),
            f"{first}_transition": measure.slew(time, output_wave, output_swing, positive, thresholds, *first_edge),
            f"cell_{second}": measure.delay(
                time, input_wave, output_wave, *swings, False, not positive, thresholds, *second_edge
            ),
            f"{second}_transition": measure.slew(time, output_wave, output_swing, not positive, thresholds, *second_edge),
        }
        if j == 0:
            # milliamps for charge in picocoulombs
            current = plot[f"i(v{pin}_{j})"] * 1e3
            values["rise_capacitance"] = measure.capacitance(time, current, input_swing, True, 0.0, arc.fall_start)
            values["fall_capacitance"] = measure.capacitance(
                time, current, input_swing, False, arc.fall_start, arc.stop
            )
        results[(arc.slew, load)] = values
    return results


def edge_name(rising: bool) -> str:
    return "rising" if rising else "falling"


def settle_time(arc: ArcRun, plots: list[raw.Plot], index: int = 0) -> float | None:
    target = arc.target
    plot = plots[-1]
    time = plot.time * 1e9
    output = plot[f"v({target.cell.output.lower()}_{index})"]
    swing = target.cell.swing(target.cell.output, target.corner)
    positive = target.arc.sense == "positive_unate"
    tolerance = spice.SETTLE_SHARE * swing
    latest = 0.0
    for start, end, input_rising in ((arc.rise_start, arc.fall_start, True), (arc.fall_start, arc.stop, False)):
        output_rising = input_rising == positive
        level = swing if output_rising else 0.0
        inside = (time >= start) & (time <= end)
        away = np.flatnonzero(np.abs(output[inside] - level) > tolerance)
        if away.size == 0:
            raise CharacteriseError(
                f"the output never left its rail on its {edge_name(output_rising)} edge, after the input's "
                f"{edge_name(input_rising)} edge, at {arc.loads[index]:g} pF"
            )
        if abs(np.interp(end, time, output) - level) > tolerance:
            return None
        latest = max(latest, time[inside][away[-1]] - start)
    return latest


def run_batch(arcs: list[ArcRun], label: str, workers: int | None):
    if not arcs:
        return {}
    results, failures = spice.execute_all([arc.run for arc in arcs], arcs[0].target.kit_name, label, workers)
    for arc in arcs:
        if arc.run.name in failures and arc.target.miss is None:
            arc.target.miss = failures[arc.run.name]
    return results


def fastest_output_edge(arc: ArcRun, plots: list[raw.Plot], index: int = 0) -> float:
    target = arc.target
    cell, thresholds = target.cell, target.thresholds
    plot = plots[-1]
    time = plot.time * 1e9
    output = plot[f"v({cell.output.lower()}_{index})"]
    swing = cell.swing(cell.output, target.corner)
    positive = target.arc.sense == "positive_unate"
    first = measure.slew(time, output, swing, positive, thresholds, arc.rise_start, arc.fall_start)
    second = measure.slew(time, output, swing, not positive, thresholds, arc.fall_start, arc.stop)
    rise, fall = (first, second) if positive else (second, first)
    return min(rise / thresholds.slew_span_rise, fall / thresholds.slew_span_fall)


def settling_probe(targets: list[Target], workers: int | None, doublings: int = spice.PROBE_DOUBLINGS) -> list[tuple[Target, float]]:
    # step at the window alone, because only the edge probe needs the ramp's fine step, which over
    # a whole pad window costs tens of thousands of points
    gap = spice.PROBE_GAP_NS
    pending = [(target, "largest") for target in targets]
    windows = []
    for doubling in range(doublings + 1):
        arcs = []
        for target, _ in pending:
            if target.active:
                loads = [max(target.loads), min(target.loads)]
                arcs.append(arc_run(target, min(target.slews), loads, f"probe_{doubling}", gap, step=settle_step(gap)))
        results = run_batch(arcs, f"probe windows of {gap:g} ns", workers)
        pending = []
        for arc in arcs:
            if arc.run.name not in results or not arc.target.active:
                continue

            # gap and edge window
            try:
                heavy = settle_time(arc, results[arc.run.name], 0)
                light = settle_time(arc, results[arc.run.name], 1)
            except (CharacteriseError, raw.RawError) as error:
                arc.target.miss = f"{arc.run.name}: {error}"
                continue
            if heavy is None or light is None:
                pending.append((arc.target, "largest" if heavy is None else "smallest"))
                continue
            arc.target.gap = spice.GAP_FACTOR * heavy + spice.GAP_MARGIN_NS
            arc.target.settles = ((arc.loads[1], light), (arc.loads[0], heavy))
            windows.append((arc.target, spice.GAP_FACTOR * light + spice.GAP_MARGIN_NS))

            # the largest load's edge, kept only where the window's step resolves it
            try:
                heavy_edge = fastest_output_edge(arc, results[arc.run.name], 0)
            except (measure.MeasureError, raw.RawError) as error:
                arc.target.miss = f"{arc.run.name}: {error}"
                continue
            arc.target.heavy_edge = heavy_edge if arc.step * spice.RAMP_STEPS <= heavy_edge else None
        if not pending:
            return windows
        gap *= 2
    for target, load in pending:
        target.miss = f"output not settled within {gap / 2:g} ns of the input edge at the {load} load"
    return windows


def edge_probe(windows: list[tuple[Target, float]], workers: int | None, coarse: bool = False):
    # the smallest load at the smallest input transition, in the window of that load, and at the largest, in the
    # gap, because there the output may still move when the ramp ends
    arcs = []
    for target, window in windows:
        if not target.active:
            continue
        slew = min(target.slews)
        arcs.append(arc_run(target, slew, [min(target.loads)], "edge_probe", window, step=settle_step(window) if coarse else edge_step(target, slew)))
        slow = max(target.slews)
        if slow > slew:
            step = settle_step(target.gap) if coarse else min(edge_step(target, slow), settle_step(target.gap))
            arcs.append(arc_run(target, slow, [min(target.loads)], "edge_probe_slow", target.gap, step=step))

    # run each probe again at a finer step until its step resolves the edge it measures
    label = "edge probes"
    while arcs:
        results = run_batch(arcs, label, workers)
        again = []
        for arc in arcs:
            if arc.run.name not in results or not arc.target.active:
                continue
            target = arc.target
            window = arc.fall_start - arc.rise_start - arc.rise_ramp
            try:
                if settle_time(arc, results[arc.run.name]) is None:
                    target.miss = f"{arc.run.name}: output not settled within its window of {window:.4g} ns"
                    continue
                edge = fastest_output_edge(arc, results[arc.run.name])
            except (CharacteriseError, measure.MeasureError, raw.RawError) as error:
                target.miss = f"{arc.run.name}: {error}"
                continue
            if unresolved(arc, edge):
                finer_arc = finer(arc, edge)
                if finer_arc is None:
                    target.miss = unresolved_message(arc, edge)
                else:
                    again.append(finer_arc)
            elif arc.slew == min(target.slews):
                target.output_edge = edge
            else:
                target.slow_edge = edge
        arcs, label = again, "edge probes, finer steps"


def probe(targets: list[Target], workers: int | None):
    edge_probe(settling_probe(targets, workers), workers)


def study_cells(project: Project, names: list[str]) -> dict[str, str]:
    # the reason each cell cannot run at the study corner, by cell
    tables = project.kit_corner(STUDY)
    refused = {}
    for name in names:
        cell = cells.describe(project.kit, name, tables)
        if cell.library != "sg13g2_stdcell":
            refused[name] = "an I/O cell needs iovdd, and its hv stages do not switch at the study supply"
        elif len(cell.inputs) != 1:
            refused[name] = "a cell with side inputs gets no stage table"
    return refused


def study_transitions(index: list[float]) -> list[float]:
    found = list(index)
    while found[-1] < STUDY_TRANSITION_NS:
        found.append(float(f"{2 * found[-1]:.6g}"))
    return found


def study_targets(project: Project, cell_names, build: Path, workers: int | None = None) -> list[Target]:
    # the kit's typical tables give the pins, thresholds and index, because the kit ships none at the study supply;
    # only the smallest load is run, because the stage tables need no other
    tables = project.kit_corner(STUDY)
    targets = []
    for name in cell_names:
        cell = cells.describe(project.kit, name, tables)
        slews, loads = cells.kit_grid(project.kit, cell, tables)
        targets.append(
            Target(
                cell, STUDY, kit.thresholds(project.kit, cell.library, tables), project.kit, project.spice_options,
                study_transitions(slews), [min(loads)], build / "runs" / "characterise" / STUDY.name / cell.name,
            )
        )

    # probe the output edge at the window's step, because a fortieth of the fastest input ramp over an edge of tens
    # of nanoseconds takes about 10^5 points
    edge_probe(settling_probe(targets, workers, spice.STUDY_PROBE_DOUBLINGS), workers, coarse=True)
    for target in targets:
        target.done = target.active
    return targets


def band(target: Target, load: float) -> int:
    # shorten the gap by the band ratio while the shorter window still holds the load's own,
    # estimated on the line through the probe's settling times at the smallest and largest loads
    if target.settles is None:
        return 0
    (light_load, light), (heavy_load, heavy) = target.settles
    share = 1.0
    if heavy_load > light_load:
        share = min(max((load - light_load) / (heavy_load - light_load), 0.0), 1.0)
    needed = spice.GAP_FACTOR * (light + (heavy - light) * share) + spice.GAP_MARGIN_NS
    count = 0
    while target.gap / spice.BAND_RATIO ** (count + 1) >= needed:
        count += 1
    return count


def deck_points(target: Target, slew: float, loads: list[float], count: int) -> float:
    # time points over all instances of a deck at its step, for a band's window
    rise_ramp, fall_ramp = ramps(target, slew)
    stop = LEAD_NS + rise_ramp + fall_ramp + 2 * target.gap / spice.BAND_RATIO**count
    return len(loads) * stop / deck_step(target, slew, loads, target.gap)


def merges(target: Target, slew: float, group: tuple[int, list[float]], lighter: tuple[int, list[float]]) -> bool:
    # take a lighter band whose step follows its output edge into the deck before it, where one deck of both
    # costs fewer time points than two decks and a start; a band at the gap's step keeps its own window
    (count, members), (lighter_count, lighter_members) = group, lighter
    if deck_step(target, slew, lighter_members, target.gap) >= settle_step(target.gap) * (1 - 1e-9):
        return False
    together = deck_points(target, slew, members + lighter_members, count)
    apart = deck_points(target, slew, members, count) + deck_points(target, slew, lighter_members, lighter_count)
    return together <= apart + DECK_START_POINTS


def window_runs(target: Target, slew: float, loads: list[float], name: str, draw: Draw | None = None) -> list[ArcRun]:
    # one deck per band, so that a light load does not run for the heaviest load's window nor a heavy load at
    # the lightest load's step, with neighbouring bands in one deck where that costs less
    bands = {}
    for load in loads:
        bands.setdefault(band(target, load), []).append(load)
    groups = []
    for count, members in sorted(bands.items()):
        if groups and merges(target, slew, groups[-1], (count, members)):
            groups[-1] = (groups[-1][0], groups[-1][1] + members)
        else:
            groups.append((count, members))
    # the smallest load first, because the input capacitance is measured on a deck's first instance
    return [
        arc_run(target, slew, sorted(members), f"{name}_b{count}", target.gap / spice.BAND_RATIO**count, draw=draw)
        for count, members in groups
    ]


def widened(arc: ArcRun) -> ArcRun | None:
    window = arc.fall_start - arc.rise_start - arc.rise_ramp
    if window >= arc.target.gap * (1 - 1e-9):
        return None
    wider = min(2 * window, arc.target.gap)
    again = arc_run(arc.target, arc.slew, arc.loads, f"{arc.run.folder.relative_to(arc.target.folder)}_x2", wider, arc.inner, arc.step, arc.draw)
    again.runs = arc.runs
    return again


def run_round(arcs: list[ArcRun], label: str, workers: int | None):
    while arcs:
        results = run_batch(arcs, label, workers)
        again = []
        for arc in arcs:
            if arc.run.name not in results or not arc.target.active:
                continue
            try:
                found = measure_run(arc, results[arc.run.name])
            except measure.NotSettledError as error:
                wider = widened(arc)
                if wider is None:
                    arc.target.miss = f"{arc.run.name}: {error}"
                else:
                    again.append(wider)
                continue
            except (measure.MeasureError, raw.RawError) as error:
                arc.target.miss = f"{arc.run.name}: {error}"
                continue

            # keep a deck's figures only where its step resolves the fastest output edge it produced
            edge = fastest_edge(arc.target, found)
            if unresolved(arc, edge):
                finer_arc = finer(arc, edge)
                if finer_arc is None:
                    arc.target.miss = unresolved_message(arc, edge)
                else:
                    again.append(finer_arc)
                continue
            arc.target.known.update(found)
        arcs, label = again, f"{label}, again"


def centre_remedies(target: Target, name: str, slew: float, load: float, error_pct: float, error_ps: float):
    # mend a centre point that misses along the axis whose added point alone would bring it
    # inside the share, judged from the simulated edge midpoints around it
    i = np.searchsorted(target.slews, slew)
    j = np.searchsorted(target.loads, load)
    low_slew, high_slew = target.slews[i - 1], target.slews[i]
    low_load, high_load = target.loads[j - 1], target.loads[j]
    value = target.known[(slew, load)][name]
    allowed = tables.allowed_error(value, error_pct, error_ps) * REFINE_SHARE
    after_slew = abs((target.known[(slew, low_load)][name] + target.known[(slew, high_load)][name]) / 2 - value)
    after_load = abs((target.known[(low_slew, load)][name] + target.known[(high_slew, load)][name]) / 2 - value)
    if after_slew <= allowed and after_load <= allowed:
        return after_slew <= after_load, after_load < after_slew
    return after_slew <= allowed, after_load <= allowed


def refine(target: Target, error_pct: float, error_ps: float) -> tuple[set, set]:
    add_slews, add_loads = set(), set()
    slews, loads = target.slews, target.loads
    worst = {}
    for name in TABLES:
        grid = np.array([[target.known[(slew, load)][name] for load in loads] for slew in slews])
        worst_ratio, worst_point = 0.0, None
        for slew in check_points(slews):
            for load in check_points(loads):
                if slew in slews and load in loads:
                    continue
                simulated = target.known[(slew, load)][name]
                estimate = tables.bilinear(slews, loads, grid, slew, load)
                ratio = abs(estimate - simulated) / tables.allowed_error(simulated, error_pct, error_ps)
                if ratio > worst_ratio:
                    worst_ratio, worst_point = ratio, (slew, load, simulated, estimate)
                if ratio <= REFINE_SHARE:
                    continue
                if slew in slews:
                    add_loads.add(load)
                elif load in loads:
                    add_slews.add(slew)
                else:
                    slew_fixes, load_fixes = centre_remedies(target, name, slew, load, error_pct, error_ps)
                    if slew_fixes or not load_fixes:
                        add_slews.add(slew)
                    if load_fixes or not slew_fixes:
                        add_loads.add(load)
        worst[name] = {"share_of_bound": worst_ratio, "point": worst_point}
    target.worst_between = worst
    return add_slews, add_loads


def missing_points(target: Target) -> dict[float, list[float]]:
    needed = {}
    for slew in check_points(target.slews):
        loads = [load for load in check_points(target.loads) if (slew, load) not in target.known]
        if loads:
            needed[slew] = loads
    return needed


def build_targets(project: Project, cell_names, corner_names, build: Path) -> list[Target]:
    targets = []
    for corner_name in corner_names:
        corner = project.corner(corner_name)
        for name in cell_names:
            cell = cells.describe(project.kit, name, corner)
            thresholds = kit.thresholds(project.kit, cell.library, corner)
            slews, loads = cells.kit_grid(project.kit, cell, corner)
            netlist = project.netlist(cell.name, corner.name)
            for arc in cell.arcs:
                folder = build / "runs" / ("characterise_extracted" if project.extracted else "characterise") / corner.name / cell.name
                if len(cell.inputs) > 1:
                    folder = folder / arc.related_pin
                targets.append(
                    Target(
                        cell, corner, thresholds, project.kit, project.spice_options, list(slews), list(loads),
                        folder, netlist, arc.related_pin,
                    )
                )
    return targets


def write_netlists(targets: list[Target]):
    # simulate a cell with a netlist key on the kit netlist with its diodes as junction capacitance,
    # because the kit's antenna and pad diodes stop ngspice 45 transients with "Timestep too small"
    written = set()
    for target in targets:
        if target.netlist is not None and target.netlist not in written:
            netlists.write(target.kit_name, target.cell.name, target.cell.library, target.netlist)
            written.add(target.netlist)


def extracted_ports(path: Path, cell: Cell) -> tuple[str, ...]:
    # refuse a missing or unfinished extraction rather than take the kit netlist in its place
    if not path.is_file() or not path.read_text().strip():
        raise CharacteriseError(
            f"{cell.name}: the extracted netlist {path} is missing or empty; write it with signoff extract {EXTRACTED_CONFIGURATION} {cell.name}"
        )
    try:
        ports = cells.subckt_ports(path, cell.name)
    except cells.CellError as error:
        raise CharacteriseError(f"{cell.name}: {error}") from None
    if sorted(ports) != sorted(cell.ports):
        raise CharacteriseError(f"{cell.name}: the extracted netlist {path} has ports {list(ports)}, the kit netlist {list(cell.ports)}")

    # the kit's device subcircuits add their own overlap and fringe estimates unless pre_layout is 0
    devices = [line for line in netlists.logical_lines(path.read_text()) if line[:1].lower() == "x" and "sg13_" in line]
    estimated = [line.split()[0] for line in devices if not re.search(r"\bpre_layout\s*=\s*0\b", line)]
    if not devices or estimated:
        raise CharacteriseError(f"{cell.name}: the extracted netlist {path} holds devices without pre_layout=0: {estimated or 'no device at all'}")
    return ports


def read_extractions(targets: list[Target]):
    for target in targets:
        target.ports = extracted_ports(target.netlist, target.cell)


def grow(target: Target, error_pct: float, error_ps: float):
    add_slews, add_loads = refine(target, error_pct, error_ps)
    if not add_slews and not add_loads:
        target.done = True
        return
    target.slews = sorted(set(target.slews) | add_slews)
    target.loads = sorted(set(target.loads) | add_loads)
    if max(len(target.slews), len(target.loads)) > MAX_POINTS:
        worst = max(item["share_of_bound"] for item in target.worst_between.values())
        target.miss = (
            f"interpolation between points still at {worst:.2f} of the bound with "
            f"{len(target.slews)} x {len(target.loads)} points"
        )


def characterise(project: Project, cell_names, corner_names, build: Path, workers: int | None = None):
    # set up and probe
    targets = build_targets(project, cell_names, corner_names, build)
    if project.extracted:
        read_extractions(targets)
    else:
        write_netlists(targets)
    probe(targets, workers)

    # grow the grids
    for round_number in range(1, MAX_POINTS + 1):
        arcs = []
        for target in targets:
            if not target.active:
                continue
            target.rounds = round_number
            for index, (slew, loads) in enumerate(sorted(missing_points(target).items())):
                arcs += window_runs(target, slew, loads, f"round_{round_number}_{index}")
        if not arcs:
            break
        run_round(arcs, f"characterise round {round_number}", workers)
        for target in targets:
            if target.active:
                grow(target, project.arc_error_pct, project.arc_error_ps)
    for target in targets:
        if target.active:
            target.miss = f"the grid was still growing after {MAX_POINTS} rounds"
    return targets


LIBRARY_NAMES = {"sg13g2_stdcell": "ebbxt_core", "sg13g2_io": "ebbxt_io"}
COMMENT = "NLDM tables from ngspice runs of the kit netlists, written by ebbxt characterise; do not edit"
EXTRACTED_COMMENT = (
    "NLDM tables from ngspice runs of the netlists that signoff extract writes from the kit layout, "
    "written by ebbxt characterise --extracted; do not edit"
)


def cell_groups(targets: list[Target]) -> dict[str, list[Target]]:
    groups = {}
    for target in targets:
        groups.setdefault(target.cell_key, []).append(target)
    return groups


def complete(members: list[Target]) -> bool:
    return all(member.done and member.miss is None for member in members)


def misses(targets: list[Target]) -> dict[str, str]:
    found = {}
    for key, members in cell_groups(targets).items():
        missed = [member for member in members if member.miss is not None]
        if not missed:
            continue
        if len(members[0].cell.inputs) == 1:
            found[key] = missed[0].miss
        else:
            found[key] = "; ".join(f"arc from {member.pin}: {member.miss}" for member in missed)
    return found


def cell_view(members: list[Target]) -> liberty.CellView:
    # one arc per input, each on its own grid, with the pin capacitance from its own runs
    cell = members[0].cell
    by_pin = {member.pin: member for member in members}
    missing = [pin for pin in cell.inputs if pin not in by_pin]
    if missing or len(by_pin) != len(members):
        raise CharacteriseError(f"{members[0].cell_key}: the arcs characterised are {sorted(by_pin)}, not one from each of {list(cell.inputs)}")
    pins, timings = [], []
    for name in cell.inputs:
        target = by_pin[name]
        slews, loads = target.slews, target.loads
        first = target.known[(slews[0], loads[0])]
        if "rise_capacitance" not in first:
            raise CharacteriseError(f"{target.key}: the input capacitance was not measured")
        rise, fall = first["rise_capacitance"], first["fall_capacitance"]
        pins.append(
            liberty.InputPin(name, (rise + fall) / 2, rise, fall, max(slews), cell.pin_supplies.get(name), name in cell.pads)
        )
        grids = {
            table: [[target.known[(slew, load)][table] for load in loads] for slew in slews] for table in TABLES
        }
        timings.append(liberty.TimingArc(name, target.arc.sense, list(slews), list(loads), grids))
    return liberty.CellView(
        cell.name,
        cell.area,
        pins,
        cell.output,
        cell.function,
        min(max(by_pin[name].loads) for name in cell.inputs),
        timings,
        cell.pin_supplies.get(cell.output),
        cell.output in cell.pads,
        cell.pg_pins,
        cell.pad_cell,
    )


def library_folder(build: Path, corner: str, extracted: bool = False) -> Path:
    # keep the extracted libraries out of build/lib/CORNER, because the main configuration reads every library there
    return build / "lib" / "extracted" / corner if extracted else build / "lib" / corner


def library_path(build: Path, library: str, corner: str, extracted: bool = False) -> Path:
    name = f"{LIBRARY_NAMES[library]}_extracted_{corner}" if extracted else f"{LIBRARY_NAMES[library]}_{corner}"
    return library_folder(build, corner, extracted) / f"{name}.lib"


def write_libraries(project: Project, targets: list[Target], build: Path) -> list[Path]:
    written = []
    groups = {}
    for target in targets:
        groups.setdefault((target.corner, target.cell.library), []).append(target)
    for (corner, library), members in groups.items():
        path = library_path(build, library, corner.name, project.extracted)
        views = [cell_view(group) for group in cell_groups(members).values() if complete(group)]
        if not views:
            path.unlink(missing_ok=True)
            continue
        header = kit.read_kit_liberty(kit.kit_liberty(project.kit, library, corner))
        liberty.write(path, path.stem, header, views, EXTRACTED_COMMENT if project.extracted else COMMENT)
        written.append(path)
    return written


def outputs(cell_names, corner_names, build: Path, extracted: bool = False) -> list[Path]:
    libraries = sorted({cells.library_of(name) for name in cell_names})
    found = []
    for corner in corner_names:
        found += [library_path(build, library, corner, extracted) for library in libraries]
        found.append(summary_path(build, corner, extracted))
        if extracted or any(library in KIT_COMPARED for library in libraries):
            found += [comparison_path(build, corner, suffix, extracted) for suffix in (".json", ".csv")]
    return found


def summary_path(build: Path, corner: str, extracted: bool = False) -> Path:
    return library_folder(build, corner, extracted) / "characterisation.json"


def comparison_path(build: Path, corner: str, suffix: str, extracted: bool = False) -> Path:
    return library_folder(build, corner, extracted) / f"kit_comparison{suffix}"


def summary(targets: list[Target]) -> dict:
    written = {key for key, members in cell_groups(targets).items() if complete(members)}
    entries = {}
    for target in targets:
        entries[target.key] = {
            "cell": target.cell.name,
            "corner": target.corner.name,
            "pin": target.pin,
            "side_inputs": dict(target.arc.sides),
            "written": target.cell_key in written,
            "miss": target.miss,
            "index_1": target.slews,
            "index_2": target.loads,
            "rounds": target.rounds,
            "points_simulated": len(target.known),
            "worst_between_points": target.worst_between,
        }
    return entries


def write_summary(targets: list[Target], build: Path, extracted: bool = False):
    by_corner = {}
    for target in targets:
        by_corner.setdefault(target.corner.name, []).append(target)
    for corner, members in by_corner.items():
        path = summary_path(build, corner, extracted)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(summary(members), indent=1, default=float) + "\n")


# compare only the I/O library here, because the sign-off command compares the standard cells with the kit's tables
KIT_COMPARED = ("sg13g2_io",)


def compare_with_kit(project: Project, targets: list[Target], written: list[Path], build: Path) -> list[dict]:
    results = []
    seen = set()
    for target in targets:
        corner, library = target.corner, target.cell.library
        path = library_path(build, library, corner.name)
        if library not in KIT_COMPARED or path not in written or path in seen:
            continue
        seen.add(path)
        kit_path = kit.kit_liberty(project.kit, library, corner)
        entries, left_out = comparison.compare(liberty.read(path), kit.read_kit_liberty(kit_path))
        comparison.write_csv(comparison_path(build, corner.name, ".csv"), entries)
        result = {
            "library": path.stem,
            "corner": corner.name,
            "kit": kit_path.name,
            "entries": len(entries),
            "left_out": left_out,
            "median_error_pct": comparison.median_error_pct(entries),
            "limit_pct": project.reference_plain_pct,
        }
        comparison_path(build, corner.name, ".json").write_text(json.dumps(result, indent=1) + "\n")
        results.append(result)
    return results


def compare_extracted(project: Project, targets: list[Target], written: list[Path], build: Path) -> list[dict]:
    # report the medians without judging them, because the sign-off command judges the extracted median itself
    results = []
    seen = set()
    for target in targets:
        corner, library = target.corner, target.cell.library
        path = library_path(build, library, corner.name, True)
        if path not in written or path in seen:
            continue
        seen.add(path)
        plain_path = library_path(build, library, corner.name)
        if not plain_path.is_file():
            raise CharacteriseError(f"{corner.name}: the plain library {plain_path} is missing; run ebbxt characterise first")
        kit_path = kit.kit_liberty(project.kit, library, corner)
        kit_library = kit.read_kit_liberty(kit_path)
        entries, left_out = comparison.compare(liberty.read(path), kit_library)
        plain_entries, _ = comparison.compare(liberty.read(plain_path), kit_library)
        comparison.write_csv(comparison_path(build, corner.name, ".csv", True), entries)
        result = {
            "library": path.stem,
            "plain_library": plain_path.stem,
            "corner": corner.name,
            "kit": kit_path.name,
            "entries": len(entries),
            "left_out": left_out,
            "medians": comparison.median_differences(plain_entries, entries),
        }
        comparison_path(build, corner.name, ".json", True).write_text(json.dumps(result, indent=1) + "\n")
        results.append(result)
    return results
