import resource

import macro
import trim
from ngspice import bench, run

# The macro powers up from zero with PD high as the chain benches do (a battery insertion); the
# operating point of the whole macro with the logic on transistors stops at a clock edge.
AVERAGE_FROM = 180e-6  # SETTLE ends near 150 us
AVERAGE_CLOCKS = 10
STOP = 222e-6


def main(setting, report=print):
    stop_average = AVERAGE_FROM + AVERAGE_CLOCKS / macro.CLOCK_HZ
    window = f"from={AVERAGE_FROM:g} to={stop_average:g}"
    deck = "\n".join([
        setting.models(), macro.netlist(setting, "transistors"),
        *macro.pins(setting.vdd, threshold=3, trim_mode=False, trim_code=trim.NOMINAL_CODE),
        *macro.quiet_rf(),
        ".control", f"option {macro.LOGIC_OPTIONS}",
        macro.transient(100e-9, STOP),
        f"meas tran supply avg i(vsupply) {window}",
        "let i_listen_ua = -supply * 1e6", "print i_listen_ua",
        # the logic's rail behind its power switch: mean drop and deepest dip at a clock edge
        f"meas tran rail_mean avg v(xchip.vdd_logic) {window}",
        f"meas tran rail_min min v(xchip.vdd_logic) {window}",
        f"let logic_drop_mv = ({setting.vdd:g} - rail_mean) * 1e3", "print logic_drop_mv",
        f"let logic_dip_mv = ({setting.vdd:g} - rail_min) * 1e3", "print logic_dip_mv",
        ".endc"])
    began = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    found = run(setting, "listen", deck, wanted=("i_listen_ua", "logic_drop_mv", "logic_dip_mv"))
    for name in ("i_listen_ua", "logic_drop_mv", "logic_dip_mv"):
        report(f"{name} = {found[name]:.4g}")
    report(f"listen_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - began:.4g}")


if __name__ == "__main__":
    bench("listen", main)
