"""The agreement run's verdict, seeds and reports, on made-up samples."""

import numpy as np
import pytest

from ogive.checks import agreement
from ogive.variation import model, samples, training


def normal(mean, sigma, count, seed):
    return (mean + sigma * np.random.default_rng(seed).standard_normal(count)).tolist()


def compared(dies_sigma, copies_sigma, dies=600, copies=1600):
    point = (633.4e-12, 44.81e-15)
    return agreement.compare("sg13g2_nand3_1 A to Y rise", {
        point: (normal(427e-12, dies_sigma, dies, 1), normal(427e-12, copies_sigma, copies, 2))})


def test_a_sigma_miss_is_named():
    missed = training.failures({"rise": compared(40e-12, 24e-12)})
    assert missed == ["sg13g2_nand3_1 A to Y rise misses its sigma bound at its worst point"]


def test_a_mean_miss_is_named():
    point = (633.4e-12, 44.81e-15)
    item = agreement.compare("sg13g2_nand3_1 A to Y rise", {
        point: (normal(460e-12, 24e-12, 600, 1), normal(427e-12, 24e-12, 1600, 2))})
    assert training.failures({"rise": item}) == [
        "sg13g2_nand3_1 A to Y rise misses its mean bound at its worst point"]


def test_too_few_samples_fail_by_their_chance():
    assert training.failures({"rise": compared(24e-12, 24e-12)}) == []
    missed = training.failures({"rise": compared(24e-12, 24e-12, dies=60, copies=60)})
    assert any("false-miss chance" in line for line in missed)


def test_reference_numbers_differ_for_every_point_and_edge():
    spec = model.load_spec()
    numbers = [training.reference_number(spec, point, edge)
               for edge in training.ARCS for point in samples.agreement(spec)]
    assert sorted(numbers) == list(range(len(numbers)))
    with pytest.raises(training.TrainingError, match="no agreement point"):
        training.reference_number(spec, samples.points(spec, "training")[2], "rise")


def test_unknown_edge_fails(kit, corner):
    from ogive.cells import load_cell

    cell = load_cell(kit, corner.name, "sg13g2_nand3_1")
    with pytest.raises(training.TrainingError, match="not among"):
        training.agreement_run(None, kit, corner, cell, model.load_spec(), 10, 1,
                               chosen_edges=["up"])


def test_the_agreement_run_fails_when_its_dies_draws_miss_the_model(kit, corner, monkeypatch):
    """The dies' drawn spreads are checked before any reference deck runs."""
    from ogive.cells import load_cell
    from ogive.variation import draws
    from test_draws import COUNT, dies_with

    cell = load_cell(kit, corner.name, "sg13g2_nand3_1")
    spec = model.load_spec()
    _, high = draws.limits(COUNT, 12)
    drawn = dies_with(kit, spec, {("XP1", "delvto"): high * 1.01})
    point = samples.agreement(spec)[0]
    edge = samples.select(cell, [training.ARCS["rise"]])[0].name
    found = {point: {edge: samples.EdgeSamples(seeds=list(range(COUNT)), delays=[1e-11] * COUNT,
                                               slews=[1e-11] * COUNT, nominal_delay=1e-11,
                                               nominal_slew=1e-11, draws=drawn)}}

    class Runner:
        simulated = hits = 0
        workers = 1

        def run(self, jobs, label=""):
            assert label == "agreement dies", f"{label} ran before the draws were checked"
            return [None] * len(jobs)

    monkeypatch.setattr(samples, "collect", lambda *arguments: found)
    with pytest.raises(draws.DrawError, match="XP1 delvto"):
        training.agreement_run(Runner(), kit, corner, cell, spec, 10, 1, chosen_points=[0],
                               chosen_edges=["rise"], log=lambda line: None)
