"""The chain experiment's driver models: a linear ramp, and the inverter-shaped edge of the driver run,
each scaled so that its slew under a threshold set equals a given slew.

The inverter shape is the pin's edge in the two-inverter driver run (architecture, section 5), kept
dense: the time at which the edge has done each level of DENSE_LEVELS of its swing between the pin's own
DC levels (near the floor they lie off the rails, within the 1% the driver run allows), and it is
scaled back onto the rails. The 17 levels
written in Liberty hold no 45% point, and their tail, cut at 99%, moves a 45-95 span by 6 to 12%.
Every threshold of a set is a whole percent, so each one is a level of the dense edge and no
interpolation is needed to scale it.
"""
from __future__ import annotations

import numpy as np

from . import measure

# whole percents, with finer steps into both rails
DENSE_LEVELS = (0.002, 0.005) + tuple(round(0.01 * k, 2) for k in range(1, 100)) + (0.995, 0.998)
MODELS = ("ramp", "inverter")


def dense_edge(t, v, low: float, high: float, rising: bool, after: float) -> list[float]:
    """The times (s) at which one edge of v, after `after`, has done each of DENSE_LEVELS of its swing
    from `low` to `high` (the pin's DC levels), from the first level. Levels below half are taken at
    their last crossing before the half-swing point and the others at their first after it, as the
    driver's Liberty shape is (driver.shape_from_edge). A level the edge does not reach raises NoCrossing."""
    swing = high - low
    if not swing > 0:
        raise measure.MeasureError(f"the pin's DC levels {low:.4g} V and {high:.4g} V span no swing")
    x = np.asarray(v, float) - low if rising else high - np.asarray(v, float)
    t_half = measure.crossing(t, x, 0.5 * swing, True, after)
    times = [measure.crossing(t, x, f * swing, True, after, t_half, last=True) if f < 0.5
             else measure.crossing(t, x, f * swing, True, t_half - 1e-18) for f in DENSE_LEVELS]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise measure.MeasureError("driver edge is not monotonic over its dense levels")
    return [tk - times[0] for tk in times]


def level_time(times: list, level: float) -> float:
    """The time of a dense edge at one of its levels; a level off the dense grid is refused."""
    for f, tk in zip(DENSE_LEVELS, times):
        if abs(f - level) < 1e-9:
            return tk
    raise measure.MeasureError(f"level {level:.4g} is not one of the dense edge's levels (whole percents)")


def edge_slew(times: list, rising: bool, thr: measure.Thresholds) -> float:
    """The slew of a dense edge under a threshold set (its own time units, divided by the derate). The
    thresholds are voltages: a falling edge has done 1 - upper of its swing at the upper one."""
    lower, upper = thr.slew_points(rising)
    if not upper > lower:
        raise measure.MeasureError(f"upper slew threshold {upper:.0%} is not above lower {lower:.0%}")
    first, second = (lower, upper) if rising else (1 - upper, 1 - lower)
    return (level_time(times, second) - level_time(times, first)) / thr.derate


def ramp_time(slew: float, rising: bool, thr: measure.Thresholds) -> float:
    """The 0 to 100% time of a linear ramp whose slew under the set is `slew`: a 40-80 slew S is a
    ramp of S / 0.4."""
    lower, upper = thr.slew_points(rising)
    if not upper > lower:
        raise measure.MeasureError(f"upper slew threshold {upper:.0%} is not above lower {lower:.0%}")
    if not slew > 0:
        raise measure.MeasureError(f"a ramp needs a positive slew, not {slew!r}")
    return slew * thr.derate / (upper - lower)


def ramp_pairs(slew: float, rising: bool, thr: measure.Thresholds, vdd: float, start: float) -> list:
    """(time, volts) of a linear ramp from `start` whose slew under the set is `slew`."""
    rails = (0.0, vdd) if rising else (vdd, 0.0)
    return [(start, rails[0]), (start + ramp_time(slew, rising, thr), rails[1])]


def shaped_pairs(times: list, slew: float, rising: bool, thr: measure.Thresholds, vdd: float,
                 start: float) -> list:
    """(time, volts) of a dense edge stretched so that its slew under the set is `slew`, from `start`.
    The first and last segments are extended to the rails at their own slopes."""
    if not slew > 0:
        raise measure.MeasureError(f"a driver edge needs a positive slew, not {slew!r}")
    if len(times) != len(DENSE_LEVELS):
        raise measure.MeasureError(f"a dense edge has {len(DENSE_LEVELS)} times, not {len(times)}")
    scale = slew / edge_slew(times, rising, thr)
    levels = [0.0, *DENSE_LEVELS, 1.0]
    head = times[0] - (times[1] - times[0]) * DENSE_LEVELS[0] / (DENSE_LEVELS[1] - DENSE_LEVELS[0])
    tail = times[-1] + (times[-1] - times[-2]) * (1 - DENSE_LEVELS[-1]) / (DENSE_LEVELS[-1] - DENSE_LEVELS[-2])
    stretched = [start + scale * (tk - head) for tk in (head, *times, tail)]
    return [(tk, (f if rising else 1 - f) * vdd) for tk, f in zip(stretched, levels)]


def edge_pairs(model: str, edges: dict | None, slew: float, rising: bool, thr: measure.Thresholds,
               vdd: float, start: float) -> list:
    """One edge of a driver model: `edges` holds the dense rise and fall of the driver run."""
    if model == "ramp":
        return ramp_pairs(slew, rising, thr, vdd, start)
    if model == "inverter":
        return shaped_pairs(edges["rise" if rising else "fall"], slew, rising, thr, vdd, start)
    raise measure.MeasureError(f"unknown driver model {model!r}; the models are {', '.join(MODELS)}")
