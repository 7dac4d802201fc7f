"""Propagation rules on hand-worked tables."""

import pytest

from ogive import cells, rules
from ogive.cells import Cell, Transition

TOLERANCE = 0.05


def gate(name, function, inputs):
    return Cell(name=name, ports=inputs + ["Y", "VDD", "VSS"], inputs=inputs, output="Y",
                function=function, area=1.0)


NAND2 = gate("nand2", "!(A&B)", ["A", "B"])
NOR2 = gate("nor2", "!(A|B)", ["A", "B"])
NAND3 = gate("nand3", "!(A&B&C)", ["A", "B", "C"])
XOR3 = gate("xor3", "A^B^C", ["A", "B", "C"])


def table(entries):
    return {tuple(name.split("->")): delay for name, delay in entries.items()}


def transition(cell, name):
    v0, v1 = name.split("->")
    return Transition(v0, v1, tuple(cell.inputs))


# On the Improvement of Statistical Timing Analysis, slides 12 to 15 (states written ab)
SLIDES = table({"00->11": 55.3, "01->11": 46.5, "10->11": 42.7,
                "11->00": 30.5, "11->01": 50.5, "11->10": 53.0})
SLIDE_ARRIVALS = {"A": 10.0, "B": 35.0}


def test_slides_nand2_falling():
    falling = transition(NAND2, "00->11")
    assert rules.sta(NAND2, SLIDES, falling, SLIDE_ARRIVALS) == pytest.approx(90.3, abs=TOLERANCE)
    assert rules.naive(NAND2, SLIDES, falling, SLIDE_ARRIVALS) == pytest.approx(90.3,
                                                                                abs=TOLERANCE)
    assert rules.aware(NAND2, SLIDES, falling, SLIDE_ARRIVALS) == pytest.approx(77.7,
                                                                                abs=TOLERANCE)


def test_slides_nand2_rising():
    rising = transition(NAND2, "11->00")
    assert rules.sta(NAND2, SLIDES, rising, SLIDE_ARRIVALS) == pytest.approx(88.0, abs=TOLERANCE)
    got = rules.aware(NAND2, SLIDES, rising, SLIDE_ARRIVALS)
    assert abs(got - 60.5) <= TOLERANCE, \
        f"test_slides_nand2_rising: transition-aware {got:.1f} ps against 60.5 ps"


NOR2_TABLE = table({"11->00": 70.0, "10->00": 52.0, "01->00": 48.0,
                    "00->11": 25.0, "00->10": 32.0, "00->01": 36.0})


@pytest.mark.parametrize("name, arrivals, sta, naive, aware", [
    # rising output: both inputs must fall, so the later term decides
    ("11->00", {"A": 30.0, "B": 5.0}, 100.0, 100.0, 82.0),
    ("11->00", {"A": 5.0, "B": 30.0}, 100.0, 100.0, 78.0),
    # falling output: the first rising input decides, the second can only help
    ("00->11", {"A": 10.0, "B": 18.0}, 54.0, 43.0, 42.0),
    ("00->11", {"A": 18.0, "B": 10.0}, 50.0, 43.0, 43.0),
])
def test_nor2_both_orders(name, arrivals, sta, naive, aware):
    step = transition(NOR2, name)
    assert rules.sta(NOR2, NOR2_TABLE, step, arrivals) == pytest.approx(sta, abs=TOLERANCE)
    assert rules.naive(NOR2, NOR2_TABLE, step, arrivals) == pytest.approx(naive, abs=TOLERANCE)
    assert rules.aware(NOR2, NOR2_TABLE, step, arrivals) == pytest.approx(aware, abs=TOLERANCE)


NAND3_TABLE = table({
    "000->111": 60.0, "001->111": 50.0, "010->111": 52.0, "100->111": 54.0,
    "011->111": 40.0, "101->111": 42.0, "110->111": 44.0,
    "111->000": 20.0, "111->011": 35.0, "111->101": 33.0, "111->110": 31.0,
    "111->001": 26.0, "111->010": 27.0, "111->100": 25.0,
})


# STA rising takes the worst rising transition of each pin: A 35, B 33, C 31
@pytest.mark.parametrize("name, arrivals, sta, aware", [
    # falling: MAX(0 + 60, 10 + D(100->111), 30 + D(110->111)) and the reverse order
    ("000->111", {"A": 0.0, "B": 10.0, "C": 30.0}, 90.0, 74.0),
    ("000->111", {"A": 30.0, "B": 10.0, "C": 0.0}, 90.0, 70.0),
    # rising: MIN(A_late, A_early) with A_late deciding
    ("111->000", {"A": 0.0, "B": 12.0, "C": 30.0}, 61.0, 35.0),
    ("111->000", {"A": 30.0, "B": 12.0, "C": 0.0}, 65.0, 31.0),
    # rising with the early term deciding: 5 + D(111->001) or 5 + D(111->100)
    ("111->000", {"A": 0.0, "B": 5.0, "C": 30.0}, 61.0, 31.0),
    ("111->000", {"A": 30.0, "B": 5.0, "C": 0.0}, 65.0, 30.0),
])
def test_nand3_three_switching_both_orders(name, arrivals, sta, aware):
    step = transition(NAND3, name)
    assert rules.aware(NAND3, NAND3_TABLE, step, arrivals) == pytest.approx(aware, abs=TOLERANCE)
    assert rules.sta(NAND3, NAND3_TABLE, step, arrivals) == pytest.approx(sta, abs=TOLERANCE)
    assert rules.naive(NAND3, NAND3_TABLE, step, arrivals) == pytest.approx(
        30.0 + NAND3_TABLE[(step.v0, step.v1)], abs=TOLERANCE)


def test_candidate_with_unchanged_output_is_skipped():
    # A, B, C in order: 000 (0), 100 (1), 110 (0), 111 (1), so k* = 3 and the candidate from
    # 100 would start at the final output; its entry would decide if it were counted
    step = transition(XOR3, "000->111")
    entries = table({"000->111": 40.0, "100->111": 500.0, "110->111": 20.0})
    arrivals = {"A": 0.0, "B": 10.0, "C": 30.0}
    assert rules.aware(XOR3, entries, step, arrivals) == pytest.approx(50.0, abs=TOLERANCE)


def test_missing_table_entry_fails():
    entries = dict(SLIDES)
    del entries[("10", "11")]
    falling = transition(NAND2, "00->11")
    with pytest.raises(rules.RuleError, match="10->11"):
        rules.aware(NAND2, entries, falling, SLIDE_ARRIVALS)
    with pytest.raises(rules.RuleError, match="10->11"):
        rules.sta(NAND2, entries, falling, SLIDE_ARRIVALS)


def test_missing_arrival_fails():
    with pytest.raises(rules.RuleError, match="no arrival"):
        rules.aware(NAND2, SLIDES, transition(NAND2, "00->11"), {"A": 10.0})


def test_transition_with_unchanged_output_fails():
    with pytest.raises(rules.RuleError, match="unchanged"):
        rules.naive(NAND3, NAND3_TABLE, transition(NAND3, "110->001"), {"A": 0, "B": 0, "C": 0})


@pytest.mark.parametrize("arrivals, expected", [
    ({"A": 10.0, "B": 35.0}, 35.0 + 80.0),
    ({"A": 35.0, "B": 10.0}, 35.0 + 70.0),
])
def test_liberty_sta_takes_latest_arc(arrivals, expected):
    arcs = {("A", "fall"): 70.0, ("B", "fall"): 80.0}
    falling = transition(NAND2, "00->11")
    assert rules.liberty(NAND2, arcs, falling, arrivals) == pytest.approx(expected)


@pytest.mark.parametrize("arrivals, expected", [
    ({"A": 10.0, "B": 35.0}, 10.0 + 70.0),
    ({"A": 35.0, "B": 10.0}, 10.0 + 80.0),
])
def test_liberty_sta_early_takes_earliest_arc(arrivals, expected):
    arcs = {("A", "fall"): 70.0, ("B", "fall"): 80.0}
    falling = transition(NAND2, "00->11")
    assert rules.liberty(NAND2, arcs, falling, arrivals, early=True) == pytest.approx(expected)


def test_predict_adds_the_early_arrival_only_with_early_arcs():
    falling = transition(NAND2, "00->11")
    late = {("A", "fall"): 70.0, ("B", "fall"): 80.0}
    early = {("A", "fall"): 60.0, ("B", "fall"): 20.0}
    assert "liberty_early" not in rules.predict(NAND2, SLIDES, late, falling, SLIDE_ARRIVALS)
    found = rules.predict(NAND2, SLIDES, late, falling, SLIDE_ARRIVALS, early)
    assert found["liberty_early"] == pytest.approx(35.0 + 20.0)
    assert found["liberty"] == pytest.approx(35.0 + 80.0)


def test_liberty_sta_missing_arc_fails():
    with pytest.raises(rules.RuleError, match="no Liberty arc B"):
        rules.liberty(NAND2, {("A", "fall"): 70.0}, transition(NAND2, "00->11"),
                      SLIDE_ARRIVALS)


def test_transitions_of_nand3_and_nor2():
    nand3 = cells.transitions(NAND3)
    assert len(nand3) == 14
    assert sum(len(step.switching) >= 2 for step in nand3) == 8
    assert {step.name for step in nand3 if cells.edge(NAND3, step.v0, step.v1) == "fall"} == {
        f"{v0}->111" for v0 in ("000", "001", "010", "011", "100", "101", "110")}
    nor2 = cells.transitions(NOR2)
    assert sorted(step.name for step in nor2) == [
        "00->01", "00->10", "00->11", "01->00", "10->00", "11->00"]


def test_prefixes_and_deciding_input_on_a_nand3_hazard():
    # 110 -> 001 ends where it started, but C rising first passes through 111
    step = transition(NAND3, "110->001")
    assert step not in cells.transitions(NAND3)
    states = cells.prefixes(NAND3, step, ["C", "A", "B"])
    assert states == ["110", "111", "011", "001"]
    assert [cells.output(NAND3, state) for state in states] == [1, 0, 1, 1]
    assert cells.deciding(NAND3, states) == 2
    assert cells.deciding(NAND3, cells.prefixes(NAND3, step, ["A", "B", "C"])) == 0


def test_prefixes_refuse_a_wrong_order():
    with pytest.raises(cells.FunctionError):
        cells.prefixes(NAND3, transition(NAND3, "000->111"), ["A", "B"])


A21OI = gate("a21oi", "!((A1&A2)|B1)", ["A1", "A2", "B1"])


def test_early_term_counts_the_inputs_before_k():
    # the second review's case: B1, A1, A2 falling together, sorted in that order, so k* = 2
    # and the early candidate A2 would otherwise take D(110->000) = 101.5 ps from s_1
    entries = table({"111->010": 130.0, "110->010": 125.0, "110->000": 101.5,
                     "111->000": 113.0})
    step = transition(A21OI, "111->000")
    arrivals = {"A1": 0.0, "A2": 0.0, "B1": 0.0}
    got = rules.aware(A21OI, entries, step, arrivals, order=["B1", "A1", "A2"])
    assert got == pytest.approx(113.0, abs=TOLERANCE)


# arrivals in seconds from here on, since the tie band is
NS, PS = 1e-9, 1e-12
SECONDS = {key: value * PS for key, value in SLIDES.items()}


@pytest.mark.parametrize("apart, groups", [
    (0.099, [["A", "B"]]), (0.101, [["A"], ["B"]])])
def test_tie_band_edge(apart, groups):
    falling = transition(NAND2, "00->11")
    arrivals = {"A": NS, "B": NS + apart * PS}
    assert rules.arrival_groups(falling, arrivals) == groups


@pytest.mark.parametrize("order", [["A", "B"], ["B", "A"]])
def test_tied_inputs_take_the_whole_step(order):
    # inside the band D(00 -> 11) stands whatever the order; just outside, B decides
    falling = transition(NAND2, "00->11")
    tied = {"A": NS, "B": NS + 0.05 * PS} if order[0] == "A" else {"A": NS + 0.05 * PS, "B": NS}
    got = rules.aware(NAND2, SECONDS, falling, tied, order=order)
    assert got == pytest.approx(max(tied.values()) + 55.3 * PS, rel=1e-12)
    apart = {"A": NS, "B": NS + 0.2 * PS}
    got = rules.aware(NAND2, SECONDS, falling, apart)
    assert got == pytest.approx(max(NS + 55.3 * PS, NS + 0.2 * PS + 46.5 * PS), rel=1e-12)


def test_three_inputs_group_the_tied_pair():
    # B and C tied 20 ps after A, and the output falls only once all three have risen, so
    # k* is the tied step 100 -> 111
    falling = transition(NAND3, "000->111")
    delays = {("000", "111"): 60.0 * PS, ("100", "111"): 40.0 * PS, ("011", "111"): 35.0 * PS}
    arrivals = {"A": NS, "B": NS + 20 * PS, "C": NS + 20 * PS}
    got = rules.aware(NAND3, delays, falling, arrivals, order=["A", "C", "B"])
    assert got == pytest.approx(max(NS + 60.0 * PS, NS + 20 * PS + 40.0 * PS), rel=1e-12)
    assert rules.deciding_group(NAND3, falling, arrivals) == (["B", "C"], NS + 20 * PS)


def test_group_order_must_follow_the_arrivals():
    falling = transition(NAND2, "00->11")
    arrivals = {"A": NS, "B": NS + 20 * PS}
    with pytest.raises(rules.RuleError, match="not by arrival"):
        rules.arrival_groups(falling, arrivals, ["B", "A"])
    with pytest.raises(rules.RuleError, match="not the switching set"):
        rules.arrival_groups(falling, arrivals, ["A"])
