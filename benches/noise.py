import math

import numpy as np

from ngspice import BenchError, run, waves

BAND = (500.0, 60e3)  # the envelope band of the chain
NOISE_STEP = 1e-6  # trrandom step: white to 500 kHz, far above the band


def detector_noise(setting, name="noise"):
    """Differential noise of VDET - VREP and the impedance that a current into VDET sees, from .noise and .ac."""
    deck = "\n".join([
        setting.models(), f'.include "{setting.netlist}"',
        f"vdd vdd 0 {setting.vdd}", "vpd pd 0 0", "vsettle settle 0 0",
        "xbias vdd 0 pd ib_det ib_amp ib_cmp ib_dls ib_dll bias_ok bias",
        "xenvdet vdd 0 pd rfin vdet vrep ib_det envdet",
        "xbbamp vdd 0 pd settle vdet vrep vamp vref ib_amp bbamp",
        *(f"xload_{pin} {pin} {pin} 0 0 sg13_lv_nmos w=1u l=2u" for pin in ("ib_cmp", "ib_dls", "ib_dll")),
        "vsource rfin_source 0 dc 0 ac 1", "rsource rfin_source rfin 1156",
        "iprobe 0 vdet dc 0 ac 0",
        ".control", "set wr_singlescale", "set wr_vecnames",
        "noise v(vdet,vrep) vsource dec 40 100 1meg",
        "setplot noise1", "wrdata noise_density.txt onoise_spectrum",
        "alter iprobe acmag=1", "alter vsource acmag=0",
        "ac dec 40 100 1meg", "let impedance = mag(v(vdet) - v(vrep))", "wrdata probe_impedance.txt impedance",
        "echo noise_done = 1", ".endc"])
    run(setting, name, deck, wanted=("noise_done",), operating_point=True)
    density = waves(setting.folder / "noise_density.txt")
    impedance = waves(setting.folder / "probe_impedance.txt")
    return density["frequency"], density["onoise_spectrum"], impedance["frequency"], impedance["impedance"]


def band_rms(frequency, density, band=BAND):
    """RMS of a noise density (V/rtHz) over the band, by the trapezoid rule on the given points."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.size < 2 or frequency[0] > band[0] or frequency[-1] < band[1]:
        raise BenchError("band_rms: the spectrum does not cover the band")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    return math.sqrt(np.trapezoid(density[inside] ** 2, frequency[inside]))


def injected_current(frequency, density, probe_frequency, impedance, band=BAND):
    """Density (A/rtHz) of a white current into VDET whose differential voltage noise has the band's RMS."""
    target = band_rms(frequency, density, band)
    shaped = band_rms(probe_frequency, impedance, band)
    if shaped <= 0:
        raise BenchError("injected_current: the probe impedance is zero")
    return target / shaped


def trrandom_sigma(current_density, step=NOISE_STEP):
    """Standard deviation of a held gaussian of the given step with that white density up to 1/(2 step)."""
    return current_density * math.sqrt(1 / (2 * step))
