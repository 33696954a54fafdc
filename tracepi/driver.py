"""The input driver: two series inverters of the cell's flavour (SDDS-NCL Design: Analysis of Supply
Voltage Scaling, section 3.2; architecture, section 5).

A straight ramp drives INVx1 -> INVx1 -> pin, the pin loaded by a third INVx1. The pin's rising and
falling edges are each reduced to a normalised shape: the time at which the edge has completed a
given fraction of its swing, in units of its own slew measured at the library's slew thresholds.
The shape's level 0 is taken where the edge has done 1% of its swing and level 1 where it has done
99% (the inverter's output approaches its rail without reaching it).
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from . import measure
from .units import sig5

BASE_LEVELS = (0.0, 0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.95, 0.98, 1.0)
END_LEVELS = {0.0: 0.01, 1.0: 0.99}
RAMP = 10e-12          # the straight ramp into the first inverter, 0 to 100%
FIRST_HOLD = 200e-12   # each input level of the driver run held this long, doubled while an edge is under way
# Doublings of the hold before the driver run is a tool failure (13.1 us at most). In a probe of the driver
# runs of R, L and SL at the lowest steps of TT, FF and SS (ngspice 45), INVx1_R at TT 0.10 V and at FF
# 0.12 V completed their edges at the eleventh doubling (409.6 ns), the slowest of all, and at every step
# below those the pin's DC level lay off its rail. tests/test_driver_low_supply.py runs R at TT 0.10 V.
MAX_DOUBLINGS = 16


def levels(thr: measure.Thresholds) -> list[float]:
    """The shape's normalised voltages: the base set and every threshold of the library."""
    extra = {thr.input_rise, thr.input_fall, thr.slew_lower_rise, thr.slew_upper_rise,
             thr.slew_lower_fall, thr.slew_upper_fall}
    return sorted(set(BASE_LEVELS) | {round(x, 6) for x in extra})


@dataclass
class Shape:
    """One edge's normalised shape: tau[k] is the time (in units of the edge's slew) at which the
    edge has done levels[k] of its swing; tau[0] = 0. `slew` is the driver's own slew (s)."""
    levels: list
    tau: list
    slew: float

    def times(self, slew: float, derate: float) -> list[float]:
        """The shape stretched to a table's slew (s), rounded to the five digits written in Liberty,
        so that the decks and the library carry the very same waveform."""
        return [float(sig5(t * slew * derate * 1e12)) * 1e-12 for t in self.tau]


def shape_from_edge(t, v, vdd: float, rising: bool, thr: measure.Thresholds, after: float) -> Shape:
    lv = levels(thr)
    x = np.asarray(v) if rising else vdd - np.asarray(v)   # fraction of the swing done, rising
    # Levels below half are taken at their last crossing before the half-swing point and the others
    # at their first after it, so that a coupling dip before the edge does not move its foot.
    t_half = measure.crossing(t, x, 0.5 * vdd, True, after)
    times = [measure.crossing(t, x, END_LEVELS.get(f, f) * vdd, True, after, t_half, last=True) if f < 0.5
             else measure.crossing(t, x, END_LEVELS.get(f, f) * vdd, True, t_half - 1e-18) for f in lv]
    sl = measure.slew(t, v, vdd, rising, thr, after)
    trip = sl * thr.derate
    tau = [(tk - times[0]) / trip for tk in times]
    if any(b <= a for a, b in zip(tau, tau[1:])):
        raise measure.MeasureError("driver edge is not monotonic over its levels")
    return Shape(lv, tau, sl)


def edge_pairs(shape: Shape, slew: float, derate: float, vdd: float, t_start: float,
               rising: bool) -> list[tuple[float, float]]:
    """One edge of the driver's shape stretched to `slew` and starting at t_start, from the level it
    holds from time 0, as (time, volts) pairs for a PWL source."""
    start, sign = (0.0, 1.0) if rising else (vdd, -1.0)
    return [(0.0, start)] + [(t_start + tk, start + sign * f * vdd)
                             for f, tk in zip(shape.levels, shape.times(slew, derate))]


def full_time(shape: Shape, slew: float, derate: float) -> float:
    return shape.times(slew, derate)[-1]
