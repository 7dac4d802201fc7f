"""Statistics of a cell from its training dies and sigma_lin, its stats file, and its LVF."""

import json

import numpy as np
import pytest

from ogive import liberty, spice
from ogive.cells import load_cell
from ogive.grid import bilinear
from ogive.variation import fit, lvf, model, samples, sensitivity

SPEC = model.load_spec()
SLEWS = [value * samples.NS for value in SPEC["training"]["slews"]]
LOADS = [value * samples.PF for value in SPEC["training"]["loads"]]
K = {"delay": 1.03, "slew": 0.97}


@pytest.fixture(scope="module")
def cell(kit):
    return load_cell(kit, "typ_1p20V_25C", "sg13g2_nand3_1")


def standard(count=100, seed=3):
    draw = np.random.default_rng(seed).standard_normal(count)
    return (draw - draw.mean()) / draw.std(ddof=1)


def sigma_lin(slew, load, quantity):
    return (0.05 if quantity == "delay" else 0.04) * (20e-12 + 0.3 * slew + 3000 * load)


def synthetic(names, k=K, shift=1e-12, skip=None):
    """Training dies whose sigma is exactly k times sigma_lin, and the shift runs' figures."""
    draw = standard()
    found, linear = {}, {}
    for number, (slew, load) in enumerate((s, c) for s in SLEWS for c in LOADS):
        point = samples.Point(number, slew, load)
        nominal = 30e-12 + 0.5 * slew + 5000 * load
        found[point], linear[point] = {}, {}
        for name in names:
            delay_sigma = k["delay"] * sigma_lin(slew, load, "delay")
            slew_sigma = k["slew"] * sigma_lin(slew, load, "slew")
            found[point][name] = samples.EdgeSamples(
                seeds=list(range(len(draw))), delays=list(nominal + shift + delay_sigma * draw),
                slews=list(2 * nominal + shift + slew_sigma * draw), nominal_delay=nominal,
                nominal_slew=2 * nominal)
            if (slew, load) != skip:
                linear[point][name] = {
                    quantity: sensitivity.Linear(nominal, sigma_lin(slew, load, quantity), {})
                    for quantity in ("delay", "slew")}
    return found, linear


def test_k_is_recovered_within_one_percent(cell):
    found, linear = synthetic(["111->011"])
    entry = lvf.edge_entry(cell, samples.select(cell, ["111->011"])[0], found, linear,
                           fit.CHOSEN)
    for quantity in ("delay", "slew"):
        for slew, load in ((0.45e-9, 0.02e-12), (2.2e-9, 0.15e-12)):
            value = lvf.evaluate_k(entry["k"][quantity], [slew], [load])[0, 0]
            assert value == pytest.approx(K[quantity], rel=0.01)
        assert np.allclose(entry["training"][quantity]["k"], K[quantity])
    shifted = fit.evaluate(entry["shift"]["delay"], [0.45e-9], [0.02e-12], [[1e-10]])
    assert shifted[0, 0] == pytest.approx(1e-10 + 1e-12, rel=1e-6)


def test_a_training_point_missing_fails(cell):
    found, linear = synthetic(["111->011"], skip=(SLEWS[2], LOADS[1]))
    with pytest.raises(lvf.LvfError, match="no sigma_lin at 129.9 ps, 6.69 fF"):
        lvf.edge_entry(cell, samples.select(cell, ["111->011"])[0], found, linear, fit.CHOSEN)
    found, linear = synthetic(["111->011"])
    del found[next(point for point in found if point.number == 5)]
    with pytest.raises(fit.FitError, match="do not form a grid"):
        lvf.edge_entry(cell, samples.select(cell, ["111->011"])[0], found, linear, fit.CHOSEN)


def nldm_of(cell, slews, loads):
    """A made-up NLDM model of nand3_1 on an index whose table corners all differ."""
    grid_slews, grid_loads = np.meshgrid(slews, loads, indexing="ij")
    runs = []
    for number, pin in enumerate(cell.inputs):
        base = (1 + 0.1 * number) * (20e-12 + 0.4 * grid_slews + 4000 * grid_loads)
        runs.append({"pin": pin, "side": [[other, 1] for other in cell.inputs if other != pin],
                     "sense": "negative_unate",
                     "tables": {name: (base * (1.2 if "fall" in name else 1.0)).tolist()
                                for name in liberty.TABLES}})
    capacitance = {pin: [1e-15, 1.1e-15] for pin in cell.inputs}
    return {"cell": cell.name, "corner": "typ_1p20V_25C", "inputs": cell.inputs,
            "output": cell.output, "function": cell.function, "area": round(cell.area, 6),
            "slews": list(slews), "loads": list(loads), "runs": runs, "left_out": [],
            "capacitance": capacitance, "capacitance_full_swing": capacitance}


def made_up_stats(cell):
    """Stats of nand3_1's six arc edges with k from synthetic dies and made-up sigma_lin."""
    slews, loads = [20e-12, 200e-12, 2e-9], [1e-15, 30e-15, 300e-15]
    names = [edge.name for edge in lvf.arc_edges(cell)]
    found, linear = synthetic(names)
    stats = {"format": lvf.FORMAT, "cell": cell.name, "corner": "typ_1p20V_25C",
             "samples": 100, "step": {"arc": 2, "transition": 1},
             "training": {"slews": SLEWS, "loads": LOADS},
             "refinement": {"arcs": {"rounds": 1, "converged": True, "log": [], "worst": {}},
                            "transitions": {"rounds": 1, "converged": True, "log": [],
                                            "worst": {}}},
             "nldm": nldm_of(cell, slews, loads), "edges": {}}
    for number, edge in enumerate(lvf.arc_edges(cell)):
        entry = lvf.edge_entry(cell, edge, found, linear, fit.CHOSEN)
        entry["grid"] = {"slews": slews, "loads": loads}
        entry["sigma_lin"] = {quantity: [[(1 + 0.05 * number) * sigma_lin(s, c, quantity)
                                          * (1 + 0.01 * i + 0.003 * j)
                                          for j, c in enumerate(loads)]
                                         for i, s in enumerate(slews)]
                              for quantity in ("delay", "slew")}
        stats["edges"][edge.name] = entry
    return stats


@pytest.fixture(scope="module")
def stats(cell):
    return made_up_stats(cell)


def test_written_sigma_is_k_fit_times_sigma_lin_at_an_index_point(stats):
    # by hand: A to Y rise is edge 111->011, k is a constant of 1.03 from the dies
    run = stats["nldm"]["runs"][0]
    tables = lvf.sigma_tables(stats, run)
    entry = stats["edges"]["111->011"]
    assert entry["output"] == "rise" and entry["pins"] == ["A"]
    k = entry["k"]["delay"]["coefficients"][0]
    assert k == pytest.approx(1.03, rel=1e-9)
    assert tables["ocv_sigma_cell_rise"][1][2] == pytest.approx(
        k * entry["sigma_lin"]["delay"][1][2], rel=1e-12)
    fall = stats["edges"]["011->111"]
    assert tables["ocv_sigma_fall_transition"][2][0] == pytest.approx(
        fall["k"]["slew"]["coefficients"][0] * fall["sigma_lin"]["slew"][2][0], rel=1e-12)


def test_an_arc_without_its_second_edge_fails(stats):
    broken = json.loads(json.dumps(stats))
    del broken["edges"]["011->111"]
    with pytest.raises(lvf.LvfError, match="no edge gives ocv_sigma_cell_fall"):
        lvf.lvf_model(broken)


def test_stats_round_trip_and_rebuild_byte_for_byte(stats, kit, corner, tmp_path, monkeypatch):
    def refuse(*_):
        raise AssertionError("a rebuild from the stats simulated")
    monkeypatch.setattr(spice.Runner, "run", refuse)
    # the release writes its library from the stats file it has just written, as a rebuild does
    path = lvf.write_stats(tmp_path / "sg13g2_nand3_1.stats.json", stats)
    released = lvf.read_stats(path)
    again = lvf.read_stats(lvf.write_stats(tmp_path / "again.stats.json", released))
    assert (tmp_path / "again.stats.json").read_bytes() == path.read_bytes()
    first = lvf.write_library([released], kit, corner, tmp_path / "a.lib",
                              lvf.generated_text([released]))
    second = lvf.write_library([again], kit, corner, tmp_path / "b.lib",
                               lvf.generated_text([again]))
    assert first.read_bytes() == second.read_bytes()
    read = liberty.read_sigmas(first, "sg13g2_nand3_1")
    assert set(read) == {("A", None), ("B", None), ("C", None)}


def test_the_lvf_interpolates_off_the_grid_as_bilinear(stats, kit, corner, tmp_path):
    # off the index in both axes, in the first and in the last interval of each
    path = lvf.write_library([stats], kit, corner, tmp_path / "lvf.lib", "test")
    tables = liberty.read_sigmas(path, "sg13g2_nand3_1")[("A", None)]
    table = tables.tables["ocv_sigma_cell_rise"]
    corners = [table[0, 0], table[0, -1], table[-1, 0], table[-1, -1]]
    assert len(set(np.round(np.array(corners) * 1e15))) == 4
    model_table = np.asarray(lvf.sigma_tables(stats, stats["nldm"]["runs"][0])
                             ["ocv_sigma_cell_rise"])
    for slew, load in ((60e-12, 5e-15), (1e-9, 100e-15), (60e-12, 100e-15), (1e-9, 5e-15)):
        expected = bilinear(tables.slews, tables.loads, model_table, slew, load)
        assert bilinear(tables.slews, tables.loads, table, slew, load) == pytest.approx(
            expected, rel=2e-5)
        # the last interval of each axis lies between the index's last two values
        assert tables.slews[1] < 1e-9 < tables.slews[2]
        assert tables.loads[1] < 100e-15 < tables.loads[2]


def test_a_missing_or_garbled_stats_file_fails(stats, tmp_path):
    path = tmp_path / "sg13g2_nand3_1.stats.json"
    with pytest.raises(lvf.LvfError, match="missing"):
        lvf.read_stats(path)
    path.write_text('{"format": "ogive-stats 2", "edges": {')
    with pytest.raises(lvf.LvfError, match="sg13g2_nand3_1.stats.json is not JSON"):
        lvf.read_stats(path)
    broken = json.loads(json.dumps(stats))
    broken["edges"]["111->011"]["k"]["delay"]["coefficients"].pop()
    path.write_text(json.dumps(broken))
    with pytest.raises(lvf.LvfError, match=r"stats.json edge 111->011 k delay"):
        lvf.read_stats(path)
    broken = json.loads(json.dumps(stats))
    broken["edges"]["011->111"]["sigma_lin"]["slew"][1].pop()
    path.write_text(json.dumps(broken))
    with pytest.raises(lvf.LvfError, match=r"edge 011->111 sigma_lin slew"):
        lvf.read_stats(path)
    broken = json.loads(json.dumps(stats))
    del broken["edges"]["101->111"]["shift"]
    path.write_text(json.dumps(broken))
    with pytest.raises(lvf.LvfError, match=r"edge 101->111: missing or unreadable"):
        lvf.read_stats(path)


def sta_reads(path, folder, cell="sg13g2_nand3_1", library="ogive_typ_1p20V_25C_lvf"):
    """OpenSTA's log of reading one Liberty and reporting one cell's timing arcs."""
    import shutil
    import subprocess
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on PATH")
    script = folder / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs \"ogive cells [llength [get_lib_cells */*]]\"\n"
                      f"report_lib_cell {library}/{cell}\nputs \"ogive end\"\nexit\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True, timeout=300)
    return done.returncode, done.stdout + done.stderr


def test_opensta_reads_the_lvf_library_with_no_warning(stats, kit, corner, tmp_path):
    from ogive.checks.mapping import sta_problems
    path = lvf.write_library([stats], kit, corner, tmp_path / "lvf.lib", "test")
    status, log = sta_reads(path, tmp_path)
    assert status == 0, log[-2000:]
    assert not sta_problems(log), sta_problems(log)
    assert "ogive cells 1" in log and "ogive end" in log and "Cell sg13g2_nand3_1" in log
    # a garbled sigma group is seen
    text = path.read_text().replace("sigma_type : early_and_late", "sigma_type : early_and_lat",
                                    1)
    (tmp_path / "bad.lib").write_text(text)
    with pytest.raises(liberty.SigmaError, match="sigma_type"):
        liberty.read_sigmas(tmp_path / "bad.lib", "sg13g2_nand3_1")


def test_stats_without_their_refinement_or_of_another_cell_fail(stats, tmp_path):
    broken = json.loads(json.dumps(stats))
    del broken["refinement"]
    path = tmp_path / "typ_1p20V_25C" / "sg13g2_nand3_1.stats.json"
    lvf.write_stats(path, broken)
    with pytest.raises(lvf.LvfError, match="has no refinement"):
        lvf.stats_of(tmp_path, "sg13g2_nand3_1", "typ_1p20V_25C")
    lvf.write_stats(path, stats)
    assert lvf.stats_of(tmp_path, "sg13g2_nand3_1", "typ_1p20V_25C")["cell"] == "sg13g2_nand3_1"
    other = tmp_path / "typ_1p20V_25C" / "sg13g2_nor2_2.stats.json"
    other.write_text(path.read_text())
    with pytest.raises(lvf.LvfError, match="holds sg13g2_nand3_1 at typ_1p20V_25C, not "
                                           "sg13g2_nor2_2"):
        lvf.stats_of(tmp_path, "sg13g2_nor2_2", "typ_1p20V_25C")


def test_planned_first_round_is_what_refine_first_asks(kit, cell):
    """The printed plan counts the points of refine's first round, each with all its decks."""
    index = ([20e-12, 80e-12, 300e-12], [1e-15, 5e-15, 20e-15, 80e-15])
    asked = []

    def measure(points):
        asked.extend(points)
        return {point: {"q": 1.0} for point in points}

    from ogive import grid
    grid.refine(measure, *index, ["q"], max_rounds=0)
    decks, transients, _ = lvf.planned(kit, cell, SPEC, index)
    per_point = 1 + len(sensitivity.shifts(kit, cell.name, SPEC))
    assert decks["arc shifts, first round"] == len(asked) * per_point == (12 + 8 + 9 + 6) * per_point
    assert transients["arc shifts, first round"] == len(asked) * per_point * len(
        lvf.arc_edges(cell))


def missing(stats, ratio=1.01):
    """The stats with one slew sigma_lin table just past its refinement rule."""
    broken = json.loads(json.dumps(stats))
    broken["refinement"]["arcs"]["worst"]["111->011:sigma:slew"] = {
        "ratio": ratio, "point": [116e-12, 4.86e-15], "measured": 1.4933e-12,
        "interpolated": 1.568e-12}
    broken["refinement"]["arcs"]["converged"] = ratio <= 1
    return broken


def test_a_cell_whose_table_misses_is_left_out_in_either_order(stats):
    other = json.loads(json.dumps(stats))
    other["cell"] = "sg13g2_nor2_2"
    for first, second in ((missing(stats), other), (other, missing(stats))):
        passing, missed = lvf.split([first, second])
        assert [item["cell"] for item in passing] == ["sg13g2_nor2_2"]
        assert list(missed) == ["sg13g2_nand3_1"]
        assert "111->011:sigma:slew misses by 1.01 of its rule at 116.0 ps, 4.86 fF" in (
            missed["sg13g2_nand3_1"][0])
    passing, missed = lvf.split([missing(stats, ratio=1.0)])
    assert len(passing) == 1 and not missed


def test_lvf_from_stats_that_miss_writes_the_report_and_no_library(stats, tmp_path):
    from ogive import cli
    folder = tmp_path / "lib"
    lvf.write_stats(folder / "typ_1p20V_25C" / "sg13g2_nand3_1.stats.json", missing(stats))
    build = tmp_path / "build"
    status = cli.main(["--build", str(build), "lvf", "--cells", "sg13g2_nand3_1",
                       "--stats-from", str(folder)])
    assert status == 1
    assert not (build / "lib" / "combined" / "typ_1p20V_25C_lvf.lib").exists()
    text = (build / "report" / "lvf_typ_1p20V_25C.md").read_text()
    assert ("sg13g2_nand3_1 is left out of the LVF library. Tables that miss their refinement "
            "rule after the last round: 1.") in text
    assert "- arcs 111->011:sigma:slew misses by 1.01 of its rule" in text
    lvf.write_stats(folder / "typ_1p20V_25C" / "sg13g2_nand3_1.stats.json", stats)
    assert cli.main(["--build", str(build), "lvf", "--cells", "sg13g2_nand3_1",
                     "--stats-from", str(folder)]) == 0
    assert (build / "lib" / "combined" / "typ_1p20V_25C_lvf.lib").is_file()
    assert "left out" not in (build / "report" / "lvf_typ_1p20V_25C.md").read_text()
