"""Our skewed-input measurement against a plain ngspice deck of one sweep point."""

import re
from pathlib import Path

import numpy as np

from ogive import mis
from ogive import waveform as wave
from ogive.cells import Transition, load_cell
from ogive.spice import Runner

from conftest import run_plain_deck

DECK = Path(__file__).parent / "cases" / "nand3_skew_independent.sp"
CELL = "sg13g2_nand3_1"
SLEW = 174e-12
LOAD = 39e-15
SKEW = 60e-12
VDD = 1.2

# falling edge sources of the deck and where each edge starts
STARTS = {"vfirst": 300e-12, "vsecond": 360e-12}

DELAY_SHARE = 0.005
DELAY_FLOOR = 0.3e-12
SKEW_ERROR = 0.1e-12

NAMES = ("a_half", "b_half", "y_half", "delay_from_a", "skew_b", "y_start", "y_end")


def source_edge(text, source):
    body = re.search(rf"^{source} .*?\)", text, re.M | re.S).group(0)
    numbers = re.findall(r"([0-9.]+)p\s+([0-9.]+)", body)
    return np.array([(float(time) * 1e-12, float(volts)) for time, volts in numbers])


def test_deck_follows_library_waveform():
    text = DECK.read_text()
    shape = wave.load()
    for source, start in STARTS.items():
        edge = source_edge(text, source)
        expected = np.array(wave.edge(shape, start, SLEW, VDD, False))
        assert edge.shape == expected.shape, "deck was written for another library waveform"
        assert np.allclose(edge[:, 0], expected[:, 0], rtol=0, atol=1e-15)
        assert np.allclose(edge[:, 1], expected[:, 1], rtol=0, atol=1e-4)
    assert STARTS["vsecond"] - STARTS["vfirst"] == SKEW


def test_second_deck_agrees(kit, corner, tmp_path):
    independent = run_plain_deck(DECK, tmp_path, kit, NAMES)
    assert independent["y_start"] < 0.01 * VDD, "second deck did not start from 111"
    assert independent["y_end"] > 0.99 * VDD, "second deck output did not settle high"

    # ours
    cell = load_cell(kit, corner.name, CELL)
    step = Transition("111", "001", tuple(cell.inputs))
    job = mis.job_for(corner, cell, step, [(SLEW, LOAD, {"A": 0.0, "B": SKEW})], wave.load(),
                      "second deck")
    runner = Runner(kit, build=tmp_path / "build", workers=1, progress=False)
    record = mis.read_runs(job, runner.run([job])[0])[0]
    ours_delay = record["spice"] - record["arrival"]["A"]
    ours_skew = record["arrival"]["B"] - record["arrival"]["A"]

    # theirs, from the crossings and from the deck's own trig and targ
    theirs_delay = independent["y_half"] - independent["a_half"]
    theirs_skew = independent["b_half"] - independent["a_half"]
    assert abs(theirs_delay - independent["delay_from_a"]) < 0.01e-12
    assert abs(theirs_skew - independent["skew_b"]) < 0.01e-12

    print(f"{CELL} {step.name} delay from A: ours {ours_delay * 1e12:.3f} ps, "
          f"second deck {theirs_delay * 1e12:.3f} ps")
    print(f"{CELL} {step.name} skew B-A: ours {ours_skew * 1e12:.3f} ps, "
          f"second deck {theirs_skew * 1e12:.3f} ps")
    misses = []
    if abs(ours_delay - theirs_delay) > max(DELAY_SHARE * theirs_delay, DELAY_FLOOR):
        misses.append(f"delay from A: ours {ours_delay * 1e12:.2f} ps, "
                      f"second deck {theirs_delay * 1e12:.2f} ps")
    if abs(ours_skew - theirs_skew) > SKEW_ERROR:
        misses.append(f"skew B-A: ours {ours_skew * 1e12:.2f} ps, "
                      f"second deck {theirs_skew * 1e12:.2f} ps")
    assert not misses, "; ".join(misses)
