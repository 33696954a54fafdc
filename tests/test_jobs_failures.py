"""Which failures of a point may set a floor: only an output that never completes its edge after its
input did. Synthetic waveforms go through the jobs' own measuring functions, then through the jobs with
spice.run replaced by a stand-in that writes waveforms built from the deck's own stimulus."""
import re

import numpy as np
import pytest

from tracepi import driver as drv
from tracepi import jobs, kit, measure, spice
from tracepi.measure import MeasureError

VDD = 0.7
PS = 1e-12
THR = dict(input_rise=0.5, input_fall=0.5, output_rise=0.5, output_fall=0.5, slew_lower_rise=0.1,
           slew_upper_rise=0.9, slew_lower_fall=0.1, slew_upper_fall=0.9, derate=1.0)
LEVELS = [0.0, 0.1, 0.5, 0.9, 1.0]
LINEAR = {"levels": LEVELS, "tau": [f / 0.8 for f in LEVELS], "slew": 20e-12}
POINT = {"state": 0, "slew": 20e-12, "load": 1e-15}


def arc_spec(build, **extra):
    return dict(dict(build=str(build), flavour="R", corner="TT", vdd=VDD, temp=25, thr=THR, cell="SWBUF_SYNTH",
                     pin="A", out="Y", ports=["VSS", "VDD", "A", "Y"], inputs=["A"], states=[{}],
                     senses=["positive_unate"], shape={"rise": LINEAR, "fall": LINEAR}, kv=1.0,
                     load_scale=1e-15, points=[POINT]), **extra)


def wave(breaks, samples=400):
    """A piecewise-linear waveform through (time, value) breakpoints; two breakpoints at one time
    make a step, written as two samples at that time."""
    t, v = [], []
    for (t0, v0), (t1, v1) in zip(breaks, breaks[1:]):
        n = 1 if t1 == t0 else samples
        t.extend(np.linspace(t0, t1, n, endpoint=False))
        v.extend(np.linspace(v0, v1, n, endpoint=False))
    t.append(breaks[-1][0])
    v.append(breaks[-1][1])
    return np.array(t), np.array(v)


def edges(rise_at, fall_at, span, end, top=1.0):
    """0 -> top*VDD over [rise_at, rise_at + span], back to 0 over [fall_at, fall_at + span]."""
    return wave([(0, 0), (rise_at, 0), (rise_at + span, top * VDD), (fall_at, top * VDD),
                 (fall_at + span, 0), (end, 0)])


def on_grid(t, breaks):
    return np.interp(t, *map(np.array, zip(*breaks)))


def both(*arrays_and_times):
    """One waveform holding both edges, as the two runs a point's measurement takes: the rising edge's
    window up to t_fall, the falling edge's from t_fall to tstop."""
    *arrays, t_fall, tstop = arrays_and_times
    return [(*arrays, jobs.T0 * 0.5, t_fall), (*arrays, t_fall, tstop)]


# ---------------------------------------------------------------- the arc's measurement on arrays

def test_negative_delay_is_measured():
    # input 50% at 600 ps (rising over 400..800 ps), output 50% at 500 ps (450..550 ps): -100 ps;
    # the falling edge the same 600 ps later
    t, vin = edges(400 * PS, 1000 * PS, 400 * PS, 2000 * PS)
    vout = on_grid(t, [(0, 0), (450 * PS, 0), (550 * PS, VDD), (1050 * PS, VDD), (1150 * PS, 0), (2000 * PS, 0)])
    record = jobs.arc_point(arc_spec("unused"), POINT, both(t, vin, vout, 0 * t, 1000 * PS, 2000 * PS))
    assert record["rise"]["delay"] == pytest.approx(-100 * PS, rel=1e-6, abs=0)
    assert record["fall"]["delay"] == pytest.approx(-100 * PS, rel=1e-6, abs=0)
    # 10% to 90% of a 100 ps edge
    assert record["rise"]["transition"] == pytest.approx(80 * PS, rel=1e-6, abs=0)


def test_the_output_waveform_is_kept_as_its_crossing_times_from_the_inputs_threshold():
    # input 50% at 450 ps; the output rises linearly from 0 at 500 ps to 98.1% of the supply at 600 ps, and
    # falls from 1100 ps to 0 at 1200 ps: its share s at 500 + 100 s / 0.981 ps, 600 ps later on the fall
    t, vin = edges(400 * PS, 1000 * PS, 100 * PS, 2000 * PS)
    top = 1 - jobs.SETTLE + 1e-3
    vout = on_grid(t, [(0, 0), (500 * PS, 0), (600 * PS, top * VDD), (1100 * PS, top * VDD), (1200 * PS, 0),
                       (2000 * PS, 0)])
    record = jobs.arc_point(arc_spec("unused"), POINT, both(t, vin, vout, 0 * t, 1000 * PS, 2000 * PS))
    rise, fall = record["rise"]["wave"], record["fall"]["wave"]
    assert len(rise) == len(jobs.WAVE_SHARES) == 49 and jobs.WAVE_SHARES[0] == 0.02 and jobs.WAVE_SHARES[-1] == 0.98
    for k, share in enumerate(jobs.WAVE_SHARES):
        assert rise[k] == pytest.approx((50 + 100 * share / top) * PS, rel=1e-6), share
    # the falling output is counted from the supply: share s when it passes (1 - s) of it, starting at 98.1%
    for k, share in enumerate(jobs.WAVE_SHARES):
        expected = (top - (1 - share)) / top * 100 + 50
        assert fall[k] == pytest.approx(expected * PS, rel=1e-6, abs=1e-4 * PS), share
    assert all(later > earlier for earlier, later in zip(rise, rise[1:]))


def test_a_share_the_output_does_not_reach_is_none():
    t, vin = edges(400 * PS, 1000 * PS, 100 * PS, 2000 * PS)
    _, vout = edges(450 * PS, 1050 * PS, 100 * PS, 2000 * PS, top=0.95)
    times = jobs.output_wave(t, vin, vout, VDD, True, True, measure.Thresholds(**THR), 0.0, 1000 * PS)
    reached = [share for share, x in zip(jobs.WAVE_SHARES, times) if x is not None]
    assert reached[-1] == 0.94 and times[reached.index(0.94) + 1:] == [None] * 2


def test_input_that_never_moves_is_a_tool_failure():
    t, _ = edges(400 * PS, 1000 * PS, 100 * PS, 2000 * PS)
    _, vout = edges(450 * PS, 1050 * PS, 100 * PS, 2000 * PS)
    with pytest.raises(MeasureError, match="stimulus did not take effect") as caught:
        jobs.arc_point(arc_spec("unused"), POINT, both(t, 0 * t, vout, 0 * t, 1000 * PS, 2000 * PS))
    assert not isinstance(caught.value, jobs.NoSwitch)


@pytest.mark.parametrize("top", [0.0, 0.6, 0.899])
def test_output_that_does_not_complete_its_edge_does_not_switch(top):
    # an output that stays put, one that crosses 50% but never 90%, one just short of 90%
    t, vin = edges(400 * PS, 1000 * PS, 100 * PS, 2000 * PS)
    _, vout = edges(450 * PS, 1050 * PS, 100 * PS, 2000 * PS, top=top)
    with pytest.raises(jobs.NoSwitch):
        jobs.arc_point(arc_spec("unused"), POINT, both(t, vin, vout, 0 * t, 1000 * PS, 2000 * PS))


@pytest.mark.parametrize("top, switches", [(1 - jobs.SETTLE + 1e-3, True), (1 - jobs.SETTLE - 1e-3, False)])
def test_settle_limit(top, switches):
    # the output rises to 98.1% of the supply (within SETTLE of its rail) or to 97.9% (not)
    t, vin = edges(400 * PS, 1000 * PS, 100 * PS, 2000 * PS)
    _, vout = edges(450 * PS, 1050 * PS, 100 * PS, 2000 * PS, top=top)
    if switches:
        assert jobs.arc_point(arc_spec("unused"), POINT, both(t, vin, vout, 0 * t, 1000 * PS, 2000 * PS))["rise"]
    else:
        with pytest.raises(jobs.NoSwitch, match="not within 2% of its rail"):
            jobs.arc_point(arc_spec("unused"), POINT, both(t, vin, vout, 0 * t, 1000 * PS, 2000 * PS))


# DC levels of a buffer near its floor: the output holds 2.8% of VDD low and 99.3% high
NEAR_FLOOR = {"0": {"Y": 0.028 * VDD}, "1": {"Y": 0.993 * VDD}}


def test_output_settles_to_its_own_dc_level():
    # the falling output ends at 2.8% of the supply, its DC level in state A=0: it switches; without
    # the DC levels the same edge is judged against the rail and is not within 2% of it
    t, vin = edges(400 * PS, 1000 * PS, 100 * PS, 2000 * PS)
    vout = on_grid(t, [(0, 0.028 * VDD), (450 * PS, 0.028 * VDD), (550 * PS, 0.993 * VDD), (1050 * PS, 0.993 * VDD),
                       (1150 * PS, 0.028 * VDD), (2000 * PS, 0.028 * VDD)])
    record = jobs.arc_point(arc_spec("unused", levels=NEAR_FLOOR), POINT, both(t, vin, vout, 0 * t, 1000 * PS, 2000 * PS))
    assert record["fall"]["delay"] > 0 and record["rise"]["delay"] > 0
    with pytest.raises(jobs.NoSwitch, match="not within 2% of its rail"):
        jobs.arc_point(arc_spec("unused"), POINT, both(t, vin, vout, 0 * t, 1000 * PS, 2000 * PS))


@pytest.mark.parametrize("bottom, switches", [(0.028 + jobs.SETTLE - 1e-3, True), (0.028 + jobs.SETTLE + 1e-3, False),
                                              (0.028 - jobs.SETTLE + 1e-3, True), (0.028 - jobs.SETTLE - 1e-3, False)])
def test_settle_limit_about_the_dc_level(bottom, switches):
    # the falling output ends just inside or just past 2% of VDD from its DC level of 2.8%, above and below it
    t, vin = edges(400 * PS, 1000 * PS, 100 * PS, 2000 * PS)
    vout = on_grid(t, [(0, 0), (450 * PS, 0), (550 * PS, 0.993 * VDD), (1050 * PS, 0.993 * VDD),
                       (1150 * PS, bottom * VDD), (2000 * PS, bottom * VDD)])
    job = arc_spec("unused", levels=NEAR_FLOOR)
    if switches:
        assert jobs.arc_point(job, POINT, both(t, vin, vout, 0 * t, 1000 * PS, 2000 * PS))["fall"]
    else:
        with pytest.raises(jobs.NoSwitch, match=r"not within 2% of its DC level in state 0 \(0.0196 V\)"):
            jobs.arc_point(job, POINT, both(t, vin, vout, 0 * t, 1000 * PS, 2000 * PS))


def test_output_that_stops_at_30_percent_does_not_switch():
    # with 40-80 slew thresholds a falling output that stops at 30% of VDD crosses both of them, and
    # its DC level is 2.8%: it never completes its edge
    thr = dict(THR, slew_lower_rise=0.4, slew_upper_rise=0.8, slew_lower_fall=0.4, slew_upper_fall=0.8)
    t, vin = edges(400 * PS, 1000 * PS, 100 * PS, 2000 * PS)
    vout = on_grid(t, [(0, 0), (450 * PS, 0), (550 * PS, 0.993 * VDD), (1050 * PS, 0.993 * VDD),
                       (1150 * PS, 0.3 * VDD), (2000 * PS, 0.3 * VDD)])
    with pytest.raises(jobs.NoSwitch, match="output fall: not within 2% of its DC level"):
        jobs.arc_point(arc_spec("unused", thr=thr, levels=NEAR_FLOOR), POINT, both(t, vin, vout, 0 * t, 1000 * PS, 2000 * PS))


def test_missing_dc_level_is_a_tool_failure():
    t, vin = edges(400 * PS, 1000 * PS, 100 * PS, 2000 * PS)
    _, vout = edges(450 * PS, 1050 * PS, 100 * PS, 2000 * PS)
    with pytest.raises(MeasureError, match="no DC level of Y in state 1") as caught:
        jobs.arc_point(arc_spec("unused", levels={"0": {"Y": 0.0}}), POINT, both(t, vin, vout, 0 * t, 1000 * PS, 2000 * PS))
    assert not isinstance(caught.value, jobs.NoSwitch)


def test_non_positive_slew_is_a_tool_failure():
    thr = dict(THR, slew_lower_rise=0.8, slew_upper_rise=0.4)
    t, vin = edges(400 * PS, 1000 * PS, 100 * PS, 2000 * PS)
    _, vout = edges(450 * PS, 1050 * PS, 100 * PS, 2000 * PS)
    with pytest.raises(MeasureError, match="non-positive") as caught:
        jobs.arc_point(arc_spec("unused", thr=thr), POINT, both(t, vin, vout, 0 * t, 1000 * PS, 2000 * PS))
    assert not isinstance(caught.value, jobs.NoSwitch)


# ---------------------------------------------------------------- the driver's measurement on arrays

T_FALL = 400 * PS


def ramp_and_pin(pin_breaks):
    t, vpin = wave(pin_breaks)
    vramp = on_grid(t, [(0, 0), (jobs.T0, 0), (jobs.T0 + drv.RAMP, VDD), (T_FALL, VDD),
                        (T_FALL + drv.RAMP, 0), (800 * PS, 0)])
    return t, vramp, vpin


GOOD_PIN = [(0, 0), (30 * PS, 0), (60 * PS, VDD), (T_FALL + 25 * PS, VDD), (T_FALL + 55 * PS, 0), (800 * PS, 0)]


def test_driver_shapes_of_a_clean_pin():
    t, vramp, vpin = ramp_and_pin(GOOD_PIN)
    shapes = jobs.driver_shapes(t, vramp, vpin, VDD, measure.Thresholds(**THR), T_FALL, 0.0, VDD)
    assert shapes["rise"]["slew"] == pytest.approx(24 * PS, rel=1e-6, abs=0)


def test_driver_edge_not_monotonic_is_a_tool_failure():
    # the pin steps from 55% to 75% at one instant: 60% and 70% are crossed at one time
    pin = [(0, 0), (30 * PS, 0), (45 * PS, 0.55 * VDD), (45 * PS, 0.75 * VDD), (60 * PS, VDD)] + GOOD_PIN[3:]
    t, vramp, vpin = ramp_and_pin(pin)
    with pytest.raises(MeasureError, match="not monotonic") as caught:
        jobs.driver_shapes(t, vramp, vpin, VDD, measure.Thresholds(**THR), T_FALL, 0.0, VDD)
    assert not isinstance(caught.value, jobs.NoSwitch)


def test_driver_pin_still_under_way_is_unfinished():
    # the pin has reached 98% of the supply when the window ends, short of the 99% that ends the shape,
    # and its DC levels lie at its rails: the window is too short, the pair still switches
    pin = [(0, 0), (30 * PS, 0), (60 * PS, 0.98 * VDD), (T_FALL + 25 * PS, 0.98 * VDD), (T_FALL + 55 * PS, 0),
           (800 * PS, 0)]
    t, vramp, vpin = ramp_and_pin(pin)
    with pytest.raises(jobs.EdgeUnfinished):
        jobs.driver_shapes(t, vramp, vpin, VDD, measure.Thresholds(**THR), T_FALL, 0.0, VDD)


@pytest.mark.parametrize("low, high, ok", [
    (0.0099 * VDD, 0.9901 * VDD, True),      # within 1% of both rails
    (0.0101 * VDD, VDD, False),              # the low level just past it
    (0.0, 0.9899 * VDD, False),              # the high level just past it
])
def test_driver_rails_limit(low, high, ok):
    if ok:
        jobs.driver_rails(low, high, VDD, 0.01)
    else:
        with pytest.raises(jobs.NoSwitch, match="DC level"):
            jobs.driver_rails(low, high, VDD, 0.01)


def test_driver_pin_whose_dc_level_is_off_its_rail_does_not_switch():
    # the same pin with its DC level at 98% of the supply: its edge never completes
    pin = [(0, 0), (30 * PS, 0), (60 * PS, 0.98 * VDD), (T_FALL + 25 * PS, 0.98 * VDD), (T_FALL + 55 * PS, 0),
           (800 * PS, 0)]
    t, vramp, vpin = ramp_and_pin(pin)
    with pytest.raises(jobs.NoSwitch, match="ramp high"):
        jobs.driver_shapes(t, vramp, vpin, VDD, measure.Thresholds(**THR), T_FALL, 0.0, 0.98 * VDD)


def test_driver_ramp_that_never_moves_is_a_tool_failure():
    t, _, vpin = ramp_and_pin(GOOD_PIN)
    with pytest.raises(MeasureError, match="stimulus did not take effect") as caught:
        jobs.driver_shapes(t, 0 * t, vpin, VDD, measure.Thresholds(**THR), T_FALL, 0.0, VDD)
    assert not isinstance(caught.value, jobs.NoSwitch)


# ---------------------------------------------------------------- pin capacitance's input settling

@pytest.mark.parametrize("top, ok", [(1 - jobs.INPUT_SETTLE + 1e-4, True), (1 - jobs.INPUT_SETTLE - 1e-4, False)])
def test_pincap_input_settle_limit(top, ok):
    # the input rises to within 0.09% of its rail, or stops 0.11% short of it: not a point to measure
    t, vin = edges(100 * PS, 500 * PS, 50 * PS, 1000 * PS, top=top)
    iin = np.where((t > 100 * PS) & (t < 150 * PS), -1e-6, 0.0) + np.where((t > 500 * PS) & (t < 550 * PS), 1e-6, 0.0)
    if ok:
        assert jobs.pincap_point(both(t, vin, iin, 500 * PS, 1000 * PS), VDD)["rise"] > 0
    else:
        with pytest.raises(MeasureError, match="not within 0.1% of its rail") as caught:
            jobs.pincap_point(both(t, vin, iin, 500 * PS, 1000 * PS), VDD)
        assert not isinstance(caught.value, jobs.NoSwitch)


def test_receiver_capacitance_against_the_hand_calculation():
    # rise over 100..150 ps: 1 uA up to its 50% point (125 ps), 3 uA after it. C1 = 25 aC / 0.35 V =
    # 71.43 aF; the slew ends at 90% (145 ps), so C2 = 60 aC / 0.28 V = 214.3 aF, while the whole swing
    # gives 100 aC / 0.7 V = 142.9 aF. The fall the other way round (3 uA first) with a 0.3 delay threshold
    # (35 ps in) and a 0.2 lower threshold (40 ps in): C1 = 85 aC / 0.49 V = 173.5 aF, C2 = 5 aC / 0.07 V.
    t, vin = edges(100 * PS, 500 * PS, 50 * PS, 1000 * PS)
    iin = (np.where((t > 100 * PS) & (t < 125 * PS), -1e-6, 0.0) + np.where((t >= 125 * PS) & (t < 150 * PS), -3e-6, 0.0)
           + np.where((t > 500 * PS) & (t < 525 * PS), 3e-6, 0.0) + np.where((t >= 525 * PS) & (t < 550 * PS), 1e-6, 0.0))
    thr = dict(THR, input_fall=0.3, slew_lower_fall=0.2)
    record = jobs.pincap_point(both(t, vin, iin, 500 * PS, 1000 * PS), VDD, thr)
    c1, c2 = record["receiver"]["rise"]
    assert c1 == pytest.approx(25e-18 / 0.35, rel=0.02)
    assert c2 == pytest.approx(60e-18 / 0.28, rel=0.02)
    assert record["rise"] == pytest.approx(100e-18 / 0.7, rel=0.02)
    c1, c2 = record["receiver"]["fall"]
    assert c1 == pytest.approx(85e-18 / 0.49, rel=0.02)
    assert c2 == pytest.approx(5e-18 / 0.07, rel=0.03)


@pytest.mark.parametrize("changed", [dict(input_rise=1.2), dict(slew_upper_rise=0.5), dict(slew_lower_fall=0.6)])
def test_receiver_capacitance_needs_its_thresholds_crossed_in_order(changed):
    t, vin = edges(100 * PS, 500 * PS, 50 * PS, 1000 * PS)
    iin = np.where((t > 100 * PS) & (t < 150 * PS), -1e-6, 0.0) + np.where((t > 500 * PS) & (t < 550 * PS), 1e-6, 0.0)
    with pytest.raises(MeasureError, match="crossing|not past the delay threshold"):
        jobs.pincap_point(both(t, vin, iin, 500 * PS, 1000 * PS), VDD, dict(THR, **changed))


# ---------------------------------------------------------------- the jobs, with a stand-in for ngspice

# a deck's input PWL (set by alter or on the driver's ramp), its transients and its point markers
PWL = re.compile(r"alter @v\w+\[pwl\] = \[ (?P<alter>[^\]]*) \]|VRAMP ramp 0 pwl\((?P<ramp>[^)]*)\)")
TRAN = re.compile(r"tran (?P<tstep>\S+) (?P<tstop>\S+) 0 (?P<tmax>\S+)\nwrdata (?P<wave>\S+) ")
MARK = re.compile(r'echo "point = \d+"')


def transients(text):
    """The deck's points, each the list of its transients: the input PWL then in force, tstep, tstop,
    tmax and the waveform file."""
    found = sorted([(m.start(), "pwl", m) for m in PWL.finditer(text)] + [(m.start(), "tran", m) for m in TRAN.finditer(text)]
                   + [(m.start(), "mark", m) for m in MARK.finditer(text)], key=lambda x: x[0])
    points, current, pwl = [], [], None
    for _, kind, m in found:
        if kind == "pwl":
            pwl = m["alter"] or m["ramp"]
        elif kind == "tran":
            current.append(dict(m.groupdict(), pwl=pwl))
        else:
            points.append(current)
            current = []
    return points


class Ngspice:
    """Stands in for spice.run: for each transient of each point of the deck it calls respond(stimulus
    breakpoints, tstop, call) and writes the columns it returns as the transient's waveform file; a
    string it returns instead is the point's ngspice error, and bytes are written as the file as they
    are. Each point prints `values`. calls holds, for each session, its transients in order."""

    def __init__(self, respond, values=None):
        self.respond, self.calls, self.values, self.texts = respond, [], values or {}, []

    def __call__(self, folder, text, npoints, name="deck"):
        deck = transients(text)
        assert len(deck) == npoints
        self.texts.append(text)
        self.calls.append([run for point in deck for run in point])
        points = []
        for runs in deck:
            errors = []
            for run in runs:
                numbers = [float(x) for x in run["pwl"].split()]
                stimulus = list(zip(numbers[::2], numbers[1::2]))
                columns = self.respond(stimulus, float(run["tstop"]), len(self.calls))
                if isinstance(columns, str):
                    errors.append(columns)
                    break
                path = folder / run["wave"]
                if isinstance(columns, bytes):
                    path.write_bytes(columns)
                else:
                    names = ["time"] + [f"v{n}" for n in range(1, len(columns))]
                    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="")
            points.append(spice.Point(errors=errors) if errors else spice.Point(values=dict(self.values)))
        return points, ""


def stretched(stimulus, tstop):
    """The stimulus held to tstop, sampled on a fine grid."""
    t, v = wave(stimulus + [(tstop, stimulus[-1][1])], samples=200)
    return t, v


def follower(shift=10 * PS, top=1.0, from_call=1):
    """An output that follows the input `shift` later (earlier if negative), up to top of the swing, from
    the given call on; flat before it."""
    def respond(stimulus, tstop, call):
        t, vin = stretched(stimulus, tstop)
        vout = top * np.interp(t - shift, t, vin) if call >= from_call else 0 * t
        return t, vin, vout, 0 * t
    return respond


@pytest.fixture
def fake_cell(monkeypatch):
    monkeypatch.setattr(jobs.kit, "cell_netlist", lambda flavour, cell, floor=None: "* no transistors\n")


def run_arc(monkeypatch, tmp_path, respond, **extra):
    fake = Ngspice(respond)
    monkeypatch.setattr(jobs.spice, "run", fake)
    return jobs.arc_job(arc_spec(tmp_path, **extra)), fake


NO_OP = "ngspice: Error: The operating point could not be simulated successfully."
# what the state deck's `print all` gives: the output and an internal node, a source's node, a branch current
# and a device's internal node, the last three not initial conditions
SOLUTION = {"y": VDD, "xdut.n_1": 0.35, "a": VDD, "vdd#branch": 1e-9, "n.xdut.nm0#di": 0.1}


# ngspice's transient relaxation, its last way to an operating point
RELAXED = "unparsed line: 'Note: Transient op started'"


def no_operating_point_when_falling(message=NO_OP):
    """A follower whose falling transient finds no operating point in the first session."""
    follow = follower()

    def respond(stimulus, tstop, call):
        if call == 1 and stimulus[0][1] == VDD:
            return message
        return follow(stimulus, tstop, call)
    return respond


@pytest.mark.parametrize("message", [NO_OP, RELAXED])
def test_point_without_operating_point_starts_each_edge_from_its_dc_solution(fake_cell, monkeypatch, tmp_path,
                                                                             message):
    fake = Ngspice(no_operating_point_when_falling(message), values=SOLUTION)
    monkeypatch.setattr(jobs.spice, "run", fake)
    (record,) = jobs.arc_job(arc_spec(tmp_path))
    assert "error" not in record, record
    assert record["rise"]["delay"] == pytest.approx(10 * PS, rel=1e-3, abs=0)
    assert record["fall"]["delay"] == pytest.approx(10 * PS, rel=1e-3, abs=0)
    # the arc session, the DC solution of A=0 and A=1, then a session an edge, each from its solution
    assert [len(c) for c in fake.calls] == [2, 0, 1, 1]
    state, rise, fall = fake.texts[1:]
    assert state.count("\nop\nprint all\n") == 2 and "alter va dc = 0.7" in state
    for text in (rise, fall):
        assert [line for line in text.splitlines() if line.startswith(".ic")] == [".ic v(xdut.n_1)=0.35", ".ic v(y)=0.7"]
    assert fake.calls[2][0]["pwl"].split()[1] == "0" and fake.calls[3][0]["pwl"].split()[1] == f"{VDD:g}"


def test_point_without_operating_point_whose_dc_solution_fails_is_a_tool_failure(fake_cell, monkeypatch, tmp_path):
    fake = Ngspice(no_operating_point_when_falling(), values={})
    monkeypatch.setattr(jobs.spice, "run", fake)
    (record,) = jobs.arc_job(arc_spec(tmp_path))
    assert "ngspice printed no node voltage" in record["error"] and "no_switch" not in record


def test_point_without_operating_point_twice_is_a_tool_failure(fake_cell, monkeypatch, tmp_path):
    # the edge's own session from its DC solution still finds none: the point fails, naming its start
    fake = Ngspice(lambda stimulus, tstop, call: NO_OP if stimulus[0][1] == VDD else follower()(stimulus, tstop, call),
                   values=SOLUTION)
    monkeypatch.setattr(jobs.spice, "run", fake)
    (record,) = jobs.arc_job(arc_spec(tmp_path))
    assert "input fall from its DC solution" in record["error"] and "operating point" in record["error"]


def test_pin_without_operating_point_starts_each_swing_from_its_dc_solution(fake_cell, monkeypatch, tmp_path):
    def respond(stimulus, tstop, call):
        if call == 1 and stimulus[0][1] == VDD:
            return NO_OP
        t, vin = stretched(stimulus, tstop)
        # the input source's current: 1 fC drawn over each swing, 1 uA for 1 ns across the edge
        start = stimulus[1][0]
        iin = np.where((t > start) & (t < start + 1e-9), -1e-6 if stimulus[0][1] == 0 else 1e-6, 0.0)
        return t, vin, 0 * t, iin
    fake = Ngspice(respond, values=SOLUTION)
    monkeypatch.setattr(jobs.spice, "run", fake)
    spec = {k: v for k, v in arc_spec(tmp_path).items() if k != "points"}
    record = jobs.pincap_job(dict(spec, point=dict(POINT, slew=1e-9)))
    assert "error" not in record, record
    assert record["rise"] == pytest.approx(1e-15 / VDD, rel=0.02) and record["fall"] == pytest.approx(1e-15 / VDD, rel=0.02)
    assert [len(c) for c in fake.calls] == [2, 0, 1, 1]
    assert all(".ic v(xdut.n_1)=0.35" in text for text in fake.texts[2:])


def test_arc_job_measures_a_follower(fake_cell, monkeypatch, tmp_path):
    records, fake = run_arc(monkeypatch, tmp_path, follower())
    assert "error" not in records[0], records
    assert records[0]["rise"]["delay"] == pytest.approx(10 * PS, rel=1e-3, abs=0)
    assert len(fake.calls) == 1


def test_arc_job_writes_a_negative_delay(fake_cell, monkeypatch, tmp_path):
    # A buffer that switches as its input passes 25..35% of the supply. The input's 0..100% takes
    # 25 ps (20 ps at 10-90%), so on the rise the output's 50% (input at 30%) comes at 7.5 ps, 5 ps
    # before the input's 50% at 12.5 ps; on the fall the input must come down to 30%, 5 ps after its 50%.
    def respond(stimulus, tstop, call):
        t, vin = stretched(stimulus, tstop)
        return t, vin, VDD * np.clip((vin / VDD - 0.25) / 0.1, 0, 1), 0 * t
    records, _ = run_arc(monkeypatch, tmp_path, respond)
    assert "error" not in records[0], records
    assert records[0]["rise"]["delay"] == pytest.approx(-5 * PS, rel=1e-3, abs=0)
    assert records[0]["fall"]["delay"] == pytest.approx(5 * PS, rel=1e-3, abs=0)


def test_arc_job_output_that_never_switches_sets_no_switch_after_the_counted_doublings(fake_cell, monkeypatch,
                                                                                      tmp_path):
    records, fake = run_arc(monkeypatch, tmp_path, follower(from_call=99))
    assert records[0].get("no_switch") is True, records
    assert len(fake.calls) == jobs.HOLD_DOUBLINGS + 1
    assert f"after {jobs.HOLD_DOUBLINGS} doublings of the window" in records[0]["error"]
    assert records[0]["error"].startswith("SWBUF_SYNTH A->Y point 0 R TT 0.7 V (no side inputs, slew 20 ps, load 1 fF)")
    stops = [float(c[0]["tstop"]) for c in fake.calls]
    assert all(b > a for a, b in zip(stops, stops[1:]))


@pytest.mark.parametrize("calls, ok", [(jobs.HOLD_DOUBLINGS + 1, True), (jobs.HOLD_DOUBLINGS + 2, False)])
def test_hold_doublings_limit(fake_cell, monkeypatch, tmp_path, calls, ok):
    # an output that switches once the window has been doubled HOLD_DOUBLINGS times, or once more
    records, fake = run_arc(monkeypatch, tmp_path, follower(from_call=calls))
    assert len(fake.calls) == min(calls, jobs.HOLD_DOUBLINGS + 1)
    assert ("error" not in records[0]) == ok, records
    assert records[0].get("no_switch", False) == (not ok)


def test_arc_job_input_that_never_moves_fails_without_a_floor(fake_cell, monkeypatch, tmp_path):
    def respond(stimulus, tstop, call):
        t, _ = stretched(stimulus, tstop)
        return t, 0 * t, 0 * t, 0 * t
    records, fake = run_arc(monkeypatch, tmp_path, respond)
    assert "stimulus did not take effect" in records[0]["error"]
    assert "no_switch" not in records[0]
    assert len(fake.calls) == 1


TIMESTEP = 'ngspice: doAnalyses: TRAN:  Timestep too small; time = 5e-12, timestep = 1.25e-25: trouble with node "y"'


@pytest.mark.parametrize("calls, ok", [(jobs.STEP_QUARTERINGS + 1, True), (jobs.STEP_QUARTERINGS + 2, False)])
def test_step_quarterings_limit(fake_cell, monkeypatch, tmp_path, calls, ok):
    # ngspice solves the point once its largest step is quartered STEP_QUARTERINGS times, or once more
    solved = follower()

    def respond(stimulus, tstop, call):
        return solved(stimulus, tstop, call) if call >= calls else TIMESTEP
    records, fake = run_arc(monkeypatch, tmp_path, respond)
    assert len(fake.calls) == min(calls, jobs.STEP_QUARTERINGS + 1)
    steps = [float(c[0]["tmax"]) for c in fake.calls]
    assert steps == pytest.approx([steps[0] / 4 ** n for n in range(len(steps))], rel=1e-3, abs=0)
    assert ("error" not in records[0]) == ok, records
    assert "no_switch" not in records[0]
    if not ok:
        assert f"{jobs.STEP_QUARTERINGS} quarterings of the largest step" in records[0]["error"]


@pytest.mark.parametrize("content", [b"time v(a) v(y) vdd#branch\n1e-12 0.0 garbled\n",
                                     b"time v(a) v(y) vdd#branch\n\x00\xff\x00 1 2 3\n",
                                     b"time v(a) v(y) vdd#branch\n1e-12 0.0 0.0\n2e-12 0.0 0.0\n"],
                         ids=["text", "binary", "a-column-short"])
def test_garbled_waveform_file_fails_the_point_naming_the_file(fake_cell, monkeypatch, tmp_path, content):
    records, fake = run_arc(monkeypatch, tmp_path, lambda stimulus, tstop, call: content)
    assert "p0r.dat" in records[0]["error"], records
    assert "no_switch" not in records[0]
    # a file that did not parse is not kept in the cache: the same job runs ngspice again
    jobs.arc_job(arc_spec(tmp_path))
    assert len(fake.calls) == 2


@pytest.mark.parametrize("short, ok", [(0.5e-6, True), (2e-6, False)])
def test_transient_stopped_short_limit(tmp_path, short, ok):
    # a waveform that ends 0.5 ppm or 2 ppm before tstop (the check allows 1 ppm)
    tstop = 1e-9
    np.savetxt(tmp_path / "w.dat", [[0, 0], [tstop * (1 - short), 1]], header="time v(y)", comments="")
    if ok:
        assert jobs._wave(tmp_path, "w.dat", 2, tstop)[-1, 0] == tstop
    else:
        with pytest.raises(MeasureError, match="transient stopped at"):
            jobs._wave(tmp_path, "w.dat", 2, tstop)


def test_missing_waveform_file_is_a_tool_failure(tmp_path):
    with pytest.raises(jobs.WaveFileError, match="nothing.dat"):
        jobs._wave(tmp_path, "nothing.dat", 2)


# ---------------------------------------------------------------- the driver job, with the stand-in

def driver_spec(build):
    return dict(build=str(build), flavour="R", corner="TT", vdd=VDD, temp=25, thr=THR)


def pin_behind(stimulus, tstop, top=1.0, step=False):
    """The ramp 20 ps later with a 30 ps edge, up to top of the swing; with step, the rising edge jumps
    from 55% to 75% of the supply at one instant."""
    (t_rise, _), (t_fall, _) = stimulus[1], stimulus[3]
    rise = [(t_rise + 20 * PS, 0), (t_rise + 50 * PS, top * VDD)]
    if step:
        rise = [(t_rise + 20 * PS, 0), (t_rise + 35 * PS, 0.55 * VDD), (t_rise + 35 * PS, 0.75 * VDD),
                (t_rise + 50 * PS, VDD)]
    high = rise[-1][1]
    # the ramp's own breakpoints are samples of the pin too, so that the ramp is exact on its grid
    t, vpin = wave([(0, 0), (t_rise, 0), (t_rise + drv.RAMP, 0)] + rise
                   + [(t_fall, high), (t_fall + drv.RAMP, high), (t_fall + 20 * PS, high), (t_fall + 50 * PS, 0),
                      (tstop, 0)])
    return t, on_grid(t, stimulus + [(tstop, 0)]), vpin


def run_driver(monkeypatch, tmp_path, respond):
    fake = Ngspice(respond, values={"pin_low": 0.0, "pin_high": VDD})
    monkeypatch.setattr(jobs.spice, "run", fake)
    return jobs.driver_job(driver_spec(tmp_path)), fake


def test_driver_job_shapes(monkeypatch, tmp_path):
    record, fake = run_driver(monkeypatch, tmp_path, lambda stimulus, tstop, call: pin_behind(stimulus, tstop))
    assert "error" not in record, record
    assert record["rise"]["slew"] == pytest.approx(24 * PS, rel=1e-3, abs=0)


def test_driver_job_not_monotonic_is_a_tool_failure(monkeypatch, tmp_path):
    record, fake = run_driver(monkeypatch, tmp_path,
                              lambda stimulus, tstop, call: pin_behind(stimulus, tstop, step=True))
    assert "driver edge is not monotonic" in record["error"]
    assert "no_switch" not in record
    assert len(fake.calls) == 1


@pytest.mark.parametrize("calls, ok", [(drv.MAX_DOUBLINGS + 1, True), (drv.MAX_DOUBLINGS + 2, False)])
def test_driver_max_doublings_limit(monkeypatch, tmp_path, calls, ok):
    # a pin at its rails in DC that completes its edges once the window has been doubled MAX_DOUBLINGS
    # times, or once more: a count that runs out is a tool failure, never a pin that does not switch
    def respond(stimulus, tstop, call):
        return pin_behind(stimulus, tstop, top=1.0 if call >= calls else 0.9)
    record, fake = run_driver(monkeypatch, tmp_path, respond)
    assert len(fake.calls) == min(calls, drv.MAX_DOUBLINGS + 1)
    holds = [float(c[0]["tstop"]) for c in fake.calls]
    assert all(b > 1.9 * a for a, b in zip(holds, holds[1:]))
    assert ("error" not in record) == ok, record
    assert "no_switch" not in record and "unfinished" not in record
    if not ok:
        assert f"after {drv.MAX_DOUBLINGS} doublings of the window; a tool failure" in record["error"]
        assert record["error"].startswith(f"driver {kit.full_name('INVx1', 'R')} TT 0.7 V")


def test_driver_job_dc_level_off_its_rail_does_not_switch_at_once(monkeypatch, tmp_path):
    fake = Ngspice(lambda stimulus, tstop, call: pin_behind(stimulus, tstop, top=0.9),
                   values={"pin_low": 0.0, "pin_high": 0.9 * VDD})
    monkeypatch.setattr(jobs.spice, "run", fake)
    record = jobs.driver_job(driver_spec(tmp_path))
    assert record.get("no_switch") is True, record
    assert len(fake.calls) == 1


def test_driver_job_without_its_dc_levels_is_a_tool_failure(monkeypatch, tmp_path):
    fake = Ngspice(lambda stimulus, tstop, call: pin_behind(stimulus, tstop), values={"pin_low": 0.0})
    monkeypatch.setattr(jobs.spice, "run", fake)
    record = jobs.driver_job(driver_spec(tmp_path))
    assert "ngspice printed no 'pin_high'" in record["error"]
    assert "no_switch" not in record and "unfinished" not in record
    assert len(fake.calls) == 1


def test_driver_job_transient_stopped_short_is_a_tool_failure(monkeypatch, tmp_path):
    def respond(stimulus, tstop, call):
        t, vramp, vpin = pin_behind(stimulus, tstop)
        keep = t < 0.9 * tstop
        return t[keep], vramp[keep], vpin[keep]
    record, fake = run_driver(monkeypatch, tmp_path, respond)
    assert "transient stopped at" in record["error"]
    assert "no_switch" not in record
    assert len(fake.calls) == 1


# ---------------------------------------------------------------- the literal inverter pair, with the stand-in

def pin_behind_one_edge(stimulus, tstop):
    """The ramp's one edge, the pin following it 20 ps later with a 30 ps edge (as pin_behind)."""
    (_, start), (t_edge, _), (_, end) = stimulus[0], stimulus[1], stimulus[2]
    t, vramp = stretched(stimulus, tstop)
    return t, vramp, on_grid(t, [(0, start), (t_edge + 20 * PS, start), (t_edge + 50 * PS, end), (tstop, end)])


def literal_response(switches=True, pin_moves=True):
    """The pin 20 ps behind the ramp (as pin_behind), the output following the pin 10 ps later."""
    def respond(stimulus, tstop, call):
        t, _, vpin = pin_behind_one_edge(stimulus, tstop)
        if not pin_moves:
            vpin = 0 * t
        vout = np.interp(t - 10 * PS, t, vpin) if switches else 0 * t
        return t, vpin, vout, 0 * t
    return respond


def run_literal(monkeypatch, tmp_path, respond):
    fake = Ngspice(respond)
    monkeypatch.setattr(jobs.spice, "run", fake)
    spec = {k: v for k, v in arc_spec(tmp_path).items() if k != "points"}
    return jobs.literal_job(dict(spec, point=POINT)), fake


def test_literal_job_measures_the_pin_and_the_delay(fake_cell, monkeypatch, tmp_path):
    record, fake = run_literal(monkeypatch, tmp_path, literal_response())
    assert "error" not in record, record
    assert record["rise"]["delay"] == pytest.approx(10 * PS, rel=1e-3, abs=0)
    assert record["rise"]["in_slew"] == pytest.approx(24 * PS, rel=1e-3, abs=0)


def test_literal_job_output_that_never_switches_after_the_counted_doublings(fake_cell, monkeypatch, tmp_path):
    record, fake = run_literal(monkeypatch, tmp_path, literal_response(switches=False))
    assert record.get("no_switch") is True, record
    assert len(fake.calls) == jobs.HOLD_DOUBLINGS + 1
    assert f"after {jobs.HOLD_DOUBLINGS} doublings of the window" in record["error"]


def test_literal_job_pin_that_never_moves_is_a_tool_failure(fake_cell, monkeypatch, tmp_path):
    record, fake = run_literal(monkeypatch, tmp_path, literal_response(pin_moves=False))
    assert "no_switch" not in record and "error" in record, record
    assert len(fake.calls) == 1
