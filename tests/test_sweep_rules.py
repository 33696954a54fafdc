"""The sweep's pickers and limits on made-up results: each worst, least or greatest with unequal values
in both orders, and each limit just inside and just past."""
from types import SimpleNamespace

import pytest

from tracepi import arcs, kit, minvdd, refine, sweep
from tracepi.liberty import header as hdr

I1, I2 = [10.0, 20.0], [1.0, 2.0]


def record(delay, transition, energy):
    return {e: {"delay": delay * 1e-12, "transition": transition * 1e-12, "energy": energy * 1e-15}
            for e in ("rise", "fall")}


def results_of(per_state):
    """{(state, x1, x2): record} with the same record at every grid point of each state."""
    return {(s, x1, x2): rec for s, rec in per_state.items() for x1 in I1 for x2 in I2}


# ---------------------------------------------------------------- assemble

def test_assemble_takes_slowest_delay_slowest_transition_and_the_delay_winner_energy_in_either_order():
    # state A: the slower delay, the faster transition; state B the other way round
    a, b = record(30.0, 10.0, 1.0), record(20.0, 15.0, 2.0)
    for ids, per_state in (([0, 1], {0: a, 1: b}), ([0, 1], {0: b, 1: a})):
        tables, winners = sweep.assemble(ids, results_of(per_state), I1, I2)
        slow = 0 if per_state[0] is a else 1
        for edge in ("rise", "fall"):
            assert tables[f"cell_{edge}"][1][1] == pytest.approx(30.0)
            assert tables[f"{edge}_transition"][1][1] == pytest.approx(15.0)
            assert tables[f"{edge}_power"][1][1] == pytest.approx(1.0)     # the delay winner's energy
            assert winners[(edge, 1, 1)] == slow


@pytest.mark.parametrize("slow", [0, 1])
def test_the_output_waveforms_are_the_delay_winners(slow):
    # the two states' waveforms differ; each grid point keeps the one of its delay's winner
    per_state = {}
    for state in (0, 1):
        rec = record(30.0 if state == slow else 20.0, 10.0, 1.0)
        per_state[state] = {e: dict(rec[e], wave=[(state + 1) * 1e-12, None]) for e in rec}
    results = results_of(per_state)
    _, winners = sweep.assemble([0, 1], results, I1, I2)
    waves = sweep.output_waves(results, winners, I1, I2)
    assert waves["rise"] == [[[slow + 1.0, None]] * 2] * 2 and waves["fall"] == waves["rise"]


def test_assemble_uses_only_the_arc_states():
    a, b = record(30.0, 10.0, 1.0), record(20.0, 15.0, 2.0)
    tables, _ = sweep.assemble([1], results_of({0: a, 1: b}), I1, I2)
    assert tables["cell_rise"][0][0] == pytest.approx(20.0)


# ---------------------------------------------------------------- the direct values of a check

def test_slowest_direct_in_either_order_and_only_the_arc_states():
    points = [{"state": s, "x1": 15.0, "x2": 1.5} for s in (0, 1, 2)]
    a, b, other = record(30.0, 10.0, 1.0), record(20.0, 15.0, 2.0), record(99.0, 99.0, 9.0)
    for recs in ([a, b, other], [b, a, other]):
        direct = sweep.slowest_direct(points, recs, [0, 1])
        assert direct[(15.0, 1.5, "rise")] == pytest.approx((30e-12, 15e-12), rel=1e-9, abs=0)


# ---------------------------------------------------------------- the unseen-point gate

def row(pct, error_ps, ok=True):
    return {"arc": "A->Y negative_unate", "kind": "cell_rise", "x1": 15.0, "x2": 1.5, "table_ps": 100 + pct,
            "direct_ps": 100.0, "error_ps": error_ps, "ok": ok, "pct": pct}


def test_gate_summary_worst_in_either_order():
    for rows in ([row(-4.0, 1.0), row(3.0, 3.5)], [row(3.0, 3.5), row(-4.0, 1.0)]):
        g = sweep.gate_summary(rows)
        assert g["worst_pct"] == 4.0 and g["worst_ps"] == 3.5 and g["misses"] == [] and g["count"] == 2


def test_gate_summary_lists_misses_worst_share_first_and_refuses_nothing_to_judge():
    g = sweep.gate_summary([row(6.0, 6.0, ok=False), row(9.0, 9.0, ok=False), row(1.0, 1.0)])
    assert len(g["misses"]) == 2 and "(9.0%)" in g["misses"][0]
    with pytest.raises(sweep.SweepError):
        sweep.gate_summary([])


def test_gate_comparison_against_a_table_whose_corners_all_differ():
    arc = {"pin": "A", "out": "Y", "sense": "negative_unate",
           "tables": {k: [[10.0, 20.0], [30.0, 50.0]] for k in ("cell_rise", "rise_transition")}}
    grid = sweep.Grid(I1, I2, 1.0)
    # at (15, 1.5) bilinear interpolation gives (10 + 20 + 30 + 50) / 4 = 27.5 ps
    rows = sweep.gate_comparisons(arc, grid, {(15.0, 1.5, "rise"): (27.5e-12, 30e-12)})
    by_kind = {r["kind"]: r for r in rows}
    assert by_kind["cell_rise"]["table_ps"] == pytest.approx(27.5) and by_kind["cell_rise"]["ok"]
    # 2.5 ps off 30 ps: past the 2 ps floor (5% of 30 ps is 1.5 ps)
    assert by_kind["rise_transition"]["error_ps"] == pytest.approx(2.5) and not by_kind["rise_transition"]["ok"]


# ---------------------------------------------------------------- floors and steps

def test_last_working_step_in_either_order():
    assert sweep.last_working([0.70, 0.65, 0.60, 0.55], 0.60) == 0.65
    assert sweep.last_working([0.55, 0.60, 0.65, 0.70], 0.60) == 0.65
    assert sweep.last_working([0.70, 0.65], 0.70) is None


def test_library_floor_is_the_highest_lowest_working_step_in_either_order():
    assert minvdd.library_floor([0.25, 0.35, 0.30]) == 0.35
    assert minvdd.library_floor([0.35, 0.30, 0.25]) == 0.35
    assert minvdd.library_floor([0.35, None]) is None
    assert minvdd.library_floor([]) is None


# ---------------------------------------------------------------- limits

def test_file_size_budget_just_inside_and_past():
    assert sweep.fits(sweep.MAX_BYTES - 1)
    assert not sweep.fits(sweep.MAX_BYTES)


def _refined_step(found, points):
    """A step whose refinement planned `points` index points, with its end recorded."""
    step = SimpleNamespace(refined={"split": refine.plan(found, points)}, grid=None, ended=None)
    step.end = lambda status, why: setattr(step, "ended", (status, why))
    return step


def _bytes_by_points(base_bytes):
    """written_size of a made-up step: base_bytes and 3000 bytes an index point added to a 4 x 3 grid."""
    return lambda run, step: base_bytes + 3_000 * (len(step.grid.index_1) + len(step.grid.index_2) - 7)


BASE = sweep.Grid([10.0, 40.0, 160.0, 640.0], [0.36, 1.44, 5.76], 1.0)


def test_a_refined_file_past_the_budget_keeps_the_part_of_its_split_that_fits(monkeypatch):
    found = {(2, 1): refine.Miss(9.0, 10.0), (0, 0): refine.Miss(6.0, 10.0)}
    monkeypatch.setattr(sweep, "build_arcs", lambda step: None)
    # four points: 52 000 bytes, past 51 200; the worst cell's two: 46 000
    monkeypatch.setattr(sweep, "written_size", _bytes_by_points(40_000))
    step = _refined_step(found, 4)
    sweep.fit_refinement(None, step, found, BASE)
    assert step.ended is None
    assert step.refined == {"split": {1: [2], 2: [1]}, "planned": {1: [0, 2], 2: [0, 1]}}
    assert step.grid == sweep.Grid([10.0, 40.0, 160.0, 400.0, 640.0], [0.36, 1.44, 3.6, 5.76], 1.0)
    # a split that fits is kept whole
    monkeypatch.setattr(sweep, "written_size", _bytes_by_points(39_000))
    step = _refined_step(found, 4)
    sweep.fit_refinement(None, step, found, BASE)
    assert step.ended is None and step.refined == {"split": {1: [0, 2], 2: [0, 1]}}


def test_a_refined_file_that_fits_only_unsplit_past_the_whole_bound_is_left_out(monkeypatch):
    found = {(2, 1): refine.Miss(10.5, 10.0)}
    monkeypatch.setattr(sweep, "build_arcs", lambda step: None)
    monkeypatch.setattr(sweep, "written_size", _bytes_by_points(50_000))   # only the unrefined grid fits
    step = _refined_step(found, 2)
    sweep.fit_refinement(None, step, found, BASE)
    assert step.ended[0] == sweep.LEFT_OUT and "51200 bytes" in step.ended[1]


def test_ports_against_pins():
    pins = {"A": "input", "B": "input", "Y": "output"}
    sweep.check_ports("X", ["VSS", "VDD", "A", "B", "Y"], pins)
    with pytest.raises(kit.KitError, match="differ"):
        sweep.check_ports("X", ["VSS", "VDD", "A", "Y"], pins)
    with pytest.raises(kit.KitError, match="differ"):
        sweep.check_ports("X", ["VSS", "VDD", "A", "B", "Y"], dict(pins, IQ="internal"))


def kit_header(corner="TT"):
    name = kit.full_name("INVx1", "R")
    return hdr.read_header(hdr.find_kit_lib(kit.lib_dir(), "R", corner, name))


def cell(name="NAND2xp33_ASAP7_75t_R", header=None, inputs=("A", "B")):
    return sweep.Cell(flavour="R", name=name, header=header or kit_header(), index_1=[5.0, 10.0, 20.0, 40.0],
                      index_2=[0.72, 1.44, 2.88, 5.76], ports=["VSS", "VDD", *inputs, "Y"], inputs=list(inputs),
                      outputs=["Y"], area=0.1)


def test_headers_that_differ_are_refused():
    tt, ff = kit_header("TT"), kit_header("FF")
    sweep.check_headers({1: cell(header=tt), 2: cell(header=tt)})
    with pytest.raises(hdr.LibertyError, match="differs"):
        sweep.check_headers({1: cell(header=tt), 2: cell(header=ff)})


def nand2(vector):
    return {"Y": 1 - (vector[0] & vector[1])}


def run_of(cells, supplies, tables):
    """A Run whose steps hold the given DC truth tables {(name, vdd): table}."""
    steps = {}
    for c in cells:
        for v in supplies:
            s = sweep.Step(c, v)
            s.dc = {"table": tables[(c.name, v)], "leak": {}, "static": {}}
            steps[(c.flavour, c.name, v)] = s
    return sweep.Run(opts=None, run_id="test", build=None, thr=None, thr_name="kit", nominal=supplies[0],
                     temp=25, supplies=supplies, cells={(c.flavour, c.name): c for c in cells}, steps=steps, base={})


def test_a_truth_table_unlike_nominal_is_a_floor_and_ends_the_steps_below():
    good = {v: nand2(v) for v in arcs.vectors(2)}
    bad = {**good, (1, 1): {"Y": 1}}
    c = cell()
    supplies = [0.70, 0.65, 0.60, 0.55]
    run = run_of([c], supplies, {(c.name, 0.70): good, (c.name, 0.65): good, (c.name, 0.60): bad,
                                 (c.name, 0.55): good})
    sweep.derive_function(run)
    sweep.apply_floors(run)
    status = {v: run.steps[("R", c.name, v)].status for v in supplies}
    assert status == {0.70: "planned", 0.65: "planned", 0.60: "floor", 0.55: "floor"}
    assert "differs from nominal" in run.steps[("R", c.name, 0.60)].reason
    assert "below the floor at 0p60" in run.steps[("R", c.name, 0.55)].reason


def test_an_input_with_no_arc_leaves_the_cell_out(monkeypatch):
    # Y = A whatever B: B has no arc
    table = {v: {"Y": v[0]} for v in arcs.vectors(2)}
    c = cell("X_ASAP7_75t_R")
    monkeypatch.setattr(sweep.verilog, "check", lambda *a, **k: None)
    run = run_of([c], [0.70, 0.65], {(c.name, 0.70): table, (c.name, 0.65): table})
    sweep.derive_function(run)
    for v in (0.70, 0.65):
        step = run.steps[("R", c.name, v)]
        assert step.status == "left_out" and "input B has no timing arc" in step.reason


def test_a_missing_pin_capacitance_fails_naming_the_pin():
    c = cell()
    step = sweep.Step(c, 0.70, dc={"table": {v: nand2(v) for v in arcs.vectors(2)},
                                   "leak": {v: 1e-9 for v in arcs.vectors(2)}, "static": {}},
                      grid=sweep.Grid(c.index_1, c.index_2, 1.0), pins={"A": {"rise": 0.5, "fall": 0.5}})
    with pytest.raises(sweep.SweepError, match="pin B"):
        sweep.payload(step, 1.0)


def test_first_phase_to_end_a_step_decides():
    step = sweep.Step(cell(), 0.70)
    step.end("left_out", "first")
    step.end("tool_failure", "second")
    assert (step.status, step.reason) == ("left_out", "first")


# ---------------------------------------------------------------- the summary

def summary_cell(vdd, worst, size):
    return {"cell": "X", "flavour": "R", "corner": "TT", "thr": "kit", "vdd": vdd, "unseen_worst_pct": worst,
            "bytes": size}


def test_summary_maxima_in_either_order_and_the_build_folder():
    cells = [summary_cell(0.70, 1.5, 30000), summary_cell(0.65, 3.25, 29000)]
    for order in (cells, cells[::-1]):
        out = sweep.Outcome(report={"run_id": "r", "cells": order}, build="/tmp/elsewhere")
        text = sweep.summary(out)
        assert "unseen worst 3.25% at 0p65" in text and "largest file 30000 bytes" in text
        assert "/tmp/elsewhere/lib/cells" in text


def test_a_step_at_its_floor_is_named_once_even_after_a_tool_failure():
    c = cell()
    run = run_of([c], [0.70, 0.65], {(c.name, 0.70): {v: nand2(v) for v in arcs.vectors(2)},
                                     (c.name, 0.65): {v: nand2(v) for v in arcs.vectors(2)}})
    run.opts = sweep.Options(flavours=["R"], corner="TT", cells=["NAND2xp33"], vdd_step=0.05)
    run.fail(run.steps[("R", c.name, 0.65)], "NAND2xp33 0.65 V", "ngspice: singular matrix")
    sweep.note_floor(run.floors, "R", c.name, 0.65, "does not switch")
    out = sweep.outcome(run)
    at_floor = [x for x in out.left_out if x[2] == 0.65]
    assert len(at_floor) == 1 and at_floor[0][5].startswith("floor:")
    assert out.failures == [("NAND2xp33 0.65 V", "ngspice: singular matrix")]


def test_a_failed_point_ends_its_step_naming_the_job():
    c = cell()
    run = run_of([c], [0.70], {(c.name, 0.70): {v: nand2(v) for v in arcs.vectors(2)}})
    step = run.steps[("R", c.name, 0.70)]
    spec = {"cell": c.name, "pin": "A", "out": "Y", "vdd": 0.70}
    assert not run.failed_point(step, spec, [{"rise": {}}, {"fall": {}}], "unseen run")
    assert step.status == "planned"
    assert run.failed_point(step, spec, [{"rise": {}}, {"error": "no output"}], "unseen run")
    assert step.status == "tool_failure" and run.failures == [(f"{c.name} A->Y 0.7 V unseen run", "no output")]
