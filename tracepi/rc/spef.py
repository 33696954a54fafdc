"""SPEF reader (IEEE 1481): each `*D_NET` becomes one RC tree, in farads, ohms and seconds.

Coupling capacitors are taken to ground at this net's own node, and a resistor from a node to itself
(OpenROAD's estimate_parasitics writes one on every net) is dropped; both are counted for the report.
Every net is checked to be a tree that holds its driver and sinks. Anything the reader does not
understand is an error naming the file, the net and the line.
"""
from __future__ import annotations

import math
import re
from collections import deque
from dataclasses import dataclass, field
from pathlib import Path

TIME_UNITS = {"NS": 1e-9, "PS": 1e-12}
CAP_UNITS = {"PF": 1e-12, "FF": 1e-15}
RES_UNITS = {"OHM": 1.0, "KOHM": 1e3}
INDUCTANCE_UNITS = {"HENRY": 1.0, "MH": 1e-3, "UH": 1e-6}

HEADER = ("*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW", "*DIVIDER",
          "*DELIMITER", "*BUS_DELIMITER", "*T_UNIT", "*C_UNIT", "*R_UNIT", "*L_UNIT")
NOT_READ = ("*R_NET", "*D_PNET", "*R_PNET", "*DEFINE", "*PDEFINE", "*VARIATION_PARAMETERS", "*INDUC")
DIRECTIONS = ("I", "O", "B")
CONN_ATTRIBUTES = {"*C": 2, "*L": 1, "*S": 2, "*D": 1}   # values after each key

KEYWORD = re.compile(r"\*[A-Z_]+$")
NAME_INDEX = re.compile(r"\*\d+$")
TOKEN = re.compile(r'"[^"]*"|\S+')


class RcError(Exception):
    """A wire RC input or result that cannot be used, named by file, net and line where it has them."""


def error(message: str, path: str | Path | None = None, line: int | None = None,
          net: str | None = None) -> RcError:
    where = [str(path)] if path else []
    if line:
        where.append(f"line {line}")
    if net:
        where.append(f"net {net}")
    return RcError(": ".join(where + [message]))


@dataclass
class Net:
    """One net's RC tree in SI units; `caps` are to ground, coupling folded in."""
    name: str
    driver: str
    sinks: list[str]
    caps: dict[str, float]
    resistors: list[tuple[str, str, float]]
    line: int = 0
    total_cap: float | None = None
    path: str = ""
    declared_cap: float | None = None
    coupling: int = 0
    self_loops: int = 0
    resistor_lines: list[int] = field(default_factory=list)
    node_lines: dict[str, int] = field(default_factory=dict)

    def __post_init__(self):
        if self.total_cap is None:
            self.total_cap = sum(self.caps.values())


@dataclass
class Spef:
    path: str
    design: str
    time_unit: float
    cap_unit: float
    res_unit: float
    nets: dict[str, Net]
    coupling: int
    self_loops: int = 0
    coupling_cap: float = 0.0

    def report(self) -> list[str]:
        """What the reader changed on the way in, for the run's summary."""
        lines = [f"{self.path}: {len(self.nets)} nets of design {self.design}"]
        if self.coupling:
            lines.append(f"coupling capacitors taken to ground: {self.coupling} ({self.coupling_cap * 1e15:.6g} fF)")
        if self.self_loops:
            lines.append(f"resistors from a node to itself dropped: {self.self_loops}")
        return lines


def read_spef(path) -> Spef:
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise error(f"cannot read: {exc}", path) from None
    return _Reader(path, text).read()


def tree(net: Net) -> list[tuple[str, str | None, float]]:
    """The nodes of a net from its driver outwards, each with its parent and the resistor between them.

    A loop of resistors, a node the driver does not reach or a sink outside the tree is an error."""
    roots: dict[str, str] = {}

    def root(node):
        roots.setdefault(node, node)
        while roots[node] != node:
            roots[node] = roots[roots[node]]
            node = roots[node]
        return node

    # loops
    links: dict[str, list[tuple[str, float]]] = {}
    for k, (a, b, ohms) in enumerate(net.resistors):
        line = net.resistor_lines[k] if k < len(net.resistor_lines) else None
        if a == b:
            raise error(f"resistor from {a} to itself", net.path, line, net.name)
        if root(a) == root(b):
            raise error(f"resistor loop: {a} to {b} closes a loop", net.path, line, net.name)
        roots[root(a)] = root(b)
        links.setdefault(a, []).append((b, ohms))
        links.setdefault(b, []).append((a, ohms))

    # from the driver out
    order = [(net.driver, None, 0.0)]
    reached = {net.driver}
    queue = deque([net.driver])
    while queue:
        node = queue.popleft()
        for other, ohms in links.get(node, []):
            if other not in reached:
                reached.add(other)
                order.append((other, node, ohms))
                queue.append(other)

    # floating nodes and sinks
    for sink in net.sinks:
        if sink not in reached:
            raise error(f"sink {sink} is not connected to the driver {net.driver}", net.path,
                        net.node_lines.get(sink, net.line), net.name)
    floating = [node for node in list(net.caps) + list(links) if node not in reached]
    if floating:
        node = min(floating, key=lambda n: net.node_lines.get(n, 0))
        raise error(f"floating node {node}: not connected to the driver {net.driver}", net.path,
                    net.node_lines.get(node, net.line), net.name)
    return order


class _Reader:
    def __init__(self, path: Path, text: str):
        self.path = path
        self.lines = []
        for number, raw in enumerate(text.splitlines(), 1):
            tokens = TOKEN.findall(raw.split("//", 1)[0])
            if tokens:
                self.lines.append((number, tokens))
        self.header: dict[str, list[str]] = {}
        self.units: dict[str, float] = {}
        self.names: dict[str, str] = {}
        self.delimiter = ":"
        self.nets: dict[str, Net] = {}
        self.coupling = 0
        self.coupling_cap = 0.0
        self.self_loops = 0

    def fail(self, message, line=None, net=None) -> RcError:
        return error(message, self.path, line, net)

    def read(self) -> Spef:
        if not self.lines or self.lines[0][1][0] != "*SPEF":
            raise self.fail("not a SPEF file: it does not start with *SPEF", self.lines[0][0] if self.lines else None)
        i = 0
        while i < len(self.lines):
            number, tokens = self.lines[i]
            key = tokens[0]
            if key in HEADER:
                self.header_line(number, tokens)
                i += 1
            elif key == "*NAME_MAP" and len(tokens) == 1:
                i = self.name_map(i + 1)
            elif key in ("*PORTS", "*PHYSICAL_PORTS") and len(tokens) == 1:
                i = self.ports(i + 1)
            elif key in ("*POWER_NETS", "*GROUND_NETS"):
                i = self.skip_names(i + 1)
            elif key == "*D_NET":
                i = self.d_net(i)
            elif key in NOT_READ:
                raise self.fail(f"{key} is not read by this reader", number)
            else:
                raise self.fail(f"unparsed line: {' '.join(tokens)}", number)
        self.require_units(self.lines[-1][0])
        if not self.nets:
            raise self.fail("no *D_NET in the file")
        return Spef(str(self.path), (self.header.get("*DESIGN") or [""])[0].strip('"'), self.units["*T_UNIT"],
                    self.units["*C_UNIT"], self.units["*R_UNIT"], self.nets, self.coupling,
                    self.self_loops, self.coupling_cap)

    # header
    def header_line(self, number, tokens):
        key = tokens[0]
        if self.nets:
            raise self.fail(f"{key} after the first *D_NET", number)
        if key in self.header:
            raise self.fail(f"{key} given twice", number)
        self.header[key] = tokens[1:]
        units = {"*T_UNIT": TIME_UNITS, "*C_UNIT": CAP_UNITS, "*R_UNIT": RES_UNITS,
                 "*L_UNIT": INDUCTANCE_UNITS}.get(key)
        if units is not None:
            if len(tokens) != 3:
                raise self.fail(f"unparsed unit line: {' '.join(tokens)}", number)
            scale = self.number(tokens[1], number)
            if not scale > 0:
                raise self.fail(f"{key} scale {tokens[1]} is not positive", number)
            if tokens[2].upper() not in units:
                raise self.fail(f"unknown unit {tokens[2]} in {key} (known: {', '.join(units)})", number)
            self.units[key] = scale * units[tokens[2].upper()]
        elif key == "*DELIMITER":
            if len(tokens) != 2 or len(tokens[1]) != 1:
                raise self.fail(f"unparsed line: {' '.join(tokens)}", number)
            self.delimiter = tokens[1]

    def require_units(self, number):
        for key in ("*T_UNIT", "*C_UNIT", "*R_UNIT"):
            if key not in self.units:
                raise self.fail(f"no {key} in the header", number)

    def name_map(self, i):
        while i < len(self.lines) and NAME_INDEX.match(self.lines[i][1][0]):
            number, tokens = self.lines[i]
            if len(tokens) != 2:
                raise self.fail(f"unparsed name map line: {' '.join(tokens)}", number)
            if tokens[0] in self.names:
                raise self.fail(f"name map index {tokens[0]} given twice", number)
            self.names[tokens[0]] = tokens[1]
            i += 1
        return i

    def ports(self, i):
        while i < len(self.lines) and not KEYWORD.match(self.lines[i][1][0]):
            number, tokens = self.lines[i]
            if len(tokens) < 2 or tokens[1] not in DIRECTIONS:
                raise self.fail(f"unparsed port line: {' '.join(tokens)}", number)
            self.resolve(tokens[0], number)
            i += 1
        return i

    def skip_names(self, i):
        while i < len(self.lines) and not KEYWORD.match(self.lines[i][1][0]):
            i += 1
        return i

    # nets
    def d_net(self, i):
        number, tokens = self.lines[i]
        self.require_units(number)
        if len(tokens) not in (3, 5) or (len(tokens) == 5 and tokens[3] != "*V"):
            raise self.fail(f"unparsed line: {' '.join(tokens)}", number)
        name = self.resolve(tokens[1], number)
        if name in self.nets:
            raise self.fail("net given twice", number, name)
        declared = self.number(tokens[2], number, name) * self.units["*C_UNIT"]
        pins: list[tuple[str, str, int]] = []
        grounded: list[tuple[str, float, int]] = []
        coupled: list[tuple[str, str, float, int]] = []
        resistors: list[tuple[str, str, float, int]] = []
        section = None
        i += 1
        while True:
            if i >= len(self.lines):
                raise self.fail("no *END before the end of the file", number, name)
            line, tokens = self.lines[i]
            key = tokens[0]
            if key == "*END" and len(tokens) == 1:
                break
            if key in ("*CONN", "*CAP", "*RES") and len(tokens) == 1:
                section = key
            elif key in NOT_READ:
                raise self.fail(f"{key} is not read by this reader", line, name)
            elif section == "*CONN":
                self.connection(tokens, line, name, pins)
            elif section == "*CAP" and self.is_index(tokens[0]) and len(tokens) in (3, 4):
                value = self.value(tokens[-1], line, name, "capacitance") * self.units["*C_UNIT"]
                if len(tokens) == 3:
                    grounded.append((self.resolve(tokens[1], line, name), value, line))
                else:
                    coupled.append((self.resolve(tokens[1], line, name), self.resolve(tokens[2], line, name),
                                    value, line))
            elif section == "*RES" and self.is_index(tokens[0]) and len(tokens) == 4:
                value = self.value(tokens[3], line, name, "resistance") * self.units["*R_UNIT"]
                resistors.append((self.resolve(tokens[1], line, name), self.resolve(tokens[2], line, name),
                                  value, line))
            else:
                raise self.fail(f"unparsed line: {' '.join(tokens)}", line, name)
            i += 1
        self.nets[name] = self.build(name, number, declared, pins, grounded, coupled, resistors)
        return i + 1

    def connection(self, tokens, line, name, pins):
        kind = tokens[0]
        if kind == "*N":
            if len(tokens) != 5 or tokens[2] != "*C":
                raise self.fail(f"unparsed line: {' '.join(tokens)}", line, name)
            return
        if kind not in ("*P", "*I") or len(tokens) < 3 or tokens[2] not in DIRECTIONS:
            raise self.fail(f"unparsed line: {' '.join(tokens)}", line, name)
        k = 3
        while k < len(tokens):
            size = CONN_ATTRIBUTES.get(tokens[k])
            if size is None or k + size >= len(tokens):
                raise self.fail(f"unparsed line: {' '.join(tokens)}", line, name)
            if tokens[k] != "*D":
                for token in tokens[k + 1:k + 1 + size]:
                    self.number(token, line, name)
            k += size + 1
        pins.append((self.resolve(tokens[1], line, name), tokens[2] if kind == "*I" else _port_role(tokens[2]), line))

    def build(self, name, number, declared, pins, grounded, coupled, resistors) -> Net:
        # driver and sinks
        drivers = [node for node, role, _ in pins if role == "O"]
        if not drivers:
            raise self.fail("net has no driver in its *CONN", number, name)
        if len(drivers) > 1:
            raise self.fail(f"net has more than one driver: {', '.join(drivers)}", number, name)
        sinks = [node for node, role, _ in pins if role != "O"]
        node_lines = {}
        for node, _, line in pins:
            node_lines.setdefault(node, line)

        # resistors, self-loops dropped
        kept, lines, self_loops = [], [], 0
        for a, b, ohms, line in resistors:
            if a == b:
                self_loops += 1
                continue
            kept.append((a, b, ohms))
            lines.append(line)
            node_lines.setdefault(a, line)
            node_lines.setdefault(b, line)

        # capacitors, coupling to ground at this net's node
        caps: dict[str, float] = {}
        for node, farads, line in grounded:
            caps[node] = caps.get(node, 0.0) + farads
            node_lines.setdefault(node, line)
        own = set(node_lines)
        for a, b, farads, line in coupled:
            mine = [node for node in (a, b) if node in own or self.belongs(node, name)]
            if len(mine) != 1:
                which = "both" if mine else "neither"
                raise self.fail(f"coupling capacitor {a} to {b}: {which} of its nodes on this net", line, name)
            caps[mine[0]] = caps.get(mine[0], 0.0) + farads
            node_lines.setdefault(mine[0], line)
            self.coupling_cap += farads
        self.coupling += len(coupled)
        self.self_loops += self_loops

        net = Net(name, drivers[0], sinks, caps, kept, number, None, str(self.path), declared, len(coupled),
                  self_loops, lines, node_lines)
        tree(net)
        return net

    # names and numbers
    def belongs(self, node, net_name):
        return node == net_name or node.startswith(net_name + self.delimiter)

    def resolve(self, token, line, net=None):
        if NAME_INDEX.match(token):
            return self.mapped(token, line, net)
        if token.startswith("*"):
            head, sep, tail = token.rpartition(self.delimiter)
            if not sep or not NAME_INDEX.match(head) or not tail:
                raise self.fail(f"unparsed name {token}", line, net)
            return self.mapped(head, line, net) + self.delimiter + tail
        return token

    def mapped(self, index, line, net):
        if index not in self.names:
            raise self.fail(f"name map index {index} is not in *NAME_MAP", line, net)
        return self.names[index]

    @staticmethod
    def is_index(token):
        return token.isdigit()

    def number(self, token, line, net=None):
        try:
            value = float(token)
        except ValueError:
            raise self.fail(f"{token} is not a number", line, net) from None
        if not math.isfinite(value):
            raise self.fail(f"{token} is not a finite number", line, net)
        return value

    def value(self, token, line, net, what):
        value = self.number(token, line, net)
        if value < 0:
            raise self.fail(f"negative {what} {token}", line, net)
        return value


def _port_role(direction):
    """A port that is an input drives its net; an output port is one of its loads."""
    return {"I": "O", "O": "I", "B": "B"}[direction]
