import json
import re
import shutil
from pathlib import Path

from ebbxt import characterise, files, liberty, sta

GENERATED_BY = "ebbxt map"
DESIGN = "tests/cases/equal4.v"
LIBRARY = "sg13g2_stdcell"
# give ABC a short temporary folder and a known terminal, because under a long TMPDIR with TERM unset
# or dumb its run inside Yosys hangs
ENVIRONMENT = {"TMPDIR": "/tmp", "TERM": "xterm"}
PROOF = re.compile(r"Found (\d+) \$equiv cells in (\S+):\s*Of those cells (\d+) are proven and (\d+) are unproven\.")
PROOF_METHOD = "equiv_make, equiv_simple, equiv_induct, equiv_status -assert"
# map with Yosys's default ABC script for a Liberty library less its scorr, and skip the ABC run inside synth,
# because scorr on a combinational design only prints a warning, which would fail every run
ABC_SCRIPT = """\
strash
&get -n
&fraig -x
&put
dc2
dretime
strash
&get -n
&dch -f
&nf
&put
"""


class MappingError(Exception):
    pass


def execute(script: str, folder: Path, name: str, what: str) -> str:
    (folder / f"{name}.ys").write_text(script)
    return sta.execute(["yosys", "-s", f"{name}.ys"], folder, what, MappingError, f"{name}.log", ENVIRONMENT)


def map_script(design: Path, top: str, library: Path) -> str:
    return "\n".join([
        f"read_verilog {design.resolve()}",
        f"synth -noabc -flatten -top {top}",
        f"abc -liberty {library.resolve()} -script abc.script",
        "opt_clean",
        f"stat -liberty {library.resolve()}",
        "write_verilog -noattr mapped.v",
        "write_json mapped.json",
        "",
    ])


def proof_script(design: Path, top: str, library: Path) -> str:
    # the library's cells are read with their functions, so that the mapped netlist flattens into logic
    return "\n".join([
        f"read_verilog {design.resolve()}",
        f"prep -flatten -top {top}",
        f"rename {top} gold",
        "design -stash gold",
        f"read_liberty {library.resolve()}",
        "read_verilog mapped.v",
        f"prep -flatten -top {top}",
        f"rename {top} gate",
        "design -stash gate",
        "design -copy-from gold -as gold gold",
        "design -copy-from gate -as gate gate",
        "equiv_make gold gate equiv",
        "hierarchy -top equiv",
        "equiv_simple",
        "equiv_induct",
        "equiv_status -assert",
        "",
    ])


def mapped_cells(path: Path, top: str, library_cells: set[str]) -> dict[str, int]:
    netlist = files.read_json(path, "mapped netlist", MappingError)
    try:
        cells = netlist["modules"][top]["cells"].values()
        kinds = [cell["type"] for cell in cells]
    except (KeyError, TypeError, AttributeError) as error:
        raise MappingError(f"{path}: the mapped netlist has no cells of module {top} ({error})") from None
    outside = sorted({kind for kind in kinds if kind not in library_cells})
    if outside:
        raise MappingError(f"{path}: the mapped netlist holds cells outside the library: {', '.join(outside)}")
    if not kinds:
        raise MappingError(f"{path}: the mapped netlist holds no cell")
    counts = {}
    for kind in sorted(kinds):
        counts[kind] = counts.get(kind, 0) + 1
    return counts


def proof(log: str, where: str) -> dict:
    found = PROOF.findall(log)
    if len(found) != 1:
        raise MappingError(f"{where}: the proof's log holds {len(found)} equiv_status verdicts, not one")
    total, module, proven, unproven = found[0]
    total, proven, unproven = int(total), int(proven), int(unproven)
    if module != "equiv" or total == 0 or unproven != 0 or proven != total:
        raise MappingError(f"{where}: {proven} of {total} $equiv cells in {module} proven, {unproven} unproven")
    return {"method": PROOF_METHOD, "equiv_cells": total, "proven": proven, "unproven": unproven, "verdict": "proven"}


def library_cells(path: Path) -> set[str]:
    if not path.is_file():
        raise MappingError(f"{path}: no such library; ebbxt characterise writes it")
    try:
        return {cell.name for cell in liberty.read(path).children("cell")}
    except liberty.LibertyError as error:
        raise MappingError(str(error)) from None


def folder_of(build: Path, corner: str) -> Path:
    return build / "map" / corner


def result_path(build: Path, corner: str, name: str) -> Path:
    return folder_of(build, corner) / f"{name}.json"


def map_corner(design: Path, corner: str, build: Path) -> dict:
    top = design.stem
    if not design.is_file():
        raise MappingError(f"{design}: no such design")
    library = characterise.library_path(build, LIBRARY, corner)
    known = library_cells(library)
    folder = folder_of(build, corner)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    # map, then prove the written netlist equal to its source
    (folder / "abc.script").write_text(ABC_SCRIPT)
    execute(map_script(design, top, library), folder, "map", f"yosys mapping of {design.name} at {corner}")
    counts = mapped_cells(folder / "mapped.json", top, known)
    log = execute(proof_script(design, top, library), folder, "prove", f"yosys proof of {design.name} at {corner}")
    return {
        "generated_by": GENERATED_BY,
        "design": design.name,
        "top": top,
        "corner": corner,
        "library": str(library.relative_to(build)),
        "cells": counts,
        "cell_count": sum(counts.values()),
        "proof": proof(log, f"{design.name} at {corner}"),
        "run_folder": str(folder.relative_to(build)),
    }


def map_design(design: Path, corners: list[str], build: Path) -> list[Path]:
    written = []
    with files.replacing(result_path(build, corner, design.stem) for corner in corners):
        for corner in corners:
            result = map_corner(design, corner, build)
            path = result_path(build, corner, design.stem)
            path.write_text(json.dumps(result, indent=1) + "\n")
            written.append(path)
    return written
