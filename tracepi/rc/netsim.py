"""One net rebuilt as an ngspice deck: the driving cell and the receiving cells from the kit's netlists,
the RC tree from the SPEF between them.

The driver's input is the library's driver waveform stretched to the given slew, as in the
characterisation decks, and both of its edges run in one transient. Delay from the input's threshold
crossing and slew are measured at the driver pin and at each sink, by the library's thresholds.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from .. import driver as drv
from .. import jobs, kit, measure, spice
from ..liberty import header as hdr
from ..liberty.parse import LibertyError
from ..sweep import REFERENCE_LOAD_FF
from . import moments, spef

SUPPLIES = ("VDD", "VSS")
CODE = jobs.code_digest([Path(__file__), spice.DECKS / "net.sp"])


class NetSimError(spef.RcError):
    """A net that cannot be rebuilt, simulated or measured; the message names the net, and the edge and
    node where there is one."""


@dataclass(frozen=True)
class Driver:
    """The driving cell: kit name, the input pin driven, the output pin on the net, the levels (0 or 1)
    of its other inputs, and the arc's timing_sense under them."""
    cell: str
    pin: str
    out: str
    side: dict
    timing_sense: str


@dataclass(frozen=True)
class Receiver:
    """A receiving cell: kit name, its input pin on the sink node, the levels (0 or 1) of its other
    inputs, and a capacitance (F) on each output named in `loads` (the others unloaded)."""
    cell: str
    pin: str
    side: dict
    loads: dict = field(default_factory=dict)


@dataclass(frozen=True)
class KitCell:
    name: str
    ports: list
    inputs: list
    outputs: list
    header: hdr.Header
    index_2: list


# ---------------------------------------------------------------- the cells

def kit_cell(flavour: str, corner: str, name: str) -> KitCell:
    """A kit cell's ports, its input and output pins (from the shipped Liberty), its header and
    load index."""
    path = hdr.find_kit_lib(kit.lib_dir(), flavour, corner, name)
    index = hdr.cell_index(path, name)
    ports = kit.subckt_ports(flavour, name)
    return KitCell(name, ports, [p for p in ports if index.pins.get(p) == "input"],
                   [p for p in ports if index.pins.get(p) == "output"], hdr.read_header(path), list(index.index_2))


def _pin_nodes(cell: KitCell, pin: str, side: dict, pin_node: str, other_node, who: str) -> dict:
    """The node of every port of an instance: supplies by name, `pin` on pin_node, side inputs on a
    rail, and every other port on other_node(port)."""
    others = sorted(set(cell.inputs) - {pin})
    if pin not in cell.inputs:
        raise NetSimError(f"{who}: {pin} is not an input of {cell.name} (inputs {', '.join(cell.inputs)})")
    if sorted(side) != others or any(level not in (0, 1) for level in side.values()):
        raise NetSimError(f"{who}: side inputs {side} of {cell.name} must set each of"
                          f" {', '.join(others) or 'no other input'} to 0 or 1")
    nodes = {}
    for port in cell.ports:
        if port in SUPPLIES:
            nodes[port] = port.lower()
        elif port == pin:
            nodes[port] = pin_node
        elif port in side:
            nodes[port] = "vdd" if side[port] else "vss"
        elif port in cell.outputs:
            nodes[port] = other_node(port)
        else:
            raise NetSimError(f"{who}: port {port} of {cell.name} is neither a supply nor a pin of its Liberty")
    return nodes


def _instance(name: str, cell: KitCell, nodes: dict) -> str:
    return f"{name} {' '.join(nodes[p] for p in cell.ports)} {cell.name}"


# ---------------------------------------------------------------- the deck

def spice_nodes(tree: list, lumped: bool) -> dict:
    """The deck's node for each SPEF node: t0 for the driver, t1... in the tree's order (spef.tree),
    every node the driver's in a lumped net."""
    return {node: "t0" if lumped else f"t{k}" for k, (node, _, _) in enumerate(tree)}


def tree_lines(net, tree: list, nodes: dict, lumped: bool) -> list[str]:
    lines = [f"* {nodes[node]}: {node}" for node, _, _ in tree if not lumped or node == net.driver]
    if lumped:
        return lines + [f"CTOTAL t0 0 {sum(net.caps.values()):.6e}"]
    for k, (node, parent, ohms) in enumerate(tree[1:], 1):
        lines.append(f"R{k} {nodes[parent]} {nodes[node]} {ohms:.6e}")
    for k, (node, _, _) in enumerate(tree):
        if net.caps.get(node, 0.0):
            lines.append(f"C{k} {nodes[node]} 0 {net.caps[node]:.6e}")
    return lines


def receiver_lines(net, receivers: dict, cells: dict, nodes: dict) -> list[str]:
    lines = []
    for k, sink in enumerate(net.sinks):
        receiver = receivers[sink]
        if receiver is None:
            lines.append(f"* {sink}: a port, no receiving cell")
            continue
        cell = cells[receiver.cell]
        who = f"net {net.name}: receiver {receiver.cell} on sink {sink}"
        ports = _pin_nodes(cell, receiver.pin, receiver.side, nodes[sink], lambda p, k=k: f"r{k}_{p.lower()}", who)
        lines.append(_instance(f"XR{k}", cell, ports))
        for out, farads in sorted(receiver.loads.items()):
            if out not in cell.outputs:
                raise NetSimError(f"{who}: load on {out}, which is not an output of {cell.name}")
            lines.append(f"CR{k}_{out.lower()} {ports[out]} 0 {farads:.6e}")
    return lines


# ---------------------------------------------------------------- the stimulus and window

def driver_shape(build: str, flavour: str, corner: str, vdd: float, nominal: float, temp: float,
                 thr: measure.Thresholds, name: str) -> tuple[dict, float]:
    """The driver waveform at this supply (jobs.driver_job) and k(V), its slew over nominal's."""
    shapes = {}
    for v in {vdd, nominal}:
        record = jobs.driver_job({"build": build, "corner": corner, "temp": temp, "thr": dict(thr.__dict__),
                                  "flavour": flavour, "vdd": v})
        if "error" in record:
            raise NetSimError(f"net {name}: no driver waveform at {v:g} V: {record['error']}")
        shapes[v] = {e: {k: record[e][k] for k in ("levels", "tau", "slew")} for e in ("rise", "fall")}
    kv = sum(shapes[vdd][e]["slew"] for e in ("rise", "fall")) / sum(shapes[nominal][e]["slew"] for e in ("rise", "fall"))
    return shapes[vdd], kv


def timing(shape: dict, thr: measure.Thresholds, vdd: float, slew: float, expected: float, hold: float,
           fine: float) -> dict:
    """Stop, largest step and the rising and falling stimulus of each edge's transient, as jobs._timing
    sets them for an arc, with the net's expected delay to its farthest sink."""
    rise, fall = drv.Shape(**shape["rise"]), drv.Shape(**shape["fall"])
    full = max(drv.full_time(rise, slew, thr.derate), drv.full_time(fall, slew, thr.derate))
    tstop = jobs.T0 + full + hold * (3 * expected + slew)
    tmax = max(0.2e-12, max(slew, expected) / 20) / fine
    return {"tstop": float(f"{tstop:.6e}"), "tmax": tmax,
            "pwl": {"rise": jobs._pwl(drv.edge_pairs(rise, slew, thr.derate, vdd, jobs.T0, True)),
                    "fall": jobs._pwl(drv.edge_pairs(fall, slew, thr.derate, vdd, jobs.T0, False))}}


# ---------------------------------------------------------------- measurement

def net_point(runs: list, vdd: float, thr: measure.Thresholds, timing_sense: str) -> dict:
    """Delay and transition at each node, for both edges. `runs` holds (t, vin, waves, a, b) for the
    input's rising edge, then its falling edge, waves mapping each node name to its voltage, measured in
    the window (a, b). Keyed by the output's edge: {"rise": {node: {"delay", "transition"}}, "fall": ...}.
    An output that does not cross its thresholds or settle within jobs.SETTLE of its rail raises
    jobs.NoSwitch."""
    rise_first = timing_sense == "positive_unate"
    record = {}
    for (in_rise, out_rise), (t, vin, waves, a, b) in zip([(True, rise_first), (False, not rise_first)], runs):
        edge = f"input {jobs._word(in_rise)}, output {jobs._word(out_rise)}"
        nodes = {}
        for node, v in waves.items():
            try:
                delay = jobs._edge_delay(t, vin, v, vdd, in_rise, out_rise, thr, a, b)
                transition = jobs._output_slew(t, v, vdd, out_rise, thr, a, b)
                if not measure.settled(t, v, vdd, out_rise, b, jobs.SETTLE):
                    raise jobs.NoSwitch(f"not within {jobs.SETTLE:.0%} of its rail by {b:.4g} s")
            except measure.MeasureError as e:
                raise type(e)(f"{edge} at node {node}: {e}") from None
            nodes[node] = {"delay": delay, "transition": transition}
        record[jobs._word(out_rise)] = nodes
    return record


# ---------------------------------------------------------------- the run

def check_receivers(net, receivers: dict) -> None:
    for node in receivers:
        if node not in net.sinks:
            raise NetSimError(f"net {net.name}: a receiver is given on node {node}, which is not a sink of the net")
    for node in net.sinks:
        if node not in receivers:
            raise NetSimError(f"net {net.name}: no receiver given for sink {node} (None for a port)")


def kit_cells(net, driver: Driver, receivers: dict, flavour: str, corner: str) -> dict:
    cells = {}
    for name in [driver.cell] + sorted({r.cell for r in receivers.values() if r is not None}):
        try:
            cells[name] = kit_cell(flavour, corner, name)
        except (kit.KitError, LibertyError) as e:
            raise NetSimError(f"net {net.name}: cell {name}: {e}") from None
    return cells


def simulate_net(net, driver: Driver, receivers: dict, *, flavour: str, corner: str, vdd: float, slew: float,
                 build: str | Path, thr: measure.Thresholds | None = None, lumped: bool = False) -> dict:
    """One net at one supply: delay and transition at the driver pin and at each sink, both edges,
    from one ngspice session. `receivers` maps each sink node to its Receiver (None for a port). `thr`
    defaults to the driving cell's kit header; `lumped` puts the tree's whole capacitance on the driver
    pin, with every receiver there. Returns {"rise": {node: {"delay", "transition"}}, "fall": ...}
    keyed by the net's edge, with the net, its driver node and whether it came from the cache."""
    build = str(Path(build).resolve())
    tree = spef.tree(net)
    check_receivers(net, receivers)
    if driver.timing_sense not in ("positive_unate", "negative_unate"):
        raise NetSimError(f"net {net.name}: driver {driver.cell} timing_sense {driver.timing_sense!r}"
                          " is neither positive_unate nor negative_unate")
    cells = kit_cells(net, driver, receivers, flavour, corner)
    head = cells[driver.cell].header
    if thr is None:
        thr = measure.Thresholds.from_header(head)
    nodes = spice_nodes(tree, lumped)
    measured = [net.driver] + [s for s in net.sinks if nodes[s] != nodes[net.driver]]
    folder = jobs.run_folder(build)
    netlists = [jobs._netlist_copy(folder, flavour, name) for name in cells]
    values = dict(deck_values(net, tree, driver, receivers, cells, nodes, measured, netlists, corner, vdd, lumped),
                  title=f"net {net.name} driven by {driver.cell} {driver.pin}->{driver.out} {flavour} {corner}"
                        f" {vdd:g} V" + (", lumped" if lumped else ""))
    shape, kv = driver_shape(build, flavour, corner, vdd, head.nom_voltage, head.nom_temperature, thr, net.name)

    # the window: the driver's expected delay, as an arc job's, and the farthest sink's Elmore delay
    load_scale = cells[driver.cell].index_2[-1] / REFERENCE_LOAD_FF * 1e-15
    expected = (kv * (12e-12 + 12e-12 * sum(net.caps.values()) / load_scale)
                + max(moments.elmore(net).values(), default=0.0))
    session = Session(
        job={"build": build, "net": net.name, "vdd": vdd, "thr": dict(thr.__dict__), "sense": driver.timing_sense,
             "measured": {n: nodes[n] for n in measured}, "code": CODE},
        folder=folder, values=values, includes=[kit.model_path(corner), kit.osdi_path()] + netlists,
        label=(f"net {net.name} ({driver.cell} {flavour} {corner} {vdd:g} V, slew {slew * 1e12:.5g} ps"
               + (", lumped)" if lumped else ")")),
        measured=measured, shape=shape, thr=thr, vdd=vdd, slew=slew, expected=expected, sense=driver.timing_sense)
    record = run_session(session)

    # every sink of a lumped net is the driver pin
    edges = {e: {n: record[e][n if n in measured else net.driver] for n in [net.driver] + list(net.sinks)}
             for e in ("rise", "fall")}
    return dict(edges, net=net.name, driver=net.driver, lumped=lumped, cached=record["cached"])


def deck_values(net, tree: list, driver: Driver, receivers: dict, cells: dict, nodes: dict, measured: list,
                netlists: list, corner: str, vdd: float, lumped: bool) -> dict:
    """The template's values that stay the same when the window is doubled or the step quartered."""
    who = f"net {net.name}: driver {driver.cell}"
    ports = _pin_nodes(cells[driver.cell], driver.pin, driver.side, "in", lambda p: f"d_{p.lower()}", who)
    if driver.out not in cells[driver.cell].outputs:
        raise NetSimError(f"{who}: {driver.out} is not an output of the cell")
    ports[driver.out] = nodes[net.driver]
    head = cells[driver.cell].header
    return dict(
        includes="\n".join([f".include {kit.model_path(corner)}"] + [f".include {p.name}" for p in netlists]),
        temp=head.nom_temperature, reltol=jobs.RELTOL, trtol=jobs.TRTOL, chgtol=jobs.CHGTOL, vdd=f"{vdd:g}",
        driver=_instance("XDRV", cells[driver.cell], ports), tree="\n".join(tree_lines(net, tree, nodes, lumped)),
        receivers="\n".join(receiver_lines(net, receivers, cells, nodes)),
        nodes=" ".join(f"v({nodes[n]})" for n in measured), wave_rise="net_r.dat", wave_fall="net_f.dat")


@dataclass
class Session:
    job: dict
    folder: Path
    values: dict
    includes: list
    label: str
    measured: list
    shape: dict
    thr: measure.Thresholds
    vdd: float
    slew: float
    expected: float
    sense: str


def run_session(session: Session) -> dict:
    """The net's one session (or its cached record), its window doubled and its largest step quartered
    as jobs.arc_job counts them. A record that still fails is raised."""
    doublings = quarterings = 0
    while True:
        tm = timing(session.shape, session.thr, session.vdd, session.slew, session.expected, 2.0 ** doublings,
                    4.0 ** quarterings)
        text = spice.fill(spice.template("net.sp"), dict(session.values, pwl_rise=tm["pwl"]["rise"],
                                                          pwl_fall=tm["pwl"]["fall"], tstep=f"{tm['tmax']:.4e}",
                                                          tstop=f"{tm['tstop']:.6e}", tmax=f"{tm['tmax']:.4e}"))

        def meas(k, point, tm=tm):
            runs = []
            for wave in session.values["wave_rise"], session.values["wave_fall"]:
                data = jobs._wave(session.folder, wave, 2 + len(session.measured), tm["tstop"])
                waves = {n: data[:, 2 + j] for j, n in enumerate(session.measured)}
                runs.append((data[:, 0], data[:, 1], waves, jobs.T0 * 0.5, tm["tstop"]))
            return net_point(runs, session.vdd, session.thr, session.sense)
        record = jobs._session(session.job, session.folder, "net", text, session.includes, [session.label], meas)[0]
        if record.get("no_switch") and doublings < jobs.HOLD_DOUBLINGS:
            doublings += 1
        elif ("error" in record and not record.get("no_switch") and jobs.NO_CONVERGENCE.search(record["error"])
              and quarterings < jobs.STEP_QUARTERINGS):
            quarterings += 1
        else:
            break
    if "error" in record:
        raise NetSimError(f"{record['error']} (after {doublings} doublings of the window and {quarterings}"
                          " quarterings of the largest step)")
    return record
