"""`python -m tracepi.paths.readcheck FOLDER LIBRARY...`: OpenSTA reads each library with no warning."""
from __future__ import annotations

import sys
from pathlib import Path

from .mapping import PathsError
from .timing import read_liberty_check


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    if len(argv) < 2:
        print("usage: python -m tracepi.paths.readcheck LOG_FOLDER LIBRARY...", file=sys.stderr)
        return 2
    folder, libraries = Path(argv[0]), [Path(a) for a in argv[1:]]
    try:
        for library in libraries:
            read_liberty_check(library, folder)
            print(f"read with no warning: {library}")
    except PathsError as e:
        print(f"tracepi readcheck: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
