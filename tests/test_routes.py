import json
import math
from pathlib import Path

import pytest

from ebbxt import cli, liberty, parasitics, routes, routeset, stack, stages

METAL = stack.kit_stack("ihp-sg13g2")
SAMPLE = Path(__file__).parent / "cases" / "ring_sample.toml"
ROOT = Path(__file__).parent.parent


def cell_text(name: str, input_pin: str, output_pin: str, capacitance: float) -> str:
    return f"""cell ({name}) {{
    pin ({input_pin}) {{ direction : input; capacitance : {capacitance}; }}
    pin ({output_pin}) {{ direction : output; function : "{input_pin}"; }}
  }}"""


def written_cells(*left_out: str) -> dict[str, liberty.Group]:
    views = [
        ("sg13g2_inv_4", "A", "Y", 0.0127),
        ("sg13g2_inv_8", "A", "Y", 0.0245),
        ("sg13g2_buf_1", "A", "X", 0.0028),
        ("sg13g2_IOPadOut4mA", "c2p", "pad", 0.0403),
        ("sg13g2_IOPadIn", "pad", "p2c", 0.111),
    ]
    text = "library (test) {\n" + "\n".join(cell_text(*view) for view in views if view[0] not in left_out) + "\n}"
    return {cell.name: cell for cell in liberty.parse(text, "test.lib").children("cell")}


def by_name(result: dict) -> dict:
    return {entry["name"]: entry for entry in result["routes"]}


def test_the_middle_route_of_three_couples_to_both_neighbours():
    found = by_name(routes.network(METAL, routeset.read(SAMPLE, METAL), written_cells()))
    middle, left = found["bus_middle"], found["bus_left"]
    per_um = parasitics.line(METAL, "Metal3", 0.2, 0.21)
    assert middle["coupling_ff"] == pytest.approx({"bus_left": 500 * per_um.coupling, "bus_right": 500 * per_um.coupling})
    assert list(left["coupling_ff"]) == ["bus_middle"]
    assert middle["ground_ff"] == pytest.approx(500 * per_um.ground)
    assert left["ground_ff"] == pytest.approx(500 * parasitics.ground(METAL, "Metal3", 0.2, 0.21, math.inf))
    assert middle["ground_ff"] < left["ground_ff"]


def test_each_route_carries_its_pins_and_resistance():
    found = by_name(routes.network(METAL, routeset.read(SAMPLE, METAL), written_cells()))
    out = found["out_victim"]
    assert out["driver"] == {"cell": "sg13g2_inv_4", "pin": "Y", "input": "A"}
    assert out["end"] == {"cell": "sg13g2_IOPadOut4mA", "pin": "c2p", "output": "pad"}
    assert out["end_pin_ff"] == pytest.approx(40.3) and out["board_load_pf"] == 5.0
    assert out["resistance_ohm"] == pytest.approx(0.088 / 0.2 * 500)
    assert found["in_victim"]["driver"] == {"cell": "sg13g2_IOPadIn", "pin": "p2c", "input": "pad"}
    assert found["in_victim"]["pad_ramp_ns"] == 0.12


def test_a_pair_shorter_than_its_route_shields_only_its_stretch(tmp_path):
    text = SAMPLE.read_text().replace('routes = ["core_victim", "core_aggressor"]\nspacing = 0.21\nlength = 300.0', 'routes = ["core_victim", "core_aggressor"]\nspacing = 0.21\nlength = 120.0')
    path = tmp_path / "short_pair.toml"
    path.write_text(text)
    found = by_name(routes.network(METAL, routeset.read(path, METAL), written_cells()))
    one_side = parasitics.ground(METAL, "Metal3", 0.2, 0.21, math.inf)
    bare = parasitics.ground(METAL, "Metal3", 0.2, math.inf, math.inf)
    assert found["core_victim"]["ground_ff"] == pytest.approx(120 * one_side + 180 * bare)
    assert found["core_victim"]["coupling_ff"]["core_aggressor"] == pytest.approx(120 * parasitics.line(METAL, "Metal3", 0.2, 0.21).coupling)


def test_a_route_through_a_missing_cell_is_left_out_with_its_neighbours():
    result = routes.network(METAL, routeset.read(SAMPLE, METAL), written_cells("sg13g2_IOPadOut4mA", "sg13g2_inv_8"))
    assert result["left_out"]["out_victim"] == "sg13g2_IOPadOut4mA not in this corner's libraries"
    assert result["left_out"]["core_aggressor"] == "sg13g2_inv_8 not in this corner's libraries"
    assert result["left_out"]["core_victim"] == "paired with core_aggressor, which is left out"
    assert result["left_out"]["bus_middle"] == "paired with bus_left, bus_right, which is left out"
    assert [entry["name"] for entry in result["routes"]] == ["in_victim", "in_aggressor"]


def test_a_written_cell_without_one_input_pin_fails():
    cells = written_cells()
    cells["sg13g2_buf_1"] = liberty.parse("library (x) { cell (sg13g2_buf_1) { pin (X) { direction : output; } } }").child("cell", "sg13g2_buf_1")
    with pytest.raises(routes.RoutesError, match="sg13g2_buf_1 has 0 input pins"):
        routes.network(METAL, routeset.read(SAMPLE, METAL), cells)


def test_a_corner_without_libraries_fails(tmp_path):
    config = cli.project.load(ROOT)
    with pytest.raises(routes.RoutesError, match="no written library"):
        routes.write_networks(config, SAMPLE, ["typ"], tmp_path)


def test_a_left_out_route_not_on_the_pending_list_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(routes, "write_networks", lambda *arguments: ([], {"ring_sample/slow/out_victim": "sg13g2_IOPadOut4mA not in this corner's libraries"}))
    assert cli.main(["routes", "--project", str(ROOT), "--build", str(tmp_path)]) == 1
    assert "NEW route left out routes:ring_sample/slow/out_victim" in capsys.readouterr().err


# the study corner


def study_stage_file(build: Path, name: str, rise: float, fall: float, **changes):
    content = {
        "cell": name,
        "input": {"input_transitions_ns": [0.0186, 0.0966], "rise": {"input_capacitance_pf": [rise, 2 * rise]}, "fall": {"input_capacitance_pf": [fall, 2 * fall]}},
        **changes,
    }
    path = stages.table_path(build, "subvt", name)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(content))


def test_the_study_corner_takes_its_cells_from_its_stage_tables_and_writes_no_timing_view(tmp_path):
    for cell, rise, fall in (("sg13g2_inv_4", 0.0052, 0.0049), ("sg13g2_inv_8", 0.0098, 0.0092), ("sg13g2_buf_1", 0.0014, 0.0013)):
        study_stage_file(tmp_path, cell, rise, fall)
    config = cli.project.load(ROOT)
    written, left_out = routes.write_networks(config, SAMPLE, ["subvt"], tmp_path)
    assert written == [tmp_path / "routes" / "subvt" / "ring_sample.json"]
    found = json.loads(written[0].read_text())
    assert found["corner"] == "subvt"
    entries = by_name(found)
    assert sorted(entries) == ["bus_left", "bus_middle", "bus_right", "core_aggressor", "core_victim"]
    assert entries["core_victim"]["end_pin_ff"] == pytest.approx(1.35)
    assert entries["core_victim"]["driver"] == {"cell": "sg13g2_inv_4", "pin": "Y", "input": "A"}
    assert left_out["ring_sample/subvt/out_victim"] == "sg13g2_IOPadOut4mA has no stage table at subvt"
    assert left_out["ring_sample/subvt/in_victim"] == "sg13g2_IOPadIn has no stage table at subvt"


def test_a_study_corner_without_stage_tables_fails(tmp_path):
    with pytest.raises(routes.RoutesError, match="corner subvt has no written stage table in .*; run ebbxt characterise first"):
        routes.write_networks(cli.project.load(ROOT), SAMPLE, ["subvt"], tmp_path)


@pytest.mark.parametrize(
    "changes, message",
    [
        ({"cell": "sg13g2_inv_8"}, "names the cell 'sg13g2_inv_8', not sg13g2_inv_4"),
        ({"input": None}, "the input table gives no capacitance"),
        ({"input": {"input_transitions_ns": []}}, "the input table gives no capacitance"),
        ({"input": {"input_transitions_ns": [0.0186, 0.0966], "rise": {"input_capacitance_pf": ["abc", 1]}, "fall": {}}}, "the input table gives no capacitance"),
    ],
)
def test_a_garbled_study_stage_table_fails(tmp_path, changes, message):
    study_stage_file(tmp_path, "sg13g2_inv_4", 0.0052, 0.0049, **changes)
    with pytest.raises(routes.RoutesError, match=message):
        routes.study_cells(cli.project.load(ROOT), tmp_path)
