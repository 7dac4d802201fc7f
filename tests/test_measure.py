import math

import pytest

from ogive import characterize, grid, liberty
from ogive import waveform as wave
from ogive.cells import load_cell
from ogive.characterize import TIMES, ArcRun, pin_capacitance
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

    With A1 and A2 low, B1 is slower below a slew of 250 ps. With A1 high it is slower above,
    and its output slew is twice the other state's everywhere. Each state's own tables
    interpolate exactly, so only the unconditional B1 delay, with its bend where the states
    cross, needs more points.
    """

    def values(self, run, slew, load):
        side = run.side_state
        low_slew = 50e-12 + 0.1 * slew
        if run.pin == "B1" and side == {"A1": 0, "A2": 0}:
            return 100e-12 + 0.1 * slew + 1e3 * load, low_slew
        if run.pin == "B1" and side == {"A1": 1, "A2": 0}:
            return 20e-12 + 0.42 * slew + 1e3 * load, 2 * low_slew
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


class DiagonalRunner(CrossingRunner):
    """B1's states cross along a diagonal of the slew and load plane, one steep in slew and
    the other in load, a bend that 24 points per axis cannot follow to 2%."""

    def values(self, run, slew, load):
        side = run.side_state
        if run.pin == "B1" and side == {"A1": 0, "A2": 0}:
            return 100e-12 + 0.4 * slew, 50e-12
        if run.pin == "B1" and side == {"A1": 1, "A2": 0}:
            return 100e-12 + 3.3e3 * load, 60e-12
        return 50e-12 + 0.1 * slew + 1e3 * load, 80e-12


def characterized(kit, corner, monkeypatch, runner):
    # no deck is run, so none is rendered
    monkeypatch.setattr(characterize, "deck_for", lambda *arguments, **options: ("", {}))
    cell = load_cell(kit, corner.name, "sg13g2_a21oi_1")
    return characterize.characterize(runner, kit, corner, cell, wave.load(),
                                     log=lambda text: None)


def test_unconditional_table_refines_where_the_slowest_state_changes(kit, corner, monkeypatch):
    model = characterized(kit, corner, monkeypatch, CrossingRunner())
    refinement = model["refinement"]
    assert model["left_out"] == [] and refinement["converged"]
    for name in TIMES:
        assert refinement["worst"][f"B1-unconditional:{name}"]["ratio"] <= 1

    # the bend at 250 ps asks for slews between the index points 174 ps and 329.4 ps only
    added = sorted({slew for entry in refinement["log"] for slew in entry["add_slews"]})
    assert added and all(174e-12 < slew < 329.4e-12 for slew in added)
    assert all(not entry["add_loads"] for entry in refinement["log"])

    # on the index reached, delay and slew taken together from the slower state would step
    # from one state's slew to twice it across the bend
    runner, load = CrossingRunner(), model["loads"][0]
    below = max(slew for slew in model["slews"] if slew < 250e-12)
    above = min(slew for slew in model["slews"] if slew > 250e-12)
    old = []
    for slew in (below, above):
        pairs = [runner.values(ArcRun("B1", side, "negative_unate"), slew, load)
                 for side in ((("A1", 0), ("A2", 0)), (("A1", 1), ("A2", 0)))]
        old.append(max(pairs)[1])
    assert grid.miss(old[1], old[0]) > 2

    # the written slew is the state whose slew is twice the other's, at every point
    states = [run for run in model["runs"] if run["pin"] == "B1"]
    (larger,) = [run for run in states if dict(run["side"]) == {"A1": 1, "A2": 0}]
    merged = liberty.unconditional([run["tables"] for run in states])
    assert merged["rise_transition"].tolist() == larger["tables"]["rise_transition"]


def test_unconditional_table_that_still_misses_is_left_out(kit, corner, monkeypatch):
    model = characterized(kit, corner, monkeypatch, DiagonalRunner())
    refinement = model["refinement"]
    assert model["left_out"] == ["B1"]
    assert refinement["left_out_worst"]["B1-unconditional:cell_rise"]["ratio"] > 1
    assert not any(name.startswith("B1-unconditional") for name in refinement["worst"])

    # the written tables are refined again from the first index without it
    assert refinement["converged"]
    assert model["slews"] == first_interval(corner.slews)
    assert model["loads"] == first_interval(corner.loads)
    assert sum(run["pin"] == "B1" for run in model["runs"]) == 3


class LinearRunner:
    """The same linear tables for every arc, with charges signed by each arc's sense."""

    def run(self, jobs, label=""):
        results = []
        for job in jobs:
            positive = job.tags["run"].sense == "positive_unate"
            values = {}
            for number, (slew, load) in enumerate(job.tags["points"]):
                for edge in "rf":
                    values[f"p{number}{edge}_d"] = 50e-12 + 0.1 * slew + 1e3 * load
                    values[f"p{number}{edge}_s"] = 80e-12
                    # the pin charges on the input's rising edge, whichever way the output goes
                    charging = (edge == "r") == positive
                    values[f"p{number}{edge}_q"] = -1e-14 if charging else 1e-14
                    values[f"p{number}{edge}_h"] = -0.4e-14 if charging else 0.4e-14
            results.append(values)
        return results


def test_leaving_out_one_arc_repeats_until_every_written_table_passes(kit, corner, monkeypatch):
    # the first pass misses on S; the pass without S misses on A0, which the first pass met
    misses = [["S-unconditional:fall_transition"], ["A0-unconditional:cell_rise"], []]
    asked, real = [], grid.refine

    def scripted(ask, slews, loads, quantities, **options):
        asked.append(list(quantities))
        result = real(ask, slews, loads, quantities, max_rounds=0, known=options.get("known"))
        for name in misses[len(asked) - 1]:
            result.worst[name] = (3.0, (slews[0], loads[0]), 100e-12, 106e-12)
        return result

    monkeypatch.setattr(grid, "refine", scripted)
    monkeypatch.setattr(characterize, "deck_for", lambda *arguments, **options: ("", {}))
    cell = load_cell(kit, corner.name, "sg13g2_mux2_1")
    model = characterize.characterize(LinearRunner(), kit, corner, cell, wave.load(),
                                      log=lambda text: None)

    assert len(asked) == 3
    assert not any(name.startswith(("S-", "A0-")) for name in asked[2])
    assert any(name.startswith("A1-") for name in asked[2])
    assert model["left_out"] == ["A0", "S"]
    assert sorted(model["refinement"]["left_out_worst"]) == [
        "A0-unconditional:cell_rise", "S-unconditional:fall_transition"]
    assert model["refinement"]["converged"]
