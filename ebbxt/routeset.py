import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ebbxt import cells, kit
from ebbxt.kit import Corner
from ebbxt.stack import Stack, StackError

KIT = "ihp-sg13g2"
TYP = Corner("typ", "tt", 1.2, 25.0, {"iovdd": 3.3})

CORE_DRIVERS = ("sg13g2_inv_4", "sg13g2_inv_8", "sg13g2_buf_4", "sg13g2_buf_8", "sg13g2_inv_2", "sg13g2_buf_2")
OUTPUT_PADS = ("sg13g2_IOPadOut4mA", "sg13g2_IOPadOut16mA")
INPUT_PADS = ("sg13g2_IOPadIn",)
CORE_RECEIVERS = ("sg13g2_buf_1",)
ROLES = {
    "out": (("core driver", CORE_DRIVERS), ("output pad", OUTPUT_PADS)),
    "in": (("input pad", INPUT_PADS), ("core receiver", CORE_RECEIVERS)),
    "core": (("core driver", CORE_DRIVERS), ("core receiver", CORE_RECEIVERS)),
}

# refuse any other pad ramp, because a slower ramp puts the input pad's switching point so far below 50% that the
# path delay can turn negative
PAD_RAMP = 0.12

ROUTE_KEYS = {
    "name": str,
    "kind": str,
    "driver": str,
    "end": str,
    "layer": str,
    "width": float,
    "length": float,
    "input_transition": float,
    "board_load": float,
    "pad_ramp": float,
}
ROUTE_REQUIRED = ("name", "kind", "driver", "end", "layer", "width", "length")
KIND_KEYS = {"out": ("input_transition", "board_load"), "in": ("pad_ramp",), "core": ("input_transition",)}
PAIR_KEYS = {"routes": list, "spacing": float, "length": float}
UNITS = {"width": "um", "length": "um", "spacing": "um", "input_transition": "ns", "board_load": "pF", "pad_ramp": "ns"}
TOP_KEYS = ("route", "pair")
HEADER = re.compile(r"^\s*(\[\[?)([\w\-. \"']+)\]\]?\s*(#.*)?$")


class RouteSetError(Exception):
    pass


@dataclass(frozen=True)
class Route:
    name: str
    kind: str
    driver: str
    end: str
    layer: str
    width: float
    length: float
    input_transition: float | None
    board_load: float | None
    pad_ramp: float | None


@dataclass(frozen=True)
class Pair:
    first: str
    second: str
    spacing: float
    length: float


@dataclass
class RouteSet:
    name: str
    source: str
    routes: dict[str, Route]
    pairs: list[Pair]

    def neighbours(self, route: str) -> list[tuple[str, Pair]]:
        if route not in self.routes:
            raise RouteSetError(f"{self.source}: no route {route!r}")
        found = []
        for pair in self.pairs:
            if pair.first == route:
                found.append((pair.second, pair))
            elif pair.second == route:
                found.append((pair.first, pair))
        return found


def bare(key: str) -> str:
    return key.strip().strip("\"'")


class Lines:
    # find each key again in the text by its table header, because tomllib gives no positions
    def __init__(self, text: str):
        self.lines = text.splitlines()
        self.headers = []
        for number, line in enumerate(self.lines, start=1):
            match = HEADER.match(line)
            if match:
                name = ".".join(bare(part) for part in match.group(2).split("."))
                self.headers.append((number, name, match.group(1) == "[["))

    def key_in(self, key: str, first: int, last: int) -> int | None:
        pattern = re.compile(rf"^\s*[\"']?{re.escape(key)}[\"']?\s*[=.]")
        for number in range(first, min(last, len(self.lines)) + 1):
            if pattern.match(self.lines[number - 1]):
                return number
        return None

    def top(self, key: str) -> int | None:
        first_header = self.headers[0][0] if self.headers else len(self.lines) + 1
        number = self.key_in(key, 1, first_header - 1)
        if number:
            return number
        for number, name, _ in self.headers:
            if name == key or name.startswith(key + "."):
                return number
        return None

    def arrays(self, kind: str) -> list[int]:
        return [number for number, name, array in self.headers if name == kind and array]

    def table(self, kind: str, index: int) -> int | None:
        numbers = self.arrays(kind)
        if index < len(numbers):
            return numbers[index]
        return self.top(kind)

    def key(self, kind: str, index: int, key: str) -> int | None:
        numbers = self.arrays(kind)
        if index >= len(numbers):
            return self.top(kind)
        start = numbers[index]
        following = [number for number, _, _ in self.headers if number > start]
        end = following[0] - 1 if following else len(self.lines)
        number = self.key_in(key, start + 1, end)
        if number:
            return number

        # look in the entry's sub-tables
        stop = numbers[index + 1] if index + 1 < len(numbers) else len(self.lines) + 1
        for number, name, _ in self.headers:
            if start < number < stop and (name == f"{kind}.{key}" or name.startswith(f"{kind}.{key}.")):
                return number
        return start


class Reader:
    def __init__(self, path: Path, text: str, stack: Stack):
        self.path = path
        self.lines = Lines(text)
        self.stack = stack

    def fail(self, line: int | None, message: str):
        where = f"{self.path}:{line}" if line else str(self.path)
        raise RouteSetError(f"{where}: {message}")

    def entries(self, data: dict, kind: str) -> list[dict]:
        entries = data.get(kind, [])
        if not isinstance(entries, list):
            self.fail(self.lines.top(kind), f"{kind} must be an array of [[{kind}]] tables, not {type_name(entries)}")
        for index, entry in enumerate(entries):
            if not isinstance(entry, dict):
                self.fail(
                    self.lines.table(kind, index),
                    f"{kind} entry {index + 1} must be a [[{kind}]] table, not {type_name(entry)}",
                )
        return entries

    def check_keys(self, kind: str, index: int, where: str, entry: dict, known: dict[str, type]):
        # check names and types
        for key, value in entry.items():
            line = self.lines.key(kind, index, key)
            if key not in known:
                self.fail(line, f"{where}: unknown key {key!r} (known: {', '.join(known)})")
            if known[key] is float:
                if isinstance(value, bool) or not isinstance(value, (int, float)):
                    self.fail(line, f"{where}: {key} = {value!r} is {type_name(value)}, not a number")
                if not math.isfinite(value):
                    self.fail(line, f"{where}: {key} = {value!r} is not a finite number")
            elif not isinstance(value, known[key]):
                expected = "a string" if known[key] is str else "an array"
                self.fail(line, f"{where}: {key} = {value!r} is {type_name(value)}, not {expected}")

    def positive(self, kind: str, index: int, where: str, entry: dict, key: str):
        if key in entry and not entry[key] > 0:
            self.fail(self.lines.key(kind, index, key), f"{where}: {key} = {entry[key]:g} {UNITS[key]} is not positive")

    def check_cell(self, index: int, where: str, key: str, name: str, kind: str, role: str, names: tuple[str, ...]):
        line = self.lines.key("route", index, key)
        if not in_kit(name):
            self.fail(line, f"{where}: {key} = {name!r} is not a cell of the {KIT} kit")
        if name not in names:
            self.fail(line, f"{where}: {key} = {name!r} is no {role}; {kind} routes take {', '.join(names)}")

    def route(self, index: int, entry: dict, routes: dict[str, Route]) -> Route:
        where = f"route {entry['name']!r}" if isinstance(entry.get("name"), str) else f"route {index + 1}"
        header = self.lines.table("route", index)
        self.check_keys("route", index, where, entry, ROUTE_KEYS)

        # check the kind's keys
        for key in ROUTE_REQUIRED:
            if key not in entry:
                self.fail(header, f"{where}: no key {key!r}")
        kind = entry["kind"]
        if kind not in KIND_KEYS:
            self.fail(self.lines.key("route", index, "kind"), f"{where}: kind = {kind!r} is not out, in or core")
        for key in KIND_KEYS[kind]:
            if key not in entry:
                self.fail(header, f"{where}: {kind} routes need the key {key!r}")
        for key in entry:
            if key not in ROUTE_REQUIRED and key not in KIND_KEYS[kind]:
                self.fail(self.lines.key("route", index, key), f"{where}: {key} does not apply to {kind} routes")

        # check the name
        name = entry["name"]
        if not name.strip():
            self.fail(self.lines.key("route", index, "name"), f"{where}: name is empty")
        if name in routes:
            self.fail(self.lines.key("route", index, "name"), f"{where}: name {name!r} is given twice")

        # check the cells
        (driver_role, drivers), (end_role, ends) = ROLES[kind]
        self.check_cell(index, where, "driver", entry["driver"], kind, driver_role, drivers)
        self.check_cell(index, where, "end", entry["end"], kind, end_role, ends)

        # check layer and numbers
        try:
            conductor = self.stack.conductor(entry["layer"])
        except StackError as error:
            self.fail(self.lines.key("route", index, "layer"), f"{where}: layer: {error}")
        for key in ("width", "length", "input_transition", "board_load"):
            self.positive("route", index, where, entry, key)
        if entry["width"] < conductor.min_width:
            self.fail(
                self.lines.key("route", index, "width"),
                f"{where}: width = {entry['width']:g} um is below the {conductor.name} minimum "
                f"of {conductor.min_width:g} um",
            )
        if "pad_ramp" in entry and entry["pad_ramp"] != PAD_RAMP:
            self.fail(
                self.lines.key("route", index, "pad_ramp"),
                f"{where}: pad_ramp = {entry['pad_ramp']:g} ns is not {PAD_RAMP:g} ns, the first point of the kit's "
                "I/O grid; a slower pad ramp can make the path delay negative",
            )

        return Route(
            name=name,
            kind=kind,
            driver=entry["driver"],
            end=entry["end"],
            layer=entry["layer"],
            width=float(entry["width"]),
            length=float(entry["length"]),
            input_transition=number_or_none(entry, "input_transition"),
            board_load=number_or_none(entry, "board_load"),
            pad_ramp=number_or_none(entry, "pad_ramp"),
        )

    def pair(self, index: int, entry: dict, routes: dict[str, Route], pairs: list[Pair]) -> Pair:
        where = f"pair {index + 1}"
        self.check_keys("pair", index, where, entry, PAIR_KEYS)
        for key in PAIR_KEYS:
            if key not in entry:
                self.fail(self.lines.table("pair", index), f"{where}: no key {key!r}")

        # check the two routes
        names = entry["routes"]
        routes_line = self.lines.key("pair", index, "routes")
        if len(names) != 2 or not all(isinstance(name, str) for name in names):
            self.fail(routes_line, f"{where}: routes = {names!r} must name two routes")
        first, second = names
        where = f"pair {index + 1} ({first}, {second})"
        if first == second:
            self.fail(routes_line, f"{where}: routes pairs {first!r} with itself")
        for name in names:
            if name not in routes:
                self.fail(routes_line, f"{where}: routes names {name!r}, which is no route of the set")
        if routes[first].layer != routes[second].layer:
            self.fail(
                routes_line,
                f"{where}: routes lie on two layers ({routes[first].layer} and {routes[second].layer})",
            )
        for number, earlier in enumerate(pairs, start=1):
            if {earlier.first, earlier.second} == {first, second}:
                self.fail(routes_line, f"{where}: routes pair the same two routes as pair {number}")
        for name in names:
            numbers = [str(number) for number, earlier in enumerate(pairs, start=1) if name in (earlier.first, earlier.second)]
            if len(numbers) >= 2:
                after = " and ".join(numbers)
                self.fail(routes_line, f"{where}: routes gives {name!r} a third pair, after pairs {after}")

        # check spacing and length
        self.positive("pair", index, where, entry, "spacing")
        self.positive("pair", index, where, entry, "length")
        conductor = self.stack.conductor(routes[first].layer)
        if entry["spacing"] < conductor.min_spacing:
            self.fail(
                self.lines.key("pair", index, "spacing"),
                f"{where}: spacing = {entry['spacing']:g} um is below the {conductor.name} minimum "
                f"of {conductor.min_spacing:g} um",
            )
        for name in names:
            if entry["length"] > routes[name].length:
                self.fail(
                    self.lines.key("pair", index, "length"),
                    f"{where}: length = {entry['length']:g} um is longer than route {name!r} "
                    f"({routes[name].length:g} um)",
                )

        return Pair(first, second, float(entry["spacing"]), float(entry["length"]))

    def read(self, data: dict) -> tuple[dict[str, Route], list[Pair]]:
        for key in data:
            if key not in TOP_KEYS:
                self.fail(self.lines.top(key), f"unknown key {key!r} (known: route, pair)")
        route_entries = self.entries(data, "route")
        pair_entries = self.entries(data, "pair")
        if not route_entries:
            self.fail(None, "no [[route]] table")

        # read the routes
        routes = {}
        for index, entry in enumerate(route_entries):
            route = self.route(index, entry, routes)
            routes[route.name] = route

        # read the pairs
        pairs = []
        for index, entry in enumerate(pair_entries):
            pairs.append(self.pair(index, entry, routes, pairs))
        return routes, pairs


def type_name(value) -> str:
    if isinstance(value, bool):
        return "a boolean"
    if isinstance(value, str):
        return "a string"
    if isinstance(value, (int, float)):
        return "a number"
    if isinstance(value, list):
        return "an array"
    if isinstance(value, dict):
        return "a table"
    return f"a {type(value).__name__}"


def number_or_none(entry: dict, key: str) -> float | None:
    return float(entry[key]) if key in entry else None


def in_kit(name: str) -> bool:
    try:
        library = cells.library_of(name)
    except cells.CellError:
        return False
    kit_library = kit.read_kit_liberty(kit.kit_liberty(KIT, library, TYP))
    return any(cell.name == name for cell in kit_library.children("cell"))


def read(path, stack: Stack) -> RouteSet:
    path = Path(path)
    if not path.is_file():
        raise RouteSetError(f"{path}: no such route set file")
    try:
        text = path.read_text(encoding="utf-8")
    except UnicodeDecodeError as error:
        raise RouteSetError(f"{path}: not UTF-8 text ({error.reason} at byte {error.start})") from None
    if text.startswith("\ufeff"):
        raise RouteSetError(f"{path}: the file starts with a UTF-8 byte-order mark, which the TOML reader refuses; save it without one")
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RouteSetError(f"{path}: {error}") from None
    routes, pairs = Reader(path, text, stack).read(data)
    return RouteSet(path.stem, str(path), routes, pairs)
