"""`tracepi sweep`: plans the jobs of a sweep, runs them on a pool of workers, assembles the tables,
holds them to the unseen-point gate, writes and publishes the Liberty (architecture, sections 1 to 11).
"""
from __future__ import annotations

import hashlib
import json
import os
import random
import shutil
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

from . import arcs as arcs_mod
from . import figures, jobs, kit, measure, refine, table, verilog
from .driver import Shape
from .liberty import header as hdr
from .liberty import write as lw
from .units import sig5, steps, vdd_name

NUMERICS_RELTOL = "1e-3"         # signoff's re-simulation tolerance (architecture, section 7)
MAX_BYTES = 50 * 1024          # one Liberty file (cell, flavour, corner, supply): under 50 KB
CHUNK = 25                   # points a job at most, so that one pin pair spreads over the workers
SEED = 20261219              # fixed seed of the unseen points, written into the run record
UNSEEN_RANDOM = 2            # random off-grid points a pin pair, besides one in the last interval
BOUND_PCT, BOUND_PS = 5.0, 2.0   # architecture, section 11: 5% or 2 ps, whichever is larger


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
class Outcome:
    written: list = field(default_factory=list)     # (flavour, corner, vdd, thr, cell, path)
    left_out: list = field(default_factory=list)    # (flavour, corner, vdd, thr, cell, reason)
    failures: list = field(default_factory=list)    # tool failures: (what, message)
    floors: list = field(default_factory=list)      # each cell's first step that does not work
    report: dict = field(default_factory=dict)


def thr_name(opts: Options) -> str:
    return "kit" if opts.thresholds is None else f"t{opts.thresholds[0]}{opts.thresholds[1]}"


def run_id(opts: Options) -> str:
    stamp = datetime.now(timezone.utc).strftime("%Y%m%dT%H%M%SZ")
    h = hashlib.sha256((json.dumps(opts.__dict__, sort_keys=True, default=str) + str(time.time_ns())).encode())
    return f"sweep-{stamp}-{h.hexdigest()[:8]}"


class Progress:
    def __init__(self, label: str, planned: int):
        self.label, self.planned, self.done = label, planned, 0
        self.tty = sys.stderr.isatty()

    def add(self, n: int):
        self.done += n
        end = "\r" if self.tty and self.done < self.planned else "\n"
        if self.tty or self.done >= self.planned:
            print(f"  {self.label}: {self.done} of {self.planned} points", end=end, file=sys.stderr, flush=True)


def _pool_map(pool, fn, specs: list, label: str, count, tally: dict | None = None) -> list:
    """Run the jobs on the pool in order of submission; tally points run, cached and failed per
    (flavour, cell, supply)."""
    prog = Progress(label, sum(count(s) for s in specs))
    futures = [pool.submit(fn, s) for s in specs]
    out = []
    for s, f in zip(specs, futures):
        r = f.result()
        out.append(r)
        prog.add(count(s))
        if tally is not None:
            t = tally.setdefault((s["flavour"], s.get("cell", "driver"), s["vdd"]),
                                 {"run": 0, "cached": 0, "failed": 0, "ngspice_s": 0.0})
            for x in (r if isinstance(r, list) else [r]):
                t["cached" if x.get("cached") else "run"] += 1
                t["failed"] += "error" in x
                t["ngspice_s"] += x.get("ngspice_s", 0.0)
    return out


def _commit() -> str:
    try:
        return subprocess.run(["git", "rev-parse", "HEAD"], capture_output=True, text=True).stdout.strip() or "none"
    except OSError:
        return "none"


def _worst(values: list[tuple]) -> tuple:
    return arcs_mod.worst_side_state(values)


def assemble(arc: arcs_mod.Arc, state_ids: list[int], results: dict, idx1: list, idx2: list) -> tuple[dict, dict]:
    """Tables of one arc: each delay entry the slowest of the arc's side states at that point, each
    transition entry the slowest transition of those states (each a maximum, as OpenSTA takes over
    conditional arcs; a transition taken from the delay's winner would jump where two states' delays
    cross); the energy is the delay winner's. results[(state, slew ps, load fF)] -> point record."""
    n1, n2 = len(idx1), len(idx2)
    t = {k: [[None] * n2 for _ in range(n1)] for k in
         ("cell_rise", "rise_transition", "rise_power", "cell_fall", "fall_transition", "fall_power")}
    winners = {}
    for i, x1 in enumerate(idx1):
        for j, x2 in enumerate(idx2):
            for edge in ("rise", "fall"):
                key, _ = _worst([(s, results[(s, x1, x2)][edge]["delay"]) for s in state_ids])
                r = results[(key, x1, x2)][edge]
                t[f"cell_{edge}"][i][j] = r["delay"] * lw.TIME_PS
                t[f"{edge}_transition"][i][j] = max(results[(s, x1, x2)][edge]["transition"]
                                                    for s in state_ids) * lw.TIME_PS
                t[f"{edge}_power"][i][j] = r["energy"] * lw.ENERGY_FJ
                winners[(edge, i, j)] = key
    return t, winners


def payload(k: tuple, c: dict, b: dict, dc: dict, shapes: dict, derate: float) -> tuple[dict, dict]:
    """The driver waveforms and the cell group's contents of one cell at one step, as written."""
    fl, name, v = k
    idx1, idx2, _ = c["grid"][v]
    table0 = dc[k]["table"]
    leak_rows = []
    for vec, w in dc[k]["leak"].items():
        lits = [(p if bit else f"!{p}") for p, bit in zip(c["inputs"], vec)]
        lits += [(o if table0[vec][o] else f"!{o}") for o in c["outputs"]]
        leak_rows.append(("(" + " * ".join(lits) + ")", w * lw.POWER_PW))
    sh = shapes[(fl, v)]
    drv = {"index_1": idx1, "levels": sh["rise"]["levels"],
           "rise": [[t * 1e12 for t in Shape(**sh["rise"]).times(x * 1e-12, derate)] for x in idx1],
           "fall": [[t * 1e12 for t in Shape(**sh["fall"]).times(x * 1e-12, derate)] for x in idx1]}
    cell = {"name": name, "area": c["area"], "index_1": idx1, "index_2": idx2,
            "cell_leakage": sum(w for _, w in leak_rows) / len(leak_rows), "leakage": leak_rows,
            "pins": {p: b.get("pins", {}).get(p, {"rise": 0.0, "fall": 0.0}) for p in c["inputs"]},
            "outputs": c["functions"], "arcs": b["arcs"]}
    return drv, cell


def build_arcs(b: dict, c: dict, vdd: float) -> None:
    """(Re)assemble every arc of a cell at one step from its pin pairs' results on the current grid."""
    idx1, idx2, _ = c["grid"][vdd]
    b["arcs"] = []
    for s, res in b["pairs"]:
        for a in (a for a in c["arcs"] if (a.pin, a.out) == (s["pin"], s["out"])):
            ids = [n for n, (st, se) in enumerate(zip(s["states"], s["senses"])) if se == a.sense and st in a.states]
            tables, winners = assemble(a, ids, res, idx1, idx2)
            b["arcs"].append({"pin": a.pin, "out": a.out, "sense": a.sense, "when": a.when, "sdf_cond": a.sdf_cond,
                              "tables": tables, "winners_ids": winners,
                              "winners": {f"{e}:{i}:{j}": str(s["states"][w]) for (e, i, j), w in winners.items()},
                              "state_ids": ids, "spec": s})


def _grid_points(states: int, idx1: list, idx2: list) -> list[dict]:
    return [{"state": st, "slew": x1 * 1e-12, "load": x2 * 1e-15, "x1": x1, "x2": x2}
            for st in range(states) for x1 in idx1 for x2 in idx2]


def unseen_points(index_1: list, index_2: list, rng: random.Random) -> list[tuple]:
    """Off-grid points: UNSEEN_RANDOM drawn over the grid, one in the last interval of both axes."""
    pts = []
    for _ in range(UNSEEN_RANDOM):
        i, j = rng.randrange(len(index_1) - 1), rng.randrange(len(index_2) - 1)
        pts.append((rng.uniform(index_1[i], index_1[i + 1]), rng.uniform(index_2[j], index_2[j + 1])))
    pts.append((rng.uniform(index_1[-2], index_1[-1]), rng.uniform(index_2[-2], index_2[-1])))
    return [(float(sig5(a)), float(sig5(b))) for a, b in pts]


def gate_error(table_value: float, direct: float) -> tuple[float, bool]:
    """Error (ps) of a table's interpolation against a direct run, and whether it is within
    5% or 2 ps, whichever is larger."""
    err = abs(table_value - direct)
    return err, err <= max(BOUND_PCT / 100 * abs(direct), BOUND_PS)


def classify(results: list[dict]) -> str:
    """'ok'; 'no_switch' when every failed point is an output that never completed its edge within
    the counted doublings of its window (the cell does not switch: a floor, DR6); 'failed' when any
    point failed otherwise (ngspice, a measurement): a tool failure, never a floor."""
    bad = [x for x in results if "error" in x]
    if not bad:
        return "ok"
    return "no_switch" if all(x.get("retry") for x in bad) else "failed"


def working_steps(supplies: list, floor) -> list:
    """The supplies above a cell's floor ((vdd, reason) or None): its sweep ends at the floor."""
    return [v for v in supplies if floor is None or v > floor[0]]


def note_floor(floors: dict, flavour: str, cell: str, vdd: float, reason: str) -> None:
    """Keep the highest supply at which a cell does not work: its sweep ends there."""
    if (flavour, cell) not in floors or vdd > floors[(flavour, cell)][0]:
        floors[(flavour, cell)] = (vdd, reason)


def run_sweep(opts: Options) -> Outcome:
    rid = run_id(opts)
    build = Path(opts.build).resolve()
    rundir = build / "runs" / rid
    stage = rundir / "lib"
    stage.mkdir(parents=True)
    # worker folders are build/run/w<pid>, one a process: another sweep on the same build folder may be
    # running, so none is removed here
    t_start = time.time()
    out = Outcome()
    tname = thr_name(opts)
    tally: dict = {}
    floors: dict = {}
    record = {"run_id": rid, "command": opts.command, "commit": _commit(), "seed": SEED,
              "ngspice": jobs.spice.ngspice_version(), "options": {k: v for k, v in opts.__dict__.items()},
              "threshold_set": tname}

    # ---- the kit's header and each cell's index grid
    cells = {}
    for fl in opts.flavours:
        for base in opts.cells:
            name = kit.full_name(base, fl)
            path = hdr.find_kit_lib(kit.lib_dir(), fl, opts.corner, name)
            h = hdr.read_header(path)
            ci = hdr.cell_index(path, name)
            ports = kit.subckt_ports(fl, name)
            cells[(fl, name)] = {"header": h, "index": ci, "ports": ports,
                                 "inputs": [p for p in ports if ci.pins.get(p) == "input"],
                                 "outputs": [p for p in ports if ci.pins.get(p) == "output"],
                                 "area": hdr.lef_area(kit.lef_dir(), fl, name)}
            if sorted(cells[(fl, name)]["inputs"] + cells[(fl, name)]["outputs"]) != sorted(ci.pins):
                raise kit.KitError(f"{name}: netlist ports {ports} and Liberty pins {sorted(ci.pins)} differ")
    first = next(iter(cells.values()))["header"]
    for (fl, name), c in cells.items():
        h = c["header"]
        if (h.nom_voltage, h.nom_temperature, h.thresholds) != (first.nom_voltage, first.nom_temperature, first.thresholds):
            raise hdr.LibertyError(f"{name}: its kit header ({h.path}) differs from {first.path} in supply, "
                                   "temperature or thresholds")
    nominal, temp = first.nom_voltage, first.nom_temperature
    thr = measure.Thresholds.from_header(first)
    if opts.thresholds:
        thr = thr.with_slew(*opts.thresholds)
    thr_d = dict(thr.__dict__)
    # without --vdd-min a sweep goes down to its last step above 0 V; each cell's floor ends it
    vmin = opts.vdd_min if opts.vdd_min is not None else opts.vdd_step
    supplies = steps(nominal, opts.vdd_step, vmin)
    base = {"build": str(build), "corner": opts.corner, "temp": temp, "thr": thr_d}
    record.update({"nominal": nominal, "temperature": temp, "supplies": supplies})

    with ProcessPoolExecutor(max_workers=opts.workers) as pool:
        # ---- phase 1: DC truth table and leakage of every cell at every supply
        cspecs = []
        for (fl, name), c in cells.items():
            for v in supplies:
                cspecs.append(dict(base, flavour=fl, vdd=v, cell=name, inputs=c["inputs"], outputs=c["outputs"],
                                   ports=c["ports"], vectors=[list(x) for x in arcs_mod.vectors(len(c["inputs"]))]))
        cres = _pool_map(pool, jobs.dc_job, cspecs, "truth and leakage", lambda s: len(s["vectors"]), tally)
        dc = {}
        for s, r in zip(cspecs, cres):
            key = (s["flavour"], s["cell"], s["vdd"])
            bad = [p["error"] for p in r if "error" in p]
            if bad:
                out.failures.append((f"{s['cell']} {s['vdd']:g} V DC", bad[0]))
                continue
            volts = {(tuple(p["vector"]), o): p["volts"][o] for p in r for o in s["outputs"]}
            try:
                dc[key] = {"table": arcs_mod.truth_table(s["inputs"], s["outputs"], volts, s["vdd"], s["cell"]),
                           "leak": {tuple(p["vector"]): p["leakage_w"] for p in r},
                           "static": {tuple(p["vector"]): p["vdd_static_w"] for p in r}}
            except arcs_mod.ArcError as e:
                note_floor(floors, s["flavour"], s["cell"], s["vdd"], f"does not work (DC): {e}")
        # function and arcs from nominal; every other step must give the same truth table
        plan = {}
        for (fl, name), c in cells.items():
            nomkey = (fl, name, supplies[0])
            if nomkey not in dc:
                continue
            table0 = dc[nomkey]["table"]
            try:
                c["verilog"] = verilog.check(name, c["inputs"], c["outputs"], table0)
            except verilog.VerilogError as e:
                for v in supplies:
                    out.left_out.append((fl, opts.corner, v, tname, name, f"function differs from the kit's Verilog: {e}"))
                continue
            c["functions"] = {o: arcs_mod.function(c["inputs"], table0, o) for o in c["outputs"]}
            c["arcs"] = arcs_mod.derive_arcs(c["inputs"], c["outputs"], table0)
            for v in supplies:
                k = (fl, name, v)
                if k not in dc:
                    continue
                if dc[k]["table"] != table0:
                    note_floor(floors, fl, name, v, "does not work (DC): truth table differs from nominal's")
                if v not in working_steps(supplies, floors.get((fl, name))):
                    continue
                plan[k] = c
        # ---- phase 2: the driver at nominal and at every supply where some cell works
        dspecs = [dict(base, flavour=fl, vdd=v) for fl, v in
                  sorted({(fl, v) for fl, _, v in plan} | {(fl, nominal) for fl in opts.flavours})]
        dres = _pool_map(pool, jobs.driver_job, dspecs, "driver", lambda s: 1, tally)
        shapes = {}
        for s, r in zip(dspecs, dres):
            if "error" not in r:
                shapes[(s["flavour"], s["vdd"])] = r
            elif r.get("retry"):
                # the inverter pair itself never completes its edge: no cell can be driven here
                for (fl, name) in cells:
                    if fl == s["flavour"]:
                        note_floor(floors, fl, name, s["vdd"], f"the driver's inverter pair does not switch: {r['error']}")
            else:
                out.failures.append((f"driver {s['flavour']} {s['vdd']:g} V", r["error"]))
        plan = {k: c for k, c in plan.items() if (k[0], k[2]) in shapes and (k[0], nominal) in shapes
                and k[2] in working_steps(supplies, floors.get((k[0], k[1])))}
        # ---- phase 3: transient arcs, pin capacitance, literal driver check
        aspecs, pspecs, lspecs = [], [], []
        for (fl, name, v), c in plan.items():
            sh, shn = shapes[(fl, v)], shapes[(fl, nominal)]
            kv = (sh["rise"]["slew"] + sh["fall"]["slew"]) / (shn["rise"]["slew"] + shn["fall"]["slew"])
            idx1 = [float(sig5(x * kv)) for x in c["index"].index_1]
            idx2 = list(c["index"].index_2)
            c.setdefault("grid", {})[v] = (idx1, idx2, kv)
            c.setdefault("ref_point", {})[v] = (idx1[figures.REF[0]], idx2[figures.REF[1]])
            shape = {"rise": {k: sh["rise"][k] for k in ("levels", "tau", "slew")},
                     "fall": {k: sh["fall"][k] for k in ("levels", "tau", "slew")}}
            static = {"".join(str(b_) for b_ in vec): w for vec, w in dc[(fl, name, v)]["static"].items()}
            common = dict(base, flavour=fl, vdd=v, cell=name, ports=c["ports"], inputs=c["inputs"], static=static,
                          shape=shape, kv=kv, load_scale=idx2[-1] / 23.04 * 1e-15)
            pairs = {}
            for a in c["arcs"]:
                pairs.setdefault((a.pin, a.out), []).append(a)
            for (pin, o), alist in pairs.items():
                states, senses = [], []
                for a in alist:
                    for st in a.states:
                        states.append(st)
                        senses.append(a.sense)
                pts = _grid_points(len(states), idx1, idx2)
                for n in range(0, len(pts), CHUNK):
                    aspecs.append(dict(common, pin=pin, out=o, states=states, senses=senses, points=pts[n:n + CHUNK]))
            for pin in c["inputs"]:
                a = next(a for a in c["arcs"] if a.pin == pin)
                pspecs.append(dict(common, pin=pin, out=a.out, states=[a.states[0]], senses=[a.sense],
                                   point={"state": 0, "slew": idx1[3] * 1e-12, "load": idx2[0] * 1e-15}))
            a = c["arcs"][0]
            lspecs.append(dict(common, pin=a.pin, out=a.out, states=[a.states[0]], senses=[a.sense],
                               point={"state": 0, "slew": idx1[3] * 1e-12, "load": idx2[3] * 1e-15}))
        ares = _pool_map(pool, jobs.arc_job, aspecs, "arcs", lambda s: len(s["points"]), tally)
        pres = _pool_map(pool, jobs.pincap_job, pspecs, "pin capacitance", lambda s: 1, tally)
        lres = _pool_map(pool, jobs.literal_job, lspecs, "literal driver", lambda s: 1, tally)

        # ---- assemble the tables (a pin pair's chunks joined again)
        joined = {}
        for s, r in zip(aspecs, ares):
            key = (s["flavour"], s["cell"], s["vdd"], s["pin"], s["out"])
            if key in joined:
                joined[key][0]["points"] = joined[key][0]["points"] + s["points"]
                joined[key][1].extend(r)
            else:
                joined[key] = (dict(s), list(r))
        built = {}
        for s, r in joined.values():
            k = (s["flavour"], s["cell"], s["vdd"])
            bad = [(p, x["error"]) for p, x in zip(s["points"], r) if "error" in x]
            if classify(r) == "no_switch":
                # every failed point is an output that never completed its edge: the cell does not
                # switch at this step (DR6), which ends its sweep; not a tool failure
                p, msg = bad[0]
                note_floor(floors, s["flavour"], s["cell"], s["vdd"],
                           f"does not switch: {s['pin']}->{s['out']} slew {p['slew'] * 1e12:.4g} ps load "
                           f"{p['load'] * 1e15:.4g} fF: {msg} ({len(bad)} points)")
                built.setdefault(k, {})["no_switch"] = True
                continue
            if bad:
                p, msg = bad[0]
                out.failures.append((f"{s['cell']} {s['pin']}->{s['out']} {s['vdd']:g} V slew "
                                     f"{p['slew'] * 1e12:.4g} ps load {p['load'] * 1e15:.4g} fF state {s['states'][p['state']]}",
                                     f"{msg} ({len(bad)} points failed)"))
                built.setdefault(k, {})["broken"] = True
                continue
            res = {(p["state"], p["x1"], p["x2"]): x for p, x in zip(s["points"], r)}
            built.setdefault(k, {}).setdefault("pairs", []).append((s, res))
        for k, b in built.items():
            if not (b.get("broken") or b.get("no_switch")):
                build_arcs(b, plan[k], k[2])
        for s, r in zip(pspecs, pres):
            k = (s["flavour"], s["cell"], s["vdd"])
            if "error" in r:
                out.failures.append((f"{s['cell']} {s['pin']} {s['vdd']:g} V pin capacitance", r["error"]))
                built.setdefault(k, {})["broken"] = True
            else:
                built.setdefault(k, {}).setdefault("pins", {})[s["pin"]] = {"rise": r["rise"] * lw.CAP_FF,
                                                                           "fall": r["fall"] * lw.CAP_FF}
        literal = {}
        for s, r in zip(lspecs, lres):
            k = (s["flavour"], s["cell"], s["vdd"])
            if "error" in r:
                out.failures.append((f"{s['cell']} {s['vdd']:g} V literal driver", r["error"]))
            else:
                literal[k] = (s, r)

        # ---- phase 3b: refinement where a mid-point misses the interpolation (refine.py)
        rspecs = []
        for k, b in built.items():
            if b.get("broken") or b.get("no_switch") or "arcs" not in b:
                continue
            idx1, idx2, _ = plan[k]["grid"][k[2]]
            for n, a in enumerate(b["arcs"]):
                pts = []
                # the centre of each grid cell of the band where the interpolation has missed in our
                # runs (the first two load intervals and the last two slew intervals: runs
                # sweep-20261219T221757Z-9854ddd2, sweep-20261219T223153Z-4f9ad518), under every side
                # state of the arc, so that the direct value is the slowest state's, as a table entry is
                for i, j in refine.band(len(idx1), len(idx2)):
                    x1 = float(sig5(refine.mid(idx1[i], idx1[i + 1])))
                    x2 = float(sig5(refine.mid(idx2[j], idx2[j + 1])))
                    for st in a["state_ids"]:
                        pts.append({"state": st, "slew": x1 * 1e-12, "load": x2 * 1e-15, "x1": x1, "x2": x2,
                                    "i": i, "j": j})
                spec = {kk: vv for kk, vv in a["spec"].items() if kk != "points"}
                rspecs.append(dict(spec, points=pts, purpose="refine", arc_index=n))
        rres = _pool_map(pool, jobs.arc_job, rspecs, "refinement mid-points", lambda s: len(s["points"]), tally)
        respecs = []
        for s, r in zip(rspecs, rres):
            k = (s["flavour"], s["cell"], s["vdd"])
            b = built[k]
            if any("error" in x for x in r):
                out.failures.append((f"{s['cell']} {s['pin']}->{s['out']} {s['vdd']:g} V refinement mid-point",
                                     next(x["error"] for x in r if "error" in x)))
                b["broken"] = True
                continue
            a = b["arcs"][s["arc_index"]]
            idx1, idx2, _ = plan[k]["grid"][k[2]]
            direct: dict = {}
            for p, x in zip(s["points"], r):
                for edge in ("rise", "fall"):
                    key = (p["i"], p["j"], p["x1"], p["x2"], edge)
                    d = direct.get(key, (-1.0, -1.0))
                    direct[key] = (max(d[0], x[edge]["delay"]), max(d[1], x[edge]["transition"]))
            for (i, j, x1, x2, edge), (dl, tr) in direct.items():
                for kind, val in ((f"cell_{edge}", dl), (f"{edge}_transition", tr)):
                    b.setdefault("refine_checks", {}).setdefault(kind + str(s["arc_index"]), []).append(
                        (i, j, x1, x2, val * lw.TIME_PS, a["tables"][kind]))
        for k, b in built.items():
            if "refine_checks" not in b or b.get("broken"):
                continue
            idx1, idx2, kv = plan[k]["grid"][k[2]]
            miss: dict = {}
            b["miss_bound"] = {}
            for checks in b["refine_checks"].values():
                values = checks[0][5]
                for cell_ij, err in refine.misses(idx1, idx2, values, [c[:5] for c in checks]).items():
                    direct = next(c[4] for c in checks if (c[0], c[1]) == cell_ij)
                    bound = max(BOUND_PCT / 100 * abs(direct), BOUND_PS)
                    if err / bound > miss.get(cell_ij, 0.0) / b["miss_bound"].get(cell_ij, BOUND_PS):
                        miss[cell_ij] = err
                        b["miss_bound"][cell_ij] = bound
            if not miss:
                continue
            # the budget from the file as it would be written now: each added index point adds a row
            # (slew) or a column (load) to every table of the cell
            drv, cell = payload(k, plan[k], b, dc, shapes, thr.derate)
            size = len(lw.library_text("x", plan[k]["header"], thr_d, k[2], temp, drv, "x", cell).encode())
            table_bytes = sum(len(sig5(x)) + 2 for a in b["arcs"] for t in a["tables"].values() for r in t for x in r)
            per_point = table_bytes // min(len(idx1), len(idx2)) + 2 * 17 * 8
            budget = refine.point_budget(size, MAX_BYTES, per_point)
            todo = refine.plan(miss, budget)
            b["refined"] = {"misses": {f"{i},{j}": round(v, 3) for (i, j), v in miss.items()}, "split": todo,
                            "budget": budget}
            # a grid cell whose centre misses by more than the bound itself and that the budget could
            # not split leaves the cell out at this step (architecture, section 6)
            over = {ij: e for ij, e in miss.items() if e > b["miss_bound"].get(ij, BOUND_PS)
                    and not (ij[0] in todo.get(1, []) and ij[1] in todo.get(2, []))}
            if over:
                (wi, wj), we = max(over.items(), key=lambda kv: kv[1])
                b["budget_spent"] = (f"size budget spent ({budget} index points); the centre of grid cell "
                                     f"slew {idx1[wi]:g}-{idx1[wi + 1]:g} ps, load {idx2[wj]:g}-{idx2[wj + 1]:g} fF "
                                     f"misses by {we:.2f} ps, past 5% or 2 ps ({len(over)} cells)")
            if not todo:
                continue
            new1 = [float(sig5(x)) for x in refine.refined(idx1, todo.get(1, []))]
            new2 = [float(sig5(x)) for x in refine.refined(idx2, todo.get(2, []))]
            plan[k]["grid"][k[2]] = (new1, new2, kv)
            for s, res in b["pairs"]:
                pts = [p for p in _grid_points(len(s["states"]), new1, new2) if (p["state"], p["x1"], p["x2"]) not in res]
                for n in range(0, len(pts), CHUNK):
                    respecs.append(dict({kk: vv for kk, vv in s.items() if kk != "points"}, points=pts[n:n + CHUNK]))
        reres = _pool_map(pool, jobs.arc_job, respecs, "refined grid points", lambda s: len(s["points"]), tally)
        for s, r in zip(respecs, reres):
            k = (s["flavour"], s["cell"], s["vdd"])
            if any("error" in x for x in r):
                out.failures.append((f"{s['cell']} {s['pin']}->{s['out']} {s['vdd']:g} V refined grid point",
                                     next(x["error"] for x in r if "error" in x)))
                built[k]["broken"] = True
                continue
            for sp, res in built[k]["pairs"]:
                if (sp["pin"], sp["out"]) == (s["pin"], s["out"]):
                    res.update({(p["state"], p["x1"], p["x2"]): x for p, x in zip(s["points"], r)})
        for k, b in built.items():
            if b.get("refined", {}).get("split") and not b.get("broken"):
                build_arcs(b, plan[k], k[2])

        # ---- phase 4: unseen points, and the direct runs that compare the literal driver
        uspecs = []
        for k, b in built.items():
            if b.get("broken") or b.get("no_switch") or "arcs" not in b:
                continue
            fl, name, v = k
            idx1, idx2, _ = plan[k]["grid"][v]
            seen = set()
            for a in b["arcs"]:
                s = a["spec"]
                if (s["pin"], s["out"]) in seen:
                    continue
                seen.add((s["pin"], s["out"]))
                rng = random.Random(f"{SEED}:{fl}:{opts.corner}:{name}:{vdd_name(v)}:{tname}:{s['pin']}:{s['out']}")
                upts = unseen_points(idx1, idx2, rng)
                pts = [{"state": st, "slew": x1 * 1e-12, "load": x2 * 1e-15, "u": n}
                       for n, (x1, x2) in enumerate(upts) for st in range(len(s["states"]))]
                uspecs.append(dict({kk: vv for kk, vv in s.items() if kk != "points"}, points=pts, upts=upts,
                                   purpose="unseen"))
        # the numerics check: one grid point per cell and step at signoff's looser reltol and at ours
        for k, b in built.items():
            if b.get("broken") or b.get("no_switch") or "arcs" not in b:
                continue
            s = b["arcs"][0]["spec"]
            idx1, idx2, _ = plan[k]["grid"][k[2]]
            pt = [{"state": 0, "slew": idx1[3] * 1e-12, "load": idx2[3] * 1e-15}]
            base_spec = {kk: vv for kk, vv in s.items() if kk != "points"}
            uspecs.append(dict(base_spec, points=pt, purpose="numerics", reltol=NUMERICS_RELTOL))
            uspecs.append(dict(base_spec, points=pt, purpose="numerics_ref"))
        for k, (s, r) in literal.items():
            if k in built and not built[k].get("broken") and not built[k].get("no_switch"):
                sp = dict({kk: vv for kk, vv in s.items() if kk != "point"}, purpose="literal")
                sp["points"] = [{"state": 0, "slew": r[e]["in_slew"], "load": s["point"]["load"], "edge": e}
                                for e in ("rise", "fall")]
                uspecs.append(sp)
        ures = _pool_map(pool, jobs.arc_job, uspecs, "unseen points and literal comparison", lambda s: len(s["points"]), tally)

    # ---- the unseen-point gate and the literal-driver difference
    gate = {}
    lit_report = {}
    numerics = {}
    for s, r in zip(uspecs, ures):
        k = (s["flavour"], s["cell"], s["vdd"])
        bad = [x["error"] for x in r if "error" in x]
        if bad:
            out.failures.append((f"{s['cell']} {s['pin']}->{s['out']} {s['vdd']:g} V {s['purpose']} run", bad[0]))
            built[k]["broken"] = True
            continue
        if s["purpose"] in ("numerics", "numerics_ref"):
            numerics.setdefault(k, {})[s["purpose"]] = r[0]
            continue
        if s["purpose"] == "literal":
            lit = literal[k][1]
            lit_report[k] = {e: {"literal_ps": lit[e]["delay"] * 1e12, "shape_ps": x[e]["delay"] * 1e12,
                                 "in_slew_ps": lit[e]["in_slew"] * 1e12}
                             for e, x in zip(("rise", "fall"), r) if e in x}
            continue
        idx1, idx2, _ = plan[k]["grid"][s["vdd"]]
        for a in (a for a in built[k]["arcs"] if (a["pin"], a["out"]) == (s["pin"], s["out"])):
            for n, (x1, x2) in enumerate(s["upts"]):
                for edge in ("rise", "fall"):
                    here = [x for p, x in zip(s["points"], r) if p["u"] == n and p["state"] in a["state_ids"]]
                    _, slowest = _worst([(m, x[edge]["delay"]) for m, x in enumerate(here)])
                    _, widest = _worst([(m, x[edge]["transition"]) for m, x in enumerate(here)])
                    for kind, direct in ((f"cell_{edge}", slowest), (f"{edge}_transition", widest)):
                        val = table.lookup(idx1, idx2, a["tables"][kind], x1, x2)
                        err, ok = gate_error(val, direct * lw.TIME_PS)
                        g = gate.setdefault(k, {"worst_pct": 0.0, "worst_ps": 0.0, "misses": [], "count": 0,
                                                "errors": []})
                        g["count"] += 1
                        pct = 100 * err / abs(direct * lw.TIME_PS)
                        g["errors"].append(round(100 * (val - direct * lw.TIME_PS) / abs(direct * lw.TIME_PS), 4))
                        g["worst_pct"] = max(g["worst_pct"], pct)
                        g["worst_ps"] = max(g["worst_ps"], err)
                        if not ok:
                            g["misses"].append(f"{a['pin']}->{a['out']} {a['sense']} {kind} at slew {x1:g} ps, "
                                               f"load {x2:g} fF: table {val:.4g} ps, ngspice {direct * 1e12:.4g} ps "
                                               f"({pct:.1f}%)")

    # ---- write, leave out, publish
    for k, c in plan.items():
        fl, name, v = k
        b = built.get(k, {})
        if (fl, name) in floors and v < floors[(fl, name)][0]:
            continue     # below the floor: not written, named once with the floor below
        if (fl, name) in floors and v == floors[(fl, name)][0]:
            continue
        if b.get("broken"):
            out.left_out.append((fl, opts.corner, v, tname, name, "a point failed (see failures)"))
            continue
        if b.get("budget_spent"):
            out.left_out.append((fl, opts.corner, v, tname, name, b["budget_spent"]))
            continue
        g = gate.get(k)
        if g is None or g["count"] == 0:
            out.left_out.append((fl, opts.corner, v, tname, name, "no unseen-point result"))
            continue
        if g["misses"]:
            out.left_out.append((fl, opts.corner, v, tname, name,
                                 f"unseen-point gate missed, worst {g['worst_pct']:.1f}%: " + "; ".join(g["misses"][:3])))
            continue
        idx1, idx2, kv = c["grid"][v]
        drv, cell = payload(k, c, b, dc, shapes, thr.derate)
        lib = lw.library_name(fl, opts.corner, v, tname)
        folder = stage / fl / opts.corner / vdd_name(v) / tname
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{name}.lib"
        size = lw.write_cell(path, lib, c["header"], thr_d, v, temp, drv, rid, cell)
        if size >= MAX_BYTES:
            path.unlink()
            out.left_out.append((fl, opts.corner, v, tname, name, f"Liberty file of {size} bytes, over the "
                                 f"{MAX_BYTES}-byte budget (architecture, section 10)"))
            continue
        out.written.append((fl, opts.corner, v, tname, name, str(path)))
        lit = lit_report.get(k, {})
        nm = numerics.get(k, {})
        num = {}
        if "numerics" in nm and "numerics_ref" in nm:
            for e in ("rise", "fall"):
                a_, b_ = nm["numerics"][e]["delay"], nm["numerics_ref"][e]["delay"]
                num[e] = {"loose_ps": a_ * 1e12, "ours_ps": b_ * 1e12, "pct": 100 * (a_ - b_) / b_}
        ref = c["ref_point"][v]
        fig = figures.cell_figures(b["arcs"], cell["cell_leakage"], ref[1], v, (idx1, idx2), ref)
        out.report.setdefault("cells", []).append({
            "flavour": fl, "corner": opts.corner, "vdd": v, "thr": tname, "cell": name, "bytes": size, "k_v": kv,
            "unseen_worst_pct": g["worst_pct"], "unseen_worst_ps": g["worst_ps"], "unseen_count": g["count"],
            "points": tally.get(k, {}), "literal": lit, "numerics": num, "figures": fig,
            "unseen_errors": gate[k]["errors"], "refined": b.get("refined"),
            "grid": {"index_1": idx1, "index_2": idx2}, "winners": {f"{a['pin']}->{a['out']}:{a['sense']}": a["winners"] for a in b["arcs"]}})
    for (fl, name), (v, reason) in sorted(floors.items()):
        below = [x for x in supplies if x < v]
        out.left_out.append((fl, opts.corner, v, tname, name, f"floor: {reason}"
                             + (f"; the {len(below)} steps below are not characterised" if below else "")))
        out.floors.append({"flavour": fl, "corner": opts.corner, "cell": name, "floor": v,
                           "last_working": min((x for x in supplies if x > v), default=None), "reason": reason})
    publish(build, rid, stage, out, opts, tname, supplies)
    record.update({"wall_s": time.time() - t_start, "written": [w[4:5] + [vdd_name(w[2])] for w in map(list, out.written)],
                   "left_out": [list(x) for x in out.left_out], "failures": [list(x) for x in out.failures],
                   "report": out.report, "cache": _cache_counts(build), "floors": out.floors,
                   "points": [{"flavour": k[0], "cell": k[1], "vdd": k[2], **v} for k, v in tally.items()],
                   "ngspice_s": sum(v["ngspice_s"] for v in tally.values())})
    (rundir / "record.json").write_text(json.dumps(record, indent=1, default=str))
    out.report["run_id"] = rid
    return out


def _cache_counts(build: Path) -> dict:
    n = sum(1 for _ in (build / "cache").rglob("*.json")) if (build / "cache").is_dir() else 0
    return {"entries": n}


def publish(build: Path, rid: str, stage: Path, out: Outcome, opts: Options, tname: str, supplies: list):
    """Move the run's files into build/lib/cells and write its manifest: every cell attempted, as
    written or left out, so that a later run of other cells never hides this one's (issue 5, case 4)."""
    cells_root = build / "lib" / "cells"
    entries = []
    for fl, corner, v, t, name, path in out.written:
        dest = cells_root / fl / corner / vdd_name(v) / t / f"{name}.lib"
        dest.parent.mkdir(parents=True, exist_ok=True)
        shutil.move(path, dest)
        entries.append({"flavour": fl, "corner": corner, "vdd": vdd_name(v), "thr": t, "cell": name,
                        "status": "written", "file": str(dest.relative_to(build))})
    for fl, corner, v, t, name, reason in out.left_out:
        entries.append({"flavour": fl, "corner": corner, "vdd": vdd_name(v), "thr": t, "cell": name,
                        "status": "left_out", "reason": reason})
    manifests = build / "lib" / "manifests"
    manifests.mkdir(parents=True, exist_ok=True)
    tmp = manifests / f".{rid}.json.tmp"
    tmp.write_text(json.dumps({"run_id": rid, "complete": True, "cells": entries}, indent=1))
    os.replace(tmp, manifests / f"{rid}.json")


def summary(out: Outcome) -> str:
    """One screen: per cell and flavour the steps written and the worst unseen error, each floor, what
    was left out and every failure."""
    L = [f"run {out.report.get('run_id')}: {len(out.written)} Liberty files written, "
         f"{len(out.left_out)} left out, {len(out.failures)} failures"]
    groups: dict = {}
    for c in out.report.get("cells", []):
        groups.setdefault((c["cell"], c["flavour"], c["corner"], c["thr"]), []).append(c)
    for (cell, fl, corner, thr), cs in groups.items():
        worst = max(cs, key=lambda c: c["unseen_worst_pct"])
        L.append(f"  written  {cell} {fl} {corner} {thr} at {', '.join(vdd_name(c['vdd']) for c in cs)}: "
                 f"unseen worst {worst['unseen_worst_pct']:.2f}% at {vdd_name(worst['vdd'])}, "
                 f"largest file {max(c['bytes'] for c in cs)} bytes")
    for fl, corner, v, t, name, reason in out.left_out:
        L.append(f"  left out {name} {fl} {corner} {vdd_name(v)} {t}: {reason[:300]}")
    for what, msg in out.failures:
        L.append(f"  FAILED   {what}: {msg[:300]}")
    L.append("files: build/lib/cells/..., manifest build/lib/manifests/<run>.json, record build/runs/<run>/record.json")
    return "\n".join(L)
