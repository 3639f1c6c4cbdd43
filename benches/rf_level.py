import math

import numpy as np

from ngspice import BenchError, run

MATCH_INDUCTANCE = 14e-9  # board L-match, series inductor, tuned at tt
MATCH_Q = 10
MATCH_SHUNT = 33e-15  # board L-match, shunt capacitor at RFIN, tuned to the drawn detector (5.74 GHz)
SOURCE_OHMS = 50
RF_HZ = 5.8e9
CARRIER_HZ = 2e6
STAIRCASE_DB = (-8, -6, -4, -2, 0, 2)  # settled-step levels about the first-period match, which reads 1-3 dB high
DRIVE_TOLERANCE_DB = 0.1  # the check run's error that sends the level to one more correction
CORRECTIONS = 2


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


def _blocks(setting, netlist, source, settle=True):
    """Bias and detector, loaded by the amplifier, with a source at RFIN or the drain."""
    return [setting.models(), f'.include "{netlist}"',
            f"vdd vdd 0 {setting.vdd}", "vpd pd 0 0", f"vsettle settle 0 {setting.vdd if settle else 0}",
            "vground_detector ground_detector 0 0",
            "xbias vdd 0 pd ib_det ib_amp ib_cmp ib_dls ib_dll bias_ok bias",
            "xenvdet vdd ground_detector pd rfin vdet vrep ib_det envdet",
            "xbbamp vdd 0 pd settle vdet vrep vamp vref ib_amp bbamp",
            *(f"xload_{name} {name} {name} 0 0 sg13_lv_nmos w=1u l=2u" for name in ("ib_cmp", "ib_dls", "ib_dll")),
            *source]


def _detector_deck(setting, netlist, source, stop, windows, step):
    """The blocks driven at RFIN; averages the detector's ground current over each window."""
    lines = [*_blocks(setting, netlist, source), ".control", f"tran {step} {stop}"]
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


def carrier_current(setting, amplitude, name="carrier", netlist=None):
    """Rectified detector current for a 2 MHz carrier of the given amplitude through the match's output impedance.

    The current is averaged over the carrier's first period, with the drain still held by its
    capacitor, as in the 5.8 GHz run. Later the detector's clamp takes a strong carrier's drain
    current, and at -20 dBm no amplitude would then reach the 5.8 GHz current."""
    resistance, inductance = output_impedance()
    start, period = 200e-9, 1 / CARRIER_HZ
    windows = [("rest", 50e-9, start), ("driven", start, start + period)]
    source = [f"vsource source 0 dc 0 sin(0 {amplitude:.6g} {CARRIER_HZ:g} {start:g})",
              f"rsource source match_1 {resistance:.6g}", f"lsource match_1 rfin {inductance:.6g}"]
    deck = _detector_deck(setting, netlist or setting.netlist, source, start + period, windows, "1n")
    found = run(setting, name, deck, wanted=("rest", "driven"), operating_point=True)
    return abs(found["driven"] - found["rest"])


def quasi_static_netlist(setting, name="cells_quasi_static.spice"):
    """The bench's cells with the RF devices' non-quasi-static mode off (rfmode=0), in the run's folder.

    The detector's and replica's RF transistors carry rfmode=1 for the 5.8 GHz calibration; at the
    chain's 2 MHz carrier their channel charge follows the gate, and the extra nodes only cost steps."""
    text = setting.netlist.read_text()
    if "rfmode=1" not in text:
        raise BenchError(f"{setting.netlist}: no device with rfmode=1 to run quasi-static")
    path = setting.folder / name
    path.write_text(text.replace("rfmode=1", "rfmode=0"))
    return path


def settled_level(amplitudes, steps, target):
    """Amplitude whose settled drain step equals target, interpolated on log scales between staircase levels.

    amplitudes must rise and steps must rise with them; a target outside the staircase raises BenchError."""
    amplitudes, steps = np.asarray(amplitudes, float), np.asarray(steps, float)
    if amplitudes.shape != steps.shape or amplitudes.size < 2:
        raise BenchError("settled_level: amplitudes and steps must be equal arrays of two levels or more")
    if not (np.all(np.isfinite(steps)) and np.all(steps > 0) and np.all(amplitudes > 0) and target > 0):
        raise BenchError(f"settled_level: every step, amplitude and the target must be positive ({steps}, {target})")
    if np.any(np.diff(amplitudes) <= 0) or np.any(np.diff(steps) <= 0):
        raise BenchError(f"settled_level: the drain steps do not rise with the carrier ({steps})")
    if not steps[0] <= target <= steps[-1]:
        raise BenchError(f"settled_level: the target {target:.4g} is outside the staircase's steps "
                         f"{steps[0]:.4g} to {steps[-1]:.4g}")
    return float(np.exp(np.interp(np.log(target), np.log(steps), np.log(amplitudes))))


def linear_load(step_full, step_tenth):
    """True where the drain step of a current is at least half of ten times that of a tenth of it: the
    detector's load is linear there and the clamp does not conduct."""
    if not (step_tenth > 0 and math.isfinite(step_full) and math.isfinite(step_tenth)):
        raise BenchError(f"linear_load: steps {step_full} and {step_tenth} are not a rising pair")
    return step_full >= 5 * step_tenth


def dc_steps(setting, current, name="dc_step"):
    """VREP - VDET above rest with a DC current drawn at the detector's drain: at the current and at a tenth."""
    resistance, inductance = output_impedance()
    source = [f"rsource rfin rfin_1 {resistance:.6g}", f"lsource rfin_1 0 {inductance:.6g}",
              "iprobe xenvdet.d 0 dc 0"]
    lines = [*_blocks(setting, setting.netlist, source, settle=False), ".control",
        f"dc iprobe 0 {current:.6g} {current / 10:.6g}", "let step = v(vrep) - v(vdet) - (v(vrep)[0] - v(vdet)[0])",
        "let step_tenth = step[1]", "let step_full = step[10]", "print step_tenth step_full", ".endc"]
    found = run(setting, name, "\n".join(lines), wanted=("step_tenth", "step_full"), operating_point=True)
    return found["step_full"], found["step_tenth"]


def settled_steps(setting, amplitudes, name="carrier_settled"):
    """Settled VREP - VDET above rest for a 2 MHz carrier at each amplitude in turn (a staircase, 40 us a level)."""
    resistance, inductance = output_impedance()
    first, length, edge = 20e-6, 40e-6, 1e-6
    corners = [(0.0, 0.0), (first, 0.0)]
    for index, amplitude in enumerate(amplitudes):
        corners += [(first + index * length + edge, amplitude), (first + (index + 1) * length, amplitude)]
    stop = first + len(amplitudes) * length
    source = ["vlevel level 0 pwl(" + " ".join(f"{time:.9g} {value:.6g}" for time, value in corners) + ")",
              f"bcarrier carrier 0 v = v(level) * sin({2 * math.pi * CARRIER_HZ:.9g} * time)",
              f"rsource carrier rfin_1 {resistance:.6g}", f"lsource rfin_1 rfin {inductance:.6g}"]
    # the last 5 us of each level, within 0.1% of an 80 us level at slow_cold; at 20 us a level it read 4% low
    lines = [*_blocks(setting, setting.netlist, source, settle=False), ".control",
        f"tran 10n {stop:.9g} 0 20n", "let step = v(vrep) - v(vdet)",
        f"meas tran rest avg step from={first - 5e-6:.9g} to={first:.9g}",
        *(f"meas tran level_{index} avg step from={first + (index + 1) * length - 5e-6:.9g} "
          f"to={first + (index + 1) * length:.9g}" for index in range(len(amplitudes))), ".endc"]
    wanted = ["rest", *(f"level_{index}" for index in range(len(amplitudes)))]
    found = run(setting, name, "\n".join(lines), wanted=wanted, operating_point=True)
    return np.array([found[f"level_{index}"] - found["rest"] for index in range(len(amplitudes))])


def calibrate(setting, pin_dbm, report=print, compare_quasi_static=False):
    """2 MHz amplitude at RFIN that drives the detector as pin_dbm does at 5.8 GHz at this corner.

    Where the detector's load is linear at the 5.8 GHz current, the carrier's settled drain step is
    matched to the step of that current drawn at the drain as DC: the 2 MHz carrier's rectified current
    keeps growing after its first period, so a match over that period alone drives 1.4-1.7 dB harder.
    Where the clamp conducts (an interferer), the clamp takes the current, not a step, so the
    first-period current is matched."""
    target, settled = rf_current(setting, pin_dbm)
    if not settled:
        raise BenchError(f"rf at {setting.corner}: the 5.8 GHz current did not settle within 1% over its last two averages")
    if compare_quasi_static:
        quasi_static, _ = rf_current(setting, pin_dbm, netlist=quasi_static_netlist(setting), name="rf_quasi_static")
        report(f"rf_current_quasi_static_na = {quasi_static * 1e9:.4g}")
    count = 0

    def measure(amplitude):
        nonlocal count
        count += 1
        return carrier_current(setting, amplitude, name=f"carrier_{count}")

    first_period, runs = find_level(measure, target, 0.4 * 10 ** ((pin_dbm + 40) / 20))
    report(f"rf_current_na = {target * 1e9:.4g}")
    report(f"first_period_amplitude_mv = {first_period * 1e3:.4g}")
    report(f"level_runs = {runs}")
    step_full, step_tenth = dc_steps(setting, target)
    report(f"dc_step_mv = {step_full * 1e3:.4g}")
    if not linear_load(step_full, step_tenth):
        report("calibration on the first period's current: the clamp conducts at this current")
        report(f"carrier_amplitude_mv = {first_period * 1e3:.4g}")
        return first_period
    amplitudes = first_period * 10 ** (np.array(STAIRCASE_DB) / 20)
    steps = settled_steps(setting, amplitudes)
    amplitude = settled_level(amplitudes, steps, step_full)
    exponent = float(np.polyfit(np.log(amplitudes), np.log(steps), 1)[0])
    for correction in range(CORRECTIONS + 1):
        check = settled_steps(setting, [amplitude], name=f"carrier_check_{correction}")[0]
        if abs(20 * math.log10(check / step_full)) <= DRIVE_TOLERANCE_DB or correction == CORRECTIONS:
            break
        amplitude *= (step_full / check) ** (1 / exponent)
    report(f"carrier_amplitude_mv = {amplitude * 1e3:.4g}")
    report(f"drive_checks = {correction + 1}")
    report(f"settled_step_mv = {check * 1e3:.4g}")
    report(f"drive_error_db = {20 * math.log10(check / step_full):.4g}")
    return amplitude
