"""CI's sample: its point count times the measured time a point stays under 40 minutes on 2 workers
(architecture, section 10; DR7). The sample is read from the Makefile's `sample` target; the time a
point is measured here, per cell, on one row of its grid (every slew at the middle load) at nominal supply."""
import re
import shlex
import time
from pathlib import Path

import pytest

from tracepi import arcs, jobs, kit, sweep, verilog
from tracepi.liberty import header
from tracepi.units import parse_si, steps

ROOT = Path(__file__).resolve().parents[1]
WORKERS = 2
LIMIT_S = 40 * 60
GRID = 7 * 7
UNSEEN = 3          # sweep.UNSEEN_RANDOM + 1 a pin pair and side state
CENTRES = 20        # refinement: the centres of the 20 grid cells of refine.band, a pin pair and side state
REFINED = 0.24      # grid points added by refinement, as a share of the grid: 1392 added to 5733 over the
                    # sample of a two-core CI run of commit 7da012d (runs sweep-20261220T211911Z-a30eb065
                    # to sweep-20261220T214648Z-10f37d9f), most of them at 0.55 V (AOI22xp5 added 384)


def sample_sweeps():
    """Every sweep of the Makefile's sample target and of the target it makes after it, mapping-sample."""
    text = (ROOT / "Makefile").read_text()
    body = "\n".join(text.split(f"\n{target}:", 1)[1].split("\n\n", 1)[0] for target in ("sample", "mapping-sample"))
    assert "$(MAKE) mapping-sample" in text.split("\nsample:", 1)[1].split("\n\n", 1)[0]
    out = []
    for line in body.splitlines():
        if "$(SWEEP)" in line:
            args = shlex.split(line.split("$(SWEEP)", 1)[1])
            opts = dict(zip(args[0::2], args[1::2]))
            out.append(opts)
    assert out, "no sweep in the Makefile's sample target"
    return out


def cell_points(base: str, flavour: str) -> tuple[int, int]:
    """(points a step, pin pairs' states) of one cell from its kit Verilog model's truth table."""
    name = kit.full_name(base, flavour)
    ins, outs, table = verilog.evaluate(*verilog.module_text(name)[:1])
    a = arcs.derive_arcs(ins, outs, table)
    states = sum(len(x.states) for x in a)
    receivers = len(ins) * len(sweep.RECEIVER_SLEWS) * len(sweep.RECEIVER_LOADS)
    return (int(states * (GRID * (1 + REFINED) + UNSEEN + CENTRES)) + len(ins) + receivers + 1 + 2 + 2
            + 2 ** len(ins)), states


# With FAx1 out of the sample (cells/ci_study.txt) the estimate is 25.0 minutes on 2 workers (9198 points,
# this machine). With it the estimate was 44.2 minutes, over the 40, where a two-core CI run of commit 7da012d
# spent 34.8 minutes of ngspice on 2 workers: the time a point at the middle load overstates the sweep's own
# (FAx1 1.69 s against 1.28 s).
def test_sample_fits_40_minutes_on_2_workers(tmp_path):
    count = {}
    seen = set()     # a (cell, flavour, corner, step, thresholds) that two sweeps share comes from the cache
    for opts in sample_sweeps():
        lib = header.find_kit_lib(kit.lib_dir(), "R", opts["--corner"], "INVx1_ASAP7_75t_R")
        nominal = header.read_header(lib).nom_voltage
        supplies = steps(nominal, parse_si(opts["--vdd-step"]), parse_si(opts["--vdd-min"]))
        for fl in opts["--flavour"].split(","):
            for base in kit.read_cell_list(ROOT / opts["--cells"]):
                for v in supplies:
                    key = (base, fl, opts["--corner"], v, opts.get("--thresholds", "kit"))
                    if key not in seen:
                        seen.add(key)
                        count[base] = count.get(base, 0) + cell_points(base, fl)[0]
    # time a point per cell, measured on every arc under its first side state: every slew of the kit grid
    # at its middle load, TT nominal, flavour R (the first arc alone took 2.29 s a point on FAx1)
    thr = dict(input_rise=.5, input_fall=.5, output_rise=.5, output_fall=.5, slew_lower_rise=.1,
               slew_upper_rise=.9, slew_lower_fall=.1, slew_upper_fall=.9, derate=1.0)
    shape = jobs.driver_job(dict(build=str(tmp_path), flavour="R", corner="TT", vdd=0.7, temp=25, thr=thr))
    total = 0.0
    per_point = {}
    for base, n in count.items():
        name = kit.full_name(base, "R")
        ci = header.cell_index(header.find_kit_lib(kit.lib_dir(), "R", "TT", name), name)
        ports = kit.subckt_ports("R", name)
        ins = [p for p in ports if ci.pins.get(p) == "input"]
        c = ci.index_2[3]
        pts = [{"state": 0, "slew": s * 1e-12, "load": c * 1e-15, "x1": s, "x2": c} for s in ci.index_1]
        spent, measured = 0.0, 0
        for a in arcs.derive_arcs(*verilog.evaluate(verilog.module_text(name)[0])):
            job = dict(build=str(tmp_path), corner="TT", temp=25, thr=thr, flavour="R", vdd=0.7, cell=name,
                       ports=ports, inputs=ins,
                       shape={k: {kk: shape[k][kk] for kk in ("levels", "tau", "slew")} for k in ("rise", "fall")},
                       kv=1.0, load_scale=ci.index_2[-1] / 23.04 * 1e-15, pin=a.pin, out=a.out,
                       states=[a.states[0]], senses=[a.sense], points=pts)
            t0 = time.perf_counter()
            res = jobs.arc_job(job)
            spent += time.perf_counter() - t0
            measured += len(pts)
            assert all("error" not in r for r in res), res
        per_point[base] = spent / measured
        total += n * per_point[base]
    minutes = total / WORKERS / 60
    print(f"sample: {sum(count.values())} points, {minutes:.1f} minutes on {WORKERS} workers; per point {per_point}")
    assert minutes < LIMIT_S / 60, (count, per_point)
