"""Equal arrivals give D(v0 -> v1) in every tie order, on measured tables of a21oi and o21ai."""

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

# A listed miss. Where inputs switch in both directions, an input after k* can also take away
# the path that the inputs before it opened (a21oi 010->101: A1 rising alone pulls Y down in
# 157 ps with A2 high, but A2 falls with it and only B1 pulls down, in 197 ps). The rule
# assumes later inputs only help, so its answer then depends on the tie order.
MIXED = pytest.mark.xfail(strict=False, reason="mixed-direction transition: the transition-"
                          "aware rule depends on the tie order (a listed miss)")


def test_three_input_lists_are_every_such_transition(kit, corner):
    for name, listed in THREE.items():
        cell = load_cell(kit, corner.name, name)
        found = [step.name for step in cells.transitions(cell) if len(step.switching) == 3]
        assert sorted(found) == sorted(listed)


def cases():
    for name in CELLS:
        for step in THREE[name]:
            v0, v1 = step.split("->")
            mixed = len({(old, new) for old, new in zip(v0, v1)}) > 1
            for order in itertools.permutations(("A1", "A2", "B1")):
                yield pytest.param(name, step, list(order), marks=[MIXED] if mixed else [])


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
