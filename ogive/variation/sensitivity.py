"""First-order delay sigma: one-sigma shifts of each device's L and Vt, one at a time."""

import math
import re

from .. import waveform as wave
from ..characterize import FALLBACK_METHOD, OPTIONS
from ..spice import Job
from . import model, samples

COPY = "ogive_shifted"


def shifted_cell(kit, cell, device, length):
    """The kit cell's subcircuit under another name, with one device's drawn L replaced."""
    text = kit.cell_spice.read_text()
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


def instance_path(device):
    """ngspice name of the model instance inside the kit's MOS subcircuit of a device."""
    polarity = "nmos" if device.polarity == "nmos" else "pmos"
    return f"@n.xdut.xcell.{device.name.lower()}.nsg13_lv_{polarity}"


def jobs_for(kit, corner, cell, edge, point, spec, shape=None):
    """Nominal and shifted decks, all at zero mismatch.

    Vt shifts alter the kit's own delvto of one device in one deck. L shifts need a netlist
    change, because an alter of l on the OSDI instance gave a different delay from the same
    l in the netlist, so each runs in a deck of its own with a shifted copy of the cell.
    """
    shape = wave.load() if shape is None else shape
    values = model.overrides(kit, cell.name, spec)
    section = model.section(spec, corner)
    found = model.devices(kit, cell.name)
    zero = model.zero(values)

    def job(name, runs, expected, extra=(), inner=None):
        decks = []
        for window, options in ((1.0, OPTIONS), (4.0, OPTIONS),
                                (4.0, f"{OPTIONS} method={FALLBACK_METHOD}")):
            rendered, _ = samples.edge_runs(corner, cell, [edge] * len(runs), point.slew,
                                            point.load, shape, window)
            for entry, (before, after) in zip(rendered, runs):
                entry["before"], entry["after"] = before, after
            decks.append(samples.render_deck(kit, corner, cell, rendered, point.slew,
                                             point.load, section, zero, die=name,
                                             options=options, extra=extra, inner=inner))
        return Job(name=f"{cell.name} {corner.name} {edge.name} {point.text} {name}",
                   deck=decks[0], expected=expected, longer=decks[1], fallback=decks[2],
                   tags={"kind": name})

    # Vt: nominal first, then each device at +1 and -1 sigma
    runs, shifts = [([], [])], [None]
    for device in found:
        sigma = model.sigmas(device, values)["vt"]
        for sign in (1, -1):
            target = f"{instance_path(device)}[delvto]"
            runs.append(([f"alter {target} = {sign * sigma:.9g}"], [f"alter {target} = 0"]))
            shifts.append((device.name, "vt", sign))
    _, expected = samples.edge_runs(corner, cell, [edge] * len(runs), point.slew, point.load,
                                    shape)
    jobs = [job("vt shifts", runs, expected)]
    jobs[0].tags["shifts"] = shifts

    _, single = samples.edge_runs(corner, cell, [edge], point.slew, point.load, shape)
    for device in found:
        sigma = model.sigmas(device, values)["l"]
        for sign in (1, -1):
            extra = shifted_cell(kit, cell.name, device.name, device.l + sign * sigma)
            shifted = job(f"{device.name} l {'+' if sign > 0 else '-'}1 sigma", [([], [])],
                          single, extra=extra, inner=COPY)
            shifted.tags["shifts"] = [(device.name, "l", sign)]
            jobs.append(shifted)
    return jobs


def estimate(runner, kit, corner, cell, edge, point, spec, shape=None):
    """Nominal delay, first-order delay sigma and each parameter's share, in seconds.

    Each parameter's sensitivity is the central difference of its two one-sigma shifts.
    """
    shape = wave.load() if shape is None else shape
    jobs = jobs_for(kit, corner, cell, edge, point, spec, shape)
    results = runner.run(jobs, label=f"{cell.name} shifts")
    delays = {}
    for job, values in zip(jobs, results):
        for number, shift in enumerate(job.tags["shifts"]):
            crossings = [values[f"e{number}_t{pin.lower()}"] for pin in edge.switching]
            delay = values[f"e{number}_a"] - sum(crossings) / len(crossings)
            if not math.isfinite(delay):
                raise samples.SampleError(f"{job.name}: delay of run {number} is {delay}")
            delays[shift] = delay
    nominal = delays.pop(None)
    parts = {}
    for device in model.devices(kit, cell.name):
        for kind in ("l", "vt"):
            parts[(device.name, kind)] = (delays[(device.name, kind, 1)]
                                          - delays[(device.name, kind, -1)]) / 2
    sigma = math.sqrt(sum(part * part for part in parts.values()))
    return nominal, sigma, parts
