"""Measurement on synthetic waveforms whose crossings are worked out in the comments."""
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from tracepi import measure
from tracepi.liberty.header import read_header
from tracepi.measure import MeasureError, Thresholds

KIT = Thresholds(0.5, 0.5, 0.5, 0.5, 0.1, 0.9, 0.1, 0.9, 1.0)
T4080 = KIT.with_slew(40, 80)
VDD = 0.7
PS = 1e-12


def ramp(t0, t1, rising, n=2001, end=400 * PS, top=1.0):
    """A straight edge from t0 to t1 (0 to top*VDD, or back), flat before and after."""
    t = np.linspace(0, end, n)
    x = np.clip((t - t0) / (t1 - t0), 0, 1) * top
    return t, (x if rising else 1 - x) * VDD


def test_rising_slew_kit_thresholds():
    # 0 to 100% over 100..200 ps: 10% at 110 ps, 90% at 190 ps -> 80 ps
    t, v = ramp(100 * PS, 200 * PS, True)
    assert measure.slew(t, v, VDD, True, KIT) == pytest.approx(80 * PS, rel=1e-6, abs=0)


def test_falling_slew_kit_thresholds():
    # falling over 100..200 ps: 90% at 110 ps, 10% at 190 ps -> t(lower) - t(upper) = 80 ps
    t, v = ramp(100 * PS, 200 * PS, False)
    assert measure.slew(t, v, VDD, False, KIT) == pytest.approx(80 * PS, rel=1e-6, abs=0)


def test_rising_slew_4080():
    # the test that planted fault 3 must fail: rising 0..100% over 100..200 ps,
    # 40% at 140 ps, 80% at 180 ps: slew 40 ps (hand computed)
    t, v = ramp(100 * PS, 200 * PS, True)
    assert measure.slew(t, v, VDD, True, T4080) == pytest.approx(40 * PS, rel=1e-6, abs=0)


def test_falling_slew_4080():
    # falling over 100..300 ps: 80% at 140 ps, 40% at 220 ps: 80 ps
    t, v = ramp(100 * PS, 300 * PS, False)
    assert measure.slew(t, v, VDD, False, T4080) == pytest.approx(80 * PS, rel=1e-6, abs=0)


def test_slew_derate_divides():
    thr = Thresholds(0.5, 0.5, 0.5, 0.5, 0.1, 0.9, 0.1, 0.9, 0.5)
    t, v = ramp(100 * PS, 200 * PS, True)
    assert measure.slew(t, v, VDD, True, thr) == pytest.approx(160 * PS, rel=1e-6, abs=0)


def test_edge_just_past_upper_threshold_measures():
    # the edge stops at 90.1% of the swing: it crosses 90% and is measured
    t, v = ramp(100 * PS, 200 * PS, True, top=0.901)
    assert measure.slew(t, v, VDD, True, KIT) > 0


def test_edge_just_short_of_upper_threshold_fails():
    # the edge stops at 89.9%: it never crosses 90%, no slew
    t, v = ramp(100 * PS, 200 * PS, True, top=0.899)
    with pytest.raises(MeasureError, match="no rising crossing"):
        measure.slew(t, v, VDD, True, KIT)


def test_lower_threshold_just_inside_and_past():
    # a falling edge that ends at 10.1% of the swing never reaches 10%; at 9.9% it does
    t = np.linspace(0, 400 * PS, 2001)
    for floor, ok in ((0.101, False), (0.099, True)):
        v = VDD * np.clip(1 - (t - 100 * PS) / (100 * PS), floor, 1)
        if ok:
            assert measure.slew(t, v, VDD, False, KIT) > 0
        else:
            with pytest.raises(MeasureError):
                measure.slew(t, v, VDD, False, KIT)


def test_delay_rise_to_fall():
    # input rises 0..100 ps (50% at 50 ps), output falls 60..160 ps (50% at 110 ps): 60 ps
    t, vin = ramp(0, 100 * PS, True)
    _, vout = ramp(60 * PS, 160 * PS, False)
    assert measure.delay(t, vin, vout, VDD, True, False, KIT) == pytest.approx(60 * PS, rel=1e-6, abs=0)
    # asking for the wrong output sense finds no crossing: a swapped sense fails
    with pytest.raises(MeasureError):
        measure.delay(t, vin, vout, VDD, True, True, KIT)


def test_delay_uses_each_threshold():
    # input threshold 30%, output 70%: input 30% at 30 ps, output (rising 60..160) 70% at 130 ps
    thr = Thresholds(0.3, 0.3, 0.7, 0.7, 0.1, 0.9, 0.1, 0.9, 1.0)
    t, vin = ramp(0, 100 * PS, True)
    _, vout = ramp(60 * PS, 160 * PS, True)
    assert measure.delay(t, vin, vout, VDD, True, True, thr) == pytest.approx(100 * PS, rel=1e-6, abs=0)


def test_non_positive_slew_refused():
    # slew thresholds given upper below lower make a rising slew negative: refused
    bad = Thresholds(0.5, 0.5, 0.5, 0.5, 0.8, 0.4, 0.8, 0.4, 1.0)
    t, v = ramp(100 * PS, 200 * PS, True)
    with pytest.raises(MeasureError, match="non-positive"):
        measure.slew(t, v, VDD, True, bad)


def test_garbled_waveform_fails():
    with pytest.raises(MeasureError):
        measure.crossing(np.array([0.0, 1.0]), np.array([0.0]), 0.3, True)
    with pytest.raises(MeasureError):
        measure.crossing(np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 1.0]), 0.3, True)


def test_energy_of_a_known_current():
    # 1 mA from the supply (branch current -1 mA) for 10 ps at 0.7 V: 7 fJ
    t = np.linspace(0, 20 * PS, 201)
    i = np.where((t >= 5 * PS) & (t <= 15 * PS), -1e-3, 0.0)
    assert measure.supply_energy(t, i, VDD, 0, 20 * PS) == pytest.approx(7e-15, rel=0.02, abs=0)


def test_internal_energy_subtracts_load_on_charging_edge_only():
    c, e = 2e-15, 3e-15
    assert measure.internal_energy(e, 0.0, 1e-9, c, VDD, True) == pytest.approx(e - c * VDD ** 2, abs=0)
    assert measure.internal_energy(e, 0.0, 1e-9, c, VDD, False) == pytest.approx(e, abs=0)
    assert measure.internal_energy(e, 1e-6, 1e-9, c, VDD, False) == pytest.approx(e - 1e-15, abs=0)


def test_leakage_counts_every_source():
    # VDD delivers 10 nA at 0.7 V, an input at 0.7 V delivers 1 nA: 7.7 nW
    assert measure.leakage_power([(0.7, -10e-9), (0.7, -1e-9), (0.0, 5e-9)]) == pytest.approx(7.7e-9, abs=0)
    with pytest.raises(MeasureError):
        measure.leakage_power([])


def test_glitch_before_the_edge_does_not_stretch_the_slew():
    # a bump to 11% of the swing at 10 ps, back to 0 by 20 ps, then the edge 0..100% over 100..200 ps:
    # 10% at 110 ps, 90% at 190 ps -> 80 ps (the bump's own 10% crossing at ~9 ps is not the edge's)
    t = np.linspace(0, 400 * PS, 4001)
    bump = 0.11 * np.clip(1 - np.abs(t - 10 * PS) / (10 * PS), 0, 1)
    edge = np.clip((t - 100 * PS) / (100 * PS), 0, 1)
    v = VDD * np.maximum(bump, edge)
    assert measure.slew(t, v, VDD, True, KIT) == pytest.approx(80 * PS, rel=1e-6, abs=0)
    # the same mirrored: a dip to 89% before a falling edge
    assert measure.slew(t, VDD - v, VDD, False, KIT) == pytest.approx(80 * PS, rel=1e-6, abs=0)


def test_static_power_weights_each_state_by_its_time():
    # 1 uW for the first 10 ps, 3 uW for the next 90 ps: (10 + 270) / 100 = 2.8 uW, not the ends' mean 2
    assert measure.static_power(1e-6, 3e-6, 0.0, 10e-12, 100e-12) == pytest.approx(2.8e-6, rel=1e-9, abs=0)
    # the other order
    assert measure.static_power(3e-6, 1e-6, 0.0, 10e-12, 100e-12) == pytest.approx(1.2e-6, rel=1e-9, abs=0)
    with pytest.raises(MeasureError):
        measure.static_power(1e-6, 3e-6, 0.0, 200e-12, 100e-12)


def test_negative_delay_when_the_output_crosses_before_the_input():
    # input rises 400..800 ps (50% at 600 ps), output rises 450..550 ps (50% at 500 ps): -100 ps
    t, vin = ramp(400 * PS, 800 * PS, True, n=4001, end=1000 * PS)
    _, vout = ramp(450 * PS, 550 * PS, True, n=4001, end=1000 * PS)
    assert measure.delay(t, vin, vout, VDD, True, True, KIT) == pytest.approx(-100 * PS, rel=1e-6, abs=0)


def test_output_crossing_after_the_input_wins_over_one_before():
    # a glitch of the output through 50% at 20 ps (before the input's 50% at 50 ps), then its edge
    # with 50% at 110 ps: the delay is 60 ps, as without the glitch
    t, vin = ramp(0, 100 * PS, True)
    _, vout = ramp(60 * PS, 160 * PS, True)
    glitch = 0.6 * VDD * np.clip(1 - np.abs(t - 20 * PS) / (5 * PS), 0, 1)
    assert measure.delay(t, vin, np.maximum(vout, glitch), VDD, True, True, KIT) == pytest.approx(60 * PS, rel=1e-6,
                                                                                                  abs=0)


def test_no_output_crossing_either_side_raises_no_crossing():
    t, vin = ramp(0, 100 * PS, True)
    with pytest.raises(measure.NoCrossing, match="no rising output crossing"):
        measure.delay(t, vin, 0 * t, VDD, True, True, KIT)


def test_integral_window_limits():
    # y = 1 over [0, 10]: the whole waveform integrates to 10; a window past either end is refused
    t = np.linspace(0.0, 10.0, 11)
    y = np.ones_like(t)
    assert measure.integral(t, y, 0.0, 10.0) == pytest.approx(10.0, rel=1e-12, abs=0)
    for t0, t1 in ((-1e-9, 10.0), (0.0, 10.0 + 1e-9), (5.0, 5.0), (6.0, 5.0)):
        with pytest.raises(MeasureError, match="integration window"):
            measure.integral(t, y, t0, t1)


def test_static_power_window_limits():
    # the switching time at either end of the window is inside it; a hair past either end is not
    assert measure.static_power(1e-6, 3e-6, 0.0, 0.0, 100e-12) == pytest.approx(3e-6, rel=1e-12, abs=0)
    assert measure.static_power(1e-6, 3e-6, 0.0, 100e-12, 100e-12) == pytest.approx(1e-6, rel=1e-12, abs=0)
    for t_switch in (-1e-18, 100e-12 + 1e-18):
        with pytest.raises(MeasureError, match="outside the window"):
            measure.static_power(1e-6, 3e-6, 0.0, t_switch, 100e-12)
    with pytest.raises(MeasureError):
        measure.static_power(1e-6, 3e-6, 100e-12, 100e-12, 100e-12)


# thresholds read back from a library header

def test_thresholds_of_a_ten_fifty_ninety_header():
    thresholds = Thresholds.from_header(read_header(Path(__file__).parent / "cases" / "sta_cells.lib"))
    assert thresholds == Thresholds(0.5, 0.5, 0.5, 0.5, 0.1, 0.9, 0.1, 0.9, 1.0)
    assert thresholds.slew_points(True) == (0.1, 0.9) and thresholds.slew_points(False) == (0.1, 0.9)


def test_each_threshold_is_its_own_attribute_over_100():
    percents = {"input_threshold_pct_rise": 45, "input_threshold_pct_fall": 55, "output_threshold_pct_rise": 40,
                "output_threshold_pct_fall": 60, "slew_lower_threshold_pct_rise": 20,
                "slew_upper_threshold_pct_rise": 80, "slew_lower_threshold_pct_fall": 30,
                "slew_upper_threshold_pct_fall": 70}
    thresholds = Thresholds.from_header(SimpleNamespace(thresholds=percents, slew_derate_from_library=0.5))
    assert thresholds == Thresholds(0.45, 0.55, 0.4, 0.6, 0.2, 0.8, 0.3, 0.7, 0.5)
    assert thresholds.slew_points(True) == (0.2, 0.8) and thresholds.slew_points(False) == (0.3, 0.7)
