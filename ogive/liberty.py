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


def read_table(timing, name, header, where):
    """One table of a parsed timing group: slews, loads and values in seconds and farads."""
    tables = timing.get_groups(name)
    if len(tables) != 1:
        raise ValueError(f"{where}: a timing group has {len(tables)} {name} tables")
    table = tables[0]
    return (np.ravel(table.get_array("index_1")) * header.time_unit,
            np.ravel(table.get_array("index_2")) * header.cap_unit,
            np.asarray(table.get_array("values")) * header.time_unit)


def unconditional(states):
    """The unconditional arc: each table, point by point, the largest over the side states.

    states is a list of {table: array}. Delay and slew are each taken on their own, so where
    the slowest state changes the slew table does not step to another state's slew.
    """
    if not states:
        raise ValueError("no side state to take the unconditional arc from")
    return {name: np.max([np.asarray(state[name], dtype=float) for state in states], axis=0)
            for name in TABLES}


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
        merged = unconditional([run["tables"] for run in runs])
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
