"""Fits of the per-point mean and sigma of every edge over slew and load, and their stats file.

A model is a plain dictionary, so it can be written as JSON and evaluated without
scikit-learn:

    {"form": "linear cubic, square target, weighted",
     "space": "linear",      # feature axis: ln x ("log"), x ("linear") or sqrt x ("root")
     "target": "square",     # what the sum gives: ln y ("log"), y ("linear") or y^2 ("square")
     "base": "none",         # "nominal" for a shift that is added to the nominal value
     "scaling": {"slew": [low, high], "load": [low, high]},
     "powers": [[0, 0], [0, 1], ...],
     "coefficients": [...]}

The features are u^i v^j for every [i, j] in powers, where u is the slew mapped by the space
and scaled to [-1, 1] over [low, high], the fitted slews' range, and v likewise for the load.
A spline model has "knots" ({"slew": [...], "load": [...]}, clamped knot vectors in u and v)
and "degrees" ({"slew": 3, "load": 3}) in place of powers, and its features are the products
of a B-spline of u and a B-spline of v, slew splines outer. Slews, loads and values are in
seconds and farads.

The stats file of a cell at a corner (lib/typ_1p20V_25C/sg13g2_nand3_1.stats.json) is the
JSON of fit_cell's result:

    {"format": "ogive-stats 1", "cell": "sg13g2_nand3_1", "corner": "typ_1p20V_25C",
     "samples": 100, "slews": [...], "loads": [...],
     "edges": {"111->011": {"kind": "arc", "pins": ["A"], "side": {"B": 1, "C": 1},
                            "start": "111", "end": "011", "output": "rise",
                            "delay": {"mean": model, "sigma": model},
                            "slew": {"mean": model, "sigma": model}}, ...}}

An edge is named by its input states in the cell's input order. A single-input arc state has
kind "arc", one pin and a mean model of base "nominal", whose value at a Liberty index point
is the NLDM table's value plus the fitted shift. A zero-skew transition has kind
"transition", two or more pins and a mean fitted directly. The side state holds the inputs
that do not switch, and slews and loads are the fitted grid.
"""

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import stats as scipy_stats
from scipy.interpolate import BSpline
from sklearn.linear_model import LinearRegression
from sklearn.model_selection import KFold

from .. import cells

RESULTS = Path(__file__).parent.parent.parent / "doc" / "results"
COMMAND = "python -m ogive.variation.fit --dense"
FORMAT = "ogive-stats 1"

QUANTITIES = ("delay", "slew")
SPACES = ("log", "linear", "root")
TARGETS = ("log", "linear", "square")

# the regression sigma bound and the share of it the fit may take
SIGMA_BOUND = 0.12
LACK_OF_FIT_SHARE = 1 / 3

# fixed split of the k-fold check, and the redraws that give a fit's own sampling error
FOLDS = 8
FOLD_SEED = 0
REDRAWS = 100
REDRAW_SEED = 0

# the forms picked on the dense set by `python -m ogive.variation.fit --dense`
SPLINE_MEAN = ("log spline, cubic in slew with 2 inner knots by cubic in load with 0, "
               "log target")
CHOSEN = {
    ("delay", "shift"): "log linear, shift",
    ("delay", "mean"): SPLINE_MEAN,
    ("delay", "sigma"): "linear cubic, square target, weighted",
    ("slew", "shift"): "linear quadratic, shift",
    ("slew", "mean"): SPLINE_MEAN,
    ("slew", "sigma"): "root cubic, linear target, weighted",
}


class FitError(Exception):
    pass


@dataclass(frozen=True)
class Form:
    """A fit form: feature space and powers, what is fitted, and how it is weighted."""

    name: str
    space: str
    powers: tuple
    target: str
    weighted: bool = False
    base: str = "none"
    spline: tuple = ()

    @property
    def size(self):
        if not self.spline:
            return len(self.powers)
        slew_knots, slew_degree, load_knots, load_degree = self.spline
        return (slew_knots + slew_degree + 1) * (load_knots + load_degree + 1)


def total_degree(degree):
    return tuple((i, j) for i in range(degree + 1) for j in range(degree + 1 - i))


def tensor(slew_degree, load_degree):
    return tuple((i, j) for i in range(slew_degree + 1) for j in range(load_degree + 1))


DEGREE_NAMES = {0: "constant", 1: "linear", 2: "quadratic", 3: "cubic"}

FEATURES = {
    **{f"log {DEGREE_NAMES[degree]}": ("log", total_degree(degree)) for degree in (1, 2, 3)},
    "log tensor 3x2": ("log", tensor(3, 2)),
    "log tensor 4x2": ("log", tensor(4, 2)),
    "linear quadratic": ("linear", total_degree(2)),
    "linear cubic": ("linear", total_degree(3)),
    "root quadratic": ("root", total_degree(2)),
    "root cubic": ("root", total_degree(3)),
}

TARGET_NAMES = {
    ("log", False): "log target",
    ("log", True): "log target, weighted",
    ("linear", False): "linear target",
    ("linear", True): "linear target, weighted",
    ("square", True): "square target, weighted",
}


# inner knots and degree of the slew spline, then of the load spline
SPLINES = ((1, 2, 1, 1), (1, 3, 0, 2), (1, 3, 0, 3), (2, 3, 0, 3), (2, 3, 1, 2))


def spline_forms(target="log", weighted=False):
    return [Form(f"log spline, {DEGREE_NAMES[slew_degree]} in slew with {slew_knots} inner "
                 f"knots by {DEGREE_NAMES[load_degree]} in load with {load_knots}, "
                 f"{TARGET_NAMES[(target, weighted)]}", "log", (), target, weighted,
                 spline=(slew_knots, slew_degree, load_knots, load_degree))
            for slew_knots, slew_degree, load_knots, load_degree in SPLINES]


def sigma_forms():
    return [Form(f"{feature}, {TARGET_NAMES[(target, weighted)]}", space, powers, target,
                 weighted)
            for feature, (space, powers) in FEATURES.items()
            for target, weighted in TARGET_NAMES] + spline_forms() + spline_forms("log", True)


def mean_forms():
    """Forms of a zero-skew transition's mean, fitted directly."""
    return [Form(f"{feature}, {TARGET_NAMES[(target, weighted)]}", space, powers, target,
                 weighted)
            for feature, (space, powers) in FEATURES.items()
            for target, weighted in (("log", False), ("linear", True))] + spline_forms()


def shift_forms():
    """Forms of a single-input arc's shift of the mean from its nominal."""
    found = [Form(f"log {DEGREE_NAMES[degree]}, shift", "log", total_degree(degree), "linear",
                  True, "nominal") for degree in (0, 1, 2)]
    found += [Form(f"linear {DEGREE_NAMES[degree]}, shift", "linear", total_degree(degree),
                   "linear", True, "nominal") for degree in (1, 2)]
    return found


def forms(kind):
    return {"shift": shift_forms, "mean": mean_forms, "sigma": sigma_forms}[kind]()


def form_named(kind, name):
    for form in forms(kind):
        if form.name == name:
            return form
    raise FitError(f"no {kind} form named {name!r}")


# features

def mapped(values, space):
    values = np.asarray(values, float)
    if np.any(values <= 0) or not np.all(np.isfinite(values)):
        raise FitError(f"slews and loads must be positive and finite, not {values}")
    return {"log": np.log, "linear": lambda x: x, "root": np.sqrt}[space](values)


def scaled(values, space, low, high):
    low_mapped, high_mapped = mapped([low, high], space)
    return 2 * (mapped(values, space) - low_mapped) / (high_mapped - low_mapped) - 1


def clamped(inner, degree):
    return ([-1.0] * (degree + 1) + list(np.linspace(-1, 1, inner + 2)[1:-1])
            + [1.0] * (degree + 1))


def splines(values, knots, degree):
    count = len(knots) - degree - 1
    return np.column_stack([BSpline(np.asarray(knots, float), np.eye(count)[number], degree,
                                    extrapolate=True)(values) for number in range(count)])


def features(model, slews, loads):
    """Feature matrix at paired slews and loads, one row a point."""
    space = model["space"]
    u = scaled(slews, space, *model["scaling"]["slew"])
    v = scaled(loads, space, *model["scaling"]["load"])
    if "knots" in model:
        along_slew = splines(u, model["knots"]["slew"], model["degrees"]["slew"])
        along_load = splines(v, model["knots"]["load"], model["degrees"]["load"])
        return np.einsum("pi,pj->pij", along_slew, along_load).reshape(len(u), -1)
    return np.column_stack([u ** i * v ** j for i, j in model["powers"]])


def inverse(target, values):
    if target == "log":
        return np.exp(values)
    if target == "square":
        return np.sqrt(np.maximum(values, 0.0))
    return values


# fitting

def fit(form, slews, loads, values, errors=None, nominal=None):
    """Model of one quantity from values at paired points.

    errors are the sampling errors of the values, used as weights by weighted forms. A shift
    form fits values minus nominal.
    """
    slews, loads = np.asarray(slews, float), np.asarray(loads, float)
    values = np.asarray(values, float)
    if not (slews.shape == loads.shape == values.shape) or slews.ndim != 1:
        raise FitError("slews, loads and values must be paired one-dimensional arrays")
    if len(values) < form.size:
        raise FitError(f"{form.name} has {form.size} coefficients for {len(values)} points")
    if len(set(slews)) < 2 or len(set(loads)) < 2:
        raise FitError("a fit needs two slews and two loads at least")
    if form.base == "nominal":
        if nominal is None:
            raise FitError(f"{form.name} needs the nominal values")
        values = values - np.asarray(nominal, float)
    elif np.any(values <= 0):
        raise FitError(f"{form.name} needs positive values")

    model = {"form": form.name, "space": form.space, "target": form.target,
             "base": form.base,
             "scaling": {"slew": [float(slews.min()), float(slews.max())],
                         "load": [float(loads.min()), float(loads.max())]}}
    if form.spline:
        slew_knots, slew_degree, load_knots, load_degree = form.spline
        model["knots"] = {"slew": clamped(slew_knots, slew_degree),
                          "load": clamped(load_knots, load_degree)}
        model["degrees"] = {"slew": slew_degree, "load": load_degree}
    else:
        model["powers"] = [list(power) for power in form.powers]
    if form.target == "log":
        target = np.log(values)
        relative = None if errors is None else np.asarray(errors, float) / values
        weights = 1 / relative ** 2 if form.weighted and relative is not None else None
    elif form.target == "square":
        target = values ** 2
        weights = None if errors is None else 1 / (2 * values * np.asarray(errors, float)) ** 2
    else:
        target = values
        # an unweighted linear fit is still relative, or the largest values would rule it
        weights = 1 / np.abs(values) ** 2 if form.base == "none" else None
        if form.weighted and errors is not None:
            weights = 1 / np.asarray(errors, float) ** 2
    if form.weighted and weights is None:
        raise FitError(f"{form.name} needs the sampling errors")

    matrix = features(model, slews, loads)
    regression = LinearRegression(fit_intercept=False).fit(matrix, target,
                                                            sample_weight=weights)
    model["coefficients"] = [float(value) for value in regression.coef_]
    return model


def evaluate(model, slews, loads, nominal=None, strict=True):
    """Values on the grid of slews by loads, a 2-D array in seconds.

    A shift model needs the nominal values on the same grid and returns nominal plus shift.
    A model of a mean or sigma that is not above zero somewhere fails, unless strict is off.
    """
    slews = np.atleast_1d(np.asarray(slews, float))
    loads = np.atleast_1d(np.asarray(loads, float))
    grid_slews, grid_loads = np.meshgrid(slews, loads, indexing="ij")
    matrix = features(model, grid_slews.ravel(), grid_loads.ravel())
    summed = (matrix @ np.asarray(model["coefficients"], float)).reshape(grid_slews.shape)
    values = inverse(model["target"], summed)
    if model["base"] == "nominal":
        if nominal is None:
            raise FitError(f"{model['form']} is a shift and needs the nominal values")
        nominal = np.asarray(nominal, float)
        if nominal.shape != values.shape:
            raise FitError(f"nominal of shape {nominal.shape} for a grid of {values.shape}")
        values = nominal + values
    elif strict and np.any(values <= 0):
        raise FitError(f"{model['form']} is not above zero at every point asked")
    return values


# per-point figures

@dataclass
class Figures:
    """Per-point figures of one edge and quantity on a slew by load grid, in seconds."""

    slews: np.ndarray
    loads: np.ndarray
    nominal: np.ndarray
    mean: np.ndarray
    sigma: np.ndarray
    mean_error: np.ndarray
    sigma_error: np.ndarray
    count: int


def sigma_error(values):
    """Sampling error of a sample sigma, sigma x sqrt((kurtosis - 1) / 4n)."""
    values = np.asarray(values, float)
    kurtosis = scipy_stats.kurtosis(values, fisher=False)
    return float(np.std(values, ddof=1) * math.sqrt((kurtosis - 1) / (4 * len(values))))


def figures(found, name, quantity, nominal_table=None):
    """Figures of one edge from {point: {edge name: EdgeSamples}}.

    nominal_table, if given, holds the nominal at every (slew, load) of found in place of
    each point's zero-mismatch die.
    """
    slews = np.array(sorted({point.slew for point in found}))
    loads = np.array(sorted({point.load for point in found}))
    entries = {(point.slew, point.load): edges.get(name) for point, edges in found.items()}
    missing = [(slew, load) for slew in slews for load in loads
               if entries.get((slew, load)) is None]
    if missing:
        slew, load = missing[0]
        raise FitError(f"{name} has no samples at {slew * 1e12:.1f} ps, {load * 1e15:.2f} fF, "
                       "so its points do not form a grid")
    counts = {len(entry.delays) for entry in entries.values()}
    if len(counts) != 1 or min(counts) < 3:
        raise FitError(f"{name} has sample counts {sorted(counts)}, not one count above 2")

    def table(function):
        return np.array([[function(entries[(slew, load)]) for load in loads] for slew in slews])

    def samples_of(entry):
        return np.asarray(entry.delays if quantity == "delay" else entry.slews, float)

    nominal = table(lambda entry: entry.nominal_delay if quantity == "delay"
                    else entry.nominal_slew)
    if nominal_table is not None:
        nominal = np.asarray(nominal_table, float)
        if nominal.shape != (len(slews), len(loads)):
            raise FitError(f"{name} {quantity} nominal of shape {nominal.shape} for a grid of "
                           f"{len(slews)} x {len(loads)}")
    count = counts.pop()
    return Figures(slews, loads, nominal,
                   mean=table(lambda entry: float(np.mean(samples_of(entry)))),
                   sigma=table(lambda entry: float(np.std(samples_of(entry), ddof=1))),
                   mean_error=table(lambda entry: float(np.std(samples_of(entry), ddof=1))
                                    / math.sqrt(count)),
                   sigma_error=table(lambda entry: sigma_error(samples_of(entry))),
                   count=count)


def fit_figures(form, kind, figures_, mask=None):
    """Fit one statistic ("shift", "mean" or "sigma") at the points of mask."""
    mask = np.ones(figures_.mean.shape, bool) if mask is None else mask
    slews, loads = np.meshgrid(figures_.slews, figures_.loads, indexing="ij")
    if kind == "sigma":
        values, errors, nominal = figures_.sigma, figures_.sigma_error, None
    else:
        values, errors, nominal = figures_.mean, figures_.mean_error, figures_.nominal
    return fit(form, slews[mask], loads[mask], values[mask], errors[mask],
               None if kind != "shift" else nominal[mask])


def predicted(model, figures_):
    return evaluate(model, figures_.slews, figures_.loads,
                    figures_.nominal if model["base"] == "nominal" else None, strict=False)


# cross-validation

def training_like(slews, loads, slew_count=8, load_count=4):
    """Mask of a subset shaped like the training grid.

    The slews follow the training rule, 1 - (1 - k / (n - 1))^1.5 of the log span, and the
    loads are log-spaced, each taken as the nearest grid value, so the first and last of each
    axis are in.
    """
    def nearest(values, aims):
        logs = np.log(values)
        chosen = [int(np.argmin(np.abs(logs - aim))) for aim in aims]
        if len(set(chosen)) != len(chosen):
            raise FitError(f"{len(values)} values cannot hold {len(aims)} distinct points")
        return chosen

    log_slews, log_loads = np.log(slews), np.log(loads)
    slew_aims = log_slews[0] + (log_slews[-1] - log_slews[0]) * (
        1 - (1 - np.arange(slew_count) / (slew_count - 1)) ** 1.5)
    load_aims = np.linspace(log_loads[0], log_loads[-1], load_count)
    mask = np.zeros((len(slews), len(loads)), bool)
    mask[np.ix_(nearest(slews, slew_aims), nearest(loads, load_aims))] = True
    return mask


@dataclass
class Score:
    """Errors of one form at points it did not see, relative to the measured value."""

    form: str
    worst: float
    rms: float
    sampling: float
    fold_worst: float
    fold_rms: float
    where: tuple
    noise: float = 0.0

    @property
    def beyond(self):
        """RMS error beyond what the measured points' own sampling error explains."""
        return math.sqrt(max(self.rms ** 2 - self.sampling ** 2, 0.0))

    @property
    def lack(self):
        """RMS error beyond the sampling of the measured points and of the fit's own points."""
        return math.sqrt(max(self.rms ** 2 - self.sampling ** 2 - self.noise ** 2, 0.0))


def relative_errors(model, figures_, kind):
    measured = figures_.sigma if kind == "sigma" else figures_.mean
    errors = figures_.sigma_error if kind == "sigma" else figures_.mean_error
    return (predicted(model, figures_) - measured) / measured, errors / measured


def redrawn(figures_, kind, generator):
    """Figures whose fitted statistic is redrawn within its own sampling error."""
    values = figures_.sigma if kind == "sigma" else figures_.mean
    errors = figures_.sigma_error if kind == "sigma" else figures_.mean_error
    draw = generator.standard_normal(values.shape)
    if kind == "sigma":
        values = values * np.exp(draw * errors / values)
        return Figures(**{**vars(figures_), "sigma": values})
    return Figures(**{**vars(figures_), "mean": values + draw * errors})


def fit_noise(form, kind, figures_, mask):
    """RMS relative spread, at the held-back points, of fits to redrawn training values."""
    generator = np.random.default_rng(REDRAW_SEED)
    fitted = np.array([predicted(fit_figures(form, kind, redrawn(figures_, kind, generator),
                                             mask), figures_)
                       for _ in range(REDRAWS)])
    measured = figures_.sigma if kind == "sigma" else figures_.mean
    spread = np.std(fitted, axis=0, ddof=1) / measured
    return float(np.sqrt(np.mean(spread[~mask] ** 2)))


def score(form, kind, figures_, mask):
    """Held-back errors off the training-shaped subset, and out-of-fold errors of a k-fold."""
    errors, sampling = relative_errors(fit_figures(form, kind, figures_, mask), figures_, kind)
    held = ~mask
    index = np.unravel_index(np.argmax(np.where(held, np.abs(errors), -1)), errors.shape)

    folded = np.zeros(errors.shape)
    flat = np.arange(errors.size)
    for kept, left in KFold(FOLDS, shuffle=True, random_state=FOLD_SEED).split(flat):
        chosen = np.zeros(errors.size, bool)
        chosen[kept] = True
        fold_errors, _ = relative_errors(
            fit_figures(form, kind, figures_, chosen.reshape(errors.shape)), figures_, kind)
        folded.ravel()[left] = fold_errors.ravel()[left]

    return Score(form.name, worst=float(np.abs(errors[held]).max()),
                 rms=float(np.sqrt(np.mean(errors[held] ** 2))),
                 sampling=float(np.sqrt(np.mean(sampling[held] ** 2))),
                 fold_worst=float(np.abs(folded).max()),
                 fold_rms=float(np.sqrt(np.mean(folded ** 2))),
                 where=(float(figures_.slews[index[0]]), float(figures_.loads[index[1]])),
                 noise=fit_noise(form, kind, figures_, mask))


def best(scores):
    """The score of least worst held-back error, then of least k-fold RMS."""
    if not scores:
        raise FitError("no form to choose from")
    return min(scores, key=lambda item: (item.worst, item.fold_rms))


def choose(kind, figures_, mask=None):
    mask = training_like(figures_.slews, figures_.loads) if mask is None else mask
    scores = [score(form, kind, figures_, mask) for form in forms(kind)]
    return best(scores), scores


# stats of a cell

def describe(cell, name):
    """Pins, side state, start and end states and output edge of an edge name."""
    start, end = name.split("->")
    transition = cells.Transition(start, end, tuple(cell.inputs))
    switching = transition.switching
    output = cells.edge(cell, start, end)
    if not switching or output is None:
        raise FitError(f"{cell.name} {name} switches no input or leaves the output unchanged")
    held = cells.state_dict(cell, start)
    return {"kind": "arc" if len(switching) == 1 else "transition", "pins": switching,
            "side": {pin: level for pin, level in held.items() if pin not in switching},
            "start": start, "end": end, "output": output}


def fit_cell(found, nominal_tables=None, *, cell, corner=None, chosen=None):
    """Stats of every edge of found, {point: {edge name: EdgeSamples}}, with the chosen forms.

    nominal_tables, {edge name: {quantity: 2-D array}}, replaces the zero-mismatch dies as
    the nominal of a single-input arc at the points of found.
    """
    chosen = CHOSEN if chosen is None else chosen
    nominal_tables = nominal_tables or {}
    names = list(dict.fromkeys(name for edges in found.values() for name in edges))
    if not names:
        raise FitError(f"{cell.name}: no samples to fit")
    result = {"format": FORMAT, "cell": cell.name, "corner": corner, "edges": {}}
    for name in names:
        entry = describe(cell, name)
        for quantity in QUANTITIES:
            table = nominal_tables.get(name, {}).get(quantity)
            figures_ = figures(found, name, quantity, table)
            mean_kind = "shift" if entry["kind"] == "arc" else "mean"
            entry[quantity] = {
                "mean": fit_figures(form_named(mean_kind, chosen[(quantity, mean_kind)]),
                                    mean_kind, figures_),
                "sigma": fit_figures(form_named("sigma", chosen[(quantity, "sigma")]),
                                     "sigma", figures_)}
            try:
                evaluate(entry[quantity]["sigma"], figures_.slews, figures_.loads)
            except FitError as error:
                raise FitError(f"{cell.name} {name} {quantity} sigma: {error}") from error
        result["edges"][name] = entry
    result["samples"] = figures_.count
    result["slews"] = figures_.slews.tolist()
    result["loads"] = figures_.loads.tolist()
    return result


def write_stats(path, stats):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(stats, indent=1) + "\n")
    return path


def check_model(model, where):
    try:
        coefficients = [float(value) for value in model["coefficients"]]
        scaling = {axis: [float(value) for value in model["scaling"][axis]]
                   for axis in ("slew", "load")}
        space, target, base = model["space"], model["target"], model["base"]
        if "knots" in model:
            knots = {axis: [float(value) for value in model["knots"][axis]]
                     for axis in ("slew", "load")}
            degrees = {axis: int(model["degrees"][axis]) for axis in ("slew", "load")}
            size = math.prod(len(knots[axis]) - degrees[axis] - 1 for axis in knots)
            if any(degree < 0 or len(knots[axis]) < 2 * (degree + 1)
                   for axis, degree in degrees.items()):
                raise FitError(f"{where}: knots do not suit the spline degrees")
        else:
            powers = [tuple(int(value) for value in power) for power in model["powers"]]
            size = len(powers)
            if any(len(power) != 2 or min(power) < 0 for power in powers):
                raise FitError(f"{where}: powers must be pairs of non-negative integers")
    except (KeyError, TypeError, ValueError) as error:
        raise FitError(f"{where}: unreadable model ({error!r})") from error
    if space not in SPACES or target not in TARGETS or base not in ("none", "nominal"):
        raise FitError(f"{where}: unknown space {space!r}, target {target!r} or base {base!r}")
    if size != len(coefficients) or not coefficients:
        raise FitError(f"{where}: {len(coefficients)} coefficients for {size} features")
    if not all(math.isfinite(value) for value in coefficients):
        raise FitError(f"{where}: a coefficient is not finite")
    for axis, (low, high) in scaling.items():
        if not (0 < low < high and math.isfinite(high)):
            raise FitError(f"{where}: {axis} scaling {low}, {high} is not a positive range")


def read_stats(path):
    """Stats of a cell from its file; a missing or garbled file fails naming file and edge."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path} is missing")
    try:
        stats = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise FitError(f"{path} is not JSON: {error}") from error
    if not isinstance(stats, dict) or stats.get("format") != FORMAT:
        raise FitError(f"{path} is not a stats file of format {FORMAT!r}")
    edges = stats.get("edges")
    if not isinstance(edges, dict) or not edges:
        raise FitError(f"{path} lists no edges")
    for name, entry in edges.items():
        where = f"{path} edge {name}"
        try:
            if entry["kind"] not in ("arc", "transition") or entry["output"] not in ("rise",
                                                                                   "fall"):
                raise FitError(f"{where}: unknown kind {entry['kind']!r} or output edge "
                               f"{entry['output']!r}")
            if not entry["pins"] or not isinstance(entry["side"], dict):
                raise FitError(f"{where}: no pins or no side state")
            for quantity in QUANTITIES:
                for statistic in ("mean", "sigma"):
                    check_model(entry[quantity][statistic], f"{where} {quantity} {statistic}")
                base = entry[quantity]["mean"]["base"]
                if base != ("nominal" if entry["kind"] == "arc" else "none"):
                    raise FitError(f"{where} {quantity} mean: base {base!r} does not suit "
                                   f"a {entry['kind']}")
        except (KeyError, TypeError) as error:
            raise FitError(f"{where}: missing or unreadable {error}") from error
    return stats


# the dense set

class CacheOnly:
    """A runner that reads every deck from the cache and never simulates."""

    def __init__(self, runner):
        self.runner = runner

    def run(self, jobs, label="ngspice"):
        results = []
        for job in jobs:
            entry = self.runner.cache.entry(job)
            if entry is None:
                raise FitError(f"{job.name} is not in the cache; run `make dense` first")
            results.append(entry[0])
        return results


def dense_found(build="build", log=print):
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
    found = samples.measure(runner, kit, corner, cell, samples.points(spec, "dense"), spec,
                            "dense", chosen=samples.select(cell, [table["transition"]]),
                            log=lambda text: None)
    log(f"read {sum(len(edges) for edges in found.values())} dense points from the cache")
    return corner, cell, table["transition"], found


KINDS = (("shift", "mean, as nominal plus a fitted shift"),
         ("mean", "mean, fitted directly"),
         ("sigma", "sigma"))


def study(found, name):
    """Scores of every form per quantity and kind, on the dense set of one edge."""
    results = {}
    for quantity in QUANTITIES:
        figures_ = figures(found, name, quantity)
        for kind, _ in KINDS:
            results[(quantity, kind)] = choose(kind, figures_)
    return results, figures_


def percent(value):
    return f"{100 * value:.1f}%"


def dense_text(corner, cell, name, results, figures_, commit):
    mask = training_like(figures_.slews, figures_.loads)
    slews = ", ".join(f"{value * 1e12:.1f}" for value in figures_.slews[mask.any(axis=1)])
    loads = ", ".join(f"{value * 1e15:.3g}" for value in figures_.loads[mask.any(axis=0)])
    limit = SIGMA_BOUND * LACK_OF_FIT_SHARE
    decks = len(figures_.slews) * len(figures_.loads) * (figures_.count + 1)
    lines = [
        f"# Fit forms on the dense set, {cell.name} {name} at {corner.name}",
        "",
        "Every edge's per-point mean and sigma are fitted over slew and load with "
        "scikit-learn. A single-input arc's mean is its nominal plus a fitted shift, a "
        "zero-skew transition's mean is fitted directly, and sigma is fitted on its own. The "
        "candidate forms are polynomials and tensor B-splines in log slew and log load, and "
        "polynomials in slew and load or in their square roots. They are fitted to the log of "
        "the value, to the value with relative weights (linear target) or to its square. "
        "Weighted forms take their weights from each point's own sampling error, from its "
        "count and kurtosis.",
        "",
        f"Each form is fitted on a subset of the dense grid shaped like the training grid, "
        f"{mask.any(axis=1).sum()} slews ({slews} ps) by {mask.any(axis=0).sum()} loads "
        f"({loads} fF), and its error relative to the measured value is taken at the "
        f"{int((~mask).sum())} held-back points. Sampling is the RMS relative sampling error "
        "of the held-back values themselves, and beyond sampling is what remains of the RMS "
        "error once it is taken out (the square root of the difference of squares). Fit noise "
        f"is the RMS spread of the fit at the held-back points over {REDRAWS} redraws of the "
        f"training values within their sampling errors (seed {REDRAW_SEED}), and lack of fit "
        "is what remains once both are taken out. The k-fold columns give the out-of-fold "
        f"errors of a {FOLDS}-fold split of all {mask.size} points (seed {FOLD_SEED}). The "
        "form of least worst held-back error is chosen, and the k-fold RMS decides a tie.",
        "",
        f"This file is generated by `{COMMAND}` (ogive/variation/fit.py) from the dense set's "
        f"{decks} die decks in the run cache, {figures_.count} dies and a nominal die at each "
        f"of {len(figures_.slews)} slews by {len(figures_.loads)} loads. It simulates nothing, "
        "and a deck missing from the cache stops it. The training set is not used.",
    ]
    for quantity in QUANTITIES:
        for kind, title in KINDS:
            chosen, scores = results[(quantity, kind)]
            lines += ["", f"## {quantity.capitalize()} {title}", "",
                      "| Form | Worst held back | At (ps, fF) | RMS held back | Sampling | "
                      "Beyond sampling | Fit noise | Lack of fit | Worst k-fold | RMS k-fold |",
                      "| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |"]
            for item in sorted(scores, key=lambda item: (item.worst, item.fold_rms)):
                mark = " (chosen)" if item is chosen else ""
                lines.append(
                    f"| {item.form}{mark} | {percent(item.worst)} | "
                    f"{item.where[0] * 1e12:.1f}, {item.where[1] * 1e15:.3g} | "
                    f"{percent(item.rms)} | {percent(item.sampling)} | "
                    f"{percent(item.beyond)} | {percent(item.noise)} | {percent(item.lack)} | "
                    f"{percent(item.fold_worst)} | "
                    f"{percent(item.fold_rms)} |")
    lines += ["", "## Choice", "",
              "| Quantity | Statistic | Chosen form | Worst held back | Beyond sampling | "
              "Lack of fit | Used by fit_cell |",
              "| --- | --- | --- | ---: | ---: | ---: | --- |"]
    for (quantity, kind), (chosen, _) in results.items():
        used = CHOSEN[(quantity, kind)]
        lines.append(f"| {quantity} | {kind} | {chosen.form} | {percent(chosen.worst)} | "
                     f"{percent(chosen.beyond)} | {percent(chosen.lack)} | "
                     f"{'same' if used == chosen.form else used} |")
    lines += [""] + verdict_lines(results, limit)
    lines += ["", f"Made at commit {commit}.", ""]
    return "\n".join(lines)


def failures(results, limit=SIGMA_BOUND * LACK_OF_FIT_SHARE):
    found = []
    for (quantity, kind), (chosen, _) in results.items():
        if CHOSEN[(quantity, kind)] != chosen.form:
            found.append(f"fit_cell uses {CHOSEN[(quantity, kind)]!r} for the {quantity} "
                         f"{kind}, but the dense set picks {chosen.form!r}")
        if kind == "sigma" and chosen.lack > limit:
            found.append(f"the {quantity} sigma's lack of fit is {percent(chosen.lack)} "
                         f"({percent(chosen.beyond)} beyond the held-back points' sampling), "
                         f"above {percent(limit)}")
    return found


def verdict_lines(results, limit):
    missed = failures(results, limit)
    if not missed:
        return [f"Every chosen form is the one fit_cell uses, and each sigma fit's lack of fit "
                f"lies within {percent(limit)}, a third of the {percent(SIGMA_BOUND)} sigma "
                "bound."]
    return [f"The check fails, since the lack of fit must lie within {percent(limit)}, a third "
            f"of the {percent(SIGMA_BOUND)} sigma bound. "
            + " ".join(f"{item[0].upper()}{item[1:]}." for item in missed)]


def main(argv=None):
    from ..report import commit
    parser = argparse.ArgumentParser(description="fit forms and fits of the variation samples")
    parser.add_argument("--dense", action="store_true",
                        help="choose the fit forms on the dense set and write their report")
    parser.add_argument("--build", default="build")
    parser.add_argument("--folder", default=str(RESULTS))
    arguments = parser.parse_args(argv)
    if not arguments.dense:
        parser.error("nothing to do without --dense")
    corner, cell, name, found = dense_found(arguments.build)
    results, figures_ = study(found, name)
    path = Path(arguments.folder) / f"fit_form_{corner.name}.md"
    path.write_text(dense_text(corner, cell, name, results, figures_, commit()))
    print(f"wrote {path}")
    missed = failures(results)
    for item in missed:
        print(item)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
