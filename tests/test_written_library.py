from pathlib import Path

import pytest

from ebbxt import cells, characterise, kit, liberty, spice, tables
from ebbxt.characterise import Target
from ebbxt.kit import Corner

ROOT = Path(__file__).resolve().parents[1]
TYP = Corner("typ", "tt", 1.2, 25, {"iovdd": 3.3})

# the specification's bound of an arc over points that the fit never saw: 5% or 2 ps, whichever is larger
BOUND_PCT = 5.0
BOUND_PS = 2.0

# a fixed step, far below a fortieth of sg13g2_buf_1's fastest output edge at this input transition (about 43 ps
# over the whole swing), and the gap after each ramp, which both loads settle well within
DIRECT_STEP_NS = 0.00025
DIRECT_GAP_NS = 1.0


def written_arc(cell_name: str) -> liberty.TimingArc:
    library = liberty.read(ROOT / "lib" / "ebbxt_core_typ.lib")
    [arc] = liberty.cell_view(library.child("cell", cell_name)).arcs
    return arc


def direct_values(tmp_path, cell_name: str, slew: float, loads: list[float]) -> dict:
    cell = cells.describe("ihp-sg13g2", cell_name, TYP)
    thresholds = kit.thresholds("ihp-sg13g2", cell.library, TYP)
    target = Target(cell, TYP, thresholds, "ihp-sg13g2", "", [slew], loads, tmp_path)
    arc = characterise.arc_run(target, slew, loads, "direct", DIRECT_GAP_NS, step=DIRECT_STEP_NS)
    values = characterise.measure_run(arc, spice.execute(arc.run, "ihp-sg13g2"))

    # hold the direct run to its own edges: forty steps at least over the fastest of them
    for point in values.values():
        edge = min(point["rise_transition"] / thresholds.slew_span_rise, point["fall_transition"] / thresholds.slew_span_fall)
        assert edge / DIRECT_STEP_NS >= 40
    return values


@pytest.fixture(scope="module")
def buf_1_direct(tmp_path_factory):
    return direct_values(tmp_path_factory.mktemp("buf_1_direct"), "sg13g2_buf_1", 0.3294, [0.001, 0.0024])


@pytest.mark.parametrize("load", [0.001, 0.0024])
@pytest.mark.parametrize("table", ["rise_transition", "fall_transition"])
def test_buf_1_transitions_at_a_middle_input_transition_and_light_loads_agree_with_a_direct_run(buf_1_direct, load, table):
    # 0.001 pF is a grid point and 0.0024 pF lies between grid points of the committed typical core library
    arc = written_arc("sg13g2_buf_1")
    written = tables.bilinear(arc.index_1, arc.index_2, arc.tables[table], 0.3294, load)
    direct = buf_1_direct[(0.3294, load)][table]
    allowed = tables.allowed_error(direct, BOUND_PCT, BOUND_PS)
    assert abs(written - direct) <= allowed, (
        f"{table} at 0.3294 ns and {load:g} pF: written {written * 1e3:.2f} ps, direct {direct * 1e3:.2f} ps, "
        f"{abs(written - direct) / allowed:.2f} of the bound"
    )
