"""The chain experiment: its driver models by hand, its figures, its side states, its floor and its
OpenSTA part."""
import math
import re
import time
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from tracepi import chain, chain_drive as cd, chain_report, chain_sta, jobs, measure, spice
from tracepi.paths.mapping import PathsError

CASES = Path(__file__).parent / "cases"
VDD = 0.7
KIT = measure.Thresholds(0.5, 0.5, 0.5, 0.5, 0.1, 0.9, 0.1, 0.9, 1.0)


def waveform(pairs):
    return np.array([t for t, _ in pairs]), np.array([v for _, v in pairs])


# ---------------------------------------------------------------- the regenerated ramp, by hand

@pytest.mark.parametrize("rising", [True, False])
def test_ramp_of_a_40_80_slew_by_hand(rising):
    # a 40-80 time of S is a 0-100% ramp of S / 0.4, whose 10-90 time is 0.8 S / 0.4
    slew = 20e-12
    t4080 = KIT.with_slew(40, 80)
    assert cd.ramp_time(slew, rising, t4080) == pytest.approx(slew / 0.4, rel=1e-12)
    t, v = waveform(cd.ramp_pairs(slew, rising, t4080, VDD, 5e-12))
    assert t[-1] - t[0] == pytest.approx(50e-12, rel=1e-12)
    assert measure.slew(t, v, VDD, rising, KIT) == pytest.approx(0.8 * slew / 0.4, rel=1e-9)
    assert measure.slew(t, v, VDD, rising, t4080) == pytest.approx(slew, rel=1e-9)
    assert v[0] == (0.0 if rising else VDD) and v[-1] == (VDD if rising else 0.0)


def test_ramp_refuses_swapped_thresholds_and_no_slew():
    swapped = KIT.with_slew(80, 40)
    for rising in (True, False):
        with pytest.raises(measure.MeasureError, match="not above lower"):
            cd.ramp_time(20e-12, rising, swapped)
        with pytest.raises(measure.MeasureError, match="positive slew"):
            cd.ramp_time(0.0, rising, KIT)


# ---------------------------------------------------------------- the inverter-shaped driver

def driver_like(rising: bool):
    """An edge unlike a ramp and unlike its mirror: a slow quadratic foot and a single-pole tail, the
    falling one with another time constant, sampled densely, with a dip before it starts."""
    tau = 4e-12 if rising else 7e-12
    t = np.linspace(0, 200e-12, 40001)
    x = np.where(t < 20e-12, 0.0, 1 - np.exp(-((t - 20e-12) ** 2) / (tau * (t - 20e-12 + 2e-12))))
    x = np.where(t < 15e-12, -0.01 * np.sin(np.pi * t / 15e-12), x)
    return t, (x if rising else 1 - x) * VDD


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("lower, upper", [(30, 70), (40, 80)])
def test_inverter_shape_scaled_to_a_slew_measured_on_itself(rising, lower, upper):
    t, v = driver_like(rising)
    times = cd.dense_edge(t, v, 0.0, VDD, rising, 0.0)
    thr = KIT.with_slew(lower, upper)
    for slew in (3e-12, 250e-12):
        pt, pv = waveform(cd.shaped_pairs(times, slew, rising, thr, VDD, 5e-12))
        assert measure.slew(pt, pv, VDD, rising, thr) == pytest.approx(slew, rel=1e-9)
        # the shape is kept: its own 10-90 and 45-95 spans keep their ratios to the set's
        for other in (KIT, KIT.with_slew(45, 95)):
            want = measure.slew(t, v, VDD, rising, other) / measure.slew(t, v, VDD, rising, thr)
            assert measure.slew(pt, pv, VDD, rising, other) / slew == pytest.approx(want, rel=2e-3)
        assert pv[0] == pytest.approx(0.0 if rising else VDD) and pv[-1] == pytest.approx(VDD if rising else 0.0)
        assert all(b > a for a, b in zip(pt, pt[1:]))


def test_dense_edge_keeps_a_single_pole_tail():
    # the 17 Liberty levels stop at 99% and hold no 45% point; the dense edge gives a single pole's
    # 45-95 span, ln(0.55 / 0.05) = 2.398 time constants
    tau = 10e-12
    t = np.linspace(0, 200e-12, 200001)
    v = VDD * (1 - np.exp(-t / tau))
    times = cd.dense_edge(t, v, 0.0, VDD, True, -1.0)
    span = cd.level_time(times, 0.95) - cd.level_time(times, 0.45)
    assert span == pytest.approx(tau * math.log(11), rel=1e-4)
    assert cd.edge_slew(times, True, KIT.with_slew(45, 95)) == pytest.approx(span, rel=1e-12)


def test_dense_edge_refuses_an_edge_short_of_its_levels_and_levels_off_the_grid():
    t = np.linspace(0, 100e-12, 1001)
    with pytest.raises(measure.NoCrossing):
        cd.dense_edge(t, 0.99 * VDD * t / t[-1], 0.0, VDD, True, -1.0)
    times = cd.dense_edge(t, VDD * t / t[-1], 0.0, VDD, True, -1.0)
    with pytest.raises(measure.MeasureError, match="not one of the dense edge's levels"):
        cd.level_time(times, 0.455)
    with pytest.raises(measure.MeasureError, match="dense edge has"):
        cd.shaped_pairs(times[:-1], 10e-12, True, KIT, VDD, 0.0)
    with pytest.raises(measure.MeasureError, match="positive slew"):
        cd.shaped_pairs(times, -1e-12, True, KIT, VDD, 0.0)
    with pytest.raises(measure.MeasureError, match="unknown driver model"):
        cd.edge_pairs("step", {"rise": times, "fall": times}, 10e-12, True, KIT, VDD, 0.0)


# ---------------------------------------------------------------- figures

def test_path_delay_error_by_hand():
    ps = 1e-12
    stage_delays, chain_delays = [10 * ps, 12 * ps, 11 * ps], [9 * ps, 12 * ps, 10 * ps]
    stage_slews, chain_slews = [20 * ps, 18 * ps, 16 * ps], [20 * ps, 20 * ps, 20 * ps]
    f = chain.figures(stage_delays, chain_delays, stage_slews, chain_slews, 30 * ps)
    # 10 + 12 + 11 = 33 ps against 30 ps
    assert f["path_delay"] == pytest.approx(10.0)
    assert f["stage_delay"]["errors"] == pytest.approx([100 / 9, 0.0, 10.0])
    assert f["stage_delay"]["mean"] == pytest.approx((100 / 9 + 10) / 3)
    assert f["stage_slew"]["worst"] == pytest.approx(-20.0) and f["stage_slew"]["worst_stage"] == 3


def test_worst_stage_with_unequal_values_in_both_orders():
    assert chain.spread([1.0, -3.0])["worst"] == -3.0
    assert chain.spread([1.0, -3.0])["worst_stage"] == 2
    assert chain.spread([-3.0, 1.0])["worst"] == -3.0
    assert chain.spread([-3.0, 1.0])["worst_stage"] == 1
    assert chain.spread([2.0, -2.5, 2.4])["worst_stage"] == 2


def test_figures_refuse_missing_stages_and_references():
    with pytest.raises(chain.ChainError, match="one a stage"):
        chain.figures([1.0, 2.0], [1.0], [1.0, 2.0], [1.0, 2.0], 3.0)
    with pytest.raises(chain.ChainError, match="reference"):
        chain.figures([1.0], [0.0], [1.0], [1.0], 1.0)
    with pytest.raises(chain.ChainError, match="no stage error"):
        chain.spread([])


# ---------------------------------------------------------------- side states

def test_side_states_of_a_nand3_and_of_an_xor():
    assert chain.side_states("(!A) + (!B) + (!C)", "A", ["B", "C"]) == [({"B": 1, "C": 1}, "negative_unate")]
    assert chain.side_states("(A * !B) + (!A * B)", "A", ["B"]) == [({"B": 0}, "positive_unate"),
                                                                    ({"B": 1}, "negative_unate")]
    with pytest.raises(chain.ChainError, match="lets A move"):
        chain.side_states("B", "A", ["B"])


@pytest.mark.parametrize("paths, slower", [([3e-9, 5e-9], 1), ([5e-9, 3e-9], 0)])
def test_slower_side_state_in_both_orders(paths, slower):
    assert chain.slower_state(paths) == slower


def fake_chain(path):
    edge = {"delays": [path / 2, path / 2], "slews": {"kit": [1e-11] * 3}, "path": path}
    return {"status": chain.OK, "levels": {"low": [0, 1, 0], "high": [1, 0, 1]},
            "figures": {"rise": dict(edge), "fall": dict(edge)}}


@pytest.mark.parametrize("paths, kept", [([3e-9, 5e-9], {"B": 1}), ([5e-9, 3e-9], {"B": 0})])
def test_a_step_keeps_the_slower_side_state_of_an_xor(monkeypatch, tmp_path, paths, kept):
    shape = {e: {"slew": 1e-11, "tau": [0, 1], "levels": [0, 1]} for e in ("rise", "fall")}
    monkeypatch.setattr(chain, "driver_job", lambda job, tally=None: {"shape": shape, "rise": [], "fall": []})
    monkeypatch.setattr(chain, "chain_run", lambda job, folder, net, index, stimulus, tally: fake_chain(paths[index]))
    monkeypatch.setattr(chain, "stage_runs", lambda *args: ({}, []))
    job = {"build": str(tmp_path), "flavour": "R", "corner": "TT", "temp": 25, "vdd": 0.7, "cell": "XOR2xp5_ASAP7_75t_R",
           "states": [{"B": 0}, {"B": 1}], "senses": ["positive_unate", "negative_unate"], "drivers": ["ramp"],
           "sets": {"kit": dict(KIT.__dict__)}, "nominal_shape": shape, "index_1": [5, 10, 20, 40, 80]}
    record = chain.step_job(job)
    assert record["status"] == chain.OK
    assert record["state"] == kept


def test_node_levels_and_directions():
    assert chain.node_levels("(!A) + (!B) + (!C)", "A", {"B": 1, "C": 1}, 3, 1) == [1, 0, 1, 0]
    assert chain.directions(True, "negative_unate", 3) == [True, False, True, False]
    assert chain.directions(False, "positive_unate", 2) == [False, False, False]


def test_threshold_sets_refuse_a_garbled_name():
    header = SimpleNamespace(thresholds={k: v for k, v in (
        ("input_threshold_pct_rise", 50), ("input_threshold_pct_fall", 50), ("output_threshold_pct_rise", 50),
        ("output_threshold_pct_fall", 50), ("slew_lower_threshold_pct_rise", 10),
        ("slew_upper_threshold_pct_rise", 90), ("slew_lower_threshold_pct_fall", 10),
        ("slew_upper_threshold_pct_fall", 90))}, slew_derate_from_library=1.0)
    sets = chain.threshold_sets(header, ["kit", "45-95"])
    assert sets["45-95"].slew_points(False) == (0.45, 0.95) and sets["kit"] == KIT
    for name in ("40_80", "80-40", ""):
        with pytest.raises(chain.ChainError):
            chain.threshold_sets(header, [name])


# ---------------------------------------------------------------- the floor

STAGES = 2


def chain_job(tmp_path):
    return {"build": str(tmp_path), "flavour": "R", "corner": "TT", "temp": 25, "vdd": VDD, "cell": "NAND3xp33_ASAP7_75t_R",
            "ports": ["VSS", "VDD", "A", "B", "C", "Y"], "pin": "A", "out": "Y", "function": "(!A) + (!B) + (!C)",
            "states": [{"B": 1, "C": 1}], "senses": ["negative_unate"], "stages": STAGES,
            "sets": {"kit": dict(KIT.__dict__), "40-80": dict(KIT.with_slew(40, 80).__dict__)},
            "kv": 1.0, "first_slew": 40e-12}


def fake_ngspice(stuck: bool = False, error: str | None = None, garbled: str | None = None):
    """Stands for ngspice on a chain deck: the DC levels of an inverting chain, and a transient in which
    each node follows the one before 10 ps later, inverted; with `stuck`, the last node never moves. With
    `garbled` "print", node n1 is missing from the DC print; with "wave", the waveform file is garbled."""
    calls = []

    def run(folder, text, npoints, name="deck"):
        calls.append(text)
        nodes = STAGES + 1
        points = [spice.Point({f"v(n{k})": VDD * (k % 2) for k in range(nodes)}),
                  spice.Point({f"v(n{k})": VDD * (1 - k % 2) for k in range(nodes)}), spice.Point()]
        if garbled == "print":
            del points[1].values["v(n1)"]
        if garbled == "wave":
            (Path(folder) / "chain.dat").write_text("time v(n0)\n1e-12 0.1 not-a-number\n")
            return points, ""
        if error:
            points[2].errors.append(error)
            return points, ""
        pwl = [float(x) for x in re.findall(r"alter @vin\[pwl\] = \[ (.*) \]", text)[-1].split()]
        tstop = float(re.search(r"^tran \S+ (\S+)", text, re.MULTILINE).group(1))
        t = np.linspace(0, tstop, 20001)
        waves = [np.interp(t, pwl[0::2], pwl[1::2])]
        for k in range(1, nodes):
            shifted = np.interp(t - 10e-12, t, waves[-1], left=waves[-1][0])
            waves.append(np.full_like(t, VDD * (k % 2)) if stuck and k == nodes - 1 else VDD - shifted)
        header = "time " + " ".join(f"v(n{k})" for k in range(nodes))
        np.savetxt(Path(folder) / "chain.dat", np.column_stack([t] + waves), header=header, comments="")
        return points, ""
    return run, calls


def chain_of(job, tmp_path):
    folder = jobs.run_folder(job["build"])
    net = jobs._netlist_copy(folder, "R", job["cell"])
    tally = {"run": 0, "cached": 0, "failed": 0, "ngspice_s": 0.0}
    stimulus = lambda rising, start: cd.ramp_pairs(job["first_slew"], rising, KIT, VDD, start)
    return chain.chain_run(job, folder, net, 0, stimulus, tally)


def test_a_chain_that_carries_its_edges(monkeypatch, tmp_path):
    run, calls = fake_ngspice()
    monkeypatch.setattr(spice, "run", run)
    result = chain_of(chain_job(tmp_path), tmp_path)
    assert result["status"] == chain.OK and len(calls) == 1
    assert result["figures"]["rise"]["delays"] == pytest.approx([10e-12, 10e-12], rel=1e-3)
    assert result["figures"]["fall"]["path"] == pytest.approx(20e-12, rel=1e-3)


def test_a_chain_that_stops_switching_is_the_floor(monkeypatch, tmp_path):
    run, calls = fake_ngspice(stuck=True)
    monkeypatch.setattr(spice, "run", run)
    result = chain_of(chain_job(tmp_path), tmp_path)
    assert result["status"] == chain.FLOOR
    assert "does not carry the edge to stage 2" in result["reason"]
    assert len(calls) == jobs.HOLD_DOUBLINGS + 1


def test_a_failed_ngspice_point_is_a_tool_failure_never_a_floor(monkeypatch, tmp_path):
    run, calls = fake_ngspice(error="ngspice: doAnalyses: TRAN:  Timestep too small; time = 1e-10")
    monkeypatch.setattr(spice, "run", run)
    result = chain_of(chain_job(tmp_path), tmp_path)
    assert result["status"] == chain.TOOL_FAILURE
    assert "Timestep too small" in result["reason"]
    assert len(calls) == jobs.STEP_QUARTERINGS + 1


STATUSES = {}     # a step's status in the stand-in step job below, set before the pool forks
SECONDS = {0.6: 0.3, 0.55: 1.0}     # how long a step takes in the stand-in; the others end at once


def stand_in_driver(job, tally=None):
    return {"shape": {e: {"slew": 1e-11} for e in ("rise", "fall")}}


def stand_in_step(job):
    status = STATUSES.get(job["vdd"], chain.OK)
    time.sleep(SECONDS.get(job["vdd"], 0.0))
    return {"vdd": job["vdd"], "status": status, "reason": "because", "tally": {}}


@pytest.mark.parametrize("garbled, says", [("print", "ngspice printed no 'v(n1)'"), ("wave", "does not parse")])
def test_a_garbled_ngspice_output_is_a_tool_failure(monkeypatch, tmp_path, garbled, says):
    run, calls = fake_ngspice(garbled=garbled)
    monkeypatch.setattr(spice, "run", run)
    result = chain_of(chain_job(tmp_path), tmp_path)
    assert result["status"] == chain.TOOL_FAILURE
    assert says in result["reason"]


def steps_record(monkeypatch, tmp_path, statuses: dict, workers: int = 1):
    monkeypatch.setattr(chain, "driver_job", stand_in_driver)
    monkeypatch.setattr(chain, "step_job", stand_in_step)
    STATUSES.clear()
    STATUSES.update(statuses)
    planned = {"base": {"build": str(tmp_path), "flavour": "R", "corner": "TT", "temp": 25, "sets": {"kit": {}}},
               "supplies": [0.7, 0.65, 0.6, 0.55, 0.5], "nominal": 0.7, "cell": SimpleNamespace(index_1=[])}
    results, _ = chain.run_steps(chain.Options(cell="X", stages=1, workers=workers, build=str(tmp_path)), planned)
    return [(r["vdd"], r["status"]) for r in results]


def test_steps_stop_at_the_floor_and_go_on_past_a_tool_failure(monkeypatch, tmp_path):
    assert steps_record(monkeypatch, tmp_path, {0.6: chain.FLOOR}) == [
        (0.7, chain.OK), (0.65, chain.OK), (0.6, chain.FLOOR)]
    assert steps_record(monkeypatch, tmp_path, {0.65: chain.TOOL_FAILURE}) == [
        (0.7, chain.OK), (0.65, chain.TOOL_FAILURE), (0.6, chain.OK), (0.55, chain.OK), (0.5, chain.OK)]


def test_a_step_still_running_below_the_floor_gives_no_figures(monkeypatch, tmp_path):
    # two workers: 0.55 V is running when 0.60 V ends as the floor; it is kept as below the floor
    assert steps_record(monkeypatch, tmp_path, {0.6: chain.FLOOR}, workers=2) == [
        (0.7, chain.OK), (0.65, chain.OK), (0.6, chain.FLOOR), (0.55, chain.BELOW)]


# ---------------------------------------------------------------- a stage alone

def test_a_scaled_input_off_its_target_fails_the_point():
    job = {"vdd": VDD, "sets": {"kit": dict(KIT.__dict__)}}
    first = cd.ramp_pairs(20e-12, True, KIT, VDD, 5e-12)
    t = np.linspace(0, 400e-12, 4001)
    vin = np.interp(t, *zip(*([(0.0, 0.0)] + first)))
    vout = VDD - np.interp(t - 10e-12, t, vin, left=0.0)
    cases = [("rise", True, False, 0.0)]
    record = chain.stage_point(job, cases, {"kit": KIT}, t, vin, vout, [(1e-12, 400e-12)], {"rise": 20e-12})
    assert record["rise"]["delay"] == pytest.approx(10e-12, rel=1e-3)
    with pytest.raises(measure.MeasureError, match="not its target"):
        chain.stage_point(job, cases, {"kit": KIT}, t, vin, vout, [(1e-12, 400e-12)], {"rise": 22e-12})


# ---------------------------------------------------------------- OpenSTA

NAND2 = SimpleNamespace(name="NAND2xp33_ASAP7_75t_R", inputs=["A", "B"], outputs=["Y"], pin="A", out="Y")


def test_opensta_times_the_chain_by_hand(tmp_path):
    # the test library's NAND2xp33 A arc: cell_fall 11 + 0.19 slew + 6.2 load, fall_transition
    # 13 + 0.1 slew + 10.4 load, cell_rise 9 + 0.23 slew + 5.1 load; each stage loads the last by
    # pin A's 0.47 fF
    verilog = tmp_path / "chain.v"
    verilog.write_text(chain_sta.netlist(NAND2, 2, {"B": 1}))
    fall_slew = 13 + 0.1 * 20 + 10.4 * 0.47
    by_hand = (11 + 0.19 * 20 + 6.2 * 0.47) + (9 + 0.23 * fall_slew + 5.1 * 0.47)
    for long in (False, True):
        delays = chain_sta.time_chain(CASES / "sta_cells.lib", verilog, tmp_path / "sta", {"rise": 20.0, "fall": 20.0},
                                      2, long)
        assert delays["rise"] == pytest.approx(by_hand, abs=2e-3)
    with pytest.raises(PathsError, match="not 3"):
        chain_sta.time_chain(CASES / "sta_cells.lib", verilog, tmp_path / "sta", {"rise": 20.0, "fall": 20.0}, 3)


def test_the_chain_netlist_has_its_last_load():
    text = chain_sta.netlist(NAND2, 2, {"B": 1})
    assert "X2 (.A(n1), .B(1'b1), .Y(chain_out));" in text
    assert "X3 (.A(chain_out), .B(1'b1), .Y());" in text
    assert "X4" not in text


def test_opensta_on_a_missing_library_fails(tmp_path):
    verilog = tmp_path / "chain.v"
    verilog.write_text(chain_sta.netlist(NAND2, 2, {"B": 1}))
    with pytest.raises(PathsError):
        chain_sta.time_chain(tmp_path / "none.lib", verilog, tmp_path / "sta", {"rise": 20.0, "fall": 20.0}, 2)
    garbled = tmp_path / "garbled.lib"
    garbled.write_text((CASES / "garbled.lib").read_text())
    with pytest.raises(PathsError):
        chain_sta.time_chain(garbled, verilog, tmp_path / "sta", {"rise": 20.0, "fall": 20.0}, 2)


# ---------------------------------------------------------------- the report

def report_step(vdd, scores):
    edges = lambda x: {e: {"stage_delay": {"mean": x, "worst": x, "errors": [x / 10, x]},
                           "stage_slew": {"mean": x, "worst": -x, "errors": [x / 10, -x]},
                           "path_delay": x} for e in ("rise", "fall")}
    return {"vdd": vdd, "status": chain.OK, "figures": {key: edges(x) for key, x in scores.items()}}


@pytest.mark.parametrize("order", [["40-80|inverter", "40-80|ramp"], ["40-80|ramp", "40-80|inverter"]])
def test_ranking_with_unequal_values_in_both_orders(order):
    step = report_step(0.5, {order[0]: 3.0, order[1]: 1.0})
    assert chain_report.ranking(step) == [order[1], order[0]]


def test_the_report_names_its_run_and_where_asap7_disagrees(tmp_path):
    record = {"run_id": "chain-x", "command": "tracepi chain", "commit": "abc", "ngspice": "ngspice-45",
              "cell": "NAND3xp33_ASAP7_75t_R", "stages": 2, "pin": "A", "out": "Y", "function": "!A", "drivers": ["ramp", "inverter"],
              "figure_sets": ["30-70", "40-80"], "load_depth": 2, "floor": {"vdd": 0.45, "reason": "stops"},
              "failures": [], "points_run": 1, "points_cached": 0, "ngspice_s": 1.0, "chain_wall_s": 1.0, "wall_s": 2.0,
              "options": {"workers": 2}, "sta": {}, "sets": {"kit": dict(KIT.__dict__)},
              "steps": [report_step(0.5, {"30-70|ramp": 4.0, "40-80|ramp": 3.0, "30-70|inverter": 2.0,
                                          "40-80|inverter": 1.0}),
                        report_step(0.45, {})]}
    record["steps"][1] = {"vdd": 0.45, "status": chain.FLOOR, "reason": "stops"}
    text = chain_report.render(record, tmp_path / "chain.png")
    assert "run `chain-x`" in text and "floor is 0p45" in text
    assert "within 0.40% of the chain's stage 1" in text
    assert "| inverter 40-80 is the best of every set and driver | 0p50 | none |" in text
    record["steps"][0] = report_step(0.5, {"30-70|ramp": 4.0, "40-80|ramp": 3.0, "30-70|inverter": 1.0,
                                           "40-80|inverter": 2.0})
    text = chain_report.render(record, None)
    assert "| inverter 40-80 is the best of every set and driver | none | 0p50 |" in text
    assert "| linear 40-80 is better than linear 30-70" in text


def test_the_report_refuses_a_missing_record(tmp_path, capsys):
    assert chain_report.main([str(tmp_path / "none.json"), str(tmp_path / "r.md")]) == 2
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{ not json")
    assert chain_report.main([str(garbled), str(tmp_path / "r.md")]) == 2


# ---------------------------------------------------------------- the driver run, with a stand-in for ngspice

def chain_driver(monkeypatch, tmp_path, respond, values):
    from test_jobs_failures import THR, Ngspice
    fake = Ngspice(respond, values=values)
    monkeypatch.setattr(jobs.spice, "run", fake)
    job = {"build": str(tmp_path), "flavour": "R", "corner": "TT", "temp": 25, "vdd": 0.7, "sets": {chain.KIT: THR},
           "code": chain.CODE}
    return chain.driver_job(job, {"run": 0, "cached": 0, "failed": 0, "ngspice_s": 0.0}), fake


@pytest.mark.parametrize("calls, ok", [(chain.drv.MAX_DOUBLINGS + 1, True), (chain.drv.MAX_DOUBLINGS + 2, False)])
def test_chain_driver_doubles_its_window_and_a_count_that_runs_out_is_a_tool_failure(monkeypatch, tmp_path, calls, ok):
    # the pin at its rails in DC completes its edges once the window has been doubled the counted times, or
    # once more: the chain's driver run counts as the sweep's does, and never takes the count for a floor
    from test_jobs_failures import VDD, pin_behind
    record, fake = chain_driver(monkeypatch, tmp_path,
                                lambda stimulus, tstop, call: pin_behind(stimulus, tstop, top=1.0 if call >= calls else 0.9),
                                {"pin_low": 0.0, "pin_high": VDD})
    assert len(fake.calls) == min(calls, chain.drv.MAX_DOUBLINGS + 1)
    assert ("error" not in record) == ok, record
    assert "no_switch" not in record and "unfinished" not in record
    if not ok:
        assert "a tool failure, not a floor" in record["error"]


@pytest.mark.parametrize("short, switches", [(0.0088, True), (0.0105, False)])
def test_chain_driver_pin_off_its_rail_within_one_percent_switches(monkeypatch, tmp_path, short, switches):
    # the dense edge is measured between the pin's own DC levels, so a pin 0.88% of VDD short of its rail
    # (INVx1_R at TT 0.10 V) completes it; one 1.05% short does not switch, by the driver run's 1% rule
    from test_jobs_failures import VDD, pin_behind
    record, fake = chain_driver(monkeypatch, tmp_path,
                                lambda stimulus, tstop, call: pin_behind(stimulus, tstop, top=1 - short),
                                {"pin_low": 0.0, "pin_high": (1 - short) * VDD})
    assert len(fake.calls) == 1
    assert ("error" not in record) == switches, record
    assert record.get("no_switch", False) == (not switches)
    if switches:
        # pin_behind's rise is a 30 ps line: 10% to 90% of its own swing is 24 ps
        assert cd.level_time(record["rise"], 0.9) - cd.level_time(record["rise"], 0.1) == pytest.approx(24e-12, rel=1e-6)


@pytest.mark.parametrize("rising", [True, False])
def test_dense_edge_levels_are_shares_of_the_pins_own_swing_by_hand(rising):
    # a 100 ps line between DC levels 0.02 V and 0.66 V: the edge has done 50% of its swing at 0.34 V,
    # 50 ps in, and 10% at 10 ps, against 0.35 V (51.6 ps) and 0.07 V (7.8 ps) of the rails' swing
    low, high = 0.02, 0.66
    t = np.linspace(0, 100e-12, 10001)
    v = low + (high - low) * t / t[-1]
    if not rising:
        v = high + low - v
    times = cd.dense_edge(t, v, low, high, rising, -1.0)
    start = 0.002 * 100e-12
    assert cd.level_time(times, 0.5) == pytest.approx(50e-12 - start, rel=1e-6)
    assert cd.level_time(times, 0.1) == pytest.approx(10e-12 - start, rel=1e-6)
    assert cd.level_time(times, 0.998) == pytest.approx(99.8e-12 - start, rel=1e-6)


def test_dense_edge_refuses_levels_that_span_no_swing():
    t = np.linspace(0, 100e-12, 1001)
    with pytest.raises(measure.MeasureError, match="span no swing"):
        cd.dense_edge(t, VDD * t / t[-1], VDD, 0.0, True, -1.0)


def test_the_report_names_its_plot_from_the_folder_it_ran_in(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    plot = tmp_path / "build_chain" / "runs" / "chain-x" / "chain.png"
    assert chain_report.shown_path(plot) == Path("build_chain/runs/chain-x/chain.png")
    elsewhere = Path("/nonexistent-folder/chain.png")
    assert chain_report.shown_path(elsewhere) == elsewhere
