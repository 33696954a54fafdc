"""Fixtures shared by the tests."""
import signal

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
