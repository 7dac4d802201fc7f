"""Cell pins, Boolean function and the side-input states that sensitise each pin."""

import itertools
import re
from dataclasses import dataclass

from .kit import Kit, KitError

SUPPLIES = {"VDD", "VSS"}


class FunctionError(Exception):
    pass


def parse_function(text):
    """Liberty function syntax to a callable over a dict of pin values."""
    tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_\[\]]*|\d+|[()!'*&+|^]|\S", text)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        if position >= len(tokens):
            raise FunctionError(f"function {text!r} ends early")
        position += 1
        return tokens[position - 1]

    def primary():
        token = peek()
        if token is None:
            raise FunctionError(f"function {text!r} ends early")
        if token == "!":
            take()
            inner = primary()
            node = lambda values: not inner(values)
        elif token == "(":
            take()
            node = disjunction()
            if take() != ")":
                raise FunctionError(f"function {text!r} has an unclosed bracket")
        elif token in ("0", "1"):
            take()
            constant = token == "1"
            node = lambda values: constant
        elif re.fullmatch(r"[A-Za-z_][A-Za-z0-9_\[\]]*", token):
            take()
            node = lambda values, name=token: bool(values[name])
        else:
            raise FunctionError(f"function {text!r} has an unexpected {token!r}")
        while peek() == "'":
            take()
            node = (lambda inner: lambda values: not inner(values))(node)
        return node

    # Liberty binds ^ tighter than AND, and AND tighter than OR
    def exclusive():
        node = primary()
        while peek() == "^":
            take()
            right = primary()
            node = (lambda a, b: lambda values: a(values) != b(values))(node, right)
        return node

    def conjunction():
        node = exclusive()
        while peek() is not None and peek() not in ("+", "|", ")"):
            if peek() in ("*", "&"):
                take()
            right = exclusive()
            node = (lambda a, b: lambda values: a(values) and b(values))(node, right)
        return node

    def disjunction():
        node = conjunction()
        while peek() in ("+", "|"):
            take()
            right = conjunction()
            node = (lambda a, b: lambda values: a(values) or b(values))(node, right)
        return node

    tree = disjunction()
    if peek() is not None:
        raise FunctionError(f"function {text!r} has trailing {peek()!r}")
    names = sorted({t for t in tokens if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_\[\]]*", t)})
    return tree, names


@dataclass
class Cell:
    name: str
    ports: list
    inputs: list
    output: str
    function: str
    area: float

    def __post_init__(self):
        self._evaluate, names = parse_function(self.function)
        unknown = set(names) - set(self.inputs)
        if unknown:
            raise FunctionError(f"{self.name}: function names {sorted(unknown)}, not inputs")

    def value(self, state):
        return int(self._evaluate(state))

    def states(self, pins):
        for bits in itertools.product((0, 1), repeat=len(pins)):
            yield dict(zip(pins, bits))

    def sides(self, pin):
        return [name for name in self.inputs if name != pin]

    def sensitising(self, pin):
        """Side states where the output follows the pin, each with its sense."""
        found = []
        for side in self.states(self.sides(pin)):
            low = self.value({**side, pin: 0})
            high = self.value({**side, pin: 1})
            if low != high:
                found.append((side, "positive_unate" if high else "negative_unate"))
        return found

    def sense(self, pin):
        senses = {sense for _, sense in self.sensitising(pin)}
        if not senses:
            raise FunctionError(f"{self.name}: {pin} never changes {self.output}")
        return senses.pop() if len(senses) == 1 else "non_unate"


def when(side):
    """Liberty `when` text of a side state."""
    return "&".join(name if level else f"!{name}" for name, level in side.items())


def sdf_cond(side):
    return " && ".join(f"{name} == 1'b{level}" for name, level in side.items())


def load_cell(kit: Kit, corner: str, name: str) -> Cell:
    ports = kit.subcircuit_ports(name)
    group = kit.liberty_cell(corner, name)
    inputs, outputs, function = [], [], None
    for pin in group.get_groups("pin"):
        pin_name = str(pin.args[0]).strip('"')
        direction = str(pin.get("direction")).strip('"')
        if direction == "input":
            inputs.append(pin_name)
        elif direction == "output":
            outputs.append(pin_name)
            function = str(pin.get("function")).strip('"')
    if len(outputs) != 1 or function in (None, "None"):
        raise KitError(f"{name}: expected one output with a function")
    signal_ports = [port for port in ports if port not in SUPPLIES]
    if sorted(signal_ports) != sorted(inputs + outputs):
        raise KitError(f"{name}: subcircuit ports {ports} differ from Liberty pins "
                       f"{inputs + outputs}")
    inputs = [port for port in signal_ports if port in inputs]
    return Cell(name=name, ports=ports, inputs=inputs, output=outputs[0], function=function,
                area=kit.area(name))


@dataclass(frozen=True)
class Transition:
    """An input-vector transition v0 -> v1, states as bit strings in input order."""

    v0: str
    v1: str
    inputs: tuple

    @property
    def name(self):
        return f"{self.v0}->{self.v1}"

    @property
    def switching(self):
        return [pin for pin, old, new in zip(self.inputs, self.v0, self.v1) if old != new]


def state_text(cell, state):
    return "".join(str(state[pin]) for pin in cell.inputs)


def state_dict(cell, text):
    if len(text) != len(cell.inputs) or set(text) - {"0", "1"}:
        raise FunctionError(f"{cell.name}: {text!r} is not a state of {''.join(cell.inputs)}")
    return {pin: int(bit) for pin, bit in zip(cell.inputs, text)}


def output(cell, text):
    return cell.value(state_dict(cell, text))


def edge(cell, v0, v1):
    """Output edge of a transition, or None when the output ends where it started."""
    before, after = output(cell, v0), output(cell, v1)
    if before == after:
        return None
    return "rise" if after else "fall"


def transitions(cell):
    """Every input-vector transition that changes the output."""
    states = [state_text(cell, state) for state in cell.states(cell.inputs)]
    return [Transition(v0, v1, tuple(cell.inputs)) for v0 in states for v1 in states
            if v0 != v1 and edge(cell, v0, v1)]


def prefixes(cell, transition, order):
    """States s_0 = v0, ..., s_n = v1 with the switching inputs flipped in the given order."""
    if sorted(order) != sorted(transition.switching):
        raise FunctionError(f"{cell.name} {transition.name}: order {order} is not the "
                            f"switching set {transition.switching}")
    bits = list(transition.v0)
    states = [transition.v0]
    for pin in order:
        position = cell.inputs.index(pin)
        bits[position] = transition.v1[position]
        states.append("".join(bits))
    return states


def deciding(cell, states):
    """k*: the first prefix from which the output holds its final value."""
    final = output(cell, states[-1])
    found = len(states) - 1
    while found > 0 and output(cell, states[found - 1]) == final:
        found -= 1
    return found


def held(cell):
    """Input-vector transitions after which the output ends where it started."""
    states = [state_text(cell, state) for state in cell.states(cell.inputs)]
    return [Transition(v0, v1, tuple(cell.inputs)) for v0 in states for v1 in states
            if v0 != v1 and not edge(cell, v0, v1)]
