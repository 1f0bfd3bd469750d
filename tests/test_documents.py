import re
from dataclasses import replace
from importlib import resources
from pathlib import Path

import pytest

from ebbxt import closed_form, crosstalk, integration, project, spice, sweep

ROOT = Path(__file__).parent.parent
CLOSED_FORM = ROOT / "doc" / "closed_form.rst"
MODULES = (closed_form, crosstalk, integration)
HEADER = ["constant", "value", "unit", "meaning"]
UNITS = {"_NS": "ns", "_V": "V"}
BOUND_UNITS = {"_PCT": "%", "_PS": " ps", "_MV": " mV"}
NAME = re.compile(r"``([A-Z][A-Z0-9_]*)``")


class DocumentError(Exception):
    pass


def section(text: str, title: str) -> str:
    # a section's body, up to the next heading of its level
    match = re.search(rf"^{re.escape(title)}\n-{{{len(title)}}}\n", text, re.M)
    if match is None:
        raise DocumentError(f"no section {title}")
    rest = text[match.end():]
    following = re.search(r"^\S.*\n-{3,}\n", rest, re.M)
    return rest[: following.start()] if following else rest


def list_table(text: str, caption: str) -> list[list[str]]:
    lines = text.splitlines()
    try:
        start = lines.index(f".. list-table:: {caption}")
    except ValueError:
        raise DocumentError(f"no table {caption}") from None

    # rows, each cell's continuation lines joined to it
    rows = []
    for line in lines[start + 1:]:
        if line.startswith("   * - "):
            rows.append([line[7:].strip()])
        elif line.startswith("     - ") and rows:
            rows[-1].append(line[7:].strip())
        elif line.startswith("       ") and rows:
            rows[-1][-1] += " " + line.strip()
        elif not rows and (line.startswith("   :") or not line.strip()):
            continue
        elif not rows or not line.strip():
            break
        else:
            raise DocumentError(f"table {caption}: garbled line {line!r}")
    if not rows:
        raise DocumentError(f"table {caption} has no rows")
    for row in rows[1:]:
        if len(row) != len(rows[0]):
            raise DocumentError(f"table {caption}: row {row[0]} has {len(row)} cells, not {len(rows[0])}")
    return rows


def module_constants() -> dict[str, float]:
    found = {}
    for module in MODULES:
        for name, value in vars(module).items():
            if name.isupper() and isinstance(value, (int, float)) and not isinstance(value, bool):
                if name in found:
                    raise DocumentError(f"{name} is a constant of more than one module")
                found[name] = value
    return found


def bound_names(text: str) -> tuple[set[str], list[str]]:
    # the specification's bounds, each limit holding its constants' values
    rows = list_table(section(text, "Check against the direct runs"), "Bound of the specification")
    if rows[0] != ["bound", "limit", "constants"]:
        raise DocumentError(f"the bound table's header is {rows[0]}")
    names, problems = set(), []
    for _, limit, cell in rows[1:]:
        for name in NAME.findall(cell):
            names.add(name)
            value = getattr(crosstalk, name, None)
            suffix = next((suffix for suffix in BOUND_UNITS if name.endswith(suffix)), None)
            if not isinstance(value, (int, float)) or suffix is None:
                problems.append(f"the bound table names {name}, which is no bound of ebbxt/crosstalk.py")
            elif f"{value:g}{BOUND_UNITS[suffix]}" not in limit:
                problems.append(f"the bound table's limit {limit!r} does not hold {name} = {value:g}")
    return names, problems


def constant_problems(text: str) -> list[str]:
    rows = list_table(section(text, "Solver constants"), "Solver constants")
    if rows[0] != HEADER:
        raise DocumentError(f"the solver constants' header is {rows[0]}, not {HEADER}")
    bounds, problems = bound_names(text)
    expected = {name: value for name, value in module_constants().items() if name not in bounds}

    # each row against its constant
    seen = set()
    for constant, value, unit, meaning in rows[1:]:
        match = NAME.fullmatch(constant)
        if match is None or match.group(1) not in expected:
            problems.append(f"the row {constant!r} names no solver constant")
            continue
        name = match.group(1)
        if name in seen:
            problems.append(f"{name} has two rows")
        seen.add(name)
        try:
            written = float(value)
        except ValueError:
            problems.append(f"{name}: the value {value!r} is not a number")
            continue
        if written != expected[name]:
            problems.append(f"{name}: the table gives {value}, the module {expected[name]!r}")
        wanted = next((UNITS[suffix] for suffix in UNITS if name.endswith(suffix)), "none")
        if unit != wanted:
            problems.append(f"{name}: the unit is {unit!r}, not {wanted!r}")
        if not meaning:
            problems.append(f"{name}: no meaning")

    problems += [f"{name} is missing from the table" for name in sorted(expected.keys() - seen)]
    return problems


def row(text: str, name: str) -> str:
    # the four lines of one constant's row
    match = re.search(rf"   \* - ``{name}``\n(     - .*\n){{3}}", text)
    assert match, name
    return match.group(0)


@pytest.fixture
def document() -> str:
    return CLOSED_FORM.read_text()


def test_the_solver_constants_table_holds_every_constant_of_the_closed_forms(document):
    assert constant_problems(document) == []


@pytest.mark.parametrize(
    "old, new",
    [
        ("Solver constants\n----------------\n", "Constants\n---------\n"),
        (".. list-table:: Solver constants\n", ".. list-table:: Constants\n"),
        (".. list-table:: Bound of the specification\n", ".. list-table:: Bounds\n"),
    ],
    ids=["no section", "no table", "no bound table"],
)
def test_a_missing_table_fails(document, old, new):
    with pytest.raises(DocumentError, match="no "):
        constant_problems(document.replace(old, new))


def test_a_table_without_rows_fails(document):
    table = document.index(".. list-table:: Solver constants")
    end = document.index("\n\nThe specification's bounds", table)
    with pytest.raises(DocumentError, match="no rows"):
        constant_problems(document[:table] + ".. list-table:: Solver constants\n   :header-rows: 1\n" + document[end:])


@pytest.mark.parametrize(
    "garble, message",
    [
        (lambda text: text.replace(row(text, "MAX_REGIONS"), "   * - ``MAX_REGIONS``\n     - 64\n     - none\n"), "has 3 cells, not 4"),
        (lambda text: text.replace("   * - constant\n     - value\n", "   * - constant\n     - default\n"), "header"),
        (lambda text: text.replace(row(text, "PEAK_POINTS"), row(text, "PEAK_POINTS") + "PEAK_POINTS was 128\n"), "garbled line"),
        (lambda text: text.replace("   * - bound\n     - limit\n", "   * - bound\n     - value\n"), "header"),
    ],
    ids=["a cell short", "solver header", "stray line", "bound header"],
)
def test_a_garbled_table_fails(document, garble, message):
    with pytest.raises(DocumentError, match=message):
        constant_problems(garble(document))


@pytest.mark.parametrize(
    "name, old, new, problem",
    [
        ("MAX_REGIONS", "     - 64\n", "     - 48\n", "MAX_REGIONS: the table gives 48, the module 64"),
        ("MAX_REGIONS", "     - 64\n", "     - 65\n", "MAX_REGIONS: the table gives 65, the module 64"),
        ("ROOT_TOLERANCE_NS", "     - 1e-9\n", "     - 1.1e-9\n", "ROOT_TOLERANCE_NS: the table gives 1.1e-9"),
        ("RECEIVER_SHARE", "     - 0.2\n", "     - 20%\n", "RECEIVER_SHARE: the value '20%' is not a number"),
        ("OPEN_STEP_NS", "     - ns\n", "     - ps\n", "OPEN_STEP_NS: the unit is 'ps', not 'ns'"),
        ("BAND_MARGIN_V", "     - V\n", "     - none\n", "BAND_MARGIN_V: the unit is 'none', not 'V'"),
        ("DRIVE_GRID", "     - none\n", "     - ns\n", "DRIVE_GRID: the unit is 'ns', not 'none'"),
    ],
)
def test_a_row_that_disagrees_with_its_constant_is_named(document, name, old, new, problem):
    block = row(document, name)
    problems = constant_problems(document.replace(block, block.replace(old, new, 1)))
    assert len(problems) == 1 and problems[0].startswith(problem)


@pytest.mark.parametrize("name", ["DRIVE_GRID", "BRACKET_POINTS", "GROWING_RATE_SHARE"])
def test_a_constant_missing_from_the_table_is_named(document, name):
    assert constant_problems(document.replace(row(document, name), "")) == [f"{name} is missing from the table"]


def test_a_new_constant_of_either_module_must_enter_the_table(document, monkeypatch):
    monkeypatch.setattr(closed_form, "NEW_PASSES", 3, raising=False)
    monkeypatch.setattr(crosstalk, "NEW_SHARE", 0.5, raising=False)
    assert constant_problems(document) == ["NEW_PASSES is missing from the table", "NEW_SHARE is missing from the table"]


@pytest.mark.parametrize(
    "constant, problem",
    [
        ("``NO_SUCH_CONSTANT``", "the row '``NO_SUCH_CONSTANT``' names no solver constant"),
        ("(in ``piece_at``)", "the row '(in ``piece_at``)' names no solver constant"),
        ("``DELTA_LIMIT_PS``", "the row '``DELTA_LIMIT_PS``' names no solver constant"),
        ("``MAX_REGIONS``", "MAX_REGIONS has two rows"),
    ],
)
def test_a_row_that_names_no_constant_or_a_second_row_is_named(document, constant, problem):
    block = row(document, "MAX_REGIONS")
    extra = block.replace("``MAX_REGIONS``", constant)
    assert constant_problems(document.replace(block, block + extra)) == [problem]


def test_a_bound_is_held_to_its_limit_and_cannot_hide_a_constant(document):
    moved = document.replace("     - within 20 mV\n", "     - within 25 mV\n")
    assert constant_problems(moved) == ["the bound table's limit 'within 25 mV' does not hold GLITCH_LIMIT_MV = 20"]
    hidden = document.replace("     - ``GLITCH_LIMIT_MV``\n", "     - ``GLITCH_LIMIT_MV``, ``PEAK_POINTS``\n")
    assert constant_problems(hidden) == [
        "the bound table names PEAK_POINTS, which is no bound of ebbxt/crosstalk.py",
        "the row '``PEAK_POINTS``' names no solver constant",
    ]


def test_every_deck_template_takes_the_project_options():
    templates = [path for path in resources.files("ebbxt.decks").iterdir() if path.name.endswith(".sp")]
    assert sorted(path.name for path in templates) == ["arc.sp", "arc_mismatch.sp", "pair.sp", "stage_ac.sp", "sweep.sp"]
    for path in templates:
        assert "${options}" in path.read_text().splitlines(), path.name


@pytest.mark.parametrize("options, line", [("gmin=1e-10", ".option gmin=1e-10"), ("", None)])
def test_the_device_sweeps_carry_the_project_options(tmp_path, monkeypatch, options, line):
    decks = []

    def stop(runs, kit_name, label, workers=None):
        decks.extend(run.deck for run in runs)
        return {}, {"every run": "stopped by the test"}

    monkeypatch.setattr(spice, "execute_all", stop)
    config = replace(project.load(ROOT), spice_options=options)
    with pytest.raises(sweep.SweepError, match="stopped by the test"):
        sweep.fit_devices(config, tmp_path, ["typ"])
    assert len(decks) == 8
    for deck in decks:
        written = [text for text in deck.splitlines() if text.startswith(".option")]
        assert written == ([line] if line else [])
