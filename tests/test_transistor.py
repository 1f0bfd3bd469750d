import itertools
import json
import math
from types import SimpleNamespace

import numpy as np
import pytest

from ebbxt import transistor
from ebbxt.transistor import (
    STRONG_MARGIN,
    FitError,
    Points,
    fit_strong,
    fit_subthreshold,
    point_error,
    saturation_voltage,
    strong_current,
    strong_offset_grid_error,
    strong_window,
    subthreshold_current,
    subthreshold_offset_grid_errors,
    subthreshold_windows,
    thermal_voltage,
)

WHERE = "sg13_lv_nmos/tt/25C"
NMOS = {"VT": 0.35, "K": 2.5e-3, "alpha": 1.3, "lam": 0.08, "Pv": 0.5}
PMOS = {"VT": 0.42, "K": 0.9e-3, "alpha": 1.6, "lam": 0.15, "Pv": 0.65}
SUB_NMOS = {"VT": 0.35, "B": 2e-7, "eta": 1.3, "gamma": 4e-6}
SUB_PMOS = {"VT": 0.42, "B": 6e-8, "eta": 1.55, "gamma": 1.5e-6}


def kelvin_ut(temperature_c):
    return 1.380649e-23 * (temperature_c + 273.15) / 1.602176634e-19


def sweeps(gate_steps, drain_levels, drain_steps, gate_levels):
    vgs = np.concatenate([gate_steps for _ in drain_levels] + [np.full(drain_steps.size, g) for g in gate_levels])
    vds = np.concatenate([np.full(gate_steps.size, d) for d in drain_levels] + [drain_steps for _ in gate_levels])
    return vgs, vds


def strong_points(p):
    steps = np.round(np.arange(121) * 0.01, 2)
    vgs, vds = sweeps(steps, (0.3, 0.6, 0.9, 1.2), steps, (0.5, 0.7, 0.9, 1.2))
    return Points(vgs, vds, strong_current(p["VT"], p["K"], p["alpha"], p["lam"], p["Pv"], vgs, vds))


def subthreshold_points(p, Ut):
    vgs, vds = sweeps(np.round(np.arange(61) * 0.01, 2), (0.3, 0.6, 1.2), np.round(np.arange(61) * 0.005, 3), (0.1, 0.2, 0.25))
    return Points(vgs, vds, subthreshold_current(p["VT"], p["B"], p["eta"], p["gamma"], Ut, vgs, vds))


# offset grids: other held levels, sweeps moved by half a step
def offset_strong_points(p):
    steps = np.arange(120) * 0.01 + 0.005
    vgs, vds = sweeps(steps, (0.15, 0.45, 0.75, 1.05), steps, (0.605, 0.805, 1.005, 1.105))
    return Points(vgs, vds, strong_current(p["VT"], p["K"], p["alpha"], p["lam"], p["Pv"], vgs, vds))


def offset_subthreshold_points(p, Ut):
    vgs, vds = sweeps(np.arange(60) * 0.01 + 0.005, (0.04, 0.08, 0.45, 0.9), np.arange(60) * 0.005 + 0.0025, (0.155, 0.225))
    return Points(vgs, vds, subthreshold_current(p["VT"], p["B"], p["eta"], p["gamma"], Ut, vgs, vds))


def scaled(points, where, factor):
    current = points.current.copy()
    current[where] *= factor
    return Points(points.vgs, points.vds, current)


def left_out_times_ten(points):
    return scaled(points, points.left_out, 10)


def knife_edge(step):
    # the two neighbouring VT values whose window edge VT + 0.1 V falls just below and just above the gate step
    VT = step - STRONG_MARGIN
    while VT + STRONG_MARGIN < step:
        VT = math.nextafter(VT, math.inf)
    while VT + STRONG_MARGIN >= step:
        VT = math.nextafter(VT, -math.inf)
    return VT, math.nextafter(VT, math.inf)


def keep_left_out_outside(points, inside):
    # keep two inside points for each outside one, so that every index % 3 == 2 falls outside the window
    outside_order = list(np.flatnonzero(~inside))
    inside_order = list(np.flatnonzero(inside))[: 2 * len(outside_order)]
    order = []
    while inside_order or outside_order:
        source = outside_order if len(order) % 3 == 2 or not inside_order else inside_order
        order.append(source.pop(0))
    return Points(points.vgs[order], points.vds[order], points.current[order])


# recovering known parameters


@pytest.mark.parametrize("known", [NMOS, PMOS], ids=["nmos", "pmos"])
def test_strong_fit_recovers_known_parameters(known):
    points = strong_points(known)
    fit = fit_strong(points, WHERE)
    for name, value in known.items():
        assert getattr(fit, name) == pytest.approx(value, rel=1e-3), name
    assert fit.check.max_pct < 1e-6

    # VT + 0.1 V lies on a gate step, so the fit settles on the window of its own VT or ends a cycle on
    # the union of the windows either side of the step, which is the larger
    figures = json.loads(json.dumps(fit.as_dict()))
    assert figures["check"]["count"] == fit.check.count
    if figures["window"] == "settled":
        assert fit.used + fit.check.count == np.count_nonzero(strong_window(points, fit.VT))
    else:
        assert figures["window"] == "cycle of 2 windows"
        sides = [np.count_nonzero(strong_window(points, known["VT"] + shift)) for shift in (-1e-9, 1e-9)]
        assert fit.used + fit.check.count == max(sides)


@pytest.mark.parametrize("temperature", [25.0, 125.0])
@pytest.mark.parametrize("known", [SUB_NMOS, SUB_PMOS], ids=["nmos", "pmos"])
def test_subthreshold_fit_recovers_known_parameters(known, temperature):
    Ut = kelvin_ut(temperature)
    fit = fit_subthreshold(subthreshold_points(known, Ut), known["VT"], temperature, WHERE)
    assert fit.Ut == pytest.approx(Ut, rel=1e-9)
    for name in ("B", "eta", "gamma"):
        assert getattr(fit, name) == pytest.approx(known[name], rel=1e-3), name
    assert fit.check_saturation.count > 0 and fit.check_linear.count > 0
    assert type(fit.as_dict()["used"]) is int


@pytest.mark.parametrize("B, eta", [(1e-15, 1.1), (1e-4, 2.8)])
def test_the_subthreshold_fit_reaches_a_device_far_from_its_start(B, eta):
    known = {**SUB_NMOS, "B": B, "eta": eta}
    fit = fit_subthreshold(subthreshold_points(known, kelvin_ut(25.0)), known["VT"], 25.0, WHERE)
    assert (fit.B, fit.eta) == pytest.approx((B, eta), rel=1e-9)


def test_the_subthreshold_fit_counts_the_fitted_points_of_both_windows():
    Ut = kelvin_ut(25.0)
    points = subthreshold_points(SUB_NMOS, Ut)
    fit = fit_subthreshold(points, SUB_NMOS["VT"], 25.0, WHERE)
    saturation, linear = subthreshold_windows(points, fit.VT, Ut)
    assert np.count_nonzero(saturation & ~points.left_out) > 0 and np.count_nonzero(linear & ~points.left_out) > 0
    assert fit.used + fit.check_saturation.count + fit.check_linear.count == np.count_nonzero(saturation | linear)


def test_strong_current_by_hand_in_both_regions():
    # Vov = 1.0061 - 0.35 = 0.6561 = 0.9^4, so Vov^1.5 = 0.9^6 = 0.531441 and Vov^0.75 = 0.9^3 = 0.729;
    # Vdsat = 0.5 * 0.729 = 0.3645, so Vds = 0.5 lies between Vdsat and Vov and is saturated
    saturated = 2.5e-3 * 0.531441
    assert saturation_voltage(0.35, 1.5, 0.5, 1.0061) == pytest.approx(0.3645, rel=1e-12)
    model = strong_current(0.35, 2.5e-3, 1.5, 0.08, 0.5, [1.0061, 1.0061, 1.0061, 0.3], [1.2, 0.5, 0.18225, 1.2])
    # 1 + 0.08 Vds is 1.096, 1.04 and 1.01458; x = 0.18225 / 0.3645 = 0.5 in the linear region, so (2 - x) x = 0.75
    expected = [saturated * 1.096, saturated * 1.04, saturated * 1.01458 * 0.75, 0.0]
    assert model == pytest.approx(expected, rel=1e-12)


def test_pv_of_one_and_alpha_of_two_give_the_square_law():
    VT, K, lam = 0.42, 0.9e-3, 0.15
    vgs, vds = np.meshgrid(np.linspace(0.0, 1.2, 25), np.linspace(0.0, 1.2, 25))
    Vov = np.maximum(vgs - VT, 0.0)
    square = K * (1 + lam * vds) * np.where(vds < Vov, (2 * Vov - vds) * vds, Vov**2)
    assert strong_current(VT, K, 2.0, lam, 1.0, vgs, vds) == pytest.approx(square, rel=1e-12, abs=0.0)
    assert saturation_voltage(VT, 2.0, 1.0, vgs) == pytest.approx(Vov, rel=1e-12, abs=0.0)


def test_thermal_voltage_at_room_and_hot():
    assert thermal_voltage(25.0) == pytest.approx(0.025693, rel=1e-4)
    assert thermal_voltage(125.0) == pytest.approx(0.034310, rel=1e-4)


# window edges


def test_strong_window_starts_just_above_vt_plus_100_mv():
    VT = 0.35
    points = Points([VT + 0.1 - 1e-6, VT + 0.1 + 1e-6], [0.6, 0.6], [1e-4, 1e-4])
    assert strong_window(points, VT).tolist() == [False, True]


def test_subthreshold_window_ends_just_below_vt_minus_50_mv():
    VT, Ut = 0.42, kelvin_ut(25.0)
    points = Points([VT - 0.05 - 1e-6, VT - 0.05 + 1e-6], [0.6, 0.6], [1e-9, 1e-9])
    saturation, linear = subthreshold_windows(points, VT, Ut)
    assert saturation.tolist() == [True, False]
    assert linear.tolist() == [False, False]


def test_four_ut_splits_sub_linear_from_sub_saturation():
    VT, Ut = 0.35, kelvin_ut(25.0)
    vds = [4 * Ut - 1e-6, 4 * Ut, 4 * Ut + 1e-6]
    saturation, linear = subthreshold_windows(Points([0.1, 0.1, 0.1], vds, [1e-9, 1e-9, 1e-9]), VT, Ut)
    assert saturation.tolist() == [False, True, True]
    assert linear.tolist() == [True, False, False]

    exponential = math.exp((0.1 - VT) / (1.3 * Ut))
    model = subthreshold_current(VT, 2e-7, 1.3, 4e-6, Ut, [0.1, 0.1, 0.1], vds)
    assert model == pytest.approx([4e-6 * vds[0] * exponential, 2e-7 * exponential, 2e-7 * exponential], rel=1e-12)


# check points


def test_check_mask_picks_every_third_point_from_index_two():
    points = Points(np.ones(10), np.ones(10), np.ones(10))
    assert np.flatnonzero(points.left_out).tolist() == [2, 5, 8]


def test_check_currents_change_the_strong_error_but_not_the_fit():
    points = strong_points(NMOS)
    fit = fit_strong(points, WHERE)
    perturbed = fit_strong(left_out_times_ten(points), WHERE)
    assert (perturbed.VT, perturbed.K, perturbed.alpha, perturbed.lam, perturbed.Pv) == (fit.VT, fit.K, fit.alpha, fit.lam, fit.Pv)
    assert perturbed.check.median_pct == pytest.approx(90.0, rel=1e-6)
    assert fit.check.median_pct < 1e-6


def test_check_currents_change_the_subthreshold_error_but_not_the_fit():
    points = subthreshold_points(SUB_PMOS, kelvin_ut(25.0))
    fit = fit_subthreshold(points, SUB_PMOS["VT"], 25.0, WHERE)
    perturbed = fit_subthreshold(left_out_times_ten(points), SUB_PMOS["VT"], 25.0, WHERE)
    assert (perturbed.B, perturbed.eta, perturbed.gamma) == (fit.B, fit.eta, fit.gamma)
    assert perturbed.check_saturation.max_pct == pytest.approx(90.0, rel=1e-6)
    assert perturbed.check_linear.max_pct == pytest.approx(90.0, rel=1e-6)


@pytest.mark.parametrize("model", [[1.3, 0.95, 1.1], [1.1, 0.95, 1.3]], ids=["largest first", "largest last"])
def test_point_error_picks_the_largest(model):
    error = point_error(model, [1.0, 1.0, 1.0], WHERE, "strong-inversion", "check")
    assert error.count == 3
    assert error.max_pct == pytest.approx(30.0)
    assert error.median_pct == pytest.approx(10.0)


# offset-grid points


@pytest.mark.parametrize("known", [NMOS, PMOS], ids=["nmos", "pmos"])
def test_offset_points_give_the_strong_laws_own_error(known):
    fit = fit_strong(strong_points(known), WHERE)
    offset = offset_strong_points(known)
    inside = strong_window(offset, fit.VT)
    exact = strong_offset_grid_error(fit, offset, WHERE)
    assert exact.count == np.count_nonzero(inside) and exact.max_pct < 1e-6

    # a tenth more current on every offset point inside the window is a 1/1.1 error of the law
    missed = strong_offset_grid_error(fit, scaled(offset, inside, 1.1), WHERE)
    assert missed.median_pct == pytest.approx(100 / 11, rel=1e-6)
    assert missed.max_pct == pytest.approx(100 / 11, rel=1e-6)
    assert strong_offset_grid_error(fit, scaled(offset, ~inside, 1.1), WHERE).max_pct < 1e-6


@pytest.mark.parametrize("known", [SUB_NMOS, SUB_PMOS], ids=["nmos", "pmos"])
def test_offset_points_give_the_subthreshold_laws_own_error(known):
    Ut = kelvin_ut(25.0)
    fit = fit_subthreshold(subthreshold_points(known, Ut), known["VT"], 25.0, WHERE)
    offset = offset_subthreshold_points(known, Ut)
    saturation, linear = subthreshold_windows(offset, known["VT"], Ut)
    exact = subthreshold_offset_grid_errors(fit, offset, WHERE)
    assert (exact[0].count, exact[1].count) == (np.count_nonzero(saturation), np.count_nonzero(linear))
    assert exact[0].max_pct < 1e-6 and exact[1].max_pct < 1e-6

    # scale each region alone, so that each figure is seen to come from its own window
    high, low = subthreshold_offset_grid_errors(fit, scaled(offset, saturation, 2.0), WHERE)
    assert high.median_pct == pytest.approx(50.0, rel=1e-6) and low.max_pct < 1e-6
    high, low = subthreshold_offset_grid_errors(fit, scaled(offset, linear, 0.5), WHERE)
    assert high.max_pct < 1e-6 and low.median_pct == pytest.approx(100.0, rel=1e-6)


# failures


def test_alpha_beyond_its_bound_fails():
    with pytest.raises(FitError, match=f"{WHERE}: alpha .* bound 3"):
        fit_strong(strong_points({**NMOS, "alpha": 3.5}), WHERE)


@pytest.mark.parametrize("inside, outside, bound", [(0.055, 0.045, "0.05"), (4.9, 5.5, "5")], ids=["low", "high"])
def test_pv_beyond_its_bound_fails(inside, outside, bound):
    assert fit_strong(strong_points({**NMOS, "Pv": inside}), WHERE).Pv == pytest.approx(inside, rel=1e-3)
    with pytest.raises(FitError, match=f"{WHERE}: Pv .* bound {bound} "):
        fit_strong(strong_points({**NMOS, "Pv": outside}), WHERE)


def test_saturation_voltage_of_a_fit_follows_its_parameters():
    fit = fit_strong(strong_points(PMOS), WHERE)
    assert fit.saturation_voltage(1.2) == pytest.approx(0.65 * (1.2 - 0.42) ** 0.8, rel=1e-3)
    assert fit.saturation_voltage(0.3) == 0.0
    assert json.loads(json.dumps(fit.as_dict()))["Pv"] == fit.Pv


def test_eta_beyond_its_bound_fails():
    Ut = kelvin_ut(25.0)
    with pytest.raises(FitError, match=f"{WHERE}: eta .* bound 3"):
        fit_subthreshold(subthreshold_points({**SUB_NMOS, "eta": 3.4}, Ut), SUB_NMOS["VT"], 25.0, WHERE)


def test_a_fit_that_does_not_converge_fails(monkeypatch):
    def stalled(fun, x0, **options):
        return SimpleNamespace(success=False, x=x0, message="stalled")

    monkeypatch.setattr(transistor, "least_squares", stalled)
    with pytest.raises(FitError, match=f"{WHERE}: the strong-inversion fit did not converge"):
        fit_strong(strong_points(NMOS), WHERE)
    with pytest.raises(FitError, match=f"{WHERE}: the sub-saturation fit did not converge"):
        fit_subthreshold(subthreshold_points(SUB_NMOS, kelvin_ut(25.0)), SUB_NMOS["VT"], 25.0, WHERE)


def test_a_window_that_keeps_moving_fails(monkeypatch):
    passes = []

    # each pass solves twice, relative and then weighted residuals, and VT climbs one gate step a pass
    # without reaching the estimate's window (Vgs above 0.48 V)
    def climbing(fun, x0, **options):
        passes.append(x0)
        x = np.array(x0, dtype=float)
        x[0] = 0.255 + 0.01 * ((len(passes) - 1) // 2)
        return SimpleNamespace(success=True, x=x, message="")

    monkeypatch.setattr(transistor, "least_squares", climbing)
    with pytest.raises(FitError, match=f"{WHERE}: the strong-inversion window neither settled nor repeated in 10 passes"):
        fit_strong(strong_points(NMOS), WHERE)
    assert len(passes) == 20


# windows on a gate step


@pytest.mark.parametrize("known, step", [(NMOS, 0.45), (PMOS, 0.52)], ids=["nmos", "pmos"])
def test_a_vt_either_side_of_a_gate_step_gives_the_same_fit(known, step):
    below, above = knife_edge(step)
    assert math.nextafter(below, math.inf) == above
    assert below + STRONG_MARGIN < step <= above + STRONG_MARGIN

    # each true VT, entered from the onset estimate above VT and from a start below it
    fits = []
    for VT in (below, above):
        points = strong_points({**known, "VT": VT})
        fits += [fit_strong(points, WHERE), fit_strong(points, WHERE, vt_estimate=VT - 0.05)]
    for fit in fits:
        assert fit.VT == pytest.approx(known["VT"], abs=1e-9)
        assert fit.check.max_pct < 1e-6
        for name in ("K", "alpha", "lam", "Pv"):
            assert getattr(fit, name) == pytest.approx(known[name], rel=1e-6), name
    for first, second in itertools.permutations(fits, 2):
        for name in ("K", "alpha", "lam", "Pv"):
            assert getattr(first, name) == pytest.approx(getattr(second, name), rel=1e-9), name


def cycling_fit(monkeypatch, order):
    # VT alternates between the two values of order after each pass's weighted solve, until the
    # cycle is found; the refit on the union then runs the true solver
    points = strong_points(NMOS)
    real_solve = transistor.solve
    starts = []

    def alternating(residuals, start, where, region):
        starts.append(dict(start))
        fitted = real_solve(residuals, start, where, region)
        if len(starts) <= 6 and len(starts) % 2 == 0:
            fitted["VT"] = order[(len(starts) // 2 - 1) % 2]
        return fitted

    monkeypatch.setattr(transistor, "solve", alternating)
    fit = fit_strong(points, WHERE)
    return points, fit, starts


@pytest.mark.parametrize("order", [(0.30, 0.33), (0.33, 0.30)], ids=["wide first", "narrow first"])
def test_a_two_window_cycle_ends_on_their_union(monkeypatch, order):
    points, fit, starts = cycling_fit(monkeypatch, order)
    assert fit.window == "cycle of 2 windows"
    assert fit.as_dict()["window"] == "cycle of 2 windows"

    # the passes fit the estimate's window and the two of the cycle, then the union once more from the estimate
    assert len(starts) == 8
    estimate = transistor.threshold_estimate(points, WHERE)
    assert starts[0]["VT"] == starts[6]["VT"] == estimate
    union = strong_window(points, 0.30) | strong_window(points, 0.33)
    assert fit.used == np.count_nonzero(union & ~points.left_out)
    assert fit.check.count == np.count_nonzero(union & points.left_out)
    for name, value in NMOS.items():
        assert getattr(fit, name) == pytest.approx(value, rel=1e-6), name


def test_a_cycle_ends_the_same_from_either_window(monkeypatch):
    _, wide, _ = cycling_fit(monkeypatch, (0.30, 0.33))
    _, narrow, _ = cycling_fit(monkeypatch, (0.33, 0.30))
    assert wide.as_dict() == narrow.as_dict()


def test_too_few_points_fail():
    points = strong_points(NMOS)
    few = Points(points.vgs[-7:], points.vds[-7:], points.current[-7:])
    with pytest.raises(FitError, match="strong-inversion window holds 5 fitted points, fewer than 6"):
        fit_strong(few, WHERE, vt_estimate=0.35)

    Ut = kelvin_ut(25.0)
    points = subthreshold_points(SUB_NMOS, Ut)
    no_linear = Points(points.vgs[points.vds >= 0.3], points.vds[points.vds >= 0.3], points.current[points.vds >= 0.3])
    with pytest.raises(FitError, match="sub-linear window holds 0 fitted points"):
        fit_subthreshold(no_linear, SUB_NMOS["VT"], 25.0, WHERE)


@pytest.mark.parametrize("field", ["vgs", "vds", "current"])
@pytest.mark.parametrize("value, reason", [(math.nan, "not finite"), (-1e-3, "negative")])
def test_nan_or_negative_input_fails(field, value, reason):
    points = strong_points(NMOS)
    getattr(points, field)[700] = value
    with pytest.raises(FitError, match=f"{WHERE}: {field} holds a .*{reason}"):
        fit_strong(points, WHERE)
    with pytest.raises(FitError, match=reason):
        fit_subthreshold(points, 0.35, 25.0, WHERE)


def test_zero_current_inside_the_strong_window_fails():
    points = strong_points(NMOS)
    points.current[700] = 0.0
    with pytest.raises(FitError, match="not positive"):
        fit_strong(points, WHERE)


def test_no_check_point_in_the_window_fails():
    points = strong_points(NMOS)
    hidden = keep_left_out_outside(points, strong_window(points, NMOS["VT"]))
    with pytest.raises(FitError, match=f"{WHERE}: no check point lies in the strong-inversion window"):
        fit_strong(hidden, WHERE)

    Ut = kelvin_ut(25.0)
    points = subthreshold_points(SUB_NMOS, Ut)
    hidden = keep_left_out_outside(points, subthreshold_windows(points, SUB_NMOS["VT"], Ut)[1])
    with pytest.raises(FitError, match=f"{WHERE}: no check point lies in the sub-linear window"):
        fit_subthreshold(hidden, SUB_NMOS["VT"], 25.0, WHERE)


def test_an_offset_grid_without_points_in_a_window_fails():
    fit = fit_strong(strong_points(NMOS), WHERE)
    offset = offset_strong_points(NMOS)
    below = offset.vgs < 0.4
    low = Points(offset.vgs[below], offset.vds[below], offset.current[below])
    with pytest.raises(FitError, match=f"{WHERE}: no offset-grid point lies in the strong-inversion window"):
        strong_offset_grid_error(fit, low, WHERE)

    Ut = kelvin_ut(25.0)
    weak = fit_subthreshold(subthreshold_points(SUB_NMOS, Ut), SUB_NMOS["VT"], 25.0, WHERE)
    offset = offset_subthreshold_points(SUB_NMOS, Ut)
    high = offset.vds >= 4 * Ut
    saturated = Points(offset.vgs[high], offset.vds[high], offset.current[high])
    with pytest.raises(FitError, match=f"{WHERE}: no offset-grid point lies in the sub-linear window"):
        subthreshold_offset_grid_errors(weak, saturated, WHERE)


@pytest.mark.parametrize("value, reason", [(math.nan, "not finite"), (-1e-3, "negative"), (0.0, "not positive")])
def test_a_garbled_offset_current_fails(value, reason):
    fit = fit_strong(strong_points(NMOS), WHERE)
    offset = offset_strong_points(NMOS)
    offset.current[np.flatnonzero(strong_window(offset, fit.VT))[0]] = value
    with pytest.raises(FitError, match=f"{WHERE}: .*{reason}"):
        strong_offset_grid_error(fit, offset, WHERE)


# the sub-threshold variant with a drain factor above 4 Ut


def drain_points(p, Ut, lam):
    vgs, vds = sweeps(np.round(np.arange(61) * 0.01, 2), (0.3, 0.6, 1.2), np.round(np.arange(61) * 0.005, 3), (0.1, 0.2, 0.25))
    return Points(vgs, vds, subthreshold_current(p["VT"], p["B"], p["eta"], p["gamma"], Ut, vgs, vds, lam))


@pytest.mark.parametrize("known, lam", [(SUB_NMOS, 2.9), (SUB_PMOS, 1.3)], ids=["nmos", "pmos"])
def test_the_drain_factor_variant_recovers_known_parameters_where_the_papers_form_cannot(known, lam):
    Ut = kelvin_ut(25.0)
    points = drain_points(known, Ut, lam)
    fit = fit_subthreshold(points, known["VT"], 25.0, WHERE, drain=True)
    for name in ("B", "eta", "gamma"):
        assert getattr(fit, name) == pytest.approx(known[name], rel=1e-6), name
    assert fit.lam == pytest.approx(lam, rel=1e-6)
    assert fit.check_saturation.max_pct < 1e-6 and fit.as_dict()["lam"] == fit.lam

    # the paper's form on the same points is left with the drain factor as its error, and writes no factor
    paper = fit_subthreshold(points, known["VT"], 25.0, WHERE)
    assert paper.lam is None and "lam" not in paper.as_dict()
    assert paper.check_saturation.median_pct > 10.0


def test_the_drain_factor_starts_at_4_ut():
    Ut = kelvin_ut(25.0)
    vds = np.array([4 * Ut - 1e-6, 4 * Ut, 4 * Ut + 0.1])
    found = subthreshold_current(0.35, 2e-7, 1.3, 4e-6, Ut, 0.35, vds, 2.0)
    assert found == pytest.approx([4e-6 * (4 * Ut - 1e-6), 2e-7, 2e-7 * 1.2], rel=1e-12)


def test_a_drain_factor_at_its_bound_fails():
    # a device whose current does not rise with its drain voltage ends the factor at 0
    Ut = kelvin_ut(25.0)
    with pytest.raises(FitError, match=f"{WHERE}: lam of the sub-saturation with a drain factor fit ends at its bound 0"):
        fit_subthreshold(subthreshold_points(SUB_NMOS, Ut), SUB_NMOS["VT"], 25.0, WHERE, drain=True)
    with pytest.raises(FitError, match="lam of the sub-saturation with a drain factor fit ends at its bound 30"):
        fit_subthreshold(drain_points(SUB_NMOS, Ut, 40.0), SUB_NMOS["VT"], 25.0, WHERE, drain=True)
