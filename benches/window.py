import sys

import macro
import trim
from measure import crossings, wake_periods
from ngspice import BenchError, Setting, run, waves

CLOCK = 1 / macro.CLOCK_HZ
FIRST_EDGE = macro.RELEASE + 160e-6  # after SETTLE
PROBES = {"accept_13khz": (13e3, True), "accept_15khz": (15e3, True), "reject_6khz": (6e3, False), "reject_32khz": (32e3, False)}


def window_deck(setting, name, code, edges, stop):
    """Reference, both delay cells and the logic, with COMP driven from the bench through a pin driver."""
    levels = " ".join(f"{time:.9g} {setting.vdd if high else 0}" for time, high in edges)
    return "\n".join([
        setting.models(), f'.include "{setting.netlist}"', f'.include "{macro.STDCELLS}"',
        f'.include "{setting.root}/spice/isotol_core.spice"', f'.include "{setting.root}/build/logic/isotol_logic.spice"',
        *[line for line in macro.pins(setting.vdd, threshold=2, trim_mode=False, trim_code=code) if not line.startswith(("xchip", "cwake"))],
        "xbias vdd 0 pd ib_det ib_amp ib_cmp ib_dls ib_dll bias_ok bias",
        *(f"xload_{pin} {pin} {pin} 0 0 sg13_lv_nmos w=1u l=2u" for pin in ("ib_det", "ib_amp", "ib_cmp")),
        "xwindow vdd 0 pd dly_rst wtrim0 wtrim1 wtrim2 wtrim3 wtrim4 fire_s fire_l ib_dls ib_dll isotol_window",
        "xlogic vdd 0 clk pd bias_ok thr0 thr1 thr2 thr3 trim comp fire_s fire_l wake settle dly_rst isotol_logic",
        f"vcomp_source comp_source 0 pwl(0 0 {levels})", f"rcomp comp_source comp {macro.PIN_OHMS:g}",
        "cwake wake 0 2p",
        ".control", "set wr_singlescale", "set wr_vecnames", "option method=gear reltol=1e-3 chgtol=1e-14",
        f"tran 50n {stop:g} 0 0.5u", f"wrdata {name}.txt v(wake) v(dly_rst) v(fire_s) v(fire_l) v(settle)",
        "echo window_done = 1", ".endc"])


def pulses(period, count, width=5e-6, edge=5e-9):
    """COMP rising edges every period, each pulse width long, as PWL corners."""
    corners = []
    for index in range(count):
        rise = FIRST_EDGE + index * period
        corners += [(rise, False), (rise + edge, True), (rise + width, True), (rise + width + edge, False)]
    return corners


def delays(data, level):
    """Ramp delays of both cells: from a DLY_RST fall to the next FIRE_S and FIRE_L rise."""
    time = data["time"]
    releases = crossings(time, data["v(dly_rst)"], level, "fall")
    releases = releases[releases > FIRST_EDGE]
    if releases.size == 0:
        raise BenchError("window: DLY_RST never fell after the first COMP edge")
    found = {}
    for name in ("fire_s", "fire_l"):
        rises = crossings(time, data[f"v({name})"], level, "rise")
        rises = rises[rises > releases[0]]
        if rises.size == 0:
            raise BenchError(f"window: {name.upper()} never rose after DLY_RST fell")
        found[name] = rises[0] - releases[0]
    return found["fire_s"], found["fire_l"]


def main(setting, report=print):
    code = trim.search(setting, report)
    level = setting.vdd / 2
    misses, ramps = 0, None

    # probes at the limits: with THR = 2, two accepted periods raise WAKE
    for name, (frequency, accepted) in PROBES.items():
        period = 1 / frequency
        stop = FIRST_EDGE + 2 * period + 30e-6
        run(setting, f"window_{name}", window_deck(setting, f"window_{name}", code, pulses(period, 3), stop), wanted=("window_done",))
        data = waves(setting.folder / f"window_{name}.txt")
        woke = wake_periods(data["time"], data["v(wake)"], FIRST_EDGE, period, level) is not None
        report(f"probe_{name} = {int(woke == accepted)}")
        misses += woke != accepted
        if name == "reject_6khz":
            # the 6 kHz period is longer than both ramps, which run out in full after the first edge
            ramps = delays(data, level)
    if ramps is None:
        raise BenchError("window: no probe period was long enough to show both ramps")
    short, long = ramps
    report(f"probe_misses = {misses}")
    report(f"ramp_short_us = {short * 1e6:.4g}")
    report(f"ramp_long_us = {long * 1e6:.4g}")

    # a period's ends are each sampled up to one clock late, so each edge is a band two clocks wide
    report(f"edge_high_khz = {1e-3 / (short + (trim.LATENCY_CLOCKS - 1) * CLOCK):.4g}")
    report(f"edge_high_khz = {1e-3 / (short + (trim.LATENCY_CLOCKS + 1) * CLOCK):.4g}")
    report(f"edge_low_khz = {1e-3 / (long + (trim.LATENCY_CLOCKS - 1) * CLOCK):.4g}")
    report(f"edge_low_khz = {1e-3 / (long + (trim.LATENCY_CLOCKS + 1) * CLOCK):.4g}")


if __name__ == "__main__":
    try:
        main(Setting())
    except BenchError as error:
        print(f"window bench failed: {error}", file=sys.stderr)
        sys.exit(1)
