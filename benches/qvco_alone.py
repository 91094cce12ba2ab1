#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# qvco_alone.py : QVCO start time, the qvco alone with its coils
# -----------------------------------------------------------------------------
"""Power-down release to 90% of the settled tank amplitude, the qvco alone.

The qvco with its two coils and nothing else on the tank nodes, band 16 and
VTUNE 0.85 V through the logic's 1k and the filter's R3 and C3, its tail
current from an ideal 100 uA reference through a 1:1 kit PMOS mirror into
IBIAS. PD falls from the DC point with the edge and the small kicks of the
model bench's start run (block_figures.start_figure), which stand in for the
noise that starts the tank. start_ns runs from the middle of PD's edge to
the end of the first cycle of IP-IN (rising zero crossing to the next) whose
peak |IP-IN| reaches 90% of the settled amplitude: the mean cycle peak over
the last SETTLED_SPAN of the run, whose cycles must agree within 1%.

Reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD and
SIGNOFF_TEMP; the coil model comes in through the configuration's
spice.include. A failed simulation, an amplitude that has not settled by
the end of the run or a tank that never reaches 90% prints no figure and
exits non-zero.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves  # noqa: E402
from block_figures import (MAX_STEP, PD_RELEASE, START_NOISE,  # noqa: E402
                           first_cycle_reaching)
from spice import SpiceError, cpu_minutes, run  # noqa: E402

ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")

# operating point
BAND = 16
VTUNE = 0.85
I_REF = 100e-6              # the bias block's ivco

# run: a fixed count of steps
PD_EDGE = 50e-12            # PD's fall, as in the model bench's start run
STEP = MAX_STEP             # 62 points a 4 GHz cycle
STOP = 400e-9               # release, start and the slow settling of pbias and the wells

# measurement
LEVEL = 0.9                 # share of the settled amplitude that ends the start
SETTLED_SPAN = 20e-9        # the end of the run, about 80 cycles
AGREE = 0.01                # largest spread of those cycles' peaks about their mean
MIN_CYCLES = 20


# -----------------------------------------------------------------------------
# measurement
# -----------------------------------------------------------------------------
def cycle_peaks(time, diff):
    """(end time, peak |diff|) of each whole cycle, rising zero crossing to the next."""
    time = np.asarray(time, dtype=float)
    diff = np.asarray(diff, dtype=float)
    edges = waves.crossings(time, diff, 0.0)
    ends, peaks = [], []
    for a, b in zip(edges[:-1], edges[1:]):
        mask = (time >= a) & (time <= b)
        if np.any(mask):
            ends.append(b)
            peaks.append(np.max(np.abs(diff[mask])))
    return np.array(ends), np.array(peaks)


def settled_amplitude(time, diff, span=SETTLED_SPAN, agree=AGREE, min_cycles=MIN_CYCLES):
    """Mean peak |diff| of the whole cycles in the last span of the record.

    Raises MeasureError when fewer than min_cycles lie there or when any of
    their peaks is more than agree away from the mean (still growing or
    decaying, or not oscillating).
    """
    time = np.asarray(time, dtype=float)
    ends, peaks = cycle_peaks(time, diff)
    window_start = time[-1] - span
    starts = np.append(-np.inf, ends[:-1])
    inside = starts >= window_start
    if np.count_nonzero(inside) < min_cycles:
        raise waves.MeasureError(
            f"{np.count_nonzero(inside)} whole cycles in the last {span * 1e9:g} ns, "
            f"need {min_cycles}")
    last = peaks[inside]
    mean = float(np.mean(last))
    if not mean > 0:
        raise waves.MeasureError("no tank amplitude at the end of the run")
    spread = float(np.max(np.abs(last - mean)) / mean)
    if not spread <= agree:
        raise waves.MeasureError(
            f"amplitude not settled: the last {last.size} cycle peaks ({last.min():.4f} to "
            f"{last.max():.4f} V) spread {spread * 100:.2f}% about their mean, more than "
            f"{agree * 100:g}%")
    return mean


def start_time(time, diff, release, level=LEVEL, span=SETTLED_SPAN, agree=AGREE):
    """Release to the end of the first cycle reaching level of the settled amplitude (s).

    Returns (start time, settled amplitude). Only cycles after release count.
    """
    time = np.asarray(time, dtype=float)
    diff = np.asarray(diff, dtype=float)
    if time.shape != diff.shape or time.size < 3:
        raise waves.MeasureError("time and diff must be equal-length arrays of three or more")
    if not release < time[-1] - span:
        raise waves.MeasureError(
            f"the record ends at {time[-1] * 1e9:.2f} ns, too soon after the release "
            f"at {release * 1e9:.2f} ns")
    settled = settled_amplitude(time, diff, span, agree)
    after = time >= release
    reached = first_cycle_reaching(time[after], diff[after], level * settled)
    if reached is None:
        raise waves.MeasureError(
            f"the tank never reached {level * 100:g}% of its {settled:.4f} V amplitude")
    return reached - release, settled


# -----------------------------------------------------------------------------
# simulation
# -----------------------------------------------------------------------------
def deck(env, stop=STOP):
    """The qvco alone with its coils, PD falling at PD_RELEASE."""
    vdd = float(env["SIGNOFF_VDD"])
    bits = [(bit, vdd if BAND >> bit & 1 else 0.0) for bit in range(4, -1, -1)]
    return "\n".join([
        f"qvco_alone : start from power-down, band {BAND}, VTUNE {VTUNE} V",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".temp {env['SIGNOFF_TEMP']}",
        "",
        f"Vdd   vdd 0 {vdd}",
        "",
        "* tail current: an ideal reference through a 1:1 kit mirror into IBIAS",
        f"Iref  pref 0 {I_REF:.4g}",
        "XMR   pref  pref vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=2 nf=20 "
        "$ long: output within 0.3% of Iref over the 0.2 to 0.4 V Vds gap, every corner",
        "XMM   ibias pref vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=2 nf=20 "
        "$ twin of XMR; wide for Vsg near 1.06 V at ss_hot, saturated above IBIAS's 0.8 V",
        "",
        "* PD through the logic's 1k: the model bench's start edge",
        f"Vpd   pdsrc 0 PWL(0 {vdd} {PD_RELEASE:.4e} {vdd} {PD_RELEASE + PD_EDGE:.4e} 0)",
        "Rpd   pdsrc pd 1k",
        "",
        f"* band {BAND} through the logic's 1k",
        *[f"Vb{bit}   bsrc{bit} 0 {level:g}\nRb{bit}   bsrc{bit} b{bit} 1k" for bit, level in bits],
        "",
        "* VTUNE through the filter's R3 and C3",
        f"Vtune tsrc 0 {VTUNE}",
        "Rtune tsrc vtune 500",
        "Ctune vtune 0 0.5p",
        "",
        "* oscillator and coils, nothing else on the tanks",
        "Xqvco vdd 0 ip in qp qn vtune b4 b3 b2 b1 b0 ibias pd qvco",
        "Xli   ip in 0 coil",
        "Xlq   qp qn 0 coil",
        "",
        "* fixed small kicks standing in for the noise that starts the tank",
        START_NOISE,
        "",
        ".options method=trap",
        ".save v(ip) v(in)",
        f".tran {STEP * 1e12:g}p {stop * 1e9:g}n 0 {STEP * 1e12:g}p",
        ".control",
        "run",
        "rusage time",
        "let diff = v(ip) - v(in)",
        "wrdata wave.txt diff",
        ".endc",
        ".end",
    ]) + "\n"


def environment(environ):
    """The bench's settings from environ; raises SpiceError when one is missing."""
    missing = [name for name in ENVIRONMENT if not environ.get(name)]
    if missing:
        raise SpiceError(f"set {', '.join(missing)} (see the file's docstring)")
    env = {name: environ[name] for name in ENVIRONMENT}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(env[name]).is_file():
            raise SpiceError(f"{name}={env[name]} is not a file")
        env[name] = str(Path(env[name]).resolve())
    return env


def measure(folder, stop=STOP):
    """start time (s), settled amplitude (V) from the run's wave.txt in folder."""
    time, columns = waves.read_wrdata(Path(folder) / "wave.txt", ["diff"])
    if time[-1] < stop * (1 - 1e-6):
        raise waves.MeasureError(f"the run stopped at {time[-1] * 1e9:.3f} ns")
    return start_time(time, columns["diff"], PD_RELEASE + PD_EDGE / 2)


def main():
    try:
        env = environment(os.environ)
        folder = Path(env["SIGNOFF_DIR"]).resolve() / "qvco_alone"
        result = run(folder, deck(env), outputs=["wave.txt"])
        start, settled = measure(folder)
    except (SpiceError, waves.MeasureError, OSError) as error:
        print(f"qvco_alone.py: {error}", file=sys.stderr)
        return 1
    print(f"qvco_alone.py: settled |IP-IN| peak {settled:.4f} V; ngspice analysis "
          f"{result.analysis_s if result.analysis_s is not None else float('nan'):.1f} s",
          file=sys.stderr)
    print(f"start_ns = {start * 1e9:.3f}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
