import math
from dataclasses import dataclass, field

import numpy as np
from scipy import linalg, optimize, special

# work in V, mA, kohm, pF and ns, so that mA = pF V / ns and kohm pF = ns

# root bracketing
BRACKET_POINTS = 64
OPEN_STEP_NS = 1e-4
OPEN_DOUBLINGS = 60
ROOT_TOLERANCE_NS = 1e-9

# driver laws
LAMBDA_PASSES = 2
LINEAR_PIECES = 3
# cut a holding device's law finer, because its drain voltage stays near zero, where the law bends most
HOLD_PIECES = 24
OVERDRIVE_SPAN_V = 1e-12
PIECE_EDGE_V = 1e-12
TRAVEL_TOLERANCE_V = 1e-12

# region count and end
MAX_REGIONS = 64
GROWING_RATE_SHARE = 1e-9
# search a glitch peak on this many intervals of each region, and the last region over this many of its slowest time constants
PEAK_POINTS = 256
PEAK_TIME_CONSTANTS = 20.0
# count a receiver's node as past a band edge only this far beyond it, or beyond its voltage at the region's start
# where a crossing time found within the root tolerance leaves it short of the edge, so that a region that opens
# on an edge does not close at once
BAND_MARGIN_V = 1e-9
# take the last region's state 1 ms after its start as its final value, far beyond any time constant of a route
FINAL_TIME_NS = 1e6
FINAL_MARGIN_V = 1e-9


class ClosedFormError(Exception):
    pass


@dataclass(frozen=True)
class Transistor:
    VT: float
    K: float  # mA / V^alpha
    alpha: float
    lam: float
    Pv: float

    def saturation_voltage(self, Vov):
        return self.Pv * np.asarray(Vov, dtype=float) ** (self.alpha / 2)

    def saturation(self, Vov: float) -> float:
        return self.K * Vov**self.alpha

    def conductance(self, Vov: float) -> float:
        # fit g Vds to the linear-region law by least squares over 0 <= Vds <= Vdsat, which gives the 1.25 and 0.9
        return 1.25 * self.K / self.Pv * Vov ** (self.alpha / 2) + 0.9 * self.lam * self.K * Vov**self.alpha

    def mean_conductance(self, low: float, high: float) -> float:
        if high - low < OVERDRIVE_SPAN_V:
            return self.conductance(high)
        lam_power, slope_power = self.alpha + 1, self.alpha / 2 + 1
        integral = (
            1.25 / self.Pv * (high**slope_power - low**slope_power) / slope_power
            + 0.9 * self.lam * (high**lam_power - low**lam_power) / lam_power
        )
        return self.K * integral / (high - low)

    def hold(self, Vov: float) -> float:
        # slope at zero drain voltage
        return 2 * self.K / self.Pv * Vov ** (self.alpha / 2)

    def current(self, Vov: float, Vds: float) -> float:
        Vdsat = float(self.saturation_voltage(Vov))
        x = min(Vds / Vdsat, 1.0)
        return self.saturation(Vov) * (1 + self.lam * Vds) * (2 - x) * x

    def piece(self, Vov: float, index: int, count: int = LINEAR_PIECES) -> tuple[float, float, float]:
        # pieces numbered down from Vdsat
        Vdsat = float(self.saturation_voltage(Vov))
        high = Vdsat * (count - index) / count
        low = Vdsat * (count - index - 1) / count
        slope = (self.current(Vov, high) - self.current(Vov, low)) / (high - low)
        return low, slope, self.current(Vov, low) - slope * low


@dataclass
class Switching:
    transistor: Transistor
    # ramp is the input's full-swing time, not a slew between thresholds, and the input crosses 50% at centre
    swing: float
    ramp: float
    falling: bool
    output_capacitance: float
    feedthrough: float
    centre: float = 0.0
    # a piecewise-linear drive in place of the straight ramp: times and the input's travel from its
    # starting rail, rising from 0 to the swing
    points: tuple[tuple[float, float], ...] | None = None

    def __post_init__(self):
        if not 0 < self.transistor.VT < self.swing:
            raise ClosedFormError(f"VT {self.transistor.VT:.3f} V does not lie inside the stage swing of {self.swing:g} V")
        if self.points is None:
            if not self.ramp > 0:
                raise ClosedFormError(f"a stage input ramp of {self.ramp} ns is not positive")
            start = self.centre - self.ramp / 2
            self.points = ((start, 0.0), (start + self.ramp, self.swing))
        times, travel = (np.array(column, dtype=float) for column in zip(*self.points))
        if times.size < 2 or np.any(np.diff(times) <= 0):
            raise ClosedFormError("a stage input's times do not increase")
        if np.any(np.diff(travel) < 0) or abs(travel[0]) > TRAVEL_TOLERANCE_V or abs(travel[-1] - self.swing) > TRAVEL_TOLERANCE_V:
            raise ClosedFormError(f"a stage input does not travel steadily from 0 to its swing of {self.swing:g} V")
        self.times, self.travel = times, travel
        self.ramp = float(times[-1] - times[0])

    @property
    def start(self) -> float:
        return float(self.times[0])

    @property
    def end(self) -> float:
        return float(self.times[-1])

    @property
    def on(self) -> float:
        VT = self.transistor.VT
        i = int(np.flatnonzero(self.travel >= VT)[0])
        low, high = self.travel[i - 1], self.travel[i]
        return float(self.times[i - 1] + (VT - low) / (high - low) * (self.times[i] - self.times[i - 1]))

    @property
    def breaks(self) -> list[float]:
        return [float(t) for t in self.times]

    def slope(self, t: float) -> float:
        i = int(np.clip(np.searchsorted(self.times, t + ROOT_TOLERANCE_NS, side="right") - 1, 0, self.times.size - 2))
        return float((self.travel[i + 1] - self.travel[i]) / (self.times[i + 1] - self.times[i]))

    @property
    def initial(self) -> float:
        return self.swing if self.falling else 0.0

    @property
    def full_overdrive(self) -> float:
        return self.swing - self.transistor.VT

    def overdrive(self, t) -> np.ndarray:
        return np.clip(np.interp(np.asarray(t, dtype=float), self.times, self.travel) - self.transistor.VT, 0.0, self.full_overdrive)

    def boundary(self, t) -> np.ndarray:
        return self.transistor.saturation_voltage(self.overdrive(t))

    def vds(self, near) -> np.ndarray:
        return np.asarray(near) if self.falling else self.swing - np.asarray(near)

    def crossing_time(self, travel: float) -> float:
        return float(np.interp(travel, self.travel, self.times))


@dataclass
class Holding:
    # an output stage holding its rail through its active device at full overdrive, on the fitted law's chords
    # in either direction of its drain voltage, and saturated past Vdsat
    transistor: Transistor
    swing: float
    # True where the nmos holds the output low
    falling: bool
    output_capacitance: float
    feedthrough: float = 0.0
    # the device's own drain sweep at full overdrive, drain voltages and currents, for the chords below Vdsat
    curve: tuple[tuple[float, ...], tuple[float, ...]] | None = None

    def __post_init__(self):
        if not 0 < self.transistor.VT < self.swing:
            raise ClosedFormError(f"VT {self.transistor.VT:.3f} V does not lie inside the stage swing of {self.swing:g} V")
        if self.curve is not None:
            vds, current = (np.asarray(column, dtype=float) for column in self.curve)
            Vdsat = float(self.transistor.saturation_voltage(self.full_overdrive))
            if vds.shape != current.shape or vds.size < 2 or np.any(np.diff(vds) <= 0) or vds[0] != 0 or vds[-1] < Vdsat:
                raise ClosedFormError(f"a holding device's sweep does not run from 0 V up to its Vdsat of {Vdsat:.3f} V")
            if not np.all(np.isfinite(current)) or np.any(current < 0) or current[0] != 0:
                raise ClosedFormError("a holding device's sweep holds a current that is negative, not finite or not 0 at 0 V")

    def chord(self, piece: int) -> tuple[float, float, float]:
        if self.curve is None:
            return self.transistor.piece(self.full_overdrive, piece, self.pieces)
        low, high = self.edges(piece)
        vds, current = self.curve
        low_current, high_current = np.interp([low, high], vds, current)
        slope = (high_current - low_current) / (high - low)
        return low, float(slope), float(low_current - slope * low)

    @property
    def initial(self) -> float:
        return 0.0 if self.falling else self.swing

    @property
    def full_overdrive(self) -> float:
        return self.swing - self.transistor.VT

    def vds(self, near) -> np.ndarray:
        return np.asarray(near) if self.falling else self.swing - np.asarray(near)

    pieces: int = HOLD_PIECES

    def edges(self, piece: int) -> tuple[float, float]:
        # piece -1 is saturated
        Vdsat = float(self.transistor.saturation_voltage(self.full_overdrive))
        if piece < 0:
            return Vdsat, math.inf
        return Vdsat * (self.pieces - piece - 1) / self.pieces, Vdsat * (self.pieces - piece) / self.pieces

    def mode(self, piece: int) -> str:
        return "saturated" if piece < 0 else f"linear_{piece}"


def holding_functions(driver: Holding, piece: int, region, k: int, start: float) -> list[tuple[int, object]]:
    # margins to the edges of the holding device's present piece, with the piece each leads to
    low, high = driver.edges(piece)
    found = []
    if piece != driver.pieces - 1:
        below = min(low, start) - BAND_MARGIN_V
        found.append((piece + 1 if piece >= 0 else 0, lambda times: driver.vds(region.states(times)[:, 2 * k]) - below))
    if math.isfinite(high):
        above = max(high, start) + BAND_MARGIN_V
        found.append((piece - 1 if piece > 0 else -1, lambda times: above - driver.vds(region.states(times)[:, 2 * k])))
    return found


@dataclass
class Resistor:
    # driver holding its rail
    conductance: float  # mS
    rail: float
    initial: float
    output_capacitance: float = 0.0


@dataclass(frozen=True)
class Receiver:
    # capacitance in bands of the far node's voltage: capacitances[i] below edges[i], the last above edges[-1]
    edges: tuple[float, ...]
    capacitances: tuple[float, ...]

    def __post_init__(self):
        if len(self.capacitances) != len(self.edges) + 1:
            raise ClosedFormError(f"a receiver with {len(self.edges)} band edges needs {len(self.edges) + 1} capacitances")
        if np.any(np.diff(self.edges) <= 0):
            raise ClosedFormError("a receiver's band edges do not rise")
        if not all(value > 0 for value in self.capacitances):
            raise ClosedFormError(f"a receiver's band capacitances {self.capacitances} are not all positive")

    def band(self, voltage: float) -> int:
        return int(np.searchsorted(self.edges, voltage, side="right"))


@dataclass
class Line:
    driver: Switching | Resistor
    resistance: float
    # ground capacitance of the far node, without a receiver given by bands
    capacitance: float
    receiver: Receiver | None = None


@dataclass
class Term:
    # vector times (t - origin)^power
    vector: np.ndarray
    origin: float | None = None
    power: float = 0.0

    def value(self, t: float) -> float:
        if self.origin is None:
            return 1.0
        return max(t - self.origin, 0.0) ** self.power


def response(w: np.ndarray, term: Term, start: float, t) -> np.ndarray:
    # modal response from zero
    elapsed = np.multiply.outer(np.asarray(t, dtype=float) - start, np.ones_like(w))
    if term.origin is None:
        return np.where(w > 0, -np.expm1(-w * elapsed) / np.where(w > 0, w, 1.0), elapsed)
    power = term.power

    def J(u):
        # clamp at zero, because a region may open up to the root tolerance before its term's origin
        u = np.maximum(u, 0.0)
        return u ** (power + 1) / (power + 1) * special.hyp1f1(1.0, power + 2.0, -w * u)

    return J(elapsed + (start - term.origin)) - np.exp(-w * elapsed) * J(np.full_like(elapsed, start - term.origin))


class Region:
    def __init__(self, start, end, capacitance, conductance, terms, state, modes):
        self.start, self.end, self.modes = start, end, modes
        dynamic_nodes = np.any(capacitance != 0, axis=1)
        if not dynamic_nodes.any():
            raise ClosedFormError("the network has no capacitance")
        self.dynamic = dynamic_nodes
        algebraic_nodes = ~dynamic_nodes
        G = conductance

        # eliminate the nodes without capacitance
        if algebraic_nodes.any():
            try:
                self.algebraic = np.linalg.inv(G[np.ix_(algebraic_nodes, algebraic_nodes)])
            except np.linalg.LinAlgError:
                raise ClosedFormError("a node without capacitance has no conductance") from None
            coupling = G[np.ix_(dynamic_nodes, algebraic_nodes)]
            reduced = G[np.ix_(dynamic_nodes, dynamic_nodes)] - coupling @ self.algebraic @ G[np.ix_(algebraic_nodes, dynamic_nodes)]
        else:
            self.algebraic = np.zeros((0, 0))
            coupling = np.zeros((int(dynamic_nodes.sum()), 0))
            reduced = G
        self.algebraic_coupling = G[np.ix_(algebraic_nodes, dynamic_nodes)]
        self.terms = terms

        # modes of the reduced network
        capacitive = capacitance[np.ix_(dynamic_nodes, dynamic_nodes)]
        w, V = linalg.eigh((reduced + reduced.T) / 2, capacitive)
        if np.any(w < -GROWING_RATE_SHARE * max(1.0, np.max(np.abs(w)))):
            raise ClosedFormError("the region's network has a growing mode")
        self.w, self.V = np.maximum(w, 0.0), V
        self.y0 = V.T @ capacitive @ state[dynamic_nodes]
        self.modal = [
            V.T @ (term.vector[dynamic_nodes] - coupling @ self.algebraic @ term.vector[algebraic_nodes]) for term in terms
        ]

    def state(self, t: float) -> np.ndarray:
        return self.states(np.array([t]))[0]

    def states(self, times) -> np.ndarray:
        times = np.asarray(times, dtype=float)
        if np.any(times < self.start - ROOT_TOLERANCE_NS):
            raise ClosedFormError(f"time {np.min(times):.6g} ns lies before the region that starts at {self.start:.6g} ns")

        # modal solution
        y = np.exp(-np.multiply.outer(times - self.start, self.w)) * self.y0
        for modal, term in zip(self.modal, self.terms):
            y = y + modal * response(self.w, term, self.start, times)

        # node voltages
        x = np.empty((times.size, self.dynamic.size))
        x[:, self.dynamic] = y @ self.V.T
        if (~self.dynamic).any():
            forcing = sum(np.multiply.outer([term.value(t) for t in times], term.vector[~self.dynamic]) for term in self.terms)
            x[:, ~self.dynamic] = (forcing - x[:, self.dynamic] @ self.algebraic_coupling.T) @ self.algebraic.T
        return x


def first_root(function, start: float, end: float) -> float | None:
    # bracket on a grid
    if end == math.inf:
        grid = np.concatenate(([start], start + OPEN_STEP_NS * 2.0 ** np.arange(OPEN_DOUBLINGS)))
    else:
        grid = np.linspace(start, end, BRACKET_POINTS + 1)
    values = np.asarray(function(grid), dtype=float)

    # refine the first bracket
    past = np.flatnonzero(values <= 0)
    if past.size == 0:
        return None
    i = int(past[0])
    if i == 0:
        return float(start)
    if end == math.inf:
        return first_root(function, float(grid[i - 1]), float(grid[i]))
    if values[i] == 0:
        return float(grid[i])
    return float(optimize.brentq(lambda t: float(function(np.array([t]))[0]), grid[i - 1], grid[i], xtol=ROOT_TOLERANCE_NS))


@dataclass
class Solution:
    lines: list[Line]
    regions: list[Region] = field(default_factory=list)
    # saturation exit time per line
    exits: dict[int, float] = field(default_factory=dict)

    def state(self, t: float) -> np.ndarray:
        for region in self.regions:
            if t <= region.end:
                return region.state(max(t, region.start))
        raise ClosedFormError(f"time {t:.6g} ns lies after the last region")

    def peak(self, line: int, rail: float, upward: bool) -> tuple[float, float]:
        node, sign = 2 * line + 1, 1.0 if upward else -1.0
        best = (0.0, self.regions[0].start)
        for region in self.regions:
            end = region.end
            if end == math.inf:
                slowest = np.min(region.w[region.w > 0]) if np.any(region.w > 0) else 0.0
                if slowest == 0:
                    raise ClosedFormError("the last region has no decaying mode to end the peak search")
                end = region.start + PEAK_TIME_CONSTANTS / slowest
            grid = np.linspace(region.start, end, PEAK_POINTS + 1)
            excursion = sign * (region.states(grid)[:, node] - rail)
            candidates = [0, grid.size - 1]
            candidates += [i for i in range(1, grid.size - 1) if excursion[i] >= excursion[i - 1] and excursion[i] >= excursion[i + 1]]
            for i in candidates:
                moment, value = float(grid[i]), float(excursion[i])
                if 0 < i < grid.size - 1:
                    found = optimize.minimize_scalar(
                        lambda u: -sign * (region.state(u)[node] - rail), bounds=(grid[i - 1], grid[i + 1]), method="bounded",
                        options={"xatol": ROOT_TOLERANCE_NS},
                    )
                    if -found.fun > value:
                        moment, value = float(found.x), float(-found.fun)
                if value > best[0]:
                    best = (value, moment)
        return best

    def near(self, line: int, times) -> np.ndarray:
        first = self.regions[0]
        values = np.full(len(times), first.state(first.start)[2 * line], dtype=float)
        for region in self.regions:
            inside = (np.asarray(times) >= region.start) & (np.asarray(times) <= region.end)
            if inside.any():
                values[inside] = region.states(np.asarray(times)[inside])[:, 2 * line]
        return values

    def crossing(self, line: int, level: float, falling: bool) -> float:
        node = 2 * line + 1
        sign = 1.0 if falling else -1.0
        edge = "falling" if falling else "rising"
        first, last = self.regions[0], self.regions[-1]

        # refuse a level the node starts beyond or reaches only as its final rail, because no region holds that crossing
        final = last.state(last.start + FINAL_TIME_NS)[node]
        if not sign * (first.state(first.start)[node] - level) > 0 or not sign * (final - level) < -FINAL_MARGIN_V:
            raise ClosedFormError(f"the {edge} crossing of {level:.4g} V on line {line} lies in no region")

        # first region that holds it
        for region in self.regions:
            found = first_root(lambda t: sign * (region.states(t)[:, node] - level), region.start, region.end)
            if found is not None:
                return found
        raise ClosedFormError(f"the {edge} crossing of {level:.4g} V on line {line} lies in no region")

    def order(self, line: int) -> str:
        # a fast input ends its ramp before the driver leaves saturation, a slow one after
        driver = self.lines[line].driver
        if not isinstance(driver, Switching):
            return "held"
        return "fast" if self.exits[line] >= driver.end else "slow"

    def summary(self) -> list[dict]:
        return [{"start_ns": region.start, "end_ns": region.end, "modes": list(region.modes)} for region in self.regions]


def capacitance_matrix(lines: list[Line], coupling: float, bands: list[int] | None = None) -> np.ndarray:
    size = 2 * len(lines)
    C = np.zeros((size, size))
    for k, line in enumerate(lines):
        C[2 * k, 2 * k] = line.driver.output_capacitance
        C[2 * k + 1, 2 * k + 1] = line.capacitance
        if line.receiver is not None:
            C[2 * k + 1, 2 * k + 1] += line.receiver.capacitances[bands[k]]
    if len(lines) == 2:
        C[1, 1] += coupling
        C[3, 3] += coupling
        C[1, 3] -= coupling
        C[3, 1] -= coupling
    return C


def piece_at(driver, near: float, known: int) -> int:
    # move only downwards through the pieces, and count a drain voltage on a piece's lower edge as past it
    Vds = float(driver.vds(near))
    index = known
    while index < LINEAR_PIECES - 1 and Vds <= driver.transistor.piece(driver.full_overdrive, index)[0] + PIECE_EDGE_V:
        index += 1
    return index


def mode_at(driver, t: float, near: float, left: bool, known: int = 0) -> str:
    if isinstance(driver, Resistor):
        return "held"
    # count an event within the root tolerance as past, as scheduled does
    if t < driver.start - ROOT_TOLERANCE_NS:
        return "idle"
    if t < driver.on - ROOT_TOLERANCE_NS:
        return "off"
    ramping = t < driver.end - ROOT_TOLERANCE_NS
    if left or not driver.vds(near) > driver.boundary(t):
        return "linear_ramp" if ramping else f"linear_{piece_at(driver, near, known)}"
    return "saturated_ramp" if ramping else "saturated"


def scheduled(driver, t: float) -> float:
    if isinstance(driver, (Resistor, Holding)):
        return math.inf
    later = [moment for moment in (driver.on, *driver.breaks) if moment > t + ROOT_TOLERANCE_NS]
    return min(later, default=math.inf)


def stamp(lines: list[Line], modes: list[str], start: float, end: float, factors: dict[int, float]):
    size = 2 * len(lines)
    G = np.zeros((size, size))
    constant = np.zeros(size)
    terms = []
    for k, (line, mode) in enumerate(zip(lines, modes)):
        near, far = 2 * k, 2 * k + 1

        # stamp the route resistance
        if not line.resistance > 0:
            raise ClosedFormError(f"line {k} has a route resistance of {line.resistance} kohm")
        g = 1.0 / line.resistance
        G[near, near] += g
        G[far, far] += g
        G[near, far] -= g
        G[far, near] -= g

        # stamp the driver by mode
        driver = line.driver
        if mode == "held":
            G[near, near] += driver.conductance
            constant[near] += driver.conductance * driver.rail
            continue
        transistor, sign = driver.transistor, (-1.0 if driver.falling else 1.0)
        rail = 0.0 if driver.falling else driver.swing
        if mode in ("off", "saturated_ramp", "linear_ramp"):
            # add the gate-drain feed-through while the stage input ramps, because the input moves against the output
            # and briefly pushes it the wrong way
            constant[near] += -sign * driver.feedthrough * driver.slope(start)
        if mode == "saturated_ramp":
            # the piece's overdrive a + b (t - start) as b^alpha (t - origin)^alpha, or a constant on a flat piece
            a, b = float(driver.overdrive(start)), driver.slope(start)
            current = sign * transistor.K * factors[k]
            if b > 0:
                vector = np.zeros(size)
                vector[near] = current * b**transistor.alpha
                terms.append(Term(vector, start - a / b, transistor.alpha))
            else:
                constant[near] += current * a**transistor.alpha
        elif mode == "saturated":
            current = transistor.saturation(driver.full_overdrive)
            G[near, near] += current * transistor.lam
            constant[near] += sign * current + current * transistor.lam * rail
        elif mode == "linear_ramp":
            low, high = driver.overdrive(start), driver.overdrive(min(end, driver.end))
            conductance = transistor.mean_conductance(float(low), float(high))
            G[near, near] += conductance
            constant[near] += conductance * rail
        elif mode.startswith("linear_"):
            index = int(mode.split("_")[1])
            if isinstance(driver, Holding):
                _, slope, offset = driver.chord(index)
            else:
                _, slope, offset = transistor.piece(driver.full_overdrive, index)
            G[near, near] += slope
            constant[near] += slope * rail + sign * offset
    return G, [Term(constant), *terms]


def boundary_function(driver, mode: str, region: Region, k: int):
    # a holding device's pieces have functions of their own
    if isinstance(driver, Holding):
        return None
    if mode.startswith("saturated"):
        return lambda times: driver.vds(region.states(times)[:, 2 * k]) - driver.boundary(times)
    if mode.startswith("linear_") and mode != "linear_ramp":
        index = int(mode.split("_")[1])
        if index < LINEAR_PIECES - 1:
            low = driver.transistor.piece(driver.full_overdrive, index)[0]
            return lambda times: driver.vds(region.states(times)[:, 2 * k]) - low
    return None


def band_functions(line: Line, band: int, region: Region, k: int, start: float) -> list[tuple[int, object]]:
    # margins to the edges of the receiver's present band, with the band each leads to
    receiver = line.receiver
    if receiver is None:
        return []
    found = []
    if band > 0:
        low = min(receiver.edges[band - 1], start) - BAND_MARGIN_V
        found.append((band - 1, lambda times: region.states(times)[:, 2 * k + 1] - low))
    if band < len(receiver.edges):
        high = max(receiver.edges[band], start) + BAND_MARGIN_V
        found.append((band + 1, lambda times: high - region.states(times)[:, 2 * k + 1]))
    return found


def solve(lines: list[Line], coupling: float = 0.0) -> Solution:
    if len(lines) not in (1, 2):
        raise ClosedFormError(f"the closed forms describe one or two lines, not {len(lines)}")

    # initial state
    drivers = [line.driver for line in lines]
    starts = [driver.start for driver in drivers if isinstance(driver, Switching)]
    t = min(starts, default=0.0)
    x = np.array([value for driver in drivers for value in (driver.initial, driver.initial)], dtype=float)
    left = [False] * len(lines)
    pieces = [driver.pieces - 1 if isinstance(driver, Holding) else 0 for driver in drivers]
    bands = [0 if line.receiver is None else line.receiver.band(x[2 * k + 1]) for k, line in enumerate(lines)]
    solution = Solution(lines)

    for _ in range(MAX_REGIONS):
        # modes at the region start
        modes = [
            driver.mode(pieces[k]) if isinstance(driver, Holding) else mode_at(driver, t, x[2 * k], left[k], pieces[k])
            for k, driver in enumerate(drivers)
        ]
        pieces = [int(mode.split("_")[1]) if mode.startswith("linear_") and mode != "linear_ramp" else pieces[k] for k, mode in enumerate(modes)]
        upcoming = min(scheduled(driver, t) for driver in drivers)
        saturated = [k for k, mode in enumerate(modes) if mode.startswith("saturated")]
        factors = {k: 1 + drivers[k].transistor.lam * float(drivers[k].vds(x[2 * k])) for k in saturated}

        # region to the next event
        C = capacitance_matrix(lines, coupling, bands)
        for _ in range(LAMBDA_PASSES):
            G, terms = stamp(lines, modes, t, upcoming, factors)
            region = Region(t, upcoming, C, G, terms, x, modes)
            end, changing, crossing = upcoming, None, None
            for k, (driver, mode) in enumerate(zip(drivers, modes)):
                margin = boundary_function(driver, mode, region, k)
                found = None if margin is None else first_root(margin, t, end)
                if found is not None and found < end:
                    end, changing = found, k
            for k, line in enumerate(lines):
                for band, margin in band_functions(line, bands[k], region, k, float(x[2 * k + 1])):
                    found = first_root(margin, t, end)
                    if found is not None and found < end:
                        end, changing, crossing = found, None, (k, band)
                if isinstance(line.driver, Holding):
                    for piece, margin in holding_functions(line.driver, pieces[k], region, k, float(line.driver.vds(x[2 * k]))):
                        found = first_root(margin, t, end)
                        if found is not None and found < end:
                            end, changing, crossing = found, None, (k, ("piece", piece))
            if end == math.inf and any(boundary_function(driver, mode, region, k) for k, (driver, mode) in enumerate(zip(drivers, modes))):
                raise ClosedFormError("a driver never reaches the edge of its present mode")

            # freeze (1 + lam Vds) at the mean drain voltage over the region, because the ramping term has a closed form only with it constant
            ending = region.state(end) if end < math.inf else x
            factors = {k: 1 + drivers[k].transistor.lam * float(drivers[k].vds((x[2 * k] + ending[2 * k]) / 2)) for k in saturated}
            if not any(mode == "saturated_ramp" for mode in modes):
                break
        region.end = end

        # drop a region that an exit at its very start leaves empty, unless it is the first
        if end - t > ROOT_TOLERANCE_NS or not solution.regions:
            solution.regions.append(region)
        if end == math.inf:
            if any(isinstance(driver, Switching) and k not in solution.exits for k, driver in enumerate(drivers)):
                raise ClosedFormError("the last region is reached with a driver that never left saturation")
            return solution

        # band and mode changes
        x = region.state(end)
        if crossing is not None:
            k, change = crossing
            if isinstance(change, tuple):
                pieces[k] = change[1]
            else:
                bands[k] = change
        if changing is not None:
            if modes[changing].startswith("saturated"):
                left[changing] = True
                solution.exits[changing] = end
            else:
                pieces[changing] += 1
        for k, driver in enumerate(drivers):
            if isinstance(driver, Switching) and k not in solution.exits:
                if mode_at(driver, end, x[2 * k], False).startswith("linear"):
                    left[k] = True
                    solution.exits[k] = end
        t = end
    raise ClosedFormError(f"the solution needs more than {MAX_REGIONS} regions")
