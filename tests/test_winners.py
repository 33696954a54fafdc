"""The winning side state of each stage's table entry, read from made-up sweep records."""
import json

import pytest

from tracepi.paths import winners
from tracepi.paths.mapping import PathsError
from tracepi.paths.timing import Stage, TimedPath

GRID = {"index_1": [10.0, 20.0, 40.0], "index_2": [1.0, 2.0, 4.0]}


def record(folder, run, cells):
    path = folder / "runs" / run / "record.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"report": {"cells": cells}}))


def aoi(vdd=0.7, winner="{'A1': 1, 'B': 0}"):
    entries = {f"{edge}:{i}:{j}": "{'A1': 0, 'B': 0}" for edge in ("rise", "fall") for i in range(3) for j in range(3)}
    entries["fall:1:2"] = winner
    return {"cell": "AOI21xp33_ASAP7_75t_R", "vdd": vdd, "grid": GRID, "winners": {"A2->Y:negative_unate": entries}}


def stage(load=3.5, from_pin="A2"):
    return Stage("u1", "AOI21xp33_ASAP7_75t_R", from_pin, "Y", "rise", "fall", 0.0, 0.0, 0.0, load)


@pytest.mark.parametrize("value, index", [(5.0, 0), (10.0, 0), (14.9, 0), (15.0, 0), (15.1, 1), (30.0, 1),
                                          (30.1, 2), (99.0, 2)])
def test_the_nearest_grid_value_takes_the_lower_on_a_tie(value, index):
    assert winners.nearest(GRID["index_1"], value) == index


def test_a_stage_takes_the_state_of_its_nearest_entry_and_output_edge(tmp_path):
    record(tmp_path, "sweep-a", [aoi()])
    records = winners.read_records(tmp_path, ["sweep-a"])
    # slew 22 ps is nearest 20 (index 1), load 3.5 fF nearest 4 (index 2): entry fall:1:2
    assert winners.stage_state(records, 0.7, stage(), 22.0) == {"A1": 1, "B": 0}
    # off that entry in either axis, the other state
    assert winners.stage_state(records, 0.7, stage(load=2.9), 22.0) == {"A1": 0, "B": 0}
    assert winners.stage_state(records, 0.7, stage(), 35.0) == {"A1": 0, "B": 0}


def test_path_states_read_each_stage_at_its_own_input_slew(tmp_path):
    record(tmp_path, "sweep-a", [aoi()])
    records = winners.read_records(tmp_path, ["sweep-a"])
    path = TimedPath("a", "y", 0.0, 0.0, pins=[("a", "rise", 0.0, 10.0), ("u1/A2", "rise", 1.0, 22.0),
                                              ("u1/Y", "fall", 20.0, 30.0), ("y", "fall", 21.0, 30.0)],
                     stages=[stage()])
    assert winners.path_states(records, 0.7, path) == [{"A1": 1, "B": 0}]
    path.pins[1] = ("u1/A1", "rise", 1.0, 22.0)
    with pytest.raises(PathsError, match="no slew at u1/A2"):
        winners.path_states(records, 0.7, path)


def test_a_missing_cell_arc_entry_or_garbled_winner_fails_naming_it(tmp_path):
    record(tmp_path, "sweep-a", [aoi(), aoi(vdd=0.55, winner="{'A1': 2}")])
    record(tmp_path, "sweep-b", [])
    records = winners.read_records(tmp_path, ["sweep-a", "sweep-b"])
    with pytest.raises(PathsError, match="no run record of AOI21xp33_ASAP7_75t_R at 0.6 V"):
        winners.stage_state(records, 0.6, stage(), 22.0)
    with pytest.raises(PathsError, match="no winners of AOI21xp33_ASAP7_75t_R A1->Y:negative_unate"):
        winners.stage_state(records, 0.7, stage(from_pin="A1"), 22.0)
    with pytest.raises(PathsError, match="is not a side state"):
        winners.stage_state(records, 0.55, stage(), 22.0)
    with pytest.raises(PathsError, match="sweep-c/record.json: no run record"):
        winners.read_records(tmp_path, ["sweep-c"])
    record(tmp_path, "sweep-d", [aoi()])
    with pytest.raises(PathsError, match="in two run records"):
        winners.read_records(tmp_path, ["sweep-a", "sweep-d"])
