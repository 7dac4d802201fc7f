import numpy as np
import pytest
from liberty.parser import parse_liberty

from ogive.liberty import TABLES, unconditional, write

# Delays cross: state one is slower at (0, 1) and (1, 0), state two elsewhere. Each slew is
# twice or half the other state's, and the slower state's slew is always the smaller one.
STATE_ONE = {
    "cell_rise": np.array([[1.0, 4.0], [2.0, 3.0]]),
    "rise_transition": np.array([[16.0, 5.0], [6.0, 18.0]]),
    "cell_fall": np.array([[9.0, 1.0], [1.0, 9.0]]),
    "fall_transition": np.array([[1.5, 7.0], [9.0, 2.5]]),
}
STATE_TWO = {
    "cell_rise": np.array([[2.0, 3.0], [1.0, 5.0]]),
    "rise_transition": np.array([[8.0, 10.0], [12.0, 9.0]]),
    "cell_fall": np.array([[8.0, 2.0], [2.0, 8.0]]),
    "fall_transition": np.array([[3.0, 3.5], [4.5, 5.0]]),
}
LARGEST = {
    "cell_rise": [[2.0, 4.0], [2.0, 5.0]],
    "rise_transition": [[16.0, 10.0], [12.0, 18.0]],
    "cell_fall": [[9.0, 2.0], [2.0, 9.0]],
    "fall_transition": [[3.0, 7.0], [9.0, 5.0]],
}
# the old rule's tables: delay and slew together from the slower state
SLOWER_STATES_SLEW = {
    "rise_transition": [[8.0, 5.0], [6.0, 9.0]],
    "fall_transition": [[1.5, 3.5], [4.5, 2.5]],
}


@pytest.mark.parametrize("states", [[STATE_ONE, STATE_TWO], [STATE_TWO, STATE_ONE]])
def test_unconditional_takes_the_largest_of_each_table(states):
    merged = unconditional(states)
    for name in TABLES:
        assert merged[name].tolist() == LARGEST[name]
    for name, slower in SLOWER_STATES_SLEW.items():
        assert merged[name].tolist() != slower


def test_unconditional_of_three_states_with_negative_delays():
    states = [{name: np.array([[value]]) for name in TABLES}
              for value in (-5.2e-12, -5.0e-12, -7.0e-12)]
    assert unconditional(states)["cell_rise"].tolist() == [[-5.0e-12]]


def test_unconditional_needs_a_state():
    with pytest.raises(ValueError):
        unconditional([])


def test_unconditional_with_a_missing_table_fails():
    state = {name: table for name, table in STATE_TWO.items() if name != "fall_transition"}
    with pytest.raises(KeyError):
        unconditional([STATE_ONE, state])


def test_unconditional_of_tables_of_different_shape_fails():
    state = dict(STATE_TWO, cell_fall=np.array([[8.0, 2.0, 1.0], [2.0, 8.0, 1.0]]))
    with pytest.raises(ValueError):
        unconditional([STATE_ONE, state])


def tables(delay):
    """Four tables in seconds; slew rises along rows and load along columns."""
    return {name: [[delay * (1 + row) + 1e-12 * (column + 10 * number) for column in range(3)]
                   for row in range(2)]
            for number, name in enumerate(TABLES)}


MODEL = {
    "cell": "test_nand2",
    "inputs": ["A", "B"],
    "output": "Y",
    "function": "!(A*B)",
    "area": 7.2576,
    "slews": [20e-12, 200e-12],
    "loads": [1e-15, 10e-15, 100e-15],
    "runs": [
        {"pin": "A", "side": [["B", 1]], "sense": "negative_unate", "tables": tables(15e-12)},
        {"pin": "B", "side": [["A", 1]], "sense": "negative_unate", "tables": tables(20e-12)},
        {"pin": "B", "side": [["A", 0]], "sense": "negative_unate", "tables": tables(30e-12)},
    ],
    "capacitance": {"A": [2.5e-15, 2.25e-15], "B": [1.5e-15, 1.75e-15]},
    "capacitance_full_swing": {"A": [3.0e-15, 3.25e-15], "B": [2.0e-15, 2.5e-15]},
}


@pytest.fixture
def written(tmp_path, corner):
    path = write([MODEL], corner.header, corner.name, "ihp-sg13g2", "ogive_test_nand2",
                 "Written by the ogive tests.", tmp_path / "lib" / "test_nand2.lib")
    return path.read_text()


def timing_groups(text):
    cell = parse_liberty(text).get_groups("cell")[0]
    (output,) = [pin for pin in cell.get_groups("pin") if str(pin.args[0]) == "Y"]
    return output.get_groups("timing")


def text_of(value):
    return None if value is None else str(value).strip('"')


def test_written_text(written):
    assert 'function : "!(A*B)";' in written
    assert written.count("timing ()") == 4
    assert written.count('when : "A";') == 1
    assert written.count('when : "!A";') == 1
    assert written.count("sdf_cond : \"A == 1'b1\";") == 1
    assert written.count("sdf_cond : \"A == 1'b0\";") == 1
    assert "capacitive_load_unit (1,pf);" in written
    assert 'time_unit : "1ns";' in written


def test_one_conditional_group_per_state_and_one_plain_group_per_pin(written):
    groups = [(text_of(group["related_pin"]), text_of(group.get("when")),
               text_of(group.get("sdf_cond"))) for group in timing_groups(written)]
    assert sorted(groups, key=str) == sorted([
        ("A", None, None),
        ("B", "A", "A == 1'b1"),
        ("B", "!A", "A == 1'b0"),
        ("B", None, None),
    ], key=str)


def test_capacitance_in_picofarads(written):
    cell = parse_liberty(written).get_groups("cell")[0]
    pins = {str(pin.args[0]): pin for pin in cell.get_groups("pin")}
    assert pins["A"]["rise_capacitance"] == pytest.approx(0.0025)
    assert pins["A"]["fall_capacitance"] == pytest.approx(0.00225)
    # capacitance is the larger whole-edge figure, rise and fall the charge up to 50%
    assert pins["A"]["capacitance"] == pytest.approx(0.00325)
    assert pins["B"]["capacitance"] == pytest.approx(0.0025)


def test_whole_edge_capacitance_is_required(corner, tmp_path):
    model = {key: value for key, value in MODEL.items() if key != "capacitance_full_swing"}
    with pytest.raises(KeyError, match="capacitance_full_swing"):
        write([model], corner.header, corner.name, "ihp-sg13g2", "ogive_test_nand2",
              "Written by the ogive tests.", tmp_path / "test_nand2.lib")


def test_read_back_delay_in_nanoseconds(written):
    (plain_b,) = [group for group in timing_groups(written)
                  if text_of(group["related_pin"]) == "B" and group.get("when") is None]
    cell_rise = plain_b.get_group("cell_rise")
    assert cell_rise.get_array("values")[1][2] == pytest.approx(
        (30e-12 * 2 + 2e-12) / 1e-9, rel=1e-6)
    assert cell_rise.get_array("index_1")[0].tolist() == pytest.approx([0.02, 0.2])
    assert cell_rise.get_array("index_2")[0].tolist() == pytest.approx([0.001, 0.01, 0.1])


def test_limits_are_the_last_index_values(written):
    cell = parse_liberty(written).get_groups("cell")[0]
    pins = {str(pin.args[0]): pin for pin in cell.get_groups("pin")}
    for name in ("A", "B"):
        assert pins[name]["max_transition"] == pytest.approx(0.2, rel=1e-9)
    assert pins["Y"]["max_capacitance"] == pytest.approx(0.1, rel=1e-9)
