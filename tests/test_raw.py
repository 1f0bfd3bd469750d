import subprocess
from pathlib import Path

import numpy
import pytest

from ebbxt.raw import RawError, read_raw

CASES = Path(__file__).parent / "cases" / "raw"

# R=1k, C=1p: RC = 1 ns, step of 1 V at 1 ns
RC_CIRCUIT = """rc step
vin in 0 dc 0 pulse(0 1 1n 1p 1p 100n 200n) ac 1
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
{commands}
.endc
.end
"""


def run_ngspice(folder: Path, commands: str) -> None:
    # ngspice missing from PATH raises FileNotFoundError, so these tests fail rather than skip
    (folder / "deck.sp").write_text(RC_CIRCUIT.format(commands=commands))
    command = ["ngspice", "-b", "deck.sp"]
    subprocess.run(command, cwd=folder, check=True, capture_output=True, timeout=120)


def test_binary_and_ascii_agree(tmp_path):
    run_ngspice(tmp_path, "tran 10p 3n 0 10p\nwrite bin.raw v(in) v(out) i(vin)\n"
                "set filetype=ascii\nwrite ascii.raw v(in) v(out) i(vin)")
    [binary] = read_raw(tmp_path / "bin.raw", stop_time=3e-9)
    [ascii] = read_raw(tmp_path / "ascii.raw", stop_time=3e-9)
    assert binary.name == "Transient Analysis" and binary.flags == "real"
    assert binary.variables == ascii.variables == ["time", "v(in)", "v(out)", "i(vin)"]
    for name in binary.variables:
        assert binary[name].dtype == numpy.float64
        numpy.testing.assert_allclose(ascii[name], binary[name], rtol=1e-14, atol=1e-30)


def test_rc_step_response(tmp_path):
    run_ngspice(tmp_path, "tran 10p 3n 0 10p\nwrite out.raw v(in) v(out) i(vin)")
    [plot] = read_raw(tmp_path / "out.raw")
    one_rc_after_step = 2e-9
    v_in = numpy.interp(one_rc_after_step, plot.time, plot["v(in)"])
    v_out = numpy.interp(one_rc_after_step, plot.time, plot["V(OUT)"])
    assert v_in == pytest.approx(1.0, rel=1e-6)
    assert v_out == pytest.approx(1 - numpy.exp(-1), rel=0.01)
    # source current flows from + to - inside the source
    resistor_current = (plot["v(in)"] - plot["v(out)"]) / 1e3
    numpy.testing.assert_allclose(plot["i(vin)"], -resistor_current, atol=1e-9)


def test_two_plots_in_one_file(tmp_path):
    run_ngspice(tmp_path, "op\nwrite out.raw\nset appendwrite\ntran 10p 3n\nwrite out.raw v(out)")
    op, tran = read_raw(tmp_path / "out.raw", stop_time=3e-9)
    assert op.name == "Operating Point" and len(op["v(out)"]) == 1
    with pytest.raises(RawError, match="'time'"):
        op.time
    assert tran.name == "Transient Analysis" and tran.time[-1] == pytest.approx(3e-9)


def test_ac_is_complex(tmp_path):
    run_ngspice(tmp_path, "ac dec 5 1e6 1e11\nwrite ac.raw v(in) v(out)")
    [plot] = read_raw(tmp_path / "ac.raw")
    assert plot.name == "AC Analysis" and plot.flags == "complex"
    assert plot["v(out)"].dtype == numpy.complex128
    frequency = plot["frequency"].real
    expected = 1 / (1 + 2j * numpy.pi * frequency * 1e-9)
    numpy.testing.assert_allclose(plot["v(out)"], expected, rtol=1e-6)


def test_run_stopped_early(tmp_path):
    run_ngspice(tmp_path, "stop after 50\ntran 10p 3n\nwrite out.raw v(in) v(out)")
    [plot] = read_raw(tmp_path / "out.raw")
    assert len(plot.time) == 50
    with pytest.raises(RawError, match="stopped early at .* of 3e-09"):
        read_raw(tmp_path / "out.raw", stop_time=3e-9)


def test_good_fixture_reads():
    [plot] = read_raw(CASES / "good.raw", stop_time=5e-9)
    assert plot.variables == ["time", "v(in)", "v(out)"]


# complex.raw and complex_ascii.raw are ngspice's AC analysis of R = 1k and C = 1p at 0.1, 1 and 10 GHz,
# written in binary and in ascii by make_complex.py beside them
@pytest.mark.parametrize("name", ["complex.raw", "complex_ascii.raw"])
def test_complex_fixture_reads(name):
    [plot] = read_raw(CASES / name)
    assert plot.name == "AC Analysis" and plot.flags == "complex"
    assert plot.variables == ["frequency", "v(out)", "i(vin)"]
    frequency = plot["frequency"].real
    numpy.testing.assert_allclose(frequency, [1e8, 1e9, 1e10], rtol=1e-12)
    expected = 1 / (1 + 2j * numpy.pi * frequency * 1e-9)
    numpy.testing.assert_allclose(plot["v(out)"], expected, rtol=1e-9)
    # the source current flows from its positive node through the source
    numpy.testing.assert_allclose(plot["i(vin)"], -(1 - expected) / 1e3, rtol=1e-9)


@pytest.mark.parametrize("name, message", [
    ("complex_cut.raw", "cut inside the data"),
    ("complex_one_part.raw", "complex value without exactly one comma"),
    ("cut.raw", "cut inside the data"),
    ("wrong_count.raw", "No. Variables is 4 but 3"),
    ("trailing.raw", "extra bytes"),
    ("no_points.raw", "No. Points is 0"),
    ("not_raw.txt", "not a raw file"),
])
def test_garbled_fixture_fails(name, message):
    with pytest.raises(RawError, match=message) as error:
        read_raw(CASES / name)
    assert name in str(error.value)


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawError, match="empty"):
        read_raw(tmp_path / "empty.raw")


def test_missing_vector_names_it():
    [plot] = read_raw(CASES / "good.raw")
    with pytest.raises(RawError, match=r"'v\(nowhere\)'.*Transient Analysis") as error:
        plot["v(nowhere)"]
    assert "good.raw" in str(error.value)


def test_missing_file_raises_raw_error():
    with pytest.raises(RawError, match="missing.raw"):
        read_raw(CASES / "missing.raw")


def test_a_file_that_ends_after_a_header_line_says_so(tmp_path):
    path = tmp_path / "short.raw"
    path.write_bytes(b"Title: rc step\nDate: today\n")
    with pytest.raises(RawError, match="file ends inside the header, before 'Plotname:'"):
        read_raw(path)


def test_wrong_point_indices_name_the_last_index(tmp_path):
    path = tmp_path / "indices.raw"
    path.write_text(
        "Title: t\nDate: d\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 3\n"
        "Variables:\n\t0\ttime\ttime\n\t1\tv(out)\tvoltage\nValues:\n"
        " 0\t0.0\n\t1.0\n 1\t1e-9\n\t2.0\n 5\t2e-9\n\t3.0\n"
    )
    with pytest.raises(RawError, match="not 0 to 2"):
        read_raw(path)
