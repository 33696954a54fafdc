"""A Thevenin driver fitted to the written tables at one load, and its edge at the driver pin of a pi.

The driver is a saturated ramp source (start t0, 0-100% time `ramp`) behind a resistance, after Dartu,
Menezes and Pileggi, with one change: the resistance is rd until the output crosses the delay threshold
and rt after it, because a transistor near the end of its edge (in its linear region) conducts more
than its average over the first half. Its four parameters are fitted so that, driving a lumped C, it
gives the table's delay and slew at C and at C (1 + LOAD_STEP): the tables are then matched in value and
in slope. Driving the pi instead, the driver pin's edge shows the slow tail of a far capacitor behind
its resistor, which no lumped load gives. Times are from the input's delay-threshold crossing.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from tracepi.rc.pi import Pi
from tracepi.rc.spef import RcError

LOAD_STEP = 1e-2        # dC as a share of C for the tables' slopes in load
ROOT_ITERATIONS = 60    # a root search that has not closed its bracket after this many steps fails
ROOT_TOLERANCE = 1e-9   # relative width of a closed bracket
DOUBLINGS = 200         # the bracket search doubles its end at most this many times
STEPS_PER_SLEW = 4000   # time steps of the pi's simulation in one table slew
SIMULATED_SLEWS = 50    # the pi's simulation gives up after this many table slews


@dataclass(frozen=True)
class Thevenin:
    rd: float       # ohm, up to the delay threshold
    rt: float       # ohm, after it
    t0: float       # s, the source's start
    ramp: float     # s, the source's 0-100% time
    clamped: str = ""


def swing_points(edge) -> tuple[float, float, float]:
    """(lower, delay, upper) as shares of the output's swing, in the order the edge crosses them."""
    if edge.rising:
        return edge.lower, edge.delay, edge.upper
    return 1 - edge.upper, 1 - edge.delay, 1 - edge.lower


def root(function, low: float, high: float, what: str) -> float:
    """x in [low, high] with function(x) = 0, function(low) and function(high) of opposite signs, by
    regula falsi with the Illinois halving."""
    f_low, f_high = function(low), function(high)
    if f_low == 0:
        return low
    if f_high == 0:
        return high
    if (f_low > 0) == (f_high > 0):
        raise RcError(f"{what}: no root between {low:.6g} and {high:.6g}")
    side = 0
    for _ in range(ROOT_ITERATIONS):
        x = (low * f_high - high * f_low) / (f_high - f_low)
        f_x = function(x)
        if f_x == 0 or high - low <= ROOT_TOLERANCE * max(abs(low), abs(high)):
            return x
        if (f_x > 0) == (f_high > 0):
            high, f_high = x, f_x
            if side == 1:
                f_low /= 2
            side = 1
        else:
            low, f_low = x, f_x
            if side == -1:
                f_high /= 2
            side = -1
    raise RcError(f"{what}: the root search did not converge in {ROOT_ITERATIONS} steps")


def crossing(waveform, share: float, what: str) -> float:
    """The time at which a rising waveform(u) first reaches share of the swing."""
    high = 1e-15
    for _ in range(DOUBLINGS):
        if waveform(high) >= share:
            break
        high *= 2
    else:
        raise RcError(f"{what}: the waveform never reaches {share:.0%} of its swing")
    return root(lambda u: waveform(u) - share, 0.0, high, what)


def lumped_waveform(u: float, r: float, c: float, ramp: float) -> float:
    """Share of the swing on C behind r at u after the source starts, from rest."""
    tau = r * c
    if tau <= 0:
        return min(max(u / ramp, 0.0), 1.0)

    def unit_ramp(x):
        # the response to a unit ramp, x - tau (1 - exp(-x / tau)), over tau
        if x <= 0:
            return 0.0
        z = x / tau
        return z * z / 2 - z ** 3 / 6 if z < 1e-4 else z + math.expm1(-z)

    return tau * (unit_ramp(u) - unit_ramp(u - ramp)) / ramp


def lumped_times(driver: Thevenin, c: float, edge, what: str) -> tuple[float, float, float]:
    """(lower, delay, upper) crossing times, from the source's start, of the driver into C."""
    lower, delay, upper = swing_points(edge)
    first = lambda u: lumped_waveform(u, driver.rd, c, driver.ramp)   # noqa: E731
    u_delay = crossing(first, delay, what)
    offset = delay - lumped_waveform(u_delay, driver.rt, c, driver.ramp)
    tau = driver.rt * c

    def second(u):
        if u <= u_delay or tau <= 0:
            return first(u) if u <= u_delay else lumped_waveform(u, driver.rt, c, driver.ramp)
        return lumped_waveform(u, driver.rt, c, driver.ramp) + offset * math.exp(-(u - u_delay) / tau)
    return crossing(first, lower, what), u_delay, crossing(second, upper, what)


def fit(delay: float, slew: float, delay_more: float, slew_more: float, c: float, edge, what: str) -> Thevenin:
    """The driver that gives delay and slew into C, and delay_more and slew_more into C (1 + LOAD_STEP);
    slews are measured (the derate applied), all in seconds and farads."""
    lower, middle, upper = swing_points(edge)
    first_span, second_span = math.log((1 - lower) / (1 - middle)), math.log((1 - middle) / (1 - upper))
    wanted_delay, wanted_slew = delay_more - delay, slew_more - slew
    if not (slew > 0 and c > 0):
        raise RcError(f"{what}: cannot fit a driver to slew {slew!r} s into {c!r} F")

    def slew_of(rd, kappa, ramp, load):
        times = lumped_times(Thevenin(rd, kappa * rd, 0.0, ramp), load, edge, what)
        return times[2] - times[0]

    def ramp_for(rd, kappa):
        return root(lambda ramp: slew_of(rd, kappa, ramp, c) - slew, 1e-6 * slew, 2 * slew / (upper - lower), what)

    def most(kappa):
        # the rd at which a step alone gives the slew
        return slew / (c * (first_span + kappa * second_span)) * (1 - 1e-6)

    def delay_slope(rd, kappa):
        ramp = ramp_for(rd, kappa)
        driver = Thevenin(rd, kappa * rd, 0.0, ramp)
        return lumped_times(driver, c * (1 + LOAD_STEP), edge, what)[1] - lumped_times(driver, c, edge, what)[1]

    def rd_for(kappa):
        top = most(kappa)
        if delay_slope(top, kappa) <= wanted_delay:
            return top, "the delay grows faster than any ramp allows; rd taken at its largest"
        return root(lambda rd: delay_slope(rd, kappa) - wanted_delay, top * 1e-6, top, what), ""

    def slew_slope(kappa):
        rd = rd_for(kappa)[0]
        ramp = ramp_for(rd, kappa)
        return slew_of(rd, kappa, ramp, c * (1 + LOAD_STEP)) - slew_of(rd, kappa, ramp, c)

    if wanted_delay <= 0 or wanted_slew <= 0:
        raise RcError(f"{what}: the tables do not grow with load at {c:.6g} F (delay by {wanted_delay:.4g} s, "
                      f"slew by {wanted_slew:.4g} s); no driver fits")
    low, high = 0.05, 4.0
    miss_low, miss_high = slew_slope(low) - wanted_slew, slew_slope(high) - wanted_slew
    if miss_low * miss_high > 0:
        kappa = low if abs(miss_low) < abs(miss_high) else high
        clamped = f"rt / rd taken at {kappa:g}: the slew's slope lies outside what {low:g} to {high:g} gives"
    else:
        kappa = root(lambda k: slew_slope(k) - wanted_slew, low, high, what)
        clamped = ""
    rd, note = rd_for(kappa)
    ramp = ramp_for(rd, kappa)
    driver = Thevenin(rd, kappa * rd, 0.0, ramp)
    t_delay = lumped_times(driver, c, edge, what)[1]
    return Thevenin(rd, kappa * rd, delay - t_delay, ramp, "; ".join(x for x in (clamped, note) if x))


def is_lumped(pi: Pi) -> bool:
    return pi.r <= 0 or pi.c_far <= 0


def load_matrices(r: float, pi: Pi) -> tuple[np.ndarray, np.ndarray]:
    """(A, b) of the load behind r, x' = A x + b v_source: x = (near, far) for a pi, (node,) lumped."""
    if is_lumped(pi):
        return np.array([[-1 / (r * (pi.c_near + pi.c_far))]]), np.array([1 / (r * (pi.c_near + pi.c_far))])
    if pi.c_near <= 0:
        raise RcError("a pi with resistance needs a near capacitor for its driver pin")
    return (np.array([[-(1 / r + 1 / pi.r) / pi.c_near, 1 / (pi.r * pi.c_near)],
                      [1 / (pi.r * pi.c_far), -1 / (pi.r * pi.c_far)]]),
            np.array([1 / (r * pi.c_near), 0.0]))


def driver_pin_slew(driver: Thevenin, before: Pi, after: Pi, table_slew: float, edge, what: str) -> float:
    """The measured lower-to-upper time (s) at the driver pin, the trapezoidal rule on the driver and the
    load. The driver's resistance goes from rd to rt when the driver pin crosses the delay threshold; the
    load goes from `before` to `after` (the receiving pins' capacitance before and after their delay
    threshold) when the far node crosses it. Node voltages are carried across both changes."""
    if is_lumped(before) != is_lumped(after):
        raise RcError(f"{what}: the loads before and after the receivers switch must both be lumped or both pis")
    lower, middle, upper = swing_points(edge)
    step = table_slew / STEPS_PER_SLEW
    resistance, load, past_delay = driver.rd, before, False

    def stepper():
        a, b = load_matrices(resistance, load)
        eye = np.eye(len(b))
        return np.linalg.inv(eye - step / 2 * a), eye + step / 2 * a, step / 2 * b

    backward, forward, source_gain = stepper()
    state = np.zeros(len(source_gain))
    times, near = [0.0], [0.0]
    for k in range(1, STEPS_PER_SLEW * SIMULATED_SLEWS):
        sources = min((k - 1) * step / driver.ramp, 1.0) + min(k * step / driver.ramp, 1.0)
        state = backward @ (forward @ state + source_gain * sources)
        times.append(k * step)
        near.append(state[0])
        changed = False
        if not past_delay and state[0] >= middle:
            resistance, past_delay, changed = driver.rt, True, True
        if load is before and after is not before and state[-1] >= middle:
            load, changed = after, True
        if changed:
            backward, forward, source_gain = stepper()
        if state[0] >= upper:
            times, near = np.array(times), np.array(near)
            return float(np.interp(upper, near, times) - np.interp(lower, near, times))
    raise RcError(f"{what}: the driver pin did not reach {upper:.0%} of its swing in {SIMULATED_SLEWS} table slews")
