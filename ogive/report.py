"""Short Markdown summaries of the studies, for doc/results/."""

import math
import statistics
import subprocess
from pathlib import Path


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "ogive", "spec"],
                           capture_output=True, text=True)
    if done.returncode != 0:
        return "no commit"
    return done.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def miss_text(name, entry):
    error = entry["interpolated"] - entry["measured"]
    slew, load = entry["point"]
    return (f"{100 * error / entry['measured']:+.2f}% or {error * 1e12:+.2f} ps "
            f"({name.split(':')[1]} at {slew * 1e12:.1f} ps, {load * 1e15:.2f} fF)")



def nldm_summary(models, corner, command, runner, seconds, cpu_seconds, path):
    rows, misses = [], []
    for model in models:
        refinement = model["refinement"]
        if refinement is None:
            rounds, worst, state = "none (index reused)", "", "not refined"
        else:
            rounds = str(refinement["rounds"])
            left_out = refinement.get("left_out", [])
            name, entry = max(refinement["worst"].items(), key=lambda item: item[1]["ratio"])
            worst = miss_text(name, entry)
            state = "converged" if refinement["converged"] else "NOT converged"
            if left_out:
                state += f", unconditional arcs of {', '.join(left_out)} left out"
                misses += [f"- {model['cell']} {name.split(':')[0]}: "
                           f"{miss_text(name, entry)}"
                           for name, entry in refinement.get("left_out_worst", {}).items()
                           if entry["ratio"] > 1]
        rows.append(f"| {model['cell']} | {len(model['slews'])} x {len(model['loads'])} | "
                    f"{rounds} | {state} | {worst} | {model['points_measured']} |")
    points = sum(model["points_measured"] for model in models)
    transients = sum(2 * model["points_measured"] * len(model["runs"]) for model in models)
    text = "\n".join([
        f"# NLDM characterisation at {corner}",
        "",
        "Each point of each arc is two transients, one for each input edge, and each starts",
        "from the DC operating point of its start state. The worst miss is the interpolation",
        "error, against the threshold of 2% or 1 ps, that comes closest to it among the",
        "midpoints and cell centres checked in the last round.",
        "",
        "| Cell | Index (slews x loads) | Rounds | Refinement | Worst remaining miss | Points |",
        "| --- | --- | --- | --- | --- | --- |",
        *rows,
        "",
        *([("An unconditional table is, point by point, the largest value over the pin's "
            "side states, and it is refined with the others. An unconditional arc whose "
            "table still misses after the last round is left out, and the pin keeps its "
            "conditional arcs. These are the misses that keep such arcs out:"), "", *misses,
           ""] if misses else []),
        f"The {points} points are {transients} transients in "
        f"{runner.simulated + runner.hits} decks. Of these decks "
        f"{runner.used.get('longer', 0)} needed longer windows and "
        f"{runner.used.get('fallback', 0)} the fallback integration method. This run "
        f"simulated {runner.simulated} decks and took {runner.hits} from the cache, in "
        f"{seconds:.0f} s of wall time and {cpu_seconds:.0f} s of CPU time on "
        f"{runner.workers} workers.",
        "",
        f"Made by `{command}` at commit {commit()}.",
        "",
    ])
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)


RULES = {"sta": "STA", "naive": "naive", "aware": "transition-aware", "liberty": "Liberty STA"}
EDGES = ("rise", "fall")


def finite(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{where} is {value!r}, not a finite number")


def check_sweep(sweep, where):
    for key in ("name", "edge", "switching", "reference", "slew", "load", "rows"):
        if key not in sweep:
            raise ValueError(f"{where} has no '{key}' field")
    if sweep["edge"] not in EDGES:
        raise ValueError(f"{where} has output edge {sweep['edge']!r}, not rise or fall")
    switching = sweep["switching"]
    if len(switching) < 2 or sweep["reference"] not in switching:
        raise ValueError(f"{where} needs two or more switching inputs with the reference "
                         f"among them, not {switching} and {sweep['reference']!r}")
    finite(sweep["slew"], f"{where} slew")
    finite(sweep["load"], f"{where} load")
    if not sweep["rows"]:
        raise ValueError(f"{where} has no rows")

    skewed = sorted(pin for pin in switching if pin != sweep["reference"])
    for index, row in enumerate(sweep["rows"]):
        place = f"{where} row {index}"
        for key in ("skew", "arrival", "spice", "deciding", "predictions", "error_ps",
                    "error_pct"):
            if key not in row:
                raise ValueError(f"{place} has no '{key}' field")
        if sorted(row["skew"]) != skewed:
            raise ValueError(f"{place} has skews for {sorted(row['skew'])}, not {skewed}")
        for pin, value in row["skew"].items():
            finite(value, f"{place} skew of {pin}")
        for pin in switching:
            if pin not in row["arrival"]:
                raise ValueError(f"{place} has no arrival for {pin}")
            finite(row["arrival"][pin], f"{place} arrival of {pin}")
        finite(row["spice"], f"{place} ngspice arrival")
        if row["deciding"] not in switching:
            raise ValueError(f"{place} names {row['deciding']!r} as deciding input, "
                             f"which does not switch")
        for group in ("predictions", "error_ps", "error_pct"):
            for rule in RULES:
                if rule not in row[group]:
                    raise ValueError(f"{place} has no '{rule}' in {group}")
                finite(row[group][rule], f"{place} {group} of {rule}")


def check_study(study):
    cell = study.get("cell", "a study without a cell name")
    for key in ("cell", "corner", "inputs", "transients", "seconds", "workers", "sweeps"):
        if key not in study:
            raise ValueError(f"{cell}: the study has no '{key}' field")
    for key in ("transients", "seconds", "workers"):
        finite(study[key], f"{cell} {key}")
    if not study["sweeps"]:
        raise ValueError(f"{cell}: the study has no sweeps")
    for index, sweep in enumerate(study["sweeps"]):
        where = f"{cell} sweep {index} ({sweep.get('name', 'unnamed')})"
        check_sweep(sweep, where)
        for pin in sweep["switching"]:
            if pin not in study["inputs"]:
                raise ValueError(f"{where} switches {pin}, which is not an input of {cell}")


def study_points(study):
    """Every row of every sweep, carrying its sweep's transition, edge, slew and load."""
    check_study(study)
    points = []
    for sweep in study["sweeps"]:
        for row in sweep["rows"]:
            points.append(dict(row, transition=sweep["name"], edge=sweep["edge"],
                               hazard=sweep.get("hazard", False),
                               slew=sweep["slew"], load=sweep["load"],
                               switching=sweep["switching"], reference=sweep["reference"]))
    return points


def extremes(points, rule, unit="pct"):
    """The point with the least and the point with the largest error of a rule."""
    if unit not in ("pct", "ps"):
        raise ValueError(f"error unit {unit!r} is neither pct nor ps")
    if not points:
        raise ValueError(f"no points to pick the extremes of {rule} from")
    key = f"error_{unit}"
    least = min(points, key=lambda point: point[key][rule])
    largest = max(points, key=lambda point: point[key][rule])
    return least, largest


def skew_text(point):
    reference = point["reference"]
    pins = [pin for pin in point["switching"] if pin != reference]
    skews = " and ".join(f"{pin} at {point['skew'][pin] * 1e12:+.1f} ps" for pin in pins)
    return f"{skews} from {reference}"


def place_text(point):
    return (f"{point['transition']} {point['edge']}, slew {point['slew'] * 1e12:.1f} ps, "
            f"load {point['load'] * 1e15:.2f} fF, {skew_text(point)}")


def error_text(point, rule):
    return (f"{point['error_pct'][rule]:+.2f}% or {point['error_ps'][rule]:+.2f} ps "
            f"({place_text(point)})")


def transition_rows(points):
    """A table row per transition: least and greatest error of each rule, in percent."""
    names = list(dict.fromkeys(point["transition"] for point in points))
    rows = []
    for name in names:
        chosen = [point for point in points if point["transition"] == name]
        ranges = []
        for rule in RULES:
            least, largest = extremes(chosen, rule)
            ranges.append(f"{least['error_pct'][rule]:+.1f} to {largest['error_pct'][rule]:+.1f}")
        edge = chosen[0]["edge"] + (", hazard" if mixed(chosen[0]) else "")
        rows.append(f"| {name} | {edge} | " + " | ".join(ranges) + " |")
    return rows


def early_text(points):
    early = [point for point in points if point.get("settled_early")]
    if not early:
        return []
    names = ", ".join(dict.fromkeys(point["transition"] for point in early))
    return [f"At {len(early)} points ({names}) the output settled before its deciding input "
            f"crossed 50%, because an earlier input switching the other way pulled it there "
            f"first. Their percentages are of the delay from the first input.", ""]


def simultaneous(point):
    """All switching inputs cross 50% at the same instant, to a tenth of a picosecond."""
    return all(abs(skew) < 0.1e-12 for skew in point["skew"].values())


def mixed(point):
    """Some arrival order of the transition makes the output change more than once."""
    return bool(point.get("hazard", False))


def answer(points, cells):
    """The study's answer in a few sentences, with the figures behind it."""
    same_way = [point for point in points if not mixed(point)]
    together = [point for point in same_way if simultaneous(point)]
    if not together:
        raise ValueError("no point has its inputs switching at the same instant")

    def median(chosen, rule):
        return statistics.median(point["error_pct"][rule] for point in chosen)

    liberty_low, liberty_high = extremes(together, "liberty")
    sta_low, sta_high = extremes(together, "sta")
    aware_low, aware_high = extremes(same_way, "aware")
    text = (
        f"When the switching inputs of a transition cross 50% at the same instant and no "
        f"arrival order makes the output change twice ({len(together)} points of "
        f"{', '.join(cells)}), per-arc "
        f"Liberty delays as OpenSTA adds them range from "
        f"{liberty_low['error_pct']['liberty']:+.1f}% ({liberty_low['error_ps']['liberty']:+.1f} "
        f"ps, {place_text(liberty_low)}) to {liberty_high['error_pct']['liberty']:+.1f}% "
        f"({liberty_high['error_ps']['liberty']:+.1f} ps, {place_text(liberty_high)}) of the "
        f"ngspice delay, with a median of {median(together, 'liberty'):+.1f}%. The STA "
        f"rule on vector-transition tables ranges there from {sta_low['error_pct']['sta']:+.1f}% "
        f"to {sta_high['error_pct']['sta']:+.1f}% (median {median(together, 'sta'):+.1f}%). "
        f"Over every skew of these transitions ({len(same_way)} points) the transition-aware "
        f"rule ranges from {aware_low['error_pct']['aware']:+.1f}% to "
        f"{aware_high['error_pct']['aware']:+.1f}% (median {median(same_way, 'aware'):+.2f}%).")
    hazards = [point for point in points if mixed(point)]
    if hazards:
        low, high = extremes(hazards, "aware", "ps")
        text += (f" Where some arrival order makes the output change twice ({len(hazards)} "
                 f"points), every rule follows a logic order that the circuit need not take, "
                 f"and the transition-aware rule errs from {low['error_ps']['aware']:+.1f} ps to "
                 f"{high['error_ps']['aware']:+.1f} ps.")
    return [text]


def mis_summary(studies, corner, command, path):
    if not studies:
        raise ValueError("no MIS studies to summarise")
    cells = [study.get("cell") for study in studies]
    for study in studies:
        check_study(study)
        if study["corner"] != corner:
            raise ValueError(f"{study['cell']}: the study is at {study['corner']}, not {corner}")
        if cells.count(study["cell"]) > 1:
            raise ValueError(f"{study['cell']} appears in more than one study")

    # one table per cell, a row per rule and output edge
    sections = []
    for study in studies:
        points = study_points(study)
        rows = []
        for rule, label in RULES.items():
            for edge in EDGES:
                chosen = [point for point in points if point["edge"] == edge]
                if not chosen:
                    continue
                optimistic, pessimistic = extremes(chosen, rule)
                median = statistics.median(point["error_pct"][rule] for point in chosen)
                rows.append(f"| {label} | {edge} | {median:+.2f}% | "
                            f"{error_text(optimistic, rule)} | {error_text(pessimistic, rule)} |")
        sta = extremes(points, "sta", "ps")[1]
        liberty = extremes(points, "liberty", "ps")[0]
        sections += [
            f"## {study['cell']}",
            "",
            "| Rule | Output | Median error | Most optimistic | Most pessimistic |",
            "| --- | --- | --- | --- | --- |",
            *rows,
            "",
            "Per transition, the least and the greatest error of each rule over all its slews,",
            "loads and skews, in percent. A hazard is a transition that some arrival order takes",
            "through the final output and back, where percentages of a short delay run large:",
            "",
            "| Transition | Output | " + " | ".join(RULES.values()) + " |",
            "| --- | --- |" + " --- |" * len(RULES),
            *transition_rows(points),
            "",
            f"The largest STA pessimism is {sta['error_ps']['sta']:+.2f} ps "
            f"({place_text(sta)}). The largest Liberty STA optimism is "
            f"{liberty['error_ps']['liberty']:+.2f} ps ({place_text(liberty)}).",
            "",
            *early_text(points),
        ]

    # held outputs
    held = []
    for study in studies:
        if "held" not in study:
            continue
        record = study["held"]
        slew, load = record["point"]
        line = f"- {study['cell']}: {record['count']} transitions hold the output."
        if record["glitches"]:
            # the switching input is the one bit that differs
            by_pin = {}
            for name, size in record["glitches"].items():
                v0, v1 = name.split("->")
                pin = next(pin for pin, old, new in zip(study["inputs"], v0, v1) if old != new)
                if size >= by_pin.get(pin, (-1.0, ""))[0]:
                    by_pin[pin] = (size, name)
            parts = [f"{pin} {1e3 * size:.1f} mV ({name})"
                     for pin, (size, name) in sorted(by_pin.items())]
            line += (f" With one switching input, the largest excursion at "
                     f"{slew * 1e12:.1f} ps and {load * 1e15:.2f} fF is, by input, "
                     f"{', '.join(parts)}.")
        held.append(line)

    # run totals
    sweeps = sum(len(study["sweeps"]) for study in studies)
    points = sum(len(sweep["rows"]) for study in studies for sweep in study["sweeps"])
    transients = sum(study["transients"] for study in studies)
    seconds = sum(study["seconds"] for study in studies)
    workers = " and ".join(str(count) for count in sorted({study["workers"] for study in studies}))

    simulated = sum(study.get("decks_simulated", 0) for study in studies)
    text = "\n".join([
        f"# Multiple-input switching at {corner}",
        "",
        *answer([point for study in studies for point in study_points(study)],
                [study["cell"] for study in studies]),
        "",
        "Every point is an ngspice transient of its own, and each skew point starts from the",
        "DC operating point of its start vector. An error is the prediction minus the ngspice",
        "output arrival, in ps and in percent of the ngspice delay from the deciding input.",
        "A negative error is optimistic. The extremes in each table are picked by percent.",
        "",
        *sections,
        *(["## Held outputs", "",
           "A transition whose output ends where it started is no delay. Its largest "
           "excursion from the held level is measured for each one with a single switching "
           "input, the static hazards, such as mux2_1 S switching while A0 equals A1.", "",
           *held, ""] if held else []),
        f"The {sweeps} sweeps hold {points} points in {transients} transients. This run "
        f"simulated {simulated} decks and took the others from the cache, in "
        f"{seconds:.0f} s of wall time on {workers} workers.",
        "",
        f"Made by `{command}` at commit {commit()}.",
        "",
    ])
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
