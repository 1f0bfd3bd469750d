import bisect
import math
from dataclasses import dataclass, field
from functools import cached_property

import numpy as np
from scipy import optimize, special
from scipy.linalg import lapack

# work in V, mA, kohm, pF and ns, so that mA = pF V / ns and kohm pF = ns

# root bracketing
BRACKET_POINTS = 64
OPEN_STEP_NS = 1e-4
OPEN_DOUBLINGS = 60
ROOT_TOLERANCE_NS = 1e-9
REFINE_PROBES = 4

# driver laws
LAMBDA_PASSES = 2
LINEAR_PIECES = 3
# cut a holding device's law finer, because its drain voltage stays near zero, where the law bends most
HOLD_PIECES = 24
OVERDRIVE_SPAN_V = 1e-12
# end a sub-threshold driver's linear ramping region where its overdrive has risen by this share of eta Ut, because its
# conductance grows by exp(1/4) = 1.28 over such a piece and is averaged over it
RAMP_PIECE_SHARE = 0.25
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


# the bracketing grids' steps, the open one's from the region's start
BRACKET_STEPS = np.arange(BRACKET_POINTS + 1, dtype=float)
OPEN_GRID = np.concatenate(([0.0], OPEN_STEP_NS * 2.0 ** np.arange(OPEN_DOUBLINGS)))


class ClosedFormError(Exception):
    pass


@dataclass(frozen=True)
class Transistor:
    VT: float
    K: float  # mA / V^alpha
    alpha: float
    lam: float
    Pv: float

    # pieces of the linear law after the input ramp, and the least overdrive of a ramping input
    linear_pieces = LINEAR_PIECES
    floor = 0.0

    def saturation_voltage(self, Vov):
        return self.Pv * np.asarray(Vov, dtype=float) ** (self.alpha / 2)

    def saturation(self, Vov: float) -> float:
        return self.K * Vov**self.alpha

    def factor(self, Vds: float) -> float:
        return 1 + self.lam * Vds

    def saturated_line(self, Vov: float) -> tuple[float, float]:
        # the saturated current as base + slope Vds
        current = self.saturation(Vov)
        return current, current * self.lam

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


@dataclass(frozen=True)
class Subthreshold:
    # the reference paper's law, B exp(Vov / (eta Ut)) (1 + lam (Vds - 4 Ut)) above Vds = 4 Ut and
    # gamma Vds exp(Vov / (eta Ut)) below it, with Vov = Vgs - VT below 0 over the whole swing; lam is 0 in the paper's form
    VT: float
    B: float  # mA
    eta: float
    gamma: float  # mA / V
    Ut: float
    lam: float = 0.0

    linear_pieces = 1
    floor = -math.inf

    @property
    def slope_voltage(self) -> float:
        return self.eta * self.Ut

    def saturation_voltage(self, Vov):
        return np.full(np.shape(Vov), 4 * self.Ut)

    def saturation(self, Vov: float) -> float:
        return self.B * math.exp(Vov / self.slope_voltage)

    def factor(self, Vds: float) -> float:
        return 1 + self.lam * (Vds - 4 * self.Ut)

    def saturated_line(self, Vov: float) -> tuple[float, float]:
        current = self.saturation(Vov)
        return current * (1 - 4 * self.Ut * self.lam), current * self.lam

    def conductance(self, Vov: float) -> float:
        return self.gamma * math.exp(Vov / self.slope_voltage)

    def mean_conductance(self, low: float, high: float) -> float:
        # time average of the conductance while the overdrive ramps from low to high
        if high - low < OVERDRIVE_SPAN_V:
            return self.conductance(high)
        span = (high - low) / self.slope_voltage
        return self.conductance(low) * math.expm1(span) / span

    def hold(self, Vov: float) -> float:
        return self.conductance(Vov)

    def current(self, Vov: float, Vds: float) -> float:
        if Vds >= 4 * self.Ut:
            return self.saturation(Vov) * self.factor(Vds)
        return self.conductance(Vov) * Vds

    def piece(self, Vov: float, index: int, count: int = 1) -> tuple[float, float, float]:
        if (index, count) != (0, 1):
            raise ClosedFormError(f"the sub-threshold law has one linear piece, not piece {index} of {count}")
        return 0.0, self.conductance(Vov), 0.0


def check_swing(transistor, swing: float):
    if isinstance(transistor, Subthreshold):
        if not 0 < swing < transistor.VT:
            raise ClosedFormError(f"the sub-threshold law holds for a stage swing below VT, and {swing:g} V is not below {transistor.VT:.3f} V")
    elif not 0 < transistor.VT < swing:
        raise ClosedFormError(f"VT {transistor.VT:.3f} V does not lie inside the stage swing of {swing:g} V")


@dataclass
class Switching:
    transistor: Transistor | Subthreshold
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
        check_swing(self.transistor, self.swing)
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

    @cached_property
    def on(self) -> float:
        # a sub-threshold device conducts from the ramp's start
        if isinstance(self.transistor, Subthreshold):
            return self.start
        VT = self.transistor.VT
        i = int(np.flatnonzero(self.travel >= VT)[0])
        low, high = self.travel[i - 1], self.travel[i]
        return float(self.times[i - 1] + (VT - low) / (high - low) * (self.times[i] - self.times[i - 1]))

    @cached_property
    def breaks(self) -> list[float]:
        return [float(t) for t in self.times]

    @cached_property
    def slopes(self) -> list[float]:
        return [float(value) for value in np.diff(self.travel) / np.diff(self.times)]

    def slope(self, t: float) -> float:
        return self.slopes[min(max(bisect.bisect_right(self.breaks, t + ROOT_TOLERANCE_NS) - 1, 0), len(self.slopes) - 1)]

    @property
    def initial(self) -> float:
        return self.swing if self.falling else 0.0

    @property
    def full_overdrive(self) -> float:
        return self.swing - self.transistor.VT

    def overdrive(self, t) -> np.ndarray:
        return np.minimum(np.maximum(np.interp(t, self.times, self.travel) - self.transistor.VT, self.transistor.floor), self.full_overdrive)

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
    transistor: Transistor | Subthreshold
    swing: float
    # True where the nmos holds the output low
    falling: bool
    output_capacitance: float
    feedthrough: float = 0.0
    # the device's own drain sweep at full overdrive, drain voltages and currents, for the chords below Vdsat
    curve: tuple[tuple[float, ...], tuple[float, ...]] | None = None

    def __post_init__(self):
        check_swing(self.transistor, self.swing)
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


@dataclass(frozen=True)
class Margin:
    # sign x[node] + offset, less the saturation edge of a ramping driver where one is given; a region ends at the
    # first root of any of its margins
    node: int
    sign: float
    offset: float
    driver: Switching | None = None

    def values(self, times: np.ndarray, states: np.ndarray) -> np.ndarray:
        found = self.sign * states[:, self.node] + self.offset
        return found if self.driver is None else found - self.driver.boundary(times)


def drain_margin(driver, k: int, level: float, above: bool = True, edge: bool = False) -> Margin:
    # the driver's drain voltage above a level, or the level above it, where Vds = Vn or VDD - Vn
    sign, rest = (1.0, 0.0) if driver.falling else (-1.0, driver.swing)
    if above:
        return Margin(2 * k, sign, rest - level, driver if edge else None)
    return Margin(2 * k, -sign, level - rest)


def holding_functions(driver: Holding, piece: int, k: int, start: float) -> list[tuple[int, Margin]]:
    # margins to the edges of the holding device's present piece, with the piece each leads to
    low, high = driver.edges(piece)
    found = []
    if piece != driver.pieces - 1:
        found.append((piece + 1 if piece >= 0 else 0, drain_margin(driver, k, min(low, start) - BAND_MARGIN_V)))
    if math.isfinite(high):
        found.append((piece - 1 if piece > 0 else -1, drain_margin(driver, k, max(high, start) + BAND_MARGIN_V, above=False)))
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
    # vector times (t - origin)^power, or times exp(rate (t - origin)) where a rate is given
    vector: np.ndarray
    origin: float | None = None
    power: float = 0.0
    rate: float | None = None

    def values(self, times: np.ndarray) -> np.ndarray:
        if self.origin is None:
            return np.ones_like(times)
        if self.rate is not None:
            return np.exp(self.rate * (times - self.origin))
        return np.maximum(times - self.origin, 0.0) ** self.power


def integral(w: np.ndarray, power: float, u, rate: float | None = None) -> np.ndarray:
    # integral of exp(-w (u - s)) s^power, or of exp(-w (u - s)) exp(rate s), from 0 to u, clamped at zero because a
    # region may open up to the root tolerance before its term's origin
    u = np.maximum(u, 0.0)
    if rate is not None:
        return (np.expm1(rate * u) - np.expm1(-w * u)) / (w + rate)
    return u ** (power + 1) / (power + 1) * special.hyp1f1(1.0, power + 2.0, -w * u)


@dataclass
class Decomposition:
    # modes of one capacitance and conductance, the matrices to modal coordinates from node voltages (weights) and
    # from source vectors (sources), and the power-term integrals of the regions that share them
    dynamic: np.ndarray
    algebraic: np.ndarray
    algebraic_coupling: np.ndarray
    w: np.ndarray
    V: np.ndarray
    weights: np.ndarray
    sources: np.ndarray
    integrals: dict = field(default_factory=dict)

    def __post_init__(self):
        self.VT = np.ascontiguousarray(self.V.T)
        self.decaying = self.w > 0
        self.steady = not self.decaying.all()
        self.settling_rates = np.where(self.decaying, -self.w, -1.0)
        self.whole = bool(self.dynamic.all())


def decompose(capacitance: np.ndarray, conductance: np.ndarray) -> Decomposition:
    dynamic_nodes = np.any(capacitance != 0, axis=1)
    if not dynamic_nodes.any():
        raise ClosedFormError("the network has no capacitance")
    algebraic_nodes = ~dynamic_nodes
    G = conductance

    # eliminate the nodes without capacitance
    whole = bool(dynamic_nodes.all())
    if whole:
        algebraic, reduced, capacitive = np.zeros((0, 0)), G, capacitance
    else:
        try:
            algebraic = np.linalg.inv(G[np.ix_(algebraic_nodes, algebraic_nodes)])
        except np.linalg.LinAlgError:
            raise ClosedFormError("a node without capacitance has no conductance") from None
        coupling = G[np.ix_(dynamic_nodes, algebraic_nodes)]
        reduced = G[np.ix_(dynamic_nodes, dynamic_nodes)] - coupling @ algebraic @ G[np.ix_(algebraic_nodes, dynamic_nodes)]
        capacitive = capacitance[np.ix_(dynamic_nodes, dynamic_nodes)]

    # call LAPACK's generalised symmetric solver directly, because scipy's wrapper takes longer than the solve
    w, V, info = lapack.dsygvd((reduced + reduced.T) / 2, capacitive)
    if info != 0:
        raise ClosedFormError(f"the network's modes are not found (LAPACK dsygvd returned {info})")
    if w[0] < -GROWING_RATE_SHARE * max(1.0, -w[0], w[-1]):
        raise ClosedFormError("the region's network has a growing mode")
    if whole:
        return Decomposition(dynamic_nodes, algebraic, np.zeros((0, G.shape[0])), np.maximum(w, 0.0), V, V.T @ capacitive, V.T)
    weights = np.zeros((w.size, dynamic_nodes.size))
    weights[:, dynamic_nodes] = V.T @ capacitive
    sources = np.zeros((w.size, dynamic_nodes.size))
    sources[:, dynamic_nodes] = V.T
    sources[:, algebraic_nodes] = -V.T @ coupling @ algebraic
    return Decomposition(dynamic_nodes, algebraic, G[np.ix_(algebraic_nodes, dynamic_nodes)], np.maximum(w, 0.0), V, weights, sources)


class Region:
    def __init__(self, start, end, capacitance, conductance, terms, state, modes, decompositions: dict | None = None):
        self.start, self.end, self.modes, self.terms = start, end, modes, terms

        # reuse the modes of an earlier region with the same network
        key = (capacitance.tobytes(), conductance.tobytes())
        found = None if decompositions is None else decompositions.get(key)
        if found is None:
            found = decompose(capacitance, conductance)
            if decompositions is not None:
                decompositions[key] = found
        self.decomposition, self.w = found, found.w

        # modal weights, the constant terms summed and each power term with its integral at the start
        self.y0 = found.weights @ state
        self.constant = 0.0
        self.powers = []
        for term in terms:
            modal = found.sources @ term.vector
            if term.origin is None:
                self.constant = self.constant + modal
            else:
                offset = start - term.origin
                initial = found.integrals.get((offset, term.power, term.rate))
                if initial is None:
                    initial = found.integrals[(offset, term.power, term.rate)] = integral(self.w, term.power, offset, term.rate)
                self.powers.append((modal, offset, term.power, term.rate, initial))
        self.samples = {}

    def state(self, t: float) -> np.ndarray:
        return self.states(np.array([t]))[0]

    def states(self, times, key: tuple | None = None) -> np.ndarray:
        # one row per time; a grid named by its key shares its power-term integrals with the regions of the same
        # network, as the passes of a ramping saturated driver do
        times = np.asarray(times, dtype=float)
        if times.min() < self.start - ROOT_TOLERANCE_NS:
            raise ClosedFormError(f"time {np.min(times):.6g} ns lies before the region that starts at {self.start:.6g} ns")

        # modal solution, where (1 - exp(-w h)) / w is h on a mode that does not decay
        found = self.decomposition
        elapsed = (times - self.start)[:, np.newaxis]
        exponent = elapsed * -found.w
        decay = np.exp(exponent)
        settled = np.expm1(exponent) / found.settling_rates
        if found.steady:
            settled[:, ~found.decaying] = elapsed
        y = decay * self.y0 + self.constant * settled
        for modal, offset, power, rate, initial in self.powers:
            shared = None if key is None else found.integrals.get((key, offset, power, rate))
            if shared is None:
                shared = integral(found.w, power, elapsed + offset, rate)
                if key is not None:
                    found.integrals[(key, offset, power, rate)] = shared
            y += modal * (shared - decay * initial)

        # node voltages
        if found.whole:
            return y @ found.VT
        x = np.empty((times.size, found.dynamic.size))
        x[:, found.dynamic] = y @ found.VT
        forcing = sum(np.multiply.outer(term.values(times), term.vector[~found.dynamic]) for term in self.terms)
        x[:, ~found.dynamic] = (forcing - x[:, found.dynamic] @ found.algebraic_coupling.T) @ found.algebraic.T
        return x

    def sample(self, start: float, end: float) -> tuple[np.ndarray, np.ndarray]:
        # the bracketing grid and its states, kept for the searches that share it
        key = (start, end)
        if key not in self.samples:
            if end == math.inf:
                grid = start + OPEN_GRID
            else:
                grid = BRACKET_STEPS * ((end - start) / BRACKET_POINTS) + start
                grid[-1] = end
            self.samples[key] = grid, self.states(grid, key)
        return self.samples[key]


def secant(low: tuple, high: tuple) -> float:
    return low[0] + low[1] / (low[1] - high[1]) * (high[0] - low[0])


def within(low: tuple, high: tuple) -> tuple[float, np.ndarray]:
    # the root and its states by interpolation across a bracket a few root tolerances wide
    share = low[1] / (low[1] - high[1])
    return low[0] + share * (high[0] - low[0]), low[2] + share * (high[2] - low[2])


def interpolated(low: tuple, high: tuple, others: list[tuple[float, float]]) -> float:
    # inverse interpolation of time against value through the bracket and the grid points beside it, or the secant
    # where two values are equal or the estimate leaves the bracket
    points = [low[:2], high[:2], *others]
    values = [value for _, value in points]
    if len(set(values)) == len(values):
        found = 0.0
        for j, (time, value) in enumerate(points):
            for k, other in enumerate(values):
                if k != j:
                    time *= other / (other - value)
            found += time
        if low[0] < found < high[0]:
            return found
    return secant(low, high)


def refine(region: Region, function, low: tuple, high: tuple, others: list[tuple[float, float]] = ()) -> tuple[float, np.ndarray]:
    # probe a pair of times one root tolerance apart about each estimate, which brackets the root once the estimate
    # is close and otherwise narrows the bracket and gives the slope for a Newton step; each end of the bracket is a
    # time, the function's value there and the states
    half = ROOT_TOLERANCE_NS / 2
    estimate = interpolated(low, high, others)
    for _ in range(REFINE_PROBES):
        if high[0] - low[0] <= 2 * ROOT_TOLERANCE_NS:
            return within(low, high)
        centre = min(max(estimate, low[0] + half), high[0] - half)
        probes = np.array([centre - half, centre + half])
        states = region.states(probes)
        before, after = (float(value) for value in function(probes, states))
        if before > 0 >= after:
            return within((float(probes[0]), before, states[0]), (float(probes[1]), after, states[1]))
        if before <= 0:
            high = float(probes[0]), before, states[0]
        else:
            low = float(probes[1]), after, states[1]
        slope = (after - before) / (probes[1] - probes[0])
        estimate = centre - (before + after) / 2 / slope if slope < 0 else secant(low, high)

    # Brent's method where the probes do not close in
    root = optimize.brentq(lambda t: float(function(np.array([t]), region.states(np.array([t])))[0]), low[0], high[0], xtol=ROOT_TOLERANCE_NS)
    return float(root), region.state(root)


def first_root(region: Region, margins: list[Margin], start: float, end: float) -> tuple[float, int, np.ndarray] | None:
    # earliest first root of any margin on the region's grid of states, the index of that margin and the states
    # there, the first margin winning a tie
    grid, states = region.sample(start, end)
    values = states[:, [margin.node for margin in margins]] * np.array([margin.sign for margin in margins]) + np.array(
        [margin.offset for margin in margins]
    )
    for n, margin in enumerate(margins):
        if margin.driver is not None:
            values[:, n] -= margin.driver.boundary(grid)
    past = values <= 0
    reached = np.flatnonzero(past.any(axis=0))
    if reached.size == 0:
        return None
    firsts = past.argmax(axis=0)
    i = int(firsts[reached].min())
    tied = [int(n) for n in reached if firsts[n] == i]
    if i == 0:
        return float(start), tied[0], states[0]

    # refine the first bracket
    if end == math.inf:
        found = first_root(region, [margins[n] for n in tied], float(grid[i - 1]), float(grid[i]))
        return None if found is None else (found[0], tied[found[1]], found[2])
    roots = []
    for n in tied:
        if values[i, n] == 0:
            roots.append((float(grid[i]), n, states[i]))
            continue
        low, high = (float(grid[i - 1]), float(values[i - 1, n]), states[i - 1]), (float(grid[i]), float(values[i, n]), states[i])
        others = [(float(grid[j]), float(values[j, n])) for j in (i - 2, i + 1) if 0 <= j < grid.size]
        root, state = refine(region, margins[n].values, low, high, others)
        roots.append((root, n, state))
    return min(roots, key=lambda root: root[:2])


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
            inner = excursion[1:-1]
            candidates = [0, grid.size - 1, *(np.flatnonzero((inner >= excursion[:-2]) & (inner >= excursion[2:])) + 1).tolist()]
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
        # the driver's output at each time, its starting level before the first region
        times = np.asarray(times, dtype=float)
        first = self.regions[0]
        values = np.full(len(times), first.state(first.start)[2 * line], dtype=float)
        for region in self.regions:
            inside = (times >= region.start) & (times <= region.end)
            if inside.any():
                values[inside] = region.states(times[inside])[:, 2 * line]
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
            found = first_root(region, [Margin(node, sign, -sign * level)], region.start, region.end)
            if found is not None:
                return found[0]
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
    while index < driver.transistor.linear_pieces - 1 and Vds <= driver.transistor.piece(driver.full_overdrive, index)[0] + PIECE_EDGE_V:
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


def ramp_piece_end(driver: Switching, t: float) -> float:
    travel = driver.transistor.VT + float(driver.overdrive(t)) + RAMP_PIECE_SHARE * driver.transistor.slope_voltage
    return driver.crossing_time(travel) if travel < driver.swing else math.inf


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
        if mode == "saturated_ramp" and isinstance(transistor, Subthreshold):
            # the piece's overdrive a + b (t - start) as the current's exponential in time, or a constant on a flat piece
            a, b = float(driver.overdrive(start)), driver.slope(start)
            current = sign * transistor.saturation(a) * factors[k]
            if b > 0:
                vector = np.zeros(size)
                vector[near] = current
                terms.append(Term(vector, start, rate=b / transistor.slope_voltage))
            else:
                constant[near] += current
        elif mode == "saturated_ramp":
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
            base, slope = transistor.saturated_line(driver.full_overdrive)
            G[near, near] += slope
            constant[near] += sign * base + slope * rail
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


def boundary_function(driver, mode: str, k: int) -> Margin | None:
    # margin to the mode's edge, where a holding device's pieces have functions of their own
    if isinstance(driver, Holding):
        return None
    if mode.startswith("saturated"):
        return drain_margin(driver, k, 0.0, edge=True)
    if mode.startswith("linear_") and mode != "linear_ramp":
        index = int(mode.split("_")[1])
        if index < driver.transistor.linear_pieces - 1:
            return drain_margin(driver, k, driver.transistor.piece(driver.full_overdrive, index)[0])
    return None


def band_functions(line: Line, band: int, k: int, start: float) -> list[tuple[int, Margin]]:
    # margins to the edges of the receiver's present band, with the band each leads to
    receiver = line.receiver
    if receiver is None:
        return []
    found = []
    if band > 0:
        found.append((band - 1, Margin(2 * k + 1, 1.0, -(min(receiver.edges[band - 1], start) - BAND_MARGIN_V))))
    if band < len(receiver.edges):
        found.append((band + 1, Margin(2 * k + 1, -1.0, max(receiver.edges[band], start) + BAND_MARGIN_V)))
    return found


def solve(lines: list[Line], coupling: float = 0.0, decompositions: dict | None = None) -> Solution:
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
    if decompositions is None:
        decompositions = {}

    for _ in range(MAX_REGIONS):
        # modes at the region start
        modes = [
            driver.mode(pieces[k]) if isinstance(driver, Holding) else mode_at(driver, t, x[2 * k], left[k], pieces[k])
            for k, driver in enumerate(drivers)
        ]
        pieces = [int(mode.split("_")[1]) if mode.startswith("linear_") and mode != "linear_ramp" else pieces[k] for k, mode in enumerate(modes)]
        upcoming = min(scheduled(driver, t) for driver in drivers)
        for driver, mode in zip(drivers, modes):
            if mode == "linear_ramp" and isinstance(driver.transistor, Subthreshold):
                upcoming = min(upcoming, ramp_piece_end(driver, t))
        saturated = [k for k, mode in enumerate(modes) if mode.startswith("saturated")]
        factors = {k: drivers[k].transistor.factor(float(drivers[k].vds(x[2 * k]))) for k in saturated}

        # margins to the region's events, with the mode or band change each brings
        margins = []
        for k, (driver, mode) in enumerate(zip(drivers, modes)):
            margin = boundary_function(driver, mode, k)
            if margin is not None:
                margins.append((margin, k, None))
        for k, line in enumerate(lines):
            for band, margin in band_functions(line, bands[k], k, float(x[2 * k + 1])):
                margins.append((margin, None, (k, band)))
            if isinstance(line.driver, Holding):
                for piece, margin in holding_functions(line.driver, pieces[k], k, float(line.driver.vds(x[2 * k]))):
                    margins.append((margin, None, (k, ("piece", piece))))

        # region to the next event
        C = capacitance_matrix(lines, coupling, bands)
        for _ in range(LAMBDA_PASSES):
            G, terms = stamp(lines, modes, t, upcoming, factors)
            region = Region(t, upcoming, C, G, terms, x, modes, decompositions)
            end, changing, crossing, ending = upcoming, None, None, None
            found = first_root(region, [margin for margin, _, _ in margins], t, end) if margins else None
            if found is not None and found[0] < end:
                end, index, ending = found
                _, changing, crossing = margins[index]
            elif margins and end < math.inf:
                ending = region.sample(t, end)[1][-1]
            if end == math.inf and any(k is not None for _, k, _ in margins):
                raise ClosedFormError("a driver never reaches the edge of its present mode")

            # freeze the drain factor at the mean drain voltage over the region, because the ramping term has a closed form only with it constant
            if ending is None:
                ending = region.state(end) if end < math.inf else x
            factors = {k: drivers[k].transistor.factor(float(drivers[k].vds((x[2 * k] + ending[2 * k]) / 2))) for k in saturated}
            if not any(mode == "saturated_ramp" for mode in modes):
                break
        region.end = end

        # drop a region that an exit at its very start leaves empty, unless it is the first, and make its changes
        # at its start so that no gap opens
        if end - t > ROOT_TOLERANCE_NS or not solution.regions:
            solution.regions.append(region)
        else:
            end, ending = t, x
        if end == math.inf:
            if any(isinstance(driver, Switching) and k not in solution.exits for k, driver in enumerate(drivers)):
                raise ClosedFormError("the last region is reached with a driver that never left saturation")
            return solution

        # band and mode changes at the region end
        x = ending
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
