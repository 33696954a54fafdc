"""The `tracepi` command: options and their checks; the work is in the modules."""
from __future__ import annotations

import argparse
import os
import re
import shlex
import sys
import tempfile
from importlib import resources
from pathlib import Path

from . import kit
from .liberty import header as hdr
from .liberty.parse import LibertyError
from .units import millivolts, parse_si

STUDY_CELLS = str(resources.files("tracepi") / "cells" / "scaling.txt")
MAPPING_CELLS = str(resources.files("tracepi") / "cells" / "mapping.txt")
INTRODUCTION = """\
trace-pi characterises ASAP7 cells in ngspice from their corner's nominal supply down in steps, and writes
Liberty. It reads the kit from $PDK_ROOT (asap7/netlist, asap7/models) and the ASAP7 platform of
OpenROAD-flow-scripts from $FLOW_HOME (platforms/asap7: the kit's Liberty, LEF and Verilog models).

For example, the six study cells in flavour R at TT from nominal down to 0.45 V in 50 mV steps:
  tracepi sweep --flavour R --corner TT --cells cells/scaling.txt --vdd-step 50m --vdd-min 0.45
"""
PATHS_INTRODUCTION = """\
A design is mapped once, by Yosys onto the library of the nominal step, and that same netlist is placed by
OpenROAD with wire RC and timed by OpenSTA at every step from nominal down to nominal minus --vdd-drop.
The libraries come from a sweep of the mapping cells (cells/mapping.txt) into the --build folder at each
step of that range, with the same --flavour, --corner and --thresholds, for example:
  tracepi sweep --build build/mapping --flavour R --corner TT --cells cells/mapping.txt --vdd-step 50m --vdd-min 0.55
  tracepi paths --build build/mapping --design tests/cases/ks8.v --vdd-drop 150m
"""
INTERRUPTED = 130      # the shell's status for a command ended by SIGINT


class UsageError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        # Read -50m as a value, as argparse reads -0.05, so that the error names the sign and not
        # a missing argument.
        self._negative_number_matcher = re.compile(r"^-(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?[fpnum]?[Vs]?$")

    # One line on stderr and status 2 for every usage error, instead of argparse's usage block.
    def error(self, message):
        raise UsageError(f"{message} (see {self.prog} --help)")


# option types

def _flavours(text: str) -> list:
    names = text.split(",")
    for name in names:
        if name not in kit.FLAVOURS:
            raise argparse.ArgumentTypeError(f"unknown flavour {name!r}; ASAP7 cells come in {', '.join(kit.FLAVOURS)}")
    if len(set(names)) < len(names):
        raise argparse.ArgumentTypeError(f"{text!r} names a flavour twice")
    return names


def _volts(text: str) -> float:
    try:
        value = parse_si(text)
        millivolts(value)
    except ValueError as e:
        raise argparse.ArgumentTypeError(str(e)) from None
    return value


def _supply(text: str) -> float:
    value = _volts(text)
    if value <= 0:
        raise argparse.ArgumentTypeError(f"a supply must be above 0 V, not {text}")
    return value


def _step(text: str) -> float:
    value = _volts(text)
    if value <= 0:
        raise argparse.ArgumentTypeError(f"a supply step must be above 0 V, not {text}")
    return value


def _workers(text: str) -> int:
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"takes a whole number of workers, not {text!r}") from None
    if count < 1:
        raise argparse.ArgumentTypeError(f"needs at least 1 worker, not {count}")
    return count


def _thresholds(text: str):
    if text == "kit":
        return None
    try:
        lower, upper = (int(x) for x in text.split("-"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"takes LOWER-UPPER in percent, such as 40-80, or kit, not {text!r}") from None
    if not 0 < lower < upper < 100:
        raise argparse.ArgumentTypeError(f"{text}: needs 0 < lower < upper < 100")
    return (lower, upper)


def _cells_file(text: str) -> str:
    try:
        kit.read_cell_list(text)
    except kit.KitError as e:
        raise argparse.ArgumentTypeError(str(e)) from None
    return text


def check_build(build: str, command: str) -> None:
    """The build folder is a folder that takes files, or can be made one, before any worker starts."""
    folder = Path(build)
    for place in (folder, *folder.parents):
        if place.exists():
            if not place.is_dir():
                raise UsageError(f"argument --build: {build}: {place} is not a folder (see tracepi {command} --help)")
            break
    try:
        folder.mkdir(parents=True, exist_ok=True)
        with tempfile.TemporaryFile(dir=folder):
            pass
    except OSError as error:
        raise UsageError(f"argument --build: {build}: no folder can be made or written there "
                         f"({error.strerror or error}) (see tracepi {command} --help)") from None


# commands

def nominal_supply(flavour: str, corner: str, base: str) -> float:
    """The corner's nominal supply, from the kit header of the first cell."""
    return hdr.read_header(hdr.find_kit_lib(kit.lib_dir(), flavour, corner, kit.full_name(base, flavour))).nom_voltage


def cmd_sweep(a) -> int:
    from . import sweep
    cells = kit.read_cell_list(a.cells)
    if a.vdd_min is not None:
        nominal = nominal_supply(a.flavour[0], a.corner, cells[0])
        if millivolts(a.vdd_min) > millivolts(nominal):
            raise UsageError(f"argument --vdd-min: {a.vdd_min:g} V is above {a.corner}'s nominal supply, "
                             f"{nominal:g} V (see tracepi sweep --help)")
    check_build(a.build, "sweep")
    opts = sweep.Options(flavours=a.flavour, corner=a.corner, cells=cells, vdd_step=a.vdd_step,
                         vdd_min=a.vdd_min, thresholds=a.thresholds, workers=a.jobs, build=a.build,
                         command=a.command)
    outcome = sweep.run_sweep(opts)
    print(sweep.summary(outcome))
    return 1 if outcome.failures else 0


def cmd_minvdd(a) -> int:
    from . import minvdd
    check_build(a.build, "minvdd")
    return minvdd.main(a)


def cmd_merge(a) -> int:
    from .liberty import merge
    return merge.main(a.build)


def cmd_paths(a) -> int:
    from .liberty.merge import MergeError
    from .paths import run
    from .paths.library import LibraryError
    from .paths.mapping import PathsError
    if not Path(a.design).is_file():
        raise UsageError(f"argument --design: {a.design}: no such file (see tracepi paths --help)")
    cells = kit.read_cell_list(a.cells)
    nominal = nominal_supply(a.flavour, a.corner, cells[0])
    if millivolts(a.vdd_drop) >= millivolts(nominal):
        raise UsageError(f"argument --vdd-drop: {a.vdd_drop:g} V from {a.corner}'s nominal supply, {nominal:g} V, "
                         "reaches 0 V; the lowest step must stay above 0 V (see tracepi paths --help)")
    opts = run.Options(design=a.design, top=a.top or Path(a.design).stem, vdd_drop=a.vdd_drop, vdd_step=a.vdd_step,
                       flavour=a.flavour, corner=a.corner, thresholds=_threshold_name(a.thresholds),
                       cells=cells, paths=a.paths, build=a.build, report=a.report, command=a.command, jobs=a.jobs,
                       ngspice=a.ngspice)
    try:
        record = run.run_paths(opts)
    except (PathsError, LibraryError, MergeError) as e:
        print(f"tracepi paths: {e}", file=sys.stderr)
        return 1
    print(run.summary(record))
    return 0


def _threshold_name(thresholds) -> str:
    return "kit" if thresholds is None else f"t{thresholds[0]}{thresholds[1]}"


def _paths_count(text: str) -> int:
    try:
        n = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number")
    if n < 1:
        raise argparse.ArgumentTypeError(f"{n}: at least one path")
    return n


def _drop(text: str) -> float:
    value = _volts(text)
    if value < 0:
        raise argparse.ArgumentTypeError(f"a drop below nominal cannot be negative, not {text}")
    return value


def _stages(text: str) -> int:
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"takes a whole number of stages, not {text!r}") from None
    if count < 1:
        raise argparse.ArgumentTypeError(f"needs at least 1 stage, not {count}")
    return count


def _threshold_sets(text: str) -> list:
    specs = [_thresholds(name) for name in text.split(",")]
    if len(set(specs)) < len(specs):
        raise argparse.ArgumentTypeError(f"{text!r} names a threshold set twice")
    return specs


def _driver_models(text: str) -> list:
    from .chain_drive import MODELS
    names = text.split(",")
    for name in names:
        if name not in MODELS:
            raise argparse.ArgumentTypeError(f"unknown driver model {name!r}; the models are {', '.join(MODELS)}")
    if len(set(names)) < len(names):
        raise argparse.ArgumentTypeError(f"{text!r} names a driver model twice")
    return names


def cmd_chain(a) -> int:
    from . import chain
    name = kit.full_name(a.cell, a.flavour)
    try:
        kit.subckt_ports(a.flavour, name)
    except kit.KitError:
        raise UsageError(f"argument --cell: unknown cell {a.cell!r}: the kit's {a.flavour} netlist has no {name} "
                         "(see tracepi chain --help)") from None
    if a.vdd_min is not None:
        nominal = nominal_supply(a.flavour, a.corner, a.cell)
        if millivolts(a.vdd_min) > millivolts(nominal):
            raise UsageError(f"argument --vdd-min: {a.vdd_min:g} V is above {a.corner}'s nominal supply, "
                             f"{nominal:g} V (see tracepi chain --help)")
    check_build(a.build, "chain")
    opts = chain.Options(cell=a.cell, stages=a.stages, flavour=a.flavour, corner=a.corner, thresholds=a.thresholds,
                         drivers=a.driver, vdd_step=a.vdd_step, vdd_min=a.vdd_min, workers=a.jobs, build=a.build,
                         command=a.command, report=a.report)
    try:
        record = chain.run_chain(opts)
    except chain.ChainError as e:
        raise UsageError(f"{e} (see tracepi chain --help)") from None
    print(chain.summary(record))
    return 1 if record["failures"] else 0


def cache_entries(build: str) -> int:
    folder = Path(build) / "cache"
    return sum(1 for path in folder.rglob("*.json") if path.is_file()) if folder.is_dir() else 0


# the parser

def parser() -> Parser:
    cores = os.cpu_count() or 1
    jobs_help = f"worker processes, at least 1 (default: this machine's cores, {cores})"
    build_help = "build folder of runs, cache and libraries (default: build)"
    top = Parser(prog="tracepi", description="ASAP7 cell characterisation below nominal supply",
                 epilog=INTRODUCTION, formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = top.add_subparsers(dest="cmd", required=True, metavar="COMMAND")

    s = commands.add_parser("sweep", help="characterise cells from nominal supply down in steps")
    s.add_argument("--flavour", required=True, type=_flavours, metavar="FLAVOURS",
                   help="R, L or SL, or a comma list of them such as R,L,SL (required)")
    s.add_argument("--corner", required=True, choices=kit.CORNERS,
                   help="TT, FF or SS; the sweep starts at the nominal supply of that corner's kit header (required)")
    s.add_argument("--cells", required=True, type=_cells_file, metavar="FILE",
                   help="file of cell base names, one a line, '#' starts a comment (required)")
    s.add_argument("--vdd-step", required=True, type=_step, metavar="VOLTS", help="supply step above 0 V, such as 50m or 0.05 (required)")
    s.add_argument("--vdd-min", type=_supply, metavar="VOLTS",
                   help="lowest supply, above 0 V and at most nominal, such as 0.45 (default: each cell goes down "
                        "by --vdd-step until the step where it stops working, at most to the lowest step above 0 V)")
    s.add_argument("--thresholds", type=_thresholds, default=None, metavar="LOWER-UPPER",
                   help="slew thresholds LOWER-UPPER in percent, such as 40-80, or kit (default: kit, the kit header's own)")
    s.add_argument("--jobs", type=_workers, default=cores, metavar="N", help=jobs_help)
    s.add_argument("--build", default="build", metavar="FOLDER", help=build_help)
    s.set_defaults(fn=cmd_sweep)

    study = ", ".join(kit.read_cell_list(STUDY_CELLS))
    m = commands.add_parser("minvdd", help="the lowest step at which each cell still works, and the library floor")
    m.add_argument("--flavour", required=True, choices=kit.FLAVOURS, help="R, L or SL (required)")
    m.add_argument("--corner", default="TT", choices=kit.CORNERS, help="TT, FF or SS (default: TT)")
    m.add_argument("--cells", default=STUDY_CELLS, type=_cells_file, metavar="FILE",
                   help=f"file of cell base names, one a line (default: the study's six cells, {study}, "
                        "shipped with tracepi)")
    m.add_argument("--vdd-step", default="50m", type=_step, metavar="VOLTS", help="supply step above 0 V (default: 50m)")
    m.add_argument("--jobs", type=_workers, default=cores, metavar="N", help=jobs_help)
    m.add_argument("--build", default="build", metavar="FOLDER", help=build_help)
    m.set_defaults(fn=cmd_minvdd)

    g = commands.add_parser("merge", help="merge the published cells into one library per flavour, corner, step "
                                          "and threshold set")
    g.add_argument("--build", default="build", metavar="FOLDER", help=build_help)
    g.set_defaults(fn=cmd_merge)

    mapping = ", ".join(kit.read_cell_list(MAPPING_CELLS))
    p = commands.add_parser("paths", help="map a design onto the written library, place it with wire RC and time "
                                          "it in OpenSTA at each step",
                            description=PATHS_INTRODUCTION, formatter_class=argparse.RawDescriptionHelpFormatter)
    p.add_argument("--design", required=True, metavar="FILE",
                   help="Verilog of the design: combinational, of two gates or more, no output a constant (required)")
    p.add_argument("--top", metavar="NAME", help="top module (default: the design file's name without .v)")
    p.add_argument("--vdd-drop", required=True, type=_drop, metavar="VOLTS",
                   help="lowest step below nominal, such as 150m; the lowest step must stay above 0 V (required)")
    p.add_argument("--vdd-step", default="50m", type=_step, metavar="VOLTS", help="supply step above 0 V (default: 50m)")
    p.add_argument("--flavour", default="R", choices=kit.FLAVOURS, help="R, L or SL (default: R)")
    p.add_argument("--corner", default="TT", choices=kit.CORNERS, help="TT, FF or SS (default: TT)")
    p.add_argument("--thresholds", type=_thresholds, default=None, metavar="LOWER-UPPER",
                   help="the threshold set of the libraries, such as 40-80, or kit (default: kit)")
    p.add_argument("--cells", default=MAPPING_CELLS, type=_cells_file, metavar="FILE",
                   help=f"the cells to map onto (default: the mapping cells, {mapping}, shipped with tracepi)")
    p.add_argument("--paths", default=10, type=_paths_count, metavar="N",
                   help="worst paths reported, one an endpoint, at least 1 (default: 10)")
    p.add_argument("--build", default="build", metavar="FOLDER", help=build_help)
    p.add_argument("--report", metavar="FILE", help="the short markdown report to write (default: none)")
    p.add_argument("--jobs", type=_workers, default=cores, metavar="N",
                   help="ngspice sessions of the worst paths at a time, one thread each (default: this machine's cores)")
    p.add_argument("--no-ngspice", dest="ngspice", action="store_false",
                   help="time in OpenSTA only: no ngspice rebuild of the worst paths and no path gate, as CI's sample "
                        "does (default: the worst paths are rebuilt and gated)")
    p.set_defaults(fn=cmd_paths)

    c = commands.add_parser("chain", help="the stage-by-stage chain experiment against the whole chain, per "
                                          "threshold set and driver model, at each step")
    c.add_argument("--cell", required=True, metavar="NAME",
                   help="base name of the kit cell, such as NAND3xp33; the chain runs from its first input (required)")
    c.add_argument("--stages", required=True, type=_stages, metavar="N", help="stages of the chain, at least 1 (required)")
    c.add_argument("--flavour", default="R", choices=kit.FLAVOURS, help="R, L or SL (default: R)")
    c.add_argument("--corner", default="TT", choices=kit.CORNERS, help="TT, FF or SS (default: TT)")
    c.add_argument("--thresholds", type=_threshold_sets, default="kit,30-70,40-80,50-90,40-90,45-95",
                   metavar="SETS", help="comma list of slew threshold sets, each kit or LOWER-UPPER in percent "
                                        "(default: kit,30-70,40-80,50-90,40-90,45-95)")
    c.add_argument("--driver", type=_driver_models, default="ramp,inverter", metavar="MODELS",
                   help="comma list of driver models, ramp or inverter; the first drives the chain "
                        "(default: ramp,inverter)")
    c.add_argument("--vdd-step", default="50m", type=_step, metavar="VOLTS", help="supply step above 0 V (default: 50m)")
    c.add_argument("--vdd-min", type=_supply, metavar="VOLTS",
                   help="lowest supply, above 0 V and at most nominal (default: down to the chain's floor)")
    c.add_argument("--jobs", type=_workers, default=cores, metavar="N", help=jobs_help)
    c.add_argument("--build", default="build", metavar="FOLDER", help=build_help)
    c.add_argument("--report", metavar="FILE", help="the markdown report to write (default: none)")
    c.set_defaults(fn=cmd_chain)
    return top


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    try:
        a = parser().parse_args(argv)
    except UsageError as e:
        print(f"tracepi: {e}", file=sys.stderr)
        return 2
    a.command = shlex.join(["tracepi", *argv])
    try:
        return a.fn(a)
    except (UsageError, kit.KitError, LibertyError, ValueError) as e:
        print(f"tracepi: {e}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        if a.cmd == "paths":
            print(f"tracepi: paths interrupted; no timing was reported, any tool it was running was stopped, "
                  f"and the run's logs so far are under {Path(a.build) / 'paths'}", file=sys.stderr)
            return INTERRUPTED
        count = cache_entries(a.build)
        print(f"tracepi: interrupted; nothing was published; {Path(a.build) / 'cache'} holds {count} "
              f"{'entry' if count == 1 else 'entries'}, kept for the next run", file=sys.stderr)
        return INTERRUPTED


if __name__ == "__main__":
    sys.exit(main())
