import numpy as np
import pytest

from listen import breakpoints
from ngspice import BenchError


def rebuilt(time, points):
    kept_time, kept_level = zip(*points)
    return np.interp(time, kept_time, kept_level)


def test_step_kept_at_its_sample():
    time = np.linspace(0, 10e-6, 1001)
    level = np.where(time > 5e-6, 1.2, 0.0)
    points = breakpoints(time, level)
    assert points[0] == (0.0, 0.0) and points[-1] == (10e-6, 1.2)
    assert np.max(np.abs(rebuilt(time, points) - level)) == 0.0
    # the step between two samples is cut into pieces of 20 mV: 60 pieces, 59 points inside
    assert len(points) == 4 + 59
    kept_time, kept_level = zip(*points)
    assert np.max(np.abs(np.diff(kept_level))) <= 20e-3 + 1e-12
    assert np.all(np.diff(kept_time) > 0)


def test_long_ramp_cut_into_pieces():
    time = np.array([0.0, 1e-6, 1.373e-6, 2e-6])
    level = np.array([0.0, 0.0, 1.2, 1.2])
    points = breakpoints(time, level, segment=0.1)
    kept_time, kept_level = zip(*points)
    assert len(points) == 4 + 11
    assert np.max(np.abs(np.diff(kept_level))) <= 0.1 + 1e-12
    assert np.max(np.abs(rebuilt(time, points) - level)) < 1e-12


def test_sine_within_one_step():
    time = np.linspace(0, 20e-6, 20001)
    level = 0.6 + 0.6 * np.sin(2 * np.pi * 250e3 * time)
    points = breakpoints(time, level, step=2e-3)
    assert np.max(np.abs(rebuilt(time, points) - level)) < 2e-3
    assert len(points) <= 2 * np.sum(np.abs(np.diff(level))) / 2e-3 + 2
    # a coarser step keeps fewer points and a looser fit
    coarse = breakpoints(time, level, step=4e-3)
    assert len(coarse) < len(points)
    assert np.max(np.abs(rebuilt(time, coarse) - level)) < 4e-3


def test_garbled_records_fail():
    with pytest.raises(BenchError):
        breakpoints([0.0], [1.0])
    with pytest.raises(BenchError):
        breakpoints([0.0, 1.0, 2.0], [0.0, 1.0])
    with pytest.raises(BenchError):
        breakpoints([0.0, 1.0], [0.0, float("nan")])
    with pytest.raises(BenchError):
        breakpoints([0.0, 2.0, 1.0], [0.0, 1.0, 0.5])
