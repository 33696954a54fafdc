"""Sensitisation of timed paths on small mapped netlists, the vector rule, and the inputs it refuses."""
import json
from pathlib import Path

import pytest

from tracepi.paths import sensitise, timing
from tracepi.paths.sensitise import SensitiseError

CASES = Path(__file__).resolve().parent / "cases"
LIBRARY = CASES / "mapping_cells.lib"
FALSE_PATH = CASES / "false_path.v"
VECTOR_RULE = CASES / "vector_rule.v"
EDGES = {"^": "rise", "v": "fall"}

# false_path.v gate by gate, each net from the nets before it
GATES = {
    "n1": lambda v: v["a"] & v["b"],
    "n2": lambda v: 1 - v["b"],
    "n3": lambda v: v["n1"] & v["n2"],
    "n4": lambda v: 1 - (v["c"] & v["a"]),
    "n5": lambda v: 1 - (v["n3"] | v["n4"]),
    "n6": lambda v: 1 - v["a"],
    "n7": lambda v: 1 - (v["a"] & v["b"]),
    "z": lambda v: 1 - (v["n6"] & v["n7"]),
}

# paths of false_path.v, as OpenSTA would report them
THROUGH_U3 = ("a ^", "u1/A ^", "u1/Y ^", "u3/A ^", "u3/Y ^", "u5/A ^", "u5/Y v", "y v")
THROUGH_U4 = ("a ^", "u4/B ^", "u4/Y v", "u5/B v", "u5/Y ^", "y ^")
MOVING_SIDE = ("a ^", "u6/A ^", "u6/Y v", "u8/A v", "u8/Y ^", "z ^")
HAZARD = ("a ^", "u9/A ^", "u9/Y v", "u11/A v", "u11/Y v", "w v")
VECTOR_PATH = ("a ^", "u1/A1 ^", "u1/Y v", "u2/A1 v", "u2/Y ^", "y ^")


def timed(*pins: str) -> timing.TimedPath:
    """A timed path through `pins`, each written `pin ^` or `pin v` as in OpenSTA's report."""
    listed = [(pin.split()[0], EDGES[pin.split()[1]], 0.0, 0.0) for pin in pins]
    return timing.TimedPath(listed[0][0], listed[-1][0], 0.0, 0.0, listed)


def logic(levels: dict) -> dict:
    values = dict(levels)
    for net, gate in GATES.items():
        values[net] = gate(values)
    return values


@pytest.fixture(scope="module")
def design():
    return sensitise.load(FALSE_PATH, LIBRARY)


@pytest.fixture(scope="module")
def vectors():
    return sensitise.sensitise(sensitise.load(VECTOR_RULE, LIBRARY), timed(*VECTOR_PATH))


def copy_changed(tmp_path: Path, old: str, new: str) -> Path:
    text = FALSE_PATH.read_text()
    assert old in text
    copy = tmp_path / "changed.v"
    copy.write_text(text.replace(old, new, 1))
    return copy


def line_of(path: Path, text: str) -> int:
    return next(number for number, line in enumerate(path.read_text().splitlines(), 1) if line == text)


# false and true paths

def test_path_blocked_by_reconvergent_fanout_is_false(design):
    result = sensitise.sensitise(design, timed(*THROUGH_U3))
    assert result.false and result.pairs() == []
    assert "u3/Y (net n3) does not rise" in result.reason


def test_the_next_path_to_the_endpoint_is_taken(design):
    results = sensitise.first_sensitised(design, [timed(*THROUGH_U3), timed(*THROUGH_U4), timed(*THROUGH_U3)])
    assert [result.false for result in results] == [True, False]
    assert results[1].route.arcs[0].instance == "u4"


def test_true_path_pairs_hold_under_an_independent_simulation(design):
    result = sensitise.sensitise(design, timed(*THROUGH_U4))
    pairs = result.pairs()
    assert len(pairs) == result.count == 2

    for pair in pairs:
        before, after = logic(pair.before), logic(pair.after)
        assert [bit for bit in pair.before if pair.before[bit] != pair.after[bit]] == ["a"]
        assert [(before[net], after[net]) for net in ("a", "n4", "n5")] == [(0, 1), (1, 0), (0, 1)]
        assert before["c"] == after["c"] and before["n3"] == after["n3"]
        assert pair.sides == ({"A": before["c"]}, {"A": before["n3"]})


def test_moving_side_input_is_refused_for_the_steady_rule(design):
    route = sensitise.route_of(timed(*MOVING_SIDE).pins)
    moving = {"a": 0, "b": 1, "c": 0}
    before, after = logic(moving), logic(dict(moving, a=1))
    # the pair makes every edge of the path, yet n7 falls with it
    assert (before["n6"], after["n6"], before["z"], after["z"]) == (1, 0, 0, 1)
    assert before["n7"] != after["n7"]

    reason = sensitise.check_pair(design, route, moving, dict(moving, a=1))
    assert reason and "side input u8/B" in reason and "moves" in reason
    assert sensitise.check_pair(design, route, dict(moving, b=0), dict(moving, a=1, b=0)) is None
    result = sensitise.search(design, route)
    assert {pair.before["b"] for pair in result.pairs()} == {0}


def test_pair_that_changes_a_second_input_is_refused(design):
    route = sensitise.route_of(timed(*MOVING_SIDE).pins)
    reason = sensitise.check_pair(design, route, {"a": 0, "b": 0, "c": 0}, {"a": 1, "b": 0, "c": 1})
    assert reason == "input c changes besides the launching input"


def test_side_input_with_a_hazard_is_refused(design):
    result = sensitise.sensitise(design, timed(*HAZARD))
    assert result.false
    assert "side input u11/B" in result.reason and "hazard" in result.reason


def test_path_whose_arc_the_netlist_lacks_fails_naming_it(design):
    with pytest.raises(SensitiseError, match="u4/A reads c, not a"):
        sensitise.sensitise(design, timed("a ^", "u4/A ^", "u4/Y v", "u5/B v", "u5/Y ^", "y ^"))


def test_stage_of_another_cell_fails_naming_it(design):
    path = timed(*THROUGH_U4)
    path.stages = [timing.Stage("u4", "NOR2xp33_ASAP7_75t_R", "B", "Y", "rise", "fall", 0, 0, 0, 0),
                   timing.Stage("u5", "NOR2xp33_ASAP7_75t_R", "B", "Y", "fall", "rise", 0, 0, 0, 0)]
    with pytest.raises(SensitiseError, match="u4 is a NAND2xp33_ASAP7_75t_R, not a NOR2xp33"):
        sensitise.sensitise(design, path)


# limits

def test_search_at_its_limit_runs(design):
    assert not sensitise.sensitise(design, timed(*THROUGH_U4), limit=4).false


def test_search_past_its_limit_fails(design):
    with pytest.raises(SensitiseError, match=r"a rise to y rise: the search of 4 vectors passes its limit of 3"):
        sensitise.sensitise(design, timed(*THROUGH_U4), limit=3)


def chain(inputs: int) -> timing.TimedPath:
    pins = ["i[0] ^", "u0/A ^", "u0/Y ^"]
    for k in range(1, inputs - 1):
        pins += [f"u{k}/A ^", f"u{k}/Y ^"]
    return timed(*pins, "y ^")


def test_netlist_of_20_inputs_is_searched():
    result = sensitise.sensitise(sensitise.load(CASES / "and_chain20.v", LIBRARY), chain(20))
    assert result.vectors == 1 << 19 and result.count == 1
    assert set(result.pairs()[0].before.values()) == {0, 1}
    assert set(result.pairs()[0].after.values()) == {1}


def test_netlist_of_21_inputs_is_refused():
    with pytest.raises(SensitiseError, match="has 21 primary inputs, more than the 20"):
        sensitise.sensitise(sensitise.load(CASES / "and_chain21.v", LIBRARY), chain(21))


# the vector rule

def test_vector_rule_takes_the_pair_matching_every_stage(vectors):
    assert [pair.before["d"] for pair in vectors.pairs()] == [0, 1]
    chosen = sensitise.choose(vectors, [{"A2": 1, "B1": 0, "B2": 1}, {"A2": 1, "B": 0}])
    assert len(chosen) == 1
    assert chosen[0].pair.before["d"] == 1 and chosen[0].unmatched == ()


def test_vector_rule_ranks_by_stages_matched_then_by_order(vectors):
    chosen = sensitise.choose(vectors, [{"A2": 1, "B1": 0, "B2": 1}, {"A2": 0, "B": 0}])
    assert [candidate.pair.before["d"] for candidate in chosen] == [1, 0]
    assert [candidate.unmatched for candidate in chosen] == [("u2 A1->Y",), ("u1 A1->Y", "u2 A1->Y")]

    tied = sensitise.choose(vectors, [{"A2": 1, "B1": 1, "B2": 0}, {"A2": 1, "B": 0}])
    assert [candidate.pair.before["d"] for candidate in tied] == [0, 1]
    assert [candidate.unmatched for candidate in tied] == [("u1 A1->Y",), ("u1 A1->Y",)]
    assert len(sensitise.choose(vectors, [{"A2": 1, "B1": 1, "B2": 0}, {"A2": 1, "B": 0}], count=1)) == 1


def test_vector_rule_refuses_a_state_of_no_side_input(vectors):
    with pytest.raises(SensitiseError, match="A1=1 is not a level of a side input of u1 A1->Y"):
        sensitise.choose(vectors, [{"A1": 1}, {"A2": 1}])
    with pytest.raises(SensitiseError, match="1 winning states for 2 stages"):
        sensitise.choose(vectors, [{"A2": 1}])


def test_slowest_keeps_the_slowest_in_both_orders(vectors):
    first, second = sensitise.choose(vectors, [{"A2": 1, "B1": 1, "B2": 0}, {"A2": 1, "B": 0}])
    for delays in ({first.name: 151.0, second.name: 150.0}, {first.name: 150.0, second.name: 151.0}):
        slowest = max(delays, key=delays.get)
        assert sensitise.slowest([first, second], delays).name == slowest
        assert sensitise.slowest([second, first], delays).name == slowest


def test_slowest_breaks_a_tie_by_name(vectors):
    candidates = sensitise.choose(vectors, [{"A2": 1, "B1": 1, "B2": 0}, {"A2": 1, "B": 0}])
    delays = {candidate.name: 150.0 for candidate in candidates}
    assert sensitise.slowest(candidates[::-1], delays).name == min(delays)
    assert sensitise.slowest(candidates, delays).name == min(delays)


def test_slowest_without_a_delay_fails(vectors):
    candidates = sensitise.choose(vectors, [{"A2": 1, "B1": 1, "B2": 0}, {"A2": 1, "B": 0}])
    with pytest.raises(SensitiseError, match="no delay for candidate"):
        sensitise.slowest(candidates, {candidates[0].name: 150.0})


# inputs refused

@pytest.mark.parametrize("old, new, where", [
    ("    .B(a),\n    .Y(n4)", "    .B(a)\n    .Y(n4)", "    .Y(n4)"),
    ("    .A(c),\n    .B(a)", "    c,\n    .B(a)", "    c,"),
    ("  wire n9;", "  reg n9;", "  reg n9;"),
    ("  wire n9;", "  wire n9 # 2;", "  wire n9 # 2;"),
    ("  assign y = n5;", "  assign y = n5 & n4;", "  assign y = n5 & n4;"),
    ("  assign spare[1:0] = 2'hx;", "  assign spare[1:0] = 2'hz;", "  assign spare[1:0] = 2'hz;"),
    ("  assign y = n5;", "  assign y = spare;", "  assign y = spare;"),
])
def test_garbled_netlist_line_fails_naming_it(tmp_path, old, new, where):
    changed = copy_changed(tmp_path, old, new)
    with pytest.raises(SensitiseError) as error:
        sensitise.load(changed, LIBRARY)
    assert str(error.value).startswith(f"{changed}:{line_of(changed, where)}: ")


def test_unknown_cell_fails_naming_it_and_its_line(tmp_path):
    changed = copy_changed(tmp_path, "  INVx1_ASAP7_75t_R u2 (", "  INVx9_ASAP7_75t_R u2 (")
    with pytest.raises(SensitiseError, match=rf"{changed}:{line_of(changed, '  INVx9_ASAP7_75t_R u2 (')}: unknown cell "
                                             rf"INVx9_ASAP7_75t_R \(instance u2\)"):
        sensitise.load(changed, LIBRARY)


def test_undriven_net_fails_naming_it(tmp_path):
    changed = copy_changed(tmp_path, "    .A(b),\n    .Y(n2)", "    .A(b),\n    .Y()")
    with pytest.raises(SensitiseError, match="net n2 read by u3/B has no driver"):
        sensitise.load(changed, LIBRARY)


def test_second_driver_fails_naming_it(tmp_path):
    changed = copy_changed(tmp_path, "    .Y(n6)", "    .Y(n7)")
    with pytest.raises(SensitiseError, match="net n7 has a second driver, u7/Y"):
        sensitise.load(changed, LIBRARY)


def test_garbled_library_fails_naming_it():
    with pytest.raises(SensitiseError, match="garbled.lib"):
        sensitise.load(FALSE_PATH, CASES / "garbled.lib")


def test_missing_netlist_fails_naming_it(tmp_path):
    with pytest.raises(SensitiseError, match="missing.v: netlist not found"):
        sensitise.load(tmp_path / "missing.v", LIBRARY)


# the command

def run_command(tmp_path, pins, capsys) -> tuple[int, str, str]:
    path = tmp_path / "path.json"
    path.write_text(json.dumps([[pin.split()[0], EDGES[pin.split()[1]]] for pin in pins]))
    code = sensitise.main(["--netlist", str(FALSE_PATH), "--liberty", str(LIBRARY), "--path", str(path)])
    out, err = capsys.readouterr()
    return code, out, err


def test_command_prints_the_pair(tmp_path, capsys):
    code, out, _ = run_command(tmp_path, THROUGH_U4, capsys)
    assert code == 0
    assert out.splitlines()[:3] == ["a rise to y rise: 2 pairs of 4 settings; the first:",
                                    "  before a=0 b=0 c=1", "  after  a=1 b=0 c=1"]


def test_command_fails_on_a_false_path(tmp_path, capsys):
    code, out, _ = run_command(tmp_path, THROUGH_U3, capsys)
    assert code == 1 and "false path: u3/Y (net n3) does not rise" in out


def test_command_fails_on_a_garbled_path(tmp_path, capsys):
    code, _, err = run_command(tmp_path, ("a ^", "u4/B ^", "u5/Y ^", "y ^"), capsys)
    assert code == 1 and "FAILED: u4/B and u5/Y are not one cell's arc" in err
