"""Paired step study of the die and shift decks: the same dies at the NLDM step and coarser.

Die and shift decks measure differences between dies, which signoff does not re-simulate, so
their step may be coarser than the NLDM decks' (architecture, Variation and statistics). The
study runs the same seeds and the same shifts at step factors 1, 2, 4 and 8 at nand3_1's three
agreement points and the dense plane's two light-load corners, every edge of the cell, and
adopts the coarsest factor that keeps every die within 0.2% of its delay at factor 1 and every
sigma (of the dies and of sigma_lin, delay and output slew) within 1%.
"""

import argparse
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import model, samples, sensitivity, training

RESULTS = Path(__file__).parent.parent.parent / "doc" / "results"
FACTORS = (1, 2, 4, 8)
DIES = 50
DIE_LIMIT = 0.002
SIGMA_LIMIT = 0.01


# the two kinds of edge, whose transients may each take a factor of their own
KINDS = {"arc": "single-input arc states", "transition": "zero-skew transitions"}


class StepError(Exception):
    pass


def edge_kind(edge):
    return "arc" if len(edge.switching) == 1 else "transition"


def study_points(spec):
    """The agreement points and the dense plane's light-load corners, as training points."""
    table = spec["dense"]
    wanted = [(round(point.slew / samples.NS, 9), round(point.load / samples.PF, 9))
              for point in samples.agreement(spec)]
    for slew in (table["slews"][0], table["slews"][-1]):
        wanted.append((round(slew, 9), round(table["loads"][0], 9)))
    grid = {(round(point.slew / samples.NS, 9), round(point.load / samples.PF, 9)): point
            for point in samples.points(spec, "training")}
    missing = [key for key in wanted if key not in grid]
    if missing:
        raise StepError(f"study point {missing[0]} ns, pF is not a training point, so its dies "
                        "would have no seeds of the training range")
    return [grid[key] for key in dict.fromkeys(wanted)]


def with_factor(spec, factor):
    """The spec with one step factor for both kinds of edge."""
    return {**spec, "decks": {**spec["decks"], "arcs": factor, "transitions": factor}}


@dataclass
class Compared:
    """Worst changes of one factor against factor 1, each with where it lies."""

    factor: float
    die: tuple
    sigma: dict
    linear: dict
    cpu_dies: float
    cpu_shifts: float

    def passed(self):
        return (self.die[0] <= DIE_LIMIT
                and all(value[0] <= SIGMA_LIMIT for value in self.sigma.values())
                and all(value[0] <= SIGMA_LIMIT for value in self.linear.values()))


def worst(entries):
    """The entry of largest first element, (0.0, None) when there are none."""
    return max(entries, key=lambda entry: entry[0], default=(0.0, None))


def compare(factor, base, other, base_linear, other_linear, cpu, names=None):
    """Worst per-die delay change, and worst sigma changes of the dies and of sigma_lin.

    names limits the comparison to those edges; by default every edge counts.
    """
    dies, sigma = [], {quantity: [] for quantity in sensitivity.QUANTITIES}
    linear = {quantity: [] for quantity in sensitivity.QUANTITIES}
    for point, edges in base.items():
        for name, entry in edges.items():
            if names is not None and name not in names:
                continue
            moved = other[point][name]
            if moved.seeds != entry.seeds:
                raise StepError(f"{point.text} {name}: the factors ran different seeds")
            where = f"{name} at {point.text}"
            changes = np.abs(np.subtract(moved.delays, entry.delays)) / np.asarray(entry.delays)
            index = int(np.argmax(changes))
            dies.append((float(changes[index]), f"{where}, seed {entry.seeds[index]}"))
            for quantity, values, moved_values in (("delay", entry.delays, moved.delays),
                                                   ("slew", entry.slews, moved.slews)):
                first, second = np.std(values, ddof=1), np.std(moved_values, ddof=1)
                sigma[quantity].append((abs(second - first) / first, where))
                a = base_linear[point][name][quantity].sigma
                b = other_linear[point][name][quantity].sigma
                linear[quantity].append((abs(b - a) / a, where))
    return Compared(factor, worst(dies), {key: worst(value) for key, value in sigma.items()},
                    {key: worst(value) for key, value in linear.items()}, *cpu)


def adopted(compared):
    """The coarsest factor whose every figure passes, taking no factor past a failing one."""
    chosen = 1
    for item in sorted(compared, key=lambda item: item.factor):
        if not item.passed():
            break
        chosen = item.factor
    return chosen


def run(runner, kit, corner, cell, spec, factors=FACTORS, dies=DIES, log=print):
    points = study_points(spec)
    chosen = samples.edges(cell)
    found, linear, costs = {}, {}, {}
    for factor in factors:
        moved = with_factor(spec, factor)
        start, cpu, simulated = time.time(), training.children_cpu(), runner.simulated
        found[factor] = samples.measure(runner, kit, corner, cell, points, moved, "training",
                                        dies, chosen, log=lambda line: None)
        middle = training.children_cpu()
        linear[factor] = sensitivity.measure(runner, kit, corner, cell, chosen, points, moved)
        costs[factor] = ((middle - cpu, training.children_cpu() - middle)
                         if runner.simulated > simulated else (math.nan, math.nan))
        log(f"factor {factor}: {time.time() - start:.0f} s of wall time, dies "
            f"{costs[factor][0]:.0f} s and shifts {costs[factor][1]:.0f} s of CPU")
    base = factors[0]
    if base != 1:
        raise StepError("the study compares against factor 1, so it must run first")
    compared = {None: [compare(factor, found[base], found[factor], linear[base],
                               linear[factor], costs[factor]) for factor in factors]}
    for kind, edges in KINDS.items():
        names = {edge.name for edge in chosen if edge_kind(edge) == kind}
        compared[kind] = [compare(factor, found[base], found[factor], linear[base],
                                  linear[factor], costs[factor], names) for factor in factors]
    return points, chosen, compared


def percent(value):
    return f"{100 * value:.3f}%"


def table_rows(compared):
    rows = ["| Factor | Worst die delay change | Where | Dies delay sigma | Dies slew sigma | "
            "sigma_lin delay | sigma_lin slew | Worst sigma at | Passes |",
            "| ---: | ---: | --- | ---: | ---: | ---: | ---: | --- | --- |"]
    for item in compared:
        figures = [(item.sigma["delay"], "dies delay"), (item.sigma["slew"], "dies slew"),
                   (item.linear["delay"], "sigma_lin delay"),
                   (item.linear["slew"], "sigma_lin slew")]
        (value, where), label = max(figures, key=lambda entry: entry[0][0])
        rows.append(
            f"| {item.factor:g} | {percent(item.die[0])} | {item.die[1] or '-'} | "
            f"{percent(item.sigma['delay'][0])} | {percent(item.sigma['slew'][0])} | "
            f"{percent(item.linear['delay'][0])} | {percent(item.linear['slew'][0])} | "
            f"{label + ', ' + where if where else '-'} | {'yes' if item.passed() else 'no'} |")
    return rows


def text(corner, cell, points, chosen, compared, dies, cores, command, commit):
    every = compared[None]
    lines = [
        f"# Step study of the die and shift decks, {cell.name} at {corner.name}",
        "",
        f"The same dies (training seeds, samples 0 to {dies - 1} of each point) and the same "
        f"one-sigma shifts run at step factors {', '.join(str(item.factor) for item in every)}"
        " times the NLDM decks' step, with all "
        f"{len(chosen)} edges of the cell in every deck, at "
        + "; ".join(f"{point.slew * 1e12:.1f} ps and {point.load * 1e15:.2f} fF"
                    for point in points)
        + " (the agreement points and the dense plane's two light-load corners). A factor passes "
        f"when no die's delay moves by more than {100 * DIE_LIMIT:.1f}% against factor 1 and no "
        f"sigma (of the dies or sigma_lin, delay or output slew, any edge and point) by more "
        f"than {100 * SIGMA_LIMIT:.0f}%. Each edge is a transient of its own from its DC start "
        "state, with a step of its own, so each kind of edge takes the coarsest factor that "
        "passes on every edge of that kind at every point.",
        "",
        "| Factor | CPU of dies (s) | CPU of shift decks (s) |", "| ---: | ---: | ---: |",
        *[f"| {item.factor:g} | {item.cpu_dies:.0f} | {item.cpu_shifts:.0f} |" for item in every],
        "",
        f"CPU is of the whole decks, all {len(chosen)} edges, on {cores} cores; nan where every "
        "deck of the factor was read from the run cache, so nothing was measured."]
    for kind, title in KINDS.items():
        names = [edge.name for edge in chosen if edge_kind(edge) == kind]
        lines += ["", f"## {title.capitalize()} ({', '.join(names)})", "",
                  *table_rows(compared[kind]), "",
                  f"Adopted for {title}: factor {adopted(compared[kind]):g}."]
    lines += ["", "`[decks]` in spec/variation.toml holds the factor of each kind, which the "
              "die, shift and training decks take; NLDM decks keep their step.",
              "", f"Made by `{command}` at commit {commit}.", ""]
    return "\n".join(lines)


def main(argv=None):
    from ..cells import load_cell
    from ..kit import Kit
    from ..report import commit
    from ..spice import Runner
    parser = argparse.ArgumentParser(description="step study of the die and shift decks")
    parser.add_argument("--corner", default="typ_1p20V_25C")
    parser.add_argument("--cell", default="sg13g2_nand3_1")
    parser.add_argument("--factors", type=float, nargs="+", default=list(FACTORS))
    parser.add_argument("--dies", type=int, default=DIES)
    parser.add_argument("--build", default="build")
    parser.add_argument("-j", "--jobs", type=int)
    parser.add_argument("--folder", default=str(RESULTS))
    parser.add_argument("--made-by", default="make step-study")
    arguments = parser.parse_args(argv)
    kit = Kit()
    spec = model.load_spec()
    corner = kit.corner(arguments.corner)
    cell = load_cell(kit, corner.name, arguments.cell)
    model.check_kit(kit, spec, corner)
    runner = Runner(kit, build=arguments.build, workers=arguments.jobs, progress=False)
    factors = [int(value) if value == int(value) else value for value in arguments.factors]
    points, chosen, compared = run(runner, kit, corner, cell, spec, factors, arguments.dies)
    path = Path(arguments.folder) / f"step_study_{corner.name}.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(corner, cell, points, chosen, compared, arguments.dies, runner.workers,
                         arguments.made_by, commit()))
    print(path.read_text())
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
