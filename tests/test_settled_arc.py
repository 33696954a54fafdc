"""MAJIxp5_R C to Y rising at TT 0.55 V, B=1 and A=0: the table against a run whose input has been steady
since the operating point, at the point between two grid slews where the tables once read 5.3% fast."""
import re
import subprocess
from pathlib import Path

import pytest

from tracepi import arcs as arcs_mod
from tracepi import driver as drv
from tracepi import jobs, kit, measure, sweep
from tracepi.liberty import header
from tracepi.units import sig5

HANG_SECONDS = 900
CASES = Path(__file__).parent / "cases"
CELL, FLAVOUR, CORNER, VDD = "MAJIxp5", "R", "TT", 0.55
LOAD_FF = 0.36
SIDE = {"A": 0, "B": 1}


def steady_delay(folder, cell, shape: dict, slew: float, derate: float, load: float, temp: float) -> float:
    """The C fall to Y rise delay of a plain deck, C high since the operating point (tests/cases)."""
    times = drv.Shape(**shape).times(slew, derate)
    pwl = [(0.0, VDD)] + [(5e-12 + t, (1 - f) * VDD) for f, t in zip(shape["levels"], times)]
    (folder / ".spiceinit").write_text(kit.spiceinit_text())
    (folder / f"{cell.name}.sp").write_text(kit.cell_netlist(FLAVOUR, cell.name, kit.RESISTOR_FLOOR))
    deck = (CASES / "settled_arc.sp").read_text().format(
        models=kit.model_path(CORNER), netlist=f"{cell.name}.sp", temp=temp, vdd=VDD, a=SIDE["A"] * VDD,
        b=SIDE["B"] * VDD, pwl=" ".join(f"{t:.6e} {v:.6g}" for t, v in pwl), ports=" ".join(p.lower() for p in cell.ports),
        cell=cell.name, cload=f"{load:.6e}", tmax="0.5p", tstop=f"{pwl[-1][0] + 2e-9:.6e}", half=VDD / 2)
    (folder / "settled.sp").write_text(deck)
    out = subprocess.run(["ngspice", "-b", "settled.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    found = re.search(r"^delay\s*=\s*(\S+)", out.stdout, re.M)
    assert found, out.stdout + out.stderr
    return float(found.group(1))


def test_table_holds_a_steady_input_off_the_grid(tmp_path, hang_guard):
    cell = sweep.read_cell(FLAVOUR, CORNER, CELL)
    thr = measure.Thresholds.from_header(cell.header)
    base = {"build": str(tmp_path), "corner": CORNER, "temp": cell.header.nom_temperature, "thr": dict(thr.__dict__)}
    nominal = jobs.driver_job(dict(base, flavour=FLAVOUR, vdd=cell.header.nom_voltage))
    shape = jobs.driver_job(dict(base, flavour=FLAVOUR, vdd=VDD))
    dc = sweep.dc_result(cell, VDD, jobs.dc_job(sweep.dc_spec(base, cell, VDD)))
    cell.arcs = arcs_mod.derive_arcs(cell.inputs, cell.outputs, dc["table"])
    (pair,) = [p for p in sweep.pairs_of(cell.arcs) if (p.pin, p.out) == ("C", "Y")]
    kv = sweep.k_of(shape, nominal)
    grid = sweep.grid_of(cell, kv)
    assert LOAD_FF in grid.index_2

    # the table at the two grid slews either side of the point: the slowest side state's delay
    low, high = grid.index_1[4], grid.index_1[5]
    points = [{"state": n, "slew": x * 1e-12, "load": LOAD_FF * 1e-15}
              for x in (low, high) for n in range(len(pair.states))]
    records = jobs.arc_job(sweep.pair_spec(sweep.step_spec(base, cell, VDD, shape, kv, dc), pair, points))
    assert all("error" not in r for r in records), records
    states = len(pair.states)
    table = [max(r["rise"]["delay"] for r in records[k * states:(k + 1) * states]) for k in (0, 1)]
    slew = float(sig5((low + high) / 2)) * 1e-12
    assert slew == pytest.approx(171.6e-12, rel=0.02)
    interpolated = table[0] + (table[1] - table[0]) * (slew * 1e12 - low) / (high - low)

    direct = steady_delay(tmp_path, cell, shape["fall"], slew, thr.derate, LOAD_FF * 1e-15, cell.header.nom_temperature)
    bound = max(0.05 * direct, 2e-12)
    assert abs(interpolated - direct) <= bound, (interpolated, direct, bound)
