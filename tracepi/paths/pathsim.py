"""One sensitised path rebuilt as an ngspice deck of the whole netlist, measured stage by stage.

Every cell of the mapped netlist comes from the kit's netlists and every net's RC tree from the SPEF;
the primary inputs are held at the pair's levels and the launching input is driven by the library's
driver waveform at OpenSTA's input slew. ngspice's DC operating point does not converge on a whole
adder, so each transient starts from every net's logic level under the first vector (`.ic` with `uic`),
and the edge is launched once every net has settled within 1 mV. Each cell on the path has a supply
source of its own, so that each stage's energy is read from its own charge. One session runs every
step: the supply is a deck parameter, set before each step's transient.
"""
from __future__ import annotations

import re
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import cache as cache_mod
from .. import driver as drv
from .. import jobs, kit, measure, spice
from ..arcs import RAIL_SHARE
from ..liberty import header as hdr
from ..liberty.parse import LibertyError
from ..rc import netsim, spef
from . import sensitise
from .mapping import PathsError

SETTLE_VOLTS = 1e-3         # every net within 1 mV of its value at the launch over the quiet stretch
# From the initial levels to the launch, doubled while a net still moves. On ks8 at 0.55 V the last net
# to settle moved by 1.3 mV over the last half of 200 ps, and by 0.42 mV over that of 250 ps.
SETTLE_TIME = 300e-12
SETTLE_DOUBLINGS = 3
QUIET_SHARE = 0.5           # the last half of the settling time: the settling check and the leakage
# time.tcl sets no set_load, so OpenSTA loads each output port with its wire alone
OUTPUT_LOAD = 0.0
SUPPLIES = ("VDD", "VSS")
EDGES = {"rise": True, "fall": False}
CODE = jobs.code_digest([Path(__file__), spice.DECKS / "path.sp", spice.DECKS / "path.point.sp"])

# ngspice's note on `reset`, which the session parser does not know; it fails no point
CHATTER = [re.compile(p) for p in (
    r"^Reset re-loads circuit ",
)]
UNPARSED = re.compile(r"^unparsed line: (['\"])(.*)\1$")


class PathSimError(PathsError):
    """A path that cannot be rebuilt, simulated or measured; the message names the net, node or step."""


class Unsettled(measure.MeasureError):
    """A net still moving, or off its level, when the edge is launched."""


@dataclass(frozen=True)
class Step:
    """One supply step: its voltage, OpenSTA's input slew (s), the library's thresholds and OpenSTA's
    delay of the path at that step (s), which sets the transient's length."""
    vdd: float
    input_slew: float
    thr: measure.Thresholds
    expected: float


@dataclass
class StageFigures:
    instance: str
    cell: str
    from_pin: str
    to_pin: str
    from_edge: str
    to_edge: str
    delay: float        # s, input pin at its input threshold to output pin at its output threshold
    slew: float         # s, at the output pin
    energy: float       # J, from the stage's own supply, less its leakage


@dataclass
class PathFigures:
    vdd: float
    delay: float            # s, launching input port to endpoint port
    slew: float             # s, at the endpoint port
    energy: float           # J, the path cells' supplies
    circuit_energy: float   # J, every supply
    stages: list
    arrivals: dict          # {pin: s from the launch's crossing}, input pins at the input threshold
    settled_within: float   # V, the largest move of a net over the quiet stretch before the launch
    cached: bool = False
    ngspice_s: float | None = None   # this step's share of its session's ngspice time

    @property
    def edp(self) -> float:
        return self.energy * self.delay

    @property
    def circuit_edp(self) -> float:
        return self.circuit_energy * self.delay


@dataclass
class Deck:
    """The parts of a path deck that stay the same from step to step."""
    values: dict
    includes: list
    vectors: list           # the written vectors, in column order after time
    launch: str             # deck node of the launching input port
    endpoint: str           # deck node of the endpoint port
    pins: dict              # {path pin (inst/pin or port): deck node}
    nets: dict              # {net: (deck node of its driver, level under the first vector, under the second)}
    supplies: list          # [(branch vector, instance or None for the shared VDD)]
    nodes: dict = field(default_factory=dict)   # {SPEF node: deck node}


# ---------------------------------------------------------------- inputs

def step_of(library, input_slew_ps: float, expected_ps: float) -> tuple[Step, float]:
    """A step from its library (supply and thresholds from the header), OpenSTA's input slew and path
    delay; with the library's temperature."""
    try:
        head = hdr.read_header(library)
    except LibertyError as error:
        raise PathSimError(str(error)) from None
    if not input_slew_ps > 0 or not expected_ps > 0:
        raise PathSimError(f"{library}: input slew {input_slew_ps} ps and path delay {expected_ps} ps must be "
                           f"positive")
    return (Step(head.nom_voltage, input_slew_ps * 1e-12, measure.Thresholds.from_header(head),
                 expected_ps * 1e-12), head.nom_temperature)


def check_steps(steps: list) -> None:
    if not steps:
        raise PathSimError("no supply step to simulate")
    for step in steps:
        if not step.vdd > 0 or not step.input_slew > 0 or not step.expected > 0:
            raise PathSimError(f"step {step.vdd:g} V: supply, input slew ({step.input_slew:g} s) and expected delay "
                               f"({step.expected:g} s) must be positive")
    if len({step.vdd for step in steps}) != len(steps):
        raise PathSimError(f"a supply is given twice in the steps {[step.vdd for step in steps]}")


def check_pair(design: sensitise.Netlist, route: sensitise.Route, pair: sensitise.Pair) -> dict:
    """The pair sets every primary input to 0 or 1, only the launching input moves and it makes the
    path's edge, and each net of the path makes its edge from one vector to the other. Returns each
    net's level under the first vector and under the second."""
    for vector in (pair.before, pair.after):
        missing = [bit for bit in design.inputs if bit not in vector]
        unknown = [bit for bit in vector if bit not in design.inputs]
        if missing or unknown:
            raise PathSimError(f"{route.name}: pair {pair.name} " + (f"gives no level to input {missing[0]}" if missing
                               else f"names {unknown[0]}, which is not a primary input"))
        if any(level not in (0, 1) for level in vector.values()):
            raise PathSimError(f"{route.name}: pair {pair.name} has a level that is not 0 or 1")
    moved = [bit for bit in design.inputs if pair.before[bit] != pair.after[bit] and bit != route.launch]
    if moved:
        raise PathSimError(f"{route.name}: input {moved[0]} moves in pair {pair.name} besides the launching input")
    if (pair.before[route.launch], pair.after[route.launch]) != sensitise.EDGES[route.launch_edge]:
        raise PathSimError(f"{route.name}: the launching input {route.launch} does not {route.launch_edge} in pair "
                           f"{pair.name}")

    levels = [net_levels(design, vector, route) for vector in (pair.before, pair.after)]
    net = route.launch
    for arc in [None] + list(route.arcs):
        if arc is not None:
            net = design.instances[arc.instance].pins[arc.to_pin]
        edge = route.launch_edge if arc is None else arc.to_edge
        if (levels[0][net], levels[1][net]) != sensitise.EDGES[edge]:
            raise PathSimError(f"{route.name}: net {net} does not {edge} under pair {pair.name}")
    return levels[0], levels[1]


def net_levels(design: sensitise.Netlist, vector: dict, route: sensitise.Route) -> dict:
    """Each driven net's logic level under one vector."""
    held = {0: (1, 0), 1: (0, 1)}
    values = sensitise.simulate(design, {bit: held[vector[bit]] for bit in design.inputs}, 1)
    levels = {}
    for net in design.drivers:
        zero, one = values[net]
        if zero == one:
            raise PathSimError(f"{route.name}: net {net} has no logic level under {vector}")
        levels[net] = one
    return levels


def read_parasitics(path) -> spef.Spef:
    try:
        return spef.read_spef(path)
    except spef.RcError as error:
        raise PathSimError(str(error)) from None


# ---------------------------------------------------------------- the deck

def build_deck(design: sensitise.Netlist, parasitics: spef.Spef, route: sensitise.Route, levels: dict,
               final: dict, *, flavour: str, corner: str, temp: float, folder: Path,
               output_load: float = OUTPUT_LOAD) -> Deck:
    """Every instance of the netlist on its SPEF nodes, each SPEF net's RC tree, the primary inputs as
    sources, and each net's level under the first vector (`levels`) as its initial condition; `final`
    holds the levels under the second."""
    nodes, owner, tree_lines = spef_nodes(design, parasitics)
    check_connections(design, parasitics)

    # supplies
    path_instances = [arc.instance for arc in route.arcs]
    supplies = [("vdd#branch", None)] + [(f"vdd{k}#branch", name) for k, name in enumerate(path_instances, 1)]
    supply_lines = ["VDD vdd 0 {supply}", "VSS vss 0 0"] + [f"VDD{k} vdd{k} 0 {{supply}}  $ {name}"
                                                          for k, name in enumerate(path_instances, 1)]

    # cells
    cell_lines, inner_lines, netlists, inner = [], [], {}, {}
    for k, item in enumerate(design.instances.values()):
        if item.cell not in netlists:
            netlists[item.cell] = jobs._netlist_copy(folder, flavour, item.cell)
            inner[item.cell] = pin_parasitics(netlists[item.cell].read_text(), item.cell)
        own = f"vdd{path_instances.index(item.name) + 1}" if item.name in path_instances else "vdd"
        cell_lines.append(f"* X{k}: {item.name}")
        cell_lines.append(instance_line(design, item, k, own, nodes, owner, route, flavour))
        inner_lines += inner_levels(design, item, k, inner[item.cell], levels)

    # primary inputs and output ports
    input_lines, launch = [], None
    for k, bit in enumerate(design.inputs):
        if bit not in parasitics.nets:
            if any(net == bit for item in design.instances.values() for net in item.inputs.values()):
                raise PathSimError(f"{parasitics.path}: net {bit} (primary input) is not in the SPEF")
            continue
        node = nodes[parasitics.nets[bit].driver]
        if bit == route.launch:
            launch = node
            input_lines.append(f"VLAUNCH {node} 0 pwl(0 0 1 0)  $ {bit}")
        else:
            input_lines.append(f"VIN{k} {node} 0 {'{supply}' if levels[bit] else '0'}  $ {bit}")
    if launch is None:
        raise PathSimError(f"{route.name}: the launching input {route.launch} drives no cell in the SPEF")
    for k, bit in enumerate(design.outputs):
        if bit not in nodes:
            raise PathSimError(f"{parasitics.path}: output port {bit} is no node of the SPEF")
        if output_load > 0:
            input_lines.append(f"CLOAD{k} {nodes[bit]} 0 {output_load:.6e}  $ {bit}")

    # path pins
    pins = {route.launch: launch, route.endpoint: nodes[route.endpoint]}
    for arc in route.arcs:
        for pin in (arc.from_pin, arc.to_pin):
            pins[f"{arc.instance}/{pin}"] = nodes[f"{arc.instance}:{pin}"]

    # initial levels
    level_lines = [f".ic " + " ".join(f"v({nodes[node]})={'{supply}' if levels[name] else 0}"
                                      for node, _, _ in spef.tree(net))
                   for name, net in parasitics.nets.items()] + inner_lines
    nets = {name: (nodes[net.driver], levels[name], final[name]) for name, net in parasitics.nets.items()}

    vectors = list(dict.fromkeys([f"v({launch})", f"v({pins[route.endpoint]})"]
                                 + [f"v({node})" for node in pins.values()]
                                 + [f"v({node})" for node, _, _ in nets.values()]
                                 + [vector for vector, _ in supplies]))
    includes = [kit.model_path(corner), kit.osdi_path()] + list(netlists.values())
    values = dict(
        title=f"{route.name}, {len(design.instances)} cells of {design.top}, {flavour} {corner}",
        includes="\n".join([f".include {kit.model_path(corner)}"] + [f".include {p.name}" for p in netlists.values()]),
        temp=temp, reltol=jobs.RELTOL, trtol=jobs.TRTOL, chgtol=jobs.CHGTOL, vdd="0",
        supplies="\n".join(supply_lines), inputs="\n".join(input_lines), cells="\n".join(cell_lines),
        nets="\n".join(tree_lines), levels="\n".join(level_lines))
    return Deck(values, includes, vectors, launch, pins[route.endpoint], pins, nets, supplies, nodes)


def spef_nodes(design: sensitise.Netlist, parasitics: spef.Spef):
    """The deck node of every SPEF node, the SPEF net holding each node, and the RC lines of every net.
    Each SPEF net must be a driven net of the netlist."""
    nodes, owner, lines = {}, {}, []
    for j, (name, net) in enumerate(parasitics.nets.items()):
        if name not in design.drivers:
            raise PathSimError(f"{parasitics.path}: net {name} of the SPEF is no driven net of {design.path}")
        try:
            tree = spef.tree(net)
        except spef.RcError as error:
            raise PathSimError(str(error)) from None
        lines.append(f"* net {name}")
        for node, _, _ in tree:
            nodes[node] = f"n{len(nodes) + 1}"
            owner[node] = name
            lines.append(f"* {nodes[node]}: {node}")
        for k, (node, parent, ohms) in enumerate(tree[1:], 1):
            lines.append(f"R{j}_{k} {nodes[parent]} {nodes[node]} {ohms:.6e}")
        for k, (node, _, _) in enumerate(tree):
            if net.caps.get(node, 0.0):
                lines.append(f"C{j}_{k} {nodes[node]} 0 {net.caps[node]:.6e}")
    return nodes, owner, lines


def check_connections(design: sensitise.Netlist, parasitics: spef.Spef) -> None:
    """Each pin and port that a SPEF net connects is one of the netlist's."""
    pins = {f"{item.name}:{pin}" for item in design.instances.values() for pin, net in item.pins.items()
            if net not in (None, sensitise.ZERO, sensitise.ONE, sensitise.UNKNOWN)}
    known = pins | set(design.inputs) | set(design.outputs)
    for name, net in parasitics.nets.items():
        for node in [net.driver] + list(net.sinks):
            if node not in known:
                raise PathSimError(f"{parasitics.path}: net {name} connects {node}, which is no pin or port of "
                                   f"{design.path}")


def instance_line(design: sensitise.Netlist, item: sensitise.Instance, k: int, own: str, nodes: dict,
                  owner: dict, route: sensitise.Route, flavour: str) -> str:
    """One instance on its nodes: supplies by name (VDD on `own`), each pin on its SPEF node."""
    logic = design.cells[item.cell]
    try:
        ports = kit.subckt_ports(flavour, item.cell)
    except kit.KitError as error:
        raise PathSimError(f"{item.name}: {error}") from None
    pins = set(logic.inputs) | set(logic.outputs)
    if set(ports) - set(SUPPLIES) != pins:
        raise PathSimError(f"{item.cell}: the kit's ports {' '.join(ports)} are not the supplies and the "
                           f"library's pins {' '.join(sorted(pins))}")
    connected = []
    for port in ports:
        if port == "VDD":
            connected.append(own)
            continue
        if port == "VSS":
            connected.append("vss")
            continue
        written = item.pins.get(port)
        net = item.inputs[port] if port in logic.inputs else written
        if net is None:
            connected.append(f"open{k}_{port.lower()}")
        elif net in (sensitise.ZERO, sensitise.ONE):
            connected.append("vdd" if net == sensitise.ONE else "vss")
        elif net == sensitise.UNKNOWN:
            raise PathSimError(f"{design.path}:{item.line}: pin {port} of {item.name} is tied to x")
        else:
            node = f"{item.name}:{port}"
            if node not in nodes:
                what = "is not in the SPEF" if net not in set(owner.values()) else f"has no node {node} in the SPEF"
                raise PathSimError(f"{route.name}: net {net} (pin {port} of {item.name}) {what}")
            if owner[node] != net:
                raise PathSimError(f"{route.name}: {node} lies on SPEF net {owner[node]}, but the netlist puts "
                                   f"it on {net}")
            connected.append(nodes[node])
    return f"X{k} {' '.join(connected)} {item.cell}"


def pin_parasitics(text: str, cell: str) -> dict:
    """{pin: the cell's own nodes of its extracted parasitic network} from a kit netlist, read from the
    instances of its PM_<cell>%<pin> subcircuits; the supplies are left out."""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and line.startswith("+") and lines:
            lines[-1] += words[1:]
        elif inside and words:
            lines.append(words)
    if not inside:
        raise PathSimError(f"{cell}: no .subckt {cell} in its netlist")
    networks = {}
    for words in lines:
        if words[0].lower().startswith("x_pm_") and "%" in words[-1]:
            pin = words[-1].split("%", 1)[1]
            networks.setdefault(pin, []).extend(node for node in words[1:-1] if node.upper() not in SUPPLIES)
    return networks


def inner_levels(design: sensitise.Netlist, item: sensitise.Instance, k: int, networks: dict,
                 levels: dict) -> list[str]:
    """The `.ic` of an instance's own parasitic nodes of each connected pin, at the pin's net's level.
    Left at 0 V, they take their share of the net's charge at the first step and pull it off its level
    (a MAJIxp5's output sat at 0.33 V, and still 50 mV short of its rail 50 ps later)."""
    logic = design.cells[item.cell]
    entries = []
    for pin, names in networks.items():
        net = item.inputs.get(pin) if pin in logic.inputs else item.pins.get(pin)
        if net in levels:
            level = "{supply}" if levels[net] else "0"
        elif net in (sensitise.ZERO, sensitise.ONE):
            level = "{supply}" if net == sensitise.ONE else "0"
        else:
            continue
        entries += [f"v(x{k}.{name.lower()})={level}" for name in names if name != pin]
    return [f".ic {' '.join(entries)}  $ {item.name}"] if entries else []


# ---------------------------------------------------------------- one step's transient

def launch_timing(shape: dict, step: Step, rising: bool, fastest: float, settle: float, hold: float,
                  fine: float) -> dict:
    """The launch time, stop, largest step and the launching input's PWL (the driver waveform stretched
    to the input slew) of one step's transient."""
    edge = drv.Shape(**shape["rise" if rising else "fall"])
    times = edge.times(step.input_slew, step.thr.derate)
    launch = settle
    # the path's delay and four input slews for its last edge and the supplies' tail
    tstop = launch + times[-1] + hold * (step.expected + 4 * step.input_slew)
    # the largest step: a twentieth of the fastest edge on the path, as an arc point sets it
    tmax = max(0.2e-12, fastest / 20) / fine
    pairs = [(0.0, 0.0 if rising else step.vdd)]
    pairs += [(launch + t, (f if rising else 1 - f) * step.vdd) for f, t in zip(edge.levels, times)]
    return {"launch": launch, "tstop": float(f"{tstop:.6e}"), "tmax": tmax, "pwl": jobs._pwl(pairs)}


def measure_step(t, waves: dict, deck: Deck, route: sensitise.Route, step: Step, tm: dict) -> dict:
    """One step's figures from its waveforms (waves: vector name to values): the settling before the
    launch, the path's and each stage's delay and slew, and each supply's energy."""
    vdd, thr = step.vdd, step.thr
    launch, tstop = tm["launch"], tm["tstop"]
    quiet_from = launch - QUIET_SHARE * launch
    largest = check_settled(t, {net: waves[f"v({node})"] for net, (node, _, _) in deck.nets.items()},
                            {net: level for net, (_, level, _) in deck.nets.items()}, vdd, quiet_from, launch)

    # the path
    v_launch, v_end = waves[f"v({deck.launch})"], waves[f"v({deck.endpoint})"]
    launch_rise, end_rise = EDGES[route.launch_edge], EDGES[route.endpoint_edge]
    delay = jobs._edge_delay(t, v_launch, v_end, vdd, launch_rise, end_rise, thr, launch, tstop)
    slew = jobs._output_slew(t, v_end, vdd, end_rise, thr, launch, tstop)
    start = measure.crossing(t, v_launch, (thr.input_rise if launch_rise else thr.input_fall) * vdd, launch_rise,
                             launch, tstop)

    # the stages
    stages, arrivals = [], {route.launch: 0.0}
    energies = supply_energies(t, waves, deck, vdd, quiet_from, launch, tstop)
    for arc in route.arcs:
        pin_in, pin_out = f"{arc.instance}/{arc.from_pin}", f"{arc.instance}/{arc.to_pin}"
        v_in, v_out = waves[f"v({deck.pins[pin_in]})"], waves[f"v({deck.pins[pin_out]})"]
        in_rise, out_rise = EDGES[arc.from_edge], EDGES[arc.to_edge]
        try:
            stage_delay = jobs._edge_delay(t, v_in, v_out, vdd, in_rise, out_rise, thr, launch, tstop)
            stage_slew = jobs._output_slew(t, v_out, vdd, out_rise, thr, launch, tstop)
            arrivals[pin_in] = measure.crossing(t, v_in, (thr.input_rise if in_rise else thr.input_fall) * vdd,
                                                in_rise, launch, tstop) - start
        except measure.MeasureError as error:
            raise type(error)(f"stage {arc.label} ({arc.from_edge} to {arc.to_edge}): {error}") from None
        arrivals[pin_out] = arrivals[pin_in] + stage_delay
        stages.append({"delay": stage_delay, "slew": stage_slew, "energy": energies[arc.instance]})
    # every net at its level under the second vector by the end
    for net, (node, _, level) in deck.nets.items():
        if not measure.settled(t, waves[f"v({node})"], vdd, bool(level), tstop, jobs.SETTLE):
            raise jobs.NoSwitch(f"net {net} is not within {jobs.SETTLE:.0%} of the rail of its level {level} under "
                                f"the second vector by {tstop:.4g} s")
    arrivals[route.endpoint] = delay
    return {"delay": delay, "slew": slew, "stages": stages, "arrivals": arrivals,
            "energy": sum(energies[arc.instance] for arc in route.arcs), "circuit_energy": sum(energies.values()),
            "settled_within": largest}


def check_settled(t, waves: dict, levels: dict, vdd: float, after: float, launch: float) -> float:
    """The largest move of a net over (after, launch) from its value at the launch; a net that moved by
    more than SETTLE_VOLTS, or lies off the rail of its level, raises Unsettled naming it."""
    inside = (t > after) & (t < launch)
    largest, worst = 0.0, None
    for net, v in waves.items():
        at = float(np.interp(launch, t, v))
        rail = vdd if levels[net] else 0.0
        if abs(at - rail) > RAIL_SHARE * vdd:
            raise Unsettled(f"net {net} is at {at:.4g} V at the launch, off the rail of its level {levels[net]}")
        window = np.concatenate(([float(np.interp(after, t, v))], v[inside]))
        move = float(np.max(np.abs(window - at)))
        if move > largest:
            largest, worst = move, net
    if largest > SETTLE_VOLTS:
        raise Unsettled(f"net {worst} moved by {largest * 1e3:.4g} mV in the {(launch - after) * 1e12:.4g} ps before "
                        f"the launch, more than {SETTLE_VOLTS * 1e3:g} mV")
    return largest


def supply_energies(t, waves: dict, deck: Deck, vdd: float, quiet_from: float, launch: float,
                    tstop: float) -> dict:
    """{path instance, or None for the shared VDD: energy (J)} from each supply over (launch, tstop), less
    its leakage, which is read over the quiet stretch before the launch."""
    energies = {}
    for vector, instance in deck.supplies:
        leakage = measure.supply_energy(t, waves[vector], vdd, quiet_from, launch) / (launch - quiet_from)
        energies[instance] = measure.supply_energy(t, waves[vector], vdd, launch, tstop) - leakage * (tstop - launch)
    return energies


# ---------------------------------------------------------------- the session

def run_session(job: dict, folder: Path, text: str, includes: list, labels: list, measure_fn) -> list[dict]:
    """One session (or its cached records), one record a step, as jobs._session runs one; ngspice's note
    on `reset` is taken as its chatter."""
    store = cache_mod.Cache(Path(job["build"]) / "cache")
    key = jobs.session_key(job, text, includes)
    hit = store.get(key)
    if hit is not None:
        return [dict(record, cached=True) for record in hit["points"]]
    started = time.perf_counter()
    points, _ = spice.run(folder, text, len(labels), f"path_{key[:8]}")
    share = (time.perf_counter() - started) / len(labels)
    for point in points:
        point.errors = [error for error in point.errors if not chatter(error)]

    # kept as jobs._session keeps a session: never one with an unparsed line, a crash or a bad wave file
    keep = all(point.ok or all(jobs.NO_CONVERGENCE.search(e) or e.startswith("ngspice: ") for e in point.errors)
               for point in points)
    records = []
    for k, point in enumerate(points):
        if not point.ok:
            records.append({"error": f"{labels[k]}: {'; '.join(point.errors)}"})
            continue
        try:
            records.append(measure_fn(k, point))
        except Unsettled as error:
            records.append({"error": f"{labels[k]}: {error}", "unsettled": True})
        except jobs.NoSwitch as error:
            records.append({"error": f"{labels[k]}: {error}", "no_switch": True})
        except measure.MeasureError as error:
            records.append({"error": f"{labels[k]}: {error}"})
            keep = keep and not isinstance(error, jobs.WaveFileError)
    if keep:
        store.put(key, {"points": records})
    return [dict(record, cached=False, ngspice_s=share) for record in records]


def chatter(error: str) -> bool:
    found = UNPARSED.match(error)
    return bool(found) and any(pattern.match(found.group(2)) for pattern in CHATTER)


def simulate_path(design: sensitise.Netlist, spef_path, path, pair: sensitise.Pair, steps: list, *,
                  flavour: str, corner: str, temp: float, build, output_load: float = OUTPUT_LOAD) -> list:
    """A timing.TimedPath of `design` (sensitise.load) simulated under `pair` at each Step in one ngspice
    session: a PathFigures a step."""
    build = str(Path(build).resolve())
    route = sensitise.route_of(path.pins, path.stages)
    sensitise.check_route(design, route)
    sensitise.check_cells(design, route, path.stages)
    check_steps(steps)
    levels, final = check_pair(design, route, pair)
    parasitics = read_parasitics(spef_path)
    try:
        folder = jobs.run_folder(build)
        deck = build_deck(design, parasitics, route, levels, final, flavour=flavour, corner=corner, temp=temp,
                          folder=folder, output_load=output_load)
        shapes = [netsim.driver_shape(build, flavour, corner, step.vdd, step.vdd, temp, step.thr, route.name)[0]
                  for step in steps]
    except (kit.KitError, spef.RcError) as error:
        raise PathSimError(f"{route.name}: {error}") from None
    fastest = min([step.input_slew for step in steps] + [slew * 1e-12 for *_, slew in path.pins if slew > 0])
    job = {"build": build, "route": route.name, "pair": pair.name, "vectors": deck.vectors, "code": CODE,
           "steps": [{"vdd": step.vdd, "slew": step.input_slew, "thr": dict(step.thr.__dict__)} for step in steps]}
    records = run_steps(job, folder, deck, route, pair, steps, shapes, fastest)
    return [figures(record, step, route, design) for record, step in zip(records, steps)]


def run_steps(job: dict, folder: Path, deck: Deck, route: sensitise.Route, pair: sensitise.Pair, steps: list,
              shapes: list, fastest: float) -> list[dict]:
    """Each step's record. A step whose nets have not settled at the launch has its settling time doubled,
    one whose nets have not finished their edges its window doubled, one ngspice could not solve its
    largest step quartered, each a counted number of times, and the session runs again with those steps;
    a step that still fails fails the path, naming every such step."""
    counts = [{"settle": 0, "hold": 0, "fine": 0} for _ in steps]
    records: list = [None] * len(steps)
    todo = list(range(len(steps)))
    while todo:
        plans = {k: launch_timing(shapes[k], steps[k], EDGES[route.launch_edge], fastest,
                                  SETTLE_TIME * 2 ** counts[k]["settle"], 2.0 ** counts[k]["hold"],
                                  4.0 ** counts[k]["fine"]) for k in todo}
        points = [dict(vdd=f"{steps[k].vdd:g}", pwl=plans[k]["pwl"], vectors=" ".join(deck.vectors),
                       tstep=f"{plans[k]['tmax']:.4e}", tstop=f"{plans[k]['tstop']:.6e}",
                       tmax=f"{plans[k]['tmax']:.4e}", wave=f"path{k}.dat") for k in todo]
        text = spice.deck("path", deck.values, points)

        def measure_fn(j, point, order=list(todo)):
            k = order[j]
            data = jobs._wave(folder, f"path{k}.dat", 1 + len(deck.vectors), plans[k]["tstop"])
            waves = {vector: data[:, 1 + i] for i, vector in enumerate(deck.vectors)}
            return measure_step(data[:, 0], waves, deck, route, steps[k], plans[k])
        labels = [f"{route.name} at {steps[k].vdd:g} V ({pair.name})" for k in todo]
        results = run_session(job, folder, text, deck.includes, labels, measure_fn)

        # the steps to run again
        order, todo = list(todo), []
        for k, record in zip(order, results):
            records[k] = record
            if record.get("unsettled") and counts[k]["settle"] < SETTLE_DOUBLINGS:
                counts[k]["settle"] += 1
            elif record.get("no_switch") and counts[k]["hold"] < jobs.HOLD_DOUBLINGS:
                counts[k]["hold"] += 1
            elif ("error" in record and not record.get("no_switch") and not record.get("unsettled")
                  and jobs.NO_CONVERGENCE.search(record["error"]) and counts[k]["fine"] < jobs.STEP_QUARTERINGS):
                counts[k]["fine"] += 1
            else:
                continue
            todo.append(k)

    failed = [f"{record['error']} (after {count['settle']} doublings of the settling time, {count['hold']} of the "
              f"window and {count['fine']} quarterings of the largest step)"
              for record, count in zip(records, counts) if "error" in record]
    if failed:
        raise PathSimError("; ".join(failed))
    return records


def figures(record: dict, step: Step, route: sensitise.Route, design: sensitise.Netlist) -> PathFigures:
    stages = [StageFigures(arc.instance, design.instances[arc.instance].cell, arc.from_pin, arc.to_pin,
                           arc.from_edge, arc.to_edge, values["delay"], values["slew"], values["energy"])
              for arc, values in zip(route.arcs, record["stages"])]
    return PathFigures(step.vdd, record["delay"], record["slew"], record["energy"], record["circuit_energy"], stages,
                       record["arrivals"], record["settled_within"], record.get("cached", False),
                       record.get("ngspice_s"))


# ---------------------------------------------------------------- against the supply

def normalised(results: list, nominal: float) -> dict:
    """{vdd: {"delay", "energy", "edp"}} each over its value at the nominal supply."""
    base = [r for r in results if r.vdd == nominal]
    if len(base) != 1:
        raise PathSimError(f"no single result at the nominal supply {nominal:g} V among "
                           f"{[r.vdd for r in results]}")
    base = base[0]
    return {r.vdd: {"delay": r.delay / base.delay, "energy": r.energy / base.energy, "edp": r.edp / base.edp}
            for r in results}


def least_edp(results: list) -> PathFigures:
    """The step of least EDP; of equal EDPs, the higher supply."""
    if not results:
        raise PathSimError("no step to pick the least EDP of")
    return min(results, key=lambda r: (r.edp, -r.vdd))
