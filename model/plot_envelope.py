import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model  # noqa: E402
from ngspice import waves  # noqa: E402


def main(folder, output):
    folder = Path(folder)
    transistors = waves(folder / "model_transistors.txt")
    chain = waves(folder / "model_envelope.txt")
    start = model.PATTERN_START - 20e-6
    figure, axis = plot.subplots(figsize=(6.4, 3.2), dpi=100)
    for data, label, style in ((transistors, "transistors (schematic)", "-"), (chain, "model", "--")):
        shown = data["time"] >= start
        axis.plot((data["time"][shown] - model.PATTERN_START) * 1e6, data["v(vamp)"][shown], style, label=label, linewidth=1)
    axis.set_xlabel("time from the pattern's start (us)")
    axis.set_ylabel("VAMP (V)")
    axis.set_title("14 kHz pattern at -40 dBm, tt")
    axis.grid(alpha=0.3)
    axis.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(*sys.argv[1:3])
