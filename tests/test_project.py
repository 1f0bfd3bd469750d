from pathlib import Path

import pytest

from ebbxt import project

ROOT = Path(__file__).parent.parent


def test_corners_come_from_the_locked_limits():
    config = project.load(ROOT)
    assert [(c.name, c.process, c.vdd, c.temp) for c in config.corners] == [
        ("typ", "tt", 1.2, 25),
        ("slow", "ss", 1.08, 125),
        ("fast", "ff", 1.32, -40),
    ]
    assert config.corner("slow").params["iovdd"] == 3.0
    assert (config.arc_error_pct, config.arc_error_ps) == (5, 2)


def write(root: Path, configuration: str, limits: str):
    (root / "signoff").mkdir()
    (root / "signoff" / "ebbxt.toml").write_text(configuration)
    (root / "signoff" / "ebbxt.limits.toml").write_text(limits)


def test_a_missing_configuration_fails(tmp_path):
    with pytest.raises(project.ProjectError, match="no such file"):
        project.load(tmp_path)


def test_a_missing_key_is_named(tmp_path):
    write(tmp_path, 'include = "signoff/ebbxt.limits.toml"\n[library]\ncells = ["sg13g2_inv_4"]\n', 'kind = "models"\n')
    with pytest.raises(project.ProjectError, match="missing key 'corner'"):
        project.load(tmp_path)


def test_a_garbled_include_fails(tmp_path):
    write(tmp_path, 'include = "signoff/ebbxt.limits.toml"\n', "kit = \n")
    with pytest.raises(project.ProjectError, match="ebbxt.limits.toml"):
        project.load(tmp_path)


def test_an_unknown_corner_is_named(tmp_path):
    with pytest.raises(project.ProjectError, match="unknown corner 'nokit'"):
        project.load(ROOT).corner("nokit")


def test_the_study_corner_takes_the_kit_tables_of_the_liberty_corner_at_its_process_and_temperature():
    config = project.load(ROOT)
    assert config.corner("subvt") is project.STUDY
    assert (project.STUDY.process, project.STUDY.vdd, project.STUDY.temp) == ("tt", 0.3, 25.0)
    assert config.kit_corner(project.STUDY).name == "typ"
    slow = config.corner("slow")
    assert config.kit_corner(slow) is slow


def test_a_study_corner_without_its_liberty_corner_fails():
    config = project.load(ROOT)
    config.corners = [corner for corner in config.corners if corner.name != "typ"]
    with pytest.raises(project.ProjectError, match="takes the kit's tables of a corner at tt and 25 C, and the configuration has none"):
        config.kit_corner(project.STUDY)
