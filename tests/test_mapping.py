import json
import re
import shutil
from pathlib import Path

import pytest

from ebbxt import cli, mapping

ROOT = Path(__file__).parent.parent
DESIGN = ROOT / mapping.DESIGN
# written by ebbxt characterise of the five core cells at typ, in a run of its own
LIBRARY = ROOT / "tests" / "cases" / "liberty" / "ebbxt_core_typ_logic.lib"
CELLS = {"sg13g2_inv_4", "sg13g2_inv_8", "sg13g2_buf_1", "sg13g2_nand2_1", "sg13g2_nor2_1"}
VERDICT = "Found {total} $equiv cells in equiv:\n    Of those cells {proven} are proven and {unproven} are unproven.\n"


def build_with(tmp_path, text: str) -> Path:
    path = tmp_path / "lib" / "typ" / "ebbxt_core_typ.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return tmp_path


def without_cells(text: str, names) -> str:
    # cut each named cell group, which the writer opens and closes at two spaces
    for name in names:
        start = text.index(f"\n  cell ({name}) {{\n")
        end = text.index("\n  }\n", start) + len("\n  }")
        text = text[:start] + text[end:]
    return text


def test_a_missing_yosys_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(mapping.MappingError, match="yosys is not on PATH"):
        mapping.execute("help\n", tmp_path, "run", "a run")


def test_a_yosys_error_or_warning_fails_and_keeps_script_and_log(tmp_path):
    with pytest.raises(mapping.MappingError, match=r"exited with 1: ERROR: .*nokit\.v"):
        mapping.execute("read_verilog nokit.v\n", tmp_path, "missing", "a run")
    assert (tmp_path / "missing.ys").read_text() == "read_verilog nokit.v\n" and "nokit.v" in (tmp_path / "missing.log").read_text()
    (tmp_path / "implicit.v").write_text("module implicit (input a, output y); assign y = a & b; endmodule\n")
    with pytest.raises(mapping.MappingError, match="printed 2 warnings or errors, the first: implicit.v:1: Warning: Identifier `\\\\b' is implicitly declared"):
        mapping.execute("read_verilog implicit.v\n", tmp_path, "implicit", "a run")
    assert "fine" in mapping.execute("log fine\n", tmp_path, "fine", "a run")


def test_yosys_runs_with_a_short_temporary_folder_and_a_known_terminal(monkeypatch, tmp_path):
    # the settings under which ABC hangs: TERM unset and a long TMPDIR
    monkeypatch.delenv("TERM", raising=False)
    monkeypatch.setenv("TMPDIR", str(tmp_path / ("long" * 40)))
    log = mapping.execute('!echo "tmpdir=$TMPDIR term=$TERM"\n', tmp_path, "environment", "a run")
    assert "tmpdir=/tmp term=xterm" in log


def netlist(tmp_path, cells, top="equal4") -> Path:
    path = tmp_path / "mapped.json"
    content = {"modules": {top: {"cells": {f"_{i}_": {"type": kind} for i, kind in enumerate(cells)}}}}
    path.write_text(json.dumps(content))
    return path


def test_the_mapped_cells_are_counted_by_kind(tmp_path):
    path = netlist(tmp_path, ["sg13g2_nor2_1", "sg13g2_nand2_1", "sg13g2_nor2_1"])
    assert mapping.mapped_cells(path, "equal4", CELLS) == {"sg13g2_nand2_1": 1, "sg13g2_nor2_1": 2}


@pytest.mark.parametrize("outside", ["$_AND_", "sg13g2_xor2_1", "$scopeinfo"])
def test_a_cell_outside_the_library_fails(tmp_path, outside):
    path = netlist(tmp_path, ["sg13g2_nand2_1", outside])
    with pytest.raises(mapping.MappingError, match=re.escape(f"cells outside the library: {outside}")):
        mapping.mapped_cells(path, "equal4", CELLS)


def test_a_missing_empty_or_garbled_netlist_fails(tmp_path):
    with pytest.raises(mapping.MappingError, match="no mapped netlist"):
        mapping.mapped_cells(tmp_path / "mapped.json", "equal4", CELLS)
    with pytest.raises(mapping.MappingError, match="holds no cell"):
        mapping.mapped_cells(netlist(tmp_path, []), "equal4", CELLS)
    with pytest.raises(mapping.MappingError, match="no cells of module equal4"):
        mapping.mapped_cells(netlist(tmp_path, ["sg13g2_nand2_1"], top="other"), "equal4", CELLS)
    (tmp_path / "mapped.json").write_text('{"modules": {"equal4": {"cells": {"_0_": {"type"')
    with pytest.raises(mapping.MappingError, match="not JSON"):
        mapping.mapped_cells(tmp_path / "mapped.json", "equal4", CELLS)


def test_a_whole_proof_is_proven():
    assert mapping.proof("equiv_status\n" + VERDICT.format(total=9, proven=9, unproven=0), "here") == {
        "method": mapping.PROOF_METHOD, "equiv_cells": 9, "proven": 9, "unproven": 0, "verdict": "proven",
    }


@pytest.mark.parametrize(
    "log, message",
    [
        (VERDICT.format(total=9, proven=8, unproven=1), "8 of 9 \\$equiv cells in equiv proven, 1 unproven"),
        (VERDICT.format(total=0, proven=0, unproven=0), "0 of 0"),
        (VERDICT.format(total=9, proven=9, unproven=0).replace("in equiv", "in gate"), "in gate proven"),
        ("equiv_status\nno verdict\n", "holds 0 equiv_status verdicts"),
        (VERDICT.format(total=9, proven=9, unproven=0) * 2, "holds 2 equiv_status verdicts"),
    ],
)
def test_a_proof_short_of_every_cell_or_without_one_verdict_fails(log, message):
    with pytest.raises(mapping.MappingError, match=message):
        mapping.proof(log, "here")


def test_the_comparator_maps_onto_the_library_and_is_proven_equal(tmp_path):
    build = build_with(tmp_path, LIBRARY.read_text())
    result = mapping.map_corner(DESIGN, "typ", build)
    assert set(result["cells"]) <= CELLS
    assert result["cells"].get("sg13g2_nand2_1", 0) + result["cells"].get("sg13g2_nor2_1", 0) > 0
    assert result["cell_count"] == sum(result["cells"].values())
    assert result["proof"]["verdict"] == "proven" and result["proof"]["unproven"] == 0
    folder = tmp_path / "map" / "typ"
    for name in ("map.ys", "map.log", "abc.script", "mapped.v", "mapped.json", "prove.ys", "prove.log"):
        assert (folder / name).is_file()
    assert result["run_folder"] == "map/typ" and result["library"] == "lib/typ/ebbxt_core_typ.lib"


def test_a_mapped_netlist_that_differs_from_its_source_is_not_proven(tmp_path):
    build = build_with(tmp_path, LIBRARY.read_text())
    mapping.map_corner(DESIGN, "typ", build)
    folder = tmp_path / "map" / "typ"
    mapped = (folder / "mapped.v").read_text()
    # one gate of the other kind
    kind = "sg13g2_nand2_1" if "sg13g2_nand2_1" in mapped else "sg13g2_nor2_1"
    other = "sg13g2_nor2_1" if kind == "sg13g2_nand2_1" else "sg13g2_nand2_1"
    (folder / "mapped.v").write_text(mapped.replace(f"{kind} ", f"{other} ", 1))
    with pytest.raises(mapping.MappingError, match="yosys proof of equal4.v at typ exited with 1"):
        mapping.execute(mapping.proof_script(DESIGN, "equal4", build / "lib" / "typ" / "ebbxt_core_typ.lib"), folder, "prove", "yosys proof of equal4.v at typ")


def test_a_library_of_inverters_and_buffers_alone_is_refused(tmp_path):
    build = build_with(tmp_path, without_cells(LIBRARY.read_text(), ["sg13g2_nand2_1", "sg13g2_nor2_1"]))
    with pytest.raises(mapping.MappingError, match="yosys mapping of equal4.v at typ"):
        mapping.map_corner(DESIGN, "typ", build)
    assert "Library with only 2 cell classes cannot be used" in (tmp_path / "map" / "typ" / "map.log").read_text()


def test_a_missing_or_garbled_library_or_design_fails(tmp_path):
    with pytest.raises(mapping.MappingError, match="no such library; ebbxt characterise writes it"):
        mapping.map_corner(DESIGN, "typ", tmp_path)
    build = build_with(tmp_path, LIBRARY.read_text()[:2000])
    with pytest.raises(mapping.MappingError, match="ebbxt_core_typ.lib"):
        mapping.map_corner(DESIGN, "typ", build)
    with pytest.raises(mapping.MappingError, match="no such design"):
        mapping.map_corner(tmp_path / "nokit.v", "typ", build)


def test_a_failed_corner_leaves_no_result(tmp_path):
    build = build_with(tmp_path, LIBRARY.read_text())
    [path] = mapping.map_design(DESIGN, ["typ"], build)
    assert json.loads(path.read_text())["corner"] == "typ"
    with pytest.raises(mapping.MappingError, match="no such library"):
        mapping.map_design(DESIGN, ["typ", "slow"], build)
    assert not path.exists()


def test_the_map_command_prints_the_counts_and_the_verdict(tmp_path, capsys):
    build = build_with(tmp_path, LIBRARY.read_text())
    assert cli.main(["map", "--project", str(ROOT), "--build", str(build), "--corners", "typ"]) == 0
    out = capsys.readouterr().out
    assert re.search(r"mapped equal4\.v at typ onto \d+ cells \(.*sg13g2_n(and|or)2_1.*\); proof proven", out)
    assert f"wrote {build / 'map' / 'typ' / 'equal4.json'}" in out
    shutil.rmtree(build / "lib")
    assert cli.main(["map", "--project", str(ROOT), "--build", str(build), "--corners", "typ"]) == 2
    assert "no such library" in capsys.readouterr().err
