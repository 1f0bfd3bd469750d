# generates complex.raw and complex_ascii.raw with ngspice and from them complex_cut.raw and complex_one_part.raw
import subprocess
import tempfile
from pathlib import Path

DECK = """complex fixture
vin in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
ac dec 1 1e8 1e10
write complex.raw v(out) i(vin)
set filetype=ascii
write complex_ascii.raw v(out) i(vin)
.endc
.end
"""


def main() -> None:
    here = Path(__file__).parent
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "deck.sp").write_text(DECK)
        subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, check=True)
        binary = (Path(folder) / "complex.raw").read_bytes()
        ascii = (Path(folder) / "complex_ascii.raw").read_bytes()
    (here / "complex.raw").write_bytes(binary)
    (here / "complex_ascii.raw").write_bytes(ascii)

    # the data of a real plot of the same size, so only the complex flag makes it short
    data_start = binary.index(b"Binary:\n") + len(b"Binary:\n")
    (here / "complex_cut.raw").write_bytes(binary[: data_start + (len(binary) - data_start) // 2])

    # the second value of the first point loses its imaginary part
    values = ascii.index(b"Values:\n")
    comma = ascii.index(b",", ascii.index(b"\n\t", values))
    end = ascii.index(b"\n", comma)
    (here / "complex_one_part.raw").write_bytes(ascii[:comma] + ascii[end:])


if __name__ == "__main__":
    main()
