import shutil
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


def test_the_extracted_configuration_takes_every_netlist_from_signoff_extract():
    config = project.load(ROOT, project.EXTRACTED_CONFIGURATION)
    assert config.extracted and config.name == "ebbxt_extracted"
    assert config.cells == ["sg13g2_inv_4", "sg13g2_inv_8", "sg13g2_buf_1", "sg13g2_nand2_1", "sg13g2_nor2_1"]
    assert [corner.name for corner in config.corners] == ["typ", "slow", "fast"]
    assert config.netlist("sg13g2_nor2_1", "slow") == ROOT.resolve() / "build" / "extracted" / "sg13g2_nor2_1.spice"
    plain = project.load(ROOT)
    assert not plain.extracted and plain.netlist("sg13g2_inv_4", "typ") is None


def test_an_extraction_other_than_c_is_refused(tmp_path):
    write(tmp_path, '[library]\ncells = ["sg13g2_inv_4"]\nparasitics = "rc"\n', "")
    with pytest.raises(project.ProjectError, match="parasitics = 'rc'"):
        project.load(tmp_path)


def test_an_include_takes_its_entry_of_vars_and_an_override(tmp_path):
    write(tmp_path, 'include = "signoff/$part.toml"\n[vars]\npart = "ebbxt.limits"\n', 'kind = "models"\n')
    (tmp_path / "signoff" / "other.toml").write_text('kind = "cells"\n')
    assert project.merged(tmp_path, "signoff/ebbxt.toml")["kind"] == "models"
    assert project.merged(tmp_path, "signoff/ebbxt.toml", {"part": "other"})["kind"] == "cells"
    (tmp_path / "signoff" / "ebbxt.toml").write_text('include = "signoff/$lost.toml"\n')
    with pytest.raises(project.ProjectError, match=r"names \$lost, which \[vars\] does not set"):
        project.merged(tmp_path, "signoff/ebbxt.toml")


@pytest.mark.parametrize("scope, left_out", [(None, ["slow", "fast"]), ("sample", ["slow", "fast"]), ("full", [])])
def test_the_extracted_configuration_states_the_locked_specification_with_only_its_globs_changed(scope, left_out):
    assert project.extracted_differences(ROOT, scope) == ([], left_out)


def extracted_copy(root: Path, path: str, old: str, new: str) -> Path:
    shutil.copytree(ROOT / "signoff", root / "signoff")
    target = root / path
    text = target.read_text()
    assert old in text
    target.write_text(text.replace(old, new, 1))
    return root


@pytest.mark.parametrize(
    "path, old, new, difference",
    [
        ("signoff/ebbxt_extracted.toml", "arc_error_pct = 5", "arc_error_pct = 4", "limits is"),
        ("signoff/ebbxt_extracted.toml", "reference_extracted_pct = 10", "reference_extracted_pct = 11", "limits is"),
        ("signoff/ebbxt_extracted.toml", 'kit = "ihp-sg13g2"', 'kit = "nokit"', "kit is 'nokit'"),
        ("signoff/ebbxt_extracted.toml", "[library]", '[spice]\noptions = "gmin=1e-10"\n\n[library]', "spice is"),
        ("signoff/ebbxt_extracted/full.toml", "vdd = 1.08", "vdd = 1.09", "corner slow is"),
        ("signoff/ebbxt_extracted/full.toml", "temp = -40", "temp = -41", "corner fast is"),
        ("signoff/ebbxt_extracted/full.toml", "build/lib/extracted/slow/*.lib", "build/lib/slow/*.lib", "corner slow reads ['build/lib/slow/*.lib']"),
        ("signoff/ebbxt_extracted/full.toml", 'name = "fast"', 'name = "fast_1p65"', "the corners are"),
    ],
)
def test_any_other_difference_from_the_locked_file_is_named(tmp_path, path, old, new, difference):
    differences, _ = project.extracted_differences(extracted_copy(tmp_path, path, old, new), "full")
    assert len(differences) == 1 and differences[0].startswith(difference)


def test_an_extracted_configuration_that_includes_the_locked_limits_reads_each_corner_twice(tmp_path):
    root = extracted_copy(tmp_path, "signoff/ebbxt_extracted.toml", 'include = "signoff/ebbxt_extracted/$scope.toml"', 'include = ["signoff/ebbxt_extracted/$scope.toml", "signoff/ebbxt.limits.toml"]')
    differences, _ = project.extracted_differences(root, "full")
    assert any(difference.startswith("the corners are ['typ', 'slow', 'fast', 'typ', 'slow', 'fast']") for difference in differences)


@pytest.mark.parametrize("garble, message", [("missing", "no such file"), ("garbled", "ebbxt.limits.toml")])
def test_a_missing_or_garbled_locked_file_fails_the_comparison(tmp_path, garble, message):
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    locked = tmp_path / "signoff" / "ebbxt.limits.toml"
    if garble == "missing":
        locked.unlink()
    else:
        locked.write_text("kit = \n")
    with pytest.raises(project.ProjectError, match=message):
        project.extracted_differences(tmp_path, "full")


def test_an_unknown_scope_fails_the_comparison():
    with pytest.raises(project.ProjectError, match="nokit.toml: no such file"):
        project.extracted_differences(ROOT, "nokit")
