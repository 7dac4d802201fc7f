"""Fits of the variation samples, their choice of form and their stats file, on made-up surfaces."""

import numpy as np
import pytest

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


def test_a_shift_recovers_a_known_offset_off_the_grid():
    found = found_of("111->011", shift=1.5e-12)
    figures = fit.figures(found, "111->011", "delay")
    model = fit.fit_figures(fit.form_named("shift", fit.CHOSEN[("delay", "shift")]), "shift",
                            figures)
    for slew, load in UNSEEN:
        value = fit.evaluate(model, [slew], [load], [[nominal(slew, load)]])[0, 0]
        assert value == pytest.approx(nominal(slew, load) + 1.5e-12, rel=1e-6)


def test_a_known_k_law_is_recovered_within_one_percent():
    # sigma is exactly k x sigma_lin at each point, with k a plane in log slew and log load
    slews, loads = np.meshgrid(SLEWS, LOADS, indexing="ij")
    u = fit.scaled(slews.ravel(), "log", SLEWS[0], SLEWS[-1])
    v = fit.scaled(loads.ravel(), "log", LOADS[0], LOADS[-1])
    law = 1.0 + 0.04 * u - 0.03 * v
    errors = 0.07 * law
    for name, expected in (("k plane, weighted", law), ("k constant, weighted",
                                                         np.full(law.shape, 0.98))):
        model = fit.fit(fit.form_named("k", name), slews.ravel(), loads.ravel(), expected,
                        errors)
        for slew, load in UNSEEN:
            want = (1.0 + 0.04 * fit.scaled([slew], "log", SLEWS[0], SLEWS[-1])[0]
                    - 0.03 * fit.scaled([load], "log", LOADS[0], LOADS[-1])[0]
                    if "plane" in name else 0.98)
            assert fit.evaluate(model, [slew], [load])[0, 0] == pytest.approx(want, rel=0.01)


def test_unknown_forms_fail():
    with pytest.raises(fit.FitError, match="no forms of kind 'sigma'"):
        fit.forms("sigma")
    with pytest.raises(fit.FitError, match="no k form named"):
        fit.form_named("k", "k cubic, weighted")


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
