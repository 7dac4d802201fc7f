"""Arrival propagation through one gate: STA, naive, transition-aware and Liberty STA."""

from . import cells

RULES = ("sta", "naive", "aware", "liberty")
NAMES = {"sta": "STA", "naive": "naive", "aware": "transition-aware", "liberty": "Liberty STA"}


class RuleError(Exception):
    pass


def _delay(table, start, end):
    try:
        return table[(start, end)]
    except KeyError:
        raise RuleError(f"no delay for {start}->{end} in the transition table") from None


def _switching(cell, transition, arrivals):
    edge = cells.edge(cell, transition.v0, transition.v1)
    if edge is None:
        raise RuleError(f"{cell.name} {transition.name} leaves the output unchanged")
    missing = [pin for pin in transition.switching if pin not in arrivals]
    if missing:
        raise RuleError(f"{cell.name} {transition.name}: no arrival for {missing}")
    return edge


def arrival_order(transition, arrivals):
    """Switching inputs by arrival, ties in input order."""
    return sorted(transition.switching,
                  key=lambda pin: (arrivals[pin], transition.inputs.index(pin)))


def sta(cell, table, transition, arrivals):
    edge = _switching(cell, transition, arrivals)
    candidates = [other for other in cells.transitions(cell)
                  if cells.edge(cell, other.v0, other.v1) == edge]
    latest = []
    for pin in transition.switching:
        worst = max(_delay(table, other.v0, other.v1) for other in candidates
                    if pin in other.switching)
        latest.append(arrivals[pin] + worst)
    return max(latest)


def naive(cell, table, transition, arrivals):
    _switching(cell, transition, arrivals)
    last = max(arrivals[pin] for pin in transition.switching)
    return last + _delay(table, transition.v0, transition.v1)


def aware(cell, table, transition, arrivals, order=None):
    """Transition-aware arrival: the inputs up to k* must all arrive, later ones can only help.

    Each early candidate j also takes AT_i + D(s_(i-1) -> s_j) for every input i before k*,
    so that inputs arriving together give D(v0 -> v1) whatever order the tie is sorted in.

    order fixes the arrival order, for ties; by default inputs are sorted by arrival.
    """
    _switching(cell, transition, arrivals)
    order = order or arrival_order(transition, arrivals)
    states = cells.prefixes(cell, transition, order)
    decided = cells.deciding(cell, states)
    final = cells.output(cell, states[-1])

    # late terms, skipping a start state that already shows the final output
    late = [arrivals[order[j - 1]] + _delay(table, states[j - 1], states[decided])
            for j in range(1, decided + 1)
            if cells.output(cell, states[j - 1]) != final]
    if not late:
        raise RuleError(f"{cell.name} {transition.name}: no input decides the output")
    # an early candidate cannot beat the inputs before k* either, each switching with it
    early = []
    for j in range(decided + 1, len(states)):
        terms = [arrivals[order[j - 1]] + _delay(table, states[decided - 1], states[j])]
        terms += [arrivals[order[i - 1]] + _delay(table, states[i - 1], states[j])
                  for i in range(1, decided) if cells.output(cell, states[i - 1]) != final]
        early.append(max(terms))

    # a NAND output falling has no input after k*, so A_late stands alone
    if not early:
        return max(late)
    return min(max(late), min(early))


def liberty(cell, arcs, transition, arrivals):
    """Per-arc Liberty delays, {(pin, output edge): delay}, as OpenSTA adds them."""
    edge = _switching(cell, transition, arrivals)
    latest = []
    for pin in transition.switching:
        if (pin, edge) not in arcs:
            raise RuleError(f"{cell.name}: no Liberty arc {pin} to {cell.output} {edge}")
        latest.append(arrivals[pin] + arcs[(pin, edge)])
    return max(latest)


def predict(cell, table, arcs, transition, arrivals):
    return {"sta": sta(cell, table, transition, arrivals),
            "naive": naive(cell, table, transition, arrivals),
            "aware": aware(cell, table, transition, arrivals),
            "liberty": liberty(cell, arcs, transition, arrivals)}
