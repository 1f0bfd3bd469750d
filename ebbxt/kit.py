import os
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from ebbxt import liberty


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict = field(default_factory=dict, hash=False, compare=False)


@dataclass(frozen=True)
class Thresholds:
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float

    @property
    def slew_span_rise(self) -> float:
        return self.slew_upper_rise - self.slew_lower_rise

    @property
    def slew_span_fall(self) -> float:
        return self.slew_upper_fall - self.slew_lower_fall


LIBRARIES = {
    "sg13g2_stdcell": ("libs.ref/sg13g2_stdcell/lib", "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"),
    "sg13g2_io": ("libs.ref/sg13g2_io/lib", "libs.ref/sg13g2_io/spice/sg13g2_io.spi"),
}
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
PROCESSES = {"tt", "ss", "ff", "sf", "fs"}
THRESHOLD_ATTRIBUTES = {
    "input_rise": "input_threshold_pct_rise",
    "input_fall": "input_threshold_pct_fall",
    "output_rise": "output_threshold_pct_rise",
    "output_fall": "output_threshold_pct_fall",
    "slew_lower_rise": "slew_lower_threshold_pct_rise",
    "slew_upper_rise": "slew_upper_threshold_pct_rise",
    "slew_lower_fall": "slew_lower_threshold_pct_fall",
    "slew_upper_fall": "slew_upper_threshold_pct_fall",
}


def supply_voltage(corner: Corner, name: str, ground: bool) -> float:
    if ground:
        return 0.0
    if name == "vdd":
        return corner.vdd
    if name in corner.params:
        return float(corner.params[name])
    raise KitError(f"corner {corner.name} gives no voltage for supply {name}")


def root(kit: str) -> Path:
    if kit != "ihp-sg13g2":
        raise KitError(f"unknown kit {kit!r}: ebbxt knows only ihp-sg13g2")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    path = Path(pdk_root) / kit
    if not path.is_dir():
        raise KitError(f"kit {kit} not found under PDK_ROOT ({pdk_root})")
    return path


def netlist(kit: str, library: str) -> Path:
    path = root(kit) / library_entry(library)[1]
    if not path.is_file():
        raise KitError(f"{library}: netlist {path} is missing")
    return path


def library_entry(library: str):
    if library not in LIBRARIES:
        raise KitError(f"unknown kit library {library!r}")
    return LIBRARIES[library]


def osdi_files(kit: str) -> list[Path]:
    folder = root(kit) / "libs.tech/ngspice/osdi"
    paths = [folder / name for name in OSDI]
    for path in paths:
        if not path.is_file():
            raise KitError(f"compiled model {path} is missing")
    return paths


# the standard cells hold low-voltage MOS devices alone, and each further model file costs every run about 0.04 s
# of ngspice's start
LIBRARY_MODELS = {"sg13g2_stdcell": ("cornerMOSlv.lib",)}


def model_sections(kit: str, corner: Corner, mismatch: bool = False, library: str | None = None) -> list[tuple[Path, str]]:
    if corner.process not in PROCESSES:
        raise KitError(f"corner {corner.name}: unknown process {corner.process!r}")
    folder = root(kit) / "libs.tech/ngspice/models"
    mos = f"mos_{corner.process}_mismatch" if mismatch else f"mos_{corner.process}"
    sections = [
        (folder / "cornerMOSlv.lib", mos),
        (folder / "cornerMOShv.lib", mos),
        (folder / "cornerRES.lib", "res_typ"),
        (folder / "cornerCAP.lib", "cap_typ"),
        (folder / "cornerDIO.lib", "dio_tt"),
    ]
    if library in LIBRARY_MODELS:
        sections = [(path, section) for path, section in sections if path.name in LIBRARY_MODELS[library]]
    for path, _ in sections:
        if not path.is_file():
            raise KitError(f"model file {path} is missing")
    return sections


HEADER_NUMBER = re.compile(r"^\s*(nom_voltage|nom_temperature)\s*:\s*([-+0-9.eE]+)\s*;", re.M)
VOLTAGE_MAP = re.compile(r"^\s*voltage_map\s*\(\s*(\w+)\s*,\s*([-+0-9.eE]+)\s*\)", re.M)


def header_text(path: Path) -> str:
    text = path.read_text()
    end = text.find("\n  cell (")
    return text if end < 0 else text[:end]


def kit_liberty(kit: str, library: str, corner: Corner) -> Path:
    folder = root(kit) / library_entry(library)[0]
    matches = []
    for path in sorted(folder.glob(f"{library}_{corner.name}_*.lib")):
        header = header_text(path)
        numbers = dict(HEADER_NUMBER.findall(header))
        if "nom_voltage" not in numbers or "nom_temperature" not in numbers:
            raise KitError(f"{path}: header has no nom_voltage or nom_temperature")
        if abs(float(numbers["nom_voltage"]) - corner.vdd) > 1e-6:
            continue
        if abs(float(numbers["nom_temperature"]) - corner.temp) > 1e-6:
            continue
        supplies = dict(VOLTAGE_MAP.findall(header))
        if "iovdd" in supplies and "iovdd" in corner.params:
            if abs(float(supplies["iovdd"]) - corner.params["iovdd"]) > 1e-6:
                continue
        matches.append(path)
    if len(matches) != 1:
        found = ", ".join(path.name for path in matches) or "none"
        raise KitError(
            f"{library} at corner {corner.name} ({corner.vdd} V, {corner.temp} C): "
            f"expected one kit Liberty in {folder}, found {found}"
        )
    return matches[0]


@lru_cache(maxsize=None)
def read_kit_liberty(path: Path) -> liberty.Group:
    return liberty.read(path)


def thresholds(kit: str, library: str, corner: Corner) -> Thresholds:
    path = kit_liberty(kit, library, corner)
    return thresholds_from_header(header_text(path), str(path))


def thresholds_from_header(header: str, source: str) -> Thresholds:
    values = {}
    for key, attribute in THRESHOLD_ATTRIBUTES.items():
        match = re.search(rf"^\s*{attribute}\s*:\s*([^;\s]+)\s*;", header, re.M)
        if not match:
            raise KitError(f"{source}: header has no {attribute}")
        try:
            percent = float(match.group(1))
        except ValueError:
            raise KitError(f"{source}: {attribute} is not a number: {match.group(1)!r}") from None
        if not 0 < percent < 100:
            raise KitError(f"{source}: {attribute} = {percent} lies outside 0 to 100")
        values[key] = percent / 100
    derate = re.search(r"^\s*slew_derate_from_library\s*:\s*([^;\s]+)\s*;", header, re.M)
    if derate and float(derate.group(1)) != 1.0:
        raise KitError(
            f"{source}: slew_derate_from_library is {derate.group(1)}; ebbxt writes tables for a derate of 1"
        )
    result = Thresholds(**values)
    if result.slew_lower_rise >= result.slew_upper_rise or result.slew_lower_fall >= result.slew_upper_fall:
        raise KitError(f"{source}: a lower slew threshold is not below the upper one")
    return result
