import pytest

from ebbxt import study

TABLES = (*study.DELAYS, *study.SLEWS)


def grid(values: dict) -> dict:
    return {point: {name: value for name in TABLES} for point, value in values.items()}


def test_the_effect_is_the_largest_change_of_delay_and_slew():
    reference = grid({(0.1, 1.0): 1.0, (0.2, 1.0): 2.0})
    changed = grid({(0.1, 1.0): 1.003, (0.2, 1.0): 2.004})
    changed[(0.2, 1.0)]["rise_transition"] = 2.02
    found = study.effect(changed, reference)
    assert found["delay_pct"] == pytest.approx(0.3)
    assert found["delay_ps"] == pytest.approx(4.0)
    assert found["slew_pct"] == pytest.approx(1.0)
    assert found["point"]["transition"] == 0.1 and found["points"] == 2


@pytest.mark.parametrize("first, second", [(1.001, 1.004), (1.004, 1.001)])
def test_the_worst_point_is_picked_in_either_order(first, second):
    reference = grid({(0.1, 1.0): 1.0, (0.2, 1.0): 1.0})
    found = study.effect(grid({(0.1, 1.0): first, (0.2, 1.0): second}), reference)
    assert found["delay_pct"] == pytest.approx(0.4)
    assert found["point"]["transition"] == (0.2 if second > first else 0.1)


def test_a_negative_delay_is_judged_against_its_size():
    found = study.effect(grid({(0.1, 1.0): -0.2 * 1.004}), grid({(0.1, 1.0): -0.2}))
    assert found["delay_pct"] == pytest.approx(0.4)


def test_runs_of_different_points_are_not_compared():
    with pytest.raises(study.StudyError, match="different grid points"):
        study.effect(grid({(0.1, 1.0): 1.0}), grid({(0.1, 2.0): 1.0}))


def effects(*delays):
    return {f"case{i}": {"delay_pct": delay} for i, delay in enumerate(delays)}


@pytest.mark.parametrize(
    "delays, decision",
    [((0.1, 0.499), "options"), ((0.499, 0.1), "options"), ((0.1, 0.501), "netlist"), ((0.501, 0.1), "netlist")],
)
def test_the_options_stand_only_below_the_limit(delays, decision):
    assert study.decide("gmin=1e-8", [], effects(*delays))[0] == decision


def test_options_that_leave_a_pad_unfinished_give_the_netlist():
    assert study.decide(None, ["sg13g2_IOPadIn/slow"], {})[0] == "netlist"
    found = study.decide("gmin=1e-6", [], {**effects(0.1), "core": {"failures": ["stopped"]}})
    assert found == ("netlist", "'gmin=1e-6' leaves runs of core unfinished")


def test_no_measured_effect_fails():
    with pytest.raises(study.StudyError, match="no effect"):
        study.decide("gmin=1e-8", [], {})


def test_labels_name_a_folder():
    assert study.label("") == "default"
    assert study.label("gmin=1e-6 method=gear") == "gmin_1e-6_method_gear"
