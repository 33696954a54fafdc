"""The CI check that refuses an accuracy gate on signoff/pending."""
from pathlib import Path

import pytest

from tracepi import pending

ROOT = Path(__file__).resolve().parents[1]


def test_project_list_has_no_gate():
    assert pending.main([str(ROOT / "signoff" / "pending")]) == 0


@pytest.mark.parametrize("key", ["tracepi:reference", "tracepi:reference:tt_0p45_kit/plain",
                                 "tracepi:unseen:AOI22xp5_ASAP7_75t_R", "tracepi:paths:gate"])
def test_gate_rows_refused(tmp_path, key):
    p = tmp_path / "pending"
    p.write_text(f"plan:chain   not built yet\n{key}   missed by 3%\n")
    assert pending.main([str(p)]) == 1


def test_ordinary_rows_pass(tmp_path):
    p = tmp_path / "pending"
    p.write_text("# comment\ntracepi:liberty:XNOR2xp5_ASAP7_75t_R/tt_0p45_kit/present  left out, 7.1%\n"
                 "plan:paths   not built yet\n")
    assert pending.main([str(p)]) == 0


def test_garbled_and_missing_fail(tmp_path):
    p = tmp_path / "pending"
    p.write_text("justakey\n")
    assert pending.main([str(p)]) == 1
    p.write_text("nokey reason here\n")
    assert pending.main([str(p)]) == 1
    assert pending.main([str(tmp_path / "absent")]) == 1
