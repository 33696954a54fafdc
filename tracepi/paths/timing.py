"""OpenSTA on a placed netlist at one supply step: the worst paths, stage by stage, the SDF, and a path
timed again under case analysis.

OpenSTA writes the worst paths twice, as JSON and in its full text form. The JSON gives arrivals to four
significant digits and no edges, so the numbers and edges are read from the text, and the two reports
must name the same paths through the same pins at the same arrivals. Every tool log is read line by
line: a warning, an error or a line of a report that is not understood fails the step, naming the file
it was reading.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
from time import monotonic
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

from .. import tool
from .mapping import PathsError

HERE = Path(__file__).parent
TIME_SCRIPT = HERE / "time.tcl"
READ_CHECK_SCRIPT = HERE / "read_check.tcl"
READ_LIBERTY_SCRIPT = HERE / "read_liberty.tcl"
ENDPOINTS_SCRIPT = HERE / "endpoints.tcl"
CASE_SCRIPT = HERE / "case.tcl"
STA = ["sta", "-exit", "-no_init", "-no_splash"]

STEP = re.compile(r"^tracepi step: (\S+)(?: (.+))?$")
PROBLEM = re.compile(r"^\s*(?:Warning|Error)\b|\[(?:WARNING|ERROR) ")
MESSAGE_ID = re.compile(r"\[WARNING ([A-Z]+-\d+)\]")

# report lines
NUMBER = r"-?\d+\.\d+"
PIN_LINE = re.compile(rf"^\s*(?:({NUMBER})\s+)?({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+([v^])\s+(\S+)\s+\((\S+)\)$")
CLOCK_LINES = [re.compile(rf"^\s*{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+clock \S+ \((?:rise|fall) edge\)$"),
               re.compile(rf"^\s*{NUMBER}\s+{NUMBER}\s+clock network delay \(ideal\)$"),
               re.compile(rf"^\s*{NUMBER}\s+{NUMBER}\s+clock reconvergence pessimism$")]
INPUT_DELAY = re.compile(rf"^\s*{NUMBER}\s+{NUMBER}\s+[v^]\s+input external delay$")
OUTPUT_DELAY = re.compile(rf"^\s*{NUMBER}\s+{NUMBER}\s+output external delay$")
ARRIVAL = re.compile(rf"^\s*({NUMBER})\s+data arrival time$")
REQUIRED = re.compile(rf"^\s*({NUMBER})\s+data required time$")
SLACK = re.compile(rf"^\s*({NUMBER})\s+slack \((?:MET|VIOLATED)\)$")
COLUMNS = re.compile(r"^\s*Cap\s+Slew\s+Delay\s+Time\s+Description$")
RULE = re.compile(r"^-+$")
EDGES = {"^": "rise", "v": "fall"}

# report_dcalc
STAGE_MARK = re.compile(r"^tracepi stage: (\S+) -> (\S+)$")
ARC_HEAD = re.compile(r"^(\S+) ([v^]) -> (\S+) ([v^])$")
DCALC_DELAY = re.compile(rf"^Delay = ({NUMBER})$")
DCALC_SLEW = re.compile(rf"^Driver waveform slew = ({NUMBER})$")
# the endpoint and case analysis runs
ENDPOINT_MARK = re.compile(r"^tracepi endpoint: (\S+) (rise|fall)$")
NO_PATHS = re.compile(r"^No paths found\.$")
INPUT_MARK = re.compile(r"^tracepi input: (\S+)$")
LOGIC_MARK = re.compile(r"^tracepi logic: (\S+) (\S+)$")
LEVELS = (0, 1)
UNANNOTATED = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$")
ANNOTATED_HEAD = re.compile(r"^Delay type\s+Total\s+Annotated\s+Annotated\s*$")
ANNOTATED_ROW = re.compile(r"^[a-z][a-z ]*[a-z]\s+\d+\s+\d+\s+\d+\s*$")
ANNOTATED_TOTAL = re.compile(r"^\s+(\d+)\s+(\d+)\s+(\d+)\s*$")

PICOSECOND = 1e-12
DIGITS = 1e-4           # the text report's last digit, in ps
# two reports' figures of one delay, each rounded on its own, differ by up to one last digit
ROUNDING = 1.5 * DIGITS
# OpenSTA orders paths by slack and takes two slacks within this share of the larger as equal (its
# fuzzyEqual), ordering those by their pins, so a path may arrive that much later than the one before it.
SLACK_TIE = 1e-6


@dataclass
class Stage:
    instance: str
    cell: str
    from_pin: str
    to_pin: str
    from_edge: str
    to_edge: str
    delay: float        # cell arc, ps
    slew: float         # at the output pin, the worst over the pin's arcs, ps
    wire_delay: float   # from the driving pin to from_pin, ps
    load: float         # total capacitance on the output, fF
    arc_slew: float | None = None   # this arc's own driver waveform slew, from report_dcalc, ps


@dataclass
class TimedPath:
    startpoint: str
    endpoint: str
    delay: float        # data arrival time at the endpoint, ps
    slack: float
    pins: list = field(default_factory=list)      # (pin, edge, arrival ps, slew ps) in path order
    stages: list = field(default_factory=list)


@dataclass
class StepTiming:
    paths: list
    dcalc: dict         # {(from pin, to pin): report_dcalc text}
    sdf: Path
    report: Path
    json: Path
    log: Path


@dataclass
class EndpointTiming:
    paths: dict         # {(endpoint, edge): [TimedPath]}, the worst first, in OpenSTA's order
    dcalc: dict         # {(from pin, to pin): report_dcalc text}
    report: Path
    log: Path
    seconds: float      # wall time of the OpenSTA run


@dataclass
class CaseTiming:
    path: TimedPath             # with every other primary input held, through the same pins and edges
    unconstrained: TimedPath    # the same path with no input held
    levels: dict                # {primary input: 0 or 1}
    dcalc: dict                 # {(from pin, to pin): report_dcalc text} with the inputs held
    report: Path
    log: Path


class Slowdown(NamedTuple):
    ratio: float
    percent: float


def time_step(netlist, top: str, liberty, spef, folder, input_slew_ps: float, paths: int = 10) -> StepTiming:
    """The `paths` worst paths of `top`, their stages and report_dcalc, and the SDF, at one library."""
    netlist, liberty, spef, folder = Path(netlist), Path(liberty), Path(spef), Path(folder)
    for path, what in ((liberty, "library"), (netlist, "netlist"), (spef, "SPEF")):
        check_file(path, what)
    if paths < 1:
        raise PathsError(f"{paths} paths asked of {netlist}: at least one is needed")
    if not input_slew_ps > 0:
        raise PathsError(f"input slew {input_slew_ps} ps: it must be positive")

    folder.mkdir(parents=True, exist_ok=True)
    outputs = {"TRACEPI_SDF": folder / f"{top}.sdf", "TRACEPI_JSON": folder / "paths.json",
               "TRACEPI_REPORT": folder / "paths.txt", "TRACEPI_DCALC": folder / "dcalc.txt"}
    for path in outputs.values():
        path.unlink(missing_ok=True)
    log = folder / "time.log"
    run_tool(STA, TIME_SCRIPT, log, TRACEPI_LIBERTY=liberty, TRACEPI_NETLIST=netlist, TRACEPI_TOP=top,
             TRACEPI_SPEF=spef, TRACEPI_INPUT_SLEW=repr(float(input_slew_ps)), TRACEPI_PATHS=paths, **outputs)
    for path in outputs.values():
        check_file(path, "OpenSTA output")
    check_annotation(log, spef)

    timed = read_report(outputs["TRACEPI_REPORT"])
    check_json(read_json(outputs["TRACEPI_JSON"]), timed, outputs["TRACEPI_JSON"])
    dcalc = read_dcalc(outputs["TRACEPI_DCALC"])
    check_dcalc(timed, dcalc, outputs["TRACEPI_DCALC"])
    return StepTiming(timed, dcalc, outputs["TRACEPI_SDF"], outputs["TRACEPI_REPORT"],
                      outputs["TRACEPI_JSON"], log)


def endpoint_paths(netlist, top: str, liberty, spef, folder, input_slew_ps: float,
                   count: int) -> EndpointTiming:
    """OpenSTA's `count` worst paths to each output port of `top` and each edge there, with every
    stage's report_dcalc, at one library."""
    netlist, liberty, spef, folder = Path(netlist), Path(liberty), Path(spef), Path(folder)
    for path, what in ((liberty, "library"), (netlist, "netlist"), (spef, "SPEF")):
        check_file(path, what)
    if count < 1:
        raise PathsError(f"{count} paths an endpoint asked of {netlist}: at least one is needed")
    if not input_slew_ps > 0:
        raise PathsError(f"input slew {input_slew_ps} ps: it must be positive")

    folder.mkdir(parents=True, exist_ok=True)
    outputs = {"TRACEPI_REPORT": folder / "endpoints.txt", "TRACEPI_DCALC": folder / "endpoints_dcalc.txt"}
    for path in outputs.values():
        path.unlink(missing_ok=True)
    log = folder / "endpoints.log"
    start = monotonic()
    run_tool(STA, ENDPOINTS_SCRIPT, log, TRACEPI_LIBERTY=liberty, TRACEPI_NETLIST=netlist, TRACEPI_TOP=top,
             TRACEPI_SPEF=spef, TRACEPI_INPUT_SLEW=repr(float(input_slew_ps)), TRACEPI_PATHS=count, **outputs)
    seconds = monotonic() - start
    for path in outputs.values():
        check_file(path, "OpenSTA output")
    check_annotation(log, spef)

    paths = read_endpoint_report(outputs["TRACEPI_REPORT"], count)
    dcalc = read_dcalc(outputs["TRACEPI_DCALC"])
    check_dcalc([path for found in paths.values() for path in found], dcalc, outputs["TRACEPI_DCALC"])
    return EndpointTiming(paths, dcalc, outputs["TRACEPI_REPORT"], log, seconds)


def case_timing(netlist, top: str, liberty, spef, folder, input_slew_ps: float, path: TimedPath,
                levels: dict, steady: list = ()) -> CaseTiming:
    """`path` timed again with `set_case_analysis` on every primary input but its launching one, at
    `levels` ({input: 0 or 1}), through its own pins and edges, beside the same path with no input held.
    `steady` names arcs (instance, from pin, to pin) from side inputs that the pair holds steady; they are
    disabled with `set_disable_timing` as well, because OpenSTA 3.1.0 keeps at each pin the slew of every
    arc into it under case analysis, those of constant pins included.

    Each call writes its files under the same names, so each path needs a folder of its own."""
    netlist, liberty, spef, folder = Path(netlist), Path(liberty), Path(spef), Path(folder)
    for file, what in ((liberty, "library"), (netlist, "netlist"), (spef, "SPEF")):
        check_file(file, what)
    if not input_slew_ps > 0:
        raise PathsError(f"input slew {input_slew_ps} ps: it must be positive")
    check_levels(path, levels)
    name = path_name(path)

    folder.mkdir(parents=True, exist_ok=True)
    inputs = {"TRACEPI_PATH": folder / "case_path.txt", "TRACEPI_LEVELS": folder / "case_levels.txt"}
    inputs["TRACEPI_PATH"].write_text("".join(f"{pin} {edge}\n" for pin, edge, *_ in path.pins))
    inputs["TRACEPI_LEVELS"].write_text("".join(f"{port} {level}\n" for port, level in levels.items()))
    inputs["TRACEPI_STEADY"] = folder / "case_steady.txt"
    inputs["TRACEPI_STEADY"].write_text("".join(f"{instance} {source} {target}\n" for instance, source, target in steady))
    outputs = {"TRACEPI_FREE_REPORT": folder / "free.txt", "TRACEPI_FREE_DCALC": folder / "free_dcalc.txt",
               "TRACEPI_LOGIC": folder / "case_logic.txt", "TRACEPI_REPORT": folder / "case.txt",
               "TRACEPI_DCALC": folder / "case_dcalc.txt"}
    for file in outputs.values():
        file.unlink(missing_ok=True)
    log = folder / "case.log"
    run_tool(STA, CASE_SCRIPT, log, TRACEPI_LIBERTY=liberty, TRACEPI_NETLIST=netlist, TRACEPI_TOP=top,
             TRACEPI_SPEF=spef, TRACEPI_INPUT_SLEW=repr(float(input_slew_ps)), **inputs, **outputs)
    for file in outputs.values():
        check_file(file, "OpenSTA output")
    check_annotation(log, spef)

    check_case_logic(outputs["TRACEPI_LOGIC"], path, levels)
    unconstrained = read_route(outputs["TRACEPI_FREE_REPORT"], path)
    if abs(unconstrained.delay - path.delay) > ROUNDING:
        raise PathsError(f"{outputs['TRACEPI_FREE_REPORT']}: {name} arrives at {unconstrained.delay} ps, not at "
                         f"the {path.delay} ps it was given with")
    check_dcalc([unconstrained], read_dcalc(outputs["TRACEPI_FREE_DCALC"]), outputs["TRACEPI_FREE_DCALC"])
    held = read_route(outputs["TRACEPI_REPORT"], path)
    dcalc = read_dcalc(outputs["TRACEPI_DCALC"])
    check_dcalc([held], dcalc, outputs["TRACEPI_DCALC"], held=True)
    return CaseTiming(held, unconstrained, dict(levels), dcalc, outputs["TRACEPI_REPORT"], log)


def check_levels(path: TimedPath, levels: dict) -> None:
    name = path_name(path)
    if path.startpoint in levels:
        raise PathsError(f"{name}: the launching input {path.startpoint} is given a case level")
    for port, level in levels.items():
        if level not in LEVELS or isinstance(level, bool):
            raise PathsError(f"{name}: the case level of {port} is {level!r}, not 0 or 1")


def path_name(path: TimedPath) -> str:
    """`a[2] fall to sum[7] fall`: the startpoint and the endpoint with their edges."""
    startpoint, endpoint, launch_edge, endpoint_edge = name_of(path)
    return f"{startpoint} {launch_edge} to {endpoint} {endpoint_edge}"


def name_of(path: TimedPath) -> tuple:
    if not path.pins:
        raise PathsError(f"the path from {path.startpoint} to {path.endpoint} has no pins")
    return path.startpoint, path.endpoint, path.pins[0][1], path.pins[-1][1]


def pick_worst(paths: list) -> TimedPath:
    """The path of greatest delay; of equal delays, the first by name (startpoint, endpoint, their
    edges), then by pins."""
    if not paths:
        raise PathsError("no path to pick the worst of")
    return min(paths, key=lambda path: (-path.delay, name_of(path), [pin[:2] for pin in path.pins]))


def worst_path(paths: list) -> TimedPath:
    """The path of greatest delay; of equal delays, the one whose endpoint's name sorts first."""
    if not paths:
        raise PathsError("no path to pick the worst of")
    return min(paths, key=lambda path: (-path.delay, path.endpoint))


def slowdown(nominal_delay: float, delay: float) -> Slowdown:
    if not nominal_delay > 0 or not delay > 0:
        raise PathsError(f"a slowdown needs two positive delays, not {nominal_delay} and {delay}")
    ratio = delay / nominal_delay
    return Slowdown(ratio, 100.0 * (ratio - 1.0))


def read_check(liberty, netlist, spef, sdf, folder, top: str) -> Path:
    """OpenSTA reads the library, the netlist, the SPEF and then the SDF with no warning or error."""
    liberty, netlist, spef, sdf, folder = Path(liberty), Path(netlist), Path(spef), Path(sdf), Path(folder)
    for path, what in ((liberty, "library"), (netlist, "netlist"), (spef, "SPEF"), (sdf, "SDF")):
        check_file(path, what)
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "read_check.log"
    run_tool(STA, READ_CHECK_SCRIPT, log, TRACEPI_LIBERTY=liberty, TRACEPI_NETLIST=netlist,
             TRACEPI_TOP=top, TRACEPI_SPEF=spef, TRACEPI_SDF=sdf)
    check_annotation(log, spef)
    check_sdf_annotation(log, sdf)
    return log


def read_liberty_check(liberty, folder) -> Path:
    """OpenSTA reads the library with no warning or error."""
    liberty, folder = Path(liberty), Path(folder)
    check_file(liberty, "library")
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / f"read_{liberty.stem}.log"
    run_tool(STA, READ_LIBERTY_SCRIPT, log, TRACEPI_LIBERTY=liberty)
    return log


def check_file(path: Path, what: str) -> None:
    if not path.is_file():
        raise PathsError(f"{path}: {what} not found")
    if path.stat().st_size == 0:
        raise PathsError(f"{path}: {what} is empty")


def run_tool(command: list, script: Path, log: Path, harmless: dict | None = None, **inputs) -> None:
    """Run `command script` with `inputs` in its environment, and read its log.

    The scripts print `tracepi step: <step> <file>` before each step, so a warning or an error is
    named by the file that was being read or written when it came.
    """
    harmless = harmless or {}
    program = command[0]
    if shutil.which(program) is None:
        raise PathsError(f"{program}: not found on PATH (to run {script})")
    log.unlink(missing_ok=True)
    # absolute paths, because the tool runs in the log's folder
    environment = dict(os.environ, **{name: str(value.resolve() if isinstance(value, Path) else value)
                                      for name, value in inputs.items()})
    with log.open("w") as out:
        try:
            run = tool.run(command + [str(script.resolve())], program, log, tool.HANG_SECONDS, cwd=log.parent,
                           env=environment, stdin=subprocess.DEVNULL, stdout=out, stderr=subprocess.STDOUT)
        except tool.ToolHang as error:
            raise PathsError(f"{error} (running {script})") from None

    lines = log.read_text(errors="replace").splitlines()
    step, subject = "start", script
    for number, text in enumerate(lines, 1):
        mark = STEP.match(text)
        if mark:
            step, subject = mark.group(1), mark.group(2) or subject
            continue
        if PROBLEM.search(text):
            known = MESSAGE_ID.search(text)
            if known and known.group(1) in harmless:
                continue
            raise PathsError(f"{subject}: {text.strip()} ({program}, {step}; {log}:{number})")
    if run.returncode != 0 or step != "done":
        raise PathsError(f"{subject}: {program} stopped in {step} with exit {run.returncode} ({log})")


def check_annotation(log: Path, spef: Path) -> None:
    """Every driver of the netlist has its RC from the SPEF, by report_parasitic_annotation."""
    counts = {}
    for text in log.read_text(errors="replace").splitlines():
        found = UNANNOTATED.match(text)
        if found:
            counts[found.group(2)] = int(found.group(1))
    if set(counts) != {"unannotated", "partially unannotated"}:
        raise PathsError(f"{log}: no report_parasitic_annotation counts for {spef}")
    if any(counts.values()):
        raise PathsError(f"{spef}: {counts['unannotated']} unannotated and {counts['partially unannotated']} "
                         f"partially unannotated drivers ({log})")


def check_sdf_annotation(log: Path, sdf: Path) -> None:
    """Every delay arc of the netlist has its delay from the SDF, by report_annotated_delay."""
    lines = log.read_text(errors="replace").splitlines()
    heads = [number for number, text in enumerate(lines) if ANNOTATED_HEAD.match(text)]
    if len(heads) != 1:
        raise PathsError(f"{log}: {len(heads)} report_annotated_delay tables for {sdf}, not one")
    number = heads[0] + 1
    if number >= len(lines) or not RULE.match(lines[number]):
        raise PathsError(f"{log}:{number + 1}: expected the rule under report_annotated_delay's head")
    number += 1
    while number < len(lines) and ANNOTATED_ROW.match(lines[number]):
        number += 1
    total = ANNOTATED_TOTAL.match(lines[number + 1]) if number + 1 < len(lines) and RULE.match(lines[number]) \
        else None
    if not total:
        raise PathsError(f"{log}:{number + 1}: not a line of report_annotated_delay")
    arcs, annotated, missing = (int(word) for word in total.groups())
    if arcs == 0 or missing != 0 or annotated != arcs:
        raise PathsError(f"{sdf}: {missing} of {arcs} delay arcs not annotated ({log})")


def read_report(report: Path) -> list:
    """The paths of a `report_checks -format full -fields {capacitance slew input_pin}` report."""
    return read_blocks(report.read_text(errors="replace"), report, 1)


def read_blocks(text: str, report: Path, first_line: int) -> list:
    """The paths of a full report's text, which starts at line `first_line` of `report`."""
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.MULTILINE)
    if blocks[0].strip():
        raise PathsError(f"{report}:{first_line}: not a path report: {blocks[0].strip().splitlines()[0][:60]!r}")
    paths, line = [], first_line + blocks[0].count("\n")
    for block in blocks[1:]:
        paths.append(read_path(block, report, line))
        line += block.count("\n")
    if not paths:
        raise PathsError(f"{report}: no path")
    return paths


def read_path(block: str, report: Path, first_line: int) -> TimedPath:
    lines = block.rstrip("\n").split("\n")
    head = {}
    for number, key in enumerate(("Startpoint", "Endpoint", "Path Group", "Path Type")):
        found = re.match(rf"^{key}: (\S+)(?: \(.*\))?$", lines[number]) if number < len(lines) else None
        if not found:
            raise PathsError(f"{report}:{first_line + number}: expected `{key}:`")
        head[key] = found.group(1)
    if head["Path Type"] != "max":
        raise PathsError(f"{report}:{first_line + 3}: a {head['Path Type']} path, not max")

    pins, arrival, required, slack = [], None, None, None
    for number, text in enumerate(lines[4:], first_line + 4):
        where = f"{report}:{number}"
        if not text.strip() or COLUMNS.match(text) or RULE.match(text):
            continue
        if any(pattern.match(text) for pattern in CLOCK_LINES) or INPUT_DELAY.match(text) \
                or OUTPUT_DELAY.match(text):
            continue
        pin = PIN_LINE.match(text)
        if pin and arrival is None:
            cap, slew, delay, time, edge, name, kind = pin.groups()
            pins.append({"pin": name, "kind": kind, "cap": None if cap is None else float(cap),
                         "slew": float(slew), "delay": float(delay), "time": float(time),
                         "edge": EDGES[edge], "where": where})
            continue
        found = ARRIVAL.match(text)
        if found:
            if arrival is None:
                arrival = float(found.group(1))
            elif abs(float(found.group(1)) + arrival) > DIGITS:
                raise PathsError(f"{where}: the arrival subtracted is not {arrival}")
            continue
        found = REQUIRED.match(text)
        if found:
            required = float(found.group(1))
            continue
        found = SLACK.match(text)
        if found:
            slack = float(found.group(1))
            continue
        raise PathsError(f"{where}: not a line of a path report: {text.strip()[:60]!r}")

    if arrival is None or required is None or slack is None or len(pins) < 2:
        raise PathsError(f"{report}:{first_line}: the path to {head['Endpoint']} is incomplete")
    if pins[0]["kind"] != "in" or pins[-1]["kind"] != "out" or pins[-1]["pin"] != head["Endpoint"] \
            or pins[0]["pin"] != head["Startpoint"]:
        raise PathsError(f"{report}:{first_line}: the path to {head['Endpoint']} does not run from an "
                         f"input port to an output port")
    if abs(pins[-1]["time"] - arrival) > DIGITS:
        raise PathsError(f"{report}:{first_line}: the data arrival time {arrival} is not the endpoint's")
    if abs(required - arrival - slack) > ROUNDING:
        raise PathsError(f"{report}:{first_line}: the slack {slack} is not {required} less {arrival}")
    path = TimedPath(head["Startpoint"], head["Endpoint"], arrival, slack,
                     [(pin["pin"], pin["edge"], pin["time"], pin["slew"]) for pin in pins])
    path.stages = stages_of(pins)
    return path


def stages_of(pins: list) -> list:
    """Each cell arc of a path: an input pin followed by an output pin of the same instance."""
    stages = []
    inner = pins[1:-1]
    if len(inner) % 2:
        raise PathsError(f"{pins[0]['where']}: the pins between the ports do not pair into cell arcs")
    for source, target in zip(inner[0::2], inner[1::2]):
        instance, from_pin = source["pin"].rsplit("/", 1) if "/" in source["pin"] else ("", "")
        owner, to_pin = target["pin"].rsplit("/", 1) if "/" in target["pin"] else ("", "")
        if not instance or instance != owner or source["kind"] != target["kind"] or source["cap"] is not None \
                or target["cap"] is None:
            raise PathsError(f"{target['where']}: {source['pin']} and {target['pin']} are not one cell's arc")
        stages.append(Stage(instance, target["kind"], from_pin, to_pin, source["edge"], target["edge"],
                            target["delay"], target["slew"], source["delay"], target["cap"]))
    return stages


def read_json(report: Path) -> list:
    """[(endpoint, [(pin, arrival ps)])] of a `report_checks -format json` report."""
    try:
        checks = json.loads(report.read_text(errors="replace"))["checks"]
        return [(check["endpoint"], [(point["pin"], point["arrival"] / PICOSECOND)
                                     for point in check["source_path"]])
                for check in checks]
    except (ValueError, KeyError, TypeError) as error:
        raise PathsError(f"{report}: not a report_checks JSON report ({error})") from None


def check_json(checks: list, paths: list, report: Path) -> None:
    """The JSON report names the text report's paths, through the same pins, at the same arrivals."""
    if [endpoint for endpoint, _ in checks] != [path.endpoint for path in paths]:
        raise PathsError(f"{report}: endpoints {[endpoint for endpoint, _ in checks]} are not the text report's "
                         f"{[path.endpoint for path in paths]}")
    for (endpoint, points), path in zip(checks, paths):
        if [pin for pin, _ in points] != [pin for pin, *_ in path.pins]:
            raise PathsError(f"{report}: the path to {endpoint} runs through other pins than in the text report")
        for (pin, arrival), (_, _, time, _) in zip(points, path.pins):
            # four significant digits in the JSON
            if abs(arrival - time) > 5e-4 * abs(time) + DIGITS:
                raise PathsError(f"{report}: arrival at {pin} is {arrival:.4g} ps, {time} ps in the text report")


def read_dcalc(report: Path) -> dict:
    """{(from pin, to pin): text} of the report_dcalc sections, each after its `tracepi stage:` line."""
    sections, key = {}, None
    for number, text in enumerate(report.read_text(errors="replace").splitlines(), 1):
        mark = STAGE_MARK.match(text)
        if mark:
            key = (mark.group(1), mark.group(2))
            sections[key] = []
            continue
        if key is None:
            raise PathsError(f"{report}:{number}: report_dcalc text before any stage")
        if PROBLEM.search(text):
            raise PathsError(f"{report}:{number}: {text.strip()} (report_dcalc of {key[0]} -> {key[1]})")
        sections[key].append(text)
    return {key: "\n".join(lines) + "\n" for key, lines in sections.items()}


def check_dcalc(paths: list, dcalc: dict, report: Path, held: bool = False) -> None:
    """Each stage has its report_dcalc, whose delay for the stage's edges is the path's stage delay.

    The stage's own output slew (`arc_slew`, the driver waveform's) is taken from it, because the slew
    of the path report is the worst over every arc into the output pin, the one the next stage is timed
    with. Under case analysis (`held`) the path takes the arc whose `when` holds, which need not be the
    slowest of those report_dcalc lists for the stage's edges."""
    for path in paths:
        for stage in path.stages:
            key = (f"{stage.instance}/{stage.from_pin}", f"{stage.instance}/{stage.to_pin}")
            if key not in dcalc:
                raise PathsError(f"{report}: no report_dcalc for {key[0]} -> {key[1]}")
            arcs = arc_values(dcalc[key], stage, report)
            if not arcs:
                raise PathsError(f"{report}: no {stage.from_pin} {stage.from_edge} -> {stage.to_pin} "
                                 f"{stage.to_edge} arc in the report_dcalc of {stage.instance}")
            if held:
                arcs = [arc for arc in arcs if abs(arc[0] - stage.delay) <= ROUNDING] or arcs
            delay, slew = max(arcs)
            if abs(delay - stage.delay) > ROUNDING:
                raise PathsError(f"{report}: report_dcalc gives {delay} ps for {key[0]} -> {key[1]}, "
                                 f"the path report {stage.delay} ps")
            if slew > stage.slew + ROUNDING:
                raise PathsError(f"{report}: report_dcalc gives a slew of {slew} ps at {key[1]}, more than "
                                 f"the worst slew {stage.slew} ps of the path report")
            stage.arc_slew = slew


def arc_values(text: str, stage: Stage, report: Path) -> list:
    """[(delay, slew)] of the sections of a report_dcalc text for the stage's pins and edges."""
    values, inside, delay = [], False, None
    for line in text.splitlines():
        head = ARC_HEAD.match(line)
        if head:
            if inside:
                raise PathsError(f"{report}: an arc of {stage.instance} without its delay and slew")
            inside = (head.group(1), EDGES[head.group(2)], head.group(3), EDGES[head.group(4)]) == \
                (stage.from_pin, stage.from_edge, stage.to_pin, stage.to_edge)
            delay = None
            continue
        found = DCALC_DELAY.match(line)
        if found and inside:
            delay = float(found.group(1))
            continue
        found = DCALC_SLEW.match(line)
        if found and inside:
            if delay is None:
                raise PathsError(f"{report}: a slew before the delay in the report_dcalc of {stage.instance}")
            values.append((delay, float(found.group(1))))
            inside = False
    if inside:
        raise PathsError(f"{report}: the report_dcalc of {stage.instance} ends inside an arc")
    return values


def read_endpoint_report(report: Path, count: int) -> dict:
    """{(endpoint, edge): [TimedPath]} of the report_checks sections, each after its `tracepi endpoint:`
    line; every endpoint needs both edges, each with at least one path."""
    lines = report.read_text(errors="replace").split("\n")
    marks = [(number, mark) for number, mark in enumerate(map(ENDPOINT_MARK.match, lines)) if mark]
    if not marks:
        raise PathsError(f"{report}: no endpoint")
    if any(text.strip() for text in lines[:marks[0][0]]):
        raise PathsError(f"{report}:1: text before the first endpoint")

    sections = {}
    for (number, mark), (end, _) in zip(marks, marks[1:] + [(len(lines), None)]):
        key = (mark.group(1), mark.group(2))
        if key in sections:
            raise PathsError(f"{report}:{number + 1}: {key[0]} {key[1]} a second time")
        body = [text for text in lines[number + 1:end] if text.strip()]
        if len(body) == 1 and NO_PATHS.match(body[0]):
            sections[key] = []
            continue
        sections[key] = read_blocks("\n".join(lines[number + 1:end]), report, number + 2)
        check_endpoint(sections[key], key, count, report)

    endpoints = {endpoint for endpoint, _ in sections}
    halves = sorted(f"{endpoint} {edge}" for endpoint in endpoints for edge in EDGES.values()
                    if (endpoint, edge) not in sections)
    if halves:
        raise PathsError(f"{report}: no section for {', '.join(halves)}")
    empty = [f"{endpoint} {edge}" for (endpoint, edge), found in sections.items() if not found]
    if empty:
        raise PathsError(f"{report}: no path to {', '.join(empty)}")
    return sections


def check_endpoint(paths: list, key: tuple, count: int, report: Path) -> None:
    """At most `count` paths, all to the endpoint and edge, distinct, the latest arrival first."""
    endpoint, edge = key
    if len(paths) > count:
        raise PathsError(f"{report}: {len(paths)} paths to {endpoint} {edge}, more than the {count} asked")
    seen = set()
    for path in paths:
        if path.endpoint != endpoint or path.pins[-1][1] != edge:
            raise PathsError(f"{report}: the path {path_name(path)} in the section of {endpoint} {edge}")
        route = tuple(pin[:2] for pin in path.pins)
        if route in seen:
            raise PathsError(f"{report}: the path {path_name(path)} is reported twice through the same pins "
                             f"and edges")
        seen.add(route)
    for earlier, later in zip(paths, paths[1:]):
        tie = SLACK_TIE * max(abs(earlier.slack), abs(later.slack)) + DIGITS
        if later.delay - earlier.delay > tie:
            raise PathsError(f"{report}: the paths to {endpoint} {edge} are not in order of arrival: "
                             f"{path_name(later)} at {later.delay} ps after {path_name(earlier)} at {earlier.delay} ps")


def read_route(report: Path, path: TimedPath) -> TimedPath:
    """The one path of a report selected by `path`'s pins and edges, which must run through them."""
    name = path_name(path)
    text = report.read_text(errors="replace")
    if [line for line in text.splitlines() if line.strip()] == ["No paths found."]:
        raise PathsError(f"{report}: OpenSTA finds no path {name} through its pins and edges")
    found = read_blocks(text, report, 1)
    if len(found) != 1:
        raise PathsError(f"{report}: {len(found)} paths {name}, not one")
    if [pin[:2] for pin in found[0].pins] != [pin[:2] for pin in path.pins]:
        raise PathsError(f"{report}: OpenSTA times {name} through other pins or edges than the path's")
    return found[0]


def check_case_logic(logic: Path, path: TimedPath, levels: dict) -> None:
    """Every primary input but the launching one has a case level, and no pin of the path is constant."""
    name = path_name(path)
    inputs, values = [], {}
    for number, text in enumerate(logic.read_text(errors="replace").splitlines(), 1):
        found = INPUT_MARK.match(text)
        if found:
            inputs.append(found.group(1))
            continue
        found = LOGIC_MARK.match(text)
        if found and found.group(2) in ("0", "1", "X"):
            values[found.group(1)] = found.group(2)
            continue
        raise PathsError(f"{logic}:{number}: not a line of the case analysis: {text.strip()[:60]!r}")

    if path.startpoint not in inputs:
        raise PathsError(f"{logic}: {name} launches at {path.startpoint}, not a primary input")
    missing = [port for port in inputs if port != path.startpoint and port not in levels]
    if missing:
        raise PathsError(f"{name}: no case level for {', '.join(missing)} ({logic})")
    unknown = [port for port in levels if port not in inputs]
    if unknown:
        raise PathsError(f"{name}: case levels for {', '.join(unknown)}, not primary inputs ({logic})")
    pins = [pin for pin, *_ in path.pins]
    if sorted(values) != sorted(pins):
        raise PathsError(f"{logic}: the logic values are not of the pins of {name}")
    constant = [f"{pin}={values[pin]}" for pin in pins if values[pin] != "X"]
    if constant:
        raise PathsError(f"{name}: the case analysis holds {', '.join(constant)} on the path ({logic})")
