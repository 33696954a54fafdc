"""Paths rebuilt as ngspice decks: a two-stage path of kit cells measured against its own waveforms with
thresholds that differ by edge, one stage's energy against its load, EDP and its normalisation by hand,
the settling check, and the inputs that must fail naming what is wrong."""
import re
from pathlib import Path

import numpy as np
import pytest

from tracepi import kit, measure, spice
from tracepi.liberty import header as hdr
from tracepi.paths import pathsim, sensitise, timing
from tracepi.paths.mapping import PathsError
from tracepi.rc import spef

CASES = Path(__file__).parent / "cases"
NETLIST = CASES / "path_two_stage.v"
SPEF = CASES / "path_two_stage.spef"
LIBRARY = CASES / "mapping_cells.lib"
PS, FF, FJ = 1e-12, 1e-15, 1e-15
REAL_RUN = spice.run
EDGES = {"^": "rise", "v": "fall"}

# Every threshold differs from the others, so that a threshold of the wrong edge or the wrong end of an
# arc moves a crossing by picoseconds.
THR = measure.Thresholds(input_rise=0.35, input_fall=0.6, output_rise=0.55, output_fall=0.4, slew_lower_rise=0.2,
                         slew_upper_rise=0.8, slew_lower_fall=0.1, slew_upper_fall=0.9, derate=1.0)
STEPS = [pathsim.Step(0.7, 40 * PS, THR, 60 * PS), pathsim.Step(0.55, 57.201 * PS, THR, 100 * PS)]
FALLING = ("a v", "u1/A v", "u1/Y ^", "u2/A ^", "u2/Y v", "y v")
RISING = ("a ^", "u1/A ^", "u1/Y v", "u2/A v", "u2/Y ^", "y ^")


def timed(*pins: str) -> timing.TimedPath:
    """A timed path through `pins`, each written `pin ^` or `pin v` as in OpenSTA's report, 30 ps slews."""
    listed = [(pin.split()[0], EDGES[pin.split()[1]], 0.0, 30.0) for pin in pins]
    return timing.TimedPath(listed[0][0], listed[-1][0], 0.0, 0.0, listed)


@pytest.fixture(scope="module")
def design():
    return sensitise.load(NETLIST, LIBRARY)


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    """One build folder for the module, so that the driver waveform runs once a supply."""
    return tmp_path_factory.mktemp("pathsim")


def first_pair(design, pins):
    return sensitise.sensitise(design, timed(*pins)).pairs(1)[0]


def simulate(design, build, pins=FALLING, spef_path=SPEF, pair=None, steps=STEPS, **options):
    pair = pair or first_pair(design, pins)
    return pathsim.simulate_path(design, spef_path, timed(*pins), pair, steps,
                                 **dict(dict(flavour="R", corner="TT", temp=25.0, build=build), **options))


@pytest.fixture(scope="module")
def falling(design, build):
    """The path whose input falls, simulated at both steps in one session, with the waveforms that each
    step was measured on."""
    waves = []
    real = pathsim.measure_step

    def keep(t, columns, deck, route, step, tm):
        waves.append((t, columns, deck, step, tm))
        return real(t, columns, deck, route, step, tm)
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(pathsim, "measure_step", keep)
        results = simulate(design, build)
    return results, waves


@pytest.fixture(scope="module")
def rising(design, build):
    return simulate(design, build, RISING)


def crossing(t, v, level, rising, after):
    """The first crossing of `level` after `after`, by linear interpolation between samples."""
    for i in range(len(t) - 1):
        if t[i + 1] <= after:
            continue
        if (v[i] < level <= v[i + 1]) if rising else (v[i] > level >= v[i + 1]):
            return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    return None


# ---------------------------------------------------------------- ngspice on the kit's cells

def test_path_delay_runs_from_the_launch_threshold_to_the_endpoint_threshold(falling):
    # a falls: from a's crossing of input_threshold_pct_fall to y's crossing of output_threshold_pct_fall
    results, waves = falling
    for result, (t, columns, deck, step, tm) in zip(results, waves):
        vdd = step.vdd
        v_a, v_y = columns[f"v({deck.pins['a']})"], columns[f"v({deck.pins['y']})"]
        start = crossing(t, v_a, THR.input_fall * vdd, False, tm["launch"])
        end = crossing(t, v_y, THR.output_fall * vdd, False, start)
        assert result.delay == pytest.approx(end - start, rel=0, abs=1e-3 * PS), vdd

        # a threshold of the other edge, or of the other end of the path, moves the delay by picoseconds
        assert abs(crossing(t, v_a, THR.input_rise * vdd, False, tm["launch"]) - start) > 1 * PS
        assert abs(crossing(t, v_y, THR.output_rise * vdd, False, start) - end) > 1 * PS
        assert abs(crossing(t, v_a, THR.output_fall * vdd, False, tm["launch"]) - start) > 1 * PS
        # y makes no rising edge after the launch
        assert crossing(t, v_y, THR.output_rise * vdd, True, tm["launch"]) is None

        # the endpoint's slew by the falling thresholds, 90% to 10%
        slew = (crossing(t, v_y, THR.slew_lower_fall * vdd, False, start)
                - crossing(t, v_y, THR.slew_upper_fall * vdd, False, start))
        assert result.slew == pytest.approx(slew, rel=0, abs=1e-3 * PS)
        assert result.arrivals["y"] == result.delay


def test_each_stage_runs_from_its_input_pin_to_its_output_pin_by_their_edges(falling):
    results, waves = falling
    for result, (t, columns, deck, step, tm) in zip(results, waves):
        vdd = step.vdd
        pin = {name: columns[f"v({deck.pins[name]})"] for name in ("u1/A", "u1/Y", "u2/A", "u2/Y")}
        u1_in = crossing(t, pin["u1/A"], THR.input_fall * vdd, False, tm["launch"])
        u1_out = crossing(t, pin["u1/Y"], THR.output_rise * vdd, True, u1_in)
        u2_in = crossing(t, pin["u2/A"], THR.input_rise * vdd, True, tm["launch"])
        u2_out = crossing(t, pin["u2/Y"], THR.output_fall * vdd, False, u2_in)
        first, second = result.stages
        assert (first.instance, first.from_edge, first.to_edge) == ("u1", "fall", "rise")
        assert (second.instance, second.from_edge, second.to_edge) == ("u2", "rise", "fall")
        assert first.delay == pytest.approx(u1_out - u1_in, rel=0, abs=1e-3 * PS), vdd
        assert second.delay == pytest.approx(u2_out - u2_in, rel=0, abs=1e-3 * PS), vdd

        # u1's output rises: 20% to 80%
        slew = (crossing(t, pin["u1/Y"], THR.slew_upper_rise * vdd, True, u1_in)
                - crossing(t, pin["u1/Y"], THR.slew_lower_rise * vdd, True, u1_in))
        assert first.slew == pytest.approx(slew, rel=0, abs=1e-3 * PS)

    # one session ran both steps, and the lower supply is the slower
    assert results[1].delay > 1.5 * results[0].delay
    assert results[0].ngspice_s == results[1].ngspice_s and not results[0].cached


def kit_rise_capacitance(cell, pin):
    group = hdr._cell_group(hdr.find_kit_lib(kit.lib_dir(), "R", "TT", cell), cell)
    return float(next(p for p in group.subgroups("pin") if p.args == [pin]).simple("rise_capacitance")) * FF


def test_stage_energy_is_its_load_charged_from_its_own_supply(falling, rising):
    # u1 drives n1 up: 6 fF of wire in the SPEF and the inputs of u2 (NAND2 A) and u3 (INVx1 A), whose
    # rise_capacitance is the kit's at 0.70 V. Its supply delivers C V^2 to them; its own output node
    # (of the order of its input capacitance, 9% of the load) and its short-circuit current come on top,
    # the latter small where V - 2 Vt is near 0.2 V. Half or twice that energy, or another supply's,
    # falls outside 0 to 15% above C V^2.
    result, vdd = falling[0][0], 0.7
    wire = sum(spef.read_spef(SPEF).nets["n1"].caps.values())
    pins = [kit_rise_capacitance(cell, "A") for cell in ("NAND2xp33_ASAP7_75t_R", "INVx1_ASAP7_75t_R")]
    assert wire == pytest.approx(6 * FF, abs=0) and pins == pytest.approx([0.336683 * FF, 0.619928 * FF], abs=0)
    hand = (wire + sum(pins)) * vdd ** 2
    first, second = result.stages
    assert hand <= first.energy <= 1.15 * hand

    # the other supplies: u2 (its output falls), and u1's where its output falls
    shared = result.circuit_energy - result.energy
    for other in (second.energy, shared, rising[0].stages[0].energy, 2 * first.energy, first.energy / 2):
        assert not hand <= other <= 1.15 * hand
    assert result.energy == pytest.approx(first.energy + second.energy, rel=1e-12, abs=0)
    assert result.edp == pytest.approx(result.energy * result.delay, rel=1e-12, abs=0)


# ---------------------------------------------------------------- EDP against the supply

def figures(vdd, delay_ps, energy_fj):
    return pathsim.PathFigures(vdd, delay_ps * PS, 20 * PS, energy_fj * FJ, 2 * energy_fj * FJ, [], {}, 0.0)


def test_edp_is_energy_times_delay_normalised_to_nominal():
    # 150 ps and 2.5 fJ at 0.70 V, 250 ps and 1.4 fJ at 0.55 V: EDP 3.75e-25 and 3.5e-25 J s
    nominal, low = figures(0.7, 150, 2.5), figures(0.55, 250, 1.4)
    assert nominal.edp == pytest.approx(3.75e-25, rel=1e-12, abs=0)
    assert low.edp == pytest.approx(3.5e-25, rel=1e-12, abs=0)
    assert low.circuit_edp == pytest.approx(7.0e-25, rel=1e-12, abs=0)
    ratios = pathsim.normalised([nominal, low], 0.7)
    assert ratios[0.7] == pytest.approx({"delay": 1.0, "energy": 1.0, "edp": 1.0})
    assert ratios[0.55] == pytest.approx({"delay": 250 / 150, "energy": 0.56, "edp": 3.5 / 3.75}, rel=1e-12)
    with pytest.raises(PathsError, match="nominal supply 0.75 V"):
        pathsim.normalised([nominal, low], 0.75)


@pytest.mark.parametrize("order", [1, -1])
def test_least_edp_is_the_smaller_in_either_order(order):
    steps = [figures(0.7, 150, 2.5), figures(0.55, 250, 1.4)][::order]
    assert pathsim.least_edp(steps).vdd == 0.55
    # equal EDPs: the higher supply
    tied = [figures(0.7, 150, 2.5), figures(0.6, 187.5, 2.0)][::order]
    assert pathsim.least_edp(tied).vdd == 0.7
    with pytest.raises(PathsError, match="no step"):
        pathsim.least_edp([])


# ---------------------------------------------------------------- settling before the launch

def settling(moves, levels=None, vdd=0.7):
    """Nets at their rail with a step of `moves[net]` volts at 75 ps, checked over (50, 100) ps."""
    t = np.linspace(0, 100 * PS, 201)
    waves = {net: vdd + np.where(t < 75 * PS, move, 0.0) for net, move in moves.items()}
    return pathsim.check_settled(t, waves, levels or {net: 1 for net in moves}, vdd, 50 * PS, 100 * PS)


def test_a_net_just_inside_1_mv_has_settled():
    assert settling({"n1": 0.99e-3}) == pytest.approx(0.99e-3, rel=1e-9, abs=0)


def test_a_net_just_past_1_mv_fails_naming_it():
    with pytest.raises(pathsim.Unsettled, match=r"net n1 moved by 1\.01 mV"):
        settling({"n1": 1.01e-3})


@pytest.mark.parametrize("moves", [{"n1": 0.2e-3, "n2": 1.5e-3}, {"n2": 1.5e-3, "n1": 0.2e-3}])
def test_the_net_that_moved_most_is_named(moves):
    with pytest.raises(pathsim.Unsettled, match=r"net n2 moved by 1\.5 mV"):
        settling(moves)


def test_a_net_off_the_rail_of_its_level_fails_naming_it():
    with pytest.raises(pathsim.Unsettled, match="net n1 is at 0.7 V at the launch, off the rail of its level 0"):
        settling({"n1": 0.0}, levels={"n1": 0})


def stand_in(monkeypatch, drift_net):
    """Replace ngspice on path sessions: each net at its level under the first vector, the launching
    input on its PWL, the supplies at no current, and the driver node of `drift_net` 3 mV off and
    coming down along a straight line that ends at the launch."""
    calls = []

    def run(folder, text, npoints, name="deck"):
        if not name.startswith("path"):
            return REAL_RUN(folder, text, npoints, name)
        calls.append(text)
        levels = {node: level for line in re.findall(r"^\.ic (.*?)(?:  \$.*)?$", text, re.M)
                  for node, level in re.findall(r"v\((n\d+)\)=(\S+)", line)}
        drift = re.search(rf"^\* net {re.escape(drift_net)}\n\* (n\d+): ", text, re.M).group(1)
        blocks = text.split("alterparam supply=")[1:]
        for block in blocks:
            vdd = float(block.split("\n", 1)[0])
            pwl = [float(x) for x in re.search(r"alter @vlaunch\[pwl\] = \[ (.*) \]", block).group(1).split()]
            tstop = float(re.search(r"^tran \S+ (\S+) 0 \S+ uic$", block, re.M).group(1))
            wave, *vectors = re.search(r"^wrdata (.*)$", block, re.M).group(1).split()
            launch = pwl[2]
            t = np.unique(np.concatenate([np.linspace(0, tstop, 4001), pwl[0::2]]))
            columns = [t]
            for vector in vectors:
                node = vector[2:-1]
                if "#branch" in vector:
                    columns.append(0 * t)
                elif node == re.search(r"^VLAUNCH (\S+) ", text, re.M).group(1):
                    columns.append(np.interp(t, pwl[0::2], pwl[1::2]))
                else:
                    level = vdd if levels[node] == "{supply}" else 0.0
                    off = 3e-3 * np.clip(1 - t / launch, 0, None) if node == drift else 0 * t
                    columns.append(level + off)
            np.savetxt(Path(folder) / wave, np.column_stack(columns), header=" ".join(["time"] + vectors),
                       comments="")
        return spice.parse_output("".join(f"point = {k}\n" for k in range(npoints)), npoints), ""
    monkeypatch.setattr(spice, "run", run)
    return calls


def test_a_net_still_moving_at_the_launch_fails_naming_it(monkeypatch, design, build):
    # 3 mV falling to 0 at the launch: 1.5 mV over the last half of the settling time, at every doubling
    calls = stand_in(monkeypatch, "n1")
    with pytest.raises(PathsError, match=r"net n1 moved by 1\.5 mV .*\(after 3 doublings of the settling time"):
        simulate(design, build, steps=STEPS[:1])
    launches = [float(re.search(r"alter @vlaunch\[pwl\] = \[ \S+ \S+ (\S+)", text).group(1)) for text in calls]
    assert launches == pytest.approx([pathsim.SETTLE_TIME * 2 ** k for k in range(pathsim.SETTLE_DOUBLINGS + 1)],
                                     rel=1e-6, abs=0)


# ---------------------------------------------------------------- inputs that must fail

def changed_spef(tmp_path, old, new):
    text = SPEF.read_text()
    assert old in text
    path = tmp_path / "changed.spef"
    path.write_text(text.replace(old, new, 1))
    return path


def test_a_path_net_missing_from_the_spef_fails_naming_it(tmp_path, design, build):
    start = SPEF.read_text().index("*D_NET n1")
    end = SPEF.read_text().index("*D_NET y")
    path = changed_spef(tmp_path, SPEF.read_text()[start:end], "")
    with pytest.raises(PathsError, match=r"net n1 \(pin Y of u1\) is not in the SPEF"):
        simulate(design, build, spef_path=path)


def test_a_garbled_spef_net_on_the_path_fails_naming_it(tmp_path, design, build):
    path = changed_spef(tmp_path, "2 n1:1 n1:2 0.1", "2 n1:1 n1:2 0.1x")
    with pytest.raises(PathsError, match=r"line \d+: net n1: 0\.1x is not a number"):
        simulate(design, build, spef_path=path)


def test_a_pin_missing_from_its_spef_net_fails_naming_it(tmp_path, design, build):
    path = changed_spef(tmp_path, "5 n1:2 u3:A 0.05", "5 n1:2 n1:4 0.05")
    path.write_text(path.read_text().replace("*I u3:A I *D INVx1_ASAP7_75t_R\n", ""))
    with pytest.raises(PathsError, match=r"net n1 \(pin A of u3\) has no node u3:A in the SPEF"):
        simulate(design, build, spef_path=path)


def test_a_spef_net_the_netlist_lacks_fails_naming_it(tmp_path, design, build):
    path = changed_spef(tmp_path, "*D_NET z 0.5", "*D_NET w 0.5")
    path.write_text(path.read_text().replace("z:1", "w:1"))
    with pytest.raises(PathsError, match="net w of the SPEF is no driven net"):
        simulate(design, build, spef_path=path)


def test_a_missing_spef_fails_naming_it(tmp_path, design, build):
    with pytest.raises(PathsError, match="nothing.spef: cannot read"):
        simulate(design, build, spef_path=tmp_path / "nothing.spef")


def pair_of(before, after):
    return sensitise.Pair("made up", before, after, (), 0)


@pytest.mark.parametrize("before, after, message", [
    ({"a": 1}, {"a": 0, "b": 1}, "gives no level to input b"),
    ({"a": 1, "b": 1, "c": 0}, {"a": 0, "b": 1, "c": 0}, "names c, which is not a primary input"),
    ({"a": 1, "b": 2}, {"a": 0, "b": 2}, "a level that is not 0 or 1"),
    ({"a": 1, "b": 0}, {"a": 0, "b": 1}, "input b moves in pair made up besides the launching input"),
    ({"a": 0, "b": 1}, {"a": 1, "b": 1}, "the launching input a does not fall"),
    ({"a": 1, "b": 0}, {"a": 0, "b": 0}, "net y does not fall under pair made up"),
])
def test_a_garbled_pair_fails(design, build, before, after, message):
    with pytest.raises(PathsError, match=message):
        simulate(design, build, pair=pair_of(before, after))


@pytest.mark.parametrize("steps, message", [
    ([], "no supply step"),
    ([pathsim.Step(0.7, -40 * PS, THR, 60 * PS)], "must be positive"),
    ([pathsim.Step(0.7, 40 * PS, THR, 0.0)], "must be positive"),
    ([STEPS[0], STEPS[0]], "a supply is given twice"),
])
def test_garbled_steps_fail(design, build, steps, message):
    with pytest.raises(PathsError, match=message):
        simulate(design, build, steps=steps)


def test_a_path_through_pins_the_netlist_lacks_fails(design, build):
    with pytest.raises(PathsError, match="no instance u9"):
        simulate(design, build, pins=("a v", "u9/A v", "u9/Y ^", "u2/A ^", "u2/Y v", "y v"),
                 pair=pair_of({"a": 1, "b": 1}, {"a": 0, "b": 1}))


def test_a_step_from_a_missing_library_fails(tmp_path):
    with pytest.raises(PathsError, match="nothing.lib"):
        pathsim.step_of(tmp_path / "nothing.lib", 40.0, 60.0)


def test_a_spef_pin_the_netlist_lacks_fails_naming_it(tmp_path, design, build):
    path = changed_spef(tmp_path, "*I u3:A I *D INVx1_ASAP7_75t_R\n",
                        "*I u3:A I *D INVx1_ASAP7_75t_R\n*I u4:A I *D INVx1_ASAP7_75t_R\n")
    path.write_text(path.read_text().replace("5 n1:2 u3:A 0.05", "5 n1:2 u3:A 0.05\n6 n1:3 u4:A 0.05"))
    with pytest.raises(PathsError, match="net n1 connects u4:A, which is no pin or port"):
        simulate(design, build, spef_path=path)
