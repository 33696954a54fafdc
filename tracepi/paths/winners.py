"""The side state that won each stage's table entry, from the run records of the sweep that wrote the
step's library (architecture, section 13, item 4).

A sweep's record keeps, per cell and step, the written grid and for every arc and table entry the side
state whose delay the entry holds. A stage's entry is the grid point nearest to the stage's own input
slew and load, each axis taken on its own; a tie takes the lower index.
"""
from __future__ import annotations

import ast
import bisect
import json
from pathlib import Path

from .mapping import PathsError

SENSES = {("rise", "rise"): "positive_unate", ("fall", "fall"): "positive_unate",
          ("rise", "fall"): "negative_unate", ("fall", "rise"): "negative_unate"}


def read_records(build: Path, runs: list) -> dict:
    """{(cell, vdd): {"grid", "winners"}} from the records of the given sweep runs; a run without its
    record, or a cell and step given twice, fails naming it."""
    found = {}
    for run in runs:
        path = Path(build) / "runs" / run / "record.json"
        try:
            cells = json.loads(path.read_text())["report"]["cells"]
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise PathsError(f"{path}: no run record with its cells ({error!r})") from None
        for cell in cells:
            key = (cell["cell"], round(float(cell["vdd"]), 6))
            if key in found:
                raise PathsError(f"{path}: {cell['cell']} at {cell['vdd']} V is in two run records")
            found[key] = {"grid": cell["grid"], "winners": cell["winners"]}
    return found


def nearest(index: list, value: float) -> int:
    """The index of the grid value nearest to value; a tie takes the lower."""
    k = bisect.bisect_left(index, value)
    if k == 0:
        return 0
    if k == len(index):
        return len(index) - 1
    return k if index[k] - value < value - index[k - 1] else k - 1


def stage_state(records: dict, vdd: float, stage, input_slew_ps: float) -> dict:
    """{side pin: level} that won the stage's entry (its output edge, the grid point nearest to its input
    slew and load); a stage whose cell, arc or entry the records lack fails naming it."""
    cell = records.get((stage.cell, round(vdd, 6)))
    if cell is None:
        raise PathsError(f"{stage.instance}: no run record of {stage.cell} at {vdd:g} V")
    arc = f"{stage.from_pin}->{stage.to_pin}:{SENSES[(stage.from_edge, stage.to_edge)]}"
    if arc not in cell["winners"]:
        raise PathsError(f"{stage.instance}: no winners of {stage.cell} {arc} at {vdd:g} V")
    i = nearest(cell["grid"]["index_1"], input_slew_ps)
    j = nearest(cell["grid"]["index_2"], stage.load)
    entry = f"{stage.to_edge}:{i}:{j}"
    text = cell["winners"][arc].get(entry)
    if text is None:
        raise PathsError(f"{stage.instance}: no winner of {stage.cell} {arc} entry {entry} at {vdd:g} V")
    try:
        state = ast.literal_eval(text)
    except (ValueError, SyntaxError):
        raise PathsError(f"{stage.instance}: winner {text!r} of {stage.cell} {arc} is not a side state") from None
    if not isinstance(state, dict) or any(level not in (0, 1) for level in state.values()):
        raise PathsError(f"{stage.instance}: winner {text!r} of {stage.cell} {arc} is not a side state")
    return state


def path_states(records: dict, vdd: float, path) -> list[dict]:
    """The winning side state of every stage of a timed path, each at its own input slew: the slew OpenSTA
    gives at the stage's input pin."""
    slews = {pin: slew for pin, _, _, slew in path.pins}
    found = []
    for stage in path.stages:
        pin = f"{stage.instance}/{stage.from_pin}"
        if pin not in slews:
            raise PathsError(f"path {path.startpoint} to {path.endpoint}: no slew at {pin}")
        found.append(stage_state(records, vdd, stage, slews[pin]))
    return found
