"""`make lib`: each cell's newest record across complete manifests decides (issue 5, case 4)."""
import json

import pytest

from tracepi.liberty import merge

HEAD = "library (tracepi_R_TT_0p55_kit) {\n  time_unit : \"1ps\";\n"


def cell_file(build, rid, cell, head=HEAD):
    p = build / "lib" / "cells" / "R" / "TT" / "0p55" / "kit" / f"{cell}.lib"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(f"/* Written by trace-pi (tracepi/liberty/write.py) from its own ngspice runs, run {rid}. */\n"
                 + head + f"  lu_table_template (tracepi_{cell}_delay) {{\n  }}\n  cell ({cell}) {{\n  }}\n}}\n")
    return str(p.relative_to(build))


def manifest(build, rid, cells, complete=True):
    d = build / "lib" / "manifests"
    d.mkdir(parents=True, exist_ok=True)
    entries = []
    for cell, status in cells:
        e = {"flavour": "R", "corner": "TT", "vdd": "0p55", "thr": "kit", "cell": cell, "status": status}
        if status == "written":
            e["file"] = cell_file(build, rid, cell)
        else:
            e["reason"] = "unseen-point gate missed"
        entries.append(e)
    (d / f"{rid}.json").write_text(json.dumps({"run_id": rid, "complete": complete, "cells": entries}))


def merged_cells(build):
    text = (build / "lib" / "tracepi_R_TT_0p55_kit.lib").read_text()
    return sorted(c for c in ("A_ASAP7_75t_R", "B_ASAP7_75t_R", "C_ASAP7_75t_R") if f"cell ({c})" in text)


def test_later_run_of_other_cells_keeps_earlier_cells(tmp_path):
    manifest(tmp_path, "sweep-20261219T100000Z-aaaaaaaa", [("A_ASAP7_75t_R", "written"), ("B_ASAP7_75t_R", "written")])
    manifest(tmp_path, "sweep-20261219T110000Z-bbbbbbbb", [("C_ASAP7_75t_R", "written")])
    merge.merge(tmp_path)
    assert merged_cells(tmp_path) == ["A_ASAP7_75t_R", "B_ASAP7_75t_R", "C_ASAP7_75t_R"]


def test_newest_left_out_record_removes_cell_in_either_order(tmp_path):
    manifest(tmp_path, "sweep-20261219T100000Z-aaaaaaaa", [("A_ASAP7_75t_R", "written"), ("B_ASAP7_75t_R", "written")])
    manifest(tmp_path, "sweep-20261219T110000Z-bbbbbbbb", [("B_ASAP7_75t_R", "left_out")])
    merge.merge(tmp_path)
    assert merged_cells(tmp_path) == ["A_ASAP7_75t_R"]


def test_older_left_out_record_does_not_remove_newer_written(tmp_path):
    manifest(tmp_path, "sweep-20261219T110000Z-bbbbbbbb", [("B_ASAP7_75t_R", "written")])
    manifest(tmp_path, "sweep-20261219T100000Z-aaaaaaaa", [("B_ASAP7_75t_R", "left_out")])
    merge.merge(tmp_path)
    assert merged_cells(tmp_path) == ["B_ASAP7_75t_R"]


def test_incomplete_manifest_is_ignored(tmp_path):
    manifest(tmp_path, "sweep-20261219T100000Z-aaaaaaaa", [("A_ASAP7_75t_R", "written")])
    manifest(tmp_path, "sweep-20261219T110000Z-bbbbbbbb", [("A_ASAP7_75t_R", "left_out")], complete=False)
    merge.merge(tmp_path)
    assert merged_cells(tmp_path) == ["A_ASAP7_75t_R"]


def test_differing_headers_refused(tmp_path):
    manifest(tmp_path, "sweep-20261219T100000Z-aaaaaaaa", [("A_ASAP7_75t_R", "written"), ("B_ASAP7_75t_R", "written")])
    cell_file(tmp_path, "x", "B_ASAP7_75t_R", head=HEAD.replace("1ps", "1ns"))
    with pytest.raises(merge.MergeError, match="header differs"):
        merge.merge(tmp_path)


def test_no_manifest_fails(tmp_path):
    with pytest.raises(merge.MergeError):
        merge.merge(tmp_path)
