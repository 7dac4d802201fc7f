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


# Arrivals closer than this switch together and are taken as one vector step. It lies below
# the study's smallest nonzero skew (0.8 ps) and far below its fastest input edge (18.6 ps).
TIE_BAND = 0.1e-12


def arrival_order(transition, arrivals):
    """Switching inputs by arrival, ties in input order."""
    return sorted(transition.switching,
                  key=lambda pin: (arrivals[pin], transition.inputs.index(pin)))


def arrival_groups(transition, arrivals, order=None, band=TIE_BAND):
    """Switching inputs in arrival order, those within band of a group's first one together.

    A group is anchored at its first input, so arrivals at 0, 0.09 and 0.19 ps make two
    groups. order lists the pins by arrival, in any order within the band; by default ties
    go in input order.
    """
    order = list(order or arrival_order(transition, arrivals))
    if sorted(order) != sorted(transition.switching):
        raise RuleError(f"{transition.name}: order {order} is not the switching set "
                        f"{transition.switching}")
    if any(arrivals[later] < arrivals[earlier] - band
           for earlier, later in zip(order, order[1:])):
        raise RuleError(f"{transition.name}: order {order} is not by arrival")
    groups = []
    for pin in order:
        if groups and abs(arrivals[pin] - arrivals[groups[-1][0]]) <= band:
            groups[-1].append(pin)
        else:
            groups.append([pin])
    return groups


def group_states(cell, transition, groups):
    """States s_0 = v0, ..., s_m = v1 with each group of inputs switched as one step."""
    flat = [pin for group in groups for pin in group]
    states = cells.prefixes(cell, transition, flat)
    ends = [sum(len(group) for group in groups[:count]) for count in range(len(groups) + 1)]
    return [states[end] for end in ends]


def deciding_group(cell, transition, arrivals, order=None):
    """The group at k* and its arrival, the latest of its inputs."""
    groups = arrival_groups(transition, arrivals, order)
    decided = cells.deciding(cell, group_states(cell, transition, groups))
    group = groups[decided - 1]
    return group, max(arrivals[pin] for pin in group)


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
    """Transition-aware arrival: the steps up to k* must all arrive, later ones can only help.

    Inputs that arrive within TIE_BAND of each other are one step, with the table of that
    step. Each early candidate j also takes AT_i + D(s_(i-1) -> s_j) for every step i before
    k*, so that the rule stays continuous as a skew closes to the tie band.

    order lists the pins by arrival, ties in any order; by default ties go in input order.
    """
    _switching(cell, transition, arrivals)
    groups = arrival_groups(transition, arrivals, order)
    times = [max(arrivals[pin] for pin in group) for group in groups]
    states = group_states(cell, transition, groups)
    decided = cells.deciding(cell, states)
    final = cells.output(cell, states[-1])

    # late terms, skipping a start state that already shows the final output
    late = [times[j - 1] + _delay(table, states[j - 1], states[decided])
            for j in range(1, decided + 1)
            if cells.output(cell, states[j - 1]) != final]
    if not late:
        raise RuleError(f"{cell.name} {transition.name}: no input decides the output")
    # an early candidate cannot beat the steps before k* either, each switching with it
    early = []
    for j in range(decided + 1, len(states)):
        terms = [times[j - 1] + _delay(table, states[decided - 1], states[j])]
        terms += [times[i - 1] + _delay(table, states[i - 1], states[j])
                  for i in range(1, decided) if cells.output(cell, states[i - 1]) != final]
        early.append(max(terms))

    # a NAND output falling has no input after k*, so A_late stands alone
    if not early:
        return max(late)
    return min(max(late), min(early))


def liberty(cell, arcs, transition, arrivals, early=False):
    """Per-arc Liberty arrival as OpenSTA adds it: the latest, or the earliest for hold.

    arcs holds {(pin, output edge): delay}, the largest arc of each pin for the late
    arrival and the smallest for the early one.
    """
    edge = _switching(cell, transition, arrivals)
    found = []
    for pin in transition.switching:
        if (pin, edge) not in arcs:
            raise RuleError(f"{cell.name}: no Liberty arc {pin} to {cell.output} {edge}")
        found.append(arrivals[pin] + arcs[(pin, edge)])
    return min(found) if early else max(found)


def predict(cell, table, arcs, transition, arrivals, early_arcs=None):
    """The four rules' arrivals, with the Liberty early arrival where early_arcs are given."""
    found = {"sta": sta(cell, table, transition, arrivals),
             "naive": naive(cell, table, transition, arrivals),
             "aware": aware(cell, table, transition, arrivals),
             "liberty": liberty(cell, arcs, transition, arrivals)}
    if early_arcs is not None:
        found["liberty_early"] = liberty(cell, early_arcs, transition, arrivals, early=True)
    return found
