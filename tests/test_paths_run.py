"""`tracepi paths`: every step has nominal's arcs, a path never times an arc the step's library lacks, and no
endpoint drops out (DR4)."""
import re
from pathlib import Path

import pytest

from tracepi.paths import run
from tracepi.paths.mapping import PathsError
from tracepi.paths.timing import Stage, TimedPath

CASES = Path(__file__).parent / "cases"


def stage(cell, a, y, instance="_1_"):
    return Stage(instance, cell, a, y, "rise", "fall", 10.0, 5.0, 0.0, 1.0)


def path(endpoint, *stages):
    return TimedPath("a", endpoint, 20.0, 80.0, stages=list(stages))


ARCS = {"INVx1_ASAP7_75t_R": {("A", "Y")}, "NAND2xp33_ASAP7_75t_R": {("A", "Y"), ("B", "Y")}}


def test_every_stage_arc_present_passes():
    run.check_stages([path("y", stage("INVx1_ASAP7_75t_R", "A", "Y"), stage("NAND2xp33_ASAP7_75t_R", "B", "Y"))],
                     ARCS, 0.55, Path("x.lib"))


def test_a_missing_arc_fails_naming_cell_arc_and_step():
    with pytest.raises(PathsError, match=r"arc C->Y of NAND2xp33_ASAP7_75t_R .* missing at 0p55"):
        run.check_stages([path("y", stage("NAND2xp33_ASAP7_75t_R", "C", "Y"))], ARCS, 0.55, Path("x.lib"))


def test_a_missing_cell_fails_naming_it_and_the_step():
    with pytest.raises(PathsError, match=r"cell XOR2xp5_ASAP7_75t_R .* missing at 0p60"):
        run.check_stages([path("y", stage("XOR2xp5_ASAP7_75t_R", "A", "Y"))], ARCS, 0.60, Path("x.lib"))


def test_an_endpoint_without_a_path_fails():
    paths = [path("sum[0]"), path("sum[1]")]
    run.check_endpoints(paths, outputs=2, asked=10, vdd=0.70)
    run.check_endpoints(paths, outputs=9, asked=2, vdd=0.70)      # only two were asked for
    with pytest.raises(PathsError, match="an endpoint has no timed path"):
        run.check_endpoints(paths, outputs=3, asked=10, vdd=0.70)


def test_design_outputs_counts_bits(tmp_path):
    netlist = tmp_path / "n.v"
    netlist.write_text("module ks8(a, b, cin, sum, cout);\n  input [7:0] a;\n  input [7:0] b;\n  input cin;\n"
                       "  output [7:0] sum;\n  output cout;\nendmodule\n")
    assert run.design_outputs(netlist, "ks8") == 9
    netlist.write_text("module x(a);\n  input a;\nendmodule\n")
    with pytest.raises(PathsError, match="no output"):
        run.design_outputs(netlist, "x")


def test_timing_groups_and_driver_slews_of_a_written_library(tmp_path):
    groups = run.timing_groups(CASES / "sta_cells.lib")
    assert groups["INVx1_ASAP7_75t_R"] == [("A", "Y", "negative_unate", "")]
    assert groups["NAND2xp33_ASAP7_75t_R"] == [("A", "Y", "negative_unate", ""), ("B", "Y", "negative_unate", "")]
    assert run.timing_groups(CASES / "split_arcs.lib")["XNOR2xp5_ASAP7_75t_R"] == [
        ("A", "Y", "negative_unate", "(!B)"), ("A", "Y", "positive_unate", "(B)"),
        ("B", "Y", "negative_unate", "(!A)"), ("B", "Y", "positive_unate", "(A)")]
    library = tmp_path / "driver.lib"
    library.write_text('library (x) {\n  lu_table_template (tracepi_driver_template) {\n'
                       '    variable_1 : input_net_transition;\n    index_1 ("5, 10, 20, 40, 80");\n  }\n}\n')
    assert run.driver_slews(library)[run.REFERENCE_SLEW] == 40.0
    with pytest.raises(PathsError, match="no tracepi_driver_template"):
        run.driver_slews(CASES / "sta_cells.lib")


# every used cell's timing groups at every step

CHAIN_CELLS = {"INVx1_ASAP7_75t_R": 3, "NAND2xp33_ASAP7_75t_R": 2}
XNOR2 = {"XNOR2xp5_ASAP7_75t_R": 1}


def without_group(source: Path, folder: Path, cell: str, marker: str) -> Path:
    """A copy of `source` without the timing group of `cell` that holds the line `marker`."""
    text = source.read_text()
    inside = text.index(marker, text.index(f"cell ({cell})"))
    start = text.rindex("      timing () {", 0, inside)
    depth, end = 0, start
    for end in range(start, len(text)):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if text[end] == "}" and depth == 0:
            break
    copy = folder / f"without_{source.name}"
    copy.write_text(text[:start] + text[end + 2:])
    return copy


def checked(used, nominal_library: Path, step_library: Path) -> None:
    libraries = {0.70: nominal_library, 0.65: step_library}
    groups = {v: run.timing_groups(path) for v, path in libraries.items()}
    run.check_groups(used, groups, libraries, 0.70)


def test_a_step_without_an_arc_fails_naming_cell_arc_and_step(tmp_path):
    # the NAND2xp33 A group gone at 0.65 V moved the chain's worst path from a-to-y to c-to-y with no warning
    step = without_group(CASES / "sta_cells.lib", tmp_path, "NAND2xp33_ASAP7_75t_R", 'related_pin : "A";')
    assert 'related_pin : "B";' in step.read_text() and step.read_text().count("timing ()") == 2
    with pytest.raises(PathsError, match=re.escape(f"{step}: NAND2xp33_ASAP7_75t_R at 0p65 lacks arc A->Y "
                                                   "(negative_unate) of nominal 0p70")):
        checked(CHAIN_CELLS, CASES / "sta_cells.lib", step)


def test_a_step_without_a_when_group_fails_naming_cell_arc_and_step(tmp_path):
    step = without_group(CASES / "split_arcs.lib", tmp_path, "XNOR2xp5_ASAP7_75t_R", 'when : "(!B)";')
    assert step.read_text().count("when :") == 3
    with pytest.raises(PathsError, match=re.escape(f"{step}: XNOR2xp5_ASAP7_75t_R at 0p65 lacks arc A->Y "
                                                   '(negative_unate, when "(!B)") of nominal 0p70')):
        checked(XNOR2, CASES / "split_arcs.lib", step)


def test_a_group_that_nominal_lacks_fails_naming_it(tmp_path):
    nominal = without_group(CASES / "split_arcs.lib", tmp_path, "XNOR2xp5_ASAP7_75t_R", 'when : "(A)";')
    with pytest.raises(PathsError, match=re.escape(f"XNOR2xp5_ASAP7_75t_R at 0p65 has arc B->Y "
                                                   '(positive_unate, when "(A)") that nominal 0p70 lacks')):
        checked(XNOR2, nominal, CASES / "split_arcs.lib")


def test_a_group_whose_sense_differs_fails(tmp_path):
    step = tmp_path / "sense.lib"
    step.write_text((CASES / "sta_cells.lib").read_text().replace("negative_unate", "positive_unate", 1))
    with pytest.raises(PathsError, match=re.escape("INVx1_ASAP7_75t_R at 0p65 lacks arc A->Y (negative_unate)")):
        checked(CHAIN_CELLS, CASES / "sta_cells.lib", step)


def test_unchanged_steps_pass_and_an_unused_cell_is_not_compared(tmp_path):
    checked(CHAIN_CELLS, CASES / "sta_cells.lib", CASES / "sta_cells.lib")
    checked(XNOR2, CASES / "split_arcs.lib", CASES / "split_arcs.lib")
    step = without_group(CASES / "sta_cells.lib", tmp_path, "NAND2xp33_ASAP7_75t_R", 'related_pin : "A";')
    checked({"INVx1_ASAP7_75t_R": 1}, CASES / "sta_cells.lib", step)


def test_a_used_cell_missing_at_a_step_fails_naming_it():
    with pytest.raises(PathsError, match=r"mapped cells missing at 0p65: INVx1_ASAP7_75t_R, NAND2xp33_ASAP7_75t_R"):
        checked(CHAIN_CELLS, CASES / "sta_cells.lib", CASES / "split_arcs.lib")
    # nominal short of them, with the lower step listed first
    libraries = {0.65: CASES / "sta_cells.lib", 0.70: CASES / "split_arcs.lib"}
    groups = {v: run.timing_groups(path) for v, path in libraries.items()}
    with pytest.raises(PathsError, match=r"mapped cells missing at 0p70: INVx1_ASAP7_75t_R, NAND2xp33_ASAP7_75t_R"):
        run.check_groups(CHAIN_CELLS, groups, libraries, 0.70)


def test_a_garbled_or_missing_library_fails_naming_it(tmp_path):
    text = (CASES / "sta_cells.lib").read_text()
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text[:text.index("timing_sense")])
    with pytest.raises(PathsError, match=re.escape(str(garbled))):
        run.timing_groups(garbled)
    with pytest.raises(PathsError, match=re.escape(str(tmp_path / "none.lib"))):
        run.timing_groups(tmp_path / "none.lib")
    unrelated = tmp_path / "unrelated.lib"
    unrelated.write_text(text.replace('related_pin : "B";', ""))
    with pytest.raises(PathsError, match=re.escape(f"{unrelated}: line 140: timing (): a timing group without "
                                                   "its related_pin")):
        run.timing_groups(unrelated)


def test_every_step_is_checked_before_any_is_timed(tmp_path, monkeypatch):
    timed = []
    monkeypatch.setattr(run.timing, "time_step", lambda *args, **options: timed.append(args))
    step = without_group(CASES / "sta_cells.lib", tmp_path, "NAND2xp33_ASAP7_75t_R", 'related_pin : "A";')
    options = run.Options(design=str(CASES / "chain.v"), top="chain", vdd_drop=0.05)
    with pytest.raises(PathsError, match=r"NAND2xp33_ASAP7_75t_R at 0p65 lacks arc A->Y"):
        run.time_steps(options, [0.70, 0.65], {0.70: CASES / "sta_cells.lib", 0.65: step}, CASES / "chain.v",
                       tmp_path / "chain.spef", tmp_path / "run")
    assert not timed


# the report

def test_the_report_says_the_design_is_mapped_once_and_timed_at_every_step():
    stage = {"instance": "u1", "cell": "INVx1_ASAP7_75t_R", "arc": "A->Y", "edge": "rise->fall", "wire_ps": 0.1,
             "delay_ps": 10.0, "slew_ps": 12.0, "load_ff": 1.0}
    steps = [{"vdd": v, "input_slew_ps": 40.0, "worst": "y", "worst_delay_ps": d,
              "slowdown": {"ratio": d / 60.0, "percent": 100 * (d / 60.0 - 1)},
              "paths": [{"startpoint": "a", "endpoint": "y", "delay_ps": d, "stages": [stage]}]}
             for v, d in ((0.70, 60.0), (0.65, 66.0))]
    record = {"run_id": "paths-x", "command": "tracepi paths", "top": "chain", "flavour": "R", "corner": "TT",
              "thresholds": "kit", "libraries": [], "supplies": [0.70, 0.65], "excluded": [],
              "cells_used": {"INVx1_ASAP7_75t_R": 1}, "spef_nets": 5, "steps": steps}
    text = run.render(record)
    assert "mapped once by Yosys, onto the mapping library of the nominal step (0p70)" in text
    assert "timed by OpenSTA at every step with that step's library" in text
    assert "library of each step" not in text


# the command line

@pytest.fixture
def stubbed(monkeypatch):
    calls = []
    monkeypatch.setattr(run, "run_paths", lambda opts: calls.append(opts) or {
        "run_id": "r", "top": opts.top, "steps": [], "excluded": []})
    return calls


@pytest.mark.parametrize("option, value, ok", [("--vdd-drop", "-50m", False), ("--vdd-drop", "0", True),
                                                ("--paths", "0", False), ("--paths", "1", True)])
def test_paths_options_just_past_and_inside_their_limits(stubbed, option, value, ok, capsys):
    from tracepi import cli
    argv = ["paths", "--design", str(CASES / "ks8.v"), "--vdd-drop", "150m", option, value]
    assert cli.main(argv) == (0 if ok else 2)
    if ok:
        assert stubbed[-1].top == "ks8"
    else:
        assert option in capsys.readouterr().err


def test_a_missing_design_is_a_usage_error(stubbed, tmp_path, capsys):
    from tracepi import cli
    assert cli.main(["paths", "--design", str(tmp_path / "none.v"), "--vdd-drop", "150m"]) == 2
    assert "none.v" in capsys.readouterr().err and not stubbed
