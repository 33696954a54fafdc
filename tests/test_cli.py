"""The command line as a new user meets it: usage errors, help, the minvdd default, and Ctrl-C."""
import os
import re
import signal
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import pytest
from conftest import process_stats

from tracepi import cli, kit, minvdd, sweep

ROOT = Path(__file__).resolve().parents[1]
TRACEPI = ROOT / ".venv" / "bin" / "tracepi"
HANG_SECONDS = 300     # fails a hung test; no result depends on it
POLLS = 100            # polls of 0.05 s for the sweep's processes to go
PROGRESS = re.compile(r"^\s+.+: \d+ of \d+ points$")


@pytest.fixture
def sweeps(monkeypatch):
    """Stubs the sweep: records its options, runs nothing."""
    calls = []

    def run_sweep(opts):
        calls.append(opts)
        return sweep.Outcome()
    monkeypatch.setattr(sweep, "run_sweep", run_sweep)
    monkeypatch.setattr(sweep, "summary", lambda outcome: "stub summary")
    return calls


def sweep_args(cells, **options):
    values = {"flavour": "R", "corner": "TT", "cells": cells, "vdd-step": "50m"}
    values.update(options)
    argv = ["sweep"]
    for name, value in values.items():
        if value is not None:
            argv += [f"--{name}", value]
    return argv


def usage_error(capsys, argv) -> str:
    assert cli.main(argv) == 2
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("tracepi: "), lines
    return lines[0]


# usage errors, each just past its limit

@pytest.mark.parametrize("option, value, says", [
    ("jobs", "0", "at least 1 worker"),
    ("jobs", "-1", "at least 1 worker"),
    ("jobs", "two", "whole number of workers"),
    ("jobs", "1.5", "whole number of workers"),
    ("vdd-min", "0", "above 0 V"),
    ("vdd-min", "-0.1", "above 0 V"),
    ("vdd-min", "0.701", "above TT's nominal supply"),
    ("vdd-min", "0.45x", "SI suffix"),
    ("vdd-min", "0.4505", "whole number of millivolts"),
    ("vdd-step", "0", "above 0 V"),
    ("vdd-step", "-50m", "above 0 V"),
    ("vdd-step", "fifty", "SI suffix"),
    ("thresholds", "0-80", "0 < lower < upper < 100"),
    ("thresholds", "40-100", "0 < lower < upper < 100"),
    ("thresholds", "80-40", "0 < lower < upper < 100"),
    ("thresholds", "40-40", "0 < lower < upper < 100"),
    ("thresholds", "40_80", "LOWER-UPPER"),
    ("thresholds", "", "LOWER-UPPER"),
    ("flavour", "X", "unknown flavour 'X'"),
    ("flavour", "R,", "unknown flavour ''"),
    ("flavour", "R,R", "names a flavour twice"),
    ("corner", "nokit", "invalid choice: 'nokit'"),
    ("corner", "tt", "invalid choice: 'tt'"),
])
def test_sweep_usage_error(capsys, sweeps, cells, option, value, says):
    line = usage_error(capsys, sweep_args(cells, **{option: value}))
    assert f"--{option}" in line and says in line
    assert sweeps == []


@pytest.mark.parametrize("option, value, field, parsed", [
    ("jobs", "1", "workers", 1),
    ("vdd-min", "0.001", "vdd_min", 0.001),
    ("vdd-min", "0.700", "vdd_min", 0.70),
    ("vdd-min", "450m", "vdd_min", 0.45),
    ("vdd-step", "0.001", "vdd_step", 0.001),
    ("vdd-step", "600m", "vdd_step", 0.6),
    ("thresholds", "1-80", "thresholds", (1, 80)),
    ("thresholds", "40-99", "thresholds", (40, 99)),
    ("thresholds", "40-41", "thresholds", (40, 41)),
    ("thresholds", "kit", "thresholds", None),
    ("flavour", "R,L,SL", "flavours", ["R", "L", "SL"]),
    ("flavour", "SL", "flavours", ["SL"]),
    ("corner", "SS", "corner", "SS"),
])
def test_sweep_option_just_inside_its_limit(sweeps, cells, option, value, field, parsed):
    assert cli.main(sweep_args(cells, **{option: value})) == 0
    (opts,) = sweeps
    if isinstance(parsed, float):
        assert getattr(opts, field) == pytest.approx(parsed, rel=1e-12)
    else:
        assert getattr(opts, field) == parsed


def test_sweep_defaults(sweeps, cells):
    assert cli.main(sweep_args(cells)) == 0
    (opts,) = sweeps
    assert (opts.cells, opts.vdd_min, opts.thresholds, opts.workers, opts.build) == \
        (["BUFx4"], None, None, os.cpu_count(), "build")
    assert opts.command == f"tracepi sweep --flavour R --corner TT --cells {cells} --vdd-step 50m"


@pytest.mark.parametrize("contents, says", [
    (None, "cell list not found"),
    ("# nothing but a comment\n", "lists no cell"),
    ("BUFx4\nAOI22xp5 extra\n", "not a cell base name"),
])
def test_sweep_bad_cells_file(capsys, sweeps, tmp_path, contents, says):
    path = tmp_path / "cells.txt"
    if contents is not None:
        path.write_text(contents)
    line = usage_error(capsys, sweep_args(str(path)))
    assert "--cells" in line and says in line
    assert sweeps == []


@pytest.mark.parametrize("argv, says", [
    ([], "required: COMMAND"),
    (["nokit"], "invalid choice: 'nokit'"),
    (["sweep", "--flavour", "R"], "required: --corner, --cells, --vdd-step"),
    (["minvdd"], "required: --flavour"),
    (["minvdd", "--flavour", "R", "--jobs", "0"], "at least 1 worker"),
    (["minvdd", "--flavour", "R", "--vdd-step", "0"], "above 0 V"),
    (["minvdd", "--flavour", "R,L"], "invalid choice: 'R,L'"),
    (["minvdd", "--flavour", "R", "--corner", "nokit"], "invalid choice: 'nokit'"),
    (["minvdd", "--flavour", "R", "--cells", "no_such_file.txt"], "cell list not found"),
    (["merge", "--jobs", "2"], "unrecognized arguments: --jobs 2"),
])
def test_other_usage_errors(capsys, argv, says):
    assert says in usage_error(capsys, argv)


# the chain

@pytest.fixture
def chains(monkeypatch):
    """Stubs the chain experiment: records its options, runs nothing."""
    from tracepi import chain
    calls = []

    def run_chain(opts):
        calls.append(opts)
        return {"failures": []}
    monkeypatch.setattr(chain, "run_chain", run_chain)
    monkeypatch.setattr(chain, "summary", lambda record: "stub summary")
    return calls


def chain_args(**options):
    values = {"cell": "NAND3xp33", "stages": "3", "build": None}
    values.update(options)
    argv = ["chain"]
    for name, value in values.items():
        if value is not None:
            argv += [f"--{name}", value]
    return argv


@pytest.mark.parametrize("option, value, says", [
    ("cell", "nokit", "unknown cell 'nokit'"),
    ("cell", "NAND3xp33_ASAP7_75t_R", "unknown cell"),
    ("stages", "0", "at least 1 stage, not 0"),
    ("stages", "-1", "at least 1 stage"),
    ("stages", "three", "whole number of stages"),
    ("thresholds", "kit,40-80,kit", "names a threshold set twice"),
    ("thresholds", "40-80,", "LOWER-UPPER"),
    ("thresholds", "80-40", "0 < lower < upper < 100"),
    ("driver", "ramp,step", "unknown driver model 'step'"),
    ("driver", "ramp,ramp", "names a driver model twice"),
    ("vdd-min", "0.701", "above TT's nominal supply"),
    ("vdd-min", "0", "above 0 V"),
    ("vdd-step", "0", "above 0 V"),
    ("jobs", "0", "at least 1 worker"),
    ("flavour", "X", "invalid choice: 'X'"),
])
def test_chain_usage_error(capsys, chains, option, value, says):
    line = usage_error(capsys, chain_args(**{option: value}))
    assert f"--{option}" in line and says in line
    assert chains == []


def test_chain_needs_its_cell_and_stages(capsys, chains):
    assert "required: --cell, --stages" in usage_error(capsys, ["chain"])


def test_chain_options_and_defaults(chains):
    assert cli.main(chain_args(stages="1", thresholds="kit,40-80", driver="inverter", **{"vdd-min": "0.700"})) == 0
    (opts,) = chains
    assert (opts.cell, opts.stages, opts.thresholds, opts.drivers, opts.vdd_min) == \
        ("NAND3xp33", 1, [None, (40, 80)], ["inverter"], 0.7)
    chains.clear()
    assert cli.main(chain_args()) == 0
    (opts,) = chains
    assert (opts.flavour, opts.corner, opts.vdd_step, opts.vdd_min, opts.workers, opts.build, opts.report) == \
        ("R", "TT", 0.05, None, os.cpu_count(), "build", None)
    assert opts.thresholds == [None, (30, 70), (40, 80), (50, 90), (40, 90), (45, 95)]
    assert opts.drivers == ["ramp", "inverter"]


# help

def subcommands():
    parser = cli.parser()
    (action,) = [a for a in parser._actions if a.dest == "cmd"]
    return action.choices


@pytest.mark.parametrize("command", ["sweep", "minvdd", "merge", "paths", "chain"])
def test_every_option_has_help_with_its_default(command):
    options = [a for a in subcommands()[command]._actions if a.dest != "help"]
    assert options
    for action in options:
        assert action.help, f"{command} {action.option_strings} has no help"
        expected = "(required)" if action.required else "(default: "
        assert expected in action.help, f"{command} {action.option_strings}: {action.help!r}"


def test_vdd_min_help_says_each_cell_goes_down_to_its_floor():
    (action,) = [a for a in subcommands()["sweep"]._actions if a.dest == "vdd_min"]
    assert "nominal only" not in action.help
    assert "stops working" in action.help


def test_help_exits_0(capsys):
    with pytest.raises(SystemExit) as exit:
        cli.main(["sweep", "--help"])
    assert exit.value.code == 0
    assert "--vdd-min" in capsys.readouterr().out


def test_help_names_the_kit_and_platform_folders_and_gives_an_example(capsys, monkeypatch):
    monkeypatch.chdir(ROOT)     # the example names the repository's cell list
    with pytest.raises(SystemExit) as exit:
        cli.main(["--help"])
    assert exit.value.code == 0
    text = capsys.readouterr().out
    assert "$PDK_ROOT" in text and "$FLOW_HOME" in text
    example = [line.strip() for line in text.splitlines() if line.strip().startswith("tracepi sweep ")]
    assert example, text
    options = cli.parser().parse_args(example[0].split()[1:])
    assert (options.cmd, options.flavour, options.corner) == ("sweep", ["R"], "TT")


def test_paths_help_says_which_sweep_it_needs_and_that_the_design_is_mapped_once(capsys):
    with pytest.raises(SystemExit):
        cli.main(["paths", "--help"])
    text = " ".join(capsys.readouterr().out.split())
    assert "mapped once, by Yosys onto the library of the nominal step" in text
    assert "that same netlist is placed by OpenROAD with wire RC and timed by OpenSTA at every step" in text
    assert "a sweep of the mapping cells (cells/mapping.txt) into the --build folder at each step" in text
    command = "tracepi sweep --build build/mapping --flavour R --corner TT --cells cells/mapping.txt"
    assert command in text


@pytest.mark.parametrize("extra, ngspice, jobs", [([], True, os.cpu_count() or 1), (["--no-ngspice", "--jobs", "3"], False, 3)])
def test_paths_rebuilds_the_worst_paths_in_ngspice_unless_told_not_to(monkeypatch, extra, ngspice, jobs):
    from tracepi.paths import run
    seen = []

    def run_paths(opts):
        seen.append(opts)
        return {"run_id": "paths-made", "top": "ks8", "steps": [], "excluded": []}
    monkeypatch.setattr(run, "run_paths", run_paths)
    monkeypatch.setattr(run, "summary", lambda record: "stub summary")
    assert cli.main(["paths", "--design", str(ROOT / "tests" / "cases" / "ks8.v"), "--vdd-drop", "150m"] + extra) == 0
    assert (seen[0].ngspice, seen[0].jobs) == (ngspice, jobs)


# the minvdd default cell list

def test_packaged_study_cells_equal_the_repository_list():
    assert Path(cli.STUDY_CELLS).read_bytes() == (ROOT / "cells" / "scaling.txt").read_bytes()


def test_packaged_cells_are_declared_package_data():
    config = tomllib.loads((ROOT / "pyproject.toml").read_text())
    assert "cells/*.txt" in config["tool"]["setuptools"]["package-data"]["tracepi"]


def test_minvdd_default_cells_from_another_folder(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(minvdd, "main", lambda a: calls.append(a) or 0)
    monkeypatch.chdir(tmp_path)
    assert cli.main(["minvdd", "--flavour", "SL"]) == 0
    (a,) = calls
    assert kit.read_cell_list(a.cells) == ["MAJIxp5", "AOI22xp5", "OAI21xp33", "XNOR2xp5", "FAx1", "BUFx4"]
    assert (a.flavour, a.corner, a.vdd_step, a.jobs, a.build) == ("SL", "TT", 0.05, os.cpu_count(), "build")


# Ctrl-C

def test_interrupt_says_what_was_kept_and_returns_130(capsys, monkeypatch, tmp_path, cells):
    for name in ("ab/" + "a" * 64, "ab/" + "b" * 64, "cd/" + "c" * 64):
        entry = tmp_path / "cache" / f"{name}.json"
        entry.parent.mkdir(parents=True, exist_ok=True)
        entry.write_text("{}")

    def interrupted(opts):
        raise KeyboardInterrupt
    monkeypatch.setattr(sweep, "run_sweep", interrupted)
    assert cli.main(sweep_args(cells, build=str(tmp_path))) == 130
    (line,) = capsys.readouterr().err.splitlines()
    assert line.startswith("tracepi: interrupted")
    assert "nothing was published" in line and "holds 3 entries" in line


@pytest.mark.parametrize("entries, says", [(0, "holds 0 entries"), (1, "holds 1 entry,")])
def test_interrupt_counts_few_entries(capsys, monkeypatch, tmp_path, cells, entries, says):
    build = tmp_path / "fresh"
    for n in range(entries):
        entry = build / "cache" / "ab" / f"{n:064x}.json"
        entry.parent.mkdir(parents=True, exist_ok=True)
        entry.write_text("{}")
    (build / "cache").mkdir(parents=True, exist_ok=True)
    (build / "cache" / f".{0:064x}.half.tmp").write_text("")

    def interrupted(opts):
        raise KeyboardInterrupt
    monkeypatch.setattr(sweep, "run_sweep", interrupted)
    assert cli.main(sweep_args(cells, build=str(build))) == 130
    assert says in capsys.readouterr().err


def _session_members(session: int) -> set:
    return {pid for pid, fields in process_stats() if int(fields[3]) == session and fields[0] not in ("Z", "X")}


def _working_in(folder: Path) -> set:
    """Processes whose working folder lies under `folder`: ngspice runs in a session of its own, in its
    worker's run folder."""
    found = set()
    for pid, fields in process_stats():
        try:
            cwd = Path(os.readlink(f"/proc/{pid}/cwd"))
        except OSError:
            continue
        if fields[0] not in ("Z", "X") and cwd.is_relative_to(folder):
            found.add(pid)
    return found


def test_ctrl_c_on_a_running_sweep(tmp_path, cells, hang_guard):
    # SIGINT goes to the whole process group, as a terminal's Ctrl-C does
    argv = [str(TRACEPI), "sweep", "--flavour", "R", "--corner", "TT", "--cells", cells, "--vdd-step", "50m",
            "--vdd-min", "0.70", "--jobs", "2", "--build", str(tmp_path / "build")]
    # A shell without job control starts a background command with SIGINT ignored, and Python then
    # never raises KeyboardInterrupt; the sweep here starts as a terminal's foreground command does.
    process = subprocess.Popen(argv, cwd=tmp_path, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               start_new_session=True,
                               preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    try:
        seen = []
        for line in process.stderr:
            seen.append(line)
            if PROGRESS.match(line.rstrip("\n")):
                break
        assert seen and PROGRESS.match(seen[-1].rstrip("\n")), f"no progress line on stderr: {seen}"
        os.killpg(process.pid, signal.SIGINT)
        status = process.wait(timeout=5)
        rest = process.stderr.read()
        assert status == 130, f"status {status}, stderr: {''.join(seen) + rest}"
        assert re.search(r"^tracepi: interrupted; nothing was published; .* holds \d+ (entry|entries), kept", rest, re.M), rest
        assert "Traceback" not in rest
        assert not list((tmp_path / "build").glob("lib/manifests/*")), "an interrupted sweep published"
        for _ in range(POLLS):
            left = _session_members(process.pid) | _working_in(tmp_path / "build")
            if not left:
                break
            time.sleep(0.05)
        assert not left, f"a worker or ngspice outlived the interrupted sweep: {left}"
        assert not list((tmp_path / "build" / "run").glob("w*")), "a worker's run folder outlived the sweep"
    finally:
        if process.poll() is None:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
