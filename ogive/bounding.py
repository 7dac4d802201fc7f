"""gcd's paths with every off-path load gate switching, or every one held."""

import itertools
from pathlib import Path

from .gatelevel import FLOP, FLOP_PINS, Design, Logic, NetlistError, toggles
from .paths import Instance

MODES = ("switching", "held")
CLOCK = "clk"
LEVEL = {0: "1'b0", 1: "1'b1"}


class BoundingError(Exception):
    pass


def output_of(gate, levels):
    """A logic gate's output for {input pin: level}."""
    index = 0
    for pin in gate.input_pins:
        index = 2 * index + levels[pin]
    return int(gate.table[index])


def moves(gate, pins, levels):
    """Whether the output follows the pins that read the path net, at these other levels."""
    low = output_of(gate, {**levels, **dict.fromkeys(pins, 0)})
    high = output_of(gate, {**levels, **dict.fromkeys(pins, 1)})
    return low != high


def other_levels(gate, pins, mode):
    """Levels of a gate's other pins that let the path net move its output, or hold it.

    A gate with no other input (an inverter or a buffer) follows the path net in both modes.
    Several levels do either. We take the one that the most single flips of another pin leave
    in the same mode, the first in pin order where they tie, so a held NAND3 gets both other
    inputs low and not one low and one high.
    """
    if mode not in MODES:
        raise BoundingError(f"mode {mode!r} is not one of {', '.join(MODES)}")
    unknown = sorted(set(pins) - set(gate.input_pins))
    if unknown or not pins:
        raise BoundingError(f"{gate.name} ({gate.cell}) has no input pin {unknown or pins}")
    others = [pin for pin in gate.input_pins if pin not in pins]
    if not others:
        return {}
    wanted = mode == "switching"
    best = None
    for values in itertools.product((0, 1), repeat=len(others)):
        levels = dict(zip(others, values))
        if moves(gate, pins, levels) != wanted:
            continue
        score = sum(moves(gate, pins, {**levels, pin: 1 - levels[pin]}) == wanted
                    for pin in others)
        if best is None or score > best[0]:
            best = (score, levels)
    if best is None:
        raise BoundingError(f"{gate.name} ({gate.cell}): no levels of its other pins "
                            f"{'let ' + '/'.join(pins) + ' move' if wanted else 'hold'} "
                            f"its output")
    return best[1]


def sta_stages(design, path):
    """An OpenSTA path as (instance, input pin, output net) from the launch, as read_back gives."""
    by_name = {instance.name: instance for instance in design.instances}
    stages, entry = [], None
    for row in path.rows[1:-1]:
        name, pin = row.pin.rsplit("/", 1)
        instance = by_name.get(name)
        if instance is None:
            raise BoundingError(f"{row.pin} names no instance of {design.name}")
        if entry is None:
            entry = (name, pin)
            continue
        if entry[0] != name:
            raise BoundingError(f"{design.name}: {entry[0]}/{entry[1]} is followed by "
                                f"{row.pin}, not by an output of the same gate")
        stages.append((name, entry[1], design.net(instance.pins[pin])))
        entry = None
    if entry is not None or not stages:
        raise BoundingError(f"{design.name}: the path to {path.end} has no whole stage")
    return stages


def chain(design, logic, launch_flop, capture_flop, stages, mode, sides=None):
    """A design of one path and every load of its nets, and the extra load of each load gate.

    stages come as read_back gives them. sides maps a path gate to levels of its side pins
    from a true state; a gate whose true levels do not carry the edge, or that is not in
    sides, gets the levels that carry it. Each load gate drives a capacitor of the pin
    capacitance of its real readers, as the capacitance function gives it.
    Returns (design, {load gate output: [(cell, pin)] of its real readers}, path gates whose
    side levels were chosen here).
    """
    sides = sides or {}
    gates = {gate.name: gate for gate in logic.gates}
    flops = {flop.name: flop for flop in design.flops}
    for name in (launch_flop, capture_flop):
        if name not in flops:
            raise BoundingError(f"{design.name}: {name} is no flip-flop")
    launch = design.net(flops[launch_flop].pins[FLOP_PINS["output"]])
    nets = [launch] + [net for _, _, net in stages]
    if design.net(flops[capture_flop].pins[FLOP_PINS["data"]]) != nets[-1]:
        raise BoundingError(f"{design.name}: the path ends at {nets[-1]}, not at "
                            f"{capture_flop}'s D")

    readers = {}
    for gate in logic.gates:
        for pin, net in zip(gate.input_pins, gate.inputs):
            readers.setdefault(net, []).append((gate.name, pin))
    for flop in design.flops:
        net = design.net(flop.pins[FLOP_PINS["data"]])
        readers.setdefault(net, []).append((flop.name, FLOP_PINS["data"]))

    def flop_instance(name, data, output):
        return Instance(name, FLOP, {FLOP_PINS["data"]: data, FLOP_PINS["output"]: output,
                                     FLOP_PINS["clock"]: CLOCK})

    instances = [flop_instance(launch_flop, "1'b0", launch)]
    chosen = []
    on_path = set()
    for (name, pin, net), previous in zip(stages, nets):
        gate = gates.get(name)
        if gate is None or gate.output != net or pin not in gate.input_pins:
            raise BoundingError(f"{design.name}: stage {name}/{pin} to {net} is no gate of "
                                "the design")
        if gate.inputs[gate.input_pins.index(pin)] != previous:
            raise BoundingError(f"{design.name}: {name}/{pin} does not read {previous}")
        levels = {side: level for side, level in sides.get(name, {}).items() if side != pin}
        if set(levels) != set(gate.input_pins) - {pin} or not moves(gate, [pin], levels):
            levels = other_levels(gate, [pin], "switching")
            chosen.append(name)
        pins = {side: LEVEL[level] for side, level in levels.items()}
        instances.append(Instance(name, gate.cell, {**pins, pin: previous,
                                                    gate.output_pin: net}))
        on_path.add((name, pin))
    on_path.add((capture_flop, FLOP_PINS["data"]))
    instances.append(flop_instance(capture_flop, nets[-1], f"{capture_flop}_q"))

    # every other reader of a path net, as a load
    fanout, count = {}, 0
    for net in nets:
        by_reader = {}
        for name, pin in readers.get(net, []):
            if (name, pin) not in on_path:
                by_reader.setdefault(name, []).append(pin)
        for name, pins in sorted(by_reader.items()):
            count += 1
            copy = f"load{count}_{name}"
            if name in flops:
                instances.append(flop_instance(copy, net, f"{copy}_q"))
                continue
            gate = gates[name]
            levels = other_levels(gate, pins, mode)
            output = f"{copy}_y"
            instances.append(Instance(copy, gate.cell, {
                **{side: LEVEL[level] for side, level in levels.items()},
                **dict.fromkeys(pins, net), gate.output_pin: output}))
            fanout[output] = sorted(readers.get(gate.output, []))
    built = Design(name=f"{design.name}_{launch_flop}_{capture_flop}_{mode}", inputs=[CLOCK],
                   outputs=[], instances=instances)
    return built, fanout, chosen


def fanout_farads(fanout, design, capacitance):
    """{load gate output: farads} from capacitance(cell, pin) of its real readers."""
    cells = {instance.name: instance.cell for instance in design.instances}
    return {net: sum(capacitance(cells[name], pin) for name, pin in readers)
            for net, readers in fanout.items()}


def sources_state(built, launch, edge):
    """Every flip-flop output of a chain low, the launch at the level it leaves."""
    state = {}
    for flop in built.flops:
        state[flop.pins[FLOP_PINS["output"]]] = 0
    state[launch] = 0 if edge == "rise" else 1
    return state


def chain_toggles(built, cells, launch, edge):
    """{net: edge} of the chain's own logic, and the check that every path net toggles."""
    try:
        logic = Logic(built, cells)
        return logic, toggles(logic, sources_state(built, launch, edge), launch)
    except NetlistError as error:
        raise BoundingError(str(error)) from error


def path_toggles(built, cells, launch, edge, stages):
    logic, toggled = chain_toggles(built, cells, launch, edge)
    for name, pin, net in stages:
        if net not in toggled:
            raise BoundingError(f"{built.name}: {name} ({net}) holds when {launch} makes a "
                                f"{edge} edge")
    return logic, toggled


def library_capacitance(path, cap_unit):
    """{(cell, pin): farads} of every input pin of a Liberty file."""
    from liberty.parser import parse_liberty

    path = Path(path)
    if not path.is_file():
        raise BoundingError(f"{path}: no such Liberty file")
    found = {}
    library = parse_liberty(path.read_text())
    for cell in library.get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        for pin in cell.get_groups("pin"):
            if str(pin.get("direction")).strip('"') != "input":
                continue
            value = pin.get("capacitance")
            if value is None:
                raise BoundingError(f"{path}: {name} pin {pin.args[0]} has no capacitance")
            found[(name, str(pin.args[0]).strip('"'))] = float(value) * cap_unit
    if not found:
        raise BoundingError(f"{path}: no input pin")
    return found


def measure(kit, corner, runner, design, cells, libraries, netlist, folder, items, shape,
            log=print):
    """Each path with its loads switching and held, in ngspice and in OpenSTA.

    items hold (label, edge, launch flop, capture flop, stages, side levels by gate). Returns
    a row per item with OpenSTA's delay and Q slew and ngspice's delay in each mode.
    """
    from .design_deck import arrivals, jobs_for
    from .truepaths import edged_pins, run_sta, sta_delay

    logic = Logic(design, cells)
    capacitance = {}
    for path in libraries:
        capacitance.update(library_capacitance(path, corner.header.cap_unit))

    def farads(cell, pin):
        if (cell, pin) not in capacitance:
            raise BoundingError(f"no capacitance of {cell} pin {pin} in "
                                f"{', '.join(str(path) for path in libraries)}")
        return capacitance[(cell, pin)]

    # chains, their edges and OpenSTA along each path
    plans = []
    for label, edge, launch_flop, capture_flop, stages, sides in items:
        launch = design.net(next(flop for flop in design.flops
                                 if flop.name == launch_flop).pins[FLOP_PINS["output"]])
        chains = {}
        for mode in MODES:
            built, fanout, chosen = chain(design, logic, launch_flop, capture_flop, stages, mode,
                                          sides)
            _, toggled = path_toggles(built, cells, launch, edge, stages)
            chains[mode] = (built, fanout_farads(fanout, design, farads), toggled)
        toggled = chains["held"][2]
        if any(chains["switching"][2][net] != toggled[net] for _, _, net in stages):
            raise BoundingError(f"{label}: the path's edges differ between the two load modes")
        plans.append((label, edge, launch_flop, capture_flop, stages, launch, chains, chosen,
                      edged_pins(design, stages, toggled)))
    _, timed = run_sta(libraries, netlist, Path(folder) / "sta_bounds",
                       [(label, edge, launch_flop, capture_flop, pins)
                        for label, edge, launch_flop, capture_flop, _, _, _, _, pins in plans])

    # ngspice of each chain
    jobs = []
    for label, edge, launch_flop, capture_flop, stages, launch, chains, _, _ in plans:
        _, slew = sta_delay(timed[label], launch_flop, capture_flop)
        for mode in MODES:
            built, extra, toggled = chains[mode]
            nets = {net: toggled[net] for _, _, net in stages}
            jobs += jobs_for(kit, corner, built, sources_state(built, launch, edge), launch,
                             edge, [slew], shape, nets, extra=extra)
    results = iter(zip(jobs, runner.run(jobs, label=f"gcd bounds {corner.name}")))

    rows = []
    for label, edge, launch_flop, capture_flop, stages, launch, chains, chosen, _ in plans:
        sta, slew = sta_delay(timed[label], launch_flop, capture_flop)
        row = {"label": label, "edge": edge, "launch": launch_flop, "capture": capture_flop,
               "stages": len(stages), "slew": slew, "sta": sta, "chosen": chosen,
               "loads": sum(1 for instance in chains["held"][0].instances
                            if instance.name.startswith("load"))}
        for mode in MODES:
            job, values = next(results)
            row[mode] = arrivals(job, values)[stages[-1][2]][0]
            row[f"{mode}_error"] = 100.0 * (sta - row[mode]) / row[mode]
        rows.append(row)
        log(f"{corner.name} {label} bounds: OpenSTA {sta * 1e12:.1f} ps, loads switching "
            f"{row['switching'] * 1e12:.1f} ps ({row['switching_error']:+.2f}%), held "
            f"{row['held'] * 1e12:.1f} ps ({row['held_error']:+.2f}%)")
    return rows
