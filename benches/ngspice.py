import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(?:$|\s(?:at|from|with|targ|trig)\b)")
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|Unable to open input file|^Undefined parameter|"
                   r"^Too (few|many) parameters for subcircuit|could not find a valid modelname", re.M)
# A failed operating point falls back to a transient one, which can leave the detector without its
# bias: the calibration and noise decks, which rest on that operating point, refuse it.
FALLBACK = re.compile(r"Transient op started")
FAILED = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I | re.M)


class BenchError(RuntimeError):
    """A simulation that failed, a measure that is missing or a search that did not converge."""


class Setting:
    """The corner and files that signoff hands to a command bench."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not environ.get(name)]
        if missing:
            raise BenchError(f"run through signoff: {', '.join(missing)} not set")
        self.corner = environ["SIGNOFF_CORNER"]
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.seed = int(environ.get("SIGNOFF_SEED") or 1)
        self.root = Path(__file__).resolve().parent.parent
        self.environ = environ

    def parameter(self, name, default=None):
        text = self.environ.get(f"SIGNOFF_{name.upper()}")
        if text is None:
            if default is None:
                raise BenchError(f"parameter {name} not given (SIGNOFF_{name.upper()})")
            return default
        return float(text)

    def models(self, vdd=None, temp=None):
        """The corner's model lines; vdd and temp may be replaced (the trim runs at 1.2 V and 27 C)."""
        lines = self.header.read_text().splitlines()
        if temp is not None:
            lines = [f".temp {temp:g}" if line.lower().startswith(".temp") else line for line in lines]
        if vdd is not None:
            lines = [f".param vdd={vdd:g}" if line.lower().startswith(".param vdd=") else line for line in lines]
        return "\n".join(lines)


def values(text):
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def problems(text):
    failed = [match[1] or match[2] for match in FAILED.finditer(text)]
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line) and not FAILED.match(line)]
    return errors + [f"measure {name} failed" for name in failed]


def run(setting, name, body, wanted=(), limit_steps=None, operating_point=False):
    """Run one deck in the bench's folder; return its printed values. Anything wrong raises BenchError."""
    deck = setting.folder / f"{name}.sp"
    deck.write_text(f"* {name} at {setting.corner}\n{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=setting.folder, capture_output=True, text=True,
                          env={**setting.environ, "OMP_NUM_THREADS": "1"})
    log = done.stdout + done.stderr
    (setting.folder / f"{name}.log").write_text(log)
    found = problems(log)
    if operating_point and FALLBACK.search(log):
        found.append("the operating point failed and fell back to a transient one")
    if done.returncode != 0 and not found:
        found = [f"ngspice exit code {done.returncode}"]
    if found:
        raise BenchError(f"{name} at {setting.corner}: {found[0]} (see {setting.folder / (name + '.log')})")
    result = values(log)
    if absent := [key for key in wanted if key.lower() not in result]:
        raise BenchError(f"{name} at {setting.corner}: no value for {', '.join(absent)}")
    return result


def waves(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise BenchError(f"waveform file {path} is empty")
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(names):
        raise BenchError(f"waveform file {path}: {len(names)} names, {data.shape[1]} columns")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def bench(name, function):
    """Run a command bench on the corner signoff gives; a BenchError exits non-zero with its message."""
    try:
        function(Setting())
    except BenchError as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
