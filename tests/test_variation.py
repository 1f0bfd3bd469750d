import json
import shutil
from pathlib import Path
from string import Template

import numpy as np
import pytest

from ebbxt import characterise, liberty, project, spice, statistics, variation

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "variation"
PLAN = (ROOT / variation.PLANS).read_text()


def test_the_sample_plan_is_the_ci_sample_and_the_full_plan_the_whole_build():
    sample, full = variation.load_plan(ROOT, False), variation.load_plan(ROOT, True)
    assert (sample.cells, sample.corners, sample.index_points, sample.samples) == (["sg13g2_inv_4"], ["typ"], 2, 64)
    assert (full.corners, full.index_points, full.samples) == (["typ", "slow", "fast"], None, 400)
    assert full.aocv_cells == ["sg13g2_inv_4", "sg13g2_buf_1"] and not sample.aocv_cells
    assert set(full.cells) == {"sg13g2_inv_4", "sg13g2_inv_8", "sg13g2_buf_1"}


def plan_from(tmp_path, text):
    (tmp_path / variation.PLANS).write_text(text)
    return variation.load_plan(tmp_path, True)


@pytest.mark.parametrize("change, message", [
    (("samples = 400", "samples = 2"), "samples must be a whole number of at least 3"),
    (("samples = 400", "samples = 400\nseed = 4"), r"unknown keys \['seed'\]"),
    (("second = 200000", "second = 100399"), "seeds of first .100000 to 100399. and second .100399 to 100798. overlap"),
    (("second = 200000", "second = 100400"), None),
    (("[seeds]", "[seed]"), "no table \\[seeds\\]"),
    (("corners = [\"typ\", \"slow\", \"fast\"]", "corners = []"), "cells and corners must not be empty"),
    (("samples = 400", "samples = \"400\""), "samples must be a whole number"),
    (("aocv_cells = [\"sg13g2_inv_4\", \"sg13g2_buf_1\"]", "aocv_cells = [\"sg13g2_buf_8\"]"), r"aocv_cells \['sg13g2_buf_8'\] are not among its cells"),
])
def test_a_plan_is_refused_with_its_fault_named(tmp_path, change, message):
    text = PLAN.replace(*change)
    assert text != PLAN
    if message is None:
        assert plan_from(tmp_path, text).seed_range("second") == range(100400, 100800)
        return
    with pytest.raises(variation.VariationError, match=message):
        plan_from(tmp_path, text)


def test_a_missing_or_garbled_plan_is_refused(tmp_path):
    with pytest.raises(variation.VariationError, match="no such file"):
        variation.load_plan(tmp_path, False)
    with pytest.raises(variation.VariationError, match=str(tmp_path)):
        plan_from(tmp_path, "[full\ncells = 1")


def test_index_points_are_spread_evenly_and_include_both_ends():
    axis = [0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294]
    assert variation.spaced(axis, 2) == [0.0186, 0.3294]
    assert variation.spaced(axis, 3) == [0.0186, 0.0966, 0.3294]
    assert variation.spaced(axis, None) == axis
    with pytest.raises(variation.VariationError, match="8 index points asked of an index of 7"):
        variation.spaced(axis, 8)


def test_a_cell_or_corner_outside_the_plan_is_refused():
    config = project.load(ROOT)
    plan = variation.load_plan(ROOT, False)
    with pytest.raises(variation.VariationError, match="cell sg13g2_inv_8 is not in the sample plan"):
        variation.cell_list(config, plan, ["sg13g2_inv_8"], None)
    with pytest.raises(variation.VariationError, match="corner slow is not in the sample plan"):
        variation.cell_list(config, plan, None, ["slow"])
    full = variation.cell_list(config, variation.load_plan(ROOT, True), ["sg13g2_inv_8", "sg13g2_buf_1"], ["fast"])
    assert (full.cells, full.corners, full.aocv_cells) == (["sg13g2_inv_8", "sg13g2_buf_1"], ["fast"], ["sg13g2_buf_1"])


# draw check on the kit's own models


def draw_check_with(monkeypatch, tmp_path, text):
    real = spice.template
    monkeypatch.setattr(spice, "template", lambda name: Template(text) if name == "arc_mismatch.sp" else real(name))
    config = project.load(ROOT)
    return variation.draw_check(config, config.corner("typ"), 900000, tmp_path)


def test_the_draw_of_the_product_template_is_live_and_repeats(tmp_path):
    config = project.load(ROOT)
    checked = variation.draw_check(config, config.corner("typ"), 900000, tmp_path)
    runs = checked["runs"]
    assert runs["sample_0"]["current_a"] == runs["sample_0_again"]["current_a"] != runs["sample_1"]["current_a"]
    assert (runs["sample_0"]["seed"], runs["sample_1"]["seed"]) == (900000, 900001)
    assert ".options seed=900001" in (tmp_path / runs["sample_1"]["run"] / "deck.sp").read_text()


def test_a_template_with_one_seed_for_every_sample_stops_the_run(monkeypatch, tmp_path):
    text = spice.template("arc_mismatch.sp").template
    assert ".options seed=${seed}" in text
    with pytest.raises(variation.VariationError, match="the mismatch draw is not live.*in sample 0 .seed 900000. and in sample 1 .seed 900001."):
        draw_check_with(monkeypatch, tmp_path, text.replace(".options seed=${seed}", ".options seed=42"))


def test_a_template_whose_draw_does_not_repeat_stops_the_run(monkeypatch, tmp_path):
    # seed each run from the clock, as set rndseed in a control block does not repeat either
    text = spice.template("arc_mismatch.sp").template
    with pytest.raises(variation.VariationError, match="the mismatch draw does not repeat"):
        draw_check_with(monkeypatch, tmp_path, text.replace(".options seed=${seed}\n", ""))


# the POCV Monte Carlo with its runs replaced by drawn figures


def fake_probe(targets, workers):
    for target in targets:
        target.gap, target.output_edge = 1.0, 0.05


def fake_measured(second_spread):
    def measured(arc, kit_name):
        spread = second_spread if arc.draw.seed >= 200000 else 1.0
        rng = np.random.default_rng(arc.draw.seed)
        values = {}
        for load in arc.loads:
            base = 0.01 + arc.slew + 0.5 * load
            values[(arc.slew, load)] = {name: base * (1 + 0.02 * spread * rng.standard_normal()) for name in characterise.TABLES}
        return arc, values
    return measured


def sample_build(tmp_path):
    build = tmp_path / "build"
    (build / "lib" / "typ").mkdir(parents=True)
    shutil.copy(ROOT / "lib" / "ebbxt_core_typ.lib", build / "lib" / "typ")
    return build


@pytest.mark.parametrize("second_spread, written", [(1.0, True), (1.6, False)])
def test_each_sigma_is_judged_against_the_second_seed_set(monkeypatch, tmp_path, second_spread, written):
    monkeypatch.setattr(variation.characterise, "probe", fake_probe)
    monkeypatch.setattr(variation, "measured", fake_measured(second_spread))
    build = sample_build(tmp_path)
    config = project.load(ROOT)
    plan = variation.load_plan(ROOT, False)
    [result] = variation.pocv(config, plan, build, 1)
    assert (result["index_1"], result["index_2"]) == ([0.0186, 2.5074], [0.001, 1.2])
    assert len(result["comparisons"]) == result["comparisons_in_run"] == 16
    assert result["multiple"] == pytest.approx(statistics.multiple(16))
    assert result["written"] is written
    if not written:
        assert "sigmas differ from the second Monte Carlo past the bound" in result["miss"]
    first = result["sample_runs"]["first"][5]
    assert first["seed"] == 100005 and result["sample_runs"]["second"][5]["seed"] == 200005
    assert first["points"][0]["run"] == "runs/variation/typ/sg13g2_inv_4/first/sample_0005/slew_0_b0"
    assert json.loads(variation.pocv_path(build, "typ", "sg13g2_inv_4").read_text())["written"] is written


def test_a_missing_sample_makes_a_miss_of_its_cell(monkeypatch, tmp_path):
    measured = fake_measured(1.0)

    def fails_once(arc, kit_name):
        if arc.draw.sample == 17 and arc.run.folder.parent.parent.name == "second":
            raise variation.VariationError(f"{arc.run.folder}: ngspice stopped")
        return measured(arc, kit_name)

    monkeypatch.setattr(variation.characterise, "probe", fake_probe)
    monkeypatch.setattr(variation, "measured", fails_once)
    [result] = variation.pocv(project.load(ROOT), variation.load_plan(ROOT, False), sample_build(tmp_path), 1)
    assert not result["written"] and "second/sample_0017" in result["miss"]


def test_the_pocv_library_holds_the_nominal_tables_and_the_sigma_tables(tmp_path):
    build = sample_build(tmp_path)
    (build / "variation" / "typ").mkdir(parents=True)
    shutil.copy(CASES / "sg13g2_inv_4.pocv.json", build / "variation" / "typ")
    path = variation.write_pocv_library(build, "typ")
    assert path == build / "lib" / "typ" / "pocv" / "ebbxt_core_typ.lib"
    written = liberty.read(path)
    nominal = liberty.read(ROOT / "lib" / "ebbxt_core_typ.lib")
    assert [cell.name for cell in written.children("cell")] == ["sg13g2_inv_4"]
    view = liberty.cell_view(written.child("cell", "sg13g2_inv_4"))
    assert view.arcs[0].tables == liberty.cell_view(nominal.child("cell", "sg13g2_inv_4")).arcs[0].tables
    timing = written.child("cell", "sg13g2_inv_4").child("pin", "Y").children("timing")[0]
    result = json.loads((CASES / "sg13g2_inv_4.pocv.json").read_text())
    sigma = timing.child("ocv_sigma_cell_fall", "sigma_sg13g2_inv_4_A_2x2")
    expected = [float(liberty.number(value)) for row in result["tables"]["cell_fall"]["sigma"] for value in row]
    assert sigma.floats("values") == expected


def test_a_sigma_index_off_the_nominal_index_is_refused(tmp_path):
    build = sample_build(tmp_path)
    (build / "variation" / "typ").mkdir(parents=True)
    result = json.loads((CASES / "sg13g2_inv_4.pocv.json").read_text())
    result["index_1"] = [0.0186, 2.5]
    (build / "variation" / "typ" / "sg13g2_inv_4.pocv.json").write_text(json.dumps(result))
    with pytest.raises(variation.VariationError, match=r"sigma index points \[2.5\] are not in the nominal library's index"):
        variation.write_pocv_library(build, "typ")


def test_a_cell_that_missed_is_left_out_of_the_pocv_library(tmp_path):
    build = sample_build(tmp_path)
    (build / "variation" / "typ").mkdir(parents=True)
    result = json.loads((CASES / "sg13g2_inv_4.pocv.json").read_text())
    result.update(written=False, miss="1 of 16 sigmas differ")
    (build / "variation" / "typ" / "sg13g2_inv_4.pocv.json").write_text(json.dumps(result))
    assert variation.write_pocv_library(build, "typ") is None
    assert not variation.pocv_library_path(build, "typ").exists()


def test_a_garbled_result_is_refused(tmp_path):
    build = sample_build(tmp_path)
    (build / "variation" / "typ").mkdir(parents=True)
    (build / "variation" / "typ" / "sg13g2_inv_4.pocv.json").write_text("{\"cell\": ")
    with pytest.raises(variation.VariationError, match="the POCV result is not JSON"):
        variation.write_pocv_library(build, "typ")


@pytest.mark.parametrize("wider_at", [0.001, 1.2])
def test_a_miss_names_the_entry_furthest_past_its_bound_in_either_order(tmp_path, wider_at):
    config = project.load(ROOT)
    plan = variation.load_plan(ROOT, False)
    [target] = characterise.build_targets(config, ["sg13g2_inv_4"], ["typ"], tmp_path)
    target.slews, target.loads, target.folder = [0.0186, 2.5074], [0.001, 1.2], tmp_path / "runs"
    spreads = {}
    for table in characterise.TABLES:
        for slew in target.slews:
            for load in target.loads:
                second = 0.0010
                if table == "cell_rise" and slew == 0.0186:
                    second = 0.0025 if load == wider_at else 0.0020
                spreads[("first", table, slew, load)] = statistics.Spread(64, 0.1, 0.0010, (0.0010**2, 0.0, 3 * 0.0010**4))
                spreads[("second", table, slew, load)] = statistics.Spread(64, 0.1, second, (second**2, 0.0, 3 * second**4))
    result = variation.pocv_result(target, plan, spreads, statistics.multiple(16), 16, {}, tmp_path)
    assert result["miss"].startswith(f"2 of 16 sigmas differ from the second Monte Carlo past the bound; the worst, cell_rise at 0.0186 ns and {wider_at:g} pF")


def resolving_run(monkeypatch, edges):
    # a drawn deck that settles, whose output edge over the whole swing is edges(step) at the deck's step
    monkeypatch.setattr(spice, "execute", lambda run, kit_name: [])

    def measure_run(arc, plots):
        edge = edges(arc.step)
        return {(arc.slew, load): {"cell_rise": arc.step, "rise_transition": 0.6 * edge, "fall_transition": 0.6 * edge} for load in arc.loads}

    monkeypatch.setattr(characterise, "measure_run", measure_run)


def drawn_arc(tmp_path):
    [target] = characterise.build_targets(project.load(ROOT), ["sg13g2_inv_4"], ["typ"], tmp_path)
    target.gap, target.output_edge = 1.0, 0.05
    return characterise.arc_run(target, 0.0186, [0.001], "sample_0000", 1.0, draw=characterise.Draw(0, 1))


def test_a_drawn_deck_whose_step_misses_its_edge_runs_again_finer(monkeypatch, tmp_path):
    resolving_run(monkeypatch, lambda step: 0.03)
    arc, found = variation.measured(drawn_arc(tmp_path), "ihp-sg13g2")
    assert arc.runs == 2 and arc.step == pytest.approx(characterise.RESOLVE_SHARE * 0.03 / spice.RAMP_STEPS)
    assert found[(0.0186, 0.001)]["cell_rise"] == pytest.approx(arc.step)


def test_a_drawn_deck_whose_edge_outruns_every_finer_step_fails(monkeypatch, tmp_path):
    resolving_run(monkeypatch, lambda step: 30 * step)
    with pytest.raises(variation.VariationError, match="does not resolve the fastest output edge .* after 3 runs"):
        variation.measured(drawn_arc(tmp_path), "ihp-sg13g2")
