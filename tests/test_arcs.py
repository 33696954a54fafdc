"""A cell's function, senses and side states from hand-made truth tables (architecture, section 4).

Every table below is written from the cell's Boolean function; every expected sense, side state and
`when` is worked out in the comment next to it.
"""
import math

import pytest

from tracepi import arcs
from tracepi.arcs import ArcError

VDD = 0.7


def table_of(inputs, outputs, fn):
    """{vector: {output: bit}} from a Python function of the input bits."""
    return {v: dict(zip(outputs, fn(*v))) for v in arcs.vectors(len(inputs))}


def terms(sop):
    """A sum of products as a set of frozensets of literals, so that order does not matter."""
    return {frozenset(t.strip("() ").split(" * ")) for t in sop.split(" + ")}


def by_sense(arc_list, pin, out):
    return {a.sense: a for a in arc_list if a.pin == pin and a.out == out}


# ---------------------------------------------------------------- worst_side_state

def test_worst_side_state_greater_wins_in_either_order():
    assert arcs.worst_side_state([("s0", 10e-12), ("s1", 12e-12)]) == ("s1", 12e-12)
    assert arcs.worst_side_state([("s1", 12e-12), ("s0", 10e-12)]) == ("s1", 12e-12)


def test_worst_side_state_tie_goes_to_first_listed():
    assert arcs.worst_side_state([("s0", 11e-12), ("s1", 11e-12)]) == ("s0", 11e-12)
    assert arcs.worst_side_state([("s1", 11e-12), ("s0", 11e-12)]) == ("s1", 11e-12)


@pytest.mark.parametrize("missing", [None, math.nan])
@pytest.mark.parametrize("where", [0, 1])
def test_worst_side_state_missing_value_fails(missing, where):
    values = [("s0", 10e-12), ("s1", 12e-12)]
    values[where] = (values[where][0], missing)
    with pytest.raises(ArcError, match=f"s{where}"):
        arcs.worst_side_state(values)


def test_worst_side_state_empty_fails():
    with pytest.raises(ArcError, match="no side state"):
        arcs.worst_side_state([])


# ---------------------------------------------------------------- truth_table

def inv_volts(v0, v1):
    """An inverter's output volts: v0 for A=0, v1 for A=1."""
    return {((0,), "Y"): v0, ((1,), "Y"): v1}


def test_truth_table_reads_rails():
    assert arcs.truth_table(["A"], ["Y"], inv_volts(0.7, 0.0), VDD, "INV") == {(0,): {"Y": 1}, (1,): {"Y": 0}}


def test_truth_table_accepts_just_inside_ten_percent_of_each_rail():
    # 10% of 0.7 V is 0.07 V: 0.069 V is a 0, 0.631 V (0.7 - 0.069) is a 1
    assert arcs.truth_table(["A"], ["Y"], inv_volts(0.631, 0.069), VDD, "INV") == {(0,): {"Y": 1}, (1,): {"Y": 0}}


@pytest.mark.parametrize("v0, v1, vector", [
    (0.7, 0.071, "A=1"),      # 0.071 V > 0.07 V: just past the low rail's 10%
    (0.629, 0.0, "A=0"),      # 0.629 V < 0.63 V: just past the high rail's 10%
    (0.35, 0.0, "A=0"),       # mid-rail
])
def test_truth_table_off_rail_fails_naming_the_vector(v0, v1, vector):
    with pytest.raises(ArcError, match=f"INV {vector} Y"):
        arcs.truth_table(["A"], ["Y"], inv_volts(v0, v1), VDD, "INV")


def test_truth_table_names_the_vector_of_a_two_input_cell():
    # NAND2 with its A=1 B=0 output sagging to half the supply
    volts = {(v, "Y"): (0.0 if v == (1, 1) else 0.7) for v in arcs.vectors(2)}
    volts[((1, 0), "Y")] = 0.35
    with pytest.raises(ArcError, match="NAND2 A=1 B=0 Y"):
        arcs.truth_table(["A", "B"], ["Y"], volts, VDD, "NAND2")


# ---------------------------------------------------------------- AOI22: Y = !(A1*A2 + B1*B2)

AOI_IN = ["A1", "A2", "B2", "B1"]       # the kit's port order of AOI22xp5


def aoi22():
    return table_of(AOI_IN, ["Y"], lambda a1, a2, b2, b1: (int(not (a1 and a2 or b1 and b2)),))


def test_aoi22_function():
    # Y = !(A1 A2) * !(B1 B2) = (!A1 + !A2)(!B1 + !B2): four products of two inverted literals
    assert terms(arcs.function(AOI_IN, aoi22(), "Y")) == {
        frozenset({"!A1", "!B2"}), frozenset({"!A1", "!B1"}),
        frozenset({"!A2", "!B2"}), frozenset({"!A2", "!B1"})}


def test_aoi22_arcs_negative_unate_three_side_states_no_when():
    arc_list = arcs.derive_arcs(AOI_IN, ["Y"], aoi22())
    assert len(arc_list) == 4
    # A1 moves Y only with A2 = 1 and B1 B2 not both 1: B2 B1 in {00, 01, 10} -> 3 side states
    a1 = by_sense(arc_list, "A1", "Y")
    assert list(a1) == ["negative_unate"]
    assert a1["negative_unate"].when is None and a1["negative_unate"].sdf_cond is None
    assert sorted(a1["negative_unate"].states, key=lambda s: (s["B2"], s["B1"])) == [
        {"A2": 1, "B2": 0, "B1": 0}, {"A2": 1, "B2": 0, "B1": 1}, {"A2": 1, "B2": 1, "B1": 0}]
    # by symmetry every pin has one negative arc with three side states
    for pin in AOI_IN:
        (only,) = by_sense(arc_list, pin, "Y").values()
        assert only.sense == "negative_unate" and len(only.states) == 3 and only.when is None
    b2 = by_sense(arc_list, "B2", "Y")["negative_unate"]
    assert all(s["B1"] == 1 and not (s["A1"] and s["A2"]) for s in b2.states)


# ---------------------------------------------------------------- XNOR2: Y = !(A ^ B)

def xnor2():
    return table_of(["A", "B"], ["Y"], lambda a, b: (int(a == b),))


def test_xnor2_function():
    # Y = 1 on 00 and 11: (!A * !B) + (A * B)
    assert terms(arcs.function(["A", "B"], xnor2(), "Y")) == {frozenset({"!A", "!B"}), frozenset({"A", "B"})}


def test_xnor2_splits_into_two_arcs_with_when():
    arc_list = arcs.derive_arcs(["A", "B"], ["Y"], xnor2())
    a = by_sense(arc_list, "A", "Y")
    # B = 1: A 0->1 takes Y 0->1 (positive); B = 0: A 0->1 takes Y 1->0 (negative)
    assert set(a) == {"positive_unate", "negative_unate"}
    assert a["positive_unate"].states == [{"B": 1}]
    assert a["positive_unate"].when == "(B)" and a["positive_unate"].sdf_cond == "(B)"
    assert a["negative_unate"].states == [{"B": 0}]
    assert a["negative_unate"].when == "(!B)" and a["negative_unate"].sdf_cond == "(~B)"
    b = by_sense(arc_list, "B", "Y")
    assert b["positive_unate"].when == "(A)" and b["negative_unate"].sdf_cond == "(~A)"
    assert len(arc_list) == 4


# ---------------------------------------------------------------- MAJ3: Y = AB + BC + CA

def maj3():
    return table_of(["A", "B", "C"], ["Y"], lambda a, b, c: (int(a + b + c >= 2),))


def test_maj3_function():
    assert terms(arcs.function(["A", "B", "C"], maj3(), "Y")) == {
        frozenset({"A", "B"}), frozenset({"A", "C"}), frozenset({"B", "C"})}


def test_maj3_arcs_positive_two_side_states():
    arc_list = arcs.derive_arcs(["A", "B", "C"], ["Y"], maj3())
    assert len(arc_list) == 3
    # A decides only when B and C disagree: {B=0, C=1} and {B=1, C=0}; Y follows A
    (a,) = by_sense(arc_list, "A", "Y").values()
    assert a.sense == "positive_unate" and a.when is None
    assert sorted(a.states, key=lambda s: s["B"]) == [{"B": 0, "C": 1}, {"B": 1, "C": 0}]
    for pin in ("B", "C"):
        (x,) = by_sense(arc_list, pin, "Y").values()
        assert x.sense == "positive_unate" and len(x.states) == 2


# ---------------------------------------------------------------- full adder: CON = !MAJ, SN = !(A^B^CI)

FA_IN, FA_OUT = ["A", "B", "CI"], ["CON", "SN"]


def full_adder():
    return table_of(FA_IN, FA_OUT, lambda a, b, ci: (int(a + b + ci < 2), int((a + b + ci) % 2 == 0)))


def test_full_adder_functions():
    t = full_adder()
    # CON = 1 when at most one input is 1: (!A !B) + (!A !CI) + (!B !CI)
    assert terms(arcs.function(FA_IN, t, "CON")) == {
        frozenset({"!A", "!B"}), frozenset({"!A", "!CI"}), frozenset({"!B", "!CI"})}
    # SN = 1 on an even number of ones: 000, 011, 101, 110 -- no two adjacent, four minterms
    assert terms(arcs.function(FA_IN, t, "SN")) == {
        frozenset({"!A", "!B", "!CI"}), frozenset({"!A", "B", "CI"}),
        frozenset({"A", "!B", "CI"}), frozenset({"A", "B", "!CI"})}


def test_full_adder_carry_arcs_negative_two_side_states():
    arc_list = arcs.derive_arcs(FA_IN, FA_OUT, full_adder())
    for pin in FA_IN:
        (x,) = by_sense(arc_list, pin, "CON").values()
        # the pin decides the carry when the other two disagree (2 states); CON is inverted
        assert x.sense == "negative_unate" and len(x.states) == 2 and x.when is None
        others = [p for p in FA_IN if p != pin]
        assert all(s[others[0]] != s[others[1]] for s in x.states)


def test_full_adder_sum_arcs_split_both_senses():
    arc_list = arcs.derive_arcs(FA_IN, FA_OUT, full_adder())
    assert len(arc_list) == 3 + 6       # CON: one arc a pin; SN: two a pin
    a = by_sense(arc_list, "A", "SN")
    # SN = !(A ^ (B ^ CI)): B ^ CI = 1 -> SN = A (positive) on B CI in {01, 10};
    #                         B ^ CI = 0 -> SN = !A (negative) on B CI in {00, 11}
    pos, neg = a["positive_unate"], a["negative_unate"]
    assert sorted(pos.states, key=lambda s: s["B"]) == [{"B": 0, "CI": 1}, {"B": 1, "CI": 0}]
    assert sorted(neg.states, key=lambda s: s["B"]) == [{"B": 0, "CI": 0}, {"B": 1, "CI": 1}]
    assert terms(pos.when) == {frozenset({"!B", "CI"}), frozenset({"B", "!CI"})}
    assert terms(neg.when) == {frozenset({"!B", "!CI"}), frozenset({"B", "CI"})}
    # sdf_cond: the same terms in Verilog syntax, without blanks (OpenSTA cannot read back an SDF
    # condition with blanks that it wrote itself)
    assert " " not in pos.sdf_cond + neg.sdf_cond
    assert {frozenset(t.strip("()").split("&")) for t in pos.sdf_cond.split("|")} == {
        frozenset({"~B", "CI"}), frozenset({"B", "~CI"})}
    assert "!" not in pos.sdf_cond + neg.sdf_cond and "*" not in pos.sdf_cond + neg.sdf_cond
    ci = by_sense(arc_list, "CI", "SN")
    assert set(ci) == {"positive_unate", "negative_unate"}
    assert terms(ci["positive_unate"].when) == {frozenset({"!A", "B"}), frozenset({"A", "!B"})}
