import re

import pytest

import model
from ngspice import BenchError, Setting


def setting_in(folder):
    (folder / "header.spice").write_text(".temp -20\n.param vdd=1.08\n")
    environ = {"SIGNOFF_CORNER": "slow_cold", "SIGNOFF_HEADER": str(folder / "header.spice"),
               "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_DIR": str(folder),
               "SIGNOFF_VDD": "1.08", "SIGNOFF_TEMP": "-20"}
    return Setting(environ)


class Stop(Exception):
    pass


def captured(monkeypatch, call):
    """The deck and the keywords that one of the bench's block runs hands to ngspice."""
    seen = {}

    def fake(setting, name, deck, wanted=(), **keywords):
        seen.update(deck=deck, **keywords)
        raise Stop

    monkeypatch.setattr(model, "run", fake)
    with pytest.raises(Stop):
        call()
    return seen


def test_small_signal_run_keeps_an_unloaded_comparator_in_its_resting_state(tmp_path, monkeypatch):
    setting = setting_in(tmp_path)
    seen = captured(monkeypatch, lambda: model.small_signal(setting, model.LOAD_LIMIT))
    assert seen.get("operating_point") is True
    assert ".nodeset v(xcomp.a)=1.07 v(xcomp.b)=0.66" in seen["deck"]
    assert "xcomp vdd 0 pd settle vamp comp ib_cmp comp" in seen["deck"]
    assert "sg13g2_inv_1" not in seen["deck"]


def test_detector_law_runs_without_the_comparator(tmp_path, monkeypatch):
    setting = setting_in(tmp_path)
    seen = captured(monkeypatch, lambda: model.detector_law(setting, 0.4, (5e-6, 1e-9, 0.03)))
    assert seen.get("operating_point") is True
    assert "xcomp" not in seen["deck"] and "xload_ib_cmp ib_cmp" in seen["deck"]


def test_amplifier_run_refuses_a_fallen_back_operating_point(tmp_path, monkeypatch):
    setting = setting_in(tmp_path)
    seen = captured(monkeypatch, lambda: model.amplifier_response(setting, 100e-9))
    assert seen.get("operating_point") is True


def test_host_pin_rises_with_the_supply_and_steps_through_its_fall():
    points = [float(value) for value in re.findall(r"[-+0-9.e]+", model.host_fall(10e-6, 1.31, 0.01))]
    assert points[:4] == [0.0, 0.0, model.macro.POWER_RAMP, 1.31]
    times, levels = points[2::2], points[3::2]
    assert times[1] == pytest.approx(10e-6) and times[-1] == pytest.approx(10e-6 + model.HOST_EDGE)
    assert levels[1] == pytest.approx(1.31) and levels[-1] == pytest.approx(0.01)
    steps = [later - earlier for earlier, later in zip(times[1:], times[2:])]
    assert max(steps) == pytest.approx(model.HOST_EDGE / model.EDGE_VERTICES)
    # a straight line: the stimulus is the host's 5 ns fall
    slopes = [(levels[index + 1] - levels[index]) / steps[index - 1] for index in range(1, len(levels) - 1)]
    assert max(slopes) == pytest.approx(min(slopes), rel=1e-6)


def test_a_moderate_step_far_from_its_size_stops_the_fit():
    with pytest.raises(BenchError, match="moderate step"):
        model.check_feedback_step(0.676)
    assert model.check_feedback_step(0.16) is None


def test_transistor_run_powers_up_from_zero(tmp_path, monkeypatch):
    setting = setting_in(tmp_path)
    seen = captured(monkeypatch, lambda: model.transistor_envelope(setting, 0.3))
    assert f"vdd vdd 0 pwl(0 0 {model.macro.POWER_RAMP:g} 1.08)" in seen["deck"]
    assert re.search(r"^tran .* uic$", seen["deck"], re.M)
