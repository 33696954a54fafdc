"""The CI check on `signoff/pending`: every row is `key reason`, and no row stands for an accuracy
gate (kit median, unseen points, timed paths), which must fail CI when missed instead of waiting
on the list (architecture, section 11).

A gate row is one whose check names a gate: signoff's `reference` check (the kit median), or the
project's `unseen` and `gate` keys, in any part of the key.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

GATE_PARTS = re.compile(r"^(reference|unseen|unseen_points|gate|path_gate|kit_median)$", re.IGNORECASE)
ROW = re.compile(r"^(\S+)\s+(\S.*)$")


class PendingError(Exception):
    pass


def rows(text: str, path: str = "signoff/pending") -> list[tuple[str, str]]:
    out = []
    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        m = ROW.match(line)
        if not m:
            raise PendingError(f"{path}:{n}: a row is `key reason`, got {line!r}")
        key, reason = m.groups()
        if ":" not in key:
            raise PendingError(f"{path}:{n}: key {key!r} is not NAME:CHECK[:ITEM]")
        out.append((key, reason))
    return out


def gate_rows(entries: list[tuple[str, str]]) -> list[str]:
    return [k for k, _ in entries if any(GATE_PARTS.match(part) for part in re.split(r"[:/]", k))]


def main(argv=None) -> int:
    path = Path((argv or sys.argv[1:] or ["signoff/pending"])[0])
    if not path.is_file():
        print(f"pending check: {path} not found", file=sys.stderr)
        return 1
    try:
        entries = rows(path.read_text(), str(path))
    except PendingError as e:
        print(f"pending check: {e}", file=sys.stderr)
        return 1
    gates = gate_rows(entries)
    if gates:
        print(f"pending check: accuracy gates may not wait on {path}: {', '.join(gates)}", file=sys.stderr)
        return 1
    print(f"pending check: {len(entries)} rows, none of them an accuracy gate")
    return 0


if __name__ == "__main__":
    sys.exit(main())
