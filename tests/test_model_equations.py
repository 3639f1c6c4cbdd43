import math
import shutil

import pytest

import model
import model_fit
from ngspice import BenchError, Setting

# a linear chain: square law with no knee, no clamp, no high-pass droop, no noise
LINEAR = {
    "DETECTOR_SQUARE": 1e-6, "DETECTOR_KNEE": 1e3, "DETECTOR_SLOPE": 2.0,
    "LOAD_CONDUCTANCE": 5e-6, "CLAMP_VOLTAGE": 10.0, "CLAMP_WIDTH": 1e-3,
    "CLAMP_CONDUCTANCE": 0.0, "CLAMP_SQUARE": 0.0,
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


@needs_icarus
def test_clamp_holds_the_drain(tmp_path):
    setting = setting_in(tmp_path)
    clamped = dict(LINEAR, CLAMP_VOLTAGE=0.1, CLAMP_CONDUCTANCE=1e-3, CLAMP_SQUARE=1.0, DRAIN_CAPACITANCE=18e-12)
    model.write_parameters(tmp_path / model.PARAMETERS, clamped, {}, setting)
    amplitude = math.sqrt(26e-6 / 1e-6)  # 26 uA from the square law
    data = model.model_envelope(setting, amplitude)
    # 26 uA = G_L v + G_C u + K_C u^2, u = W ln(1 + exp((v - V_C)/W)): 104.6 mV,
    # reached without overshooting (the carrier rises over 1 us)
    held = model_fit.load_step(26e-6, 5e-6, 0.1, 1e-3, 1.0)
    assert held == pytest.approx(0.1046, abs=5e-4)
    assert data["v(vdet)"].min() == pytest.approx(-held, abs=1e-3)
