"""Our arc measurement against plain ngspice decks written apart from our templates."""

import re
from pathlib import Path

import numpy as np
import pytest

from ogive import characterize
from ogive import waveform as wave
from ogive.cells import load_cell
from ogive.spice import Runner

from conftest import run_plain_deck

CASES = Path(__file__).parent / "cases"
SLEW = 174e-12
EDGE_START = 200e-12
VDD = 1.2

# deck, cell, pin, side state, load, and the allowed error of delay and slew
DECKS = {
    "nand3": ("nand3_independent.sp", "sg13g2_nand3_1", "A", {"B": 1, "C": 1}, 39e-15,
              0.005, 0.5e-12),
    # the stack node case: a falling A edge measured after a rising one read 5.9% fast here
    "nor2": ("nor2_independent.sp", "sg13g2_nor2_2", "A", {"B": 0}, 1e-15, 0.01, 0.0),
}

NAMES = {"cell_fall": "fall_delay", "fall_transition": "fall_slew",
         "cell_rise": "rise_delay", "rise_transition": "rise_slew"}

# pin capacitance is the charge over the swing divided by VDD; a source that charges the
# pin carries negative current in ngspice's convention
CHARGES = {"rise_capacitance": ("charge_up", -1.0), "fall_capacitance": ("charge_down", 1.0)}
# the Liberty figure: charge up to the input's 50% crossing over half the swing
HALF_CHARGES = {"rise": ("half_up", -1.0), "fall": ("half_down", 1.0)}
CAPACITANCE_SHARE = 0.02


def source_edge(text, source):
    body = re.search(rf"^{source} .*?\)", text, re.M | re.S).group(0)
    numbers = re.findall(r"([0-9.]+)p\s+([0-9.]+)", body)
    return np.array([(float(time) * 1e-12, float(volts)) for time, volts in numbers])


@pytest.mark.parametrize("case", DECKS)
def test_deck_follows_library_waveform(case):
    text = (CASES / DECKS[case][0]).read_text()
    shape = wave.load()
    for source, rising in (("vup", True), ("vdown", False)):
        edge = source_edge(text, source)
        expected = np.array(wave.edge(shape, EDGE_START, SLEW, VDD, rising))
        assert edge.shape == expected.shape, "deck was written for another library waveform"
        assert np.allclose(edge[:, 0], expected[:, 0], rtol=0, atol=1e-15)
        assert np.allclose(edge[:, 1], expected[:, 1], rtol=0, atol=1e-4)


def measured(kit, corner, folder, cell_name, pin, side, load):
    cell = load_cell(kit, corner.name, cell_name)
    run = next(run for run in characterize.arc_runs(cell)
               if run.pin == pin and run.side_state == side)
    runner = Runner(kit, build=folder, workers=1, progress=False)
    return characterize.measure(runner, kit, corner, cell, [run], [(SLEW, load)],
                                wave.load())[run][(SLEW, load)]


@pytest.mark.parametrize("case", DECKS)
def test_second_deck_agrees(case, kit, corner, tmp_path):
    deck, cell_name, pin, side, load, share, floor = DECKS[case]
    independent = run_plain_deck(CASES / deck, tmp_path, kit,
                                 tuple(NAMES.values()) + tuple(name for name, _ in
                                                               CHARGES.values()))
    ours = measured(kit, corner, tmp_path / "build", cell_name, pin, side, load)

    misses = []
    for name, theirs_name in NAMES.items():
        theirs = independent[theirs_name]
        print(f"{cell_name} {name}: ours {ours[name] * 1e12:.3f} ps, "
              f"second deck {theirs * 1e12:.3f} ps")
        if abs(ours[name] - theirs) > max(share * theirs, floor):
            misses.append(f"{name}: ours {ours[name] * 1e12:.2f} ps, "
                          f"second deck {theirs * 1e12:.2f} ps")
    for name, (charge, sign) in CHARGES.items():
        theirs = sign * independent[charge] / VDD
        print(f"{cell_name} {name}: ours {ours[name] * 1e15:.4f} fF, "
              f"second deck {theirs * 1e15:.4f} fF")
        if abs(ours[name] - theirs) > CAPACITANCE_SHARE * theirs:
            misses.append(f"{name}: ours {ours[name] * 1e15:.3f} fF, "
                          f"second deck {theirs * 1e15:.3f} fF")
    assert not misses, "; ".join(misses)


@pytest.mark.parametrize("case", DECKS)
def test_half_swing_capacitance_against_second_deck(case, kit, corner, tmp_path):
    deck, cell_name, pin, side, load, _, _ = DECKS[case]
    independent = run_plain_deck(CASES / deck, tmp_path, kit,
                                 tuple(name for name, _ in HALF_CHARGES.values()))
    cell = load_cell(kit, corner.name, cell_name)
    run = next(run for run in characterize.arc_runs(cell)
               if run.pin == pin and run.side_state == side)
    runner = Runner(kit, build=tmp_path / "build", workers=1, progress=False)
    ours = characterize.half_swing_capacitance(runner, kit, corner, cell, [run], (SLEW, load),
                                               wave.load())[run]

    misses = []
    for number, (edge, (charge, sign)) in enumerate(HALF_CHARGES.items()):
        theirs = sign * independent[charge] / (VDD / 2)
        print(f"{cell_name} {pin} {edge} capacitance to 50%: ours {ours[number] * 1e15:.4f} fF, "
              f"second deck {theirs * 1e15:.4f} fF")
        if abs(ours[number] - theirs) > CAPACITANCE_SHARE * theirs:
            misses.append(f"{edge}: ours {ours[number] * 1e15:.3f} fF, "
                          f"second deck {theirs * 1e15:.3f} fF")
    assert not misses, "; ".join(misses)
