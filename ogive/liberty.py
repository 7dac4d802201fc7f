"""Liberty writer: one library per cell and corner, each with the kit's header."""

import json
from pathlib import Path

import numpy as np
from jinja2 import Environment, FileSystemLoader, StrictUndefined

from .cells import sdf_cond, when

TEMPLATES = Path(__file__).parent / "templates"
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
THRESHOLDS = [
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
]

_environment = Environment(loader=FileSystemLoader(str(TEMPLATES)), undefined=StrictUndefined,
                           trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)


def number(value):
    return f"{value:.6g}"


def numbers(values):
    return ", ".join(number(value) for value in values)


# Delays closer than this count as a tie between side states. It is the resolution of our own
# measurement (a step four times finer moves a delay by up to 0.2% or 0.25 ps).
TIE_SHARE = 0.002
TIE_FLOOR = 0.25e-12
PAIRS = (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition"))


def read_table(timing, name, header, where):
    """One table of a parsed timing group: slews, loads and values in seconds and farads."""
    tables = timing.get_groups(name)
    if len(tables) != 1:
        raise ValueError(f"{where}: a timing group has {len(tables)} {name} tables")
    table = tables[0]
    return (np.ravel(table.get_array("index_1")) * header.time_unit,
            np.ravel(table.get_array("index_2")) * header.cap_unit,
            np.asarray(table.get_array("values")) * header.time_unit)


def tie_band(largest):
    return np.maximum(TIE_SHARE * np.abs(largest), TIE_FLOOR)


def single_state(delays, slews):
    """The state whose delay is within the tie band of the slowest at every point, or None.

    delays and slews hold one array per state. Of several such states, the one with the
    larger slews in total is taken.
    """
    delays, slews = np.asarray(delays, dtype=float), np.asarray(slews, dtype=float)
    largest = delays.max(axis=0)
    within = (largest - delays <= tie_band(largest)).reshape(len(delays), -1).all(axis=1)
    if not within.any():
        return None
    totals = slews.reshape(len(slews), -1).sum(axis=1)
    return int(np.argmax(np.where(within, totals, -np.inf)))


def slowest(delays, slews):
    """Per point, the state with the largest delay, and of states tied on delay the one with
    the largest slew. delays and slews hold one array per state."""
    delays, slews = np.asarray(delays, dtype=float), np.asarray(slews, dtype=float)
    largest = delays.max(axis=0)
    tied = largest - delays <= tie_band(largest)
    return np.argmax(np.where(tied, slews, -np.inf), axis=0)


def unconditional(states, chosen=None):
    """The unconditional arc: delay and slew together from one state at each point.

    states is a list of {table: array} in seconds. chosen maps cell_rise and cell_fall to the
    state that serves the whole table, or None, as decided over the refined index; without
    it the choice is made on the tables given. A table that no single state can serve takes,
    point by point, the state with the largest delay, and among states tied on delay the one
    with the largest slew.
    """
    if not states:
        raise ValueError("no side state to take the unconditional arc from")
    merged = {}
    for delay, slew in PAIRS:
        delays = np.array([state[delay] for state in states], dtype=float)
        slews = np.array([state[slew] for state in states], dtype=float)
        whole = single_state(delays, slews) if chosen is None else chosen[delay]
        if whole is not None:
            merged[delay], merged[slew] = delays[whole], slews[whole]
            continue
        pick = slowest(delays, slews)
        merged[delay] = np.take_along_axis(delays, pick[None], axis=0)[0]
        merged[slew] = np.take_along_axis(slews, pick[None], axis=0)[0]
    return merged


def cell_view(model, header):
    """Template values of one characterised cell, in the header's units."""
    time, cap = header.time_unit, header.cap_unit
    arcs = []
    for pin in model["inputs"]:
        runs = [run for run in model["runs"] if run["pin"] == pin]
        senses = {run["sense"] for run in runs}
        sense = senses.pop() if len(senses) == 1 else "non_unate"
        if len(runs) > 1:
            for run in runs:
                side = dict(run["side"])
                arcs.append({"pin": pin, "sense": run["sense"], "when": when(side),
                             "sdf_cond": sdf_cond(side), "tables": run["tables"]})
        if pin in model.get("left_out", []):
            continue
        chosen = model.get("unconditional", {}).get(pin)
        merged = unconditional([{name: np.array(run["tables"][name]) for name in TABLES}
                                for run in runs], chosen)
        arcs.append({"pin": pin, "sense": sense, "when": None, "sdf_cond": None,
                     "tables": merged})

    for arc in arcs:
        arc["tables"] = [{"name": name,
                          "rows": [numbers(np.asarray(row) / time)
                                   for row in np.asarray(arc["tables"][name])]}
                         for name in TABLES]

    inputs = []
    for pin in model["inputs"]:
        rise, fall = model["capacitance"][pin]
        # rise and fall carry the charge up to 50%, which OpenSTA loads its drivers with;
        # capacitance carries the charge over the whole edge, which the supply delivers
        whole = max(model["capacitance_full_swing"][pin])
        inputs.append({"name": pin, "rise_capacitance": number(rise / cap),
                       "fall_capacitance": number(fall / cap),
                       "capacitance": number(whole / cap)})
    return {
        "name": model["cell"],
        # a template per cell, because ABC wants each table's index the size of its template
        "template": f"delay_{model['cell']}",
        "area": f"{model['area']:.6g}",
        "inputs": inputs,
        "output": model["output"],
        "function": model["function"],
        "slews": numbers(np.array(model["slews"]) / time),
        "loads": numbers(np.array(model["loads"]) / cap),
        "max_transition": number(max(model["slews"]) / time),
        "max_capacitance": number(max(model["loads"]) / cap),
        "arcs": arcs,
    }


def write(models, header, corner, kit, library, generated, path):
    text = _environment.get_template("cell.lib").render(
        generated=generated, library=library, kit=kit, corner=corner,
        attributes=header.attributes, cap_unit=header.cap_unit_text, thresholds=THRESHOLDS,
        operating=header.operating,
        cells=[cell_view(model, header) for model in models])
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def load_model(path):
    return json.loads(Path(path).read_text())
