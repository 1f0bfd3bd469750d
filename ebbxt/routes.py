import json
import math
from dataclasses import asdict
from pathlib import Path

from ebbxt import cells, characterise, files, harness, liberty, parasitics, routeset, spef, stack, stages
from ebbxt.kit import Corner
from ebbxt.project import STUDY, Project

# required and nullable route figures
ROUTE_FIGURES = ("resistance_ohm", "ground_ff")
ROUTE_OPTIONAL = ("board_load_pf", "pad_ramp_ns", "input_transition_ns")


class RoutesError(Exception):
    pass


def corner_cells(build: Path, corner: str) -> dict[str, liberty.Group]:
    cells = {}
    for library in characterise.LIBRARY_NAMES:
        path = characterise.library_path(build, library, corner)
        if path.is_file():
            for cell in liberty.read(path).children("cell"):
                cells[cell.name] = cell
    return cells


def study_cells(project: Project, build: Path) -> dict[str, liberty.Group]:
    # the pins of the kit's typical tables and the input capacitance of the study corner's own stage table, as the
    # written Liberty gives them at a Liberty corner
    found = {}
    for path in sorted((build / "stages" / STUDY.name).glob("*.json")):
        content = files.read_json(path, "stage table", RoutesError, "characterise")
        name = content.get("cell")
        if name != path.stem:
            raise RoutesError(f"{path}: the stage table names the cell {name!r}, not {path.stem}")
        cell = cells.describe(project.kit, name, project.kit_corner(STUDY))
        table = content.get("input")
        try:
            rise = stages.stage_at(table, "rise", table["input_transitions_ns"][0], stages.INPUT_FIGURES)["input_capacitance_pf"]
            fall = stages.stage_at(table, "fall", table["input_transitions_ns"][0], stages.INPUT_FIGURES)["input_capacitance_pf"]
        except (stages.StageError, KeyError, IndexError, TypeError) as error:
            raise RoutesError(f"{path}: the input table gives no capacitance ({type(error).__name__}: {error})") from None
        pins = [
            liberty.Group("pin", [cell.inputs[0]], {"direction": "input", "capacitance": repr((rise + fall) / 2)}),
            liberty.Group("pin", [cell.output], {"direction": "output"}),
        ]
        found[name] = liberty.Group("cell", [name], groups=pins)
    return found


def only_pin(cell: liberty.Group, direction: str) -> liberty.Group:
    found = [pin for pin in cell.children("pin") if pin.attributes.get("direction") == direction]
    if len(found) != 1:
        raise RoutesError(f"cell {cell.name} has {len(found)} {direction} pins in its written Liberty, not one")
    return found[0]


def route_ground(metal: stack.Stack, routes: routeset.RouteSet, route: routeset.Route) -> float:
    # give the first pair one side of the route and the second pair the other, because a route in a ring has a
    # neighbour on each side; a pair shields its side over its run-together length only
    sides = [(pair.spacing, pair.length) for _, pair in routes.neighbours(route.name)]
    sides += [(math.inf, 0.0)] * (2 - len(sides))
    (left, left_length), (right, right_length) = sides

    # stretches between pair ends
    cuts = sorted({0.0, left_length, right_length, route.length})
    total = 0.0
    for start, end in zip(cuts, cuts[1:]):
        left_spacing = left if end <= left_length else math.inf
        right_spacing = right if end <= right_length else math.inf
        total += parasitics.ground(metal, route.layer, route.width, left_spacing, right_spacing) * (end - start)
    return total


def pair_coupling(metal: stack.Stack, routes: routeset.RouteSet, pair: routeset.Pair) -> float:
    # take the mean of two unequal widths, because the coupling expression is nearly flat in width
    first, second = routes.routes[pair.first], routes.routes[pair.second]
    width = (first.width + second.width) / 2
    return parasitics.line(metal, first.layer, width, pair.spacing).coupling * pair.length


def network(metal: stack.Stack, routes: routeset.RouteSet, cells: dict[str, liberty.Group], absent: str = "not in this corner's libraries") -> dict:
    # left-out routes and their pairs
    left_out = {}
    for route in routes.routes.values():
        missing = [name for name in (route.driver, route.end) if name not in cells]
        if missing:
            left_out[route.name] = f"{', '.join(missing)} {absent}"
    for route in routes.routes.values():
        if route.name not in left_out:
            gone = [other for other, _ in routes.neighbours(route.name) if other in left_out]
            if gone:
                left_out[route.name] = f"paired with {', '.join(gone)}, which is left out"

    # entries of the kept routes
    entries = []
    for route in routes.routes.values():
        if route.name in left_out:
            continue
        driver, end = cells[route.driver], cells[route.end]
        end_pin = only_pin(end, "input")
        entries.append(
            {
                "name": route.name,
                "kind": route.kind,
                "driver": {"cell": route.driver, "pin": only_pin(driver, "output").name, "input": only_pin(driver, "input").name},
                "end": {"cell": route.end, "pin": end_pin.name, "output": only_pin(end, "output").name},
                "layer": route.layer,
                "width_um": route.width,
                "length_um": route.length,
                "input_transition_ns": route.input_transition,
                "board_load_pf": route.board_load,
                "pad_ramp_ns": route.pad_ramp,
                "resistance_ohm": parasitics.resistance(metal, route.layer, route.width) * route.length,
                "ground_ff": route_ground(metal, routes, route),
                "end_pin_ff": end_pin.number("capacitance") * 1000,
                "coupling_ff": {other: pair_coupling(metal, routes, pair) for other, pair in routes.neighbours(route.name)},
            }
        )
    return {"routes": entries, "left_out": left_out}


def network_path(build: Path, corner: str, name: str) -> Path:
    return build / "routes" / corner / f"{name}.json"


def outputs(build: Path, corner: str, name: str) -> list[Path]:
    # the network and its static-timing view, which the study corner lacks
    folder = build / "routes" / corner
    if corner == STUDY.name:
        return [network_path(build, corner, name)]
    return [network_path(build, corner, name), *harness.paths(folder, name), *(folder / spef.file_name(name, factor) for factor in spef.FACTORS)]


def write_networks(project: Project, path: Path, corner_names: list[str], build: Path) -> tuple[list[Path], dict]:
    corners = [project.corner(name) for name in corner_names]
    with files.replacing(output for corner in corners for output in outputs(build, corner.name, Path(path).stem)):
        return corner_networks(project, path, corners, build)


def corner_networks(project: Project, path: Path, corners: list[Corner], build: Path) -> tuple[list[Path], dict]:
    metal = stack.kit_stack(project.kit)
    routes = routeset.read(path, metal)
    written, left_out = [], {}
    for corner in corners:
        study = corner == STUDY
        cells = study_cells(project, build) if study else corner_cells(build, corner.name)
        if not cells:
            expected = " or ".join(str(characterise.library_path(build, library, corner.name)) for library in characterise.LIBRARY_NAMES)
            expected = f"stage table in {build / 'stages' / STUDY.name}" if study else f"library {expected}"
            raise RoutesError(f"corner {corner.name} has no written {expected}; run ebbxt characterise first")
        result = network(metal, routes, cells, f"has no stage table at {corner.name}" if study else "not in this corner's libraries")

        # per-um figures at minimum geometry
        layers = sorted({route.layer for route in routes.routes.values()})
        result["per_um_at_minimum"] = {}
        for layer in layers:
            wire = metal.conductor(layer)
            figures = parasitics.line(metal, layer, wire.min_width, wire.min_spacing)
            result["per_um_at_minimum"][layer] = {**asdict(figures), "total": figures.total}

        # write the corner's network
        result.update(route_set=routes.name, source=routes.source, corner=corner.name, itf=metal.source)
        target = network_path(build, corner.name, routes.name)
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(json.dumps(result, indent=1) + "\n")
        written.append(target)

        # the static-timing view of the same network, where OpenSTA times it
        if not study:
            written += harness.write(result, target.parent)
            written += spef.write(result, target.parent)
        for route, reason in result["left_out"].items():
            left_out[f"{routes.name}/{corner.name}/{route}"] = reason
    return written, left_out


def number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def route_problem(entry) -> str | None:
    if not isinstance(entry, dict):
        return "the entry is not a table"
    if not isinstance(entry.get("name"), str):
        return "'name' is missing or not a string"
    for end in ("driver", "end"):
        if not isinstance(entry.get(end), dict) or not isinstance(entry[end].get("cell"), str):
            return f"{end!r} names no cell"
    for key in ROUTE_FIGURES + ROUTE_OPTIONAL:
        if key not in entry:
            return f"{key!r} is missing"
        value = entry[key]
        if not (number(value) and value >= 0 or value is None and key in ROUTE_OPTIONAL):
            return f"{key!r} is {value!r}, not a number of at least 0"
    if not (entry["pad_ramp_ns"] or entry["input_transition_ns"]):
        return "neither 'pad_ramp_ns' nor 'input_transition_ns' is above 0"
    coupling = entry.get("coupling_ff")
    if not isinstance(coupling, dict) or not all(number(value) and value >= 0 for value in coupling.values()):
        return "'coupling_ff' is not a table of numbers of at least 0"
    return None


def read_network(path: Path, error: type[Exception]) -> dict:
    network = files.read_json(path, "route network", error, "routes")
    entries, left_out = network.get("routes"), network.get("left_out")
    if not isinstance(entries, list):
        raise error(f"{path}: the route network has no list 'routes'")
    if not isinstance(left_out, dict):
        raise error(f"{path}: the route network has no table 'left_out'")
    if not entries:
        reasons = "; ".join(f"{route}: {reason}" for route, reason in left_out.items()) or "none is listed as left out"
        raise error(f"{path}: the route network holds no route ({reasons})")
    for index, entry in enumerate(entries, start=1):
        problem = route_problem(entry)
        if problem:
            name = entry.get("name") if isinstance(entry, dict) else None
            raise error(f"{path}: route {name if isinstance(name, str) else index}: {problem}")
    return network
