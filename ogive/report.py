"""Short Markdown summaries of the studies, for doc/results/."""

import math
import statistics
import subprocess
from pathlib import Path

from .rules import TIE_BAND


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "ogive", "spec"],
                           capture_output=True, text=True)
    if done.returncode != 0:
        return "no commit"
    return done.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def last_change(paths):
    """The commit that last changed the given files, and whether they differ from it."""
    paths = [str(path) for path in paths]
    done = subprocess.run(["git", "log", "-1", "--format=%h", "--", *paths],
                          capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--", *paths],
                           capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip():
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
# the per-arc Liberty arrival for hold: the earliest input plus its smallest arc
EARLY = "liberty_early"
# read for hold, where a late prediction is the optimistic one
HOLD = {EARLY: "Liberty STA, earliest arc", "aware": "transition-aware"}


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
        for key in ("skew", "arrival", "spice", "deciding", "overlap", "predictions",
                    "error_ps", "error_pct"):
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
        if not isinstance(row["overlap"], bool):
            raise ValueError(f"{place} overlap is {row['overlap']!r}, not true or false")
        if row["deciding"] not in switching:
            raise ValueError(f"{place} names {row['deciding']!r} as deciding input, "
                             f"which does not switch")
        for group in ("predictions", "error_ps", "error_pct"):
            for rule in [*RULES, EARLY]:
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


def check_studies(studies, corner, purpose):
    """One study per cell, all at the corner; purpose completes 'no MIS studies to ...'."""
    if not studies:
        raise ValueError(f"no MIS studies to {purpose}")
    cells = [study.get("cell") for study in studies]
    for study in studies:
        check_study(study)
        if study["corner"] != corner:
            raise ValueError(f"{study['cell']}: the study is at {study['corner']}, not {corner}")
        if cells.count(study["cell"]) > 1:
            raise ValueError(f"{study['cell']} appears in more than one study")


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
    text = (f"{point['error_ps'][rule]:+.2f} ps or {point['error_pct'][rule]:+.2f}% "
            f"({place_text(point)})")
    if rule in ("sta", "naive", "aware") and simultaneous(point) \
            and abs(point["error_ps"][rule]) < 0.005:
        text += ", equal to ngspice by construction at zero skew"
    return text


def percent_range(points, rule):
    least, largest = extremes(points, rule)
    return f"{least['error_pct'][rule]:+.2f}% to {largest['error_pct'][rule]:+.2f}%"


def spread(values):
    """The 5th and the 95th percentile, with the ends of the sample as its 0th and 100th."""
    if len(values) < 2:
        raise ValueError(f"{len(values)} values have no spread")
    cuts = statistics.quantiles(values, n=20, method="inclusive")
    return cuts[0], cuts[-1]


def median_text(points, rule):
    if not points:
        return "no points"
    return f"{statistics.median(point['error_pct'][rule] for point in points):+.2f}%"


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
    """Every switching input crosses 50% within the rules' tie band of the reference."""
    return all(abs(skew) <= TIE_BAND for skew in point["skew"].values())


def mixed(point):
    """Some arrival order of the transition makes the output change more than once."""
    return bool(point.get("hazard", False))


def answer(points, cells):
    """The study's answer in a few paragraphs, with the figures behind it."""
    same_way = [point for point in points if not mixed(point)]
    together = [point for point in same_way if simultaneous(point)]
    if not together:
        raise ValueError("no point has its inputs switching at the same instant")
    overlapping = [point for point in same_way if point["overlap"]]
    if not overlapping:
        raise ValueError("no point has overlapping inputs")
    liberty_any = extremes(same_way, "liberty", "ps")[0]

    def at(point, rule):
        return (f"{point['error_ps'][rule]:+.1f} ps ({point['error_pct'][rule]:+.1f}%, "
                f"{place_text(point)})")

    def percent(point, rule):
        return f"{point['error_pct'][rule]:+.1f}% ({place_text(point)})"

    liberty_low, liberty_high = extremes(together, "liberty", "ps")
    liberty_pct = extremes(together, "liberty")
    sta_low, sta_high = extremes(together, "sta", "ps")
    setup = (
        f"When the switching inputs of a transition cross 50% at the same instant and no "
        f"arrival order makes the output change twice ({len(together)} points of "
        f"{', '.join(cells)}), per-arc Liberty delays as OpenSTA adds them for setup lie "
        f"from {at(liberty_low, 'liberty')} to {at(liberty_high, 'liberty')} off the ngspice "
        f"arrival. By percent of the ngspice delay they range from "
        f"{percent(liberty_pct[0], 'liberty')} to {percent(liberty_pct[1], 'liberty')}, with "
        f"a median of {median_text(together, 'liberty')}. Over every skew of these "
        f"transitions the largest setup optimism is {at(liberty_any, 'liberty')}. This Liberty "
        f"STA column is what a sign-off flow sees. The STA rule on vector-transition tables "
        f"ranges there from {sta_low['error_ps']['sta']:+.1f} ps to "
        f"{sta_high['error_ps']['sta']:+.1f} ps "
        f"(median {median_text(together, 'sta')}). At zero skew naive and the "
        f"transition-aware rule equal ngspice by construction, because D(v0 -> v1) is "
        f"measured in a transient identical to that point, and STA does too wherever "
        f"D(v0 -> v1) is the largest delay it considers.")

    hold_low, hold_high = extremes(together, EARLY, "ps")
    hold_pct = extremes(together, EARLY)
    hold_any = extremes(same_way, EARLY, "ps")[1]
    hold = (
        f"For hold, the earliest per-arc Liberty arrival (the least over switching inputs of "
        f"arrival plus the smallest arc) lies at the same points from "
        f"{at(hold_low, EARLY)} to {at(hold_high, EARLY)} off ngspice, with a median of "
        f"{median_text(together, EARLY)}. A positive error is optimistic for hold, so a hold "
        f"check can pass up to {hold_high['error_ps'][EARLY]:.1f} ps of violation there. By "
        f"percent it ranges from {percent(hold_pct[0], EARLY)} to "
        f"{percent(hold_pct[1], EARLY)}. Over every skew of these transitions the most "
        f"optimistic for hold is {at(hold_any, EARLY)}. Hazard transitions are not read for "
        f"hold, because the sweep measures their last output crossing and not the first.")

    aware_low, aware_high = extremes(same_way, "aware", "ps")
    near_low, near_high = extremes(overlapping, "aware", "ps")
    aware_pct = extremes(overlapping, "aware")
    low_tenth, high_tenth = spread([point["error_ps"]["aware"] for point in overlapping])
    aware = (
        f"Over every skew of these transitions ({len(same_way)} points) the transition-aware "
        f"rule lies from {at(aware_low, 'aware')} to {at(aware_high, 'aware')} off ngspice "
        f"(median {median_text(same_way, 'aware')}). At {len(same_way) - len(overlapping)} of "
        f"these points the inputs no longer overlap or are all tied. Where some input crosses "
        f"50% before the output settles from the one before it, leaving out the zero-skew "
        f"points ({len(overlapping)} points), it lies from {at(near_low, 'aware')} to "
        f"{at(near_high, 'aware')}, or "
        f"by percent from {percent(aware_pct[0], 'aware')} to "
        f"{percent(aware_pct[1], 'aware')}, with a median of "
        f"{median_text(overlapping, 'aware')}. Nine in ten of them lie between "
        f"{low_tenth:+.1f} ps and {high_tenth:+.1f} ps. Read for hold the upper ends are the "
        f"optimistic ones.")

    found = [setup, "", hold, "", aware]
    hazards = [point for point in points if mixed(point)]
    if hazards:
        low, high = extremes(hazards, "aware", "ps")
        found += ["", f"Where some arrival order makes the output change twice "
                      f"({len(hazards)} points), every rule follows a logic order that the "
                      f"circuit need not take, and the transition-aware rule errs from "
                      f"{low['error_ps']['aware']:+.1f} ps to {high['error_ps']['aware']:+.1f} ps."]
    return found


def library_text(studies):
    libraries = sorted({str(Path(study["liberty"]).parent) for study in studies
                        if "liberty" in study})
    if not libraries:
        return ""
    return (f" It reads the Liberty of {', '.join(f'`{name}/`' for name in libraries)} as last "
            f"changed at commit {last_change(libraries)}.")


def figure_lines(figures):
    if not figures:
        return []
    lines = ["Figures, generated by the same run:", ""]
    for caption, name in figures:
        lines += [f"![{caption}]({name})", "", f"*{caption}.*", ""]
    return lines


def mis_summary(studies, corner, command, path, figures=()):
    """figures lists (caption, file name) of plots that lie beside the summary."""
    check_studies(studies, corner, "summarise")

    # one table per cell, a row per rule and output edge
    sections = []
    for study in studies:
        points = study_points(study)
        rows, hold_rows = [], []
        for rule, label in RULES.items():
            for edge in EDGES:
                chosen = [point for point in points if point["edge"] == edge]
                if not chosen:
                    continue
                optimistic, pessimistic = extremes(chosen, rule, "ps")
                overlapping = [point for point in chosen if point["overlap"]]
                rows.append(f"| {label} | {edge} | {median_text(chosen, rule)} | "
                            f"{median_text(overlapping, rule)} | "
                            f"{error_text(optimistic, rule)} | {error_text(pessimistic, rule)} | "
                            f"{percent_range(chosen, rule)} |")
        for rule, label in HOLD.items():
            for edge in EDGES:
                chosen = [point for point in points
                          if point["edge"] == edge and not mixed(point)]
                if not chosen:
                    continue
                pessimistic, optimistic = extremes(chosen, rule, "ps")
                hold_rows.append(f"| {label} | {edge} | {median_text(chosen, rule)} | "
                                 f"{error_text(optimistic, rule)} | "
                                 f"{error_text(pessimistic, rule)} | "
                                 f"{percent_range(chosen, rule)} |")
        sta = extremes(points, "sta", "ps")[1]
        liberty = extremes(points, "liberty", "ps")[0]
        early = extremes([point for point in points if not mixed(point)], EARLY, "ps")[1]
        sections += [
            f"## {study['cell']}",
            "",
            "| Rule | Output | Median error | Median where inputs overlap | Most optimistic "
            "| Most pessimistic | Range in percent |",
            "| --- | --- | --- | --- | --- | --- | --- |",
            *rows,
            "",
            "Read for hold, a late prediction is the optimistic one. The Liberty row takes the",
            "earliest input plus its smallest arc, and the transition-aware row is the same",
            "prediction as above. Hazard transitions are left out, because their first output",
            "crossing is not measured:",
            "",
            "| Rule | Output | Median error | Most optimistic for hold | Most pessimistic for hold "
            "| Range in percent |",
            "| --- | --- | --- | --- | --- | --- |",
            *hold_rows,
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
            f"{liberty['error_ps']['liberty']:+.2f} ps ({place_text(liberty)}) for setup and "
            f"{early['error_ps'][EARLY]:+.2f} ps ({place_text(early)}) for hold.",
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
        "A negative error is optimistic for setup and a positive one for hold. The extremes",
        "in each table are picked by ps, and the last column gives the least and the greatest",
        "error in percent. Inputs overlap where some input crosses 50% before the output",
        "settles from the input before it, that is before that input's arrival plus the delay",
        "of the first transition from the state it leaves that changes the output, and the",
        "part of that output slew up to its far slew threshold. The transition-aware rule",
        f"takes inputs within {TIE_BAND * 1e12:.1f} ps of each other as one step.",
        "",
        *figure_lines(figures),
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
        f"Made by `{command}` at commit {commit()}.{library_text(studies)}",
        "",
    ])
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
