"""OpenSTA's worst paths to each endpoint and edge, a path timed again under case analysis, and the worst-path pick."""
import re
from pathlib import Path

import pytest

from tracepi.paths import placement, timing
from tracepi.paths.mapping import PathsError

CASES = Path(__file__).parent / "cases"
CHAIN_CELLS = CASES / "sta_cells.lib"
CHAIN = CASES / "chain.v"
CAPTURE = CASES / "chain_endpoints.txt"
SPLIT_CELLS = CASES / "split_arcs.lib"
XNOR = CASES / "xnor_when.v"
STATE_CELLS = CASES / "state_arcs.lib"
AOI = CASES / "aoi_states.v"
SLEW = 40.0


def path_text(startpoint: str, delay: float, edge: str = "rise") -> str:
    """A report_checks text report of one path through an inverter from `startpoint` to z, arriving at
    `delay` ps with the edge `edge`."""
    end, start = ("^", "v") if edge == "rise" else ("v", "^")
    return f"""Startpoint: {startpoint} (input port clocked by vclk)
Endpoint: z (output port clocked by vclk)
Path Group: vclk
Path Type: max

      Cap      Slew     Delay      Time   Description
-------------------------------------------------------------------------------
             0.0000    0.0000    0.0000   clock vclk (rise edge)
                       0.0000    0.0000   clock network delay (ideal)
                       0.0000    0.0000 {start} input external delay
   1.3288   40.0000    0.0000    0.0000 {start} {startpoint} (in)
            40.1958    0.0618    0.0618 {start} u5/A (INVx1_ASAP7_75t_R)
   0.2751   15.5654 {delay - 0.0731:9.4f} {delay - 0.0113:9.4f} {end} u5/Y (INVx1_ASAP7_75t_R)
            15.5654    0.0113 {delay:9.4f} {end} z (out)
                      {delay:9.4f}   data arrival time

             0.0000 1000.0000 1000.0000   clock vclk (rise edge)
                       0.0000 1000.0000   clock network delay (ideal)
                       0.0000 1000.0000   clock reconvergence pessimism
                       0.0000 1000.0000   output external delay
                              1000.0000   data required time
-------------------------------------------------------------------------------
                              1000.0000   data required time
                      {-delay:9.4f}   data arrival time
-------------------------------------------------------------------------------
                      {1000 - delay:9.4f}   slack (MET)

"""


def endpoint_report(folder: Path, sections: dict) -> Path:
    """A report of sections {(endpoint, edge): [(startpoint, delay, edge)] or text} as endpoints.tcl writes it."""
    report = folder / "endpoints.txt"
    text = ""
    for (endpoint, edge), paths in sections.items():
        body = paths if isinstance(paths, str) else "".join(path_text(*path) for path in paths)
        text += f"tracepi endpoint: {endpoint} {edge}\n{body}"
    report.write_text(text)
    return report


def captured(folder: Path, text: str) -> Path:
    report = folder / "endpoints.txt"
    report.write_text(text)
    return report


def made_path(startpoint: str, endpoint: str, delay: float, edges=("rise", "rise"), middle=("u1/A", "u1/Y")):
    pins = [(startpoint, edges[0], 0.0, SLEW), (middle[0], edges[0], 0.1, SLEW),
            (middle[1], edges[1], delay - 0.1, 20.0), (endpoint, edges[1], delay, 20.0)]
    return timing.TimedPath(startpoint, endpoint, delay, 1000.0 - delay, pins)


# the worst-path pick

def test_pick_worst_takes_the_greater_delay_in_either_order():
    slow, fast = made_path("b", "z", 61.25), made_path("a", "a", 61.24)
    assert timing.pick_worst([slow, fast]) is slow
    assert timing.pick_worst([fast, slow]) is slow


def test_pick_worst_breaks_a_tie_on_the_startpoint_then_the_endpoint_then_the_edges():
    first, second = made_path("a", "z", 61.25), made_path("b", "a", 61.25)
    assert timing.pick_worst([first, second]) is first
    assert timing.pick_worst([second, first]) is first
    first, second = made_path("a", "sum[3]", 61.25), made_path("a", "sum[4]", 61.25)
    assert timing.pick_worst([second, first]) is first
    first, second = made_path("a", "z", 61.25, ("fall", "rise")), made_path("a", "z", 61.25, ("rise", "fall"))
    assert timing.pick_worst([first, second]) is first
    assert timing.pick_worst([second, first]) is first
    first, second = made_path("a", "z", 61.25, ("rise", "fall")), made_path("a", "z", 61.25, ("rise", "rise"))
    assert timing.pick_worst([second, first]) is first


def test_pick_worst_breaks_a_tie_of_one_name_on_the_pins():
    first = made_path("a", "z", 61.25, middle=("u1/A", "u1/Y"))
    second = made_path("a", "z", 61.25, middle=("u2/A", "u2/Y"))
    assert timing.pick_worst([second, first]) is first
    assert timing.pick_worst([first, second]) is first


def test_pick_worst_of_no_path_fails():
    with pytest.raises(PathsError, match="no path"):
        timing.pick_worst([])


def test_path_name_gives_the_ports_and_their_edges():
    assert timing.path_name(made_path("a[2]", "sum[7]", 155.72, ("fall", "fall"))) == "a[2] fall to sum[7] fall"


# the endpoint report, read strictly

def test_captured_endpoint_report_gives_both_edges_of_every_endpoint_in_opensta_order():
    paths = timing.read_endpoint_report(CAPTURE, 2)
    assert list(paths) == [("y", "rise"), ("y", "fall"), ("z", "rise"), ("z", "fall")]
    assert [timing.path_name(path) for path in paths[("y", "rise")]] == ["a rise to y rise", "b fall to y rise"]
    assert [path.delay for path in paths[("y", "rise")]] == [55.6831, 48.3459]
    assert [timing.path_name(path) for path in paths[("y", "fall")]] == ["a fall to y fall", "b rise to y fall"]
    assert [path.delay for path in paths[("y", "fall")]] == [65.9108, 54.1508]
    assert [timing.path_name(path) for path in paths[("z", "rise")]] == ["c fall to z rise"]
    assert [timing.path_name(path) for path in paths[("z", "fall")]] == ["c rise to z fall"]

    worst = paths[("y", "rise")][0]
    assert [(pin, edge) for pin, edge, *_ in worst.pins] == [
        ("a", "rise"), ("u1/A", "rise"), ("u1/Y", "fall"), ("u2/A", "fall"), ("u2/Y", "rise"),
        ("u3/A", "rise"), ("u3/Y", "fall"), ("u4/A", "fall"), ("u4/Y", "rise"), ("y", "rise")]
    # the report's lines for u2: `15.2096 0.0256 15.0061 v u2/A`, `0.5915 21.5787 15.5114 30.5175 ^ u2/Y`
    stage = worst.stages[1]
    assert (stage.instance, stage.from_pin, stage.to_pin, stage.from_edge, stage.to_edge) == \
        ("u2", "A", "Y", "fall", "rise")
    assert (stage.delay, stage.slew, stage.wire_delay, stage.load) == (15.5114, 21.5787, 0.0256, 0.5915)
    second = paths[("y", "rise")][1]
    assert [(stage.instance, stage.from_pin) for stage in second.stages] == [("u2", "B"), ("u3", "A"), ("u4", "A")]


def test_paths_out_of_order_fail_naming_the_endpoint(tmp_path):
    text = CAPTURE.read_text()
    first, second = text.index("Startpoint: a"), text.index("Startpoint: b")
    end = text.index("tracepi endpoint: y fall")
    swapped = text[:first] + text[second:end] + text[first:second] + text[end:]
    report = captured(tmp_path, swapped)
    with pytest.raises(PathsError, match=re.escape(f"{report}: the paths to y rise are not in order of arrival: "
                                                   f"a rise to y rise at 55.6831 ps after b fall to y rise")):
        timing.read_endpoint_report(report, 2)


def test_a_later_arrival_just_inside_and_just_past_openstas_tie(tmp_path):
    # a slack of 940 ps: OpenSTA's tie is 0.00094 ps, and each figure is rounded to 0.0001 ps
    fall = [("c", 50.0, "fall")]
    inside = endpoint_report(tmp_path, {("z", "rise"): [("c", 60.0), ("d", 60.0010)], ("z", "fall"): fall})
    assert [path.delay for path in timing.read_endpoint_report(inside, 2)[("z", "rise")]] == [60.0, 60.001]
    past = endpoint_report(tmp_path, {("z", "rise"): [("c", 60.0), ("d", 60.0011)], ("z", "fall"): fall})
    message = "the paths to z rise are not in order of arrival: d fall to z rise at 60.0011 ps"
    with pytest.raises(PathsError, match=message):
        timing.read_endpoint_report(past, 2)


def test_a_path_reported_twice_fails_naming_it(tmp_path):
    report = endpoint_report(tmp_path, {("z", "rise"): [("c", 60.0), ("c", 60.0)]})
    with pytest.raises(PathsError, match=re.escape(f"{report}: the path c fall to z rise is reported twice")):
        timing.read_endpoint_report(report, 2)


def test_more_paths_than_asked_fail(tmp_path):
    report = endpoint_report(tmp_path, {("z", "rise"): [("c", 60.0), ("d", 50.0)]})
    with pytest.raises(PathsError, match="2 paths to z rise, more than the 1 asked"):
        timing.read_endpoint_report(report, 1)


def test_a_path_in_the_section_of_another_edge_fails(tmp_path):
    report = endpoint_report(tmp_path, {("z", "fall"): [("c", 60.0)]})
    with pytest.raises(PathsError, match=re.escape(f"{report}: the path c fall to z rise in the section of z fall")):
        timing.read_endpoint_report(report, 1)


def test_an_output_without_a_path_fails_naming_it(tmp_path):
    text = CAPTURE.read_text()
    report = captured(tmp_path, text[:text.index("tracepi endpoint: z rise")]
                      + "tracepi endpoint: z rise\nNo paths found.\ntracepi endpoint: z fall\nNo paths found.\n")
    with pytest.raises(PathsError, match=re.escape(f"{report}: no path to z rise, z fall")):
        timing.read_endpoint_report(report, 2)


def test_an_endpoint_without_its_other_edge_fails_naming_it(tmp_path):
    text = CAPTURE.read_text()
    report = captured(tmp_path, text[:text.index("tracepi endpoint: z fall")])
    with pytest.raises(PathsError, match=re.escape(f"{report}: no section for z fall")):
        timing.read_endpoint_report(report, 2)


def test_a_garbled_report_line_fails_naming_file_and_line(tmp_path):
    text = CAPTURE.read_text()
    report = captured(tmp_path, text.replace("   0.5915   21.5787   23.1426   23.1804 ^ u2/Y",
                                             "   0.5915   21.5787   23.14x6   23.1804 ^ u2/Y"))
    with pytest.raises(PathsError, match=re.escape(f"{report}:48: not a line of a path report")):
        timing.read_endpoint_report(report, 2)


def test_a_missing_report_line_fails_naming_the_file(tmp_path):
    lines = CAPTURE.read_text().split("\n")
    del lines[53]       # the second path's `48.3459   data arrival time`
    report = captured(tmp_path, "\n".join(lines))
    message = f"{report}:36: the data arrival time -48.3459 is not the endpoint's"
    with pytest.raises(PathsError, match=re.escape(message)):
        timing.read_endpoint_report(report, 2)


@pytest.mark.parametrize("text", ["", "Startpoint: a\n", "tracepi endpoint: y\n"])
def test_a_report_with_no_endpoint_fails(tmp_path, text):
    report = captured(tmp_path, text)
    with pytest.raises(PathsError, match=re.escape(f"{report}")):
        timing.read_endpoint_report(report, 2)


# a real run on the chain

@pytest.fixture(scope="module")
def chain(tmp_path_factory):
    folder = tmp_path_factory.mktemp("chain")
    spef = placement.place(CHAIN, "chain", CHAIN_CELLS, folder / "place")
    return spef, timing.endpoint_paths(CHAIN, "chain", CHAIN_CELLS, spef, folder / "time", SLEW, 2)


def test_chain_endpoints_give_the_captured_paths(chain):
    _, result = chain
    expected = timing.read_endpoint_report(CAPTURE, 2)
    assert list(result.paths) == list(expected)
    for key, paths in expected.items():
        assert [(timing.path_name(path), [pin[:2] for pin in path.pins]) for path in result.paths[key]] == \
            [(timing.path_name(path), [pin[:2] for pin in path.pins]) for path in paths]
        assert [path.delay for path in result.paths[key]] == pytest.approx([path.delay for path in paths], abs=0.01)


def test_chain_endpoint_stages_have_their_report_dcalc(chain):
    _, result = chain
    for paths in result.paths.values():
        for path in paths:
            for stage in path.stages:
                assert f"Delay = {stage.delay:.4f}" in result.dcalc[(f"{stage.instance}/{stage.from_pin}",
                                                                     f"{stage.instance}/{stage.to_pin}")]
                assert 0 < stage.arc_slew <= stage.slew + 1e-4


def test_endpoint_paths_refuse_no_paths_and_a_slew_that_is_not_positive(chain, tmp_path):
    spef, _ = chain
    with pytest.raises(PathsError, match="at least one"):
        timing.endpoint_paths(CHAIN, "chain", CHAIN_CELLS, spef, tmp_path, SLEW, 0)
    with pytest.raises(PathsError, match="must be positive"):
        timing.endpoint_paths(CHAIN, "chain", CHAIN_CELLS, spef, tmp_path, 0.0, 2)


def test_a_design_with_an_output_no_input_reaches_fails_naming_it(tmp_path):
    netlist = CASES / "open_output.v"
    spef = placement.place(netlist, "open_output", CHAIN_CELLS, tmp_path / "place")
    report = tmp_path / "time" / "endpoints.txt"
    with pytest.raises(PathsError, match=re.escape(f"{report}: no path to z rise, z fall")):
        timing.endpoint_paths(netlist, "open_output", CHAIN_CELLS, spef, tmp_path / "time", SLEW, 2)


def chain_path(chain, key, startpoint):
    _, result = chain
    return next(path for path in result.paths[key] if path.startpoint == startpoint)


def test_case_timing_of_the_chain_through_its_own_pins(chain, tmp_path):
    spef, _ = chain
    path = chain_path(chain, ("y", "rise"), "a")
    result = timing.case_timing(CHAIN, "chain", CHAIN_CELLS, spef, tmp_path, SLEW, path, {"b": 1, "c": 1})
    assert [pin[:2] for pin in result.path.pins] == [pin[:2] for pin in path.pins]
    assert result.unconstrained.delay == path.delay
    assert 0 < result.path.delay <= result.unconstrained.delay
    assert all(stage.arc_slew > 0 for stage in result.path.stages)


def test_case_timing_of_a_path_the_levels_make_constant_fails_naming_the_pin(chain, tmp_path):
    spef, _ = chain
    path = chain_path(chain, ("y", "rise"), "a")
    # b at 0 holds the NAND2 u2 at 1
    with pytest.raises(PathsError, match=re.escape("a rise to y rise: the case analysis holds u2/Y=1, u3/A=1, "
                                                   "u3/Y=0, u4/A=0, u4/Y=1, y=1 on the path")):
        timing.case_timing(CHAIN, "chain", CHAIN_CELLS, spef, tmp_path, SLEW, path, {"b": 0, "c": 1})


@pytest.mark.parametrize("levels, message", [
    ({"b": 1}, "no case level for c"),
    ({"b": 1, "c": 1, "d": 0}, "case_levels.txt: Warning 366: case.tcl line 1, port 'd' not found"),
    ({"a": 0, "b": 1, "c": 1}, "the launching input a is given a case level"),
    ({"b": 2, "c": 1}, "the case level of b is 2, not 0 or 1"),
    ({"b": True, "c": 1}, "the case level of b is True, not 0 or 1")])
def test_case_timing_refuses_levels_that_are_not_every_other_input_at_0_or_1(chain, tmp_path, levels, message):
    spef, _ = chain
    path = chain_path(chain, ("y", "rise"), "a")
    with pytest.raises(PathsError, match=re.escape(message)):
        timing.case_timing(CHAIN, "chain", CHAIN_CELLS, spef, tmp_path, SLEW, path, levels)


def test_case_timing_of_a_path_given_with_another_arrival_fails(chain, tmp_path):
    spef, _ = chain
    path = chain_path(chain, ("y", "rise"), "a")
    other = timing.TimedPath(path.startpoint, path.endpoint, path.delay + 0.0002, path.slack, path.pins, path.stages)
    with pytest.raises(PathsError, match=re.escape(f"a rise to y rise arrives at {path.delay} ps, not at the "
                                                   f"{other.delay} ps it was given with")):
        timing.case_timing(CHAIN, "chain", CHAIN_CELLS, spef, tmp_path, SLEW, other, {"b": 1, "c": 1})


# case analysis through arcs split by `when`

@pytest.fixture(scope="module")
def xnor(tmp_path_factory):
    folder = tmp_path_factory.mktemp("xnor")
    spef = placement.place(XNOR, "xnor_when", SPLIT_CELLS, folder / "place")
    return spef, timing.endpoint_paths(XNOR, "xnor_when", SPLIT_CELLS, spef, folder / "time", SLEW, 4)


def xnor_path(xnor, name):
    _, result = xnor
    return next(path for paths in result.paths.values() for path in paths if timing.path_name(path) == name)


def arc_sense(dcalc: str, arc: str) -> str:
    """The `Arc sense` of the report_dcalc section whose head is `arc` (`A ^ -> Y v`)."""
    head = dcalc.index(f"\n{arc}\n")
    return re.findall(r"^Arc sense: (\S+)$", dcalc[:head], re.MULTILINE)[-1]


@pytest.mark.parametrize("name, levels, senses", [
    ("a rise to y rise", {"b": 1, "c": 1}, ["positive_unate", "positive_unate"]),
    ("a rise to y fall", {"b": 0, "c": 1}, ["negative_unate", "positive_unate"])])
def test_case_timing_takes_the_arc_whose_when_holds(xnor, tmp_path, name, levels, senses):
    spef, _ = xnor
    path = xnor_path(xnor, name)
    result = timing.case_timing(XNOR, "xnor_when", SPLIT_CELLS, spef, tmp_path, SLEW, path, levels)
    assert [pin[:2] for pin in result.path.pins] == [pin[:2] for pin in path.pins]
    marks = {"rise": "^", "fall": "v"}
    for stage, sense in zip(result.path.stages, senses):
        text = result.dcalc[(f"{stage.instance}/{stage.from_pin}", f"{stage.instance}/{stage.to_pin}")]
        head = f"{stage.from_pin} {marks[stage.from_edge]} -> {stage.to_pin} {marks[stage.to_edge]}"
        assert arc_sense(text, head) == sense


@pytest.mark.parametrize("name, levels", [
    ("a rise to y rise", {"b": 0, "c": 1}),
    ("a rise to y rise", {"b": 1, "c": 0}),
    ("a rise to y fall", {"b": 1, "c": 1})])
def test_case_timing_through_an_arc_whose_when_is_false_fails_naming_the_path(xnor, tmp_path, name, levels):
    spef, _ = xnor
    path = xnor_path(xnor, name)
    with pytest.raises(PathsError, match=re.escape(f"OpenSTA finds no path {name} through its pins and edges")):
        timing.case_timing(XNOR, "xnor_when", SPLIT_CELLS, spef, tmp_path, SLEW, path, levels)


def test_case_analysis_alone_keeps_the_slew_of_arcs_from_a_constant_pin(xnor, tmp_path):
    # OpenSTA 3.1.0 under case analysis: a path pin still carries the slew of the arc from the held pin
    spef, _ = xnor
    path = xnor_path(xnor, "a rise to y rise")
    result = timing.case_timing(XNOR, "xnor_when", SPLIT_CELLS, spef, tmp_path, SLEW, path, {"b": 1, "c": 1})
    assert any(abs(stage.slew - stage.arc_slew) > 1e-3 for stage in result.path.stages)


def test_the_steady_side_inputs_disabled_give_each_path_pin_its_own_arcs_slew(xnor, tmp_path):
    spef, _ = xnor
    path = xnor_path(xnor, "a rise to y rise")
    steady = [("u1", "B", "Y"), ("u2", "B", "Y")]
    result = timing.case_timing(XNOR, "xnor_when", SPLIT_CELLS, spef, tmp_path, SLEW, path, {"b": 1, "c": 1},
                                steady)
    for stage in result.path.stages:
        assert stage.slew == pytest.approx(stage.arc_slew, abs=1e-4)
    assert (tmp_path / "case_steady.txt").read_text() == "u1 B Y\nu2 B Y\n"


# case analysis through arcs of one sense split by `when`

@pytest.fixture(scope="module")
def aoi(tmp_path_factory):
    folder = tmp_path_factory.mktemp("aoi")
    spef = placement.place(AOI, "aoi_states", STATE_CELLS, folder / "place")
    return spef, folder


def test_two_paths_through_the_same_pins_and_edges_fail_naming_them(aoi):
    spef, folder = aoi
    # c to u1/B to y once through each of the three timing groups from B
    with pytest.raises(PathsError, match=re.escape(f"{folder / 'time'/ 'endpoints.txt'}: the path c fall to y rise "
                                                   f"is reported twice through the same pins and edges")):
        timing.endpoint_paths(AOI, "aoi_states", STATE_CELLS, spef, folder / "time", SLEW, 4)


def arc_delays(dcalc: str, arc: str) -> list:
    """The delays of the report_dcalc sections whose head is `arc` (`B v -> Y ^`), least first."""
    sections = dcalc.split(f"\n{arc}\n")[1:]
    return sorted(float(re.search(r"^Delay = (\S+)$", section, re.MULTILINE).group(1)) for section in sections)


@pytest.mark.parametrize("levels, place", [({"a": 1, "b": 0}, 0), ({"a": 0, "b": 1}, 1), ({"a": 0, "b": 0}, 2)])
def test_case_timing_takes_the_timing_group_of_the_held_state(aoi, tmp_path, levels, place):
    spef, folder = aoi
    worst = timing.endpoint_paths(AOI, "aoi_states", STATE_CELLS, spef, tmp_path / "time", SLEW, 1)
    [path] = worst.paths[("y", "rise")]
    assert timing.path_name(path) == "c fall to y rise"
    result = timing.case_timing(AOI, "aoi_states", STATE_CELLS, spef, tmp_path / "case", SLEW, path, levels)
    # the library's groups from B, 4 ps apart: A1 alone at 1, A2 alone at 1, both at 0
    delays = arc_delays(result.dcalc[("u1/B", "u1/Y")], "B v -> Y ^")
    assert len(delays) == 3
    assert [later - earlier for earlier, later in zip(delays, delays[1:])] == pytest.approx([4.0, 4.0], abs=1e-3)
    [stage] = result.path.stages
    assert stage.delay == delays[place]
    assert result.unconstrained.stages[0].delay == delays[2]
    assert result.path.delay == pytest.approx(result.unconstrained.delay - 4.0 * (2 - place), abs=2e-4)


# the case analysis's files, read strictly

def test_case_logic_with_a_garbled_line_fails_naming_file_and_line(tmp_path):
    path = made_path("a", "z", 60.0)
    logic = tmp_path / "case_logic.txt"
    logic.write_text("tracepi input: a\ntracepi input: b\ntracepi logic: a X\ntracepi logic: u1/A\n")
    with pytest.raises(PathsError, match=re.escape(f"{logic}:4: not a line of the case analysis")):
        timing.check_case_logic(logic, path, {"b": 1})


@pytest.mark.parametrize("inputs, levels, message", [
    (["a", "b"], {"b": 1, "d": 0}, "a rise to z rise: case levels for d, not primary inputs"),
    (["a", "b", "c"], {"b": 1}, "a rise to z rise: no case level for c"),
    (["b"], {"b": 1}, "a rise to z rise launches at a, not a primary input")])
def test_case_logic_of_other_inputs_than_the_levels_fails_naming_them(tmp_path, inputs, levels, message):
    path = made_path("a", "z", 60.0)
    logic = tmp_path / "case_logic.txt"
    logic.write_text("".join(f"tracepi input: {port}\n" for port in inputs)
                     + "".join(f"tracepi logic: {pin} X\n" for pin in ("a", "u1/A", "u1/Y", "z")))
    with pytest.raises(PathsError, match=re.escape(message)):
        timing.check_case_logic(logic, path, levels)


def test_case_logic_without_a_pin_of_the_path_fails(tmp_path):
    path = made_path("a", "z", 60.0)
    logic = tmp_path / "case_logic.txt"
    logic.write_text("tracepi input: a\ntracepi input: b\n"
                     + "".join(f"tracepi logic: {pin} X\n" for pin in ("a", "u1/A", "z")))
    message = f"{logic}: the logic values are not of the pins of a rise to z rise"
    with pytest.raises(PathsError, match=re.escape(message)):
        timing.check_case_logic(logic, path, {"b": 1})


def test_a_route_through_other_pins_or_none_fails_naming_the_path(tmp_path):
    path = made_path("c", "z", 60.0, ("fall", "rise"), ("u5/A", "u5/Y"))
    report = tmp_path / "case.txt"
    report.write_text(path_text("c", 60.0))
    assert timing.read_route(report, path).delay == 60.0
    other = made_path("c", "z", 60.0, ("fall", "rise"), ("u6/A", "u6/Y"))
    with pytest.raises(PathsError, match=re.escape(f"{report}: OpenSTA times c fall to z rise through other pins")):
        timing.read_route(report, other)
    report.write_text("No paths found.\n")
    with pytest.raises(PathsError, match=re.escape(f"{report}: OpenSTA finds no path c fall to z rise")):
        timing.read_route(report, path)
