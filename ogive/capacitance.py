"""Pin capacitance at any point of the index, and our Liberty written again around it."""

import math
import re
from pathlib import Path

from liberty.parser import parse_liberty

from .characterize import arc_runs, half_swing_capacitance, pin_capacitance
from .kit import KitError, read_header
from .liberty import number

ATTRIBUTES = ("rise_capacitance", "fall_capacitance")


class CapacitanceError(Exception):
    pass


def capacitance_at(runner, kit, corner, cell, shape, point):
    """{pin: (rise, fall)} in farads, the charge up to the input's 50% crossing at point.

    point is the input slew and the output load of the measured cell itself. Each pin takes
    the larger figure over its side states, as the written library does.
    """
    runs = arc_runs(cell)
    return pin_capacitance(half_swing_capacitance(runner, kit, corner, cell, runs, point, shape))


# Liberty scan

COMMENT = re.compile(r"/\*.*?\*/|//[^\n]*", re.S)
STRING = re.compile(r'"(?:[^"\\]|\\.)*"', re.S)
TOKEN = re.compile(r"(?P<group>\w+)\s*\((?P<arguments>[^()]*)\)\s*\{"
                   r"|(?P<close>\})"
                   r"|(?P<attribute>\w+)\s*:\s*(?P<value>[^;{}]*?)\s*;")


def _blank(match):
    return re.sub(r"[^\n]", " ", match.group(0))


def _masked(text):
    """The text with comments and the inside of strings blanked, at the same offsets."""
    text = COMMENT.sub(_blank, text)
    return STRING.sub(lambda match: '"' + _blank(match)[1:-1] + '"', text)


def pin_attributes(text, source="library"):
    """{cell: {pin: {attribute: (start, end)}}}: where each pin's two values stand in text.

    Only attributes of the pin group itself count, not those of a group inside it.
    """
    masked = _masked(text)
    found, stack = {}, []
    for match in TOKEN.finditer(masked):
        if match.group("group"):
            arguments = text[match.start("arguments"):match.end("arguments")]
            stack.append((match.group("group"), arguments.strip().strip('"').strip()))
            kinds = [kind for kind, _ in stack]
            if kinds == ["library", "cell"]:
                cell = stack[-1][1]
                if cell in found:
                    raise CapacitanceError(f"{source}: cell {cell} is defined twice")
                found[cell] = {}
            elif kinds == ["library", "cell", "pin"]:
                cell, pin = stack[1][1], stack[2][1]
                if pin in found[cell]:
                    raise CapacitanceError(f"{source}: {cell} pin {pin} is defined twice")
                found[cell][pin] = {}
        elif match.group("close"):
            if not stack:
                raise CapacitanceError(f"{source}: a brace closes at offset {match.start()} "
                                       "with no group open")
            stack.pop()
        elif match.group("attribute") in ATTRIBUTES:
            if [kind for kind, _ in stack] != ["library", "cell", "pin"]:
                continue
            name = match.group("attribute")
            values = found[stack[1][1]][stack[2][1]]
            if name in values:
                raise CapacitanceError(f"{source}: {stack[1][1]} pin {stack[2][1]} has "
                                       f"{name} twice")
            values[name] = (match.start("value"), match.end("value"))
    if stack:
        raise CapacitanceError(f"{source}: group {stack[-1][0]} ({stack[-1][1]}) is not closed")
    return found


def _replaced(text, capacitances, source):
    """The text with every pin's two values replaced, and the cells it holds."""
    try:
        cap_unit = read_header(text, source).cap_unit
    except KitError as error:
        raise CapacitanceError(str(error)) from error
    places = pin_attributes(text, source)

    edits = []
    for cell, pins in places.items():
        if cell not in capacitances:
            raise CapacitanceError(f"{source}: no capacitance given for cell {cell}")
        given = capacitances[cell]
        unnamed = sorted({pin for pin, values in pins.items() if values} - set(given))
        if unnamed:
            raise CapacitanceError(f"{source}: no capacitance given for {cell} pin {unnamed[0]}")
        unknown = sorted(set(given) - set(pins))
        if unknown:
            raise CapacitanceError(f"{source}: {cell} has no pin {unknown[0]}")
        for pin, values in given.items():
            missing = [name for name in ATTRIBUTES if name not in pins[pin]]
            if missing:
                raise CapacitanceError(f"{source}: {cell} pin {pin} has no {missing[0]} "
                                       "to replace")
            for name, value in zip(ATTRIBUTES, values):
                if not (math.isfinite(value) and value > 0):
                    raise CapacitanceError(f"{cell} pin {pin}: {name} = {value}")
                edits.append((*pins[pin][name], number(value / cap_unit)))

    # from the end, so the offsets before each edit still hold
    for start, end, value in sorted(edits, reverse=True):
        text = text[:start] + value + text[end:]
    return text, list(places), cap_unit


def _check(text, capacitances, cap_unit, source):
    """Read the written text back and hold every pin to the figure it should carry."""
    library = parse_liberty(text)
    for group in library.get_groups("cell"):
        cell = str(group.args[0]).strip('"')
        for pin_group in group.get_groups("pin"):
            pin = str(pin_group.args[0]).strip('"')
            if pin not in capacitances[cell]:
                continue
            for name, value in zip(ATTRIBUTES, capacitances[cell][pin]):
                read = float(pin_group[name])
                if read != float(number(value / cap_unit)):
                    raise CapacitanceError(f"{source}: {cell} pin {pin} reads {name} {read}, "
                                           f"not {number(value / cap_unit)}")


def relibrary(source_folder, target_folder, capacitances):
    """Copies of the Liberty files of source_folder with new rise and fall capacitances.

    capacitances is {cell: {pin: (rise, fall)}} in farads. Every cell of the folder and every
    pin that carries the two attributes must have its figures, and every figure must find
    its pin. Nothing else in a file changes.
    """
    source_folder, target_folder = Path(source_folder), Path(target_folder)
    sources = sorted(source_folder.glob("*.lib"))
    if not sources:
        raise CapacitanceError(f"{source_folder}: no Liberty file")
    if target_folder.resolve() == source_folder.resolve():
        raise CapacitanceError(f"{target_folder}: would write over the source library")

    # every file is checked before any is written
    written, seen = {}, []
    for path in sources:
        # bytes, so line ends and every other character pass through as they are
        text, cells, cap_unit = _replaced(path.read_bytes().decode(), capacitances, str(path))
        _check(text, capacitances, cap_unit, str(path))
        written[target_folder / path.name] = text
        seen += cells
    absent = sorted(set(capacitances) - set(seen))
    if absent:
        raise CapacitanceError(f"{source_folder}: no Liberty file holds cell {absent[0]}")

    target_folder.mkdir(parents=True, exist_ok=True)
    for path, text in written.items():
        path.write_bytes(text.encode())
    return list(written)
