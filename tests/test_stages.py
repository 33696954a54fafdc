"""trace-pi's own timing of a path stage by stage, against the tables and the wire by hand, on the
project's two-stage path (tests/cases/two_stage.v and .spef) and the made-up library sta_cells.lib."""
import math
from pathlib import Path

import pytest

from tracepi import table
from tracepi.paths import stages
from tracepi.paths.mapping import PathsError
from tracepi.paths.timing import Stage, TimedPath
from tracepi.rc import check

CASES = Path(__file__).parent / "cases"
PS, FF, KOHM = 1e-12, 1e-15, 1e3


@pytest.fixture(scope="module")
def made():
    design = check.read_design(CASES / "two_stage.v", CASES / "two_stage.spef", "two_stage", "R", "TT")
    return design, check.read_library(CASES / "sta_cells.lib")


def path(first_edge):
    second = "fall" if first_edge == "rise" else "rise"
    third = first_edge
    return TimedPath("in", "out", 0.0, 0.0, stages=[
        Stage("u1", "INVx1_ASAP7_75t_R", "A", "Y", first_edge, second, 0.0, 0.0, 0.0, 0.0),
        Stage("u2", "INVx1_ASAP7_75t_R", "A", "Y", second, third, 0.0, 0.0, 0.0, 0.0)])


def peri(slew, elmore):
    # 10-90 thresholds: a rising pole spans ln(9) tau, and so does a falling one (ln(0.9 / 0.1))
    return math.hypot(slew, elmore * math.log(9))


@pytest.mark.parametrize("first_edge", ["rise", "fall"])
def test_each_stage_reads_its_own_edge_and_the_wires_by_hand(made, first_edge):
    design, library = made
    found = stages.path_stages(design, library, path(first_edge), 40 * PS)
    assert [(s.instance, s.edge) for s in found] == [("u1", "fall" if first_edge == "rise" else "rise"),
                                                      ("u2", first_edge)]
    # the input port's wire: 2 kohm into the 1 fF of u1:A, Elmore 2 ps, and the slew at u1:A by PERI
    into_first = 2 * KOHM * 1 * FF
    slew_in = peri(40 * PS, into_first)
    # n1: 0.5 kohm, 1 fF, 0.5 kohm to u2:A with 1 fF and its pin: a light wire, Ceff close to C_total
    edge = found[0].edge
    pin = library.cells["INVx1_ASAP7_75t_R"].inputs["A"][edge]
    c_total = 3 * FF + pin
    arc = library.cells["INVx1_ASAP7_75t_R"].arcs[0]
    at_total = table.lookup(*arc.tables[f"cell_{edge}"], slew_in / PS, c_total / FF) * PS
    assert found[0].delay - into_first == pytest.approx(at_total, rel=0.02)
    assert found[0].delay - into_first < at_total
    # the wire from u1:Y to u2:A by hand: 0.5 kohm (1 fF + 1 fF + pin) + 0.5 kohm (1 fF + pin)
    assert found[0].wire == pytest.approx(0.5 * KOHM * (2 * FF + pin) + 0.5 * KOHM * (1 * FF + pin), rel=1e-6)
    # the slew that reaches u2:A drives it
    assert found[0].sink_slew > found[0].slew


def test_a_pin_on_no_net_of_the_spef_fails_naming_it(made):
    design, library = made
    broken = path("rise")
    broken.stages[0] = Stage("u9", "INVx1_ASAP7_75t_R", "A", "Y", "rise", "fall", 0.0, 0.0, 0.0, 0.0)
    with pytest.raises(PathsError, match="no instance u9"):
        stages.path_stages(design, library, broken, 40 * PS)
    missing = check.Design(design.top, design.netlist, design.spef_path,
                           type(design.spef)(**{**design.spef.__dict__, "nets": {k: v for k, v in design.spef.nets.items()
                                                                                 if k != "n1"}}),
                           design.instances, design.flavour, design.corner)
    with pytest.raises(PathsError, match=r"two_stage.spef: no net on u1/Y \(n1\)"):
        stages.path_stages(missing, library, path("rise"), 40 * PS)


def test_a_path_without_a_stage_fails():
    with pytest.raises(PathsError, match="no stage"):
        stages.path_stages(None, None, TimedPath("in", "out", 0.0, 0.0, stages=[]), 40 * PS)
