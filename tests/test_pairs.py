import itertools
import json
import math
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from ebbxt import cases, measure, pairs, project, raw, routes, routeset, spice, stack
from tests.test_routes import written_cells

ROOT = Path(__file__).parent.parent
SAMPLE = Path(__file__).parent / "cases" / "ring_sample.toml"
METAL = stack.kit_stack("ihp-sg13g2")


def two_lines_deck(case: str) -> str:
    # two identical lines driven through R by ideal steps, coupled at their far nodes
    aggressor_rises = cases.SWITCHING[case] > 0
    start, end = ("0", "1") if aggressor_rises else ("1", "0")
    return "\n".join(
        [
            f"* two coupled RC lines, {case}",
            "Vv v_in 0 PWL(0 0 1n 0 1.001n 1)",
            f"Va a_in 0 PWL(0 {start} 1n {start} 1.001n {end})",
            "Rv v_in v_far 1k",
            "Ra a_in a_far 1k",
            "Cv v_far 0 100f",
            "Ca a_far 0 100f",
            "Cc v_far a_far 50f",
            ".control",
            "tran 0.1p 3n 0 0.1p",
            "write out.raw v(v_in) v(v_far)",
            "quit",
            ".endc",
            ".end",
        ]
    )


@pytest.mark.parametrize("case, by_hand", [("in_phase", 1e3 * 100e-15 * math.log(2)), ("out_of_phase", 1e3 * (100e-15 + 2 * 50e-15) * math.log(2))])
def test_two_coupled_lines_by_hand(tmp_path, case, by_hand):
    [plot] = spice.execute(spice.Run(case, tmp_path / case, two_lines_deck(case), 3e-9), "ihp-sg13g2")
    time = plot.time * 1e9
    found = measure.delay(time, plot["v(v_in)"], plot["v(v_far)"], 1.0, 1.0, True, True, SimpleNamespace(input_rise=0.5, output_rise=0.5), 0.5, 3.0)
    assert found * 1e-9 == pytest.approx(by_hand, rel=0.01)


@pytest.mark.parametrize(
    "deltas, failed",
    [
        ({"in_phase/rise": -2.01, "out_of_phase/rise": 2.01}, []),
        ({"in_phase/rise": -1.99, "out_of_phase/rise": 2.01}, ["x/in_phase/rise"]),
        ({"in_phase/rise": -2.01, "out_of_phase/rise": 1.99}, ["x/out_of_phase/rise"]),
        ({"in_phase/fall": 3.0, "out_of_phase/fall": -3.0}, ["x/in_phase/fall", "x/out_of_phase/fall"]),
    ],
)
def test_the_sign_check_limits(deltas, failed):
    assert [key for key, _ in pairs.sign_failures(deltas, "x")] == failed


@pytest.mark.parametrize("delay, refused", [(0.03999, True), (0.04, False), (0.2, False)])
def test_the_quiet_path_floor(delay, refused):
    quiet = {"rise": {"path_delay_ns": 0.2}, "fall": {"path_delay_ns": delay}}
    failures = pairs.quiet_floor_failures(quiet, "route r at typ")
    assert bool(failures) == refused
    if refused:
        assert "route r at typ: the quiet path delay of the fall edge is 40.0 ps, under 40 ps" == failures[0]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_skew_and_extremes_with_unequal_deltas_in_both_orders(order):
    skews = [-0.2, -0.1, 0.0, 0.1, 0.2][::order]
    deltas = [5.0, 30.0, 20.0, 41.0, 10.0][::order]
    points = dict(zip(skews, deltas))
    assert pairs.worst(points, "out_of_phase") == 0.1
    assert pairs.worst(points, "in_phase") == -0.2
    assert pairs.bisect(points, "out_of_phase") == pytest.approx(0.05)
    assert pairs.bisect(points, "in_phase") == pytest.approx(-0.15)
    found = pairs.extremes(points)
    assert (found["largest_ps"], found["largest_skew_ns"], found["least_ps"], found["least_skew_ns"]) == (41.0, 0.1, 5.0, -0.2)
    assert [skew for skew, _ in found["points"]] == sorted(skews)


@pytest.mark.parametrize(
    "case, deltas, middle",
    [
        ("out_of_phase", [5.0, 20.0, 41.0, 30.0, 10.0], 0.05),
        ("out_of_phase", [5.0, 30.0, 41.0, 20.0, 10.0], -0.05),
        ("in_phase", [-5.0, -20.0, -41.0, -30.0, -10.0], 0.05),
        ("in_phase", [-5.0, -30.0, -41.0, -20.0, -10.0], -0.05),
    ],
)
def test_the_bisection_halves_toward_the_worse_neighbour_on_either_side(case, deltas, middle):
    points = dict(zip([-0.2, -0.1, 0.0, 0.1, 0.2], deltas))
    assert pairs.bisect(points, case) == pytest.approx(middle)


def test_skew_points_are_symmetric_about_alignment():
    points = pairs.skew_points(0.1)
    assert len(points) == pairs.SKEW_POINTS and points[0] == -0.1 and points[-1] == 0.1
    assert points[pairs.SKEW_POINTS // 2] == 0.0


@pytest.mark.parametrize("victim_positive, aggressor_positive", [(False, False), (False, True), (True, False)])
def test_phase_is_judged_at_the_far_nodes(victim_positive, aggressor_positive):
    victim, aggressor = SimpleNamespace(positive=victim_positive), SimpleNamespace(positive=aggressor_positive)
    for rising in (True, False):
        victim_far = rising == victim_positive
        same = pairs.aggressor_rising(victim, aggressor, "in_phase", rising) == aggressor_positive
        other = pairs.aggressor_rising(victim, aggressor, "out_of_phase", rising) == aggressor_positive
        assert same == victim_far and other == (not victim_far)


def sample_members(corner_name="typ"):
    config = project.load(ROOT)
    corner = config.corner(corner_name)
    network = routes.network(METAL, routeset.read(SAMPLE, METAL), written_cells())
    return config, corner, pairs.build_members(config, network, corner)


def test_a_coupling_to_a_route_outside_the_deck_is_grounded():
    _, _, members = sample_members()
    victim, neighbours = pairs.group(members, "bus_left")
    lines, grounded = pairs.couplings([victim, *neighbours])
    assert lines == [f"Cv_n1 v_far n1_far {victim.route['coupling_ff']['bus_middle']:.6g}f"]
    assert grounded["bus_middle"] == pytest.approx(members["bus_middle"].route["coupling_ff"]["bus_right"])
    assert grounded["bus_left"] == 0.0

    # the neighbour's far node carries its own ground and its coupling to bus_right
    middle = neighbours[0]
    lines = pairs.route_lines(middle, 0.0, [], grounded["bus_middle"])
    [ground] = [line for line in lines if line.startswith("Cn1_ground ")]
    assert ground.startswith("Cn1_ground n1_far 0 ") and ground.endswith("f")
    farad = float(ground.split()[-1][:-1])
    assert farad == pytest.approx(middle.route["ground_ff"] + middle.route["coupling_ff"]["bus_right"], rel=1e-5)


def test_the_input_source_ramps_over_the_pin_swing_and_refuses_a_dead_edge():
    _, _, members = sample_members()
    victim, _ = pairs.group(members, "in_victim")
    assert victim.ramp == pytest.approx(0.12 / 0.8)
    line = pairs.source(victim, 0.0, [pairs.Edge(0.05, True), pairs.Edge(2.0, False)])
    assert line == "Vv_in v_in 0 PWL(0n 0 0.05n 0 0.2n 3.3 2n 3.3 2.15n 0)"
    with pytest.raises(pairs.PairError, match="does not change the input"):
        pairs.source(victim, 3.3, [pairs.Edge(0.05, True)])
    assert victim.stage_vector == "v(xv_drv.xleveldown.padres_n)"


def test_a_truncated_or_incomplete_pair_run_fails(tmp_path):
    config, corner, members = sample_members()
    victim, neighbours = pairs.group(members, "core_victim")
    edges, levels = pairs.quiet_edges(victim, neighbours, 2.0)
    files = pairs.netlist_files(config, {victim.name: victim}, tmp_path, "test")
    run = pairs.pair_run(config, files, victim, [victim, *neighbours], cases.QUIET, edges, levels, 2.0, tmp_path / "short")
    # cut the run short at 2 ns
    run.run.deck = re.sub(r"^tran (\S+) (\S+) ", r"tran \1 2n ", run.run.deck, flags=re.M)
    with pytest.raises(pairs.PairError, match="pair runs failed"):
        pairs.execute([run], config, "test", 1)

    plot = raw.Plot("pair", "Transient Analysis", "real", ["time", "v(v_in)"], {"time": np.linspace(0, 1e-9, 3), "v(v_in)": np.zeros(3)})
    with pytest.raises(pairs.PairError, match="no vector"):
        pairs.measured(run, [plot], pairs.measure_edges)


def results(tmp_path, corner, victims, left_out=()):
    path = tmp_path / "paths" / corner / "ring_sample.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"victims": victims, "left_out": {name: "gone" for name in left_out}}))


def deltas(in_phase, out_of_phase):
    return {
        "in_phase": {"rise": {"delta_ps": in_phase}, "fall": {"delta_ps": in_phase}},
        "out_of_phase": {"rise": {"delta_ps": out_of_phase}, "fall": {"delta_ps": out_of_phase}},
    }


def test_the_sign_check_reads_every_victim_of_a_minimum_spacing_pair(tmp_path):
    names = [route for route in routeset.read(SAMPLE, METAL).routes]
    results(tmp_path, "typ", {name: deltas(-5.0, 5.0) for name in names})
    checked, failures, problems = pairs.sign_check(SAMPLE, ["typ"], tmp_path, METAL)
    assert checked == 4 * len(names) and failures == [] and problems == []

    victims = {name: deltas(-5.0, 5.0) for name in names}
    victims["bus_middle"]["out_of_phase"]["fall"]["delta_ps"] = 1.0
    del victims["core_victim"]["in_phase"]["rise"]
    del victims["in_victim"]
    results(tmp_path, "typ", victims, left_out=["out_victim"])
    checked, failures, problems = pairs.sign_check(SAMPLE, ["typ", "slow"], tmp_path, METAL)
    assert [key for key, _ in failures] == ["ring_sample/typ/bus_middle/out_of_phase/fall"]
    assert any(problem.startswith("ring_sample/typ/core_victim/in_phase/rise: no delta") for problem in problems)
    assert "ring_sample/typ/in_victim: no pair results" in problems
    assert any(problem.startswith("ring_sample/slow: no pair results") for problem in problems)
    assert not any("out_victim" in problem for problem in problems)


def ramp(time, points):
    times, values = zip(*points)
    return np.interp(time, times, values)


def synthetic_run(members, victim_name, edges, levels, stop):
    victim, neighbours = pairs.group(members, victim_name)
    run = spice.Run("synthetic", Path("synthetic"), "", stop * 1e-9)
    return pairs.PairRun(victim, [victim, *neighbours], cases.QUIET, edges, levels, stop, run)


def quiet_plot(time, far_fall=(1.1, 1.3), far_rise=(5.1, 5.5)):
    # core_victim: an inverter into sg13g2_buf_1, its neighbour's input held low
    data = {
        "time": time * 1e-9,
        "v(v_in)": ramp(time, [(0, 0), (1.0, 0), (1.161, 1.2), (5.0, 1.2), (5.161, 0), (10, 0)]),
        "v(v_far)": ramp(time, [(0, 1.2), (far_fall[0], 1.2), (far_fall[1], 0), (far_rise[0], 0), (far_rise[1], 1.2), (10, 1.2)]),
        "v(v_out)": ramp(time, [(0, 1.2), (1.3, 1.2), (1.5, 0), (5.4, 0), (5.6, 1.2), (10, 1.2)]),
        "v(n1_in)": np.zeros_like(time),
        "v(n1_far)": np.full_like(time, 1.2),
        "v(n1_out)": np.full_like(time, 1.2),
    }
    return [raw.Plot("pair", "Transient Analysis", "real", list(data), data)]


@pytest.mark.parametrize("far_fall, far_rise", [((1.1, 1.3), (5.1, 5.5)), ((1.1, 1.5), (5.1, 5.3))])
def test_edge_delays_land_on_their_input_edge(far_fall, far_rise):
    _, _, members = sample_members()
    edges = {"core_victim": [pairs.Edge(1.0, True), pairs.Edge(5.0, False)]}
    run = synthetic_run(members, "core_victim", edges, {"core_victim": 0.0, "core_aggressor": 0.0}, 10.0)
    time = np.linspace(0, 10, 100001)
    found = pairs.measure_edges(run, quiet_plot(time, far_fall, far_rise))
    # the input crosses 50% 80.5 ps into each ramp; the far node 50% lies at the middle of its own ramp
    assert found["rise"]["delay_ns"] == pytest.approx(sum(far_fall) / 2 - 1.0805, abs=1e-6)
    assert found["fall"]["delay_ns"] == pytest.approx(sum(far_rise) / 2 - 5.0805, abs=1e-6)
    assert found["rise"]["path_delay_ns"] == pytest.approx(1.4 - 1.0805, abs=1e-6)
    assert found["fall"]["stage_ns"] == pytest.approx(0.0805, abs=1e-6)
    # sg13g2_stdcell's 20/80 slews of a linear far-node edge are 0.6 of its full ramp
    assert found["rise"]["transition_ns"] == pytest.approx(0.6 * (far_fall[1] - far_fall[0]), abs=1e-6)
    assert found["fall"]["transition_ns"] == pytest.approx(0.6 * (far_rise[1] - far_rise[0]), abs=1e-6)


def test_the_settling_time_is_the_slowest_node_and_an_unsettled_window_asks_for_more():
    _, _, members = sample_members()
    edges = {"core_victim": [pairs.Edge(1.0, True), pairs.Edge(5.0, False)]}
    levels = {"core_victim": 0.0, "core_aggressor": 0.0}
    time = np.linspace(0, 10, 100001)
    settle = pairs.settle_time(synthetic_run(members, "core_victim", edges, levels, 10.0), quiet_plot(time))
    assert settle == pytest.approx(0.6, abs=0.002)
    assert pairs.settle_time(synthetic_run(members, "core_victim", edges, levels, 5.55), quiet_plot(time)) is None


def settling_run():
    _, _, members = sample_members()
    edges = {"core_victim": [pairs.Edge(1.0, True), pairs.Edge(5.0, False)]}
    levels = {"core_victim": 0.0, "core_aggressor": 0.0}
    return synthetic_run(members, "core_victim", edges, levels, 10.0), np.linspace(0, 10, 100001)


def test_a_node_that_steps_one_point_after_its_edge_counts_as_away_at_the_edge():
    run, time = settling_run()
    # the far node reaches its new rail at the point after the rising input's edge, and the other nodes settle later
    assert pairs.settle_time(run, quiet_plot(time, far_fall=(1.0, 1.0001))) == pytest.approx(0.6, abs=0.002)


def test_a_node_that_never_leaves_its_rail_fails():
    run, time = settling_run()
    # the far node already rests on the rail that the rising input drives it to
    plots = quiet_plot(time)
    plots[0].data["v(v_far)"] = np.where(time < 5.0, 0.0, plots[0].data["v(v_far)"])
    with pytest.raises(pairs.PairError, match="v_far never left its rail"):
        pairs.settle_time(run, plots)


def glitch_run():
    # core_victim held low, its aggressor rising then falling, over 8 ns
    _, _, members = sample_members()
    victim, neighbours = pairs.group(members, "core_victim")
    edges, levels = pairs.glitch_edges(victim, neighbours, False, 3.0)
    run = synthetic_run(members, "core_victim", edges, levels, 8.0)
    first, second = [edge.start for edge in edges["core_aggressor"]]
    return run, first, second, np.linspace(0, 8, 80001)


@pytest.mark.parametrize("up, down", [(0.10, 0.25), (0.25, 0.10)])
def test_glitch_peaks_follow_the_neighbours_far_node(up, down):
    run, first, second, time = glitch_run()
    # the victim's input is low, so its inverter holds the far node at 1.2 V; the aggressor's far node rises first
    far = ramp(time, [(0, 1.2), (first, 1.2), (first + 0.1, 1.2 + up), (first + 0.5, 1.2), (second, 1.2), (second + 0.1, 1.2 - down), (second + 0.5, 1.2), (8, 1.2)])
    data = {"time": time * 1e-9, "v(v_far)": far}
    peaks = pairs.glitch_peaks(run, [raw.Plot("glitch", "Transient Analysis", "real", list(data), data)])
    assert peaks == pytest.approx({"aggressor_rise": up, "aggressor_fall": down})


@pytest.mark.parametrize("offset, settled", [(0.0059, True), (-0.0059, True), (0.0061, False), (-0.0061, False)])
def test_a_glitch_run_ends_with_the_victim_within_half_a_percent_of_its_rail(offset, settled):
    run, first, second, time = glitch_run()

    # sg13g2_buf_1's input swings 1.2 V, so the far node must end within 6 mV of its 1.2 V rail
    far = ramp(time, [(0, 1.2), (first, 1.2), (first + 0.1, 1.3), (first + 0.5, 1.2), (second, 1.2), (second + 0.1, 1.1), (second + 0.5, 1.2), (7.9, 1.2), (8, 1.2 + offset)])
    data = {"time": time * 1e-9, "v(v_far)": far}
    plots = [raw.Plot("glitch", "Transient Analysis", "real", list(data), data)]
    if settled:
        assert pairs.glitch_peaks(run, plots) == pytest.approx({"aggressor_rise": 0.1, "aggressor_fall": 0.1})
    else:
        with pytest.raises(measure.MeasureError, match="v_far is .* not settled at 1.2 V"):
            pairs.glitch_peaks(run, plots)


STAGES = {"core_victim": {"rise": 0.08, "fall": 0.09}, "core_aggressor": {"rise": 0.05, "fall": 0.07}}


@pytest.mark.parametrize(
    "case, aggressor_first_rising, shifts",
    [
        # victim's rising input: 0.08 - 0.07 (aggressor input falls) - 0.2; falling: 0.09 - 0.05 + 0.1
        ("out_of_phase", False, (-0.19, 0.14)),
        # victim's rising input: 0.08 - 0.05 (aggressor input rises) - 0.2; falling: 0.09 - 0.07 + 0.1
        ("in_phase", True, (-0.17, 0.12)),
    ],
)
def test_each_neighbour_edge_is_aligned_at_the_last_stage_plus_the_skew(case, aggressor_first_rising, shifts):
    _, _, members = sample_members()
    victim, neighbours = pairs.group(members, "core_victim")
    edges, levels = pairs.switching_edges(victim, neighbours, case, STAGES, 3.0, {"rise": -0.2, "fall": 0.1})

    # the earlier neighbour edge starts at the lead, so every edge lies inside the run
    first = pairs.LEAD_NS - shifts[0]
    second = first + victim.ramp + 3.0
    assert [(edge.start, edge.rising) for edge in edges["core_victim"]] == [(pytest.approx(first), True), (pytest.approx(second), False)]
    aggressor = [(edge.start, edge.rising) for edge in edges["core_aggressor"]]
    assert aggressor == [(pytest.approx(first + shifts[0]), aggressor_first_rising), (pytest.approx(second + shifts[1]), not aggressor_first_rising)]
    assert levels == {"core_victim": 0.0, "core_aggressor": 0.0 if aggressor_first_rising else 1.2}


@pytest.mark.parametrize("case", ["in_phase", "out_of_phase"])
@pytest.mark.parametrize("skews", [(-0.2, 0.1), (0.3, -0.3), (0.3, 0.3), (-0.3, -0.3)])
def test_the_second_edges_start_a_gap_after_every_first_edge_has_ended(case, skews):
    _, _, members = sample_members()
    victim, neighbours = pairs.group(members, "core_victim")
    edges, _ = pairs.switching_edges(victim, neighbours, case, STAGES, 3.0, dict(zip(("rise", "fall"), skews)))
    ramps = {member.name: member.ramp for member in [victim, *neighbours]}
    first_end = max(own[0].start + ramps[name] for name, own in edges.items())
    second_start = min(own[1].start for own in edges.values())
    assert second_start - first_end == pytest.approx(3.0)
    assert min(own[0].start for own in edges.values()) >= pairs.LEAD_NS - 1e-12


def test_a_pad_without_a_netlist_key_is_refused(tmp_path):
    config, _, members = sample_members()
    config.netlists.pop("sg13g2_IOPadIn")
    with pytest.raises(pairs.PairError, match="sg13g2_IOPadIn has no netlist key"):
        pairs.netlist_files(config, members, tmp_path, "test")


class Stop(Exception):
    pass


def core_network():
    network = routes.network(METAL, routeset.read(SAMPLE, METAL), written_cells())
    network["routes"] = [entry for entry in network["routes"] if entry["name"] in ("core_victim", "core_aggressor")]
    return network


def fake_runner(monkeypatch, measure_with) -> list:
    # no ngspice: every run comes back empty and is measured by measure_with(run, how)
    calls = []

    def execute(runs, config, label, workers):
        calls.append((label, runs))
        return {run.run.name: [] for run in runs}

    monkeypatch.setattr(pairs, "execute", execute)
    monkeypatch.setattr(pairs, "measured", lambda run, plots, how: measure_with(run, how))
    return calls


def window(run) -> float:
    first, second = run.edges[run.victim.name]
    return second.start - first.start - run.victim.ramp


def settling(settles: dict[str, float]):
    def measure_with(run, how):
        if how is not pairs.settle_time:
            raise Stop
        need = settles[run.victim.name]
        return need if need <= window(run) else None

    return measure_with


@pytest.mark.parametrize("slow, fast", [("core_victim", "core_aggressor"), ("core_aggressor", "core_victim")])
def test_the_probe_doubles_for_the_unsettled_route_and_each_route_runs_at_its_own_gap(monkeypatch, tmp_path, slow, fast):
    config, corner, members = sample_members()
    first = spice.PROBE_GAP_NS
    settles = {slow: 1.5 * first, fast: 0.5 * first}
    calls = fake_runner(monkeypatch, settling(settles))
    with pytest.raises(Stop):
        pairs.simulate_corner(config, core_network(), corner, tmp_path, "ring_sample", False, 1)

    # probe passes
    probes = [(label, sorted(run.victim.name for run in runs), [window(run) for run in runs]) for label, runs in calls[:-1]]
    assert probes == [
        ("typ pair probes, pass 1", sorted(settles), pytest.approx([first, first])),
        ("typ pair probes, pass 2", [slow], pytest.approx([2 * first])),
    ]

    # both routes of the pair run 1.5 times the slower settling time plus 50 ps
    label, runs = calls[-1]
    assert label == "typ quiet runs"
    assert [window(run) for run in runs] == pytest.approx([1.5 * settles[slow] + 0.05] * 2)


@pytest.mark.parametrize("order", [1, -1])
def test_each_pair_runs_at_the_gap_of_its_slower_route_and_the_step_of_the_longest(monkeypatch, tmp_path, order):
    config, corner, members = sample_members()
    names = ("core_victim", "core_aggressor", "in_victim", "in_aggressor")
    # the in routes are identical, so they settle alike
    settles = dict(zip(names, (0.5, 0.8)[::order] + (2.0, 2.0)))
    calls = fake_runner(monkeypatch, settling(settles))
    with pytest.raises(Stop):
        pairs.simulate_corner(config, sample_network(*names), corner, tmp_path, "ring_sample", False, 1)
    label, runs = calls[-1]
    assert label == "typ quiet runs"

    # the identical in routes share one run; each pair's gap follows its slower route
    gaps = {name: 1.5 * max(settles[name], settles[other]) + 0.05 for name, other in zip(names, names[1::-1] + names[:1:-1])}
    assert {run.victim.name: window(run) for run in runs} == pytest.approx({name: gaps[name] for name in (run.victim.name for run in runs)})
    assert len({round(window(run), 9) for run in runs}) == 2
    longest = max(gaps.values()) / spice.SETTLE_STEPS
    for run in runs:
        ramp = min(member.ramp for member in run.members) / spice.RAMP_STEPS
        assert max_step(run) == f"{min(longest, ramp):.4g}n"


@pytest.mark.parametrize(
    "start, settle, passes",
    [
        # an estimate just short of the settling time doubles once, one past it runs once
        (4.0, 4.0 + 1e-3, [4.0, 8.0]),
        (4.0, 4.0 - 1e-3, [4.0]),
        # an estimate between two windows of the sequence starts at the shorter
        (7.9, 4.0 - 1e-3, [4.0]),
        (8.0, 4.0 - 1e-3, [8.0]),
        # no estimate, or one below 2 ns, starts at today's 2 ns; one past 64 ns at 64 ns
        (None, 3.0, [2.0, 4.0]),
        (1.0, 3.0, [2.0, 4.0]),
        (500.0, 3.0, [64.0]),
    ],
)
def test_the_probe_starts_from_the_gap_of_the_corner_before(monkeypatch, tmp_path, start, settle, passes):
    config, corner, _ = sample_members()
    calls = fake_runner(monkeypatch, settling({"core_victim": settle, "core_aggressor": 0.5}))
    starts = None if start is None else {"core_victim": start}
    with pytest.raises(Stop):
        pairs.simulate_corner(config, core_network(), corner, tmp_path, "ring_sample", False, 1, starts)
    probed = [run for _, runs in calls[:-1] for run in runs if run.victim.name == "core_victim"]
    assert [window(run) for run in probed] == pytest.approx(passes)
    assert [run.run.folder.name for run in probed] == [f"probe_{round(math.log2(value / 2.0))}" for value in passes]
    assert [window(run) for _, runs in calls[:-1] for run in runs if run.victim.name == "core_aggressor"] == [2.0]


def test_a_probe_started_late_is_still_refused_at_64_ns(monkeypatch, tmp_path):
    config, corner, _ = sample_members()
    calls = fake_runner(monkeypatch, settling({"core_victim": math.inf, "core_aggressor": 0.5}))
    with pytest.raises(pairs.PairError, match="^at typ, core_victim did not settle within 64 ns$"):
        pairs.simulate_corner(config, core_network(), corner, tmp_path, "ring_sample", False, 1, {"core_victim": 20.0})
    assert [window(runs[0]) for _, runs in calls] == pytest.approx([16.0, 32.0, 64.0])


def test_each_corner_starts_its_probe_from_the_gaps_of_the_corner_before(monkeypatch, tmp_path):
    config = project.load(ROOT)
    for corner in ("typ", "slow", "fast"):
        path = tmp_path / "routes" / corner / "ring_sample.json"
        path.parent.mkdir(parents=True)
        path.write_text(json.dumps(sample_network()))
    seen = []

    def simulate_corner(config, network, corner, build, name, skew, workers, starts):
        seen.append((corner.name, starts))
        return {"corner": corner.name, "gaps_ns": {"core_victim": len(seen) + 0.5}}

    monkeypatch.setattr(pairs, "simulate_corner", simulate_corner)
    pairs.simulate(config, "ring_sample", ["typ", "slow", "fast"], [], tmp_path)
    assert seen == [("typ", None), ("slow", {"core_victim": 1.5}), ("fast", {"core_victim": 2.5})]


def test_a_route_that_never_settles_is_refused_with_the_last_window(monkeypatch, tmp_path):
    config, corner, _ = sample_members()
    calls = fake_runner(monkeypatch, settling({"core_victim": math.inf, "core_aggressor": 0.5 * spice.PROBE_GAP_NS}))
    with pytest.raises(pairs.PairError) as error:
        pairs.simulate_corner(config, core_network(), corner, tmp_path, "ring_sample", False, 1)
    windows = [window(runs[-1]) for _, runs in calls]
    assert len(windows) == spice.PROBE_DOUBLINGS + 1
    assert windows[1:] == pytest.approx([2 * earlier for earlier in windows[:-1]])
    assert str(error.value) == f"at typ, core_victim did not settle within {windows[-1]:g} ns"

    # the pair runs document gives the refusal at 64 ns
    assert windows[-1] == pytest.approx(64.0)


def tent(peak_skew: float, peak_ps: float, sense: float):
    # a delta in ps that falls by 100 ps per ns of skew away from its peak, or rises for sense -1
    return lambda skew: peak_ps - sense * 100 * abs(skew - peak_skew)


SWEEPS = {
    # quiet delay 0.1 ns, so 9 skews from -0.2 to 0.2 ns; out of phase peaks at +0.06 ns, so the best skew 0.05
    # and its better side 0.1 give 0.075, then 0.05 and 0.075 give 0.0625
    ("out_of_phase", "rise"): (tent(0.06, 40.0, 1), [0.075, 0.0625], (39.75, 0.0625), (14.0, -0.2)),
    ("in_phase", "rise"): (tent(-0.13, -30.0, -1), [-0.125, -0.1375], (3.0, 0.2), (-29.5, -0.125)),
    # quiet delay 0.125 ns, so 9 skews from -0.25 to 0.25 ns
    ("out_of_phase", "fall"): (tent(-0.02, 50.0, 1), [-0.03125, -0.015625], (49.5625, -0.015625), (23.0, 0.25)),
    ("in_phase", "fall"): (tent(0.1, -20.0, -1), [0.09375, 0.109375], (15.0, -0.25), (-19.375, 0.09375)),
}


def test_the_skew_sweep_runs_nine_skews_then_bisects_the_worst_interval_twice(monkeypatch, tmp_path):
    _, _, members = sample_members()
    groups = {"core_victim": pairs.group(members, "core_victim")}
    quiet = {"rise": {"delay_ns": 0.1}, "fall": {"delay_ns": 0.125}}
    report = {"core_victim": {cases.QUIET: quiet}}
    swept = {key: [] for key in SWEEPS}

    def run_for(case, victim, run_name, edges, levels):
        return SimpleNamespace(victim=groups[victim][0], case=case, edges=edges, run=SimpleNamespace(name=f"{victim}/{run_name}", folder=tmp_path / "runs" / victim / run_name))

    def measure_with(run, how):
        # read the skew back from the edges: the neighbour's edge less the victim's, less the alignment
        assert how is pairs.skewed_edges
        values = {}
        for index, edge in enumerate(("rise", "fall")):
            victim, aggressor = run.edges["core_victim"][index], run.edges["core_aggressor"][index]
            aligned = STAGES["core_victim"][edge] - STAGES["core_aggressor"][pairs.direction(aggressor.rising)]
            skew = aggressor.start - victim.start - aligned
            swept[(run.case, edge)].append(skew)
            values[edge] = {"delay_ns": quiet[edge]["delay_ns"] + SWEEPS[(run.case, edge)][0](skew) / 1000}
        return values

    calls = fake_runner(monkeypatch, measure_with)
    pairs.sweep_skews(None, {"core_victim": None}, groups, report, STAGES, {"core_victim": 3.0}, run_for, SimpleNamespace(name="typ"), tmp_path, 1)
    assert [label for label, _ in calls] == [f"typ skew runs, step {step} of 11" for step in range(1, 12)]

    for (case, edge), (_, bisections, largest, least) in SWEEPS.items():
        span = 2 * quiet[edge]["delay_ns"]
        assert swept[(case, edge)] == pytest.approx([span * (i - 4) / 4 for i in range(9)] + bisections)
        found = report["core_victim"]["skew"][case][edge]
        assert (found["largest_ps"], found["largest_skew_ns"]) == pytest.approx(largest)
        assert (found["least_ps"], found["least_skew_ns"]) == pytest.approx(least)
        assert len(found["points"]) == 11
    assert report["core_victim"]["skew"]["in_phase"]["runs"] == [f"runs/core_victim/skew_in_phase_{step}" for step in range(11)]


def test_the_pair_runs_read_the_network_that_the_routes_step_writes(monkeypatch, tmp_path):
    config = project.load(ROOT)
    monkeypatch.setattr(routes, "corner_cells", lambda build, corner: written_cells())
    paths, _ = routes.write_networks(config, SAMPLE, ["typ"], tmp_path)
    names = ["ring_sample.json", "ring_sample.v", "ring_sample.sdc", *(f"ring_sample.cc{factor}.spef" for factor in (0, 1, 2))]
    assert [path.name for path in paths] == names
    written = paths[0]

    read = []

    def simulate_corner(config, network, corner, build, name, skew, workers, starts):
        read.append(network)
        return {"corner": corner.name}

    monkeypatch.setattr(pairs, "simulate_corner", simulate_corner)
    assert pairs.simulate(config, "ring_sample", ["typ"], [], tmp_path) == [tmp_path / "paths" / "typ" / "ring_sample.json"]
    assert read == [json.loads(written.read_text())]
    with pytest.raises(pairs.PairError, match="no route network .*slow.*; run ebbxt routes first"):
        pairs.simulate(config, "ring_sample", ["slow"], [], tmp_path)


def figures(settle: float = 0.5, path_delay: float = 0.2):
    # each measurement gives figures of its own, so that a shared figure can be told from a fresh one
    count = itertools.count(1)

    def measure_with(run, how):
        if how is pairs.settle_time:
            return settle if settle <= window(run) else None
        if how is pairs.glitch_peaks:
            return {"aggressor_rise": next(count) / 1000, "aggressor_fall": next(count) / 1000}
        values = {}
        for edge in ("rise", "fall"):
            values[edge] = {"delay_ns": 0.1 + next(count) / 1e6, "path_delay_ns": path_delay, "stage_ns": 0.08}
            if how is pairs.measure_edges:
                values[edge]["transition_ns"] = 0.05
        return values

    return measure_with


def max_step(run) -> str:
    [line] = [line for line in run.run.deck.splitlines() if line.startswith("tran ")]
    return line.split()[-1]


def test_a_probe_steps_over_its_window_and_every_other_deck_over_the_fastest_ramp(monkeypatch, tmp_path):
    config, corner, members = sample_members()
    settle = 1.5 * spice.PROBE_GAP_NS
    calls = fake_runner(monkeypatch, figures(settle))
    pairs.simulate_corner(config, core_network(), corner, tmp_path, "ring_sample", False, 1)

    # probe windows and steps
    probes = [run for label, runs in calls if "probes" in label for run in runs]
    assert [window(run) for run in probes] == pytest.approx([2.0, 2.0, 4.0, 4.0])
    assert [max_step(run) for run in probes] == [f"{window(run) / spice.SETTLE_STEPS:.4g}n" for run in probes]

    # the quiet, aligned and glitch decks step over the fastest ramp, finer than the gap asks
    ramp = members["core_victim"].ramp
    gap = spice.GAP_FACTOR * settle + spice.GAP_MARGIN_NS
    assert ramp / spice.RAMP_STEPS < spice.PROBE_GAP_NS / spice.SETTLE_STEPS < gap / spice.SETTLE_STEPS
    others = [run for label, runs in calls if "probes" not in label for run in runs]
    assert sorted({run.case for run in others}) == sorted([cases.QUIET, cases.GROUNDED, *cases.SWITCHING, "glitch"])
    assert {max_step(run) for run in others} == {f"{ramp / spice.RAMP_STEPS:.4g}n"}


def sample_network(*names: str) -> dict:
    network = routes.network(METAL, routeset.read(SAMPLE, METAL), written_cells())
    if names:
        network["routes"] = [entry for entry in network["routes"] if entry["name"] in names]
    return network


def core_routes(tmp_path, lines: dict[str, tuple[str, float, float]], paired: list[tuple[str, str, float]]) -> dict:
    # core routes on Metal3 into sg13g2_buf_1, each given its driver, width and length; pairs at 0.21 um
    text = []
    for name, (driver, width, length) in lines.items():
        text += [
            "[[route]]", f'name = "{name}"', 'kind = "core"', f'driver = "{driver}"', 'end = "sg13g2_buf_1"',
            'layer = "Metal3"', f"width = {width}", f"length = {length}", "input_transition = 0.0966", "",
        ]
    for first, second, length in paired:
        text += ["[[pair]]", f'routes = ["{first}", "{second}"]', "spacing = 0.21", f"length = {length}", ""]
    path = tmp_path / "routes.toml"
    path.write_text("\n".join(text))
    return routes.network(METAL, routeset.read(path, METAL), written_cells())


def simulated(monkeypatch, tmp_path, network: dict, skew: bool = False) -> tuple[dict, list[str], list]:
    config, corner, _ = sample_members()
    calls = fake_runner(monkeypatch, figures())
    result = pairs.simulate_corner(config, network, corner, tmp_path, "ring_sample", skew, 1)
    ran = sorted({run.victim.name for _, runs in calls for run in runs})
    return result, ran, calls


def folders(entry) -> list[str]:
    if not isinstance(entry, dict):
        return []
    found = []
    for key, value in entry.items():
        if key == "run":
            found.append(value)
        elif key == "runs":
            found += value
        else:
            found += folders(value)
    return found


def test_the_in_pair_runs_once_and_both_victims_report_its_figures(monkeypatch, tmp_path):
    result, ran, calls = simulated(monkeypatch, tmp_path, sample_network("in_victim", "in_aggressor"), skew=True)

    # one probe, one quiet run, one grounded run, four aligned and glitch runs and 22 skew runs
    assert ran == ["in_victim"]
    assert sum(len(runs) for _, runs in calls) == 1 + 1 + 1 + 4 + 2 * (pairs.SKEW_POINTS + pairs.SKEW_BISECTIONS)
    assert result["same_as"] == {"in_aggressor": "in_victim"}

    # shared figures and folders
    victim, aggressor = result["victims"]["in_victim"], result["victims"]["in_aggressor"]
    assert (victim.pop("neighbours"), aggressor.pop("neighbours")) == (["in_aggressor"], ["in_victim"])
    assert aggressor == victim
    assert sorted(aggressor) == sorted([cases.QUIET, cases.GROUNDED, *cases.SWITCHING, "glitch", "skew"])
    found = folders(aggressor)
    assert len(found) == 1 + 1 + 2 + 2 + 2 * (pairs.SKEW_POINTS + pairs.SKEW_BISECTIONS)
    assert all(folder.startswith("runs/pairs/typ/in_victim/") for folder in found)


def test_a_quiet_path_under_the_floor_names_every_victim_that_shares_the_run(monkeypatch, tmp_path):
    config, corner, _ = sample_members()
    calls = fake_runner(monkeypatch, figures(path_delay=0.0399))
    with pytest.raises(pairs.PairError) as error:
        pairs.simulate_corner(config, sample_network("in_victim", "in_aggressor"), corner, tmp_path, "ring_sample", False, 1)
    assert [run.victim.name for _, runs in calls for run in runs] == ["in_victim", "in_victim"]
    assert str(error.value) == "the route set is refused: " + "; ".join(
        f"route {victim} at typ: the quiet path delay of the {edge} edge is 39.9 ps, under 40 ps"
        for victim in ("in_victim", "in_aggressor")
        for edge in ("rise", "fall")
    )


def test_the_sample_runs_its_outer_bus_routes_and_its_in_pair_once(monkeypatch, tmp_path):
    network = sample_network()
    result, ran, _ = simulated(monkeypatch, tmp_path, network)
    assert result["same_as"] == {"in_aggressor": "in_victim", "bus_right": "bus_left"}
    assert ran == sorted(set(entry["name"] for entry in network["routes"]) - {"in_aggressor", "bus_right"})
    assert list(result["victims"]) == [entry["name"] for entry in network["routes"]]
    right, left = result["victims"]["bus_right"], result["victims"]["bus_left"]
    assert {**right, "neighbours": ["bus_middle"]} == left


@pytest.mark.parametrize("length, same_as", [(300.0, {"b": "a"}), (400.0, {})])
def test_a_mirrored_pair_runs_once_unless_the_lengths_differ(monkeypatch, tmp_path, length, same_as):
    network = core_routes(tmp_path, {"a": ("sg13g2_inv_4", 0.2, 300.0), "b": ("sg13g2_inv_4", 0.2, length)}, [("a", "b", 300.0)])
    result, ran, _ = simulated(monkeypatch, tmp_path, network)
    assert result["same_as"] == same_as
    assert ran == sorted({"a", "b"} - set(same_as))


@pytest.mark.parametrize(
    "driver, same_as", [("sg13g2_inv_8", {"b": "a", "m2": "m1"}), ("sg13g2_inv_4", {"m2": "b"})]
)
def test_routes_whose_neighbours_have_other_cells_run_twice(monkeypatch, tmp_path, driver, same_as):
    lines = {
        "a": ("sg13g2_inv_4", 0.2, 300.0), "m1": ("sg13g2_inv_8", 0.2, 300.0),
        "b": ("sg13g2_inv_4", 0.2, 300.0), "m2": (driver, 0.2, 300.0),
    }
    network = core_routes(tmp_path, lines, [("a", "m1", 300.0), ("b", "m2", 300.0)])
    result, ran, _ = simulated(monkeypatch, tmp_path, network)
    assert result["same_as"] == same_as
    assert ran == sorted(set(lines) - set(same_as))


@pytest.mark.parametrize(
    "width, same_as", [(0.2, {"d": "a", "b": "a", "m2": "m1", "c": "a"}), (0.3, {"d": "a"})]
)
def test_routes_whose_neighbours_couple_otherwise_outside_the_deck_run_twice(monkeypatch, tmp_path, width, same_as):
    # m2's coupling to c is grounded in b's deck, and a wider c raises it alone
    lines = {
        "a": ("sg13g2_inv_4", 0.2, 300.0), "m1": ("sg13g2_inv_4", 0.2, 300.0), "d": ("sg13g2_inv_4", 0.2, 300.0),
        "b": ("sg13g2_inv_4", 0.2, 300.0), "m2": ("sg13g2_inv_4", 0.2, 300.0), "c": ("sg13g2_inv_4", width, 300.0),
    }
    network = core_routes(tmp_path, lines, [("a", "m1", 300.0), ("m1", "d", 300.0), ("b", "m2", 300.0), ("m2", "c", 300.0)])
    entries = {entry["name"]: entry for entry in network["routes"]}
    assert entries["m2"]["ground_ff"] == entries["m1"]["ground_ff"]
    assert (entries["m2"]["coupling_ff"]["c"] == entries["m1"]["coupling_ff"]["d"]) == (width == 0.2)

    result, ran, _ = simulated(monkeypatch, tmp_path, network)
    assert result["same_as"] == same_as
    assert ran == sorted(set(lines) - set(same_as))


def test_neighbours_listed_in_another_order_share_the_runs(monkeypatch, tmp_path):
    lines = {
        "x": ("sg13g2_inv_4", 0.2, 300.0), "p": ("sg13g2_inv_8", 0.2, 300.0), "q": ("sg13g2_inv_4", 0.2, 300.0),
        "y": ("sg13g2_inv_4", 0.2, 300.0), "r": ("sg13g2_inv_4", 0.2, 300.0), "s": ("sg13g2_inv_8", 0.2, 300.0),
    }
    network = core_routes(tmp_path, lines, [("x", "p", 300.0), ("x", "q", 300.0), ("y", "r", 300.0), ("y", "s", 300.0)])
    config, corner, _ = sample_members()
    members = pairs.build_members(config, network, corner)
    x, y = pairs.group(members, "x"), pairs.group(members, "y")
    assert pairs.circuit([x[0], *x[1]]) != pairs.circuit([y[0], *y[1]])
    assert pairs.deck_key(*x) == pairs.deck_key(*y)

    result, ran, _ = simulated(monkeypatch, tmp_path, network)
    assert result["same_as"] == {"y": "x", "r": "q", "s": "p"}
    assert ran == ["p", "q", "x"]


def test_every_pair_deck_allows_ten_times_its_steps_and_5000_more(monkeypatch, tmp_path):
    config, corner, members = sample_members()
    calls = fake_runner(monkeypatch, figures(1.5 * spice.PROBE_GAP_NS))
    pairs.simulate_corner(config, core_network(), corner, tmp_path, "ring_sample", False, 1)
    runs = [run for _, batch in calls for run in batch]
    assert runs
    for run in runs:
        [line] = [line for line in run.run.deck.splitlines() if line.startswith("tran ")]
        step, stop = (float(word.rstrip("n")) for word in line.split()[1:3])
        [limit] = [line for line in run.run.deck.splitlines() if line.startswith("stop after ")]
        # the deck gives its step to four digits, so the count it implies may differ by a step in two thousand
        steps = stop / step
        assert abs(int(limit.split()[-1]) - (10 * steps + 5000)) <= 10 * steps / 2000 + 1


# the study corner

STUDY_FIT = {
    # B in A, VT, eta and Ut as fitted at 0.3 V
    "devices": [
        {"cell": cell, "model": model, "subthreshold": {"VT": VT, "B": B, "eta": eta, "gamma": 1e-4, "Ut": 0.025693}}
        for cell, scale in (("sg13g2_inv_4", 1.0), ("sg13g2_inv_8", 2.0))
        for model, VT, B, eta in (("sg13_lv_nmos", 0.4605, 5.549e-6 * scale, 1.435), ("sg13_lv_pmos", 0.4312, 4.889e-6 * scale, 1.503))
    ]
}


def study_fit(build, fit=STUDY_FIT):
    path = build / "fit" / "subvt.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(fit))


def test_the_study_estimate_is_c_v_over_twice_the_weaker_current(tmp_path):
    study_fit(tmp_path)
    _, _, members = sample_members("subvt")
    found = pairs.study_estimates({name: members[name] for name in ("core_victim", "core_aggressor")}, tmp_path)

    # the weaker device of sg13g2_inv_4 is its nmos, 5.549 uA exp((0.3 - 0.4605) / (1.435 Ut)) = 70.3 nA
    route = members["core_victim"].route
    capacitance = route["ground_ff"] + route["coupling_ff"]["core_aggressor"] + route["end_pin_ff"]
    current = 5.549e-6 * math.exp((0.3 - 0.4605) / (1.435 * 0.025693))
    assert found["core_victim"] == pytest.approx(capacitance * 1e-15 * 0.3 / (2 * current) * 1e9, rel=1e-12)
    assert found["core_aggressor"] == pytest.approx(found["core_victim"] / 2, rel=1e-12)


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda fit: fit["devices"].pop(0), "no pair of positive sub-threshold currents for sg13g2_inv_4"),
        (lambda fit: fit["devices"][0]["subthreshold"].pop("B"), "the sub-threshold fit of sg13g2_inv_4 is garbled"),
        (lambda fit: fit["devices"][0]["subthreshold"].update(eta="abc"), "the sub-threshold fit of sg13g2_inv_4 is garbled"),
        (lambda fit: fit["devices"][0]["subthreshold"].update(B=0.0), "no pair of positive sub-threshold currents"),
        (lambda fit: fit.pop("devices"), "garbled"),
    ],
)
def test_a_missing_or_garbled_study_fit_fails(tmp_path, change, message):
    fit = json.loads(json.dumps(STUDY_FIT))
    change(fit)
    study_fit(tmp_path, fit)
    _, _, members = sample_members("subvt")
    with pytest.raises(pairs.PairError, match=message):
        pairs.study_estimates({"core_victim": members["core_victim"]}, tmp_path)


def test_a_study_without_its_fit_fails(tmp_path):
    _, _, members = sample_members("subvt")
    with pytest.raises(pairs.PairError, match="no device fit .*subvt.json; run ebbxt fit first"):
        pairs.study_estimates({"core_victim": members["core_victim"]}, tmp_path)


def study_settling(settles: dict[str, float], edges: dict[str, float]):
    def measure_with(run, how):
        if how is pairs.settle_time:
            need = settles[run.victim.name]
            return need if need <= window(run) else None
        if how is pairs.fastest_far_edge:
            return edges[run.victim.name]
        raise Stop

    return measure_with


@pytest.mark.parametrize("factor, passes", [(0.9, 1), (1.1, 2), (2.5, 3)])
def test_the_study_probe_starts_from_its_estimate_and_doubles_as_far_as_it_must(monkeypatch, tmp_path, factor, passes):
    study_fit(tmp_path)
    config, corner, members = sample_members("subvt")
    estimate = pairs.study_estimates({"core_victim": members["core_victim"]}, tmp_path)["core_victim"]
    calls = fake_runner(monkeypatch, study_settling({"core_victim": factor * estimate, "core_aggressor": 1.0}, {"core_victim": 90.0, "core_aggressor": 40.0}))
    with pytest.raises(Stop):
        pairs.simulate_corner(config, core_network(), corner, tmp_path, "study", False, 1)
    probed = [run for _, runs in calls[:-1] for run in runs if run.victim.name == "core_victim"]
    assert [window(run) for run in probed] == pytest.approx([estimate * 2**doubling for doubling in range(passes)])

    # the quiet runs step at the fastest far-node edge of each deck, both routes together, over the step count of an edge
    quiet = calls[-1][1]
    gap = spice.GAP_FACTOR * factor * estimate + spice.GAP_MARGIN_NS
    for run in quiet:
        expected = min(40.0 / spice.RAMP_STEPS, gap / spice.SETTLE_STEPS)
        assert re.search(rf"^tran {expected:.4g}n \S+ 0 {expected:.4g}n$", run.run.deck, re.M), run.run.deck


def test_a_study_probe_that_never_settles_is_refused_with_its_last_window(monkeypatch, tmp_path):
    study_fit(tmp_path)
    config, corner, members = sample_members("subvt")
    estimate = pairs.study_estimates({"core_victim": members["core_victim"]}, tmp_path)["core_victim"]
    calls = fake_runner(monkeypatch, study_settling({"core_victim": math.inf, "core_aggressor": 1.0}, {"core_victim": 90.0, "core_aggressor": 40.0}))
    widest = estimate * 2**spice.PROBE_DOUBLINGS
    with pytest.raises(pairs.PairError, match=rf"^at subvt, core_victim within {widest:.4g} ns did not settle$"):
        pairs.simulate_corner(config, core_network(), corner, tmp_path, "study", False, 1)
    assert len(calls) == spice.PROBE_DOUBLINGS + 1


@pytest.mark.parametrize("far_edge, edge", [(None, 0.161), (0.1, 0.161), (0.5, 0.5)])
def test_the_step_follows_the_far_node_edge_only_where_it_is_slower_than_the_ramp(tmp_path, far_edge, edge):
    config, corner, members = sample_members()
    victim, neighbours = pairs.group(members, "core_victim")
    edges, levels = pairs.quiet_edges(victim, neighbours, 100.0)
    run = pairs.pair_run(config, [], victim, [victim, *neighbours], cases.QUIET, edges, levels, 100.0, tmp_path, far_edge=far_edge)
    step = min(edge / spice.RAMP_STEPS, 100.0 / spice.SETTLE_STEPS)
    assert victim.ramp == pytest.approx(0.161)
    assert re.search(rf"^tran {step:.4g}n ", run.run.deck, re.M)


def test_the_fastest_far_node_edge_is_the_faster_of_the_two_over_its_full_swing():
    _, _, members = sample_members()
    edges = {"core_victim": [pairs.Edge(1.0, True), pairs.Edge(5.0, False)]}
    run = synthetic_run(members, "core_victim", edges, {"core_victim": 0.0, "core_aggressor": 0.0}, 10.0)
    time = np.linspace(0, 10, 100001)
    assert pairs.fastest_far_edge(run, quiet_plot(time, (1.1, 1.3), (5.1, 5.5))) == pytest.approx(0.2, abs=1e-6)
    assert pairs.fastest_far_edge(run, quiet_plot(time, (1.1, 1.5), (5.1, 5.25))) == pytest.approx(0.15, abs=1e-6)
