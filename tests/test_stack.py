import pytest

from ebbxt import stack

SMALL = """$ a three-metal stack
TECHNOLOGY = nokit
DIELECTRIC top {THICKNESS=1.5 ER=4.1}
CONDUCTOR Metal3 {THICKNESS=0.49 WMIN=0.2 SMIN=0.21 RPSQ=0.088}
DIELECTRIC ox2 {THICKNESS=1.03 ER=4.1}
CONDUCTOR Metal2 {THICKNESS=0.49 WMIN=0.2 SMIN=0.21 RPSQ=0.088}
DIELECTRIC ox1 {THICKNESS=0.92 ER=3.9}
CONDUCTOR Metal1 {THICKNESS=0.42 WMIN=0.16 SMIN=0.18 RPSQ=0.110}
VIA Via1 { FROM=Metal1 TO=Metal2 AREA=0.0361 RPV=9 }
"""


def complete(text: str) -> str:
    extra = "\n".join(
        f"CONDUCTOR {name} {{THICKNESS=1 WMIN=1 SMIN=1 RPSQ=0.01}}" for name in ("Metal4", "Metal5", "TopMetal1", "TopMetal2")
    )
    return extra + "\n" + text


def test_the_kit_stack_reads_metal3_as_the_itf_gives_it():
    metal = stack.kit_stack("ihp-sg13g2")
    assert metal.conductor("Metal3") == stack.Conductor("Metal3", 0.49, 0.2, 0.21, 0.088)
    above, below, upper, lower = metal.neighbours("Metal3")
    assert ([layer.name for layer in above], upper) == (["ox3"], "Metal4")
    assert ([layer.name for layer in below], lower) == (["ox2"], "Metal2")


def test_neighbours_in_a_small_stack():
    metal = stack.parse(complete(SMALL), "small.itf")
    above, below, upper, lower = metal.neighbours("Metal2")
    assert [layer.name for layer in above] == ["ox2"] and upper == "Metal3"
    assert [layer.name for layer in below] == ["ox1"] and lower == "Metal1"


def test_a_layer_that_does_not_route_fails():
    metal = stack.kit_stack("ihp-sg13g2")
    with pytest.raises(stack.StackError, match="'GatPoly' is not a routing layer"):
        metal.conductor("GatPoly")
    with pytest.raises(stack.StackError, match="'nokit_metal' is not a routing layer"):
        metal.conductor("nokit_metal")


@pytest.mark.parametrize(
    "change, message",
    [
        (("THICKNESS=1.03 ER=4.1", "THICKNESS=1.03"), r"small.itf:5: dielectric ox2: no ER"),
        (("RPSQ=0.088}\nDIELECTRIC ox2", "RPSQ=x}\nDIELECTRIC ox2"), r"small.itf:4: conductor Metal3: RPSQ = 'x' is not a number"),
        (("THICKNESS=0.92", "THICKNESS=0"), r"small.itf:7: dielectric ox1: THICKNESS = 0 is not positive"),
        (("DIELECTRIC top {", "DIELECTRIC top "), r"small.itf:3: cannot read"),
        (("CONDUCTOR Metal1", "DIELECTRIC Metal1"), r"small.itf:8: dielectric Metal1: no ER"),
    ],
)
def test_a_garbled_itf_fails(change, message):
    text = SMALL.replace(*change)
    with pytest.raises(stack.StackError, match=message):
        stack.parse(text, "small.itf")


def test_a_missing_routing_layer_or_file_fails(tmp_path):
    with pytest.raises(stack.StackError, match="no conductor Metal4"):
        stack.parse(SMALL, "small.itf")
    with pytest.raises(stack.StackError, match="no such ITF file"):
        stack.read(tmp_path / "absent.itf")
