import json
import re
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from ebbxt import cells, files, kit, netlists, raw, spice, transistor
from ebbxt.kit import Corner
from ebbxt.project import STUDY, Project

FIT_CELLS = ("sg13g2_inv_4", "sg13g2_inv_8", "sg13g2_IOPadIn")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SWEEP_POINTS = 120
OUTPUT_STAGE = "output stage"
STAGE_INPUT_DRIVER = "last-stage input driver"
RESISTORS = ("rppd", "rsil", "rhigh")
# leaf devices by node count
LEAVES = {**dict.fromkeys(MOS_MODELS, 4), **dict.fromkeys(RESISTORS, 3), **dict.fromkeys(netlists.JUNCTION_DIODES, 2)}
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$", re.I)


class SweepError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    cell: str
    path: str
    model: str
    w: float
    l: float
    ng: int
    # the gate's net, by its path below the cell
    gate: str = ""
    # parameter words as written
    parameters: str = field(default="", compare=False)
    role: str = OUTPUT_STAGE

    @property
    def kind(self) -> str:
        return self.model.rsplit("_", 1)[1]

    @property
    def sign(self) -> float:
        return 1.0 if self.kind == "nmos" else -1.0


@dataclass(frozen=True)
class Element:
    path: str
    model: str
    # nets named at their highest level
    nodes: tuple[str, ...]
    words: str

    @property
    def ends(self) -> tuple[str, ...]:
        if self.model in MOS_MODELS:
            return self.nodes[0], self.nodes[2]
        if self.model in RESISTORS:
            return self.nodes[0], self.nodes[1]
        return ()


@dataclass(frozen=True)
class Bias:
    source: str
    drain: str
    source_voltage: float
    # lowest and highest levels
    gate_swing: tuple[float, float]
    drain_swing: tuple[float, float]
    sign: float

    def span(self, swing: tuple[float, float]) -> float:
        return max(self.sign * (level - self.source_voltage) for level in swing)

    @property
    def gate_span(self) -> float:
        return self.span(self.gate_swing)

    @property
    def drain_span(self) -> float:
        return self.span(self.drain_swing)

    def as_dict(self) -> dict:
        return {
            "source": self.source,
            "source_voltage": self.source_voltage,
            "drain": self.drain,
            "gate_swing": list(self.gate_swing),
            "drain_swing": list(self.drain_swing),
            "swept_vgs": self.gate_span,
            "swept_vds": self.drain_span,
        }


def spice_number(text: str) -> float:
    match = NUMBER.match(text.strip())
    if not match:
        raise SweepError(f"{text!r} is not a SPICE number")
    value, suffix = float(match.group(1)), match.group(2).lower()
    if suffix.startswith("meg"):
        return value * 1e6
    return value * SCALES.get(suffix[:1], 1.0)


def device_line(line: str) -> tuple[list[str], str, dict[str, str], str] | None:
    words = line.split()
    names = [word for word in words[1:] if "=" not in word]
    if not names or names[-1] not in MOS_MODELS:
        return None
    assignments = [word for word in words[1:] if "=" in word]
    parameters = dict(word.lower().split("=", 1) for word in assignments)
    return names[:-1], names[-1], parameters, " ".join(assignments)


def mos_device(cell_name: str, path: str, model: str, words: str, gate: str, role: str) -> Device:
    parameters = dict(word.lower().split("=", 1) for word in words.split())
    try:
        w, l = spice_number(parameters["w"]), spice_number(parameters["l"])
    except KeyError as error:
        raise SweepError(f"{cell_name}: device {path} has no {error}") from None
    ng = int(spice_number(parameters.get("ng", "1")))
    return Device(cell_name, path, model, w, l, ng, gate, words, role)


def output_stage(kit_name: str, cell_name: str, library: str, output: str) -> list[Device]:
    # drains on the output, followed down by port
    netlist = kit.netlist(kit_name, library)
    blocks = netlists.subcircuits(netlist.read_text(), str(netlist))
    found = []

    def visit(name, net, path):
        if name not in blocks:
            raise SweepError(f"{cell_name}: subcircuit {name} is not in {netlist}")
        for line in blocks[name][1:-1]:
            device = device_line(line)
            if device is not None:
                nodes, model, parameters, words = device
                if nodes[0] == net:
                    found.append(mos_device(cell_name, path + line.split()[0], model, words, path + nodes[1], OUTPUT_STAGE))
                continue
            target = netlists.instance_target(line)
            if target in blocks:
                nodes = [word for word in line.split()[1:] if "=" not in word][:-1]
                ports = blocks[target][0].split()[2:]
                for node, port in zip(nodes, ports):
                    if node == net:
                        visit(target, port, path + line.split()[0] + ".")

    visit(cell_name, output, "")
    kinds = sorted(device.kind for device in found)
    if kinds != ["nmos", "pmos"]:
        raise SweepError(f"{cell_name}: the output {output} is driven by {kinds or 'no device'}, not one nmos and one pmos")
    return found


def last_stage_input(kit_name: str, cell_name: str, library: str, output: str) -> str:
    gates = {device.gate for device in output_stage(kit_name, cell_name, library, output)}
    if len(gates) != 1:
        raise SweepError(f"{cell_name}: the output stage's gates lie on {sorted(gates)}, not one net")
    return gates.pop()


def flatten(text: str, source: str, cell_name: str) -> tuple[list[Element], dict[str, str]]:
    blocks = netlists.subcircuits(text, source)
    elements, aliases = [], {}

    def visit(name, path, outer, parents):
        if name in parents:
            raise SweepError(f"{cell_name}: subcircuit {name} instantiates itself")
        ports = blocks[name][0].split()[2:]
        if len(ports) != len(outer):
            raise SweepError(f"{cell_name}: instance {path.rstrip('.')} gives {len(outer)} nodes to the {len(ports)} ports of {name}")
        nets = dict(zip(ports, outer))

        def flat(node):
            # a global net keeps its name at every level
            return node if node.endswith("!") else nets.setdefault(node, path + node)

        for line in blocks[name][1:-1]:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            where = path + words[0]
            names = [word for word in words if "=" not in word]
            if words[0][0].lower() != "x" or len(names) < 3:
                raise SweepError(f"{cell_name}: line {where} of {name} is not an instance")
            target, nodes = names[-1], [flat(node) for node in names[1:-1]]
            if target in blocks:
                visit(target, where + ".", nodes, parents + [name])
            elif target in LEAVES:
                if len(nodes) != LEAVES[target]:
                    raise SweepError(f"{cell_name}: {where} gives {len(nodes)} nodes to {target}, which has {LEAVES[target]}")
                elements.append(Element(where, target, tuple(nodes), " ".join(word for word in words if "=" in word)))
            else:
                raise SweepError(f"{cell_name}: {where} names {target}, which is neither a subcircuit of {source} nor a kit device")
        aliases.update({path + node: net for node, net in nets.items()})

    if cell_name not in blocks:
        raise SweepError(f"{cell_name}: subcircuit {cell_name} is not in {source}")
    ports = blocks[cell_name][0].split()[2:]
    visit(cell_name, "", ports, [])
    return elements, aliases


def cell_elements(kit_name: str, cell_name: str, library: str) -> tuple[list[Element], dict[str, str], Path]:
    netlist = kit.netlist(kit_name, library)
    return *flatten(netlist.read_text(), str(netlist), cell_name), netlist


def stage_input_drivers(kit_name: str, cell_name: str, library: str, net: str) -> list[Device]:
    elements, aliases, netlist = cell_elements(kit_name, cell_name, library)
    if net not in aliases:
        raise SweepError(f"{cell_name}: {netlist} holds no net {net}")

    # take either end of the channel as the drain, because the kit writes the level shifter's hv
    # inverter with its source on the node that it drives
    found = [
        mos_device(cell_name, element.path, element.model, element.words, element.nodes[1], STAGE_INPUT_DRIVER)
        for element in elements
        if element.model in MOS_MODELS and aliases[net] in element.ends
    ]
    if not found:
        raise SweepError(f"{cell_name}: no device has its drain on {net}")
    return found


def net_swing(net: str, elements: list[Element], cell: cells.Cell, corner: Corner, passed: frozenset = frozenset()) -> tuple[float, float]:
    # supplies and pins, every ground at 0 V
    if net in cell.supplies:
        name = cell.supplies[net]
        level = kit.supply_voltage(corner, name, name in cell.grounds)
        return level, level
    if net in (*cell.inputs, cell.output):
        return 0.0, cell.swing(net, corner)

    # follow channels and resistors
    levels = []
    for element in elements:
        ends = element.ends
        if net in ends:
            other = ends[1] if ends[0] == net else ends[0]
            if other not in passed | {net}:
                levels += net_swing(other, elements, cell, corner, passed | {net})
    if not levels:
        raise SweepError(f"{cell.name}: nothing drives the net {net}")
    return min(levels), max(levels)


def device_bias(kit_name: str, cell: cells.Cell, device: Device, corner: Corner) -> Bias:
    elements, _, netlist = cell_elements(kit_name, cell.name, cell.library)
    where = f"{cell.name} {device.path} at {corner.name}"
    element = next((element for element in elements if element.path == device.path), None)
    if element is None or element.model != device.model:
        raise SweepError(f"{where}: {netlist} holds no {device.model} of that name")
    first, gate, second, bulk = element.nodes

    # source on a supply
    supplied = [net for net in (first, second) if net in cell.supplies]
    if len(supplied) != 1:
        raise SweepError(f"{where}: {len(supplied)} ends of the channel lie on a supply, not one")
    source = supplied[0]
    drain = second if source == first else first
    source_voltage = net_swing(source, elements, cell, corner)[0]

    # refuse a bulk away from the source, because the sweep deck ties the two
    if net_swing(bulk, elements, cell, corner) != (source_voltage, source_voltage):
        raise SweepError(f"{where}: the bulk lies on {bulk}, away from the source on {source}")
    bias = Bias(source, drain, source_voltage, net_swing(gate, elements, cell, corner), net_swing(drain, elements, cell, corner), device.sign)
    for name, swing in (("gate", bias.gate_swing), ("drain", bias.drain_swing)):
        if not bias.span(swing) > 0:
            raise SweepError(f"{where}: the {name} swings from {swing[0]:g} V to {swing[1]:g} V, never beyond the source at {source_voltage:g} V in the {device.kind}'s sense")
    return bias


def drain_voltages(span: float, Ut: float) -> list[float]:
    # three below 4 Ut for the sub-linear conductance, four up to the span
    return [round(value, 4) for value in (Ut, 2 * Ut, 3 * Ut, span / 4, span / 2, 3 * span / 4, span)]


def gate_voltages(span: float) -> list[float]:
    return [round(value, 4) for value in (span / 3, span / 2, 2 * span / 3, 5 * span / 6, span)]


def offset_drain_voltages(span: float, Ut: float) -> list[float]:
    # three below 4 Ut and three above, between the fitted levels
    return [round(value, 4) for value in (1.5 * Ut, 2.5 * Ut, 3.5 * Ut, 3 * span / 8, 5 * span / 8, 7 * span / 8)]


def offset_gate_voltages(span: float) -> list[float]:
    # odd twelfths of the span, between the fitted levels, moved up half a step onto the offset sweeps' gate grid
    half_step = span / SWEEP_POINTS / 2
    return [round(fraction * span + half_step, 6) for fraction in (3 / 12, 5 / 12, 7 / 12, 9 / 12, 11 / 12)]


def sweep_run(kit_name: str, device: Device, corner: Corner, folder: Path, bias: Bias, options: str = "") -> spice.Run:
    gate_span, drain_span, sign = bias.gate_span, bias.drain_span, device.sign
    gate_step, drain_step = gate_span / SWEEP_POINTS, drain_span / SWEEP_POINTS
    Ut = transistor.thermal_voltage(corner.temp)
    write = "write out.raw v(g) v(d) i(vd)"
    gate_sweep = f"0 {sign * gate_span:g} {sign * gate_step:g}"
    drain_sweep = f"0 {sign * drain_span:g} {sign * drain_step:g}"
    gate_offset = f"{sign * gate_step / 2:g} {sign * (gate_span - gate_step / 2):g} {sign * gate_step:g}"
    drain_offset = f"{sign * drain_step / 2:g} {sign * (drain_span - drain_step / 2):g} {sign * drain_step:g}"
    analyses = []
    for vds in drain_voltages(drain_span, Ut):
        analyses += [f"alter vd dc = {sign * vds:g}", f"dc vg {gate_sweep}", write]
    for vgs in gate_voltages(gate_span):
        analyses += [f"alter vg dc = {sign * vgs:g}", f"dc vd {drain_sweep}", write]

    # put the offset grid after the fitted sweeps, so that their points stay exactly as they were
    for vds in offset_drain_voltages(drain_span, Ut):
        analyses += [f"alter vd dc = {sign * vds:g}", f"dc vg {gate_offset}", write]
    for vgs in offset_gate_voltages(gate_span):
        analyses += [f"alter vg dc = {sign * vgs:g}", f"dc vd {drain_offset}", write]
    deck = spice.render(
        "sweep.sp",
        model=device.model,
        cell=device.cell,
        device=device.path,
        w=f"{device.w * 1e6:.6g}u",
        l=f"{device.l * 1e9:.6g}n",
        ng=device.ng,
        corner=corner.name,
        models=spice.models_block(kit_name, corner, []),
        options=spice.options_line(options),
        temp=f"{corner.temp:g}",
        analyses="\n".join(analyses),
    )
    name = f"{corner.name}/{device.cell}/{device.path}"
    return spice.Run(name, folder / corner.name / device.cell / device.path, deck, None)


def magnitudes(plots: list[raw.Plot], device: Device, drain_span: float, size: int, where: str) -> transistor.Points:
    vgs, vds, current = [], [], []
    for plot in plots:
        gate, drain, source_current = plot["v(g)"], plot["v(d)"], plot["i(vd)"]
        if gate.size != size:
            raise SweepError(f"{where}: a sweep holds {gate.size} points, expected {size}")
        # the drain current flows out of the drain source's positive node, so its sign is the device's
        drain_current = -device.sign * source_current
        for values in (gate, drain):
            if np.any(device.sign * values < -1e-9):
                raise SweepError(f"{where}: a bias has the wrong sign")
        keep = device.sign * drain > drain_span / SWEEP_POINTS / 4
        if np.any(drain_current[keep] <= 0):
            raise SweepError(f"{where}: a drain current flows the wrong way")
        vgs.append(np.abs(gate[keep]))
        vds.append(np.abs(drain[keep]))
        current.append(drain_current[keep])
    return transistor.Points(np.concatenate(vgs), np.concatenate(vds), np.concatenate(current))


def points(plots: list[raw.Plot], device: Device, corner: Corner, bias: Bias) -> tuple[transistor.Points, transistor.Points]:
    gate_span, drain_span, Ut = bias.gate_span, bias.drain_span, transistor.thermal_voltage(corner.temp)
    where = f"{device.cell} {device.path} at {corner.name}"
    fitted = len(drain_voltages(drain_span, Ut)) + len(gate_voltages(gate_span))
    offset = len(offset_drain_voltages(drain_span, Ut)) + len(offset_gate_voltages(gate_span))
    if len(plots) != fitted + offset:
        raise SweepError(f"{where}: {len(plots)} sweeps in the raw file, expected {fitted} on the fitted grid and {offset} on the offset grid")
    grid = magnitudes(plots[:fitted], device, drain_span, SWEEP_POINTS + 1, where)
    offset_points = magnitudes(plots[fitted:], device, drain_span, SWEEP_POINTS, where)

    # hold the fitted grid to its spans, because a deck swept over other spans gives the same counts
    for name, span, top in (("gate", gate_span, grid.vgs.max()), ("drain", drain_span, grid.vds.max())):
        if abs(top - span) > span / SWEEP_POINTS / 4:
            raise SweepError(f"{where}: the fitted grid reaches a {name} voltage of {top:g} V, not its span of {span:g} V")

    # every fitted gate voltage is a whole number of steps, so an offset one must lie near the middle of a step
    step = gate_span / SWEEP_POINTS
    if np.any(np.abs(offset_points.vgs / step % 1 - 0.5) > 0.25):
        raise SweepError(f"{where}: a gate voltage of the offset grid lies on the fitted grid's steps of {step:g} V")
    return grid, offset_points


def hold_sweep(data: transistor.Points, gate_span: float, where: str) -> dict:
    # the drain sweep at the largest gate voltage, where an output stage that holds its rail works
    at = np.abs(data.vgs - gate_span) < gate_span / SWEEP_POINTS / 4
    if np.count_nonzero(at) < SWEEP_POINTS // 2:
        raise SweepError(f"{where}: the fitted grid holds {np.count_nonzero(at)} points at a gate voltage of {gate_span:g} V")
    order = np.argsort(data.vds[at])
    vds, current = data.vds[at][order], data.current[at][order]
    return {"vgs": gate_span, "vds": [0.0, *map(float, vds)], "current": [0.0, *map(float, current)]}


def require_below_threshold(supply: float, threshold: float, where: str):
    if not supply < threshold:
        raise SweepError(f"{where}: the study supply {supply:g} V is not below the fitted threshold {threshold:.3f} V")


def fit_devices(project: Project, build: Path, corner_names: list[str], workers: int | None = None) -> list[Path]:
    corners = [project.corner(name) for name in corner_names if name != STUDY.name]
    if STUDY.name in corner_names:
        corners.append(STUDY)
    typical = [corner for corner in project.corners if corner.process == STUDY.process and corner.temp == STUDY.temp]
    if STUDY in corners and not typical:
        raise SweepError("the subvt fit takes its thresholds from a corner at tt and 25 C, and the project has none")
    if STUDY in corners and typical[0] not in corners:
        corners.insert(0, typical[0])
    with files.replacing(fit_path(build, corner.name) for corner in corners):
        return fit_corners(project, build, corners, typical, workers)


def fit_path(build: Path, corner: str) -> Path:
    return build / "fit" / f"{corner}.json"


def fit_corners(project: Project, build: Path, corners: list[Corner], typical: list[Corner], workers: int | None) -> list[Path]:
    # output stages and stage-input drivers
    described = {name: cells.describe(project.kit, name, project.corners[0]) for name in FIT_CELLS}
    devices, drivers = [], []
    for name, cell in described.items():
        devices += output_stage(project.kit, name, cell.library, cell.output)
    for name, cell in described.items():
        if cell.pad_cell:
            node = last_stage_input(project.kit, name, cell.library, cell.output)
            drivers += stage_input_drivers(project.kit, name, cell.library, node)

    # leave the drivers out at the study corner, where the hv stages do not switch
    plan = [(corner, device) for corner in corners for device in devices]
    plan += [(corner, device) for corner in corners if corner is not STUDY for device in drivers]
    biases = {(corner.name, device): device_bias(project.kit, described[device.cell], device, corner) for corner, device in plan}
    folder = build / "runs" / "fit"
    runs = {
        (corner.name, device): sweep_run(project.kit, device, corner, folder, biases[(corner.name, device)], project.spice_options)
        for corner, device in plan
    }
    results, failures = spice.execute_all(list(runs.values()), project.kit, "device sweeps", workers)
    if failures:
        raise SweepError("device sweeps failed: " + "; ".join(failures.values()))

    fits = {}

    def fitted(corner, device):
        where = f"{device.model} of {device.cell} ({device.path}) at {corner.name}"
        bias = biases[(corner.name, device)]
        data, offset = points(results[runs[(corner.name, device)].name], device, corner, bias)
        entry = {key: value for key, value in asdict(device).items() if key != "parameters"}
        entry["bias"] = bias.as_dict()
        if corner is STUDY:
            threshold = fits[(typical[0].name, device)].VT
            require_below_threshold(STUDY.vdd, threshold, where)
        else:
            strong = transistor.fit_strong(data, where)
            fits[(corner.name, device)] = strong
            offset_error = transistor.strong_offset_grid_error(strong, offset, where)
            entry["strong_inversion"] = {**strong.as_dict(), "offset_grid": offset_error.as_dict()}
            if device.role == OUTPUT_STAGE:
                entry["hold_sweep"] = hold_sweep(data, bias.gate_span, where)
            threshold = strong.VT
        # fit the variant with a drain factor at the study corner alone, where the closed forms use it
        for key, drain in (("subthreshold", False), ("subthreshold_dibl", True)):
            if drain and corner is not STUDY:
                continue
            weak = transistor.fit_subthreshold(data, threshold, corner.temp, where, drain)
            saturation, linear = transistor.subthreshold_offset_grid_errors(weak, offset, where)
            entry[key] = {**weak.as_dict(), "offset_grid_saturation": saturation.as_dict(), "offset_grid_linear": linear.as_dict()}
        return entry

    # write the drivers into a list of their own, because the closed forms take every entry of a cell
    # in devices as its output stage
    written = []
    for corner in corners:
        content = {"corner": asdict(corner), "devices": [fitted(corner, device) for device in devices]}
        if corner is not STUDY:
            content["stage_input_drivers"] = [fitted(corner, device) for device in drivers]
        path = fit_path(build, corner.name)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(content, indent=1) + "\n")
        written.append(path)
    return written
