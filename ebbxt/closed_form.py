import math
from dataclasses import dataclass, field

import numpy as np
from scipy import linalg, optimize, special

# units throughout: V, mA, kohm, pF, ns, so that mA = pF V / ns and kohm pF = ns
BRACKET_POINTS = 64
# an open-ended region is searched in steps that double from this one, this many times
OPEN_STEP_NS = 1e-4
OPEN_DOUBLINGS = 60
# the frozen (1 + lam Vds) factor of a ramping saturated driver is settled in this many passes
LAMBDA_PASSES = 2
# after its input ramp a linear driver follows the fitted law through this many straight pieces
LINEAR_PIECES = 3
MAX_REGIONS = 16
ROOT_TOLERANCE_NS = 1e-9
# the last region's state this long after its start stands for its final value
FINAL_TIME_NS = 1e6
FINAL_MARGIN_V = 1e-9


class ClosedFormError(Exception):
    pass


@dataclass(frozen=True)
class Transistor:
    VT: float
    # mA / V^alpha
    K: float
    alpha: float
    lam: float
    Pv: float

    def saturation_voltage(self, Vov):
        return self.Pv * np.asarray(Vov, dtype=float) ** (self.alpha / 2)

    def saturation(self, Vov: float) -> float:
        return self.K * Vov**self.alpha

    def conductance(self, Vov: float) -> float:
        # least squares of g Vds on the fitted linear-region law over 0 <= Vds <= Vdsat
        return 1.25 * self.K / self.Pv * Vov ** (self.alpha / 2) + 0.9 * self.lam * self.K * Vov**self.alpha

    def mean_conductance(self, low: float, high: float) -> float:
        # the conductance's time average while Vov ramps linearly from low to high
        if high - low < 1e-12:
            return self.conductance(high)
        a, b = self.alpha + 1, self.alpha / 2 + 1
        integral = 1.25 / self.Pv * (high**b - low**b) / b + 0.9 * self.lam * (high**a - low**a) / a
        return self.K * integral / (high - low)

    def hold(self, Vov: float) -> float:
        # the slope of the linear-region law at Vds = 0, for a driver that holds its rail
        return 2 * self.K / self.Pv * Vov ** (self.alpha / 2)

    def current(self, Vov: float, Vds: float) -> float:
        Vdsat = float(self.saturation_voltage(Vov))
        x = min(Vds / Vdsat, 1.0)
        return self.saturation(Vov) * (1 + self.lam * Vds) * (2 - x) * x

    def piece(self, Vov: float, index: int) -> tuple[float, float, float]:
        # the chord of the linear-region law over one piece: its lower drain voltage, slope and offset
        Vdsat = float(self.saturation_voltage(Vov))
        high = Vdsat * (LINEAR_PIECES - index) / LINEAR_PIECES
        low = Vdsat * (LINEAR_PIECES - index - 1) / LINEAR_PIECES
        slope = (self.current(Vov, high) - self.current(Vov, low)) / (high - low)
        return low, slope, self.current(Vov, low) - slope * low


@dataclass
class Switching:
    transistor: Transistor
    # the stage's supply (V) and its input's full-swing ramp (ns), crossing 50% at centre
    swing: float
    ramp: float
    falling: bool
    output_capacitance: float
    feedthrough: float
    centre: float = 0.0

    def __post_init__(self):
        if not self.ramp > 0:
            raise ClosedFormError(f"a stage input ramp of {self.ramp} ns is not positive")
        if not 0 < self.transistor.VT < self.swing:
            raise ClosedFormError(f"VT {self.transistor.VT:.3f} V does not lie inside the stage swing of {self.swing:g} V")

    @property
    def start(self) -> float:
        return self.centre - self.ramp / 2

    @property
    def end(self) -> float:
        return self.start + self.ramp

    @property
    def on(self) -> float:
        return self.start + self.ramp * self.transistor.VT / self.swing

    @property
    def slope(self) -> float:
        return self.swing / self.ramp

    @property
    def initial(self) -> float:
        return self.swing if self.falling else 0.0

    @property
    def full_overdrive(self) -> float:
        return self.swing - self.transistor.VT

    def overdrive(self, t) -> np.ndarray:
        return np.clip(self.slope * (np.asarray(t, dtype=float) - self.on), 0.0, self.full_overdrive)

    def boundary(self, t) -> np.ndarray:
        # the drain voltage below which the device leaves saturation
        return self.transistor.saturation_voltage(self.overdrive(t))

    def vds(self, near) -> np.ndarray:
        return np.asarray(near) if self.falling else self.swing - np.asarray(near)


@dataclass
class Resistor:
    # a driver held in its linear region: a conductance (mS) to its rail, from a node that starts at initial
    conductance: float
    rail: float
    initial: float
    output_capacitance: float = 0.0


@dataclass
class Line:
    driver: Switching | Resistor
    resistance: float
    capacitance: float


@dataclass
class Term:
    # a forcing current vector times 1, or times (t - origin)^power from origin on
    vector: np.ndarray
    origin: float | None = None
    power: float = 0.0

    def value(self, t: float) -> float:
        if self.origin is None:
            return 1.0
        return max(t - self.origin, 0.0) ** self.power


def response(w: np.ndarray, term: Term, start: float, t) -> np.ndarray:
    # the modal response to one term over [start, t] from zero, y' = -w y + term; one row per time
    h = np.multiply.outer(np.asarray(t, dtype=float) - start, np.ones_like(w))
    if term.origin is None:
        return np.where(w > 0, -np.expm1(-w * h) / np.where(w > 0, w, 1.0), h)
    p = term.power

    def J(u):
        # a region may open up to the root tolerance before its term's origin
        u = np.maximum(u, 0.0)
        return u ** (p + 1) / (p + 1) * special.hyp1f1(1.0, p + 2.0, -w * u)

    return J(h + (start - term.origin)) - np.exp(-w * h) * J(np.full_like(h, start - term.origin))


class Region:
    def __init__(self, start, end, capacitance, conductance, terms, state, modes):
        self.start, self.end, self.modes = start, end, modes
        dynamic = np.any(capacitance != 0, axis=1)
        if not dynamic.any():
            raise ClosedFormError("the network has no capacitance")
        self.dynamic = dynamic
        c, a = dynamic, ~dynamic
        G = conductance
        if a.any():
            try:
                self.algebraic = np.linalg.inv(G[np.ix_(a, a)])
            except np.linalg.LinAlgError:
                raise ClosedFormError("a node without capacitance has no conductance") from None
            coupling = G[np.ix_(c, a)]
            reduced = G[np.ix_(c, c)] - coupling @ self.algebraic @ G[np.ix_(a, c)]
        else:
            self.algebraic = np.zeros((0, 0))
            coupling = np.zeros((int(c.sum()), 0))
            reduced = G
        self.coupling_ac = G[np.ix_(a, c)]
        self.terms = terms
        capacitive = capacitance[np.ix_(c, c)]
        w, V = linalg.eigh((reduced + reduced.T) / 2, capacitive)
        if np.any(w < -1e-9 * max(1.0, np.max(np.abs(w)))):
            raise ClosedFormError("the region's network has a growing mode")
        self.w, self.V = np.maximum(w, 0.0), V
        self.y0 = V.T @ capacitive @ state[c]
        self.modal = [V.T @ (term.vector[c] - coupling @ self.algebraic @ term.vector[a]) for term in terms]

    def state(self, t: float) -> np.ndarray:
        return self.states(np.array([t]))[0]

    def states(self, times) -> np.ndarray:
        # the node voltages at each time, one row per time
        times = np.asarray(times, dtype=float)
        if np.any(times < self.start - ROOT_TOLERANCE_NS):
            raise ClosedFormError(f"time {np.min(times):.6g} ns lies before the region that starts at {self.start:.6g} ns")
        y = np.exp(-np.multiply.outer(times - self.start, self.w)) * self.y0
        for modal, term in zip(self.modal, self.terms):
            y = y + modal * response(self.w, term, self.start, times)
        x = np.empty((times.size, self.dynamic.size))
        x[:, self.dynamic] = y @ self.V.T
        if (~self.dynamic).any():
            forcing = sum(np.multiply.outer([term.value(t) for t in times], term.vector[~self.dynamic]) for term in self.terms)
            x[:, ~self.dynamic] = (forcing - x[:, self.dynamic] @ self.coupling_ac.T) @ self.algebraic.T
        return x


def first_root(function, start: float, end: float) -> float | None:
    # the first time in [start, end] where function falls to zero or below, bracketed on a grid;
    # function takes an array of times
    if end == math.inf:
        grid = np.concatenate(([start], start + OPEN_STEP_NS * 2.0 ** np.arange(OPEN_DOUBLINGS)))
    else:
        grid = np.linspace(start, end, BRACKET_POINTS + 1)
    values = np.asarray(function(grid), dtype=float)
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
    # per line: the time its driver left saturation, if it switched
    exits: dict[int, float] = field(default_factory=dict)

    def state(self, t: float) -> np.ndarray:
        for region in self.regions:
            if t <= region.end:
                return region.state(max(t, region.start))
        raise ClosedFormError(f"time {t:.6g} ns lies after the last region")

    def crossing(self, line: int, level: float, falling: bool) -> float:
        # the far node's first crossing of the level, found inside the region that holds it
        node = 2 * line + 1
        sign = 1.0 if falling else -1.0
        edge = "falling" if falling else "rising"
        first, last = self.regions[0], self.regions[-1]
        # a level the node starts beyond, or only reaches as its final rail, lies in no region
        final = last.state(last.start + FINAL_TIME_NS)[node]
        if not sign * (first.state(first.start)[node] - level) > 0 or not sign * (final - level) < -FINAL_MARGIN_V:
            raise ClosedFormError(f"the {edge} crossing of {level:.4g} V on line {line} lies in no region")
        for region in self.regions:
            found = first_root(lambda t: sign * (region.states(t)[:, node] - level), region.start, region.end)
            if found is not None:
                return found
        raise ClosedFormError(f"the {edge} crossing of {level:.4g} V on line {line} lies in no region")

    def order(self, line: int) -> str:
        # fast: the driver leaves saturation after its input ramp; slow: before it
        driver = self.lines[line].driver
        if not isinstance(driver, Switching):
            return "held"
        return "fast" if self.exits[line] >= driver.end else "slow"

    def summary(self) -> list[dict]:
        return [{"start_ns": region.start, "end_ns": region.end, "modes": list(region.modes)} for region in self.regions]


def capacitance_matrix(lines: list[Line], coupling: float) -> np.ndarray:
    size = 2 * len(lines)
    C = np.zeros((size, size))
    for k, line in enumerate(lines):
        C[2 * k, 2 * k] = line.driver.output_capacitance
        C[2 * k + 1, 2 * k + 1] = line.capacitance
    if len(lines) == 2:
        C[1, 1] += coupling
        C[3, 3] += coupling
        C[1, 3] -= coupling
        C[3, 1] -= coupling
    return C


def piece_at(driver, near: float, known: int) -> int:
    # pieces are only ever left downwards; a drain voltage on a piece's lower edge has left it
    Vds = float(driver.vds(near))
    index = known
    while index < LINEAR_PIECES - 1 and Vds <= driver.transistor.piece(driver.full_overdrive, index)[0] + 1e-12:
        index += 1
    return index


def mode_at(driver, t: float, near: float, left: bool, known: int = 0) -> str:
    if isinstance(driver, Resistor):
        return "held"
    # an event closer than the root tolerance has happened, as in scheduled
    if t < driver.start - ROOT_TOLERANCE_NS:
        return "idle"
    if t < driver.on - ROOT_TOLERANCE_NS:
        return "off"
    ramping = t < driver.end - ROOT_TOLERANCE_NS
    if left or not driver.vds(near) > driver.boundary(t):
        return "linear_ramp" if ramping else f"linear_{piece_at(driver, near, known)}"
    return "saturated_ramp" if ramping else "saturated"


def scheduled(driver, t: float) -> float:
    if isinstance(driver, Resistor):
        return math.inf
    later = [moment for moment in (driver.start, driver.on, driver.end) if moment > t + ROOT_TOLERANCE_NS]
    return min(later, default=math.inf)


def stamp(lines: list[Line], modes: list[str], start: float, end: float, factors: list[float]):
    size = 2 * len(lines)
    G = np.zeros((size, size))
    constant = np.zeros(size)
    terms = []
    for k, (line, mode) in enumerate(zip(lines, modes)):
        near, far = 2 * k, 2 * k + 1
        if not line.resistance > 0:
            raise ClosedFormError(f"line {k} has a route resistance of {line.resistance} kohm")
        g = 1.0 / line.resistance
        G[near, near] += g
        G[far, far] += g
        G[near, far] -= g
        G[far, near] -= g
        driver = line.driver
        if mode == "held":
            G[near, near] += driver.conductance
            constant[near] += driver.conductance * driver.rail
            continue
        transistor, sign = driver.transistor, (-1.0 if driver.falling else 1.0)
        rail = 0.0 if driver.falling else driver.swing
        if mode in ("off", "saturated_ramp", "linear_ramp"):
            # gate-drain feed-through while the stage input ramps; the input moves against the output
            constant[near] += -sign * driver.feedthrough * driver.slope
        if mode == "saturated_ramp":
            vector = np.zeros(size)
            vector[near] = sign * transistor.K * factors[k] * driver.slope**transistor.alpha
            terms.append(Term(vector, driver.on, transistor.alpha))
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
            _, slope, offset = transistor.piece(driver.full_overdrive, int(mode.split("_")[1]))
            G[near, near] += slope
            constant[near] += slope * rail + sign * offset
    return G, [Term(constant), *terms]


def boundary_function(driver, mode: str, region: Region, k: int):
    # the drain voltage's margin above the edge that ends the driver's present mode, or None
    if mode.startswith("saturated"):
        return lambda s: driver.vds(region.states(s)[:, 2 * k]) - driver.boundary(s)
    if mode.startswith("linear_") and mode != "linear_ramp":
        index = int(mode.split("_")[1])
        if index < LINEAR_PIECES - 1:
            low = driver.transistor.piece(driver.full_overdrive, index)[0]
            return lambda s: driver.vds(region.states(s)[:, 2 * k]) - low
    return None


def solve(lines: list[Line], coupling: float = 0.0) -> Solution:
    if len(lines) not in (1, 2):
        raise ClosedFormError(f"the closed forms describe one or two lines, not {len(lines)}")
    C = capacitance_matrix(lines, coupling)
    drivers = [line.driver for line in lines]
    starts = [driver.start for driver in drivers if isinstance(driver, Switching)]
    t = min(starts, default=0.0)
    x = np.array([value for driver in drivers for value in (driver.initial, driver.initial)], dtype=float)
    left = [False] * len(lines)
    pieces = [0] * len(lines)
    solution = Solution(lines)

    for _ in range(MAX_REGIONS):
        modes = [mode_at(driver, t, x[2 * k], left[k], pieces[k]) for k, driver in enumerate(drivers)]
        pieces = [int(mode.split("_")[1]) if mode.startswith("linear_") and mode != "linear_ramp" else pieces[k] for k, mode in enumerate(modes)]
        upcoming = min(scheduled(driver, t) for driver in drivers)
        saturated = [k for k, mode in enumerate(modes) if mode.startswith("saturated")]
        factors = [1 + driver.transistor.lam * float(driver.vds(x[2 * k])) if k in saturated else 1.0 for k, driver in enumerate(drivers)]
        for _ in range(LAMBDA_PASSES):
            G, terms = stamp(lines, modes, t, upcoming, factors)
            region = Region(t, upcoming, C, G, terms, x, modes)
            end, changing = upcoming, None
            for k, (driver, mode) in enumerate(zip(drivers, modes)):
                margin = boundary_function(driver, mode, region, k)
                found = None if margin is None else first_root(margin, t, end)
                if found is not None and found < end:
                    end, changing = found, k
            if end == math.inf and any(boundary_function(d, m, region, k) for k, (d, m) in enumerate(zip(drivers, modes))):
                raise ClosedFormError("a driver never reaches the edge of its present mode")
            # settle the frozen lam factor on the mean drain voltage over the region
            ending = region.state(end) if end < math.inf else x
            factors = [
                1 + driver.transistor.lam * float(driver.vds((x[2 * k] + ending[2 * k]) / 2)) if k in saturated else 1.0
                for k, driver in enumerate(drivers)
            ]
            if not any(mode == "saturated_ramp" for mode in modes):
                break
        region.end = end
        # an exit at the very start of a region leaves it empty
        if end - t > ROOT_TOLERANCE_NS or not solution.regions:
            solution.regions.append(region)
        if end == math.inf:
            if any(not isinstance(d, Resistor) and k not in solution.exits for k, d in enumerate(drivers)):
                raise ClosedFormError("the last region is reached with a driver that never left saturation")
            return solution
        x = region.state(end)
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
