"""Each node's edge on an RC tree driven at its driver pin, from the tree's own nodal equations.

The tree obeys C v' = -G v + i(t, v_0) e_0, where G holds its resistors, C each node's capacitance to
ground, node 0 is the driver pin and i the driver's current into it, in shares of the swing. The driver
is a Thevenin source, i = (s(t) - v_0) / R, or the current source of the cell's output waveforms
(current.py). The trapezoidal rule takes i at the step's end as its value at the step's start voltage
plus its slope in v_0, which is exact for a Thevenin source. Two things switch as the edge passes, each
placed at its crossing inside the step: a Thevenin R goes from rd to rt when the driver pin crosses the
delay threshold, and a receiving pin's capacitance goes from receiver_capacitance1 to
receiver_capacitance2 when its own node crosses it. The step starts at an eighth of the table's slew and
is halved until no delay or slew moves by more than 0.1%.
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
FEMTOSECOND = 1e-15     # or by more than this, for a figure near zero (a driver pin without capacitance)
CORRECTIONS = 1         # a current source's slope taken again at the step's new driver pin voltage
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


class TheveninSource:
    """A Thevenin driver as a current into the driver pin: u is the time from the source's start."""
    switches = True
    linear = True

    def __init__(self, driver: thevenin.Thevenin, resistance: float | None = None):
        self.driver = driver
        self.resistance = driver.rd if resistance is None else resistance
        self.origin = driver.t0
        self.breaks = (driver.ramp,)

    def current(self, u: float, v: float) -> tuple[float, float]:
        return (min(u / self.driver.ramp, 1.0) - v) / self.resistance, -1 / self.resistance

    def passed_delay(self) -> "TheveninSource":
        return TheveninSource(self.driver, self.driver.rt)

    def horizon(self, tree_form: "Nodal") -> float:
        slowest = ((max(self.driver.rd, self.driver.rt) + tree_form.resistance)
                   * np.maximum(tree_form.before, tree_form.after).sum())
        return self.driver.ramp + HORIZON * slowest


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
    """Delay and slew at every node of the net behind a Thevenin driver, the step halved until they
    settle. `edge` gives the thresholds (ceff.Edge), table_slew (s, measured) sets the first step."""
    what = f"net {before.name}"
    if not (driver.rd > 0 and driver.rt > 0 and driver.ramp > 0 and table_slew > 0):
        raise RcError(f"{what}: a driver of rd {driver.rd!r}, rt {driver.rt!r} ohm and ramp {driver.ramp!r} s, "
                      f"slew {table_slew!r} s, cannot drive the tree")
    return response_to(before, after, TheveninSource(driver), edge, table_slew, max_halvings)


def response_to(before: Net, after: Net, source, edge, table_slew: float,
                max_halvings: int = MAX_HALVINGS) -> Response:
    """Delay and slew at every node of the net behind any driver source (TheveninSource, or
    current.WaveSource), the step halved until they settle."""
    what = f"net {before.name}"
    if not table_slew > 0:
        raise RcError(f"{what}: a slew of {table_slew!r} s cannot set the first step")
    tree_form = nodal(before, after)
    step = table_slew / STEPS_PER_SLEW
    previous = figures_of(crossings(tree_form, source, edge, step, what), source, edge)
    for halving in range(1, max_halvings + 1):
        step /= 2
        times = crossings(tree_form, source, edge, step, what)
        current = figures_of(times, source, edge)
        moved, node = largest_move(previous, current)
        if moved <= SETTLED:
            return Response(current, step, halving, times)
        previous = current
    raise RcError(f"{what}: the tree's response still moves by {moved:.3%} at {node} after {max_halvings} "
                  f"halvings of its step ({step:.4g} s)")


def largest_move(previous: dict, current: dict) -> tuple[float, str]:
    """The largest change of a delay or slew as a share of its new value, and its node; a change of no
    more than a femtosecond counts as none."""
    moves = [(0.0 if abs(new - old) <= FEMTOSECOND else abs(new - old) / abs(new) if new else math.inf, node)
             for node in current for new, old in zip(current[node], previous[node])]
    return max(moves)


def figures_of(times: dict, source, edge) -> dict:
    """(delay, slew) at each node: the delay from the input's threshold crossing, the slew derated."""
    return {node: (source.origin + delay, (upper - lower) / edge.derate) for node, (lower, delay, upper) in times.items()}


def crossings(tree_form: Nodal, source, edge, step: float, what: str) -> dict:
    """(lower, delay, upper) crossing times (s from the source's origin) of every SPEF node, at one step."""
    levels = np.array(thevenin.swing_points(edge))
    middle = levels[1]
    size = len(tree_form.before)
    loads = tree_form.before.copy()
    pending = tree_form.before != tree_form.after
    driver_pending = source.switches
    horizon = source.horizon(tree_form)
    found = np.full((size, 3), np.nan)

    t, v, euler = 0.0, np.zeros(size), False
    regular = _stepper(tree_form, loads, step, euler)
    while np.isnan(found[:, 2]).any():
        if t > horizon:
            row = int(np.flatnonzero(np.isnan(found[:, 2]))[0])
            name = next(node for node, k in tree_form.rows.items() if k == row)
            raise RcError(f"{what}: node {name} did not reach {levels[2]:.0%} of its swing within "
                          f"{horizon:.4g} s of the source's start")

        # the step, ending on the source's kinks
        size_now = step
        for kink in source.breaks:
            if t < kink < t + step * (1 + 1e-9):
                size_now = min(size_now, kink - t)
        stepper = regular if size_now == step and not euler else _stepper(tree_form, loads, size_now, euler)
        v_next = _advance(stepper, source, v, t, size_now, euler)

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
                v_next = _advance(_stepper(tree_form, loads, size_now, euler), source, v, t, size_now, euler)
        if size_now > 0:
            _record(found, levels, t, v, t + size_now, v_next)
        t, v, euler = t + size_now, v_next, False

        # the switches: a backward Euler step after each, so that a node without capacitance starts from
        # its consistent value instead of ringing about it under the trapezoidal rule
        if len(switching):
            found[switching, 1] = np.where(np.isnan(found[switching, 1]), t, found[switching, 1])
            for row in switching:
                if row == 0 and driver_pending:
                    source, driver_pending = source.passed_delay(), False
                if pending[row]:
                    loads[row], pending[row] = tree_form.after[row], False
            regular = _stepper(tree_form, loads, step, False)
            euler = True
    return {node: tuple(float(x) for x in found[row]) for node, row in tree_form.rows.items()}


def _stepper(tree_form: Nodal, loads: np.ndarray, step: float, euler: bool) -> tuple[np.ndarray, np.ndarray, float]:
    """(Q, a, share) of one step of the tree alone: A = C / step + share G, Q = A^-1 (C / step -
    (1 - share) G) and a = A^-1 e_0, share 1/2 under the trapezoidal rule and 1 under backward Euler. A
    is solved by eliminating the tree from its leaves, with no fill and no threaded LAPACK call."""
    share = 1.0 if euler else 0.5
    size = len(loads)
    parents, conductance = tree_form.parents, tree_form.conductance

    # A's diagonal, and the right-hand sides C / step - (1 - share) G and e_0
    diagonal = loads / step
    sides = np.zeros((size, size + 1))
    sides[np.arange(size), np.arange(size)] = loads / step
    sides[0, size] = 1.0
    for row in range(1, size):
        parent, g = parents[row], conductance[row]
        diagonal[[row, parent]] += share * g
        sides[[row, parent], [row, parent]] -= (1 - share) * g
        sides[[row, parent], [parent, row]] += (1 - share) * g
    if not diagonal[0] > 0:
        raise RcError("the driver pin holds no capacitance and no resistor")

    # leaves first, then back from the driver pin
    for row in range(size - 1, 0, -1):
        factor = -share * conductance[row] / diagonal[row]
        diagonal[parents[row]] -= factor * -share * conductance[row]
        sides[parents[row]] -= factor * sides[row]
    sides[0] /= diagonal[0]
    for row in range(1, size):
        sides[row] = (sides[row] + share * conductance[row] * sides[parents[row]]) / diagonal[row]
    return sides[:, :size], sides[:, size], share


def _advance(stepper, source, v: np.ndarray, t: float, size: float, euler: bool) -> np.ndarray:
    """v after one step: the driver's current at the step's end taken as its value at a guess of v_0 plus
    its slope in v_0 there, the rank-one term of that slope solved for. The guess is v_0 now, then the
    step's own result, CORRECTIONS times; a Thevenin source is linear and needs no correction."""
    q, a, share = stepper
    now, _ = source.current(t, v[0])
    # einsum keeps the product in one thread: a threaded BLAS stalls on a loaded machine
    held = np.einsum("ij,j->i", q, v)
    guess = v[0]
    for _ in range(1 if source.linear else CORRECTIONS + 1):
        later, slope = source.current(t + size, guess)
        # a current that grows with v_0 is taken at the guess alone: solved for, it would be unstable
        slope = min(slope, 0.0)
        w = held + a * (share * (later - slope * guess) + (1 - share) * now)
        v_next = w + a * (share * slope * w[0] / (1 - share * slope * a[0]))
        guess = v_next[0]
    return v_next


def _record(found: np.ndarray, levels: np.ndarray, t: float, v: np.ndarray, t_next: float,
            v_next: np.ndarray) -> None:
    """The first crossing of each level in the step, by linear interpolation."""
    for k, level in enumerate(levels):
        new = np.isnan(found[:, k]) & (v_next >= level)
        if new.any():
            rise = v_next[new] - v[new]
            share = np.where(rise > 0, (level - v[new]) / np.where(rise > 0, rise, 1.0), 1.0)
            found[new, k] = t + np.clip(share, 0.0, 1.0) * (t_next - t)
