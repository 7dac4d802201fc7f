"""Skew sweep plots and error histograms of the MIS study."""

import math
import statistics
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

from matplotlib.figure import Figure  # noqa: E402

from .report import EDGES, RULES, check_study, check_sweep, study_points  # noqa: E402

DPI = 100
STYLES = {
    "sta": {"color": "tab:red", "linestyle": "--"},
    "naive": {"color": "tab:orange", "linestyle": ":"},
    "aware": {"color": "tab:blue", "linestyle": "-"},
    "liberty": {"color": "tab:green", "linestyle": "-."},
}


def draw(axes, rows, reference, pin):
    rows = sorted(rows, key=lambda row: row["skew"][pin])
    skews = [row["skew"][pin] * 1e12 for row in rows]

    def after(time, row):
        return (time - row["arrival"][reference]) * 1e12

    axes.plot(skews, [after(row["spice"], row) for row in rows], color="black", marker="o",
              markersize=3, linewidth=1, label="ngspice", zorder=3)
    for rule, label in RULES.items():
        axes.plot(skews, [after(row["predictions"][rule], row) for row in rows], label=label,
                  linewidth=1.2, **STYLES[rule])
    axes.grid(alpha=0.3)


def sweep_plot(study, sweep, path):
    cell = study["cell"]
    check_sweep(sweep, f"{cell} sweep {sweep.get('name', 'unnamed')}")
    reference = sweep["reference"]
    others = [pin for pin in sweep["switching"] if pin != reference]
    title = (f"{cell} {sweep['name']}, output {sweep['edge']}, "
             f"slew {sweep['slew'] * 1e12:.1f} ps, load {sweep['load'] * 1e15:.2f} fF")
    ylabel = f"output arrival after {reference} (ps)"

    if len(others) == 1:
        figure = Figure(figsize=(6, 4), dpi=DPI, layout="constrained")
        axes = figure.add_subplot()
        draw(axes, sweep["rows"], reference, others[0])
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
        figure = Figure(figsize=(3 * columns + 0.5, 2.4 * lines + 1.2), dpi=DPI,
                        layout="constrained")
        panels = figure.subplots(lines, columns, sharex=True, sharey=True, squeeze=False)
        for panel, value in zip(panels.flat, values):
            draw(panel, groups[value], reference, second)
            panel.set_title(f"{first} at {value:+.1f} ps", fontsize="small")
        for panel in panels.flat[len(values):]:
            panel.set_visible(False)
        for panel in panels[-1]:
            panel.set_xlabel(f"skew of {second} (ps)")
        for panel in panels[:, 0]:
            panel.set_ylabel(ylabel)
        handles, labels = panels[0, 0].get_legend_handles_labels()
        figure.legend(handles, labels, loc="outside lower center", ncols=5, fontsize="small")

    else:
        raise ValueError(f"{cell} {sweep['name']}: a sweep plot takes two or three switching "
                         f"inputs, not {len(sweep['switching'])}")

    figure.suptitle(title, fontsize="medium")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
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
