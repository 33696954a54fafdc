"""OpenSTA on the placed test chain: the worst paths, their stages, the SDF, and the files it refuses."""
import os
import re
from pathlib import Path

import pytest

from tracepi.paths import placement, timing
from tracepi.paths.mapping import PathsError

CASES = Path(__file__).parent / "cases"
LIBRARY = CASES / "sta_cells.lib"
NETLIST = CASES / "chain.v"
SLEW = 40.0


@pytest.fixture(scope="module")
def chain(tmp_path_factory):
    folder = tmp_path_factory.mktemp("chain")
    spef = placement.place(NETLIST, "chain", LIBRARY, folder / "place")
    result = timing.time_step(NETLIST, "chain", LIBRARY, spef, folder / "time", SLEW, paths=5)
    return spef, result


def report_text(delay: float) -> str:
    """A report_checks text report of one single-stage path arriving at `delay` ps."""
    return f"""Startpoint: c (input port clocked by vclk)
Endpoint: z (output port clocked by vclk)
Path Group: vclk
Path Type: max

      Cap      Slew     Delay      Time   Description
-------------------------------------------------------------------------------
             0.0000    0.0000    0.0000   clock vclk (rise edge)
                       0.0000    0.0000   clock network delay (ideal)
                       0.0000    0.0000 v input external delay
   1.3288   40.0000    0.0000    0.0000 v c (in)
            40.1958    0.0618    0.0618 v u5/A (INVx1_ASAP7_75t_R)
   0.2751   15.5654 {delay - 0.0731:9.4f} {delay - 0.0113:9.4f} ^ u5/Y (INVx1_ASAP7_75t_R)
            15.5654    0.0113 {delay:9.4f} ^ z (out)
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


def made_path(endpoint: str, delay: float) -> timing.TimedPath:
    return timing.TimedPath("a", endpoint, delay, 1000.0 - delay)


# the worst-path pick

def test_worst_path_takes_the_greater_delay_in_either_order():
    slow, fast = made_path("z", 61.25), made_path("a", 61.24)
    assert timing.worst_path([slow, fast]) is slow
    assert timing.worst_path([fast, slow]) is slow


def test_worst_path_breaks_a_tie_on_the_endpoint_name():
    first, second = made_path("carry", 61.25), made_path("sum[3]", 61.25)
    assert timing.worst_path([first, second]) is first
    assert timing.worst_path([second, first]) is first


def test_worst_path_of_no_path_fails():
    with pytest.raises(PathsError, match="no path"):
        timing.worst_path([])


# the slowdown

def test_slowdown_against_a_hand_calculation_from_two_report_lines(tmp_path):
    nominal, lower = tmp_path / "nominal.txt", tmp_path / "lower.txt"
    nominal.write_text(report_text(62.5))
    lower.write_text(report_text(87.5))
    [nominal_path] = timing.read_report(nominal)
    [lower_path] = timing.read_report(lower)
    # 87.5 / 62.5 = 1.4, a slowdown of 40%
    ratio, percent = timing.slowdown(nominal_path.delay, lower_path.delay)
    assert ratio == pytest.approx(1.4, rel=1e-12)
    assert percent == pytest.approx(40.0, rel=1e-12)


def test_slowdown_of_a_faster_step_is_negative():
    assert timing.slowdown(80.0, 60.0).percent == pytest.approx(-25.0, rel=1e-12)


@pytest.mark.parametrize("nominal, delay", [(0.0, 60.0), (-1.0, 60.0), (60.0, 0.0)])
def test_slowdown_needs_two_positive_delays(nominal, delay):
    with pytest.raises(PathsError, match="two positive delays"):
        timing.slowdown(nominal, delay)


# a real run on the chain

def test_chain_worst_path_runs_through_four_stages(chain):
    _, result = chain
    assert [path.endpoint for path in result.paths] == ["y", "z"]
    worst = timing.worst_path(result.paths)
    assert worst.endpoint == "y" and worst.startpoint == "a"
    assert [stage.instance for stage in worst.stages] == ["u1", "u2", "u3", "u4"]
    assert [stage.cell for stage in worst.stages] == ["INVx1_ASAP7_75t_R", "NAND2xp33_ASAP7_75t_R"] * 2
    # every stage inverts
    for stage in worst.stages:
        assert stage.from_edge != stage.to_edge


def test_chain_path_delay_is_the_sum_of_its_stages_and_wires(chain):
    _, result = chain
    for path in result.paths:
        last_wire = path.pins[-1][2] - path.pins[-2][2]
        total = sum(stage.delay + stage.wire_delay for stage in path.stages) + last_wire
        assert total == pytest.approx(path.delay, abs=1e-3)
        assert all(stage.delay > 0 and stage.slew > 0 and stage.wire_delay > 0 for stage in path.stages)


def test_chain_stage_slews(chain):
    _, result = chain
    for stage in result.paths[0].stages:
        # an inverter has one arc, so its worst slew is its own; a NAND2's may come from B
        if stage.cell.startswith("INV"):
            assert stage.arc_slew == pytest.approx(stage.slew, abs=1e-4)
        else:
            assert stage.arc_slew <= stage.slew + 1e-4


def test_chain_dcalc_is_written_for_every_stage(chain):
    _, result = chain
    for path in result.paths:
        for stage in path.stages:
            text = result.dcalc[(f"{stage.instance}/{stage.from_pin}", f"{stage.instance}/{stage.to_pin}")]
            assert f"Cell: {stage.cell}" in text
            assert f"Delay = {stage.delay:.4f}" in text


def test_chain_first_stage_sees_the_input_slew(chain):
    _, result = chain
    port, _, _, port_slew = result.paths[0].pins[0]
    assert port == "a" and port_slew == SLEW


def test_chain_sdf_and_spef_read_clean(chain, tmp_path):
    spef, result = chain
    log = timing.read_check(LIBRARY, NETLIST, spef, result.sdf, tmp_path, "chain")
    assert "tracepi step: done" in log.read_text()


# files that are missing or garbled

def garble(source: Path, folder: Path, cut: str) -> Path:
    """`source` cut off just before the first `cut`, so that what is left stops mid-statement."""
    text = source.read_text()
    garbled = folder / f"garbled_{source.name}"
    garbled.write_text(text[:text.index(cut)])
    return garbled


def inputs(chain):
    spef, result = chain
    return {"library": LIBRARY, "netlist": NETLIST, "spef": spef, "sdf": result.sdf}


CUTS = {"library": "timing_sense", "netlist": ".Y(n2)", "spef": "*CAP\n1 n1:0", "sdf": "(IOPATH A Y"}


@pytest.mark.parametrize("kind", ["library", "netlist", "spef"])
def test_time_step_with_a_missing_file_fails_naming_it(chain, tmp_path, kind):
    files = inputs(chain)
    files[kind] = tmp_path / f"nothere.{kind}"
    with pytest.raises(PathsError, match=re.escape(str(files[kind]))):
        timing.time_step(files["netlist"], "chain", files["library"], files["spef"], tmp_path / "run", SLEW)


@pytest.mark.parametrize("kind", ["library", "netlist", "spef"])
def test_time_step_with_a_garbled_file_fails_naming_it(chain, tmp_path, kind):
    files = inputs(chain)
    files[kind] = garble(files[kind], tmp_path, CUTS[kind])
    with pytest.raises(PathsError, match=re.escape(str(files[kind]))):
        timing.time_step(files["netlist"], "chain", files["library"], files["spef"], tmp_path / "run", SLEW)


@pytest.mark.parametrize("kind", ["library", "netlist", "spef", "sdf"])
def test_read_check_with_a_missing_file_fails_naming_it(chain, tmp_path, kind):
    files = inputs(chain)
    files[kind] = tmp_path / f"nothere.{kind}"
    with pytest.raises(PathsError, match=re.escape(str(files[kind]))):
        timing.read_check(files["library"], files["netlist"], files["spef"], files["sdf"], tmp_path, "chain")


@pytest.mark.parametrize("kind", ["library", "netlist", "spef", "sdf"])
def test_read_check_with_a_garbled_file_fails_naming_it(chain, tmp_path, kind):
    files = inputs(chain)
    files[kind] = garble(files[kind], tmp_path, CUTS[kind])
    with pytest.raises(PathsError, match=re.escape(str(files[kind]))):
        timing.read_check(files["library"], files["netlist"], files["spef"], files["sdf"], tmp_path, "chain")


def test_spef_short_of_nets_fails_naming_it(chain, tmp_path):
    spef, _ = chain
    short = garble(spef, tmp_path, "*D_NET n1 ")
    with pytest.raises(PathsError, match=re.escape(f"{short}: 5 unannotated")):
        timing.time_step(NETLIST, "chain", LIBRARY, short, tmp_path / "run", SLEW)


def test_sdf_short_of_a_cell_fails_naming_it(chain, tmp_path):
    spef, result = chain
    text = result.sdf.read_text()
    cell = re.search(r" \(CELL\n  \(CELLTYPE \"INVx1_ASAP7_75t_R\"\)\n  \(INSTANCE u5\).*?\n \)\n", text, re.DOTALL)
    short = tmp_path / "short.sdf"
    short.write_text(text.replace(cell.group(0), ""))
    with pytest.raises(PathsError, match=re.escape(f"{short}: 1 of 16 delay arcs not annotated")):
        timing.read_check(LIBRARY, NETLIST, spef, short, tmp_path, "chain")


def test_netlist_with_a_cell_not_in_the_library_fails_naming_it(chain, tmp_path):
    spef, _ = chain
    netlist = tmp_path / "other.v"
    netlist.write_text(NETLIST.read_text().replace("INVx1_ASAP7_75t_R u5", "INVx2_ASAP7_75t_R u5"))
    with pytest.raises(PathsError, match=re.escape(f"{netlist}: Warning")):
        timing.time_step(netlist, "chain", LIBRARY, spef, tmp_path / "run", SLEW)


def test_missing_sta_fails_naming_it(chain, tmp_path, monkeypatch):
    spef, _ = chain
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PathsError, match="sta: not found on PATH"):
        timing.time_step(NETLIST, "chain", LIBRARY, spef, tmp_path / "run", SLEW)


@pytest.mark.parametrize("paths, slew", [(0, SLEW), (1, 0.0), (1, -1.0)])
def test_time_step_refuses_no_paths_and_a_slew_that_is_not_positive(chain, tmp_path, paths, slew):
    spef, _ = chain
    with pytest.raises(PathsError):
        timing.time_step(NETLIST, "chain", LIBRARY, spef, tmp_path / "run", slew, paths=paths)


def test_one_path_asked_gives_the_worst(chain, tmp_path):
    spef, _ = chain
    result = timing.time_step(NETLIST, "chain", LIBRARY, spef, tmp_path / "run", SLEW, paths=1)
    assert [path.endpoint for path in result.paths] == ["y"]


# the reports, read strictly

def test_report_with_an_unknown_line_fails_naming_file_and_line(tmp_path):
    report = tmp_path / "paths.txt"
    report.write_text(report_text(62.5).replace("clock network delay (ideal)", "clock network delay (propagated)", 1))
    with pytest.raises(PathsError, match=re.escape(f"{report}:9: not a line of a path report")):
        timing.read_report(report)


def test_report_of_no_path_fails(tmp_path):
    report = tmp_path / "paths.txt"
    report.write_text("No paths found.\n")
    with pytest.raises(PathsError, match=re.escape(f"{report}:1: not a path report")):
        timing.read_report(report)


def test_report_with_an_arrival_not_the_endpoints_fails(tmp_path):
    report = tmp_path / "paths.txt"
    report.write_text(report_text(62.5).replace("62.5000   data arrival time", "62.5002   data arrival time"))
    with pytest.raises(PathsError, match="is not the endpoint's"):
        timing.read_report(report)


def test_report_with_a_slack_not_required_less_arrival_fails(tmp_path):
    report = tmp_path / "paths.txt"
    report.write_text(report_text(62.5).replace("937.5000   slack (MET)", "937.4000   slack (MET)"))
    with pytest.raises(PathsError, match="the slack 937.4 is not 1000.0 less 62.5"):
        timing.read_report(report)


def test_dcalc_with_a_warning_fails_naming_file_and_line(tmp_path):
    report = tmp_path / "dcalc.txt"
    report.write_text("tracepi stage: u5/A -> u5/Y\nLibrary: tracepi_sta_cells\nWarning 1234: an odd arc\n")
    with pytest.raises(PathsError, match=re.escape(f"{report}:3: Warning 1234: an odd arc")):
        timing.read_dcalc(report)


def test_dcalc_text_before_any_stage_fails(tmp_path):
    report = tmp_path / "dcalc.txt"
    report.write_text("Library: tracepi_sta_cells\ntracepi stage: u5/A -> u5/Y\n")
    with pytest.raises(PathsError, match=re.escape(f"{report}:1: report_dcalc text before any stage")):
        timing.read_dcalc(report)


def test_json_arrivals_just_inside_and_just_past_four_digits(tmp_path):
    report = tmp_path / "paths.txt"
    report.write_text(report_text(62.5))
    paths = timing.read_report(report)
    points = [(pin, time) for pin, _, time, _ in paths[0].pins]
    # the tolerance at 62.5 ps is 5e-4 * 62.5 + 1e-4 = 0.0313 ps
    inside = points[:-1] + [("z", 62.5 + 0.0312)]
    timing.check_json([("z", inside)], paths, report)
    past = points[:-1] + [("z", 62.5 + 0.0314)]
    with pytest.raises(PathsError, match="arrival at z"):
        timing.check_json([("z", past)], paths, report)
    with pytest.raises(PathsError, match="endpoints"):
        timing.check_json([("y", points)], paths, report)


def test_garbled_json_fails_naming_it(tmp_path):
    report = tmp_path / "paths.json"
    report.write_text('{"checks": [{"endpoint": "z"')
    with pytest.raises(PathsError, match=re.escape(f"{report}: not a report_checks JSON report")):
        timing.read_json(report)


def test_dcalc_delay_one_digit_off_passes_and_two_fail(chain, tmp_path):
    _, result = chain
    stage = result.paths[1].stages[0]
    key = (f"{stage.instance}/{stage.from_pin}", f"{stage.instance}/{stage.to_pin}")
    dcalc = dict(result.dcalc)
    original = dcalc[key]
    dcalc[key] = original.replace(f"Delay = {stage.delay:.4f}", f"Delay = {stage.delay + 1e-4:.4f}")
    timing.check_dcalc(result.paths, dcalc, tmp_path / "dcalc.txt")
    dcalc[key] = original.replace(f"Delay = {stage.delay:.4f}", f"Delay = {stage.delay + 2e-4:.4f}")
    with pytest.raises(PathsError, match="report_dcalc gives"):
        timing.check_dcalc(result.paths, dcalc, tmp_path / "dcalc.txt")
    del dcalc[key]
    with pytest.raises(PathsError, match=re.escape(f"no report_dcalc for {key[0]} -> {key[1]}")):
        timing.check_dcalc(result.paths, dcalc, tmp_path / "dcalc.txt")


def test_tool_outputs_are_in_the_run_folder(chain):
    _, result = chain
    folder = result.log.parent
    for path in (result.sdf, result.report, result.json):
        assert path.parent == folder and path.stat().st_size > 0
    assert not re.search(r"^\s*(Warning|Error)", result.log.read_text(), re.MULTILINE)
    assert os.path.basename(result.sdf) == "chain.sdf"


# incomplete reports and tables

@pytest.mark.parametrize("lost", [r"^.*slack \(MET\)\n", r"^.*(u5/A|u5/Y|z \(out\)).*\n"])
def test_a_path_without_its_slack_or_its_pins_fails_as_incomplete(tmp_path, lost):
    report = tmp_path / "paths.txt"
    report.write_text(re.sub(lost, "", report_text(62.5), flags=re.MULTILINE))
    with pytest.raises(PathsError, match=re.escape(f"{report}:1: the path to z is incomplete")):
        timing.read_report(report)


def test_pins_of_two_instances_of_one_cell_are_not_a_stage(tmp_path):
    report = tmp_path / "paths.txt"
    report.write_text(report_text(62.5).replace("u5/Y", "u3/Y"))
    with pytest.raises(PathsError, match=re.escape("u5/A and u3/Y are not one cell's arc")):
        timing.read_report(report)


def annotation_log(folder: Path, counts: list) -> Path:
    """A read_check log whose report_annotated_delay rows hold `counts`, the last being the total."""
    names = ["cell arcs", "internal net arcs", "net arcs from primary inputs", "net arcs to primary outputs"]
    rows = [f"{name:<30}{total:>9}{annotated:>12}{missing:>12}" for name, (total, annotated, missing)
            in zip(names, counts[:-1])]
    rule = "-" * 64
    log = folder / "read_check.log"
    log.write_text("\n".join(["tracepi step: read_sdf chain.sdf", f"{'Not':>61}   ",
                              "Delay type                        Total    Annotated   Annotated", rule, *rows,
                              rule, f"{counts[-1][0]:>39}{counts[-1][1]:>12}{counts[-1][2]:>12}",
                              "tracepi step: done"]) + "\n")
    return log


def test_sdf_annotation_of_every_arc_passes_and_of_no_arc_fails(tmp_path):
    timing.check_sdf_annotation(annotation_log(tmp_path, [(7, 7, 0), (3, 3, 0), (4, 4, 0), (2, 2, 0), (16, 16, 0)]),
                                tmp_path / "chain.sdf")
    log = annotation_log(tmp_path, [(0, 0, 0)] * 5)
    with pytest.raises(PathsError, match=re.escape(f"{tmp_path / 'chain.sdf'}: 0 of 0 delay arcs not annotated")):
        timing.check_sdf_annotation(log, tmp_path / "chain.sdf")
