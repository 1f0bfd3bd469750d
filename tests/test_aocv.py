import json
import math

import numpy as np
import pytest

from ebbxt import aocv, cells, kit, measure, raw, spice, statistics, variation
from ebbxt.characterise import Draw, Target
from ebbxt.kit import Corner

TYP = Corner("typ", "tt", 1.2, 25, {"iovdd": 3.3})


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


def chain_spread(depth, excess, shift=0.0):
    # a normal chain whose derate is 1 + excess / sqrt(depth) + shift
    mean = 0.02 * depth
    sigma = (excess / math.sqrt(depth) + shift) * mean / 3
    return statistics.Spread(400, mean, sigma, (sigma**2, 0.0, 3 * sigma**4))


def derate_table(excess_rise, excess_fall, playback_shift=0.0):
    found = {"aocv_table": {}, "aocv_playback": {}}
    for name, depths in aocv.SETS.items():
        for depth in depths:
            for edge, excess in (("rise", excess_rise), ("fall", excess_fall)):
                shift = playback_shift if name == "aocv_playback" and depth == 12 and edge == "fall" else 0.0
                found[name][(depth, edge)] = chain_spread(depth, excess, shift)
    return found


def record(sample_runs=None):
    return {
        "cell": "sg13g2_inv_4", "corner": "typ", "plan": "full", "samples": 400,
        "seeds": {"aocv_table": [300000, 300399], "aocv_playback": [400000, 400399]}, "runs": "runs/variation/typ/sg13g2_inv_4/aocv",
        "input_transition_ns": 0.0186, "derate_sigmas": 3.0, "depths": list(aocv.DEPTHS), "playback_depths": list(aocv.PLAYBACK_DEPTHS),
        "run_miss": None, "sample_runs": sample_runs or {},
    }


def playback_result(tmp_path, found, count=6):
    return aocv.judged(record(), found, None, statistics.multiple(count), count)


def test_a_played_back_derate_within_the_combined_error_is_written(tmp_path):
    result = playback_result(tmp_path, derate_table(0.062, 0.058))
    assert result["written"] and result["miss"] is None
    assert [entry["edge"] for entry in result["table"]] == ["rise"] * 5
    assert result["table"][0]["derate"] == pytest.approx(1.062)
    assert all(abs(entry["difference"]) < 1e-12 for entry in result["playback"])
    interpolated = [entry for entry in result["playback"] if entry["depth"] == 3 and entry["edge"] == "fall"][0]
    errors = [statistics.derate(chain_spread(depth, 0.058), 3.0)[1] for depth in (2, 4)]
    assert interpolated["table_error"] < max(errors)


def bound_at_twelve():
    table = {(depth, "fall"): chain_spread(depth, 0.058) for depth in aocv.DEPTHS}
    playback = {(12, "fall"): chain_spread(12, 0.058)}
    return aocv.played_back(table, playback, 12, "fall", statistics.multiple(6))["bound"]


@pytest.mark.parametrize("share, written", [(0.99, True), (1.01, False)])
def test_a_played_back_derate_past_the_bound_is_a_miss(tmp_path, share, written):
    # the shift moves the derate and, a little, its own error, so the bound is found at the shifted sigma
    shift = share * bound_at_twelve()
    for _ in range(20):
        table = {(depth, "fall"): chain_spread(depth, 0.058) for depth in aocv.DEPTHS}
        playback = {(12, "fall"): chain_spread(12, 0.058, shift)}
        shift = share * aocv.played_back(table, playback, 12, "fall", statistics.multiple(6))["bound"]
    result = playback_result(tmp_path, derate_table(0.062, 0.058, playback_shift=shift))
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
        aocv.spreads(samples, (1,), 6, "inv_4/typ")
    with pytest.raises(statistics.StatisticsError, match="nothing was drawn"):
        aocv.spreads(samples, (1,), 5, "inv_4/typ")


def stored_samples(count, rng):
    # stage delays of 20 ps with a 2% spread, summed along each chain
    runs = {}
    for name, depths in aocv.SETS.items():
        runs[name] = []
        for sample in range(count):
            delays = [{"depth": depth, **{edge: float(np.sum(rng.normal(0.02, 0.0004, depth))) for edge in aocv.EDGES}} for depth in depths]
            runs[name].append({"sample": sample, "seed": 300000 + sample, "run": f"runs/x/{name}/sample_{sample:04d}", "delays": delays})
    return runs


def test_the_tables_are_judged_again_from_the_stored_delays(tmp_path):
    rng = np.random.default_rng(21)
    stored = record(stored_samples(400, rng))
    folder = variation.folder(tmp_path, "typ")
    folder.mkdir(parents=True)
    (folder / "sg13g2_inv_4.aocv.json").write_text(json.dumps(stored))
    [result] = aocv.rejudge(tmp_path, ["typ"])
    assert result["written"] and result["comparisons_in_run"] == 6
    assert result["table"][0]["derate"] == pytest.approx(1.06, abs=0.01)
    assert variation.aocv_path(tmp_path, "typ").read_text().startswith("version: 1.0")


def test_a_stored_result_short_of_a_sample_or_garbled_is_a_miss_or_refused(tmp_path):
    rng = np.random.default_rng(22)
    stored = record(stored_samples(400, rng))
    del stored["sample_runs"]["aocv_playback"][17]
    folder = variation.folder(tmp_path, "typ")
    folder.mkdir(parents=True)
    (folder / "sg13g2_inv_4.aocv.json").write_text(json.dumps(stored))
    [result] = aocv.rejudge(tmp_path, ["typ"])
    assert not result["written"] and "400 samples expected, 399 measured" in result["miss"]
    assert not variation.aocv_path(tmp_path, "typ").exists()
    (folder / "sg13g2_inv_4.aocv.json").write_text("{\"cell\": ")
    with pytest.raises(variation.VariationError, match="the AOCV result is not JSON"):
        aocv.rejudge(tmp_path, ["typ"])
    (folder / "sg13g2_inv_4.aocv.json").unlink()
    with pytest.raises(variation.VariationError, match="no AOCV result"):
        aocv.rejudge(tmp_path, ["typ"])


def test_correct_tables_miss_their_playback_no_more_often_than_the_multiple_allows():
    # 5,000 playbacks at depth 3 of chains of normal stages, at the multiple of 12 comparisons, where the bound
    # allows 4.2 misses
    rng = np.random.default_rng(23)
    times = statistics.multiple(12)
    misses = 0
    for _ in range(5000):
        chain = {depth: statistics.spread(np.sum(rng.normal(0.02, 0.0004, (400, depth)), axis=1)) for depth in (2, 3, 4)}
        table = {(depth, "rise"): chain[depth] if depth in (2, 4) else chain_spread(depth, 0.06) for depth in aocv.DEPTHS}
        misses += not aocv.played_back(table, {(3, "rise"): chain[3]}, 3, "rise", times)["passed"]
    assert misses <= 4
