"""The study's per-cell figures against supply (SDDS-NCL Design: Analysis of Supply Voltage Scaling,
section 3.3): transition delay, propagation delay, leakage power, energy per operation, LDP and EDP,
each also normalised to nominal, and the step of least EDP.

Each figure is taken at one reference point of the written tables, the same for every step: slew
index 4 (which follows the driver's slowdown k(V), as the study's two series inverters do) and load
index 4 (the kit's load axis, fixed in fF):
- transition delay: the mean of rise_transition and fall_transition over every arc (ps);
- propagation delay: the mean of cell_rise and cell_fall over every arc (ps);
- leakage power: cell_leakage_power, the mean over input states (pW);
- energy per operation: the mean over arcs of the energy the supply gives per output transition,
  (rise_power + fall_power + C_load * V^2) / 2, internal energy plus the load's share (fJ);
- LDP = leakage power x propagation delay (pW ps = 1e-24 J s); EDP = energy per operation x
  propagation delay (fJ ps = 1e-27 J s).
"""
from __future__ import annotations

from .table import lookup

REF = (3, 3)   # table entry (slew index, load index) of the reference point, counted from 0


def cell_figures(arcs: list[dict], leakage_pw: float, load_ff: float, vdd: float, grid=None, at=None) -> dict:
    """arcs: each with tables cell_rise, cell_fall, rise_transition, fall_transition, rise_power,
    fall_power (ps, fJ) as written. With grid=(index_1, index_2) and at=(slew, load) the tables are
    read there (a refined grid moves the entry REF away from the reference point); else at entry REF.
    Returns the figures of one cell at one step."""
    if not arcs:
        raise ValueError("no arc to take figures from")
    i, j = REF
    n = len(arcs)

    def v(a, kind):
        if grid is None:
            return a["tables"][kind][i][j]
        return lookup(grid[0], grid[1], a["tables"][kind], at[0], at[1])
    delay = sum(v(a, "cell_rise") + v(a, "cell_fall") for a in arcs) / (2 * n)
    trans = sum(v(a, "rise_transition") + v(a, "fall_transition") for a in arcs) / (2 * n)
    load_fj = load_ff * vdd * vdd   # fF x V^2 = fJ
    epo = sum(v(a, "rise_power") + v(a, "fall_power") + load_fj for a in arcs) / (2 * n)
    return {"transition_ps": trans, "delay_ps": delay, "leakage_pw": leakage_pw, "epo_fj": epo,
            "ldp": leakage_pw * delay, "edp": epo * delay}


def normalise(series: dict) -> dict:
    """series: {vdd: figures}. Adds '<name>_norm' for each figure, divided by the nominal (highest)
    supply's, and returns {'least_edp_vdd': the supply of least EDP} alongside."""
    if not series:
        raise ValueError("no step to normalise")
    nominal = max(series)
    base = series[nominal]
    out = {}
    for v, f in series.items():
        out[v] = dict(f, **{f"{k}_norm": f[k] / base[k] for k in list(f) if not k.endswith("_norm")})
    least = min(series, key=lambda v: (series[v]["edp"], -v))
    return {"steps": out, "least_edp_vdd": least, "nominal": nominal}
