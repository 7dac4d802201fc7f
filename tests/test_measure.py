import math

import pytest

from ogive import characterize
from ogive import waveform as wave
from ogive.cells import load_cell
from ogive.characterize import ArcRun, pin_capacitance
from ogive.grid import first_interval

B_HIGH = ArcRun("B", (("A", 1),), "negative_unate")
B_LOW = ArcRun("B", (("A", 0),), "negative_unate")
A_ONLY = ArcRun("A", (("B", 1),), "negative_unate")


@pytest.mark.parametrize("order", [(B_HIGH, B_LOW), (B_LOW, B_HIGH)])
def test_pin_capacitance_takes_the_largest_state(order):
    # rise is larger with A high, fall with A low
    values = {B_HIGH: (2.0e-15, 1.5e-15), B_LOW: (1.8e-15, 1.7e-15), A_ONLY: (1.0e-15, 0.9e-15)}
    found = pin_capacitance({run: values[run] for run in (*order, A_ONLY)})
    assert found == {"B": (2.0e-15, 1.7e-15), "A": (1.0e-15, 0.9e-15)}


class FakeRunner:
    """Returns the same measurements for every deck, with one value replaced."""

    def __init__(self, key=None, value=None):
        self.key, self.value = key, value

    def run(self, jobs, label=""):
        results = []
        for job in jobs:
            values = {}
            for name in job.expected:
                # nor2 is negative unate: the output falls while the input charges the pin
                values[name] = -1e-14 if name.endswith("f_q") else 1e-10
            if self.key in values:
                values[self.key] = self.value
            results.append(values)
        return results


def measure(kit, corner, runner):
    cell = load_cell(kit, corner.name, "sg13g2_nor2_2")
    runs = characterize.arc_runs(cell)[:1]
    point = (174e-12, 1e-15)
    return characterize.measure(runner, kit, corner, cell, runs, [point],
                                wave.load())[runs[0]][point]


def test_measure_reads_values(kit, corner):
    record = measure(kit, corner, FakeRunner())
    assert record["cell_rise"] == 1e-10
    assert record["rise_capacitance"] == pytest.approx(1e-14 / corner.vdd)
    assert record["fall_capacitance"] == pytest.approx(1e-10 / corner.vdd)


# the library edge at a 174 ps slew reaches 50% 0.8248 slews after its start: 143.5 ps
EARLIEST = -0.8248 * 174e-12


@pytest.mark.parametrize("key, value", [
    ("p0r_d", math.nan), ("p0f_s", math.inf), ("p0f_s", 0.0), ("p0r_s", -1e-15),
    # an output that moves before the input edge starts
    ("p0r_d", EARLIEST * 1.001), ("p0f_d", -1e-9),
    # a charge of the wrong sign is a negative capacitance
    ("p0f_q", 1e-14), ("p0r_q", -1e-14), ("p0r_q", 0.0),
])
def test_measure_refuses_non_finite_and_non_positive(kit, corner, key, value):
    with pytest.raises(ValueError, match="point"):
        measure(kit, corner, FakeRunner(key, value))


@pytest.mark.parametrize("key, value", [
    ("p0r_d", 0.0), ("p0f_d", -20e-12), ("p0r_d", EARLIEST * 0.999),
])
def test_measure_keeps_zero_and_negative_delays(kit, corner, key, value):
    record = measure(kit, corner, FakeRunner(key, value))
    assert record["cell_rise" if key == "p0r_d" else "cell_fall"] == value


def test_measure_takes_the_least_positive_value(kit, corner):
    record = measure(kit, corner, FakeRunner("p0r_d", 5e-324))
    assert record["cell_rise"] == 5e-324


class CrossingRunner:
    """Linear tables for every arc of a21oi_1, where two B1 side states cross in delay.

    With A1 and A2 low, B1 is slower below a slew of 300 ps and has a 50 ps output slew.
    With A1 high it is slower above 300 ps and has a 300 ps output slew. Each state's own
    tables interpolate exactly, so only the unconditional B1 table can miss.
    """

    def values(self, run, slew, load):
        side = run.side_state
        if run.pin == "B1" and side == {"A1": 0, "A2": 0}:
            return 100e-12 + 0.1 * slew + 1e3 * load, 50e-12
        if run.pin == "B1" and side == {"A1": 1, "A2": 0}:
            return 70e-12 + 0.2 * slew + 1e3 * load, 300e-12
        return 50e-12 + 0.1 * slew + 1e3 * load, 80e-12

    def run(self, jobs, label=""):
        results = []
        for job in jobs:
            values = {}
            for number, (slew, load) in enumerate(job.tags["points"]):
                delay, transition = self.values(job.tags["run"], slew, load)
                for edge in "rf":
                    values[f"p{number}{edge}_d"] = delay
                    values[f"p{number}{edge}_s"] = transition
                    # a21oi is negative unate: the output falls while the input charges the pin
                    values[f"p{number}{edge}_q"] = -1e-14 if edge == "f" else 1e-14
                    values[f"p{number}{edge}_h"] = -0.4e-14 if edge == "f" else 0.4e-14
            results.append(values)
        return results


def test_refinement_covers_the_unconditional_table(kit, corner, monkeypatch):
    # no deck is run, so none is rendered
    monkeypatch.setattr(characterize, "deck_for", lambda *arguments, **options: ("", {}))
    cell = load_cell(kit, corner.name, "sg13g2_a21oi_1")
    model = characterize.characterize(CrossingRunner(), kit, corner, cell, wave.load(),
                                      log=lambda text: None)
    refinement = model["refinement"]
    # the states cross at 300 ps: refining the unconditional table adds slews between the
    # index points 174 ps and 329.4 ps, and only loads of the first index
    added = sorted({slew for entry in refinement["log"] for slew in entry["add_slews"]})
    assert added and all(174e-12 < slew < 329.4e-12 for slew in added)
    assert all(not entry["add_loads"] for entry in refinement["log"])
    # the crossing table never converges, so its arc is left out and the index goes back to
    # the one that the states' own tables need
    assert model["left_out"] == ["B1"] and refinement["converged"]
    assert model["slews"] == first_interval(corner.slews)
    assert model["loads"] == first_interval(corner.loads)
    assert refinement["left_out_worst"]["B1-unconditional:rise_transition"]["ratio"] > 1
    assert model["capacitance"]["B1"] == pytest.approx((0.4e-14 / 0.6, 0.4e-14 / 0.6))
