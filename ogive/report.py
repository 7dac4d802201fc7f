"""Short Markdown summaries of the studies, for doc/results/."""

import subprocess
from pathlib import Path


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "ogive", "spec"],
                           capture_output=True, text=True)
    if done.returncode != 0:
        return "no commit"
    return done.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def nldm_summary(models, corner, command, runner, seconds, path):
    rows = []
    for model in models:
        refinement = model["refinement"]
        if refinement is None:
            rounds, worst, state = "none (index reused)", "", "not refined"
        else:
            rounds = str(refinement["rounds"])
            name, entry = max(refinement["worst"].items(), key=lambda item: item[1]["ratio"])
            error = entry["interpolated"] - entry["measured"]
            slew, load = entry["point"]
            worst = (f"{100 * error / entry['measured']:+.2f}% or {error * 1e12:+.2f} ps "
                     f"({name.split(':')[1]} at {slew * 1e12:.1f} ps, {load * 1e15:.2f} fF)")
            state = "converged" if refinement["converged"] else "NOT converged"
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
        f"The {points} points are {transients} transients in "
        f"{runner.simulated + runner.hits} decks. Of these decks "
        f"{runner.used.get('longer', 0)} needed longer windows and "
        f"{runner.used.get('fallback', 0)} the fallback integration method. This run "
        f"simulated {runner.simulated} decks and took {runner.hits} from the cache, in "
        f"{seconds:.0f} s of wall time on {runner.workers} workers.",
        "",
        f"Made by `{command}` at commit {commit()}.",
        "",
    ])
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
