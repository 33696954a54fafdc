"""NLDM table lookup, done the way OpenSTA does it.

Liberty names the axes: index_1 is the input slew, index_2 the output load,
and values[i][j] belongs to (index_1[i], index_2[j]) (Liberty Reference
Manual, "lu_table_template group").

The arithmetic follows OpenSTA's table model (Table1 and Table2 findValue,
TableAxis findAxisIndex): on each axis pick the interval [k, k+1] with
index[k] <= x < index[k+1]; a point at or below the first index uses the
first interval, a point at or above the last index uses the last interval.
The value is then the bilinear blend of that cell's four corners, with the
fractional positions left unclamped, so outside the grid it extrapolates
linearly from the edge cell.  OpenSTA computes in single precision; this
module computes in double.

Validation is strict: every index must be one-dimensional, finite and
strictly increasing; the values must have the shape the indices give and be
finite; the query point must be a finite real.  Anything else raises
TableError.  A 2-D table needs at least two points on each axis.  A 1-D
table may have a single point: it is then a constant, and lookup1 returns
that value for every x1 (OpenSTA treats a one-point axis of a 2-D table the
same way).  A 2-D table with a one-point axis is refused here; take its
single row or column and call lookup1 instead.
"""

from numbers import Real

import numpy as np


class TableError(ValueError):
    """A table or a query point that cannot be looked up."""


def lookup(index_1, index_2, values, x1, x2) -> float:
    """Value of a 2-D table at input slew x1 and load x2."""
    axis_1 = _axis("index_1", index_1, min_points=2)
    axis_2 = _axis("index_2", index_2, min_points=2)
    grid = _numeric("values", values)
    if grid.shape != (axis_1.size, axis_2.size):
        raise TableError(
            f"values has shape {grid.shape}, but index_1 and index_2 "
            f"give ({axis_1.size}, {axis_2.size})"
        )
    _finite("values", grid)
    i, d1 = _interval(axis_1, _point("x1", x1))
    j, d2 = _interval(axis_2, _point("x2", x2))
    y00 = grid[i, j]
    y10 = grid[i + 1, j]
    y01 = grid[i, j + 1]
    y11 = grid[i + 1, j + 1]
    return float(
        (1 - d1) * (1 - d2) * y00
        + d1 * (1 - d2) * y10
        + d1 * d2 * y11
        + (1 - d1) * d2 * y01
    )


def lookup1(index_1, values, x1) -> float:
    """Value of a 1-D table at x1."""
    axis = _axis("index_1", index_1, min_points=1)
    line = _numeric("values", values)
    if line.shape != (axis.size,):
        raise TableError(
            f"values has shape {line.shape}, but index_1 gives ({axis.size},)"
        )
    _finite("values", line)
    x = _point("x1", x1)
    if axis.size == 1:
        return float(line[0])
    i, d = _interval(axis, x)
    return float((1 - d) * line[i] + d * line[i + 1])


def _numeric(name, data):
    try:
        arr = np.asarray(data)
    except (ValueError, TypeError) as exc:
        raise TableError(f"{name} is not a rectangular array of numbers: {exc}") from exc
    if arr.dtype.kind not in "iuf":
        raise TableError(f"{name} must hold numbers, got dtype {arr.dtype}")
    return arr.astype(np.float64)


def _finite(name, arr):
    bad = np.argwhere(~np.isfinite(arr))
    if bad.size:
        where = tuple(int(k) for k in bad[0])
        raise TableError(f"{name} has a non-finite entry at {where}: {arr[where]}")


def _axis(name, index, min_points):
    arr = _numeric(name, index)
    if arr.ndim != 1:
        raise TableError(f"{name} must be one-dimensional, got shape {arr.shape}")
    if arr.size < min_points:
        raise TableError(
            f"{name} has {arr.size} point(s); this lookup needs at least {min_points}"
        )
    _finite(name, arr)
    steps = np.diff(arr)
    if np.any(steps <= 0):
        k = int(np.argmax(steps <= 0))
        raise TableError(
            f"{name} is not strictly increasing: "
            f"{name}[{k}] = {arr[k]}, {name}[{k + 1}] = {arr[k + 1]}"
        )
    return arr


def _point(name, x):
    if isinstance(x, bool) or not isinstance(x, Real):
        raise TableError(f"{name} must be a real number, got {x!r}")
    x = float(x)
    if not np.isfinite(x):
        raise TableError(f"{name} must be finite, got {x}")
    return x


def _interval(axis, x):
    """Lower corner k of the interval used for x, and x's fraction along it.

    As OpenSTA's TableAxis findAxisIndex: the first interval at or below the
    first index, the last interval at or above the last index, otherwise the
    k with axis[k] <= x < axis[k+1].  The fraction is not clamped.
    """
    if x <= axis[0]:
        k = 0
    elif x >= axis[-1]:
        k = axis.size - 2
    else:
        k = int(np.searchsorted(axis, x, side="right")) - 1
    return k, (x - axis[k]) / (axis[k + 1] - axis[k])
