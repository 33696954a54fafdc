"""The hang watchdog of external tools: a tool past it fails naming itself and its log, and leaves no process."""
import os
import signal
import subprocess
import threading
import time
from pathlib import Path

import pytest
from conftest import process_stats

from tracepi import cache, jobs, kit, spice, tool
from tracepi.paths import mapping, timing

CASES = Path(__file__).resolve().parent / "cases"
STANDIN = CASES / "hang_tool.sh"
WATCHDOG = 2           # seconds of the stand-in's watchdog: it sleeps 300
POLLS = 200            # polls of 0.05 s for a killed process to go
HANG_SECONDS = 120     # fails a hung test; no result depends on it


@pytest.fixture
def standin(tmp_path, monkeypatch):
    """Puts the hanging stand-in on PATH under a tool's name; gives the file its ids are written to."""
    pids = tmp_path / "standin.pids"
    folder = tmp_path / "bin"
    folder.mkdir()
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("HANG_TOOL_PIDS", str(pids))

    def install(name: str) -> Path:
        os.symlink(STANDIN, folder / name)
        return pids
    yield install
    for pid in _ids(pids):
        if _running(pid):
            os.kill(pid, signal.SIGKILL)


def _ids(pids: Path) -> list[int]:
    return [int(word) for word in pids.read_text().split()] if pids.is_file() else []


def _running(pid: int) -> bool:
    try:
        return Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0] not in ("Z", "X")
    except (FileNotFoundError, ProcessLookupError):
        return False


def left_behind(pids: Path) -> list[int]:
    """The stand-in's processes, and any other of its process group, still running after the polls."""
    ids = _ids(pids)
    assert len(ids) == 2, f"the stand-in did not write its ids to {pids}"
    left = []
    for _ in range(POLLS):
        left = [pid for pid, fields in process_stats()
                if (pid in ids or int(fields[2]) == ids[0]) and fields[0] not in ("Z", "X")]
        if not left:
            break
        time.sleep(0.05)
    return left


# the guard

def test_a_tool_past_its_watchdog_fails_naming_it_and_its_log(standin, tmp_path, hang_guard):
    pids = standin("standin")
    log = tmp_path / "standin.log"
    with pytest.raises(tool.ToolHang) as failure:
        tool.run(["standin"], "standin", log, WATCHDOG, stdin=subprocess.DEVNULL)
    assert "standin hung" in str(failure.value) and str(log) in str(failure.value)
    assert not left_behind(pids), "a process of the hung tool is still running"


def test_a_tool_within_its_watchdog_gives_its_status_and_output():
    run = tool.run(["sh", "-c", "echo out; echo err >&2; exit 3"], "sh", None, 60, stdout=subprocess.PIPE,
                   stderr=subprocess.PIPE, text=True)
    assert (run.returncode, run.stdout, run.stderr) == (3, "out\n", "err\n")


def test_a_tool_interrupted_in_the_caller_is_killed(standin, tmp_path, hang_guard):
    # The tool runs in its own session, so a Ctrl-C on the terminal reaches only the caller, which must
    # kill the tool itself.
    # Python's own SIGINT handler, as a terminal's foreground job has: a run from a shell's background
    # job, as CI's, inherits SIGINT ignored
    pids = standin("standin")
    previous = signal.signal(signal.SIGINT, signal.default_int_handler)
    ctrl_c = threading.Timer(1.0, os.kill, (os.getpid(), signal.SIGINT))
    ctrl_c.start()
    try:
        with pytest.raises(KeyboardInterrupt):
            tool.run(["standin"], "standin", tmp_path / "standin.log", 60, stdin=subprocess.DEVNULL)
    finally:
        ctrl_c.cancel()
        signal.signal(signal.SIGINT, previous)
    assert not left_behind(pids)


@pytest.mark.parametrize("seconds", [0, -1])
def test_a_watchdog_of_no_time_fails(seconds):
    with pytest.raises(ValueError, match="watchdog"):
        tool.run(["true"], "true", None, seconds)


def test_a_missing_tool_fails():
    with pytest.raises(FileNotFoundError):
        tool.run(["nokit-tool-not-on-path"], "nokit-tool-not-on-path", None, 60)


# through the callers

def test_opensta_past_its_watchdog_fails_naming_it(standin, tmp_path, monkeypatch, hang_guard):
    pids = standin("sta")
    monkeypatch.setattr(tool, "HANG_SECONDS", WATCHDOG)
    log = tmp_path / "read.log"
    with pytest.raises(mapping.PathsError) as failure:
        timing.run_tool(timing.STA, timing.READ_LIBERTY_SCRIPT, log, TRACEPI_LIBERTY=tmp_path / "some.lib")
    assert "sta hung" in str(failure.value) and str(log) in str(failure.value)
    assert not left_behind(pids)


def test_yosys_past_its_watchdog_fails_naming_it(standin, tmp_path, monkeypatch, hang_guard):
    pids = standin("yosys")
    monkeypatch.setattr(tool, "HANG_SECONDS", WATCHDOG)
    with pytest.raises(mapping.PathsError) as failure:
        mapping.map_design(CASES / "ks8.v", "ks8", CASES / "mapping_cells.lib", tmp_path / "map")
    assert "yosys hung" in str(failure.value) and str(tmp_path / "map" / "ks8_map.log") in str(failure.value)
    assert not left_behind(pids)


def test_ngspice_past_its_watchdog_fails_every_point_uncached(standin, tmp_path, monkeypatch, hang_guard):
    spice.ngspice_version()     # the version line of the real ngspice, for the cache key
    pids = standin("ngspice")
    monkeypatch.setattr(spice, "HANG_SECONDS_BASE", 1)
    monkeypatch.setattr(spice, "HANG_SECONDS_A_POINT", 0.5)
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / ".spiceinit").write_text(kit.spiceinit_text())
    text = (CASES / "rc_meas.sp").read_text()
    records = jobs._session({"build": str(tmp_path)}, folder, "standin", text, [], ["a", "b"],
                            lambda k, point: pytest.fail("a point of a hung session was measured"))
    assert len(records) == 2
    for record in records:
        assert "ngspice hung" in record["error"] and str(folder) in record["error"], record
    store = cache.Cache(tmp_path / "cache")
    assert store.get(jobs.session_key({"build": str(tmp_path)}, text, [])) is None, "a hung session was cached"
    assert not left_behind(pids)


def test_a_session_watchdog_grows_with_its_points():
    assert spice.hang_seconds(1) < spice.hang_seconds(2) < spice.hang_seconds(200)
    assert spice.hang_seconds(0) == spice.hang_seconds(1)
