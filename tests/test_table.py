import math

import pytest

from tracepi.table import TableError, lookup, lookup1

# v = x1*x2 + x1**2 on an uneven grid; not bilinear, and not symmetric in
# its axes, so looking up with the axes swapped gives different numbers.
INDEX_1 = [1.0, 2.0, 5.0, 10.0]   # input slew
INDEX_2 = [1.0, 4.0, 6.0, 9.0]    # load
VALUES = [
    [2.0, 5.0, 7.0, 10.0],        # x1 = 1
    [6.0, 12.0, 16.0, 22.0],      # x1 = 2
    [30.0, 45.0, 55.0, 70.0],     # x1 = 5
    [110.0, 140.0, 160.0, 190.0], # x1 = 10
]


def at(x1, x2):
    return lookup(INDEX_1, INDEX_2, VALUES, x1, x2)


def test_inside_middle_cell():
    # cell x1 in [2, 5], x2 in [4, 6]; d1 = 1/3, d2 = 1/2
    # x2 = 4: 12 + (45 - 12)/3 = 23;  x2 = 6: 16 + (55 - 16)/3 = 29
    # 23 + (29 - 23)/2 = 26   (the function itself gives 24)
    assert at(3.0, 5.0) == pytest.approx(26.0)


def test_last_interval_of_both_axes():
    # cell x1 in [5, 10], x2 in [6, 9]; d1 = 2/5, d2 = 2/3
    # x2 = 6: 55 + 0.4*105 = 97;  x2 = 9: 70 + 0.4*120 = 118
    # 97 + (2/3)*21 = 111
    assert at(7.0, 8.0) == pytest.approx(111.0)


def test_beyond_last_index_extrapolates_from_last_cell():
    # last cell; d1 = (12-5)/5 = 1.4, d2 = (10-6)/3 = 4/3
    # x2 = 6: 55 + 1.4*105 = 202;  x2 = 9: 70 + 1.4*120 = 238
    # 202 + (4/3)*36 = 250   (clamping would give 190)
    assert at(12.0, 10.0) == pytest.approx(250.0)


def test_below_first_index_extrapolates_from_first_cell():
    # first cell; d1 = (0.5-1)/1 = -0.5, d2 = (0-1)/3 = -1/3
    # x2 = 1: 2 - 0.5*4 = 0;  x2 = 4: 5 - 0.5*7 = 1.5
    # 0 - (1/3)*1.5 = -0.5   (clamping would give 2)
    assert at(0.5, 0.0) == pytest.approx(-0.5)


def test_each_axis_picks_its_own_interval():
    # x1 beyond the grid, x2 inside: d1 = (12-5)/5 = 1.4 on [5, 10],
    # d2 = 1/2 on [4, 6]
    # x2 = 4: 45 + 1.4*95 = 178;  x2 = 6: 55 + 1.4*105 = 202;  mean 190
    assert at(12.0, 5.0) == pytest.approx(190.0)


def test_grid_points_return_their_values():
    assert at(5.0, 6.0) == 55.0
    assert at(10.0, 9.0) == 190.0
    assert at(1.0, 1.0) == 2.0


def test_lookup1_inside_and_outside():
    index, values = [1.0, 2.0, 5.0], [2.0, 6.0, 30.0]
    assert lookup1(index, values, 3.0) == pytest.approx(14.0)   # 6 + (1/3)*24
    assert lookup1(index, values, 7.0) == pytest.approx(46.0)   # 6 + (5/3)*24
    assert lookup1(index, values, 0.0) == pytest.approx(-2.0)   # 2 - 1*4


def test_lookup1_single_point_is_a_constant():
    assert lookup1([3.0], [7.0], 100.0) == 7.0


@pytest.mark.parametrize(
    "index_1, index_2, values",
    [
        ([1.0, 5.0, 2.0, 10.0], INDEX_2, VALUES),            # unsorted index_1
        (INDEX_1, [1.0, 4.0, 4.0, 9.0], VALUES),             # repeated index_2
        (INDEX_1, INDEX_2, [row[:3] for row in VALUES]),     # wrong shape
        (INDEX_1, INDEX_2, VALUES[:3]),                      # missing row
        (INDEX_1, INDEX_2, VALUES[:3] + [[1.0, 2.0]]),       # ragged
        (INDEX_1, INDEX_2, VALUES[:3] + [[1.0, math.nan, 2.0, 3.0]]),  # NaN
        ([1.0], [1.0, 2.0], [[1.0, 2.0]]),                   # 1-point axis in 2-D
        (INDEX_1, INDEX_2, [[str(v) for v in row] for row in VALUES]),  # text
    ],
)
def test_garbled_table_fails(index_1, index_2, values):
    with pytest.raises(TableError):
        lookup(index_1, index_2, values, 3.0, 5.0)


def test_garbled_1d_table_and_query_fail():
    with pytest.raises(TableError):
        lookup1([2.0, 1.0], [1.0, 2.0], 1.5)
    with pytest.raises(TableError):
        lookup1([1.0, 2.0], [1.0, 2.0, 3.0], 1.5)
    with pytest.raises(TableError):
        lookup1([], [], 1.0)
    with pytest.raises(TableError):
        at(math.nan, 5.0)
