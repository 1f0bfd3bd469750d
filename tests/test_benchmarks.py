import copy
import importlib
import json
from pathlib import Path

import pytest

from ebbxt import crosstalk
from tests.test_crosstalk import sample_inputs
from tests.test_pairs import sample_members

ROOT = Path(__file__).parent.parent
FORMS = ROOT / "tests" / "cases" / "closed_form" / "ring_sample.json"
CHECK = ROOT / "tests" / "cases" / "closed_form" / "ring_sample.check.json"


@pytest.fixture
def benchmarks(monkeypatch):
    # the benchmarks import their neighbours by name, as they do when run from the repository root
    monkeypatch.syspath_prepend(str(ROOT / "benchmarks"))
    return importlib.import_module("closed_form_speed"), importlib.import_module("compare_forms")


# closed-form speed


def test_every_repeat_solves_on_a_fresh_network(benchmarks, tmp_path, monkeypatch):
    speed, _ = benchmarks
    _, corner, members = sample_members()
    victim, aggressor = members["core_victim"], members["core_aggressor"]
    seen, solves = [], []
    case, solve = crosstalk.Network.case, crosstalk.solve

    def spy_case(network, *arguments):
        if not seen or seen[-1][0] is not network:
            seen.append((network, len(network.cases), len(network.receivers), len(network.inputs.cache)))
            solves.append(0)
        return case(network, *arguments)

    def spy_solve(*arguments):
        solves[-1] += 1
        return solve(*arguments)

    monkeypatch.setattr(crosstalk.Network, "case", spy_case)
    monkeypatch.setattr(crosstalk, "solve", spy_solve)
    times = speed.closed_form_times(members, lambda: sample_inputs(tmp_path, corner), victim, aggressor, 3)
    assert len(times) == 3 and all(seconds > 0 for seconds in times)
    assert len({id(network) for network, *_ in seen}) == 3
    assert [counts for _, *counts in seen] == [[0, 0, 0]] * 3
    assert solves[0] >= 2 and solves == [solves[0]] * 3


def test_a_network_that_holds_a_result_is_refused(benchmarks, tmp_path):
    speed, _ = benchmarks
    _, corner, members = sample_members()
    victim, aggressor = members["core_victim"], members["core_aggressor"]
    network = crosstalk.Network(members, sample_inputs(tmp_path, corner))
    speed.closed_form_seconds(network, victim, aggressor)
    with pytest.raises(SystemExit, match="already holds results"):
        speed.closed_form_seconds(network, victim, aggressor)


# comparison of two closed-form results


def moved(content: dict, *changes) -> dict:
    # a copy with each (victim, path, amount) added to its figure
    found = copy.deepcopy(content)
    for victim, path, amount in changes:
        entry = found["victims"][victim]
        for key in path[:-1]:
            entry = entry[key]
        entry[path[-1]] += amount
    return found


def forms() -> dict:
    return json.loads(FORMS.read_text())


def test_identical_results_pass(benchmarks, capsys):
    _, compare = benchmarks
    assert compare.main(str(FORMS), str(FORMS)) == 0
    assert compare.main(str(CHECK), str(CHECK)) == 0
    assert "largest delay difference +0 ps" in capsys.readouterr().out


@pytest.mark.parametrize(
    "path, unit",
    [
        (("quiet", "rise", "delay_ns"), 1e-3),
        (("out_of_phase", "fall", "transition_ns"), 1e-3),
        (("in_phase", "rise", "delta_ps"), 1.0),
    ],
)
@pytest.mark.parametrize("sign", [1, -1])
def test_a_time_just_past_0_01_ps_fails_and_one_just_inside_passes(benchmarks, path, unit, sign):
    _, compare = benchmarks
    _, inside = compare.compare(forms(), moved(forms(), ("in_victim", path, sign * 0.0099 * unit)))
    _, past = compare.compare(forms(), moved(forms(), ("in_victim", path, sign * 0.0101 * unit)))
    assert inside == []
    assert len(past) == 1 and past[0].startswith(f"in_victim/{path[0]}/{path[1]}/")


@pytest.mark.parametrize("sign", [1, -1])
def test_a_glitch_peak_just_past_0_1_mv_fails_and_one_just_inside_passes(benchmarks, sign):
    _, compare = benchmarks
    path = ("glitch", "victim_high", "aggressor_fall", "peak_v")
    _, inside = compare.compare(forms(), moved(forms(), ("core_victim", path, sign * 0.099e-3)))
    _, past = compare.compare(forms(), moved(forms(), ("core_victim", path, sign * 0.101e-3)))
    assert inside == []
    assert past == [f"core_victim/victim_high/aggressor_fall/glitch peak moved by {sign * 0.101:+.4g} mV, more than 0.1 mV"]


@pytest.mark.parametrize("first, second, largest", [(0.004, -0.008, "core_victim"), (-0.008, 0.004, "in_victim")])
def test_the_largest_difference_is_picked_in_either_order(benchmarks, first, second, largest):
    _, compare = benchmarks
    path = ("quiet", "fall", "delay_ns")
    found, problems = compare.compare(forms(), moved(forms(), ("in_victim", path, first * 1e-3), ("core_victim", path, second * 1e-3)))
    assert problems == []
    assert found["delay"][1] == f"{largest}/quiet/fall/delay"
    assert found["delay"][0] == pytest.approx(-0.008, abs=1e-9)


@pytest.mark.parametrize("side", ["reference", "result"])
def test_a_missing_case_fails(benchmarks, side):
    _, compare = benchmarks
    short = forms()
    del short["victims"]["in_victim"]["out_of_phase"]["fall"]
    with pytest.raises(compare.CompareError, match=f"{side}: in_victim: no out_of_phase/fall"):
        compare.compare(short, forms()) if side == "reference" else compare.compare(forms(), short)


@pytest.mark.parametrize("side", ["reference", "result"])
def test_a_missing_victim_fails(benchmarks, side):
    _, compare = benchmarks
    short = forms()
    del short["victims"]["core_victim"]
    _, problems = compare.compare(short, forms()) if side == "reference" else compare.compare(forms(), short)
    other = "result" if side == "result" else "reference"
    assert f"core_victim/quiet/rise/delay is missing from the {other}" in problems
    assert f"core_victim/victim_low/aggressor_rise/glitch peak is missing from the {other}" in problems


def test_a_changed_order_fails(benchmarks):
    _, compare = benchmarks
    changed = forms()
    figures = changed["victims"]["core_victim"]["out_of_phase"]["rise"]
    before = f"{figures['order']} {figures['aggressor_order']}"
    figures["order"] = "fast" if figures["order"] == "slow" else "slow"
    _, problems = compare.compare(forms(), changed)
    assert problems == [f"core_victim/out_of_phase/rise/order is {before} in the reference and {figures['order']} {figures['aggressor_order']} in the result"]


@pytest.mark.parametrize("flipped", ["ring_sample/typ/in_victim/out_of_phase/fall", "ring_sample/typ/core_victim/in_phase/rise"])
def test_a_changed_claim_fails(benchmarks, flipped):
    _, compare = benchmarks
    reference = json.loads(CHECK.read_text())
    result = copy.deepcopy(reference)
    [entry] = [entry for entry in result["cases"] if entry["key"] == flipped]
    entry["claimed"] = not entry["claimed"]
    _, problems = compare.compare(reference, result)
    assert problems == [f"{flipped} is claimed {not entry['claimed']} in the reference and {entry['claimed']} in the result"]


def test_a_missing_compared_case_fails(benchmarks):
    _, compare = benchmarks
    reference = json.loads(CHECK.read_text())
    result = copy.deepcopy(reference)
    result["cases"] = result["cases"][1:]
    _, problems = compare.compare(reference, result)
    assert problems == [f"{reference['cases'][0]['key']} is missing from the result"]


def garbled(path: tuple, value) -> str:
    content = forms()
    entry = content["victims"]["in_victim"]
    for key in path[:-1]:
        entry = entry[key]
    entry[path[-1]] = value
    return json.dumps(content)


@pytest.mark.parametrize(
    "text",
    [
        "",
        "{not json",
        json.dumps({"victims": {}}),
        json.dumps({"cases": []}),
        garbled(("quiet", "rise", "delay_ns"), "0.1"),
        garbled(("in_phase", "fall", "delta_ps"), None),
        garbled(("out_of_phase", "rise", "transition_ns"), float("nan")),
        garbled(("glitch", "victim_low", "aggressor_fall", "peak_v"), True),
        garbled(("glitch", "victim_low"), []),
    ],
)
def test_a_garbled_result_fails(benchmarks, tmp_path, text):
    _, compare = benchmarks
    path = tmp_path / "garbled.json"
    path.write_text(text)
    assert compare.main(str(FORMS), str(path)) == 1
    assert compare.main(str(path), str(FORMS)) == 1


def test_a_missing_file_or_a_result_against_a_check_fails(benchmarks, tmp_path):
    _, compare = benchmarks
    assert compare.main(str(FORMS), str(tmp_path / "missing.json")) == 1
    assert compare.main(str(FORMS), str(CHECK)) == 1
    assert compare.main(str(CHECK), str(FORMS)) == 1
