"""The ngspice runner (architecture, section 7): every output line is chatter, a value, or a failure
of the point it falls in; a point without its marker has failed; a session that cannot run raises.

The parser is fed small outputs written here (their lines copied from our own ngspice 45 runs), then
real ngspice sessions on the tiny decks in tests/cases/.
"""
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from tracepi import kit, spice
from tracepi.spice import SpiceError

CASES = Path(__file__).parent / "cases"

# What ngspice 45 prints when a deck includes the kit's model cards (our own run of one kit NMOS).
KIT_CHATTER = """\
Note: No compatibility mode selected!

Circuit: * one kit nmos at its operating point

Warning: Model issue on line 99 :
  .model nmos_rvt bsimcmg_va type=1 version=107 bulkmod=1 igcmod=1 igbmod= ...
unrecognized parameter (version) - ignored
unrecognized parameter (coremod) - ignored
unrecognized parameter (capmod) - ignored
unrecognized parameter (nseg) - ignored

Warning: Model issue on line 355 :
  .model pmos_rvt bsimcmg_va type=-1 version=107 bulkmod=1 igcmod=1 igbmod ...
unrecognized parameter (version) - ignored
unrecognized parameter (coremod) - ignored
unrecognized parameter (capmod) - ignored
unrecognized parameter (nseg) - ignored
"""

POINT = """\
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

No. of Data Rows : 511
tcross              =  5.997525e-12
point = {k}
"""


def session(*blocks, end="ngspice-45 done\n"):
    return KIT_CHATTER + "".join(blocks) + end


def ok_point(k):
    return POINT.format(k=k)


def point_with(k, line):
    """A point's block with one extra line before its marker."""
    return POINT.format(k=k).replace(f"point = {k}", f"{line}\npoint = {k}")


# ---------------------------------------------------------------- parse_output on written outputs

def test_clean_session_with_kit_chatter_parses():
    points = spice.parse_output(session(ok_point(0), ok_point(1)), 2)
    assert [p.ok for p in points] == [True, True]
    assert points[0].values == {"tcross": 5.997525e-12}


def test_notes_of_a_transient_from_initial_conditions_are_chatter():
    # ngspice 45 prints these two lines, the second indented, for `tran ... uic`
    block = point_with(0, "Operating point simulation skipped by 'uic',\n  now using transient initial conditions.")
    assert spice.parse_output(session(block), 1)[0].ok


def test_unparsed_line_fails_its_point_and_names_it():
    out = session(ok_point(0), point_with(1, "something ngspice never says"), ok_point(2))
    points = spice.parse_output(out, 3)
    assert [p.ok for p in points] == [True, False, True]
    assert any("something ngspice never says" in e for e in points[1].errors)


@pytest.mark.parametrize("line", [
    " meas tran tnever when v(out)=2 rise=1 failed!",
    "Error: measure  tnever  when(WHEN) : out of interval",
])
def test_failed_meas_fails_its_point(line):
    points = spice.parse_output(session(ok_point(0), point_with(1, line), ok_point(2)), 3)
    assert [p.ok for p in points] == [True, False, True]
    assert any("tnever" in e for e in points[1].errors)


@pytest.mark.parametrize("line", [
    'doAnalyses: TRAN:  Timestep too small; time = 5e-12, timestep = 1.25e-25: trouble with node "out"',
    "tran simulation(s) aborted",
    "Warning: Dynamic gmin stepping failed",
])
def test_convergence_failure_fails_its_point(line):
    points = spice.parse_output(session(ok_point(0), point_with(1, line)), 2)
    assert [p.ok for p in points] == [True, False]
    assert any(line.strip() in e for e in points[1].errors)


# An operating point of FAx1_ASAP7_75t_R at FF, 0.77 V, 0 C (A=B=CI=1) as ngspice 45 prints it: both
# gmin steppings fail, source stepping completes, and the solution follows.
STEPPING = """\
Doing analysis at TEMP = 0.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Note: Source stepping completed
 Reference value :  0.00000e+00
No. of Data Rows : 1
v(con) = 1.997883909634e-08
v(sn) = 2.357005758580e-07
point = {k}
"""


def test_gmin_failed_then_source_stepping_completed_is_a_solution():
    points = spice.parse_output(session(ok_point(0), STEPPING.format(k=1)), 2)
    assert [p.ok for p in points] == [True, True], [p.errors for p in points]
    assert points[1].values == {"v(con)": 1.997883909634e-08, "v(sn)": 2.357005758580e-07}


def test_gmin_failed_then_source_stepping_failed_fails():
    out = STEPPING.format(k=1).replace("Note: Source stepping completed", "Warning: source stepping failed")
    points = spice.parse_output(session(ok_point(0), out), 2)
    assert [p.ok for p in points] == [True, False]
    assert any("source stepping failed" in e for e in points[1].errors)
    assert any("True gmin stepping failed" in e for e in points[1].errors)


def test_gmin_failed_without_a_solution_printed_fails():
    out = STEPPING.format(k=1).replace("No. of Data Rows : 1\nv(con) = 1.997883909634e-08\nv(sn) = 2.357005758580e-07\n", "")
    points = spice.parse_output(session(ok_point(0), out), 2)
    assert [p.ok for p in points] == [True, False]
    assert any("no solution was printed" in e for e in points[1].errors)


def test_source_stepping_completed_before_a_gmin_failure_does_not_rescue_it():
    out = STEPPING.format(k=1).replace("Note: Source stepping completed\n", "")
    out = out.replace("Note: Starting dynamic gmin stepping\n",
                      "Note: Source stepping completed\nNote: Starting dynamic gmin stepping\n")
    points = spice.parse_output(session(ok_point(0), out), 2)
    assert [p.ok for p in points] == [True, False]
    assert any("Dynamic gmin stepping failed" in e for e in points[1].errors)


def test_source_stepping_of_one_point_does_not_rescue_the_next():
    # point 0 completes its source stepping; point 1's gmin failure has none of its own
    rescued = STEPPING.format(k=0)
    failed = STEPPING.format(k=1).replace("Note: Source stepping completed\n", "")
    points = spice.parse_output(session(rescued, failed), 2)
    assert [p.ok for p in points] == [True, False]


# The operating point before a transient of FAx1_ASAP7_75t_R's SN arcs at FF, 0.77 V, 0 C: dynamic gmin
# stepping fails, true gmin stepping completes, and the transient's data rows follow.
TRAN_STEPPING = """\
Doing analysis at TEMP = 0.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
 Reference value :  0.00000e+00
No. of Data Rows : 293
point = {k}
"""


def test_dynamic_gmin_failed_then_true_gmin_completed_before_a_transient_is_a_solution():
    points = spice.parse_output(session(ok_point(0), TRAN_STEPPING.format(k=1)), 2)
    assert [p.ok for p in points] == [True, True], [p.errors for p in points]


def test_dynamic_gmin_failed_then_true_gmin_completed_without_data_rows_fails():
    out = TRAN_STEPPING.format(k=1).replace("No. of Data Rows : 293\n", "")
    points = spice.parse_output(session(ok_point(0), out), 2)
    assert [p.ok for p in points] == [True, False]
    assert any("no solution was printed" in e for e in points[1].errors)


def test_true_gmin_completed_does_not_rescue_a_later_true_gmin_failure():
    out = TRAN_STEPPING.format(k=1).replace("Note: True gmin stepping completed\n",
                                            "Note: True gmin stepping completed\nWarning: True gmin stepping failed\n")
    points = spice.parse_output(session(ok_point(0), out), 2)
    assert [p.ok for p in points] == [True, False]
    assert any("True gmin stepping failed" in e for e in points[1].errors)


# The operating point before a transient of XNOR2xp5_ASAP7_75t_R's B to Y arc at TT 0.20 V (A=1): a
# singular matrix inside dynamic gmin stepping, which then completes, and the transient's data rows.
SINGULAR_IN_STEPPING = """\
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
Note: Starting dynamic gmin stepping
Warning: singular matrix:  check nodes n.xdut.nm8#di and vdd#branch

Note: Dynamic gmin stepping completed

No. of Data Rows : 643
point = {k}
"""


def test_singular_matrix_inside_a_stepping_that_completes_is_a_solution():
    points = spice.parse_output(session(ok_point(0), SINGULAR_IN_STEPPING.format(k=1)), 2)
    assert [p.ok for p in points] == [True, True], [p.errors for p in points]


def test_singular_matrix_inside_a_stepping_that_fails_or_has_no_solution_fails():
    failed = SINGULAR_IN_STEPPING.format(k=1).replace("Note: Dynamic gmin stepping completed",
                                                      "Warning: Dynamic gmin stepping failed")
    unsolved = SINGULAR_IN_STEPPING.format(k=1).replace("No. of Data Rows : 643\n", "")
    for out in (failed, unsolved):
        points = spice.parse_output(session(ok_point(0), out), 2)
        assert [p.ok for p in points] == [True, False]
        assert any("singular matrix" in e for e in points[1].errors)


def test_singular_matrix_outside_a_stepping_fails():
    out = SINGULAR_IN_STEPPING.format(k=1).replace("Note: Starting dynamic gmin stepping\n", "")
    out = out.replace("Note: Dynamic gmin stepping completed\n", "")
    points = spice.parse_output(session(ok_point(0), out), 2)
    assert [p.ok for p in points] == [True, False]
    assert any("singular matrix" in e for e in points[1].errors)


# The operating point before a transient of AOI22xp5_ASAP7_75t_R's B1 to Y arc at TT 0.30 V (A1=A2=0,
# B2=1), as ngspice 45 printed it: a singular matrix in the direct iteration, before the ladder starts;
# both gmin steppings fail, source stepping completes, and the transient's data rows follow.
SINGULAR_BEFORE_LADDER = """\
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
 Reference value :  4.05040e-10\rWarning: singular matrix:  check nodes xdut.n_m7_g and vdd#branch

Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Note: Source stepping completed

No. of Data Rows : 652
point = {k}
"""


def test_singular_matrix_before_a_ladder_that_completes_is_a_solution():
    points = spice.parse_output(session(ok_point(0), SINGULAR_BEFORE_LADDER.format(k=1)), 2)
    assert [p.ok for p in points] == [True, True], [p.errors for p in points]


def test_singular_matrix_before_a_ladder_that_fails_or_has_no_solution_fails():
    failed = SINGULAR_BEFORE_LADDER.format(k=1).replace("Note: Starting source stepping\nNote: Source stepping "
                                                        "completed\n", "")
    unsolved = SINGULAR_BEFORE_LADDER.format(k=1).replace("No. of Data Rows : 652\n", "")
    for out in (failed, unsolved):
        points = spice.parse_output(session(ok_point(0), out), 2)
        assert [p.ok for p in points] == [True, False]
        assert any("singular matrix" in e for e in points[1].errors)


def test_missing_last_marker_fails_that_point():
    # the session stopped during point 2: its output has no marker
    out = session(ok_point(0), ok_point(1), POINT.replace("point = {k}\n", ""), end="")
    points = spice.parse_output(out, 3)
    assert [p.ok for p in points] == [True, True, False]
    assert any("no output" in e for e in points[2].errors)


def test_missing_middle_marker_fails_that_point():
    out = session(ok_point(0), POINT.replace("point = {k}\n", ""), ok_point(2))
    points = spice.parse_output(out, 3)
    assert not points[1].ok and any("no output" in e for e in points[1].errors)
    assert points[0].ok


def test_duplicate_or_out_of_range_marker_fails():
    points = spice.parse_output(session(ok_point(0), ok_point(0), ok_point(1)), 2)
    assert not all(p.ok for p in points)
    points = spice.parse_output(session(ok_point(0), ok_point(5)), 1)
    assert not points[0].ok and any("point = 5" in e for e in points[0].errors)


def test_error_after_last_marker_fails_last_point():
    points = spice.parse_output(session(ok_point(0), ok_point(1), end="Error: no such vector\n"), 2)
    assert [p.ok for p in points] == [True, False]


# ---------------------------------------------------------------- real ngspice sessions

@pytest.fixture
def run_dir(tmp_path):
    (tmp_path / ".spiceinit").write_text(kit.spiceinit_text())
    return tmp_path


def test_real_failed_meas_fails_only_its_point(run_dir):
    points, log = spice.run(run_dir, (CASES / "rc_meas.sp").read_text(), 3, "rc_meas")
    assert [p.ok for p in points] == [True, False, True], log
    assert any("tnever" in e for e in points[1].errors)
    # worked out: a 0..1 V ramp over 10 ps (0.1 V/ps) into R C = 1 ps; while the ramp lasts,
    # v(out) = 0.1 V/ps * (t - tau (1 - exp(-t/tau))) = 0.5 V at t = 5 ps + tau (1 - e^-6) = 5.9975 ps
    for k in (0, 2):
        assert points[k].values["tcross"] == pytest.approx(5.9975e-12, rel=1e-3, abs=0)


def test_real_non_convergence_fails_only_its_point(run_dir):
    # ngspice writes "Timestep too small" on stderr and the values on stdout: the failure must
    # still land between the markers of the point that caused it
    points, log = spice.run(run_dir, (CASES / "ring_nonconv.sp").read_text(), 3, "ring")
    assert "Timestep too small" in log
    assert [p.ok for p in points] == [True, False, True], [p.errors for p in points]
    assert any("Timestep too small" in e for e in points[1].errors)


def test_real_kit_model_chatter_is_accepted(run_dir):
    deck = spice.fill((CASES / "kit_nmos_op.sp").read_text(), {"models": kit.model_path("TT")})
    points, log = spice.run(run_dir, deck, 1, "kit_nmos")
    assert "Model issue" in log and "unrecognized parameter" in log
    assert points[0].ok, points[0].errors
    assert points[0].values["v(d)"] == pytest.approx(0.7, rel=1e-6, abs=0)


@pytest.mark.parametrize("tools", [(), ("stdbuf",)], ids=["empty", "all-but-ngspice"])
def test_no_ngspice_on_path_raises(run_dir, tmp_path_factory, monkeypatch, tools):
    # an empty PATH, then one that holds every other tool the runner may call (stdbuf) but no ngspice
    bare = tmp_path_factory.mktemp("bin")
    for tool in tools:
        found = spice.shutil.which(tool)
        assert found, f"{tool} is not on PATH"
        os.symlink(found, bare / tool)
    monkeypatch.setenv("PATH", str(bare))
    spice.ngspice_version.cache_clear()
    try:
        with pytest.raises(SpiceError, match="ngspice" if tools else None):
            spice.run(run_dir, (CASES / "rc_one.sp").read_text(), 1, "rc_one")
        with pytest.raises(SpiceError, match="ngspice"):
            spice.ngspice_version()
    finally:
        spice.ngspice_version.cache_clear()


def test_run_folder_without_spiceinit_raises(tmp_path):
    with pytest.raises(SpiceError, match=r"\.spiceinit"):
        spice.run(tmp_path, (CASES / "rc_one.sp").read_text(), 1, "rc_one")


def test_real_clean_run(run_dir):
    points, _ = spice.run(run_dir, (CASES / "rc_one.sp").read_text(), 1, "rc_one")
    # 0.7 V over two equal resistors
    assert points[0].ok and points[0].values["v(mid)"] == pytest.approx(0.35, rel=1e-9, abs=0)


def _children(pid: int) -> list[int]:
    """The processes whose parent is pid."""
    found = []
    for stat in Path("/proc").glob("[0-9]*/stat"):
        try:
            fields = stat.read_text().rsplit(")", 1)[1].split()
        except (FileNotFoundError, ProcessLookupError, IndexError):
            continue
        if int(fields[1]) == pid:
            found.append(int(stat.parent.name))
    return found


def _name(pid: int) -> str:
    try:
        return (Path("/proc") / str(pid) / "comm").read_text().strip()
    except (FileNotFoundError, ProcessLookupError):
        return ""


def _running(pid: int) -> bool:
    """Whether pid is a live process (a zombie has died and only waits to be reaped)."""
    try:
        return (Path("/proc") / str(pid) / "stat").read_text().rsplit(")", 1)[1].split()[0] != "Z"
    except (FileNotFoundError, ProcessLookupError):
        return False


def test_ngspice_dies_when_its_worker_is_killed(run_dir):
    # A worker process runs a long transient through spice.run and is killed with SIGKILL, as a pool
    # worker can be: its ngspice must not keep running.
    script = ("import sys\nfrom pathlib import Path\nfrom tracepi import spice\n"
              "spice.run(Path(sys.argv[1]), Path(sys.argv[2]).read_text(), 1, 'long')\n")
    worker = subprocess.Popen([sys.executable, "-c", script, str(run_dir), str(CASES / "long_tran.sp")])
    ngspice = None
    try:
        for _ in range(1000):
            ngspice = next((c for c in _children(worker.pid) if _name(c) == "ngspice"), None)
            if ngspice or worker.poll() is not None:
                break
            time.sleep(0.01)
        assert ngspice, "the worker never started ngspice"
        time.sleep(0.2)
        assert _running(ngspice), "ngspice ended before its worker was killed: the deck is too short"
        os.kill(worker.pid, signal.SIGKILL)
        worker.wait(timeout=60)
        for _ in range(1000):
            if not _running(ngspice):
                break
            time.sleep(0.01)
        assert not _running(ngspice), "ngspice outlived its killed worker"
    finally:
        if worker.poll() is None:
            worker.kill()
            worker.wait(timeout=60)
        if ngspice and _running(ngspice):
            os.kill(ngspice, signal.SIGKILL)


# ---------------------------------------------------------------- fill

def test_fill_missing_placeholder_raises_naming_it():
    with pytest.raises(SpiceError, match="cload"):
        spice.fill("VDD vdd 0 {vdd}\nCLOAD out 0 {cload}\n", {"vdd": 0.7})


def test_fill_replaces_every_placeholder():
    assert spice.fill("{a} {b} {a}", {"a": 1, "b": "x"}) == "1 x 1"
