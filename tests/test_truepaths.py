"""gcd true paths: synthesis, OpenSTA's reports, the toggling cone and false stages."""

from pathlib import Path

import pytest

from ogive import truepaths
from ogive.cells import load_cell
from ogive.gatelevel import FLOP, Logic, read_mapped
from liberty.parser import parse_liberty

CASES = Path(__file__).parent / "cases"
LOG = CASES / "truepaths" / "sta_gcd.out"
THREE = CASES / "gatelevel" / "three_gate.v"
COMBINED = Path(__file__).parent.parent / "lib" / "combined" / "typ_1p20V_25C.lib"


def test_report_of_a_given_path():
    worst, given = truepaths.parse_sta_log(LOG.read_text(), ["p4r"])
    assert [path.arrival for path in worst] == pytest.approx([3340.005e-12] * 2)
    assert worst[0].start == "_684_" and worst[0].end == "_683_"
    path = given["p4r"]
    assert path.start == "_672_" and path.rows[0].pin == "_672_/Q"
    assert path.rows[-1].pin.endswith("/D") and path.arrival == pytest.approx(2308.050e-12)
    delay, slew = truepaths.sta_delay(path, "_672_", path.end)
    assert delay == pytest.approx(2072.829e-12, abs=1e-15)
    assert slew == pytest.approx(135.824e-12, abs=1e-15)


@pytest.mark.parametrize("spoil, message", [
    (lambda text: text.replace("ogive end", ""), "no end mark"),
    (lambda text: text.replace("ogive path p4r", "ogive path p9r"), "no report of path p4r"),
    (lambda text: text.replace("2308.050   data arrival time", "2308.050   arrival"),
     "no endpoint, rows or data arrival"),
    (lambda text: text.replace("ogive worst", "ogive path p0r"), "no worst-path section"),
])
def test_garbled_report_fails(spoil, message):
    text = LOG.read_text()
    spoiled = spoil(text)
    assert spoiled != text
    with pytest.raises(truepaths.TruePathError, match=message):
        truepaths.parse_sta_log(spoiled, ["p4r"])


def test_warning_in_the_log_fails():
    text = LOG.read_text().replace("ogive worst", "Warning: something odd\nogive worst")
    with pytest.raises(truepaths.TruePathError, match="something odd"):
        truepaths.parse_sta_log(text, ["p4r"])


def three_gate(kit, corner):
    design = read_mapped(THREE.read_text())
    cells = {name: load_cell(kit, corner.name, name)
             for name in sorted({gate.cell for gate in design.gates})}
    return design, Logic(design, cells)


def test_toggling_cone_stops_at_held_nets(kit, corner):
    design, logic = three_gate(kit, corner)
    state = {"b": 1, "c": 1, "d": 0, "q": 0, "held": 0}
    from ogive.gatelevel import toggles
    toggled = toggles(logic, state, "q")
    assert truepaths.toggling_cone(logic, toggled, "y") == {
        "q": "rise", "n1": "fall", "n2": "rise", "y": "fall"}
    with pytest.raises(truepaths.TruePathError, match="does not toggle"):
        truepaths.toggling_cone(logic, toggles(logic, dict(state, d=1), "q"), "y")


def test_reconvergent_stage_is_named():
    # _3_ takes the path on A and the path's first net on B
    text = THREE.read_text().replace(".B(d),", ".B(q),")
    design = read_mapped(text)
    rows = [truepaths.Row(pin, "rise", 1e-11, 1e-10) for pin in
            ("_1_/Q", "_2_/A", "_2_/Y", "_3_/A", "_3_/Y", "_4_/A", "_4_/Y", "_1_/D")]
    path = truepaths.StaPath(start="_1_", end="_1_", rows=rows, arrival=1e-10)
    assert truepaths.reconvergent_stages(design, path) == [
        ("_3_", "sg13g2_nor2_2", "A", "B", "q")]
    assert truepaths.path_nets(design, path) == ["q", "n1", "n2", "y"]


def test_toggling_draws_of_a_sensitisable_and_a_false_path(kit, corner):
    design, logic = three_gate(kit, corner)
    # b = c = 1 and d = 0 is one draw in eight
    found = truepaths.toggling_draws(logic, ["q", "n1", "n2", "y"], draws=800, seed=1)
    assert 60 < found < 140
    text = THREE.read_text().replace(".B(d),", ".B(q),")
    design = read_mapped(text)
    cells = {name: load_cell(kit, corner.name, name)
             for name in sorted({gate.cell for gate in design.gates})}
    assert truepaths.toggling_draws(Logic(design, cells), ["q", "n1", "n2", "y"], draws=800,
                                    seed=1) == 0


def test_flop_liberty_holds_one_cell(kit, corner, tmp_path):
    path = truepaths.flop_liberty(kit, corner, tmp_path)
    library = parse_liberty(path.read_text())
    assert [str(cell.args[0]).strip('"') for cell in library.get_groups("cell")] == [FLOP]


def test_gcd_maps_onto_our_cells_and_the_kit_flop(kit, corner, tmp_path):
    netlist, flop, design = truepaths.synthesise(kit, corner, COMBINED, tmp_path)
    assert len(design.flops) == 35
    assert {gate.cell for gate in design.gates} <= truepaths.OURS
    assert len(design.gates) > 300


def test_report_names_the_worst_and_the_false_stage():
    row = {"label": "p0r", "edge": "rise", "launch": "_1_", "capture": "_6_",
           "launch_net": "q", "capture_net": "z", "stages": 3, "cells": [], "estimated": True,
           "slew": 1e-10, "sta": 1.1e-9, "spice": 1.0e-9, "error": 10.0, "arrival": 1.3e-9}
    other = dict(row, label="p0f", edge="fall", error=-10.5, sta=0.895e-9)
    result = {"corner": "typ_1p20V_25C", "netlist": "gcd.v", "gates": 3, "flops": 2,
              "rows": [row, other], "warnings_1111": 0,
              "worst": {"start": "_1_", "end": "_6_", "arrival": 1.5e-9, "stages": 4,
                        "pins": [],
                        "reconvergent": [("_3_", "sg13g2_nor2_2", "A", "B", "q", True)],
                        "draws": 2000, "sensitised": 0}}
    assert truepaths.failures(result) == [other]
    text = truepaths.report_text(result, "ogive truepaths", "abc1234", gated=True)
    assert "The worst error is -10.50% (_1_ to _6_, fall at Q), and 1 paths miss 10%" in text
    assert "At _3_ (sg13g2_nor2_2) the path enters A while B is q" in text
    assert "so the stage is false and the path with it" in text
    assert ("OpenSTA times the latest of the true paths above (_1_ to _6_) at 1300.0 ps after "
            "the clock edge, 200.0 ps before its worst path") in text
    assert "0 of 2000 drawn states toggle every net on it" in text


def test_reconvergent_sub_path_proved_false_or_not(kit, corner):
    # nand3 _2_ takes q on A, and nor2 _3_ takes its output n1 on A and q itself on B: when q
    # rises n1 falls with B high (no toggle of n2), when q falls n1 rises with B low, so n2
    # never toggles with both
    text = THREE.read_text().replace(".B(d),", ".B(q),")
    design = read_mapped(text)
    cells = {name: load_cell(kit, corner.name, name)
             for name in sorted({gate.cell for gate in design.gates})}
    logic = Logic(design, cells)
    assert truepaths.proved_false(logic, "q", ["n1", "n2"]) is True

    # the plain three-gate path is true for b = c = 1, d = 0
    design, logic = three_gate(kit, corner)
    assert truepaths.proved_false(logic, "q", ["n1", "n2", "y"]) is False
