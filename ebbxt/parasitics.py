import math
from dataclasses import dataclass

from ebbxt.stack import Conductor, Stack, StackError

EPSILON_0 = 8.8541878128e-3  # fF/um
# layers with planes above and below
ROUTE_LAYERS = ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")


class ParasiticsError(Exception):
    pass


@dataclass(frozen=True)
class Plane:
    name: str
    gap: float
    permittivity: float


@dataclass(frozen=True)
class LineFigures:
    resistance: float  # ohm/um
    ground: float  # fF/um, with a neighbour on each side at the spacing
    coupling: float  # fF/um, to one neighbour
    isolated_ground: float  # fF/um, with no neighbour

    @property
    def total(self) -> float:
        return self.ground + 2 * self.coupling


def series(parts: list[tuple[float, float]]) -> tuple[float, float]:
    gap = sum(thickness for thickness, _ in parts)
    return gap, gap / sum(thickness / permittivity for thickness, permittivity in parts)


def planes(stack: Stack, layer: str) -> tuple[Conductor, Plane, Plane, float]:
    # place each conductor at the bottom of the dielectric listed just above it in the ITF
    if layer not in ROUTE_LAYERS:
        raise ParasiticsError(f"{layer} has no routing plane on both sides; routes use {', '.join(ROUTE_LAYERS)}")
    wire = stack.conductor(layer)
    above, below, upper, lower = stack.neighbours(layer)
    if not above or not below or upper is None or lower is None:
        raise ParasiticsError(f"{stack.source}: {layer} lacks a dielectric or a conductor above or below it")

    # dielectrics up to the upper plane
    embedding = above[0]
    if embedding.thickness <= wire.thickness:
        raise ParasiticsError(f"{stack.source}: {embedding.name} is no thicker than the {layer} it holds")
    up_parts = [(embedding.thickness - wire.thickness, embedding.permittivity)]
    up_parts += [(layer.thickness, layer.permittivity) for layer in above[1:]]

    # dielectrics down to the lower plane
    lower_wire = stack.conductors[lower]
    if below[-1].thickness <= lower_wire.thickness:
        raise ParasiticsError(f"{stack.source}: {below[-1].name} is no thicker than the {lower} it holds")
    down_parts = [(layer.thickness, layer.permittivity) for layer in below[:-1]]
    down_parts += [(below[-1].thickness - lower_wire.thickness, below[-1].permittivity)]

    return wire, Plane(upper, *series(up_parts)), Plane(lower, *series(down_parts)), embedding.permittivity


def side_fringe(t: float, s: float, h: float) -> float:
    # half of the fringe term of Wong, Lee and Ma for one side, with s = inf for a side without a neighbour
    shield = 1.0 if math.isinf(s) else (s / (s + 0.54 * h)) ** 1.77
    return 1.02 * shield * (t / (t + 4.53 * h)) ** 0.07


def plane_ground(w: float, t: float, h: float, left: float, right: float) -> float:
    return w / h + side_fringe(t, left, h) + side_fringe(t, right, h)


def coupling(w: float, t: float, s: float, h: float) -> float:
    return 1.41 * (t / s) * math.exp(-4 * s / (s + 8.01 * h)) + 2.37 * (w / (w + 0.31 * s)) ** 0.28 * (
        h / (h + 8.96 * s)
    ) ** 0.76 * math.exp(-2 * s / (s + 6 * h))


def check_geometry(wire: Conductor, width: float, spacing: float):
    if not width >= wire.min_width:
        raise ParasiticsError(f"{wire.name}: width {width:g} um is below the minimum {wire.min_width:g} um")
    if not spacing >= wire.min_spacing:
        raise ParasiticsError(f"{wire.name}: spacing {spacing:g} um is below the minimum {wire.min_spacing:g} um")


def ground(stack: Stack, layer: str, width: float, left: float, right: float) -> float:
    wire, upper, lower, _ = planes(stack, layer)
    return sum(
        EPSILON_0 * plane.permittivity * plane_ground(width, wire.thickness, plane.gap, left, right)
        for plane in (upper, lower)
    )


def resistance(stack: Stack, layer: str, width: float) -> float:
    wire = stack.conductor(layer)
    if not width >= wire.min_width:
        raise ParasiticsError(f"{layer}: width {width:g} um is below the minimum {wire.min_width:g} um")
    return wire.sheet_resistance / width


def line(stack: Stack, layer: str, width: float, spacing: float) -> LineFigures:
    try:
        wire, upper, lower, lateral = planes(stack, layer)
    except StackError as error:
        raise ParasiticsError(str(error)) from None
    check_geometry(wire, width, spacing)

    # average the coupling over the two planes, because the expression assumes equal ones
    between = sum(coupling(width, wire.thickness, spacing, plane.gap) for plane in (upper, lower)) / 2
    return LineFigures(
        resistance=resistance(stack, layer, width),
        ground=ground(stack, layer, width, spacing, spacing),
        coupling=EPSILON_0 * lateral * between,
        isolated_ground=ground(stack, layer, width, math.inf, math.inf),
    )
