"""trace-pi's own timing of a path, stage by stage, from its library and the SPEF.

Each stage's cell delay is read from the written tables at the effective capacitance of its net's pi,
and its output pin's slew comes from the Thevenin driver fitted there, as the wire RC check takes them
(tracepi/rc/check.py). The wire to the next stage's input pin adds the tree's Elmore delay and the PERI
slew, and that slew drives the next stage. The input port's own net is a wire from an ideal source with
the path's input slew.
"""
from __future__ import annotations

from dataclasses import dataclass

from ..rc import ceff, check, moments, pi as pi_mod, spef
from .mapping import PathsError
from .winners import SENSES

PS = 1e-12
FF = 1e-15


@dataclass(frozen=True)
class StageTiming:
    instance: str
    cell: str
    arc: str            # from_pin->to_pin
    edge: str           # the output's edge
    delay: float        # s, input pin to output pin
    slew: float         # s, at the output pin
    wire: float         # s, output pin to the next input pin (or the endpoint)
    sink_slew: float    # s, at the next input pin (or the endpoint)


def net_of(design: check.Design, instance: str, pin: str) -> spef.Net:
    """The SPEF net on an instance's pin; a pin on no net of the SPEF fails naming it."""
    if instance not in design.instances:
        raise PathsError(f"{design.netlist}: no instance {instance}")
    name = design.instances[instance][1].get(pin)
    if name is None or name not in design.spef.nets:
        raise PathsError(f"{design.spef_path}: no net on {instance}/{pin} ({name or 'unconnected'})")
    return design.spef.nets[name]


def node_on(net: spef.Net, instance: str | None, pin: str) -> str:
    """The net's SPEF node of an instance's pin, or of a port when instance is None."""
    node = f"{instance}:{pin}" if instance else pin
    if node not in [net.driver] + list(net.sinks):
        raise PathsError(f"net {net.name}: {node} is not on it")
    return node


def port_wire(net: spef.Net, sink: str, input_slew: float, edge: str, thresholds) -> tuple[float, float]:
    """(delay, slew) at a sink of a net driven by an ideal port: the Elmore delay and the PERI slew."""
    rising = edge == "rise"
    lower, upper = thresholds.slew_points(rising)
    elmore = moments.elmore(net)[sink]
    return elmore, ceff.sink_slew(input_slew, elmore, lower, upper, thresholds.derate, rising=rising)


def path_stages(design: check.Design, library: check.Library, path, input_slew: float) -> list[StageTiming]:
    """Each stage of a timed path (tracepi/paths/timing.py's TimedPath) by trace-pi's own models, the
    first stage's input driven through the launching port's net with input_slew (s)."""
    stages = path.stages
    if not stages:
        raise PathsError(f"path {path.startpoint} to {path.endpoint}: no stage")
    first = stages[0]
    net = net_of(design, first.instance, first.from_pin)
    start, slew = port_wire(net, node_on(net, first.instance, first.from_pin), input_slew, first.from_edge,
                            library.thresholds)
    found = []
    for k, stage in enumerate(stages):
        sense = SENSES[(stage.from_edge, stage.to_edge)]
        net = net_of(design, stage.instance, stage.to_pin)
        case = check.Case(net.name, stage.instance, stage.cell, stage.from_pin, stage.to_pin, sense, ())
        if k + 1 < len(stages):
            sink = node_on(net, stages[k + 1].instance, stages[k + 1].from_pin)
        else:
            sink = node_on(net, None, path.endpoint)
        found.append(stage_timing(design, library, case, stage.to_edge, slew, sink))
        slew = found[-1].sink_slew
    return _with_port_wire(found, start)


def _with_port_wire(found: list[StageTiming], start: float) -> list[StageTiming]:
    """The launching port's wire folded into the first stage's delay."""
    head = found[0]
    return [StageTiming(head.instance, head.cell, head.arc, head.edge, head.delay + start, head.slew, head.wire,
                        head.sink_slew)] + found[1:]


def stage_timing(design: check.Design, library: check.Library, case: check.Case, edge: str, input_slew: float,
                 sink: str) -> StageTiming:
    """One stage: the cell delay at Ceff, the driver pin's slew from the Thevenin driver on the pi, the
    Elmore delay and the PERI slew to the sink."""
    cell = check.library_cell(library, case.cell)
    arc = check.find_arc(cell, case.pin, case.out, case.timing_sense, library)
    thresholds = ceff.Edge.from_thresholds(library.thresholds, edge == "rise")
    delay_table, slew_table = arc.tables[f"cell_{edge}"], arc.tables[f"{edge}_transition"]
    whole = design.net(case.net)
    lumped = check.loaded_net(design, whole, library, edge)
    try:
        slew_ps = check.table.lookup(*slew_table, input_slew / PS, lumped.total_cap / FF)
    except check.table.TableError as exc:
        raise PathsError(f"net {case.net}: slew table at C_total: {exc}") from None
    before = check.loaded_net(design, whole, library, edge, part=1, slew_ps=slew_ps)
    after = check.loaded_net(design, whole, library, edge, part=2, slew_ps=slew_ps)
    pi, pi_after = pi_mod.reduce(before), pi_mod.reduce(after)
    found = ceff.effective_capacitance(pi, delay_table, slew_table, input_slew, thresholds, library.vdd, case.net)
    pin_slew, _ = ceff.driver_pin_slew(found, pi, pi_after, delay_table, slew_table, input_slew, thresholds,
                                       case.net)
    sinks = ceff.sink_timing(found, moments.elmore(before), thresholds, pin_slew, moments.elmore(after))
    if sink not in sinks:
        raise PathsError(f"net {case.net}: no figure at {sink}")
    delay, sink_slew = sinks[sink]
    return StageTiming(case.instance, case.cell, f"{case.pin}->{case.out}", edge, found.delay, pin_slew,
                       delay - found.delay, sink_slew)
