"""Jobs: one ngspice session each, run by a worker in its own run folder (architecture, section 7).

A job is a plain dict (so that it crosses process boundaries and its measurement parameters enter
the cache key). Each job writes its deck from a template, looks it up in the cache, runs ngspice on a
miss, measures every point, and returns one record a point. A point that cannot be measured carries
an `error` naming it; nothing is filled in.
"""
from __future__ import annotations

import json
import os
import re
import time
from pathlib import Path

import numpy as np

from . import cache as cache_mod
from . import driver as drv
from . import kit, measure, spice

RELTOL = "1e-4"
# Transients use ngspice's default trapezoidal integration with trtol=1: with method=gear a point of
# BUFx4_ASAP7_75t_R (slew 320 ps, 184 fF) had not finished after 120 s, stuck at femtosecond steps; with
# the default trtol=7 its output slew moved 1.7% against trtol=1 (probe, this machine, ngspice 45).
# DC runs for truth and leakage (section 8, DR11). The architecture asks reltol=1e-7 and abstol=1e-15;
# in ngspice 45 those operating points do not converge on these netlists (BUFx4_ASAP7_75t_R at 0.7 V,
# AOI22xp5 at 0.45 V, FAx1 at 0.7 V: gmin and source stepping fail, then a transient op crawls). On the
# netlist with its micro-ohm resistors raised (kit.cell_netlist), ngspice's own tolerances converge on
# every vector of FAx1, and leakage is summed from the VSS side (see dc_job), so that the rounding of the
# VDD source's current does not enter it; the comparison with a second simulation is a test.
DC_OPTIONS = {"reltol": "1e-3", "abstol": "1e-12", "gmin": "1e-12"}
HOLD_DOUBLINGS = 4          # doublings of the settling time before a point fails
STEP_QUARTERINGS = 2        # quarterings of the largest step after ngspice failed to converge
# ngspice's own word that a transient could not be solved: the point is run again with a finer step
NO_CONVERGENCE = re.compile(r"Timestep too small|tran simulation\(s\) aborted", re.IGNORECASE)
SETTLE = 0.02               # output within 2% of its rail before the next edge and at the end
T0 = 5e-12                  # the first edge starts here


def run_folder(build: str) -> Path:
    folder = Path(build) / "run" / f"w{os.getpid()}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.spiceinit_text())
    return folder


def _netlist_copy(folder: Path, flavour: str, cell: str) -> Path:
    """The cell's netlist in the run folder, its sub-milliohm resistors raised (kit.cell_netlist)."""
    path = folder / f"{cell}.sp"
    text = kit.cell_netlist(flavour, cell, kit.RESISTOR_FLOOR)
    if not path.is_file() or path.read_text() != text:
        path.write_text(text)
    return path


def _ports_line(ports: list[str]) -> str:
    return " ".join(p.lower() for p in ports)


def _source(pin: str, value: float) -> str:
    return f"V{pin.lower()} {pin.lower()} 0 dc {value:g}"


def _pwl(pairs) -> str:
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in pairs)


def _session(job: dict, folder: Path, name: str, text: str, includes: list[Path], npoints: int,
             measure_fn) -> tuple[list, bool]:
    """Run (or fetch from the cache) one session and measure its points with measure_fn(k, point)."""
    c = cache_mod.Cache(Path(job["build"]) / "cache")
    measured_with = json.dumps({"thr": job.get("thr"), "code": _CODE}, sort_keys=True)
    key = cache_mod.key(text + "\n* measured with: " + measured_with, [str(p) for p in includes],
                        spice.ngspice_version())
    hit = c.get(key)
    if hit is not None:
        return [dict(r, cached=True) for r in hit["points"]], True
    # each session keeps its own deck and log in the worker's folder until the next sweep
    t0 = time.perf_counter()
    points, _log = spice.run(folder, text, npoints, f"{name}_{key[:8]}")
    share = (time.perf_counter() - t0) / max(1, npoints)
    out = []
    for k, p in enumerate(points):
        if not p.ok:
            out.append({"error": "; ".join(p.errors)})
            continue
        try:
            out.append(measure_fn(k, p))
        except measure.MeasureError as e:
            out.append({"error": str(e), "retry": getattr(e, "retry", False)})
    # A measurement's verdict on a waveform is as repeatable as the waveform and is kept, and so is
    # ngspice's own refusal of a point; a session with an unparsed line or a missing point (a crash)
    # is never kept, so that it runs again.
    if all(p.ok or all(NO_CONVERGENCE.search(e) or e.startswith("ngspice: ") for e in p.errors)
           for p in points):
        c.put(key, {"points": out})
    return [dict(r, cached=False, ngspice_s=share) for r in out], False


def _wave(folder: Path, name: str, tstop: float | None = None):
    """A point's waveform; a transient that stopped short of tstop is a failed point."""
    path = folder / name
    if not path.is_file():
        raise measure.MeasureError(f"{name}: waveform file not written")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    path.unlink()
    if tstop is not None:
        if data[-1, 0] < tstop * (1 - 1e-6):
            raise measure.MeasureError(f"{name}: transient stopped at {data[-1, 0]:.4g} s, short of {tstop:.4g} s")
        data[-1, 0] = max(data[-1, 0], tstop)
    return data


# The measuring code is part of what a cached result depends on.
_CODE = __import__("hashlib").sha256(b"".join(
    Path(m.__file__).read_bytes() for m in (measure, drv)) + Path(__file__).read_bytes()).hexdigest()


class Retry(measure.MeasureError):
    retry = True


# ---------------------------------------------------------------- driver

def driver_job(job: dict) -> dict:
    """The pin's rising and falling shape behind two INVx1 at one supply."""
    folder = run_folder(job["build"])
    inv = kit.full_name("INVx1", job["flavour"])
    if kit.subckt_ports(job["flavour"], inv) != ["VSS", "VDD", "A", "Y"]:
        raise kit.KitError(f"{inv}: ports are not VSS VDD A Y as the driver deck expects")
    net = _netlist_copy(folder, job["flavour"], inv)
    vdd, thr = job["vdd"], measure.Thresholds(**job["thr"])
    hold = 200e-12
    for _ in range(drv.MAX_DOUBLINGS + 1):
        t_fall = T0 + drv.RAMP + hold
        tstop = t_fall + drv.RAMP + hold
        pwl = _pwl([(0, 0), (T0, 0), (T0 + drv.RAMP, vdd), (t_fall, vdd), (t_fall + drv.RAMP, 0)])
        text = spice.fill(spice.template("driver.sp"), dict(
            title=f"{inv} {job['corner']} {vdd:g} V", models=kit.model_path(job["corner"]), netlist=net.name,
            temp=job["temp"], reltol=RELTOL, vdd=f"{vdd:g}", pwl=pwl, inv=inv, tstep="0.1p",
            tstop=f"{tstop:.6e}", tmax=f"{max(0.2e-12, hold / 1000):.4e}", wave="driver.dat"))

        def meas(k, p):
            d = _wave(folder, "driver.dat")
            t, v = d[:, 0], d[:, 2]
            try:
                rise = drv.shape_from_edge(t, v, vdd, True, thr, T0)
                fall = drv.shape_from_edge(t, v, vdd, False, thr, t_fall)
            except measure.MeasureError as e:
                raise Retry(str(e))
            return {"rise": {"tau": rise.tau, "slew": rise.slew, "levels": rise.levels},
                    "fall": {"tau": fall.tau, "slew": fall.slew, "levels": fall.levels}}
        res, _ = _session(job, folder, "driver", text, [kit.model_path(job["corner"]), kit.osdi_path(), net], 1, meas)
        if "error" not in res[0]:
            return res[0]
        if not res[0].get("retry"):
            break
        hold *= 2
    return {"error": f"driver {inv} {job['corner']} {vdd:g} V: {res[0]['error']}", "retry": bool(res[0].get("retry"))}


# ---------------------------------------------------------------- DC truth and leakage

def dc_job(job: dict) -> list[dict]:
    """Per input vector: each output's voltage and the static power from every source (W)."""
    folder = run_folder(job["build"])
    cell, inputs, outputs = job["cell"], job["inputs"], job["outputs"]
    net = _netlist_copy(folder, job["flavour"], cell)
    vdd = job["vdd"]
    prints = " ".join([f"v({o.lower()})" for o in outputs] + ["i(vdd)", "i(vss)"] + [f"i(v{p.lower()})" for p in inputs])
    points = []
    for vec in job["vectors"]:
        side = "\n".join(f"alter v{p.lower()} dc = {b * vdd:g}" for p, b in zip(inputs, vec))
        points.append({"side": side, "prints": prints})
    text = spice.deck("truth", dict(
        title=f"{cell} {job['corner']} {vdd:g} V", models=kit.model_path(job["corner"]), netlist=net.name,
        temp=job["temp"], **DC_OPTIONS, vdd=f"{vdd:g}",
        sources="\n".join(_source(p, 0) for p in inputs), ports=_ports_line(job["ports"]), cell=cell), points)

    def meas(k, p):
        vec = job["vectors"][k]
        vals = p.values
        try:
            outs = {o: vals[f"v({o.lower()})"] for o in outputs}
            i_in = [(b * vdd, vals[f"i(v{q.lower()})"]) for q, b in zip(inputs, vec)]
            i_vss = vals["i(vss)"]
        except KeyError as e:
            raise measure.MeasureError(f"{cell} vector {vec}: ngspice printed no {e}")
        # VDD's current is the sum of the others (Kirchhoff), taken from VSS and the inputs: the VDD
        # source's own current carries the rounding of the supply net's small resistors
        i_vdd = -(i_vss + sum(i for _, i in i_in))
        return {"vector": list(vec), "volts": outs, "leakage_w": measure.leakage_power([(vdd, i_vdd)] + i_in),
                "vdd_static_w": -vdd * i_vdd, "supply_balance_a": vals["i(vdd)"] - i_vdd}
    res, _ = _session(job, folder, "truth", text, [kit.model_path(job["corner"]), kit.osdi_path(), net],
                      len(points), meas)
    return res


# ---------------------------------------------------------------- transient arcs

def _timing(job: dict, slew: float, load: float, hold: float, fine: float = 1.0) -> dict:
    rise, fall = (drv.Shape(**job["shape"]["rise"]), drv.Shape(**job["shape"]["fall"]))
    derate = job["thr"]["derate"]
    full = max(drv.full_time(rise, slew, derate), drv.full_time(fall, slew, derate))
    # Expected delay plus output transition: the kit's load axis grows with the cell's drive, so the
    # load is taken relative to its last index. Too short a window is doubled (HOLD_DOUBLINGS).
    est = job["kv"] * (12e-12 + 12e-12 * load / job["load_scale"])
    t_fall = T0 + full + hold * (3 * est + slew)
    tstop = t_fall + full + hold * (3 * est + slew)
    # The largest step: a twentieth of the slower of the input edge and the expected output, never
    # under 0.2 ps. A probe on BUFx4_ASAP7_75t_R (slew 160 ps, 23 fF) moved delays by under 0.1%
    # between this and a quarter of it.
    tmax = max(0.2e-12, max(slew, est) / 20) / fine
    pairs = drv.pwl_pairs(rise, fall, slew, derate, job["vdd"], T0, t_fall)
    return {"t_fall": t_fall, "tstop": tstop, "tmax": tmax, "pwl": _pwl(pairs)}


def _edges(job, state):
    """(input rising, output rising) for the two edges of a point under its side state."""
    pos = job["senses"][state] == "positive_unate"
    return [(True, pos), (False, not pos)]


def arc_job(job: dict) -> list[dict]:
    """All points of one input/output pair: each point a (side state, slew, load), both edges."""
    folder = run_folder(job["build"])
    cell, pin, out, vdd = job["cell"], job["pin"], job["out"], job["vdd"]
    net = _netlist_copy(folder, job["flavour"], cell)
    thr = measure.Thresholds(**job["thr"])
    includes = [kit.model_path(job["corner"]), kit.osdi_path(), net]
    results: list = [None] * len(job["points"])
    todo = list(range(len(job["points"])))
    doublings = {idx: 0 for idx in todo}     # of the settling window, for an output still moving
    quarterings = {idx: 0 for idx in todo}   # of the largest step, for a point ngspice could not solve
    for _round in range(HOLD_DOUBLINGS + STEP_QUARTERINGS + 1):
        plan = []
        for idx in todo:
            pt = job["points"][idx]
            tm = _timing(job, pt["slew"], pt["load"], 2.0 ** doublings[idx], 4.0 ** quarterings[idx])
            side = "\n".join(f"alter v{p.lower()} dc = {b * vdd:g}" for p, b in job["states"][pt["state"]].items())
            plan.append(dict(pwl=tm["pwl"], side=side, cload=f"{pt['load']:.6e}", tstep=f"{tm['tmax']:.4e}",
                             tstop=f"{tm['tstop']:.6e}", tmax=f"{tm['tmax']:.4e}", wave=f"p{idx}.dat",
                             pin=pin.lower(), out=out.lower(), _tm=tm, _idx=idx))
        srcs = [_source(p, 0) for p in job["inputs"] if p != pin]
        srcs.append(f"V{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)")
        text = spice.deck("arc", dict(
            title=f"{cell} {pin}->{out} {job['flavour']} {job['corner']} {vdd:g} V", models=includes[0],
            netlist=net.name, temp=job["temp"], reltol=job.get("reltol", RELTOL), vdd=f"{vdd:g}",
            sources="\n".join(srcs), ports=_ports_line(job["ports"]), cell=cell, pin=pin.lower(), out=out.lower()),
            [{k: v for k, v in p.items() if not k.startswith("_")} for p in plan])

        def meas(k, p, plan=plan):
            tm, idx = plan[k]["_tm"], plan[k]["_idx"]
            pt = job["points"][idx]
            d = _wave(folder, f"p{idx}.dat", float(plan[k]["tstop"]))
            t, vin, vout, ivdd = d[:, 0], d[:, 1], d[:, 2], d[:, 3]
            rec = {}
            windows = [(T0 * 0.5, tm["t_fall"]), (tm["t_fall"], float(plan[k]["tstop"]))]
            for (in_rise, out_rise), (a, b) in zip(_edges(job, pt["state"]), windows):
                try:
                    dl = measure.delay(t, vin, vout, vdd, in_rise, out_rise, thr, a, b)
                    sl = measure.slew(t, vout, vdd, out_rise, thr, a, b)
                except measure.MeasureError as e:
                    if "no " in str(e) and "crossing" in str(e):
                        raise Retry(f"point {idx}: {e}")
                    raise
                if not measure.settled(t, vout, vdd, out_rise, b, SETTLE):
                    raise Retry(f"point {idx}: output not within {SETTLE:.0%} of its rail by {b:.4g} s")
                e_sup = measure.supply_energy(t, ivdd, vdd, a, b)
                t_switch = measure.crossing(t, vout, (thr.output_rise if out_rise else thr.output_fall) * vdd,
                                            out_rise, a, b)
                if "static" in job:
                    # the VDD source's static power in the states before and after the edge, from the
                    # DC runs: the supply current at the window's end still carries the tail of the edge
                    # (BUFx4 at SS, 100 C: 4.6 uW there against 3.4 nW of leakage)
                    side = job["states"][pt["state"]]
                    vec = lambda bit: "".join(str(bit if q == pin else side[q]) for q in job["inputs"])
                    p0, p1 = job["static"][vec(0 if in_rise else 1)], job["static"][vec(1 if in_rise else 0)]
                else:
                    # a job without DC runs (the benchmark, synthetic cells in the tests): the supply's
                    # own current at the two ends of the window
                    p0, p1 = -vdd * float(np.interp(a, t, ivdd)), -vdd * float(np.interp(b, t, ivdd))
                leak = measure.static_power(p0, p1, a, t_switch, b)
                e_int = measure.internal_energy(e_sup, leak, b - a, pt["load"], vdd, out_rise)
                rec["rise" if out_rise else "fall"] = {"delay": dl, "transition": sl, "energy": e_int}
            return rec
        res, _ = _session(job, folder, f"arc_{pin}_{out}", text, includes, len(plan), meas)
        again = []
        for k, r in enumerate(res):
            idx = plan[k]["_idx"]
            results[idx] = r
            if "error" in r and r.get("retry") and doublings[idx] < HOLD_DOUBLINGS:
                doublings[idx] += 1
                again.append(idx)
            elif "error" in r and NO_CONVERGENCE.search(r["error"]) and quarterings[idx] < STEP_QUARTERINGS:
                quarterings[idx] += 1
                again.append(idx)
        todo = again
        if not todo:
            break
    for idx, r in enumerate(results):
        if "error" in r:
            r["error"] += (f" (after {doublings[idx]} doublings of the window and {quarterings[idx]}"
                           " quarterings of the largest step)")
    return results


# ---------------------------------------------------------------- pin capacitance

def _one_point(job: dict, folder: Path, name: str, includes: list, deck_for, measure_for) -> dict:
    """A one-point session, its settling window doubled (at most HOLD_DOUBLINGS times) while the
    measurement raises Retry. deck_for(tm) writes the deck for the timing tm; measure_for(tm) measures."""
    pt = job["point"]
    for n in range(HOLD_DOUBLINGS + 1):
        tm = _timing(job, pt["slew"], pt["load"], 2.0 ** n)
        res, _ = _session(job, folder, name, deck_for(tm), includes, 1, lambda k, p, tm=tm: measure_for(tm))
        if "error" not in res[0] or not res[0].get("retry"):
            break
    return res[0]


def pincap_job(job: dict) -> dict:
    """rise_capacitance and fall_capacitance of one input pin (F): charge over swing."""
    folder = run_folder(job["build"])
    cell, pin, out, vdd = job["cell"], job["pin"], job["out"], job["vdd"]
    net = _netlist_copy(folder, job["flavour"], cell)
    includes = [kit.model_path(job["corner"]), kit.osdi_path(), net]
    pt = job["point"]
    side = "\n".join(f"alter v{p.lower()} dc = {b * vdd:g}" for p, b in job["states"][pt["state"]].items())
    srcs = [_source(p, 0) for p in job["inputs"] if p != pin] + [f"V{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)"]

    def deck_for(tm):
        return spice.deck("pincap", dict(
            title=f"{cell} {pin} {job['flavour']} {job['corner']} {vdd:g} V", models=includes[0],
            netlist=net.name, temp=job["temp"], reltol=RELTOL, vdd=f"{vdd:g}", sources="\n".join(srcs),
            ports=_ports_line(job["ports"]), cell=cell, pin=pin.lower(), out=out.lower(),
            cload=f"{pt['load']:.6e}"),
            [dict(pwl=tm["pwl"], side=side, tstep=f"{tm['tmax']:.4e}", tstop=f"{tm['tstop']:.6e}",
                  tmax=f"{tm['tmax']:.4e}", wave="pincap.dat", pin=pin.lower(), out=out.lower())])

    def measure_for(tm):
        tstop = float(f"{tm['tstop']:.6e}")
        d = _wave(folder, "pincap.dat", tstop)
        t, vin, iin = d[:, 0], d[:, 1], d[:, 3]
        rec = {}
        for name, (a, b), rising in (("rise", (T0 * 0.5, tm["t_fall"]), True), ("fall", (tm["t_fall"], tstop), False)):
            if not measure.settled(t, vin, vdd, rising, b, 1e-3):
                raise measure.MeasureError(f"{cell} {pin}: input did not reach its rail")
            i0, i1 = float(np.interp(a, t, iin)), float(np.interp(b, t, iin))
            q = measure.integral(t, iin, a, b) - (i0 + i1) / 2 * (b - a)    # less the gate's static current
            rec[name] = abs(q) / vdd
            if not rec[name] > 0:
                raise measure.MeasureError(f"{cell} {pin}: no charge drawn on the {name}")
        return rec
    return _one_point(job, folder, f"pincap_{pin}", includes, deck_for, measure_for)


# ---------------------------------------------------------------- literal inverter pair

def literal_job(job: dict) -> dict:
    """One point of an arc driven through the literal inverter pair: for each output edge, the pin's
    own slew and the delay."""
    folder = run_folder(job["build"])
    cell, pin, out, vdd = job["cell"], job["pin"], job["out"], job["vdd"]
    inv = kit.full_name("INVx1", job["flavour"])
    net = _netlist_copy(folder, job["flavour"], cell)
    invnet = _netlist_copy(folder, job["flavour"], inv)
    thr = measure.Thresholds(**job["thr"])
    includes = [kit.model_path(job["corner"]), kit.osdi_path(), net, invnet]
    pt = job["point"]
    side = [f"V{p.lower()} {p.lower()} 0 dc {b * vdd:g}" for p, b in job["states"][pt["state"]].items()]

    def deck_for(tm):
        pwl = _pwl([(0, 0), (T0, 0), (T0 + drv.RAMP, vdd), (tm["t_fall"], vdd), (tm["t_fall"] + drv.RAMP, 0)])
        return spice.fill(spice.template("literal.sp"), dict(
            title=f"{cell} {pin}->{out} literal driver {vdd:g} V", models=includes[0], netlist=net.name,
            invnetlist=invnet.name, temp=job["temp"], reltol=RELTOL, vdd=f"{vdd:g}", pwl=pwl, inv=inv,
            pin=pin.lower(), out=out.lower(), sources="\n".join(side), ports=_ports_line(job["ports"]),
            cell=cell, cload=f"{pt['load']:.6e}", tstep=f"{tm['tmax']:.4e}", tstop=f"{tm['tstop']:.6e}",
            tmax=f"{tm['tmax']:.4e}", wave="literal.dat"))

    def measure_for(tm):
        tstop = float(f"{tm['tstop']:.6e}")
        d = _wave(folder, "literal.dat", tstop)
        t, vin, vout = d[:, 0], d[:, 1], d[:, 2]
        rec = {}
        # the ramp rises first, so the pin (behind two inversions) rises first
        for (in_rise, out_rise), (a, b) in zip(_edges(job, pt["state"]), [(0, tm["t_fall"]), (tm["t_fall"], tstop)]):
            try:
                rec["rise" if out_rise else "fall"] = {
                    "in_slew": measure.slew(t, vin, vdd, in_rise, thr, a, b),
                    "delay": measure.delay(t, vin, vout, vdd, in_rise, out_rise, thr, a, b)}
            except measure.MeasureError as e:
                raise Retry(str(e))
        return rec
    return _one_point(job, folder, f"literal_{pin}", includes, deck_for, measure_for)
