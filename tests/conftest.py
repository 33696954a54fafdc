"""Fixtures shared by the tests."""
import signal
from pathlib import Path

import pytest


@pytest.fixture
def hang_guard(request):
    """Fails a test that hangs past its module's HANG_SECONDS; no result depends on it."""
    seconds = request.module.HANG_SECONDS

    def hung(signum, frame):
        raise AssertionError(f"the test hung for {seconds} s")
    previous = signal.signal(signal.SIGALRM, hung)
    signal.alarm(seconds)
    yield
    signal.alarm(0)
    signal.signal(signal.SIGALRM, previous)


@pytest.fixture
def cells(tmp_path):
    """A cell list of BUFx4 alone."""
    path = tmp_path / "cells.txt"
    path.write_text("BUFx4\n")
    return str(path)


def process_stats():
    """(pid, fields of /proc/<pid>/stat after the command name) of every process now listed."""
    for entry in Path("/proc").iterdir():
        if entry.name.isdigit():
            try:
                yield int(entry.name), (entry / "stat").read_text().rsplit(")", 1)[1].split()
            except (FileNotFoundError, ProcessLookupError):
                continue
