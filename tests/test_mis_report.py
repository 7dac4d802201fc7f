import json
import math
from pathlib import Path

import pytest

from ogive import plots
from ogive.report import (extremes, mis_summary, mixed, simultaneous, study_points,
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
    three = "000->111 fall, slew 150.0 ps, load 10.00 fF, B at +0.0 ps and C at +0.0 ps from A"
    assert (f"| STA | fall | +15.00% | +9.00% or +7.20 ps ({two_20}, B at -50.0 ps from A) | "
            f"+30.00% or +15.00 ps ({two_10}, B at +50.0 ps from A) |") in text
    assert (f"| naive | fall | +7.50% | +4.00% or +2.40 ps ({two_10}, B at +0.0 ps from A) | "
            f"+14.00% or +14.00 ps ({three}) |") in text
    assert (f"| transition-aware | fall | +1.00% | -2.00% or -2.00 ps ({two_20}, B at +0.0 ps from A) | "
            f"+2.00% or +1.00 ps ({two_10}, B at -50.0 ps from A) |") in text
    assert (f"| Liberty STA | fall | -4.00% | -20.00% or -12.00 ps ({two_10}, B at +0.0 ps from A) | "
            f"-1.00% or -0.50 ps ({two_10}, B at +50.0 ps from A) |") in text

    # by ps the extremes move to the three-input sweep
    assert f"The largest STA pessimism is +28.00 ps ({three})." in text
    assert f"The largest Liberty STA optimism is -18.00 ps ({three})." in text

    # the small case has no rising output, so it gets no rise rows
    assert "| STA | rise |" not in text
    assert "The 3 sweeps hold 15 points in 18 transients." in text
    assert "12 s of wall time on 2 workers." in text

    # the three simultaneous points of the small case: two 001->111 at B +0.0 and the
    # three-input one at B and C +0.0, all with inputs rising
    assert "at the same instant and no arrival order makes the output change twice (3 points" \
        in text
    assert "range from -20.0% (-12.0 ps, 001->111 fall, slew 100.0 ps, load 10.00 fF" in text
    assert "to -12.0% (-12.0 ps, 001->111 fall, slew 100.0 ps, load 20.00 fF" in text
    assert "with a median of -18.0%" in text
    assert "ranges there from +10.0% to +28.0% (median +20.0%)" in text
    assert "(15 points) the transition-aware rule ranges from -2.0% to +2.0% (median +1.00%)" \
        in text
    assert "change twice (" not in text.split("(3 points", 1)[1]
    assert f"Made by `{COMMAND}` at commit " in text


def no_liberty(study):
    del study["sweeps"][2]["rows"][4]["error_pct"]["liberty"]


def nan_error(study):
    study["sweeps"][0]["rows"][1]["error_ps"]["sta"] = math.nan


def no_sweeps(study):
    study["sweeps"] = []


@pytest.mark.parametrize("spoil, message", [
    (no_liberty, "row 4 has no 'liberty' in error_pct"),
    (nan_error, "error_ps of sta is nan"),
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
