import re
from pathlib import Path

from ebbxt import kit

DIODE_LIBRARY = "libs.tech/ngspice/models/diodes.lib"
JUNCTION_DIODES = {"dantenna": "ebbxt_dantenna_cj", "dpantenna": "ebbxt_dpantenna_cj"}
MODEL_SUFFIX = "_cj"
TRANSIT_TIME = re.compile(r"\s*\btt\s*=\s*[^\s)]+", re.I)
MODEL_CARD = re.compile(r"^\.model\s+(\S+)\s+d\s*\((.*)\)\s*$", re.I | re.M)


class NetlistError(Exception):
    pass


def logical_lines(text: str) -> list[str]:
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def subcircuits(text: str, source: str) -> dict[str, list[str]]:
    blocks, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{source}: subcircuit {current} is not closed before {words[1]}")
            current = words[1]
            blocks[current] = [line]
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{source}: .ends without a subcircuit")
            blocks[current].append(line)
            current = None
        elif current is not None:
            blocks[current].append(line)
    if current is not None:
        raise NetlistError(f"{source}: subcircuit {current} is not closed")
    return blocks


def instance_target(line: str) -> str | None:
    words = line.split()
    if not words or words[0][0].lower() != "x":
        return None
    names = [word for word in words[1:] if "=" not in word]
    return names[-1] if names else None


def hierarchy(blocks: dict[str, list[str]], top: str) -> list[str]:
    # children before their parents
    order = []

    def visit(name, path):
        if name in order:
            return
        if name in path:
            raise NetlistError(f"subcircuit {name} instantiates itself")
        for line in blocks[name][1:]:
            target = instance_target(line)
            if target in blocks:
                visit(target, path + [name])
        order.append(name)

    if top not in blocks:
        raise NetlistError(f"cell {top} has no subcircuit")
    visit(top, [])
    return order


def junction_models(diode_text: str, source: str) -> tuple[list[str], list[str]]:
    blocks = subcircuits(diode_text, source)
    cards = {name.lower(): body for name, body in MODEL_CARD.findall(diode_text)}
    definitions, models = [], []
    for kit_name, own_name in JUNCTION_DIODES.items():
        if kit_name not in blocks:
            raise NetlistError(f"{source}: no subcircuit {kit_name}")
        body = blocks[kit_name]
        definitions.append(re.sub(rf"^\.subckt\s+{kit_name}\b", f".subckt {own_name}", body[0], flags=re.I))
        for line in body[1:-1]:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words and words[0][0].lower() == "d":
                model = words[3].lower()
                if model not in cards:
                    raise NetlistError(f"{source}: diode {kit_name} uses model {model}, which has no card")
                # drop the transit time, which together with the series resistance and soft breakdown
                # stops ngspice 45 transients near zero bias
                parameters = TRANSIT_TIME.sub("", cards[model]).strip()
                models.append(f".model {model}{MODEL_SUFFIX} d ({parameters})")
                words[3] = model + MODEL_SUFFIX
                line = " ".join(words)
            definitions.append(line)
        definitions.append(f".ends {own_name}")
    return definitions, models


def junction_netlist(kit_name: str, cell: str | tuple[str, ...], library: str) -> str:
    # read netlist and diodes
    names = (cell,) if isinstance(cell, str) else tuple(cell)
    netlist_path = kit.netlist(kit_name, library)
    diode_path = kit.root(kit_name) / DIODE_LIBRARY
    if not diode_path.is_file():
        raise NetlistError(f"diode models {diode_path} are missing")
    blocks = subcircuits(netlist_path.read_text(), str(netlist_path))
    definitions, models = junction_models(diode_path.read_text(), str(diode_path))

    # header and diode cards
    lines = [
        f"* {', '.join(names)} with the kit's antenna and pad diodes as junction capacitance",
        f"* written by ebbxt from {library} and the diode cards of the kit, without their transit time",
        *models,
        *definitions,
    ]

    # each subcircuit once
    written = []
    for top in names:
        replaced = 0
        for name in hierarchy(blocks, top):
            for line in blocks[name]:
                if instance_target(line) in JUNCTION_DIODES:
                    replaced += 1
            if name in written:
                continue
            written.append(name)
            for line in blocks[name]:
                target = instance_target(line)
                if target in JUNCTION_DIODES:
                    words = line.split()
                    words[words.index(target)] = JUNCTION_DIODES[target]
                    line = " ".join(words)
                lines.append(line)
        if replaced == 0:
            raise NetlistError(f"cell {top} holds no dantenna or dpantenna diode to replace")
    return "\n".join(lines) + "\n"


def write(kit_name: str, cell: str | tuple[str, ...], library: str, path: Path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(junction_netlist(kit_name, cell, library))
    return path
