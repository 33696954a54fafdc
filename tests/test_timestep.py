"""The convergence rule of the time-step study on synthetic series (no ngspice)."""
import math

import pytest

from tracepi import timestep

SCALES = [1, 2, 4, 8, 16, 32]


def series_with_moves(moves, start=100.0):
    """A series whose halvings move it by the given relative amounts (against the finer value)."""
    values = [start]
    for m in moves:
        values.append(values[-1] / (1 + m))
    return values


def test_settles_at_the_third_scale():
    values = series_with_moves([0.05, 0.01, 0.0005, 0.0002, 0.0001])
    assert timestep.settled_scale(values, SCALES) == 4


def test_flat_series_settles_at_scale_one():
    assert timestep.settled_scale([50.0] * 6, SCALES) == 1


def test_never_settles_within_the_count():
    values = series_with_moves([0.05, 0.02, 0.01, 0.005, 0.002])
    assert timestep.settled_scale(values, SCALES) is None


def test_a_late_move_undoes_an_early_settling():
    values = series_with_moves([0.0001, 0.0001, 0.002, 0.0001, 0.0001])
    assert timestep.settled_scale(values, SCALES) == 8


def test_only_the_last_halving_moves():
    values = series_with_moves([0.0, 0.0, 0.0, 0.0, 0.0015])
    assert timestep.settled_scale(values, SCALES) is None


def test_just_under_and_just_over_the_limit():
    under = series_with_moves([0.0011, 0.00099, 0.0, 0.0, 0.0])
    over = series_with_moves([0.0011, 0.00101, 0.0, 0.0, 0.0])
    assert timestep.settled_scale(under, SCALES) == 2
    assert timestep.settled_scale(over, SCALES) == 4


def test_move_is_against_the_finer_value():
    assert timestep.move(101.0, 100.0) == pytest.approx(0.01)
    assert timestep.move(99.0, 100.0) == pytest.approx(0.01)
    assert timestep.move(0.0, 0.0) == 0.0
    assert timestep.move(1e-18, 0.0) == math.inf


def test_negative_values_move_by_their_size():
    values = [-10.0, -10.5, -10.5005, -10.5005, -10.5005, -10.5005]
    assert timestep.settled_scale(values, SCALES) == 2


def test_point_needs_its_slowest_figure_in_both_orders():
    fast = [1.0] * 6
    slow = series_with_moves([0.01, 0.01, 0.01, 0.0, 0.0])
    assert timestep.point_scale({"cell_rise": fast, "fall_power": slow}, SCALES)["needed"] == 8
    assert timestep.point_scale({"fall_power": slow, "cell_rise": fast}, SCALES)["needed"] == 8


def test_point_with_an_unsettled_figure_is_not_passed():
    moving = series_with_moves([0.01] * 5)
    result = timestep.point_scale({"cell_rise": [1.0] * 6, "rise_transition": moving}, SCALES)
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


def test_bias_sign_and_size():
    values = [110.0, 105.0, 100.0, 100.0, 100.0, 100.0]
    assert timestep.bias(values, 4, SCALES) == pytest.approx(0.10)
    assert timestep.bias([90.0] + values[1:], 4, SCALES) == pytest.approx(-0.10)


def test_garbled_series_fails():
    with pytest.raises(ValueError):
        timestep.settled_scale([1.0, 1.0, 1.0], SCALES)
    with pytest.raises(ValueError):
        timestep.settled_scale([1.0, float("nan"), 1.0, 1.0, 1.0, 1.0], SCALES)
    with pytest.raises(ValueError):
        timestep.settled_scale([1.0, 1.0, 1.0, 1.0, 1.0, float("inf")], SCALES)


def test_the_count_is_five_halvings():
    assert timestep.SCALES == [1, 2, 4, 8, 16, 32]


def row(needed_moves=None, error=None, where="corner", proposed_moves=None):
    """A point as the study records it: its figures over the product's step scaled halve with needed_moves, over
    the proposed step's halvings with proposed_moves (None: flat)."""
    r = {"cell": "XNOR2xp5_ASAP7_75t_R", "corner": "TT", "vdd": 0.45, "pin": "A", "out": "Y", "state": {"B": 0},
         "sense": "negative_unate", "slew_ps": 733.81, "load_ff": 0.36, "where": where}
    values = series_with_moves(proposed_moves or [0.0, 0.0], 1e-10)
    proposed = {"series": {f: [values[0] * 1.01] + values for f in timestep.FIGURES},
                "ngspice_s": [0.1, 0.4, 0.8, 1.6], "cached": [False] * 4, "today_ps": 36.69, "proposed_ps": 0.58}
    proposed.update(timestep.point_scale({f: v[1:] for f, v in proposed["series"].items()}, timestep.RULE_SCALES))
    r["proposed"] = proposed
    if error:
        r.update(error=error, needed=None)
        return r
    values = series_with_moves(needed_moves or [0.0] * 5, 1e-10)
    r["series"] = {f: list(values) for f in timestep.FIGURES}
    r.update(ngspice_s=[0.1, 0.2, 0.4, 0.8, 1.6, 3.2], cached=[False] * 6)
    r.update(timestep.point_scale(r["series"]))
    return r


def record(rows):
    return {"run_id": "timestep-test", "command": "python -m tracepi.timestep", "started": "now", "wall_s": 1.0,
            "workers": 1, "ngspice": "ngspice-45", "rows": rows}


def test_summary_takes_the_greatest_needed_scale_in_both_orders():
    early, late = row([0.01, 0.0, 0.0, 0.0, 0.0]), row([0.01, 0.01, 0.01, 0.0, 0.0])
    assert timestep.summarise([early, late])["overall"] == 8
    assert timestep.summarise([late, early])["overall"] == 8


def test_a_failed_point_is_never_passed():
    summary = timestep.summarise([row(), row(error="scale 4: ngspice: timestep too small")])
    assert summary["overall"] is None
    assert len(summary["failed"]) == 1
    text = timestep.render(record([row(), row(error="scale 4: ngspice: timestep too small")]))
    assert "Failed: 1" in text
    assert "failed, scale 4: ngspice: timestep too small" in text


def test_an_unsettled_point_is_listed_with_its_last_move():
    text = timestep.render(record([row(), row([0.01] * 5)]))
    assert "1 unsettled" in text
    assert "Not settled within 5 halvings: 1 points" in text
    assert "cell_rise 1.000%," in text


def test_the_finding_section_names_a_missing_point():
    text = timestep.render(record([row()]))
    assert "not run" in text


def test_proposed_step_that_leaves_a_point_moving_is_named():
    moving = row(proposed_moves=[0.002, 0.0])
    summary = timestep.summarise([row(), moving])["proposed"]
    assert len(summary["settled"]) == 1
    assert len(summary["not_settled"]) == 1
    text = timestep.render(record([row(), moving]))
    assert "1 of 2 points" in text
    assert "cell_rise 0.200% then 0.000%" in text


def _job():
    shape = {"levels": [0.0, 0.5, 1.0], "tau": [0.0, 0.6, 1.2], "slew": 20e-12}
    return {"shape": {"rise": shape, "fall": shape}, "thr": {"derate": 1.0}, "vdd": 0.7, "kv": 1.0,
            "load_scale": 1e-15}


def test_the_proposed_step_is_the_expected_output_over_the_divisor():
    job = _job()
    for point in ({"slew": 320e-12, "load": 0.36e-15}, {"slew": 5e-12, "load": 23.04e-15}):
        today, proposed = timestep.steps_of(job, point)
        assert proposed == pytest.approx(12e-12 * (1 + point["load"] / 1e-15) / timestep.RULE_DIVISOR)
        assert today == timestep.jobs._timing(job, point["slew"], point["load"], 1.0)["tmax"]


def test_a_step_rule_the_study_does_not_know_fails(monkeypatch):
    monkeypatch.setattr(timestep.jobs, "_timing", lambda job, slew, load, hold, fine=1.0: {"tmax": 1e-12})
    with pytest.raises(timestep.StudyError):
        timestep.steps_of(_job(), {"slew": 320e-12, "load": 0.36e-15})


def test_rendering_a_record_exits_by_its_verdict(tmp_path):
    import json
    settled, moving = tmp_path / "settled.json", tmp_path / "moving.json"
    settled.write_text(json.dumps(record([row(), row([0.01, 0.0, 0.0, 0.0, 0.0])])))
    moving.write_text(json.dumps(record([row(), row([0.01] * 5)])))
    report = tmp_path / "timestep.md"
    assert timestep.main(["--record", str(settled), "--report", str(report)]) == 0
    assert "Rendered from its run record" in report.read_text()
    assert timestep.main(["--record", str(moving)]) == 1


def test_a_missing_or_garbled_record_fails(tmp_path):
    garbled, empty = tmp_path / "garbled.json", tmp_path / "empty.json"
    garbled.write_text('{"rows": [')
    empty.write_text('{"rows": []}')
    assert timestep.main(["--record", str(tmp_path / "missing.json")]) == 2
    assert timestep.main(["--record", str(garbled)]) == 2
    assert timestep.main(["--record", str(empty)]) == 2


def test_a_record_of_failed_points_only_renders_and_fails():
    text = timestep.render(record([row(error="scale 1: ngspice: no convergence")]))
    assert "no point was measured at every scale" in text
    assert "failed, scale 1: ngspice: no convergence" in text
