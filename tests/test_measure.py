import numpy as np
import pytest

from measure import crossings, edges_per_period, last_edge, settled, wake_periods
from ngspice import BenchError

TIME = np.linspace(0, 1e-3, 100001)


def square(frequency, start=0.0, duty=0.5):
    phase = ((TIME - start) * frequency) % 1
    return np.where((TIME >= start) & (phase < duty), 1.2, 0.0)


def test_crossings_known_times():
    ramp = np.linspace(0, 1, 11)
    assert crossings(ramp, ramp, 0.55, "rise") == pytest.approx([0.55])
    assert crossings(ramp, 1 - ramp, 0.25, "fall") == pytest.approx([0.75])
    assert crossings(ramp, 1 - ramp, 0.25, "rise").size == 0


def test_crossings_rejects_garbage():
    with pytest.raises(BenchError):
        crossings([0, 1], [0, float("nan")], 0.5, "rise")
    with pytest.raises(BenchError):
        crossings([0, 1, 2], [0, 1], 0.5, "rise")
    with pytest.raises(BenchError):
        crossings([0, 1], [0, 1], 0.5, "up")


def test_wake_periods_counts_from_the_pattern_start():
    wake = np.where(TIME > 500e-6, 1.2, 0.0)
    assert wake_periods(TIME, wake, 300e-6, 1 / 14e3, 0.6) == pytest.approx(2.8, abs=0.01)
    assert wake_periods(TIME, wake, 300e-6, 1 / 7e3, 0.6) == pytest.approx(1.4, abs=0.01)


def test_wake_periods_none_without_wake_and_errors_before_pattern():
    assert wake_periods(TIME, np.zeros_like(TIME), 300e-6, 1 / 14e3, 0.6) is None
    with pytest.raises(BenchError):
        wake_periods(TIME, np.where(TIME > 100e-6, 1.2, 0.0), 300e-6, 1 / 14e3, 0.6)


def test_edges_per_period_two_for_a_clean_square_and_one_for_a_lost_pulse():
    clean = square(32e3, 100e-6)
    assert edges_per_period(TIME, clean, 0.6, 110e-6, 1 / 32e3, 20) == (2, 2)
    half = square(16e3, 100e-6, duty=0.25)
    # every second pulse lost: its rise and fall fall into neighbouring periods
    assert edges_per_period(TIME, half, 0.6, 110e-6, 1 / 32e3, 20) == (1, 1)


def test_edges_per_period_needs_the_whole_record():
    with pytest.raises(BenchError):
        edges_per_period(TIME, square(32e3), 0.6, 900e-6, 1 / 32e3, 10)


def test_last_edge_and_settled():
    pulse = np.where((TIME > 200e-6) & (TIME < 250e-6), 1.2, 0.0)
    assert last_edge(TIME, pulse, 0.6, 100e-6) == pytest.approx(250e-6, abs=1e-8)
    assert last_edge(TIME, pulse, 0.6, 300e-6) == 300e-6
    decay = 0.45 + 0.1 * np.exp(-TIME / 20e-6)
    assert settled(TIME, decay, 1e-3, 1e-3) == pytest.approx(20e-6 * np.log(100), rel=0.01)
