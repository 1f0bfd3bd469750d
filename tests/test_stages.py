import json
import math
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from ebbxt import cells, characterise, kit, measure, netlists, raw, spice, stages, sweep
from ebbxt.characterise import Target
from ebbxt.kit import Corner, Thresholds

KIT = "ihp-sg13g2"
TYP = Corner("typ", "tt", 1.2, 25, {"iovdd": 3.3})
# unequal input and slew thresholds, so that each figure shows which one it used
THRESHOLDS = Thresholds(0.4, 0.6, 0.5, 0.5, 0.1, 0.9, 0.2, 0.8)


def target(name: str, folder: Path, pin=None, slews=(0.1, 0.3), loads=(0.01, 0.1)) -> Target:
    cell = cells.describe(KIT, name, TYP)
    result = Target(cell, TYP, kit.thresholds(KIT, cell.library, TYP), KIT, "", list(slews), list(loads), folder, None, pin)
    # probed, with an output edge of 50 ps over the whole swing
    result.gap, result.done, result.output_edge = 1.0, True, 0.05
    return result


def ramp(time, start, duration, low, high):
    return low + (high - low) * np.clip((time - start) / duration, 0.0, 1.0)


# sweep an input 0 to 1.2 V in 0.5 ns from 1 ns; the stage node settles exponentially from 1.3 ns
TIME = np.linspace(0.0, 10.0, 100001)
TAU = 0.2
PROJECT = SimpleNamespace(kit=KIT)


def rising_edge(current_sign=1.0):
    input_wave = ramp(TIME, 1.0, 0.5, 0.0, 1.2)
    stage_wave = np.where(TIME < 1.3, 0.0, 1.2 * (1 - np.exp(-(TIME - 1.3) / TAU)))
    # 10 fF to the input's midpoint at 1.25 ns and past it, then three times as much
    current = np.where((TIME >= 0.9) & (TIME < 1.3), 0.024, 0.0) + np.where((TIME >= 1.3) & (TIME < 1.5), 0.072, 0.0)
    return input_wave, stage_wave, -current_sign * current


def test_edge_figures_match_the_hand_figures():
    input_wave, stage_wave, current = rising_edge()
    found = stages.edge_figures(TIME, input_wave, stage_wave, current, 1.2, 1.2, THRESHOLDS, True, True, 1.0, 5.0)
    # the input crosses its 40% threshold at 1.2 ns, the stage node its 50% at 1.3 + tau ln 2
    assert found["arrival_ns"] == pytest.approx(1.3 + TAU * math.log(2) - 1.2, abs=1e-5)
    # a rising stage node is timed between 10% and 90%, tau ln 9 over a span of 0.8
    assert found["ramp_ns"] == pytest.approx(TAU * math.log(9) / 0.8, rel=1e-4)
    assert found["input_capacitance_pf"] == pytest.approx(0.01, rel=1e-3)


def test_a_falling_stage_takes_the_fall_thresholds():
    input_wave, stage_wave, current = rising_edge()
    falling_input, falling_stage = 1.2 - input_wave, 1.2 - stage_wave
    found = stages.edge_figures(TIME, falling_input, falling_stage, -current, 1.2, 1.2, THRESHOLDS, False, False, 1.0, 5.0)
    # the input crosses its 60% fall threshold at 1.2 ns; the stage falls from 80% to 20% in tau ln 4
    assert found["arrival_ns"] == pytest.approx(1.3 + TAU * math.log(2) - 1.2, abs=1e-5)
    assert found["ramp_ns"] == pytest.approx(TAU * math.log(4) / 0.6, rel=1e-4)
    assert found["input_capacitance_pf"] == pytest.approx(0.01, rel=1e-3)


def test_a_charge_of_the_wrong_sign_fails():
    input_wave, stage_wave, current = rising_edge(current_sign=-1.0)
    with pytest.raises(measure.MeasureError, match="wrong sign"):
        stages.edge_figures(TIME, input_wave, stage_wave, current, 1.2, 1.2, THRESHOLDS, True, True, 1.0, 5.0)


def inverter_plot(arc, drop=None, flip=False):
    # the inverter's stage node is its input, driven as the deck drives it, into 10 fF
    time = np.linspace(0.0, arc.stop, 20001)
    up = ramp(time, arc.rise_start, arc.rise_ramp, 0.0, 1.2)
    down = ramp(time, arc.fall_start, arc.fall_ramp, 0.0, 1.2)
    input_wave = up - down
    output_wave = 1.2 - ramp(time, arc.rise_start + 0.05, 0.1, 0.0, 1.2) + ramp(time, arc.fall_start + 0.05, 0.1, 0.0, 1.2)
    current = -0.01 * np.gradient(input_wave, time) * (-1 if flip else 1)
    data = {"time": time * 1e-9, "v(a_0)": input_wave, "v(y_0)": output_wave, "i(va_0)": current * 1e-3}
    data.pop(drop, None)
    return [raw.Plot("synthetic", "Transient Analysis", "real", list(data), data)]


def test_an_inverter_stage_arrives_with_its_input_and_ramps_with_it(tmp_path):
    arc = characterise.arc_run(target("sg13g2_inv_4", tmp_path), 0.15, [0.01], "synthetic", 1.0)
    found = stages.measure_stage(arc, inverter_plot(arc), "v(a_0)")
    for edge in stages.EDGES:
        assert found[edge]["arrival_ns"] == pytest.approx(0.0, abs=1e-9)
        assert found[edge]["ramp_ns"] == pytest.approx(0.15 / 0.6, rel=1e-3)
        assert found[edge]["input_capacitance_pf"] == pytest.approx(0.01, rel=1e-3)


@pytest.mark.parametrize("share, resolved", [(1.0, True), (1.001, False)])
def test_a_stage_run_whose_step_misses_its_output_edge_fails(tmp_path, share, resolved):
    # the synthetic output falls and rises over 0.1 ns
    step = share * 0.1 / spice.RAMP_STEPS
    # a gap whose own step is far coarser
    inverter = target("sg13g2_inv_4", tmp_path)
    inverter.gap = 100.0
    arc = characterise.arc_run(inverter, 0.15, [0.01], "synthetic", 1.0, step=step)
    if resolved:
        stages.require_resolved(arc, inverter_plot(arc), "v(a_0)")
    else:
        with pytest.raises(stages.StageError, match="synthetic: a maximum step of 2.502 ps does not resolve the fastest output edge of 100 ps after 1 runs"):
            stages.require_resolved(arc, inverter_plot(arc), "v(a_0)")


@pytest.mark.parametrize("share, resolved", [(1.0, True), (1.001, False)])
def test_a_stage_run_whose_step_misses_an_inner_stage_node_s_edge_fails(tmp_path, share, resolved):
    # the inverter's input stands in for a stage node inside the cell, with an edge of 0.25 ns over its whole swing,
    # and the output switches over 0.5 ns
    step = share * 0.25 / spice.RAMP_STEPS
    inverter = target("sg13g2_inv_4", tmp_path)
    inverter.gap = 100.0
    arc = characterise.arc_run(inverter, 0.15, [0.01], "synthetic", 1.0, step=step)
    plots = inverter_plot(arc)
    plots[0].data["v(x0.inner)"] = plots[0].data["v(a_0)"]
    time = plots[0].time * 1e9
    plots[0].data["v(y_0)"] = 1.2 - ramp(time, arc.rise_start, 0.5, 0.0, 1.2) + ramp(time, arc.fall_start, 0.5, 0.0, 1.2)
    if resolved:
        stages.require_resolved(arc, plots, "v(x0.inner)")
    else:
        with pytest.raises(stages.StageError, match="synthetic: a maximum step of 6.256 ps does not resolve the stage node's rise edge of 250 ps after 1 runs"):
            stages.require_resolved(arc, plots, "v(x0.inner)")


def test_a_cell_without_a_stage_node_gives_its_input_capacitance_alone(tmp_path):
    arc = characterise.arc_run(target("sg13g2_inv_4", tmp_path), 0.15, [0.01], "synthetic", 1.0)
    found = stages.measure_stage(arc, inverter_plot(arc), None)
    shares = np.array(stages.CHARGE_SHARES)
    travelled = {"rise": shares, "fall": 1 - shares}
    for edge in stages.EDGES:
        assert found[edge] == {
            "input_capacitance_pf": pytest.approx(0.01, rel=1e-3),
            stages.INPUT_CHARGE: pytest.approx(list(0.01 * 1.2 * travelled[edge]), rel=2e-3),
        }


def test_the_charge_follows_a_capacitance_that_steps_with_the_voltage(tmp_path):
    # 10 fF below 0.6 V and 30 fF above, so the charge at 0.9 of 1.2 V is 6 + 9 fC rising and 9 fC falling
    arc = characterise.arc_run(target("sg13g2_inv_4", tmp_path), 0.15, [0.01], "synthetic", 1.0)
    [plot] = inverter_plot(arc)
    wave = plot.data["v(a_0)"]
    time = plot.data["time"] * 1e9
    plot.data["i(va_0)"] = -np.where(wave < 0.6, 0.01, 0.03) * np.gradient(wave, time) * 1e-3
    found = stages.measure_stage(arc, [plot], None)
    levels = 1.2 * np.array(stages.CHARGE_SHARES)
    rising = np.where(levels <= 0.6, 0.01 * levels, 0.006 + 0.03 * (levels - 0.6))
    falling = np.where(levels >= 0.6, 0.03 * (1.2 - levels), 0.018 + 0.01 * (0.6 - levels))
    assert found["rise"][stages.INPUT_CHARGE] == pytest.approx(list(rising), rel=5e-3)
    assert found["fall"][stages.INPUT_CHARGE] == pytest.approx(list(falling), rel=5e-3)


CHARGES = {
    "input_transitions_ns": [0.1, 0.3, 0.9],
    "charge_shares": [0.25, 0.5, 0.75],
    "rise": {stages.INPUT_CHARGE: [[1.0, 2.0, 4.0], [1.2, 2.5, 4.1], [1.6, 3.1, 5.3]]},
    "fall": {stages.INPUT_CHARGE: [[4.0, 2.0, 1.0], [4.4, 2.6, 1.1], [5.0, 3.0, 1.5]]},
}


@pytest.mark.parametrize(
    "edge, transition, expected",
    [
        ("rise", 0.2, (1.1, 2.25, 4.05)),
        ("fall", 0.2, (4.2, 2.3, 1.05)),
        # the last interval, three quarters of the way from 0.3 to 0.9
        ("rise", 0.75, (1.5, 2.95, 5.0)),
        ("fall", 0.75, (4.85, 2.9, 1.4)),
    ],
)
def test_the_charge_is_interpolated_in_transition_at_each_share(edge, transition, expected):
    shares, charges = stages.charge_at(CHARGES, edge, transition)
    assert list(shares) == [0.25, 0.5, 0.75]
    assert list(charges) == pytest.approx(list(expected), rel=1e-12)


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda table: table.pop("charge_shares"), "no 'charge_shares'"),
        (lambda table: table["rise"].pop(stages.INPUT_CHARGE), "no 'input_charge_pc'"),
        (lambda table: table["rise"][stages.INPUT_CHARGE].pop(), r"holds \(2, 3\) values for 3 transitions by 3 shares"),
        (lambda table: table["rise"][stages.INPUT_CHARGE][0].__setitem__(1, "x"), "not a number"),
        (lambda table: table.__setitem__("charge_shares", [0.5, 0.25, 0.75]), "do not rise inside the swing"),
        (lambda table: table.__setitem__("charge_shares", [0.0, 0.5, 0.75]), "do not rise inside the swing"),
        (lambda table: table["rise"][stages.INPUT_CHARGE][0].__setitem__(2, 1.5), "does not grow along the edge"),
        (lambda table: table["rise"][stages.INPUT_CHARGE][0].__setitem__(0, -1.0), "does not grow along the edge"),
    ],
)
def test_a_garbled_charge_table_fails(change, message):
    table = json.loads(json.dumps(CHARGES))
    change(table)
    with pytest.raises(stages.StageError, match=message):
        stages.charge_at(table, "rise", 0.2)


def test_a_falling_charge_that_grows_with_the_share_fails():
    with pytest.raises(stages.StageError, match="fall charge does not grow along the edge"):
        stages.charge_at({**CHARGES, "fall": CHARGES["rise"]}, "fall", 0.2)


@pytest.mark.parametrize("transition", [0.0999, 0.9001])
def test_a_charge_outside_the_transitions_fails(transition):
    with pytest.raises(stages.StageError, match="outside the input table"):
        stages.charge_at(CHARGES, "rise", transition)


@pytest.mark.parametrize("drop", ["v(a_0)", "v(y_0)", "i(va_0)"])
def test_a_missing_vector_fails(tmp_path, drop):
    arc = characterise.arc_run(target("sg13g2_inv_4", tmp_path), 0.15, [0.01], "synthetic", 1.0)
    with pytest.raises(stages.StageError, match=rf"synthetic: .*'{re.escape(drop)}'"):
        stages.measure_stage(arc, inverter_plot(arc, drop=drop), "v(a_0)")


def test_a_stage_charge_of_the_wrong_sign_fails(tmp_path):
    arc = characterise.arc_run(target("sg13g2_inv_4", tmp_path), 0.15, [0.01], "synthetic", 1.0)
    with pytest.raises(stages.StageError, match="rising input edge moved charge of the wrong sign"):
        stages.measure_stage(arc, inverter_plot(arc, flip=True), "v(a_0)")


def test_a_stage_node_that_has_not_settled_fails(tmp_path):
    arc = characterise.arc_run(target("sg13g2_inv_4", tmp_path), 0.15, [0.01], "synthetic", 1.0)
    [plot] = inverter_plot(arc)
    plot.data["v(a_0)"] = np.minimum(plot.data["v(a_0)"], 1.1)
    with pytest.raises(stages.StageError, match="not settled"):
        stages.measure_stage(arc, [plot], "v(a_0)")


TABLE = {
    "input_transitions_ns": [0.1, 0.3, 0.9],
    "rise": {"arrival_ns": [0.05, 0.08, 0.2], "ramp_ns": [0.2, 0.5, 1.6], "input_capacitance_pf": [0.011, 0.012, 0.014]},
    "fall": {"arrival_ns": [0.4, 0.45, 0.7], "ramp_ns": [0.21, 0.52, 1.7], "input_capacitance_pf": [0.013, 0.015, 0.019]},
}


@pytest.mark.parametrize(
    "edge, transition, expected",
    [
        ("rise", 0.2, (0.065, 0.35, 0.0115)),
        ("fall", 0.2, (0.425, 0.365, 0.014)),
        # the last interval, three quarters of the way from 0.3 to 0.9
        ("rise", 0.75, (0.17, 1.325, 0.0135)),
        ("fall", 0.75, (0.6375, 1.405, 0.018)),
        ("rise", 0.1, (0.05, 0.2, 0.011)),
        ("fall", 0.9, (0.7, 1.7, 0.019)),
    ],
)
def test_stage_at_interpolates_in_transition(edge, transition, expected):
    found = stages.stage_at(TABLE, edge, transition, stages.FIGURES + stages.INPUT_FIGURES)
    assert [found[figure] for figure in stages.FIGURES + stages.INPUT_FIGURES] == pytest.approx(list(expected), rel=1e-12)


@pytest.mark.parametrize("transition", [0.0999, 0.9001, float("nan")])
def test_stage_at_does_not_extrapolate(transition):
    with pytest.raises(stages.StageError, match="outside the stage table"):
        stages.stage_at(TABLE, "rise", transition)


def short_table():
    return {"input_transitions_ns": [0.1], "rise": {figure: [1.0] for figure in stages.FIGURES}}


def unequal_table():
    return {**TABLE, "fall": {**TABLE["fall"], "ramp_ns": [0.21, 0.52]}}


def missing_table():
    return {"input_transitions_ns": TABLE["input_transitions_ns"], "rise": TABLE["rise"]}


def unordered_table():
    return {**TABLE, "input_transitions_ns": [0.1, 0.9, 0.3]}


@pytest.mark.parametrize(
    "table, edge, message",
    [
        (short_table(), "rise", "fewer than two"),
        (unequal_table(), "fall", "fall ramp_ns holds 2 values for 3"),
        (missing_table(), "fall", "no 'fall'"),
        (unordered_table(), "rise", "do not increase"),
        ({**TABLE, "input_transitions_ns": [0.1, "x", 0.9]}, "rise", "not a number"),
        (TABLE, "both", "neither rise nor fall"),
        (None, "rise", "no stage table"),
    ],
)
def test_a_garbled_stage_table_fails(table, edge, message):
    with pytest.raises(stages.StageError, match=message):
        stages.stage_at(table, edge, 0.5)


def test_the_biases_start_at_the_initial_rail():
    found = {(bias.edge, bias.figure): [] for bias in stages.biases(1.2)}
    for bias in stages.biases(1.2):
        found[(bias.edge, bias.figure)].append((bias.gate, bias.drain))
    assert found[("output_fall", "output_capacitance_ff")] == [(1.2, 1.2), (1.2, 0.9), (1.2, 0.6)]
    assert found[("output_fall", "feedthrough_ff")] == [(0.3, 1.2), (0.6, 1.2), (0.9, 1.2)]
    assert found[("output_rise", "output_capacitance_ff")] == [(0.0, 0.0), (0.0, 0.3), (0.0, 0.6)]
    assert found[("output_rise", "feedthrough_ff")] == [(0.9, 0.0), (0.6, 0.0), (0.3, 0.0)]


def test_the_output_stage_is_instanced_as_the_kit_netlist_gives_it():
    devices = sweep.output_stage(KIT, "sg13g2_inv_4", "sg13g2_stdcell", "Y")
    assert stages.device_lines(devices) == [
        "Xnmos d g 0 0 sg13_lv_nmos w=2.96u l=130.00n ng=4 ad=5.624e-13 as=7.844e-13 pd=4.48e-06 ps=6.56e-06 m=1",
        "Xpmos d g supply supply sg13_lv_pmos w=4.48u l=130.00n ng=4 ad=8.512e-13 as=1.187e-12 pd=6e-06 ps=8.84e-06 m=1",
    ]


def test_a_device_without_its_parameters_fails():
    devices = [sweep.Device("c", "XN0", "sg13_lv_nmos", 1e-6, 1.3e-7, 1), sweep.Device("c", "XP0", "sg13_lv_pmos", 1e-6, 1.3e-7, 1)]
    with pytest.raises(stages.StageError, match="XN0: the instance has no parameters"):
        stages.device_lines(devices)
    with pytest.raises(stages.StageError, match="one nmos and one pmos"):
        stages.device_lines(devices[:1])


def test_linear_capacitors_give_their_own_values(tmp_path):
    # 10 fF from gate to drain and 20 fF from drain to ground, run through the stage deck
    deck = stages.ac_deck("linear capacitors", TYP, "", "", 1.2, ["Cgate_drain g d 10f", "Cdrain d 0 20f"])
    plots = spice.execute(spice.Run("linear", tmp_path, deck, None), KIT)
    found = stages.capacitances(plots, stages.biases(1.2), "linear")
    for edge in stages.OUTPUT_EDGES:
        assert found[edge]["output_capacitance_points_ff"] == pytest.approx([30.0] * 3, rel=0.01)
        assert found[edge]["feedthrough_points_ff"] == pytest.approx([10.0] * 3, rel=0.01)
        assert found[edge]["output_capacitance_ff"] == pytest.approx(30.0, rel=0.01)
        assert found[edge]["feedthrough_ff"] == pytest.approx(10.0, rel=0.01)


def ac_plots(scale_drain=1.0, scale_gate=1.0, drive_both=False):
    # 30 fF at the drain and 10 fF of feed-through, with ngspice's sign of the source current
    omega = 2 * math.pi * stages.AC_FREQUENCY_HZ
    plots = []
    for bias in stages.biases(1.2):
        if bias.on_drain:
            current = -1j * omega * 30e-15 * scale_drain
        else:
            current = 1j * omega * 10e-15 * scale_gate
        drain, gate = (1.0, float(drive_both)) if bias.on_drain else (0.0, 1.0)
        data = {
            "frequency": np.array([stages.AC_FREQUENCY_HZ + 0j]),
            "v(g)": np.array([gate + 0j]),
            "v(d)": np.array([drain + 0j]),
            "i(vd)": np.array([current]),
        }
        plots.append(raw.Plot("synthetic", "AC Analysis", "complex", list(data), data))
    return plots


def test_synthetic_currents_give_the_hand_capacitances():
    found = stages.capacitances(ac_plots(), stages.biases(1.2), "synthetic")
    assert found["output_fall"]["output_capacitance_ff"] == pytest.approx(30.0, rel=1e-12)
    assert found["output_rise"]["feedthrough_ff"] == pytest.approx(10.0, rel=1e-12)


@pytest.mark.parametrize(
    "plots, message",
    [
        (ac_plots(scale_gate=-1.0), "feedthrough_ff is -10 fF, not positive"),
        (ac_plots(scale_drain=-1.0), "output_capacitance_ff is -30 fF, not positive"),
        (ac_plots(drive_both=True), "not on the drain alone"),
        (ac_plots()[:-1], "11 AC analyses in the raw file, expected 12"),
    ],
)
def test_a_wrong_capacitance_fails(plots, message):
    with pytest.raises(stages.StageError, match=message):
        stages.capacitances(plots, stages.biases(1.2), "synthetic")


def test_an_output_pad_has_its_input_runs_but_no_stage_and_no_output_stage(tmp_path):
    plan = stages.plan_target(target("sg13g2_IOPadOut4mA", tmp_path / "runs", loads=(1.0,)), tmp_path)
    assert plan.vector is None and plan.ac is None
    assert "not one nmos and one pmos" in plan.reason
    assert len(plan.arcs) > 0
    assert "write out.raw v(c2p_0) v(pad_0) i(vc2p_0)\n" in plan.arcs[0].run.deck


def test_the_input_pad_saves_its_inner_stage_node(tmp_path):
    pad = target("sg13g2_IOPadIn", tmp_path / "runs", slews=(0.12, 0.5, 1.2), loads=(0.005, 0.05))
    plan = stages.plan_target(pad, tmp_path)
    assert plan.vector == "v(x0.xleveldown.padres_n)"
    assert [arc.slew for arc in plan.arcs] == [0.12, 0.5, 1.2]
    assert {arc.loads[0] for arc in plan.arcs} == {0.005}
    assert plan.arcs[0].run.folder == tmp_path / "runs" / "stages" / "typ" / "sg13g2_IOPadIn" / "transition_0"
    assert "write out.raw v(pad_0) v(p2c_0) i(vpad_0) v(x0.xleveldown.padres_n)" in plan.arcs[0].run.deck
    assert plan.ac.folder == tmp_path / "runs" / "stages" / "typ" / "sg13g2_IOPadIn" / "output_stage"
    assert "Xpmos d g supply supply sg13_lv_pmos l=0.13um w=4.75um" in plan.ac.deck


def test_the_input_pad_runs_its_stage_again_at_the_largest_load(tmp_path):
    # loads out of order, so that the largest is not the last
    pad = target("sg13g2_IOPadIn", tmp_path / "runs", slews=(0.12, 0.5, 1.2), loads=(0.005, 0.05, 0.02))
    # edges known at the largest load that alone would give it a coarser step than the smallest load's
    pad.known = {(slew, 0.05): {"rise_transition": 0.6, "fall_transition": 0.6} for slew in pad.slews}
    assert characterise.deck_step(pad, 0.12, [0.05], pad.gap) > characterise.deck_step(pad, 0.12, [0.005], pad.gap)
    plan = stages.plan_target(pad, tmp_path)
    assert [arc.slew for arc in plan.heavy_arcs] == [0.12, 0.5, 1.2]
    assert {arc.loads[0] for arc in plan.heavy_arcs} == {0.05}
    assert plan.heavy_arcs[2].run.folder.name == "transition_2_largest_load"
    assert "write out.raw v(pad_0) v(p2c_0) i(vpad_0) v(x0.xleveldown.padres_n)" in plan.heavy_arcs[0].run.deck
    # same window and step, the smallest load's
    for small, large in zip(plan.arcs, plan.heavy_arcs):
        assert (small.rise_start, small.fall_start, small.stop) == (large.rise_start, large.fall_start, large.stop)
        assert re.findall("^tran .*$", small.run.deck, re.M) == re.findall("^tran .*$", large.run.deck, re.M) != []


def test_a_cell_whose_stage_input_is_its_pin_has_no_second_load(tmp_path):
    plan = stages.plan_target(target("sg13g2_inv_4", tmp_path / "runs"), tmp_path)
    assert plan.heavy_arcs == [] and plan.driven_reason is None


def test_a_cell_with_an_inner_stage_run_at_one_load_names_why_it_has_no_driven_input(tmp_path):
    # as at the study corner, where only the smallest load runs
    plan = stages.plan_target(target("sg13g2_buf_1", tmp_path / "runs", loads=(0.001,)), tmp_path)
    assert plan.vector == "v(x0.net1)" and plan.heavy_arcs == []
    assert plan.driven_reason == "sg13g2_buf_1 ran at 0.001 pF alone at typ, so its feedback between two loads is not measured"
    assert stages.plan_target(target("sg13g2_buf_1", tmp_path / "runs", loads=(0.001, 0.01)), tmp_path).driven_reason is None


def test_a_failed_run_stops_the_tables(monkeypatch, tmp_path):
    def fail(runs, kit_name, label, workers):
        return {}, {runs[0].name: f"run {runs[0].name} failed"}

    monkeypatch.setattr(spice, "execute_all", fail)
    with pytest.raises(stages.StageError, match="stage runs failed: run sg13g2_inv_4/typ/transition_0 failed"):
        stages.write_tables(PROJECT, [target("sg13g2_inv_4", tmp_path)], tmp_path, 1)
    assert not (tmp_path / "stages").exists()


def test_a_missed_cell_loses_its_old_table(tmp_path):
    missed = target("sg13g2_inv_4", tmp_path)
    missed.miss = "the grid was still growing"
    old = stages.table_path(tmp_path, "typ", "sg13g2_inv_4")
    old.parent.mkdir(parents=True)
    old.write_text("{}")
    assert stages.write_tables(PROJECT, [missed], tmp_path, 1) == []
    assert not old.exists()


@pytest.mark.parametrize("name", ["sg13g2_nand2_1", "sg13g2_nor2_1"])
def test_a_cell_with_side_inputs_gets_no_table_and_loses_its_old_one(monkeypatch, tmp_path, name):
    def run_nothing(runs, kit_name, label, workers):
        raise AssertionError(f"{label}: {len(runs)} runs for a cell that no route uses")

    monkeypatch.setattr(spice, "execute_all", run_nothing)
    old = stages.table_path(tmp_path, "typ", name)
    old.parent.mkdir(parents=True)
    old.write_text("{}")
    arcs = [target(name, tmp_path, pin) for pin in ("A", "B")]
    assert stages.write_tables(PROJECT, arcs, tmp_path, 1) == []
    assert not old.exists()


def ac_input_capacitance(tmp_path, cell, bias: float) -> float:
    # a second simulation: the pin's small-signal capacitance at a DC bias, from an AC run at 100 MHz
    nets = {cell.inputs[0]: "a", cell.output: "out"}
    ports = " ".join(nets.get(port) or cell.supplies[port] for port in cell.ports)
    deck = "\n".join([
        f"* {cell.name} input capacitance at {bias:g} V",
        spice.models_block(KIT, TYP, [kit.netlist(KIT, cell.library)]),
        ".temp 25",
        *cell.supply_sources(TYP),
        f"Va a 0 dc {bias:g} ac 1",
        f"X0 {ports} {cell.name}",
        "Cload out 0 1f",
        ".control", "ac lin 1 1e8 1e8", "write out.raw v(a) i(va)", "quit", ".endc", ".end", "",
    ])
    [plot] = spice.execute(spice.Run(f"ac {bias:g}", tmp_path / f"ac_{bias:g}", deck, None), KIT)
    return abs(complex(plot["i(va)"][0]).imag) / (2 * math.pi * 1e8) * 1e12


@pytest.mark.parametrize("edge, low, high", [("rise", 0.1, 0.2), ("fall", 0.8, 0.9)])
def test_the_charge_between_two_shares_agrees_with_the_small_signal_capacitance(tmp_path, edge, low, high):
    # a 2 ns ramp into sg13g2_buf_1, read where its first stage does not switch yet
    grid = target("sg13g2_buf_1", tmp_path, slews=(1.2,), loads=(0.001,))
    arc = characterise.arc_run(grid, 1.2, [0.001], "charge", 2.0)
    plots = spice.execute(arc.run, KIT)
    found = stages.measure_stage(arc, plots, None)[edge][stages.INPUT_CHARGE]
    shares = list(stages.CHARGE_SHARES)
    steps = abs(found[shares.index(high)] - found[shares.index(low)]) / ((high - low) * 1.2)
    reference = ac_input_capacitance(tmp_path, grid.cell, (low + high) / 2 * 1.2)
    assert steps == pytest.approx(reference, rel=0.05)


def test_a_ramp_through_a_node_with_a_resistance_to_its_drive_gives_the_hand_deviation():
    # steps of up to 2.8 time constants, which an explicit step would miss by far more than 1%
    k, r, slope = 0.3, 4.0, 2.0
    times = np.array([0.0, 0.05, 0.3, 0.31, 0.8, 1.5])
    found = stages.deviation(times, slope * times, k, r)
    assert list(found) == pytest.approx(list(k * slope / r * (1 - np.exp(-r * times))), rel=0.01)


def test_a_node_without_recovery_follows_the_output_by_its_share():
    times = np.array([0.0, 0.1, 0.4, 0.4, 0.9])
    delta_output = np.array([0.1, 0.5, -0.2, 0.3, 0.3])
    assert list(stages.deviation(times, delta_output, 0.25, 0.0)) == pytest.approx(list(0.25 * (delta_output - 0.1)), abs=1e-15)


@pytest.mark.parametrize(
    "times, delta_output, recovery, message",
    [
        ([0.0, 0.2, 0.1], [0.0, 0.1, 0.2], 1.0, "run backwards"),
        ([0.0, 0.1, float("nan")], [0.0, 0.1, 0.2], 1.0, "not finite"),
        ([0.0, 0.1], [0.0, 0.1, 0.2], 1.0, "differ in length"),
        ([0.0, 0.1, 0.2], [0.0, 0.1, 0.2], -1.0, "rate of at least 0"),
    ],
)
def test_a_garbled_deviation_input_fails(times, delta_output, recovery, message):
    with pytest.raises(stages.StageError, match=message):
        stages.deviation(times, delta_output, 0.3, recovery)


# a stage node that rises from 0.2 ns with a 0.3 ns time constant while the output falls in 0.3 ns at the small
# load and 0.9 ns at the large one
FIT_TIME = np.linspace(0.0, 3.0, 3001)


def synthetic_runs(share, recovery, stage_rising=True, spread=1.0, wiggle=0.0):
    stage = 1.2 * (1 - np.exp(-np.clip(FIT_TIME - 0.2, 0.0, None) / 0.3))
    small = 1.2 - ramp(FIT_TIME, 0.5, 0.3, 0.0, 1.2)
    large = small + spread * (ramp(FIT_TIME, 0.5, 0.3, 0.0, 1.2) - ramp(FIT_TIME, 0.5, 0.9, 0.0, 1.2))
    if not stage_rising:
        stage, small, large = 1.2 - stage, 1.2 - small, 1.2 - large
    pushed = stage + stages.deviation(FIT_TIME, large - small, share, recovery) + wiggle * np.sin(2 * np.pi * FIT_TIME / 0.2)
    return (FIT_TIME, stage, small), (FIT_TIME, pushed, large)


@pytest.mark.parametrize("stage_rising, share, recovery", [(True, 0.25, 3.0), (False, 0.3, 40.0), (True, 0.2, 0.0)])
def test_the_feedback_fit_recovers_the_share_and_recovery_it_was_made_with(stage_rising, share, recovery):
    small, large = synthetic_runs(share, recovery, stage_rising)
    found = stages.feedback(small, large, 1.2, stage_rising, 0.0, 3.0)
    assert found == pytest.approx((share, recovery), rel=2e-3, abs=2e-3)


@pytest.mark.parametrize("spread, passes", [(0.049 * 1.5, False), (0.051 * 1.5, True)])
def test_an_output_difference_below_its_share_of_the_swing_is_undecided(spread, passes):
    # the output difference peaks at two thirds of the swing before it is scaled
    small, large = synthetic_runs(0.25, 3.0, spread=spread)
    if passes:
        assert stages.feedback(small, large, 1.2, True, 0.0, 3.0) == pytest.approx((0.25, 3.0), rel=2e-3)
    else:
        with pytest.raises(stages.StageError, match="below 0.05 of its swing"):
            stages.feedback(small, large, 1.2, True, 0.0, 3.0)


@pytest.mark.parametrize(
    "runs, message",
    [
        (synthetic_runs(1.5, 3.0), "share 1.5 lies outside 0 to 1"),
        (synthetic_runs(-0.2, 3.0), "lies outside 0 to 1"),
        (synthetic_runs(0.0, 3.0), "does not separate"),
        (synthetic_runs(0.25, 3.0, wiggle=0.05), "leaves"),
        ((synthetic_runs(0.25, 3.0)[0],) * 2, "differs by at most 0 V"),
    ],
)
def test_an_undecided_feedback_fit_fails(runs, message):
    with pytest.raises(stages.StageError, match=message):
        stages.feedback(*runs, 1.2, True, 0.0, 3.0)


DRIVEN = {
    "loads_pf": [0.024, 0.24],
    "input_transitions_ns": [0.1, 0.3, 0.9],
    "levels": [0.1, 0.5, 0.9],
    "rise": {
        "times_ns": [[-0.1, 0.0, 0.2], [-0.3, 0.0, 0.4], [-0.5, 0.0, 1.0]],
        "output_v": [[0.01, 0.2, 1.1], [0.03, 0.3, 1.0], [0.07, 0.6, 0.9]],
        "feedback_share": [0.2, 0.3, 0.5],
        "recovery_per_ns": [80.0, 40.0, 8.0],
    },
    "fall": {
        "times_ns": [[-0.2, 0.0, 0.1], [-0.4, 0.0, 0.3], [-0.8, 0.0, 0.5]],
        "output_v": [[1.2, 1.1, 0.3], [1.19, 1.0, 0.5], [1.15, 0.8, 0.7]],
        "feedback_share": [0.24, 0.22, 0.26],
        "recovery_per_ns": [4.0, 3.0, 1.0],
    },
}


@pytest.mark.parametrize(
    "edge, transition, expected",
    [
        ("rise", 0.2, ((-0.2, 0.0, 0.3), (0.02, 0.25, 1.05), 0.25, 60.0)),
        ("fall", 0.2, ((-0.3, 0.0, 0.2), (1.195, 1.05, 0.4), 0.23, 3.5)),
        # the last interval, three quarters of the way from 0.3 to 0.9
        ("rise", 0.75, ((-0.45, 0.0, 0.85), (0.06, 0.525, 0.925), 0.45, 16.0)),
        ("fall", 0.75, ((-0.7, 0.0, 0.45), (1.16, 0.85, 0.65), 0.25, 1.5)),
    ],
)
def test_the_driven_input_is_interpolated_in_transition_at_each_level(edge, transition, expected):
    found = stages.driven_at(DRIVEN, edge, transition)
    times, outputs, share, recovery = expected
    assert list(found.levels) == [0.1, 0.5, 0.9]
    assert list(found.times) == pytest.approx(list(times), rel=1e-12, abs=1e-15)
    assert list(found.output) == pytest.approx(list(outputs), rel=1e-12)
    assert (found.share, found.recovery) == pytest.approx((share, recovery), rel=1e-12)


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda table: table.pop("levels"), "no 'levels'"),
        (lambda table: table.pop("rise"), "no 'rise'"),
        (lambda table: table["rise"].pop("recovery_per_ns"), "no 'recovery_per_ns'"),
        (lambda table: table["rise"]["times_ns"][1].__setitem__(0, "x"), "not a number"),
        (lambda table: table["rise"]["output_v"][2].pop(), "not a number|output_v holds"),
        (lambda table: table["rise"]["output_v"].pop(), r"output_v holds \(2, 3\) values, not \(3, 3\)"),
        (lambda table: table["rise"]["feedback_share"].append(0.3), r"feedback_share holds \(4,\) values, not \(3,\)"),
        (lambda table: table["rise"]["output_v"][0].__setitem__(1, float("inf")), "output_v holds a value that is not finite"),
        (lambda table: table["rise"]["times_ns"][2].__setitem__(1, -0.5), "rise times do not increase"),
        (lambda table: table["rise"]["feedback_share"].__setitem__(1, 1.0), "feedback share lies outside 0 to 1"),
        (lambda table: table["rise"]["feedback_share"].__setitem__(0, 0.0), "feedback share lies outside 0 to 1"),
        (lambda table: table["rise"]["recovery_per_ns"].__setitem__(2, -0.1), "recovery rate is negative"),
        (lambda table: table.__setitem__("levels", [0.1, 0.9, 0.5]), "levels do not rise inside the swing"),
        (lambda table: table.__setitem__("levels", [0.0, 0.5, 0.9]), "levels do not rise inside the swing"),
        (lambda table: table.__setitem__("levels", [0.1, 0.5, 1.0]), "levels do not rise inside the swing"),
        (lambda table: table.__setitem__("loads_pf", [0.24, 0.024]), "not a smaller and a larger load"),
        (lambda table: table.__setitem__("input_transitions_ns", [0.1, 0.9, 0.3]), "transitions do not increase"),
    ],
)
def test_a_garbled_driven_input_table_fails(change, message):
    table = json.loads(json.dumps(DRIVEN))
    change(table)
    with pytest.raises(stages.StageError, match=message):
        stages.driven_at(table, "rise", 0.2)


def test_driven_levels_just_inside_the_swing_are_read():
    table = json.loads(json.dumps(DRIVEN))
    table["levels"] = [1e-4, 0.5, 1 - 1e-4]
    assert list(stages.driven_at(table, "rise", 0.2).levels) == [1e-4, 0.5, 1 - 1e-4]


@pytest.mark.parametrize(
    "table, edge, transition, message",
    [
        (None, "rise", 0.2, "no driven-input table"),
        (DRIVEN, "both", 0.2, "neither rise nor fall"),
        (DRIVEN, "rise", 0.0999, "outside the driven-input table"),
        (DRIVEN, "fall", 0.9001, "outside the driven-input table"),
    ],
)
def test_a_driven_input_asked_outside_its_table_fails(table, edge, transition, message):
    with pytest.raises(stages.StageError, match=message):
        stages.driven_at(table, edge, transition)


def stage_crossing(start, time, stage, output, driven=None, third=None):
    # the rising stage node's 50% crossing on the pad's falling edge, moved to a third load's output if given
    if third is not None:
        stage = stage + stages.deviation(time, np.interp(time, third[0], third[2]) - output, driven.share, driven.recovery)
    return measure.crossing(time, stage, 0.6, True, start, time[-1])


def test_the_fitted_feedback_predicts_the_stage_node_at_a_third_load(tmp_path):
    # a second simulation at 0.096 pF against the 0.024 pF run moved by the feedback fitted from 0.024 and 0.24 pF
    pad = target("sg13g2_IOPadIn", tmp_path / "runs", slews=(0.12, 0.24), loads=(0.024, 0.24))
    pad.netlist = netlists.write(KIT, "sg13g2_IOPadIn", "sg13g2_io", tmp_path / "pad.sp")
    pad.gap = 2.0
    [path] = stages.write_tables(PROJECT, [pad], tmp_path, None)
    content = json.loads(path.read_text())
    vector = content["stage"]["vector"]
    [small] = raw.read_raw(tmp_path / content["stage"]["run_folder"] / "transition_0" / "out.raw")
    arc = characterise.arc_run(pad, 0.12, [0.096], "third_load", pad.gap, ("Xleveldown.padres_n",))
    [third] = spice.execute(arc.run, KIT)

    # predicted and simulated crossings
    small_run = (arc.fall_start, small.time * 1e9, small[vector], small["v(p2c_0)"])
    third_run = (third.time * 1e9, third[vector], third["v(p2c_0)"])
    driven = stages.driven_at(content[stages.DRIVEN], "fall", 0.12)
    simulated = stage_crossing(arc.fall_start, *third_run)
    error = stage_crossing(*small_run, driven, third_run) - simulated

    # measured at typ: the crossing moves -2.0 ps from the small load and the prediction misses by +0.47 ps,
    # while twice the share misses by -0.88 ps, half of it by +1.21 ps and the rising edge's fit by +1.32 ps
    tolerance = 0.0007
    assert simulated - stage_crossing(*small_run) < -0.0015
    assert abs(error) < tolerance
    rising = stages.driven_at(content[stages.DRIVEN], "rise", 0.12)
    for wrong in (driven._replace(share=2 * driven.share), driven._replace(share=driven.share / 2), rising):
        assert abs(stage_crossing(*small_run, wrong, third_run) - simulated) > tolerance


def test_a_stage_run_whose_step_misses_an_edge_runs_again_finer_with_its_other_load(monkeypatch, tmp_path):
    pad = target("sg13g2_IOPadIn", tmp_path / "runs", slews=(0.12, 0.5), loads=(0.005, 0.05))
    plan = stages.plan_target(pad, tmp_path)
    step = plan.arcs[0].step
    # the first transition's largest-load run has a stage node's edge of 20 steps, every other run edges of 1000
    slow_node = plan.heavy_arcs[0].run.name

    def run_edges(arc, plots, vector):
        return {"stage node's rise edge": 20 * step if arc.run.name == slow_node else 1000 * step}

    executed = []

    def execute_all(runs, kit_name, label, workers):
        executed.extend(run.name for run in runs)
        return {run.name: [] for run in runs}, {}

    monkeypatch.setattr(stages, "run_edges", run_edges)
    monkeypatch.setattr(spice, "execute_all", execute_all)
    results = stages.resolve([plan], {arc.run.name: [] for arc in plan.arcs + plan.heavy_arcs}, KIT, 1)
    finer = characterise.RESOLVE_SHARE * 20 * step / spice.RAMP_STEPS
    assert [arc.step for arc in plan.arcs] == pytest.approx([finer, step])
    assert [arc.step for arc in plan.heavy_arcs] == pytest.approx([finer, step])
    assert executed == [plan.arcs[0].run.name, plan.heavy_arcs[0].run.name]
    assert plan.arcs[0].run.folder.name == "transition_0_s2" and plan.heavy_arcs[0].run.folder.name == "transition_0_largest_load_s2"
    # the finer runs save the stage node as the first ones do
    for arc in (plan.arcs[0], plan.heavy_arcs[0]):
        assert "write out.raw v(pad_0) v(p2c_0) i(vpad_0) v(x0.xleveldown.padres_n)" in arc.run.deck
    assert set(executed) <= set(results)


def test_a_stage_run_still_unresolved_after_its_runs_fails(monkeypatch, tmp_path):
    pad = target("sg13g2_IOPadIn", tmp_path / "runs", slews=(0.12, 0.5), loads=(0.005, 0.05))
    plan = stages.plan_target(pad, tmp_path)
    # an edge that always asks for a step finer than the run has
    monkeypatch.setattr(stages, "run_edges", lambda arc, plots, vector: {"fastest output edge": 10 * arc.step})
    monkeypatch.setattr(spice, "execute_all", lambda runs, kit_name, label, workers: ({run.name: [] for run in runs}, {}))
    results = stages.resolve([plan], {arc.run.name: [] for arc in plan.arcs + plan.heavy_arcs}, KIT, 1)
    assert {arc.runs for arc in plan.arcs + plan.heavy_arcs} == {characterise.RESOLVE_RUNS}
    with pytest.raises(stages.StageError, match=f"does not resolve the fastest output edge .* after {characterise.RESOLVE_RUNS} runs"):
        stages.require_resolved(plan.arcs[0], results[plan.arcs[0].run.name], plan.vector)
