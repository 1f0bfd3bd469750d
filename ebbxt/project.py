import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from ebbxt.kit import Corner

CONFIGURATION = "signoff/ebbxt.toml"
# the sub-threshold study corner, whose supply lies below every fitted threshold; the kit ships no Liberty there
STUDY = Corner("subvt", "tt", 0.3, 25.0)
EXTRACTED_CONFIGURATION = "signoff/ebbxt_extracted.toml"
# where signoff extract writes, relative to the project root whatever the build folder
EXTRACTED_NETLIST = "build/extracted/{cell}.spice"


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
    name: str = "ebbxt"
    extracted: bool = False

    def netlist(self, cell: str, corner: str) -> Path | None:
        pattern = self.netlists.get(cell)
        if pattern is None and self.extracted:
            pattern = EXTRACTED_NETLIST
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


VARIABLE = re.compile(r"\$(\w+)")


def expanded(text: str, variables: dict, source: Path) -> str:
    def value(match):
        if match.group(1) not in variables:
            raise ProjectError(f"{source}: {text!r} names ${match.group(1)}, which [vars] does not set")
        return str(variables[match.group(1)])

    return VARIABLE.sub(value, text)


def merged(root: Path, relative: str, variables: dict | None = None) -> dict:
    # an include may name an entry of [vars], as the sign-off command allows, and -D sets it there
    data = load_toml(root / relative)
    variables = {**data.get("vars", {}), **(variables or {})}
    included = data.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        part = merged(root, expanded(name, variables, root / relative), variables)
        # the including file wins
        for key, value in part.items():
            if isinstance(value, list) and isinstance(data.get(key), list):
                data[key] = data[key] + value
            elif isinstance(value, dict) and isinstance(data.get(key), dict):
                data[key] = {**value, **data[key]}
            else:
                data.setdefault(key, value)
    return data


def load(root=".", configuration: str = CONFIGURATION) -> Project:
    root = Path(root).resolve()
    data = merged(root, configuration)
    source = root / configuration
    parasitics = data.get("library", {}).get("parasitics")
    if parasitics not in (None, "c"):
        raise ProjectError(f'{source}: parasitics = {parasitics!r}; ebbxt characterises the extraction of parasitics = "c" alone')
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
            name=Path(configuration).stem,
            extracted=parasitics is not None,
        )
    except KeyError as error:
        raise ProjectError(f"{source} and its includes: missing key {error}") from None


LOCKED_LIMITS = "signoff/ebbxt.limits.toml"
EXTRACTED_GLOB = "build/lib/extracted/{corner}/*.lib"
# keys that say how the extracted libraries are built and named, never what they are held to
BUILD_KEYS = ("name", "vars", "library", "cell")


def extracted_differences(root=".", scope: str | None = None) -> tuple[list[str], list[str]]:
    # the extracted configuration cannot include the locked limits, whose corners read the plain libraries,
    # so it must state the same kind, kit, corners and limits with only the library globs changed
    root = Path(root).resolve()
    locked = load_toml(root / LOCKED_LIMITS)
    own = merged(root, EXTRACTED_CONFIGURATION, None if scope is None else {"scope": scope})
    differences = []
    for key in sorted(set(locked) | set(own)):
        if key == "corner" or (key in BUILD_KEYS and key not in locked):
            continue
        if own.get(key) != locked.get(key):
            differences.append(f"{key} is {own.get(key)!r}, the locked file's {locked.get(key)!r}")

    # each corner as locked but for its library glob, which is the extracted folder's or empty
    names = [corner.get("name") for corner in own.get("corner", [])]
    locked_names = [corner.get("name") for corner in locked.get("corner", [])]
    if names != locked_names:
        return differences + [f"the corners are {names}, the locked file's {locked_names}"], []
    left_out = []
    for corner, locked_corner in zip(own["corner"], locked["corner"]):
        name = corner["name"]
        stated = {key: value for key, value in corner.items() if key != "lib"}
        locked_stated = {key: value for key, value in locked_corner.items() if key != "lib"}
        if stated != locked_stated:
            differences.append(f"corner {name} is {stated}, the locked file's {locked_stated}")
        glob = EXTRACTED_GLOB.format(corner=name)
        if corner.get("lib") == []:
            left_out.append(name)
        elif corner.get("lib") != [glob]:
            differences.append(f"corner {name} reads {corner.get('lib')}, not [{glob!r}] or nothing")
    return differences, left_out
