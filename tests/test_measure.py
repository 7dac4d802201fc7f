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
    With A1 high it is slower above 300 ps and has the given output slew. Each state's own
    tables interpolate exactly, so only the unconditional B1 table can miss.
    """

    def __init__(self, crossing_slew=300e-12, steep=False):
        self.crossing_slew, self.steep = crossing_slew, steep

    def values(self, run, slew, load):
        side = run.side_state
        if run.pin == "B1" and side == {"A1": 0, "A2": 0}:
            return 100e-12 + 0.1 * slew + 1e3 * load, 50e-12
        if run.pin == "B1" and side == {"A1": 1, "A2": 0} and self.steep:
            # crosses at 250 ps with a bend in delay that only more slews can follow
            return 20e-12 + 0.42 * slew + 1e3 * load, self.crossing_slew
        if run.pin == "B1" and side == {"A1": 1, "A2": 0}:
            return 70e-12 + 0.2 * slew + 1e3 * load, self.crossing_slew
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


def crossing_model(kit, corner, monkeypatch, crossing_slew, steep=False):
    # no deck is run, so none is rendered
    monkeypatch.setattr(characterize, "deck_for", lambda *arguments, **options: ("", {}))
    cell = load_cell(kit, corner.name, "sg13g2_a21oi_1")
    return characterize.characterize(CrossingRunner(crossing_slew, steep), kit, corner, cell,
                                     wave.load(), log=lambda text: None)


def test_a_slew_step_past_twice_the_threshold_is_left_out_unrefined(kit, corner, monkeypatch):
    # 50 ps against 300 ps: no index can interpolate the step, so none is added for it
    model = crossing_model(kit, corner, monkeypatch, 300e-12)
    refinement = model["refinement"]
    assert model["left_out"] == ["B1"] and list(refinement["stepped"]) == ["B1"]
    assert refinement["stepped"]["B1"]["step"] > 2
    assert refinement["converged"]
    assert all(not entry["add_slews"] and not entry["add_loads"] for entry in refinement["log"])
    assert model["slews"] == first_interval(corner.slews)
    assert model["loads"] == first_interval(corner.loads)
    assert refinement["left_out_worst"]["B1-unconditional:rise_transition"]["ratio"] > 1
    assert model["capacitance"]["B1"] == pytest.approx((0.4e-14 / 0.6, 0.4e-14 / 0.6))


def test_refinement_covers_the_unconditional_table(kit, corner, monkeypatch):
    # 50 ps against 51.5 ps is a step of 1.46 times the threshold: the table is refined, and
    # the states cross at 250 ps, so slews join between the index points 174 ps and 329.4 ps
    model = crossing_model(kit, corner, monkeypatch, 51.5e-12, steep=True)
    refinement = model["refinement"]
    assert refinement["stepped"] == {} and model["left_out"] == []
    assert refinement["converged"]
    added = sorted({slew for entry in refinement["log"] for slew in entry["add_slews"]})
    assert added and all(174e-12 < slew < 329.4e-12 for slew in added)
    assert all(not entry["add_loads"] for entry in refinement["log"])
    assert "B1-unconditional:rise_transition" in refinement["split"]


def line_of_points(faster_slews, order):
    """Three points along the slew axis; state 1 is slower from the third point on."""
    known = {}
    delays = [(100.0, 90.0), (100.0, 95.0), (100.0, 105.0)]
    for (first, second), slow_slew, slew in zip(delays, faster_slews, (1.0, 2.0, 3.0)):
        values = {"cell_rise": (first, second), "rise_transition": (100.0, slow_slew)}
        known[(slew, 1.0)] = {f"{number}:{name}": pair[index]
                              for name, pair in values.items()
                              for number, index in zip((0, 1), order)}
    return known


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
@pytest.mark.parametrize("slews, expected", [
    # the smaller gap at the two points of the change, 10 / (2% of 110) or 5 / (2% of 105)
    ((110.0, 110.0, 112.0), 10.0 / 2.2),
    ((110.0, 105.0, 112.0), 5.0 / 2.1),
    # just past and just inside twice the threshold
    ((104.1, 104.1, 104.1), 4.1 / 2.082),
    ((103.9, 103.9, 103.9), 3.9 / 2.078),
    # the slews cross as well: the slower state's slew is larger on both sides, so no step
    ((110.0, 96.0, 112.0), 0.0),
])
def test_slew_step_against_worked_values(order, slews, expected):
    # the states in either order, so a pick by position shows
    known = line_of_points(slews, order)
    steps = characterize.slew_steps(known, list(order), "cell_rise", "rise_transition")
    if expected == 0:
        assert steps == []
        return
    assert steps == [(pytest.approx(expected), (2.0, 1.0), (3.0, 1.0))]


def test_slew_step_without_a_change_of_state_is_none():
    known = line_of_points((150.0, 150.0, 150.0), (0, 1))
    for point in known.values():
        point["1:cell_rise"] = 80.0
    assert characterize.slew_steps(known, [0, 1], "cell_rise", "rise_transition") == []


def test_slew_step_with_a_missing_value_fails():
    known = line_of_points((110.0, 110.0, 112.0), (0, 1))
    del known[(2.0, 1.0)]["1:rise_transition"]
    with pytest.raises(KeyError):
        characterize.slew_steps(known, [0, 1], "cell_rise", "rise_transition")


def three_states(slew):
    """Along the slew axis, A is slowest below 3, C from 3 to 5 and B above 5."""
    delays = {"0": 130.0 - 10 * slew, "1": 100.0, "2": 50.0 + 10 * slew}
    slews = {"0": 50.0, "1": 51.5, "2": 53.0}
    return {**{f"{state}:cell_rise": value for state, value in delays.items()},
            **{f"{state}:rise_transition": value for state, value in slews.items()}}


def test_bisection_finds_a_third_state_inside_the_bracket():
    # A to B is 3 ps (2.83 thresholds), but C lies between with 1.5 ps steps either side
    asked = []

    def ask(points):
        asked.extend(points)
        return {point: three_states(point[0]) for point in points}

    known = {(0.0, 1.0): three_states(0.0), (8.0, 1.0): three_states(8.0)}
    (first,) = characterize.slew_steps(known, [0, 1, 2], "cell_rise", "rise_transition")
    assert first[0] == pytest.approx(3.0 / 1.06)
    step, here, there = characterize.bisect_step(ask, known, [0, 1, 2], "cell_rise",
                                                 "rise_transition", first[1], first[2], 4)
    assert step == pytest.approx(1.5 / 1.03) and step < 2
    assert asked[0] == (4.0, 1.0) and len(asked) == 4
    # at 3 A and C tie, and the larger slew (C) is taken
    assert here[0] < 3.0 <= there[0] and there[0] - here[0] == pytest.approx(0.5)


@pytest.mark.parametrize("crossing", [5.3, 2.7])
def test_bisection_keeps_a_real_step(crossing):
    def values(slew):
        return {"0:cell_rise": 100.0, "1:cell_rise": 100.0 + 10 * (slew - crossing),
                "0:rise_transition": 50.0, "1:rise_transition": 60.0}

    known = {(0.0, 1.0): values(0.0), (8.0, 1.0): values(8.0)}
    step, here, there = characterize.bisect_step(
        lambda points: {point: values(point[0]) for point in points}, known, [0, 1],
        "cell_rise", "rise_transition", (0.0, 1.0), (8.0, 1.0), 6)
    assert step == pytest.approx(10.0 / 1.2)
    assert here[0] < crossing < there[0] and there[0] - here[0] == pytest.approx(0.125)
