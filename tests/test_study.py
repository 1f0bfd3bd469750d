import json
from dataclasses import dataclass
from pathlib import Path

import pytest

from ebbxt import project, study

ROOT = Path(__file__).parent.parent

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


@dataclass(frozen=True)
class FakeTarget:
    key: str
    netlist: Path | None
    miss: str | None = None


def fake_grid_runs(needs: dict[str, str], calls: list):
    # the project netlist finishes under every set, the kit netlist of a pad only from the set it needs
    def grid_runs(targets, options, folder, workers):
        calls.append(folder)
        cases = {}
        for target in targets:
            cell = target.key.split("/")[0]
            finishes = cell not in needs or target.netlist is not None or study.CANDIDATES.index(options) >= study.CANDIDATES.index(needs[cell])
            value = 1.0 if options == "" else 1.001
            cases[target.key] = {"values": grid({(0.1, 1.0): value}), "failures": []} if finishes else {"values": {}, "failures": ["Timestep too small"]}
        return cases

    return grid_runs


@pytest.mark.parametrize("needs", [{"sg13g2_IOPadOut4mA": "", "sg13g2_IOPadIn": "gmin=1e-8"}, {"sg13g2_IOPadOut4mA": "gmin=1e-8", "sg13g2_IOPadIn": ""}])
def test_the_study_takes_the_set_that_finishes_every_pad_and_writes_its_figures(monkeypatch, tmp_path, needs):
    calls = []
    monkeypatch.setattr(study.netlists, "write", lambda kit_name, name, library, path: path)
    monkeypatch.setattr(study.characterise, "probe", lambda targets, workers: None)
    monkeypatch.setattr(study, "kit_targets", lambda config, names, folder, netlist_folder: [FakeTarget(f"{name}/typ", netlist_folder and netlist_folder / f"{name}.sp") for name in names])
    monkeypatch.setattr(study, "grid_runs", fake_grid_runs(needs, calls))
    result = study.pad_options(project.load(ROOT), tmp_path)

    assert result["finished_with"] == {f"{cell}/typ": options for cell, options in needs.items()}
    assert result["chosen"] == result["measured"] == "gmin=1e-8"
    assert list(result["ladder"]) == ["default", "gmin_1e-10", "gmin_1e-8"]
    assert result["pad_effects"]["sg13g2_IOPadIn/typ"]["delay_pct"] == pytest.approx(0.1)
    assert result["decision"] == "options"

    # study outputs
    folder = tmp_path / "study" / "pad_options"
    assert all(call.is_relative_to(folder) for call in calls)
    assert json.loads((folder / "pad_options.json").read_text()) == json.loads(json.dumps(result))
