import math
from pathlib import Path

import pytest

from ebbxt import kit, liberty
from ebbxt.kit import Corner

CASES = Path(__file__).parent / "cases" / "liberty"
TYP = Corner("typ", "tt", 1.2, 25, {"iovdd": 3.3})


def test_reads_groups_attributes_and_continued_indices():
    library = liberty.parse((CASES / "small.lib").read_text())
    assert library.name == "small_typ"
    assert library.complex_attributes["voltage_map"] == [["vdd", "1.2"]]
    table = library.child("cell", "inv").child("pin", "Y").children("timing")[0].child("cell_rise", "delay_2x3")
    assert table.floats("index_2") == [0.001, 0.01, 0.1]
    assert table.floats("values") == [1, 2, 3, 4, 5, 6]
    assert "time_unit" in library.quoted and "delay_model" not in library.quoted


def test_unclosed_group_names_its_line():
    with pytest.raises(liberty.LibertyError, match="garbled.lib"):
        liberty.read(CASES / "garbled.lib")


def test_missing_file_and_wrong_top_group_fail():
    with pytest.raises(liberty.LibertyError):
        liberty.read(CASES / "absent.lib")
    with pytest.raises(liberty.LibertyError, match="not a Liberty library"):
        liberty.parse("cell (inv) { area : 1; }")


def arc(rows=None):
    rows = rows or [[0.01, 0.02, 0.03], [0.04, 0.05, 0.06]]
    tables = {name: rows for name in liberty.TABLE_NAMES}
    return liberty.TimingArc("A", "negative_unate", [0.0186, 0.0966], [0.001, 0.01, 0.1], tables)


def cell(timing):
    pin = liberty.InputPin("A", 0.0125, 0.0126, 0.0124, 0.0966)
    return liberty.CellView("sg13g2_inv_4", 10.8864, [pin], "Y", "!(A)", 0.1, [timing])


def kit_header():
    return kit.read_kit_liberty(kit.kit_liberty("ihp-sg13g2", "sg13g2_stdcell", TYP))


def test_written_library_reads_back_with_the_kit_header():
    text = liberty.library_text("ebbxt_core_typ", kit_header(), [cell(arc())], "test")
    library = liberty.parse(text)
    assert library.attributes["slew_lower_threshold_pct_rise"] == "20"
    assert library.attributes["time_unit"] == "1ns" and "time_unit" in library.quoted
    assert library.complex_attributes["capacitive_load_unit"] == [["1", "pf"]]
    assert not any(name.startswith("default_wire_load") for name in library.attributes)
    written = library.child("cell", "sg13g2_inv_4")
    assert written.number("area") == pytest.approx(10.8864)
    timing = written.child("pin", "Y").children("timing")[0]
    assert timing.attributes["timing_sense"] == "negative_unate"
    fall = [group for group in timing.groups if group.kind == "cell_fall"][0]
    assert fall.floats("values") == [0.01, 0.02, 0.03, 0.04, 0.05, 0.06]
    assert written.child("pin", "A").number("rise_capacitance") == pytest.approx(0.0126)


def test_a_missing_point_stops_the_write(tmp_path):
    path = tmp_path / "out.lib"
    short = arc([[0.01, 0.02, 0.03], [0.04, 0.05]])
    with pytest.raises(liberty.LibertyError, match="does not fill"):
        liberty.write(path, "ebbxt_core_typ", kit_header(), [cell(short)], "test")
    holed = arc([[0.01, math.nan, 0.03], [0.04, 0.05, 0.06]])
    with pytest.raises(liberty.LibertyError, match="cannot be written"):
        liberty.write(path, "ebbxt_core_typ", kit_header(), [cell(holed)], "test")
    missing = arc()
    del missing.tables["fall_transition"]
    with pytest.raises(liberty.LibertyError, match="no fall_transition"):
        liberty.write(path, "ebbxt_core_typ", kit_header(), [cell(missing)], "test")
    assert not path.exists()


def test_an_empty_library_is_not_written():
    with pytest.raises(liberty.LibertyError, match="no cell"):
        liberty.library_text("ebbxt_core_typ", kit_header(), [], "test")


def test_a_pad_cell_states_its_supplies_on_every_pin():
    header = kit.read_kit_liberty(kit.kit_liberty("ihp-sg13g2", "sg13g2_io", TYP))
    pin = liberty.InputPin("c2p", 0.04, 0.041, 0.039, 2.5, ("vdd", "vss"))
    timing = liberty.TimingArc("c2p", "positive_unate", [0.02, 0.1], [1.0, 2.0, 3.0], arc().tables)
    pg_pins = (("iovdd", "primary_power", "iovdd"), ("iovss", "primary_ground", "iovss"))
    pad = liberty.CellView(
        "sg13g2_IOPadOut4mA", 14400, [pin], "pad", "c2p", 3.0, [timing], ("iovdd", "iovss"), True, pg_pins, True
    )
    library = liberty.parse(liberty.library_text("ebbxt_io_typ", header, [pad], "test"))
    assert library.complex_attributes["voltage_map"][:2] == [["vdd", "1.2"], ["iovdd", "3.3"]]
    assert library.attributes["slew_upper_threshold_pct_fall"] == "90"
    written = library.child("cell", "sg13g2_IOPadOut4mA")
    assert written.attributes["pad_cell"] == "true"
    assert written.child("pg_pin", "iovss").attributes == {"pg_type": "primary_ground", "voltage_name": "iovss"}
    output = written.child("pin", "pad")
    assert output.attributes["is_pad"] == "true"
    assert (output.attributes["related_power_pin"], output.attributes["related_ground_pin"]) == ("iovdd", "iovss")
    core = written.child("pin", "c2p")
    assert "is_pad" not in core.attributes and core.attributes["related_power_pin"] == "vdd"


def test_a_core_cell_names_no_supply():
    written = liberty.parse(liberty.library_text("ebbxt_core_typ", kit_header(), [cell(arc())], "test"))
    inverter = written.child("cell", "sg13g2_inv_4")
    assert not inverter.children("pg_pin") and "pad_cell" not in inverter.attributes
    assert "related_power_pin" not in inverter.child("pin", "Y").attributes


def test_a_library_cut_inside_an_attribute_fails_cleanly():
    with pytest.raises(liberty.LibertyError, match="unexpected end of file"):
        liberty.parse("library (x) {\n  cell (inv", "cut.lib")


def test_an_attribute_without_its_semicolon_ends_at_its_line():
    library = liberty.parse("library (x) {\n  time_unit : 1ns\n  voltage_unit : 1V;\n  nom_voltage : 1.2\n  ;\n}")
    assert library.attributes == {"time_unit": "1ns", "voltage_unit": "1V", "nom_voltage": "1.2"}


def test_the_last_row_of_a_written_table_takes_no_comma():
    lines = liberty.table_lines("cell_rise", "t", arc(), "")
    rows = [line for line in lines if line.startswith('    "')]
    assert rows == ['    "0.01, 0.02, 0.03", \\', '    "0.04, 0.05, 0.06" \\']


def sigma_arc(values=None):
    values = values or [[0.0003, 0.02], [0.012, 0.025]]
    sigmas = {name: liberty.SigmaTable([0.0186, 0.0966], [0.001, 0.1], values) for name in liberty.TABLE_NAMES}
    timing = arc()
    timing.sigmas = sigmas
    return timing


def test_sigma_tables_follow_the_nominal_tables_with_their_own_template():
    written = liberty.parse(liberty.library_text("ebbxt_core_typ_pocv", kit_header(), [cell(sigma_arc())], "test"))
    template = written.child("lu_table_template", "sigma_sg13g2_inv_4_A_2x2")
    assert template.attributes["variable_1"] == "input_net_transition" and template.floats("index_2") == [0.001, 0.1]
    timing = written.child("cell", "sg13g2_inv_4").child("pin", "Y").children("timing")[0]
    kinds = [group.kind for group in timing.groups]
    assert kinds == [*liberty.TABLE_NAMES, *(liberty.SIGMA_NAMES[name] for name in liberty.TABLE_NAMES)]
    rise = timing.child("ocv_sigma_cell_rise", "sigma_sg13g2_inv_4_A_2x2")
    assert rise.attributes["sigma_type"] == "early_and_late"
    assert rise.floats("values") == [0.0003, 0.02, 0.012, 0.025]


def test_an_arc_short_of_a_sigma_table_or_with_a_negative_sigma_is_not_written():
    short = sigma_arc()
    del short.sigmas["fall_transition"]
    with pytest.raises(liberty.LibertyError, match="no sigma table for fall_transition"):
        liberty.library_text("x", kit_header(), [cell(short)], "test")
    negative = sigma_arc([[0.0003, -0.02], [0.012, 0.025]])
    with pytest.raises(liberty.LibertyError, match="negative sigma"):
        liberty.library_text("x", kit_header(), [cell(negative)], "test")
    holed = sigma_arc([[0.0003, math.nan], [0.012, 0.025]])
    with pytest.raises(liberty.LibertyError, match="cannot be written"):
        liberty.library_text("x", kit_header(), [cell(holed)], "test")


@pytest.mark.parametrize("library", ["ebbxt_core_typ", "ebbxt_io_typ"])
def test_a_written_library_reads_back_into_the_views_that_write_it(library):
    path = Path(__file__).parent.parent / "lib" / f"{library}.lib"
    read = liberty.read(path)
    views = [liberty.cell_view(group) for group in read.children("cell")]
    assert liberty.library_text(read.name, read, views, read.attributes["comment"]) == path.read_text()


def test_a_cell_whose_tables_differ_in_their_indices_is_not_read_back():
    text = liberty.library_text("x", kit_header(), [cell(arc())], "test")
    text = text.replace('index_1 ("0.0186, 0.0966");', 'index_1 ("0.0186, 0.0967");', 2)
    group = liberty.parse(text).child("cell", "sg13g2_inv_4")
    with pytest.raises(liberty.LibertyError, match="differ in their indices"):
        liberty.cell_view(group)
