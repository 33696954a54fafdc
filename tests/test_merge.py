"""`make lib`: each cell's newest record across complete manifests decides, and the header compared
between cells holds the driver waveforms."""
import json
from types import SimpleNamespace

import pytest

from tracepi.liberty import merge, write
from tracepi.liberty.publish import publish

CELLS = ("A_ASAP7_75t_R", "B_ASAP7_75t_R", "C_ASAP7_75t_R")
HEADER = SimpleNamespace(time_unit="1ps", voltage_unit="1V", current_unit="1mA", leakage_power_unit="1pW",
                         pulling_resistance_unit="1kohm", capacitive_load_unit=(1.0, "ff"), nom_process=1.0)
THR = dict(input_rise=0.5, input_fall=0.5, output_rise=0.5, output_fall=0.5, slew_lower_rise=0.1,
           slew_upper_rise=0.9, slew_lower_fall=0.1, slew_upper_fall=0.9, derate=1.0)
LEVELS = [0.0, 0.5, 1.0]


def driver(rise=(0.0, 6.0, 12.0)):
    return {"index_1": [5.0, 10.0], "levels": LEVELS, "rise": [list(rise), [2 * t for t in rise]],
            "fall": [[0.0, 7.0, 14.0], [0.0, 14.0, 28.0]]}


def cell(name, delay=10.0):
    table = [[delay, delay + 1], [delay + 2, delay + 3]]
    return {"name": name, "area": 0.1, "index_1": [5.0, 10.0], "index_2": [1.0, 2.0], "cell_leakage": 1.5,
            "leakage": [("!A", 1.0), ("A", 2.0)], "pins": {"A": {"rise": 0.5, "fall": 0.6}}, "outputs": {"Y": "A"},
            "arcs": [{"pin": "A", "out": "Y", "sense": "positive_unate",
                      "tables": dict.fromkeys(("cell_rise", "rise_transition", "cell_fall", "fall_transition",
                                               "rise_power", "fall_power"), table)}]}


def run_file(build, rid, name, delay=10.0, units=HEADER, rise=(0.0, 6.0, 12.0)):
    """A per-cell library as liberty/write.py writes it, in the run's own folder."""
    path = build / "runs" / rid / "lib" / "R" / "TT" / "0p55" / "kit" / f"{name}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(write.library_text("tracepi_R_TT_0p55_kit", units, THR, 0.55, 25.0, driver(rise), rid,
                                       cell(name, delay)))
    return path


def sweep(build, rid, cells, **file_options):
    """A run that wrote or left out each cell at one step, published."""
    written = [("R", "TT", 0.55, "kit", name, run_file(build, rid, name, **file_options))
               for name, status in cells if status == "written"]
    left_out = [("R", "TT", 0.55, "kit", name, "unseen-point gate missed") for name, status in cells if status != "written"]
    return publish(build, rid, written, left_out)


def merged_text(build):
    return (build / "lib" / "tracepi_R_TT_0p55_kit.lib").read_text()


def merged_cells(build):
    return sorted(c for c in CELLS if f"cell ({c})" in merged_text(build))


def test_later_run_of_other_cells_keeps_earlier_cells(tmp_path):
    sweep(tmp_path, "sweep-20261219T100000Z-aaaaaaaa", [(CELLS[0], "written"), (CELLS[1], "written")])
    sweep(tmp_path, "sweep-20261219T110000Z-bbbbbbbb", [(CELLS[2], "written")])
    merge.merge(tmp_path)
    assert merged_cells(tmp_path) == list(CELLS)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_newest_left_out_record_removes_cell_in_either_order(tmp_path, order):
    runs = [("sweep-20261219T100000Z-aaaaaaaa", [(CELLS[0], "written"), (CELLS[1], "written")]),
            ("sweep-20261219T110000Z-bbbbbbbb", [(CELLS[1], "left_out")])]
    for k in order:
        sweep(tmp_path, *runs[k])
    merge.merge(tmp_path)
    assert merged_cells(tmp_path) == [CELLS[0]]


def test_older_left_out_record_does_not_remove_newer_written(tmp_path):
    sweep(tmp_path, "sweep-20261219T110000Z-bbbbbbbb", [(CELLS[1], "written")])
    sweep(tmp_path, "sweep-20261219T100000Z-aaaaaaaa", [(CELLS[1], "left_out")])
    merge.merge(tmp_path)
    assert merged_cells(tmp_path) == [CELLS[1]]


def test_newest_written_record_decides_which_file(tmp_path):
    sweep(tmp_path, "sweep-20261219T110000Z-bbbbbbbb", [(CELLS[0], "written")], delay=20.0)
    sweep(tmp_path, "sweep-20261219T100000Z-aaaaaaaa", [(CELLS[0], "written")], delay=10.0)
    merge.merge(tmp_path)
    assert '"20, 21"' in merged_text(tmp_path) and '"10, 11"' not in merged_text(tmp_path)


def test_incomplete_manifest_is_ignored(tmp_path):
    sweep(tmp_path, "sweep-20261219T100000Z-aaaaaaaa", [(CELLS[0], "written")])
    path = sweep(tmp_path, "sweep-20261219T110000Z-bbbbbbbb", [(CELLS[0], "left_out")])
    path.write_text(json.dumps(dict(json.loads(path.read_text()), complete=False)))
    merge.merge(tmp_path)
    assert merged_cells(tmp_path) == [CELLS[0]]


def test_every_cell_left_out_removes_the_merged_library(tmp_path):
    sweep(tmp_path, "sweep-20261219T100000Z-aaaaaaaa", [(CELLS[0], "written")])
    merge.merge(tmp_path)
    sweep(tmp_path, "sweep-20261219T110000Z-bbbbbbbb", [(CELLS[0], "left_out")])
    assert merge.merge(tmp_path) == []
    assert not (tmp_path / "lib" / "tracepi_R_TT_0p55_kit.lib").exists()


def test_one_driver_block_in_the_merged_library(tmp_path):
    sweep(tmp_path, "sweep-20261219T100000Z-aaaaaaaa", [(CELLS[0], "written"), (CELLS[1], "written")])
    merge.merge(tmp_path)
    text = merged_text(tmp_path)
    assert text.count("lu_table_template (tracepi_driver_template)") == 1
    assert text.count('driver_waveform_name : "tracepi_driver:rise";') == 1
    assert text.count('driver_waveform_name : "tracepi_driver:fall";') == 1
    assert text.count("lu_table_template (tracepi_A_ASAP7_75t_R_delay)") == 1


def test_differing_headers_refused(tmp_path):
    units = SimpleNamespace(**dict(vars(HEADER), time_unit="1ns"))
    sweep(tmp_path, "sweep-20261219T100000Z-aaaaaaaa", [(CELLS[0], "written")])
    sweep(tmp_path, "sweep-20261219T110000Z-bbbbbbbb", [(CELLS[1], "written")], units=units)
    with pytest.raises(merge.MergeError, match="header differs"):
        merge.merge(tmp_path)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_differing_driver_waveforms_refused(tmp_path, order):
    # two runs whose rising driver waveform differs at one level
    runs = [("sweep-20261219T100000Z-aaaaaaaa", CELLS[0], (0.0, 6.0, 12.0)),
            ("sweep-20261219T110000Z-bbbbbbbb", CELLS[1], (0.0, 6.5, 12.0))]
    for k in order:
        rid, name, rise = runs[k]
        sweep(tmp_path, rid, [(name, "written")], rise=rise)
    with pytest.raises(merge.MergeError, match="header differs"):
        merge.merge(tmp_path)
    assert not (tmp_path / "lib" / "tracepi_R_TT_0p55_kit.lib").exists()


def test_file_changed_after_its_manifest_refused(tmp_path):
    sweep(tmp_path, "sweep-20261219T100000Z-aaaaaaaa", [(CELLS[0], "written")])
    path = run_file(tmp_path, "sweep-20261219T100000Z-aaaaaaaa", CELLS[0], delay=11.0)
    with pytest.raises(merge.MergeError, match=f"{path}: changed since"):
        merge.merge(tmp_path)


def test_missing_file_refused(tmp_path):
    sweep(tmp_path, "sweep-20261219T100000Z-aaaaaaaa", [(CELLS[0], "written")])
    path = tmp_path / "runs" / "sweep-20261219T100000Z-aaaaaaaa" / "lib" / "R" / "TT" / "0p55" / "kit" / f"{CELLS[0]}.lib"
    path.unlink()
    with pytest.raises(merge.MergeError, match="missing"):
        merge.merge(tmp_path)


def test_manifest_without_hashes_refused_with_rerun(tmp_path):
    # a manifest of the earlier layout: the published copy relative to build, no SHA-256
    sweep(tmp_path, "sweep-20261219T100000Z-aaaaaaaa", [(CELLS[0], "written")])
    path = tmp_path / "lib" / "manifests" / "sweep-20261219T100000Z-aaaaaaaa.json"
    data = json.loads(path.read_text())
    for e in data["cells"]:
        e.pop("sha256")
        e["file"] = f"lib/cells/R/TT/0p55/kit/{e['cell']}.lib"
    path.write_text(json.dumps(data))
    with pytest.raises(merge.MergeError, match="rerun the sweep of A_ASAP7_75t_R"):
        merge.merge(tmp_path)


def test_garbled_manifest_refused(tmp_path):
    path = sweep(tmp_path, "sweep-20261219T100000Z-aaaaaaaa", [(CELLS[0], "written")])
    path.write_text(path.read_text()[:40])
    with pytest.raises(merge.MergeError, match="not a manifest"):
        merge.merge(tmp_path)


def test_garbled_cell_file_refused(tmp_path):
    with pytest.raises(merge.MergeError, match="no lu_table_template"):
        merge.split("/* Written by trace-pi */\nlibrary (x) {\n  cell (A) {\n  }\n}\n", tmp_path / "A.lib")
    with pytest.raises(merge.MergeError, match="2 cell groups"):
        merge.split("/* Written by trace-pi */\nlibrary (x) {\n  cell (A) {\n  }\n  cell (B) {\n  }\n}\n",
                    tmp_path / "A.lib")
    with pytest.raises(merge.MergeError, match="first line"):
        merge.split("library (x) {\n}\n", tmp_path / "A.lib")


def test_no_manifest_fails(tmp_path):
    with pytest.raises(merge.MergeError, match="no manifests"):
        merge.merge(tmp_path)


def test_manifest_entry_without_its_file_refused(tmp_path):
    path = sweep(tmp_path, "sweep-20261219T100000Z-aaaaaaaa", [(CELLS[0], "written")])
    data = json.loads(path.read_text())
    data["cells"][0].pop("file")
    path.write_text(json.dumps(data))
    with pytest.raises(merge.MergeError, match="an entry without file"):
        merge.merge(tmp_path)
