"""Mismatch overrides, wrapper, seeds, grids and sample bookkeeping, without ngspice."""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from ogive import waveform as wave
from ogive.cells import load_cell
from ogive.spice import SpiceError, parse_log
from ogive.variation import model, report, samples

LIBRARY = Path(__file__).parent.parent / "lib" / "typ_1p20V_25C"


def row_of(kit, cell, device, spec):
    return next(row for row in model.device_table(kit, cell, spec)
                if row["device"].name == device)


@pytest.mark.parametrize("cell, length", [("sg13g2_nand3_1", 6.5e-9), ("sg13g2_o21ai_1", 7.5e-9)])
def test_overrides(kit, spec, cell, length):
    values = model.overrides(kit, cell, spec)
    for polarity in ("nmos", "pmos"):
        assert values[f"sg13g2_lv_{polarity}_dl_mm"] == pytest.approx(length, rel=1e-12)
        assert values[f"sg13g2_lv_{polarity}_dw_mm"] == 0.0
        assert values[f"sg13g2_lv_{polarity}_factuo_mm"] == 0.0
    for row in model.device_table(kit, cell, spec):
        assert row["l"] == pytest.approx(length, rel=1e-12)
        assert row["vt"] == pytest.approx(0.013, rel=1e-12)


def test_vt_sigma_by_hand_against_the_report(kit, corner, spec):
    # mux2_1's most common PMOS is 1.0 um by 0.13 um and gets 13 mV, so XP0 at 0.84 um gets
    # 13 mV x sqrt(1.0 x 0.13 / (0.84 x 0.13)) = 14.184 mV
    by_hand = 0.013 * math.sqrt(1.0 * 0.13) / math.sqrt(0.84 * 0.13)
    row = row_of(kit, "sg13g2_mux2_1", "XP0", spec)
    assert row["vt"] == pytest.approx(by_hand, rel=1e-9)
    assert by_hand == pytest.approx(14.184e-3, abs=1e-6)
    text = report.text(kit, "sg13g2_mux2_1", spec, corner)
    assert re.search(r"^\| XP0 \| pmos \| 0\.840 \| 0\.130 \| 1 \| 1 \| 6\.500 \| 5\.00% \| "
                     r"14\.184 \|$", text, re.M)


def test_tie_break_takes_the_least_area(kit, spec):
    # buf_1 has one NMOS of 0.55 um and one of 0.74 um
    assert row_of(kit, "sg13g2_buf_1", "XN0", spec)["vt"] == pytest.approx(0.013, rel=1e-12)
    assert row_of(kit, "sg13g2_buf_1", "XN1", spec)["vt"] == pytest.approx(
        0.013 * math.sqrt(0.55 / 0.74), rel=1e-9)


def test_kit_draws_mismatch_as_assumed(kit, corner, spec):
    model.check_kit(kit, spec, corner)


def test_committed_report_is_current(kit, corner, spec):
    path = report.RESULTS / "variation_sg13g2_nand3_1.md"
    assert path.read_text() == report.text(kit, "sg13g2_nand3_1", spec, corner)


def test_wrapper_holds_the_overrides_and_the_unchanged_cell(kit, spec):
    values = model.overrides(kit, "sg13g2_nand3_1", spec)
    lines = model.wrapper(kit, "sg13g2_nand3_1", values).splitlines()
    assert lines[0] == ".subckt ogive_sg13g2_nand3_1 Y A B C VDD VSS"
    assert lines[-2:] == ["xcell Y A B C VDD VSS sg13g2_nand3_1", ".ends ogive_sg13g2_nand3_1"]
    written = dict(re.fullmatch(r"\.param (\w+) = (\S+)", line).groups() for line in lines[1:-2])
    assert {name: float(value) for name, value in written.items()} == pytest.approx(values,
                                                                                   rel=1e-8)


def test_seeds(spec):
    assert samples.seed(spec, "training", 0, 0) == 1
    assert samples.seed(spec, "training", 31, 99) == 1 + 31 * 1000 + 99
    assert samples.seed(spec, "dense", 2, 5) == 300001 + 2005
    seen = set()
    for kind in ("training", "dense"):
        for point in samples.points(spec, kind):
            for sample in range(spec[kind]["samples"]):
                seen.add(samples.seed(spec, kind, point.number, sample))
    assert len(seen) == 32 * 100 + 128 * 100
    with pytest.raises(samples.SampleError, match="stride"):
        samples.seed(spec, "training", 0, 1000)
    with pytest.raises(samples.SampleError, match="next seed range"):
        samples.seed(spec, "training", 100, 0)


def test_grids(spec):
    index = re.search(r'index_1 \("([^"]+)"\);\s*index_2 \("([^"]+)"\)',
                      (LIBRARY / "sg13g2_nand3_1.lib").read_text())
    slews = [float(value) for value in index.group(1).split(",")]
    loads = [float(value) for value in index.group(2).split(",")]
    for kind, counts in (("training", (8, 4)), ("dense", (16, 8))):
        table = spec[kind]
        assert (len(table["slews"]), len(table["loads"])) == counts
        assert (table["slews"][0], table["slews"][-1]) == (slews[0], slews[-1])
        assert (table["loads"][0], table["loads"][-1]) == (loads[0], loads[-1])
        steps = np.diff(np.log(table["slews"]))
        assert np.all(steps > 0) and np.all(np.diff(steps) < 0), "denser at slow slews"
        assert np.allclose(np.diff(np.log(table["loads"])), np.log(300) / (counts[1] - 1),
                           rtol=1e-3)
    assert len(samples.points(spec, "training")) == 32
    corners = samples.agreement(spec)
    training = spec["training"]
    wanted = [(0, 0), (4, 2), (-1, -1)]
    for point, (slew, load) in zip(corners, wanted):
        assert point.slew == pytest.approx(training["slews"][slew] * 1e-9)
        assert point.load == pytest.approx(training["loads"][load] * 1e-12)


def test_edges_of_nand3(kit, corner):
    cell = load_cell(kit, corner.name, "sg13g2_nand3_1")
    found = samples.edges(cell)
    assert sum(len(edge.switching) == 1 for edge in found) == 6
    assert sum(len(edge.switching) >= 2 for edge in found) == 8
    assert [edge.name for edge in samples.select(cell, ["111->011"])] == ["111->011"]
    with pytest.raises(samples.SampleError, match="no edge"):
        samples.select(cell, ["111->111"])


def test_sample_deck(kit, corner, spec):
    cell = load_cell(kit, corner.name, "sg13g2_nand3_1")
    point = samples.points(spec, "training")[9]
    shape = wave.load()
    job = samples.job_for(kit, corner, cell, samples.edges(cell), point, shape, spec,
                          "training", 7)
    deck = job.deck
    assert deck.startswith("* ogive sample: sg13g2_nand3_1 seed 9008 ")
    assert ".lib cornerMOSlv.lib mos_tt_mismatch\n" in deck and ".option seed=9008\n" in deck
    assert "seed 9008" in job.name and point.text in job.name
    control = deck[deck.index(".control"):]
    assert control.count("\ntran ") == 14 and control.count("destroy all") == 14
    assert control.count("alter @v") == 14 * 3
    # zero skew: each switching input is the same edge, so all cross at one instant
    three = control[control.index("edge 10: 111->000"):control.index("edge 11")]
    chosen = re.findall(r"alter @v(\w)\[pwl\] = \[ (.*) \]", three)
    assert len(chosen) == 3 and len({text for _, text in chosen}) == 1
    assert set(job.tags["crossings"][10]) == {job.tags["crossings"][10][0]}

    one = samples.job_for(kit, corner, cell, samples.select(cell, ["111->011"]), point, shape,
                          spec, "training", 7)
    draws = {f"d{number}_{kind}" for number in range(6) for kind in ("l", "vt")}
    assert one.deck.count("\ntran ") == 1 and set(one.expected) == {
        "e0_i", "e0_ta", "e0_a", "e0_s", "e0_v"} | draws
    # every device's drawn L and delvto are printed before the first edge
    assert one.deck.index("let d0_l = @n.xdut.xcell.xp0.nsg13_lv_pmos[l]") < one.deck.index(
        "\ntran ")
    assert one.tags["devices"] == ["XP0", "XP1", "XP2", "XN1", "XN2", "XN0"]
    nominal = samples.job_for(kit, corner, cell, samples.edges(cell), point, shape, spec,
                              "training")
    assert ".option seed" not in nominal.deck and "nominal" in nominal.name
    assert re.findall(r"\.param \w+ = (\S+)", nominal.deck) == ["0"] * 8
    assert "let d0_l" not in nominal.deck and nominal.tags["devices"] == []


def synthetic(job, delay=50e-12, slew=30e-12):
    values = {}
    for number, (edge, crossings) in enumerate(zip(job.tags["edges"], job.tags["crossings"])):
        for pin, crossing in zip(edge.switching, crossings):
            values[f"e{number}_t{pin.lower()}"] = crossing
        values[f"e{number}_a"] = crossings[0] + delay
        values[f"e{number}_s"] = slew
        values[f"e{number}_i"] = values[f"e{number}_v"] = 0.0
    for number, _ in enumerate(job.tags["devices"]):
        values[f"d{number}_l"] = 130e-9 + number * 1e-9
        values[f"d{number}_vt"] = 0.001 * number
    return values


@pytest.fixture(scope="module")
def small(kit, corner, spec):
    cell = load_cell(kit, corner.name, "sg13g2_nand3_1")
    grid = samples.points(spec, "training")[:2]
    jobs = samples.sample_jobs(kit, corner, cell, grid, spec, "training", samples=3,
                               chosen=samples.select(cell, ["111->011", "111->000"]))
    return jobs


def test_collect_gives_mean_and_sigma(small, corner):
    delays = iter([50e-12, 61e-12, 52e-12, 55e-12] * 2)
    results = [synthetic(job, next(delays)) for job in small]
    lines = []
    found = samples.collect(small, results, corner, 3, log=lines.append)
    assert lines == [f"{point.text}: 3 samples and 1 nominal" for point in found]
    entry = found[small[0].tags["point"]]["111->011"]
    assert entry.nominal_delay == pytest.approx(50e-12)
    assert entry.delays == pytest.approx([61e-12, 52e-12, 55e-12])
    assert entry.seeds == [1, 2, 3]
    assert entry.delay_mean == pytest.approx(56e-12)
    assert entry.delay_sigma == pytest.approx(np.std([61, 52, 55], ddof=1) * 1e-12)
    assert len(entry.draws) == 3 and entry.draws[0]["XN0"] == {"l": 135e-9, "delvto": 0.005}


def test_a_missing_draw_fails(small, corner):
    results = [synthetic(job) for job in small]
    del results[1]["d3_vt"]
    with pytest.raises(samples.SampleError, match=r"seed 1: no drawn 'd3_vt' of XN1"):
        samples.collect(small, results, corner, 3, log=lambda line: None)


def test_one_sample_short_fails(small, corner):
    jobs = [job for job in small if job.tags["seed"] != 1002]
    results = [synthetic(job) for job in jobs]
    with pytest.raises(samples.SampleError, match=r"point 1 .* has 2 samples, not 3"):
        samples.collect(jobs, results, corner, 3, log=lambda line: None)


def test_garbled_measurement_names_its_seed(small, corner):
    job = small[2]
    values = synthetic(job)
    log = "\n".join(f"{name} = {value:.6e}" for name, value in values.items())
    garbled = log.replace("e1_a = ", "e1_a = 4.2x-11 ")
    with pytest.raises(SpiceError, match=r"point 0 .* seed 2: measurement e1_a missing"):
        parse_log(garbled, job.expected, job.name)
    missing = "\n".join(line for line in log.splitlines() if not line.startswith("e0_s"))
    with pytest.raises(SpiceError, match=r"seed 2: measurement e0_s missing"):
        parse_log(missing, job.expected, job.name)

    results = [synthetic(each) for each in small]
    results[2]["e0_a"] = math.nan
    with pytest.raises(samples.SampleError, match=r"point 0 .* seed 2: unusable"):
        samples.collect(small, results, corner, 3, log=lambda line: None)
