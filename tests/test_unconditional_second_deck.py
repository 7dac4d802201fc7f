"""The unconditional S arc of sg13g2_mux2_1 against a plain ngspice deck of both side states."""

from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from ogive import waveform as wave

from conftest import run_plain_deck
from test_second_deck import source_edge

ROOT = Path(__file__).parent.parent
DECK = ROOT / "tests" / "cases" / "mux2_s_independent.sp"
LIBRARY = ROOT / "lib" / "typ_1p20V_25C" / "sg13g2_mux2_1.lib"
CELL = "sg13g2_mux2_1"
PIN = "S"
NANOSECOND = 1e-9
EDGE_START = 200e-12
VDD = 1.2

# the point in Liberty units, which must match the indices exactly
SLEW = 2.5074
LOAD = 0.001

SHARE = 0.01
SPREAD = 0.2

# side state of each conditional group and its prefix in the deck
STATES = {"!A0&A1": "pos", "A0&!A1": "neg"}

TABLES = {"cell_rise": "rise_delay", "rise_transition": "rise_slew",
          "cell_fall": "fall_delay", "fall_transition": "fall_slew"}


@pytest.fixture(scope="module")
def deck(kit, tmp_path_factory):
    names = [f"{prefix}_{name}" for prefix in STATES.values() for name in TABLES.values()]
    values = run_plain_deck(DECK, tmp_path_factory.mktemp("mux2_s"), kit, names)
    for name in names:
        print(f"{CELL} {PIN} second deck {name}: {values[name] * 1e12:.3f} ps")
    return values


def pin_groups():
    cells = [cell for cell in parse_liberty(LIBRARY.read_text()).get_groups("cell")
             if str(cell.args[0]).strip('"') == CELL]
    assert len(cells) == 1, f"{LIBRARY.name} holds {len(cells)} cells named {CELL}"
    groups = {}
    for pin in cells[0].get_groups("pin"):
        for timing in pin.get_groups("timing"):
            if str(timing.get("related_pin")).strip('"') != PIN:
                continue
            condition = timing.get("when")
            state = None if condition is None else str(condition).strip('"')
            assert state not in groups, f"{CELL} has two {PIN} groups for when {state}"
            groups[state] = timing
    return groups


def value_at_point(timing, table):
    groups = timing.get_groups(table)
    assert len(groups) == 1, f"{CELL} {PIN}: {len(groups)} {table} tables in one group"
    slews = list(np.ravel(groups[0].get_array("index_1")))
    loads = list(np.ravel(groups[0].get_array("index_2")))
    assert SLEW in slews, f"{CELL} {PIN} {table}: no slew {SLEW} ns in index_1"
    assert LOAD in loads, f"{CELL} {PIN} {table}: no load {LOAD} pF in index_2"
    values = np.asarray(groups[0].get_array("values"), dtype=float)
    return values[slews.index(SLEW), loads.index(LOAD)] * NANOSECOND


def compare(label, ours, theirs, misses):
    print(f"{label}: ours {ours * 1e12:.3f} ps, second deck {theirs * 1e12:.3f} ps")
    if abs(ours - theirs) > SHARE * theirs:
        misses.append(f"{label}: ours {ours * 1e12:.2f} ps, second deck {theirs * 1e12:.2f} ps")


def test_deck_follows_library_waveform():
    text = DECK.read_text()
    shape = wave.load()
    for source, rising in (("vup", True), ("vdown", False)):
        edge = source_edge(text, source)
        expected = np.array(wave.edge(shape, EDGE_START, SLEW * NANOSECOND, VDD, rising))
        assert edge.shape == expected.shape, "deck was written for another library waveform"
        assert np.allclose(edge[:, 0], expected[:, 0], rtol=0, atol=1e-15)
        assert np.allclose(edge[:, 1], expected[:, 1], rtol=0, atol=1e-4)


# A listed miss. The arc deck's largest step is 5% of the input slew over 25, 5 ps here, and
# the buffered output's own edge is about 23 ps, so the faster state's slews read about 0.3 ps
# (1.3%) high. A scratch copy of this deck at a 5 ps step gave the library's figures within
# 0.02 ps.
COARSE_STEP = pytest.mark.xfail(strict=False, reason="the arc deck's step is a share of the "
                                "input slew, coarse for a buffered output's fast edge (a "
                                "listed miss)")


def conditional_cases():
    for state in STATES:
        for table in TABLES:
            fast = state == "A0&!A1" and table.endswith("_transition")
            yield pytest.param(state, table, marks=[COARSE_STEP] if fast else [])


@pytest.mark.parametrize("state, table", list(conditional_cases()))
def test_conditional_group_agrees_with_second_deck(deck, state, table):
    groups = pin_groups()
    assert state in groups, f"{LIBRARY.name}: no {PIN} group when \"{state}\""
    misses = []
    compare(f"{CELL} {PIN} when {state} {table}", value_at_point(groups[state], table),
            deck[f"{STATES[state]}_{TABLES[table]}"], misses)
    assert not misses, "; ".join(misses)


def test_unconditional_group_takes_each_largest_state_value(deck):
    for edge in ("rise", "fall"):
        slews = [deck[f"{prefix}_{edge}_slew"] for prefix in STATES.values()]
        assert max(slews) > (1 + SPREAD) * min(slews), \
            f"{edge} slews of the two states lie within {SPREAD:.0%}: " \
            f"{', '.join(f'{slew * 1e12:.2f} ps' for slew in slews)}"

    groups = pin_groups()
    assert None in groups, \
        f"{LIBRARY.name}: no unconditional timing group of {CELL} {PIN} (related_pin {PIN} " \
        f"without when)"
    misses = []
    for table, name in TABLES.items():
        largest = max(deck[f"{prefix}_{name}"] for prefix in STATES.values())
        compare(f"{CELL} {PIN} unconditional {table}", value_at_point(groups[None], table),
                largest, misses)
    assert not misses, "; ".join(misses)
