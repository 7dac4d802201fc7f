"""Monte Carlo samples of a cell: one die at one slew and load per deck."""

import math
from dataclasses import dataclass, field

import numpy as np

from .. import cells
from .. import waveform as wave
from ..characterize import (DRIVE_OHMS, FALLBACK_METHOD, FAST_OHMS, OPTIONS, SELF_FARADS,
                            SETTLE_TAUS, SETTLED_SHARE, STEP_SLEW_SHARE, STEPS_PER_EDGE, _format,
                            _time, arc_runs, slew_thresholds)
from ..mis import input_sources
from ..spice import START, Job, render
from . import model

# CPU seconds of a one-edge die deck and of each further edge, measured with
# `python -m ogive.variation.cost` on the 32 training points of nand3_1
DIE_SECONDS = 0.99
TRANSIENT_SECONDS = 0.62

NS = 1e-9
PF = 1e-12

# every switching input of an edge crosses 50% at the planned instant
CROSSING_TOLERANCE = 0.05e-12


class SampleError(Exception):
    pass


@dataclass(frozen=True)
class Edge:
    """One measured output edge: a single-input arc state or a zero-skew transition."""

    transition: cells.Transition
    run: object = None

    @property
    def name(self):
        return self.transition.name

    @property
    def switching(self):
        return self.transition.switching


@dataclass(frozen=True)
class Point:
    number: int
    slew: float
    load: float

    @property
    def text(self):
        return f"point {self.number} ({self.slew * 1e12:.1f} ps, {self.load * 1e15:.2f} fF)"


@dataclass
class EdgeSamples:
    """Per-sample delay and output slew of one edge at one point, in seconds."""

    seeds: list = field(default_factory=list)
    delays: list = field(default_factory=list)
    slews: list = field(default_factory=list)
    # each die's drawn {device: {"l": metres, "delvto": volts}}, the same for every edge of it
    draws: list = field(default_factory=list)
    nominal_delay: float = math.nan
    nominal_slew: float = math.nan

    @property
    def delay_mean(self):
        return float(np.mean(self.delays))

    @property
    def delay_sigma(self):
        return float(np.std(self.delays, ddof=1))

    @property
    def slew_mean(self):
        return float(np.mean(self.slews))

    @property
    def slew_sigma(self):
        return float(np.std(self.slews, ddof=1))


def edges(cell):
    """Every single-input arc edge, then every transition with two or more switching inputs."""
    found = []
    for run in arc_runs(cell):
        for rising in (True, False):
            start = {**run.side_state, run.pin: 0 if rising else 1}
            end = {**run.side_state, run.pin: 1 if rising else 0}
            found.append(Edge(cells.Transition(cells.state_text(cell, start),
                                               cells.state_text(cell, end), tuple(cell.inputs)),
                              run))
    for transition in cells.transitions(cell):
        if len(transition.switching) >= 2:
            found.append(Edge(transition))
    names = [edge.name for edge in found]
    if len(set(names)) != len(names):
        raise SampleError(f"{cell.name}: an edge is listed twice in {names}")
    return found


def select(cell, names):
    """The cell's edges of the given transition names, in that order."""
    known = {edge.name: edge for edge in edges(cell)}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise SampleError(f"{cell.name} has no edge {unknown[0]} (known: {', '.join(known)})")
    return [known[name] for name in names]


def points(spec, kind):
    """Grid of a sample set in seconds and farads, numbered slew by slew with loads inner."""
    table = spec[kind]
    return [Point(number, slew * NS, load * PF)
            for number, (slew, load) in enumerate((slew, load) for slew in table["slews"]
                                                  for load in table["loads"])]


def agreement(spec):
    """The agreement points, each numbered as the training point it is."""
    grid = {(round(point.slew / NS, 9), round(point.load / PF, 9)): point
            for point in points(spec, "training")}
    found = []
    for slew, load in spec["agreement"]["points"]:
        key = (round(slew, 9), round(load, 9))
        if key not in grid:
            raise SampleError(f"agreement point {slew} ns, {load} pF is not a training point")
        found.append(grid[key])
    return found


def seed(spec, kind, number, sample):
    """.option seed of one (point, sample) pair of a seed range."""
    seeds = spec["seeds"]
    stride, first = seeds["stride"], seeds[kind]
    if not 0 <= sample < stride:
        raise SampleError(f"sample {sample} does not fit a stride of {stride}")
    value = first + number * stride + sample
    following = [start for name, start in seeds.items() if name != "stride" and start > first]
    if following and value >= min(following):
        raise SampleError(f"{kind} seed {value} of point {number} reaches the next seed range "
                          f"at {min(following)}")
    return value


def edge_runs(corner, cell, chosen, slew, load, shape, window=1.0):
    """Template entries and expected measurements of the edges of one deck."""
    header = corner.header
    vdd = corner.vdd
    lower_rise, upper_rise, lower_fall, upper_fall = slew_thresholds(header)
    settle = window * SETTLE_TAUS * DRIVE_OHMS * (load + SELF_FARADS)
    rendered, expected = [], {}
    for number, edge in enumerate(chosen):
        direction = cells.edge(cell, edge.transition.v0, edge.transition.v1)
        if direction is None:
            raise SampleError(f"{cell.name} {edge.name} leaves the output unchanged")
        rising = direction == "rise"
        switched, latest_end = input_sources(corner, cell, edge.transition, slew,
                                             {pin: 0.0 for pin in edge.switching}, shape)
        start_state = cells.state_dict(cell, edge.transition.v0)
        held = [{"pin": pin, "direction": None,
                 "pwl": f"0 {_format(vdd * level)} 1 {_format(vdd * level)}"}
                for pin, level in start_state.items() if pin not in edge.switching]
        tag = f"e{number}"
        share = header.threshold(f"output_threshold_pct_{direction}")
        lower, upper = (lower_rise, upper_rise) if rising else (lower_fall, upper_fall)
        rendered.append({
            "tag": tag, "v0": edge.transition.v0, "sources": switched + held,
            "comment": f"edge {number}: {edge.name}, output {direction}",
            "stop": _time(latest_end + 1.02 * settle), "end": _time(latest_end + settle),
            "output_dir": direction, "output_mid": _format(vdd * share),
            "slew_from": _format(vdd * (lower if rising else upper)),
            "slew_to": _format(vdd * (upper if rising else lower)),
            "middle": [source["middle"] for source in switched],
            "kind": kind_of(edge), "before": [], "after": []})
        expected[f"{tag}_i"] = (0.0 if rising else vdd, SETTLED_SHARE * vdd, START)
        expected[f"{tag}_v"] = (vdd if rising else 0.0, SETTLED_SHARE * vdd)
        for kind in ["a", "s"] + [f"t{pin.lower()}" for pin in edge.switching]:
            expected[f"{tag}_{kind}"] = None
    return rendered, expected


def step_factor(spec):
    """{edge kind: the variation decks' step as a multiple of the NLDM decks' step}.

    A single-input arc state is of kind "arc" and a zero-skew transition of kind "transition"
    ([decks] arcs and transitions).
    """
    return {"arc": spec["decks"]["arcs"], "transition": spec["decks"]["transitions"]}


def kind_of(edge):
    return "arc" if len(edge.switching) == 1 else "transition"


def draw_names(names):
    """Measurement names of each device's drawn L and delvto, {device: {parameter: name}}."""
    return {name: {"l": f"d{number}_l", "delvto": f"d{number}_vt"}
            for number, name in enumerate(names)}


def draw_lines(found):
    """.control lines that print each device's drawn L and delvto under its measurement name."""
    names = draw_names([device.name for device in found])
    lines = []
    for device in found:
        path = model.instance_path(device)
        for parameter, name in names[device.name].items():
            lines += [f"let {name} = {path}[{parameter}]", f"print {name}"]
    return lines


def render_deck(kit, corner, cell, runs, slew, load, section, values, seed=None, die="nominal",
                options=OPTIONS, extra=(), inner=None, factor=None, draws=()):
    """Deck text around rendered edge runs, with the wrapper of the given overrides.

    factor, {edge kind: factor}, multiplies the NLDM decks' step of each edge's transient (1
    for every kind when None); draws are .control lines run before the first edge, which
    print the die's drawn parameters.
    """
    header = corner.header
    if header.threshold("input_threshold_pct_rise") != header.threshold("input_threshold_pct_fall"):
        raise ValueError("input thresholds differ between rise and fall")
    base = max(STEP_SLEW_SHARE * slew, FAST_OHMS * (load + SELF_FARADS)) / STEPS_PER_EDGE
    factor = {"arc": 1, "transition": 1} if factor is None else factor
    for run in runs:
        chosen = factor.get(run["kind"])
        if isinstance(chosen, bool) or not (isinstance(chosen, (int, float))
                                            and math.isfinite(chosen) and chosen >= 1):
            raise SampleError(f"a step factor of {chosen!r} for {run['kind']} edges is not a "
                              "number of 1 or more")
        run["step"] = _format(chosen * base)
    nodes = ["0" if port == "VSS" else port.lower() for port in cell.ports]
    return render("sample.sp", cell=cell.name, die=die, slew=_format(slew), load=_format(load),
                  corner=corner.name, section=section, temp=_format(corner.temp),
                  options=options, seed=seed,
                  wrapper=model.wrapper(kit, cell.name, values, inner=inner),
                  extra=list(extra), vdd=_format(corner.vdd), inputs=cell.inputs,
                  nodes=" ".join(nodes), instance=model.wrapper_name(cell.name),
                  output=cell.output, edges=runs, draws=list(draws),
                  input_mid=_format(corner.vdd * header.threshold("input_threshold_pct_rise")))


def deck_for(kit, corner, cell, chosen, point, shape, spec, seed=None, window=1.0,
             options=OPTIONS):
    """One die at one point: the cell's overrides with a seed, or zero mismatch without."""
    values = model.overrides(kit, cell.name, spec)
    if seed is None:
        values = model.zero(values)
    runs, expected = edge_runs(corner, cell, chosen, point.slew, point.load, shape, window)
    draws = []
    if seed is not None:
        found = model.devices(kit, cell.name)
        draws = draw_lines(found)
        for names in draw_names([device.name for device in found]).values():
            expected.update({name: None for name in names.values()})
    deck = render_deck(kit, corner, cell, runs, point.slew, point.load,
                       model.section(spec, corner), values, seed=seed,
                       die="nominal" if seed is None else f"seed {seed}", options=options,
                       factor=step_factor(spec), draws=draws)
    return deck, expected


def job_for(kit, corner, cell, chosen, point, shape, spec, kind, sample=None):
    """Sample job of one (point, sample) pair, or the point's nominal with sample None."""
    number = None if sample is None else seed(spec, kind, point.number, sample)
    arguments = (kit, corner, cell, chosen, point, shape, spec, number)
    deck, expected = deck_for(*arguments)
    planned = [run["middle"] for run in edge_runs(corner, cell, chosen, point.slew, point.load,
                                                  shape)[0]]
    longer, _ = deck_for(*arguments, window=4.0)
    fallback, _ = deck_for(*arguments, window=4.0,
                           options=f"{OPTIONS} method={FALLBACK_METHOD}")
    die = "nominal" if number is None else f"seed {number}"
    devices = [] if number is None else [device.name for device in model.devices(kit, cell.name)]
    return Job(name=f"{cell.name} {corner.name} {kind} {point.text} {die}", deck=deck,
               expected=expected, longer=longer, fallback=fallback,
               tags={"point": point, "seed": number, "sample": sample, "edges": chosen,
                     "kind": kind, "cell": cell.name, "crossings": planned,
                     "devices": devices})


def sample_jobs(kit, corner, cell, grid, spec, kind, samples=None, chosen=None, shape=None):
    """The nominal and every sample of every point; chosen defaults to all of the cell's."""
    samples = spec[kind]["samples"] if samples is None else samples
    chosen = edges(cell) if chosen is None else chosen
    shape = wave.load() if shape is None else shape
    jobs = []
    for point in grid:
        jobs.append(job_for(kit, corner, cell, chosen, point, shape, spec, kind))
        for sample in range(samples):
            jobs.append(job_for(kit, corner, cell, chosen, point, shape, spec, kind, sample))
    return jobs


def read_edges(job, values, corner, shape):
    """{edge name: (delay, output slew)} of one die, in seconds."""
    point = job.tags["point"]
    lower, upper, _, _ = slew_thresholds(corner.header)
    middle = corner.header.threshold("input_threshold_pct_rise")
    # a slow input into a light load can turn the output before its own 50% crossing
    earliest = -wave.crossing(shape, middle, point.slew, lower, upper)
    found = {}
    for number, (edge, planned) in enumerate(zip(job.tags["edges"], job.tags["crossings"])):
        tag = f"e{number}"
        try:
            crossings = [values[f"{tag}_t{pin.lower()}"] for pin in edge.switching]
            arrival, slew_out = values[f"{tag}_a"], values[f"{tag}_s"]
        except (KeyError, TypeError) as error:
            raise SampleError(f"{job.name}: no measurement {error} of {edge.name}") from error
        numbers = crossings + [arrival, slew_out]
        if not all(isinstance(value, float) and math.isfinite(value) for value in numbers):
            raise SampleError(f"{job.name}: unusable measurement of {edge.name}: {numbers}")
        misplaced = [(pin, crossing) for pin, crossing, aim
                     in zip(edge.switching, crossings, planned)
                     if abs(crossing - aim) > CROSSING_TOLERANCE]
        if misplaced:
            raise SampleError(f"{job.name}: {edge.name} input {misplaced[0][0]} crosses at "
                              f"{misplaced[0][1]:.6g} s, not with the others")
        delay = arrival - float(np.mean(crossings))
        if slew_out <= 0 or delay <= earliest:
            raise SampleError(f"{job.name}: {edge.name} delay {delay:.4g} s, slew "
                              f"{slew_out:.4g} s")
        found[edge.name] = (delay, slew_out)
    return found


def read_draws(job, values):
    """{device: {"l": metres, "delvto": volts}} of one die, from its printed draws."""
    found = {}
    for device, pair in draw_names(job.tags.get("devices", [])).items():
        try:
            found[device] = {parameter: values[name] for parameter, name in pair.items()}
        except (KeyError, TypeError) as error:
            raise SampleError(f"{job.name}: no drawn {error} of {device}") from error
        if not all(isinstance(value, float) and math.isfinite(value)
                   for value in found[device].values()):
            raise SampleError(f"{job.name}: unusable draw of {device}: {found[device]}")
    return found


def collect(jobs, results, corner, samples, shape=None, log=print):
    """{point: {edge name: EdgeSamples}} from sample jobs and the runner's results.

    Every point must hold its nominal and exactly `samples` dies with distinct seeds.
    """
    shape = wave.load() if shape is None else shape
    if len(jobs) != len(results):
        raise SampleError(f"{len(results)} results for {len(jobs)} sample jobs")
    grouped = {}
    for job, values in zip(jobs, results):
        if values is None:
            raise SampleError(f"{job.name}: no result")
        point = job.tags["point"]
        entry = grouped.setdefault(point, {"nominal": [], "dies": []})
        measured = read_edges(job, values, corner, shape)
        if job.tags["seed"] is None:
            entry["nominal"].append(measured)
        else:
            entry["dies"].append((job.tags["seed"], measured, read_draws(job, values)))

    found = {}
    for point in sorted(grouped, key=lambda point: point.number):
        entry = grouped[point]
        seeds = [number for number, _, _ in entry["dies"]]
        log(f"{point.text}: {len(seeds)} samples and {len(entry['nominal'])} nominal")
        if len(entry["nominal"]) != 1:
            raise SampleError(f"{point.text} has {len(entry['nominal'])} nominal dies, not 1")
        if len(seeds) != samples:
            raise SampleError(f"{point.text} has {len(seeds)} samples, not {samples}")
        if len(set(seeds)) != len(seeds):
            raise SampleError(f"{point.text} repeats a seed")
        nominal = entry["nominal"][0]
        table = {}
        for name, (delay, slew_out) in nominal.items():
            table[name] = EdgeSamples(nominal_delay=delay, nominal_slew=slew_out)
        for number, measured, draws in sorted(entry["dies"], key=lambda die: die[0]):
            if set(measured) != set(table):
                raise SampleError(f"{point.text} seed {number} measures {sorted(measured)}, "
                                  f"not {sorted(table)}")
            for name, (delay, slew_out) in measured.items():
                table[name].seeds.append(number)
                table[name].delays.append(delay)
                table[name].slews.append(slew_out)
                table[name].draws.append(draws)
        found[point] = table
    return found


def measure(runner, kit, corner, cell, grid, spec, kind, samples=None, chosen=None,
            shape=None, log=print):
    """Run the sample decks of a grid and return {point: {edge name: EdgeSamples}}."""
    samples = spec[kind]["samples"] if samples is None else samples
    shape = wave.load() if shape is None else shape
    jobs = sample_jobs(kit, corner, cell, grid, spec, kind, samples, chosen, shape)
    edges = len(jobs[0].tags["edges"])
    estimate = len(jobs) * (DIE_SECONDS + (edges - 1) * TRANSIENT_SECONDS)
    log(f"{cell.name} {kind}: {len(jobs)} decks of {edges} edges at {len(grid)} points, "
        f"about {estimate:.0f} s of CPU at the measured rates")
    results = runner.run(jobs, label=f"{cell.name} {kind} samples")
    return collect(jobs, results, corner, samples, shape, log)
