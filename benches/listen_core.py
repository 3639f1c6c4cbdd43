import resource

import listen
import trim
from ngspice import bench

# The logic runs as co-simulated gates, whose current no supply sees: the figure is the analog core
# with the logic's kit cells at its boundary. The logic's own share is the iq bench's second run.


def main(setting, report=print):
    code = trim.search(setting, report)
    began = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    core, _ = listen.core_run(setting, code)
    report(f"i_core_ua = {core:.4g}")
    report(f"listen_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - began:.4g}")


if __name__ == "__main__":
    bench("listen_core", main)
