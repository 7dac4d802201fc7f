import numpy as np
import pytest

from ogive import cli, library_edge
from ogive import waveform as wave
from ogive.spice import Runner


def good():
    return wave.load().copy()


def test_committed_waveform_passes():
    points = good()
    assert wave.scale(points, 1.0) == pytest.approx(1.0, abs=1e-6)


def test_missing_file(tmp_path):
    with pytest.raises(wave.WaveformError, match="missing"):
        wave.load(tmp_path / "waveform.toml")


def test_file_without_a_waveform(tmp_path):
    path = tmp_path / "waveform.toml"
    path.write_text("[models]\nshape = [[0, 0], [1, 1]]\n")
    with pytest.raises(wave.WaveformError, match="no readable"):
        wave.load(path)


def test_unreadable_toml(tmp_path):
    path = tmp_path / "waveform.toml"
    path.write_text("[models]\nwaveform = [[0, 0], [1,\n")
    with pytest.raises(wave.WaveformError, match="unreadable"):
        wave.load(path)


def garbled(kind):
    points = good()
    middle = len(points) // 2
    if kind == "nan time":
        points[middle, 0] = np.nan
    elif kind == "nan share":
        points[middle, 1] = np.nan
    elif kind == "inf time":
        points[-1, 0] = np.inf
    elif kind == "falling time":
        points[middle, 0] = points[middle - 2, 0]
    elif kind == "falling share":
        points[middle, 1] = points[middle - 2, 1]
    elif kind == "span 1.001":
        points[:, 0] *= 1.001
    elif kind == "span 0.999":
        points[:, 0] *= 0.999
    elif kind == "one column":
        points = points[:, :1]
    return points


@pytest.mark.parametrize("kind", ["nan time", "nan share", "inf time", "falling time",
                                  "falling share", "span 1.001", "span 0.999", "one column"])
def test_garbled_waveform_fails(kind):
    with pytest.raises(wave.WaveformError):
        wave.check(garbled(kind))


@pytest.mark.parametrize("kind", ["nan time", "inf time", "span 1.001"])
def test_bad_run_keeps_the_spec(kind, tmp_path, monkeypatch):
    spec = tmp_path / "waveform.toml"
    before = wave.WAVEFORM.read_text()
    spec.write_text(before)
    points = garbled(kind)
    monkeypatch.setattr(Runner, "run", lambda self, jobs, label="": [{}])
    monkeypatch.setattr(library_edge, "shape", lambda values: (points, points[:, 0],
                                                               points[:, 0]))
    status = cli.main(["--build", str(tmp_path / "build"), "-q", "waveform",
                       "--output", str(spec)])
    assert status == 1
    assert spec.read_text() == before
    assert [path.name for path in tmp_path.iterdir() if path.is_file()] == ["waveform.toml"]
