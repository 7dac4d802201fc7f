"""A mapped design at transistor level: one launch edge through all of its gates at once."""

import math
import re
from dataclasses import dataclass
from types import SimpleNamespace

from . import waveform as wave
from .cells import FunctionError, load_cell
from .characterize import (DRIVE_OHMS, FALLBACK_METHOD, OPTIONS, SELF_FARADS,
                           SETTLE_TAUS, SETTLED_SHARE, slew_thresholds)
from .gatelevel import CONSTANTS, FLOP, FLOP_PINS, Instance, NetlistError
from .kit import KitError
from .paths import EDGES, _instant, _number, instance_lines, slew_text, spice_node
from .spice import START, Job, render

RESERVED_NODES = {"vdd", "0", "gnd"}
DESIGN_STEP = 5e-12
MEASURES = ("start", "delay", "slew", "end")


class DesignError(Exception):
    pass


@dataclass
class Circuit:
    """The design as the deck builds it, every net a node of its own."""

    name: str
    gates: list
    flops: list
    cells: dict
    ports: dict
    sources: list
    drivers: dict
    loads: dict
    nodes: dict
    captured: dict
    order: list


def node_name(net):
    """A SPICE node for a net: `dpath.a_reg[3]` becomes `dpath_a_reg_3`."""
    node = spice_node(net)
    if net in CONSTANTS:
        return node
    return re.sub(r"\W", "_", re.sub(r"\[(\d+)\]", r"_\1", node))


def pin_capacitance(kit, corner, cell):
    """Input pin capacitance in farads from the kit's Liberty, for the window and step."""
    group = kit.liberty_cell(corner.name, cell)
    found = {}
    for pin in group.get_groups("pin"):
        value = pin.get("capacitance")
        if str(pin.get("direction")).strip('"') == "input" and value is not None:
            found[str(pin.args[0]).strip('"')] = float(value) * corner.header.cap_unit
    return found


def circuit(kit, corner, design):
    name = design.name
    try:
        resolve = {}
        for instance in design.instances:
            for net in instance.pins.values():
                if net not in CONSTANTS:
                    resolve[net] = design.net(net)
        for net in design.inputs:
            resolve[net] = design.net(net)
    except NetlistError as error:
        raise DesignError(str(error)) from error

    # cells and pins
    cells, ports, capacitance = {}, {}, {}
    for cell in sorted({instance.cell for instance in design.instances}):
        try:
            ports[cell] = kit.subcircuit_ports(cell)
            capacitance[cell] = pin_capacitance(kit, corner, cell)
            if cell != FLOP:
                cells[cell] = load_cell(kit, corner.name, cell)
        except (KitError, FunctionError) as error:
            raise DesignError(f"{name}: unknown cell {cell}: {error}") from error
    gates, flops = [], []
    for instance in design.instances:
        pins = {pin: net if net in CONSTANTS else resolve[net]
                for pin, net in instance.pins.items()}
        if instance.cell == FLOP:
            signals = [FLOP_PINS[role] for role in ("data", "output", "clock")]
            allowed = set(FLOP_PINS.values())
        else:
            cell = cells[instance.cell]
            signals = cell.inputs + [cell.output]
            allowed = set(signals)
        unknown = sorted(set(pins) - allowed)
        if unknown:
            raise DesignError(f"{name}: {instance.name} ({instance.cell}) has no pin "
                              f"{', '.join(unknown)}")
        open_pins = [pin for pin in signals if pin not in pins]
        if open_pins:
            raise DesignError(f"{name}: {instance.name} ({instance.cell}) leaves "
                              f"{', '.join(open_pins)} unconnected")
        (flops if instance.cell == FLOP else gates).append(
            Instance(instance.name, instance.cell, pins))

    # sources and drivers
    clocks = {flop.pins[FLOP_PINS["clock"]] for flop in flops}
    sources = [resolve[net] for net in design.inputs if resolve[net] not in clocks]
    sources += [flop.pins[FLOP_PINS["output"]] for flop in flops]
    drivers = {}
    for net in sources:
        if net in CONSTANTS or net in drivers:
            raise DesignError(f"{name}: source {net} is a constant or has two drivers")
        drivers[net] = None
    for gate in gates:
        net = gate.pins[cells[gate.cell].output]
        if net in CONSTANTS or net in drivers:
            raise DesignError(f"{name}: {gate.name} drives {net}, which has a driver")
        drivers[net] = gate

    # readers and their load
    loads = dict.fromkeys(drivers, 0.0)
    reads = [(gate, pin) for gate in gates for pin in cells[gate.cell].inputs]
    reads += [(flop, FLOP_PINS["data"]) for flop in flops]
    for instance, pin in reads:
        net = instance.pins[pin]
        if net in CONSTANTS:
            continue
        if net not in drivers:
            raise DesignError(f"{name}: {instance.name}.{pin} reads {net}, which nothing drives")
        loads[net] += capacitance[instance.cell][pin]

    # gate order
    order, known, waiting = [], set(sources), list(gates)
    while waiting:
        ready = [gate for gate in waiting
                 if all(gate.pins[pin] in known or gate.pins[pin] in CONSTANTS
                        for pin in cells[gate.cell].inputs)]
        if not ready:
            raise DesignError(f"{name}: the gates loop through {waiting[0].name}")
        for gate in ready:
            known.add(gate.pins[cells[gate.cell].output])
        order += ready
        waiting = [gate for gate in waiting if gate not in ready]

    # nodes
    nodes = {net: node_name(net) for net in drivers}
    captured = {flop.name: "q" + node_name(flop.name) for flop in flops}
    taken = {}
    for net, node in list(nodes.items()) + list(captured.items()):
        if node in RESERVED_NODES:
            raise DesignError(f"{name}: net {net} takes the SPICE node name {node}")
        if node in taken:
            raise DesignError(f"{name}: {taken[node]} and {net} both become node {node}")
        taken[node] = net
    instances = [instance.name for instance in gates + flops]
    if len({node_name(instance) for instance in instances}) != len(instances):
        raise DesignError(f"{name}: instance names repeat once made SPICE names")
    return Circuit(name, gates, flops, cells, ports, sources, drivers, loads, nodes, captured,
                   order)


def stage_time(built, net):
    return DRIVE_OHMS * (built.loads[net] + SELF_FARADS)


def cone(built, launch):
    """Upper bound of the arrival of every net the launch can reach, from the launch."""
    bound = {launch: 0.0}
    for gate in built.order:
        cell = built.cells[gate.cell]
        reached = [bound[gate.pins[pin]] for pin in cell.inputs if gate.pins[pin] in bound]
        if reached:
            net = gate.pins[cell.output]
            bound[net] = max(reached) + stage_time(built, net)
    return bound


def checked(design, built, state, launch, edge, nets):
    """{measured net: (net of the circuit, final edge)}, after checking the state and launch."""
    name = built.name
    missing = [net for net in built.sources if net not in state]
    if missing:
        raise DesignError(f"{name}: the state has no level for source {missing[0]}")
    extra = sorted(set(state) - set(built.sources))
    if extra:
        raise DesignError(f"{name}: the state sets {extra[0]}, which is not a source")
    bad = [net for net, level in state.items() if level not in (0, 1)]
    if bad:
        raise DesignError(f"{name}: the state sets {bad[0]} to {state[bad[0]]!r}, not 0 or 1")
    if launch not in built.sources:
        raise DesignError(f"{name}: the launch {launch} is not a source")
    if edge not in EDGES:
        raise DesignError(f"{name}: launch edge {edge!r} is not rise or fall")
    if state[launch] != (0 if edge == "rise" else 1):
        raise DesignError(f"{name}: {launch} cannot {edge} from its state {state[launch]}")
    if not nets:
        raise DesignError(f"{name}: no nets to measure")

    found = {}
    for net, net_edge in nets.items():
        if net_edge not in EDGES:
            raise DesignError(f"{name}: {net} has the edge {net_edge!r}, not rise or fall")
        try:
            resolved = design.net(net)
        except NetlistError as error:
            raise DesignError(str(error)) from error
        if built.drivers.get(resolved) is None:
            raise DesignError(f"{name}: {net} is no gate output of the design")
        found[net] = (resolved, net_edge)
    return found


def deck_for(kit, corner, design, state, launch, edge, slew, shape, nets, window=1.0,
             options=OPTIONS, extra=None):
    """One transient of the whole design: launch makes one edge, every other source holds.

    state holds the level of every source, launch included; nets maps each measured net to
    its final edge; extra adds a capacitor in farads to a gate output. Returns the deck and
    its expected measurements.
    """
    built = circuit(kit, corner, design)
    capacitors = []
    for net, farads in sorted((extra or {}).items()):
        if built.drivers.get(net) is None or not farads > 0:
            raise DesignError(f"{built.name}: extra load {farads!r} on {net}, which is no "
                              "gate output or no capacitance")
        built.loads[net] += farads
        capacitors.append((built.nodes[net], _number(farads)))
    nets = checked(design, built, state, launch, edge, nets)
    header = corner.header
    vdd = corner.vdd
    lower_rise, upper_rise, lower_fall, upper_fall = slew_thresholds(header)
    if header.threshold("input_threshold_pct_rise") != header.threshold("input_threshold_pct_fall"):
        raise DesignError("input thresholds differ between rise and fall")

    bound = cone(built, launch)
    unreached = [net for net, (resolved, _) in nets.items() if resolved not in bound]
    if unreached:
        raise DesignError(f"{built.name}: {unreached[0]} does not depend on {launch}")

    # The whole design is some 4,000 devices, so the step is left to ngspice's error control
    # below a print step of DESIGN_STEP. At 0.1 ps the first gcd transient had reached 0.8 ns
    # after 17 minutes; at 5 ps it took 142 s, and every one of its 72 delays lay within
    # 0.38 ps of a 1 ps run (493 s).
    step = DESIGN_STEP

    # Each net arrives within one DRIVE_OHMS time constant a gate into that gate's real load,
    # summed over its longest gate path from the launch, and then settles in SETTLE_TAUS
    # time constants of its own. The window holds the slowest measured net.
    full = wave.duration(shape, slew, lower_rise, upper_rise)
    settle = full + window * max(bound[net] + (SETTLE_TAUS - 1) * stage_time(built, net)
                                 for net, _ in nets.values())
    start = 0.2 * full + 10e-12
    stop = start + 1.02 * settle

    # launch edge
    rising = edge == "rise"
    lower, upper = (lower_rise, upper_rise) if rising else (lower_fall, upper_fall)
    start_level = 0.0 if rising else vdd
    pairs = [(0.0, start_level)] + wave.edge(shape, start, slew, vdd, rising, lower, upper)
    times = [_instant(time) for time, _ in pairs]
    if any(float(b) <= float(a) for a, b in zip(times, times[1:])):
        raise DesignError(f"{built.name}: launch edge times do not rise at slew {slew}")

    # instances on nodes
    gates = [Instance(node_name(gate.name), gate.cell,
                      {pin: net if net in CONSTANTS else built.nodes[net]
                       for pin, net in gate.pins.items()})
             for gate in built.gates]
    captures = [Instance(node_name(flop.name), FLOP, {
                    FLOP_PINS["output"]: built.captured[flop.name],
                    FLOP_PINS["clock"]: "1'b0",
                    FLOP_PINS["data"]: (flop.pins[FLOP_PINS["data"]]
                                        if flop.pins[FLOP_PINS["data"]] in CONSTANTS
                                        else built.nodes[flop.pins[FLOP_PINS["data"]]]),
                    FLOP_PINS["reset"]: "1'b1"})
                for flop in built.flops]

    # measurements
    nodes, expected = [], {}
    names = set(built.nodes.values()) | set(built.captured.values())
    for net, (resolved, net_edge) in nets.items():
        node = built.nodes[resolved]
        out_rising = net_edge == "rise"
        out_lower, out_upper = ((lower_rise, upper_rise) if out_rising
                                else (lower_fall, upper_fall))
        nodes.append({
            "name": node,
            "dir": net_edge,
            "mid": _number(vdd * header.threshold(f"output_threshold_pct_{net_edge}")),
            "slew_from": _number(vdd * (out_lower if out_rising else out_upper)),
            "slew_to": _number(vdd * (out_upper if out_rising else out_lower)),
        })
        for kind in MEASURES:
            if f"{kind}_{node}" in names or f"{kind}_{node}" in expected:
                raise DesignError(f"{built.name}: measurement {kind}_{node} of {net} takes "
                                  "the name of a node or another measurement")
        expected[f"start_{node}"] = (0.0 if out_rising else vdd, SETTLED_SHARE * vdd, START)
        expected[f"delay_{node}"] = None
        expected[f"slew_{node}"] = None
        expected[f"end_{node}"] = (vdd if out_rising else 0.0, SETTLED_SHARE * vdd)

    launch_node = built.nodes[launch]
    held = [(built.nodes[net], _number(vdd * state[net])) for net in built.sources
            if net != launch]
    deck = render("design.sp", design=built.name, corner=corner.name, launch=launch,
                  edge=edge, slew=f"{slew_text(slew)} ps", section=corner.section,
                  temp=_number(corner.temp), options=options, vdd=_number(vdd),
                  start_level=_number(start_level), launch_node=launch_node,
                  pwl=" ".join(f"{time} {_number(level)}"
                               for time, (_, level) in zip(times, pairs)),
                  held=held, gates=_lines(built, gates), captures=_lines(built, captures),
                  capacitors=capacitors,
                  nodes=nodes, step=_number(step), stop=_instant(stop),
                  start=_instant(start), end=_instant(start + settle),
                  input_mid=_number(vdd * header.threshold("input_threshold_pct_rise")))
    return deck, expected


def _lines(built, instances):
    return instance_lines(SimpleNamespace(netlist=SimpleNamespace(instances=instances),
                                          ports=built.ports))


def jobs_for(kit, corner, design, state, launch, edge, slews, shape, nets, extra=None):
    """A job per input slew of the launch edge."""
    jobs = []
    for slew in slews:
        arguments = (kit, corner, design, state, launch, edge, slew, shape, nets)
        deck, expected = deck_for(*arguments, extra=extra)
        longer, _ = deck_for(*arguments, window=4.0, extra=extra)
        fallback, _ = deck_for(*arguments, window=4.0, extra=extra,
                               options=f"{OPTIONS} method={FALLBACK_METHOD}")
        jobs.append(Job(name=f"{design.name} {launch} {edge} slew {slew_text(slew)} ps "
                             f"{corner.name}",
                        deck=deck, expected=expected, longer=longer, fallback=fallback,
                        tags={"launch": launch, "edge": edge, "slew": slew,
                              "nodes": {net: node_name(design.net(net)) for net in nets}}))
    return jobs


def arrivals(job, values):
    """{net: (delay, slew)} in seconds, the delay from the launch's 50% crossing."""
    found = {}
    for net, node in job.tags["nodes"].items():
        delay, slew = values[f"delay_{node}"], values[f"slew_{node}"]
        if not (math.isfinite(delay) and math.isfinite(slew) and slew > 0):
            raise DesignError(f"{job.name}: {net} has delay {delay} and slew {slew}")
        found[net] = (delay, slew)
    return found
