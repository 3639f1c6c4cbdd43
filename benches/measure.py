import math

import numpy as np

from ngspice import BenchError


def crossings(time, signal, level, direction):
    """Times where the signal crosses the level going 'rise' or 'fall', by linear interpolation."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.shape != signal.shape or time.size < 2:
        raise BenchError("crossings: time and signal must be equal arrays of two points or more")
    if not np.all(np.isfinite(signal)):
        raise BenchError("crossings: the signal holds a value that is not a number")
    above = signal > level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise BenchError(f"crossings: direction {direction!r} is neither rise nor fall")
    t0, t1, v0, v1 = time[index], time[index + 1], signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def wake_periods(time, wake, start, period, level):
    """Time from the pattern's start to WAKE's first rise, in pattern periods; None if WAKE never rises after the start."""
    if period <= 0:
        raise BenchError("wake_periods: the period must be positive")
    if wake[0] > level:
        raise BenchError("wake_periods: WAKE is high at the start of the record")
    rises = crossings(time, wake, level, "rise")
    if rises.size and rises[0] < start:
        raise BenchError(f"wake_periods: WAKE rose at {rises[0] * 1e6:.1f} us, before the pattern")
    return (rises[0] - start) / period if rises.size else None


def edges_per_period(time, signal, level, start, period, count):
    """Fewest and most comparator edges (both directions) in each of count envelope periods from start."""
    every = np.sort(np.concatenate([crossings(time, signal, level, "rise"), crossings(time, signal, level, "fall")]))
    if time[-1] < start + count * period * (1 - 1e-9):
        raise BenchError("edges_per_period: the record ends before the last period")
    found = [int(np.count_nonzero((every >= start + k * period) & (every < start + (k + 1) * period))) for k in range(count)]
    return min(found), max(found)


def last_edge(time, signal, level, after):
    """The last edge of the signal after a time, or the time itself where there is none."""
    every = np.concatenate([crossings(time, signal, level, "rise"), crossings(time, signal, level, "fall")])
    every = every[every > after]
    return float(every.max()) if every.size else after


def settled(time, signal, tolerance, end, final=None):
    """First time from which the signal stays within tolerance of its final value (by default its value at end)."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    final = float(np.interp(end, time, signal)) if final is None else final
    outside = np.nonzero(np.abs(signal[time <= end] - final) > tolerance)[0]
    return float(time[outside[-1] + 1]) if outside.size else float(time[0])


def decibels(ratio):
    if ratio <= 0 or not math.isfinite(ratio):
        raise BenchError(f"decibels: ratio {ratio} is not a positive number")
    return 20 * math.log10(ratio)
