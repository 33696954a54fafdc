"""The path gate and the figures of the worst paths, on made-up results: the 10% bound just inside and
just past on both sides, a missing ngspice or OpenSTA figure, the slowest candidate in both orders, and
EDP and its ratio to nominal by hand."""
from types import SimpleNamespace

import pytest

from tracepi.paths import pathcheck, sensitise
from tracepi.paths.mapping import PathsError
from tracepi.paths.timing import TimedPath

PS = 1e-12


def result(ngspice_ps, held_ps, vdd=0.7, key=("sum[7]", "fall")):
    found = pathcheck.PathResult(key, vdd)
    found.path = TimedPath("a[2]", key[0], held_ps, 0.0, pins=[("a[2]", "fall", 0.0, 10.0), (key[0], key[1], 1.0, 10.0)])
    found.ngspice = SimpleNamespace(delay=ngspice_ps * PS)
    found.held = SimpleNamespace(path=SimpleNamespace(delay=held_ps))
    return found


@pytest.mark.parametrize("sign", [1, -1])
def test_the_gate_just_inside_and_just_past_ten_percent_on_both_sides(sign):
    assert pathcheck.gate([result(150.0, 150.0 * (1 + sign * 0.0999))]) == []
    failed = pathcheck.gate([result(150.0, 150.0 * (1 + sign * 0.1001))])
    assert len(failed) == 1 and failed[0].startswith("FAILED sum[7] fall at 0p70") and "bound 10%" in failed[0]


def test_a_missing_ngspice_or_opensta_delay_or_an_error_fails():
    missing = result(150.0, 150.0)
    missing.ngspice = None
    held = result(150.0, 150.0)
    held.held = None
    broken = pathcheck.PathResult(("cout", "rise"), 0.55, error="net _034_ has no SPEF tree")
    lines = pathcheck.gate([missing, held, broken])
    assert lines[0] == "FAILED sum[7] fall at 0p70: no ngspice or no OpenSTA delay" == lines[1]
    assert lines[2] == "FAILED cout rise at 0p55: net _034_ has no SPEF tree"


def candidate(name, unmatched=()):
    return sensitise.Candidate(sensitise.Pair(name, {}, {}, (), 0), unmatched)


@pytest.mark.parametrize("reverse", [False, True])
def test_of_several_candidates_the_slowest_in_ngspice_is_kept(reverse):
    found = pathcheck.PathResult(("sum[7]", "fall"), 0.7)
    runs = [("b=0", 150.0), ("b=1", 152.5)]
    for name, delay in (runs[::-1] if reverse else runs):
        found.candidates[name] = (candidate(name, ("_122_ A2->Y",)), SimpleNamespace(delay=delay * PS))
    pathcheck.keep_slowest(found)
    assert found.pair.name == "b=1" and found.ngspice.delay == 152.5 * PS and found.unmatched == ("_122_ A2->Y",)


def test_a_candidate_without_its_ngspice_run_fails():
    found = pathcheck.PathResult(("sum[7]", "fall"), 0.7)
    found.candidates = {"b=0": (candidate("b=0"), SimpleNamespace(delay=1e-10)), "b=1": None}
    with pytest.raises(PathsError, match="no ngspice run of pair b=1"):
        pathcheck.keep_slowest(found)


def test_edp_and_its_ratio_to_nominal_by_hand():
    # 150 ps and 2 fJ at 0.70 V, 250 ps and 1.2 fJ at 0.55 V: EDP 300 and 300 fJ ps, ratio 1.0;
    # delay ratio 250 / 150, energy ratio 0.6
    entries = [{"endpoint": "y", "edge": "rise", "vdd": vdd, "error": "", "delay_ngspice_ps": d, "energy_fj": e,
                "edp_fj_ps": d * e} for vdd, d, e in ((0.70, 150.0, 2.0), (0.55, 250.0, 1.2))]
    pathcheck.normalise(entries, 0.70)
    low = entries[1]["ratio"]
    assert low["delay"] == pytest.approx(250 / 150) and low["energy"] == pytest.approx(0.6)
    assert low["edp"] == pytest.approx(1.0) and entries[0]["ratio"] == {"delay": 1.0, "energy": 1.0, "edp": 1.0}


def test_an_entry_keeps_edp_as_energy_times_delay():
    found = result(150.0, 155.0)
    found.pair = sensitise.Pair("a=F b=0", {"a[2]": 1}, {"a[2]": 0}, (), 0)
    found.ngspice = SimpleNamespace(delay=150 * PS, slew=20 * PS, energy=2e-15, circuit_energy=5e-15,
                                    edp=2e-15 * 150 * PS, stages=[])
    found.held = SimpleNamespace(path=SimpleNamespace(delay=155.0, stages=[]),
                                 unconstrained=SimpleNamespace(delay=156.0))
    entry = pathcheck.entry_of(found)
    assert entry["edp_fj_ps"] == pytest.approx(300.0) and entry["energy_fj"] == pytest.approx(2.0)
    assert entry["delay_held_ps"] == 155.0 and entry["delay_unconstrained_ps"] == 156.0


@pytest.mark.parametrize("reverse", [False, True])
def test_the_step_of_least_edp_and_a_tie_at_the_higher_supply(reverse):
    rows = [("y", 0.70, 300.0), ("y", 0.55, 290.0), ("z", 0.70, 200.0), ("z", 0.55, 200.0)]
    entries = [{"endpoint": k, "edge": "rise", "vdd": v, "error": "", "edp_fj_ps": e} for k, v, e in rows]
    found = pathcheck.least_edp(entries[::-1] if reverse else entries)
    assert found == {("y", "rise"): 0.55, ("z", "rise"): 0.70}
