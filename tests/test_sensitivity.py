"""sigma_lin: shift decks of every edge, the central difference, and a deck written here."""

import math
import re

import numpy as np
import pytest

from ogive.spice import Job, Runner, run_job
from ogive.variation import samples, sensitivity

RISE = "111->011"
# a linear input edge: 20% to 80% in one unit, from 0 to 1 over 5/3 of it
LINEAR = np.array([[0.0, 0.0], [5 / 6, 0.5], [5 / 3, 1.0]])


def test_central_difference_of_a_quadratic_response():
    # q(p) = a + b p + c p^2 at p = +1 and -1 sigma: (q+ - q-) / 2 = b whatever c is
    parts = {("XP0", "vt"): (2e-12, 5e-13), ("XP0", "l"): (-3e-12, 4e-12),
             ("XN0", "vt"): (1e-12, -2e-12)}
    shifted = {}
    for (device, kind), (b, c) in parts.items():
        for sign in (1, -1):
            shifted[(device, kind, sign)] = 100e-12 + b * sign + c * sign * sign
    linear = sensitivity.combine(100e-12, shifted)
    assert linear.parts == pytest.approx({key: b for key, (b, _) in parts.items()}, rel=1e-9)
    assert linear.sigma == pytest.approx(math.sqrt(4 + 9 + 1) * 1e-12, rel=1e-9)


def test_a_missing_shift_fails():
    with pytest.raises(samples.SampleError, match="XP0 vt has no -1 sigma run"):
        sensitivity.combine(1e-10, {("XP0", "vt", 1): 1.1e-10})
    with pytest.raises(samples.SampleError, match="XP0 l has no \\+1 sigma run"):
        sensitivity.combine(1e-10, {("XP0", "l", -1): 1.1e-10})
    with pytest.raises(samples.SampleError, match="not finite"):
        sensitivity.combine(math.nan, {("XP0", "l", -1): 1.1e-10, ("XP0", "l", 1): 1e-10})


def test_shift_decks_hold_every_edge_with_the_overrides_steps(kit, corner, spec, nand3):
    point = samples.Point(0, 371.3e-12, 58.8e-15)
    every = samples.edges(nand3)
    jobs = sensitivity.jobs_for(kit, corner, nand3, every, [point], spec)
    assert len(jobs) == 25
    for job in jobs:
        control = job.deck[job.deck.index(".control"):]
        assert control.count("\ntran ") == 14
        assert re.findall(r"\.param \w+ = (\S+)", job.deck) == ["0"] * 8
    vt = [job for job in jobs if job.tags["shift"] and job.tags["shift"].kind == "vt"]
    assert len(vt) == 12
    first = vt[0].deck
    assert first.count("alter @n.xdut.xcell.xp0.nsg13_lv_pmos[delvto] = 0.013\n") == 14
    assert "alter @n.xdut.xcell.xp0.nsg13_lv_pmos[delvto] = -0.013\n" in vt[1].deck
    lengths = [job for job in jobs if job.tags["shift"] and job.tags["shift"].kind == "l"]
    assert [job.tags["shift"].sign for job in lengths[:2]] == [1, -1]
    assert "XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=1.365e-07" in lengths[0].deck
    assert "XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=1.235e-07" in lengths[1].deck
    assert "xcell Y A B C VDD VSS ogive_shifted" in lengths[0].deck


def test_zero_shift_gives_the_nominal_to_the_last_digit(kit, corner, spec, nand3, tmp_path):
    point = samples.Point(0, 371.3e-12, 58.8e-15)
    chosen = samples.select(nand3, [RISE, "011->111"])
    shape = None
    runs = []
    for number, shift in enumerate((None, sensitivity.Shift("XP0", "vt", 1, 0.0),
                                    sensitivity.Shift("XP0", "l", 1, 0.0))):
        job = sensitivity.job_for(kit, corner, nand3, chosen, point, spec,
                                  samples.wave.load() if shape is None else shape, shift)
        values, _ = run_job(job, tmp_path / str(number), kit.environment(), str(kit.spiceinit))
        runs.append(values)
    assert runs[1] == runs[0]
    assert runs[2] == runs[0]


def own_deck(kit, corner, slew, load, sizes):
    """25 copies of nand3_1 A to Y rise in one transient, each shifted as the test says.

    Written here from the kit's netlist and spec/variation.toml's sigmas, apart from the
    product's writers. Copy 0 is the nominal, then per device Vt +1, Vt -1, L +1, L -1.
    """
    text = kit.cell_spice.read_text()
    body = re.search(r"^\.subckt sg13g2_nand3_1 .*?^\.ends", text, re.M | re.S).group(0)
    vdd = corner.vdd
    names = ["XP0", "XP1", "XP2", "XN1", "XN2", "XN0"]
    zero = "\n".join(f".param sg13g2_lv_{p}_{k}_mm = 0" for p in ("nmos", "pmos")
                     for k in ("dl", "delvto", "dw", "factuo"))
    lines = ["* test: 25 shifted copies of sg13g2_nand3_1",
             ".lib cornerMOSlv.lib mos_tt_mismatch", ".include sg13g2_stdcell.spice",
             f".temp {corner.temp:g}", ".option reltol=1e-4 abstol=1e-14",
             f"vdd vdd 0 {vdd}", f"vb b 0 {vdd}", f"vc c 0 {vdd}",
             f"va a 0 pwl(0 {vdd} 100p {vdd} {100e-12 + slew / 0.6:.6e} 0)"]
    copies, alters = [], []
    for name in [None] + names:
        for kind in ("vt", "l"):
            for sign in (1, -1):
                if name is None and (kind, sign) != ("vt", 1):
                    continue
                copies.append((name, kind, sign))
    for number, (name, kind, sign) in enumerate(copies):
        cell = f"t{number}"
        netlist = body.replace("sg13g2_nand3_1", cell, 1)
        if name is not None and kind == "l":
            length = 130e-9 + sign * 0.05 * 130e-9
            netlist = re.sub(rf"^({name} .*?)l=130.00n", rf"\g<1>l={length:.6e}", netlist,
                             flags=re.M)
        lines += [f".subckt w{number} Y A B C VDD VSS", zero, f"x Y A B C VDD VSS {cell}",
                  ".ends", netlist, f"x{number} y{number} a b c vdd 0 w{number}",
                  f"c{number} y{number} 0 {load:.6e}"]
        if name is not None and kind == "vt":
            polarity = "pmos" if name.startswith("XP") else "nmos"
            alters.append(f"alter @n.x{number}.x.{name.lower()}.nsg13_lv_{polarity}[delvto]"
                          f" = {sign * 0.013}")
    lines += [".control", "set num_threads=1", *alters,
              f"tran 0.5p {100e-12 + slew / 0.6 + 2e-9:.6e}",
              f"meas tran tin when v(a)={vdd / 2} fall=1"]
    lines += [f"meas tran y{number} when v(y{number})={vdd / 2} rise=1"
              for number in range(len(copies))]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), copies


def test_sigma_lin_against_a_deck_written_here(kit, corner, spec, nand3, tmp_path):
    slew, load = 371.3e-12, 58.8e-15
    deck, copies = own_deck(kit, corner, slew, load, None)
    names = ["tin"] + [f"y{number}" for number in range(len(copies))]
    values, _ = run_job(Job("own", deck, {name: None for name in names}), tmp_path / "own",
                        kit.environment(), str(kit.spiceinit))
    delays = {copy: values[f"y{number}"] - values["tin"] for number, copy in enumerate(copies)}
    parts = [(delays[(name, kind, 1)] - delays[(name, kind, -1)]) / 2
             for name, kind, sign in copies if name is not None and sign == 1]
    own = math.sqrt(sum(part * part for part in parts))

    step_one = {**spec, "decks": {**spec["decks"], "arcs": 1, "transitions": 1}}
    runner = Runner(kit, build=tmp_path / "product", progress=False)
    point = samples.Point(0, slew, load)
    found = sensitivity.measure(runner, kit, corner, nand3, samples.select(nand3, [RISE]),
                                [point], step_one, LINEAR)
    product = found[point][RISE]["delay"]
    print(f"sigma_lin: product {product.sigma * 1e12:.4f} ps, own deck {own * 1e12:.4f} ps; "
          f"nominal {product.nominal * 1e12:.3f} ps against {delays[copies[0]] * 1e12:.3f} ps")
    assert product.sigma == pytest.approx(own, rel=0.005)
