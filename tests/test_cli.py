import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from ebbxt import cells, characterise, cli, crosstalk, pairs, project, routes, routeset, sta, stack, stages, sweep
from ebbxt.kit import Corner
from tests.test_characterise import TABLES, fake_batch, side_target, stuck_in_probes, target, written_target

ROOT = Path(__file__).parent.parent
SLOW = Corner("slow", "ss", 1.08, 125, {"iovdd": 3.0})


def test_characterise_defaults_to_every_signed_off_cell_and_corner(monkeypatch, tmp_path):
    seen = {}

    def record(config, cells, corners, build, workers):
        seen.update(cells=cells, corners=corners)
        return []

    def study(config, cells, build, workers):
        seen.update(study=cells)
        return []

    monkeypatch.setattr(characterise, "characterise", record)
    monkeypatch.setattr(characterise, "study_targets", study)
    monkeypatch.setattr(characterise, "write_libraries", lambda *arguments: [])
    monkeypatch.setattr(characterise, "write_summary", lambda *arguments: None)
    monkeypatch.setattr(characterise, "compare_with_kit", lambda *arguments: [])
    assert cli.main(["characterise", "--project", str(ROOT), "--build", str(tmp_path)]) == 0
    config = project.load(ROOT)
    assert seen["cells"] == config.cells
    assert seen["corners"] == ["typ", "slow", "fast"]
    assert seen["study"] == ["sg13g2_inv_4", "sg13g2_inv_8", "sg13g2_buf_1"]


def test_an_io_cell_named_at_the_study_corner_is_refused(capsys, tmp_path):
    arguments = ["characterise", "--project", str(ROOT), "--build", str(tmp_path), "--cells", "sg13g2_inv_4,sg13g2_IOPadIn", "--corners", "subvt"]
    assert cli.main(arguments) == 2
    assert "sg13g2_IOPadIn cannot run at subvt: an I/O cell needs iovdd" in capsys.readouterr().err
    assert not (tmp_path / "stages").exists()


def test_an_io_cell_named_with_the_default_corners_is_left_out_of_the_study_corner_alone(monkeypatch, tmp_path, capsys):
    seen = {}
    monkeypatch.setattr(characterise, "characterise", lambda config, cells, corners, build, workers: seen.update(corners=corners) or [])
    monkeypatch.setattr(characterise, "study_targets", lambda config, cells, build, workers: seen.update(study=cells) or [])
    assert cli.main(["characterise", "--project", str(ROOT), "--build", str(tmp_path), "--cells", "sg13g2_IOPadIn"]) == 0
    assert seen == {"corners": ["typ", "slow", "fast"]}
    assert "no stage table at subvt for sg13g2_IOPadIn: an I/O cell needs iovdd" in capsys.readouterr().out


def test_a_study_cell_whose_probe_fails_fails_the_command(monkeypatch, tmp_path, capsys):
    failed = target(lambda s, l: 0.0, [0.0186, 0.0966], [0.001])
    failed.corner = project.STUDY
    failed.miss = "output not settled within 2048 ns of the input edge at the largest load"
    monkeypatch.setattr(characterise, "study_targets", lambda *arguments: [failed])
    arguments = ["characterise", "--project", str(ROOT), "--build", str(tmp_path), "--cells", "sg13g2_inv_4", "--corners", "subvt"]
    assert cli.main(arguments) == 1
    assert f"FAIL stage table of sg13g2_inv_4 at subvt: {failed.miss}" in capsys.readouterr().err
    assert not stages.table_path(tmp_path, "subvt", "sg13g2_inv_4").exists()


def test_a_miss_not_on_the_pending_list_fails(monkeypatch, tmp_path, capsys):
    missed = target(lambda s, l: 0.0, [0.0186, 0.0966], [0.001, 0.0936])
    missed.cell = cells.describe("ihp-sg13g2", "sg13g2_inv_8", SLOW)
    missed.corner = SLOW
    missed.miss = "interpolation between points still at 1.20 of the bound"

    monkeypatch.setattr(characterise, "characterise", lambda *arguments: [missed])
    monkeypatch.setattr(characterise, "study_targets", lambda *arguments: [])
    monkeypatch.setattr(characterise, "write_libraries", lambda *arguments: [])
    monkeypatch.setattr(characterise, "write_summary", lambda *arguments: None)
    monkeypatch.setattr(characterise, "compare_with_kit", lambda *arguments: [])
    assert cli.main(["characterise", "--project", str(ROOT), "--build", str(tmp_path)]) == 1
    assert "NEW miss ebbxt:liberty:sg13g2_inv_8/slow/present" in capsys.readouterr().err


def test_a_two_input_cell_is_one_miss_that_names_each_missed_arc(monkeypatch, tmp_path, capsys):
    arcs = [side_target("sg13g2_nand2_1", pin) for pin in ("A", "B")]
    arcs[0].miss = "sg13g2_nand2_1/typ/A/probe_0: the output never left its rail"
    arcs[1].miss = "interpolation between points still at 1.20 of the bound"
    monkeypatch.setattr(characterise, "characterise", lambda *arguments: arcs)
    monkeypatch.setattr(characterise, "study_targets", lambda *arguments: [])
    monkeypatch.setattr(characterise, "write_libraries", lambda *arguments: [])
    monkeypatch.setattr(characterise, "write_summary", lambda *arguments: None)
    monkeypatch.setattr(characterise, "compare_with_kit", lambda *arguments: [])
    assert cli.main(["characterise", "--project", str(ROOT), "--build", str(tmp_path)]) == 1
    [line] = [line for line in capsys.readouterr().err.splitlines() if "miss" in line]
    assert line == (
        "NEW miss ebbxt:liberty:sg13g2_nand2_1/typ/present: arc from A: sg13g2_nand2_1/typ/A/probe_0: the output never "
        "left its rail; arc from B: interpolation between points still at 1.20 of the bound"
    )


def test_a_cell_whose_probe_output_stays_on_its_rail_is_a_new_miss_and_the_other_cell_is_written(monkeypatch, tmp_path, capsys):
    def measure_run(arc, plots):
        figures = {"rise_capacitance": 0.0126, "fall_capacitance": 0.0124}
        return {(arc.slew, load): {**{name: 0.01 + arc.slew + load for name in TABLES}, **figures} for load in arc.loads}

    monkeypatch.setattr(characterise, "run_batch", stuck_in_probes(fake_batch(0.0), "sg13g2_inv_8", 0, 0.0))
    monkeypatch.setattr(characterise, "measure_run", measure_run)
    monkeypatch.setattr(stages, "write_tables", lambda *arguments: [])
    cells = "sg13g2_inv_8,sg13g2_inv_4"
    assert cli.main(["characterise", "--project", str(ROOT), "--build", str(tmp_path), "--cells", cells, "--corners", "typ"]) == 1
    miss = "NEW miss ebbxt:liberty:sg13g2_inv_8/typ/present: sg13g2_inv_8/typ/probe_0: the output never left its rail"
    assert miss in capsys.readouterr().err
    text = (tmp_path / "lib" / "typ" / "ebbxt_core_typ.lib").read_text()
    assert "cell (sg13g2_inv_4)" in text and "sg13g2_inv_8" not in text
    summary = json.loads((tmp_path / "lib" / "typ" / "characterisation.json").read_text())
    assert summary["sg13g2_inv_4/typ"]["written"] and not summary["sg13g2_inv_8/typ"]["written"]


def test_an_unknown_corner_is_refused(capsys):
    assert cli.main(["characterise", "--project", str(ROOT), "--corners", "nokit"]) == 2
    assert "unknown corner 'nokit'; the corners are typ, slow, fast, subvt" in capsys.readouterr().err


@pytest.mark.parametrize("median, status", [(24.99, 0), (25.01, 1)])
def test_a_kit_median_past_the_limit_fails(monkeypatch, tmp_path, capsys, median, status):
    result = {"library": "ebbxt_io_typ", "corner": "typ", "kit": "kit.lib", "entries": 42, "left_out": 0}
    monkeypatch.setattr(characterise, "characterise", lambda *arguments: [])
    monkeypatch.setattr(characterise, "study_targets", lambda *arguments: [])
    monkeypatch.setattr(characterise, "write_libraries", lambda *arguments: [])
    monkeypatch.setattr(characterise, "write_summary", lambda *arguments: None)
    monkeypatch.setattr(
        characterise, "compare_with_kit", lambda *arguments: [dict(result, median_error_pct=median, limit_pct=25.0)]
    )
    assert cli.main(["characterise", "--project", str(ROOT), "--build", str(tmp_path)]) == status
    output = capsys.readouterr()
    assert ("FAIL ebbxt_io_typ" in output.err) == bool(status)


def test_fit_defaults_to_every_liberty_corner_and_the_subvt_study(monkeypatch, tmp_path):
    seen = {}

    def record(config, build, corners, workers):
        seen["corners"] = corners
        return []

    monkeypatch.setattr(sweep, "fit_devices", record)
    assert cli.main(["fit", "--project", str(ROOT), "--build", str(tmp_path)]) == 0
    assert seen["corners"] == ["typ", "slow", "fast", "subvt"]


HANDLERS = ["characterise", "fit", "routes", "simulate", "signs", "closed_form", "closed_form_check", "sta", "sta_check", "map", "extracted", "variation", "report"]
# each step of ebbxt run by its printed name, with the handler it calls
STEPS = [
    *[(name.replace("_", "-"), name) for name in HANDLERS[:-1]],
    *[(f"study {name.replace('_', '-')}", name) for name in ("routes", "simulate", "signs", "closed_form", "closed_form_check")],
    ("report", "report"),
]
LABELS = [label for label, _ in STEPS]


def record_steps(monkeypatch, seen: list, failing: str | None = None):
    # tell a study step from its Liberty namesake by its route set
    def handler(arguments, name):
        label = f"study {name.replace('_', '-')}" if arguments.route_set == cli.STUDY_ROUTE_SET else name.replace("_", "-")
        seen.append((label, arguments))
        return int(label == failing)

    for name in HANDLERS:
        monkeypatch.setattr(cli, f"run_{name}", lambda arguments, name=name: handler(arguments, name))


@pytest.mark.parametrize(
    "failing, ran",
    [(None, LABELS), ("routes", LABELS[:3]), ("closed-form", LABELS[:6]), ("sta-check", LABELS[:9]), ("study simulate", LABELS[:14])],
)
def test_run_takes_the_steps_in_order_and_stops_at_a_failure(monkeypatch, tmp_path, failing, ran):
    seen = []
    record_steps(monkeypatch, seen, failing)
    assert cli.main(["run", "--project", str(ROOT), "--build", str(tmp_path)]) == int(failing is not None)
    assert [label for label, _ in seen] == ran


def test_run_takes_the_study_corner_into_the_cells_and_fits_and_runs_the_study_route_set_there(monkeypatch, tmp_path):
    seen = []
    record_steps(monkeypatch, seen)
    assert cli.main(["run", "--project", str(ROOT), "--build", str(tmp_path), "--corners", "typ"]) == 0
    steps = dict(seen)
    assert steps["characterise"].corners == steps["fit"].corners == ["typ", "subvt"]
    for label in LABELS[12:17]:
        assert (steps[label].route_set, steps[label].corners) == (cli.STUDY_ROUTE_SET, ["subvt"])
    assert steps["study simulate"].skew_corners == ""


def test_run_without_a_study_route_set_leaves_the_study_corner_out(monkeypatch, tmp_path):
    seen = []
    record_steps(monkeypatch, seen)
    assert cli.main(["run", "--project", str(ROOT), "--build", str(tmp_path), "--study", ""]) == 0
    assert [label for label, _ in seen] == LABELS[:12] + ["report"]
    assert dict(seen)["characterise"].corners == ["typ", "slow", "fast"]


def test_run_refuses_the_study_corner_among_its_liberty_corners(monkeypatch, tmp_path, capsys):
    seen = []
    record_steps(monkeypatch, seen)
    assert cli.main(["run", "--project", str(ROOT), "--build", str(tmp_path), "--corners", "typ,subvt"]) == 2
    assert "unknown corner 'subvt'" in capsys.readouterr().err and not seen


@pytest.mark.parametrize("options, corners, skew_corners", [([], None, "typ"), (["--corners", "typ,slow", "--skew-corners", ""], ["typ", "slow"], "")])
def test_run_gives_the_report_the_corners_and_skew_corners_of_the_pair_runs(monkeypatch, tmp_path, options, corners, skew_corners):
    seen = []
    record_steps(monkeypatch, seen)
    assert cli.main(["run", "--project", str(ROOT), "--build", str(tmp_path), *options]) == 0
    steps = dict(seen)
    for step in ("simulate", "report"):
        assert (steps[step].corners, steps[step].skew_corners, steps[step].route_set) == (corners, skew_corners, cli.ROUTE_SET)


@pytest.mark.parametrize("failing, ran", [(None, LABELS), ("signs", LABELS[:5]), ("characterise", LABELS[:1]), ("study signs", LABELS[:15])])
@pytest.mark.parametrize("raises", [False, True], ids=["status", "error"])
def test_run_prints_each_step_time_up_to_a_failure(monkeypatch, tmp_path, capsys, failing, ran, raises):
    seconds = dict(zip(LABELS, [812, 3, 40, 1500, 1, 2, 5, 4, 1, 2, 160, 148, 6, 9, 7, 8, 11, 3]))
    cpu = dict(zip(LABELS, [1610, 6, 0, 2980, 0, 0, 0, 3, 0, 0, 300, 287, 0, 17, 0, 0, 0, 0]))
    # the whole command's start and end, each step's in between
    moments = [(100.0, 7.0)] + [moment for name in LABELS for moment in ((100.0, 7.0), (100.0 + seconds[name], 7.0 + cpu[name]))]
    clock = iter(moments + [(100.0, 7.0)] * 2)
    monkeypatch.setattr(cli, "spent", lambda: next(clock))

    def step(arguments, name):
        label = f"study {name.replace('_', '-')}" if arguments.route_set == cli.STUDY_ROUTE_SET else name.replace("_", "-")
        if label == failing and raises:
            raise crosstalk.ClosedFormError(f"{label} failed")
        return int(label == failing)

    for name in HANDLERS:
        monkeypatch.setattr(cli, f"run_{name}", lambda arguments, name=name: step(arguments, name))
    status = cli.main(["run", "--project", str(ROOT), "--build", str(tmp_path)])
    assert status == (0 if failing is None else 2 if raises else 1)
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("ebbxt run:")]
    assert lines == [f"ebbxt run: {name} took {seconds[name]} s, ngspice CPU {cpu[name]} s" for name in ran]


def test_a_command_counts_the_cpu_time_of_its_child_processes(capsys):
    # a child that spends a known CPU time, read back from its own process clock
    started = cli.spent()
    child = subprocess.run(
        [sys.executable, "-c", "import time\nwhile time.process_time() < 0.3: pass\nprint(time.process_time())"],
        capture_output=True, text=True, check=True,
    )
    own = float(child.stdout)
    wall, cpu = (now - then for now, then in zip(cli.spent(), started))
    assert own <= cpu < own + 0.3
    assert wall >= cpu - 0.05
    line = cli.cost_line("ebbxt fit", started)
    assert re.fullmatch(r"ebbxt fit took \d+ s, ngspice CPU \d+ s", line)


def test_a_lone_command_prints_its_cost_even_when_it_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(cli, "run_fit", lambda arguments: 1)
    assert cli.main(["fit", "--project", str(ROOT), "--build", str(tmp_path)]) == 1
    assert re.fullmatch(r"ebbxt fit took \d+ s, ngspice CPU \d+ s", capsys.readouterr().out.strip())


def closed_form_case(key: str, error: float, claimed: bool) -> dict:
    return {
        "key": key, "case": key.split("/")[3], "delay_error_ps": error, "transition_error_ps": 0.0,
        "closed_delta_ps": 10.0 + error, "direct_delta_ps": 10.0, "delta_error_ps": error, "bound_ps": 2.0, "claimed": claimed,
    }


def project_with(tmp_path, rows: list[str]) -> Path:
    (tmp_path / "signoff").mkdir()
    for name in ("ebbxt.toml", "ebbxt.limits.toml"):
        (tmp_path / "signoff" / name).write_text((ROOT / "signoff" / name).read_text())
    (tmp_path / "signoff" / "pending").write_text("".join(f"{row}  a reason\n" for row in rows))
    return tmp_path


def ran(corners: list[str], keys: list[str]) -> list[str]:
    return [key for key in keys if key.split("/")[1] in corners]


def fake_closed_form_check(monkeypatch, misses: list[str]):
    def check(config, name, corners, build):
        found = [closed_form_case(key, 3.5, False) for key in ran(corners, misses)]
        found += [closed_form_case(f"{name}/{corner}/a/in_phase/fall", -1.0, True) for corner in corners]
        return found, []

    monkeypatch.setattr(crosstalk, "check", check)


def fake_signs(monkeypatch, misses: list[str]):
    def check(path, corners, build, metal):
        return 8 * len(corners), [(key, "out-of-phase delta +1.99 ps is not above +2 ps") for key in ran(corners, misses)], []

    monkeypatch.setattr(stack, "kit_stack", lambda kit: None)
    monkeypatch.setattr(pairs, "sign_check", check)


def fake_routes(monkeypatch, misses: list[str]):
    def write(config, path, corners, build):
        return [], {key: "sg13g2_IOPadOut16mA not in this corner's libraries" for key in ran(corners, misses)}

    monkeypatch.setattr(routes, "write_networks", write)


def timed_path(key: str, passed: bool) -> dict:
    return {
        "key": key, "timed_ns": 0.165 if passed else 0.2, "direct_ns": 0.15, "error_pct": 10.0 if passed else 33.3,
        "grounded_ns": 0.16, "tool_error_pct": 3.1 if passed else 25.0,
        "passed": passed, "window_ps": [-10.0, 10.0], "direct_deltas_ps": [-5.0, 5.0], "outside_window": False,
    }


def hand_figure(key: str, passed: bool) -> dict:
    return {"key": key, "written": 36.5 if passed else 0.0365, "hand": 36.52, "error_pct": 0.0 if passed else -99.9, "passed": passed}


def fake_sta_check(monkeypatch, misses: list[str], hand_passes: bool = True):
    def check(routes_read, name, corners, build):
        found = [timed_path(key, False) for key in ran(corners, misses)]
        found += [timed_path(f"{name}/{corner}/a/fall", True) for corner in corners]
        return found, [hand_figure(f"{name}/{corner}/a/coupling_ff/b", hand_passes) for corner in corners]

    monkeypatch.setattr(stack, "kit_stack", lambda kit: None)
    monkeypatch.setattr(routeset, "read", lambda path, metal: None)
    monkeypatch.setattr(sta, "check", check)


# per command: its fake, a miss at slow, a row with nothing under it at typ, and what a new miss prints
COMMANDS = {
    "closed-form-check": (
        fake_closed_form_check, "closed_form:ring_sample/slow/a/out_of_phase/rise", "closed_form:ring_sample/typ/a/in_phase/fall",
        "NEW miss closed_form:ring_sample/slow/a/out_of_phase/rise",
    ),
    "signs": (
        fake_signs, "signs:ring_sample/slow/in_victim/out_of_phase/rise", "signs:ring_sample/typ/in_victim/in_phase/rise",
        "sign check failed: signs:ring_sample/slow/in_victim/out_of_phase/rise",
    ),
    "routes": (
        fake_routes, "routes:ring_sample/slow/out_victim", "routes:ring_sample/typ/in_victim",
        "NEW route left out routes:ring_sample/slow/out_victim",
    ),
    "sta-check": (
        fake_sta_check, "sta:ring_sample/slow/bus_middle/rise", "sta:ring_sample/typ/bus_left/fall",
        "NEW miss sta:ring_sample/slow/bus_middle/rise",
    ),
}
EVERY = "typ,slow,fast"


def at_every_corner(key: str) -> str:
    return key.replace("/slow/", "/*/").replace("/typ/", "/*/")


@pytest.mark.parametrize("command", COMMANDS)
@pytest.mark.parametrize(
    "rows, corners, status, stale",
    [
        (["miss"], EVERY, 0, None),
        ([], EVERY, 1, None),
        (["miss", "other"], EVERY, 1, "other"),
        (["miss", "other"], "slow,fast", 0, None),
        (["every miss"], EVERY, 0, None),
        (["every miss", "every other"], EVERY, 1, "every other"),
        (["every miss", "every other"], "typ,fast", 0, None),
        (["every other"], "typ,fast", 0, None),
    ],
    ids=[
        "listed", "new", "stale", "stale-corner-not-run", "wildcard", "wildcard-stale", "wildcard-corner-not-run",
        "wildcard-alone-corner-not-run",
    ],
)
def test_a_new_miss_and_a_stale_row_fail(monkeypatch, tmp_path, capsys, command, rows, corners, status, stale):
    fake, miss, other, new = COMMANDS[command]
    keys = {"miss": miss, "other": other, "every miss": at_every_corner(miss), "every other": at_every_corner(other)}
    fake(monkeypatch, [miss.split(":", 1)[1]])
    root = project_with(tmp_path, [keys[row] for row in rows])
    assert cli.main([command, "--project", str(root), "--build", str(tmp_path / "build"), "--corners", corners]) == status
    output = capsys.readouterr()
    assert (new in output.err) == (not rows)
    if stale is None:
        assert "is listed in signoff/pending but" not in output.err
    else:
        assert f"{keys[stale]} is listed in signoff/pending but no" in output.err


@pytest.mark.parametrize("command", COMMANDS)
def test_rows_of_another_route_set_are_left_alone(monkeypatch, tmp_path, capsys, command):
    fake, miss, other, _ = COMMANDS[command]
    kind = miss.split(":", 1)[0]
    fake(monkeypatch, [miss.split(":", 1)[1]])
    rows = [miss, other.replace("ring_sample/", "ring_large/"), other.replace("ring_sample/", "ring_l*/"), f"{kind}:*"]
    root = project_with(tmp_path, rows)
    assert cli.main([command, "--project", str(root), "--build", str(tmp_path / "build"), "--corners", EVERY]) == 0
    assert "is listed in signoff/pending but" not in capsys.readouterr().err


def test_a_corner_without_pair_results_fails_even_when_listed_and_leaves_its_rows_unjudged(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(stack, "kit_stack", lambda kit: None)
    monkeypatch.setattr(pairs, "sign_check", lambda *arguments: (16, [], ["ring_sample/fast: no pair results in build/paths/fast"]))
    rows = ["signs:ring_sample/fast", "signs:ring_sample/*", "signs:ring_sample/fast/in_victim/out_of_phase/rise"]
    root = project_with(tmp_path, rows)
    assert cli.main(["signs", "--project", str(root), "--build", str(tmp_path / "build"), "--corners", EVERY]) == 1
    output = capsys.readouterr()
    assert "sign check failed: ring_sample/fast: no pair results" in output.err
    assert "is listed in signoff/pending but" not in output.err
    assert "sign check passed" not in output.out


@pytest.mark.parametrize("errors, worst", [((-1.0, 1.5), "+1.50"), ((1.5, -1.0), "+1.50"), ((-1.75, 1.5), "-1.75"), ((1.5, -1.75), "-1.75")])
def test_the_closed_form_check_prints_the_largest_claimed_error(monkeypatch, tmp_path, capsys, errors, worst):
    compared = [
        closed_form_case("ring_sample/typ/a/out_of_phase/rise", 3.5, False),
        closed_form_case("ring_sample/typ/a/in_phase/fall", errors[0], True),
        closed_form_case("ring_sample/typ/a/in_phase/rise", errors[1], True),
    ]
    monkeypatch.setattr(crosstalk, "check", lambda *arguments: (compared, []))
    root = project_with(tmp_path, ["closed_form:ring_sample/typ/a/out_of_phase/rise"])
    assert cli.main(["closed-form-check", "--project", str(root), "--corners", "typ"]) == 0
    output = capsys.readouterr()
    assert "listed miss closed_form:ring_sample/typ/a/out_of_phase/rise" in output.err
    assert f"closed-form check at typ: 2 of 3 cases claimed; worst claimed delta error {worst} ps" in output.out


def glitch_case(key: str, error: float, claimed: bool) -> dict:
    return {
        "key": key, "case": "glitch", "closed_peak_mv": 150.0 + error, "direct_peak_mv": 150.0, "glitch_error_mv": error,
        "bound_mv": 20.0, "claimed": claimed,
    }


def test_the_closed_form_check_prints_glitch_misses_and_their_worst_claimed_peak(monkeypatch, tmp_path, capsys):
    compared = [
        closed_form_case("ring_sample/typ/a/in_phase/fall", 1.0, True),
        glitch_case("ring_sample/typ/a/victim_low/aggressor_rise", 22.6, False),
        glitch_case("ring_sample/typ/a/victim_low/aggressor_fall", -7.25, True),
        glitch_case("ring_sample/typ/a/victim_high/aggressor_rise", 4.0, True),
    ]
    monkeypatch.setattr(crosstalk, "check", lambda *arguments: (compared, []))
    root = project_with(tmp_path, [])
    assert cli.main(["closed-form-check", "--project", str(root), "--corners", "typ"]) == 1
    output = capsys.readouterr()
    assert (
        "NEW miss closed_form:ring_sample/typ/a/victim_low/aggressor_rise: closed-form peak 172.6 mV, direct 150.0 mV, "
        "error +22.6 mV over a bound of 20 mV"
    ) in output.err
    assert "closed-form check at typ: 1 of 1 cases claimed" in output.out
    assert "closed-form check at typ: 2 of 3 glitch peaks claimed; worst claimed peak error -7.2 mV" in output.out


def test_a_spef_that_misses_its_hand_figures_fails(monkeypatch, tmp_path, capsys):
    fake_sta_check(monkeypatch, [], hand_passes=False)
    root = project_with(tmp_path, [])
    assert cli.main(["sta-check", "--project", str(root), "--build", str(tmp_path / "build"), "--corners", "typ"]) == 1
    output = capsys.readouterr()
    assert "SPEF hand check failed: ring_sample/typ/a/coupling_ff/b: written 0.0365, hand 36.52" in output.err
    assert "static timing check passed" not in output.out


def plain_outputs(build: Path) -> dict[Path, bytes]:
    # a plain build of sg13g2_inv_4 at typ with its summary, comparison and stage file
    done = written_target()
    done.done = True
    [library] = characterise.write_libraries(project.load(ROOT), [done], build)
    paths = [library, build / "lib" / "typ" / "characterisation.json", build / "lib" / "typ" / "kit_comparison.json", stages.table_path(build, "typ", "sg13g2_inv_4")]
    for path in paths[1:]:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text('{"plain": true}\n')
    return {path: path.read_bytes() for path in paths}


def extracted_run(monkeypatch, targets):
    monkeypatch.setattr(characterise, "characterise", lambda *arguments: targets)
    monkeypatch.setattr(stages, "write_tables", lambda *arguments: pytest.fail("stage tables written from the extracted netlist"))
    monkeypatch.setattr(characterise, "compare_with_kit", lambda *arguments: pytest.fail("the plain comparison ran on the extracted library"))


def test_the_extracted_library_is_written_beside_the_plain_build_and_leaves_it_alone(monkeypatch, tmp_path, capsys):
    before = plain_outputs(tmp_path)
    done = written_target()
    done.done = True
    extracted_run(monkeypatch, [done])
    command = ["characterise", "--extracted", "--project", str(ROOT), "--build", str(tmp_path), "--cells", "sg13g2_inv_4", "--corners", "typ"]
    assert cli.main(command) == 0
    assert {path: path.read_bytes() for path in before} == before
    folder = tmp_path / "lib" / "extracted" / "typ"
    assert sorted(path.name for path in folder.iterdir()) == ["characterisation.json", "ebbxt_core_extracted_typ.lib", "kit_comparison.csv", "kit_comparison.json"]
    result = json.loads((folder / "kit_comparison.json").read_text())
    assert (result["library"], result["plain_library"], result["kit"]) == ("ebbxt_core_extracted_typ", "ebbxt_core_typ", "sg13g2_stdcell_typ_1p20V_25C.lib")
    # the same tables on both sides, so no difference
    row = result["medians"]["cells"]["sg13g2_inv_4"]
    assert row["difference_pct"] == 0 and row["plain_pct"] == row["extracted_pct"] > 0
    assert "kit median error of ebbxt_core_extracted_typ at typ, sg13g2_inv_4: extracted" in capsys.readouterr().out


def test_an_extracted_build_without_its_plain_library_fails_and_keeps_nothing(monkeypatch, tmp_path, capsys):
    done = written_target()
    done.done = True
    extracted_run(monkeypatch, [done])
    command = ["characterise", "--extracted", "--project", str(ROOT), "--build", str(tmp_path), "--cells", "sg13g2_inv_4", "--corners", "typ"]
    assert cli.main(command) == 2
    assert f"the plain library {tmp_path / 'lib' / 'typ' / 'ebbxt_core_typ.lib'} is missing" in capsys.readouterr().err
    assert list((tmp_path / "lib" / "extracted" / "typ").iterdir()) == []


def test_an_extracted_miss_is_named_under_the_extracted_configuration(monkeypatch, tmp_path, capsys):
    missed = written_target()
    missed.miss = "interpolation between points still at 1.20 of the bound"
    extracted_run(monkeypatch, [missed])
    command = ["characterise", "--extracted", "--project", str(ROOT), "--build", str(tmp_path), "--cells", "sg13g2_inv_4", "--corners", "typ"]
    assert cli.main(command) == 1
    assert "NEW miss ebbxt_extracted:liberty:sg13g2_inv_4/typ/present" in capsys.readouterr().err


def fake_extract(monkeypatch, status):
    calls = []

    def run(command, cwd):
        calls.append((command, cwd))
        if status is None:
            raise FileNotFoundError(command[0])
        return subprocess.CompletedProcess(command, status)

    monkeypatch.setattr(cli.subprocess, "run", run)
    return calls


def test_the_extracted_command_extracts_each_cell_and_characterises_its_extraction(monkeypatch, tmp_path):
    calls = fake_extract(monkeypatch, 0)
    seen = {}
    monkeypatch.setattr(cli, "run_characterise", lambda arguments: seen.update(vars(arguments)) or 0)
    assert cli.main(["extracted", "--project", str(ROOT), "--build", str(tmp_path), "--corners", "typ,fast"]) == 0
    cells = project.load(ROOT, project.EXTRACTED_CONFIGURATION).cells
    assert calls == [(["signoff", "extract", "signoff/ebbxt_extracted.toml", *cells], str(ROOT))]
    assert (seen["extracted"], seen["cells"], seen["corners"]) == (True, cells, ["typ", "fast"])


@pytest.mark.parametrize("status, code, message", [(1, 1, "extraction failed: signoff extract signoff/ebbxt_extracted.toml sg13g2_inv_4 exited with 1"), (None, 2, "signoff is not on PATH")])
def test_a_failed_extraction_characterises_nothing(monkeypatch, tmp_path, capsys, status, code, message):
    fake_extract(monkeypatch, status)
    monkeypatch.setattr(cli, "run_characterise", lambda arguments: pytest.fail("characterised without an extraction"))
    assert cli.main(["extracted", "--project", str(ROOT), "--build", str(tmp_path), "--cells", "sg13g2_inv_4"]) == code
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("corners, extracted", [([], ["typ"]), (["--corners", "slow,typ"], ["typ"]), (["--corners", "slow"], None)])
def test_the_run_extracts_and_characterises_sg13g2_inv_4_at_typ_before_the_report(monkeypatch, tmp_path, capsys, corners, extracted):
    calls = fake_extract(monkeypatch, 0)
    seen = []
    for step in HANDLERS:
        if step != "extracted":
            monkeypatch.setattr(cli, f"run_{step}", lambda arguments, step=step: seen.append((step, arguments)) or 0)
    assert cli.main(["run", "--project", str(ROOT), "--build", str(tmp_path), "--study", "", *corners]) == 0
    characterised = [arguments for step, arguments in seen if step == "characterise"]
    liberty = corners[1].split(",") if corners else ["typ", "slow", "fast"]
    assert not getattr(characterised[0], "extracted", False) and characterised[0].corners == liberty
    if extracted is None:
        assert calls == [] and len(characterised) == 1
        assert "nothing extracted: the run's corners hold none of typ" in capsys.readouterr().out
        return
    assert calls == [(["signoff", "extract", "signoff/ebbxt_extracted.toml", "sg13g2_inv_4"], str(ROOT))]
    assert (characterised[1].extracted, characterised[1].cells, characterised[1].corners) == (True, ["sg13g2_inv_4"], extracted)
    assert [step for step, _ in seen][-3:] == ["characterise", "variation", "report"]


def test_run_leaves_out_the_variation_sample_when_its_corners_are_not_run(monkeypatch, tmp_path, capsys):
    seen = []
    for step in HANDLERS:
        monkeypatch.setattr(cli, f"run_{step}", lambda arguments, step=step: seen.append((step, arguments.corners)) or 0)
    assert cli.main(["run", "--project", str(ROOT), "--build", str(tmp_path), "--corners", "slow,fast"]) == 0
    assert "variation" not in [step for step, _ in seen]
    assert "variation is not run, because its sample's corners are not among slow, fast" in capsys.readouterr().out
    seen.clear()
    assert cli.main(["run", "--project", str(ROOT), "--build", str(tmp_path), "--corners", "slow,typ"]) == 0
    assert ("variation", ["typ"]) in seen


def fake_variation(monkeypatch, miss):
    result = {"cell": "sg13g2_inv_4", "corner": "typ", "miss": miss, "comparisons": [], "multiple": 3.42}
    monkeypatch.setattr(cli.variation, "draw_check", lambda config, corner, seed, build: {"runs": {}})
    monkeypatch.setattr(cli.variation, "pocv", lambda config, plan, build, workers: [result])
    monkeypatch.setattr(cli.pocv_timing, "check", lambda config, build, corners: [{"corner": "typ", "figures": [], "paths": {}}])


def test_a_pocv_miss_not_on_the_pending_list_fails_the_variation_step(monkeypatch, tmp_path, capsys):
    fake_variation(monkeypatch, "3 of 16 sigmas differ from the second Monte Carlo past the bound")
    assert cli.main(["variation", "--project", str(ROOT), "--build", str(tmp_path)]) == 1
    errors = capsys.readouterr().err
    assert "NEW miss variation:pocv:sg13g2_inv_4/typ: 3 of 16 sigmas" in errors
    assert "POCV hand check failed: OpenSTA gave no figure at typ" in errors


def test_a_pocv_library_that_opensta_reads_off_its_hand_figures_fails_the_variation_step(monkeypatch, tmp_path, capsys):
    fake_variation(monkeypatch, None)
    monkeypatch.setattr(cli.pocv_timing, "check", lambda config, build, corners: [])
    monkeypatch.setattr(cli.variation, "pocv", lambda config, plan, build, workers: [])
    assert cli.main(["variation", "--project", str(ROOT), "--build", str(tmp_path)]) == 1
    assert "POCV hand check failed: no corner has a POCV library to read" in capsys.readouterr().err


def test_variation_refuses_a_cell_outside_its_plan(capsys, tmp_path):
    assert cli.main(["variation", "--project", str(ROOT), "--build", str(tmp_path), "--cells", "sg13g2_buf_1"]) == 2
    assert "cell sg13g2_buf_1 is not in the sample plan" in capsys.readouterr().err


def test_an_aocv_miss_not_on_the_pending_list_fails_the_aocv_check(monkeypatch, tmp_path, capsys):
    result = {"cell": "sg13g2_buf_1", "corner": "slow", "miss": "1 of 6 played-back derates differ from the table past the bound"}
    monkeypatch.setattr(cli.aocv, "rejudge", lambda build, corners: [result])
    assert cli.main(["aocv-check", "--project", str(ROOT), "--build", str(tmp_path), "--corners", "slow"]) == 1
    assert "NEW miss variation:aocv:sg13g2_buf_1/slow: 1 of 6" in capsys.readouterr().err
