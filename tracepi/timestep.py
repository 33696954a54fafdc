"""The transient's largest time step, checked by halving it and against a fine reference."""
from __future__ import annotations

import argparse
import json
import math
import os
import shlex
import sys
import time
from datetime import datetime, timezone
from pathlib import Path

from . import arcs as arcs_mod
from . import jobs, kit, measure, spice
from . import pool as pool_mod
from .liberty import header as hdr
from .liberty.parse import LibertyError
from .units import sig5, vdd_name

# (cell, flavour, corner, supply): the study's six at TT nominal and 0.45 V, two cells at SS nominal
CASES = [(cell, "R", "TT", vdd) for vdd in (0.70, 0.45)
         for cell in ("MAJIxp5", "AOI22xp5", "OAI21xp33", "XNOR2xp5", "FAx1", "BUFx4")]
CASES += [("BUFx4", "R", "SS", 0.63), ("XNOR2xp5", "R", "SS", 0.63)]
HALVINGS = 4
SCALES = [2 ** n for n in range(HALVINGS + 1)]
LIMIT = 1e-3                 # a halving that moves no figure by more than 0.1% is settled
FIGURES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
TIMING = FIGURES[:4]
STEP_RULE = "a twentieth of the slower of the input edge and the expected output, never under 0.2 ps"
REFERENCE_DIVISOR = 256      # the reference step: the expected output over this
LISTED = 6
# the review's point: XNOR2xp5_R at TT 0.45 V, A to Y when !B, and its two fall transitions
FINDING = {"cell": "XNOR2xp5_ASAP7_75t_R", "corner": "TT", "vdd": 0.45, "pin": "A", "out": "Y",
           "state": {"B": 0}, "slew_ps": 275.17, "load_ff": 0.72,
           "fall_transition_ps": {"slew/20": 71.61, "slew/40": 70.59}}
# the first study, with trtol=1 and ngspice's default chgtol, at the same step rule and points
EARLIER = {"run_id": "timestep-20261220T023643Z", "unsettled_timing": 13, "points": 390,
           "point": "XNOR2xp5_ASAP7_75t_R TT 0p45 B->Y (A=1) at 733.81 ps, 0.36 fF",
           "fall_transition": 0.35111, "rise_transition": 0.21103, "finding_fall_transition_ps": 71.607}


class StudyError(Exception):
    """A case that cannot be planned: a DC or driver run failed, a cell does not work, or the product's
    step or options are not the ones this study checks."""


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


def difference(value: float, reference: float) -> float:
    """Relative difference of a figure from its reference run, signed: positive when the product's
    step gives the larger value."""
    if not (math.isfinite(value) and math.isfinite(reference)):
        raise ValueError(f"a value that is not a number: {value}, {reference}")
    if reference == 0:
        return 0.0 if value == 0 else float("inf")
    return (value - reference) / abs(reference)


def worst(differences: dict[str, float]) -> tuple[str, float]:
    """The figure of the largest difference in size, and that difference."""
    if not differences:
        raise ValueError("no figures")
    figure = max(differences, key=lambda f: abs(differences[f]))
    return figure, differences[figure]


# ---------------------------------------------------------------- the product's step and options

def steps_of(job: dict, point: dict) -> tuple[float, float]:
    """The product's largest step of a point (from jobs._timing) and the reference step: the expected
    delay plus output transition, as jobs._timing estimates it, over REFERENCE_DIVISOR."""
    today = jobs._timing(job, point["slew"], point["load"], 1.0)["tmax"]
    expected = job["kv"] * (12e-12 + 12e-12 * point["load"] / job["load_scale"])
    if not math.isclose(today, max(0.2e-12, max(point["slew"], expected) / 20), rel_tol=1e-9):
        raise StudyError(f"jobs._timing's largest step is no longer {STEP_RULE}: this study must be brought in "
                         "line with it")
    reference = expected / REFERENCE_DIVISOR
    if not reference < today:
        raise StudyError(f"the reference step {reference:.3g} s is not finer than the product's {today:.3g} s")
    return today, reference


def transient_options() -> dict:
    """trtol and chgtol of the product's transients, read from jobs and required in its arc deck."""
    text = spice.template("arc.sp")
    missing = [o for o in ("trtol={trtol}", "chgtol={chgtol}") if o not in text]
    if missing:
        raise StudyError(f"the arc deck template no longer sets {' and '.join(missing)}: this study must be "
                         "brought in line with it")
    try:
        return {"trtol": jobs.TRTOL, "chgtol": jobs.CHGTOL}
    except AttributeError as e:
        raise StudyError(f"jobs has no transient option: {e}") from None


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
        c["levels"] = {"".join(str(b) for b in r["vector"]): r["volts"] for r in results}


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
                      static=c["static"], levels=c["levels"], kv=c["kv"], load_scale=index_2[-1] / 23.04 * 1e-15, shape=c["shape"])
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
                p["today_s"], p["reference_s"] = steps_of(job, p)
            c["jobs"].append(job)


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


def run_reference(planned: list[dict], pool) -> None:
    """Every point at the product's step and at the reference step. The reference is reached through
    step_scale, so the deck and its options stay the product's; points of one slew and load share both
    steps, so each such group is one job, run at both steps for a like cost."""
    runs = []
    for c in planned:
        for job in c["jobs"]:
            groups: dict = {}
            for k, p in enumerate(job["points"]):
                groups.setdefault((p["x1"], p["x2"]), []).append(k)
            job["reference"] = []
            for indices in groups.values():
                first = job["points"][indices[0]]
                group = {"indices": indices, "today_s": first["today_s"], "reference_s": first["reference_s"],
                         "outcomes": {}}
                job["reference"].append(group)
                points = [job["points"][k] for k in indices]
                for label, scale in (("product", 1.0), ("reference", first["today_s"] / first["reference_s"])):
                    runs.append(((group, label), dict(job, points=points, step_scale=scale)))
    described = [(f"{label} at {group['reference_s' if label == 'reference' else 'today_s'] * 1e12:.3g} ps", spec)
                 for (group, label), spec in runs]
    for ((group, label), _), outcome in zip(runs, _run(pool, described, "reference")):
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


def compare(row: dict, reference: dict) -> dict:
    """The point's figures at scale 1 against the reference run: the signed difference per figure and
    the worst; a failure of either run is the comparison's failure."""
    if "error" in row:
        return {"error": f"the product's step: {row['error']}"}
    if "error" in reference:
        return {"error": reference["error"]}
    differences = {f: difference(row["series"][f][0], reference["series"][f][1]) for f in FIGURES}
    figure, largest = worst(differences)
    # the two runs at scale 1, in a whole job and in a group of one slew and load
    sessions = max(move(row["series"][f][0], reference["series"][f][0]) for f in FIGURES)
    return {"differences": differences, "worst": [figure, largest], "sessions": sessions}


def analyse(planned: list[dict]) -> list[dict]:
    """One row a point: its series over the product's step scaled, the scale it needs, its run at the
    reference step and its differences from it, and any failure."""
    rows = []
    for c in planned:
        for job in c["jobs"]:
            grouped = {k: (g, n) for g in job["reference"] for n, k in enumerate(g["indices"])}
            for k, p in enumerate(job["points"]):
                row = {"cell": c["cell"], "corner": c["corner"], "vdd": c["vdd"], "pin": job["pin"],
                       "out": job["out"], "state": job["states"][p["state"]], "sense": job["senses"][p["state"]],
                       "slew_ps": p["x1"], "load_ff": p["x2"], "where": p["where"]}
                scales = _series([job["by_scale"][s]["results"][k] for s in SCALES], [f"scale {s}" for s in SCALES])
                row.update(scales)
                row.update(point_scale(scales["series"]) if "error" not in scales else {"needed": None})
                group, n = grouped[k]
                reference = _series([group["outcomes"][label]["results"][n] for label in ("product", "reference")],
                                    ["the product's step", "the reference step"])
                reference.update({"today_ps": group["today_s"] * 1e12, "reference_ps": group["reference_s"] * 1e12})
                reference.update(compare(row, reference))
                row["reference"] = reference
                rows.append(row)
    return rows


# ---------------------------------------------------------------- summary

def _timing_scale(figures: dict) -> int | None:
    values = [figures[f] for f in TIMING]
    return None if any(s is None for s in values) else max(values)


def _mean_cost(times: list[tuple]) -> tuple[float, int] | None:
    """Mean ngspice time a point over (seconds, cached) pairs that ran; None when every one was cached."""
    ran = [s for s, cached in times if s is not None and not cached]
    return (sum(ran) / len(ran), len(ran)) if ran else None


def summarise_halving(rows: list[dict]) -> dict:
    """Which points the product's step settles at scale 1, the scale each case needs, the largest move
    of one halving per figure, and the cost a point at each scale."""
    good = [r for r in rows if "error" not in r]
    failed = [r for r in rows if "error" in r]
    moves = {}
    for f in FIGURES:
        steps = [(move(r["series"][f][n], r["series"][f][n + 1]), n, r) for r in good for n in range(len(SCALES) - 1)]
        if steps:
            moves[f] = max(steps, key=lambda x: x[0])
    cost = {s: _mean_cost([(r["ngspice_s"][n], r["cached"][n]) for r in good]) for n, s in enumerate(SCALES)}
    return {"good": good, "failed": failed, "overall": None if failed or not good else greatest([r["needed"] for r in good]),
            "meets": [r for r in good if r["needed"] == 1],
            "timing_meets": [r for r in good if _timing_scale(r["figures"]) == 1],
            "misses": [r for r in good if r["needed"] != 1],
            "unsettled": [r for r in good if r["needed"] is None], "moves": moves, "cost": cost}


def summarise_reference(rows: list[dict]) -> dict:
    """Which points at scale 1 lie within 0.1% of the reference run, the worst difference per figure,
    and the cost a point at scale 1 and at the reference."""
    compared = [r for r in rows if "error" not in r["reference"]]
    figures = {}
    for f in FIGURES:
        if compared:
            r = max(compared, key=lambda r: abs(r["reference"]["differences"][f]))
            figures[f] = (r["reference"]["differences"][f], r)
    runs = [r["reference"] for r in compared]
    return {"scales": reference_by_scale(compared),"compared": compared, "failed": [r for r in rows if "error" in r["reference"]],
            "meets": [r for r in compared if abs(r["reference"]["worst"][1]) <= LIMIT],
            "timing_meets": [r for r in compared
                             if all(abs(r["reference"]["differences"][f]) <= LIMIT for f in TIMING)],
            "misses": [r for r in compared if abs(r["reference"]["worst"][1]) > LIMIT],
            "figures": figures, "sessions": max((run["sessions"] for run in runs), default=None),
            "cost": [_mean_cost([(run["ngspice_s"][n], run["cached"][n]) for run in runs]) for n in (0, 1)],
            "steps_ps": (min((run["reference_ps"] for run in runs), default=None),
                         max((run["reference_ps"] for run in runs), default=None))}


def reference_by_scale(compared: list[dict]) -> dict:
    """Per scale of the halving: the points within 0.1% of the reference in the timing figures and in all
    six, and the worst difference per figure."""
    scales = {}
    for n, s in enumerate(SCALES):
        timing = six = 0
        worst_of = {f: 0.0 for f in FIGURES}
        for r in compared:
            differences = {f: difference(r["series"][f][n], r["reference"]["series"][f][1]) for f in FIGURES}
            timing += all(abs(differences[f]) <= LIMIT for f in TIMING)
            six += all(abs(d) <= LIMIT for d in differences.values())
            for f, d in differences.items():
                if abs(d) > abs(worst_of[f]):
                    worst_of[f] = d
        scales[s] = (timing, six, worst_of)
    return scales


def summarise_cases(rows: list[dict]) -> dict:
    """Per cell, corner and supply: the scale its points need and how many meet each test at scale 1."""
    cases = {}
    for r in rows:
        case = cases.setdefault((r["cell"], r["corner"], r["vdd"]),
                                {"points": 0, "failed": 0, "needed": [], "timing": [], "halving": 0,
                                 "reference": 0, "worst": None})
        case["points"] += 1
        if "error" in r:
            case["failed"] += 1
        else:
            case["needed"].append(r["needed"])
            case["timing"].append(_timing_scale(r["figures"]))
            case["halving"] += r["needed"] == 1
        compared = r["reference"]
        if "error" in compared:
            if "error" not in r:
                case["failed"] += 1
            continue
        figure, largest = compared["worst"]
        case["reference"] += abs(largest) <= LIMIT
        if case["worst"] is None or abs(largest) > abs(case["worst"][0]):
            case["worst"] = (largest, figure, r)
    return cases


def summarise(rows: list[dict]) -> dict:
    """Both tests over every point, and whether the product's step meets them."""
    halving, reference = summarise_halving(rows), summarise_reference(rows)
    meets = (not halving["failed"] and not reference["failed"] and len(halving["meets"]) == len(rows)
             and len(reference["meets"]) == len(rows))
    return {"halving": halving, "reference": reference, "cases": summarise_cases(rows), "meets": meets,
            "points": len(rows)}


# ---------------------------------------------------------------- report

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


def _halving_misses(r: dict) -> str:
    """Every halving that moves a figure of the point by more than the limit, with its size for the power."""
    parts = []
    for f in FIGURES:
        values = r["series"][f]
        for n in range(len(SCALES) - 1):
            a, b = values[n], values[n + 1]
            if move(a, b) > LIMIT:
                size = f" ({_energy_text(r, b - a, b)})" if f.endswith("power") else ""
                parts.append(f"{f} {100 * move(a, b):.3f}% from {SCALES[n]} to {SCALES[n + 1]}{size}")
    return ", ".join(parts)


def load_energy(r: dict) -> float:
    """The load's C V^2 at the point (J), the size a power figure's change is also read against."""
    return r["load_ff"] * 1e-15 * r["vdd"] ** 2


def _energy_text(r: dict, change: float, value: float) -> str:
    return (f"{abs(change) * 1e18:.3g} aJ of {abs(value) * 1e18:.3g} aJ, "
            f"{100 * abs(change) / load_energy(r):.2g}% of the load's C V^2")


def largest_power_miss(summary: dict) -> tuple[float, float]:
    """Over the power figures that miss either test: the largest change (J) of a halving past the limit or
    from the reference past the limit, and the largest such change against the load's C V^2."""
    changes = []
    for r in summary["halving"]["misses"]:
        for f in (f for f in FIGURES if f.endswith("power")):
            values = r["series"][f]
            changes += [(abs(b - a), r) for a, b in zip(values, values[1:]) if move(a, b) > LIMIT]
    for r in summary["reference"]["misses"]:
        for f in (f for f in FIGURES if f.endswith("power")):
            if abs(r["reference"]["differences"][f]) > LIMIT:
                changes.append((abs(r["series"][f][0] - r["reference"]["series"][f][1]), r))
    size = max((c for c, _ in changes), default=0.0)
    share = max((c / load_energy(r) for c, r in changes), default=0.0)
    return size, share


def _reference_misses(r: dict, figures: tuple = FIGURES) -> str:
    reference = r["reference"]
    parts = []
    for f, d in reference["differences"].items():
        if abs(d) > LIMIT and f in figures:
            value, fine = r["series"][f][0], reference["series"][f][1]
            size = f" ({_energy_text(r, value - fine, fine)})" if f.endswith("power") else ""
            parts.append(f"{f} {100 * d:+.3f}%{size}")
    return ", ".join(parts)


def _where(points: list[dict]) -> str:
    return ", ".join(sorted({f"{r['slew_ps']:g} ps into {r['load_ff']:g} fF" for r in points}))


def _names(points: list[dict]) -> str:
    return ", ".join(sorted({_case_name(r) for r in points}))


def _options(record: dict) -> str:
    options = record.get("options", {})
    return " and ".join(f"{k}={v}" for k, v in options.items()) or "options the run record does not name"


def render_intro(record: dict) -> list[str]:
    return [f"# The transient's largest time step (run {record['run_id']})", "",
            f"Generated by `{record['command']}` (tracepi/timestep.py). Started {record['started']}. "
            f"It ran for {record['wall_s']:.0f} s on {record['workers']} workers with {record['ngspice']}."
            + (f" Rendered from its run record by `{record['rendered_by']}`." if "rendered_by" in record else ""), "",
            f"The product's largest transient step is {STEP_RULE} (`jobs._timing`). Its transients run with "
            f"{_options(record)}, so that ngspice's truncation-error control places the steps on the output edge "
            "within that bound. We check the step at the four corners of the grid of every arc of the cells below "
            "(first and last slew, first and last load, the slew axis being the kit's times k(V) as in a sweep), under "
            "each of its side states, with `jobs.arc_job`, in two ways.", "",
            f"- Halving. The step is divided by {', '.join(str(s) for s in SCALES[:-1])} and {SCALES[-1]} "
            "(`step_scale`). A point needs the first scale from which every further halving moves none of its "
            "figures by more than 0.1%, and the product's step meets the rule at a point that needs scale 1. A "
            "point that still moves at the last halving does not settle, and nothing is passed for it.",
            "- Reference. The truncation-error control places the steps inside the largest step, so halving "
            "that bound can move a figure little while an edge is still coarse. Each point at scale 1 is therefore "
            f"also held against a run at the expected output over {REFERENCE_DIVISOR}, reached through `step_scale` "
            "so that the deck and its options are the product's. A point meets it when no figure differs by more "
            "than 0.1%.", "",
            "The timing figures are cell_rise, cell_fall, rise_transition and fall_transition, and with rise_power "
            "and fall_power they are six."]


def render_earlier() -> list[str]:
    e = EARLIER
    return ["", "## Why the study was run again", "",
            f"The first study (run {e['run_id']}) checked the same step rule at the same {e['points']} points with "
            "trtol=1 and ngspice's default chgtol (1e-14 C, about 60 times the 0.16 fC of a 0.36 fF load at 0.45 V). "
            "There the truncation-error control did not act on a fast output edge under a slow input, which was "
            f"stepped at the input's pace. Against the step over 32, scale 1 left fall_transition "
            f"{100 * e['fall_transition']:+.1f}% and rise_transition {100 * e['rise_transition']:+.1f}% at "
            f"{e['point']}, and the timing figures of {e['unsettled_timing']} points did not settle within five "
            f"halvings. The review's point had a fall_transition of {e['finding_fall_transition_ps']:g} ps at scale 1. "
            "The product has since set trtol and chgtol in its transient decks and kept the step rule, and this run "
            "checks that combination."]


def render_result(summary: dict) -> list[str]:
    """The verdict in a few lines: each test, where it misses, and the cost."""
    halving, reference, points = summary["halving"], summary["reference"], summary["points"]
    L = ["", "## Result", ""]
    if summary["meets"]:
        L.append(f"The product's step meets both tests at all {points} points: halving it moves no figure by more "
                 "than 0.1%, and no figure at scale 1 differs from the reference by more than 0.1%.")
    else:
        L.append("The product's step does not meet both tests at every point.")
    L.append("")
    if halving["failed"]:
        L.append(f"- {len(halving['failed'])} points failed at some scale, and nothing is concluded for them.")
    text = (f"- Halving: {len(halving['meets'])} of {points} points meet the rule at scale 1 in all six figures, and "
            f"{len(halving['timing_meets'])} in the timing figures.")
    if halving["misses"]:
        text += f" The others ({_names(halving['misses'])}) are at {_where(halving['misses'])}"
        text += (f", and {len(halving['unsettled'])} of them do not settle within {HALVINGS} halvings."
                 if halving["unsettled"] else ".")
        missed = sorted({f for r in halving["misses"] for f, s in r["figures"].items() if s != 1})
        text += f" The figures that move are {', '.join(missed)}."
    L.append(text)
    if reference["failed"]:
        L.append(f"- {len(reference['failed'])} points have no reference comparison, because a run failed.")
    text = (f"- Reference: {len(reference['meets'])} of {points} points lie within 0.1% of it in all six figures, "
            f"and {len(reference['timing_meets'])} in the timing figures.")
    if reference["figures"]:
        text += " The worst differences are " + ", ".join(
            f"{100 * d:+.3f}% in {f}" for f, (d, _) in reference["figures"].items()) + "."
    timing_misses = [r for r in reference["compared"] if r not in reference["timing_meets"]]
    if 0 < len(timing_misses) <= LISTED:
        text += " The timing figures miss at " + "; ".join(
            f"{_case_name(r)} {_point_name(r)} ({_reference_misses(r, TIMING)})" for r in timing_misses) + "."
    L.append(text)
    size, share = largest_power_miss(summary)
    if size:
        L.append(f"- The power figures that miss change by at most {size * 1e18:.3g} aJ, and by at most "
                 f"{100 * share:.2g}% of the load's C V^2 at their point.")
    today, fine = reference["cost"]
    if today and fine:
        L.append(f"- Cost: {today[0]:.3f} s of ngspice time a point at the product's step and {fine[0]:.3f} s at the "
                 f"reference ({fine[0] / today[0]:.2f} times).")
    return L


def render_halving(summary: dict) -> list[str]:
    halving = summary["halving"]
    L = ["", "## Halving the product's step", "",
         "| cell | corner | supply | points | needed scale, timing | needed scale, all six | meet at scale 1 |",
         "|---|---|---|---|---|---|---|"]
    for (cell, corner, vdd), case in summary["cases"].items():
        failed = f", {case['failed']} failed" if case["failed"] else ""
        L.append(f"| {cell} | {corner} | {vdd_name(vdd)} | {case['points']}{failed} | {_scale_text(case['timing'])} | "
                 f"{_scale_text(case['needed'])} | {case['halving']} |")
    L += ["", "| figure | largest move of one halving | halving | point |", "|---|---|---|---|"]
    for f, (size, n, r) in halving["moves"].items():
        L.append(f"| {f} | {100 * size:.3f}% | {SCALES[n]} to {SCALES[n + 1]} | {_case_name(r)} {_point_name(r)} |")
    L += ["", "| scale | " + " | ".join(str(s) for s in SCALES) + " |", "|---" * (len(SCALES) + 1) + "|",
          "| ngspice time a point | " + " | ".join(f"{c[0]:.3f} s" if c else "cached" for c in halving["cost"].values())
          + " |"]
    if halving["misses"] or halving["failed"]:
        L += ["", f"Points that need a scale above 1: {len(halving['misses'])}, of which {len(halving['unsettled'])} "
              f"do not settle within {HALVINGS} halvings. Failed: {len(halving['failed'])}. The halvings that move "
              "them by more than 0.1%:", ""]
        for r in halving["misses"][:LISTED]:
            L.append(f"- {_case_name(r)} {_point_name(r)}: {_halving_misses(r)}")
        if len(halving["misses"]) > LISTED:
            L.append(f"- and {len(halving['misses']) - LISTED} more, in the run record")
        for r in halving["failed"]:
            L.append(f"- {_case_name(r)} {_point_name(r)}: failed, {r['error']}")
    return L


def render_reference(summary: dict) -> list[str]:
    reference = summary["reference"]
    smallest, largest = reference["steps_ps"]
    L = ["", "## Against the reference", ""]
    if smallest is not None:
        L += [f"The reference step runs from {smallest:.3g} ps to {largest:.3g} ps over these points. The difference "
              "is positive when the product's step gives the larger value.", ""]
    L += ["| figure | worst difference at scale 1 | point |", "|---|---|---|"]
    for f, (d, r) in reference["figures"].items():
        L.append(f"| {f} | {100 * d:+.3f}% | {_case_name(r)} {_point_name(r)} |")
    L += ["", "| cell | corner | supply | within 0.1% | worst difference | figure and point |", "|---|---|---|---|---|---|"]
    for (cell, corner, vdd), case in summary["cases"].items():
        if case["worst"] is None:
            L.append(f"| {cell} | {corner} | {vdd_name(vdd)} | 0 of {case['points']} | none | |")
            continue
        d, figure, r = case["worst"]
        L.append(f"| {cell} | {corner} | {vdd_name(vdd)} | {case['reference']} of {case['points']} | {100 * d:+.3f}% | "
                 f"{figure}, {_point_name(r)} |")
    today, fine = reference["cost"]
    if today and fine:
        L += ["", f"ngspice time a point, in sessions of one slew and load: {today[0]:.3f} s at the product's step and "
              f"{fine[0]:.3f} s at the reference, over {fine[1]} points."]
    if reference["sessions"] is not None:
        agree = ("give the same figures" if reference["sessions"] == 0
                 else f"differ by at most {100 * reference['sessions']:.2g}% in any figure")
        L += ["", f"Each point ran at scale 1 twice, in its whole job and in a session of one slew and load, and the two "
              f"{agree}."]
    if reference["scales"]:
        L += ["", "Every scale of the halving held against the same reference, with the worst difference per figure:", "",
              "| scale | within 0.1%, timing | within 0.1%, all six | " + " | ".join(FIGURES) + " |",
              "|---" * (len(FIGURES) + 3) + "|"]
        for s, (timing, six, worst_of) in reference["scales"].items():
            L.append(f"| {s} | {timing} of {len(reference['compared'])} | {six} of {len(reference['compared'])} | "
                     + " | ".join(f"{100 * worst_of[f]:+.3f}%" for f in FIGURES) + " |")
    if reference["misses"] or reference["failed"]:
        L += ["", f"Points that differ from the reference by more than 0.1%: {len(reference['misses'])}. "
              f"Without a comparison: {len(reference['failed'])}.", ""]
        for r in reference["misses"][:LISTED]:
            L.append(f"- {_case_name(r)} {_point_name(r)}: {_reference_misses(r)}")
        if len(reference["misses"]) > LISTED:
            L.append(f"- and {len(reference['misses']) - LISTED} more, in the run record")
        for r in reference["failed"]:
            L.append(f"- {_case_name(r)} {_point_name(r)}: failed, {r['reference']['error']}")
    return L


def render_finding(rows: list[dict]) -> list[str]:
    r = _finding_row(rows)
    L = ["", "## The review's point", ""]
    if r is None or "error" in r:
        return L + ["XNOR2xp5_ASAP7_75t_R, TT 0.45 V, A to Y when !B at 275.17 ps and 0.72 fF: "
                    + (r["error"] if r else "not run") + "."]
    L += [f"XNOR2xp5_ASAP7_75t_R, TT 0.45 V, A to Y when !B, at {r['slew_ps']:g} ps and {r['load_ff']:g} fF, "
          "in ps and, for the power, fJ:", "",
          "| scale | " + " | ".join(FIGURES) + " |", "|---" * (len(FIGURES) + 1) + "|"]
    units = {f: 1e15 if f.endswith("power") else 1e12 for f in FIGURES}
    for n, s in enumerate(SCALES):
        L.append(f"| {s} | " + " | ".join(f"{r['series'][f][n] * units[f]:.5g}" for f in FIGURES) + " |")
    reference = r["reference"]
    if "error" not in reference:
        L.append(f"| reference ({reference['reference_ps']:.3g} ps) | "
                 + " | ".join(f"{reference['series'][f][1] * units[f]:.5g}" for f in FIGURES) + " |")
    review = FINDING["fall_transition_ps"]
    L += ["", "Needed scale by figure: " + ", ".join(f"{f} {s}" for f, s in r["figures"].items()) + ". "
          f"The review's fall_transition was {review['slew/20']:g} ps with a largest step of slew/20 and "
          f"{review['slew/40']:g} ps with slew/40, both with the earlier options. Here scale 1 (slew/20) gives "
          f"{r['series']['fall_transition'][0] * 1e12:.5g} ps and scale 2 (slew/40) "
          f"{r['series']['fall_transition'][1] * 1e12:.5g} ps."]
    return L


def render(record: dict) -> str:
    rows = record["rows"]
    summary = summarise(rows)
    L = render_intro(record) + render_earlier() + render_result(summary) + render_halving(summary)
    L += render_reference(summary) + render_finding(rows)
    return "\n".join(L) + "\n"


# ---------------------------------------------------------------- command

def run_study(cases: list, build: Path, workers: int, command: str) -> dict:
    """Plan and run every case, and write the run record under build/runs."""
    now = datetime.now(timezone.utc)
    start = time.time()
    version = spice.ngspice_version()
    options = transient_options()
    planned = read_cases(cases, str(build))
    with pool_mod.workers(workers, build / "run") as pool:
        truth_tables(planned, pool)
        driver_shapes(planned, pool)
        arc_jobs(planned)
        run_scales(planned, pool)
        run_reference(planned, pool)
    rid = f"timestep-{now.strftime('%Y%m%dT%H%M%SZ')}"
    record = {"run_id": rid, "command": command, "started": now.strftime("%Y-%m-%d %H:%M:%S UTC"),
              "wall_s": time.time() - start, "workers": workers, "ngspice": version, "options": options,
              "step_rule": STEP_RULE, "scales": SCALES, "limit": LIMIT, "reference_divisor": REFERENCE_DIVISOR,
              "cases": [list(c) for c in cases], "rows": analyse(planned)}
    folder = build / "runs" / rid
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "record.json").write_text(json.dumps(record, indent=1))
    print(f"record: {folder / 'record.json'}", file=sys.stderr)
    return record


def read_record(path: str, command: str) -> dict:
    """An earlier run's record, refused when it is unreadable, holds no points or was made with other scales."""
    try:
        record = dict(json.loads(Path(path).read_text()), rendered_by=command)
    except (OSError, ValueError) as e:
        raise StudyError(f"cannot read the run record {path}: {e}") from None
    if not isinstance(record.get("rows"), list) or not record["rows"]:
        raise StudyError(f"the run record {path} holds no points")
    if record.get("scales") != SCALES or "options" not in record:
        raise StudyError(f"the run record {path} was made with scales {record.get('scales')} and options "
                         f"{record.get('options')}, not this study's scales {SCALES} with the product's options")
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
    cases = [c for c in CASES if not a.only or c[0] in a.only]
    if not cases:
        p.error(f"--only names none of the cells: {', '.join(sorted({c[0] for c in CASES}))}")
    try:
        record = read_record(a.record, command) if a.record else run_study(cases, Path(a.build).resolve(), a.jobs, command)
    except (StudyError, spice.SpiceError, kit.KitError, LibertyError) as e:
        print(f"timestep: {e}", file=sys.stderr)
        return 2
    text = render(record)
    if a.report:
        Path(a.report).write_text(text)
    sys.stdout.write(text)
    return 0 if summarise(record["rows"])["meets"] else 1


if __name__ == "__main__":
    sys.exit(main())
