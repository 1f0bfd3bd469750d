import json
import shutil
import sys
import time
from pathlib import Path

from revision import head_revision

from ebbxt import cases, crosstalk, pairs, project, spice

REPEATS_SPICE = 3
REPEATS_CLOSED_FORM = 5
# one delta of each victim: its quiet and out-of-phase cases on the rising victim edge
TIMED_CASES = (cases.QUIET, "out_of_phase")


def spice_seconds(config, deck: Path, folder: Path) -> float:
    run = spice.Run(f"benchmark {deck.parent.name}", folder, deck.read_text(), None)
    started = time.perf_counter()
    spice.execute(run, config.kit)
    return time.perf_counter() - started


def closed_form_seconds(network: crosstalk.Network, victim, aggressor) -> float:
    # refuse a network that holds a case, a receiver or a stage file, because the repeat would time a look-up
    if network.cases or network.receivers or network.inputs.cache:
        raise SystemExit("closed_form_speed: the network already holds results, so the repeat would not solve")
    started = time.perf_counter()
    for case in TIMED_CASES:
        network.case(victim, aggressor, case, True)
    return time.perf_counter() - started


def closed_form_times(members: dict, inputs, victim, aggressor, repeats: int) -> list[float]:
    # a fresh network on fresh inputs for every repeat, so that nothing solved or read survives to the next
    return [closed_form_seconds(crosstalk.Network(members, inputs()), victim, aggressor) for _ in range(repeats)]


def main(build_folder: str = "build", corner_name: str = "typ") -> int:
    revision = head_revision()
    config = project.load(".")
    build = Path(build_folder)
    corner = config.corner(corner_name)
    network_data = json.loads((build / "routes" / corner.name / "ring_sample.json").read_text())
    members = pairs.build_members(config, network_data, corner)
    fit = json.loads((build / "fit" / f"{corner.name}.json").read_text())
    victims = [name for name, member in members.items() if len(member.route["coupling_ff"]) == 1]
    same_as = pairs.shared_runs({victim: pairs.group(members, victim) for victim in members})

    folder = build / "benchmark"
    shutil.rmtree(folder, ignore_errors=True)
    rows = []
    for name in victims:
        member = members[name]
        aggressor = members[next(iter(member.route["coupling_ff"]))]

        # each pair deck holds both victim edges, so one quiet and one switching run give two deltas; a victim
        # whose circuit repeats another's has the other's decks
        runs = build / "runs" / "pairs" / corner.name / same_as.get(name, name)
        direct = []
        for repeat in range(REPEATS_SPICE):
            seconds = sum(spice_seconds(config, runs / case / "deck.sp", folder / f"{name}_{case}_{repeat}") for case in TIMED_CASES)
            direct.append(seconds / 2)

        closed = closed_form_times(members, lambda: crosstalk.Inputs(build, corner, fit, {}), member, aggressor, REPEATS_CLOSED_FORM)
        rows.append({
            "victim": name,
            "decks": same_as.get(name, name),
            "ngspice_seconds_per_delta": min(direct),
            "closed_form_seconds_per_delta": min(closed),
            "ratio": min(direct) / min(closed),
        })
        print(f"{name}: ngspice {min(direct):.4g} s, closed form {min(closed):.4g} s per delta, ratio {min(direct) / min(closed):.3g}")

    result = {
        "corner": corner.name,
        "revision": revision,
        "victims": rows,
        "repeats": {"ngspice": REPEATS_SPICE, "closed_form": REPEATS_CLOSED_FORM},
    }
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "closed_form_speed.json").write_text(json.dumps(result, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
