from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from ebbxt import cells, characterise, kit, liberty, measure, netlists, project, raw, spice
from ebbxt.characterise import Target
from ebbxt.kit import Corner

TYP = Corner("typ", "tt", 1.2, 25, {"iovdd": 3.3})
TABLES = characterise.TABLES


def target(function, slews, loads, folder=Path("unused"), output_edge=0.05):
    # a probed target by default, with a fastest output edge of 50 ps over the whole swing
    cell = cells.describe("ihp-sg13g2", "sg13g2_inv_4", TYP)
    thresholds = kit.thresholds("ihp-sg13g2", "sg13g2_stdcell", TYP)
    result = Target(cell, TYP, thresholds, "ihp-sg13g2", "", list(slews), list(loads), folder, output_edge=output_edge)
    for slew in characterise.check_points(slews):
        for load in characterise.check_points(loads):
            result.known[(slew, load)] = {name: function(slew, load) for name in TABLES}
    return result


def test_a_bilinear_surface_needs_no_point():
    grid = target(lambda s, l: 0.1 + 0.5 * s + 2 * l + 3 * s * l, [0.0, 0.2, 0.4], [0.0, 0.1])
    assert characterise.refine(grid, 5, 2) == (set(), set())
    assert max(item["share_of_bound"] for item in grid.worst_between.values()) < 1e-9


def test_curvature_in_slew_adds_slew_points_only():
    grid = target(lambda s, l: 0.1 + 10 * s * s + l, [0.0, 0.3], [0.0, 0.1, 0.2])
    assert characterise.refine(grid, 5, 2) == ({0.15}, set())


def test_curvature_in_load_adds_load_points_only():
    grid = target(lambda s, l: 0.1 + s + 10 * l * l, [0.0, 0.1, 0.2], [0.0, 0.3])
    assert characterise.refine(grid, 5, 2) == (set(), {0.15})


def share_at_midpoint(error_share):
    # 0.2 ns at every grid point; the midpoint's bound is 5% of 0.2 ns = 10 ps
    value = 0.2 + error_share * 0.01 / (1 - error_share * 0.05)
    grid = target(lambda s, l: 0.2, [0.0, 0.2], [0.0, 0.1])
    grid.known[(0.1, 0.0)] = {name: value for name in TABLES}
    return characterise.refine(grid, 5, 2), grid


def test_the_refine_share_is_a_limit():
    (slews, loads), grid = share_at_midpoint(characterise.REFINE_SHARE * 0.98)
    assert (slews, loads) == (set(), set())
    (slews, loads), grid = share_at_midpoint(characterise.REFINE_SHARE * 1.02)
    assert slews == {0.1} and loads == set()
    assert grid.worst_between["cell_rise"]["share_of_bound"] == pytest.approx(characterise.REFINE_SHARE * 1.02)


@pytest.mark.parametrize("first, last", [(0.3, 0.9), (0.9, 0.3)])
def test_the_worst_point_is_picked_in_either_order(first, last):
    grid = target(lambda s, l: 0.2, [0.0, 0.2, 0.4], [0.0, 0.1])
    grid.known[(0.1, 0.0)] = {name: 0.2 + first * 0.01 for name in TABLES}
    grid.known[(0.3, 0.0)] = {name: 0.2 + last * 0.01 for name in TABLES}
    characterise.refine(grid, 5, 2)
    worst = grid.worst_between["cell_fall"]
    assert worst["point"][0] == (0.1 if first > last else 0.3)


def test_a_centre_miss_is_mended_along_the_axis_that_fixes_it():
    grid = target(lambda s, l: 0.2, [0.0, 0.2], [0.0, 0.1])
    grid.known[(0.1, 0.05)] = {name: 0.24 for name in TABLES}
    grid.known[(0.0, 0.05)] = {name: 0.24 for name in TABLES}
    grid.known[(0.2, 0.05)] = {name: 0.24 for name in TABLES}
    assert characterise.refine(grid, 5, 2) == (set(), {0.05})
    grid = target(lambda s, l: 0.2, [0.0, 0.2], [0.0, 0.1])
    for point in [(0.1, 0.05), (0.1, 0.0), (0.1, 0.1)]:
        grid.known[point] = {name: 0.24 for name in TABLES}
    assert characterise.refine(grid, 5, 2) == ({0.1}, set())


def test_midpoints_are_written_as_liberty_writes_them():
    assert characterise.midpoints([0.0186, 0.0966, 0.174]) == [0.0576, 0.1353]
    assert characterise.midpoints([0.1, 0.2]) == [0.15]


def test_the_arc_deck_ramps_over_the_whole_swing(tmp_path):
    grid = target(lambda s, l: 0.0, [0.0186, 0.0966], [0.001, 0.0936], tmp_path)
    arc = characterise.arc_run(grid, 0.0966, [0.001, 0.0936], "check", 2.0)
    assert arc.rise_ramp == pytest.approx(0.0966 / 0.6)
    assert "Vva_1" not in arc.run.deck and "Va_1 a_1 0 PWL(0 0 0.02n 0 0.181n 1.2" in arc.run.deck
    assert "Cload_1 y_1 0 0.0936p" in arc.run.deck
    assert "X0 y_0 a_0 vdd vss sg13g2_inv_4" in arc.run.deck
    assert arc.run.name == "sg13g2_inv_4/typ/check" and arc.run.stop_time == pytest.approx(arc.stop * 1e-9)
    assert "write out.raw v(a_0) v(y_0) i(va_0) v(a_1) v(y_1)\n" in arc.run.deck


def test_the_arc_deck_allows_ten_times_its_steps_and_5000_more(tmp_path):
    grid = target(lambda s, l: 0.0, [0.0186, 0.0966], [0.001, 0.0936], tmp_path)
    arc = characterise.arc_run(grid, 0.0966, [0.001], "limit", 2.0, step=0.05)
    # 4.342 ns at 0.05 ns is 86.8 steps
    assert arc.stop == pytest.approx(4.342)
    assert "\nstop after 5868\n" in arc.run.deck


def test_inverter_edges_land_in_their_tables(tmp_path):
    grid = target(lambda s, l: 0.0, [0.0186, 0.0966], [0.001, 0.0936], tmp_path)
    arc = characterise.arc_run(grid, 0.0966, [0.001, 0.0936], "edges", 2.0)
    values = characterise.measure_run(arc, spice.execute(arc.run, "ihp-sg13g2"))
    light, heavy = values[(0.0966, 0.001)], values[(0.0966, 0.0936)]
    for name in TABLES:
        assert 0 < light[name] < heavy[name]
    # a swapped edge shows here: the falling output is the faster one
    assert heavy["cell_fall"] < heavy["cell_rise"]
    assert 0.008 < light["rise_capacitance"] < 0.02 and 0.008 < light["fall_capacitance"] < 0.02


def test_an_output_that_has_not_settled_fails(tmp_path):
    grid = target(lambda s, l: 0.0, [0.0186, 0.0966], [0.001, 1.2], tmp_path)
    arc = characterise.arc_run(grid, 0.0186, [1.2], "short", 0.05)
    with pytest.raises(measure.MeasureError, match="not settled"):
        characterise.measure_run(arc, spice.execute(arc.run, "ihp-sg13g2"))


def probe_plot(rise_settle, fall_settle):
    # an inverter output that settles rise_settle after the rising input and fall_settle after the falling one
    time = np.linspace(0.0, 8.0, 8001)
    falling = np.interp(time, [1.0, 1.0 + rise_settle], [1.2, 0.0])
    rising = np.interp(time, [5.05, 5.05 + fall_settle], [falling[5050], 1.2])
    output = np.where(time < 5.05, falling, rising)
    return [raw.Plot("probe", "Transient Analysis", "real", ["time", "v(y_0)"], {"time": time * 1e-9, "v(y_0)": output})]


def probe_arc(tmp_path):
    grid = target(lambda s, l: 0.0, [0.0186, 0.0966], [0.001, 1.2], tmp_path)
    return characterise.ArcRun(grid, 0.0186, [1.2], 1.0, 0.031, 5.0, 0.031, 8.0, 0.001, None)


@pytest.mark.parametrize("rise_settle, fall_settle", [(1.0, 2.0), (2.0, 1.0)])
def test_the_probe_takes_the_slower_edge(tmp_path, rise_settle, fall_settle):
    settle = characterise.settle_time(probe_arc(tmp_path), probe_plot(rise_settle, fall_settle))
    share = 1 - spice.SETTLE_SHARE
    # the second edge's output starts 50 ps after its window opens
    assert settle == pytest.approx(max(rise_settle * share, 0.05 + fall_settle * share), abs=0.002)


def test_a_probe_still_moving_at_the_next_edge_asks_for_a_wider_window(tmp_path):
    assert characterise.settle_time(probe_arc(tmp_path), probe_plot(4.5, 1.0)) is None


def test_a_probe_output_that_never_moves_fails(tmp_path):
    plots = probe_plot(1.0, 1.0)
    plots[0].data["v(y_0)"] = np.zeros(8001)
    with pytest.raises(characterise.CharacteriseError, match="never left its rail"):
        characterise.settle_time(probe_arc(tmp_path), plots)


@pytest.mark.parametrize("points, missed", [(characterise.MAX_POINTS - 1, False), (characterise.MAX_POINTS, True)])
def test_a_grid_past_its_point_limit_is_a_miss(points, missed):
    grid = target(lambda s, l: 0.2, [0.1 * i for i in range(points)], [0.0, 0.3])
    grid.known[(0.05, 0.0)] = {name: 0.25 for name in TABLES}
    characterise.grow(grid, 5, 2)
    assert len(grid.slews) == points + 1
    assert (grid.miss is not None) == missed
    assert not grid.done


def test_a_grid_that_passes_is_done():
    grid = target(lambda s, l: 0.1 + s + l, [0.0, 0.2], [0.0, 0.3])
    characterise.grow(grid, 5, 2)
    assert grid.done and grid.miss is None


def fake_batch(settled_from_window, light=(0.1, 0.1), edge=None, decks=None):
    # a settling probe whose largest load settles in 1 ns once its window is at least the given width,
    # and an edge probe whose output has the smallest load's edges unless edge gives them from its span
    def run_batch(arcs, label, workers):
        results = {}
        for arc in arcs:
            if decks is not None:
                decks.append(arc)
            gap = arc.fall_start - arc.rise_start - arc.rise_ramp
            if "/edge_probe" in arc.run.name:
                outputs = [edge(arc.rise_ramp + gap) if edge else light]
            else:
                settle = 1.0 if gap >= settled_from_window else 2 * gap
                outputs = [(settle, settle), light]
            results[arc.run.name] = probe_plot_at(arc, outputs)
        return results
    return run_batch


def inverter_output(time, arc, fall_time, rise_time):
    falling = np.interp(time, [arc.rise_start, arc.rise_start + fall_time], [1.2, 0.0])
    low = np.interp(arc.fall_start, [arc.rise_start, arc.rise_start + fall_time], [1.2, 0.0])
    rising = np.interp(time, [arc.fall_start, arc.fall_start + rise_time], [low, 1.2])
    return np.where(time < arc.fall_start, falling, rising)


def probe_plot_at(arc, outputs):
    # one (fall, rise) pair per instance, with a point on each input edge as ngspice places one
    time = np.union1d(np.linspace(0.0, arc.stop, 20001), [arc.rise_start, arc.fall_start])
    data = {"time": time * 1e-9}
    for j, (fall_time, rise_time) in enumerate(outputs):
        data[f"v(y_{j})"] = inverter_output(time, arc, fall_time, rise_time)
    return [raw.Plot("probe", "Transient Analysis", "real", list(data), data)]


@pytest.mark.parametrize("light_fall, light_rise", [(0.1, 0.3), (0.3, 0.1)])
def test_the_probe_takes_the_faster_edge_of_the_lightest_load(tmp_path, light_fall, light_rise):
    grid = target(lambda s, l: 0.0, [0.0186, 0.0966], [0.001, 1.2], tmp_path)
    arc = characterise.ArcRun(grid, 0.0186, [0.001], 0.02, 0.031, 3.0, 0.031, 6.0, 0.001, None)
    edge = characterise.fastest_output_edge(arc, probe_plot_at(arc, [(light_fall, light_rise)]))
    assert edge == pytest.approx(0.1, rel=1e-3)


def test_the_step_follows_the_output_edge_whatever_the_ramp_and_at_most_the_gap_s_step():
    assert characterise.resolving_step(0.05, 100.0) == pytest.approx(0.05 / spice.RAMP_STEPS)
    assert characterise.resolving_step(0.8, 100.0) == pytest.approx(0.8 / spice.RAMP_STEPS)
    assert characterise.resolving_step(0.05, 0.2) == pytest.approx(0.2 / spice.SETTLE_STEPS)


def probed(tmp_path, known=()):
    # edges of 50 ps at the smallest transition and load, 200 ps at the largest transition, 2 ns at the largest load
    grid = target(lambda s, l: 0.0, [0.0186, 1.0186], [0.001, 1.001], tmp_path)
    grid.known = {point: {"rise_transition": 0.6 * edge, "fall_transition": 0.6 * edge} for point, edge in known}
    grid.slow_edge, grid.heavy_edge = 0.2, 2.0
    return grid


def test_the_estimate_follows_the_probes_along_each_axis_from_below(tmp_path):
    grid = probed(tmp_path)
    share = characterise.ESTIMATE_SHARE
    assert characterise.edge_estimate(grid, 0.0186, 0.001) == pytest.approx(share * 0.05)
    # halfway along either axis
    assert characterise.edge_estimate(grid, 0.5186, 0.001) == pytest.approx(share * 0.125)
    assert characterise.edge_estimate(grid, 0.0186, 0.501) == pytest.approx(share * 1.025)
    # the larger of the two lines, whichever it is
    assert characterise.edge_estimate(grid, 0.5186, 0.101) == pytest.approx(share * (0.05 + 0.1 * 1.95))
    grid.slow_edge, grid.heavy_edge = 2.0, 0.2
    assert characterise.edge_estimate(grid, 0.5186, 0.101) == pytest.approx(share * 1.025)
    # outside the probed axis, the nearer probe
    assert characterise.edge_estimate(grid, 2.0, 0.001) == pytest.approx(share * 2.0)


def test_the_estimate_takes_the_slowest_known_edge_below_the_point_on_both_axes(tmp_path):
    known = [((0.0186, 0.001), 0.05), ((0.5, 0.001), 0.4), ((0.0186, 0.002), 0.3), ((0.6, 0.003), 0.9), ((0.4, 0.005), 0.8)]
    grid = probed(tmp_path, known)
    grid.slow_edge = grid.heavy_edge = None
    share = characterise.ESTIMATE_SHARE
    assert characterise.edge_estimate(grid, 0.5, 0.002) == pytest.approx(share * 0.4)
    assert characterise.edge_estimate(grid, 0.45, 0.0025) == pytest.approx(share * 0.3)
    assert characterise.edge_estimate(grid, 0.45, 0.006) == pytest.approx(share * 0.8)
    assert characterise.edge_estimate(grid, 0.6, 0.003) == pytest.approx(share * 0.9)


def test_a_target_without_a_probed_edge_has_no_step():
    grid = target(lambda s, l: 0.0, [0.0186, 0.0966], [0.001, 1.2], output_edge=None)
    with pytest.raises(characterise.CharacteriseError, match="no output edge was probed"):
        characterise.deck_step(grid, 0.0186, [0.001], 2.0)


@pytest.mark.parametrize("rise, fall", [(0.03, 0.06), (0.06, 0.03)])
def test_a_deck_s_fastest_edge_is_the_fastest_of_its_points_and_edges(tmp_path, rise, fall):
    grid = target(lambda s, l: 0.0, [0.0186, 0.0966], [0.001, 1.2], tmp_path)
    found = {(0.0186, 0.001): {"rise_transition": rise, "fall_transition": fall}, (0.0186, 1.2): {"rise_transition": 0.6, "fall_transition": 0.6}}
    assert characterise.fastest_edge(grid, found) == pytest.approx(0.05)
    found = {(0.0186, 1.2): {"rise_transition": rise, "fall_transition": fall}, (0.0186, 0.001): {"rise_transition": 0.6, "fall_transition": 0.6}}
    assert characterise.fastest_edge(grid, found) == pytest.approx(0.05)


@pytest.mark.parametrize("share, resolved", [(1.0, True), (1.001, False)])
def test_a_step_just_past_a_fortieth_of_the_edge_does_not_resolve_it(tmp_path, share, resolved):
    grid = target(lambda s, l: 0.0, [0.0186, 0.0966], [0.001, 1.2], tmp_path)
    grid.gap = 100.0
    arc = characterise.arc_run(grid, 0.0186, [0.001], "check", 1.0, step=share * 0.05 / spice.RAMP_STEPS)
    assert characterise.unresolved(arc, 0.05) is not resolved


def test_the_probe_doubles_its_window_until_the_output_settles(monkeypatch, tmp_path):
    grid = target(lambda s, l: 0.0, [0.0186, 0.0966], [0.001, 1.2], tmp_path, None)
    decks = []
    monkeypatch.setattr(characterise, "run_batch", fake_batch(7.9, decks=decks))
    characterise.probe([grid], 1)
    assert grid.miss is None
    assert grid.gap == pytest.approx(spice.GAP_FACTOR * 1.0 * (1 - spice.SETTLE_SHARE) + spice.GAP_MARGIN_NS, abs=0.01)
    assert [arc.run.name.split("/")[-1] for arc in decks] == ["probe_0", "probe_1", "probe_2", "edge_probe", "edge_probe_slow", "edge_probe_slow_s2"]
    assert [arc.fall_start - arc.rise_start - arc.rise_ramp for arc in decks[:3]] == pytest.approx([2.0, 4.0, 8.0])


def tran_step(arc):
    [line] = [line for line in arc.run.deck.splitlines() if line.startswith("tran ")]
    step, stop, start, max_step = line.split()[1:]
    assert step == max_step and start == "0"
    return float(max_step.removesuffix("n"))


def test_the_settling_probe_steps_at_its_window_and_the_edge_probe_at_the_ramp(monkeypatch, tmp_path):
    grid = target(lambda s, l: 0.0, [0.0186, 0.0966], [0.001, 1.2], tmp_path, None)
    decks = []
    monkeypatch.setattr(characterise, "run_batch", fake_batch(3.9, decks=decks))
    characterise.probe([grid], 1)
    first, second, edge, slow, finer = decks

    # coarse settling decks, largest load first
    assert tran_step(first) == pytest.approx(2.0 / spice.SETTLE_STEPS)
    assert tran_step(second) == pytest.approx(4.0 / spice.SETTLE_STEPS)
    assert "Cload_0 y_0 0 1.2p" in first.run.deck and "Cload_1 y_1 0 0.001p" in first.run.deck
    assert first.run.folder == tmp_path / "probe_0" and first.slew == 0.0186

    # one fine edge deck
    assert tran_step(edge) == pytest.approx(0.0186 / 0.6 / spice.RAMP_STEPS)
    assert edge.loads == [0.001] and edge.slew == 0.0186 and "X1 " not in edge.run.deck
    assert "Cload_0 y_0 0 0.001p" in edge.run.deck
    assert edge.run.folder == tmp_path / "edge_probe" and edge.run.name == "sg13g2_inv_4/typ/edge_probe"

    # and one at the largest transition, over the gap, whose 4 ps step does not resolve the 100 ps edge, so it runs
    # again at a share of the step that edge asks for
    assert slow.loads == [0.001] and slow.slew == 0.0966 and window_of(slow) == pytest.approx(grid.gap)
    assert tran_step(slow) == pytest.approx(min(0.0966 / 0.6 / spice.RAMP_STEPS, grid.gap / spice.SETTLE_STEPS), rel=1e-3)
    assert finer.run.folder == tmp_path / "edge_probe_slow_s2" and window_of(finer) == pytest.approx(grid.gap)
    assert tran_step(finer) == pytest.approx(characterise.RESOLVE_SHARE * 0.1 / spice.RAMP_STEPS, rel=1e-3)
    assert grid.output_edge == pytest.approx(0.1, rel=1e-3) and grid.slow_edge == pytest.approx(0.1, rel=1e-3)


@pytest.mark.parametrize("light_fall, light_rise", [(0.2, 0.6), (0.6, 0.2)])
def test_the_gap_follows_the_largest_load_and_the_edge_the_smallest(monkeypatch, tmp_path, light_fall, light_rise):
    grid = target(lambda s, l: 0.0, [0.0186, 0.0966], [0.001, 1.2], tmp_path, None)
    decks = []
    monkeypatch.setattr(characterise, "run_batch", fake_batch(0.0, (light_fall, light_rise), decks=decks))
    characterise.probe([grid], 1)
    share = 1 - spice.SETTLE_SHARE
    assert grid.miss is None
    assert grid.gap == pytest.approx(spice.GAP_FACTOR * 1.0 * share + spice.GAP_MARGIN_NS, abs=0.01)

    # the edge window from the slower of the smallest load's edges
    edge = decks[-2]
    window = edge.fall_start - edge.rise_start - edge.rise_ramp
    assert window == pytest.approx(spice.GAP_FACTOR * 0.6 * share + spice.GAP_MARGIN_NS, abs=0.01)
    assert grid.output_edge == pytest.approx(0.2, rel=1e-3)


def test_a_smallest_load_that_never_settles_is_a_miss(monkeypatch, tmp_path):
    grid = target(lambda s, l: 0.0, [0.0186, 0.0966], [0.001, 1.2], tmp_path, None)
    decks = []
    monkeypatch.setattr(characterise, "run_batch", fake_batch(0.0, (100.0, 0.1), decks=decks))
    characterise.probe([grid], 1)
    assert grid.gap is None and grid.output_edge is None
    assert grid.miss == "output not settled within 64 ns of the input edge at the smallest load"
    assert len(decks) == spice.PROBE_DOUBLINGS + 1


@pytest.mark.parametrize("share, settled", [(0.99, True), (1.02, False)])
def test_an_edge_probe_that_does_not_settle_in_its_window_is_a_miss(monkeypatch, tmp_path, share, settled):
    grid = target(lambda s, l: 0.0, [0.0186, 0.0966], [0.001, 1.2], tmp_path, None)
    monkeypatch.setattr(characterise, "run_batch", fake_batch(0.0, edge=lambda span: (share * span, 0.1)))
    characterise.probe([grid], 1)
    assert grid.gap is not None
    if settled:
        assert grid.miss is None and grid.output_edge == pytest.approx(0.1, rel=1e-3)
    else:
        assert grid.output_edge is None
        assert grid.miss.startswith("sg13g2_inv_4/typ/edge_probe: output not settled within its window")


def flat_output(plot):
    plot.data["v(y_0)"] = np.zeros(plot.time.size)


def garbled_output(plot):
    plot.data["v(y_0)"][plot.data["v(y_0)"].size // 2] = np.nan


def lost_output(plot):
    del plot.data["v(y_0)"]


@pytest.mark.parametrize(
    "spoil, message",
    [(flat_output, "never left its rail"), (garbled_output, "not finite"), (lost_output, "no vector 'v(y_0)'")],
)
def test_an_edge_probe_that_cannot_measure_its_edge_is_a_miss(monkeypatch, tmp_path, spoil, message):
    grid = target(lambda s, l: 0.0, [0.0186, 0.0966], [0.001, 1.2], tmp_path, None)
    batch = fake_batch(0.0)

    def spoiled_batch(arcs, label, workers):
        results = batch(arcs, label, workers)
        for arc in arcs:
            if "/edge_probe" in arc.run.name:
                spoil(results[arc.run.name][-1])
        return results

    monkeypatch.setattr(characterise, "run_batch", spoiled_batch)
    characterise.probe([grid], 1)
    assert grid.gap is not None and grid.output_edge is None
    assert grid.miss.startswith("sg13g2_inv_4/typ/edge_probe: ") and message in grid.miss


def stuck_in_probes(batch, cell, index, rail):
    # the given instance's output held at a rail in every settling probe deck of the cell
    def run_batch(arcs, label, workers):
        results = batch(arcs, label, workers)
        for arc in arcs:
            if arc.run.name.startswith(f"{cell}/typ/probe_"):
                plot = results[arc.run.name][-1]
                plot.data[f"v(y_{index})"] = np.full(plot.time.size, rail)
        return results
    return run_batch


@pytest.mark.parametrize("index, load", [(0, "1.2 pF"), (1, "0.001 pF")])
def test_a_probe_output_that_stays_on_its_rail_is_a_miss_naming_its_edge_and_load(monkeypatch, tmp_path, index, load):
    grid = target(lambda s, l: 0.0, [0.0186, 0.0966], [0.001, 1.2], tmp_path, None)
    decks = []
    monkeypatch.setattr(characterise, "run_batch", stuck_in_probes(fake_batch(0.0, decks=decks), "sg13g2_inv_4", index, 0.0))
    characterise.probe([grid], 1)
    assert grid.miss == (
        f"sg13g2_inv_4/typ/probe_0: the output never left its rail on its falling edge, after the input's rising edge, at {load}"
    )
    assert grid.gap is None and grid.settles is None and grid.output_edge is None
    assert [arc.run.name for arc in decks] == ["sg13g2_inv_4/typ/probe_0"]


def test_a_positive_unate_output_on_its_rail_names_its_rising_edge(tmp_path):
    grid = pad_target(tmp_path)
    arc = characterise.ArcRun(grid, 0.02, [2.0, 1.0], 1.0, 0.025, 5.0, 0.025, 8.0, 0.001, None)
    time = np.linspace(0.0, 8.0, 8001)
    data = {"time": time * 1e-9, "v(pad_0)": np.full(time.size, 3.3)}
    plots = [raw.Plot("probe", "Transient Analysis", "real", list(data), data)]
    with pytest.raises(characterise.CharacteriseError) as error:
        characterise.settle_time(arc, plots)
    assert str(error.value) == "the output never left its rail on its rising edge, after the input's rising edge, at 2 pF"


def test_a_target_whose_probe_output_stays_on_its_rail_leaves_the_others_their_windows(monkeypatch, tmp_path):
    stuck = target(lambda s, l: 0.0, [0.0186, 0.0966], [0.001, 1.2], tmp_path, None)
    stuck.cell = cells.describe("ihp-sg13g2", "sg13g2_inv_8", TYP)
    moving = target(lambda s, l: 0.0, [0.0186, 0.0966], [0.001, 1.2], tmp_path, None)
    decks = []
    monkeypatch.setattr(characterise, "run_batch", stuck_in_probes(fake_batch(0.0, decks=decks), "sg13g2_inv_8", 0, 0.0))
    characterise.probe([stuck, moving], 1)
    assert stuck.miss.startswith("sg13g2_inv_8/typ/probe_0: the output never left its rail")
    assert moving.miss is None
    assert moving.gap == pytest.approx(spice.GAP_FACTOR * (1 - spice.SETTLE_SHARE) + spice.GAP_MARGIN_NS, abs=0.01)
    assert moving.output_edge == pytest.approx(0.1, rel=1e-3)
    assert [arc.run.name for arc in decks] == [
        "sg13g2_inv_8/typ/probe_0", "sg13g2_inv_4/typ/probe_0", "sg13g2_inv_4/typ/edge_probe", "sg13g2_inv_4/typ/edge_probe_slow",
        "sg13g2_inv_4/typ/edge_probe_slow_s2",
    ]


def test_a_probe_that_never_settles_is_a_miss(monkeypatch, tmp_path):
    widest = spice.PROBE_GAP_NS * 2**spice.PROBE_DOUBLINGS
    grid = target(lambda s, l: 0.0, [0.0186, 0.0966], [0.001, 1.2], tmp_path, None)
    decks = []
    monkeypatch.setattr(characterise, "run_batch", fake_batch(widest * 1.01, decks=decks))
    characterise.probe([grid], 1)
    assert grid.gap is None and "not settled within 64 ns" in grid.miss and "largest load" in grid.miss
    assert not any(arc.run.name.endswith("/edge_probe") for arc in decks)
    settling = target(lambda s, l: 0.0, [0.0186, 0.0966], [0.001, 1.2], tmp_path, None)
    monkeypatch.setattr(characterise, "run_batch", fake_batch(widest * 0.99))
    characterise.probe([settling], 1)
    assert settling.miss is None


def test_a_missed_cell_is_left_out_of_its_library(tmp_path):
    config = project.load(Path(__file__).parent.parent)
    done = target(lambda s, l: 0.01 + s + l, [0.0186, 0.0966], [0.001, 0.0936])
    done.known[(0.0186, 0.001)].update(rise_capacitance=0.0126, fall_capacitance=0.0124)
    done.done = True
    missed = target(lambda s, l: 0.01 + s + l, [0.0186, 0.0966], [0.001, 0.0936])
    missed.cell = cells.describe("ihp-sg13g2", "sg13g2_inv_8", TYP)
    missed.miss = "interpolation between points still at 1.20 of the bound"
    [path] = characterise.write_libraries(config, [done, missed], tmp_path)
    text = path.read_text()
    assert path.name == "ebbxt_core_typ.lib"
    assert "cell (sg13g2_inv_4)" in text and "sg13g2_inv_8" not in text
    done.done = False
    assert characterise.write_libraries(config, [done, missed], tmp_path) == []
    assert not path.exists()


def pad_target(folder, netlist=None):
    # probed, with an output edge of 1.2 ns over the whole swing
    cell = cells.describe("ihp-sg13g2", "sg13g2_IOPadOut4mA", TYP)
    thresholds = kit.thresholds("ihp-sg13g2", "sg13g2_io", TYP)
    return Target(cell, TYP, thresholds, "ihp-sg13g2", "", [0.02, 0.1], [1.0, 2.0], folder, netlist, output_edge=1.2)


def test_the_pad_deck_feeds_both_supplies_and_drives_c2p_at_vdd(tmp_path):
    netlist = tmp_path / "sg13g2_IOPadOut4mA.sp"
    arc = characterise.arc_run(pad_target(tmp_path, netlist), 0.1, [1.0, 2.0], "check", 10.0)
    assert arc.rise_ramp == pytest.approx(0.1 / 0.8)
    for line in ["Viovdd iovdd 0 3.3", "Viovss iovss 0 0", "Vvdd vdd 0 1.2", "Vvss vss 0 0"]:
        assert line in arc.run.deck.splitlines()
    assert "Vc2p_1 c2p_1 0 PWL(0 0 0.02n 0 0.145n 1.2 " in arc.run.deck
    assert "X1 vss vdd iovss iovdd c2p_1 pad_1 sg13g2_IOPadOut4mA" in arc.run.deck
    assert f'.include "{netlist}"' in arc.run.deck and "sg13g2_io.spi" not in arc.run.deck
    # every model file for a pad, the low-voltage MOS models alone for a core cell
    assert [line.split()[1].strip('"').rsplit("/", 1)[-1] for line in arc.run.deck.splitlines() if line.startswith(".lib ")] == [
        "cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerDIO.lib",
    ]
    core = characterise.arc_run(target(lambda s, l: 0.0, [0.0186, 0.0966], [0.001, 0.0936], tmp_path), 0.0966, [0.001], "core", 2.0)
    assert [line.split()[-1] for line in core.run.deck.splitlines() if line.startswith(".lib ")] == ["mos_tt"]


def test_an_output_pad_swings_to_iovdd_and_is_timed_there(tmp_path):
    # 4 mA into 1 pF moves 3.3 V in about 0.8 ns, so the pad's 50% point follows c2p by about a nanosecond
    netlist = netlists.write("ihp-sg13g2", "sg13g2_IOPadOut4mA", "sg13g2_io", tmp_path / "pad.sp")
    grid = pad_target(tmp_path, netlist)
    arc = characterise.arc_run(grid, 0.1, [1.0], "pad", 12.0)
    values = characterise.measure_run(arc, spice.execute(arc.run, "ihp-sg13g2"))[(0.1, 1.0)]
    for name in ("cell_rise", "cell_fall"):
        assert 0.6 < values[name] < 2.0
    # 10/90 of 3.3 V: a 20/80 or 1.2 V reading would be far shorter
    assert 0.8 < values["rise_transition"] < 2.0 and 0.8 < values["fall_transition"] < 2.0
    assert 0.02 < values["rise_capacitance"] < 0.08


def test_the_written_output_takes_the_largest_load_as_its_max_capacitance():
    view = characterise.cell_view([written_target()])
    assert view.max_capacitance == 0.0936
    assert view.inputs[0].max_transition == 0.0966


def written_target():
    grid = target(lambda s, l: 0.01 + s + l, [0.0186, 0.0966], [0.001, 0.0936])
    grid.known[(0.0186, 0.001)].update(rise_capacitance=0.0126, fall_capacitance=0.0124)
    return grid


def test_the_gap_is_one_and_a_half_settling_times_and_50_ps(monkeypatch, tmp_path):
    grid = target(lambda s, l: 0.0, [0.0186, 0.0966], [0.001, 1.2], tmp_path, None)
    monkeypatch.setattr(characterise, "run_batch", fake_batch(0.0))
    characterise.probe([grid], 1)
    settle = 1.0 * (1 - spice.SETTLE_SHARE)
    assert grid.gap == pytest.approx(1.5 * settle + 0.05, abs=0.01)


def test_only_the_written_io_library_is_compared_with_the_kit(tmp_path):
    config = project.load(Path(__file__).parent.parent)
    cell = cells.describe("ihp-sg13g2", "sg13g2_IOPadIn", TYP)
    slews, loads = cells.kit_grid("ihp-sg13g2", cell, TYP)
    pad = Target(cell, TYP, kit.thresholds("ihp-sg13g2", "sg13g2_io", TYP), "ihp-sg13g2", "", slews, loads, tmp_path)
    for slew in slews:
        for load in loads:
            pad.known[(slew, load)] = {name: 0.1 + slew + load for name in TABLES}
    pad.known[(slews[0], loads[0])].update(rise_capacitance=0.11, fall_capacitance=0.11)
    pad.done = True
    core = written_target()
    core.done = True

    written = characterise.write_libraries(config, [core, pad], tmp_path)
    assert [path.name for path in written] == ["ebbxt_core_typ.lib", "ebbxt_io_typ.lib"]
    [result] = characterise.compare_with_kit(config, [core, pad], written, tmp_path)
    assert result["library"] == "ebbxt_io_typ" and result["entries"] == 4 * len(slews) * len(loads)
    rows = (tmp_path / "lib" / "typ" / "kit_comparison.csv").read_text().splitlines()
    errors = sorted(abs(float(row.split(",")[-1])) for row in rows[1:])
    assert len(errors) == result["entries"]
    assert result["median_error_pct"] == pytest.approx(float(np.median(errors)), rel=1e-3)
    assert characterise.compare_with_kit(config, [core, pad], written[:1], tmp_path) == []


def windowed(tmp_path, light=0.4, heavy=4.0):
    # a probed target: 0.4 ns to settle at 0.001 pF and 4 ns at 1.2 pF, with output edges whose step is the gap's
    grid = target(lambda s, l: 0.0, [0.0186, 0.0966], [0.001, 1.2], tmp_path)
    grid.known = {}
    grid.gap = spice.GAP_FACTOR * heavy + spice.GAP_MARGIN_NS
    grid.settles = ((0.001, light), (1.2, heavy))
    grid.output_edge = 1.0
    return grid


def window_of(arc):
    return arc.fall_start - arc.rise_start - arc.rise_ramp


def needed(grid, load):
    (light_load, light), (heavy_load, heavy) = grid.settles
    return spice.GAP_FACTOR * (light + (heavy - light) * (load - light_load) / (heavy_load - light_load)) + spice.GAP_MARGIN_NS


def load_needing(grid, share):
    # the load whose estimated window is the given share of the gap
    light_need, heavy_need = needed(grid, 0.001), needed(grid, 1.2)
    return 0.001 + (1.2 - 0.001) * (share * grid.gap - light_need) / (heavy_need - light_need)


@pytest.mark.parametrize("share, count", [(1.0, 0), (0.7072, 0), (0.7071, 1), (0.5001, 1), (0.4999, 2), (0.2499, 4)])
def test_a_load_shortens_the_gap_while_the_shorter_window_holds_its_estimate(tmp_path, share, count):
    grid = windowed(tmp_path)
    assert characterise.band(grid, load_needing(grid, share)) == count


def test_a_load_outside_the_probed_loads_keeps_the_nearer_estimate(tmp_path):
    grid = windowed(tmp_path)
    assert characterise.band(grid, 5.0) == 0
    assert characterise.band(grid, 0.0) == characterise.band(grid, 0.001) == 6


def test_a_target_without_settling_times_runs_every_load_at_its_gap(tmp_path):
    grid = windowed(tmp_path)
    grid.settles = None
    [arc] = characterise.window_runs(grid, 0.0186, [0.001, 0.3, 1.2], "round_1_0")
    assert window_of(arc) == pytest.approx(grid.gap) and arc.loads == [0.001, 0.3, 1.2]


def stepped(tmp_path, output_edge):
    # bands of their own windows whose steps follow edges of the given length at the smallest load, rising
    # linearly to 4 ns at the largest
    grid = windowed(tmp_path)
    grid.output_edge, grid.heavy_edge = output_edge, 4.0
    return grid


@pytest.mark.parametrize("output_edge, decks", [(1.0, [[1.2], [0.05], [0.001]]), (0.05, [[0.05, 1.2], [0.001]])])
def test_a_light_band_at_a_finer_step_joins_the_deck_before_it_where_that_costs_less(tmp_path, output_edge, decks):
    # at 1 ns every band steps at the gap's step and keeps its window; at 50 ps the two light bands step finer:
    # the middle one at 4.2 ps joins the largest load's deck, at fewer points than a deck and a start of its own,
    # and the lightest at 1 ps stays apart
    grid = stepped(tmp_path, output_edge)
    assert [characterise.band(grid, load) for load in (0.001, 0.05, 1.2)] == [6, 5, 0]
    arcs = characterise.window_runs(grid, 0.0186, [0.001, 0.05, 1.2], "round_1_0")
    assert [arc.loads for arc in arcs] == decks
    for arc in arcs:
        assert tran_step(arc) == pytest.approx(characterise.deck_step(grid, 0.0186, arc.loads, grid.gap), rel=1e-3)


def test_a_light_band_stays_apart_where_joining_costs_more_than_a_start(tmp_path, monkeypatch):
    grid = stepped(tmp_path, 0.05)
    bands = {load: characterise.band(grid, load) for load in (0.001, 0.4)}
    assert bands[0.001] > bands[0.4] > 0
    groups = [(bands[0.4], [0.4]), (bands[0.001], [0.001])]
    together = characterise.deck_points(grid, 0.0186, [0.4, 0.001], bands[0.4])
    apart = characterise.deck_points(grid, 0.0186, [0.4], bands[0.4]) + characterise.deck_points(grid, 0.0186, [0.001], bands[0.001])
    assert together > apart
    monkeypatch.setattr(characterise, "DECK_START_POINTS", together - apart - 1)
    assert not characterise.merges(grid, 0.0186, *groups)
    monkeypatch.setattr(characterise, "DECK_START_POINTS", together - apart + 1)
    assert characterise.merges(grid, 0.0186, *groups)


def test_each_band_runs_its_own_deck_at_the_gap_step(tmp_path):
    grid = windowed(tmp_path)
    arcs = characterise.window_runs(grid, 0.0186, [0.001, 0.3, 0.6, 0.9, 1.2], "round_1_0")
    assert [(arc.run.folder.name, arc.loads) for arc in arcs] == [
        ("round_1_0_b0", [0.9, 1.2]), ("round_1_0_b1", [0.6]), ("round_1_0_b3", [0.3]), ("round_1_0_b6", [0.001]),
    ]
    assert [window_of(arc) for arc in arcs] == pytest.approx([grid.gap * 2 ** (-k / 2) for k in (0, 1, 3, 6)])
    for arc, load in zip(arcs, (1.2, 0.6, 0.3, 0.001)):
        assert window_of(arc) >= needed(grid, load) - 1e-9
    full = characterise.arc_run(grid, 0.0186, [1.2], "full", grid.gap)
    assert {tran_step(arc) for arc in arcs} == {tran_step(full)}


def settling_round(monkeypatch, settles, decks):
    # decks whose loads settle in the given time once the window holds it
    def run_batch(arcs, label, workers):
        decks.extend(arcs)
        return {arc.run.name: [] for arc in arcs}

    def measure_run(arc, plots):
        late = [load for load in arc.loads if settles(load) > window_of(arc)]
        if late:
            raise measure.NotSettledError(f"y_0 is 0.6 V at {arc.fall_start:.4g}, not settled at 0 V")
        # with transitions of 1 ns, which every step of these decks resolves
        found = {(arc.slew, load): {name: load for name in TABLES} for load in arc.loads}
        for values in found.values():
            values.update(rise_transition=1.0, fall_transition=1.0)
        return found

    monkeypatch.setattr(characterise, "run_batch", run_batch)
    monkeypatch.setattr(characterise, "measure_run", measure_run)


@pytest.mark.parametrize("late, names", [(-1e-3, ["round_1_0_b6"]), (1e-3, ["round_1_0_b6", "round_1_0_b6_x2"])])
def test_a_window_just_short_of_the_settling_time_doubles_once(monkeypatch, tmp_path, late, names):
    grid = windowed(tmp_path)
    decks = []
    settling_round(monkeypatch, lambda load: grid.gap / 8 + late, decks)
    characterise.run_round(characterise.window_runs(grid, 0.0186, [0.001], "round_1_0"), "round 1", 1)
    assert [arc.run.folder.name for arc in decks] == names
    assert [window_of(arc) for arc in decks] == pytest.approx([grid.gap / 8, grid.gap / 4][: len(names)])
    assert grid.miss is None and grid.known[(0.0186, 0.001)]["cell_rise"] == 0.001


def test_a_deck_not_settled_at_the_gap_is_a_miss(monkeypatch, tmp_path):
    grid = windowed(tmp_path)
    decks = []
    settling_round(monkeypatch, lambda load: grid.gap * 1.01 if load > 1 else 0.1, decks)
    characterise.run_round(characterise.window_runs(grid, 0.0186, [0.001, 1.2], "round_1_0"), "round 1", 1)
    assert [arc.run.folder.name for arc in decks] == ["round_1_0_b0", "round_1_0_b6"]
    assert grid.miss == "sg13g2_inv_4/typ/round_1_0_b0: y_0 is 0.6 V at 6.101, not settled at 0 V"


def test_a_deck_short_of_the_gap_widens_up_to_the_gap_and_no_further(monkeypatch, tmp_path):
    grid = windowed(tmp_path)
    decks = []
    settling_round(monkeypatch, lambda load: grid.gap * 0.99, decks)
    characterise.run_round(characterise.window_runs(grid, 0.0186, [0.001], "round_1_0"), "round 1", 1)
    assert [window_of(arc) for arc in decks] == pytest.approx([grid.gap / 8, grid.gap / 4, grid.gap / 2, grid.gap])
    assert grid.miss is None


def side_target(name, pin, folder=Path("unused"), slews=(0.0186, 0.0966), loads=(0.001, 0.0936)):
    # probed, with an output edge of 40 ps over the whole swing
    cell = cells.describe("ihp-sg13g2", name, TYP)
    thresholds = kit.thresholds("ihp-sg13g2", "sg13g2_stdcell", TYP)
    return Target(cell, TYP, thresholds, "ihp-sg13g2", "", list(slews), list(loads), folder, None, pin, output_edge=0.04)


@pytest.mark.parametrize(
    "name, pin, instance",
    [
        ("sg13g2_nand2_1", "A", "X0 y_0 a_0 vdd vdd vss sg13g2_nand2_1"),
        ("sg13g2_nand2_1", "B", "X0 y_0 vdd b_0 vdd vss sg13g2_nand2_1"),
        ("sg13g2_nor2_1", "A", "X0 y_0 a_0 vss vdd vss sg13g2_nor2_1"),
        ("sg13g2_nor2_1", "B", "X0 y_0 vss b_0 vdd vss sg13g2_nor2_1"),
    ],
)
def test_the_arc_deck_holds_the_side_input_on_its_non_controlling_rail(tmp_path, name, pin, instance):
    arc = characterise.arc_run(side_target(name, pin, tmp_path), 0.0966, [0.001], "check", 2.0)
    net = pin.lower()
    assert instance in arc.run.deck.splitlines()
    assert f"V{net}_0 {net}_0 0 PWL(0 0 0.02n 0 0.181n 1.2 " in arc.run.deck
    assert f"write out.raw v({net}_0) v(y_0) i(v{net}_0)\n" in arc.run.deck
    assert arc.run.name == f"{name}/typ/{pin}/check"


def test_a_cell_with_side_inputs_needs_the_pin_of_its_arc():
    cell = cells.describe("ihp-sg13g2", "sg13g2_nand2_1", TYP)
    thresholds = kit.thresholds("ihp-sg13g2", "sg13g2_stdcell", TYP)
    with pytest.raises(characterise.CharacteriseError, match="one arc at a time"):
        Target(cell, TYP, thresholds, "ihp-sg13g2", "", [0.0186], [0.001], Path("unused"))
    with pytest.raises(cells.CellError, match="no arc from C"):
        side_target("sg13g2_nand2_1", "C").arc


@pytest.mark.parametrize("name, pin", [("sg13g2_nand2_1", "A"), ("sg13g2_nor2_1", "B")])
def test_a_two_input_cell_switches_from_each_pin_and_gives_that_pin_s_capacitance(tmp_path, name, pin):
    grid = side_target(name, pin, tmp_path)
    arc = characterise.arc_run(grid, 0.0966, [0.001, 0.0936], "edges", 4.0)
    values = characterise.measure_run(arc, spice.execute(arc.run, "ihp-sg13g2"))
    light, heavy = values[(0.0966, 0.001)], values[(0.0966, 0.0936)]
    for table in TABLES:
        assert 0 < light[table] < heavy[table]
    # the kit states about 3 fF for either pin of either cell
    assert 0.002 < light["rise_capacitance"] < 0.005 and 0.002 < light["fall_capacitance"] < 0.005


def test_a_side_input_on_its_controlling_rail_leaves_the_output_still(tmp_path):
    grid = side_target("sg13g2_nand2_1", "A", tmp_path)
    # the arc as a constant low side input would give it
    held_low = replace(grid.cell.arcs[0], sides=(("B", 0),))
    grid.cell = replace(grid.cell, arcs=(held_low, grid.cell.arcs[1]))
    arc = characterise.arc_run(grid, 0.0966, [0.001], "controlling", 2.0)
    assert "X0 y_0 a_0 vss vdd vss sg13g2_nand2_1" in arc.run.deck
    with pytest.raises(measure.MeasureError):
        characterise.measure_run(arc, spice.execute(arc.run, "ihp-sg13g2"))


def test_each_input_of_a_cell_gets_a_target_and_a_folder_of_its_own(tmp_path):
    config = project.load(Path(__file__).parent.parent)
    found = characterise.build_targets(config, ["sg13g2_inv_4", "sg13g2_nor2_1"], ["typ"], tmp_path)
    assert [(target.key, target.pin) for target in found] == [
        ("sg13g2_inv_4/typ", "A"), ("sg13g2_nor2_1/typ/A", "A"), ("sg13g2_nor2_1/typ/B", "B"),
    ]
    folders = [target.folder.relative_to(tmp_path / "runs" / "characterise" / "typ") for target in found]
    assert folders == [Path("sg13g2_inv_4"), Path("sg13g2_nor2_1/A"), Path("sg13g2_nor2_1/B")]
    # each arc grows its own grid
    found[1].slews.append(3.0)
    assert 3.0 not in found[2].slews


def done_arc(name, pin, capacitance, offset=0.0):
    grid = side_target(name, pin)
    for slew in characterise.check_points(grid.slews):
        for load in characterise.check_points(grid.loads):
            grid.known[(slew, load)] = {table: 0.01 + offset + slew + load for table in TABLES}
    grid.known[(0.0186, 0.001)].update(rise_capacitance=capacitance, fall_capacitance=capacitance)
    grid.done = True
    return grid


def test_a_two_input_cell_is_written_with_an_arc_from_each_pin(tmp_path):
    config = project.load(Path(__file__).parent.parent)
    arcs = [done_arc("sg13g2_nand2_1", "A", 0.0029), done_arc("sg13g2_nand2_1", "B", 0.0031, 0.002)]
    [path] = characterise.write_libraries(config, arcs, tmp_path)
    written = liberty.read(path).child("cell", "sg13g2_nand2_1")
    assert written.child("pin", "A").number("capacitance") == pytest.approx(0.0029)
    assert written.child("pin", "B").number("capacitance") == pytest.approx(0.0031)
    output = written.child("pin", "Y")
    assert output.attributes["function"] == "!(A*B)"
    timings = output.children("timing")
    assert [(timing.attributes["related_pin"], timing.attributes["timing_sense"]) for timing in timings] == [
        ("A", "negative_unate"), ("B", "negative_unate"),
    ]
    assert timings[1].child("cell_rise", "delay_sg13g2_nand2_1_B_2x2").floats("values")[0] == pytest.approx(0.0316)
    assert characterise.misses(arcs) == {}


def test_a_two_input_cell_with_a_missed_arc_is_left_out_and_named_with_that_arc(tmp_path):
    config = project.load(Path(__file__).parent.parent)
    arcs = [done_arc("sg13g2_nor2_1", "A", 0.003), done_arc("sg13g2_nor2_1", "B", 0.003), written_target()]
    arcs[1].miss = "interpolation between points still at 1.20 of the bound"
    arcs[2].done = True
    [path] = characterise.write_libraries(config, arcs, tmp_path)
    text = path.read_text()
    assert "cell (sg13g2_inv_4)" in text and "sg13g2_nor2_1" not in text
    assert characterise.misses(arcs) == {"sg13g2_nor2_1/typ": "arc from B: interpolation between points still at 1.20 of the bound"}
    summary = characterise.summary(arcs)
    assert not summary["sg13g2_nor2_1/typ/A"]["written"] and not summary["sg13g2_nor2_1/typ/B"]["written"]
    assert summary["sg13g2_nor2_1/typ/A"]["side_inputs"] == {"B": 0} and summary["sg13g2_inv_4/typ"]["written"]


def test_a_cell_written_without_an_arc_from_each_pin_fails():
    with pytest.raises(characterise.CharacteriseError, match=r"the arcs characterised are \['A'\], not one from each of \['A', 'B'\]"):
        characterise.cell_view([done_arc("sg13g2_nand2_1", "A", 0.003)])
    with pytest.raises(characterise.CharacteriseError, match="not one from each"):
        characterise.cell_view([done_arc("sg13g2_nand2_1", "A", 0.003), done_arc("sg13g2_nand2_1", "A", 0.003)])


# the study corner


def test_the_study_transitions_continue_the_kit_index_by_doubling_past_1000_ns():
    index = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
    found = characterise.study_transitions(index)
    assert found[:7] == index
    assert found[7:] == [5.0148, 10.0296, 20.0592, 40.1184, 80.2368, 160.474, 320.948, 641.896, 1283.79]
    assert found[-2] < characterise.STUDY_TRANSITION_NS <= found[-1]
    assert characterise.study_transitions([0.5, 1000.0]) == [0.5, 1000.0]


def test_only_core_cells_with_one_input_run_at_the_study_corner():
    refused = characterise.study_cells(project.load(Path(__file__).parent.parent), ["sg13g2_inv_4", "sg13g2_nand2_1", "sg13g2_IOPadIn", "sg13g2_buf_1"])
    assert list(refused) == ["sg13g2_nand2_1", "sg13g2_IOPadIn"]
    assert refused["sg13g2_IOPadIn"].startswith("an I/O cell needs iovdd")


def study_batch(settled_from_window, decks):
    # the fake probe runs of fake_batch at the study supply of 0.3 V
    batch = fake_batch(settled_from_window, decks=decks)

    def run_batch(arcs, label, workers):
        results = batch(arcs, label, workers)
        for plots in results.values():
            for name in plots[0].data:
                if name.startswith("v("):
                    plots[0].data[name] = plots[0].data[name] * project.STUDY.vdd / 1.2
        return results

    return run_batch


def test_the_study_targets_run_the_smallest_load_and_probe_its_edge_at_the_windows_step(monkeypatch, tmp_path):
    decks = []
    # an output that settles in 1 ns once the window reaches 100 ns
    monkeypatch.setattr(characterise, "run_batch", study_batch(100.0, decks))
    [found] = characterise.study_targets(project.load(Path(__file__).parent.parent), ["sg13g2_inv_4"], tmp_path)
    assert found.corner == project.STUDY and found.done and found.miss is None
    assert found.loads == [0.001] and found.slews[-1] == 1283.79
    assert found.folder == tmp_path / "runs" / "characterise" / "subvt" / "sg13g2_inv_4"
    assert "Vvdd vdd 0 0.3" in decks[0].run.deck and ".lib" in decks[0].run.deck

    # the probe doubles past 64 ns, and the edge probe steps at its window, not at the 31 ps input ramp
    windows = [arc.fall_start - arc.rise_start - arc.rise_ramp for arc in decks[:-2]]
    assert windows == pytest.approx([2.0 * 2**doubling for doubling in range(7)])
    edge, slow = decks[-2:]
    assert edge.run.name.endswith("/edge_probe") and slow.run.name.endswith("/edge_probe_slow")
    assert tran_step(slow) == pytest.approx(window_of(slow) / spice.SETTLE_STEPS, rel=1e-3)
    assert tran_step(edge) == pytest.approx((edge.fall_start - edge.rise_start - edge.rise_ramp) / spice.SETTLE_STEPS, rel=1e-3)


def test_a_study_target_that_never_settles_is_a_miss_at_the_study_doublings(monkeypatch, tmp_path):
    decks = []
    monkeypatch.setattr(characterise, "run_batch", study_batch(1e9, decks))
    [found] = characterise.study_targets(project.load(Path(__file__).parent.parent), ["sg13g2_inv_4"], tmp_path)
    widest = spice.PROBE_GAP_NS * 2**spice.STUDY_PROBE_DOUBLINGS
    assert not found.done and found.miss == f"output not settled within {widest:g} ns of the input edge at the largest load"
    assert len(decks) == spice.STUDY_PROBE_DOUBLINGS + 1


FIXTURE = Path(__file__).parent / "fixtures" / "sg13g2_inv_4.spice"


def extracted_project(root: Path):
    return replace(project.load(Path(__file__).parent.parent, project.EXTRACTED_CONFIGURATION), root=root)


def never_run(arcs, label, workers):
    raise AssertionError(f"{label} ran without its extracted netlist")


@pytest.mark.parametrize("content", [None, "", "\n  \n"], ids=["missing", "empty", "blank"])
def test_a_missing_or_empty_extracted_netlist_stops_with_its_cell_named(monkeypatch, tmp_path, content):
    config = extracted_project(tmp_path)
    if content is not None:
        (tmp_path / "build" / "extracted").mkdir(parents=True)
        (tmp_path / "build" / "extracted" / "sg13g2_inv_4.spice").write_text(content)
    monkeypatch.setattr(characterise, "run_batch", never_run)
    with pytest.raises(characterise.CharacteriseError, match=r"^sg13g2_inv_4: the extracted netlist .*sg13g2_inv_4\.spice is missing or empty"):
        characterise.characterise(config, ["sg13g2_inv_4"], ["typ"], tmp_path / "build")


@pytest.mark.parametrize(
    "old, new, message",
    [
        (".subckt sg13g2_inv_4 Y A VDD VSS", ".subckt sg13g2_inv_4 Y A VDD VSS VNW", r"has ports \['Y', 'A', 'VDD', 'VSS', 'VNW'\]"),
        (".subckt sg13g2_inv_4 Y A VDD VSS", ".subckt sg13g2_inv_2 Y A VDD VSS", "cell sg13g2_inv_4 has no subcircuit"),
        ("w=0.74u l=0.13u pre_layout=0\nX3", "w=0.74u l=0.13u\nX3", r"without pre_layout=0: \['X2'\]"),
        ("l=0.13u pre_layout=0\nX7", "l=0.13u pre_layout=1\nX7", r"without pre_layout=0: \['X6'\]"),
    ],
)
def test_an_extracted_netlist_of_other_ports_or_with_the_kit_s_estimates_is_refused(tmp_path, old, new, message):
    text = FIXTURE.read_text()
    assert old in text
    path = tmp_path / "sg13g2_inv_4.spice"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.extracted_ports(path, cells.describe("ihp-sg13g2", "sg13g2_inv_4", TYP))


def extracted_target(folder: Path, netlist: Path) -> Target:
    cell = cells.describe("ihp-sg13g2", "sg13g2_inv_4", TYP)
    result = Target(cell, TYP, kit.thresholds("ihp-sg13g2", "sg13g2_stdcell", TYP), "ihp-sg13g2", "", [0.0186], [0.001], folder, netlist)
    result.ports = characterise.extracted_ports(netlist, cell)
    # probed, with an output edge of 40 ps over the whole swing
    result.output_edge = 0.04
    return result


def test_the_extracted_deck_includes_the_extraction_alone_and_wires_its_ports_by_name(tmp_path):
    reordered = tmp_path / "reordered.spice"
    reordered.write_text(FIXTURE.read_text().replace(".subckt sg13g2_inv_4 Y A VDD VSS", ".subckt sg13g2_inv_4 VSS Y VDD A"))
    for netlist, instance in [(FIXTURE, "X0 y_0 a_0 vdd vss sg13g2_inv_4"), (reordered, "X0 vss y_0 vdd a_0 sg13g2_inv_4")]:
        deck = characterise.arc_run(extracted_target(tmp_path, netlist), 0.0966, [0.001], "check", 2.0).run.deck
        assert instance in deck.splitlines()
        assert f'.include "{netlist}"' in deck and "sg13g2_stdcell.spice" not in deck


def test_an_extracted_netlist_with_its_ports_in_another_order_gives_the_same_tables(tmp_path):
    reordered = tmp_path / "reordered.spice"
    reordered.write_text(FIXTURE.read_text().replace(".subckt sg13g2_inv_4 Y A VDD VSS", ".subckt sg13g2_inv_4 A VSS Y VDD"))
    figures = []
    for name, netlist in [("kit_order", FIXTURE), ("reordered", reordered)]:
        arc = characterise.arc_run(extracted_target(tmp_path / name, netlist), 0.0966, [0.001, 0.0936], name, 2.0)
        figures.append(characterise.measure_run(arc, spice.execute(arc.run, "ihp-sg13g2")))
    assert figures[0] == figures[1]
    light, heavy = figures[0][(0.0966, 0.001)], figures[0][(0.0966, 0.0936)]
    assert heavy["cell_fall"] < heavy["cell_rise"] and all(0 < light[name] < heavy[name] for name in TABLES)


def test_the_extracted_library_goes_to_its_own_folder_under_its_own_name(tmp_path):
    config = extracted_project(tmp_path)
    done = written_target()
    done.done = True
    [path] = characterise.write_libraries(config, [done], tmp_path)
    assert path == tmp_path / "lib" / "extracted" / "typ" / "ebbxt_core_extracted_typ.lib"
    text = path.read_text()
    assert "library (ebbxt_core_extracted_typ)" in text and "signoff extract" in text
    assert characterise.outputs(["sg13g2_inv_4"], ["typ"], tmp_path, True) == [
        path,
        tmp_path / "lib" / "extracted" / "typ" / "characterisation.json",
        tmp_path / "lib" / "extracted" / "typ" / "kit_comparison.json",
        tmp_path / "lib" / "extracted" / "typ" / "kit_comparison.csv",
    ]


def edge_round(monkeypatch, edges, decks):
    # decks that settle, whose smallest load's edge over the whole swing is edges(step) at the deck's step
    def run_batch(arcs, label, workers):
        decks.extend(arcs)
        return {arc.run.name: [] for arc in arcs}

    def measure_run(arc, plots):
        found = {}
        for load in arc.loads:
            edge = edges(arc.step) if load == min(arc.loads) else 1.0
            found[(arc.slew, load)] = {"cell_rise": arc.step, "cell_fall": arc.step, "rise_transition": 0.6 * edge, "fall_transition": 0.6 * edge}
        return found

    monkeypatch.setattr(characterise, "run_batch", run_batch)
    monkeypatch.setattr(characterise, "measure_run", measure_run)


def test_a_deck_whose_step_misses_its_own_edge_runs_again_finer_and_keeps_that_run_alone(monkeypatch, tmp_path):
    # the estimate of 40 ps gives a step of 1 ps, and the deck's edge comes out at 30 ps, asking for 0.75 ps
    grid = windowed(tmp_path)
    grid.output_edge = 0.05
    decks = []
    edge_round(monkeypatch, lambda step: 0.03, decks)
    characterise.run_round(characterise.window_runs(grid, 0.0186, [0.001], "round_1_0"), "round 1", 1)
    assert [arc.run.folder.name for arc in decks] == ["round_1_0_b6", "round_1_0_b6_s2"]
    assert [arc.step for arc in decks] == pytest.approx([0.001, characterise.RESOLVE_SHARE * 0.03 / spice.RAMP_STEPS])
    assert window_of(decks[1]) == pytest.approx(window_of(decks[0]))
    assert grid.miss is None and grid.known[(0.0186, 0.001)]["cell_rise"] == pytest.approx(decks[1].step)


def test_a_deck_whose_edge_outruns_every_finer_step_is_a_miss_after_its_runs(monkeypatch, tmp_path):
    grid = windowed(tmp_path)
    grid.output_edge = 0.05
    decks = []
    edge_round(monkeypatch, lambda step: 30 * step, decks)
    characterise.run_round(characterise.window_runs(grid, 0.0186, [0.001], "round_1_0"), "round 1", 1)
    assert len(decks) == characterise.RESOLVE_RUNS
    assert (0.0186, 0.001) not in grid.known
    last = decks[-1]
    assert grid.miss == (
        f"sg13g2_inv_4/typ/round_1_0_b6_s3: a maximum step of {last.step * 1e3:.4g} ps does not resolve the fastest output "
        f"edge of {30 * last.step * 1e3:.4g} ps over the whole swing after 3 runs"
    )


def test_a_deck_widened_after_a_finer_run_keeps_the_finer_step(monkeypatch, tmp_path):
    grid = windowed(tmp_path)
    grid.output_edge = 0.05
    decks = []
    edge_round(monkeypatch, lambda step: 0.03, decks)
    arc = characterise.window_runs(grid, 0.0186, [0.001], "round_1_0")[0]
    finer = characterise.finer(arc, 0.03)
    wider = characterise.widened(finer)
    assert wider.step == finer.step and wider.runs == 2 and window_of(wider) == pytest.approx(2 * window_of(arc))


@pytest.mark.parametrize("share, kept", [(1.0, True), (0.999, False)])
def test_the_settling_probe_keeps_the_largest_load_s_edge_only_where_its_step_resolves_it(monkeypatch, tmp_path, share, kept):
    # the settling probe of 2 ns steps at 5 ps, which resolves an edge of 200 ps and no shorter one
    grid = target(lambda s, l: 0.0, [0.0186, 0.0966], [0.001, 1.2], tmp_path, None)
    heavy = share * spice.RAMP_STEPS * 2.0 / spice.SETTLE_STEPS
    batch = fake_batch(0.0)

    def run_batch(arcs, label, workers):
        results = batch(arcs, label, workers)
        for arc in arcs:
            if arc.run.name.endswith("/probe_0"):
                results[arc.run.name] = probe_plot_at(arc, [(heavy, heavy), (0.1, 0.1)])
        return results

    monkeypatch.setattr(characterise, "run_batch", run_batch)
    characterise.probe([grid], 1)
    assert grid.miss is None
    assert grid.heavy_edge == (pytest.approx(heavy, rel=1e-3) if kept else None)


def test_a_target_of_one_input_transition_probes_its_edge_once(monkeypatch, tmp_path):
    grid = target(lambda s, l: 0.0, [0.0186], [0.001, 1.2], tmp_path, None)
    decks = []
    monkeypatch.setattr(characterise, "run_batch", fake_batch(0.0, decks=decks))
    characterise.probe([grid], 1)
    assert [arc.run.folder.name for arc in decks] == ["probe_0", "edge_probe"]
    assert grid.output_edge == pytest.approx(0.1, rel=1e-3) and grid.slow_edge is None
