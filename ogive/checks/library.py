"""Checks on written Liberty that signoff makes only in part."""

import re
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from ..liberty import TABLES


class LibraryError(Exception):
    pass


def _values(timing, name, path):
    tables = timing.get_groups(name)
    if len(tables) != 1:
        raise LibraryError(f"{path}: a timing group has {len(tables)} {name} tables")
    return np.asarray(tables[0].get_array("values"), dtype=float)


def unconditional_problems(path):
    """Unconditional points that are not the largest value over the side states.

    signoff holds an unconditional delay to the slowest state and its slew only to the range
    over states, so this keeps each table at its own largest value, point by point. Both are
    written from the same measured values with the same digits, so they must be equal.
    """
    path = Path(path)
    if not path.is_file():
        raise LibraryError(f"{path} is missing")
    library = parse_liberty(path.read_text())
    problems, checked = [], 0
    for cell in library.get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        for pin in cell.get_groups("pin"):
            groups = {}
            for timing in pin.get_groups("timing"):
                related = str(timing.get("related_pin")).strip('"')
                condition = timing.get("when")
                groups.setdefault(related, []).append(
                    (None if condition is None else str(condition).strip('"'), timing))
            for related, timings in groups.items():
                plain = [timing for condition, timing in timings if condition is None]
                states = [timing for condition, timing in timings if condition is not None]
                if len(plain) > 1 or not plain and not states:
                    raise LibraryError(f"{path}: {name} {related} has {len(plain)} "
                                       f"unconditional groups")
                # a left-out unconditional arc is listed by left_out_arcs
                if not states or not plain:
                    continue
                for table in TABLES:
                    merged = _values(plain[0], table, path)
                    each = [_values(timing, table, path) for timing in states]
                    if any(values.shape != merged.shape for values in each):
                        raise LibraryError(f"{path}: {name} {related} {table} tables differ "
                                           f"in shape")
                    largest = np.max(each, axis=0)
                    for point in np.ndindex(merged.shape):
                        checked += 1
                        if merged[point] != largest[point]:
                            problems.append(f"{name} {related} {table} at {point}: "
                                            f"{merged[point]:g} is not the largest over "
                                            f"states, {largest[point]:g}")
    return problems, checked


def left_out_arcs(path):
    """(cell, pin) of every pin whose conditional arcs have no unconditional arc beside them."""
    path = Path(path)
    if not path.is_file():
        raise LibraryError(f"{path} is missing")
    found = []
    for cell in parse_liberty(path.read_text()).get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        for pin in cell.get_groups("pin"):
            plain, conditional = set(), set()
            for timing in pin.get_groups("timing"):
                related = str(timing.get("related_pin")).strip('"')
                (plain if timing.get("when") is None else conditional).add(related)
            found += [(name, related) for related in sorted(conditional - plain)]
    return found


# rise and fall capacitance (charge up to 50%) against capacitance (the whole edge): the
# release measured 0.71 to 0.83, and the band catches a factor of 2 or a whole-edge figure
HALF_SWING_SHARE = (0.67, 0.95)


def capacitance_problems(path):
    """Pins whose rise or fall capacitance is out of its band against the whole-edge figure."""
    path = Path(path)
    if not path.is_file():
        raise LibraryError(f"{path} is missing")
    problems, checked = [], 0
    low, high = HALF_SWING_SHARE
    for cell in parse_liberty(path.read_text()).get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        for pin in cell.get_groups("pin"):
            if str(pin.get("direction")).strip('"') != "input":
                continue
            values = {key: pin.get(key) for key in
                      ("capacitance", "rise_capacitance", "fall_capacitance")}
            if any(value is None for value in values.values()):
                raise LibraryError(f"{path}: {name} {pin.args[0]} lacks one of {list(values)}")
            whole = float(values["capacitance"])
            for key in ("rise_capacitance", "fall_capacitance"):
                checked += 1
                share = float(values[key]) / whole
                if not low <= share <= high:
                    problems.append(f"{name} {pin.args[0]} {key} is {share:.3f} of capacitance")
    return problems, checked


def cell_groups(text, path):
    """Each cell group's text, by name, from a Liberty file we wrote."""
    found = {}
    for match in re.finditer(r"^  cell \((\w+)\) \{$", text, re.M):
        end = text.find("\n  }\n", match.end())
        if end < 0:
            raise LibraryError(f"{path}: cell {match.group(1)} is not closed")
        found[match.group(1)] = text[match.start():end]
    if not found:
        raise LibraryError(f"{path}: no cell group")
    return found


def combined_problems(combined, singles):
    """Cells of the combined library that differ from their own files, or are missing."""
    combined = Path(combined)
    if not combined.is_file():
        raise LibraryError(f"{combined} is missing")
    together = cell_groups(combined.read_text(), combined)
    problems = []
    for single in map(Path, singles):
        for name, text in cell_groups(single.read_text(), single).items():
            if name not in together:
                problems.append(f"{name} is missing from {combined}")
            elif together[name] != text:
                problems.append(f"{name} in {combined} differs from {single}")
    extra = set(together) - {name for single in map(Path, singles)
                             for name in cell_groups(single.read_text(), single)}
    problems += [f"{name} in {combined} has no file of its own" for name in sorted(extra)]
    return problems
