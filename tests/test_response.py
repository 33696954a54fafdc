"""The tree's own response to a Thevenin driver against closed forms: one RC under a step and a ramp, a
two-section ladder, the receiver and driver switches, and the limits that must fail naming the net."""
import math

import numpy as np
import pytest

from tracepi.rc import ceff, response, spef, thevenin

PS, FF = 1e-12, 1e-15
# 40-80 slew thresholds: a rising edge spans shares 0.4 to 0.8 of its swing, a falling one 0.2 to 0.6
EDGES = {"rise": ceff.Edge(True, 0.5, 0.4, 0.8, 1.0), "fall": ceff.Edge(False, 0.5, 0.4, 0.8, 1.0)}


def lumped(c, name="n_one"):
    return spef.Net(name, "d:Y", [], {"d:Y": c}, [])


def source(r, ramp, rt=None, t0=0.0):
    return thevenin.Thevenin(r, r if rt is None else rt, t0, ramp)


def first_time(waveform, share, end):
    """The time in (0, end) at which a rising waveform reaches share, by bisection."""
    low, high = 0.0, end
    assert waveform(high) > share
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if waveform(middle) < share else (low, middle)
    return (low + high) / 2


def expected(waveform, edge, end, t0=0.0):
    lower, delay, upper = (first_time(waveform, x, end) for x in thevenin.swing_points(edge))
    return t0 + delay, (upper - lower) / edge.derate


@pytest.mark.parametrize("name", ["rise", "fall"])
def test_one_rc_under_a_step(name):
    # 2 kohm into 10 fF, tau 20 ps; a ramp of 1e-6 tau is a step
    r, c = 2e3, 10 * FF
    tau = r * c
    edge = EDGES[name]
    found = response.response(lumped(c), lumped(c), source(r, 1e-6 * tau, t0=5 * PS), edge, 2.2 * tau)
    delay, slew = found.figures["d:Y"]
    assert delay == pytest.approx(5 * PS + tau * math.log(2), rel=1e-3)
    # ln(0.6 / 0.2) on a rise, ln(0.8 / 0.4) on a fall
    assert slew == pytest.approx(tau * (math.log(3) if name == "rise" else math.log(2)), rel=1e-3)


@pytest.mark.parametrize("name", ["rise", "fall"])
def test_one_rc_under_a_ramp(name):
    # a ramp of twice tau: v = (u - tau (1 - exp(-u / tau))) / T up to T, then an exponential from there
    r, c, ramp = 3e3, 5 * FF, 30 * PS
    tau = r * c

    def waveform(u):
        if u <= ramp:
            return (u - tau * (1 - math.exp(-u / tau))) / ramp
        return 1 - tau / ramp * (math.exp(ramp / tau) - 1) * math.exp(-u / tau)
    edge = ceff.Edge(name == "rise", 0.5, 0.4, 0.8, 0.5)
    found = response.response(lumped(c), lumped(c), source(r, ramp), edge, 30 * PS)
    delay, slew = found.figures["d:Y"]
    want_delay, want_slew = expected(waveform, edge, 20 * ramp)
    assert delay == pytest.approx(want_delay, rel=1e-3)
    assert slew == pytest.approx(want_slew, rel=1e-3)
    assert found.halvings >= 1


def ladder(c1, r2, c2, name="n_ladder"):
    return spef.Net(name, "d:Y", ["s:A"], {"d:Y": c1, "s:A": c2}, [("d:Y", "s:A", r2)])


@pytest.mark.parametrize("name", ["rise", "fall"])
def test_two_section_ladder_far_node_against_its_two_poles(name):
    # source R1 into C1, then R2 to C2: 1 + (p2 exp(p1 t) - p1 exp(p2 t)) / (p1 - p2) at the far node
    r1, c1, r2, c2 = 1e3, 4 * FF, 4e3, 8 * FF
    a, b = r1 * r2 * c1 * c2, r1 * c1 + r1 * c2 + r2 * c2
    p1, p2 = ((-b + sign * math.sqrt(b * b - 4 * a)) / (2 * a) for sign in (1, -1))

    def far(t):
        return 1 + (p2 * math.exp(p1 * t) - p1 * math.exp(p2 * t)) / (p1 - p2)
    edge = EDGES[name]
    net = ladder(c1, r2, c2)
    found = response.response(net, net, source(r1, 1e-6 * b), edge, b)
    delay, slew = found.figures["s:A"]
    want_delay, want_slew = expected(far, edge, 20 * b)
    assert delay == pytest.approx(want_delay, rel=1e-3)
    assert slew == pytest.approx(want_slew, rel=1e-3)
    # a single pole of the Elmore delay b misses the far node by more than the tolerance
    assert abs(delay - b * math.log(2)) > 0.02 * delay


@pytest.mark.parametrize("name", ["rise", "fall"])
def test_receiver_switch_against_both_parts_by_hand(name):
    # the driver pin has no capacitance, so the sink sees one pole through 1 + 2 kohm: C1 = 2 fF up to
    # its delay threshold m, then C2 = 6 fF from v = m
    rs, rw, c1, c2 = 1e3, 2e3, 2 * FF, 6 * FF
    r = rs + rw
    edge = EDGES[name]
    lower, m, upper = thevenin.swing_points(edge)
    t1 = r * c1 * math.log(1 / (1 - m))
    times = (r * c1 * math.log(1 / (1 - lower)), t1, t1 + r * c2 * math.log((1 - m) / (1 - upper)))
    before = spef.Net("n_switch", "d:Y", ["s:A"], {"s:A": c1}, [("d:Y", "s:A", rw)])
    after = spef.Net("n_switch", "d:Y", ["s:A"], {"s:A": c2}, [("d:Y", "s:A", rw)])
    found = response.response(before, after, source(rs, 1e-6 * r * c1), edge, r * c1)
    delay, slew = found.figures["s:A"]
    assert delay == pytest.approx(times[1], rel=1e-3)
    assert slew == pytest.approx(times[2] - times[0], rel=1e-3)
    # with C1 throughout, the upper crossing comes three times sooner after the switch
    same = response.response(before, before, source(rs, 1e-6 * r * c1), edge, r * c1)
    assert same.figures["s:A"][1] < 0.8 * slew


def test_driver_switch_against_both_parts_by_hand():
    # rd = 3 kohm up to the driver pin's delay threshold, rt = 1 kohm after it, into 10 fF
    rd, rt, c = 3e3, 1e3, 10 * FF
    edge = EDGES["rise"]
    lower, m, upper = thevenin.swing_points(edge)
    t1 = rd * c * math.log(1 / (1 - m))
    found = response.response(lumped(c), lumped(c), source(rd, 1e-6 * rd * c, rt=rt), edge, rd * c)
    delay, slew = found.figures["d:Y"]
    assert delay == pytest.approx(t1, rel=1e-3)
    assert slew == pytest.approx(t1 + rt * c * math.log((1 - m) / (1 - upper)) - rd * c * math.log(1 / (1 - lower)),
                                 rel=1e-3)


def test_zero_ohm_joins_two_nodes():
    net = spef.Net("n_zero", "d:Y", ["s:A"], {"d:Y": 1 * FF, "x": 1 * FF, "s:A": 2 * FF},
                   [("d:Y", "x", 0.0), ("x", "s:A", 1e3)])
    form = response.nodal(net, net)
    assert form.rows == {"d:Y": 0, "x": 0, "s:A": 1}
    assert list(form.before) == [2 * FF, 2 * FF] and list(form.parents) == [-1, 0]
    joined = spef.Net("n_zero", "d:Y", ["s:A"], {"d:Y": 2 * FF, "s:A": 2 * FF}, [("d:Y", "s:A", 1e3)])
    driver = source(1e3, 5 * PS)
    assert response.response(net, net, driver, EDGES["rise"], 5 * PS).figures["s:A"] == \
        response.response(joined, joined, driver, EDGES["rise"], 5 * PS).figures["s:A"]


# ---------------------------------------------------------------- limits and inputs that must fail

def chain(count, name="n_chain"):
    nodes = ["d:Y"] + [f"{name}:{k}" for k in range(1, count - 1)] + ["s:A"]
    return spef.Net(name, "d:Y", ["s:A"], {n: 0.1 * FF for n in nodes},
                    [(a, b, 10.0) for a, b in zip(nodes, nodes[1:])])


def test_a_tree_that_needs_more_halvings_than_its_limit_fails_naming_the_net():
    net = ladder(4 * FF, 4e3, 8 * FF, "n_slow")
    driver = source(1e3, 20 * PS)
    settled = response.response(net, net, driver, EDGES["rise"], 20 * PS)
    assert settled.halvings >= 2
    again = response.response(net, net, driver, EDGES["rise"], 20 * PS, max_halvings=settled.halvings)
    assert again.figures == settled.figures
    with pytest.raises(spef.RcError, match=rf"^net n_slow: the tree's response still moves by .* after "
                       rf"{settled.halvings - 1} halvings"):
        response.response(net, net, driver, EDGES["rise"], 20 * PS, max_halvings=settled.halvings - 1)


def test_a_net_past_the_node_limit_is_refused_naming_it():
    assert len(response.nodal(chain(response.MAX_NODES), chain(response.MAX_NODES)).before) == response.MAX_NODES
    big = chain(response.MAX_NODES + 1, "n_big")
    with pytest.raises(spef.RcError, match=rf"^net n_big: {response.MAX_NODES + 1} nodes; .* up to "
                       rf"{response.MAX_NODES} nodes"):
        response.response(big, big, source(1e3, 5 * PS), EDGES["rise"], 5 * PS)


def test_an_edge_that_does_not_complete_fails_naming_the_node(monkeypatch):
    monkeypatch.setattr(response, "HORIZON", 0.1)
    net = ladder(4 * FF, 4e3, 8 * FF, "n_short")
    with pytest.raises(spef.RcError, match=r"^net n_short: node d:Y did not reach 80% of its swing within 7e-12 s"):
        response.response(net, net, source(1e3, 1 * PS), EDGES["rise"], 20 * PS)


@pytest.mark.parametrize("driver, slew, says", [
    (thevenin.Thevenin(0.0, 1e3, 0.0, 5 * PS), 5 * PS, "a driver of rd 0.0"),
    (thevenin.Thevenin(1e3, 1e3, 0.0, 0.0), 5 * PS, "ramp 0.0 s"),
    (thevenin.Thevenin(1e3, 1e3, 0.0, 5 * PS), -1.0, "slew -1.0 s"),
])
def test_a_garbled_driver_fails_naming_the_net(driver, slew, says):
    net = lumped(1 * FF)
    with pytest.raises(spef.RcError, match=r"^net n_one: .*" + says.replace(".", r"\.")):
        response.response(net, net, driver, EDGES["rise"], slew)


def test_nets_before_and_after_that_are_not_one_tree_fail():
    other = ladder(4 * FF, 5e3, 8 * FF)
    with pytest.raises(spef.RcError, match="net n_ladder: the nets before and after the receivers switch are not "
                       "one tree"):
        response.nodal(ladder(4 * FF, 4e3, 8 * FF), other)
    empty = spef.Net("n_empty", "d:Y", ["s:A"], {}, [("d:Y", "s:A", 1e3)])
    with pytest.raises(spef.RcError, match="net n_empty: the tree holds no capacitance"):
        response.nodal(empty, empty)


def test_every_node_is_read_and_the_far_ones_lag():
    net = chain(12)
    found = response.response(net, net, source(2e3, 10 * PS), EDGES["fall"], 10 * PS)
    delays = [found.figures[node][0] for node in ["d:Y"] + [f"n_chain:{k}" for k in range(1, 11)] + ["s:A"]]
    assert np.all(np.diff(delays) > 0)


@pytest.mark.parametrize("reverse", [False, True])
def test_a_move_counts_as_a_share_of_the_figure_or_as_none_within_a_femtosecond(reverse):
    previous = {"a": (100 * PS, 1e-16), "b": (50 * PS, 20 * PS)}
    # b's slew moves by just past 0.1%, a's near-zero slew by just under a femtosecond
    current = {"a": (100 * PS, 1e-16 + 0.99e-15), "b": (50 * PS, 20 * PS * 1.0011)}
    if reverse:
        previous, current = dict(reversed(list(previous.items()))), dict(reversed(list(current.items())))
    moved, node = response.largest_move(previous, current)
    assert node == "b" and moved == pytest.approx(0.0011 / 1.0011, rel=1e-6)
    current["a"] = (100 * PS, 1e-16 + 1.01e-15)
    assert response.largest_move(previous, current)[1] == "a"
