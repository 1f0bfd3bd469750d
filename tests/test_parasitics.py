import math

import pytest

from ebbxt import openrcx, parasitics, stack

METAL = stack.kit_stack("ihp-sg13g2")


def test_metal3_at_minimum_width_and_spacing_by_hand():
    # from the typical ITF: Metal3 0.49 um thick with RPSQ 0.088, held in ox3 (1.03 um, er 4.1) with Metal4
    # above it, and Metal2 (0.49 um) held in ox2 (1.03 um) below it, so each plane lies 0.54 um away
    w, s, t, h = 0.2, 0.21, 0.49, 1.03 - 0.49
    epsilon = 8.8541878128e-3 * 4.1
    resistance = 0.088 / w
    one_plane = w / h + 2.04 * (s / (s + 0.54 * h)) ** 1.77 * (t / (t + 4.53 * h)) ** 0.07
    ground = 2 * epsilon * one_plane
    coupling = epsilon * (
        1.41 * (t / s) * math.exp(-4 * s / (s + 8.01 * h))
        + 2.37 * (w / (w + 0.31 * s)) ** 0.28 * (h / (h + 8.96 * s)) ** 0.76 * math.exp(-2 * s / (s + 6 * h))
    )
    assert (resistance, ground, coupling) == pytest.approx((0.44, 0.0549, 0.1217), rel=2e-3)

    found = parasitics.line(METAL, "Metal3", w, s)
    assert found.resistance == pytest.approx(resistance, rel=0.10)
    assert found.ground == pytest.approx(ground, rel=0.10)
    assert found.coupling == pytest.approx(coupling, rel=0.10)
    assert found.total == pytest.approx(ground + 2 * coupling, rel=0.10)


def test_each_term_of_the_wong_lee_and_ma_expressions_by_hand():
    # Metal3 at 0.2 um wide and 0.21 um apart, 0.49 um thick and 0.54 um from each plane:
    #   sidewall    1.41 (0.49 / 0.21) exp(-0.84 / 4.5354) = 3.29 x exp(-0.185210) = 3.29 x 0.830930 = 2.73376
    #   fringe      2.37 (0.2 / 0.2651)^0.28 (0.54 / 2.4216)^0.76 exp(-0.42 / 3.45)
    #             = 2.37 x 0.754432^0.28 x 0.222993^0.76 x exp(-0.121739)
    #             = 2.37 x 0.924131 x 0.319670 x 0.885379 = 0.619887
    #   plate       0.2 / 0.54 = 0.370370
    #   one edge    1.02 (0.21 / 0.5016)^1.77 (0.49 / 2.9362)^0.07 = 1.02 x 0.214139 x 0.882203 = 0.192692
    #   open edge   1.02 x 0.882203 = 0.899847
    #   epsilon     8.8541878128e-3 x 4.1 = 0.0363022 fF/um
    #   Cc          0.0363022 x (2.73376 + 0.619887) = 0.121745 fF/um
    #   Cg          2 x 0.0363022 x (0.370370 + 2 x 0.192692) = 0.0548711 fF/um
    w, s, t, h = 0.2, 0.21, 0.49, 0.54
    sidewall = parasitics.coupling(w, t, s, h) - parasitics.coupling(w, 0.0, s, h)
    assert sidewall == pytest.approx(2.73376, rel=1e-5)
    assert parasitics.coupling(w, 0.0, s, h) == pytest.approx(0.619887, rel=1e-5)
    assert parasitics.side_fringe(t, s, h) == pytest.approx(0.192692, rel=1e-5)
    assert parasitics.side_fringe(t, math.inf, h) == pytest.approx(0.899847, rel=1e-5)
    assert parasitics.plane_ground(w, t, h, s, s) == pytest.approx(0.370370 + 2 * 0.192692, rel=1e-5)
    assert parasitics.plane_ground(w, t, h, s, math.inf) == pytest.approx(0.370370 + 0.192692 + 0.899847, rel=1e-5)

    found = parasitics.line(METAL, "Metal3", w, s)
    assert (found.coupling, found.ground) == pytest.approx((0.121745, 0.0548711), rel=1e-5)


def test_the_planes_of_each_routing_layer():
    gaps = {}
    for name in parasitics.ROUTE_LAYERS:
        _, upper, lower, _ = parasitics.planes(METAL, name)
        gaps[name] = (upper.gap, lower.gap)
    assert gaps["Metal2"] == pytest.approx((0.54, 0.50))
    assert gaps["Metal3"] == pytest.approx((0.54, 0.54))
    assert gaps["Metal5"] == pytest.approx((0.85, 0.54))
    assert gaps["TopMetal1"] == pytest.approx((2.80, 0.85))


def test_stacked_dielectrics_act_in_series():
    gap, permittivity = parasitics.series([(1.0, 4.0), (1.0, 2.0)])
    assert gap == 2.0 and permittivity == pytest.approx(2 / (1 / 4 + 1 / 2))


@pytest.mark.parametrize("layer", ["Metal1", "TopMetal2"])
def test_a_layer_without_a_plane_on_both_sides_fails(layer):
    with pytest.raises(parasitics.ParasiticsError, match="no routing plane on both sides"):
        parasitics.line(METAL, layer, 2.0, 2.0)


@pytest.mark.parametrize("width, spacing, fails", [(0.2, 0.21, False), (0.1999, 0.21, True), (0.2, 0.2099, True)])
def test_the_minimum_width_and_spacing_are_limits(width, spacing, fails):
    if fails:
        with pytest.raises(parasitics.ParasiticsError, match="below the minimum"):
            parasitics.line(METAL, "Metal3", width, spacing)
    else:
        parasitics.line(METAL, "Metal3", width, spacing)


def test_coupling_falls_and_ground_rises_as_the_neighbours_move_away():
    near, far = parasitics.line(METAL, "Metal3", 0.2, 0.21), parasitics.line(METAL, "Metal3", 0.2, 2.0)
    assert far.coupling < near.coupling / 4
    assert near.ground < far.ground < far.isolated_ground
    assert parasitics.ground(METAL, "Metal3", 0.2, 0.21, math.inf) == pytest.approx((near.ground + near.isolated_ground) / 2)


@pytest.mark.parametrize("layer", parasitics.ROUTE_LAYERS)
def test_each_route_layer_against_the_kit_openrcx_rules(layer):
    # at the rules' own width and first distance, between the layers below and above; the ground
    # term is judged only inside the total, because the two methods differ by up to 3 times there
    rules = openrcx.kit_rules("ihp-sg13g2")
    number = {name: stack.ROUTING_LAYERS.index(name) + 1 for name in stack.ROUTING_LAYERS}
    below, above = number[layer] - 1, number[layer] + 1
    pattern = rules.pattern(number[layer], below, above)
    spacing = pattern.rows[0].distance
    row = rules.at(number[layer], below, above, pattern.width, spacing)
    found = parasitics.line(METAL, layer, pattern.width, spacing)
    for ours, theirs in ((found.coupling, row.coupling), (found.total, row.fringe + 2 * row.coupling)):
        assert 1 / 1.5 <= ours / theirs <= 1.5
