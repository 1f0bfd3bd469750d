import math

import pytest

from ebbxt import tables

SLEWS = [0.1, 0.3, 0.7]
LOADS = [1.0, 2.0, 5.0]
VALUES = [[1.0, 2.0, 4.0], [3.0, 7.0, 11.0], [6.0, 13.0, 30.0]]


def by_hand(x, y, i, j):
    u = (x - SLEWS[i]) / (SLEWS[i + 1] - SLEWS[i])
    v = (y - LOADS[j]) / (LOADS[j + 1] - LOADS[j])
    corners = VALUES[i][j], VALUES[i + 1][j], VALUES[i][j + 1], VALUES[i + 1][j + 1]
    return (1 - u) * (1 - v) * corners[0] + u * (1 - v) * corners[1] + (1 - u) * v * corners[2] + u * v * corners[3]


@pytest.mark.parametrize("x, y, i, j", [(0.2, 1.25, 0, 0), (0.5, 1.5, 1, 0), (0.25, 4.0, 0, 1), (0.6, 4.5, 1, 1)])
def test_off_grid_in_both_axes_and_the_last_interval(x, y, i, j):
    assert tables.bilinear(SLEWS, LOADS, VALUES, x, y) == pytest.approx(by_hand(x, y, i, j))


def test_grid_points_and_far_corner_are_exact():
    assert tables.bilinear(SLEWS, LOADS, VALUES, 0.3, 2.0) == 7.0
    assert tables.bilinear(SLEWS, LOADS, VALUES, 0.7, 5.0) == 30.0
    assert tables.bilinear(SLEWS, LOADS, VALUES, 0.1, 5.0) == 4.0


def test_axes_are_not_swapped():
    assert tables.bilinear(SLEWS, LOADS, VALUES, 0.7, 1.0) == 6.0
    assert tables.bilinear(SLEWS, LOADS, VALUES, 0.1, 2.0) == 2.0


@pytest.mark.parametrize("x, y", [(0.0999, 2.0), (0.7001, 2.0), (0.3, 0.999), (0.3, 5.001)])
def test_outside_the_table_fails(x, y):
    with pytest.raises(tables.TableError, match="outside"):
        tables.bilinear(SLEWS, LOADS, VALUES, x, y)


def test_garbled_tables_fail():
    with pytest.raises(tables.TableError, match="increasing"):
        tables.bilinear([0.1, 0.1, 0.7], LOADS, VALUES, 0.2, 2.0)
    with pytest.raises(tables.TableError, match="shape"):
        tables.bilinear(SLEWS, LOADS, VALUES[:2], 0.2, 2.0)
    with pytest.raises(tables.TableError, match="not finite"):
        tables.bilinear(SLEWS, LOADS, [[1, 2, 3], [4, math.nan, 6], [7, 8, 9]], 0.2, 2.0)
    with pytest.raises(tables.TableError, match="two points"):
        tables.bilinear([0.1], LOADS, [VALUES[0]], 0.1, 2.0)


def test_allowed_error_switches_from_picoseconds_to_percent_at_40_ps():
    assert tables.allowed_error(0.039, 5, 2) == pytest.approx(0.002)
    assert tables.allowed_error(0.041, 5, 2) == pytest.approx(0.00205)
    assert tables.allowed_error(-0.041, 5, 2) == pytest.approx(0.00205)
