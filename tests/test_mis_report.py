import json
import math
from pathlib import Path

import pytest

from ogive import plots
from ogive.report import (extremes, mis_summary, mixed, simultaneous, spread, study_points,
                          transition_rows)

CASES = Path(__file__).parent / "cases"
CORNER = "typ_1p20V_25C"
COMMAND = "ogive mis --cells sg13g2_nand3_1"
PNG = b"\x89PNG\r\n\x1a\n"


def small_study():
    return json.loads((CASES / "mis_study_small.json").read_text())


def point(name, percent, picoseconds):
    return {"name": name, "error_pct": {"sta": percent}, "error_ps": {"sta": picoseconds}}


@pytest.mark.parametrize("order", [0, 1])
def test_extremes_in_both_orders(order):
    points = [point("low", -1.5, 4.0), point("high", 3.0, -2.0)]
    if order:
        points.reverse()

    least, largest = extremes(points, "sta")
    assert (least["name"], largest["name"]) == ("low", "high")

    least, largest = extremes(points, "sta", "ps")
    assert (least["name"], largest["name"]) == ("high", "low")


@pytest.mark.parametrize("order", [0, 1])
def test_extreme_by_ps_differs_from_extreme_by_percent(order):
    # -107 ps of a 267 ps delay against -144 ps of a 480 ps one; the large positive point
    # catches a pick by magnitude
    points = [point("short", -40.1, -107.0), point("long", -30.0, -144.0),
              point("slow", 300.0, 200.0)]
    if order:
        points.reverse()
    assert extremes(points, "sta", "ps")[0]["name"] == "long"
    assert extremes(points, "sta")[0]["name"] == "short"
    assert extremes(points, "sta", "ps")[1]["name"] == "slow"


@pytest.mark.parametrize("values", [list(range(101)), list(range(100, -1, -1))])
def test_spread_takes_the_5th_and_95th_percentile(values):
    assert spread(values) == pytest.approx((5.0, 95.0))


def test_spread_of_one_value_fails():
    with pytest.raises(ValueError, match="no spread"):
        spread([1.0])


def test_summary_of_small_case(tmp_path):
    path = tmp_path / "mis.md"
    mis_summary([small_study()], CORNER, COMMAND, path)
    text = path.read_text()

    # medians of the 15 points, the 8th value when sorted
    # STA   9, 10 x6, 15, 20 x5, 28, 30
    # naive 4, 5 x6, 7.5, 10 x5, 11, 14
    # aware -2, -1, -1, 0, 1 x9, 1.5, 2
    # Liberty -20, -18, -12, -5 x4, -4, -3, -2 x5, -1
    two_10 = "001->111 fall, slew 100.0 ps, load 10.00 fF"
    two_20 = "001->111 fall, slew 100.0 ps, load 20.00 fF"
    three = "000->111 fall, slew 150.0 ps, load 10.00 fF"
    together = f"{three}, B at +0.0 ps and C at +0.0 ps from A"
    # extremes by ps, with the range in percent in the last column; six points overlap, with
    # STA at 10, 10, 15, 20, 20 and 20%
    assert (f"| STA | fall | +15.00% | +17.50% | +5.00 ps or +10.00% ({three}, B at -40.0 ps "
            f"and C at -40.0 ps from A) | +28.00 ps or +28.00% ({together}) | "
            f"+9.00% to +30.00% |") in text
    # naive is 2.4 ps off at zero skew here, so no note of construction
    assert (f"| naive | fall | +7.50% | +8.75% | +2.40 ps or +4.00% ({two_10}, B at +0.0 ps "
            f"from A) | +14.00 ps or +14.00% ({together}) | +4.00% to +14.00% |") in text
    assert (f"| transition-aware | fall | +1.00% | +1.00% | -2.00 ps or -2.00% ({two_20}, B at "
            f"+0.0 ps from A) | +1.20 ps or +1.50% ({two_20}, B at -50.0 ps from A) | "
            f"-2.00% to +2.00% |") in text
    assert (f"| Liberty STA | fall | -4.00% | -3.50% | -18.00 ps or -18.00% ({together}) | "
            f"-0.50 ps or -1.00% ({two_10}, B at +50.0 ps from A) | -20.00% to -1.00% |") in text

    # hold: by ps +12 ps at 20 fF, by percent +15% at 10 fF
    assert (f"| Liberty STA, earliest arc | fall | +2.00% | +12.00 ps or +12.00% ({two_20}, B at "
            f"+0.0 ps from A) | -1.00 ps or -2.00% ({two_10}, B at +50.0 ps from A) | "
            f"-2.00% to +15.00% |") in text
    assert (f"| transition-aware | fall | +1.00% | +1.20 ps or +1.50% ({two_20}, B at -50.0 ps "
            f"from A) | -2.00 ps or -2.00% ({two_20}, B at +0.0 ps from A) | "
            f"-2.00% to +2.00% |") in text

    # by ps the setup extremes move to the three-input sweep
    assert f"The largest STA pessimism is +28.00 ps ({together})." in text
    assert (f"The largest Liberty STA optimism is -18.00 ps ({together}) for setup and "
            f"+12.00 ps ({two_20}, B at +0.0 ps from A) for hold.") in text

    # the small case has no rising output, so it gets no rise rows
    assert "| STA | rise |" not in text
    assert "The 3 sweeps hold 15 points in 18 transients." in text
    assert "12 s of wall time on 2 workers." in text

    # the three simultaneous points of the small case: two 001->111 at B +0.0 and the
    # three-input one at B and C +0.0, all with inputs rising
    assert "at the same instant and no arrival order makes the output change twice (3 points" \
        in text
    assert f"for setup lie from -18.0 ps (-18.0%, {together}) to -12.0 ps (-20.0%, " in text
    assert (f"range from -20.0% ({two_10}, B at +0.0 ps from A) to -12.0% ({two_20}, B at "
            f"+0.0 ps from A), with a median of -18.00%") in text
    assert "ranges there from +6.0 ps to +28.0 ps (median +20.00%)" in text
    assert ("At zero skew naive and the transition-aware rule equal ngspice by construction"
            in text)
    assert (f"Over every skew of these transitions the largest setup optimism is -18.0 ps "
            f"(-18.0%, {together})") in text
    assert "Hazard transitions are not read for hold" in text
    assert (f"lies at the same points from +9.0 ps (+15.0%, {two_10}, B at +0.0 ps from A) to "
            f"+12.0 ps (+12.0%, {two_20}, B at +0.0 ps from A) off ngspice, with a median of "
            f"+12.00%") in text
    assert (f"(15 points) the transition-aware rule lies from -2.0 ps (-2.0%, {two_20}, B at "
            f"+0.0 ps from A) to +1.2 ps (+1.5%, {two_20}, B at -50.0 ps from A) off ngspice "
            f"(median +1.00%). At 9 of these points the inputs no longer overlap or are all "
            f"tied.") in text
    assert (f"leaving out the zero-skew points (6 points), it lies from +0.0 ps (+0.0%, {two_20}, "
            f"B at +50.0 ps from A) to +1.0 ps (+2.0%, {two_10}, B at -50.0 ps from A)") in text
    # overlapping ps errors 0, 0.5, 0.5, 0.7, 0.7 and 1: the 5th percentile lies a quarter of
    # the way from 0 to 0.5 and the 95th three quarters of the way from 0.7 to 1
    assert ("with a median of +1.00%. Nine in ten of them lie between +0.1 ps and +0.9 ps. "
            "Read for hold") in text
    assert "change twice (" not in text.split("(3 points", 1)[1]
    assert "Figures" not in text
    assert f"Made by `{COMMAND}` at commit " in text


def test_zero_skew_rows_say_they_hold_by_construction(tmp_path):
    study = small_study()
    row = study["sweeps"][0]["rows"][1]
    row["error_ps"]["naive"], row["error_pct"]["naive"] = 0.0, 0.0
    path = tmp_path / "mis.md"
    mis_summary([study], CORNER, COMMAND, path)
    assert ("| naive | fall | +7.50% | +8.75% | +0.00 ps or +0.00% (001->111 fall, slew "
            "100.0 ps, load 10.00 fF, B at +0.0 ps from A), equal to ngspice by construction at "
            "zero skew |") in path.read_text()


def test_figures_are_linked_beside_the_summary(tmp_path):
    path = tmp_path / "mis.md"
    mis_summary([small_study()], CORNER, COMMAND, path,
                figures=[("Errors of the four rules, output fall", "mis_errors_fall.png")])
    assert "![Errors of the four rules, output fall](mis_errors_fall.png)" in path.read_text()


def no_liberty(study):
    del study["sweeps"][2]["rows"][4]["error_pct"]["liberty"]


def no_early(study):
    del study["sweeps"][1]["rows"][0]["error_ps"]["liberty_early"]


def no_overlap(study):
    del study["sweeps"][0]["rows"][2]["overlap"]


def garbled_overlap(study):
    study["sweeps"][0]["rows"][2]["overlap"] = "yes"


def nan_error(study):
    study["sweeps"][0]["rows"][1]["error_ps"]["sta"] = math.nan


def no_sweeps(study):
    study["sweeps"] = []


@pytest.mark.parametrize("spoil, message", [
    (no_liberty, "row 4 has no 'liberty' in error_pct"),
    (nan_error, "error_ps of sta is nan"),
    (no_early, "row 0 has no 'liberty_early' in error_ps"),
    (no_overlap, "row 2 has no 'overlap' field"),
    (garbled_overlap, "overlap is 'yes'"),
    (no_sweeps, "no sweeps"),
])
def test_summary_refuses_bad_study(tmp_path, spoil, message):
    study = small_study()
    spoil(study)
    path = tmp_path / "mis.md"
    with pytest.raises(ValueError, match=message):
        mis_summary([study], CORNER, COMMAND, path)
    assert not path.exists()


@pytest.mark.parametrize("index", [0, 2])
def test_sweep_plot_written(tmp_path, index):
    study = small_study()
    path = plots.sweep_plot(study, study["sweeps"][index], tmp_path / "sweep.png")
    assert path.read_bytes().startswith(PNG)


def test_histograms_give_eight_files(tmp_path):
    paths = plots.histograms([small_study()], tmp_path)
    assert sorted(path.name for path in paths) == sorted(
        f"mis_error_{rule}_{edge}.png"
        for rule in ("sta", "naive", "aware", "liberty") for edge in ("rise", "fall"))
    for path in paths:
        assert path.read_bytes().startswith(PNG)


def test_all_plots(tmp_path):
    paths = plots.all_plots([small_study()], tmp_path)
    assert len(paths) == 3 + 8
    assert tmp_path / "sg13g2_nand3_1_000_to_111_150.0ps_10.00fF.png" in paths
    assert all(path.stat().st_size > 0 for path in paths)


def test_transition_rows_of_small_case():
    rows = transition_rows(study_points(small_study()))
    assert len(rows) == 2
    assert rows[0].startswith("| 001->111 | fall | +9.0 to +30.0 | ")
    assert rows[1].startswith("| 000->111 | fall | ")


@pytest.mark.parametrize("skews, together", [({"B": 0.0}, True), ({"B": 0.09e-12}, True),
                                             ({"B": -0.11e-12}, False),
                                             ({"B": 0.0, "C": 0.2e-12}, False)])
def test_simultaneous_is_within_a_tenth_of_a_picosecond(skews, together):
    assert simultaneous({"skew": skews}) is together


@pytest.mark.parametrize("flag, both_ways", [(None, False), (False, False), (True, True)])
def test_hazard_flag(flag, both_ways):
    point = {} if flag is None else {"hazard": flag}
    assert mixed(point) is both_ways


@pytest.mark.parametrize("first, second", [(0.0056, 0.0040), (0.0040, 0.0056)])
def test_held_outputs_take_the_largest_excursion_per_input(tmp_path, first, second):
    study = small_study()
    study["held"] = {"count": 2, "point": [18.6e-12, 1e-15],
                     "glitches": {"110->111": first, "001->000": second, "011->111": 0.002}}
    mis_summary([study], CORNER, COMMAND, tmp_path / "mis.md")
    text = (tmp_path / "mis.md").read_text()
    largest = "110->111" if first > second else "001->000"
    assert (f"- sg13g2_nand3_1: 2 transitions hold the output. With one switching input, the "
            f"largest excursion at 18.6 ps and 1.00 fF is, by input, A 2.0 mV (011->111), "
            f"C 5.6 mV ({largest}).") in text
