"""NLDM measurement of single-input arcs: delay, output slew and pin capacitance."""

from dataclasses import dataclass

import numpy as np

from . import waveform as wave
from .cells import Cell, when
from .spice import START, Job, render

QUANTITIES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition",
              "rise_capacitance", "fall_capacitance")
TIMES = QUANTITIES[:4]

# Solver accuracy of every arc deck. ngspice can stop a transient with "timestep too small"
# at a breakpoint of the input edge (nand3_1 at 485 ps and 180 fF did, under either method
# in different decks), so an aborted deck runs once more with the other method.
OPTIONS = "reltol=1e-4 abstol=1e-14"
FALLBACK_METHOD = "gear"

POINTS_PER_DECK = 10

# The transient step, which ngspice also takes as its largest step, is a share of the
# shortest output edge that the point can give. The input crossing is exact at any step,
# because the source is linear between its breakpoints.
STEPS_PER_EDGE = 25
STEP_SLEW_SHARE = 0.05
FAST_OHMS = 500.0

# Upper estimate of a single-stage output resistance, for the window only. A window that is
# too short is caught by the settle check and retried four times longer.
DRIVE_OHMS = 12e3
SELF_FARADS = 5e-15
SETTLE_TAUS = 6.0
SETTLED_SHARE = 0.01


@dataclass(frozen=True)
class ArcRun:
    pin: str
    side: tuple
    sense: str

    @property
    def side_state(self):
        return dict(self.side)

    @property
    def label(self):
        return when(self.side_state) or "-"


def arc_runs(cell: Cell):
    runs = []
    for pin in cell.inputs:
        for side, sense in cell.sensitising(pin):
            runs.append(ArcRun(pin, tuple(side.items()), sense))
    return runs


def _format(value):
    return f"{value:.6g}"


def _time(value):
    # Six digits are 0.1 ps at 10 ns, coarser than the steps of a fast edge late in a window.
    return f"{value:.12g}"


def slew_thresholds(header):
    """Lower and upper slew shares, rise then fall."""
    return tuple(header.threshold(f"slew_{bound}_threshold_pct_{edge}")
                 for edge in ("rise", "fall") for bound in ("lower", "upper"))


def _window(shape, slew, load, lower, upper, window=1.0):
    """Settle time, edge start, stop time and step of one point, in seconds."""
    full = wave.duration(shape, slew, lower, upper)
    settle = full + window * SETTLE_TAUS * DRIVE_OHMS * (load + SELF_FARADS)
    start = 0.2 * full + 10e-12
    # past the last measured instant, because find at the stop time is out of interval
    stop = start + 1.02 * settle
    step = max(STEP_SLEW_SHARE * slew, FAST_OHMS * (load + SELF_FARADS)) / STEPS_PER_EDGE
    return settle, start, stop, step


def deck_for(kit, corner, cell, run, points, shape, window=1.0, options=OPTIONS, half=False):
    header = corner.header
    vdd = corner.vdd
    lower_rise, upper_rise, lower_fall, upper_fall = slew_thresholds(header)
    positive = run.sense == "positive_unate"

    rendered_points, expected = [], {}
    for number, (slew, load) in enumerate(points):
        settle, start, stop, step = _window(shape, slew, load, lower_rise, upper_rise, window)
        edges = []
        # one transient per edge, each from the DC state of its start level
        for input_rising in (True, False):
            lower, upper = (lower_rise, upper_rise) if input_rising else (lower_fall, upper_fall)
            start_level = 0.0 if input_rising else vdd
            pairs = [(0.0, start_level)]
            pairs += wave.edge(shape, start, slew, vdd, input_rising, lower, upper)
            times = [_time(time) for time, _ in pairs]
            if any(float(b) <= float(a) for a, b in zip(times, times[1:])):
                raise ValueError(f"input edge times do not rise at slew {slew}, load {load}")
            output_rising = input_rising == positive
            out_lower, out_upper = ((lower_rise, upper_rise) if output_rising
                                    else (lower_fall, upper_fall))
            tag = f"p{number}{'r' if output_rising else 'f'}"
            middle = start + wave.crossing(shape, header.threshold("input_threshold_pct_rise"),
                                           slew, lower, upper)
            if not input_rising:
                middle = start + wave.crossing(
                    shape, 1.0 - header.threshold("input_threshold_pct_fall"), slew, lower,
                    upper)
            edges.append({
                "tag": tag,
                "middle": _time(middle) if half else None,
                "pwl": " ".join(f"{time} {_format(level)}"
                                for time, (_, level) in zip(times, pairs)),
                "start_level": _format(start_level),
                "start": _time(start),
                "end": _time(start + settle),
                "stop": _time(stop),
                "input_dir": "rise" if input_rising else "fall",
                "output_dir": "rise" if output_rising else "fall",
                "output_mid": _format(vdd * header.threshold(
                    "output_threshold_pct_rise" if output_rising else "output_threshold_pct_fall")),
                "slew_from": _format(vdd * (out_lower if output_rising else out_upper)),
                "slew_to": _format(vdd * (out_upper if output_rising else out_lower)),
            })
            for kind in ("d", "s", "q") + (("h",) if half else ()):
                expected[f"{tag}_{kind}"] = None
            expected[f"{tag}_i"] = (0.0 if output_rising else vdd, SETTLED_SHARE * vdd, START)
            expected[f"{tag}_v"] = (vdd if output_rising else 0.0, SETTLED_SHARE * vdd)
        rendered_points.append({
            "slew": _format(slew),
            "load": _format(load),
            "step": _format(step),
            "edges": edges,
        })

    nodes = ["0" if port == "VSS" else port.lower() for port in cell.ports]
    statics = [(name, _format(vdd * level)) for name, level in run.side]
    input_mid = _format(vdd * header.threshold("input_threshold_pct_rise"))
    if header.threshold("input_threshold_pct_rise") != header.threshold("input_threshold_pct_fall"):
        raise ValueError("input thresholds differ between rise and fall")
    return render("arc.sp", cell=cell.name, pin=run.pin, side=run.label, corner=corner.name,
                  section=corner.section, temp=_format(corner.temp), options=options,
                  vdd=_format(vdd), statics=statics, nodes=" ".join(nodes),
                  output=cell.output, points=rendered_points, input_mid=input_mid), expected


def steps(corner, points, shape):
    """Time steps of a deck of these points, two transients each, for ordering decks."""
    lower, upper, _, _ = slew_thresholds(corner.header)
    total = 0.0
    for slew, load in points:
        _, _, stop, step = _window(shape, slew, load, lower, upper)
        total += 2 * stop / step
    return total


def longest_first(jobs):
    """Jobs in falling order of their time steps, so that no long deck starts last."""
    return sorted(jobs, key=lambda job: job.tags["steps"], reverse=True)


def jobs_for(kit, corner, cell, runs, points, shape):
    jobs = []
    # strided chunks mix slow and fast points, so decks take about the same time
    count = -(-len(points) // POINTS_PER_DECK)
    for run in runs:
        for first in range(count):
            chunk = points[first::count]
            deck, expected = deck_for(kit, corner, cell, run, chunk, shape)
            longer, _ = deck_for(kit, corner, cell, run, chunk, shape, window=4.0)
            fallback, _ = deck_for(kit, corner, cell, run, chunk, shape, window=4.0,
                                   options=f"{OPTIONS} method={FALLBACK_METHOD}")
            jobs.append(Job(name=f"{cell.name} {run.pin} {run.label} {corner.name} "
                                 f"chunk {first + 1} of {count}",
                            deck=deck, expected=expected, longer=longer, fallback=fallback,
                            tags={"run": run, "points": chunk,
                                  "steps": steps(corner, chunk, shape)}))
    return jobs


def measure(runner, kit, corner, cell, runs, points, shape):
    """{run: {(slew, load): {quantity: value}}} in seconds and farads."""
    jobs = jobs_for(kit, corner, cell, runs, points, shape)
    return read(jobs, runner.run(jobs, label=f"{cell.name} {len(points)} points"), corner,
                runs, shape)


def read(jobs, results, corner, runs, shape):
    """{run: {(slew, load): {quantity: value}}} of arc jobs and their results."""
    table = {run: {} for run in runs}
    vdd = corner.vdd
    lower, upper, _, _ = slew_thresholds(corner.header)
    middle = corner.header.threshold("input_threshold_pct_rise")
    for job, values in zip(jobs, results):
        run = job.tags["run"]
        for number, point in enumerate(job.tags["points"]):
            # A slow input into a light load can move the output past 50% before the input
            # gets there, so a delay may be negative, but never earlier than the edge's start.
            earliest = -wave.crossing(shape, middle, point[0], lower, upper)
            record = {}
            for edge in ("r", "f"):
                name = "rise" if edge == "r" else "fall"
                record[f"cell_{name}"] = values[f"p{number}{edge}_d"]
                record[f"{name}_transition"] = values[f"p{number}{edge}_s"]
            positive = run.sense == "positive_unate"
            # input rising charges the pin: the source current is negative
            rising_edge = "r" if positive else "f"
            falling_edge = "f" if positive else "r"
            record["rise_capacitance"] = -values[f"p{number}{rising_edge}_q"] / vdd
            record["fall_capacitance"] = values[f"p{number}{falling_edge}_q"] / vdd
            for key, value in record.items():
                least = earliest if key.startswith("cell_") else 0.0
                if not np.isfinite(value) or value <= least:
                    raise ValueError(f"{job.name}: {key} = {value} at point {point}")
            table[run][point] = record
    return table


def capacitance_jobs(kit, corner, cell, runs, point, shape):
    jobs = []
    for run in runs:
        deck, expected = deck_for(kit, corner, cell, run, [point], shape, half=True)
        longer, _ = deck_for(kit, corner, cell, run, [point], shape, window=4.0, half=True)
        fallback, _ = deck_for(kit, corner, cell, run, [point], shape, window=4.0,
                               options=f"{OPTIONS} method={FALLBACK_METHOD}", half=True)
        jobs.append(Job(name=f"{cell.name} {run.pin} {run.label} {corner.name} capacitance",
                        deck=deck, expected=expected, longer=longer, fallback=fallback,
                        tags={"run": run, "points": [point],
                              "steps": steps(corner, [point], shape)}))
    return jobs


def half_swing_capacitance(runner, kit, corner, cell, runs, point, shape):
    """{arc run: (rise, fall)}: charge up to the input's 50% crossing over that part of the swing.

    A driver's delay to its own 50% crossing sees only this charge. The gate-to-drain charge
    of the load gate mostly follows when the load gate's output moves, after its input
    has passed 50%, so the charge over the whole edge overstates the load.
    """
    jobs = capacitance_jobs(kit, corner, cell, runs, point, shape)
    results = runner.run(jobs, label=f"{cell.name} capacitance")
    header, vdd = corner.header, corner.vdd
    rise_swing = header.threshold("input_threshold_pct_rise") * vdd
    fall_swing = (1.0 - header.threshold("input_threshold_pct_fall")) * vdd
    found = {}
    for run, values in zip(runs, results):
        positive = run.sense == "positive_unate"
        # input rising charges the pin: the source current is negative
        rise = -values[f"p0{'r' if positive else 'f'}_h"] / rise_swing
        fall = values[f"p0{'f' if positive else 'r'}_h"] / fall_swing
        if not (np.isfinite(rise) and np.isfinite(fall)) or rise <= 0 or fall <= 0:
            raise ValueError(f"{cell.name} {run.pin} {run.label}: capacitance {rise}, {fall}")
        found[run] = (rise, fall)
    return found


def pin_capacitance(measured):
    """{pin: (rise, fall)}, each the largest over the pin's side states.

    measured is {arc run: (rise capacitance, fall capacitance)}.
    """
    found = {}
    for run, (rise, fall) in measured.items():
        old = found.get(run.pin)
        found[run.pin] = (rise, fall) if old is None else (max(old[0], rise), max(old[1], fall))
    return found


def capacitance_point(corner, slews, loads):
    """The middle of the kit's index, or of ours where the kit's middle is not a point of it."""
    middle = (corner.slews[len(corner.slews) // 2], corner.loads[len(corner.loads) // 2])
    if middle[0] in slews and middle[1] in loads:
        return middle
    return (slews[len(slews) // 2], loads[len(loads) // 2])


def planned_jobs(kit, corner, cell, shape, index):
    """Every deck that characterize() runs for the cell on a given index."""
    slews, loads = sorted(index[0]), sorted(index[1])
    runs = arc_runs(cell)
    points = [(slew, load) for slew in slews for load in loads]
    return (jobs_for(kit, corner, cell, runs, points, shape)
            + capacitance_jobs(kit, corner, cell, runs, capacitance_point(corner, slews, loads),
                               shape))


def nominal_names(cell):
    """Names of the refined quantities: each run's tables, and each merged pin's unconditional."""
    runs = arc_runs(cell)
    names = [f"{run_number}:{name}" for run_number in range(len(runs)) for name in TIMES]
    merged_pins = [pin for pin in cell.inputs if sum(run.pin == pin for run in runs) > 1]
    merged = [f"{pin}-unconditional:{name}" for pin in merged_pins for name in TIMES]
    return runs, names, merged_pins, merged


def nominal_values(cell, runs, measured, points):
    """{point: {name: value}} of nominal_names, and each point's capacitances by run."""
    from . import liberty

    _, _, merged_pins, _ = nominal_names(cell)
    found = {}
    for point in points:
        found[point] = {f"{number}:{name}": measured[run][point][name]
                        for number, run in enumerate(runs) for name in TIMES}
        for pin in merged_pins:
            tables = liberty.unconditional([measured[run][point] for run in runs
                                            if run.pin == pin])
            found[point].update({f"{pin}-unconditional:{name}": float(tables[name])
                                 for name in TIMES})
        found[point]["capacitance"] = {
            run: (measured[run][point]["rise_capacitance"],
                  measured[run][point]["fall_capacitance"]) for run in runs}
    return found


def characterize(runner, kit, corner, cell, shape, index=None, left_out=(), log=print,
                 known=None):
    """Model dict of one cell: refined index (or the given one), tables and capacitance.

    left_out names pins whose unconditional arc is not written. Refinement decides it for a
    pin whose unconditional table misses interpolation after the last round; with a given
    index it is taken from the caller. known holds nominal_values measured before at points
    of a given index, which are not asked again.
    """
    from . import grid

    runs, names, merged_pins, merged = nominal_names(cell)

    def ask(points):
        return nominal_values(cell, runs, measure(runner, kit, corner, cell, runs, points,
                                                  shape), points)

    def pin_of(name):
        return name.split("-unconditional:")[0]

    if index is None:
        # the unconditional tables are refined with the conditional ones, on one index
        first_slews = grid.first_interval(corner.slews)
        first_loads = grid.first_interval(corner.loads)
        result = grid.refine(ask, first_slews, first_loads, names + merged)
        log_rounds = list(result.log)

        # a pin's unconditional arc that still misses is left out, its conditional arcs stay,
        # and the written tables are refined again from the first index without it; a pass
        # can leave out another pin's arc, so this repeats until every written table passes
        left_out, missed = [], {}
        while True:
            missing = {name: entry for name, entry in result.worst.items()
                       if name in merged and entry[0] > 1}
            if not missing:
                break
            missed.update(missing)
            left_out = sorted(set(left_out) | {pin_of(name) for name in missing})
            kept = names + [name for name in merged if pin_of(name) not in left_out]
            result = grid.refine(ask, first_slews, first_loads, kept, known=result.known)
            log_rounds += result.log
        slews, loads, known = result.slews, result.loads, result.known
        refinement = {"rounds": result.rounds, "log": log_rounds, "left_out": left_out,
                      "left_out_worst": {name: {"ratio": float(ratio), "point": list(point),
                                                "measured": float(measured),
                                                "interpolated": float(value)}
                                         for name, (ratio, point, measured, value)
                                         in missed.items()},
                      "worst": {name: {"ratio": float(ratio), "point": list(point),
                                       "measured": float(measured), "interpolated": float(value)}
                                for name, (ratio, point, measured, value)
                                in result.worst.items()},
                      "converged": result.converged}
        log(f"{cell.name}: index {len(slews)} x {len(loads)} after {result.rounds} rounds, "
            f"{'converged' if result.converged else 'NOT converged'}")
    else:
        slews, loads = sorted(index[0]), sorted(index[1])
        known = dict(known or {})
        wanted = [(s, l) for s in slews for l in loads if (s, l) not in known]
        if wanted:
            known.update(ask(wanted))
        refinement = None

    middle = capacitance_point(corner, slews, loads)
    capacitance = pin_capacitance(half_swing_capacitance(runner, kit, corner, cell, runs, middle,
                                                         shape))
    full_swing = pin_capacitance(known[middle]["capacitance"])

    model_runs = []
    for number, run in enumerate(runs):
        tables = {name: [[known[(s, l)][f"{number}:{name}"] for l in loads] for s in slews]
                  for name in TIMES}
        model_runs.append({"pin": run.pin, "side": [list(item) for item in run.side],
                           "sense": run.sense, "tables": tables})
    return {
        "cell": cell.name, "corner": corner.name, "inputs": cell.inputs, "output": cell.output,
        "function": cell.function, "area": round(cell.area, 6), "slews": slews, "loads": loads,
        "runs": model_runs, "left_out": list(left_out),
        "capacitance": capacitance,
        "capacitance_full_swing": full_swing, "capacitance_point": list(middle),
        "refinement": refinement, "points_measured": len(known),
    }
