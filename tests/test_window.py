import numpy as np
import pytest

import window
from measure import settled


def test_probe_edges_follow_each_period():
    periods = [1 / frequency for _, frequency, _ in window.PROBES]
    corners, rises = window.pulses(periods)
    assert rises[0] == window.FIRST_EDGE
    assert np.diff(rises) == pytest.approx(periods)
    assert len(corners) == 4 * len(rises)
    assert [high for _, high in corners[:4]] == [False, True, True, False]


def test_counter_reads_the_low_four_bits():
    time = np.array([0.0, 1e-6, 2e-6])
    data = {"time": time}
    value = 0b10110  # bit 4 is WAKE's, not a period count
    for bit in range(5):
        data[f"v(xlogic.count_{bit}_)"] = np.full(3, 1.2 if (value >> bit) & 1 else 0.0)
    assert window.counter(data, 1e-6, 0.6) == 0b0110


def test_settled_against_a_given_final_value():
    time = np.linspace(0, 100e-6, 1001)
    signal = 0.45 + 0.01 * np.exp(-time / 10e-6) + 0.0005 * np.sin(2 * np.pi * 50e3 * time)
    # the last excursion past 1 mV comes while the decay lies between 0.5 and 1.5 mV
    found = settled(time, signal, 1e-3, time[-1], 0.45)
    assert 10e-6 * np.log(10 / 1.5) <= found <= 10e-6 * np.log(10 / 0.5) + 0.1e-6
