# rewrites the generated results of doc/closed_form.rst from build/closed_form/CORNER/ROUTESET.check.json
import argparse
import csv
import io
import json
import statistics
import sys
from pathlib import Path

CORNERS = ("typ", "slow", "fast")
DOCUMENT = Path(__file__).with_name("closed_form.rst")
BEGIN = ".. begin of the part written by doc/closed_form_table.py"
END = ".. end of the part written by doc/closed_form_table.py"
CASE_COLUMNS = ["victim", "case", "edge", "closed form (ps)", "direct (ps)", "error (ps)", "bound (ps)"]
GLITCH_COLUMNS = ["victim", "held", "neighbour's far node", "closed form (mV)", "direct (mV)", "error (mV)", "bound (mV)"]


def rows(table: list[list[str]]) -> str:
    lines = []
    for row in table:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def csv_table(title: str, header: list[str], table: list[list[str]]) -> str:
    text = io.StringIO()
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(header)
    writer.writerows(table)
    header_line, *body = text.getvalue().splitlines()
    lines = [f".. csv-table:: {title}", f"   :header: {header_line}", ""]
    return "\n".join(lines + [f"   {line}" for line in body])


def read_checks(build: Path, route_set: str) -> dict[str, list[dict]]:
    checks = {}
    for corner in CORNERS:
        path = build / "closed_form" / corner / f"{route_set}.check.json"
        content = json.loads(path.read_text())
        if content.get("route_set") != route_set or content.get("corner") != corner:
            raise SystemExit(f"{path} holds route set {content.get('route_set')!r} at {content.get('corner')!r}")
        checks[corner] = content["cases"]
    return checks


def case_row(case: dict) -> list[str]:
    _, _, victim, label, edge = case["key"].split("/")
    return [
        victim, label.replace("_", " "), edge, f"{case['closed_delta_ps']:+.2f}", f"{case['direct_delta_ps']:+.2f}",
        f"{case['delta_error_ps']:+.2f}", f"{case['bound_ps']:.2f}",
    ]


def glitch_row(case: dict) -> list[str]:
    _, _, victim, held, edge = case["key"].split("/")
    return [
        victim, held.replace("_", " "), edge.replace("aggressor_", ""), f"{case['closed_peak_mv']:.1f}", f"{case['direct_peak_mv']:.1f}",
        f"{case['glitch_error_mv']:+.1f}", f"{case['bound_mv']:.0f}",
    ]


def glitches(checks: dict[str, list[dict]]) -> str:
    table = [["corner", "peaks judged", "claimed", "worst claimed error (mV)", "size of the error, median / largest (mV)"]]
    for corner, cases in checks.items():
        judged = [case for case in cases if case["case"] == "glitch"]
        claimed = [case for case in judged if case["claimed"]]
        sizes = [abs(case["glitch_error_mv"]) for case in judged]
        if claimed:
            worst = max(claimed, key=lambda case: abs(case["glitch_error_mv"]))
            worst_text = f"{worst['glitch_error_mv']:+.1f} ({'/'.join(worst['key'].split('/')[2:])})"
        else:
            worst_text = "none claimed"
        table.append([corner, str(len(judged)), str(len(claimed)), worst_text, f"{statistics.median(sizes):.1f} / {max(sizes):.1f}"])
    parts = [".. list-table:: Glitch peaks\n   :header-rows: 1\n\n" + rows(table)]
    misses = [[corner, *glitch_row(case)] for corner, cases in checks.items() for case in cases if case["case"] == "glitch" and not case["claimed"]]
    parts.append(csv_table("Glitch misses", ["corner", *GLITCH_COLUMNS], misses) if misses else "No glitch peak missed the bound.")
    for corner, cases in checks.items():
        table = [glitch_row(case) for case in cases if case["case"] == "glitch" and case["claimed"]]
        parts.append(csv_table(f"Claimed glitch peaks at {corner}", GLITCH_COLUMNS, table) if table else f"No glitch peak is claimed at {corner}.")
    return "\n\n".join(parts)


def summary(checks: dict[str, list[dict]]) -> str:
    table = [[
        "corner", "cases judged", "claimed", "worst claimed delta error (ps)",
        "size of the delay error, median / largest (ps)", "size of the transition error, median / largest (ps)",
    ]]
    for corner, cases in checks.items():
        cases = [case for case in cases if case["case"] != "glitch"]
        judged = [case for case in cases if "claimed" in case]
        claimed = [case for case in judged if case["claimed"]]
        delays = [abs(case["delay_error_ps"]) for case in cases]
        transitions = [abs(case["transition_error_ps"]) for case in cases]
        if claimed:
            worst = max(claimed, key=lambda case: abs(case["delta_error_ps"]))
            worst_text = f"{worst['delta_error_ps']:+.2f} ({'/'.join(worst['key'].split('/')[2:])})"
        else:
            worst_text = "none claimed"
        table.append([
            corner, str(len(judged)), str(len(claimed)), worst_text,
            f"{statistics.median(delays):.1f} / {max(delays):.1f}", f"{statistics.median(transitions):.1f} / {max(transitions):.1f}",
        ])
    return ".. list-table:: Summary\n   :header-rows: 1\n\n" + rows(table)


def missed(checks: dict[str, list[dict]]) -> str:
    table = [
        [corner, *case_row(case)] for corner, cases in checks.items() for case in cases if case["case"] != "glitch" and case.get("claimed") is False
    ]
    if not table:
        return "No judged case missed the bound."
    return csv_table("Misses", ["corner", *CASE_COLUMNS], table)


def claimed(checks: dict[str, list[dict]]) -> str:
    tables = []
    for corner, cases in checks.items():
        table = [case_row(case) for case in cases if case["case"] != "glitch" and case.get("claimed")]
        tables.append(csv_table(f"Claimed cases at {corner}", CASE_COLUMNS, table) if table else f"No case is claimed at {corner}.")
    return "\n\n".join(tables)


def generated(checks: dict[str, list[dict]], route_set: str, run: str) -> str:
    corners = ", ".join(CORNERS[:-1]) + f" and {CORNERS[-1]}"
    source = (
        f"The rest of this section, up to the remarks on the misses, is generated by ``doc/closed_form_table.py`` "
        f"from ``build/closed_form/CORNER/{route_set}.check.json`` of the route set {route_set} at {corners}, "
        f"from {run}."
    )
    return "\n\n".join([source, summary(checks), missed(checks), claimed(checks), glitches(checks)])


def rewrite(document: Path, part: str) -> None:
    lines = document.read_text().split("\n")
    if lines.count(BEGIN) != 1 or lines.count(END) != 1 or lines.index(BEGIN) > lines.index(END):
        raise SystemExit(f"{document} does not hold the marker pair once, in order")
    begin, end = lines.index(BEGIN), lines.index(END)
    document.write_text("\n".join(lines[: begin + 1] + ["", part, ""] + lines[end:]))


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(description="rewrite the generated results of the closed-form document")
    parser.add_argument("--run", required=True, help='the run that made the check files, e.g. "the CI run on a clean clone of revision 900d71e"')
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--route-set", default="ring_sample")
    parser.add_argument("--document", type=Path, default=DOCUMENT)
    arguments = parser.parse_args(argv)
    checks = read_checks(arguments.build, arguments.route_set)
    rewrite(arguments.document, generated(checks, arguments.route_set, arguments.run))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
