import numpy as np

import macro
import trim
from measure import crossings
from ngspice import BenchError, bench, run, waves

CLOCK = 1 / macro.CLOCK_HZ
FIRST_EDGE = macro.RELEASE + 160e-6  # after SETTLE
THRESHOLD = 15  # WAKE never rises: each probe is read from the period counter
# one record: each probe is the period that ends at its edge, judged by the counter after it
PROBES = (("accept_13khz", 13e3, True), ("accept_15khz", 15e3, True), ("reject_32khz", 32e3, False), ("reject_6khz", 6e3, False))
READ_CLOCKS = 5  # edge to counter: synchroniser, edge flop, counter, and a margin


def window_deck(setting, name, code, edges, stop):
    """Reference, both delay cells and the logic, with COMP driven from the bench through a pin driver."""
    levels = " ".join(f"{time:.9g} {setting.vdd if high else 0:g}" for time, high in edges)
    logic, count = macro.logic_instance(setting, "vdd 0 clk pd bias_ok thr0 thr1 thr2 thr3 trim comp fire_s fire_l wake settle dly_rst")
    return "\n".join([
        setting.models(), macro.netlist(setting),
        *[line for line in macro.pins(setting.vdd, threshold=THRESHOLD, trim_mode=False, trim_code=code) if not line.startswith(("xchip", "cwake"))],
        "xbias vdd 0 pd ib_det ib_amp ib_cmp ib_dls ib_dll bias_ok bias",
        *(f"xload_{pin} {pin} {pin} 0 0 sg13_lv_nmos w=1u l=2u" for pin in ("ib_det", "ib_amp", "ib_cmp")),
        "xwindow vdd 0 pd dly_rst wtrim0 wtrim1 wtrim2 wtrim3 wtrim4 fire_s fire_l ib_dls ib_dll isotol_window",
        logic,
        f"vcomp_source comp_source 0 pwl(0 0 {levels})", f"rcomp comp_source comp {macro.PIN_OHMS:g}",
        "cwake wake 0 2p",
        ".control", "set wr_singlescale", "set wr_vecnames", *macro.options(setting),
        macro.transient(100e-9, stop),
        f"wrdata {name}.txt v(wake) v(dly_rst) v(fire_s) v(fire_l) v(settle) " + " ".join(count.format(bit=bit) for bit in range(5)),
        "echo window_done = 1", ".endc"])


def pulses(periods, width=5e-6, edge=5e-9):
    """COMP rising edges at FIRST_EDGE and after each period in turn, each pulse width long, as PWL corners."""
    rises = [FIRST_EDGE]
    for period in periods:
        rises.append(rises[-1] + period)
    corners = []
    for rise in rises:
        corners += [(rise, False), (rise + edge, True), (rise + width, True), (rise + width + edge, False)]
    return corners, rises


def counter(data, time, level):
    """The period counter's low four bits (periods still needed) at a time."""
    names = [name for name in data if name.startswith("v(xlogic.count_")]
    if len(names) != 5:
        raise BenchError(f"window: {len(names)} counter bits in the record, 5 expected")
    return sum(int(np.interp(time, data["time"], data[name]) > level) << bit for bit, name in enumerate(sorted(names)[:4]))


def delays(data, level, after):
    """Ramp delays of both cells: from the first DLY_RST fall after a time to the next FIRE_S and FIRE_L rise."""
    time = data["time"]
    releases = crossings(time, data["v(dly_rst)"], level, "fall")
    releases = releases[releases > after]
    if releases.size == 0:
        raise BenchError("window: DLY_RST never fell after the 6 kHz period began")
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
    corners, rises = pulses([1 / frequency for _, frequency, _ in PROBES])
    stop = rises[-1] + 30e-6
    run(setting, "window_probes", window_deck(setting, "window_probes", code, corners, stop), wanted=("window_done",))
    data = waves(setting.folder / "window_probes.txt")
    if (data["v(wake)"] > level).any():
        raise BenchError("window: WAKE rose with a threshold of 15")

    # the first edge latches the polarity and loads the threshold; an accepted period counts one down,
    # any other reloads it
    before = counter(data, rises[0] + READ_CLOCKS * CLOCK, level)
    if before != THRESHOLD:
        raise BenchError(f"window: the counter holds {before} after the first edge, not {THRESHOLD}")
    misses = 0
    for (name, _, accepted), rise in zip(PROBES, rises[1:]):
        after = counter(data, rise + READ_CLOCKS * CLOCK, level)
        counted = after == before - 1
        if not counted and after != THRESHOLD:
            raise BenchError(f"window: the counter went from {before} to {after} at the {name} probe")
        report(f"probe_{name} = {int(counted == accepted)}")
        misses += counted != accepted
        before = after
    # the 6 kHz period is longer than both ramps, which run out in full after its first edge
    short, long = delays(data, level, rises[-2])
    report(f"probe_misses = {misses}")
    report(f"ramp_short_us = {short * 1e6:.4g}")
    report(f"ramp_long_us = {long * 1e6:.4g}")

    # a period's ends are each sampled up to one clock late, so each edge is a band two clocks wide
    report(f"edge_high_khz = {1e-3 / (short + (trim.LATENCY_CLOCKS - 1) * CLOCK):.4g}")
    report(f"edge_high_khz = {1e-3 / (short + (trim.LATENCY_CLOCKS + 1) * CLOCK):.4g}")
    report(f"edge_low_khz = {1e-3 / (long + (trim.LATENCY_CLOCKS - 1) * CLOCK):.4g}")
    report(f"edge_low_khz = {1e-3 / (long + (trim.LATENCY_CLOCKS + 1) * CLOCK):.4g}")


if __name__ == "__main__":
    bench("window", main)
