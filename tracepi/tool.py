"""External tools run under a hang watchdog.

Each tool starts in a session of its own, so that the tool and every process it starts (Yosys's
yosys-abc, a shell's children) form one process group that can be killed at once. A run still going
when its watchdog expires is killed with its group, waited for, and raises ToolHang naming the tool and
its log. The watchdogs are far longer than any real run: they only turn a hang into a named failure.
"""
from __future__ import annotations

import os
import signal
import subprocess
from pathlib import Path

# Yosys, OpenSTA and OpenROAD; their runs on the adder take seconds
HANG_SECONDS = 3600


class ToolHang(Exception):
    """A tool killed by its watchdog."""


def run(command: list, tool: str, log: Path | None, seconds: float, **options) -> subprocess.CompletedProcess:
    """Run `command` as subprocess.run would, in a new session, killed with its children after
    `seconds`; `tool` and `log` name it in the error. Options are Popen's."""
    if seconds <= 0:
        raise ValueError(f"{tool}: a watchdog of {seconds!r} s cannot run anything")
    process = subprocess.Popen(command, start_new_session=True, **options)
    try:
        stdout, stderr = process.communicate(timeout=seconds)
    except subprocess.TimeoutExpired:
        _kill(process)
        where = f"; its log is {log}" if log is not None else ""
        raise ToolHang(f"{tool} hung: still running after {seconds:g} s, killed with its child "
                       f"processes{where}") from None
    except BaseException:
        # a Ctrl-C does not reach a tool in its own session: it is killed here
        _kill(process)
        raise
    return subprocess.CompletedProcess(command, process.returncode, stdout, stderr)


def _kill(process: subprocess.Popen) -> None:
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    process.wait()
    for stream in (process.stdin, process.stdout, process.stderr):
        if stream is not None:
            stream.close()
