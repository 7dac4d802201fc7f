"""The drawn-parameter check: a spread just past its chi-square limit fails, just inside passes."""

import numpy as np
import pytest

from ogive.variation import draws, model

CELL = "sg13g2_nand3_1"
COUNT = 400


def dies_with(kit, spec, ratios):
    """COUNT dies whose sample sigma is exactly ratio times the model's, per (device, param)."""
    values = model.overrides(kit, CELL, spec)
    generator = np.random.default_rng(5)
    dies = [{} for _ in range(COUNT)]
    for device in model.devices(kit, CELL):
        sigma = model.sigmas(device, values)
        for parameter, key, centre in (("l", "l", device.l), ("delvto", "vt", 0.0)):
            raw = generator.standard_normal(COUNT)
            raw = (raw - raw.mean()) / raw.std(ddof=1)
            drawn = centre + ratios.get((device.name, parameter), 1.0) * sigma[key] * raw
            for die, value in zip(dies, drawn):
                die.setdefault(device.name, {})[parameter] = float(value)
    return dies


def test_limits_widen_with_fewer_dies_and_more_tests():
    low, high = draws.limits(400, 12)
    assert low < 1 < high
    assert draws.limits(100, 12)[1] > high and draws.limits(400, 24)[1] > high
    with pytest.raises(draws.DrawError):
        draws.limits(2, 12)


@pytest.mark.parametrize("side", ["high", "low"])
def test_just_past_each_limit_fails_and_just_inside_passes(kit, spec, side):
    low, high = draws.limits(COUNT, 12)
    edge = high if side == "high" else low
    outside, inside = (edge * 1.001, edge * 0.999) if side == "high" else (edge * 0.999,
                                                                             edge * 1.001)
    with pytest.raises(draws.DrawError, match=r"XN0 delvto: drawn sigma"):
        draws.check(dies_with(kit, spec, {("XN0", "delvto"): outside}), kit, CELL, spec)
    found = draws.check(dies_with(kit, spec, {("XN0", "delvto"): inside}), kit, CELL, spec)
    assert len(found) == 12 and all(item.passed for item in found)


def test_failure_names_each_device_in_either_order(kit, spec):
    low, high = draws.limits(COUNT, 12)
    for first, second in (("XP0", "XN1"), ("XN1", "XP0")):
        dies = dies_with(kit, spec, {(first, "l"): high * 1.01, (second, "l"): low * 0.99})
        with pytest.raises(draws.DrawError, match="2 drawn spreads") as error:
            draws.check(dies, kit, CELL, spec)
        assert f"{first} l" in str(error.value) and f"{second} l" in str(error.value)


def test_a_missing_or_garbled_draw_fails(kit, spec):
    dies = dies_with(kit, spec, {})
    del dies[7]["XP2"]["l"]
    with pytest.raises(draws.DrawError, match="XP2: a die has no drawn l"):
        draws.check(dies, kit, CELL, spec)
    dies = dies_with(kit, spec, {})
    dies[3]["XN2"]["delvto"] = "1.2x-3"
    with pytest.raises(draws.DrawError, match="XN2: a die has no drawn delvto"):
        draws.check(dies, kit, CELL, spec)
    with pytest.raises(draws.DrawError, match="no dies"):
        draws.check([], kit, CELL, spec)
