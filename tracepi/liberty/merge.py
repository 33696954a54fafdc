"""`make lib`: one library per flavour, corner, supply and threshold set, from the published cells.

Every manifest records each cell its run attempted, written or left out. For each cell the newest
record across complete manifests decides: a written cell's file is merged, a left-out cell is not, so
a later run of other cells never drops this run's. A written record names the run's own file and its
SHA-256; a file that no longer matches is refused. The header, with the driver template and both
driver waveforms, must be the same for every cell of a library.
"""
from __future__ import annotations

import json
import re
import sys
from pathlib import Path

from .publish import sha256, write_atomic

CELL_LINE = re.compile(r"^  cell \((\S+)\) \{$", re.M)


class MergeError(Exception):
    pass


def split(text: str, path: Path) -> tuple[str, str]:
    """(header, cell part) of a per-cell file written by liberty/write.py. The header runs up to the
    cell's own templates, so it holds the driver template and both driver waveforms."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("/* Written by trace-pi"):
        raise MergeError(f"{path}: first line is not trace-pi's comment")
    names = CELL_LINE.findall(text)
    if len(names) != 1:
        raise MergeError(f"{path}: {len(names)} cell groups; a per-cell library written by trace-pi has one")
    at = text.find(f"\n  lu_table_template (tracepi_{names[0]}_")
    end = text.rstrip().rfind("}")
    if at < 0 or end < at:
        raise MergeError(f"{path}: no lu_table_template of {names[0]} before its cell group")
    return "\n".join(text[:at + 1].splitlines()[1:]) + "\n", text[at + 1:end]


ENTRY_KEYS = ("flavour", "corner", "vdd", "thr", "cell", "status")


def read_manifest(path: Path) -> dict:
    try:
        data = json.loads(path.read_text())
    except ValueError as e:
        raise MergeError(f"{path}: not a manifest written by `tracepi sweep` ({e})")
    if not isinstance(data, dict) or not isinstance(data.get("run_id"), str) or not isinstance(data.get("cells"), list):
        raise MergeError(f"{path}: not a manifest written by `tracepi sweep` (no run_id or cells)")
    for e in data["cells"]:
        missing = [k for k in ENTRY_KEYS + (("file",) if e.get("status") == "written" else ()) if k not in e]
        if missing:
            raise MergeError(f"{path}: an entry without {', '.join(missing)}: {e}")
    return data


def newest_records(build: Path) -> dict:
    """{(flavour, corner, vdd, thr): {cell: record}} from the newest complete manifest naming each cell."""
    folder = build / "lib" / "manifests"
    if not folder.is_dir():
        raise MergeError(f"{folder}: no manifests; run `tracepi sweep` first")
    found: dict = {}
    for path in sorted(folder.glob("*.json")):
        data = read_manifest(path)
        if not data.get("complete"):
            continue
        run_id = data["run_id"]
        for e in data["cells"]:
            key = (e["flavour"], e["corner"], e["vdd"], e["thr"])
            previous = found.setdefault(key, {}).get(e["cell"])
            if previous is None or run_id > previous["run_id"]:
                found[key][e["cell"]] = dict(e, run_id=run_id, manifest=str(path))
    return found


def cell_text(build: Path, record: dict) -> str:
    """The run's own file that a written record names, whole and unchanged since its manifest."""
    if "sha256" not in record:
        raise MergeError(f"{record['manifest']}: written before manifests named each file's SHA-256; "
                         f"rerun the sweep of {record['cell']} ({record['flavour']} {record['corner']} "
                         f"{record['vdd']} {record['thr']})")
    path = build / record["file"]
    if not path.is_file():
        raise MergeError(f"{path}: named by {record['manifest']} but missing")
    data = path.read_bytes()
    if sha256(data) != record["sha256"]:
        raise MergeError(f"{path}: changed since {record['manifest']} was written (SHA-256 differs); "
                         f"refusing to merge it")
    return data.decode()


def library_text(build: Path, cells: dict) -> str | None:
    """One library from the written records of {cell: record}, under their common header; None when
    no record is written."""
    parts, header, first = [], None, None
    for cell, record in sorted(cells.items()):
        if record["status"] != "written":
            continue
        path = build / record["file"]
        head, body = split(cell_text(build, record), path)
        if header is None:
            header, first = head, path
        elif head != header:
            raise MergeError(f"{path}: library header differs from {first}'s; refusing to merge")
        parts.append(body)
    if not parts:
        return None
    runs = sorted({r["run_id"] for r in cells.values() if r["status"] == "written"})
    return (f"/* Merged by trace-pi (tracepi/liberty/merge.py) from runs {', '.join(runs)}. */\n"
            + header + "".join(parts) + "}\n")


def merge(build: str | Path) -> list[Path]:
    """Write each merged library once every one has been read and checked; a library whose every
    cell is now left out is removed."""
    build = Path(build)
    texts, empty = {}, []
    for (flavour, corner, vdd, thr), cells in sorted(newest_records(build).items()):
        out = build / "lib" / f"tracepi_{flavour}_{corner}_{vdd}_{thr}.lib"
        text = library_text(build, cells)
        if text is None:
            empty.append(out)
        else:
            texts[out] = text
    for out, text in texts.items():
        write_atomic(out, text.encode())
    for out in empty:
        out.unlink(missing_ok=True)
    return list(texts)


def main(build: str = "build") -> int:
    try:
        for path in merge(build):
            print(path)
    except MergeError as e:
        print(f"tracepi merge: {e}", file=sys.stderr)
        return 1
    return 0
