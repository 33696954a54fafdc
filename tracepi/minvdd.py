"""`tracepi minvdd`: the lowest 50 mV step at which each cell still works, found by bisection over the
steps, and the library floor (architecture, section 1; DR6).

A cell works at a step when every DC vector is within 10% of the right rail and gives nominal's truth
table, the driver's inverter pair completes its edges, and every arc's output, at the slowest corner
of the grid (the largest load, the middle slew), crosses both slew thresholds and settles within its
counted window. A tool failure (ngspice, a measurement) fails the command; it never sets a floor.
The search assumes that a cell that works at a step works at every step above it.
"""
from __future__ import annotations

import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import arcs as arcs_mod
from . import jobs, kit, measure, sweep
from . import pool as pool_mod
from .units import lowest_step, steps, vdd_name


class ToolFailure(Exception):
    pass


def bisect(supplies: list, works) -> tuple[float | None, float | None]:
    """(lowest working supply, highest failing supply) over supplies listed from nominal down, with
    works(v) -> bool monotonic (True above some floor). (None, supplies[0]) if nominal fails."""
    if not works(supplies[0]):
        return None, supplies[0]
    lo, hi = 0, len(supplies)          # supplies[lo] works; supplies[hi] fails (hi == len: none known)
    while hi - lo > 1:
        m = (lo + hi) // 2
        if works(supplies[m]):
            lo = m
        else:
            hi = m
    return supplies[lo], (supplies[hi] if hi < len(supplies) else None)


def probe(args: dict) -> dict:
    """Whether one cell works at one supply: {'works': bool, 'reason': str}; raises on a tool failure.
    Its one transient point a pin pair and state is planned as the sweep plans a grid point."""
    cell, v, base, table0, nominal_shape = args["cell"], args["vdd"], args["base"], args["table"], args["nominal_shape"]
    records = jobs.dc_job(sweep.dc_spec(base, cell, v))
    if any("error" in p for p in records):
        raise ToolFailure(f"{cell.name} {v:g} V DC: {next(p['error'] for p in records if 'error' in p)}")
    try:
        dc = sweep.dc_result(cell, v, records)
    except arcs_mod.ArcError as e:
        return {"works": False, "reason": f"DC: {e}"}
    if dc["table"] != table0:
        return {"works": False, "reason": "DC: truth table differs from nominal's"}
    shape = jobs.driver_job(dict(base, flavour=cell.flavour, vdd=v))
    if "error" in shape:
        if shape.get("no_switch"):
            return {"works": False, "reason": f"driver does not switch: {shape['error']}"}
        raise ToolFailure(shape["error"])
    kv = sweep.k_of(shape, nominal_shape)
    grid = sweep.grid_of(cell, kv)
    common = sweep.step_spec(base, cell, v, shape, kv, dc["static"])
    for pair in cell.pairs:
        points = [{"state": n, "slew": grid.index_1[3] * 1e-12, "load": grid.index_2[-1] * 1e-15}
                  for n in range(len(pair.states))]
        for point, record in zip(points, jobs.arc_job(sweep.pair_spec(common, pair, points))):
            if "error" in record:
                if record.get("no_switch"):
                    return {"works": False, "reason": f"{pair.pin}->{pair.out} state {pair.states[point['state']]}: "
                                                      f"{record['error']}"}
                raise ToolFailure(f"{cell.name} {pair.pin}->{pair.out} {v:g} V: {record['error']}")
    return {"works": True, "reason": ""}


def library_floor(lowest: list) -> float | None:
    """The library floor: the highest of the cells' lowest working steps; None if a cell works at no
    step."""
    return None if None in lowest or not lowest else max(lowest)


def run(flavour: str, corner: str, bases: list, vdd_step: float, workers: int, build: str) -> dict:
    cells = [sweep.read_cell(flavour, corner, b) for b in bases]
    sweep.check_headers({c.name: c for c in cells})
    header = cells[0].header
    thr = measure.Thresholds.from_header(header)
    base = {"build": str(Path(build).resolve()), "corner": corner, "temp": header.nom_temperature,
            "thr": dict(thr.__dict__)}
    nominal = header.nom_voltage
    supplies = steps(nominal, vdd_step, lowest_step(nominal, vdd_step))
    nominal_shape = jobs.driver_job(dict(base, flavour=flavour, vdd=nominal))
    if "error" in nominal_shape:
        raise ToolFailure(nominal_shape["error"])
    tables = {}
    for c in cells:
        records = jobs.dc_job(sweep.dc_spec(base, c, nominal))
        if any("error" in p for p in records):
            raise ToolFailure(f"{c.name} {nominal:g} V DC: {next(p['error'] for p in records if 'error' in p)}")
        tables[c.name] = sweep.dc_result(c, nominal, records)["table"]
        c.arcs = arcs_mod.derive_arcs(c.inputs, c.outputs, tables[c.name])
        c.pairs = sweep.pairs_of(c.arcs)
    reasons: dict = {}
    with pool_mod.workers(workers) as executor:
        def search(c):
            def works(v):
                r = executor.submit(probe, {"cell": c, "vdd": v, "base": base, "table": tables[c.name],
                                            "nominal_shape": nominal_shape}).result()
                if not r["works"]:
                    reasons[(c.name, v)] = r["reason"]
                return r["works"]
            return bisect(supplies, works)
        with ThreadPoolExecutor(max_workers=len(cells)) as threads:
            found = list(threads.map(search, cells))
    result = {"flavour": flavour, "corner": corner, "nominal": nominal, "cells": []}
    for c, (low, fail) in zip(cells, found):
        result["cells"].append({"cell": c.name, "lowest_working": low, "floor": fail,
                                "reason": reasons.get((c.name, fail), "no step below works or none was tried")})
    result["library_floor"] = library_floor([x["lowest_working"] for x in result["cells"]])
    return result


def main(a) -> int:
    try:
        res = run(a.flavour, a.corner, kit.read_cell_list(a.cells), a.vdd_step, a.jobs, a.build)
    except ToolFailure as e:
        print(f"tracepi minvdd: tool failure, no floor set: {e}", file=sys.stderr)
        return 1
    out = Path(a.build) / "minvdd" / f"{a.flavour}_{a.corner}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(res, indent=1))
    for c in res["cells"]:
        lw = vdd_name(c["lowest_working"]) if c["lowest_working"] else "none"
        fl = vdd_name(c["floor"]) if c["floor"] else "none (works at every step)"
        print(f"{c['cell']}: lowest working step {lw}, first failing {fl}: {c['reason'][:200]}")
    lf = res["library_floor"]
    print(f"library floor ({a.flavour}, {a.corner}): {vdd_name(lf) if lf else 'none'}; written to {out}")
    return 0
