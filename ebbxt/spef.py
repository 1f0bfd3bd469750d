import re
from dataclasses import dataclass, field
from pathlib import Path

# the factors at which each coupling capacitor is grounded on both of its nets
FACTORS = (0, 1, 2)
UNITS = {"C_UNIT": {"FF": 1.0, "PF": 1e3}, "R_UNIT": {"OHM": 1.0, "KOHM": 1e3}, "T_UNIT": {"NS": 1.0, "PS": 1e-3}}
HEADER_KEYS = ("SPEF", "DESIGN", "DATE", "VENDOR", "PROGRAM", "VERSION", "DESIGN_FLOW", "DIVIDER", "DELIMITER",
               "BUS_DELIMITER", "T_UNIT", "C_UNIT", "R_UNIT", "L_UNIT")


class SpefError(Exception):
    pass


@dataclass
class Capacitor:
    node: str
    value_ff: float
    # the neighbour whose coupling this capacitor grounds, None for the route's own ground capacitance
    neighbour: str | None


@dataclass
class Net:
    name: str
    total_ff: float
    connections: dict[str, str] = field(default_factory=dict)
    capacitors: list[Capacitor] = field(default_factory=list)
    resistors: list[tuple[str, str, float]] = field(default_factory=list)


def file_name(route_set: str, factor: int) -> str:
    return f"{route_set}.cc{factor}.spef"


def net_lines(index: int, route: dict, factor: int) -> list[str]:
    near = f"{route['name']}_drv:{route['driver']['pin']}"
    far = f"{route['name']}_end:{route['end']['pin']}"
    grounded = [(other, factor * value) for other, value in route["coupling_ff"].items()]
    total = route["ground_ff"] + sum(value for _, value in grounded)
    lines = [
        f"*D_NET *{index} {total:.6g}",
        "*CONN",
        f"*I {near} O *D {route['driver']['cell']}",
        f"*I {far} I *D {route['end']['cell']}",
        "*CAP",
        f"1 {far} {route['ground_ff']:.6g}",
    ]
    lines += [f"{number} {far} {value:.6g} // {other} at {factor} x" for number, (other, value) in enumerate(grounded, start=2)]
    lines += ["*RES", f"1 {near} {far} {route['resistance_ohm']:.6g}", "*END", ""]
    return lines


def text(network: dict, factor: int) -> str:
    # every capacitance of a route at its end pin, as in the route network
    name = network["route_set"]
    lines = [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{name}"',
        '*DATE "not recorded"',
        '*VENDOR "ebbxt"',
        '*PROGRAM "ebbxt routes"',
        '*VERSION "0.1.0"',
        '*DESIGN_FLOW "PIN_CAP NONE" "NAME_SCOPE LOCAL"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 NS",
        "*C_UNIT 1 FF",
        "*R_UNIT 1 OHM",
        "*L_UNIT 1 HENRY",
        "",
        f"// {network['corner']} corner, each coupling capacitor grounded on both nets at {factor} times its value",
        "",
        "*NAME_MAP",
    ]
    routes = network["routes"]
    lines += [f"*{index} {route['name']}" for index, route in enumerate(routes, start=1)]
    lines.append("")
    for index, route in enumerate(routes, start=1):
        lines += net_lines(index, route, factor)
    return "\n".join(lines)


def write(network: dict, folder: Path) -> list[Path]:
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for factor in FACTORS:
        path = folder / file_name(network["route_set"], factor)
        path.write_text(text(network, factor))
        written.append(path)
    return written


def number(token: str, where: str) -> float:
    try:
        return float(token)
    except ValueError:
        raise SpefError(f"{where}: {token!r} is not a number") from None


def read(path: Path) -> dict[str, Net]:
    if not path.is_file():
        raise SpefError(f"{path}: no such file")
    try:
        content = path.read_text()
    except UnicodeDecodeError as error:
        raise SpefError(f"{path}: not text ({error})") from None

    # header and its units
    scale, header, names = {}, set(), {}
    nets, net, section = {}, None, None
    for number_, line in enumerate(content.splitlines(), start=1):
        where = f"{path}:{number_}"
        body, _, comment = line.partition("//")
        words = body.split()
        if not words:
            continue
        keyword = words[0]
        if keyword.lstrip("*") in HEADER_KEYS and net is None:
            key = keyword.lstrip("*")
            header.add(key)
            if key in UNITS:
                if len(words) != 3 or words[2].upper() not in UNITS[key]:
                    raise SpefError(f"{where}: unit line {line.strip()!r} is not one of {', '.join(UNITS[key])}")
                scale[key] = number(words[1], where) * UNITS[key][words[2].upper()]
            continue
        if keyword == "*NAME_MAP":
            section = "names"
            continue
        if section == "names" and re.fullmatch(r"\*\d+", keyword):
            if len(words) != 2:
                raise SpefError(f"{where}: name map line {line.strip()!r} is not an index and a name")
            names[keyword] = words[1]
            continue

        # nets and their sections
        if keyword == "*D_NET":
            if net is not None or len(words) != 3:
                raise SpefError(f"{where}: {line.strip()!r} opens a net inside another or lacks its total")
            if not {"C_UNIT", "R_UNIT"} <= set(scale):
                raise SpefError(f"{where}: a net comes before the header's capacitance and resistance units")
            name = names.get(words[1], words[1])
            net = Net(name, number(words[2], where) * scale["C_UNIT"])
            section = None
            continue
        if net is None:
            raise SpefError(f"{where}: {line.strip()!r} lies outside every net")
        if keyword in ("*CONN", "*CAP", "*RES"):
            section = keyword
        elif keyword == "*END":
            nets[net.name] = net
            net = None
        elif section == "*CONN" and keyword in ("*I", "*P"):
            if len(words) < 3:
                raise SpefError(f"{where}: connection {line.strip()!r} lacks its direction")
            net.connections[words[1]] = words[2]
        elif section == "*CAP" and len(words) == 3:
            label = comment.split()
            net.capacitors.append(Capacitor(words[1], number(words[2], where) * scale["C_UNIT"], label[0] if label else None))
        elif section == "*RES" and len(words) == 4:
            net.resistors.append((words[1], words[2], number(words[3], where) * scale["R_UNIT"]))
        else:
            raise SpefError(f"{where}: cannot read {line.strip()!r}")
    missing = [key for key in HEADER_KEYS if key not in header]
    if missing:
        raise SpefError(f"{path}: the header lacks {', '.join(missing)}")
    if net is not None:
        raise SpefError(f"{path}: net {net.name} has no *END")
    return nets
