"""Driving-point admittance moments and Elmore delays of an RC tree, in one pass from the leaves.

Every node starts with its own capacitance, y1 = C and y2 = y3 = 0. Seen through a resistor r, a
subtree with moments (yd1, yd2, yd3) has y1 = yd1, y2 = yd2 - r yd1^2 and
y3 = yd3 - 2 r yd1 yd2 + r^2 yd1^3 (the series of Yd / (1 + r Yd)), and admittances in parallel add.
This is the recursion of O'Brien and Savarino, as OpenSTA's ReduceParasitics.cc applies it. The nodal
equations of the whole tree give the same moments by arithmetic of their own, as the check of the
recursion and of the pi.
"""
from __future__ import annotations

import numpy as np

from tracepi.rc.spef import Net, tree


def admittance(net: Net) -> tuple[float, float, float]:
    """(y1, y2, y3) of Y(s) = y1 s + y2 s^2 + y3 s^3 + ... seen from the driver (F, F^2 ohm, F^3 ohm^2)."""
    return _downstream(net, tree(net))[net.driver]


def nodal_admittance(net: Net) -> tuple[float, float, float]:
    """(y1, y2, y3) from the nodal equations: with the driver held at a unit source, the node voltages'
    moments solve G m0 = b and G mk = -C m(k-1), and the moments of the current the source drives into
    the tree (through the driver's own capacitor and its resistors) are the admittance's."""
    order = tree(net)

    # a resistor of 0 ohm makes its two ends one node
    node_of: dict[str, str] = {}
    for node, parent, ohms in order:
        node_of[node] = node_of[parent] if parent is not None and ohms == 0 else node
    driver = node_of[net.driver]
    index = {node: k for k, node in enumerate(dict.fromkeys(n for n in node_of.values() if n != driver))}

    # nodal equations
    size = len(index)
    conductance, source = np.zeros((size, size)), np.zeros(size)
    capacitance, driver_cap = np.zeros(size), 0.0
    for node, farads in net.caps.items():
        if node_of[node] == driver:
            driver_cap += farads
        else:
            capacitance[index[node_of[node]]] += farads
    links = []
    for node, parent, ohms in order:
        if parent is None or ohms == 0:
            continue
        g, ends = 1 / ohms, [index.get(node_of[n]) for n in (parent, node)]
        for k in ends:
            if k is not None:
                conductance[k, k] += g
        if None in ends:
            k = ends[1] if ends[0] is None else ends[0]
            source[k] += g
            links.append((k, g))
        else:
            conductance[ends[0], ends[1]] -= g
            conductance[ends[1], ends[0]] -= g

    # node moments, then the source's current
    if not size:
        return driver_cap, 0.0, 0.0
    voltage = np.linalg.solve(conductance, source)
    current = []
    for k in range(1, 4):
        voltage = np.linalg.solve(conductance, -capacitance * voltage)
        current.append((driver_cap if k == 1 else 0.0) - sum(g * voltage[j] for j, g in links))
    return float(current[0]), float(current[1]), float(current[2])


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
