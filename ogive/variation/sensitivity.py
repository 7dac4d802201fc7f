"""First-order sigma: one-sigma shifts of each device's L and Vt, one at a time.

Every deck runs at zero mismatch and measures all the asked edges of the cell (single-input
arc states and zero-skew transitions), each a transient of its own from its DC start state.
A point takes one nominal deck and, per device, a deck at +1 and one at -1 sigma of Vt and of
L, so 1 + 4 x devices decks. The sensitivity of a delay or output slew to one parameter is the
central difference of its two shifts, and

    sigma_lin^2 = sum over devices and parameters of (dq/dp_i * sigma_i)^2.
"""

import math
import re
from dataclasses import dataclass

from .. import waveform as wave
from ..characterize import FALLBACK_METHOD, OPTIONS
from ..spice import Job
from . import model, samples

COPY = "ogive_shifted"
QUANTITIES = ("delay", "slew")


def shifted_cell(kit, cell, device, length):
    """The kit cell's subcircuit under another name, with one device's drawn L replaced."""
    text = kit.cell_text()
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise model.VariationError(f"{cell} is not a subcircuit of {kit.cell_spice}")
    lines = match.group(0).splitlines()
    lines[0] = lines[0].replace(cell, COPY, 1)
    changed = 0
    for number, line in enumerate(lines):
        words = line.split()
        if words and words[0] == device:
            lines[number], count = re.subn(r"\bl=\S+", f"l={length:.9g}", line)
            changed += count
    if changed != 1:
        raise model.VariationError(f"{cell}: {device} has {changed} lengths to shift, not 1")
    return lines


@dataclass(frozen=True)
class Shift:
    """One parameter of one device moved by sign times its sigma (size, in metres or volts)."""

    device: str
    kind: str
    sign: int
    size: float

    @property
    def label(self):
        return f"{self.device} {self.kind} {'+' if self.sign > 0 else '-'}1 sigma"


def shifts(kit, cell, spec):
    """Every one-sigma shift of the cell: Vt then L of each device, +1 before -1.

    The sizes come from the per-cell overrides, which the die wrapper reads too.
    """
    values = model.overrides(kit, cell, spec)
    found = []
    for device in model.devices(kit, cell):
        sigma = model.sigmas(device, values)
        for kind, size in (("vt", sigma["vt"]), ("l", sigma["l"])):
            for sign in (1, -1):
                found.append(Shift(device.name, kind, sign, size))
    return found


def shift_deck(kit, corner, cell, chosen, point, spec, shape, shift, window=1.0,
               options=OPTIONS):
    """Deck of every chosen edge at one point under one shift, or the nominal if shift is None.

    A Vt shift alters the kit's own delvto of one device before each edge. An L shift needs a
    netlist change, because an alter of l on the OSDI instance gave a different delay from
    the same l in the netlist, so its deck wraps a copy of the cell with that L.
    """
    values = model.zero(model.overrides(kit, cell.name, spec))
    rendered, expected = samples.edge_runs(corner, cell, chosen, point.slew, point.load, shape,
                                           window)
    extra, inner = (), None
    if shift is not None and shift.kind == "vt":
        device = next(item for item in model.devices(kit, cell.name) if item.name == shift.device)
        line = f"alter {model.instance_path(device)}[delvto] = {shift.sign * shift.size:.9g}"
        for entry in rendered:
            entry["before"] = [line]
    elif shift is not None:
        device = next(item for item in model.devices(kit, cell.name) if item.name == shift.device)
        extra = shifted_cell(kit, cell.name, device.name, device.l + shift.sign * shift.size)
        inner = COPY
    deck = samples.render_deck(kit, corner, cell, rendered, point.slew, point.load,
                               model.section(spec, corner), values,
                               die="nominal" if shift is None else shift.label,
                               options=options, extra=extra, inner=inner,
                               factor=samples.step_factor(spec))
    return deck, expected


def job_for(kit, corner, cell, chosen, point, spec, shape, shift):
    arguments = (kit, corner, cell, chosen, point, spec, shape, shift)
    deck, expected = shift_deck(*arguments)
    longer, _ = shift_deck(*arguments, window=4.0)
    fallback, _ = shift_deck(*arguments, window=4.0, options=f"{OPTIONS} method={FALLBACK_METHOD}")
    planned = [run["middle"] for run in samples.edge_runs(corner, cell, chosen, point.slew,
                                                          point.load, shape)[0]]
    label = "nominal" if shift is None else shift.label
    return Job(name=f"{cell.name} {corner.name} shifts {point.text} {label}", deck=deck,
               expected=expected, longer=longer, fallback=fallback,
               tags={"kind": "shift", "shift": shift, "point": point, "edges": chosen,
                     "crossings": planned, "cell": cell.name,
                     "steps": len(chosen)})


def jobs_for(kit, corner, cell, chosen, points, spec, shape=None):
    """The nominal and every shifted deck of each point, points outer."""
    shape = wave.load() if shape is None else shape
    every = [None] + shifts(kit, cell.name, spec)
    return [job_for(kit, corner, cell, chosen, point, spec, shape, shift)
            for point in points for shift in every]


@dataclass
class Linear:
    """First-order statistics of one edge and quantity at one point, in seconds."""

    nominal: float
    sigma: float
    parts: dict

    def predicted(self, draws, sizes):
        """The linear value of one die from its drawn parameters.

        draws are {device: {"l": metres, "delvto": volts}} and sizes {device: {"l": nominal L,
        "vt": sigma of Vt, "l_sigma": sigma of L}}; parts are per one sigma.
        """
        total = self.nominal
        for (device, kind), part in self.parts.items():
            if kind == "l":
                moved = (draws[device]["l"] - sizes[device]["l"]) / sizes[device]["l_sigma"]
            else:
                moved = draws[device]["delvto"] / sizes[device]["vt"]
            total += part * moved
        return total


def combine(nominal, shifted):
    """Linear of one quantity from its nominal and {(device, kind, sign): value}."""
    if not math.isfinite(nominal):
        raise samples.SampleError(f"nominal {nominal} is not finite")
    parts = {}
    for device, kind, sign in shifted:
        if sign != 1:
            continue
        if (device, kind, -1) not in shifted:
            raise samples.SampleError(f"{device} {kind} has no -1 sigma run")
        parts[(device, kind)] = (shifted[(device, kind, 1)] - shifted[(device, kind, -1)]) / 2
    missing = [key for key in shifted if key[2] == -1 and (key[0], key[1]) not in parts]
    if missing:
        raise samples.SampleError(f"{missing[0][0]} {missing[0][1]} has no +1 sigma run")
    if not parts:
        raise samples.SampleError("no shift to take a sensitivity from")
    return Linear(nominal, math.sqrt(sum(part * part for part in parts.values())), parts)


def collect(jobs, results, corner, shape=None):
    """{point: {edge name: {quantity: Linear}}} from shift jobs and the runner's results.

    Every point must hold one nominal run and both signs of every shift.
    """
    shape = wave.load() if shape is None else shape
    if len(jobs) != len(results):
        raise samples.SampleError(f"{len(results)} results for {len(jobs)} shift jobs")
    grouped = {}
    for job, values in zip(jobs, results):
        if values is None:
            raise samples.SampleError(f"{job.name}: no result")
        measured = samples.read_edges(job, values, corner, shape)
        entry = grouped.setdefault(job.tags["point"], {})
        shift = job.tags["shift"]
        key = None if shift is None else (shift.device, shift.kind, shift.sign)
        if key in entry:
            raise samples.SampleError(f"{job.name}: run twice at {job.tags['point'].text}")
        entry[key] = measured
    found = {}
    for point, entry in grouped.items():
        if None not in entry:
            raise samples.SampleError(f"{point.text} has no nominal shift run")
        found[point] = {}
        for name in entry[None]:
            found[point][name] = {}
            for index, quantity in enumerate(QUANTITIES):
                shifted = {key: runs[name][index] for key, runs in entry.items()
                           if key is not None}
                try:
                    found[point][name][quantity] = combine(entry[None][name][index], shifted)
                except samples.SampleError as error:
                    raise samples.SampleError(f"{name} {quantity} at {point.text}: "
                                              f"{error}") from error
    return found


def measure(runner, kit, corner, cell, chosen, points, spec, shape=None, label="shifts"):
    """sigma_lin of every chosen edge at every point: {point: {edge: {quantity: Linear}}}."""
    shape = wave.load() if shape is None else shape
    jobs = jobs_for(kit, corner, cell, chosen, points, spec, shape)
    return collect(jobs, runner.run(jobs, label=f"{cell.name} {label}"), corner, shape)


def sizes(kit, cell, spec):
    """{device: {"l": drawn L, "l_sigma": sigma of L, "vt": sigma of Vt}} of the overrides."""
    values = model.overrides(kit, cell, spec)
    return {device.name: {"l": device.l, "l_sigma": model.sigmas(device, values)["l"],
                          "vt": model.sigmas(device, values)["vt"]}
            for device in model.devices(kit, cell)}


def estimate(runner, kit, corner, cell, edge, point, spec, shape=None):
    """Nominal delay, first-order delay sigma and each parameter's share of one edge."""
    found = measure(runner, kit, corner, cell, [edge], [point], spec, shape)
    linear = found[point][edge.name]["delay"]
    return linear.nominal, linear.sigma, linear.parts
