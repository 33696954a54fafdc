"""Each node's edge on an RC tree driven by a Thevenin source, from the tree's own nodal equations.

The tree obeys C v' = -G v + (s(t) - v_0) / R e_0, where G holds its resistors, C each node's
capacitance to ground, node 0 is the driver pin and R the source's resistance. It is integrated with the
trapezoidal rule, in shares of the swing. Two things switch as the edge passes, each placed at its
crossing inside the step: R goes from rd to rt when the driver pin crosses the delay threshold, and a
receiving pin's capacitance goes from receiver_capacitance1 to receiver_capacitance2 when its own node
crosses it. The step starts at an eighth of the table's slew and is halved until no delay or slew moves
by more than 0.1%.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from tracepi.rc import thevenin
from tracepi.rc.spef import Net, RcError, tree

MAX_NODES = 300         # a larger net is refused: no reduction of it is built
STEPS_PER_SLEW = 8      # the first step is the table's slew over this
MAX_HALVINGS = 10       # a response still moving after this many halvings of its step fails
SETTLED = 1e-3          # no delay or slew moves by more than this share of itself
HORIZON = 10            # the edge must be complete by the ramp's end plus this many of the slowest time constant


@dataclass(frozen=True)
class Nodal:
    """The tree's nodal form: one row a node, numbered from the driver pin out, so that a row's parent
    comes before it; nodes joined by 0 ohm share a row."""
    rows: dict              # SPEF node: row
    parents: np.ndarray     # each row's parent row, -1 for the driver pin
    conductance: np.ndarray  # S, of the resistor from each row to its parent (0 for the driver pin)
    before: np.ndarray      # F a row, up to its delay threshold
    after: np.ndarray       # F a row, from then on
    resistance: float       # ohm, the sum of the resistors


@dataclass(frozen=True)
class Response:
    figures: dict           # SPEF node: (delay s, slew s) in the library's terms
    step: float             # s, the step the figures come from
    halvings: int
    crossings: dict         # SPEF node: (lower, delay, upper) in s from the source's start


def nodal(before: Net, after: Net) -> Nodal:
    """The nodal form of a net loaded with its receivers' capacitance before (`before`) and after
    (`after`) their delay threshold; the two differ in their capacitances alone."""
    order = tree(before)
    if (after.driver, sorted(after.resistors)) != (before.driver, sorted(before.resistors)):
        raise RcError(f"net {before.name}: the nets before and after the receivers switch are not one tree")
    unknown = [node for node in list(before.caps) + list(after.caps) if node not in {n for n, _, _ in order}]
    if unknown:
        raise RcError(f"net {before.name}: capacitance on {unknown[0]}, which is not a node of the tree")

    # rows
    rows, size = {}, 0
    for node, parent, ohms in order:
        if parent is not None and ohms <= 0:
            rows[node] = rows[parent]
        else:
            rows[node], size = size, size + 1
    if size > MAX_NODES:
        raise RcError(f"net {before.name}: {size} nodes; the tree's response is integrated up to {MAX_NODES} "
                      "nodes, and no reduction of a larger net is built")

    # conductances and capacitances
    parents, conductance = np.full(size, -1), np.zeros(size)
    for node, parent, ohms in order[1:]:
        if rows[node] != rows[parent]:
            parents[rows[node]], conductance[rows[node]] = rows[parent], 1 / ohms
    loads = []
    for net in (before, after):
        farads = np.zeros(size)
        for node, value in net.caps.items():
            farads[rows[node]] += value
        loads.append(farads)
    if not loads[0].sum() > 0 or (loads[0] < 0).any() or (loads[1] < 0).any():
        raise RcError(f"net {before.name}: the tree holds no capacitance, or a negative one")
    return Nodal(rows, parents, conductance, loads[0], loads[1], sum(ohms for _, _, ohms in order))


def response(before: Net, after: Net, driver: thevenin.Thevenin, edge, table_slew: float,
             max_halvings: int = MAX_HALVINGS) -> Response:
    """Delay and slew at every node of the net behind the driver, the step halved until they settle.
    `edge` gives the thresholds (ceff.Edge), table_slew (s, measured) sets the first step."""
    what = f"net {before.name}"
    if not (driver.rd > 0 and driver.rt > 0 and driver.ramp > 0 and table_slew > 0):
        raise RcError(f"{what}: a driver of rd {driver.rd!r}, rt {driver.rt!r} ohm and ramp {driver.ramp!r} s, "
                      f"slew {table_slew!r} s, cannot drive the tree")
    tree_form = nodal(before, after)
    step = table_slew / STEPS_PER_SLEW
    previous = figures_of(crossings(tree_form, driver, edge, step, what), driver, edge)
    for halving in range(1, max_halvings + 1):
        step /= 2
        times = crossings(tree_form, driver, edge, step, what)
        current = figures_of(times, driver, edge)
        moved, node = largest_move(previous, current)
        if moved <= SETTLED:
            return Response(current, step, halving, times)
        previous = current
    raise RcError(f"{what}: the tree's response still moves by {moved:.3%} at {node} after {max_halvings} "
                  f"halvings of its step ({step:.4g} s)")


def largest_move(previous: dict, current: dict) -> tuple[float, str]:
    """The largest change of a delay or slew as a share of its new value, and its node."""
    moves = [(abs(new - old) / abs(new) if new else math.inf, node)
             for node in current for new, old in zip(current[node], previous[node])]
    return max(moves)


def figures_of(times: dict, driver: thevenin.Thevenin, edge) -> dict:
    """(delay, slew) at each node: the delay from the input's threshold crossing, the slew derated."""
    return {node: (driver.t0 + delay, (upper - lower) / edge.derate) for node, (lower, delay, upper) in times.items()}


def crossings(tree_form: Nodal, driver: thevenin.Thevenin, edge, step: float, what: str) -> dict:
    """(lower, delay, upper) crossing times (s from the source's start) of every SPEF node, at one step."""
    levels = np.array(thevenin.swing_points(edge))
    middle = levels[1]
    size = len(tree_form.before)
    loads = tree_form.before.copy()
    pending = tree_form.before != tree_form.after
    resistance, driver_pending = driver.rd, driver.rd != driver.rt
    slowest = (max(driver.rd, driver.rt) + tree_form.resistance) * np.maximum(tree_form.before, tree_form.after).sum()
    horizon = driver.ramp + HORIZON * slowest
    found = np.full((size, 3), np.nan)

    t, v, euler = 0.0, np.zeros(size), False
    regular = _stepper(tree_form, loads, resistance, step, euler)
    while np.isnan(found[:, 2]).any():
        if t > horizon:
            row = int(np.flatnonzero(np.isnan(found[:, 2]))[0])
            name = next(node for node, k in tree_form.rows.items() if k == row)
            raise RcError(f"{what}: node {name} did not reach {levels[2]:.0%} of its swing within "
                          f"{horizon:.4g} s of the source's start")

        # the step, ending on the ramp's end
        size_now = step
        if t < driver.ramp < t + step * (1 + 1e-9):
            size_now = driver.ramp - t
        stepper = regular if size_now == step and not euler else \
            _stepper(tree_form, loads, resistance, size_now, euler)
        v_next = _advance(stepper, v, t, size_now, driver.ramp, euler)

        # the earliest switch inside the step
        switching = np.flatnonzero(pending & (v_next >= middle))
        if driver_pending and v_next[0] >= middle:
            switching = np.union1d(switching, [0])
        if len(switching):
            rise = v_next[switching] - v[switching]
            shares = np.clip((middle - v[switching]) / np.where(rise > 0, rise, 1.0), 0.0, 1.0)
            first = shares.min()
            switching = switching[shares <= first * (1 + 1e-9)]
            if first == 0:
                size_now, v_next = 0.0, v
            elif first < 1 - 1e-9:
                size_now *= first
                v_next = _advance(_stepper(tree_form, loads, resistance, size_now, euler), v, t,
                                  size_now, driver.ramp, euler)
        if size_now > 0:
            _record(found, levels, t, v, t + size_now, v_next)
        t, v, euler = t + size_now, v_next, False

        # the switches: a backward Euler step after each, so that a node without capacitance starts from
        # its consistent value instead of ringing about it under the trapezoidal rule
        if len(switching):
            found[switching, 1] = np.where(np.isnan(found[switching, 1]), t, found[switching, 1])
            for row in switching:
                if row == 0 and driver_pending:
                    resistance, driver_pending = driver.rt, False
                if pending[row]:
                    loads[row], pending[row] = tree_form.after[row], False
            regular = _stepper(tree_form, loads, resistance, step, False)
            euler = True
    return {node: tuple(float(x) for x in found[row]) for node, row in tree_form.rows.items()}


def _stepper(tree_form: Nodal, loads: np.ndarray, resistance: float, step: float,
             euler: bool) -> tuple[np.ndarray, np.ndarray]:
    """(Q, p) of one step, v_next = Q v + p s: s is the source's mean over the step (trapezoidal rule) or
    its value at the step's end (backward Euler). The step's matrix M = C / step + share (G + e_0 e_0 / R)
    is solved by eliminating the tree from its leaves, with no fill and no threaded LAPACK call."""
    share = 1.0 if euler else 0.5
    size = len(loads)
    parents, conductance = tree_form.parents, tree_form.conductance

    # M's diagonal, and the right-hand sides C / step - (1 - share) (G + e_0 e_0 / R) and e_0 / R
    diagonal = loads / step
    diagonal[0] += share / resistance
    sides = np.zeros((size, size + 1))
    sides[np.arange(size), np.arange(size)] = loads / step
    sides[0, 0] -= (1 - share) / resistance
    sides[0, size] = 1 / resistance
    for row in range(1, size):
        parent, g = parents[row], conductance[row]
        diagonal[[row, parent]] += share * g
        sides[[row, parent], [row, parent]] -= (1 - share) * g
        sides[[row, parent], [parent, row]] += (1 - share) * g

    # leaves first, then back from the driver pin
    for row in range(size - 1, 0, -1):
        factor = -share * conductance[row] / diagonal[row]
        diagonal[parents[row]] -= factor * -share * conductance[row]
        sides[parents[row]] -= factor * sides[row]
    sides[0] /= diagonal[0]
    for row in range(1, size):
        sides[row] = (sides[row] + share * conductance[row] * sides[parents[row]]) / diagonal[row]
    return sides[:, :size], sides[:, size]


def _advance(stepper, v: np.ndarray, t: float, size: float, ramp: float, euler: bool) -> np.ndarray:
    q, p = stepper
    end = min((t + size) / ramp, 1.0)
    source = end if euler else (min(t / ramp, 1.0) + end) / 2
    # einsum keeps the product in one thread: a threaded BLAS stalls on a loaded machine
    return np.einsum("ij,j->i", q, v) + p * source


def _record(found: np.ndarray, levels: np.ndarray, t: float, v: np.ndarray, t_next: float,
            v_next: np.ndarray) -> None:
    """The first crossing of each level in the step, by linear interpolation."""
    for k, level in enumerate(levels):
        new = np.isnan(found[:, k]) & (v_next >= level)
        if new.any():
            rise = v_next[new] - v[new]
            share = np.where(rise > 0, (level - v[new]) / np.where(rise > 0, rise, 1.0), 1.0)
            found[new, k] = t + np.clip(share, 0.0, 1.0) * (t_next - t)
