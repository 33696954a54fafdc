"""The study report: histogram bins, signoff's arcs items paired by arc, and runs that cannot be read."""
import json

import pytest

from tracepi import study


def test_histogram_edges_and_open_bins():
    rows = dict(study.histogram([-12.0, -5.0, -0.5, 0.0, 0.99, 1.0, 4.99, 5.0, 11.0]))
    assert rows["< -10"] == 1
    assert rows["[-5, -4)"] == 1          # -5 falls in the bin that starts at it
    assert rows["[-1, 0)"] == 1
    assert rows["[0, 1)"] == 2            # 0.0 and 0.99
    assert rows["[1, 2)"] == 1
    assert rows["[4, 5)"] == 1
    assert rows["[5, 10)"] == 1
    assert rows[">= 10"] == 1
    assert sum(rows.values()) == 9


# ---------------------------------------------------------------- signoff's arcs items

def item(name, table, least, greatest=None):
    """An arcs item as signoff's report.json holds it: ngspice_ps is the least and greatest time."""
    greatest = least if greatest is None else greatest
    return {"name": name, "status": "pass", "text": "", "gate": True, "table_ps": table, "ngspice_ps": [least, greatest]}


def report_folder(tmp_path, items, name="tracepi"):
    folder = tmp_path / name
    folder.mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps({"checks": {"arcs": {"status": "pass", "items": items}}}))
    return folder


def test_swapped_arcs_show_their_real_errors(tmp_path):
    # the tables of A-Y@(B) and A-Y@(!B) swapped: each is held to its own arc's time, in either order
    items = [item("XNOR2xp5_ASAP7_75t_R/tt_0p70_kit/delay/A-Y@(B)/rise", 30.0, 20.0),
             item("XNOR2xp5_ASAP7_75t_R/tt_0p70_kit/delay/A-Y@(!B)/rise", 20.0, 30.0)]
    first = study.signoff_errors(report_folder(tmp_path / "a", items))
    second = study.signoff_errors(report_folder(tmp_path / "b", items[::-1]))
    assert sorted(first["arcs"]["tt_0p70_kit"]) == pytest.approx([-100 / 3, 50.0])
    assert sorted(second["arcs"]["tt_0p70_kit"]) == pytest.approx([-100 / 3, 50.0])


def test_sense_in_the_name_keeps_twin_arcs_apart(tmp_path):
    items = [item("XNOR2xp5_ASAP7_75t_R/tt_0p70_kit/delay/A-Y~pos/rise", 20.0, 25.0),
             item("XNOR2xp5_ASAP7_75t_R/tt_0p70_kit/delay/A-Y~neg/rise", 25.0, 20.0)]
    errors = study.signoff_errors(report_folder(tmp_path, items))["arcs"]["tt_0p70_kit"]
    assert errors == pytest.approx([-20.0, 25.0])


def test_span_of_several_times_is_not_matched_to_its_nearer_end(tmp_path):
    # FAx1's SN: the table near the least of a span up to 2.5 times it (tt_0p70_kit, baseline run)
    items = [item("FAx1_ASAP7_75t_R/tt_0p70_kit/delay/A-SN@(!B&CI)+(B&!CI)/fall", 116.43, 114.86, 290.46),
             item("FAx1_ASAP7_75t_R/tt_0p70_kit/delay/A-CON/fall", 90.0, 80.0, 85.0),
             item("FAx1_ASAP7_75t_R/tt_0p70_kit/delay/B-CON/fall", 70.0, 80.0, 85.0),
             item("FAx1_ASAP7_75t_R/tt_0p70_kit/delay/CI-CON/fall", 50.0, 50.0, 50.0 * (1 + 1e-12))]
    errors = study.signoff_errors(report_folder(tmp_path, items))
    assert errors["arcs"] == {}
    spans = errors["spans"]["tt_0p70_kit"]
    assert [s["name"].split("/")[3] for s in spans] == ["A-SN@(!B&CI)+(B&!CI)", "A-CON", "B-CON", "CI-CON"]
    text = "\n".join(study.span_lines("spans", spans))
    assert "4 items, 2 tables inside their span, 2 outside" in text
    assert "A-CON/fall: +5.88%" in text and "B-CON/fall: -12.50%" in text


@pytest.mark.parametrize("name, values, message", [
    ("FAx1_ASAP7_75t_R/tt_0p70_kit/delay/A-CON", [80.0, 80.0], "does not give cell, corner, kind, arc and edge"),
    ("FAx1_ASAP7_75t_R/tt_0p70_kit/energy/A-CON/fall", [80.0, 80.0], "does not give cell"),
    ("FAx1_ASAP7_75t_R/tt_0p70_kit/delay/A-CON/fall", [], "no ngspice time"),
    ("FAx1_ASAP7_75t_R/tt_0p70_kit/delay/A-CON/fall", [80.0], "no ngspice time"),
    ("FAx1_ASAP7_75t_R/tt_0p70_kit/delay/A-CON/fall", [0.0, 80.0], "no ngspice time"),
])
def test_unpairable_item_is_an_error(tmp_path, name, values, message):
    bad = {"name": name, "status": "fail", "text": "in ngspice CON never crosses", "gate": True, "table_ps": 80.0,
           "ngspice_ps": values}
    with pytest.raises(study.StudyError, match=message):
        study.signoff_errors(report_folder(tmp_path, [bad]))


def test_one_arc_named_twice_is_an_error(tmp_path):
    items = [item("XNOR2xp5_ASAP7_75t_R/tt_0p70_kit/delay/A-Y@(B)/rise", 30.0, 20.0)] * 2
    with pytest.raises(study.StudyError, match="name one arc"):
        study.signoff_errors(report_folder(tmp_path, items))


def test_missing_or_garbled_report_is_an_error(tmp_path):
    with pytest.raises(study.StudyError, match="no signoff report"):
        study.signoff_errors(tmp_path)
    (tmp_path / "report.json").write_text("{")
    with pytest.raises(study.StudyError, match="no signoff report"):
        study.signoff_errors(tmp_path)
    (tmp_path / "report.json").write_text(json.dumps({"checks": {}}))
    with pytest.raises(study.StudyError, match="no items of signoff's arcs check"):
        study.signoff_errors(tmp_path)


# ---------------------------------------------------------------- the command on runs that cannot be read

RID = "sweep-20261219T100000Z-aaaaaaaa"


def run_main(tmp_path, capsys, *args):
    code = study.main(["--build", str(tmp_path), *args])
    out, err = capsys.readouterr()
    return code, out, err


def test_unfinished_run_is_one_line_and_status_1(tmp_path, capsys):
    (tmp_path / "runs" / RID / "lib").mkdir(parents=True)
    code, out, err = run_main(tmp_path, capsys, "--run", RID)
    assert code == 1 and out == ""
    assert err.count("\n") == 1 and "Traceback" not in err
    assert f"run {RID} is unfinished" in err and "record.json is missing" in err


def test_missing_run_and_no_runs_are_status_1(tmp_path, capsys):
    code, _, err = run_main(tmp_path, capsys, "--run", RID)
    assert code == 1 and f"run {RID}: no folder" in err
    code, _, err = run_main(tmp_path, capsys)
    assert code == 1 and "no completed run under" in err


@pytest.mark.parametrize("text, message", [("{", "is not JSON"), (json.dumps({"run_id": RID}), "has no command")])
def test_garbled_record_is_status_1(tmp_path, capsys, text, message):
    (tmp_path / "runs" / RID).mkdir(parents=True)
    (tmp_path / "runs" / RID / "record.json").write_text(text)
    code, _, err = run_main(tmp_path, capsys, "--run", RID)
    assert code == 1 and message in err and err.count("\n") == 1


def test_run_without_its_id_is_a_usage_error(tmp_path, capsys):
    with pytest.raises(SystemExit) as e:
        study.main(["--build", str(tmp_path), "--run"])
    assert e.value.code == 2


def test_signoff_folder_without_report_is_status_1(tmp_path, capsys):
    (tmp_path / "runs" / RID).mkdir(parents=True)
    record = {"run_id": RID, "command": "tracepi sweep", "threshold_set": "kit", "wall_s": 1.0,
              "options": {"workers": 1}, "report": {}}
    (tmp_path / "runs" / RID / "record.json").write_text(json.dumps(record))
    code, out, _ = run_main(tmp_path, capsys, "--run", RID)
    assert code == 0 and f"run {RID}" in out
    code, out, err = run_main(tmp_path, capsys, "--run", RID, "--signoff", str(tmp_path / "signoff" / "tracepi"))
    assert code == 1 and out == "" and "no signoff report" in err and err.count("\n") == 1


def test_garbled_reference_table_is_an_error(tmp_path):
    folder = report_folder(tmp_path, [item("BUFx4_ASAP7_75t_R/tt_0p70_kit/delay/A-Y/rise", 20.0, 20.0)])
    (folder / "models").mkdir()
    (folder / "models" / "reference.tt_0p70_kit.csv").write_text("own_ps,kit_ps\n20.5,20\n21,\n")
    with pytest.raises(study.StudyError, match="reference.tt_0p70_kit.csv: a row without numbers"):
        study.signoff_errors(folder)
    (folder / "models" / "reference.tt_0p70_kit.csv").write_text("own_ps,kit_ps\n20.5,20\n")
    assert study.signoff_errors(folder)["reference"]["tt_0p70_kit"] == pytest.approx([2.5])


# ---------------------------------------------------------------- other runs of the same sweep

def _record(rid, written, run, cached, **options):
    opts = {"flavours": ["R"], "corner": "TT", "cells": ["BUFx4"], "vdd_step": 0.05, "vdd_min": None,
            "thresholds": None, "workers": 2}
    opts.update(options)
    return {"run_id": rid, "command": "tracepi sweep", "threshold_set": "kit", "wall_s": 10.0, "options": opts,
            "commit": "abc", "ngspice_s": 16.0,
            "report": {"cells": [{"cell": c, "flavour": c.rsplit("_", 1)[1], "corner": "TT", "thr": "kit", "vdd": v}
                                 for c, v in written]},
            "points": [{"run": run, "cached": cached, "failed": 0}]}


R_CELLS = [("BUFx4_ASAP7_75t_R", 0.7), ("BUFx4_ASAP7_75t_R", 0.65)]
L_CELLS = [("BUFx4_ASAP7_75t_L", 0.7)]


def test_other_runs_a_flavour_each_add_up_beside_the_whole_run():
    whole = _record("sweep-w", R_CELLS + L_CELLS, 0, 600, flavours=["R", "L"], workers=8)
    first = _record("sweep-r", list(reversed(R_CELLS)), 400, 0, flavours=["R"], workers=8)
    second = _record("sweep-l", L_CELLS, 200, 0, flavours=["L"], workers=8)
    text = "\n".join(study.other_lines(whole, [first, second]))
    # 400 points in 10 s: 40 a second; 10 s over 16 s of ngspice on 8 workers: 5.00
    assert "| sweep-r | `tracepi sweep` | abc | 400 | 0 | 0 | 10 | 8 | 40.00 | 5.00 | none | none |" in text
    assert "| sweep-l | `tracepi sweep` | abc | 200 | 0 | 0 | 10 | 8 | 20.00 | 5.00 | none | none |" in text
    assert "Together: 600 points run in 20 s of wall time, 30.00 points run a second." in text
    assert study.other_lines(whole, []) == []


@pytest.mark.parametrize("change, message", [
    ({"options": {"corner": "FF"}}, "its corner differ"),
    ({"options": {"cells": ["FAx1"], "vdd_min": 0.6}}, "its cells, vdd_min differ"),
    ({"options": {"flavours": ["SL"]}, "cells": []}, "its flavours differ"),
])
def test_another_sweep_or_other_files_are_refused(change, message):
    whole = _record("sweep-w", R_CELLS + L_CELLS, 0, 600, flavours=["R", "L"])
    other = _record("sweep-b", change.get("cells", R_CELLS), 400, 0, **change.get("options", {}))
    with pytest.raises(study.StudyError, match=message):
        study.other_lines(whole, [other])


def test_other_runs_name_what_they_wrote_differently_in_both_directions():
    whole = _record("sweep-w", R_CELLS + L_CELLS, 0, 600, flavours=["R", "L"])
    fewer = _record("sweep-r", R_CELLS[:1], 400, 0)
    more = _record("sweep-r2", R_CELLS + [("BUFx4_ASAP7_75t_R", 0.6)], 400, 0)
    text = "\n".join(study.other_lines(whole, [fewer, more]))
    assert "| 1.25 | none | BUFx4_ASAP7_75t_R 0p65 |" in text
    assert "| 1.25 | BUFx4_ASAP7_75t_R 0p60 | none |" in text


def test_other_needs_one_run(tmp_path, capsys):
    code, out, err = run_main(tmp_path, capsys, "--run", RID, "--run", RID, "--other", RID)
    assert code == 1 and out == "" and "--other needs exactly one --run" in err
