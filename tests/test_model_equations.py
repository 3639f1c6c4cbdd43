import math
import shutil

import pytest

import model
from ngspice import BenchError, Setting

# a linear chain: square law with no knee, no limiter, no high-pass droop, no noise
LINEAR = {
    "DETECTOR_SQUARE": 1e-6, "DETECTOR_KNEE": 1e3, "DETECTOR_SLOPE": 2.0,
    "LOAD_CONDUCTANCE": 5e-6, "LIMITER_CURRENT": 1e-18, "LIMITER_VOLTAGE": 1.0,
    "DRAIN_CAPACITANCE": 4e-13, "OUTPUT_TAU": 0.1e-6, "DETECTOR_NOISE": 0.0,
    "AMPLIFIER_GAIN": 5.0, "HIGHPASS_TAU": 10.0, "FEEDBACK_VOLTAGE": 10.0, "LOWPASS_TAU": 0.1e-6,
    "AMPLIFIER_NOISE": 0.0, "AMPLIFIER_REST": 0.45, "AMPLIFIER_HIGH": 1.19, "AMPLIFIER_LOW": 0.01,
    "COMPARATOR_HYSTERESIS": 0.02, "COMPARATOR_OFFSET": 0.0, "REFERENCE_TAU": 200e-6,
    "SHORT_DELAY": 24e-6, "LONG_DELAY": 69e-6, "SHORT_SPAN": 2.2, "LONG_SPAN": 2.3, "BIAS_READY": 5e-6,
}

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None,
                                  reason="Icarus Verilog is not installed")


def setting_in(folder):
    environ = {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
               "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27"}
    return Setting(environ)


@needs_icarus
def test_linear_chain_gives_its_gain(tmp_path):
    setting = setting_in(tmp_path)
    model.write_parameters(tmp_path / model.PARAMETERS, LINEAR, {}, setting)
    data = model.model_envelope(setting, 0.2)
    # 1e-6 * 0.2^2 A into 200 kOhm is 8 mV at VDET, 40 mV at VAMP: a square wave's fundamental is 2/pi of it
    assert model.envelope_amplitude(data) == pytest.approx(0.040 * 2 / math.pi, rel=0.02)


@needs_icarus
def test_output_limit_holds(tmp_path):
    setting = setting_in(tmp_path)
    model.write_parameters(tmp_path / model.PARAMETERS, LINEAR, {}, setting)
    data = model.model_envelope(setting, 2.0)
    assert data["v(vamp)"].max() == pytest.approx(1.19, abs=1e-6)


@needs_icarus
def test_missing_parameter_fails(tmp_path):
    setting = setting_in(tmp_path)
    model.write_parameters(tmp_path / model.PARAMETERS, {key: value for key, value in LINEAR.items() if key != "AMPLIFIER_GAIN"}, {}, setting)
    with pytest.raises(BenchError):
        model.model_envelope(setting, 0.2)
