import math

from ngspice import BenchError, run

MATCH_INDUCTANCE = 14e-9  # board L-match, series inductor, tuned at tt
MATCH_Q = 10
MATCH_SHUNT = 33e-15  # board L-match, shunt capacitor at RFIN, tuned to the drawn detector (5.74 GHz)
SOURCE_OHMS = 50
RF_HZ = 5.8e9
CARRIER_HZ = 2e6


def available_amplitude(pin_dbm):
    """Open-circuit peak voltage of a 50 ohm source that delivers pin_dbm into a matched load."""
    return 2 * math.sqrt(2 * SOURCE_OHMS * 1e-3 * 10 ** (pin_dbm / 10))


def output_impedance():
    """The match seen back from RFIN at 5.8 GHz, as a series resistance and inductance."""
    omega = 2 * math.pi * RF_HZ
    series = SOURCE_OHMS + omega * MATCH_INDUCTANCE / MATCH_Q + 1j * omega * MATCH_INDUCTANCE
    shunt = 1 / (1j * omega * MATCH_SHUNT)
    impedance = series * shunt / (series + shunt)
    return impedance.real, impedance.imag / omega


def find_level(measure, target, start, tolerance_db=0.2, limit=16):
    """Amplitude whose measure equals target, by bracketing then bisecting on log amplitude.

    measure must rise with amplitude. Returns (amplitude, runs). Raises BenchError when the bracket
    or the bisection does not close within limit runs, or a measure is missing."""
    if not (target > 0 and start > 0):
        raise BenchError(f"find_level: target {target} and start {start} must be positive")
    runs = 0

    def error_at(decibel):
        nonlocal runs
        runs += 1
        if runs > limit:
            raise BenchError(f"find_level: no convergence within {limit} runs")
        value = measure(start * 10 ** (decibel / 20))
        if value is None or not math.isfinite(value):
            raise BenchError(f"find_level: no value at {start * 10 ** (decibel / 20):.4g}")
        return value - target

    low = high = 0.0
    first = error_at(0.0)
    if first == 0:
        return start, runs
    step = 6.0 if first < 0 else -6.0
    while True:
        edge = (high if step > 0 else low) + step
        value = error_at(edge)
        if step > 0:
            low, high = high, edge
        else:
            low, high = edge, low
        if (value > 0) == (step > 0) or value == 0:
            break
    while high - low > 2 * tolerance_db:
        middle = (low + high) / 2
        if error_at(middle) < 0:
            low = middle
        else:
            high = middle
    return start * 10 ** ((low + high) / 40), runs


def _detector_deck(setting, netlist, source, stop, windows, step):
    """Bias and detector (loaded by the amplifier) driven from a source at RFIN; averages the detector's ground current."""
    lines = [setting.models(), f'.include "{netlist}"',
             f"vdd vdd 0 {setting.vdd}", "vpd pd 0 0", "vsettle settle 0 {vdd}".replace("{vdd}", str(setting.vdd)),
             "vground_detector ground_detector 0 0",
             "xbias vdd 0 pd ib_det ib_amp ib_cmp ib_dls ib_dll bias_ok bias",
             "xenvdet vdd ground_detector pd rfin vdet vrep ib_det envdet",
             "xbbamp vdd 0 pd settle vdet vrep vamp vref ib_amp bbamp",
             *(f"xload_{name} {name} {name} 0 0 sg13_lv_nmos w=1u l=2u" for name in ("ib_cmp", "ib_dls", "ib_dll")),
             *source, ".control", f"tran {step} {stop}"]
    lines += [f"meas tran {name} avg i(vground_detector) from={start:.6g} to={end:.6g}" for name, start, end in windows]
    lines += [".endc"]
    return "\n".join(lines)


def rf_current(setting, pin_dbm, netlist=None, name="rf", lengths=(130, 260, 520)):
    """Rectified detector current at 5.8 GHz through the board match, drain held by its capacitor: (amps, settled).

    The first run lasts about 22 ns; where its last two 2 ns averages differ by more than 1% (the
    detector settles more slowly at slow_cold), the run is repeated twice and four times as long."""
    period = 1 / RF_HZ
    count = 12  # whole carrier periods in each average, about 2 ns
    source = [f"vsource source 0 dc 0 sin(0 {available_amplitude(pin_dbm):.6g} {RF_HZ:g} 1n)",
              f"rsource source match_1 {SOURCE_OHMS}",
              f"lmatch match_1 match_2 {MATCH_INDUCTANCE:g}",
              f"rmatch match_2 rfin {2 * math.pi * RF_HZ * MATCH_INDUCTANCE / MATCH_Q:.6g}",
              f"cmatch rfin 0 {MATCH_SHUNT:g}"]
    for periods in lengths:
        stop = 1e-9 + periods * period
        windows = [("rest", 0.2e-9, 1e-9), ("early", stop - 2 * count * period, stop - count * period), ("late", stop - count * period, stop)]
        # a 3 ps step keeps the averages within 0.5% of a 2 ps run; 5 ps reads 3% low
        deck = _detector_deck(setting, netlist or setting.netlist, source, stop, windows, "3p")
        found = run(setting, name, deck, wanted=("rest", "early", "late"), operating_point=True)
        early, late = found["early"] - found["rest"], found["late"] - found["rest"]
        if late == 0:
            raise BenchError(f"{name} at {setting.corner}: no rectified current at {pin_dbm} dBm")
        settled = abs(early - late) <= 0.01 * abs(late)
        if settled:
            break
    return abs(late), settled


def carrier_current(setting, amplitude, name="carrier"):
    """Rectified detector current for a 2 MHz carrier of the given amplitude through the match's output impedance.

    The current is averaged over the carrier's first period, with the drain still held by its
    capacitor, as in the 5.8 GHz run. Later the detector's clamp takes a strong carrier's drain
    current, and at -20 dBm no amplitude would then reach the 5.8 GHz current."""
    resistance, inductance = output_impedance()
    start, period = 200e-9, 1 / CARRIER_HZ
    windows = [("rest", 50e-9, start), ("driven", start, start + period)]
    source = [f"vsource source 0 dc 0 sin(0 {amplitude:.6g} {CARRIER_HZ:g} {start:g})",
              f"rsource source match_1 {resistance:.6g}", f"lsource match_1 rfin {inductance:.6g}"]
    deck = _detector_deck(setting, setting.netlist, source, start + period, windows, "1n")
    found = run(setting, name, deck, wanted=("rest", "driven"), operating_point=True)
    return abs(found["driven"] - found["rest"])


def calibrate(setting, pin_dbm, report=print, compare_quasi_static=False):
    """2 MHz amplitude at RFIN whose rectified current equals that of pin_dbm at 5.8 GHz at this corner."""
    target, settled = rf_current(setting, pin_dbm)
    if not settled:
        raise BenchError(f"rf at {setting.corner}: the 5.8 GHz current did not settle within 1% over its last two averages")
    if compare_quasi_static:
        quasi = setting.folder / "cells_quasi_static.spice"
        quasi.write_text(setting.netlist.read_text().replace("rfmode=1", "rfmode=0"))
        quasi_static, _ = rf_current(setting, pin_dbm, netlist=quasi, name="rf_quasi_static")
        report(f"rf_current_quasi_static_na = {quasi_static * 1e9:.4g}")
    count = 0

    def measure(amplitude):
        nonlocal count
        count += 1
        return carrier_current(setting, amplitude, name=f"carrier_{count}")

    amplitude, runs = find_level(measure, target, 0.4 * 10 ** ((pin_dbm + 40) / 20))
    report(f"rf_current_na = {target * 1e9:.4g}")
    report(f"carrier_amplitude_mv = {amplitude * 1e3:.4g}")
    report(f"level_runs = {runs}")
    return amplitude
