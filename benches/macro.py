import math
import os
import shutil
from pathlib import Path

from ngspice import BenchError
from rf_level import CARRIER_HZ, output_impedance

CLOCK_HZ = 256e3
CLOCK_EDGE = 2e-9  # host clock edges in the listening benches; see the datasheet
PIN_OHMS = 1e3  # source impedance of the host's PD and CLK drivers
# THR, TRIM and WTRIM are strapped to a rail on the chip: wires, no driver
RELEASE = 10e-6  # PD falls here
# The chain transients power the macro up from zero (uic) with PD high, as a battery insertion does:
# at slow_cold the operating point of the whole macro fails with a NaN in every stepping method.
POWER_RAMP = 0.5e-6
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
COSIM_LOGIC = "build/logic/isotol_logic_cosim.vvp"

# TRANSIENT SETTINGS
# With the logic on transistors a cell node holds about 1e-15 C: a larger charge tolerance lets gear
# step over a clock edge and a flop lands wrong, and with reltol = 1e-3 a toggle flop toggles twice
# on one edge. With the logic co-simulated only its boundary cells are in the matrix, and reltol
# 1e-3 holds; chgtol stays at 1e-16, without which the bias start-up stops at slow_cold. Any XSPICE
# device drops trtol to 1, which doubles the points. xtrtol sets it to 14, twice ngspice's default:
# in a -20 dBm 32 kHz reject run at tt it takes 47 points a microsecond of interferer for 79 at 7,
# with every COMP edge within 0.2 us of the run at 7 (doc/failures.md, Simulation).
LOGIC_OPTIONS = "method=gear reltol=1e-4 chgtol=1e-16"
COSIM_OPTIONS = "method=gear reltol=1e-3 chgtol=1e-16"
COSIM_CONTROL = "set xtrtol=14"
LOGIC_MAX_STEP = 1e-6


def logic_view(setting):
    """How a chain bench runs the logic: its gate netlist co-simulated, or on transistors (ISOTOL_LOGIC)."""
    view = setting.environ.get("ISOTOL_LOGIC", "cosim")
    if view not in ("cosim", "transistors"):
        raise BenchError(f"ISOTOL_LOGIC={view}: neither cosim nor transistors")
    return view


def libvvp():
    """Icarus's simulation engine as a library, installed beside ngspice's code models."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise BenchError("ngspice is not on the PATH")
    library = Path(ngspice).resolve().parent.parent / "lib" / "ngspice" / "libvvp.so"
    if not library.exists():
        raise BenchError(f"no {library}: d_cosim needs Icarus's libvvp")
    return library


def netlist(setting, view=None, cells=None):
    """The macro: the bench's cells as signoff gives them (or cells, a copy of them), the kit's standard
    cells and the levels above.

    With the logic co-simulated, the bridges sit at half the supply: a band between two thresholds
    gives X, and an X on a clock pin is a false edge."""
    view = view or logic_view(setting)
    lines = [f'.include "{cells or setting.netlist}"', f'.include "{STDCELLS}"']
    if view == "transistors":
        return "\n".join(lines + [f'.include "{setting.root}/spice/isotol.spice"'])
    logic = setting.root / COSIM_LOGIC
    if not logic.exists():
        raise BenchError(f"no {logic}: run make logic")
    # ngspice lowercases the model's strings, so the gate netlist is copied into the run's folder
    # (ngspice's working folder) under a lowercase name and named without a path
    shutil.copyfile(logic, setting.folder / "logic_gates.vvp")
    half = setting.vdd / 2
    return "\n".join(lines + [
        f'.include "{setting.root}/spice/isotol_cosim.spice"',
        f'.model logic_gates d_cosim simulation="ivlng" sim_args=["logic_gates.vvp"] lib_args=["{libvvp()}"]',
        f".model logic_in adc_bridge(in_low={half:g} in_high={half:g})",
        f".model logic_out dac_bridge(out_low=0 out_high={setting.vdd:g} t_rise=100p t_fall=100p)"])


def logic_instance(setting, nets):
    """The logic alone between the given nets, and the name of its period counter's bit N."""
    if logic_view(setting) == "transistors":
        return f"xlogic {nets} isotol_logic", "v(xlogic.count_{bit}_)"
    return f"xlogic {nets} isotol_logic_cosim", "v(xlogic.count_{bit})"


def transient(step, stop):
    """The chain's transient line: from zero, through the power-up ramp of pins()."""
    return f"tran {step:g} {stop:.9g} 0 {LOGIC_MAX_STEP:g} uic"


def options(setting):
    """The .control lines that set a chain transient up for the logic view of the bench."""
    if logic_view(setting) == "transistors":
        return [f"option {LOGIC_OPTIONS}"]
    return [COSIM_CONTROL, f"option {COSIM_OPTIONS}"]


def code_bits(code, width=5):
    if not 0 <= code < 2 ** width:
        raise BenchError(f"code {code} does not fit in {width} bits")
    return [(code >> bit) & 1 for bit in range(width)]


def pins(vdd, threshold, trim_mode, trim_code, clock_stopped=None):
    """Supply, power-down release, clock and the strapped pins of the macro instance xchip."""
    period = 1 / CLOCK_HZ
    low, high = 0.0, vdd
    lines = [f"vsupply vdd 0 pwl(0 0 {POWER_RAMP:g} {vdd:g})",
             f"vpd_source pd_source 0 pwl(0 0 {POWER_RAMP:g} {high:g} {RELEASE:g} {high:g} {RELEASE + 5e-9:g} {low:g})",
             f"rpd pd_source pd {PIN_OHMS:g}"]
    if clock_stopped is None:
        lines.append(f"vclk_source clk_source 0 pulse({low:g} {high:g} {period / 4:g} {CLOCK_EDGE:g} {CLOCK_EDGE:g} "
                     f"{period / 2 - CLOCK_EDGE:g} {period:g})")
    else:
        lines.append(f"vclk_source clk_source 0 {high if clock_stopped else low:g}")
    lines.append(f"rclk clk_source clk {PIN_OHMS:g}")
    for bit, level in enumerate(code_bits(threshold, 4)):
        lines.append(f"vthr{bit} thr{bit} {'vdd' if level else '0'} 0")
    lines.append(f"vtrim trim {'vdd' if trim_mode else '0'} 0")
    for bit, level in enumerate(code_bits(trim_code)):
        lines.append(f"vwtrim{bit} wtrim{bit} {'vdd' if level else '0'} 0")
    lines.append("xchip vdd 0 pd rfin clk thr0 thr1 thr2 thr3 trim wtrim0 wtrim1 wtrim2 wtrim3 wtrim4 wake isotol")
    lines.append("cwake wake 0 2p")
    return lines


def quiet_rf():
    resistance, inductance = output_impedance()
    return [f"rsource rfin_source rfin {resistance:.6g}", "vsource rfin_source 0 0"]


def envelope_rf(amplitude, start, frequency, stop, edge=1e-6):
    """An on-off-keyed 2 MHz carrier, 50% duty, from start to stop, through the match's output impedance.

    Envelope edges are 1 us, or a tenth of the period for the fast interferers (270 kHz)."""
    resistance, inductance = output_impedance()
    period = 1 / frequency
    edge = min(edge, period / 10)
    if edge * 2 >= period / 2:
        raise BenchError(f"envelope edges of {edge:g} s do not fit a {frequency:g} Hz envelope")
    return [f"venvelope envelope 0 pulse(0 1 {start:g} {edge:g} {edge:g} {period / 2 - edge:g} {period:g})",
            f"bcarrier carrier 0 v = {amplitude:.6g} * v(envelope) * (time < {stop:g}) * sin({2 * math.pi * CARRIER_HZ:.9g} * time)",
            f"rsource carrier rfin_1 {resistance:.6g}", f"lsource rfin_1 rfin {inductance:.6g}"]
