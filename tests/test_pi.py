import importlib.util
from dataclasses import replace
from pathlib import Path

import pytest

from tracepi.rc import moments as moments_module
from tracepi.rc import pi
from tracepi.rc.moments import admittance
from tracepi.rc.spef import Net, RcError, read_spef

CASES = Path(__file__).parent / "cases"
LADDER = read_spef(CASES / "rc_ladder.spef").nets["ladder"]
TREE = read_spef(CASES / "resistive_tree.spef").nets["n_tree"]


def test_ladder_pi_against_the_closed_form():
    # y1 = 6 fF, y2 = -84e-27, y3 = 1368e-39 (test_moments): C_far = 84^2 / 1368 fF = 5.15789 fF,
    # C_near = 6 - 5.15789 = 0.842105 fF, R = 1368^2 / 84^3 kohm = 3.15743 kohm
    model = pi.reduce(LADDER)
    assert model.c_far == pytest.approx(84 ** 2 / 1368 * 1e-15, rel=1e-12, abs=0)
    assert model.c_near == pytest.approx((6 - 84 ** 2 / 1368) * 1e-15, rel=1e-12, abs=0)
    assert model.r == pytest.approx(1368 ** 2 / 84 ** 3 * 1e3, rel=1e-12, abs=0)
    assert (model.net, model.note) == ("ladder", "")


def test_pi_from_moments_equals_pi_from_the_net():
    assert pi.reduce(admittance(LADDER)) == replace(pi.reduce(LADDER), net="")


def test_pi_moments_equal_the_tree_on_every_net_of_the_cases():
    for name in ("rc_ladder.spef", "rc_tree.spef", "rc_openroad.spef"):
        for net in read_spef(CASES / name).nets.values():
            model = pi.reduce(net)
            pi.check(net, model)
            assert pi.moments(model) == tuple(pytest.approx(y, rel=1e-9, abs=0) for y in admittance(net))


# a pi with unequal capacitors, checked in both orders: only the right order passes
@pytest.mark.parametrize("source", [LADDER, Net("far_small", "d", ["s"], {"d": 5e-15, "s": 1e-15},
                                                 [("d", "s", 2e3)])])
def test_swapped_pi_fails_in_either_order(source):
    model = pi.reduce(source)
    assert model.c_near != pytest.approx(model.c_far, rel=0.1, abs=0)
    pi.check(source, model)
    with pytest.raises(RcError, match=rf"net {source.name}: the pi's y"):
        pi.check(source, replace(model, c_near=model.c_far, c_far=model.c_near))


def test_far_small_pi_keeps_its_capacitors_apart():
    # one capacitor at the driver and one behind 2 kohm: the pi is the tree itself
    model = pi.reduce(Net("far_small", "d", ["s"], {"d": 5e-15, "s": 1e-15}, [("d", "s", 2e3)]))
    assert model.c_near == pytest.approx(5e-15, rel=1e-12, abs=0)
    assert model.c_far == pytest.approx(1e-15, rel=1e-12, abs=0)
    assert model.r == pytest.approx(2e3, rel=1e-12, abs=0)


@pytest.mark.parametrize("share, passes", [(0.9e-3, True), (1.1e-3, False)])
def test_check_just_inside_and_just_past_its_tolerance(share, passes):
    model = pi.reduce(LADDER)
    moved = replace(model, c_near=model.c_near + share * LADDER.total_cap)
    if passes:
        pi.check(LADDER, moved)
    else:
        with pytest.raises(RcError, match=r"net ladder: the pi's y1"):
            pi.check(LADDER, moved)


def test_check_names_the_net_given_with_moments():
    model = pi.reduce(LADDER)
    with pytest.raises(RcError, match=r"net somewhere: the pi's y2"):
        pi.check(admittance(LADDER), replace(model, r=model.r * 1.01), net_name="somewhere")


def test_single_capacitor_behind_a_resistor_is_its_own_pi():
    net = read_spef(CASES / "rc_tree.spef").nets["in"]
    model = pi.reduce(net)
    assert model.c_near == 0.0
    assert model.c_far == pytest.approx(1e-15, rel=1e-12, abs=0)
    assert model.r == pytest.approx(20.0, rel=1e-12, abs=0)
    pi.check(net, model)


def test_lumped_tree_is_c_total_alone_and_says_so():
    net = Net("lumped", "d", ["s"], {"d": 2e-15, "s": 1e-15}, [("d", "s", 0.0)])
    model = pi.reduce(net)
    assert (model.c_near, model.r, model.c_far) == (pytest.approx(3e-15, rel=1e-12, abs=0), 0.0, 0.0)
    assert "C_total alone" in model.note
    pi.check(net, model)
    assert pi.reduce((3e-15, 0.0, 0.0)).note == model.note


@pytest.mark.parametrize("moments", [(1e-15, 1e-27, 1e-39), (1e-15, -1e-27, 0.0), (-1e-15, 0.0, 0.0),
                                     (1e-15, -1e-26, 1e-39)])
def test_moments_of_no_rc_tree_fail(moments):
    # the last has y2^2 > y1 y3, which would give a negative C_near
    with pytest.raises(RcError):
        pi.reduce(moments)


@pytest.mark.parametrize("moments", [(1e-15, -1e-27), "abc", None, (1e-15, float("nan"), 1e-39)])
def test_garbled_moments_fail(moments):
    with pytest.raises(RcError):
        pi.reduce(moments)


# the recursion from the leaves held to the nodal solution

def with_y2_moved(share):
    def moved(net):
        y1, y2, y3 = admittance(net)
        return y1, y2 * (1 + share), y3
    return moved


@pytest.mark.parametrize("source", [LADDER, TREE])
@pytest.mark.parametrize("share, passes", [(0.9e-6, True), (-0.9e-6, True), (1.1e-6, False), (-1.1e-6, False)])
def test_a_wrong_y2_from_the_recursion_fails_the_check_naming_the_net(monkeypatch, source, share, passes):
    monkeypatch.setattr(pi, "admittance", with_y2_moved(share))
    model = pi.reduce(source)
    # the pi follows the recursion's moments, so against them alone it passes
    pi.check(pi.admittance(source), model, net_name=source.name)
    if passes:
        pi.check(source, model)
    else:
        with pytest.raises(RcError, match=rf"net {source.name}: the recursion's y2 = \S+ differs from the nodal "
                                          r"solution's \S+ by more than 0.0001%"):
            pi.check(source, model)


def test_the_halved_y2_mutant_of_the_recursion_is_caught(monkeypatch, tmp_path):
    # the mutant halves the r yd1^2 term of y2 in a copy of moments.py
    text = Path(moments_module.__file__).read_text()
    term = "y2 + yd2 - r * yd1 * yd1,"
    assert text.count(term) == 1
    copy = tmp_path / "moments_mutant.py"
    copy.write_text(text.replace(term, "y2 + yd2 - r * yd1 * yd1 / 2,"))
    spec = importlib.util.spec_from_file_location("moments_mutant", copy)
    mutant = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mutant)
    monkeypatch.setattr(pi, "admittance", mutant.admittance)
    for net in (LADDER, TREE):
        model = pi.reduce(net)
        assert model.c_far != pytest.approx(pi.reduce(admittance(net)).c_far, rel=0.1, abs=0)
        pi.check(mutant.admittance(net), model, net_name=net.name)
        with pytest.raises(RcError, match=rf"net {net.name}: the recursion's y2"):
            pi.check(net, model)
