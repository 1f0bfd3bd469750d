# generates good.raw with ngspice and from it cut, wrong_count, trailing, no_points and not_raw.txt
import re
import subprocess
import tempfile
from pathlib import Path

DECK = """garbled fixture base
vin in 0 pulse(0 1 1n 1p 1p 100n 200n)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
tran 0.5n 5n 0 10p
linearize
write good.raw v(in) v(out)
.endc
.end
"""


def main() -> None:
    here = Path(__file__).parent
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "deck.sp").write_text(DECK)
        run = subprocess.run(
            ["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, check=True
        )
        good = (Path(folder) / "good.raw").read_bytes()
    (here / "good.raw").write_bytes(good)
    (here / "not_raw.txt").write_text(run.stdout)

    data_start = good.index(b"Binary:\n") + len(b"Binary:\n")
    point_count = int(re.search(rb"No\. Points: (\d+)", good).group(1))

    # cut halfway through a value so neither the point nor the value count fits
    (here / "cut.raw").write_bytes(good[: data_start + (len(good) - data_start) // 2 + 3])
    (here / "wrong_count.raw").write_bytes(good.replace(b"No. Variables: 3", b"No. Variables: 4"))
    (here / "trailing.raw").write_bytes(good + b"\x00" * 8)
    (here / "no_points.raw").write_bytes(
        good[:data_start].replace(b"No. Points: %d" % point_count, b"No. Points: 0")
    )


if __name__ == "__main__":
    main()
