"""Publishing a run: copies for signoff, then the manifest; a kill at any step leaves a state that merge reads."""
import hashlib
import json
import os

import pytest

from tracepi.liberty import merge, publish
from test_merge import CELLS, merged_text, run_file

OLD, NEW = "sweep-20261219T100000Z-aaaaaaaa", "sweep-20261219T110000Z-bbbbbbbb"


class Killed(Exception):
    pass


def written(build, rid, delay):
    return [("R", "TT", 0.55, "kit", name, run_file(build, rid, name, delay=delay)) for name in CELLS[:2]]


def published(build):
    folder = build / "lib" / "cells" / "R" / "TT" / "0p55" / "kit"
    return {p.name: p.read_bytes() for p in folder.iterdir()}


def check_merge_matches_manifests(build):
    """Every merged cell is the body of the file its newest manifest names, with that file's hash."""
    merge.merge(build)
    text = merged_text(build)
    for key, cells in merge.newest_records(build).items():
        for name, record in cells.items():
            data = (build / record["file"]).read_bytes()
            assert hashlib.sha256(data).hexdigest() == record["sha256"]
            assert merge.split(data.decode(), build / record["file"])[1] in text


def test_manifest_names_the_run_files_and_their_hashes(tmp_path):
    files = written(tmp_path, OLD, 10.0)
    path = publish.publish(tmp_path, OLD, files, [("R", "TT", 0.5, "kit", CELLS[2], "floor: logic fails")])
    assert path == tmp_path.resolve() / "lib" / "manifests" / f"{OLD}.json"
    data = json.loads(path.read_text())
    assert data["run_id"] == OLD and data["complete"] is True
    entries = {(e["cell"], e["vdd"]): e for e in data["cells"]}
    for *_, name, file in files:
        e = entries[(name, "0p55")]
        assert e["status"] == "written"
        assert e["file"] == f"runs/{OLD}/lib/R/TT/0p55/kit/{name}.lib"
        assert e["sha256"] == hashlib.sha256(file.read_bytes()).hexdigest()
    assert entries[(CELLS[2], "0p50")] == {"flavour": "R", "corner": "TT", "vdd": "0p50", "thr": "kit", "cell": CELLS[2],
                                          "status": "left_out", "reason": "floor: logic fails"}
    assert published(tmp_path) == {f"{name}.lib": file.read_bytes() for *_, name, file in files}
    assert all(f.is_file() for *_, f in files)      # copied, not moved


def test_a_waveform_file_beside_a_written_file_is_named_with_its_digest(tmp_path):
    files = written(tmp_path, OLD, 10.0)
    waves = files[0][-1].with_suffix(".waves.json")
    waves.write_text('{"cell": "made"}\n')
    data = json.loads(publish.publish(tmp_path, OLD, files, []).read_text())
    entries = {e["cell"]: e for e in data["cells"]}
    first, second = entries[files[0][4]], entries[files[1][4]]
    assert first["waves"] == f"runs/{OLD}/lib/R/TT/0p55/kit/{files[0][4]}.waves.json"
    assert first["waves_sha256"] == hashlib.sha256(waves.read_bytes()).hexdigest()
    assert "waves" not in second and "waves_sha256" not in second


def test_file_outside_the_run_folder_refused(tmp_path):
    files = written(tmp_path, OLD, 10.0)
    with pytest.raises(publish.PublishError, match="not in the run's own folder"):
        publish.publish(tmp_path, NEW, files, [])
    assert not (tmp_path / "lib").exists()


def test_cell_listed_twice_refused(tmp_path):
    files = written(tmp_path, OLD, 10.0)
    with pytest.raises(publish.PublishError, match="listed twice"):
        publish.publish(tmp_path, OLD, files, [("R", "TT", 0.55, "kit", CELLS[0], "gate missed")])
    assert not (tmp_path / "lib").exists()


def test_missing_run_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        publish.publish(tmp_path, OLD, [("R", "TT", 0.55, "kit", CELLS[0], tmp_path / "runs" / OLD / "lib" / "A.lib")], [])


# publish of NEW makes three renames (two copies, then the manifest) and three fsyncs, one a file
@pytest.mark.parametrize("step", range(3))
@pytest.mark.parametrize("where", ["replace", "fsync"])
def test_kill_at_each_step_leaves_old_or_new(tmp_path, monkeypatch, where, step):
    old = written(tmp_path, OLD, 10.0)
    publish.publish(tmp_path, OLD, old, [])
    before = published(tmp_path)
    new = written(tmp_path, NEW, 20.0)
    calls = []
    real = getattr(os, where)

    def dying(*args):
        calls.append(args)
        if len(calls) == step + 1:
            raise Killed(f"{where} number {step + 1}")
        return real(*args)

    monkeypatch.setattr(os, where, dying)
    with pytest.raises(Killed):
        publish.publish(tmp_path, NEW, new, [])
    monkeypatch.undo()

    # the manifests are the old state, each copy whole (old or new), no temporary file left
    assert sorted(p.name for p in (tmp_path / "lib" / "manifests").iterdir()) == [f"{OLD}.json"]
    now = published(tmp_path)
    assert set(now) == set(before)
    for name, data in now.items():
        assert data in (before[name], (tmp_path / "runs" / NEW / "lib" / "R" / "TT" / "0p55" / "kit" / name).read_bytes())
    check_merge_matches_manifests(tmp_path)
    assert f"from runs {OLD}." in merged_text(tmp_path)

    # the same run published again completes
    publish.publish(tmp_path, NEW, new, [])
    check_merge_matches_manifests(tmp_path)
    assert f"from runs {NEW}." in merged_text(tmp_path)


def test_completed_publish_is_the_new_state(tmp_path):
    publish.publish(tmp_path, OLD, written(tmp_path, OLD, 10.0), [])
    new = written(tmp_path, NEW, 20.0)
    publish.publish(tmp_path, NEW, new, [])
    assert published(tmp_path) == {f"{name}.lib": file.read_bytes() for *_, name, file in new}
    check_merge_matches_manifests(tmp_path)
    assert f"from runs {NEW}." in merged_text(tmp_path)


def test_kill_while_merge_writes_keeps_the_old_library(tmp_path, monkeypatch):
    publish.publish(tmp_path, OLD, written(tmp_path, OLD, 10.0), [])
    merge.merge(tmp_path)
    before = merged_text(tmp_path)
    publish.publish(tmp_path, NEW, written(tmp_path, NEW, 20.0), [])

    def dying(*args):
        raise Killed("replace")

    monkeypatch.setattr(os, "replace", dying)
    with pytest.raises(Killed):
        merge.merge(tmp_path)
    monkeypatch.undo()
    assert merged_text(tmp_path) == before
    assert sorted(p.name for p in (tmp_path / "lib").iterdir()) == ["cells", "manifests", "tracepi_R_TT_0p55_kit.lib"]
