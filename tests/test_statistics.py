import math

import numpy as np
import pytest

from ebbxt import statistics


def test_a_normal_sample_gives_its_sigma_within_its_standard_error():
    values = np.random.default_rng(0).normal(0.1, 0.002, 400)
    figures = statistics.spread(values)
    assert abs(figures.sigma - 0.002) <= figures.sigma_error()
    assert figures.sigma_error() / figures.sigma == pytest.approx(1 / math.sqrt(2 * 400), rel=0.15)
    assert figures.sigma_error(statistics.Shape(0.0, 3.0)) / figures.sigma == pytest.approx(1 / math.sqrt(2 * 400), rel=0.01)


@pytest.mark.parametrize("draw", ["normal", "lognormal", "student", "uniform"])
def test_the_standard_error_holds_about_two_thirds_of_the_estimates_within_one_error(draw):
    # the share within one standard error is 68%, within three binomial errors of 400 trials; a light-tailed
    # sample takes a normal one's error, which holds more
    rng = np.random.default_rng(11)
    shapes = {
        "normal": (lambda: rng.normal(1.0, 0.2, 400), 0.2),
        "lognormal": (lambda: rng.lognormal(0.0, 0.25, 400), math.sqrt((math.exp(0.25**2) - 1) * math.exp(0.25**2))),
        "student": (lambda: rng.standard_t(8, 400), math.sqrt(8 / 6)),
        "uniform": (lambda: rng.uniform(0.0, 1.0, 400), 1 / math.sqrt(12)),
    }
    sample, truth = shapes[draw]
    inside = 0
    for _ in range(400):
        figures = statistics.spread(sample())
        inside += abs(figures.sigma - truth) <= figures.sigma_error()
    allowed = 3 * math.sqrt(0.6827 * 0.3173 / 400)
    if draw == "uniform":
        assert inside / 400 > 0.6827 + allowed
    else:
        assert abs(inside / 400 - 0.6827) <= allowed


def test_a_sample_of_one_value_is_refused_as_no_draw():
    with pytest.raises(statistics.StatisticsError, match="all 64 values equal 0.0153, so nothing was drawn"):
        statistics.spread([0.0153] * 64, "inv_4 cell_rise")


def test_a_sample_with_a_nan_is_refused():
    values = list(np.random.default_rng(3).normal(1.0, 0.1, 63)) + [float("nan")]
    with pytest.raises(statistics.StatisticsError, match="1 of 64 values are not finite"):
        statistics.spread(values)


def test_a_sample_of_two_values_is_refused():
    with pytest.raises(statistics.StatisticsError, match="at least three values, not 2"):
        statistics.spread([1.0, 1.1])


@pytest.mark.parametrize("draw", ["normal", "lognormal", "student"])
def test_two_sets_of_one_distribution_miss_no_more_often_than_the_multiple_allows(draw):
    # 8,000 pairs of 64 samples at the multiple of 16 comparisons, where the bound allows 5 misses; errors
    # from each set's own kurtosis would miss more often than that
    rng = np.random.default_rng(17)
    shapes = {
        "normal": lambda: rng.normal(0.1, 0.002, 64),
        "lognormal": lambda: rng.lognormal(-2.3, 0.25, 64),
        "student": lambda: 0.1 + 0.002 * rng.standard_t(8, 64),
    }
    times = statistics.multiple(16)
    pooled = own = 0
    for _ in range(8000):
        first, second = statistics.spread(shapes[draw]()), statistics.spread(shapes[draw]())
        shape = statistics.pooled([first, second], same_scale=True)
        pooled += not statistics.compare(first.sigma, first.sigma_error(shape), second.sigma, second.sigma_error(shape), times).passed
        alone = [item.sigma * math.sqrt((item.shape.kurtosis - 61 / 63) / (4 * 63)) for item in (first, second)]
        own += not statistics.compare(first.sigma, alone[0], second.sigma, alone[1], times).passed
    assert pooled <= 5 < own


def test_samples_of_one_scale_pool_their_moments_and_others_their_shapes():
    narrow = statistics.Spread(100, 1.0, 0.1, (0.01, 0.0003, 0.00035))
    wide = statistics.Spread(300, 1.0, 0.2, (0.04, -0.0008, 0.0046))
    assert (narrow.shape.skewness, narrow.shape.kurtosis) == (pytest.approx(0.3), pytest.approx(3.5))
    across = statistics.pooled([narrow, wide], same_scale=False)
    assert (across.skewness, across.kurtosis) == (pytest.approx((0.3 - 3 * 0.1) / 4), pytest.approx((3.5 + 3 * 2.875) / 4))
    within = statistics.pooled([narrow, wide], same_scale=True)
    second = (0.01 + 3 * 0.04) / 4
    assert within.kurtosis == pytest.approx((0.00035 + 3 * 0.0046) / 4 / second**2)
    assert within.skewness == pytest.approx((0.0003 - 3 * 0.0008) / 4 / second**1.5)
    with pytest.raises(statistics.StatisticsError, match="no sample to pool"):
        statistics.pooled([], same_scale=True)


@pytest.mark.parametrize("kurtosis", [1.8, 3.0])
def test_a_light_tailed_sample_takes_the_standard_error_of_a_normal_one(kurtosis):
    figures = statistics.Spread(64, 1.0, 0.1, (0.01, 0.0, kurtosis * 0.0001))
    assert figures.sigma_error() == pytest.approx(0.1 * math.sqrt((3 - 61 / 63) / (4 * 63)))
    heavy = statistics.Spread(64, 1.0, 0.1, (0.01, 0.0, 4.2 * 0.0001))
    assert heavy.sigma_error() == pytest.approx(0.1 * math.sqrt((4.2 - 61 / 63) / (4 * 63)))


@pytest.mark.parametrize("comparisons, expected", [(16, 3.4205), (200, 4.0556)])
def test_the_multiple_keeps_a_run_below_one_false_miss_in_a_hundred(comparisons, expected):
    times = statistics.multiple(comparisons)
    assert times == pytest.approx(expected, abs=1e-4)
    chance_each = math.erfc(times / math.sqrt(2))
    assert comparisons * chance_each == pytest.approx(0.01, rel=1e-6)


def test_no_comparison_has_no_multiple():
    with pytest.raises(statistics.StatisticsError, match="0 comparisons"):
        statistics.multiple(0)


@pytest.mark.parametrize("comparisons", [16, 200])
@pytest.mark.parametrize("share, passed", [(0.999999, True), (1.000001, False)])
def test_a_difference_just_inside_the_bound_passes_and_just_past_it_misses(comparisons, share, passed):
    times = statistics.multiple(comparisons)
    combined = math.hypot(0.0003, 0.0004)
    compared = statistics.compare(0.0102 + share * times * combined, 0.0003, 0.0102, 0.0004, times)
    assert compared.combined_error == pytest.approx(0.0005)
    assert compared.passed is passed
    compared = statistics.compare(0.0102 - share * times * combined, 0.0003, 0.0102, 0.0004, times)
    assert compared.passed is passed


def test_two_estimates_without_an_error_are_not_compared():
    with pytest.raises(statistics.StatisticsError, match="without a standard error"):
        statistics.compare(1.0, 0.0, 1.0, 0.0, 3.4)
    with pytest.raises(statistics.StatisticsError, match="not finite"):
        statistics.compare(float("nan"), 0.1, 1.0, 0.1, 3.4)


def test_the_comparison_nearest_its_bound_is_picked_in_either_order():
    near, far = {"table": "cell_rise", "share_of_bound": 1.31}, {"table": "cell_fall", "share_of_bound": 0.44}
    assert statistics.nearest([near, far]) is near
    assert statistics.nearest([far, near]) is near
    assert statistics.nearest([]) is None


def test_the_derate_is_the_mean_plus_three_sigma_over_the_mean():
    values = np.random.default_rng(0).normal(0.02, 0.0004, 400)
    figures = statistics.spread(values)
    value, error = statistics.derate(figures, 3.0)
    assert value == pytest.approx(1 + 3 * np.std(values, ddof=1) / np.mean(values))
    assert error == pytest.approx(3 * figures.sigma_error() / figures.mean, rel=0.01)


def test_the_derate_error_holds_about_two_thirds_of_the_derates_within_one_error():
    rng = np.random.default_rng(13)
    inside = 0
    for _ in range(400):
        value, error = statistics.derate(statistics.spread(rng.lognormal(math.log(0.02), 0.05, 400)), 3.0)
        truth = 1 + 3 * math.sqrt(math.exp(0.05**2) - 1)
        inside += abs(value - truth) <= error
    assert abs(inside / 400 - 0.6827) <= 3 * math.sqrt(0.6827 * 0.3173 / 400)


def test_a_derate_of_a_mean_that_is_not_positive_is_refused():
    figures = statistics.spread([-0.1, -0.2, -0.15, -0.12])
    with pytest.raises(statistics.StatisticsError, match="positive mean"):
        statistics.derate(figures, 3.0)


DEPTHS = [1, 2, 4, 8, 16]
VALUES = [1.0620, 1.0447, 1.0309, 1.0221, 1.0154]
ERRORS = [0.0030, 0.0021, 0.0016, 0.0011, 0.0008]


def by_hand(depth, lower, upper):
    x, a, b = (1 / math.sqrt(item) for item in (depth, DEPTHS[lower], DEPTHS[upper]))
    share = (x - a) / (b - a)
    return (1 - share) * VALUES[lower] + share * VALUES[upper], math.hypot((1 - share) * ERRORS[lower], share * ERRORS[upper])


@pytest.mark.parametrize("depth, lower, upper", [(3, 1, 2), (6, 2, 3), (12, 3, 4), (15.5, 3, 4)])
def test_the_depth_table_interpolates_in_one_over_the_root_of_depth(depth, lower, upper):
    value, error = statistics.interpolate_depth(DEPTHS, VALUES, ERRORS, depth)
    expected, expected_error = by_hand(depth, lower, upper)
    assert value == pytest.approx(expected, rel=1e-12)
    assert error == pytest.approx(expected_error, rel=1e-12)
    # a straight line in depth would give another figure
    share = (depth - DEPTHS[lower]) / (DEPTHS[upper] - DEPTHS[lower])
    assert abs(value - ((1 - share) * VALUES[lower] + share * VALUES[upper])) > 1e-4


def test_a_depth_of_the_table_gives_its_own_entry():
    assert statistics.interpolate_depth(DEPTHS, VALUES, ERRORS, 16) == (VALUES[-1], ERRORS[-1])
    assert statistics.interpolate_depth(DEPTHS, VALUES, ERRORS, 1) == (VALUES[0], ERRORS[0])


@pytest.mark.parametrize("depth", [0.5, 17, 32])
def test_a_depth_outside_the_table_is_refused(depth):
    with pytest.raises(statistics.StatisticsError, match="outside the table's depths"):
        statistics.interpolate_depth(DEPTHS, VALUES, ERRORS, depth)


def test_a_table_whose_depths_do_not_rise_is_refused():
    with pytest.raises(statistics.StatisticsError, match="rising order"):
        statistics.interpolate_depth([1, 4, 2, 8, 16], VALUES, ERRORS, 3)
    with pytest.raises(statistics.StatisticsError, match="each with a value and an error"):
        statistics.interpolate_depth(DEPTHS, VALUES[:4], ERRORS, 3)
