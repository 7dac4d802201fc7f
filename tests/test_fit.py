"""Fits of the variation samples, their choice of form and their stats file, on made-up surfaces."""

import json

import numpy as np
import pytest

from ogive.cells import load_cell
from ogive.variation import fit, model, samples

SPEC = model.load_spec()
SLEWS = np.array(SPEC["training"]["slews"]) * 1e-9
LOADS = np.array(SPEC["training"]["loads"]) * 1e-12

# off the training grid in both axes, and in the last interval of each axis
UNSEEN = [(0.45e-9, 0.02e-12), (2.2e-9, 0.02e-12), (0.45e-9, 0.15e-12), (2.2e-9, 0.15e-12)]


def nominal(slew, load):
    return 20e-12 + 0.04 * slew + 4000 * load


def sigma(slew, load):
    """Sigma over nominal runs from about 5% at fast slews to 26% at slow slews and light loads."""
    return np.sqrt((0.013 * slew) ** 2 + (0.05 * (20e-12 + 4000 * load)) ** 2)


def standard(count=100, seed=1):
    draw = np.random.default_rng(seed).standard_normal(count)
    return (draw - draw.mean()) / draw.std(ddof=1)


def found_of(name, shift=1e-12):
    draw = standard()
    found = {}
    for number, (slew, load) in enumerate((s, l) for s in SLEWS for l in LOADS):
        base = nominal(slew, load)
        spread = sigma(slew, load)
        found[samples.Point(number, slew, load)] = {name: samples.EdgeSamples(
            seeds=list(range(len(draw))), delays=list(base + shift + spread * draw),
            slews=list(2 * base + spread * draw), nominal_delay=base, nominal_slew=2 * base)}
    return found


@pytest.fixture(scope="module")
def cell(kit):
    return load_cell(kit, "typ_1p20V_25C", "sg13g2_nand3_1")


@pytest.fixture(scope="module")
def stats(cell):
    return fit.fit_cell(found_of("111->011"), cell=cell, corner="typ_1p20V_25C")


def test_a_known_surface_is_recovered_off_the_grid(stats):
    entry = stats["edges"]["111->011"]
    for slew, load in UNSEEN:
        value = fit.evaluate(entry["delay"]["sigma"], [slew], [load])[0, 0]
        assert value == pytest.approx(sigma(slew, load), rel=1e-6)
        mean = fit.evaluate(entry["delay"]["mean"], [slew], [load], [[nominal(slew, load)]])
        assert mean[0, 0] == pytest.approx(nominal(slew, load) + 1e-12, rel=1e-6)


def test_a_varying_ratio_is_not_taken_as_a_fixed_fraction(stats):
    values = fit.evaluate(stats["edges"]["111->011"]["delay"]["sigma"], SLEWS, LOADS)
    ratios = values / nominal(*np.meshgrid(SLEWS, LOADS, indexing="ij"))
    assert ratios.min() < 0.06 and ratios.max() > 0.2
    assert np.allclose(values, sigma(*np.meshgrid(SLEWS, LOADS, indexing="ij")), rtol=1e-6)


def test_evaluation_at_a_training_point_gives_the_fitted_value(stats, tmp_path):
    path = fit.write_stats(tmp_path / "sg13g2_nand3_1.stats.json", stats)
    entry = fit.read_stats(path)["edges"]["111->011"]
    assert entry["pins"] == ["A"] and entry["side"] == {"B": 1, "C": 1}
    assert entry["output"] == "rise" and entry["kind"] == "arc"
    value = fit.evaluate(entry["delay"]["sigma"], SLEWS[3:4], LOADS[2:3])[0, 0]
    assert value == pytest.approx(sigma(SLEWS[3], LOADS[2]), rel=1e-9)


def test_a_direct_mean_recovers_a_smooth_surface():
    slews, loads = np.meshgrid(SLEWS, LOADS, indexing="ij")
    surface = 30e-12 * (slews / 1e-10) ** 0.4 * (1 + loads / 1e-14) ** 0.8
    form = fit.form_named("mean", fit.CHOSEN[("delay", "mean")])
    fitted = fit.fit(form, slews.ravel(), loads.ravel(), surface.ravel(),
                     1e-3 * surface.ravel())
    for slew, load in UNSEEN:
        expected = 30e-12 * (slew / 1e-10) ** 0.4 * (1 + load / 1e-14) ** 0.8
        assert fit.evaluate(fitted, [slew], [load])[0, 0] == pytest.approx(expected, rel=0.02)


def score(name, worst, fold_rms=0.1):
    return fit.Score(name, worst=worst, rms=0.1, sampling=0.07, fold_worst=0.3,
                     fold_rms=fold_rms, where=(1e-10, 1e-14))


def test_the_form_of_least_worst_error_is_picked_in_either_order():
    assert fit.best([score("a", 0.10), score("b", 0.20)]).form == "a"
    assert fit.best([score("b", 0.20), score("a", 0.10)]).form == "a"
    assert fit.best([score("a", 0.30), score("b", 0.20)]).form == "b"
    assert fit.best([score("b", 0.20), score("a", 0.30)]).form == "b"
    assert fit.best([score("a", 0.2, 0.12), score("b", 0.2, 0.11)]).form == "b"


def test_the_training_shaped_subset_holds_both_ends():
    slews = np.array(SPEC["dense"]["slews"])
    loads = np.array(SPEC["dense"]["loads"])
    mask = fit.training_like(slews, loads)
    assert mask.sum() == 32 and mask.any(axis=1).sum() == 8 and mask.any(axis=0).sum() == 4
    assert mask[0, 0] and mask[-1, -1]


def test_a_missing_stats_file_fails(tmp_path):
    with pytest.raises(fit.FitError, match="missing"):
        fit.read_stats(tmp_path / "sg13g2_nand3_1.stats.json")


def test_a_garbled_stats_file_fails(stats, tmp_path):
    path = tmp_path / "sg13g2_nand3_1.stats.json"
    path.write_text('{"format": "ogive-stats 1", "edges": {')
    with pytest.raises(fit.FitError, match="sg13g2_nand3_1.stats.json"):
        fit.read_stats(path)

    broken = json.loads(json.dumps(stats))
    broken["edges"]["111->011"]["delay"]["sigma"]["coefficients"].pop()
    path.write_text(json.dumps(broken))
    with pytest.raises(fit.FitError, match=r"stats.json edge 111->011 delay sigma"):
        fit.read_stats(path)

    del broken["edges"]["111->011"]["slew"]
    path.write_text(json.dumps(broken))
    with pytest.raises(fit.FitError, match="edge 111->011"):
        fit.read_stats(path)
