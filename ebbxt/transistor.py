import math
from dataclasses import dataclass

import numpy as np
from scipy import constants
from scipy.optimize import least_squares


class FitError(Exception):
    pass


STRONG_MARGIN = 0.1
SUBTHRESHOLD_MARGIN = 0.05
PASSES = 10
ONSET_FRACTION = 0.01
BOUND_MARGIN = 1e-6

# stop on tight tolerances so that exact data recovers its parameters; smooth sweeps still stop on ftol
TOLERANCE = 1e-12

# bounds lie far outside every ihp-sg13g2 device, so a fit that reaches one has failed rather than found a device
BOUNDS = {
    "VT": (0.05, 1.2),
    "K": (1e-9, 1e2),
    "alpha": (0.5, 3.0),
    "lam": (0.0, 3.0),
    "Pv": (0.05, 5.0),
    "B": (1e-20, 1.0),
    "eta": (1.0, 3.0),
    "gamma": (1e-20, 1e2),
}
LOGARITHMIC = {"K", "B", "gamma"}
SUBTHRESHOLD_START = {"B": 1e-9, "eta": 1.5}
# the drain factor of the sub-threshold variant, per volt above 4 Ut, with bounds far outside every ihp-sg13g2 device
DRAIN_START = {"lam": 1.0}
DRAIN_BOUNDS = {**BOUNDS, "lam": (0.0, 30.0)}


@dataclass
class Points:
    vgs: np.ndarray
    vds: np.ndarray
    current: np.ndarray

    def __post_init__(self):
        self.vgs = np.asarray(self.vgs, dtype=float)
        self.vds = np.asarray(self.vds, dtype=float)
        self.current = np.asarray(self.current, dtype=float)

    @property
    def left_out(self) -> np.ndarray:
        return np.arange(self.vgs.size) % 3 == 2


@dataclass
class PointError:
    count: int
    median_pct: float
    max_pct: float

    def as_dict(self) -> dict:
        return {"count": int(self.count), "median_pct": float(self.median_pct), "max_pct": float(self.max_pct)}


@dataclass
class StrongFit:
    VT: float
    K: float
    alpha: float
    lam: float
    Pv: float
    check: PointError
    used: int
    window: str

    def current(self, vgs, vds) -> np.ndarray:
        return strong_current(self.VT, self.K, self.alpha, self.lam, self.Pv, vgs, vds)

    def saturation_voltage(self, vgs) -> np.ndarray:
        return saturation_voltage(self.VT, self.alpha, self.Pv, vgs)

    def as_dict(self) -> dict:
        return {
            "VT": float(self.VT),
            "K": float(self.K),
            "alpha": float(self.alpha),
            "lam": float(self.lam),
            "Pv": float(self.Pv),
            "check": self.check.as_dict(),
            "used": int(self.used),
            "window": self.window,
        }


@dataclass
class SubthresholdFit:
    VT: float
    B: float
    eta: float
    gamma: float
    Ut: float
    check_saturation: PointError
    check_linear: PointError
    used: int
    # the variant's drain factor above 4 Ut; None in the paper's form
    lam: float | None = None

    def current(self, vgs, vds) -> np.ndarray:
        return subthreshold_current(self.VT, self.B, self.eta, self.gamma, self.Ut, vgs, vds, self.lam or 0.0)

    def as_dict(self) -> dict:
        found = {
            "VT": float(self.VT),
            "B": float(self.B),
            "eta": float(self.eta),
            "gamma": float(self.gamma),
            "Ut": float(self.Ut),
        }
        if self.lam is not None:
            found["lam"] = float(self.lam)
        return {
            **found,
            "check_saturation": self.check_saturation.as_dict(),
            "check_linear": self.check_linear.as_dict(),
            "used": int(self.used),
        }


def thermal_voltage(temperature_c: float) -> float:
    kelvin = temperature_c + constants.zero_Celsius
    if not kelvin > 0:
        raise FitError(f"temperature {temperature_c} C lies below absolute zero")
    return constants.k * kelvin / constants.e


def saturation_voltage(VT, alpha, Pv, vgs) -> np.ndarray:
    Vov = np.maximum(np.asarray(vgs, dtype=float) - VT, 0.0)
    return Pv * Vov ** (alpha / 2)


def strong_current(VT, K, alpha, lam, Pv, vgs, vds) -> np.ndarray:
    vgs, vds = np.broadcast_arrays(np.asarray(vgs, dtype=float), np.asarray(vds, dtype=float))
    Vov = np.maximum(vgs - VT, 0.0)
    Vdsat = saturation_voltage(VT, alpha, Pv, vgs)
    saturated = K * Vov**alpha * (1 + lam * vds)
    x = np.divide(vds, Vdsat, out=np.ones_like(Vdsat), where=Vdsat > 0)
    x = np.minimum(x, 1.0)
    return saturated * (2 - x) * x


def subthreshold_current(VT, B, eta, gamma, Ut, vgs, vds, lam=0.0) -> np.ndarray:
    vgs, vds = np.broadcast_arrays(np.asarray(vgs, dtype=float), np.asarray(vds, dtype=float))
    exponential = np.exp((vgs - VT) / (eta * Ut))
    return np.where(vds >= 4 * Ut, B * exponential * (1 + lam * (vds - 4 * Ut)), gamma * vds * exponential)


def strong_window(points: Points, VT: float) -> np.ndarray:
    return (points.vgs > VT + STRONG_MARGIN) & (points.vds > 0)


def subthreshold_windows(points: Points, VT: float, Ut: float) -> tuple[np.ndarray, np.ndarray]:
    below = (points.vgs < VT - SUBTHRESHOLD_MARGIN) & (points.current > 0)
    saturation = below & (points.vds >= 4 * Ut)
    linear = below & (points.vds > 0) & (points.vds < 4 * Ut)
    return saturation, linear


def point_error(model, current, where: str, region: str, kind: str) -> PointError:
    model = np.asarray(model, dtype=float)
    current = np.asarray(current, dtype=float)
    if current.size == 0:
        raise FitError(f"{where}: no {kind} point lies in the {region} window")
    error = 100 * np.abs(model - current) / current
    return PointError(int(error.size), float(np.median(error)), float(np.max(error)))


def check_points(points: Points, where: str):
    shapes = {points.vgs.shape, points.vds.shape, points.current.shape}
    if len(shapes) != 1 or points.vgs.ndim != 1 or points.vgs.size == 0:
        raise FitError(f"{where}: vgs, vds and current must be one-dimensional arrays of one length")
    for name in ("vgs", "vds", "current"):
        values = getattr(points, name)
        if not np.all(np.isfinite(values)):
            raise FitError(f"{where}: {name} holds a value that is not finite")
        if np.any(values < 0):
            raise FitError(f"{where}: {name} holds a negative value, not a magnitude")


def require_points(chosen, parameters: int, where: str, region: str):
    found = int(np.count_nonzero(chosen))
    if found < parameters + 1:
        raise FitError(f"{where}: the {region} window holds {found} fitted points, fewer than {parameters + 1}")


def internal(name: str, value: float) -> float:
    return math.log(value) if name in LOGARITHMIC else value


def natural(name: str, value: float) -> float:
    return math.exp(value) if name in LOGARITHMIC else float(value)


def solve(residuals, start: dict, where: str, region: str, bounds: dict = BOUNDS) -> dict:
    names = list(start)
    lower = np.array([internal(name, bounds[name][0]) for name in names])
    upper = np.array([internal(name, bounds[name][1]) for name in names])
    margin = BOUND_MARGIN * (upper - lower)

    # clip a start drawn from odd data inside the bounds, which least_squares requires
    x0 = np.array([internal(name, start[name]) for name in names])
    x0 = np.clip(x0, lower + 0.01 * (upper - lower), upper - 0.01 * (upper - lower))

    def unpacked(x):
        return {name: natural(name, value) for name, value in zip(names, x)}

    result = least_squares(
        lambda x: residuals(unpacked(x)), x0, bounds=(lower, upper), ftol=TOLERANCE, xtol=TOLERANCE, gtol=TOLERANCE
    )
    if not result.success:
        raise FitError(f"{where}: the {region} fit did not converge ({result.message})")

    # refuse a parameter at a bound
    fitted = unpacked(result.x)
    for name, value, low, high, slack in zip(names, result.x, lower, upper, margin):
        if value - low <= slack or high - value <= slack:
            bound = bounds[name][0] if value - low <= slack else bounds[name][1]
            raise FitError(f"{where}: {name} of the {region} fit ends at its bound {bound:g} ({fitted[name]:.6g})")
    return fitted


def threshold_estimate(points: Points, where: str) -> float:
    # take the smallest Vgs carrying 1% of the largest fitted current: it lies a little above VT
    # on every sweep, and the window passes then move VT to its fitted value
    fitting = ~points.left_out
    current = points.current[fitting]
    if current.size == 0 or not np.max(current) > 0:
        raise FitError(f"{where}: no current to estimate VT from")
    onset = current >= ONSET_FRACTION * np.max(current)
    return float(np.min(points.vgs[fitting][onset]))


def strong_pass(points: Points, window: np.ndarray, VT: float, where: str) -> dict:
    if np.any(points.current[window] <= 0):
        raise FitError(f"{where}: the strong-inversion window holds a current that is not positive")
    chosen = window & ~points.left_out
    require_points(chosen, 5, where, "strong-inversion")
    vgs, vds, current = points.vgs[chosen], points.vds[chosen], points.current[chosen]

    # start the scale from the data
    alpha, lam, Pv = 1.5, 0.1, 1.0
    K = math.exp(np.mean(np.log(current / strong_current(VT, 1.0, alpha, lam, Pv, vgs, vds))))
    start = {"VT": VT, "K": K, "alpha": alpha, "lam": lam, "Pv": Pv}

    def residuals(scale):
        return lambda p: (strong_current(p["VT"], p["K"], p["alpha"], p["lam"], p["Pv"], vgs, vds) - current) / scale

    # fit relative errors first, then weigh each point by the square root of its current, because
    # relative residuals let the moderate-inversion points near the window's edge outweigh the large
    # currents that switch a line
    fitted = solve(residuals(current), start, where, "strong-inversion")
    return solve(residuals(np.sqrt(current * np.max(current))), fitted, where, "strong-inversion")


def fit_strong(points: Points, where: str, vt_estimate: float | None = None) -> StrongFit:
    check_points(points, where)
    estimate = threshold_estimate(points, where) if vt_estimate is None else float(vt_estimate)
    if not math.isfinite(estimate):
        raise FitError(f"{where}: VT estimate {estimate} is not finite")

    # refit until the window stays put
    VT = estimate
    window = strong_window(points, VT)
    seen = [window]
    for _ in range(PASSES):
        fitted = strong_pass(points, window, VT, where)
        VT = fitted["VT"]
        following = strong_window(points, VT)
        if np.array_equal(following, window):
            status = "settled"
            break

        # end a cycle on the union of its windows, refitted from the first estimate, because a VT one
        # unit in the last place either side of a gate step alternates between two windows on some
        # machines and settles on others
        repeat = next((i for i, earlier in enumerate(seen) if np.array_equal(earlier, following)), None)
        if repeat is not None:
            cycle = seen[repeat:]
            window = np.logical_or.reduce(cycle)
            fitted = strong_pass(points, window, estimate, where)
            VT = fitted["VT"]
            status = f"cycle of {len(cycle)} windows"
            break
        seen.append(following)
        window = following
    else:
        raise FitError(f"{where}: the strong-inversion window neither settled nor repeated in {PASSES} passes")

    check = window & points.left_out
    model = strong_current(VT, fitted["K"], fitted["alpha"], fitted["lam"], fitted["Pv"], points.vgs[check], points.vds[check])
    return StrongFit(
        VT=VT,
        K=fitted["K"],
        alpha=fitted["alpha"],
        lam=fitted["lam"],
        Pv=fitted["Pv"],
        check=point_error(model, points.current[check], where, "strong-inversion", "check"),
        used=int(np.count_nonzero(window & ~points.left_out)),
        window=status,
    )


def fit_subthreshold(points: Points, VT: float, temperature_c: float, where: str, drain: bool = False) -> SubthresholdFit:
    check_points(points, where)
    if not (math.isfinite(VT) and VT > 0):
        raise FitError(f"{where}: VT {VT} is not a positive voltage")
    Ut = thermal_voltage(temperature_c)
    saturation, linear = subthreshold_windows(points, VT, Ut)
    fitting = ~points.left_out

    # fit the sub-saturation current
    chosen = saturation & fitting
    require_points(chosen, 3 if drain else 2, where, "sub-saturation")
    vgs, vds, log_current = points.vgs[chosen], points.vds[chosen], np.log(points.current[chosen])

    def saturation_residuals(p):
        return np.log(p["B"]) + (vgs - VT) / (p["eta"] * Ut) - log_current

    def drain_residuals(p):
        return saturation_residuals(p) + np.log1p(p["lam"] * (vds - 4 * Ut))

    # start each device at the same point, because residuals linear in log B and 1 / eta have a single minimum,
    # which any start inside the bounds reaches
    fitted = solve(saturation_residuals, SUBTHRESHOLD_START, where, "sub-saturation")
    lam = None
    if drain:
        # start the variant from the paper's form
        fitted = solve(drain_residuals, {**fitted, **DRAIN_START}, where, "sub-saturation with a drain factor", DRAIN_BOUNDS)
        lam = fitted["lam"]
    B, eta = fitted["B"], fitted["eta"]

    # fit the sub-linear conductance
    chosen_linear = linear & fitting
    require_points(chosen_linear, 1, where, "sub-linear")
    vgs, vds = points.vgs[chosen_linear], points.vds[chosen_linear]
    log_current = np.log(points.current[chosen_linear])
    gamma = math.exp(np.mean(log_current - np.log(vds) - (vgs - VT) / (eta * Ut)))

    def linear_residuals(p):
        return np.log(p["gamma"]) + np.log(vds) + (vgs - VT) / (eta * Ut) - log_current

    gamma = solve(linear_residuals, {"gamma": gamma}, where, "sub-linear")["gamma"]

    def check(window, region):
        left_out = window & points.left_out
        model = subthreshold_current(VT, B, eta, gamma, Ut, points.vgs[left_out], points.vds[left_out], lam or 0.0)
        return point_error(model, points.current[left_out], where, region, "check")

    return SubthresholdFit(
        VT=float(VT),
        B=B,
        eta=eta,
        gamma=gamma,
        Ut=Ut,
        check_saturation=check(saturation, "sub-saturation"),
        check_linear=check(linear, "sub-linear"),
        used=int(np.count_nonzero(chosen) + np.count_nonzero(chosen_linear)),
        lam=lam,
    )


def strong_offset_grid_error(fit: StrongFit, points: Points, where: str) -> PointError:
    check_points(points, where)
    inside = strong_window(points, fit.VT)
    if np.any(points.current[inside] <= 0):
        raise FitError(f"{where}: the strong-inversion window of the offset grid holds a current that is not positive")
    return point_error(fit.current(points.vgs[inside], points.vds[inside]), points.current[inside], where, "strong-inversion", "offset-grid")


def subthreshold_offset_grid_errors(fit: SubthresholdFit, points: Points, where: str) -> tuple[PointError, PointError]:
    check_points(points, where)
    errors = []
    for inside, region in zip(subthreshold_windows(points, fit.VT, fit.Ut), ("sub-saturation", "sub-linear")):
        model = fit.current(points.vgs[inside], points.vds[inside])
        errors.append(point_error(model, points.current[inside], where, region, "offset-grid"))
    return errors[0], errors[1]
