"""`tracepi paths`: a path never times an arc the step's library lacks, and no endpoint drops out (DR4)."""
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


def test_library_arcs_and_driver_slews_of_a_written_library(tmp_path):
    arcs = run.library_arcs(CASES / "sta_cells.lib")
    assert ("A", "Y") in arcs["INVx1_ASAP7_75t_R"] and ("B", "Y") in arcs["NAND2xp33_ASAP7_75t_R"]
    library = tmp_path / "driver.lib"
    library.write_text('library (x) {\n  lu_table_template (tracepi_driver_template) {\n'
                       '    variable_1 : input_net_transition;\n    index_1 ("5, 10, 20, 40, 80");\n  }\n}\n')
    assert run.driver_slews(library)[run.REFERENCE_SLEW] == 40.0
    with pytest.raises(PathsError, match="no tracepi_driver_template"):
        run.driver_slews(CASES / "sta_cells.lib")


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
