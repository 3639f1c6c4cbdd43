import chain
import model
from ngspice import bench

PIN_DBM = -20
LENGTH = 10.0  # s, the specification's record
# A 1 us step keeps the detector's and the amplifier's poles (2.8 us and 1.1 us at tt) exact, as the
# model steps them by their exponentials; the envelope's edges land within a step.
STEP = 1e-6


def main(setting, report=print):
    began = chain.cpu_seconds()
    threshold = int(setting.parameter("thr"))
    code, carrier, parameters = model.prepare(setting, report, PIN_DBM)
    model.write_parameters(setting.folder / model.PARAMETERS, parameters, {"CARRIER_M20DBM": carrier, "TRIM_CODE": code}, setting)
    report(f"parameters_cpu_s = {chain.cpu_seconds() - began:.4g}")

    started = chain.cpu_seconds()
    found = model.record(setting, "record", carrier, LENGTH, threshold, code, STEP)
    report(f"record_cpu_s = {chain.cpu_seconds() - started:.4g}")
    report(f"record_s = {found['record_s']:.6g}")
    report(f"envelope_periods = {found['envelope_periods']:.0f}")
    report(f"comp_rises = {found['comp_rises']:.0f}")
    report(f"false_wakes = {found['false_wakes']:.0f}")


if __name__ == "__main__":
    bench("record", main)
