"""The `tracepi` command (architecture, section 1). Commands only; the work is in the modules."""
from __future__ import annotations

import argparse
import os
import shlex
import sys

from . import kit
from .liberty.parse import LibertyError
from .units import parse_si


def _thresholds(text: str | None):
    if text is None or text == "kit":
        return None
    try:
        lo, hi = (int(x) for x in text.split("-"))
    except ValueError:
        raise SystemExit(f"tracepi: --thresholds takes LOWER-UPPER in percent, such as 40-80, not {text!r}")
    if not 0 < lo < hi < 100:
        raise SystemExit(f"tracepi: --thresholds {text}: need 0 < lower < upper < 100")
    return (lo, hi)


def cmd_sweep(a) -> int:
    from . import sweep
    opts = sweep.Options(
        flavours=a.flavour.split(","), corner=a.corner, cells=kit.read_cell_list(a.cells),
        vdd_step=parse_si(a.vdd_step), vdd_min=parse_si(a.vdd_min) if a.vdd_min else None,
        thresholds=_thresholds(a.thresholds), workers=a.jobs or os.cpu_count() or 1, build=a.build,
        command=" ".join(shlex.quote(x) for x in sys.argv))
    for fl in opts.flavours:
        kit.check_flavour(fl)
    kit.check_corner(opts.corner)
    out = sweep.run_sweep(opts)
    print(sweep.summary(out))
    return 1 if out.failures else 0


def cmd_minvdd(a) -> int:
    from . import minvdd
    kit.check_flavour(a.flavour)
    kit.check_corner(a.corner)
    a.vdd_step = parse_si(a.vdd_step)
    a.jobs = a.jobs or os.cpu_count() or 1
    return minvdd.main(a)


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="tracepi", description="ASAP7 cell characterisation below nominal supply")
    sub = p.add_subparsers(dest="cmd", required=True)
    s = sub.add_parser("sweep", help="characterise cells from nominal supply down in steps")
    s.add_argument("--flavour", required=True, help="R, L, SL or a comma list")
    s.add_argument("--corner", required=True, help="TT, FF or SS")
    s.add_argument("--cells", required=True, help="file of cell base names, one a line")
    s.add_argument("--vdd-step", required=True, help="supply step, such as 50m")
    s.add_argument("--vdd-min", help="lowest supply, such as 0.45 (default: nominal only)")
    s.add_argument("--thresholds", help="slew thresholds LOWER-UPPER in percent (default: the kit's)")
    s.add_argument("--jobs", type=int, help="workers (default: the machine's cores)")
    s.add_argument("--build", default="build", help="build folder (default: build)")
    s.set_defaults(fn=cmd_sweep)
    mv = sub.add_parser("minvdd", help="the lowest step at which each cell still works, and the library floor")
    mv.add_argument("--flavour", required=True)
    mv.add_argument("--corner", default="TT")
    mv.add_argument("--cells", default="cells/scaling.txt")
    mv.add_argument("--vdd-step", default="50m")
    mv.add_argument("--jobs", type=int)
    mv.add_argument("--build", default="build")
    mv.set_defaults(fn=cmd_minvdd)
    m = sub.add_parser("merge", help="merge the published cells into one library per flavour, corner, step, thresholds")
    m.add_argument("--build", default="build")
    m.set_defaults(fn=lambda a: __import__("tracepi.liberty.merge", fromlist=["main"]).main(a.build))
    a = p.parse_args(argv)
    try:
        return a.fn(a)
    except (kit.KitError, LibertyError, ValueError) as e:
        print(f"tracepi: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
