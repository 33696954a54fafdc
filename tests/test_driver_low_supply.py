"""The driver pair and the floor search at R TT 0.10 V, where INVx1_R's edges outlast a 204.8 ns hold."""
import pytest

from tracepi import jobs, kit, measure, minvdd
from tracepi.liberty import header

HANG_SECONDS = 1800


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    """One build folder, so that the two tests share the driver's cached sessions."""
    return tmp_path_factory.mktemp("low_supply")


def kit_thresholds():
    lib = header.find_kit_lib(kit.lib_dir(), "R", "TT", "INVx1_ASAP7_75t_R")
    return dict(measure.Thresholds.from_header(header.read_header(lib)).__dict__)


def test_driver_completes_its_edges_at_R_TT_0p10(build, hang_guard):
    record = jobs.driver_job(dict(build=str(build), flavour="R", corner="TT", vdd=0.10, temp=25,
                                  thr=kit_thresholds()))
    assert "error" not in record, record["error"]
    # its slews at the kit's thresholds, both edges, near 113 ns rising and 144 ns falling
    assert 50e-9 < record["rise"]["slew"] < 300e-9
    assert 50e-9 < record["fall"]["slew"] < 300e-9


def test_minvdd_R_names_0p10_working(build, hang_guard):
    result = minvdd.run("R", "TT", ["BUFx4"], 0.05, 2, str(build))
    (cell,) = result["cells"]
    assert cell["lowest_working"] == pytest.approx(0.10), cell
