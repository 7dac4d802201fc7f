"""Multiple-input switching: vector-transition tables, skew sweeps and rule errors."""

import itertools
import math
from pathlib import Path

import numpy as np

from . import cells, grid, rules
from .liberty import read_table
from . import waveform as wave
from .characterize import (DRIVE_OHMS, FALLBACK_METHOD, FAST_OHMS, OPTIONS, SELF_FARADS,
                           SETTLE_TAUS, SETTLED_SHARE, STEP_SLEW_SHARE, STEPS_PER_EDGE,
                           _format, _time, slew_thresholds)
from .spice import START, Job, render

# study points: positions in the kit's template index, which every refined index keeps
POSITIONS = (0, 2, 4)

TWO_INPUT_SKEWS = 21
THREE_INPUT_SKEWS = 9
REACH = 1.5

# single-input transitions against the Liberty arc of the same state, both measured by us
LIBERTY_AGREEMENT = 0.01


class StudyError(Exception):
    pass


def study_points(corner, slews, loads, positions=POSITIONS):
    """Three slews and three loads of the kit index, each found in the refined index."""
    found = []
    for kit_index, refined in ((corner.slews, slews), (corner.loads, loads)):
        axis = []
        for position in positions:
            value = kit_index[position]
            near = [point for point in refined if math.isclose(point, value, rel_tol=1e-6)]
            if not near:
                raise StudyError(f"{value:g} of the kit index is not in the refined index")
            axis.append(near[0])
        found.append(axis)
    return found


def skew_values(count, reach):
    """Skews from -reach to +reach, quadratically denser near zero."""
    steps = np.linspace(-1.0, 1.0, count)
    return [float(reach * np.sign(step) * step * step) for step in steps]


def sweep_offsets(switching, reach):
    """Offsets of each switching pin from the first one, for every point of the sweep."""
    first, others = switching[0], switching[1:]
    if len(others) == 1:
        return [{first: 0.0, others[0]: skew} for skew in skew_values(TWO_INPUT_SKEWS, reach)]
    if len(others) == 2:
        values = skew_values(THREE_INPUT_SKEWS, reach)
        return [{first: 0.0, others[0]: one, others[1]: two} for one in values for two in values]
    raise StudyError(f"no sweep for {len(switching)} switching inputs")


def input_sources(corner, cell, transition, slew, offsets, shape):
    """PWL text of each switching pin and the end of the latest input edge.

    offsets places each pin's 50% crossing, and the earliest edge starts a fifth of a full
    edge plus 10 ps into the transient.
    """
    header = corner.header
    vdd = corner.vdd
    lower_rise, upper_rise, lower_fall, upper_fall = slew_thresholds(header)
    middle = header.threshold("input_threshold_pct_rise")
    start_state = cells.state_dict(cell, transition.v0)
    end_state = cells.state_dict(cell, transition.v1)
    full = wave.duration(shape, slew, lower_rise, upper_rise)
    lead = min(offsets.values())
    first_start = 0.2 * full + 10e-12
    sources = []
    latest_end = 0.0
    for pin in transition.switching:
        input_rising = end_state[pin] == 1
        lower, upper = (lower_rise, upper_rise) if input_rising else (lower_fall, upper_fall)
        to_middle = wave.crossing(shape, middle, slew, lower, upper)
        begin = first_start + offsets[pin] - lead
        start_level = vdd * start_state[pin]
        pairs = [(0.0, start_level)]
        pairs += wave.edge(shape, begin, slew, vdd, input_rising, lower, upper)
        times = [_time(time) for time, _ in pairs]
        if any(float(b) <= float(a) for a, b in zip(times, times[1:])):
            raise ValueError(f"input edge times do not rise at slew {slew}")
        latest_end = max(latest_end, pairs[-1][0])
        sources.append({"pin": pin, "direction": "rise" if input_rising else "fall",
                        "pwl": " ".join(f"{time} {_format(level)}"
                                        for time, (_, level) in zip(times, pairs)),
                        "middle": begin + to_middle})
    return sources, latest_end


def deck_for(corner, cell, transition, runs, shape, window=1.0, options=OPTIONS, held=False):
    """One deck of transients, each from the DC state of v0.

    runs holds (slew, load, {pin: offset of its 50% crossing}) per transient. A held
    transition, whose output ends where it started, measures the output's extremes instead
    of its arrival.
    """
    header = corner.header
    vdd = corner.vdd
    lower_rise, upper_rise, lower_fall, upper_fall = slew_thresholds(header)
    if header.threshold("input_threshold_pct_rise") != header.threshold("input_threshold_pct_fall"):
        raise ValueError("input thresholds differ between rise and fall")
    middle = header.threshold("input_threshold_pct_rise")
    edge = cells.edge(cell, transition.v0, transition.v1)
    if (edge is None) != held:
        raise StudyError(f"{cell.name} {transition.name} "
                         f"{'changes' if held else 'leaves'} the output "
                         f"{'' if held else 'un'}changed")
    rising = edge == "rise"
    level = vdd * cells.output(cell, transition.v0)
    start_state = cells.state_dict(cell, transition.v0)

    rendered, expected = [], {}
    for number, (slew, load, offsets) in enumerate(runs):
        settle = window * SETTLE_TAUS * DRIVE_OHMS * (load + SELF_FARADS)
        sources, latest_end = input_sources(corner, cell, transition, slew, offsets, shape)
        end = latest_end + settle
        step = max(STEP_SLEW_SHARE * slew, FAST_OHMS * (load + SELF_FARADS)) / STEPS_PER_EDGE
        tag = f"r{number}"
        skews = ", ".join(f"{pin} {1e12 * (offsets[pin] - offsets[transition.switching[0]]):+.1f} ps"
                          for pin in transition.switching[1:])
        rendered.append({"tag": tag, "load": _format(load), "step": _format(step),
                         "stop": _time(latest_end + 1.02 * settle), "end": _time(end),
                         "sources": sources,
                         "comment": f"run {number}: slew {_format(slew)} load {_format(load)}"
                                    + (f" skew {skews}" if skews else "")})
        if held:
            expected[f"{tag}_i"] = (level, SETTLED_SHARE * vdd, START)
            expected[f"{tag}_v"] = (level, SETTLED_SHARE * vdd)
        else:
            expected[f"{tag}_i"] = (0.0 if rising else vdd, SETTLED_SHARE * vdd, START)
            expected[f"{tag}_v"] = (vdd if rising else 0.0, SETTLED_SHARE * vdd)
        measured = ["x", "n"] if held else ["a", "s"]
        for kind in measured + [f"t{pin.lower()}" for pin in transition.switching]:
            expected[f"{tag}_{kind}"] = None

    output_rising_share = header.threshold(
        "output_threshold_pct_rise" if rising else "output_threshold_pct_fall")
    out_lower, out_upper = (lower_rise, upper_rise) if rising else (lower_fall, upper_fall)
    statics = [(pin, _format(vdd * level)) for pin, level in start_state.items()
               if pin not in transition.switching]
    nodes = ["0" if port == "VSS" else port.lower() for port in cell.ports]
    deck = render("held.sp" if held else "switching.sp", cell=cell.name,
                  title=transition.name, corner=corner.name, level=_format(level),
                  section=corner.section, temp=_format(corner.temp), options=options,
                  vdd=_format(vdd), statics=statics, switching=transition.switching,
                  nodes=" ".join(nodes), output=cell.output, runs=rendered, v0=transition.v0,
                  input_mid=_format(vdd * middle),
                  output_mid=_format(vdd * output_rising_share), output_dir=edge,
                  slew_from=_format(vdd * (out_lower if rising else out_upper)),
                  slew_to=_format(vdd * (out_upper if rising else out_lower)))
    return deck, expected


def job_for(corner, cell, transition, runs, shape, name):
    deck, expected = deck_for(corner, cell, transition, runs, shape)
    longer, _ = deck_for(corner, cell, transition, runs, shape, window=4.0)
    fallback, _ = deck_for(corner, cell, transition, runs, shape, window=4.0,
                           options=f"{OPTIONS} method={FALLBACK_METHOD}")
    return Job(name=name, deck=deck, expected=expected, longer=longer, fallback=fallback,
               tags={"transition": transition, "runs": runs})


def glitches(runner, corner, cell, steps, point, shape):
    """Largest excursion of a held output from its level, in volts, per transition."""
    slew, load = point
    jobs = []
    for transition in steps:
        runs = [(slew, load, {pin: 0.0 for pin in transition.switching})]
        deck, expected = deck_for(corner, cell, transition, runs, shape, held=True)
        longer, _ = deck_for(corner, cell, transition, runs, shape, window=4.0, held=True)
        jobs.append(Job(name=f"{cell.name} {transition.name} {corner.name} held", deck=deck,
                        expected=expected, longer=longer, tags={"transition": transition}))
    results = runner.run(jobs, label=f"{cell.name} held outputs")
    found = {}
    for job, values in zip(jobs, results):
        found[job.tags["transition"].name] = glitch(job.tags["transition"], cell, corner.vdd,
                                                    values)
    return found


def glitch(transition, cell, vdd, values):
    level = vdd * cells.output(cell, transition.v0)
    highest, lowest = values["r0_x"], values["r0_n"]
    if not (math.isfinite(highest) and math.isfinite(lowest)) or highest < lowest:
        raise StudyError(f"{cell.name} {transition.name}: output extremes {highest}, {lowest}")
    return max(highest - level, level - lowest)


def read_runs(job, values):
    """Per transient: input crossings, the output arrival and the output slew, in seconds."""
    transition = job.tags["transition"]
    found = []
    for number, (slew, load, offsets) in enumerate(job.tags["runs"]):
        tag = f"r{number}"
        arrival = {pin: values[f"{tag}_t{pin.lower()}"] for pin in transition.switching}
        record = {"slew": slew, "load": load, "arrival": arrival, "offset": offsets,
                  "spice": values[f"{tag}_a"], "slew_out": values[f"{tag}_s"]}
        numbers = list(arrival.values()) + [record["spice"], record["slew_out"]]
        if not all(math.isfinite(value) for value in numbers) or record["slew_out"] <= 0:
            raise StudyError(f"{job.name}: unusable measurement in run {number}: {record}")
        # the deck places every crossing; a measured one elsewhere means a wrong source
        reference = arrival[transition.switching[0]] - offsets[transition.switching[0]]
        for pin in transition.switching:
            if abs(arrival[pin] - (reference + offsets[pin])) > 0.05e-12:
                raise StudyError(f"{job.name}: {pin} crosses at {arrival[pin]:.6g} s, "
                                 f"not at its offset {offsets[pin]:.6g} s")
        found.append(record)
    return found


def transition_table(runner, corner, cell, points, shape):
    """D(v0 -> v1) and output slew of every toggling transition, all inputs crossing together.

    Returns {(slew, load): {(v0, v1): {"delay": .., "slew_out": ..}}}.
    """
    jobs = []
    for transition in cells.transitions(cell):
        runs = [(slew, load, {pin: 0.0 for pin in transition.switching})
                for slew, load in points]
        jobs.append(job_for(corner, cell, transition, runs, shape,
                            f"{cell.name} {transition.name} {corner.name} table"))
    results = runner.run(jobs, label=f"{cell.name} transitions")
    table = {point: {} for point in points}
    for job, values in zip(jobs, results):
        transition = job.tags["transition"]
        for record in read_runs(job, values):
            crossing = float(np.mean(list(record["arrival"].values())))
            delay = record["spice"] - crossing
            if delay <= 0:
                raise StudyError(f"{job.name}: delay {delay:.4g} s at slew {record['slew']:g}, "
                                 f"load {record['load']:g}")
            table[(record["slew"], record["load"])][(transition.v0, transition.v1)] = {
                "delay": delay, "slew_out": record["slew_out"]}
    return table


def liberty_arcs(path, cell, header):
    """Unconditional arcs of a Liberty file we wrote.

    Returns {(pin, output edge, when): {"delay": table, "slew_out": table}}, each table a
    tuple of slews, loads and values in seconds and farads, with when None for the
    unconditional group.
    """
    from liberty.parser import parse_liberty

    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} is missing; the Liberty-STA column needs the written library")
    library = parse_liberty(path.read_text())
    found = [group for group in library.get_groups("cell")
             if str(group.args[0]).strip('"') == cell.name]
    if not found:
        raise StudyError(f"{path} holds no cell {cell.name}")
    arcs = {}
    for pin in found[0].get_groups("pin"):
        for timing in pin.get_groups("timing"):
            related = str(timing.get("related_pin")).strip('"')
            condition = timing.get("when")
            condition = None if condition is None else str(condition).strip('"')
            for edge in ("rise", "fall"):
                arcs[(related, edge, condition)] = {
                    "delay": read_table(timing, f"cell_{edge}", header, f"{path} {related}"),
                    "slew_out": read_table(timing, f"{edge}_transition", header,
                                           f"{path} {related}")}
    missing = [pin for pin in cell.inputs
               if not any(key[:2] == (pin, "rise") for key in arcs)
               or not any(key[:2] == (pin, "fall") for key in arcs)]
    if missing:
        raise StudyError(f"{path}: no arc of {missing} in {cell.name}")
    return arcs


def arcs_at(arcs, slew, load, quantity="delay", early=False):
    """Per-arc values at one point, {(pin, output edge): value}, as OpenSTA would take them.

    With no side input held, OpenSTA takes every group of a pin, the unconditional one and
    each `when` group, and keeps the largest for the late arrival and the smallest for the
    early one.
    """
    found = {}
    pick = min if early else max
    for (pin, edge, condition), tables in arcs.items():
        value = float(grid.bilinear(*tables[quantity], slew, load))
        found[(pin, edge)] = pick(value, found.get((pin, edge), value))
    return found


def state_arc(arcs, cell, transition):
    """The Liberty group of a single-input transition's own side state."""
    pin = transition.switching[0]
    edge = cells.edge(cell, transition.v0, transition.v1)
    side = {name: level for name, level in cells.state_dict(cell, transition.v0).items()
            if name != pin}
    conditions = [key for key in arcs if key[:2] == (pin, edge) and key[2] is not None]
    if not conditions:
        return arcs[(pin, edge, None)]
    key = (pin, edge, cells.when(side))
    if key not in arcs:
        raise StudyError(f"{cell.name}: no Liberty group of {pin} when {cells.when(side)}")
    return arcs[key]


def liberty_agreement(cell, table, arcs):
    """Worst share by which a single-input transition's delay or slew differs from Liberty."""
    worst = (0.0, None)
    for (slew, load), entries in table.items():
        for quantity in ("delay", "slew_out"):
            for transition in cells.transitions(cell):
                if len(transition.switching) != 1:
                    continue
                written = grid.bilinear(*state_arc(arcs, cell, transition)[quantity], slew,
                                        load)
                measured = entries[(transition.v0, transition.v1)][quantity]
                share = (written - measured) / measured
                if abs(share) > abs(worst[0]):
                    worst = (share, f"{quantity} of {transition.name} at {slew * 1e12:.1f} ps, "
                                    f"{load * 1e15:.1f} fF")
    return worst


def reach(cell, transition, entries, slew):
    """Skew range: REACH times the full input edge plus the larger single-input delay."""
    edge = cells.edge(cell, transition.v0, transition.v1)
    single = [entries[(other.v0, other.v1)]["delay"] for other in cells.transitions(cell)
              if len(other.switching) == 1 and other.switching[0] in transition.switching
              and cells.edge(cell, other.v0, other.v1) == edge]
    if not single:
        raise StudyError(f"{cell.name} {transition.name}: no single-input delay to scale by")
    return REACH * (slew / 0.6 + max(single))


def settle_share(header, edge):
    """Share of the output slew from the delay threshold to the far slew threshold."""
    lower_rise, upper_rise, lower_fall, upper_fall = slew_thresholds(header)
    middle = header.threshold(f"output_threshold_pct_{edge}")
    if edge == "rise":
        return (upper_rise - middle) / (upper_rise - lower_rise)
    return (middle - lower_fall) / (upper_fall - lower_fall)


def overlaps(cell, transition, arrival, entries, share):
    """Whether some input step crosses 50% before the output settles from the step before it.

    The output settles from step j at its arrival plus the delay of the first transition from
    s_(j-1) that changes the output, and the part of that transition's output slew up to the
    far slew threshold. A step after which the output no longer changes has nothing to settle.
    Tied inputs are one step, so a point with every input tied has no such pair.
    """
    groups = rules.arrival_groups(transition, arrival)
    states = rules.group_states(cell, transition, groups)
    times = [max(arrival[pin] for pin in group) for group in groups]
    for j in range(1, len(groups)):
        start = cells.output(cell, states[j - 1])
        changed = [k for k in range(j, len(states)) if cells.output(cell, states[k]) != start]
        if not changed:
            continue
        step = entries[(states[j - 1], states[changed[0]])]
        settled = times[j - 1] + step["delay"] + share * step["slew_out"]
        if min(arrival[pin] for pin in groups[j]) < settled:
            return True
    return False


def evaluate(cell, transition, record, entries, arcs, early_arcs, share):
    """The rules' predictions of one sweep point, with errors against ngspice."""
    arrival = record["arrival"]
    delays = {key: entry["delay"] for key, entry in entries.items()}
    predictions = rules.predict(cell, delays, arcs, transition, arrival, early_arcs)
    group, decided_at = rules.deciding_group(cell, transition, arrival)
    deciding = max(group, key=lambda pin: arrival[pin])
    order = rules.arrival_order(transition, arrival)
    spice = record["spice"]
    delay = spice - decided_at
    # Where inputs switch both ways, an earlier input can settle the output before the
    # deciding input arrives (a21oi 010->101 falls on A1 before B1). The percentage is then
    # taken of the delay from the first input, and the row says so.
    early = delay <= 0
    if early:
        delay = spice - arrival[order[0]]
    if delay <= 0:
        raise StudyError(f"{cell.name} {transition.name}: output at {spice:.6g} s is not after "
                         f"its first input {order[0]} at {arrival[order[0]]:.6g} s")
    reference = transition.switching[0]
    return {
        "settled_early": early,
        "overlap": overlaps(cell, transition, arrival, entries, share),
        "skew": {pin: arrival[pin] - arrival[reference] for pin in transition.switching[1:]},
        "offset": {pin: record["offset"][pin] - record["offset"][reference]
                   for pin in transition.switching[1:]},
        "arrival": arrival, "spice": spice, "deciding": deciding,
        "predictions": predictions,
        "error_ps": {rule: 1e12 * (value - spice) for rule, value in predictions.items()},
        "error_pct": {rule: 100.0 * (value - spice) / delay for rule, value in predictions.items()},
    }


def hazard(cell, transition):
    """Whether some arrival order makes the output change more than once."""
    for order in itertools.permutations(transition.switching):
        levels = [cells.output(cell, state)
                  for state in cells.prefixes(cell, transition, list(order))]
        if sum(a != b for a, b in zip(levels, levels[1:])) > 1:
            return True
    return False


def sweeps(runner, corner, cell, points, table, arcs, shape, steps=None):
    """Skew sweeps of every transition with two or more switching inputs, one deck each."""
    steps = steps or [step for step in cells.transitions(cell) if len(step.switching) >= 2]
    jobs = []
    for transition in steps:
        for slew, load in points:
            entries = table[(slew, load)]
            offsets = sweep_offsets(transition.switching,
                                    reach(cell, transition, entries, slew))
            runs = [(slew, load, offset) for offset in offsets]
            jobs.append(job_for(corner, cell, transition, runs, shape,
                                f"{cell.name} {transition.name} {corner.name} sweep at "
                                f"{slew * 1e12:.1f} ps, {load * 1e15:.1f} fF"))
    results = runner.run(jobs, label=f"{cell.name} sweeps")

    found = []
    for job, values in zip(jobs, results):
        transition = job.tags["transition"]
        slew, load, _ = job.tags["runs"][0]
        edge = cells.edge(cell, transition.v0, transition.v1)
        rows = [evaluate(cell, transition, record, table[(slew, load)],
                         arcs_at(arcs, slew, load), arcs_at(arcs, slew, load, early=True),
                         settle_share(corner.header, edge))
                for record in read_runs(job, values)]
        found.append({"name": transition.name,
                      "edge": cells.edge(cell, transition.v0, transition.v1),
                      "hazard": hazard(cell, transition),
                      "switching": transition.switching, "reference": transition.switching[0],
                      "slew": slew, "load": load, "rows": rows})
    return found, sum(len(job.tags["runs"]) for job in jobs)


def study(runner, corner, cell, index, liberty_path, shape, points=None, steps=None):
    """Transition tables and skew sweeps of one cell, as a study record."""
    if points is None:
        slews, loads = study_points(corner, *index)
        points = [(slew, load) for slew in slews for load in loads]
    arcs = liberty_arcs(liberty_path, cell, corner.header)
    table = transition_table(runner, corner, cell, points, shape)
    agreement, where = liberty_agreement(cell, table, arcs)
    if abs(agreement) > LIBERTY_AGREEMENT:
        raise StudyError(f"{cell.name}: single-input transition {where} differs from its "
                         f"Liberty arc by {100 * agreement:+.2f}%")
    found, swept = sweeps(runner, corner, cell, points, table, arcs, shape, steps)

    # held outputs: the one-input ones are static hazards, at the fastest slew and least load
    held = cells.held(cell)
    hazards = [transition for transition in held if len(transition.switching) == 1]
    quickest = (min(slew for slew, _ in points), min(load for _, load in points))
    excursions = glitches(runner, corner, cell, hazards, quickest, shape) if hazards else {}
    transitions_out = []
    for transition in cells.transitions(cell):
        transitions_out.append({
            "name": transition.name, "v0": transition.v0, "v1": transition.v1,
            "edge": cells.edge(cell, transition.v0, transition.v1),
            "switching": transition.switching,
            "points": [{"slew": slew, "load": load,
                        **table[(slew, load)][(transition.v0, transition.v1)]}
                       for slew, load in points]})
    return {"cell": cell.name, "corner": corner.name, "inputs": cell.inputs,
            "liberty": str(liberty_path), "liberty_agreement": agreement,
            "liberty_agreement_at": where, "transitions": transitions_out, "sweeps": found,
            "held": {"count": len(held), "point": list(quickest), "glitches": excursions},
            "transients": swept + len(points) * len(transitions_out) + len(hazards)}
