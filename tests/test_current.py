"""The current-source driver from the cell's output waveforms: a load between the grid's, a ladder and a
single RC against closed forms, the interpolation in slew and in the share at one time, the tail past
the last share, and the waveform files that must fail naming what is wrong."""
import json
import math

import numpy as np
import pytest

from tracepi import jobs
from tracepi.liberty.publish import sha256
from tracepi.rc import ceff, current, response, spef, thevenin

PS, FF = 1e-12, 1e-15
SHARES = jobs.WAVE_SHARES
# 10-90 slew thresholds and 40-80 ones, each on a rising and a falling edge
EDGES = {"rise": ceff.Edge(True, 0.5, 0.1, 0.9, 1.0), "fall": ceff.Edge(False, 0.5, 0.1, 0.9, 1.0),
         "rise 40-80": ceff.Edge(True, 0.5, 0.4, 0.8, 1.0), "fall 40-80": ceff.Edge(False, 0.5, 0.4, 0.8, 1.0)}


def step_times(r, c, delay=0.0):
    """Crossing times (s) of each share for a step behind r into c, the step at -delay."""
    return np.array([-delay - r * c * math.log(1 - share) for share in SHARES])


def step_family(r, loads, delay=0.0):
    return current.WaveSource([current.curve(c, step_times(r, c, delay), np.array(SHARES), "made") for c in loads])


def lumped(c, name="n_one"):
    return spef.Net(name, "d:Y", [], {"d:Y": c}, [])


@pytest.mark.parametrize("name", list(EDGES))
def test_a_load_between_the_grids_behind_a_step_source_against_its_exponential(name):
    # 2 kohm; the grid's loads 2, 8 and 32 fF; the net's 13 fF lies between two of them
    r, c = 2e3, 13 * FF
    edge = EDGES[name]
    found = response.response_to(lumped(c), lumped(c), step_family(r, [2 * FF, 8 * FF, 32 * FF]), edge, 60 * PS)
    delay, slew = found.figures["d:Y"]
    lower, _, upper = thevenin.swing_points(edge)
    assert delay == pytest.approx(r * c * math.log(2), rel=2e-3)
    assert slew == pytest.approx(r * c * math.log((1 - lower) / (1 - upper)), rel=2e-3)


def test_a_load_twice_as_large_takes_twice_as_long():
    r, edge = 2e3, EDGES["rise"]
    family = step_family(r, [2 * FF, 8 * FF, 32 * FF])
    one = response.response_to(lumped(10 * FF), lumped(10 * FF), family, edge, 50 * PS).figures["d:Y"]
    two = response.response_to(lumped(20 * FF), lumped(20 * FF), family, edge, 50 * PS).figures["d:Y"]
    assert two[0] == pytest.approx(2 * one[0], rel=3e-3) and two[1] == pytest.approx(2 * one[1], rel=3e-3)


def ladder(c0, r1, c1, r2, c2):
    return spef.Net("n_ladder", "d:Y", ["s:A"], {"d:Y": c0, "m": c1, "s:A": c2},
                    [("d:Y", "m", r1), ("m", "s:A", r2)])


def chain_step(r0, caps, ohms):
    """Each node of a chain of capacitors joined by resistors, behind r0 and a unit step at 0:
    v(t) = 1 + sum_k w_k x_k exp(p_k t), from the nodal equations' eigenvalues."""
    n = len(caps)
    g = np.zeros((n, n))
    g[0, 0] += 1 / r0
    for k, r in enumerate(ohms):
        g[k, k] += 1 / r
        g[k + 1, k + 1] += 1 / r
        g[k, k + 1] -= 1 / r
        g[k + 1, k] -= 1 / r
    poles, vectors = np.linalg.eig(-g / np.array(caps)[:, None])
    weights = np.linalg.solve(vectors, -np.ones(n))
    return lambda node, t: 1 + float(np.real(sum(vectors[node, k] * weights[k] * np.exp(poles[k] * t)
                                                 for k in range(n))))


@pytest.mark.parametrize("name", ["rise", "fall"])
def test_the_far_node_of_a_two_section_ladder_against_its_poles(name):
    # a step source behind 1 kohm into 10 fF at the driver pin, then 2 kohm, 10 fF, 3 kohm, 15 fF
    r0, c0, r1, c1, r2, c2 = 1e3, 10 * FF, 2e3, 10 * FF, 3e3, 15 * FF
    edge = EDGES[name]
    found = response.response_to(ladder(c0, r1, c1, r2, c2), ladder(c0, r1, c1, r2, c2),
                                 step_family(r0, [2 * FF, 10 * FF, 50 * FF]), edge, 20 * PS)
    wave = chain_step(r0, [c0, c1, c2], [r1, r2])
    for node, row in (("s:A", 2), ("d:Y", 0)):
        expected = [thevenin.root(lambda t, s=share: wave(row, t) - s, 0.0, 2e-9, "ladder")
                    for share in thevenin.swing_points(edge)]
        delay, slew = found.figures[node]
        assert delay == pytest.approx(expected[1], rel=3e-3), node
        assert slew == pytest.approx(expected[2] - expected[0], rel=3e-3), node


def test_the_share_interpolates_i_over_one_less_v_and_extrapolates_past_both_ends():
    # three loads at one time, their conductance-like i / (1 - v) 4, 6 and 10 at shares 0.2, 0.5 and 0.8
    points = [(0.8, 10 * 0.2), (0.2, 4 * 0.8), (0.5, 6 * 0.5)]
    for order in (points, points[::-1]):
        i, slope = current.conductance_at(order, 0.35)
        assert i == pytest.approx(5 * 0.65) and slope == pytest.approx((2 / 0.3) * 0.65 - 5)
        # the last interval, and past it
        assert current.conductance_at(order, 0.7)[0] == pytest.approx((6 + 4 / 0.3 * 0.2) * 0.3)
        assert current.conductance_at(order, 0.9)[0] == pytest.approx((10 + 4 / 0.3 * 0.1) * 0.1)
        # below the first share: extrapolated, and never below zero
        assert current.conductance_at(order, 0.1)[0] == pytest.approx((4 - 2 / 0.3 * 0.1) * 0.9)
        assert current.conductance_at(order, -1.0) == (0.0, 0.0)


def waves_table(corners):
    """A 2 by 2 grid whose four curves are steps behind 1 kohm into 4 and 16 fF, delayed by the corners'
    times (ps), so that every corner differs."""
    times = [[[(t + x) / PS for x in step_times(1e3, c)] for c, t in zip((4 * FF, 16 * FF), row)] for row in corners]
    return current.Waves("INVx1_ASAP7_75t_R", "rise", [10.0, 50.0], [4.0, 16.0], SHARES, times)


@pytest.mark.parametrize("slew_ps, share", [(20.0, 0.25), (45.0, 0.875), (70.0, 1.5)])
def test_the_waveforms_interpolate_linearly_in_slew_between_and_past_the_grid(slew_ps, share):
    corners = [[1 * PS, 2 * PS], [5 * PS, 11 * PS]]
    curves = current.family(waves_table(corners), slew_ps * PS, "made")
    for k, c in enumerate(curves):
        shift = corners[0][k] + share * (corners[1][k] - corners[0][k])
        expected = step_times(1e3, (4 * FF, 16 * FF)[k]) + shift
        assert c.times[1:] == pytest.approx(expected, rel=1e-9, abs=1e-18)


def test_a_curve_goes_on_past_its_last_share_with_its_last_time_constant():
    r, c = 1e3, 10 * FF
    tau = r * c
    cut = step_times(r, c)[:40]          # up to 80% of the swing
    made = current.curve(c, cut, np.array(SHARES[:40]), "made")
    assert made.tail == pytest.approx(tau, rel=1e-9)
    later = cut[-1] + 1.5 * tau
    share, amps = current.curve_at(made, later)
    assert share == pytest.approx(1 - math.exp(-later / tau), rel=1e-9)
    assert amps == pytest.approx(c * math.exp(-later / tau) / tau, rel=1e-9)
    # before its start, nothing
    assert current.curve_at(made, -1 * PS) == (0.0, 0.0)


def test_times_that_run_backwards_or_too_few_shares_fail():
    with pytest.raises(current.WavesError, match="do not increase"):
        current.curve(FF, np.array([3e-12, 2e-12, 4e-12]), np.array(SHARES[:3]), "made")
    few = waves_table([[0.0, 0.0], [0.0, 0.0]])
    few.times_ps[0][1][2:] = [None] * (len(SHARES) - 2)
    with pytest.raises(current.WavesError, match=r"into 16 fF crosses 2 shares"):
        current.family(few, 20 * PS, "made")


def write_waves(folder, arcs=None, cell="INVx1_ASAP7_75t_R", run="sweep-made", **changes):
    table = waves_table([[0.0, 0.0], [0.0, 0.0]]).times_ps
    arcs = arcs if arcs is not None else [{"related_pin": "A", "pin": "Y", "timing_sense": "negative_unate",
                                           "when": None, "rise": table, "fall": table}]
    data = dict({"cell": cell, "shares": list(SHARES), "index_1_ps": [10.0, 50.0], "index_2_ff": [4.0, 16.0],
                 "arcs": arcs}, **changes)
    path = folder / "runs" / run / f"{cell}.waves.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))
    manifest = folder / "lib" / "manifests" / f"{run}.json"
    manifest.parent.mkdir(parents=True, exist_ok=True)
    manifest.write_text(json.dumps({"run_id": run, "complete": True, "cells": [
        {"flavour": "R", "corner": "TT", "vdd": "0p70", "thr": "kit", "cell": cell, "status": "written",
         "file": f"runs/{run}/{cell}.lib", "sha256": "0" * 64, "waves": str(path.relative_to(folder)),
         "waves_sha256": sha256(path.read_bytes())}]}))
    return path


def test_the_waveform_file_of_the_manifest_is_read(tmp_path):
    path = write_waves(tmp_path)
    found = current.waves_file(tmp_path, "R", "TT", 0.7, "kit", "INVx1_ASAP7_75t_R", {"sweep-made"})
    assert found == path
    waves = current.read_waves(found, "INVx1_ASAP7_75t_R", "A", "Y", "negative_unate")
    assert waves["rise"].index_2_ff == [4.0, 16.0] and len(waves["fall"].times_ps[1][0]) == len(SHARES)


def test_a_missing_changed_or_foreign_waveform_file_fails_naming_it(tmp_path):
    path = write_waves(tmp_path)
    with pytest.raises(current.WavesError, match="no written cell"):
        current.waves_file(tmp_path, "R", "TT", 0.55, "kit", "INVx1_ASAP7_75t_R", set())
    with pytest.raises(current.WavesError, match="the newest waveforms are of run sweep-made, but the library was "
                                                 "merged from sweep-other"):
        current.waves_file(tmp_path, "R", "TT", 0.7, "kit", "INVx1_ASAP7_75t_R", {"sweep-other"})
    path.write_text(path.read_text() + " ")
    with pytest.raises(current.WavesError, match="SHA-256 differs"):
        current.waves_file(tmp_path, "R", "TT", 0.7, "kit", "INVx1_ASAP7_75t_R", set())
    path.unlink()
    with pytest.raises(current.WavesError, match="but missing"):
        current.waves_file(tmp_path, "R", "TT", 0.7, "kit", "INVx1_ASAP7_75t_R", set())


@pytest.mark.parametrize("change, says", [
    ({"arcs": []}, "0 such arcs"),
    ({"cell": "BUFx4_ASAP7_75t_R"}, "holds cell BUFx4_ASAP7_75t_R"),
    ({"index_1_ps": [10.0, 50.0, 90.0]}, "not 3 by 2 of 49 shares"),
    ({"shares": "garbled"}, "not a waveform file"),
])
def test_a_garbled_waveform_file_fails_naming_the_file(tmp_path, change, says):
    path = write_waves(tmp_path, **change)
    with pytest.raises(current.WavesError, match=says):
        current.read_waves(path, "INVx1_ASAP7_75t_R", "A", "Y", "negative_unate")


@pytest.mark.parametrize("reverse", [False, True])
def test_two_loads_at_one_share_keep_the_greater_current(reverse):
    points = [(0.5, 3.0), (0.5, 2.0), (0.2, 4.0)]
    i, _ = current.conductance_at(points[::-1] if reverse else points, 0.5)
    assert i == pytest.approx(3.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_the_source_starts_with_its_earliest_curve(reverse):
    early = current.curve(FF, step_times(1e3, FF, delay=-3 * PS), np.array(SHARES), "early")
    late = current.curve(FF, step_times(1e3, FF, delay=-7 * PS), np.array(SHARES), "late")
    source = current.WaveSource([late, early] if reverse else [early, late])
    assert source.origin == pytest.approx(early.start) and early.start < late.start
