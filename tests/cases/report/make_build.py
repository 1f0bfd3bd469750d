# cuts sample_build/ from a build of tests/cases/ring_sample.toml: the routes of ring_sample.toml beside this file at
# typ and slow, without the closed forms' regions, the STA reports' pins before the end pin and the network's ITF path
import argparse
import json
import tomllib
from pathlib import Path

HERE = Path(__file__).parent
CORNERS = ("typ", "slow")
NAME = "ring_sample"


def route_of(key: str) -> str:
    return key.split("/")[2]


def cut_network(content: dict, kept: set[str]) -> dict:
    content = {key: value for key, value in content.items() if key != "itf"}
    content["routes"] = [entry for entry in content["routes"] if entry["name"] in kept]
    content["left_out"] = {name: reason for name, reason in content["left_out"].items() if name in kept}
    return content


def cut_paths(content: dict, kept: set[str]) -> dict:
    content["victims"] = {name: figures for name, figures in content["victims"].items() if name in kept}
    content["gaps_ns"] = {name: gap for name, gap in content["gaps_ns"].items() if name in kept}
    content["same_as"] = {name: first for name, first in content["same_as"].items() if name in kept}
    content["left_out"] = {name: reason for name, reason in content["left_out"].items() if name in kept}
    return content


def cut_forms(content: dict, kept: set[str]) -> dict:
    content["victims"] = {name: figures for name, figures in content["victims"].items() if name in kept}
    for figures in content["victims"].values():
        for case in ("quiet", "in_phase", "out_of_phase"):
            for edge in figures[case].values():
                edge.pop("regions")
    content["not_two_line"] = {name: reason for name, reason in content["not_two_line"].items() if name in kept}
    return content


def cut_timed(content: dict, kept: set[str]) -> dict:
    content["paths"] = {name: path for name, path in content["paths"].items() if name in kept}
    for path in content["paths"].values():
        for factor in ("cc0", "cc1", "cc2"):
            for report in path[factor].values():
                report["points"] = [point for point in report["points"] if point["pin"] == path["end_pin"]]
    return content


def main() -> None:
    parser = argparse.ArgumentParser(description="cut the report's test build from a build of the sample route set")
    parser.add_argument("build", type=Path, help="a build folder of tests/cases/ring_sample.toml at typ and slow")
    arguments = parser.parse_args()
    kept = {entry["name"] for entry in tomllib.loads((HERE / "ring_sample.toml").read_text())["route"]}
    cuts = {
        "routes/{corner}/ring_sample.json": cut_network,
        "paths/{corner}/ring_sample.json": cut_paths,
        "closed_form/{corner}/ring_sample.json": cut_forms,
        "sta/{corner}/ring_sample.json": cut_timed,
    }
    for corner in CORNERS:
        for pattern, cut in cuts.items():
            relative = pattern.format(corner=corner)
            content = cut(json.loads((arguments.build / relative).read_text()), kept)
            target = HERE / "sample_build" / relative
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_text(json.dumps(content, indent=1) + "\n")

        # the checks' entries of the kept routes
        for relative, lists in ((f"closed_form/{corner}/{NAME}.check.json", ("cases",)), (f"sta/{corner}/{NAME}.check.json", ("paths", "hand"))):
            content = json.loads((arguments.build / relative).read_text())
            for name in lists:
                content[name] = [entry for entry in content[name] if route_of(entry["key"]) in kept]
            (HERE / "sample_build" / relative).write_text(json.dumps(content, indent=1) + "\n")


if __name__ == "__main__":
    main()
