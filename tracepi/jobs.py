"""Jobs: one ngspice session each, run by a worker in its own run folder (architecture, section 7).

A job is a plain dict of JSON values (so that it crosses process boundaries and every value of it
enters the cache key). Each job writes its deck from a template, looks it up in the cache, runs
ngspice on a miss, measures every point, and returns one record a point. A point that cannot be
measured carries an `error` naming it; nothing is filled in.
"""
from __future__ import annotations

import hashlib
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
# Truncation-error control of the transients. ngspice's default chgtol (1e-14 C) is about 60 times the
# charge of a 0.36 fF load at 0.45 V, so its error control never acted on the output edge, and a fast
# output under a slow input was stepped at the input's pace (XNOR2xp5 at 0.45 V, 733.81 ps into 0.36 fF:
# fall_transition 35% high). With chgtol 1e-18 and trtol 0.1 the steps gather on the output edges: at the
# grid corners of the six study cells, halving the largest step moved no delay or transition by more than
# 0.1%, and all but one (0.106%) were within 0.1% of a run at the expected output over 256 (time-step
# study, run timestep-20261220T034603Z).
TRTOL = "0.1"
CHGTOL = "1e-18"
# Transients use ngspice's default trapezoidal integration: with method=gear a point of
# BUFx4_ASAP7_75t_R (slew 320 ps, 184 fF) had not finished after 120 s, stuck at femtosecond steps
# (probe, this machine, ngspice 45).
# DC runs for truth and leakage use ngspice's default tolerances, because reltol=1e-7 with
# abstol=1e-15 fails on 7 of AOI22xp5_ASAP7_75t_R's 16 vectors at 0.45 V and on 6 of FAx1's 8 at 0.7 V.
# An abstol of 1 pA still meets the 1 pW leakage bound: against a second run at abstol=1e-15, the
# leakage of every vector of the six study cells (R, TT, 0.70 V) and of BUFx4 (SS, 0.63 V, 100 C) moved
# by at most 0.13 pW (MAJIxp5); a second run at gmin=1e-15 instead moved it by at most 0.18 pW (FAx1).
DC_OPTIONS = {"reltol": "1e-3", "abstol": "1e-12", "gmin": "1e-12"}
HOLD_DOUBLINGS = 4          # doublings of the settling time before a point fails
STEP_QUARTERINGS = 2        # quarterings of the largest step after ngspice failed to converge
# ngspice's own word that a transient could not be solved: the point is run again with a finer step
NO_CONVERGENCE = re.compile(r"Timestep too small|tran simulation\(s\) aborted", re.IGNORECASE)
# ngspice's own word that it found no operating point to start a transient from, or found one only by its
# transient relaxation (FAx1_ASAP7_75t_R with A=B=CI=1 at TT 0.20 V): the point's edges are run again from
# the DC solution of the states before them (settled_start)
NO_OPERATING_POINT = re.compile(r"operating point could not be simulated|Transient op started", re.IGNORECASE)
SETTLE = 0.02               # output within 2% of its own DC level before the next edge and at the end
INPUT_SETTLE = 1e-3         # a pin-capacitance input within 0.1% of its rail at the end of each swing
T0 = 5e-12                  # the first edge starts here
# each point's output edge is also kept as the times at which it first crosses these shares of its
# swing, from the input's delay-threshold crossing: the waveform tables of tracepi/rc/current.py
WAVE_SHARES = tuple(round(0.02 * k, 2) for k in range(1, 50))


WORKER_FOLDER = "w{pid}"    # each process's run folder under build/run


def run_folder(build: str) -> Path:
    folder = Path(build) / "run" / WORKER_FOLDER.format(pid=os.getpid())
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


def _word(rising: bool) -> str:
    return "rise" if rising else "fall"


def _label(job: dict, point: dict, what: str) -> str:
    """A point's name in an error: cell, what is measured, supply, side state, slew and load."""
    side = " ".join(f"{p}={b}" for p, b in job["states"][point["state"]].items()) or "no side inputs"
    return (f"{job['cell']} {what} {job['flavour']} {job['corner']} {job['vdd']:g} V"
            f" ({side}, slew {point['slew'] * 1e12:.5g} ps, load {point['load'] * 1e15:.5g} fF)")


# ---------------------------------------------------------------- sessions, cache and waveforms

class NoSwitch(measure.MeasureError):
    """An output that never completed its edge after its input did. Once its window has been doubled
    the counted times, it is the one failure of a point that may set a floor."""


class EdgeUnfinished(measure.MeasureError):
    """An edge still under way when its window ended, of a node whose DC level lies at its rail: the window
    is doubled, and a count of doublings that runs out is a tool failure, never a floor."""


class WaveFileError(measure.MeasureError):
    """A waveform file that ngspice did not write or that does not parse."""


def code_digest(paths) -> str:
    """SHA-256 over the bytes of the given files, each preceded by its length."""
    digest = hashlib.sha256()
    for path in paths:
        data = Path(path).read_bytes()
        digest.update(len(data).to_bytes(8, "big"))
        digest.update(data)
    return digest.hexdigest()


# the code that writes, runs, judges and measures a session
MEASURING_CODE = [Path(m.__file__) for m in (measure, drv, spice, kit)] + [Path(__file__)]
_CODE = code_digest(MEASURING_CODE)


def session_key(job: dict, text: str, includes: list) -> str:
    """The cache key of one session: its deck, the files it includes, the ngspice version, the
    measuring code and every value of the job but its build folder (the measurement reads the
    thresholds, senses, states, static power and points from the job, not from the deck)."""
    measured_with = json.dumps({"job": {k: v for k, v in job.items() if k != "build"}, "code": _CODE},
                               sort_keys=True)
    return cache_mod.key(text + "\n* measured with: " + measured_with, [str(p) for p in includes],
                         spice.ngspice_version())


def _session(job: dict, folder: Path, name: str, text: str, includes: list[Path], labels: list[str],
             measure_fn) -> list[dict]:
    """Run (or fetch from the cache) one session and measure its points, one record a point:
    measure_fn(k, point) measures point k, and labels[k] names it in an error."""
    store = cache_mod.Cache(Path(job["build"]) / "cache")
    key = session_key(job, text, includes)
    hit = store.get(key)
    if hit is not None:
        return [dict(r, cached=True) for r in hit["points"]]
    # each session keeps its own deck and log in the worker's folder until the next sweep
    t0 = time.perf_counter()
    points, _log = spice.run(folder, text, len(labels), f"{name}_{key[:8]}")
    share = (time.perf_counter() - t0) / max(1, len(labels))

    # A measurement's verdict on a waveform is as repeatable as the waveform and is kept, and so is
    # ngspice's own refusal of a point; a session with an unparsed line, a missing point (a crash) or
    # a waveform file that did not parse is never kept, so that it runs again.
    keep = all(p.ok or all(NO_CONVERGENCE.search(e) or e.startswith("ngspice: ") for e in p.errors)
               for p in points)
    records = []
    for k, point in enumerate(points):
        if not point.ok:
            records.append({"error": f"{labels[k]}: {'; '.join(point.errors)}"})
            continue
        try:
            records.append(measure_fn(k, point))
        except NoSwitch as e:
            records.append({"error": f"{labels[k]}: {e}", "no_switch": True})
        except EdgeUnfinished as e:
            records.append({"error": f"{labels[k]}: {e}", "unfinished": True})
        except measure.MeasureError as e:
            records.append({"error": f"{labels[k]}: {e}"})
            keep = keep and not isinstance(e, WaveFileError)
    if keep:
        store.put(key, {"points": records})
    return [dict(r, cached=False, ngspice_s=share) for r in records]


def _wave(folder: Path, name: str, columns: int, tstop: float | None = None):
    """A point's waveform: time and columns - 1 vectors. A transient that stopped short of tstop is a
    failed point."""
    path = folder / name
    if not path.is_file():
        raise WaveFileError(f"{path}: waveform file not written")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as e:
        raise WaveFileError(f"{path}: waveform file does not parse: {e}") from None
    finally:
        path.unlink()
    if data.shape[0] < 2 or data.shape[1] != columns:
        raise WaveFileError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, expected at least 2"
                            f" rows of {columns}")
    if tstop is not None:
        if data[-1, 0] < tstop * (1 - 1e-6):
            raise measure.MeasureError(f"{name}: transient stopped at {data[-1, 0]:.4g} s, short of {tstop:.4g} s")
        data[-1, 0] = max(data[-1, 0], tstop)
    return data


# ---------------------------------------------------------------- driver

def driver_rails(pin_low: float, pin_high: float, vdd: float, share: float) -> None:
    """A pin whose DC level with the ramp low or high lies more than `share` of VDD from its rail never
    completes its edge's swing: the pair does not switch (NoSwitch)."""
    for level, rail, ramp in ((pin_low, 0.0, "low"), (pin_high, vdd, "high")):
        if not abs(level - rail) <= share * vdd:
            raise NoSwitch(f"the pin's DC level with the ramp {ramp} is {level:.4g} V, not within {share:.1%} of"
                           f" its rail ({rail:g} V), so its edge never completes")


def driver_shapes(t, vramp, vpin, vdd: float, thr: measure.Thresholds, t_fall: float, pin_low: float,
                  pin_high: float) -> dict:
    """The pin's rising and falling shapes from one driver run and the pin's DC levels. A ramp that never
    crossed half the supply is a tool failure. A pin whose DC levels lie off its rails does not switch;
    one whose edge has not completed by the window's end is still under way (EdgeUnfinished)."""
    for rising, a, b in ((True, T0, t_fall), (False, t_fall, np.inf)):
        try:
            measure.crossing(t, vramp, 0.5 * vdd, rising, a, b)
        except measure.NoCrossing as e:
            raise measure.MeasureError(f"ramp {_word(rising)}: the stimulus did not take effect, {e}") from None
    driver_rails(pin_low, pin_high, vdd, 1 - drv.END_LEVELS[1.0])
    try:
        rise = drv.shape_from_edge(t, vpin, vdd, True, thr, T0)
        fall = drv.shape_from_edge(t, vpin, vdd, False, thr, t_fall)
    except measure.NoCrossing as e:
        raise EdgeUnfinished(f"the pin had not completed its edge when the window ended, {e}") from None
    return {"rise": {"tau": rise.tau, "slew": rise.slew, "levels": rise.levels},
            "fall": {"tau": fall.tau, "slew": fall.slew, "levels": fall.levels}}


def driver_levels(point) -> tuple[float, float]:
    """The pin's DC levels (ramp low, ramp high) that the driver deck printed."""
    try:
        return point.values["pin_low"], point.values["pin_high"]
    except KeyError as e:
        raise measure.MeasureError(f"ngspice printed no {e} (the pin's DC level)") from None


def driver_deck(job: dict, folder: Path, hold: float) -> tuple[str, list, float, float]:
    """The driver run's deck with each input level held for `hold`: (text, includes, t_fall, tstop)."""
    inv = kit.full_name("INVx1", job["flavour"])
    if kit.subckt_ports(job["flavour"], inv) != ["VSS", "VDD", "A", "Y"]:
        raise kit.KitError(f"{inv}: ports are not VSS VDD A Y as the driver deck expects")
    net = _netlist_copy(folder, job["flavour"], inv)
    vdd = job["vdd"]
    t_fall = T0 + drv.RAMP + hold
    tstop = t_fall + drv.RAMP + hold
    pwl = _pwl([(0, 0), (T0, 0), (T0 + drv.RAMP, vdd), (t_fall, vdd), (t_fall + drv.RAMP, 0)])
    text = spice.fill(spice.template("driver.sp"), dict(
        title=f"{inv} {job['corner']} {vdd:g} V", models=kit.model_path(job["corner"]), netlist=net.name,
        temp=job["temp"], reltol=RELTOL, vdd=f"{vdd:g}", pwl=pwl, inv=inv, tstep="0.1p",
        tstop=f"{tstop:.6e}", tmax=f"{max(0.2e-12, hold / 1000):.4e}", wave="driver.dat"))
    return text, [kit.model_path(job["corner"]), kit.osdi_path(), net], t_fall, float(f"{tstop:.6e}")


def driver_job(job: dict) -> dict:
    """The pin's rising and falling shape behind two INVx1 at one supply, the window doubled (at most
    MAX_DOUBLINGS times) while the pin's edges are still under way."""
    folder = run_folder(job["build"])
    vdd, thr = job["vdd"], measure.Thresholds(**job["thr"])
    label = f"driver {kit.full_name('INVx1', job['flavour'])} {job['corner']} {vdd:g} V"
    hold = drv.FIRST_HOLD
    for _ in range(drv.MAX_DOUBLINGS + 1):
        text, includes, t_fall, tstop = driver_deck(job, folder, hold)

        def meas(k, point, t_fall=t_fall, tstop=tstop):
            d = _wave(folder, "driver.dat", 3, tstop)
            return driver_shapes(d[:, 0], d[:, 1], d[:, 2], vdd, thr, t_fall, *driver_levels(point))
        record = _session(job, folder, "driver", text, includes, [label], meas)[0]
        if not record.get("unfinished"):
            return record
        hold *= 2
    return window_spent(record, drv.MAX_DOUBLINGS)


def window_spent(record: dict, doublings: int) -> dict:
    """A record whose edge was still under way after the counted doublings: a tool failure."""
    return {k: v for k, v in record.items() if k != "unfinished"} | {
        "error": f"{record['error']} (after {doublings} doublings of the window; a tool failure, not a floor)"}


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
    labels = [f"{cell} {job['flavour']} {job['corner']} {vdd:g} V vector "
              + " ".join(f"{p}={b}" for p, b in zip(inputs, vec)) for vec in job["vectors"]]

    def meas(k, p):
        vec = job["vectors"][k]
        vals = p.values
        try:
            outs = {o: vals[f"v({o.lower()})"] for o in outputs}
            i_in = [(b * vdd, vals[f"i(v{q.lower()})"]) for q, b in zip(inputs, vec)]
            i_vss = vals["i(vss)"]
        except KeyError as e:
            raise measure.MeasureError(f"ngspice printed no {e}")
        # VDD's current is the sum of the others (Kirchhoff), taken from VSS and the inputs: the VDD
        # source's own current carries the rounding of the supply net's small resistors
        i_vdd = -(i_vss + sum(i for _, i in i_in))
        return {"vector": list(vec), "volts": outs, "leakage_w": measure.leakage_power([(vdd, i_vdd)] + i_in),
                "vdd_static_w": -vdd * i_vdd, "supply_balance_a": vals["i(vdd)"] - i_vdd}
    return _session(job, folder, "truth", text, [kit.model_path(job["corner"]), kit.osdi_path(), net],
                    labels, meas)


# ---------------------------------------------------------------- transient arcs

def _timing(job: dict, slew: float, load: float, hold: float, fine: float = 1.0) -> dict:
    """The transient of each edge of one point: its stop time, its largest step, and the input's PWL for
    the rising and the falling edge."""
    # Each edge starts from the operating point of the state before it. A falling edge three expected
    # delays after the rising one met a stack whose internal nodes had not settled: MAJIxp5_R C to Y
    # rising at TT 0.55 V read 43.0 ps there, against 45.1 ps from a settled state (tests/test_settled_arc.py).
    rise, fall = (drv.Shape(**job["shape"]["rise"]), drv.Shape(**job["shape"]["fall"]))
    derate = job["thr"]["derate"]
    full = max(drv.full_time(rise, slew, derate), drv.full_time(fall, slew, derate))
    # Expected delay plus output transition: the kit's load axis grows with the cell's drive, so the
    # load is taken relative to its last index. Too short a window is doubled (HOLD_DOUBLINGS).
    est = job["kv"] * (12e-12 + 12e-12 * load / job["load_scale"])
    tstop = T0 + full + hold * (3 * est + slew)
    # The largest step: a twentieth of the slower of the input edge and the expected output. Within it
    # ngspice's truncation-error control places the steps, which TRTOL and CHGTOL make resolve the
    # output edge (see TRTOL).
    tmax = max(0.2e-12, max(slew, est) / 20) / fine / job.get("step_scale", 1.0)
    vdd = job["vdd"]
    return {"tstop": tstop, "tmax": tmax,
            "pwl": {"rise": _pwl(drv.edge_pairs(rise, slew, derate, vdd, T0, True)),
                    "fall": _pwl(drv.edge_pairs(fall, slew, derate, vdd, T0, False))}}


def _edges(job, state):
    """(input rising, output rising) for the two edges of a point under its side state."""
    pos = job["senses"][state] == "positive_unate"
    return [(True, pos), (False, not pos)]


def _edge_delay(t, vin, vout, vdd: float, in_rise: bool, out_rise: bool, thr: measure.Thresholds,
                a: float, b: float) -> float:
    """The delay of one edge in the window (a, b). An input that never crossed its threshold is a
    tool failure (the stimulus did not take effect); an output that never crossed its own does not
    switch."""
    level = (thr.input_rise if in_rise else thr.input_fall) * vdd
    try:
        measure.crossing(t, vin, level, in_rise, a, b)
    except measure.NoCrossing as e:
        raise measure.MeasureError(f"input {_word(in_rise)}: the stimulus did not take effect, {e}") from None
    try:
        return measure.delay(t, vin, vout, vdd, in_rise, out_rise, thr, a, b)
    except measure.NoCrossing as e:
        raise NoSwitch(f"output {_word(out_rise)}: {e}") from None


def _output_slew(t, vout, vdd: float, out_rise: bool, thr: measure.Thresholds, a: float, b: float) -> float:
    try:
        return measure.slew(t, vout, vdd, out_rise, thr, a, b)
    except measure.NoCrossing as e:
        raise NoSwitch(f"output {_word(out_rise)}: {e}") from None


def _internal_energy(job: dict, point: dict, t, vout, ivdd, in_rise: bool, out_rise: bool,
                     a: float, b: float) -> float:
    """rise_power or fall_power of one edge over its window (a, b) (J)."""
    vdd, thr = job["vdd"], measure.Thresholds(**job["thr"])
    e_supply = measure.supply_energy(t, ivdd, vdd, a, b)
    t_switch = measure.crossing(t, vout, (thr.output_rise if out_rise else thr.output_fall) * vdd, out_rise, a, b)
    if "static" in job:
        # the VDD source's static power in the states before and after the edge, from the
        # DC runs: the supply current at the window's end still carries the tail of the edge
        # (BUFx4 at SS, 100 C: 4.6 uW there against 3.4 nW of leakage)
        side = job["states"][point["state"]]
        vec = lambda bit: "".join(str(bit if q == job["pin"] else side[q]) for q in job["inputs"])
        p0, p1 = job["static"][vec(0 if in_rise else 1)], job["static"][vec(1 if in_rise else 0)]
    else:
        # a job without DC runs (the benchmark, synthetic cells in the tests): the supply's
        # own current at the two ends of the window
        p0, p1 = -vdd * float(np.interp(a, t, ivdd)), -vdd * float(np.interp(b, t, ivdd))
    leak = measure.static_power(p0, p1, a, t_switch, b)
    return measure.internal_energy(e_supply, leak, b - a, point["load"], vdd, out_rise)


def settle_level(job: dict, point: dict, in_rise: bool, out_rise: bool) -> tuple[float, str]:
    """The level an output settles to after an edge, and its name: its DC level in the state after the
    edge, from the step's truth-table run. Near the floor that level lies off the rail (XNOR2xp5_SL at
    TT 0.10 V holds its output at 2.8% of VDD), and it is the level a working output comes back to. A
    job without DC runs (the benchmark, synthetic cells in the tests) settles to the rail."""
    if "levels" not in job:
        return (job["vdd"] if out_rise else 0.0), "its rail"
    side = job["states"][point["state"]]
    after = "".join(str((1 if in_rise else 0) if q == job["pin"] else side[q]) for q in job["inputs"])
    try:
        return job["levels"][after][job["out"]], f"its DC level in state {after}"
    except KeyError:
        raise measure.MeasureError(f"no DC level of {job['out']} in state {after}") from None


def arc_point(job: dict, point: dict, runs: list) -> dict:
    """Both edges of one point measured on their waveforms: delay, transition and internal energy. `runs`
    holds (t, vin, vout, ivdd, a, b) for the input's rising edge, then its falling edge, each measured
    in its window (a, b). An output that does not cross its thresholds, or is not within SETTLE of its DC
    level at the end of its window, raises NoSwitch; anything else that cannot be measured raises
    MeasureError."""
    record = {}
    for (in_rise, out_rise), run in zip(_edges(job, point["state"]), runs):
        record[_word(out_rise)] = edge_record(job, point, in_rise, out_rise, run)
    return record


def edge_record(job: dict, point: dict, in_rise: bool, out_rise: bool, run: tuple) -> dict:
    """One edge of a point on its waveform run (t, vin, vout, ivdd, a, b), as arc_point measures it."""
    vdd, thr = job["vdd"], measure.Thresholds(**job["thr"])
    t, vin, vout, ivdd, a, b = run
    delay = _edge_delay(t, vin, vout, vdd, in_rise, out_rise, thr, a, b)
    transition = _output_slew(t, vout, vdd, out_rise, thr, a, b)
    level, where = settle_level(job, point, in_rise, out_rise)
    if not measure.settled_at(t, vout, level, vdd, b, SETTLE):
        raise NoSwitch(f"output {_word(out_rise)}: not within {SETTLE:.0%} of {where}"
                       f" ({level:.4g} V) by {b:.4g} s, at {float(np.interp(b, t, vout)):.4g} V")
    energy = _internal_energy(job, point, t, vout, ivdd, in_rise, out_rise, a, b)
    return {"delay": delay, "transition": transition, "energy": energy,
            "wave": output_wave(t, vin, vout, vdd, in_rise, out_rise, thr, a, b)}


def output_wave(t, vin, vout, vdd: float, in_rise: bool, out_rise: bool, thr: measure.Thresholds,
                a: float, b: float) -> list:
    """The times (s, from the input's delay-threshold crossing) at which the output first crosses each of
    WAVE_SHARES of its swing in the window (a, b); None for a share it does not reach."""
    start = measure.crossing(t, vin, (thr.input_rise if in_rise else thr.input_fall) * vdd, in_rise, a, b)
    times = []
    for share in WAVE_SHARES:
        level = (share if out_rise else 1 - share) * vdd
        try:
            times.append(measure.crossing(t, vout, level, out_rise, a, b) - start)
        except measure.NoCrossing:
            times.append(None)
    return times


def _arc_plan(job: dict, idx: int, doublings: int, quarterings: int) -> dict:
    """The deck values of one point, its window doubled and its largest step quartered as counted."""
    point = job["points"][idx]
    tm = _timing(job, point["slew"], point["load"], 2.0 ** doublings, 4.0 ** quarterings)
    side = "\n".join(f"alter v{p.lower()} dc = {b * job['vdd']:g}" for p, b in job["states"][point["state"]].items())
    return dict(pwl_rise=tm["pwl"]["rise"], pwl_fall=tm["pwl"]["fall"], side=side, cload=f"{point['load']:.6e}",
                tstep=f"{tm['tmax']:.4e}", tstop=f"{tm['tstop']:.6e}", tmax=f"{tm['tmax']:.4e}",
                wave_rise=f"p{idx}r.dat", wave_fall=f"p{idx}f.dat", pin=job["pin"].lower(),
                out=job["out"].lower(), _idx=idx)


def _run(folder: Path, wave: str, tstop: str, columns: int) -> tuple:
    """One transient read back: (t, columns..., a, b), its window from before the edge to its stop."""
    d = _wave(folder, wave, columns, float(tstop))
    return tuple(d[:, k] for k in range(columns)) + (T0 * 0.5, float(tstop))


def _runs(folder: Path, plan: dict, columns: int) -> list:
    """A point's two transients read back, the input's rising edge first."""
    return [_run(folder, plan[f"wave_{edge}"], plan["tstop"], columns) for edge in ("rise", "fall")]


def _arc_deck(job: dict, net: Path, plan: list[dict], initial: str = "", block_name: str | None = None) -> str:
    pin, out = job["pin"], job["out"]
    sources = [_source(p, 0) for p in job["inputs"] if p != pin] + [f"V{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)"]
    return spice.deck("arc", dict(
        title=f"{job['cell']} {pin}->{out} {job['flavour']} {job['corner']} {job['vdd']:g} V",
        models=kit.model_path(job["corner"]), netlist=net.name, temp=job["temp"],
        reltol=job.get("reltol", RELTOL), trtol=TRTOL, chgtol=CHGTOL, vdd=f"{job['vdd']:g}", sources="\n".join(sources),
        ports=_ports_line(job["ports"]), cell=job["cell"], pin=pin.lower(), out=out.lower(), initial=initial),
        [{k: v for k, v in p.items() if not k.startswith("_")} for p in plan], block_name)


def arc_job(job: dict) -> list[dict]:
    """All points of one input/output pair: each point a (side state, slew, load), both edges. A point
    whose output does not switch has its window doubled, at most HOLD_DOUBLINGS times; one that ngspice
    could not solve has its largest step quartered, at most STEP_QUARTERINGS times."""
    folder = run_folder(job["build"])
    net = _netlist_copy(folder, job["flavour"], job["cell"])
    includes = [kit.model_path(job["corner"]), kit.osdi_path(), net]
    results: list = [None] * len(job["points"])
    todo = list(range(len(job["points"])))
    doublings = {idx: 0 for idx in todo}     # of the settling window, for an output still moving
    quarterings = {idx: 0 for idx in todo}   # of the largest step, for a point ngspice could not solve
    while todo:
        plan = [_arc_plan(job, idx, doublings[idx], quarterings[idx]) for idx in todo]

        def meas(k, point, plan=plan):
            return arc_point(job, job["points"][plan[k]["_idx"]], _runs(folder, plan[k], 4))
        labels = [_label(job, job["points"][p["_idx"]], f"{job['pin']}->{job['out']} point {p['_idx']}") for p in plan]
        records = _session(job, folder, f"arc_{job['pin']}_{job['out']}", _arc_deck(job, net, plan), includes,
                           labels, meas)

        todo = []
        for p, record in zip(plan, records):
            idx = p["_idx"]
            results[idx] = record
            if record.get("no_switch"):
                if doublings[idx] < HOLD_DOUBLINGS:
                    doublings[idx] += 1
                    todo.append(idx)
            elif ("error" in record and NO_CONVERGENCE.search(record["error"]) and quarterings[idx] < STEP_QUARTERINGS
                  and not NO_OPERATING_POINT.search(record["error"])):
                quarterings[idx] += 1
                todo.append(idx)
    for idx, record in enumerate(results):
        if "error" in record and NO_OPERATING_POINT.search(record["error"]):
            results[idx] = settled_start(job, folder, net, includes, idx)
        elif "error" in record:
            record["error"] += (f" (after {doublings[idx]} doublings of the window and {quarterings[idx]}"
                                " quarterings of the largest step)")
    return results


# ---------------------------------------------------------------- a start from the DC solution

def start_vector(job: dict, point: dict, rising: bool) -> dict:
    """The inputs before one edge of a point: the pin at the level it leaves, the others at its state."""
    return dict(job["states"][point["state"]], **{job["pin"]: 0 if rising else 1})


def dc_solution(job: dict, folder: Path, net: Path, includes: list, vectors: list[dict]) -> list[dict]:
    """Every node's DC voltage in each input vector, at the truth deck's tolerances: {"nodes": {name: V}}
    a vector, or an error."""
    vdd = job["vdd"]
    points = [{"side": "\n".join(f"alter v{p.lower()} dc = {b * vdd:g}" for p, b in vector.items())}
              for vector in vectors]
    text = spice.deck("state", dict(
        title=f"{job['cell']} {job['flavour']} {job['corner']} {vdd:g} V", models=kit.model_path(job["corner"]),
        netlist=net.name, temp=job["temp"], **DC_OPTIONS, vdd=f"{vdd:g}",
        sources="\n".join(_source(p, 0) for p in job["inputs"]), ports=_ports_line(job["ports"]), cell=job["cell"]),
        points)
    labels = [f"{job['cell']} {job['flavour']} {job['corner']} {vdd:g} V DC solution "
              + " ".join(f"{p}={b}" for p, b in vector.items()) for vector in vectors]
    sourced = {"vdd", "vss"} | {p.lower() for p in job["inputs"]}

    def meas(k, point):
        nodes = {name: value for name, value in point.values.items() if "#" not in name and name not in sourced}
        if not nodes:
            raise measure.MeasureError("ngspice printed no node voltage")
        return {"nodes": nodes}
    return _session(dict(job, kind="state", vectors=vectors), folder, "state", text, includes, labels, meas)


def initial_conditions(nodes: dict) -> str:
    return "\n".join(f".ic v({name})={value:.12g}" for name, value in sorted(nodes.items()))


def settled_start(job: dict, folder: Path, net: Path, includes: list, idx: int) -> dict:
    """A point whose transient found no operating point (FAx1_ASAP7_75t_R with A=B=CI=1 at reltol 1e-4),
    run again edge by edge: each edge in a session of its own whose operating point holds every node at
    the DC solution of the state before it, solved at the truth deck's tolerances, which is that settled
    state. Its window is doubled and its largest step quartered as arc_job counts them."""
    point = job["points"][idx]
    edges = _edges(job, point["state"])
    solutions = dc_solution(job, folder, net, includes, [start_vector(job, point, rising) for rising, _ in edges])
    failed = [s for s in solutions if "error" in s]
    if failed:
        return {"error": failed[0]["error"], "cached": False}
    record, cached, spent = {}, True, 0.0
    for (in_rise, out_rise), solution in zip(edges, solutions):
        edge = _word(in_rise)
        doublings = quarterings = 0
        while True:
            plan = _arc_plan(job, idx, doublings, quarterings)
            block = dict(plan, pwl=plan[f"pwl_{edge}"], wave=plan[f"wave_{edge}"])

            def meas(k, p, plan=plan, edge=edge, in_rise=in_rise, out_rise=out_rise):
                return {_word(out_rise): edge_record(job, point, in_rise, out_rise,
                                                     _run(folder, plan[f"wave_{edge}"], plan["tstop"], 4))}
            label = _label(job, point, f"{job['pin']}->{job['out']} point {idx} input {edge} from its DC solution")
            text = _arc_deck(job, net, [block], initial_conditions(solution["nodes"]), "arc.edge")
            found = _session(dict(job, kind="settled start", point=idx, edge=edge), folder,
                             f"arc_{job['pin']}_{job['out']}_{edge}", text, includes, [label], meas)[0]
            if found.get("no_switch") and doublings < HOLD_DOUBLINGS:
                doublings += 1
            elif "error" in found and NO_CONVERGENCE.search(found["error"]) and quarterings < STEP_QUARTERINGS:
                quarterings += 1
            else:
                break
        if "error" in found:
            found["error"] += (f" (after {doublings} doublings of the window and {quarterings} quarterings of the"
                               " largest step)")
            return found
        cached = cached and found.pop("cached")
        spent += found.pop("ngspice_s", 0.0)
        record.update(found)
    return dict(record, cached=cached, ngspice_s=spent)


# ---------------------------------------------------------------- pin capacitance

def _one_point(job: dict, folder: Path, name: str, includes: list, label: str, deck_for, measure_for) -> dict:
    """A one-point session, its settling window doubled (at most HOLD_DOUBLINGS times) while its output
    does not switch. deck_for(tm) writes the deck for the timing tm; measure_for(tm) measures."""
    point = job["point"]
    for n in range(HOLD_DOUBLINGS + 1):
        tm = _timing(job, point["slew"], point["load"], 2.0 ** n)
        record = _session(job, folder, name, deck_for(tm), includes, [label],
                          lambda k, p, tm=tm: measure_for(tm))[0]
        if not record.get("no_switch"):
            return record
    record["error"] += f" (after {HOLD_DOUBLINGS} doublings of the window)"
    return record


def pincap_point(runs: list, vdd: float, thr: dict | None = None) -> dict:
    """rise_capacitance and fall_capacitance (F) from one point's waveforms: the charge drawn from the
    input source over each swing, less the gate's static current, divided by the swing. `runs` holds
    (t, vin, iin, a, b) for the input's rising edge, then its falling edge, each in its window (a, b).
    With the library's thresholds (thr: input_rise, input_fall, slew_upper_rise, slew_lower_fall), also
    the receiver model: the charge up to the input's delay-threshold crossing over the swing up to it
    (C1), and the charge from there to the end of the input's slew (its upper threshold rising, lower
    falling) over that swing (C2). A receiving gate's Miller charge that comes after its input's slew
    ends moves no slew, so C2 stops there."""
    record, receiver = {}, {}
    for edge, run in zip(("rise", "fall"), runs):
        record[edge], receiver[edge] = pincap_edge(run, vdd, edge == "rise", thr)
    if thr is not None:
        record["receiver"] = receiver
    return record


def pincap_edge(run: tuple, vdd: float, rising: bool, thr: dict | None) -> tuple:
    """One swing of pincap_point: its capacitance and, with thr, its receiver model [C1, C2] (else None)."""
    t, vin, iin, a, b = run
    edge = _word(rising)
    if not measure.settled(t, vin, vdd, rising, b, INPUT_SETTLE):
        raise measure.MeasureError(f"input {edge}: not within {INPUT_SETTLE:.1%} of its rail by {b:.4g} s")
    i0, i1 = float(np.interp(a, t, iin)), float(np.interp(b, t, iin))

    def charge(start, end):
        # the static current taken as a straight line from the window's start to its end
        static = (i0 + (i1 - i0) * ((start + end) / 2 - a) / (b - a)) * (end - start)
        return measure.integral(t, iin, start, end) - static

    capacitance = abs(charge(a, b)) / vdd
    if not capacitance > 0:
        raise measure.MeasureError(f"input {edge}: no charge drawn")
    if thr is None:
        return capacitance, None
    level = thr["input_rise"] if rising else thr["input_fall"]
    end = thr["slew_upper_rise"] if rising else thr["slew_lower_fall"]
    if not (level < end if rising else end < level):
        raise measure.MeasureError(f"input {edge}: the slew's end {end} is not past the delay threshold {level}")
    cross = measure.crossing(t, vin, level * vdd, rising, after=a, before=b)
    done = measure.crossing(t, vin, end * vdd, rising, after=cross, before=b)
    share = level if rising else 1 - level
    return capacitance, [abs(charge(a, cross)) / (share * vdd), abs(charge(cross, done)) / (abs(end - level) * vdd)]


def pincap_plan(tm: dict, side: str, pin: str, out: str) -> dict:
    """The pin capacitance deck's values of its one point."""
    return dict(pwl_rise=tm["pwl"]["rise"], pwl_fall=tm["pwl"]["fall"], side=side, tstep=f"{tm['tmax']:.4e}",
                tstop=f"{tm['tstop']:.6e}", tmax=f"{tm['tmax']:.4e}", wave_rise="pincap_r.dat",
                wave_fall="pincap_f.dat", pin=pin.lower(), out=out.lower())


def pincap_job(job: dict) -> dict:
    """rise_capacitance and fall_capacitance of one input pin (F): charge over swing; with
    job["receiver"], also its receiver model at the job's point."""
    folder = run_folder(job["build"])
    cell, pin, out, vdd = job["cell"], job["pin"], job["out"], job["vdd"]
    net = _netlist_copy(folder, job["flavour"], cell)
    includes = [kit.model_path(job["corner"]), kit.osdi_path(), net]
    point = job["point"]
    side = "\n".join(f"alter v{p.lower()} dc = {b * vdd:g}" for p, b in job["states"][point["state"]].items())
    srcs = [_source(p, 0) for p in job["inputs"] if p != pin] + [f"V{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)"]

    thr = job["thr"] if job.get("receiver") else None
    label = _label(job, point, f"{pin} pin capacitance")

    def deck_for(tm, initial="", block=None):
        return spice.deck("pincap", dict(
            title=f"{cell} {pin} {job['flavour']} {job['corner']} {vdd:g} V", models=includes[0],
            netlist=net.name, temp=job["temp"], reltol=RELTOL, trtol=TRTOL, chgtol=CHGTOL, vdd=f"{vdd:g}", sources="\n".join(srcs),
            ports=_ports_line(job["ports"]), cell=cell, pin=pin.lower(), out=out.lower(),
            cload=f"{point['load']:.6e}", initial=initial),
            [block or pincap_plan(tm, side, pin, out)], "pincap.edge" if block else None)

    def measure_for(tm):
        runs = [(t, vin, iin, a, b) for t, vin, _, iin, a, b in _runs(folder, pincap_plan(tm, side, pin, out), 4)]
        return pincap_point(runs, vdd, thr)
    record = _one_point(job, folder, f"pincap_{pin}", includes, label, deck_for, measure_for)
    if "error" not in record or not NO_OPERATING_POINT.search(record["error"]):
        return record

    # from the DC solution of the state before each swing, a session each
    solutions = dc_solution(job, folder, net, includes, [start_vector(job, point, rising) for rising in (True, False)])
    failed = [s for s in solutions if "error" in s]
    if failed:
        return {"error": failed[0]["error"], "cached": False}
    tm = _timing(job, point["slew"], point["load"], 1.0)
    plan = pincap_plan(tm, side, pin, out)
    record, receiver, cached, spent = {}, {}, True, 0.0
    for rising, solution in zip((True, False), solutions):
        edge = _word(rising)
        block = dict(plan, pwl=plan[f"pwl_{edge}"], wave=plan[f"wave_{edge}"])

        def meas(k, p, edge=edge, rising=rising):
            t, vin, _, iin, a, b = _run(folder, plan[f"wave_{edge}"], plan["tstop"], 4)
            capacitance, model = pincap_edge((t, vin, iin, a, b), vdd, rising, thr)
            return {"capacitance": capacitance, "receiver": model}
        found = _session(dict(job, kind="settled start", edge=edge), folder, f"pincap_{pin}_{edge}",
                         deck_for(tm, initial_conditions(solution["nodes"]), block), includes,
                         [f"{label} input {edge} from its DC solution"], meas)[0]
        if "error" in found:
            return found
        cached = cached and found["cached"]
        spent += found.get("ngspice_s", 0.0)
        record[edge], receiver[edge] = found["capacitance"], found["receiver"]
    if thr is not None:
        record["receiver"] = receiver
    return dict(record, cached=cached, ngspice_s=spent)


# ---------------------------------------------------------------- literal inverter pair

def literal_point(job: dict, point: dict, runs: list) -> dict:
    """For each output edge of a point driven through the literal inverter pair: the pin's own slew
    and the delay. `runs` holds (t, vin, vout, a, b) for the ramp's rising edge, then its falling edge;
    the pin, behind two inversions, moves the same way."""
    vdd, thr = job["vdd"], measure.Thresholds(**job["thr"])
    record = {}
    for (in_rise, out_rise), (t, vin, vout, a, b) in zip(_edges(job, point["state"]), runs):
        record[_word(out_rise)] = {"in_slew": measure.slew(t, vin, vdd, in_rise, thr, a, b),
                                   "delay": _edge_delay(t, vin, vout, vdd, in_rise, out_rise, thr, a, b)}
    return record


def literal_job(job: dict) -> dict:
    """One point of an arc driven through the literal inverter pair: for each output edge, the pin's
    own slew and the delay."""
    folder = run_folder(job["build"])
    cell, pin, out, vdd = job["cell"], job["pin"], job["out"], job["vdd"]
    inv = kit.full_name("INVx1", job["flavour"])
    net = _netlist_copy(folder, job["flavour"], cell)
    invnet = _netlist_copy(folder, job["flavour"], inv)
    includes = [kit.model_path(job["corner"]), kit.osdi_path(), net] + ([invnet] if inv != cell else [])
    # the driver's inverter of an INVx1 arc is the cell itself: a second include redefines it
    inv_include = f".include {invnet.name}" if inv != cell else "* the driver's inverter is the cell above"
    point = job["point"]
    side = [f"V{p.lower()} {p.lower()} 0 dc {b * vdd:g}" for p, b in job["states"][point["state"]].items()]

    def plan_for(tm):
        return dict(tstop=f"{tm['tstop']:.6e}", wave_rise="literal_r.dat", wave_fall="literal_f.dat")

    def deck_for(tm):
        ramp = {"rise": _pwl([(0, 0), (T0, 0), (T0 + drv.RAMP, vdd)]), "fall": _pwl([(0, vdd), (T0, vdd), (T0 + drv.RAMP, 0)])}
        return spice.fill(spice.template("literal.sp"), dict(
            plan_for(tm), title=f"{cell} {pin}->{out} literal driver {vdd:g} V", models=includes[0], netlist=net.name,
            inv_include=inv_include, temp=job["temp"], reltol=RELTOL, trtol=TRTOL, chgtol=CHGTOL, vdd=f"{vdd:g}",
            pwl_rise=ramp["rise"], pwl_fall=ramp["fall"], inv=inv, pin=pin.lower(), out=out.lower(),
            sources="\n".join(side), ports=_ports_line(job["ports"]), cell=cell, cload=f"{point['load']:.6e}",
            tstep=f"{tm['tmax']:.4e}", tmax=f"{tm['tmax']:.4e}"))

    def measure_for(tm):
        runs = [(t, vin, vout, a, b) for t, vin, vout, _, a, b in _runs(folder, plan_for(tm), 4)]
        return literal_point(job, point, runs)
    return _one_point(job, folder, f"literal_{pin}", includes, _label(job, point, f"{pin}->{out} literal driver"),
                      deck_for, measure_for)
