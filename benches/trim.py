import macro
from measure import crossings
from ngspice import BenchError, run, waves

TRIM_VDD = 1.2
TRIM_TEMP = 27
LATENCY_CLOCKS = 3  # COMP edge to ramp restart: synchroniser, edge flop, DLY_RST
LONG_EDGE_TARGET = 113e-6  # geometric middle of 1/13 kHz and 1/6 kHz
CODES = 32
NOMINAL_CODE = 11  # x1.0 of the threshold resistor
RAMP_WINDOW = 260e-6  # longer than any long ramp at code 31


def long_ramp_target():
    """The long ramp, DLY_RST release to FIRE_L, that puts the long edge at its target."""
    return LONG_EDGE_TARGET - LATENCY_CLOCKS / macro.CLOCK_HZ


def ramp_deck(setting, name, codes, vdd=TRIM_VDD, temp=TRIM_TEMP):
    """Reference and both delay cells; the bench restarts the ramps as trim mode does, one code a ramp."""
    start = 20e-6
    restart, corners = [(0.0, vdd)], {bit: [(0.0, 0.0)] for bit in range(5)}
    for index, code in enumerate(codes):
        release = start + index * (RAMP_WINDOW + 4e-6)
        restart += [(release, vdd), (release + 5e-9, 0.0), (release + RAMP_WINDOW, 0.0), (release + RAMP_WINDOW + 5e-9, vdd)]
        for bit, level in enumerate(macro.code_bits(code)):
            corners[bit] += [(release - 2e-6, corners[bit][-1][1]), (release - 2e-6 + 5e-9, level * vdd)]
    pwl = lambda points: " ".join(f"{time:.9g} {value:g}" for time, value in points)
    lines = [setting.models(vdd=vdd, temp=temp), f'.include "{setting.netlist}"', f'.include "{setting.root}/spice/isotol_core.spice"',
             f"vsupply vdd 0 {vdd}", "vpd pd 0 0",
             f"vrestart restart_source 0 pwl({pwl(restart)})", f"rrestart restart_source dly_rst {macro.PIN_OHMS:g}",
             *(f"vwtrim{bit} wtrim{bit}_source 0 pwl({pwl(points)})" for bit, points in corners.items()),
             *(f"rwtrim{bit} wtrim{bit}_source wtrim{bit} {macro.PIN_OHMS:g}" for bit in range(5)),
             "xbias vdd 0 pd ib_det ib_amp ib_cmp ib_dls ib_dll bias_ok bias",
             *(f"xload_{pin} {pin} {pin} 0 0 sg13_lv_nmos w=1u l=2u" for pin in ("ib_det", "ib_amp", "ib_cmp")),
             "xwindow vdd 0 pd dly_rst wtrim0 wtrim1 wtrim2 wtrim3 wtrim4 fire_s fire_l ib_dls ib_dll isotol_window",
             "xloads fire_s_load fire_s vdd 0 sg13g2_inv_1", "xloadl fire_l_load fire_l vdd 0 sg13g2_inv_1",
             f'.include "{macro.STDCELLS}"',
             ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran 20n {start + len(codes) * (RAMP_WINDOW + 4e-6):g} 0 0.5u",
             f"wrdata {name}.txt v(dly_rst) v(fire_s) v(fire_l)", "echo ramps_done = 1", ".endc"]
    return "\n".join(lines)


def ramps(data, level, count):
    """DLY_RST release to the next FIRE_S and FIRE_L rise, for each of count ramps."""
    time = data["time"]
    releases = crossings(time, data["v(dly_rst)"], level, "fall")
    if releases.size != count:
        raise BenchError(f"trim: {releases.size} ramp releases, {count} expected")
    found = []
    for release in releases:
        pair = []
        for name in ("fire_s", "fire_l"):
            rises = crossings(time, data[f"v({name})"], level, "rise")
            rises = rises[(rises > release) & (rises < release + RAMP_WINDOW)]
            if rises.size == 0:
                raise BenchError(f"trim: {name.upper()} did not rise within {RAMP_WINDOW * 1e6:.0f} us of a release")
            pair.append(rises[0] - release)
        found.append(tuple(pair))
    return found


def code_for(low, high, target, codes=CODES):
    """The code nearest the target on the line through the ramps at codes 0 and codes-1."""
    if high <= low:
        raise BenchError(f"trim: the long ramp does not grow with the code ({low * 1e6:.4g} to {high * 1e6:.4g} us)")
    code = round((target - low) / (high - low) * (codes - 1))
    return min(max(code, 0), codes - 1)


def search(setting, report=print):
    """The production trim at the corner's process, 1.2 V and 27 C.

    Trim mode restarts the ramps from the logic and shows FIRE_L on WAKE; here the bench restarts them
    itself and reads FIRE_L, which is the same measurement without the logic's run time. Codes 0 and
    31 fix the line of the threshold resistor's binary segments, and the code nearest the target is
    taken from it."""
    name = "trim_ramps"
    run(setting, name, ramp_deck(setting, name, (0, CODES - 1)), wanted=("ramps_done",))
    (short_low, long_low), (short_high, long_high) = ramps(waves(setting.folder / f"{name}.txt"), TRIM_VDD / 2, 2)
    code = code_for(long_low, long_high, long_ramp_target())
    report(f"trim_code = {code}")
    report(f"trim_long_ramp_us = {(long_low + (long_high - long_low) * code / (CODES - 1)) * 1e6:.4g}")
    if code in (0, CODES - 1):
        report(f"trim: end code {code}, the delay may lie outside the trim range")
    return code
