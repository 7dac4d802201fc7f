"""True paths of a real design: gcd mapped by Yosys, timed by OpenSTA and by ngspice."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from .checks.mapping import run as run_tool, sta_problems, yosys_problems
from .gatelevel import FLOP, read_mapped
from .kit import KitError

ROOT = Path(__file__).parent.parent
FIXTURES = ROOT / "tests" / "fixtures" / "gcd"
DESIGN = FIXTURES / "gcd.v"
SDC = FIXTURES / "constraint.sdc"
TOP = "gcd"
SYNTHESIS = ROOT / "synth" / "gcd.tcl"
SCRIPT = ROOT / "sta" / "gcd.tcl"
OURS = {"sg13g2_nand3_1", "sg13g2_nor2_2", "sg13g2_a21oi_1", "sg13g2_o21ai_1", "sg13g2_mux2_1",
        "sg13g2_inv_8", "sg13g2_buf_1"}


class TruePathError(Exception):
    pass


# kit flip-flop

CELL_START = re.compile(r"^\s*cell\s*\(", re.M)


def flop_liberty(kit, corner, folder):
    """The kit's Liberty header with its one flip-flop, written at run time outside the tree."""
    text = kit.liberty(corner.name).read_text()
    first = CELL_START.search(text)
    if first is None:
        raise TruePathError(f"no cell group in {kit.liberty(corner.name)}")
    try:
        cell = kit.liberty_cell_text(corner.name, FLOP)
    except KitError as error:
        raise TruePathError(str(error)) from error
    path = Path(folder) / f"kit_{FLOP}_{corner.name}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"/* {FLOP} of {kit.liberty(corner.name)}, copied at run time */\n"
                    + text[:first.start()] + cell + "\n}\n")
    return path


# synthesis

# The RTL's state_outputs block sets do_sub and do_swap in one state only, so Yosys infers a
# latch for each. Both are read only in that same state and vanish before mapping, which
# check -mapped and the cell list below confirm.
KNOWN_LATCHES = re.compile(r"^Warning: Latch inferred for signal "
                           r"`\\GcdUnitCtrlRTL_0x4d0fc71ead8d3d9e\.\\(do_sub|do_swap)'")

def synthesise(kit, corner, combined, folder):
    """gcd mapped onto our combined library and the kit flip-flop; the netlist's path."""
    folder = Path(folder)
    flop = flop_liberty(kit, corner, folder)
    netlist = folder / f"gcd_{corner.name}.v"
    environment = {"DESIGN": str(DESIGN), "TOP": TOP, "LIBERTY": str(combined),
                   "KIT_LIBERTY": str(flop), "NETLIST": str(netlist), "TMPDIR": "/tmp"}
    log = run_tool(["yosys", "-c", str(SYNTHESIS)], folder / "yosys_gcd.log", environment)
    problems = [problem for problem in yosys_problems(log) if not KNOWN_LATCHES.match(problem)]
    if problems:
        raise TruePathError(f"Yosys on gcd: {'; '.join(problems)}")
    if not netlist.is_file():
        raise TruePathError(f"Yosys wrote no {netlist}")
    design = read_mapped(netlist.read_text(), str(netlist))
    foreign = sorted({instance.cell for instance in design.instances} - OURS - {FLOP})
    if foreign:
        raise TruePathError(f"{netlist}: cells {foreign} are neither ours nor {FLOP}")
    if not design.flops:
        raise TruePathError(f"{netlist}: no {FLOP}")
    return netlist, flop, design


# OpenSTA

@dataclass
class Row:
    pin: str
    edge: str
    slew: float
    time: float


@dataclass
class StaPath:
    start: str
    end: str
    rows: list = field(default_factory=list)
    arrival: float = 0.0

    def at(self, pin):
        found = [row for row in self.rows if row.pin == pin]
        if len(found) != 1:
            raise TruePathError(f"pin {pin} appears {len(found)} times on the path to {self.end}")
        return found[0]

    @property
    def pins(self):
        return [row.pin for row in self.rows]


PIN_ROW = re.compile(r"^\s*(?:(-?\d+\.\d+)\s+)?(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+"
                     r"([\^v])\s+(\S+)\s+\((\w+)\)\s*$")
CLOCK_ROW = re.compile(r"^\s*(-?\d+\.\d+\s+)+[\^v]\s+\S+/CLK\s+\(")
ARRIVAL = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$")
STARTPOINT = re.compile(r"^Startpoint: (\S+) ")
ENDPOINT = re.compile(r"^Endpoint: (\S+) ")
MARKER = re.compile(r"^ogive (worst|path (\S+)|end)$")
MARK = {"^": "rise", "v": "fall"}


def parse_paths(text, where):
    """Every path of one report section: rows from the flip-flop's Q to the data pin."""
    paths, current, data = [], None, False
    for line in text.splitlines():
        start = STARTPOINT.match(line)
        if start:
            current = StaPath(start=start.group(1), end="")
            paths.append(current)
            data = True
            continue
        if current is None:
            continue
        end = ENDPOINT.match(line)
        if end:
            current.end = end.group(1)
            continue
        arrival = ARRIVAL.match(line)
        if arrival and data:
            current.arrival = float(arrival.group(1)) * 1e-12
            data = False
            continue
        row = PIN_ROW.match(line)
        if row and data:
            _, slew, _, time, mark, pin, _ = row.groups()
            if pin.endswith("/CLK"):
                continue
            current.rows.append(Row(pin=pin, edge=MARK[mark], slew=float(slew) * 1e-12,
                                    time=float(time) * 1e-12))
    for path in paths:
        if not path.end or not path.rows or path.arrival <= 0:
            raise TruePathError(f"{where}: a path from {path.start} has no endpoint, rows or "
                                f"data arrival")
        if not path.rows[0].pin.endswith("/Q") or not path.rows[-1].pin.endswith("/D"):
            raise TruePathError(f"{where}: the path from {path.start} runs from "
                                f"{path.rows[0].pin} to {path.rows[-1].pin}, not from Q to D")
    return paths


def parse_sta_log(text, labels, where="OpenSTA log"):
    """The worst paths and each labelled path of a sta/gcd.tcl log."""
    problems = sta_problems(text)
    if problems:
        raise TruePathError(f"{where}: {'; '.join(problems)}")
    sections, name = {}, None
    for line in text.splitlines():
        marker = MARKER.match(line)
        if marker:
            name = "worst" if marker.group(1) == "worst" else marker.group(2)
            if marker.group(1) == "end":
                name = "end"
            if name in sections:
                raise TruePathError(f"{where}: section {name} appears twice")
            sections[name] = []
            continue
        if name:
            sections[name].append(line)
    if "end" not in sections:
        raise TruePathError(f"{where}: the log has no end mark; OpenSTA stopped early")
    if "worst" not in sections:
        raise TruePathError(f"{where}: no worst-path section")
    worst = parse_paths("\n".join(sections["worst"]), f"{where} worst paths")
    if not worst:
        raise TruePathError(f"{where}: no worst path")
    found = {}
    for label in labels:
        if label not in sections:
            raise TruePathError(f"{where}: no report of path {label}")
        paths = parse_paths("\n".join(sections[label]), f"{where} path {label}")
        if len(paths) != 1:
            raise TruePathError(f"{where}: path {label} has {len(paths)} reports, not one")
        found[label] = paths[0]
    return worst, found


def run_sta(libraries, netlist, folder, given=(), worst=10):
    """given holds (label, launch edge, launch flop, capture flop, [pins between])."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    listing = folder / "paths.txt"
    listing.write_text("".join(f"{label} {edge} {launch} {capture} {' '.join(pins)}\n"
                               for label, edge, launch, capture, pins in given))
    environment = {"OGIVE_LIBERTY": " ".join(str(path) for path in libraries),
                   "OGIVE_VERILOG": str(netlist), "OGIVE_TOP": TOP, "OGIVE_SDC": str(SDC),
                   "OGIVE_WORST": str(worst), "OGIVE_PATHS": str(listing)}
    log = run_tool(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)],
                   folder / "sta_gcd.log", environment)
    return parse_sta_log(log, [item[0] for item in given], str(folder / "sta_gcd.log"))


WARNING_1111 = re.compile(r"^Warning 1111\b", re.M)


def warnings_with_kit(kit, corner, combined, netlist, folder):
    """OpenSTA's Warning 1111 count where our library is read after the kit's whole one."""
    folder = Path(folder)
    script = folder / "both.tcl"
    script.write_text(f"read_liberty {kit.liberty(corner.name)}\n"
                      f"read_liberty {combined}\n"
                      f"read_verilog {netlist}\n"
                      f"link_design {TOP}\n"
                      f"read_sdc {SDC}\n"
                      "report_checks -path_delay max -digits 3\n"
                      "puts \"ogive end\"\n")
    log = run_tool(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                   folder / "sta_both.log")
    if "ogive end" not in log:
        raise TruePathError(f"{folder / 'sta_both.log'}: OpenSTA stopped before the end")
    return len(WARNING_1111.findall(log))


# false stages

def reconvergent_stages(design, path):
    """Stages of an OpenSTA path whose gate also takes an earlier path net on a side pin."""
    by_name = {instance.name: instance for instance in design.instances}
    earlier, found = [], []
    for row in path.rows:
        instance_name, pin = row.pin.rsplit("/", 1)
        instance = by_name.get(instance_name)
        if instance is None:
            raise TruePathError(f"{row.pin} names no instance of {design.name}")
        net = design.net(instance.pins[pin])
        if instance.cell != FLOP and pin in ("A", "B", "C", "A0", "A1", "A2", "B1", "S"):
            sides = {side: design.net(value) for side, value in instance.pins.items()
                     if side != pin and side not in ("Y", "X")}
            for side, value in sides.items():
                if value in earlier:
                    found.append((instance.name, instance.cell, pin, side, value))
        earlier.append(net)
    return found


# candidates

# Gate delays rank drawn states only. We take our Liberty's mean unconditional arc at a slew
# and a load near those of the stages of OpenSTA's worst gcd path at typ_1p20V_25C (56 ps to
# 145 ps, 3 fF to 11 fF on most of them).
RANKING_POINT = (80e-12, 8e-15)
DRAWS = 2000
SEED = 1
CANDIDATES = 5


def ranking_delays(kit, corner, combined, cells):
    from . import grid
    from .mis import liberty_arcs

    delays = {}
    folder = Path(combined).parent.parent / corner.name
    for name, cell in cells.items():
        arcs = liberty_arcs(folder / f"{name}.lib", cell, corner.header)
        values = [float(grid.bilinear(*tables["delay"], *RANKING_POINT))
                  for (_, _, condition), tables in arcs.items() if condition is None]
        if not values:
            raise TruePathError(f"{name}: no unconditional arc to rank states by")
        delays[name] = sum(values) / len(values)
    return delays


def candidates(logic, design, delays, count=CANDIDATES, draws=DRAWS, seed=SEED):
    """The longest distinct flip-flop to flip-flop paths that some drawn state sensitises."""
    from .gatelevel import longest_paths

    flop_of = {design.net(flop.pins["Q"]): flop.name for flop in design.flops}
    capture_of = {design.net(flop.pins["D"]): flop.name for flop in design.flops}
    found = longest_paths(logic, sorted(flop_of), draws, seed, delays, keep=8 * count)
    chosen = [estimate for estimate in found if estimate.capture in capture_of][:count]
    if len(chosen) < count:
        raise TruePathError(f"{len(chosen)} flip-flop paths found in {draws} draws per launch, "
                            f"not {count}")
    return [(estimate, flop_of[estimate.launch], capture_of[estimate.capture])
            for estimate in chosen]


def gate_value(gate, values):
    index = 0
    for net in gate.inputs:
        index = 2 * index + values[net]
    return int(gate.table[index])


# Local variables of a sub-path, each with a value before and after the launch; more would
# take too many cases to enumerate.
LOCAL_LIMIT = 8


def proved_false(logic, start, nets):
    """Whether no values of the side inputs let the edge run from start through nets.

    The edge runs through a gate where its output toggles and, at the values after the
    launch, setting the path input back to its old value would undo that. Each side input of
    the gates takes any value before the launch and any after it, so a side input that
    itself toggles is covered too. True only where no such case carries the edge through
    every gate, which proves the sub-path false whatever the rest of the design does.
    """
    import itertools

    gates = [logic.driver[net] for net in nets]
    inside = {start, *nets}
    sides = sorted({net for gate in gates for net in gate.inputs if net not in inside})
    if len(sides) > LOCAL_LIMIT:
        raise TruePathError(f"{len(sides)} side inputs between {start} and {nets[-1]}, more "
                            f"than {LOCAL_LIMIT} to enumerate")
    for first in (0, 1):
        for values in itertools.product((0, 1), repeat=2 * len(sides)):
            before = {start: first, **dict(zip(sides, values[:len(sides)]))}
            after = {start: 1 - first, **dict(zip(sides, values[len(sides):]))}
            carried = True
            for gate, net, path_input in zip(gates, nets, [start, *nets[:-1]]):
                old = gate_value(gate, before)
                new = gate_value(gate, after)
                undone = gate_value(gate, {**after, path_input: before[path_input]})
                before[net], after[net] = old, new
                if old == new or undone == new:
                    carried = False
                    break
            if carried:
                return False
    return True


def path_nets(design, path):
    """The nets along an OpenSTA path, from the launch's Q to the last gate's output."""
    by_name = {instance.name: instance for instance in design.instances}
    nets = []
    for row in path.rows[:-1]:
        instance, pin = row.pin.rsplit("/", 1)
        if pin in ("Q", "Y", "X"):
            nets.append(design.net(by_name[instance].pins[pin]))
    return nets


def toggling_draws(logic, nets, draws=DRAWS, seed=SEED):
    """How many drawn states toggle every net of a path when its first net flips."""
    import numpy as np

    launch = logic.source(nets[0])
    rng = np.random.default_rng(seed)
    values = rng.integers(0, 2, size=(draws, len(logic.sources)), dtype=np.uint8)
    sources = {net: values[:, position] for position, net in enumerate(logic.sources)}
    before = logic.columns(sources)
    after = logic.columns({**sources, launch: 1 - sources[launch]})
    every = np.ones(draws, dtype=bool)
    for net in nets:
        every &= before[net] != after[net]
    return int(every.sum())


def toggling_cone(logic, toggled, capture):
    """The toggling nets from which the capture is reached through toggling gates."""
    if capture not in toggled:
        raise TruePathError(f"capture {capture} does not toggle")
    found, waiting = {}, [capture]
    while waiting:
        net = waiting.pop()
        if net in found:
            continue
        found[net] = toggled[net]
        gate = logic.driver.get(net)
        if gate is not None:
            waiting += [source for source in gate.inputs if source in toggled]
    return found


# one corner

LIMIT_PERCENT = 10.0
EDGES = ("rise", "fall")


def sta_delay(path, launch, capture):
    """OpenSTA's delay from the launch Q pin to the capture D pin, and the slew at Q."""
    start, end = path.at(f"{launch}/Q"), path.at(f"{capture}/D")
    return end.time - start.time, start.slew


def edged_pins(design, path, toggled):
    """OpenSTA pins of a path, each as edge:pin with the edge its net makes."""
    from .gatelevel import path_pins

    by_name = {instance.name: instance for instance in design.instances}
    found = []
    for pin in path_pins(design, path):
        instance, name = pin.rsplit("/", 1)
        net = design.net(by_name[instance.replace("\\", "")].pins[name])
        if net not in toggled:
            raise TruePathError(f"{pin} lies on the path but its net {net} does not toggle")
        found.append(f"{toggled[net]}:{pin}")
    return found


def given_paths(design, items):
    """items hold (label, launch edge, launch flop, capture flop, path, toggling nets)."""
    return [(label, edge, launch, capture, edged_pins(design, path, toggled))
            for label, edge, launch, capture, path, toggled in items]


def run_corner(kit, corner, runner, build, combined=None, count=CANDIDATES, log=print,
               bounds=False):
    """Synthesis, OpenSTA and ngspice of gcd's longest true paths at one corner.

    With bounds, each true path and OpenSTA's worst path are also simulated alone with every
    off-path load gate switching and with every one held.
    """
    from . import waveform as wave
    from .cells import load_cell
    from .design_deck import arrivals, jobs_for
    from .gatelevel import Logic, read_back, toggles

    folder = Path(build) / "truepaths" / corner.name
    combined = Path(combined or ROOT / "lib" / "combined" / f"{corner.name}.lib")
    netlist, flop, design = synthesise(kit, corner, combined, folder)
    libraries = [combined, flop]
    cells = {name: load_cell(kit, corner.name, name)
             for name in sorted({gate.cell for gate in design.gates})}
    logic = Logic(design, cells)
    chosen = candidates(logic, design, ranking_delays(kit, corner, combined, cells), count)

    # the toggling nets of each path and launch edge
    plans = []
    for number, (estimate, launch, capture) in enumerate(chosen):
        for edge in EDGES:
            state = dict(estimate.state, **{estimate.launch: 0 if edge == "rise" else 1})
            toggled = toggles(logic, state, estimate.launch)
            plans.append((f"p{number}{edge[0]}", edge, launch, capture, estimate, state,
                          toggled))

    # OpenSTA along each estimated path, for its delay and the slew at Q
    worst, timed = run_sta(libraries, netlist, folder / "sta_estimated", given_paths(
        design, [(label, edge, launch, capture, estimate.path, toggled)
                 for label, edge, launch, capture, estimate, _, toggled in plans]))

    # ngspice of the toggling cone of each capture, the launch at OpenSTA's slew
    shape = wave.load()
    jobs = []
    for label, edge, launch, capture, estimate, state, toggled in plans:
        nets = toggling_cone(logic, toggled, estimate.capture)
        nets.pop(estimate.launch, None)
        _, slew = sta_delay(timed[label], launch, capture)
        jobs += jobs_for(kit, corner, design, state, estimate.launch, edge, [slew], shape,
                         nets)
    results = runner.run(jobs, label=f"gcd {corner.name}")

    # the path that switched, read back from the crossings
    switched = []
    for job, values, plan in zip(jobs, results, plans):
        label, edge, launch, capture, estimate, state, toggled = plan
        measured = arrivals(job, values)
        crossings = {net: delay for net, (delay, _) in measured.items()}
        crossings[estimate.launch] = 0.0
        path = read_back(logic, state, estimate.launch, crossings, estimate.capture)
        switched.append((label, edge, launch, capture, path, toggled,
                         measured[estimate.capture][0], estimate))
    for edge in EDGES:
        distinct = {(item[2], item[3], tuple(item[4])) for item in switched if item[1] == edge}
        if len(distinct) < count:
            raise TruePathError(f"{corner.name}: {len(distinct)} distinct paths switched with "
                                f"the launch {edge}, not {count}")
    _, actual = run_sta(libraries, netlist, folder / "sta_switched",
                        given_paths(design, [item[:6] for item in switched]))

    rows = []
    for label, edge, launch, capture, path, toggled, spice, estimate in switched:
        sta, slew = sta_delay(actual[label], launch, capture)
        rows.append({"label": label, "edge": edge, "launch": launch, "capture": capture,
                     "pins": edged_pins(design, path, toggled),
                     "launch_net": estimate.launch, "capture_net": estimate.capture,
                     "stages": len(path), "cells": [step[0] for step in path],
                     "estimated": path == estimate.path, "slew": slew, "sta": sta,
                     "spice": spice, "error": 100.0 * (sta - spice) / spice,
                     "arrival": actual[label].arrival})
        log(f"{corner.name} {label}: {launch} to {capture}, {len(path)} stages, OpenSTA "
            f"{sta * 1e12:.1f} ps, ngspice {spice * 1e12:.1f} ps ({rows[-1]['error']:+.2f}%)")

    top = worst[0]
    nets = path_nets(design, top)
    false = []
    for instance, cell, pin, side, net in reconvergent_stages(design, top):
        stage_net = next(gate.output for gate in logic.gates if gate.name == instance)
        sub = nets[nets.index(net) + 1:nets.index(stage_net) + 1]
        false.append((instance, cell, pin, side, net, proved_false(logic, net, sub)))
    sensitised = toggling_draws(logic, path_nets(design, top))
    warnings = warnings_with_kit(kit, corner, combined, netlist, folder)

    bounded = None
    if bounds:
        from .bounding import measure, sta_stages

        items = []
        for (label, edge, launch, capture, path, _, _, estimate), plan in zip(switched, plans):
            state = plan[5]
            after = logic.evaluate({**state, estimate.launch: 1 - state[estimate.launch]})
            gates = {gate.name: gate for gate in logic.gates}
            sides = {name: {pin: after[net] for pin, net in zip(gates[name].input_pins,
                                                                  gates[name].inputs)}
                     for name, _, _ in path}
            items.append((label, edge, launch, capture, path, sides))
        for edge in EDGES:
            items.append((f"worst{edge[0]}", edge, top.start, top.end,
                          sta_stages(design, top), None))
        bounded = measure(kit, corner, runner, design, cells, libraries, netlist, folder,
                          items, shape, log=log)
        spice = {row["label"]: row["spice"] for row in rows}
        for row in bounded:
            row["true"] = spice.get(row["label"])

    return {"corner": corner.name, "netlist": str(netlist), "flop": str(flop),
            "bounds": bounded,
            "gates": len(design.gates),
            "flops": len(design.flops), "rows": rows,
            "worst": {"start": top.start, "end": top.end, "arrival": top.arrival,
                      "stages": sum(1 for row in top.rows if "/Y" in row.pin
                                    or row.pin.endswith("/X")),
                      "pins": top.pins, "reconvergent": false, "draws": DRAWS,
                      "sensitised": sensitised},
            "warnings_1111": warnings}


def library_errors(result, netlist, flop, libraries, folder):
    """The same switched paths timed by OpenSTA with other Liberty files, errors in percent."""
    items = [(row["label"], row["edge"], row["launch"], row["capture"], row["pins"])
             for row in result["rows"]]
    _, timed = run_sta([*libraries, flop], netlist, folder, items)
    found = []
    for row in result["rows"]:
        sta, _ = sta_delay(timed[row["label"]], row["launch"], row["capture"])
        found.append(100.0 * (sta - row["spice"]) / row["spice"])
    return found


# report

def failures(result, limit=LIMIT_PERCENT):
    return [row for row in result["rows"] if abs(row["error"]) > limit]


def report_text(result, command, commit, gated):
    rows = result["rows"]
    worst_row = max(rows, key=lambda row: abs(row["error"]))
    longest = max(rows, key=lambda row: row["arrival"])
    top = result["worst"]
    lines = [
        f"# gcd true paths at {result['corner']}",
        "",
        f"Yosys maps the flow's gcd onto our seven cells and the kit's {FLOP} "
        f"({result['gates']} gates and {result['flops']} flip-flops, synth/gcd.tcl). Each "
        f"path below is one transient of the whole combinational netlist at transistor level, "
        f"every gate present with its real fanout and every flip-flop output and input held "
        f"at the state drawn for it, the launch making one edge at the slew that OpenSTA gives "
        f"its Q pin, and every D pin loaded by a kit flip-flop. The path is the one that "
        f"switched, read back from the simulated crossings, and OpenSTA times that same path "
        f"with `report_checks` through each of its pins at the edge that the pin's net makes. "
        f"Delays run from the launch's Q to the capture's D. As ranked says whether the path "
        f"that switched is the one the logic simulation ranked.",
        "",
        "| Launch | Capture | Edge at Q | Stages | As ranked | Q slew (ps) | OpenSTA (ps) "
        "| ngspice (ps) | Error |",
        "| --- | --- | --- | ---: | --- | ---: | ---: | ---: | ---: |",
    ]
    for row in rows:
        lines.append(f"| {row['launch']} ({row['launch_net']}) | {row['capture']} "
                     f"({row['capture_net']}) | {row['edge']} | {row['stages']} | "
                     f"{'yes' if row['estimated'] else 'no'} | "
                     f"{row['slew'] * 1e12:.1f} | {row['sta'] * 1e12:.1f} | "
                     f"{row['spice'] * 1e12:.1f} | {row['error']:+.2f}% |")
    verdict = ("every path lies within" if not failures(result) else
               f"{len(failures(result))} paths miss")
    lines += [
        "",
        f"The worst error is {worst_row['error']:+.2f}% ({worst_row['launch']} to "
        f"{worst_row['capture']}, {worst_row['edge']} at Q), and {verdict} "
        f"{LIMIT_PERCENT:.0f}% of ngspice"
        + (" (gated at this corner)." if gated else " (reported, not gated, at this corner)."),
        "",
        "## OpenSTA's worst path",
        "",
        f"OpenSTA's worst path to a flip-flop runs from {top['start']} to {top['end']} through "
        f"{top['stages']} gates and arrives at {top['arrival'] * 1e12:.1f} ps after the clock "
        f"edge. {top['sensitised']} of {top['draws']} drawn states toggle every net on it.",
    ]
    for instance, cell, pin, side, net, proved in top["reconvergent"]:
        lines.append(f"At {instance} ({cell}) the path enters {pin} while {side} is {net}, a "
                     f"net earlier on the same path. "
                     + ("No values of the side inputs between them, before or after the launch, "
                        "carry the edge from there through this stage, so the stage is false "
                        "and the path with it." if proved else
                        "Some values of the side inputs between them carry the edge from there "
                        "through this stage, so this stage alone does not make the path "
                        "false."))
    lines += [
        f"OpenSTA times the latest of the true paths above ({longest['launch']} to "
        f"{longest['capture']}) at {longest['arrival'] * 1e12:.1f} ps after the clock edge, "
        f"{(top['arrival'] - longest['arrival']) * 1e12:.1f} ps before its worst path. That "
        f"gap is what a false-path-aware vector search would close.",
        "",
        f"Read after the kit's whole library, ours makes OpenSTA print Warning 1111 "
        f"{result['warnings_1111']} times: where a pin's `when` groups differ from the "
        f"kit's, OpenSTA cannot match the timing groups of the two cells of one name.",
    ]
    if result.get("bounds"):
        lines += bounds_text(result["bounds"])
    lines += ["", f"Made by `{command}` at commit {commit}.", ""]
    return "\n".join(lines)


def bounds_text(rows):
    chosen = sorted({name for row in rows if row["true"] is not None for name in row["chosen"]})
    lines = [
        "",
        "## Off-path loads switching and held",
        "",
        "Each path is also simulated alone. Its gates keep the side levels of the true state "
        "that switched it (OpenSTA's worst path, which no state switches, takes for each gate "
        "the side levels that carry the edge), and every other gate or flip-flop that reads "
        "one of its nets is present as a load. A load gate's other inputs are set so that the "
        "path net moves its output (loads switching) or so that its output holds (loads "
        "held, except inverters and buffers, which have no other input and switch in both), "
        "and it drives a capacitor of its own readers' pin capacitance from the "
        "Liberty that OpenSTA reads. The two cases are findings for the pin capacitance we "
        "write, not a gate. OpenSTA times each path through the same pins at the same edges, "
        "and Loads counts the gates and flip-flops that read the path's nets.",
        "",
        "| Path | Launch | Capture | Edge at Q | Stages | Loads | OpenSTA (ps) | True states (ps) "
        "| Loads switching (ps) | Error | Loads held (ps) | Error |",
        "| --- | --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |",
    ]
    for row in rows:
        true = "false path" if row["true"] is None else f"{row['true'] * 1e12:.1f}"
        lines.append(f"| {row['label']} | {row['launch']} | {row['capture']} | {row['edge']} | "
                     f"{row['stages']} | {row['loads']} | {row['sta'] * 1e12:.1f} | {true} | "
                     f"{row['switching'] * 1e12:.1f} | {row['switching_error']:+.2f}% | "
                     f"{row['held'] * 1e12:.1f} | {row['held_error']:+.2f}% |")
    switching = [row["switching_error"] for row in rows]
    held = [row["held_error"] for row in rows]
    true = [row for row in rows if row["true"] is not None]
    between = sum(1 for row in true
                  if min(row["held"], row["switching"]) <= row["true"]
                  <= max(row["held"], row["switching"]))
    lines += [
        "",
        f"With every load switching OpenSTA lies {min(switching):+.2f}% to "
        f"{max(switching):+.2f}% from ngspice, and with every load held {min(held):+.2f}% to "
        f"{max(held):+.2f}%. The true-state delay lies between the two cases on {between} of "
        f"{len(true)} true-path runs."
        + (f" On the true paths, {', '.join(chosen)} took side levels chosen to carry the "
           "edge, since their levels in the true state changed with it." if chosen else
           " Every gate of the true paths kept its side levels from the true state."),
    ]
    return lines
