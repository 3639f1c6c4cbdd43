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


# DRAIN LOAD AND CLAMP
#
# The drain's load draws i = G_L v + G_C u + K_C u^2 at a step v, with u = W ln(1 + exp((v - V_C)/W))
# the step's overdrive over the clamp voltage V_C: R_L = 1/G_L below V_C, the clamp's conductance
# G_C (and the square law K_C of the clamp device) above it, the two joined over a knee of width W.

CLAMP_WIDTH = 1e-3  # V, W: fixed; fits the detector's sweeps within 0.3-1.8 mV and is smooth for the model's step
CLAMP_LOWEST = 10e-3  # V, the lowest clamp voltage searched; the highest is the sweep's largest step
CLAMP_RATIO = 1.0025  # between clamp voltages searched: a quarter of W at 0.1 V


def overdrive(step, clamp_voltage):
    """u = W ln(1 + exp((v - V_C)/W)): zero well below the clamp voltage, v - V_C well above it."""
    return CLAMP_WIDTH * np.logaddexp(0.0, (np.asarray(step, float) - clamp_voltage) / CLAMP_WIDTH)


def load_current(step, conductance, clamp_voltage, clamp_conductance, clamp_square):
    """i = G_L v + G_C u + K_C u^2 of the fitted load at a step."""
    over = overdrive(step, clamp_voltage)
    return conductance * np.asarray(step, float) + clamp_conductance * over + clamp_square * over ** 2


def load_slope(step, conductance, clamp_voltage, clamp_conductance, clamp_square):
    """di/dv of the fitted load at a step (du/dv is the logistic of (v - V_C)/W)."""
    share = 0.5 * (1 + np.tanh((np.asarray(step, float) - clamp_voltage) / (2 * CLAMP_WIDTH)))
    return conductance + (clamp_conductance + 2 * clamp_square * overdrive(step, clamp_voltage)) * share


def load_step(current, *load):
    """The step that draws a current (a number or an array) from the fitted load, by bisection: the load
    rises with the step and draws at least G_L v."""
    current = np.asarray(current, float)
    low, high = np.zeros_like(current), np.maximum(current / load[0], 1e-6)
    for _ in range(60):
        middle = (low + high) / 2
        below = load_current(middle, *load) < current
        low, high = np.where(below, middle, low), np.where(below, high, middle)
    found = (low + high) / 2
    return float(found) if found.ndim == 0 else found


def _conductances(columns, current, weight):
    """G_L > 0, G_C >= 0 and K_C >= 0 by weighted least squares: the full fit, else the best of those
    that hold K_C or G_C at zero."""
    best = None
    for kept in ((0, 1, 2), (0, 1), (0, 2)):
        matrix = columns[:, kept] * weight[:, None]
        found, *_ = np.linalg.lstsq(matrix, current * weight, rcond=None)
        if found[0] <= 0 or np.any(found[1:] < 0):
            continue
        residual = float(np.sum((matrix @ found - current * weight) ** 2))
        if best is None or residual < best[0]:
            full = np.zeros(3)
            full[list(kept)] = found
            best = (residual, full)
        if len(kept) == 3:
            break
    return None if best is None else best[1]


def fit_load(step, current):
    """(G_L, V_C, G_C, K_C, worst step error in V) of the load law, fitted to a load's DC curve: the steps
    at currents drawn from the drain, the current rising (the step may level off or dip once clamped).

    For each clamp voltage searched, the three conductances by least squares on the step errors that
    the current errors make (each weighted by the curve's dv/di); the worst step error of the law
    inverted at every measured current chooses among them. A clamp voltage at either end of the search
    means that the law does not describe the curve, and fails; so does a clamp that draws less than
    half of the sweep's largest current."""
    step, current = _checked(step, current)
    if np.any(np.diff(current) <= 0):
        raise BenchError("fit_load: the current must rise along the sweep")
    if step[0] < 0 or current[0] < 0:
        raise BenchError("fit_load: the curve must start at zero or above")
    voltages = CLAMP_LOWEST * CLAMP_RATIO ** np.arange(int(math.log(max(step.max(), CLAMP_LOWEST) / CLAMP_LOWEST) / math.log(CLAMP_RATIO)) + 1)
    if voltages.size < 3:
        raise BenchError(f"fit_load: the largest step, {step.max() * 1e3:.4g} mV, leaves no clamp voltage to search")
    resistance = np.abs(np.gradient(step, current))
    weight = np.maximum(resistance, 1e-3 * resistance.max())
    best = None
    for index, voltage in enumerate(voltages):
        over = overdrive(step, voltage)
        found = _conductances(np.stack([step, over, over ** 2], axis=1), current, weight)
        if found is None:
            continue
        load = (found[0], voltage, found[1], found[2])
        error = float(np.max(np.abs(load_step(current, *load) - step)))
        if best is None or error < best[0]:
            best = (error, index, load)
    if best is None:
        raise BenchError("fit_load: no load and clamp fit the curve")
    worst, index, load = best
    if index in (0, voltages.size - 1):
        raise BenchError(f"fit_load: the clamp voltage lands on the end of its search, {load[1] * 1e3:.4g} mV "
                         f"({voltages[0] * 1e3:.4g} to {voltages[-1] * 1e3:.4g} mV; worst step error {worst * 1e3:.3g} mV)")
    share = 1 - load[0] * step[-1] / load_current(step[-1], *load)
    if not share >= 0.5:
        raise BenchError(f"fit_load: the curve shows no clamp (it draws {share:.2%} of the largest current)")
    return (*(float(value) for value in load), worst)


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
