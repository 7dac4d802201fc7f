"""Every transient of an arc deck holds one input edge and starts from its DC state."""

import re

from ogive import characterize
from ogive import waveform as wave
from ogive.cells import load_cell

POINTS = [(174e-12, 1e-15), (2.5074e-9, 300e-15)]


def transients(deck):
    """(input levels, tran line, measure names) of each transient, in deck order."""
    found, levels, measures = [], None, []
    for line in deck.splitlines():
        pwl = re.match(r"alter @vin\[pwl\] = \[(.*)\]", line)
        if pwl:
            values = [float(value) for value in pwl.group(1).split()]
            levels = values[1::2]
        elif line.startswith("tran "):
            found.append((levels, line, measures := []))
        elif line.startswith("meas tran "):
            measures.append(line.split()[2])
    return found


def test_one_edge_per_transient_from_its_start_level(kit, corner):
    cell = load_cell(kit, corner.name, "sg13g2_nor2_2")
    run = characterize.arc_runs(cell)[0]
    deck, expected = characterize.deck_for(kit, corner, cell, run, POINTS, wave.load())
    found = transients(deck)
    assert len(found) == 2 * len(POINTS)

    for levels, line, measures in found:
        assert "uic" not in line
        rising = levels[-1] > levels[0]
        assert levels[0] == (0.0 if rising else corner.vdd)
        assert levels[-1] == (corner.vdd if rising else 0.0)
        steps = [b - a for a, b in zip(levels, levels[1:])]
        assert all(step >= 0 for step in steps) if rising else all(step <= 0 for step in steps)
        # the output starts at its rail and settles at the other one
        start = next(name for name in measures if name.endswith("_i"))
        end = next(name for name in measures if name.endswith("_v"))
        assert {expected[start][0], expected[end][0]} == {0.0, corner.vdd}
