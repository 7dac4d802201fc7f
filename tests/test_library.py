"""The committed library against checks that signoff makes only in part."""

import re
from pathlib import Path

import numpy as np
import pytest

from ogive.checks import pending
from ogive.checks.library import (LibraryError, capacitance_problems, combined_problems,
                                  left_out_arcs, unconditional_problems)
from ogive import liberty
from ogive.liberty import TABLES, write

from test_liberty import MODEL, STATE_ONE, STATE_TWO

ROOT = Path(__file__).parent.parent
CORNER = "typ_1p20V_25C"
CORNERS = sorted(path.name for path in (ROOT / "lib").iterdir()
                 if path.is_dir() and path.name != "combined")
SINGLES = sorted((ROOT / "lib" / CORNER).glob("*.lib"))
LIBRARIES = [path for corner in CORNERS for path in sorted((ROOT / "lib" / corner).glob("*.lib"))]


def library_id(path):
    return f"{path.parent.name}/{path.stem}"


@pytest.mark.parametrize("path", LIBRARIES, ids=library_id)
def test_committed_unconditional_arcs_are_the_largest_over_states(path):
    problems, _ = unconditional_problems(path)
    assert not problems, "\n".join(problems[:10])


def test_a_cell_missing_at_a_corner_stands_on_the_pending_list():
    assert CORNER in CORNERS
    rows = {key for key, _ in pending.read(ROOT / "signoff" / "pending")}
    for corner in CORNERS:
        for path in SINGLES:
            if not (ROOT / "lib" / corner / path.name).is_file():
                assert f"sg13g2:liberty:{path.stem}/{corner}/present" in rows


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_combined_library_holds_every_cell_unchanged(corner):
    singles = sorted((ROOT / "lib" / corner).glob("*.lib"))
    assert len(singles) >= 3
    problems = combined_problems(ROOT / "lib" / "combined" / f"{corner}.lib", singles)
    assert not problems, "\n".join(problems)


@pytest.fixture
def written(tmp_path, corner):
    return write([MODEL], corner.header, corner.name, "ihp-sg13g2", "ogive_test_nand2",
                 "Written by the ogive tests.", tmp_path / "test_nand2.lib")


def test_written_model_passes(written):
    problems, checked = unconditional_problems(written)
    assert not problems and checked == 4 * 2 * 3


def crossing_model(order):
    """B's two side states cross in delay, and each slew is twice or half the other's."""
    states = [STATE_ONE, STATE_TWO][::order]
    runs = [MODEL["runs"][0]] + [
        {"pin": "B", "side": [["A", level]], "sense": "negative_unate",
         "tables": {name: (np.asarray(state[name]) * 1e-11).tolist() for name in TABLES}}
        for level, state in zip((1, 0), states)]
    return dict(MODEL, slews=[20e-12, 200e-12], loads=[1e-15, 10e-15], runs=runs)


def together_from_the_slower_state(states):
    """The rule before the largest of each table: delay and slew from one state a point."""
    merged = {}
    for delay, slew in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
        delays = np.array([state[delay] for state in states], dtype=float)
        slews = np.array([state[slew] for state in states], dtype=float)
        pick = np.argmax(delays, axis=0)[None]
        merged[delay] = np.take_along_axis(delays, pick, axis=0)[0]
        merged[slew] = np.take_along_axis(slews, pick, axis=0)[0]
    return merged


@pytest.mark.parametrize("order", [1, -1])
def test_crossing_states_pass_as_written(tmp_path, corner, order):
    path = write([crossing_model(order)], corner.header, corner.name, "ihp-sg13g2",
                 "ogive_test_nand2", "Written by the ogive tests.", tmp_path / "cross.lib")
    problems, checked = unconditional_problems(path)
    assert not problems and checked == 4 * 2 * 2


@pytest.mark.parametrize("order", [1, -1])
def test_slew_taken_with_the_slower_delay_fails(tmp_path, corner, monkeypatch, order):
    monkeypatch.setattr(liberty, "unconditional", together_from_the_slower_state)
    path = write([crossing_model(order)], corner.header, corner.name, "ihp-sg13g2",
                 "ogive_test_nand2", "Written by the ogive tests.", tmp_path / "old.lib")
    problems, _ = unconditional_problems(path)
    assert problems and all("_transition" in problem for problem in problems)
    assert len(problems) == 8


def plain_group_of_b(text):
    start = text.index('related_pin : "B"')
    while 'when :' in text[start:text.index("}", start)]:
        start = text.index('related_pin : "B"', start + 1)
    return start


@pytest.mark.parametrize("table, old, new", [
    # the largest state's own figure, changed in the last digit
    ("cell_rise", "0.062", "0.0621"),
    # the smaller state's figure at that point
    ("cell_rise", "0.062", "0.042"),
    ("fall_transition", "0.092", "0.072"),
])
def test_changed_unconditional_point_fails(written, table, old, new):
    text = written.read_text()
    start = text.index(table, plain_group_of_b(text))
    written.write_text(text[:start] + text[start:].replace(old, new, 1))
    problems, _ = unconditional_problems(written)
    assert len(problems) == 1
    assert problems[0].startswith(f"test_nand2 B {table} at (1, 2)")
    assert "not the largest" in problems[0]


def test_missing_library_fails(tmp_path):
    with pytest.raises(LibraryError):
        unconditional_problems(tmp_path / "none.lib")
    with pytest.raises(LibraryError):
        combined_problems(tmp_path / "none.lib", SINGLES)


def test_combined_missing_or_changed_cell_fails(tmp_path):
    text = (ROOT / "lib" / "combined" / f"{CORNER}.lib").read_text()
    first = SINGLES[0].stem
    start = text.index(f"  cell ({first}) {{")
    end = text.index("\n  }\n", start) + len("\n  }\n")
    (tmp_path / "missing.lib").write_text(text[:start] + text[end:])
    assert combined_problems(tmp_path / "missing.lib", SINGLES) == [
        f"{first} is missing from {tmp_path / 'missing.lib'}"]
    (tmp_path / "changed.lib").write_text(text.replace("area :", "area : 1", 1))
    assert any("differs" in problem
               for problem in combined_problems(tmp_path / "changed.lib", SINGLES))


def test_left_out_arcs_stand_on_the_pending_list():
    rows = {key for key, _ in pending.read(ROOT / "signoff" / "pending")}
    for path in LIBRARIES:
        for cell, pin in left_out_arcs(path):
            assert f"ogive:arc:{cell}/{path.parent.name}/{pin}/unconditional" in rows


@pytest.mark.parametrize("path", LIBRARIES, ids=library_id)
def test_committed_capacitance_is_the_charge_up_to_half_swing(path):
    problems, checked = capacitance_problems(path)
    assert checked and not problems, "\n".join(problems)


@pytest.mark.parametrize("rise, fall, bad", [
    ("0.0189", "0.0181", 0),
    # just inside and just past each end of the band, against 0.0245
    ("0.01642", "0.02327", 0),
    ("0.01640", "0.0181", 1),
    ("0.0189", "0.02330", 1),
    # a factor of 2, and the whole-edge figure written as rise
    ("0.00945", "0.0181", 1),
    ("0.0245", "0.0181", 1),
])
def test_capacitance_band(tmp_path, rise, fall, bad):
    text = (ROOT / "lib" / CORNER / "sg13g2_inv_8.lib").read_text()
    text = re.sub(r"capacitance : [\d.]+;", "capacitance : 0.0245;", text, count=1)
    text = re.sub(r"rise_capacitance : [\d.]+;", f"rise_capacitance : {rise};", text, count=1)
    text = re.sub(r"fall_capacitance : [\d.]+;", f"fall_capacitance : {fall};", text, count=1)
    (tmp_path / "inv.lib").write_text(text)
    problems, checked = capacitance_problems(tmp_path / "inv.lib")
    assert checked == 2 and len(problems) == bad


def test_missing_capacitance_fails(tmp_path):
    text = (ROOT / "lib" / CORNER / "sg13g2_inv_8.lib").read_text()
    (tmp_path / "inv.lib").write_text(re.sub(r"\s*fall_capacitance : [\d.]+;", "", text))
    with pytest.raises(LibraryError):
        capacitance_problems(tmp_path / "inv.lib")


@pytest.mark.parametrize("damage", ["drop_table", "short_row"])
def test_garbled_unconditional_group_fails(written, damage):
    text = written.read_text()
    start = plain_group_of_b(text)
    table = text.index("fall_transition", start)
    if damage == "drop_table":
        end = text.index("        }\n", table) + len("        }\n")
        text = text[:table] + text[end:]
    else:
        text = text[:table] + text[table:].replace('"0.09, 0.091, 0.092"', '"0.09, 0.091"', 1)
    written.write_text(text)
    with pytest.raises((LibraryError, ValueError)):
        unconditional_problems(written)
