import json
import math
import sys
from pathlib import Path

from ebbxt import cases
from ebbxt.crosstalk import EDGES, HELD

# largest move of a closed-form figure that still gives the same answer
TIME_TOLERANCE_PS = 0.01
PEAK_TOLERANCE_MV = 0.1
KINDS = {"delay": TIME_TOLERANCE_PS, "transition": TIME_TOLERANCE_PS, "delta": TIME_TOLERANCE_PS, "glitch peak": PEAK_TOLERANCE_MV}
UNITS = {"delay": "ps", "transition": "ps", "delta": "ps", "glitch peak": "mV"}


class CompareError(Exception):
    pass


def number(value, where: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CompareError(f"{where} is {value!r}, not a finite number")
    return float(value)


def field(content, keys: list[str], where: str):
    for key in keys:
        if not isinstance(content, dict) or key not in content:
            raise CompareError(f"{where}: no {'/'.join(keys)}")
        content = content[key]
    return content


def result_figures(content: dict, where: str) -> dict[str, tuple[str, float | str]]:
    # every figure of every victim, keyed by victim, case, edge and kind, in ps and mV
    victims = content.get("victims") if isinstance(content, dict) else None
    if not isinstance(victims, dict) or not victims:
        raise CompareError(f"{where}: no victims")
    found = {}
    for victim, report in victims.items():
        for case in cases.CASES:
            for edge in EDGES:
                key = f"{victim}/{case}/{edge}"
                figures = field(report, [case, edge], f"{where}: {victim}")
                found[f"{key}/delay"] = "delay", 1000 * number(field(figures, ["delay_ns"], f"{where}: {key}"), f"{where}: {key} delay")
                found[f"{key}/transition"] = "transition", 1000 * number(field(figures, ["transition_ns"], f"{where}: {key}"), f"{where}: {key} transition")
                found[f"{key}/order"] = "order", f"{field(figures, ['order'], f'{where}: {key}')} {field(figures, ['aggressor_order'], f'{where}: {key}')}"
                if case in cases.SWITCHING:
                    found[f"{key}/delta"] = "delta", number(field(figures, ["delta_ps"], f"{where}: {key}"), f"{where}: {key} delta")
        for held in HELD.values():
            for edge in EDGES:
                key = f"{victim}/{held}/aggressor_{edge}"
                peak = field(report, ["glitch", held, f"aggressor_{edge}", "peak_v"], f"{where}: {victim}")
                found[f"{key}/glitch peak"] = "glitch peak", 1000 * number(peak, f"{where}: {key} peak")
    return found


def check_claims(content: dict, where: str) -> dict[str, bool | None]:
    # each compared case and whether it was claimed, None for a quiet case, which is not judged
    entries = content.get("cases") if isinstance(content, dict) else None
    if not isinstance(entries, list) or not entries:
        raise CompareError(f"{where}: no cases")
    found = {}
    for entry in entries:
        key = field(entry, ["key"], f"{where}: a case")
        claimed = entry.get("claimed")
        if claimed is not None and not isinstance(claimed, bool):
            raise CompareError(f"{where}: {key} has a claim of {claimed!r}")
        if key in found:
            raise CompareError(f"{where}: {key} is compared twice")
        found[key] = claimed
    return found


def compare(reference: dict, result: dict) -> tuple[dict[str, tuple[float, str]], list[str]]:
    # largest difference of each kind with its key, and every problem
    if isinstance(reference, dict) and "cases" in reference:
        before, after = check_claims(reference, "reference"), check_claims(result, "result")
        problems = [f"{key} is missing from the {side}" for side, keys in (("result", before.keys() - after.keys()), ("reference", after.keys() - before.keys())) for key in sorted(keys)]
        problems += [f"{key} is claimed {before[key]} in the reference and {after[key]} in the result" for key in sorted(before.keys() & after.keys()) if before[key] != after[key]]
        return {}, problems
    before, after = result_figures(reference, "reference"), result_figures(result, "result")
    problems = [f"{key} is missing from the {side}" for side, keys in (("result", before.keys() - after.keys()), ("reference", after.keys() - before.keys())) for key in sorted(keys)]
    largest = {}
    for key in sorted(before.keys() & after.keys()):
        kind, old = before[key]
        new = after[key][1]
        if kind == "order":
            if old != new:
                problems.append(f"{key} is {old} in the reference and {new} in the result")
            continue
        difference = new - old
        if kind not in largest or abs(difference) > abs(largest[kind][0]):
            largest[kind] = difference, key
        if abs(difference) > KINDS[kind]:
            problems.append(f"{key} moved by {difference:+.4g} {UNITS[kind]}, more than {KINDS[kind]:g} {UNITS[kind]}")
    return largest, problems


def read(path: Path):
    try:
        return json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CompareError(f"{path}: {error}") from None


def main(reference: str, result: str) -> int:
    try:
        largest, problems = compare(read(Path(reference)), read(Path(result)))
    except CompareError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    for kind, (difference, key) in largest.items():
        print(f"largest {kind} difference {difference:+.3g} {UNITS[kind]} ({key})")
    for problem in problems:
        print(problem, file=sys.stderr)
    if problems:
        print(f"{len(problems)} figures, orders or claims differ", file=sys.stderr)
        return 1
    print(f"every figure agrees within {TIME_TOLERANCE_PS:g} ps and {PEAK_TOLERANCE_MV:g} mV, and every order and claim is the same")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: compare_forms.py REFERENCE RESULT")
    sys.exit(main(*sys.argv[1:]))
