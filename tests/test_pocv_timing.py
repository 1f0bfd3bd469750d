import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ebbxt import liberty, pocv_timing, project, sta, variation

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "variation"
FAULT = Path(__file__).parent / "faults" / "misspelt_sigma_group.patch"


def sample_build(build: Path):
    (build / "lib" / "typ").mkdir(parents=True)
    (build / "variation" / "typ").mkdir(parents=True)
    shutil.copy(ROOT / "lib" / "ebbxt_core_typ.lib", build / "lib" / "typ")
    shutil.copy(CASES / "sg13g2_inv_4.pocv.json", build / "variation" / "typ")


def test_opensta_at_the_quantile_gives_the_hand_figures_of_every_arc(tmp_path):
    sample_build(tmp_path)
    [checked] = pocv_timing.check(project.load(ROOT), tmp_path, ["typ"])
    assert checked["passed"] and len(checked["figures"]) == 14
    log = (tmp_path / checked["run"] / "run.log").read_text()
    assert "ebbxt pocv mode normal quantile 3" in log and not sta.trouble(log)
    for edge in pocv_timing.EDGES:
        path = checked["paths"]["sg13g2_inv_4"][edge]
        first = path["arcs"][0]
        # nominal plus three sigma on the first arc, and the path's sigma the root sum of its arcs'
        assert first["increment_ns"] == pytest.approx(first["nominal_ns"] + 3 * first["sigma_ns"], abs=1e-6)
        assert path["path_sigma_ns"] == pytest.approx(path["root_sum_ns"], abs=1e-6)
        assert path["path_sigma_ns"] < sum(arc["sigma_ns"] for arc in path["arcs"]) * 0.99
    assert json.loads(pocv_timing.result_path(tmp_path, "typ").read_text())["passed"]


def project_copy(destination: Path, patch: Path | None):
    for name in ("ebbxt", "sta", "signoff"):
        shutil.copytree(ROOT / name, destination / name)
    if patch is not None:
        subprocess.run(["patch", "-s", "-p1", "-i", str(patch)], cwd=destination, check=True)


@pytest.mark.parametrize("patch, status", [(None, 0), (FAULT, 1)])
def test_a_misspelt_sigma_group_fails_the_hand_check(tmp_path, patch, status):
    copy, build = tmp_path / "copy", tmp_path / "build"
    project_copy(copy, patch)
    sample_build(build)
    command = [sys.executable, "-m", "ebbxt.cli", "pocv-check", "--corners", "typ", "--build", str(build)]
    done = subprocess.run(command, cwd=copy, capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(copy)))
    assert done.returncode == status, done.stderr
    assert ("POCV hand check failed" in done.stderr) == bool(status)
    written = (build / "lib" / "typ" / "pocv" / "ebbxt_core_typ.lib").read_text()
    assert ("ocv_sigma_cell_rize" in written) == bool(status)
    if status:
        log = (build / "variation" / "typ" / "pocv_sta" / "run.log").read_text()
        assert not sta.trouble(log)
        failed = [line for line in done.stderr.splitlines() if line.startswith("POCV hand check failed")]
        # the rising arcs alone lose their sigma, and the arrivals after them
        assert any("rise/sg13g2_inv_4_second/rise/arrival" in line for line in failed)
        assert any("fall/sg13g2_inv_4_first/rise/arrival" in line for line in failed)
        assert not any("rise/sg13g2_inv_4_first/fall/arrival" in line or "slew" in line for line in failed)


LOG = """ebbxt pocv mode normal quantile 3.0
ebbxt pocv path sg13g2_inv_4 rise
           Cap           Slew          Delay           Time   Description
                                 0.000000000    0.000000000 ^ input external delay
   0.012659700    1.263000011    0.000000000    0.000000000 ^ sg13g2_inv_4_in (in)
                  1.263000011    0.000000000    0.000000000 ^ sg13g2_inv_4_first/A (sg13g2_inv_4)
   0.012662300    0.140000000    0.168357000    0.168357000 v sg13g2_inv_4_first/Y (sg13g2_inv_4)
                  0.130000000    0.000000000    0.168357000 v sg13g2_inv_4_second/A (sg13g2_inv_4)
   0.600499988    0.700000000    0.490000000    0.658357000 ^ sg13g2_inv_4_second/Y (sg13g2_inv_4)
                  0.650000000    0.000000000    0.658357000 ^ sg13g2_inv_4_out (out)
                                                0.658357000   data arrival time
ebbxt pocv path sg13g2_inv_4 fall
   0.012659700    1.263000011    0.000000000    0.000000000 v sg13g2_inv_4_in (in)
                                                0.558357000   data arrival time
"""


def test_the_log_gives_each_point_with_its_load_on_the_driver_pins():
    reports = pocv_timing.parse(LOG, ["sg13g2_inv_4"], "test")
    points = reports[("sg13g2_inv_4", "rise")]["points"]
    assert [point["pin"] for point in points][1:3] == ["sg13g2_inv_4_first/A", "sg13g2_inv_4_first/Y"]
    assert points[2]["cap_pf"] == 0.0126623 and points[1]["cap_pf"] is None
    assert points[2]["edge"] == "fall" and points[2]["arrival_ns"] == 0.168357
    assert reports[("sg13g2_inv_4", "fall")]["arrival_ns"] == 0.558357


@pytest.mark.parametrize("change, message", [
    (("mode normal", "mode scalar"), r"POCV mode \('scalar', 3.0\), not normal at quantile 3"),
    (("quantile 3.0", "quantile 2.0"), "not normal at quantile 3"),
    (("ebbxt pocv mode normal quantile 3.0\n", ""), "POCV mode None"),
    (("ebbxt pocv path sg13g2_inv_4 fall", "ebbxt pocv path sg13g2_inv_8 fall"), "no whole fall report of the sg13g2_inv_4 chain"),
    (("0.558357000   data arrival time", "data arrival time"), "no whole fall report"),
])
def test_a_log_without_the_mode_or_a_report_fails(change, message):
    with pytest.raises(pocv_timing.PocvError, match=message):
        pocv_timing.parse(LOG.replace(*change), ["sg13g2_inv_4"], "test")


@pytest.mark.parametrize("share, passed", [(0.999, True), (1.001, False)])
def test_a_figure_just_past_its_tolerance_fails(share, passed):
    tolerance = pocv_timing.PRINT_HALF_UNIT_NS + pocv_timing.LOOKUP_ROUNDINGS * sta.SINGLE_PRECISION * 0.5
    item = pocv_timing.figure("x", 0.5 + share * tolerance, 0.5, 0.5)
    assert item["tolerance_ns"] == pytest.approx(tolerance) and item["passed"] is passed
    assert pocv_timing.figure("x", 0.5 - share * tolerance, 0.5, 0.5)["passed"] is passed


def test_an_arc_whose_slew_lies_off_the_sigma_table_fails():
    reports = pocv_timing.parse(LOG.replace("1.263000011", "2.600000000"), ["sg13g2_inv_4"], "test")
    nominal = liberty.read(ROOT / "lib" / "ebbxt_core_typ.lib")
    view = liberty.cell_view(nominal.child("cell", "sg13g2_inv_4"))
    result = json.loads((CASES / "sg13g2_inv_4.pocv.json").read_text())
    with pytest.raises(pocv_timing.PocvError, match=r"sg13g2_inv_4_first: point \(2.6, 0.0126623\) lies outside the table"):
        pocv_timing.hand_path(reports[("sg13g2_inv_4", "rise")], view, result, "typ")


def test_the_operating_point_lies_halfway_along_each_sigma_index():
    result = {"index_1": [0.0186, 0.0966, 2.5074], "index_2": [0.001, 1.2]}
    assert pocv_timing.operating_point(result) == (1.263, 0.6005)


def test_a_corner_without_results_writes_no_library(tmp_path):
    (tmp_path / "lib" / "typ").mkdir(parents=True)
    shutil.copy(ROOT / "lib" / "ebbxt_core_typ.lib", tmp_path / "lib" / "typ")
    assert pocv_timing.check(project.load(ROOT), tmp_path, ["typ"]) == []
    assert not variation.pocv_library_path(tmp_path, "typ").exists()
