import math

import numpy as np
import pytest

from ngspice import BenchError
from rf_level import available_amplitude, find_level, output_impedance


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
