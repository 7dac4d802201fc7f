"""gcd's bounding cases: load levels, the chain of one path and its loads, and its decks."""

import re
from pathlib import Path

import pytest

from ogive import bounding, design_deck
from ogive import waveform as wave
from ogive.bounding import BoundingError
from ogive.cells import load_cell
from ogive.gatelevel import Logic, read_mapped
from ogive.truepaths import Row, StaPath

CASES = Path(__file__).parent / "cases" / "bounding"
FANOUT = CASES / "fanout.v"
COMBINED = Path(__file__).parent.parent / "lib" / "combined" / "typ_1p20V_25C.lib"
STAGES = [("i1", "A", "a"), ("i2", "A", "b"), ("i3", "A", "c")]
PS = 1e-12


@pytest.fixture(scope="module")
def fanout(kit, corner):
    design = read_mapped(FANOUT.read_text(), str(FANOUT))
    cells = {name: load_cell(kit, corner.name, name)
             for name in sorted({gate.cell for gate in design.gates})}
    return design, cells, Logic(design, cells)


def gate(fanout, name):
    return next(gate for gate in fanout[2].gates if gate.name == name)


# levels of a load gate's other pins

@pytest.mark.parametrize("name, pins, mode, levels", [
    ("i4", ["A"], "switching", {"B": 1, "C": 1}),
    ("i4", ["A"], "held", {"B": 0, "C": 0}),
    ("i5", ["A2"], "switching", {"A1": 1, "B1": 0}),
    ("i5", ["A2"], "held", {"A1": 0, "B1": 1}),
    ("i5", ["B1"], "switching", {"A1": 0, "A2": 0}),
    ("i3", ["B"], "switching", {"A": 0}),
    ("i3", ["B"], "held", {"A": 1}),
    ("i1", ["A"], "held", {}),
    ("i6", ["B1"], "held", {"A1": 0, "A2": 0}),
    ("i6", ["B1"], "switching", {"A1": 1, "A2": 1}),
])
def test_other_levels(fanout, name, pins, mode, levels):
    assert bounding.other_levels(gate(fanout, name), pins, mode) == levels


def test_levels_tie_to_the_first_in_pin_order(fanout):
    # a21oi_1 B1 held: A1 and A2 both high is the only level that holds Y low, while for
    # o21ai_1 A1 switching both A2 low and B1 high score one flip each
    assert bounding.other_levels(gate(fanout, "i5"), ["B1"], "held") == {"A1": 1, "A2": 1}
    assert bounding.other_levels(gate(fanout, "i6"), ["A1"], "switching") == {"A2": 0, "B1": 1}


@pytest.mark.parametrize("pins, mode, message", [
    (["Z"], "held", "no input pin"),
    ([], "held", "no input pin"),
    (["A"], "hold", "not one of"),
])
def test_bad_level_request_fails(fanout, pins, mode, message):
    with pytest.raises(BoundingError, match=message):
        bounding.other_levels(gate(fanout, "i4"), pins, mode)


# the chain of one path

def test_chain_holds_the_path_and_every_load(fanout):
    design, cells, logic = fanout
    built, extra, chosen = bounding.chain(design, logic, "f0", "f1", STAGES, "held")
    by_name = {instance.name: instance for instance in built.instances}
    assert by_name["i2"].pins == {"A": "a", "B": "1'b1", "C": "1'b1", "Y": "b"}
    assert by_name["i3"].pins == {"A": "b", "B": "1'b0", "Y": "c"}
    assert chosen == ["i2", "i3"]
    loads = [instance.name for instance in built.instances if instance.name.startswith("load")]
    assert loads == ["load1_f2", "load2_i3", "load3_i4", "load4_i5", "load5_f3"]
    assert by_name["load3_i4"].pins == {"A": "a", "B": "1'b0", "C": "1'b0", "Y": "load3_i4_y"}
    assert by_name["load2_i3"].pins == {"A": "1'b1", "B": "a", "Y": "load2_i3_y"}
    assert by_name["load1_f2"].pins["D"] == "a" and by_name["load5_f3"].pins["D"] == "c"
    assert by_name["f1"].pins["D"] == "c" and by_name["f0"].pins["Q"] == "q0"
    assert extra == {"load2_i3_y": [("f1", "D"), ("f3", "D")],
                     "load3_i4_y": [("i6", "A1")], "load4_i5_y": [("i6", "A2")]}


def test_true_side_levels_are_kept_where_they_carry_the_edge(fanout):
    design, _, logic = fanout
    sides = {"i2": {"A": 0, "B": 1, "C": 1}, "i3": {"A": 1, "B": 1}}
    built, _, chosen = bounding.chain(design, logic, "f0", "f1", STAGES, "switching", sides)
    by_name = {instance.name: instance for instance in built.instances}
    assert by_name["i2"].pins["B"] == "1'b1"
    # B high holds the nor2, so its level is chosen here
    assert by_name["i3"].pins["B"] == "1'b0" and chosen == ["i3"]


def test_switching_loads_take_other_levels(fanout):
    design, _, logic = fanout
    built, _, _ = bounding.chain(design, logic, "f0", "f1", STAGES, "switching")
    copy = next(instance for instance in built.instances if instance.name.endswith("_i4"))
    assert copy.pins["B"] == "1'b1" and copy.pins["C"] == "1'b1"


def test_chain_logic_toggles_the_whole_path(fanout):
    design, cells, logic = fanout
    built, _, _ = bounding.chain(design, logic, "f0", "f1", STAGES, "held")
    _, toggled = bounding.path_toggles(built, cells, "q0", "rise", STAGES)
    assert [toggled[net] for _, _, net in STAGES] == ["fall", "rise", "fall"]


@pytest.mark.parametrize("launch, capture, stages, message", [
    ("f0", "f2", STAGES, "not at f2's D"),
    ("f0", "f1", [("i1", "A", "a"), ("i3", "A", "c")], "does not read a"),
    ("f0", "f1", [("i1", "A", "a"), ("i2", "A", "x"), ("i3", "A", "c")], "is no gate"),
    ("i1", "f1", STAGES, "i1 is no flip-flop"),
])
def test_bad_chain_fails(fanout, launch, capture, stages, message):
    design, _, logic = fanout
    with pytest.raises(BoundingError, match=message):
        bounding.chain(design, logic, launch, capture, stages, "held")


def test_sta_path_becomes_stages(fanout):
    design = fanout[0]

    def row(pin):
        return Row(pin=pin, edge="rise", slew=0.0, time=0.0)

    path = StaPath("f0", "f1", [row(pin) for pin in
                                ("f0/Q", "i1/A", "i1/Y", "i2/A", "i2/Y", "i3/A", "i3/Y",
                                 "f1/D")], 1e-9)
    assert bounding.sta_stages(design, path) == STAGES
    path.rows = path.rows[:4] + path.rows[5:]
    with pytest.raises(BoundingError, match="not by an output of the same gate"):
        bounding.sta_stages(design, path)


# pin capacitance of the loads' readers

def test_library_capacitance_reads_every_input(corner):
    found = bounding.library_capacitance(COMBINED, corner.header.cap_unit)
    assert found[("sg13g2_o21ai_1", "A1")] == pytest.approx(3.91331e-15)
    assert ("sg13g2_o21ai_1", "Y") not in found


def test_missing_or_garbled_library_fails(tmp_path, corner):
    with pytest.raises(BoundingError, match="no such Liberty file"):
        bounding.library_capacitance(tmp_path / "none.lib", corner.header.cap_unit)
    text = COMBINED.read_text()
    start = text.index("cell (\"sg13g2_o21ai_1\")") if "cell (\"sg13g2_o21ai_1\")" in text \
        else text.index("cell (sg13g2_o21ai_1)")
    spoiled = text[:start] + re.sub(r"\n\s*capacitance : [^;]+;", "", text[start:], count=1)
    path = tmp_path / "spoiled.lib"
    path.write_text(spoiled)
    with pytest.raises(BoundingError, match="sg13g2_o21ai_1 pin .* has no capacitance"):
        bounding.library_capacitance(path, corner.header.cap_unit)


# deck

def test_extra_loads_become_capacitors(kit, corner, fanout):
    design, cells, logic = fanout
    built, fanout_readers, _ = bounding.chain(design, logic, "f0", "f1", STAGES, "held")
    extra = bounding.fanout_farads(fanout_readers, design, lambda cell, pin: 2e-15)
    state = bounding.sources_state(built, "q0", "rise")
    deck, _ = design_deck.deck_for(kit, corner, built, state, "q0", "rise", 100 * PS,
                                   wave.load(), {"c": "fall"}, extra=extra)
    capacitors = re.findall(r"^c(\S+) (\S+) 0 (\S+)$", deck, re.M)
    assert len(capacitors) == len(extra) == 3
    assert {value for _, _, value in capacitors} <= {"2e-15", "4e-15"}
    with pytest.raises(design_deck.DesignError, match="no gate output"):
        design_deck.deck_for(kit, corner, built, state, "q0", "rise", 100 * PS, wave.load(),
                             {"c": "fall"}, extra={"a": 0.0})


# ngspice

@pytest.fixture(scope="module")
def runner(kit, tmp_path_factory):
    from ogive.spice import Runner
    return Runner(kit, build=tmp_path_factory.mktemp("bounding"), workers=2, progress=False)


def chain_delay(kit, corner, fanout, runner, mode):
    from ogive.design_deck import pin_capacitance
    from ogive.gatelevel import FLOP

    design, cells, logic = fanout
    ours = bounding.library_capacitance(COMBINED, corner.header.cap_unit)
    flop = pin_capacitance(kit, corner, FLOP)

    def farads(cell, pin):
        return flop[pin] if cell == FLOP else ours[(cell, pin)]

    built, readers, _ = bounding.chain(design, logic, "f0", "f1", STAGES, mode)
    state = bounding.sources_state(built, "q0", "rise")
    jobs = design_deck.jobs_for(kit, corner, built, state, "q0", "rise", [100 * PS],
                                wave.load(), {"c": "fall"},
                                extra=bounding.fanout_farads(readers, design, farads))
    return design_deck.arrivals(jobs[0], runner.run(jobs)[0])["c"][0]


def test_held_chain_against_a_deck_written_by_hand(kit, corner, fanout, runner, tmp_path):
    from conftest import run_plain_deck

    ours = chain_delay(kit, corner, fanout, runner, "held")
    theirs = run_plain_deck(CASES / "fanout_held_independent.sp", tmp_path, kit,
                            ["delay"])["delay"]
    assert ours == pytest.approx(theirs, rel=0.01)


def test_switching_loads_slow_the_path(kit, corner, fanout, runner):
    # a load gate whose output moves against its input doubles its gate to drain charge
    held = chain_delay(kit, corner, fanout, runner, "held")
    switching = chain_delay(kit, corner, fanout, runner, "switching")
    assert held < switching < 1.5 * held


# report

def bound_row(label, sta, true, switching, held):
    return {"label": label, "edge": "rise", "launch": "f0", "capture": "f1", "stages": 3,
            "loads": 5, "sta": sta, "true": true, "switching": switching, "held": held,
            "switching_error": 100 * (sta - switching) / switching,
            "held_error": 100 * (sta - held) / held, "chosen": []}


@pytest.mark.parametrize("order", [1, -1])
def test_bounds_text_gives_the_range_in_either_order(order):
    from ogive.truepaths import bounds_text

    rows = [bound_row("p0r", 100e-12, 95e-12, 110e-12, 90e-12),
            bound_row("p1r", 100e-12, 120e-12, 105e-12, 95e-12)][::order]
    text = "\n".join(bounds_text(rows))
    assert "switching OpenSTA lies -9.09% to -4.76%" in text
    assert "held +5.26% to +11.11%" in text
    assert "between the two cases on 1 of 2 true-path runs" in text
