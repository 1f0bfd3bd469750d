from pathlib import Path

import pytest

from ebbxt import kit
from ebbxt.kit import Corner

CASES = Path(__file__).parent / "cases" / "liberty"
TYP = Corner("typ", "tt", 1.2, 25, {"iovdd": 3.3})
SLOW = Corner("slow", "ss", 1.08, 125, {"iovdd": 3.0})


def test_core_slews_are_20_80_and_io_slews_10_90():
    core = kit.thresholds("ihp-sg13g2", "sg13g2_stdcell", TYP)
    assert (core.slew_lower_rise, core.slew_upper_rise, core.slew_lower_fall, core.slew_upper_fall) == (0.2, 0.8, 0.2, 0.8)
    assert core.input_rise == 0.5 and core.output_fall == 0.5
    io = kit.thresholds("ihp-sg13g2", "sg13g2_io", SLOW)
    assert (io.slew_lower_rise, io.slew_upper_fall) == (0.1, 0.9)


def test_the_corner_picks_one_kit_file():
    assert kit.kit_liberty("ihp-sg13g2", "sg13g2_stdcell", TYP).name == "sg13g2_stdcell_typ_1p20V_25C.lib"
    assert kit.kit_liberty("ihp-sg13g2", "sg13g2_io", SLOW).name == "sg13g2_io_slow_1p08V_3p0V_125C.lib"
    with pytest.raises(kit.KitError, match="found none"):
        kit.kit_liberty("ihp-sg13g2", "sg13g2_stdcell", Corner("typ", "tt", 1.1, 25))


def test_a_missing_threshold_fails():
    header = (CASES / "thresholds_missing.lib").read_text()
    with pytest.raises(kit.KitError, match="slew_upper_threshold_pct_fall"):
        kit.thresholds_from_header(header, "thresholds_missing.lib")


def test_garbled_thresholds_fail():
    header = (CASES / "thresholds_missing.lib").read_text()
    with pytest.raises(kit.KitError, match="not a number"):
        kit.thresholds_from_header(header.replace("pct_rise : 80", "pct_rise : eighty"), "garbled")
    complete = header.replace("}", "  slew_upper_threshold_pct_fall : 80;\n}")
    assert kit.thresholds_from_header(complete, "complete").slew_upper_fall == 0.8
    with pytest.raises(kit.KitError, match="outside 0 to 100"):
        kit.thresholds_from_header(complete.replace("fall : 80", "fall : 100"), "bad")
    with pytest.raises(kit.KitError, match="not below"):
        kit.thresholds_from_header(complete.replace("rise : 20", "rise : 85"), "swapped")
    with pytest.raises(kit.KitError, match="derate"):
        kit.thresholds_from_header(complete.replace("}", "slew_derate_from_library : 0.6;\n}"), "derated")


def test_an_unknown_kit_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.thresholds("nokit", "sg13g2_stdcell", TYP)
    with pytest.raises(kit.KitError, match="unknown kit library"):
        kit.thresholds("ihp-sg13g2", "nokit_stdcell", TYP)


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.root("ihp-sg13g2")


def test_corner_sections_follow_the_process():
    sections = kit.model_sections("ihp-sg13g2", SLOW)
    assert [(path.name, section) for path, section in sections][:2] == [
        ("cornerMOSlv.lib", "mos_ss"),
        ("cornerMOShv.lib", "mos_ss"),
    ]
    assert ("cornerRES.lib", "res_typ") in [(path.name, section) for path, section in sections]


@pytest.mark.parametrize("corner, section", [(SLOW, "mos_ss_mismatch"), (Corner("typ", "tt", 1.2, 25), "mos_tt_mismatch")])
def test_mismatch_sections_follow_the_process_and_leave_the_others_typical(corner, section):
    sections = [(path.name, name) for path, name in kit.model_sections("ihp-sg13g2", corner, mismatch=True)]
    assert sections[:2] == [("cornerMOSlv.lib", section), ("cornerMOShv.lib", section)]
    assert ("cornerRES.lib", "res_typ") in sections and ("cornerDIO.lib", "dio_tt") in sections
    for path, name in kit.model_sections("ihp-sg13g2", corner, mismatch=True)[:2]:
        assert f".LIB {name}\n" in path.read_text()


def test_supply_voltages_come_from_the_corner():
    corner = Corner("slow", "ss", 1.08, 125, {"iovdd": 3.0})
    assert kit.supply_voltage(corner, "vdd", False) == 1.08
    assert kit.supply_voltage(corner, "iovdd", False) == 3.0
    assert kit.supply_voltage(corner, "iovss", True) == 0.0
    with pytest.raises(kit.KitError, match="no voltage for supply vcc"):
        kit.supply_voltage(corner, "vcc", False)


@pytest.mark.parametrize("mismatch", [False, True])
def test_a_standard_cell_deck_reads_the_low_voltage_mos_models_alone(mismatch):
    section = "mos_ss_mismatch" if mismatch else "mos_ss"
    core = [(path.name, name) for path, name in kit.model_sections("ihp-sg13g2", SLOW, mismatch, "sg13g2_stdcell")]
    assert core == [("cornerMOSlv.lib", section)]
    pads = [(path.name, name) for path, name in kit.model_sections("ihp-sg13g2", SLOW, mismatch, "sg13g2_io")]
    assert pads == [(path.name, name) for path, name in kit.model_sections("ihp-sg13g2", SLOW, mismatch)]
    assert ("cornerDIO.lib", "dio_tt") in pads and len(pads) == 5
