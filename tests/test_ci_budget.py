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
CENTRES = 20 * 1.6  # refinement: the centres of the 20 grid cells of refine.band an arc, 1.6 side states
                    # each (measured: 2772 centres for 25 arcs at two steps over all 36 cells, 1.54 a
                    # cell, in the CI sample run of commit 7fa45ef)
REFINED = 0.4       # grid points added by refinement, as a share of the grid (XNOR2xp5 at 0.70 and
                    # 0.45 V added 152 to 392, run sweep-20261219T223153Z-4f9ad518)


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
    return (int(states * (GRID * (1 + REFINED) + UNSEEN) + CENTRES * len(a)) + len(ins) + receivers + 1 + 2 + 2
            + 2 ** len(ins)), states


# A listed miss (signoff/pending, plan:ci:budget): with the transient options that resolve a fast output
# under a slow input (chgtol 1e-18, trtol 0.1) and the mapping cells in the sample, the estimate was
# 57.3 minutes on 2 workers (FAx1 at 1.25 s a point), over the 40. Not strict: a faster machine may pass.
@pytest.mark.xfail(reason="the sample's estimate is over 40 minutes on 2 workers (pending plan:ci:budget)")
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
    # time a point per cell, measured: every slew of the kit grid at its middle load, TT nominal, flavour R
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
        a = arcs.derive_arcs(*verilog.evaluate(verilog.module_text(name)[0])[:2],
                             verilog.evaluate(verilog.module_text(name)[0])[2])[0]
        c = ci.index_2[3]
        pts = [{"state": 0, "slew": s * 1e-12, "load": c * 1e-15, "x1": s, "x2": c} for s in ci.index_1]
        job = dict(build=str(tmp_path), corner="TT", temp=25, thr=thr, flavour="R", vdd=0.7, cell=name, ports=ports,
                   inputs=ins, shape={k: {kk: shape[k][kk] for kk in ("levels", "tau", "slew")} for k in ("rise", "fall")},
                   kv=1.0, load_scale=ci.index_2[-1] / 23.04 * 1e-15, pin=a.pin, out=a.out, states=[a.states[0]],
                   senses=[a.sense], points=pts)
        t0 = time.perf_counter()
        res = jobs.arc_job(job)
        dt = (time.perf_counter() - t0) / len(pts)
        assert all("error" not in r for r in res), res
        per_point[base] = dt
        total += n * dt
    minutes = total / WORKERS / 60
    print(f"sample: {sum(count.values())} points, {minutes:.1f} minutes on {WORKERS} workers; per point {per_point}")
    assert minutes < LIMIT_S / 60, (count, per_point)
