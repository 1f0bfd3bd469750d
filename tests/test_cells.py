import pytest

from ebbxt import cells, liberty
from ebbxt.kit import Corner

TYP = Corner("typ", "tt", 1.2, 25, {"iovdd": 3.3})


@pytest.mark.parametrize(
    "function, values, result",
    [
        ("!(A)", {"A": 1}, 0),
        ("A", {"A": 0}, 0),
        ("(A1*A2)+B1", {"A1": 1, "A2": 0, "B1": 0}, 0),
        ("(A1*A2)+B1", {"A1": 1, "A2": 1, "B1": 0}, 1),
        ("A B'", {"A": 1, "B": 0}, 1),
        ("A^B", {"A": 1, "B": 1}, 0),
        ("!(A|B)&C", {"A": 0, "B": 0, "C": 1}, 1),
    ],
)
def test_functions_evaluate(function, values, result):
    assert cells.evaluate(function, values) == result


@pytest.mark.parametrize("function", ["(A", "A+", "A $ B", "A B C)"])
def test_garbled_functions_fail(function):
    with pytest.raises(cells.CellError):
        cells.evaluate(function, {"A": 1, "B": 0, "C": 0})


def test_unknown_pin_fails():
    with pytest.raises(cells.CellError, match="unknown pin"):
        cells.evaluate("A*D", {"A": 1})


def test_arc_senses():
    assert cells.arc_sense("!(A)", ("A",), "A") == "negative_unate"
    assert cells.arc_sense("A", ("A",), "A") == "positive_unate"
    assert cells.arc_sense("A^B", ("A", "B"), "A") == "non_unate"
    with pytest.raises(cells.CellError, match="does not depend"):
        cells.arc_sense("B", ("A", "B"), "A")


def test_kit_inverter_is_described_from_its_views():
    cell = cells.describe("ihp-sg13g2", "sg13g2_inv_4", TYP)
    assert cell.ports == ("Y", "A", "VDD", "VSS")
    assert cell.inputs == ("A",) and cell.output == "Y"
    assert cell.area == pytest.approx(2.88 * 3.78)
    assert cell.arcs[0].sense == "negative_unate"
    buffer = cells.describe("ihp-sg13g2", "sg13g2_buf_1", TYP)
    assert buffer.ports == ("X", "A", "VDD", "VSS") and buffer.arcs[0].sense == "positive_unate"


def test_kit_grid_is_the_kit_index():
    cell = cells.describe("ihp-sg13g2", "sg13g2_inv_4", TYP)
    slews, loads = cells.kit_grid("ihp-sg13g2", cell, TYP)
    assert slews[0] == 0.0186 and slews[-1] == 2.5074 and len(slews) == 7
    assert loads[0] == 0.001 and loads[-1] == 1.2 and len(loads) == 7


def test_unknown_cells_fail():
    with pytest.raises(cells.CellError):
        cells.describe("ihp-sg13g2", "sg13g2_inv_3", TYP)
    with pytest.raises(cells.CellError):
        cells.describe("ihp-sg13g2", "nokit_inv_1", TYP)


def test_output_pad_supplies_come_from_its_pg_pins():
    cell = cells.describe("ihp-sg13g2", "sg13g2_IOPadOut4mA", TYP)
    assert cell.ports == ("vss", "vdd", "iovss", "iovdd", "c2p", "pad")
    assert cell.supplies == {"iovdd": "iovdd", "iovss": "iovss", "vdd": "vdd", "vss": "vss"}
    assert cell.grounds == {"iovss", "vss"}
    assert cell.pin_supplies == {"pad": ("iovdd", "iovss"), "c2p": ("vdd", "vss")}
    assert cell.pads == ("pad",) and cell.pad_cell
    assert cell.swing("c2p", TYP) == 1.2 and cell.swing("pad", TYP) == 3.3
    assert cell.supply_sources(TYP) == ["Viovdd iovdd 0 3.3", "Viovss iovss 0 0", "Vvdd vdd 0 1.2", "Vvss vss 0 0"]


def test_input_pad_swings_from_iovdd_to_vdd():
    slow = Corner("slow", "ss", 1.08, 125, {"iovdd": 3.0})
    cell = cells.describe("ihp-sg13g2", "sg13g2_IOPadIn", slow)
    assert cell.inputs == ("pad",) and cell.output == "p2c"
    assert cell.swing("pad", slow) == 3.0 and cell.swing("p2c", slow) == 1.08


def test_core_cells_keep_vdd_and_vss():
    cell = cells.describe("ihp-sg13g2", "sg13g2_inv_4", TYP)
    assert cell.supplies == {"VDD": "vdd", "VSS": "vss"} and cell.pg_pins == ()
    assert cell.swing("Y", TYP) == 1.2 and not cell.pad_cell


def kit_cell(pg_type: str, related: str = "vdd") -> "liberty.Group":
    text = f"""library (nokit) {{
  cell (pad_x) {{
    pg_pin (vdd) {{ pg_type : primary_power; voltage_name : vdd; }}
    pg_pin (vss) {{ pg_type : {pg_type}; voltage_name : vss; }}
    pin (a) {{ direction : input; related_power_pin : {related}; related_ground_pin : vss; }}
    pin (y) {{ direction : output; function : "a"; }}
  }}
}}"""
    return liberty.parse(text, "nokit.lib").child("cell", "pad_x")


def test_a_supply_of_an_unknown_kind_or_a_stray_port_fails():
    assert cells.supply_ports(kit_cell("primary_ground"), ("vdd", "vss", "a", "y"), ["a", "y"])[1] == {"vss"}
    with pytest.raises(cells.CellError, match="pg_type 'backup_ground'"):
        cells.supply_ports(kit_cell("backup_ground"), ("vdd", "vss", "a", "y"), ["a", "y"])
    with pytest.raises(cells.CellError, match=r"ports \['bias'\]"):
        cells.supply_ports(kit_cell("primary_ground"), ("vdd", "vss", "bias", "a", "y"), ["a", "y"])


@pytest.mark.parametrize("value, result", [(1, 0), (0, 1)])
def test_a_postfix_quote_negates(value, result):
    assert cells.evaluate("A'", {"A": value}) == result
    assert cells.evaluate("(A)''", {"A": value}) == value


def test_the_kit_grid_comes_from_the_cell_rise_table(monkeypatch):
    # a kit cell whose cell_rise indices differ from its other tables'
    text = """library (nokit) {
  cell (sg13g2_inv_4) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        rise_transition (t) { index_1 ("0.5, 0.6"); index_2 ("0.7, 0.8"); values ("1, 2", "3, 4"); }
        cell_rise (t) { index_1 ("0.1, 0.2"); index_2 ("0.3, 0.4"); values ("1, 2", "3, 4"); }
      }
    }
  }
}"""
    cell = cells.describe("ihp-sg13g2", "sg13g2_inv_4", TYP)
    monkeypatch.setattr(cells.kit, "read_kit_liberty", lambda path: liberty.parse(text, "nokit.lib"))
    assert cells.kit_grid("ihp-sg13g2", cell, TYP) == ([0.1, 0.2], [0.3, 0.4])


@pytest.mark.parametrize(
    "function, pin, levels",
    [
        ("!(A*B)", "A", {"B": 1}),
        ("!(A&B)", "B", {"A": 1}),
        ("!(A+B)", "A", {"B": 0}),
        ("!(A|B)", "B", {"A": 0}),
        ("A&B", "A", {"B": 1}),
        ("A*B*C", "C", {"A": 1, "B": 1}),
        ("!(A)", "A", {}),
    ],
)
def test_side_inputs_sit_at_their_non_controlling_level(function, pin, levels):
    inputs = tuple(name for name in ("A", "B", "C") if name in function)
    assert cells.side_levels(function, inputs, pin) == levels


@pytest.mark.parametrize("function", ["A^B", "(A*B)+(!A*!B)", "!((A*C)+B)"])
def test_a_function_without_one_non_controlling_state_fails(function):
    with pytest.raises(cells.CellError, match="no single non-controlling level"):
        cells.side_levels(function, ("A", "B", "C"), "B")


@pytest.mark.parametrize("function", ["!(A*", "!(A*B))", "A $ B", "!(A*D)", ""])
def test_a_garbled_function_gives_no_side_levels(function):
    with pytest.raises(cells.CellError):
        cells.side_levels(function, ("A", "B"), "A")


def test_a_side_input_that_the_output_ignores_gives_no_side_levels():
    with pytest.raises(cells.CellError, match="does not depend on pin B"):
        cells.side_levels("!A", ("A", "B"), "B")


def test_kit_two_input_cells_hold_their_other_input_at_its_non_controlling_level():
    nand = cells.describe("ihp-sg13g2", "sg13g2_nand2_1", TYP)
    assert nand.function == "!(A*B)" and nand.inputs == ("A", "B") and nand.output == "Y"
    assert [(arc.related_pin, arc.sense, arc.sides) for arc in nand.arcs] == [
        ("A", "negative_unate", (("B", 1),)), ("B", "negative_unate", (("A", 1),)),
    ]
    nor = cells.describe("ihp-sg13g2", "sg13g2_nor2_1", TYP)
    assert nor.function == "!(A+B)"
    assert [arc.sides for arc in nor.arcs] == [(("B", 0),), (("A", 0),)]
    assert nor.arc_from("B").related_pin == "B"
    with pytest.raises(cells.CellError, match="no arc from C"):
        nor.arc_from("C")


def test_a_kit_cell_with_a_side_state_that_is_not_single_is_refused():
    with pytest.raises(cells.CellError, match="sg13g2_a21oi_1: .*no single non-controlling level"):
        cells.describe("ihp-sg13g2", "sg13g2_a21oi_1", TYP)
