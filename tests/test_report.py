import json
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from ebbxt import cli, report

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases" / "report"
ROUTE_SET = CASES / "ring_sample.toml"
CORNERS = "typ,slow,subvt"
NAME = "ring_sample"


def project(folder: Path) -> Path:
    (folder / "signoff").mkdir(parents=True)
    for name in ("ebbxt.toml", "ebbxt.limits.toml"):
        shutil.copy(ROOT / "signoff" / name, folder / "signoff" / name)
    shutil.copy(CASES / "pending", folder / "signoff" / "pending")
    shutil.copytree(CASES / "sample_build", folder / "build")
    return folder


def run(root: Path, capsys, *options: str) -> tuple[int, str]:
    arguments = ["report", str(ROUTE_SET), "--project", str(root), "--build", str(root / "build")]
    status = cli.main(arguments + (list(options) or ["--corners", CORNERS]))
    return status, capsys.readouterr().err


def source(root: Path, relative: str) -> dict:
    return json.loads((root / "build" / relative).read_text())


def rewrite(root: Path, relative: str, change) -> None:
    path = root / "build" / relative
    content = json.loads(path.read_text())
    change(content)
    path.write_text(json.dumps(content))


def check_entry(content: dict, key: str, list_name: str = "cases") -> dict:
    return next(entry for entry in content[list_name] if entry["key"] == key)


def table(text: str, heading: str) -> list[list[str]]:
    # the rows of the first table under a heading, header first
    lines = text.split("\n")
    start = lines.index(heading)
    found = []
    for line in lines[start + 1:]:
        if line.startswith("#"):
            break
        if line.startswith("|---"):
            continue
        if line.startswith("|"):
            found.append([cell.strip() for cell in line.strip("|").split(" | ")])
        elif found:
            break
    return found


def row(text: str, heading: str, *first: str) -> dict[str, str]:
    header, *rows = table(text, heading)
    matches = [values for values in rows if values[: len(first)] == list(first)]
    assert len(matches) == 1, (heading, first)
    return dict(zip(header, matches[0]))


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    root = project(tmp_path_factory.mktemp("report"))
    assert cli.main(["report", str(ROUTE_SET), "--project", str(root), "--build", str(root / "build"), "--corners", CORNERS]) == 0
    return root, (root / "build" / "report" / f"{NAME}.md").read_text()


@pytest.fixture
def root(tmp_path) -> Path:
    return project(tmp_path / "project")


# figures against their source files


def test_a_quiet_delay_and_a_whole_path_match_their_files(written):
    root, text = written
    direct = source(root, "paths/slow/ring_sample.json")["victims"]["bus_middle"]["quiet"]
    timed = source(root, "sta/slow/ring_sample.json")["paths"]["bus_middle"]
    checked = check_entry(source(root, "sta/slow/ring_sample.check.json"), "ring_sample/slow/bus_middle/rise", "paths")
    found = row(text, "### Quiet delays and whole paths at slow", "bus_middle", "rise")
    assert found["quiet delay to the far node (ps)"] == f"{1000 * direct['rise']['delay_ns']:.2f}"
    assert found["quiet path delay (ps)"] == f"{1000 * direct['rise']['path_delay_ns']:.2f}"
    for factor in ("0", "1", "2"):
        assert found[f"OpenSTA at {factor} x (ps)"] == f"{1000 * timed[f'cc{factor}']['rise']['delay_ns']:.2f}"
    assert found["OpenSTA error at 1 x (%)"] == f"{checked['error_pct']:+.2f}" == "+11.83"
    assert (found["bound (%)"], found["verdict"]) == ("10", "miss")
    assert found["direct run"] == f"`{direct['run']}`" == "`runs/pairs/slow/bus_middle/quiet`"


def test_an_aligned_delta_matches_its_three_views(written):
    root, text = written
    direct = source(root, "paths/typ/ring_sample.json")["victims"]["in_victim"]["out_of_phase"]
    closed = source(root, "closed_form/typ/ring_sample.json")["victims"]["in_victim"]["out_of_phase"]["fall"]
    checked = check_entry(source(root, "closed_form/typ/ring_sample.check.json"), "ring_sample/typ/in_victim/out_of_phase/fall")
    window = check_entry(source(root, "sta/typ/ring_sample.check.json"), "ring_sample/typ/in_victim/fall", "paths")["window_ps"]
    found = row(text, "### Aligned deltas at typ", "in_victim", "out of phase", "fall")
    assert found["direct (ps)"] == f"{direct['fall']['delta_ps']:+.2f}"
    assert found["closed form (ps)"] == f"{closed['delta_ps']:+.2f}" == "+41.77"
    assert found["error (ps)"] == f"{checked['delta_error_ps']:+.2f}" == "+2.56"
    assert (found["bound (ps)"], found["verdict"]) == ("2.00", "miss")
    assert found["OpenSTA window (ps)"] == f"{window[1]:+.2f}"
    assert found["direct run"] == f"`{direct['run']}`"
    in_phase = row(text, "### Aligned deltas at typ", "in_victim", "in phase", "fall")
    assert in_phase["OpenSTA window (ps)"] == f"{window[0]:+.2f}"


def test_the_worst_skew_is_the_least_in_phase_and_the_largest_out_of_phase(written):
    root, text = written
    sweep = source(root, "paths/typ/ring_sample.json")["victims"]["bus_middle"]["skew"]
    least = row(text, "### Worst skew at typ", "bus_middle", "in phase", "rise")
    assert (least["worst (ps)"], least["at skew (ps)"]) == (f"{sweep['in_phase']['rise']['least_ps']:+.2f}", f"{1000 * sweep['in_phase']['rise']['least_skew_ns']:+.1f}")
    largest = row(text, "### Worst skew at typ", "bus_middle", "out of phase", "rise")
    assert (largest["worst (ps)"], largest["at skew (ps)"]) == ("+138.12", "+61.0")
    assert largest["worst (ps)"] == f"{sweep['out_of_phase']['rise']['largest_ps']:+.2f}"
    assert largest["runs"] == "`runs/pairs/typ/bus_middle/skew_out_of_phase_0` to `skew_out_of_phase_10` (11 runs)"
    assert sweep["out_of_phase"]["runs"][0] == "runs/pairs/typ/bus_middle/skew_out_of_phase_0"


def test_a_glitch_peak_matches_its_files(written):
    root, text = written
    direct = source(root, "paths/slow/ring_sample.json")["victims"]["bus_left"]["glitch"]["victim_high"]
    closed = source(root, "closed_form/slow/ring_sample.json")["victims"]["bus_left"]["glitch"]["victim_high"]["aggressor_fall"]
    checked = check_entry(source(root, "closed_form/slow/ring_sample.check.json"), "ring_sample/slow/bus_left/victim_high/aggressor_fall")
    found = row(text, "### Glitch peaks at slow", "bus_left", "victim high", "fall")
    assert found["direct (mV)"] == f"{1000 * direct['aggressor_fall']:.1f}"
    assert found["closed form (mV)"] == f"{1000 * closed['peak_v']:.1f}"
    assert found["error (mV)"] == f"{checked['glitch_error_mv']:+.1f}"
    assert (found["bound (mV)"], found["verdict"]) == ("20", "claimed")
    assert found["direct run"] == f"`{direct['run']}`"


def test_every_corner_names_its_files_and_the_report_its_revision(written):
    _, text = written
    assert "at typ, slow and subvt, at no git revision, because the project is not a git checkout." in text
    assert "Route set ring_sample at slow, written at no git revision" in text
    assert "The closed forms come from `closed_form/slow/ring_sample.json` and their errors from `closed_form/slow/ring_sample.check.json`." in text
    assert "(runs `sta/typ/runs/cc0`, `sta/typ/runs/cc1`, `sta/typ/runs/cc2`)" in text


def test_the_revision_of_a_git_checkout_is_its_head():
    head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    assert report.revision(ROOT) == f"revision `{head}`"


def test_the_histogram_tables_hold_every_judged_case(written):
    root, text = written
    checks = {corner: source(root, f"closed_form/{corner}/ring_sample.check.json")["cases"] for corner in ("typ", "slow")}
    header, *rows = table(text, "### Closed-form delta less the direct delta (ps)")
    assert header == ["bin (ps)", "typ", "slow", "every corner"]
    for index, corner in enumerate(("typ", "slow"), start=1):
        judged = [entry for entry in checks[corner] if entry["case"] in ("in_phase", "out_of_phase")]
        assert sum(int(values[index]) for values in rows) == len(judged) == 16
    header, *rows = table(text, "### OpenSTA path delay at 1 x against the quiet direct path delay (%)")
    assert sum(int(values[-1]) for values in rows) == 20
    assert "![Closed-form delta less the direct delta](ring_sample.delta_error.png)" in text
    for histogram in report.HISTOGRAMS:
        assert (root / "build" / "report" / f"{NAME}.{histogram.name}.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# fixed bins

HAND = [-4.5, -4.0, -2.0, -2.0, -0.5, -0.25, 0.0, 0.0, 0.25, 0.5, 1.9999999, 2.0, 3.5, 4.0, 4.0, 7.0]
HAND_COUNT = {
    "below -4": 1, "-4 to -3.5": 1, "-2 to -1.5": 2, "-0.5 to 0": 2, "0 to 0.5": 3, "0.5 to 1": 1, "1.5 to 2": 1,
    "2 to 2.5": 1, "3.5 to 4": 1, "4 and above": 3,
}


@pytest.mark.parametrize("values", [HAND, HAND[::-1]], ids=["rising", "falling"])
def test_a_value_on_a_bin_edge_counts_in_the_bin_it_opens(values):
    edges = next(histogram for histogram in report.HISTOGRAMS if histogram.name == "delta_error").edges
    found = dict(zip(report.bin_labels(edges), report.counts(values, edges)))
    assert {label: count for label, count in found.items() if count} == HAND_COUNT


@pytest.mark.parametrize("values", [HAND, HAND[::-1]], ids=["rising", "falling"])
def test_the_report_counts_the_errors_of_its_check_file_by_hand(root, capsys, values):
    def place(content):
        judged = [entry for entry in content["cases"] if entry["case"] in ("in_phase", "out_of_phase")]
        assert len(judged) == len(values)
        for entry, value in zip(judged, values):
            entry["delta_error_ps"] = value

    rewrite(root, "closed_form/typ/ring_sample.check.json", place)
    assert run(root, capsys, "--corners", "typ")[0] == 0
    header, *rows = table((root / "build" / "report" / f"{NAME}.md").read_text(), "### Closed-form delta less the direct delta (ps)")
    assert header == ["bin (ps)", "typ", "every corner"]
    assert {values[0]: int(values[1]) for values in rows if values[1] != "0"} == HAND_COUNT


# the run plan


def test_figures_not_scheduled_print_their_reason_and_pending_row(written):
    _, text = written
    assert "The skew sweep is not scheduled at this corner (see the figures not scheduled)." in text
    skew = row(text, "### Figures not scheduled at slow", "skew sweep")
    assert skew["routes"] == "in_victim, in_aggressor, bus_left, bus_middle, bus_right"
    assert (skew["reason"], skew["pending row"]) == ("the skew sweep runs only at typ", "none; the run plan leaves it out")
    for corner in ("typ", "slow"):
        three = row(text, f"### Figures not scheduled at {corner}", "closed forms (deltas and glitch peaks)")
        assert three["routes"] == "bus_middle"
        assert three["pending row"].startswith("`plan:pairs:three_routes`: the sample's three-route case")
    middle = row(text, "### Aligned deltas at slow", "bus_middle", "in phase", "rise")
    assert middle["closed form (ps)"] == middle["verdict"] == "not scheduled"
    assert middle["direct (ps)"] != "not scheduled"
    study = table(text, "### Figures not scheduled at subvt")
    rows = {(values[0], values[1]): values[2:] for values in study[1:]}
    own = ["the study corner subvt runs the core routes of a route set of its own", "none; the run plan leaves it out"]
    assert rows[("pair runs (quiet, aligned and glitch)", "bus_left, bus_middle, bus_right")] == own
    assert rows[("closed forms (deltas and glitch peaks)", "bus_left, bus_middle, bus_right")] == own
    assert rows[("pair runs (quiet, aligned and glitch)", "in_victim, in_aggressor")][1].startswith("`plan:paths:in/subvt`: not applicable")
    assert rows[("closed forms (deltas and glitch peaks)", "in_victim, in_aggressor")][1].startswith("`plan:paths:in/subvt`: not applicable")
    assert rows[("OpenSTA", "in_victim, in_aggressor, bus_left, bus_middle, bus_right")][1] == "none; the run plan leaves it out"
    assert "### Quiet delays and whole paths at subvt" not in text


@pytest.mark.parametrize("missing", ["plan:pairs:three_routes", "plan:paths:in/subvt"])
def test_a_figure_left_out_of_the_plan_without_its_pending_row_stops_the_report(root, capsys, missing):
    path = root / "signoff" / "pending"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith(missing + " ")))
    status, error = run(root, capsys)
    assert status == 2
    assert f"signoff/pending names no row {missing}" in error
    assert not (root / "build" / "report" / f"{NAME}.md").exists()


def test_a_route_left_out_of_a_corner_stands_under_its_routes_row(root, capsys):
    def leave_out(content):
        content["routes"] = [entry for entry in content["routes"] if not entry["name"].startswith("in_")]
        content["left_out"] = {"in_victim": "sg13g2_IOPadIn not in this corner's libraries", "in_aggressor": "paired with in_victim, which is left out"}

    rewrite(root, "routes/slow/ring_sample.json", leave_out)
    status, error = run(root, capsys)
    assert status == 2 and "names no row routes:ring_sample/slow/in_victim" in error

    with (root / "signoff" / "pending").open("a") as stream:
        stream.write("routes:ring_sample/slow/in_*  IOPadIn left out of the slow library\n")
    assert run(root, capsys)[0] == 0
    text = (root / "build" / "report" / f"{NAME}.md").read_text()
    found = row(text, "### Figures not scheduled at slow", "pair runs (quiet, aligned and glitch)", "in_victim")
    assert found["reason"] == "left out of the route network at slow: sg13g2_IOPadIn not in this corner's libraries"
    assert found["pending row"] == "`routes:ring_sample/slow/in_*`: IOPadIn left out of the slow library"
    assert all(values[0] != "in_victim" for values in table(text, "### Aligned deltas at slow")[1:])


@pytest.mark.parametrize(
    "skew_corners, message",
    [
        ("", "paths/typ/ring_sample.json: in_victim has a skew sweep, which the run plan does not schedule at typ"),
        ("typ,slow", "paths/slow/ring_sample.json: no victims/in_victim/skew"),
    ],
)
def test_a_skew_sweep_against_the_plan_stops_the_report(root, capsys, skew_corners, message):
    status, error = run(root, capsys, "--corners", CORNERS, "--skew-corners", skew_corners)
    assert status == 2 and message in error


# missing and garbled inputs


@pytest.mark.parametrize(
    "relative, writer",
    [
        ("routes/typ/ring_sample.json", "routes"),
        ("paths/slow/ring_sample.json", "simulate"),
        ("closed_form/typ/ring_sample.json", "closed-form"),
        ("closed_form/slow/ring_sample.check.json", "closed-form-check"),
        ("sta/slow/ring_sample.json", "sta"),
        ("sta/typ/ring_sample.check.json", "sta-check"),
    ],
)
def test_a_missing_source_file_stops_the_report_with_the_file_named(root, capsys, relative, writer):
    (root / "build" / relative).unlink()
    status, error = run(root, capsys)
    assert status == 2
    assert f"{root / 'build' / relative}; run ebbxt {writer} first" in error
    assert not (root / "build" / "report").exists() or not any((root / "build" / "report").iterdir())


def test_the_report_defaults_to_every_liberty_corner_and_the_study_corner(monkeypatch, tmp_path):
    seen = {}
    monkeypatch.setattr(report, "write", lambda config, path, corners, skew_corners, build: seen.update(corners=corners, skew=skew_corners) or [])
    assert cli.main(["report", "--project", str(ROOT), "--build", str(tmp_path)]) == 0
    assert seen == {"corners": ["typ", "slow", "fast", "subvt"], "skew": ["typ"]}


def test_the_default_corners_need_the_fast_files(root, capsys):
    status, error = run(root, capsys, "--skew-corners", "typ")
    assert status == 2 and f"{root / 'build' / 'routes' / 'fast' / 'ring_sample.json'}" in error


def test_an_old_report_is_removed_when_the_next_one_fails(root, capsys):
    assert run(root, capsys)[0] == 0
    (root / "build" / "paths" / "typ" / "ring_sample.json").write_text("{")
    assert run(root, capsys)[0] == 2
    assert sorted((root / "build" / "report").iterdir()) == []


def drop(keys):
    def change(content):
        for key in keys[:-1]:
            content = content[key]
        del content[keys[-1]]
    return change


def set_to(keys, value):
    def change(content):
        for key in keys[:-1]:
            content = content[key]
        content[keys[-1]] = value
    return change


def set_check(key, name, value, list_name="cases"):
    def change(content):
        check_entry(content, key, list_name)[name] = value
    return change


@pytest.mark.parametrize(
    "relative, change, message",
    [
        ("paths/typ/ring_sample.json", drop(["victims", "bus_left", "in_phase", "fall", "delta_ps"]), "no victims/bus_left/in_phase/fall/delta_ps"),
        ("paths/slow/ring_sample.json", set_to(["victims", "bus_left", "quiet", "rise", "delay_ns"], "n/a"), "victims/bus_left/quiet/rise/delay_ns is 'n/a', not a number"),
        ("paths/slow/ring_sample.json", set_to(["victims", "in_victim", "glitch", "victim_low", "run"], ""), "victims/in_victim/glitch/victim_low/run is '', not a run folder"),
        ("paths/typ/ring_sample.json", set_to(["victims", "bus_middle", "skew", "in_phase", "runs"], []), "victims/bus_middle/skew/in_phase/runs is [], not a list of run folders"),
        ("closed_form/slow/ring_sample.json", drop(["victims", "bus_right", "glitch", "victim_low", "aggressor_rise", "peak_v"]), "no victims/bus_right/glitch/victim_low/aggressor_rise/peak_v"),
        ("closed_form/typ/ring_sample.check.json", set_check("ring_sample/typ/bus_left/in_phase/rise", "claimed", "yes"), "ring_sample/typ/bus_left/in_phase/rise/claimed is 'yes', not true or false"),
        ("closed_form/typ/ring_sample.check.json", set_to(["cases"], {"a": 1}), "the closed-form check has no list 'cases' of keyed entries"),
        ("sta/slow/ring_sample.check.json", set_check("ring_sample/slow/bus_left/fall", "window_ps", [1.0], "paths"), "ring_sample/slow/bus_left/fall/window_ps is [1.0], not two numbers"),
        ("sta/typ/ring_sample.json", set_to(["paths", "in_victim", "cc2", "rise", "delay_ns"], None), "paths/in_victim/cc2/rise/delay_ns is None, not a number"),
        ("sta/typ/ring_sample.check.json", set_check("ring_sample/typ/bus_middle/rise", "passed", 1, "paths"), "ring_sample/typ/bus_middle/rise/passed is 1, not true or false"),
    ],
)
def test_a_missing_or_garbled_figure_stops_the_report_with_its_file_named(root, capsys, relative, change, message):
    rewrite(root, relative, change)
    status, error = run(root, capsys)
    assert status == 2
    assert message in error
    assert str(root / "build" / relative) in error


@pytest.mark.parametrize("text", ["{", "[]", "\xff"], ids=["cut", "list", "not text"])
def test_a_garbled_source_file_stops_the_report(root, capsys, text):
    path = root / "build" / "closed_form" / "slow" / "ring_sample.check.json"
    path.write_bytes(text.encode("latin-1"))
    status, error = run(root, capsys)
    assert status == 2 and str(path) in error


def test_a_check_missing_a_scheduled_case_stops_the_report(root, capsys):
    def remove(content):
        content["cases"] = [entry for entry in content["cases"] if entry["key"] != "ring_sample/slow/in_aggressor/out_of_phase/rise"]

    rewrite(root, "closed_form/slow/ring_sample.check.json", remove)
    status, error = run(root, capsys)
    assert status == 2 and "ring_sample.check.json: no ring_sample/slow/in_aggressor/out_of_phase/rise" in error


@pytest.mark.parametrize(
    "relative, key, name, list_name",
    [
        ("closed_form/typ/ring_sample.check.json", "ring_sample/typ/bus_left/out_of_phase/rise", "direct_delta_ps", "cases"),
        ("closed_form/slow/ring_sample.check.json", "ring_sample/slow/in_victim/victim_low/aggressor_fall", "closed_peak_mv", "cases"),
        ("sta/slow/ring_sample.check.json", "ring_sample/slow/bus_right/fall", "direct_ns", "paths"),
        ("sta/typ/ring_sample.check.json", "ring_sample/typ/in_aggressor/rise", "timed_ns", "paths"),
    ],
)
@pytest.mark.parametrize("step", [1e-6, -1e-6])
def test_a_check_file_from_another_run_stops_the_report(root, capsys, relative, key, name, list_name, step):
    def move(content):
        check_entry(content, key, list_name)[name] += step

    rewrite(root, relative, move)
    status, error = run(root, capsys)
    assert status == 2
    assert f"{key}/{name} is" in error and "run the check again" in error


# misses


def test_every_miss_comes_from_its_check_with_its_pending_row(written):
    root, text = written
    header, *rows = table(text, "## Misses")
    found = {(values[0], values[1]): dict(zip(header, values)) for values in rows}
    assert len(found) == len(rows) == 15
    pending = dict(line.split(None, 1) for line in (root / "signoff" / "pending").read_text().splitlines())

    closed = found[("closed-form delta", "ring_sample/slow/in_victim/in_phase/rise")]
    assert (closed["figures"], closed["error"], closed["bound"]) == ("closed form -36.83 ps, direct -34.44 ps", "-2.39 ps", "2.00 ps")
    row_key = "closed_form:ring_sample/slow/in_victim/in_phase/rise"
    assert closed["pending row"] == f"`{row_key}`: {pending[row_key]}"

    sign = found[("sign check", "ring_sample/slow/in_victim/out_of_phase/rise")]
    assert (sign["figures"], sign["error"], sign["bound"]) == ("out-of-phase delta +1.99 ps is not above +2 ps", "+1.99 ps (the direct delta)", "above +2 ps")
    assert sign["pending row"].startswith("`signs:ring_sample/slow/in_victim/out_of_phase/rise`: the aligned out-of-phase delta")

    path = found[("whole path", "ring_sample/typ/bus_middle/fall")]
    assert (path["figures"], path["error"], path["bound"]) == ("OpenSTA 276.20 ps, direct 246.66 ps", "+11.97%", "10%")
    assert {kind for kind, _ in found} == {"closed-form delta", "sign check", "whole path"}


def test_misses_of_routes_outside_the_route_set_are_left_to_their_own_report(root, capsys, tmp_path):
    # the bus routes alone, under the same name
    text = ROUTE_SET.read_text()
    kept = [part for part in text.split("\n\n") if "in_victim" not in part and "in_aggressor" not in part]
    subset = tmp_path / "bus" / ROUTE_SET.name
    subset.parent.mkdir()
    subset.write_text("\n\n".join(kept))
    assert cli.main(["report", str(subset), "--project", str(root), "--build", str(root / "build"), "--corners", CORNERS]) == 0
    header, *rows = table((root / "build" / "report" / f"{NAME}.md").read_text(), "## Misses")
    assert rows and all(values[1].split("/")[2].startswith("bus_") for values in rows)
    assert {values[0] for values in rows} == {"whole path"}


def test_a_glitch_miss_that_no_row_names_is_listed_as_such(root, capsys):
    key = "ring_sample/typ/bus_left/victim_low/aggressor_rise"
    rewrite(root, "closed_form/typ/ring_sample.check.json", lambda content: check_entry(content, key).update(claimed=False, glitch_error_mv=20.01))
    assert run(root, capsys)[0] == 0
    found = row((root / "build" / "report" / f"{NAME}.md").read_text(), "## Misses", "glitch peak", key)
    assert (found["error"], found["bound"], found["pending row"]) == ("+20.0 mV", "20 mV", "not named in signoff/pending")
    assert found["figures"] == "closed form 119.7 mV, direct 117.1 mV"


# the paper's figures


@pytest.mark.parametrize("errors", [[1.0, -3.0], [-3.0, 1.0]], ids=["least first", "largest first"])
def test_the_paper_figures_stand_beside_the_average_and_largest_error(errors):
    findings = SimpleNamespace(delay_errors={"in_phase": {"typ": errors}, "out_of_phase": {}})
    text = report.paper_part(findings)
    assert "| in-phase propagation delay (fast ramps) | 3.34% / 6.99% | 1.71% / 2.75% | 2.00% / 3.00% over 2 cases at typ |" in text
    assert "| out-of-phase propagation delay (fast ramps) | 3.44% / 6.15% | 2% / 3.91% | no case judged |" in text
    assert "| saturation-exit timing, out of phase | 4.257% / 9.827% | 4.613% / 7.662% | not computed by ebbxt |" in text
    assert "Dynamic Crosstalk Analysis in Coupled Interconnects for Ultra-Low Power Applications, Section 4 and Conclusions" in text
