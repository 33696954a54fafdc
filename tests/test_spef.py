from pathlib import Path

import pytest

from tracepi.rc.spef import RcError, Net, read_spef, tree

CASES = Path(__file__).parent / "cases"
TREE = CASES / "rc_tree.spef"
LADDER = CASES / "rc_ladder.spef"
OPENROAD = CASES / "rc_openroad.spef"


def edited(tmp_path, source, old, new, count=1):
    """A copy of a case with one piece of text replaced; the piece must be there `count` times."""
    text = source.read_text()
    assert text.count(old) == count, f"{old!r} is not in {source.name} {count} time(s)"
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


def line_of(path, text):
    return next(k for k, line in enumerate(path.read_text().splitlines(), 1) if line.startswith(text))


# reading

def test_units_names_and_values_of_the_tree_case():
    spef = read_spef(TREE)
    assert (spef.design, spef.time_unit, spef.cap_unit, spef.res_unit) == ("rc_tree", 1e-9, 1e-12, 1.0)
    assert list(spef.nets) == ["fork", "in", "side"]
    fork = spef.nets["fork"]
    assert fork.driver == "u1:Y"
    assert fork.sinks == ["u2:A", "u3:A"]
    assert fork.line == line_of(TREE, "*D_NET *1 ")
    assert fork.resistors[1] == ("fork:1", "fork:2", 400.0)
    assert fork.caps["fork:1"] == pytest.approx(2e-15, rel=1e-12, abs=0)
    assert fork.caps["u2:A"] == pytest.approx(0.5e-15, rel=1e-12, abs=0)
    assert fork.total_cap == pytest.approx(10e-15, rel=1e-12, abs=0)


def test_units_of_the_header_scale_every_value():
    ladder = read_spef(LADDER).nets["ladder"]
    assert ladder.caps == {"ladder:1": pytest.approx(2e-15, rel=1e-12, abs=0), "u2:A": pytest.approx(4e-15, rel=1e-12, abs=0)}
    assert [r[2] for r in ladder.resistors] == [pytest.approx(1e3, rel=1e-12), pytest.approx(3e3, rel=1e-12)]


def test_same_net_in_other_units_reads_the_same(tmp_path):
    text = LADDER.read_text()
    text = text.replace("*C_UNIT 1 FF", "*C_UNIT 1 PF").replace("*R_UNIT 1 KOHM", "*R_UNIT 1 OHM")
    text = text.replace("1 *1:1 2\n", "1 *1:1 0.002\n").replace("2 *3:A 4\n", "2 *3:A 0.004\n")
    text = text.replace("2 *2:Y *1:1 1\n", "2 *2:Y *1:1 1000\n").replace("3 *1:1 *3:A 3\n", "3 *1:1 *3:A 3000\n")
    path = tmp_path / "other_units.spef"
    path.write_text(text)
    ours, theirs = read_spef(LADDER).nets["ladder"], read_spef(path).nets["ladder"]
    assert theirs.caps == {node: pytest.approx(farads, rel=1e-12, abs=0) for node, farads in ours.caps.items()}
    assert theirs.resistors == [(a, b, pytest.approx(ohms, rel=1e-12, abs=0)) for a, b, ohms in ours.resistors]


def test_coupling_goes_to_ground_and_the_report_says_so():
    spef = read_spef(TREE)
    assert spef.nets["fork"].caps["fork:2"] == pytest.approx(3.5e-15, rel=1e-12, abs=0)
    assert spef.nets["side"].caps["side:1"] == pytest.approx(3.5e-15, rel=1e-12, abs=0)
    assert spef.coupling == 2
    assert spef.nets["fork"].coupling == 1
    assert any("coupling capacitors taken to ground: 2 (1 fF)" in line for line in spef.report())


def test_a_port_drives_its_net_and_an_output_port_is_a_sink():
    spef = read_spef(OPENROAD)
    assert spef.nets["a[0]"].driver == "a[0]"
    assert spef.nets["a[0]"].sinks == ["_099_:C", "_128_:A"]
    assert spef.nets["cout"].driver == "_137_:Y"
    assert spef.nets["cout"].sinks == ["cout"]


def test_self_loops_are_dropped_counted_and_not_taken_for_a_loop():
    spef = read_spef(OPENROAD)
    assert spef.self_loops == 4
    assert all(net.self_loops == 1 for net in spef.nets.values())
    assert all(a != b for net in spef.nets.values() for a, b, _ in net.resistors)
    assert "resistors from a node to itself dropped: 4" in spef.report()
    assert read_spef(TREE).nets["in"].resistors == [("in", "in:1", 20.0), ("in:1", "u1:A", 30.0)]


def test_tree_order_starts_at_the_driver_and_names_each_parent():
    order = tree(read_spef(TREE).nets["fork"])
    assert order[0] == ("u1:Y", None, 0.0)
    parents = {node: (parent, ohms) for node, parent, ohms in order}
    assert parents["u3:A"] == ("fork:3", 50.0)
    assert parents["fork:3"] == ("fork:1", 800.0)
    assert len(order) == 6


# failures, each naming the file, the net and the line

def test_garbled_line_fails_naming_file_net_and_line(tmp_path):
    path = edited(tmp_path, TREE, "4 *1:1 *1:3 800\n", "4 *1:1 *1:3 800 ohm\n")
    with pytest.raises(RcError) as caught:
        read_spef(path)
    message = str(caught.value)
    assert str(path) in message and "net fork" in message
    assert f"line {line_of(path, '4 *1:1 *1:3 800 ohm')}" in message


def test_garbled_number_fails(tmp_path):
    path = edited(tmp_path, TREE, "1 *6:1 0.003\n", "1 *6:1 0.0o3\n")
    with pytest.raises(RcError, match=r"net side: 0\.0o3 is not a number"):
        read_spef(path)


def test_loop_fails_naming_the_net_and_its_closing_resistor(tmp_path):
    path = edited(tmp_path, TREE, "5 *1:3 *4:A 50\n", "5 *1:3 *4:A 50\n6 *1:3 *1:2 70\n")
    with pytest.raises(RcError) as caught:
        read_spef(path)
    message = str(caught.value)
    assert "net fork" in message and "resistor loop: fork:3 to fork:2" in message
    assert f"line {line_of(path, '6 *1:3 *1:2 70')}" in message


def test_two_resistors_in_parallel_are_a_loop(tmp_path):
    path = edited(tmp_path, LADDER, "3 *1:1 *3:A 3\n", "3 *1:1 *3:A 3\n4 *3:A *1:1 5\n")
    with pytest.raises(RcError, match=r"net ladder: resistor loop"):
        read_spef(path)


def test_floating_node_fails_naming_the_net_and_node(tmp_path):
    path = edited(tmp_path, TREE, "3 *1:3 0.004\n", "3 *1:3 0.004\n6 *1:9 0.001\n")
    with pytest.raises(RcError) as caught:
        read_spef(path)
    message = str(caught.value)
    assert "net fork" in message and "floating node fork:9" in message
    assert f"line {line_of(path, '6 *1:9 0.001')}" in message


def test_floating_island_of_resistors_fails(tmp_path):
    path = edited(tmp_path, TREE, "2 *6:1 *4:B 60\n", "2 *6:1 *4:B 60\n3 *6:7 *6:8 10\n")
    with pytest.raises(RcError, match=r"net side: floating node side:7"):
        read_spef(path)


def test_sink_off_the_tree_fails(tmp_path):
    path = edited(tmp_path, TREE, "5 *1:3 *4:A 50\n", "")
    with pytest.raises(RcError, match=r"net fork: sink u3:A is not connected to the driver u1:Y"):
        read_spef(path)


def test_unknown_unit_fails_naming_the_file_and_line(tmp_path):
    # the units are in the header, before any net, so the line is named and no net
    path = edited(tmp_path, LADDER, "*C_UNIT 1 FF", "*C_UNIT 1 XF")
    with pytest.raises(RcError) as caught:
        read_spef(path)
    message = str(caught.value)
    assert str(path) in message and f"line {line_of(path, '*C_UNIT')}" in message
    assert "unknown unit XF in *C_UNIT" in message


@pytest.mark.parametrize("old, new", [("*T_UNIT 1 PS", "*T_UNIT 1 FS"), ("*R_UNIT 1 KOHM", "*R_UNIT 1 MOHM"),
                                      ("*L_UNIT 1 HENRY", "*L_UNIT 1 NH"), ("*C_UNIT 1 FF", "*C_UNIT 0 FF")])
def test_every_unit_is_checked(tmp_path, old, new):
    with pytest.raises(RcError, match=r"unit|scale"):
        read_spef(edited(tmp_path, LADDER, old, new))


def test_missing_unit_fails(tmp_path):
    with pytest.raises(RcError, match=r"no \*R_UNIT in the header"):
        read_spef(edited(tmp_path, LADDER, "*R_UNIT 1 KOHM\n", ""))


def test_net_with_no_driver_fails(tmp_path):
    path = edited(tmp_path, TREE, "*I *3:Y O *D", "*I *3:Y I *D")
    with pytest.raises(RcError, match=rf"line {line_of(TREE, '*D_NET *6')}: net side: net has no driver"):
        read_spef(path)


def test_net_with_two_drivers_fails(tmp_path):
    path = edited(tmp_path, TREE, "*I *4:B I *D", "*I *4:B O *D")
    with pytest.raises(RcError, match=r"net side: net has more than one driver: u2:Y, u3:B"):
        read_spef(path)


def test_name_map_index_not_in_the_map_fails(tmp_path):
    path = edited(tmp_path, TREE, "2 *6:1 *4:B 60\n", "2 *6:1 *7:B 60\n")
    with pytest.raises(RcError, match=r"net side: name map index \*7 is not in \*NAME_MAP"):
        read_spef(path)


def test_coupling_capacitor_with_neither_node_on_the_net_fails(tmp_path):
    path = edited(tmp_path, TREE, "2 *6:1 *1:2 0.0005\n", "2 *1:1 *1:2 0.0005\n")
    with pytest.raises(RcError, match=r"net side: coupling capacitor fork:1 to fork:2: neither"):
        read_spef(path)


def test_negative_resistor_fails(tmp_path):
    with pytest.raises(RcError, match=r"net ladder: negative resistance -3"):
        read_spef(edited(tmp_path, LADDER, "3 *1:1 *3:A 3\n", "3 *1:1 *3:A -3\n"))


def test_net_without_end_fails(tmp_path):
    with pytest.raises(RcError, match=r"net ladder: no \*END"):
        read_spef(edited(tmp_path, LADDER, "*END\n", ""))


def test_unparsed_line_between_nets_fails(tmp_path):
    path = edited(tmp_path, TREE, "*D_NET *5 ", "*BOGUS\n*D_NET *5 ")
    with pytest.raises(RcError, match=rf"line {line_of(path, '*BOGUS')}: unparsed line: \*BOGUS"):
        read_spef(path)


def test_inductors_are_refused(tmp_path):
    with pytest.raises(RcError, match=r"net ladder: \*INDUC is not read"):
        read_spef(edited(tmp_path, LADDER, "*END\n", "*INDUC\n1 *1:1 *3:A 1e-12\n*END\n"))


def test_missing_file_and_a_file_that_is_not_spef_fail(tmp_path):
    with pytest.raises(RcError, match=r"cannot read"):
        read_spef(tmp_path / "absent.spef")
    other = tmp_path / "other.spef"
    other.write_text("library (nokit) {\n}\n")
    with pytest.raises(RcError, match=r"not a SPEF file"):
        read_spef(other)


def test_header_alone_has_no_net(tmp_path):
    text = LADDER.read_text()
    path = tmp_path / "header.spef"
    path.write_text(text[:text.index("*D_NET")])
    with pytest.raises(RcError, match=r"no \*D_NET"):
        read_spef(path)


def test_hand_made_net_with_a_loop_fails_naming_the_net():
    net = Net("hand", "d", ["s"], {"m": 1e-15}, [("d", "m", 1.0), ("m", "s", 1.0), ("s", "d", 1.0)])
    with pytest.raises(RcError, match=r"net hand: resistor loop: s to d"):
        tree(net)
