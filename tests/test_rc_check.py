"""The three-way wire RC check: its pickers, its comparison at the bound, its library reader, OpenSTA's
figures on the resistive tree, the report, and the inputs that must fail naming the net."""
import json
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from tracepi import accuracy, jobs, table
from tracepi.liberty.publish import sha256
from tracepi.paths.timing import Stage, TimedPath
from tracepi.rc import check, moments, pi as pi_mod, spef, thevenin

CASES = Path(__file__).parent / "cases"
LIBRARY = CASES / "sta_cells.lib"
PS, FF = 1e-12, 1e-15


def net(name, sinks, ohms=100.0, farads=1 * FF, driver=None):
    """A star: the driver, then one resistor and one capacitor to each sink."""
    driver = driver or f"{name}_d:Y"
    return spef.Net(name, driver, list(sinks), {s: farads for s in sinks}, [(driver, s, ohms) for s in sinks])


def design_of(nets, instances=None):
    instances = instances or {}
    for n in nets:
        for node in [n.driver] + n.sinks:
            instance, _, pin = node.partition(":")
            if pin:
                instances.setdefault(instance, ("INVx1_ASAP7_75t_R", {}))
    parsed = spef.Spef("made.spef", "made", 1e-12, 1e-15, 1.0, {n.name: n for n in nets}, 0)
    return check.Design("made", Path("made.v"), Path("made.spef"), parsed, instances, "R", "TT")


def stage(instance, to_pin="Y"):
    return Stage(instance, "INVx1_ASAP7_75t_R", "A", to_pin, "rise", "fall", 10.0, 5.0, 0.0, 1.0)


def timed(endpoint, *instances):
    return TimedPath("a", endpoint, 20.0, 80.0, stages=[stage(i) for i in instances])


# ---------------------------------------------------------------- pickers

@pytest.mark.parametrize("reverse", [False, True])
def test_highest_fanout_takes_most_sinks_then_the_first_name(reverse):
    wide = net("n_b", ["x:A", "y:A", "z:A"])
    tied = [net("n_c", ["p:A", "q:A"]), net("n_a", ["r:A", "s:A"])]
    order = [wide] + tied if not reverse else tied[::-1] + [wide]
    assert check.highest_fanout(order).name == "n_b"
    assert check.highest_fanout(tied[::-1] if reverse else tied).name == "n_a"


@pytest.mark.parametrize("reverse", [False, True])
def test_longest_takes_the_greatest_elmore_then_the_first_name(reverse):
    # Elmore delays: 100 ohm x 1 fF = 0.1 ps, 101 ohm x 1 fF = 0.101 ps
    short, far = net("n_a", ["x:A"], ohms=100.0), net("n_z", ["y:A"], ohms=101.0)
    pair = [short, far] if not reverse else [far, short]
    assert check.longest(pair).name == "n_z"
    tied = [net("n_c", ["p:A"]), net("n_b", ["q:A"])]
    assert check.longest(tied[::-1] if reverse else tied).name == "n_b"
    assert check.wire_elmore(far) == pytest.approx(101.0 * FF)


def test_no_driven_net_cannot_be_picked():
    with pytest.raises(check.CheckError, match="no net driven by a cell"):
        check.highest_fanout([])
    with pytest.raises(check.CheckError, match="no net driven by a cell"):
        check.longest([])


def test_a_net_driven_by_a_port_is_not_a_candidate():
    port = net("b[1]", ["u1:A", "u2:A", "u3:A"], driver="b[1]")
    cell = net("n_1", ["u4:A"], driver="u1:Y")
    assert [n.name for n in check.driven_nets(design_of([port, cell]))] == ["n_1"]


@pytest.mark.parametrize("reverse", [False, True])
def test_cover_paths_takes_the_net_on_most_paths_then_the_first_name(reverse):
    # u1 drives n_1 (on the paths to y1 and y2), u2 n_2 (y2 and y3), u3 n_3 (y3 only), u4 n_4 (y4 only)
    nets = [net("n_1", ["u2:A"], driver="u1:Y"), net("n_2", ["u3:A"], driver="u2:Y"),
            net("n_3", ["u4:A"], driver="u3:Y"), net("n_4", ["o:A"], driver="u4:Y")]
    design = design_of(nets[::-1] if reverse else nets)
    paths = [timed("y1", "u1"), timed("y2", "u1", "u2"), timed("y3", "u2", "u3"), timed("y4", "u4")]
    added = check.cover_paths(design, paths[::-1] if reverse else paths, [])
    # n_1 and n_2 each lie on two paths, and n_1 sorts first; then n_2, n_3 and n_4 each on one
    assert [(name, sorted(covered)) for name, covered in added] == [("n_1", ["y1", "y2"]), ("n_2", ["y3"]),
                                                                    ("n_4", ["y4"])]
    # a net already chosen covers its paths
    assert check.cover_paths(design, paths, ["n_2", "n_1", "n_4"]) == []


def test_a_stage_without_its_net_in_the_spef_fails_naming_it():
    design = design_of([net("n_1", ["u2:A"], driver="u1:Y")])
    with pytest.raises(check.CheckError, match=r"no net driven by u9/Y .* path to y9"):
        check.stage_nets(design, timed("y9", "u9"))


def test_a_net_missing_from_the_spef_fails_naming_it():
    with pytest.raises(check.CheckError, match=r"net n_gone is not in the SPEF"):
        design_of([net("n_1", ["u2:A"])]).net("n_gone")


# ---------------------------------------------------------------- the comparison at the bound

def result_with(project_ps, opensta_ps, ngspice_ps, name="n_1"):
    case = check.Case(name, "u1", "INVx1_ASAP7_75t_R", "A", "Y", "negative_unate", ("made",))
    result = check.NetResult("0p70", case, ["u1:Y"])
    figures = {"project": {"u1:Y": (project_ps * PS, ngspice_ps * PS)},
               "opensta": {"u1:Y": (opensta_ps * PS, ngspice_ps * PS)},
               "ngspice": {"u1:Y": (ngspice_ps * PS, ngspice_ps * PS)},
               "pins": {"u1:Y": ((ngspice_ps + 1) * PS, (ngspice_ps + 2) * PS)}}
    result.edges["rise"] = check.EdgeResult("rise", 40 * PS, (), None, 0.0, 0.0, 0, "", 0.0, figures, 0.0)
    return result


@pytest.mark.parametrize("direct, inside, past", [(100.0, 4.999, 5.001), (20.0, 1.999, 2.001)])
@pytest.mark.parametrize("sign", [1, -1])
def test_comparison_just_inside_and_just_past_five_percent_or_two_ps(direct, inside, past, sign):
    assert accuracy.bound(direct) == pytest.approx(max(inside, past) - 0.001, abs=1e-9)
    passed = check.failures([result_with(direct + sign * inside, direct + sign * inside, direct)])
    assert passed == []
    missed = check.failures([result_with(direct + sign * past, direct, direct)])
    assert len(missed) == 1 and missed[0].startswith("FAILED 0p70 net n_1 rise u1:Y delay: trace-pi")
    missed = check.failures([result_with(direct, direct + sign * past, direct)])
    assert len(missed) == 1 and "delay: OpenSTA" in missed[0]


def test_a_selection_counts_only_its_comparisons_but_never_the_moments():
    result = result_with(110.0, 110.0, 100.0)
    assert len(check.failures([result])) == 2
    assert len(check.failures([result], quantities=("slew",))) == 0
    assert len(check.failures([result], sources=("trace-pi",))) == 1
    result.edges["rise"].moment_error = "net n_1: the pi's y2 differs"
    assert check.failures([result], quantities=("slew",)) == ["FAILED 0p70 net n_1 rise moments: net n_1: the pi's "
                                                              "y2 differs"]


def test_opensta_against_the_pins_as_capacitors_just_inside_and_just_past():
    # the pins' delay is ngspice's + 1 ps: 101 ps, bound 5.05 ps
    assert all(row.passed for row in check.compare_with_pins(result_with(100.0, 101.0 + 5.049, 100.0)))
    rows = check.compare_with_pins(result_with(100.0, 101.0 + 5.051, 100.0))
    assert [(row.quantity, row.passed) for row in rows] == [("delay", False), ("slew", True)]
    rows = check.compare_with_pins(result_with(100.0, 101.0 - 5.051, 100.0))
    assert not rows[0].passed
    result = result_with(100.0, 100.0, 100.0)
    del result.edges["rise"].figures["pins"]["u1:Y"]
    with pytest.raises(check.CheckError, match="with the pins as capacitors has no figure at u1:Y"):
        check.compare_with_pins(result)


def test_a_node_ngspice_did_not_measure_fails():
    result = result_with(100.0, 100.0, 100.0)
    result.nodes.append("u2:A")
    assert check.failures([result]) == ["FAILED 0p70 net n_1 rise: ngspice has no figure at u2:A"]


def with_sink(pin, sink, ngspice_pin, ngspice_sink):
    """A net of one sink: (delay ps, slew ps) of trace-pi and of ngspice at the driver pin and the sink;
    OpenSTA's figures are ngspice's."""
    case = check.Case("n_1", "u1", "INVx1_ASAP7_75t_R", "A", "Y", "negative_unate", ("made",))
    result = check.NetResult("0p70", case, ["u1:Y", "u2:A"])
    seconds = lambda pair: (pair[0] * PS, pair[1] * PS)   # noqa: E731
    direct = {"u1:Y": seconds(ngspice_pin), "u2:A": seconds(ngspice_sink)}
    figures = {"project": {"u1:Y": seconds(pin), "u2:A": seconds(sink)}, "opensta": dict(direct),
               "ngspice": direct}
    result.edges["rise"] = check.EdgeResult("rise", 40 * PS, (), None, 0.0, 0.0, 0, "", 0.0, figures, 0.0)
    return result


@pytest.mark.parametrize("increment, inside, past", [(100.0, 4.999, 5.001), (30.0, 1.999, 2.001)])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("k, quantity", [(0, "delay"), (1, "slew")])
def test_each_sinks_increment_over_the_driver_pin_is_gated(increment, inside, past, sign, k, quantity):
    # the sink's own figure stays within its bound (5% of 100 + increment); its increment does not
    def moved(by):
        sink = [100.0 + increment, 100.0 + increment]
        sink[k] += sign * by
        return check.failures([with_sink((100.0, 100.0), sink, (100.0, 100.0), (100.0 + increment,) * 2)])
    assert moved(inside) == []
    missed = moved(past)
    assert len(missed) == 1
    assert missed[0].startswith(f"FAILED 0p70 net n_1 rise u2:A {quantity} increment: trace-pi "
                                f"{increment + sign * past:.4f} ps against ngspice {increment:.4f} ps")


@pytest.mark.parametrize("reverse", [False, True])
def test_a_sink_that_keeps_the_driver_pins_slew_fails_its_slew_increment(reverse):
    # ngspice's sink is 3 ps slower than its pin: trace-pi's sink at its pin's slew is 3 ps short of it,
    # within the sink's own bound but not the increment's; the other way, 3 ps faster
    pin, sink = (60.0, 100.0), ((80.0, 103.0) if not reverse else (80.0, 97.0))
    result = with_sink(pin, (80.0, 100.0), pin, sink)
    assert [row.quantity for row in check.compare(result) if not row.passed and row.source == "trace-pi"] == \
        ["slew increment"]


def test_opensta_increments_are_compared_and_a_selection_can_leave_increments_out():
    result = with_sink((100.0, 100.0), (130.0, 130.0), (100.0, 100.0), (130.0, 130.0))
    result.edges["rise"].figures["opensta"]["u1:Y"] = (104.0 * PS, 100.0 * PS)
    missed = check.failures([result])
    assert len(missed) == 1 and missed[0].startswith("FAILED 0p70 net n_1 rise u2:A delay increment: OpenSTA 26.0000")
    assert check.failures([result], quantities=check.QUANTITIES) == []
    assert check.failures([result], sources=("trace-pi",)) == []
    rows = check.compare(result)
    assert sorted({(row.source, row.quantity) for row in rows}) == sorted(
        (source, quantity) for source in ("trace-pi", "OpenSTA") for quantity in check.QUANTITIES + check.INCREMENTS)


# ---------------------------------------------------------------- test trees whose misses stand listed

def tree_result(tree_name, project_ps, ngspice_ps=100.0):
    """A result of a test tree's step, its one node off ngspice by project_ps - ngspice_ps."""
    result = result_with(project_ps, ngspice_ps, ngspice_ps, name="n_line")
    result.where = f"{tree_name} 0p70"
    return result


def pending_with(tmp_path, *keys):
    path = tmp_path / "pending"
    path.write_text("# key reason\n" + "".join(f"{key} not met: made for the test\n" for key in keys))
    return path


def test_a_listed_trees_miss_stands_listed_and_an_unlisted_ones_fails(tmp_path):
    listed = check.listed_trees(pending_with(tmp_path, "plan:rc:trees:buffer_line", "plan:other:thing"))
    assert listed == {"buffer_line"}
    failed, standing = check.gate([tree_result("buffer line", 110.0), tree_result("NAND tree", 110.0)], listed)
    assert [line.split(" net ")[0] for line in standing] == ["LISTED buffer line 0p70"]
    assert [line.split(" net ")[0] for line in failed] == ["FAILED NAND tree 0p70"]
    # the adder's nets and the resistive tree are never listed
    failed, standing = check.gate([result_with(110.0, 100.0, 100.0), tree_result("resistive tree", 110.0)],
                                  {"buffer_line"})
    assert standing == [] and len(failed) == 2


def test_a_listed_tree_that_misses_nothing_fails_so_that_its_row_goes(tmp_path):
    failed, standing = check.gate([tree_result("buffer line", 104.9)], {"buffer_line"})
    assert standing == []
    assert failed == ["FAILED buffer line: listed in the pending list (plan:rc:trees:buffer_line) but misses "
                      "nothing; remove its row"]
    # and one just past the bound stands listed
    failed, standing = check.gate([tree_result("buffer line", 105.1)], {"buffer_line"})
    assert failed == [] and len(standing) == 1


def test_a_listed_tree_whose_check_cannot_run_still_fails():
    broken = tree_result("buffer line", 100.0)
    broken.errors.append("no mapping library")
    failed, standing = check.gate([broken], {"buffer_line"})
    assert standing == [] and failed == ["FAILED buffer line 0p70 net n_line: cannot check: no mapping library"]
    missing = tree_result("buffer line", 110.0)
    missing.nodes.append("u2:A")
    failed, standing = check.gate([missing], {"buffer_line"})
    assert standing == [] and failed == ["FAILED buffer line 0p70 net n_line rise: ngspice has no figure at u2:A"]
    moments_off = tree_result("buffer line", 100.0)
    moments_off.edges["rise"].moment_error = "net n_line: the pi's y2 differs"
    failed, _ = check.gate([moments_off], {"buffer_line"})
    assert failed == ["FAILED buffer line 0p70 net n_line rise moments: net n_line: the pi's y2 differs"]


def test_a_missing_garbled_or_unknown_pending_list_fails(tmp_path):
    with pytest.raises(check.CheckError, match="cannot read the pending list"):
        check.listed_trees(tmp_path / "absent")
    garbled = tmp_path / "garbled"
    garbled.write_text("plan:rc:trees:buffer_line\n")
    with pytest.raises(check.CheckError, match="a row is `key reason`"):
        check.listed_trees(garbled)
    with pytest.raises(check.CheckError, match="plan:rc:trees:nokit_tree names no test tree"):
        check.listed_trees(pending_with(tmp_path, "plan:rc:trees:nokit_tree"))


# ---------------------------------------------------------------- our library, functions and side states

def test_the_library_reader_takes_tables_and_capacitance_of_a_written_library():
    library = check.read_library(LIBRARY)
    assert library.vdd == 0.7 and library.thresholds.slew_lower_rise == pytest.approx(0.1)
    inverter = library.cells["INVx1_ASAP7_75t_R"]
    assert inverter.inputs == {"A": {"rise": pytest.approx(0.53 * FF), "fall": pytest.approx(0.53 * FF)}}
    arc = check.find_arc(inverter, "A", "Y", "negative_unate", library)
    assert arc.tables["cell_rise"].index_1_ps == [12, 48, 192]
    assert arc.tables["cell_rise"].values_ps[1] == [19.66, 29.98, 81.58]
    assert check.find_arc(library.cells["NAND2xp33_ASAP7_75t_R"], "B", "Y", "negative_unate", library)


def test_a_missing_arc_or_cell_fails_naming_it():
    library = check.read_library(LIBRARY)
    with pytest.raises(check.CheckError, match=r"0 arcs B->Y negative_unate of INVx1_ASAP7_75t_R"):
        check.find_arc(library.cells["INVx1_ASAP7_75t_R"], "B", "Y", "negative_unate", library)
    with pytest.raises(check.CheckError, match=r"0 arcs A->Y positive_unate"):
        check.find_arc(library.cells["INVx1_ASAP7_75t_R"], "A", "Y", "positive_unate", library)
    with pytest.raises(check.CheckError, match=r"cell XOR2xp5_ASAP7_75t_R is not in the library"):
        check.library_cell(library, "XOR2xp5_ASAP7_75t_R")


def test_a_garbled_or_foreign_library_fails(tmp_path):
    text = LIBRARY.read_text()
    cut = tmp_path / "cut.lib"
    cut.write_text(text[:text.index("cell_fall")])
    with pytest.raises(check.CheckError, match=r"cut.lib: line \d+: the file ends inside"):
        check.read_library(cut)
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text.replace('"19.66, 29.98, 81.58"', '"19.66, 29.98"'))
    with pytest.raises(check.CheckError, match=r"values are not 3 rows of 3"):
        check.read_library(garbled)
    foreign = tmp_path / "foreign.lib"
    foreign.write_text(text.replace("library (tracepi_sta_cells)", "library (nokit_cells)"))
    with pytest.raises(check.CheckError, match="not written by trace-pi"):
        check.read_library(foreign)
    with pytest.raises(check.CheckError, match="cannot read"):
        check.read_library(tmp_path / "nothing.lib")


@pytest.mark.parametrize("function, levels, value", [
    ("(!A1 * !B) + (!A2 * !B)", {"A1": 1, "A2": 0, "B": 0}, 1),
    ("(!A1 * !B) + (!A2 * !B)", {"A1": 1, "A2": 1, "B": 0}, 0),
    ("!(A B)", {"A": 1, "B": 1}, 0),
    ("!(A B)", {"A": 1, "B": 0}, 1),
    ("(A ^ B)'", {"A": 1, "B": 0}, 0),
    ("A | B & C", {"A": 0, "B": 1, "C": 0}, 0),
])
def test_liberty_functions(function, levels, value):
    assert check.evaluate(function, levels) == value


def test_a_garbled_function_fails():
    for function, message in (("(A * B", "not closed"), ("A * C", "'C' is not a pin"), ("A %", "unparsed")):
        with pytest.raises(check.CheckError, match=message):
            check.evaluate(function, {"A": 1, "B": 0})


def test_side_states_follow_the_sense_and_the_when():
    tables = {}
    xnor = check.LibraryCell("XNOR2xp5_ASAP7_75t_R", {"A": {}, "B": {}}, {"Y": "(!A * !B) + (A * B)"}, [])
    positive = check.TimingArc("A", "Y", "positive_unate", "(B)", tables)
    negative = check.TimingArc("A", "Y", "negative_unate", "(!B)", tables)
    assert check.side_states(xnor, positive) == [{"B": 1}]
    assert check.side_states(xnor, negative) == [{"B": 0}]
    aoi = check.LibraryCell("AOI21xp33_ASAP7_75t_R", {"A1": {}, "A2": {}, "B": {}},
                            {"Y": "(!A1 * !B) + (!A2 * !B)"}, [])
    assert check.side_states(aoi, check.TimingArc("A1", "Y", "negative_unate", None, tables)) == [{"A2": 1, "B": 0}]
    assert check.side_states(aoi, check.TimingArc("B", "Y", "negative_unate", None, tables)) == [
        {"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]
    with pytest.raises(check.CheckError, match="no side state sensitises A1->Y positive_unate"):
        check.side_states(aoi, check.TimingArc("A1", "Y", "positive_unate", None, tables))


# ---------------------------------------------------------------- OpenSTA and trace-pi on the resistive tree

@pytest.fixture(scope="module")
def tree():
    design = check.read_design(CASES / "resistive_tree.v", CASES / "resistive_tree.spef", "resistive_tree", "R", "TT")
    library = check.read_library(LIBRARY)
    case = check.case_of(design, "n_tree", [], library, ("the resistive tree",))
    return design, library, case


WAVE_DRIVER_OHMS = 3e3


def waves_of_a_thevenin_driver(index_1, index_2, shares=jobs.WAVE_SHARES):
    """Crossing times (ps, from the input's 50% point) of a ramp of slew / 0.8 behind 3 kohm into each
    load: the made-up cells' output waveforms, in the form the sweep writes."""
    rows = []
    for slew in index_1:
        ramp = slew / 0.8 * PS
        row = []
        for load in index_2:
            edge = lambda u, c=load * FF: thevenin.lumped_waveform(u, WAVE_DRIVER_OHMS, c, ramp)   # noqa: E731
            row.append([(thevenin.crossing(edge, share, "made") - ramp / 2) / PS for share in shares])
        rows.append(row)
    return rows


def waves_build(folder, run="sweep-made", thr="cells", cells=("INVx1_ASAP7_75t_R",), vdd="0p70"):
    """A build folder whose manifest names a waveform file for each cell's arcs of sta_cells.lib."""
    index_1, index_2 = [12.0, 48.0, 192.0], [0.6, 3.0, 15.0]
    times = waves_of_a_thevenin_driver(index_1, index_2)
    entries = []
    for cell in cells:
        pins = ["A"] if cell.startswith("INV") else ["A", "B"]
        arcs = [{"related_pin": pin, "pin": "Y", "timing_sense": "negative_unate", "when": None,
                 "rise": times, "fall": times} for pin in pins]
        path = folder / "runs" / run / f"{cell}.waves.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps({"cell": cell, "shares": list(jobs.WAVE_SHARES), "index_1_ps": index_1,
                                    "index_2_ff": index_2, "arcs": arcs}))
        entries.append({"flavour": "R", "corner": "TT", "vdd": vdd, "thr": thr, "cell": cell, "status": "written",
                        "file": f"runs/{run}/{cell}.lib", "sha256": "0" * 64,
                        "waves": str(path.relative_to(folder)), "waves_sha256": sha256(path.read_bytes())})
    manifest = folder / "lib" / "manifests" / f"{run}.json"
    manifest.parent.mkdir(parents=True, exist_ok=True)
    manifest.write_text(json.dumps({"run_id": run, "complete": True, "cells": entries}))
    return folder


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    return waves_build(tmp_path_factory.mktemp("waves"))


def test_opensta_gives_the_arc_its_table_delay_at_its_own_ceff(tree, tmp_path):
    design, library, case = tree
    step = check.Step("made 0p70", 0.7, LIBRARY, 40.0, tmp_path)
    nodes = ["u_drv:Y", "u_r1:A", "u_r2:A", "u_r3:A"]
    figures = check.opensta_net(design, step, library, case, nodes)
    arc = check.find_arc(library.cells["INVx1_ASAP7_75t_R"], "A", "Y", "negative_unate", library)
    for edge in ("rise", "fall"):
        found = figures[edge]
        assert found["input_slew"] == pytest.approx(40 * PS)
        # the tables are linear in slew and load, so a lookup at OpenSTA's Ceff (printed to 1e-6 fF) is its
        # delay, to OpenSTA's single precision
        direct = table.lookup(*arc.tables[f"cell_{edge}"], 40.0, found["ceff"] / FF)
        assert found["delay"] / PS == pytest.approx(direct, abs=1e-4)
        # shielded: less than the tree and the three pins (0.53 fF each)
        assert found["ceff"] < (13.84065 + 3 * 0.53) * FF
        delays = [found["sinks"][s][0] for s in nodes[1:]]
        assert found["delay"] < delays[0] < delays[1] < delays[2], edge


def test_the_project_adds_the_pins_and_keeps_the_moments(tree, build):
    design, library, case = tree
    found = check.EdgeResult("rise", 40 * PS, (), None, 0.0, 0.0, 0, "", 0.0, {}, 0.0)
    step = check.Step("made 0p70", 0.7, LIBRARY, 40.0, Path("."))
    check.project_edge(design, step, library, case, "rise", 40 * PS, found, build)
    assert found.c_total == pytest.approx((13.84065 + 3 * 0.53) * FF, rel=1e-9)
    assert found.moment_error == ""
    assert found.ceff < found.c_total
    figures = found.figures["project"]
    assert figures["u_drv:Y"][0] < figures["u_r1:A"][0] < figures["u_r2:A"][0] < figures["u_r3:A"][0]
    # C_total in place of Ceff reads a greater delay from the same table
    assert found.lumped_delay > figures["u_drv:Y"][0]


def test_the_sinks_come_from_elmore_and_peri_and_the_trees_response_stands_beside(tree, build):
    design, library, case = tree
    for edge in ("rise", "fall"):
        found = check.EdgeResult(edge, 40 * PS, (), None, 0.0, 0.0, 0, "", 0.0, {}, 0.0)
        check.project_edge(design, check.Step("made 0p70", 0.7, LIBRARY, 40.0, Path(".")), library, case, edge,
                           40 * PS, found, build)
        project, switched, pins = (found.figures[key] for key in ("project", "response", "response_pins"))
        wire = found.wire.figures
        net = design.net("n_tree")
        elmore = moments.elmore(check.loaded_net(design, net, library, edge, part=1))
        pin = "u_drv:Y"
        # the response at the driver pin: the delay at Ceff and its own slew
        assert switched[pin] == (project[pin][0], wire[pin][1])
        for sink in ("u_r1:A", "u_r2:A", "u_r3:A"):
            # Elmore's delay on the driver's, and the wire slows each sink's edge past the driver pin's
            assert project[sink][0] == pytest.approx(project[pin][0] + elmore[sink], rel=1e-9, abs=0)
            assert project[sink][1] > project[pin][1] + 2 * PS, (edge, sink)
            assert project[sink][0] > project[pin][0] + 10 * PS, (edge, sink)
            # the response's increment over the driver pin on the delay at Ceff, its own slew
            assert switched[sink][0] == pytest.approx(project[pin][0] + wire[sink][0] - wire[pin][0], rel=1e-12)
            assert switched[sink][1] == wire[sink][1]
            for figures in (switched, pins):
                assert figures[sink][0] > figures[pin][0] + 10 * PS and figures[sink][1] > figures[pin][1]
        # sta_cells.lib has no receiver models: both ways load each pin with its capacitance, and the
        # pins' figures are the response's own, its delays counted from the input, not on Ceff
        assert pins == {node: wire[node] for node in [pin, "u_r1:A", "u_r2:A", "u_r3:A"]}
        assert {node: f[1] for node, f in pins.items()} == {node: f[1] for node, f in switched.items()}
        assert found.wire.halvings >= 1


def driver_template_build(tmp_path, steps=(0.70, 0.55)):
    """A build folder whose mapping library at each step is sta_cells.lib with a driver template."""
    template = ('  lu_table_template (tracepi_driver_template) {\n    variable_1 : input_net_transition;\n'
                '    index_1 ("5, 10, 20, 40, 80");\n  }\n')
    text = LIBRARY.read_text().replace("  lu_table_template (tracepi_delay_3x3) {",
                                       template + "  lu_table_template (tracepi_delay_3x3) {", 1)
    folder = tmp_path / "lib" / "mapping"
    folder.mkdir(parents=True)
    for vdd in steps:
        (folder / f"tracepi_R_TT_{check.vdd_name(vdd)}_kit_mapping.lib").write_text(text)
    return tmp_path


def test_each_test_tree_is_the_projects_own_resistive_and_run_at_both_steps():
    keys = [tree.key for tree in check.TREES]
    assert keys == ["resistive_tree", "buffer_line", "nand_tree"]
    for tree in check.TREES:
        assert tree.steps == (0.70, 0.55)
        design = check.read_design(CASES / f"{tree.key}.v", CASES / f"{tree.key}.spef", tree.key, "R", "TT")
        net = check.driven_nets(design)[0]
        # the wire's own Elmore delay to the farthest sink is tens of ps
        assert check.wire_elmore(net) > 15 * PS, tree.key
        if tree.key != "resistive_tree":
            for suffix in ("spef", "v"):
                assert (CASES / f"{tree.key}.{suffix}").read_text().startswith("// The project's own test tree")
    drivers = {tree.key: check.read_instances(CASES / f"{tree.key}.v")["u_drv"][0] for tree in check.TREES}
    assert drivers["buffer_line"] == "BUFx4_ASAP7_75t_R" and drivers["nand_tree"] == "NAND2xp33_ASAP7_75t_R"
    fan = check.read_design(CASES / "nand_tree.v", CASES / "nand_tree.spef", "nand_tree", "R", "TT").net("n_fan")
    assert len(fan.sinks) == 5
    # the buffer's line splits into two branches
    line = check.read_design(CASES / "buffer_line.v", CASES / "buffer_line.spef", "buffer_line", "R", "TT")
    parents = [parent for _, parent, _ in spef.tree(line.net("n_line")) if parent]
    assert sorted(parents.count(p) for p in set(parents))[-1] == 2


def test_tree_cases_take_each_step_and_a_cell_missing_from_the_library_fails_naming_it(tmp_path):
    build = driver_template_build(tmp_path)
    work = check.tree_cases(build)
    names = ("resistive tree", "buffer line", "NAND tree")
    assert [step.where for _, step, _ in work] == [f"{name} {vdd}" for name in names for vdd in ("0p70", "0p55")]
    assert all(step.input_slew_ps == 40.0 for _, step, _ in work)
    cases = {step.where: case for _, step, case in work}
    assert (cases["NAND tree 0p70"].pin, cases["NAND tree 0p70"].timing_sense) == ("A", "negative_unate")
    design, step, case = work[2]
    result = check.check_case(design, step, case, tmp_path)
    assert result.errors == [f"{step.library}: cell BUFx4_ASAP7_75t_R is not in the library"]
    assert check.failures([result])[0].startswith("FAILED buffer line 0p70 net n_line: cannot check: ")


def test_a_tree_without_the_library_of_a_step_cannot_be_checked(tmp_path):
    build = driver_template_build(tmp_path, steps=(0.70,))
    with pytest.raises(check.CheckError, match=r"tracepi_R_TT_0p55_kit_mapping.lib: no mapping library for the "
                       r"resistive tree"):
        check.tree_cases(build)
    assert len(check.tree_cases(build, [replace(check.TREES[1], steps=(0.70,))])) == 1


def test_the_report_says_which_nets_existed_before_the_sink_model_changed(tmp_path):
    work = check.tree_cases(driver_template_build(tmp_path))
    text = "\n".join(check.render_trees(work, adder=True))
    assert "| resistive tree 0p55 | n_tree | `resistive_tree.spef` | `resistive_tree.v` | " \
           "`tracepi_R_TT_0p55_kit_mapping.lib` | 40 | commit ad214ae |" in text
    assert (f"The sink model was last changed to {check.SINK_MODEL}. Nets that existed before that change: the "
            "adder's nets, the resistive tree. Nets first run after it: the buffer line, "
            "the NAND tree.") in text
    alone = "\n".join(check.render_trees(work[2:4], adder=False))
    assert "existed before" not in alone and "first run after it: the buffer line." in alone


def test_a_missing_library_is_a_failed_check_not_a_pass(tree, tmp_path):
    design, _, case = tree
    step = check.Step("made 0p70", 0.7, tmp_path / "nothing.lib", 40.0, tmp_path)
    result = check.check_case(design, step, case, tmp_path)
    assert result.errors and not result.edges
    missed = check.failures([result])
    assert len(missed) == 1 and missed[0].startswith("FAILED made 0p70 net n_tree: cannot check: ")


def test_a_library_at_another_supply_is_refused(tree, tmp_path):
    design, _, case = tree
    result = check.check_case(design, check.Step("made 0p55", 0.55, LIBRARY, 40.0, tmp_path), case, tmp_path)
    assert "nom_voltage 0.7 V is not the step's 0.55 V" in result.errors[0]


# ---------------------------------------------------------------- OpenSTA's files

def dcalc_case():
    return check.Case("n_1", "u1", "INVx1_ASAP7_75t_R", "A", "Y", "negative_unate", ())


DCALC = """Library: tracepi_sta_cells
Cell: INVx1_ASAP7_75t_R
A ^ -> Y v
Pi model C2=0.100000 Rpi=0.200000 C1=1.000000, Ceff=1.050000
Delay = 12.500000
Slew = 20.000000
A v -> Y ^
Pi model C2=0.100000 Rpi=0.200000 C1=1.000000, Ceff=1.060000
Delay = 14.250000
Slew = 22.000000
"""


def test_read_dcalc_takes_each_edge_of_the_arc(tmp_path):
    path = tmp_path / "dcalc.txt"
    path.write_text(DCALC)
    found = check.read_dcalc(path, dcalc_case())
    assert found["fall"][0] == 12.5 and found["rise"][0] == 14.25 and found["rise"][2] == 1.06
    assert found["rise"][1] == "C_near 0.1 fF, R 200 ohm, C_far 1 fF"


def test_read_dcalc_refuses_a_net_without_parasitics_or_a_missing_edge(tmp_path):
    path = tmp_path / "dcalc.txt"
    path.write_text(DCALC.replace("Pi model C2=0.100000 Rpi=0.200000 C1=1.000000, Ceff=1.060000\n", ""))
    with pytest.raises(check.CheckError, match="no pi model in the rise arc"):
        check.read_dcalc(path, dcalc_case())
    path.write_text(DCALC.split("A v -> Y ^")[0])
    with pytest.raises(check.CheckError, match="with an output rise"):
        check.read_dcalc(path, dcalc_case())
    with pytest.raises(check.CheckError, match="not written"):
        check.read_dcalc(tmp_path / "none.txt", dcalc_case())


def test_read_pins_refuses_a_garbled_or_missing_pin(tmp_path):
    path = tmp_path / "pins.txt"
    path.write_text("pin u1/A 40.0 41.0 0.0 0.0\npin u1/Y 20.0 21.0 12.5 14.25\n")
    assert check.read_pins(path, ["u1/A", "u1/Y"])["u1/Y"]["arrival"]["fall"] == 14.25
    with pytest.raises(check.CheckError, match="no arrival or slew for u2/A"):
        check.read_pins(path, ["u1/A", "u2/A"])
    path.write_text("pin u1/A 40.0 41.0 -INF -INF\n")
    with pytest.raises(check.CheckError, match="not a pin line"):
        check.read_pins(path, ["u1/A"])


# ---------------------------------------------------------------- the report and the command

def test_the_report_gives_each_net_side_by_side():
    result = result_with(67.88, 71.32, 67.38, name="n_tree")
    result.where = "resistive tree 0p70"
    edge = result.edges["rise"]
    edge.pi = pi_mod.Pi(1.736 * FF, 1263.0, 13.95 * FF)
    edge.tree_moments = pi_mod.moments(edge.pi)
    edge.c_total, edge.ceff, edge.opensta_ceff, edge.lumped_delay = 15.686 * FF, 12.34 * FF, 13.18 * FF, 81.48 * PS
    edge.opensta_pi = "C_near 1.736 fF, R 1263 ohm, C_far 13.95 fF"
    text = check.render([result], None, None, "python -m tracepi.rc.check --resistive-tree")
    assert "`python -m tracepi.rc.check --resistive-tree`" in text
    assert "| resistive tree 0p70 | n_tree | u1 (INVx1_ASAP7_75t_R) | A->Y negative_unate | 0 | made |" in text
    assert "| resistive tree 0p70 | n_tree | rise | u1:Y | 67.88 | 71.32 | 67.38 | 68.38 | 67.38 | 67.38 | 67.38 | " \
           "69.38 |" in text
    # the OpenSTA delay misses by 3.94 ps, 1.17 of the 3.369 ps bound
    assert "| resistive tree 0p70 | n_tree | 0.50 (0.15) | 0.00 (0.00) | none | none | 3.94 (1.17) MISS | " \
           "0.00 (0.00) | none | none | within 0.1% |" in text
    assert "Comparisons with ngspice: trace-pi 2, of which 0 miss the bound, OpenSTA 2, of which 1 miss the bound." in text
    # against the pins as capacitors (68.38 ps delay, 69.38 ps slew): OpenSTA's 71.32 ps delay is 2.94 ps off,
    # 0.86 of its 3.419 ps bound, and its 67.38 ps slew 2 ps off, within its 3.469 ps
    assert ("with each receiving cell replaced by its library pin capacitance (its own pi and Ceff on the load it "
            "is given; reported, not a gate): 2 comparisons, of which 0 miss the bound; the worst is resistive "
            "tree 0p70 net n_tree rise u1:Y delay, 71.32 ps against 68.38 ps (0.86 of the bound).") in text
    assert "| resistive tree 0p70 | n_tree | rise | 12.34 | 15.69 | 0.787 | 67.88 | +0.50 (+0.7%) | 81.48 | " \
           "+14.10 (+20.9%) | 67.38 |" in text


def test_usage_errors_exit_2_and_a_check_that_cannot_run_exits_1(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        check.main([])
    assert stop.value.code == 2
    with pytest.raises(SystemExit) as stop:
        check.main(["--build", str(tmp_path / "nothing")])
    assert stop.value.code == 2
    with pytest.raises(SystemExit) as stop:
        check.main(["--build", str(tmp_path), "--run", "paths-none"])
    assert stop.value.code == 2
    assert check.main(["--build", str(tmp_path)]) == 1
    assert "FAILED: cannot check:" in capsys.readouterr().out
    assert check.main(["--build", str(tmp_path), "--resistive-tree"]) == 1
    assert "no mapping library for the resistive tree" in capsys.readouterr().out


@pytest.mark.parametrize("reverse", [False, True])
def test_ngspice_keeps_the_slowest_delay_and_transition_over_side_states(monkeypatch, reverse):
    # AOI21 B->Y has three sensitising states; the slowest delay and the slowest transition come from
    # different states, and each output edge comes from the run at its input edge's slew
    grid = check.ceff.Table([10.0, 20.0], [1.0, 2.0], [[1.0, 2.0], [3.0, 4.0]])
    arc = check.TimingArc("B", "Y", "negative_unate", None, {name: grid for name in check.TABLES})
    aoi = check.LibraryCell("AOI21xp33_ASAP7_75t_R", {"A1": {}, "A2": {}, "B": {}}, {"Y": "(!A1 * !B) + (!A2 * !B)"},
                            [arc])
    library = check.Library(Path("made.lib"), "tracepi_made", {aoi.name: aoi}, None, 0.7)
    one = net("n_1", ["y"], driver="u1:Y")
    design = design_of([one], {"u1": (aoi.name, {})})
    rank = {(0, 0): 0, (0, 1): 1, (1, 0): 2}
    calls = []

    def simulate(net_, driver, receivers, *, slew, **_):
        k = rank[(driver.side["A1"], driver.side["A2"])]
        k = 2 - k if reverse else k
        calls.append((k, slew))
        return {edge: {node: {"delay": (10 + k + slew / PS) * PS, "transition": (30 - k) * PS}
                       for node in [net_.driver] + net_.sinks} for edge in ("rise", "fall")}
    monkeypatch.setattr(check.netsim, "simulate_net", simulate)
    case = check.Case("n_1", "u1", aoi.name, "B", "Y", "negative_unate", ())
    found = check.ngspice_net(design, check.Step("0p70", 0.7, Path("made.lib"), 40.0, Path(".")), library, case,
                              {"rise": 40 * PS, "fall": 50 * PS}, Path("."))
    assert len(calls) == 6
    assert found["rise"]["u1:Y"] == (pytest.approx(52 * PS), pytest.approx(30 * PS))
    assert found["fall"]["y"] == (pytest.approx(62 * PS), pytest.approx(30 * PS))


def test_a_run_without_a_checked_step_or_with_a_garbled_record_fails(tmp_path, capsys):
    folder = tmp_path / "paths" / "paths-20260101T000000Z-00000000"
    (folder / "map").mkdir(parents=True)
    (folder / "place").mkdir()
    shutil.copy(CASES / "resistive_tree.v", folder / "map" / "resistive_tree_mapped.v")
    shutil.copy(CASES / "resistive_tree.spef", folder / "place" / "resistive_tree.spef")
    record = {"run_id": folder.name, "top": "resistive_tree", "flavour": "R", "corner": "TT", "libraries": [],
              "steps": [{"vdd": 0.7, "library": "made.lib", "input_slew_ps": 40.0}]}
    (folder / "record.json").write_text(json.dumps(record))
    with pytest.raises(check.CheckError, match="the run has no step at 0p55"):
        check.read_run(tmp_path, folder)
    assert check.newest_run(tmp_path) == folder
    assert check.main(["--build", str(tmp_path)]) == 1
    assert "FAILED: cannot check: " in capsys.readouterr().out
    record["steps"].append({"vdd": 0.55, "library": "made.lib", "input_slew_ps": 50.0})
    (folder / "record.json").write_text(json.dumps(record))
    with pytest.raises(check.CheckError, match=r"0p70/paths.txt"):
        check.read_run(tmp_path, folder)
    del record["steps"]
    (folder / "record.json").write_text(json.dumps(record))
    with pytest.raises(check.CheckError, match="cannot read the run's record"):
        check.read_run(tmp_path, folder)


@pytest.mark.parametrize("name", ["ceff_no_shielding", "pi_swapped", "peri_dropped"])
def test_the_planted_faults_apply_to_the_current_files(name):
    root = Path(__file__).parents[1]
    patch = root / "tests" / "faults" / f"{name}.patch"
    assert patch.read_text().startswith("Deliberate test bug (planted fault ")
    run = subprocess.run(["patch", "-p1", "--dry-run", "--forward", "-i", str(patch)], cwd=root, capture_output=True,
                         text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr


# ---------------------------------------------------------------- receiver models

# the INVx1 arc's receiver model of its pin A: two slews, two loads, every corner different
RECEIVER = """        receiver_capacitance1_rise (tracepi_receiver) {
          values ("0.31, 0.33", "0.32, 0.35");
        }
        receiver_capacitance1_fall (tracepi_receiver) {
          values ("0.41, 0.43", "0.42, 0.45");
        }
        receiver_capacitance2_rise (tracepi_receiver) {
          values ("%s");
        }
        receiver_capacitance2_fall (tracepi_receiver) {
          values ("0.81, 0.83", "0.82, 0.85");
        }
"""
RECEIVER_TEMPLATE = """  lu_table_template (tracepi_receiver) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("20, 60");
    index_2 ("1, 3");
  }
"""


def with_receiver(tmp_path, second_rise='0.71, 0.73", "0.72, 0.75', drop=None):
    text = LIBRARY.read_text()
    text = text.replace("  lu_table_template (tracepi_delay_3x3) {",
                        RECEIVER_TEMPLATE + "  lu_table_template (tracepi_delay_3x3) {", 1)
    start = text.index("cell (INVx1_ASAP7_75t_R)")
    at = text.index("        fall_transition (tracepi_delay_3x3) {", start)
    at = text.index("        }\n", at) + len("        }\n")
    model = RECEIVER % second_rise
    if drop:
        model = "\n".join(line for line in model.split("\n") if drop not in line)
        model = model.replace('          values ("0.81, 0.83", "0.82, 0.85");\n        }\n', "")
    path = tmp_path / "receiver.lib"
    path.write_text(text[:at] + model + text[at:])
    return path


def test_the_library_reader_takes_an_arc_receiver_model(tmp_path):
    library = check.read_library(with_receiver(tmp_path))
    arc = check.find_arc(library.cells["INVx1_ASAP7_75t_R"], "A", "Y", "negative_unate", library)
    first, second = arc.receiver["rise"]
    assert first.index_1_ps == [20, 60] and first.index_2_ff == [1, 3]
    assert first.values_ps == [[0.31, 0.33], [0.32, 0.35]]
    assert second.values_ps == [[0.71, 0.73], [0.72, 0.75]]
    assert arc.receiver["fall"][1].values_ps == [[0.81, 0.83], [0.82, 0.85]]
    assert set(arc.tables) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}


def test_a_receiver_model_missing_a_table_is_refused(tmp_path):
    with pytest.raises(check.CheckError, match="a receiver model needs all of"):
        check.read_library(with_receiver(tmp_path, drop="receiver_capacitance2_fall"))


def test_a_receiver_table_of_the_wrong_shape_is_refused(tmp_path):
    with pytest.raises(check.CheckError, match="receiver_capacitance2_rise: values are not 2 rows of 2"):
        check.read_library(with_receiver(tmp_path, "0.75, 0.8"))


@pytest.mark.parametrize("part, slew_ps, expected", [
    # off the grid in both axes, in the last interval: 40 ps is halfway, each sink's output sees 2 fF
    (1, 40.0, (0.31 + 0.33 + 0.32 + 0.35) / 4), (2, 40.0, (0.71 + 0.73 + 0.72 + 0.75) / 4),
    # on a grid slew, the load still halfway
    (1, 60.0, (0.32 + 0.35) / 2),
    # past the table the edge holds: a slew of 100 ps takes 60 ps, one of 5 ps takes 20 ps
    (2, 100.0, (0.72 + 0.75) / 2), (2, 5.0, (0.71 + 0.73) / 2)])
def test_the_receiver_model_loads_each_sink_at_its_slew_and_output_load(tmp_path, part, slew_ps, expected):
    library = check.read_library(with_receiver(tmp_path))
    n1, n2 = net("n1", ["u2:A"]), net("n2", ["u3:A"], farads=1.47 * FF)
    design = design_of([n1, n2], {"u2": ("INVx1_ASAP7_75t_R", {"A": "n1", "Y": "n2"}),
                                  "u3": ("INVx1_ASAP7_75t_R", {"A": "n2"})})
    # u2's output carries n2's 1.47 fF and u3's pin, (0.53 + 0.53) / 2: 2 fF
    loaded = check.loaded_net(design, n1, library, "rise", part=part, slew_ps=slew_ps)
    assert loaded.caps["u2:A"] - n1.caps["u2:A"] == pytest.approx(expected * FF, rel=1e-9)
    assert check.loaded_net(design, n1, library, "rise").caps["u2:A"] - n1.caps["u2:A"] == pytest.approx(0.53 * FF)


@pytest.mark.parametrize("output_net, column", [(False, 0), (True, 1)])
def test_the_receiver_model_holds_its_edge_past_the_load_axis(tmp_path, output_net, column):
    # no net on u2's output: 0 fF takes the table's 1 fF; 8.47 fF of wire and u3's pin: 9 fF takes 3 fF
    library = check.read_library(with_receiver(tmp_path))
    n1, n2 = net("n1", ["u2:A"]), net("n2", ["u3:A"], farads=8.47 * FF)
    nets = [n1, n2] if output_net else [n1]
    design = design_of(nets, {"u2": ("INVx1_ASAP7_75t_R", {"A": "n1", "Y": "n2"} if output_net else {"A": "n1"}),
                              "u3": ("INVx1_ASAP7_75t_R", {"A": "n2"})})
    loaded = check.loaded_net(design, n1, library, "fall", part=2, slew_ps=20.0)
    assert loaded.caps["u2:A"] - n1.caps["u2:A"] == pytest.approx([0.81, 0.83][column] * FF, rel=1e-9)


def test_the_receivers_after_the_threshold_slow_the_driver_pin(tmp_path, tree, build):
    design, _, case = tree
    library = check.read_library(with_receiver(tmp_path))
    step = check.Step("made 0p70", 0.7, library.path, 40.0, Path("."))
    found = {}
    for name, lib in (("pins", check.read_library(LIBRARY)), ("receivers", library)):
        found[name] = check.EdgeResult("rise", 40 * PS, (), None, 0.0, 0.0, 0, "", 0.0, {}, 0.0)
        check.project_edge(design, step, lib, case, "rise", 40 * PS, found[name], build)
    pins, receivers = found["pins"].figures["project"], found["receivers"].figures["project"]
    # about 0.3 fF a pin up to the threshold: less delay than 0.53 fF; about 0.7 fF after it: a slower tail
    assert receivers["u_drv:Y"][0] < pins["u_drv:Y"][0]
    assert receivers["u_drv:Y"][1] > pins["u_drv:Y"][1]
    assert found["receivers"].c_total < found["pins"].c_total - 3 * 0.15 * FF


# ---------------------------------------------------------------- moments, loads and the Thevenin fit in the report

def test_the_project_reports_the_nodal_moments_and_both_c_totals(tmp_path, tree, build):
    design, _, case = tree
    library = check.read_library(with_receiver(tmp_path))
    found = check.EdgeResult("rise", 40 * PS, (), None, 0.0, 0.0, 0, "", 0.0, {}, 0.0)
    check.project_edge(design, check.Step("made 0p70", 0.7, library.path, 40.0, Path(".")), library, case, "rise",
                       40 * PS, found, build)
    # OpenSTA's: the wire's 13.84065 fF and three pins of 0.53 fF; trace-pi's takes receiver_capacitance1
    assert found.opensta_c_total == pytest.approx((13.84065 + 3 * 0.53) * FF, rel=1e-9)
    assert found.c_total < found.opensta_c_total - 3 * 0.15 * FF
    assert found.tree_moments[0] == pytest.approx(found.c_total, rel=1e-12)
    assert found.tree_moments == tuple(pytest.approx(y, rel=1e-3) for y in pi_mod.moments(found.pi))


def test_a_wrong_y2_from_the_recursion_fails_the_moments_of_the_net(monkeypatch, tree, build):
    design, library, case = tree

    def moved(net):
        y1, y2, y3 = moments.admittance(net)
        return y1, y2 / 2, y3
    monkeypatch.setattr(pi_mod, "admittance", moved)
    result = check.NetResult("made 0p70", case, ["u_drv:Y"])
    result.edges["rise"] = check.EdgeResult("rise", 40 * PS, (), None, 0.0, 0.0, 0, "", 0.0, {}, 0.0)
    check.project_edge(design, check.Step("made 0p70", 0.7, LIBRARY, 40.0, Path(".")), library, case, "rise",
                       40 * PS, result.edges["rise"], build)
    assert any(line.startswith("FAILED made 0p70 net n_tree rise moments: net n_tree: the recursion's y2")
               for line in check.failures([result]))


def test_the_moments_table_says_what_each_tool_loads():
    result = result_with(67.88, 71.32, 67.38, name="n_tree")
    edge = result.edges["rise"]
    edge.pi = pi_mod.Pi(1.6 * FF, 1250.0, 12.6 * FF)
    edge.tree_moments = pi_mod.moments(edge.pi)
    # OpenSTA's Ceff above trace-pi's C_total, each beside its own C_total
    edge.c_total, edge.ceff, edge.opensta_c_total, edge.opensta_ceff = 14.2 * FF, 11.9 * FF, 15.43 * FF, 14.5 * FF
    edge.driver = thevenin.Thevenin(6384.7, 2971.1, -14.3 * PS, 53.3 * PS)
    text = check.render([result], None, None, "python -m tracepi.rc.check --resistive-tree")
    assert "as OpenSTA adds it" not in text
    assert "trace-pi loads the tree with each receiving pin's receiver_capacitance1 for the edge" in text
    assert "OpenSTA loads the tree with each receiving pin's Liberty capacitance for the edge instead" in text
    assert ("and loads the tree with each receiving pin's Liberty capacitance for the edge. ngspice runs" in text)
    assert "| Ceff trace-pi | C_total trace-pi | Ceff OpenSTA | C_total OpenSTA | Thevenin fit |" in text
    assert "| 11.9 | 14.2 | 14.5 | 15.43 | fitted |" in text
    assert "was clamped on these edges" not in text


def step_library(tmp_path):
    """sta_cells.lib with INVx1's rise_transition in proportion to the load, a step's: no driver gives its slope."""
    text = LIBRARY.read_text()
    rows = '''          values ("15.06, 34.02, 128.82", \\
                "19.02, 37.98, 132.78", \\
                "34.86, 53.82, 148.62");'''
    assert text.count(rows) == 1
    path = tmp_path / "step.lib"
    path.write_text(text.replace(rows, '''          values ("4.8, 24, 120", \\
                "4.8, 24, 120", \\
                "4.8, 24, 120");'''))
    return path


def test_a_clamped_thevenin_fit_is_said_for_its_net_and_edge(tmp_path, tree, build):
    design, _, case = tree
    library = check.read_library(step_library(tmp_path))
    result = check.NetResult("made 0p70", case, ["u_drv:Y"])
    for edge in ("rise", "fall"):
        result.edges[edge] = check.EdgeResult(edge, 40 * PS, (), None, 0.0, 0.0, 0, "", 0.0, {}, 0.0)
        check.project_edge(design, check.Step("made 0p70", 0.7, library.path, 40.0, Path(".")), library, case, edge,
                           40 * PS, result.edges[edge], build)
    note = result.edges["rise"].driver.clamped
    assert "rt / rd taken at 4" in note and result.edges["fall"].driver.clamped == ""
    lines = check.render_moments([result])
    rows = {line.split(" | ")[2]: line for line in lines if line.startswith("| made 0p70 | n_tree |")}
    assert rows["rise"].endswith("| clamped |") and rows["fall"].endswith("| fitted |")
    assert f"- made 0p70 net n_tree rise: {note}." in lines
    assert not any(line.startswith("- made 0p70 net n_tree fall") for line in lines)


def test_a_driver_without_its_output_waveforms_cannot_be_checked(tree, tmp_path):
    design, library, case = tree
    found = check.EdgeResult("rise", 40 * PS, (), None, 0.0, 0.0, 0, "", 0.0, {}, 0.0)
    step = check.Step("made 0p70", 0.7, LIBRARY, 40.0, Path("."))
    with pytest.raises(spef.RcError, match="no manifests"):
        check.project_edge(design, step, library, case, "rise", 40 * PS, found, tmp_path)
    other = waves_build(tmp_path / "other", cells=("NAND2xp33_ASAP7_75t_R",))
    with pytest.raises(spef.RcError, match="INVx1_ASAP7_75t_R R TT 0p70 cells: no written cell"):
        check.project_edge(design, step, library, case, "rise", 40 * PS, found, other)
