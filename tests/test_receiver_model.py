"""The receiver model in the written Liberty: four receiver_capacitance tables in each timing group, read
back by the wire RC check, kept by the merge and read by OpenSTA with no warning."""
import copy
import subprocess

import pytest

from tracepi import arcs, sweep, verilog
from tracepi.liberty import merge, write
from tracepi.rc import check

from test_merge import CELLS, HEADER, THR, cell as plain_cell, driver, merged_text, sweep as publish_sweep

FF = 1e-15
MODEL = {"index_1": [20.0, 60.0], "index_2": [1.0, 3.0],
         "rise": [[[0.31, 0.33], [0.32, 0.35]], [[0.71, 0.73], [0.72, 0.75]]],
         "fall": [[[0.41, 0.43], [0.42, 0.45]], [[0.81, 0.83], [0.82, 0.85]]]}


def receiver_cell(name, delay=10.0, grid=None):
    group = plain_cell(name, delay)
    group["arcs"] = group["arcs"] + [dict(copy.deepcopy(group["arcs"][0]), pin="B")]
    group["arcs"][0]["receiver"] = copy.deepcopy(MODEL)
    group["arcs"][1]["receiver"] = dict(copy.deepcopy(MODEL), **(grid or {}))
    group["pins"] = {"A": {"rise": 0.5, "fall": 0.6}, "B": {"rise": 0.5, "fall": 0.6}}
    group["outputs"] = {"Y": "(A * B)"}
    return group


def written(tmp_path, group):
    path = tmp_path / f"{group['name']}.lib"
    path.write_text(write.library_text("tracepi_R_TT_0p55_kit", HEADER, THR, 0.55, 25.0, driver(), "run-1", group))
    return path


def test_the_receiver_model_is_written_and_read_back(tmp_path):
    path = written(tmp_path, receiver_cell(CELLS[0]))
    text = path.read_text()
    assert text.count(f"lu_table_template (tracepi_{CELLS[0]}_receiver)") == 1
    assert text.count("receiver_capacitance2_fall (") == 2
    library = check.read_library(path)
    for pin in ("A", "B"):
        arc = check.find_arc(library.cells[CELLS[0]], pin, "Y", "positive_unate", library)
        assert arc.receiver["rise"][0].values_ps == [[0.31, 0.33], [0.32, 0.35]]
        assert arc.receiver["fall"][1].values_ps == [[0.81, 0.83], [0.82, 0.85]]
        assert arc.receiver["fall"][1].index_2_ff == [1.0, 3.0]


def test_receivers_measured_on_two_grids_are_refused(tmp_path):
    with pytest.raises(ValueError, match="more than one grid"):
        written(tmp_path, receiver_cell(CELLS[0], grid={"index_1": [20.0, 80.0]}))


def test_a_cell_without_a_receiver_model_writes_none(tmp_path):
    assert "receiver" not in written(tmp_path, plain_cell(CELLS[0])).read_text()


def test_the_merge_keeps_the_receiver_template(tmp_path, monkeypatch):
    monkeypatch.setattr("test_merge.cell", receiver_cell)
    publish_sweep(tmp_path, "run-1", [(CELLS[0], "written"), (CELLS[1], "written")])
    merge.merge(tmp_path)
    text = merged_text(tmp_path)
    for name in CELLS[:2]:
        assert f"lu_table_template (tracepi_{name}_receiver)" in text


def test_opensta_reads_the_receiver_model_with_no_warning(tmp_path):
    path = written(tmp_path, receiver_cell(CELLS[0]))
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs done\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                         timeout=60)
    assert run.returncode == 0 and "done" in run.stdout
    assert "Warning" not in run.stdout + run.stderr


def test_the_sweep_fills_the_receiver_tables_from_its_points():
    # two slews and three loads, C1 and C2 of each edge (F), into fF rows of slew by load
    measured = {(x1, x2): {"rise": [(x1 + x2) * FF, 2 * (x1 + x2) * FF], "fall": [x1 * FF, x2 * FF]}
                for x1 in (10.0, 40.0) for x2 in (0.36, 1.44, 5.76)}
    tables = sweep.receiver_tables(measured)
    assert tables["index_1"] == [10.0, 40.0] and tables["index_2"] == [0.36, 1.44, 5.76]
    assert tables["rise"][0][0] == pytest.approx([10.36, 11.44, 15.76])
    assert tables["rise"][0][1] == pytest.approx([40.36, 41.44, 45.76])
    assert tables["rise"][1][1][2] == pytest.approx(2 * 45.76)
    assert tables["fall"][1][0] == pytest.approx([0.36, 1.44, 5.76])
    del measured[(40.0, 1.44)]
    with pytest.raises(sweep.SweepError, match="5 points do not fill a 2 by 3 grid"):
        sweep.receiver_tables(measured)


def test_one_receiver_model_an_input_pin_in_its_first_arc():
    # FAx1's pins A, B and CI each drive CON and SN, SN split by sense: nine arcs, three models
    cell = sweep.read_cell("R", "TT", "FAx1")
    name = cell.name
    ins, outs, table = verilog.evaluate(verilog.module_text(name)[0])[:3]
    cell.arcs = arcs.derive_arcs(ins, outs, table)
    cell.pairs = sweep.pairs_of(cell.arcs)
    grid = sweep.Grid([5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0], [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08], 1.0)
    specs = sweep.receiver_specs_of({}, cell, grid)
    assert len(cell.arcs) == 9
    firsts = {}
    for arc in cell.arcs:
        firsts.setdefault(arc.pin, arc)
    assert sorted({(s["pin"], s["out"], s["receiver"]["sense"]) for s in specs}) == sorted(
        (a.pin, a.out, a.sense) for a in firsts.values())
    assert len(specs) == 3 * 9
    assert sorted({(s["receiver"]["x1"], s["receiver"]["x2"]) for s in specs}) == [
        (x1, x2) for x1 in (10.0, 40.0, 160.0) for x2 in (0.72, 2.88, 11.52)]
    # each under its arc's first side state, the sense it was chosen for
    for s in specs:
        arc = firsts[s["pin"]]
        assert s["states"] == [arc.states[0]] and s["senses"] == [arc.sense]
