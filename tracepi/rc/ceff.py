"""Effective capacitance of a pi load, after Qian, Pullela and Pillage, and the timing at its sinks.

The driver is a saturated ramp whose 0-100% time T is the table's slew times the derate over the span
of the slew thresholds. Under v(t) = V t / T the near capacitor takes C_near v(t), and the far one,
behind R, follows v_far(t) = (V / T) (t - tau (1 - exp(-t / tau))) with tau = R C_far. Up to the
delay threshold t_d, which always falls inside the ramp, the pi takes Q = C_near v(t_d) + C_far v_far(t_d),
and Ceff = Q / v(t_d) = C_near + C_far (1 - (tau / t_d) (1 - exp(-t_d / tau))). Ceff starts at C_total
and follows the tables' slew at (input slew, Ceff) until it moves less than the tolerance. The driver's
delay is the table's at Ceff. Its slew at the driver pin comes from a Thevenin driver fitted to the
tables at Ceff and driving the pi (thevenin.py), since a resistive pi gives the pin's edge a slow tail
that no lumped load gives.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import NamedTuple

from tracepi import table
from tracepi.rc import thevenin
from tracepi.rc.pi import Pi
from tracepi.rc.spef import RcError

PS = 1e-12
FF = 1e-15


class Table(NamedTuple):
    """A written NLDM table in the library's units: index_1 input slew, index_2 load."""
    index_1_ps: list[float]
    index_2_ff: list[float]
    values_ps: list[list[float]]


@dataclass(frozen=True)
class Edge:
    """One output edge's thresholds, as fractions of the swing, from the library header."""
    rising: bool
    delay: float    # output_threshold_pct_* / 100
    lower: float    # slew_lower_threshold_pct_* / 100
    upper: float    # slew_upper_threshold_pct_* / 100
    derate: float   # slew_derate_from_library

    @classmethod
    def from_thresholds(cls, thresholds, rising: bool) -> "Edge":
        """From a measure.Thresholds, the one the library was written with."""
        lower, upper = thresholds.slew_points(rising)
        delay = thresholds.output_rise if rising else thresholds.output_fall
        return cls(rising, delay, lower, upper, thresholds.derate)

    @property
    def swing_at_delay(self) -> float:
        """Share of the swing the output has made when it crosses the delay threshold."""
        return self.delay if self.rising else 1 - self.delay


@dataclass(frozen=True)
class CeffResult:
    ceff: float          # F
    delay: float         # s, the delay table at (input slew, ceff)
    slew: float          # s, the slew table at (input slew, ceff)
    iterations: int
    history: list[float] = field(default_factory=list)   # F, from C_total on


def effective_capacitance(pi: Pi, delay_table: Table, slew_table: Table, input_slew: float, thresholds: Edge,
                          vdd: float, net_name: str, max_iterations: int = 20,
                          tolerance: float = 1e-3) -> CeffResult:
    """Ceff of the pi behind a cell whose tables are given; input_slew in seconds."""
    edge = _edge(thresholds, net_name)
    c_total = pi.c_near + pi.c_far
    if not c_total > 0:
        raise RcError(f"net {net_name}: the pi holds no capacitance (C_total = {c_total:.6g} F)")
    if not vdd > 0:
        raise RcError(f"net {net_name}: supply {vdd!r} V is not positive")
    input_slew_ps = input_slew / PS

    ceff = c_total
    history = [ceff]
    for iteration in range(1, max_iterations + 1):
        slew_s = _lookup(slew_table, input_slew_ps, ceff, "slew", net_name)
        ramp_s = slew_s * edge.derate / (edge.upper - edge.lower)
        until_s = edge.swing_at_delay * ramp_s
        moved = ramp_charge(pi, ramp_s, until_s, vdd) / (edge.swing_at_delay * vdd)
        history.append(moved)
        if abs(moved - ceff) < tolerance * ceff:
            return CeffResult(moved, _lookup(delay_table, input_slew_ps, moved, "delay", net_name),
                              _lookup(slew_table, input_slew_ps, moved, "slew", net_name), iteration, history)
        ceff = moved
    steps = ", ".join(f"{c / FF:.6g}" for c in history)
    raise RcError(f"net {net_name}: Ceff still moved by more than {tolerance:.2%} after {max_iterations} "
                  f"iterations (fF: {steps})")


def driver_pin_slew(result: CeffResult, pi: Pi, after: Pi, delay_table: Table, slew_table: Table,
                    input_slew: float, thresholds: Edge, net_name: str) -> tuple[float, thevenin.Thevenin]:
    """The driver pin's slew (s, the library's terms) and the Thevenin driver fitted to the tables at
    Ceff, driving `pi` until its far node crosses the delay threshold and `after` from then on."""
    edge = _edge(thresholds, net_name)
    input_slew_ps, more = input_slew / PS, result.ceff * (1 + thevenin.LOAD_STEP)
    delay_more = _lookup(delay_table, input_slew_ps, more, "delay", net_name)
    slew_more = _lookup(slew_table, input_slew_ps, more, "slew", net_name)
    what = f"net {net_name}"
    driver = thevenin.fit(result.delay, result.slew * edge.derate, delay_more, slew_more * edge.derate, result.ceff,
                          edge, what)
    measured = thevenin.driver_pin_slew(driver, pi, after, result.slew * edge.derate, edge, what)
    return measured / edge.derate, driver


def ramp_charge(pi: Pi, ramp_s: float, until_s: float, vdd: float) -> float:
    """Charge (C) the pi takes from a 0 to vdd ramp of ramp_s seconds, up to until_s <= ramp_s."""
    if not (ramp_s > 0 and 0 < until_s <= ramp_s):
        raise RcError(f"ramp of {ramp_s!r} s charged up to {until_s!r} s: need 0 < until <= ramp")
    tau = pi.r * pi.c_far
    if tau > 0:
        x = until_s / tau
        # x - (1 - exp(-x)) loses its digits as x goes to zero; below 1e-3 its series is good to 2e-11
        lag = x * x / 2 - x ** 3 / 6 + x ** 4 / 24 if x < 1e-3 else x + math.expm1(-x)
        far_s = tau * lag
    else:
        far_s = until_s
    return vdd / ramp_s * (pi.c_near * until_s + pi.c_far * far_s)


def sink_slew(driver_slew: float, elmore_to_sink: float, lower: float, upper: float,
              derate: float = 1.0, rising: bool = True) -> float:
    """PERI slew at a sink: the driver's slew and a single pole of the Elmore delay's time constant,
    root-sum-squared. lower and upper are the library's slew thresholds of the edge as fractions of vdd,
    and slews are the library's values. A rising pole goes from lower to upper in
    elmore * ln((1 - lower) / (1 - upper)), a falling one from upper to lower in elmore * ln(upper / lower)."""
    if not 0 < lower < upper < 1:
        raise RcError(f"slew thresholds {lower!r} and {upper!r}: need 0 < lower < upper < 1, as fractions")
    if not driver_slew > 0:
        raise RcError(f"driver slew {driver_slew!r} s is not positive")
    if not elmore_to_sink >= 0:
        raise RcError(f"Elmore delay {elmore_to_sink!r} s is negative")
    if not derate > 0:
        raise RcError(f"slew derate {derate!r} is not positive")
    step = elmore_to_sink * math.log((1 - lower) / (1 - upper) if rising else upper / lower)
    return math.hypot(driver_slew, step / derate)


def sink_timing(result: CeffResult, elmore: dict[str, float], thresholds: Edge, driver_slew: float | None = None,
                elmore_after: dict[str, float] | None = None) -> dict[str, tuple[float, float]]:
    """(delay, slew) in seconds at each sink: the driver's delay plus the Elmore delay, and the PERI slew
    from driver_slew (default: the table's at Ceff) and elmore_after's Elmore delay where given (the
    tree once its receivers have switched)."""
    slew = result.slew if driver_slew is None else driver_slew
    slewing = elmore if elmore_after is None else elmore_after
    return {sink: (result.delay + seconds,
                   sink_slew(slew, slewing[sink], thresholds.lower, thresholds.upper, thresholds.derate,
                             thresholds.rising))
            for sink, seconds in elmore.items()}


def _edge(thresholds, net_name) -> Edge:
    if not isinstance(thresholds, Edge):
        raise RcError(f"net {net_name}: thresholds must be an Edge (Edge.from_thresholds(thresholds, rising)),"
                      f" got {type(thresholds).__name__}")
    if not (0 < thresholds.lower < thresholds.upper < 1 and 0 < thresholds.delay < 1 and thresholds.derate > 0):
        raise RcError(f"net {net_name}: thresholds {thresholds} are not fractions with lower < upper")
    return thresholds


def _lookup(grid: Table, input_slew_ps: float, ceff: float, what: str, net_name: str) -> float:
    index_1, index_2, values = grid
    try:
        value_ps = table.lookup(index_1, index_2, values, input_slew_ps, ceff / FF)
    except table.TableError as exc:
        raise RcError(f"net {net_name}: {what} table: {exc}") from None
    if what == "slew" and not value_ps > 0:
        raise RcError(f"net {net_name}: slew table gives {value_ps:.6g} ps at {input_slew_ps:.6g} ps and "
                      f"{ceff / FF:.6g} fF")
    return value_ps * PS
