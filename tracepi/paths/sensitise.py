"""Sensitisation of a timed path: a pair of input vectors in which the path switches on its own.

The mapped netlist is simulated with the cells' Liberty functions, bit-parallel: bit p of a word is one
setting p of the primary inputs other than the launching one, so that one pass covers every setting.
Each net carries two words, the settings in which it can be 0 and those in which it can be 1, and a
cell's output is found from its truth table over them. That is the three-valued (0, 1, X) simulation,
and with the launching input at X it gives the state between the two vectors: a side input that is not
X there holds one level in both vectors, with no hazard.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..liberty import parse
# the module, not its names: rc.check imports paths.run, which may import this module
from ..rc import check
from .mapping import PathsError

MAX_INPUTS = 20            # an exhaustive search, as no SAT solver is built
VECTOR_LIMIT = 1 << 19     # settings searched for one path: the other inputs of a 20-input design
CANDIDATES = 4             # pairs handed on when none holds every stage's winning state
EDGES = {"rise": (0, 1), "fall": (1, 0)}
MARKS = {"rise": "R", "fall": "F"}
ZERO, ONE, UNKNOWN = "1'b0", "1'b1", "1'bx"
SEQUENTIAL = ("ff", "latch", "ff_bank", "latch_bank", "statetable")
KEYWORDS = ("module", "endmodule", "input", "output", "wire", "assign")

TOKEN = re.compile(r"""
    (?P<space>[ \t\r\f]+)
  | (?P<newline>\n)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<constant>\d*'[bBoOdDhH][0-9a-fA-FxXzZ_]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][\w$]*|\\\S+)
  | (?P<punct>[()\[\]{}:;,.=])
""", re.VERBOSE | re.DOTALL)
DIGIT_BITS = {"b": 1, "o": 3, "h": 4}


class SensitiseError(PathsError):
    """A netlist, library or path that cannot be read, or a search that cannot decide."""


@dataclass(frozen=True)
class CellLogic:
    name: str
    inputs: tuple       # input pins; bit i of a row is inputs[i]
    outputs: dict       # {output pin: (rows at 1, rows at 0)}


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict          # {pin: net as written}, None where left open
    line: int
    inputs: dict = field(default_factory=dict)   # {input pin: the net's driver}


@dataclass
class Netlist:
    path: Path
    top: str
    inputs: list        # primary input bits, in the order of the module's ports
    outputs: list
    instances: dict     # {name: Instance}, in file order
    assigns: dict       # {net: (source net or constant, line)}
    cells: dict = field(default_factory=dict)    # {cell: CellLogic}
    order: list = field(default_factory=list)    # instances, each after the drivers of its inputs
    drivers: dict = field(default_factory=dict)  # {net driven by an instance or an input: where}


@dataclass(frozen=True)
class Arc:
    instance: str
    from_pin: str
    to_pin: str
    from_edge: str
    to_edge: str

    @property
    def label(self) -> str:
        return f"{self.instance} {self.from_pin}->{self.to_pin}"


@dataclass(frozen=True)
class Route:
    launch: str
    launch_edge: str
    endpoint: str
    endpoint_edge: str
    arcs: tuple

    @property
    def name(self) -> str:
        return f"{self.launch} {self.launch_edge} to {self.endpoint} {self.endpoint_edge}"


@dataclass(frozen=True)
class Pair:
    name: str           # the vectors, the launching input written R or F
    before: dict        # {primary input: level}
    after: dict
    sides: tuple        # per stage, {side input pin: level held in both vectors}
    setting: int        # the place of the pair in the vectors' order


@dataclass
class Sensitisation:
    route: Route
    inputs: list        # every primary input, in port order
    others: list        # bit j of a setting is others[j]
    vectors: int        # settings searched
    settings: int       # word of the settings that sensitise the path
    steady: list        # per stage, {side input pin: word of the settings in which it is 1}
    reason: str | None  # why no setting does, for a false path

    @property
    def false(self) -> bool:
        return self.settings == 0

    @property
    def count(self) -> int:
        return self.settings.bit_count()

    def pairs(self, count: int | None = None) -> list[Pair]:
        """The first `count` pairs in the vectors' order, every pair if None."""
        return self.decode(np.flatnonzero(bits_of(self.settings, self.vectors))[:count])

    def decode(self, settings) -> list[Pair]:
        """The pairs of the given settings."""
        first, last = EDGES[self.route.launch_edge]
        steady = [{pin: bits_of(word, self.vectors) for pin, word in stage.items()} for stage in self.steady]
        pairs = []
        for setting in (int(setting) for setting in settings):
            levels = {bit: (setting >> j) & 1 for j, bit in enumerate(self.others)}
            before = {bit: levels.get(bit, first) for bit in self.inputs}
            after = {bit: levels.get(bit, last) for bit in self.inputs}
            sides = tuple({pin: int(bits[setting]) for pin, bits in stage.items()} for stage in steady)
            name = vector_text(self.inputs, dict(before, **{self.route.launch: MARKS[self.route.launch_edge]}))
            pairs.append(Pair(name, before, after, sides, setting))
        return pairs


@dataclass(frozen=True)
class Candidate:
    pair: Pair
    unmatched: tuple    # the stages whose winning side state the pair does not hold

    @property
    def name(self) -> str:
        return self.pair.name


# ---------------------------------------------------------------- the netlist

def load(netlist, liberty) -> Netlist:
    """A mapped netlist with the logic of its cells, ready to simulate."""
    design = read_verilog(Path(netlist))
    design.cells = read_cells(Path(liberty), design)
    connect(design)
    design.order = ordered(design)
    return design


def tokens_of(text: str, path: Path) -> list[tuple[str, str, int]]:
    """(kind, text, line) of every token but blanks and comments; a character not understood fails."""
    tokens, position, line = [], 0, 1
    while position < len(text):
        found = TOKEN.match(text, position)
        if not found:
            rest = text[position:].split("\n", 1)[0]
            raise SensitiseError(f"{path}:{line}: not understood: {rest.strip()[:60]!r}")
        kind = found.lastgroup
        if kind not in ("space", "newline", "comment"):
            tokens.append((kind, found.group(0), line))
        line += found.group(0).count("\n")
        position = found.end()
    return tokens


class Statement:
    """The tokens of one statement, read left to right."""

    def __init__(self, tokens: list, path: Path):
        self.tokens, self.path, self.position = tokens, path, 0
        self.line = tokens[0][2]

    def fail(self, message: str = "not understood") -> SensitiseError:
        """An error at the line where the reading stopped, quoting the statement."""
        line = self.tokens[min(self.position, len(self.tokens) - 1)][2]
        text = " ".join(token for _, token, _ in self.tokens)
        return SensitiseError(f"{self.path}:{line}: {message}: {text[:80]!r}")

    def peek(self) -> str | None:
        return self.tokens[self.position][1] if self.position < len(self.tokens) else None

    def take(self, expected: str | None = None, kind: str | None = None) -> str:
        if self.position >= len(self.tokens):
            raise self.fail()
        token_kind, text, _ = self.tokens[self.position]
        if (expected is not None and text != expected) or (kind is not None and token_kind != kind):
            raise self.fail()
        self.position += 1
        return text

    def name(self) -> str:
        text = self.take(kind="name")
        if text in KEYWORDS:
            raise self.fail()
        return text[1:] if text.startswith("\\") else text

    def end(self) -> None:
        if self.position != len(self.tokens):
            raise self.fail()


def statements_of(tokens: list, path: Path) -> list[Statement]:
    statements, current = [], []
    for token in tokens:
        if token[1] == ";":
            if not current:
                raise SensitiseError(f"{path}:{token[2]}: an empty statement")
            statements.append(Statement(current, path))
            current = []
        elif token[1] == "endmodule" and not current:
            statements.append(Statement([token], path))
        else:
            current.append(token)
    if current:
        raise Statement(current, path).fail("a statement without its `;`")
    return statements


def read_verilog(path: Path) -> Netlist:
    """The module of a flat gate-level netlist; any statement not understood fails naming its line."""
    if not path.is_file():
        raise SensitiseError(f"{path}: netlist not found")
    statements = statements_of(tokens_of(path.read_text(errors="replace"), path), path)
    if not statements or statements[0].peek() != "module":
        raise SensitiseError(f"{path}: no module")

    head = statements[0]
    head.take("module")
    top, ports = head.name(), []
    if head.peek() == "(":
        head.take("(")
        ports.append(head.name())
        while head.peek() == ",":
            head.take(",")
            ports.append(head.name())
        head.take(")")
    head.end()

    widths, directions = {}, {}
    design = Netlist(path, top, [], [], {}, {})
    ended = False
    for statement in statements[1:]:
        if ended:
            raise statement.fail("a statement after `endmodule`")
        word = statement.peek()
        if word == "endmodule":
            ended = True
        elif word in ("input", "output", "wire"):
            declare(statement, widths, directions)
        elif word == "assign":
            assign(statement, widths, design)
        else:
            instance(statement, widths, design)
    if not ended:
        raise SensitiseError(f"{path}: module {top} has no `endmodule`")

    # ports
    for port in ports:
        if port not in directions:
            raise SensitiseError(f"{path}: port {port} of {top} is not declared input or output")
        bits = bits_named(port, widths[port])
        (design.inputs if directions[port] == "input" else design.outputs).extend(bits)
    if not design.inputs:
        raise SensitiseError(f"{path}: module {top} has no input")
    return design


def declare(statement: Statement, widths: dict, directions: dict) -> None:
    kind = statement.take()
    span = None
    if statement.peek() == "[":
        statement.take("[")
        msb = int(statement.take(kind="number"))
        statement.take(":")
        lsb = int(statement.take(kind="number"))
        statement.take("]")
        span = (msb, lsb)
    names = [statement.name()]
    while statement.peek() == ",":
        statement.take(",")
        names.append(statement.name())
    statement.end()
    for name in names:
        if name in widths and widths[name] != span:
            raise statement.fail(f"{name} declared again with another width")
        widths[name] = span
        if kind != "wire":
            if name in directions:
                raise statement.fail(f"{name} declared twice as a port")
            directions[name] = kind


def bits_named(name: str, span: tuple | None) -> list[str]:
    if span is None:
        return [name]
    msb, lsb = span
    step = -1 if msb >= lsb else 1
    return [f"{name}[{i}]" for i in range(msb, lsb + step, step)]


def operand(statement: Statement, widths: dict) -> list[str]:
    """The bits of an operand, most significant first; a constant bit is ZERO, ONE or UNKNOWN."""
    if statement.peek() == "{":
        statement.take("{")
        bits = operand(statement, widths)
        while statement.peek() == ",":
            statement.take(",")
            bits += operand(statement, widths)
        statement.take("}")
        return bits
    if statement.position < len(statement.tokens) and statement.tokens[statement.position][0] == "constant":
        return constant_bits(statement.take(), statement)

    name = statement.name()
    if name not in widths:
        raise statement.fail(f"net {name} is not declared")
    span = widths[name]
    if statement.peek() != "[":
        return bits_named(name, span)
    statement.take("[")
    msb = lsb = int(statement.take(kind="number"))
    if statement.peek() == ":":
        statement.take(":")
        lsb = int(statement.take(kind="number"))
    statement.take("]")
    if span is None or not all(min(span) <= i <= max(span) for i in (msb, lsb)):
        raise statement.fail(f"{name}[{msb}:{lsb}] is outside the declared width of {name}")
    return bits_named(name, (msb, lsb))


def constant_bits(text: str, statement: Statement) -> list[str]:
    """The bits of a sized constant such as 3'hx or 1'b0; a z bit or an unsized constant fails."""
    size, value = text.split("'")
    base, digits = value[0].lower(), value[1:].replace("_", "").lower()
    if not size or not int(size) or not digits or "z" in digits:
        raise statement.fail(f"constant {text} is not understood")
    if base == "d":
        if not digits.isdigit():
            raise statement.fail(f"constant {text} is not understood")
        bits = format(int(digits), "b")
    else:
        size_of_digit = DIGIT_BITS[base]
        if any(digit != "x" and int(digit, 16) >= 1 << size_of_digit for digit in digits):
            raise statement.fail(f"constant {text} is not understood")
        bits = "".join("x" * size_of_digit if digit == "x" else format(int(digit, 16), f"0{size_of_digit}b")
                       for digit in digits)

    # an x in the leading place extends, anything else pads with 0
    width = int(size)
    bits = bits.rjust(width, "x" if bits[0] == "x" else "0")
    extra, bits = bits[:-width], bits[-width:]
    if set(extra) - {"0"} and set(extra) != {"x"}:
        raise statement.fail(f"constant {text} does not fit its width")
    return [{"0": ZERO, "1": ONE, "x": UNKNOWN}[bit] for bit in bits]


def assign(statement: Statement, widths: dict, design: Netlist) -> None:
    statement.take("assign")
    targets = operand(statement, widths)
    statement.take("=")
    sources = operand(statement, widths)
    statement.end()
    if len(targets) != len(sources):
        raise statement.fail(f"{len(sources)} bits assigned to {len(targets)}")
    for target, source in zip(targets, sources):
        if target in (ZERO, ONE, UNKNOWN):
            raise statement.fail("a constant assigned to")
        if target in design.assigns:
            raise statement.fail(f"net {target} assigned twice (first at line {design.assigns[target][1]})")
        design.assigns[target] = (source, statement.line)


def instance(statement: Statement, widths: dict, design: Netlist) -> None:
    cell = statement.name()
    name = statement.name()
    statement.take("(")
    pins = {}
    while statement.peek() == ".":
        statement.take(".")
        pin = statement.name()
        statement.take("(")
        net = None
        if statement.peek() != ")":
            bits = operand(statement, widths)
            if len(bits) != 1:
                raise statement.fail(f"pin {pin} of {name} is connected to {len(bits)} bits")
            net = bits[0]
        statement.take(")")
        if pin in pins:
            raise statement.fail(f"pin {pin} of {name} connected twice")
        pins[pin] = net
        if statement.peek() != ",":
            break
        statement.take(",")
        if statement.peek() != ".":
            raise statement.fail()
    statement.take(")")
    statement.end()
    if name in design.instances:
        raise statement.fail(f"instance {name} appears twice")
    design.instances[name] = Instance(name, cell, pins, statement.line)


def read_cells(liberty: Path, design: Netlist) -> dict:
    """{cell: CellLogic} of the cells the netlist uses; a cell the library lacks fails naming its line."""
    if not liberty.is_file():
        raise SensitiseError(f"{liberty}: library not found")
    try:
        libraries = parse.parse(liberty.read_text(errors="replace"), str(liberty)).subgroups("library")
    except parse.LibertyError as error:
        raise SensitiseError(str(error)) from None
    if len(libraries) != 1:
        raise SensitiseError(f"{liberty}: holds {len(libraries)} `library` groups, not one")
    groups = {group.args[0]: group for group in libraries[0].subgroups("cell") if group.args}

    cells = {}
    for item in design.instances.values():
        if item.cell in cells:
            continue
        if item.cell not in groups:
            raise SensitiseError(f"{design.path}:{item.line}: unknown cell {item.cell} (instance {item.name}), "
                                 f"not in {liberty}")
        cells[item.cell] = cell_logic(groups[item.cell])
    return cells


def cell_logic(group: parse.Group) -> CellLogic:
    """The truth table of each output of a combinational cell, from its `function`."""
    name = group.args[0]
    for kind in SEQUENTIAL + ("bus", "bundle"):
        if group.subgroups(kind):
            raise SensitiseError(f"{group.where()}: cell {name} has a `{kind}` group; only combinational "
                                 f"cells of single pins are simulated")
    inputs, functions = [], {}
    try:
        for pin in group.subgroups("pin"):
            direction = pin.simple("direction")
            if direction == "input":
                inputs += pin.args
            elif direction == "output" and pin.has("three_state"):
                raise SensitiseError(f"{pin.where()}: a three-state output of cell {name} is not simulated")
            elif direction == "output":
                functions.update({out: pin.simple("function") for out in pin.args})
            else:
                raise SensitiseError(f"{pin.where()}: an {direction} pin of cell {name} is not simulated")
    except parse.LibertyError as error:
        raise SensitiseError(str(error)) from None
    if not functions:
        raise SensitiseError(f"{group.where()}: cell {name} has no output")

    outputs = {}
    for out, function in functions.items():
        ones, zeros = [], []
        for row in range(1 << len(inputs)):
            levels = {pin: (row >> i) & 1 for i, pin in enumerate(inputs)}
            try:
                (ones if check.evaluate(function, levels) else zeros).append(row)
            except check.CheckError as error:
                raise SensitiseError(f"{group.where()}: pin {out}: {error}") from None
        outputs[out] = (tuple(ones), tuple(zeros))
    return CellLogic(name, tuple(inputs), outputs)


def connect(design: Netlist) -> None:
    """Every net's one driver, and each instance input traced through assigns to it."""
    path = design.path
    drivers = {bit: "a primary input" for bit in design.inputs}
    for item in design.instances.values():
        logic = design.cells[item.cell]
        for pin, net in item.pins.items():
            if pin not in logic.inputs and pin not in logic.outputs:
                raise SensitiseError(f"{path}:{item.line}: {item.cell} has no pin {pin} (instance {item.name})")
            if pin in logic.outputs and net in (ZERO, ONE, UNKNOWN):
                raise SensitiseError(f"{path}:{item.line}: output {pin} of {item.name} drives a constant")
            if pin in logic.outputs and net is not None:
                if net in drivers or net in design.assigns:
                    raise SensitiseError(f"{path}:{item.line}: net {net} has a second driver, {item.name}/{pin}")
                drivers[net] = f"{item.name}/{pin}"
        missing = [pin for pin in logic.inputs if item.pins.get(pin) is None]
        if missing:
            raise SensitiseError(f"{path}:{item.line}: input {missing[0]} of {item.name} is not connected")
    for net, (_, line) in design.assigns.items():
        if net in drivers:
            raise SensitiseError(f"{path}:{line}: net {net} is assigned and also driven by {drivers[net]}")
    design.drivers = drivers

    for item in design.instances.values():
        for pin in design.cells[item.cell].inputs:
            item.inputs[pin] = source_of(design, item.pins[pin], f"{item.name}/{pin}", f"{path}:{item.line}")
    for bit in design.outputs:
        source_of(design, bit, f"output {bit}", str(path))


def source_of(design: Netlist, net: str, reader: str, where: str) -> str:
    """The net that drives `net` through any assigns: an instance output, a primary input or a constant."""
    seen = []
    while net not in design.drivers and net not in (ZERO, ONE, UNKNOWN):
        if net not in design.assigns:
            raise SensitiseError(f"{where}: net {net} read by {reader} has no driver")
        if net in seen:
            raise SensitiseError(f"{design.path}:{design.assigns[net][1]}: the assigns of net {net} form a loop")
        seen.append(net)
        net = design.assigns[net][0]
    return net


def ordered(design: Netlist) -> list[Instance]:
    """The instances in an order in which every input's driver comes first; a loop fails."""
    owner = {}
    for item in design.instances.values():
        for pin in design.cells[item.cell].outputs:
            if item.pins.get(pin) is not None:
                owner[item.pins[pin]] = item.name
    waiting = {name: {owner[net] for net in item.inputs.values() if net in owner}
               for name, item in design.instances.items()}
    order, done = [], set()
    while len(order) < len(waiting):
        ready = [name for name, needs in waiting.items() if name not in done and needs <= done]
        if not ready:
            stuck = next(name for name in waiting if name not in done)
            raise SensitiseError(f"{design.path}:{design.instances[stuck].line}: instance {stuck} is in or "
                                 f"behind a combinational loop")
        order += [design.instances[name] for name in ready]
        done.update(ready)
    return order


# ---------------------------------------------------------------- the path

def route_of(pins: list, stages: list = ()) -> Route:
    """The arcs of a path given as its pins (pin, edge, ...) from input port to output port, as OpenSTA
    reports them; OpenSTA's stages, where given, must be the same arcs."""
    if len(pins) < 4 or len(pins) % 2:
        raise SensitiseError(f"a path of {len(pins)} pins does not run from a port through cell arcs to a port")
    for pin in pins:
        if len(pin) < 2 or pin[1] not in EDGES:
            raise SensitiseError(f"pin {pin[0] if pin else pin!r} of the path has no rise or fall edge")
    arcs = []
    for source, target in zip(pins[1:-1:2], pins[2:-1:2]):
        instance, from_pin = source[0].rsplit("/", 1) if "/" in source[0] else ("", "")
        owner, to_pin = target[0].rsplit("/", 1) if "/" in target[0] else ("", "")
        if not instance or instance != owner:
            raise SensitiseError(f"{source[0]} and {target[0]} are not one cell's arc")
        arcs.append(Arc(instance, from_pin, to_pin, source[1], target[1]))
    route = Route(pins[0][0], pins[0][1], pins[-1][0], pins[-1][1], tuple(arcs))

    # each net carries one edge from its driver to its reader
    for earlier, later in zip(pins[0::2], pins[1::2]):
        if earlier[1] != later[1]:
            raise SensitiseError(f"{route.name}: {earlier[0]} {earlier[1]}s but {later[0]} {later[1]}s")
    if stages and [(stage.instance, stage.from_pin, stage.to_pin, stage.from_edge, stage.to_edge)
                   for stage in stages] != [(arc.instance, arc.from_pin, arc.to_pin, arc.from_edge, arc.to_edge)
                                            for arc in arcs]:
        raise SensitiseError(f"{route.name}: the stages are not the arcs of the path's pins")
    return route


def check_route(design: Netlist, route: Route) -> None:
    """The path's ports, instances and pins are the netlist's, each arc reading the net the last drove."""
    if route.launch not in design.inputs:
        raise SensitiseError(f"{route.name}: {route.launch} is not a primary input of {design.path}")
    if route.endpoint not in design.outputs:
        raise SensitiseError(f"{route.name}: {route.endpoint} is not a primary output of {design.path}")
    net = route.launch
    for arc in route.arcs:
        item = design.instances.get(arc.instance)
        if item is None:
            raise SensitiseError(f"{route.name}: no instance {arc.instance} in {design.path}")
        logic = design.cells[item.cell]
        if arc.from_pin not in logic.inputs or arc.to_pin not in logic.outputs or item.pins.get(arc.to_pin) is None:
            raise SensitiseError(f"{route.name}: {item.cell} {arc.instance} has no arc {arc.from_pin} to {arc.to_pin}")
        if item.inputs[arc.from_pin] != net:
            raise SensitiseError(f"{route.name}: {arc.instance}/{arc.from_pin} reads {item.inputs[arc.from_pin]}, "
                                 f"not {net}")
        net = item.pins[arc.to_pin]
    endpoint = source_of(design, route.endpoint, route.endpoint, route.name)
    if endpoint != net:
        raise SensitiseError(f"{route.name}: the endpoint is driven by {endpoint}, not by the path's last net {net}")


def check_cells(design: Netlist, route: Route, stages: list) -> None:
    for stage in stages:
        cell = design.instances[stage.instance].cell
        if stage.cell != cell:
            raise SensitiseError(f"{route.name}: {stage.instance} is a {cell}, not a {stage.cell}")


# ---------------------------------------------------------------- simulation

def setting_word(j: int, vectors: int) -> int:
    """The word whose bit p is bit j of p: input j's level in every setting."""
    half = 1 << j
    unit = ((1 << half) - 1) << half
    return unit * (((1 << vectors) - 1) // ((1 << (2 * half)) - 1))


def bits_of(word: int, vectors: int) -> np.ndarray:
    raw = np.frombuffer(word.to_bytes((vectors + 7) // 8, "little"), dtype=np.uint8)
    return np.unpackbits(raw, bitorder="little")[:vectors].astype(bool)


def simulate(design: Netlist, words: dict, mask: int) -> dict:
    """{net: (settings where it can be 0, settings where it can be 1)} from the primary inputs' words."""
    values = dict(words)
    values.update({ZERO: (mask, 0), ONE: (0, mask), UNKNOWN: (mask, mask)})
    for item in design.order:
        logic = design.cells[item.cell]
        levels = [values[item.inputs[pin]] for pin in logic.inputs]
        for out, (ones, zeros) in logic.outputs.items():
            if item.pins.get(out) is not None:
                values[item.pins[out]] = (cover(zeros, levels), cover(ones, levels))
    return values


def cover(rows: tuple, levels: list) -> int:
    """The settings in which the inputs can take the levels of one of the rows."""
    word = 0
    for row in rows:
        term = -1
        for i, (zero, one) in enumerate(levels):
            term &= one if (row >> i) & 1 else zero
            if not term:
                break
        word |= term
    return word


def input_words(route: Route, others: list, mask: int) -> tuple[dict, dict, dict]:
    """The primary inputs' words before, between (the launching input at X) and after the launch."""
    vectors = mask.bit_length()
    words = {}
    for j, bit in enumerate(others):
        one = setting_word(j, vectors)
        words[bit] = (mask ^ one, one)
    first, last = EDGES[route.launch_edge]
    held = {0: (mask, 0), 1: (0, mask)}
    return (dict(words, **{route.launch: held[first]}), dict(words, **{route.launch: (mask, mask)}),
            dict(words, **{route.launch: held[last]}))


def level_word(value: tuple, level: int) -> int:
    zero, one = value
    return one & ~zero if level else zero & ~one


# ---------------------------------------------------------------- the search

def sensitise(design: Netlist, path, limit: int = VECTOR_LIMIT) -> Sensitisation:
    """Every pair that sensitises a timing.TimedPath, or the reason there is none."""
    route = route_of(path.pins, path.stages)
    check_route(design, route)
    check_cells(design, route, path.stages)
    return search(design, route, limit)


def first_sensitised(design: Netlist, paths: list, limit: int = VECTOR_LIMIT) -> list[Sensitisation]:
    """Each path to one endpoint in OpenSTA's order, up to and including the first that has a pair."""
    results = []
    for path in paths:
        results.append(sensitise(design, path, limit))
        if not results[-1].false:
            break
    return results


def search(design: Netlist, route: Route, limit: int = VECTOR_LIMIT) -> Sensitisation:
    """Every setting of the other primary inputs, simulated at once, kept where the path is sensitised."""
    check_route(design, route)
    if len(design.inputs) > MAX_INPUTS:
        raise SensitiseError(f"{route.name}: {design.path} has {len(design.inputs)} primary inputs, more than "
                             f"the {MAX_INPUTS} an exhaustive search takes, and no SAT solver is built")
    others = [bit for bit in design.inputs if bit != route.launch]
    vectors = 1 << len(others)
    if vectors > limit:
        raise SensitiseError(f"{route.name}: the search of {vectors} vectors passes its limit of {limit}")

    mask = (1 << vectors) - 1
    before, between, after = (simulate(design, words, mask) for words in input_words(route, others, mask))
    settings, reason = conditions(design, route, before, between, after, mask)
    steady = [{pin: between[design.instances[arc.instance].inputs[pin]][1] for pin in side_pins(design, arc)}
              for arc in route.arcs]
    return Sensitisation(route, list(design.inputs), others, vectors, settings, steady, reason)


def side_pins(design: Netlist, arc: Arc) -> list[str]:
    return [pin for pin in design.cells[design.instances[arc.instance].cell].inputs if pin != arc.from_pin]


def conditions(design: Netlist, route: Route, before: dict, between: dict, after: dict,
               settings: int) -> tuple[int, str | None]:
    """The settings that keep every side input steady and make every path net's edge, taken in path
    order; with none, the first condition that no setting left meets."""
    for arc in route.arcs:
        item = design.instances[arc.instance]
        # side inputs
        for pin in side_pins(design, arc):
            net = item.inputs[pin]
            kept = settings & (between[net][0] ^ between[net][1])
            if not kept:
                return 0, side_reason(route, arc, item, pin, before[net], after[net], settings)
            settings = kept

        # the arc's edge
        net = item.pins[arc.to_pin]
        first, last = EDGES[arc.to_edge]
        kept = settings & level_word(before[net], first) & level_word(after[net], last)
        if not kept:
            return 0, (f"{arc.instance}/{arc.to_pin} (net {net}) does not {arc.to_edge} in any setting in which "
                       f"the path's nets before it make their edges and its side inputs hold")
        settings = kept
    return settings, None


def side_reason(route: Route, arc: Arc, item: Instance, pin: str, before: tuple, after: tuple,
                settings: int) -> str:
    moved = settings & ~(level_word(before, 0) & level_word(after, 0) | level_word(before, 1) & level_word(after, 1))
    if moved == settings:
        what = "moves"
    elif not moved:
        what = "holds its level but is X between the vectors (a hazard)"
    else:
        what = "moves or is X between the vectors"
    return (f"side input {arc.instance}/{pin} ({item.cell}, net {item.inputs[pin]}) {what} in every setting in "
            f"which the path makes its edges up to {arc.instance}/{arc.from_pin}")


def check_pair(design: Netlist, route: Route, before: dict, after: dict) -> str | None:
    """Why one given pair does not sensitise the path under the steady rule, None if it does."""
    check_route(design, route)
    if set(before) != set(design.inputs) or set(after) != set(design.inputs):
        raise SensitiseError(f"{route.name}: a pair must give a level to each of {len(design.inputs)} inputs")
    if any(level not in (0, 1) for vector in (before, after) for level in vector.values()):
        raise SensitiseError(f"{route.name}: a pair's levels must be 0 or 1")
    moved = [bit for bit in design.inputs if before[bit] != after[bit] and bit != route.launch]
    if moved:
        return f"input {moved[0]} changes besides the launching input"
    if (before[route.launch], after[route.launch]) != EDGES[route.launch_edge]:
        return f"the launching input {route.launch} does not {route.launch_edge}"

    held = {0: (1, 0), 1: (0, 1)}
    words = {bit: held[before[bit]] for bit in design.inputs}
    values = [simulate(design, dict(words, **{route.launch: launch}), 1)
              for launch in (held[before[route.launch]], (1, 1), held[after[route.launch]])]
    return conditions(design, route, values[0], values[1], values[2], 1)[1]


# ---------------------------------------------------------------- the vector rule

def choose(sensitisation: Sensitisation, winning: list, count: int = CANDIDATES) -> list[Candidate]:
    """The first pair whose side inputs hold the winning state of every stage, alone; with none such,
    up to `count` pairs ranked by how many stages they match, a tie taken in the vectors' order.

    `winning` holds one {pin: level} per stage: the side state that won the stage's table entry."""
    route = sensitisation.route
    if sensitisation.false:
        raise SensitiseError(f"{route.name}: a false path has no pair to choose")
    if len(winning) != len(route.arcs):
        raise SensitiseError(f"{route.name}: {len(winning)} winning states for {len(route.arcs)} stages")
    if count < 1:
        raise SensitiseError(f"{route.name}: {count} candidates asked, at least one is needed")

    vectors, mask = sensitisation.vectors, (1 << sensitisation.vectors) - 1
    matches = []
    for arc, state, steady in zip(route.arcs, winning, sensitisation.steady):
        word = sensitisation.settings
        for pin, level in state.items():
            if pin not in steady or level not in (0, 1):
                raise SensitiseError(f"{route.name}: {pin}={level} is not a level of a side input of {arc.label}")
            word &= steady[pin] if level else mask & ~steady[pin]
        matches.append(bits_of(word, vectors))

    settings = np.flatnonzero(bits_of(sensitisation.settings, vectors))
    matched = np.sum(matches, axis=0)[settings]
    ranked = settings[np.lexsort((settings, -matched))]
    if matched.max() == len(route.arcs):
        ranked = ranked[:1]
    chosen = ranked[:count]
    return [Candidate(pair, tuple(arc.label for arc, match in zip(route.arcs, matches) if not match[pair.setting]))
            for pair in sensitisation.decode(chosen)]


def slowest(candidates: list[Candidate], delays: dict) -> Candidate:
    """The candidate of greatest delay in `delays` ({name: ps}); of equal delays, the name that sorts first."""
    if not candidates:
        raise SensitiseError("no candidate to pick the slowest of")
    missing = [candidate.name for candidate in candidates if candidate.name not in delays]
    if missing:
        raise SensitiseError(f"no delay for candidate {missing[0]}")
    return min(candidates, key=lambda candidate: (-delays[candidate.name], candidate.name))


# ---------------------------------------------------------------- the command

def vector_text(inputs: list, levels: dict) -> str:
    """Levels by port, a bus's bits in the order declared: `a=01100101 b=00010110 cin=1`."""
    ports = {}
    for bit in inputs:
        ports.setdefault(bit.split("[", 1)[0], []).append(str(levels[bit]))
    return " ".join(f"{port}={''.join(bits)}" for port, bits in ports.items())


def read_path(path: Path) -> list:
    """The pins of a path from a JSON file: a list of [pin, edge], or an object whose `pins` is one."""
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise SensitiseError(f"{path}: not a JSON path ({error})") from None
    pins = data.get("pins") if isinstance(data, dict) else data
    if not isinstance(pins, list) or not all(isinstance(pin, list) and len(pin) >= 2 and isinstance(pin[0], str)
                                             for pin in pins):
        raise SensitiseError(f"{path}: expected a list of [pin, edge]")
    return pins


def report(sensitisation: Sensitisation) -> list[str]:
    route = sensitisation.route
    if sensitisation.false:
        return [f"{route.name}: false path: {sensitisation.reason}"]
    pair = sensitisation.pairs(1)[0]
    sides = "; ".join(f"{arc.instance} " + " ".join(f"{pin}={level}" for pin, level in side.items())
                      for arc, side in zip(route.arcs, pair.sides))
    return [f"{route.name}: {sensitisation.count} pairs of {sensitisation.vectors} settings; the first:",
            f"  before {vector_text(sensitisation.inputs, pair.before)}",
            f"  after  {vector_text(sensitisation.inputs, pair.after)}",
            f"  side inputs {sides}"]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m tracepi.paths.sensitise", description=(
        "A pair of input vectors that sensitises one path of a mapped netlist; exit 1 on a false path or "
        "an error."))
    parser.add_argument("--netlist", required=True, help="the mapped gate-level Verilog netlist")
    parser.add_argument("--liberty", required=True, help="a Liberty library holding every cell's function")
    parser.add_argument("--path", required=True, help="a JSON file: the path's pins as [[pin, edge], ...] "
                                                      "from input port to output port")
    args = parser.parse_args(argv)
    try:
        design = load(args.netlist, args.liberty)
        result = search(design, route_of(read_path(Path(args.path))))
    except SensitiseError as error:
        print(f"FAILED: {error}", file=sys.stderr)
        return 1
    for line in report(result):
        print(line)
    return 1 if result.false else 0


if __name__ == "__main__":
    sys.exit(main())
