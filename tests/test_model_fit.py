import math

import numpy as np
import pytest

import model_fit
from ngspice import BenchError


def test_fundamental_of_a_sine_on_an_offset():
    time = np.linspace(0, 500e-6, 20001)
    signal = 0.45 + 0.3 * np.sin(2 * math.pi * 14e3 * time + 0.7)
    assert model_fit.fundamental(time, signal, 14e3, 100e-6, 3) == pytest.approx(0.3, rel=1e-3)


def test_fundamental_of_a_square_wave():
    time = np.linspace(0, 400e-6, 40001)
    signal = np.where(np.sin(2 * math.pi * 10e3 * time) >= 0, 1.0, 0.0)
    assert model_fit.fundamental(time, signal, 10e3, 0, 4) == pytest.approx(2 / math.pi, rel=2e-3)


def test_fundamental_needs_the_whole_record():
    time = np.linspace(0, 200e-6, 2001)
    with pytest.raises(BenchError):
        model_fit.fundamental(time, np.sin(2 * math.pi * 14e3 * time), 14e3, 100e-6, 3)
    with pytest.raises(BenchError):
        model_fit.fundamental(time, np.full_like(time, np.nan), 14e3, 0, 1)


def test_agreement_in_both_orders():
    assert model_fit.agreement_db(0.2, 0.1) == pytest.approx(6.0206, abs=1e-3)
    assert model_fit.agreement_db(0.1, 0.2) == pytest.approx(6.0206, abs=1e-3)
    assert model_fit.agreement_db(0.1, 0.1) == 0
    with pytest.raises(BenchError):
        model_fit.agreement_db(0.0, 0.1)
    with pytest.raises(BenchError):
        model_fit.agreement_db(0.1, float("nan"))


def response(frequency, dc, *taus):
    s = 2j * math.pi * np.asarray(frequency)
    value = np.full(s.shape, dc, complex)
    for tau in taus:
        value = value / (1 + s * tau)
    return value


@pytest.mark.parametrize("order", [(100e3, 200e3), (200e3, 100e3)])
def test_two_poles_slower_first(order):
    frequency = np.geomspace(100, 2e6, 120)
    taus = [1 / (2 * math.pi * pole) for pole in order]
    slow, fast = model_fit.two_poles(frequency, response(frequency, 150e3, *taus))
    assert 1 / (2 * math.pi * slow) == pytest.approx(100e3, rel=1e-3)
    assert 1 / (2 * math.pi * fast) == pytest.approx(200e3, rel=1e-3)


def test_two_poles_refuses_a_resonance_and_garbage():
    frequency = np.geomspace(100, 2e6, 120)
    s = 2j * math.pi * frequency
    omega = 2 * math.pi * 100e3
    resonant = 1 / (1 + s / (omega * 3) + (s / omega) ** 2)
    with pytest.raises(BenchError):
        model_fit.two_poles(frequency, resonant)
    with pytest.raises(BenchError):
        model_fit.two_poles(frequency[:2], resonant[:2])
    garbled = response(frequency, 1.0, 1e-6, 2e-6)
    garbled[5] = np.nan
    with pytest.raises(BenchError):
        model_fit.two_poles(frequency, garbled)


def test_band_corners():
    frequency = np.geomspace(10, 10e6, 400)
    s = 2j * math.pi * frequency
    high_tau, low_tau = 1 / (2 * math.pi * 1e3), 1 / (2 * math.pi * 150e3)
    band = np.abs(5 * s * high_tau / (1 + s * high_tau) / (1 + s * low_tau))
    assert model_fit.corner(frequency, band, "low") == pytest.approx(1e3, rel=0.02)
    assert model_fit.corner(frequency, band, "high") == pytest.approx(150e3, rel=0.02)
    with pytest.raises(BenchError):
        model_fit.corner(frequency, band, "middle")
    with pytest.raises(BenchError):
        model_fit.corner(frequency, np.ones_like(frequency), "high")


def test_square_law_fit():
    amplitude = 0.41 * 10 ** (np.array([-6, 0, 6, 12, 18, 24]) / 20)
    current = model_fit.square_law(amplitude, 1.4e-6, 1.2, 1.6)
    square, knee, slope, worst = model_fit.fit_square_law(amplitude, current)
    assert square == pytest.approx(1.4e-6, rel=0.02)
    assert slope == pytest.approx(1.6, abs=0.03)
    assert worst < 0.05
    assert model_fit.square_law(0.41, square, knee, slope) == pytest.approx(model_fit.square_law(0.41, 1.4e-6, 1.2, 1.6), rel=0.01)


def test_square_law_fit_refuses_bad_points():
    with pytest.raises(BenchError):
        model_fit.fit_square_law([0.1, 0.2, 0.4], [1e-9, -1e-9, 4e-9])
    with pytest.raises(BenchError):
        model_fit.fit_square_law([0.1, 0.2], [1e-9, 4e-9])


# the extracted detector's DC curve: the step (mV) at currents drawn from the drain (uA); model bench
# sweeps of commit f3468ce (signoff sim model, extracted detector and amplifier)
DETECTOR_UA = [0, 0.16, 0.32, 0.4, 0.48, 0.56, 0.64, 0.8, 1.0, 1.2, 1.6, 2.4, 3.2, 4, 5.6, 8, 12, 16, 24, 32, 40, 48,
               56, 64, 72, 80]
DETECTOR_MV = {
    "tt": [0.00, 24.71, 49.34, 61.63, 73.89, 86.14, 94.06, 96.13, 96.95, 97.41, 97.98, 98.63, 99.04, 99.35, 99.79,
           100.28, 100.86, 101.31, 102.03, 102.65, 103.21, 103.75, 104.28, 104.82, 105.39, 106.02],
    "slow_cold": [0.00, 37.17, 74.21, 87.67, 88.84, 89.40, 89.83, 90.55, 91.37, 92.15, 93.67, 96.51, 99.14, 101.57,
                  106.00, 111.83, 120.18, 127.42, 140.08, 151.27, 161.55, 171.21, 180.44, 189.36, 198.07, 206.69],
    "fast_hot": [0.00, 15.08, 30.11, 37.61, 45.10, 52.58, 60.04, 74.90, 93.06, 103.37, 106.28, 108.01, 108.87, 109.44,
                 110.23, 111.00, 111.87, 112.51, 113.47, 114.22, 114.87, 115.46, 116.01, 116.53, 117.03, 117.51],
}


def worst_step_error(step, current, load):
    """Step error of the fitted law at each point, found independently of fit_load by a dense table."""
    table = np.linspace(0, 2 * step.max(), 200001)
    return np.max(np.abs(np.interp(current, model_fit.load_current(table, *load), table) - step))


def test_load_law_and_its_inverse():
    load = (6.5e-6, 0.1, 5e-3, 0.5)
    step = np.linspace(0, 0.3, 6001)
    current = model_fit.load_current(step, *load)
    assert np.all(np.diff(current) > 0)
    assert model_fit.load_current(0.05, *load) == pytest.approx(6.5e-6 * 0.05, rel=1e-6)  # R_L alone below the knee
    assert model_fit.load_step(current, *load) == pytest.approx(step, abs=1e-9)
    assert model_fit.load_slope(step[1:-1], *load) == pytest.approx(np.gradient(current, step)[1:-1], rel=2e-3)
    assert model_fit.load_slope(0.25, *load) == pytest.approx(6.5e-6 + 5e-3 + 2 * 0.5 * 0.15, rel=1e-6)


def test_load_fit_of_a_clamp():
    """Linear (150 kOhm) to 100 mV, then 1 mV more for each uA, to 80 uA."""
    knee = 0.1 / 150e3
    current = np.concatenate([np.linspace(0, 1.6e-6, 101), np.linspace(2.4e-6, 80e-6, 98)])
    step = np.where(current < knee, current * 150e3, 0.1 + (current - knee) * 1e3)
    conductance, clamp, *rest, worst = model_fit.fit_load(step, current)
    load = (conductance, clamp, *rest)
    assert worst < 5e-3
    assert worst_step_error(step, current, load) == pytest.approx(worst, abs=1e-4)
    assert 1 / conductance == pytest.approx(150e3, rel=0.02)
    assert clamp == pytest.approx(0.1, abs=5e-3)
    for value in (0.3e-6, 2e-6, 8e-6, 26e-6, 80e-6):
        assert model_fit.load_step(value, *load) == pytest.approx(np.interp(value, current, step), abs=5e-3)


@pytest.mark.parametrize("corner", sorted(DETECTOR_MV))
def test_load_fit_of_the_detector(corner):
    current, step = np.array(DETECTOR_UA) * 1e-6, np.array(DETECTOR_MV[corner]) * 1e-3
    *load, worst = model_fit.fit_load(step, current)
    assert worst < 3e-3
    assert worst_step_error(step, current, load) == pytest.approx(worst, abs=1e-4)
    assert 85e-3 < load[1] < 110e-3  # the clamp voltage


def test_load_fit_of_a_flat_top():
    """A clamp that holds the step at 95 to 105 mV from 2 to 40 uA, dipping on its way up."""
    current = np.concatenate([np.linspace(0, 1.6e-6, 101), np.linspace(2e-6, 40e-6, 96)])
    flat = 0.095 + 0.01 * (current - 2e-6) / 38e-6 + 1.5e-3 * np.sin(current / 4e-6)
    step = np.minimum(current * 60e3, flat)
    assert np.any(np.diff(step) < 0)
    *load, worst = model_fit.fit_load(step, current)
    assert worst < 5e-3
    assert worst_step_error(step, current, load) == pytest.approx(worst, abs=1e-4)


def test_load_fit_fails_on_a_search_bound():
    current = np.concatenate([np.linspace(0, 1.6e-6, 101), np.linspace(2.4e-6, 80e-6, 98)])
    # a knee at 5 mV, below the lowest clamp voltage searched
    knee = 5e-3 / 150e3
    with pytest.raises(BenchError, match="end of its search"):
        model_fit.fit_load(np.where(current < knee, current * 150e3, 5e-3 + (current - knee) * 1e3), current)
    # no knee
    with pytest.raises(BenchError, match="no clamp"):
        model_fit.fit_load(current * 150e3, current)


def test_load_fit_refuses_a_falling_current_and_a_negative_start():
    with pytest.raises(BenchError):
        model_fit.fit_load([0, 0.05, 0.1, 0.2], [0, 2e-6, 1e-6, 3e-6])
    with pytest.raises(BenchError):
        model_fit.fit_load([-0.01, 0.05, 0.1, 0.2], [0, 1e-6, 2e-6, 3e-6])


def test_trip_points_of_a_hysteresis_loop():
    sweep = np.linspace(0.40, 0.50, 501)
    rising = np.where(sweep > 0.461, 1.2, 0.0)
    falling = np.where(sweep[::-1] > 0.439, 1.2, 0.0)
    up = model_fit.trip_points(sweep, rising, 0.6, "rise")
    down = model_fit.trip_points(sweep[::-1], falling, 0.6, "fall")
    assert up == pytest.approx(0.461, abs=2e-4)
    assert down == pytest.approx(0.439, abs=2e-4)
    with pytest.raises(BenchError):
        model_fit.trip_points(sweep, rising, 0.6, "fall")


@pytest.mark.parametrize("voltage", [0.03, 0.1, 0.5])
def test_feedback_voltage_from_a_fall(voltage):
    tau, step = 150e-6, 0.2
    fall = voltage / tau * -math.expm1(-step / voltage)
    assert model_fit.feedback_voltage(fall, step, tau) == pytest.approx(voltage, rel=1e-4)


def test_feedback_voltage_of_a_linear_fall_and_bad_input():
    assert model_fit.feedback_voltage(0.2 / 150e-6, 0.2, 150e-6) == 10.0
    with pytest.raises(BenchError):
        model_fit.feedback_voltage(-1.0, 0.2, 150e-6)
    with pytest.raises(BenchError):
        model_fit.feedback_voltage(float("nan"), 0.2, 150e-6)


@pytest.mark.parametrize("index", [1, 4])
def test_square_law_worst_error_wherever_it_lies(index):
    amplitude = 0.41 * 10 ** (np.array([-6, 0, 6, 12, 18, 24]) / 20)
    current = model_fit.square_law(amplitude, 1.4e-6, 1.2, 1.6)
    current[index] *= 10 ** (2 / 20)  # one point 2 dB high
    *_, worst = model_fit.fit_square_law(amplitude, current)
    assert 0.8 < worst < 2.0
