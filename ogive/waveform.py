"""The library input edge: a gate-shaped edge scaled to a 20% to 80% time."""

import tomllib
from pathlib import Path

import numpy as np

WAVEFORM = Path(__file__).parent.parent / "spec" / "waveform.toml"


class WaveformError(Exception):
    pass


def load(path=WAVEFORM):
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path} is missing; run `ogive waveform`")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise WaveformError(f"{path}: unreadable TOML: {error}") from error
    try:
        points = np.array(data["models"]["waveform"], dtype=float)
    except (KeyError, ValueError) as error:
        raise WaveformError(f"{path}: no readable [models] waveform") from error
    check(points, path)
    return points


def check(points, source="waveform"):
    if points.ndim != 2 or points.shape[1] != 2 or len(points) < 3:
        raise WaveformError(f"{source}: expected rows of time and share")
    if not np.all(np.isfinite(points)):
        raise WaveformError(f"{source}: every time and share must be a finite number")
    times, shares = points[:, 0], points[:, 1]
    if times[0] != 0 or shares[0] != 0 or shares[-1] != 1:
        raise WaveformError(f"{source}: must run from (0, 0) to share 1")
    if np.any(np.diff(times) <= 0) or np.any(np.diff(shares) < 0):
        raise WaveformError(f"{source}: times must rise and shares must not fall")
    span = np.interp(0.8, shares, times) - np.interp(0.2, shares, times)
    if abs(span - 1) > 1e-6:
        raise WaveformError(f"{source}: 20% to 80% takes {span:.6f}, not 1")


def duration(points, slew, lower=0.2, upper=0.8):
    return points[-1, 0] * scale(points, slew, lower, upper)


def scale(points, slew, lower=0.2, upper=0.8):
    """Time factor that makes the lower-to-upper time equal the slew."""
    times, shares = points[:, 0], points[:, 1]
    return slew / (np.interp(upper, shares, times) - np.interp(lower, shares, times))


def edge(points, start, slew, vdd, rising, lower=0.2, upper=0.8):
    """(time, volts) pairs of one edge starting at `start`."""
    factor = scale(points, slew, lower, upper)
    pairs = []
    for time, share in points:
        level = share if rising else 1.0 - share
        pairs.append((start + time * factor, level * vdd))
    return pairs


def crossing(points, share, slew, lower=0.2, upper=0.8):
    """Time from the edge's start to a share of the swing."""
    return float(np.interp(share, points[:, 1], points[:, 0])) * scale(points, slew, lower, upper)
