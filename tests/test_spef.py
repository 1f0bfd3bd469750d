import json
from pathlib import Path

import pytest

from ebbxt import harness, spef

CASES = Path(__file__).parent / "cases" / "sta"


def network() -> dict:
    return json.loads((CASES / "network.json").read_text())


def test_the_writer_against_a_file_written_out_by_hand(tmp_path):
    # header, units, name map and each net's sections, with the couplings at 2 x
    written = spef.write(network(), tmp_path)
    assert [path.name for path in written] == ["two_lines.cc0.spef", "two_lines.cc1.spef", "two_lines.cc2.spef"]
    assert written[2].read_text() == (CASES / "two_lines.cc2.spef").read_text()


def test_each_factor_grounds_the_coupling_on_both_nets(tmp_path):
    spef.write(network(), tmp_path)
    for factor in spef.FACTORS:
        nets = spef.read(tmp_path / spef.file_name("two_lines", factor))
        for name, other in (("line_a", "line_b"), ("line_b", "line_a")):
            [grounded] = [capacitor for capacitor in nets[name].capacitors if capacitor.neighbour == other]
            assert grounded.value_ff == pytest.approx(factor * 36.5)
        assert nets["line_a"].total_ff == pytest.approx(31.25 + factor * 36.5)
        assert nets["line_c"].capacitors == [spef.Capacitor("line_c_end:A", 50.0, None)]
        assert nets["line_b"].resistors == [("line_b_drv:Y", "line_b_end:c2p", 220.5)]
        assert nets["line_b"].connections == {"line_b_drv:Y": "O", "line_b_end:c2p": "I"}


def test_the_reader_scales_by_the_header_units(tmp_path):
    text = (CASES / "two_lines.cc2.spef").read_text()
    text = text.replace("*C_UNIT 1 FF", "*C_UNIT 1 PF").replace("*R_UNIT 1 OHM", "*R_UNIT 1 KOHM")
    path = tmp_path / "scaled.spef"
    path.write_text(text)
    nets = spef.read(path)
    assert nets["line_a"].capacitors[0].value_ff == pytest.approx(31250.0)
    assert nets["line_a"].resistors[0][2] == pytest.approx(132000.0)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("*C_UNIT 1 FF\n", "", "before the header.s capacitance"),
        ("*VENDOR \"ebbxt\"\n", "", "lacks VENDOR"),
        ("*C_UNIT 1 FF", "*C_UNIT 1 AF", "is not one of"),
        ("1 line_a_end:A 31.25", "1 line_a_end:A 31.2x5", "is not a number"),
        ("*END\n\n*D_NET *2", "\n*D_NET *2", "opens a net inside another"),
        ("*RES\n1 line_a_drv:Y line_a_end:A 132", "*RES\n1 line_a_drv:Y 132", "cannot read"),
        ("*NAME_MAP\n", "*NAME_MAP\n*D_NET *9 1\n*END\n*FOO 1\n", "lies outside every net"),
    ],
)
def test_a_garbled_file_fails(tmp_path, old, new, message):
    text = (CASES / "two_lines.cc2.spef").read_text()
    assert old in text
    path = tmp_path / "garbled.spef"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(spef.SpefError, match=message):
        spef.read(path)


def test_a_missing_unterminated_or_binary_file_fails(tmp_path):
    with pytest.raises(spef.SpefError, match="no such file"):
        spef.read(tmp_path / "absent.spef")
    path = tmp_path / "cut.spef"
    path.write_text((CASES / "two_lines.cc2.spef").read_text().rsplit("*END", 1)[0])
    with pytest.raises(spef.SpefError, match="has no \\*END"):
        spef.read(path)
    path.write_bytes(b"*SPEF \xff\xfe")
    with pytest.raises(spef.SpefError, match="not text"):
        spef.read(path)


def test_the_harness_has_one_path_a_route():
    text = harness.verilog(network())
    assert "module two_lines (line_a_in, line_a_out, line_b_in, line_b_out, line_c_in, line_c_out);" in text
    assert "  sg13g2_inv_8 line_b_drv (.A(line_b_in), .Y(line_b));" in text
    assert "  sg13g2_IOPadOut4mA line_b_end (.c2p(line_b), .pad(line_b_out));" in text
    assert "  sg13g2_IOPadIn line_c_drv (.pad(line_c_in), .p2c(line_c));" in text
    assert text.count("wire ") == 3


def test_the_constraints_give_each_ramp_and_only_the_board_loads():
    lines = harness.constraints(network()).splitlines()
    assert "set_input_transition 0.0966 [get_ports line_a_in]" in lines
    assert "set_input_transition 0.12 [get_ports line_c_in]" in lines
    assert [line for line in lines if line.startswith("set_load")] == ["set_load 5 [get_ports line_b_out]"]
