"""The committed library against checks that signoff makes only in part."""

import re
from pathlib import Path

import pytest

from ogive.checks import pending
from ogive.checks.library import (LibraryError, capacitance_problems, combined_problems,
                                  left_out_arcs, unconditional_problems)
from ogive.liberty import write

from test_liberty import MODEL, tables

ROOT = Path(__file__).parent.parent
CORNER = "typ_1p20V_25C"
CORNERS = sorted(path.name for path in (ROOT / "lib").iterdir()
                 if path.is_dir() and path.name != "combined")
SINGLES = sorted((ROOT / "lib" / CORNER).glob("*.lib"))
LIBRARIES = [path for corner in CORNERS for path in sorted((ROOT / "lib" / corner).glob("*.lib"))]
NANOSECOND = 1e-9


def library_id(path):
    return f"{path.parent.name}/{path.stem}"


@pytest.mark.parametrize("path", LIBRARIES, ids=library_id)
def test_committed_unconditional_arcs_are_the_slowest_state(path):
    problems, _ = unconditional_problems(path, NANOSECOND)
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
    problems, checked = unconditional_problems(written, NANOSECOND)
    assert not problems and checked == 2 * 2 * 3


def plain_group_of_b(text):
    start = text.index('related_pin : "B"')
    while 'when :' in text[start:text.index("}", start)]:
        start = text.index('related_pin : "B"', start + 1)
    return start


@pytest.mark.parametrize("old, new, message", [
    # the slowest state's own figure, changed in the last digit
    ("0.062", "0.0621", "no state's pair"),
    # the faster state's delay and slew taken whole, 10 ps below the slowest
    ("0.062", "0.042", "below the slowest"),
])
def test_changed_unconditional_point_fails(written, old, new, message):
    text = written.read_text()
    start = plain_group_of_b(text)
    table = text.index("cell_rise", start)
    changed = text[:table] + text[table:].replace(old, new, 1)
    if message == "below the slowest":
        slew = changed.index("rise_transition", start)
        changed = changed[:slew] + changed[slew:].replace("0.072", "0.052", 1)
    written.write_text(changed)
    problems, _ = unconditional_problems(written, NANOSECOND)
    assert problems and message in problems[0]


def test_missing_library_fails(tmp_path):
    with pytest.raises(LibraryError):
        unconditional_problems(tmp_path / "none.lib", NANOSECOND)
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


@pytest.mark.parametrize("gap, bad", [(0.5e-12, False), (0.7e-12, True)])
def test_tie_band_of_negative_delays_is_a_share_of_their_size(tmp_path, corner, gap, bad):
    # B with A low is faster by the gap and is written whole as the unconditional arc; at
    # -300 ps the band is 0.6 ps, and at -600 ps 1.2 ps
    model = dict(MODEL, runs=[dict(run) for run in MODEL["runs"]])
    slower = tables(-300e-12)
    model["runs"][1]["tables"] = slower
    model["runs"][2]["tables"] = {name: [[value - (gap if name.startswith("cell_") else 0)
                                          for value in row] for row in table]
                                  for name, table in slower.items()}
    model["unconditional"] = {"B": {"cell_rise": 1, "cell_fall": 1}}
    path = write([model], corner.header, corner.name, "ihp-sg13g2", "ogive_test_nand2",
                 "Written by the ogive tests.", tmp_path / "negative.lib")
    problems, _ = unconditional_problems(path, NANOSECOND)
    assert bool(problems) == bad
    assert all("(0, " in problem for problem in problems)
