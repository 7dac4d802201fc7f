import numpy as np
import pytest

from ogive import corner_edge, library_edge
from ogive import waveform as wave


def typical():
    return wave.load().copy()


def moved(rows):
    """The committed shape with the given rows' times moved, {row: change}."""
    points = typical()
    for row, change in rows.items():
        points[row, 0] += change
    return points


# shape comparison
def test_committed_shape_holds_the_library_levels():
    points = corner_edge.load_shape(wave.WAVEFORM)
    assert len(points) == len(library_edge.LEVELS)
    assert list(points[:, 1]) == corner_edge.shares()


def test_equal_shapes_differ_by_nothing():
    difference, _ = corner_edge.largest_difference(typical(), typical())
    assert difference == 0


def test_difference_known_by_hand():
    # the time at 95% is moved from 1.89133 to 1.94133, and nothing else
    row = library_edge.LEVELS.index(0.95)
    own = moved({row: 0.05})
    assert own[row, 0] == pytest.approx(1.94133)
    difference, level = corner_edge.largest_difference(own, typical())
    assert difference == pytest.approx(0.05)
    assert level == 0.95


def test_largest_first():
    own = moved({3: -0.08, 20: 0.03, 30: 0.05})
    difference, level = corner_edge.largest_difference(own, typical())
    assert difference == pytest.approx(-0.08)
    assert level == library_edge.LEVELS[3]


def test_largest_last():
    own = moved({3: 0.01, 20: -0.03, 30: 0.09})
    difference, level = corner_edge.largest_difference(own, typical())
    assert difference == pytest.approx(0.09)
    assert level == library_edge.LEVELS[30] == 0.998


def test_last_level_is_named_by_its_level_not_its_share():
    own = moved({len(library_edge.LEVELS) - 1: 0.2})
    _, level = corner_edge.largest_difference(own, typical())
    assert level == 0.998


def test_shapes_on_other_levels_are_refused():
    own = typical()
    own[5, 1] += 0.001
    with pytest.raises(corner_edge.CornerEdgeError):
        corner_edge.largest_difference(own, typical())
    with pytest.raises(corner_edge.CornerEdgeError):
        corner_edge.largest_difference(typical()[:-1], typical()[:-1])


def test_missing_shape_file(tmp_path):
    with pytest.raises(wave.WaveformError, match="missing"):
        corner_edge.load_shape(tmp_path / "slow_1p08V_125C.toml")


def test_garbled_shape_file(tmp_path):
    path = tmp_path / "slow_1p08V_125C.toml"
    path.write_text("[models]\nwaveform = [[0, 0], [0.5,\n")
    with pytest.raises(wave.WaveformError, match="unreadable"):
        corner_edge.load_shape(path)


def test_shape_file_with_falling_times(tmp_path):
    rows = typical()
    rows[10, 0] = rows[8, 0]
    path = tmp_path / "slow_1p08V_125C.toml"
    path.write_text("[models]\nwaveform = [" + ", ".join(f"[{t:.5f}, {s:g}]" for t, s in rows)
                    + "]\n")
    with pytest.raises(wave.WaveformError, match="rise"):
        corner_edge.load_shape(path)


def test_valid_shape_on_other_levels_is_refused(tmp_path):
    path = tmp_path / "slow_1p08V_125C.toml"
    path.write_text("[models]\nwaveform = [[0, 0], [0.25, 0.1], [0.5, 0.2], [1.5, 0.8], "
                    "[2, 1]]\n")
    with pytest.raises(corner_edge.CornerEdgeError, match="library levels"):
        corner_edge.load_shape(path)


def test_written_shape_reads_back(tmp_path):
    points = typical()
    rising = falling = np.zeros(len(library_edge.LEVELS))
    path = tmp_path / "fast_1p65V_m40C.toml"
    path.write_text(library_edge.toml_text(points, rising, falling, "test", "fast_1p65V_m40C"))
    assert np.array_equal(corner_edge.load_shape(path), points)


# the 2% verdict
@pytest.mark.parametrize("change", [1.999, -1.999])
def test_just_under_the_limit_keeps_the_typ_shape(change):
    assert corner_edge.keeps_typical([0.3, change])


@pytest.mark.parametrize("change", [2.001, -2.001, 2.0, -2.0])
def test_at_or_over_the_limit_does_not(change):
    assert not corner_edge.keeps_typical([0.3, change])
    assert not corner_edge.keeps_typical([change, 0.3])


def test_no_changes_give_no_verdict():
    with pytest.raises(corner_edge.CornerEdgeError):
        corner_edge.keeps_typical([])


def test_verdict_from_measured_delays():
    kept = corner_edge.CornerResult("slow_1p08V_125C", 0.1, 0.998, 329.4e-12, 64.8e-15, [
        corner_edge.Delay("rise", 100e-12, 101.9e-12),
        corner_edge.Delay("fall", 200e-12, 196.2e-12)])
    assert kept.keeps_typical and corner_edge.verdict(kept) == "typ shape kept"
    opened = corner_edge.CornerResult("slow_1p08V_125C", 0.1, 0.998, 329.4e-12, 64.8e-15, [
        corner_edge.Delay("rise", 100e-12, 101.9e-12),
        corner_edge.Delay("fall", 200e-12, 195.8e-12)])
    assert not opened.keeps_typical
    assert corner_edge.verdict(opened) == "open item: cell_fall moves -2.10%"


# relative change of the delays
def test_change_against_a_hand_calculation():
    # (103 - 100) / 100 is +3%, while the swapped order (100 - 103) / 103 is -2.913%
    assert corner_edge.change_percent(100e-12, 103e-12) == pytest.approx(3.0)
    assert corner_edge.change_percent(103e-12, 100e-12) == pytest.approx(-2.9126214, abs=1e-6)
    assert corner_edge.Delay("fall", typical=250e-12, own=245e-12).change == pytest.approx(-2.0)


@pytest.mark.parametrize("typical_delay, own_delay",
                         [(0.0, 1e-12), (-1e-12, 1e-12), (float("nan"), 1e-12),
                          (1e-12, float("inf"))])
def test_change_without_a_usable_delay_fails(typical_delay, own_delay):
    with pytest.raises(corner_edge.CornerEdgeError):
        corner_edge.change_percent(typical_delay, own_delay)


# the report
def test_report_gives_a_row_per_edge_and_names_the_command():
    result = corner_edge.CornerResult("fast_1p65V_m40C", 0.315, 0.995, 329.4e-12, 64.8e-15, [
        corner_edge.Delay("rise", 212.87e-12, 221.26e-12),
        corner_edge.Delay("fall", 327.02e-12, 332.66e-12)])
    lines = corner_edge.report([result], "make waveform-corners", "spec/waveform.toml")
    lines = lines.splitlines()
    rows = [line for line in lines if line.startswith("| fast_1p65V_m40C")]
    assert len(rows) == 2
    assert "| +0.3150 | 99.5% |" in rows[0] and "| +3.94 |" in rows[0]
    assert rows[1].endswith("| open item: cell_rise moves +3.94% |")
    assert lines[-1].startswith("Generated by `make waveform-corners`")
    assert " at commit " in lines[-1]


# the corner's own shape, from a stand-in for ngspice
class Runner:
    def __init__(self, values):
        self.values = values

    def run(self, jobs, label=None):
        assert [job.name for job in jobs] == ["library waveform at fast_1p65V_m40C"]
        return [self.values]


def edge_values():
    times = typical()[:, 0] * 30e-12 + 100e-12
    return {f"{edge}{number}": float(time) for number, time in enumerate(times)
            for edge in "rf"}


def test_own_shape_is_written_and_read_back(kit, tmp_path):
    corner = kit.corner("fast_1p65V_m40C")
    own, path = corner_edge.measure_shape(Runner(edge_values()), corner, "test", tmp_path)
    assert path == tmp_path / "fast_1p65V_m40C.toml"
    assert corner_edge.largest_difference(own, typical())[0] == pytest.approx(0, abs=1e-5)
    assert not list(tmp_path.glob("*.part"))


def test_missing_measurement_writes_no_shape(kit, tmp_path):
    corner = kit.corner("fast_1p65V_m40C")
    values = edge_values()
    del values["r12"]
    with pytest.raises(KeyError):
        corner_edge.measure_shape(Runner(values), corner, "test", tmp_path)
    assert not list(tmp_path.iterdir())
