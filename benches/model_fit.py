import math

import numpy as np

from measure import crossings
from ngspice import BenchError


def _checked(*arrays):
    arrays = [np.asarray(array, float) for array in arrays]
    if any(array.shape != arrays[0].shape for array in arrays) or arrays[0].size < 3:
        raise BenchError("fit: the inputs must be equal arrays of three points or more")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise BenchError("fit: an input holds a value that is not a number")
    return arrays


def fundamental(time, signal, frequency, start, periods):
    """Amplitude of the signal's component at frequency over whole periods from start."""
    time, signal = _checked(time, signal)
    if frequency <= 0 or periods < 1:
        raise BenchError("fundamental: the frequency and the number of periods must be positive")
    stop = start + periods / frequency
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise BenchError(f"fundamental: the record does not cover {start * 1e6:.4g} to {stop * 1e6:.4g} us")
    points = 256 * periods
    uniform = start + (np.arange(points) + 0.5) * (stop - start) / points
    sampled = np.interp(uniform, time, signal)
    phase = 2 * math.pi * frequency * uniform
    return 2 * abs(np.mean(sampled * np.exp(-1j * phase)))


def agreement_db(model, transistors):
    """|model - transistors| of two amplitudes, in dB."""
    if not (model > 0 and transistors > 0) or not math.isfinite(model * transistors):
        raise BenchError(f"agreement: amplitudes {model} and {transistors} must be positive numbers")
    return abs(20 * math.log10(model / transistors))


def two_poles(frequency, response):
    """Time constants (slower first) of two real poles fitted to a complex response, by least squares
    on dc/H = 1 + a1 s + a2 s^2, with dc the response at the lowest frequency."""
    frequency = np.asarray(frequency, float)
    response = np.asarray(response, complex)
    if frequency.shape != response.shape or frequency.size < 3 or not np.all(np.isfinite(response)):
        raise BenchError("two_poles: the response must be a finite array of three points or more")
    if np.any(response == 0):
        raise BenchError("two_poles: the response is zero somewhere")
    omega = 2 * math.pi * frequency
    inverse = response[0].real / response
    matrix = np.concatenate([np.stack([np.zeros_like(omega), -omega ** 2], axis=1),
                             np.stack([omega, np.zeros_like(omega)], axis=1)])
    target = np.concatenate([inverse.real - 1, inverse.imag])
    (first, second), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    discriminant = first ** 2 - 4 * second
    if second <= 0 or first <= 0 or discriminant < 0:
        raise BenchError(f"two_poles: no pair of real poles fits (a1 {first:.4g}, a2 {second:.4g})")
    slow = (first + math.sqrt(discriminant)) / 2
    return slow, second / slow


def corner(frequency, magnitude, side):
    """Frequency, interpolated in log f, where the magnitude falls 3 dB below its largest value,
    on the 'low' or 'high' side of that maximum."""
    frequency, magnitude = _checked(frequency, magnitude)
    if np.any(magnitude <= 0):
        raise BenchError("corner: the magnitude must be positive")
    decibel = 20 * np.log10(magnitude)
    peak = int(np.argmax(decibel))
    drop = decibel - decibel[peak] + 3
    if side == "high":
        index = np.nonzero(drop[peak:] < 0)[0]
        if index.size == 0:
            raise BenchError("corner: the response does not fall 3 dB above its peak")
        upper = peak + index[0]
        lower = upper - 1
    elif side == "low":
        index = np.nonzero(drop[:peak + 1] < 0)[0]
        if index.size == 0:
            raise BenchError("corner: the response does not fall 3 dB below its peak")
        lower = index[-1]
        upper = lower + 1
    else:
        raise BenchError(f"corner: side {side!r} is neither low nor high")
    share = drop[lower] / (drop[lower] - drop[upper])
    return float(10 ** (math.log10(frequency[lower]) + share * math.log10(frequency[upper] / frequency[lower])))


def square_law(amplitude, square, knee, slope):
    amplitude = np.asarray(amplitude, float)
    return square * amplitude ** 2 * (1 + (amplitude / knee) ** 2) ** ((slope - 2) / 2)


def fit_square_law(amplitude, current, weight=None):
    """(square, knee, slope, worst dB) of i = square * a^2 * (1 + (a/knee)^2)^((slope-2)/2), by least
    squares on log i. Each point's error counts by its weight (default 1), and so does the worst."""
    amplitude, current = _checked(amplitude, current)
    weight = np.ones_like(current) if weight is None else _checked(weight, current)[0]
    if np.any(amplitude <= 0) or np.any(current <= 0) or np.any(weight <= 0):
        raise BenchError("fit_square_law: amplitudes, currents and weights must be positive")
    logarithm = np.log(current) - 2 * np.log(amplitude)
    best = None
    for knee in np.geomspace(amplitude.min() / 10, amplitude.max() * 10, 400):
        bend = np.log1p((amplitude / knee) ** 2) / 2
        matrix = np.stack([np.ones_like(bend), bend], axis=1)
        (offset, excess), *_ = np.linalg.lstsq(matrix * weight[:, None], logarithm * weight, rcond=None)
        error = float(np.max(np.abs(matrix @ (offset, excess) - logarithm) * weight))
        if best is None or error < best[0]:
            best = (error, math.exp(offset), float(knee), 2 + excess)
    error, square, knee, slope = best
    return square, knee, slope, 20 * error / math.log(10)


def load_current(step, conductance, limiter_current, limiter_voltage):
    step = np.asarray(step, float)
    with np.errstate(over="ignore"):  # an infinite current beyond the limiter is still above any target
        return conductance * step + limiter_current * np.expm1(step / limiter_voltage)


def load_slope(step, conductance, limiter_current, limiter_voltage):
    """Conductance of the fitted load at a step."""
    step = np.asarray(step, float)
    return conductance + limiter_current / limiter_voltage * np.exp(step / limiter_voltage)


def load_step(current, conductance, limiter_current, limiter_voltage):
    """The step that draws a current from the fitted load, by bisection (the load rises with the step)."""
    low, high = 0.0, max(current / conductance, 1e-6)
    for _ in range(200):
        middle = (low + high) / 2
        if load_current(middle, conductance, limiter_current, limiter_voltage) < current:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def fit_load(step, current):
    """(conductance, limiter current, limiter voltage, worst step error in V) of
    i = G v + I (exp(v/V) - 1), fitted with relative weights to a load's DC curve."""
    step, current = _checked(step, current)
    if np.any(np.diff(step) <= 0) or np.any(np.diff(current) <= 0):
        raise BenchError("fit_load: the step must rise with the current")
    if step[0] < 0 or current[0] < 0:
        raise BenchError("fit_load: the curve must start at zero or above")
    inside = current > 0
    step, current = step[inside], current[inside]
    weight = 1 / current
    best = None
    for voltage in np.geomspace(5e-3, 0.5, 300):
        matrix = np.stack([step, np.expm1(step / voltage)], axis=1) * weight[:, None]
        (conductance, limiter), *_ = np.linalg.lstsq(matrix, np.ones_like(step), rcond=None)
        if conductance <= 0 or limiter < 0:
            continue
        error = float(np.max(np.abs(matrix @ (conductance, limiter) - 1)))
        if best is None or error < best[0]:
            best = (error, float(conductance), float(limiter), float(voltage))
    if best is None:
        raise BenchError("fit_load: no conductance and limiter fit the curve")
    _, conductance, limiter, voltage = best
    worst = max(abs(load_step(value, conductance, limiter, voltage) - measured) for value, measured in zip(current, step))
    return conductance, limiter, voltage, worst


def trip_points(sweep, output, level, direction):
    """Input where the output first crosses level going 'rise' or 'fall' along the sweep order."""
    sweep, output = _checked(sweep, output)
    index = np.arange(sweep.size, dtype=float)
    found = crossings(index, output, level, direction)
    if found.size == 0:
        raise BenchError(f"trip_points: the output never crosses {level:g} ({direction})")
    return float(np.interp(found[0], index, sweep))


def feedback_voltage(fall, step, tau, largest=10.0):
    """V of a feedback element whose pull on a step w is (V/tau) (1 - exp(-w/V)), from the rate at which
    the step falls; a fall as fast as tau's linear one gives the largest V."""
    if not (fall > 0 and step > 0 and tau > 0) or not math.isfinite(fall * step * tau):
        raise BenchError(f"feedback_voltage: fall {fall}, step {step} and tau {tau} must be positive")
    pull = lambda voltage: voltage / tau * -math.expm1(-step / voltage)
    if fall >= pull(largest):
        return largest
    low, high = 1e-6, largest
    for _ in range(200):
        middle = math.sqrt(low * high)
        if pull(middle) < fall:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)
