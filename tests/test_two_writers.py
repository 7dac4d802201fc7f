"""The characteriser's wrapper writer and the reference's give every device the same sigmas."""

import pytest

from ogive.checks import montecarlo
from ogive.variation import model


@pytest.mark.parametrize("cell", ["sg13g2_nand3_1", "sg13g2_o21ai_1", "sg13g2_mux2_1",
                                  "sg13g2_buf_1"])
def test_both_writers_give_every_device_the_same_sigmas(kit, cell):
    ours = {row["device"].name: (row["l"], row["vt"])
            for row in model.device_table(kit, cell, model.load_spec())}
    theirs = montecarlo.device_sigmas(kit, cell)
    assert sorted(ours) == sorted(theirs)
    for name, (length, threshold) in ours.items():
        assert length > 0 and threshold > 0
        # the reference writes its overrides to six digits, half a unit of which is 5e-6
        assert theirs[name][0] == pytest.approx(length, rel=5e-6), name
        assert theirs[name][1] == pytest.approx(threshold, rel=5e-6), name
