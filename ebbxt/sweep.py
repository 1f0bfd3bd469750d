import json
import re
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from ebbxt import cells, kit, netlists, raw, spice, transistor
from ebbxt.kit import Corner
from ebbxt.project import Project

FIT_CELLS = ("sg13g2_inv_4", "sg13g2_inv_8", "sg13g2_IOPadIn")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
# the sub-threshold study runs its core paths at this supply, which must lie below every fitted threshold
SUBVT = Corner("subvt", "tt", 0.3, 25.0)
SWEEP_POINTS = 120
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
    # the instance's parameter words as the netlist line gives them
    parameters: str = field(default="", compare=False)

    @property
    def kind(self) -> str:
        return self.model.rsplit("_", 1)[1]

    @property
    def sign(self) -> float:
        return 1.0 if self.kind == "nmos" else -1.0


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
                    try:
                        w, l = spice_number(parameters["w"]), spice_number(parameters["l"])
                    except KeyError as error:
                        raise SweepError(f"{cell_name}: device {path}{line.split()[0]} has no {error}") from None
                    ng = int(spice_number(parameters.get("ng", "1")))
                    found.append(Device(cell_name, path + line.split()[0], model, w, l, ng, path + nodes[1], words))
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


def drain_voltages(supply: float, Ut: float) -> list[float]:
    # three below 4 Ut for the sub-linear conductance, four up to the supply
    return [round(value, 4) for value in (Ut, 2 * Ut, 3 * Ut, supply / 4, supply / 2, 3 * supply / 4, supply)]


def gate_voltages(supply: float) -> list[float]:
    return [round(value, 4) for value in (supply / 3, supply / 2, 2 * supply / 3, 5 * supply / 6, supply)]


def offset_drain_voltages(supply: float, Ut: float) -> list[float]:
    # three below 4 Ut and three above, between the fitted levels
    return [round(value, 4) for value in (1.5 * Ut, 2.5 * Ut, 3.5 * Ut, 3 * supply / 8, 5 * supply / 8, 7 * supply / 8)]


def offset_gate_voltages(supply: float) -> list[float]:
    # odd twelfths of the supply, between the fitted levels, moved up half a step onto the offset sweeps' gate grid
    half_step = supply / SWEEP_POINTS / 2
    return [round(fraction * supply + half_step, 6) for fraction in (3 / 12, 5 / 12, 7 / 12, 9 / 12, 11 / 12)]


def sweep_run(kit_name: str, device: Device, corner: Corner, folder: Path) -> spice.Run:
    supply, sign = corner.vdd, device.sign
    step = supply / SWEEP_POINTS
    Ut = transistor.thermal_voltage(corner.temp)
    write = "write out.raw v(g) v(d) i(vd)"
    full = f"0 {sign * supply:g} {sign * step:g}"
    offset = f"{sign * step / 2:g} {sign * (supply - step / 2):g} {sign * step:g}"
    analyses = []
    for vds in drain_voltages(supply, Ut):
        analyses += [f"alter vd dc = {sign * vds:g}", f"dc vg {full}", write]
    for vgs in gate_voltages(supply):
        analyses += [f"alter vg dc = {sign * vgs:g}", f"dc vd {full}", write]

    # the offset grid comes after the fitted sweeps, so that their points stay exactly as they were
    for vds in offset_drain_voltages(supply, Ut):
        analyses += [f"alter vd dc = {sign * vds:g}", f"dc vg {offset}", write]
    for vgs in offset_gate_voltages(supply):
        analyses += [f"alter vg dc = {sign * vgs:g}", f"dc vd {offset}", write]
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
        temp=f"{corner.temp:g}",
        analyses="\n".join(analyses),
    )
    name = f"{corner.name}/{device.cell}/{device.path}"
    return spice.Run(name, folder / corner.name / device.cell / device.path, deck, None)


def magnitudes(plots: list[raw.Plot], device: Device, supply: float, size: int, where: str) -> transistor.Points:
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
        keep = device.sign * drain > supply / SWEEP_POINTS / 4
        if np.any(drain_current[keep] <= 0):
            raise SweepError(f"{where}: a drain current flows the wrong way")
        vgs.append(np.abs(gate[keep]))
        vds.append(np.abs(drain[keep]))
        current.append(drain_current[keep])
    return transistor.Points(np.concatenate(vgs), np.concatenate(vds), np.concatenate(current))


def points(plots: list[raw.Plot], device: Device, corner: Corner) -> tuple[transistor.Points, transistor.Points]:
    supply, Ut = corner.vdd, transistor.thermal_voltage(corner.temp)
    where = f"{device.cell} {device.path} at {corner.name}"
    fitted = len(drain_voltages(supply, Ut)) + len(gate_voltages(supply))
    offset = len(offset_drain_voltages(supply, Ut)) + len(offset_gate_voltages(supply))
    if len(plots) != fitted + offset:
        raise SweepError(f"{where}: {len(plots)} sweeps in the raw file, expected {fitted} on the fitted grid and {offset} on the offset grid")
    grid = magnitudes(plots[:fitted], device, supply, SWEEP_POINTS + 1, where)
    unseen = magnitudes(plots[fitted:], device, supply, SWEEP_POINTS, where)

    # every fitted gate voltage is a whole number of steps, so an offset one must lie near the middle of a step
    step = supply / SWEEP_POINTS
    if np.any(np.abs(unseen.vgs / step % 1 - 0.5) > 0.25):
        raise SweepError(f"{where}: a gate voltage of the offset grid lies on the fitted grid's steps of {step:g} V")
    return grid, unseen


def require_below_threshold(supply: float, threshold: float, where: str):
    if not supply < threshold:
        raise SweepError(f"{where}: the study supply {supply:g} V is not below the fitted threshold {threshold:.3f} V")


def fit_devices(project: Project, build: Path, corner_names: list[str], workers: int | None = None) -> list[Path]:
    corners = [project.corner(name) for name in corner_names if name != SUBVT.name]
    if SUBVT.name in corner_names:
        corners.append(SUBVT)
    typical = [corner for corner in project.corners if corner.process == SUBVT.process and corner.temp == SUBVT.temp]
    if SUBVT in corners and not typical:
        raise SweepError("the subvt fit takes its thresholds from a corner at tt and 25 C, and the project has none")
    if SUBVT in corners and typical[0] not in corners:
        corners.insert(0, typical[0])

    devices = []
    for name in FIT_CELLS:
        cell = cells.describe(project.kit, name, project.corners[0])
        devices += output_stage(project.kit, name, cell.library, cell.output)
    folder = build / "runs" / "fit"
    runs = {(corner.name, device): sweep_run(project.kit, device, corner, folder) for corner in corners for device in devices}
    results, failures = spice.execute_all(list(runs.values()), project.kit, "device sweeps", workers)
    if failures:
        raise SweepError("device sweeps failed: " + "; ".join(failures.values()))

    fits = {}
    written = []
    for corner in corners:
        entries = []
        for device in devices:
            where = f"{device.model} of {device.cell} ({device.path}) at {corner.name}"
            data, offset = points(results[runs[(corner.name, device)].name], device, corner)
            entry = {key: value for key, value in asdict(device).items() if key != "parameters"}
            if corner is SUBVT:
                threshold = fits[(typical[0].name, device)].VT
                require_below_threshold(SUBVT.vdd, threshold, where)
            else:
                strong = transistor.fit_strong(data, where)
                fits[(corner.name, device)] = strong
                unseen = transistor.strong_unseen(strong, offset, where)
                entry["strong_inversion"] = {**strong.as_dict(), "unseen": unseen.as_dict()}
                threshold = strong.VT
            weak = transistor.fit_subthreshold(data, threshold, corner.temp, where)
            saturation, linear = transistor.subthreshold_unseen(weak, offset, where)
            entry["subthreshold"] = {**weak.as_dict(), "unseen_saturation": saturation.as_dict(), "unseen_linear": linear.as_dict()}
            entries.append(entry)
        path = build / "fit" / f"{corner.name}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps({"corner": asdict(corner), "devices": entries}, indent=1) + "\n")
        written.append(path)
    return written
