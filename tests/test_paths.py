import re
from pathlib import Path

import pytest

from ogive import paths
from ogive import waveform as wave
from ogive.paths import PathError

CASES = Path(__file__).parent / "cases" / "paths"
LIBRARY = Path(__file__).parent.parent / "lib" / "typ_1p20V_25C"
SLEWS = ["18.6", "174"]
PS = 1e-12

# OpenSTA 3.1.0 on nand_nor.v at 18.6 and 174 ps, with the library of commit 993edc3
GOOD_LOG = Path(__file__).parent / "fixtures" / "paths_nand_nor_sta.out"


@pytest.fixture(scope="module")
def chain(kit, corner):
    return paths.load_chain(kit, corner, CASES / "nand_nor.v")


def good_log():
    return GOOD_LOG.read_text()


def garbled(old, new="", count=1):
    text = good_log()
    assert old in text
    return text.replace(old, new, count)


# Verilog and the deck

def test_expansion_follows_the_kit_port_order(chain):
    lines = paths.instance_lines(chain)
    assert "xdrive n0 in vdd 0 sg13g2_inv_8" in lines
    assert "xstage2 n2 0 n1 vdd 0 sg13g2_nor2_2" in lines
    assert "xstage3 n3 vdd vdd n2 vdd 0 sg13g2_nand3_1" in lines
    assert [stage.label for stage in chain.stages] == [
        "inv_8 A", "nand3_1 A", "nor2_2 B", "nand3_1 C", "nor2_2 A"]
    assert chain.edge(chain.timed, "rise") == "fall"


def test_deck_has_one_transient_per_edge_from_dc(chain, corner):
    deck, expected = paths.deck_for(corner, chain, 174 * PS, wave.load(), [5e-15] * 5)
    control = deck[deck.index(".control"):]
    assert control.count("\ntran ") == 2 and control.count("destroy all") == 2
    assert "[ 0 0 " in control and "[ 0 1.2 " in control
    # out falls for a rising input
    assert expected["r_i4"][0] == 1.2 and expected["r_i4"][2] == paths.START
    assert expected["r_v4"][0] == 0.0 and expected["f_v4"][0] == 1.2


NETLIST = """module broken (in, out);
  input in;
  output out;
  wire n0, y;

  sg13g2_inv_8 drive (.A(in), .Y(n0));
  {stage}
  sg13g2_inv_8 load (.A(out), .Y(y));
endmodule
"""


@pytest.mark.parametrize("stage, message", [
    ("sg13g2_nand9_1 stage1 (.A(n0), .B(1'b1), .C(1'b1), .Y(out));", "unknown cell"),
    ("sg13g2_nand3_1 stage1 (.A(n0), .B(1'b1), .Y(out));", "leaves C unconnected"),
    ("sg13g2_nand3_1 stage1 (.A(n0), .B(1'b1), .C(), .Y(out));", "unconnected"),
    ("sg13g2_nand3_1 stage1 (.A(n0), .B(1'b1), .D(1'b1), .C(1'b1), .Y(out));", "no pin D"),
    ("assign out = n0;", "unparsed line"),
    ("sg13g2_nand3_1 stage1 (n0, 1'b1, 1'b1, out);", "unparsed connection"),
    ("sg13g2_nand3_1 stage1 (.A(n0), .B(1'b0), .C(1'b1), .Y(out));", "do not sensitise"),
    ("sg13g2_nand3_1 stage1 (.A(n0), .B(n0), .C(1'b1), .Y(out));", "drives 2 pins"),
    ("sg13g2_nand3_1 stage1 (.A(n0), .B(1'b1), .C(1'b1), .Y(y2));", "not declared"),
])
def test_bad_netlist_fails(kit, corner, stage, message):
    with pytest.raises(PathError, match=message):
        paths.chain_from_text(kit, corner, NETLIST.format(stage=stage))


def test_missing_timed_node_fails(kit, corner):
    text = NETLIST.format(stage="sg13g2_nand3_1 stage1 (.A(n0), .B(1'b1), .C(1'b1), .Y(out));")
    with pytest.raises(PathError, match="one input and one output port"):
        paths.chain_from_text(kit, corner, text.replace("output out;", "wire out;")
                              .replace("(in, out)", "(in)"))


# the OpenSTA report

def test_good_report(chain):
    result = paths.parse_sta_log(good_log(), chain, SLEWS)
    path = result.paths[("174", "rise")]
    assert path.arrival == pytest.approx(235.257 * PS)
    assert path.stage_delays(chain)[1] == pytest.approx(49.469 * PS)
    assert result.paths[("18.6", "fall")].arrival == pytest.approx(394.654 * PS)
    assert all(arcs["used"] == [None] for arcs in result.arcs.values())


@pytest.mark.parametrize("old, new", [
    ("   6.719   41.638   49.469   85.124", "   6.719   41.638   49.4x9   85.124"),
    ("                            235.257   data arrival time\n", ""),
    ("  85.124 ^ stage1/Y", "  85.124 v stage1/Y"),
    ("          49.305    0.000  235.257 v out (out)\n", ""),
    ("Endpoint: out (output port)", "Endpoint: y (output port)"),
    ("ogive path 174 fall", "ogive path 174 falls"),
    ("ogive arcs stage3/C stage3/Y", "ogive arcs stage3/B stage3/Y"),
    ("ogive end", ""),
    (" time 1ps\n", ""),
    ("ogive path 18.6 rise\n", "ogive path 18.6 rise\nWarning 198: a cell is missing\n"),
    ("ogive path 18.6 rise\n", "ogive path 18.6 rise\nNo paths found.\n"),
])
def test_garbled_report_fails(chain, old, new):
    with pytest.raises(PathError):
        paths.parse_sta_log(garbled(old, new), chain, SLEWS)


def test_missing_sta_fails(chain, monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PathError, match="not on PATH"):
        paths.run_sta(chain, LIBRARY, [174 * PS], tmp_path / "sta.log")


def test_sta_crash_fails(chain, monkeypatch, tmp_path):
    script = tmp_path / "crash.tcl"
    script.write_text("puts \"ogive end\"\nexit 3\n")
    monkeypatch.setattr(paths, "SCRIPT", script)
    with pytest.raises(PathError, match="exit status 3"):
        paths.run_sta(chain, LIBRARY, [174 * PS], tmp_path / "sta.log")


def test_sta_agrees_with_the_hand_sum(chain, tmp_path):
    libraries = paths.read_libraries(LIBRARY, [chain])
    result = paths.run_sta(chain, LIBRARY, [18.6 * PS, 174 * PS], tmp_path / "sta.log")
    for slew in SLEWS:
        for edge in paths.EDGES:
            total, _ = paths.hand_sum(chain, libraries, float(slew) * PS, edge)
            assert total == pytest.approx(result.paths[(slew, edge)].arrival, rel=0.001)


# the limits

@pytest.mark.parametrize("sta, passes", [(110.02, False), (109.98, True), (89.98, False),
                                         (90.02, True)])
def test_ten_percent_limit(sta, passes):
    assert paths.within(sta * PS, 100 * PS) is passes
    row = {"chain": "c", "slew": "174", "edge": "rise", "error": paths.error_percent(sta, 100),
           "pass": paths.within(sta, 100)}
    hand = {"chain": "c", "error": 0.0, "pass": True}
    assert bool(paths.failures([row], hand)) is not passes


@pytest.mark.parametrize("errors", [(4.0, -7.5, 3.0), (-7.5, 3.0, 4.0), (3.0, 4.0, -7.5)])
def test_worst_path_in_any_order(errors):
    rows = [{"name": number, "error": error} for number, error in enumerate(errors)]
    assert paths.worst(rows)["error"] == -7.5


def test_when_arc_of_the_side_state():
    arcs = [paths.Arc("A0&!A1", "negative_unate", "d1", "t1"),
            paths.Arc("!A0&A1", "positive_unate", "d2", "t2"),
            paths.Arc(None, "non_unate", "d", "t")]
    assert paths.opensta_arc(arcs, {"A0": 0, "A1": 1}, "mux2 S").delay == "d2"
    with pytest.raises(PathError, match="0 when groups"):
        paths.opensta_arc(arcs, {"A0": 1, "A1": 1}, "mux2 S")


# fanout and loads

FANOUT_CASE = Path(__file__).parent / "cases" / "fanout" / "fanout.v"


@pytest.fixture(scope="module")
def fanout(kit, corner):
    return paths.load_chain(kit, corner, FANOUT_CASE)


def test_fanout_chain_follows_the_path_and_counts_every_pin(fanout):
    assert [stage.label for stage in fanout.stages] == [
        "inv_8 A", "nor2_2 B", "nand3_1 B", "o21ai_1 B1", "a21oi_1 A2", "mux2_1 A1", "buf_1 A",
        "inv_8 A", "o21ai_1 A2"]
    assert [len(stage.loads) for stage in fanout.stages] == [1, 5, 5, 5, 4, 4, 7, 5, 0]
    assert fanout.net_loads["out"] == pytest.approx(30e-15)
    unread = {net: load for net, load in fanout.net_loads.items() if net != "out"}
    assert len(unread) == 28 and set(unread.values()) == {2e-15}
    assert "n2" not in fanout.net_loads


def test_fanout_loads_reach_the_deck(fanout, corner):
    deck, _ = paths.deck_for(corner, fanout, 174 * PS, wave.load(), [5e-15] * 9)
    assert "\ncout out 0 3e-14\n" in deck
    assert "\ncf6_5 f6_5 0 2e-15\n" in deck
    assert deck.count("\nc") == 29


def test_fanout_loads_reach_opensta(fanout, tmp_path):
    libraries = paths.read_libraries(LIBRARY, [fanout])
    result = paths.run_sta(fanout, LIBRARY, [174 * PS], tmp_path / "sta.log")
    for edge in paths.EDGES:
        total, rows = paths.hand_sum(fanout, libraries, 174 * PS, edge)
        assert total == pytest.approx(result.paths[("174", edge)].arrival, rel=0.001)
        # the last stage drives no pin, only its 30 fF, so a load set_load missed would show
        assert rows[-1]["load"] == pytest.approx(30e-15)


@pytest.mark.parametrize("text, message", [
    ("output_load = 30.0\nunread = 2.0\n", "unknown key unread"),
    ("output_load = -1.0\n", "not a load"),
    ("output_load = \"30\"\n", "not a load"),
    ("output_load = true\n", "not a load"),
    ("output_load = nan\n", "not a load"),
    ("output_load = 30.0\nunread_load = \n", "fanout.toml"),
])
def test_bad_loads_fail(tmp_path, text, message):
    path = tmp_path / "fanout.toml"
    path.write_text(text)
    with pytest.raises(PathError, match=message):
        paths.read_loads(path)


def test_missing_loads_file_fails(tmp_path):
    with pytest.raises(PathError, match="fanout.toml"):
        paths.read_loads(tmp_path / "fanout.toml")


FANOUT = """module branch (in, out);
  input in;
  output out;
  wire n0, n1, f0;

  sg13g2_inv_8 drive (.A(in), .Y(n0));
  {stages}
endmodule
"""


@pytest.mark.parametrize("stages, message", [
    # a second path from n0 to out
    ("sg13g2_nand3_1 a (.A(n0), .B(1'b1), .C(1'b1), .Y(n1));\n"
     "  sg13g2_nand3_1 b (.A(n1), .B(n0), .C(1'b1), .Y(out));\n"
     "  sg13g2_inv_8 c (.A(n0), .Y(f0));", "n0 drives 2 pins towards the timed node"),
    # nothing reaches the timed node from the input
    ("sg13g2_inv_8 a (.A(n0), .Y(n1));\n"
     "  sg13g2_inv_8 b (.A(1'b0), .Y(out));\n"
     "  sg13g2_inv_8 c (.A(n1), .Y(f0));", "not reached"),
])
def test_bad_fanout_fails(kit, corner, stages, message):
    with pytest.raises(PathError, match=message):
        paths.chain_from_text(kit, corner, FANOUT.format(stages=stages))


def test_timed_node_without_load_or_pin_fails(kit, corner):
    text = FANOUT.format(stages="sg13g2_inv_8 a (.A(n0), .Y(n1));\n"
                                "  sg13g2_inv_8 b (.A(n1), .Y(out));\n"
                                "  sg13g2_inv_8 c (.A(n1), .Y(f0));")
    with pytest.raises(PathError, match="out drives no pin and has no load"):
        paths.chain_from_text(kit, corner, text)
    chain = paths.chain_from_text(kit, corner, text, loads={"output_load": 1e-15,
                                                            "unread_load": 0.0})
    assert chain.net_loads == {"out": 1e-15}
    assert [len(stage.loads) for stage in chain.stages] == [1, 2, 0]


# The fanout path misses 10% by 15% to 19% at every corner (design review P1), and no single
# pin capacitance keeps it and the gated chains within the bound. It stays listed here, timed
# against the ngspice figures of its committed report, until a library times it.
FANOUT_REPORT = Path(__file__).parent.parent / "doc" / "results" / "paths_fanout_typ_1p20V_25C.md"
FANOUT_ROW = re.compile(r"^\| fanout \| (\S+) ps \| (rise|fall) \| \w+ \| [\d.]+ ps \| ([\d.]+) ps \|")


def fanout_spice():
    found = {}
    for line in FANOUT_REPORT.read_text().splitlines():
        match = FANOUT_ROW.match(line)
        if match:
            found[(match.group(1), match.group(2))] = float(match.group(3)) * PS
    if len(found) != 4:
        raise PathError(f"{FANOUT_REPORT}: {len(found)} fanout rows, not 4")
    return found


def test_fanout_report_holds_its_four_paths():
    assert sorted(fanout_spice()) == [("174", "fall"), ("174", "rise"), ("18.6", "fall"),
                                      ("18.6", "rise")]


# Only the bound's own assertion is the listed miss: a report that can't be read or an
# OpenSTA run that fails raises PathError and fails the test.
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="design review P1: 15% to 19% early at every corner")
def test_fanout_path_within_ten_percent(fanout, tmp_path):
    spice = fanout_spice()
    result = paths.run_sta(fanout, LIBRARY, [18.6 * PS, 174 * PS], tmp_path / "sta.log")
    errors = {key: paths.error_percent(result.paths[key].arrival, value)
              for key, value in spice.items()}
    assert all(paths.within(result.paths[key].arrival, value) for key, value in spice.items()), \
        errors
