"""`make lib`: one library per flavour, corner, supply and threshold set, from the published cells
(architecture, sections 7 and 9).

Every manifest records each cell its run attempted, written or left out. For each cell the newest
record across complete manifests decides: a written cell's file is merged, a left-out cell is not,
so a later run of other cells never drops this run's (issue 5, case 4). Cells whose library headers
differ are refused.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

CELL_START = "  lu_table_template (tracepi_"


class MergeError(Exception):
    pass


def split(text: str, path: Path) -> tuple[str, str]:
    """(header, cell part) of a per-cell file written by liberty/write.py."""
    at = text.find(CELL_START)
    end = text.rstrip().rfind("}")
    if at < 0 or end < at:
        raise MergeError(f"{path}: not a per-cell library written by trace-pi")
    head = text[:at]
    body = text[at:end]
    lines = head.splitlines()
    if not lines or not lines[0].startswith("/* Written by trace-pi"):
        raise MergeError(f"{path}: first line is not trace-pi's comment")
    return "\n".join(lines[1:]) + "\n", body


def newest_records(build: Path) -> dict:
    """{(flavour, corner, vdd, thr): {cell: record}} from the newest complete manifest naming each cell."""
    mdir = build / "lib" / "manifests"
    if not mdir.is_dir():
        raise MergeError(f"{mdir}: no manifests; run `tracepi sweep` first")
    found: dict = {}
    for m in sorted(mdir.glob("*.json")):
        data = json.loads(m.read_text())
        if not data.get("complete"):
            continue
        rid = data["run_id"]
        for e in data["cells"]:
            key = (e["flavour"], e["corner"], e["vdd"], e["thr"])
            prev = found.setdefault(key, {}).get(e["cell"])
            if prev is None or rid > prev["run_id"]:
                found[key][e["cell"]] = dict(e, run_id=rid)
    return found


def merge(build: str | Path) -> list[Path]:
    build = Path(build)
    written = []
    for (fl, corner, vdd, thr), cells in sorted(newest_records(build).items()):
        parts, header, first = [], None, None
        for cell, rec in sorted(cells.items()):
            if rec["status"] != "written":
                continue
            path = build / rec["file"]
            head, body = split(path.read_text(), path)
            if header is None:
                header, first = head, path
            elif head != header:
                raise MergeError(f"{path}: library header differs from {first}'s; refusing to merge")
            parts.append(body)
        if not parts:
            continue
        runs = sorted({r["run_id"] for r in cells.values() if r["status"] == "written"})
        out = build / "lib" / f"tracepi_{fl}_{corner}_{vdd}_{thr}.lib"
        text = (f"/* Merged by trace-pi (tracepi/liberty/merge.py) from runs {', '.join(runs)}. */\n"
                + header + "".join(parts) + "}\n")
        out.write_text(text)
        written.append(out)
    return written


def main(build: str = "build") -> int:
    try:
        for p in merge(build):
            print(p)
    except MergeError as e:
        print(f"tracepi merge: {e}", file=sys.stderr)
        return 1
    return 0
