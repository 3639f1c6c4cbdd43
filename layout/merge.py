"""Parallel fingers of an extracted netlist merged into one device each, capacitances untouched.

Magic extracts each finger of an interdigitated pair as a transistor of its own. Fingers that share
their gate, bulk, model and length, and whose two diffusions join the same two nets (either way
round), are one device with ng fingers: widths and junction areas add. This keeps the matrix of a
chain transient near the schematic's size (the detector's 28 fingers carry the non-quasi-static
model)."""
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_(?:nmos|pmos))\s+(.*)$", re.I)
SUM = ("w", "ad", "as", "pd", "ps")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match[1]) * UNITS.get(match[2], 1.0)


def merge(lines):
    merged, order, other = OrderedDict(), [], []
    for line in lines:
        match = MOS.match(line)
        if not match:
            other.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        parameters = OrderedDict(item.split("=", 1) for item in rest.split())
        if int(float(parameters.get("ng", "1"))) != 1 or parameters.get("m", "1") != "1":
            raise ValueError(f"{name}: expected one finger, m=1")
        fixed = tuple(sorted((key, value) for key, value in parameters.items() if key not in SUM))
        key = (min(drain, source), max(drain, source), gate, bulk, model.lower(), fixed)
        if key not in merged:
            merged[key] = {"name": name, "nets": (drain, gate, source, bulk), "model": model, "parameters": parameters,
                           "sums": {item: 0.0 for item in SUM}, "fingers": 0}
            order.append(key)
        device = merged[key]
        device["fingers"] += 1
        for item in SUM:
            device["sums"][item] += number(parameters.get(item, "0"))
    devices = []
    for key in order:
        device = merged[key]
        parameters = OrderedDict(device["parameters"])
        for item in SUM:
            parameters[item] = f"{device['sums'][item]:.6g}"
        parameters["ng"] = str(device["fingers"])
        text = " ".join(f"{item}={value}" for item, value in parameters.items())
        devices.append(f"{device['name']} {' '.join(device['nets'])} {device['model']} {text}")
    return other, devices


def main(source, target):
    lines = Path(source).read_text().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise SystemExit(f"{source}: no subcircuit")
    other, devices = merge(lines)
    ends = next(index for index, line in enumerate(other) if line.lower().startswith(".ends"))
    head = [f"* {Path(source).name} with parallel fingers merged by layout/merge.py (generated)"]
    Path(target).write_text("\n".join(head + other[:ends] + devices + other[ends:]) + "\n")
    print(f"{target}: {len(devices)} transistors from {sum(1 for line in lines if MOS.match(line))} fingers")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: merge.py EXTRACTED MERGED")
    main(sys.argv[1], sys.argv[2])
