"""The end of a cell's sweep: a step just past the floor stops it; a tool failure fails instead."""
from tracepi import sweep


def test_classify():
    ok = {"rise": {}, "fall": {}}
    no_edge = {"error": "point 3: no rising crossing of 0.315 V (after 4 doublings of the window)", "no_switch": True}
    tool = {"error": "ngspice: doAnalyses: TRAN:  Timestep too small"}
    assert sweep.classify([ok, ok]) == "ok"
    assert sweep.classify([ok, no_edge]) == "no_switch"
    # one tool failure among non-switching points is a tool failure, in either order
    assert sweep.classify([no_edge, tool]) == "failed"
    assert sweep.classify([tool, no_edge]) == "failed"
    assert sweep.classify([{"error": "unparsed line: 'x'"}]) == "failed"


def test_floor_is_the_highest_failing_step_in_either_order():
    for order in ([0.30, 0.25, 0.35], [0.35, 0.25, 0.30]):
        floors = {}
        for v in order:
            sweep.note_floor(floors, "R", "X_ASAP7_75t_R", v, f"does not work at {v}")
        assert floors[("R", "X_ASAP7_75t_R")][0] == 0.35


def test_steps_stop_at_floor():
    # a floor at 0.40 V: 0.45 V is the last step characterised; 0.40 V and below are not
    supplies = [0.55, 0.50, 0.45, 0.40, 0.35]
    assert sweep.working_steps(supplies, (0.40, "does not work (DC)")) == [0.55, 0.50, 0.45]
    assert sweep.working_steps(supplies, (0.55, "does not work (DC)")) == []
    assert sweep.working_steps(supplies, None) == supplies
