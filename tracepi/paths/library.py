"""The mapping library of each step (DR4): the cells of cells/mapping.txt that are written at every step
of the range, merged under one header. A cell left out at any step is mapped onto at none of them."""
from __future__ import annotations

from pathlib import Path

from .. import kit
from ..liberty import merge
from ..liberty.publish import write_atomic
from ..units import vdd_name


class LibraryError(Exception):
    pass


def usable_cells(records: dict, names: list, flavour: str, corner: str, thr: str,
                 supplies: list) -> tuple[list, list]:
    """(cells written at every step, [(cell, reason)] for the others), in the order of `names`."""
    usable, excluded = [], []
    for name in names:
        reasons = []
        for v in supplies:
            record = records.get((flavour, corner, vdd_name(v), thr), {}).get(name)
            if record is None:
                reasons.append(f"not characterised at {vdd_name(v)}")
            elif record["status"] != "written":
                reasons.append(f"left out at {vdd_name(v)}: {record.get('reason', 'no reason recorded')}")
        if reasons:
            excluded.append((name, "; ".join(reasons)))
        else:
            usable.append(name)
    return usable, excluded


def mapping_libraries(build: Path, bases: list, flavour: str, corner: str, thr: str, supplies: list,
                      folder: Path) -> tuple[dict, list]:
    """({vdd: path of the step's mapping library}, excluded cells with their reasons)."""
    records = merge.newest_records(Path(build))
    names = [kit.full_name(b, flavour) for b in bases]
    usable, excluded = usable_cells(records, names, flavour, corner, thr, supplies)
    if not usable:
        raise LibraryError(f"no mapping cell is written at every step from {vdd_name(supplies[0])} to "
                           f"{vdd_name(supplies[-1])} ({flavour} {corner} {thr}): "
                           + "; ".join(f"{n}: {r}" for n, r in excluded))
    folder.mkdir(parents=True, exist_ok=True)
    libraries = {}
    for v in supplies:
        cells = records[(flavour, corner, vdd_name(v), thr)]
        text = merge.library_text(Path(build), {n: cells[n] for n in usable})
        path = folder / f"tracepi_{flavour}_{corner}_{vdd_name(v)}_{thr}_mapping.lib"
        write_atomic(path, text.encode())
        libraries[v] = path
    return libraries, excluded
