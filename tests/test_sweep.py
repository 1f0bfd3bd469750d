import json
from pathlib import Path

import numpy as np
import pytest

from ebbxt import cells, crosstalk, kit, netlists, project, raw, spice, sweep, transistor
from ebbxt.kit import Corner

ROOT = Path(__file__).parent.parent
KIT = "ihp-sg13g2"
TYP = Corner("typ", "tt", 1.2, 25.0, {"iovdd": 3.3})
LIBERTY_CORNERS = project.load(ROOT).corners
CORNERS = LIBERTY_CORNERS + [project.STUDY]
LEVEL_SHIFTER = ["Xleveldown.Xn_hvinv", "Xleveldown.Xp_hvinv"]
LAW = {"VT": 0.353, "K": 2.5e-3, "alpha": 1.3, "lam": 0.08, "Pv": 0.5, "B": 2e-7, "eta": 1.3, "gamma": 4e-6}
# the drain factor of the study corner's devices above 4 Ut, per volt
STUDY_DRAIN = 2.2


@pytest.mark.parametrize(
    "text, value",
    [("130.00n", 130e-9), ("2.96u", 2.96e-6), ("0.13um", 0.13e-6), ("4", 4.0), ("1meg", 1e6), ("2m", 2e-3), ("1e-6", 1e-6)],
)
def test_spice_numbers(text, value):
    assert sweep.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u2", "1.2.3n", "n"])
def test_garbled_spice_numbers_fail(text):
    with pytest.raises(sweep.SweepError, match="not a SPICE number"):
        sweep.spice_number(text)


def test_the_inverter_output_stage_is_read_from_the_kit_netlist():
    devices = {device.kind: device for device in sweep.output_stage(KIT, "sg13g2_inv_4", "sg13g2_stdcell", "Y")}
    assert devices["nmos"] == sweep.Device("sg13g2_inv_4", "XN0", "sg13_lv_nmos", 2.96e-6, 130e-9, 4, "A")
    assert devices["pmos"].w == pytest.approx(4.48e-6) and devices["pmos"].ng == 4
    assert devices["nmos"].parameters == "w=2.96u l=130.00n ng=4 ad=5.624e-13 as=7.844e-13 pd=4.48e-06 ps=6.56e-06 m=1"


def test_the_input_pad_output_stage_is_found_through_its_hierarchy():
    devices = sweep.output_stage(KIT, "sg13g2_IOPadIn", "sg13g2_io", "p2c")
    assert sorted(device.path for device in devices) == ["Xleveldown.Xn_lvinv", "Xleveldown.Xp_lvinv"]
    assert {device.ng for device in devices} == {1}
    assert sorted(device.parameters for device in devices) == ["l=0.13um w=2.75um", "l=0.13um w=4.75um"]


def test_an_output_not_driven_by_one_device_pair_fails():
    with pytest.raises(sweep.SweepError, match="not one nmos and one pmos"):
        sweep.output_stage(KIT, "sg13g2_IOPadOut4mA", "sg13g2_io", "pad")


def core_bias(device, corner):
    source = 0.0 if device.kind == "nmos" else corner.vdd
    return sweep.Bias("VSS" if device.kind == "nmos" else "VDD", "Y", source, (0.0, corner.vdd), (0.0, corner.vdd), device.sign)


def grids(corner, bias):
    Ut = transistor.thermal_voltage(corner.temp)
    axes = {}
    for name, span in (("gate", bias.gate_span), ("drain", bias.drain_span)):
        axis = np.linspace(0.0, span, sweep.SWEEP_POINTS + 1)
        axes[name] = axis, axis[:-1] + span / sweep.SWEEP_POINTS / 2
    (gates, shifted_gates), (drains, shifted_drains) = axes["gate"], axes["drain"]
    fitted = [(gates, np.full_like(gates, vds)) for vds in sweep.drain_voltages(bias.drain_span, Ut)]
    fitted += [(np.full_like(drains, vgs), drains) for vgs in sweep.gate_voltages(bias.gate_span)]
    offset = [(shifted_gates, np.full_like(shifted_gates, vds)) for vds in sweep.offset_drain_voltages(bias.drain_span, Ut)]
    offset += [(np.full_like(shifted_drains, vgs), shifted_drains) for vgs in sweep.offset_gate_voltages(bias.gate_span)]
    return fitted, offset


def sweep_plots(device, corner, garble=lambda fitted, offset: fitted + offset, flip=False, bias=None):
    plots = []
    for gate, drain in garble(*grids(corner, bias or core_bias(device, corner))):
        current = 1e-3 * np.clip(gate - 0.4, 0, None) * drain + 1e-12 * drain
        data = {"v(g)": device.sign * gate, "v(d)": device.sign * drain, "i(vd)": (1 if flip else -1) * device.sign * current}
        plots.append(raw.Plot("sweep", "DC transfer characteristic", "real", list(data), data))
    return plots


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_points_are_magnitudes_for_both_polarities(kind):
    device = sweep.Device("sg13g2_inv_4", "X", f"sg13_lv_{kind}", 1e-6, 130e-9, 1)
    found, offset = sweep.points(sweep_plots(device, TYP), device, TYP, core_bias(device, TYP))
    for points in (found, offset):
        assert np.all(points.vgs >= 0) and np.all(points.vds > 0) and np.all(points.current > 0)
    # the point at zero drain voltage carries no current and is left out
    assert found.vds.size == 12 * (sweep.SWEEP_POINTS + 1) - 5
    top = np.flatnonzero((found.vgs == 1.2) & (found.vds == 1.2))[0]
    assert found.current[top] == pytest.approx(1e-3 * 0.8 * 1.2 + 1.2e-12)

    # the offset sweeps start half a step above zero, so every point is kept
    assert offset.vds.size == 11 * sweep.SWEEP_POINTS
    assert offset.vds.min() == pytest.approx(0.005) and offset.vgs.max() == pytest.approx(1.195)
    assert not set(zip(offset.vgs.round(6), offset.vds.round(6))) & set(zip(found.vgs.round(6), found.vds.round(6)))


def short(biases):
    return [(gate[:-1], drain[:-1]) for gate, drain in biases]


def on_the_fitted_steps(biases):
    step = TYP.vdd / sweep.SWEEP_POINTS
    return [(gate - step / 2, drain) for gate, drain in biases]


@pytest.mark.parametrize(
    "garble, message",
    [
        (lambda fitted, offset: fitted[1:] + offset, "22 sweeps in the raw file, expected 12 on the fitted grid and 11 on the offset grid"),
        (lambda fitted, offset: fitted + offset[1:], "22 sweeps in the raw file"),
        (lambda fitted, offset: fitted, "12 sweeps in the raw file"),
        (lambda fitted, offset: fitted + offset + offset[:1], "24 sweeps in the raw file"),
        (lambda fitted, offset: short(fitted) + offset, "a sweep holds 120 points, expected 121"),
        (lambda fitted, offset: fitted + short(offset), "a sweep holds 119 points, expected 120"),
        (lambda fitted, offset: offset[:1] + fitted[1:] + fitted[:1] + offset[1:], "a sweep holds 120 points, expected 121"),
        (lambda fitted, offset: fitted + on_the_fitted_steps(offset), "a gate voltage of the offset grid lies on the fitted grid's steps of 0.01 V"),
    ],
    ids=["fitted sweep missing", "offset sweep missing", "no offset grid", "extra sweep", "short fitted sweep", "short offset sweep", "grids swapped", "offset on the fitted steps"],
)
def test_a_garbled_sweep_fails(garble, message):
    device = sweep.Device("sg13g2_inv_4", "X", "sg13_lv_nmos", 1e-6, 130e-9, 1)
    with pytest.raises(sweep.SweepError, match=f"sg13g2_inv_4 X at typ: {message}"):
        sweep.points(sweep_plots(device, TYP, garble), device, TYP, core_bias(device, TYP))


def test_a_wrong_current_or_bias_fails():
    device = sweep.Device("sg13g2_inv_4", "X", "sg13_lv_nmos", 1e-6, 130e-9, 1)
    with pytest.raises(sweep.SweepError, match="wrong way"):
        sweep.points(sweep_plots(device, TYP, flip=True), device, TYP, core_bias(device, TYP))
    pmos = sweep.Device("sg13g2_inv_4", "X", "sg13_lv_pmos", 1e-6, 130e-9, 1)
    with pytest.raises(sweep.SweepError, match="wrong sign"):
        sweep.points(sweep_plots(device, TYP), pmos, TYP, core_bias(pmos, TYP))


SPANS = [(corner, corner.vdd) for corner in CORNERS] + [(corner, corner.params["iovdd"]) for corner in CORNERS if "iovdd" in corner.params]


@pytest.mark.parametrize("corner, gate_span", SPANS, ids=[f"{corner.name} gate to {span:g} V" for corner, span in SPANS])
def test_the_offset_grid_shares_no_level_with_the_fitted_grid(corner, gate_span):
    drain_span, Ut = corner.vdd, transistor.thermal_voltage(corner.temp)
    drain_step, gate_step = drain_span / sweep.SWEEP_POINTS, gate_span / sweep.SWEEP_POINTS
    drains = sweep.drain_voltages(drain_span, Ut), sweep.offset_drain_voltages(drain_span, Ut)
    gates = sweep.gate_voltages(gate_span), sweep.offset_gate_voltages(gate_span)
    for levels in drains:
        assert all(0 < level <= drain_span for level in levels)
    for levels in gates:
        assert all(0 < level <= gate_span for level in levels)
        assert levels == sorted(set(levels))
    for (fitted, offset), step in ((drains, drain_step), (gates, gate_step)):
        assert min(abs(a - b) for a in fitted for b in offset) > step / 4

    # at least three drain levels of each grid lie below 4 Ut for the sub-linear conductance
    for levels in drains:
        assert sum(level < 4 * Ut for level in levels) >= 3
    # gate levels against the steps
    assert [round(level / gate_step, 3) % 1 for level in gates[0]] == [0.0] * 5
    assert [round(level / gate_step, 3) % 1 for level in gates[1]] == [0.5] * 5


def test_a_missing_raw_file_fails(tmp_path):
    device = sweep.Device("sg13g2_inv_4", "XN0", "sg13_lv_nmos", 2.96e-6, 130e-9, 4)
    run = sweep.sweep_run(KIT, device, TYP, tmp_path, core_bias(device, TYP))
    run.deck = run.deck.replace("write out.raw", "write other.raw")
    with pytest.raises(spice.SpiceError, match="out.raw"):
        spice.execute(run, KIT)


def test_a_fitted_threshold_and_saturation_current_match_the_raw_data(tmp_path):
    device = sweep.Device("sg13g2_inv_4", "XN0", "sg13_lv_nmos", 2.96e-6, 130e-9, 4)
    run = sweep.sweep_run(KIT, device, TYP, tmp_path, core_bias(device, TYP))
    plots = spice.execute(run, KIT)
    fit = transistor.fit_strong(sweep.points(plots, device, TYP, core_bias(device, TYP))[0], "inv_4 nmos at typ")

    # threshold by hand from two saturated points of the sweep at vds = vdd and the fitted exponent:
    # (I1 / I2) ** (1 / alpha) = (V1 - VT) / (V2 - VT)
    assert fit.saturation_voltage(1.2) < 1.2
    last = plots[len(sweep.drain_voltages(1.2, transistor.thermal_voltage(25.0))) - 1]
    gate, current = last["v(g)"], -last["i(vd)"]
    low, high = np.flatnonzero(np.isclose(gate, 0.8))[0], np.flatnonzero(np.isclose(gate, 1.2))[0]
    ratio = (current[low] / current[high]) ** (1 / fit.alpha)
    by_hand = (gate[low] - ratio * gate[high]) / (1 - ratio)
    # the law is fitted over the whole window, so one pair of points sets VT some tens of
    # millivolts away (28 mV here); 0.1 V still tells a halved or doubled threshold
    assert fit.VT == pytest.approx(by_hand, abs=0.1)

    # saturation current at vgs = vds = vdd, from the raw file and from the fitted law
    raw_current = -last["i(vd)"][-1]
    assert last["v(g)"][-1] == pytest.approx(1.2) and last["v(d)"][-1] == pytest.approx(1.2)
    law = fit.K * (1.2 - fit.VT) ** fit.alpha * (1 + fit.lam * 1.2)
    assert law == pytest.approx(float(fit.current(np.array([1.2]), np.array([1.2]))[0]))
    # the law misses this point by about 6%, inside the largest error the fit reports on its check points
    assert abs(law / raw_current - 1) * 100 <= fit.check.max_pct
    assert 0.5e-3 < raw_current < 3e-3


@pytest.mark.parametrize(
    "cell, library, output, net",
    [
        ("sg13g2_inv_4", "sg13g2_stdcell", "Y", "A"),
        ("sg13g2_buf_1", "sg13g2_stdcell", "X", "net1"),
        ("sg13g2_IOPadIn", "sg13g2_io", "p2c", "Xleveldown.padres_n"),
    ],
)
def test_the_last_stage_input_is_the_net_on_the_output_stage_gates(cell, library, output, net):
    assert sweep.last_stage_input(KIT, cell, library, output) == net


def test_the_level_shifter_drives_the_input_pads_last_stage_input():
    node = sweep.last_stage_input(KIT, "sg13g2_IOPadIn", "sg13g2_io", "p2c")
    devices = sweep.stage_input_drivers(KIT, "sg13g2_IOPadIn", "sg13g2_io", node)
    assert [device.path for device in devices] == LEVEL_SHIFTER
    found = [(device.model, device.w, device.l, device.ng, device.gate, device.role) for device in devices]
    assert found == [
        ("sg13_hv_nmos", pytest.approx(2.65e-6), pytest.approx(450e-9), 1, "Xleveldown.padres", "last-stage input driver"),
        ("sg13_hv_pmos", pytest.approx(4.65e-6), pytest.approx(450e-9), 1, "Xleveldown.padres", "last-stage input driver"),
    ]
    assert [device.parameters for device in devices] == ["l=0.45um w=2.65um", "l=0.45um w=4.65um"]


def test_a_net_named_below_a_port_is_followed_up_to_its_drivers():
    # the level shifter's core port is the pad's p2c, driven by the output stage
    devices = sweep.stage_input_drivers(KIT, "sg13g2_IOPadIn", "sg13g2_io", "Xleveldown.core")
    assert sorted(device.path for device in devices) == ["Xleveldown.Xn_lvinv", "Xleveldown.Xp_lvinv"]


@pytest.mark.parametrize(
    "cell, library, net, message",
    [
        ("sg13g2_IOPadIn", "sg13g2_io", "pad", "no device has its drain on pad"),
        ("sg13g2_IOPadIn", "sg13g2_io", "Xleveldown.padres", "no device has its drain on Xleveldown.padres"),
        ("sg13g2_inv_4", "sg13g2_stdcell", "A", "no device has its drain on A"),
        ("sg13g2_IOPadIn", "sg13g2_io", "Xleveldown.padres_m", "holds no net Xleveldown.padres_m"),
    ],
)
def test_a_net_without_a_driver_fails(cell, library, net, message):
    with pytest.raises(sweep.SweepError, match=f"{cell}: .*{message}"):
        sweep.stage_input_drivers(KIT, cell, library, net)


def kit_io_netlist():
    return kit.netlist(KIT, "sg13g2_io").read_text()


def garbled_netlist(monkeypatch, tmp_path, old, new):
    text = kit_io_netlist()
    assert text.count(old) == 1
    path = tmp_path / "sg13g2_io.spi"
    path.write_text(text.replace(old, new))
    monkeypatch.setattr(kit, "netlist", lambda kit_name, library: path)


PAD_TOP = ".subckt sg13g2_IOPadIn vss vdd iovss iovdd p2c pad\nXdcndiode iovss pad iovdd sg13g2_DCNDiode\nXdcpdiode pad iovdd iovss sg13g2_DCPDiode\n"
GARBLES = [
    (".ends sg13g2_LevelDown\n", "", netlists.NetlistError, "subcircuit sg13g2_LevelDown is not closed"),
    ("l=0.45um w=4.65um", "l=0.45um", sweep.SweepError, "device Xleveldown.Xp_hvinv has no 'w'"),
    ("Xn_hvinv vss padres padres_n vss", "Xn_hvinv vss padres padres_n", sweep.SweepError, "Xleveldown.Xn_hvinv gives 3 nodes to sg13_hv_nmos, which has 4"),
    ("padres padres_n vdd sg13_hv_pmos", "padres padres_n vdd sg13_hv_pmosx", sweep.SweepError, "names sg13_hv_pmosx, which is neither a subcircuit"),
    (PAD_TOP + "Xleveldown vdd vss iovdd iovss pad p2c", PAD_TOP + "Xleveldown vdd vss iovdd iovss p2c", sweep.SweepError, "instance Xleveldown gives 5 nodes to the 6 ports of sg13g2_LevelDown"),
    (PAD_TOP + "Xleveldown vdd vss iovdd iovss pad p2c sg13g2_LevelDown", PAD_TOP + "Xleveldown vdd vss iovdd iovss pad p2c sg13g2_LevelDowm", sweep.SweepError, "names sg13g2_LevelDowm"),
]


@pytest.mark.parametrize("old, new, error, message", GARBLES, ids=["unclosed", "no width", "short device", "unknown model", "short instance", "unknown subcircuit"])
def test_a_garbled_netlist_fails(monkeypatch, tmp_path, old, new, error, message):
    garbled_netlist(monkeypatch, tmp_path, old, new)
    with pytest.raises(error, match=message):
        sweep.stage_input_drivers(KIT, "sg13g2_IOPadIn", "sg13g2_io", "Xleveldown.padres_n")


def pad_cell():
    return cells.describe(KIT, "sg13g2_IOPadIn", TYP)


@pytest.mark.parametrize("corner", LIBERTY_CORNERS, ids=[corner.name for corner in LIBERTY_CORNERS])
def test_the_level_shifter_is_swept_over_the_swings_that_it_sees(corner, tmp_path):
    iovdd = corner.params["iovdd"]
    nmos, pmos = sweep.stage_input_drivers(KIT, "sg13g2_IOPadIn", "sg13g2_io", "Xleveldown.padres_n")

    # the gates follow the pad through the secondary protection, the node swings over the core supply
    low = sweep.device_bias(KIT, pad_cell(), nmos, corner)
    assert (low.source, low.source_voltage, low.drain) == ("vss", 0.0, "Xleveldown.padres_n")
    assert (low.gate_swing, low.drain_swing) == ((0.0, iovdd), (0.0, corner.vdd))
    assert (low.gate_span, low.drain_span) == (iovdd, corner.vdd)
    high = sweep.device_bias(KIT, pad_cell(), pmos, corner)
    assert (high.source, high.source_voltage, high.gate_swing) == ("vdd", corner.vdd, (0.0, iovdd))
    assert (high.gate_span, high.drain_span) == (corner.vdd, corner.vdd)

    # nmos sweep deck
    deck = sweep.sweep_run(KIT, nmos, corner, tmp_path, low).deck.splitlines()
    assert f"dc vg 0 {iovdd:g} {iovdd / sweep.SWEEP_POINTS:g}" in deck
    assert f"dc vd 0 {corner.vdd:g} {corner.vdd / sweep.SWEEP_POINTS:g}" in deck
    assert f"alter vg dc = {iovdd:g}" in deck and f"alter vd dc = {corner.vdd:g}" in deck
    assert not any(line.startswith("dc vd") and f" {iovdd:g} " in line for line in deck)
    deck = sweep.sweep_run(KIT, pmos, corner, tmp_path, high).deck.splitlines()
    assert f"dc vg 0 {-corner.vdd:g} {-corner.vdd / sweep.SWEEP_POINTS:g}" in deck


def hv_nmos_bias(corner):
    return sweep.Bias("vss", "Xleveldown.padres_n", 0.0, (0.0, corner.params["iovdd"]), (0.0, corner.vdd), 1.0)


def test_a_sweep_over_other_spans_fails():
    device = sweep.Device("sg13g2_IOPadIn", "Xleveldown.Xn_hvinv", "sg13_hv_nmos", 2.65e-6, 450e-9, 1)
    wide, core = hv_nmos_bias(TYP), core_bias(device, TYP)
    found, offset = sweep.points(sweep_plots(device, TYP, bias=wide), device, TYP, wide)
    assert (found.vgs.max(), found.vds.max(), offset.vgs.max()) == (pytest.approx(3.3), pytest.approx(1.2), pytest.approx(3.3 - 0.01375))
    with pytest.raises(sweep.SweepError, match="reaches a gate voltage of 1.2 V, not its span of 3.3 V"):
        sweep.points(sweep_plots(device, TYP, bias=core), device, TYP, wide)
    with pytest.raises(sweep.SweepError, match="reaches a gate voltage of 3.3 V, not its span of 1.2 V"):
        sweep.points(sweep_plots(device, TYP, bias=wide), device, TYP, core)
    drain_wide = sweep.Bias("vss", "n", 0.0, (0.0, 3.3), (0.0, 3.3), 1.0)
    with pytest.raises(sweep.SweepError, match="reaches a drain voltage of 1.2 V, not its span of 3.3 V"):
        sweep.points(sweep_plots(device, TYP, bias=wide), device, TYP, drain_wide)


@pytest.mark.parametrize("corner", CORNERS, ids=[corner.name for corner in CORNERS])
def test_every_output_stage_is_swept_over_the_core_supply(corner):
    for name in sweep.FIT_CELLS:
        cell = cells.describe(KIT, name, TYP)
        for device in sweep.output_stage(KIT, name, cell.library, cell.output):
            bias = sweep.device_bias(KIT, cell, device, corner)
            assert (bias.gate_span, bias.drain_span) == (corner.vdd, corner.vdd), device.path


def test_the_swing_of_a_net_takes_its_lowest_and_highest_level_in_either_order():
    elements, _, _ = sweep.cell_elements(KIT, "sg13g2_IOPadIn", "sg13g2_io")
    for order in (elements, elements[::-1]):
        assert sweep.net_swing("Xleveldown.padres_n", order, pad_cell(), TYP) == (0.0, 1.2)
        assert sweep.net_swing("Xleveldown.padres", order, pad_cell(), TYP) == (0.0, 3.3)
    with pytest.raises(sweep.SweepError, match="nothing drives the net sub!"):
        sweep.net_swing("sub!", elements, pad_cell(), TYP)

    # an nmos takes the highest gate level, a pmos the lowest
    for swing in ((0.0, 3.3), (3.3, 0.0)):
        assert sweep.Bias("vss", "n", 0.0, swing, swing, 1.0).gate_span == 3.3
        assert sweep.Bias("vdd", "n", 1.2, swing, swing, -1.0).gate_span == 1.2


def test_a_device_off_the_supplies_or_with_its_bulk_away_from_its_source_fails(monkeypatch, tmp_path):
    # the upper nmos of the stack has its channel between the output and the inner net
    nand = cells.describe(KIT, "sg13g2_nand2_1", TYP)
    stacked = next(device for device in sweep.stage_input_drivers(KIT, nand.name, nand.library, "net1") if device.path == "XN0")
    with pytest.raises(sweep.SweepError, match="sg13g2_nand2_1 XN0 at typ: 0 ends of the channel lie on a supply, not one"):
        sweep.device_bias(KIT, nand, stacked, TYP)
    for path, model in (("XN2", "sg13_lv_nmos"), ("XN0", "sg13_lv_pmos")):
        with pytest.raises(sweep.SweepError, match=f"sg13g2_nand2_1 {path} at typ: .* holds no {model} of that name"):
            sweep.device_bias(KIT, nand, sweep.Device(nand.name, path, model, 1e-6, 130e-9, 1), TYP)
    garbled_netlist(monkeypatch, tmp_path, "padres padres_n vdd sg13_hv_pmos", "padres padres_n iovdd sg13_hv_pmos")
    pmos = sweep.stage_input_drivers(KIT, "sg13g2_IOPadIn", "sg13g2_io", "Xleveldown.padres_n")[1]
    with pytest.raises(sweep.SweepError, match="the bulk lies on iovdd, away from the source on vdd"):
        sweep.device_bias(KIT, pad_cell(), pmos, TYP)


def test_a_device_that_its_swings_never_turn_on_fails(monkeypatch, tmp_path):
    # an nmos with its source on iovdd sees no gate level above iovdd
    garbled_netlist(monkeypatch, tmp_path, "Xn_hvinv vss padres padres_n vss", "Xn_hvinv iovdd padres padres_n iovdd")
    nmos = sweep.stage_input_drivers(KIT, "sg13g2_IOPadIn", "sg13g2_io", "Xleveldown.padres_n")[0]
    with pytest.raises(sweep.SweepError, match="the gate swings from 0 V to 3.3 V, never beyond the source at 3.3 V in the nmos's sense"):
        sweep.device_bias(KIT, pad_cell(), nmos, TYP)


def test_the_level_shifters_laws_match_their_sweeps(tmp_path):
    devices = sweep.stage_input_drivers(KIT, "sg13g2_IOPadIn", "sg13g2_io", "Xleveldown.padres_n")
    biases = [sweep.device_bias(KIT, pad_cell(), device, TYP) for device in devices]
    runs = [sweep.sweep_run(KIT, device, TYP, tmp_path, bias) for device, bias in zip(devices, biases)]
    results, failures = spice.execute_all(runs, KIT, "device sweeps", 2)
    assert not failures
    fits = []
    for device, bias, run in zip(devices, biases, runs):
        plots = results[run.name]
        assert max(np.abs(plot["v(g)"]).max() for plot in plots) == pytest.approx(bias.gate_span)
        assert max(np.abs(plot["v(d)"]).max() for plot in plots) == pytest.approx(bias.drain_span)
        found, offset = sweep.points(plots, device, TYP, bias)
        fit = transistor.fit_strong(found, run.name)
        assert transistor.strong_offset_grid_error(fit, offset, run.name).count > 0
        transistor.fit_subthreshold(found, fit.VT, TYP.temp, run.name)
        fits.append((fit, plots))

    # the pmos with its gate at 0 V charges the node: over |Vds| from vdd down to half of it the law
    # misses its sweep by under 2% (a check bound of 5%), well inside the largest check error of 22%
    fit, plots = fits[1]
    drain_sweep = plots[len(sweep.drain_voltages(1.2, transistor.thermal_voltage(TYP.temp))) + 4]
    assert np.abs(drain_sweep["v(g)"]) == pytest.approx(1.2)
    vds, current = np.abs(drain_sweep["v(d)"]), drain_sweep["i(vd)"]
    upper = vds >= 0.6
    law = fit.current(np.full(upper.sum(), 1.2), vds[upper])
    assert np.max(np.abs(law / current[upper] - 1)) < 0.05
    assert 20e-6 < current[upper].min() < current[upper].max() < 200e-6


def test_the_study_supply_must_lie_below_the_threshold():
    sweep.require_below_threshold(0.3, 0.3001, "nmos at subvt")
    with pytest.raises(sweep.SweepError, match="nmos at subvt: the study supply 0.3 V is not below the fitted threshold 0.300 V"):
        sweep.require_below_threshold(0.3, 0.3, "nmos at subvt")


def test_the_study_supply_lies_below_every_threshold_fitted_at_typ(tmp_path):
    config = project.load(ROOT)
    typical = next(corner for corner in config.corners if (corner.process, corner.temp) == (project.STUDY.process, project.STUDY.temp))
    devices = []
    for cell, library, output in (("sg13g2_inv_4", "sg13g2_stdcell", "Y"), ("sg13g2_inv_8", "sg13g2_stdcell", "Y"), ("sg13g2_IOPadIn", "sg13g2_io", "p2c")):
        devices += sweep.output_stage(KIT, cell, library, output)
    assert sorted({device.cell for device in devices}) == sorted(sweep.FIT_CELLS)
    runs = [sweep.sweep_run(KIT, device, typical, tmp_path, core_bias(device, typical)) for device in devices]
    results, failures = spice.execute_all(runs, KIT, "device sweeps", 2)
    assert not failures
    for device, run in zip(devices, runs):
        fit = transistor.fit_strong(sweep.points(results[run.name], device, typical, core_bias(device, typical))[0], run.name)
        assert project.STUDY.vdd < fit.VT, run.name


def law_current(vgs, vds, Ut, drain=0.0):
    strong = transistor.strong_current(LAW["VT"], LAW["K"], LAW["alpha"], LAW["lam"], LAW["Pv"], vgs, vds)
    weak = transistor.subthreshold_current(LAW["VT"], LAW["B"], LAW["eta"], LAW["gamma"], Ut, vgs, vds, drain)
    return np.where(vgs > LAW["VT"], strong, weak)


def simulated(offset_factor=1.0):
    # plays each deck's DC sweeps on a known law, with a drain factor at the study corner; offset-grid sweeps, which
    # start off zero, carry offset_factor
    def execute_all(runs, kit_name, label, workers=None):
        results = {}
        for run in runs:
            sign = -1.0 if "_pmos of " in run.deck.splitlines()[0] else 1.0
            factor = STUDY_DRAIN if run.deck.splitlines()[0].endswith(f"corner {project.STUDY.name}") else 0.0
            held, plots = {}, []
            for words in (line.split() for line in run.deck.splitlines()):
                if words[:1] == [".temp"]:
                    Ut = transistor.thermal_voltage(float(words[1]))
                elif words[:1] == ["alter"]:
                    held[words[1]] = float(words[-1])
                elif words[:1] == ["dc"]:
                    start, stop, step = (float(word) for word in words[2:5])
                    axis = start + step * np.arange(round((stop - start) / step) + 1)
                    gate, drain = np.broadcast_arrays(*(axis if name == words[1] else held[name] for name in ("vg", "vd")))
                    current = law_current(np.abs(gate), np.abs(drain), Ut, factor) * (offset_factor if start else 1.0)
                    data = {"v(g)": gate, "v(d)": drain, "i(vd)": -sign * current}
                    plots.append(raw.Plot("sweep", "DC transfer characteristic", "real", list(data), data))
            results[run.name] = plots
        return results, {}

    return execute_all


def test_the_fit_of_every_device_is_written_to_build_fit_by_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "execute_all", simulated())
    written = sweep.fit_devices(project.load(ROOT), tmp_path, ["typ", "subvt"])
    assert written == [tmp_path / "fit" / "typ.json", tmp_path / "fit" / "subvt.json"]
    typical, study = (json.loads(path.read_text()) for path in written)
    assert typical["corner"]["name"] == "typ" and study["corner"]["vdd"] == project.STUDY.vdd
    assert len(typical["devices"]) == len(study["devices"]) == 6
    assert {entry["role"] for entry in typical["devices"] + study["devices"]} == {"output stage"}

    # level shifter entries
    drivers = typical["stage_input_drivers"]
    assert [entry["path"] for entry in drivers] == LEVEL_SHIFTER and "stage_input_drivers" not in study
    assert {(entry["cell"], entry["role"]) for entry in drivers} == {("sg13g2_IOPadIn", "last-stage input driver")}
    assert [(entry["bias"]["swept_vgs"], entry["bias"]["swept_vds"]) for entry in drivers] == [(3.3, 1.2), (1.2, 1.2)]
    assert all((entry["bias"]["swept_vgs"], entry["bias"]["swept_vds"]) == (1.2, 1.2) for entry in typical["devices"])

    # the law is exact on both grids, so every figure is the fit's own error
    for entry in typical["devices"] + drivers:
        law = entry["strong_inversion"]
        for name in ("VT", "K", "alpha", "lam", "Pv"):
            assert law[name] == pytest.approx(LAW[name], rel=1e-6), name
        assert law["window"] == "settled"
        assert law["check"]["count"] > 0 and law["check"]["max_pct"] < 1e-6
        assert law["offset_grid"]["count"] > 0 and law["offset_grid"]["max_pct"] < 1e-6
    for weak in [entry["subthreshold"] for entry in typical["devices"] + drivers] + [entry["subthreshold_dibl"] for entry in study["devices"]]:
        for name in ("B", "eta", "gamma"):
            assert weak[name] == pytest.approx(LAW[name], rel=1e-6), name
        for figures in ("check_saturation", "check_linear", "offset_grid_saturation", "offset_grid_linear"):
            assert weak[figures]["count"] > 0 and weak[figures]["max_pct"] < 1e-6, figures
    assert all("strong_inversion" not in entry for entry in study["devices"])

    # the drain factor at the study corner alone, which the paper's form leaves as an error above 4 Ut
    assert all("subthreshold_dibl" not in entry for entry in typical["devices"] + drivers)
    assert all("lam" not in entry["subthreshold"] for entry in typical["devices"] + drivers + study["devices"])
    for entry in study["devices"]:
        assert entry["subthreshold_dibl"]["lam"] == pytest.approx(STUDY_DRAIN, rel=1e-6)
        assert entry["subthreshold"]["offset_grid_saturation"]["median_pct"] > 1.0

    # the closed forms read their laws from the same file, the input pad's output stage without the level shifter
    laws = crosstalk.transistors(typical, "sg13g2_inv_4", "inv_4 at typ")
    assert laws["nmos"].VT == pytest.approx(LAW["VT"], rel=1e-6)
    assert crosstalk.transistors(typical, "sg13g2_IOPadIn", "pad at typ")["pmos"].VT == pytest.approx(LAW["VT"], rel=1e-6)


def test_the_offset_grid_changes_its_own_figures_but_not_the_fit(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "execute_all", simulated())
    exact = json.loads(sweep.fit_devices(project.load(ROOT), tmp_path / "exact", ["typ"])[0].read_text())
    monkeypatch.setattr(spice, "execute_all", simulated(offset_factor=1.25))
    moved = json.loads(sweep.fit_devices(project.load(ROOT), tmp_path / "moved", ["typ"])[0].read_text())

    # a quarter more current on the offset grid is a 20% error of the law there, and nowhere else
    pairs = list(zip(exact["devices"] + exact["stage_input_drivers"], moved["devices"] + moved["stage_input_drivers"]))
    assert len(pairs) == 8
    for before, after in pairs:
        for law in ("strong_inversion", "subthreshold"):
            offset_grid = [name for name in after[law] if name.startswith("offset_grid")]
            assert {name: value for name, value in after[law].items() if name not in offset_grid} == {
                name: value for name, value in before[law].items() if name not in offset_grid
            }
            for name in offset_grid:
                assert after[law][name]["count"] == before[law][name]["count"]
                assert after[law][name]["median_pct"] == pytest.approx(20.0, rel=1e-6)
                assert after[law][name]["max_pct"] == pytest.approx(20.0, rel=1e-6)


def grid_points(gate_span: float = 1.2, drop: int = 0) -> transistor.Points:
    # drain sweeps at five gate voltages, the largest of them the span, with a current that tells them apart
    vgs, vds, current = [], [], []
    for gate in sweep.gate_voltages(gate_span):
        drains = np.linspace(gate_span / sweep.SWEEP_POINTS, gate_span, sweep.SWEEP_POINTS)[: sweep.SWEEP_POINTS - drop]
        vgs += [gate] * drains.size
        vds += list(drains)
        current += list(1e-3 * gate * drains)
    return transistor.Points(np.array(vgs), np.array(vds), np.array(current))


def test_the_hold_sweep_is_the_drain_sweep_at_the_largest_gate_voltage():
    found = sweep.hold_sweep(grid_points(), 1.2, "test")
    assert found["vgs"] == 1.2
    assert found["vds"][0] == 0.0 and found["current"][0] == 0.0
    assert len(found["vds"]) == sweep.SWEEP_POINTS + 1
    assert found["current"][1:] == pytest.approx([1e-3 * 1.2 * value for value in found["vds"][1:]])
    assert np.all(np.diff(found["vds"]) > 0)


def test_a_hold_sweep_with_too_few_points_at_the_span_fails():
    with pytest.raises(sweep.SweepError, match="points at a gate voltage of 1.2 V"):
        sweep.hold_sweep(grid_points(drop=sweep.SWEEP_POINTS - sweep.SWEEP_POINTS // 2 + 1), 1.2, "test")
    with pytest.raises(sweep.SweepError, match="points at a gate voltage of 1.3 V"):
        sweep.hold_sweep(grid_points(), 1.3, "test")


@pytest.mark.parametrize(
    "change",
    [
        lambda entry: entry.pop("hold_sweep"),
        lambda entry: entry["hold_sweep"].pop("current"),
        lambda entry: entry["hold_sweep"].__setitem__("vds", "x"),
    ],
)
def test_a_missing_or_garbled_hold_sweep_is_refused_by_the_closed_forms(change):
    entry = {"cell": "c", "model": "sg13_lv_nmos", "hold_sweep": {"vgs": 1.2, "vds": [0.0, 0.6, 1.2], "current": [0.0, 1e-4, 2e-4]}}
    assert crosstalk.hold_sweep({"devices": [entry]}, "c", "nmos", "test") == ((0.0, 0.6, 1.2), (0.0, 0.1, 0.2))
    change(entry)
    with pytest.raises(crosstalk.ClosedFormError, match="no drain sweep at full overdrive of the nmos of c"):
        crosstalk.hold_sweep({"devices": [entry]}, "c", "nmos", "test")
