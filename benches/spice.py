#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# spice.py : one ngspice run in its own folder
# -----------------------------------------------------------------------------
"""The ngspice run helper that every bench script and make target uses.

As a module: run(folder, text) writes deck.sp and .spiceinit into folder,
runs ngspice in batch there and returns the log and ngspice's own analysis
time. Any sign of a failed run raises SpiceError.

As a command: spice.py DECK CORNER CELL... runs a plain bench deck at a
named corner in build/bench/NAME/CORNER, with header.spice (kit_header.sh)
and cells.spice (the listed spice/ files) beside it, and prints its figures.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
# KLU solves the same matrices as Sparse 1.3, about 12% faster on the loaded
# qvco deck (60 ns at ff_cold: 34.5 s against 39.3 s); the pump detector's
# net charge agreed to seven digits between the two (-4.044777 fC). ngspice
# 45 has no noise analysis under KLU, so a deck with one runs on Sparse.
KLU = "option klu\n"
NOISE_ANALYSIS = re.compile(r"(?im)^\s*\.?noise\s")


def spiceinit(text):
    """The .spiceinit of a deck: KLU unless the deck runs a noise analysis."""
    return SPICEINIT + ("" if NOISE_ANALYSIS.search(text) else KLU)

# lines of a log that void a run
FAILURE = re.compile(
    r"(?im)^\s*error\b|fatal|aborted|timestep too small|no such vector|"
    r"measure.*failed|singular matrix|simulation\(s\) aborted")
ANALYSIS_TIME = re.compile(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


class SpiceError(RuntimeError):
    """An ngspice run that failed or left no usable result."""


class Result:
    def __init__(self, folder, log, analysis_s):
        self.folder = Path(folder)
        self.log = log
        self.analysis_s = analysis_s

    def figures(self):
        """name = value lines of the log, the last value of each name."""
        return {name: float(value) for name, value in FIGURE.findall(self.log)}


def run(folder, text, *, outputs=(), allowed=()):
    """Run deck text in folder; outputs are files the run must leave behind.

    allowed lists regular expressions of log lines that a search expects to
    fail (a measure that may miss), each matched before the failure check.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text(spiceinit(text))
    for name in outputs:
        stale = folder / name
        if stale.exists():
            stale.unlink()
    proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                          capture_output=True, text=True, errors="replace")
    log = proc.stdout + proc.stderr
    (folder / "run.log").write_text(log)
    checked = log
    for pattern in allowed:
        checked = re.sub(pattern, "", checked)
    if proc.returncode != 0:
        raise SpiceError(f"ngspice exited {proc.returncode} in {folder} (see run.log)")
    bad = FAILURE.search(checked)
    if bad:
        raise SpiceError(f"ngspice reported '{bad.group(0).strip()}' in {folder} (see run.log)")
    missing = [name for name in outputs if not (folder / name).is_file()]
    if missing:
        raise SpiceError(f"no {', '.join(missing)} in {folder}")
    match = ANALYSIS_TIME.search(log)
    analysis_s = float(match.group(1)) if match else None
    return Result(folder, log, analysis_s)


def cpu_minutes():
    """CPU minutes of this process and its finished children (the ngspice runs).

    Every bench prints it last as cpu_minutes; .ci/signoff_all reads it from
    each bench-corner's log for the CI budget.
    """
    times = os.times()
    return (times.user + times.system + times.children_user + times.children_system) / 60.0


def kit_header(corner, seed=""):
    """The model header that kit_header.sh writes for a named corner."""
    proc = subprocess.run(["bash", str(ROOT / "benches" / "kit_header.sh"), corner, seed or ""],
                          capture_output=True, text=True)
    if proc.returncode != 0:
        raise SpiceError(f"kit_header.sh {corner}: {proc.stderr.strip()}")
    return proc.stdout


def cells(names):
    text = []
    for name in names:
        path = ROOT / "spice" / f"{name}.sp"
        if not path.is_file():
            raise SpiceError(f"missing spice/{name}.sp")
        text.append(path.read_text())
    return "".join(text)


def main(argv):
    if len(argv) < 3:
        print("usage: spice.py DECK CORNER CELL [CELL ...]", file=sys.stderr)
        return 2
    deck, corner, names = argv[0], argv[1], argv[2:]
    folder = ROOT / "build" / "bench" / Path(deck).stem / corner
    try:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text(kit_header(corner, os.environ.get("SEED", "")))
        (folder / "cells.spice").write_text(cells(names))
        result = run(folder, (ROOT / deck).read_text())
    except (SpiceError, OSError) as error:
        print(f"spice.py: {error}", file=sys.stderr)
        return 1
    for line in FIGURE.finditer(result.log):
        print(line.group(0))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
