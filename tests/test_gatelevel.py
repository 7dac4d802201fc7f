from pathlib import Path

import pytest

from ogive import gatelevel
from ogive.cells import load_cell
from ogive.gatelevel import Logic, NetlistError

CASES = Path(__file__).parent / "cases" / "gatelevel"
CELLS = ["sg13g2_nand3_1", "sg13g2_nor2_2", "sg13g2_a21oi_1", "sg13g2_o21ai_1",
         "sg13g2_mux2_1", "sg13g2_inv_8", "sg13g2_buf_1"]
PS = 1e-12
DELAYS = {"sg13g2_nand3_1": 30 * PS, "sg13g2_nor2_2": 40 * PS, "sg13g2_inv_8": 10 * PS}


@pytest.fixture(scope="module")
def functions(kit, corner):
    return {name: load_cell(kit, corner.name, name) for name in CELLS}


def case(name, old=None, new=None):
    text = (CASES / name).read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    return text


def logic_of(functions, name, old=None, new=None):
    return Logic(gatelevel.read_mapped(case(name, old, new), name), functions)


# reading

def test_read_mapped_bus_escaped_assign_constant():
    design = gatelevel.read_mapped(case("bus_escaped.v"))
    assert design.name == "bus_escaped"
    assert design.inputs == ["clk", "a[1]", "a[0]"]
    assert design.outputs == ["y[1]", "y[0]", "z"]
    assert [instance.name for instance in design.instances] == ["u.g[0]", "_2_"]
    assert design.instances[0].pins == {"A": "a[1]", "B": "1'b0", "Y": "u.w$1"}
    assert design.net("y[1]") == "u.w$1"
    assert design.net("z") == "1'b1"


@pytest.mark.parametrize("old, new, message", [
    (".B(1'b0),", "B(1'b0),", "unparsed text"),
    ("endmodule", "endmodule\n\nmodule extra(x);\n  input x;\nendmodule", "2 modules"),
])
def test_read_mapped_fails(old, new, message):
    with pytest.raises(NetlistError, match=message):
        gatelevel.read_mapped(case("bus_escaped.v", old, new))


def test_path_pins_escape_brackets():
    design = gatelevel.read_mapped(case("bus_escaped.v"))
    path = [("u.g[0]", "A", "u.w$1"), ("_2_", "A", "y[0]")]
    assert gatelevel.path_pins(design, path) == [
        r"u.g\[0\]/A", r"u.g\[0\]/Y", "_2_/A", "_2_/Y"]


# logic

def test_logic_evaluates_the_three_gate_path(functions):
    logic = logic_of(functions, "three_gate.v")
    order = [gate.name for gate in logic.gates]
    assert order.index("_2_") < order.index("_3_") < order.index("_4_")
    assert logic.clocks == ["clk"]
    assert logic.sources == ["b", "c", "d", "q", "held"]
    assert logic.sinks == ["y", "z", "held"]

    state = {"b": 1, "c": 1, "d": 0, "q": 1, "held": 0}
    values = logic.evaluate(state)
    assert {net: values[net] for net in ("n1", "n2", "y", "z")} == {"n1": 0, "n2": 1, "y": 0, "z": 0}
    assert gatelevel.toggles(logic, state, "q") == {
        "q": "fall", "n1": "rise", "n2": "fall", "y": "rise", "z": "rise"}
    assert gatelevel.toggles(logic, {**state, "d": 1}, "q") == {"q": "fall", "n1": "rise", "z": "rise"}


@pytest.mark.parametrize("old, new, message", [
    (".Y(z)", ".Y(n2)", "net n2 has two drivers"),
    (".B(d)", ".B(y)", "combinational loop through instances"),
    ("sg13g2_nor2_2", "sg13g2_nor4_1", "_3_ is a sg13g2_nor4_1, which has no function"),
    (".B(b)", ".B(w)", "net w into _2_ has no driver"),
])
def test_logic_fails(functions, old, new, message):
    with pytest.raises(NetlistError, match=message):
        logic_of(functions, "three_gate.v", old, new)


def test_missing_source_value_fails(functions):
    logic = logic_of(functions, "three_gate.v")
    with pytest.raises(NetlistError, match="no value for source d"):
        logic.evaluate({"b": 1, "c": 1, "q": 1, "held": 0})


# state search

def test_search_sensitises_the_three_gate_path(functions):
    logic = logic_of(functions, "three_gate.v")
    ranked = gatelevel.search(logic, "q", count=64, seed=1, delays=DELAYS)
    assert len(ranked) == 64
    best = ranked[0]
    assert (best.launch, best.capture) == ("q", "y")
    assert best.arrival == pytest.approx(80 * PS)
    assert best.path == [("_2_", "A", "n1"), ("_3_", "A", "n2"), ("_4_", "A", "y")]
    assert {net: best.state[net] for net in "bcd"} == {"b": 1, "c": 1, "d": 0}

    # every other state ends on the short path
    through = [estimate for estimate in ranked if estimate.capture == "y"]
    assert all(estimate.state["d"] == 0 for estimate in through)
    assert ranked[len(through)].capture == "z"
    assert ranked[len(through)].arrival == pytest.approx(10 * PS)

    longest = gatelevel.longest_paths(logic, ["q", "b"], count=64, seed=1, delays=DELAYS, keep=3)
    assert [(estimate.launch, estimate.capture, estimate.depth) for estimate in longest] == [
        ("q", "y", 3), ("b", "y", 3), ("q", "z", 1)]


# read-back from crossings

BOTH_RISE = {"q": 1, "en": 1}
BOTH_FALL = {"q": 0, "en": 1}
SHORT = [("_2_", "A", "p"), ("_5_", "A", "y")]
LONG = [("_3_", "A", "m1"), ("_4_", "A", "m"), ("_5_", "B", "y")]


@pytest.mark.parametrize("state, crossings, expected", [
    (BOTH_RISE, {"q": 0, "p": 20 * PS, "m1": 30 * PS, "m": 50 * PS, "y": 70 * PS}, LONG),
    (BOTH_RISE, {"q": 0, "p": 80 * PS, "m1": 30 * PS, "m": 50 * PS, "y": 100 * PS}, SHORT),
    # both fall: the nand rises on the first, and the later crossing comes after it
    (BOTH_FALL, {"q": 0, "p": 20 * PS, "m1": 30 * PS, "m": 50 * PS, "y": 35 * PS}, SHORT),
])
def test_read_back_follows_the_deciding_branch(functions, state, crossings, expected):
    logic = logic_of(functions, "two_branch.v")
    assert gatelevel.read_back(logic, state, "q", crossings, "out") == expected


def test_read_back_fails_when_the_endpoint_never_switches(functions):
    logic = logic_of(functions, "two_branch.v")
    crossings = {"q": 0, "p": 20 * PS, "m1": 30 * PS, "m": 50 * PS}
    with pytest.raises(NetlistError, match=r"endpoint y never switches .* q=1 flipping, en=1"):
        gatelevel.read_back(logic, BOTH_RISE, "q", crossings, "y")
