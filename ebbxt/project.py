import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from ebbxt.kit import Corner

CONFIGURATION = "signoff/ebbxt.toml"
# the sub-threshold study corner, whose supply lies below every fitted threshold; the kit ships no Liberty there
STUDY = Corner("subvt", "tt", 0.3, 25.0)


class ProjectError(Exception):
    pass


@dataclass
class Project:
    root: Path
    kit: str
    corners: list[Corner]
    cells: list[str]
    spice_options: str
    arc_error_pct: float
    arc_error_ps: float
    reference_plain_pct: float
    netlists: dict[str, str] = field(default_factory=dict)

    def netlist(self, cell: str, corner: str) -> Path | None:
        pattern = self.netlists.get(cell)
        if pattern is None:
            return None
        return self.root / pattern.replace("{cell}", cell).replace("{corner}", corner)

    def corner(self, name: str) -> Corner:
        if name == STUDY.name:
            return STUDY
        for corner in self.corners:
            if corner.name == name:
                return corner
        known = ", ".join(corner.name for corner in self.corners)
        raise ProjectError(f"unknown corner {name!r}; the configuration has {known} and the study corner {STUDY.name}")

    def kit_corner(self, corner: Corner) -> Corner:
        # take the study corner's pins, arcs, thresholds and index points from the Liberty corner of its process and
        # temperature, because the kit ships no Liberty at its supply
        if corner != STUDY:
            return corner
        for candidate in self.corners:
            if (candidate.process, candidate.temp) == (STUDY.process, STUDY.temp):
                return candidate
        raise ProjectError(f"the study corner {STUDY.name} takes the kit's tables of a corner at {STUDY.process} and {STUDY.temp:g} C, and the configuration has none")


def load_toml(path: Path) -> dict:
    if not path.is_file():
        raise ProjectError(f"{path}: no such file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ProjectError(f"{path}: {error}") from None


def merged(root: Path, relative: str) -> dict:
    data = load_toml(root / relative)
    included = data.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        part = merged(root, name)
        # the including file wins
        for key, value in part.items():
            if isinstance(value, list) and isinstance(data.get(key), list):
                data[key] = data[key] + value
            elif isinstance(value, dict) and isinstance(data.get(key), dict):
                data[key] = {**value, **data[key]}
            else:
                data.setdefault(key, value)
    return data


def load(root=".") -> Project:
    root = Path(root).resolve()
    data = merged(root, CONFIGURATION)
    source = root / CONFIGURATION
    try:
        corners = [
            Corner(
                name=entry["name"],
                process=entry["process"],
                vdd=float(entry["vdd"]),
                temp=float(entry["temp"]),
                params=dict(entry.get("params", {})),
            )
            for entry in data["corner"]
        ]
        limits = data["limits"]
        netlists = {}
        for entry in data.get("cell", []):
            if "netlist" in entry:
                netlists[entry["name"]] = entry["netlist"]
        return Project(
            root=root,
            kit=data["kit"],
            corners=corners,
            cells=list(data["library"]["cells"]),
            spice_options=data.get("spice", {}).get("options", ""),
            arc_error_pct=float(limits["arc_error_pct"]),
            arc_error_ps=float(limits["arc_error_ps"]),
            reference_plain_pct=float(limits["reference_plain_pct"]),
            netlists=netlists,
        )
    except KeyError as error:
        raise ProjectError(f"{source} and its includes: missing key {error}") from None
