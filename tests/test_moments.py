from pathlib import Path

import pytest

from tracepi.rc.moments import admittance, elmore, nodal_admittance
from tracepi.rc.spef import Net, RcError, read_spef

CASES = Path(__file__).parent / "cases"


def ladder(r1, c1, r2, c2):
    """Driver, r1, node m with c1, r2, sink s with c2."""
    return Net("ladder", "d", ["s"], {"m": c1, "s": c2}, [("d", "m", r1), ("m", "s", r2)])


def ladder_closed_form(r1, c1, r2, c2):
    """Hand calculation: Y = 1 / (r1 + 1 / (s c1 + 1 / (r2 + 1 / (s c2)))) expanded in s."""
    c = c1 + c2
    y1 = c
    y2 = -(r1 * c * c + r2 * c2 * c2)
    y3 = r1 * r1 * c ** 3 + 2 * r1 * r2 * c * c2 * c2 + r2 * r2 * c2 ** 3
    return (y1, y2, y3), r1 * c + r2 * c2


# the two sections have unequal values, and are taken in both orders
@pytest.mark.parametrize("values", [(1e3, 2e-15, 3e3, 4e-15), (3e3, 4e-15, 1e3, 2e-15)])
def test_two_section_ladder_against_the_closed_form(values):
    (y1, y2, y3), delay = ladder_closed_form(*values)
    assert admittance(ladder(*values)) == (pytest.approx(y1, rel=1e-12, abs=0), pytest.approx(y2, rel=1e-12, abs=0),
                                           pytest.approx(y3, rel=1e-12, abs=0))
    assert elmore(ladder(*values)) == {"s": pytest.approx(delay, rel=1e-12, abs=0)}


def test_ladder_figures_of_the_case_file():
    # r1 = 1 kohm, c1 = 2 fF, r2 = 3 kohm, c2 = 4 fF: y1 = 6 fF,
    # y2 = -(1e3 * 36 + 3e3 * 16) e-30 = -84e-27, y3 = (216 + 576 + 576) e-39 = 1368e-39,
    # Elmore = 1e3 * 6 fF + 3e3 * 4 fF = 18 ps
    net = read_spef(CASES / "rc_ladder.spef").nets["ladder"]
    assert admittance(net) == (pytest.approx(6e-15, rel=1e-12, abs=0), pytest.approx(-84e-27, rel=1e-12, abs=0),
                               pytest.approx(1368e-39, rel=1e-12, abs=0))
    assert elmore(net) == {"u2:A": pytest.approx(18e-12, rel=1e-12, abs=0)}


def test_ladder_sections_swapped_give_other_moments():
    ours = admittance(ladder(1e3, 2e-15, 3e3, 4e-15))
    swapped = admittance(ladder(3e3, 4e-15, 1e3, 2e-15))
    assert ours[0] == pytest.approx(swapped[0], rel=1e-12, abs=0)
    assert ours[1] != pytest.approx(swapped[1], rel=1e-3, abs=0)
    assert ours[2] != pytest.approx(swapped[2], rel=1e-3, abs=0)


def test_elmore_on_each_branch_of_a_fork():
    # fork: u1:Y -100- fork:1 (2 fF) -400- fork:2 (3.5 fF) -50- u2:A (0.5 fF)
    #                           fork:1 -800- fork:3 (4 fF) -50- u3:A
    # to u2:A: 100 * 10 fF + 400 * 4 fF + 50 * 0.5 fF = 1 + 1.6 + 0.025 = 2.625 ps
    # to u3:A: 1 ps + 800 * 4 fF + 50 * 0 = 4.2 ps
    net = read_spef(CASES / "rc_tree.spef").nets["fork"]
    assert elmore(net) == {"u2:A": pytest.approx(2.625e-12, rel=1e-12, abs=0), "u3:A": pytest.approx(4.2e-12, rel=1e-12, abs=0)}


def test_moments_have_the_signs_of_an_rc_tree():
    for net in read_spef(CASES / "rc_openroad.spef").nets.values():
        y1, y2, y3 = admittance(net)
        assert y2 < 0 < y1 and y3 > 0
        assert y1 == pytest.approx(net.total_cap, rel=1e-12, abs=0)


def test_lumped_net_has_only_a_first_moment():
    net = Net("lumped", "d", [], {"d": 3e-15}, [])
    assert admittance(net) == (3e-15, 0.0, 0.0)
    assert elmore(net) == {}


def test_net_that_is_not_a_tree_fails():
    net = Net("bad", "d", ["s"], {"s": 1e-15}, [("d", "s", 1.0), ("s", "d", 2.0)])
    with pytest.raises(RcError, match=r"net bad: resistor loop"):
        admittance(net)
    with pytest.raises(RcError, match=r"net bad: resistor loop"):
        elmore(net)


# the nodal solution, the second computation of the moments

def moments_approx(values, rel=1e-12):
    return tuple(pytest.approx(y, rel=rel, abs=0) for y in values)


@pytest.mark.parametrize("values", [(1e3, 2e-15, 3e3, 4e-15), (3e3, 4e-15, 1e3, 2e-15)])
def test_nodal_solution_of_a_ladder_against_the_closed_form(values):
    assert nodal_admittance(ladder(*values)) == moments_approx(ladder_closed_form(*values)[0])


def test_nodal_solution_of_the_fork_against_the_hand_calculation():
    # y2 = -sum of r (C beyond r)^2 = -(100 * 10^2 + 400 * 4^2 + 50 * 0.5^2 + 800 * 4^2) ohm fF^2
    #    = -29212.5 ohm fF^2. y3 = sum of C_i m2_i, with m2 at a node the sum over its path of r times
    # the C T beyond r (T the Elmore delay: 1, 2.6, 2.625, 4.2 and 4.2 ps at fork:1, fork:2, u2:A, fork:3
    # and u3:A): m2 = 2.92125, 7.08625, 7.151875 and 16.36125 ps^2 at the loaded nodes, so
    # y3 = 2 * 2.92125 + 3.5 * 7.08625 + 0.5 * 7.151875 + 4 * 16.36125 = 99.6653125 fF ps^2
    net = read_spef(CASES / "rc_tree.spef").nets["fork"]
    assert nodal_admittance(net) == moments_approx((10e-15, -29212.5e-30, 99.6653125e-15 * 1e-24))


def test_nodal_solution_agrees_with_the_recursion_on_every_case_tree():
    trees = [net for path in sorted(CASES.glob("*.spef")) for net in read_spef(path).nets.values()]
    assert {net.name for net in trees} >= {"ladder", "fork", "n_tree", "a[0]"}
    for net in trees:
        assert nodal_admittance(net) == moments_approx(admittance(net), rel=1e-9), net.name


def test_nodal_solution_joins_the_ends_of_a_zero_ohm_resistor():
    # d -0- m (1 fF) -1 kohm- s (2 fF): y1 = 3 fF, y2 = -1e3 (2 fF)^2, y3 = 1e6 (2 fF)^3
    net = Net("joined", "d", ["s"], {"m": 1e-15, "s": 2e-15}, [("d", "m", 0.0), ("m", "s", 1e3)])
    assert nodal_admittance(net) == moments_approx((3e-15, -4e-27, 8e-39))
    lumped = Net("lumped", "d", ["s"], {"d": 2e-15, "s": 1e-15}, [("d", "s", 0.0)])
    assert nodal_admittance(lumped) == (pytest.approx(3e-15, rel=1e-12, abs=0), 0.0, 0.0)


def test_nodal_solution_refuses_a_net_that_is_not_a_tree():
    loop = Net("bad", "d", ["s"], {"s": 1e-15}, [("d", "s", 1.0), ("s", "d", 2.0)])
    with pytest.raises(RcError, match=r"net bad: resistor loop"):
        nodal_admittance(loop)
    floating = Net("adrift", "d", ["s"], {"s": 1e-15, "x": 1e-15}, [("d", "s", 1.0)])
    with pytest.raises(RcError, match=r"net adrift: floating node x"):
        nodal_admittance(floating)
