import math
from dataclasses import dataclass

import numpy as np
from scipy.stats import norm

# the chance that one comparison of a run misses although every model is right
FAMILY_RISK = 0.01


class StatisticsError(Exception):
    pass


# a standard error never takes a kurtosis below a normal sample's, whose estimate from a few hundred values
# falls low often enough to push the tails of a comparison past what its multiple allows
NORMAL_KURTOSIS = 3.0


@dataclass(frozen=True)
class Shape:
    # standardised third and fourth central moments
    skewness: float
    kurtosis: float


@dataclass(frozen=True)
class Spread:
    count: int
    mean: float
    sigma: float
    # second, third and fourth central moments about the sample's own mean
    moments: tuple[float, float, float]

    @property
    def shape(self) -> Shape:
        second, third, fourth = self.moments
        return Shape(third / second**1.5, fourth / second**2)

    @property
    def mean_error(self) -> float:
        return self.sigma / math.sqrt(self.count)

    def sigma_error(self, shape: Shape | None = None) -> float:
        # the delta method on the variance, which for a normal sample gives sigma / sqrt(2 (N - 1))
        kurtosis = max((shape or self.shape).kurtosis, NORMAL_KURTOSIS)
        return self.sigma * math.sqrt((kurtosis - (self.count - 3) / (self.count - 1)) / (4 * (self.count - 1)))

    def covariance(self, shape: Shape | None = None) -> float:
        # of the mean and sigma estimates, which a skewed sample makes non-zero
        return (shape or self.shape).skewness * self.sigma**2 / (2 * self.count)


def spread(values, what: str = "sample") -> Spread:
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 3:
        raise StatisticsError(f"{what}: a spread needs at least three values, not {values.size}")
    if not np.all(np.isfinite(values)):
        raise StatisticsError(f"{what}: {int(np.sum(~np.isfinite(values)))} of {values.size} values are not finite")
    count = values.size
    if np.all(values == values[0]):
        raise StatisticsError(f"{what}: all {count} values equal {values[0]:.9g}, so nothing was drawn")
    deviations = values - np.mean(values)
    moments = tuple(float(np.mean(deviations**order)) for order in (2, 3, 4))
    return Spread(count, float(np.mean(values)), float(np.std(values, ddof=1)), moments)


def pooled(spreads: list[Spread], same_scale: bool) -> Shape:
    # one shape for the samples that a comparison holds, far steadier than each sample's own; samples of one
    # scale pool their moments, each about its own mean, which widens the errors of two sets that differ
    total = sum(item.count for item in spreads)
    if not total:
        raise StatisticsError("no sample to pool")
    if not same_scale:
        return Shape(
            sum(item.count * item.shape.skewness for item in spreads) / total,
            sum(item.count * item.shape.kurtosis for item in spreads) / total,
        )
    second, third, fourth = (sum(item.count * item.moments[order] for item in spreads) / total for order in range(3))
    return Shape(third / second**1.5, fourth / second**2)


def multiple(comparisons: int, risk: float = FAMILY_RISK) -> float:
    # Bonferroni: each of the two-sided comparisons may miss by chance with risk / comparisons
    if comparisons < 1:
        raise StatisticsError(f"{comparisons} comparisons need no multiple")
    return float(norm.isf(risk / (2 * comparisons)))


@dataclass(frozen=True)
class Comparison:
    first: float
    second: float
    difference: float
    combined_error: float
    multiple: float

    @property
    def bound(self) -> float:
        return self.multiple * self.combined_error

    @property
    def share_of_bound(self) -> float:
        return abs(self.difference) / self.bound

    @property
    def passed(self) -> bool:
        return abs(self.difference) <= self.bound


def compare(first: float, first_error: float, second: float, second_error: float, times: float) -> Comparison:
    for value in (first, first_error, second, second_error, times):
        if not math.isfinite(value):
            raise StatisticsError(f"a compared figure is not finite: {value}")
    combined = math.hypot(first_error, second_error)
    if not combined > 0:
        raise StatisticsError("two estimates without a standard error cannot be compared")
    return Comparison(first, second, first - second, combined, times)


def nearest(entries: list[dict]) -> dict | None:
    # the comparison nearest its bound, or furthest past it
    return max(entries, key=lambda entry: entry["share_of_bound"], default=None)


def derate(figures: Spread, sigmas: float, shape: Shape | None = None) -> tuple[float, float]:
    # (mean + k sigma) / mean and its standard error by the delta method
    if not figures.mean > 0:
        raise StatisticsError(f"a derate needs a positive mean, not {figures.mean:.6g}")
    ratio = figures.sigma / figures.mean
    variance = (
        figures.sigma_error(shape) ** 2 / figures.mean**2
        + figures.sigma**2 * figures.mean_error**2 / figures.mean**4
        - 2 * figures.sigma * figures.covariance(shape) / figures.mean**3
    )
    if not variance > 0:
        raise StatisticsError("the derate's variance is not positive")
    return 1 + sigmas * ratio, sigmas * math.sqrt(variance)


def depth_axis(depth: float) -> float:
    return 1 / math.sqrt(depth)


def interpolate_depth(depths, values, errors, depth: float) -> tuple[float, float]:
    # linear in 1 / sqrt(depth), along which the excess of a derate over 1 falls straight for independent stages
    depths = [float(item) for item in depths]
    if len(depths) < 2 or len(values) != len(depths) or len(errors) != len(depths):
        raise StatisticsError("a depth table needs at least two depths, each with a value and an error")
    if any(upper <= lower for lower, upper in zip(depths, depths[1:])) or depths[0] < 1:
        raise StatisticsError(f"the table's depths are not whole stages in rising order: {depths}")
    if not depths[0] <= depth <= depths[-1]:
        raise StatisticsError(f"depth {depth:g} lies outside the table's depths {depths[0]:g} to {depths[-1]:g}")
    upper = next(index for index, item in enumerate(depths) if item >= depth)
    if depths[upper] == depth:
        return float(values[upper]), float(errors[upper])
    lower = upper - 1
    share = (depth_axis(depth) - depth_axis(depths[lower])) / (depth_axis(depths[upper]) - depth_axis(depths[lower]))
    value = (1 - share) * values[lower] + share * values[upper]
    error = math.hypot((1 - share) * errors[lower], share * errors[upper])
    return float(value), float(error)
