import math

import numpy as np
from scipy import integrate

from ebbxt.closed_form import ClosedFormError, Holding, Line, Resistor, Subthreshold, Switching, capacitance_matrix

RELATIVE_TOLERANCE = 1e-10
ABSOLUTE_TOLERANCE_V = 1e-12
# segments between events, each ended by a ramp corner, a sub-threshold boundary or a receiver band edge
MAX_SEGMENTS = 400


class Drive:
    # one driver's current into its near node, from the law itself rather than the closed forms' regions
    def __init__(self, driver):
        self.driver = driver
        self.sign = 1.0 if isinstance(driver, Resistor) or not driver.falling else -1.0
        if isinstance(driver, Holding) and driver.curve is not None:
            raise ClosedFormError("the integration takes a holding device's law, not its drain sweep")

    @property
    def bounded(self) -> bool:
        return isinstance(self.driver, (Switching, Holding)) and isinstance(self.driver.transistor, Subthreshold)

    def vds(self, near: float) -> float:
        return float(self.driver.vds(near))

    def current(self, t: float, near: float, saturated: bool) -> float:
        driver = self.driver
        if isinstance(driver, Resistor):
            return driver.conductance * (driver.rail - near)
        law, Vds = driver.transistor, self.vds(near)
        if isinstance(driver, Holding):
            Vov = driver.full_overdrive
        else:
            if t < driver.start:
                return 0.0
            Vov = float(driver.overdrive(t))
        if isinstance(law, Subthreshold):
            flowing = law.saturation(Vov) * law.factor(Vds) if saturated else law.conductance(Vov) * Vds
        else:
            flowing = law.current(Vov, Vds) if Vov > 0 else 0.0
        return self.sign * flowing

    def feedthrough(self, t: float) -> float:
        # the gate-drain feed-through pushes the output against its edge while the input ramps
        driver = self.driver
        if not isinstance(driver, Switching) or not driver.start <= t < driver.end:
            return 0.0
        return -self.sign * driver.feedthrough * driver.slope(t)


def route_conductance(lines: list[Line]) -> np.ndarray:
    size = 2 * len(lines)
    G = np.zeros((size, size))
    for k, line in enumerate(lines):
        g = 1.0 / line.resistance
        G[2 * k, 2 * k] += g
        G[2 * k + 1, 2 * k + 1] += g
        G[2 * k, 2 * k + 1] -= g
        G[2 * k + 1, 2 * k] -= g
    return G


def breakpoints(lines: list[Line]) -> list[float]:
    found = set()
    for line in lines:
        if isinstance(line.driver, Switching):
            found.update(line.driver.breaks)
    return sorted(found)


def segment_events(lines: list[Line], drives: list[Drive], regions: list[bool], bands: list[int], far: int, level: float, sense: float):
    # the level, each sub-threshold device's boundary and each receiver's band edges, with the change each brings
    def level_event(time, state):
        return state[far] - level

    level_event.terminal, level_event.direction = True, sense
    events, changes = [level_event], [None]
    for k, drive in enumerate(drives):
        if drive.bounded:

            def boundary_event(time, state, k=k, boundary=4 * drive.driver.transistor.Ut):
                return drives[k].vds(state[2 * k]) - boundary

            boundary_event.terminal, boundary_event.direction = True, -1.0 if regions[k] else 1.0
            events.append(boundary_event)
            changes.append(("region", k))
    for k, entry in enumerate(lines):
        receiver = entry.receiver
        if receiver is None:
            continue
        for step, index in ((-1, bands[k] - 1), (1, bands[k])):
            if 0 <= index < len(receiver.edges):

                def band_event(time, state, k=k, edge=receiver.edges[index]):
                    return state[2 * k + 1] - edge

                band_event.terminal, band_event.direction = True, float(step)
                events.append(band_event)
                changes.append(("band", k, step))
    return events, changes


def crossing(lines: list[Line], coupling: float, line: int, level: float, falling: bool, horizon: float) -> float:
    # the far node's crossing of a level, by solve_ivp at tight tolerances on the same circuit and driver laws as
    # the closed forms, with the region of every sub-threshold device and the band of every receiver held fixed
    # between events so that each segment's right-hand side is smooth
    if len(lines) not in (1, 2):
        raise ClosedFormError(f"the integration describes one or two lines, not {len(lines)}")
    drives = [Drive(entry.driver) for entry in lines]
    G = route_conductance(lines)
    starts = [entry.driver.start for entry in lines if isinstance(entry.driver, Switching)]
    t = min(starts, default=0.0)
    x = np.array([value for entry in lines for value in (entry.driver.initial, entry.driver.initial)], dtype=float)
    far, sense = 2 * line + 1, -1.0 if falling else 1.0
    if not sense * (level - x[far]) > 0:
        raise ClosedFormError(f"line {line} starts at {x[far]:.4g} V, past the level {level:.4g} V")

    # fixed states of the first segment
    saturated = [drive.bounded and drive.vds(x[2 * k]) >= 4 * drive.driver.transistor.Ut for k, drive in enumerate(drives)]
    bands = [0 if entry.receiver is None else entry.receiver.band(x[2 * k + 1]) for k, entry in enumerate(lines)]
    corners = [moment for moment in breakpoints(lines) if moment > t] + [horizon]

    for _ in range(MAX_SEGMENTS):
        C = capacitance_matrix(lines, coupling, bands)
        if not np.all(np.diag(C) > 0):
            raise ClosedFormError("the integration needs a capacitance on every node")
        inverse = np.linalg.inv(C)
        regions = list(saturated)

        def derivative(time, state):
            forcing = np.zeros(state.size)
            for k, drive in enumerate(drives):
                forcing[2 * k] = drive.current(time, state[2 * k], regions[k]) + drive.feedthrough(time)
            return inverse @ (forcing - G @ state)

        events, changes = segment_events(lines, drives, regions, bands, far, level, sense)

        # one segment to the next corner or event
        end = corners[0]
        found = integrate.solve_ivp(
            derivative, (t, end), x, method="Radau", rtol=RELATIVE_TOLERANCE, atol=ABSOLUTE_TOLERANCE_V, events=events,
        )
        if found.status < 0:
            raise ClosedFormError(f"the integration failed at {t:.6g} ns ({found.message})")
        hits = [(float(times[0]), n) for n, times in enumerate(found.t_events) if times.size]
        if not hits:
            t, x = end, found.y[:, -1]
            corners.pop(0)
            if not corners:
                raise ClosedFormError(f"line {line} does not cross {level:.4g} V within {horizon:.6g} ns")
            continue
        moment, n = min(hits)
        if changes[n] is None:
            return moment
        t, x = moment, found.y_events[n][0]
        change = changes[n]
        if change[0] == "region":
            saturated[change[1]] = not saturated[change[1]]
        else:
            bands[change[1]] += change[2]
    raise ClosedFormError(f"the integration needs more than {MAX_SEGMENTS} segments")


def relative_difference(closed: float, integrated: float, delay: float) -> float:
    if not (math.isfinite(closed) and math.isfinite(integrated) and delay > 0):
        raise ClosedFormError(f"the delays {closed}, {integrated} and {delay} ns are not finite with a positive delay")
    return 100 * (closed - integrated) / delay
