import copy
import itertools
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ebbxt import cases, cells, files, kit, measure, netlists, raw, routes, routeset, spice, sweep
from ebbxt.cells import Cell
from ebbxt.kit import Corner
from ebbxt.project import STUDY, Project

LEAD_NS = 0.05
STAGE_THRESHOLD = 0.5
# skew sweep
SKEW_SPAN = 2.0  # quiet delays either side of zero skew
SKEW_POINTS = 9
SKEW_BISECTIONS = 2

# specification limits
SIGN_LIMIT_PS = 2.0
QUIET_FLOOR_PS = 40.0


class PairError(Exception):
    pass


@dataclass
class Member:
    name: str
    label: str
    route: dict
    driver: Cell
    end: Cell
    stage: str
    corner: Corner
    driver_thresholds: kit.Thresholds
    end_thresholds: kit.Thresholds

    @property
    def positive(self) -> bool:
        return self.driver.arcs[0].sense == "positive_unate"

    @property
    def input_swing(self) -> float:
        return self.driver.swing(self.driver.inputs[0], self.corner)

    @property
    def far_swing(self) -> float:
        return self.end.swing(self.end.inputs[0], self.corner)

    @property
    def out_swing(self) -> float:
        return self.end.swing(self.end.output, self.corner)

    @property
    def stage_swing(self) -> float:
        return self.driver.swing(self.driver.output, self.corner)

    @property
    def ramp(self) -> float:
        # in routes give a pad ramp, the others an input transition
        transition = self.route["pad_ramp_ns"] or self.route["input_transition_ns"]
        return transition / self.driver_thresholds.slew_span_rise

    def node(self, part: str) -> str:
        return f"{self.label}_{part}"

    @property
    def stage_vector(self) -> str:
        if self.stage == self.driver.inputs[0]:
            return f"v({self.node('in')})"
        return f"v(x{self.node('drv')}.{self.stage.lower()})"


@dataclass
class Edge:
    start: float
    rising: bool


@dataclass
class PairRun:
    victim: Member
    members: list[Member]
    case: str
    edges: dict[str, list[Edge]]
    levels: dict[str, float]
    stop: float
    run: spice.Run


def instance(name: str, cell: Cell, pins: dict[str, str]) -> str:
    ports = []
    for port in cell.ports:
        if port in pins:
            ports.append(pins[port])
        elif port in cell.supplies:
            ports.append(cell.supplies[port])
        else:
            raise PairError(f"{cell.name}: port {port} has no net in the pair deck")
    return f"X{name} {' '.join(ports)} {cell.name}"


def moment(time: float) -> float:
    # round edge times to 1 fs, because edges of two sources a few zeptoseconds apart stop ngspice
    # with "Timestep too small"
    return round(time, 6)


def source(member: Member, level: float, edges: list[Edge]) -> str:
    swing, ramp = member.input_swing, member.ramp
    points = [(0.0, level)]
    value = level
    for edge in sorted(edges, key=lambda edge: edge.start):
        target = swing if edge.rising else 0.0
        if target == value:
            raise PairError(f"{member.name}: an edge at {edge.start:.4g} ns does not change the input")
        points += [(moment(edge.start), value), (moment(edge.start + ramp), target)]
        value = target
    text = " ".join(f"{time:.12g}n {voltage:g}" for time, voltage in points)
    return f"V{member.node('in')} {member.node('in')} 0 PWL({text})"


def route_lines(member: Member, level: float, edges: list[Edge], grounded: float) -> list[str]:
    route, driver, end = member.route, member.driver, member.end
    lines = [
        source(member, level, edges),
        instance(member.node("drv"), driver, {driver.inputs[0]: member.node("in"), driver.output: member.node("near")}),
        f"R{member.node('route')} {member.node('near')} {member.node('far')} {route['resistance_ohm']:.6g}",
        f"C{member.node('ground')} {member.node('far')} 0 {route['ground_ff'] + grounded:.6g}f",
        instance(member.node("end"), end, {end.inputs[0]: member.node("far"), end.output: member.node("out")}),
    ]
    if route["board_load_pf"]:
        lines.append(f"C{member.node('board')} {member.node('out')} 0 {route['board_load_pf']:.6g}p")
    return lines


def coupling_values(members: list[Member]) -> tuple[list[tuple[int, int, float]], list[list[float]]]:
    position = {member.name: index for index, member in enumerate(members)}
    inside, outside, seen = [], [[] for _ in members], set()
    # record each pair inside the deck once, as both of its members list it
    for index, member in enumerate(members):
        for other, value in member.route["coupling_ff"].items():
            if other not in position:
                outside[index].append(value)
            elif frozenset((index, position[other])) not in seen:
                seen.add(frozenset((index, position[other])))
                inside.append((index, position[other], value))
    return inside, outside


def couplings(members: list[Member]) -> tuple[list[str], dict[str, float]]:
    inside, outside = coupling_values(members)
    lines = []
    for first, second, value in inside:
        near, far = members[first], members[second]
        lines.append(f"C{near.label}_{far.label} {near.node('far')} {far.node('far')} {value:.6g}f")

    # ground couplings to outside routes
    grounded = {member.name: sum(values, 0.0) for member, values in zip(members, outside)}
    return lines, grounded


def circuit(members: list[Member]) -> tuple:
    inside, outside = coupling_values(members)
    parts = tuple(
        (
            member.driver.name, member.end.name, member.ramp, member.route["resistance_ohm"],
            member.route["ground_ff"], member.route["board_load_pf"], tuple(sorted(values)),
        )
        for member, values in zip(members, outside)
    )
    return parts, frozenset((frozenset((first, second)), value) for first, second, value in inside)


def deck_key(victim: Member, neighbours: list[Member]) -> frozenset:
    return frozenset(circuit([victim, *order]) for order in itertools.permutations(neighbours))


def shared_runs(groups: dict[str, tuple[Member, list[Member]]]) -> dict[str, str]:
    # identical decks reuse the first run
    first_of, same_as = {}, {}
    for victim, (chosen, neighbours) in groups.items():
        key = deck_key(chosen, neighbours)
        if key in first_of:
            same_as[victim] = first_of[key]
        else:
            first_of[key] = victim
    return same_as


def vectors(members: list[Member], victim: Member) -> list[str]:
    names = []
    for member in members:
        names += [f"v({member.node('in')})", f"v({member.node('far')})", f"v({member.node('out')})"]
    names.append(victim.stage_vector)
    return names


def pair_run(
    project: Project, netlist_files: list[Path], victim: Member, members: list[Member], case: str,
    edges: dict[str, list[Edge]], levels: dict[str, float], gap: float, folder: Path, probe: bool = False,
    step_gap: float | None = None, far_edge: float | None = None,
) -> PairRun:
    # window and step
    corner = victim.corner
    last = max((edge.start for member_edges in edges.values() for edge in member_edges), default=LEAD_NS)
    stop = last + max(member.ramp for member in members) + gap
    step = (step_gap or gap) / spice.SETTLE_STEPS
    # step a probe over the window alone, because it reads only when the far node and end output settle; follow the
    # fastest far-node edge where one is given and slower than the input ramp, because ngspice places a point on
    # every corner of the ramp
    if not probe:
        edge = max(min(member.ramp for member in members), far_edge or 0.0)
        step = min(edge / spice.RAMP_STEPS, step)

    # routes and couplings
    coupling_lines, grounded = couplings(members)
    lines = []
    for member in members:
        lines += route_lines(member, levels[member.name], edges.get(member.name, []), grounded[member.name])
    lines += coupling_lines

    # render the pair deck
    supplies = sorted({line for member in members for cell in (member.driver, member.end) for line in cell.supply_sources(corner)})
    deck = spice.render(
        "pair.sp",
        victim=victim.name,
        corner=corner.name,
        case=case,
        models=spice.models_block(project.kit, corner, netlist_files),
        options=spice.options_line(project.spice_options),
        temp=f"{corner.temp:g}",
        supplies="\n".join(supplies),
        routes="\n".join(lines),
        **spice.transient(step, stop),
        vectors=" ".join(vectors(members, victim)),
    )
    name = f"{corner.name}/{victim.name}/{folder.name}"
    return PairRun(victim, members, case, edges, levels, stop, spice.Run(name, folder, deck, stop * 1e-9))


def direction(rising: bool) -> str:
    return "rise" if rising else "fall"


def level_at(member: Member, level: float, edges: list[Edge], time: float) -> float:
    for edge in sorted(edges, key=lambda edge: edge.start):
        if edge.start < time - 1e-6:
            level = member.input_swing if edge.rising else 0.0
    return level


def expected(member: Member, input_level: float) -> tuple[float, float]:
    high = input_level > member.input_swing / 2
    far_high = high == member.positive
    out_high = far_high == (member.end.arcs[0].sense == "positive_unate")
    return (member.far_swing if far_high else 0.0), (member.out_swing if out_high else 0.0)


def require_settled(run: PairRun, plot: raw.Plot, time: np.ndarray):
    # skip the first edges, because a skewed neighbour may already disturb the victim there
    second = min(sorted(edges, key=lambda edge: edge.start)[1].start for edges in run.edges.values())
    for member in run.members:
        edges = run.edges.get(member.name, [])
        for instant in (second, run.stop):
            level = level_at(member, run.levels[member.name], edges, instant)
            far, out = expected(member, level)
            for vector, value, swing in (("far", far, member.far_swing), ("out", out, member.out_swing)):
                name = member.node(vector)
                measure.require_settled(time, plot[f"v({name})"], value, spice.SETTLE_SHARE * swing, instant, name)


def windows(run: PairRun) -> list[tuple[Edge, float]]:
    edges = sorted(run.edges[run.victim.name], key=lambda edge: edge.start)
    ends = [edge.start for edge in edges[1:]] + [run.stop]
    return list(zip(edges, ends))


def measure_edges(run: PairRun, plots: list[raw.Plot], transitions: bool = True) -> dict[str, dict]:
    victim = run.victim
    plot = plots[-1]
    time = plot.time * 1e9
    require_settled(run, plot, time)
    driver, end = victim.driver_thresholds, victim.end_thresholds
    results = {}
    for edge, stop in windows(run):
        rising = edge.rising
        far_rising = rising == victim.positive
        out_rising = far_rising == (victim.end.arcs[0].sense == "positive_unate")
        input_level = victim.input_swing * (driver.input_rise if rising else driver.input_fall)
        far_level = victim.far_swing * (end.input_rise if far_rising else end.input_fall)
        out_level = victim.out_swing * (end.output_rise if out_rising else end.output_fall)
        start = measure.crossing(time, plot[f"v({victim.node('in')})"], input_level, rising, edge.start, stop)
        far = measure.crossing(time, plot[f"v({victim.node('far')})"], far_level, far_rising, edge.start, stop)
        out = measure.crossing(time, plot[f"v({victim.node('out')})"], out_level, out_rising, edge.start, stop)
        # the output stage inverts
        stage = measure.crossing(
            time, plot[victim.stage_vector], STAGE_THRESHOLD * victim.stage_swing, not far_rising, edge.start, stop
        )
        results[direction(rising)] = {"delay_ns": far - start, "path_delay_ns": out - start, "stage_ns": stage - edge.start}
        if transitions:
            # measure the far node at the driver library's thresholds, because its transition is the driver's output transition
            results[direction(rising)]["transition_ns"] = measure.slew(
                time, plot[f"v({victim.node('far')})"], victim.far_swing, far_rising, driver, edge.start, stop
            )
    return results


def skewed_edges(run: PairRun, plots: list[raw.Plot]) -> dict[str, dict]:
    return measure_edges(run, plots, transitions=False)


def glitch_peaks(run: PairRun, plots: list[raw.Plot]) -> dict[str, float]:
    victim = run.victim
    plot = plots[-1]
    time = plot.time * 1e9
    neighbours = [member for member in run.members if member.name != victim.name]
    rail, _ = expected(victim, run.levels[victim.name])
    far = plot[f"v({victim.node('far')})"]
    aggressor = neighbours[0]
    edges = sorted(run.edges[aggressor.name], key=lambda edge: edge.start)
    ends = [edge.start for edge in edges[1:]] + [run.stop]
    peaks = {}
    for edge, stop in zip(edges, ends):
        inside = (time >= edge.start) & (time <= stop)
        if np.count_nonzero(inside) < 2:
            raise PairError(f"{run.run.name}: no points between {edge.start:.4g} and {stop:.4g} ns")
        far_rising = edge.rising == aggressor.positive
        peaks[f"aggressor_{direction(far_rising)}"] = float(np.max(np.abs(far[inside] - rail)))
    measure.require_settled(time, far, rail, spice.SETTLE_SHARE * victim.far_swing, run.stop, victim.node("far"))
    return peaks


def fastest_far_edge(run: PairRun, plots: list[raw.Plot]) -> float:
    # the victim's faster far-node edge over its full swing, from a settled quiet run
    victim = run.victim
    plot = plots[-1]
    time = plot.time * 1e9
    thresholds = victim.driver_thresholds
    found = []
    for edge, stop in windows(run):
        far_rising = edge.rising == victim.positive
        span = thresholds.slew_span_rise if far_rising else thresholds.slew_span_fall
        found.append(measure.slew(time, plot[f"v({victim.node('far')})"], victim.far_swing, far_rising, thresholds, edge.start, stop) / span)
    return min(found)


def study_estimates(members: dict[str, Member], build: Path) -> dict[str, float]:
    # C V / (2 I) of each route at the study corner, with C its far node's capacitance and I the weaker of its
    # driver's fitted sub-threshold currents at full gate drive
    path = sweep.fit_path(build, STUDY.name)
    fit = files.read_json(path, "device fit", PairError, "fit")
    estimates = {}
    for name, member in members.items():
        swing = member.stage_swing
        try:
            laws = [entry["subthreshold"] for entry in fit["devices"] if entry["cell"] == member.driver.name]
            currents = [float(law["B"]) * math.exp((swing - float(law["VT"])) / (float(law["eta"]) * float(law["Ut"]))) for law in laws]
        except (KeyError, TypeError, ValueError) as error:
            raise PairError(f"{path}: the sub-threshold fit of {member.driver.name} is garbled ({type(error).__name__}: {error})") from None
        if len(currents) != 2 or not all(math.isfinite(current) and current > 0 for current in currents):
            raise PairError(f"{path}: the fit holds no pair of positive sub-threshold currents for {member.driver.name}")
        route = member.route
        capacitance = 1e-15 * (route["ground_ff"] + sum(route["coupling_ff"].values()) + route["end_pin_ff"])
        estimates[name] = 1e9 * capacitance * member.far_swing / (2 * min(currents))
    return estimates


def settle_time(run: PairRun, plots: list[raw.Plot]) -> float | None:
    victim = run.victim
    plot = plots[-1]
    time = plot.time * 1e9
    latest = 0.0
    for edge, stop in windows(run):
        level = victim.input_swing if edge.rising else 0.0
        for vector, value, swing in zip(("far", "out"), expected(victim, level), (victim.far_swing, victim.out_swing)):
            wave = plot[f"v({victim.node(vector)})"]
            inside = (time >= edge.start) & (time <= stop)
            away = np.flatnonzero(np.abs(wave[inside] - value) > spice.SETTLE_SHARE * swing)
            if away.size == 0:
                raise PairError(f"{run.run.name}: {victim.node(vector)} never left its rail")
            if abs(np.interp(stop, time, wave) - value) > spice.SETTLE_SHARE * swing:
                return None
            latest = max(latest, time[inside][away[-1]] - edge.start)
    return latest


def aggressor_rising(victim: Member, aggressor: Member, case: str, victim_rising: bool) -> bool:
    # set the phase at the far nodes, because either driver may invert
    victim_output = victim_rising == victim.positive
    output = victim_output if cases.SWITCHING[case] > 0 else not victim_output
    return output == aggressor.positive


def switching_edges(
    victim: Member, neighbours: list[Member], case: str, stages: dict[str, dict], gap: float, skews: dict[str, float]
) -> tuple[dict[str, list[Edge]], dict[str, float]]:
    # shift each aggressor so that its last-stage input crosses 50% with the victim's, plus the skew
    plan = {}
    for member in neighbours:
        plan[member.name] = []
        for rising in (True, False):
            own = aggressor_rising(victim, member, case, rising)
            shift = stages[victim.name][direction(rising)] - stages[member.name][direction(own)] + skews[direction(rising)]
            plan[member.name].append((own, shift))

    # start after the earliest aggressor, and start the second edges a gap after the last first edge ends
    lead = LEAD_NS + max([0.0] + [-shift for steps in plan.values() for _, shift in steps])
    first = lead
    first_end = max([victim.ramp] + [plan[member.name][0][1] + member.ramp for member in neighbours])
    second_lead = max([0.0] + [-plan[member.name][1][1] for member in neighbours])
    second = first + first_end + second_lead + gap
    edges = {victim.name: [Edge(first, True), Edge(second, False)]}
    levels = {victim.name: 0.0}
    for member in neighbours:
        (rising_one, shift_one), (rising_two, shift_two) = plan[member.name]
        edges[member.name] = [Edge(first + shift_one, rising_one), Edge(second + shift_two, rising_two)]
        levels[member.name] = 0.0 if rising_one else member.input_swing
    return edges, levels


def quiet_edges(victim: Member, neighbours: list[Member], gap: float):
    first = LEAD_NS
    edges = {victim.name: [Edge(first, True), Edge(first + victim.ramp + gap, False)]}
    levels = {member.name: 0.0 for member in [victim, *neighbours]}
    return edges, levels


def glitch_edges(victim: Member, neighbours: list[Member], victim_high: bool, gap: float):
    first = LEAD_NS
    second = first + max(member.ramp for member in neighbours) + gap
    edges, levels = {}, {victim.name: victim.input_swing if victim_high else 0.0}

    # neighbours' far nodes rise first
    for member in neighbours:
        rising = member.positive
        edges[member.name] = [Edge(first, rising), Edge(second, not rising)]
        levels[member.name] = 0.0 if rising else member.input_swing
    return edges, levels


def skew_points(span: float) -> list[float]:
    return [float(value) for value in np.linspace(-span, span, SKEW_POINTS)]


def worst(points: dict[float, float], case: str) -> float:
    # the largest delta out of phase, the least in phase
    pick = max if cases.SWITCHING[case] < 0 else min
    return pick(points, key=points.get)


def bisect(points: dict[float, float], case: str) -> float:
    skews = sorted(points)
    index = skews.index(worst(points, case))
    sides = {skews[i]: points[skews[i]] for i in (index - 1, index + 1) if 0 <= i < len(skews)}
    return (skews[index] + worst(sides, case)) / 2


def extremes(points: dict[float, float]) -> dict:
    largest = max(points, key=lambda skew: points[skew])
    least = min(points, key=lambda skew: points[skew])
    return {
        "largest_ps": points[largest],
        "largest_skew_ns": largest,
        "least_ps": points[least],
        "least_skew_ns": least,
        "points": [[skew, points[skew]] for skew in sorted(points)],
    }


def sign_failures(deltas: dict[str, float], where: str) -> list[tuple[str, str]]:
    failures = []
    for name, delta in deltas.items():
        case = name.split("/")[0]
        if case == "in_phase" and not delta < -SIGN_LIMIT_PS:
            failures.append((f"{where}/{name}", f"in-phase delta {delta:+.2f} ps is not below -{SIGN_LIMIT_PS:g} ps"))
        if case == "out_of_phase" and not delta > SIGN_LIMIT_PS:
            failures.append((f"{where}/{name}", f"out-of-phase delta {delta:+.2f} ps is not above +{SIGN_LIMIT_PS:g} ps"))
    return failures


def quiet_floor_failures(quiet: dict[str, dict], where: str) -> list[str]:
    failures = []
    for edge, values in quiet.items():
        delay_ps = values["path_delay_ns"] * 1000
        if not delay_ps >= QUIET_FLOOR_PS:
            failures.append(f"{where}: the quiet path delay of the {edge} edge is {delay_ps:.1f} ps, under {QUIET_FLOOR_PS:g} ps")
    return failures


def build_members(project: Project, network: dict, corner: Corner) -> dict[str, Member]:
    # pins and thresholds from the kit's tables of the corner, or of the Liberty corner that stands in for a study corner
    tables = project.kit_corner(corner)
    members = {}
    for entry in network["routes"]:
        driver = cells.describe(project.kit, entry["driver"]["cell"], tables)
        end = cells.describe(project.kit, entry["end"]["cell"], tables)
        stage = sweep.last_stage_input(project.kit, driver.name, driver.library, driver.output)
        members[entry["name"]] = Member(
            entry["name"], "", entry, driver, end, stage, corner,
            kit.thresholds(project.kit, driver.library, tables), kit.thresholds(project.kit, end.library, tables),
        )
    return members


def group(members: dict[str, Member], victim: str) -> tuple[Member, list[Member]]:
    chosen = members[victim]
    missing = [name for name in chosen.route["coupling_ff"] if name not in members]
    if missing:
        raise PairError(f"route {victim} is paired with {', '.join(missing)}, which the route network lacks")
    neighbours = [
        Member(**{**members[name].__dict__, "label": f"n{index}"})
        for index, name in enumerate(chosen.route["coupling_ff"], start=1)
    ]
    return Member(**{**chosen.__dict__, "label": "v"}), neighbours


def netlist_files(project: Project, members: dict[str, Member], build: Path, name: str) -> list[Path]:
    files = [kit.netlist(project.kit, "sg13g2_stdcell")]
    pads = sorted({cell.name for member in members.values() for cell in (member.driver, member.end) if cell.library != "sg13g2_stdcell"})
    unlisted = [pad for pad in pads if pad not in project.netlists]
    if unlisted:
        raise PairError(f"{', '.join(unlisted)} has no netlist key in the sign-off configuration")
    if pads:
        files.append(netlists.write(project.kit, tuple(pads), "sg13g2_io", build / "netlists" / f"{name}_pads.sp").resolve())
    return files


def execute(runs: list[PairRun], project: Project, label: str, workers: int | None) -> dict[str, list[raw.Plot]]:
    if not runs:
        return {}
    results, failures = spice.execute_all([run.run for run in runs], project.kit, label, workers)
    if failures:
        raise PairError(f"{len(failures)} pair runs failed; the first: {next(iter(failures.values()))}")
    return results


def measured(run: PairRun, plots: list[raw.Plot], how) -> dict:
    try:
        return how(run, plots)
    except (measure.MeasureError, raw.RawError) as error:
        raise PairError(f"{run.run.name} ({run.run.folder / 'deck.sp'}): {error}") from None


def start_doubling(estimate: float | None) -> int:
    # start at the longest window of the doubling sequence from 2 ns that the estimate still holds, so that a
    # probe runs only windows that the whole sequence would run
    doubling = 0
    while estimate is not None and doubling < spice.PROBE_DOUBLINGS and spice.PROBE_GAP_NS * 2 ** (doubling + 1) <= estimate:
        doubling += 1
    return doubling


def simulate_corner(
    project: Project, network: dict, corner: Corner, build: Path, name: str, skew: bool, workers: int | None,
    starts: dict[str, float] | None = None,
) -> dict:
    # members and their decks
    members = build_members(project, network, corner)
    files = netlist_files(project, members, build, name)
    folder = build / "runs" / "pairs" / corner.name
    groups = {victim: group(members, victim) for victim in members}
    same_as = shared_runs(groups)
    simulated = [victim for victim in members if victim not in same_as]
    windows, gaps, far_edges = {}, {}, {}

    def run_for(case_name, victim, run_name, edges, levels, probe=False):
        # give each victim its own window at the step of the corner's longest, so that its figures do not hang
        # on the windows of the other victims
        chosen, neighbours = groups[victim]
        window, step_gap = (windows[victim], None) if probe else (gaps[victim], max(gaps.values()))
        edge = None
        if far_edges and not probe:
            edge = min(far_edges[same_as.get(member.name, member.name)] for member in [chosen, *neighbours])
        return pair_run(
            project, files, chosen, [chosen, *neighbours], case_name, edges, levels, window, folder / victim / run_name,
            probe, step_gap, edge,
        )

    # probe each route's settling time, from its gap at the corner before where there is one, or at the study corner
    # from its own C V / (2 I), doubling as far as it must
    study = corner == STUDY
    bases = study_estimates({victim: members[victim] for victim in simulated}, build) if study else {}
    doublings = {victim: 0 if study else start_doubling((starts or {}).get(victim)) for victim in simulated}
    waiting, settles, passes = list(simulated), {}, 0
    while waiting:
        passes += 1
        for victim in waiting:
            windows[victim] = bases.get(victim, spice.PROBE_GAP_NS) * 2 ** doublings[victim]
        runs = [
            run_for(cases.QUIET, victim, f"probe_{doublings[victim]}", *quiet_edges(*groups[victim], windows[victim]), probe=True)
            for victim in waiting
        ]
        results = execute(runs, project, f"{corner.name} pair probes, pass {passes}", workers)
        waiting = []
        for run in runs:
            settle = measured(run, results[run.run.name], settle_time)
            if settle is None:
                waiting.append(run.victim.name)
                continue
            settles[run.victim.name] = settle
            # step the study corner's runs on the fastest far-node edge, because a fortieth of the input ramp over
            # hundreds of nanoseconds takes about 10^5 points a run
            if study:
                far_edges[run.victim.name] = measured(run, results[run.run.name], fastest_far_edge)
        refused = [victim for victim in waiting if doublings[victim] == spice.PROBE_DOUBLINGS]
        if study and refused:
            widest = ", ".join(f"{victim} within {bases[victim] * 2**spice.PROBE_DOUBLINGS:.4g} ns" for victim in refused)
            raise PairError(f"at {corner.name}, {widest} did not settle")
        if refused:
            raise PairError(f"at {corner.name}, {', '.join(refused)} did not settle within {spice.PROBE_GAP_NS * 2**spice.PROBE_DOUBLINGS:g} ns")
        for victim in waiting:
            doublings[victim] += 1

    # size a deck's gap for the slowest of its routes, because its neighbours switch too
    for victim in simulated:
        chosen, neighbours = groups[victim]
        slowest = max(settles[same_as.get(member.name, member.name)] for member in [chosen, *neighbours])
        gaps[victim] = spice.GAP_FACTOR * slowest + spice.GAP_MARGIN_NS

    # quiet runs and stage timing
    runs = [run_for(cases.QUIET, victim, "quiet", *quiet_edges(*groups[victim], gaps[victim])) for victim in simulated]
    results = execute(runs, project, f"{corner.name} quiet runs", workers)
    report = {victim: {"neighbours": list(members[victim].route["coupling_ff"])} for victim in members}
    quiet_values = {}
    for run in runs:
        quiet_values[run.victim.name] = measured(run, results[run.run.name], measure_edges)
        report[run.victim.name][cases.QUIET] = {**quiet_values[run.victim.name], "run": str(run.run.folder.relative_to(build))}
    stages, floor = {}, []
    for victim in members:
        values = quiet_values[same_as.get(victim, victim)]
        stages[victim] = {edge: values[edge]["stage_ns"] for edge in values}
        floor += quiet_floor_failures(values, f"route {victim} at {corner.name}")
    if floor:
        raise PairError("the route set is refused: " + "; ".join(floor))

    # each victim alone with its couplings grounded
    runs = []
    for victim in simulated:
        chosen = groups[victim][0]
        edges, levels = quiet_edges(chosen, [], gaps[victim])
        runs.append(pair_run(
            project, files, chosen, [chosen], cases.GROUNDED, edges, levels, gaps[victim], folder / victim / cases.GROUNDED,
            step_gap=max(gaps.values()), far_edge=far_edges.get(victim),
        ))
    results = execute(runs, project, f"{corner.name} grounded runs", workers)
    for run in runs:
        report[run.victim.name][cases.GROUNDED] = {**measured(run, results[run.run.name], measure_edges), "run": str(run.run.folder.relative_to(build))}

    # aligned switching and glitch runs
    runs = []
    aligned = {"rise": 0.0, "fall": 0.0}
    for victim in simulated:
        for case in cases.SWITCHING:
            runs.append(run_for(case, victim, case, *switching_edges(*groups[victim], case, stages, gaps[victim], aligned)))
        for high in (False, True):
            run_name = "glitch_high" if high else "glitch_low"
            runs.append(run_for("glitch", victim, run_name, *glitch_edges(*groups[victim], high, gaps[victim])))
    results = execute(runs, project, f"{corner.name} switching runs", workers)
    for run in runs:
        victim = run.victim.name
        if run.case in cases.SWITCHING:
            values = measured(run, results[run.run.name], measure_edges)
            quiet = report[victim][cases.QUIET]
            report[victim][run.case] = {
                edge: {
                    "delay_ns": values[edge]["delay_ns"],
                    "transition_ns": values[edge]["transition_ns"],
                    "delta_ps": 1000 * (values[edge]["delay_ns"] - quiet[edge]["delay_ns"]),
                }
                for edge in values
            }
            report[victim][run.case]["run"] = str(run.run.folder.relative_to(build))
        else:
            peaks = measured(run, results[run.run.name], glitch_peaks)
            held = "victim_high" if run.run.folder.name == "glitch_high" else "victim_low"
            report[victim].setdefault("glitch", {})[held] = {**peaks, "run": str(run.run.folder.relative_to(build))}

    if skew:
        sweep_skews(project, simulated, groups, report, stages, gaps, run_for, corner, build, workers)

    # copy the shared runs' figures
    for victim, first in same_as.items():
        report[victim].update(copy.deepcopy({key: value for key, value in report[first].items() if key != "neighbours"}))
    return {
        "route_set": name, "corner": corner.name, "gap_ns": max(gaps.values()),
        "gaps_ns": {victim: gaps[same_as.get(victim, victim)] for victim in members}, "victims": report, "same_as": same_as,
        "left_out": network["left_out"],
    }


def sweep_skews(project, victims, groups, report, stages, gaps, run_for, corner, build, workers):
    # fixed skews then bisections
    spans = {
        victim: {edge: SKEW_SPAN * max(report[victim][cases.QUIET][edge]["delay_ns"], 0.01) for edge in ("rise", "fall")}
        for victim in victims
    }
    points = {(victim, case): {"rise": {}, "fall": {}} for victim in victims for case in cases.SWITCHING}
    folders = {key: [] for key in points}
    for step in range(SKEW_POINTS + SKEW_BISECTIONS):
        runs, skews_of = [], {}
        for (victim, case), found in points.items():
            if step < SKEW_POINTS:
                skews = {edge: skew_points(spans[victim][edge])[step] for edge in found}
            else:
                skews = {edge: bisect(found[edge], case) for edge in found}
            run = run_for(case, victim, f"skew_{case}_{step}", *switching_edges(*groups[victim], case, stages, gaps[victim], skews))
            runs.append(run)
            skews_of[run.run.name] = skews
        results = execute(runs, project, f"{corner.name} skew runs, step {step + 1} of {SKEW_POINTS + SKEW_BISECTIONS}", workers)
        for run in runs:
            # skip the transitions, because a skewed neighbour can move the victim's far node past a slew
            # threshold before its own edge
            values = measured(run, results[run.run.name], skewed_edges)
            key = (run.victim.name, run.case)
            quiet = report[run.victim.name][cases.QUIET]
            for edge in values:
                points[key][edge][skews_of[run.run.name][edge]] = 1000 * (values[edge]["delay_ns"] - quiet[edge]["delay_ns"])
            folders[key].append(str(run.run.folder.relative_to(build)))

    # report the extremes
    for (victim, case), found in points.items():
        report[victim].setdefault("skew", {})[case] = {edge: extremes(found[edge]) for edge in found}
        report[victim]["skew"][case]["runs"] = folders[(victim, case)]


def result_path(build: Path, corner: str, name: str) -> Path:
    return build / "paths" / corner / f"{name}.json"


def simulate(project: Project, name: str, corner_names: list[str], skew_corners: list[str], build: Path, workers: int | None = None) -> list[Path]:
    corners = [project.corner(corner_name) for corner_name in corner_names]
    written, starts = [], None
    with files.replacing(result_path(build, corner.name, name) for corner in corners):
        for corner in corners:
            network = routes.read_network(routes.network_path(build, corner.name, name), PairError)
            result = simulate_corner(project, network, corner, build, name, corner.name in skew_corners, workers, starts)
            starts = result.get("gaps_ns")
            target = result_path(build, corner.name, name)
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_text(json.dumps(result, indent=1) + "\n")
            written.append(target)
    return written


def minimum_spacing_victims(path: Path, metal) -> set[str]:
    routes = routeset.read(path, metal)
    found = set()
    for pair in routes.pairs:
        if abs(pair.spacing - metal.conductor(routes.routes[pair.first].layer).min_spacing) < 1e-9:
            found |= {pair.first, pair.second}
    return found


def figure_at(content: dict, keys: tuple[str, ...], path: Path):
    for depth, key in enumerate(keys):
        if not isinstance(content, dict):
            raise PairError(f"{path}: {'/'.join(keys[:depth])} is not a table")
        if key not in content:
            return None
        content = content[key]
    return content


def sign_check(path: Path, corner_names: list[str], build: Path, metal) -> tuple[int, list[tuple[str, str]], list[str]]:
    # report a missing figure as a problem, not a miss, so that no pending row can stand for it
    victims = minimum_spacing_victims(path, metal)
    name = Path(path).stem
    checked, failures, problems = 0, [], []
    for corner in corner_names:
        result_file = result_path(build, corner, name)
        if not result_file.is_file():
            problems.append(f"{name}/{corner}: no pair results in {result_file}")
            continue
        result = files.read_json(result_file, "pair result", PairError)
        for key in ("victims", "left_out"):
            if not isinstance(result.get(key), dict):
                raise PairError(f"{result_file}: the pair result has no table {key!r}")
        for victim in sorted(victims):
            if victim in result["left_out"]:
                continue
            where = f"{name}/{corner}/{victim}"
            if victim not in result["victims"]:
                problems.append(f"{where}: no pair results")
                continue
            deltas = {}
            for case in cases.SWITCHING:
                for edge in ("rise", "fall"):
                    keys = ("victims", victim, case, edge, "delta_ps")
                    figure = figure_at(result, keys, result_file)
                    if figure is None:
                        problems.append(f"{where}/{case}/{edge}: no delta")
                    elif not routes.number(figure):
                        raise PairError(f"{result_file}: {'/'.join(keys)} is {figure!r}, not a number")
                    else:
                        deltas[f"{case}/{edge}"] = figure
            checked += len(deltas)
            failures += sign_failures(deltas, where)
    return checked, failures, problems
