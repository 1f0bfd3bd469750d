import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate as quadrature
from scipy import optimize

from ebbxt import closed_form, crosstalk, integration, pairs, project, stages
from ebbxt.closed_form import ClosedFormError, Holding, Line, Region, Subthreshold, Switching, Term, solve
from tests.test_pairs import core_network

ROOT = Path(__file__).parent.parent

SWING = 0.3
UT = 0.025693
# close to the study fit of sg13g2_inv_4's and sg13g2_inv_8's output stages, B in mA and gamma in mA/V
NMOS = Subthreshold(0.4605, 5.549e-3, 1.435, 6.326e-2, UT)
PMOS = Subthreshold(0.4312, 4.889e-3, 1.503, 6.526e-2, UT)
STRONG_NMOS = Subthreshold(0.4605, 11.10e-3, 1.435, 12.65e-2, UT)
STRONG_PMOS = Subthreshold(0.4312, 9.776e-3, 1.503, 13.05e-2, UT)
# the drain-factor variant of the same devices
DRAIN = {
    law: Subthreshold(law.VT, 0.8 * law.B, law.eta, law.gamma, UT, lam)
    for law, lam in ((NMOS, 2.93), (PMOS, 1.29), (STRONG_NMOS, 2.93), (STRONG_PMOS, 1.29))
}
OUTPUT_CAPACITANCE = 0.0047
FEEDTHROUGH = 0.0032
RESISTANCE, GROUND, COUPLING = 0.132, 0.0333, 0.0365


def driver(law, falling: bool, ramp: float = 0.161, capacitance: float = OUTPUT_CAPACITANCE) -> Switching:
    return Switching(law, SWING, ramp, falling, capacitance, FEEDTHROUGH)


def pair(victim_falling: bool, case: str, variant: bool = False, ramp: float = 0.161) -> list[Line]:
    def law(one):
        return DRAIN[one] if variant else one

    neighbour_falling = victim_falling if case == "in_phase" else not victim_falling
    victim = driver(law(NMOS if victim_falling else PMOS), victim_falling, ramp)
    neighbour = driver(law(STRONG_NMOS if neighbour_falling else STRONG_PMOS), neighbour_falling, ramp)
    return [Line(victim, RESISTANCE, GROUND), Line(neighbour, RESISTANCE, GROUND)]


def difference(lines: list[Line], level: float, falling: bool, coupling: float = COUPLING) -> tuple[float, float]:
    # the closed-form crossing and its difference from the integration, in percent of the crossing
    found = solve(lines, coupling).crossing(0, level, falling)
    integrated = integration.crossing(lines, coupling, 0, level, falling, 20 * found)
    return found, integration.relative_difference(found, integrated, found)


# the exponential term of a ramping sub-threshold current

RATES = np.array([0.0, 5.0, 500.0])


@pytest.mark.parametrize("rate, start, t", [(40.0, 0.0, 0.1), (40.0, 0.02, 0.1), (0.5, 0.0, 3.0)])
def test_exponential_response_matches_quadrature(rate, start, t):
    region = Region(start, math.inf, np.eye(3), np.diag(RATES), [Term(np.ones(3), start, rate=rate)], np.zeros(3), ["held"] * 3)
    for decay, value in zip(RATES, region.state(t)):
        expected, _ = quadrature.quad(lambda s: math.exp(-decay * (t - s)) * math.exp(rate * (s - start)), start, t, epsabs=0.0, epsrel=1e-12)
        assert value == pytest.approx(expected, rel=1e-9)


def test_the_ramp_averaged_conductance_is_the_time_average_of_the_law():
    low, high = -0.4, -0.25
    expected, _ = quadrature.quad(NMOS.conductance, low, high, epsrel=1e-12)
    assert NMOS.mean_conductance(low, high) == pytest.approx(expected / (high - low), rel=1e-10)
    assert NMOS.mean_conductance(high, high) == NMOS.conductance(high)


# the four cases against the numerical integration of the same circuit


@pytest.mark.parametrize("variant", [False, True], ids=["paper", "drain factor"])
@pytest.mark.parametrize("case", ["in_phase", "out_of_phase"])
@pytest.mark.parametrize("falling", [True, False], ids=["falling", "rising"])
def test_the_four_cases_agree_with_the_integration_of_their_circuit(variant, case, falling):
    lines = pair(falling, case, variant)
    _, found = difference(lines, SWING / 2, falling)
    assert abs(found) <= crosstalk.INTEGRATION_LIMIT_PCT
    solution = solve(lines, COUPLING)
    assert solution.order(0) == solution.order(1) == "fast"


@pytest.mark.parametrize("falling", [True, False], ids=["falling", "rising"])
def test_a_receiver_in_bands_agrees_with_the_integration_through_its_band_edges(falling):
    # a receiver whose capacitance doubles over the middle third of the swing, on both lines
    receiver = closed_form.Receiver((0.1, 0.2), (0.002, 0.004, 0.002))
    lines = [Line(entry.driver, entry.resistance, entry.capacitance, receiver) for entry in pair(falling, "out_of_phase")]
    solution = solve(lines, COUPLING)
    assert len(solution.regions) > len(solve(pair(falling, "out_of_phase"), COUPLING).regions)
    _, found = difference(lines, SWING / 2, falling)
    assert abs(found) <= crosstalk.INTEGRATION_LIMIT_PCT


@pytest.mark.parametrize("case", ["in_phase", "out_of_phase"])
def test_slow_ramps_agree_with_the_integration_through_the_ramp_averaged_conductance(case):
    # a light, lightly coupled victim leaves sub-saturation while its 600 ns input still ramps
    lines = pair(True, case, ramp=600.0)
    lines[0] = Line(driver(NMOS, True, 600.0), RESISTANCE, 0.004)
    solution = solve(lines, COUPLING / 10)
    assert solution.order(0) == "slow"
    assert any(region.modes[0] == "linear_ramp" for region in solution.regions)
    _, found = difference(lines, 0.2 * SWING, True, COUPLING / 10)
    assert abs(found) <= crosstalk.INTEGRATION_LIMIT_PCT


@pytest.mark.parametrize("slip", ["decay", "drain factor"])
def test_a_slip_in_the_algebra_fails_the_integration_check(monkeypatch, slip):
    # drop the decay from the exponential integral, with a crossing inside the 600 ns ramp where that term acts, or flip
    # the drain factor's reference at 4 Ut, in the closed forms alone, as an algebra slip would
    lines = pair(True, "in_phase", ramp=600.0) if slip == "decay" else pair(True, "out_of_phase", variant=True)
    found, clean = difference(lines, SWING / 2, True)
    assert not crosstalk.integration_problems([{"key": "clean", "integration_difference_pct": clean}])
    if slip == "decay":
        assert found < lines[0].driver.end
        right = closed_form.integral
        monkeypatch.setattr(closed_form, "integral", lambda w, power, u, rate=None: right(w if rate is None else 0 * w, power, u, rate))
    else:
        monkeypatch.setattr(
            Subthreshold, "saturated_line", lambda law, Vov: (law.saturation(Vov) * (1 + 4 * law.Ut * law.lam), law.saturation(Vov) * law.lam)
        )
    _, found = difference(lines, SWING / 2, True)
    assert crosstalk.integration_problems([{"key": "slip", "integration_difference_pct": found}])


# the boundary at 4 Ut


def region_at(solution, t: float):
    return next(region for region in solution.regions if region.start <= t <= region.end)


@pytest.mark.parametrize("side, mode", [(1 + 1e-6, "saturated"), (1 - 1e-6, "linear_0")])
def test_a_crossing_just_past_the_exit_at_4_ut_lies_in_the_region_of_its_side(side, mode):
    # the far node's level when the near node, which leads it through the route, leaves sub-saturation at 4 Ut
    lines = pair(True, "in_phase")
    solution = solve(lines, COUPLING)
    exit_state = solution.state(solution.exits[0])
    assert exit_state[0] == pytest.approx(4 * UT, rel=1e-9)
    level = exit_state[1] * side
    found = solution.crossing(0, level, True)
    assert region_at(solution, found).modes[0] == mode
    assert found == pytest.approx(solution.exits[0], abs=1e-3)
    _, integrated = difference(lines, level, True)
    assert abs(integrated) <= crosstalk.INTEGRATION_LIMIT_PCT


def glitch(coupling: float) -> closed_form.Solution:
    # victim held low by its nmos, neighbour rising
    holder = Holding(NMOS, SWING, True, OUTPUT_CAPACITANCE, pieces=1)
    lines = [Line(holder, RESISTANCE, GROUND), Line(driver(STRONG_PMOS, False), RESISTANCE, GROUND)]
    return solve(lines, coupling)


def saturates(coupling: float) -> bool:
    return any(region.modes[0] == "saturated" for region in glitch(coupling).regions)


def test_a_held_victim_just_either_side_of_4_ut_changes_region_and_its_peak_by_the_laws_step():
    # the coupling at which the holding nmos's drain voltage peaks exactly at 4 Ut
    threshold = optimize.brentq(lambda c: (1 if saturates(c) else -1), 0.005, 0.2, xtol=1e-9)
    above, below = threshold * (1 + 1e-5), threshold * (1 - 1e-5)
    assert saturates(above) and not saturates(below)

    # the law's current falls from gamma 4 Ut to B at the boundary, so the peak above it is higher by under 1 mV
    assert NMOS.B < NMOS.gamma * 4 * UT
    peaks = [glitch(coupling).peak(0, 0.0, True)[0] for coupling in (above, below)]
    assert 0 < peaks[0] - peaks[1] < 1e-3


# the region order at the saturation exit


def exit_minus_end(capacitance: float, ramp: float = 600.0) -> float:
    lines = [Line(driver(NMOS, True, ramp), RESISTANCE, capacitance)]
    solution = solve(lines)
    return solution.exits[0] - lines[0].driver.end


def test_the_order_changes_where_the_exit_falls_exactly_at_the_ramps_end():
    capacitance = optimize.brentq(exit_minus_end, 0.001, 0.1, xtol=1e-14)
    assert exit_minus_end(capacitance) == pytest.approx(0.0, abs=1e-6)
    crossings = {}
    for factor, order in ((1 + 1e-4, "fast"), (1 - 1e-4, "slow")):
        lines = [Line(driver(NMOS, True, 600.0), RESISTANCE, capacitance * factor)]
        solution = solve(lines)
        assert solution.order(0) == order
        # a level below 4 Ut, crossed after the exit on either side
        crossings[order] = solution.crossing(0, 0.2 * SWING, True)
        integrated = integration.crossing(lines, 0.0, 0, 0.2 * SWING, True, 20 * crossings[order])
        assert abs(integration.relative_difference(crossings[order], integrated, crossings[order])) <= crosstalk.INTEGRATION_LIMIT_PCT
    assert crossings["fast"] == pytest.approx(crossings["slow"], rel=1e-3)


# refusals


def test_a_sub_threshold_law_above_its_threshold_is_refused():
    with pytest.raises(ClosedFormError, match="holds for a stage swing below VT"):
        Switching(Subthreshold(0.25, 1e-3, 1.4, 1e-2, UT), SWING, 0.1, True, OUTPUT_CAPACITANCE, 0.0)
    with pytest.raises(ClosedFormError, match="holds for a stage swing below VT"):
        Holding(Subthreshold(0.3, 1e-3, 1.4, 1e-2, UT), SWING, True, OUTPUT_CAPACITANCE, pieces=1)
    with pytest.raises(ClosedFormError, match="one linear piece"):
        NMOS.piece(-0.1, 1, 3)


def test_the_integration_refuses_what_it_cannot_integrate():
    lines = pair(True, "in_phase")
    with pytest.raises(ClosedFormError, match="does not cross"):
        integration.crossing(lines, COUPLING, 0, SWING / 2, True, 10.0)
    with pytest.raises(ClosedFormError, match="starts at 0.3 V, past the level"):
        integration.crossing(lines, COUPLING, 0, SWING / 2, False, 1000.0)
    bare = [Line(driver(NMOS, True, capacitance=0.0), RESISTANCE, GROUND)]
    with pytest.raises(ClosedFormError, match="capacitance on every node"):
        integration.crossing(bare, 0.0, 0, SWING / 2, True, 1000.0)
    swept = Holding(NMOS, SWING, True, OUTPUT_CAPACITANCE, curve=((0.0, 0.2), (0.0, 1e-3)), pieces=1)
    with pytest.raises(ClosedFormError, match="not its drain sweep"):
        integration.crossing([Line(swept, RESISTANCE, GROUND)], 0.0, 0, SWING / 2, True, 1000.0)
    with pytest.raises(ClosedFormError, match="not finite with a positive delay"):
        integration.relative_difference(1.0, math.nan, 1.0)


# the study corner's forms from fit and stage files

STUDY_LAWS = {
    # VT, B in A, eta, gamma in A/V, and the variant's B and drain factor
    "sg13g2_inv_4": {"sg13_lv_nmos": (0.4605, 5.549e-6, 1.435, 6.326e-5, 4.352e-6, 2.93), "sg13_lv_pmos": (0.4312, 4.889e-6, 1.503, 6.526e-5, 4.344e-6, 1.29)},
    "sg13g2_inv_8": {"sg13_lv_nmos": (0.4605, 11.10e-6, 1.435, 12.65e-5, 8.703e-6, 2.93), "sg13_lv_pmos": (0.4312, 9.776e-6, 1.503, 13.05e-5, 8.686e-6, 1.29)},
}


def study_device(cell: str, model: str, **changes) -> dict:
    VT, B, eta, gamma, variant_B, lam = STUDY_LAWS[cell][model]
    paper = {"VT": VT, "B": B, "eta": eta, "gamma": gamma, "Ut": UT}
    return {"cell": cell, "model": model, "subthreshold": {**paper, **changes}, "subthreshold_dibl": {**paper, "B": variant_B, "lam": lam, **changes}}


def study_fit() -> dict:
    return {"devices": [study_device(cell, model) for cell in STUDY_LAWS for model in STUDY_LAWS[cell]]}


def study_build(tmp_path) -> dict:
    # the fit and stage files of the study corner: straight stage ramps that arrive with their inputs, 1.4 fF receivers
    path = tmp_path / "fit" / "subvt.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(study_fit()))
    axis = [0.01, 2000.0]
    flat = {"arrival_ns": [0.0, 0.0], "ramp_ns": [0.161, 0.161]}
    shares = np.array(stages.CHARGE_SHARES)
    for cell in ("sg13g2_inv_4", "sg13g2_inv_8", "sg13g2_buf_1"):
        charges = {edge: [list(0.0014 * SWING * (shares if edge == "rise" else 1 - shares))] * 2 for edge in ("rise", "fall")}
        figures = {stages.OUTPUT_CAPACITANCE: 4.7, stages.FEEDTHROUGH: 3.2}
        content = {
            "stage": {"input_transitions_ns": axis, "rise": flat, "fall": flat},
            "input": {
                "input_transitions_ns": axis,
                "charge_shares": list(stages.CHARGE_SHARES),
                **{edge: {"input_capacitance_pf": [0.0014, 0.0014], stages.INPUT_CHARGE: charges[edge]} for edge in ("rise", "fall")},
            },
            "output_stage": {"output_fall": figures, "output_rise": figures},
        }
        path = stages.table_path(tmp_path, project.STUDY.name, cell)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(content))
    return study_fit()


def test_sub_threshold_fits_are_read_in_mA():
    found = crosstalk.transistors(study_fit(), "sg13g2_inv_4", "subvt", crosstalk.PAPER)
    assert found["nmos"] == Subthreshold(0.4605, pytest.approx(5.549e-3, rel=1e-12), 1.435, pytest.approx(6.326e-2, rel=1e-12), UT, 0.0)
    variant = crosstalk.transistors(study_fit(), "sg13g2_inv_4", "subvt", crosstalk.VARIANTS["dibl"])
    assert (variant["pmos"].B, variant["pmos"].lam) == (pytest.approx(4.344e-3, rel=1e-12), 1.29)


@pytest.mark.parametrize(
    "change, law",
    [
        ({"B": "abc"}, crosstalk.PAPER),
        ({"eta": math.nan}, crosstalk.PAPER),
        ({"gamma": -1e-5}, crosstalk.PAPER),
        ({"Ut": 0.0}, crosstalk.PAPER),
        ({"VT": None}, crosstalk.VARIANTS["dibl"]),
        ({"lam": -0.1}, crosstalk.VARIANTS["dibl"]),
    ],
)
def test_missing_or_garbled_sub_threshold_fits_are_refused(change, law):
    fit = {"devices": [study_device("sg13g2_inv_4", "sg13_lv_nmos", **change), study_device("sg13g2_inv_4", "sg13_lv_pmos")]}
    with pytest.raises(ClosedFormError, match="the fit is garbled"):
        crosstalk.transistors(fit, "sg13g2_inv_4", "subvt", law)


@pytest.mark.parametrize("law", [crosstalk.PAPER, crosstalk.VARIANTS["dibl"]])
def test_a_fit_without_the_law_is_refused(law):
    entry = study_device("sg13g2_inv_4", "sg13_lv_nmos")
    del entry[law]
    with pytest.raises(ClosedFormError, match="the fit is garbled"):
        crosstalk.transistors({"devices": [entry, study_device("sg13g2_inv_4", "sg13_lv_pmos")]}, "sg13g2_inv_4", "subvt", law)


@pytest.fixture(scope="module")
def study_forms(tmp_path_factory):
    build = tmp_path_factory.mktemp("study")
    study_build(build)
    config = project.load(ROOT)
    return crosstalk.corner_forms(config, core_network(), config.corner(project.STUDY.name), build)


def test_the_study_corner_takes_the_papers_law_and_its_variant_and_integrates_every_switching_case(study_forms):
    assert study_forms["corner"] == "subvt" and study_forms["law"] == crosstalk.PAPER
    assert study_forms["variants"]["dibl"]["law"] == crosstalk.VARIANTS["dibl"]
    for content in (study_forms, study_forms["variants"]["dibl"]):
        for victim in ("core_victim", "core_aggressor"):
            report = content["victims"][victim]
            for edge in ("rise", "fall"):
                assert "integration" not in report["quiet"][edge]
                for case in ("in_phase", "out_of_phase"):
                    assert abs(report[case][edge]["integration"]["difference_pct"]) <= crosstalk.INTEGRATION_LIMIT_PCT
            assert set(report["glitch"]) == {"victim_low", "victim_high"}
    # the variant carries more current at the top of the swing, so its quiet victim falls sooner
    quiet = [content["victims"]["core_victim"]["quiet"]["rise"]["delay_ns"] for content in (study_forms, study_forms["variants"]["dibl"])]
    assert quiet[1] < quiet[0]


def direct_of(forms: dict) -> dict:
    # direct runs that equal the paper's forms, with every glitch peak 5 mV below
    victims = {}
    for victim, report in forms["victims"].items():
        victims[victim] = {case: {edge: dict(report[case][edge]) for edge in ("rise", "fall")} for case in ("quiet", "in_phase", "out_of_phase")}
        victims[victim]["glitch"] = {
            held: {name: figures["peak_v"] - 0.005 for name, figures in report["glitch"][held].items()} for held in ("victim_low", "victim_high")
        }
    return {"victims": victims}


def test_a_variant_is_judged_under_keys_of_its_own(study_forms):
    direct = direct_of(study_forms)
    compared = crosstalk.compare_corner(study_forms, direct, "study/subvt")
    compared += crosstalk.compare_corner(study_forms["variants"]["dibl"], direct, "study/subvt", "dibl")
    own = [entry for entry in compared if "variant" not in entry]
    variant = [entry for entry in compared if entry.get("variant") == "dibl"]
    assert len(own) == len(variant) == 2 * (6 + 4)
    assert all(entry["key"].endswith("/dibl") for entry in variant) and not any(entry["key"].endswith("/dibl") for entry in own)
    assert all(entry["claimed"] for entry in own if "claimed" in entry)
    summaries = crosstalk.corner_summaries(compared)
    assert set(summaries) == {"subvt", "subvt (dibl)"} and summaries["subvt"]["judged"] == 8
    assert all("integration_difference_pct" in entry for entry in compared if entry["case"] in ("in_phase", "out_of_phase"))


@pytest.mark.parametrize("figure", [None, "abc", math.nan])
def test_a_sub_threshold_case_without_its_integration_is_refused(study_forms, figure):
    forms = copy.deepcopy(study_forms)
    case = forms["victims"]["core_victim"]["out_of_phase"]["fall"]
    if figure is None:
        del case["integration"]
    else:
        case["integration"]["difference_pct"] = figure
    with pytest.raises(ClosedFormError, match="core_victim/out_of_phase/fall: a figure is missing"):
        crosstalk.compare_corner(forms, direct_of(study_forms), "study/subvt")


@pytest.mark.parametrize("difference, failed", [(0.4999, False), (0.5001, True), (-0.4999, False), (-0.5001, True)])
def test_an_integration_just_past_half_a_percent_fails(difference, failed):
    problems = crosstalk.integration_problems([{"key": "study/subvt/a/in_phase/rise", "integration_difference_pct": difference}])
    assert bool(problems) is failed
    if failed:
        assert problems[0] == f"study/subvt/a/in_phase/rise: the closed-form delay differs from the numerical integration of its own circuit by {difference:+.3f}% of the delay, over 0.5%"


def test_a_sub_threshold_neighbour_is_held_on_its_law(tmp_path):
    study_build(tmp_path)
    config = project.load(ROOT)
    members = pairs.build_members(config, core_network(), project.STUDY)
    inputs = crosstalk.Inputs(tmp_path, project.STUDY, study_fit(), {}, crosstalk.PAPER)
    quiet = crosstalk.held(members["core_aggressor"], inputs)
    assert isinstance(quiet, Holding) and quiet.pieces == 1 and not quiet.falling and quiet.curve is None
    assert quiet.transistor.B == pytest.approx(9.776e-3, rel=1e-12)
    low = crosstalk.holding(members["core_victim"], True, inputs)
    assert low.falling and low.transistor.B == pytest.approx(5.549e-3, rel=1e-12)


def test_a_driver_whose_stage_node_was_measured_at_one_load_is_refused(tmp_path):
    study_build(tmp_path)
    path = stages.table_path(tmp_path, project.STUDY.name, "sg13g2_inv_4")
    content = json.loads(path.read_text())
    content.update(driven_input=None, driven_input_reason="ran at 0.001 pF alone")
    path.write_text(json.dumps(content))
    config = project.load(ROOT)
    members = pairs.build_members(config, core_network(), project.STUDY)
    inputs = crosstalk.Inputs(tmp_path, project.STUDY, study_fit(), {}, crosstalk.PAPER)
    with pytest.raises(ClosedFormError, match=r"no driven-input table \(ran at 0.001 pF alone\)"):
        crosstalk.driven_input(members["core_victim"], True, inputs, True)
