import math

import numpy as np
import pytest

from tracepi.rc import thevenin
from tracepi.rc.ceff import Edge, Table, driver_pin_slew, effective_capacitance
from tracepi.rc.pi import Pi
from tracepi.rc.spef import RcError
from tracepi.rc.thevenin import Thevenin

RISE = Edge(True, 0.5, 0.1, 0.9, 1.0)
FALL_40_80 = Edge(False, 0.5, 0.4, 0.8, 1.0)


def near(value, rel):
    return pytest.approx(value, rel=rel, abs=0)


# ---------------------------------------------------------------- a second simulation: the exact solution

def ramp_response(u, lam):
    """x' = lam x + t from rest, at u: (exp(lam u) - 1 - lam u) / lam^2."""
    if u <= 0:
        return 0.0
    z = lam * u
    return u * u / 2 + lam * u ** 3 / 6 if abs(z) < 1e-6 else (math.expm1(z) - z) / (lam * lam)


def matrices(r, pi):
    return (np.array([[-(1 / r + 1 / pi.r) / pi.c_near, 1 / (pi.r * pi.c_near)],
                      [1 / (pi.r * pi.c_far), -1 / (pi.r * pi.c_far)]]), np.array([1 / (r * pi.c_near), 0.0]))


def forced(u, a, b, ramp):
    """The zero-state response of x' = A x + b s(u) to the saturated ramp s, by A's eigenvectors."""
    lams, vectors = np.linalg.eig(a)
    weights = np.linalg.solve(vectors, b)
    return sum(np.real(vectors[:, k] * weights[k]) * (ramp_response(u, np.real(lams[k]))
                                                     - ramp_response(u - ramp, np.real(lams[k]))) / ramp
               for k in range(2))


def exact_slew(driver, regimes, edge):
    """Lower-to-upper time at the near node. regimes: a list of (resistance, pi, event), event being
    (node, share) that ends the regime or None for the last; each regime is solved exactly from the
    state its predecessor ends in."""
    lower, _, upper = thevenin.swing_points(edge)
    pieces, start, state = [], 0.0, np.zeros(2)
    for resistance, pi, event in regimes:
        a, b = matrices(resistance, pi)
        offset = state - forced(start, a, b, driver.ramp)
        lams, vectors = np.linalg.eig(a)
        inverse = np.linalg.inv(vectors)

        def solution(u, a=a, b=b, offset=offset, start=start, lams=np.real(lams), vectors=np.real(vectors),
                     inverse=np.real(inverse)):
            return forced(u, a, b, driver.ramp) + vectors @ (np.exp(lams * (u - start)) * (inverse @ offset))
        pieces.append((start, solution))
        if event is None:
            break
        node, share = event
        end = thevenin.crossing(lambda u: float(solution(max(u, start))[node]) if u > start else -1.0, share, "x")
        start, state = end, solution(end)

    def near_node(u):
        for begin, solution in reversed(pieces):
            if u >= begin:
                return float(solution(u)[0])
        return 0.0
    return thevenin.crossing(near_node, upper, "x") - thevenin.crossing(near_node, lower, "x")


# ---------------------------------------------------------------- the lumped driver

def test_a_step_into_one_capacitor_against_the_hand_calculation():
    # a near-step source: 10-50% on rd C takes rd C ln(0.9/0.5), 50-90% on rt C takes rt C ln 5
    driver = Thevenin(2e3, 1e3, 0.0, 1e-18)
    lower, delay, upper = thevenin.lumped_times(driver, 10e-15, RISE, "step")
    assert delay == near(2e3 * 10e-15 * math.log(2), 1e-5)
    assert upper - lower == near(10e-15 * (2e3 * math.log(1.8) + 1e3 * math.log(5)), 1e-5)


def test_a_ramp_into_no_resistance_is_the_ramp():
    lower, delay, upper = thevenin.lumped_times(Thevenin(0.0, 0.0, 0.0, 50e-12), 10e-15, RISE, "ramp")
    assert upper - lower == near(40e-12, 1e-6)
    assert delay == near(25e-12, 1e-6)


def fitted(delay=30e-12, slew=40e-12, delay_more=30.1e-12, slew_more=40.15e-12, c=10e-15, edge=RISE):
    return thevenin.fit(delay, slew, delay_more, slew_more, c, edge, "n1")


def test_the_fit_gives_back_the_table_in_value_and_slope():
    driver = fitted()
    assert not driver.clamped
    lower, delay, upper = thevenin.lumped_times(driver, 10e-15, RISE, "n1")
    assert driver.t0 + delay == near(30e-12, 1e-6)
    assert upper - lower == near(40e-12, 1e-6)
    lower, delay, upper = thevenin.lumped_times(driver, 10.1e-15, RISE, "n1")
    assert driver.t0 + delay == near(30.1e-12, 1e-6)
    assert upper - lower == near(40.15e-12, 1e-6)
    # the tail conducts more than the first half here
    assert driver.rt < driver.rd


def test_the_fit_of_a_falling_edge_uses_its_own_thresholds():
    # 40-80 on a fall: the swing's 20% and 60% points
    assert thevenin.swing_points(FALL_40_80) == pytest.approx((0.2, 0.5, 0.6))
    driver = fitted(slew=20e-12, slew_more=20.08e-12, edge=FALL_40_80)
    lower, _, upper = thevenin.lumped_times(driver, 10e-15, FALL_40_80, "n1")
    assert upper - lower == near(20e-12, 1e-6)


def test_slopes_no_driver_can_give_are_clamped_and_said():
    # a slew growing by 1% with 1% more load is a step's: any rt / rd and the largest rd
    driver = fitted(delay_more=30.2e-12, slew_more=40.4e-12)
    assert "rd taken at its largest" in driver.clamped and "rt / rd taken at 4" in driver.clamped
    # a delay too steep for the slew's slope: the least rt / rd
    assert "rt / rd taken at 0.05" in fitted(delay_more=30.4e-12, slew_more=40.1e-12).clamped


def test_tables_that_do_not_grow_with_load_fit_no_driver():
    with pytest.raises(RcError, match="n1: the tables do not grow with load"):
        fitted(delay_more=30e-12)
    with pytest.raises(RcError, match="n1: the tables do not grow with load"):
        fitted(slew_more=39.9e-12)


def test_root_needs_a_sign_change_and_finds_it():
    assert thevenin.root(lambda x: x * x - 2, 0.0, 2.0, "r") == pytest.approx(math.sqrt(2), rel=1e-9)
    with pytest.raises(RcError, match="r: no root between"):
        thevenin.root(lambda x: x * x + 1, 0.0, 2.0, "r")


def test_a_waveform_that_never_arrives_fails():
    with pytest.raises(RcError, match="net n1: the waveform never reaches 50%"):
        thevenin.crossing(lambda u: 0.4, 0.5, "net n1")


# ---------------------------------------------------------------- the driver pin on a pi

def test_the_driver_pin_against_the_exact_solution():
    driver = fitted()
    pi = Pi(2e-15, 2e3, 8e-15)
    exact = exact_slew(driver, [(driver.rd, pi, (0, 0.5)), (driver.rt, pi, None)], RISE)
    found = thevenin.driver_pin_slew(driver, pi, pi, 40e-12, RISE, "n1")
    assert found == near(exact, 2e-3)
    # the far capacitor's tail: well past the 40 ps the same driver gives into 10 fF
    assert found > 1.2 * 40e-12


def test_the_receivers_switch_against_the_exact_solution():
    # one resistance, so that the only change is the far capacitor's: 6 fF, then 10 fF past 50%
    driver = Thevenin(3e3, 3e3, 0.0, 20e-12)
    before, after = Pi(2e-15, 2e3, 6e-15), Pi(2e-15, 2e3, 10e-15)
    exact = exact_slew(driver, [(driver.rd, before, (1, 0.5)), (driver.rd, after, None)], RISE)
    found = thevenin.driver_pin_slew(driver, before, after, 40e-12, RISE, "n1")
    assert found == near(exact, 2e-3)
    assert (thevenin.driver_pin_slew(driver, before, before, 40e-12, RISE, "n1") < found
            < thevenin.driver_pin_slew(driver, after, after, 40e-12, RISE, "n1"))


def test_a_pi_with_no_resistance_is_the_lumped_load():
    driver = fitted()
    lumped = thevenin.driver_pin_slew(driver, Pi(10e-15, 0.0, 0.0), Pi(10e-15, 0.0, 0.0), 40e-12, RISE, "n1")
    assert lumped == near(40e-12, 1e-3)


def test_a_switch_between_a_lumped_load_and_a_pi_is_refused():
    with pytest.raises(RcError, match="n1: the loads before and after the receivers switch must both be"):
        thevenin.driver_pin_slew(fitted(), Pi(8e-15, 0.0, 0.0), Pi(2e-15, 2e3, 8e-15), 40e-12, RISE, "n1")


def test_the_driver_pin_slew_at_ceff_on_a_resistive_pi():
    delay = Table([1.0, 100.0], [1.0, 20.0], [[10.0, 48.0], [30.0, 68.0]])
    slew = Table([1.0, 100.0], [1.0, 20.0], [[5.0, 81.0], [25.0, 101.0]])
    for pi, ratio in ((Pi(2e-15, 2e3, 8e-15), None), (Pi(2e-15, 1e-3, 8e-15), 1.0)):
        found = effective_capacitance(pi, delay, slew, 20e-12, RISE, 0.7, "n1")
        driver_slew, driver = driver_pin_slew(found, pi, pi, delay, slew, 20e-12, RISE, "n1")
        if ratio is None:
            assert driver_slew > 1.2 * found.slew
        else:
            assert driver_slew == near(found.slew, 2e-3)
        assert driver.t0 + thevenin.lumped_times(driver, found.ceff, RISE, "n1")[1] == near(found.delay, 1e-6)
