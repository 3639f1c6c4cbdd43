import resource

import macro
import trim
from ngspice import bench, run

# The logic runs as co-simulated gates, whose current no supply sees: the figure is the analog core
# with the logic's kit cells at its boundary. The logic's own share comes from the iq bench at tt.
AVERAGE_FROM = 180e-6  # SETTLE ends near 150 us
AVERAGE_CLOCKS = 10
STOP = 222e-6


def main(setting, report=print):
    code = trim.search(setting, report)
    stop_average = AVERAGE_FROM + AVERAGE_CLOCKS / macro.CLOCK_HZ
    deck = "\n".join([
        setting.models(), macro.netlist(setting, "cosim"),
        *macro.pins(setting.vdd, threshold=3, trim_mode=False, trim_code=code),
        *macro.quiet_rf(),
        ".control", *macro.options(setting),
        macro.transient(100e-9, STOP),
        f"meas tran supply avg i(vsupply) from={AVERAGE_FROM:g} to={stop_average:g}",
        "let i_core_ua = -supply * 1e6", "print i_core_ua", ".endc"])
    began = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    found = run(setting, "listen_core", deck, wanted=("i_core_ua",))
    report(f"i_core_ua = {found['i_core_ua']:.4g}")
    report(f"listen_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - began:.4g}")


if __name__ == "__main__":
    bench("listen_core", main)
