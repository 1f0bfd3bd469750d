import copy
import dataclasses
import json

import numpy as np
import pytest

from ebbxt import cases, crosstalk, pairs, routes, routeset, stages
from ebbxt.closed_form import ClosedFormError, Transistor, solve
from ebbxt.crosstalk import (
    Inputs, Network, banded, check, compare_corner, corner_summaries, delta_bound, far_levels, held, read_json, switching,
    transistors, victim_cases,
)
from ebbxt.kit import Corner
from tests.test_pairs import METAL, SAMPLE, sample_members
from tests.test_routes import written_cells

CELL = "sg13g2_inv_4"
TYP = Corner("typ", "tt", 1.2, 25)


def device(model, K=0.0021, cell=CELL, **changes):
    # with a drain sweep at full overdrive that follows the law itself, in A, where the law is whole
    law = {"VT": 0.43, "K": K, "alpha": 2.15, "lam": 0.05, "Pv": 0.7, **changes}
    entry = {"cell": cell, "model": model, "strong_inversion": law}
    if all(isinstance(value, float) for value in law.values()):
        found = Transistor(law["VT"], law["K"], law["alpha"], law["lam"], law["Pv"])
        vds = [1.2 * step / 120 for step in range(121)]
        entry["hold_sweep"] = {"vgs": 1.2, "vds": vds, "current": [found.current(1.2 - law["VT"], value) for value in vds]}
    return entry


# fitted devices


def test_transistors_convert_K_from_A_to_mA():
    fit = {"devices": [device("sg13_lv_nmos", K=0.0021), device("sg13_lv_pmos", K=0.0013)]}
    found = transistors(fit, CELL, "typ")
    assert found["nmos"].K == pytest.approx(2.1, rel=1e-12)
    assert found["pmos"].K == pytest.approx(1.3, rel=1e-12)
    assert (found["nmos"].VT, found["nmos"].alpha, found["nmos"].lam, found["nmos"].Pv) == (0.43, 2.15, 0.05, 0.7)


@pytest.mark.parametrize(
    "fit, message",
    [
        ({"devices": [device("sg13_lv_nmos")]}, "no pmos"),
        ({"devices": [device("sg13_lv_nmos"), device("sg13_lv_pmos", cell="sg13g2_inv_8")]}, "no pmos"),
        ({"devices": []}, "no nmos or pmos"),
        ({"devices": [device("sg13_lv_nmos", K="abc"), device("sg13_lv_pmos")]}, "garbled"),
        ({"devices": [device("sg13_lv_nmos", K=None), device("sg13_lv_pmos")]}, "garbled"),
        ({"devices": [device("sg13_lv_nmos", Pv=None), device("sg13_lv_pmos")]}, "garbled"),
        ({"devices": [{"cell": CELL, "model": "sg13_lv_nmos"}, device("sg13_lv_pmos")]}, "garbled"),
        ({}, "garbled"),
        ([], "garbled"),
    ],
)
def test_missing_or_garbled_fits_are_refused(fit, message):
    with pytest.raises(ClosedFormError, match=message):
        transistors(fit, CELL, "typ")


def test_a_fit_without_Pv_is_refused():
    entry = device("sg13_lv_nmos")
    del entry["strong_inversion"]["Pv"]
    with pytest.raises(ClosedFormError, match="garbled"):
        transistors({"devices": [entry, device("sg13_lv_pmos")]}, CELL, "typ")


def test_a_model_name_without_prefix_is_refused():
    with pytest.raises(ClosedFormError, match="garbled"):
        transistors({"devices": [device("nmos"), device("sg13_lv_pmos")]}, CELL, "typ")


# json reader


@pytest.mark.parametrize(
    "text, message", [("{not json", "not JSON"), ("", "not JSON"), ("[1, 2]", "not a JSON object"), ('"typ"', "not a JSON object")]
)
def test_garbled_json_is_refused(tmp_path, text, message):
    path = tmp_path / "typ.json"
    path.write_text(text)
    with pytest.raises(ClosedFormError, match=message):
        read_json(path, "device fit")


def test_missing_json_is_refused(tmp_path):
    with pytest.raises(ClosedFormError, match="no device fit"):
        read_json(tmp_path / "typ.json", "device fit")
    with pytest.raises(ClosedFormError, match="no device fit"):
        read_json(tmp_path, "device fit")


def test_a_file_that_is_not_text_is_refused(tmp_path):
    path = tmp_path / "typ.json"
    path.write_bytes(b"\xff\xfe{}")
    with pytest.raises(ClosedFormError, match="not JSON"):
        read_json(path, "device fit")


def test_a_json_object_is_read(tmp_path):
    path = tmp_path / "typ.json"
    path.write_text('{"devices": []}')
    assert read_json(path, "device fit") == {"devices": []}


# delta bound


@pytest.mark.parametrize("direct, bound", [(100.0, 5.0), (-100.0, 5.0), (41.0, 2.05), (40.0, 2.0), (39.0, 2.0), (10.0, 2.0), (0.0, 2.0)])
def test_delta_bound_is_five_percent_or_two_ps(direct, bound):
    assert delta_bound(direct) == pytest.approx(bound, rel=1e-12)


# closed forms against direct runs

QUIET_NS = 1.0


def results(deltas: dict[str, float], closed_deltas: dict[str, float], peak_error_mv: float = 0.0) -> tuple[dict, dict]:
    # the same quiet delay in both; each switching case moves the direct delay by its delta, and every closed-form
    # glitch peak lies the given error above the direct 150 mV
    direct, forms = {}, {}
    direct["glitch"] = {held: {"aggressor_rise": 0.15, "aggressor_fall": 0.15} for held in ("victim_low", "victim_high")}
    forms["glitch"] = {
        held: {edge: {"peak_v": 0.15 + peak_error_mv / 1000} for edge in ("aggressor_rise", "aggressor_fall")}
        for held in ("victim_low", "victim_high")
    }
    for case in ("quiet", "in_phase", "out_of_phase"):
        direct[case], forms[case] = {}, {}
        for edge in ("rise", "fall"):
            delta = deltas.get(case, 0.0)
            closed = closed_deltas.get(case, 0.0)
            direct[case][edge] = {"delay_ns": QUIET_NS + delta / 1000, "transition_ns": 0.1, "delta_ps": delta}
            forms[case][edge] = {"delay_ns": QUIET_NS + closed / 1000, "transition_ns": 0.1}
            if case != "quiet":
                forms[case][edge]["delta_ps"] = closed
    return {"victims": {"a": forms}}, {"victims": {"a": direct}}


def claimed(compared: list[dict], case: str) -> bool:
    return next(entry for entry in compared if entry["case"] == case and entry["key"].endswith("/fall"))["claimed"]


@pytest.mark.parametrize(
    "direct, error, kept",
    [
        (100.0, 5.01, False), (100.0, 4.99, True), (100.0, -5.01, False), (100.0, -4.99, True),
        (-100.0, 5.01, False), (-100.0, -4.99, True),
        (10.0, 2.01, False), (10.0, 1.99, True), (-10.0, -2.01, False), (-10.0, 1.99, True),
        (50.0, 2.49, True), (50.0, 2.51, False),
    ],
)
def test_a_case_just_past_the_bound_misses(direct, error, kept):
    forms, runs = results({"out_of_phase": direct}, {"out_of_phase": direct + error})
    compared = compare_corner(forms, runs, "ring/typ")
    assert claimed(compared, "out_of_phase") is kept
    assert claimed(compared, "in_phase") is True


def test_compared_figures_match_a_hand_calculation():
    forms, runs = results({"out_of_phase": 60.0}, {"out_of_phase": 63.0})
    forms["victims"]["a"]["quiet"]["fall"]["delay_ns"] = 1.004
    forms["victims"]["a"]["quiet"]["fall"]["transition_ns"] = 0.107
    runs["victims"]["a"]["out_of_phase"]["fall"]["transition_ns"] = 0.095
    compared = {entry["key"]: entry for entry in compare_corner(forms, runs, "ring/typ")}

    quiet = compared["ring/typ/a/quiet/fall"]
    assert quiet["delay_error_ps"] == pytest.approx(4.0)
    assert quiet["transition_error_ps"] == pytest.approx(7.0)
    assert "claimed" not in quiet

    switching = compared["ring/typ/a/out_of_phase/fall"]
    assert switching["delay_error_ps"] == pytest.approx(3.0)
    assert switching["transition_error_ps"] == pytest.approx(5.0)
    assert switching["direct_delta_ps"] == pytest.approx(60.0)
    assert switching["closed_delta_ps"] == pytest.approx(63.0)
    assert switching["delta_error_ps"] == pytest.approx(3.0)
    assert switching["bound_ps"] == pytest.approx(3.0)
    assert len(compared) == 10


def test_a_victim_without_direct_runs_is_refused():
    forms, runs = results({}, {})
    forms["victims"]["b"] = copy.deepcopy(forms["victims"]["a"])
    with pytest.raises(ClosedFormError, match="no direct runs of b"):
        compare_corner(forms, runs, "ring/typ")


@pytest.mark.parametrize(
    "side, path",
    [
        ("forms", ("out_of_phase", "fall", "delta_ps")),
        ("forms", ("in_phase", "rise", "delay_ns")),
        ("runs", ("quiet", "rise", "delay_ns")),
        ("runs", ("out_of_phase", "fall", "transition_ns")),
        ("runs", ("in_phase", "fall")),
        ("runs", ("in_phase",)),
    ],
)
def test_a_missing_figure_is_refused(side, path):
    forms, runs = results({"out_of_phase": 60.0}, {"out_of_phase": 61.0})
    target = (forms if side == "forms" else runs)["victims"]["a"]
    for key in path[:-1]:
        target = target[key]
    del target[path[-1]]
    with pytest.raises(ClosedFormError, match="missing"):
        compare_corner(forms, runs, "ring/typ")


def test_a_figure_that_is_not_a_number_is_refused():
    forms, runs = results({"out_of_phase": 60.0}, {"out_of_phase": 61.0})
    runs["victims"]["a"]["out_of_phase"]["rise"]["delay_ns"] = None
    with pytest.raises(ClosedFormError, match="missing"):
        compare_corner(forms, runs, "ring/typ")


def test_a_result_without_victims_is_refused():
    forms, _ = results({}, {})
    with pytest.raises(ClosedFormError):
        compare_corner(forms, {"corner": "typ"}, "ring/typ")


# the check over corners


def write_results(build, corner: str, forms: dict, runs: dict):
    for folder, content in (("closed_form", forms), ("paths", runs)):
        path = build / folder / corner / "ring.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(content))


def test_the_check_writes_each_corners_cases_beside_its_closed_form_result(tmp_path):
    write_results(tmp_path, "typ", *results({"out_of_phase": 60.0}, {"out_of_phase": 63.0}))
    write_results(tmp_path, "slow", *results({"out_of_phase": 90.0}, {"out_of_phase": 80.0}))
    compared, problems = check(None, "ring", ["typ", "slow"], tmp_path)
    assert problems == []

    for corner in ("typ", "slow"):
        written = json.loads((tmp_path / "closed_form" / corner / "ring.check.json").read_text())
        cases_here = [entry for entry in compared if entry["key"].startswith(f"ring/{corner}/")]
        assert written == {"route_set": "ring", "corner": corner, "cases": cases_here}
        assert len(cases_here) == 10
    files = sorted(path.relative_to(tmp_path).as_posix() for path in tmp_path.rglob("*"))
    assert files == [
        "closed_form", "closed_form/slow", "closed_form/slow/ring.check.json", "closed_form/slow/ring.json",
        "closed_form/typ", "closed_form/typ/ring.check.json", "closed_form/typ/ring.json",
        "paths", "paths/slow", "paths/slow/ring.json", "paths/typ", "paths/typ/ring.json",
    ]


@pytest.mark.parametrize("folder, message", [("closed_form", "no closed-form result"), ("paths", "no direct pair result")])
def test_the_check_refuses_a_corner_without_results(tmp_path, folder, message):
    write_results(tmp_path, "typ", *results({}, {}))
    (tmp_path / folder / "typ" / "ring.json").unlink()
    with pytest.raises(ClosedFormError, match=message):
        check(None, "ring", ["typ"], tmp_path)


def test_the_check_of_victims_without_switching_cases_is_a_problem(tmp_path):
    write_results(tmp_path, "typ", {"victims": {}}, {"victims": {}})
    assert check(None, "ring", ["typ"], tmp_path) == ([], ["no switching case was compared"])


# corner summaries


def entry(corner, case, error, kept=True, victim="a", edge="fall"):
    return {"key": f"ring/{corner}/{victim}/{case}/{edge}", "case": case, "delta_error_ps": error, "claimed": kept}


@pytest.mark.parametrize("errors, worst", [((-3.0, 2.0), -3.0), ((2.0, -3.0), -3.0), ((3.0, -2.0), 3.0), ((-2.0, 3.0), 3.0)])
def test_corner_summary_picks_the_largest_claimed_error(errors, worst):
    compared = [
        {"key": "ring/typ/a/quiet/fall", "case": "quiet", "delay_error_ps": 50.0},
        entry("typ", "in_phase", errors[0]),
        entry("typ", "out_of_phase", -9.0, kept=False),
        entry("typ", "out_of_phase", errors[1], edge="rise"),
        entry("slow", "out_of_phase", 1.0),
    ]
    summaries = corner_summaries(compared)
    assert summaries["typ"]["worst_claimed"]["delta_error_ps"] == worst
    assert (summaries["typ"]["judged"], summaries["typ"]["claimed"]) == (3, 2)
    assert summaries["slow"]["worst_claimed"]["delta_error_ps"] == 1.0
    assert set(summaries) == {"typ", "slow"}


def test_corner_summary_without_a_claimed_case_names_none():
    summaries = corner_summaries([entry("typ", "in_phase", 4.0, kept=False)])
    assert summaries["typ"] == {"judged": 1, "claimed": 0, "worst_claimed": None}


# stage files


def stage_content(capacitance=4.75, feedthrough=4.16):
    table = {
        "input_transitions_ns": [0.1, 0.3],
        "rise": {"arrival_ns": [0.01, 0.03], "ramp_ns": [0.1, 0.2]},
        "fall": {"arrival_ns": [0.02, 0.06], "ramp_ns": [0.15, 0.35]},
    }
    figures = {"output_capacitance_ff": capacitance, "feedthrough_ff": feedthrough}
    return {"stage": table, "output_stage": {"output_fall": figures, "output_rise": dict(figures)}}


def inputs(tmp_path, content=None, text=None) -> Inputs:
    path = stages.table_path(tmp_path, TYP.name, CELL)
    path.parent.mkdir(parents=True, exist_ok=True)
    if content is not None or text is not None:
        path.write_text(text if text is not None else json.dumps(content))
    return Inputs(tmp_path, TYP, {}, {})


def test_stage_figures_are_read_in_pF_and_ns(tmp_path):
    found = inputs(tmp_path, stage_content())
    assert found.output_stage(CELL, True) == pytest.approx((0.00475, 0.00416), rel=1e-12)
    figure = found.figure(CELL, "stage", "fall", 0.2, stages.FIGURES)
    assert figure == pytest.approx({"arrival_ns": 0.04, "ramp_ns": 0.25}, rel=1e-12)


def test_zero_feedthrough_is_read(tmp_path):
    assert inputs(tmp_path, stage_content(feedthrough=0.0)).output_stage(CELL, False) == (0.00475, 0.0)


@pytest.mark.parametrize("text", [None, "{not json", "[]"])
def test_a_missing_or_garbled_stage_file_is_refused(tmp_path, text):
    found = inputs(tmp_path, text=text)
    with pytest.raises(ClosedFormError):
        found.output_stage(CELL, True)
    with pytest.raises(ClosedFormError):
        found.figure(CELL, "stage", "fall", 0.2, stages.FIGURES)


@pytest.mark.parametrize(
    "change",
    [
        lambda content: content.pop("output_stage"),
        lambda content: content["output_stage"].pop("output_fall"),
        lambda content: content["output_stage"]["output_fall"].pop("feedthrough_ff"),
        lambda content: content["output_stage"]["output_fall"].update(output_capacitance_ff="abc"),
        lambda content: content["output_stage"]["output_fall"].update(output_capacitance_ff=0.0),
        lambda content: content["output_stage"]["output_fall"].update(feedthrough_ff=-0.01),
        lambda content: content.update(output_stage=None),
    ],
)
def test_garbled_output_stage_figures_are_refused(tmp_path, change):
    content = stage_content()
    change(content)
    with pytest.raises(ClosedFormError, match="output-stage"):
        inputs(tmp_path, content).output_stage(CELL, True)


@pytest.mark.parametrize(
    "change, transition",
    [
        (lambda content: content.pop("stage"), 0.2),
        (lambda content: content["stage"]["fall"].pop("ramp_ns"), 0.2),
        (lambda content: content["stage"]["fall"].update(ramp_ns=["abc", 0.35]), 0.2),
        (lambda content: content["stage"]["fall"].update(ramp_ns=[0.15]), 0.2),
        (lambda content: None, 0.31),
        (lambda content: None, 0.09),
    ],
)
def test_garbled_stage_tables_are_refused(tmp_path, change, transition):
    content = stage_content()
    change(content)
    with pytest.raises(ClosedFormError, match=f"{CELL} at typ, stage table"):
        inputs(tmp_path, content).figure(CELL, "stage", "fall", transition, stages.FIGURES)


def test_a_stage_file_is_read_once(tmp_path):
    found = inputs(tmp_path, stage_content())
    found.output_stage(CELL, True)
    stages.table_path(tmp_path, TYP.name, CELL).write_text("{not json")
    assert found.figure(CELL, "stage", "rise", 0.1, stages.FIGURES)["arrival_ns"] == pytest.approx(0.01)


# cases built from the sample's routes


def flat_charge(rising: bool, capacitance: float = 0.002, swing: float = 1.2):
    shares = np.array(stages.CHARGE_SHARES)
    return capacitance * swing * (shares if rising else 1 - shares)


def sample_inputs(tmp_path, corner):
    # every driver with a straight 0.2 ns stage ramp that arrives with its input, every receiver 2 fF
    fit = {"devices": []}
    for cell, scale in (("sg13g2_inv_4", 1.0), ("sg13g2_inv_8", 2.0), ("sg13g2_IOPadIn", 1.0)):
        fit["devices"] += [
            device("sg13_lv_nmos", K=1.2e-3 * scale, cell=cell, VT=0.46, alpha=1.84, lam=0.48, Pv=0.56),
            device("sg13_lv_pmos", K=0.9e-3 * scale, cell=cell, VT=0.43, alpha=1.74, lam=0.58, Pv=0.67),
        ]
    axis = [0.01, 0.5]
    flat = {"arrival_ns": [0.0, 0.0], "ramp_ns": [0.2, 0.2]}
    for cell in ("sg13g2_inv_4", "sg13g2_inv_8", "sg13g2_IOPadIn", "sg13g2_buf_1"):
        figures = {stages.OUTPUT_CAPACITANCE: 5.0, stages.FEEDTHROUGH: 4.0}
        content = {
            "stage": {"input_transitions_ns": axis, "rise": flat, "fall": flat},
            "input": {
                "input_transitions_ns": axis,
                "charge_shares": list(stages.CHARGE_SHARES),
                "rise": {"input_capacitance_pf": [0.002, 0.002], stages.INPUT_CHARGE: [list(flat_charge(True))] * 2},
                "fall": {"input_capacitance_pf": [0.002, 0.002], stages.INPUT_CHARGE: [list(flat_charge(False))] * 2},
            },
            "output_stage": {"output_fall": figures, "output_rise": figures},
        }
        path = stages.table_path(tmp_path, corner.name, cell)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(content))
    return Inputs(tmp_path, corner, fit, {})


def test_a_quiet_neighbour_is_held_by_the_device_on_its_resting_rail(tmp_path):
    _, corner, members = sample_members()
    found = sample_inputs(tmp_path, corner)
    # an inverter with its input low rests high on its pmos; the input pad, positive unate, rests low on its nmos
    inverter, pad = held(members["core_aggressor"], found), held(members["in_aggressor"], found)
    pmos, nmos = transistors(found.fit, "sg13g2_inv_8", "typ")["pmos"], transistors(found.fit, "sg13g2_IOPadIn", "typ")["nmos"]
    assert (inverter.rail, inverter.initial) == (1.2, 1.2)
    assert inverter.conductance == pytest.approx(pmos.hold(1.2 - pmos.VT), rel=1e-12)
    assert (pad.rail, pad.initial) == (0.0, 0.0)
    assert pad.conductance == pytest.approx(nmos.hold(1.2 - nmos.VT), rel=1e-12)


@pytest.mark.parametrize("name, rising, falling", [("core_victim", True, True), ("core_victim", False, False), ("in_victim", True, False), ("in_victim", False, True)])
def test_the_active_device_follows_the_cells_sense(tmp_path, name, rising, falling):
    _, corner, members = sample_members()
    found = sample_inputs(tmp_path, corner)
    driver, arrival = switching(members[name], rising, found)
    devices = transistors(found.fit, members[name].driver.name, "typ")
    assert driver.falling == falling
    assert driver.transistor == devices["nmos" if falling else "pmos"]
    assert (driver.ramp, arrival, driver.output_capacitance) == (0.2, 0.0, pytest.approx(0.005))


def test_far_levels_take_the_receivers_delay_threshold_and_the_drivers_slew_thresholds():
    _, _, members = sample_members()
    # sg13g2_stdcell slews at 20/80, sg13g2_io at 10/90, both delays at 50%
    assert far_levels(members["core_victim"], False) == pytest.approx({"delay": 0.6, "first": 0.96, "second": 0.24})
    assert far_levels(members["in_victim"], True) == pytest.approx({"delay": 0.6, "first": 0.12, "second": 1.08})


@pytest.mark.parametrize("name", ["core_victim", "in_victim"])
def test_the_cases_order_in_phase_quiet_out_of_phase_on_both_edges(tmp_path, name):
    _, corner, members = sample_members()
    network = Network(members, sample_inputs(tmp_path, corner))
    victim = members[name]
    report = victim_cases(network, victim, members[next(iter(victim.route["coupling_ff"]))])
    for edge in ("rise", "fall"):
        assert report["in_phase"][edge]["delta_ps"] < -2.0
        assert report["out_of_phase"][edge]["delta_ps"] > 2.0
        assert report["out_of_phase"][edge]["delta_ps"] == pytest.approx(
            1000 * (report["out_of_phase"][edge]["delay_ns"] - report["quiet"][edge]["delay_ns"]), rel=1e-12
        )


def test_the_cases_read_the_shared_table_of_labels(tmp_path, monkeypatch):
    _, corner, members = sample_members()
    network = Network(members, sample_inputs(tmp_path, corner))
    victim = members["core_victim"]
    monkeypatch.setattr(cases, "SWITCHING", {"in_phase": -1, "out_of_phase": 1})
    report = victim_cases(network, victim, members["core_aggressor"])
    assert report["in_phase"]["rise"]["delta_ps"] > 2.0 and report["out_of_phase"]["rise"]["delta_ps"] < -2.0


@pytest.mark.parametrize("changed", [None, "resistance_ohm", "ground_ff"])
def test_a_route_whose_circuit_repeats_anothers_takes_its_results(tmp_path, monkeypatch, changed):
    # in_aggressor repeats in_victim's circuit unless one of its figures is changed
    _, corner, members = sample_members()
    if changed is not None:
        route = members["in_aggressor"].route
        members["in_aggressor"] = dataclasses.replace(members["in_aggressor"], route={**route, changed: 1.001 * route[changed]})
    network = Network(members, sample_inputs(tmp_path, corner))
    first = victim_cases(network, members["in_victim"], members["in_aggressor"])
    solves = []
    monkeypatch.setattr(crosstalk, "solve", lambda *arguments: solves.append(arguments) or solve(*arguments))
    second = victim_cases(network, members["in_aggressor"], members["in_victim"])
    assert (first["neighbour"], second["neighbour"]) == ("in_aggressor", "in_victim")
    if changed is None:
        assert solves == [] and {**second, "neighbour": "in_aggressor"} == first
    else:
        assert solves and second["quiet"]["rise"]["delay_ns"] != first["quiet"]["rise"]["delay_ns"]


def sample_forms(tmp_path, monkeypatch, left_out=()):
    # the sample's route network with each victim's cases reduced to the neighbour it was paired with
    config, corner, _ = sample_members()
    network = routes.network(METAL, routeset.read(SAMPLE, METAL), written_cells())
    network["routes"] = [entry for entry in network["routes"] if entry["name"] not in left_out]
    (tmp_path / "fit").mkdir()
    (tmp_path / "fit" / "typ.json").write_text(json.dumps({"devices": [{"cell": "not read, because victim_cases is replaced"}]}))
    monkeypatch.setattr(crosstalk, "victim_cases", lambda network, victim, aggressor: {"neighbour": aggressor.name})
    return crosstalk.corner_forms(config, network, corner, tmp_path)


def test_a_victim_with_one_neighbour_gets_the_two_line_forms_and_one_with_two_is_set_aside(tmp_path, monkeypatch):
    result = sample_forms(tmp_path, monkeypatch)
    assert {name: report["neighbour"] for name, report in result["victims"].items()} == {
        "core_victim": "core_aggressor", "core_aggressor": "core_victim", "out_victim": "out_aggressor", "out_aggressor": "out_victim",
        "in_victim": "in_aggressor", "in_aggressor": "in_victim", "bus_left": "bus_middle", "bus_right": "bus_middle",
    }
    assert result["not_two_line"] == {"bus_middle": "2 neighbours; the closed forms describe a victim with one"}


def test_a_victim_paired_with_a_route_outside_the_network_is_refused(tmp_path, monkeypatch):
    with pytest.raises(ClosedFormError, match="route bus_left is paired with bus_middle, which the route network lacks"):
        sample_forms(tmp_path, monkeypatch, left_out=("bus_middle",))


SHARES = np.array([0.25, 0.5, 0.75])


@pytest.mark.parametrize("spread, banded_model", [(0.1999, False), (0.2001, True)])
@pytest.mark.parametrize("order", [1, -1])
def test_a_receiver_is_banded_only_past_the_share(spread, banded_model, order):
    # incremental capacitances of 10 fF and 10 fF times (1 + spread) between the shares, in either order
    steps = np.array([0.01, 0.01 * (1 + spread)])[::order]
    charges = 0.01 * 0.25 * 1.2 + np.concatenate(([0.0], np.cumsum(steps * 0.25 * 1.2)))
    found = banded(SHARES, charges, 1.2, True)
    assert (found is not None) == banded_model
    if banded_model:
        assert found.edges == pytest.approx((0.3, 0.6, 0.9))
        assert found.capacitances == pytest.approx((0.01, *steps, steps[-1]))


def test_a_falling_receivers_outer_band_is_its_charge_from_the_rail():
    # the fall's charge counts down from the swing: 3 fC to 0.75, then 20 fF and 40 fF between the shares
    charges = np.array([3e-3 + 0.04 * 0.3 + 0.02 * 0.3, 3e-3 + 0.02 * 0.3, 3e-3])
    found = banded(SHARES, charges, 1.2, False)
    assert found.capacitances == pytest.approx((0.04, 0.04, 0.02, 3e-3 / 0.3))


def test_a_receiver_whose_charge_spreads_is_given_to_its_line_in_bands(tmp_path):
    _, corner, members = sample_members()
    inputs = sample_inputs(tmp_path, corner)
    path = stages.table_path(tmp_path, corner.name, "sg13g2_buf_1")
    content = json.loads(path.read_text())
    # 2 fF below half the swing and 6 fF above, on the rising edge
    shares = np.array(stages.CHARGE_SHARES)
    stepped = np.where(shares <= 0.5, 0.002 * 1.2 * shares, 0.002 * 0.6 + 0.006 * 1.2 * (shares - 0.5))
    content["input"]["rise"][stages.INPUT_CHARGE] = [list(stepped)] * 2
    path.write_text(json.dumps(content))
    network = Network(members, inputs)
    victim = members["core_victim"]
    driver, _ = switching(victim, False, inputs)
    rising = network.line(victim, driver, True, {victim.name})
    falling = network.line(victim, driver, False, {victim.name})
    assert rising.receiver is not None and falling.receiver is None
    assert rising.receiver.capacitances[0] == pytest.approx(0.002) and rising.receiver.capacitances[-1] == pytest.approx(0.006)
    assert falling.capacitance == pytest.approx(rising.capacitance + 0.002)


def driven_section(share: float, recovery: float, ramp: float = 0.2):
    # a stage input whose single-cell travel is a straight ramp, and an output that moves in the middle of it,
    # up on the input pad's rising edge and down on its falling one
    levels = np.array(stages.DRIVEN_LEVELS)
    times = list((levels - 0.5) * ramp)
    rising = 1.2 * np.clip((levels - 0.3) / 0.4, 0.0, 1.0)
    section = {"loads_pf": [0.024, 0.24], "input_transitions_ns": [0.01, 0.5], "levels": list(levels)}
    for edge, output in (("rise", rising), ("fall", 1.2 - rising)):
        section[edge] = {
            "times_ns": [times, times],
            "output_v": [list(output)] * 2,
            "feedback_share": [share, share],
            "recovery_per_ns": [recovery, recovery],
        }
    return section


def with_driven_pad(tmp_path, corner, section):
    inputs = sample_inputs(tmp_path, corner)
    path = stages.table_path(tmp_path, corner.name, "sg13g2_IOPadIn")
    content = json.loads(path.read_text())
    content[stages.DRIVEN] = section
    path.write_text(json.dumps(content))
    return inputs


def in_pair_deltas(tmp_path, section) -> dict:
    _, corner, members = sample_members()
    network = Network(members, with_driven_pad(tmp_path, corner, section))
    report = victim_cases(network, members["in_victim"], members["in_aggressor"])
    return {(case, edge): report[case][edge]["delta_ps"] for case in ("in_phase", "out_of_phase") for edge in ("rise", "fall")}


def test_a_driven_input_without_deviation_is_its_single_cell_travel_in_even_pieces():
    data = crosstalk.DrivenInput(np.array([-0.1, 0.0, 0.1]), np.array([0.024, 0.6, 1.176]), np.zeros(3), 0.25, 1.0, True)
    points = data.points(1.2)
    assert len(points) == crosstalk.DRIVE_PIECES + 1
    times, travel = np.array(points).T
    # the straight travel carried on to both rails: 0 V at -0.1 - 0.024 / 5.76 ns and 1.2 V as far after
    assert times[0] == pytest.approx(-0.1 - 0.024 / 5.76) and times[-1] == pytest.approx(0.1 + 0.024 / 5.76)
    assert travel == pytest.approx(np.interp(times, [-0.1 - 0.024 / 5.76, 0.1 + 0.024 / 5.76], [0.0, 1.2]))
    shifted = np.array(data.points(1.2, None, 0.03)).T
    assert shifted[0] == pytest.approx(times + 0.03) and shifted[1] == pytest.approx(travel)


def test_a_deviation_that_falls_back_is_held_and_a_falling_node_travels_the_other_way():
    data = crosstalk.DrivenInput(np.array([-0.1, 0.1]), np.array([0.0, 1.2]), np.zeros(2), 0.25, 1.0, True)
    grid = np.linspace(-0.1, 0.1, crosstalk.DRIVE_GRID + 1)
    dip = np.where(grid > 0.0, -0.3, 0.0)
    times, travel = np.array(data.points(1.2, dip)).T
    assert np.all(np.diff(travel) >= 0) and np.all(np.diff(times) > 0)
    falling = crosstalk.DrivenInput(np.array([-0.1, 0.1]), np.array([0.0, 1.2]), np.zeros(2), 0.25, 1.0, False)
    late = np.array(falling.points(1.2, -dip)).T
    assert late == pytest.approx(np.array([times, travel]))


def test_a_driven_input_without_feedback_is_near_its_straight_ramp(tmp_path):
    # the even pieces split the regions, and the lambda factor frozen over each region moves a delta by tenths of a picosecond
    straight = in_pair_deltas(tmp_path / "straight", None)
    driven = in_pair_deltas(tmp_path / "driven", driven_section(1e-9, 5.0))
    assert driven == pytest.approx(straight, abs=0.5)


def test_the_output_fed_back_onto_a_current_driven_stage_input_shrinks_both_deltas(tmp_path):
    # a faster output pulls the stage input back through Cgd, and a slower one pushes it on
    plain = in_pair_deltas(tmp_path / "plain", driven_section(1e-9, 0.0))
    fed = in_pair_deltas(tmp_path / "fed", driven_section(0.25, 0.0))
    for key in plain:
        assert abs(fed[key]) < abs(plain[key]) - 0.5


def test_a_driven_input_that_has_not_settled_in_its_passes_is_undecided(tmp_path, monkeypatch):
    monkeypatch.setattr(crosstalk, "DRIVEN_PASSES", 1)
    with pytest.raises(ClosedFormError, match="still moves the far-node crossing by .* ps in its last pass"):
        in_pair_deltas(tmp_path, driven_section(0.25, 0.0))


def test_a_garbled_driven_input_is_refused(tmp_path):
    section = driven_section(0.25, 0.0)
    section["rise"]["feedback_share"] = [1.5, 1.5]
    with pytest.raises(ClosedFormError, match="sg13g2_IOPadIn at typ, driven input table"):
        in_pair_deltas(tmp_path, section)


def test_a_straight_ramps_stage_crossing_is_0_without_a_solution(tmp_path, monkeypatch):
    _, corner, members = sample_members()
    network = Network(members, sample_inputs(tmp_path, corner))
    solves = []
    monkeypatch.setattr(crosstalk, "solve", lambda *arguments: solves.append(arguments) or solve(*arguments))
    assert network.stage_crossing(members["core_aggressor"], members["core_victim"], True) == 0.0
    assert solves == [] and network.cases == {}


def test_the_neighbour_is_aligned_at_its_own_quiet_stage_crossing(tmp_path):
    # only the aggressor's stage input is driven, so its drive moves by the victim's quiet crossing less its own
    _, corner, members = sample_members()
    network = Network(members, with_driven_pad(tmp_path, corner, driven_section(0.25, 0.0)))
    victim, aggressor = members["core_victim"], members["core_aggressor"]
    aggressor.driver = members["in_victim"].driver
    other_rising = pairs.aggressor_rising(victim, aggressor, "in_phase", True)
    own = network.case(aggressor, victim, cases.QUIET, other_rising)["stage_crossing_ns"]
    seen = []
    original = crosstalk.DrivenInput.points

    def spy(self, swing, deviation=None, shift=0.0):
        seen.append(shift)
        return original(self, swing, deviation, shift)

    crosstalk.DrivenInput.points = spy
    try:
        network.case(victim, aggressor, "in_phase", True)
    finally:
        crosstalk.DrivenInput.points = original
    assert own != 0.0
    assert seen and all(shift == pytest.approx(-own) for shift in seen)


@pytest.mark.parametrize("error, kept", [(20.01, False), (19.99, True), (-20.01, False), (-19.99, True)])
def test_a_glitch_peak_just_past_20_mv_misses(error, kept):
    forms, runs = results({}, {}, peak_error_mv=error)
    glitches = [entry for entry in compare_corner(forms, runs, "ring/typ") if entry["case"] == "glitch"]
    assert len(glitches) == 4 and all(entry["claimed"] is kept for entry in glitches)
    assert glitches[0]["key"] == "ring/typ/a/victim_low/aggressor_rise"
    assert glitches[0]["glitch_error_mv"] == pytest.approx(error) and glitches[0]["direct_peak_mv"] == pytest.approx(150.0)


@pytest.mark.parametrize(
    "side, change",
    [
        ("runs", lambda glitch: glitch["victim_high"].pop("aggressor_fall")),
        ("runs", lambda glitch: glitch["victim_low"].__setitem__("aggressor_rise", "x")),
        ("runs", lambda glitch: glitch["victim_low"].__setitem__("aggressor_rise", -0.01)),
        ("runs", lambda glitch: glitch.pop("victim_high")),
        ("forms", lambda glitch: glitch["victim_low"]["aggressor_rise"].pop("peak_v")),
        ("forms", lambda glitch: glitch["victim_low"]["aggressor_fall"].__setitem__("peak_v", float("nan"))),
    ],
)
def test_a_missing_or_garbled_glitch_peak_is_refused(side, change):
    forms, runs = results({}, {})
    change((forms if side == "forms" else runs)["victims"]["a"]["glitch"])
    with pytest.raises(ClosedFormError, match="glitch peak"):
        compare_corner(forms, runs, "ring/typ")


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_claimed_glitch_is_the_largest_error_either_way(order):
    errors = [3.0, -12.5, 7.0, 25.0][::order]
    compared = [
        {"key": f"ring/typ/a/victim_low/{name}", "case": "glitch", "glitch_error_mv": error, "claimed": abs(error) <= 20.0}
        for name, error in zip(("w", "x", "y", "z"), errors)
    ]
    compared.append({"key": "ring/typ/a/in_phase/rise", "case": "in_phase", "delta_error_ps": 1.0, "claimed": True})
    summary = corner_summaries(compared, glitch=True)["typ"]
    assert (summary["judged"], summary["claimed"]) == (4, 3)
    assert summary["worst_claimed"]["glitch_error_mv"] == -12.5
    assert corner_summaries(compared)["typ"]["judged"] == 1


def test_a_driven_input_that_stalls_over_a_whole_piece_is_refused():
    # a deviation that cancels the whole travel leaves every level at one time
    data = crosstalk.DrivenInput(np.array([-0.1, 0.1]), np.array([0.024, 1.176]), np.zeros(2), 0.25, 1.0, True)
    grid = np.linspace(-0.1, 0.1, crosstalk.DRIVE_GRID + 1)
    flat = 0.024 - np.interp(grid, [-0.1, 0.1], [0.024, 1.176])
    with pytest.raises(ClosedFormError, match="stalls over a whole piece"):
        data.points(1.2, flat)
    # the same deviation through half the window leaves a drive that still travels
    assert len(data.points(1.2, np.where(grid < 0.0, flat, flat[crosstalk.DRIVE_GRID // 2]))) == crosstalk.DRIVE_PIECES + 1


def test_a_garbled_receiver_charge_table_is_refused(tmp_path):
    _, corner, members = sample_members()
    inputs = sample_inputs(tmp_path, corner)
    path = stages.table_path(tmp_path, corner.name, "sg13g2_buf_1")
    content = json.loads(path.read_text())
    content["input"]["rise"][stages.INPUT_CHARGE] = [[0.001] * len(stages.CHARGE_SHARES)] * 2
    path.write_text(json.dumps(content))
    network = Network(members, inputs)
    victim = members["core_victim"]
    driver, _ = switching(victim, False, inputs)
    with pytest.raises(ClosedFormError, match="sg13g2_buf_1 at typ, input table: the rise charge does not grow"):
        network.line(victim, driver, True, {victim.name})
