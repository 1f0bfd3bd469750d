import csv
import os
from dataclasses import replace
from pathlib import Path

import pytest

from ebbxt import comparison, liberty
from ebbxt.comparison import ComparisonError, Entry

SLEWS = [0.1, 0.3, 0.7]
LOADS = [1.0, 2.0, 5.0]
VALUES = [[1.0, 2.0, 4.0], [3.0, 7.0, 11.0], [6.0, 13.0, 30.0]]
SCALES = {"cell_rise": 1.0, "cell_fall": 2.0, "rise_transition": 3.0, "fall_transition": 4.0}
LIMIT = 25


def numbers(values):
    return ", ".join(str(value) for value in values)


def table_text(name, index_1, index_2, rows):
    values = ", ".join(f'"{numbers(row)}"' for row in rows)
    indices = f'index_1 ("{numbers(index_1)}"); index_2 ("{numbers(index_2)}");' if index_1 else ""
    return f"{name} (delay_3x3) {{ {indices} values ({values}); }}"


def scaled(rows, factor=1.0):
    return {name: [[value * scale * factor for value in row] for row in rows] for name, scale in SCALES.items()}


def timing_text(related_pin, timing_type, tables, index_1, index_2, indices):
    body = "\n".join(table_text(name, indices.get(name, index_1), index_2, table) for name, table in tables.items())
    timing_type = f"timing_type : {timing_type};" if timing_type else ""
    return f'timing () {{ related_pin : "{related_pin}"; {timing_type}\n{body}\n}}'


# the k-th arc holds the tables times k + 1
def library(
    index_1=SLEWS, index_2=LOADS, rows=VALUES, cell="inv", arcs=(("A", "combinational"),), tables=None, indices=None,
    variables=("input_net_transition", "total_output_net_capacitance"),
):
    timings = [
        timing_text(related_pin, timing_type, tables or scaled(rows, k + 1), index_1, index_2, indices or {})
        for k, (related_pin, timing_type) in enumerate(arcs)
    ]
    return liberty.parse(f"""library (test) {{
  lu_table_template (delay_3x3) {{
    variable_1 : {variables[0]};
    variable_2 : {variables[1]};
    index_1 ("{numbers(SLEWS)}");
    index_2 ("{numbers(LOADS)}");
  }}
  cell ({cell}) {{
    pin (A) {{ direction : input; }}
    pin (Y) {{
      direction : output;
      {"".join(timings)}
    }}
  }}
}}
""")


def written_value(i, j):
    return 1.0 + i + 10 * j


def written(index_1, index_2, timing_type="combinational"):
    rows = [[written_value(i, j) for j in range(len(index_2))] for i in range(len(index_1))]
    return library(index_1, index_2, arcs=[("A", timing_type)], tables={name: rows for name in SCALES})


def by_hand(x, y, i, j):
    u = (x - SLEWS[i]) / (SLEWS[i + 1] - SLEWS[i])
    v = (y - LOADS[j]) / (LOADS[j + 1] - LOADS[j])
    corners = VALUES[i][j], VALUES[i + 1][j], VALUES[i][j + 1], VALUES[i + 1][j + 1]
    return (1 - u) * (1 - v) * corners[0] + u * (1 - v) * corners[1] + (1 - u) * v * corners[2] + u * v * corners[3]


def entries_with_errors(errors_pct):
    return [Entry("inv", "Y", "A", "cell_rise", 0.1, 1.0, 1 + error / 100, 1.0) for error in errors_pct]


def test_kit_figure_is_interpolated_off_the_grid_in_both_axes_and_the_last_interval():
    entries, left_out = comparison.compare(written([0.2, 0.5], [1.5, 4.0]), library())
    assert left_out == 0
    assert len(entries) == 16
    intervals = {0.2: 0, 0.5: 1, 1.5: 0, 4.0: 1}
    for entry in entries:
        kit_value = SCALES[entry.table] * by_hand(entry.transition, entry.load, intervals[entry.transition], intervals[entry.load])
        assert entry.kit == pytest.approx(kit_value)
        assert entry.written == written_value([0.2, 0.5].index(entry.transition), [1.5, 4.0].index(entry.load))
        assert entry.relative_error == pytest.approx((entry.written - kit_value) / kit_value)


def test_kit_indices_come_from_the_template_when_the_table_has_none():
    kit = library(index_1=None)
    entries, _ = comparison.compare(written([0.2, 0.5], [1.5, 4.0]), kit)
    cell_rise = {(entry.transition, entry.load): entry.kit for entry in entries if entry.table == "cell_rise"}
    assert cell_rise[(0.5, 4.0)] == pytest.approx(by_hand(0.5, 4.0, 1, 1))


def test_the_kit_arc_of_the_same_timing_type_is_taken():
    kit = library(arcs=[("A", "three_state_enable"), ("A", "combinational"), ("B", "combinational")])
    entries, _ = comparison.compare(written([0.3, 0.7], [2.0, 5.0]), kit)
    cell_rise = {(entry.transition, entry.load): entry.kit for entry in entries if entry.table == "cell_rise"}
    assert cell_rise[(0.7, 5.0)] == 2 * 30.0


def test_written_point_outside_the_kit_range_is_left_out():
    entries, left_out = comparison.compare(written([0.0999, 0.3], [2.0, 5.001]), library())
    assert left_out == 4 * 3
    assert {(entry.transition, entry.load) for entry in entries} == {(0.3, 2.0)}
    assert {entry.kit for entry in entries if entry.table == "cell_rise"} == {7.0}


def test_median_is_the_same_in_both_orders():
    assert comparison.median_error_pct(entries_with_errors([10, -40, 20])) == pytest.approx(20)
    assert comparison.median_error_pct(entries_with_errors([20, -40, 10])) == pytest.approx(20)
    # an even count takes the mean of the two middle values
    assert comparison.median_error_pct(entries_with_errors([50, 10, -40, 20])) == pytest.approx(30)
    assert comparison.median_error_pct(entries_with_errors([20, -40, 10, 50])) == pytest.approx(30)


@pytest.mark.parametrize("errors, above", [([5, 25.01, -30], True), ([5, -25.01, 30], True), ([5, 24.99, -30], False), ([5, -24.99, 30], False)])
def test_median_just_past_the_limit_is_above_it(errors, above):
    assert (comparison.median_error_pct(entries_with_errors(errors)) > LIMIT) == above


def kit_with(name, rows=None, index_1=SLEWS):
    tables = scaled(VALUES)
    if rows is None:
        del tables[name]
    else:
        tables[name] = rows
    return library(tables=tables, indices={name: index_1})


@pytest.mark.parametrize(
    "kit, message",
    [
        (library(cell="buf"), "cell inv is missing"),
        (library(arcs=[("B", "combinational")]), "inv pin Y from A.*no arc"),
        (library(arcs=[("A", "three_state_enable")]), "inv pin Y from A.*no arc"),
        (library(arcs=[("A", None), ("A", None)]), "inv pin Y from A.*2 kit arcs match"),
        (library(variables=("total_output_net_capacitance", "input_net_transition")), "inv pin Y.*cell_rise.*axes"),
        (kit_with("cell_fall"), "inv pin Y from A.*0 cell_fall tables"),
        (kit_with("cell_fall", [[1.0, 2.0, 4.0], [3.0, 7.0], [6.0, 13.0, 30.0]]), "inv pin Y from A.*cell_fall.*grid"),
        (kit_with("fall_transition", [[1.0, 2.0, 4.0], [3.0, "x", 11.0], [6.0, 13.0, 30.0]]), "inv pin Y.*fall_transition.*not numeric"),
        (kit_with("rise_transition", VALUES, [0.1, 0.1, 0.7]), "inv pin Y.*rise_transition.*increasing"),
        (kit_with("cell_rise", [[1.0, 2.0, 4.0], [3.0, 0.0, 11.0], [6.0, 13.0, 30.0]]), "inv pin Y.*cell_rise is 0 ns"),
        (kit_with("cell_rise", [[1.0, 2.0, 4.0], [3.0, -7.0, 11.0], [6.0, 13.0, 30.0]]), "inv pin Y.*cell_rise is -7 ns"),
    ],
)
def test_missing_or_garbled_kit_fails(kit, message):
    with pytest.raises(ComparisonError, match=message):
        comparison.compare(written([0.3, 0.5], [2.0, 4.0]), kit)


def test_nothing_to_judge_fails():
    with pytest.raises(ComparisonError, match="nothing to judge"):
        comparison.compare(written([0.01, 0.8], [0.5, 6.0]), library())
    with pytest.raises(ComparisonError, match="no entry"):
        comparison.median_error_pct([])


def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="no such Liberty file"):
        liberty.read(tmp_path / "nokit.lib")


def test_csv_has_a_header_and_one_row_per_entry(tmp_path):
    entries, _ = comparison.compare(written([0.2, 0.5], [1.5, 4.0]), library())
    comparison.write_csv(tmp_path / "reference" / "typ.csv", entries)
    with (tmp_path / "reference" / "typ.csv").open() as stream:
        rows = list(csv.reader(stream))
    assert rows[0] == comparison.CSV_HEADER
    assert len(rows) == 1 + len(entries)
    assert rows[1][:4] == ["inv", "Y", "A", entries[0].table]


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="PDK_ROOT is not set")
def test_kit_library_against_itself_has_no_error():
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib"
    kit = liberty.read(path)
    groups = [group for group in kit.groups if group.kind != "cell" or group.name == "sg13g2_IOPadIn"]
    entries, left_out = comparison.compare(replace(kit, groups=groups), kit)
    assert left_out == 0
    assert len(entries) == 4 * 7 * 6
    assert {(entry.pin, entry.related_pin) for entry in entries} == {("p2c", "pad")}
    assert all(entry.relative_error == 0 for entry in entries)
    assert comparison.median_error_pct(entries) == 0


def cell_entries(cell, errors_pct):
    return [replace(entry, cell=cell) for entry in entries_with_errors(errors_pct)]


@pytest.mark.parametrize("plain, extracted, difference", [([4, -6, 8], [9, -12, 3], 3.0), ([9, -12, 3], [4, -6, 8], -3.0)])
def test_the_difference_is_the_extracted_median_less_the_plain_one_in_either_order(plain, extracted, difference):
    medians = comparison.median_differences(cell_entries("inv", plain), cell_entries("inv", extracted))
    row = medians["cells"]["inv"]
    assert row["difference_pct"] == pytest.approx(difference)
    assert row["extracted_pct"] - row["plain_pct"] == pytest.approx(difference)
    assert medians["all"] == row


def test_each_cell_has_its_own_medians_and_the_whole_takes_only_the_extracted_cells():
    plain = cell_entries("inv", [2, 4, 6]) + cell_entries("buf", [30, 40, 50]) + cell_entries("nand", [100, 100, 100])
    extracted = cell_entries("buf", [10, 20, 30]) + cell_entries("inv", [8, -9, 10])
    medians = comparison.median_differences(plain, extracted)
    assert list(medians["cells"]) == ["buf", "inv"]
    assert (medians["cells"]["buf"]["difference_pct"], medians["cells"]["inv"]["difference_pct"]) == pytest.approx((-20.0, 5.0))
    assert medians["all"]["plain_pct"] == pytest.approx(18.0) and medians["all"]["plain_entries"] == 6
    assert medians["all"]["extracted_pct"] == pytest.approx(10.0) and medians["all"]["extracted_entries"] == 6


def test_a_cell_missing_from_the_plain_library_or_an_empty_extracted_library_fails():
    with pytest.raises(ComparisonError, match="the plain library has no entry of buf"):
        comparison.median_differences(cell_entries("inv", [1]), cell_entries("inv", [2]) + cell_entries("buf", [3]))
    with pytest.raises(ComparisonError, match="the extracted library has no entry"):
        comparison.median_differences(cell_entries("inv", [1]), [])
