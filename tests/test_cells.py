import pytest

from ebbxt import cells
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
