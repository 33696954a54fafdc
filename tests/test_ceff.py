import math

import numpy as np
import pytest

from tracepi.measure import Thresholds
from tracepi.rc.ceff import (Edge, Table, effective_capacitance, ramp_charge, sink_slew, sink_timing)
from tracepi.rc.pi import Pi
from tracepi.rc.spef import RcError

RISE_10_90 = Edge(True, 0.5, 0.1, 0.9, 1.0)
ONE_SEGMENT = Pi(1e-15, 1e3, 2e-15)          # tau = 2 ps, C_total = 3 fF
DELAY = Table([1.0, 100.0], [0.0, 10.0], [[5.0, 25.0], [7.0, 30.0]])


def flat_slew(slew_ps):
    return Table([1.0, 100.0], [0.0, 10.0], [[slew_ps, slew_ps], [slew_ps, slew_ps]])


def near(value, rel):
    return pytest.approx(value, rel=rel, abs=0)


def closed_form(c_near, r, c_far, until_s):
    """Ceff = C_near + C_far (1 - (tau / t_d) (1 - exp(-t_d / tau)))."""
    tau = r * c_far
    return c_near + c_far * (1 - tau / until_s * (1 - math.exp(-until_s / tau)))


def integrated_ceff(model, ramp_s, until_s, steps=200_000):
    """The far node of the pi stepped through the ramp with the trapezoidal rule, charge over voltage."""
    tau = model.r * model.c_far
    dt = until_s / steps
    v_far = 0.0
    for k in range(steps):
        v0, v1 = k * dt / ramp_s, (k + 1) * dt / ramp_s
        v_far = (v_far * (1 - dt / (2 * tau)) + dt / (2 * tau) * (v0 + v1)) / (1 + dt / (2 * tau))
    v_end = until_s / ramp_s
    return (model.c_near * v_end + model.c_far * v_far) / v_end


def run(model=ONE_SEGMENT, slew=flat_slew(10.0), edge=RISE_10_90, **options):
    return effective_capacitance(model, DELAY, slew, 20e-12, edge, 0.7, "n1", **options)


# one segment under a ramp

def test_one_segment_pi_against_the_hand_calculation():
    # slew 10 ps at 10/90, derate 1: ramp T = 10 / 0.8 = 12.5 ps, delay point t_d = 6.25 ps,
    # t_d / tau = 3.125: Ceff = 1 + 2 (1 - (1 - exp(-3.125)) / 3.125) = 2.38812 fF
    # (C_total is 3 fF and C_near 1 fF: a factor of 2 either way is caught)
    result = run()
    assert result.ceff == near(2.38812e-15, 1e-5)
    assert result.ceff == near(closed_form(1e-15, 1e3, 2e-15, 6.25e-12), 1e-12)
    assert result.iterations == 2
    assert result.history[0] == near(3e-15, 1e-12)


def test_ramp_charge_against_a_stepped_integration():
    for until_s in (6.25e-12, 1e-12, 12.5e-12):
        charge = ramp_charge(ONE_SEGMENT, 12.5e-12, until_s, 0.7)
        assert charge / (0.7 * until_s / 12.5e-12) == near(integrated_ceff(ONE_SEGMENT, 12.5e-12, until_s), 1e-6)


def test_slow_ramp_sees_the_whole_pi_and_fast_ramp_the_near_capacitor():
    assert ramp_charge(ONE_SEGMENT, 1e-6, 0.5e-6, 1.0) / 0.5 == near(3e-15, 1e-5)
    assert ramp_charge(ONE_SEGMENT, 2e-17, 1e-17, 1.0) / 0.5 == near(1e-15, 1e-5)


def test_tiny_time_constant_keeps_its_digits():
    # t_d / tau = 1e-6, below the series' switch: Ceff - C_near = C_far x / 2
    tiny = Pi(1e-15, 1e3, 1e-9)                  # tau = 1 us
    charge = ramp_charge(tiny, 2e-12, 1e-12, 1.0)
    assert charge / 0.5 - 1e-15 == near(1e-9 * 1e-6 / 2, 1e-5)


def test_forty_eighty_thresholds_stretch_the_ramp():
    # slew 10 ps at 40/80: T = 10 / 0.4 = 25 ps, t_d = 12.5 ps, x = 6.25:
    # Ceff = 1 + 2 (1 - (1 - exp(-6.25)) / 6.25) = 2.68062 fF
    result = run(edge=Edge(True, 0.5, 0.4, 0.8, 1.0))
    assert result.ceff == near(2.68062e-15, 1e-5)


def test_derate_scales_the_ramp():
    # derate 0.5: T = 10 * 0.5 / 0.8 = 6.25 ps, t_d = 3.125 ps
    result = run(edge=Edge(True, 0.5, 0.1, 0.9, 0.5))
    assert result.ceff == near(closed_form(1e-15, 1e3, 2e-15, 3.125e-12), 1e-12)


# rise and fall with a delay threshold off the middle: the rise crosses at 40% of its swing, the fall at 60%
@pytest.mark.parametrize("rising, share", [(True, 0.4), (False, 0.6)])
def test_rise_and_fall_use_their_own_share_of_the_swing(rising, share):
    result = run(edge=Edge(rising, 0.4, 0.1, 0.9, 1.0))
    assert result.ceff == near(closed_form(1e-15, 1e3, 2e-15, share * 12.5e-12), 1e-12)


def test_edge_from_the_library_thresholds():
    thresholds = Thresholds(0.5, 0.5, 0.45, 0.55, 0.1, 0.9, 0.2, 0.8, 1.0)
    assert Edge.from_thresholds(thresholds, True) == Edge(True, 0.45, 0.1, 0.9, 1.0)
    assert Edge.from_thresholds(thresholds, False) == Edge(False, 0.55, 0.2, 0.8, 1.0)
    assert Edge.from_thresholds(thresholds, False).swing_at_delay == near(0.45, 1e-12)


def test_delay_and_slew_are_the_tables_at_ceff():
    slew = Table([1.0, 100.0], [0.0, 10.0], [[4.0, 24.0], [6.0, 26.0]])
    result = run(slew=slew)
    ceff_ff = result.ceff * 1e15
    # input slew 20 ps: d1 = 19/99 on index_1
    d1 = 19 / 99
    assert result.slew == near((4 + 2 * d1 + 2 * ceff_ff) * 1e-12, 1e-12)
    assert result.delay == near((5 + 2 * d1 + (20 + 3 * d1) * ceff_ff / 10) * 1e-12, 1e-12)


def test_converged_ceff_is_the_charge_at_its_own_slew():
    slew = Table([1.0, 100.0], [0.0, 10.0], [[4.0, 24.0], [6.0, 26.0]])
    result = run(slew=slew)
    ramp_s = result.slew / 0.8
    again = ramp_charge(ONE_SEGMENT, ramp_s, ramp_s / 2, 0.7) / (0.35)
    assert again == near(result.ceff, 1e-3)
    assert abs(result.history[-1] - result.history[-2]) < 1e-3 * result.history[-2]
    assert all(abs(b - a) >= 1e-3 * a for a, b in zip(result.history[:-2], result.history[1:-1]))


# the iteration limit: a steep slew table makes Ceff creep down from C_total

CREEPING = Pi(0.1e-15, 5e3, 4e-15)


def steep(top_ps):
    return Table([1.0, 100.0], [0.0, 10.0], [[0.5, top_ps], [0.5, top_ps]])


def test_twenty_iterations_pass():
    result = run(CREEPING, steep(130.0))
    assert result.iterations == 20


def test_twenty_one_iterations_fail_naming_the_net():
    with pytest.raises(RcError, match=r"net n1: Ceff still moved by more than 0\.10% after 20 iterations"):
        run(CREEPING, steep(140.0))
    assert run(CREEPING, steep(140.0), max_iterations=21).iterations == 21


# what cannot be computed

def test_thresholds_that_are_not_an_edge_fail():
    with pytest.raises(RcError, match=r"net n1: thresholds must be an Edge"):
        run(edge=Thresholds(0.5, 0.5, 0.5, 0.5, 0.1, 0.9, 0.1, 0.9, 1.0))
    with pytest.raises(RcError, match=r"net n1: thresholds"):
        run(edge=Edge(True, 0.5, 10, 90, 1.0))


@pytest.mark.parametrize("lower, upper, fraction", [(0.0, 0.9, False), (1e-6, 0.9, True),
                                                    (0.1, 1.0, False), (0.1, 1 - 1e-6, True)])
def test_slew_thresholds_just_past_and_just_inside_their_limits(lower, upper, fraction):
    edge = Edge(True, 0.5, lower, upper, 1.0)
    if fraction:
        assert run(edge=edge).ceff > 0
    else:
        with pytest.raises(RcError, match=r"net n1: thresholds .* are not fractions with lower < upper"):
            run(edge=edge)


def test_garbled_table_fails_naming_the_net():
    with pytest.raises(RcError, match=r"net n1: slew table: values has shape"):
        run(slew=Table([1.0, 100.0], [0.0, 10.0], [[4.0, 24.0]]))


def test_non_positive_slew_from_the_table_fails():
    with pytest.raises(RcError, match=r"net n1: slew table gives -1"):
        run(slew=flat_slew(-1.0))


def test_pi_without_capacitance_fails():
    with pytest.raises(RcError, match=r"net n1: the pi holds no capacitance"):
        run(Pi(0.0, 0.0, 0.0))


def test_lumped_pi_is_its_own_ceff():
    result = run(Pi(3e-15, 0.0, 0.0))
    assert result.ceff == near(3e-15, 1e-12)
    assert result.iterations == 1


# PERI at the sinks

def test_peri_slew_with_ten_ninety_thresholds():
    # sqrt(30^2 + (10 ln 9)^2) = 37.1857 ps
    assert sink_slew(30e-12, 10e-12, 0.1, 0.9) == near(37.1857e-12, 1e-5)


def test_peri_slew_with_forty_eighty_thresholds():
    # sqrt(30^2 + (10 ln 3)^2) = 31.9483 ps
    assert sink_slew(30e-12, 10e-12, 0.4, 0.8) == near(31.9483e-12, 1e-5)


def test_peri_slew_with_derate():
    # the library slew times 0.5 is the trip-point slew: sqrt(30^2 + (10 ln 9 / 0.5)^2)
    assert sink_slew(30e-12, 10e-12, 0.1, 0.9, derate=0.5) == near(math.hypot(30, 20 * math.log(9)) * 1e-12, 1e-12)


def test_peri_slew_without_wire_is_the_driver_slew():
    assert sink_slew(30e-12, 0.0, 0.1, 0.9) == 30e-12


@pytest.mark.parametrize("lower, upper", [(10, 90), (0.9, 0.1), (0.5, 0.5), (0.0, 0.9), (0.1, 1.0)])
def test_peri_thresholds_must_be_fractions_in_order(lower, upper):
    with pytest.raises(RcError, match=r"slew thresholds"):
        sink_slew(30e-12, 10e-12, lower, upper)


def test_peri_refuses_a_negative_elmore_or_slew():
    with pytest.raises(RcError):
        sink_slew(30e-12, -1e-12, 0.1, 0.9)
    with pytest.raises(RcError):
        sink_slew(0.0, 1e-12, 0.1, 0.9)


def test_sink_timing_adds_elmore_and_peri():
    result = run()
    timing = sink_timing(result, {"u2:A": 2e-12, "u3:A": 5e-12}, RISE_10_90)
    assert timing["u2:A"][0] == near(result.delay + 2e-12, 1e-12)
    assert timing["u3:A"][0] == near(result.delay + 5e-12, 1e-12)
    assert timing["u3:A"][1] == near(np.hypot(result.slew, 5e-12 * math.log(9)), 1e-12)
    assert timing["u2:A"][1] < timing["u3:A"][1]


# PERI on each edge: a rising pole crosses lower then upper, a falling one upper then lower

@pytest.mark.parametrize("rising, slew_ps", [
    # 40% to 80% rising takes tau ln(0.6 / 0.2): sqrt(30^2 + (20 ln 3)^2) = 37.1857 ps
    (True, 37.1857),
    # 80% to 40% falling takes tau ln(0.8 / 0.4): sqrt(30^2 + (20 ln 2)^2) = 33.0482 ps
    (False, 33.0482)])
def test_peri_slew_forty_eighty_on_each_edge(rising, slew_ps):
    assert sink_slew(30e-12, 20e-12, 0.4, 0.8, rising=rising) == near(slew_ps * 1e-12, 1e-5)


@pytest.mark.parametrize("rising", [True, False])
def test_peri_slew_ten_ninety_on_each_edge(rising):
    # both edges take tau ln 9: sqrt(30^2 + (15 ln 9)^2) = 44.5674 ps
    assert sink_slew(30e-12, 15e-12, 0.1, 0.9, rising=rising) == near(44.5674e-12, 1e-5)


@pytest.mark.parametrize("rising, slew_ps", [
    # 20-70 rising: tau ln(0.8 / 0.3), sqrt(30^2 + (20 ln(8 / 3))^2) = 35.8443 ps
    (True, 35.8443),
    # 20-70 falling: tau ln(0.7 / 0.2), sqrt(30^2 + (20 ln 3.5)^2) = 39.0866 ps
    (False, 39.0866)])
def test_peri_slew_of_thresholds_off_the_middle_tells_the_edges_apart(rising, slew_ps):
    assert sink_slew(30e-12, 20e-12, 0.2, 0.7, rising=rising) == near(slew_ps * 1e-12, 1e-5)


@pytest.mark.parametrize("rising, slew_ps", [
    # rise at 30-90: tau ln(0.7 / 0.1), sqrt(30^2 + (20 ln 7)^2) = 49.1388 ps
    (True, 49.1388),
    # fall at 20-70: tau ln(0.7 / 0.2), sqrt(30^2 + (20 ln 3.5)^2) = 39.0866 ps; the rise's thresholds
    # would give ln 3, the rising formula ln(8 / 3)
    (False, 39.0866)])
def test_sink_timing_takes_each_edge_its_own_thresholds_and_direction(rising, slew_ps):
    thresholds = Thresholds(0.5, 0.5, 0.5, 0.5, 0.3, 0.9, 0.2, 0.7, 1.0)
    result = run()
    timing = sink_timing(result, {"u2:A": 20e-12}, Edge.from_thresholds(thresholds, rising), driver_slew=30e-12)
    assert timing["u2:A"] == (near(result.delay + 20e-12, 1e-12), near(slew_ps * 1e-12, 1e-5))
