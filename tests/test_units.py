"""Supplies and times as the command line and file names spell them: every expected value is worked
out in the comment next to it."""
import pytest

from tracepi import units


@pytest.mark.parametrize("text, value", [
    ("50m", 0.05),        # 50 x 1e-3
    ("0.45", 0.45),       # no suffix: volts as written
    ("20p", 20e-12),      # 20 x 1e-12
])
def test_parse_si(text, value):
    assert units.parse_si(text) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["garbage", "", "50x", "m50", "1.2.3", "50 mm"])
def test_parse_si_garbage_fails(text):
    with pytest.raises(ValueError, match="SI suffix"):
        units.parse_si(text)


@pytest.mark.parametrize("volts, name", [
    (0.7, "0p70"),        # 700 mV: whole tens, two digits
    (0.45, "0p45"),       # 450 mV
    (0.425, "0p425"),     # 425 mV: not whole tens, all three digits
])
def test_vdd_name(volts, name):
    assert units.vdd_name(volts) == name


@pytest.mark.parametrize("volts, name", [
    (0.05, "0p05"),       # 50 mV
    (-0.05, "m0p05"),     # -50 mV: the sign as m, then 50 mV as above
    (-0.7, "m0p70"),      # -700 mV
    (-1.25, "m1p25"),     # -1250 mV: a whole volt and 250 mV
    (-0.425, "m0p425"),   # -425 mV: not whole tens, all three digits
    (-0.001, "m0p001"),   # -1 mV, just below 0
    (0.0, "0p00"),        # 0 mV has no sign
])
def test_vdd_name_of_either_sign(volts, name):
    assert units.vdd_name(volts) == name


def test_vdd_name_of_a_computed_supply():
    # 0.7 - 0.05 is 0.6499999999999999 in binary floating point: still 650 mV, named 0p65
    assert units.vdd_name(0.7 - 0.05) == "0p65"


@pytest.mark.parametrize("volts", [0.4255, 0.7001])
def test_vdd_name_refuses_fractional_millivolts(volts):
    with pytest.raises(ValueError, match="whole number of millivolts"):
        units.vdd_name(volts)


def test_steps_nominal_to_045():
    # 700, 650, 600, 550, 500, 450 mV: (700 - 450) / 50 + 1 = 6 supplies, 450 included
    assert units.steps(0.70, units.parse_si("50m"), 0.45) == [0.70, 0.65, 0.60, 0.55, 0.50, 0.45]


def test_steps_vmin_just_past_a_boundary_stops_above_it():
    # 451 mV lies 1 mV above the 450 mV step, so 450 is below the floor: the last is 500 mV
    assert units.steps(0.70, 0.05, 0.451) == [0.70, 0.65, 0.60, 0.55, 0.50]


def test_steps_vmin_equal_nominal_gives_nominal_only():
    assert units.steps(0.70, 0.05, 0.70) == [0.70]


def test_steps_vmin_above_nominal_fails():
    with pytest.raises(ValueError, match="above nominal"):
        units.steps(0.70, 0.05, 0.75)


@pytest.mark.parametrize("step", [0.0, -0.05])
def test_steps_non_positive_step_fails(step):
    with pytest.raises(ValueError, match="must be positive"):
        units.steps(0.70, step, 0.45)


@pytest.mark.parametrize("nominal, step, lowest", [
    (0.70, 0.05, 0.05),     # 700 - 13 x 50 = 50 mV
    (0.77, 0.05, 0.02),     # 770 - 15 x 50 = 20 mV
    (0.70, 0.60, 0.10),     # 700 - 600 = 100 mV: the ladder is 700, 100
    (0.70, 0.35, 0.35),     # 700 - 350 = 350 mV; 700 - 2 x 350 = 0 V is not above 0 V
    (0.70, 0.349, 0.002),   # 700 - 2 x 349 = 2 mV
    (0.70, 0.70, 0.70),     # 700 - 700 = 0 V is not above 0 V: nominal only
    (0.70, 0.701, 0.70),    # a step past nominal: nominal only
    (0.70, 0.001, 0.001),   # the finest step ends at 1 mV
])
def test_lowest_step(nominal, step, lowest):
    assert units.lowest_step(nominal, step) == lowest
    assert units.steps(nominal, step, units.lowest_step(nominal, step))[-1] == lowest


@pytest.mark.parametrize("step", [0.0, -0.05])
def test_lowest_step_non_positive_step_fails(step):
    with pytest.raises(ValueError, match="must be positive"):
        units.lowest_step(0.70, step)


def test_lowest_step_fractional_millivolts_fails():
    with pytest.raises(ValueError, match="whole number of millivolts"):
        units.lowest_step(0.70, 0.0505)


def test_lowest_step_of_no_nominal_fails():
    with pytest.raises(ValueError, match="nominal supply 0.0 V must be positive"):
        units.lowest_step(0.0, 0.05)


def test_sig5_writes_large_numbers_whole_and_keeps_their_value():
    from tracepi.units import sig5
    assert sig5(99999.4) == "99999"
    assert sig5(99999.6) == "100000"                       # just past five digits: 1e+05 written whole
    assert sig5(184913.7) == "184910" and float(sig5(184913.7)) == float(f"{184913.7:.5g}")
    assert sig5(-739654.2) == "-739650"
    assert sig5(1.23456e-5) == "1.2346e-05"                # small numbers keep their exponent
    assert sig5(0.123456) == "0.12346" and sig5(0) == "0"
