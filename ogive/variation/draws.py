"""Each device's drawn L and Vt over many dies against the sigma of the variation model.

Every die deck prints the L and delvto that each device drew. Over n dies, (n - 1) s^2 /
sigma^2 of one device and parameter follows a chi-square law of n - 1 degrees of freedom when
the draw has the model's sigma, so a spread outside its two-sided limits at a false-alarm
chance of alpha / (2 m) per tail, for m tested pairs, fails with a chance of at most alpha for
the whole run when the model holds.
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy import stats as scipy_stats

from . import model

# false-alarm chance of one run's whole check, over every device and parameter
FALSE_ALARM = 0.001
PARAMETERS = (("l", "l"), ("delvto", "vt"))


class DrawError(Exception):
    pass


@dataclass
class Spread:
    device: str
    parameter: str
    count: int
    sigma: float
    model: float
    low: float
    high: float

    @property
    def ratio(self):
        return self.sigma / self.model

    @property
    def passed(self):
        return self.low <= self.ratio <= self.high


def limits(count, tests, chance=FALSE_ALARM):
    """Two-sided limits of sample sigma over model sigma for n dies and m tests."""
    if count < 3:
        raise DrawError(f"{count} dies are too few for a spread")
    if tests < 1 or not 0 < chance < 1:
        raise DrawError(f"no limits for {tests} tests at a chance of {chance}")
    tail = chance / (2 * tests)
    dof = count - 1
    return (math.sqrt(scipy_stats.chi2.ppf(tail, dof) / dof),
            math.sqrt(scipy_stats.chi2.ppf(1 - tail, dof) / dof))


def spreads(dies, kit, cell, spec, chance=FALSE_ALARM):
    """Spread of every device and parameter over dies, [{device: {"l": .., "delvto": ..}}].

    A die that lacks a device or a value, or a device with no sigma in the model, fails.
    """
    if not dies:
        raise DrawError(f"{cell}: no dies to check the draws of")
    values = model.overrides(kit, cell, spec)
    found = model.devices(kit, cell)
    tested = [(device, parameter, key) for device in found for parameter, key in PARAMETERS]
    low, high = limits(len(dies), len(tested), chance)
    result = []
    for device, parameter, key in tested:
        sigma = model.sigmas(device, values)[key]
        if not sigma > 0:
            raise DrawError(f"{cell} {device.name}: the model gives {parameter} no sigma")
        try:
            drawn = np.array([float(die[device.name][parameter]) for die in dies])
        except (KeyError, TypeError, ValueError) as error:
            raise DrawError(f"{cell} {device.name}: a die has no drawn {parameter} "
                            f"({error!r})") from error
        if not np.all(np.isfinite(drawn)):
            raise DrawError(f"{cell} {device.name}: a drawn {parameter} is not finite")
        result.append(Spread(device.name, parameter, len(drawn), float(np.std(drawn, ddof=1)),
                             sigma, low, high))
    return result


def failures(found):
    return [f"{item.device} {item.parameter}: drawn sigma {item.sigma:.4g} is "
            f"{item.ratio:.4f} of the model's {item.model:.4g}, outside {item.low:.4f} to "
            f"{item.high:.4f}" for item in found if not item.passed]


def check(dies, kit, cell, spec, chance=FALSE_ALARM):
    """The spreads, or DrawError naming every device and parameter outside its limits."""
    found = spreads(dies, kit, cell, spec, chance)
    missed = failures(found)
    if missed:
        raise DrawError(f"{cell}: {len(missed)} drawn spreads miss the model at a false-alarm "
                        f"chance of {100 * chance:g}%: " + "; ".join(missed))
    return found


def lines(found, chance=FALSE_ALARM):
    """Markdown table of the spreads."""
    rows = ["| Device | Parameter | Dies | Drawn sigma | Model sigma | Ratio | Limits |",
            "| --- | --- | ---: | ---: | ---: | ---: | --- |"]
    for item in found:
        scale, unit = (1e9, "nm") if item.parameter == "l" else (1e3, "mV")
        rows.append(f"| {item.device} | {item.parameter} | {item.count} | "
                    f"{item.sigma * scale:.4f} {unit} | {item.model * scale:.4f} {unit} | "
                    f"{item.ratio:.4f} | {item.low:.4f} to {item.high:.4f} |")
    rows += ["", f"Limits are two-sided chi-square limits at a false-alarm chance of "
             f"{100 * chance:g}% for the whole table."]
    return rows


def unique_dies(found):
    """One draw per seed from {point: {edge: EdgeSamples}}, since every edge of a die repeats it."""
    dies = {}
    for edges in found.values():
        for entry in edges.values():
            for seed, draw in zip(entry.seeds, entry.draws):
                dies.setdefault(seed, draw)
    return [dies[seed] for seed in sorted(dies)]
