"""`make bench`: one arc's points run as one looping ngspice session against one session a point
(architecture, section 7: one session, one point a block).

Both modes go through jobs.arc_job, so the decks are the very ones a sweep writes: mode (a) gives it
all the points at once, mode (b) one point a call. Each mode runs alone in a fresh worker process, the
modes one after the other, never together. Every run starts from an empty temporary build folder, so
the cache never answers. The looping session's peak memory comes from running its deck once more,
untimed, under GNU time -v: the rusage of a child of Python counts the Python it was forked from.
Exit 1 if a point fails or the modes' delays differ by more than 0.1%; exit 2 if the bench cannot run.
"""
from __future__ import annotations

import argparse
import multiprocessing
import os
import re
import resource
import shlex
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

from . import jobs, kit, measure, spice, tool
from .liberty import header as hdr
from .liberty.parse import LibertyError

CELL, FLAVOUR, CORNER = "AOI22xp5", "R", "TT"
PIN, OUT = "A1", "Y"
SIDE = {"A2": 1, "B1": 1, "B2": 0}
SENSE = "negative_unate"    # with A2=1 and B1*B2=0, Y is !A1 (the kit's function of Y)
TOLERANCE = 1e-3            # relative difference of a delay between the modes


def arc_spec(build: Path) -> dict:
    """The arc job of the whole grid at the kit's nominal supply, as the sweep plans it."""
    name = kit.full_name(CELL, FLAVOUR)
    path = hdr.find_kit_lib(kit.lib_dir(), FLAVOUR, CORNER, name)
    h, ci = hdr.read_header(path), hdr.cell_index(path, name)
    ports = kit.subckt_ports(FLAVOUR, name)
    inputs = [p for p in ports if ci.pins.get(p) == "input"]
    base = {"build": str(build / "driver"), "corner": CORNER, "temp": h.nom_temperature,
            "thr": dict(measure.Thresholds.from_header(h).__dict__), "flavour": FLAVOUR, "vdd": h.nom_voltage}
    shape = jobs.driver_job(base)
    if "error" in shape:
        raise spice.SpiceError(shape["error"])
    pts = [{"state": 0, "slew": x1 * 1e-12, "load": x2 * 1e-15, "i": i, "j": j}
           for i, x1 in enumerate(ci.index_1) for j, x2 in enumerate(ci.index_2)]
    return dict(base, cell=name, ports=ports, inputs=inputs, pin=PIN, out=OUT,
                shape={e: {k: shape[e][k] for k in ("levels", "tau", "slew")} for e in ("rise", "fall")},
                kv=1.0, load_scale=ci.index_2[-1] / 23.04 * 1e-15,
                states=[{p: SIDE[p] for p in inputs if p != PIN}], senses=[SENSE], points=pts)


def _mode(job: dict, split: bool) -> dict:
    """In a fresh worker: the arc job whole, or one call a point; wall time, sessions, child CPU."""
    sessions = [0, 0.0, None]
    run = spice.run

    def counted(folder, text, npoints, name="deck"):
        t = time.perf_counter()
        try:
            return run(folder, text, npoints, name)
        finally:
            sessions[0] += 1
            sessions[1] += time.perf_counter() - t
            sessions[2] = str(Path(folder) / f"{name}.sp")
    spice.run = counted     # this worker only; it ends with the mode
    t0 = time.perf_counter()
    if split:
        results = [jobs.arc_job(dict(job, points=[p]))[0] for p in job["points"]]
    else:
        results = jobs.arc_job(job)
    wall = time.perf_counter() - t0
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    return {"wall": wall, "results": results, "sessions": sessions[0], "in_ngspice": sessions[1],
            "cpu": ru.ru_utime + ru.ru_stime, "deck": sessions[2]}


def run_mode(job: dict, build: Path, split: bool) -> dict:
    with ProcessPoolExecutor(1, mp_context=multiprocessing.get_context("fork")) as pool:
        return pool.submit(_mode, dict(job, build=str(build)), split).result()


def peak_mib(deck: str) -> float | None:
    """Maximum resident set of ngspice on `deck` (MiB), or None without GNU time."""
    if not os.access("/usr/bin/time", os.X_OK):
        return None
    deck = Path(deck).resolve()
    report = deck.with_suffix(".time")
    p = tool.run(["/usr/bin/time", "-v", "-o", str(report), spice.ngspice_exe(), "-b", deck.name], "ngspice",
                 None, spice.hang_seconds(deck.read_text().count("\n")), cwd=deck.parent, stdin=subprocess.DEVNULL,
                 stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    m = re.search(r"Maximum resident set size \(kbytes\): (\d+)", report.read_text() if report.is_file() else "")
    return int(m.group(1)) / 1024 if p.returncode == 0 and m else None


def compare(a: list, b: list) -> tuple[float, list[str]]:
    """Worst relative delay difference between the modes, and every point that fails or differs."""
    worst, bad = 0.0, []
    for k, (x, y) in enumerate(zip(a, b)):
        if "error" in x or "error" in y:
            bad.append(f"point {k}: {x.get('error') or y.get('error')}")
            continue
        for edge in ("rise", "fall"):
            d = abs(x[edge]["delay"] - y[edge]["delay"]) / abs(x[edge]["delay"])
            worst = max(worst, d)
            if d > TOLERANCE:
                bad.append(f"point {k} {edge}: {x[edge]['delay'] * 1e12:.5g} ps looping, "
                           f"{y[edge]['delay'] * 1e12:.5g} ps alone ({d:.3%})")
    if len(a) != len(b):
        bad.append(f"{len(a)} points looping, {len(b)} alone")
    return worst, bad


def bench(build: str | Path, npoints: int | None = None) -> dict:
    with tempfile.TemporaryDirectory(prefix="bench-", dir=Path(build).resolve()) as tmp:
        job = arc_spec(Path(tmp))
        job["points"] = job["points"][:npoints]
        a = run_mode(job, Path(tmp) / "a", split=False)
        b = run_mode(job, Path(tmp) / "b", split=True)
        a["peak_mib"] = peak_mib(a["deck"]) if a["deck"] else None
    return {"job": job, "a": a, "b": b}


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python3 -m tracepi.bench", description=__doc__.split("\n")[0])
    p.add_argument("--build", default="build", help="build folder; the bench runs in a fresh folder inside it")
    p.add_argument("--points", type=int, help="only the first N points of the grid (default: all 49)")
    a = p.parse_args(argv)
    if a.points is not None and a.points < 1:
        p.error("--points takes a positive count")
    exe = os.path.relpath(sys.executable) if sys.executable.startswith(os.getcwd() + os.sep) else sys.executable
    command = f"{exe} -m tracepi.bench " + shlex.join(sys.argv[1:] if argv is None else argv)
    started = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M:%S UTC")
    load = os.getloadavg()[0]
    try:
        version = spice.ngspice_version()
        Path(a.build).mkdir(parents=True, exist_ok=True)
        r = bench(Path(a.build), a.points)
    except (spice.SpiceError, kit.KitError, LibertyError) as e:
        print(f"bench: {e}", file=sys.stderr)
        return 2
    job, ra, rb = r["job"], r["a"], r["b"]
    n = len(job["points"])
    side = " ".join(f"{k}={v}" for k, v in job["states"][0].items())
    print(f"bench: {job['cell']} {PIN}->{OUT} under {side}, {FLAVOUR} {CORNER} {job['vdd']:g} V {job['temp']:g} C, "
          f"{n} points; started {started}; {len(os.sched_getaffinity(0))} cores (nproc), "
          f"load average {load:.2f} at start; {version}")
    print(f"command: {command}")
    for label, m in (("(a) one looping session", ra), (f"(b) {n} one-point sessions", rb)):
        print(f"{label}: wall {m['wall']:.2f} s, {m['wall'] / n:.3f} s a point; {m['sessions']} ngspice "
              f"sessions, {m['in_ngspice']:.2f} s in them, {m['cpu']:.2f} s CPU in child processes")
    peak = ra["peak_mib"]
    print("looping session's ngspice peak memory (deck run again under /usr/bin/time -v): "
          + (f"{peak:.1f} MiB" if peak is not None else "not measured"))
    print(f"ratio (b)/(a): {rb['wall'] / ra['wall']:.2f}")
    worst, bad = compare(ra["results"], rb["results"])
    for line in bad:
        print(f"MISMATCH {line}", file=sys.stderr)
    print(f"delays: {2 * n} compared, worst difference {worst:.4%} (limit {TOLERANCE:.1%}): "
          f"{'FAIL' if bad else 'same'}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
