"""The run's process pool: Ctrl-C leaves it at once, a killed parent takes its workers with it, and the
workers' run folders go when it ends."""
import argparse
import contextlib
import os
import signal
import subprocess
import sys
import textwrap
import time
from concurrent.futures.process import BrokenProcessPool
from pathlib import Path

import pytest
from conftest import process_stats

from tracepi import minvdd, pool, sweep

ROOT = Path(__file__).resolve().parents[1]
NAPS = 600             # a job's naps of 0.1 s: a minute, far longer than any wait below
POLLS = 200            # polls of 0.05 s for a worker to start or to go
HANG_SECONDS = 60      # fails a hung test; no result depends on it


def _nap_loop(folder: str) -> int:
    Path(folder, f"{os.getpid()}.started").write_text("")
    for _ in range(NAPS):
        time.sleep(0.1)
    return os.getpid()


def _alive(pid: int) -> bool:
    try:
        fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    except FileNotFoundError:
        return False
    return fields[0] not in ("Z", "X")


def _children(pid: int) -> set:
    return {child for child, fields in process_stats() if int(fields[1]) == pid}


def _started(folder: Path, count: int) -> set:
    for _ in range(POLLS):
        pids = {int(p.stem) for p in folder.glob("*.started")}
        if len(pids) >= count:
            return pids
        time.sleep(0.05)
    raise AssertionError(f"only {len(pids)} of {count} jobs started after {POLLS} polls")


def _gone(pids: set) -> set:
    for _ in range(POLLS):
        alive = {pid for pid in pids if _alive(pid)}
        if not alive:
            return alive
        time.sleep(0.05)
    return alive


def test_results_come_back_on_a_normal_exit():
    with pool.workers(2) as executor:
        futures = [executor.submit(pow, 2, n) for n in range(5)]
    assert [f.result() for f in futures] == [1, 2, 4, 8, 16]


def test_ctrl_c_leaves_at_once_and_kills_the_workers(tmp_path, hang_guard):
    before = _children(os.getpid())
    started = None
    with pytest.raises(KeyboardInterrupt):
        with pool.workers(2) as executor:
            workers = _children(os.getpid()) - before
            futures = [executor.submit(_nap_loop, str(tmp_path)) for _ in range(8)]
            _started(tmp_path, 2)
            started = time.monotonic()
            raise KeyboardInterrupt
    left = time.monotonic() - started
    assert left < 2.0, f"leaving the block took {left:.2f} s"
    assert len(workers) == 2
    assert not {pid for pid in workers if _alive(pid)}, "a worker outlived the block"
    # A queued job ends cancelled, or broken if the executor had moved it to its call queue. Polled by
    # done(): concurrent.futures.wait never counts a future cancelled before it was queued as done.
    for _ in range(POLLS):
        if all(f.done() for f in futures):
            break
        time.sleep(0.05)
    assert all(f.cancelled() or isinstance(f.exception(), BrokenProcessPool) for f in futures)
    assert len(list(tmp_path.glob("*.started"))) == 2, "a queued job started after the interrupt"


def test_another_exception_also_kills_the_workers(tmp_path, hang_guard):
    before = _children(os.getpid())
    with pytest.raises(RuntimeError, match="tool failure"):
        with pool.workers(2) as executor:
            workers = _children(os.getpid()) - before
            executor.submit(_nap_loop, str(tmp_path))
            _started(tmp_path, 1)
            raise RuntimeError("tool failure")
    assert len(workers) == 2
    assert not {pid for pid in workers if _alive(pid)}


def test_workers_ignore_sigint(tmp_path, hang_guard):
    with pool.workers(1) as executor:
        future = executor.submit(_nap_loop, str(tmp_path))
        (pid,) = _started(tmp_path, 1)
        os.kill(pid, signal.SIGINT)
        time.sleep(0.3)
        assert _alive(pid) and future.running()
        os.kill(pid, signal.SIGKILL)


@pytest.mark.parametrize("count", [0, -1, 1.5, "2", True])
def test_a_pool_of_no_workers_fails(count):
    with pytest.raises(ValueError, match="at least 1 worker"):
        with pool.workers(count):
            pass


def test_a_pool_of_one_worker_runs():
    with pool.workers(1) as executor:
        assert executor.submit(pow, 3, 2).result() == 9


PARENT = textwrap.dedent("""
    import sys, time
    from tracepi import pool
    with pool.workers(2) as executor:
        futures = [executor.submit(time.sleep, 60) for _ in range(4)]
        print("ready", flush=True)
        futures[0].result()
""")


def test_sigkill_of_the_parent_leaves_no_worker(tmp_path, hang_guard):
    parent = subprocess.Popen([sys.executable, "-c", PARENT], cwd=ROOT, stdout=subprocess.PIPE, text=True)
    try:
        assert parent.stdout.readline().strip() == "ready"
        workers = set()
        for _ in range(POLLS):
            workers = _children(parent.pid)
            if len(workers) >= 2:
                break
            time.sleep(0.05)
        assert len(workers) == 2, f"found workers {workers}"
        parent.kill()
        parent.wait()
        assert not _gone(workers), "a worker outlived its killed parent"
    finally:
        parent.kill()
        parent.wait()


# run folders

def _run_folder(build: str) -> str:
    from tracepi import jobs
    return jobs.run_folder(build).name


@pytest.mark.parametrize("ending", ["normal", "exception"])
def test_the_pool_removes_its_workers_run_folders_and_keeps_others(tmp_path, hang_guard, ending):
    other = tmp_path / "run" / "w1"          # another run's worker, which the pool must leave alone
    other.mkdir(parents=True)
    made = []
    with pytest.raises(RuntimeError) if ending == "exception" else contextlib.nullcontext():
        with pool.workers(2, tmp_path / "run") as executor:
            made = [f.result() for f in [executor.submit(_run_folder, str(tmp_path)) for _ in range(8)]]
            assert made and all((tmp_path / "run" / name).is_dir() for name in made)
            if ending == "exception":
                raise RuntimeError("tool failure")
    assert not [p.name for p in (tmp_path / "run").iterdir() if p.name != "w1"]
    assert other.is_dir()


def test_a_pool_without_folders_removes_none(tmp_path):
    with pool.workers(1) as executor:
        name = executor.submit(_run_folder, str(tmp_path)).result()
    assert (tmp_path / "run" / name).is_dir()


def test_a_folder_that_cannot_be_removed_is_named_and_does_not_fail(tmp_path, monkeypatch, capsys):
    (tmp_path / "w7").mkdir()

    def refused(path):
        if not Path(path).exists():
            raise FileNotFoundError(2, "No such file or directory", str(path))
        raise PermissionError(13, "Permission denied", str(path))
    monkeypatch.setattr(pool.shutil, "rmtree", refused)
    pool.remove_run_folders(tmp_path, [7, 8])
    err = capsys.readouterr().err
    assert f"could not remove the run folder {tmp_path / 'w7'}" in err and "w8" not in err


def _no_arcs(run):
    for step in run.planned():
        step.end(sweep.LEFT_OUT, "arcs not run by this test")


def test_a_sweep_leaves_no_worker_folder(tmp_path, monkeypatch, hang_guard):
    # A real sweep of BUFx4 at nominal through its DC and driver jobs; the arcs are left out to keep it short.
    monkeypatch.setattr(sweep, "run_arcs", _no_arcs)
    options = sweep.Options(flavours=["R"], corner="TT", cells=["BUFx4"], vdd_step=0.05, vdd_min=0.70,
                            thresholds=None, workers=2, build=str(tmp_path / "build"), command="test")
    outcome = sweep.run_sweep(options)
    assert not outcome.failures
    assert (tmp_path / "build" / "run").is_dir(), "no worker made its run folder"
    assert not list((tmp_path / "build" / "run").glob("w*"))


def _works(args: dict) -> dict:
    from tracepi import jobs
    jobs.run_folder(args["base"]["build"])
    return {"works": True, "reason": ""}


def test_minvdd_leaves_no_worker_folder(tmp_path, monkeypatch, capsys, hang_guard):
    # minvdd's nominal DC and driver jobs run in the calling process, its probes (here a stand-in) in workers
    monkeypatch.setattr(minvdd, "probe", _works)
    options = argparse.Namespace(flavour="R", corner="TT", cells=str(tmp_path / "cells.txt"), vdd_step=0.05,
                                 jobs=2, build=str(tmp_path / "build"))
    Path(options.cells).write_text("BUFx4\n")
    minvdd.main(options)
    assert "lowest working step" in capsys.readouterr().out
    assert (tmp_path / "build" / "run").is_dir()
    assert not list((tmp_path / "build" / "run").glob("w*"))
