"""Publishing a completed run: the copies that signoff reads, then the manifest that `make lib` reads.

A run writes its Liberty files into its own folder (build/runs/<run-id>/lib) and never writes them
again once it completes. The manifest names those files with their SHA-256, so that `tracepi merge`
reads exactly what the run wrote and refuses a file changed since. The copies under build/lib/cells
and the manifest are each written to a temporary name and renamed, the manifest last: a run killed at
any step leaves every manifest pointing at whole files that match it.
"""
from __future__ import annotations

import hashlib
import json
import os
from pathlib import Path

from ..units import vdd_name


class PublishError(Exception):
    pass


def write_atomic(path: Path, data: bytes) -> None:
    """Write to a temporary name in the same folder, then rename over path."""
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.parent / f".{path.name}.{os.getpid()}.tmp"
    try:
        with open(temporary, "wb") as f:
            f.write(data)
            f.flush()
            os.fsync(f.fileno())
        os.replace(temporary, path)
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise


def sha256(data: bytes) -> str:
    return hashlib.sha256(data).hexdigest()


def published_path(build: Path, flavour: str, corner: str, vdd: float, thr: str, cell: str) -> Path:
    return build / "lib" / "cells" / flavour / corner / vdd_name(vdd) / thr / f"{cell}.lib"


def manifest_entries(build: Path, run_id: str, written: list, left_out: list) -> tuple[list, list]:
    """(manifest entries, [(file bytes, published path)]); a file outside the run's folder or a cell
    named twice at one step is refused."""
    own = build / "runs" / run_id / "lib"
    entries, copies, seen = [], [], set()
    for flavour, corner, vdd, thr, cell, path in written:
        path = Path(path).resolve()
        if not path.is_relative_to(own):
            raise PublishError(f"{path}: not in the run's own folder {own}; a published file must not be written again")
        data = path.read_bytes()
        entry = {"flavour": flavour, "corner": corner, "vdd": vdd_name(vdd), "thr": thr, "cell": cell,
                 "status": "written", "file": str(path.relative_to(build)), "sha256": sha256(data)}
        # the arcs' output waveforms beside the file, named with their own digest
        waves = path.with_suffix(".waves.json")
        if waves.is_file():
            entry.update(waves=str(waves.relative_to(build)), waves_sha256=sha256(waves.read_bytes()))
        entries.append(entry)
        copies.append((data, published_path(build, flavour, corner, vdd, thr, cell)))
    for flavour, corner, vdd, thr, cell, reason in left_out:
        entries.append({"flavour": flavour, "corner": corner, "vdd": vdd_name(vdd), "thr": thr, "cell": cell,
                        "status": "left_out", "reason": reason})
    for e in entries:
        key = (e["flavour"], e["corner"], e["vdd"], e["thr"], e["cell"])
        if key in seen:
            raise PublishError(f"run {run_id}: {' '.join(key)} is listed twice")
        seen.add(key)
    return entries, copies


def publish(build: Path, run_id: str, written: list, left_out: list) -> Path:
    """Copy each written file to build/lib/cells, then write the run's manifest; returns its path.

    written: [(flavour, corner, vdd in volts, thr, cell, path in build/runs/<run_id>/lib)];
    left_out: [(flavour, corner, vdd in volts, thr, cell, reason)].
    """
    build = Path(build).resolve()
    entries, copies = manifest_entries(build, run_id, written, left_out)
    for data, path in copies:
        write_atomic(path, data)
    manifest = build / "lib" / "manifests" / f"{run_id}.json"
    text = json.dumps({"run_id": run_id, "complete": True, "cells": entries}, indent=1) + "\n"
    write_atomic(manifest, text.encode())
    return manifest
