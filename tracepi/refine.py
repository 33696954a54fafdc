"""Grid refinement (architecture, section 6; DR10): where a table's bilinear interpolation misses a
direct run at the centre of a grid cell by more than half the bound of section 11, both intervals
of that cell get their middle as a new grid point, the cell that misses by the largest share of its
bound first, as far as the cell's size budget allows. The sweep checks the centre of each grid cell
of a band (the small loads and the large slews, where the tables curve most; see band()), one round.

The centres used here choose the grid; they are never unseen points (those are drawn at random over
the whole grid by the sweep and are checked after refinement).
"""
from __future__ import annotations

from dataclasses import dataclass

from .accuracy import bound
from .table import lookup


@dataclass(frozen=True)
class Miss:
    """A grid cell's centre off the interpolation: the error and the bound there (ps)."""
    error: float
    bound: float

    @property
    def share(self) -> float:
        return self.error / self.bound


def mid(a: float, b: float) -> float:
    """The middle of an interval (the point that signoff's between-points check also takes)."""
    return (a + b) / 2


def band(n1: int, n2: int, width: int = 2) -> list[tuple[int, int]]:
    """The grid cells (i, j) checked: every cell in the first `width` load intervals or the last
    `width` slew intervals, where a table's curvature is greatest (small loads, large slews)."""
    return [(i, j) for i in range(n1 - 1) for j in range(n2 - 1) if j < width or i >= n1 - 1 - width]


def needs_point(table_ps: float, direct_ps: float) -> bool:
    """Whether the interpolation misses by more than half of 5% or 2 ps, whichever is larger."""
    return abs(table_ps - direct_ps) > 0.5 * bound(direct_ps)


def misses(index_1, index_2, values, checks, found: dict | None = None) -> dict:
    """checks: [(i, j, x1, x2, direct_ps)] at the centre of grid cell (i, j). Returns {(i, j): Miss}
    for the cells that need points, each the largest share of its bound over the checks (and over
    the misses already in `found`, which is updated)."""
    out: dict = {} if found is None else found
    for i, j, x1, x2, direct in checks:
        got = lookup(index_1, index_2, values, x1, x2)
        if needs_point(got, direct):
            miss = Miss(abs(got - direct), bound(direct))
            if (i, j) not in out or miss.share > out[(i, j)].share:
                out[(i, j)] = miss
    return out


def point_budget(file_bytes: int, max_bytes: int, bytes_per_point: int) -> int:
    """How many index points (one row or one column of every table each) fit under the budget."""
    if bytes_per_point <= 0:
        raise ValueError("bytes_per_point must be positive")
    return max(0, (max_bytes - 1 - file_bytes) // bytes_per_point)


def plan(found: dict, budget: int) -> dict:
    """{1: [slew intervals], 2: [load intervals]} to split, the largest share of the bound first,
    each cell's two intervals together, at most `budget` new index points in all."""
    out: dict = {1: set(), 2: set()}
    for (i, j), _miss in sorted(found.items(), key=lambda kv: (-kv[1].share, kv[0])):
        new = (i not in out[1]) + (j not in out[2])
        if len(out[1]) + len(out[2]) + new > budget:
            break
        out[1].add(i)
        out[2].add(j)
    return {a: sorted(ks) for a, ks in out.items() if ks}


def trim(found: dict, split: dict, fits) -> dict | None:
    """The largest plan within `split` that `fits(plan)` accepts: the plan again with one index point
    fewer at a time, each a part of the one before (plan takes the cells in the same order), so that
    every point of it has been run. None when the plans that fit leave a cell that misses by the whole
    bound unsplit."""
    count = sum(len(v) for v in split.values())
    while not fits(split):
        count -= 1
        if count < 0:
            return None
        split = plan(found, count)
        if unsplit_over_bound(found, split):
            return None
    return split


def unsplit_over_bound(found: dict, split: dict) -> dict:
    """The cells whose centre misses by more than the whole bound and that the plan does not split:
    such a cell leaves its table out at this step."""
    return {ij: m for ij, m in found.items() if m.error > m.bound
            and not (ij[0] in split.get(1, []) and ij[1] in split.get(2, []))}


def refined(index: list[float], intervals: list[int]) -> list[float]:
    """The index with the middle of each listed interval inserted."""
    new = list(index)
    for k in sorted(intervals, reverse=True):
        new.insert(k + 1, mid(index[k], index[k + 1]))
    return new
