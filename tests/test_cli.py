from pathlib import Path

import pytest

from ebbxt import characterise, cli, crosstalk, project, sweep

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


def closed_form_case(key: str, error: float, claimed: bool) -> dict:
    return {
        "key": key, "case": key.split("/")[3], "delay_error_ps": error, "transition_error_ps": 0.0,
        "closed_delta_ps": 10.0 + error, "direct_delta_ps": 10.0, "delta_error_ps": error, "bound_ps": 2.0, "claimed": claimed,
    }


@pytest.mark.parametrize(
    "rows, status, says",
    [
        ("closed_form:ring_sample/typ/a/out_of_phase/rise  listed\n", 0, "listed miss closed_form:ring_sample/typ/a/out_of_phase/rise"),
        ("", 1, "NEW miss closed_form:ring_sample/typ/a/out_of_phase/rise"),
        (
            "closed_form:ring_sample/typ/a/out_of_phase/rise  listed\nclosed_form:ring_sample/typ/a/in_phase/fall  no longer misses\n",
            1, "closed_form:ring_sample/typ/a/in_phase/fall is listed in signoff/pending but no case under it misses",
        ),
    ],
    ids=["listed", "new", "stale"],
)
def test_the_closed_form_check_fails_on_a_new_miss_and_a_stale_row(monkeypatch, tmp_path, capsys, rows, status, says):
    (tmp_path / "signoff").mkdir()
    for name in ("ebbxt.toml", "ebbxt.limits.toml"):
        (tmp_path / "signoff" / name).write_text((ROOT / "signoff" / name).read_text())
    (tmp_path / "signoff" / "pending").write_text(rows)
    compared = [
        closed_form_case("ring_sample/typ/a/out_of_phase/rise", 3.5, False),
        closed_form_case("ring_sample/typ/a/in_phase/fall", -1.0, True),
        closed_form_case("ring_sample/typ/a/in_phase/rise", 1.5, True),
    ]
    monkeypatch.setattr(crosstalk, "check", lambda *arguments: (compared, []))
    assert cli.main(["closed-form-check", "--project", str(tmp_path), "--corners", "typ"]) == status
    output = capsys.readouterr()
    assert says in output.err
    assert "closed-form check at typ: 2 of 3 cases claimed; worst claimed delta error +1.50 ps" in output.out
