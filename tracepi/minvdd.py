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
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import arcs as arcs_mod
from . import jobs, kit, measure
from .liberty import header as hdr
from .units import steps, vdd_name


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
    """Whether one cell works at one supply: {'works': bool, 'reason': str}; raises on a tool failure."""
    c, v, base = args["cell"], args["vdd"], args["base"]
    dc = jobs.dc_job(dict(base, flavour=c["flavour"], vdd=v, cell=c["name"], inputs=c["inputs"],
                          outputs=c["outputs"], ports=c["ports"], vectors=[list(x) for x in arcs_mod.vectors(len(c["inputs"]))]))
    if any("error" in p for p in dc):
        raise ToolFailure(f"{c['name']} {v:g} V DC: {next(p['error'] for p in dc if 'error' in p)}")
    volts = {(tuple(p["vector"]), o): p["volts"][o] for p in dc for o in c["outputs"]}
    try:
        table = arcs_mod.truth_table(c["inputs"], c["outputs"], volts, v, c["name"])
    except arcs_mod.ArcError as e:
        return {"works": False, "reason": f"DC: {e}"}
    if {str(k): x for k, x in table.items()} != c["table"]:
        return {"works": False, "reason": "DC: truth table differs from nominal's"}
    d = jobs.driver_job(dict(base, flavour=c["flavour"], vdd=v))
    if "error" in d:
        if d.get("retry"):
            return {"works": False, "reason": f"driver does not switch: {d['error']}"}
        raise ToolFailure(d["error"])
    kv = (d["rise"]["slew"] + d["fall"]["slew"]) / (c["nominal_slews"])
    shape = {e: {k: d[e][k] for k in ("levels", "tau", "slew")} for e in ("rise", "fall")}
    slew, load = c["index_1"][3] * kv, c["index_2"][-1]
    for pin, out, states, senses in c["pairs"]:
        pts = [{"state": n, "slew": slew * 1e-12, "load": load * 1e-15} for n in range(len(states))]
        r = jobs.arc_job(dict(base, flavour=c["flavour"], vdd=v, cell=c["name"], ports=c["ports"], inputs=c["inputs"],
                              shape=shape, kv=kv, load_scale=c["index_2"][-1] / 23.04 * 1e-15, pin=pin, out=out,
                              states=states, senses=senses, points=pts))
        for p, x in zip(pts, r):
            if "error" in x:
                if x.get("retry"):
                    return {"works": False, "reason": f"{pin}->{out} state {states[p['state']]}: {x['error']}"}
                raise ToolFailure(f"{c['name']} {pin}->{out} {v:g} V: {x['error']}")
    return {"works": True, "reason": ""}


def run(flavour: str, corner: str, bases: list, vdd_step: float, workers: int, build: str) -> dict:
    cells, base = [], None
    for b in bases:
        name = kit.full_name(b, flavour)
        path = hdr.find_kit_lib(kit.lib_dir(), flavour, corner, name)
        h = hdr.read_header(path)
        ci = hdr.cell_index(path, name)
        ports = kit.subckt_ports(flavour, name)
        ins = [p for p in ports if ci.pins.get(p) == "input"]
        outs = [p for p in ports if ci.pins.get(p) == "output"]
        thr = measure.Thresholds.from_header(h)
        base = {"build": str(Path(build).resolve()), "corner": corner, "temp": h.nom_temperature, "thr": dict(thr.__dict__)}
        cells.append({"name": name, "flavour": flavour, "ports": ports, "inputs": ins, "outputs": outs,
                      "index_1": ci.index_1, "index_2": ci.index_2, "nominal": h.nom_voltage})
    nominal = cells[0]["nominal"]
    supplies = steps(nominal, vdd_step, vdd_step)
    dn = jobs.driver_job(dict(base, flavour=flavour, vdd=nominal))
    if "error" in dn:
        raise ToolFailure(dn["error"])
    for c in cells:
        c["nominal_slews"] = dn["rise"]["slew"] + dn["fall"]["slew"]
        dc = jobs.dc_job(dict(base, flavour=flavour, vdd=nominal, cell=c["name"], inputs=c["inputs"], outputs=c["outputs"],
                              ports=c["ports"], vectors=[list(x) for x in arcs_mod.vectors(len(c["inputs"]))]))
        volts = {(tuple(p["vector"]), o): p["volts"][o] for p in dc for o in c["outputs"]}
        table = arcs_mod.truth_table(c["inputs"], c["outputs"], volts, nominal, c["name"])
        c["table"] = {str(k): x for k, x in table.items()}
        pairs = {}
        for a in arcs_mod.derive_arcs(c["inputs"], c["outputs"], table):
            p = pairs.setdefault((a.pin, a.out), ([], []))
            p[0].extend(a.states)
            p[1].extend([a.sense] * len(a.states))
        c["pairs"] = [(pin, out, st, se) for (pin, out), (st, se) in pairs.items()]
    reasons: dict = {}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        def search(c):
            def works(v):
                r = pool.submit(probe, {"cell": c, "vdd": v, "base": base}).result()
                if not r["works"]:
                    reasons[(c["name"], v)] = r["reason"]
                return r["works"]
            return bisect(supplies, works)
        from concurrent.futures import ThreadPoolExecutor
        with ThreadPoolExecutor(max_workers=len(cells)) as threads:
            found = list(threads.map(search, cells))
    result = {"flavour": flavour, "corner": corner, "nominal": nominal, "cells": []}
    for c, (low, fail) in zip(cells, found):
        result["cells"].append({"cell": c["name"], "lowest_working": low, "floor": fail,
                                "reason": reasons.get((c["name"], fail), "no step below works or none was tried")})
    lows = [x["lowest_working"] for x in result["cells"]]
    result["library_floor"] = None if None in lows else max(lows)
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
