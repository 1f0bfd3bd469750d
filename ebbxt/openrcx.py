import math
import re
from dataclasses import dataclass
from pathlib import Path
from typing import NoReturn

from ebbxt import kit

RULES = "libs.tech/librelane/openrcx/IHP_rcx_patterns.rules"
TITLE = "Extraction Rules for OpenRCX"
PLAIN_KINDS = ("OVER", "UNDER", "OVERUNDER")
KINDS = PLAIN_KINDS + ("DIAGUNDER", "RESOVER")
SECTION = re.compile(r"Metal (\d+) ([A-Z]+)$")
PATTERN = re.compile(r"Metal (\d+) ([A-Z]+) (\d+)(?: UNDER (\d+))?$")
WIDTHS = re.compile(r"WIDTH Table (\d+) entries:(.*)$")
DIST = re.compile(r"DIST count (\d+) width (\S+)$")
LAYER_COUNT = re.compile(r"LayerCount (\d+)$")
DENSITY_RATE = re.compile(r"DensityRate (\d+)((?: \S+)*)$")
MODEL = re.compile(r"(END )?DensityModel (\d+)$")

# multiply the file's capacitances by 1000, because OpenRCX counts wire length in nm and so gives fF per nm
FF_PER_UM = 1000.0

# accept a distance within a picometre of a row, so that a computed spacing such as 0.1 + 0.11 still meets 0.21
SLACK = 1e-6

# accept a width within half a nanometre of a pattern's, because the rules write every length to the nanometre at
# most, and refuse one further away rather than take the nearest pattern
WIDTH_SLACK = 0.0005


class RulesError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    distance: float
    coupling: float
    fringe: float
    resistance: float  # ohm per nm, as the file gives it


@dataclass
class Pattern:
    metal: int
    kind: str
    over: int | None
    under: int | None
    width: float
    rows: list[Row]

    @property
    def name(self) -> str:
        return pattern_name(self.metal, self.kind, self.over, self.under)


@dataclass
class Rules:
    layer_count: int
    patterns: list[Pattern]
    source: str = "rules"

    # kind None asks for the plain OVER, UNDER or OVERUNDER pattern, which over and under tell apart, so a
    # DIAGUNDER or RESOVER pattern must be asked for by kind; width None asks for the only width held
    def pattern(
        self, metal: int, over: int | None, under: int | None, width: float | None = None, kind: str | None = None
    ) -> Pattern:
        kinds = PLAIN_KINDS if kind is None else (kind,)
        named = [
            pattern
            for pattern in self.patterns
            if pattern.metal == metal and pattern.over == over and pattern.under == under and pattern.kind in kinds
        ]
        asked = pattern_name(metal, kind, over, under)
        if not named:
            raise RulesError(f"{self.source}: no pattern {asked}")
        found = named if width is None else [pattern for pattern in named if abs(pattern.width - width) <= WIDTH_SLACK]
        if not found:
            held = ", ".join(f"{pattern.width:g}" for pattern in named)
            raise RulesError(f"{self.source}: {asked} is given {held} um wide, not {width:g} um")
        if len(found) > 1:
            raise RulesError(f"{self.source}: {len(found)} patterns {asked}, not one")
        return found[0]

    def at(self, metal: int, over: int | None, under: int | None, width: float, distance: float, kind: str | None = None) -> Row:
        pattern = self.pattern(metal, over, under, width, kind)
        rows = pattern.rows
        if not rows:
            raise RulesError(f"{self.source}: {pattern.name} has no rows")

        # exact row
        for row in rows:
            if abs(row.distance - distance) <= SLACK:
                return row

        # interpolate between two rows
        for lower, upper in zip(rows, rows[1:]):
            if lower.distance < distance < upper.distance:
                fraction = (distance - lower.distance) / (upper.distance - lower.distance)
                return Row(
                    distance,
                    lower.coupling + fraction * (upper.coupling - lower.coupling),
                    lower.fringe + fraction * (upper.fringe - lower.fringe),
                    lower.resistance + fraction * (upper.resistance - lower.resistance),
                )
        raise RulesError(
            f"{self.source}: {pattern.name} covers {rows[0].distance:g} to {rows[-1].distance:g} um,"
            f" not {distance:g} um"
        )


def pattern_name(metal: int, kind: str | None, over: int | None, under: int | None) -> str:
    if kind in (None, *PLAIN_KINDS):
        parts = [f"Metal {metal}"]
        if over is not None:
            parts.append(f"OVER {over}")
        if under is not None:
            parts.append(f"UNDER {under}")
        return " ".join(parts)
    return f"Metal {metal} {kind} {over if under is None else under}"


def numbers(words: list[str]) -> list[float] | None:
    try:
        values = [float(word) for word in words]
    except ValueError:
        return None
    return values if all(math.isfinite(value) for value in values) else None


class Reader:
    def __init__(self, text: str, source: str):
        self.source = source
        self.lines = [(number, " ".join(line.split())) for number, line in enumerate(text.splitlines(), start=1)]
        self.index = 0
        self.layer_count = None
        self.layer_count_line = 0
        self.model = None
        self.model_closed = False
        self.section = None
        self.widths = None
        self.pattern = None
        self.pattern_line = 0
        self.blocks = 0
        self.highest = 0
        self.patterns = []

    def fail(self, number: int, message: str) -> NoReturn:
        raise RulesError(f"{self.source}:{number}: {message}")

    def read(self) -> Rules:
        if not self.lines or self.lines[0][1] != TITLE:
            self.fail(1, f"first line is not {TITLE!r}")
        self.index = 1
        while self.index < len(self.lines):
            number, line = self.lines[self.index]
            self.index += 1
            if not line:
                continue
            if self.model_closed:
                self.fail(number, f"{line!r} follows END DensityModel")
            if self.model is None:
                self.header(number, line)
            else:
                self.body(number, line)

        # closing checks
        last = self.lines[-1][0]
        if self.model is None:
            self.fail(last, "no DensityModel")
        if not self.model_closed:
            self.fail(last, f"DensityModel {self.model} not closed by END DensityModel {self.model}")
        if self.layer_count != self.highest:
            self.fail(self.layer_count_line, f"LayerCount {self.layer_count} but the highest metal is {self.highest}")
        return Rules(self.layer_count, self.patterns, self.source)

    def header(self, number: int, line: str):
        if line in ("DIAGMODEL ON", "DIAGMODEL OFF"):
            return
        match = LAYER_COUNT.match(line)
        if match:
            if self.layer_count is not None:
                self.fail(number, "a second LayerCount")
            self.layer_count, self.layer_count_line = int(match.group(1)), number
            return
        match = DENSITY_RATE.match(line)
        if match:
            rates = match.group(2).split()
            if numbers(rates) is None or len(rates) != int(match.group(1)):
                self.fail(number, f"DensityRate {match.group(1)} is not followed by that many numbers")
            return
        match = MODEL.match(line)
        if match and not match.group(1):
            if self.layer_count is None:
                self.fail(number, "DensityModel before any LayerCount")
            self.model = match.group(2)
            return
        self.fail(number, f"cannot read header line {line!r}")

    def body(self, number: int, line: str):
        match = MODEL.match(line)
        if match:
            if not match.group(1) or match.group(2) != self.model:
                self.fail(number, f"{line!r} inside DensityModel {self.model}; only one model is read")
            self.close_pattern()
            self.model_closed = True
            return
        match = PATTERN.match(line)
        if match:
            self.pattern_start(number, line, match)
            return
        match = SECTION.match(line)
        if match:
            self.section_start(number, match)
            return
        match = WIDTHS.match(line)
        if match:
            widths = numbers(match.group(2).split())
            if self.section is None or self.widths is not None:
                self.fail(number, "WIDTH Table outside a section")
            if widths is None or len(widths) != int(match.group(1)):
                self.fail(number, f"WIDTH Table {match.group(1)} is not followed by that many widths")
            self.widths = widths
            return
        match = DIST.match(line)
        if match:
            self.block(number, int(match.group(1)), match.group(2))
            return
        self.fail(number, f"cannot read {line!r}")

    def close_pattern(self):
        if self.pattern is not None and not self.blocks:
            self.fail(self.pattern_line, f"{pattern_name(*self.pattern)} has no DIST block")

    def section_start(self, number: int, match):
        metal, kind = int(match.group(1)), match.group(2)
        if kind not in KINDS:
            self.fail(number, f"unknown block kind {kind}")
        self.close_pattern()
        self.section = (metal, kind)
        self.widths = None
        self.pattern = None
        self.highest = max(self.highest, metal)

    def pattern_start(self, number: int, line: str, match):
        if self.widths is None:
            self.fail(number, f"{line!r} comes before its section's WIDTH Table")
        self.close_pattern()
        metal, word, first, second = match.groups()
        metal = int(metal)

        # match the section
        section_metal, kind = self.section
        overunder = kind == "OVERUNDER"
        if metal != section_metal or word != ("OVER" if overunder else kind) or (second is not None) != overunder:
            self.fail(number, f"{line!r} does not belong to section Metal {section_metal} {kind}")
        if overunder:
            over, under = int(first), int(second)
        elif kind in ("OVER", "RESOVER"):
            over, under = int(first), None
        else:
            over, under = None, int(first)
        if (over is not None and over >= metal) or (under is not None and under <= metal):
            self.fail(number, f"{line!r} puts a layer on the wrong side of Metal {metal}")

        self.highest = max(self.highest, metal, under or 0)
        self.pattern = (metal, kind, over, under)
        self.pattern_line = number
        self.blocks = 0

    def block(self, number: int, count: int, width_text: str):
        if self.pattern is None:
            self.fail(number, "DIST block without a pattern line")
        width = numbers([width_text])
        if width is None or width[0] not in self.widths:
            self.fail(number, f"width {width_text} is not in the section's WIDTH Table")
        metal, kind, over, under = self.pattern

        # read the data rows
        table = []
        while True:
            if self.index == len(self.lines):
                self.fail(number, "DIST block not closed by END DIST before the end of the file")
            row_number, line = self.lines[self.index]
            self.index += 1
            if line == "END DIST":
                break
            words = line.split()
            if not words or numbers(words[:1]) is None:
                self.fail(number, f"DIST block not closed by END DIST before line {row_number}")
            values = numbers(words)
            if len(words) != 4 or values is None:
                self.fail(row_number, f"data row {line!r} does not hold four numbers")

            # require rising distances except in RESOVER rows, which give the distances to both neighbours
            if kind != "RESOVER" and table and values[0] <= table[-1][0]:
                self.fail(row_number, f"distance {values[0]:g} does not follow {table[-1][0]:g}")
            table.append(values)
        if len(table) != count:
            self.fail(number, f"DIST count {count} but {len(table)} rows follow")

        # drop the rows of a RESOVER pattern, which hold two neighbour distances and no capacitance
        rows = []
        if kind != "RESOVER":
            rows = [
                Row(distance, coupling * FF_PER_UM, fringe * FF_PER_UM, resistance)
                for distance, coupling, fringe, resistance in table
            ]
        self.patterns.append(Pattern(metal, kind, over, under, width[0], rows))
        self.blocks += 1


def parse(text: str, source: str) -> Rules:
    return Reader(text, source).read()


def read(path) -> Rules:
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"{path}: no such OpenRCX rules file")
    return parse(path.read_text(), str(path))


def kit_rules(kit_name: str) -> Rules:
    return read(kit.root(kit_name) / RULES)
