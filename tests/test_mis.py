"""Skew sweeps: decks, parsing, study points and the errors reported per point."""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from ogive import cells, mis
from ogive import waveform as wave
from ogive.cells import Cell, Transition, load_cell
from ogive.spice import START, SpiceError, parse_log

CASES = Path(__file__).parent / "cases"
LIBRARY = Path(__file__).parent.parent / "lib" / "typ_1p20V_25C"

NAND2 = Cell(name="nand2", ports=["Y", "A", "B", "VDD", "VSS"], inputs=["A", "B"],
             output="Y", function="!(A&B)", area=1.0)
PS = 1e-12


def nand3(kit, corner):
    return load_cell(kit, corner.name, "sg13g2_nand3_1")


def test_skews_are_symmetric_and_denser_near_zero():
    skews = mis.skew_values(21, 300.0)
    assert len(skews) == 21 and skews[0] == -300.0 and skews[-1] == 300.0 and skews[10] == 0.0
    assert np.allclose(skews, [-value for value in reversed(skews)])
    steps = np.diff(skews[10:])
    assert np.all(np.diff(steps) > 0)


def test_sweep_sizes():
    assert len(mis.sweep_offsets(["A", "B"], 1e-10)) == 21
    grid = mis.sweep_offsets(["A", "B", "C"], 1e-10)
    assert len(grid) == 81 and all(offset["A"] == 0.0 for offset in grid)
    assert len({(offset["B"], offset["C"]) for offset in grid}) == 81
    with pytest.raises(mis.StudyError):
        mis.sweep_offsets(["A", "B", "C", "D"], 1e-10)


def test_study_points_come_from_the_refined_index(corner):
    slews = sorted(set(corner.slews) | {25e-12})
    loads = sorted(set(corner.loads) | {2e-15})
    found_slews, found_loads = mis.study_points(corner, slews, loads)
    assert found_slews == [corner.slews[position] for position in mis.POSITIONS]
    assert found_loads == [corner.loads[position] for position in mis.POSITIONS]
    with pytest.raises(mis.StudyError, match="not in the refined index"):
        mis.study_points(corner, slews[1:], loads)


def test_every_run_starts_from_the_dc_state_of_v0(kit, corner):
    cell = nand3(kit, corner)
    step = Transition("111", "001", tuple(cell.inputs))
    runs = [(174e-12, 39e-15, {"A": 0.0, "B": 60e-12}),
            (174e-12, 39e-15, {"A": 0.0, "B": -60e-12})]
    deck, expected = mis.deck_for(corner, cell, step, runs, wave.load())
    control = deck[deck.index(".control"):]
    assert control.count("\ntran ") == 2 and control.count("destroy all") == 2
    for source in ("va", "vb"):
        edges = re.findall(rf"alter @{source}\[pwl\] = \[ (\S+) (\S+) ", control)
        assert edges == [("0", "1.2"), ("0", "1.2")]
    assert re.search(r"^vc c 0 1\.2$", deck, re.M)
    assert "when v(y)=0.6 rise=LAST" in deck
    assert expected["r0_i"] == (0.0, 0.012, START) and expected["r1_v"] == (1.2, 0.012)
    assert {"r0_ta", "r0_tb", "r0_a", "r0_s", "r1_a"} <= set(expected)


def test_transition_with_held_output_has_no_deck(kit, corner):
    cell = nand3(kit, corner)
    with pytest.raises(mis.StudyError, match="unchanged"):
        mis.deck_for(corner, cell, Transition("110", "001", tuple(cell.inputs)),
                     [(174e-12, 39e-15, {"A": 0.0, "B": 0.0, "C": 0.0})], wave.load())


def test_garbled_sweep_log_fails(kit, corner):
    cell = nand3(kit, corner)
    step = Transition("111", "001", tuple(cell.inputs))
    runs = [(174e-12, 39e-15, {"A": 0.0, "B": 0.0}), (174e-12, 39e-15, {"A": 0.0, "B": 60e-12})]
    _, expected = mis.deck_for(corner, cell, step, runs, wave.load())
    with pytest.raises(SpiceError, match="r1_(a|tb) missing"):
        parse_log((CASES / "sweep_garbled.out").read_text(), expected)


def job_values(kit, corner, arrival_b, output=413e-12):
    cell = nand3(kit, corner)
    step = Transition("111", "001", tuple(cell.inputs))
    job = mis.job_for(corner, cell, step, [(174e-12, 39e-15, {"A": 0.0, "B": 60e-12})],
                      wave.load(), "case")
    values = {key: 0.0 for key in job.expected}
    values.update(r0_ta=248e-12, r0_tb=arrival_b, r0_a=output, r0_s=190e-12)
    return job, values


def test_read_runs_takes_the_measured_crossings(kit, corner):
    job, values = job_values(kit, corner, 308e-12)
    record = mis.read_runs(job, values)[0]
    assert record["arrival"] == {"A": 248e-12, "B": 308e-12} and record["spice"] == 413e-12


@pytest.mark.parametrize("arrival_b, output", [(308.1e-12, 413e-12), (308e-12, math.nan)])
def test_read_runs_refuses_a_misplaced_or_missing_figure(kit, corner, arrival_b, output):
    job, values = job_values(kit, corner, arrival_b, output)
    with pytest.raises(mis.StudyError):
        mis.read_runs(job, values)


SLIDES = {("00", "11"): 55.3 * PS, ("01", "11"): 46.5 * PS, ("10", "11"): 42.7 * PS,
          ("11", "00"): 30.5 * PS, ("11", "01"): 50.5 * PS, ("11", "10"): 53.0 * PS}
ARCS = {("A", "fall"): 50.0 * PS, ("B", "fall"): 44.0 * PS,
        ("A", "rise"): 51.0 * PS, ("B", "rise"): 54.0 * PS}
EARLY = {("A", "fall"): 40.0 * PS, ("B", "fall"): 30.0 * PS,
         ("A", "rise"): 45.0 * PS, ("B", "rise"): 20.0 * PS}
ENTRIES = {key: {"delay": value, "slew_out": 20.0 * PS} for key, value in SLIDES.items()}
# 20% and 80% slew thresholds about a 50% delay threshold
SHARE = 0.5


def evaluate(transition, record):
    return mis.evaluate(NAND2, transition, record, ENTRIES, ARCS, EARLY, SHARE)


def test_errors_of_a_falling_point_by_hand():
    # deciding input B (k* = 2), so the delay from it is 80 - 35 = 45 ps
    record = {"arrival": {"A": 10 * PS, "B": 35 * PS}, "spice": 80 * PS,
              "offset": {"A": 0.0, "B": 25 * PS}}
    row = evaluate(Transition("00", "11", ("A", "B")), record)
    assert row["deciding"] == "B"
    assert row["skew"]["B"] == pytest.approx(25 * PS)
    # earliest arc: B at 35 + 30 = 65 ps against A at 10 + 40 = 50 ps
    expected = {"sta": 10.3, "naive": 10.3, "aware": -2.3, "liberty": -1.0,
                "liberty_early": -30.0}
    for rule, error in expected.items():
        assert row["error_ps"][rule] == pytest.approx(error, abs=1e-6)
        assert row["error_pct"][rule] == pytest.approx(100 * error / 45.0, abs=1e-6)


def test_errors_of_a_rising_point_by_hand():
    # deciding input A (k* = 1): the delay is measured from A at 10 ps
    record = {"arrival": {"A": 10 * PS, "B": 35 * PS}, "spice": 58 * PS,
              "offset": {"A": 0.0, "B": 25 * PS}}
    row = evaluate(Transition("11", "00", ("A", "B")), record)
    assert row["deciding"] == "A"
    assert row["error_ps"]["aware"] == pytest.approx(2.5, abs=1e-6)
    assert row["error_pct"]["aware"] == pytest.approx(100 * 2.5 / 48.0, abs=1e-6)
    assert row["error_ps"]["sta"] == pytest.approx(30.0, abs=1e-6)
    assert row["error_ps"]["liberty"] == pytest.approx(35.0 + 54.0 - 58.0, abs=1e-6)
    assert row["error_ps"]["liberty_early"] == pytest.approx(10.0 + 45.0 - 58.0, abs=1e-6)


# NAND2 falling with A at 10 ps: the output settles from A at 10 + 55.3 + 0.5 * 20 = 75.3 ps,
# since B must switch too and D(00 -> 11) is the step to k*; rising, A alone decides, so
# 10 + 50.5 + 10 = 70.5 ps
@pytest.mark.parametrize("name, second, expected", [
    ("00->11", 75.2, True), ("00->11", 75.4, False),
    ("11->00", 70.4, True), ("11->00", 70.6, False)])
def test_overlap_ends_when_the_output_settles_from_the_first_input(name, second, expected):
    v0, v1 = name.split("->")
    arrival = {"A": 10 * PS, "B": second * PS}
    assert mis.overlaps(NAND2, Transition(v0, v1, ("A", "B")), arrival, ENTRIES,
                        SHARE) is expected
    # the same with the inputs the other way round
    arrival = {"A": second * PS, "B": 10 * PS}
    first_b = {("00", "11"): 55.3, ("11", "00"): 53.0}[(v0, v1)]
    settled = 10 + first_b + 10
    assert mis.overlaps(NAND2, Transition(v0, v1, ("A", "B")), arrival, ENTRIES,
                        SHARE) is (second < settled)


def test_tied_inputs_are_one_step_and_no_pair():
    arrival = {"A": 10 * PS, "B": 10.05 * PS}
    assert not mis.overlaps(NAND2, Transition("00", "11", ("A", "B")), arrival, ENTRIES, SHARE)


NAND3 = Cell(name="nand3", ports=["Y", "A", "B", "C", "VDD", "VSS"], inputs=["A", "B", "C"],
             output="Y", function="!(A&B&C)", area=1.0)
NAND3_ENTRIES = {("000", "111"): {"delay": 100 * PS, "slew_out": 20 * PS},
                 ("100", "111"): {"delay": 80 * PS, "slew_out": 20 * PS},
                 ("110", "111"): {"delay": 60 * PS, "slew_out": 20 * PS}}


# NAND3 falling with A first: the output settles from A at 0 + 100 + 10 = 110 ps and from B
# at B + 80 + 10 ps, so the last pair can overlap where the first does not
@pytest.mark.parametrize("b, c, expected", [
    (300, 302, True), (300, 389, True), (300, 391, False), (5, 400, True), (111, 400, False)])
def test_overlap_of_any_neighbouring_pair(b, c, expected):
    arrival = {"A": 0.0, "B": b * PS, "C": c * PS}
    assert mis.overlaps(NAND3, Transition("000", "111", ("A", "B", "C")), arrival,
                        NAND3_ENTRIES, SHARE) is expected


def test_settle_share_of_the_kit_thresholds(corner):
    # the kit measures slews from 20% to 80% and delays at 50%, so half a slew either way
    header = corner.header
    assert header.threshold("slew_lower_threshold_pct_rise") == pytest.approx(0.2)
    assert header.threshold("slew_upper_threshold_pct_fall") == pytest.approx(0.8)
    for edge in ("rise", "fall"):
        assert mis.settle_share(header, edge) == pytest.approx(0.5)


def test_settle_share_of_uneven_thresholds():
    class Header:
        values = {"slew_lower_threshold_pct_rise": 0.1, "slew_upper_threshold_pct_rise": 0.9,
                  "slew_lower_threshold_pct_fall": 0.3, "slew_upper_threshold_pct_fall": 0.7,
                  "output_threshold_pct_rise": 0.5, "output_threshold_pct_fall": 0.4}

        def threshold(self, name):
            return self.values[name]

    assert mis.settle_share(Header(), "rise") == pytest.approx(0.4 / 0.8)
    assert mis.settle_share(Header(), "fall") == pytest.approx(0.1 / 0.4)


def test_output_before_its_deciding_input_takes_the_first_input():
    # B decides, but the output crossed at 30 ps: the percentage is of 30 - 10 ps
    record = {"arrival": {"A": 10 * PS, "B": 35 * PS}, "spice": 30 * PS,
              "offset": {"A": 0.0, "B": 25 * PS}}
    row = evaluate(Transition("00", "11", ("A", "B")), record)
    assert row["settled_early"] and row["deciding"] == "B"
    assert row["error_pct"]["aware"] == pytest.approx(100 * (77.7 - 30.0) / 20.0)


def test_output_before_its_first_input_fails():
    record = {"arrival": {"A": 10 * PS, "B": 35 * PS}, "spice": 9 * PS,
              "offset": {"A": 0.0, "B": 25 * PS}}
    with pytest.raises(mis.StudyError, match="first input A"):
        evaluate(Transition("00", "11", ("A", "B")), record)


@pytest.mark.parametrize("first, second", [(42.7, 46.5), (46.5, 42.7)])
def test_reach_takes_the_larger_single_input_delay(first, second):
    entries = {key: {"delay": value} for key, value in SLIDES.items()}
    entries[("01", "11")] = {"delay": first * PS}
    entries[("10", "11")] = {"delay": second * PS}
    reach = mis.reach(NAND2, Transition("00", "11", ("A", "B")), entries, 60 * PS)
    assert reach == pytest.approx(1.5 * (100.0 + 46.5) * PS)


def flat(value):
    return (np.array([10.0, 20.0]) * PS, np.array([1.0, 2.0]) * 1e-15,
            np.full((2, 2), value * PS))


@pytest.mark.parametrize("low, high", [("01", "10"), ("10", "01")])
def test_liberty_agreement_reports_the_worst_share(low, high):
    arcs = {(pin, edge, None): {"delay": flat(100.0), "slew_out": flat(80.0)}
            for pin in "AB" for edge in ("rise", "fall")}
    entries = {(start, end): {"delay": 100.0 * PS, "slew_out": 80.0 * PS}
               for start, end in SLIDES}
    entries[(low, "11")]["delay"] = 98.0 * PS
    entries[(high, "11")]["delay"] = 103.0 * PS
    share, where = mis.liberty_agreement(NAND2, {(15 * PS, 1.5e-15): entries}, arcs)
    assert share == pytest.approx(100.0 / 103.0 - 1.0)
    assert where.startswith(f"delay of {high}->11")


def test_state_arc_prefers_the_group_of_its_own_side_state():
    arcs = {("A", "fall", None): {"delay": flat(100.0)},
            ("A", "fall", "B"): {"delay": flat(90.0)}}
    step = Transition("01", "11", ("A", "B"))
    assert mis.state_arc(arcs, NAND2, step)["delay"][2][0, 0] == pytest.approx(90.0 * PS)
    del arcs[("A", "fall", "B")]
    arcs[("A", "fall", "!B")] = {"delay": flat(90.0)}
    with pytest.raises(mis.StudyError, match="when B"):
        mis.state_arc(arcs, NAND2, step)


def test_liberty_arcs_of_the_committed_library(kit, corner):
    cell = nand3(kit, corner)
    arcs = mis.liberty_arcs(LIBRARY / "sg13g2_nand3_1.lib", cell, corner.header)
    assert set(arcs) == {(pin, edge, None) for pin in "ABC" for edge in ("rise", "fall")}
    slews, loads, values = arcs[("A", "fall", None)]["delay"]
    assert slews[0] == pytest.approx(18.6e-12) and loads[0] == pytest.approx(1e-15)
    assert 10e-12 < values[0, 0] < 1e-9


def test_liberty_arcs_missing_file_or_arc_fails(kit, corner, tmp_path):
    cell = nand3(kit, corner)
    with pytest.raises(mis.StudyError, match="missing"):
        mis.liberty_arcs(tmp_path / "none.lib", cell, corner.header)
    text = (LIBRARY / "sg13g2_nand3_1.lib").read_text()
    cut = text.replace('related_pin : "C";', 'related_pin : "D";')
    assert cut != text
    (tmp_path / "cut.lib").write_text(cut)
    with pytest.raises(mis.StudyError, match="no arc of \\['C'\\]"):
        mis.liberty_arcs(tmp_path / "cut.lib", cell, corner.header)


def test_left_out_unconditional_arc_takes_the_worst_condition():
    arcs = {("A", "fall", None): {"delay": flat(100.0)},
            ("S", "fall", "!A0&A1"): {"delay": flat(90.0)},
            ("S", "fall", "A0&!A1"): {"delay": flat(120.0)}}
    assert mis.arcs_at(arcs, 15 * PS, 1.5e-15) == pytest.approx(
        {("A", "fall"): 100.0 * PS, ("S", "fall"): 120.0 * PS})
    arcs[("S", "fall", "!A0&A1")] = {"delay": flat(130.0)}
    assert mis.arcs_at(arcs, 15 * PS, 1.5e-15)[("S", "fall")] == pytest.approx(130.0 * PS)


@pytest.mark.parametrize("first, second", [(90.0, 120.0), (120.0, 90.0)])
def test_early_arcs_take_the_smallest_group(first, second):
    arcs = {("S", "fall", None): {"delay": flat(120.0)},
            ("S", "fall", "!A0&A1"): {"delay": flat(first)},
            ("S", "fall", "A0&!A1"): {"delay": flat(second)}}
    assert mis.arcs_at(arcs, 15 * PS, 1.5e-15, early=True)[("S", "fall")] == \
        pytest.approx(90.0 * PS)
    assert mis.arcs_at(arcs, 15 * PS, 1.5e-15)[("S", "fall")] == pytest.approx(120.0 * PS)


# sg13g2_mux2_1, states as A0 A1 S: X is 1 at 011, 100, 110 and 111
MUX2_TOGGLING_FROM_LOW = ["000", "001", "010", "101"]
MUX2_TOGGLING_FROM_HIGH = ["011", "100", "110", "111"]
MUX2_HELD = [
    "000->001", "000->010", "000->101", "001->000", "001->010", "001->101",
    "010->000", "010->001", "010->101", "101->000", "101->001", "101->010",
    "011->100", "011->110", "011->111", "100->011", "100->110", "100->111",
    "110->011", "110->100", "110->111", "111->011", "111->100", "111->110",
]


def test_mux2_transitions_against_a_hand_list(kit, corner):
    cell = load_cell(kit, corner.name, "sg13g2_mux2_1")
    assert cell.inputs == ["A0", "A1", "S"]
    toggling = {step.name for step in cells.transitions(cell)}
    assert toggling == {f"{low}->{high}" for low in MUX2_TOGGLING_FROM_LOW
                        for high in MUX2_TOGGLING_FROM_HIGH} | {
        f"{high}->{low}" for low in MUX2_TOGGLING_FROM_LOW for high in MUX2_TOGGLING_FROM_HIGH}
    assert sorted(step.name for step in cells.held(cell)) == sorted(MUX2_HELD)
    # S switching with A0 equal to A1 is the static hazard the study measures
    hazards = [step.name for step in cells.held(cell) if step.switching == ["S"]]
    assert sorted(hazards) == ["000->001", "001->000", "110->111", "111->110"]


def test_held_deck_and_glitch(kit, corner):
    cell = load_cell(kit, corner.name, "sg13g2_mux2_1")
    step = Transition("110", "111", tuple(cell.inputs))
    deck, expected = mis.deck_for(corner, cell, step, [(18.6e-12, 1e-15, {"S": 0.0})],
                                  wave.load(), held=True)
    assert "max v(x)" in deck and "min v(x)" in deck and "_a " not in deck
    assert expected["r0_i"] == (1.2, 0.012, START) and expected["r0_v"] == (1.2, 0.012)
    values = {"r0_x": 1.21, "r0_n": 1.05}
    assert mis.glitch(step, cell, 1.2, values) == pytest.approx(0.15)
    with pytest.raises(mis.StudyError):
        mis.deck_for(corner, cell, step, [(18.6e-12, 1e-15, {"S": 0.0})], wave.load())


@pytest.mark.parametrize("values", [{"r0_x": 1.0, "r0_n": 1.1}, {"r0_x": math.nan, "r0_n": 1.1}])
def test_glitch_refuses_garbled_extremes(kit, corner, values):
    cell = load_cell(kit, corner.name, "sg13g2_mux2_1")
    with pytest.raises(mis.StudyError):
        mis.glitch(Transition("110", "111", tuple(cell.inputs)), cell, 1.2, values)


def test_garbled_held_log_fails(kit, corner):
    cell = load_cell(kit, corner.name, "sg13g2_mux2_1")
    step = Transition("110", "111", tuple(cell.inputs))
    _, expected = mis.deck_for(corner, cell, step, [(18.6e-12, 1e-15, {"S": 0.0})],
                               wave.load(), held=True)
    with pytest.raises(SpiceError, match="r0_x"):
        parse_log((CASES / "held_garbled.out").read_text(), expected)


@pytest.mark.parametrize("cell_name, name, expected", [
    ("sg13g2_nand3_1", "000->111", False),
    ("sg13g2_nand3_1", "111->001", False),
    ("sg13g2_a21oi_1", "010->101", True),
    # mux2 111->000: A1 first drops X, S next brings A0 back, A0 last drops it again
    ("sg13g2_mux2_1", "111->000", True),
    ("sg13g2_mux2_1", "000->011", False),
])
def test_hazard_of_a_transition(kit, corner, cell_name, name, expected):
    cell = load_cell(kit, corner.name, cell_name)
    v0, v1 = name.split("->")
    assert mis.hazard(cell, Transition(v0, v1, tuple(cell.inputs))) is expected
