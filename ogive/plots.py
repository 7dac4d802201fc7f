"""Skew sweep plots and error histograms of the MIS study."""

import math
import statistics
from pathlib import Path

import matplotlib
import numpy

matplotlib.use("Agg")

from matplotlib.figure import Figure  # noqa: E402

from .report import (EDGES, RULES, check_studies, check_study, check_sweep, commit,  # noqa: E402
                     study_points)

DPI = 100
# the committed figures stay small enough to sit in the repository
COMMITTED_DPI = 80
STYLES = {
    "sta": {"color": "tab:red", "linestyle": "--"},
    "naive": {"color": "tab:orange", "linestyle": ":"},
    "aware": {"color": "tab:blue", "linestyle": "-"},
    "liberty": {"color": "tab:green", "linestyle": "-."},
}


def draw(axes, rows, reference, pin, mark=None):
    rows = sorted(rows, key=lambda row: row["skew"][pin])
    skews = [row["skew"][pin] * 1e12 for row in rows]

    def after(time, row):
        return (time - row["arrival"][reference]) * 1e12

    axes.plot(skews, [after(row["spice"], row) for row in rows], color="black", marker="o",
              markersize=3, linewidth=1, label="ngspice", zorder=3)
    for rule, style in STYLES.items():
        axes.plot(skews, [after(row["predictions"][rule], row) for row in rows],
                  label=RULES[rule], linewidth=1.2, **style)

    # marked point
    if mark is not None and any(row is mark[0] for row in rows):
        row, label = mark
        skew = row["skew"][pin] * 1e12
        axes.axvline(skew, color="tab:purple", linestyle=":", linewidth=1)
        axes.plot([skew], [after(row["spice"], row)], linestyle="none", marker="o",
                  markersize=10, markerfacecolor="none", markeredgecolor="tab:purple",
                  markeredgewidth=1.5, label=label, zorder=4)
    axes.grid(alpha=0.3)


def skewed_pins(sweep):
    """The switching inputs other than the reference, in the sweep's order."""
    return [pin for pin in sweep["switching"] if pin != sweep["reference"]]


def sweep_plot(study, sweep, path, mark=None, dpi=DPI, metadata=None):
    """mark is a (row, label) pair that circles one ngspice point of the sweep."""
    cell = study["cell"]
    check_sweep(sweep, f"{cell} sweep {sweep.get('name', 'unnamed')}")
    if mark is not None and not any(row is mark[0] for row in sweep["rows"]):
        raise ValueError(f"{cell} {sweep['name']}: the marked point is not a row of the sweep")
    reference = sweep["reference"]
    others = skewed_pins(sweep)
    title = (f"{cell} {sweep['name']}, output {sweep['edge']}, "
             f"slew {sweep['slew'] * 1e12:.1f} ps, load {sweep['load'] * 1e15:.2f} fF")
    ylabel = f"output arrival after {reference} (ps)"

    if len(others) == 1:
        figure = Figure(figsize=(6, 4), dpi=dpi, layout="constrained")
        axes = figure.add_subplot()
        draw(axes, sweep["rows"], reference, others[0], mark)
        axes.set_xlabel(f"skew of {others[0]} (ps)")
        axes.set_ylabel(ylabel)
        axes.legend(fontsize="small")

    elif len(others) == 2:
        first, second = others
        # panels by the skew the deck set, since measured crossings differ in the last digits
        groups = {}
        for row in sweep["rows"]:
            skew = row.get("offset", row["skew"])[first]
            groups.setdefault(round(skew * 1e12, 3), []).append(row)
        values = sorted(groups)

        # one panel per value of the first skew, nine of them in a full study
        columns = min(3, len(values))
        lines = math.ceil(len(values) / columns)
        figure = Figure(figsize=(3 * columns + 0.5, 2.4 * lines + 1.2), dpi=dpi,
                        layout="constrained")
        panels = figure.subplots(lines, columns, sharex=True, sharey=True, squeeze=False)
        for panel, value in zip(panels.flat, values):
            draw(panel, groups[value], reference, second, mark)
            panel.set_title(f"{first} at {value:+.1f} ps", fontsize="small")
        for panel in panels.flat[len(values):]:
            panel.set_visible(False)
        for panel in panels[-1]:
            panel.set_xlabel(f"skew of {second} (ps)")
        for panel in panels[:, 0]:
            panel.set_ylabel(ylabel)

        # one legend for all panels, the mark included from whichever panel holds it
        legend = {}
        for panel in panels.flat:
            for handle, label in zip(*panel.get_legend_handles_labels()):
                legend.setdefault(label, handle)
        figure.legend(legend.values(), legend.keys(), loc="outside lower center", ncols=6,
                      fontsize="small")

    else:
        raise ValueError(f"{cell} {sweep['name']}: a sweep plot takes two or three switching "
                         f"inputs, not {len(sweep['switching'])}")

    figure.suptitle(title, fontsize="medium")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata=metadata)
    return Path(path)


def histograms(studies, folder):
    if not studies:
        raise ValueError("no MIS studies to draw histograms from")
    points = [point for study in studies for point in study_points(study)]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    paths = []
    for rule, label in RULES.items():
        for edge in EDGES:
            errors = [point["error_pct"][rule] for point in points if point["edge"] == edge]
            figure = Figure(figsize=(5, 3.5), dpi=DPI, layout="constrained")
            axes = figure.add_subplot()
            if errors:
                bins = min(50, max(5, round(math.sqrt(len(errors)))))
                axes.hist(errors, bins=bins, color=STYLES[rule]["color"], edgecolor="white")
                axes.axvline(0, color="black", linewidth=0.8)
                axes.set_ylabel("points")
                axes.set_title(f"{label}, output {edge}, {len(errors)} points, "
                               f"median {statistics.median(errors):+.1f}%", fontsize="medium")
            else:
                axes.text(0.5, 0.5, "no points", ha="center", va="center",
                          transform=axes.transAxes)
                axes.set_xticks([])
                axes.set_yticks([])
                axes.set_title(f"{label}, output {edge}", fontsize="medium")
            axes.set_xlabel("prediction minus ngspice (% of delay from deciding input)")
            path = folder / f"mis_error_{rule}_{edge}.png"
            figure.savefig(path)
            paths.append(path)
    return paths


def sweep_name(cell, sweep):
    transition = sweep["name"].replace("->", "_to_")
    return (f"{cell}_{transition}_{sweep['slew'] * 1e12:.1f}ps_"
            f"{sweep['load'] * 1e15:.2f}fF.png")


def all_plots(studies, folder):
    folder = Path(folder)
    paths = []
    for study in studies:
        check_study(study)
        for sweep in study["sweeps"]:
            path = folder / sweep_name(study["cell"], sweep)
            if path in paths:
                raise ValueError(f"two sweeps of {study['cell']} would both be drawn to "
                                 f"{path.name}")
            paths.append(sweep_plot(study, sweep, path))
    return paths + histograms(studies, folder)


NUMBERS = ("no", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine", "ten")


def count_text(count):
    return NUMBERS[count] if count < len(NUMBERS) else str(count)


def clip(errors, percents=(1, 99)):
    """The x range of a histogram: the errors at the two percentiles, widened to take in zero."""
    if not errors:
        raise ValueError("no errors to clip")
    lower, upper = (float(value) for value in numpy.percentile(errors, percents))
    return min(lower, 0.0), max(upper, 0.0)


def points_text(count):
    return f"{count} point" + ("" if count == 1 else "s")


def panel_lines(errors, lower, upper):
    """The median, then for each end of the range what lies strictly beyond it, if anything."""
    lines = [f"median {statistics.median(errors):+.1f} ps"]
    below = [error for error in errors if error < lower]
    if below:
        lines.append(f"{points_text(len(below))} below {lower:+.1f} ps, "
                     f"least {min(below):+.1f} ps")
    above = [error for error in errors if error > upper]
    if above:
        lines.append(f"{points_text(len(above))} above {upper:+.1f} ps, "
                     f"greatest {max(above):+.1f} ps")
    return lines


def largest_optimism(study):
    """The sweep and row with the most negative Liberty STA error in ps, the first on a tie."""
    check_study(study)
    return min(((sweep, row) for sweep in study["sweeps"] for row in sweep["rows"]),
               key=lambda pair: pair[1]["error_ps"]["liberty"])


def error_panel(axes, errors, rule):
    # A few points lie hundreds or thousands of ps out, so each panel shows the 1st to 99th
    # percentile and its text counts the points beyond.
    lower, upper = clip(errors)
    inside = [error for error in errors if lower <= error <= upper]
    if upper > lower:
        low, high, bins = lower, upper, min(50, max(5, round(math.sqrt(len(inside)))))
    else:
        # every point inside the range is zero, so one bin around it
        low, high, bins = -0.5, 0.5, 1
    span = high - low
    counts, _, _ = axes.hist(inside, bins=bins, range=(low, high),
                             color=STYLES[rule]["color"], edgecolor="white", linewidth=0.5)
    axes.axvline(0, color="black", linewidth=0.8)
    axes.set_xlim(low - 0.02 * span, high + 0.02 * span)

    # a decade and a half above the tallest bar keeps the text clear of the bars
    axes.set_yscale("log")
    axes.set_ylim(0.5, 30 * max(counts))
    axes.grid(alpha=0.3)
    axes.set_title(RULES[rule], fontsize="medium")

    # text on the side away from the median
    left = (statistics.median(errors) - low) / span > 0.5
    axes.text(0.03 if left else 0.97, 0.95, "\n".join(panel_lines(errors, lower, upper)),
              transform=axes.transAxes, ha="left" if left else "right", va="top",
              fontsize="small", bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.8})


def error_figure(errors, title, path, metadata):
    figure = Figure(figsize=(8, 5.6), dpi=COMMITTED_DPI, layout="constrained")
    panels = figure.subplots(2, 2, squeeze=False)
    for panel, rule in zip(panels.flat, STYLES):
        error_panel(panel, errors[rule], rule)
    for panel in panels[-1]:
        panel.set_xlabel("prediction minus ngspice (ps)")
    for panel in panels[:, 0]:
        panel.set_ylabel("points")
    figure.suptitle(title, fontsize="medium")
    figure.savefig(path, metadata=metadata)
    return path


def committed_figures(studies, folder, corner, made_by):
    """Error histograms of each output edge and one sweep per cell, for the summary beside them.

    Returns (caption, file name) of each figure, in the order the summary shows them.
    """
    check_studies(studies, corner, "draw figures from")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    metadata = {"Software": "ogive.plots",
                "Description": f"Generated by {made_by} at commit {commit()}; do not edit"}
    figures = []

    # errors by output edge
    for edge in EDGES:
        chosen = [(study["cell"], point) for study in studies for point in study_points(study)
                  if point["edge"] == edge]
        if not chosen:
            continue
        named = sorted({cell for cell, _ in chosen})
        if len(named) == 1:
            title = f"Output {edge}, all {len(chosen)} points of {named[0]} at {corner}"
            caption = f"Errors of the {count_text(len(STYLES))} rules, output {edge}, {named[0]}"
        else:
            count = count_text(len(named))
            title = f"Output {edge}, all {len(chosen)} points of the {count} cells at {corner}"
            caption = (f"Errors of the {count_text(len(STYLES))} rules, output {edge}, "
                       f"all {count} cells")
        errors = {rule: [point["error_ps"][rule] for _, point in chosen] for rule in STYLES}
        name = f"mis_{corner}_errors_{edge}.png"
        error_figure(errors, title, folder / name, metadata)
        figures.append((caption, name))

    # the sweep of each cell's largest optimism
    for study in studies:
        sweep, row = largest_optimism(study)
        error = row["error_ps"]["liberty"]
        if error < 0:
            what, why = "largest Liberty STA optimism for setup", ""
        else:
            what, why = "least Liberty STA pessimism for setup", ", as no point is optimistic"

        # panels of a three-input sweep, as sweep_plot draws them
        layout = ""
        if len(sweep["switching"]) == 3:
            first, second = skewed_pins(sweep)
            layout = (f"; its panels are cuts at fixed skews of {first} from "
                      f"{sweep['reference']}, and the x axis is the skew of {second}")

        name = f"mis_{corner}_{study['cell']}.png"
        sweep_plot(study, sweep, folder / name, mark=(row, f"{what}, {error:+.1f} ps"),
                   dpi=COMMITTED_DPI, metadata=metadata)
        figures.append((f"{study['cell']} {sweep['name']} at {sweep['slew'] * 1e12:.1f} ps and "
                        f"{sweep['load'] * 1e15:.2f} fF, the sweep with the {what} "
                        f"({error:+.2f} ps){why}{layout}", name))
    return figures
