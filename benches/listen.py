import resource

import macro
import numpy as np
import trim
from ngspice import BenchError, bench, run, waves

# With the routed logic on transistors in the macro's matrix, ngspice stops at a clock edge after
# PD's release (eleven attempts, doc/failures.md). The current is taken from two transistor runs
# of the same 222 us: the macro with its logic co-simulated, whose kit cells at the logic's
# boundary and whose logic power switch are on transistors, then the routed logic alone on
# transistors behind its switch, driven by the clock and by the BIAS_OK, COMP, FIRE_S and FIRE_L
# that the first run recorded. The boundary cells are in both runs (a few nA counted twice).
AVERAGE_FROM = 180e-6  # SETTLE ends near 150 us
AVERAGE_CLOCKS = 10
STOP = 222e-6
RECORDED = ("bias_ok", "comp", "fire_s", "fire_l")
CORE_LOAD = 20e-15  # gates of the core on SETTLE and DLY_RST, estimated
PWL_STEP = 2e-3  # a recorded input's breakpoints, every 2 mV of change
# The core run steps over some edges (FIRE_S rose by 1.2 V in one 0.37 us step): such a segment is
# cut so that no piece moves more than 20 mV, which bounds the logic run's step while an input moves.
PWL_SEGMENT = 20e-3
# The logic run's clock is the host clock of macro.pins() written as a PWL with a breakpoint every
# tenth of an edge: the same waveform, and no time step longer than 0.1 ns inside an edge. With the
# pulse source ngspice stepped 0.8 ns into a falling edge, Newton diverged (PSP has no voltage
# limiting) to a NaN solution, and every retry started from that NaN (doc/failures.md, Simulation).
EDGE_POINTS = 20


def window():
    return f"from={AVERAGE_FROM:g} to={AVERAGE_FROM + AVERAGE_CLOCKS / macro.CLOCK_HZ:g}"


def breakpoints(time, level, step=PWL_STEP, segment=PWL_SEGMENT):
    """The points of a recorded waveform where it has moved by step since the last one kept, with its ends.

    A segment between kept points that moves more than segment is cut into equal pieces."""
    time, level = np.asarray(time, float), np.asarray(level, float)
    if time.size < 2 or time.shape != level.shape:
        raise BenchError("a recorded input has fewer than two points, or unequal columns")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(level))) or np.any(np.diff(time) < 0):
        raise BenchError("a recorded input is not a finite waveform in time order")
    kept = [0]
    for index in range(1, len(time) - 1):
        if abs(level[index] - level[kept[-1]]) >= step or abs(level[index + 1] - level[kept[-1]]) >= step:
            kept.append(index)
    kept.append(len(time) - 1)
    points = []
    for index in kept:
        if points and time[index] <= points[-1][0]:
            continue
        if points:
            (begin, start), end, finish = points[-1], time[index], level[index]
            pieces = int(np.ceil(abs(finish - start) / segment))
            points += [(begin + (end - begin) * k / pieces, start + (finish - start) * k / pieces) for k in range(1, pieces)]
        points.append((time[index], level[index]))
    return points


def clock_source(vdd, stop, points=EDGE_POINTS):
    """The host clock of macro.pins() as a PWL source with points along each edge, up to stop."""
    period, edge = 1 / macro.CLOCK_HZ, macro.CLOCK_EDGE
    corners = [(0.0, 0.0)]
    start = period / 4
    while start < stop:
        for begin, low, high in ((start, 0.0, vdd), (start + period / 2, vdd, 0.0)):
            if begin >= stop:
                break
            corners += [(begin + edge * k / points, low + (high - low) * k / points) for k in range(points + 1)]
        start += period
    return pwl("clk_source", "clk_source", corners)


def pwl(name, node, points):
    body = " ".join(f"{time:.9g} {level:.6g}" for time, level in points)
    return f"v{name} {node} 0 pwl({body})"


def core_run(setting, code):
    names = " ".join(f"v(xchip.{name})" for name in RECORDED)
    deck = "\n".join([
        setting.models(), macro.netlist(setting, "cosim"),
        *macro.pins(setting.vdd, threshold=3, trim_mode=False, trim_code=code),
        *macro.quiet_rf(),
        ".control", "set wr_singlescale", "set wr_vecnames", *macro.options(setting),
        macro.transient(100e-9, STOP),
        f"meas tran supply avg i(vsupply) {window()}",
        "let i_core_ua = -supply * 1e6", "print i_core_ua",
        f"wrdata listen_core.txt {names}", ".endc"])
    found = run(setting, "listen_core", deck, wanted=("i_core_ua",))
    return found["i_core_ua"], waves(setting.folder / "listen_core.txt")


def logic_run(setting, recorded):
    pins = [line for line in macro.pins(setting.vdd, threshold=3, trim_mode=False, trim_code=trim.NOMINAL_CODE)
            if not line.startswith(("xchip", "cwake", "vclk_source"))]
    inputs = [pwl(f"rec_{name}", name, breakpoints(recorded["time"], recorded[f"v(xchip.{name})"])) for name in RECORDED]
    deck = "\n".join([
        setting.models(), f'.include "{setting.netlist}"', f'.include "{macro.STDCELLS}"',
        f'.include "{setting.root}/build/flow/isotol_logic.spice"',
        *pins, clock_source(setting.vdd, STOP), *inputs,
        "vmeter vdd vdd_switch 0",
        "xlogic vdd_logic 0 clk pd bias_ok thr0 thr1 thr2 thr3 trim comp fire_s fire_l logic_wake logic_settle",
        "+ logic_dly_rst isotol_logic",
        "xpower vdd_switch 0 pd logic_wake logic_settle logic_dly_rst vdd_logic wake settle dly_rst logic_power",
        f"csettle settle 0 {CORE_LOAD:g}", f"cdly_rst dly_rst 0 {CORE_LOAD:g}", "cwake wake 0 2p",
        ".control", f"option {macro.LOGIC_OPTIONS}",
        macro.transient(100e-9, STOP),
        f"meas tran logic avg i(vmeter) {window()}",
        "let i_logic_ua = logic * 1e6", "print i_logic_ua",
        f"meas tran rail_mean avg v(vdd_logic) {window()}",
        f"meas tran rail_min min v(vdd_logic) {window()}",
        f"let logic_drop_mv = ({setting.vdd:g} - rail_mean) * 1e3", "print logic_drop_mv",
        f"let logic_dip_mv = ({setting.vdd:g} - rail_min) * 1e3", "print logic_dip_mv",
        f"meas tran settle_end when v(settle)={setting.vdd / 2:g} fall=last",
        "let logic_settle_end_us = settle_end * 1e6", "print logic_settle_end_us", ".endc"])
    return run(setting, "listen_logic", deck, wanted=("i_logic_ua", "logic_drop_mv", "logic_dip_mv", "logic_settle_end_us"))


def main(setting, report=print):
    began = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    core, recorded = core_run(setting, trim.NOMINAL_CODE)
    if np.max(recorded["v(xchip.bias_ok)"]) < setting.vdd / 2:
        raise BenchError("listen: BIAS_OK never rose in the core run")
    logic = logic_run(setting, recorded)
    if not AVERAGE_FROM - 60e-6 < logic["logic_settle_end_us"] * 1e-6 < AVERAGE_FROM:
        raise BenchError(f"listen: SETTLE of the logic run fell at {logic['logic_settle_end_us']:.4g} us, "
                         f"not shortly before the average from {AVERAGE_FROM * 1e6:.0f} us")
    report(f"i_core_ua = {core:.4g}")
    report(f"i_logic_ua = {logic['i_logic_ua']:.4g}")
    for name in ("logic_drop_mv", "logic_dip_mv", "logic_settle_end_us"):
        report(f"{name} = {logic[name]:.4g}")
    report(f"i_listen_ua = {core + logic['i_logic_ua']:.4g}")
    report(f"listen_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - began:.4g}")


if __name__ == "__main__":
    bench("listen", main)
