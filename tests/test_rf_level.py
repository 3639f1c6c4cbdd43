import math

import numpy as np
import pytest

from ngspice import BenchError
from rf_level import available_amplitude, find_level, linear_load, output_impedance, settled_level


def rectified(scale, exponent=1.0):
    """A subthreshold detector's rectified current I0(a) - 1, with a = amplitude / scale, raised to a power."""
    return lambda amplitude: (float(np.i0(amplitude / scale)) - 1) ** exponent


@pytest.mark.parametrize("start_error_db", [-6, -3, 0, 3, 6])
@pytest.mark.parametrize("exponent", [1.0, 3.5])
def test_finds_the_level_from_either_side(start_error_db, exponent):
    law = rectified(0.04, exponent)
    truth = 0.4
    amplitude, runs = find_level(law, law(truth), truth * 10 ** (start_error_db / 20))
    assert abs(20 * math.log10(amplitude / truth)) <= 0.2
    assert runs <= 12


def test_a_factor_of_two_is_not_accepted():
    law = rectified(0.04)
    amplitude, _ = find_level(law, law(0.4), 0.8)
    assert not math.isclose(amplitude, 0.8, rel_tol=0.05)


def test_missing_value_fails():
    calls = []

    def measure(amplitude):
        calls.append(amplitude)
        return None if len(calls) == 2 else amplitude

    with pytest.raises(BenchError):
        find_level(measure, 1.0, 0.1)


def test_a_law_that_never_reaches_the_target_fails():
    with pytest.raises(BenchError):
        find_level(lambda amplitude: 1e-3, 1.0, 0.1)


def test_a_falling_law_fails_rather_than_returning():
    with pytest.raises(BenchError):
        find_level(lambda amplitude: 1 / amplitude, 5.0, 1.0)


def test_bad_target_fails():
    with pytest.raises(BenchError):
        find_level(lambda amplitude: amplitude, 0.0, 1.0)


def test_source_amplitude():
    # -40 dBm into 50 ohm is 3.162 mV peak across the load, twice that open-circuit
    assert available_amplitude(-40) == pytest.approx(6.3246e-3, rel=1e-4)
    assert available_amplitude(-20) / available_amplitude(-40) == pytest.approx(10)


def test_output_impedance_is_inductive_and_above_the_source():
    resistance, inductance = output_impedance()
    assert resistance > 50
    assert inductance > 0


def staircase(law, start, offsets_db=(-4, -3, -2, -1, 0, 1)):
    amplitudes = np.array([start * 10 ** (offset / 20) for offset in offsets_db])
    return amplitudes, np.array([law(amplitude) for amplitude in amplitudes])


def test_settled_level_finds_a_square_law_amplitude():
    # a settled step of 35.6 mV at 363 mV of carrier, rising as the square below the load's knee
    law = lambda amplitude: 35.6e-3 * (amplitude / 0.363) ** 2
    amplitudes, steps = staircase(law, 0.409)
    assert settled_level(amplitudes, steps, 35.6e-3) == pytest.approx(0.363, rel=0.01)


def test_settled_level_is_not_fooled_by_a_factor_of_two():
    law = lambda amplitude: (amplitude / 0.3) ** 2
    amplitudes, steps = staircase(law, 0.4)
    found = settled_level(amplitudes, steps, law(0.3))
    assert found == pytest.approx(0.3, rel=0.01)
    assert settled_level(amplitudes, steps, 2 * law(0.3)) == pytest.approx(0.3 * 2 ** 0.5, rel=0.01)


@pytest.mark.parametrize("target", [0.5, 50.0])
def test_a_target_outside_the_staircase_fails(target):
    amplitudes, steps = staircase(lambda amplitude: amplitude ** 2, 2.0)
    with pytest.raises(BenchError):
        settled_level(amplitudes, steps, target)


def test_falling_or_garbled_steps_fail():
    amplitudes = np.array([1.0, 2.0, 3.0])
    with pytest.raises(BenchError):
        settled_level(amplitudes, np.array([3.0, 2.0, 1.0]), 2.0)
    with pytest.raises(BenchError):
        settled_level(amplitudes, np.array([1.0, float("nan"), 3.0]), 2.0)
    with pytest.raises(BenchError):
        settled_level(amplitudes, np.array([1.0, 2.0]), 1.5)


def test_linear_load_tells_the_clamp_from_the_load():
    # below the clamp: 35.6 mV at the current, 3.56 at a tenth; clamped: 100 mV at 25.7 uA, 73 at 2.57 uA
    assert linear_load(35.56e-3, 3.563e-3)
    assert not linear_load(100e-3, 73e-3)
    # the order of the two steps matters
    assert not linear_load(3.563e-3, 35.56e-3)


def test_linear_load_fails_on_a_missing_step():
    with pytest.raises(BenchError):
        linear_load(35e-3, 0.0)
    with pytest.raises(BenchError):
        linear_load(float("nan"), 3e-3)
