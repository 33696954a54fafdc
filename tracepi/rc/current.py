"""A current-source driver from the cell's own output waveforms, as the sweep measured them.

At every grid point (input slew, load C) the sweep keeps the times at which the output crosses each
share of its swing (jobs.WAVE_SHARES). At one input slew this is a family of edges v_k(t) into lumped
loads C_k, each carrying the current i_k = C_k dv_k/dt, as Liberty's CCS output_current tables do. The
driver behind an RC tree is taken to deliver, at time t and pin voltage v, the current that the family
gives there: across the loads at time t, the conductance-like i / (1 - v) is interpolated linearly in v,
and times a (1 - v). Near the end of an edge the transistor is in its linear region, where i / (1 - v)
is nearly constant, so that this interpolation holds where one in i alone, across loads a factor of 2
apart, does not. Between two input slews of the grid the crossing times are interpolated linearly, and
past the last share a waveform reached it goes on with the time constant of its last two shares. A
load's curve enters the interpolation once it has crossed its first share: before that its current is
not known (a heavy load's output barely moves while the transistor already conducts its full current).
Times are in seconds from the input's delay-threshold crossing, voltages in shares of the swing.
"""
from __future__ import annotations

import bisect
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tracepi.liberty import merge
from tracepi.liberty.publish import sha256
from tracepi.rc.spef import RcError
from tracepi.units import vdd_name

PS = 1e-12
FF = 1e-15
HORIZON = 10            # every node must have crossed its upper share this many slowest time constants on
LEAST_SHARES = 3        # a waveform that crosses fewer shares of its swing cannot be used
FULL = 1 - 1e-9         # a waveform this close to its rail carries no current


@dataclass(frozen=True)
class Waves:
    """One arc's output edge at every grid point: times_ps[i][j][k] is the time at which the output
    crosses shares[k] at slew index_1_ps[i] into load index_2_ff[j], None where it did not."""
    cell: str
    edge: str
    index_1_ps: list
    index_2_ff: list
    shares: tuple
    times_ps: list


class WavesError(RcError):
    pass


# ---------------------------------------------------------------- reading

def waves_file(build: Path, flavour: str, corner: str, vdd: float, thr: str, cell: str, runs: set) -> Path:
    """The waveform file of a cell at one step, from the newest manifest naming it, checked against its
    digest and against the runs the library being checked was merged from."""
    try:
        records = merge.newest_records(Path(build))
    except merge.MergeError as exc:
        raise WavesError(str(exc)) from None
    record = records.get((flavour, corner, vdd_name(vdd), thr), {}).get(cell)
    if record is None or record.get("status") != "written":
        raise WavesError(f"{cell} {flavour} {corner} {vdd_name(vdd)} {thr}: no written cell in {build}/lib/manifests")
    if "waves" not in record:
        raise WavesError(f"{cell} {vdd_name(vdd)}: {record['manifest']} names no waveform file; rerun its sweep")
    if runs and record["run_id"] not in runs:
        raise WavesError(f"{cell} {vdd_name(vdd)}: the newest waveforms are of run {record['run_id']}, but the "
                         f"library was merged from {', '.join(sorted(runs))}")
    path = Path(build) / record["waves"]
    if not path.is_file():
        raise WavesError(f"{path}: named by {record['manifest']} but missing")
    if sha256(path.read_bytes()) != record["waves_sha256"]:
        raise WavesError(f"{path}: changed since {record['manifest']} was written (SHA-256 differs)")
    return path


def read_waves(path: Path, cell: str, related_pin: str, pin: str, timing_sense: str) -> dict:
    """{edge: Waves} of one arc of a waveform file written by the sweep; an arc that is absent, given
    twice or garbled fails naming the file."""
    what = f"{path}: {cell} {related_pin}->{pin} {timing_sense}"
    try:
        data = json.loads(Path(path).read_text())
        if data["cell"] != cell:
            raise WavesError(f"{path}: holds cell {data['cell']}, not {cell}")
        shares = tuple(float(x) for x in data["shares"])
        index_1, index_2 = [float(x) for x in data["index_1_ps"]], [float(x) for x in data["index_2_ff"]]
        found = [a for a in data["arcs"]
                 if (a["related_pin"], a["pin"], a["timing_sense"]) == (related_pin, pin, timing_sense)]
    except (OSError, ValueError, KeyError, TypeError) as exc:
        raise WavesError(f"{path}: not a waveform file written by tracepi sweep ({exc!r})") from None
    if len(found) != 1:
        raise WavesError(f"{what}: {len(found)} such arcs in the file; one is needed")
    waves = {}
    for edge in ("rise", "fall"):
        times = found[0].get(edge)
        if (not isinstance(times, list) or len(times) != len(index_1)
                or any(not isinstance(row, list) or len(row) != len(index_2) for row in times)
                or any(not isinstance(curve, list) or len(curve) != len(shares) for row in times for curve in row)):
            raise WavesError(f"{what} {edge}: the waveforms are not {len(index_1)} by {len(index_2)} of "
                             f"{len(shares)} shares")
        waves[edge] = Waves(cell, edge, index_1, index_2, shares, times)
    return waves


# ---------------------------------------------------------------- the family at one input slew

@dataclass(frozen=True)
class Curve:
    """One load's edge: piecewise linear through (times, shares), starting from 0 at `start`, its
    current at the middle of each piece, and the time constant of its tail past the last share."""
    load: float             # F
    start: float            # s
    times: list             # s, at each share crossed, from 0 at start
    shares: list
    middles: list           # s, the middle of each piece (start, before start and the end included)
    currents: list          # F a second, C times the piece's slope
    tail: float             # s


def family(waves: Waves, input_slew: float, what: str, output_capacitance: float = 0.0) -> list[Curve]:
    """The curves of every load at input_slew (s, the library's slew), the crossing times interpolated
    linearly between the two grid slews about it and extrapolated linearly past the grid's ends. Each
    curve carries the current of its load and of the cell's own output capacitance (F), which the
    driver pin then holds."""
    index = waves.index_1_ps
    x = input_slew / PS
    if not (math.isfinite(x) and x > 0):
        raise WavesError(f"{what}: input slew {input_slew!r} s")
    i = int(np.clip(np.searchsorted(index, x) - 1, 0, len(index) - 2))
    a = (x - index[i]) / (index[i + 1] - index[i])
    curves = []
    for j, load in enumerate(waves.index_2_ff):
        low, high = waves.times_ps[i][j], waves.times_ps[i + 1][j]
        reached = 0
        while reached < len(waves.shares) and low[reached] is not None and high[reached] is not None:
            reached += 1
        if reached < LEAST_SHARES:
            raise WavesError(f"{what}: {waves.cell} {waves.edge} into {load:g} fF crosses {reached} shares of its "
                             f"swing at {index[i]:g} or {index[i + 1]:g} ps")
        times = np.array([(1 - a) * low[k] + a * high[k] for k in range(reached)]) * PS
        curves.append(curve(load * FF + output_capacitance, times, np.array(waves.shares[:reached]),
                            f"{what}: {load:g} fF"))
    return curves


def curve(load: float, times: np.ndarray, shares: np.ndarray, what: str) -> Curve:
    """One load's curve from its crossing times; times that run backwards fail."""
    if not np.all(np.diff(times) > 0) or not load > 0:
        raise WavesError(f"{what}: crossing times that do not increase, or a load of {load!r} F")
    slope = (shares[1] - shares[0]) / (times[1] - times[0])
    start = times[0] - shares[0] / slope
    knots = np.concatenate([[start], times])
    levels = np.concatenate([[0.0], shares])
    slopes = np.diff(levels) / np.diff(knots)
    tail = (times[-1] - times[-2]) / math.log((1 - shares[-2]) / (1 - shares[-1]))
    middles = np.concatenate([[start], (knots[:-1] + knots[1:]) / 2, [times[-1]]])
    currents = load * np.concatenate([[0.0], slopes, [(1 - shares[-1]) / tail]])
    return Curve(load, float(start), knots.tolist(), levels.tolist(), middles.tolist(), currents.tolist(), float(tail))


def curve_at(c: Curve, t: float) -> tuple[float, float]:
    """(share, current) of one curve at time t."""
    times = c.times
    if t >= times[-1]:
        left = (1 - c.shares[-1]) * math.exp(-(t - times[-1]) / c.tail)
        return 1 - left, c.load * left / c.tail
    if t <= c.start:
        return 0.0, 0.0
    return _interpolate(times, c.shares, t), _interpolate(c.middles, c.currents, t)


def _interpolate(xs, ys, x: float) -> float:
    """ys at x, linear between the points of increasing xs, held past either end."""
    k = bisect.bisect_right(xs, x)
    if k == 0:
        return ys[0]
    if k == len(xs):
        return ys[-1]
    return ys[k - 1] + (ys[k] - ys[k - 1]) * (x - xs[k - 1]) / (xs[k] - xs[k - 1])


def conductance_at(points: list[tuple[float, float]], v: float) -> tuple[float, float]:
    """(i, di/dv) at v from the family's (share, current) at one time: i / (1 - share) interpolated
    linearly in the share, extrapolated linearly past the family's ends and held at zero or more."""
    pairs = sorted((share, current / (1 - share)) for share, current in points if share < FULL)
    shares, values = [], []
    for share, value in pairs:
        if shares and share - shares[-1] <= 1e-12:
            values[-1] = max(values[-1], value)
            continue
        shares.append(share)
        values.append(value)
    if not shares:
        return 0.0, 0.0
    if len(shares) == 1:
        g, dg = values[0], 0.0
    else:
        k = min(max(bisect.bisect_left(shares, v) - 1, 0), len(shares) - 2)
        dg = (values[k + 1] - values[k]) / (shares[k + 1] - shares[k])
        g = values[k] + dg * (v - shares[k])
        if g < 0:
            g, dg = 0.0, 0.0
    return g * (1 - v), dg * (1 - v) - g


class WaveSource:
    """The cell's output as a current source into the driver pin, at one input slew; u is the time from
    the family's earliest start."""
    switches = False
    linear = False
    breaks = ()

    def __init__(self, curves: list[Curve]):
        self.curves = curves
        self.origin = min(c.start for c in curves)

    def current(self, u: float, v: float) -> tuple[float, float]:
        # a curve that has not yet crossed its first share tells no current: its start is extrapolated
        t = self.origin + u
        return conductance_at([curve_at(c, t) for c in self.curves if t >= c.times[1]], v)

    def passed_delay(self) -> "WaveSource":
        return self

    def horizon(self, tree_form) -> float:
        slowest = max(c.tail for c in self.curves) + tree_form.resistance * np.maximum(
            tree_form.before, tree_form.after).sum()
        return max(c.times[-1] for c in self.curves) - self.origin + HORIZON * slowest


def source(waves: Waves, input_slew: float, what: str, output_capacitance: float = 0.0) -> WaveSource:
    return WaveSource(family(waves, input_slew, what, output_capacitance))
