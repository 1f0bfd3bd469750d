import re
from dataclasses import dataclass
from pathlib import Path

from ebbxt import kit

ITF = "libs.tech/parasitics/itf/sg13g2_typ.itf"
ROUTING_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
ENTRY = re.compile(r"^(DIELECTRIC|CONDUCTOR|VIA)\s+(\S+)\s*\{([^}]*)\}\s*$")
FIELD = re.compile(r"(\w+)\s*=\s*(\S+)")


class StackError(Exception):
    pass


@dataclass(frozen=True)
class Dielectric:
    name: str
    thickness: float
    permittivity: float


@dataclass(frozen=True)
class Conductor:
    name: str
    thickness: float
    min_width: float
    min_spacing: float
    sheet_resistance: float


@dataclass
class Stack:
    source: str
    # top to bottom
    layers: list[Dielectric | Conductor]

    @property
    def conductors(self) -> dict[str, Conductor]:
        return {layer.name: layer for layer in self.layers if isinstance(layer, Conductor)}

    def conductor(self, name: str) -> Conductor:
        if name not in self.conductors or name not in ROUTING_LAYERS:
            known = ", ".join(layer for layer in ROUTING_LAYERS if layer in self.conductors)
            raise StackError(f"{self.source}: {name!r} is not a routing layer (known: {known})")
        return self.conductors[name]

    def neighbours(self, name: str) -> tuple[list[Dielectric], list[Dielectric], str | None, str | None]:
        # dielectrics to the next conductors
        self.conductor(name)
        index = next(i for i, layer in enumerate(self.layers) if layer.name == name)
        above, below = [], []
        upper = lower = None
        for layer in reversed(self.layers[:index]):
            if isinstance(layer, Conductor):
                upper = layer.name
                break
            above.append(layer)
        for layer in self.layers[index + 1 :]:
            if isinstance(layer, Conductor):
                lower = layer.name
                break
            below.append(layer)
        return above, below, upper, lower


def number(fields: dict[str, str], key: str, where: str) -> float:
    if key not in fields:
        raise StackError(f"{where}: no {key}")
    try:
        value = float(fields[key])
    except ValueError:
        raise StackError(f"{where}: {key} = {fields[key]!r} is not a number") from None
    if not value > 0:
        raise StackError(f"{where}: {key} = {value:g} is not positive")
    return value


def parse(text: str, source: str) -> Stack:
    layers = []
    for line_number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("$") or stripped.startswith("TECHNOLOGY"):
            continue
        match = ENTRY.match(stripped)
        if not match:
            raise StackError(f"{source}:{line_number}: cannot read {stripped[:60]!r}")
        kind, name, body = match.groups()
        fields = dict(FIELD.findall(body))
        where = f"{source}:{line_number}: {kind.lower()} {name}"
        if kind == "DIELECTRIC":
            layers.append(Dielectric(name, number(fields, "THICKNESS", where), number(fields, "ER", where)))
        elif kind == "CONDUCTOR":
            layers.append(
                Conductor(
                    name,
                    number(fields, "THICKNESS", where),
                    number(fields, "WMIN", where),
                    number(fields, "SMIN", where),
                    number(fields, "RPSQ", where),
                )
            )
    missing = [name for name in ROUTING_LAYERS if name not in {layer.name for layer in layers}]
    if missing:
        raise StackError(f"{source}: no conductor {', '.join(missing)}")
    return Stack(source, layers)


def read(path) -> Stack:
    path = Path(path)
    if not path.is_file():
        raise StackError(f"{path}: no such ITF file")
    return parse(path.read_text(), str(path))


def kit_stack(kit_name: str) -> Stack:
    return read(kit.root(kit_name) / ITF)
