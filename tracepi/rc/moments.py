"""Driving-point admittance moments and Elmore delays of an RC tree, in one pass from the leaves.

Every node starts with its own capacitance, y1 = C and y2 = y3 = 0. Seen through a resistor r, a
subtree with moments (yd1, yd2, yd3) has y1 = yd1, y2 = yd2 - r yd1^2 and
y3 = yd3 - 2 r yd1 yd2 + r^2 yd1^3 (the series of Yd / (1 + r Yd)), and admittances in parallel add.
This is the recursion of O'Brien and Savarino, as OpenSTA's ReduceParasitics.cc applies it.
"""
from __future__ import annotations

from tracepi.rc.spef import Net, tree


def admittance(net: Net) -> tuple[float, float, float]:
    """(y1, y2, y3) of Y(s) = y1 s + y2 s^2 + y3 s^3 + ... seen from the driver (F, F^2 ohm, F^3 ohm^2)."""
    return _downstream(net, tree(net))[net.driver]


def elmore(net: Net) -> dict[str, float]:
    """Elmore delay (s) from the driver to each sink: the sum over the path of R times the capacitance
    beyond it."""
    order = tree(net)
    downstream = _downstream(net, order)
    delays: dict[str, float] = {}
    for node, parent, ohms in order:
        delays[node] = 0.0 if parent is None else delays[parent] + ohms * downstream[node][0]
    return {sink: delays[sink] for sink in net.sinks}


def _downstream(net: Net, order) -> dict[str, tuple[float, float, float]]:
    moments = {node: (net.caps.get(node, 0.0), 0.0, 0.0) for node, _, _ in order}
    for node, parent, r in reversed(order):
        if parent is None:
            continue
        yd1, yd2, yd3 = moments[node]
        y1, y2, y3 = moments[parent]
        moments[parent] = (y1 + yd1,
                           y2 + yd2 - r * yd1 * yd1,
                           y3 + yd3 - 2 * r * yd1 * yd2 + r * r * yd1 * yd1 * yd1)
    return moments
