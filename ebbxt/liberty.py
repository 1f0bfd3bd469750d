import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(Exception):
    pass


@dataclass
class Group:
    kind: str
    args: list[str]
    attributes: dict[str, str] = field(default_factory=dict)
    complex_attributes: dict[str, list[list[str]]] = field(default_factory=dict)
    quoted: set[str] = field(default_factory=set)
    groups: list["Group"] = field(default_factory=list)
    line: int = 0

    @property
    def name(self) -> str:
        return self.args[0] if self.args else ""

    def children(self, kind: str) -> list["Group"]:
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind: str, name: str) -> "Group":
        for group in self.groups:
            if group.kind == kind and group.name == name:
                return group
        raise LibertyError(f"{self.kind} ({self.name}) has no {kind} ({name})")

    def number(self, attribute: str) -> float:
        if attribute not in self.attributes:
            raise LibertyError(f"{self.kind} ({self.name}) has no attribute {attribute}")
        try:
            return float(self.attributes[attribute])
        except ValueError:
            raise LibertyError(
                f"{self.kind} ({self.name}): {attribute} is not a number: {self.attributes[attribute]!r}"
            ) from None

    def floats(self, attribute: str) -> list[float]:
        if attribute not in self.complex_attributes:
            raise LibertyError(f"{self.kind} ({self.name}) has no {attribute}")
        values = []
        for argument in self.complex_attributes[attribute][0]:
            for item in argument.split(","):
                item = item.strip()
                if item:
                    try:
                        values.append(float(item))
                    except ValueError:
                        raise LibertyError(
                            f"{self.kind} ({self.name}): {attribute} holds {item!r}"
                        ) from None
        return values


TOKEN = re.compile(
    r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+',
    re.S,
)


def tokens(text: str):
    line = 1
    for match in TOKEN.finditer(text):
        token = match.group()
        first = token[0]
        if first.isspace() or token.startswith("/*") or token.startswith("//") or token == "\\\n":
            line += token.count("\n")
            continue
        yield token, line
        line += token.count("\n")


def unquote(token: str) -> str:
    if len(token) >= 2 and token[0] == '"' and token[-1] == '"':
        return token[1:-1].replace("\\\n", "")
    return token


def parse(text: str, source: str = "<text>") -> Group:
    stream = list(tokens(text))
    position = 0

    def fail(message, at=None):
        index = min(position if at is None else at, len(stream) - 1)
        line = stream[index][1] if stream else 0
        raise LibertyError(f"{source}:{line}: {message}")

    def take(expected=None):
        nonlocal position
        if position >= len(stream):
            fail("unexpected end of file" + (f", expected {expected!r}" if expected else ""))
        token = stream[position][0]
        if expected is not None and token != expected:
            fail(f"expected {expected!r}, found {token!r}")
        position += 1
        return token

    def peek():
        return stream[position][0] if position < len(stream) else None

    def arguments():
        take("(")
        values, current = [], []
        while peek() != ")":
            token = take()
            if token == ",":
                values.append(" ".join(current))
                current = []
            else:
                current.append(unquote(token))
        take(")")
        if current or values:
            values.append(" ".join(current))
        return values

    def group_body(group):
        take("{")
        while peek() != "}":
            if peek() is None:
                fail(f"group {group.kind} ({group.name}) is not closed")
            name_line = stream[position][1]
            name = take()
            if name in "(){}:;,":
                fail(f"unexpected {name!r}")
            if peek() == ":":
                take(":")
                value = []
                if peek() is not None and peek().startswith('"'):
                    group.quoted.add(name)
                while peek() not in (";", "}", None):
                    value.append(unquote(take()))
                    # end a simple attribute with its line, so that one missing its semicolon does not run into the next
                    if peek() is not None and stream[position][1] != name_line and peek() != ";":
                        break
                if not value:
                    fail(f"attribute {name} has no value")
                if peek() == ";":
                    take(";")
                group.attributes[name] = " ".join(value)
            elif peek() == "(":
                values = arguments()
                if peek() == "{":
                    child = Group(name, values, line=name_line)
                    group_body(child)
                    group.groups.append(child)
                else:
                    if peek() == ";":
                        take(";")
                    group.complex_attributes.setdefault(name, []).append(values)
            else:
                fail(f"attribute {name} is followed by {peek()!r}")
        take("}")

    # read the library group
    kind = take()
    if kind != "library":
        fail(f"not a Liberty library: starts with {kind!r}", at=0)
    library = Group(kind, arguments(), line=stream[0][1])
    group_body(library)
    if position != len(stream):
        fail(f"text after the end of the library: {peek()!r}")
    return library


def read(path) -> Group:
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such Liberty file")
    return parse(path.read_text(), str(path))


@dataclass
class InputPin:
    name: str
    capacitance: float
    rise_capacitance: float
    fall_capacitance: float
    max_transition: float
    supplies: tuple[str, str] | None = None
    is_pad: bool = False


@dataclass
class SigmaTable:
    index_1: list[float]
    index_2: list[float]
    values: list[list[float]]


@dataclass
class TimingArc:
    related_pin: str
    sense: str
    index_1: list[float]
    index_2: list[float]
    tables: dict[str, list[list[float]]]
    sigmas: dict[str, SigmaTable] = field(default_factory=dict)


@dataclass
class CellView:
    name: str
    area: float
    inputs: list[InputPin]
    output: str
    function: str
    max_capacitance: float
    arcs: list[TimingArc]
    output_supplies: tuple[str, str] | None = None
    output_is_pad: bool = False
    pg_pins: tuple[tuple[str, str, str], ...] = ()
    pad_cell: bool = False


TABLE_NAMES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
SIGMA_NAMES = {
    "cell_rise": "ocv_sigma_cell_rise",
    "rise_transition": "ocv_sigma_rise_transition",
    "cell_fall": "ocv_sigma_cell_fall",
    "fall_transition": "ocv_sigma_fall_transition",
}
HEADER_GROUPS = ("operating_conditions", "input_voltage", "output_voltage")
DROPPED_ATTRIBUTES = ("comment", "date", "revision")


def number(value: float) -> str:
    if value != value or value in (float("inf"), float("-inf")):
        raise LibertyError(f"value {value} cannot be written")
    return f"{value:.6g}"


def numbers(values) -> str:
    return ", ".join(number(value) for value in values)


def attribute_line(group: Group, name: str, indent: str) -> str:
    value = group.attributes[name]
    if name in group.quoted:
        value = f'"{value}"'
    return f"{indent}{name} : {value};"


def header_lines(header: Group, indent: str = "  ") -> list[str]:
    lines = []
    for name in header.attributes:
        if name in DROPPED_ATTRIBUTES or name.startswith("default_wire_load"):
            continue
        lines.append(attribute_line(header, name, indent))
    for name, entries in header.complex_attributes.items():
        for arguments in entries:
            lines.append(f"{indent}{name} ({', '.join(arguments)});")
    for group in header.groups:
        if group.kind in HEADER_GROUPS:
            lines.append(f"{indent}{group.kind} ({', '.join(group.args)}) {{")
            lines += [attribute_line(group, name, indent + "  ") for name in group.attributes]
            lines.append(f"{indent}}}")
    return lines


def template_name(cell: CellView, arc: TimingArc) -> str:
    return f"delay_{cell.name}_{arc.related_pin}_{len(arc.index_1)}x{len(arc.index_2)}"


def sigma_template_name(cell: CellView, arc: TimingArc, table: SigmaTable) -> str:
    return f"sigma_{cell.name}_{arc.related_pin}_{len(table.index_1)}x{len(table.index_2)}"


def table_lines(name: str, template: str, arc: TimingArc, indent: str) -> list[str]:
    rows = arc.tables.get(name)
    if rows is None:
        raise LibertyError(f"arc from {arc.related_pin} has no {name} table")
    return grid_lines(name, template, arc.related_pin, arc.index_1, arc.index_2, rows, indent)


def sigma_lines(name: str, template: str, arc: TimingArc, indent: str) -> list[str]:
    table = arc.sigmas[name]
    if any(value < 0 for row in table.values for value in row):
        raise LibertyError(f"{name} sigma table from {arc.related_pin} holds a negative sigma")
    lines = grid_lines(SIGMA_NAMES[name], template, arc.related_pin, table.index_1, table.index_2, table.values, indent)
    return lines[:1] + [f"{indent}  sigma_type : early_and_late;"] + lines[1:]


def grid_lines(name: str, template: str, related_pin: str, index_1, index_2, rows, indent: str) -> list[str]:
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise LibertyError(f"{name} table from {related_pin} does not fill its {len(index_1)} x {len(index_2)} grid")
    lines = [
        f"{indent}{name} ({template}) {{",
        f'{indent}  index_1 ("{numbers(index_1)}");',
        f'{indent}  index_2 ("{numbers(index_2)}");',
        f"{indent}  values ( \\",
    ]
    for i, row in enumerate(rows):
        end = ", \\" if i < len(rows) - 1 else " \\"
        lines.append(f'{indent}    "{numbers(row)}"{end}')
    lines += [f"{indent}  );", f"{indent}}}"]
    return lines


def pin_supply_lines(supplies: tuple[str, str] | None, is_pad: bool) -> list[str]:
    lines = ["      is_pad : true;"] if is_pad else []
    if supplies is not None:
        lines += [f"      related_power_pin : {supplies[0]};", f"      related_ground_pin : {supplies[1]};"]
    return lines


def cell_lines(cell: CellView) -> list[str]:
    lines = [f"  cell ({cell.name}) {{"]
    if cell.pad_cell:
        lines.append("    pad_cell : true;")
    lines.append(f"    area : {number(cell.area)};")
    for name, kind, voltage in cell.pg_pins:
        lines += [
            f"    pg_pin ({name}) {{",
            f"      pg_type : {kind};",
            f"      voltage_name : {voltage};",
            "    }",
        ]
    for pin in cell.inputs:
        lines += [
            f"    pin ({pin.name}) {{",
            "      direction : input;",
            *pin_supply_lines(pin.supplies, pin.is_pad),
            f"      capacitance : {number(pin.capacitance)};",
            f"      rise_capacitance : {number(pin.rise_capacitance)};",
            f"      fall_capacitance : {number(pin.fall_capacitance)};",
            f"      max_transition : {number(pin.max_transition)};",
            "    }",
        ]
    lines += [
        f"    pin ({cell.output}) {{",
        "      direction : output;",
        *pin_supply_lines(cell.output_supplies, cell.output_is_pad),
        f'      function : "{cell.function}";',
        f"      max_capacitance : {number(cell.max_capacitance)};",
    ]
    for arc in cell.arcs:
        lines += [
            "      timing () {",
            f'        related_pin : "{arc.related_pin}";',
            f"        timing_sense : {arc.sense};",
            "        timing_type : combinational;",
        ]
        for name in TABLE_NAMES:
            lines += table_lines(name, template_name(cell, arc), arc, "        ")
        if arc.sigmas:
            missing = [name for name in TABLE_NAMES if name not in arc.sigmas]
            if missing:
                raise LibertyError(f"arc from {arc.related_pin} of {cell.name} has no sigma table for {', '.join(missing)}")
            for name in TABLE_NAMES:
                table = arc.sigmas[name]
                lines += sigma_lines(name, sigma_template_name(cell, arc, table), arc, "        ")
        lines.append("      }")
    lines += ["    }", "  }"]
    return lines


def library_text(name: str, header: Group, cells: list[CellView], comment: str) -> str:
    if not cells:
        raise LibertyError(f"library {name} would hold no cell")
    lines = [f"library ({name}) {{", f'  comment : "{comment}";']
    lines += header_lines(header)
    templates = {}
    for cell in cells:
        for arc in cell.arcs:
            templates[template_name(cell, arc)] = (arc.index_1, arc.index_2)
            for table in arc.sigmas.values():
                templates[sigma_template_name(cell, arc, table)] = (table.index_1, table.index_2)
    for name, (index_1, index_2) in templates.items():
        lines += [
            f"  lu_table_template ({name}) {{",
            "    variable_1 : input_net_transition;",
            "    variable_2 : total_output_net_capacitance;",
            f'    index_1 ("{numbers(index_1)}");',
            f'    index_2 ("{numbers(index_2)}");',
            "  }",
        ]
    for cell in cells:
        lines += cell_lines(cell)
    lines.append("}")
    return "\n".join(lines) + "\n"


def write(path, name: str, header: Group, cells: list[CellView], comment: str):
    text = library_text(name, header, cells, comment)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def table_rows(table: Group) -> list[list[float]]:
    if "values" not in table.complex_attributes:
        raise LibertyError(f"{table.kind} ({table.name}) has no values")
    rows = []
    for argument in table.complex_attributes["values"][0]:
        try:
            rows.append([float(item) for item in argument.split(",") if item.strip()])
        except ValueError:
            raise LibertyError(f"{table.kind} ({table.name}): values hold {argument!r}") from None
    return rows


def pin_supplies(pin: Group) -> tuple[str, str] | None:
    power, ground = pin.attributes.get("related_power_pin"), pin.attributes.get("related_ground_pin")
    return (power, ground) if power and ground else None


def cell_view(cell: Group) -> CellView:
    # a cell of a library that ebbxt wrote, read back into the view that writes it
    inputs, outputs = [], []
    for pin in cell.children("pin"):
        if pin.attributes.get("direction") == "input":
            inputs.append(InputPin(
                pin.name, pin.number("capacitance"), pin.number("rise_capacitance"), pin.number("fall_capacitance"),
                pin.number("max_transition"), pin_supplies(pin), pin.attributes.get("is_pad") == "true",
            ))
        elif pin.attributes.get("direction") == "output":
            outputs.append(pin)
    if len(outputs) != 1 or "function" not in outputs[0].attributes:
        raise LibertyError(f"cell ({cell.name}) has not one output pin with a function")
    output = outputs[0]
    arcs = []
    for timing in output.children("timing"):
        tables = {}
        for table in timing.groups:
            if table.kind in TABLE_NAMES:
                tables[table.kind] = (table.floats("index_1"), table.floats("index_2"), table_rows(table))
        missing = [name for name in TABLE_NAMES if name not in tables]
        if missing:
            raise LibertyError(f"cell ({cell.name}): the timing from {timing.attributes.get('related_pin')} has no {', '.join(missing)}")
        index_1, index_2, _ = tables["cell_rise"]
        if any(tables[name][:2] != (index_1, index_2) for name in TABLE_NAMES):
            raise LibertyError(f"cell ({cell.name}): the tables from {timing.attributes.get('related_pin')} differ in their indices")
        arcs.append(TimingArc(
            timing.attributes.get("related_pin", ""), timing.attributes.get("timing_sense", ""), index_1, index_2,
            {name: tables[name][2] for name in TABLE_NAMES},
        ))
    return CellView(
        cell.name, cell.number("area"), inputs, output.name, output.attributes["function"],
        output.number("max_capacitance"), arcs, pin_supplies(output), output.attributes.get("is_pad") == "true",
        tuple((pin.name, pin.attributes.get("pg_type", ""), pin.attributes.get("voltage_name", "")) for pin in cell.children("pg_pin")),
        cell.attributes.get("pad_cell") == "true",
    )
