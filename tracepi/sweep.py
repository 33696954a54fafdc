"""`tracepi sweep`: each cell, flavour and supply step of a sweep, from DC runs to published Liberty.

Each (flavour, cell, supply) of a sweep is one `Step` whose status is explicit: planned while its
phases run, then written, left out (with its reason and measured error), floor (the cell does not
work there, or a step above it did not) or tool failure (a point that ngspice or the measurement
could not give). Each phase submits the jobs of every planned step to one pool of workers, so that
the workers stay busy across cells; a step that ends in one phase is skipped by the next.
"""
from __future__ import annotations

import hashlib
import json
import os
import random
import subprocess
import sys
import time
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

from . import accuracy, figures, jobs, kit, measure, refine, table, verilog
from . import arcs as arcs_mod
from . import pool as pool_mod
from .driver import Shape
from .liberty import header as hdr
from .liberty import publish as publish_mod
from .liberty import write as lw
from .units import lowest_step, sig5, steps, vdd_name

NUMERICS_RELTOL = "1e-3"     # signoff's re-simulation tolerance (architecture, section 7)
MAX_BYTES = 50 * 1024        # one Liberty file (cell, flavour, corner, supply): under 50 KB
CHUNK = 25                   # points a job at most, so that one pin pair spreads over the workers
RECEIVER_SLEWS = (1, 3, 5)   # grid slew indices of an input pin's receiver model
RECEIVER_LOADS = (0, 2, 4)   # grid load indices of it (on the output of the pin's first arc)
SEED = 20261219              # fixed seed of the unseen points, written into the run record
UNSEEN_RANDOM = 2            # random off-grid points a pin pair, besides one in the last interval
REFERENCE_LOAD_FF = 23.04    # the kit's last load index of an x1 cell: the jobs' window scales with it

PLANNED, WRITTEN, LEFT_OUT, FLOOR, TOOL_FAILURE = "planned", "written", "left_out", "floor", "tool_failure"


class SweepError(Exception):
    """A step that cannot be written from what was measured (a missing measurement)."""


@dataclass
class Options:
    flavours: list
    corner: str
    cells: list
    vdd_step: float
    vdd_min: float | None = None
    thresholds: tuple | None = None      # (40, 80) for --thresholds 40-80; None for the kit's own
    workers: int = os.cpu_count() or 1
    build: str = "build"
    command: str = ""


@dataclass
class Pair:
    """One input/output pin pair with the side states of every arc on it, and each state's sense."""
    pin: str
    out: str
    states: list
    senses: list


@dataclass
class Cell:
    flavour: str
    name: str
    header: hdr.Header
    index_1: list
    index_2: list
    ports: list
    inputs: list
    outputs: list
    area: float
    functions: dict = field(default_factory=dict)
    arcs: list = field(default_factory=list)       # arcs_mod.Arc, from nominal's truth table
    pairs: list = field(default_factory=list)      # Pair


@dataclass
class Grid:
    index_1: list      # ps
    index_2: list      # fF
    kv: float          # the driver's slowdown k(V)


@dataclass
class Step:
    cell: Cell
    vdd: float
    status: str = PLANNED
    reason: str = ""
    dc: dict | None = None          # truth table, leakage and VDD static power per vector
    grid: Grid | None = None
    shape: dict | None = None       # the driver's rise and fall shapes at this step
    results: dict = field(default_factory=dict)    # (pin, out) -> {(state, x1, x2): point record}
    arcs: list = field(default_factory=list)       # assembled arcs, as written
    pins: dict = field(default_factory=dict)       # input pin -> {"rise", "fall"} fF
    receivers: dict = field(default_factory=dict)  # (pin, out, sense) -> {(x1, x2): receiver record}
    refined: dict | None = None
    gate: dict | None = None
    literal: dict = field(default_factory=dict)
    numerics: dict = field(default_factory=dict)
    path: str | None = None
    bytes: int = 0

    @property
    def key(self) -> tuple:
        return (self.cell.flavour, self.cell.name, self.vdd)

    @property
    def planned(self) -> bool:
        return self.status == PLANNED

    def end(self, status: str, reason: str) -> None:
        """The first phase that ends a step decides its status; later ones do not change it."""
        if self.status == PLANNED:
            self.status, self.reason = status, reason


@dataclass
class Outcome:
    written: list = field(default_factory=list)     # (flavour, corner, vdd, thr, cell, path)
    left_out: list = field(default_factory=list)    # (flavour, corner, vdd, thr, cell, reason)
    failures: list = field(default_factory=list)    # tool failures: (what, message)
    floors: list = field(default_factory=list)      # each cell's first step that does not work
    report: dict = field(default_factory=dict)
    build: str = "build"


@dataclass
class Run:
    """What every phase of one sweep shares."""
    opts: Options
    run_id: str
    build: Path
    thr: measure.Thresholds
    thr_name: str
    nominal: float
    temp: float
    supplies: list
    cells: dict                      # (flavour, name) -> Cell
    steps: dict                      # (flavour, name, vdd) -> Step
    base: dict                       # what every job carries
    executor: object = None
    floors: dict = field(default_factory=dict)     # (flavour, name) -> (vdd, reason)
    failures: list = field(default_factory=list)
    tally: dict = field(default_factory=dict)
    shapes: dict = field(default_factory=dict)     # (flavour, vdd) -> driver result

    def planned(self) -> list:
        return [s for s in self.steps.values() if s.planned]

    def fail(self, step: Step | None, what: str, message: str) -> None:
        self.failures.append((what, message))
        if step is not None:
            step.end(TOOL_FAILURE, f"a point failed: {what}: {message[:200]}")

    def failed_point(self, step: Step, spec: dict, records: list, what: str) -> bool:
        """Whether a job of a pin pair has a failed point; its first failure ends the step."""
        bad = [x["error"] for x in records if "error" in x]
        if bad:
            self.fail(step, f"{spec['cell']} {spec['pin']}->{spec['out']} {spec['vdd']:g} V {what}", bad[0])
        return bool(bad)


def thr_name(opts: Options) -> str:
    return "kit" if opts.thresholds is None else f"t{opts.thresholds[0]}{opts.thresholds[1]}"


def run_id(opts: Options) -> str:
    stamp = datetime.now(timezone.utc).strftime("%Y%m%dT%H%M%SZ")
    digest = hashlib.sha256((json.dumps(opts.__dict__, sort_keys=True, default=str) + str(time.time_ns())).encode())
    return f"sweep-{stamp}-{digest.hexdigest()[:8]}"


class Progress:
    def __init__(self, label: str, planned: int):
        self.label, self.planned, self.done = label, planned, 0
        self.tty = sys.stderr.isatty()

    def add(self, n: int):
        self.done += n
        end = "\r" if self.tty and self.done < self.planned else "\n"
        if self.tty or self.done >= self.planned:
            print(f"  {self.label}: {self.done} of {self.planned} points", end=end, file=sys.stderr, flush=True)


def pool_map(run: Run, fn, specs: list, label: str, count) -> list:
    """Run the jobs on the pool in order of submission; tally points run, cached and failed per
    (flavour, cell, supply)."""
    progress = Progress(label, sum(count(s) for s in specs))
    futures = [run.executor.submit(fn, s) for s in specs]
    results = []
    for spec, future in zip(specs, futures):
        result = future.result()
        results.append(result)
        progress.add(count(spec))
        tally = run.tally.setdefault((spec["flavour"], spec.get("cell", "driver"), spec["vdd"]),
                                     {"run": 0, "cached": 0, "failed": 0, "ngspice_s": 0.0})
        for point in (result if isinstance(result, list) else [result]):
            tally["cached" if point.get("cached") else "run"] += 1
            tally["failed"] += "error" in point
            tally["ngspice_s"] += point.get("ngspice_s", 0.0)
    return results


def _commit() -> str:
    try:
        return subprocess.run(["git", "rev-parse", "HEAD"], capture_output=True, text=True).stdout.strip() or "none"
    except OSError:
        return "none"


# ---------------------------------------------------------------- rules, each on its own

def classify(results: list[dict]) -> str:
    """'ok'; 'no_switch' when every failed point is an output that never completed its edge after
    its input did (the cell does not switch: a floor, DR6); 'failed' when any point failed otherwise
    (ngspice, a measurement): a tool failure, never a floor."""
    bad = [x for x in results if "error" in x]
    if not bad:
        return "ok"
    return "no_switch" if all(x.get("no_switch") for x in bad) else "failed"


def working_steps(supplies: list, floor) -> list:
    """The supplies above a cell's floor ((vdd, reason) or None): its sweep ends at the floor."""
    return [v for v in supplies if floor is None or v > floor[0]]


def note_floor(floors: dict, flavour: str, cell: str, vdd: float, reason: str) -> None:
    """Keep the highest supply at which a cell does not work: its sweep ends there."""
    if (flavour, cell) not in floors or vdd > floors[(flavour, cell)][0]:
        floors[(flavour, cell)] = (vdd, reason)


def last_working(supplies: list, floor: float) -> float | None:
    """The lowest supply above the floor, or None when the floor is the highest supply."""
    return min((v for v in supplies if v > floor), default=None)


def gate_error(table_value: float, direct: float) -> tuple[float, bool]:
    """Error (ps) of a table's interpolation against a direct run, and whether it is within the
    bound of architecture section 11."""
    return accuracy.error(table_value, direct)


def fits(size: int) -> bool:
    """Whether a Liberty file of `size` bytes is within the budget of architecture section 10."""
    return size < MAX_BYTES


def check_ports(name: str, ports: list, pins: dict) -> None:
    """The netlist's ports, less the supplies, must be the Liberty cell's input and output pins."""
    signal = [p for p in ports if pins.get(p) in ("input", "output")]
    if sorted(signal) != sorted(pins):
        raise kit.KitError(f"{name}: netlist ports {ports} and Liberty pins {sorted(pins)} differ")


def check_headers(cells: dict) -> None:
    """Every cell of a sweep must come with the same nominal supply, temperature and thresholds."""
    first = next(iter(cells.values())).header
    for cell in cells.values():
        h = cell.header
        if (h.nom_voltage, h.nom_temperature, h.thresholds) != (first.nom_voltage, first.nom_temperature,
                                                                 first.thresholds):
            raise hdr.LibertyError(f"{cell.name}: its kit header ({h.path}) differs from {first.path} in supply, "
                                   "temperature or thresholds")


def unseen_points(index_1: list, index_2: list, rng: random.Random) -> list[tuple]:
    """Off-grid points: UNSEEN_RANDOM drawn over the grid, one in the last interval of both axes."""
    points = []
    for _ in range(UNSEEN_RANDOM):
        i, j = rng.randrange(len(index_1) - 1), rng.randrange(len(index_2) - 1)
        points.append((rng.uniform(index_1[i], index_1[i + 1]), rng.uniform(index_2[j], index_2[j + 1])))
    points.append((rng.uniform(index_1[-2], index_1[-1]), rng.uniform(index_2[-2], index_2[-1])))
    return [(float(sig5(a)), float(sig5(b))) for a, b in points]


def assemble(state_ids: list[int], results: dict, index_1: list, index_2: list) -> tuple[dict, dict]:
    """Tables of one arc: each delay entry the slowest of the arc's side states at that point, each
    transition entry the slowest transition of those states (each a maximum, as OpenSTA takes over
    conditional arcs; a transition taken from the delay's winner would jump where two states' delays
    cross); the energy is the delay winner's. results[(state, slew ps, load fF)] -> point record."""
    tables = {k: [[None] * len(index_2) for _ in index_1] for k in
              ("cell_rise", "rise_transition", "rise_power", "cell_fall", "fall_transition", "fall_power")}
    winners = {}
    for i, x1 in enumerate(index_1):
        for j, x2 in enumerate(index_2):
            for edge in ("rise", "fall"):
                state, _ = arcs_mod.worst_side_state([(s, results[(s, x1, x2)][edge]["delay"]) for s in state_ids])
                _, widest = arcs_mod.worst_side_state([(s, results[(s, x1, x2)][edge]["transition"])
                                                       for s in state_ids])
                tables[f"cell_{edge}"][i][j] = results[(state, x1, x2)][edge]["delay"] * lw.TIME_PS
                tables[f"{edge}_transition"][i][j] = widest * lw.TIME_PS
                tables[f"{edge}_power"][i][j] = results[(state, x1, x2)][edge]["energy"] * lw.ENERGY_FJ
                winners[(edge, i, j)] = state
    return tables, winners


def slowest_direct(points: list[dict], records: list[dict], state_ids: list[int]) -> dict:
    """The direct value of a table at each checked point: the slowest delay and the slowest
    transition over the arc's side states. points carry `x1`, `x2` and `state`; returns
    {(x1, x2, edge): (delay s, transition s)}."""
    direct: dict = {}
    for point, record in zip(points, records):
        if point["state"] not in state_ids:
            continue
        for edge in ("rise", "fall"):
            key = (point["x1"], point["x2"], edge)
            delay, transition = direct.get(key, (None, None))
            d, t = record[edge]["delay"], record[edge]["transition"]
            direct[key] = (d if delay is None or d > delay else delay, t if transition is None or t > transition else transition)
    return direct


def gate_comparisons(arc: dict, grid: Grid, direct: dict) -> list[dict]:
    """Each table of an arc against the slowest direct values at the unseen points."""
    rows = []
    for (x1, x2, edge), (delay, transition) in sorted(direct.items()):
        for kind, value in ((f"cell_{edge}", delay), (f"{edge}_transition", transition)):
            direct_ps = value * lw.TIME_PS
            table_ps = table.lookup(grid.index_1, grid.index_2, arc["tables"][kind], x1, x2)
            err, ok = gate_error(table_ps, direct_ps)
            rows.append({"arc": f"{arc['pin']}->{arc['out']} {arc['sense']}", "kind": kind, "x1": x1, "x2": x2,
                         "table_ps": table_ps, "direct_ps": direct_ps, "error_ps": err, "ok": ok,
                         "pct": 100 * (table_ps - direct_ps) / abs(direct_ps)})
    return rows


def gate_summary(rows: list[dict]) -> dict:
    """The gate's verdict on a step: the worst error in % and in ps, and every miss."""
    if not rows:
        raise SweepError("no unseen-point comparison to judge")
    worst = max(rows, key=lambda r: abs(r["pct"]))
    misses = [r for r in rows if not r["ok"]]
    return {"count": len(rows), "worst_pct": abs(worst["pct"]), "worst_ps": max(r["error_ps"] for r in rows),
            "errors": [round(r["pct"], 4) for r in rows],
            "misses": [f"{r['arc']} {r['kind']} at slew {r['x1']:g} ps, load {r['x2']:g} fF: table "
                       f"{r['table_ps']:.4g} ps, ngspice {r['direct_ps']:.4g} ps ({abs(r['pct']):.1f}%)" for r in
                       sorted(misses, key=lambda r: -r["error_ps"] / accuracy.bound(r["direct_ps"]))]}


# ---------------------------------------------------------------- job specs, shared with minvdd

def read_cell(flavour: str, corner: str, base: str) -> Cell:
    name = kit.full_name(base, flavour)
    path = hdr.find_kit_lib(kit.lib_dir(), flavour, corner, name)
    index = hdr.cell_index(path, name)
    ports = kit.subckt_ports(flavour, name)
    check_ports(name, ports, index.pins)
    return Cell(flavour=flavour, name=name, header=hdr.read_header(path), index_1=list(index.index_1),
                index_2=list(index.index_2), ports=ports,
                inputs=[p for p in ports if index.pins.get(p) == "input"],
                outputs=[p for p in ports if index.pins.get(p) == "output"],
                area=hdr.lef_area(kit.lef_dir(), flavour, name))


def dc_spec(base: dict, cell: Cell, vdd: float) -> dict:
    return dict(base, flavour=cell.flavour, vdd=vdd, cell=cell.name, inputs=cell.inputs, outputs=cell.outputs,
                ports=cell.ports, vectors=[list(x) for x in arcs_mod.vectors(len(cell.inputs))])


def dc_result(cell: Cell, vdd: float, records: list[dict]) -> dict:
    """Truth table, leakage and VDD static power of every vector; raises ArcError for an output off
    both rails."""
    volts = {(tuple(p["vector"]), o): p["volts"][o] for p in records for o in cell.outputs}
    return {"table": arcs_mod.truth_table(cell.inputs, cell.outputs, volts, vdd, cell.name),
            "leak": {tuple(p["vector"]): p["leakage_w"] for p in records},
            "static": {"".join(str(b) for b in p["vector"]): p["vdd_static_w"] for p in records},
            "levels": {"".join(str(b) for b in p["vector"]): p["volts"] for p in records}}


def pairs_of(arcs: list) -> list[Pair]:
    """The pin pairs of a cell's arcs, each with the states of every arc on it."""
    pairs: dict = {}
    for arc in arcs:
        pair = pairs.setdefault((arc.pin, arc.out), Pair(arc.pin, arc.out, [], []))
        pair.states.extend(arc.states)
        pair.senses.extend([arc.sense] * len(arc.states))
    return list(pairs.values())


def k_of(shape: dict, nominal_shape: dict) -> float:
    """k(V): the driver's own slew at this supply over its slew at nominal, rise and fall summed."""
    return (shape["rise"]["slew"] + shape["fall"]["slew"]) / (nominal_shape["rise"]["slew"] + nominal_shape["fall"]["slew"])


def grid_of(cell: Cell, kv: float) -> Grid:
    """The kit cell's slew axis times k(V); its load axis as it is (architecture, section 6)."""
    return Grid([float(sig5(x * kv)) for x in cell.index_1], list(cell.index_2), kv)


def step_spec(base: dict, cell: Cell, vdd: float, shape: dict, kv: float, dc: dict) -> dict:
    """What every transient job of one cell at one step carries: with the DC runs' static power and
    output levels of every vector."""
    return dict(base, flavour=cell.flavour, vdd=vdd, cell=cell.name, ports=cell.ports, inputs=cell.inputs,
                static=dc["static"], levels=dc["levels"], kv=kv, load_scale=cell.index_2[-1] / REFERENCE_LOAD_FF * 1e-15,
                shape={e: {k: shape[e][k] for k in ("levels", "tau", "slew")} for e in ("rise", "fall")})


def pair_spec(common: dict, pair: Pair, points: list[dict], **extra) -> dict:
    return dict(common, pin=pair.pin, out=pair.out, states=pair.states, senses=pair.senses, points=points, **extra)


def one_point_spec(common: dict, pair: Pair, slew_ps: float, load_ff: float) -> dict:
    """A one-point job (pin capacitance, literal driver) under the pair's first side state."""
    return dict(common, pin=pair.pin, out=pair.out, states=pair.states[:1], senses=pair.senses[:1],
                point={"state": 0, "slew": slew_ps * 1e-12, "load": load_ff * 1e-15})


def grid_points(states: int, index_1: list, index_2: list) -> list[dict]:
    return [{"state": st, "slew": x1 * 1e-12, "load": x2 * 1e-15, "x1": x1, "x2": x2}
            for st in range(states) for x1 in index_1 for x2 in index_2]


def chunks(spec_of, points: list) -> list[dict]:
    return [spec_of(points[n:n + CHUNK]) for n in range(0, len(points), CHUNK)]


def common_spec(run: Run, step: Step) -> dict:
    return step_spec(run.base, step.cell, step.vdd, step.shape, step.grid.kv, step.dc)


# ---------------------------------------------------------------- phase 1: the kit's cells

def read_cells(opts: Options) -> dict:
    cells = {}
    for flavour in opts.flavours:
        for base in opts.cells:
            cell = read_cell(flavour, opts.corner, base)
            cells[(flavour, cell.name)] = cell
    check_headers(cells)
    return cells


# ---------------------------------------------------------------- phase 2: DC truth table and leakage

def run_truth(run: Run) -> None:
    """DC runs at every step; an output off both rails, or a table unlike nominal's, is a floor."""
    steps_ = run.planned()
    specs = [dc_spec(run.base, s.cell, s.vdd) for s in steps_]
    results = pool_map(run, jobs.dc_job, specs, "truth and leakage", lambda s: len(s["vectors"]))
    for step, records in zip(steps_, results):
        bad = [p["error"] for p in records if "error" in p]
        if bad:
            run.fail(step, f"{step.cell.name} {step.vdd:g} V DC", bad[0])
            continue
        try:
            step.dc = dc_result(step.cell, step.vdd, records)
        except arcs_mod.ArcError as e:
            note_floor(run.floors, step.cell.flavour, step.cell.name, step.vdd, f"does not work (DC): {e}")


def derive_function(run: Run) -> None:
    """Function, arcs and pin pairs of each cell from nominal's truth table; every other step must
    give the same table."""
    for (flavour, name), cell in run.cells.items():
        cell_steps = [run.steps[(flavour, name, v)] for v in run.supplies]
        nominal = cell_steps[0]
        if nominal.dc is None:
            for step in cell_steps:
                step.end(TOOL_FAILURE if nominal.status == TOOL_FAILURE else FLOOR,
                         "no truth table at nominal supply")
            continue
        table0 = nominal.dc["table"]
        try:
            verilog.check(name, cell.inputs, cell.outputs, table0)
        except verilog.VerilogError as e:
            for step in cell_steps:
                step.end(LEFT_OUT, f"function differs from the kit's Verilog: {e}")
            continue
        cell.functions = {o: arcs_mod.function(cell.inputs, table0, o) for o in cell.outputs}
        cell.arcs = arcs_mod.derive_arcs(cell.inputs, cell.outputs, table0)
        cell.pairs = pairs_of(cell.arcs)
        idle = [p for p in cell.inputs if not any(a.pin == p for a in cell.arcs)]
        if idle:
            for step in cell_steps:
                step.end(LEFT_OUT, f"input {', '.join(idle)} has no timing arc: no output depends on it")
            continue
        for step in cell_steps[1:]:
            if step.dc is not None and step.dc["table"] != table0:
                note_floor(run.floors, flavour, name, step.vdd, "does not work (DC): truth table differs from nominal's")


def apply_floors(run: Run) -> None:
    """End every planned step at or below its cell's floor."""
    for step in run.planned():
        floor = run.floors.get((step.cell.flavour, step.cell.name))
        if floor is not None and step.vdd <= floor[0]:
            step.end(FLOOR, floor[1] if step.vdd == floor[0] else f"below the floor at {vdd_name(floor[0])}")


# ---------------------------------------------------------------- phase 3: the driver

def run_driver(run: Run) -> None:
    """The two-inverter driver at nominal and at each step still planned; its grid for each step."""
    wanted = sorted({(s.cell.flavour, s.vdd) for s in run.planned()} |
                    {(fl, run.nominal) for fl in run.opts.flavours if any(s.cell.flavour == fl for s in run.planned())})
    specs = [dict(run.base, flavour=fl, vdd=v) for fl, v in wanted]
    results = pool_map(run, jobs.driver_job, specs, "driver", lambda s: 1)
    for spec, result in zip(specs, results):
        flavour, vdd = spec["flavour"], spec["vdd"]
        if "error" not in result:
            run.shapes[(flavour, vdd)] = result
        elif result.get("no_switch"):
            for (fl, name) in run.cells:
                if fl == flavour:
                    note_floor(run.floors, fl, name, vdd, f"the driver's inverter pair does not switch: {result['error']}")
        else:
            run.failures.append((f"driver {flavour} {vdd:g} V", result["error"]))
    apply_floors(run)
    for step in run.planned():
        fl = step.cell.flavour
        if (fl, run.nominal) not in run.shapes or (fl, step.vdd) not in run.shapes:
            step.end(TOOL_FAILURE, f"no driver waveform for flavour {fl} at {step.vdd:g} V or nominal")
            continue
        step.shape = run.shapes[(fl, step.vdd)]
        step.grid = grid_of(step.cell, k_of(step.shape, run.shapes[(fl, run.nominal)]))


# ---------------------------------------------------------------- phase 4: arcs, pin capacitance, literal driver

def run_arcs(run: Run) -> None:
    arc_specs, pin_specs, receiver_specs, literal_specs = [], [], [], []
    for step in run.planned():
        common = common_spec(run, step)
        g = step.grid
        for pair in step.cell.pairs:
            arc_specs += chunks(lambda pts, pair=pair: pair_spec(common, pair, pts),
                                grid_points(len(pair.states), g.index_1, g.index_2))
        for pin in step.cell.inputs:
            pair = next(p for p in step.cell.pairs if p.pin == pin)
            pin_specs.append(one_point_spec(common, pair, g.index_1[3], g.index_2[0]))
        receiver_specs += receiver_specs_of(common, step.cell, g)
        literal_specs.append(one_point_spec(common, step.cell.pairs[0], g.index_1[3], g.index_2[3]))
    arc_results = pool_map(run, jobs.arc_job, arc_specs, "arcs", lambda s: len(s["points"]))
    pin_results = pool_map(run, jobs.pincap_job, pin_specs, "pin capacitance", lambda s: 1)
    receiver_results = pool_map(run, jobs.pincap_job, receiver_specs, "receiver models", lambda s: 1)
    literal_results = pool_map(run, jobs.literal_job, literal_specs, "literal driver", lambda s: 1)
    take_arc_results(run, arc_specs, arc_results)
    take_pin_results(run, pin_specs, pin_results)
    take_receiver_results(run, receiver_specs, receiver_results)
    take_literal_results(run, literal_specs, literal_results)
    apply_floors(run)
    for step in run.planned():
        build_arcs(step)


def take_arc_results(run: Run, specs: list, results: list) -> None:
    """A pin pair's chunks joined again; a pair that does not switch is a floor, any other failed
    point a tool failure."""
    joined: dict = {}
    for spec, records in zip(specs, results):
        key = (spec["flavour"], spec["cell"], spec["vdd"], spec["pin"], spec["out"])
        points, recs = joined.setdefault(key, ([], []))
        points.extend(spec["points"])
        recs.extend(records)
    for (flavour, name, vdd, pin, out), (points, records) in joined.items():
        step = run.steps[(flavour, name, vdd)]
        bad = [(p, x["error"]) for p, x in zip(points, records) if "error" in x]
        verdict = classify(records)
        if verdict == "no_switch":
            p, message = bad[0]
            note_floor(run.floors, flavour, name, vdd, f"does not switch: {pin}->{out} slew {p['slew'] * 1e12:.4g} ps "
                       f"load {p['load'] * 1e15:.4g} fF: {message} ({len(bad)} points)")
        elif verdict == "failed":
            p, message = next((p, m) for p, x in zip(points, records) if "error" in x and not x.get("no_switch")
                              for m in [x["error"]])
            pair = next(q for q in step.cell.pairs if (q.pin, q.out) == (pin, out))
            run.fail(step, f"{name} {pin}->{out} {vdd:g} V slew {p['slew'] * 1e12:.4g} ps load "
                     f"{p['load'] * 1e15:.4g} fF state {pair.states[p['state']]}", f"{message} ({len(bad)} points failed)")
        else:
            step.results[(pin, out)] = {(p["state"], p["x1"], p["x2"]): x for p, x in zip(points, records)}


def take_pin_results(run: Run, specs: list, results: list) -> None:
    for spec, result in zip(specs, results):
        step = run.steps[(spec["flavour"], spec["cell"], spec["vdd"])]
        if "error" in result:
            run.fail(step, f"{spec['cell']} {spec['pin']} {spec['vdd']:g} V pin capacitance", result["error"])
        else:
            step.pins[spec["pin"]] = {"rise": result["rise"] * lw.CAP_FF, "fall": result["fall"] * lw.CAP_FF}


def receiver_specs_of(common: dict, cell: Cell, g) -> list[dict]:
    """One receiver model an input pin, in its first arc: the one the wire RC check takes."""
    firsts = {}
    for arc in cell.arcs:
        firsts.setdefault(arc.pin, arc)
    return [spec for arc in firsts.values() for spec in receiver_arc_specs(common, cell, arc, g)]


def receiver_arc_specs(common: dict, cell: Cell, arc, g) -> list[dict]:
    """The receiver model's points of one arc's related pin: its first side state, at three slews and
    three loads of the grid on its output (RECEIVER_SLEWS, RECEIVER_LOADS)."""
    pair = next(p for p in cell.pairs if (p.pin, p.out) == (arc.pin, arc.out))
    first = next(n for n, (st, se) in enumerate(zip(pair.states, pair.senses)) if se == arc.sense and st in arc.states)
    return [dict(common, pin=pair.pin, out=pair.out, states=[pair.states[first]], senses=[pair.senses[first]],
                 receiver={"sense": arc.sense, "x1": g.index_1[i], "x2": g.index_2[j]},
                 point={"state": 0, "slew": g.index_1[i] * 1e-12, "load": g.index_2[j] * 1e-15})
            for i in RECEIVER_SLEWS for j in RECEIVER_LOADS]


def take_receiver_results(run: Run, specs: list, results: list) -> None:
    """Each pin's receiver tables, kept under its first arc: C1 and C2 of each input edge on its
    (slew, load) points; a failed point is a tool failure of its step."""
    for spec, result in zip(specs, results):
        step = run.steps[(spec["flavour"], spec["cell"], spec["vdd"])]
        where = f"{spec['cell']} {spec['pin']}->{spec['out']} {spec['receiver']['sense']} {spec['vdd']:g} V receiver model"
        if "error" in result:
            run.fail(step, where, result["error"])
            continue
        key = (spec["pin"], spec["out"], spec["receiver"]["sense"])
        found = step.receivers.setdefault(key, {})
        found[(spec["receiver"]["x1"], spec["receiver"]["x2"])] = result["receiver"]


def receiver_tables(measured: dict) -> dict:
    """{index_1, index_2, rise: [C1 rows, C2 rows], fall: [...]} (ps, fF) from {(x1, x2): record}."""
    index_1, index_2 = sorted({x1 for x1, _ in measured}), sorted({x2 for _, x2 in measured})
    if len(measured) != len(index_1) * len(index_2):
        raise SweepError(f"receiver model: {len(measured)} points do not fill a {len(index_1)} by {len(index_2)} grid")
    return dict(index_1=index_1, index_2=index_2,
                **{edge: [[[measured[(x1, x2)][edge][part] * lw.CAP_FF for x2 in index_2] for x1 in index_1]
                          for part in (0, 1)] for edge in ("rise", "fall")})


def take_literal_results(run: Run, specs: list, results: list) -> None:
    """The literal inverter pair is a check of the method, not a table: its failure is named and fails
    the command, and the step is still judged by its own tables."""
    for spec, result in zip(specs, results):
        step = run.steps[(spec["flavour"], spec["cell"], spec["vdd"])]
        if "error" in result:
            run.failures.append((f"{spec['cell']} {spec['vdd']:g} V literal driver", result["error"]))
        else:
            step.literal = {"spec": spec, "result": result}


def build_arcs(step: Step) -> None:
    """(Re)assemble every arc of a step from its pin pairs' results on its current grid."""
    step.arcs = []
    for pair in step.cell.pairs:
        results = step.results[(pair.pin, pair.out)]
        for arc in (a for a in step.cell.arcs if (a.pin, a.out) == (pair.pin, pair.out)):
            ids = [n for n, (st, se) in enumerate(zip(pair.states, pair.senses)) if se == arc.sense and st in arc.states]
            tables, winners = assemble(ids, results, step.grid.index_1, step.grid.index_2)
            receiver = step.receivers.get((arc.pin, arc.out, arc.sense))
            step.arcs.append({"pin": arc.pin, "out": arc.out, "sense": arc.sense, "when": arc.when,
                              "sdf_cond": arc.sdf_cond, "tables": tables, "state_ids": ids, "pair": pair,
                              "receiver": receiver_tables(receiver) if receiver else None,
                              "winners": {f"{e}:{i}:{j}": str(pair.states[w]) for (e, i, j), w in winners.items()},
                              "waves": output_waves(results, winners, step.grid.index_1, step.grid.index_2)})


def output_waves(results: dict, winners: dict, index_1: list, index_2: list) -> dict:
    """Each edge's output waveform at every grid point, from the side state that won its delay entry:
    {edge: [[crossing times in ps at jobs.WAVE_SHARES, None where not reached] for each load] for each
    slew}."""
    waves = {}
    for edge in ("rise", "fall"):
        rows = []
        for i, x1 in enumerate(index_1):
            row = []
            for j, x2 in enumerate(index_2):
                times = results[(winners[(edge, i, j)], x1, x2)][edge]["wave"]
                row.append([None if x is None else round(x * lw.TIME_PS, 4) for x in times])
            rows.append(row)
        waves[edge] = rows
    return waves


# ---------------------------------------------------------------- phase 5: refinement

def run_refinement(run: Run) -> None:
    """Check the centres of a band of grid cells; split the worst within the size budget; run the
    added grid points; a cell whose centre still misses by the whole bound is left out."""
    specs = []
    for step in run.planned():
        g = step.grid
        for n, arc in enumerate(step.arcs):
            # the centre of each grid cell of the band where the interpolation has missed in our
            # runs (the first two load intervals and the last two slew intervals: runs
            # sweep-20261219T221757Z-9854ddd2, sweep-20261219T223153Z-4f9ad518), under every side
            # state of the arc, so that the direct value is the slowest state's, as a table entry is
            points = []
            for i, j in refine.band(len(g.index_1), len(g.index_2)):
                x1 = float(sig5(refine.mid(g.index_1[i], g.index_1[i + 1])))
                x2 = float(sig5(refine.mid(g.index_2[j], g.index_2[j + 1])))
                points += [{"state": st, "slew": x1 * 1e-12, "load": x2 * 1e-15, "x1": x1, "x2": x2, "i": i, "j": j}
                           for st in arc["state_ids"]]
            specs.append(pair_spec(common_spec(run, step), arc["pair"], points, purpose="refine", arc_index=n))
    results = pool_map(run, jobs.arc_job, specs, "refinement mid-points", lambda s: len(s["points"]))
    found: dict = {}
    for spec, records in zip(specs, results):
        step = run.steps[(spec["flavour"], spec["cell"], spec["vdd"])]
        if run.failed_point(step, spec, records, "refinement mid-point"):
            continue
        arc = step.arcs[spec["arc_index"]]
        centre = {(p["x1"], p["x2"]): (p["i"], p["j"]) for p in spec["points"]}
        direct = slowest_direct(spec["points"], records, arc["state_ids"])
        for edge in ("rise", "fall"):
            for n, kind in enumerate((f"cell_{edge}", f"{edge}_transition")):
                checks = [(*centre[(x1, x2)], x1, x2, values[n] * lw.TIME_PS)
                          for (x1, x2, e), values in direct.items() if e == edge]
                refine.misses(step.grid.index_1, step.grid.index_2, arc["tables"][kind], checks,
                              found.setdefault(step.key, {}))
    added, bases = [], {}
    for step in run.planned():
        bases[step.key] = step.grid
        added += plan_refinement(run, step, found.get(step.key, {}))
    results = pool_map(run, jobs.arc_job, added, "refined grid points", lambda s: len(s["points"]))
    for spec, records in zip(added, results):
        step = run.steps[(spec["flavour"], spec["cell"], spec["vdd"])]
        if run.failed_point(step, spec, records, "refined grid point"):
            continue
        step.results[(spec["pin"], spec["out"])].update({(p["state"], p["x1"], p["x2"]): x
                                                          for p, x in zip(spec["points"], records)})
    for step in run.planned():
        if step.refined and step.refined["split"]:
            fit_refinement(run, step, found[step.key], bases[step.key])


def refined_grid(base: Grid, split: dict) -> Grid:
    """The grid with the middle of each split interval added, at the digits the tables are written with."""
    return Grid([float(sig5(x)) for x in refine.refined(base.index_1, split.get(1, []))],
                [float(sig5(x)) for x in refine.refined(base.index_2, split.get(2, []))], base.kv)


def written_size(run: Run, step: Step) -> int:
    """The bytes of the step's Liberty file as write_steps would write it now."""
    driver, cell = payload(step, run.thr.derate)
    name = lw.library_name(step.cell.flavour, run.opts.corner, step.vdd, run.thr_name)
    return len(lw.library_text(name, step.cell.header, dict(run.thr.__dict__), step.vdd, run.temp, driver,
                               run.run_id, cell).encode())


def fit_refinement(run: Run, step: Step, found: dict, base: Grid) -> None:
    """Assemble the refined tables; a file that would pass the size budget (the plan's bytes a point are a
    mean) keeps the largest part of its split that fits, whose points have all been run. A step whose
    cell missing by the whole bound would then be left unsplit is left out."""
    def fits_with(split: dict) -> bool:
        step.grid = refined_grid(base, split)
        build_arcs(step)
        return fits(written_size(run, step))
    planned = step.refined["split"]
    split = refine.trim(found, planned, fits_with)
    if split is None:
        step.end(LEFT_OUT, f"size budget spent: no part of the split {planned} fits under {MAX_BYTES} bytes "
                 "and splits every grid cell whose centre misses by the whole bound")
        return
    if split != planned:
        step.refined["split"], step.refined["planned"] = split, planned


def plan_refinement(run: Run, step: Step, found: dict) -> list[dict]:
    """The split of one step's grid within its size budget; returns the jobs of the added points."""
    if not found:
        return []
    g = step.grid
    # the budget from the file as it would be written now: each added index point adds a row
    # (slew) or a column (load) to every table of the cell
    size = written_size(run, step)
    table_bytes = sum(len(sig5(x)) + 2 for a in step.arcs for t in a["tables"].values() for row in t for x in row)
    per_point = table_bytes // min(len(g.index_1), len(g.index_2)) + 2 * 17 * 8
    budget = refine.point_budget(size, MAX_BYTES, per_point)
    split = refine.plan(found, budget)
    step.refined = {"misses": {f"{i},{j}": round(m.error, 3) for (i, j), m in found.items()}, "split": split,
                    "budget": budget}
    over = refine.unsplit_over_bound(found, split)
    if over:
        (wi, wj), worst = max(over.items(), key=lambda kv: (kv[1].share, kv[0]))
        step.end(LEFT_OUT, f"size budget spent ({budget} index points); the centre of grid cell slew "
                 f"{g.index_1[wi]:g}-{g.index_1[wi + 1]:g} ps, load {g.index_2[wj]:g}-{g.index_2[wj + 1]:g} fF "
                 f"misses by {worst.error:.2f} ps, past 5% or 2 ps ({worst.bound:.2f} ps; {len(over)} cells)")
        return []
    if not split:
        return []
    step.grid = refined_grid(g, split)
    index_1, index_2 = step.grid.index_1, step.grid.index_2
    common = common_spec(run, step)
    jobs_ = []
    for pair in step.cell.pairs:
        results = step.results[(pair.pin, pair.out)]
        points = [p for p in grid_points(len(pair.states), index_1, index_2) if (p["state"], p["x1"], p["x2"]) not in results]
        jobs_ += chunks(lambda pts, pair=pair: pair_spec(common, pair, pts), points)
    return jobs_


# ---------------------------------------------------------------- phase 6: unseen points and the method's checks

def run_gate(run: Run) -> None:
    """Fixed-seed off-grid points against each table; at one point a step, signoff's reltol against
    ours and the normalised driver against the literal inverter pair."""
    specs = []
    for step in run.planned():
        g = step.grid
        common = common_spec(run, step)
        for pair in step.cell.pairs:
            rng = random.Random(f"{SEED}:{step.cell.flavour}:{run.opts.corner}:{step.cell.name}:{vdd_name(step.vdd)}:"
                                f"{run.thr_name}:{pair.pin}:{pair.out}")
            points = [{"state": st, "slew": x1 * 1e-12, "load": x2 * 1e-15, "x1": x1, "x2": x2}
                      for x1, x2 in unseen_points(g.index_1, g.index_2, rng) for st in range(len(pair.states))]
            specs.append(pair_spec(common, pair, points, purpose="unseen"))
        point = [{"state": 0, "slew": g.index_1[3] * 1e-12, "load": g.index_2[3] * 1e-15}]
        specs.append(pair_spec(common, step.cell.pairs[0], point, purpose="numerics", reltol=NUMERICS_RELTOL))
        specs.append(pair_spec(common, step.cell.pairs[0], point, purpose="numerics_ref"))
        if step.literal:
            spec, result = step.literal["spec"], step.literal["result"]
            points = [{"state": 0, "slew": result[e]["in_slew"], "load": spec["point"]["load"], "edge": e}
                      for e in ("rise", "fall")]
            specs.append(dict({k: v for k, v in spec.items() if k != "point"}, points=points, purpose="literal"))
    results = pool_map(run, jobs.arc_job, specs, "unseen points and literal comparison", lambda s: len(s["points"]))
    rows: dict = {}
    for spec, records in zip(specs, results):
        step = run.steps[(spec["flavour"], spec["cell"], spec["vdd"])]
        if run.failed_point(step, spec, records, f"{spec['purpose']} run"):
            continue
        if spec["purpose"] in ("numerics", "numerics_ref"):
            step.numerics[spec["purpose"]] = records[0]
        elif spec["purpose"] == "literal":
            literal = step.literal["result"]
            step.literal["report"] = {e: {"literal_ps": literal[e]["delay"] * 1e12, "shape_ps": x[e]["delay"] * 1e12,
                                          "in_slew_ps": literal[e]["in_slew"] * 1e12}
                                      for e, x in zip(("rise", "fall"), records) if e in x}
        else:
            for arc in (a for a in step.arcs if (a["pin"], a["out"]) == (spec["pin"], spec["out"])):
                direct = slowest_direct(spec["points"], records, arc["state_ids"])
                rows.setdefault(step.key, []).extend(gate_comparisons(arc, step.grid, direct))
    for step in run.planned():
        if step.key not in rows:
            step.end(TOOL_FAILURE, "no unseen-point result")
            continue
        step.gate = gate_summary(rows[step.key])
        if step.gate["misses"]:
            step.end(LEFT_OUT, f"unseen-point gate missed, worst {step.gate['worst_pct']:.1f}%: "
                     + "; ".join(step.gate["misses"][:3]))


# ---------------------------------------------------------------- phase 7: write

def payload(step: Step, derate: float) -> tuple[dict, dict]:
    """The driver waveforms and the cell group's contents of one step, as written."""
    cell, g = step.cell, step.grid
    table0 = step.dc["table"]
    leakage = []
    for vector, watts in step.dc["leak"].items():
        literals = [(p if bit else f"!{p}") for p, bit in zip(cell.inputs, vector)]
        literals += [(o if table0[vector][o] else f"!{o}") for o in cell.outputs]
        leakage.append(("(" + " * ".join(literals) + ")", watts * lw.POWER_PW))
    missing = [p for p in cell.inputs if p not in step.pins]
    if missing:
        raise SweepError(f"{cell.name} {step.vdd:g} V: no pin capacitance measured for pin {', '.join(missing)}")
    # the driver block is the library's, shared by every cell of the step: it is written on the grid
    # before refinement, and its times, linear in the slew, interpolate exactly at a refined slew
    slews = grid_of(cell, g.kv).index_1
    driver = {"index_1": slews, "levels": step.shape["rise"]["levels"],
              "rise": [[t * 1e12 for t in Shape(**step.shape["rise"]).times(x * 1e-12, derate)] for x in slews],
              "fall": [[t * 1e12 for t in Shape(**step.shape["fall"]).times(x * 1e-12, derate)] for x in slews]}
    group = {"name": cell.name, "area": cell.area, "index_1": g.index_1, "index_2": g.index_2,
             "cell_leakage": sum(w for _, w in leakage) / len(leakage), "leakage": leakage,
             "pins": {p: step.pins[p] for p in cell.inputs}, "outputs": cell.functions, "arcs": step.arcs}
    return driver, group


def write_steps(run: Run, stage: Path) -> None:
    for step in run.planned():
        try:
            driver, group = payload(step, run.thr.derate)
        except SweepError as e:
            run.fail(step, f"{step.cell.name} {step.vdd:g} V", str(e))
            continue
        fl = step.cell.flavour
        folder = stage / fl / run.opts.corner / vdd_name(step.vdd) / run.thr_name
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{step.cell.name}.lib"
        size = lw.write_cell(path, lw.library_name(fl, run.opts.corner, step.vdd, run.thr_name), step.cell.header,
                             dict(run.thr.__dict__), step.vdd, run.temp, driver, run.run_id, group)
        if not fits(size):
            path.unlink()
            step.end(LEFT_OUT, f"Liberty file of {size} bytes, over the {MAX_BYTES}-byte budget (architecture, section 10)")
            continue
        publish_mod.write_atomic(waves_path(path), waves_text(run, step, path).encode())
        step.path, step.bytes = str(path), size
        step.status = WRITTEN


def waves_path(liberty: Path) -> Path:
    """The file beside a cell's Liberty that holds its arcs' output waveforms."""
    return liberty.with_suffix(".waves.json")


def waves_text(run: Run, step: Step, liberty: Path) -> str:
    """Every arc's output waveform at every grid point of the written tables (build_arcs), in ps and fF:
    the waveform tables a current-source driver is built from (tracepi/rc/current.py). They stay out of
    the Liberty file, whose size budget they would spend many times over."""
    arcs = [{"related_pin": a["pin"], "pin": a["out"], "timing_sense": a["sense"], "when": a["when"],
             "rise": a["waves"]["rise"], "fall": a["waves"]["fall"]} for a in step.arcs]
    return json.dumps({"written_by": "tracepi sweep (tracepi/sweep.py)", "run_id": run.run_id,
                       "liberty": liberty.name, "cell": step.cell.name, "vdd": step.vdd, "threshold_set": run.thr_name,
                       "shares": list(jobs.WAVE_SHARES), "index_1_ps": step.grid.index_1,
                       "index_2_ff": step.grid.index_2, "arcs": arcs}) + "\n"


# ---------------------------------------------------------------- the run

def plan_run(opts: Options) -> Run:
    cells = read_cells(opts)
    header = next(iter(cells.values())).header
    thr = measure.Thresholds.from_header(header)
    if opts.thresholds:
        thr = thr.with_slew(*opts.thresholds)
    nominal, temp = header.nom_voltage, header.nom_temperature
    # without --vdd-min a sweep goes down to its last step above 0 V; each cell's floor ends it
    vmin = opts.vdd_min if opts.vdd_min is not None else lowest_step(nominal, opts.vdd_step)
    supplies = steps(nominal, opts.vdd_step, vmin)
    build = Path(opts.build).resolve()
    steps_ = {(c.flavour, c.name, v): Step(c, v) for c in cells.values() for v in supplies}
    return Run(opts=opts, run_id=run_id(opts), build=build, thr=thr, thr_name=thr_name(opts), nominal=nominal,
               temp=temp, supplies=supplies, cells=cells, steps=steps_,
               base={"build": str(build), "corner": opts.corner, "temp": temp, "thr": dict(thr.__dict__)})


def run_sweep(opts: Options) -> Outcome:
    run = plan_run(opts)
    started = time.time()
    # worker folders are build/run/w<pid>, one a process: another sweep on the same build folder may be
    # running, so only this pool's are removed when it ends
    with pool_mod.workers(opts.workers, run.build / "run") as executor:
        run.executor = executor
        run_truth(run)
        derive_function(run)
        apply_floors(run)
        run_driver(run)
        run_arcs(run)
        run_refinement(run)
        run_gate(run)
    rundir = run.build / "runs" / run.run_id
    write_steps(run, rundir / "lib")
    apply_floors(run)
    out = outcome(run)
    publish_mod.publish(run.build, run.run_id, out.written, out.left_out)
    write_record(run, out, rundir, time.time() - started)
    return out


def outcome(run: Run) -> Outcome:
    """The steps by status: written, left out (a floor named once, at the floor), failures."""
    out = Outcome(failures=list(run.failures), build=run.opts.build)
    corner, thr = run.opts.corner, run.thr_name
    for step in run.steps.values():
        fl, name, v = step.key
        if step.status == WRITTEN:
            out.written.append((fl, corner, v, thr, name, step.path))
            out.report.setdefault("cells", []).append(step_report(run, step))
        elif step.status in (LEFT_OUT, TOOL_FAILURE):
            floor = run.floors.get((fl, name))
            if floor is not None and v <= floor[0]:
                continue     # named once, by its floor below; its failures stay in out.failures
            out.left_out.append((fl, corner, v, thr, name, step.reason))
    for (fl, name), (v, reason) in sorted(run.floors.items()):
        below = [x for x in run.supplies if x < v]
        out.left_out.append((fl, corner, v, thr, name, f"floor: {reason}"
                             + (f"; the {len(below)} steps below are not characterised" if below else "")))
        out.floors.append({"flavour": fl, "corner": corner, "cell": name, "floor": v,
                           "last_working": last_working(run.supplies, v), "reason": reason})
    out.report["run_id"] = run.run_id
    return out


def step_report(run: Run, step: Step) -> dict:
    g = step.grid
    numerics = {}
    if "numerics" in step.numerics and "numerics_ref" in step.numerics:
        for e in ("rise", "fall"):
            loose, ours = step.numerics["numerics"][e]["delay"], step.numerics["numerics_ref"][e]["delay"]
            numerics[e] = {"loose_ps": loose * 1e12, "ours_ps": ours * 1e12, "pct": 100 * (loose - ours) / ours}
    # the reference point on the grid before refinement, the same for every step of a cell
    reference = (float(sig5(step.cell.index_1[figures.REF[0]] * g.kv)), step.cell.index_2[figures.REF[1]])
    _, group = payload(step, run.thr.derate)
    return {"flavour": step.cell.flavour, "corner": run.opts.corner, "vdd": step.vdd, "thr": run.thr_name,
            "cell": step.cell.name, "bytes": step.bytes, "k_v": g.kv, "unseen_worst_pct": step.gate["worst_pct"],
            "unseen_worst_ps": step.gate["worst_ps"], "unseen_count": step.gate["count"],
            "points": run.tally.get(step.key, {}), "literal": step.literal.get("report", {}), "numerics": numerics,
            "figures": figures.cell_figures(step.arcs, group["cell_leakage"], reference[1], step.vdd,
                                            (g.index_1, g.index_2), reference),
            "unseen_errors": step.gate["errors"], "refined": step.refined,
            "grid": {"index_1": g.index_1, "index_2": g.index_2},
            "winners": {f"{a['pin']}->{a['out']}:{a['sense']}": a["winners"] for a in step.arcs}}


def write_record(run: Run, out: Outcome, rundir: Path, wall: float) -> None:
    record = {"run_id": run.run_id, "command": run.opts.command, "commit": _commit(), "seed": SEED,
              "ngspice": jobs.spice.ngspice_version(), "options": dict(run.opts.__dict__),
              "threshold_set": run.thr_name, "nominal": run.nominal, "temperature": run.temp,
              "supplies": run.supplies, "wall_s": wall,
              "written": [[w[4], vdd_name(w[2])] for w in out.written],
              "left_out": [list(x) for x in out.left_out], "failures": [list(x) for x in out.failures],
              "steps": [{"flavour": s.cell.flavour, "cell": s.cell.name, "vdd": s.vdd, "status": s.status,
                         "reason": s.reason} for s in run.steps.values()],
              "report": out.report, "floors": out.floors,
              "points": [{"flavour": k[0], "cell": k[1], "vdd": k[2], **v} for k, v in run.tally.items()],
              "ngspice_s": sum(v["ngspice_s"] for v in run.tally.values())}
    rundir.mkdir(parents=True, exist_ok=True)
    temporary = rundir / ".record.json.tmp"
    temporary.write_text(json.dumps(record, indent=1, default=str))
    os.replace(temporary, rundir / "record.json")


def summary(out: Outcome) -> str:
    """One screen: per cell and flavour the steps written and the worst unseen error, each floor, what
    was left out and every failure."""
    lines = [f"run {out.report.get('run_id')}: {len(out.written)} Liberty files written, "
             f"{len(out.left_out)} left out, {len(out.failures)} failures"]
    groups: dict = {}
    for c in out.report.get("cells", []):
        groups.setdefault((c["cell"], c["flavour"], c["corner"], c["thr"]), []).append(c)
    for (cell, fl, corner, thr), cs in groups.items():
        worst = max(cs, key=lambda c: (c["unseen_worst_pct"], -c["vdd"]))
        lines.append(f"  written  {cell} {fl} {corner} {thr} at {', '.join(vdd_name(c['vdd']) for c in cs)}: "
                     f"unseen worst {worst['unseen_worst_pct']:.2f}% at {vdd_name(worst['vdd'])}, "
                     f"largest file {max(c['bytes'] for c in cs)} bytes")
    for fl, corner, v, t, name, reason in out.left_out:
        lines.append(f"  left out {name} {fl} {corner} {vdd_name(v)} {t}: {reason[:300]}")
    for what, message in out.failures:
        lines.append(f"  FAILED   {what}: {message[:300]}")
    build = out.build
    lines.append(f"files: {build}/lib/cells/..., manifest {build}/lib/manifests/<run>.json, "
                 f"record {build}/runs/<run>/record.json")
    return "\n".join(lines)
