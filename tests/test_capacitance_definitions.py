"""Pin capacitance at other points of the index, and our Liberty written again with it."""

import re
import shutil
from pathlib import Path

import pytest

from ogive import waveform as wave
from ogive.capacitance import CapacitanceError, capacitance_at, relibrary
from ogive.cells import load_cell
from ogive.paths import read_library_cell
from ogive.spice import Runner

LIBRARY = Path(__file__).parent.parent / "lib" / "typ_1p20V_25C"
CELL = "sg13g2_nand3_1"
PINS = ("A", "B", "C")
FEMTO = 1e-15
LINE = re.compile(rb"^(\s*(?:rise|fall)_capacitance : )[^;\s]+(;\s*)$")


def figures(pins):
    """Unequal figures for every pin and edge, the first pin the smallest."""
    return {pin: ((1.25 + number) * FEMTO, (11.5 + number) * FEMTO)
            for number, pin in enumerate(pins)}


def source(tmp_path):
    folder = tmp_path / "source"
    folder.mkdir()
    shutil.copy(LIBRARY / f"{CELL}.lib", folder)
    return folder


@pytest.mark.parametrize("order", [PINS, PINS[::-1]])
def test_relibrary_replaces_the_two_attributes_of_each_pin(tmp_path, order):
    folder = source(tmp_path)
    given = figures(order)
    written = relibrary(folder, tmp_path / "target", {CELL: given})
    assert written == [tmp_path / "target" / f"{CELL}.lib"]

    # read back as the chains read it
    found = read_library_cell(written[0], CELL).capacitance
    for pin, (rise, fall) in given.items():
        assert found[pin]["rise"] == pytest.approx(rise, rel=1e-6)
        assert found[pin]["fall"] == pytest.approx(fall, rel=1e-6)

    # every other byte
    old = (folder / f"{CELL}.lib").read_bytes().splitlines(keepends=True)
    new = written[0].read_bytes().splitlines(keepends=True)
    assert len(old) == len(new)
    changed = [(before, after) for before, after in zip(old, new) if before != after]
    assert len(changed) == 2 * len(PINS)
    for before, after in changed:
        match_before, match_after = LINE.match(before), LINE.match(after)
        assert match_before and match_after, (before, after)
        assert match_before.groups() == match_after.groups()


def test_relibrary_writes_in_the_library_unit(tmp_path):
    folder = source(tmp_path)
    path = folder / f"{CELL}.lib"
    text = path.read_text()
    assert text.count("capacitive_load_unit (1,pf);") == 1
    path.write_text(text.replace("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,ff);"))
    written = relibrary(folder, tmp_path / "target", {CELL: figures(PINS)})[0].read_text()
    assert "rise_capacitance : 1.25;" in written
    assert "fall_capacitance : 13.5;" in written


@pytest.mark.parametrize("capacitances, message", [
    ({CELL: {pin: value for pin, value in figures(PINS).items() if pin != "B"}},
     "no capacitance given for sg13g2_nand3_1 pin B"),
    ({CELL: {**figures(PINS), "D": (1 * FEMTO, 1 * FEMTO)}}, "sg13g2_nand3_1 has no pin D"),
    ({CELL: {**figures(PINS), "Y": (1 * FEMTO, 1 * FEMTO)}}, "pin Y has no rise_capacitance"),
    ({CELL: figures(PINS), "sg13g2_inv_8": {"A": (1 * FEMTO, 1 * FEMTO)}},
     "no Liberty file holds cell sg13g2_inv_8"),
    ({}, "no capacitance given for cell sg13g2_nand3_1"),
])
def test_relibrary_refuses_a_missing_cell_or_pin(tmp_path, capacitances, message):
    folder = source(tmp_path)
    with pytest.raises(CapacitanceError, match=message):
        relibrary(folder, tmp_path / "target", capacitances)
    assert not (tmp_path / "target").exists()


# Measured on inv_8 A (typ_1p20V_25C, rise/fall in fF):
#   18.6 ps:  16.28/16.13 at 1 fF, 17.79/17.07 at 64.8 fF
#   640.8 ps: 20.20/19.49 at 1 fF, 19.25/18.37 at 64.8 fF
# A slow input into a light load lets the output turn before the input's 50% crossing, so the
# gate-to-drain charge grows. A fast input kicks the output the same way as the input through
# that capacitance, and a light load holds it least, so the charge falls. With A rising, Y
# stands at 1.354 V at A's 50% crossing at 18.6 ps and 1 fF, 1.254 V at 64.8 fF, and has
# fallen to 1.082 V and 1.159 V at 640.8 ps.
POINTS = {"fast, light": (18.6e-12, 1e-15), "fast, heavy": (18.6e-12, 64.8e-15),
          "slow, light": (640.8e-12, 1e-15), "slow, heavy": (640.8e-12, 64.8e-15),
          "written": (329.4e-12, 64.8e-15)}


def test_half_swing_charge_of_inv_8_against_its_own_load(kit, corner, tmp_path):
    cell = load_cell(kit, corner.name, "sg13g2_inv_8")
    runner = Runner(kit, build=tmp_path, workers=3, progress=False)
    found = {name: capacitance_at(runner, kit, corner, cell, wave.load(), point)["A"]
             for name, point in POINTS.items()}
    for edge in (0, 1):
        assert found["fast, light"][edge] < 0.97 * found["fast, heavy"][edge]
        assert found["slow, light"][edge] > 1.03 * found["slow, heavy"][edge]

    # the middle point of the kit's index is the committed figure
    committed = read_library_cell(LIBRARY / "sg13g2_inv_8.lib", "sg13g2_inv_8").capacitance["A"]
    assert found["written"][0] == pytest.approx(committed["rise"], rel=1e-5)
    assert found["written"][1] == pytest.approx(committed["fall"], rel=1e-5)
