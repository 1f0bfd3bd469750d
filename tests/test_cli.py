from pathlib import Path

from ebbxt import characterise, cli, project

ROOT = Path(__file__).parent.parent


def test_characterise_defaults_to_every_signed_off_cell_and_corner(monkeypatch, tmp_path):
    seen = {}

    def record(config, cells, corners, build, workers):
        seen.update(cells=cells, corners=corners)
        return []

    monkeypatch.setattr(characterise, "characterise", record)
    monkeypatch.setattr(characterise, "write_libraries", lambda *arguments: [])
    monkeypatch.setattr(characterise, "write_summary", lambda *arguments: None)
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
    assert cli.main(["characterise", "--project", str(ROOT), "--build", str(tmp_path)]) == 1
    assert "NEW miss ebbxt:liberty:sg13g2_inv_8/slow/present" in capsys.readouterr().err


def test_an_unknown_corner_is_refused(capsys):
    assert cli.main(["characterise", "--project", str(ROOT), "--corners", "subvt"]) == 2
    assert "unknown corner 'subvt'" in capsys.readouterr().err
