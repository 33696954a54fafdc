"""A DC operating point that ngspice reaches only by source stepping, after both gmin steppings
failed, is a solution: FAx1_ASAP7_75t_R with A=B=CI=1 at FF, 0.77 V, 0 C, on the kit's netlist."""
import pytest

from tracepi import jobs, kit

CELL = "FAx1_ASAP7_75t_R"


def test_fax1_all_ones_at_ff_converges_by_source_stepping(tmp_path):
    ports = kit.subckt_ports("R", CELL)
    inputs = [p for p in ports if p in ("A", "B", "CI")]
    job = dict(build=str(tmp_path), flavour="R", corner="FF", vdd=0.77, temp=0, cell=CELL, inputs=inputs,
               outputs=["CON", "SN"], ports=ports, vectors=[[1, 1, 1]])
    record = jobs.dc_job(job)[0]
    log = "".join(p.read_text() for p in (tmp_path / "run").glob("w*/truth_*.log"))
    # the case itself: both gmin steppings failed, source stepping completed
    assert "Warning: Dynamic gmin stepping failed" in log and "Warning: True gmin stepping failed" in log, log
    assert "Note: Source stepping completed" in log, log
    assert "error" not in record, record
    # both outputs low (ngspice's solution: CON 20 nV, SN 0.24 uV), well within 10% of VSS
    assert abs(record["volts"]["CON"]) < 1e-6 and abs(record["volts"]["SN"]) < 1e-6, record
