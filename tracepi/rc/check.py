"""Wire RC checked three ways on a fixed list of nets: the pi's own moments against the tree's, and the
stage's delay and slew at the driver pin and at each sink from the project's pi, Ceff and the tree's own
response, from OpenSTA's report_dcalc on the same SPEF and library, and from ngspice on the net rebuilt
from the kit's netlists.

Every figure of a net starts from one input slew, the one OpenSTA propagates to the driver's input pin.
OpenSTA runs once a net, with every other arc into the driver's output disabled, so that the arrival and
slew at each pin come from that arc alone. ngspice runs the net once for each side state that sensitises
the arc and each input slew, and keeps the slowest delay and transition at each node, as the library's
tables hold the slowest side state.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

from .. import accuracy, arcs, measure, pending, table
from .. import pool as pool_mod
from ..liberty import header as hdr
from ..liberty.parse import LibertyError
from ..liberty.publish import write_atomic
from ..paths import run as paths_run
from ..paths import timing
from ..paths.mapping import PathsError
from ..units import vdd_name
from . import ceff, current, moments, netsim, response, spef
from . import pi as pi_mod

PS = 1e-12
FF = 1e-15
STEPS = (0.70, 0.55)
EDGES = ("rise", "fall")
DCALC_SCRIPT = Path(__file__).parent / "dcalc.tcl"
ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
RECEIVER_TABLES = tuple(f"receiver_capacitance{part}_{edge}" for part in (1, 2) for edge in ("rise", "fall"))
# the arc's own delay and the arrival difference OpenSTA gives for it agree to its printed digits
ARRIVAL_DIGITS_PS = 1e-3


class CheckError(Exception):
    """An input the check cannot use, or a figure it cannot get; the message names the net where it can."""


# ---------------------------------------------------------------- our own library's tables

@dataclass
class TimingArc:
    related_pin: str
    pin: str
    timing_sense: str
    when: str | None
    tables: dict     # cell_rise, cell_fall, rise_transition, fall_transition: ceff.Table
    receiver: dict = field(default_factory=dict)   # edge: (C1, C2) ceff.Table of the related pin, in fF


@dataclass
class LibraryCell:
    name: str
    inputs: dict     # pin: {"rise": F, "fall": F}
    functions: dict  # output pin: function
    arcs: list


@dataclass
class Library:
    path: Path
    name: str
    cells: dict
    thresholds: measure.Thresholds
    vdd: float
    runs: tuple = ()   # the sweep runs a merged library names on its first line

    @property
    def thresholds_name(self) -> str:
        """The threshold set the library was written with, the last part of its name."""
        return self.name.rsplit("_", 1)[-1]


MERGED_FROM = re.compile(r"^/\* Merged by trace-pi \(tracepi/liberty/merge\.py\) from runs (.+)\. \*/$")


LIBERTY_TOKEN = re.compile(r'/\*.*?\*/|"[^"]*"|[{}();:,]|[^\s{}();:,"]+', re.DOTALL)


def read_library(path) -> Library:
    """The cells, pin capacitances, functions and delay tables of a library trace-pi wrote. A library whose
    name does not start with tracepi_ is refused, so that no value of a kit's file is ever read."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise CheckError(f"{path}: cannot read the library: {exc}") from None
    try:
        head = hdr.read_header(path)
    except LibertyError as exc:
        raise CheckError(f"{path}: {exc}") from None
    if not head.library.startswith("tracepi_"):
        raise CheckError(f"{path}: library {head.library} was not written by trace-pi; its values are not read")
    if head.time_unit != "1ps" or head.capacitive_load_unit != (1.0, "ff"):
        raise CheckError(f"{path}: units {head.time_unit} and {head.capacitive_load_unit} are not 1ps and 1 fF")
    root = _parse_liberty(text, path)
    library = _one(root["groups"], "library", path)
    templates = {g["args"][0]: g for g in library["groups"] if g["kind"] == "lu_table_template"}
    cells = {}
    for group in library["groups"]:
        if group["kind"] == "cell":
            cells[group["args"][0]] = _cell(group, templates, path)
    merged = MERGED_FROM.match(text.split("\n", 1)[0])
    runs = tuple(merged.group(1).split(", ")) if merged else ()
    return Library(path, head.library, cells, measure.Thresholds.from_header(head), head.nom_voltage, runs)


def _parse_liberty(text: str, path: Path) -> dict:
    text = re.sub(r"\\([ \t\r]*\n)", r" \1", text)
    tokens = [(m.group(0), m.start()) for m in LIBERTY_TOKEN.finditer(text) if not m.group(0).startswith("/*")]
    root = {"kind": "", "args": [], "simple": {}, "complex": {}, "groups": []}
    stack, i = [root], 0

    def fail(message, at):
        line = text.count("\n", 0, tokens[at][1] if at < len(tokens) else len(text)) + 1
        return CheckError(f"{path}: line {line}: {message}")

    while i < len(tokens):
        word = tokens[i][0]
        if word == "}":
            if len(stack) == 1:
                raise fail("a `}` closes no group", i)
            stack.pop()
            i += 1
            continue
        following = tokens[i + 1][0] if i + 1 < len(tokens) else None
        if following == ":":
            if i + 3 >= len(tokens) or tokens[i + 3][0] != ";":
                raise fail(f"attribute {word} is not `name : value ;`", i)
            stack[-1]["simple"][word] = tokens[i + 2][0].strip('"')
            i += 4
        elif following == "(":
            args, j = [], i + 2
            while j < len(tokens) and tokens[j][0] != ")":
                if tokens[j][0] != ",":
                    args.append(tokens[j][0].strip('"'))
                j += 1
            if j + 1 >= len(tokens):
                raise fail(f"{word} ( ... ) is not closed", i)
            if tokens[j + 1][0] == "{":
                group = {"kind": word, "args": args, "simple": {}, "complex": {}, "groups": []}
                stack[-1]["groups"].append(group)
                stack.append(group)
                i = j + 2
            elif tokens[j + 1][0] == ";":
                stack[-1]["complex"].setdefault(word, []).append(args)
                i = j + 2
            else:
                raise fail(f"{word} ( ... ) is followed by neither `{{` nor `;`", j + 1)
        else:
            raise fail(f"unparsed token {word!r}", i)
    if len(stack) != 1:
        raise fail(f"the file ends inside {stack[-1]['kind']} ({', '.join(stack[-1]['args'])})", len(tokens))
    return root


def _one(groups: list, kind: str, where) -> dict:
    found = [g for g in groups if g["kind"] == kind]
    if len(found) != 1:
        raise CheckError(f"{where}: {len(found)} {kind} groups; one was expected")
    return found[0]


def _cell(group: dict, templates: dict, path: Path) -> LibraryCell:
    name = group["args"][0]
    inputs, functions, timing_arcs = {}, {}, []
    for pin in (g for g in group["groups"] if g["kind"] == "pin"):
        pin_name, attrs = pin["args"][0], pin["simple"]
        where = f"{path}: cell {name} pin {pin_name}"
        direction = attrs.get("direction")
        if direction == "input":
            # Liberty: rise_capacitance and fall_capacitance, where given, take the place of capacitance
            inputs[pin_name] = {edge: _number(attrs.get(f"{edge}_capacitance", attrs.get("capacitance")), where,
                                              f"{edge}_capacitance") * FF for edge in EDGES}
        elif direction == "output":
            if "function" not in attrs:
                raise CheckError(f"{where}: output without a function")
            functions[pin_name] = attrs["function"]
            for arc in (g for g in pin["groups"] if g["kind"] == "timing"):
                timing_arcs.append(_timing_arc(arc, pin_name, templates, f"{where} timing"))
        else:
            raise CheckError(f"{where}: direction {direction!r} is neither input nor output")
    return LibraryCell(name, inputs, functions, timing_arcs)


def _timing_arc(group: dict, pin: str, templates: dict, where: str) -> TimingArc:
    attrs = group["simple"]
    for key in ("related_pin", "timing_sense"):
        if key not in attrs:
            raise CheckError(f"{where}: no {key}")
    tables = {}
    for grid in (g for g in group["groups"] if g["kind"] in TABLES + RECEIVER_TABLES):
        here = f"{where} ({attrs['related_pin']}) {grid['kind']}"
        template = templates.get(grid["args"][0] if grid["args"] else "")
        if template is None:
            raise CheckError(f"{here}: template {grid['args']} is not in the library")
        index = [_row(_axis(grid, template, k, here), here) for k in ("index_1", "index_2")]
        rows = [_row(row, here) for row in (grid["complex"].get("values") or [[]])[0]]
        if len(rows) != len(index[0]) or any(len(row) != len(index[1]) for row in rows):
            raise CheckError(f"{here}: values are not {len(index[0])} rows of {len(index[1])}")
        tables[grid["kind"]] = ceff.Table(index[0], index[1], rows)
    found = [k for k in RECEIVER_TABLES if k in tables]
    if found and len(found) != len(RECEIVER_TABLES):
        raise CheckError(f"{where} ({attrs['related_pin']}): a receiver model needs all of "
                         f"{', '.join(RECEIVER_TABLES)}; it has {', '.join(found)}")
    receiver = {edge: (tables.pop(f"receiver_capacitance1_{edge}"), tables.pop(f"receiver_capacitance2_{edge}"))
                for edge in EDGES} if found else {}
    return TimingArc(attrs["related_pin"], pin, attrs["timing_sense"], attrs.get("when"), tables, receiver)


def _axis(table: dict, template: dict, key: str, where: str) -> str:
    for source in (table, template):
        if key in source["complex"]:
            return source["complex"][key][0][0]
    raise CheckError(f"{where}: no {key}")


def _row(text: str, where: str) -> list[float]:
    return [_number(x, where, "a table value") for x in text.split(",")]


def _number(text, where: str, what: str) -> float:
    try:
        return float(text)
    except (TypeError, ValueError):
        raise CheckError(f"{where}: {what} {text!r} is not a number") from None


# ---------------------------------------------------------------- functions and side states

FUNCTION_TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[!'*&+|^()01])")


def evaluate(function: str, levels: dict) -> int:
    """A Liberty function (`!`, `'`, `*`, `&`, juxtaposition, `^`, `+`, `|`, parentheses) at the given
    levels (0 or 1) of its pins."""
    tokens, position = [], 0
    while position < len(function.rstrip()):
        found = FUNCTION_TOKEN.match(function, position)
        if not found:
            raise CheckError(f"function {function!r}: unparsed at {function[position:]!r}")
        tokens.append(found.group(1))
        position = found.end()
    value, rest = _or(tokens, function, levels)
    if rest:
        raise CheckError(f"function {function!r}: unparsed at {' '.join(rest)!r}")
    return value


def _or(tokens, function, levels):
    value, tokens = _xor(tokens, function, levels)
    while tokens and tokens[0] in "+|":
        other, tokens = _xor(tokens[1:], function, levels)
        value |= other
    return value, tokens


def _xor(tokens, function, levels):
    value, tokens = _and(tokens, function, levels)
    while tokens and tokens[0] == "^":
        other, tokens = _and(tokens[1:], function, levels)
        value ^= other
    return value, tokens


def _and(tokens, function, levels):
    value, tokens = _not(tokens, function, levels)
    while tokens and tokens[0] not in "+|^)":
        other, tokens = _not(tokens[1:] if tokens[0] in "*&" else tokens, function, levels)
        value &= other
    return value, tokens


def _not(tokens, function, levels):
    if not tokens:
        raise CheckError(f"function {function!r}: ends where a term was expected")
    head, tokens = tokens[0], tokens[1:]
    if head == "!":
        value, tokens = _not(tokens, function, levels)
        value = 1 - value
    elif head == "(":
        value, tokens = _or(tokens, function, levels)
        if not tokens or tokens[0] != ")":
            raise CheckError(f"function {function!r}: a `(` is not closed")
        tokens = tokens[1:]
    elif head in ("0", "1"):
        value = int(head)
    elif head in levels:
        value = int(levels[head])
    else:
        raise CheckError(f"function {function!r}: {head!r} is not a pin with a level")
    while tokens and tokens[0] == "'":
        value, tokens = 1 - value, tokens[1:]
    return value, tokens


def side_states(cell: LibraryCell, arc: TimingArc) -> list[dict]:
    """The levels of the cell's other inputs under which the arc's pin drives its output with the arc's
    sense (and the arc's `when` holds), in the order of arcs.vectors."""
    side = [p for p in cell.inputs if p != arc.related_pin]
    function = cell.functions[arc.pin]
    states = []
    for vector in arcs.vectors(len(side)):
        state = dict(zip(side, vector))
        if arc.when and not evaluate(arc.when, state):
            continue
        low, high = (evaluate(function, dict(state, **{arc.related_pin: level})) for level in (0, 1))
        if low != high and (high == 1) == (arc.timing_sense == "positive_unate"):
            states.append(state)
    if not states:
        raise CheckError(f"{cell.name}: no side state sensitises {arc.related_pin}->{arc.pin} {arc.timing_sense}")
    return states


def find_arc(cell: LibraryCell, pin: str, out: str, timing_sense: str, library: Library) -> TimingArc:
    found = [a for a in cell.arcs if (a.related_pin, a.pin, a.timing_sense) == (pin, out, timing_sense)]
    if len(found) != 1:
        raise CheckError(f"{library.path}: {len(found)} arcs {pin}->{out} {timing_sense} of {cell.name}; "
                         "one was expected")
    missing = [t for t in TABLES if t not in found[0].tables]
    if missing:
        raise CheckError(f"{library.path}: arc {pin}->{out} of {cell.name} has no {', '.join(missing)}")
    return found[0]


def library_cell(library: Library, name: str) -> LibraryCell:
    if name not in library.cells:
        raise CheckError(f"{library.path}: cell {name} is not in the library")
    return library.cells[name]


# ---------------------------------------------------------------- the design

@dataclass
class Design:
    top: str
    netlist: Path
    spef_path: Path
    spef: spef.Spef
    instances: dict      # instance: (cell, {pin: net})
    flavour: str
    corner: str

    def net(self, name: str) -> spef.Net:
        if name not in self.spef.nets:
            raise CheckError(f"{self.spef_path}: net {name} is not in the SPEF")
        return self.spef.nets[name]


INSTANCE = re.compile(r"^\s*([A-Za-z_]\w*)\s+(\S+)\s*\(\s*(\..*?)\)\s*;", re.MULTILINE | re.DOTALL)
CONNECTION = re.compile(r"\.(\w+)\(\s*([^()]*?)\s*\)")


def read_instances(netlist) -> dict:
    """{instance: (cell, {pin: net})} of a flat structural Verilog netlist."""
    netlist = Path(netlist)
    try:
        text = re.sub(r"/\*.*?\*/|//[^\n]*", "", netlist.read_text(), flags=re.DOTALL)
    except (OSError, UnicodeDecodeError) as exc:
        raise CheckError(f"{netlist}: cannot read the netlist: {exc}") from None
    instances = {}
    for found in INSTANCE.finditer(text):
        cell, name, body = found.groups()
        instances[name] = (cell, dict(CONNECTION.findall(body)))
    if not instances:
        raise CheckError(f"{netlist}: no cell instance")
    return instances


def read_design(netlist, spef_path, top: str, flavour: str, corner: str) -> Design:
    try:
        parsed = spef.read_spef(spef_path)
    except spef.RcError as exc:
        raise CheckError(str(exc)) from None
    return Design(top, Path(netlist), Path(spef_path), parsed, read_instances(netlist), flavour, corner)


def instance_pin(design: Design, node: str) -> tuple[str, str] | None:
    """(instance, pin) of a SPEF node that is a cell's pin, None for a port."""
    instance, sep, pin = node.rpartition(":")
    if not sep or instance not in design.instances:
        return None
    return instance, pin


# ---------------------------------------------------------------- the nets to check

@dataclass(frozen=True)
class Case:
    """One net and its driver's arc: the input pin, output pin and sense, and why the net was picked."""
    net: str
    instance: str
    cell: str
    pin: str
    out: str
    timing_sense: str
    reasons: tuple


def driven_nets(design: Design) -> list[spef.Net]:
    """The nets a cell drives (a net driven by an input port has no driving cell to check)."""
    return [net for net in design.spef.nets.values() if instance_pin(design, net.driver)]


def highest_fanout(nets: list) -> spef.Net:
    """The net of most sinks; of equal counts, the one whose name sorts first."""
    if not nets:
        raise CheckError("no net driven by a cell to pick the highest fan-out of")
    return min(nets, key=lambda net: (-len(net.sinks), net.name))


def wire_elmore(net: spef.Net) -> float:
    """The wire's own Elmore delay (s) to its farthest sink, pin capacitances left out."""
    return max(moments.elmore(net).values(), default=0.0)


def longest(nets: list) -> spef.Net:
    """The net of greatest Elmore delay to a sink; of equal delays, the one whose name sorts first."""
    if not nets:
        raise CheckError("no net driven by a cell to pick the longest of")
    return min(nets, key=lambda net: (-wire_elmore(net), net.name))


def stage_nets(design: Design, path) -> list[tuple[str, object]]:
    """(driven net, stage) for each stage of a timed path, in path order."""
    drivers = {net.driver: net.name for net in design.spef.nets.values()}
    found = []
    for stage in path.stages:
        node = f"{stage.instance}:{stage.to_pin}"
        if node not in drivers:
            raise CheckError(f"{design.spef_path}: no net driven by {stage.instance}/{stage.to_pin} "
                             f"(a stage of the path to {path.endpoint})")
        found.append((drivers[node], stage))
    return found


def cover_paths(design: Design, paths: list, chosen: list[str]) -> list[tuple[str, list[str]]]:
    """Nets that put at least one driven net of every path among the chosen: each time, the net on most
    of the paths not yet covered; of equal counts, the one whose name sorts first. Returns each added
    net with the endpoints of the paths it covers."""
    on_path = {path.endpoint: {net for net, _ in stage_nets(design, path)} for path in paths}
    uncovered = [p.endpoint for p in paths if not on_path[p.endpoint] & set(chosen)]
    added = []
    while uncovered:
        counts = {}
        for endpoint in uncovered:
            for net in on_path[endpoint]:
                counts[net] = counts.get(net, 0) + 1
        if not counts:
            raise CheckError(f"the path to {uncovered[0]} has no stage")
        net = min(counts, key=lambda n: (-counts[n], n))
        covered = [e for e in uncovered if net in on_path[e]]
        added.append((net, covered))
        uncovered = [e for e in uncovered if e not in covered]
    return added


def pick_cases(design: Design, paths: list, library: Library) -> list[Case]:
    """The fixed list: the highest fan-out net, the longest net, and nets covering every worst path."""
    nets = driven_nets(design)
    reasons: dict[str, list[str]] = {}
    fanout = highest_fanout(nets)
    reasons.setdefault(fanout.name, []).append(f"highest fan-out ({len(fanout.sinks)} sinks)")
    far = longest(nets)
    reasons.setdefault(far.name, []).append(f"longest (wire Elmore delay {wire_elmore(far) / PS:.4g} ps)")
    for path in paths:
        for net, _ in stage_nets(design, path):
            if net in reasons:
                reasons[net].append(f"on the path to {path.endpoint}")
    for net, covered in cover_paths(design, paths, list(reasons)):
        reasons[net] = [f"on the path to {e}" for e in covered]
    return [case_of(design, name, paths, library, tuple(why)) for name, why in reasons.items()]


def case_of(design: Design, name: str, paths: list, library: Library, reasons: tuple) -> Case:
    """The net's driver arc: its stage on the first worst path through it, else the arc of the driver's
    first input pin by name (negative_unate before positive_unate on a pair split by sense)."""
    net = design.net(name)
    where = instance_pin(design, net.driver)
    if where is None:
        raise CheckError(f"net {name}: driven by the port {net.driver}, not by a cell")
    instance, out = where
    cell = design.instances[instance][0]
    for path in paths:
        for driven, stage in stage_nets(design, path):
            if driven == name:
                sense = "positive_unate" if stage.from_edge == stage.to_edge else "negative_unate"
                return Case(name, instance, cell, stage.from_pin, out, sense, reasons)
    candidates = sorted((a.related_pin, a.timing_sense) for a in library_cell(library, cell).arcs if a.pin == out)
    if not candidates:
        raise CheckError(f"net {name}: {cell} has no arc to {out} in {library.path}")
    return Case(name, instance, cell, candidates[0][0], out, candidates[0][1], reasons)


# ---------------------------------------------------------------- the three figures

@dataclass
class EdgeResult:
    """One output edge of one net: its inputs, the pi and Ceff, and (delay s, slew s) at each node from
    each source ("project", "opensta", "ngspice", "pins": ngspice with pin capacitances for receivers, and
    "response" and "response_pins": the tree's response to the cell's current source, with the receivers'
    switch or with the pins as capacitors, reported and not gated)."""
    edge: str
    input_slew: float
    tree_moments: tuple
    pi: pi_mod.Pi
    c_total: float
    ceff: float
    ceff_iterations: int
    opensta_pi: str
    opensta_ceff: float
    figures: dict
    lumped_delay: float      # the project's driver delay with C_total in place of Ceff
    moment_error: str = ""
    driver: object = None    # the Thevenin driver fitted at Ceff (thevenin.Thevenin)
    opensta_c_total: float = 0.0   # the wire and each receiving pin's Liberty capacitance for the edge
    wire: object = None      # the tree's response to the cell's current source, receivers switching


@dataclass
class NetResult:
    where: str
    case: Case
    nodes: list
    edges: dict = field(default_factory=dict)
    errors: list = field(default_factory=list)


@dataclass(frozen=True)
class Step:
    where: str        # "0p70", or a test tree's name and step
    vdd: float
    library: Path
    input_slew_ps: float
    folder: Path      # OpenSTA's files


def input_edge(output_edge: str, timing_sense: str) -> str:
    if timing_sense == "positive_unate":
        return output_edge
    return "fall" if output_edge == "rise" else "rise"


def loaded_net(design: Design, net: spef.Net, library: Library, edge: str, part: int | None = None,
               slew_ps: float = 0.0) -> spef.Net:
    """The net with each receiving cell's pin capacitance for the edge added at its sink, as OpenSTA adds
    it to a SPEF written without pin capacitance. With part 1 or 2, a pin whose first arc has a receiver
    model takes its capacitance before (1) or after (2) its input crosses the delay threshold instead,
    at the input slew slew_ps and the load on that arc's output, each held within the model's table:
    the capacitance after the threshold levels off at light loads, where a straight line would not."""
    caps = dict(net.caps)
    for sink in net.sinks:
        where = instance_pin(design, sink)
        if where is None:
            continue
        instance, pin = where
        cell = library_cell(library, design.instances[instance][0])
        if pin not in cell.inputs:
            raise CheckError(f"net {net.name}: {pin} is not an input of {cell.name}")
        farads = cell.inputs[pin][edge]
        own = [a for a in cell.arcs if a.related_pin == pin]
        if part is not None and own and own[0].receiver:
            load = output_load(design, library, design.instances[instance][1].get(own[0].pin))
            model = own[0].receiver[edge][part - 1]
            inside = (min(max(slew_ps, model.index_1_ps[0]), model.index_1_ps[-1]),
                      min(max(load / FF, model.index_2_ff[0]), model.index_2_ff[-1]))
            try:
                farads = table.lookup(*model, *inside) * FF
            except table.TableError as exc:
                raise CheckError(f"net {net.name}: {cell.name} {pin} receiver model: {exc}") from None
        caps[sink] = caps.get(sink, 0.0) + farads
    return replace(net, caps=caps, total_cap=sum(caps.values()))


def project_edge(design: Design, step: Step, library: Library, case: Case, edge: str, input_slew: float,
                 result: EdgeResult, build: Path) -> None:
    """The project's pi, Ceff and driver delay, the driver pin's slew from the Thevenin driver fitted at
    Ceff on the pi, and each sink's delay and slew by Elmore and PERI. The receiving pins load the net
    with their capacitance before the delay threshold up to it (Ceff, the delay and the Elmore delays),
    and with their capacitance after it from then on. Beside them, not gated, the tree's own response
    to the driving cell's current source (current.py), each sink's delay as the delay at Ceff and the
    response's increment over the driver pin, with each receiving pin switching from
    receiver_capacitance1 to receiver_capacitance2 as its node crosses the delay threshold ("response");
    and the response's own delays and slews with each pin at its Liberty capacitance for the edge
    ("response_pins"), to be held against ngspice with the pins as capacitors."""
    arc = find_arc(library_cell(library, case.cell), case.pin, case.out, case.timing_sense, library)
    rising = edge == "rise"
    thresholds = ceff.Edge.from_thresholds(library.thresholds, rising)
    delay_table, slew_table = arc.tables[f"cell_{edge}"], arc.tables[f"{edge}_transition"]
    # the receivers' input slew: the table's at the net's capacitance with the pins as capacitors
    lumped = loaded_net(design, design.net(case.net), library, edge)
    try:
        slew_ps = table.lookup(*slew_table, input_slew / PS, lumped.total_cap / FF)
    except table.TableError as exc:
        raise CheckError(f"net {case.net}: slew table at C_total: {exc}") from None
    net = loaded_net(design, design.net(case.net), library, edge, part=1, slew_ps=slew_ps)
    after_net = loaded_net(design, design.net(case.net), library, edge, part=2, slew_ps=slew_ps)

    pi, after = pi_mod.reduce(net), pi_mod.reduce(after_net)
    result.tree_moments, result.pi, result.c_total = moments.nodal_admittance(net), pi, net.total_cap
    result.opensta_c_total = lumped.total_cap
    try:
        pi_mod.check(net, pi)
        pi_mod.check(after_net, after)
    except spef.RcError as exc:
        result.moment_error = str(exc)

    found = ceff.effective_capacitance(pi, delay_table, slew_table, input_slew, thresholds, library.vdd, net.name)
    pi_slew, result.driver = ceff.driver_pin_slew(found, pi, after, delay_table, slew_table, input_slew,
                                                  thresholds, net.name)
    result.ceff, result.ceff_iterations = found.ceff, found.iterations
    try:
        result.lumped_delay = table.lookup(*delay_table, input_slew / PS, net.total_cap / FF) * PS
    except table.TableError as exc:
        raise CheckError(f"net {net.name}: delay table at C_total: {exc}") from None

    # the driver's delay at Ceff and its pin's slew on the pi, each sink by Elmore and PERI
    project = {net.driver: (found.delay, pi_slew)}
    project.update(ceff.sink_timing(found, moments.elmore(net), thresholds, pi_slew, moments.elmore(after_net)))
    result.figures["project"] = project

    # beside them, not gated: the tree behind the cell's current source, two ways of loading it
    waves = current.read_waves(current.waves_file(build, design.flavour, design.corner, step.vdd,
                                                  library.thresholds_name, case.cell, set(library.runs)),
                               case.cell, case.pin, case.out, case.timing_sense)
    source = current.source(waves[edge], input_slew, f"net {net.name} {edge}")
    result.wire = response.response_to(net, after_net, source, thresholds, found.slew * thresholds.derate)
    result.figures["response"] = on_ceff(found.delay, result.wire.figures, net)
    as_pins = response.response_to(lumped, lumped, source, thresholds, found.slew * thresholds.derate)
    result.figures["response_pins"] = {node: as_pins.figures[node] for node in [net.driver] + list(net.sinks)}


def on_ceff(delay: float, figures: dict, net: spef.Net) -> dict:
    """The driver pin at the delay at Ceff with the response's slew; each sink at that delay plus the
    response's increment over the driver pin, with its own slew."""
    pin_delay = figures[net.driver][0]
    found = {net.driver: (delay, figures[net.driver][1])}
    found.update({sink: (delay + figures[sink][0] - pin_delay, figures[sink][1]) for sink in net.sinks})
    return found


# OpenSTA's report_dcalc lines
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
DCALC_PI = re.compile(rf"^Pi model C2=({NUMBER}) Rpi=({NUMBER}) C1=({NUMBER}), Ceff=({NUMBER})$")
DCALC_DELAY = re.compile(rf"^Delay = ({NUMBER})$")
PIN_VALUES = re.compile(rf"^pin (\S+) ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER})$")
EDGE_MARKS = {"^": "rise", "v": "fall"}


def opensta_net(design: Design, step: Step, library: Library, case: Case, nodes: list) -> dict:
    """OpenSTA's figures of the net: {edge: {"input_slew", "delay", "slew", "ceff", "pi", "sinks"}},
    times in seconds."""
    find_arc(library_cell(library, case.cell), case.pin, case.out, case.timing_sense, library)
    folder = step.folder / re.sub(r"[^\w.-]", "_", case.net)
    folder.mkdir(parents=True, exist_ok=True)
    pins = [f"{case.instance}/{case.pin}"] + [_sta_name(design, node) for node in nodes]
    outputs = {"TRACEPI_OUT": folder / "pins.txt", "TRACEPI_DCALC": folder / "dcalc.txt"}
    for path in outputs.values():
        path.unlink(missing_ok=True)
    try:
        timing.run_tool(timing.STA, DCALC_SCRIPT, folder / "dcalc.log", TRACEPI_LIBERTY=step.library,
                        TRACEPI_NETLIST=design.netlist, TRACEPI_TOP=design.top, TRACEPI_SPEF=design.spef_path,
                        TRACEPI_INPUT_SLEW=repr(float(step.input_slew_ps)),
                        TRACEPI_SENSE=case.timing_sense,
                        TRACEPI_PINS=" ".join(pins), TRACEPI_FROM=pins[0], TRACEPI_TO=pins[1], **outputs)
    except PathsError as exc:
        raise CheckError(f"net {case.net}: OpenSTA: {exc}") from None
    values = read_pins(outputs["TRACEPI_OUT"], pins)
    arcs_found = read_dcalc(outputs["TRACEPI_DCALC"], case)

    figures = {}
    for edge in EDGES:
        source, target = values[pins[0]], values[pins[1]]
        edge_in = input_edge(edge, case.timing_sense)
        delay_ps, pi_text, ceff_ff = arcs_found[edge]
        through = target["arrival"][edge] - source["arrival"][edge_in]
        if abs(through - delay_ps) > ARRIVAL_DIGITS_PS:
            raise CheckError(f"net {case.net} {edge}: OpenSTA's arrival at {pins[1]} is {through:.6g} ps after "
                             f"{pins[0]}, but report_dcalc gives the arc {delay_ps:.6g} ps: another arc reaches it")
        sinks = {node: ((delay_ps + values[name]["arrival"][edge] - target["arrival"][edge]) * PS,
                        values[name]["slew"][edge] * PS) for node, name in zip(nodes[1:], pins[2:])}
        figures[edge] = {"input_slew": source["slew"][edge_in] * PS, "delay": delay_ps * PS,
                         "slew": target["slew"][edge] * PS, "ceff": ceff_ff * FF, "pi": pi_text, "sinks": sinks}
    return figures


def _sta_name(design: Design, node: str) -> str:
    where = instance_pin(design, node)
    return node if where is None else f"{where[0]}/{where[1]}"


def read_pins(path: Path, pins: list) -> dict:
    """{pin: {"slew": {edge: ps}, "arrival": {edge: ps}}} of dcalc.tcl's pin lines."""
    values = {}
    for number, line in enumerate(_read_lines(path), 1):
        found = PIN_VALUES.match(line)
        if not found:
            raise CheckError(f"{path}:{number}: not a pin line: {line[:60]!r}")
        slew_rise, slew_fall, arrival_rise, arrival_fall = (float(x) for x in found.groups()[1:])
        values[found.group(1)] = {"slew": {"rise": slew_rise, "fall": slew_fall},
                                  "arrival": {"rise": arrival_rise, "fall": arrival_fall}}
    missing = [p for p in pins if p not in values]
    if missing:
        raise CheckError(f"{path}: no arrival or slew for {', '.join(missing)}")
    return values


def read_dcalc(path: Path, case: Case) -> dict:
    """{output edge: (delay ps, pi text, Ceff fF)} of the arc's sections in a report_dcalc text. A section
    without OpenSTA's pi (a net not annotated from the SPEF) is refused."""
    found, head, pi_line = {}, None, None
    for line in _read_lines(path):
        mark = timing.ARC_HEAD.match(line)
        if mark:
            from_pin, from_edge, to_pin, to_edge = mark.group(1), EDGE_MARKS[mark.group(2)], mark.group(3), \
                EDGE_MARKS[mark.group(4)]
            ours = (from_pin, to_pin) == (case.pin, case.out) and \
                from_edge == input_edge(to_edge, case.timing_sense)
            head, pi_line = (to_edge if ours else None), None
            continue
        pi_found = DCALC_PI.match(line)
        if pi_found and head:
            pi_line = pi_found
            continue
        delay = DCALC_DELAY.match(line)
        if delay and head:
            if pi_line is None:
                raise CheckError(f"{path}: net {case.net}: no pi model in the {head} arc's report_dcalc; "
                                 "the net has no parasitics from the SPEF")
            if head in found:
                raise CheckError(f"{path}: net {case.net}: two {case.pin}->{case.out} arcs of one {head} edge")
            # OpenSTA's C2 is the driver's side of its pi, C1 the far side
            near, r, far, value = (float(x) for x in pi_line.groups())
            found[head] = (float(delay.group(1)), f"C_near {near:.4g} fF, R {r * 1e3:.4g} ohm, C_far {far:.4g} fF",
                           value)
            head = None
    missing = [e for e in EDGES if e not in found]
    if missing:
        raise CheckError(f"{path}: net {case.net}: no {case.pin}->{case.out} {case.timing_sense} arc with an "
                         f"output {' or '.join(missing)} in report_dcalc")
    return found


def _read_lines(path: Path) -> list[str]:
    if not path.is_file():
        raise CheckError(f"{path}: not written")
    return path.read_text(errors="replace").splitlines()


def receivers_of(design: Design, net: spef.Net, library: Library) -> dict:
    """A netsim.Receiver on each sink that is a cell's pin: its first sensitising side state, and on each
    output the capacitance of the net that output drives (its wire and its receiving pins)."""
    receivers = {}
    for sink in net.sinks:
        where = instance_pin(design, sink)
        if where is None:
            receivers[sink] = None
            continue
        instance, pin = where
        cell = library_cell(library, design.instances[instance][0])
        own = [a for a in cell.arcs if a.related_pin == pin]
        if not own:
            raise CheckError(f"net {net.name}: {cell.name} has no arc from {pin} in {library.path}")
        loads = {}
        for out in cell.functions:
            farads = output_load(design, library, design.instances[instance][1].get(out))
            if farads > 0:
                loads[out] = farads
        receivers[sink] = netsim.Receiver(cell.name, pin, side_states(cell, own[0])[0], loads)
    return receivers


def output_load(design: Design, library: Library, name: str | None) -> float:
    """The capacitance (F) a receiving cell's output sees: its net's wire and the pins the net drives."""
    if name is None or name not in design.spef.nets:
        return 0.0
    net = design.spef.nets[name]
    farads = net.total_cap
    for sink in net.sinks:
        where = instance_pin(design, sink)
        if where is not None:
            pins = library_cell(library, design.instances[where[0]][0]).inputs
            farads += sum(pins[where[1]].values()) / 2
    return farads


def ngspice_net(design: Design, step: Step, library: Library, case: Case, slews: dict, build: Path,
                pins_as_capacitors: bool = False) -> dict:
    """{edge: {node: (delay s, slew s)}} from ngspice: the slowest delay and the slowest transition over the
    side states that sensitise the arc, each output edge from the run whose input edge has its slew. With
    pins_as_capacitors, each receiving cell is replaced by its library pin capacitance for the edge, which
    tells the receivers' own share of a difference from the wire's."""
    net = design.net(case.net)
    cell = library_cell(library, case.cell)
    arc = find_arc(cell, case.pin, case.out, case.timing_sense, library)
    receivers = {sink: None for sink in net.sinks} if pins_as_capacitors else receivers_of(design, net, library)
    figures = {edge: {} for edge in EDGES}
    for state in side_states(cell, arc):
        driver = netsim.Driver(case.cell, case.pin, case.out, state, case.timing_sense)
        for edge in EDGES:
            tree = loaded_net(design, net, library, edge) if pins_as_capacitors else net
            run = netsim.simulate_net(tree, driver, receivers, flavour=design.flavour, corner=design.corner,
                                      vdd=step.vdd, slew=slews[edge], build=build, thr=library.thresholds)
            for node, measured in run[edge].items():
                delay, slew = figures[edge].get(node, (None, None))
                figures[edge][node] = (measured["delay"] if delay is None else max(delay, measured["delay"]),
                                       measured["transition"] if slew is None else max(slew, measured["transition"]))
    return figures


def check_case(design: Design, step: Step, case: Case, build: Path) -> NetResult:
    """The three figures of one net, both output edges; an input that cannot be used is an error of the
    result, never a pass."""
    net = design.net(case.net)
    nodes = [net.driver] + list(net.sinks)
    result = NetResult(step.where, case, nodes)
    try:
        library = read_library(step.library)
        if abs(library.vdd - step.vdd) > 1e-9:
            raise CheckError(f"{step.library}: nom_voltage {library.vdd} V is not the step's {step.vdd} V")
        opensta = opensta_net(design, step, library, case, nodes)
        for edge in EDGES:
            figures = opensta[edge]
            found = EdgeResult(edge, figures["input_slew"], (), None, 0.0, 0.0, 0, figures["pi"], figures["ceff"],
                               {"opensta": dict({net.driver: (figures["delay"], figures["slew"])},
                                                **figures["sinks"])}, 0.0)
            project_edge(design, step, library, case, edge, figures["input_slew"], found, build)
            result.edges[edge] = found
        slews = {edge: result.edges[edge].input_slew for edge in EDGES}
        simulated = ngspice_net(design, step, library, case, slews, build)
        pins = ngspice_net(design, step, library, case, slews, build, pins_as_capacitors=True)
        for edge in EDGES:
            result.edges[edge].figures["ngspice"] = simulated[edge]
            result.edges[edge].figures["pins"] = pins[edge]
    except (CheckError, spef.RcError, LibertyError, PathsError, OSError) as exc:
        result.errors.append(str(exc))
    return result


# ---------------------------------------------------------------- comparison

@dataclass(frozen=True)
class Comparison:
    where: str
    net: str
    edge: str
    node: str
    quantity: str     # delay or slew
    source: str       # trace-pi or OpenSTA
    value_ps: float
    ngspice_ps: float
    error_ps: float
    passed: bool

    def message(self) -> str:
        word = "ok" if self.passed else "FAILED"
        return (f"{word} {self.where} net {self.net} {self.edge} {self.node} {self.quantity}: {self.source} "
                f"{self.value_ps:.4f} ps against ngspice {self.ngspice_ps:.4f} ps (error {self.error_ps:.3f} ps, "
                f"bound {accuracy.bound(self.ngspice_ps):.3f} ps)")


SOURCES = {"project": "trace-pi", "opensta": "OpenSTA"}
RESPONSES = {"response": "response", "response_pins": "response, pins as C"}
NAMES = dict(SOURCES, **RESPONSES)


def compare(result: NetResult) -> list[Comparison]:
    """Project against ngspice and OpenSTA against ngspice, delay and slew at every node and their
    increments from the driver pin to every sink, each within 5% or 2 ps (accuracy.error)."""
    return _compared(result, "ngspice", ("project", "opensta"), "ngspice", increments=True)


QUANTITIES = ("delay", "slew")
INCREMENTS = tuple(f"{quantity} increment" for quantity in QUANTITIES)


def compare_with_pins(result: NetResult) -> list[Comparison]:
    """OpenSTA against ngspice with each receiving cell replaced by its library pin capacitance, delay and
    slew at every node: OpenSTA's own pi and Ceff on the load model it has. Reported, not a gate."""
    return _compared(result, "pins", ("opensta",), "ngspice with the pins as capacitors")


def compare_responses(result: NetResult) -> list[Comparison]:
    """The tree's response to the cell's current source against ngspice, with its increments: with the
    receivers' switch against ngspice on the real receivers, and with the pins as capacitors against
    ngspice with the pins as capacitors, which holds the driver and the wire apart from the receivers.
    Reported, not a gate."""
    switched = _compared(result, "ngspice", ("response",), "ngspice", increments=True)
    pins = _compared(result, "pins", ("response_pins",), "ngspice with the pins as capacitors", increments=True)
    return switched + pins


def _compared(result: NetResult, reference_key: str, sources: tuple, reference_name: str,
              increments: bool = False) -> list[Comparison]:
    """Each source's delay and slew at every node against the reference figures, and with increments
    each sink's less the driver pin's against the reference's; a node the reference has no figure at
    fails."""
    rows = []
    pin = result.nodes[0]
    for edge, found in result.edges.items():
        reference = found.figures.get(reference_key, {})
        for node in result.nodes:
            if node not in reference:
                raise CheckError(f"{result.where} net {result.case.net} {edge}: {reference_name} has no figure "
                                 f"at {node}")
            for source in sources:
                figures = found.figures[source]
                for k, quantity in enumerate(QUANTITIES):
                    pairs = [(quantity, figures[node][k], reference[node][k])]
                    if increments and node != pin:
                        pairs.append((INCREMENTS[k], figures[node][k] - figures[pin][k],
                                      reference[node][k] - reference[pin][k]))
                    for name, value, direct in pairs:
                        error, passed = accuracy.error(value / PS, direct / PS)
                        rows.append(Comparison(result.where, result.case.net, edge, node, name, NAMES[source],
                                               value / PS, direct / PS, error, passed))
    return rows


def failures(results: list[NetResult], quantities=QUANTITIES + INCREMENTS,
             sources=tuple(SOURCES.values())) -> list[str]:
    """Every miss of the moments and of the chosen comparisons, and every check that could not run, one
    line each, naming the net."""
    lines = []
    for result in results:
        broken, misses = result_failures(result, quantities, sources)
        lines += broken + misses
    return lines


def result_failures(result: NetResult, quantities, sources) -> tuple[list[str], list[str]]:
    """(broken, misses) of one net: the checks that could not run and the moments that miss, and the
    comparisons with ngspice that miss the bound."""
    broken = [f"FAILED {result.where} net {result.case.net}: cannot check: {error}" for error in result.errors]
    if result.errors:
        return broken, []
    for edge, found in result.edges.items():
        if found.moment_error:
            broken.append(f"FAILED {result.where} net {result.case.net} {edge} moments: {found.moment_error}")
    try:
        misses = [row.message() for row in compare(result)
                  if not row.passed and row.quantity in quantities and row.source in sources]
    except CheckError as exc:
        return broken + [f"FAILED {exc}"], []
    return broken, misses


LISTED_PREFIX = "plan:rc:trees:"   # a row `plan:rc:trees:KEY` of signoff/pending lists that tree's misses
PENDING = ROOT / "signoff" / "pending"


def listed_trees(path: Path) -> set[str]:
    """The keys of the test trees whose misses stand in the pending list by rows `plan:rc:trees:KEY`."""
    try:
        entries = pending.rows(Path(path).read_text(), str(path))
    except OSError as exc:
        raise CheckError(f"{path}: cannot read the pending list: {exc}") from None
    except pending.PendingError as exc:
        raise CheckError(str(exc)) from None
    keys = {key[len(LISTED_PREFIX):] for key, _ in entries if key.startswith(LISTED_PREFIX)}
    unknown = sorted(keys - {tree.key for tree in TREES})
    if unknown:
        raise CheckError(f"{path}: {LISTED_PREFIX}{unknown[0]} names no test tree of the check")
    return keys


def gate(results: list[NetResult], listed: set[str], quantities=QUANTITIES + INCREMENTS,
         sources=tuple(SOURCES.values())) -> tuple[list[str], list[str]]:
    """(failed, listed): the misses that fail the check, and those of the listed test trees, which stand
    in the pending list instead. A listed tree's check that cannot run still fails, and so does a listed
    tree that misses nothing, because its row must then be removed."""
    failed, standing = [], []
    for tree in [tree for tree in TREES if tree.key in listed]:
        mine = [r for r in results if tree_of(r.where) is tree]
        if not mine:
            continue
        found = [result_failures(r, quantities, sources) for r in mine]
        failed += [line for broken, _ in found for line in broken]
        misses = [line for _, lines in found for line in lines]
        standing += ["LISTED" + line[len("FAILED"):] for line in misses]
        if not any(broken or lines for broken, lines in found):
            failed.append(f"FAILED {tree.name}: listed in the pending list ({LISTED_PREFIX}{tree.key}) but "
                          "misses nothing; remove its row")
    failed += failures([r for r in results if not (tree_of(r.where) and tree_of(r.where).key in listed)],
                       quantities, sources)
    return failed, standing


# ---------------------------------------------------------------- the runs

@dataclass
class PathsRun:
    folder: Path
    record: dict
    design: Design
    steps: list       # (Step, paths)


def newest_run(build: Path) -> Path:
    runs = sorted((build / "paths").glob("paths-*/record.json"))
    if not runs:
        raise CheckError(f"{build / 'paths'}: no paths run with a record")
    return runs[-1].parent


def read_run(build: Path, folder: Path) -> PathsRun:
    """The paths run's design, and its steps at 0.70 V and 0.55 V with their libraries and worst paths."""
    try:
        record = json.loads((folder / "record.json").read_text())
        top, flavour, corner = record["top"], record["flavour"], record["corner"]
        by_vdd = {vdd_name(s["vdd"]): (Path(s["library"]).name, float(s["input_slew_ps"])) for s in record["steps"]}
    except (OSError, ValueError, KeyError, TypeError) as exc:
        raise CheckError(f"{folder / 'record.json'}: cannot read the run's record: {exc!r}") from None
    design = read_design(folder / "map" / f"{top}_mapped.v", folder / "place" / f"{top}.spef", top, flavour, corner)
    missing = [vdd_name(vdd) for vdd in STEPS if vdd_name(vdd) not in by_vdd]
    if missing:
        raise CheckError(f"{folder}: the run has no step at {', '.join(missing)} (steps {', '.join(by_vdd)})")
    steps = []
    for vdd in STEPS:
        name = vdd_name(vdd)
        library_name, input_slew_ps = by_vdd[name]
        library = build / "lib" / "mapping" / library_name
        try:
            paths = timing.read_report(folder / name / "paths.txt")
        except (PathsError, OSError) as exc:
            raise CheckError(f"{folder / name / 'paths.txt'}: {exc}") from None
        steps.append((Step(name, vdd, library, input_slew_ps, build / "rc" / folder.name / name), paths))
    return PathsRun(folder, record, design, steps)


def adder_cases(run: PathsRun) -> list[tuple[Step, Case]]:
    picked = []
    for step, paths in run.steps:
        library = read_library(step.library)
        picked += [(step, case) for case in pick_cases(run.design, paths, library)]
    return picked


@dataclass(frozen=True)
class Tree:
    """One of the project's own test trees (tests/cases/KEY.spef and KEY.v, one net driven by a cell),
    checked at each of its steps on the build's mapping library of the step."""
    key: str
    name: str
    steps: tuple
    added: str          # the commit or date that added the tree
    before_model: bool  # whether the tree existed when the sink model was last changed
    flavour: str = "R"
    corner: str = "TT"
    thresholds: str = "kit"


# The sink model (Elmore and PERI) was last changed when PERI's falling edge took ln(upper / lower).
# The two trees added after it were first run on it, with the tree's own response beside it.
SINK_MODEL = "Elmore and PERI with PERI's falling factor ln(upper / lower)"
TREES = (
    Tree("resistive_tree", "resistive tree", (0.70, 0.55), "commit ad214ae", True),
    Tree("buffer_line", "buffer line", (0.70, 0.55), "2026-12-20, after that change", False),
    Tree("nand_tree", "NAND tree", (0.70, 0.55), "2026-12-20, after that change", False),
)


def tree_cases(build: Path, trees=TREES) -> list[tuple[Design, Step, Case]]:
    """Each tree at each of its steps on the build's mapping library of that step, its input driven with
    the library's fourth driver slew index, as the paths run drives the adder's inputs."""
    work = []
    for tree in trees:
        design = read_design(CASES / f"{tree.key}.v", CASES / f"{tree.key}.spef", tree.key, tree.flavour, tree.corner)
        nets = driven_nets(design)
        if len(nets) != 1:
            raise CheckError(f"{design.spef_path}: {len(nets)} nets driven by a cell; a tree is one")
        for vdd in tree.steps:
            name = f"tracepi_{tree.flavour}_{tree.corner}_{vdd_name(vdd)}_{tree.thresholds}_mapping.lib"
            library_path = build / "lib" / "mapping" / name
            if not library_path.is_file():
                raise CheckError(f"{library_path}: no mapping library for the {tree.name}")
            try:
                slew_ps = paths_run.driver_slews(library_path)[paths_run.REFERENCE_SLEW]
            except PathsError as exc:
                raise CheckError(str(exc)) from None
            library = read_library(library_path)
            instance, out = instance_pin(design, nets[0].driver)
            cell = design.instances[instance][0]
            if cell in library.cells:
                case = case_of(design, nets[0].name, [], library, (f"the {tree.name}",))
            else:
                # checked all the same, so that the result names the missing cell and fails
                case = Case(nets[0].name, instance, cell, "", out, "", (f"the {tree.name}",))
            step = Step(f"{tree.name} {vdd_name(vdd)}", vdd, library_path, slew_ps,
                        build / "rc" / tree.key / vdd_name(vdd))
            work.append((design, step, case))
    return work


def tree_of(where: str) -> Tree | None:
    """The test tree of a result's step, None for the adder's."""
    return next((tree for tree in TREES if where.startswith(tree.name + " ")), None)


def run_cases(work: list, build: Path, jobs: int) -> list[NetResult]:
    """check_case on each (design, step, case), `jobs` at a time: one ngspice a worker."""
    arguments = [(design, step, case, build) for design, step, case in work]
    if jobs <= 1 or len(arguments) <= 1:
        try:
            return [check_case(*a) for a in arguments]
        finally:
            pool_mod.remove_run_folders(Path(build).resolve() / "run", [os.getpid()])
    with pool_mod.workers(jobs, Path(build).resolve() / "run") as pool:
        return list(pool.map(_check_case, arguments))


def _check_case(arguments):
    return check_case(*arguments)


# ---------------------------------------------------------------- the report

def render(results: list[NetResult], run: PathsRun | None, trees: list | None, command: str) -> str:
    lines = render_head(results, run, trees, command)
    lines += render_summary(results)
    lines += render_nets(results)
    lines += render_moments(results)
    lines += render_nodes(results)
    lines += render_increments(results)
    lines += render_response(results)
    lines += render_responses(results)
    lines += render_shielding(results)
    return "\n".join(lines) + "\n"


def render_head(results: list[NetResult], run: PathsRun | None, trees: list | None, command: str) -> list[str]:
    lines = ["# Wire RC checked three ways", "",
             f"Generated by `{command}` (tracepi/rc/check.py). Each net's stage is timed from one input slew, the "
             "one OpenSTA gives at the driver's input pin, in three ways. trace-pi loads the tree with each "
             "receiving pin's receiver_capacitance1 (its capacitance until its input crosses the delay threshold, "
             "from the receiving cell's first arc of that pin, at the net's slew and the load on that arc's "
             "output), reduces it to its pi and finds Ceff on the written tables, which give the driver's delay. A "
             "Thevenin driver fitted to the tables at Ceff drives the pi, each receiving pin switching to its "
             "receiver_capacitance2 as the driver pin crosses the delay threshold, and gives the driver pin's "
             "slew. Each sink adds the Elmore delay of the tree and the PERI slew. Beside them, and not gated, "
             "the tree's own response to the driving cell as a current source: the cell's output waveforms, "
             "which the sweep keeps beside each Liberty file (the times at which its output crosses each 2% of "
             "its swing at every slew and load of the tables), give the current it delivers at the driver pin's "
             "voltage, and the tree's nodal equations are integrated with the trapezoidal rule. A library "
             "without receiver models loads the tree with the pin capacitance throughout. OpenSTA "
             "gives report_dcalc and the arrivals on the same SPEF and library, and loads the tree with each "
             "receiving pin's Liberty capacitance for the edge. ngspice runs the net rebuilt from "
             "the kit's netlists, the driving cell under each side state that sensitises the arc (the slowest "
             "kept) and the receiving cells on the sinks, with the library's driver waveform at its input. "
             "trace-pi is held to ngspice within 5% or 2 ps at the driver pin and at every sink, and so is "
             "each sink's increment of delay and of slew over the driver pin. A miss "
             "fails the check; OpenSTA is compared with ngspice against the same bound, and its misses are "
             "reported and listed in signoff/pending, not gated. Times are in ps and capacitances in fF.", ""]
    if run is not None:
        lines += [f"The adder's nets come from paths run `{run.record['run_id']}` (SPEF "
                  f"`{run.design.spef_path.name}`), on the mapping libraries characterised by run "
                  + ", ".join(f"`{x}`" for x in run.record["libraries"]) + ".", ""]
    lines += render_trees(trees or [], run is not None)
    total = [row for r in results if not r.errors for row in compare_or_empty(r)]
    counts = ", ".join(f"{source} {sum(row.source == source for row in total)}, of which "
                       f"{sum(row.source == source and not row.passed for row in total)} miss the bound"
                       for source in SOURCES.values())
    lines += [f"Comparisons with ngspice: {counts}.", ""]
    pins = [row for r in results if not r.errors for row in compare_with_pins(r)]
    if pins:
        worst = max(pins, key=lambda row: row.error_ps / accuracy.bound(row.ngspice_ps))
        lines += [f"OpenSTA against ngspice with each receiving cell replaced by its library pin capacitance (its "
                  f"own pi and Ceff on the load it is given; reported, not a gate): {len(pins)} comparisons, of "
                  f"which {sum(not row.passed for row in pins)} miss the bound; the worst is {worst.where} net "
                  f"{worst.net} {worst.edge} {worst.node} {worst.quantity}, {worst.value_ps:.2f} ps against "
                  f"{worst.ngspice_ps:.2f} ps ({worst.error_ps / accuracy.bound(worst.ngspice_ps):.2f} of the "
                  "bound).", ""]
    broken = [line for line in failures(results) if " moments: " in line or ": cannot check: " in line
              or "ngspice has no figure" in line]
    if broken:
        lines += ["Moments that miss and checks that could not run:", ""] + [f"- {line}" for line in broken] + [""]
    return lines


def render_trees(trees: list, adder: bool) -> list[str]:
    """The test trees, and which nets existed when the sink model was last changed."""
    if not trees:
        return []
    lines = ["The project's own test trees are timed on the mapping library of each step, their input driven "
             "with the library's fourth driver slew index.", "",
             "| step | net | SPEF | netlist | library | input slew | added |", "|---|---|---|---|---|---|---|"]
    for design, step, case in trees:
        tree = tree_of(step.where)
        lines.append(f"| {step.where} | {case.net} | `{design.spef_path.name}` | `{design.netlist.name}` | "
                     f"`{step.library.name}` | {step.input_slew_ps:.4g} | {tree.added if tree else 'unknown'} |")
    shown = {tree_of(step.where) for _, step, _ in trees}
    before = [f"the {tree.name}" for tree in TREES if tree in shown and tree.before_model]
    after = [f"the {tree.name}" for tree in TREES if tree in shown and not tree.before_model]
    if adder:
        before.insert(0, "the adder's nets")
    lines += ["", f"The sink model was last changed to {SINK_MODEL}. "
              + (f"Nets that existed before that change: {', '.join(before)}. " if before else "")
              + (f"Nets first run after it: {', '.join(after)}." if after else ""), ""]
    return lines


def render_summary(results: list[NetResult]) -> list[str]:
    """Each net's worst error of each comparison, in ps and as a share of its bound."""
    kinds = [(source, quantity) for source in SOURCES.values() for quantity in QUANTITIES + INCREMENTS]
    lines = ["## Worst error of each net", "",
             "The worst error over both edges and every node, in ps, with its share of the bound (1 is the "
             "bound). An increment is a sink's figure less the driver pin's.", "",
             "| step | net | " + " | ".join(f"{s} {q}" for s, q in kinds) + " | moments |",
             "|---|---|" + "---|" * len(kinds) + "---|"]
    for r in results:
        if r.errors:
            lines.append(f"| {r.where} | {r.case.net} | " + " | ".join("cannot check" for _ in kinds) + " | |")
            continue
        rows = compare_or_empty(r)
        cells = []
        for source, quantity in kinds:
            mine = [row for row in rows if (row.source, row.quantity) == (source, quantity)]
            if not mine:
                cells.append("none")
                continue
            worst = max(mine, key=lambda row: row.error_ps / accuracy.bound(row.ngspice_ps))
            share = worst.error_ps / accuracy.bound(worst.ngspice_ps)
            cells.append(f"{worst.error_ps:.2f} ({share:.2f}){' MISS' if share > 1 else ''}")
        moments_cell = "MISS" if any(e.moment_error for e in r.edges.values()) else "within 0.1%"
        lines.append(f"| {r.where} | {r.case.net} | " + " | ".join(cells) + f" | {moments_cell} |")
    return lines + [""]


def render_nets(results: list[NetResult]) -> list[str]:
    lines = ["## The nets", "", "| step | net | driver | arc | sinks | why it was picked |",
             "|---|---|---|---|---|---|"]
    for r in results:
        c = r.case
        lines.append(f"| {r.where} | {c.net} | {c.instance} ({c.cell}) | {c.pin}->{c.out} {c.timing_sense} | "
                     f"{len(r.nodes) - 1} | {'; '.join(c.reasons)} |")
    return lines + [""]


def render_moments(results: list[NetResult]) -> list[str]:
    lines = ["## Moments, pi and Ceff", "",
             "trace-pi loads the tree with each receiving pin's receiver_capacitance1 for the edge (its pin "
             "capacitance where the library has no receiver model), and its C_total is that tree's. The tree's "
             "moments are those of this loaded tree from its nodal equations (y1 in fF, y2 in fF^2 kohm, y3 in "
             "fF^3 kohm^2), and the pi's own moments are given by their largest relative difference from them. "
             "OpenSTA loads the tree with each receiving pin's Liberty capacitance for the edge instead. Its "
             "C_total, the wire's capacitance and those pin capacitances, is computed from the library, because "
             "report_dcalc does not print it. The Thevenin fit column says whether the driver fitted at trace-pi's "
             "Ceff was clamped.", "",
             "| step | net | edge | input slew | y1 | y2 | y3 | pi's moments | trace-pi pi | OpenSTA pi | "
             "Ceff trace-pi | C_total trace-pi | Ceff OpenSTA | C_total OpenSTA | Thevenin fit |",
             "|" + "---|" * 15]
    clamped = []
    for r in results:
        for edge, e in r.edges.items():
            if e.pi is None:
                continue
            y1, y2, y3 = e.tree_moments
            worst = max((abs(a - b) / abs(b) for a, b in zip(pi_mod.moments(e.pi), e.tree_moments) if b), default=0.0)
            fit = "none" if e.driver is None else "clamped" if e.driver.clamped else "fitted"
            if fit == "clamped":
                clamped.append(f"- {r.where} net {r.case.net} {edge}: {e.driver.clamped}.")
            lines.append(f"| {r.where} | {r.case.net} | {edge} | {e.input_slew / PS:.4g} | {y1 / FF:.5g} | "
                         f"{y2 / FF ** 2 / 1e3:.5g} | {y3 / FF ** 3 / 1e6:.5g} | "
                         f"{'MISS' if e.moment_error else format(worst, '.1e')} | "
                         f"C_near {e.pi.c_near / FF:.4g}, R {e.pi.r:.4g} ohm, C_far {e.pi.c_far / FF:.4g} | "
                         f"{e.opensta_pi} | {e.ceff / FF:.4g} | {e.c_total / FF:.4g} | {e.opensta_ceff / FF:.4g} | "
                         f"{e.opensta_c_total / FF:.4g} | {fit} |")
    if clamped:
        lines += ["", "The Thevenin fit was clamped on these edges. Each driver still gives the tables' delay and "
                  "slew at Ceff, but not the slope in load that its note names.", ""] + clamped
    return lines + [""]


def render_nodes(results: list[NetResult]) -> list[str]:
    columns = ("project", "opensta", "ngspice", "pins")
    lines = ["## Delay and slew at each node", "",
             "Delay from the driver's input to the node, and slew at the node. The last column of each is ngspice "
             "again with every receiving cell replaced by its library pin capacitance: it is not compared, and "
             "tells how much of a difference comes from the receivers rather than the wire.", "",
             "| step | net | edge | node | delay trace-pi | OpenSTA | ngspice | ngspice, pins as C | "
             "slew trace-pi | OpenSTA | ngspice | ngspice, pins as C |", "|" + "---|" * 12]
    return lines + node_rows(results, columns) + [""]


def node_rows(results: list[NetResult], columns: tuple) -> list[str]:
    """One table row a node and edge: the delays, then the slews, of the given sources in ps."""
    lines = []
    for r in results:
        for edge, e in r.edges.items():
            if not all(source in e.figures for source in columns):
                continue
            for node in r.nodes:
                found = [e.figures[source].get(node) for source in columns]
                if None in found:
                    continue
                lines.append(f"| {r.where} | {r.case.net} | {edge} | {node} | "
                             + " | ".join(f"{f[0] / PS:.2f}" for f in found) + " | "
                             + " | ".join(f"{f[1] / PS:.2f}" for f in found) + " |")
    return lines


def render_increments(results: list[NetResult]) -> list[str]:
    columns = ("project", "opensta", "ngspice")
    lines = ["## Increments over the driver pin", "",
             "Each sink's delay and slew less the driver pin's, the wire's own share of the stage.", "",
             "| step | net | edge | sink | delay trace-pi | OpenSTA | ngspice | slew trace-pi | OpenSTA | ngspice |",
             "|" + "---|" * 10]
    for r in results:
        for edge, e in r.edges.items():
            if not all(source in e.figures for source in columns):
                continue
            for node in r.nodes[1:]:
                found = [(e.figures[source].get(node), e.figures[source].get(r.nodes[0])) for source in columns]
                if any(None in pair for pair in found):
                    continue
                lines.append(f"| {r.where} | {r.case.net} | {edge} | {node} | "
                             + " | ".join(f"{(f[0][0] - f[1][0]) / PS:.2f}" for f in found) + " | "
                             + " | ".join(f"{(f[0][1] - f[1][1]) / PS:.2f}" for f in found) + " |")
    return lines + [""]


def render_response(results: list[NetResult]) -> list[str]:
    lines = ["## The tree's response", "",
             "The time step each net's response settled at (no delay or slew moving by more than "
             f"{response.SETTLED:.1%} on the last halving), and the driver pin's delay from the tables at Ceff, "
             "which trace-pi reports, beside the delay the response itself gives there.", "",
             "| step | net | edge | nodes | time step | halvings | delay at Ceff | delay of the response | ngspice |",
             "|" + "---|" * 9]
    for r in results:
        pin = r.nodes[0]
        for edge, e in r.edges.items():
            if e.wire is None or pin not in e.figures.get("ngspice", {}):
                continue
            lines.append(f"| {r.where} | {r.case.net} | {edge} | {len(e.wire.figures)} | {e.wire.step / PS:.4g} | "
                         f"{e.wire.halvings} | {e.figures['project'][pin][0] / PS:.2f} | "
                         f"{e.wire.figures[pin][0] / PS:.2f} | {e.figures['ngspice'][pin][0] / PS:.2f} |")
    return lines + [""]


def render_responses(results: list[NetResult]) -> list[str]:
    columns = ("project", "response", "ngspice", "response_pins", "pins")
    rows = [row for r in results if not r.errors and all(set(RESPONSES) <= set(e.figures) for e in r.edges.values())
            for row in compare_responses(r)]
    counts = "; ".join(
        f"{name} against {'ngspice' if key == 'response' else 'ngspice with the pins as capacitors'}: "
        f"{sum(row.source == name for row in rows)} comparisons, increments included, of which "
        f"{sum(row.source == name and not row.passed for row in rows)} miss 5% or 2 ps"
        for key, name in RESPONSES.items())
    lines = ["## The tree's own response to the cell's current source, not gated", "",
             "trace-pi's gated figures (Elmore and PERI on the driver's delay at Ceff and its pin's slew on the "
             "pi) beside the tree's response to the driving cell's current source, built from the cell's "
             "output waveforms at every slew and load of its tables: with each receiving pin switching from "
             "receiver_capacitance1 to receiver_capacitance2 as its own node crosses the delay threshold, "
             "against ngspice on the real receivers, and with each pin at its Liberty capacitance for the "
             "edge, against ngspice with the pins as capacitors. The second pair holds the driver and the "
             f"wire apart from the receivers. {counts}. With the receivers' switch each sink's delay is the "
             "delay at Ceff and the response's increment over the driver pin; with the pins as capacitors the "
             "delays are the response's own (signoff/pending, plan:rc:response).", "",
             "| step | net | edge | node | delay trace-pi | response | ngspice | response, pins as C | ngspice, "
             "pins as C | slew trace-pi | response | ngspice | response, pins as C | ngspice, pins as C |",
             "|" + "---|" * 14]
    return lines + node_rows(results, columns) + [""]


def render_shielding(results: list[NetResult]) -> list[str]:
    shielding = [r for r in results if tree_of(r.where) and not r.errors]
    if not shielding:
        return []
    lines = ["## Shielding on the test trees", "",
             "The driver's delay from the tables at Ceff and at C_total, each against ngspice on the whole tree.", "",
             "| step | net | edge | Ceff | C_total | Ceff / C_total | delay at Ceff | error | delay at C_total | "
             "error | ngspice |", "|" + "---|" * 11]
    for r in shielding:
        pin = r.nodes[0]
        for edge, e in r.edges.items():
            direct = e.figures["ngspice"][pin][0] / PS
            shielded, lumped = e.figures["project"][pin][0] / PS, e.lumped_delay / PS
            lines.append(f"| {r.where} | {r.case.net} | {edge} | {e.ceff / FF:.4g} | {e.c_total / FF:.4g} | "
                         f"{e.ceff / e.c_total:.3f} | "
                         f"{shielded:.2f} | {_signed(shielded, direct)} | {lumped:.2f} | {_signed(lumped, direct)} | "
                         f"{direct:.2f} |")
    return lines + [""]


def compare_or_empty(result: NetResult) -> list[Comparison]:
    try:
        return compare(result)
    except CheckError:
        return []


def _signed(value: float, direct: float) -> str:
    return f"{value - direct:+.2f} ({(value - direct) / direct:+.1%})"


# ---------------------------------------------------------------- the command

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m tracepi.rc.check", description=(
        "Wire RC checked three ways (moments; trace-pi's pi and Ceff, OpenSTA and ngspice) on the adder's "
        "nets at 0.70 V and 0.55 V and on the project's test trees; exit 1 on any miss."))
    parser.add_argument("--build", required=True, help="build folder of the paths run and its mapping libraries")
    parser.add_argument("--run", help="the paths run (a name under BUILD/paths or a folder); default the newest")
    parser.add_argument("--resistive-tree", action="store_true", help="check the test trees alone")
    parser.add_argument("--tree", choices=[tree.key for tree in TREES], action="append",
                        help="check this test tree alone, at each of its steps (repeatable)")
    parser.add_argument("--report", help="write the markdown report here")
    parser.add_argument("--pending", default=str(PENDING),
                        help="the pending list whose rows plan:rc:trees:KEY list a test tree's misses "
                             "(default signoff/pending)")
    parser.add_argument("--jobs", type=int, default=2, help="nets at a time, one ngspice each (default 2)")
    parser.add_argument("--quantity", choices=QUANTITIES + INCREMENTS, action="append",
                        help="count only this quantity's comparisons (repeatable; default delay and slew, and "
                             "their increments over the driver pin)")
    parser.add_argument("--source", choices=list(SOURCES.values()), action="append",
                        help="count only this source's comparisons with ngspice (repeatable; default both)")
    args = parser.parse_args(argv)
    build = Path(args.build)
    if not build.is_dir():
        parser.error(f"--build {build}: not a folder")
    if args.jobs < 1:
        parser.error(f"--jobs {args.jobs}: at least one")
    trees_only = args.resistive_tree or bool(args.tree)
    if args.run and trees_only:
        parser.error("--run and --resistive-tree or --tree: the test trees have no paths run")
    folder = None
    if args.run:
        folder = Path(args.run) if Path(args.run).is_dir() else build / "paths" / args.run
        if not folder.is_dir():
            parser.error(f"--run {args.run}: no such run under {build / 'paths'}")
    command = "python -m tracepi.rc.check " + " ".join(argv if argv is not None else sys.argv[1:])

    run, trees, work = None, [], []
    try:
        if not trees_only:
            run = read_run(build, folder or newest_run(build))
            work += [(run.design, step, case) for step, case in adder_cases(run)]
        trees = tree_cases(build, [tree for tree in TREES if not args.tree or tree.key in args.tree])
        work += trees
    except (CheckError, LibertyError) as exc:
        print(f"FAILED: cannot check: {exc}")
        return 1
    for design, step, case in work:
        print(f"checking {step.where} net {case.net} ({case.instance} {case.pin}->{case.out}, {case.timing_sense}): "
              f"{'; '.join(case.reasons)}")

    results = run_cases(work, build, args.jobs)
    try:
        listed = listed_trees(Path(args.pending))
    except CheckError as exc:
        print(f"FAILED: cannot check: {exc}")
        return 1
    missed, standing = gate(results, listed, args.quantity or QUANTITIES + INCREMENTS,
                            args.source or tuple(SOURCES.values()))
    rows = [row for r in results if not r.errors for row in compare_or_empty(r)]
    for line in standing + missed:
        print(line)
    if args.report:
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        write_atomic(Path(args.report), render(results, run, trees, command).encode())
    print(f"{len(results)} nets, {len(rows)} comparisons, {len(missed)} misses or checks that could not run, "
          f"{len(standing)} misses of test trees listed in {args.pending}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
