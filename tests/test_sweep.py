import json
from pathlib import Path

import numpy as np
import pytest

from ebbxt import crosstalk, project, raw, spice, sweep, transistor
from ebbxt.kit import Corner

ROOT = Path(__file__).parent.parent
KIT = "ihp-sg13g2"
TYP = Corner("typ", "tt", 1.2, 25.0, {"iovdd": 3.3})
CORNERS = project.load(ROOT).corners + [sweep.SUBVT]
LAW = {"VT": 0.353, "K": 2.5e-3, "alpha": 1.3, "lam": 0.08, "Pv": 0.5, "B": 2e-7, "eta": 1.3, "gamma": 4e-6}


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


def grids(corner):
    supply, Ut = corner.vdd, transistor.thermal_voltage(corner.temp)
    axis = np.linspace(0.0, supply, sweep.SWEEP_POINTS + 1)
    shifted = axis[:-1] + supply / sweep.SWEEP_POINTS / 2
    fitted = [(axis, np.full_like(axis, vds)) for vds in sweep.drain_voltages(supply, Ut)]
    fitted += [(np.full_like(axis, vgs), axis) for vgs in sweep.gate_voltages(supply)]
    offset = [(shifted, np.full_like(shifted, vds)) for vds in sweep.offset_drain_voltages(supply, Ut)]
    offset += [(np.full_like(shifted, vgs), shifted) for vgs in sweep.offset_gate_voltages(supply)]
    return fitted, offset


def sweep_plots(device, corner, garble=lambda fitted, offset: fitted + offset, flip=False):
    plots = []
    for gate, drain in garble(*grids(corner)):
        current = 1e-3 * np.clip(gate - 0.4, 0, None) * drain + 1e-12 * drain
        data = {"v(g)": device.sign * gate, "v(d)": device.sign * drain, "i(vd)": (1 if flip else -1) * device.sign * current}
        plots.append(raw.Plot("sweep", "DC transfer characteristic", "real", list(data), data))
    return plots


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_points_are_magnitudes_for_both_polarities(kind):
    device = sweep.Device("sg13g2_inv_4", "X", f"sg13_lv_{kind}", 1e-6, 130e-9, 1)
    found, offset = sweep.points(sweep_plots(device, TYP), device, TYP)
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
        sweep.points(sweep_plots(device, TYP, garble), device, TYP)


def test_a_wrong_current_or_bias_fails():
    device = sweep.Device("sg13g2_inv_4", "X", "sg13_lv_nmos", 1e-6, 130e-9, 1)
    with pytest.raises(sweep.SweepError, match="wrong way"):
        sweep.points(sweep_plots(device, TYP, flip=True), device, TYP)
    pmos = sweep.Device("sg13g2_inv_4", "X", "sg13_lv_pmos", 1e-6, 130e-9, 1)
    with pytest.raises(sweep.SweepError, match="wrong sign"):
        sweep.points(sweep_plots(device, TYP), pmos, TYP)


@pytest.mark.parametrize("corner", CORNERS, ids=[corner.name for corner in CORNERS])
def test_the_offset_grid_shares_no_level_with_the_fitted_grid(corner):
    supply, Ut = corner.vdd, transistor.thermal_voltage(corner.temp)
    step = supply / sweep.SWEEP_POINTS
    drains = sweep.drain_voltages(supply, Ut), sweep.offset_drain_voltages(supply, Ut)
    gates = sweep.gate_voltages(supply), sweep.offset_gate_voltages(supply)
    for levels in drains + gates:
        assert all(0 < level <= supply for level in levels)
    for levels in gates:
        assert levels == sorted(set(levels))
    for fitted, offset in (drains, gates):
        assert min(abs(a - b) for a in fitted for b in offset) > step / 4

    # at least three drain levels of each grid lie below 4 Ut for the sub-linear conductance
    for levels in drains:
        assert sum(level < 4 * Ut for level in levels) >= 3
    # the gate levels of the fitted grid lie on its steps, those of the offset grid half a step off
    assert [round(level / step, 3) % 1 for level in gates[0]] == [0.0] * 5
    assert [round(level / step, 3) % 1 for level in gates[1]] == [0.5] * 5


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
    fit = transistor.fit_strong(sweep.points(plots, device, TYP)[0], "inv_4 nmos at typ")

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


def test_the_study_supply_must_lie_below_the_threshold():
    sweep.require_below_threshold(0.3, 0.3001, "nmos at subvt")
    with pytest.raises(sweep.SweepError, match="nmos at subvt: the study supply 0.3 V is not below the fitted threshold 0.300 V"):
        sweep.require_below_threshold(0.3, 0.3, "nmos at subvt")


def test_the_study_supply_lies_below_every_threshold_fitted_at_typ(tmp_path):
    config = project.load(ROOT)
    typical = next(corner for corner in config.corners if (corner.process, corner.temp) == (sweep.SUBVT.process, sweep.SUBVT.temp))
    devices = []
    for cell, library, output in (("sg13g2_inv_4", "sg13g2_stdcell", "Y"), ("sg13g2_inv_8", "sg13g2_stdcell", "Y"), ("sg13g2_IOPadIn", "sg13g2_io", "p2c")):
        devices += sweep.output_stage(KIT, cell, library, output)
    assert sorted({device.cell for device in devices}) == sorted(sweep.FIT_CELLS)
    runs = [sweep.sweep_run(KIT, device, typical, tmp_path) for device in devices]
    results, failures = spice.execute_all(runs, KIT, "device sweeps", 2)
    assert not failures
    for device, run in zip(devices, runs):
        fit = transistor.fit_strong(sweep.points(results[run.name], device, typical)[0], run.name)
        assert sweep.SUBVT.vdd < fit.VT, run.name


def law_current(vgs, vds, Ut):
    strong = transistor.strong_current(LAW["VT"], LAW["K"], LAW["alpha"], LAW["lam"], LAW["Pv"], vgs, vds)
    weak = transistor.subthreshold_current(LAW["VT"], LAW["B"], LAW["eta"], LAW["gamma"], Ut, vgs, vds)
    return np.where(vgs > LAW["VT"], strong, weak)


def simulated(offset_factor=1.0):
    # plays each deck's DC sweeps on a known law; offset-grid sweeps, which start off zero, carry offset_factor
    def execute_all(runs, kit_name, label, workers=None):
        results = {}
        for run in runs:
            sign = -1.0 if "_pmos of " in run.deck.splitlines()[0] else 1.0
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
                    current = law_current(np.abs(gate), np.abs(drain), Ut) * (offset_factor if start else 1.0)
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
    assert typical["corner"]["name"] == "typ" and study["corner"]["vdd"] == sweep.SUBVT.vdd
    assert len(typical["devices"]) == len(study["devices"]) == 6

    # the law is exact on both grids, so every figure is the fit's own error
    for entry in typical["devices"]:
        law = entry["strong_inversion"]
        for name in ("VT", "K", "alpha", "lam", "Pv"):
            assert law[name] == pytest.approx(LAW[name], rel=1e-6), name
        assert law["window"] == "settled"
        assert law["check"]["count"] > 0 and law["check"]["max_pct"] < 1e-6
        assert law["unseen"]["count"] > 0 and law["unseen"]["max_pct"] < 1e-6
    for entry in typical["devices"] + study["devices"]:
        weak = entry["subthreshold"]
        for name in ("B", "eta", "gamma"):
            assert weak[name] == pytest.approx(LAW[name], rel=1e-6), name
        for figures in ("check_saturation", "check_linear", "unseen_saturation", "unseen_linear"):
            assert weak[figures]["count"] > 0 and weak[figures]["max_pct"] < 1e-6, figures
    assert all("strong_inversion" not in entry for entry in study["devices"])

    # the closed forms read their laws from the same file
    laws = crosstalk.transistors(typical, "sg13g2_inv_4", "inv_4 at typ")
    assert laws["nmos"].VT == pytest.approx(LAW["VT"], rel=1e-6)


def test_the_offset_grid_changes_the_unseen_figures_but_not_the_fit(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "execute_all", simulated())
    exact = json.loads(sweep.fit_devices(project.load(ROOT), tmp_path / "exact", ["typ"])[0].read_text())
    monkeypatch.setattr(spice, "execute_all", simulated(offset_factor=1.25))
    moved = json.loads(sweep.fit_devices(project.load(ROOT), tmp_path / "moved", ["typ"])[0].read_text())

    # a quarter more current on the offset grid is a 20% error of the law there, and nowhere else
    for before, after in zip(exact["devices"], moved["devices"]):
        for law in ("strong_inversion", "subthreshold"):
            unseen = [name for name in after[law] if name.startswith("unseen")]
            assert {name: value for name, value in after[law].items() if name not in unseen} == {
                name: value for name, value in before[law].items() if name not in unseen
            }
            for name in unseen:
                assert after[law][name]["count"] == before[law][name]["count"]
                assert after[law][name]["median_pct"] == pytest.approx(20.0, rel=1e-6)
                assert after[law][name]["max_pct"] == pytest.approx(20.0, rel=1e-6)
