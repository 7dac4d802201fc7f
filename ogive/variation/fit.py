"""Fits over slew and load of a quantity's per-point statistics: a mean's shift and k.

A model is a plain dictionary, so it can be written as JSON and evaluated without
scikit-learn:

    {"form": "log linear, shift",
     "space": "log",         # feature axis: ln x ("log"), x ("linear") or sqrt x ("root")
     "target": "linear",     # what the sum gives: ln y ("log"), y ("linear") or y^2 ("square")
     "base": "nominal",      # "nominal" for a shift that is added to the nominal value
     "scaling": {"slew": [low, high], "load": [low, high]},
     "powers": [[0, 0], [0, 1], ...],
     "coefficients": [...]}

The features are u^i v^j for every [i, j] in powers, where u is the slew mapped by the space
and scaled to [-1, 1] over [low, high], the fitted slews' range, and v likewise for the load.
Slews, loads and values are in seconds and farads. The stats file that holds these models is
described in lvf.py.
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy import stats as scipy_stats
from sklearn.linear_model import LinearRegression
from sklearn.model_selection import KFold

from .. import cells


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

# the forms picked on the dense set by `make fit-form` (ogive/variation/dense.py)
CHOSEN = {
    ("delay", "shift"): "log linear, shift",
    ("delay", "k"): "k constant, weighted",
    ("slew", "shift"): "linear quadratic, shift",
    ("slew", "k"): "k quadratic, weighted",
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

    @property
    def size(self):
        return len(self.powers)


def total_degree(degree):
    return tuple((i, j) for i in range(degree + 1) for j in range(degree + 1 - i))


DEGREE_NAMES = {0: "constant", 1: "linear", 2: "quadratic", 3: "cubic"}


def shift_forms():
    """Forms of a single-input arc's shift of the mean from its nominal."""
    found = [Form(f"log {DEGREE_NAMES[degree]}, shift", "log", total_degree(degree), "linear",
                  True, "nominal") for degree in (0, 1, 2)]
    found += [Form(f"linear {DEGREE_NAMES[degree]}, shift", "linear", total_degree(degree),
                   "linear", True, "nominal") for degree in (1, 2)]
    return found


def k_forms():
    """Forms of k = sigma_MC / sigma_lin: constant, plane and quadratic in log slew and log
    load, weighted by each point's sampling error."""
    return [Form(f"k {name}, weighted", "log", total_degree(degree), "linear", True)
            for degree, name in ((0, "constant"), (1, "plane"), (2, "quadratic"))]


def forms(kind):
    if kind not in ("shift", "k"):
        raise FitError(f"no forms of kind {kind!r}")
    return {"shift": shift_forms, "k": k_forms}[kind]()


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


def features(model, slews, loads):
    """Feature matrix at paired slews and loads, one row a point."""
    space = model["space"]
    u = scaled(slews, space, *model["scaling"]["slew"])
    v = scaled(loads, space, *model["scaling"]["load"])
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


def check_model(model, where):
    try:
        coefficients = [float(value) for value in model["coefficients"]]
        scaling = {axis: [float(value) for value in model["scaling"][axis]]
                   for axis in ("slew", "load")}
        space, target, base = model["space"], model["target"], model["base"]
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
