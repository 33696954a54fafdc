"""Resource budget of one arc job (architecture, section 7): ngspice's peak memory over a 100-point
session of BUFx4_ASAP7_75t_R at 0.7 V stays under 200 MB.

ngspice is reached through a wrapper put first on PATH, which runs the real ngspice under GNU time and
appends its peak resident set (kB) and command line to a log; the job itself runs exactly as a sweep
runs it. (Python's own getrusage of its children would count the forking Python's pages too.)
"""
import os
import re
import shutil
from pathlib import Path

from tracepi import jobs, kit, spice

BUDGET_KB = 200 * 1024
GNU_TIME = Path("/usr/bin/time")
THR = dict(input_rise=0.5, input_fall=0.5, output_rise=0.5, output_fall=0.5, slew_lower_rise=0.1,
           slew_upper_rise=0.9, slew_lower_fall=0.1, slew_upper_fall=0.9, derate=1.0)


def test_arc_job_100_points_peak_memory(tmp_path, monkeypatch):
    real = shutil.which("ngspice")
    assert real, "ngspice is not on PATH"
    assert GNU_TIME.is_file(), f"{GNU_TIME} (GNU time) is needed to measure ngspice's peak memory"
    log = tmp_path / "rss.log"
    bindir = tmp_path / "bin"
    bindir.mkdir()
    wrapper = bindir / "ngspice"
    wrapper.write_text(f'#!/bin/sh\nexec {GNU_TIME} -a -o "{log}" -f "%M %C" {real} "$@"\n')
    wrapper.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ['PATH']}")
    assert spice.ngspice_exe() == str(wrapper)

    build = tmp_path / "build"         # fresh: no cached session can stand in for a run
    base = dict(build=str(build), flavour="R", corner="TT", vdd=0.7, temp=25, thr=THR)
    drv = jobs.driver_job(base)
    assert "error" not in drv, drv
    cell = kit.full_name("BUFx4", "R")
    # 100 points of small slew (5 to 9.5 ps) and load (0.5 to 1.4 fF), so the run stays near 40 s;
    # load_scale 20 fF keeps each window's estimate near 12 ps for such loads
    points = [{"state": 0, "slew": (5 + 0.5 * i) * 1e-12, "load": (0.5 + 0.1 * j) * 1e-15}
              for i in range(10) for j in range(10)]
    job = dict(base, cell=cell, pin="A", out="Y", ports=kit.subckt_ports("R", cell), inputs=["A"],
               states=[{}], senses=["positive_unate"], points=points, kv=1.0, load_scale=20e-15,
               shape={e: {k: drv[e][k] for k in ("levels", "tau", "slew")} for e in ("rise", "fall")})
    res = jobs.arc_job(job)
    assert len(res) == 100 and not [r for r in res if "error" in r], [r for r in res if "error" in r][:3]

    runs = [(int(m.group(1)), m.group(2)) for m in
            re.finditer(r"^(\d+) (.*)$", log.read_text() if log.is_file() else "", flags=re.M)]
    arc_runs = [(kb, cmd) for kb, cmd in runs if re.search(r" -b arc_\S*\.sp$", cmd)]
    assert arc_runs, f"no arc session ran through the measuring wrapper: {runs}"
    peak_kb, cmd = max(arc_runs)
    assert peak_kb < BUDGET_KB, f"{cmd}: peak resident set {peak_kb / 1024:.1f} MB, budget {BUDGET_KB / 1024:.0f} MB"
