import math
import os
import subprocess
from pathlib import Path

import numpy as np

import chain
import macro
import model_fit
import noise
import rf_level
import trim
from ngspice import BenchError, bench, run, values, waves

PATTERN_HZ = chain.PATTERN_HZ
PATTERN_START = macro.RELEASE + chain.PATTERN_DELAY
PATTERN_PERIODS = 5
MEASURED_PERIODS = 3  # the last ones, after the first burst's step has passed the high-pass
SETTLE_END = macro.RELEASE + 34 / macro.CLOCK_HZ  # reset synchroniser and 32 clocks
LAW_OFFSETS_DB = (-12, -9, -6, -3, 0, 3)  # detector law points around the -40 dBm carrier, below the clamp
# top of the load's DC sweep: the strongest level of the specification is -20 dBm, whose current is
# largest at slow_cold (27.8 uA); above about 40 uA there the PMOS clamp runs out of gate drive (the
# step climbs from 77 mV at 40 uA to 163 mV at 80 uA), which the load law does not describe
LOAD_LIMIT = 40e-6
MODEL_STEP = 100e-9  # s, the model's step in the envelope comparison
STDCELL_VERILOG = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
SOURCES = ("model/isotol_model.sv", "rtl/isotol_logic.sv")
LOAD_PINS = ("ib_dls", "ib_dll")
FEEDBACK_STEP = 0.2  # V at VAMP, the size of a -40 dBm burst
FEEDBACK_WINDOW = (100e-6, 135e-6)  # the moderate step's fall is read here, once the detector has settled
PARAMETERS = "isotol_parameters.svh"
SILENT_LENGTH = 1.0  # s
SILENT_STEP = 1e-6  # s, as in the long record
# The default charge tolerance stops the bias at PD's release at fast_hot ("timestep too small").
RELEASE_OPTIONS = ".option chgtol=1e-16"
HOST_EDGE = 5e-9  # s, the host's PD and SETTLE falls
EDGE_VERTICES = 10


def blocks(setting, settle="0", comparator="loaded", supply=None):
    """Bias, detector, amplifier and comparator ("loaded" by a kit inverter, "bare" or "none").

    At rest the comparator's reference equals VAMP, so its latch sits at its trip point, and at
    slow_cold the operating point of the four blocks fails in every stepping method; the transient one
    that ngspice falls back on leaves the detector's bias and the amplifier far from rest. The runs
    from rest read nothing at COMP: the small-signal run keeps the comparator's input and reference
    without the inverter, and the detector law, which reads only VDET - VREP, leaves it out."""
    parts = {"loaded": ["xcomp vdd 0 pd settle vamp comp ib_cmp comp", "xcomp_load comp_load comp vdd 0 sg13g2_inv_1"],
             "bare": ["xcomp vdd 0 pd settle vamp comp ib_cmp comp"],
             "none": ["xload_ib_cmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=1u l=2u"]}[comparator]
    return [setting.models(), f'.include "{setting.netlist}"', f'.include "{macro.STDCELLS}"',
            f"vdd vdd 0 {supply or setting.vdd}",
            "xbias vdd 0 pd ib_det ib_amp ib_cmp ib_dls ib_dll bias_ok bias",
            "xenvdet vdd 0 pd rfin vdet vrep ib_det envdet",
            "xbbamp vdd 0 pd settle vdet vrep vamp vref ib_amp bbamp",
            *parts,
            *(f"xload_{pin} {pin} {pin} 0 0 sg13_lv_nmos w=1u l=2u" for pin in LOAD_PINS),
            f"vsettle settle_source 0 {settle}", f"rsettle settle_source settle {macro.PIN_OHMS:g}"]


def comparator_nodeset(setting):
    """The comparator's latch in the state that parks COMP low, as in the noise bench."""
    return f".nodeset v(xcomp.a)={setting.vdd - 0.01:.6g} v(xcomp.b)={setting.vdd - 0.42:.6g}"


def amplifier_nodeset(setting):
    """The amplifier's inputs, VAMP and VREF at VREF's level, the divider's tap 3/8 up from ground
    (VREF measures 0.372 to 0.373 VDD in this bench at the three corners): the inputs sit on
    high-ohmic feedback elements, so their DC level is poorly conditioned."""
    level = f"{0.375 * setting.vdd:.6g}"
    return f".nodeset v(xbbamp.inn)={level} v(xbbamp.inp)={level} v(vamp)={level} v(vref)={level}"


def quiet_source():
    resistance, inductance = rf_level.output_impedance()
    return [f"rsource rfin rfin_1 {resistance:.6g}", f"lsource rfin_1 0 {inductance:.6g}"]


# BLOCK RUNS

def small_signal(setting, load_limit, name="model_small_signal"):
    """Rest levels, the drain-to-VDET transimpedance, the amplifier's and the reference's responses,
    the noise at VDET and at VAMP, and the load's DC curve, with a current probe at the detector's drain."""
    deck = "\n".join([
        *blocks(setting, comparator="bare"), "vpd pd 0 0", *quiet_source(),
        "iprobe xenvdet.d 0 dc 0 ac 1", comparator_nodeset(setting), amplifier_nodeset(setting),
        ".control", "set wr_singlescale", "set wr_vecnames",
        "op", "let vamp_rest = v(vamp)", "let vref_rest = v(vref)", "print vamp_rest vref_rest",
        "ac dec 40 100 10meg",
        "let z_real = real(v(vrep) - v(vdet))", "let z_imag = imag(v(vrep) - v(vdet))",
        "let amplifier = mag(v(vamp) / (v(vdet) - v(vrep)))",
        "let reference = mag(v(xcomp.ref) / v(vamp))",
        f"wrdata {name}_ac.txt z_real z_imag amplifier reference",
        "noise v(vdet,vrep) iprobe dec 40 100 1meg", "setplot noise1",
        f"wrdata {name}_detector_noise.txt onoise_spectrum",
        "noise v(vamp) iprobe dec 40 100 1meg", "setplot noise3",
        f"wrdata {name}_amplifier_noise.txt onoise_spectrum",
        # fine steps where the load is linear, coarse ones through the clamp
        f"dc iprobe 0 {load_limit / 50:.6g} {load_limit / 5000:.6g}",
        "let step = v(vrep) - v(vdet)", f"wrdata {name}_load_fine.txt step",
        f"dc iprobe 0 {load_limit:.6g} {load_limit / 100:.6g}",
        "let step = v(vrep) - v(vdet)", f"wrdata {name}_load_coarse.txt step",
        "echo small_signal_done = 1", ".endc"])
    found = run(setting, name, deck, wanted=("vamp_rest", "vref_rest", "small_signal_done"), operating_point=True)
    files = {part: waves(setting.folder / f"{name}_{part}.txt")
             for part in ("ac", "detector_noise", "amplifier_noise", "load_fine", "load_coarse")}
    fine, coarse = files.pop("load_fine"), files.pop("load_coarse")
    beyond = coarse["i-sweep"] > fine["i-sweep"][-1]
    files["load"] = {name: np.concatenate([fine[name], coarse[name][beyond]]) for name in ("i-sweep", "step")}
    return found, files


def amplifier_response(setting, moderate, name="model_amplifier"):
    """VAMP under currents at the drain: a moderate step, whose slow fall gives the large-signal pull of
    the feedback element, then large currents that drive it into its limits. Returns the step and its
    slope over FEEDBACK_WINDOW, and VAMP's highest and lowest levels."""
    pull, push = 20e-6, 4e-6
    start, stop = FEEDBACK_WINDOW
    deck = "\n".join([
        *blocks(setting, settle=f"pwl(0 {setting.vdd} 40u {setting.vdd} 40.005u 0)"), "vpd pd 0 0", *quiet_source(),
        f"iprobe xenvdet.d 0 pwl(0 0 60u 0 61u {moderate:.6g} 140u {moderate:.6g} 141u {pull:g} 170u {pull:g} "
        f"171u {-push:g} 210u {-push:g})",
        ".control", "tran 0.1u 210u",
        "meas tran vamp_before avg v(vamp) from=50u to=60u",
        f"meas tran vamp_early avg v(vamp) from={start - 2e-6:g} to={start + 2e-6:g}",
        f"meas tran vamp_late avg v(vamp) from={stop - 2e-6:g} to={stop + 2e-6:g}",
        "meas tran vamp_high max v(vamp) from=155u to=170u",
        "meas tran vamp_low min v(vamp) from=190u to=210u", ".endc"])
    found = run(setting, name, deck, wanted=("vamp_before", "vamp_early", "vamp_late", "vamp_high", "vamp_low"),
                operating_point=True)
    step = (found["vamp_early"] + found["vamp_late"]) / 2 - found["vamp_before"]
    slope = (found["vamp_late"] - found["vamp_early"]) / (stop - start)
    return step, slope, found["vamp_high"], found["vamp_low"]


def check_feedback_step(step):
    """The moderate step is sized from the small-signal gain; one far from FEEDBACK_STEP means that the
    small-signal run missed the circuit's rest."""
    if not FEEDBACK_STEP / 2 < step < 2 * FEEDBACK_STEP:
        raise BenchError(f"model: the moderate step at VAMP is {step * 1e3:.4g} mV, not about "
                         f"{FEEDBACK_STEP * 1e3:.4g} mV: the small-signal run does not describe the circuit")


def comparator_trips(setting, rest, name="model_comparator"):
    """Trip points of the comparator with its reference held at rest: (hysteresis, offset)."""
    span = 0.05
    deck = "\n".join([
        setting.models(), f'.include "{setting.netlist}"', f'.include "{macro.STDCELLS}"',
        f"vdd vdd 0 {setting.vdd}", "vpd pd 0 0", "vsettle settle 0 0",
        "xbias vdd 0 pd ib_det ib_amp ib_cmp ib_dls ib_dll bias_ok bias",
        *(f"xload_{pin} {pin} {pin} 0 0 sg13_lv_nmos w=1u l=2u" for pin in ("ib_det", "ib_amp", *LOAD_PINS)),
        "xcomp vdd 0 pd settle vamp comp ib_cmp comp", "xcomp_load comp_load comp vdd 0 sg13g2_inv_1",
        f"vamp vamp 0 {rest - span:.6g}",
        # the reference is held at rest for the sweeps; released it would follow VAMP
        f"vhold hold 0 {rest:.6g}", "rhold hold xcomp.ref 1",
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"dc vamp {rest - span:.6g} {rest + span:.6g} 0.2m", f"wrdata {name}_up.txt v(comp)",
        f"dc vamp {rest + span:.6g} {rest - span:.6g} -0.2m", f"wrdata {name}_down.txt v(comp)",
        "echo comparator_done = 1", ".endc"])
    run(setting, name, deck, wanted=("comparator_done",))
    up, down = (waves(setting.folder / f"{name}_{part}.txt") for part in ("up", "down"))
    level = setting.vdd / 2
    rise = model_fit.trip_points(up["v-sweep"], up["v(comp)"], level, "rise")
    fall = model_fit.trip_points(down["v-sweep"], down["v(comp)"], level, "fall")
    return rise - fall, (rise + fall) / 2 - rest


def bias_ready(setting, name="model_bias"):
    """PD release to BIAS_OK."""
    high, low = setting.vdd - 0.01, 0.01  # the host's levels, 10 mV inside the rails
    deck = "\n".join([
        setting.models(), f'.include "{setting.netlist}"', f"vdd vdd 0 {setting.vdd}",
        f"vpd_source pd_source 0 pwl(0 {high:g} {macro.RELEASE:g} {high:g} {macro.RELEASE + 5e-9:g} {low:g})",
        f"rpd pd_source pd {macro.PIN_OHMS:g}",
        "xbias vdd 0 pd ib_det ib_amp ib_cmp ib_dls ib_dll bias_ok bias",
        *(f"xload_{pin} {pin} {pin} 0 0 sg13_lv_nmos w=1u l=2u" for pin in ("ib_det", "ib_amp", "ib_cmp", *LOAD_PINS)),
        "cbias_ok bias_ok 0 5f", RELEASE_OPTIONS,
        ".control", f"tran 10n {macro.RELEASE + 40e-6:g}",
        f"meas tran bias_ok_at when v(bias_ok)={setting.vdd / 2:g} rise=1 from={macro.RELEASE:g}", ".endc"])
    return run(setting, name, deck, wanted=("bias_ok_at",))["bias_ok_at"] - macro.RELEASE


def delays(setting, name="model_delays"):
    """Both cells' delays at codes 0 and 31, at the corner's supply and temperature."""
    codes = (0, trim.CODES - 1)
    run(setting, name, trim.ramp_deck(setting, name, codes, vdd=setting.vdd, temp=setting.temp), wanted=("ramps_done",))
    (short_low, long_low), (short_high, long_high) = trim.ramps(waves(setting.folder / f"{name}.txt"), setting.vdd / 2, 2)
    return short_low, short_high / short_low, long_low, long_high / long_low


def detector_law(setting, reference, load, name="model_law"):
    """Rectified current against the 2 MHz carrier amplitude, at steps around the reference amplitude:
    the settled drain step of each level of a staircase, read back through the load's fitted curve.

    A carrier run of a microsecond with the drain held (the RF calibration's) reads about 1.6 dB less
    current than the settled chain draws at tt, so the law is taken from settled levels."""
    amplitudes = np.array([reference * 10 ** (offset / 20) for offset in LAW_OFFSETS_DB])
    first, length, edge = 40e-6, 20e-6, 1e-6
    corners = [(0.0, 0.0), (first, 0.0)]
    for index, amplitude in enumerate(amplitudes):
        corners += [(first + index * length + edge, amplitude), (first + (index + 1) * length, amplitude)]
    stop = first + len(amplitudes) * length
    resistance, inductance = rf_level.output_impedance()
    deck = "\n".join([
        *blocks(setting, comparator="none"), "vpd pd 0 0",
        "vlevel level 0 pwl(" + " ".join(f"{time:.9g} {value:.6g}" for time, value in corners) + ")",
        f"bcarrier carrier 0 v = v(level) * sin({2 * math.pi * rf_level.CARRIER_HZ:.9g} * time)",
        f"rsource carrier rfin_1 {resistance:.6g}", f"lsource rfin_1 rfin {inductance:.6g}",
        ".control", f"tran {chain.STEP:g} {stop:g} 0 0.5u", "let step = v(vrep) - v(vdet)",
        f"meas tran rest avg step from={first - 5e-6:.9g} to={first:.9g}",
        *(f"meas tran level_{index} avg step from={first + (index + 1) * length - 5e-6:.9g} "
          f"to={first + (index + 1) * length:.9g}" for index in range(len(amplitudes))),
        ".endc"])
    wanted = ["rest", *(f"level_{index}" for index in range(len(amplitudes)))]
    found = run(setting, name, deck, wanted=wanted, operating_point=True)
    steps = np.array([found[f"level_{index}"] - found["rest"] for index in range(len(amplitudes))])
    if np.any(steps <= 0) or np.any(np.diff(steps) <= 0):
        raise BenchError(f"detector law: the drain steps do not rise with the carrier ({steps})")
    return amplitudes, steps, model_fit.load_current(steps, *load)


def _band(frequency, gain, low_tau, high_tau):
    """Gain of a first-order high-pass and low-pass pair."""
    omega = 2 * math.pi * frequency
    return gain * omega * high_tau / math.hypot(1, omega * high_tau) / math.hypot(1, omega * low_tau)


def parameters(setting, carrier, report=print):
    """The model's parameters from block runs at this corner, each printed as a model figure."""
    found, files = small_signal(setting, LOAD_LIMIT)
    load = files["load"]
    step = load["step"] - load["step"][0]
    *load, load_error = model_fit.fit_load(step, load["i-sweep"])
    conductance, clamp_voltage, clamp_conductance, clamp_square = load
    amplitudes, steps, currents = detector_law(setting, carrier, load)
    # a current's error counts as the step error that it makes: less where the clamp conducts
    weight = currents / (model_fit.load_slope(steps, *load) * steps)
    square, knee, slope, law_error = model_fit.fit_square_law(amplitudes, currents, weight)

    ac = files["ac"]
    frequency = ac["frequency"]
    impedance = ac["z_real"] + 1j * ac["z_imag"]
    inside = np.abs(impedance) > 0.05 * abs(impedance[0])
    slow, fast = model_fit.two_poles(frequency[inside], impedance[inside])
    high_pass = model_fit.corner(frequency, ac["amplifier"], "low")
    low_pass = model_fit.corner(frequency, ac["amplifier"], "high")
    reference_corner = model_fit.corner(frequency, ac["reference"], "high")
    gain = float(np.interp(PATTERN_HZ, frequency, ac["amplifier"]))
    high_tau, low_tau = 1 / (2 * math.pi * high_pass), 1 / (2 * math.pi * low_pass)

    # noise: the detector's as a white current into the drain, the amplifier's as a white voltage at its input
    detector_noise, amplifier_noise = files["detector_noise"], files["amplifier_noise"]
    noise_frequency = detector_noise["frequency"]
    transfer = np.interp(noise_frequency, frequency, ac["amplifier"])
    own = np.sqrt(np.maximum(amplifier_noise["onoise_spectrum"] ** 2 - (detector_noise["onoise_spectrum"] * transfer) ** 2, 0))
    detector_density = noise.injected_current(noise_frequency, detector_noise["onoise_spectrum"], frequency, np.abs(impedance))
    amplifier_density = noise.injected_current(noise_frequency, own, frequency, ac["amplifier"])

    moderate = FEEDBACK_STEP / (gain * abs(impedance[0]))
    feedback_step, feedback_slope, vamp_high, vamp_low = amplifier_response(setting, moderate)
    check_feedback_step(feedback_step)
    feedback_voltage = model_fit.feedback_voltage(-feedback_slope, feedback_step, high_tau)
    hysteresis, offset = comparator_trips(setting, found["vamp_rest"])
    short_delay, short_span, long_delay, long_span = delays(setting)
    ready = bias_ready(setting)

    rest_conductance = float(model_fit.load_slope(0.0, *load))
    values = {
        "DETECTOR_SQUARE": square, "DETECTOR_KNEE": knee, "DETECTOR_SLOPE": slope,
        "LOAD_CONDUCTANCE": conductance, "CLAMP_VOLTAGE": clamp_voltage, "CLAMP_WIDTH": model_fit.CLAMP_WIDTH,
        "CLAMP_CONDUCTANCE": clamp_conductance, "CLAMP_SQUARE": clamp_square,
        "DRAIN_CAPACITANCE": slow * rest_conductance, "OUTPUT_TAU": fast, "DETECTOR_NOISE": detector_density,
        "AMPLIFIER_GAIN": gain / _band(PATTERN_HZ, 1.0, low_tau, high_tau),
        "HIGHPASS_TAU": high_tau, "FEEDBACK_VOLTAGE": feedback_voltage, "LOWPASS_TAU": low_tau, "AMPLIFIER_NOISE": amplifier_density,
        "AMPLIFIER_REST": found["vamp_rest"], "AMPLIFIER_HIGH": vamp_high, "AMPLIFIER_LOW": vamp_low,
        "COMPARATOR_HYSTERESIS": hysteresis, "COMPARATOR_OFFSET": offset,
        "REFERENCE_TAU": 1 / (2 * math.pi * reference_corner),
        "SHORT_DELAY": short_delay, "LONG_DELAY": long_delay, "SHORT_SPAN": short_span, "LONG_SPAN": long_span,
        "BIAS_READY": ready,
    }
    if not all(math.isfinite(value) for value in values.values()):
        raise BenchError("model: a parameter is not a number")

    # MODEL FIGURES
    report(f"model_square_ua_per_v2 = {square * 1e6:.4g}")
    report(f"model_law_slope = {slope:.4g}")
    report(f"model_law_error_db = {law_error:.4g}")
    report(f"model_load_kohm = {1e-3 / rest_conductance:.4g}")
    report(f"model_clamp_mv = {clamp_voltage * 1e3:.4g}")
    report(f"model_clamp_ms = {clamp_conductance * 1e3:.4g}")
    report(f"model_load_error_mv = {load_error * 1e3:.4g}")
    report(f"model_pole_first_khz = {1e-3 / (2 * math.pi * slow):.4g}")
    report(f"model_pole_second_khz = {1e-3 / (2 * math.pi * fast):.4g}")
    report(f"amp_gain_db = {20 * math.log10(gain):.4g}")
    report(f"model_highpass_khz = {high_pass * 1e-3:.4g}")
    report(f"model_lowpass_khz = {low_pass * 1e-3:.4g}")
    report(f"model_feedback_mv = {feedback_voltage * 1e3:.4g}")
    report(f"model_vamp_rest_mv = {found['vamp_rest'] * 1e3:.4g}")
    report(f"model_vamp_high_mv = {vamp_high * 1e3:.4g}")
    report(f"model_vamp_low_mv = {vamp_low * 1e3:.4g}")
    report(f"model_detector_noise_uv = {noise.band_rms(noise_frequency, detector_noise['onoise_spectrum']) * 1e6:.4g}")
    report(f"model_amplifier_noise_uv = {noise.band_rms(noise_frequency, own) * 1e6:.4g}")
    report(f"model_hysteresis_mv = {hysteresis * 1e3:.4g}")
    report(f"model_offset_mv = {offset * 1e3:.4g}")
    report(f"model_reference_tau_us = {values['REFERENCE_TAU'] * 1e6:.4g}")
    report(f"model_short_delay_us = {short_delay * 1e6:.4g}")
    report(f"model_long_delay_us = {long_delay * 1e6:.4g}")
    report(f"model_trim_span = {long_span:.4g}")
    report(f"model_bias_ready_us = {ready * 1e6:.4g}")
    return values


def write_parameters(path, values, extras, setting):
    """The model's parameter include, with the bench's own values (carrier, trim code) as defines."""
    entries = [f"  .{name}({value:.9g})" for name, value in values.items()]
    lines = [f"// Generated by benches/model.py from block runs at {setting.corner} "
             f"({setting.vdd:g} V, {setting.temp:g} C, the netlists signoff gave the bench; make model-parameters keeps the tt run's); "
             "not edited by hand.",
             "`define ISOTOL_PARAMETERS \\", ", \\\n".join(entries)]
    lines += [f"`define ISOTOL_{name} {value:.9g}" for name, value in extras.items()]
    Path(path).write_text("\n".join(lines) + "\n")


# TRANSISTORS AND MODEL

def host_fall(time, high, low):
    """A host pin that rises with the supply's ramp and falls at time, as PWL points. The fall is
    written with a vertex every 0.5 ns: taken in one step of the transient, PD's fall stopped the run
    at fast_hot with "timestep too small" (a NaN in the Newton solution while the PD inverters switch)."""
    points = [(0.0, 0.0), (macro.POWER_RAMP, high)] + [(time + HOST_EDGE * index / EDGE_VERTICES, high + (low - high) * index / EDGE_VERTICES)
                              for index in range(EDGE_VERTICES + 1)]
    return "pwl(" + " ".join(f"{when:.12g} {level:.6g}" for when, level in points) + ")"


def transistor_envelope(setting, amplitude, name="model_transistors"):
    """VAMP with the -40 dBm pattern on bias, detector, amplifier and comparator, SETTLE from the bench.

    As in the chain benches the blocks are powered up from zero with PD high (uic): at slow_cold the
    operating point with PD high fails in every stepping method and so does the transient one."""
    stop = PATTERN_START + PATTERN_PERIODS / PATTERN_HZ
    high, low = setting.vdd - 0.01, 0.01  # the host's levels, 10 mV inside the rails
    deck = "\n".join([
        *blocks(setting, settle=host_fall(SETTLE_END, high, low), supply=f"pwl(0 0 {macro.POWER_RAMP:g} {setting.vdd:g})"),
        f"vpd_source pd_source 0 {host_fall(macro.RELEASE, high, low)}",
        f"rpd pd_source pd {macro.PIN_OHMS:g}",
        *macro.envelope_rf(amplitude, PATTERN_START, PATTERN_HZ, stop), RELEASE_OPTIONS,
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"tran {chain.STEP:g} {stop:g} 0 1u uic", f"wrdata {name}.txt v(vamp) v(comp)", "echo envelope_done = 1", ".endc"])
    run(setting, name, deck, wanted=("envelope_done",))
    return waves(setting.folder / f"{name}.txt")


def icarus(setting, name, top, testbench, parameters, defines=()):
    """Compile a testbench with the model's parameters, the model and the logic; run it in the bench's folder."""
    models = [os.path.expandvars(f"{STDCELL_VERILOG}/{cells}") for cells in ("sg13g2_stdcell.v", "sg13g2_udp.v")]
    program = setting.folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(program), *(f"-P{top}.{define}" for define in defines),
               str(parameters), str(setting.root / testbench), *(str(setting.root / source) for source in SOURCES), *models]
    built = subprocess.run(command, capture_output=True, text=True)
    errors = [line for line in (built.stdout + built.stderr).splitlines() if "sorry" not in line and line.strip()]
    if built.returncode != 0:
        raise BenchError(f"{name}: iverilog failed: {errors[:3]}")
    done = subprocess.run(["vvp", "-n", str(program)], cwd=setting.folder, capture_output=True, text=True)
    (setting.folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout or "ERROR" in done.stdout:
        raise BenchError(f"{name}: vvp exit code {done.returncode} (see {setting.folder / (name + '.log')})")
    return done.stdout


def model_envelope(setting, amplitude):
    """VAMP of the model with the same stimulus as transistor_envelope, noise off."""
    name = "model_envelope"  # the testbench's own file name
    top = "isotol_envelope_tb"
    defines = [f"{key}={value:.9g}" for key, value in (
        ("AMPLITUDE", amplitude), ("PATTERN_HZ", PATTERN_HZ), ("RELEASE", macro.RELEASE), ("SETTLE_END", SETTLE_END),
        ("PATTERN_START", PATTERN_START), ("PERIODS", PATTERN_PERIODS), ("STEP", MODEL_STEP))]
    icarus(setting, name, top, "model/isotol_envelope_tb.sv", setting.folder / PARAMETERS, defines)
    return waves(setting.folder / f"{name}.txt")


def record(setting, name, amplitude, length, threshold, code, step):
    """A model record of random envelopes (isotol_record_tb); returns its printed figures."""
    defines = [f"AMPLITUDE={amplitude:.9g}", f"LENGTH={length:g}", f"THRESHOLD={threshold}", f"CODE={code}",
               f"STEP={step:g}", f"SEED={setting.seed}"]
    found = values(icarus(setting, name, "isotol_record_tb", "model/isotol_record_tb.sv", setting.folder / PARAMETERS, defines))
    if found.get("record_s", 0) < length * (1 - 1e-6) or "false_wakes" not in found:
        raise BenchError(f"{name}: the model stopped before {length:g} s (see {setting.folder / (name + '.log')})")
    return found


def envelope_amplitude(data):
    start = PATTERN_START + (PATTERN_PERIODS - MEASURED_PERIODS) / PATTERN_HZ
    return model_fit.fundamental(data["time"], data["v(vamp)"], PATTERN_HZ, start, MEASURED_PERIODS)


def prepare(setting, report, pin_dbm=-40):
    """Trim code, the carrier for pin_dbm and the model's parameters, its law taken around -40 dBm."""
    code = trim.search(setting, report)
    carrier = rf_level.calibrate(setting, pin_dbm, report)
    values = parameters(setting, carrier * 10 ** ((-40 - pin_dbm) / 20), report)
    return code, carrier, values


def main(setting, report=print):
    began = chain.cpu_seconds()
    code, carrier, values = prepare(setting, report)
    write_parameters(setting.folder / PARAMETERS, values, {"CARRIER_M40DBM": carrier, "TRIM_CODE": code}, setting)
    transistors = envelope_amplitude(transistor_envelope(setting, carrier))
    model = envelope_amplitude(model_envelope(setting, carrier))
    report(f"model_env_mv = {model * 1e3:.4g}")
    report(f"transistor_env_mv = {transistors * 1e3:.4g}")
    report(f"env_error_db = {model_fit.agreement_db(model, transistors):.4g}")

    # DR2: no comparator edge from the estimated noise in a second of silence, at the lowest threshold
    silent = record(setting, "silent", 0.0, SILENT_LENGTH, 1, code, SILENT_STEP)
    report(f"silent_comp_edges = {silent['comp_rises']:.0f}")
    report(f"silent_wakes = {silent['false_wakes']:.0f}")
    report(f"model_cpu_s = {chain.cpu_seconds() - began:.4g}")


if __name__ == "__main__":
    bench("model", main)
