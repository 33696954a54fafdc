"""Nets rebuilt as ngspice decks: a one-resistor net against its Elmore delay, the resistive tree against
its lumped capacitance, the measurement and its counted retries with a stand-in for ngspice, and the
inputs that must fail naming the net."""
import re
import stat
from pathlib import Path

import numpy as np
import pytest

from tracepi import jobs, measure, spice
from tracepi.rc import netsim, spef

CASES = Path(__file__).parent / "cases"
PS, FF = 1e-12, 1e-15
INV = "INVx1_ASAP7_75t_R"
BUF = "BUFx2_ASAP7_75t_R"
NAND = "NAND2xp33_ASAP7_75t_R"
REAL_RUN = spice.run


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    """One build folder for the module, so that the driver waveform runs once a threshold set."""
    return tmp_path_factory.mktemp("netsim")


def inverter(**extra):
    return netsim.Driver(**dict(dict(cell=INV, pin="A", out="Y", side={}, timing_sense="negative_unate"), **extra))


def simulate(net, build, driver=None, receivers=None, **options):
    receivers = {s: None for s in net.sinks} if receivers is None else receivers
    return netsim.simulate_net(net, driver or inverter(), receivers,
                               **dict(dict(flavour="R", corner="TT", vdd=0.7, slew=40 * PS, build=build), **options))


# ---------------------------------------------------------------- ngspice on the kit's cells

def test_one_resistor_sink_lags_the_driver_pin_by_its_elmore_delay(build):
    # The sink obeys R C v_s' + v_s = v_pin, so v_s(t) = v_pin(t - R C) - (R C)^2 v_pin''(t) / 2 + ...:
    # where the pin's edge is a ramp the sink crosses each level R C after it, and so does it at the
    # half-swing point of any slow, symmetric edge, which is its inflection (v_pin'' = 0). 40 fF at the
    # pin makes the INVx1's output a current charging a capacitor: an edge of about 400 ps, 40 times
    # R C = 5 kohm x 2 fF = 10 ps, under a 320 ps input.
    R, C = 5e3, 2 * FF
    net = spef.Net("n_one", "d:Y", ["s:A"], {"d:Y": 40 * FF, "s:A": C}, [("d:Y", "s:A", R)])
    result = simulate(net, build, slew=320 * PS)
    for edge in ("rise", "fall"):
        pin, sink = result[edge]["d:Y"], result[edge]["s:A"]
        assert sink["delay"] - pin["delay"] == pytest.approx(R * C, rel=0.01, abs=0), edge
        # a ramp through R C keeps its slew
        assert sink["transition"] == pytest.approx(pin["transition"], rel=0.01, abs=0), edge
    # a rerun is read from the cache
    again = simulate(net, build, slew=320 * PS)
    assert (again["cached"], result["cached"]) == (True, False)
    assert {e: again[e] for e in ("rise", "fall")} == {e: result[e] for e in ("rise", "fall")}


def test_resistive_tree_moves_the_driver_delay_when_lumped(build):
    # tests/cases/resistive_tree.spef: at TT 0.70 V, C_total on the driver pin in place of the tree
    # slows the driver pin by more than 5% or 2 ps on both edges
    net = spef.read_spef(CASES / "resistive_tree.spef").nets["n_tree"]
    receivers = {s: netsim.Receiver(INV, "A", {}) for s in net.sinks}
    tree = simulate(net, build, receivers=receivers)
    lumped = simulate(net, build, receivers=receivers, lumped=True)
    assert net.sinks == ["u_r1:A", "u_r2:A", "u_r3:A"]
    for edge in ("rise", "fall"):
        near, far = tree[edge]["u_drv:Y"]["delay"], lumped[edge]["u_drv:Y"]["delay"]
        assert far - near > max(0.05 * near, 2 * PS), edge
        # the sinks lie 10, 15 and 20 um past the branch
        delays = [tree[edge][s]["delay"] for s in net.sinks]
        assert near < delays[0] < delays[1] < delays[2], edge
        assert all(lumped[edge][s] == lumped[edge]["u_drv:Y"] for s in net.sinks)


# ---------------------------------------------------------------- a stand-in for ngspice

def stand_in(monkeypatch, respond):
    """Replace ngspice on net sessions: respond(call, text) gives each SPEF node's lag behind the input
    (s; None: the node stays at 0 V) or a list of errors. Other sessions (the driver) run ngspice."""
    calls = []

    def run(folder, text, npoints, name="deck"):
        if not name.startswith("net"):
            return REAL_RUN(folder, text, npoints, name)
        calls.append(text)
        answer = respond(len(calls), text)
        if isinstance(answer, list):
            return [spice.Point(errors=answer)], ""
        stimuli = [re.search(r"^VIN in 0 pwl\((.*)\)$", text, re.M).group(1),
                   re.search(r"^alter @vin\[pwl\] = \[ (.*) \]$", text, re.M).group(1)]
        tstop = float(re.search(r"^tran \S+ (\S+) 0 \S+$", text, re.M).group(1))
        names = dict(re.findall(r"^\* (t\d+): (\S+)$", text, re.M))
        files = re.findall(r"^wrdata (\S+) (.*)$", text, re.M)
        assert [f for f, _ in files] == ["net_r.dat", "net_f.dat"]
        for (wave, vectors), stimulus in zip(files, stimuli):
            pwl = [float(x) for x in stimulus.split()]
            vectors = vectors.split()
            lags = [0.0 if vector == "v(in)" else answer[names[vector[2:-1]]] for vector in vectors]
            # every corner of every delayed copy is a sample, so that a crossing interpolates exactly
            corners = np.array(pwl[0::2])
            t = np.unique(np.concatenate([np.linspace(0, tstop, 2001)]
                                         + [corners + lag for lag in lags if lag is not None]))
            t = t[t <= tstop]
            columns = [t]
            for lag in lags:
                columns.append(0 * t if lag is None else np.interp(t - lag, pwl[0::2], pwl[1::2]))
            np.savetxt(Path(folder) / wave, np.column_stack(columns), header=" ".join(["time"] + vectors),
                       comments="")
        return spice.parse_output("point = 0\n", npoints), ""
    monkeypatch.setattr(spice, "run", run)
    return calls


def two_sinks(name="n_two"):
    return spef.Net(name, "d:Y", ["s1:A", "s2:A"], {"s1:A": 1 * FF, "s2:A": 1 * FF},
                    [("d:Y", "b", 100.0), ("b", "s1:A", 100.0), ("b", "s2:A", 100.0)])


@pytest.mark.parametrize("lags", [(3, 7, 11), (3, 11, 7)])
@pytest.mark.parametrize("slew_pct", [None, (40, 80)])
def test_each_node_is_measured_on_its_own_wave(monkeypatch, build, lags, slew_pct):
    # each node is the input delayed by its own lag: its delay is that lag and its slew the input's
    lag = dict(zip(["d:Y", "s1:A", "s2:A"], [x * PS for x in lags]))
    stand_in(monkeypatch, lambda call, text: lag)
    thr = measure.Thresholds.from_header(netsim.kit_cell("R", "TT", BUF).header)
    thr = thr.with_slew(*slew_pct) if slew_pct else thr
    net = two_sinks(f"n_two_{lags[1]}_{bool(slew_pct)}")
    result = simulate(net, build, driver=netsim.Driver(BUF, "A", "Y", {}, "positive_unate"), thr=thr)
    for edge in ("rise", "fall"):
        for node, x in lag.items():
            assert result[edge][node]["delay"] == pytest.approx(x, rel=1e-6, abs=0), (edge, node)
            assert result[edge][node]["transition"] == pytest.approx(40 * PS, rel=1e-4, abs=0), (edge, node)


@pytest.mark.parametrize("settles_at, ok", [(jobs.HOLD_DOUBLINGS + 1, True), (jobs.HOLD_DOUBLINGS + 2, False)])
def test_window_doubling_limit(monkeypatch, build, settles_at, ok):
    # the far sink stays at 0 V until the call after HOLD_DOUBLINGS doublings, or one call later
    calls = stand_in(monkeypatch, lambda call, text: {"d:Y": 3 * PS, "s1:A": 5 * PS,
                                                      "s2:A": 7 * PS if call >= settles_at else None})
    net = two_sinks(f"n_hold_{settles_at}")
    driver = netsim.Driver(BUF, "A", "Y", {}, "positive_unate")
    if ok:
        assert simulate(net, build, driver=driver)["rise"]["s2:A"]["delay"] == pytest.approx(7 * PS, rel=1e-3)
    else:
        with pytest.raises(netsim.NetSimError, match=rf"^net {net.name} .*input rise, output rise at node s2:A: .*"
                           rf"after {jobs.HOLD_DOUBLINGS} doublings of the window"):
            simulate(net, build, driver=driver)
    assert len(calls) == jobs.HOLD_DOUBLINGS + 1
    stops = [float(re.search(r"^tran \S+ (\S+) ", text, re.M).group(1)) for text in calls]
    assert all(b > a for a, b in zip(stops, stops[1:]))


@pytest.mark.parametrize("converges_at, ok", [(jobs.STEP_QUARTERINGS + 1, True), (jobs.STEP_QUARTERINGS + 2, False)])
def test_step_quartering_limit(monkeypatch, build, converges_at, ok):
    refused = ["ngspice: doAnalyses: TRAN:  Timestep too small; time = 1e-11, timestep = 1e-25: trouble with node"]
    lag = {"d:Y": 3 * PS, "s1:A": 5 * PS, "s2:A": 7 * PS}
    calls = stand_in(monkeypatch, lambda call, text: lag if call >= converges_at else refused)
    net = two_sinks(f"n_step_{converges_at}")
    driver = netsim.Driver(BUF, "A", "Y", {}, "positive_unate")
    if ok:
        simulate(net, build, driver=driver)
    else:
        with pytest.raises(netsim.NetSimError, match=rf"^net {net.name} .*Timestep too small.*"
                           rf"{jobs.STEP_QUARTERINGS} quarterings of the largest step"):
            simulate(net, build, driver=driver)
    assert len(calls) == jobs.STEP_QUARTERINGS + 1
    steps = [float(re.search(r"^tran \S+ \S+ 0 (\S+)$", text, re.M).group(1)) for text in calls]
    assert steps == pytest.approx([steps[0] / 4 ** k for k in range(len(steps))], rel=1e-3)


def test_ngspice_failure_names_the_net(monkeypatch, build, tmp_path):
    simulate(two_sinks(), build)        # the driver waveform, from ngspice, into the cache
    fake = tmp_path / "ngspice"
    fake.write_text('#!/bin/sh\n[ "$1" = -v ] && { echo "** ngspice-45 : stand-in"; exit 0; }\n'
                    'echo "Error: unknown subckt: xdrv"\nexit 1\n')
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setattr(spice, "ngspice_exe", lambda: str(fake))
    net = two_sinks("n_refused")
    with pytest.raises(netsim.NetSimError, match=r"^net n_refused .*ngspice: Error: unknown subckt"):
        simulate(net, build)


# ---------------------------------------------------------------- inputs that must fail

@pytest.mark.parametrize("where", ["driver", "receiver"])
def test_missing_kit_cell_names_the_net(build, where):
    net = two_sinks()
    driver = inverter(cell="NOPEx1_ASAP7_75t_R") if where == "driver" else inverter()
    receivers = {"s1:A": netsim.Receiver("NOPEx1_ASAP7_75t_R" if where == "receiver" else INV, "A", {}),
                 "s2:A": None}
    with pytest.raises(netsim.NetSimError, match=r"^net n_two: cell NOPEx1_ASAP7_75t_R: "):
        simulate(net, build, driver=driver, receivers=receivers)


def test_node_not_in_the_tree_names_the_net(build):
    net = spef.Net("n_cut", "d:Y", ["s1:A", "s2:A"], {"s1:A": 1 * FF}, [("d:Y", "s1:A", 100.0)])
    with pytest.raises(spef.RcError, match=r"net n_cut: sink s2:A is not connected to the driver d:Y"):
        simulate(net, build)


@pytest.mark.parametrize("receivers, says", [
    ({"s1:A": None}, "no receiver given for sink s2:A"),
    ({"s1:A": None, "s2:A": None, "b": None}, "a receiver is given on node b, which is not a sink"),
])
def test_receivers_must_match_the_sinks(build, receivers, says):
    with pytest.raises(netsim.NetSimError, match=rf"^net n_two: {says}"):
        simulate(two_sinks(), build, receivers=receivers)


@pytest.mark.parametrize("driver, receiver, says", [
    (inverter(side={"B": 1}), None, "side inputs {'B': 1} of INVx1_ASAP7_75t_R must set each of no other input"),
    (inverter(cell=NAND, side={}), None, "side inputs {} of NAND2xp33_ASAP7_75t_R must set each of B to 0 or 1"),
    (inverter(cell=NAND, side={"B": 2}), None, "must set each of B to 0 or 1"),
    (inverter(out="A"), None, "A is not an output of the cell"),
    (inverter(pin="Y"), None, "Y is not an input of INVx1_ASAP7_75t_R"),
    (inverter(timing_sense="non_unate"), None, "timing_sense 'non_unate' is neither"),
    (inverter(), netsim.Receiver(NAND, "A", {}), "receiver NAND2xp33_ASAP7_75t_R on sink s1:A: side inputs"),
    (inverter(), netsim.Receiver(INV, "A", {}, {"Z": 1 * FF}), "load on Z, which is not an output"),
])
def test_garbled_cells_name_the_net(build, driver, receiver, says):
    with pytest.raises(netsim.NetSimError, match=r"^net n_two: .*" + re.escape(says)):
        simulate(two_sinks(), build, driver=driver, receivers={"s1:A": receiver, "s2:A": None})
