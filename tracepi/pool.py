"""The process pool of a run: workers that leave Ctrl-C to the main process and die with it.

Each worker ignores SIGINT, so a Ctrl-C on the terminal reaches only the main process, and asks the
kernel for SIGKILL when its parent dies (PR_SET_PDEATHSIG), so a killed run leaves no worker behind.
Leaving the block on an exception cancels the queued jobs and kills the workers at once, instead of
waiting for the queue to drain as ProcessPoolExecutor's own exit does. Each worker's run folder is removed
when the pool ends, normally or not.
"""
from __future__ import annotations

import ctypes
import multiprocessing
import os
import shutil
import signal
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from contextlib import contextmanager
from pathlib import Path

from . import jobs

PR_SET_PDEATHSIG = 1      # from <linux/prctl.h>
JOIN_POLLS = 500          # polls of 10 ms for a SIGKILLed worker to end; only a hung kernel needs more


def _worker_setup(parent: int) -> None:
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    libc = ctypes.CDLL(None, use_errno=True)
    if libc.prctl(PR_SET_PDEATHSIG, signal.SIGKILL, 0, 0, 0) != 0:
        raise OSError(ctypes.get_errno(), "prctl(PR_SET_PDEATHSIG) failed")
    # the parent may have died before the prctl call, which would then never fire
    if os.getppid() != parent:
        os.kill(os.getpid(), signal.SIGKILL)


def _noop() -> None:
    return None


def _gone(pid: int) -> bool:
    """Whether a process has ended: reaped, or a zombie waiting to be."""
    try:
        state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except (FileNotFoundError, ProcessLookupError, IndexError):
        return True
    return state in ("Z", "X")


def _stop(executor: ProcessPoolExecutor, processes: list) -> None:
    for process in processes:
        process.kill()
    executor.shutdown(wait=False, cancel_futures=True)
    # Wait on /proc, not on Process.join: the executor's own thread may reap a killed worker first, and a
    # join then waits out its whole time-out.
    for process in processes:
        for _ in range(JOIN_POLLS):
            if _gone(process.pid):
                break
            time.sleep(0.01)


def remove_run_folders(folders: Path, pids) -> None:
    """Remove the run folders of the given processes under `folders`; a folder that cannot be removed is
    named on stderr, so that it never hides the run's own result or error."""
    for pid in pids:
        folder = Path(folders) / jobs.WORKER_FOLDER.format(pid=pid)
        try:
            shutil.rmtree(folder)
        except FileNotFoundError:
            continue
        except OSError as error:
            print(f"tracepi: could not remove the run folder {folder}: {error}", file=sys.stderr)


@contextmanager
def workers(count: int, folders: Path | None = None):
    """A concurrent.futures executor of `count` worker processes (see the module's opening); `folders`
    holds their run folders, each removed when the pool ends. Other runs on the same build folder keep
    theirs."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ValueError(f"a pool needs at least 1 worker, not {count!r}")
    executor = ProcessPoolExecutor(max_workers=count, mp_context=multiprocessing.get_context("fork"),
                                   initializer=_worker_setup, initargs=(os.getpid(),))
    # Fork every worker now, from the calling thread: PR_SET_PDEATHSIG fires when the thread that
    # forked a worker ends, and a fork-started pool forks all its workers on the first submit.
    processes = []
    try:
        try:
            executor.submit(_noop)
            processes = list(executor._processes.values())
            yield executor
        except BaseException:
            _stop(executor, processes)
            raise
        executor.shutdown(wait=True)
    finally:
        if folders is not None:
            remove_run_folders(folders, [process.pid for process in processes])
