"""Statistics and LVF of one cell at one corner: sigma = k_fit x sigma_lin.

The release of a cell (`make release-lvf CELL=...`) runs, in order:

1. the training dies, 100 a point and a nominal die on the 8 by 4 training grid, every edge of
   the cell in one deck, with each device's draws checked against the model;
2. sigma_lin of every edge at the training points (sensitivity.py), and per edge and quantity
   k = sigma_MC / sigma_lin there, fitted over slew and load with the form that the dense set
   chose (fit.CHOSEN);
3. the single-input arcs on their NLDM index, refined from the committed one until the nominal
   tables meet their 2% or 1 ps rule and the sigma_lin tables of every arc state interpolate
   every midpoint within 3% or 0.03 ps;
4. the zero-skew transitions on a grid of their own, refined from the training grid by the
   same two rules, whose zero-mismatch shift runs are the transition's nominal table;
5. each edge's mean as its nominal plus a shift fitted to the training dies.

The written sigma at a table point is k_fit there times sigma_lin simulated there, and an
unconditional arc takes, point by point, the largest sigma over its side states. Everything
the LVF needs is kept in the stats file, so the LVF library is written again from it without
simulating.
"""

import json
import math
import re
from pathlib import Path

import numpy as np

from .. import characterize, grid, liberty
from .. import waveform as wave
from ..cells import when
from . import draws, fit, model, samples, sensitivity

FORMAT = "ogive-stats 2"
# sigma_lin interpolates within 3% or 0.03 ps, three times the numerical noise of a central
# difference where the output edge is fast against the step (about 0.01 ps: 111->000's slew
# sigma_lin runs 0.180, 0.177 and 0.194 ps at 1, 1.25 and 1.5 fF and 18.6 ps), which a rule
# of 3% alone would chase point by point. The floor governs below 1 ps.
SIGMA_RULE = (0.03, 0.03e-12)
NOMINAL_RULE = (grid.THRESHOLD_SHARE, grid.THRESHOLD_FLOOR)
QUANTITIES = sensitivity.QUANTITIES
# the Liberty tables of an output edge, delay then slew
TABLE_NAMES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
SIGMA_NAMES = {"rise": ("ocv_sigma_cell_rise", "ocv_sigma_rise_transition"),
               "fall": ("ocv_sigma_cell_fall", "ocv_sigma_fall_transition")}


class LvfError(Exception):
    pass


# k = sigma_MC / sigma_lin

def k_figures(found, linear, name, quantity):
    """fit.Figures whose sigma is k and sigma_error k's sampling error, on found's grid.

    found is {point: {edge: EdgeSamples}} and linear {point: {edge: {quantity: Linear}}}.
    """
    figures = fit.figures(found, name, quantity)
    by_place = {(point.slew, point.load): edges for point, edges in linear.items()}
    lin = np.empty(figures.sigma.shape)
    for i, slew in enumerate(figures.slews):
        for j, load in enumerate(figures.loads):
            entry = by_place.get((slew, load), {}).get(name)
            if entry is None:
                raise LvfError(f"{name} has no sigma_lin at {slew * 1e12:.1f} ps, "
                               f"{load * 1e15:.2f} fF")
            lin[i, j] = entry[quantity].sigma
    if not np.all(lin > 0):
        raise LvfError(f"{name} {quantity}: a sigma_lin is not above zero")
    return fit.Figures(figures.slews, figures.loads, figures.nominal, figures.mean,
                       sigma=figures.sigma / lin, mean_error=figures.mean_error,
                       sigma_error=figures.sigma_error / lin, count=figures.count), lin


def fit_k(form, figures):
    return fit.fit_figures(form, "sigma", figures)


def evaluate_k(k_model, slews, loads):
    return fit.evaluate(k_model, slews, loads)


def model_part(found, linear, name, quantity, sizes):
    """k's model part per point: sigma_MC over the spread of the linear values of the dies.

    The linear value of a die is sigma_lin's first-order sum at its own drawn L and Vt, so
    the ratio takes the draws' own sampling out of k.
    """
    parts = {}
    for point, edges in found.items():
        entry = edges[name]
        values = entry.delays if quantity == "delay" else entry.slews
        if len(entry.draws) != len(values):
            raise LvfError(f"{name} at {point.text}: {len(entry.draws)} draws for "
                           f"{len(values)} dies")
        first = linear[point][name][quantity]
        predicted = [first.predicted(draw, sizes) for draw in entry.draws]
        parts[(point.slew, point.load)] = float(np.std(values, ddof=1)
                                                / np.std(predicted, ddof=1))
    return parts


# the release of a cell

def numbered(points, first=0):
    return [samples.Point(first + number, slew, load)
            for number, (slew, load) in enumerate(points)]


def arc_edges(cell):
    return [edge for edge in samples.edges(cell) if len(edge.switching) == 1]


def transition_edges(cell):
    return [edge for edge in samples.edges(cell) if len(edge.switching) > 1]


def linear_values(found, chosen):
    """{point: {name: value}} of sigma_lin, and the nominal of the shift runs, per edge."""
    values = {}
    for point, edges in found.items():
        entry = {}
        for edge in chosen:
            for quantity in QUANTITIES:
                linear = edges[edge.name][quantity]
                entry[f"{edge.name}:sigma:{quantity}"] = linear.sigma
                entry[f"{edge.name}:nominal:{quantity}"] = linear.nominal
        values[(point.slew, point.load)] = entry
    return values


class Asker:
    """Measures the refined quantities at points, the nominal arcs and the shift runs in one pool.

    nominal is True for the NLDM decks of the cell's arcs, chosen are the edges whose shift
    runs are asked.
    """

    def __init__(self, runner, kit, corner, cell, spec, shape, chosen, nominal, log=print):
        self.runner, self.kit, self.corner, self.cell = runner, kit, corner, cell
        self.spec, self.shape, self.chosen, self.nominal = spec, shape, chosen, nominal
        self.runs = characterize.arc_runs(cell)
        self.log = log
        self.nldm = {}
        self.count = 0

    def __call__(self, points):
        points = list(points)
        arc_jobs = (characterize.jobs_for(self.kit, self.corner, self.cell, self.runs, points,
                                          self.shape) if self.nominal else [])
        places = numbered(points, self.count)
        self.count += len(points)
        shift_jobs = sensitivity.jobs_for(self.kit, self.corner, self.cell, self.chosen, places,
                                          self.spec, self.shape)
        self.log(f"{self.cell.name}: {len(points)} points, {len(arc_jobs)} NLDM decks and "
                 f"{len(shift_jobs)} shift decks")
        results = self.runner.run(arc_jobs + shift_jobs, label=f"{self.cell.name} refine")
        found = {}
        if self.nominal:
            measured = characterize.read(arc_jobs, results[:len(arc_jobs)], self.corner,
                                         self.runs, self.shape)
            nominal = characterize.nominal_values(self.cell, self.runs, measured, points)
            self.nldm.update(nominal)
            for point in points:
                found[point] = {name: value for name, value in nominal[point].items()
                                if name != "capacitance"}
        linear = sensitivity.collect(shift_jobs, results[len(arc_jobs):], self.corner,
                                     self.shape)
        for point, values in linear_values(linear, self.chosen).items():
            found.setdefault(point, {}).update(values)
        return found


def sigma_names(chosen):
    return [f"{edge.name}:sigma:{quantity}" for edge in chosen for quantity in QUANTITIES]


def shift_nominal_names(chosen):
    return [f"{edge.name}:nominal:{quantity}" for edge in chosen for quantity in QUANTITIES]


def refinement_record(result):
    return {"rounds": result.rounds, "converged": result.converged, "log": result.log,
            "worst": {name: {"ratio": float(ratio), "point": list(point),
                             "measured": float(measured), "interpolated": float(value)}
                      for name, (ratio, point, measured, value) in result.worst.items()}}


def refine_arcs(runner, kit, corner, cell, spec, shape, index, left_out=(), log=print):
    """The arcs' index refined by the nominal and the sigma_lin rules, and what it measured.

    A pin left out of the committed library has no unconditional table to refine.
    """
    _, names, _, merged = characterize.nominal_names(cell)
    merged = [name for name in merged if name.split("-unconditional:")[0] not in left_out]
    chosen = arc_edges(cell)
    asker = Asker(runner, kit, corner, cell, spec, shape, chosen, True, log)
    quantities = names + merged + sigma_names(chosen)
    rules = {name: SIGMA_RULE for name in sigma_names(chosen)}
    result = grid.refine(asker, index[0], index[1], quantities, rules=rules)
    log(f"{cell.name} arcs: index {len(result.slews)} x {len(result.loads)} after "
        f"{result.rounds} rounds, {'converged' if result.converged else 'NOT converged'}")
    return result, asker


def refine_transitions(runner, kit, corner, cell, spec, shape, slews, loads, log=print):
    """The zero-skew transitions' own grid, refined from the training grid by both rules."""
    chosen = transition_edges(cell)
    asker = Asker(runner, kit, corner, cell, spec, shape, chosen, False, log)
    rules = {name: SIGMA_RULE for name in sigma_names(chosen)}
    result = grid.refine(asker, slews, loads, shift_nominal_names(chosen) + sigma_names(chosen),
                         rules=rules)
    log(f"{cell.name} transitions: grid {len(result.slews)} x {len(result.loads)} after "
        f"{result.rounds} rounds, {'converged' if result.converged else 'NOT converged'}")
    return result, asker


def table(known, slews, loads, name):
    return [[float(known[(slew, load)][name]) for load in loads] for slew in slews]


def point_statistics(found, linear, name, quantity):
    """Per training point: nominal die, mean, sigma, their errors, sigma_lin and k."""
    k_figs, lin = k_figures(found, linear, name, quantity)
    figures = fit.figures(found, name, quantity)
    return {"nominal": figures.nominal.tolist(), "mean": figures.mean.tolist(),
            "mean_error": figures.mean_error.tolist(), "sigma": figures.sigma.tolist(),
            "sigma_error": figures.sigma_error.tolist(), "sigma_lin": lin.tolist(),
            "k": k_figs.sigma.tolist(), "k_error": k_figs.sigma_error.tolist()}


def edge_entry(cell, edge, found, linear, chosen_forms):
    """Description, per-point statistics and fits of one edge from the training set."""
    entry = fit.describe(cell, edge.name)
    entry["training"], entry["k"], entry["shift"] = {}, {}, {}
    for quantity in QUANTITIES:
        entry["training"][quantity] = point_statistics(found, linear, edge.name, quantity)
        figures, _ = k_figures(found, linear, edge.name, quantity)
        entry["k"][quantity] = fit_k(fit.form_named("k", chosen_forms[(quantity, "k")]), figures)
        shift_form = fit.form_named("shift", chosen_forms[(quantity, "shift")])
        entry["shift"][quantity] = fit.fit_figures(shift_form, "shift",
                                                   fit.figures(found, edge.name, quantity))
    return entry


def written_sigma(entry, quantity, slews, loads):
    """k_fit times sigma_lin on an edge's table grid."""
    k = evaluate_k(entry["k"][quantity], slews, loads)
    return k * np.asarray(entry["sigma_lin"][quantity], float)


def sigma_tables(stats, run):
    """The four LVF tables of one NLDM run of the stats' model, from its two edges."""
    cell_inputs = stats["nldm"]["inputs"]
    side = dict(run["side"])
    tables = {}
    for name, entry in stats["edges"].items():
        if entry["kind"] != "arc" or entry["pins"] != [run["pin"]] or entry["side"] != side:
            continue
        slews, loads = entry["grid"]["slews"], entry["grid"]["loads"]
        if slews != stats["nldm"]["slews"] or loads != stats["nldm"]["loads"]:
            raise LvfError(f"{name}: its sigma grid is not the NLDM index")
        for quantity, sigma_name in zip(QUANTITIES, SIGMA_NAMES[entry["output"]]):
            if sigma_name in tables:
                raise LvfError(f"{stats['cell']} {run['pin']}: two edges give {sigma_name}")
            tables[sigma_name] = written_sigma(entry, quantity, slews, loads).tolist()
    missing = [name for name in liberty.SIGMAS if name not in tables]
    if missing:
        state = when(side) or "no side state"
        raise LvfError(f"{stats['cell']} {run['pin']} ({state}, inputs {cell_inputs}): no edge "
                       f"gives {missing[0]}")
    return tables


def lvf_model(stats):
    """The NLDM model of the stats with each run's sigma tables beside its nominal ones."""
    nldm = json.loads(json.dumps(stats["nldm"]))
    for run in nldm["runs"]:
        run["sigma"] = sigma_tables(stats, run)
    return nldm


def write_library(stats_list, kit, corner, path, generated):
    """One LVF library of the corner from the cells' stats, without simulating."""
    models = [lvf_model(stats) for stats in stats_list]
    return liberty.write(models, corner.header, corner.name, kit.name,
                         f"ogive_{corner.name}_lvf", generated, path)


# the stats file

# a list of plain numbers or strings, with nothing nested, printed on one line
FLAT_LIST = re.compile(r"\[\s*((?:[-+\w.\"]+,\s*)*[-+\w.\"]+)\s*\]")


def _rounded(value):
    """Floats to ten significant digits, far below every figure's own error."""
    if isinstance(value, float):
        return float(f"{value:.10g}")
    if isinstance(value, dict):
        return {key: _rounded(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [_rounded(item) for item in value]
    return value


def write_stats(path, stats):
    """The stats as JSON, objects one key a line and each innermost list on one line."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = json.dumps(_rounded(stats), indent=1)
    text = FLAT_LIST.sub(lambda match: "[" + ", ".join(
        part.strip() for part in match.group(1).split(",")) + "]", text)
    path.write_text(text + "\n")
    return path


def _grid_table(value, shape, where):
    try:
        array = np.asarray(value, float)
    except (TypeError, ValueError) as error:
        raise LvfError(f"{where}: not a table of numbers ({error})") from error
    if array.shape != shape or not np.all(np.isfinite(array)):
        raise LvfError(f"{where}: a table of shape {array.shape}, not {shape}, or not finite")
    return array


def read_stats(path):
    """Stats of a cell from its file; a missing or garbled file fails naming file and edge."""
    path = Path(path)
    if not path.is_file():
        raise LvfError(f"{path} is missing")
    try:
        stats = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise LvfError(f"{path} is not JSON: {error}") from error
    if not isinstance(stats, dict) or stats.get("format") != FORMAT:
        raise LvfError(f"{path} is not a stats file of format {FORMAT!r}")
    for key in ("cell", "corner", "nldm", "edges", "samples", "step", "training", "refinement"):
        if key not in stats:
            raise LvfError(f"{path} has no {key}")
    edges = stats["edges"]
    if not isinstance(edges, dict) or not edges:
        raise LvfError(f"{path} lists no edges")
    for name, entry in edges.items():
        where = f"{path} edge {name}"
        try:
            if entry["kind"] not in ("arc", "transition") or entry["output"] not in TABLE_NAMES:
                raise LvfError(f"{where}: unknown kind {entry['kind']!r} or output edge "
                               f"{entry['output']!r}")
            shape = (len(entry["grid"]["slews"]), len(entry["grid"]["loads"]))
            for quantity in QUANTITIES:
                fit.check_model(entry["k"][quantity], f"{where} k {quantity}")
                fit.check_model(entry["shift"][quantity], f"{where} shift {quantity}")
                lin = _grid_table(entry["sigma_lin"][quantity], shape,
                                  f"{where} sigma_lin {quantity}")
                if not np.all(lin > 0):
                    raise LvfError(f"{where} sigma_lin {quantity}: not above zero")
                if entry["kind"] == "transition":
                    _grid_table(entry["nominal"][quantity], shape, f"{where} nominal {quantity}")
        except (KeyError, TypeError) as error:
            raise LvfError(f"{where}: missing or unreadable {error}") from error
        except fit.FitError as error:
            raise LvfError(str(error)) from error
    return stats


def stats_of(folder, cell, corner):
    """The committed stats of a cell at a corner, refused if the file holds another."""
    path = Path(folder) / corner / f"{cell}.stats.json"
    stats = read_stats(path)
    if (stats["cell"], stats["corner"]) != (cell, corner):
        raise LvfError(f"{path} holds {stats['cell']} at {stats['corner']}, not {cell} at "
                       f"{corner}")
    return stats


def planned(kit, cell, spec, index):
    """Decks and transients that a release runs before refinement adds points, with its CPU.

    The CPU figures are the measured rates of samples.py at the NLDM step, divided by the
    decks' step factor as a rough guide; the release prints what it really took.
    """
    every = samples.edges(cell)
    arcs, transitions = arc_edges(cell), transition_edges(cell)
    points = len(spec["training"]["slews"]) * len(spec["training"]["loads"])
    dies = points * (spec["training"]["samples"] + 1)
    per_point = 1 + len(sensitivity.shifts(kit, cell.name, spec))
    index_points = len(index[0]) * len(index[1])
    checks = len(grid.check_points(*index))
    training = (spec["training"]["slews"], spec["training"]["loads"])
    transition_checks = len(grid.check_points(*training))
    transients = {"dies": dies * len(every),
                  "shifts at the training points": points * per_point * len(every),
                  "arc shifts, first round": (index_points + checks) * per_point * len(arcs),
                  "transition shifts, first round": (points + transition_checks) * per_point
                  * len(transitions)}
    decks = {"dies": dies, "shifts at the training points": points * per_point,
             "arc shifts, first round": (index_points + checks) * per_point,
             "transition shifts, first round": (points + transition_checks) * per_point}
    factor = samples.step_factor(spec)
    # the dies and the training shifts hold both kinds; a rough guide takes the smaller factor
    kinds = {"dies": min(factor.values()), "shifts at the training points": min(factor.values()),
             "arc shifts, first round": factor["arc"],
             "transition shifts, first round": factor["transition"]}
    cpu = {key: value * samples.TRANSIENT_SECONDS / kinds[key]
           for key, value in transients.items()}
    return decks, transients, cpu


def unconverged(stats):
    """Tables that still miss their refinement rule, as text, for the arcs and transitions."""
    found = []
    for name, record in stats["refinement"].items():
        for table, worst in record["worst"].items():
            if worst["ratio"] > 1:
                found.append(f"{name} {table} misses by {worst['ratio']:.2f} of its rule at "
                             f"{worst['point'][0] * 1e12:.1f} ps, {worst['point'][1] * 1e15:.2f} "
                             f"fF ({worst['measured'] * 1e12:.4f} ps against "
                             f"{worst['interpolated'] * 1e12:.4f} ps interpolated)")
    return found


def split(stats_list):
    """The cells whose every table met its rule, and {cell: misses} of the others.

    A cell that misses is left out of the LVF library whole (architecture, Variation and
    statistics), and the others are written without it.
    """
    passing, missed = [], {}
    for stats in stats_list:
        items = unconverged(stats)
        if items:
            missed[stats["cell"]] = items
        else:
            passing.append(stats)
    return passing, missed


def release(runner, kit, corner, cell, spec, index, left_out=(), chosen_forms=None, shape=None,
            log=print):
    """The stats of one cell at one corner from the training set and the refined tables."""
    shape = wave.load() if shape is None else shape
    chosen_forms = fit.CHOSEN if chosen_forms is None else chosen_forms
    every = samples.edges(cell)
    training_points = samples.points(spec, "training")

    found = samples.measure(runner, kit, corner, cell, training_points, spec, "training",
                            chosen=every, shape=shape, log=lambda line: None)
    spreads = draws.check(draws.unique_dies(found), kit, cell.name, spec)
    log(f"{cell.name}: the draws of {spreads[0].count} dies match the model")
    linear = sensitivity.measure(runner, kit, corner, cell, every, training_points, spec, shape,
                                 label="shifts at the training points")

    arcs, arc_asker = refine_arcs(runner, kit, corner, cell, spec, shape, index, left_out, log)
    training_slews = [value * samples.NS for value in spec["training"]["slews"]]
    training_loads = [value * samples.PF for value in spec["training"]["loads"]]
    transitions, transition_asker = refine_transitions(runner, kit, corner, cell, spec, shape,
                                                       training_slews, training_loads, log)
    nldm = characterize.characterize(runner, kit, corner, cell, shape,
                                     index=(arcs.slews, arcs.loads), left_out=left_out,
                                     known=arc_asker.nldm, log=log)
    stats = {"format": FORMAT, "cell": cell.name, "corner": corner.name,
             "samples": spec["training"]["samples"], "step": samples.step_factor(spec),
             "training": {"slews": training_slews, "loads": training_loads},
             "draws": [{"device": item.device, "parameter": item.parameter,
                        "count": item.count, "sigma": item.sigma, "model": item.model,
                        "low": item.low, "high": item.high} for item in spreads],
             "refinement": {"arcs": refinement_record(arcs),
                            "transitions": refinement_record(transitions)},
             "nldm": nldm, "edges": {}}
    for edge in every:
        entry = edge_entry(cell, edge, found, linear, chosen_forms)
        result = arcs if entry["kind"] == "arc" else transitions
        known = result.known
        entry["grid"] = {"slews": list(result.slews), "loads": list(result.loads)}
        entry["sigma_lin"] = {quantity: table(known, result.slews, result.loads,
                                              f"{edge.name}:sigma:{quantity}")
                              for quantity in QUANTITIES}
        if entry["kind"] == "transition":
            entry["nominal"] = {quantity: table(known, result.slews, result.loads,
                                                f"{edge.name}:nominal:{quantity}")
                                for quantity in QUANTITIES}
        stats["edges"][edge.name] = entry
    return stats


def generated_text(stats_list):
    """The library's comment, the same for a release and a rebuild from the stats."""
    names = ", ".join(stats["cell"] for stats in stats_list)
    return (f"Generated by `ogive lvf` from the committed statistics of {names} "
            f"(lib/CORNER/CELL.stats.json, made by `make release-lvf` from ngspice runs); "
            "NLDM tables with LVF sigma tables beside them, sigma = k_fit x sigma_lin. These "
            "sigmas have not yet been checked at unseen points against a fresh Monte Carlo, so "
            "this library is not committed; do not edit.")


# the report

def _chi_square(stats, entry, quantity):
    """Chi-square per degree of freedom of the k fit over the training points."""
    training = entry["training"][quantity]
    k = np.asarray(training["k"], float)
    errors = np.asarray(training["k_error"], float)
    slews, loads = stats["training"]["slews"], stats["training"]["loads"]
    fitted = evaluate_k(entry["k"][quantity], slews, loads)
    dof = k.size - len(entry["k"][quantity]["coefficients"])
    return float(np.sum(((k - fitted) / errors) ** 2) / dof)


def _corners(values, slews, loads, scale=1e12):
    table = np.asarray(values, float) * scale
    return " / ".join(f"{table[i, j]:.2f}" for i in (0, len(slews) - 1)
                      for j in (0, len(loads) - 1))


def report_text(stats_list, corner, missed=None):
    """The report of every released cell; missed gives the cells left out of the library."""
    missed = missed or {}
    lines = [f"# Statistics and LVF at {corner}", "",
             "Sigma is written as k_fit times sigma_lin: sigma_lin is simulated at every table "
             "point from a +1 and a -1 sigma shift of each device's L and Vt at zero mismatch, "
             "and k = sigma_MC / sigma_lin is fitted to the training dies (8 slews by 4 loads) "
             "with the form that the dense set chose (doc/results/fit_form_typ_1p20V_25C.md). "
             "A mean is the nominal plus a shift fitted to the dies. Single-input arcs are "
             "written on their NLDM index, refined until the nominal tables meet their 2% or "
             "1 ps rule and the sigma_lin tables their 3% or 0.03 ps rule at every midpoint; "
             "zero-skew "
             "transitions have no Liberty table, and their tables live on a grid of their own "
             "in the stats file. The LVF library carries the nominal NLDM tables and the "
             "sigma tables; the mean shifts stay in the stats file.", ""]
    for stats in stats_list:
        cost = stats.get("cost", {})
        lines += [f"## {stats['cell']}", "",
                  f"Made by `{stats.get('made_by', 'make release-lvf')}`, with "
                  f"{stats['samples']} dies a training point at step factors of "
                  f"{stats['step']['arc']:g} (arcs) and {stats['step']['transition']:g} "
                  "(transitions). Every figure below comes from that run, through the "
                  f"committed lib/{corner}/{stats['cell']}.stats.json.", ""]
        if stats["cell"] in missed:
            items = missed[stats["cell"]]
            lines += [f"{stats['cell']} is left out of the LVF library. Tables that miss their "
                      f"refinement rule after the last round: {len(items)}.", "",
                      *[f"- {item}" for item in items], ""]
        arcs = stats["refinement"]["arcs"]
        transitions = stats["refinement"]["transitions"]
        nldm = stats["nldm"]
        grids = [entry["grid"] for entry in stats["edges"].values()
                 if entry["kind"] == "transition"]
        text = (f"the transitions' grid {len(grids[0]['slews'])} slews by "
                f"{len(grids[0]['loads'])} loads after {transitions['rounds']} rounds"
                if grids else "no zero-skew transitions")
        lines += [f"The arcs' index is {len(nldm['slews'])} slews by {len(nldm['loads'])} loads "
                  f"after {arcs['rounds']} rounds, and {text}.", ""]
        lines += ["| Edge | Kind | Output | k delay (form) | k slew | k spread delay | k spread "
                  "slew | chi2/dof delay, slew | Shift at corners (ps) | Sigma delay at corners "
                  "(ps) | Sigma slew at corners (ps) | Largest shift over sigma | Sigma over mean at the "
                  "centre |",
                  "| --- | --- | --- | ---: | ---: | --- | --- | --- | --- | --- | --- | ---: | "
                  "---: |"]
        for name, entry in stats["edges"].items():
            slews, loads = entry["grid"]["slews"], entry["grid"]["loads"]
            nominal = (entry["nominal"]["delay"] if entry["kind"] == "transition"
                       else nominal_table(stats, entry, "delay"))
            shift = fit.evaluate(entry["shift"]["delay"], slews, loads, nominal) - np.asarray(
                nominal, float)
            k_text = []
            for quantity in QUANTITIES:
                model = entry["k"][quantity]
                values = evaluate_k(model, slews, loads)
                k_text.append(f"{values.min():.3f}" if np.ptp(values) < 5e-4 else
                              f"{values.min():.3f} to {values.max():.3f}")
            spread = [f"{np.min(entry['training'][q]['k']):.3f} to "
                      f"{np.max(entry['training'][q]['k']):.3f}" for q in QUANTITIES]
            training = entry["training"]["delay"]
            centre = (len(training["mean"]) // 2, len(training["mean"][0]) // 2)
            ratio = (training["sigma"][centre[0]][centre[1]]
                     / training["mean"][centre[0]][centre[1]])
            largest = float(np.max(np.abs(shift) / written_sigma(entry, "delay", slews, loads)))
            lines.append(
                f"| {name} | {entry['kind']} ({', '.join(entry['pins'])}) | {entry['output']} | "
                f"{k_text[0]} ({entry['k']['delay']['form']}) | {k_text[1]} | {spread[0]} | "
                f"{spread[1]} | {_chi_square(stats, entry, 'delay'):.2f}, "
                f"{_chi_square(stats, entry, 'slew'):.2f} | {_corners(shift, slews, loads)} | "
                f"{_corners(written_sigma(entry, 'delay', slews, loads), slews, loads)} | "
                f"{_corners(written_sigma(entry, 'slew', slews, loads), slews, loads)} | "
                f"{largest:.2f} | {100 * ratio:.1f}% |")
        slews_t = stats["training"]["slews"]
        loads_t = stats["training"]["loads"]
        middle = (len(slews_t) // 2, len(loads_t) // 2)
        lines += ["", "Corners run (first slew, first load) / (first slew, last load) / (last "
                  "slew, first load) / (last slew, last load) of each edge's table grid. The "
                  "centre is the training point at "
                  f"{slews_t[middle[0]] * 1e12:.1f} ps and {loads_t[middle[1]] * 1e15:.2f} fF, "
                  "sigma_MC over the dies' mean delay there. k spread is the range of the "
                  "per-point k over the training points, and chi2/dof the fit's chi-square per "
                  "degree of freedom against each point's sampling error. The largest shift over sigma is "
                  "the delay's fitted mean shift over its written sigma, the largest over the "
                  "table grid; the LVF library does not carry the shift."]
        if cost:
            lines += ["", f"Release cost: {cost['simulated']} decks simulated and "
                      f"{cost['cached']} read from the cache, {cost['cpu']:.0f} s of CPU and "
                      f"{cost['wall']:.0f} s of wall time on {cost['cores']} cores."]
        lines += [""]
    return "\n".join(lines)


def nominal_table(stats, entry, quantity):
    """The NLDM table of an arc edge: its run's table for the edge's output direction."""
    for run in stats["nldm"]["runs"]:
        if run["pin"] == entry["pins"][0] and dict(run["side"]) == entry["side"]:
            name = TABLE_NAMES[entry["output"]][QUANTITIES.index(quantity)]
            return run["tables"][name]
    raise LvfError(f"{stats['cell']}: no NLDM run for {entry['start']}->{entry['end']}")
