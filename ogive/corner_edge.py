"""The library edge measured at other corners, against the committed typ shape."""

import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import characterize, library_edge
from . import waveform as wave
from .cells import load_cell
from .report import commit

CELL = "sg13g2_nand3_1"
PIN = "A"
SIDE = {"B": 1, "C": 1}

# every delay must move by less than this for the typ shape to serve the corner
LIMIT_PERCENT = 2.0


class CornerEdgeError(Exception):
    pass


@dataclass
class Delay:
    output: str
    typical: float
    own: float

    @property
    def change(self):
        return change_percent(self.typical, self.own)


@dataclass
class CornerResult:
    corner: str
    difference: float
    level: float
    slew: float
    load: float
    delays: list
    shape_file: Path = None

    @property
    def keeps_typical(self):
        return keeps_typical([delay.change for delay in self.delays])


def shares():
    """Share column of every shape: the levels, with the first and last written as 0 and 1."""
    return [0.0] + library_edge.LEVELS[1:-1] + [1.0]


def load_shape(path):
    """A shape file, which must hold exactly the library levels."""
    points = wave.load(path)
    if len(points) != len(library_edge.LEVELS) or list(points[:, 1]) != shares():
        raise CornerEdgeError(f"{path}: shares {list(points[:, 1])} are not the library levels")
    return points


def largest_difference(own, typical):
    """(own less typical time, level) where the two shapes differ most, in 20% to 80% times."""
    own, typical = np.asarray(own, dtype=float), np.asarray(typical, dtype=float)
    if own.shape != typical.shape or not np.array_equal(own[:, 1], typical[:, 1]):
        raise CornerEdgeError("the two shapes do not share their levels")
    if len(own) != len(library_edge.LEVELS):
        raise CornerEdgeError(f"{len(own)} rows, not the {len(library_edge.LEVELS)} levels")
    differences = own[:, 0] - typical[:, 0]
    row = int(np.argmax(np.abs(differences)))
    return float(differences[row]), library_edge.LEVELS[row]


def change_percent(typical, own):
    if not (np.isfinite(typical) and np.isfinite(own)) or typical <= 0:
        raise CornerEdgeError(f"delays {typical} and {own} give no relative change")
    return 100.0 * (own - typical) / typical


def keeps_typical(changes):
    if not changes:
        raise CornerEdgeError("no delay change to judge")
    return all(abs(change) < LIMIT_PERCENT for change in changes)


def measure_shape(runner, corner, command, folder):
    """The corner's own shape, written to folder/CORNER.toml and read back from there."""
    values = runner.run([library_edge.job(corner)], label=f"waveform {corner.name}")[0]
    points, rising, falling = library_edge.shape(values)
    text = library_edge.toml_text(points, rising, falling, command, corner.name)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / f"{corner.name}.toml"
    if output.resolve() == wave.WAVEFORM.resolve():
        raise CornerEdgeError(f"{output} is the committed waveform")
    scratch = output.with_name(output.name + ".part")
    scratch.write_text(text)
    try:
        own = load_shape(scratch)
    except Exception:
        scratch.unlink(missing_ok=True)
        raise
    os.replace(scratch, output)
    return own, output


def delays(runner, kit, corner, typical, own):
    cell = load_cell(kit, corner.name, CELL)
    found = [run for run in characterize.arc_runs(cell)
             if run.pin == PIN and run.side_state == SIDE]
    if len(found) != 1:
        raise CornerEdgeError(f"{CELL}: {len(found)} arcs from {PIN} with {SIDE}")
    run = found[0]
    point = (corner.slews[len(corner.slews) // 2], corner.loads[len(corner.loads) // 2])

    with_typical = characterize.measure(runner, kit, corner, cell, [run], [point],
                                        typical)[run][point]
    with_own = characterize.measure(runner, kit, corner, cell, [run], [point], own)[run][point]
    return point, [Delay(output=name, typical=with_typical[f"cell_{name}"],
                         own=with_own[f"cell_{name}"]) for name in ("rise", "fall")]


def study(runner, kit, corner, typical, command, folder):
    own, shape_file = measure_shape(runner, corner, command, folder)
    difference, level = largest_difference(own, typical)
    (slew, load), found = delays(runner, kit, corner, typical, own)
    return CornerResult(corner=corner.name, difference=difference, level=level, slew=slew,
                        load=load, delays=found, shape_file=shape_file)


def verdict(result):
    if result.keeps_typical:
        return "typ shape kept"
    worst = max(result.delays, key=lambda delay: abs(delay.change))
    return f"open item: cell_{worst.output} moves {worst.change:+.2f}%"


def report(results, command, typical_path):
    lines = [
        "# Library waveform at other corners",
        "",
        "Signoff drives every corner with one library waveform, the sg13g2_inv_1 "
        "fanout-of-four edge measured at typ_1p20V_25C. Here the same edge is measured at "
        "each corner below, with the same deck and normalised in the same way, and compared "
        "with the committed typ shape level by level. A difference is the corner's time less "
        "the typ time at one level, in units of the 20% to 80% time, and the table gives the "
        "largest one. The first and last levels are 0.2% and 99.8%.",
        "",
        f"{CELL} pin {PIN}, with {' and '.join(SIDE)} held high, is then driven at each corner "
        "by both shapes at the corner's middle kit point of slew and load. The typ shape is "
        f"kept for a corner where every delay moves by less than {LIMIT_PERCENT:g}%, and "
        "otherwise that corner's waveform stands as an open item. Corners not in the table "
        "were not measured.",
        "",
        "| Corner | Largest difference (20% to 80% times) | At level | Slew (ps) | Load (fF) "
        "| Output edge | Delay with typ shape (ps) | Delay with own shape (ps) | Change (%) "
        "| Verdict |",
        "| --- | ---: | ---: | ---: | ---: | --- | ---: | ---: | ---: | --- |",
    ]
    for result in results:
        for delay in result.delays:
            lines.append(
                f"| {result.corner} | {result.difference:+.4f} | {100 * result.level:g}% "
                f"| {result.slew * 1e12:.1f} | {result.load * 1e15:.2f} | {delay.output} "
                f"| {delay.typical * 1e12:.2f} | {delay.own * 1e12:.2f} "
                f"| {delay.change:+.2f} | {verdict(result)} |")
    lines += [
        "",
        f"The typ shape is read from {typical_path}, and each corner's own shape is written "
        "to build/waveform/ under the corner's name.",
        "",
        f"Generated by `{command}` (ogive/corner_edge.py, with deck ogive/decks/fo4.sp for "
        f"the edges and ogive/decks/arc.sp for the delays) at commit {commit()}.",
        "",
    ]
    return "\n".join(lines)
