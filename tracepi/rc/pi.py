"""The pi model of an RC tree by O'Brien and Savarino: C_near at the driver, R, then C_far.

The pi's admittance is C_near s + C_far s / (1 + R C_far s), whose first three moments are
C_near + C_far, -R C_far^2 and R^2 C_far^3. Setting them equal to the tree's gives
C_far = y2^2 / y3, C_near = y1 - y2^2 / y3 and R = -y3^2 / y2^3.
"""
from __future__ import annotations

from dataclasses import dataclass

from tracepi.rc.moments import admittance, nodal_admittance
from tracepi.rc.spef import Net, RcError

ROUNDING = 1e-12   # share of C_total
# The recursion from the leaves and the nodal solution agree within 1e-13 on the trees of the tests
# and the adder's nets of the mapping check; a fault in either moves a moment by far more than this.
AGREEMENT = 1e-6   # share of each moment
LUMPED = "C_total alone: the tree has no resistance in front of its capacitance (y2 = y3 = 0)"


@dataclass(frozen=True)
class Pi:
    c_near: float   # F, at the driver
    r: float        # ohm
    c_far: float    # F
    note: str = ""
    net: str = ""


def reduce(source) -> Pi:
    """The pi of a Net, or of its moments (y1, y2, y3)."""
    if isinstance(source, Net):
        name, (y1, y2, y3) = source.name, admittance(source)
    else:
        name, (y1, y2, y3) = "", _three(source, "")
    if y2 == 0 and y3 == 0:
        if not y1 >= 0:
            raise RcError(f"net {name}: negative capacitance y1 = {y1:.6g} F")
        return Pi(y1, 0.0, 0.0, LUMPED, name)
    if not (y1 > 0 and y2 < 0 and y3 > 0):
        raise RcError(f"net {name}: moments y1 = {y1:.6g}, y2 = {y2:.6g}, y3 = {y3:.6g} are not an RC "
                      "tree's (y2 < 0 < y1, y3 > 0)")
    c_far = y2 * y2 / y3
    c_near = y1 - c_far
    # One capacitor behind a resistor gives C_near = 0 in exact arithmetic and a few 1e-31 F either side in
    # doubles; an RC tree always has y2^2 <= y1 y3, so anything more negative is not a tree's moments.
    if c_near < 0:
        if c_near < -ROUNDING * y1:
            raise RcError(f"net {name}: moments give a negative C_near = {c_near:.6g} F")
        c_near = 0.0
    return Pi(c_near, -y3 * y3 / (y2 * y2 * y2), c_far, "", name)


def moments(pi: Pi) -> tuple[float, float, float]:
    """The pi's own (y1, y2, y3)."""
    return (pi.c_near + pi.c_far, -pi.r * pi.c_far * pi.c_far, pi.r * pi.r * pi.c_far ** 3)


def check(net_moments, pi: Pi, tolerance: float = 1e-3, net_name: str | None = None) -> None:
    """Raise RcError naming the net when any of the pi's first three moments differs from the tree's by
    more than `tolerance` of the tree's. `net_moments` is a Net or its (y1, y2, y3). For a Net, the
    tree's moments are the nodal solution's, and the recursion from the leaves that reduce() takes must
    agree with them within AGREEMENT first."""
    name = net_name or pi.net
    if isinstance(net_moments, Net):
        name = net_name or net_moments.name
        nodal = nodal_admittance(net_moments)
        _hold(admittance(net_moments), nodal, AGREEMENT, name, "the recursion's", "the nodal solution's")
        net_moments = nodal
    _hold(moments(pi), _three(net_moments, name), tolerance, name, "the pi's", "the tree's")


def _hold(own_moments, tree_moments, tolerance, name, own_name, tree_name) -> None:
    for k, (expected, own) in enumerate(zip(tree_moments, own_moments), 1):
        if not abs(own - expected) <= tolerance * abs(expected):
            raise RcError(f"net {name}: {own_name} y{k} = {own:.6g} differs from {tree_name} {expected:.6g} "
                          f"by more than {tolerance * 100:.2g}%")


def _three(values, name) -> tuple[float, float, float]:
    try:
        y1, y2, y3 = (float(y) for y in values)
    except (TypeError, ValueError):
        raise RcError(f"net {name}: moments must be three numbers, got {values!r}") from None
    return y1, y2, y3
