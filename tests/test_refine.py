"""refine.py: a table that needs a point gets one, one that does not gets none, the budget stops it."""
import pytest

from tracepi import refine

I1 = [10.0, 20.0, 40.0, 80.0]
I2 = [1.0, 2.0, 4.0]
# delay that is linear in load and in slew: bilinear interpolation is exact
LINEAR = [[2 * s + 5 * c for c in I2] for s in I1]


def centres(f):
    return [(i, j, refine.mid(I1[i], I1[i + 1]), refine.mid(I2[j], I2[j + 1]),
             f(refine.mid(I1[i], I1[i + 1]), refine.mid(I2[j], I2[j + 1])))
            for i in range(len(I1) - 1) for j in range(len(I2) - 1)]


def test_linear_table_needs_no_point():
    assert refine.misses(I1, I2, LINEAR, centres(lambda s, c: 2 * s + 5 * c)) == {}


def test_curved_table_gets_points_where_it_misses():
    # delay = 30 + s^2/4 + 5c (ps). In the cell of slews [40, 80]: at the centre s = 60 the table
    # interpolates 30 + (400 + 1600)/2 = 1030 (+5c), the direct value is 30 + 900 = 930: off by 100 ps,
    # past half of 5% (23.25 ps). In [20, 40]: 30 + 250 = 280 against 30 + 225 = 255: off by 25 ps,
    # past half of 5% of 255 (6.4 ps). In [10, 20]: 30 + 62.5 = 92.5 against 86.25: off by 6.25 ps,
    # past 2.2 ps (half of 5% of 86.25).
    f = lambda s, c: 30 + s * s / 4 + 5 * c
    values = [[f(s, c) for c in I2] for s in I1]
    m = refine.misses(I1, I2, values, centres(f))
    assert m[(2, 0)].error == pytest.approx(100.0, abs=1e-9)
    assert m[(1, 1)].error == pytest.approx(25.0, abs=1e-9)
    assert m[(0, 0)].error == pytest.approx(6.25, abs=1e-9)
    # the bound at each centre: 5% of the direct value, or 2 ps
    assert m[(2, 0)].bound == pytest.approx(0.05 * f(60, 1.5))
    assert m[(0, 0)].bound == pytest.approx(0.05 * f(15, 1.5))


def test_a_cell_keeps_its_largest_share_over_checks_in_either_order():
    # two checks of one grid cell: 6 ps against a 10 ps bound (direct 200 ps), 3 ps against 2 ps
    # (direct 20 ps); both need a point, and the second is the larger share of its bound
    one = (0, 0, 15.0, 1.5, 200.0)
    two = (0, 0, 15.0, 1.5, 20.0)
    flat_200 = [[206.0] * len(I2) for _ in I1]
    flat_20 = [[23.0] * len(I2) for _ in I1]
    for order in ((one, flat_200, two, flat_20), (two, flat_20, one, flat_200)):
        found = {}
        assert refine.misses(I1, I2, order[1], [order[0]], found)
        refine.misses(I1, I2, order[3], [order[2]], found)
        assert found[(0, 0)] == refine.Miss(3.0, 2.0)


def test_just_inside_and_just_past_half_bound():
    # direct 100 ps: half the bound is 2.5 ps
    assert not refine.needs_point(102.49, 100.0)
    assert refine.needs_point(102.51, 100.0)
    # direct 20 ps: 5% is 1 ps, so the 2 ps floor holds; half is 1 ps
    assert not refine.needs_point(20.99, 20.0)
    assert refine.needs_point(21.01, 20.0)


def test_budget_stops_it_and_worst_goes_first_in_either_order():
    miss = {(0, 0): refine.Miss(3.0, 10.0), (2, 1): refine.Miss(9.0, 10.0), (1, 1): refine.Miss(5.0, 10.0)}
    assert refine.plan(miss, 0) == {}
    assert refine.plan(miss, 1) == {}                       # a cell needs its two intervals
    assert refine.plan(miss, 2) == {1: [2], 2: [1]}         # the worst cell first
    assert refine.plan(miss, 3) == {1: [1, 2], 2: [1]}      # (1, 1) shares load interval 1
    assert refine.plan(dict(reversed(list(miss.items()))), 3) == {1: [1, 2], 2: [1]}
    assert refine.point_budget(40_000, 51_200, 5_000) == 2
    assert refine.point_budget(50_000, 51_200, 5_000) == 0
    assert refine.point_budget(51_300, 51_200, 5_000) == 0
    with pytest.raises(ValueError):
        refine.point_budget(1, 2, 0)


def test_budget_goes_by_share_of_the_bound_not_by_picoseconds():
    # 3 ps against a 2 ps bound (1.5 of it) goes before 4 ps against a 10 ps bound (0.4 of it)
    small = {(0, 0): refine.Miss(3.0, 2.0)}
    large = {(2, 1): refine.Miss(4.0, 10.0)}
    for miss in ({**small, **large}, {**large, **small}):
        assert refine.plan(miss, 2) == {1: [0], 2: [0]}
        assert refine.unsplit_over_bound(miss, refine.plan(miss, 2)) == {}
        assert refine.plan(miss, 4) == {1: [0, 2], 2: [0, 1]}


def test_whole_bound_leaves_out_only_what_is_not_split():
    just_past = refine.Miss(2.01, 2.0)
    just_inside = refine.Miss(2.0, 2.0)
    assert refine.unsplit_over_bound({(0, 0): just_past}, {}) == {(0, 0): just_past}
    assert refine.unsplit_over_bound({(0, 0): just_inside}, {}) == {}
    assert refine.unsplit_over_bound({(0, 0): just_past}, {1: [0], 2: [0]}) == {}
    # split in one axis only is not a split of that cell
    assert refine.unsplit_over_bound({(0, 0): just_past}, {1: [0], 2: [1]}) == {(0, 0): just_past}


def test_refined_index_inserts_middles():
    assert refine.refined([10.0, 40.0, 160.0], [1]) == [10.0, 40.0, 100.0, 160.0]
    assert refine.refined([10.0, 40.0, 160.0], [0, 1]) == [10.0, 25.0, 40.0, 100.0, 160.0]


def test_band_covers_first_loads_and_last_slews():
    cells = refine.band(7, 7)
    assert len(cells) == 6 * 6 - 4 * 4        # 36 cells less the 4x4 block away from both edges
    assert (0, 0) in cells and (5, 5) in cells and (5, 1) in cells and (0, 1) in cells
    assert (3, 2) not in cells and (0, 5) not in cells
    assert (4, 3) in cells                    # slew interval 4 is one of the last two


# trim: a refined file past the size budget keeps the largest part of its split that fits
# (signoff/pending plan:refine:size_estimate: FAx1 at SS ended at 51275 bytes and was left out)

def _bytes_of(split, base=40_000, per_point=3_000):
    """A file's bytes: each index point of the split adds per_point."""
    return base + per_point * sum(len(v) for v in split.values())


def test_trim_keeps_a_split_that_fits_as_it_is():
    miss = {(2, 1): refine.Miss(9.0, 10.0), (1, 1): refine.Miss(6.0, 10.0)}
    split = refine.plan(miss, 3)
    seen = []
    assert refine.trim(miss, split, lambda s: seen.append(s) or _bytes_of(s) < 51_200) == split
    assert seen == [split]                                  # tried once, as planned


def test_trim_drops_the_least_share_first_in_either_order():
    miss = {(0, 0): refine.Miss(6.0, 10.0), (2, 1): refine.Miss(9.0, 10.0), (1, 1): refine.Miss(7.0, 10.0)}
    for order in (miss, dict(reversed(list(miss.items())))):
        split = refine.plan(order, 5)
        assert split == {1: [0, 1, 2], 2: [0, 1]}           # all three cells: 5 points, 55 000 bytes
        assert refine.trim(order, split, lambda s: _bytes_of(s) < 55_001) == split
        # just past with the whole split; (0, 0), the least share, drops its two intervals: 49 000 bytes
        assert refine.trim(order, split, lambda s: _bytes_of(s) < 55_000) == {1: [1, 2], 2: [1]}
        assert refine.trim(order, split, lambda s: _bytes_of(s) < 49_001) == {1: [1, 2], 2: [1]}
        # just past that: (1, 1) goes too, and (2, 1), the worst, stays
        assert refine.trim(order, split, lambda s: _bytes_of(s) < 49_000) == {1: [2], 2: [1]}


def test_trim_gives_none_when_a_cell_past_the_whole_bound_would_be_unsplit():
    past = {(2, 1): refine.Miss(10.5, 10.0), (0, 0): refine.Miss(6.0, 10.0)}
    split = refine.plan(past, 4)
    assert split == {1: [0, 2], 2: [0, 1]}
    # dropping (0, 0) fits and keeps (2, 1) split
    assert refine.trim(past, split, lambda s: _bytes_of(s) < 47_000) == {1: [2], 2: [1]}
    # nothing that still splits (2, 1) fits: left out, not written unsplit
    assert refine.trim(past, split, lambda s: _bytes_of(s) < 45_000) is None


def test_trim_gives_none_when_not_even_the_unrefined_file_fits():
    inside = {(0, 0): refine.Miss(1.5, 2.0)}               # 0.75 of the bound: split if it fits
    assert refine.trim(inside, {1: [0], 2: [0]}, lambda s: _bytes_of(s) < 40_000) is None
    assert refine.trim(inside, {1: [0], 2: [0]}, lambda s: _bytes_of(s) < 40_001) == {}
