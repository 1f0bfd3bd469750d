import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ebbxt import cases, files, integration, pairs, routes, stages, sweep
from ebbxt.closed_form import ClosedFormError, Holding, Line, Receiver, Resistor, Solution, Subthreshold, Switching, Transistor, solve
from ebbxt.kit import Corner
from ebbxt.pairs import Member
from ebbxt.project import STUDY, Project

GENERATED_BY = "ebbxt closed-form"
EDGES = ("rise", "fall")
# specification bounds
DELTA_LIMIT_PCT = 5.0
DELTA_LIMIT_PS = 2.0
GLITCH_LIMIT_MV = 20.0
# direct-run names by input level
HELD = {False: "victim_low", True: "victim_high"}
# model a receiver by its charge against voltage where its incremental capacitance over the swing spreads by
# more than this share of its least
RECEIVER_SHARE = 0.2
# a driven last-stage input: passes, each from the coupled output of the one before, and the largest
# move of the victim's far-node crossing that the last pass may make
DRIVEN_PASSES = 8
DRIVEN_SETTLED_NS = 1e-4
# take each pass's deviation halfway from the last one, because on a current-source drive the passes
# alternate about the answer and, taken whole, close on it slowly
DRIVEN_RELAXATION = 0.5
# driven input pieces and grid
DRIVE_PIECES = 8
DRIVE_GRID = 400
# the laws of the Liberty corners and of the study corner, and the study's variant by its name in the results
STRONG = "strong_inversion"
PAPER = "subthreshold"
VARIANTS = {"dibl": "subthreshold_dibl"}
# largest difference of a closed-form delay from the numerical integration of its own circuit, in percent of the delay
INTEGRATION_LIMIT_PCT = 0.5
# integrate up to this many times the closed-form crossing
INTEGRATION_HORIZON = 20.0


def read_json(path: Path, what: str, writer: str | None = None) -> dict:
    return files.read_json(path, what, ClosedFormError, writer)


def subthreshold_law(law: dict, kind: str, drain: bool) -> Subthreshold:
    names = ("VT", "B", "eta", "gamma", "Ut", *(("lam",) if drain else ()))
    values = [float(law[name]) for name in names]
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"the {kind} law holds a value that is not finite")
    if not all(value > 0 for value in values[:5]) or drain and values[5] < 0:
        raise ValueError(f"the {kind} law holds a parameter that is not positive")

    # scale B and gamma by 1e3 from the fit's A and A/V to the closed forms' mA and mA/V
    VT, B, eta, gamma, Ut = values[:5]
    return Subthreshold(VT, 1e3 * B, eta, 1e3 * gamma, Ut, values[5] if drain else 0.0)


def transistors(fit: dict, cell: str, where: str, law_name: str = STRONG) -> dict[str, Transistor | Subthreshold]:
    found = {}
    try:
        for entry in fit["devices"]:
            if entry["cell"] != cell:
                continue
            if entry["model"] not in sweep.MOS_MODELS:
                raise ValueError(f"model {entry['model']!r} is none of the kit's {', '.join(sweep.MOS_MODELS)}")
            kind = entry["model"].rsplit("_", 1)[1]
            if kind in found:
                raise ValueError(f"{cell} has two {kind} devices")
            law = entry[law_name]
            if law_name != STRONG:
                found[kind] = subthreshold_law(law, kind, law_name != PAPER)
                continue
            values = [float(law[name]) for name in ("VT", "K", "alpha", "lam", "Pv")]
            if not all(math.isfinite(value) for value in values):
                raise ValueError(f"the {kind} law holds a value that is not finite")
            VT, K, alpha, lam, Pv = values

            # scale K by 1e3 from the fit's A to the closed forms' mA
            found[kind] = Transistor(VT, 1e3 * K, alpha, lam, Pv)
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise ClosedFormError(f"{where}: the fit is garbled ({type(error).__name__}: {error})") from None
    missing = sorted({"nmos", "pmos"} - set(found))
    if missing:
        raise ClosedFormError(f"{where}: the fit holds no {' or '.join(missing)} of {cell}")
    return found


@dataclass
class Inputs:
    build: Path
    corner: Corner
    fit: dict
    cache: dict
    law: str = STRONG

    @property
    def subthreshold(self) -> bool:
        return self.law != STRONG

    def devices(self, member: Member) -> dict:
        return transistors(self.fit, member.driver.name, f"{self.fit_path}, {member.name} at {self.corner.name}", self.law)

    @property
    def fit_path(self) -> Path:
        return sweep.fit_path(self.build, self.corner.name)

    def where(self, cell: str) -> str:
        return f"{stages.table_path(self.build, self.corner.name, cell)}: {cell} at {self.corner.name}"

    def stage_file(self, cell: str) -> dict:
        if cell not in self.cache:
            self.cache[cell] = read_json(stages.table_path(self.build, self.corner.name, cell), f"stage table of {cell}", "characterise")
        return self.cache[cell]

    def figure(self, cell: str, part: str, edge: str, transition: float, figures) -> dict:
        content = self.stage_file(cell)
        try:
            return stages.stage_at(content.get(part), edge, transition, figures)
        except stages.StageError as error:
            raise ClosedFormError(f"{self.where(cell)}, {part} table: {error}") from None

    def output_stage(self, cell: str, falling: bool) -> tuple[float, float]:
        entry = self.stage_file(cell).get("output_stage")
        key = "output_fall" if falling else "output_rise"
        try:
            figures = entry[key]
            capacitance, feedthrough = float(figures[stages.OUTPUT_CAPACITANCE]), float(figures[stages.FEEDTHROUGH])
        except (KeyError, TypeError, ValueError) as error:
            raise ClosedFormError(f"{self.where(cell)}: no output-stage {key} figures ({error})") from None
        if not (capacitance > 0 and feedthrough >= 0):
            raise ClosedFormError(f"{self.where(cell)}: output-stage figures {capacitance}, {feedthrough} fF")
        return 1e-3 * capacitance, 1e-3 * feedthrough


def input_transition(member: Member) -> float:
    return member.route["pad_ramp_ns"] or member.route["input_transition_ns"]


def switching(member: Member, rising: bool, inputs: Inputs) -> tuple[Switching, float]:
    edge = pairs.direction(rising)
    falling = rising != member.positive
    stage = inputs.figure(member.driver.name, "stage", edge, input_transition(member), stages.FIGURES)
    devices = inputs.devices(member)
    capacitance, feedthrough = inputs.output_stage(member.driver.name, falling)
    driver = Switching(
        devices["nmos" if falling else "pmos"], member.stage_swing, stage["ramp_ns"], falling, capacitance, feedthrough
    )
    return driver, stage["arrival_ns"]


@dataclass
class DrivenInput:
    # a last-stage input driven inside the cell: its single-cell travel and output against time, with t = 0 at
    # its 50% crossing, the share of its capacitance to the output and its recovery rate
    times: np.ndarray
    travel: np.ndarray
    output: np.ndarray
    share: float
    recovery: float
    # the node rises when its travel grows
    rising: bool

    def points(self, swing: float, deviation=None, shift: float = 0.0) -> tuple[tuple[float, float], ...]:
        # resample travel at even steps
        grid = np.linspace(self.times[0], self.times[-1], DRIVE_GRID + 1)
        travel = np.interp(grid, self.times, self.travel)
        if deviation is not None:
            travel = travel + (deviation if self.rising else -deviation)
        travel = np.minimum(np.maximum.accumulate(travel), swing)
        levels = np.linspace(travel[0], travel[-1], DRIVE_PIECES + 1)
        indices = np.minimum(np.searchsorted(travel, levels, side="left"), grid.size - 1)
        times = []
        for level, i in zip(levels, indices):
            if i == 0 or travel[i] == travel[i - 1]:
                times.append(grid[i])
            else:
                times.append(grid[i - 1] + (level - travel[i - 1]) / (travel[i] - travel[i - 1]) * (grid[i] - grid[i - 1]))
        times = np.array(times)
        if np.any(np.diff(times) <= 0):
            raise ClosedFormError("a driven stage input stalls over a whole piece of its travel")

        # extend end pieces to rails
        first = (levels[1] - levels[0]) / (times[1] - times[0])
        last = (levels[-1] - levels[-2]) / (times[-1] - times[-2])
        start, end = times[0] - levels[0] / first, times[-1] + (swing - levels[-1]) / last
        pieces = [(start, 0.0), *zip(times[1:-1], levels[1:-1]), (end, swing)]
        return tuple((float(t + shift), float(level)) for t, level in pieces)


def driven_input(member: Member, rising: bool, inputs: Inputs, falling: bool) -> DrivenInput | None:
    content = inputs.stage_file(member.driver.name)
    section = content.get("driven_input")
    # a driver whose last-stage input is its own pin has no driven input
    if not section:
        reason = content.get("driven_input_reason")
        if reason:
            raise ClosedFormError(f"{inputs.where(member.driver.name)}: the last-stage input is a net inside the cell, and it has no driven-input table ({reason})")
        return None
    try:
        found = stages.driven_at(section, pairs.direction(rising), input_transition(member))
    except stages.StageError as error:
        raise ClosedFormError(f"{inputs.where(member.driver.name)}, driven input table: {error}") from None
    swing = member.stage_swing
    # the last stage inverts, so a falling output has a rising stage input
    return DrivenInput(found.times, found.levels * swing, found.output, found.share, found.recovery, falling)


def hold_sweep(fit: dict, cell: str, kind: str, where: str) -> tuple[tuple[float, ...], tuple[float, ...]]:
    try:
        [entry] = [entry for entry in fit["devices"] if entry["cell"] == cell and entry["model"].endswith(kind)]
        sweep_figures = entry["hold_sweep"]
        vds = tuple(float(value) for value in sweep_figures["vds"])
        # scale the currents from the fit's A to the closed forms' mA
        current = tuple(1e3 * float(value) for value in sweep_figures["current"])
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise ClosedFormError(f"{where}: the fit holds no drain sweep at full overdrive of the {kind} of {cell} ({type(error).__name__}: {error})") from None
    return vds, current


def holding(member: Member, input_high: bool, inputs: Inputs) -> Holding:
    far_high = input_high == member.positive
    where = f"{inputs.fit_path}, {member.name} at {inputs.corner.name}"
    devices = inputs.devices(member)
    capacitance, _ = inputs.output_stage(member.driver.name, not far_high)
    kind = "pmos" if far_high else "nmos"
    # hold a sub-threshold rail on the law itself, its one conductance below 4 Ut and its current above
    if inputs.subthreshold:
        return Holding(devices[kind], member.stage_swing, not far_high, capacitance, pieces=1)
    curve = hold_sweep(inputs.fit, member.driver.name, kind, where)
    return Holding(devices[kind], member.stage_swing, not far_high, capacitance, curve=curve)


def held(member: Member, inputs: Inputs) -> Resistor | Holding:
    # take the quiet neighbour's input as low, so that its output rests high unless the cell is positive unate
    high = not member.positive
    if inputs.subthreshold:
        return holding(member, False, inputs)
    devices = inputs.devices(member)
    device = devices["pmos" if high else "nmos"]
    swing = member.stage_swing
    capacitance, _ = inputs.output_stage(member.driver.name, not high)
    rail = swing if high else 0.0
    return Resistor(device.hold(swing - device.VT), rail, rail, capacitance)


def banded(shares, charges, swing: float, rising: bool) -> Receiver | None:
    # incremental capacitance between the shares, and from the edge's start to its first share
    steps = np.abs(np.diff(charges)) / (np.diff(shares) * swing)
    if steps.max() / steps.min() - 1 <= RECEIVER_SHARE:
        return None
    if rising:
        outer = (charges[0] / (shares[0] * swing), steps[-1])
    else:
        outer = (steps[0], charges[-1] / ((1 - shares[-1]) * swing))
    return Receiver(tuple(float(share * swing) for share in shares), (outer[0], *map(float, steps), outer[1]))


def driven_deviation(data: DrivenInput, solution: Solution, k: int) -> np.ndarray:
    # the output's departure from its single-cell waveform, fed back onto the stage input
    grid = np.linspace(data.times[0], data.times[-1], DRIVE_GRID + 1)
    near = solution.near(k, grid)
    delta_output = near - np.interp(grid, data.times, data.output)
    return stages.deviation(grid, delta_output, data.share, data.recovery)


def far_levels(member: Member, far_rising: bool) -> dict[str, float]:
    driver, end = member.driver_thresholds, member.end_thresholds
    swing = member.far_swing
    if far_rising:
        return {"delay": swing * end.input_rise, "first": swing * driver.slew_lower_rise, "second": swing * driver.slew_upper_rise}
    return {"delay": swing * end.input_fall, "first": swing * driver.slew_upper_fall, "second": swing * driver.slew_lower_fall}


def far_edge(solution: Solution, line: int, levels: dict[str, float], far_rising: bool) -> dict[str, float]:
    falling = not far_rising
    times = {name: solution.crossing(line, level, falling) for name, level in levels.items()}
    return {"crossing_ns": times["delay"], "transition_ns": times["second"] - times["first"]}


def grounded_coupling(member: Member, inside: set[str]) -> float:
    return sum(value for other, value in member.route["coupling_ff"].items() if other not in inside)


class Network:
    def __init__(self, members: dict[str, Member], inputs: Inputs):
        self.members, self.inputs = members, inputs
        self.receivers, self.cases, self.glitches = {}, {}, {}

    def receiver(self, member: Member, far_rising: bool) -> tuple[float, Receiver | None]:
        # take the receiver's capacitance to 50% at the transition of its own line alone, the same in every case
        key = (member.name, far_rising)
        if key in self.receivers:
            return self.receivers[key]

        # guess at the first transition
        end, edge = member.end.name, pairs.direction(far_rising)
        table = self.inputs.stage_file(end).get("input")
        transitions = table.get("input_transitions_ns") if isinstance(table, dict) else None
        if not isinstance(transitions, list) or not transitions:
            raise ClosedFormError(f"{self.inputs.where(end)}: the input table holds no transitions")
        capacitance = self.inputs.figure(end, "input", edge, transitions[0], stages.INPUT_FIGURES)["input_capacitance_pf"]

        # transition of the line alone
        rising = far_rising == member.positive
        driver, _ = switching(member, rising, self.inputs)
        ground = 1e-3 * (member.route["ground_ff"] + sum(member.route["coupling_ff"].values()))
        alone = solve([Line(driver, 1e-3 * member.route["resistance_ohm"], ground + capacitance)])
        thresholds, swing = member.end_thresholds, member.far_swing
        if far_rising:
            low, high = swing * thresholds.slew_lower_rise, swing * thresholds.slew_upper_rise
            transition = alone.crossing(0, high, False) - alone.crossing(0, low, False)
        else:
            high, low = swing * thresholds.slew_upper_fall, swing * thresholds.slew_lower_fall
            transition = alone.crossing(0, low, True) - alone.crossing(0, high, True)

        # receiver at that transition
        capacitance = self.inputs.figure(end, "input", edge, transition, stages.INPUT_FIGURES)["input_capacitance_pf"]
        try:
            shares, charges = stages.charge_at(table, edge, transition)
        except stages.StageError as error:
            raise ClosedFormError(f"{self.inputs.where(end)}, input table: {error}") from None
        self.receivers[key] = capacitance, banded(shares, charges, swing, far_rising)
        return self.receivers[key]

    def line(self, member: Member, driver, far_rising: bool, inside: set[str]) -> Line:
        ground = 1e-3 * (member.route["ground_ff"] + grounded_coupling(member, inside))
        capacitance, receiver = self.receiver(member, far_rising)
        if receiver is None:
            return Line(driver, 1e-3 * member.route["resistance_ohm"], ground + capacitance)
        return Line(driver, 1e-3 * member.route["resistance_ohm"], ground, receiver)

    def case(self, victim: Member, aggressor: Member, case: str, rising: bool) -> dict:
        # keep each result by its circuit, so that a route whose circuit repeats another's takes its results, as its
        # pair runs do
        key = (pairs.deck_key(victim, [aggressor]), case, rising)
        if key in self.cases:
            return self.cases[key]

        # drivers of the two lines
        inside = {victim.name, aggressor.name}
        far_rising = rising == victim.positive
        driver, arrival = switching(victim, rising, self.inputs)
        driven = [driven_input(victim, rising, self.inputs, driver.falling), None]
        shifts = [0.0, 0.0]
        if case == cases.QUIET:
            other = held(aggressor, self.inputs)
            other_far_rising = not aggressor.positive
        else:
            other_rising = pairs.aggressor_rising(victim, aggressor, case, rising)
            other, _ = switching(aggressor, other_rising, self.inputs)
            other_far_rising = other_rising == aggressor.positive
            driven[1] = driven_input(aggressor, other_rising, self.inputs, other.falling)
            # align the stage inputs where the pair runs do, at their crossings in each route's quiet case
            shifts[1] = self.stage_crossing(victim, aggressor, rising) - self.stage_crossing(aggressor, victim, other_rising)

        # solve the coupled pair
        lines = [self.line(victim, driver, far_rising, inside), self.line(aggressor, other, other_far_rising, inside)]
        coupling = 1e-3 * victim.route["coupling_ff"][aggressor.name]
        levels = far_levels(victim, far_rising)
        solution, passes = self.solve_driven(lines, coupling, driven, shifts, levels, far_rising)
        edge = far_edge(solution, 0, levels, far_rising)
        result = {
            "delay_ns": arrival + edge["crossing_ns"],
            "transition_ns": edge["transition_ns"],
            "stage_arrival_ns": arrival,
            "order": solution.order(0),
            "aggressor_order": solution.order(1),
            "regions": solution.summary(),
            **passes,
        }

        # integrate the sub-threshold switching cases numerically, so that a slip in the algebra shows apart from the
        # law's own error
        if self.inputs.subthreshold and case in cases.SWITCHING:
            if any(driven):
                raise ClosedFormError(f"{victim.name}: the integration of a sub-threshold case takes straight stage inputs")
            horizon = INTEGRATION_HORIZON * max(edge["crossing_ns"], driver.ramp)
            found = integration.crossing(lines, coupling, 0, levels["delay"], not far_rising, horizon)
            result["integration"] = {
                "crossing_ns": found,
                "difference_pct": integration.relative_difference(edge["crossing_ns"], found, result["delay_ns"]),
            }
        self.cases[key] = result
        return result

    def glitch(self, victim: Member, aggressor: Member, input_high: bool, aggressor_far_rising: bool) -> dict:
        # the held victim and the switching neighbour, with the neighbour's input edge that moves its far node so
        key = (pairs.deck_key(victim, [aggressor]), input_high, aggressor_far_rising)
        if key in self.glitches:
            return self.glitches[key]
        inside = {victim.name, aggressor.name}
        holder = holding(victim, input_high, self.inputs)
        far_high = input_high == victim.positive
        other_rising = aggressor_far_rising == aggressor.positive
        other, _ = switching(aggressor, other_rising, self.inputs)

        # take a driven neighbour's stage drive from its own quiet case, whose neighbour is held as the victim is here
        if driven_input(aggressor, other_rising, self.inputs, other.falling) is not None:
            points = self.case(aggressor, victim, cases.QUIET, other_rising)["stage_points"]
            other = Switching(
                other.transistor, other.swing, other.ramp, other.falling, other.output_capacitance, other.feedthrough,
                points=tuple((float(t), float(travel)) for t, travel in points),
            )

        # read the victim's receiver on the edge its far node bumps towards
        lines = [self.line(victim, holder, aggressor_far_rising, inside), self.line(aggressor, other, aggressor_far_rising, inside)]
        solution = solve(lines, 1e-3 * victim.route["coupling_ff"][aggressor.name])
        rail = victim.far_swing if far_high else 0.0
        peak, moment = solution.peak(0, rail, aggressor_far_rising)
        self.glitches[key] = {"peak_v": peak, "peak_ns": moment, "regions": len(solution.regions)}
        return self.glitches[key]

    def stage_crossing(self, member: Member, neighbour: Member, rising: bool) -> float:
        # the stage input's 50% crossing in the member's own quiet case, 0 without solving it where it is a straight ramp
        if not self.inputs.stage_file(member.driver.name).get("driven_input"):
            return 0.0
        return self.case(member, neighbour, cases.QUIET, rising)["stage_crossing_ns"]

    def solve_driven(self, lines, coupling, driven, shifts, levels, far_rising):
        if not any(driven):
            return solve(lines, coupling), {}
        solution, crossings, deviations, decompositions = None, [], [None, None], {}
        for _ in range(DRIVEN_PASSES + 1):
            for k, data in enumerate(driven):
                if data is None:
                    continue
                driver = lines[k].driver
                if solution is not None:
                    found = driven_deviation(data, solution, k)
                    if deviations[k] is None:
                        deviations[k] = DRIVEN_RELAXATION * found
                    else:
                        deviations[k] = deviations[k] + DRIVEN_RELAXATION * (found - deviations[k])
                points = data.points(driver.swing, deviations[k], shifts[k])
                lines[k] = Line(
                    Switching(driver.transistor, driver.swing, driver.ramp, driver.falling, driver.output_capacitance, driver.feedthrough, points=points),
                    lines[k].resistance, lines[k].capacitance, lines[k].receiver,
                )
            solution = solve(lines, coupling, decompositions)
            crossings.append(solution.crossing(0, levels["delay"], not far_rising))
        change = abs(crossings[-1] - crossings[-2])
        if change > DRIVEN_SETTLED_NS:
            raise ClosedFormError(f"the driven stage input still moves the far-node crossing by {1000 * change:.3g} ps in its last pass")
        figures = {"driven_passes": DRIVEN_PASSES, "last_pass_change_ps": 1000 * change}
        if driven[0] is not None:
            figures["stage_crossing_ns"] = lines[0].driver.crossing_time(lines[0].driver.swing / 2)
            figures["stage_points"] = [list(point) for point in lines[0].driver.points]
        return solution, figures


def victim_cases(network: Network, victim: Member, aggressor: Member) -> dict:
    # every case and edge
    report = {"neighbour": aggressor.name}
    for case in cases.CASES:
        report[case] = {pairs.direction(rising): network.case(victim, aggressor, case, rising) for rising in (True, False)}

    # deltas against the quiet case
    for case in cases.SWITCHING:
        for edge in EDGES:
            figures = report[case][edge]
            figures["delta_ps"] = 1000 * (figures["delay_ns"] - report[cases.QUIET][edge]["delay_ns"])

    # glitch peaks under direct-run names
    report["glitch"] = {
        HELD[high]: {f"aggressor_{pairs.direction(far_rising)}": network.glitch(victim, aggressor, high, far_rising) for far_rising in (True, False)}
        for high in (False, True)
    }
    return report


def law_forms(members: dict[str, Member], inputs: Inputs) -> tuple[dict, dict]:
    network = Network(members, inputs)
    victims, not_two_line = {}, {}
    for name, member in members.items():
        neighbours = list(member.route["coupling_ff"])
        if len(neighbours) != 1:
            not_two_line[name] = f"{len(neighbours)} neighbours; the closed forms describe a victim with one"
            continue
        if neighbours[0] not in members:
            raise ClosedFormError(f"route {name} is paired with {neighbours[0]}, which the route network lacks")
        victims[name] = victim_cases(network, member, members[neighbours[0]])
    return victims, not_two_line


def corner_forms(project: Project, network_data: dict, corner: Corner, build: Path) -> dict:
    path = sweep.fit_path(build, corner.name)
    fit = read_json(path, "device fit", "fit")
    if not isinstance(fit.get("devices"), list) or not fit["devices"]:
        raise ClosedFormError(f"{path}: the device fit's 'devices' is missing, empty or not a list")
    members = pairs.build_members(project, network_data, corner)

    # the study corner takes the paper's sub-threshold law and, beside it, each variant
    study = corner == STUDY
    law = PAPER if study else STRONG
    victims, not_two_line = law_forms(members, Inputs(build, corner, fit, {}, law))
    result = {
        "generated_by": GENERATED_BY,
        "route_set": network_data.get("route_set"),
        "corner": corner.name,
        "law": law,
        "victims": victims,
        "not_two_line": not_two_line,
        "left_out": network_data.get("left_out", {}),
    }
    if study:
        result["variants"] = {
            name: {"law": variant, "victims": law_forms(members, Inputs(build, corner, fit, {}, variant))[0]}
            for name, variant in VARIANTS.items()
        }
    return result


def result_path(build: Path, corner: str, name: str, suffix: str = "") -> Path:
    return build / "closed_form" / corner / f"{name}{suffix}.json"


def write_forms(project: Project, name: str, corner_names: list[str], build: Path) -> list[Path]:
    corners = [project.corner(corner_name) for corner_name in corner_names]
    written = []
    with files.replacing(result_path(build, corner.name, name) for corner in corners):
        for corner in corners:
            network_data = routes.read_network(routes.network_path(build, corner.name, name), ClosedFormError)
            result = corner_forms(project, network_data, corner, build)
            target = result_path(build, corner.name, name)
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_text(json.dumps(result, indent=1) + "\n")
            written.append(target)
    return written


def delta_bound(direct_ps: float) -> float:
    return max(DELTA_LIMIT_PCT / 100 * abs(direct_ps), DELTA_LIMIT_PS)


def compare_corner(forms: dict, direct: dict, where: str, variant: str | None = None) -> list[dict]:
    for content, what in ((forms, "closed-form result"), (direct, "direct pair result")):
        if not isinstance(content.get("victims"), dict):
            raise ClosedFormError(f"{where}: the {what} holds no victims")
    # a variant's keys end in its name
    suffix = "" if variant is None else f"/{variant}"
    integrated = forms.get("law", STRONG) != STRONG

    # cases against direct runs
    compared = []
    for victim, report in sorted(forms["victims"].items()):
        measured = direct["victims"].get(victim)
        if measured is None:
            raise ClosedFormError(f"{where}: no direct runs of {victim}")
        for case in cases.CASES:
            for edge in EDGES:
                try:
                    closed, run = report[case][edge], measured[case][edge]
                    quiet_run = measured[cases.QUIET][edge]
                    entry = {
                        "key": f"{where}/{victim}/{case}/{edge}{suffix}",
                        "case": case,
                        "delay_error_ps": 1000 * (closed["delay_ns"] - run["delay_ns"]),
                        "transition_error_ps": 1000 * (closed["transition_ns"] - run["transition_ns"]),
                    }
                    if case in cases.SWITCHING:
                        direct_delta = 1000 * (run["delay_ns"] - quiet_run["delay_ns"])
                        if abs(direct_delta - run["delta_ps"]) > 1e-6:
                            raise ClosedFormError(f"{where}/{victim}/{case}/{edge}: the direct delta disagrees with its delays")
                        error = closed["delta_ps"] - direct_delta
                        entry.update(
                            closed_delta_ps=closed["delta_ps"], direct_delta_ps=direct_delta, delta_error_ps=error,
                            bound_ps=delta_bound(direct_delta), claimed=abs(error) <= delta_bound(direct_delta),
                        )
                        if integrated:
                            entry["integration_difference_pct"] = integration_difference(closed)
                except (KeyError, TypeError) as error:
                    raise ClosedFormError(f"{where}/{victim}/{case}/{edge}{suffix}: a figure is missing ({error})") from None
                if variant is not None:
                    entry["variant"] = variant
                compared.append(entry)
        glitches = compare_glitches(report, measured, f"{where}/{victim}", suffix)
        if variant is not None:
            for entry in glitches:
                entry["variant"] = variant
        compared += glitches
    return compared


def integration_difference(closed: dict) -> float:
    figure = closed["integration"]["difference_pct"]
    if not isinstance(figure, (int, float)) or isinstance(figure, bool) or not math.isfinite(figure):
        raise TypeError(f"the integration's difference {figure!r} is not a finite number")
    return float(figure)


def integration_problems(compared: list[dict]) -> list[str]:
    return [
        f"{entry['key']}: the closed-form delay differs from the numerical integration of its own circuit by "
        f"{entry['integration_difference_pct']:+.3f}% of the delay, over {INTEGRATION_LIMIT_PCT:g}%"
        for entry in compared
        if "integration_difference_pct" in entry and abs(entry["integration_difference_pct"]) > INTEGRATION_LIMIT_PCT
    ]


def compare_glitches(report: dict, measured: dict, where: str, suffix: str = "") -> list[dict]:
    compared = []
    for held_name in HELD.values():
        for edge in EDGES:
            name = f"aggressor_{edge}"
            try:
                closed = float(report["glitch"][held_name][name]["peak_v"])
                direct = float(measured["glitch"][held_name][name])
            except (KeyError, TypeError, ValueError) as error:
                raise ClosedFormError(f"{where}/{held_name}/{name}{suffix}: a glitch peak is missing or garbled ({error})") from None
            if not (math.isfinite(closed) and math.isfinite(direct) and direct >= 0):
                raise ClosedFormError(f"{where}/{held_name}/{name}{suffix}: the glitch peaks {closed} and {direct} V are not both finite and the direct one positive")
            error_mv = 1000 * (closed - direct)
            compared.append({
                "key": f"{where}/{held_name}/{name}{suffix}", "case": "glitch", "closed_peak_mv": 1000 * closed, "direct_peak_mv": 1000 * direct,
                "glitch_error_mv": error_mv, "bound_mv": GLITCH_LIMIT_MV, "claimed": abs(error_mv) <= GLITCH_LIMIT_MV,
            })
    return compared


def check(project: Project, name: str, corner_names: list[str], build: Path) -> tuple[list[dict], list[str]]:
    compared, problems = [], []
    with files.replacing(result_path(build, corner, name, ".check") for corner in corner_names):
        for corner in corner_names:
            forms_path, direct_path = result_path(build, corner, name), pairs.result_path(build, corner, name)
            forms = read_json(forms_path, "closed-form result", "closed-form")
            direct = read_json(direct_path, "direct pair result", "simulate")
            try:
                found = compare_corner(forms, direct, f"{name}/{corner}")
                variants = forms.get("variants", {})
                if not isinstance(variants, dict) or not all(isinstance(content, dict) for content in variants.values()):
                    raise ClosedFormError(f"{name}/{corner}: the variants are not a table of results")
                for variant, content in variants.items():
                    found += compare_corner(content, direct, f"{name}/{corner}", variant)
            except ClosedFormError as error:
                raise ClosedFormError(f"{forms_path} against {direct_path}: {error}") from None
            target = result_path(build, corner, name, ".check")
            target.write_text(json.dumps({"route_set": name, "corner": corner, "cases": found}, indent=1) + "\n")
            compared += found
    if not any("claimed" in entry for entry in compared):
        problems.append("no switching case was compared")
    problems += integration_problems(compared)
    return compared, problems


def misses(compared: list[dict]) -> list[dict]:
    return [entry for entry in compared if entry.get("claimed") is False]


def corner_summaries(compared: list[dict], glitch: bool = False) -> dict[str, dict]:
    summaries, error_name = {}, "glitch_error_mv" if glitch else "delta_error_ps"
    for entry in compared:
        if "claimed" not in entry or (entry["case"] == "glitch") != glitch:
            continue
        # group a variant's entries apart from its corner's own
        corner = entry["key"].split("/")[1]
        if "variant" in entry:
            corner = f"{corner} ({entry['variant']})"
        figures = summaries.setdefault(corner, {"judged": 0, "claimed": 0, "worst_claimed": None})
        figures["judged"] += 1
        if entry["claimed"]:
            figures["claimed"] += 1
            worst = figures["worst_claimed"]
            if worst is None or abs(entry[error_name]) > abs(worst[error_name]):
                figures["worst_claimed"] = entry
    return summaries
