"""Result cache for ngspice runs.

A run is identified by a SHA-256 over everything that decides its result:
the deck text, the bytes of every file the deck includes (in the order
given), and the ngspice version line.  Each part is preceded by its length
as 8 bytes big-endian, so moving bytes from one part to the next changes
the key.  File names are not hashed, only contents: the deck text already
names the files it includes.

An entry is root/<key[:2]>/<key>.json holding {"key": ..., "value": ...}.
It is written to a temporary file in the same directory and moved into
place with os.replace, which is atomic on one file system, so a reader sees
either the old entry or the new one, never half of one.  An entry that does
not parse, or whose stored key is not the key asked for, is a miss; the
next put for that key overwrites it.

Values are JSON objects and must survive a JSON round trip unchanged: no
NaN or infinity (not JSON), no tuples, no non-string dict keys.
"""

import hashlib
import json
import os
import re
import tempfile
from pathlib import Path

_KEY = re.compile(r"[0-9a-f]{64}")


def key(deck_text: str, included_files, ngspice_version: str) -> str:
    """SHA-256 hex digest identifying one ngspice run."""
    if not isinstance(deck_text, str):
        raise TypeError(f"deck_text must be str, got {type(deck_text).__name__}")
    if not isinstance(ngspice_version, str):
        raise TypeError(
            f"ngspice_version must be str, got {type(ngspice_version).__name__}"
        )
    if not ngspice_version.strip() or "\n" in ngspice_version or "\r" in ngspice_version:
        raise ValueError(
            f"ngspice_version must be one non-blank line, got {ngspice_version!r}"
        )
    if isinstance(included_files, (str, bytes, os.PathLike)):
        raise TypeError("included_files must be a list of paths, not a single path")

    digest = hashlib.sha256()

    def part(data: bytes):
        digest.update(len(data).to_bytes(8, "big"))
        digest.update(data)

    part(deck_text.encode("utf-8"))
    for path in included_files:
        path = Path(path)
        try:
            content = path.read_bytes()
        except FileNotFoundError as exc:
            raise FileNotFoundError(f"included file not found: {path}") from exc
        part(content)
    part(ngspice_version.encode("utf-8"))
    return digest.hexdigest()


class Cache:
    """Directory of cached run results, one JSON file per key."""

    def __init__(self, root):
        self.root = Path(root)
        self.root.mkdir(parents=True, exist_ok=True)

    def path(self, key: str) -> Path:
        if not isinstance(key, str) or not _KEY.fullmatch(key):
            raise ValueError(f"not a cache key (64 lowercase hex digits): {key!r}")
        return self.root / key[:2] / f"{key}.json"

    def get(self, key: str):
        """The value stored under key, or None on a miss."""
        path = self.path(key)
        try:
            text = path.read_text(encoding="utf-8")
        except FileNotFoundError:
            return None
        try:
            entry = json.loads(text)
        except (json.JSONDecodeError, UnicodeDecodeError):
            return None
        if (
            not isinstance(entry, dict)
            or entry.get("key") != key
            or not isinstance(entry.get("value"), dict)
        ):
            return None
        return entry["value"]

    def put(self, key: str, value: dict) -> None:
        """Store value under key, replacing whatever entry was there."""
        path = self.path(key)
        if not isinstance(value, dict):
            raise TypeError(f"value must be a dict, got {type(value).__name__}")
        text = json.dumps({"key": key, "value": value}, allow_nan=False, sort_keys=True)
        if json.loads(text)["value"] != value:
            raise ValueError("value does not survive a JSON round trip unchanged")

        path.parent.mkdir(parents=True, exist_ok=True)
        fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{key}.", suffix=".tmp")
        try:
            with os.fdopen(fd, "w", encoding="utf-8") as f:
                f.write(text)
                f.flush()
                os.fsync(f.fileno())
            os.replace(tmp, path)
        except BaseException:
            try:
                os.unlink(tmp)
            except FileNotFoundError:
                pass
            raise
