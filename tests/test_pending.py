from pathlib import Path

import pytest

from ogive.checks import pending

ROOT = Path(__file__).parent.parent


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_committed_list_is_accepted():
    rows = pending.read(ROOT / "signoff" / "pending")
    assert rows
    assert pending.refused(rows) == []


@pytest.mark.parametrize("key", [
    "sg13g2:arcs",
    "sg13g2:arcs:sg13g2_nand3_1/typ_1p20V_25C/delay/A-Y/rise",
    "sg13g2:reference:typ_1p20V_25C/plain",
    "ogive:check:sigma",
    "ogive:check:timed-paths",
])
@pytest.mark.parametrize("reason", ["misses by 6%", "tool: signoff cannot read the table"])
def test_accuracy_rows_are_refused(tmp_path, key, reason):
    path = write(tmp_path, f"{key}  {reason}\n")
    assert [row[0] for row in pending.refused(pending.read(path))] == [key]
    assert pending.main(path) == 1


@pytest.mark.parametrize("key", [
    # whole checks and items that must pass, not stand open
    "sg13g2:rebuilt",
    "sg13g2:rebuilt:typ_1p20V_25C/sg13g2_nand3_1.lib",
    "sg13g2:logic",
    "sg13g2:liberty",
    "sg13g2:liberty:typ_1p20V_25C/opensta",
    "sg13g2:lock",
    "sg13g2:faults",
    # left-out forms that name no corner, or more than a cell
    "sg13g2:liberty:sg13g2_nand3_1/present",
    "sg13g2:liberty:nokit_1p20V_25C/present",
    "sg13g2:liberty:typ_1p20V_25C/present/A",
    "sg13g2:liberty:sg13g2_nand3_1/A/typ_1p20V_25C/present",
    # the project's own rows other than unbuilt parts and left-out arcs
    "ogive:miss:nor2",
    "ogive:arc:sg13g2_mux2_1/S/unconditional",
    "ogive:arc:sg13g2_mux2_1/nokit_1p20V_25C/S/unconditional",
    "ogive:arc:sg13g2_mux2_1/typ_1p20V_25C/S",
])
def test_other_rows_are_refused(tmp_path, key):
    path = write(tmp_path, f"{key}  not met yet\n")
    assert [row[0] for row in pending.refused(pending.read(path))] == [key]
    assert pending.main(path) == 1


@pytest.mark.parametrize("key", [
    "sg13g2:liberty:typ_1p50V_25C/present",
    "sg13g2:liberty:slow_1p08V_125C/present",
    "sg13g2:liberty:sg13g2_a21oi_1/fast_1p65V_m40C/present",
])
def test_left_out_parts_are_accepted(tmp_path, key):
    path = write(tmp_path, f"# a part left out\n\n{key}  not characterised yet\n")
    assert pending.main(path) == 0


@pytest.mark.parametrize("key", ["sg13g2:rebuilt", "sg13g2:liberty", "sg13g2:logic:x"])
def test_tool_rows_are_accepted_off_accuracy_checks(tmp_path, key):
    path = write(tmp_path, f"{key}  tool: signoff stops on this file\n")
    assert pending.main(path) == 0
    # the reason must start with it
    path = write(tmp_path, f"{key}  signoff stops on this file (tool: read)\n")
    assert pending.main(path) == 1


def test_unbuilt_row_must_say_so(tmp_path):
    path = write(tmp_path, "ogive:build:chains  waiting for the fit\n")
    assert pending.main(path) == 1
    path = write(tmp_path, "ogive:build:chains  not built: chains against direct Monte Carlo\n")
    assert pending.main(path) == 0


@pytest.mark.parametrize("line", ["sg13g2:liberty", "nocolon  a reason", "   :  "])
def test_garbled_row_fails(tmp_path, line):
    with pytest.raises(pending.PendingError):
        pending.read(write(tmp_path, line + "\n"))


def test_missing_list_fails(tmp_path):
    with pytest.raises(pending.PendingError):
        pending.read(tmp_path / "pending")


def test_left_out_arc_needs_its_reason(tmp_path):
    key = "ogive:arc:sg13g2_mux2_1/typ_1p20V_25C/S/unconditional"
    assert pending.main(write(tmp_path, f"{key}  left out: misses by 46%\n")) == 0
    path = write(tmp_path, f"{key}  misses by 46%\n")
    assert [row[0] for row in pending.refused(pending.read(path))] == [key]
