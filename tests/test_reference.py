import math

import pytest

from ogive import waveform as wave

from ogive.cells import load_cell
from ogive.checks import agreement as ag
from ogive.checks import montecarlo as mc
from ogive.spice import Runner, SpiceError

# four values of mean 0 and sample sigma 1, so a scaled copy has exactly the sigma asked for
UNIT = [value / math.sqrt(5.0 / 3.0) for value in (-1.5, -0.5, 0.5, 1.5)]

POINT = (100e-12, 10e-15)
OTHER = (400e-12, 50e-15)


def samples(mean, sigma):
    return [mean + sigma * value for value in UNIT]


def judged(characteriser, reference, point=POINT):
    return ag.compare("nand3 A rise", {point: (characteriser, reference)})


# sigma bound

@pytest.mark.parametrize("share, passed", [(1.121, False), (1.119, True),
                                           (0.879, False), (0.881, True)])
def test_sigma_bound_on_either_side_of_the_reference(share, passed):
    result = judged(samples(100e-12, 10e-12 * share), samples(100e-12, 10e-12))
    assert result.worst("sigma").passed is passed
    assert result.passed is passed


def test_sigma_bound_scales_with_the_reference():
    wide, narrow = samples(100e-12, 11.25e-12), samples(100e-12, 10e-12)
    assert not judged(wide, narrow).passed
    # 1.25 ps off an 11.25 ps reference is 11.1%
    assert judged(narrow, wide).passed


def test_sigma_has_no_picosecond_floor():
    result = judged(samples(100e-12, 0.56e-12), samples(100e-12, 0.5e-12))
    assert not result.passed
    assert result.worst("sigma").error == pytest.approx(0.12)


# mean bound

@pytest.mark.parametrize("mean, passed", [(105.1e-12, False), (104.9e-12, True),
                                          (94.9e-12, False), (95.1e-12, True)])
def test_mean_within_five_percent(mean, passed):
    result = judged(samples(mean, 1e-12), samples(100e-12, 1e-12))
    assert result.worst("mean").passed is passed
    assert result.worst("mean").bound == pytest.approx(5e-12)


@pytest.mark.parametrize("mean, passed", [(22.01e-12, False), (21.99e-12, True),
                                          (17.99e-12, False), (18.01e-12, True)])
def test_mean_within_two_picoseconds(mean, passed):
    result = judged(samples(mean, 1e-12), samples(20e-12, 1e-12))
    assert result.worst("mean").passed is passed
    assert result.worst("mean").bound == pytest.approx(2e-12)


# worst point

@pytest.mark.parametrize("order", [(POINT, OTHER), (OTHER, POINT)])
def test_worst_point_is_the_largest_miss(order):
    sets = {POINT: (samples(103e-12, 10.5e-12), samples(100e-12, 10e-12)),
            OTHER: (samples(306e-12, 22.6e-12), samples(300e-12, 20e-12))}
    result = ag.compare("arc", {point: sets[point] for point in order})
    assert result.worst("mean").point == POINT
    assert result.worst("mean").passed
    assert result.worst("sigma").point == OTHER
    assert not result.passed


@pytest.mark.parametrize("order", [(POINT, OTHER), (OTHER, POINT)])
def test_worst_point_when_the_other_point_misses_more(order):
    sets = {POINT: (samples(106e-12, 12.5e-12), samples(100e-12, 10e-12)),
            OTHER: (samples(303e-12, 21e-12), samples(300e-12, 20e-12))}
    result = ag.compare("arc", {point: sets[point] for point in order})
    assert result.worst("mean").point == POINT
    assert result.worst("sigma").point == POINT
    assert not result.worst("mean").passed and not result.worst("sigma").passed


def test_too_few_or_unspread_samples_fail():
    with pytest.raises(ag.AgreementError, match="fewer"):
        judged(samples(1e-10, 1e-11)[:3], samples(1e-10, 1e-11))
    with pytest.raises(ag.AgreementError, match="spread"):
        judged(samples(1e-10, 1e-11), [1e-10] * 4)
    with pytest.raises(ag.AgreementError, match="finite"):
        judged(samples(1e-10, 1e-11), samples(1e-10, 1e-11)[:3] + [math.nan])


# false-miss chance

def test_false_miss_chance_by_hand():
    # 100 dies against 400 copies, kurtosis 3: relative variances 2/400 and 2/1600.
    # high side z = 0.12 / sqrt(0.005 + 1.12^2 * 0.00125) = 1.480692, Q = 0.069344
    # low side  z = 0.12 / sqrt(0.005 + 0.88^2 * 0.00125) = 1.553341, Q = 0.060171
    assert ag.sigma_miss_chance(3.0, 100, 3.0, 400) == pytest.approx(0.129515, abs=2e-6)
    # sigma 20 ps, mean bound 5 ps: z = 5 / (20 * sqrt(1/100 + 1/400)) = 2.236068, 2Q = 0.025347
    assert ag.mean_miss_chance(20e-12, 100, 20e-12, 400, 5e-12) == pytest.approx(0.025347,
                                                                                   abs=2e-6)


def test_run_chance_is_the_sum_over_comparisons():
    first = judged(samples(100e-12, 10e-12), samples(100e-12, 10e-12))
    second = judged(samples(300e-12, 20e-12), samples(300e-12, 20e-12), OTHER)
    # the four-value samples have a kurtosis of 1.64
    kurtosis = (1.5 ** 4 + 0.5 ** 4) / 2 / ((1.5 ** 2 + 0.5 ** 2) / 2) ** 2
    assert first.comparisons[1].characteriser.kurtosis == pytest.approx(kurtosis)
    expected = sum(ag.mean_miss_chance(sigma, 4, sigma, 4, bound)
                   for sigma, bound in ((10e-12, 5e-12), (20e-12, 15e-12)))
    expected += 2 * ag.sigma_miss_chance(kurtosis, 4, kurtosis, 4)
    assert ag.false_miss_chance([first, second]) == pytest.approx(min(1.0, expected))
    assert "false-miss chance over 4 comparisons" in ag.summary([first, second])[-1]


def test_sizing_keeps_the_chance_below_the_limit():
    plan = [ag.Planned(mean=100e-12, sigma=8e-12)] * 6
    sizing = ag.size(plan, die_seconds=2.0, copy_seconds=0.25)
    assert sizing.chance < ag.FALSE_MISS_LIMIT
    assert ag.planned_chance(plan, sizing.characteriser, sizing.reference - 200) \
        >= ag.FALSE_MISS_LIMIT


# wrapper and seeds

@pytest.mark.parametrize("cell, length", [("sg13g2_nand3_1", 6.5e-9),
                                          ("sg13g2_o21ai_1", 7.5e-9)])
def test_every_device_sigma(kit, cell, length):
    found = mc.device_sigmas(kit, cell)
    assert len(found) == 6
    for l_sigma, vt_sigma in found.values():
        assert l_sigma == pytest.approx(length)
        assert vt_sigma == pytest.approx(0.013, rel=1e-5)


def test_equally_common_sizes_follow_the_tie_break(kit):
    found = mc.device_sigmas(kit, "sg13g2_buf_1")
    devices = {device["name"]: device for device in kit.subcircuit_devices("sg13g2_buf_1")}
    for polarity in ("nmos", "pmos"):
        names = [name for name in found if devices[name]["model"] == f"sg13_lv_{polarity}"]
        least = min(names, key=lambda name: devices[name]["w"] * devices[name]["l"])
        assert found[least][1] == pytest.approx(0.013, rel=1e-5)
        assert all(found[name][1] < 0.013 for name in names if name != least)
    with pytest.raises(mc.ReferenceError, match="tie_break"):
        mc.device_sigmas(kit, "sg13g2_buf_1", dict(mc.read_spec(), tie_break=None))
    assert mc.device_sigmas(kit, "sg13g2_nand3_1", dict(mc.read_spec(), tie_break=None))


def test_wrapper_holds_local_overrides(kit):
    text = mc.wrapper(kit, "sg13g2_nand3_1", mc.read_spec())
    assert text.splitlines()[0] == ".subckt ogive_sg13g2_nand3_1 Y A B C VDD VSS"
    assert ".param sg13g2_lv_nmos_dl_mm=6.5e-09" in text
    assert ".param sg13g2_lv_pmos_delvto_mm=0.00496048" in text
    assert ".param sg13g2_lv_nmos_factuo_mm=0" in text
    assert "xcell Y A B C VDD VSS sg13g2_nand3_1" in text


def test_no_two_decks_share_a_seed():
    spec = mc.read_spec()
    seeds = [mc.seed(spec, point, deck) for point in range(12) for deck in range(8)]
    assert len(set(seeds)) == len(seeds)
    assert min(seeds) == 100001
    with pytest.raises(mc.ReferenceError):
        mc.seed(spec, 200, 0)
    with pytest.raises(mc.ReferenceError):
        mc.seed(spec, 0, 1000)


# reference log

def three_copy_job(kit, corner):
    cell = load_cell(kit, corner.name, "sg13g2_nand3_1")
    return mc.jobs(kit, corner, cell, mc.arc(cell, "A", "rise"), 0, *POINT, 1, copies=3)[0]


def three_copy_log():
    lines = []
    for copy in range(3):
        lines += [f"c{copy}_i               =  1.000000e-03",
                  f"c{copy}_d               =  {95 + copy}.12e-12 targ=  2.1e-10 trig=  1.1e-10",
                  f"c{copy}_s               =  {69 + copy}.5e-12 targ=  2.4e-10 trig=  1.7e-10",
                  f"c{copy}_v               =  1.200000e+00"]
    return "\n".join(lines) + "\n"


def test_reference_log_gives_every_copy(kit, corner):
    found = mc.read_log(three_copy_job(kit, corner), three_copy_log())
    assert found["delay"] == pytest.approx([95.12e-12, 96.12e-12, 97.12e-12])
    assert found["slew"] == pytest.approx([69.5e-12, 70.5e-12, 71.5e-12])


@pytest.mark.parametrize("old, new, copy", [
    ("c1_d               =  96.12e-12 targ=  2.1e-10 trig=  1.1e-10\n", "", 1),
    ("c2_s               =  71.5e-12", "c2_s               =  7.1.5e-12", 2),
    ("c0_d               =  95.12e-12 targ=  2.1e-10 trig=  1.1e-10\n",
     "meas tran c0_d trig v(a) val=0.6 td=7.8e-11 fall=1 targ v(out0) val=0.6 td=7.8e-11 "
     "rise=1 failed!\n", 0),
])
def test_missing_or_garbled_copy_names_its_seed(kit, corner, old, new, copy):
    text = three_copy_log()
    assert old in text
    with pytest.raises(mc.ReferenceError, match=rf"seed 100001.*copy {copy}\b"):
        mc.read_log(three_copy_job(kit, corner), text.replace(old, new))


def test_zero_sigma_copies_are_equal(kit, corner, tmp_path):
    cell = load_cell(kit, corner.name, "sg13g2_nand3_1")
    zero = dict(mc.read_spec(), l_relative_sigma=0.0, vt_sigma=0.0)
    jobs = mc.jobs(kit, corner, cell, mc.arc(cell, "A", "rise"), 0, *POINT, 1, spec=zero,
                   copies=10)
    runner = Runner(kit, build=tmp_path, workers=1, progress=False)
    found = mc.run(runner, jobs)[(jobs[0].tags["arc"], *POINT)]
    assert len(found["delay"]) == 10 and found["seeds"] == [100001]
    assert max(found["delay"]) - min(found["delay"]) < 1e-16
    assert 50e-12 < found["delay"][0] < 200e-12


class FailingRunner:
    def __init__(self, message):
        self.message = message

    def run(self, jobs, label=""):
        raise SpiceError(self.message.format(name=jobs[0].name))


class ShortRunner:
    def run(self, jobs, label=""):
        values = {f"c{copy}_{kind}": 1e-10 for copy in range(3) for kind in "disv"}
        del values["c2_d"]
        return [values]


def test_failed_run_names_seed_point_and_copy(kit, corner):
    job = three_copy_job(kit, corner)
    runner = FailingRunner("1 of 1 decks failed; first: {name} (longer): measurement c1_s "
                           "failed (kept in build/failed/x)")
    with pytest.raises(mc.ReferenceError,
                       match=r"point 0 \(slew 100 ps, load 10 fF\) seed 100001.*copy 1, output"):
        mc.run(runner, [job])


def test_copy_missing_from_a_result_is_an_error(kit, corner):
    with pytest.raises(mc.ReferenceError, match=r"seed 100001: copy 2 has no delay"):
        mc.run(ShortRunner(), [three_copy_job(kit, corner)])


def test_kurtosis_of_normal_samples_is_three():
    import numpy as np

    draws = np.random.default_rng(7).standard_normal(100000)
    found = ag.statistics(draws.tolist())
    assert found.kurtosis == pytest.approx(3.0, abs=0.05)
    assert found.sigma == pytest.approx(1.0, abs=0.01)


# zero-skew transitions

def test_transition_names_and_refusals(kit, corner):
    cell = load_cell(kit, corner.name, "sg13g2_nand3_1")
    item = mc.zero_skew(cell, "000->111")
    assert (item.output_edge, item.switching) == ("fall", ["A", "B", "C"])
    assert mc.zero_skew(cell, "111->010").output_edge == "rise"
    for name, message in (("011->100", "does not change"), ("111->011", "fewer than two"),
                          ("11->000", "not a transition"), ("112->000", "other than 0 or 1")):
        with pytest.raises(mc.ReferenceError, match=message):
            mc.zero_skew(cell, name)


def test_transition_inputs_share_one_source_a_direction(kit, corner):
    cell = load_cell(kit, corner.name, "sg13g2_nand3_1")
    text, _ = mc.transition_deck(kit, corner, cell, mc.zero_skew(cell, "111->010"), *POINT,
                                 100001, mc.read_spec(), wave.load(), copies=2)
    assert "\nxc0 out0 in_fall b in_fall vdd 0 ogive_sg13g2_nand3_1\n" in text
    assert "\nvb b 0 1.2\n" in text and "in_rise" not in text


def test_transition_at_zero_sigma_against_the_characteriser(kit, corner, tmp_path):
    from ogive.spice import run_job
    from ogive.variation import model, samples

    cell = load_cell(kit, corner.name, "sg13g2_nand3_1")
    zero = dict(mc.read_spec(), l_relative_sigma=0.0, vt_sigma=0.0)
    item = mc.zero_skew(cell, "000->111")
    jobs = mc.jobs(kit, corner, cell, item, 0, *POINT, 1, spec=zero, copies=3)
    runner = Runner(kit, build=tmp_path / "reference", workers=1, progress=False)
    found = mc.run(runner, jobs)[(item, *POINT)]["delay"]
    assert max(found) - min(found) < 1e-16

    # the characteriser's nominal die of the same transition, written apart
    spec = model.load_spec()
    job = samples.job_for(kit, corner, cell, samples.select(cell, ["000->111"]),
                          samples.Point(0, *POINT), wave.load(), spec, "training")
    values, _ = run_job(job, tmp_path / "die", kit.environment(), str(kit.spiceinit))
    theirs = values["e0_a"] - values["e0_ta"]
    assert found[0] == pytest.approx(theirs, rel=0.005)
