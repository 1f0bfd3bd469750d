import csv
import statistics
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ebbxt import liberty, tables

OUTPUT_DIRECTIONS = ("output", "inout")
AXES = ("input_net_transition", "total_output_net_capacitance")
CSV_HEADER = ["cell", "pin", "related_pin", "table", "transition", "load", "written", "kit", "relative_error_pct"]


class ComparisonError(Exception):
    pass


@dataclass
class Entry:
    cell: str
    pin: str
    related_pin: str
    table: str
    transition: float
    load: float
    written: float
    kit: float

    @property
    def relative_error(self) -> float:
        return (self.written - self.kit) / self.kit


def grid(library: liberty.Group, table: liberty.Group):
    # check the template axes
    template = library.child("lu_table_template", table.name)
    variables = (template.attributes.get("variable_1"), template.attributes.get("variable_2"))
    if variables != AXES:
        raise liberty.LibertyError(f"template {table.name} has axes {variables}, not {AXES}")

    # indices from table or template
    axes = []
    for attribute in ("index_1", "index_2"):
        source = table if attribute in table.complex_attributes else template
        axes.append(tables.check_axis(source.floats(attribute), attribute))

    # values on the grid
    if "values" not in table.complex_attributes:
        raise liberty.LibertyError(f"{table.kind} has no values")
    rows = []
    for row in table.complex_attributes["values"][0]:
        try:
            rows.append([float(item) for item in row.split(",") if item.strip()])
        except ValueError:
            raise liberty.LibertyError(f"{table.kind} holds a row that is not numeric: {row!r}") from None
    if len(rows) != axes[0].size or any(len(row) != axes[1].size for row in rows):
        shape = f"{len(rows)} rows of {sorted({len(row) for row in rows})} values"
        raise tables.TableError(f"{table.kind} holds {shape} for a {axes[0].size} x {axes[1].size} grid")
    values = np.array(rows)
    if not np.all(np.isfinite(values)):
        raise tables.TableError(f"{table.kind} holds a value that is not finite")
    return axes[0], axes[1], values


def read_table(library: liberty.Group, timing: liberty.Group, name: str, where: str):
    found = timing.children(name)
    if len(found) != 1:
        raise ComparisonError(f"{where}: {len(found)} {name} tables, expected one")
    try:
        return grid(library, found[0])
    except (liberty.LibertyError, tables.TableError) as error:
        raise ComparisonError(f"{where}: {name}: {error}") from None


def kit_arc(kit_cell: liberty.Group, pin: str, timing: liberty.Group, where: str) -> liberty.Group:
    # find the kit pin
    try:
        kit_pin = kit_cell.child("pin", pin)
    except liberty.LibertyError:
        raise ComparisonError(f"{where}: the kit cell has no pin {pin}") from None

    # match the kit arc
    related = timing.attributes["related_pin"].split()
    timing_type = timing.attributes.get("timing_type")
    matches = []
    for candidate in kit_pin.children("timing"):
        if candidate.attributes.get("related_pin", "").split() != related:
            continue
        kit_type = candidate.attributes.get("timing_type")
        if timing_type and kit_type and kit_type != timing_type:
            continue
        matches.append(candidate)
    if not matches:
        raise ComparisonError(f"{where}: the kit has no arc of the same pins and timing_type {timing_type}")
    if len(matches) > 1:
        raise ComparisonError(f"{where}: {len(matches)} kit arcs match, the comparison needs one")
    return matches[0]


def compare_table(where, name, written_grid, kit_grid):
    index_1, index_2, values = written_grid
    kit_index_1, kit_index_2, kit_values = kit_grid
    points = []
    left_out = 0
    for i, transition in enumerate(index_1):
        for j, load in enumerate(index_2):
            if not (kit_index_1[0] <= transition <= kit_index_1[-1] and kit_index_2[0] <= load <= kit_index_2[-1]):
                left_out += 1
                continue
            kit_value = tables.bilinear(kit_index_1, kit_index_2, kit_values, transition, load)
            if kit_value <= 0:
                raise ComparisonError(
                    f"{where}: kit {name} is {kit_value:g} ns at ({transition:g} ns, {load:g} pF), "
                    "a relative error against it means nothing"
                )
            points.append((float(transition), float(load), float(values[i, j]), kit_value))
    return points, left_out


def compare(written: liberty.Group, kit: liberty.Group) -> tuple[list[Entry], int]:
    entries = []
    left_out = 0
    for cell in written.children("cell"):
        try:
            kit_cell = kit.child("cell", cell.name)
        except liberty.LibertyError:
            raise ComparisonError(f"cell {cell.name} is missing from the kit library {kit.name}") from None

        for pin in cell.children("pin"):
            if pin.attributes.get("direction") not in OUTPUT_DIRECTIONS:
                continue
            for timing in pin.children("timing"):
                if "related_pin" not in timing.attributes:
                    raise ComparisonError(f"{cell.name} pin {pin.name}: a written arc has no related_pin")
                related_pin = timing.attributes["related_pin"]
                where = f"{cell.name} pin {pin.name} from {related_pin}"
                kit_timing = kit_arc(kit_cell, pin.name, timing, where)

                # compare each written table
                for name in liberty.TABLE_NAMES:
                    if not timing.children(name):
                        continue
                    written_grid = read_table(written, timing, name, f"{where} (written)")
                    kit_grid = read_table(kit, kit_timing, name, f"{where} (kit)")
                    points, outside = compare_table(where, name, written_grid, kit_grid)
                    entries += [Entry(cell.name, pin.name, related_pin, name, *point) for point in points]
                    left_out += outside

    if not entries:
        raise ComparisonError(
            f"no written point of library {written.name} lies inside a kit table ({left_out} left out), nothing to judge"
        )
    return entries, left_out


def median_error_pct(entries) -> float:
    errors = [abs(entry.relative_error) * 100 for entry in entries]
    if not errors:
        raise ComparisonError("no entry to take the median error of")
    return statistics.median(errors)


def write_csv(path, entries):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(CSV_HEADER)
        for entry in entries:
            writer.writerow([
                entry.cell,
                entry.pin,
                entry.related_pin,
                entry.table,
                f"{entry.transition:.6g}",
                f"{entry.load:.6g}",
                f"{entry.written:.6g}",
                f"{entry.kit:.6g}",
                f"{entry.relative_error * 100:.4f}",
            ])


def median_row(plain: list[Entry], extracted: list[Entry]) -> dict:
    plain_pct, extracted_pct = median_error_pct(plain), median_error_pct(extracted)
    return {
        "plain_pct": plain_pct,
        "extracted_pct": extracted_pct,
        "difference_pct": extracted_pct - plain_pct,
        "plain_entries": len(plain),
        "extracted_entries": len(extracted),
    }


def median_differences(plain: list[Entry], extracted: list[Entry]) -> dict:
    # the extracted median less the plain one, for each cell of the extracted library and over all of them
    names = sorted({entry.cell for entry in extracted})
    if not names:
        raise ComparisonError("the extracted library has no entry to compare")
    missing = [name for name in names if not any(entry.cell == name for entry in plain)]
    if missing:
        raise ComparisonError(f"the plain library has no entry of {', '.join(missing)}")
    shared = [entry for entry in plain if entry.cell in names]
    by_cell = {
        name: median_row([entry for entry in plain if entry.cell == name], [entry for entry in extracted if entry.cell == name])
        for name in names
    }
    return {"cells": by_cell, "all": median_row(shared, extracted)}
