import dataclasses
import re
from pathlib import Path

import pytest

from ogive import design_deck
from ogive import waveform as wave
from ogive.design_deck import DesignError
from ogive.gatelevel import read_mapped
from ogive.spice import Runner, SpiceError

CASE = Path(__file__).parent / "cases" / "design_deck" / "small.v"
PS = 1e-12

# dp.q[0] rises with sel and dp.q[1] low: it reaches _2_ both directly and through _0_ and
# _1_, and _4_ stays high because dp.q[1] holds the o21ai high
STATE = {"sel": 0, "dp.q[0]": 0, "dp.q[1]": 0}
LAUNCH = "dp.q[0]"
PATH = {"_0_": "fall", "_1_": "rise", "_2_": "fall", "_3_": "fall", "y": "rise"}


@pytest.fixture(scope="module")
def design():
    return read_mapped(CASE.read_text(), str(CASE))


def render(kit, corner, design, state=STATE, launch=LAUNCH, edge="rise", nets=PATH):
    return design_deck.deck_for(kit, corner, design, state, launch, edge, 100 * PS,
                                wave.load(), nets)


# the deck

def test_every_instance_once(kit, corner, design):
    deck, _ = render(kit, corner, design)
    for instance in design.instances:
        assert len(re.findall(rf"^x{instance.name} ", deck, re.M)) == 1, instance.name
    assert deck.startswith("* ogive design: small at typ_1p20V_25C")


def test_sources_hold_their_state(kit, corner, design):
    deck, _ = render(kit, corner, design, state={**STATE, "dp.q[1]": 1},
                     nets={"_0_": "fall"})
    assert "\nvsel sel 0 0\n" in deck
    assert "\nvdp_q_1 dp_q_1 0 1.2\n" in deck
    assert not re.search(r"^vclk ", deck, re.M)


def test_launch_carries_the_edge(kit, corner, design):
    deck, _ = render(kit, corner, design)
    pwl = re.search(r"^vdp_q_0 dp_q_0 0 pwl\((.*)\)$", deck, re.M).group(1).split()
    levels = [float(level) for level in pwl[1::2]]
    assert levels[0] == 0 and levels[-1] == 1.2 and levels == sorted(levels)
    assert deck.count("\ntran ") == 1

    deck, _ = render(kit, corner, design, state={**STATE, "dp.q[0]": 1}, edge="fall",
                     nets={"_0_": "rise"})
    pwl = re.search(r"^vdp_q_0 dp_q_0 0 pwl\((.*)\)$", deck, re.M).group(1).split()
    assert float(pwl[1]) == 1.2 and float(pwl[-1]) == 0


def test_data_pins_see_a_flip_flop(kit, corner, design):
    deck, _ = render(kit, corner, design)
    ports = kit.subcircuit_ports("sg13g2_dfrbpq_1")
    for name, data in (("_11_", "_4_"), ("_12_", "_3_")):
        nodes = re.search(rf"^x{name} (.*) sg13g2_dfrbpq_1$", deck, re.M).group(1).split()
        pins = dict(zip(ports, nodes))
        assert pins == {"Q": f"q{name}", "CLK": "0", "D": data, "RESET_B": "vdd",
                        "VDD": "vdd", "VSS": "0"}


def test_every_net_is_measured(kit, corner, design):
    deck, expected = render(kit, corner, design)
    for net, edge in PATH.items():
        assert re.search(rf"^meas tran delay_{net} .* targ v\({net}\) .* {edge}=LAST$", deck,
                         re.M), net
        assert re.search(rf"^meas tran slew_{net} ", deck, re.M), net
        assert expected[f"end_{net}"][0] == (1.2 if edge == "rise" else 0.0)


# one ngspice run

@pytest.fixture(scope="module")
def runner(kit, tmp_path_factory):
    return Runner(kit, build=tmp_path_factory.mktemp("design"), workers=1, progress=False)


def test_path_switches_in_order(kit, corner, design, runner):
    jobs = design_deck.jobs_for(kit, corner, design, STATE, LAUNCH, "rise", [100 * PS],
                                wave.load(), PATH)
    found = design_deck.arrivals(jobs[0], runner.run(jobs)[0])
    delays = [found[net][0] for net in PATH]
    assert delays == sorted(delays) and delays[0] > 0
    assert all(0 < slew < 200 * PS for _, slew in found.values())


def test_net_that_holds_fails_by_name(kit, corner, design, runner):
    jobs = design_deck.jobs_for(kit, corner, design, STATE, LAUNCH, "rise", [100 * PS],
                                wave.load(), {"_3_": "fall", "_4_": "fall"})
    # We drop the longer deck: it fails the same way and takes four times as long.
    job = dataclasses.replace(jobs[0], longer=None)
    with pytest.raises(SpiceError, match="measurement delay__4_ failed"):
        runner.run([job])


# garbled input

@pytest.mark.parametrize("state, launch, edge, nets, message", [
    ({"dp.q[0]": 0, "dp.q[1]": 0}, LAUNCH, "rise", PATH, "no level for source sel"),
    ({**STATE, "clk": 0}, LAUNCH, "rise", PATH, "sets clk, which is not a source"),
    ({**STATE, "sel": 2}, LAUNCH, "rise", PATH, "not 0 or 1"),
    (STATE, "_0_", "rise", PATH, "launch _0_ is not a source"),
    (STATE, LAUNCH, "fall", PATH, "cannot fall from its state 0"),
    (STATE, LAUNCH, "up", PATH, "is not rise or fall"),
    (STATE, LAUNCH, "rise", {**PATH, "_9_": "rise"}, "_9_ is no gate output"),
    (STATE, LAUNCH, "rise", {**PATH, "sel": "rise"}, "sel is no gate output"),
    (STATE, LAUNCH, "rise", {"y": "high"}, "not rise or fall"),
    (STATE, LAUNCH, "rise", {}, "no nets"),
    (STATE, "dp.q[1]", "rise", {"_0_": "fall"}, "_0_ does not depend on dp.q"),
])
def test_bad_request_fails(kit, corner, design, state, launch, edge, nets, message):
    with pytest.raises(DesignError, match=re.escape(message)):
        render(kit, corner, design, state, launch, edge, nets)


@pytest.mark.parametrize("old, new, message", [
    (".B(sel)", ".B(_9_)", "reads _9_, which nothing drives"),
    ("sg13g2_nor2_2", "sg13g2_nor9_2", "unknown cell sg13g2_nor9_2"),
    (".C(1'b1)", ".D(1'b1)", "has no pin D"),
    (".A2(1'b1),", "", "leaves A2 unconnected"),
    (".Y(_4_)", ".Y(_3_)", "drives _3_, which has a driver"),
    (".A(\\dp.q [0]),\n    .Y(_0_)", ".A(_2_),\n    .Y(_0_)", "loop"),
])
def test_bad_netlist_fails(kit, corner, old, new, message):
    text = CASE.read_text()
    assert old in text
    design = read_mapped(text.replace(old, new, 1), "garbled")
    with pytest.raises(DesignError, match=re.escape(message)):
        render(kit, corner, design)
