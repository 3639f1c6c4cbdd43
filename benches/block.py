import sys
from pathlib import Path

from ngspice import BenchError, bench, run

# reference current of the bias cell on its schematic (sign-off run of commit 7ddd5e2, README)
REFERENCE_AMPS = {"tt": 100e-9, "slow_cold": 56e-9, "fast_hot": 193e-9}


def block_deck(setting, deck):
    """The deck's body after its title, with the corner's models, the block's netlist and ib."""
    if setting.corner not in REFERENCE_AMPS:
        raise BenchError(f"no reference current for corner {setting.corner}")
    body = [line for line in Path(deck).read_text().splitlines()[1:]
            if not line.lower().startswith(".include") and line.strip().lower() != ".end"]
    return "\n".join([setting.models(), f".param ib={REFERENCE_AMPS[setting.corner]:g}",
                      f'.include "{setting.netlist}"', *body])


def main(setting):
    """python3 benches/block.py DECK FIGURE...: a drawn block's own deck at signoff's corner, printing
    each FIGURE = value. The block configurations judge one block on its extracted netlist and the bias
    cell is not drawn, so the deck's bias is an ideal current {ib} at the bias cell's figure there."""
    deck, figures = sys.argv[1], sys.argv[2:]
    found = run(setting, Path(deck).stem, block_deck(setting, deck), wanted=figures)
    for figure in figures:
        print(f"{figure} = {found[figure.lower()]:.6g}")


if __name__ == "__main__":
    bench("block", main)
