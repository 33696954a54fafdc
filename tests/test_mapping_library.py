"""The mapping library of a step range: a cell left out at any step is mapped onto at none (DR4)."""
import pytest

from tracepi.paths import library

R, TT, KIT = "R", "TT", "kit"
STEPS = [0.70, 0.65, 0.60, 0.55]


def records(table):
    """{(flavour, corner, vdd, thr): {cell: record}} from {(cell, vdd name): status}."""
    out = {}
    for (cell, vdd), status in table.items():
        out.setdefault((R, TT, vdd, KIT), {})[cell] = {"status": status, "reason": "unseen-point gate missed"}
    return out


def test_a_cell_left_out_at_one_step_is_excluded_at_every_step():
    table = {(c, v): "written" for c in ("A", "B") for v in ("0p70", "0p65", "0p60", "0p55")}
    table[("B", "0p60")] = "left_out"
    usable, excluded = library.usable_cells(records(table), ["A", "B"], R, TT, KIT, STEPS)
    assert usable == ["A"]
    assert excluded == [("B", "left out at 0p60: unseen-point gate missed")]


def test_a_cell_not_characterised_at_a_step_is_excluded():
    table = {(c, v): "written" for c in ("A", "B") for v in ("0p70", "0p65", "0p60")}
    table[("A", "0p55")] = "written"
    usable, excluded = library.usable_cells(records(table), ["B", "A"], R, TT, KIT, STEPS)
    assert usable == ["A"] and excluded == [("B", "not characterised at 0p55")]


def test_no_usable_cell_fails(tmp_path):
    (tmp_path / "lib" / "manifests").mkdir(parents=True)
    with pytest.raises(library.LibraryError, match="no mapping cell"):
        library.mapping_libraries(tmp_path, ["INVx1"], R, TT, KIT, STEPS, tmp_path / "out")
