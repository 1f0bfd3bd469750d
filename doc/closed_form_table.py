# writes the result tables of doc/closed_form.rst from build/closed_form/CORNER/ROUTESET.check.json
import json
import statistics
import sys
from pathlib import Path

CORNERS = ("typ", "slow", "fast")


def rows(table: list[list[str]]) -> str:
    lines = []
    for row in table:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def summary(checks: dict[str, list[dict]]) -> str:
    table = [["corner", "cases", "claimed", "worst claimed delta error (ps)", "size of the delay error, median / largest (ps)", "size of the transition error, median / largest (ps)"]]
    for corner, cases in checks.items():
        switching = [case for case in cases if "claimed" in case]
        claimed = [case for case in switching if case["claimed"]]
        worst = max(claimed, key=lambda case: abs(case["delta_error_ps"]))
        delays = [abs(case["delay_error_ps"]) for case in cases]
        transitions = [abs(case["transition_error_ps"]) for case in cases]
        victim_case = "/".join(worst["key"].split("/")[2:])
        table.append([
            corner, str(len(switching)), str(len(claimed)), f"{worst['delta_error_ps']:+.2f} ({victim_case})",
            f"{statistics.median(delays):.1f} / {max(delays):.1f}", f"{statistics.median(transitions):.1f} / {max(transitions):.1f}",
        ])
    return rows(table)


def cases(checks: dict[str, list[dict]]) -> str:
    table = [["corner", "victim", "case", "edge", "closed form (ps)", "direct (ps)", "error (ps)", "bound (ps)", "claimed"]]
    for corner, found in checks.items():
        for case in found:
            if "claimed" not in case:
                continue
            _, _, victim, label, edge = case["key"].split("/")
            table.append([
                corner, victim, label.replace("_", " "), edge, f"{case['closed_delta_ps']:+.1f}", f"{case['direct_delta_ps']:+.1f}",
                f"{case['delta_error_ps']:+.1f}", f"{case['bound_ps']:.1f}", "yes" if case["claimed"] else "no",
            ])
    return rows(table)


def main(build: str = "build", route_set: str = "ring_sample") -> int:
    checks = {corner: json.loads((Path(build) / "closed_form" / corner / f"{route_set}.check.json").read_text())["cases"] for corner in CORNERS}
    print(summary(checks))
    print()
    print(cases(checks))
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
