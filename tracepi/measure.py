"""Measurements on simulated waveforms: delay, slew, energy, pin capacitance, leakage (architecture,
section 8). Every function refuses what it cannot measure; nothing returns a default.

Waveforms are numpy arrays of time (s) and value (V or A). Thresholds are fractions of the swing,
read from the library header (never typed here).
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np


class MeasureError(Exception):
    """A measurement that cannot be made: no crossing, a non-positive slew, an unsettled output."""


class NoCrossing(MeasureError):
    """A waveform that does not cross a level in the given direction within the given interval."""


@dataclass(frozen=True)
class Thresholds:
    """Fractions of the swing, as the header's *_pct_* attributes divided by 100."""
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float
    derate: float

    @classmethod
    def from_header(cls, h) -> "Thresholds":
        t = h.thresholds
        return cls(t["input_threshold_pct_rise"] / 100, t["input_threshold_pct_fall"] / 100,
                   t["output_threshold_pct_rise"] / 100, t["output_threshold_pct_fall"] / 100,
                   t["slew_lower_threshold_pct_rise"] / 100, t["slew_upper_threshold_pct_rise"] / 100,
                   t["slew_lower_threshold_pct_fall"] / 100, t["slew_upper_threshold_pct_fall"] / 100,
                   h.slew_derate_from_library)

    def with_slew(self, lower_pct: float, upper_pct: float) -> "Thresholds":
        """The same set with other slew thresholds (--thresholds 40-80)."""
        return Thresholds(self.input_rise, self.input_fall, self.output_rise, self.output_fall,
                          lower_pct / 100, upper_pct / 100, lower_pct / 100, upper_pct / 100, self.derate)

    def slew_points(self, rising: bool) -> tuple[float, float]:
        return (self.slew_lower_rise, self.slew_upper_rise) if rising else (self.slew_lower_fall, self.slew_upper_fall)


def crossing(t: np.ndarray, v: np.ndarray, level: float, rising: bool, after: float = -np.inf,
             before: float = np.inf, last: bool = False) -> float:
    """First (or, with last, the last) time in (after, before) at which v crosses level in the given
    direction, by linear interpolation between samples (as ngspice's meas does)."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.shape != v.shape or t.ndim != 1 or len(t) < 2:
        raise MeasureError("waveform: time and value must be 1-D arrays of one length, at least 2 samples")
    if not np.all(np.isfinite(v)) or not np.all(np.diff(t) >= 0):
        raise MeasureError("waveform: non-finite values or time running backwards")
    lo, hi = v[:-1], v[1:]
    if rising:
        idx = np.nonzero((lo < level) & (hi >= level))[0]
    else:
        idx = np.nonzero((lo > level) & (hi <= level))[0]
    for i in (idx[::-1] if last else idx):
        tc = t[i] + (level - lo[i]) * (t[i + 1] - t[i]) / (hi[i] - lo[i])
        if after < tc < before:
            return float(tc)
    raise NoCrossing(f"no {'rising' if rising else 'falling'} crossing of {level:.6g} V"
                     f" between {after:.4g} s and {before:.4g} s")


def delay(t, vin, vout, vdd: float, in_rising: bool, out_rising: bool, thr: Thresholds,
          after: float = -np.inf, before: float = np.inf) -> float:
    """Input crossing at input_threshold_pct_* to output crossing at output_threshold_pct_*.

    The output crossing is the first after the input's; an output without one that crossed between
    `after` and the input's crossing gives a negative delay, which Liberty allows (a slow input edge
    into a fast cell)."""
    fin = thr.input_rise if in_rising else thr.input_fall
    fout = thr.output_rise if out_rising else thr.output_fall
    tin = crossing(t, vin, fin * vdd, in_rising, after, before)
    try:
        tout = crossing(t, vout, fout * vdd, out_rising, tin, before)
    except NoCrossing:
        try:
            tout = crossing(t, vout, fout * vdd, out_rising, after, np.nextafter(tin, np.inf), last=True)
        except NoCrossing:
            raise NoCrossing(f"no {'rising' if out_rising else 'falling'} output crossing of {fout * vdd:.6g} V"
                             f" between {after:.4g} s and {before:.4g} s") from None
    return tout - tin


def slew(t, v, vdd: float, rising: bool, thr: Thresholds, after: float = -np.inf,
         before: float = np.inf) -> float:
    """t(upper) - t(lower) on a rise, t(lower) - t(upper) on a fall, divided by the derate (the
    library's slew times the derate is the trip-point slew). A non-positive slew is refused.

    The edge is found by its first crossing of the level halfway between the two thresholds; the
    threshold it meets first is taken at its last crossing before that point and the other at its
    first crossing after it, so that a glitch before the edge (feedthrough of the input onto the
    output, as FAx1's SN shows at small slews and loads) does not stretch the slew."""
    lower, upper = thr.slew_points(rising)
    if not upper > lower:
        raise MeasureError(f"non-positive {'rise' if rising else 'fall'} slew: upper threshold {upper:.0%} is not"
                           f" above lower {lower:.0%}")
    t_mid = crossing(t, v, (lower + upper) / 2 * vdd, rising, after, before)
    first, second = (lower, upper) if rising else (upper, lower)
    t_first = crossing(t, v, first * vdd, rising, after, t_mid + 1e-18, last=True)
    t_second = crossing(t, v, second * vdd, rising, t_mid - 1e-18, before)
    t_lower, t_upper = (t_first, t_second) if rising else (t_second, t_first)
    s = (t_upper - t_lower) if rising else (t_lower - t_upper)
    if not s > 0:
        raise MeasureError(f"non-positive {'rise' if rising else 'fall'} slew {s:.4g} s"
                           f" ({lower:.0%} at {t_lower:.4g} s, {upper:.0%} at {t_upper:.4g} s)")
    return s / thr.derate


def settled(t, v, vdd: float, rising: bool, at: float, within: float) -> bool:
    """Whether v at time `at` lies within `within` (a share of vdd) of the rail it moves to."""
    return settled_at(t, v, vdd if rising else 0.0, vdd, at, within)


def settled_at(t, v, level: float, vdd: float, at: float, within: float) -> bool:
    """Whether v at time `at` lies within `within` (a share of vdd) of `level`, the node's own DC
    level in the state after its edge."""
    x = float(np.interp(at, t, v))
    return abs(x - level) <= within * vdd


def integral(t, y, t0: float, t1: float) -> float:
    """Trapezoidal integral of y over [t0, t1], the ends interpolated."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"integration window [{t0:.4g}, {t1:.4g}] s outside the waveform"
                           f" [{t[0]:.4g}, {t[-1]:.4g}] s")
    inside = (t > t0) & (t < t1)
    ts = np.concatenate(([t0], t[inside], [t1]))
    ys = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.sum((ys[1:] + ys[:-1]) * np.diff(ts)) / 2)


def supply_energy(t, i_branch, vdd: float, t0: float, t1: float) -> float:
    """Energy (J) delivered by a supply over [t0, t1]. ngspice's branch current of a source is
    positive into its + node, so a source that delivers power carries a negative current."""
    return -vdd * integral(t, i_branch, t0, t1)


def static_power(p_before: float, p_after: float, t0: float, t_switch: float, t1: float) -> float:
    """The mean static power over [t0, t1] of a cell that leaks p_before until its output switches
    at t_switch and p_after from then on (W). Averaging the two ends instead over-counts the state that
    holds the shorter time: at SS and 100 C, where the states' leakages differ most, that halved
    BUFx4's rise plus fall energy."""
    if not t0 <= t_switch <= t1 or not t1 > t0:
        raise MeasureError(f"switching time {t_switch:.4g} s outside the window [{t0:.4g}, {t1:.4g}] s")
    return (p_before * (t_switch - t0) + p_after * (t1 - t_switch)) / (t1 - t0)


def internal_energy(e_supply: float, leak_power: float, window: float, c_load: float, vdd: float,
                    out_rising: bool) -> float:
    """rise_power / fall_power (J): supply energy less leakage over the window, less C_load V^2 on
    the edge that charges the load (architecture, section 8)."""
    e = e_supply - leak_power * window
    if out_rising:
        e -= c_load * vdd * vdd
    return e


def leakage_power(volts_and_currents: list[tuple[float, float]]) -> float:
    """Static power (W) from every source of a DC operating point: sum of -V*I (the cell's VDD and
    each input source, which carries gate leakage)."""
    if not volts_and_currents:
        raise MeasureError("no source given for leakage")
    return float(sum(-v * i for v, i in volts_and_currents))
