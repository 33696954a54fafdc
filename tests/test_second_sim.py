"""Figures of the jobs held against a hand calculation or a second simulation written here
(architecture, section 8: energy, pin capacitance, leakage, and the receiver model).

Energy, pin capacitance and a first leakage check use synthetic cells (tests/cases/swbuf.sp and
swbuf_leaky.sp) of two voltage-controlled switches, whose answers follow from a hand calculation; they run through
jobs.arc_job, jobs.pincap_job and jobs.dc_job exactly as a sweep runs a kit cell, with only
kit.cell_netlist answering for them. The kit's BUFx4_ASAP7_75t_R then runs through jobs.dc_job and
through a plain operating-point deck written here.
"""
import re
from pathlib import Path

import numpy as np
import pytest

from tracepi import jobs, kit, spice

CASES = Path(__file__).parent / "cases"
VDD = 0.7
# 50% delay thresholds, 10-90% slews, no derate: set here, not read from any library
THR = dict(input_rise=0.5, input_fall=0.5, output_rise=0.5, output_fall=0.5, slew_lower_rise=0.1,
           slew_upper_rise=0.9, slew_lower_fall=0.1, slew_upper_fall=0.9, derate=1.0)

# ---------------------------------------------------------------- the synthetic switch buffer

SYNTH = "SWBUF_SYNTH"
CINT = 1e-15      # its internal capacitor on Y (tests/cases/swbuf.sp)
RLEAK = 1e6       # its steady leak from VDD to VSS (tests/cases/swbuf.sp)
CA = 0.7e-15      # its only load on A
LEAKY = "SWBUF_LEAKY"   # tests/cases/swbuf_leaky.sp: 10 Mohm VDD to VSS, 1 Mohm A to VSS
# A straight edge: level f of the swing is reached at f / 0.8 of the 10-90% time
LEVELS = [0.0, 0.1, 0.5, 0.9, 1.0]
LINEAR = {"levels": LEVELS, "tau": [f / 0.8 for f in LEVELS], "slew": 20e-12}
LOADS = [1e-15, 4e-15]


def synth_job(build):
    return dict(build=str(build), flavour="R", corner="TT", vdd=VDD, temp=25, thr=THR, cell=SYNTH,
                pin="A", out="Y", ports=["VSS", "VDD", "A", "Y"], inputs=["A"], states=[{}],
                senses=["positive_unate"], shape={"rise": LINEAR, "fall": LINEAR}, kv=1.0,
                load_scale=1e-15)


@pytest.fixture(scope="module")
def synth(tmp_path_factory):
    """arc_job over two loads, pincap_job, and dc_job on the leaky variant, all on synthetic cells."""
    texts = {SYNTH: (CASES / "swbuf.sp").read_text(), LEAKY: (CASES / "swbuf_leaky.sp").read_text()}
    real = kit.cell_netlist
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(jobs.kit, "cell_netlist", lambda fl, cell, floor=None: texts[cell] if cell in texts else real(fl, cell, floor))
        job = synth_job(tmp_path_factory.mktemp("synth"))
        arcs = jobs.arc_job(dict(job, points=[{"state": 0, "slew": 20e-12, "load": c} for c in LOADS]))
        # the sweep's path: the static power of each state from DC runs (here RLEAK's V^2 / R in both)
        static = {"0": VDD ** 2 / RLEAK, "1": VDD ** 2 / RLEAK}
        arcs_dc = jobs.arc_job(dict(job, static=static, points=[{"state": 0, "slew": 20e-12, "load": c} for c in LOADS]))
        pin = jobs.pincap_job(dict(job, point={"state": 0, "slew": 20e-12, "load": LOADS[0]}))
        dc = jobs.dc_job(dict(job, cell=LEAKY, outputs=["Y"], vectors=[[0], [1]]))
    return arcs, pin, dc, arcs_dc


@pytest.mark.parametrize("k", range(len(LOADS)))
def test_rise_power_with_static_power_from_dc(synth, k):
    # the same C_INT V^2 when the leakage taken out comes from the states' DC static power
    rec = synth[3][k]
    assert "error" not in rec, rec
    assert rec["rise"]["energy"] == pytest.approx(CINT * VDD ** 2, rel=0.03, abs=0)
    assert abs(rec["fall"]["energy"]) < 0.1 * CINT * VDD ** 2


@pytest.mark.parametrize("k", range(len(LOADS)))
def test_rise_power_is_internal_cv2(synth, k):
    # Charging Y from 0 to V draws (CINT + CLOAD) V from VDD, energy (CINT + CLOAD) V^2; less the
    # load's CLOAD V^2 leaves CINT V^2 = 1 fF * 0.49 V^2 = 0.49 fJ, whatever the load. RLEAK's
    # V^2 / R = 0.49 uW over the window (0.12 ns at 1 fF, 0.23 ns at 4 fF: 12% and 22% of CINT V^2)
    # must have been taken out as leakage.
    rec = synth[0][k]
    assert "error" not in rec, rec
    assert rec["rise"]["energy"] == pytest.approx(CINT * VDD ** 2, rel=0.03, abs=0)


@pytest.mark.parametrize("k", range(len(LOADS)))
def test_fall_power_is_nil(synth, k):
    # Y discharges through the VSS switch: VDD delivers nothing but RLEAK's steady current (taken
    # out as leakage) and the open switch's 0.7 pA
    rec = synth[0][k]
    assert "error" not in rec, rec
    assert abs(rec["fall"]["energy"]) < 0.1 * CINT * VDD ** 2


def test_pin_capacitance_both_edges(synth):
    # A's only load is CA: the source delivers CA V on the rise and takes it back on the fall
    pin = synth[1]
    assert "error" not in pin, pin
    assert pin["rise"] == pytest.approx(CA, rel=0.02, abs=0)
    assert pin["fall"] == pytest.approx(CA, rel=0.02, abs=0)


def test_dc_job_leakage_and_volts_by_hand(synth):
    dc = synth[2]
    assert [r.get("vector") for r in dc] == [[0], [1]], dc
    low, high = dc
    # A=0: Y tied to VSS; VDD delivers V^2 / 10 Mohm = 49 nW, the input at 0 V nothing
    assert low["volts"]["Y"] == pytest.approx(0.0, abs=1e-6)
    assert low["leakage_w"] == pytest.approx(VDD ** 2 / 10e6, rel=1e-4, abs=0)
    # A=1: Y tied to VDD; 49 nW from VDD plus V^2 / 1 Mohm = 0.49 uW from the input source
    assert high["volts"]["Y"] == pytest.approx(VDD, abs=1e-6)
    assert high["leakage_w"] == pytest.approx(VDD ** 2 / 10e6 + VDD ** 2 / 1e6, rel=1e-4, abs=0)


# ---------------------------------------------------------------- leakage of BUFx4_ASAP7_75t_R

BUF = kit.full_name("BUFx4", "R")
VECTORS = [[0], [1]]
# The kit netlist of BUFx4_ASAP7_75t_R joins the first stage's output net with two 10 micro-ohm
# resistors (r59, r60 of PM_BUFx4_ASAP7_75t_R%4): 1e5 S against currents of a few hundred pA. The
# reference raises every resistor under 1 milliohm to 1 milliohm: at under 1 nA that moves no node
# by more than 1e-12 V, which cannot change a leakage current; it leaves the matrix far better scaled.
R_FLOOR = 1e-3


def floored(netlist: str) -> str:
    def fix(m):
        return m.group(1) + (f"{R_FLOOR:g}" if float(m.group(2)) < R_FLOOR else m.group(2))
    return re.sub(r"^(R\S*\s+\S+\s+\S+\s+)(\S+)", fix, netlist, flags=re.M | re.I)


def reference_op(folder: Path, netlist: str, va: float) -> dict:
    """The plain deck of tests/cases/leak_ref.sp on `netlist`: node volts and source currents."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.spiceinit_text())
    (folder / "cell.sp").write_text(netlist)
    deck = spice.fill((CASES / "leak_ref.sp").read_text(), dict(
        models=kit.model_path("TT"), netlist="cell.sp", temp=25, vdd=VDD, va=va, cell=BUF))
    (p,), log = spice.run(folder, deck, 1, "leak_ref")
    assert p.ok, (p.errors, log)
    return p.values


def static_power(vals: dict, va: float) -> float:
    """-V*I summed over VDD and the input source (VSS is at 0 V)."""
    return -(VDD * vals["i(vdd)"] + va * vals["i(va)"])


def kcl_gap(vals: dict) -> float:
    """What the three sources' currents leave unbalanced: the cell has no other way to ground."""
    return vals["i(vdd)"] + vals["i(va)"] + vals["i(vss)"]


@pytest.fixture(scope="module")
def dc_results(tmp_path_factory):
    job = dict(build=str(tmp_path_factory.mktemp("dc")), flavour="R", corner="TT", vdd=VDD, temp=25,
               thr=THR, cell=BUF, inputs=["A"], outputs=["Y"], ports=kit.subckt_ports("R", BUF),
               vectors=VECTORS)
    res = jobs.dc_job(job)
    assert [r.get("vector") for r in res] == VECTORS, res
    return res


@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    net = floored(kit.cell_netlist("R", BUF))
    return {v[0]: reference_op(tmp_path_factory.mktemp(f"ref{v[0]}"), net, v[0] * VDD) for v in VECTORS}


def test_reference_currents_add_up(reference):
    # The reference must balance: VDD's current leaves through VSS and the input. What remains
    # (under 1 pA) is the compiled BSIM-CMG model's own imbalance (our run: 0.1 to 0.15 pA a lone
    # PMOS, all terminals driven, at any reltol).
    for bit, vals in reference.items():
        assert abs(kcl_gap(vals)) < 1e-12, (bit, vals)


# Once an xfail: dc_job took leakage from i(vdd) of the kit netlist as given, whose two 10 micro-ohm
# resistors left ~25 pA of round-off in the VDD current (196.7 pW against 178.9 pW). dc_job now sums
# from the VSS side on a netlist with sub-milliohm resistors raised (kit.cell_netlist).
@pytest.mark.parametrize("vector", [[0], [1]])
def test_leakage_matches_second_simulation(dc_results, reference, vector):
    got = next(r for r in dc_results if r["vector"] == vector)
    assert "error" not in got, got
    want = static_power(reference[vector[0]], vector[0] * VDD)
    assert abs(got["leakage_w"] - want) < 1e-12, (got["leakage_w"], want)


def test_leakage_round_off_is_the_micro_ohm_resistors(tmp_path):
    # The cause of the former xfail above, pinned: the same plain deck on the kit netlist as given leaves
    # its sources' currents unbalanced by tens of pA at A=0, and balanced within 1 pA once only the
    # sub-milliohm resistors are raised to 1 milliohm.
    raw = kit.cell_netlist("R", BUF)
    assert len(re.findall(r"^R\S*\s+\S+\s+\S+\s+1e-05\b", raw, flags=re.M | re.I)) == 2
    as_given = reference_op(tmp_path / "raw", raw, 0.0)
    fixed = reference_op(tmp_path / "fixed", floored(raw), 0.0)
    assert abs(kcl_gap(as_given)) > 10e-12, as_given
    assert abs(kcl_gap(fixed)) < 1e-12, fixed
    # VSS's current hardly moves (the round-off sits in VDD's): 0.01 pA
    assert as_given["i(vss)"] == pytest.approx(fixed["i(vss)"], abs=1e-14)


# ---------------------------------------------------------------- the receiver model

XNOR = "XNOR2xp5_ASAP7_75t_R"


def receiver_by_hand(t, vb, ib, rising: bool, start: float, stop: float):
    """C1 (to the 50% crossing) and C2 (from it to the 90% or 10% crossing) of B, by the test's own
    trapezoids and crossings, the static current taken at the window's start."""
    window = (t >= start) & (t <= stop)
    t, vb, ib = t[window], vb[window], ib[window] - ib[window][0]
    order = vb if rising else -vb
    half = np.interp(0.5 * VDD if rising else -0.5 * VDD, order, t)
    end = np.interp(0.9 * VDD if rising else -0.1 * VDD, order, t)

    def charge(a, b):
        inside = (t > a) & (t < b)
        ts = np.concatenate(([a], t[inside], [b]))
        return abs(np.trapezoid(np.interp(ts, t, ib), ts))
    return charge(start, half) / (0.5 * VDD), charge(half, end) / (0.4 * VDD)


@pytest.fixture(scope="module")
def receiver_pair(tmp_path_factory):
    """XNOR2xp5's pin B under A = 1, 20 ps 10-90% straight edges into 0.72 fF: the job and the plain deck."""
    folder = tmp_path_factory.mktemp("receiver")
    ports = kit.subckt_ports("R", XNOR)
    job = dict(build=str(folder / "build"), flavour="R", corner="TT", vdd=VDD, temp=25, thr=THR, cell=XNOR,
               pin="B", out="Y", ports=ports, inputs=["A", "B"], states=[{"A": 1}], senses=["positive_unate"],
               shape={"rise": LINEAR, "fall": LINEAR}, kv=1.0, load_scale=1e-15, receiver=True,
               point={"state": 0, "slew": 20e-12, "load": 0.72e-15})
    measured = jobs.pincap_job(job)
    assert "error" not in measured, measured
    plain = folder / "plain"
    plain.mkdir()
    (plain / ".spiceinit").write_text(kit.spiceinit_text())
    (plain / "cell.sp").write_text(kit.cell_netlist("R", XNOR, kit.RESISTOR_FLOOR))
    assert ports == ["VSS", "VDD", "A", "B", "Y"]
    ramp = 20e-12 / 0.8
    deck = spice.fill((CASES / "receiver_ref.sp").read_text(), dict(
        models=kit.model_path("TT"), netlist="cell.sp", temp=25, vdd=VDD, va=VDD, cell=XNOR, cload="0.72f",
        rise_end=f"{100e-12 + ramp:.6e}", fall_end=f"{600e-12 + ramp:.6e}", wave="ref.dat"))
    (p,), log = spice.run(plain, deck, 1, "receiver_ref")
    assert p.ok, (p.errors, log)
    data = np.loadtxt(plain / "ref.dat")
    t, vb, ib = data[:, 0], data[:, 1], data[:, 3]
    by_hand = {"rise": receiver_by_hand(t, vb, ib, True, 90e-12, 590e-12),
               "fall": receiver_by_hand(t, vb, ib, False, 590e-12, 1090e-12)}
    return measured["receiver"], by_hand


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("part", [0, 1])
def test_receiver_model_matches_a_plain_deck(receiver_pair, edge, part):
    # 1%: the job's window and settling differ from the plain deck's; C1 and C2, and rise and fall,
    # differ from each other by more than 5% here, so a swap or a factor of 2 cannot pass
    measured, by_hand = receiver_pair
    assert measured[edge][part] == pytest.approx(by_hand[edge][part], rel=0.01)


def test_receiver_model_parts_and_edges_differ_at_this_point(receiver_pair):
    _, by_hand = receiver_pair
    values = [by_hand[e][k] for e in ("rise", "fall") for k in (0, 1)]
    assert min(abs(a - b) / max(a, b) for n, a in enumerate(values) for b in values[n + 1:]) > 0.05
