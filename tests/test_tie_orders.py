"""Tied arrivals are one step in every tie order, on measured tables of a21oi and o21ai."""

import itertools

import pytest

from ogive import cells, mis, rules
from ogive import waveform as wave
from ogive.cells import load_cell
from ogive.spice import Runner

POINT = (174e-12, 39e-15)
CELLS = ("sg13g2_a21oi_1", "sg13g2_o21ai_1")


@pytest.fixture(scope="module")
def tables(kit, corner, tmp_path_factory):
    runner = Runner(kit, build=tmp_path_factory.mktemp("ties"), workers=4, progress=False)
    found = {}
    for name in CELLS:
        cell = load_cell(kit, corner.name, name)
        measured = mis.transition_table(runner, corner, cell, [POINT], wave.load())[POINT]
        found[name] = (cell, {key: entry["delay"] for key, entry in measured.items()})
    return found


# every transition of three switching inputs, written out: a21oi Y = !((A1&A2)|B1) and
# o21ai Y = !((A1|A2)&B1), states as A1 A2 B1
THREE = {"sg13g2_a21oi_1": ["000->111", "111->000", "010->101", "101->010", "100->011",
                            "011->100"],
         "sg13g2_o21ai_1": ["000->111", "111->000", "010->101", "101->010", "100->011",
                            "011->100"]}

def test_three_input_lists_are_every_such_transition(kit, corner):
    for name, listed in THREE.items():
        cell = load_cell(kit, corner.name, name)
        found = [step.name for step in cells.transitions(cell) if len(step.switching) == 3]
        assert sorted(found) == sorted(listed)


def cases():
    for name in CELLS:
        for step in THREE[name]:
            for order in itertools.permutations(("A1", "A2", "B1")):
                yield name, step, list(order)


@pytest.mark.parametrize("name, step, order", list(cases()))
def test_equal_arrivals_give_the_whole_transition(tables, name, step, order):
    cell, table = tables[name]
    v0, v1 = step.split("->")
    transition = cells.Transition(v0, v1, tuple(cell.inputs))
    if cells.edge(cell, v0, v1) is None:
        pytest.fail(f"{name} {step} leaves the output unchanged")
    arrivals = {pin: 1e-9 for pin in transition.switching}
    got = rules.aware(cell, table, transition, arrivals, order=order)
    whole = 1e-9 + table[(v0, v1)]
    assert got == pytest.approx(whole, rel=1e-12), (
        f"{name} {step} in order {order}: {(got - 1e-9) * 1e12:.2f} ps against "
        f"D(v0 -> v1) = {table[(v0, v1)] * 1e12:.2f} ps")


@pytest.mark.parametrize("name", CELLS)
@pytest.mark.parametrize("early, late", [("A1", "B1"), ("B1", "A1")])
def test_unequal_arrivals_in_both_orders(tables, name, early, late):
    cell, table = tables[name]
    transition = cells.Transition("000", "111", tuple(cell.inputs)) \
        if cells.edge(cell, "000", "111") else cells.Transition("111", "000", tuple(cell.inputs))
    arrivals = {"A1": 0.0, "A2": 0.0, "B1": 0.0}
    arrivals[early], arrivals[late] = 0.0, 200e-12
    got = rules.aware(cell, table, transition, arrivals)
    order = rules.arrival_order(transition, arrivals)
    states = cells.prefixes(cell, transition, order)
    decided = cells.deciding(cell, states)
    # the result lies between the deciding input's arrival and the last arrival plus D
    assert arrivals[order[decided - 1]] < got <= 200e-12 + max(table.values())


def two_steps(cell, table, v0, v1, first, second, times):
    """The rule written out for two steps: first switches at times[0], second at times[1]."""
    middle = "".join(new if pin in first else old
                     for pin, old, new in zip(cell.inputs, v0, v1))
    final = cells.output(cell, v1)
    late = times[0] + table[(v0, v1 if cells.output(cell, middle) != final else middle)]
    if cells.output(cell, middle) == final:
        return min(late, times[1] + table[(v0, v1)])
    return max(late, times[1] + table[(middle, v1)])


def apart_cases():
    for name in CELLS:
        for step in THREE[name]:
            for apart in ("A1", "A2", "B1"):
                for shift in (-200e-12, 200e-12):
                    yield name, step, apart, shift


@pytest.mark.parametrize("name, step, apart, shift", list(apart_cases()))
def test_two_tied_and_one_apart(tables, name, step, apart, shift):
    cell, table = tables[name]
    v0, v1 = step.split("->")
    transition = cells.Transition(v0, v1, tuple(cell.inputs))
    tied = [pin for pin in ("A1", "A2", "B1") if pin != apart]
    arrivals = {pin: 1e-9 for pin in tied}
    arrivals[apart] = 1e-9 + shift
    if shift < 0:
        expected = two_steps(cell, table, v0, v1, [apart], tied, (1e-9 + shift, 1e-9))
        orders = [[apart, *tied], [apart, *reversed(tied)]]
    else:
        expected = two_steps(cell, table, v0, v1, tied, [apart], (1e-9, 1e-9 + shift))
        orders = [[*tied, apart], [*reversed(tied), apart]]
    for order in orders:
        looked = Recording(table)
        got = rules.aware(cell, looked, transition, arrivals, order=order)
        assert got == pytest.approx(expected, rel=1e-12), (
            f"{name} {step}, {apart} at {shift * 1e12:+.0f} ps, order {order}: "
            f"{(got - 1e-9) * 1e12:.2f} ps against {(expected - 1e-9) * 1e12:.2f} ps")

        # no state with one of the tied pair switched and not the other
        split = [state for key in looked.keys_read for state in key
                 if sum(state[cell.inputs.index(pin)] != v0[cell.inputs.index(pin)]
                        for pin in tied) == 1]
        assert not split, f"{name} {step} read states {split} that split the tie"


class Recording(dict):
    """A transition table that keeps the keys the rule reads."""

    def __init__(self, table):
        super().__init__(table)
        self.keys_read = []

    def __getitem__(self, key):
        self.keys_read.append(key)
        return super().__getitem__(key)


# A listed miss. Just outside the tie band the rule takes the inputs one after another again,
# while the circuit cannot tell 0.2 ps from a tie. Where inputs switch both ways, an input
# after k* can take away the path that the inputs before it opened, so the answer jumps (a21oi
# 010->101: 197.1 ps tied, 157.0 ps with A1 0.2 ps ahead of A2). Such cases fail here.
NEAR = pytest.mark.xfail(strict=False, reason="just outside the tie band the transition-aware "
                         "rule jumps on mixed-direction transitions (a listed miss)")


def near_cases():
    for name in CELLS:
        for step in THREE[name]:
            v0, v1 = step.split("->")
            mixed = len({(old, new) for old, new in zip(v0, v1)}) > 1
            for order in itertools.permutations(("A1", "A2", "B1")):
                yield pytest.param(name, step, list(order), marks=[NEAR] if mixed else [])


@pytest.mark.parametrize("name, step, order", list(near_cases()))
def test_arrivals_just_outside_the_band_stay_near_the_tie(tables, name, step, order):
    cell, table = tables[name]
    v0, v1 = step.split("->")
    transition = cells.Transition(v0, v1, tuple(cell.inputs))
    arrivals = {pin: 1e-9 + 0.2e-12 * position for position, pin in enumerate(order)}
    got = rules.aware(cell, table, transition, arrivals)
    tied = 1e-9 + table[(v0, v1)]
    assert abs(got - tied) <= 1e-12, (
        f"{name} {step} with {order} 0.2 ps apart: {(got - 1e-9) * 1e12:.2f} ps against "
        f"{table[(v0, v1)] * 1e12:.2f} ps tied")
