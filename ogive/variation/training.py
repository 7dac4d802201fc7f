"""Characteriser samples at training points against the fresh Monte Carlo, and the dense set."""

import math
import resource
import time

from .. import waveform as wave
from ..checks import agreement, montecarlo
from . import draws, model, samples

# A output edge of nand3_1 with B and C high, by the transition of its inputs ABC
ARCS = {"rise": "111->011", "fall": "011->111"}

# CPU seconds of one reference copy, from 200-copy decks of nand3_1 A at three index points
COPY_SECONDS = 0.85


class TrainingError(Exception):
    pass


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def reference_number(spec, point, edge):
    """A fixed number for the reference decks of one arc and agreement point, for seeds."""
    grid = samples.agreement(spec)
    numbers = [candidate.number for candidate in grid]
    if point.number not in numbers:
        raise TrainingError(f"{point.text} is no agreement point")
    return list(ARCS).index(edge) * len(grid) + numbers.index(point.number)


def agreement_run(runner, kit, corner, cell, spec, dies, decks, chosen_points=None,
                  chosen_edges=tuple(ARCS), log=print):
    """nand3_1 A to Y rise and fall: characteriser dies against reference copies.

    dies are die decks per agreement point, decks are 200-copy reference decks per point and
    edge. Returns the agreements by edge, the figures of the run and its cost.
    """
    shape = wave.load()
    model.check_kit(kit, spec, corner)
    grid = samples.agreement(spec)
    if chosen_points is not None:
        grid = [grid[index] for index in chosen_points]
    unknown = [edge for edge in chosen_edges if edge not in ARCS]
    if unknown or not chosen_edges:
        raise TrainingError(f"edges {list(chosen_edges)} are not among {', '.join(ARCS)}")
    edges = samples.select(cell, [ARCS[edge] for edge in chosen_edges])
    reference_spec = montecarlo.read_spec()

    die_jobs = samples.sample_jobs(kit, corner, cell, grid, spec, "training", dies, edges, shape)
    reference_jobs = []
    for edge in chosen_edges:
        arc = montecarlo.arc(cell, "A", edge)
        for point in grid:
            reference_jobs += montecarlo.jobs(kit, corner, cell, arc,
                                              reference_number(spec, point, edge), point.slew,
                                              point.load, decks, reference_spec, shape)
    die_seconds = samples.DIE_SECONDS + (len(edges) - 1) * samples.TRANSIENT_SECONDS
    estimate = (len(die_jobs) * die_seconds
                + len(reference_jobs) * montecarlo.COPIES * COPY_SECONDS)
    log(f"{cell.name} agreement at {len(grid)} points, edges {', '.join(chosen_edges)}: "
        f"{len(die_jobs)} die decks ({dies} dies a point and a nominal) and "
        f"{len(reference_jobs)} reference decks of {montecarlo.COPIES} copies, about "
        f"{estimate:.0f} s of CPU at the measured rates")

    start, cpu = time.time(), children_cpu()
    found = samples.collect(die_jobs, runner.run(die_jobs, label="agreement dies"), corner,
                            dies, shape, log)
    spreads = draws.check(draws.unique_dies(found), kit, cell.name, spec)
    log(f"{cell.name}: the draws of {spreads[0].count} agreement dies match the model")
    reference = montecarlo.run(runner, reference_jobs)
    cost = {"wall": time.time() - start, "cpu": children_cpu() - cpu,
            "simulated": runner.simulated, "cached": runner.hits, "cores": runner.workers,
            "estimate": estimate}

    agreements, rows = {}, []
    for edge in chosen_edges:
        arc = montecarlo.arc(cell, "A", edge)
        compared = {}
        for point in grid:
            die_samples = found[point][ARCS[edge]]
            copies = reference[(arc, point.slew, point.load)]
            if len(copies["delay"]) != decks * montecarlo.COPIES:
                raise TrainingError(f"{arc.label} at {point.text}: {len(copies['delay'])} "
                                    f"copies, not {decks * montecarlo.COPIES}")
            compared[(point.slew, point.load)] = (die_samples.delays, copies["delay"])
            rows.append({"edge": edge, "point": point, "nominal": die_samples.nominal_delay,
                         "dies": agreement.statistics(die_samples.delays),
                         "copies": agreement.statistics(copies["delay"]),
                         "seeds": (die_samples.seeds[0], die_samples.seeds[-1],
                                   copies["seeds"][0], copies["seeds"][-1])})
        agreements[edge] = agreement.compare(f"{cell.name} A to Y {edge}", compared)
    return agreements, rows, cost, spreads


def cost_text(cost):
    return (f"The run simulated {cost['simulated']} decks and read {cost['cached']} from the "
            f"cache, in {cost['cpu']:.0f} s of CPU and {cost['wall']:.0f} s of wall time on "
            f"{cost['cores']} cores.")


def failures(agreements, limit=agreement.FALSE_MISS_LIMIT):
    """What fails the run: a missed bound, or sample counts too small for the limit."""
    found = [f"{item.name} misses its {quantity} bound at its worst point"
             for item in agreements.values() for quantity in ("mean", "sigma")
             if not item.worst(quantity).passed]
    chance = agreement.false_miss_chance(list(agreements.values()))
    if chance >= limit:
        found.append(f"false-miss chance {100 * chance:.2f}% is not below {100 * limit:g}%, "
                     "so the sample counts are too small")
    return found


def agreement_text(corner, cell, agreements, rows, cost, dies, decks, command, commit,
                   spreads):
    lines = [
        f"# Characteriser samples against the fresh Monte Carlo, {cell.name} at {corner.name}",
        "",
        f"Each characteriser die is one deck of the wrapped cell with its own seed (training "
        f"seeds), and each reference deck holds {montecarlo.COPIES} copies wrapped by the "
        f"reference's own writer (seeds from 100001). We compare the delay of nand3_1 A to Y "
        f"(B and C high) at training points with {dies} dies a point against "
        f"{decks * montecarlo.COPIES} copies. The mean must lie within "
        f"{100 * agreement.MEAN_SHARE:.0f}% or {agreement.MEAN_FLOOR * 1e12:.0f} ps, whichever "
        f"is larger, and the sigma within {100 * agreement.SIGMA_SHARE:.0f}% with no floor, "
        "each at the worst point.",
        "",
        "| Output edge | Slew (ps) | Load (fF) | Nominal (ps) | Dies mean (ps) | Copies mean "
        "(ps) | Mean error | Dies sigma (ps) | Copies sigma (ps) | Sigma error | Dies kurtosis "
        "| Copies kurtosis |",
        "| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |",
    ]
    for row in rows:
        point, ours, theirs = row["point"], row["dies"], row["copies"]
        lines.append(
            f"| {row['edge']} | {point.slew * 1e12:.1f} | {point.load * 1e15:.2f} | "
            f"{row['nominal'] * 1e12:.2f} | {ours.mean * 1e12:.2f} | {theirs.mean * 1e12:.2f} | "
            f"{(ours.mean - theirs.mean) * 1e12:+.2f} ps "
            f"({100 * (ours.mean - theirs.mean) / theirs.mean:+.2f}%) | "
            f"{ours.sigma * 1e12:.3f} | {theirs.sigma * 1e12:.3f} | "
            f"{100 * (ours.sigma - theirs.sigma) / theirs.sigma:+.2f}% | "
            f"{ours.kurtosis:.2f} | {theirs.kurtosis:.2f} |")
    chance = agreement.false_miss_chance(list(agreements.values()))
    missed = failures(agreements)
    lines += ["", *[line for item in agreements.values() for line in item.lines()],
              "",
              f"The chance that a correct model misses any of these "
              f"{sum(len(item.comparisons) for item in agreements.values())} comparisons by "
              f"sampling alone is {100 * chance:.2f}%, from the counts and kurtoses above. "
              + ("Every comparison passes." if not missed else
                 "The run fails: " + "; ".join(missed) + "."),
              "",
              cost_text(cost) + f" The estimate before it was {cost['estimate']:.0f} s of "
              "CPU for every deck.",
              "",
              f"## Draws of the {spreads[0].count} dies", "", *draws.lines(spreads), "",
              f"Made by `{command}` at commit {commit}.", ""]
    return "\n".join(lines)


def dense_text(corner, cell, found, cost, command, commit):
    """Sigma over mean of the dense set, with the figures at its fastest and slowest slews."""
    name = next(iter(next(iter(found.values()))))
    slews = sorted({point.slew for point in found})
    loads = sorted({point.load for point in found})
    table = {(point.slew, point.load): edges[name] for point, edges in found.items()}
    lines = [
        f"# Dense sample set, {cell.name} {name} at {corner.name}",
        "",
        f"Sigma over mean of the delay, {len(next(iter(table.values())).delays)} dies a point "
        "(seeds of the dense range). Rows are input slews and columns "
        "output loads.",
        "",
        "| Slew (ps) | " + " | ".join(f"{load * 1e15:.3g} fF" for load in loads) + " |",
        "| ---: | " + " | ".join("---:" for _ in loads) + " |",
    ]
    for slew in slews:
        lines.append(f"| {slew * 1e12:.1f} | " + " | ".join(
            f"{100 * table[(slew, load)].delay_sigma / table[(slew, load)].delay_mean:.1f}%"
            for load in loads) + " |")
    lines += [""]
    for label, slew in (("fastest", slews[0]), ("slowest", slews[-1])):
        entries = [table[(slew, load)] for load in loads]
        ratios = [100 * entry.delay_sigma / entry.delay_mean for entry in entries]
        lines.append(f"At the {label} slew ({slew * 1e12:.1f} ps) sigma over mean runs from "
                     f"{min(ratios):.1f}% to {max(ratios):.1f}% over the loads, with sigma "
                     f"{min(entry.delay_sigma for entry in entries) * 1e12:.2f} ps to "
                     f"{max(entry.delay_sigma for entry in entries) * 1e12:.2f} ps.")
    if not all(math.isfinite(entry.delay_sigma) for entry in table.values()):
        raise TrainingError("a dense point has no finite sigma")
    lines += ["", cost_text(cost),
              "",
              f"Made by `{command}` at commit {commit}.", ""]
    return "\n".join(lines)
