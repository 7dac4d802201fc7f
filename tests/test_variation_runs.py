"""Sample decks in ngspice: the wrapper's local sigmas, seeds, and the delay sigma of one arc."""

import numpy as np
import pytest

from ogive import characterize
from ogive import waveform as wave
from ogive.spice import Job, Runner, run_job
from ogive.variation import model, samples, sensitivity

COPIES = 10
RISE = "111->011"


def copies_deck(kit, corner, spec, values, seed):
    # A falls with B and C high, into ten wrapped copies that share the inputs
    lines = [f"* ogive test: {COPIES} wrapped sg13g2_nand3_1 at seed {seed}",
             f".lib cornerMOSlv.lib {model.section(spec, corner)}",
             ".include sg13g2_stdcell.spice", f".temp {corner.temp:g}",
             f".option {characterize.OPTIONS}", f".option seed={seed}",
             model.wrapper(kit, "sg13g2_nand3_1", values),
             f"vdd vdd 0 {corner.vdd:g}", f"vb b 0 {corner.vdd:g}", f"vc c 0 {corner.vdd:g}",
             f"va a 0 pwl(0 {corner.vdd:g} 100p {corner.vdd:g} 200p 0)"]
    for copy in range(COPIES):
        lines += [f"x{copy} y{copy} a b c vdd 0 ogive_sg13g2_nand3_1", f"c{copy} y{copy} 0 10f"]
    lines += [".control", "set num_threads=1", "tran 0.5p 1n"]
    lines += [f"meas tran d{copy} trig v(a) val={corner.vdd / 2:g} fall=1 "
              f"targ v(y{copy}) val={corner.vdd / 2:g} rise=1" for copy in range(COPIES)]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def test_ten_wrapped_copies(kit, corner, spec, tmp_path):
    values = model.overrides(kit, "sg13g2_nand3_1", spec)
    expected = {f"d{copy}": None for copy in range(COPIES)}
    jobs = [Job(name=f"{COPIES} copies {name}", deck=copies_deck(kit, corner, spec, chosen, 5),
                expected=expected)
            for name, chosen in (("zero", model.zero(values)), ("real", values))]
    zero, real = Runner(kit, build=tmp_path, progress=False).run(jobs)
    assert len(set(zero.values())) == 1, zero
    assert np.std(list(real.values())) > 1e-12, real


def one_delay(kit, corner, spec, cell, chosen, point, seed, folder):
    job = samples.job_for(kit, corner, cell, chosen, point, wave.load(), spec, "training",
                          seed)
    values, _ = run_job(job, folder, kit.environment(), str(kit.spiceinit))
    return values["e0_a"] - values["e0_ta"]


def test_seeds_differ_and_repeat(kit, corner, spec, nand3, tmp_path):
    point = samples.Point(0, 100e-12, 10e-15)
    chosen = samples.select(nand3, [RISE])
    first = one_delay(kit, corner, spec, nand3, chosen, point, 0, tmp_path / "a")
    again = one_delay(kit, corner, spec, nand3, chosen, point, 0, tmp_path / "b")
    other = one_delay(kit, corner, spec, nand3, chosen, point, 1, tmp_path / "c")
    assert first == again
    assert abs(first - other) > 0.1e-12
    # the die does not depend on which edges its deck holds
    both = samples.select(nand3, [RISE, "011->111"])
    assert one_delay(kit, corner, spec, nand3, both, point, 0, tmp_path / "d") == first
    names = [edge.name for edge in samples.edges(nand3)]
    every = samples.select(nand3, [RISE] + [name for name in names if name != RISE])
    assert len(every) == 14
    assert one_delay(kit, corner, spec, nand3, every, point, 0, tmp_path / "e") == first


def test_nominal_die_is_the_arc_deck(kit, corner, spec, nand3, tmp_path):
    # the mismatch section at zero sigma against the plain section the NLDM tables use
    point = samples.Point(0, 100e-12, 10e-15)
    job = samples.job_for(kit, corner, nand3, samples.select(nand3, [RISE]), point,
                          wave.load(), spec, "training")
    values, _ = run_job(job, tmp_path / "nominal", kit.environment(), str(kit.spiceinit))
    run = next(run for run in characterize.arc_runs(nand3) if run.pin == "A")
    deck, expected = characterize.deck_for(kit, corner, nand3, run, [(point.slew, point.load)],
                                           wave.load())
    arc, _ = run_job(Job("arc", deck, expected), tmp_path / "arc", kit.environment(),
                     str(kit.spiceinit))
    assert values["e0_a"] - values["e0_ta"] == pytest.approx(arc["p0r_d"], rel=2e-4)


def test_delay_sigma_against_first_order(kit, corner, spec, nand3, tmp_path):
    # 100 dies of A to Y rise at 100 ps and 10 fF, at a point number past the 32 training
    # points, so the seeds are this test's own
    point = samples.Point(40, 100e-12, 10e-15)
    edge = samples.select(nand3, [RISE])
    runner = Runner(kit, build=tmp_path, progress=False)
    found = samples.measure(runner, kit, corner, nand3, [point], spec, "training", 100, edge,
                            log=lambda line: None)[point][RISE]
    simulated = runner.simulated
    samples.measure(runner, kit, corner, nand3, [point], spec, "training", 100, edge,
                    log=lambda line: None)
    assert runner.simulated == simulated, "a rerun finds every die in the cache"
    nominal, estimate, parts = sensitivity.estimate(runner, kit, corner, nand3, edge[0], point,
                                                    spec)
    print(f"100 dies: mean {found.delay_mean * 1e12:.2f} ps, sigma "
          f"{found.delay_sigma * 1e12:.3f} ps; nominal {nominal * 1e12:.2f} ps, first-order "
          f"sigma {estimate * 1e12:.3f} ps; parts (ps) "
          + ", ".join(f"{device} {kind} {value * 1e12:+.3f}"
                      for (device, kind), value in parts.items()))
    assert nominal == pytest.approx(found.nominal_delay, rel=1e-9)
    assert found.delay_sigma == pytest.approx(estimate, rel=0.25)
