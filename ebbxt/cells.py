import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from ebbxt import kit
from ebbxt.kit import Corner


class CellError(Exception):
    pass


@dataclass(frozen=True)
class Arc:
    related_pin: str
    pin: str
    sense: str
    sides: tuple[tuple[str, int], ...] = ()


@dataclass(frozen=True)
class Cell:
    name: str
    library: str
    ports: tuple[str, ...]
    inputs: tuple[str, ...]
    output: str
    function: str
    area: float
    arcs: tuple[Arc, ...]
    supplies: dict[str, str] = field(default_factory=dict, compare=False)
    grounds: frozenset[str] = frozenset()
    pg_pins: tuple[tuple[str, str, str], ...] = ()
    pin_supplies: dict[str, tuple[str, str]] = field(default_factory=dict, compare=False)
    pads: tuple[str, ...] = ()
    pad_cell: bool = False

    def rails(self, pin: str) -> tuple[str, str]:
        if pin in self.pin_supplies:
            return tuple(self.supplies[port] for port in self.pin_supplies[pin])
        return ("vdd", "vss")

    def swing(self, pin: str, corner: Corner) -> float:
        power, ground = self.rails(pin)
        return kit.supply_voltage(corner, power, False) - kit.supply_voltage(corner, ground, True)

    def arc_from(self, pin: str) -> Arc:
        for arc in self.arcs:
            if arc.related_pin == pin:
                return arc
        raise CellError(f"cell {self.name} has no arc from {pin}")

    def supply_sources(self, corner: Corner) -> list[str]:
        lines = []
        for name in sorted(set(self.supplies.values())):
            voltage = kit.supply_voltage(corner, name, name in self.grounds)
            lines.append(f"V{name} {name} 0 {voltage:g}")
        return lines


FUNCTION_TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z_0-9]*|[01]|[!'()*&+|^])")


def evaluate(function: str, values: dict[str, int]) -> int:
    # tokenise the function
    tokens = []
    position = 0
    text = function.strip()
    while position < len(text):
        match = FUNCTION_TOKEN.match(text, position)
        if not match:
            raise CellError(f"cannot read function {function!r} at {text[position:]!r}")
        tokens.append(match.group(1))
        position = match.end()

    # evaluate by recursive descent
    index = 0

    def peek():
        return tokens[index] if index < len(tokens) else None

    def take():
        nonlocal index
        index += 1
        return tokens[index - 1]

    def primary():
        token = peek()
        if token is None:
            raise CellError(f"function {function!r} ends early")
        take()
        if token == "!":
            value = 1 - primary()
        elif token == "(":
            value = expression()
            if peek() != ")":
                raise CellError(f"function {function!r} has an unclosed parenthesis")
            take()
        elif token in ("0", "1"):
            value = int(token)
        elif token in values:
            value = values[token]
        else:
            raise CellError(f"function {function!r} names unknown pin {token!r}")
        while peek() == "'":
            take()
            value = 1 - value
        return value

    def conjunction():
        value = primary()
        while peek() is not None and peek() not in (")", "+", "|", "^"):
            if peek() in ("*", "&"):
                take()
            value &= primary()
        return value

    def exclusive():
        value = conjunction()
        while peek() == "^":
            take()
            value ^= conjunction()
        return value

    def expression():
        value = exclusive()
        while peek() in ("+", "|"):
            take()
            value |= exclusive()
        return value

    result = expression()
    if peek() is not None:
        raise CellError(f"function {function!r} has text left over at {peek()!r}")
    return result


def arc_sense(function: str, inputs: tuple[str, ...], pin: str) -> str:
    others = [name for name in inputs if name != pin]
    rising = falling = False
    for state in range(2 ** len(others)):
        values = {name: (state >> i) & 1 for i, name in enumerate(others)}
        low = evaluate(function, {**values, pin: 0})
        high = evaluate(function, {**values, pin: 1})
        rising |= high > low
        falling |= high < low
    if rising and falling:
        return "non_unate"
    if rising:
        return "positive_unate"
    if falling:
        return "negative_unate"
    raise CellError(f"function {function!r} does not depend on pin {pin}")


def side_levels(function: str, inputs: tuple[str, ...], pin: str) -> dict[str, int]:
    # the one state of the other inputs in which the output follows the pin
    others = [name for name in inputs if name != pin]
    states = []
    for state in range(2 ** len(others)):
        values = {name: (state >> i) & 1 for i, name in enumerate(others)}
        if evaluate(function, {**values, pin: 0}) != evaluate(function, {**values, pin: 1}):
            states.append(values)
    if not states:
        raise CellError(f"function {function!r} does not depend on pin {pin}")
    if len(states) > 1:
        listed = ", ".join(" ".join(f"{name}={level}" for name, level in state.items()) for state in states)
        raise CellError(
            f"function {function!r} gives pin {pin} no single non-controlling level of its side inputs: "
            f"the output follows {pin} at {listed}"
        )
    return states[0]


def subckt_ports(netlist: Path, name: str) -> tuple[str, ...]:
    pattern = re.compile(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", re.I | re.M)
    match = pattern.search(netlist.read_text())
    if not match:
        raise CellError(f"cell {name} has no subcircuit in {netlist}")
    return tuple(match.group(1).split())


@lru_cache(maxsize=None)
def lef_sizes(path: Path) -> dict[str, float]:
    sizes = {}
    macro = None
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "MACRO":
            macro = words[1]
        elif macro and len(words) >= 4 and words[0] == "SIZE" and words[2] == "BY":
            sizes[macro] = float(words[1]) * float(words[3].rstrip(";"))
            macro = None
    return sizes


LEF = {
    "sg13g2_stdcell": "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
    "sg13g2_io": "libs.ref/sg13g2_io/lef/sg13g2_io.lef",
}
# know the core supply ports by name, because the kit's standard cells state no pg_pin
CORE_SUPPLIES = {"VDD": ("vdd", "primary_power"), "VSS": ("vss", "primary_ground")}


def library_of(name: str) -> str:
    if name.startswith("sg13g2_IOPad"):
        return "sg13g2_io"
    if name.startswith("sg13g2_"):
        return "sg13g2_stdcell"
    raise CellError(f"cell {name} belongs to no kit library that ebbxt knows")


def describe(kit_name: str, name: str, corner: Corner) -> Cell:
    # pins and arcs
    library = library_of(name)
    kit_library = kit.read_kit_liberty(kit.kit_liberty(kit_name, library, corner))
    try:
        kit_cell = kit_library.child("cell", name)
    except Exception:
        raise CellError(f"cell {name} is not in the kit's {library} Liberty") from None
    inputs, outputs = [], []
    for pin in kit_cell.children("pin"):
        direction = pin.attributes.get("direction")
        if direction == "input":
            inputs.append(pin.name)
        elif direction == "output":
            outputs.append(pin)
        else:
            raise CellError(f"cell {name}: pin {pin.name} is {direction}; ebbxt handles inputs and outputs only")
    if len(outputs) != 1 or "function" not in outputs[0].attributes:
        raise CellError(f"cell {name}: ebbxt handles one output pin with a function")
    output = outputs[0]
    function = output.attributes["function"]
    arcs = []
    for pin in inputs:
        sense = arc_sense(function, tuple(inputs), pin)
        if sense == "non_unate":
            raise CellError(f"cell {name}: arc {pin} to {output.name} is not unate")
        try:
            sides = side_levels(function, tuple(inputs), pin)
        except CellError as error:
            raise CellError(f"cell {name}: {error}") from None
        arcs.append(Arc(pin, output.name, sense, tuple(sides.items())))

    # area and subcircuit ports
    lef_path = kit.root(kit_name) / LEF[library]
    sizes = lef_sizes(lef_path)
    if name not in sizes:
        raise CellError(f"cell {name} has no SIZE in {lef_path}")
    ports = subckt_ports(kit.netlist(kit_name, library), name)
    for pin in [*inputs, output.name]:
        if pin not in ports:
            raise CellError(f"cell {name}: pin {pin} is not a port of its subcircuit")

    # supplies and pad pins
    supplies, grounds = supply_ports(kit_cell, ports, [*inputs, output.name])
    pg_pins = tuple(
        (pin.name, pin.attributes["pg_type"], supplies[pin.name]) for pin in kit_cell.children("pg_pin")
    )
    pin_supplies = {}
    pads = []
    for pin in kit_cell.children("pin"):
        power = pin.attributes.get("related_power_pin")
        ground = pin.attributes.get("related_ground_pin")
        if power or ground:
            if power not in supplies or ground not in supplies:
                raise CellError(f"cell {name}: pin {pin.name} names supplies {power} and {ground}, not both pg pins")
            pin_supplies[pin.name] = (power, ground)
        if pin.attributes.get("is_pad") == "true":
            pads.append(pin.name)
    return Cell(
        name,
        library,
        ports,
        tuple(inputs),
        output.name,
        function,
        round(sizes[name], 6),
        tuple(arcs),
        supplies,
        frozenset(grounds),
        pg_pins,
        pin_supplies,
        tuple(pads),
        kit_cell.attributes.get("pad_cell") == "true",
    )


def supply_ports(kit_cell, ports, signals) -> tuple[dict[str, str], set[str]]:
    pg_pins = kit_cell.children("pg_pin")
    if pg_pins:
        entries = {
            pin.name: (pin.attributes.get("voltage_name", pin.name), pin.attributes.get("pg_type", "")) for pin in pg_pins
        }
    else:
        entries = {port: CORE_SUPPLIES[port] for port in ports if port in CORE_SUPPLIES}
    supplies, grounds = {}, set()
    for port, (voltage, kind) in entries.items():
        if kind not in ("primary_power", "primary_ground"):
            raise CellError(f"cell {kit_cell.name}: supply pin {port} has pg_type {kind!r}")
        supplies[port] = voltage
        if kind == "primary_ground":
            grounds.add(voltage)
    unknown = [port for port in ports if port not in supplies and port not in signals]
    if unknown:
        raise CellError(f"cell {kit_cell.name}: ports {unknown} are neither pins nor supplies")
    return supplies, grounds


def kit_grid(kit_name: str, cell: Cell, corner: Corner) -> tuple[list[float], list[float]]:
    kit_library = kit.read_kit_liberty(kit.kit_liberty(kit_name, cell.library, corner))
    pin = kit_library.child("cell", cell.name).child("pin", cell.output)
    for timing in pin.children("timing"):
        for table in timing.groups:
            if table.kind == "cell_rise":
                return table.floats("index_1"), table.floats("index_2")
    raise CellError(f"cell {cell.name}: the kit Liberty at {corner.name} has no cell_rise table")
