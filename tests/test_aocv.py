import math
from pathlib import Path

import numpy as np
import pytest

from ebbxt import aocv, cells, kit, measure, raw, spice, statistics, variation
from ebbxt.characterise import Draw, Target
from ebbxt.kit import Corner

TYP = Corner("typ", "tt", 1.2, 25, {"iovdd": 3.3})
PLAN = variation.Plan("full", ["sg13g2_inv_4"], ["typ"], 400, None, ["sg13g2_inv_4"], {
    "first": 100000, "second": 200000, "aocv_table": 300000, "aocv_playback": 400000, "draw_check": 900000,
})


def chains(tmp_path, cell="sg13g2_inv_4"):
    described = cells.describe("ihp-sg13g2", cell, TYP)
    thresholds = kit.thresholds("ihp-sg13g2", "sg13g2_stdcell", TYP)
    target = Target(described, TYP, thresholds, "ihp-sg13g2", "", [0.0186], [0.001], tmp_path / "runs" / "aocv")
    return aocv.Chains(target, 0.0186, 0.021, 0.013)


def edges(time, first, second, starts_high):
    # two straight 20 ps edges, each crossing 50% 10 ps after it starts
    up = lambda start: 1.2 * np.clip((time - start) / 0.02, 0.0, 1.0)
    return 1.2 - up(first) + up(second) if starts_high else up(first) - up(second)


def chain_plot(run, moments):
    time = np.linspace(0, run.stop, 20001)
    data = {"time": time * 1e-9}
    for depth, (inputs, outputs) in moments.items():
        data[f"v(n_{depth}_0)"] = edges(time, *inputs, True)
        data[f"v(n_{depth}_{depth})"] = edges(time, *outputs, depth % 2 == 0)
    return [raw.Plot("chains", "transient", "real", list(data), data)]


def test_an_inverter_chain_takes_each_input_edge_to_the_edge_its_depth_gives(tmp_path):
    setup = chains(tmp_path)
    run = aocv.chain_run(setup, "aocv_table", (1, 2), Draw(0, 300000))
    second = run.fall_start + 0.05
    moments = {1: ((0.06, second), (0.081, second + 0.023)), 2: ((0.06, second), (0.102, second + 0.041))}
    delays = aocv.chain_delays(run, chain_plot(run, moments))
    assert delays[1]["fall"] == pytest.approx(0.021, abs=1e-6) and delays[1]["rise"] == pytest.approx(0.023, abs=1e-6)
    assert delays[2]["fall"] == pytest.approx(0.042, abs=1e-6) and delays[2]["rise"] == pytest.approx(0.041, abs=1e-6)


def test_a_chain_still_moving_at_the_end_of_its_window_has_not_settled(tmp_path):
    setup = chains(tmp_path)
    run = aocv.chain_run(setup, "aocv_table", (1,), Draw(0, 300000))
    late = run.fall_start - 0.015
    with pytest.raises(measure.NotSettledError, match="n_1_1 is 0.9 V"):
        aocv.chain_delays(run, chain_plot(run, {1: ((0.06, run.fall_start + 0.05), (late, run.stop - 0.1))}))


def test_a_chain_deck_draws_with_the_seed_of_its_sample_and_chains_every_depth(tmp_path):
    setup = chains(tmp_path)
    run = aocv.chain_run(setup, "aocv_playback", aocv.PLAYBACK_DEPTHS, Draw(7, 400007))
    deck = run.run.deck
    assert deck.splitlines()[0] == "* sg13g2_inv_4 at corner typ with local mismatch, chains of depth 3, 6, 12, sample 7 with seed 400007"
    assert ".options seed=400007" in deck and "cornerMOSlv.lib\" mos_tt_mismatch" in deck
    assert sum(line.startswith("X12_") for line in deck.splitlines()) == 14
    assert "X12_13 n_12_13 n_12_12 vdd vss sg13g2_inv_4" in deck
    assert run.run.folder == tmp_path / "runs" / "aocv" / "aocv_playback" / "sample_0007"


def test_an_unsettled_sample_runs_again_with_its_own_draw_and_twice_the_gap(monkeypatch, tmp_path):
    setup = chains(tmp_path)
    gap = aocv.first_gap(setup, aocv.DEPTHS)
    run = aocv.chain_run(setup, "aocv_table", aocv.DEPTHS, Draw(3, 300003))
    seen = []
    monkeypatch.setattr(spice, "execute", lambda run, kit_name: seen.append(run) or [])

    def delays(chain, plots):
        if chain.gap == gap:
            raise measure.NotSettledError("n_16_16 is 0.7 V")
        return {"settled": chain.gap}

    monkeypatch.setattr(aocv, "chain_delays", delays)
    chain, found = aocv.measured(run)
    assert found == {"settled": 2 * gap} and chain.draw == Draw(3, 300003)
    assert ".options seed=300003" in seen[1].deck and seen[1].folder.name == "sample_0003_x2"


def test_a_sample_still_unsettled_after_every_doubling_fails(monkeypatch, tmp_path):
    setup = chains(tmp_path)
    run = aocv.chain_run(setup, "aocv_table", aocv.DEPTHS, Draw(3, 300003))
    monkeypatch.setattr(spice, "execute", lambda run, kit_name: [])

    def unsettled(chain, plots):
        raise measure.NotSettledError("n_16_16 is 0.7 V")

    monkeypatch.setattr(aocv, "chain_delays", unsettled)
    with pytest.raises(variation.VariationError, match=f"sample_0003_x{2**spice.PROBE_DOUBLINGS}: n_16_16 is 0.7 V"):
        aocv.measured(run)


@pytest.mark.parametrize("rise, fall, edge", [((1.052, 0.003), (1.047, 0.002), "rise"), ((1.047, 0.002), (1.052, 0.003), "fall")])
def test_the_table_takes_the_larger_derate_of_the_two_edges_in_either_order(rise, fall, edge):
    assert aocv.worse(rise, fall) == (edge, max(rise, fall))


def derate_table(excess_rise, excess_fall, error=0.0008, playback_shift=0.0):
    # derates whose excess falls as 1 / sqrt(depth), so that the interpolation is exact
    found = {"aocv_table": {}, "aocv_playback": {}}
    for name, depths in aocv.SETS.items():
        for depth in depths:
            for edge, excess in (("rise", excess_rise), ("fall", excess_fall)):
                shift = playback_shift if name == "aocv_playback" and depth == 12 and edge == "fall" else 0.0
                found[name][(depth, edge)] = {"mean_ns": 0.02 * depth, "sigma_ns": 0.0, "derate": 1 + excess / math.sqrt(depth) + shift, "error": error}
    return found


def playback_result(tmp_path, found, count=6):
    setup = chains(tmp_path)
    setup.target.folder = tmp_path / "runs" / "aocv"
    return aocv.chain_result(setup, PLAN, found, statistics.multiple(count), count, {}, tmp_path)


def test_a_played_back_derate_within_the_combined_error_is_written(tmp_path):
    result = playback_result(tmp_path, derate_table(0.062, 0.058))
    assert result["written"] and result["miss"] is None
    assert [entry["edge"] for entry in result["table"]] == ["rise"] * 5
    assert result["table"][0]["derate"] == pytest.approx(1.062)
    assert all(abs(entry["difference"]) < 1e-12 for entry in result["playback"])
    interpolated = [entry for entry in result["playback"] if entry["depth"] == 3 and entry["edge"] == "fall"][0]
    assert interpolated["table_error"] < 0.0008


@pytest.mark.parametrize("share, written", [(0.99, True), (1.01, False)])
def test_a_played_back_derate_past_the_bound_is_a_miss(tmp_path, share, written):
    found = derate_table(0.062, 0.058)
    expected, table_error = statistics.interpolate_depth(aocv.DEPTHS, [1 + 0.058 / math.sqrt(depth) for depth in aocv.DEPTHS], [0.0008] * 5, 12)
    bound = statistics.multiple(6) * math.hypot(0.0008, table_error)
    result = playback_result(tmp_path, derate_table(0.062, 0.058, playback_shift=share * bound))
    assert result["written"] is written
    if not written:
        assert result["miss"].startswith("1 of 6 played-back derates differ from the table past the bound; the worst, depth 12 fall")


def test_the_aocv_table_is_written_in_the_usual_text_form(tmp_path):
    result = playback_result(tmp_path, derate_table(0.062, 0.058))
    path = aocv.write_tables(tmp_path, "typ", [result])
    assert path == tmp_path / "lib" / "typ" / "aocv" / "ebbxt_core_typ.aocv"
    lines = path.read_text().splitlines()
    assert lines[:7] == [
        "version: 1.0", "object_type: lib_cell", "rf_type: rise fall", "delay_type: cell", "derate_type: late",
        "path_type: clock data", "object_spec: ebbxt_core_typ/sg13g2_inv_4",
    ]
    assert lines[7] == "depth: 1 2 4 8 16"
    assert lines[8] == "table: " + " ".join(f"{1 + 0.062 / math.sqrt(depth):.5f}" for depth in aocv.DEPTHS)


def test_a_corner_whose_every_table_missed_writes_no_file(tmp_path):
    result = playback_result(tmp_path, derate_table(0.062, 0.058, playback_shift=0.1))
    assert not result["written"]
    assert aocv.write_tables(tmp_path, "typ", [result]) is None
    assert not variation.aocv_path(tmp_path, "typ").exists()


def test_derates_need_every_sample(tmp_path):
    samples = {sample: {"delays": {1: {"rise": 0.02, "fall": 0.02}}} for sample in range(5)}
    with pytest.raises(variation.VariationError, match="6 samples expected, 5 measured"):
        aocv.derates(samples, (1,), 6, "inv_4/typ")
    with pytest.raises(statistics.StatisticsError, match="nothing was drawn"):
        aocv.derates(samples, (1,), 5, "inv_4/typ")
