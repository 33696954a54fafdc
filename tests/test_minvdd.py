"""The floor search: bisection over the steps, just past each limit."""
from tracepi import minvdd

STEPS = [0.70, 0.65, 0.60, 0.55, 0.50, 0.45, 0.40, 0.35, 0.30, 0.25, 0.20, 0.15, 0.10, 0.05]


def test_floor_found_for_every_position():
    for k in range(1, len(STEPS)):
        floor = STEPS[k]
        asked = []
        works = lambda v: (asked.append(v), v > floor + 1e-9)[1]
        assert minvdd.bisect(STEPS, works) == (STEPS[k - 1], floor)
        assert len(asked) <= 6       # adaptive: log2 of the steps, not every step


def test_nominal_fails_and_no_floor():
    assert minvdd.bisect(STEPS, lambda v: False) == (None, 0.70)
    assert minvdd.bisect(STEPS, lambda v: True) == (0.05, None)


def test_tool_failure_propagates():
    def works(v):
        if v < 0.5:
            raise minvdd.ToolFailure("ngspice: Timestep too small")
        return True
    try:
        minvdd.bisect(STEPS, works)
    except minvdd.ToolFailure:
        return
    raise AssertionError("a tool failure must not set a floor")
