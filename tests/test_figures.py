"""The study's figures at one point against a hand calculation."""
import pytest

from tracepi import figures


def arc(d_r, d_f, t_r, t_f, e_r, e_f):
    t = lambda x: [[x if (i, j) == figures.REF else -1.0 for j in range(7)] for i in range(7)]
    return {"tables": {"cell_rise": t(d_r), "cell_fall": t(d_f), "rise_transition": t(t_r),
                       "fall_transition": t(t_f), "rise_power": t(e_r), "fall_power": t(e_f)}}


def test_one_cell_by_hand():
    # two arcs; delays (10, 20) and (30, 40) ps: mean 25 ps; transitions (4, 6), (8, 10): 7 ps;
    # energies (0.1, 0.3), (0.5, 0.7) fJ, load 2 fF at 0.5 V: C V^2 = 0.5 fJ each transition;
    # EPO = ((0.1+0.3+0.5) + (0.5+0.7+0.5)) / 4 = (0.9 + 1.7) / 4 = 0.65 fJ
    f = figures.cell_figures([arc(10, 20, 4, 6, 0.1, 0.3), arc(30, 40, 8, 10, 0.5, 0.7)], 100.0, 2.0, 0.5)
    assert f["delay_ps"] == pytest.approx(25.0, abs=0)
    assert f["transition_ps"] == pytest.approx(7.0, abs=0)
    assert f["epo_fj"] == pytest.approx(0.65, abs=0)
    assert f["edp"] == pytest.approx(0.65 * 25.0, abs=0)       # EPO x delay
    assert f["ldp"] == pytest.approx(100.0 * 25.0, abs=0)      # leakage x delay


def test_normalised_and_least_edp_in_both_orders():
    a = {"transition_ps": 10.0, "delay_ps": 20.0, "leakage_pw": 100.0, "epo_fj": 1.0, "ldp": 2000.0, "edp": 20.0}
    b = {"transition_ps": 30.0, "delay_ps": 50.0, "leakage_pw": 40.0, "epo_fj": 0.3, "ldp": 2000.0, "edp": 15.0}
    for series in ({0.7: a, 0.5: b}, {0.5: b, 0.7: a}):
        r = figures.normalise(series)
        assert r["nominal"] == 0.7 and r["least_edp_vdd"] == 0.5
        assert r["steps"][0.5]["delay_ps_norm"] == pytest.approx(2.5, abs=0)
        assert r["steps"][0.5]["edp_norm"] == pytest.approx(0.75, abs=0)
        assert r["steps"][0.7]["edp_norm"] == 1.0
    c = dict(b, edp=25.0)
    assert figures.normalise({0.7: a, 0.5: c})["least_edp_vdd"] == 0.7


def test_empty_fails():
    with pytest.raises(ValueError):
        figures.cell_figures([], 1.0, 1.0, 0.7)
    with pytest.raises(ValueError):
        figures.normalise({})
