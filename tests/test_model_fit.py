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


def test_load_fit():
    current = np.concatenate([np.linspace(0, 1.5e-6, 101), np.linspace(2e-6, 60e-6, 30)])
    step = np.array([model_fit.load_step(value, 6.4e-6, 0.9e-9, 0.035) for value in current])
    conductance, limiter, voltage, worst = model_fit.fit_load(step, current)
    assert conductance == pytest.approx(6.4e-6, rel=0.02)
    assert voltage == pytest.approx(0.035, rel=0.03)
    assert worst < 2e-3
    assert model_fit.load_step(0.23e-6, conductance, limiter, voltage) == pytest.approx(0.23e-6 / 6.4e-6, rel=0.02)


def test_load_fit_refuses_a_falling_curve():
    with pytest.raises(BenchError):
        model_fit.fit_load([0, 0.1, 0.05, 0.2], [0, 1e-6, 2e-6, 3e-6])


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
