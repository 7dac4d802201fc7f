"""A gate-driven input edge against the library waveform and a straight ramp."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import characterize
from . import waveform as wave
from .cells import load_cell
from .kit import Kit
from .report import commit
from .spice import START, Job, Runner, render

CELL = "sg13g2_nand3_1"
PIN = "A"
SIDE = {"B": 1, "C": 1}
LOAD = 30e-15

# chain from the ideal source to the driver of the pin
CHAIN_CELL = "sg13g2_inv_1"
CHAIN_STAGES = 2
FANOUT = 4
DRIVER = "sg13g2_inv_1"
EXTRA = 9e-15

SOURCE_START = 0.1e-9
SOURCE_EDGE = 50e-12
WINDOW = 3e-9
STEP = 0.25e-12

# any end time works, since the edge is scaled to its 20% to 80% time
RAMP = np.array([[0.0, 0.0], [1 / 0.6, 1.0]])


@dataclass
class Edge:
    output: str
    slew: float
    gate: float
    waveform: float
    ramp: float
    gate_transition: float
    waveform_transition: float
    ramp_transition: float


def _format(value):
    return f"{value:.6g}"


def _nodes(cell, connections):
    named = {"VDD": "vdd", "VSS": "vss", **connections}
    return " ".join(named[port] for port in cell.ports)


def _crossings(corner, rising, kind):
    """Lower, middle and upper crossing of one edge in volts, in the order the edge meets them."""
    header, direction = corner.header, "rise" if rising else "fall"
    lower = header.threshold(f"slew_lower_threshold_pct_{direction}") * corner.vdd
    upper = header.threshold(f"slew_upper_threshold_pct_{direction}") * corner.vdd
    middle = header.threshold(f"{kind}_threshold_pct_{direction}") * corner.vdd
    first, last = (lower, upper) if rising else (upper, lower)
    return _format(first), _format(middle), _format(last)


def gate_job(kit, corner, cell, run):
    chain_cell = load_cell(kit, corner.name, CHAIN_CELL)
    driver = load_cell(kit, corner.name, DRIVER)
    for stage in (chain_cell, driver):
        if len(stage.inputs) != 1 or stage.sense(stage.inputs[0]) != "negative_unate":
            raise ValueError(f"{stage.name} is not an inverter")

    def instance(name, stage, into, out):
        return {"name": name, "cell": stage.name,
                "nodes": _nodes(stage, {stage.inputs[0]: into, stage.output: out})}

    chain = []
    for stage in range(1, CHAIN_STAGES + 1):
        fanout = [instance(f"xfan{stage}_{number}", chain_cell, f"chain{stage}",
                           f"fan{stage}_{number}") for number in range(1, FANOUT)]
        chain.append({**instance(f"xchain{stage}", chain_cell, f"chain{stage - 1}",
                                 f"chain{stage}"), "fanout": fanout})
    driver_nodes = instance("xdriver", driver, f"chain{CHAIN_STAGES}", run.pin.lower())["nodes"]
    nodes = _nodes(cell, {port: port.lower() for port in cell.inputs + [cell.output]})

    vdd = corner.vdd
    stop = SOURCE_START + WINDOW
    # every stage inverts, the driver included
    pin_rises_with_source = (CHAIN_STAGES + 1) % 2 == 0
    positive = run.sense == "positive_unate"

    # one transient per edge, each from the DC state of the source's start level
    edges, expected = [], {}
    for source_rising in (True, False):
        low, high = (0.0, vdd) if source_rising else (vdd, 0.0)
        source = [(0.0, low), (SOURCE_START, low), (SOURCE_START + SOURCE_EDGE, high)]
        pin_rising = source_rising == pin_rises_with_source
        output_rising = pin_rising == positive
        tag = "r" if output_rising else "f"
        input_from, input_mid, input_to = _crossings(corner, pin_rising, "input")
        output_from, output_mid, output_to = _crossings(corner, output_rising, "output")
        edges.append({
            "tag": tag, "start": _format(SOURCE_START),
            "source": " ".join(f"{_format(t)} {_format(v)}" for t, v in source),
            "source_dir": "rising" if source_rising else "falling",
            # find at the stop time is out of interval
            "end": _format(SOURCE_START + 0.98 * WINDOW),
            "input_dir": "rise" if pin_rising else "fall",
            "output_dir": "rise" if output_rising else "fall",
            "input_from": input_from, "input_mid": input_mid, "input_to": input_to,
            "output_from": output_from, "output_mid": output_mid, "output_to": output_to,
        })
        for kind in ("slew", "d", "s"):
            expected[f"{tag}_{kind}"] = None
        settled = characterize.SETTLED_SHARE * vdd
        expected[f"{tag}_i"] = (0.0 if output_rising else vdd, settled, START)
        expected[f"{tag}_v"] = (vdd if output_rising else 0.0, settled)

    deck = render("gate_driven.sp", cell=cell.name, pin=run.pin, side=run.label,
                  corner=corner.name, driver=driver.name, section=corner.section,
                  temp=_format(corner.temp), options=characterize.OPTIONS, vdd=_format(vdd),
                  statics=[(name, _format(vdd * level)) for name, level in run.side],
                  chain=chain, fanout=FANOUT, driver_nodes=driver_nodes, extra=_format(EXTRA),
                  nodes=nodes, output=cell.output, load=_format(LOAD), step=_format(STEP),
                  stop=_format(stop), edges=edges)
    return Job(name=f"{cell.name} {run.pin} {run.label} {corner.name} gate-driven",
               deck=deck, expected=expected)


def study(runner, kit, corner, shape):
    cell = load_cell(kit, corner.name, CELL)
    run = next(run for run in characterize.arc_runs(cell)
               if run.pin == PIN and run.side_state == SIDE)
    gate = runner.run([gate_job(kit, corner, cell, run)], label="gate-driven")[0]

    points = {tag: (gate[f"{tag}_slew"], LOAD) for tag in ("r", "f")}
    shaped = characterize.measure(runner, kit, corner, cell, [run], list(points.values()),
                                  shape)[run]
    ramped = characterize.measure(runner, kit, corner, cell, [run], list(points.values()),
                                  RAMP)[run]
    edges = []
    for tag, name in (("f", "fall"), ("r", "rise")):
        point = points[tag]
        edges.append(Edge(
            output=name, slew=point[0], gate=gate[f"{tag}_d"],
            waveform=shaped[point][f"cell_{name}"], ramp=ramped[point][f"cell_{name}"],
            gate_transition=gate[f"{tag}_s"],
            waveform_transition=shaped[point][f"{name}_transition"],
            ramp_transition=ramped[point][f"{name}_transition"]))
    return edges


def _percent(value, reference):
    return 100.0 * (value - reference) / reference


def report(edges, corner):
    lines = [
        f"# Gate-driven input against the library waveform at {corner.name}",
        "",
        f"{CELL} pin {PIN}, with {' and '.join(SIDE)} held high, drives {LOAD * 1e15:g} fF "
        f"at {corner.name}. In the gate-driven run its input comes from an ideal source "
        f"through {CHAIN_STAGES} {CHAIN_CELL} stages, each loaded to a fanout of {FANOUT}, "
        f"and one more {DRIVER} that drives the pin and {EXTRA * 1e15:g} fF of extra load. "
        "The same cell is then driven by the library waveform and by a straight ramp, each "
        "scaled to the 20% to 80% time measured at the pin for that edge, into the same "
        "load. Delays run from 50% at the pin to 50% at the output, and an error is the "
        "delay with that source less the gate-driven delay.",
        "",
        "| Output edge | Slew at pin (ps) | Gate-driven delay (ps) | Waveform delay (ps) "
        "| Ramp delay (ps) | Waveform error (ps) | Waveform error (%) | Ramp error (ps) "
        "| Ramp error (%) |",
        "| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |",
    ]
    for edge in edges:
        lines.append(
            f"| {edge.output} | {edge.slew * 1e12:.1f} | {edge.gate * 1e12:.1f} "
            f"| {edge.waveform * 1e12:.1f} | {edge.ramp * 1e12:.1f} "
            f"| {(edge.waveform - edge.gate) * 1e12:+.1f} "
            f"| {_percent(edge.waveform, edge.gate):+.2f} "
            f"| {(edge.ramp - edge.gate) * 1e12:+.1f} | {_percent(edge.ramp, edge.gate):+.2f} |")
    lines += [
        "",
        "Generated by `ogive drive` (ogive/drive.py, with deck ogive/decks/gate_driven.sp for "
        f"the gate-driven run and ogive/decks/arc.sp for the other two) at commit {commit()}.",
        "",
    ]
    return "\n".join(lines)


def main(kit_name, corner_name, build, output_path, workers):
    kit = Kit(kit_name)
    corner = kit.corner(corner_name)
    runner = Runner(kit, build=build, workers=workers, progress=False)
    edges = study(runner, kit, corner, wave.load())
    output_path = Path(output_path)
    output_path.parent.mkdir(parents=True, exist_ok=True)
    output_path.write_text(report(edges, corner))
    return edges
