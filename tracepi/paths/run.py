"""`tracepi paths`: a design mapped once onto the nominal step's library, placed with wire RC, and timed by
OpenSTA at each step from nominal down (architecture, section 13, steps 1 to 3)."""
from __future__ import annotations

import hashlib
import json
import os
import re
import time
from collections import Counter
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

from .. import kit
from ..liberty import header as hdr
from ..liberty.parse import LibertyError, parse
from ..liberty.publish import write_atomic
from ..units import steps, vdd_name
from . import library, mapping, pathcheck, placement, timing, winners
from .mapping import PathsError

REFERENCE_SLEW = 3      # the input slew: the library's fourth slew index, which follows k(V)


@dataclass
class Options:
    design: str
    top: str
    vdd_drop: float
    vdd_step: float = 0.05
    flavour: str = "R"
    corner: str = "TT"
    thresholds: str = "kit"
    cells: list = field(default_factory=list)
    paths: int = 10
    build: str = "build"
    report: str | None = None
    command: str = ""
    jobs: int = 1
    ngspice: bool = True        # the worst paths rebuilt in ngspice and the path gate (pathcheck.py)


@dataclass
class StepResult:
    vdd: float
    library: Path
    input_slew_ps: float
    timing: timing.StepTiming
    worst: timing.TimedPath
    read_check: Path


def run_id(opts: Options) -> str:
    stamp = datetime.now(timezone.utc).strftime("%Y%m%dT%H%M%SZ")
    digest = hashlib.sha256((json.dumps(opts.__dict__, sort_keys=True, default=str) + str(time.time_ns())).encode())
    return f"paths-{stamp}-{digest.hexdigest()[:8]}"


def timing_groups(path: Path) -> dict:
    """{cell: sorted [(related_pin, pin, timing_sense, when)]} of a library's timing groups, with '' for
    an absent timing_sense or when."""
    timing.check_file(Path(path), "library")
    try:
        libraries = parse(Path(path).read_text(), str(path)).subgroups("library")
    except LibertyError as error:
        raise PathsError(str(error)) from None
    if len(libraries) != 1:
        raise PathsError(f"{path}: {len(libraries)} library groups; one was expected")

    groups: dict = {}
    for cell in libraries[0].subgroups("cell"):
        if len(cell.args) != 1:
            raise PathsError(f"{cell.where()}: a cell group names one cell")
        found = groups.setdefault(cell.args[0], [])
        for pin in cell.subgroups("pin"):
            if len(pin.args) != 1:
                raise PathsError(f"{pin.where()}: a pin group names one pin")
            for group in pin.subgroups("timing"):
                attributes = group.simple_attrs
                if "related_pin" not in attributes:
                    raise PathsError(f"{group.where()}: a timing group without its related_pin")
                found.append((attributes["related_pin"].strip('"'), pin.args[0],
                              attributes.get("timing_sense", ""), attributes.get("when", "").strip('"')))
        found.sort()
    return groups


def arcs_named(groups: list) -> str:
    """'arc A->Y (negative_unate)', or 'arcs ...' for more than one, each with its `when` if it has one."""
    names = []
    for related_pin, pin, timing_sense, when in groups:
        condition = f', when "{when}"' if when else ""
        names.append(f"{related_pin}->{pin} ({timing_sense or 'no timing_sense'}{condition})")
    return ("arc " if len(names) == 1 else "arcs ") + ", ".join(names)


def check_groups(used, groups: dict, libraries: dict, nominal: float) -> None:
    """Every used cell has at every step the timing groups it has at nominal, none missing and none added.

    groups is {vdd: timing_groups of that step's library}."""
    for v, cells in groups.items():
        missing = sorted(set(used) - set(cells))
        if missing:
            raise PathsError(f"{libraries[v]}: mapped cells missing at {vdd_name(v)}: {', '.join(missing)}")

    for v, cells in groups.items():
        for cell in sorted(used):
            step, reference = Counter(cells[cell]), Counter(groups[nominal][cell])
            lost, added = sorted((reference - step).elements()), sorted((step - reference).elements())
            if lost:
                raise PathsError(f"{libraries[v]}: {cell} at {vdd_name(v)} lacks {arcs_named(lost)} of nominal "
                                 f"{vdd_name(nominal)}")
            if added:
                raise PathsError(f"{libraries[v]}: {cell} at {vdd_name(v)} has {arcs_named(added)} that nominal "
                                 f"{vdd_name(nominal)} lacks")


def driver_slews(path: Path) -> list:
    """The index_1 of the library's driver waveform template (ps)."""
    text = Path(path).read_text()
    match = re.search(r"lu_table_template \(tracepi_driver_template\) \{[^}]*?index_1 \(\"([^\"]+)\"\)", text)
    if not match:
        raise PathsError(f"{path}: no tracepi_driver_template with an index_1")
    return [float(x) for x in match.group(1).split(",")]


def check_stages(paths: list, arcs: dict, vdd: float, library_path: Path) -> None:
    """Every stage of every path is an arc of the step's library: a path never times a missing arc.

    arcs is {cell: [(related_pin, pin, ...)]}, as timing_groups gives it."""
    for path in paths:
        for stage in path.stages:
            if stage.cell not in arcs:
                raise PathsError(f"{library_path}: cell {stage.cell} of {stage.instance} is missing at {vdd_name(vdd)}")
            if (stage.from_pin, stage.to_pin) not in {group[:2] for group in arcs[stage.cell]}:
                raise PathsError(f"{library_path}: arc {stage.from_pin}->{stage.to_pin} of {stage.cell} "
                                 f"({stage.instance}) is missing at {vdd_name(vdd)}")


def check_endpoints(paths: list, outputs: int, asked: int, vdd: float) -> None:
    """Each of the design's outputs has its path while the count asked covers them all."""
    expected = min(outputs, asked)
    if len({p.endpoint for p in paths}) != expected:
        raise PathsError(f"{len(paths)} paths with {len({p.endpoint for p in paths})} endpoints at "
                         f"{vdd_name(vdd)}, where {expected} were expected: an endpoint has no timed path")


def design_outputs(mapped: Path, top: str) -> int:
    """The number of output bits of the mapped top module."""
    text = Path(mapped).read_text()
    count = 0
    for match in re.finditer(r"^\s*output\s+(?:\[(\d+):(\d+)\]\s*)?([^;]+);", text, re.MULTILINE):
        width = abs(int(match.group(1)) - int(match.group(2))) + 1 if match.group(1) else 1
        count += width * len([n for n in match.group(3).split(",") if n.strip()])
    if not count:
        raise PathsError(f"{mapped}: module {top} has no output")
    return count


def time_steps(opts: Options, supplies: list, libraries: dict, mapped: Path, spef: Path, folder: Path) -> list:
    """Each step timed with its own library, supplies[0] being nominal, after every step's arcs are checked."""
    outputs = design_outputs(mapped, opts.top)
    used = mapping.cells_used(mapped)
    groups = {v: timing_groups(libraries[v]) for v in supplies}
    check_groups(used, groups, libraries, supplies[0])

    results = []
    for v in supplies:
        slew = driver_slews(libraries[v])[REFERENCE_SLEW]
        step_folder = folder / vdd_name(v)
        timed = timing.time_step(mapped, opts.top, libraries[v], spef, step_folder, slew, paths=opts.paths)
        check_stages(timed.paths, groups[v], v, libraries[v])
        check_endpoints(timed.paths, outputs, opts.paths, v)
        check = timing.read_check(libraries[v], mapped, spef, timed.sdf, step_folder, opts.top)
        results.append(StepResult(v, libraries[v], slew, timed, timing.worst_path(timed.paths), check))
    return results


def run_paths(opts: Options) -> dict:
    started = time.time()
    rid = run_id(opts)
    build = Path(opts.build).resolve()
    folder = build / "paths" / rid
    bases = opts.cells
    nominal = hdr.read_header(hdr.find_kit_lib(kit.lib_dir(), opts.flavour, opts.corner,
                                               kit.full_name(bases[0], opts.flavour))).nom_voltage
    supplies = steps(nominal, opts.vdd_step, nominal - opts.vdd_drop)
    libraries, excluded = library.mapping_libraries(build, bases, opts.flavour, opts.corner, opts.thresholds,
                                                    supplies, build / "lib" / "mapping")
    mapped = mapping.map_design(Path(opts.design), opts.top, libraries[nominal], folder / "map")
    mapping.prove_equivalent(Path(opts.design), opts.top, mapped, folder / "map")
    spef = placement.place(mapped, opts.top, libraries[nominal], folder / "place", opts.flavour)
    results = time_steps(opts, supplies, libraries, mapped, spef, folder)
    entries, failed = check_paths(opts, supplies, libraries, mapped, spef, folder, results, build) if opts.ngspice \
        else (None, [])
    record = make_record(opts, rid, supplies, excluded, mapped, spef, results, time.time() - started)
    if entries is not None:
        record.update(path_checks=entries, gate=failed, plot=str((folder / "paths.png").relative_to(build)))
    write_atomic(folder / "record.json", json.dumps(record, indent=1).encode())
    if opts.report:
        write_atomic(Path(opts.report), render(record).encode())
    if failed:
        raise PathsError(f"the path gate failed on {len(failed)} of {len(entries)} paths (record "
                         f"{folder / 'record.json'}): " + "; ".join(failed))
    return record


def check_paths(opts: Options, supplies: list, libraries: dict, mapped: Path, spef: Path, folder: Path,
                results: list, build: Path) -> tuple[list, list]:
    """The worst paths of every step simulated and held to OpenSTA (pathcheck.py): their entries, ratios
    to nominal and plot, and the gate's failures."""
    runs = sorted({run for v in supplies for run in re.findall(r"sweep-\w+-\w+",
                                                               Path(libraries[v]).read_text().splitlines()[0])})
    records = winners.read_records(build, runs)
    steps_ = [pathcheck.StepInputs(r.vdd, libraries[r.vdd], r.input_slew_ps, folder / vdd_name(r.vdd)) for r in results]
    checked = pathcheck.check_paths(mapped, opts.top, spef, steps_, build, records, opts.flavour, opts.corner,
                                    opts.jobs)
    entries = [pathcheck.entry_of(result) for result in checked]
    pathcheck.normalise(entries, supplies[0])
    pathcheck.plot(entries, folder / "paths.png")
    return entries, pathcheck.gate(checked)


def make_record(opts: Options, rid: str, supplies: list, excluded: list, mapped: Path, spef: Path,
                results: list, wall: float) -> dict:
    nominal = results[0].worst.delay
    steps_ = []
    for r in results:
        steps_.append({
            "vdd": r.vdd, "library": str(r.library), "input_slew_ps": r.input_slew_ps, "sdf": str(r.timing.sdf),
            "worst": r.worst.endpoint, "worst_delay_ps": r.worst.delay,
            "slowdown": timing.slowdown(nominal, r.worst.delay)._asdict(),
            "paths": [{"startpoint": p.startpoint, "endpoint": p.endpoint, "delay_ps": p.delay,
                       "stages": [{"instance": s.instance, "cell": s.cell, "arc": f"{s.from_pin}->{s.to_pin}",
                                   "edge": f"{s.from_edge}->{s.to_edge}", "delay_ps": s.delay, "slew_ps": s.slew,
                                   "wire_ps": s.wire_delay, "load_ff": s.load} for s in p.stages]}
                      for p in r.timing.paths]})
    merged_from = sorted({rid for r in results for rid in re.findall(r"sweep-\w+-\w+",
                                                                      Path(r.library).read_text().splitlines()[0])})
    return {"run_id": rid, "command": opts.command, "design": opts.design, "top": opts.top,
            "libraries": merged_from,
            "flavour": opts.flavour, "corner": opts.corner, "thresholds": opts.thresholds,
            "supplies": supplies, "excluded": [list(x) for x in excluded],
            "cells_used": mapping.cells_used(mapped), "spef_nets": len(placement.spef_nets(spef)),
            "wall_s": wall, "steps": steps_}


def render(record: dict) -> str:
    """The short report: per step the worst paths, the worst path's stages, and the slowdown."""
    lines = [f"# Timed paths of {record['top']} ({record['flavour']}, {record['corner']}, {record['thresholds']})", "",
             f"Generated by `tracepi paths` (tracepi/paths/run.py), run `{record['run_id']}`: "
             f"`{record['command']}`. The design was mapped once by Yosys, onto the mapping library of the nominal "
             f"step ({vdd_name(record['supplies'][0])}), and proven equal to its RTL. That one netlist was placed "
             f"by OpenROAD with wire RC ({record['spef_nets']} nets in the SPEF, one SPEF for every step) and "
             "timed by OpenSTA at every step with that step's library and a virtual clock, every input driven "
             "with the library's fourth slew index (40 ps times k(V)) and the outputs loaded by their wires "
             "alone. Delays in ps; the slowdown is against the worst path at nominal supply.", "",
             "The libraries were characterised by run " + ", ".join(f"`{x}`" for x in record["libraries"]) + ".", "",
             "Cells used: " + ", ".join(f"{n} x{c}" for n, c in sorted(record["cells_used"].items())) + ".", ""]
    if record["excluded"]:
        lines += ["Mapping cells left out of every step (not written at one of them):", ""]
        lines += [f"- {name}: {reason[:200]}" for name, reason in record["excluded"]] + [""]
    lines += ["| step | input slew | worst endpoint | worst delay | slowdown |", "|---|---|---|---|---|"]
    for s in record["steps"]:
        lines.append(f"| {vdd_name(s['vdd'])} | {s['input_slew_ps']:.4g} | {s['worst']} | {s['worst_delay_ps']:.2f} | "
                     f"{s['slowdown']['ratio']:.3f} ({s['slowdown']['percent']:+.1f}%) |")
    for s in record["steps"]:
        worst = next(p for p in s["paths"] if p["endpoint"] == s["worst"])
        lines += ["", f"## {vdd_name(s['vdd'])} V", "",
                  "Paths (endpoint: delay): " + ", ".join(f"{p['endpoint']}: {p['delay_ps']:.2f}" for p in s["paths"]),
                  "", f"Worst path, {worst['startpoint']} to {worst['endpoint']}:", "",
                  "| instance | cell | arc | edges | wire | delay | slew | load (fF) |", "|---|---|---|---|---|---|---|---|"]
        lines += [f"| {t['instance']} | {t['cell']} | {t['arc']} | {t['edge']} | {t['wire_ps']:.2f} | {t['delay_ps']:.2f} | "
                  f"{t['slew_ps']:.2f} | {t['load_ff']:.3g} |" for t in worst["stages"]]
    if "path_checks" in record:
        lines += [""] + pathcheck.render(record["path_checks"], record["gate"])
        lines += [f"A plot of each path's delay and EDP against the supply is written to `{record['plot']}` under "
                  "the build folder (not committed)."]
    return "\n".join(lines) + "\n"


def summary(record: dict) -> str:
    lines = [f"run {record['run_id']}: {record['top']} timed at {len(record['steps'])} steps"]
    for s in record["steps"]:
        lines.append(f"  {vdd_name(s['vdd'])}: worst {s['worst']} {s['worst_delay_ps']:.2f} ps, "
                     f"slowdown {s['slowdown']['ratio']:.3f} ({s['slowdown']['percent']:+.1f}%), "
                     f"{len(s['paths'])} paths")
        worst = next(p for p in s["paths"] if p["endpoint"] == s["worst"])
        for t in worst["stages"]:
            lines.append(f"      {t['instance']:>12} {t['cell']:<24} {t['arc']:<8} {t['edge']:<10} "
                         f"delay {t['delay_ps']:8.2f} ps  slew {t['slew_ps']:8.2f} ps")
    for name, reason in record["excluded"]:
        lines.append(f"  not mapped onto: {name}: {reason[:200]}")
    lines.append(f"record: {os.path.join('paths', record['run_id'], 'record.json')} under the build folder")
    return "\n".join(lines)
