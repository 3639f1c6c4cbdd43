import resource
import sys

import macro
import noise
import rf_level
import trim
import numpy as np

from measure import crossings, edges_per_period, last_edge, settled, wake_periods
from ngspice import BenchError, bench, run, waves

PATTERN_DELAY = 300e-6  # the wake-up pattern starts this long after PD release
INTERFERER_DELAY = 145e-6  # interferers start as SETTLE ends (134-141 us after release at the three corners)
AFTER_INTERFERER = 250e-6  # record after the interferer's end, for a late COMP edge with no RF
PATTERN_HZ = 14e3
WAKE_PERIODS = 4.25  # record after the pattern start, in periods: just past the row's 4 (DR8: shorter records)
REJECT_LENGTH = 830e-6  # every interferer lasts at least as long as five 6 kHz periods
STEP = 100e-9  # first step; the carrier and the clock edges set smaller ones by truncation error
SETTLE_RECORD = 350e-6


def cpu_seconds():
    """CPU time of the simulations started so far (children of this process)."""
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def chain_deck(setting, name, amplitude, frequency, pattern_stop, stop, threshold, code, sigma, stop_at_wake, delay=PATTERN_DELAY,
               measures=(), cells=None):
    start = macro.RELEASE + delay
    lines = [setting.models(), macro.netlist(setting, cells=cells),
             *macro.pins(setting.vdd, threshold=threshold, trim_mode=False, trim_code=code),
             *macro.envelope_rf(amplitude, start, frequency, pattern_stop),
             # estimated noise of the detector and its load, as a white current into VDET
             f"inoise 0 xchip.xcore.vdet dc 0 trrandom(2 {noise.NOISE_STEP:g} 0 {sigma:.6g} 0)",
             ".control", "set wr_singlescale", "set wr_vecnames", *macro.options(setting)]
    if stop_at_wake:
        lines.append(f"stop when v(wake) > {setting.vdd / 2:g}")
    lines += [macro.transient(STEP, stop), *measures,
              f"wrdata {name}.txt v(wake) v(xchip.settle) v(xchip.comp) v(xchip.xcore.vamp) v(xchip.xcore.vdet) v(xchip.xcore.vrep)",
              "echo chain_done = 1", ".endc"]
    return "\n".join(lines), start


def prepare(setting, pin_dbm, report, compare_quasi_static=False):
    code = trim.search(setting, report)
    amplitude = rf_level.calibrate(setting, pin_dbm, report, compare_quasi_static)
    frequency, density, probe_frequency, impedance = noise.detector_noise(setting)
    rms = noise.band_rms(frequency, density)
    current = noise.injected_current(frequency, density, probe_frequency, impedance)
    report(f"vdet_noise_uv = {rms * 1e6:.4g}")
    return code, amplitude, noise.trrandom_sigma(current)


def wake(setting, report=print):
    pin_dbm, threshold = setting.parameter("pin_dbm"), int(setting.parameter("thr"))
    code, amplitude, sigma = prepare(setting, pin_dbm, report, compare_quasi_static=True)
    period = 1 / PATTERN_HZ
    stop = macro.RELEASE + PATTERN_DELAY + WAKE_PERIODS * period
    deck, start = chain_deck(setting, "wake_chain", amplitude, PATTERN_HZ, stop, stop, threshold, code, sigma, True)
    began = cpu_seconds()
    run(setting, "wake_chain", deck, wanted=("chain_done",))
    report(f"chain_cpu_s = {cpu_seconds() - began:.4g}")
    data = waves(setting.folder / "wake_chain.txt")
    periods = wake_periods(data["time"], data["v(wake)"], start, period, setting.vdd / 2)
    if periods is None:
        reached = (data["time"][-1] - start) / period
        report(f"WAKE did not rise within {reached:.2f} pattern periods; the figure below is that bound")
        periods = reached
    report(f"t_wake_periods = {periods:.4g}")


def quasi_static(setting, amplitude, report):
    """The cells with the detector quasi-static, once its 2 MHz rectified current is shown to match.

    At -20 dBm the non-quasi-static detector's extra nodes drove the reject runs into "timestep too
    small" stops inside the interferer (doc/failures.md, Simulation); at 2 MHz the channel charge
    follows the gate, which the first-period current of the calibration's carrier run checks here."""
    cells = rf_level.quasi_static_netlist(setting)
    full = rf_level.carrier_current(setting, amplitude, name="carrier_nqs")
    quasi = rf_level.carrier_current(setting, amplitude, name="carrier_qs", netlist=cells)
    report(f"carrier_current_nqs_na = {full * 1e9:.4g}")
    report(f"carrier_current_qs_na = {quasi * 1e9:.4g}")
    report(f"quasi_static_error_db = {20 * np.log10(quasi / full):.4g}")
    return cells


def reject(setting, report=print):
    """An on-off interferer from the end of SETTLE: no wake, two COMP edges a period, none after it ends.

    The detector runs quasi-static here (quasi_static): its 2 MHz current matches the full model's."""
    pin_dbm, threshold = setting.parameter("pin_dbm"), int(setting.parameter("thr"))
    frequency = setting.parameter("fenv_khz") * 1e3
    code, amplitude, sigma = prepare(setting, pin_dbm, report)
    cells = quasi_static(setting, amplitude, report)
    period = 1 / frequency
    count = max(threshold + 2, int(REJECT_LENGTH * frequency + 0.999))
    pattern_stop = macro.RELEASE + INTERFERER_DELAY + count * period
    stop = pattern_stop + AFTER_INTERFERER
    deck, start = chain_deck(setting, "reject_chain", amplitude, frequency, pattern_stop, stop, threshold, code, sigma, False,
                             delay=INTERFERER_DELAY, cells=cells)
    began = cpu_seconds()
    run(setting, "reject_chain", deck, wanted=("chain_done",))
    report(f"chain_cpu_s = {cpu_seconds() - began:.4g}")
    data = waves(setting.folder / "reject_chain.txt")
    time, level = data["time"], setting.vdd / 2
    if np.interp(start, time, data["v(xchip.settle)"]) > level:
        raise BenchError(f"reject: SETTLE is still high when the interferer starts ({(start - macro.RELEASE) * 1e6:.0f} us after release)")
    woke = wake_periods(time, data["v(wake)"], start, period, level) is not None
    settled = 2 if count > 4 else 1
    fewest, most = edges_per_period(time, data["v(xchip.comp)"], level, start + settled * period, period, count - settled)
    report(f"comp_edges_fewest = {fewest}")
    report(f"comp_edges_most = {most}")
    # the last burst ends half a period before the interferer does, and COMP falls with it
    after = edges_per_period(time, data["v(xchip.comp)"], level, pattern_stop, 0.99 * AFTER_INTERFERER, 1)[1]
    report(f"comp_edges_after = {after}")
    # review R4-1: the clamp is to keep VAMP off its rail through the interferer
    peak = float(np.max(data["v(xchip.xcore.vamp)"][time >= start]))
    report(f"vamp_peak_v = {peak:.4g}")
    report(f"vamp_headroom_v = {setting.vdd - peak:.4g}")
    report(f"wakes = {int(woke)}")


def settle(setting, report=print):
    """PD release with no RF but the estimated noise: when the chain is settled and the comparator quiet."""
    frequency, density, probe_frequency, impedance = noise.detector_noise(setting)
    report(f"vdet_noise_uv = {noise.band_rms(frequency, density) * 1e6:.4g}")
    sigma = noise.trrandom_sigma(noise.injected_current(frequency, density, probe_frequency, impedance))
    stop = macro.RELEASE + SETTLE_RECORD
    deck, _ = chain_deck(setting, "settle_chain", 0.0, PATTERN_HZ, 0.0, stop, 3, trim.NOMINAL_CODE, sigma, False)
    began = cpu_seconds()
    run(setting, "settle_chain", deck, wanted=("chain_done",))
    report(f"chain_cpu_s = {cpu_seconds() - began:.4g}")
    data = waves(setting.folder / "settle_chain.txt")
    time, level = data["time"], setting.vdd / 2
    # SETTLE is held high in power-down and dips for a few nanoseconds while the logic's rail comes up
    # at PD's release; its end is its last fall
    falls = crossings(time, data["v(xchip.settle)"], level, "fall")
    if falls.size == 0:
        raise BenchError("settle: SETTLE never fell")
    settle_end = falls[-1]
    if np.interp(time[-1], time, data["v(xchip.settle)"]) > level:
        raise BenchError("settle: SETTLE is high at the end of the record")
    comp_quiet = last_edge(time, data["v(xchip.comp)"], level, macro.RELEASE)
    # VAMP carries the injected noise, which wanders its 20 us running mean by about 1 mV once it has
    # settled: the running mean is judged against its mean over the last 100 us, with the 1 mV of the
    # plan widened by three sigma of that wander
    uniform = np.arange(time[0], time[-1], 0.1e-6)
    smooth = np.convolve(np.interp(uniform, time, data["v(xchip.xcore.vamp)"]), np.ones(200) / 200, mode="valid")
    centre = uniform[100:100 + smooth.size]
    tail = centre >= centre[-1] - 100e-6
    final, wander = float(np.mean(smooth[tail])), float(np.std(smooth[tail]))
    report(f"vamp_wander_mv = {wander * 1e3:.4g}")
    vamp_settled = settled(centre, smooth, 1e-3 + 3 * wander, centre[-1], final)
    report(f"settle_end_us = {(settle_end - macro.RELEASE) * 1e6:.4g}")
    report(f"comp_last_edge_us = {(comp_quiet - macro.RELEASE) * 1e6:.4g}")
    report(f"vamp_settled_us = {(vamp_settled - macro.RELEASE) * 1e6:.4g}")
    report(f"comp_high_at_300us = {int(np.interp(macro.RELEASE + 300e-6, time, data['v(xchip.comp)']) > level)}")
    report(f"wakes = {int(wake_periods(time, data['v(wake)'], macro.RELEASE, 1.0, level) is not None)}")
    report(f"t_settle_us = {(max(settle_end, comp_quiet, vamp_settled) - macro.RELEASE) * 1e6:.4g}")


if __name__ == "__main__":
    bench("chain", {"wake": wake, "reject": reject, "settle": settle}[sys.argv[1]])
