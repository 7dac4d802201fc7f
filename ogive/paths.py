"""Timed paths through chains of cells, OpenSTA against ngspice."""

import math
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from . import grid
from .liberty import read_table
from . import waveform as wave
from .cells import FunctionError, load_cell, parse_function
from .characterize import (DRIVE_OHMS, FALLBACK_METHOD, FAST_OHMS, OPTIONS, SELF_FARADS,
                           SETTLE_TAUS, SETTLED_SHARE, STEPS_PER_EDGE, slew_thresholds)
from .kit import UNIT_SCALE, KitError, read_header
from .spice import START, Job, render

LIMIT_PERCENT = 10.0
HAND_LIMIT_PERCENT = 1.0

SCRIPT = Path(__file__).parent.parent / "sta" / "paths.tcl"

CONSTANTS = {"1'b0": 0, "1'b1": 1}
SUPPLY_NODES = {"VDD": "vdd", "VSS": "0"}
RESERVED_NODES = {"vdd", "0", "gnd"}
KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "reg", "assign",
            "supply0", "supply1", "parameter", "always", "initial"}
EDGES = ("rise", "fall")


class PathError(Exception):
    pass


# structural Verilog

NAME = r"[A-Za-z_][A-Za-z0-9_]*"
MODULE = re.compile(rf"module\s+({NAME})\s*\(\s*({NAME}(?:\s*,\s*{NAME})*)\s*\)", re.S)
DECLARATION = re.compile(rf"(input|output|wire)\s+({NAME}(?:\s*,\s*{NAME})*)", re.S)
INSTANCE = re.compile(rf"({NAME})\s+({NAME})\s*\((.*)\)", re.S)
CONNECTION = re.compile(rf"\.\s*({NAME})\s*\(\s*({NAME}|1'b[01])?\s*\)")


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict


@dataclass
class Netlist:
    name: str
    inputs: list
    outputs: list
    wires: list
    instances: list


def read_verilog(text, source="netlist"):
    """One module of cell instances with named connections, wires and constants."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    pieces = text.split(";")
    if pieces[-1].strip() != "endmodule":
        raise PathError(f"{source}: the module does not close with endmodule alone "
                        f"(found {pieces[-1].strip()[:60]!r})")

    netlist, declared = None, {}
    for piece in pieces[:-1]:
        statement = " ".join(piece.split())
        if not statement:
            continue
        if netlist is None:
            match = MODULE.fullmatch(statement)
            if not match:
                raise PathError(f"{source}: unparsed line {statement!r}, expected the module")
            ports = [name.strip() for name in match.group(2).split(",")]
            netlist = Netlist(match.group(1), [], [], [], [])
            continue
        match = DECLARATION.fullmatch(statement)
        if match:
            kind = match.group(1)
            for name in (name.strip() for name in match.group(2).split(",")):
                if name in declared:
                    raise PathError(f"{source}: {name} is declared twice")
                declared[name] = kind
                {"input": netlist.inputs, "output": netlist.outputs,
                 "wire": netlist.wires}[kind].append(name)
            continue
        match = INSTANCE.fullmatch(statement)
        if match and match.group(1) not in KEYWORDS:
            netlist.instances.append(Instance(match.group(2), match.group(1),
                                              _connections(match.group(3), statement, source)))
            continue
        raise PathError(f"{source}: unparsed line {statement!r}")

    if netlist is None:
        raise PathError(f"{source}: no module")
    if sorted(ports) != sorted(netlist.inputs + netlist.outputs):
        raise PathError(f"{source}: module ports {ports} differ from the declared inputs "
                        f"{netlist.inputs} and outputs {netlist.outputs}")
    names = [instance.name for instance in netlist.instances]
    if len({name.lower() for name in names}) != len(names):
        raise PathError(f"{source}: instance names repeat, ignoring case, in {names}")
    for instance in netlist.instances:
        for pin, net in instance.pins.items():
            if net not in CONSTANTS and net not in declared:
                raise PathError(f"{source}: {instance.name}.{pin} connects {net}, "
                                "which is not declared")
    nets = list(declared)
    if len({net.lower() for net in nets}) != len(nets):
        raise PathError(f"{source}: net names repeat, ignoring case, in {nets}")
    reserved = [net for net in nets if net.lower() in RESERVED_NODES]
    if reserved:
        raise PathError(f"{source}: net {reserved[0]} takes a SPICE supply node name")
    return netlist


def _connections(body, statement, source):
    pins = {}
    for part in body.split(","):
        match = CONNECTION.fullmatch(part.strip())
        if not match:
            raise PathError(f"{source}: unparsed connection {part.strip()!r} in {statement!r}")
        pin, net = match.groups()
        if net is None:
            raise PathError(f"{source}: pin {pin} is unconnected in {statement!r}")
        if pin in pins:
            raise PathError(f"{source}: pin {pin} is connected twice in {statement!r}")
        pins[pin] = net
    return pins


# chains

@dataclass
class Stage:
    instance: str
    cell: str
    pin: str
    output: str
    net_in: str
    net_out: str
    side: dict
    loads: list

    @property
    def label(self):
        return f"{self.cell.removeprefix('sg13g2_')} {self.pin}"


@dataclass
class Chain:
    name: str
    source: str
    netlist: Netlist
    cells: dict
    ports: dict
    stages: list
    levels: dict
    input: str
    timed: str
    net_loads: dict = field(default_factory=dict)

    def edge(self, net, input_edge):
        """Edge of a net for an input edge."""
        low, high = self.levels[net]
        return "rise" if (high > low) == (input_edge == "rise") else "fall"

    @property
    def description(self):
        return ", ".join(stage.label for stage in self.stages)


LOAD_KEYS = {"output_load", "unread_load"}


def read_loads(path):
    """Output and unread-net loads in farads from a chain's TOML, given there in fF."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PathError(f"{path}: {error}") from error
    unknown = sorted(set(data) - LOAD_KEYS)
    if unknown:
        raise PathError(f"{path}: unknown key {unknown[0]}")
    loads = {}
    for key in sorted(LOAD_KEYS):
        value = data.get(key, 0.0)
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value < 0:
            raise PathError(f"{path}: {key} = {value!r} is not a load in fF")
        loads[key] = value * 1e-15
    return loads


def load_chain(kit, corner, path):
    path = Path(path)
    if not path.is_file():
        raise PathError(f"{path} is missing")
    loads = path.with_suffix(".toml")
    return chain_from_text(kit, corner, path.read_text(), str(path),
                           read_loads(loads) if loads.is_file() else None)


def chain_from_text(kit, corner, text, source="netlist", loads=None):
    """A path from the one input port to the one output port, with its side loads.

    Every net of the path may drive pins off the path too. The stages' side inputs are tied,
    and loads gives set_load at the timed node and on every net that drives no pin.
    """
    loads = loads or {"output_load": 0.0, "unread_load": 0.0}
    netlist = read_verilog(text, source)
    if len(netlist.inputs) != 1 or len(netlist.outputs) != 1:
        raise PathError(f"{source}: a chain has one input and one output port, the timed "
                        f"node, not {netlist.inputs} and {netlist.outputs}")

    # cells and pins
    cells, ports = {}, {}
    for instance in netlist.instances:
        if instance.cell not in cells:
            try:
                ports[instance.cell] = kit.subcircuit_ports(instance.cell)
                cells[instance.cell] = load_cell(kit, corner.name, instance.cell)
            except KitError as error:
                raise PathError(f"{source}: unknown cell {instance.cell} of "
                                f"{instance.name}: {error}") from error
        cell = cells[instance.cell]
        signals = cell.inputs + [cell.output]
        unknown = sorted(set(instance.pins) - set(signals))
        if unknown:
            raise PathError(f"{source}: {instance.name} ({instance.cell}) has no pin "
                            f"{', '.join(unknown)}")
        open_pins = [pin for pin in signals if pin not in instance.pins]
        if open_pins:
            raise PathError(f"{source}: {instance.name} ({instance.cell}) leaves "
                            f"{', '.join(open_pins)} unconnected")

    # drivers
    drivers = {netlist.inputs[0]: None}
    for instance in netlist.instances:
        net = instance.pins[cells[instance.cell].output]
        if net in CONSTANTS or net in drivers:
            raise PathError(f"{source}: {instance.name} drives {net}, which has a driver")
        drivers[net] = instance
    undriven = [net for net in netlist.outputs + netlist.wires if net not in drivers]
    if undriven:
        raise PathError(f"{source}: {', '.join(undriven)} has no driver")

    # logic levels for a low and a high input
    levels = []
    for input_level in (0, 1):
        known = {**CONSTANTS, netlist.inputs[0]: input_level}
        for _ in netlist.instances:
            for instance in netlist.instances:
                cell = cells[instance.cell]
                values = [known.get(instance.pins[pin]) for pin in cell.inputs]
                if None not in values:
                    known[instance.pins[cell.output]] = cell.value(dict(zip(cell.inputs,
                                                                            values)))
        missing = [net for net in drivers if net not in known]
        if missing:
            raise PathError(f"{source}: {missing[0]} has no logic level; the netlist has a loop")
        levels.append(known)
    levels = {net: (levels[0][net], levels[1][net]) for net in drivers}

    # nets from which the timed node is reached
    timed = netlist.outputs[0]
    readers = {}
    for instance in netlist.instances:
        for pin in cells[instance.cell].inputs:
            readers.setdefault(instance.pins[pin], []).append((instance, pin))
    reaching = {timed}
    for _ in netlist.instances:
        for instance in netlist.instances:
            cell = cells[instance.cell]
            if instance.pins[cell.output] in reaching:
                reaching.update(instance.pins[pin] for pin in cell.inputs)

    # the path
    stages, net, seen = [], netlist.inputs[0], set()
    if net not in reaching:
        raise PathError(f"{source}: the timed node {timed} is not reached from {net}")
    while net != timed:
        onward = [(instance, pin) for instance, pin in readers.get(net, [])
                  if instance.pins[cells[instance.cell].output] in reaching]
        if len(onward) != 1:
            raise PathError(f"{source}: {net} drives {len(onward)} pins towards the timed "
                            f"node {timed}; a chain has one path")
        instance, pin = onward[0]
        if instance.name in seen:
            raise PathError(f"{source}: the path loops at {instance.name}")
        seen.add(instance.name)
        cell = cells[instance.cell]
        side = {}
        for name in cell.inputs:
            if name == pin:
                continue
            if instance.pins[name] not in CONSTANTS:
                raise PathError(f"{source}: side input {instance.name}.{name} is not tied "
                                "to 1'b0 or 1'b1")
            side[name] = CONSTANTS[instance.pins[name]]
        net_out = instance.pins[cell.output]
        stages.append(Stage(instance.name, instance.cell, pin, cell.output, net, net_out,
                            side, []))
        net = net_out
    if not stages:
        raise PathError(f"{source}: the timed node {timed} is the input itself")
    for stage in stages:
        stage.loads = [(instance.name, instance.cell, pin) for instance in netlist.instances
                       for pin in cells[instance.cell].inputs
                       if instance.pins[pin] == stage.net_out]
        if not stage.loads and not (stage.net_out == timed and loads["output_load"] > 0):
            raise PathError(f"{source}: {stage.net_out} drives no pin and has no load")
        low, high = levels[stage.net_out]
        if low == high:
            raise PathError(f"{source}: the side inputs of {stage.instance} do not sensitise "
                            f"{stage.pin}")

    # set_load at the timed node and at every net that drives no pin
    net_loads = {}
    for net in drivers:
        if net == timed:
            net_loads[net] = loads["output_load"]
        elif net not in readers:
            net_loads[net] = loads["unread_load"]
    net_loads = {net: value for net, value in net_loads.items() if value > 0}
    return Chain(netlist.name, source, netlist, cells, ports, stages, levels,
                 netlist.inputs[0], timed, net_loads)


# our Liberty

@dataclass
class Arc:
    when: str
    sense: str
    delay: tuple
    transition: tuple


@dataclass
class LibraryCell:
    name: str
    path: str
    capacitance: dict
    arcs: dict = field(default_factory=dict)

    def pin_arcs(self, pin, edge):
        found = self.arcs.get((pin, edge))
        if not found:
            raise PathError(f"{self.path}: no {edge} arc from {pin}")
        return found


def liberty_file(folder, cell):
    path = Path(folder) / f"{cell}.lib"
    if not path.is_file():
        raise PathError(f"{path} is missing; the chains need the Liberty of {cell}")
    return path


def read_library_cell(path, name):
    """Pin capacitance and timing groups, in seconds and farads by the file's own units."""
    text = Path(path).read_text()
    try:
        header = read_header(text, str(path))
        library = parse_liberty(text)
    except KitError as error:
        raise PathError(str(error)) from error
    groups = [group for group in library.get_groups("cell")
              if str(group.args[0]).strip('"') == name]
    if len(groups) != 1:
        raise PathError(f"{path}: {len(groups)} cell groups of {name}")
    found = LibraryCell(name, str(path), {})
    for pin in groups[0].get_groups("pin"):
        pin_name = str(pin.args[0]).strip('"')
        if str(pin.get("direction")).strip('"') == "input":
            found.capacitance[pin_name] = {
                edge: float(pin[f"{edge}_capacitance"]) * header.cap_unit for edge in EDGES}
            continue
        for timing in pin.get_groups("timing"):
            related = str(timing.get("related_pin")).strip('"')
            condition = timing.get("when")
            condition = None if condition is None else str(condition).strip('"')
            sense = str(timing.get("timing_sense")).strip('"')
            for edge in EDGES:
                found.arcs.setdefault((related, edge), []).append(Arc(
                    condition, sense, read_table(timing, f"cell_{edge}", header, path),
                    read_table(timing, f"{edge}_transition", header, path)))
    return found


def read_libraries(folder, chains):
    libraries = {}
    for chain in chains:
        for cell in chain.cells:
            if cell not in libraries:
                libraries[cell] = read_library_cell(liberty_file(folder, cell), cell)
    return libraries


def opensta_arc(arcs, side, where):
    """The arc OpenSTA times with constant side inputs.

    A pin with `when` groups is timed by the one whose condition the constants make true,
    and its unconditional group is disabled by the constants. A pin without `when` groups is
    timed by its unconditional group.
    """
    conditional = [arc for arc in arcs if arc.when is not None]
    if not conditional:
        if len(arcs) != 1:
            raise PathError(f"{where}: {len(arcs)} unconditional arcs")
        return arcs[0]
    matching = []
    for arc in conditional:
        try:
            evaluate, names = parse_function(arc.when)
        except FunctionError as error:
            raise PathError(f"{where}: {error}") from error
        missing = [name for name in names if name not in side]
        if missing:
            raise PathError(f"{where}: when {arc.when!r} names {missing}, not side inputs")
        if evaluate(side):
            matching.append(arc)
    if len(matching) != 1:
        raise PathError(f"{where}: {len(matching)} when groups hold for the side inputs {side}")
    return matching[0]


def stage_load(chain, stage, libraries, edge):
    return (sum(libraries[cell].capacitance[pin][edge] for _, cell, pin in stage.loads)
            + chain.net_loads.get(stage.net_out, 0.0))


def hand_sum(chain, libraries, slew, input_edge, largest_slew=True):
    """Stage delays looked up in our Liberty, each at the slew the stage before gives.

    With largest_slew, a stage passes on the largest slew over all arcs of its pin, as
    OpenSTA does, and otherwise the slew of the arc it was timed by. OpenSTA looks up an arc
    of the other sense at the slew of the other input edge, which this sum does not follow,
    so a pin with arcs of both senses is refused.
    """
    rows, total = [], 0.0
    for stage in chain.stages:
        edge = chain.edge(stage.net_out, input_edge)
        library = libraries[stage.cell]
        arcs = library.pin_arcs(stage.pin, edge)
        arc = opensta_arc(arcs, stage.side, f"{library.path} {stage.pin}")
        if largest_slew and any(other.sense != arc.sense for other in arcs):
            raise PathError(f"{chain.name}: {stage.instance} {stage.pin} has arcs of both "
                            "senses; the hand sum follows unate pins only")
        load = stage_load(chain, stage, libraries, edge)
        delay = float(grid.bilinear(*arc.delay, slew, load))
        slews = [float(grid.bilinear(*other.transition, slew, load))
                 for other in (arcs if largest_slew else [arc])]
        rows.append({"stage": stage, "edge": edge, "when": arc.when, "slew_in": slew,
                     "load": load, "delay": delay, "slew_out": max(slews)})
        total += delay
        slew = max(slews)
    return total, rows


# OpenSTA

@dataclass
class Row:
    pin: str
    edge: str
    slew: float
    delay: float
    time: float


@dataclass
class TimedPath:
    slew: str
    edge: str
    rows: list
    arrival: float

    def stage_delays(self, chain):
        by_pin = {row.pin: row.delay for row in self.rows}
        return [by_pin[f"{stage.instance}/{stage.output}"] for stage in chain.stages]


@dataclass
class StaResult:
    paths: dict
    arcs: dict
    log: str
    version: str


def slew_text(slew):
    return f"{slew * 1e12:.6g}"


def run_sta(chain, liberty_folder, slews, log_path):
    """Run sta/paths.tcl on one chain; the log is kept, and any warning is a failure."""
    if shutil.which("sta") is None:
        raise PathError("OpenSTA (sta) is not on PATH")
    for cell in chain.cells:
        liberty_file(liberty_folder, cell)
    arcs = " ".join(f"{stage.instance}/{stage.pin} {stage.instance}/{stage.output}"
                    for stage in chain.stages)
    loads = " ".join(f"{net} {value * 1e15:.6g}" for net, value in chain.net_loads.items())
    environment = dict(os.environ, OGIVE_LIBERTY=str(liberty_folder),
                       OGIVE_VERILOG=str(chain.source), OGIVE_TOP=chain.name,
                       OGIVE_INPUT=chain.input, OGIVE_OUTPUT=chain.timed,
                       OGIVE_SLEWS=" ".join(slew_text(slew) for slew in slews),
                       OGIVE_ARCS=arcs, OGIVE_LOADS=loads)
    done = subprocess.run(["sta", "-no_init", "-exit", str(SCRIPT)], env=environment,
                          capture_output=True, text=True)
    text = done.stdout + done.stderr
    log_path = Path(log_path)
    log_path.parent.mkdir(parents=True, exist_ok=True)
    log_path.write_text(text)
    if done.returncode != 0:
        tail = "\n".join(text.splitlines()[-5:])
        raise PathError(f"{chain.name}: OpenSTA exit status {done.returncode} "
                        f"(log in {log_path})\n{tail}")
    return parse_sta_log(text, chain, [slew_text(slew) for slew in slews], str(log_path))


PIN_ROW = re.compile(r"^\s*((?:-?\d+\.\d+\s+){2,3}-?\d+\.\d+)\s+([\^v])\s+(\S+)\s+\((\w+)\)\s*$")
ARRIVAL = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$")
UNIT = re.compile(r"^\s*(time|capacitance)\s+([0-9.]*)\s*([A-Za-z]+)\s*$")
ARC_HEAD = re.compile(r"^(\S+) -> (\S+) (\w+)$")
ARC_EDGE = re.compile(r"^\s+[\^v] -> [\^v] \S+( disabled)?$")
PATH_LINES = re.compile(r"^(Startpoint: |Endpoint: |Path Group: |Path Type: |\s*Cap\s+Slew\s+"
                        r"Delay\s+Time\s+Description$|-+$|\s*-?\d+\.\d+\s+-?\d+\.\d+\s+[\^v] "
                        r"input external delay$|\(Path is unconstrained\)$|\s*$)")
MARK = {"^": "rise", "v": "fall"}


def parse_sta_log(text, chain, slews, source="OpenSTA log"):
    """Path arrivals at the timed node and the arcs of each stage, times in seconds."""
    lines = text.splitlines()
    for line in lines:
        if re.search(r"\bwarning\b", line, re.I) or re.match(r"\s*error\b", line, re.I):
            raise PathError(f"{source}: {line.strip()}")
    if "ogive end" not in lines:
        raise PathError(f"{source}: the report does not reach its end")

    # units
    units = {}
    for line in lines:
        match = UNIT.match(line)
        if match:
            scale = UNIT_SCALE.get(match.group(3).lower())
            if scale is None:
                raise PathError(f"{source}: unknown unit in {line.strip()!r}")
            units[match.group(1)] = float(match.group(2) or 1) * scale
    if "time" not in units:
        raise PathError(f"{source}: report_units gives no time unit")

    # sections
    sections, name = {}, None
    for line in lines:
        if line.startswith("ogive "):
            name = line
            if name in sections:
                raise PathError(f"{source}: section {name!r} appears twice")
            sections[name] = []
        elif name is not None:
            sections[name].append(line)

    paths = {}
    for slew in slews:
        for edge in EDGES:
            key = f"ogive path {slew} {edge}"
            if key not in sections:
                raise PathError(f"{source}: no report section {key!r}")
            paths[(slew, edge)] = _path(sections[key], chain, slew, edge, units["time"],
                                        f"{source} {key!r}")
    arcs = {}
    for stage in chain.stages:
        key = f"ogive arcs {stage.instance}/{stage.pin} {stage.instance}/{stage.output}"
        if key not in sections:
            raise PathError(f"{source}: no report section {key!r}")
        arcs[stage.instance] = _arcs(sections[key], stage, f"{source} {key!r}")
    version = next((line.split()[1] for line in lines if line.startswith("OpenSTA ")), "")
    return StaResult(paths, arcs, source, version)


def _path(lines, chain, slew, edge, unit, where):
    if not any(line.startswith(f"Startpoint: {chain.input} (input port)") for line in lines):
        raise PathError(f"{where}: the path does not start at {chain.input}")
    if not any(line.startswith(f"Endpoint: {chain.timed} (output port)") for line in lines):
        raise PathError(f"{where}: the path does not end at the timed node {chain.timed}")
    rows, arrival = [], None
    for line in lines:
        match = PIN_ROW.match(line)
        if match:
            numbers = [float(value) for value in match.group(1).split()]
            rows.append(Row(match.group(3), MARK[match.group(2)], numbers[-3] * unit,
                            numbers[-2] * unit, numbers[-1] * unit))
            continue
        match = ARRIVAL.match(line)
        if match:
            if arrival is not None:
                raise PathError(f"{where}: two data arrival times")
            arrival = float(match.group(1)) * unit
            continue
        if not PATH_LINES.match(line):
            raise PathError(f"{where}: unparsed line {line.strip()!r}")
    if arrival is None:
        raise PathError(f"{where}: no data arrival time")

    expected = [(chain.input, edge)]
    for stage in chain.stages:
        expected.append((f"{stage.instance}/{stage.pin}", chain.edge(stage.net_in, edge)))
        expected.append((f"{stage.instance}/{stage.output}", chain.edge(stage.net_out, edge)))
    expected.append((chain.timed, chain.edge(chain.timed, edge)))
    found = [(row.pin, row.edge) for row in rows]
    if found != expected:
        raise PathError(f"{where}: the path runs {found}, not {expected}")
    if abs(rows[-1].time - arrival) > 0.002 * unit:
        raise PathError(f"{where}: the timed node arrives at {rows[-1].time / unit}, the "
                        f"path at {arrival / unit}")
    return TimedPath(slew, edge, rows, arrival)


def _arcs(lines, stage, where):
    arcs = []
    for line in lines:
        if not line.strip():
            continue
        match = ARC_HEAD.match(line)
        if match:
            if (match.group(1), match.group(2)) != (stage.pin, stage.output):
                raise PathError(f"{where}: arc {line.strip()!r} is not {stage.pin} -> "
                                f"{stage.output}")
            arcs.append({"when": None, "disabled": False})
        elif not arcs:
            raise PathError(f"{where}: unparsed line {line.strip()!r}")
        elif line.strip().startswith("Condition: "):
            arcs[-1]["when"] = line.strip().removeprefix("Condition: ")
        elif line.strip().startswith("Disabled"):
            arcs[-1]["disabled"] = True
        elif not ARC_EDGE.match(line):
            raise PathError(f"{where}: unparsed line {line.strip()!r}")
    used = [arc for arc in arcs if not arc["disabled"]]
    if not used:
        raise PathError(f"{where}: OpenSTA times {stage.pin} by no arc")
    return {"used": [arc["when"] for arc in used],
            "disabled": [arc["when"] for arc in arcs if arc["disabled"]]}


# ngspice

def _number(value):
    return f"{value:.6g}"


def _instant(value):
    return f"{value:.12g}"


def spice_node(net):
    if net in CONSTANTS:
        return "vdd" if CONSTANTS[net] else "0"
    return net.lower()


def instance_lines(chain):
    lines = []
    for instance in chain.netlist.instances:
        nodes = [SUPPLY_NODES.get(port) or spice_node(instance.pins[port])
                 for port in chain.ports[instance.cell]]
        lines.append(f"x{instance.name.lower()} {' '.join(nodes)} {instance.cell}")
    return lines


def deck_for(corner, chain, slew, shape, loads, window=1.0, options=OPTIONS):
    """One deck of a chain at one input slew, a transient per input edge.

    loads holds each stage's load from our Liberty, for the window and the step only.
    """
    header = corner.header
    vdd = corner.vdd
    lower_rise, upper_rise, lower_fall, upper_fall = slew_thresholds(header)
    if header.threshold("input_threshold_pct_rise") != header.threshold("input_threshold_pct_fall"):
        raise PathError("input thresholds differ between rise and fall")
    input_mid = _number(vdd * header.threshold("input_threshold_pct_rise"))

    # Every stage after the first sees a gate edge whatever the input slew, so the step
    # follows the fastest stage, 500 ohm into the smallest load.
    step = min(FAST_OHMS * (load + SELF_FARADS) for load in loads) / STEPS_PER_EDGE
    full = wave.duration(shape, slew, lower_rise, upper_rise)
    settle = full + window * SETTLE_TAUS * sum(DRIVE_OHMS * (load + SELF_FARADS)
                                               for load in loads)
    start = 0.2 * full + 10e-12
    stop = start + 1.02 * settle

    edges, expected = [], {}
    for input_edge in EDGES:
        rising = input_edge == "rise"
        lower, upper = (lower_rise, upper_rise) if rising else (lower_fall, upper_fall)
        start_level = 0.0 if rising else vdd
        pairs = [(0.0, start_level)] + wave.edge(shape, start, slew, vdd, rising, lower, upper)
        times = [_instant(time) for time, _ in pairs]
        if any(float(b) <= float(a) for a, b in zip(times, times[1:])):
            raise PathError(f"{chain.name}: input edge times do not rise at slew {slew}")
        tag = input_edge[0]
        nodes = []
        for number, stage in enumerate(chain.stages):
            edge = chain.edge(stage.net_out, input_edge)
            out_rising = edge == "rise"
            out_lower, out_upper = ((lower_rise, upper_rise) if out_rising
                                    else (lower_fall, upper_fall))
            nodes.append({
                "name": spice_node(stage.net_out),
                "dir": edge,
                "mid": _number(vdd * header.threshold(f"output_threshold_pct_{edge}")),
                "slew_from": _number(vdd * (out_lower if out_rising else out_upper)),
                "slew_to": _number(vdd * (out_upper if out_rising else out_lower)),
            })
            expected[f"{tag}_d{number}"] = None
            expected[f"{tag}_s{number}"] = None
            expected[f"{tag}_i{number}"] = (0.0 if out_rising else vdd, SETTLED_SHARE * vdd,
                                            START)
            expected[f"{tag}_v{number}"] = (vdd if out_rising else 0.0, SETTLED_SHARE * vdd)
        edges.append({
            "tag": tag,
            "input_dir": input_edge,
            "start_level": _number(start_level),
            "pwl": " ".join(f"{time} {_number(level)}" for time, (_, level) in zip(times, pairs)),
            "start": _instant(start),
            "end": _instant(start + settle),
            "stop": _instant(stop),
            "nodes": nodes,
        })

    deck = render("chain.sp", chain=chain.name, corner=corner.name,
                  slew=f"{slew_text(slew)} ps", section=corner.section,
                  temp=_number(corner.temp), options=options, vdd=_number(vdd),
                  input=spice_node(chain.input), instances=instance_lines(chain),
                  capacitors=[(spice_node(net), _number(value))
                              for net, value in chain.net_loads.items()],
                  step=_number(step), edges=edges, input_mid=input_mid)
    return deck, expected


def stage_loads(chain, libraries):
    return [max(stage_load(chain, stage, libraries, edge) for edge in EDGES)
            for stage in chain.stages]


def jobs_for(corner, chains, slews, shape, libraries):
    jobs = []
    for chain in chains:
        loads = stage_loads(chain, libraries)
        for slew in slews:
            deck, expected = deck_for(corner, chain, slew, shape, loads)
            longer, _ = deck_for(corner, chain, slew, shape, loads, window=4.0)
            fallback, _ = deck_for(corner, chain, slew, shape, loads, window=4.0,
                                   options=f"{OPTIONS} method={FALLBACK_METHOD}")
            jobs.append(Job(name=f"{chain.name} slew {slew_text(slew)} ps {corner.name}",
                            deck=deck, expected=expected, longer=longer, fallback=fallback,
                            tags={"chain": chain.name, "slew": slew}))
    return jobs


def spice_arrivals(chain, values, input_edge):
    """Arrival at each stage output, from the input's 50% crossing, in seconds."""
    tag = input_edge[0]
    found = [values[f"{tag}_d{number}"] for number in range(len(chain.stages))]
    if not all(np.isfinite(value) and value > 0 for value in found):
        raise PathError(f"{chain.name}: ngspice arrivals {found} are not all positive")
    return found


# comparison

def error_percent(sta, spice):
    return 100.0 * (sta - spice) / spice


def within(sta, spice, limit=LIMIT_PERCENT):
    return abs(error_percent(sta, spice)) <= limit


def worst(rows):
    if not rows:
        raise PathError("no paths to compare")
    return max(rows, key=lambda row: abs(row["error"]))


def compare(chain, sta_path, arrivals, limit=LIMIT_PERCENT):
    """One path: OpenSTA and ngspice at the timed node, and their stage delays."""
    spice = arrivals[-1]
    spice_stages = [arrivals[0]] + [b - a for a, b in zip(arrivals, arrivals[1:])]
    return {"chain": chain.name, "slew": sta_path.slew, "edge": sta_path.edge,
            "out_edge": chain.edge(chain.timed, sta_path.edge), "sta": sta_path.arrival,
            "spice": spice, "error": error_percent(sta_path.arrival, spice),
            "pass": within(sta_path.arrival, spice, limit),
            "sta_stages": sta_path.stage_delays(chain), "spice_stages": spice_stages}


def run(kit, corner, chain_paths, liberty_folder, slews, shape, runner, hand_chain, build):
    chains = [load_chain(kit, corner, path) for path in chain_paths]
    names = [chain.name for chain in chains]
    if len(set(names)) != len(names):
        raise PathError(f"chain names repeat: {names}")
    if hand_chain not in names:
        raise PathError(f"the hand-sum chain {hand_chain} is not among {names}")
    libraries = read_libraries(liberty_folder, chains)

    logs = Path(build) / "paths" / corner.name
    sta = {chain.name: run_sta(chain, liberty_folder, slews, logs / f"{chain.name}.log")
           for chain in chains}

    jobs = jobs_for(corner, chains, slews, shape, libraries)
    results = runner.run(jobs, label="chains")
    by_name = {chain.name: chain for chain in chains}
    rows = []
    for job, values in zip(jobs, results):
        chain = by_name[job.tags["chain"]]
        for edge in EDGES:
            path = sta[chain.name].paths[(slew_text(job.tags["slew"]), edge)]
            rows.append(compare(chain, path, spice_arrivals(chain, values, edge)))

    # hand sum of one path
    chain = by_name[hand_chain]
    slew = slews[-1]
    total, stages = hand_sum(chain, libraries, slew, "rise")
    own_total, _ = hand_sum(chain, libraries, slew, "rise", largest_slew=False)
    path = sta[chain.name].paths[(slew_text(slew), "rise")]
    hand = {"chain": chain.name, "slew": slew_text(slew), "edge": "rise", "total": total,
            "own_total": own_total, "stages": stages, "sta": path.arrival,
            "sta_stages": path.stage_delays(chain),
            "sta_slews": {row.pin: row.slew for row in path.rows},
            "error": error_percent(total, path.arrival)}
    hand["pass"] = abs(hand["error"]) <= HAND_LIMIT_PERCENT
    hand["spice_stages"] = next(row["spice_stages"] for row in rows
                                if row["chain"] == chain.name and row["slew"] == hand["slew"]
                                and row["edge"] == "rise")
    return chains, sta, rows, hand


# report

def _ps(value):
    return f"{value * 1e12:.2f} ps"


def _when(when):
    return "unconditional" if when is None else f"when {when}"


def _fanout(chain):
    return sum(len(stage.loads) for stage in chain.stages) - (len(chain.stages) - 1)


def _loads(chain):
    """The chain's own loads, grouped by value."""
    if not chain.net_loads:
        return "none"
    parts = []
    if chain.timed in chain.net_loads:
        parts.append(f"{chain.net_loads[chain.timed] * 1e15:g} fF at {chain.timed}")
    others = [value for net, value in chain.net_loads.items() if net != chain.timed]
    for value in sorted(set(others)):
        count = others.count(value)
        parts.append(f"{value * 1e15:g} fF at each of {count} nets that drive no pin")
    return ", ".join(parts)


def _side(side):
    return ", ".join(f"{name}={level}" for name, level in side.items()) or "none"


def report_text(chains, sta, rows, hand, corner, liberty_folder, command, commit, runner):
    bad = [row for row in rows if not row["pass"]]
    chain_rows = [f"| {chain.name} | {chain.description} | {chain.timed} | "
                  f"{_fanout(chain)} | {_loads(chain)} |" for chain in chains]
    path_rows = [f"| {row['chain']} | {row['slew']} ps | {row['edge']} | {row['out_edge']} | "
                 f"{_ps(row['sta'])} | {_ps(row['spice'])} | {row['error']:+.2f}% | "
                 f"{'pass' if row['pass'] else 'FAIL'} |" for row in rows]

    top = worst(rows)
    by_name = {chain.name: chain for chain in chains}
    chain = by_name[top["chain"]]
    gaps = [sta_delay - spice_delay for sta_delay, spice_delay
            in zip(top["sta_stages"], top["spice_stages"])]
    largest = max(range(len(gaps)), key=lambda number: abs(gaps[number]))
    stage = chain.stages[largest]
    worst_rows = [f"| {item.instance} | {item.label} | {_ps(sta_delay)} | {_ps(spice_delay)} | "
                  f"{(sta_delay - spice_delay) * 1e12:+.2f} ps |"
                  for item, sta_delay, spice_delay
                  in zip(chain.stages, top["sta_stages"], top["spice_stages"])]

    arc_rows, conditional = [], 0
    for item in chains:
        for stage_item in item.stages:
            arcs = sta[item.name].arcs[stage_item.instance]
            conditional += any(when is not None for when in arcs["used"])
            disabled = ", ".join(_when(when) for when in arcs["disabled"]) or "none"
            arc_rows.append(f"| {item.name} | {stage_item.instance} | {stage_item.label} | "
                            f"{_side(stage_item.side)} | "
                            f"{', '.join(_when(when) for when in arcs['used'])} | {disabled} |")

    hand_rows = []
    for row, sta_delay, spice_delay in zip(hand["stages"], hand["sta_stages"],
                                           hand["spice_stages"]):
        item = row["stage"]
        sta_slew = hand["sta_slews"][f"{item.instance}/{item.output}"]
        hand_rows.append(
            f"| {item.instance} | {item.label} ({_when(row['when'])}) | {row['edge']} | "
            f"{_ps(row['slew_in'])} | {row['load'] * 1e15:.3f} fF | {_ps(row['delay'])} | "
            f"{_ps(sta_delay)} | {_ps(row['slew_out'])} | {_ps(sta_slew)} | "
            f"{_ps(spice_delay)} |")

    verdict = (f"All {len(rows)} paths lie within {LIMIT_PERCENT:g}% of ngspice." if not bad else
               f"{len(bad)} of {len(rows)} paths miss the {LIMIT_PERCENT:g}% limit.")
    lines = [
        f"# Timed paths at {corner}",
        "",
        f"OpenSTA {next(iter(sta.values())).version} times each chain with our Liberty from "
        f"{liberty_folder}, with no wire load,",
        "from the chain input to the timed node. Every pin on a net of the path loads it, and a",
        "chain's own loads are set with set_load in OpenSTA and are capacitors to ground in",
        "ngspice. ngspice runs the same netlist of kit subcircuits with the library input edge",
        "at the chain input, and each input edge is a transient of its own from the DC",
        "operating point. An error is OpenSTA minus ngspice in percent of ngspice, and every",
        f"path must lie within {LIMIT_PERCENT:g}%.",
        "",
        "| Chain | Stages | Timed node | Pins off the path | Loads |",
        "| --- | --- | --- | --- | --- |",
        *chain_rows,
        "",
        "| Chain | Input slew | Input edge | Timed node edge | OpenSTA | ngspice | Error | "
        "Check |",
        "| --- | --- | --- | --- | --- | --- | --- | --- |",
        *path_rows,
        "",
        f"{verdict} The worst path is {top['chain']} at {top['slew']} ps with a {top['edge']} "
        f"input, {top['error']:+.2f}% ({_ps(top['sta'])} against {_ps(top['spice'])}). Its "
        f"largest stage difference is {stage.instance} ({stage.label}) at "
        f"{gaps[largest] * 1e12:+.2f} ps of the path's "
        f"{(top['sta'] - top['spice']) * 1e12:+.2f} ps, and OpenSTA is slower than ngspice "
        f"in {sum(gap > 0 for gap in gaps)} of its {len(gaps)} stages.",
        "",
        "| Stage | Cell and pin | OpenSTA | ngspice | Difference |",
        "| --- | --- | --- | --- | --- |",
        *worst_rows,
        "",
        "## Arcs OpenSTA used",
        "",
        "Every side input is tied to a constant. Where a pin has `when` groups, OpenSTA",
        "disables the unconditional group and the groups whose condition the constants make",
        "false, and times the one left. The slew it passes on is still the largest over all",
        "groups of the pin, the disabled ones included. A `when` group times "
        f"{conditional} of the {len(arc_rows)} stages.",
        "",
        "| Chain | Stage | Cell and pin | Side inputs | Arc used | Arcs disabled |",
        "| --- | --- | --- | --- | --- | --- |",
        *arc_rows,
        "",
        "## Hand sum",
        "",
        f"The hand sum adds the stage delays of {hand['chain']} at {hand['slew']} ps with a "
        "rising input, looked up in our Liberty tables by bilinear interpolation. Each stage",
        "is looked up at the slew the stage before passes on and at the capacitance of the",
        "pins it drives, from the group OpenSTA used.",
        "",
        "| Stage | Cell, pin and arc | Output edge | Input slew | Load | Hand delay | "
        "OpenSTA delay | Hand slew | OpenSTA slew | ngspice delay |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |",
        *hand_rows,
        "",
        f"The hand sum is {_ps(hand['total'])} and OpenSTA gives {_ps(hand['sta'])}, "
        f"{(hand['total'] - hand['sta']) * 1e12:+.3f} ps or {hand['error']:+.4f}% apart "
        f"against a limit of {HAND_LIMIT_PERCENT:g}% "
        f"({'pass' if hand['pass'] else 'FAIL'}). With each stage passing on the slew of its "
        f"own arc instead of the largest, the sum would be {_ps(hand['own_total'])}.",
        "",
        f"ngspice ran {runner.simulated + runner.hits} decks, {runner.simulated} of them in this "
        f"run and {runner.hits} from the cache. {runner.used.get('longer', 0)} needed longer "
        f"windows and {runner.used.get('fallback', 0)} the fallback integration method.",
        "",
        f"Made by `{command}` at commit {commit}.",
        "",
    ]
    return "\n".join(lines)


def main(kit, corner, chain_paths, liberty_folder, slews, shape, runner, hand_chain, build,
         command, summary):
    """Run and report every path; the failures, for the exit status."""
    from .report import commit

    chains, sta, rows, hand = run(kit, corner, chain_paths, liberty_folder, slews, shape,
                                  runner, hand_chain, build)
    text = report_text(chains, sta, rows, hand, corner.name, liberty_folder, command, commit(),
                       runner)
    summary = Path(summary)
    summary.parent.mkdir(parents=True, exist_ok=True)
    summary.write_text(text)
    return failures(rows, hand)


def failures(rows, hand):
    """A line per path that misses the limit, and one for a hand sum that misses."""
    found = [f"{row['chain']} at {row['slew']} ps, input {row['edge']}: "
             f"{row['error']:+.2f}% against ngspice" for row in rows if not row["pass"]]
    if not hand["pass"]:
        found.append(f"hand sum of {hand['chain']} is {hand['error']:+.3f}% from OpenSTA")
    return found
