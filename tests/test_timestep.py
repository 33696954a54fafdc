"""The time-step study's rules and report on synthetic series (no ngspice)."""
import json
import math

import pytest

from tracepi import spice, timestep

SCALES = [1, 2, 4, 8, 16]


def series_with_moves(moves, start=100.0):
    """A series whose halvings move it by the given relative amounts (against the finer value)."""
    values = [start]
    for m in moves:
        values.append(values[-1] / (1 + m))
    return values


# halving

def test_the_count_is_four_halvings():
    assert timestep.SCALES == SCALES


def test_settles_at_the_third_scale():
    values = series_with_moves([0.05, 0.01, 0.0005, 0.0002])
    assert timestep.settled_scale(values, SCALES) == 4


def test_flat_series_settles_at_scale_one():
    assert timestep.settled_scale([50.0] * 5, SCALES) == 1


def test_never_settles_within_the_count():
    values = series_with_moves([0.05, 0.02, 0.01, 0.005])
    assert timestep.settled_scale(values, SCALES) is None


def test_a_late_move_undoes_an_early_settling():
    values = series_with_moves([0.0001, 0.0001, 0.002, 0.0001])
    assert timestep.settled_scale(values, SCALES) == 8


def test_only_the_last_halving_moves():
    values = series_with_moves([0.0, 0.0, 0.0, 0.0015])
    assert timestep.settled_scale(values, SCALES) is None


def test_just_under_and_just_over_the_limit():
    under = series_with_moves([0.0011, 0.00099, 0.0, 0.0])
    over = series_with_moves([0.0011, 0.00101, 0.0, 0.0])
    assert timestep.settled_scale(under, SCALES) == 2
    assert timestep.settled_scale(over, SCALES) == 4


def test_move_is_against_the_finer_value():
    assert timestep.move(101.0, 100.0) == pytest.approx(0.01)
    assert timestep.move(99.0, 100.0) == pytest.approx(0.01)
    assert timestep.move(0.0, 0.0) == 0.0
    assert timestep.move(1e-18, 0.0) == math.inf


def test_negative_values_move_by_their_size():
    values = [-10.0, -10.5, -10.5005, -10.5005, -10.5005]
    assert timestep.settled_scale(values, SCALES) == 2


def test_point_needs_its_slowest_figure_in_both_orders():
    fast = [1.0] * 5
    slow = series_with_moves([0.01, 0.01, 0.0, 0.0])
    assert timestep.point_scale({"cell_rise": fast, "fall_power": slow}, SCALES)["needed"] == 4
    assert timestep.point_scale({"fall_power": slow, "cell_rise": fast}, SCALES)["needed"] == 4


def test_point_with_an_unsettled_figure_is_not_passed():
    moving = series_with_moves([0.01] * 4)
    result = timestep.point_scale({"cell_rise": [1.0] * 5, "rise_transition": moving}, SCALES)
    assert result["needed"] is None
    assert result["figures"] == {"cell_rise": 1, "rise_transition": None}


def test_greatest_over_points_in_both_orders():
    assert timestep.greatest([2, 16, 4]) == 16
    assert timestep.greatest([16, 2, 4]) == 16
    assert timestep.greatest([4, 2, 16]) == 16


def test_greatest_with_an_unsettled_point_in_both_orders():
    assert timestep.greatest([2, None]) is None
    assert timestep.greatest([None, 2]) is None


def test_greatest_of_no_points_fails():
    with pytest.raises(ValueError):
        timestep.greatest([])


def test_garbled_series_fails():
    with pytest.raises(ValueError):
        timestep.settled_scale([1.0, 1.0, 1.0], SCALES)
    with pytest.raises(ValueError):
        timestep.settled_scale([1.0, float("nan"), 1.0, 1.0, 1.0], SCALES)
    with pytest.raises(ValueError):
        timestep.settled_scale([1.0, 1.0, 1.0, 1.0, float("inf")], SCALES)


# the reference

def test_difference_is_signed_against_the_reference():
    assert timestep.difference(110.0, 100.0) == pytest.approx(0.10)
    assert timestep.difference(90.0, 100.0) == pytest.approx(-0.10)
    assert timestep.difference(-110.0, -100.0) == pytest.approx(-0.10)
    assert timestep.difference(0.0, 0.0) == 0.0
    assert timestep.difference(1e-18, 0.0) == math.inf


def test_difference_of_a_garbled_value_fails():
    with pytest.raises(ValueError):
        timestep.difference(float("nan"), 1.0)
    with pytest.raises(ValueError):
        timestep.difference(1.0, float("inf"))


def test_worst_takes_the_largest_size_in_both_orders():
    assert timestep.worst({"cell_rise": 0.001, "fall_power": -0.02}) == ("fall_power", -0.02)
    assert timestep.worst({"fall_power": -0.02, "cell_rise": 0.001}) == ("fall_power", -0.02)
    assert timestep.worst({"cell_rise": 0.03, "fall_power": -0.02}) == ("cell_rise", 0.03)
    with pytest.raises(ValueError):
        timestep.worst({})


def row(halving_moves=None, shift=0.0, shifted="fall_transition", error=None, reference_error=None,
        where="corner", state=None):
    """A point as the study records it: its figures over the scales halve with halving_moves (None:
    flat), and the reference run lies `shift` below scale 1 in the figure `shifted`."""
    r = {"cell": "XNOR2xp5_ASAP7_75t_R", "corner": "TT", "vdd": 0.45, "pin": "A", "out": "Y",
         "state": state or {"B": 1}, "sense": "negative_unate", "slew_ps": 733.81, "load_ff": 0.36, "where": where}
    values = series_with_moves(halving_moves or [0.0] * 4, 1e-10)
    if error:
        r.update(error=error, needed=None)
    else:
        r["series"] = {f: list(values) for f in timestep.FIGURES}
        r.update(ngspice_s=[0.3, 0.35, 0.4, 0.55, 0.75], cached=[False] * 5)
        r.update(timestep.point_scale(r["series"]))
    if reference_error:
        reference = {"error": reference_error}
    else:
        fine = {f: values[0] / (1 + (shift if f == shifted else 0.0)) for f in timestep.FIGURES}
        reference = {"series": {f: [values[0], fine[f]] for f in timestep.FIGURES},
                     "ngspice_s": [0.3, 2.0], "cached": [False, False]}
    reference.update({"today_ps": 36.69, "reference_ps": 0.14})
    reference.update(timestep.compare(r, reference))
    r["reference"] = reference
    return r


def record(rows):
    return {"run_id": "timestep-test", "command": "python -m tracepi.timestep", "started": "now", "wall_s": 1.0,
            "workers": 1, "ngspice": "ngspice-45", "options": {"trtol": "0.1", "chgtol": "1e-18"},
            "scales": SCALES, "rows": rows}


def test_compare_takes_scale_one_against_the_reference():
    result = row(shift=0.002)["reference"]
    assert result["worst"] == ["fall_transition", pytest.approx(0.002)]
    assert result["differences"]["cell_rise"] == 0.0
    assert result["sessions"] == 0.0


def test_compare_fails_with_either_run():
    assert "error" in row(error="scale 2: ngspice: timestep too small")["reference"]
    assert row(reference_error="the reference step: no convergence")["reference"]["error"] == \
        "the reference step: no convergence"


def test_just_under_and_just_over_the_reference_limit():
    assert timestep.summarise([row(shift=0.00099)])["meets"]
    summary = timestep.summarise([row(shift=0.00101)])
    assert not summary["meets"]
    assert len(summary["reference"]["misses"]) == 1


def test_the_worst_reference_difference_in_both_orders():
    small, large = row(shift=0.0005), row(shift=-0.003, state={"B": 0})
    for rows in ([small, large], [large, small]):
        d, r = timestep.summarise(rows)["reference"]["figures"]["fall_transition"]
        assert d == pytest.approx(-0.003)
        assert r["state"] == {"B": 0}


def test_a_halving_miss_is_not_met_even_within_the_reference():
    summary = timestep.summarise([row(), row([0.002, 0.0, 0.0, 0.0])])
    assert not summary["meets"]
    assert len(summary["halving"]["meets"]) == 1
    assert summary["halving"]["overall"] == 2
    assert len(summary["reference"]["meets"]) == 2


def test_the_scale_every_point_needs_in_both_orders():
    early, late = row([0.01, 0.0, 0.0, 0.0]), row([0.01, 0.01, 0.01, 0.0])
    assert timestep.summarise([early, late])["halving"]["overall"] == 8
    assert timestep.summarise([late, early])["halving"]["overall"] == 8


def test_a_failed_point_is_never_passed():
    rows = [row(), row(error="scale 4: ngspice: timestep too small")]
    summary = timestep.summarise(rows)
    assert not summary["meets"]
    assert summary["halving"]["overall"] is None
    text = timestep.render(record(rows))
    assert "Failed: 1" in text
    assert "failed, scale 4: ngspice: timestep too small" in text


def test_a_failed_reference_run_is_never_passed():
    rows = [row(), row(reference_error="the reference step: no convergence")]
    summary = timestep.summarise(rows)
    assert not summary["meets"]
    assert len(summary["reference"]["failed"]) == 1
    assert "failed, the reference step: no convergence" in timestep.render(record(rows))


def test_a_record_that_meets_both_says_so():
    text = timestep.render(record([row(), row(shift=0.0009)]))
    assert "meets both tests at all 2 points" in text
    assert "Halving: 2 of 2 points" in text


def test_misses_are_listed_with_their_size():
    text = timestep.render(record([row(), row([0.01] * 4), row(shift=0.004, shifted="rise_power")]))
    assert "does not meet both tests" in text
    assert "1 of them do not settle within 4 halvings" in text
    assert "cell_rise 1.000% from 1 to 2" in text
    assert "rise_power +0.400% (" in text
    assert "of the load's C V^2" in text


def test_the_power_miss_is_read_against_the_load():
    summary = timestep.summarise([row(shift=0.004, shifted="rise_power")])
    size, share = timestep.largest_power_miss(summary)
    value = 1e-10
    assert size == pytest.approx(value - value / 1.004)
    assert share == pytest.approx(size / (0.36e-15 * 0.45 ** 2))


def test_the_report_cites_the_earlier_run_and_the_options():
    text = timestep.render(record([row()]))
    assert timestep.EARLIER["run_id"] in text
    assert "+35.1%" in text
    assert "trtol=0.1 and chgtol=1e-18" in text


def test_the_finding_section_names_a_missing_point():
    assert "not run" in timestep.render(record([row()]))


def test_the_finding_section_shows_the_reference():
    text = timestep.render(record([row(), row(where="finding", state={"B": 0})]))
    assert "| reference (0.14 ps) |" in text


# the product's step and options

def _job():
    shape = {"levels": [0.0, 0.5, 1.0], "tau": [0.0, 0.6, 1.2], "slew": 20e-12}
    return {"shape": {"rise": shape, "fall": shape}, "thr": {"derate": 1.0}, "vdd": 0.7, "kv": 1.0,
            "load_scale": 1e-15}


def test_the_reference_is_the_expected_output_over_the_divisor():
    job = _job()
    for point in ({"slew": 320e-12, "load": 0.36e-15}, {"slew": 5e-12, "load": 23.04e-15}):
        today, reference = timestep.steps_of(job, point)
        assert reference == pytest.approx(12e-12 * (1 + point["load"] / 1e-15) / timestep.REFERENCE_DIVISOR)
        assert today == timestep.jobs._timing(job, point["slew"], point["load"], 1.0)["tmax"]
        assert today > reference


def test_a_step_rule_the_study_does_not_know_fails(monkeypatch):
    monkeypatch.setattr(timestep.jobs, "_timing", lambda job, slew, load, hold, fine=1.0: {"tmax": 1e-12})
    with pytest.raises(timestep.StudyError):
        timestep.steps_of(_job(), {"slew": 320e-12, "load": 0.36e-15})


def test_the_options_are_the_products():
    assert timestep.transient_options() == {"trtol": timestep.jobs.TRTOL, "chgtol": timestep.jobs.CHGTOL}


def test_a_deck_without_the_options_fails(monkeypatch):
    text = spice.template("arc.sp").replace("chgtol={chgtol}", "")
    monkeypatch.setattr(timestep.spice, "template", lambda name: text)
    with pytest.raises(timestep.StudyError, match="chgtol"):
        timestep.transient_options()


def test_jobs_without_the_options_fails(monkeypatch):
    monkeypatch.delattr(timestep.jobs, "CHGTOL")
    with pytest.raises(timestep.StudyError):
        timestep.transient_options()


# the command

def test_rendering_a_record_exits_by_its_verdict(tmp_path):
    meets, misses = tmp_path / "meets.json", tmp_path / "misses.json"
    meets.write_text(json.dumps(record([row(), row(shift=0.0005)])))
    misses.write_text(json.dumps(record([row(), row(shift=0.002)])))
    report = tmp_path / "timestep.md"
    assert timestep.main(["--record", str(meets), "--report", str(report)]) == 0
    assert "Rendered from its run record" in report.read_text()
    assert timestep.main(["--record", str(misses)]) == 1


def test_a_missing_or_garbled_record_fails(tmp_path):
    garbled, empty, earlier = tmp_path / "garbled.json", tmp_path / "empty.json", tmp_path / "earlier.json"
    garbled.write_text('{"rows": [')
    empty.write_text(json.dumps(dict(record([]), rows=[])))
    earlier.write_text(json.dumps(dict(record([row()]), scales=[1, 2, 4, 8, 16, 32])))
    assert timestep.main(["--record", str(tmp_path / "missing.json")]) == 2
    assert timestep.main(["--record", str(garbled)]) == 2
    assert timestep.main(["--record", str(empty)]) == 2
    assert timestep.main(["--record", str(earlier)]) == 2


def test_a_record_of_failed_points_only_renders_and_fails():
    text = timestep.render(record([row(error="scale 1: ngspice: no convergence")]))
    assert "Halving: 0 of 1 points" in text
    assert "failed, scale 1: ngspice: no convergence" in text


def test_every_scale_is_held_against_the_reference():
    moving = row([0.002, 0.0, 0.0, 0.0])
    moving["reference"]["series"] = {f: [v[0], v[-1]] for f, v in moving["series"].items()}
    scales = timestep.summarise([row(), moving])["reference"]["scales"]
    assert scales[1][:2] == (1, 1)
    assert scales[1][2]["cell_rise"] == pytest.approx(0.002)
    assert scales[2][:2] == (2, 2)
    assert "| 1 | 1 of 2 | 1 of 2 |" in timestep.render(record([row(), moving]))


def test_a_timing_miss_of_the_reference_is_named_in_the_result():
    text = timestep.render(record([row(), row(shift=0.0011, shifted="rise_transition", state={"B": 0})]))
    assert "The timing figures miss at XNOR2xp5_ASAP7_75t_R TT 0p45 A->Y (B=0)" in text
    assert "(rise_transition +0.110%)" in text
    assert "The timing figures miss at" not in timestep.render(record([row(shift=0.002, shifted="fall_power")]))
