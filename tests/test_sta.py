import copy
import re
import json
import math
import shutil
from pathlib import Path

import pytest

from ebbxt import harness, liberty, project, routes, routeset, spef, sta, stack

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "sta"
METAL = stack.kit_stack("ihp-sg13g2")

REPORT = """\
ebbxt path line_a rise
Startpoint: line_a_in (input port)
Endpoint: line_a_out (output port)
Path Group: unconstrained
Path Type: max

          Slew          Delay           Time   Description
-------------------------------------------------------------------------------------
                  0.000000000    0.000000000 ^ input external delay
   0.096600004    0.000000000    0.000000000 ^ line_a_in (in)
   0.096600004    0.000000000    0.000000000 ^ line_a_drv/A (sg13g2_inv_4)
   0.066139661    0.086950622    0.086950622 v line_a_drv/Y (sg13g2_inv_4)
   0.068221077    0.009185611    0.096136235 v line_a_end/A (sg13g2_buf_1)
   0.012283110    0.066114619    0.162250862 v line_a_end/X (sg13g2_buf_1)
   0.012283110    0.000000000    0.162250862 v line_a_out (out)
                                 0.162250862   data arrival time
-------------------------------------------------------------------------------------
(Path is unconstrained)

"""


def both_edges(report: str = REPORT) -> str:
    return report + report.replace("line_a rise", "line_a fall")


def test_a_report_gives_each_pin_with_its_edge_slew_and_arrival():
    found = sta.parse_report(both_edges(), ["line_a"], "here")
    rise = found["line_a"]["rise"]
    assert rise["delay_ns"] == pytest.approx(0.162250862)
    assert [point["pin"] for point in rise["points"]] == ["line_a_in", "line_a_drv/A", "line_a_drv/Y", "line_a_end/A", "line_a_end/X", "line_a_out"]
    assert rise["points"][2] == {
        "pin": "line_a_drv/Y", "cell": "sg13g2_inv_4", "edge": "fall",
        "slew_ns": pytest.approx(0.066139661), "increment_ns": pytest.approx(0.086950622), "arrival_ns": pytest.approx(0.086950622),
    }


@pytest.mark.parametrize(
    "old, new",
    [
        ("ebbxt path line_a rise\n", ""),
        ("                                 0.162250862   data arrival time\n", ""),
        ("0.162250862   data arrival time", "0.162250000   data arrival time"),
    ],
)
def test_a_report_cut_short_or_garbled_fails(old, new):
    text = both_edges(REPORT.replace(old, new))
    with pytest.raises(sta.StaError, match="line_a"):
        sta.parse_report(text, ["line_a"], "here")


def test_a_route_without_its_report_fails():
    with pytest.raises(sta.StaError, match="no whole rise report of line_b"):
        sta.parse_report(both_edges(), ["line_a", "line_b"], "here")


@pytest.mark.parametrize(
    "line",
    [
        "Warning: sg13g2_io.lib line 12, default_fanout_load is 0.0.",
        "Error: unknown cell",
        "  warning: y",
        "Warning: Replacing memory",
        "ERROR: Module `foo' not found",
        "equal4.v:3: Warning: Identifier `\\b' is implicitly declared.",
        "equal4.v:3: ERROR: syntax error",
        "ABC: Warning: The network is combinational",
        "ABC: Error: Current library is not available.",
        "Warnings: 1 unique messages, 2 total",
    ],
)
def test_a_warning_or_error_line_of_opensta_yosys_or_abc_is_trouble(line):
    assert sta.trouble(f"read\n{line}\ndone\n") == [line.strip()]


def test_a_count_of_warnings_or_a_pin_or_cell_named_after_one_is_no_trouble():
    assert sta.trouble("   0.1 0.2 0.3 ^ warning_bus_drv/Y (sg13g2_inv_4)\n") == []
    assert sta.trouble("Warnings: 0 unique messages, 0 total\nABC RESULTS:   warning_cell cells: 1\n  $_ERROR_ 1\n") == []


def test_a_missing_tool_or_a_warning_in_its_log_fails(tmp_path):
    with pytest.raises(sta.StaError, match="nokit_sta is not on PATH"):
        sta.execute(["nokit_sta"], tmp_path, "a run")
    with pytest.raises(sta.StaError, match="printed 1 warnings or errors, the first: Warning: late"):
        sta.execute(["sh", "-c", "echo fine; echo 'Warning: late'"], tmp_path, "a run")
    with pytest.raises(sta.StaError, match="exited with 3"):
        sta.execute(["sh", "-c", "exit 3"], tmp_path, "a run")
    assert sta.execute(["sh", "-c", "echo fine"], tmp_path, "a run") == "fine\n"
    assert (tmp_path / "run.log").read_text() == "fine\n"


def read_back(shift_ns: float) -> tuple[dict, dict]:
    first = sta.parse_report(both_edges(), ["line_a"], "here")
    second = copy.deepcopy(first)
    second["line_a"]["fall"]["points"][3]["increment_ns"] += shift_ns
    return first, second


def test_an_arc_read_back_within_half_a_unit_of_the_sixth_digit_passes():
    # 0.009185611 ns written as 0.009186 reads back 0.389 units of the last digit away
    first, second = read_back(0.000000389)
    assert sta.compare_sdf(first, second, "here") == pytest.approx(0.000000389)


@pytest.mark.parametrize("shift", [0.00000051, -0.00000051])
def test_an_arc_read_back_just_past_half_a_unit_fails(shift):
    first, second = read_back(shift)
    with pytest.raises(sta.StaError, match="line_a_end/A on the fall path of line_a"):
        sta.compare_sdf(first, second, "here")


def test_a_read_back_through_other_pins_fails():
    first, second = read_back(0.0)
    second["line_a"]["rise"]["points"][3]["pin"] = "line_a_end/B"
    with pytest.raises(sta.StaError, match="runs through other pins"):
        sta.compare_sdf(first, second, "here")


def timed_paths(delays: dict[str, float]) -> dict:
    paths = {}
    for route, delay in delays.items():
        report = {}
        for factor in spef.FACTORS:
            points = [{"pin": f"{route}_end/A", "arrival_ns": 0.05 + 0.01 * factor}]
            report[f"cc{factor}"] = {edge: {"delay_ns": delay, "points": points} for edge in sta.EDGES}
        paths[route] = {"kind": "core", "end_pin": f"{route}_end/A", **report}
    return {"paths": paths, "runs": {"cc1": "sta/typ/runs/cc1"}}


def direct_paths(delays: dict[str, float], in_phase: float = -5.0, out_of_phase: float = 5.0) -> dict:
    victims = {}
    for route, delay in delays.items():
        victims[route] = {
            "quiet": {"rise": {"path_delay_ns": delay}, "fall": {"path_delay_ns": delay}, "run": "runs/pairs/typ/x/quiet"},
            "grounded": {"rise": {"path_delay_ns": 1.05 * delay}, "fall": {"path_delay_ns": 1.05 * delay}, "run": "runs/pairs/typ/x/grounded"},
            "in_phase": {edge: {"delta_ps": in_phase} for edge in sta.EDGES},
            "out_of_phase": {edge: {"delta_ps": out_of_phase} for edge in sta.EDGES},
        }
    return {"victims": victims}


@pytest.mark.parametrize("timed, passed", [(0.1099, True), (0.1101, False), (0.0901, True), (0.0899, False)])
def test_the_whole_path_gate_just_inside_and_past_ten_percent(timed, passed):
    [rise, fall] = sta.judge_paths(timed_paths({"a": timed}), direct_paths({"a": 0.1}), "set/typ")
    assert rise["passed"] is passed and fall["passed"] is passed
    assert rise["error_pct"] == pytest.approx(100 * (timed - 0.1) / 0.1)
    assert rise["tool_error_pct"] == pytest.approx(100 * (timed - 0.105) / 0.105)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_the_worst_path_is_the_largest_error_of_either_sign(order):
    delays = {"a": 0.0948, "b": 0.105}
    timed = timed_paths({name: delays[name] for name in order})
    compared = sta.judge_paths(timed, direct_paths({name: 0.1 for name in order}), "set/typ")
    assert sta.worst(compared, "error_pct")["key"].startswith("set/typ/a/")
    assert sta.worst([], "error_pct") is None


def test_the_coupling_window_holds_the_direct_deltas_or_makes_a_finding():
    # the window is -10 to +10 ps at the end pin
    [inside, _] = sta.judge_paths(timed_paths({"a": 0.1}), direct_paths({"a": 0.1}, -9.9, 9.9), "set/typ")
    assert inside["window_ps"] == pytest.approx([-10.0, 10.0]) and not inside["outside_window"]
    [below, _] = sta.judge_paths(timed_paths({"a": 0.1}), direct_paths({"a": 0.1}, -10.1, 9.9), "set/typ")
    [above, _] = sta.judge_paths(timed_paths({"a": 0.1}), direct_paths({"a": 0.1}, -9.9, 10.1), "set/typ")
    assert below["outside_window"] and above["outside_window"]


def test_a_path_without_direct_runs_or_with_a_garbled_figure_fails():
    with pytest.raises(sta.StaError, match="no direct runs of a"):
        sta.judge_paths(timed_paths({"a": 0.1}), direct_paths({"b": 0.1}), "set/typ")
    direct = direct_paths({"a": 0.1})
    direct["victims"]["a"]["quiet"]["rise"]["path_delay_ns"] = "abc"
    with pytest.raises(sta.StaError, match="missing or garbled"):
        sta.judge_paths(timed_paths({"a": 0.1}), direct, "set/typ")
    with pytest.raises(sta.StaError, match="no path was timed"):
        sta.judge_paths({"paths": {}, "runs": {}}, direct_paths({}), "set/typ")


def sample_spef(tmp_path, edit=None) -> tuple[routeset.RouteSet, dict]:
    # the sample's core pair through the writer, its figures from the route network
    routes_read = routeset.read(CASES / "core_pair.toml", METAL)
    cells = {}
    for library in ("ebbxt_core_typ", "ebbxt_io_typ"):
        cells.update({cell.name: cell for cell in liberty.read(ROOT / "lib" / f"{library}.lib").children("cell")})
    network = routes.network(METAL, routes_read, cells)
    network.update(route_set="core_pair", corner="typ")
    if edit:
        edit(network)
    spef.write(network, tmp_path)
    return routes_read, spef.read(tmp_path / spef.file_name("core_pair", 1))


def test_the_sample_core_pair_meets_its_hand_figures(tmp_path):
    routes_read, nets = sample_spef(tmp_path)
    compared = sta.hand_check(routes_read, nets, "core_pair/typ")
    assert len(compared) == 6 and all(entry["passed"] for entry in compared)
    coupling = [entry for entry in compared if entry["key"] == "core_pair/typ/core_victim/coupling_ff/core_aggressor"]
    assert coupling[0]["hand"] == pytest.approx(36.522)


@pytest.mark.parametrize("share, passed", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_the_hand_check_just_inside_and_past_one_percent(tmp_path, share, passed):
    hand = 0.12174 * 300.0

    def scale(network):
        for route in network["routes"]:
            route["coupling_ff"] = {other: hand * share for other in route["coupling_ff"]}

    routes_read, nets = sample_spef(tmp_path, scale)
    compared = sta.hand_check(routes_read, nets, "core_pair/typ")
    couplings = [entry for entry in compared if "/coupling_ff/" in entry["key"]]
    assert [entry["passed"] for entry in couplings] == [passed, passed]


def test_a_coupling_written_in_picofarads_fails_the_hand_check(tmp_path):
    def picofarads(network):
        for route in network["routes"]:
            route["coupling_ff"] = {other: value / 1000 for other, value in route["coupling_ff"].items()}

    routes_read, nets = sample_spef(tmp_path, picofarads)
    missed = [entry["key"] for entry in sta.hand_check(routes_read, nets, "core_pair/typ") if not entry["passed"]]
    assert missed == ["core_pair/typ/core_aggressor/coupling_ff/core_victim", "core_pair/typ/core_victim/coupling_ff/core_aggressor"]


def test_a_route_set_with_nothing_at_the_hand_geometry_or_a_net_missing_fails(tmp_path):
    routes_read, nets = sample_spef(tmp_path)
    with pytest.raises(sta.StaError, match="no net core_victim"):
        sta.hand_check(routes_read, {"core_aggressor": nets["core_aggressor"]}, "core_pair/typ")
    text = (CASES / "core_pair.toml").read_text().replace("spacing = 0.21", "spacing = 0.3")
    wide = tmp_path / "wide.toml"
    wide.write_text(text)
    with pytest.raises(sta.StaError, match="no route lies at the hand geometry"):
        sta.hand_check(routeset.read(wide, METAL), nets, "wide/typ")


def test_the_hand_figures_follow_the_expressions_of_the_routes_document():
    # Routes, Hand figures of the sample: the open edge and the plate term of one plane as the parasitics tests give them
    epsilon = 8.8541878128e-3 * 4.1
    one_side_open = 2 * epsilon * (0.370370 + 0.192692 + 0.899847)
    assert sta.HAND_GROUND_FF_PER_UM[1] == pytest.approx(one_side_open, rel=1e-4)
    assert sta.HAND_GROUND_FF_PER_UM[2] == pytest.approx(2 * epsilon * (0.370370 + 2 * 0.192692), rel=1e-4)


def test_opensta_times_the_core_pair_on_the_committed_typical_libraries(tmp_path):
    build = tmp_path / "build"
    (build / "lib" / "typ").mkdir(parents=True)
    for library in ("ebbxt_core_typ", "ebbxt_io_typ"):
        shutil.copy(ROOT / "lib" / f"{library}.lib", build / "lib" / "typ")
    config = project.load(ROOT)
    routes.write_networks(config, CASES / "core_pair.toml", ["typ"], build)
    [path] = sta.time_paths(config, "core_pair", ["typ"], build)
    result = json.loads(path.read_text())

    # coupling slows each edge in turn, and the SDF carries six digits that are not whole picoseconds
    for route in ("core_victim", "core_aggressor"):
        for edge in sta.EDGES:
            delays = [result["paths"][route][f"cc{factor}"][edge]["delay_ns"] for factor in spef.FACTORS]
            assert delays[0] < delays[1] < delays[2]
    sdf = (build / result["sdf"]["cc1"]).read_text()
    assert "(IOPATH A Y (" in sdf
    increments = [point["increment_ns"] for point in result["paths"]["core_victim"]["cc1"]["rise"]["points"]]
    assert any(not math.isclose(1000 * value, round(1000 * value), abs_tol=1e-3) for value in increments if value)
    assert all(value <= sta.SDF_HALF_UNIT_NS * 1.001 for value in result["sdf_worst_difference_ns"].values())


def test_the_hand_figures_are_those_of_the_routes_document():
    text = (ROOT / "doc" / "routes.rst").read_text()
    rows = dict(re.findall(r"^   \* - (R|Cc|Cg, both sides shielded|Cg, one side open)\n     - ([\d.]+) ", text, re.M))
    assert rows == {"R": "0.440", "Cc": "0.12174", "Cg, both sides shielded": "0.054871", "Cg, one side open": "0.10621"}
    assert float(rows["R"]) == sta.HAND_RESISTANCE_OHM_PER_UM
    assert float(rows["Cc"]) == sta.HAND_COUPLING_FF_PER_UM
    assert float(rows["Cg, one side open"]) == sta.HAND_GROUND_FF_PER_UM[1]
    assert float(rows["Cg, both sides shielded"]) == sta.HAND_GROUND_FF_PER_UM[2]


def test_the_hierarchy_check_refuses_a_cell_that_no_library_holds(tmp_path):
    network = json.loads((CASES / "network.json").read_text())
    harness_path, _ = harness.write(network, tmp_path)
    core = ROOT / "lib" / "ebbxt_core_typ.lib"
    with pytest.raises(sta.StaError, match="yosys hierarchy check of two_lines.v exited with 1: ERROR: Module .*sg13g2_IOPad"):
        sta.hierarchy_check([core], harness_path, "two_lines", tmp_path)
    sta.hierarchy_check([core, ROOT / "lib" / "ebbxt_io_typ.lib"], harness_path, "two_lines", tmp_path)
