"""Fresh Monte Carlo reference for the mean and sigma checks.

Each deck holds many wrapped copies of one kit cell that share ideal input sources, and each
copy draws its own mismatch when ngspice parses the deck. The wrappers are written here from
the variation spec and the kit netlist alone, so the reference does not move with the
characteriser's own wrapper writer.
"""

import math
import re
import tomllib
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from .. import waveform as wave
from ..cells import Cell, when
from ..characterize import (DRIVE_OHMS, FALLBACK_METHOD, FAST_OHMS, OPTIONS, SELF_FARADS,
                            SETTLE_TAUS, SETTLED_SHARE, STEP_SLEW_SHARE, STEPS_PER_EDGE,
                            slew_thresholds)
from ..spice import START, Job, SpiceError, parse_log, render

SPEC = Path(__file__).parent.parent.parent / "spec" / "variation.toml"

COPIES = 200
POLARITIES = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
WRAPPER_PREFIX = "ogive_"
TIE_BREAKS = ("least area",)


class ReferenceError(Exception):
    pass


# variation spec

def read_spec(path=SPEC):
    path = Path(path)
    if not path.is_file():
        raise ReferenceError(f"{path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ReferenceError(f"{path}: unreadable TOML: {error}") from error
    try:
        model, seeds = data["model"], data["seeds"]
        spec = {
            "sections": dict(model["sections"]),
            "l_relative_sigma": float(model["l_relative_sigma"]),
            "vt_sigma": float(model["vt_sigma"]),
            "w_sigma": float(model["w_sigma"]),
            "mobility_sigma": float(model["mobility_sigma"]),
            "seeds": {key: int(value) for key, value in seeds.items()},
            "tie_break": data.get("devices", {}).get("tie_break"),
        }
    except (KeyError, TypeError, ValueError) as error:
        raise ReferenceError(f"{path}: missing or unreadable entry: {error}") from error
    for name in ("l_relative_sigma", "vt_sigma", "w_sigma", "mobility_sigma"):
        if not math.isfinite(spec[name]) or spec[name] < 0:
            raise ReferenceError(f"{path}: {name} = {spec[name]} is not a sigma")
    if spec["tie_break"] not in (None, *TIE_BREAKS):
        raise ReferenceError(f"{path}: [devices] tie_break {spec['tie_break']!r} is not one of "
                             f"{', '.join(TIE_BREAKS)}")
    for name in ("stride", "reference"):
        if spec["seeds"].get(name, 0) < 1:
            raise ReferenceError(f"{path}: [seeds] {name} is missing or not positive")
    return spec


def agreement_points(path=SPEC):
    """The spec's agreement points as (slew, load) in seconds and farads."""
    try:
        points = tomllib.loads(Path(path).read_text())["agreement"]["points"]
        found = [(float(slew) * 1e-9, float(load) * 1e-12) for slew, load in points]
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise ReferenceError(f"{path}: no readable [agreement] points: {error}") from error
    if not found:
        raise ReferenceError(f"{path}: [agreement] points is empty")
    return found


def section(spec, corner):
    word = corner.name.split("_")[0]
    if word not in spec["sections"]:
        raise ReferenceError(f"no mismatch section for corner {corner.name}")
    return spec["sections"][word]


def seed(spec, point_number, deck_number):
    """Seed of one reference deck, from the reference range of the spec."""
    seeds = spec["seeds"]
    first, stride = seeds["reference"], seeds["stride"]
    if not 0 <= deck_number < stride:
        raise ReferenceError(f"deck {deck_number} is outside the seed stride {stride}")
    value = first + point_number * stride + deck_number
    # the next range of the spec above ours bounds the point numbers
    above = [start for name, start in seeds.items() if name != "stride" and start > first]
    if point_number < 0 or (above and value >= min(above)):
        raise ReferenceError(f"point {point_number} runs the reference seeds into another "
                             f"range ({value})")
    return value


# wrapper and device sigmas

def _devices(kit, cell_name):
    devices = kit.subcircuit_devices(cell_name)
    for device in devices:
        if device["model"] not in POLARITIES:
            raise ReferenceError(f"{cell_name} {device['name']}: model {device['model']} has "
                                 f"no mismatch parameters")
        for key in ("w", "l", "m"):
            if not isinstance(device.get(key), float) or device[key] <= 0:
                raise ReferenceError(f"{cell_name} {device['name']}: unreadable {key}")
    return devices


def _area(device):
    # the kit's area law is delvto_mm / sqrt(m * l * w * 1e12), with w the total width;
    # ng does not enter
    return device["m"] * device["w"] * device["l"] * 1e12


def _most_common(devices, polarity, tie_break, cell_name):
    """The most common (w, l, m) of one polarity, ties settled by the spec's rule."""
    sizes = Counter((round(d["w"], 15), round(d["l"], 15), d["m"]) for d in devices
                    if POLARITIES[d["model"]] == polarity)
    if not sizes:
        return None
    most = max(sizes.values())
    common = sorted(size for size, count in sizes.items() if count == most)
    if len(common) > 1 and tie_break is None:
        raise ReferenceError(f"{cell_name}: {len(common)} {polarity} sizes are equally common "
                             f"and the spec gives no [devices] tie_break")
    w, l, m = min(common, key=lambda size: size[2] * size[0] * size[1])
    return {"w": w, "l": l, "m": m}


def overrides(kit, cell_name, spec):
    """Local .param values of the cell's wrapper, by parameter name."""
    # the spec gives no unit for W and mobility sigmas, so only zero is accepted
    for name in ("w_sigma", "mobility_sigma"):
        if spec[name] != 0:
            raise ReferenceError(f"{name} = {spec[name]}: only zero is modelled")
    devices = _devices(kit, cell_name)
    values = {}
    for polarity in ("nmos", "pmos"):
        common = _most_common(devices, polarity, spec["tie_break"], cell_name)
        prefix = f"sg13g2_lv_{polarity}"
        if common is None:
            dl, delvto = 0.0, 0.0
        else:
            dl = spec["l_relative_sigma"] * common["l"]
            delvto = spec["vt_sigma"] * math.sqrt(_area(common))
        # rounded as the wrapper writes them, so the device sigmas are those of the deck
        values[f"{prefix}_dl_mm"] = float(f"{dl:.6g}")
        values[f"{prefix}_delvto_mm"] = float(f"{delvto:.6g}")
        values[f"{prefix}_dw_mm"] = 0.0
        values[f"{prefix}_factuo_mm"] = 0.0
    return values


def device_sigmas(kit, cell_name, spec=None):
    """{device name: (L sigma in m, Vt sigma in V)} that the wrapper gives every device."""
    spec = spec or read_spec()
    values = overrides(kit, cell_name, spec)
    found = {}
    for device in _devices(kit, cell_name):
        prefix = f"sg13g2_lv_{POLARITIES[device['model']]}"
        found[device["name"]] = (values[f"{prefix}_dl_mm"],
                                 values[f"{prefix}_delvto_mm"] / math.sqrt(_area(device)))
    return found


def wrapped_name(cell_name):
    return WRAPPER_PREFIX + cell_name


def wrapper(kit, cell_name, spec):
    """Subcircuit around the unchanged kit cell, with the overrides as local parameters."""
    ports = kit.subcircuit_ports(cell_name)
    lines = [f".subckt {wrapped_name(cell_name)} {' '.join(ports)}"]
    lines += [f".param {name}={value:.6g}"
              for name, value in overrides(kit, cell_name, spec).items()]
    lines += [f"xcell {' '.join(ports)} {cell_name}", f".ends {wrapped_name(cell_name)}"]
    return "\n".join(lines)


# arcs and decks

@dataclass(frozen=True)
class Arc:
    """A single-input arc: input pin, side state and output edge."""

    cell: str
    pin: str
    side: tuple
    output_edge: str

    @property
    def label(self):
        return (f"{self.cell} {self.pin} {when(dict(self.side)) or '-'} "
                f"{self.output_edge}")


def arc(cell: Cell, pin, output_edge, side=None):
    """The arc of a pin and output edge, in its only sensitising state unless one is given."""
    if output_edge not in ("rise", "fall"):
        raise ReferenceError(f"output edge {output_edge!r} is not rise or fall")
    states = cell.sensitising(pin)
    if side is None:
        if len(states) != 1:
            raise ReferenceError(f"{cell.name} {pin} has {len(states)} sensitising states; "
                                 f"name one")
        side = states[0][0]
    if not any(state == dict(side) for state, _ in states):
        raise ReferenceError(f"{cell.name} {pin}: {side} does not sensitise the output")
    return Arc(cell.name, pin, tuple(sorted(dict(side).items())), output_edge)


def _sense(cell, arc):
    for state, sense in cell.sensitising(arc.pin):
        if state == dict(arc.side):
            return sense
    raise ReferenceError(f"{arc.label}: the side state does not sensitise the output")


def _format(value):
    return f"{value:.6g}"


def _time(value):
    return f"{value:.12g}"


def _window(corner, slew, load, shape, window):
    """Start, end and stop of the transient, and its step, as the arc decks take them."""
    header = corner.header
    lower_rise, upper_rise, _, _ = slew_thresholds(header)
    if header.threshold("input_threshold_pct_rise") != header.threshold("input_threshold_pct_fall"):
        raise ReferenceError("input thresholds differ between rise and fall")
    full = wave.duration(shape, slew, lower_rise, upper_rise)
    settle = full + window * SETTLE_TAUS * DRIVE_OHMS * (load + SELF_FARADS)
    start = 0.2 * full + 10e-12
    step = max(STEP_SLEW_SHARE * slew, FAST_OHMS * (load + SELF_FARADS)) / STEPS_PER_EDGE
    return {"start": start, "end": start + settle, "stop": start + 1.02 * settle, "step": step}


def _pwl(corner, shape, start, slew, rising):
    """PWL text of one library input edge from its DC level."""
    vdd = corner.vdd
    lower_rise, upper_rise, lower_fall, upper_fall = slew_thresholds(corner.header)
    lower, upper = (lower_rise, upper_rise) if rising else (lower_fall, upper_fall)
    pairs = [(0.0, 0.0 if rising else vdd)]
    pairs += wave.edge(shape, start, slew, vdd, rising, lower, upper)
    times = [_time(time) for time, _ in pairs]
    if any(float(b) <= float(a) for a, b in zip(times, times[1:])):
        raise ReferenceError(f"input edge times do not rise at slew {slew}")
    return " ".join(f"{time} {_format(level)}" for time, (_, level) in zip(times, pairs))


def _nodes(kit, cell, connected=None):
    """Ports of a copy, the output as out@ for the copy's number."""
    nodes = []
    for port in kit.subcircuit_ports(cell.name):
        if port == "VSS":
            nodes.append("0")
        elif port == "VDD":
            nodes.append("vdd")
        elif port == cell.output:
            nodes.append("out@")
        else:
            nodes.append((connected or {}).get(port, port.lower()))
    return " ".join(nodes)


def _levels(corner, output_rising):
    """Input and output 50% levels and the output slew's two levels, as deck text."""
    header, vdd = corner.header, corner.vdd
    lower_rise, upper_rise, lower_fall, upper_fall = slew_thresholds(header)
    lower, upper = (lower_rise, upper_rise) if output_rising else (lower_fall, upper_fall)
    return {"input_mid": _format(vdd * header.threshold("input_threshold_pct_rise")),
            "output_mid": _format(vdd * header.threshold(
                "output_threshold_pct_rise" if output_rising else "output_threshold_pct_fall")),
            "slew_from": _format(vdd * (lower if output_rising else upper)),
            "slew_to": _format(vdd * (upper if output_rising else lower))}


def _expected(copies, output_rising, vdd):
    expected = {}
    for copy in range(copies):
        expected[f"c{copy}_i"] = (0.0 if output_rising else vdd, SETTLED_SHARE * vdd, START)
        expected[f"c{copy}_d"] = None
        expected[f"c{copy}_s"] = None
        expected[f"c{copy}_v"] = (vdd if output_rising else 0.0, SETTLED_SHARE * vdd)
    return expected


def deck(kit, corner, cell, arc, slew, load, seed_value, spec, shape, copies=COPIES,
         window=1.0, options=OPTIONS):
    """Deck text and the expected measurements of one reference deck."""
    vdd = corner.vdd
    output_rising = arc.output_edge == "rise"
    input_rising = output_rising == (_sense(cell, arc) == "positive_unate")
    timing = _window(corner, slew, load, shape, window)
    statics = [(name, _format(vdd * level)) for name, level in arc.side]

    text = render(
        "reference.sp", copies=copies, cell=cell.name, pin=arc.pin,
        input_dir="rise" if input_rising else "fall",
        output_dir="rise" if output_rising else "fall",
        side=when(dict(arc.side)), corner=corner.name, slew_ps=f"{slew * 1e12:.4g}",
        load_ff=f"{load * 1e15:.4g}", load=_format(load),
        seed=seed_value, section=section(spec, corner), temp=_format(corner.temp),
        options=options, wrapper=wrapper(kit, cell.name, spec), vdd=_format(vdd),
        statics=statics, pwl=_pwl(corner, shape, timing["start"], slew, input_rising),
        nodes=_nodes(kit, cell), wrapped=wrapped_name(cell.name),
        step=_format(timing["step"]), stop=_time(timing["stop"]),
        start=_time(timing["start"]), end=_time(timing["end"]),
        **_levels(corner, output_rising))
    return text, _expected(copies, output_rising, vdd)


@dataclass(frozen=True)
class ZeroSkew:
    """A multiple-input transition whose switching inputs cross 50% together."""

    cell: str
    start: tuple
    end: tuple
    output_edge: str

    @property
    def name(self):
        return "".join(str(level) for _, level in self.start) + "->" + \
            "".join(str(level) for _, level in self.end)

    @property
    def label(self):
        return f"{self.cell} {self.name} {self.output_edge}"

    @property
    def switching(self):
        return [pin for (pin, old), (_, new) in zip(self.start, self.end) if old != new]


def zero_skew(cell: Cell, name):
    """A transition of the cell by its name, for example 000->111 of ABC."""
    try:
        before, after = name.split("->")
        start = [(pin, int(bit)) for pin, bit in zip(cell.inputs, before, strict=True)]
        end = [(pin, int(bit)) for pin, bit in zip(cell.inputs, after, strict=True)]
    except ValueError as error:
        raise ReferenceError(f"{cell.name}: {name!r} is not a transition of "
                             f"{''.join(cell.inputs)}") from error
    if any(level not in (0, 1) for _, level in start + end):
        raise ReferenceError(f"{cell.name}: {name!r} has a level other than 0 or 1")
    old, new = cell.value(dict(start)), cell.value(dict(end))
    if old == new:
        raise ReferenceError(f"{cell.name} {name}: the output does not change")
    found = ZeroSkew(cell.name, tuple(start), tuple(end), "rise" if new else "fall")
    if len(found.switching) < 2:
        raise ReferenceError(f"{cell.name} {name}: fewer than two inputs switch; take the "
                             "single-input arc")
    return found


def transition_deck(kit, corner, cell, item, slew, load, seed_value, spec, shape,
                    copies=COPIES, window=1.0, options=OPTIONS):
    """Deck text and the expected measurements of one reference deck of a transition.

    Every rising input reads one shared source and every falling input another, so all
    switching inputs cross 50% at the same instant.
    """
    vdd = corner.vdd
    output_rising = item.output_edge == "rise"
    timing = _window(corner, slew, load, shape, window)

    # shared sources
    end_levels = dict(item.end)
    sources, connected = [], {}
    for rising, node in ((True, "in_rise"), (False, "in_fall")):
        pins = [pin for pin in item.switching if end_levels[pin] == rising]
        if not pins:
            continue
        sources.append({"node": node, "rising": rising,
                        "pwl": _pwl(corner, shape, timing["start"], slew, rising)})
        connected.update(dict.fromkeys(pins, node))
    trigger = sources[0]
    statics = [(pin, _format(vdd * level)) for pin, level in item.start
               if pin not in connected]

    text = render(
        "reference_transition.sp", copies=copies, cell=cell.name, transition=item.name,
        output_dir="rise" if output_rising else "fall", corner=corner.name,
        slew_ps=f"{slew * 1e12:.4g}", load_ff=f"{load * 1e15:.4g}", load=_format(load),
        seed=seed_value, section=section(spec, corner), temp=_format(corner.temp),
        options=options, wrapper=wrapper(kit, cell.name, spec), vdd=_format(vdd),
        statics=statics, sources=sources, nodes=_nodes(kit, cell, connected),
        wrapped=wrapped_name(cell.name), trigger=trigger["node"],
        trigger_dir="rise" if trigger["rising"] else "fall",
        step=_format(timing["step"]), stop=_time(timing["stop"]),
        start=_time(timing["start"]), end=_time(timing["end"]),
        **_levels(corner, output_rising))
    return text, _expected(copies, output_rising, vdd)


def _earliest(corner, cell, arc, slew, shape):
    """Least possible delay: the output may cross before the input does, not before its start."""
    header = corner.header
    lower_rise, upper_rise, lower_fall, upper_fall = slew_thresholds(header)
    if isinstance(arc, ZeroSkew):
        # the delay runs from the rising source where there is one
        input_rising = any(dict(arc.end)[pin] == 1 for pin in arc.switching)
    else:
        input_rising = (arc.output_edge == "rise") == (_sense(cell, arc) == "positive_unate")
    if input_rising:
        share = header.threshold("input_threshold_pct_rise")
        return -wave.crossing(shape, share, slew, lower_rise, upper_rise)
    share = 1.0 - header.threshold("input_threshold_pct_fall")
    return -wave.crossing(shape, share, slew, lower_fall, upper_fall)


def jobs(kit, corner, cell, arc, point_number, slew, load, decks, spec=None, shape=None,
         copies=COPIES):
    """Reference jobs of one point, one seed per deck."""
    spec = spec or read_spec()
    shape = wave.load() if shape is None else shape
    if decks < 1 or copies < 1:
        raise ReferenceError(f"{decks} decks of {copies} copies is no reference")
    found = []
    for deck_number in range(decks):
        seed_value = seed(spec, point_number, deck_number)
        arguments = (kit, corner, cell, arc, slew, load, seed_value, spec, shape, copies)
        writer = transition_deck if isinstance(arc, ZeroSkew) else deck
        text, expected = writer(*arguments)
        longer, _ = writer(*arguments, window=4.0)
        fallback, _ = writer(*arguments, window=4.0,
                             options=f"{OPTIONS} method={FALLBACK_METHOD}")
        name = (f"reference {arc.label} {corner.name} point {point_number} (slew "
                f"{slew * 1e12:.4g} ps, load {load * 1e15:.4g} fF) seed {seed_value}")
        found.append(Job(name=name, deck=text, expected=expected, longer=longer,
                         fallback=fallback,
                         tags={"arc": arc, "point": (slew, load), "seed": seed_value,
                               "copies": copies, "earliest": _earliest(corner, cell, arc, slew,
                                                                       shape)}))
    return found


def plan(kit, corner, cells, items, decks, spec=None, shape=None, copies=COPIES):
    """Jobs of a list of (arc, slew, load) items, numbered in order so no two share a seed.

    cells maps each cell name to its Cell.
    """
    found = []
    for point_number, (item_arc, slew, load) in enumerate(items):
        found += jobs(kit, corner, cells[item_arc.cell], item_arc, point_number, slew, load,
                      decks, spec, shape, copies)
    return found


# samples

COPY_NAME = re.compile(r"\bc(\d+)_([disv])\b")
KINDS = {"d": "delay", "s": "output slew", "i": "start level", "v": "settled level"}


def _named(job, error):
    """The error text with the copy and quantity of a measurement name spelled out."""
    text = str(error)
    match = COPY_NAME.search(text)
    if match:
        text += f" [copy {match.group(1)}, {KINDS[match.group(2)]}]"
    if job.name not in text:
        text = f"{job.name}: {text}"
    return text


def samples(job, values):
    """{"delay": [...], "slew": [...]} of one deck, in copy order."""
    found = {"delay": [], "slew": []}
    for copy in range(job.tags["copies"]):
        for key, quantity, least in ((f"c{copy}_d", "delay", job.tags["earliest"]),
                                     (f"c{copy}_s", "slew", 0.0)):
            if key not in values:
                raise ReferenceError(f"{job.name}: copy {copy} has no {quantity}")
            value = values[key]
            if not math.isfinite(value) or value <= least:
                raise ReferenceError(f"{job.name}: copy {copy} has {quantity} {value:.4g}")
            found[quantity].append(value)
    return found


def read_log(job, text):
    """Per-copy samples from one ngspice log of a job's deck."""
    try:
        values = parse_log(text, job.expected, job.name)
    except SpiceError as error:
        raise ReferenceError(_named(job, error)) from error
    return samples(job, values)


def run(runner, reference_jobs, label="reference"):
    """{(arc, slew, load): {"delay": [...], "slew": [...], "seeds": [...]}} over every deck."""
    try:
        results = runner.run(reference_jobs, label=label)
    except SpiceError as error:
        message = str(error)
        for job in reference_jobs:
            if job.name in message:
                raise ReferenceError(_named(job, message)) from error
        raise ReferenceError(message) from error
    found = {}
    for job, values in zip(reference_jobs, results):
        if values is None:
            raise ReferenceError(f"{job.name}: no result")
        key = (job.tags["arc"], *job.tags["point"])
        entry = found.setdefault(key, {"delay": [], "slew": [], "seeds": []})
        measured = samples(job, values)
        entry["delay"] += measured["delay"]
        entry["slew"] += measured["slew"]
        entry["seeds"].append(job.tags["seed"])
    return found
