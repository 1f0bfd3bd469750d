import os

import pytest

from ebbxt import openrcx
from ebbxt.openrcx import RulesError

HEADER = """Extraction Rules for OpenRCX

DIAGMODEL ON

LayerCount 4
DensityRate 1  0

DensityModel 0
"""

OVER = """
Metal 3 OVER
WIDTH Table 1 entries:  0.2

Metal 3 OVER 2
DIST count 3 width 0.2
0.21 0.000117179 1.78245e-05 0.00022
0.42 0.00006 0.00003 0.00025
0.84 0.00002 0.00005 0.00031
END DIST
"""

UNDER = """
Metal 3 UNDER
WIDTH Table 1 entries:  0.2

Metal 3 UNDER 4
DIST count 2 width 0.2
0.21 0.000116661 1.78864e-05 0.00022
0.42 0 9.0e-05 0.00022
END DIST

Metal 3 DIAGUNDER
WIDTH Table 1 entries:  0.2

Metal 3 DIAGUNDER 4
DIST count 2 width 0.2
0 0 2.0e-05 0.00022
0.21 0 1.0e-05 0.00022
END DIST
"""

OVERUNDER = """
Metal 3 OVERUNDER
WIDTH Table 1 entries:  0.2

Metal 3 OVER 2 UNDER 4
DIST count 2 width 0.2
0.21 0.000113875 2.67116e-05 0.00022
0.42 0 9.46273e-05 0.00022
END DIST
"""


def rules_text(*blocks):
    return HEADER + "".join(blocks) + "END DensityModel 0\n"


GOOD = rules_text(OVER, OVERUNDER)


def line_of(text, fragment):
    return next(number for number, line in enumerate(text.splitlines(), start=1) if fragment in line)


def test_reads_two_patterns_in_ff_per_um():
    rules = openrcx.parse(GOOD, "small.rules")
    assert rules.layer_count == 4
    assert [(p.metal, p.kind, p.over, p.under, p.width) for p in rules.patterns] == [
        (3, "OVER", 2, None, 0.2),
        (3, "OVERUNDER", 2, 4, 0.2),
    ]
    first = rules.patterns[0].rows[0]
    assert first.distance == 0.21
    assert first.coupling == pytest.approx(0.117179)
    assert first.fringe == pytest.approx(0.0178245)
    assert first.resistance == 0.00022


def test_at_gives_rows_and_interpolates_between_them():
    rules = openrcx.parse(GOOD, "small.rules")
    assert rules.at(3, 2, None, 0.2, 0.42) == rules.patterns[0].rows[1]

    # a third of the way from 0.21 to 0.42
    row = rules.at(3, 2, None, 0.2, 0.28)
    assert (row.coupling, row.fringe, row.resistance) == pytest.approx((0.0981193333, 0.021883, 0.00023))

    # three quarters of the way from 0.42 to 0.84
    row = rules.at(3, 2, None, 0.2, 0.735)
    assert (row.coupling, row.fringe, row.resistance) == pytest.approx((0.03, 0.045, 0.000295))

    for distance in (0.2, 0.85):
        with pytest.raises(RulesError, match="Metal 3 OVER 2 covers 0.21 to 0.84 um"):
            rules.at(3, 2, None, 0.2, distance)


NARROW = """DIST count 2 width 0.2
0.21 0.000117179 1.78245e-05 0.00022
0.42 0.00006 0.00003 0.00025
END DIST
"""

WIDE = """DIST count 2 width 0.4
0.21 0.00013 2.5e-05 0.00011
0.42 0.00007 0.00004 0.000125
END DIST
"""


def two_widths(*blocks):
    return rules_text("\nMetal 3 OVER\nWIDTH Table 2 entries:  0.2 0.4\n\nMetal 3 OVER 2\n" + "".join(blocks), OVERUNDER)


@pytest.mark.parametrize("blocks", [(NARROW, WIDE), (WIDE, NARROW)])
def test_at_takes_the_pattern_of_the_width_in_either_order(blocks):
    rules = openrcx.parse(two_widths(*blocks), "small.rules")
    assert sorted(p.width for p in rules.patterns if p.kind == "OVER") == [0.2, 0.4]
    assert rules.at(3, 2, None, 0.2, 0.21).coupling == pytest.approx(0.117179)
    assert rules.at(3, 2, None, 0.4, 0.21).coupling == pytest.approx(0.13)

    # halfway from 0.21 to 0.42 on the wide pattern
    row = rules.at(3, 2, None, 0.4, 0.315)
    assert (row.coupling, row.fringe, row.resistance) == pytest.approx((0.1, 0.0325, 0.0001175))

    with pytest.raises(RulesError, match="2 patterns Metal 3 OVER 2, not one"):
        rules.pattern(3, 2, None)


@pytest.mark.parametrize("width, wide", [(0.1996, False), (0.2004, False), (0.3996, True), (0.4004, True)])
def test_a_width_within_half_a_nanometre_is_held(width, wide):
    rules = openrcx.parse(two_widths(NARROW, WIDE), "small.rules")
    assert rules.pattern(3, 2, None, width).width == (0.4 if wide else 0.2)
    assert rules.at(3, 2, None, width, 0.21).coupling == pytest.approx(0.13 if wide else 0.117179)


@pytest.mark.parametrize("width", [0.1994, 0.2006, 0.3, 0.3994, 0.4006])
def test_a_width_that_the_rules_do_not_hold_is_refused(width):
    rules = openrcx.parse(two_widths(NARROW, WIDE), "small.rules")
    with pytest.raises(RulesError, match=f"^small.rules: Metal 3 OVER 2 is given 0.2, 0.4 um wide, not {width:g} um$"):
        rules.at(3, 2, None, width, 0.21)


def test_pattern_tells_over_under_and_diagonal_apart():
    rules = openrcx.parse(rules_text(OVER, UNDER, OVERUNDER), "small.rules")
    assert rules.pattern(3, 2, None).kind == "OVER"
    assert rules.pattern(3, None, 4).kind == "UNDER"
    assert rules.pattern(3, None, 4, kind="DIAGUNDER").rows[0].distance == 0
    assert rules.pattern(3, 2, 4).kind == "OVERUNDER"
    missing = [(4, 2, "Metal 3 OVER 4 UNDER 2"), (None, 2, "Metal 3 UNDER 2"), (4, None, "Metal 3 OVER 4")]
    for over, under, asked in missing:
        with pytest.raises(RulesError, match=f"no pattern {asked}$"):
            rules.pattern(3, over, under)
    with pytest.raises(RulesError, match="no pattern Metal 3 DIAGUNDER 2"):
        rules.pattern(3, 2, None, kind="DIAGUNDER")


@pytest.mark.parametrize(
    "old, new, at, message",
    [
        ("Extraction Rules for OpenRCX", "Extraction Rules", "Extraction", "first line"),
        ("DensityRate 1  0", "DensityRate 1  0\nDensitySlope 2", "DensitySlope", "cannot read header line"),
        ("LayerCount 4\n", "", "DensityModel 0", "DensityModel before any LayerCount"),
        ("LayerCount 4", "LayerCount 7", "LayerCount", "highest metal is 4"),
        ("Metal 3 OVERUNDER", "Metal 3 SIDEWAYS", "SIDEWAYS", "unknown block kind"),
        ("DIST count 3", "DIST count 4", "DIST count 4", "DIST count 4 but 3 rows follow"),
        ("0.42 0.00006 0.00003 0.00025", "0.42 0.00006 0.00025", "0.42 0.00006", "does not hold four numbers"),
        ("0.42 0.00006 0.00003 0.00025", "0.42 0.00006 x 0.00025", "0.42 0.00006", "does not hold four numbers"),
        ("0.84 0.00002", "0.42 0.00002", "0.42 0.00002", "distance 0.42 does not follow 0.42"),
        ("0.00031\nEND DIST", "0.00031", "DIST count 3", "not closed by END DIST"),
        ("END DIST\nEND DensityModel 0\n", "", "DIST count 2", "not closed by END DIST before the end"),
    ],
)
def test_garbled_rules_fail_with_their_line(old, new, at, message):
    text = GOOD.replace(old, new, 1)
    assert text != GOOD
    with pytest.raises(RulesError, match=f"^small.rules:{line_of(text, at)}: .*{message}"):
        openrcx.parse(text, "small.rules")


def test_missing_file_fails(tmp_path):
    with pytest.raises(RulesError, match="absent.rules"):
        openrcx.read(tmp_path / "absent.rules")


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="PDK_ROOT is not set")
def test_reads_the_kit_rules_whole():
    rules = openrcx.kit_rules("ihp-sg13g2")
    assert rules.layer_count == 7
    assert max(p.metal for p in rules.patterns) == 7

    # first row of Metal 3 OVER 2 UNDER 4
    row = rules.at(3, 2, 4, 0.2, 0.21)
    assert (row.coupling, row.fringe) == pytest.approx((0.113875, 0.0267116))

    # TopMetal1 is given at 1.64 um only, so its 1.5 um minimum is refused at any distance
    assert rules.at(6, 5, 7, 1.64, 3.0).distance == 3.0
    for distance in (1.5, 3.0):
        with pytest.raises(RulesError, match="Metal 6 OVER 5 UNDER 7 is given 1.64 um wide, not 1.5 um"):
            rules.at(6, 5, 7, 1.5, distance)
    with pytest.raises(RulesError, match="Metal 3 OVER 2 UNDER 4 is given 0.2 um wide, not 0.4 um"):
        rules.at(3, 2, 4, 0.4, 0.21)


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="PDK_ROOT is not set")
def test_the_kit_rules_write_lengths_to_the_nanometre():
    # the width tolerance of half a nanometre holds only while no length is written finer
    rules = openrcx.kit_rules("ihp-sg13g2")
    lengths = [p.width for p in rules.patterns] + [row.distance for p in rules.patterns for row in p.rows]
    assert len(lengths) > 1000
    assert all(abs(1000 * length - round(1000 * length)) < 1e-6 for length in lengths)
