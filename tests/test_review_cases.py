from pathlib import Path

from conftest import run_plain_deck

CASES = Path(__file__).parent / "cases"


def test_a21oi_settled_b1_is_faster_than_three_inputs_together(tmp_path, kit):
    """Second review, case 1: why the architecture's early term comes out too early.

    Sorted as B1, A1, A2 with equal arrivals, that early term is D(s_1 -> s_3), which has B1
    settled low. The true answer is D(s_0 -> s_3), with all three switching.
    """
    crossing = run_plain_deck(CASES / "a21oi_three_falling.sp", tmp_path, kit,
                              ("all_three", "b1_settled", "a2_high"))
    together = crossing["all_three"] - 1e-9
    settled = crossing["b1_settled"] - 1e-9
    assert together > 1.02 * settled
    assert crossing["a2_high"] > crossing["all_three"]


def test_nor2_stack_node_keeps_the_charge_of_an_earlier_edge(tmp_path, kit):
    """Design review D1: why every measured edge starts from its DC state.

    The node between the two PMOS of nor2_2 sits near 0.19 V at DC with A high. After a
    rising A edge it is still well above that 50 ns later, so a falling A edge measured in
    the same transient would find it part way charged.
    """
    level = run_plain_deck(CASES / "nor2_stack_node.sp", tmp_path, kit,
                           ("dc_high", "after_half", "after_fifty"))
    print({name: f"{value:.3f} V" for name, value in level.items()})
    assert level["after_half"] > level["after_fifty"] > level["dc_high"] + 0.05
