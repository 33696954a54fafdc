"""`tracepi chain`: the stage-by-stage chain experiment of *Asymmetric Slew Logic Threshold Method on
Near Threshold Region*, sections 4 and 5 (architecture, section 14).

At each supply step the whole chain is simulated in one deck, and that is the reference. Then each
stage alone, loaded as in the chain, is driven by a driver model scaled so that its slew under a
threshold set equals the previous stage's output slew measured under that set. One session a stage
position holds every threshold set and driver model, and it is written once the stage before has been
measured. The floor is the first step at which the whole chain does not carry the edge to its last
stage; a point that ngspice or the measurement fails is a tool failure and never sets it.
"""
from __future__ import annotations

import hashlib
import json
import os
import sys
import time
from concurrent.futures import FIRST_COMPLETED, wait
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from . import arcs as arcs_mod
from . import chain_drive as cd
from . import driver as drv
from . import jobs, kit, measure, spice
from . import pool as pool_mod
from . import sweep as sweep_mod
from .liberty import header as hdr
from .rc.check import CheckError, evaluate
from .units import lowest_step, steps, vdd_name

KIT = "kit"
STA_SETS = (KIT, "40-80")     # the threshold sets OpenSTA's part compares
SLEW_INDEX = 3                # the kit's fourth slew index drives stage 1
LOAD_DEPTH = 2                # copies after a stage alone: the next one and the one it drives
# A stage's delay and output slew at nominal into one copy of a small cell; the chain's window is this
# times the driver's slowdown k(V), doubled while the last stage has not finished its edge.
STAGE_ESTIMATE = 15e-12
INPUT_SLEW_CHECK = 1e-3       # a scaled input's measured slew against its target, relative
OK, FLOOR, TOOL_FAILURE, BELOW = "ok", "floor", "tool_failure", "below_floor"
# the measuring code of this experiment, in every job and so in every cache key
CODE = jobs.code_digest([Path(__file__), Path(cd.__file__)])


class ChainError(Exception):
    """A cell, option or input that the experiment cannot use."""


@dataclass
class Options:
    cell: str
    stages: int
    flavour: str = "R"
    corner: str = "TT"
    thresholds: list = field(default_factory=lambda: [None, (30, 70), (40, 80), (50, 90), (40, 90), (45, 95)])
    drivers: list = field(default_factory=lambda: list(cd.MODELS))
    vdd_step: float = 0.05
    vdd_min: float | None = None
    workers: int = 2
    build: str = "build"
    command: str = ""
    report: str | None = None
    sta: bool = True


@dataclass
class ChainCell:
    name: str
    ports: list
    inputs: list
    outputs: list
    pin: str
    out: str
    function: str
    header: hdr.Header
    index_1: list
    states: list          # side states that sensitise pin -> out
    senses: list          # each state's timing_sense


# ---------------------------------------------------------------- the cell, its arc and threshold sets

def set_name(spec) -> str:
    """kit, or LOWER-UPPER such as 40-80."""
    return KIT if spec is None else f"{spec[0]}-{spec[1]}"


def threshold_sets(header: hdr.Header, names) -> dict:
    """Each named set: the kit header's thresholds, its slew thresholds replaced for LOWER-UPPER."""
    base = measure.Thresholds.from_header(header)
    sets = {}
    for name in names:
        if name == KIT:
            sets[name] = base
            continue
        try:
            lower, upper = (int(x) for x in name.split("-"))
        except ValueError:
            raise ChainError(f"threshold set {name!r} is neither kit nor LOWER-UPPER") from None
        if not 0 < lower < upper < 100:
            raise ChainError(f"threshold set {name}: needs 0 < lower < upper < 100")
        sets[name] = base.with_slew(lower, upper)
    return sets


def side_states(function: str, pin: str, side: list) -> list[tuple[dict, str]]:
    """Every level of the side inputs under which `pin` moves the output, with the sense it does so."""
    states = []
    for vector in arcs_mod.vectors(len(side)):
        state = dict(zip(side, vector))
        low, high = (evaluate(function, dict(state, **{pin: level})) for level in (0, 1))
        if low != high:
            states.append((state, "positive_unate" if high == 1 else "negative_unate"))
    if not states:
        raise ChainError(f"no level of {', '.join(side) or 'the other inputs'} lets {pin} move the output "
                         f"of function {function!r}")
    return states


def slower_state(path_delays: list) -> int:
    """The index of the side state whose whole chain is slower (path delays of both edges summed)."""
    return arcs_mod.worst_side_state(list(enumerate(path_delays)))[0]


def chain_cell(flavour: str, corner: str, base: str) -> ChainCell:
    """The cell, its arc (first input to the first output that depends on it) and its side states, from
    the kit's netlist and the function in its shipped Liberty."""
    name = kit.full_name(base, flavour)
    ports = kit.subckt_ports(flavour, name)
    path = hdr.find_kit_lib(kit.lib_dir(), flavour, corner, name)
    index = hdr.cell_index(path, name)
    inputs = [p for p in ports if index.pins.get(p) == "input"]
    outputs = [p for p in ports if index.pins.get(p) == "output"]
    if not inputs or not outputs:
        raise ChainError(f"{name}: a chain needs an input and an output; ports {' '.join(ports)}")
    pin, side = inputs[0], inputs[1:]
    for out in outputs:
        function = index.functions.get(out)
        if not function:
            raise ChainError(f"{name}: output {out} has no combinational function in {path}")
        try:
            found = side_states(function, pin, side)
        except (ChainError, CheckError):
            continue
        return ChainCell(name, ports, inputs, outputs, pin, out, function, hdr.read_header(path),
                         list(index.index_1), [s for s, _ in found], [x for _, x in found])
    raise ChainError(f"{name}: no output depends on its first input {pin}")


def directions(rising: bool, sense: str, count: int) -> list[bool]:
    """Whether node k (0 the chain's input) rises, for k up to count."""
    flips = sense == "negative_unate"
    return [rising != (flips and k % 2 == 1) for k in range(count + 1)]


def node_levels(function: str, pin: str, state: dict, count: int, level: int) -> list[int]:
    """The logic level of each node (0 the chain's input) with the input at `level`."""
    levels = [level]
    for _ in range(count):
        levels.append(evaluate(function, dict(state, **{pin: levels[-1]})))
    return levels


# ---------------------------------------------------------------- decks

def instance(name: str, job: dict, state: dict, node_in: str, node_out: str) -> str:
    nodes = []
    for port in job["ports"]:
        if port in ("VDD", "VSS"):
            nodes.append(port.lower())
        elif port == job["pin"]:
            nodes.append(node_in)
        elif port == job["out"]:
            nodes.append(node_out)
        elif port in state:
            nodes.append("vdd" if state[port] else "vss")
        else:
            nodes.append(f"{name}_{port}".lower())     # another output, left open
    return f"{name} {' '.join(nodes)} {job['cell']}"


def chain_instances(job: dict, state: dict) -> list[str]:
    return [instance(f"X{k}", job, state, f"n{k - 1}", f"n{k}") for k in range(1, job["stages"] + 2)]


def stage_instances(job: dict, state: dict, stage: int) -> list[str]:
    """The stage alone, then the copies that load it in the chain, at most LOAD_DEPTH of them."""
    depth = min(LOAD_DEPTH, job["stages"] + 1 - stage)
    nodes = ["in", "out"] + [f"l{k}" for k in range(1, depth + 1)]
    names = ["XSTAGE"] + [f"XLOAD{k}" for k in range(1, depth + 1)]
    return [instance(name, job, state, a, b) for name, a, b in zip(names, nodes, nodes[1:])]


def deck_values(job: dict, net: Path, title: str) -> dict:
    return dict(title=title, models=kit.model_path(job["corner"]), netlist=net.name, temp=job["temp"],
                reltol=jobs.RELTOL, trtol=jobs.TRTOL, chgtol=jobs.CHGTOL, vdd=f"{job['vdd']:g}")


def two_edges(first: list, second: list, vdd: float) -> tuple[str, float, float]:
    """A PWL of two edges, given as (time, volts) pairs from 0; its text and each edge's 0 to 100% time."""
    start = 0.0 if first[0][1] < vdd / 2 else vdd
    pairs = [(0.0, start)] + first + second
    return jobs._pwl(pairs), first[-1][0] - first[0][0], second[-1][0] - second[0][0]


# ---------------------------------------------------------------- measurements

def edge_figures(t, vin, vout, vdd: float, in_rising: bool, out_rising: bool, delay_thr: measure.Thresholds,
                 sets: dict, window: tuple, what: str) -> dict:
    """Delay from the input's to the output's delay-threshold crossing and the output's slew under each
    set, in the window. An input that never crossed is a tool failure; an output that did not is
    NoSwitch."""
    a, b = window
    level = (delay_thr.input_rise if in_rising else delay_thr.input_fall) * vdd
    try:
        measure.crossing(t, vin, level, in_rising, a, b)
    except measure.NoCrossing as e:
        raise measure.MeasureError(f"{what}: the input did not take effect, {e}") from None
    try:
        delay = measure.delay(t, vin, vout, vdd, in_rising, out_rising, delay_thr, a, b)
        slews = {name: measure.slew(t, vout, vdd, out_rising, thr, a, b) for name, thr in sets.items()}
    except measure.NoCrossing as e:
        raise jobs.NoSwitch(f"{what}: {e}") from None
    return {"delay": delay, "slews": slews}


def check_levels(volts: list, expected: list, vdd: float, input_level: int) -> None:
    """Each node's DC level within arcs.RAIL_SHARE of its logic rail, or the chain does not work."""
    for k, (v, level) in enumerate(zip(volts, expected)):
        if abs(v - level * vdd) > arcs_mod.RAIL_SHARE * vdd:
            raise jobs.NoSwitch(f"does not work (DC): with the input at {input_level}, node n{k} is at {v:.4g} V, "
                                f"not within {arcs_mod.RAIL_SHARE:.0%} of {level * vdd:g} V")


def settle_check(t, v, level: float, vdd: float, at: float, what: str) -> None:
    if not measure.settled_at(t, v, level, vdd, at, jobs.SETTLE):
        raise jobs.NoSwitch(f"{what}: not within {jobs.SETTLE:.0%} of its DC level ({level:.4g} V) by {at:.4g} s, "
                            f"at {float(np.interp(at, t, v)):.4g} V")


def chain_point(job: dict, sense: str, t, waves, levels: dict, windows: list) -> dict:
    """Both edges of the whole chain: each stage's delay, each node's slew under every set (node 0, the
    input, too) and the path delay, per input edge. A stage whose output does not cross, or a last
    stage not settled to its DC level, raises NoSwitch."""
    vdd, count = job["vdd"], job["stages"]
    sets = threshold_objects(job)
    delay_thr = sets[KIT]
    record = {}
    for edge, rising, window in (("rise", True, windows[0]), ("fall", False, windows[1])):
        rises = directions(rising, sense, count)
        try:
            input_slews = {name: measure.slew(t, waves[0], vdd, rising, thr, *window) for name, thr in sets.items()}
        except measure.NoCrossing as e:
            raise measure.MeasureError(f"chain input {edge}: the stimulus did not take effect, {e}") from None
        delays, slews = [], {name: [value] for name, value in input_slews.items()}
        for k in range(1, count + 1):
            figures = edge_figures(t, waves[k - 1], waves[k], vdd, rises[k - 1], rises[k], delay_thr, sets, window,
                                   f"stage {k} output {jobs._word(rises[k])} (input {edge})")
            delays.append(figures["delay"])
            for name, value in figures["slews"].items():
                slews[name].append(value)
        path = measure.delay(t, waves[0], waves[count], vdd, rising, rises[count], delay_thr, *window)
        after = levels["high" if rising else "low"]
        settle_check(t, waves[count], after[count], vdd, window[1], f"stage {count} output (input {edge})")
        record[edge] = {"delays": delays, "slews": slews, "path": path}
    return record


def stage_point(job: dict, cases: list, sets: dict, t, vin, vout, windows: list, targets: dict | None) -> dict:
    """One stage alone: for each case (the chain's input edge, the stage input's direction, the output's
    DC level after it) in the order of its edges, delay and output slew under the given sets. With
    targets, the input's own slew under each set must be the target it was scaled to."""
    vdd = job["vdd"]
    delay_thr = threshold_objects(job)[KIT]
    record = {}
    for (edge, in_rising, out_rising, level), window in zip(cases, windows):
        what = f"stage output {jobs._word(out_rising)} (input {edge})"
        figures = edge_figures(t, vin, vout, vdd, in_rising, out_rising, delay_thr, sets, window, what)
        settle_check(t, vout, level, vdd, window[1], what)
        if targets is not None:
            for name, thr in sets.items():
                got = measure.slew(t, vin, vdd, in_rising, thr, *window)
                if abs(got - targets[edge]) > INPUT_SLEW_CHECK * targets[edge]:
                    raise measure.MeasureError(f"{what}: the scaled input's slew under {name} is {got:.6g} s, "
                                               f"not its target {targets[edge]:.6g} s")
        record[edge] = figures
    return record


def threshold_objects(job: dict) -> dict:
    return {name: measure.Thresholds(**values) for name, values in job["sets"].items()}


# ---------------------------------------------------------------- the driver run, kept dense

def driver_spec(job: dict, vdd: float) -> dict:
    """A driver job: only what its deck and measurement read, so that every step's run shares the cache."""
    return {"build": job["build"], "flavour": job["flavour"], "corner": job["corner"], "temp": job["temp"],
            "vdd": vdd, "sets": {KIT: job["sets"][KIT]}, "code": CODE}


def driver_job(job: dict, tally: dict | None = None) -> dict:
    """The pin's edges behind two INVx1 at one supply: the shape the sweep measures (under the kit's
    thresholds, for k(V)) and the dense rise and fall. The window is doubled, at most
    driver.MAX_DOUBLINGS times, while the pin's edges are still under way; each session is counted in
    `tally`."""
    folder = jobs.run_folder(job["build"])
    vdd, kit_thr = job["vdd"], measure.Thresholds(**job["sets"][KIT])
    hold = drv.FIRST_HOLD
    for _ in range(drv.MAX_DOUBLINGS + 1):
        text, includes, t_fall, tstop = jobs.driver_deck(job, folder, hold)

        def meas(k, point, t_fall=t_fall, tstop=tstop):
            d = jobs._wave(folder, "driver.dat", 3, tstop)
            pin_low, pin_high = jobs.driver_levels(point)
            shape = jobs.driver_shapes(d[:, 0], d[:, 1], d[:, 2], vdd, kit_thr, t_fall, pin_low, pin_high)
            # the dense edge runs nearer its ends than the shape, so it is measured between the pin's
            # own DC levels, which the shape has found within 1% of the rails
            try:
                rise = cd.dense_edge(d[:, 0], d[:, 2], pin_low, pin_high, True, jobs.T0)
                fall = cd.dense_edge(d[:, 0], d[:, 2], pin_low, pin_high, False, t_fall)
            except measure.NoCrossing as e:
                raise jobs.EdgeUnfinished(f"the pin had not finished its edge when the window ended, {e}") from None
            return {"shape": shape, "rise": rise, "fall": fall}
        label = f"chain driver {job['flavour']} {job['corner']} {vdd:g} V"
        record = jobs._session(dict(job, kind="chain driver"), folder, "chain_driver", text, includes, [label],
                               meas)[0]
        if tally is not None:
            count_points(tally, [record])
        if not record.get("unfinished"):
            return record
        hold *= 2
    return jobs.window_spent(record, drv.MAX_DOUBLINGS)


# ---------------------------------------------------------------- the whole chain

def chain_run(job: dict, folder: Path, net: Path, state_index: int, stimulus, tally: dict) -> dict:
    """The whole chain under one side state: DC levels and both edges, its window doubled (at most
    jobs.HOLD_DOUBLINGS times) while the last stage does not finish its edge, its largest step quartered
    (at most jobs.STEP_QUARTERINGS times) after ngspice failed to converge."""
    state, sense = job["states"][state_index], job["senses"][state_index]
    count, vdd = job["stages"], job["vdd"]
    includes = [kit.model_path(job["corner"]), kit.osdi_path(), net]
    nodes = " ".join(f"v(n{k})" for k in range(count + 1))
    side = " ".join(f"{p}={b}" for p, b in state.items()) or "no side inputs"
    label = f"{job['cell']} chain of {count} {job['flavour']} {job['corner']} {vdd:g} V ({side})"
    expected = {name: node_levels(job["function"], job["pin"], state, count, level)
                for name, level in (("low", 0), ("high", 1))}
    doublings = quarterings = 0
    while True:
        hold = 2.0 ** doublings
        estimate = job["kv"] * STAGE_ESTIMATE
        first = stimulus(True, jobs.T0)
        span = hold * 3 * (count + 1) * estimate
        t_fall = first[-1][0] + span
        second = stimulus(False, t_fall)
        tstop = second[-1][0] + span
        pwl, _, _ = two_edges(first, second, vdd)
        tmax = max(0.2e-12, max(job["first_slew"], estimate) / 20) / 4.0 ** quarterings
        text = spice.fill(spice.template("chain.sp"), dict(
            deck_values(job, net, label), instances="\n".join(chain_instances(job, state)), nodes=nodes,
            pwl=pwl, tstep=f"{tmax:.4e}", tstop=f"{tstop:.6e}", tmax=f"{tmax:.4e}", wave="chain.dat"))
        levels: dict = {}

        def meas(k, point, t_fall=t_fall, tstop=float(f"{tstop:.6e}")):
            if k < 2:
                name = ("low", "high")[k]
                try:
                    volts = [point.values[f"v(n{n})"] for n in range(count + 1)]
                except KeyError as e:
                    raise measure.MeasureError(f"ngspice printed no {e}") from None
                check_levels(volts, expected[name], vdd, k)
                levels[name] = volts
                return {"volts": volts}
            d = jobs._wave(folder, "chain.dat", count + 2, tstop)
            if set(levels) != {"low", "high"}:
                raise measure.MeasureError("no DC levels of the chain's nodes to settle to")
            windows = [(jobs.T0 * 0.5, t_fall), (t_fall, tstop)]
            return chain_point(job, sense, d[:, 0], [d[:, n] for n in range(1, count + 2)],
                               {"low": levels["low"], "high": levels["high"]}, windows)
        labels = [f"{label} DC input low", f"{label} DC input high", f"{label} transient"]
        records = jobs._session(dict(job, kind="chain", state=state_index, doublings=doublings,
                                     quarterings=quarterings), folder, "chain", text, includes, labels, meas)
        count_points(tally, records)
        dc = [r for r in records[:2] if "error" in r]
        if dc:
            return {"status": FLOOR if dc[0].get("no_switch") else TOOL_FAILURE, "reason": dc[0]["error"]}
        record = records[2]
        if "error" not in record:
            return {"status": OK, "levels": {"low": records[0]["volts"], "high": records[1]["volts"]},
                    "figures": {e: record[e] for e in ("rise", "fall")}}
        if record.get("no_switch") and doublings < jobs.HOLD_DOUBLINGS:
            doublings += 1
        elif jobs.NO_CONVERGENCE.search(record["error"]) and quarterings < jobs.STEP_QUARTERINGS:
            quarterings += 1
        else:
            where = f" (after {doublings} doublings of the window and {quarterings} quarterings of the largest step)"
            if record.get("no_switch"):
                return {"status": FLOOR, "reason": f"the chain does not carry the edge to stage {count}: "
                                                   f"{record['error']}{where}"}
            return {"status": TOOL_FAILURE, "reason": record["error"] + where}


def count_points(tally: dict, records: list) -> None:
    for r in records:
        tally["cached" if r.get("cached") else "run"] += 1
        tally["failed"] += "error" in r
        tally["ngspice_s"] += r.get("ngspice_s", 0.0)


# ---------------------------------------------------------------- the stages alone

def stage_cases(job: dict, sense: str, stage: int, levels: dict) -> list:
    """(chain input edge, stage input rises, stage output rises, output DC level after the edge) of both
    edges, in the order the stage's input meets them: its rising edge first."""
    cases = []
    for edge, rising in (("rise", True), ("fall", False)):
        rises = directions(rising, sense, stage)
        after = levels["high" if rising else "low"][stage]
        cases.append((edge, rises[stage - 1], rises[stage], after))
    return sorted(cases, key=lambda c: not c[1])


def stage_session(job: dict, folder: Path, net: Path, stage: int, state: dict, cases: list, points: list,
                  estimate: float, tally: dict) -> list:
    """One stage position alone, every point of `points` in one session. Each point is (name, sets,
    edge maker, targets): edge maker(case, start) gives the (time, volts) pairs of that case's input edge.
    A point whose output does not finish its edges has its window doubled (at most
    jobs.HOLD_DOUBLINGS times), one ngspice could not solve its largest step quartered."""
    includes = [kit.model_path(job["corner"]), kit.osdi_path(), net]
    results: list = [None] * len(points)
    doublings = {i: 0 for i in range(len(points))}
    quarterings = {i: 0 for i in range(len(points))}
    todo = list(range(len(points)))
    label = f"{job['cell']} stage {stage} of {job['stages']} alone {job['flavour']} {job['corner']} {job['vdd']:g} V"
    while todo:
        plan = []
        for i in todo:
            name, sets, maker, targets = points[i]
            span = 2.0 ** doublings[i] * 3 * estimate
            first = maker(cases[0], jobs.T0)
            t_fall = first[-1][0] + span
            second = maker(cases[1], t_fall)
            tstop = float(f"{second[-1][0] + span:.6e}")
            pwl, full_first, full_second = two_edges(first, second, job["vdd"])
            tmax = max(0.2e-12, max(min(full_first, full_second), estimate) / 20) / 4.0 ** quarterings[i]
            plan.append(dict(pwl=pwl, tstep=f"{tmax:.4e}", tstop=f"{tstop:.6e}", tmax=f"{tmax:.4e}",
                             wave=f"s{i}.dat", _i=i, _t_fall=t_fall, _tstop=tstop))

        def meas(k, point, plan=plan):
            p = plan[k]
            name, sets, maker, targets = points[p["_i"]]
            d = jobs._wave(folder, p["wave"], 3, p["_tstop"])
            windows = [(jobs.T0 * 0.5, p["_t_fall"]), (p["_t_fall"], p["_tstop"])]
            return stage_point(job, cases, sets, d[:, 0], d[:, 1], d[:, 2], windows, targets)
        text = spice.deck("stage", dict(deck_values(job, net, label),
                                        instances="\n".join(stage_instances(job, state, stage))),
                          [{k: v for k, v in p.items() if not k.startswith("_")} for p in plan])
        labels = [f"{label}, {points[p['_i']][0]}" for p in plan]
        records = jobs._session(dict(job, kind="chain stage", stage=stage,
                                     plan=[(points[p["_i"]][0], p["pwl"]) for p in plan]),
                                folder, f"stage{stage}", text, includes, labels, meas)
        count_points(tally, records)
        todo = []
        for p, record in zip(plan, records):
            i = p["_i"]
            results[i] = record
            if record.get("no_switch") and doublings[i] < jobs.HOLD_DOUBLINGS:
                doublings[i] += 1
                todo.append(i)
            elif "error" in record and jobs.NO_CONVERGENCE.search(record["error"]) \
                    and quarterings[i] < jobs.STEP_QUARTERINGS:
                quarterings[i] += 1
                todo.append(i)
    for i, record in enumerate(results):
        if "error" in record:
            record["error"] += (f" (after {doublings[i]} doublings of the window and {quarterings[i]}"
                                " quarterings of the largest step)")
    return results


def stage_runs(job: dict, folder: Path, net: Path, state_index: int, chain: dict, stimulus, edges: dict,
               tally: dict) -> tuple[dict, list]:
    """Stage 1 as in the chain, then each next stage driven by each model scaled to each set. Returns
    {"SET|MODEL": {edge: {"delays": [...], "slews": [...]}}} and the failures, one a (set, model) whose
    stages stopped."""
    state, sense = job["states"][state_index], job["senses"][state_index]
    sets = threshold_objects(job)
    names = job["figure_sets"]
    levels = chain["levels"]

    def estimate(stage):
        return max(f["delays"][stage - 1] + f["slews"][KIT][stage] for f in chain["figures"].values())

    # stage 1, driven by the chain's own stimulus
    cases = stage_cases(job, sense, 1, levels)
    maker = lambda case, start: stimulus(case[1], start)
    first = stage_session(job, folder, net, 1, state, cases, [("the chain's input", sets, maker, None)],
                          estimate(1), tally)[0]
    if "error" in first:
        return {}, [f"stage 1 alone: {first['error']}"]
    series = {f"{name}|{model}": {edge: {"delays": [first[edge]["delay"]], "slews": [first[edge]["slews"][name]]}
                                  for edge in ("rise", "fall")}
              for name in names for model in job["drivers"]}
    failures = []

    # each next stage, from the one before's output slews
    for stage in range(2, job["stages"] + 1):
        cases = stage_cases(job, sense, stage, levels)
        points = []
        for key, values in series.items():
            name, model = key.split("|")
            targets = {edge: values[edge]["slews"][-1] for edge in ("rise", "fall")}
            thr = sets[name]

            def maker(case, start, model=model, thr=thr, targets=targets):
                return cd.edge_pairs(model, edges, targets[case[0]], case[1], thr, job["vdd"], start)
            points.append((f"{model} driver at {name}", {name: thr}, maker, targets))
        records = stage_session(job, folder, net, stage, state, cases, points, estimate(stage), tally)
        for (key, values), record in zip(list(series.items()), records):
            if "error" in record:
                failures.append(f"{key.replace('|', ' ')}: stage {stage} alone: {record['error']}")
                del series[key]
                continue
            name = key.split("|")[0]
            for edge in ("rise", "fall"):
                values[edge]["delays"].append(record[edge]["delay"])
                values[edge]["slews"].append(record[edge]["slews"][name])
    return series, failures


# ---------------------------------------------------------------- one step

def step_job(job: dict) -> dict:
    """One supply step: the driver run, the whole chain under each side state (the slower kept), the
    stages alone, and the figures."""
    started = time.time()
    tally = {"run": 0, "cached": 0, "failed": 0, "ngspice_s": 0.0}
    record = {"vdd": job["vdd"], "tally": tally, "failures": []}
    folder = jobs.run_folder(job["build"])
    net = jobs._netlist_copy(folder, job["flavour"], job["cell"])

    def done(status: str, reason: str = "") -> dict:
        record.update(status=status, reason=reason, wall_s=time.time() - started)
        return record

    # the driver
    driver = driver_job(driver_spec(job, job["vdd"]), tally)
    if "error" in driver:
        if driver.get("no_switch"):
            return done(FLOOR, f"the driver's edge never completes: {driver['error']}")
        return done(TOOL_FAILURE, f"driver: {driver['error']}")
    kv = sweep_mod.k_of(driver["shape"], job["nominal_shape"])
    first_slew = sweep_mod.grid_of(sweep_mod.Grid(job["index_1"], [], 1.0), kv).index_1[SLEW_INDEX] * 1e-12
    edges = {"rise": driver["rise"], "fall": driver["fall"]}
    kit_thr = threshold_objects(job)[KIT]
    model = job["drivers"][0]
    job = dict(job, kv=kv, first_slew=first_slew)
    record.update(kv=kv, first_slew=first_slew, first_model=model, driver_slews={e: driver["shape"][e]["slew"]
                                                                                for e in ("rise", "fall")})

    def stimulus(rising, start):
        return cd.edge_pairs(model, edges, first_slew, rising, kit_thr, job["vdd"], start)

    # the whole chain, the slower side state kept
    chains = []
    for index in range(len(job["states"])):
        chain = chain_run(job, folder, net, index, stimulus, tally)
        if chain["status"] != OK:
            return done(chain["status"], chain["reason"])
        chains.append(chain)
    index = slower_state([c["figures"]["rise"]["path"] + c["figures"]["fall"]["path"] for c in chains])
    chain = chains[index]
    record.update(state=job["states"][index], sense=job["senses"][index], chain=chain)

    # the stages alone
    series, failures = stage_runs(job, folder, net, index, chain, stimulus, edges, tally)
    record["stages"] = series
    record["figures"] = {}
    for key, values in series.items():
        try:
            record["figures"][key] = {edge: figures(values[edge]["delays"], chain["figures"][edge]["delays"],
                                                    values[edge]["slews"],
                                                    chain["figures"][edge]["slews"][key.split("|")[0]][1:],
                                                    chain["figures"][edge]["path"]) for edge in ("rise", "fall")}
        except ChainError as e:
            failures.append(f"{key.replace('|', ' ')}: {e}")
    record["failures"] = failures
    return done(TOOL_FAILURE if failures else OK, "; ".join(failures))


# ---------------------------------------------------------------- figures

def percent(value: float, reference: float) -> float:
    if not reference > 0:
        raise ChainError(f"an error against a reference of {reference!r} cannot be taken")
    return 100.0 * (value - reference) / reference


def spread(errors: list) -> dict:
    """The mean of the errors' sizes, and the worst: the error of greatest size (the first of equal
    ones), with its stage (1 the first)."""
    if not errors:
        raise ChainError("no stage error to summarise")
    worst = 0
    for k, e in enumerate(errors):
        if abs(e) > abs(errors[worst]):
            worst = k
    return {"mean": sum(abs(e) for e in errors) / len(errors), "worst": errors[worst], "worst_stage": worst + 1,
            "errors": errors}


def figures(stage_delays: list, chain_delays: list, stage_slews: list, chain_slews: list, chain_path: float) -> dict:
    """Stage delay and stage slew errors (%) against the whole chain, stage by stage, and the path delay
    error: the stages' delays summed against the chain's input-to-output delay."""
    if not len(stage_delays) == len(chain_delays) == len(stage_slews) == len(chain_slews):
        raise ChainError(f"{len(stage_delays)} stage delays, {len(chain_delays)} chain delays, {len(stage_slews)} "
                         f"stage slews and {len(chain_slews)} chain slews: one a stage is needed")
    return {"stage_delay": spread([percent(s, c) for s, c in zip(stage_delays, chain_delays)]),
            "stage_slew": spread([percent(s, c) for s, c in zip(stage_slews, chain_slews)]),
            "path_delay": percent(sum(stage_delays), chain_path)}


# ---------------------------------------------------------------- the run

def run_id(opts: Options) -> str:
    stamp = datetime.now(timezone.utc).strftime("%Y%m%dT%H%M%SZ")
    digest = hashlib.sha256((json.dumps(opts.__dict__, sort_keys=True, default=str) + str(time.time_ns())).encode())
    return f"chain-{stamp}-{digest.hexdigest()[:8]}"


def plan(opts: Options) -> dict:
    """What every job of the run carries, and the steps."""
    if opts.stages < 1:
        raise ChainError(f"a chain needs at least 1 stage, not {opts.stages}")
    for model in opts.drivers:
        if model not in cd.MODELS:
            raise ChainError(f"unknown driver model {model!r}; the models are {', '.join(cd.MODELS)}")
    cell = chain_cell(opts.flavour, opts.corner, opts.cell)
    figure_sets = [set_name(t) for t in opts.thresholds]
    names = list(dict.fromkeys(figure_sets + list(STA_SETS)))
    sets = threshold_sets(cell.header, names)
    nominal = cell.header.nom_voltage
    vmin = opts.vdd_min if opts.vdd_min is not None else lowest_step(nominal, opts.vdd_step)
    base = {"build": str(Path(opts.build).resolve()), "flavour": opts.flavour, "corner": opts.corner,
            "temp": cell.header.nom_temperature, "cell": cell.name, "ports": cell.ports, "pin": cell.pin,
            "out": cell.out, "function": cell.function, "states": cell.states, "senses": cell.senses,
            "stages": opts.stages, "drivers": list(opts.drivers), "figure_sets": figure_sets,
            "sets": {name: dict(thr.__dict__) for name, thr in sets.items()}, "code": CODE}
    return {"cell": cell, "base": base, "nominal": nominal, "supplies": steps(nominal, opts.vdd_step, vmin)}


def run_steps(opts: Options, planned: dict, progress=None) -> tuple[list, dict | None]:
    """Every step from nominal down, `opts.workers` at a time, until the floor. Steps below a floor
    that were already running are kept as below_floor."""
    base, supplies = planned["base"], planned["supplies"]
    results: dict = {}
    build = Path(base["build"])
    with pool_mod.workers(opts.workers, build / "run") as executor:
        nominal = executor.submit(driver_job, driver_spec(base, planned["nominal"])).result()
        if "error" in nominal:
            return [dict(vdd=v, status=TOOL_FAILURE, reason=f"driver at nominal: {nominal['error']}",
                         failures=[], tally={}) for v in supplies], nominal
        common = dict(base, nominal_shape=nominal["shape"], index_1=planned["cell"].index_1)
        pending: dict = {}
        queue = list(supplies)
        floor = None
        while queue or pending:
            while queue and len(pending) < opts.workers and floor is None:
                v = queue.pop(0)
                pending[executor.submit(step_job, dict(common, vdd=v))] = v
            if not pending:
                break
            finished = next(iter(wait(list(pending), return_when=FIRST_COMPLETED)[0]))
            v = pending.pop(finished)
            result = finished.result()
            results[v] = result
            if progress:
                progress(result)
            if result["status"] == FLOOR and (floor is None or v > floor):
                floor = v
            if floor is not None:
                queue = []
    ordered = []
    floor = None
    for v in supplies:
        if v not in results:
            continue
        result = results[v]
        if floor is not None:
            result = dict(result, status=BELOW, reason=f"below the floor at {vdd_name(floor)}")
        elif result["status"] == FLOOR:
            floor = v
        ordered.append(result)
    return ordered, nominal


def run_chain(opts: Options) -> dict:
    """The experiment, its OpenSTA part and its record (build/runs/<run-id>/record.json)."""
    from . import chain_sta
    started = time.time()
    planned = plan(opts)
    rid = run_id(opts)
    print(f"tracepi chain: run {rid}, {planned['cell'].name} x{opts.stages}, "
          f"{len(planned['supplies'])} steps planned", file=sys.stderr, flush=True)

    def progress(result):
        tally = result.get("tally", {})
        print(f"  step {vdd_name(result['vdd'])}: {result['status']}"
              + (f" ({result['reason'][:160]})" if result.get("reason") else "")
              + f", {tally.get('run', 0)} points run, {tally.get('cached', 0)} cached, "
                f"{result.get('wall_s', 0):.0f} s", file=sys.stderr, flush=True)
    results, nominal = run_steps(opts, planned, progress)
    chain_wall = time.time() - started

    sta = {}
    if opts.sta:
        working = [r["vdd"] for r in results if r["status"] in (OK, TOOL_FAILURE) and "chain" in r]
        sta = chain_sta.run_sta(opts, planned, rid, results, working)
    record = make_record(opts, planned, rid, results, sta, time.time() - started, chain_wall)
    folder = Path(planned["base"]["build"]) / "runs" / rid
    folder.mkdir(parents=True, exist_ok=True)
    temporary = folder / ".record.json.tmp"
    temporary.write_text(json.dumps(record, indent=1, default=str))
    os.replace(temporary, folder / "record.json")
    if opts.report:
        from . import chain_report
        chain_report.write(record, Path(opts.report), folder / "chain.png")
    return record


def make_record(opts: Options, planned: dict, rid: str, results: list, sta: dict, wall: float,
                chain_wall: float) -> dict:
    floor = next((r for r in results if r["status"] == FLOOR), None)
    failures = [(vdd_name(r["vdd"]), r["reason"]) for r in results if r["status"] == TOOL_FAILURE]
    failures += [(f"OpenSTA {x[0]}", x[1]) for x in sta.get("failures", [])]
    cell = planned["cell"]
    return {"run_id": rid, "command": opts.command, "commit": sweep_mod._commit(),
            "ngspice": spice.ngspice_version(), "options": dict(opts.__dict__), "cell": cell.name,
            "pin": cell.pin, "out": cell.out, "function": cell.function, "stages": opts.stages,
            "nominal": planned["nominal"], "supplies": planned["supplies"],
            "figure_sets": planned["base"]["figure_sets"], "drivers": list(opts.drivers),
            "sets": planned["base"]["sets"], "load_depth": LOAD_DEPTH, "slew_index": SLEW_INDEX,
            "steps": results, "floor": None if floor is None else {"vdd": floor["vdd"], "reason": floor["reason"]},
            "failures": failures, "sta": sta, "wall_s": wall, "chain_wall_s": chain_wall,
            "ngspice_s": sum(r.get("tally", {}).get("ngspice_s", 0.0) for r in results),
            "points_run": sum(r.get("tally", {}).get("run", 0) for r in results),
            "points_cached": sum(r.get("tally", {}).get("cached", 0) for r in results)}


def summary(record: dict) -> str:
    """One screen: each step's status, path delay errors, the floor, OpenSTA's part and every failure."""
    lines = [f"run {record['run_id']}: {record['cell']} chain of {record['stages']}, "
             f"{sum(1 for s in record['steps'] if s['status'] == OK)} steps with figures, "
             f"{len(record['failures'])} failures, {record['wall_s']:.0f} s"]
    for s in record["steps"]:
        if s["status"] == OK or s.get("figures"):
            worst = max(((key, edge, f["path_delay"]) for key, edges in s["figures"].items()
                         for edge, f in edges.items()), key=lambda x: abs(x[2]), default=None)
            best = min(((key, (abs(f["rise"]["path_delay"]) + abs(f["fall"]["path_delay"])) / 2)
                        for key, f in s["figures"].items()), key=lambda x: x[1], default=None)
            text = f"  {vdd_name(s['vdd'])}: path delay error"
            if best:
                text += f" least {best[1]:.2f}% ({best[0].replace('|', ', ')})"
            if worst:
                text += f", worst {worst[2]:+.2f}% ({worst[0].replace('|', ', ')}, input {worst[1]})"
            lines.append(text)
        else:
            lines.append(f"  {vdd_name(s['vdd'])}: {s['status']}: {s['reason'][:200]}")
    if record["floor"]:
        lines.append(f"  floor {vdd_name(record['floor']['vdd'])}: {record['floor']['reason'][:200]}")
    for step in record["sta"].get("steps", []):
        lines.append(f"  OpenSTA {vdd_name(step['vdd'])}: " + ", ".join(
            f"{name} {row['error_pct']:+.2f}% ({row['edge']})" for name, rows in step["sets"].items() for row in rows))
    for what, message in record["failures"]:
        lines.append(f"  FAILED   {what}: {message[:300]}")
    lines.append(f"record {Path(record['options']['build']) / 'runs' / record['run_id'] / 'record.json'}")
    return "\n".join(lines)
