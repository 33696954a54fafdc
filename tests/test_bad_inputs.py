"""Bad inputs as a new user gives them: each fails in one line naming what is wrong, before any work starts."""
from pathlib import Path

import pytest

from tracepi import cli, minvdd, sweep
from tracepi.paths import mapping, run

CASES = Path(__file__).resolve().parent / "cases"
LIBRARY = CASES / "mapping_cells.lib"


@pytest.fixture
def started(monkeypatch):
    """Stubs the sweep, minvdd and paths: records what was started, runs nothing."""
    calls = []
    monkeypatch.setattr(sweep, "run_sweep", lambda opts: calls.append(opts) or sweep.Outcome())
    monkeypatch.setattr(sweep, "summary", lambda outcome: "stub summary")
    monkeypatch.setattr(minvdd, "main", lambda a: calls.append(a) or 0)
    monkeypatch.setattr(run, "run_paths", lambda opts: calls.append(opts) or {
        "run_id": "r", "top": opts.top, "steps": [], "excluded": []})
    monkeypatch.setattr(run, "summary", lambda record: "stub summary")
    return calls


def one_line(capsys) -> str:
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("tracepi: "), lines
    return lines[0]


def sweep_argv(cells, build):
    return ["sweep", "--flavour", "R", "--corner", "TT", "--cells", cells, "--vdd-step", "50m", "--build", build]


# the build folder

def test_a_build_folder_under_a_file_is_a_usage_error(tmp_path, cells, started, capsys):
    plain = tmp_path / "plain.txt"
    plain.write_text("a file\n")
    build = plain / "build"
    assert cli.main(sweep_argv(cells, str(build))) == 2
    line = one_line(capsys)
    assert str(build) in line and f"{plain} is not a folder" in line
    assert not started


@pytest.mark.parametrize("build", ["/proc", "/proc/tracepi_build", "/proc/self/tracepi_build"])
def test_a_build_folder_under_proc_is_a_usage_error(cells, started, capsys, build):
    assert cli.main(sweep_argv(cells, build)) == 2
    assert build in one_line(capsys)
    assert not started


def test_a_build_folder_that_is_a_file_is_a_usage_error(tmp_path, cells, started, capsys):
    plain = tmp_path / "plain.txt"
    plain.write_text("a file\n")
    assert cli.main(sweep_argv(cells, str(plain))) == 2
    assert f"{plain} is not a folder" in one_line(capsys)
    assert not started


def test_a_new_build_folder_under_a_folder_is_made(tmp_path, cells, started):
    build = tmp_path / "new" / "build"
    assert cli.main(sweep_argv(cells, str(build))) == 0
    assert build.is_dir() and len(started) == 1


def test_minvdd_checks_its_build_folder_too(tmp_path, started, capsys):
    plain = tmp_path / "plain.txt"
    plain.write_text("a file\n")
    assert cli.main(["minvdd", "--flavour", "R", "--build", str(plain / "build")]) == 2
    assert f"{plain} is not a folder" in one_line(capsys)
    assert not started


# the supply drop of paths

@pytest.mark.parametrize("drop, ok", [("0.9", False), ("700m", False), ("699m", True), ("650m", True)])
def test_a_drop_that_reaches_0_V_is_refused(started, capsys, drop, ok):
    # TT's nominal supply is 0.7 V: a drop of 0.7 V reaches 0 V, one of 0.699 V leaves 1 mV
    argv = ["paths", "--design", str(CASES / "ks8.v"), "--vdd-drop", drop, "--vdd-step", "50m"]
    assert cli.main(argv) == (0 if ok else 2)
    if ok:
        assert len(started) == 1
    else:
        line = one_line(capsys)
        assert "--vdd-drop" in line and "reaches 0 V" in line and "0.7 V" in line
        assert not started


# designs that paths does not time

@pytest.mark.parametrize("design, says", [
    ("flop", r"design flop cannot be timed by paths, which times combinational logic only: it holds flip-flop q "
             r"\(always @\(posedge clk\)\)"),
    ("constant_output", r"design constant_output cannot be timed by paths: output z is a constant \(1'h0\)$"),
    ("one_gate", r"design one_gate cannot be timed by paths: it holds a single gate \(NAND2xp33_ASAP7_75t_R\), "
                 r"where OpenROAD needs two or more to place a design"),
    ("no_gate", r"design no_gate cannot be timed by paths: it holds no gate, where OpenROAD needs two or more"),
])
def test_a_design_paths_does_not_time_fails_naming_what_it_holds(tmp_path, design, says):
    source = CASES / f"{design}.v"
    with pytest.raises(mapping.PathsError, match=says) as failure:
        mapping.map_design(source, design, LIBRARY, tmp_path / "map")
    assert str(failure.value).startswith(f"{source}: ")


def test_a_design_of_two_gates_maps(tmp_path):
    mapped = mapping.map_design(CASES / "two_gates.v", "two_gates", LIBRARY, tmp_path / "map")
    assert sum(mapping.cells_used(mapped).values()) == 2


@pytest.mark.parametrize("text, says", [
    ("  reg [1:0] r;\n  always @(negedge clk)\n    r <= {a, b};\n", r"flip-flop r \(always @\(negedge clk\)\)"),
    ("  reg q;\n  always @*\n    if (a) q = b;\n", r"latch q \(always @\*\)"),
    ("  assign w[1] = 1'h1;\n", r"output w\[1\] is a constant \(1'h1\)"),
    ("  assign {w[1], w[0]} = {1'h0, a};\n", r"output \{w\[1\], w\[0\]\} is in part a constant \(\{1'h0, a\}\)"),
    ("  assign w[1] = 1'hx;\n", r"output w\[1\] is undriven \(1'hx\)"),
])
def test_each_construct_of_a_mapped_netlist_is_named(tmp_path, text, says):
    netlist = tmp_path / "netlist.v"
    netlist.write_text("module m(a, b, clk, w);\n  input a;\n  input b;\n  input clk;\n  output [1:0] w;\n"
                       "  NAND2xp33_ASAP7_75t_R _1_ (\n    .A(a),\n    .B(b),\n    .Y(w[0])\n  );\n"
                       "  INVx1_ASAP7_75t_R _2_ (\n    .A(w[0]),\n    .Y(w[1])\n  );\n" + text + "endmodule\n")
    with pytest.raises(mapping.PathsError, match=says):
        mapping.check_timeable(netlist, Path("m.v"), "m")


def test_a_netlist_of_two_gates_and_no_constant_output_passes(tmp_path):
    # an internal net that nothing reads tied to x, as Yosys leaves ks8's p1[1], and names that start with reg
    netlist = tmp_path / "netlist.v"
    netlist.write_text("module m(a, b, y);\n  input a;\n  input b;\n  output y;\n  wire n;\n  wire [1:0] p;\n"
                       "  NAND2xp33_ASAP7_75t_R _1_ (\n    .A(a),\n    .B(b),\n    .Y(n)\n  );\n"
                       "  INVx1_ASAP7_75t_R reg_2 (\n    .A(n),\n    .Y(y)\n  );\n  assign p[1] = 1'hx;\n"
                       "  wire reg_x;\n"
                       "endmodule\n")
    mapping.check_timeable(netlist, Path("m.v"), "m")


# Ctrl-C

def test_paths_interrupted_speaks_of_paths_not_of_the_cache(tmp_path, monkeypatch, capsys):
    def interrupted(opts):
        raise KeyboardInterrupt
    monkeypatch.setattr(run, "run_paths", interrupted)
    argv = ["paths", "--design", str(CASES / "ks8.v"), "--vdd-drop", "150m", "--build", str(tmp_path)]
    assert cli.main(argv) == cli.INTERRUPTED
    line = one_line(capsys)
    assert line.startswith("tracepi: paths interrupted") and str(tmp_path / "paths") in line
    assert "cache" not in line and "published" not in line
