import json
import math
from dataclasses import dataclass, field, replace
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy import optimize

from ebbxt import characterise, measure, raw, spice, sweep
from ebbxt.characterise import ArcRun, Target
from ebbxt.kit import Corner, Thresholds
from ebbxt.project import Project

GENERATED_BY = "ebbxt characterise"
EDGES = ("rise", "fall")
FIGURES = ("arrival_ns", "ramp_ns")
INPUT_FIGURES = ("input_capacitance_pf",)
INPUT_CHARGE = "input_charge_pc"
# input voltages, as shares of the input swing, at which the receiver's charge is read
CHARGE_SHARES = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9)
STAGE_THRESHOLD = 0.5
# take the receiver's input capacitance as its charge up to this share of the input swing,
# not over the whole edge
CHARGE_THRESHOLD = 0.5
# stay well below the corner frequency of any output stage, so that the source currents are capacitive
AC_FREQUENCY_HZ = 1e8
# bias points as swing shares
DRAIN_SHARES = (0.0, 0.25, 0.5)
GATE_SHARES = (0.25, 0.5, 0.75)
OUTPUT_EDGES = ("output_fall", "output_rise")
OUTPUT_CAPACITANCE = "output_capacitance_ff"
FEEDTHROUGH = "feedthrough_ff"
AC_TOLERANCE = 1e-9
DRIVEN = "driven_input"
# shares of the stage node's travel from its starting rail at which its waveform is sampled; the first and
# last also bound the window of the feedback fit
DRIVEN_LEVELS = (
    0.02, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 0.98,
)
# limits of an undecided feedback fit: the output's difference between the loads as a share of its swing,
# the condition number of the fit with its columns scaled to unit length, and the root-mean-square
# residual as a share of the largest stage difference
DRIVEN_OUTPUT_SHARE = 0.05
DRIVEN_CONDITION_LIMIT = 100.0
DRIVEN_RESIDUAL_SHARE = 0.3


class StageError(Exception):
    pass


class Driven(NamedTuple):
    levels: np.ndarray
    times: np.ndarray
    output: np.ndarray
    share: float
    recovery: float


@dataclass(frozen=True)
class Bias:
    edge: str
    figure: str
    gate: float
    drain: float

    @property
    def on_drain(self) -> bool:
        return self.figure == OUTPUT_CAPACITANCE


@dataclass
class Plan:
    target: Target
    path: Path
    folder: Path
    node: str | None = None
    vector: str | None = None
    reason: str | None = None
    driven_reason: str | None = None
    arcs: list[ArcRun] = field(default_factory=list)
    heavy_arcs: list[ArcRun] = field(default_factory=list)
    devices: list[sweep.Device] = field(default_factory=list)
    ac: spice.Run | None = None


def table_path(build: Path, corner: str, cell: str) -> Path:
    return build / "stages" / corner / f"{cell}.json"


def edge_figures(
    time, input_wave, stage_wave, current, input_swing: float, stage_swing: float, thresholds: Thresholds,
    input_rising: bool, stage_rising: bool, start: float, end: float,
) -> dict[str, float]:
    # arrival at the stage
    input_level = input_swing * (thresholds.input_rise if input_rising else thresholds.input_fall)
    input_time = measure.crossing(time, input_wave, input_level, input_rising, start, end)
    stage_time = measure.crossing(time, stage_wave, STAGE_THRESHOLD * stage_swing, stage_rising, start, end)

    # stage ramp and input charge
    span = thresholds.slew_span_rise if stage_rising else thresholds.slew_span_fall
    ramp = measure.slew(time, stage_wave, stage_swing, stage_rising, thresholds, start, end) / span
    figures = input_figures(time, input_wave, current, input_swing, input_rising, start, end)
    return {"arrival_ns": stage_time - input_time, "ramp_ns": ramp, **figures}


def input_figures(time, input_wave, current, input_swing: float, input_rising: bool, start: float, end: float) -> dict:
    half_swing = CHARGE_THRESHOLD * input_swing
    midpoint = measure.crossing(time, input_wave, half_swing, input_rising, start, end)
    return {
        "input_capacitance_pf": measure.capacitance(time, current, half_swing, input_rising, start, midpoint),
        INPUT_CHARGE: input_charge(time, input_wave, current, input_swing, input_rising, start, end),
    }


def input_charge(time, input_wave, current, input_swing: float, input_rising: bool, start: float, end: float) -> list[float]:
    charges = []
    for share in CHARGE_SHARES:
        moment = measure.crossing(time, input_wave, share * input_swing, input_rising, start, end)
        travelled = (share if input_rising else 1 - share) * input_swing
        charges.append(measure.capacitance(time, current, travelled, input_rising, start, moment) * travelled)
    return charges


def charge_at(table: dict, edge: str, transition_ns: float) -> tuple[np.ndarray, np.ndarray]:
    if not isinstance(table, dict):
        raise StageError("the cell has no input table")
    try:
        shares = np.asarray(table["charge_shares"], dtype=float)
        axis = np.asarray(table["input_transitions_ns"], dtype=float)
        charges = np.asarray(table[edge][INPUT_CHARGE], dtype=float)
    except KeyError as error:
        raise StageError(f"the input table has no {error}") from None
    except (TypeError, ValueError) as error:
        raise StageError(f"the input table holds a charge that is not a number: {error}") from None
    if shares.ndim != 1 or shares.size < 2 or np.any(np.diff(shares) <= 0) or shares[0] <= 0 or shares[-1] >= 1:
        raise StageError("the input table's charge shares do not rise inside the swing")
    if charges.shape != (axis.size, shares.size):
        raise StageError(f"{edge} {INPUT_CHARGE} holds {charges.shape} values for {axis.size} transitions by {shares.size} shares")
    if axis.size < 2 or np.any(np.diff(axis) <= 0):
        raise StageError("the input table's input transitions do not increase")
    if not axis[0] <= transition_ns <= axis[-1]:
        raise StageError(f"input transition {transition_ns:.4g} ns lies outside the input table's {axis[0]:.4g} to {axis[-1]:.4g} ns")
    # the charge grows along the edge, upwards in share for a rise and downwards for a fall
    growth = np.diff(charges, axis=1) if edge == "rise" else -np.diff(charges, axis=1)
    if not np.all(np.isfinite(charges)) or np.any(charges <= 0) or np.any(growth <= 0):
        raise StageError(f"the {edge} charge does not grow along the edge")
    return shares, np.array([np.interp(transition_ns, axis, column) for column in charges.T])


def measure_stage(arc: ArcRun, plots: list[raw.Plot], stage_vector: str | None) -> dict[str, dict[str, float]]:
    target = arc.target
    cell, corner = target.cell, target.corner
    pin = target.pin.lower()
    input_swing = cell.swing(target.pin, corner)
    stage_swing = cell.swing(cell.output, corner)
    positive = target.arc.sense == "positive_unate"
    results = {}
    try:
        plot = plots[-1]
        time = plot.time * 1e9
        input_wave = plot[f"v({pin}_0)"]
        output_wave = plot[f"v({cell.output.lower()}_0)"]
        stage_wave = None if stage_vector is None else plot[stage_vector]
        # milliamps for charge in picocoulombs
        current = plot[f"i(v{pin}_0)"] * 1e3
        for edge, start, end in (("rise", arc.rise_start, arc.fall_start), ("fall", arc.fall_start, arc.stop)):
            input_rising = edge == "rise"
            output_rising = input_rising == positive
            # the last stage inverts
            stage_rising = not output_rising
            if stage_wave is None:
                results[edge] = input_figures(time, input_wave, current, input_swing, input_rising, start, end)
                continue
            require_settled_edge(time, stage_wave, output_wave, stage_swing, stage_rising, start, end, (stage_vector, cell.output))
            results[edge] = edge_figures(
                time, input_wave, stage_wave, current, input_swing, stage_swing, target.thresholds,
                input_rising, stage_rising, start, end,
            )
    except (raw.RawError, measure.MeasureError, IndexError) as error:
        raise StageError(f"{arc.run.name}: {error}") from None
    return results


def run_edges(arc: ArcRun, plots: list[raw.Plot], stage_vector: str | None) -> dict[str, float]:
    # the output's fastest edge and each edge of a stage node inside the cell, each over its whole swing
    try:
        edges = {"fastest output edge": characterise.fastest_output_edge(arc, plots)}
        if stage_vector is not None and stage_vector != f"v({arc.target.pin.lower()}_0)":
            found = measure_stage(arc, plots, stage_vector)
            edges.update({f"stage node's {edge} edge": found[edge]["ramp_ns"] for edge in EDGES})
    except (raw.RawError, measure.MeasureError) as error:
        raise StageError(f"{arc.run.name}: {error}") from None
    return edges


def require_resolved(arc: ArcRun, plots: list[raw.Plot], stage_vector: str | None):
    # the step of a stage run must resolve the output's edges and the stage node's
    for what, edge in run_edges(arc, plots, stage_vector).items():
        if characterise.unresolved(arc, edge):
            raise StageError(
                f"{arc.run.name}: a maximum step of {arc.step * 1e3:.4g} ps does not resolve the {what} of {edge * 1e3:.4g} ps "
                f"after {arc.runs} runs"
            )


def resolve(plans: list[Plan], results: dict, kit_name: str, workers) -> dict:
    # run each input transition again, at both loads, at a finer step until its step resolves every edge of both
    # runs, because the feedback fit takes the difference of their stage nodes
    results = dict(results)
    while True:
        again = []
        for plan in plans:
            heavy = plan.heavy_arcs or [None] * len(plan.arcs)
            for index, (small, large) in enumerate(zip(plan.arcs, heavy)):
                pair = [arc for arc in (small, large) if arc is not None]
                edge = min(min(run_edges(arc, results[arc.run.name], plan.vector).values()) for arc in pair)
                if not characterise.unresolved(small, edge):
                    continue
                finer = [characterise.finer(arc, edge) for arc in pair]
                if finer[0] is None:
                    continue
                plan.arcs[index] = finer[0]
                if large is not None:
                    plan.heavy_arcs[index] = finer[1]
                again += finer
        if not again:
            return results
        found, failures = spice.execute_all([arc.run for arc in again], kit_name, "stage tables, finer steps", workers)
        if failures:
            raise StageError("stage runs failed: " + "; ".join(failures[name] for name in sorted(failures)))
        results.update(found)


def require_settled_edge(time, stage_wave, output_wave, swing: float, stage_rising: bool, start: float, end: float, names):
    tolerance = spice.SETTLE_SHARE * swing
    stage_start, stage_end = (0.0, swing) if stage_rising else (swing, 0.0)
    measure.require_settled(time, stage_wave, stage_start, tolerance, start, names[0])
    measure.require_settled(time, stage_wave, stage_end, tolerance, end, names[0])
    measure.require_settled(time, output_wave, stage_start, tolerance, end, names[1])


def travel_level(share: float, swing: float, stage_rising: bool) -> float:
    return (share if stage_rising else 1 - share) * swing


def driven_samples(time, stage_wave, output_wave, swing: float, stage_rising: bool, start: float, end: float):
    moments = np.array([
        measure.crossing(time, stage_wave, travel_level(share, swing, stage_rising), stage_rising, start, end)
        for share in DRIVEN_LEVELS
    ])
    middle = measure.crossing(time, stage_wave, STAGE_THRESHOLD * swing, stage_rising, start, end)
    return moments - middle, np.interp(moments, time, output_wave)


def feedback(small, large, swing: float, stage_rising: bool, start: float, end: float) -> tuple[float, float]:
    # common window and time points
    first, last = (travel_level(share, swing, stage_rising) for share in (DRIVEN_LEVELS[0], DRIVEN_LEVELS[-1]))
    begin = min(measure.crossing(run[0], run[1], first, stage_rising, start, end) for run in (small, large))
    finish = max(measure.crossing(run[0], run[1], last, stage_rising, start, end) for run in (small, large))
    time = np.union1d(small[0], large[0])
    time = np.union1d(time[(time > begin) & (time < finish)], [begin, finish])

    # large-load run less small-load run
    stage_difference = np.interp(time, large[0], large[1]) - np.interp(time, small[0], small[1])
    output_difference = np.interp(time, large[0], large[2]) - np.interp(time, small[0], small[2])
    stage_change = stage_difference - stage_difference[0]
    output_change = output_difference - output_difference[0]
    if np.max(np.abs(output_change)) < DRIVEN_OUTPUT_SHARE * swing:
        raise StageError(
            f"the output differs by at most {np.max(np.abs(output_change)):.3g} V between the loads, "
            f"below {DRIVEN_OUTPUT_SHARE:g} of its swing"
        )

    # fit the stage change to k times the output change less r times its integral, with r >= 0
    integral = np.concatenate(([0.0], np.cumsum(0.5 * (stage_change[1:] + stage_change[:-1]) * np.diff(time))))
    matrix = np.column_stack([output_change, -integral])
    lengths = np.linalg.norm(matrix, axis=0)
    if np.any(lengths == 0) or np.linalg.cond(matrix / lengths) > DRIVEN_CONDITION_LIMIT:
        raise StageError("the stage node's difference between the loads does not separate its feedback from its recovery")
    solution = optimize.lsq_linear(matrix / lengths, stage_change, bounds=([-np.inf, 0.0], [np.inf, np.inf]))
    if not solution.success:
        raise StageError(f"the feedback fit failed: {solution.message}")
    share, recovery = (float(value) for value in solution.x / lengths)

    # judge the fit
    residual = math.sqrt(np.mean((stage_change - matrix @ [share, recovery]) ** 2))
    size = float(np.max(np.abs(stage_change)))
    if residual > DRIVEN_RESIDUAL_SHARE * size:
        raise StageError(f"the feedback fit leaves {1000 * residual:.3g} mV rms against a stage difference of {1000 * size:.3g} mV")
    if not 0 < share < 1:
        raise StageError(f"the feedback share {share:.4g} lies outside 0 to 1")
    return share, recovery


def measure_driven(small: ArcRun, large: ArcRun, results: dict, stage_vector: str) -> dict[str, dict]:
    cell, corner = small.target.cell, small.target.corner
    swing = cell.swing(cell.output, corner)
    positive = small.target.arc.sense == "positive_unate"
    found = {}
    try:
        runs = []
        for arc in (small, large):
            plot = results[arc.run.name][-1]
            runs.append((plot.time * 1e9, plot[stage_vector], plot[f"v({cell.output.lower()}_0)"]))
        for edge, start, end in (("rise", small.rise_start, small.fall_start), ("fall", small.fall_start, small.stop)):
            # the last stage inverts
            stage_rising = (edge == "rise") != positive
            for run in runs:
                require_settled_edge(*run, swing, stage_rising, start, end, (stage_vector, cell.output))
            times, outputs = driven_samples(*runs[0], swing, stage_rising, start, end)
            try:
                share, recovery = feedback(runs[0], runs[1], swing, stage_rising, start, end)
            except StageError as error:
                raise StageError(f"{edge} edge against {large.run.name}: {error}") from None
            found[edge] = {
                "times_ns": times.tolist(),
                "output_v": outputs.tolist(),
                "feedback_share": share,
                "recovery_per_ns": recovery,
            }
    except (raw.RawError, measure.MeasureError, IndexError, StageError) as error:
        raise StageError(f"{small.run.name}: {error}") from None
    return found


def driven_at(table: dict, edge: str, transition_ns: float) -> Driven:
    if not isinstance(table, dict):
        raise StageError("the cell has no driven-input table")
    if edge not in EDGES:
        raise StageError(f"edge {edge!r} is neither rise nor fall")
    try:
        levels = np.asarray(table["levels"], dtype=float)
        loads = np.asarray(table["loads_pf"], dtype=float)
        axis = np.asarray(table["input_transitions_ns"], dtype=float)
        times = np.asarray(table[edge]["times_ns"], dtype=float)
        outputs = np.asarray(table[edge]["output_v"], dtype=float)
        shares = np.asarray(table[edge]["feedback_share"], dtype=float)
        recoveries = np.asarray(table[edge]["recovery_per_ns"], dtype=float)
    except KeyError as error:
        raise StageError(f"the driven-input table has no {error}") from None
    except (TypeError, ValueError) as error:
        raise StageError(f"the driven-input table holds a value that is not a number: {error}") from None

    # shapes and ranges
    if levels.ndim != 1 or levels.size < 2 or np.any(np.diff(levels) <= 0) or not (0 < levels[0] and levels[-1] < 1):
        raise StageError("the driven-input table's levels do not rise inside the swing")
    if loads.shape != (2,) or not 0 < loads[0] < loads[1]:
        raise StageError(f"the driven-input table's loads {loads.tolist()} are not a smaller and a larger load")
    if axis.ndim != 1 or axis.size < 2 or not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
        raise StageError("the driven-input table's input transitions do not increase")
    for name, values, shape in (
        ("times_ns", times, (axis.size, levels.size)),
        ("output_v", outputs, (axis.size, levels.size)),
        ("feedback_share", shares, (axis.size,)),
        ("recovery_per_ns", recoveries, (axis.size,)),
    ):
        if values.shape != shape:
            raise StageError(f"{edge} {name} holds {values.shape} values, not {shape}")
        if not np.all(np.isfinite(values)):
            raise StageError(f"{edge} {name} holds a value that is not finite")
    if np.any(np.diff(times, axis=1) <= 0):
        raise StageError(f"the {edge} times do not increase along the levels")
    if np.any(shares <= 0) or np.any(shares >= 1):
        raise StageError(f"a {edge} feedback share lies outside 0 to 1")
    if np.any(recoveries < 0):
        raise StageError(f"a {edge} recovery rate is negative")
    if not axis[0] <= transition_ns <= axis[-1]:
        raise StageError(
            f"input transition {transition_ns:.4g} ns lies outside the driven-input table's {axis[0]:.4g} to {axis[-1]:.4g} ns"
        )

    # interpolate sample by sample
    def at(column):
        return float(np.interp(transition_ns, axis, column))

    return Driven(
        levels,
        np.array([at(column) for column in times.T]),
        np.array([at(column) for column in outputs.T]),
        at(shares),
        at(recoveries),
    )


def deviation(times, delta_output, share: float, recovery: float) -> np.ndarray:
    # exact for an output difference that is linear between the time points, from no deviation at the first
    times = np.asarray(times, dtype=float)
    delta_output = np.asarray(delta_output, dtype=float)
    if times.ndim != 1 or times.shape != delta_output.shape or times.size < 1:
        raise StageError("the times and the output difference differ in length or are empty")
    if not np.all(np.isfinite(times)) or not np.all(np.isfinite(delta_output)) or np.any(np.diff(times) < 0):
        raise StageError("the times run backwards or a value is not finite")
    if not math.isfinite(share) or not math.isfinite(recovery) or recovery < 0:
        raise StageError(
            f"feedback share {share:.4g} and recovery rate {recovery:.4g} per ns are not a finite share and a rate of at least 0"
        )
    result = np.zeros(times.size)
    for i in range(1, times.size):
        x = recovery * (times[i] - times[i - 1])
        # the ramp's gain (1 - e^-x) / x tends to 1 as x goes to 0
        gain = -math.expm1(-x) / x if x > 0 else 1.0
        result[i] = result[i - 1] * math.exp(-x) + share * (delta_output[i] - delta_output[i - 1]) * gain
    return result


def stage_at(table: dict, edge: str, transition_ns: float, figures: tuple[str, ...] = FIGURES) -> dict[str, float]:
    if not isinstance(table, dict):
        raise StageError("the cell has no stage table")
    if edge not in EDGES:
        raise StageError(f"edge {edge!r} is neither rise nor fall")
    try:
        axis = np.asarray(table["input_transitions_ns"], dtype=float)
        columns = {figure: np.asarray(table[edge][figure], dtype=float) for figure in figures}
    except KeyError as error:
        raise StageError(f"the stage table has no {error}") from None
    except (TypeError, ValueError) as error:
        raise StageError(f"the stage table holds a value that is not a number: {error}") from None
    if axis.ndim != 1 or axis.size < 2:
        raise StageError(f"the stage table holds {axis.size} input transitions, fewer than two")
    for figure, column in columns.items():
        if column.shape != axis.shape:
            raise StageError(f"{edge} {figure} holds {column.size} values for {axis.size} input transitions")
    if not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
        raise StageError("the stage table's input transitions do not increase")
    if not axis[0] <= transition_ns <= axis[-1]:
        raise StageError(
            f"input transition {transition_ns:.4g} ns lies outside the stage table's {axis[0]:.4g} to {axis[-1]:.4g} ns"
        )
    return {figure: float(np.interp(transition_ns, axis, column)) for figure, column in columns.items()}


def biases(supply: float) -> list[Bias]:
    points = []
    # output_fall drives the nmos
    for edge, drain_start, gate_start in (("output_fall", supply, 0.0), ("output_rise", 0.0, supply)):
        drain_end, gate_end = supply - drain_start, supply - gate_start
        for share in DRAIN_SHARES:
            drain = drain_start + share * (drain_end - drain_start)
            points.append(Bias(edge, OUTPUT_CAPACITANCE, gate_end, round(drain, 6)))
        for share in GATE_SHARES:
            gate = gate_start + share * (gate_end - gate_start)
            points.append(Bias(edge, FEEDTHROUGH, round(gate, 6), drain_start))
    return points


def analyses(points: list[Bias]) -> list[str]:
    lines = []
    for bias in points:
        lines += [
            f"alter vg dc = {bias.gate:.6g}",
            f"alter vd dc = {bias.drain:.6g}",
            f"alter vd acmag = {int(bias.on_drain)}",
            f"alter vg acmag = {int(not bias.on_drain)}",
            f"ac lin 1 {AC_FREQUENCY_HZ:.0f} {AC_FREQUENCY_HZ:.0f}",
            "write out.raw v(g) v(d) i(vd)",
        ]
    return lines


def device_lines(devices: list[sweep.Device]) -> list[str]:
    if sorted(device.kind for device in devices) != ["nmos", "pmos"]:
        raise StageError(f"an output stage needs one nmos and one pmos, not {[device.path for device in devices]}")
    lines = []
    for device in sorted(devices, key=lambda device: device.kind):
        if not device.parameters:
            raise StageError(f"{device.cell} {device.path}: the instance has no parameters")
        if device.kind == "nmos":
            lines.append(f"Xnmos d g 0 0 {device.model} {device.parameters}")
        else:
            lines.append(f"Xpmos d g supply supply {device.model} {device.parameters}")
    return lines


def ac_deck(cell_name: str, corner: Corner, models: str, options: str, supply: float, devices: list[str]) -> str:
    return spice.render(
        "stage_ac.sp",
        cell=cell_name,
        frequency=f"{AC_FREQUENCY_HZ:g}",
        corner=corner.name,
        models=models,
        options=options,
        temp=f"{corner.temp:g}",
        supply=f"{supply:g}",
        devices="\n".join(devices),
        analyses="\n".join(analyses(biases(supply))),
    )


def ac_run(target: Target, devices: list[sweep.Device], folder: Path) -> spice.Run:
    cell, corner = target.cell, target.corner
    deck = ac_deck(
        cell.name,
        corner,
        spice.models_block(target.kit_name, corner, []),
        spice.options_line(target.options),
        cell.swing(cell.output, corner),
        device_lines(devices),
    )
    return spice.Run(f"{target.key}/output_stage", folder, deck, None)


def capacitances(plots: list[raw.Plot], points: list[Bias], where: str) -> dict[str, dict]:
    if len(plots) != len(points):
        raise StageError(f"{where}: {len(plots)} AC analyses in the raw file, expected {len(points)}")

    # capacitance at each bias
    omega = 2 * math.pi * AC_FREQUENCY_HZ
    values = {}
    for plot, bias in zip(plots, points):
        at = f"{where}: gate {bias.gate:g} V, drain {bias.drain:g} V"
        try:
            frequency, gate, drain, current = (plot[name] for name in ("frequency", "v(g)", "v(d)", "i(vd)"))
        except raw.RawError as error:
            raise StageError(f"{at}: {error}") from None
        if frequency.size != 1 or abs(frequency[0] - AC_FREQUENCY_HZ) > AC_TOLERANCE * AC_FREQUENCY_HZ:
            raise StageError(f"{at}: the analysis is not at {AC_FREQUENCY_HZ:g} Hz alone")
        drive = (1.0, 0.0) if bias.on_drain else (0.0, 1.0)
        if abs(drain[0] - drive[0]) > AC_TOLERANCE or abs(gate[0] - drive[1]) > AC_TOLERANCE:
            raise StageError(f"{at}: the small-signal drive is not on the {'drain' if bias.on_drain else 'gate'} alone")
        # ngspice gives the current from d through the source, so the current into the drain is its negative
        into_drain = -complex(current[0])
        susceptance = into_drain.imag if bias.on_drain else -into_drain.imag
        value = susceptance / omega * 1e15
        if not math.isfinite(value) or value <= 0:
            raise StageError(f"{at}: {bias.figure} is {value:.4g} fF, not positive")
        values.setdefault(bias.edge, {}).setdefault(bias.figure, []).append((bias, value))

    # average over the biases
    result = {}
    for edge in OUTPUT_EDGES:
        output_points = values[edge][OUTPUT_CAPACITANCE]
        feedthrough_points = values[edge][FEEDTHROUGH]
        result[edge] = {
            OUTPUT_CAPACITANCE: float(np.mean([value for _, value in output_points])),
            FEEDTHROUGH: float(np.mean([value for _, value in feedthrough_points])),
            "gate_for_output_capacitance_v": output_points[0][0].gate,
            "drain_biases_v": [bias.drain for bias, _ in output_points],
            "output_capacitance_points_ff": [value for _, value in output_points],
            "drain_for_feedthrough_v": feedthrough_points[0][0].drain,
            "gate_biases_v": [bias.gate for bias, _ in feedthrough_points],
            "feedthrough_points_ff": [value for _, value in feedthrough_points],
        }
    return result


def plan_target(target: Target, build: Path) -> Plan:
    # find the last stage
    cell, corner = target.cell, target.corner
    folder = build / "runs" / "stages" / corner.name / cell.name
    plan = Plan(target, table_path(build, corner.name, cell.name), folder)
    try:
        plan.node = sweep.last_stage_input(target.kit_name, cell.name, cell.library, cell.output)
    except sweep.SweepError as error:
        plan.reason = str(error)

    # input capacitance and stage runs
    pin = target.pin
    inner = () if plan.node in (None, pin) else (plan.node,)
    if plan.node is not None:
        plan.vector = f"v({pin.lower()}_0)" if plan.node == pin else characterise.instance_vector(plan.node)
    local = replace(target, folder=folder)
    # both loads of an input transition at the smallest load's step, because the feedback fit takes the difference
    # of their stage nodes
    load = min(target.loads)
    steps = [characterise.deck_step(target, slew, [load], target.gap) for slew in target.slews]
    plan.arcs = [
        characterise.arc_run(local, slew, [load], f"transition_{index}", target.gap, inner, steps[index])
        for index, slew in enumerate(target.slews)
    ]

    # largest load, inner stages only
    if inner and len(set(target.loads)) == 1:
        plan.driven_reason = f"{cell.name} ran at {target.loads[0]:g} pF alone at {corner.name}, so its feedback between two loads is not measured"
    elif inner:
        heavy = max(target.loads)
        plan.heavy_arcs = [
            characterise.arc_run(local, slew, [heavy], f"transition_{index}_largest_load", target.gap, inner, steps[index])
            for index, slew in enumerate(target.slews)
        ]

    # output stage capacitances
    if cell.name in sweep.FIT_CELLS:
        plan.devices = sweep.output_stage(target.kit_name, cell.name, cell.library, cell.output)
        plan.ac = ac_run(target, plan.devices, folder / "output_stage")
    return plan


def stage_table(plan: Plan, results: dict, build: Path, figures: tuple[str, ...]) -> dict:
    target = plan.target
    cell, corner = target.cell, target.corner
    table = {
        "input_pin": target.pin,
        "stage_node": plan.node,
        "vector": plan.vector,
        "load_pf": plan.arcs[0].loads[0],
        "input_swing_v": cell.swing(target.pin, corner),
        "stage_swing_v": cell.swing(cell.output, corner),
        "input_transitions_ns": [arc.slew for arc in plan.arcs],
        "rise": {figure: [] for figure in figures},
        "fall": {figure: [] for figure in figures},
        "run_folder": str(plan.folder.relative_to(build)),
    }
    for arc in plan.arcs:
        found = measure_stage(arc, results[arc.run.name], plan.vector)
        for edge in EDGES:
            for figure in figures:
                table[edge][figure].append(found[edge][figure])
    return table


def driven_table(plan: Plan, results: dict, build: Path) -> dict:
    table = {
        "loads_pf": [plan.arcs[0].loads[0], plan.heavy_arcs[0].loads[0]],
        "input_transitions_ns": [arc.slew for arc in plan.arcs],
        "levels": list(DRIVEN_LEVELS),
        "rise": {},
        "fall": {},
        "run_folder": str(plan.folder.relative_to(build)),
    }
    for small, large in zip(plan.arcs, plan.heavy_arcs):
        found = measure_driven(small, large, results, plan.vector)
        for edge in EDGES:
            for name, value in found[edge].items():
                table[edge].setdefault(name, []).append(value)
    return table


def output_stage_entry(plan: Plan, results: dict, build: Path) -> dict:
    target = plan.target
    supply = target.cell.swing(target.cell.output, target.corner)
    entry = {
        "devices": [{"path": device.path, "model": device.model, "parameters": device.parameters} for device in plan.devices],
        "supply_v": supply,
        "frequency_hz": AC_FREQUENCY_HZ,
        **capacitances(results[plan.ac.name], biases(supply), plan.ac.name),
        "run_folder": str(plan.ac.folder.relative_to(build)),
    }
    return entry


def write_tables(project: Project, targets: list[Target], build: Path, workers) -> list[Path]:
    # prepare each finished cell
    # write none for a cell with side inputs, because no route drives or ends in one
    plans = []
    for target in targets:
        if target.miss is not None or not target.done or len(target.cell.inputs) > 1:
            table_path(build, target.corner.name, target.cell.name).unlink(missing_ok=True)
            continue
        plans.append(plan_target(target, build))

    # run the stage decks
    runs = [arc.run for plan in plans for arc in plan.arcs + plan.heavy_arcs]
    runs += [plan.ac for plan in plans if plan.ac is not None]
    if not runs:
        results = {}
    else:
        results, failures = spice.execute_all(runs, project.kit, "stage tables", workers)
        if failures:
            raise StageError("stage runs failed: " + "; ".join(failures[name] for name in sorted(failures)))

    # one table per cell, from runs whose steps resolve their edges
    results = resolve(plans, results, project.kit, workers)
    for plan in plans:
        for arc in plan.arcs + plan.heavy_arcs:
            require_resolved(arc, results[arc.run.name], plan.vector)
    written = []
    for plan in plans:
        target = plan.target
        content = {
            "generated_by": GENERATED_BY,
            "cell": target.cell.name,
            "corner": target.corner.name,
            "library": target.cell.library,
            "input": {**stage_table(plan, results, build, INPUT_FIGURES + (INPUT_CHARGE,)), "charge_shares": list(CHARGE_SHARES)},
            "stage": stage_table(plan, results, build, FIGURES) if plan.vector is not None else None,
            "stage_reason": plan.reason,
            DRIVEN: driven_table(plan, results, build) if plan.heavy_arcs else None,
            f"{DRIVEN}_reason": plan.driven_reason,
            "output_stage": output_stage_entry(plan, results, build) if plan.ac is not None else None,
        }
        plan.path.parent.mkdir(parents=True, exist_ok=True)
        plan.path.write_text(json.dumps(content, indent=1, default=float) + "\n")
        written.append(plan.path)
    return written
