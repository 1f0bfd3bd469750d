import math

import numpy as np
import pytest
from scipy import integrate, optimize

from ebbxt.closed_form import (
    ROOT_TOLERANCE_NS,
    ClosedFormError,
    Holding,
    Line,
    Receiver,
    Region,
    Resistor,
    Solution,
    Switching,
    Term,
    Transistor,
    solve,
)
from ebbxt.crosstalk import delta_bound

SWING = 1.2
# close to the typ fit of sg13g2_inv_4's output stage, with a saturation voltage law added
NMOS = Transistor(0.43, 2.1, 2.15, 0.05, 0.7)
PMOS = Transistor(0.40, 1.3, 2.05, 0.2, 0.8)
OUTPUT_CAPACITANCE = 0.005
FEEDTHROUGH = 0.004


def stepped(falling: bool, resistance: float) -> Resistor:
    # a driver resistance switched to the other rail at t = 0, with no capacitance of its own
    rail, initial = (0.0, SWING) if falling else (SWING, 0.0)
    return Resistor(1 / resistance, rail, initial, 0.0)


def switching(falling: bool, ramp: float = 0.1, transistor: Transistor | None = None) -> Switching:
    device = transistor or (NMOS if falling else PMOS)
    return Switching(device, SWING, ramp, falling, OUTPUT_CAPACITANCE, FEEDTHROUGH)


def held(high: bool, scale: float = 1.0) -> Resistor:
    device = PMOS if high else NMOS
    rail = SWING if high else 0.0
    return Resistor(scale * device.hold(SWING - device.VT), rail, rail, OUTPUT_CAPACITANCE)


# hand calculation with step drivers

Rd, Rr, C, Cc = 0.2, 0.1, 0.05, 0.03


@pytest.mark.parametrize("victim", [0, 1])
def test_out_of_phase_steps_cross_at_the_doubled_coupling_time_constant(victim):
    lines = [Line(stepped(True, Rd), Rr, C), Line(stepped(False, Rd), Rr, C)]
    found = solve(lines, Cc).crossing(victim, SWING / 2, falling=victim == 0)

    expected = (Rd + Rr) * (C + 2 * Cc) * math.log(2)
    assert found == pytest.approx(expected, rel=1e-3)

    # doubled coupling and swapped phase
    for wrong in ((Rd + Rr) * (C + 4 * Cc) * math.log(2), (Rd + Rr) * C * math.log(2)):
        assert abs(found / wrong - 1) > 1e-3


@pytest.mark.parametrize("falling", [True, False])
def test_in_phase_steps_cross_at_the_ground_time_constant(falling):
    lines = [Line(stepped(falling, Rd), Rr, C), Line(stepped(falling, Rd), Rr, C)]
    solution = solve(lines, Cc)
    assert solution.order(0) == "held"
    assert solution.exits == {}
    found = solution.crossing(0, SWING / 2, falling)
    assert found == pytest.approx((Rd + Rr) * C * math.log(2), rel=1e-3)


# modal response against quadrature

POWER = 2.1
RATES = np.array([0.0, 5.0, 500.0])


def uncoupled(start: float, term: Term) -> Region:
    # three nodes of unit capacitance, each with its own rate, driven by the same term from zero
    return Region(start, math.inf, np.eye(3), np.diag(RATES), [term], np.zeros(3), ["held"] * 3)


@pytest.mark.parametrize("origin, start, t", [(0.0, 0.02, 0.1), (0.03, 0.01, 0.1), (0.0, 0.0, 0.05)])
def test_power_response_matches_quadrature(origin, start, t):
    found = uncoupled(start, Term(np.ones(3), origin, POWER)).state(t)
    for rate, value in zip(RATES, found):
        expected, _ = integrate.quad(
            lambda s: math.exp(-rate * (t - s)) * max(s - origin, 0.0) ** POWER,
            start, t, epsabs=0.0, epsrel=1e-12, limit=200,
        )
        assert value == pytest.approx(expected, rel=1e-9)


def test_constant_response_matches_its_formula():
    start, t = 0.02, 0.1
    found = uncoupled(start, Term(np.ones(3))).state(t)
    h = t - start
    expected = [h, (1 - math.exp(-5.0 * h)) / 5.0, (1 - math.exp(-500.0 * h)) / 500.0]
    assert found == pytest.approx(expected, rel=1e-12)


# one region against solve_ivp

REGION_CAPACITANCE = np.array([[0.01, 0.0, 0.0], [0.0, 0.08, -0.03], [0.0, -0.03, 0.06]])
REGION_CONDUCTANCE = np.array([[15.0, -10.0, 0.0], [-10.0, 10.0, 0.0], [0.0, 0.0, 4.0]])


@pytest.mark.parametrize("origin", [0.01, 0.02, 0.05])
def test_region_state_matches_a_numerical_integration(origin):
    terms = [Term(np.array([3.0, 0.0, 1.0])), Term(np.array([-40.0, 0.0, 0.0]), origin, POWER)]
    initial = np.array([1.2, 1.2, 0.0])
    start, end = 0.02, 0.5
    region = Region(start, end, REGION_CAPACITANCE, REGION_CONDUCTANCE, terms, initial, ["saturated_ramp"])

    inverse = np.linalg.inv(REGION_CAPACITANCE)

    def derivative(t, x):
        forcing = sum(term.vector * max(t - term.origin, 0.0) ** term.power if term.origin is not None else term.vector for term in terms)
        return inverse @ (forcing - REGION_CONDUCTANCE @ x)

    reference = integrate.solve_ivp(derivative, (start, end), initial, method="Radau", rtol=1e-11, atol=1e-13, dense_output=True)
    for t in (0.03, 0.08, 0.2, 0.5):
        assert region.state(t) == pytest.approx(reference.sol(t), rel=1e-6, abs=1e-9)


@pytest.mark.parametrize(
    "conductances, growing",
    [((-0.99e-9,), False), ((-1.01e-9,), True), ((-0.99e-6, 1e3), False), ((-1.01e-6, 1e3), True)],
)
def test_a_mode_just_past_the_growing_tolerance_is_refused(conductances, growing):
    # the tolerance scales with the fastest mode beyond a rate of 1 per ns
    size = len(conductances)
    arguments = (0.0, 1.0, np.eye(size), np.diag(conductances), [Term(np.zeros(size))], np.zeros(size), ["held"] * size)
    if growing:
        with pytest.raises(ClosedFormError, match="growing mode"):
            Region(*arguments)
    else:
        assert Region(*arguments).w[0] == 0.0


# saturation exit at the ramp's end


def alone(capacitance: float):
    driver = switching(True)
    return solve([Line(driver, 0.1, capacitance)]), driver


def exit_at_the_ramp_end() -> float:
    # far-node capacitance at which the driver leaves saturation as its ramp ends
    return optimize.brentq(lambda c: alone(c)[0].exits[0] - alone(c)[1].end, 0.005, 0.1, xtol=1e-15, rtol=1e-15)


def test_exit_at_the_ramp_end_is_fast_and_the_crossing_is_continuous():
    capacitance = exit_at_the_ramp_end()

    solution, driver = alone(capacitance)
    assert abs(solution.exits[0] - driver.end) <= ROOT_TOLERANCE_NS
    assert solution.order(0) == "fast"

    below, _ = alone(capacitance * (1 - 1e-6))
    above, _ = alone(capacitance * (1 + 1e-6))
    assert below.order(0) == "slow"
    assert above.order(0) == "fast"

    crossings = [found.crossing(0, SWING / 2, True) for found in (below, solution, above)]
    # the 50% point lies after the ramp, where the two orders differ
    assert crossings[0] > driver.end
    assert abs(crossings[1] - crossings[0]) < 1e-6
    assert abs(crossings[2] - crossings[1]) < 1e-6


def test_a_region_that_an_exit_at_its_start_leaves_empty_is_dropped():
    # the saturated region that opens as the ramp ends closes at once
    solution, driver = alone(exit_at_the_ramp_end())
    assert [region.modes[0] for region in solution.regions] == ["off", "saturated_ramp", "linear_0", "linear_1", "linear_2"]
    assert solution.regions[1].end == solution.regions[2].start == pytest.approx(driver.end, abs=ROOT_TOLERANCE_NS)


# unequal drivers in both orders


@pytest.mark.parametrize("falling", [True, False])
def test_swapped_lines_give_each_physical_line_the_same_edge(falling):
    base = NMOS if falling else PMOS
    weak = switching(falling, transistor=base)
    strong = switching(falling, transistor=Transistor(base.VT, 2 * base.K, base.alpha, base.lam, base.Pv))
    first = solve([Line(weak, 0.1, 0.03), Line(strong, 0.1, 0.03)], 0.02)
    second = solve([Line(strong, 0.1, 0.03), Line(weak, 0.1, 0.03)], 0.02)

    for level in (0.2 * SWING, 0.5 * SWING, 0.8 * SWING):
        assert first.crossing(0, level, falling) == pytest.approx(second.crossing(1, level, falling), abs=1e-8)
        assert first.crossing(1, level, falling) == pytest.approx(second.crossing(0, level, falling), abs=1e-8)
    assert first.exits[0] == pytest.approx(second.exits[1], abs=1e-8)
    assert first.exits[1] == pytest.approx(second.exits[0], abs=1e-8)

    # stronger driver first
    assert first.exits[1] < first.exits[0]
    assert second.exits[0] < second.exits[1]
    assert first.crossing(1, SWING / 2, falling) < first.crossing(0, SWING / 2, falling)


# refused inputs


@pytest.mark.parametrize("falling, level", [(False, 1.3), (True, -0.1)])
def test_a_level_beyond_the_final_rail_is_in_no_region(falling, level):
    solution = solve([Line(switching(falling), 0.15, 0.04)])
    with pytest.raises(ClosedFormError, match="no region"):
        solution.crossing(0, level, falling)


def test_a_level_beyond_the_starting_rail_is_in_no_region():
    solution = solve([Line(switching(True), 0.15, 0.04)])
    with pytest.raises(ClosedFormError, match="no region"):
        solution.crossing(0, 1.3, True)


@pytest.mark.parametrize("ramp", [0.0, -0.1, math.nan])
def test_a_ramp_that_is_not_positive_is_refused(ramp):
    with pytest.raises(ClosedFormError, match="not positive"):
        switching(True, ramp=ramp)


def test_a_short_positive_ramp_is_solved():
    solution = solve([Line(switching(True, ramp=1e-6), 0.15, 0.04)])
    assert solution.order(0) == "fast"


@pytest.mark.parametrize("VT", [0.0, -0.1, SWING, 1.3])
def test_a_threshold_outside_the_swing_is_refused(VT):
    with pytest.raises(ClosedFormError, match="inside the stage swing"):
        switching(True, transistor=Transistor(VT, 2.1, 2.15, 0.05, 0.7))


@pytest.mark.parametrize("VT", [0.01, 1.19])
def test_a_threshold_just_inside_the_swing_is_solved(VT):
    solution = solve([Line(switching(True, transistor=Transistor(VT, 2.1, 2.15, 0.05, 0.7)), 0.15, 0.04)])
    assert 0 < solution.crossing(0, SWING / 2, True) < math.inf


@pytest.mark.parametrize("resistance", [0.0, -0.1])
def test_a_line_without_resistance_is_refused(resistance):
    with pytest.raises(ClosedFormError, match="route resistance"):
        solve([Line(switching(True), resistance, 0.04)])


def test_three_lines_are_refused_and_none_too():
    lines = [Line(switching(True), 0.15, 0.04) for _ in range(3)]
    with pytest.raises(ClosedFormError, match="one or two lines"):
        solve(lines, 0.02)
    with pytest.raises(ClosedFormError, match="one or two lines"):
        solve([], 0.02)


# physical sense

ROUTE_RESISTANCE, FAR_CAPACITANCE, COUPLING_CAPACITANCE = 0.15, 0.04, 0.03


def victim_crossing(falling: bool, aggressor) -> float:
    lines = [Line(switching(falling), ROUTE_RESISTANCE, FAR_CAPACITANCE), Line(aggressor, ROUTE_RESISTANCE, FAR_CAPACITANCE)]
    solution = solve(lines, COUPLING_CAPACITANCE)
    return solution.crossing(0, SWING / 2, falling)


@pytest.mark.parametrize("falling", [True, False])
def test_out_of_phase_is_later_than_quiet_which_is_later_than_in_phase(falling):
    in_phase = victim_crossing(falling, switching(falling))
    quiet = victim_crossing(falling, held(high=True))
    out_of_phase = victim_crossing(falling, switching(not falling))
    assert in_phase < quiet < out_of_phase


@pytest.mark.parametrize("falling", [True, False])
def test_a_firmer_quiet_neighbour_moves_the_victim_only_a_little(falling):
    quiet = victim_crossing(falling, held(high=True))
    firmer = victim_crossing(falling, held(high=True, scale=2.0))
    out_of_phase = victim_crossing(falling, switching(not falling))
    # a firmer neighbour holds its side of Cc closer to ground, so the victim is a little slower
    assert quiet < firmer < quiet + 0.1 * (out_of_phase - quiet)
    assert firmer < 1.02 * quiet


# closed forms against a numerical integration of the same quasi-static drivers


def law(transistor: Transistor, Vov: float, Vds: float) -> float:
    if Vov <= 0:
        return 0.0
    x = min(Vds / (transistor.Pv * Vov ** (transistor.alpha / 2)), 1.0)
    return transistor.K * Vov**transistor.alpha * (1 + transistor.lam * Vds) * (2 - x) * x


def simulate(lines: list[Line], coupling: float, end: float):
    capacitance = np.diag([value for line in lines for value in (line.driver.output_capacitance, line.capacitance)])
    capacitance[1, 1] += coupling
    capacitance[3, 3] += coupling
    capacitance[1, 3] = capacitance[3, 1] = -coupling
    inverse = np.linalg.inv(capacitance)

    def derivative(t, x):
        current = np.zeros(4)
        for k, line in enumerate(lines):
            near, far = 2 * k, 2 * k + 1
            route = (x[near] - x[far]) / line.resistance
            current[near] -= route
            current[far] += route
            driver = line.driver
            if isinstance(driver, Resistor):
                current[near] += driver.conductance * (driver.rail - x[near])
                continue
            if isinstance(driver, Holding):
                if driver.falling:
                    current[near] -= law(driver.transistor, driver.full_overdrive, x[near])
                else:
                    current[near] += law(driver.transistor, driver.full_overdrive, SWING - x[near])
                continue
            # the input's swing so far, which is the gate drive of either device
            drive = float(np.interp(t, driver.times, driver.travel))
            if driver.start <= t < driver.end:
                piece = min(np.searchsorted(driver.times, t, side="right") - 1, driver.times.size - 2)
                slope = (driver.travel[piece + 1] - driver.travel[piece]) / (driver.times[piece + 1] - driver.times[piece])
                current[near] += driver.feedthrough * slope * (1 if driver.falling else -1)
            Vov = drive - driver.transistor.VT
            if driver.falling:
                current[near] -= law(driver.transistor, Vov, x[near])
            else:
                current[near] += law(driver.transistor, Vov, SWING - x[near])
        return inverse @ current

    initial = np.array([value for line in lines for value in (line.driver.initial, line.driver.initial)], dtype=float)
    begin = min((line.driver.start for line in lines if isinstance(line.driver, Switching)), default=0.0)
    return integrate.solve_ivp(derivative, (begin, end), initial, method="LSODA", rtol=1e-10, atol=1e-12, dense_output=True, max_step=1e-3)


def simulated_crossing(result, node: int, level: float) -> float:
    times = np.linspace(result.t[0], result.t[-1], 20001)
    values = result.sol(times)[node] - level
    index = int(np.nonzero(np.sign(values) != np.sign(values[0]))[0][0])
    return optimize.brentq(lambda t: result.sol(t)[node] - level, times[index - 1], times[index])


def simulated_exit(result, driver: Switching) -> float:
    times = np.linspace(driver.on, result.t[-1], 20001)
    near = result.sol(times)[0]
    Vov = np.clip(SWING * (times - driver.start) / driver.ramp - driver.transistor.VT, 0.0, SWING - driver.transistor.VT)
    Vds = near if driver.falling else SWING - near
    margin = Vds - driver.transistor.Pv * Vov ** (driver.transistor.alpha / 2)
    return float(times[np.nonzero(margin <= 0)[0][0]])


@pytest.mark.parametrize("falling, ramp", [(True, 0.02), (False, 0.3)])
def test_delay_transition_exit_and_delta_match_a_numerical_integration(falling, ramp):
    # the closed forms' chords and mean conductances stand in for the law, so a small gap remains
    low, high = 0.2 * SWING, 0.8 * SWING
    aggressors = {"quiet": held(high=True), "in_phase": switching(falling, ramp), "out_of_phase": switching(not falling, ramp)}
    delays = {}
    for case, aggressor in aggressors.items():
        victim = switching(falling, ramp)
        lines = [Line(victim, ROUTE_RESISTANCE, FAR_CAPACITANCE), Line(aggressor, ROUTE_RESISTANCE, FAR_CAPACITANCE)]
        solution = solve(lines, COUPLING_CAPACITANCE)
        result = simulate(lines, COUPLING_CAPACITANCE, 0.6)

        closed = solution.crossing(0, SWING / 2, falling)
        simulated = simulated_crossing(result, 1, SWING / 2)
        assert closed == pytest.approx(simulated, rel=0.01)
        delays[case] = (closed, simulated)

        closed_transition = abs(solution.crossing(0, low, falling) - solution.crossing(0, high, falling))
        simulated_transition = abs(simulated_crossing(result, 1, low) - simulated_crossing(result, 1, high))
        assert closed_transition == pytest.approx(simulated_transition, rel=0.05)

        assert solution.exits[0] == pytest.approx(simulated_exit(result, victim), abs=1e-3)

    for case in ("in_phase", "out_of_phase"):
        closed_delta = 1000 * (delays[case][0] - delays["quiet"][0])
        simulated_delta = 1000 * (delays[case][1] - delays["quiet"][1])
        assert abs(closed_delta - simulated_delta) <= delta_bound(simulated_delta)


# the linear-region law's conductances against numerical fits of current()


def fitted_conductance(transistor: Transistor, Vov: float) -> float:
    # least squares of g Vds on the law over 0 <= Vds <= Vdsat
    Vdsat = float(transistor.saturation_voltage(Vov))
    product, _ = integrate.quad(lambda Vds: transistor.current(Vov, Vds) * Vds, 0.0, Vdsat, epsabs=0.0, epsrel=1e-12)
    square, _ = integrate.quad(lambda Vds: Vds * Vds, 0.0, Vdsat, epsabs=0.0, epsrel=1e-12)
    return product / square


@pytest.mark.parametrize("transistor", [NMOS, PMOS], ids=["nmos", "pmos"])
@pytest.mark.parametrize("Vov", [0.25, SWING - 0.43, 1.6])
def test_conductance_is_the_least_squares_fit_of_the_law(transistor, Vov):
    assert transistor.conductance(Vov) == pytest.approx(fitted_conductance(transistor, Vov), rel=1e-9)


@pytest.mark.parametrize("transistor", [NMOS, PMOS], ids=["nmos", "pmos"])
@pytest.mark.parametrize("low, high", [(0.05, SWING - 0.43), (0.3, 0.6), (0.9, 1.6)])
def test_mean_conductance_is_the_time_average_over_a_ramp(transistor, low, high):
    # a linear ramp of Vov spends equal time on equal steps, so the time average is the mean over Vov
    total, _ = integrate.quad(lambda Vov: fitted_conductance(transistor, Vov), low, high, epsabs=0.0, epsrel=1e-11)
    assert transistor.mean_conductance(low, high) == pytest.approx(total / (high - low), rel=1e-9)


@pytest.mark.parametrize("width", [0.0, 0.5e-12, 2e-12])
def test_mean_conductance_of_a_ramp_without_width_is_the_conductance(width):
    # the closed expression loses its digits to cancellation as the ramp narrows
    assert NMOS.mean_conductance(0.5, 0.5 + width) == pytest.approx(NMOS.conductance(0.5), rel=1e-3)


@pytest.mark.parametrize("transistor", [NMOS, PMOS], ids=["nmos", "pmos"])
@pytest.mark.parametrize("Vov", [0.25, SWING - 0.43, 1.6])
def test_hold_is_the_slope_of_the_law_at_zero_drain_voltage(transistor, Vov):
    step = 1e-7
    slope = (transistor.current(Vov, step) - transistor.current(Vov, 0.0)) / step
    assert transistor.hold(Vov) == pytest.approx(slope, rel=1e-5)


@pytest.mark.parametrize("falling", [False, True])
@pytest.mark.parametrize("low, high", [(0.02, 0.06), (0.06, 0.02)])
def test_a_receiver_whose_capacitance_steps_at_half_swing_charges_in_two_exponentials(falling, low, high):
    # 0.2 kohm driver and 0.1 kohm route into 10 fF of route and a receiver of low below 0.6 V and high above
    receiver = Receiver((0.6,), (low, high))
    solution = solve([Line(stepped(falling, 0.2), 0.1, 0.01, receiver)])
    resistance = 0.3
    first, second = (0.01 + low, 0.01 + high) if not falling else (0.01 + high, 0.01 + low)
    half = resistance * first * math.log(2)
    # a quarter of the swing either side of the step
    near, far = (0.3, 0.9) if not falling else (0.9, 0.3)
    assert solution.crossing(0, near, falling) == pytest.approx(resistance * first * math.log(4 / 3), rel=1e-6)
    assert solution.crossing(0, far, falling) == pytest.approx(half + resistance * second * math.log(2), rel=1e-6)
    assert len(solution.regions) == 2


@pytest.mark.parametrize("driver, tolerance", [(stepped(True, 0.2), 1e-9), (switching(True), 3e-4)])
def test_a_receiver_of_equal_bands_is_a_constant_capacitance(driver, tolerance):
    # a switching driver freezes (1 + lam Vds) once a region, so the band edges' extra regions move it by a fraction of a picosecond
    banded = solve([Line(driver, 0.15, 0.01, Receiver((0.3, 0.6, 0.9), (0.02,) * 4))], 0.0)
    constant = solve([Line(driver, 0.15, 0.03)], 0.0)
    for level in (0.9, 0.6, 0.3):
        assert banded.crossing(0, level, True) == pytest.approx(constant.crossing(0, level, True), abs=tolerance)


def test_a_coupled_quiet_line_crosses_its_receivers_bands_both_ways():
    # the quiet neighbour's far node bumps up through 0.05 V and back, so its receiver band steps twice
    victim = Line(switching(False), 0.15, 0.02)
    quiet = Line(held(False), 0.15, 0.01, Receiver((0.05,), (0.01, 0.03)))
    solution = solve([victim, quiet], 0.03)
    peak = max(solution.state(t)[3] for t in np.linspace(0.0, 0.5, 501))
    assert peak > 0.05
    assert solution.state(5.0)[3] < 0.05
    assert len(solution.regions) >= 4


@pytest.mark.parametrize(
    "edges, capacitances, message",
    [
        ((0.6,), (0.01,), "needs 2 capacitances"),
        ((0.6, 0.3), (0.01, 0.02, 0.03), "do not rise"),
        ((0.6,), (0.01, 0.0), "not all positive"),
    ],
)
def test_a_garbled_receiver_is_refused(edges, capacitances, message):
    with pytest.raises(ClosedFormError, match=message):
        Receiver(edges, capacitances)


@pytest.mark.parametrize("falling", [True, False])
def test_a_two_point_drive_is_the_straight_ramp(falling):
    straight = switching(falling, 0.1)
    pieces = Switching(straight.transistor, SWING, 0.1, falling, OUTPUT_CAPACITANCE, FEEDTHROUGH, points=((-0.05, 0.0), (0.05, SWING)))
    quiet = held(high=True)
    a = solve([Line(straight, ROUTE_RESISTANCE, FAR_CAPACITANCE), Line(quiet, ROUTE_RESISTANCE, FAR_CAPACITANCE)], COUPLING_CAPACITANCE)
    b = solve([Line(pieces, ROUTE_RESISTANCE, FAR_CAPACITANCE), Line(quiet, ROUTE_RESISTANCE, FAR_CAPACITANCE)], COUPLING_CAPACITANCE)
    for level in (0.2 * SWING, 0.5 * SWING, 0.8 * SWING):
        assert a.crossing(0, level, falling) == pytest.approx(b.crossing(0, level, falling), abs=1e-9)


@pytest.mark.parametrize("falling", [True, False])
@pytest.mark.parametrize("stall", [0.0, 0.25])
def test_a_bent_drive_matches_a_numerical_integration(falling, stall):
    # a stage input that stalls at 0.5 V for 100 ps, or climbs only by stall volts in that time
    points = ((-0.1, 0.0), (-0.04, 0.5), (0.06, 0.5 + stall), (0.12, SWING))
    device = NMOS if falling else PMOS
    lines = [
        Line(Switching(device, SWING, 0.22, falling, OUTPUT_CAPACITANCE, FEEDTHROUGH, points=points), ROUTE_RESISTANCE, FAR_CAPACITANCE),
        Line(held(high=True), ROUTE_RESISTANCE, FAR_CAPACITANCE),
    ]
    solution = solve(lines, COUPLING_CAPACITANCE)
    result = simulate(lines, COUPLING_CAPACITANCE, 0.8)
    for level in (0.2 * SWING, 0.5 * SWING, 0.8 * SWING):
        assert solution.crossing(0, level, falling) == pytest.approx(simulated_crossing(result, 1, level), rel=0.01)


@pytest.mark.parametrize(
    "points, message",
    [
        (((0.0, 0.0), (0.0, SWING)), "times do not increase"),
        (((0.0, 0.0), (0.1, 0.8), (0.2, 0.6), (0.3, SWING)), "travel steadily"),
        (((0.0, 0.1), (0.1, SWING)), "travel steadily"),
        (((0.0, 0.0), (0.1, 1.0)), "travel steadily"),
        (((0.0, 0.0),), "times do not increase"),
    ],
)
def test_a_garbled_drive_is_refused(points, message):
    with pytest.raises(ClosedFormError, match=message):
        Switching(NMOS, SWING, 0.1, True, OUTPUT_CAPACITANCE, FEEDTHROUGH, points=points)


# glitch peaks


def two_pole_peak(victim_resistance, aggressor_resistance, victim_capacitance, aggressor_capacitance, coupling):
    # a step of the swing through the aggressor's resistance, the victim held at 0 V through its own: the victim's far
    # node is a1 (e^-l1 t - e^-l2 t), whose peak lies at ln(l2 / l1) / (l2 - l1)
    C = np.array([[victim_capacitance + coupling, -coupling], [-coupling, aggressor_capacitance + coupling]])
    G = np.diag([1 / victim_resistance, 1 / aggressor_resistance])
    rates, modes = np.linalg.eig(np.linalg.solve(C, G))
    order = np.argsort(rates)
    rates, modes = rates[order].real, modes[:, order].real
    weights = np.linalg.solve(modes, -np.array([0.0, SWING]))
    a1 = weights[0] * modes[0, 0]
    moment = math.log(rates[1] / rates[0]) / (rates[1] - rates[0])
    return a1 * (math.exp(-rates[0] * moment) - math.exp(-rates[1] * moment)), moment


def stepped_pair():
    # 0.2 kohm and 0.15 kohm drivers on 0.1 kohm routes, 20 fF and 30 fF to ground, 25 fF coupled
    victim = Line(Resistor(1 / 0.2, 0.0, 0.0, 0.0), 0.1, 0.02)
    aggressor = Line(stepped(False, 0.15), 0.1, 0.03)
    return [victim, aggressor], 0.025


def test_a_glitch_between_two_rc_lines_matches_the_hand_calculation():
    lines, coupling = stepped_pair()
    peak, moment = solve(lines, coupling).peak(0, 0.0, True)
    expected, expected_moment = two_pole_peak(0.3, 0.25, 0.02, 0.03, coupling)
    assert peak == pytest.approx(expected, abs=5e-4)
    assert peak == pytest.approx(expected, rel=1e-6) and moment == pytest.approx(expected_moment, rel=1e-5)


def test_a_glitch_between_two_rc_lines_matches_a_numerical_integration():
    # the same two far nodes, each behind its driver and route resistance in series
    lines, coupling = stepped_pair()
    peak, _ = solve(lines, coupling).peak(0, 0.0, True)
    C = np.array([[0.02 + coupling, -coupling], [-coupling, 0.03 + coupling]])
    inverse = np.linalg.inv(C)

    def derivative(t, x):
        return inverse @ np.array([-x[0] / 0.3, (SWING - x[1]) / 0.25])

    result = integrate.solve_ivp(derivative, (0.0, 0.2), [0.0, 0.0], method="LSODA", rtol=1e-10, atol=1e-12, dense_output=True)
    times = np.linspace(0.0, 0.2, 200001)
    assert peak == pytest.approx(float(np.max(result.sol(times)[0])), abs=5e-4)


@pytest.mark.parametrize("high", [False, True])
def test_the_glitch_peak_follows_the_dip_that_the_feed_through_makes_first(high):
    # a held victim and a neighbour whose gate-drain feed-through first pushes its output the other way
    holder = Holding(PMOS if high else NMOS, SWING, not high, OUTPUT_CAPACITANCE)
    aggressor = Switching(NMOS if high else PMOS, SWING, 0.1, high, OUTPUT_CAPACITANCE, 0.02)
    lines = [Line(holder, ROUTE_RESISTANCE, FAR_CAPACITANCE), Line(aggressor, ROUTE_RESISTANCE, FAR_CAPACITANCE)]
    solution = solve(lines, COUPLING_CAPACITANCE)
    rail, upward = (SWING, False) if high else (0.0, True)
    peak, moment = solution.peak(0, rail, upward)
    result = simulate(lines, COUPLING_CAPACITANCE, 1.0)
    times = np.linspace(aggressor.start, 1.0, 100001)
    excursion = (1 if upward else -1) * (result.sol(times)[1] - rail)

    # the first zero of slope is the dip, and the peak comes after it
    first = int(np.flatnonzero(np.diff(np.sign(np.diff(excursion))) != 0)[0]) + 1
    assert excursion[first] < -1e-3 and times[first] < moment
    assert peak == pytest.approx(float(np.max(excursion)), rel=0.02)
    assert peak > 0.05


def test_a_holding_device_steps_through_its_chords_both_ways():
    holder = Holding(NMOS, SWING, True, OUTPUT_CAPACITANCE)
    aggressor = Switching(PMOS, SWING, 0.02, False, OUTPUT_CAPACITANCE, FEEDTHROUGH)
    solution = solve([Line(holder, 0.05, 0.01), Line(aggressor, 0.05, 0.01)], 0.08)
    pieces = [mode for region in solution.regions for mode in region.modes[:1]]
    assert pieces[0] == f"linear_{holder.pieces - 1}" and pieces[-1] == f"linear_{holder.pieces - 1}"
    assert min(int(mode.split("_")[1]) for mode in pieces) < holder.pieces - 2
    assert abs(solution.state(5.0)[0]) < 1e-3


def test_a_holding_device_on_the_second_line_steps_through_the_same_chords():
    holder = Holding(NMOS, SWING, True, OUTPUT_CAPACITANCE)
    aggressor = Switching(PMOS, SWING, 0.02, False, OUTPUT_CAPACITANCE, FEEDTHROUGH)
    first = solve([Line(holder, 0.05, 0.01), Line(aggressor, 0.05, 0.01)], 0.08)
    second = solve([Line(aggressor, 0.05, 0.01), Line(holder, 0.05, 0.01)], 0.08)
    assert [region.modes[1] for region in second.regions] == [region.modes[0] for region in first.regions]
    assert second.peak(1, 0.0, True) == pytest.approx(first.peak(0, 0.0, True), abs=ROOT_TOLERANCE_NS)


def law_curve(transistor: Transistor, points: int = 121):
    vds = tuple(SWING * step / (points - 1) for step in range(points))
    return vds, tuple(transistor.current(SWING - transistor.VT, value) for value in vds)


def test_a_holding_device_on_a_sweep_of_its_own_law_keeps_the_laws_chords_at_its_points():
    # chord edges that fall on the sweep's points give the law's own chords
    plain = Holding(NMOS, SWING, True, OUTPUT_CAPACITANCE, pieces=2)
    Vdsat = float(NMOS.saturation_voltage(SWING - NMOS.VT))
    vds = (0.0, Vdsat / 2, Vdsat, SWING)
    swept = Holding(NMOS, SWING, True, OUTPUT_CAPACITANCE, pieces=2, curve=(vds, tuple(NMOS.current(SWING - NMOS.VT, v) for v in vds)))
    for piece in (0, 1):
        assert swept.chord(piece) == pytest.approx(plain.chord(piece), rel=1e-12)


def test_a_holding_device_follows_a_sweep_that_carries_more_current():
    # a sweep 10% above the law holds the rail harder, so the glitch is smaller
    vds, current = law_curve(NMOS)
    stronger = (vds, tuple(1.1 * value for value in current))
    peaks = []
    for curve in (law_curve(NMOS), stronger):
        holder = Holding(NMOS, SWING, True, OUTPUT_CAPACITANCE, curve=curve)
        aggressor = Switching(PMOS, SWING, 0.1, False, OUTPUT_CAPACITANCE, FEEDTHROUGH)
        lines = [Line(holder, ROUTE_RESISTANCE, FAR_CAPACITANCE), Line(aggressor, ROUTE_RESISTANCE, FAR_CAPACITANCE)]
        peaks.append(solve(lines, COUPLING_CAPACITANCE).peak(0, 0.0, True)[0])
    assert peaks[1] < peaks[0] - 1e-3


@pytest.mark.parametrize(
    "curve, message",
    [
        (((0.0, 0.1), (0.0, 0.1)), "up to its Vdsat"),
        (((0.0, 0.5, 0.4, 1.2), (0.0, 0.1, 0.2, 0.3)), "up to its Vdsat"),
        (((0.1, 0.5, 1.2), (0.0, 0.1, 0.2)), "up to its Vdsat"),
        (((0.0, 0.5, 1.2), (0.0, -0.1, 0.2)), "negative"),
        (((0.0, 0.5, 1.2), (0.01, 0.1, 0.2)), "not 0 at 0 V"),
        (((0.0, 0.5, 1.2), (0.0, 0.1)), "up to its Vdsat"),
    ],
)
def test_a_garbled_holding_sweep_is_refused(curve, message):
    with pytest.raises(ClosedFormError, match=message):
        Holding(NMOS, SWING, True, OUTPUT_CAPACITANCE, curve=curve)


class Bumps:
    # a region whose far node of line 0 has two bumps of the given heights at 1 ns and 3 ns, and a dip at 2 ns
    def __init__(self, first: float, second: float, end: float = 5.0):
        self.start, self.end, self.w = 0.0, end, np.array([1.0])
        self.first, self.second = first, second

    def states(self, times):
        times = np.atleast_1d(np.asarray(times, dtype=float))
        far = self.first * np.exp(-((times - 1) / 0.2) ** 2) + self.second * np.exp(-((times - 3) / 0.2) ** 2) - 0.05 * np.exp(-((times - 2) / 0.2) ** 2)
        return np.column_stack([np.zeros_like(far), far])

    def state(self, t):
        return self.states(t)[0]


@pytest.mark.parametrize("first, second, moment", [(0.1, 0.2, 3.0), (0.2, 0.1, 1.0)])
def test_the_glitch_peak_is_the_larger_of_two_bumps_in_either_order(first, second, moment):
    solution = Solution([])
    solution.regions = [Bumps(first, second)]
    peak, found = solution.peak(0, 0.0, True)
    assert peak == pytest.approx(max(first, second), rel=1e-6) and found == pytest.approx(moment, abs=1e-4)
    dip, _ = solution.peak(0, 0.0, False)
    assert dip == pytest.approx(0.05, rel=1e-3)


def test_a_peak_at_a_region_end_counts():
    # the first region ends while its far node still rises, and the second falls from there
    solution = Solution([])
    rising, falling = Bumps(0.0, 0.2, end=3.0), Bumps(0.0, 0.2)
    falling.start = 3.0
    solution.regions = [rising, falling]
    assert solution.peak(0, 0.0, True) == pytest.approx((0.2, 3.0), rel=1e-6)


def test_a_peak_search_whose_last_region_never_decays_is_refused():
    solution = Solution([])
    region = Bumps(0.1, 0.2, end=math.inf)
    region.w = np.array([0.0])
    solution.regions = [region]
    with pytest.raises(ClosedFormError, match="no decaying mode"):
        solution.peak(0, 0.0, True)
