"""Liberty writer: one library per cell and corner, each with the kit's header."""

import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from jinja2 import Environment, FileSystemLoader, StrictUndefined
from liberty.parser import parse_liberty

from .cells import sdf_cond, when
from .kit import read_header

TEMPLATES = Path(__file__).parent / "templates"
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
# Liberty Variation Format: one sigma table beside each nominal table, in the same order
SIGMAS = ("ocv_sigma_cell_rise", "ocv_sigma_rise_transition", "ocv_sigma_cell_fall",
          "ocv_sigma_fall_transition")
SIGMA_TYPE = "early_and_late"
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


def unconditional(states, names=TABLES):
    """The unconditional arc: each table, point by point, the largest over the side states.

    states is a list of {table: array}. Delay and slew are each taken on their own, so where
    the slowest state changes the slew table does not step to another state's slew. The
    sigma tables of LVF are merged the same way, with names=SIGMAS.
    """
    if not states:
        raise ValueError("no side state to take the unconditional arc from")
    return {name: np.max([np.asarray(state[name], dtype=float) for state in states], axis=0)
            for name in names}


def pin_sigmas(model, pin, runs):
    """The sigma tables of a pin's runs, or None where no run carries them.

    Either every run of the pin carries all four tables, at the model's index and neither
    negative nor NaN, or none does.
    """
    carried = [run for run in runs if run.get("sigma") is not None]
    if not carried:
        return None
    where = f"{model['cell']} {pin}"
    if len(carried) != len(runs):
        raise ValueError(f"{where}: sigma tables on {len(carried)} of {len(runs)} side states")
    shape = (len(model["slews"]), len(model["loads"]))
    found = []
    for run in runs:
        side = dict(run["side"])
        state = f"{where} when {when(side)}" if side else where
        missing = [name for name in SIGMAS if name not in run["sigma"]]
        extra = sorted(set(run["sigma"]) - set(SIGMAS))
        if missing or extra:
            raise ValueError(f"{state}: sigma tables missing {missing}, unknown {extra}")
        tables = {name: np.asarray(run["sigma"][name], dtype=float) for name in SIGMAS}
        for name, table in tables.items():
            if table.shape != shape:
                raise ValueError(f"{state}: {name} is {table.shape}, the index is {shape}")
            if not np.all(table >= 0):
                raise ValueError(f"{state}: {name} holds a negative or NaN sigma")
        found.append(tables)
    return found


def cell_view(model, header):
    """Template values of one characterised cell, in the header's units."""
    time, cap = header.time_unit, header.cap_unit
    arcs = []
    for pin in model["inputs"]:
        runs = [run for run in model["runs"] if run["pin"] == pin]
        senses = {run["sense"] for run in runs}
        sense = senses.pop() if len(senses) == 1 else "non_unate"
        # a run's sigma tables are written beside its nominal ones
        sigmas = pin_sigmas(model, pin, runs)
        if sigmas:
            runs = [dict(run, tables={**run["tables"], **tables})
                    for run, tables in zip(runs, sigmas)]
        if len(runs) > 1:
            for run in runs:
                side = dict(run["side"])
                arcs.append({"pin": pin, "sense": run["sense"], "when": when(side),
                             "sdf_cond": sdf_cond(side), "tables": run["tables"]})
        if pin in model.get("left_out", []):
            continue
        merged = unconditional([run["tables"] for run in runs])
        if sigmas:
            merged.update(unconditional(sigmas, SIGMAS))
        arcs.append({"pin": pin, "sense": sense, "when": None, "sdf_cond": None,
                     "tables": merged})

    for arc in arcs:
        arc["tables"] = [{"name": name, "sigma_type": SIGMA_TYPE if name in SIGMAS else None,
                          "rows": [numbers(np.asarray(row) / time)
                                   for row in np.asarray(arc["tables"][name])]}
                         for name in TABLES + SIGMAS if name in arc["tables"]]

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


# LVF read-back

class SigmaError(ValueError):
    pass


@dataclass
class SigmaTables:
    """The LVF tables of one timing group, at the index of its nominal tables."""

    slews: np.ndarray
    loads: np.ndarray
    tables: dict


def _quoted(value):
    return None if value is None else str(value).strip().strip('"')


def _nominal(timing, name, header, where):
    """Template, slews and loads of a nominal table."""
    groups = timing.get_groups(name)
    if len(groups) != 1 or not groups[0].args:
        raise SigmaError(f"{where}: {len(groups)} {name} groups, expected one")
    try:
        slews, loads, _ = read_table(timing, name, header, where)
    except (TypeError, ValueError) as error:
        raise SigmaError(f"{where}: {name} is unreadable: {error}") from None
    return _quoted(groups[0].args[0]), slews, loads


def _sigma_group(timing, name, nominal, header, where):
    groups = timing.get_groups(name)
    if len(groups) != 1:
        raise SigmaError(f"{where}: {len(groups)} {name} groups, expected one")
    group = groups[0]
    sigma_type = _quoted(group.get("sigma_type"))
    if sigma_type != SIGMA_TYPE:
        raise SigmaError(f"{where}: {name} has sigma_type {sigma_type}, expected {SIGMA_TYPE}")
    template = _quoted(group.args[0]) if group.args else None
    if template != nominal[0]:
        raise SigmaError(f"{where}: {name} uses template {template}, its nominal table "
                         f"{nominal[0]}")
    try:
        slews = np.ravel(group.get_array("index_1")) * header.time_unit
        loads = np.ravel(group.get_array("index_2")) * header.cap_unit
        values = np.asarray(group.get_array("values"), dtype=float) * header.time_unit
    except (TypeError, ValueError) as error:
        raise SigmaError(f"{where}: {name} is unreadable: {error}") from None
    if not (np.array_equal(slews, nominal[1]) and np.array_equal(loads, nominal[2])):
        raise SigmaError(f"{where}: {name} is not at the index of its nominal table")
    if values.shape != (len(slews), len(loads)):
        raise SigmaError(f"{where}: {name} is {values.shape}, its index {len(slews)} x "
                         f"{len(loads)}")
    if not np.all(values >= 0):
        raise SigmaError(f"{where}: {name} holds a negative or NaN sigma")
    return values


def read_sigmas(path, cell=None):
    """Every timing group's LVF tables of a cell: {(related pin, when or None): SigmaTables}.

    cell may be left out for a file that holds one cell. Units are the file's own, and the
    tables come back in seconds at slews in seconds and loads in farads.
    """
    path = Path(path)
    text = path.read_text()
    header = read_header(text, str(path))
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise SigmaError(f"{path}: unreadable Liberty: {error}") from None
    cells = {_quoted(group.args[0]): group for group in library.get_groups("cell")}
    if cell is None:
        if len(cells) != 1:
            raise SigmaError(f"{path} holds {len(cells)} cells; name the one to read")
        (cell,) = cells
    if cell not in cells:
        raise SigmaError(f"{path} holds no cell {cell}")

    found = {}
    for pin in cells[cell].get_groups("pin"):
        for timing in pin.get_groups("timing"):
            related, condition = _quoted(timing.get("related_pin")), _quoted(timing.get("when"))
            where = f"{path}: {cell} {related} " + (f"when {condition}" if condition
                                                     else "unconditional")
            if (related, condition) in found:
                raise SigmaError(f"{where}: a second timing group")
            tables, index = {}, None
            for nominal_name, name in zip(TABLES, SIGMAS):
                nominal = _nominal(timing, nominal_name, header, where)
                if index is not None and not all(map(np.array_equal, index, nominal[1:])):
                    raise SigmaError(f"{where}: {nominal_name} is not at the index of "
                                     f"{TABLES[0]}")
                index = nominal[1:]
                tables[name] = _sigma_group(timing, name, nominal, header, where)
            found[(related, condition)] = SigmaTables(*index, tables)
    if not found:
        raise SigmaError(f"{path}: {cell} has no timing group")
    return found
