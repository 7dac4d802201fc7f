"""The fit forms on the dense set: a mean's shift, and k = sigma_MC / sigma_lin over the plane.

`make dense` runs the dense set (16 slews by 8 loads of nand3_1 A to Y rise, 100 dies and a
nominal die each) and its shift decks; `make fit-form` reads both from the run cache, never
simulates, and writes doc/results/fit_form_CORNER.md. It fails when a chosen form is not the
one fit.CHOSEN gives the release, or when k's lack of fit passes a third of the 12% sigma
bound.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from . import draws, fit, lvf, sensitivity

RESULTS = Path(__file__).parent.parent.parent / "doc" / "results"
COMMAND = "make fit-form"


def dense_runs(build="build", log=print):
    """The dense set's dies and sigma_lin, read from the cache only."""
    from ..cells import load_cell
    from ..kit import Kit
    from ..spice import Runner
    from . import model, samples
    kit = Kit()
    spec = model.load_spec()
    table = spec["dense"]
    corner = kit.corner(table["corner"])
    cell = load_cell(kit, corner.name, table["cell"])
    model.check_kit(kit, spec, corner)
    runner = CacheOnly(Runner(kit, build=build, workers=1, progress=False))
    chosen = samples.select(cell, [table["transition"]])
    grid = samples.points(spec, "dense")
    found = samples.measure(runner, kit, corner, cell, grid, spec, "dense", chosen=chosen,
                            log=lambda text: None)
    linear = sensitivity.measure(runner, kit, corner, cell, chosen, grid, spec)
    log(f"read {len(found)} dense points and their shift decks from the cache")
    return kit, spec, corner, cell, table["transition"], found, linear


class CacheOnly:
    """A runner that reads every deck from the cache and never simulates."""

    def __init__(self, runner):
        self.runner = runner

    def run(self, jobs, label="ngspice"):
        results = []
        for job in jobs:
            entry = self.runner.cache.entry(job)
            if entry is None:
                raise fit.FitError(f"{job.name} is not in the cache; run `make dense` first")
            results.append(entry[0])
        return results


def standard_error(score, held):
    """Standard error of a held-back RMS error over held points, about rms / sqrt(2 n)."""
    return score.rms / math.sqrt(2 * held)


def choose_k(figures, mask=None, bound=fit.SIGMA_BOUND * fit.LACK_OF_FIT_SHARE):
    """Scores of every k form, and the chosen one.

    Among the forms whose lack of fit lies within the bound, the simplest whose held-back RMS
    error lies within one standard error of their least is chosen. With no form within the
    bound, the one of least lack of fit is returned, and failures() names it.
    """
    mask = fit.training_like(figures.slews, figures.loads) if mask is None else mask
    forms = fit.forms("k")
    scores = [fit.score(form, "sigma", figures, mask) for form in forms]
    sizes = {form.name: form.size for form in forms}
    passing = [item for item in scores if item.lack <= bound]
    if not passing:
        return min(scores, key=lambda item: item.lack), scores
    best = min(passing, key=lambda item: item.rms)
    limit = best.rms + standard_error(best, int((~mask).sum()))
    chosen = min((item for item in passing if item.rms <= limit),
                 key=lambda item: (sizes[item.form], item.rms))
    return chosen, scores


def study(found, linear, name, sizes):
    """Per quantity: the shift forms' scores, the k forms' scores, k and its model part."""
    results = {}
    for quantity in fit.QUANTITIES:
        figures = fit.figures(found, name, quantity)
        k_figures, lin = lvf.k_figures(found, linear, name, quantity)
        parts = lvf.model_part(found, linear, name, quantity, sizes)
        results[quantity] = {"shift": fit.choose("shift", figures),
                             "k": choose_k(k_figures), "figures": k_figures, "sigma_lin": lin,
                             "model part": parts}
    return results


def percent(value):
    return f"{100 * value:.1f}%"


def score_rows(chosen, scores):
    rows = ["| Form | Worst held back | At (ps, fF) | RMS held back | Sampling | "
            "Beyond sampling | Fit noise | Lack of fit | Worst k-fold | RMS k-fold |",
            "| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |"]
    for item in sorted(scores, key=lambda item: item.rms):
        mark = " (chosen)" if item is chosen else ""
        rows.append(f"| {item.form}{mark} | {percent(item.worst)} | "
                    f"{item.where[0] * 1e12:.1f}, {item.where[1] * 1e15:.3g} | "
                    f"{percent(item.rms)} | {percent(item.sampling)} | {percent(item.beyond)} | "
                    f"{percent(item.noise)} | {percent(item.lack)} | "
                    f"{percent(item.fold_worst)} | {percent(item.fold_rms)} |")
    return rows


def plane_rows(figures, values, digits=3):
    loads = figures.loads
    rows = ["| Slew (ps) | " + " | ".join(f"{load * 1e15:.3g} fF" for load in loads) + " |",
            "| ---: | " + " | ".join("---:" for _ in loads) + " |"]
    for i, slew in enumerate(figures.slews):
        rows.append(f"| {slew * 1e12:.1f} | "
                    + " | ".join(f"{values[i][j]:.{digits}f}" for j in range(len(loads))) + " |")
    return rows


def failures(results, limit=fit.SIGMA_BOUND * fit.LACK_OF_FIT_SHARE):
    found = []
    for quantity, result in results.items():
        for kind in ("shift", "k"):
            chosen, _ = result[kind]
            if fit.CHOSEN[(quantity, kind)] != chosen.form:
                found.append(f"the release uses {fit.CHOSEN[(quantity, kind)]!r} for the "
                             f"{quantity} {kind}, but the dense set picks {chosen.form!r}")
        chosen, _ = result["k"]
        if chosen.lack > limit:
            found.append(f"k of the {quantity} leaves a lack of fit of {percent(chosen.lack)}, "
                         f"above {percent(limit)}")
    return found


def corner_text(figures, values, unit=""):
    slews, loads = figures.slews, figures.loads
    return "; ".join(f"{values[i][j]:.3f}{unit} at {slews[i] * 1e12:.1f} ps and "
                     f"{loads[j] * 1e15:.3g} fF"
                     for i in (0, len(slews) - 1) for j in (0, len(loads) - 1))


def text(corner, cell, name, results, spreads, shift_decks, commit):
    figures = results["delay"]["figures"]
    mask = fit.training_like(figures.slews, figures.loads)
    limit = fit.SIGMA_BOUND * fit.LACK_OF_FIT_SHARE
    lines = [
        f"# Fit forms on the dense set, {cell.name} {name} at {corner.name}",
        "",
        f"Sigma is written as k times sigma_lin, where sigma_lin is the first-order sigma from "
        "a +1 and a -1 sigma shift of each device's L and Vt at zero mismatch, simulated at "
        "every point, and k = sigma_MC / sigma_lin is fitted over slew and load. The candidate "
        "forms of k are a constant, a plane and a quadratic in log slew and log load, each "
        "weighted by the point's sampling error of k (the sample sigma's error, from its count "
        "and kurtosis, over sigma_lin, which carries no sampling error). A mean is its "
        "nominal plus a fitted shift.",
        "",
        f"Each form is fitted on a subset of the dense grid shaped like the training grid "
        f"({mask.any(axis=1).sum()} slews by {mask.any(axis=0).sum()} loads) and scored at "
        f"the {int((~mask).sum())} held-back points. Sampling is the RMS relative sampling "
        "error of the held-back values, fit noise the RMS spread of the fit there over "
        f"{fit.REDRAWS} redraws of the training values within their errors (seed "
        f"{fit.REDRAW_SEED}), and lack of fit what remains of the RMS error once both are taken "
        f"out; it is the model error that the false-miss sizing of the unseen-point checks "
        f"takes. The k-fold columns are the out-of-fold errors of a {fit.FOLDS}-fold split of "
        f"all {mask.size} points (seed {fit.FOLD_SEED}). Among the k forms whose lack of fit "
        "lies within "
        f"{percent(limit)}, a third of the {percent(fit.SIGMA_BOUND)} sigma bound, the simplest "
        "whose held-back RMS error lies within one standard error (rms / sqrt(2n)) of their "
        "least is chosen; with none within it, the check fails.",
        "",
        f"This file is generated by `{COMMAND}` (ogive/variation/dense.py) from the dense set's "
        f"die decks and shift decks in the run cache ({figures.count} dies and a nominal die "
        f"at each of {len(figures.slews)} slews by {len(figures.loads)} loads, and "
        f"{shift_decks} shift decks a point, a nominal and a +1 and -1 sigma shift of each "
        "device's L and Vt). It simulates nothing. The training set is not used.",
    ]
    for quantity in fit.QUANTITIES:
        result = results[quantity]
        k_chosen, k_scores = result["k"]
        shift_chosen, shift_scores = result["shift"]
        figures = result["figures"]
        parts = result["model part"]
        part_table = [[parts[(slew, load)] for load in figures.loads] for slew in figures.slews]
        part_values = np.array(part_table)
        model = fit.fit_figures(fit.form_named("k", k_chosen.form), "sigma", figures)
        fitted = fit.evaluate(model, figures.slews, figures.loads)
        lines += [
            "", f"## {quantity.capitalize()}", "",
            f"k over the plane (sigma_MC / sigma_lin, {figures.count} dies a point):", "",
            *plane_rows(figures, figures.sigma), "",
            f"k at the plane's four corners: {corner_text(figures, figures.sigma)}. Its sampling "
            f"error there runs {figures.sigma_error.min():.3f} to "
            f"{figures.sigma_error.max():.3f} over the plane.",
            "",
            f"k's model part (sigma_MC over the spread of each die's linear value at its own "
            f"drawn L and Vt, so the draws' sampling is taken out) runs "
            f"{part_values.min():.3f} to {part_values.max():.3f}, median "
            f"{np.median(part_values):.3f}; at the four corners "
            f"{corner_text(figures, part_table)}.",
            "",
            f"The chosen form, fitted on all {figures.sigma.size} points, gives k from "
            f"{fitted.min():.3f} to {fitted.max():.3f}.",
            "", f"### Forms of k, {quantity}", "", *score_rows(k_chosen, k_scores),
            "", f"### Forms of the mean's shift, {quantity}", "",
            *score_rows(shift_chosen, shift_scores)]
    lines += ["", "## Choice", "",
              "| Quantity | Statistic | Chosen form | RMS held back | Lack of fit | Used by the "
              "release |", "| --- | --- | --- | ---: | ---: | --- |"]
    for quantity, result in results.items():
        for kind in ("shift", "k"):
            chosen, _ = result[kind]
            used = fit.CHOSEN[(quantity, kind)]
            lines.append(f"| {quantity} | {kind} | {chosen.form} | {percent(chosen.rms)} | "
                         f"{100 * chosen.lack:.2f}% | "
                         f"{'same' if used == chosen.form else used} |")
    missed = failures(results)
    lines += ["", "Every chosen form is the one the release uses, and k's lack of fit lies "
              f"within {percent(limit)} for delay and slew." if not missed else
              "The check fails: " + "; ".join(missed) + "."]
    lines += ["", f"## Draws of the {spreads[0].count} dense dies", "", *draws.lines(spreads),
              "", f"Made at commit {commit}.", ""]
    return "\n".join(lines)


def main(argv=None):
    from ..report import commit
    parser = argparse.ArgumentParser(description="fit forms of the mean's shift and of k on "
                                     "the dense set")
    parser.add_argument("--build", default="build")
    parser.add_argument("--folder", default=str(RESULTS))
    arguments = parser.parse_args(argv)
    kit, spec, corner, cell, name, found, linear = dense_runs(arguments.build)
    spreads = draws.check(draws.unique_dies(found), kit, cell.name, spec)
    results = study(found, linear, name, sensitivity.sizes(kit, cell.name, spec))
    path = Path(arguments.folder) / f"fit_form_{corner.name}.md"
    shift_decks = 1 + len(sensitivity.shifts(kit, cell.name, spec))
    path.write_text(text(corner, cell, name, results, spreads, shift_decks, commit()))
    print(f"wrote {path}")
    missed = failures(results)
    for item in missed:
        print(item)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
