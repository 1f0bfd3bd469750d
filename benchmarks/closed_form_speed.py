import json
import shutil
import sys
import time
from pathlib import Path

from revision import head_revision

from ebbxt import crosstalk, pairs, project, spice

REPEATS_SPICE = 3
REPEATS_CLOSED_FORM = 20


def spice_seconds(config, deck: Path, folder: Path) -> float:
    run = spice.Run(f"benchmark {deck.parent.name}", folder, deck.read_text(), None)
    started = time.perf_counter()
    spice.execute(run, config.kit)
    return time.perf_counter() - started


def main(victim: str = "core_victim", corner_name: str = "typ") -> int:
    revision = head_revision()
    config = project.load(".")
    build = Path("build")
    corner = config.corner(corner_name)
    network_data = json.loads((build / "routes" / corner.name / "ring_sample.json").read_text())
    members = pairs.build_members(config, network_data, corner)
    inputs = crosstalk.Inputs(build, corner, json.loads((build / "fit" / f"{corner.name}.json").read_text()), {})
    network = crosstalk.Network(members, inputs)
    member = members[victim]
    aggressor = members[next(iter(member.route["coupling_ff"]))]

    # each pair deck holds both victim edges, so one quiet and one switching run give two deltas
    folder = build / "benchmark"
    shutil.rmtree(folder, ignore_errors=True)
    runs = build / "runs" / "pairs" / corner.name / victim
    direct = []
    for repeat in range(REPEATS_SPICE):
        seconds = sum(spice_seconds(config, runs / case / "deck.sp", folder / f"{case}_{repeat}") for case in ("quiet", "out_of_phase"))
        direct.append(seconds / 2)

    network.receiver(member, True)
    network.receiver(member, False)
    closed = []
    for _ in range(REPEATS_CLOSED_FORM):
        started = time.perf_counter()
        network.case(member, aggressor, "quiet", True)
        network.case(member, aggressor, "out_of_phase", True)
        closed.append(time.perf_counter() - started)

    result = {
        "victim": victim,
        "corner": corner.name,
        "revision": revision,
        "ngspice_seconds_per_delta": min(direct),
        "closed_form_seconds_per_delta": min(closed),
        "ratio": min(direct) / min(closed),
        "repeats": {"ngspice": REPEATS_SPICE, "closed_form": REPEATS_CLOSED_FORM},
    }
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "closed_form_speed.json").write_text(json.dumps(result, indent=1) + "\n")
    print(json.dumps(result, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
