from pathlib import Path

import pytest

from ebbxt import characterise, cli, project, sweep

ROOT = Path(__file__).parent.parent


def test_characterise_defaults_to_every_signed_off_cell_and_corner(monkeypatch, tmp_path):
    seen = {}

    def record(config, cells, corners, build, workers):
        seen.update(cells=cells, corners=corners)
        return []

    monkeypatch.setattr(characterise, "characterise", record)
    monkeypatch.setattr(characterise, "write_libraries", lambda *arguments: [])
    monkeypatch.setattr(characterise, "write_summary", lambda *arguments: None)
    monkeypatch.setattr(characterise, "compare_with_kit", lambda *arguments: [])
    assert cli.main(["characterise", "--project", str(ROOT), "--build", str(tmp_path)]) == 0
    config = project.load(ROOT)
    assert seen["cells"] == config.cells
    assert seen["corners"] == ["typ", "slow", "fast"]


def test_a_miss_not_on_the_pending_list_fails(monkeypatch, tmp_path, capsys):
    class Missed:
        miss = "interpolation between points still at 1.20 of the bound"

        class cell:
            name = "sg13g2_inv_8"

        class corner:
            name = "slow"

    monkeypatch.setattr(characterise, "characterise", lambda *arguments: [Missed()])
    monkeypatch.setattr(characterise, "write_libraries", lambda *arguments: [])
    monkeypatch.setattr(characterise, "write_summary", lambda *arguments: None)
    monkeypatch.setattr(characterise, "compare_with_kit", lambda *arguments: [])
    assert cli.main(["characterise", "--project", str(ROOT), "--build", str(tmp_path)]) == 1
    assert "NEW miss ebbxt:liberty:sg13g2_inv_8/slow/present" in capsys.readouterr().err


def test_an_unknown_corner_is_refused(capsys):
    assert cli.main(["characterise", "--project", str(ROOT), "--corners", "subvt"]) == 2
    assert "unknown corner 'subvt'" in capsys.readouterr().err


@pytest.mark.parametrize("median, status", [(24.99, 0), (25.01, 1)])
def test_a_kit_median_past_the_limit_fails(monkeypatch, tmp_path, capsys, median, status):
    result = {"library": "ebbxt_io_typ", "corner": "typ", "kit": "kit.lib", "entries": 42, "left_out": 0}
    monkeypatch.setattr(characterise, "characterise", lambda *arguments: [])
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


STEPS = ["characterise", "fit", "routes", "simulate", "signs", "closed_form", "closed_form_check"]


@pytest.mark.parametrize("failing, ran", [(None, STEPS), ("routes", STEPS[:3]), ("closed_form", STEPS[:6])])
def test_run_takes_the_steps_in_order_and_stops_at_a_failure(monkeypatch, tmp_path, failing, ran):
    seen = []
    for step in STEPS:
        monkeypatch.setattr(cli, f"run_{step}", lambda arguments, step=step: seen.append(step) or int(step == failing))
    assert cli.main(["run", "--project", str(ROOT), "--build", str(tmp_path)]) == int(failing is not None)
    assert seen == ran
