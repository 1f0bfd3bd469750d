import numpy as np
import pytest

from ebbxt import raw, spice, sweep, transistor
from ebbxt.kit import Corner

KIT = "ihp-sg13g2"
TYP = Corner("typ", "tt", 1.2, 25.0, {"iovdd": 3.3})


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


def sweep_plots(device, corner, drop_plot=False, short=False, flip=False):
    supply, sign = corner.vdd, device.sign
    Ut = transistor.thermal_voltage(corner.temp)
    axis = np.linspace(0.0, supply, sweep.SWEEP_POINTS + 1 - short)
    plots = []
    biases = [(axis, np.full_like(axis, vds)) for vds in sweep.drain_voltages(supply, Ut)]
    biases += [(np.full_like(axis, vgs), axis) for vgs in sweep.gate_voltages(supply)]
    for gate, drain in biases:
        current = 1e-3 * np.clip(gate - 0.4, 0, None) * drain + 1e-12 * drain
        data = {"v(g)": sign * gate, "v(d)": sign * drain, "i(vd)": (1 if flip else -1) * sign * current}
        plots.append(raw.Plot("sweep", "DC transfer characteristic", "real", list(data), data))
    return plots[1:] if drop_plot else plots


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_points_are_magnitudes_for_both_polarities(kind):
    device = sweep.Device("sg13g2_inv_4", "X", f"sg13_lv_{kind}", 1e-6, 130e-9, 1)
    found = sweep.points(sweep_plots(device, TYP), device, TYP)
    assert np.all(found.vgs >= 0) and np.all(found.vds > 0) and np.all(found.current > 0)
    # the point at zero drain voltage carries no current and is left out
    assert found.vds.size == 12 * (sweep.SWEEP_POINTS + 1) - 5
    top = np.flatnonzero((found.vgs == 1.2) & (found.vds == 1.2))[0]
    assert found.current[top] == pytest.approx(1e-3 * 0.8 * 1.2 + 1.2e-12)


def test_a_garbled_sweep_fails():
    device = sweep.Device("sg13g2_inv_4", "X", "sg13_lv_nmos", 1e-6, 130e-9, 1)
    with pytest.raises(sweep.SweepError, match="sweeps in the raw file"):
        sweep.points(sweep_plots(device, TYP, drop_plot=True), device, TYP)
    with pytest.raises(sweep.SweepError, match="points, expected"):
        sweep.points(sweep_plots(device, TYP, short=True), device, TYP)
    with pytest.raises(sweep.SweepError, match="wrong way"):
        sweep.points(sweep_plots(device, TYP, flip=True), device, TYP)
    pmos = sweep.Device("sg13g2_inv_4", "X", "sg13_lv_pmos", 1e-6, 130e-9, 1)
    with pytest.raises(sweep.SweepError, match="wrong sign"):
        sweep.points(sweep_plots(device, TYP), pmos, TYP)


def test_a_missing_raw_file_fails(tmp_path):
    device = sweep.Device("sg13g2_inv_4", "XN0", "sg13_lv_nmos", 2.96e-6, 130e-9, 4)
    run = sweep.sweep_run(KIT, device, TYP, tmp_path)
    run.deck = run.deck.replace("write out.raw", "write other.raw")
    with pytest.raises(spice.SpiceError, match="out.raw"):
        spice.execute(run, KIT)


def test_a_fitted_threshold_and_saturation_current_match_the_raw_data(tmp_path):
    device = sweep.Device("sg13g2_inv_4", "XN0", "sg13_lv_nmos", 2.96e-6, 130e-9, 4)
    run = sweep.sweep_run(KIT, device, TYP, tmp_path)
    plots = spice.execute(run, KIT)
    fit = transistor.fit_strong(sweep.points(plots, device, TYP), "inv_4 nmos at typ")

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
    # the law misses this point by about 16%, inside the largest error the fit reports on unseen points
    assert abs(law / raw_current - 1) * 100 <= fit.unseen.max_pct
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


def test_the_study_supply_must_lie_below_the_threshold():
    sweep.require_below_threshold(0.3, 0.3001, "nmos at subvt")
    with pytest.raises(sweep.SweepError, match="nmos at subvt: the study supply 0.3 V is not below the fitted threshold 0.300 V"):
        sweep.require_below_threshold(0.3, 0.3, "nmos at subvt")
