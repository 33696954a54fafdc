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


def test_report_names_the_run_and_each_floor(tmp_path, capsys):
    import json
    result = {"run_id": "minvdd-20261220T000000Z-R-TT", "commit": "0123456789abcdef", "flavour": "R", "corner": "TT",
              "library_floor": 0.15,
              "cells": [{"cell": "X_ASAP7_75t_R", "lowest_working": 0.15, "floor": 0.10, "reason": "driver does not switch"}]}
    path = tmp_path / "R_TT.json"
    path.write_text(json.dumps(result))
    assert minvdd.report_main([str(path)]) == 0
    text = capsys.readouterr().out
    assert "run `minvdd-20261220T000000Z-R-TT` (commit 0123456)" in text and "| R | TT | X_ASAP7_75t_R | 0p15 | 0p10 |" in text
    assert "Library floor (R, TT, run `minvdd-20261220T000000Z-R-TT`): 0p15." in text


def test_report_of_a_missing_or_garbled_result_fails(tmp_path):
    garbled = tmp_path / "g.json"
    garbled.write_text("{not json")
    assert minvdd.report_main([str(garbled)]) == 1
    assert minvdd.report_main([str(tmp_path / "none.json")]) == 1
    assert minvdd.report_main([]) == 2
