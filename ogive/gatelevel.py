"""A mapped design as Yosys writes it, the logic between its flip-flops and paths through it."""

import re
from dataclasses import dataclass, field

import numpy as np

from .paths import Instance

# the kit flip-flop that synth/gcd.tcl maps every register onto
FLOP = "sg13g2_dfrbpq_1"
FLOP_PINS = {"data": "D", "output": "Q", "clock": "CLK", "reset": "RESET_B"}
CONSTANTS = {"1'b0": 0, "1'b1": 1}


class NetlistError(Exception):
    pass


@dataclass
class Design:
    """Bits are single nets: a bus bit reads `name[3]` and escaped names lose the backslash."""

    name: str
    inputs: list
    outputs: list
    instances: list
    aliases: dict = field(default_factory=dict)

    def net(self, name):
        """The net a name stands for, through `assign` aliases."""
        seen = set()
        while name in self.aliases:
            if name in seen:
                raise NetlistError(f"{self.name}: assign loop through {name}")
            seen.add(name)
            name = self.aliases[name]
        return name

    @property
    def flops(self):
        return [instance for instance in self.instances if instance.cell == FLOP]

    @property
    def gates(self):
        return [instance for instance in self.instances if instance.cell != FLOP]


# tokens of a flattened Yosys netlist
IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
BIT = rf"{IDENTIFIER}(?:\s*\[\d+\])?"
PORT_DECLARATION = re.compile(rf"^\s*(input|output|inout)\s+(?:\[(\d+):(\d+)\]\s+)?({IDENTIFIER})\s*;",
                              re.M)
MODULE = re.compile(rf"module\s+({IDENTIFIER})\s*\(", re.S)
INSTANCE = re.compile(rf"^\s*({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*?)\);", re.M | re.S)
CONNECTION = re.compile(rf"\.({IDENTIFIER})\s*\(\s*({BIT}|1'b[01])?\s*\)")
ASSIGN = re.compile(rf"^\s*assign\s+({BIT})\s*=\s*({BIT}|1'b[01])\s*;", re.M)
KEYWORDS = {"module", "input", "output", "inout", "wire", "reg", "assign", "endmodule"}


def bit_name(text):
    """`\\dpath.a_reg [3]` becomes `dpath.a_reg[3]`."""
    text = text.strip()
    match = re.fullmatch(rf"({IDENTIFIER})\s*(\[\d+\])?", text)
    if not match:
        raise NetlistError(f"{text!r} is not a net bit")
    name, index = match.groups()
    return name.lstrip("\\") + (index or "")


def read_mapped(text, source="netlist"):
    """The one module of a flattened, mapped Yosys netlist."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    modules = MODULE.findall(text)
    if len(modules) != 1:
        raise NetlistError(f"{source}: {len(modules)} modules, expected one flattened module")
    body = text[text.index("module"):]
    if "endmodule" not in body:
        raise NetlistError(f"{source}: module {modules[0]} is not closed")
    body = body[:body.index("endmodule")]

    # ports, bit by bit
    ports = {"input": [], "output": []}
    for direction, high, low, name in PORT_DECLARATION.findall(body):
        if direction == "inout":
            raise NetlistError(f"{source}: inout port {name} is not supported")
        name = name.lstrip("\\")
        if high:
            step = -1 if int(high) >= int(low) else 1
            bits = [f"{name}[{index}]" for index in range(int(high), int(low) + step, step)]
        else:
            bits = [name]
        ports[direction] += bits

    # assigns are aliases of the right-hand net
    aliases = {}
    for left, right in ASSIGN.findall(body):
        left = bit_name(left)
        if left in aliases:
            raise NetlistError(f"{source}: {left} is assigned twice")
        aliases[left] = right if right in CONSTANTS else bit_name(right)
    statements = [line for line in body.split(";") if line.strip().startswith("assign")]
    if len(statements) != len(aliases):
        raise NetlistError(f"{source}: {len(statements) - len(aliases)} assign statements "
                           f"are not a plain bit or constant")

    instances = []
    for cell, name, connections in INSTANCE.findall(body):
        if cell in KEYWORDS:
            continue
        pins = {}
        for pin, net in CONNECTION.findall(connections):
            if not net:
                continue
            pins[pin] = net if net in CONSTANTS else bit_name(net)
        if not pins:
            raise NetlistError(f"{source}: instance {name} of {cell} has no connection")
        leftover = CONNECTION.sub("", connections).replace(",", "").strip()
        if leftover:
            raise NetlistError(f"{source}: instance {name} has unparsed text {leftover[:40]!r}")
        instances.append(Instance(name=name.lstrip("\\"), cell=cell.lstrip("\\"), pins=pins))
    if not instances:
        raise NetlistError(f"{source}: no instances")
    names = [instance.name for instance in instances]
    if len(set(names)) != len(names):
        raise NetlistError(f"{source}: instance names repeat")
    return Design(name=modules[0].lstrip("\\"), inputs=ports["input"], outputs=ports["output"],
                  instances=instances, aliases=aliases)


# combinational logic between the flip-flops

@dataclass
class Gate:
    name: str
    cell: str
    inputs: list
    input_pins: list
    output: str
    output_pin: str
    table: object


@dataclass
class Estimate:
    """One drawn state of a search: its latest capture and the path that reaches it."""

    launch: str
    state: dict
    capture: str
    arrival: float
    path: list

    @property
    def depth(self):
        return len(self.path)


def truth_table(cell):
    """Output of the cell for every input index, the first input as the high bit."""
    table = []
    for index in range(2 ** len(cell.inputs)):
        bits = [(index >> (len(cell.inputs) - 1 - position)) & 1
                for position in range(len(cell.inputs))]
        table.append(cell.value(dict(zip(cell.inputs, bits))))
    return np.array(table, dtype=np.uint8)


class Logic:
    """The gates of a design in topological order, from the sources to the sinks."""

    def __init__(self, design, functions):
        self.design = design
        self.functions = functions
        drivers = {}

        def drive(net, driver):
            if net in CONSTANTS:
                raise NetlistError(f"{design.name}: {driver} drives the constant {net}")
            if net in drivers:
                raise NetlistError(f"{design.name}: net {net} has two drivers, "
                                   f"{drivers[net]} and {driver}")
            drivers[net] = driver

        # clocks, sources and sinks
        self.clocks, flop_outputs, flop_inputs = [], [], []
        for flop in design.flops:
            for role in ("clock", "data"):
                if FLOP_PINS[role] not in flop.pins:
                    raise NetlistError(f"{design.name}: flip-flop {flop.name} leaves "
                                       f"{FLOP_PINS[role]} unconnected")
            clock = design.net(flop.pins[FLOP_PINS["clock"]])
            if clock not in self.clocks:
                self.clocks.append(clock)
            flop_inputs.append(design.net(flop.pins[FLOP_PINS["data"]]))
            if FLOP_PINS["output"] in flop.pins:
                flop_outputs.append((flop, design.net(flop.pins[FLOP_PINS["output"]])))
        self.sources = []
        for net in design.inputs:
            drive(net, f"input {net}")
            if net not in self.clocks:
                self.sources.append(net)
        for flop, net in flop_outputs:
            drive(net, f"flip-flop {flop.name}")
            self.sources.append(net)
        self.sinks = []
        for net in flop_inputs + [design.net(name) for name in design.outputs]:
            if net not in CONSTANTS and net not in self.sinks:
                self.sinks.append(net)

        # gates against their cell functions
        gates = []
        for instance in design.gates:
            cell = functions.get(instance.cell)
            if cell is None:
                raise NetlistError(f"{design.name}: instance {instance.name} is a "
                                   f"{instance.cell}, which has no function")
            unknown = set(instance.pins) - set(cell.inputs) - {cell.output}
            if unknown:
                raise NetlistError(f"{design.name}: instance {instance.name} has no pin "
                                   f"{sorted(unknown)[0]} on {cell.name}")
            for pin in cell.inputs + [cell.output]:
                if pin not in instance.pins:
                    raise NetlistError(f"{design.name}: instance {instance.name} leaves "
                                       f"{pin} unconnected")
            gate = Gate(name=instance.name, cell=instance.cell,
                        inputs=[design.net(instance.pins[pin]) for pin in cell.inputs],
                        input_pins=list(cell.inputs), output=design.net(instance.pins[cell.output]),
                        output_pin=cell.output, table=truth_table(cell))
            drive(gate.output, f"instance {gate.name}")
            gates.append(gate)
        self.driver = {gate.output: gate for gate in gates}

        # every read net is driven
        for gate in gates:
            for net in gate.inputs:
                if net in self.clocks:
                    raise NetlistError(f"{design.name}: instance {gate.name} reads the "
                                       f"clock {net}")
                if net in drivers or net in CONSTANTS:
                    continue
                raise NetlistError(f"{design.name}: net {net} into {gate.name} has no driver")
        for net in self.sinks:
            if net not in drivers:
                raise NetlistError(f"{design.name}: net {net} to a flip-flop or output "
                                   f"has no driver")

        self.gates = self._ordered(gates)

    def _ordered(self, gates):
        waiting = {gate.name: sum(net in self.driver for net in gate.inputs) for gate in gates}
        readers = {}
        for gate in gates:
            for net in gate.inputs:
                readers.setdefault(net, []).append(gate)
        ready = [gate for gate in gates if not waiting[gate.name]]
        order = []
        while ready:
            gate = ready.pop()
            order.append(gate)
            for reader in readers.get(gate.output, []):
                waiting[reader.name] -= 1
                if not waiting[reader.name]:
                    ready.append(reader)
        if len(order) == len(gates):
            return order

        # name one loop: every gate left waits on another gate left
        left = {gate.name for gate in gates} - {gate.name for gate in order}
        gate = next(gate for gate in gates if gate.name in left)
        seen = []
        while gate.name not in seen:
            seen.append(gate.name)
            gate = next(self.driver[net] for net in gate.inputs
                        if net in self.driver and self.driver[net].name in left)
        loop = seen[seen.index(gate.name):]
        raise NetlistError(f"{self.design.name}: combinational loop through instances "
                           f"{' '.join(loop)}")

    def source(self, name):
        net = self.design.net(name)
        if net not in self.sources:
            raise NetlistError(f"{self.design.name}: {name} is not a source (an input other "
                               f"than the clock, or a flip-flop output)")
        return net

    def columns(self, sources):
        """Every net for arrays of source values, one column per state."""
        missing = [net for net in self.sources if net not in sources]
        if missing:
            raise NetlistError(f"{self.design.name}: no value for source {missing[0]} "
                               f"({len(missing)} sources missing)")
        unknown = set(sources) - set(self.sources)
        if unknown:
            raise NetlistError(f"{self.design.name}: {sorted(unknown)[0]} is not a source")
        width = len(next(iter(sources.values()), []))
        values = {name: np.full(width, level, dtype=np.uint8)
                  for name, level in CONSTANTS.items()}
        for net, column in sources.items():
            column = np.asarray(column, dtype=np.uint8)
            if column.shape != (width,) or (column > 1).any():
                raise NetlistError(f"{self.design.name}: source {net} is not {width} bits")
            values[net] = column
        for gate in self.gates:
            index = np.zeros(width, dtype=np.uint8)
            for net in gate.inputs:
                index = (index << 1) | values[net]
            values[gate.output] = gate.table[index]
        for name in CONSTANTS:
            del values[name]
        return values

    def evaluate(self, sources):
        columns = self.columns({net: [value] for net, value in sources.items()})
        return {net: int(column[0]) for net, column in columns.items()}


def state_text(state, launch):
    rest = " ".join(f"{net}={value}" for net, value in state.items() if net != launch)
    return f"{launch}={state[launch]} flipping, {rest}"


def toggles(logic, state, launch):
    """Nets that change when the launch flips, each with its edge."""
    launch = logic.source(launch)
    before = logic.evaluate(state)
    after = logic.evaluate({**state, launch: 1 - state[launch]})
    return {net: "rise" if after[net] else "fall" for net in before if before[net] != after[net]}


# state search

def search(logic, launch, count, seed, delays):
    """Random states ranked by the estimated arrival at their latest capture."""
    launch = logic.source(launch)
    missing = sorted({gate.cell for gate in logic.gates} - set(delays))
    if missing:
        raise NetlistError(f"no delay estimate for {missing[0]}")

    # The launch's own start is drawn with the rest: it sets the edge and leaves the
    # toggling nets as they are.
    rng = np.random.default_rng(seed)
    draws = rng.integers(0, 2, size=(count, len(logic.sources)), dtype=np.uint8)
    sources = {net: draws[:, position] for position, net in enumerate(logic.sources)}
    before = logic.columns(sources)
    after = logic.columns({**sources, launch: 1 - sources[launch]})

    # arrivals, -inf where a net holds
    arrivals = {launch: np.zeros(count)}
    deciding = {}
    for gate in logic.gates:
        toggled = before[gate.output] != after[gate.output]
        if not toggled.any():
            continue
        latest = np.full(count, -np.inf)
        choice = np.full(count, -1)
        for position, net in enumerate(gate.inputs):
            if net not in arrivals:
                continue
            later = arrivals[net] > latest
            latest = np.where(later, arrivals[net], latest)
            choice = np.where(later, position, choice)
        arrivals[gate.output] = np.where(toggled, latest + delays[gate.cell], -np.inf)
        deciding[gate.output] = choice.tolist()

    # latest capture of each state
    captures = [net for net in logic.sinks if net in arrivals]
    if not captures:
        return []
    table = np.array([arrivals[net] for net in captures])
    order = np.argsort(-table.max(axis=0), kind="stable").tolist()
    best = table.argmax(axis=0).tolist()
    latest = table.max(axis=0).tolist()

    ranked = []
    for k in order:
        if latest[k] == -np.inf:
            break
        capture = captures[best[k]]
        path = []
        net = capture
        while net != launch:
            gate = logic.driver[net]
            position = deciding[net][k]
            path.append((gate.name, gate.input_pins[position], net))
            net = gate.inputs[position]
        state = dict(zip(logic.sources, draws[k].tolist()))
        ranked.append(Estimate(launch=launch, state=state, capture=capture,
                               arrival=latest[k], path=path[::-1]))
    return ranked


def longest_paths(logic, launches, count, seed, delays, keep):
    """The longest distinct estimated paths over every launch, one state each."""
    found = {}
    for launch in launches:
        for estimate in search(logic, launch, count, seed, delays):
            key = (estimate.launch, estimate.capture, tuple(estimate.path))
            if key not in found:
                found[key] = estimate
    ranked = sorted(found.values(), key=lambda estimate: -estimate.arrival)
    return ranked[:keep]


# paths from simulation

def read_back(logic, state, launch, crossings, endpoint):
    """The simulated path to the endpoint, as (instance, input pin, output net) from the launch.

    At each gate we follow the toggling input whose final crossing is the latest one
    not after the output's: when both inputs of a NAND rise, the later one decides, and
    when both fall, the earlier one does, since the later crossing comes after the output.
    """
    launch = logic.source(launch)
    endpoint = logic.design.net(endpoint)
    changed = toggles(logic, state, launch)
    if endpoint not in changed:
        raise NetlistError(f"endpoint {endpoint} does not toggle in state "
                           f"{state_text(state, launch)}")
    if endpoint not in crossings:
        raise NetlistError(f"endpoint {endpoint} never switches in the simulation of state "
                           f"{state_text(state, launch)}")

    path = []
    net = endpoint
    while net != launch:
        gate = logic.driver[net]
        candidates = [(crossings[inner], position) for position, inner in enumerate(gate.inputs)
                      if inner in changed and inner in crossings
                      and crossings[inner] <= crossings[net]]
        if not candidates:
            raise NetlistError(f"net {net} of {gate.name} switches with no input switching "
                               f"before it, in state {state_text(state, launch)}")
        _, position = max(candidates, key=lambda candidate: (candidate[0], -candidate[1]))
        path.append((gate.name, gate.input_pins[position], net))
        net = gate.inputs[position]
    return path[::-1]


def sta_name(name):
    """OpenSTA's name of an instance: brackets, dividers and backslashes escaped.

    OpenSTA 3.1.0 also finds `u.g[0]/A` unescaped and prints pins that way in its reports,
    but the escaped form is the one it stores, and it never reads a divider in the name
    as hierarchy. Tcl needs each name in braces.
    """
    return re.sub(r"([\[\]/\\])", r"\\\1", name)


def path_pins(design, path):
    """OpenSTA's pin names along a path, an input and the output of each gate, one
    `-through` each."""
    instances = {instance.name: instance for instance in design.instances}
    pins = []
    for name, pin, net in path:
        instance = instances.get(name)
        if instance is None or pin not in instance.pins:
            raise NetlistError(f"{design.name}: no pin {pin} on instance {name}")
        outputs = [other for other, connected in instance.pins.items()
                   if other != pin and connected not in CONSTANTS and design.net(connected) == net]
        if len(outputs) != 1:
            raise NetlistError(f"{design.name}: instance {name} has no single pin on {net}")
        pins += [f"{sta_name(name)}/{pin}", f"{sta_name(name)}/{outputs[0]}"]
    return pins
