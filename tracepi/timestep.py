"""The transient's largest time step, chosen from a measurement.

Every arc of a fixed set of cells is run at the four corners of its grid with the product's own
`jobs.arc_job`, its largest step divided by 1, 2, 4, ... 32 (`step_scale`). For each point and figure
we take the first scale from which every further halving moves the figure by at most 0.1%; the scale
that every point needs is the greatest of these, and the change of each figure between scale 1 and
that scale is the bias that the product's step leaves in the tables. The same points are then run at a
proposed step, taken from the expected output instead of the slower edge, and at two halvings of it.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import shlex
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

from . import arcs as arcs_mod
from . import jobs, kit, measure, spice
from .liberty import header as hdr
from .liberty.parse import LibertyError
from .units import sig5, vdd_name

# (cell, flavour, corner, supply): the study's six at TT nominal and 0.45 V, two cells at SS nominal
CASES = [(cell, "R", "TT", vdd) for vdd in (0.70, 0.45)
         for cell in ("MAJIxp5", "AOI22xp5", "OAI21xp33", "XNOR2xp5", "FAx1", "BUFx4")]
CASES += [("BUFx4", "R", "SS", 0.63), ("XNOR2xp5", "R", "SS", 0.63)]
HALVINGS = 5
SCALES = [2 ** n for n in range(HALVINGS + 1)]
LIMIT = 1e-3                 # a halving that moves no figure by more than 0.1% is settled
FIGURES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
TIMING = FIGURES[:4]
RULE_DIVISOR = 64            # the proposed step: the expected output over this
RULE_SCALES = [1, 2, 4]      # the proposed step and two halvings of it
UNSETTLED_LISTED = 6
# the review's point: XNOR2xp5_R at TT 0.45 V, A to Y when !B, and its two fall transitions
FINDING = {"cell": "XNOR2xp5_ASAP7_75t_R", "corner": "TT", "vdd": 0.45, "pin": "A", "out": "Y",
           "state": {"B": 0}, "slew_ps": 275.17, "load_ff": 0.72,
           "fall_transition_ps": {"slew/20": 71.61, "slew/40": 70.59}}


class StudyError(Exception):
    """A case that cannot be planned: a DC or driver run failed, a cell does not work."""


# ---------------------------------------------------------------- the convergence rule

def move(coarse: float, fine: float) -> float:
    """Relative change of a figure from one scale to the next, against the finer run's value."""
    if fine == 0:
        return 0.0 if coarse == 0 else float("inf")
    return abs(fine - coarse) / abs(fine)


def settled_scale(series: list[float], scales: list[int] = SCALES, limit: float = LIMIT) -> int | None:
    """The first scale from which every further halving moves the figure by at most `limit`; None
    when the last halving still moves it (or there is no halving to judge)."""
    if len(series) != len(scales):
        raise ValueError(f"{len(series)} values for {len(scales)} scales")
    if not all(math.isfinite(v) for v in series):
        raise ValueError(f"a value that is not a number: {series}")
    if len(series) < 2:
        return None
    found = None
    for n in range(len(series) - 2, -1, -1):
        if move(series[n], series[n + 1]) > limit:
            break
        found = scales[n]
    return found


def point_scale(figures: dict[str, list[float]], scales: list[int] = SCALES, limit: float = LIMIT) -> dict:
    """Per figure the settled scale, and the scale the point needs: the greatest of them, None when
    any figure never settles."""
    per = {f: settled_scale(v, scales, limit) for f, v in figures.items()}
    needed = None if any(s is None for s in per.values()) else max(per.values())
    return {"figures": per, "needed": needed}


def greatest(needed: list[int | None]) -> int | None:
    """The scale every point needs: the greatest; None when any point never settles."""
    if not needed:
        raise ValueError("no points")
    if any(s is None for s in needed):
        return None
    return max(needed)


def bias(series: list[float], scale: int, scales: list[int] = SCALES) -> float:
    """Relative change of a figure from scale 1 to `scale`, signed: positive when the coarse step
    gives the larger value."""
    fine = series[scales.index(scale)]
    return (series[0] - fine) / abs(fine)


# ---------------------------------------------------------------- plan

def _pool_run(pool, fn, specs: list) -> list:
    return [f.result() for f in [pool.submit(fn, s) for s in specs]]


def read_cases(cases: list, build: str) -> list[dict]:
    """Each case's kit header, grid and pins."""
    planned = []
    for cell, flavour, corner, vdd in cases:
        name = kit.full_name(cell, flavour)
        path = hdr.find_kit_lib(kit.lib_dir(), flavour, corner, name)
        h, index = hdr.read_header(path), hdr.cell_index(path, name)
        ports = kit.subckt_ports(flavour, name)
        base = {"build": build, "corner": corner, "temp": h.nom_temperature,
                "thr": dict(measure.Thresholds.from_header(h).__dict__), "flavour": flavour}
        planned.append({"cell": name, "flavour": flavour, "corner": corner, "vdd": vdd, "nominal": h.nom_voltage,
                        "base": base, "index": index, "ports": ports,
                        "inputs": [p for p in ports if index.pins.get(p) == "input"],
                        "outputs": [p for p in ports if index.pins.get(p) == "output"]})
    return planned


def truth_tables(planned: list[dict], pool) -> None:
    """Each case's truth table and static power from the DC runs at its supply."""
    specs = [dict(c["base"], vdd=c["vdd"], cell=c["cell"], inputs=c["inputs"], outputs=c["outputs"],
                  ports=c["ports"], vectors=[list(x) for x in arcs_mod.vectors(len(c["inputs"]))])
             for c in planned]
    for c, results in zip(planned, _pool_run(pool, jobs.dc_job, specs)):
        bad = [r["error"] for r in results if "error" in r]
        if bad:
            raise StudyError(f"{c['cell']} {c['corner']} {c['vdd']:g} V DC: {bad[0]}")
        volts = {(tuple(r["vector"]), o): r["volts"][o] for r in results for o in c["outputs"]}
        try:
            c["table"] = arcs_mod.truth_table(c["inputs"], c["outputs"], volts, c["vdd"], c["cell"])
        except arcs_mod.ArcError as e:
            raise StudyError(f"{c['cell']} {c['corner']} {c['vdd']:g} V does not work: {e}")
        c["static"] = {"".join(str(b) for b in r["vector"]): r["vdd_static_w"] for r in results}


def driver_shapes(planned: list[dict], pool) -> None:
    """The driver's shape at each case's supply, and k(V) against its corner's nominal."""
    specs = {}
    for c in planned:
        for v in (c["vdd"], c["nominal"]):
            specs[(c["flavour"], c["corner"], v)] = dict(c["base"], vdd=v)
    keys = sorted(specs)
    shapes = {}
    for key, result in zip(keys, _pool_run(pool, jobs.driver_job, [specs[k] for k in keys])):
        if "error" in result:
            raise StudyError(result["error"])
        shapes[key] = result
    for c in planned:
        shape = shapes[(c["flavour"], c["corner"], c["vdd"])]
        nominal = shapes[(c["flavour"], c["corner"], c["nominal"])]
        c["shape"] = {e: {k: shape[e][k] for k in ("levels", "tau", "slew")} for e in ("rise", "fall")}
        c["kv"] = ((shape["rise"]["slew"] + shape["fall"]["slew"])
                   / (nominal["rise"]["slew"] + nominal["fall"]["slew"]))


def arc_jobs(planned: list[dict]) -> None:
    """Per pin pair, one job of its side states at the four corners of the grid (and the review's
    point where it belongs)."""
    for c in planned:
        index_1 = [float(sig5(x * c["kv"])) for x in c["index"].index_1]
        index_2 = list(c["index"].index_2)
        corners = [(index_1[i], index_2[j], "corner") for i in (0, -1) for j in (0, -1)]
        common = dict(c["base"], vdd=c["vdd"], cell=c["cell"], ports=c["ports"], inputs=c["inputs"],
                      static=c["static"], kv=c["kv"], load_scale=index_2[-1] / 23.04 * 1e-15, shape=c["shape"])
        pairs: dict = {}
        for a in arcs_mod.derive_arcs(c["inputs"], c["outputs"], c["table"]):
            states, senses = pairs.setdefault((a.pin, a.out), ([], []))
            states.extend(a.states)
            senses.extend([a.sense] * len(a.states))
        review = tuple(FINDING[k] for k in ("cell", "corner", "vdd", "pin", "out"))
        c["jobs"] = []
        for (pin, out), (states, senses) in pairs.items():
            where = list(corners)
            if (c["cell"], c["corner"], c["vdd"], pin, out) == review:
                where.append((FINDING["slew_ps"], FINDING["load_ff"], "finding"))
            points = [{"state": s, "slew": x1 * 1e-12, "load": x2 * 1e-15, "x1": x1, "x2": x2, "where": w}
                      for s in range(len(states)) for x1, x2, w in where]
            job = dict(common, pin=pin, out=out, states=states, senses=senses, points=points)
            for p in points:
                p["today_s"], p["proposed_s"] = steps_of(job, p)
            c["jobs"].append(job)


def steps_of(job: dict, point: dict) -> tuple[float, float]:
    """The product's largest step of a point (from jobs._timing) and the proposed one: the expected delay
    plus output transition, as jobs._timing estimates it, over RULE_DIVISOR."""
    today = jobs._timing(job, point["slew"], point["load"], 1.0)["tmax"]
    expected = job["kv"] * (12e-12 + 12e-12 * point["load"] / job["load_scale"])
    known = (max(0.2e-12, max(point["slew"], expected) / 20), expected / RULE_DIVISOR)
    if not any(math.isclose(today, step, rel_tol=1e-9) for step in known):
        raise StudyError("jobs._timing takes its step neither from the slower of the input edge and the expected "
                         "output nor from the expected output alone: this study must be brought in line with it")
    return today, expected / RULE_DIVISOR


# ---------------------------------------------------------------- run

def _timed_arc_job(spec: dict) -> dict:
    start = time.perf_counter()
    results = jobs.arc_job(spec)
    return {"results": results, "wall_s": time.perf_counter() - start}


def _run(pool, runs: list[tuple], label: str) -> list[dict]:
    """runs: (description, job spec); each job's outcome in order, with progress on stderr."""
    futures = [pool.submit(_timed_arc_job, spec) for _, spec in runs]
    outcomes = []
    for n, ((what, _), future) in enumerate(zip(runs, futures), 1):
        outcomes.append(future.result())
        print(f"  {label}: {n} of {len(runs)} jobs ({what})", file=sys.stderr, flush=True)
    return outcomes


def run_scales(planned: list[dict], pool) -> None:
    """Every pin pair's job at every scale of the product's step."""
    runs = [((job, s), dict(job, step_scale=s)) for c in planned for job in c["jobs"] for s in SCALES]
    described = [(f"{j['cell']} {j['corner']} {j['vdd']:g} V {j['pin']}->{j['out']} scale {s}", spec)
                 for (j, s), spec in runs]
    for ((job, scale), _), outcome in zip(runs, _run(pool, described, "scales")):
        job.setdefault("by_scale", {})[scale] = outcome


def run_proposed(planned: list[dict], pool) -> None:
    """Every point at the product's step, at the proposed step and at two halvings of it. Points of one
    slew and load share both steps, so each such group is one job."""
    runs = []
    for c in planned:
        for job in c["jobs"]:
            groups: dict = {}
            for k, p in enumerate(job["points"]):
                groups.setdefault((p["x1"], p["x2"]), []).append(k)
            job["proposed"] = []
            for (x1, x2), indices in groups.items():
                today, proposed = job["points"][indices[0]]["today_s"], job["points"][indices[0]]["proposed_s"]
                group = {"indices": indices, "today_s": today, "proposed_s": proposed, "outcomes": {}}
                job["proposed"].append(group)
                points = [job["points"][k] for k in indices]
                for label, scale in [("today", 1.0)] + [(m, today / proposed * m) for m in RULE_SCALES]:
                    runs.append(((group, label), dict(job, points=points, step_scale=scale)))
    described = [(f"{label} at {g['proposed_s'] * 1e12:.3g} ps" if label != "today" else "the product's step", spec)
                 for (g, label), spec in runs]
    for ((group, label), _), outcome in zip(runs, _run(pool, described, "proposed step")):
        group["outcomes"][label] = outcome


def _figures(record: dict) -> dict:
    return {"cell_rise": record["rise"]["delay"], "cell_fall": record["fall"]["delay"],
            "rise_transition": record["rise"]["transition"], "fall_transition": record["fall"]["transition"],
            "rise_power": record["rise"]["energy"], "fall_power": record["fall"]["energy"]}


def _series(records: list[dict], labels: list) -> dict:
    """Figures over the runs, or the first failure."""
    errors = [f"{label}: {r['error']}" for label, r in zip(labels, records) if "error" in r]
    if errors:
        return {"error": errors[0]}
    return {"series": {f: [_figures(r)[f] for r in records] for f in FIGURES},
            "ngspice_s": [r.get("ngspice_s") for r in records], "cached": [bool(r.get("cached")) for r in records]}


def analyse(planned: list[dict]) -> list[dict]:
    """One row a point: its series over the product's step scaled and over the proposed step's halvings, the
    scale each needs, and any failure."""
    rows = []
    for c in planned:
        for job in c["jobs"]:
            proposed = {k: (g, n) for g in job["proposed"] for n, k in enumerate(g["indices"])}
            for k, p in enumerate(job["points"]):
                row = {"cell": c["cell"], "corner": c["corner"], "vdd": c["vdd"], "pin": job["pin"],
                       "out": job["out"], "state": job["states"][p["state"]], "sense": job["senses"][p["state"]],
                       "slew_ps": p["x1"], "load_ff": p["x2"], "where": p["where"]}
                scales = _series([job["by_scale"][s]["results"][k] for s in SCALES], [f"scale {s}" for s in SCALES])
                row.update(scales)
                row.update(point_scale(scales["series"]) if "error" not in scales else {"needed": None})
                group, n = proposed[k]
                labels = ["today"] + RULE_SCALES
                rule = _series([group["outcomes"][label]["results"][n] for label in labels],
                               ["the product's step"] + [f"proposed step / {m}" for m in RULE_SCALES])
                rule.update({"today_ps": group["today_s"] * 1e12, "proposed_ps": group["proposed_s"] * 1e12})
                if "error" not in rule:
                    rule.update(point_scale({f: v[1:] for f, v in rule["series"].items()}, RULE_SCALES))
                else:
                    rule["needed"] = None
                row["proposed"] = rule
                rows.append(row)
    return rows


# ---------------------------------------------------------------- summary

def _timing_scale(figures: dict) -> int | None:
    values = [figures[f] for f in TIMING]
    return None if any(s is None for s in values) else max(values)


def summarise(rows: list[dict]) -> dict:
    """The scale every point needs, per case and over all, for the timing figures and for all six;
    the largest change from scale 1 per figure; the proposed step's verdict and cost."""
    good = [r for r in rows if "error" not in r]
    failed = [r for r in rows if "error" in r]
    overall = None if failed else greatest([r["needed"] for r in rows])
    chosen = overall or SCALES[-1]
    cases = {}
    for r in rows:
        case = cases.setdefault((r["cell"], r["corner"], r["vdd"]),
                                {"points": 0, "failed": 0, "needed": [], "timing": [], "worst": None})
        case["points"] += 1
        if "error" in r:
            case["failed"] += 1
            continue
        case["needed"].append(r["needed"])
        case["timing"].append(_timing_scale(r["figures"]))
        for f in FIGURES:
            change = bias(r["series"][f], chosen)
            if case["worst"] is None or abs(change) > abs(case["worst"][0]):
                case["worst"] = (change, f, r)
    figures = {}
    for f in FIGURES:
        changes = [(bias(r["series"][f], chosen), r) for r in good]
        if changes:
            figures[f] = max(changes, key=lambda x: abs(x[0]))
    cost = {}
    for n, s in enumerate(SCALES):
        times = [r["ngspice_s"][n] for r in good if r["ngspice_s"][n] is not None and not r["cached"][n]]
        cost[s] = (sum(times) / len(times), len(times)) if times else None
    return {"chosen": chosen, "overall": overall, "cases": cases, "figures": figures,
            "good": good,
            "cost": cost, "failed": failed, "unsettled": [r for r in good if r["needed"] is None],
            "proposed": summarise_proposed(rows)}


def summarise_proposed(rows: list[dict]) -> dict:
    """Whether the proposed step settles every point (its two halvings move no figure by more than
    0.1%), the change from the product's step to it, and the cost of a point at each."""
    runs = [r["proposed"] for r in rows]
    good = [(r, p) for r, p in zip(rows, runs) if "error" not in p]
    figures = {}
    for f in FIGURES:
        changes = [(bias([p["series"][f][0], p["series"][f][1]], 2, [1, 2]), r) for r, p in good]
        if changes:
            figures[f] = max(changes, key=lambda x: abs(x[0]))
    cost = []
    for n, label in enumerate(["today", 1]):
        times = [p["ngspice_s"][n] for _, p in good if p["ngspice_s"][n] is not None and not p["cached"][n]]
        cost.append((sum(times) / len(times), len(times)) if times else None)
    return {"settled": [r for r, p in good if p["needed"] == 1], "smallest_ps": min(p["proposed_ps"] for p in runs),
            "timing_moving": [r for r in rows if "error" not in r and _timing_scale(r["figures"]) is None],
            "largest_ps": max(p["proposed_ps"] for p in runs),
            "timing_settled": [r for r, p in good if _timing_scale(p["figures"]) == 1],
            "not_settled": [(r, p) for r, p in good if p["needed"] != 1],
            "failed": [(r, p) for r, p in zip(rows, runs) if "error" in p],
            "figures": figures, "cost": cost, "points": len(rows)}


def _point_name(r: dict) -> str:
    state = " ".join(f"{p}={b}" for p, b in r["state"].items()) or "no side inputs"
    return f"{r['pin']}->{r['out']} ({state}) at {r['slew_ps']:g} ps, {r['load_ff']:g} fF"


def _case_name(r: dict) -> str:
    return f"{r['cell']} {r['corner']} {vdd_name(r['vdd'])}"


def _finding_row(rows: list[dict]):
    return next((r for r in rows if r["where"] == "finding" and r["state"] == FINDING["state"]), None)


def _scale_text(values: list) -> str:
    unsettled = sum(s is None for s in values)
    if not values:
        return "none measured"
    return f"{unsettled} unsettled" if unsettled else str(max(values))


def _moves(series: dict, figures: list, halvings: int = 1) -> str:
    """The moves of each figure over its last `halvings` halvings, relative and, for the power, in aJ."""
    parts = []
    for f in figures:
        values = series[f][-halvings - 1:]
        moves = " then ".join(f"{100 * move(a, b):.3f}%" for a, b in zip(values, values[1:]))
        a, b = values[-2], values[-1]
        size = f" ({abs(b - a) * 1e18:.3g} aJ of {abs(b) * 1e18:.3g} aJ)" if f.endswith("power") else ""
        parts.append(f"{f} {moves}{size}")
    return ", ".join(parts)


def largest_power_move(moving: list[tuple], halvings: int) -> tuple[float, float]:
    """Over (row, series, figures) of points left moving: the largest move of a power figure over the
    last `halvings` halvings (J), and the largest such move against the load's C V^2."""
    size, share = 0.0, 0.0
    for r, series, figures in moving:
        for f in (f for f in figures if f.endswith("power")):
            values = series[f][-halvings - 1:]
            for a, b in zip(values, values[1:]):
                size = max(size, abs(b - a))
                share = max(share, abs(b - a) / (r["load_ff"] * 1e-15 * r["vdd"] ** 2))
    return size, share


def _today_rule(rows: list[dict]) -> str:
    """The step rule of the product when the run was made, told apart by its steps (steps_of accepts
    only these two)."""
    if all(math.isclose(r["proposed"]["today_ps"], r["proposed"]["proposed_ps"], rel_tol=1e-9) for r in rows):
        return f"the expected output over {RULE_DIVISOR}"
    return "a twentieth of the slower of the input edge and the expected output, never under 0.2 ps"


def render_result(summary: dict) -> list[str]:
    """The verdict in a few lines: the product's step, the proposed one, and what neither settles."""
    p = summary["proposed"]
    timing_scales = [_timing_scale(r["figures"]) for r in summary["good"]]
    timing_moving = [r for r, s in zip(summary["good"], timing_scales) if s is None]
    where = sorted({f"{r['slew_ps']:g} ps into {r['load_ff']:g} fF" for r in timing_moving})
    L = ["## Result", ""]
    if summary["failed"]:
        L.append(f"- {len(summary['failed'])} points failed at some scale, and nothing is concluded for them.")
    settled = [s for s in timing_scales if s is not None]
    if timing_moving:
        text = (f"- The product's step: the timing figures of {len(timing_moving)} points do not settle within {HALVINGS} "
                f"halvings ({', '.join(where)})")
        if settled:
            text += f". Every other point's timing settles by scale {max(settled)}"
    elif settled:
        text = f"- The product's step: the timing figures of every point settle by scale {max(settled)}"
    else:
        text = "- The product's step: no point was measured at every scale"
    changes = ", ".join(f"{100 * summary['figures'][f][0]:+.1f}% in {f}" for f in FIGURES if f in summary["figures"])
    L.append(text + f". Against scale {summary['chosen']}, the product's tables carry changes of up to {changes}.")
    today, proposed = p["cost"]
    cost = f", at {proposed[0] / today[0]:.2f} times the ngspice time a point" if today and proposed else ""
    L.append(f"- The proposed step (the expected output over {RULE_DIVISOR}) settles the timing figures of "
             f"{len(p['timing_settled'])} of {p['points']} points and all six figures of {len(p['settled'])}{cost}.")
    moving = [(r, run["series"], [f for f, s in run["figures"].items() if s != 1]) for r, run in p["not_settled"]]
    if moving:
        names = sorted({f for _, _, figures in moving for f in figures})
        size, share = largest_power_move(moving, len(RULE_SCALES) - 1)
        L.append(f"- At the proposed step {len(moving)} points still move, in {', '.join(names)}"
                 + (f". The largest move is {size * 1e18:.3g} aJ, or {100 * share:.3g}% of the load's C V^2" if size else "")
                 + ".")
    return L


def render(record: dict) -> str:
    rows = record["rows"]
    summary = summarise(rows)
    chosen = summary["chosen"]
    L = [f"# The transient's largest time step (run {record['run_id']})", "",
         f"Generated by `{record['command']}` (tracepi/timestep.py). Started {record['started']}. "
         f"It ran for {record['wall_s']:.0f} s on {record['workers']} workers with {record['ngspice']}."
         + (f" Rendered from its run record by `{record['rendered_by']}`." if "rendered_by" in record else ""), "",
         "Every arc of the cells below was run by `jobs.arc_job` at the four corners of its grid (first and "
         "last slew, first and last load, the slew axis being the kit's times k(V) as in a sweep), under each of its "
         f"side states, with the largest step of the product at the time of the run ({_today_rule(rows)}) divided by 1, 2, 4, 8, 16 and 32. A point "
         "needs the first scale "
         "from which every further halving moves none of its figures by more than 0.1%. A point that still moves "
         "at the last halving does not settle, and nothing is passed for it. The timing figures are cell_rise, "
         "cell_fall, rise_transition and fall_transition, and with the power they are six.", ""]
    L += render_result(summary)
    L += ["", "## The product's step", "",
         "| cell | corner | supply | points | needed scale, timing | needed scale, all six | "
         f"largest change from scale 1 to {chosen} | figure and point |", "|---|---|---|---|---|---|---|---|"]
    for (cell, corner, vdd), case in summary["cases"].items():
        change, figure, r = case["worst"] if case["worst"] else (None, "", None)
        failed = f", {case['failed']} failed" if case["failed"] else ""
        L.append(f"| {cell} | {corner} | {vdd_name(vdd)} | {case['points']}{failed} | {_scale_text(case['timing'])} | "
                 f"{_scale_text(case['needed'])} | "
                 + (f"{100 * change:+.3f}% | {figure}, {_point_name(r)} |" if r else "none | |"))
    L += ["", f"The change is relative to scale {chosen} and positive when the product's step gives the larger value."]
    L += ["", "| scale | 1 | " + " | ".join(str(s) for s in SCALES[1:]) + " |", "|---" * len(SCALES) + "|---|",
          "| ngspice time a point | " + " | ".join(f"{c[0]:.3f} s" if c else "cached" for c in summary["cost"].values())
          + " |"]
    unsettled = summary["unsettled"]
    if unsettled or summary["failed"]:
        L += ["", f"Not settled within {HALVINGS} halvings: {len(unsettled)} points. Failed: {len(summary['failed'])}. "
              "The last halving moves them by:", ""]
        for r in unsettled[:UNSETTLED_LISTED]:
            L.append(f"- {_case_name(r)} {_point_name(r)}: "
                     + _moves(r["series"], [f for f, s in r["figures"].items() if s is None]))
        if len(unsettled) > UNSETTLED_LISTED:
            L.append(f"- and {len(unsettled) - UNSETTLED_LISTED} more, in the run record")
        for r in summary["failed"]:
            L.append(f"- {_case_name(r)} {_point_name(r)}: failed, {r['error']}")

    r = _finding_row(rows)
    L += ["", "## The review's point", ""]
    if r is None or "error" in r:
        L.append("XNOR2xp5_ASAP7_75t_R, TT 0.45 V, A to Y when !B at 275.17 ps and 0.72 fF: "
                 + (r["error"] if r else "not run") + ".")
    else:
        L += [f"XNOR2xp5_ASAP7_75t_R, TT 0.45 V, A to Y when !B, at {r['slew_ps']:g} ps and {r['load_ff']:g} fF, "
              "in ps and, for the power, fJ:", "",
              "| scale | " + " | ".join(FIGURES) + " |", "|---" * (len(FIGURES) + 1) + "|"]
        units = {f: 1e15 if f.endswith("power") else 1e12 for f in FIGURES}
        for n, s in enumerate(SCALES):
            L.append(f"| {s} | " + " | ".join(f"{r['series'][f][n] * units[f]:.5g}" for f in FIGURES) + " |")
        if "error" not in r["proposed"]:
            L.append(f"| proposed ({r['proposed']['proposed_ps']:.3g} ps) | "
                     + " | ".join(f"{r['proposed']['series'][f][1] * units[f]:.5g}" for f in FIGURES) + " |")
        review = FINDING["fall_transition_ps"]
        L += ["", "Needed scale by figure: " + ", ".join(f"{f} {s}" for f, s in r["figures"].items()) + ". "
              f"The review's fall_transition was {review['slew/20']:g} ps with a largest step of slew/20 (the table's "
              f"value) and {review['slew/40']:g} ps with slew/40. Here scale 1 (slew/20) gives "
              f"{r['series']['fall_transition'][0] * 1e12:.5g} ps and scale 2 (slew/40) "
              f"{r['series']['fall_transition'][1] * 1e12:.5g} ps."]

    L += render_proposed(summary["proposed"])
    return "\n".join(L) + "\n"


def render_proposed(p: dict) -> list[str]:
    L = ["", "## The proposed step", ""]
    if p["timing_moving"] and all(r["slew_ps"] > r["proposed"]["proposed_ps"] * RULE_DIVISOR for r in p["timing_moving"]):
        L += ["Every point whose timing does not settle at the product's step has an input edge slower than its expected "
              "output. The product's step follows the slower of the two, so there it is set by the input while the output "
              "edge is short.", ""]
    L += ["The proposed largest step follows the output alone: the expected delay plus output transition that "
          f"jobs._timing estimates, divided by {RULE_DIVISOR}. Every point above was run at the product's step, at the "
          "proposed step and at two halvings of it.", "",
         f"- settled at the proposed step, all six figures: {len(p['settled'])} of {p['points']} points",
         f"- settled at the proposed step, the timing figures: {len(p['timing_settled'])} of {p['points']} points",
         f"- failed: {len(p['failed'])}",
         f"- the proposed step runs from {p['smallest_ps']:.3g} ps to {p['largest_ps']:.3g} ps over these points"]
    today, proposed = p["cost"]
    if today and proposed:
        L.append(f"- ngspice time a point: {today[0]:.3f} s at the product's step, {proposed[0]:.3f} s at the proposed "
                 f"step ({proposed[0] / today[0]:.2f} times), over {proposed[1]} points run in sessions of one slew "
                 "and load")
    L += ["", "| figure | largest change from the product's step to the proposed one | point |", "|---|---|---|"]
    for f, (change, r) in p["figures"].items():
        L.append(f"| {f} | {100 * change:+.3f}% | {_case_name(r)} {_point_name(r)} |")
    if len(p["timing_settled"]) == p["points"]:
        L += ["", f"In jobs._timing this is `tmax = expected / {RULE_DIVISOR}` with `expected = kv * (12 ps + 12 ps * "
              "load / load_scale)`, in place of `max(0.2 ps, max(slew, expected) / 20)`. The 0.2 ps floor has no part "
              f"in it: the smallest proposed step here is {p['smallest_ps']:.3g} ps."]
    if p["not_settled"] or p["failed"]:
        L += ["", "Points that the proposed step leaves moving (its two halvings):", ""]
        for r, run in p["not_settled"][:UNSETTLED_LISTED]:
            moving = [f for f, s in run["figures"].items() if s != 1]
            L.append(f"- {_case_name(r)} {_point_name(r)}: " + _moves(run["series"], moving, len(RULE_SCALES) - 1))
        if len(p["not_settled"]) > UNSETTLED_LISTED:
            L.append(f"- and {len(p['not_settled']) - UNSETTLED_LISTED} more, in the run record")
        for r, run in p["failed"]:
            L.append(f"- {_case_name(r)} {_point_name(r)}: failed, {run['error']}")
    return L


# ---------------------------------------------------------------- command

def run_study(cases: list, build: Path, workers: int, command: str) -> dict:
    """Plan and run every case, and write the run record under build/runs."""
    now = datetime.now(timezone.utc)
    start = time.time()
    version = spice.ngspice_version()
    planned = read_cases(cases, str(build))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        truth_tables(planned, pool)
        driver_shapes(planned, pool)
        arc_jobs(planned)
        run_scales(planned, pool)
        run_proposed(planned, pool)
    rid = f"timestep-{now.strftime('%Y%m%dT%H%M%SZ')}"
    record = {"run_id": rid, "command": command, "started": now.strftime("%Y-%m-%d %H:%M:%S UTC"),
              "wall_s": time.time() - start, "workers": workers, "ngspice": version, "scales": SCALES,
              "limit": LIMIT, "rule_divisor": RULE_DIVISOR, "cases": [list(c) for c in cases],
              "rows": analyse(planned)}
    folder = build / "runs" / rid
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "record.json").write_text(json.dumps(record, indent=1))
    print(f"record: {folder / 'record.json'}", file=sys.stderr)
    return record


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python -m tracepi.timestep", description=__doc__.split("\n")[0])
    p.add_argument("--build", default="build", help="build folder (cache, run folders, the run record)")
    p.add_argument("--jobs", type=int, default=3, help="parallel ngspice processes")
    p.add_argument("--only", action="append", help="a base cell name: run only its cases (may repeat)")
    p.add_argument("--report", help="write the markdown report here")
    p.add_argument("--record", help="render the report of an earlier run record instead of running")
    a = p.parse_args(argv)
    if a.jobs < 1:
        p.error("--jobs takes a positive count")
    exe = os.path.relpath(sys.executable) if sys.executable.startswith(os.getcwd() + os.sep) else sys.executable
    command = f"{exe} -m tracepi.timestep " + shlex.join(sys.argv[1:] if argv is None else argv)
    if a.record:
        try:
            record = dict(json.loads(Path(a.record).read_text()), rendered_by=command)
        except (OSError, ValueError) as e:
            print(f"timestep: cannot read the run record {a.record}: {e}", file=sys.stderr)
            return 2
        if not isinstance(record.get("rows"), list) or not record["rows"]:
            print(f"timestep: the run record {a.record} holds no points", file=sys.stderr)
            return 2
    else:
        cases = [c for c in CASES if not a.only or c[0] in a.only]
        if not cases:
            p.error(f"--only names none of the cells: {', '.join(sorted({c[0] for c in CASES}))}")
        try:
            record = run_study(cases, Path(a.build).resolve(), a.jobs, command)
        except (StudyError, spice.SpiceError, kit.KitError, LibertyError) as e:
            print(f"timestep: {e}", file=sys.stderr)
            return 2
    text = render(record)
    if a.report:
        Path(a.report).write_text(text)
    sys.stdout.write(text)
    summary = summarise(record["rows"])
    proposed = summary["proposed"]
    return 1 if summary["failed"] or summary["unsettled"] or proposed["failed"] or proposed["not_settled"] else 0


if __name__ == "__main__":
    sys.exit(main())
