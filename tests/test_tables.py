# ------------------------------------------------------------------------------
# test_tables.py    NLDM lookup on and off the grid
# ------------------------------------------------------------------------------
import math

import pytest

from cornereffort import tables

SLEWS = [0.01, 0.04, 0.2, 1.5]
LOADS = [0.0005, 0.003, 0.02, 0.15]


def bilinear(x, y):
    return 0.02 + 0.3 * x + 5.0 * y + 40.0 * x * y


def table(function):
    return [[function(x, y) for y in LOADS] for x in SLEWS]


# ==============================================================================
# Bilinear surface
# ==============================================================================
@pytest.mark.parametrize("x, y", [
    (0.025, 0.001),     # off the grid in both axes
    (0.9,   0.1),       # last interval of each axis
    (0.04,  0.02),      # grid point
    (2.5,   0.3),       # past the last index
    (0.002, 0.0001),    # before the first index
])
def test_surface(x, y):
    value = tables.lookup(SLEWS, LOADS, table(bilinear), x, y)
    assert value == pytest.approx(bilinear(x, y), rel=1e-12)


# ==============================================================================
# Surface that is not bilinear
# ==============================================================================
INDEX_1 = [1.0, 2.0, 4.0]
INDEX_2 = [10.0, 20.0, 40.0]
VALUES  = [[1.0, 2.0,  4.0],
           [3.0, 5.0,  9.0],
           [6.0, 12.0, 20.0]]


@pytest.mark.parametrize("x, y, expected", [
    (1.5, 15.0, (1.0 + 2.0 + 3.0 + 5.0) / 4),      # first cell, middle
    (3.0, 30.0, (5.0 + 9.0 + 12.0 + 20.0) / 4),    # last cell, middle
    (3.5, 25.0, 0.25 * 0.75 * 5.0 + 0.75 * 0.75 * 12.0
                + 0.25 * 0.25 * 9.0 + 0.75 * 0.25 * 20.0),
    (2.0, 20.0, 5.0),                              # grid point
    (6.0, 40.0, -1.0 * 9.0 + 2.0 * 20.0),           # tx = 2 in the last interval
    (4.0, 60.0, -1.0 * 12.0 + 2.0 * 20.0),          # ty = 2 in the last interval
    (0.5, 15.0, 1.5 * 1.5 - 0.5 * 4.0),             # tx = -0.5 in the first interval
])
def test_hand_values(x, y, expected):
    assert tables.lookup(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(expected, rel=1e-12)


def test_linear():
    assert tables.linear([1.0, 2.0, 4.0], [3.0, 5.0, 6.0], 3.0) == pytest.approx(5.5)
    assert tables.linear([1.0, 2.0, 4.0], [3.0, 5.0, 6.0], 8.0) == pytest.approx(8.0)
    assert tables.linear([1.0, 2.0, 4.0], [3.0, 5.0, 6.0], 0.0) == pytest.approx(1.0)


# ==============================================================================
# Garbled tables
# ==============================================================================
@pytest.mark.parametrize("index_1, index_2, values", [
    (INDEX_1, INDEX_2, VALUES[:2]),                          # too few rows
    (INDEX_1, INDEX_2, [row[:2] for row in VALUES]),         # too few columns
    (INDEX_1, INDEX_2, [[1.0, 2.0, 4.0], [3.0, 5.0], [6.0, 12.0, 20.0]]),
    ([1.0, 2.0, 2.0], INDEX_2, VALUES),                      # repeated index
    (INDEX_1, [10.0, 40.0, 20.0], VALUES),                   # decreasing index
    ([1.0], [10.0], [[1.0]]),                                # one point
    ([], [], []),
    (INDEX_1, INDEX_2, [[1.0, 2.0, 4.0], [3.0, math.nan, 9.0], [6.0, 12.0, 20.0]]),
    ([1.0, math.nan, 4.0], INDEX_2, VALUES),
    (INDEX_1, INDEX_2, [["1.0", "two", "4.0"], [3.0, 5.0, 9.0], [6.0, 12.0, 20.0]]),
])
def test_garbled(index_1, index_2, values):
    with pytest.raises(ValueError):
        tables.lookup(index_1, index_2, values, 1.5, 15.0)


def test_point_not_a_number():
    with pytest.raises(ValueError):
        tables.lookup(INDEX_1, INDEX_2, VALUES, math.nan, 15.0)
